import argparse
import json
import math
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

FANOUT = 6
CLOCK = "clk"
GATES = ("$_AND_", "$_OR_", "$_NOT_", "$_BUF_")
LATCH = "sg13g2_dllrq_1"
CONVERTER = "SR2TEL_X1"
FLOP = "TEL_DFFR"
TIE_HIGH = "sg13g2_tiehi"
RESET_NET = "reset_off"

SYNTHESIS = """read_verilog {rtl}
synth -flatten -top {top}
abc -g AND,OR
opt_clean -purge
write_json {netlist}
"""


class MappingError(Exception):
    pass


@dataclass(frozen=True)
class Literal:
    node: int
    inverted: bool = False

    def __invert__(self):
        return Literal(self.node, not self.inverted)


@dataclass
class Logic:
    """Single-rail netlist as two-input ANDs over literals, with the input bits as nodes of level 0."""

    name: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)

    def add_input(self, port, bit):
        node = len(self.levels)
        self.inputs.append(((port, bit), node))
        self.levels[node] = 0
        return node

    def add_and(self, first, second):
        node = len(self.levels)
        self.gates[node] = (first, second)
        self.levels[node] = 1 + max(self.levels[first.node], self.levels[second.node])
        return node


@dataclass(eq=False)
class Instance:
    """A TEL cell, or with cell None an output port bit; inputs are (driver, inverted) taps."""

    cell: str | None
    level: int
    inputs: list
    name: str = ""
    bit: tuple = ()
    y: str = ""
    y_n: str = ""


@dataclass
class Wrapper:
    """A cell of the block's top with its pins by name."""

    cell: str
    name: str
    pins: dict


@dataclass
class Core:
    name: str
    top: str
    ports: dict
    instances: list
    outputs: list
    depth: int
    fanout: int
    wrappers: list = field(default_factory=list)

    def count(self, cell):
        return sum(1 for instance in self.instances + self.wrappers if instance.cell == cell)

    def input_bits(self):
        return self.bits("input")

    def output_bits(self):
        return self.bits("output")

    def bits(self, kind):
        return [(port, bit) for port, (direction, width) in self.ports.items() if direction == kind
                for bit in range(width)]

    def loads(self):
        """Cell input pairs and output ports on each driver, keyed by input bit or instance name."""
        loads = {}
        for sink in self.instances + self.outputs:
            for driver, _ in sink.inputs:
                key = driver if isinstance(driver, tuple) else driver.name
                loads[key] = loads.get(key, 0) + 1
        return loads


# synthesis

def synthesize(rtl, top, netlist, log):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys is not on PATH")
    rtl = Path(rtl)
    if not rtl.is_file():
        raise MappingError(f"{rtl}: no such file")
    script = SYNTHESIS.format(rtl=rtl, top=top, netlist=netlist)
    result = subprocess.run([yosys, "-q", "-l", str(log), "-p", script], capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-5:]
        raise MappingError(f"yosys failed on {rtl} (log {log}): " + " / ".join(tail))
    return Path(netlist)


# yosys netlist to single-rail logic

def read_netlist(path, top):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise MappingError(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MappingError(f"{path}: not a JSON netlist: {error}") from None
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict):
        raise MappingError(f"{path}: no modules")
    if top not in modules:
        raise MappingError(f"{path}: no module {top}; it holds {', '.join(sorted(modules)) or 'none'}")
    return logic_of(modules[top], top, path)


def logic_of(module, top, where):
    logic = Logic(top)
    drivers = {}
    outputs = []

    # ports
    for port, entry in module.get("ports", {}).items():
        if entry.get("offset", 0) != 0 or entry.get("upto", 0):
            raise MappingError(f"{where}: port {port} is not numbered from bit 0 upward")
        bits = entry.get("bits", [])
        direction = entry.get("direction")
        if direction not in ("input", "output"):
            raise MappingError(f"{where}: port {port} is {direction}, and the block has only inputs and outputs")
        logic.ports[port] = (direction, len(bits))
        for index, bit in enumerate(bits):
            if direction == "output":
                outputs.append((port, index, bit))
            elif not isinstance(bit, int):
                raise MappingError(f"{where}: input {port}[{index}] is the constant {bit!r}")
            else:
                drivers[bit] = ("input", logic.add_input(port, index))
    if not outputs:
        raise MappingError(f"{where}: module {top} has no output")

    # cells
    for name, cell in module.get("cells", {}).items():
        kind = cell.get("type")
        if kind not in GATES:
            raise MappingError(f"{where}: cell {name} is {kind}, none of {', '.join(GATES)}")
        output = cell.get("connections", {}).get("Y", [None])
        if len(output) != 1 or not isinstance(output[0], int):
            raise MappingError(f"{where}: cell {name} has no single output net")
        if output[0] in drivers:
            raise MappingError(f"{where}: net {output[0]} has two drivers, one of them {name}")
        drivers[output[0]] = ("cell", name, cell)

    literals = {}
    active = set()

    def pin(name, cell, port):
        bits = cell.get("connections", {}).get(port)
        if not bits or len(bits) != 1:
            raise MappingError(f"{where}: cell {name} has no single {port} net")
        return resolve(bits[0])

    def resolve(net):
        if net in literals:
            return literals[net]
        if not isinstance(net, int):
            raise MappingError(f"{where}: a gate or output is tied to the constant {net!r}, and a TEL pair can't be constant")
        if net not in drivers:
            raise MappingError(f"{where}: net {net} has no driver")
        if net in active:
            raise MappingError(f"{where}: net {net} lies on a combinational loop")
        active.add(net)
        driver = drivers[net]
        if driver[0] == "input":
            literal = Literal(driver[1])
        else:
            _, name, cell = driver
            kind = cell["type"]
            if kind == "$_NOT_":
                literal = ~pin(name, cell, "A")
            elif kind == "$_BUF_":
                literal = pin(name, cell, "A")
            else:
                first, second = pin(name, cell, "A"), pin(name, cell, "B")
                if kind == "$_AND_":
                    literal = Literal(logic.add_and(first, second))
                else:
                    literal = ~Literal(logic.add_and(~first, ~second))
        active.discard(net)
        literals[net] = literal
        return literal

    for port, index, net in outputs:
        try:
            literal = resolve(net)
        except MappingError as error:
            raise MappingError(f"{error} (in the cone of output {port}[{index}])") from None
        logic.outputs.append(((port, index), literal))
    return logic


# dual-rail mapping

def dualrail(logic, fanout=FANOUT):
    if fanout < 1:
        raise MappingError(f"fanout limit {fanout} must be at least 1")
    taken = {CLOCK, RESET_NET}
    for port in logic.ports:
        taken |= {f"{port}_n", f"{port}_held", f"{port}_pair", f"{port}_pair_n"}
    clashes = sorted(taken & set(logic.ports))
    if clashes:
        raise MappingError(f"ports {clashes} clash with the clock, a false rail of the core or a net of the top")
    depth = max(logic.levels[literal.node] for _, literal in logic.outputs)
    if depth == 0:
        raise MappingError(f"module {logic.name} has no gate between its inputs and outputs")

    drivers = {node: bit for bit, node in logic.inputs}
    buffers = {}
    instances = []

    def tap(node, level):
        # the node's pair at a given level, late nodes through one TEL_INV chain shared by all users
        if level == logic.levels[node]:
            return drivers[node]
        if (node, level) not in buffers:
            buffers[node, level] = Instance("TEL_INV", level, [(tap(node, level - 1), False)])
            instances.append(buffers[node, level])
        return buffers[node, level]

    for node in sorted(logic.gates):
        level = logic.levels[node]
        pins = [(tap(literal.node, level - 1), literal.inverted) for literal in logic.gates[node]]
        drivers[node] = Instance("TEL_AND2", level, pins)
        instances.append(drivers[node])
    outputs = [Instance(None, depth + 1, [(tap(literal.node, depth), literal.inverted)], f"{port}[{bit}]", (port, bit))
               for (port, bit), literal in logic.outputs]

    # fanout, from the outputs back, so the inputs of each copy are counted at the level below
    for level in range(depth, 0, -1):
        users = {}
        for sink in instances + outputs:
            if sink.level == level + 1:
                for index, (driver, _) in enumerate(sink.inputs):
                    users.setdefault(id(driver), []).append((sink, index))
        for instance in [instance for instance in instances if instance.level == level]:
            loads = users.get(id(instance), [])
            # one driver for each output bit, so its rails can be the port's own nets
            limit = 1 if level == depth else fanout
            copies = math.ceil(len(loads) / limit)
            for copy_index in range(1, copies):
                copy = Instance(instance.cell, level, list(instance.inputs))
                instances.append(copy)
                for sink, index in loads[copy_index::copies]:
                    sink.inputs[index] = (copy, sink.inputs[index][1])

    # input bits have no driver to copy
    loads = {}
    for instance in instances:
        for driver, _ in instance.inputs:
            if isinstance(driver, tuple):
                loads[driver] = loads.get(driver, 0) + 1
    for (port, bit), count in sorted(loads.items()):
        if count > fanout:
            raise MappingError(f"input {port}[{bit}] drives {count} cell inputs, above the fanout limit of {fanout}")

    core = Core(f"{logic.name}_tel_core", f"{logic.name}_tel", dict(logic.ports), instances, outputs, depth, fanout)
    check_levels(core)

    # names in level order
    instances.sort(key=lambda instance: instance.level)
    counts = {}
    for instance in instances:
        prefix = {"TEL_AND2": "and", "TEL_INV": "inv"}[instance.cell]
        instance.name = f"{prefix}_{counts.get(prefix, 0)}"
        counts[prefix] = counts.get(prefix, 0) + 1
    return core


def check_levels(core):
    """Refuses a cell or output whose input pairs do not all come from the level below it."""
    for sink in core.instances + core.outputs:
        levels = [0 if isinstance(driver, tuple) else driver.level for driver, _ in sink.inputs]
        if any(level != sink.level - 1 for level in levels):
            name = sink.name or f"{sink.cell} at level {sink.level}"
            raise MappingError(f"{name} takes input pairs from levels {levels}, not all from level {sink.level - 1}")


# block top

def held(port, bit):
    return f"{port}_held[{bit}]"


def rails(port, bit):
    return f"{port}_pair[{bit}]", f"{port}_pair_n[{bit}]"


def wrap(core):
    """Latch and converter for every single-rail input bit, a TEL_DFFR on every output pair, and
    the tie cell of their resets."""
    core.wrappers = [Wrapper(TIE_HIGH, "tie_reset", {"L_HI": RESET_NET})]
    for port, bit in core.input_bits():
        true, false = rails(port, bit)
        core.wrappers.append(Wrapper(LATCH, f"latch_{port}_{bit}", {
            "D": f"{port}[{bit}]", "GATE_N": CLOCK, "RESET_B": RESET_NET, "Q": held(port, bit)}))
        core.wrappers.append(Wrapper(CONVERTER, f"convert_{port}_{bit}", {
            "D": held(port, bit), "CLK": CLOCK, "Y": true, "Y_N": false}))
    for port, bit in core.output_bits():
        true, false = rails(port, bit)
        core.wrappers.append(Wrapper(FLOP, f"flop_{port}_{bit}", {
            "D": true, "D_N": false, "CLK": CLOCK, "RESET_B": RESET_NET,
            "Q": f"{port}[{bit}]", "Q_N": f"{port}_n[{bit}]"}))
    check_top(core)
    return core


def check_top(core):
    """Refuses a top where an input bit does not pass through exactly one latch and one converter,
    or an output pair through exactly one TEL_DFFR."""
    cells = {LATCH, CONVERTER, FLOP, TIE_HIGH}
    for wrapper in core.wrappers:
        if wrapper.cell not in cells:
            raise MappingError(f"top cell {wrapper.name} is {wrapper.cell}, none of {', '.join(sorted(cells))}")
    ties = [wrapper for wrapper in core.wrappers if wrapper.cell == TIE_HIGH]
    if [wrapper.pins for wrapper in ties] != [{"L_HI": RESET_NET}]:
        raise MappingError(f"{RESET_NET} must be driven by exactly one {TIE_HIGH}, found {len(ties)}")

    bits = core.input_bits()
    for port, bit in bits:
        name = f"input {port}[{bit}]"
        latches = [wrapper for wrapper in core.wrappers
                   if wrapper.cell == LATCH and wrapper.pins.get("D") == f"{port}[{bit}]"]
        if len(latches) != 1:
            raise MappingError(f"{name} feeds {len(latches)} latches, not exactly one")
        latch = latches[0]
        if latch.pins.get("GATE_N") != CLOCK or latch.pins.get("RESET_B") != RESET_NET:
            raise MappingError(f"latch {latch.name} must have GATE_N on {CLOCK} and RESET_B on {RESET_NET}")
        converters = [wrapper for wrapper in core.wrappers
                      if wrapper.cell == CONVERTER and wrapper.pins.get("D") == latch.pins.get("Q")]
        if len(converters) != 1:
            raise MappingError(f"{name} reaches {len(converters)} converters through {latch.name}, not exactly one")
        converter = converters[0]
        if converter.pins.get("CLK") != CLOCK:
            raise MappingError(f"converter {converter.name} must have CLK on {CLOCK}")
        if (converter.pins.get("Y"), converter.pins.get("Y_N")) != rails(port, bit):
            raise MappingError(f"converter {converter.name} drives {converter.pins.get('Y')} and "
                               f"{converter.pins.get('Y_N')}, not the core's pair {' and '.join(rails(port, bit))}")

    for cell in (LATCH, CONVERTER):
        count = sum(1 for wrapper in core.wrappers if wrapper.cell == cell)
        if count != len(bits):
            raise MappingError(f"the top holds {count} {cell} for {len(bits)} input bits")

    outputs = core.output_bits()
    for port, bit in outputs:
        name = f"output {port}[{bit}]"
        true, false = rails(port, bit)
        flops = [wrapper for wrapper in core.wrappers
                 if wrapper.cell == FLOP and {wrapper.pins.get("D"), wrapper.pins.get("D_N")} & {true, false}]
        if len(flops) != 1:
            raise MappingError(f"the core's pair of {name} feeds {len(flops)} {FLOP}, not exactly one")
        flop = flops[0]
        if (flop.pins.get("D"), flop.pins.get("D_N")) != (true, false):
            raise MappingError(f"{FLOP} {flop.name} takes {flop.pins.get('D')} and {flop.pins.get('D_N')}, "
                               f"not the core's pair {true} and {false}")
        if flop.pins.get("CLK") != CLOCK or flop.pins.get("RESET_B") != RESET_NET:
            raise MappingError(f"{FLOP} {flop.name} must have CLK on {CLOCK} and RESET_B on {RESET_NET}")
        if (flop.pins.get("Q"), flop.pins.get("Q_N")) != (f"{port}[{bit}]", f"{port}_n[{bit}]"):
            raise MappingError(f"{FLOP} {flop.name} drives {flop.pins.get('Q')} and {flop.pins.get('Q_N')}, "
                               f"not the pair of {name}")
    count = core.count(FLOP)
    if count != len(outputs):
        raise MappingError(f"the top holds {count} {FLOP} for {len(outputs)} output bits")


# netlist

def pair(tap):
    """True and false nets of a tap."""
    driver, inverted = tap
    if isinstance(driver, tuple):
        port, bit = driver
        nets = (f"{port}[{bit}]", f"{port}_n[{bit}]")
    elif driver.cell == "TEL_AND2":
        nets = (driver.y, driver.y_n)
    else:
        # a TEL_INV read with its outputs crossed is a buffer
        nets = (driver.y_n, driver.y)
    return nets[::-1] if inverted else nets


def _name_nets(core):
    for instance in core.instances:
        instance.y, instance.y_n = f"{instance.name}_y", f"{instance.name}_y_n"
    for output in core.outputs:
        driver, inverted = output.inputs[0]
        port, bit = output.bit
        y, y_n = f"{port}[{bit}]", f"{port}_n[{bit}]"
        if inverted != (driver.cell == "TEL_INV"):
            y, y_n = y_n, y
        driver.y, driver.y_n = y, y_n


def verilog(core, source):
    check_top(core)
    _name_nets(core)
    ports = [CLOCK]
    declarations = [f"  input {CLOCK};"]
    for port, (direction, width) in core.ports.items():
        for name in (port, f"{port}_n"):
            ports.append(name)
            declarations.append(f"  {direction} [{width - 1}:0] {name};")

    lines = [f"// Generated by python -m tel.block from {source}. Do not edit.", ""]
    lines.append(f"module {core.name} ({', '.join(ports)});")
    lines += declarations
    lines.append("")
    lines += [f"  wire {instance.y}, {instance.y_n};" for instance in core.instances if instance.level < core.depth]
    lines.append("")
    for instance in core.instances:
        pins = []
        for name, tap in zip(("A", "B"), instance.inputs):
            true, false = pair(tap)
            pins += [f".{name}({true})", f".{name}_N({false})"]
        pins += [f".CLK({CLOCK})", f".Y({instance.y})", f".Y_N({instance.y_n})"]
        lines.append(f"  {instance.cell} {instance.name} ({', '.join(pins)});")
    lines += ["endmodule", ""]

    lines += top_verilog(core)
    return "\n".join(lines) + "\n"


def top_verilog(core):
    ports = [CLOCK]
    declarations = [f"  input {CLOCK};"]
    wires = []
    connections = [f".{CLOCK}({CLOCK})"]
    for port, (direction, width) in core.ports.items():
        if direction == "input":
            ports.append(port)
            declarations.append(f"  input [{width - 1}:0] {port};")
            wires.append(f"  wire [{width - 1}:0] {port}_held, {port}_pair, {port}_pair_n;")
            connections += [f".{port}({port}_pair)", f".{port}_n({port}_pair_n)"]
        else:
            for name in (port, f"{port}_n"):
                ports.append(name)
                declarations.append(f"  output [{width - 1}:0] {name};")
            wires.append(f"  wire [{width - 1}:0] {port}_pair, {port}_pair_n;")
            connections += [f".{port}({port}_pair)", f".{port}_n({port}_pair_n)"]

    lines = [f"module {core.top} ({', '.join(ports)});"] + declarations + [""] + wires
    lines += [f"  wire {RESET_NET};", ""]
    for wrapper in core.wrappers:
        pins = ", ".join(f".{pin}({net})" for pin, net in wrapper.pins.items())
        lines.append(f"  {wrapper.cell} {wrapper.name} ({pins});")
    lines += ["", f"  {core.name} core ({', '.join(connections)});", "endmodule"]
    return lines


def missing_cells(core, library):
    """Row cells of the library with no instance in the block."""
    used = {instance.cell for instance in core.instances + core.wrappers}
    return sorted(set(library) - used)


def summary(core):
    loads = core.loads()
    inputs = [count for key, count in loads.items() if isinstance(key, tuple)]
    return {
        "depth": core.depth,
        "fanout_limit": core.fanout,
        "TEL_AND2": core.count("TEL_AND2"),
        "TEL_INV": core.count("TEL_INV"),
        CONVERTER: core.count(CONVERTER),
        FLOP: core.count(FLOP),
        LATCH: core.count(LATCH),
        TIE_HIGH: core.count(TIE_HIGH),
        "largest_fanout": max(count for key, count in loads.items() if not isinstance(key, tuple)),
        "largest_input_fanout": max(inputs) if inputs else 0,
        "levels": {instance.name: instance.level for instance in core.instances},
    }


def report(figures, source):
    lines = [
        f"mapping of {source} by python -m tel.block",
        f"TEL_AND2        {figures['TEL_AND2']}",
        f"TEL_INV         {figures['TEL_INV']}",
        f"{CONVERTER:<16}{figures[CONVERTER]}",
        f"{FLOP:<16}{figures[FLOP]}",
        f"{LATCH:<16}{figures[LATCH]}",
        f"{TIE_HIGH:<16}{figures[TIE_HIGH]}",
        f"depth           {figures['depth']}",
        f"largest fanout  {figures['largest_fanout']} (limit {figures['fanout_limit']})",
        f"input fanout    {figures['largest_input_fanout']}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tel.block")
    parser.add_argument("--rtl", default="block/sbox.v")
    parser.add_argument("--top", default="sbox")
    parser.add_argument("--out", default="build/block")
    parser.add_argument("--fanout", type=int, default=FANOUT)
    args = parser.parse_args(argv)

    from .cells import CELLS

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        netlist = synthesize(args.rtl, args.top, out / f"{args.top}.json", out / "synth.log")
        core = wrap(dualrail(read_netlist(netlist, args.top), args.fanout))
    except MappingError as error:
        print(f"tel.block: {error}", file=sys.stderr)
        return 1
    target = out / f"{core.top}.v"
    target.write_text(verilog(core, args.rtl))
    figures = summary(core)
    (out / f"{core.top}.json").write_text(json.dumps(figures, indent=1) + "\n")
    (out / "mapping.txt").write_text(report(figures, args.rtl))
    print(f"{target}: {figures['TEL_AND2']} TEL_AND2, {figures['TEL_INV']} TEL_INV, depth {figures['depth']}, "
          f"largest fanout {figures['largest_fanout']} (limit {figures['fanout_limit']}); "
          f"{figures[CONVERTER]} {CONVERTER}, {figures[LATCH]} {LATCH}, {figures[FLOP]} {FLOP}, "
          f"{figures[TIE_HIGH]} {TIE_HIGH} in the top")

    missing = missing_cells(core, CELLS)
    if missing:
        print(f"tel.block: row cells with no instance in {core.top}: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
