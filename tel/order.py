import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tel import definition, specify

# first delta estimates, by corner
DELTA = {"typ_1p20V_25C": 300e-12, "slow_1p08V_125C": 500e-12}
SKEW_FRACTION = 0.2
SKEWS = {"aligned": 0.0, "half": SKEW_FRACTION / 2, "full": SKEW_FRACTION}
PREFIX = {"TEL_INV": "inv", "TEL_AND2": "and2", "SR2TEL_X1": "sr2tel", "TEL_DFFR": "dffr"}
# converters with a single-rail D, and the rail that each value of D selects
CONVERTERS = {"SR2TEL_X1": {1: "Y", 0: "Y_N"}}
# flip-flops, and the rail that each stored bit launches first
FLIP_FLOPS = {"TEL_DFFR": {1: "Q", 0: "Q_N"}}
# cells whose order is set by one bit, and which therefore have a delta of their own
LAUNCHERS = {**CONVERTERS, **FLIP_FLOPS}
RAILS = ("Y", "Y_N")
CALIBRATION = "ideal"
CALIBRATION_TOLERANCE = 0.02
# the applied input delta and skew come from ideal sources and must match to this
TIMING_TOLERANCE = 0.5e-12

# Setup and hold of D on SR2TEL_X1, in seconds, as the deck applies them. They are the Liberty's
# interpolated at the transition of the deck's 50 ps edges (30 ps from 20% to 80%) on D and CLK,
# and a test holds them to the committed Liberty.
STATED = {
    "typ_1p20V_25C": {"setup_rise": -42.38e-12, "setup_fall": -39.97e-12, "hold_fall": 230.07e-12, "hold_rise": 256.27e-12},
    "slow_1p08V_125C": {"setup_rise": -68.90e-12, "setup_fall": -68.91e-12, "hold_fall": 388.39e-12, "hold_rise": 430.85e-12},
}
# D before and after its change, and which of the two the margin is judged for
CHANGES = {"setup_rise": (0, 1, 1), "setup_fall": (1, 0, 0), "hold_fall": (1, 0, 1), "hold_rise": (0, 1, 0)}
SHORT_FRACTION = 0.3
MARGIN_SHARE = 0.8
# rails closer than this count as firing together
TOGETHER_SHARE = 0.1

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class OrderError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    cell: str
    values: tuple
    leader: str | None
    skew: str
    # a flip-flop's bit from the previous high phase, where it differs from the one in values
    launched: int | None = None

    @property
    def pairs(self):
        return [pair for pair, _ in self.values]

    @property
    def launch(self):
        """Values whose output order the measured CLK rise launches."""
        if self.launched is None:
            return self.values
        return tuple((pair, self.launched) for pair in self.pairs)

    @property
    def bit_class(self):
        """Launched and captured bit of a case with a single pair, as "L_C"."""
        return f"{self.launch[0][1]}_{self.values[0][1]}"

    def arrival(self, pair):
        """Arrival of a pair's asserted rail after the first one, in fractions of delta."""
        if self.leader is None or pair == self.leader:
            return 0.0
        return SKEWS[self.skew]


def pairs_of(cell):
    inputs = definition.load(cell).inputs
    pairs = [name for name in inputs if name != "CLK" and not name.endswith("_N")]
    for pair in pairs:
        if f"{pair}_N" not in inputs:
            raise OrderError(f"{cell}: input {pair} has no {pair}_N rail")
    return pairs


def cases(cells=PREFIX):
    found = []
    for cell in cells:
        prefix = PREFIX[cell]
        if cell in LAUNCHERS:
            found += [Case(f"{prefix}_{bit}", cell, (("D", bit),), None, "aligned") for bit in (0, 1)]
            if cell in FLIP_FLOPS:
                found += [Case(f"{prefix}_{bit}_{1 - bit}", cell, (("D", 1 - bit),), None, "aligned", bit) for bit in (0, 1)]
            continue
        pairs = pairs_of(cell)
        for number in range(2 ** len(pairs)):
            bits = [(number >> (len(pairs) - 1 - index)) & 1 for index in range(len(pairs))]
            values = tuple(zip(pairs, bits))
            label = "".join(str(bit) for bit in bits)
            if len(pairs) == 1:
                found.append(Case(f"{prefix}_{label}", cell, values, None, "aligned"))
                continue
            found.append(Case(f"{prefix}_{label}_aligned", cell, values, None, "aligned"))
            for leader in pairs:
                for skew in ("half", "full"):
                    found.append(Case(f"{prefix}_{label}_{leader.lower()}_early_{skew}", cell, values, leader, skew))
    return found


def asserted_rail(cell, values):
    """The output rail that the function raises while only the asserted input rails are high."""
    if cell in LAUNCHERS:
        return LAUNCHERS[cell][dict(values)["D"]]
    levels = {"CLK": True}
    for pair, bit in values:
        levels[pair] = bool(bit)
        levels[f"{pair}_N"] = not bit
    cell_definition = definition.load(cell)
    high = [rail for rail in RAILS if cell_definition.evaluate(rail, levels)]
    if len(high) != 1:
        raise OrderError(f"{cell}: {dict(values)} raises {high or 'no rail'} first, not exactly one of {RAILS}")
    return high[0]


def read_measures(text):
    """Every "name = number" line; a name whose value can't be read keeps the line instead."""
    measures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            value = f"line {number}: cannot read a number in {line.strip()!r}"
        if name in measures and measures[name] != value:
            value = f"line {number}: {name} is printed twice with different values"
        measures[name] = value
    return measures


def measure(measures, case, quantity):
    name = f"{case}_{quantity}"
    if name not in measures:
        what = "charge" if quantity == "supply" else f"crossing of {quantity.upper()}"
        raise OrderError(f"no {what} measured in case {case}; the run is void")
    value = measures[name]
    if isinstance(value, str):
        raise OrderError(value)
    return value


def clock(measures, name):
    if name not in measures:
        raise OrderError(f"no {name.replace('_', ' ')} measured; the run is void")
    if isinstance(measures[name], str):
        raise OrderError(measures[name])
    return measures[name]


def late_rail(cell, asserted):
    true_rail, false_rail = (LAUNCHERS[cell][1], LAUNCHERS[cell][0]) if cell in LAUNCHERS else RAILS
    return false_rail if asserted == true_rail else true_rail


def launch_figures(measures, case):
    """Margin, wrong order and clock-to-rail delays of a case whose order one bit sets."""
    asserted = asserted_rail(case.cell, case.launch)
    late = late_rail(case.cell, asserted)
    rise = clock(measures, "clock_second")
    asserted_time = measure(measures, case.name, asserted.lower())
    late_time = measure(measures, case.name, late.lower())
    return {
        "margin": late_time - asserted_time,
        "wrong": late_time <= asserted_time,
        "charge": -measure(measures, case.name, "supply"),
        "asserted": asserted_time - rise,
        "late": late_time - rise,
    }


def converter_figures(measures, case):
    rise = clock(measures, "clock_second")
    fall = clock(measures, "clock_fall")
    change = measure(measures, case.name, "d")
    if not fall < change < rise:
        raise OrderError(f"case {case.name}: D changes at {change * 1e9:.3f} ns, outside the low phase ahead of the measured cycle")
    return launch_figures(measures, case)


def pair_arrivals(measures, case, delta):
    """Crossing of each pair's asserted rail, once its applied delta and skew are held to the case's."""
    arrivals = {}
    for pair, bit in case.values:
        true_rail = measure(measures, case.name, pair.lower())
        false_rail = measure(measures, case.name, f"{pair.lower()}_n")
        first, second = (true_rail, false_rail) if bit else (false_rail, true_rail)
        if abs(second - first - delta) > TIMING_TOLERANCE:
            raise OrderError(
                f"case {case.name}: pair {pair} arrives with {(second - first) * 1e12:.1f} ps of delta, "
                f"not the corner's {delta * 1e12:.0f} ps"
            )
        arrivals[pair] = first
    earliest = min(arrivals.values())
    for pair in case.pairs:
        expected = case.arrival(pair) * delta
        if abs(arrivals[pair] - earliest - expected) > TIMING_TOLERANCE:
            raise OrderError(
                f"case {case.name}: pair {pair} arrives {(arrivals[pair] - earliest) * 1e12:.1f} ps after the first, "
                f"not {expected * 1e12:.1f} ps"
            )
    return arrivals


def case_figures(measures, case, delta):
    """Margin, wrong order, input delta and spread of one case, in seconds and coulombs."""
    if case.cell in CONVERTERS:
        return converter_figures(measures, case)
    arrivals = pair_arrivals(measures, case, delta)
    if case.cell in FLIP_FLOPS:
        return launch_figures(measures, case)
    asserted = asserted_rail(case.cell, case.values)
    late = late_rail(case.cell, asserted)
    margin = measure(measures, case.name, late.lower()) - measure(measures, case.name, asserted.lower())
    return {
        "margin": margin,
        "wrong": margin <= 0,
        "charge": -measure(measures, case.name, "supply"),
        "spread": max(arrivals.values()) - min(arrivals.values()),
    }


def least(items):
    """(key, value) with the least value; the first of equal ones."""
    items = list(items)
    if not items:
        raise OrderError("nothing to pick from")
    best = items[0]
    for item in items[1:]:
        if item[1] < best[1]:
            best = item
    return best


def greatest(items):
    key, value = least((key, -value) for key, value in items)
    return key, -value


def spread(items):
    """Greatest less least value."""
    items = list(items)
    return greatest(items)[1] - least(items)[1]


def calibrate(measures, delta):
    """Figures of the ideal case against the closed forms that the deck prints."""
    case = Case(CALIBRATION, "TEL_AND2", (("A", 1), ("B", 1)), "A", "full")
    expected = {}
    for name in ("margin", "charge", "delta", "skew"):
        if f"{CALIBRATION}_expected_{name}" not in measures:
            raise OrderError(f"the deck printed no closed form for the calibration {name}")
        expected[name] = measure(measures, CALIBRATION, f"expected_{name}")
    if abs(expected["delta"] - delta) > TIMING_TOLERANCE:
        raise OrderError(
            f"the deck applied {expected['delta'] * 1e12:.0f} ps of delta, the corner's estimate is {delta * 1e12:.0f} ps"
        )
    if abs(expected["skew"] - SKEW_FRACTION * delta) > TIMING_TOLERANCE:
        raise OrderError(f"the deck applied {expected['skew'] * 1e12:.1f} ps of skew, not {SKEW_FRACTION:.0%} of delta")
    figures = case_figures(measures, case, delta)
    figures["skew"] = figures.pop("spread")
    for name in ("margin", "charge", "skew"):
        if abs(figures[name] - expected[name]) > CALIBRATION_TOLERANCE * abs(expected[name]):
            raise OrderError(
                f"calibration: {name} {figures[name]:.4g} is more than 2% from its closed form {expected[name]:.4g}"
            )
    return figures


def converter_printed(printed, prefix, own, delta):
    """Adds the figures of a converter or flip-flop to printed and returns its count of wrong orders."""
    wrong = sum(1 for _, result in own if result["wrong"])
    printed[f"wrong_orders_{prefix}"] = wrong
    deltas = []
    charges = []
    for case, result in own:
        if case.launched is not None:
            continue
        bit = case.values[0][1]
        printed[f"delta_{prefix}_{bit}_ps"] = result["margin"] * 1e12
        printed[f"delta_{prefix}_{bit}_pct"] = 100 * result["margin"] / delta
        printed[f"delay_{prefix}_{bit}_asserted_ps"] = result["asserted"] * 1e12
        printed[f"delay_{prefix}_{bit}_late_ps"] = result["late"] * 1e12
        printed[f"charge_{prefix}_{bit}_fc"] = result["charge"] * 1e15
        deltas.append((case.name, result["margin"]))
        charges.append((case.name, result["charge"]))
    printed[f"delta_{prefix}_least_pct"] = 100 * least(deltas)[1] / delta
    printed[f"delta_{prefix}_greatest_pct"] = 100 * greatest(deltas)[1] / delta
    printed[f"charge_spread_{prefix}_fc"] = spread(charges) * 1e15

    # charge by launched and captured bit, where the cell has cases that change it
    if any(case.launched is not None for case, _ in own):
        classes = []
        for case, result in own:
            printed[f"charge_{prefix}_{case.bit_class}_fc"] = result["charge"] * 1e15
            classes.append((case.bit_class, result["charge"]))
        printed[f"charge_classes_spread_{prefix}_fc"] = spread(classes) * 1e15
    return wrong


def figures(measures, delta):
    calibrate(measures, delta)
    results = [(case, case_figures(measures, case, delta)) for case in cases()]
    printed = {"delta_in_ps": delta * 1e12, "skew_ps": SKEW_FRACTION * delta * 1e12}
    worst = {}
    total = 0
    for cell, prefix in PREFIX.items():
        own = [(case, result) for case, result in results if case.cell == cell]
        if cell in LAUNCHERS:
            total += converter_printed(printed, prefix, own, delta)
            continue
        aligned = [(case, result) for case, result in own if case.leader is None]
        wrong = sum(1 for _, result in own if result["wrong"])
        total += wrong
        margin_case, margin = least((case.name, result["margin"]) for case, result in own)
        shrink_case, shrink = greatest((case.name, delta - result["margin"]) for case, result in aligned)
        printed[f"wrong_orders_{prefix}"] = wrong
        printed[f"margin_{prefix}_ps"] = margin * 1e12
        printed[f"margin_{prefix}_pct"] = 100 * margin / delta
        printed[f"shrink_{prefix}_ps"] = shrink * 1e12
        printed[f"shrink_{prefix}_pct"] = 100 * shrink / delta

        charges = []
        for case, result in aligned:
            label = "".join(str(bit) for _, bit in case.values)
            printed[f"charge_{prefix}_{label}_fc"] = result["charge"] * 1e15
            charges.append((label, result["charge"]))
        printed[f"charge_spread_{prefix}_fc"] = spread(charges) * 1e15
        worst[cell] = (margin_case, shrink_case)
    printed["wrong_orders"] = total
    for case, result in results:
        printed[f"margin_{case.name}_ps"] = result["margin"] * 1e12
    return printed, worst


def applied_offset(constraint, value, short):
    """D crossing less CLK crossing for a stated setup or hold, or 30% short of it."""
    if short:
        value -= SHORT_FRACTION * abs(value)
    return -value if constraint.startswith("setup") else value


def ramp_transition(library, ramp, direction, source):
    """Transition in ns that the library gives a straight ramp from rail to rail lasting ramp seconds."""
    names = ("time_unit", f"slew_lower_threshold_pct_{direction}", f"slew_upper_threshold_pct_{direction}",
             "slew_derate_from_library")
    missing = [name for name in names if name not in library.attributes]
    if missing:
        raise OrderError(f"{source}: no {', '.join(missing)}")
    if library.attributes["time_unit"] != "1ns":
        raise OrderError(f"{source}: time_unit {library.attributes['time_unit']}, not 1ns")
    try:
        lower, upper, derate = (float(library.attributes[name]) for name in names[1:])
    except ValueError:
        raise OrderError(f"{source}: a slew threshold or derate is not a number") from None
    if not 0 <= lower < upper <= 100 or derate <= 0:
        raise OrderError(f"{source}: slew thresholds {lower}% to {upper}% with derate {derate}")
    return ramp * 1e9 * (upper - lower) / 100 / derate


def _constraint_axes(library, table, where):
    """Fails unless the table's template puts D's transition on index_1 and CLK's on index_2."""
    templates = [group for group in library.named("lu_table_template") if group.arguments == table.arguments]
    if len(templates) != 1:
        raise OrderError(f"{where}: {len(templates)} templates named {table.arguments}")
    axes = (templates[0].attributes.get("variable_1"), templates[0].attributes.get("variable_2"))
    if axes != ("constrained_pin_transition", "related_pin_transition"):
        raise OrderError(f"{where}: template {table.arguments[0]} indexes {axes}")


def liberty_setup_hold(library, data_ramp, clock_ramp, source):
    """Setup and hold of D on SR2TEL_X1 against the CLK rise, in seconds, interpolated in the
    constraint tables at the transitions of straight ramps lasting data_ramp and clock_ramp."""
    clock = ramp_transition(library, clock_ramp, "rise", source)
    found = {}
    try:
        for pin in specify._cell(library, "SR2TEL_X1", source).named("pin"):
            if pin.arguments != ["D"]:
                continue
            for timing in pin.named("timing"):
                kind = timing.attributes.get("timing_type")
                if kind not in specify.CHECKS or timing.attributes.get("related_pin") != "CLK":
                    continue
                for table in timing.groups:
                    edge = table.kind.removesuffix("_constraint")
                    if edge not in ("rise", "fall"):
                        continue
                    where = f"{source}: SR2TEL_X1 {kind} of D, {table.kind}"
                    name = f"{specify.CHECKS[kind]}_{edge}"
                    if name in found:
                        raise OrderError(f"{where}: given twice")
                    _constraint_axes(library, table, where)
                    data = ramp_transition(library, data_ramp, edge, source)
                    found[name] = specify.interpolate(table, data, clock, where) * 1e-9
    except specify.LibertyError as error:
        raise OrderError(str(error)) from None
    missing = sorted(set(CHANGES) - set(found))
    if missing:
        raise OrderError(f"{source}: SR2TEL_X1 has no {', '.join(name.replace('_', ' ') for name in missing)} of D")
    return found


def setup_hold_figures(measures, stated):
    """Margins of SR2TEL_X1 at the stated setup and hold of D and 30% short of each."""
    rise = clock(measures, "clock_second")
    deltas = {}
    for bit in (0, 1):
        asserted = CONVERTERS["SR2TEL_X1"][bit]
        late = "Y_N" if asserted == "Y" else "Y"
        deltas[bit] = measure(measures, f"steady_{bit}", late.lower()) - measure(measures, f"steady_{bit}", asserted.lower())
        if deltas[bit] <= 0:
            raise OrderError(f"with D steady at {bit} the rails cross in the wrong order; no margin can be judged against it")

    printed = {"delta_1_ps": deltas[1] * 1e12, "delta_0_ps": deltas[0] * 1e12}
    for constraint, (_, _, judged) in CHANGES.items():
        if constraint not in stated:
            raise OrderError(f"no stated {constraint.replace('_', ' ')} of D")
        for short in (False, True):
            case = f"{constraint}_short" if short else constraint
            expected = applied_offset(constraint, stated[constraint], short)
            offset = measure(measures, case, "d") - rise
            if abs(offset - expected) > TIMING_TOLERANCE:
                raise OrderError(
                    f"case {case}: D crosses {offset * 1e12:.1f} ps after CLK, not the stated {expected * 1e12:.1f} ps"
                )
            asserted = CONVERTERS["SR2TEL_X1"][judged]
            late = "Y_N" if asserted == "Y" else "Y"
            margin = measure(measures, case, late.lower()) - measure(measures, case, asserted.lower())
            share = margin / deltas[judged]
            printed[f"{case}_offset_ps"] = offset * 1e12
            printed[f"{case}_margin_ps"] = margin * 1e12
            printed[f"{case}_margin_pct"] = 100 * share
            if short:
                # short of a setup must break the order, short of a hold must cut the margin
                bound = TOGETHER_SHARE if constraint.startswith("setup") else MARGIN_SHARE
                printed[f"{case}_kept"] = int(share >= bound)
    return printed


def log_text(log):
    if log is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise OrderError("no log: give --log or run under signoff")
        log = Path(folder) / "run.log"
    try:
        return Path(log).read_text()
    except OSError as error:
        raise OrderError(f"cannot read {log}: {error.strerror}") from None


def bench_corner(given):
    """The corner a bench script runs at: the one given, or signoff's; it must have a delta estimate."""
    corner = given or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise OrderError("no corner: give --corner or run under signoff")
    if corner not in DELTA:
        raise OrderError(f"no delta estimate for corner {corner}; known: {', '.join(DELTA)}")
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the order bench from its ngspice log")
    parser.add_argument("--log", help="ngspice log; default: run.log in $SIGNOFF_DIR")
    parser.add_argument("--corner", help="corner name; default: $SIGNOFF_CORNER")
    parser.add_argument("--bench", choices=("order", "setup_hold"), default="order")
    arguments = parser.parse_args(argv)
    worst = {}
    try:
        corner = bench_corner(arguments.corner)
        measures = read_measures(log_text(arguments.log))
        if arguments.bench == "setup_hold":
            printed = setup_hold_figures(measures, STATED[corner])
        else:
            printed, worst = figures(measures, DELTA[corner])
    except (OrderError, definition.DefinitionError) as error:
        print(f"{arguments.bench.replace('_', ' ')}: {error}", file=sys.stderr)
        return 1
    for cell, (margin_case, shrink_case) in worst.items():
        print(f"{cell}: least margin in {margin_case}, greatest shrink in {shrink_case}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
