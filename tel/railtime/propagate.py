import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tel import block as mapper
from tel.order import DELTA

from .block import BlockError

VECTORS = 4096
INPUT_BITS = 6
CONVERTER = mapper.CONVERTER
FLOP = mapper.FLOP
LATCH = mapper.LATCH
GATES = ("TEL_AND2", "TEL_INV")
TEL_CELLS = (CONVERTER, "TEL_AND2", "TEL_INV", FLOP)
OUTPUTS = ("Y", "Y_N")
FLOP_INPUTS = ("D", "D_N")
# input rails of each output rail and how the output follows them
ARCS = {
    ("TEL_AND2", "Y"): (("A", "B"), "later"),
    ("TEL_AND2", "Y_N"): (("A_N", "B_N"), "earlier"),
    ("TEL_INV", "Y"): (("A_N",), "single"),
    ("TEL_INV", "Y_N"): (("A",), "single"),
}
PINS = {
    CONVERTER: ("D", "CLK", "Y", "Y_N"),
    "TEL_AND2": ("A", "A_N", "B", "B_N", "CLK", "Y", "Y_N"),
    "TEL_INV": ("A", "A_N", "CLK", "Y", "Y_N"),
    FLOP: ("D", "D_N", "CLK"),
}
RAIL_INPUTS = {"TEL_AND2": ("A", "A_N", "B", "B_N"), "TEL_INV": ("A", "A_N"), FLOP: FLOP_INPUTS}
SEPARATION_ROW = "dffr_separation"
INTERNAL_LISTED = 5


class PassError(Exception):
    pass


@dataclass
class Rail:
    """One rail over every vector: asserted flag, 50% time (ps from the clk port's rise) and 20-80% slew (ps)."""

    net: str
    driver: str
    asserted: np.ndarray = None
    time: np.ndarray = None
    slew: np.ndarray = None
    # input rail that set the time in each vector: an index into the arc's inputs, -1 for CLK
    cause: np.ndarray = None
    inputs: tuple = ()


@dataclass
class Pair:
    instance: str
    cell: str
    true: str
    false: str
    at_flop: bool = False

    @property
    def name(self):
        return f"{self.instance} ({self.true}, {self.false})"


@dataclass
class Result:
    corner: str
    rails: dict
    pairs: list
    flops: list
    figures: dict = field(default_factory=dict)
    details: dict = field(default_factory=dict)
    # (least delta, pair, vector) of every pair
    rows: list = field(default_factory=list)


def vectors():
    number = np.arange(VECTORS)
    return number, number % 64, number // 64


def s1_table(path):
    """The 64 entries of DES S1 in input order from the standard's printed table (4 rows of 16)."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"{path}: cannot read the S1 table: {error.strerror or error}") from None
    for number, line in enumerate(lines, 1):
        if line.strip() and not line.lstrip().startswith("#"):
            try:
                rows.append([int(word) for word in line.split()])
            except ValueError:
                raise BlockError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if len(rows) != 4 or any(len(row) != 16 for row in rows) or any(sorted(row) != list(range(16)) for row in rows):
        raise BlockError(f"{path}: expected 4 rows, each a permutation of 0 to 15")
    bits = np.arange(64)
    return np.array(rows)[(bits >> 4) & 2 | bits & 1, (bits >> 1) & 15]


def s1_function(path):
    table = s1_table(path)
    return lambda e, k: {"s": table[e ^ k]}


def stated_separation_pct(config):
    """Bound of TEL_DFFR's separation row, in % of the corner's delta estimate."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except OSError as error:
        raise BlockError(f"{config}: cannot read: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{config}: not TOML: {error}") from None
    rows = [row for row in data.get("spec", []) if row.get("name") == SEPARATION_ROW]
    if len(rows) != 1:
        raise BlockError(f"{config}: {len(rows)} [[spec]] rows named {SEPARATION_ROW}, expected exactly one")
    row = rows[0]
    if row.get("unit") != "%" or not isinstance(row.get("max"), (int, float)) or isinstance(row.get("max"), bool):
        raise BlockError(f"{config}: row {SEPARATION_ROW} is not a max in %")
    return float(row["max"])


# tables

def _lookup(tables, kind, arc, slew, load, gap=None):
    value = np.asarray(getattr(tables, kind)(arc, gap, slew, load), dtype=float)
    value = np.broadcast_to(value, np.shape(slew)).copy()
    if not np.all(np.isfinite(value)):
        raise PassError(f"arc {arc}: the tables give a non-finite {kind}")
    return value


# structure

class Block:
    """The TEL cells of a flat netlist with their rail loads and CLK arrivals."""

    def __init__(self, netlist, spef, clock_pins, liberty, clock):
        self.netlist = netlist
        self.clock = clock
        self.setup_ns = dict(liberty.setup_ns)
        self.cells = [instance for instance in netlist.instances.values() if instance.cell in TEL_CELLS]
        if not any(instance.cell == FLOP for instance in self.cells):
            raise BlockError(f"{netlist.path}: no {FLOP}")
        for instance in self.cells:
            for pin in PINS[instance.cell]:
                if instance.pins.get(pin) is None:
                    raise BlockError(f"{netlist.path}:{instance.line}: {instance.name} has no net on {pin}")
        self.drivers = {}
        for instance in self.cells:
            for pin in OUTPUTS if instance.cell != FLOP else ():
                net = instance.pins[pin]
                if net in self.drivers:
                    raise BlockError(f"{netlist.path}: rail {net} is driven by {self.drivers[net][0].name} "
                                     f"and {instance.name}")
                self.drivers[net] = (instance, pin)
        for instance in self.cells:
            for pin in RAIL_INPUTS.get(instance.cell, ()):
                if instance.pins[pin] not in self.drivers:
                    raise BlockError(f"{netlist.path}: {instance.name}.{pin} is on {instance.pins[pin]}, "
                                     f"which no TEL cell drives")
        self.loads = {net: self._load(net, spef, liberty) for net in self.drivers}
        self.clock_pins = self._clock(clock_pins)
        self.order = self._order()

    def _load(self, net, spef, liberty):
        if net not in spef:
            raise BlockError(f"rail {net} has no *D_NET in the SPEF")
        load = spef[net]
        for instance, pin in self.netlist.pins_on(net):
            if (instance, pin) == self.drivers[net]:
                continue
            if (instance.cell, pin) not in liberty:
                raise BlockError(f"rail {net} reaches {instance.name}.{pin}, a pin of {instance.cell} with no "
                                 f"input capacitance in {getattr(liberty, 'source', 'the Liberty')}")
            load += liberty[instance.cell, pin] * 1e3
        return load

    def _clock(self, pins):
        names = {instance.name for instance in self.cells}
        missing = sorted(names - set(pins))
        if missing:
            raise BlockError(f"no CLK arrival for {len(missing)} TEL cells, first {missing[0]}")
        extra = sorted(set(pins) - names)
        if extra:
            raise BlockError(f"a CLK arrival for {len(extra)} instances that are no TEL cell of the netlist, "
                             f"first {extra[0]}")
        for instance in self.cells:
            named = pins[instance.name].cell
            if named and named != instance.cell:
                raise BlockError(f"the clock arrival file calls {instance.name} a {named}, the netlist a {instance.cell}")
        return pins

    def _order(self):
        """Cells with outputs, each after the drivers of its input rails."""
        order = []
        state = {}
        for start in self.cells:
            if start.cell == FLOP or start.name in state:
                continue
            stack = [(start, False)]
            while stack:
                instance, done = stack.pop()
                if done:
                    state[instance.name] = "done"
                    order.append(instance)
                    continue
                if state.get(instance.name) == "done":
                    continue
                state[instance.name] = "open"
                stack.append((instance, True))
                for pin in RAIL_INPUTS.get(instance.cell, ()):
                    driver, _ = self.drivers[instance.pins[pin]]
                    if state.get(driver.name) == "open":
                        raise BlockError(f"{self.netlist.path}: {instance.name} lies on a loop through {driver.name}")
                    if driver.name not in state:
                        stack.append((driver, False))
        return order

    def input_bit(self, converter):
        """Port bit (name, index) that reaches a converter through its input latch."""
        held = converter.pins["D"]
        latches = [instance for instance, pin in self.netlist.pins_on(held) if pin == "Q" and instance.cell == LATCH]
        if len(latches) != 1:
            raise BlockError(f"{converter.name}.D ({held}) is driven by {len(latches)} {LATCH} Q pins, not exactly one")
        source = latches[0].pins.get("D") or ""
        port, _, rest = source.partition("[")
        if port not in ("e", "k") or not rest.endswith("]") or not rest[:-1].isdigit() or int(rest[:-1]) >= INPUT_BITS:
            raise BlockError(f"{latches[0].name}.D is on {source or 'no net'}, not a bit of e or k")
        return port, int(rest[:-1])


# propagation

def propagate(block, tables):
    number, e, k = vectors()
    rails = {}
    for instance in block.order:
        clock = block.clock_pins[instance.name]
        clock_time = np.full(VECTORS, clock.rise_ns * 1e3)
        clock_slew = np.full(VECTORS, clock.rise_slew_ns * 1e3)
        if instance.cell == CONVERTER:
            port, bit = block.input_bit(instance)
            value = ((e if port == "e" else k) >> bit & 1).astype(bool)
            for pin in OUTPUTS:
                net = instance.pins[pin]
                load = block.loads[net]
                asserted = value if pin == "Y" else ~value
                delay = {}
                slew = {}
                for kind in ("asserted", "late"):
                    arc = f"{CONVERTER}.{pin}.{kind}"
                    delay[kind] = _lookup(tables, "delay", arc, clock_slew, load)
                    slew[kind] = _lookup(tables, "slew", arc, clock_slew, load)
                rails[net] = Rail(net, instance.name, asserted,
                                  clock_time + np.where(asserted, delay["asserted"], delay["late"]),
                                  np.where(asserted, slew["asserted"], slew["late"]),
                                  np.full(VECTORS, -1, dtype=np.int8), ())
            continue

        for pin in OUTPUTS:
            net = instance.pins[pin]
            load = block.loads[net]
            pins, trigger = ARCS[instance.cell, pin]
            sources = [rails[instance.pins[name]] for name in pins]
            arc = f"{instance.cell}.{pin}"
            if trigger == "single":
                source = sources[0]
                asserted = source.asserted.copy()
                start = source.time
                slew_in = source.slew
                cause = np.zeros(VECTORS, dtype=np.int8)
                data_time = start + _lookup(tables, "delay", arc, slew_in, load)
                data_slew = _lookup(tables, "slew", arc, slew_in, load)
            else:
                first, second = sources
                gap = second.time - first.time
                if trigger == "later":
                    asserted = first.asserted & second.asserted
                    cause = (second.time > first.time).astype(np.int8)
                    start = np.maximum(first.time, second.time)
                else:
                    asserted = first.asserted | second.asserted
                    cause = (second.time < first.time).astype(np.int8)
                    start = np.minimum(first.time, second.time)
                # at a tie both inputs cross together; the slower edge is taken
                slew_in = np.where(cause == 1, second.slew, first.slew)
                slew_in = np.where(first.time == second.time, np.maximum(first.slew, second.slew), slew_in)
                data_time = start + _lookup(tables, "delay", arc, slew_in, load, gap)
                data_slew = _lookup(tables, "slew", arc, slew_in, load, gap)
            clock_arc = f"{arc}.clock"
            clocked_time = clock_time + _lookup(tables, "delay", clock_arc, clock_slew, load)
            clocked_slew = _lookup(tables, "slew", clock_arc, clock_slew, load)
            by_clock = clocked_time > data_time
            rails[net] = Rail(net, instance.name, asserted, np.where(by_clock, clocked_time, data_time),
                              np.where(by_clock, clocked_slew, data_slew), np.where(by_clock, -1, cause).astype(np.int8),
                              tuple(instance.pins[name] for name in pins))
    return rails


def pairs_of(block):
    """Output pairs of the cells that feed no flip-flop, the flip-flops' input pairs, and every output pair."""
    outputs = [Pair(instance.name, instance.cell, instance.pins["Y"], instance.pins["Y_N"]) for instance in block.order]
    flops = [Pair(instance.name, FLOP, instance.pins["D"], instance.pins["D_N"], True)
             for instance in block.cells if instance.cell == FLOP]
    at_flops = {frozenset((flop.true, flop.false)) for flop in flops}
    internal = [pair for pair in outputs if frozenset((pair.true, pair.false)) not in at_flops]
    return internal, flops, outputs


def check_logic(block, rails, function):
    """Exactly one asserted rail in every pair, and the flip-flops' D rails as the function asks."""
    _, e, k = vectors()
    _, flops, outputs = pairs_of(block)
    for pair in outputs + flops:
        true, false = rails[pair.true].asserted, rails[pair.false].asserted
        wrong = np.flatnonzero(true == false)
        if wrong.size:
            vector = int(wrong[0])
            both = int(np.count_nonzero(true & false))
            raise PassError(f"{pair.name}: both rails asserted in {both} vectors and neither in {wrong.size - both}, "
                            f"first {vector} (e {vector % 64}, k {vector // 64})")
    expected = function(e, k)
    for pair in flops:
        output = block.netlist.instances[pair.instance].pins.get("Q") or ""
        port, _, rest = output.partition("[")
        if port not in expected or not rest.endswith("]") or not rest[:-1].isdigit():
            raise PassError(f"{pair.instance}.Q is on {output or 'no net'}, no bit of {', '.join(expected)}")
        value = (np.asarray(expected[port]) >> int(rest[:-1]) & 1).astype(bool)
        wrong = np.flatnonzero(rails[pair.true].asserted != value)
        if wrong.size:
            vector = int(wrong[0])
            raise PassError(f"{pair.instance} would store {output} = {int(not value[vector])} in {wrong.size} vectors, "
                            f"first {vector} (e {vector % 64}, k {vector // 64}), where the function gives "
                            f"{int(value[vector])}")


def split(rails, pair):
    """Asserted and late time of a pair in every vector, and whether its true rail is the asserted one."""
    true, false = rails[pair.true], rails[pair.false]
    asserted = np.where(true.asserted, true.time, false.time)
    late = np.where(true.asserted, false.time, true.time)
    return asserted, late, true.asserted


def path(rails, net, vector):
    """Cells from a converter to the driver of net, each through the input that set its time."""
    cells = []
    while True:
        rail = rails[net]
        cells.append(rail.driver)
        cause = int(rail.cause[vector])
        if cause < 0:
            return cells[::-1]
        net = rail.inputs[cause]


def least(values):
    """Least value and the first vector that holds it."""
    index = int(np.argmin(values))
    return float(values[index]), index


def greatest(rows):
    """The first row with the greatest value in its first place."""
    return max(rows, key=lambda row: row[0])


def lowest(rows):
    """The first row with the least value in its first place."""
    return min(rows, key=lambda row: row[0])


def vector_fields(vector):
    return {"vector": vector, "e": vector % 64, "k": vector // 64}


def evaluate(block, tables, corner, function, separation_pct):
    """Rails of every vector and the figures of the pass at one corner."""
    if corner not in DELTA:
        raise PassError(f"no delta estimate for corner {corner}; known: {', '.join(DELTA)}")
    estimate = DELTA[corner] * 1e12
    rails = propagate(block, tables)
    check_logic(block, rails, function)
    internal, flops, outputs = pairs_of(block)
    times = {id(pair): split(rails, pair) for pair in outputs + flops}
    figures = {}

    # delta
    flop_rows = []
    for pair in flops:
        asserted, late, true = times[id(pair)]
        delta, vector = least(late - asserted)
        flop_rows.append((delta, pair, vector))
    internal_rows = []
    for pair in internal:
        asserted, late, _ = times[id(pair)]
        delta, vector = least(late - asserted)
        internal_rows.append((delta, pair, vector))
    if not internal_rows:
        raise PassError("the block has no pair besides the flip-flop inputs")
    worst = lowest(flop_rows)
    figures["least_dffr_delta_ps"] = worst[0]
    figures["least_internal_delta_ps"] = lowest(internal_rows)[0]

    # clock
    rises = [block.clock_pins[instance.name].rise_ns * 1e3 for instance in block.cells]
    figures["skew_ps"] = max(rises) - min(rises)
    figures["insertion_ps"] = max(rises)

    # separation margin and loss
    separation = separation_pct / 100 * estimate
    margin = figures["least_dffr_delta_ps"] - separation - figures["skew_ps"]
    figures["dffr_separation_margin_ps"] = margin
    figures["dffr_separation_margin_pct"] = 100 * margin / estimate
    converters = [pair for pair in outputs if pair.cell == CONVERTER]
    if not converters:
        raise PassError(f"the block has no {CONVERTER}")
    nominal = min(least(times[id(pair)][1] - times[id(pair)][0])[0] for pair in converters)
    allowed = nominal - figures["skew_ps"] - separation
    if allowed <= 0:
        raise PassError(f"nominal delta {nominal:.1f} ps leaves nothing for loss after {figures['skew_ps']:.1f} ps "
                        f"of skew and {separation:.1f} ps of stated separation")
    figures["nominal_delta_ps"] = nominal
    figures["loss_ps"] = nominal - figures["least_dffr_delta_ps"]
    figures["loss_pct_of_allowed"] = 100 * figures["loss_ps"] / allowed

    # completion against each cell's own CLK fall
    def fall(pair):
        return (block.clock.high_ns + block.clock_pins[pair.instance].fall_ns) * 1e3

    late_rows = []
    for pair in outputs + flops:
        slack, vector = least(fall(pair) - times[id(pair)][1])
        late_rows.append((slack, pair, vector))
    setup_rows = []
    for pair in flops:
        asserted, _, true = times[id(pair)]
        setup = np.where(true, block.setup_ns["D"], block.setup_ns["D_N"]) * 1e3
        slack, vector = least(fall(pair) - setup - asserted)
        setup_rows.append((slack, pair, vector))
    late_worst = lowest(late_rows)
    setup_worst = lowest(setup_rows)
    figures["completion_late_slack_ps"] = late_worst[0]
    figures["completion_setup_slack_ps"] = setup_worst[0]

    # wrong orders, a tie counted as wrong
    def wrong(pairs):
        return sum(int(np.count_nonzero(times[id(pair)][0] >= times[id(pair)][1])) for pair in pairs)

    figures["block_wrong_orders"] = wrong(flops)
    figures["internal_wrong_orders"] = wrong(internal)
    spread = greatest([(float(np.ptp(times[id(pair)][1])), pair) for pair in flops])
    figures["late_spread_ps"] = spread[0]

    # the worst flip-flop input and its paths
    delta, pair, vector = worst
    asserted, late, true = times[id(pair)]
    asserted_net, late_net = (pair.true, pair.false) if true[vector] else (pair.false, pair.true)
    asserted_path = path(rails, asserted_net, vector)
    by_instance = {item.instance: item for item in outputs}
    levels = []
    for name in asserted_path:
        own_asserted, own_late, _ = times[id(by_instance[name])]
        levels.append({"instance": name, "delta_ps": float(own_late[vector] - own_asserted[vector])})

    details = {
        "worst_dffr": {
            "instance": pair.instance, "pin_asserted": "D" if true[vector] else "D_N", **vector_fields(vector),
            "delta_ps": delta, "asserted_ps": float(asserted[vector]), "late_ps": float(late[vector]),
            "asserted_net": asserted_net, "late_net": late_net,
            "asserted_path": asserted_path, "late_path": path(rails, late_net, vector),
            "asserted_path_deltas": levels,
        },
        "dffr_inputs": [],
        "internal_least": [],
        "completion": {
            "late": {"instance": late_worst[1].instance, **vector_fields(late_worst[2]), "slack_ps": late_worst[0]},
            "setup": {"instance": setup_worst[1].instance, **vector_fields(setup_worst[2]), "slack_ps": setup_worst[0],
                      "setup_ns": dict(block.setup_ns)},
        },
        "late_spread": {"instance": spread[1].instance, "spread_ps": spread[0]},
        "separation": {"stated_pct": separation_pct, "stated_ps": separation, "delta_estimate_ps": estimate},
        "loads_ff": {"least": min(block.loads.values()), "greatest": max(block.loads.values())},
    }
    for delta, pair, vector in flop_rows:
        asserted, late, true = times[id(pair)]
        details["dffr_inputs"].append({
            "instance": pair.instance, "least_delta_ps": delta, **vector_fields(vector),
            "pin_asserted": "D" if true[vector] else "D_N",
            "asserted_ps": float(asserted[vector]), "late_ps": float(late[vector])})
    for delta, pair, vector in sorted(internal_rows, key=lambda row: row[0])[:INTERNAL_LISTED]:
        details["internal_least"].append({
            "instance": pair.instance, "cell": pair.cell, "rails": [pair.true, pair.false],
            "least_delta_ps": delta, **vector_fields(vector)})
    return Result(corner, rails, outputs + flops, flops, figures, details, flop_rows + internal_rows)
