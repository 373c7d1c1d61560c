import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tel import definition

# first delta estimates, by corner
DELTA = {"typ_1p20V_25C": 300e-12, "slow_1p08V_125C": 500e-12}
SKEW_FRACTION = 0.2
SKEWS = {"aligned": 0.0, "half": SKEW_FRACTION / 2, "full": SKEW_FRACTION}
PREFIX = {"TEL_INV": "inv", "TEL_AND2": "and2"}
RAILS = ("Y", "Y_N")
CALIBRATION = "ideal"
CALIBRATION_TOLERANCE = 0.02
# the applied input delta and skew come from ideal sources and must match to this
TIMING_TOLERANCE = 0.5e-12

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

    @property
    def pairs(self):
        return [pair for pair, _ in self.values]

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


def case_figures(measures, case, delta):
    """Margin, wrong order, input delta and spread of one case, in seconds and coulombs."""
    asserted = asserted_rail(case.cell, case.values)
    late = "Y_N" if asserted == "Y" else "Y"
    margin = measure(measures, case.name, late.lower()) - measure(measures, case.name, asserted.lower())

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

    return {
        "margin": margin,
        "wrong": margin <= 0,
        "charge": -measure(measures, case.name, "supply"),
        "spread": max(arrivals.values()) - earliest,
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


def figures(measures, delta):
    calibrate(measures, delta)
    results = [(case, case_figures(measures, case, delta)) for case in cases()]
    printed = {"delta_in_ps": delta * 1e12, "skew_ps": SKEW_FRACTION * delta * 1e12}
    worst = {}
    total = 0
    for cell, prefix in PREFIX.items():
        own = [(case, result) for case, result in results if case.cell == cell]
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
        printed[f"charge_spread_{prefix}_fc"] = (greatest(charges)[1] - least(charges)[1]) * 1e15
        worst[cell] = (margin_case, shrink_case)
    printed["wrong_orders"] = total
    for case, result in results:
        printed[f"margin_{case.name}_ps"] = result["margin"] * 1e12
    return printed, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the order bench from its ngspice log")
    parser.add_argument("--log", help="ngspice log; default: run.log in $SIGNOFF_DIR")
    parser.add_argument("--corner", help="corner name; default: $SIGNOFF_CORNER")
    arguments = parser.parse_args(argv)
    try:
        corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise OrderError("no corner: give --corner or run under signoff")
        if corner not in DELTA:
            raise OrderError(f"no delta estimate for corner {corner}; known: {', '.join(DELTA)}")
        log = arguments.log
        if log is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise OrderError("no log: give --log or run under signoff")
            log = Path(folder) / "run.log"
        try:
            text = Path(log).read_text()
        except OSError as error:
            raise OrderError(f"cannot read {log}: {error.strerror}") from None
        printed, worst = figures(read_measures(text), DELTA[corner])
    except (OrderError, definition.DefinitionError) as error:
        print(f"order: {error}", file=sys.stderr)
        return 1
    for cell, (margin_case, shrink_case) in worst.items():
        print(f"{cell}: least margin in {margin_case}, greatest shrink in {shrink_case}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
