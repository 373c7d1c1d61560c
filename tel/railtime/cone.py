import argparse
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

CORNER = "slow_1p08V_125C"
CORNERS = {
    "typ_1p20V_25C": {"process": "tt", "vdd": 1.2, "temp": 25, "res": "typ", "cap": "typ", "dio": "tt"},
    "slow_1p08V_125C": {"process": "ss", "vdd": 1.08, "temp": 125, "res": "wcs", "cap": "wcs", "dio": "ss"},
}
TEL_CELLS = ("TEL_AND2", "TEL_INV", "SR2TEL_X1", "TEL_DFFR")
FLOP = "TEL_DFFR"
LATCH = "sg13g2_dllrq_1"
CONVERTER = "SR2TEL_X1"
TIES = {"sg13g2_tiehi": "vdd", "sg13g2_tielo": "0"}
CLOCK_PINS = ("CLK", "GATE_N")
CLOCK_PORT = "clk"
SUPPLIES = {"VDD": "vdd", "VSS": "0"}
RESERVED = {"vdd", "0", "gnd"}
INPUT = re.compile(r"^([ek])\[(\d+)\]$")
BITS = 6
PASS_FILE = "build/signoff/tel/spec/railtime/{corner}/railtime.json"

# The pass interpolates tables that were simulated on the same extracted cells with lumped
# loads, so the two should differ by the tables' grid and the ramp that stands for each rail.
# 10% of the pass's delta leaves room for that and still catches a delta that is off by a
# factor of 2, or negative because the rails were swapped. Each rail's arrival is a sum over
# about 13 stages and gets 5% of the pass's arrival, which still catches a stage dropped or
# counted twice on a path, or the clock insertion delay left out.
DELTA_TOLERANCE = 0.10
ARRIVAL_TOLERANCE = 0.05
# figures in railtime.json may be rounded, so delta may differ from late less asserted by this much
ROUNDING_PS = 0.5

# first rise of clk at the port, after an operating point with clk low
FIRST_RISE_NS = 0.2
# input bits change at the port halfway through the low phase, with this ramp
INPUT_EDGE_NS = 0.05
# the block run drives the clk port with a near-ideal edge, since OpenSTA times the tree from one
PORT_EDGE_NS = 0.01
# The kit's transistors come through OSDI, and ngspice's step control barely shortens the step
# on their edges, so the largest step sets the accuracy. On the cone at slow, 10 ps moved the
# 50% crossings by at most 0.7 ps against 1 ps, where 20 ps moved them by 2.8 ps.
STEP_NS = 0.01
# A cone whose figures disagree with the pass still fails unless the pending list holds this row.
PENDING = "signoff/pending"
MISS_ROW = "miss:delta_cone"
# the cone run stops this long after the later rail that would still agree with the pass
STOP_MARGIN_NS = 0.05
# a linear ramp crosses 20% to 80% in 0.6 of its full swing
SLEW_SPAN = 0.6
# The whole block with its clock tree failed both of ngspice's gmin steppings and reached its
# operating point by source stepping in about 14 minutes at slow. Source stepping alone took 74 s,
# and the cone's operating point takes the same 12 s either way. KLU's ordering leaves 19 thousand
# fill-ins in the block's matrix where the default solver left 149 thousand on the clock tree's
# nets, which made a time step four times as long.
OPTIONS = ".option gminsteps=0 klu"
FIGURE = re.compile(r"^cone_(\w+)\s*=\s*(\S+)\s*$")


class ConeError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Cell:
    name: str
    path: Path
    ports: list
    directions: dict
    devices: int


@dataclass
class Figures:
    """One TEL_DFFR input as the pass gives it: the vector, the asserted pin and the times in ps."""

    instance: str
    pin_asserted: str
    vector: int
    delta_ps: float
    asserted_ps: float
    late_ps: float

    @property
    def e(self):
        return self.vector % 2 ** BITS

    @property
    def k(self):
        return self.vector // 2 ** BITS

    @property
    def late_pin(self):
        return "D_N" if self.pin_asserted == "D" else "D"


@dataclass
class Pass:
    corner: str
    period_ns: float
    high_ns: float
    worst: Figures
    inputs: list


@dataclass
class Circuit:
    instances: list
    loads: dict
    cells: dict
    constants: dict = field(default_factory=dict)
    clock_nodes: dict = field(default_factory=dict)
    inputs: set = field(default_factory=set)

    @property
    def devices(self):
        return sum(self.cells[instance.cell].devices for instance in self.instances)


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2"))
    if not (root / "libs.tech").is_dir():
        root = root / "ihp-sg13g2"
    if not (root / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file():
        raise ConeError(f"no ihp-sg13g2 ngspice models under {root}; set PDK_ROOT")
    return root


def kit_files(kit):
    stdcell = kit / "libs.ref/sg13g2_stdcell"
    return stdcell / "spice/sg13g2_stdcell.spice", stdcell / "cdl/sg13g2_stdcell.cdl"


# railtime.json

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConeError(f"{where} is not a finite number: {value!r}")
    return float(value)


def integer(value, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ConeError(f"{where} is not an integer: {value!r}")
    return value


def figures_of(entry, where, delta_key):
    if not isinstance(entry, dict):
        raise ConeError(f"{where} is no object")
    for key in ("instance", "pin_asserted", "vector", "e", "k", delta_key, "asserted_ps", "late_ps"):
        if key not in entry:
            raise ConeError(f"{where} has no {key}")
    vector, e, k = (integer(entry[key], f"{where} {key}") for key in ("vector", "e", "k"))
    if not (0 <= e < 2 ** BITS and 0 <= k < 2 ** BITS):
        raise ConeError(f"{where}: e or k lies outside 0 to {2 ** BITS - 1}")
    if vector != e + 2 ** BITS * k:
        raise ConeError(f"{where}: vector {vector} is not e + 64 k")
    if entry["pin_asserted"] not in ("D", "D_N") or not isinstance(entry["instance"], str):
        raise ConeError(f"{where} names no TEL_DFFR input (instance {entry['instance']!r}, pin {entry['pin_asserted']!r})")
    delta, asserted, late = (number(entry[key], f"{where} {key}") for key in (delta_key, "asserted_ps", "late_ps"))
    if abs(late - asserted - delta) > ROUNDING_PS:
        raise ConeError(f"{where}: {delta_key} is not late_ps less asserted_ps")
    return Figures(entry["instance"], entry["pin_asserted"], vector, delta, asserted, late)


def read_pass(path, corner=CORNER):
    path = Path(path)
    if not path.is_file():
        raise ConeError(f"{path} is missing; run signoff run signoff/tel.toml first")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ConeError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ConeError(f"{path} holds no object")
    if data.get("corner") != corner:
        raise ConeError(f"{path} is for corner {data.get('corner')!r}, not {corner}")
    clock = data.get("clock")
    if not isinstance(clock, dict) or "worst_dffr" not in data:
        raise ConeError(f"{path} has no worst_dffr or clock object")
    for key in ("period_ns", "high_ns"):
        if key not in clock:
            raise ConeError(f"{path}: clock has no {key}")
    period = number(clock["period_ns"], f"{path}: clock period_ns")
    high = number(clock["high_ns"], f"{path}: clock high_ns")
    worst = figures_of(data["worst_dffr"], f"{path}: worst_dffr", "delta_ps")
    inputs = []
    if "dffr_inputs" in data:
        if not isinstance(data["dffr_inputs"], list):
            raise ConeError(f"{path}: dffr_inputs is no list")
        for index, entry in enumerate(data["dffr_inputs"]):
            inputs.append(figures_of(entry, f"{path}: dffr_inputs[{index}]", "least_delta_ps"))
    return Pass(corner, period, high, worst, inputs)


def second_vector(figures):
    """The least delta at another TEL_DFFR input, from another vector than the worst one."""
    others = [entry for entry in figures.inputs
              if entry.instance != figures.worst.instance and entry.vector != figures.worst.vector]
    if not others:
        raise ConeError("railtime.json lists no TEL_DFFR input besides the worst one with a vector of its own")
    return min(others, key=lambda entry: entry.delta_ps)


# cell netlists

def subckt_ports(path, names):
    """Port list and transistor count of each named subcircuit in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise ConeError(f"{path} is missing")
    wanted = {name.lower(): name for name in names}
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = {}
    current = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() in wanted:
            current = wanted[words[1].lower()]
            found[current] = [[word for word in words[2:] if "=" not in word and word.lower() != "params:"], 0]
        elif head == ".ends":
            current = None
        elif current and head[0] in "xm":
            found[current][1] += 1
    missing = sorted(set(names) - set(found))
    if missing:
        raise ConeError(f"{path} defines no subcircuit {', '.join(missing)}")
    return {name: tuple(value) for name, value in found.items()}


def pin_directions(path, names):
    """Direction of each pin (I, O or B) from the PININFO lines of a CDL file."""
    path = Path(path)
    if not path.is_file():
        raise ConeError(f"{path} is missing")
    wanted = {name.lower(): name for name in names}
    found = {}
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            current = wanted.get(words[1].lower())
        elif words[0].lower() == "*.pininfo" and current:
            directions = found.setdefault(current, {})
            for word in words[1:]:
                pin, _, direction = word.rpartition(":")
                if not pin or direction not in ("I", "O", "B"):
                    raise ConeError(f"{path}: cannot read {word!r} in the PININFO of {current}")
                directions[pin] = direction
    missing = sorted(set(names) - set(found))
    if missing:
        raise ConeError(f"{path} gives no pin directions for {', '.join(missing)}")
    return found


def cell_library(names, extracted, schematics, kit):
    """Netlist, ports and pin directions of every cell named: TEL cells extracted, kit cells from the kit's SPICE."""
    cells = {}
    ours = sorted(name for name in names if name in TEL_CELLS)
    theirs = sorted(name for name in names if name not in TEL_CELLS)
    unknown = [name for name in theirs if not name.startswith("sg13g2_")]
    if unknown:
        raise ConeError(f"no netlist for cell {', '.join(unknown)}")
    for name in ours:
        path = Path(extracted) / f"{name}.spice"
        if not path.is_file():
            raise ConeError(f"{path} is missing; run signoff extract signoff/tel.toml {name} first")
        ports, devices = subckt_ports(path, [name])[name]
        directions = pin_directions(Path(schematics) / f"{name}.cdl", [name])[name]
        cells[name] = Cell(name, path.resolve(), ports, directions, devices)
    if theirs:
        # the kit's SPICE netlists call the kit's transistor subcircuits, which the CDL's M lines don't
        spice, cdl = kit_files(kit)
        netlists = subckt_ports(spice, theirs)
        directions = pin_directions(cdl, theirs)
        for name in theirs:
            ports, devices = netlists[name]
            cells[name] = Cell(name, spice, ports, directions[name], devices)
    for cell in cells.values():
        missing = [port for port in cell.ports if port not in cell.directions]
        if missing:
            raise ConeError(f"{cell.name}: no direction for {', '.join(missing)}")
    return cells


# block netlist

def instances_of(netlist):
    """Instances of the routed netlist that connect anything, so fill and decap cells drop out."""
    instances = []
    for instance in netlist.instances.values():
        pins = {pin: net for pin, net in instance.pins.items() if net is not None}
        if pins:
            instances.append(Instance(instance.name, instance.cell, pins))
    return instances


def drivers(instances, cells):
    driven = {}
    for instance in instances:
        for pin, net in instance.pins.items():
            if pin not in cells[instance.cell].directions:
                raise ConeError(f"{instance.name} connects pin {pin}, which {instance.cell} does not have")
            if cells[instance.cell].directions[pin] == "O":
                if net in driven:
                    raise ConeError(f"net {net} has two drivers, {driven[net].name} and {instance.name}")
                driven[net] = instance
    return driven


def constants_of(instances):
    """Nets that a tie cell holds, with the supply node they stand for."""
    return {net: TIES[instance.cell] for instance in instances if instance.cell in TIES for net in instance.pins.values()}


def select_cone(instances, cells, flop):
    """The flop and every instance in the fan-in of its inputs, following neither clock pins nor tie cells."""
    named = {instance.name: instance for instance in instances}
    if flop not in named:
        raise ConeError(f"the netlist has no instance {flop}")
    if named[flop].cell != FLOP:
        raise ConeError(f"{flop} is a {named[flop].cell}, not a {FLOP}")
    driven = drivers(instances, cells)
    cone = [named[flop]]
    seen = {flop}
    position = 0
    while position < len(cone):
        instance = cone[position]
        position += 1
        for pin, net in instance.pins.items():
            if pin in CLOCK_PINS or cells[instance.cell].directions[pin] != "I":
                continue
            source = driven.get(net)
            if source is not None and source.cell not in TIES and source.name not in seen:
                seen.add(source.name)
                cone.append(source)
    return cone


def node(net):
    name = re.sub(r"[^A-Za-z0-9_]", "_", net)
    return name if name[0].isalpha() or name[0] == "_" else f"n{name}"


def node_names(nets):
    """SPICE node of every net; ngspice folds case, so names are compared folded."""
    nodes = {}
    taken = {}
    for net in sorted(nets):
        name = node(net)
        folded = name.lower()
        if folded in RESERVED or folded in taken:
            raise ConeError(f"nets {taken.get(folded, folded)!r} and {net!r} map to the same SPICE node {name}")
        taken[folded] = net
        nodes[net] = name
    return nodes


def net_loads(instances, inside, cells, spef, pin_caps, constants=()):
    """Capacitance in fF of every switching net on a non-clock pin of the instances inside.

    Each net gets its SPEF total, and every input pin on it of an instance left out gets
    its Liberty capacitance.
    """
    names = {instance.name for instance in inside}
    loads = {}
    for instance in inside:
        for pin, net in instance.pins.items():
            if pin in CLOCK_PINS or net in constants:
                continue
            if net not in spef:
                raise ConeError(f"net {net} ({instance.name} {pin}) has no entry in the SPEF")
            loads[net] = spef[net]
    for instance in instances:
        if instance.name in names:
            continue
        for pin, net in instance.pins.items():
            if net not in loads:
                continue
            if cells[instance.cell].directions.get(pin) != "I":
                raise ConeError(f"{instance.name} {pin} on net {net} of the cone is no input pin")
            if (instance.cell, pin) not in pin_caps:
                raise ConeError(f"no Liberty capacitance for {instance.cell} pin {pin} ({instance.name} on {net})")
            loads[net] += pin_caps[instance.cell, pin] * 1000.0
    return loads


# stimulus

def ramp(start, end, middle, edge):
    """PWL points of a level change whose 50% crossing is at time middle."""
    return [(middle - edge / 2, start), (middle + edge / 2, end)]


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6f}n {value:g}" for moment, value in points) + ")"


def check_order(points, name):
    times = [moment for moment, _ in points]
    if len(times) > 1 and (times[1] <= 0 or any(later <= earlier for earlier, later in zip(times, times[1:]))):
        raise ConeError(f"the edges of source {name} overlap; the clock's high or low time is too short for its slews")


def clock_points(node_name, vdd, rise_ns, fall_ns, rise_edge, fall_edge, period, high, cycles):
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        start = FIRST_RISE_NS + cycle * period
        points += ramp(0.0, vdd, start + rise_ns, rise_edge)
        points += ramp(vdd, 0.0, start + high + fall_ns, fall_edge)
    check_order(points, node_name)
    return points


def pin_clock(node_name, vdd, pin, period, high, cycles):
    """A behavioural source, whose corners are no breakpoints.

    Every corner of a voltage source's PWL is a breakpoint at which ngspice cuts its step, and
    the cone's CLK pins put about 800 of them within a few tens of ps of each other, which
    tripled the run time. Against voltage sources the 50% crossings of the cone's first 2 ns
    moved by at most 0.3 ps.
    """
    points = clock_points(node_name, vdd, pin.rise_ns, pin.fall_ns, pin.rise_slew_ns / SLEW_SPAN,
                          pin.fall_slew_ns / SLEW_SPAN, period, high, cycles)
    values = ", ".join(f"{moment:.6f}e-9, {value:g}" for moment, value in points)
    return f"b{node_name} {node_name} 0 v=pwl(time, {values})"


def data_source(node_name, vdd, levels, period, high):
    """An input bit that holds levels[0] from the start and takes each next level halfway through a low phase."""
    points = [(0.0, vdd * levels[0])]
    for cycle, (before, after) in enumerate(zip(levels, levels[1:])):
        if before != after:
            points += ramp(vdd * before, vdd * after, FIRST_RISE_NS + cycle * period + (high + period) / 2, INPUT_EDGE_NS)
    check_order(points, node_name)
    return f"v{node_name} {node_name} 0 {pwl(points)}"


def bit_of(vector, port, bit):
    return vector >> (bit + (BITS if port == "k" else 0)) & 1


def complement(vector):
    return vector ^ (2 ** (2 * BITS) - 1)


# decks

def header(kit, corner):
    settings = CORNERS[corner]
    models = kit / "libs.tech/ngspice/models"
    return [
        f".lib {models}/cornerMOSlv.lib mos_{settings['process']}",
        f".lib {models}/cornerMOShv.lib mos_{settings['process']}",
        f".lib {models}/cornerRES.lib res_{settings['res']}",
        f".lib {models}/cornerCAP.lib cap_{settings['cap']}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{settings['dio']}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        OPTIONS,
    ]


def includes(circuit):
    return [f".include {path}" for path in sorted({str(circuit.cells[instance.cell].path) for instance in circuit.instances})]


def instance_lines(circuit, nodes):
    lines = []
    for instance in circuit.instances:
        cell = circuit.cells[instance.cell]
        clocks = circuit.clock_nodes.get(instance.name, {})
        connections = []
        for port in cell.ports:
            if port in SUPPLIES:
                connections.append(SUPPLIES[port])
            elif port in clocks:
                connections.append(clocks[port])
            elif port in instance.pins:
                connections.append(nodes[instance.pins[port]])
            elif cell.directions[port] == "O":
                connections.append(f"{node(instance.name)}_{port.lower()}_open")
            else:
                raise ConeError(f"{instance.name} ({instance.cell}) leaves its input {port} unconnected")
        lines.append(f"x{node(instance.name)} {' '.join(connections)} {cell.name}")
    return lines


def load_lines(circuit, nodes):
    return [f"c{nodes[net]} {nodes[net]} 0 {cap:.6g}f" for net, cap in sorted(circuit.loads.items())]


def input_lines(circuit, nodes, vectors, vdd, period, high):
    lines = []
    for net in sorted(circuit.inputs):
        match = INPUT.match(net)
        if not match or int(match.group(2)) >= BITS:
            raise ConeError(f"net {net} enters from outside but is no input bit e[i] or k[i]")
        levels = [bit_of(vector, match.group(1), int(match.group(2))) for vector in vectors]
        lines.append(data_source(nodes[net], vdd, levels, period, high))
    return lines


def measure_lines(measures, start_ns, vdd):
    lines = []
    for name, node_name in measures:
        lines.append(f"meas tran {name} when v({node_name})={vdd / 2:g} rise=1 td={start_ns:.6f}n")
        lines.append(f"echo cone_{name} = $&{name}")
    return lines


def check_inputs(circuit, driven, also=()):
    circuit.inputs = {net for net in circuit.loads if net not in driven and INPUT.match(net)}
    for net in circuit.loads:
        if net not in driven and net not in circuit.inputs and net not in also:
            raise ConeError(f"net {net} has no driver in the netlist")


# cone run

def build_cone(instances, cells, worst, clock, spef, pin_caps):
    """The cone's circuit, and the clock pin and arrival row of each of its instances."""
    constants = constants_of(instances)
    cone = select_cone(instances, cells, worst.instance)
    circuit = Circuit(cone, net_loads(instances, cone, cells, spef, pin_caps, constants), cells, constants)
    check_inputs(circuit, drivers(cone, cells))
    converters = {instance.pins.get("D"): instance for instance in instances if instance.cell == CONVERTER}
    pins = {}
    for instance in cone:
        for pin in CLOCK_PINS:
            if pin not in instance.pins:
                continue
            row = clock.get(instance.name)
            if row is None and instance.cell == LATCH:
                # the clock report covers the TEL cells only; a latch takes its converter's clock
                converter = converters.get(instance.pins.get("Q"))
                row = clock.get(converter.name) if converter else None
            if row is None:
                raise ConeError(f"clock_arrival.csv has no row for {instance.name} at the corner")
            pins[instance.name] = (pin, row)
    return circuit, pins


def cone_deck(circuit, pins, figures, kit, corner, cycles=3):
    """The deck, the last rise of clk at the port and the time the run stops, in ns."""
    vdd = CORNERS[corner]["vdd"]
    worst = figures.worst
    period, high = figures.period_ns, figures.high_ns
    nodes = node_names(circuit.loads) | circuit.constants
    flop = next(instance for instance in circuit.instances if instance.name == worst.instance)
    sources = []
    for name, (pin, row) in sorted(pins.items()):
        clock_node = f"clk_{node(name)}"
        circuit.clock_nodes[name] = {pin: clock_node}
        sources.append(pin_clock(clock_node, vdd, row, period, high, cycles))
    vectors = [complement(worst.vector)] + [worst.vector] * (cycles - 1)
    sources += input_lines(circuit, nodes, vectors, vdd, period, high)
    last = FIRST_RISE_NS + (cycles - 1) * period
    # The rails are all high by the end of the evaluation, and a rail after the pass's arrival
    # and its tolerance fails anyway. Where the pass has the rails in the wrong order, the
    # asserted rail is the later one.
    evaluation_end = last + high + min(row.fall_ns for _, row in pins.values())
    latest = last + max(worst.late_ps, worst.asserted_ps) * 1e-3 * (1 + ARRIVAL_TOLERANCE) + STOP_MARGIN_NS
    stop = min(evaluation_end, latest)
    reason = "the earliest CLK fall in the cone" if evaluation_end <= latest else "the pass's later arrival and its tolerance"
    measures = [("asserted_at", nodes[flop.pins[worst.pin_asserted]]), ("late_at", nodes[flop.pins[worst.late_pin]])]
    lines = [
        f"* fan-in cone of {worst.instance} {worst.pin_asserted} at {corner}, vector {worst.vector} after {complement(worst.vector)}",
        *header(kit, corner),
        *includes(circuit),
        f"vdd vdd 0 {vdd}",
        *sources,
        *instance_lines(circuit, nodes),
        *load_lines(circuit, nodes),
        ".control",
        f"tran {STEP_NS}n {stop:.6f}n",
        *measure_lines(measures, last, vdd),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", last, stop, reason


def run_ngspice(deck, work, name, kit):
    if shutil.which("ngspice") is None:
        raise ConeError("ngspice is not installed")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    osdi = kit / "libs.tech/ngspice/osdi/psp103.osdi"
    if not osdi.is_file():
        raise ConeError(f"{osdi} is missing")
    (work / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    (work / f"{name}.sp").write_text(deck)
    # no time-out in seconds: ngspice ends a run that stalls by itself, once its step falls
    # below the least it allows
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    elapsed = time.monotonic() - start
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ConeError(f"ngspice exited with {result.returncode}; see {work / f'{name}.log'}")
    return log, elapsed


def read_figures(log, names):
    figures = {}
    for line in log.splitlines():
        if line.startswith("Error") or "failed!" in line or "simulation(s) aborted" in line:
            raise ConeError(f"ngspice: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ConeError(f"cannot read a number in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise ConeError(f"ngspice printed {line.strip()!r}")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise ConeError(f"the run printed no {', '.join(missing)}")
    return figures


def arrivals(asserted_at, late_at, start_ns):
    """Arrivals in ps from the port's clk rise at start_ns, and delta."""
    asserted = asserted_at * 1e12 - start_ns * 1e3
    late = late_at * 1e12 - start_ns * 1e3
    return {"asserted_ps": asserted, "late_ps": late, "delta_ps": late - asserted}


def compare(simulated, figures, prefix="cone"):
    """Lines for delta and the two rails' arrivals, and whether all lie within their tolerances."""
    rows = [
        ("delta", simulated["delta_ps"], figures.delta_ps, DELTA_TOLERANCE * abs(figures.delta_ps)),
        ("asserted", simulated["asserted_ps"], figures.asserted_ps, ARRIVAL_TOLERANCE * abs(figures.asserted_ps)),
        ("late", simulated["late_ps"], figures.late_ps, ARRIVAL_TOLERANCE * abs(figures.late_ps)),
    ]
    lines = []
    agree = True
    for name, value, predicted, allowed in rows:
        within = abs(value - predicted) <= allowed
        agree = agree and within
        lines += [
            f"{prefix}_{name}_ps = {value:.1f}",
            f"pass_{name}_ps = {predicted:.1f}",
            f"{name}_difference_ps = {value - predicted:.1f}",
            f"{name}_allowed_ps = {allowed:.1f}",
        ]
        if not within:
            lines.append(f"{name}: the simulation and the pass differ by more than {allowed:.1f} ps")
    return lines, agree


# inputs of both runs

def read_block(arguments, corner, kit):
    from tel.railtime import block

    figures = read_pass(arguments.railtime.format(corner=corner), corner)
    try:
        for path in (arguments.netlist, arguments.spef, arguments.sdc):
            if not Path(path).is_file():
                raise ConeError(f"{path} is missing; run make block first")
        clock = block.read_sdc_clock(arguments.sdc)
        if not (math.isclose(clock.period_ns, figures.period_ns, abs_tol=1e-6)
                and math.isclose(clock.high_ns, figures.high_ns, abs_tol=1e-6)):
            raise ConeError(
                f"{arguments.sdc} gives a {clock.period_ns} ns period, high for {clock.high_ns} ns, "
                f"but the pass ran with {figures.period_ns} ns, high for {figures.high_ns} ns"
            )
        netlist = block.read_netlist(arguments.netlist)
        spef = block.read_spef(arguments.spef)
    except block.BlockError as error:
        raise ConeError(str(error)) from None
    instances = instances_of(netlist)
    cells = cell_library({instance.cell for instance in instances}, arguments.extracted, arguments.schematics, kit)
    return figures, instances, cells, spef


def run_cone(arguments):
    from tel.railtime import block

    kit = kit_root()
    figures, instances, cells, spef = read_block(arguments, CORNER, kit)
    try:
        clock = block.read_clock(arguments.clock, CORNER)
        pin_caps = block.read_liberty_pins(arguments.liberty.format(corner=CORNER))
    except block.BlockError as error:
        raise ConeError(str(error)) from None
    circuit, pins = build_cone(instances, cells, figures.worst, clock, spef, pin_caps)
    deck, last, stop, reason = cone_deck(circuit, pins, figures, kit, CORNER)
    log, elapsed = run_ngspice(deck, arguments.work, "cone", kit)
    try:
        times = read_figures(log, ["asserted_at", "late_at"])
    except ConeError as error:
        if "failed!" not in str(error):
            raise
        raise ConeError(f"{error}: the rail did not rise by the end of the run, {(stop - last) * 1e3:.0f} ps after "
                        f"the last clk rise at the port, set by {reason}") from None
    lines, agree = compare(arrivals(times["asserted_at"], times["late_at"], last), figures.worst)
    worst = figures.worst
    print(f"cone of {worst.instance} with {worst.pin_asserted} asserted, vector {worst.vector} "
          f"(e {worst.e}, k {worst.k}) at {CORNER}, clk rising at every pin as clock_arrival.csv gives it")
    print("\n".join(lines + [
        f"cone_cells = {len(circuit.instances)}",
        f"cone_devices = {circuit.devices}",
        f"cone_nets = {len(circuit.loads)}",
        f"simulated_ns = {stop:.2f}",
        f"run_time_s = {elapsed:.1f}",
    ]))
    return agree


# block run

BLOCK_CYCLES = 5
# cycle that shows each of the two vectors, counted from 0
MEASURED = (2, 4)


def build_block(instances, cells, spef):
    loads = {}
    for instance in instances:
        for pin, net in instance.pins.items():
            if net not in spef:
                raise ConeError(f"net {net} ({instance.name} {pin}) has no entry in the SPEF")
            loads[net] = spef[net]
    circuit = Circuit(instances, loads, cells)
    check_inputs(circuit, drivers(instances, cells), also=(CLOCK_PORT,))
    if CLOCK_PORT not in loads:
        raise ConeError(f"no net {CLOCK_PORT} in the netlist")
    return circuit


def block_deck(circuit, figures, second, kit, corner):
    vdd = CORNERS[corner]["vdd"]
    period, high = figures.period_ns, figures.high_ns
    nodes = node_names(circuit.loads)
    vectors = [complement(figures.worst.vector), figures.worst.vector, figures.worst.vector, second.vector, second.vector]
    flops = sorted((instance for instance in circuit.instances if instance.cell == FLOP), key=lambda instance: instance.name)
    measures = {}
    lines = []
    for cycle in MEASURED:
        start = FIRST_RISE_NS + cycle * period
        for flop in flops:
            for pin in ("D", "D_N"):
                name = f"c{cycle}_{node(flop.name)}_{pin}".lower()
                measures[name] = (cycle, flop.name, pin)
                lines += measure_lines([(name, nodes[flop.pins[pin]])], start, vdd)
    # clk's rise on every net that reaches a TEL cell's CLK, in the first measured cycle
    clock_nets = sorted({instance.pins["CLK"] for instance in circuit.instances
                         if instance.cell in TEL_CELLS and "CLK" in instance.pins})
    for index, net in enumerate(clock_nets):
        name = f"k{index}"
        measures[name] = (MEASURED[0], net, "CLK")
        lines += measure_lines([(name, nodes[net])], FIRST_RISE_NS + MEASURED[0] * period, vdd)
    stop = FIRST_RISE_NS + (BLOCK_CYCLES - 1) * period + high
    deck = [
        f"* routed S-box block with its clock tree at {corner}, vectors {vectors}",
        *header(kit, corner),
        *includes(circuit),
        f"vdd vdd 0 {vdd}",
        f"v{nodes[CLOCK_PORT]} {nodes[CLOCK_PORT]} 0 "
        + pwl(clock_points(nodes[CLOCK_PORT], vdd, 0.0, 0.0, PORT_EDGE_NS, PORT_EDGE_NS, period, high, BLOCK_CYCLES)),
        *input_lines(circuit, nodes, vectors, vdd, period, high),
        *instance_lines(circuit, nodes),
        *load_lines(circuit, nodes),
        ".control",
        f"tran {STEP_NS}n {stop:.6f}n",
        *lines,
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n", measures


def clock_lines(circuit, arrival, clock):
    """clk's simulated rise at each TEL cell's CLK net beside the clock report's insertion delay."""
    rows = []
    for instance in circuit.instances:
        if instance.cell not in TEL_CELLS or "CLK" not in instance.pins:
            continue
        if instance.name not in clock:
            raise ConeError(f"clock_arrival.csv has no row for {instance.name} at the corner")
        simulated = arrival[MEASURED[0], instance.pins["CLK"], "CLK"]
        rows.append((simulated - clock[instance.name].rise_ns * 1e3, simulated, instance.name))
    if not rows:
        raise ConeError("the block has no TEL cell with a CLK net")
    least = min(rows, key=lambda row: row[1])
    greatest = max(rows, key=lambda row: row[1])
    widest = max(rows, key=lambda row: abs(row[0]))
    reported = [clock[name].rise_ns * 1e3 for _, _, name in rows]
    return [
        f"clk rise at the TEL cells' CLK nets: {least[1]:.1f} ps ({least[2]}) to {greatest[1]:.1f} ps ({greatest[2]}); "
        f"clock_arrival.csv: {min(reported):.1f} to {max(reported):.1f} ps; greatest difference {widest[0]:.1f} ps "
        f"({widest[2]}), the simulation less the report",
    ]


def stored_bit(flop, table, vector):
    """The bit of S1(e xor k) that a flip-flop stores, from the port bit s[i] on its Q."""
    output = flop.pins.get("Q", "")
    port, _, rest = output.partition("[")
    if port != "s" or not rest.endswith("]") or not rest[:-1].isdigit():
        raise ConeError(f"{flop.name}.Q is on {output or 'no net'}, no bit of s")
    e, k = vector % 2 ** BITS, vector // 2 ** BITS
    return int(table[e ^ k]) >> int(rest[:-1]) & 1


def block_result(corner, figures, second, log, elapsed, measures, circuit, clock, table):
    """Lines of block.txt for one corner, and whether both named inputs agree with the pass."""
    times = read_figures(log, list(measures))
    period = figures.period_ns
    arrival = {}
    for name, (cycle, where, pin) in measures.items():
        value = times[name] * 1e12 - (FIRST_RISE_NS + cycle * period) * 1e3
        if value >= period * 1e3:
            raise ConeError(f"{where} {pin} did not rise in cycle {cycle} at {corner}")
        arrival[cycle, where, pin] = value
    lines = [
        f"## {corner}",
        "",
        f"clock {period:g} ns, high {figures.high_ns:g} ns; {len(circuit.instances)} cells, {circuit.devices} transistors; "
        f"run time {elapsed:.0f} s",
        "",
        *clock_lines(circuit, arrival, clock),
        "",
        "| cycle | vector | e | k | TEL_DFFR | D (ps) | D_N (ps) | asserted | delta (ps) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    flops = {instance.name: instance for instance in circuit.instances if instance.cell == FLOP}
    for (cycle, flop, pin), value in sorted(arrival.items()):
        if pin != "D":
            continue
        entry = figures.worst if cycle == MEASURED[0] else second
        other = arrival[cycle, flop, "D_N"]
        bit = stored_bit(flops[flop], table, entry.vector)
        delta = other - value if bit else value - other
        lines.append(f"| {cycle + 1} | {entry.vector} | {entry.e} | {entry.k} | {flop} | {value:.1f} | {other:.1f} | "
                     f"{'D' if bit else 'D_N'} | {delta:.1f} |")
    agree = True
    for cycle, entry, what in ((MEASURED[0], figures.worst, "worst input"), (MEASURED[1], second, "second input")):
        simulated = {"asserted_ps": arrival[cycle, entry.instance, entry.pin_asserted],
                     "late_ps": arrival[cycle, entry.instance, entry.late_pin]}
        simulated["delta_ps"] = simulated["late_ps"] - simulated["asserted_ps"]
        compared, within = compare(simulated, entry, prefix="block")
        agree = agree and within
        lines += ["", f"{what}: {entry.instance} with {entry.pin_asserted} asserted, vector {entry.vector} "
                  f"in cycle {cycle + 1}", "", *compared]
    return lines + [""], agree


def run_block(arguments, argv):
    from tel.railtime import block, propagate

    kit = kit_root()
    try:
        table = propagate.s1_table(arguments.s1)
    except block.BlockError as error:
        raise ConeError(str(error)) from None
    jobs = []
    for corner in arguments.corners:
        figures, instances, cells, spef = read_block(arguments, corner, kit)
        try:
            clock = block.read_clock(arguments.clock, corner)
        except block.BlockError as error:
            raise ConeError(str(error)) from None
        second = second_vector(figures)
        circuit = build_block(instances, cells, spef)
        deck, measures = block_deck(circuit, figures, second, kit, corner)
        jobs.append((corner, figures, second, circuit, deck, measures, clock))

    def simulate(job):
        corner, _, _, _, deck, _, _ = job
        return run_ngspice(deck, Path(arguments.work) / corner, "block", kit)

    # one thread for each run, both corners at once
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        runs = list(pool.map(simulate, jobs))
    stamp = datetime.now(timezone.utc).isoformat(timespec="seconds")
    lines = [
        f"# Generated by python3 -m tel.railtime.cone on {stamp}.",
        "",
        f"Command: python3 -m tel.railtime.cone {shlex.join(argv)}",
        "",
        "Times are ps from the rise of clk at the port. Each corner runs the first vector after its complement "
        "for two cycles, then the second vector for two cycles. The asserted pin is the one that S1 gives, and "
        "delta is the other pin's time less its own, negative where the rails rose in the wrong order.",
        "",
    ]
    agree = True
    for (corner, figures, second, circuit, _, measures, clock), (log, elapsed) in zip(jobs, runs):
        result, within = block_result(corner, figures, second, log, elapsed, measures, circuit, clock, table)
        lines += result
        agree = agree and within
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print("\n".join(lines))
    return agree


def verdict(agree, pending=PENDING, row=MISS_ROW):
    """Exit status of a cone run that ran: 0 where it agrees with the pass or its disagreement is a listed miss."""
    if agree:
        return 0
    try:
        rows = Path(pending).read_text().splitlines()
    except FileNotFoundError:
        rows = []
    if any(line.split()[:1] == [row] for line in rows):
        print(f"listed miss: {row} in {pending}")
        return 0
    return 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m tel.railtime.cone",
                                     description="transistor-level runs of the routed block against the rail-timing pass")
    parser.add_argument("--block", action="store_true", help="the whole block with its clock tree, at both corners")
    parser.add_argument("--railtime", default=PASS_FILE, help="railtime.json; {corner} stands for the corner")
    parser.add_argument("--netlist", default="build/block/6_final.v")
    parser.add_argument("--spef", default="build/block/6_final.spef")
    parser.add_argument("--clock", default="build/block/clock_arrival.csv")
    parser.add_argument("--sdc", default="block/sbox.sdc")
    parser.add_argument("--liberty", default="lib/tel_{corner}.lib", help="input capacitance of the pins outside the cone")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS), help="of the block run")
    parser.add_argument("--work", help="default build/delta/cone, or build/delta/block with --block")
    parser.add_argument("--out", default="build/delta/block.txt", help="figures of the block run")
    parser.add_argument("--s1", default="block/des_s1.txt", help="DES S1 as printed in the standard, for the block run")
    parser.add_argument("--pending", default=PENDING, help="pending list whose miss row lets a cone that disagrees pass")
    arguments = parser.parse_args(argv)
    arguments.work = arguments.work or ("build/delta/block" if arguments.block else "build/delta/cone")
    try:
        agree = run_block(arguments, argv) if arguments.block else run_cone(arguments)
    except ConeError as error:
        print(f"delta {'block' if arguments.block else 'cone'}: {error}", file=sys.stderr)
        return 1
    if arguments.block:
        return 0 if agree else 1
    return verdict(agree, arguments.pending)


if __name__ == "__main__":
    sys.exit(main())
