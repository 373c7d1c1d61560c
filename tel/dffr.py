import argparse
import sys

from tel import order, specify
from tel.order import OrderError, clock, measure
from tel.railtime.block import BlockError, read_sdc_clock

CELL = "TEL_DFFR"
# the rail that each stored bit launches first, and the input rail that stores it
RAILS = order.FLIP_FLOPS[CELL]
INPUTS = {1: "D", 0: "D_N"}

# Least high phase of CLK, setup of the asserted rail and recovery and removal of RESET_B, each
# against the CLK fall, and least low pulse of RESET_B, in seconds, as the capture deck applies
# them. A test holds them to the Liberty's at the deck's 30 ps transitions.
STATED = {
    "typ_1p20V_25C": {"high": 534.498e-12, "setup_1": 120.467e-12, "setup_0": 120.327e-12,
                      "recovery": 120.230e-12, "removal": -87.877e-12, "reset_width": 162.478e-12},
    "slow_1p08V_125C": {"high": 896.064e-12, "setup_1": 196.392e-12, "setup_0": 194.754e-12,
                        "recovery": 211.970e-12, "removal": -154.551e-12, "reset_width": 243.336e-12},
}
SHORT_FRACTION = order.SHORT_FRACTION
MARGIN_SHARE = order.MARGIN_SHARE
TOGETHER_SHARE = order.TOGETHER_SHARE
# reset cases, and the launches after RESET_B falls that must be 0
RESET_CASES = {"reset_low": (2,), "reset_high": (3,), "reset_held": (2, 3)}
# the reset cases whose RESET_B is low for the stated least pulse, and the case whose pulse in the
# low phase is 30% short of it, after which the stored 1 or both rails together are expected
RESET_PULSES = ("reset_low", "reset_high")
RESET_SHORT = "reset_low_short"
# the case that keeps its 1 without a reset, and its launches that must show it
RESET_CONTROL = "reset_none"
CONTROL_LAUNCHES = (2, 3)
# the cases that store each bit by a settled capture and capture it again at the stated high phase
REPEAT_CASES = {1: "repeat_1", 0: "repeat_0"}
# a separation try stores the right bit when its launch keeps this share of the delta estimate
STORED_SHARE = 0.5
SEPARATION_CASES = {"d_first": 1, "d_n_first": 0}
# RESET_B checks against the CLK fall, and the bit each stores at the stated value
RESET_CONSTRAINTS = {"recovery": 1, "removal": 0}
# D leads the CLK fall in the RESET_B cases by at least its setup and this much
DATA_LEAD = 100e-12
# the block's clock, whose period the capture deck runs at
SDC = "block/sbox.sdc"


def launch_margin(measures, case, bit, launch):
    """Late less asserted rail at a launch, for the rails that bit sets; negative when the other bit was launched."""
    asserted = RAILS[bit].lower()
    late = RAILS[1 - bit].lower()
    return measure(measures, case, f"{late}_launch_{launch}") - measure(measures, case, f"{asserted}_launch_{launch}")


def settled_deltas(measures):
    """Delta of each bit at the launch after its settled capture, the measure of every capture margin."""
    deltas = {}
    for bit, case in REPEAT_CASES.items():
        deltas[bit] = launch_margin(measures, case, bit, 2)
        if deltas[bit] <= 0:
            raise OrderError(f"case {case}: after a settled capture of {bit} the rails cross in the wrong order; "
                             "no capture can be judged against it")
    return deltas


def block_clock(path=SDC):
    """Period and high phase of the block's clock in seconds."""
    try:
        found = read_sdc_clock(path)
    except BlockError as error:
        raise OrderError(str(error)) from None
    return found.period_ns * 1e-9, found.high_ns * 1e-9


def capture_figures(measures, stated, period, block_high):
    """Margins at the stated setup and 30% short of it, and of a capture that repeats a settled bit,
    at the stated high phase and the block's period, the settled capture in the block's high phase."""
    rise = clock(measures, "clock_rise_2")
    fall = clock(measures, "clock_fall_2")
    applied = clock(measures, "clock_rise_3") - rise
    if abs(applied - period) > order.TIMING_TOLERANCE:
        raise OrderError(f"CLK has a period of {applied * 1e12:.1f} ps, not the block's {period * 1e12:.1f} ps")
    if abs(fall - rise - stated["high"]) > order.TIMING_TOLERANCE:
        raise OrderError(f"CLK is high for {(fall - rise) * 1e12:.1f} ps, not the stated {stated['high'] * 1e12:.1f} ps")
    for launch in (2, 3):
        settled = clock(measures, f"settled_rise_{launch}")
        ideal = clock(measures, f"clock_rise_{launch}")
        if abs(settled - ideal) > order.TIMING_TOLERANCE:
            raise OrderError(f"the settled clock rises {(settled - ideal) * 1e12:.1f} ps from CLK at launch {launch}")
    settled_low = clock(measures, "settled_rise_2") - clock(measures, "settled_fall_1")
    if abs(settled_low - (period - block_high)) > order.TIMING_TOLERANCE:
        raise OrderError(f"the settled clock is low for {settled_low * 1e12:.1f} ps before the repeated capture, "
                         f"not the block's {(period - block_high) * 1e12:.1f} ps")
    deltas = settled_deltas(measures)

    printed = {"high_ps": (fall - rise) * 1e12, "delta_1_ps": deltas[1] * 1e12, "delta_0_ps": deltas[0] * 1e12,
               "settled_low_ps": settled_low * 1e12}
    for bit, case in REPEAT_CASES.items():
        printed[f"{case}_margin_pct"] = 100 * launch_margin(measures, case, bit, 3) / deltas[bit]
    for bit in (1, 0):
        setup = stated[f"setup_{bit}"]
        for short in (False, True):
            case = f"setup_{bit}_short" if short else f"setup_{bit}"
            expected = setup - SHORT_FRACTION * abs(setup) if short else setup
            applied = fall - measure(measures, case, INPUTS[bit].lower())
            if abs(applied - expected) > order.TIMING_TOLERANCE:
                raise OrderError(
                    f"case {case}: {INPUTS[bit]} crosses {applied * 1e12:.1f} ps before the CLK fall, not the stated {expected * 1e12:.1f} ps"
                )
            share = launch_margin(measures, case, bit, 3) / deltas[bit]
            printed[f"{case}_applied_ps"] = applied * 1e12
            printed[f"{case}_margin_pct"] = 100 * share
            if short:
                # short of the setup must store the other bit or leave the rails together
                printed[f"{case}_kept"] = int(share >= TOGETHER_SHARE)
    return printed


def reset_figures(measures, stated):
    """Count of reset cases with a launch that is not 0 by the share of delta that a capture must
    keep, and of the launches of the control case without a reset that do not keep its 1 by it.
    The pulsed cases hold RESET_B low for the stated least pulse."""
    short = stated["reset_width"] * (1 - SHORT_FRACTION)
    for case, expected in [*((case, stated["reset_width"]) for case in RESET_PULSES), (RESET_SHORT, short)]:
        width = measure(measures, case, "reset_b_rise") - measure(measures, case, "reset_b_fall")
        if abs(width - expected) > order.TIMING_TOLERANCE:
            raise OrderError(f"case {case}: RESET_B is low for {width * 1e12:.1f} ps, not the stated "
                             f"{expected * 1e12:.1f} ps")
    deltas = settled_deltas(measures)
    shares = [launch_margin(measures, RESET_CONTROL, 1, launch) / deltas[1] for launch in CONTROL_LAUNCHES]
    printed = {"reset_control_least_pct": 100 * order.least(zip(CONTROL_LAUNCHES, shares))[1],
               "reset_control_wrong": sum(share < MARGIN_SHARE for share in shares)}
    wrong = 0
    for case, launches in RESET_CASES.items():
        margins = [launch_margin(measures, case, 0, launch) for launch in launches]
        least = order.least((launch, margin) for launch, margin in zip(launches, margins))[1]
        printed[f"{case}_margin_ps"] = least * 1e12
        printed[f"{case}_margin_pct"] = 100 * least / deltas[0]
        wrong += any(margin < MARGIN_SHARE * deltas[0] for margin in margins)
    printed["reset_wrong"] = wrong
    share = launch_margin(measures, RESET_SHORT, 0, 2) / deltas[0]
    printed[f"{RESET_SHORT}_margin_pct"] = 100 * share
    printed["reset_short_kept"] = int(share >= TOGETHER_SHARE)
    return printed


def reset_timing_figures(measures, stated):
    """Margins with RESET_B rising at its stated recovery and removal, and counts of the captures
    that go the way of the other check 30% short of each."""
    fall = clock(measures, "clock_fall_2")
    deltas = settled_deltas(measures)
    printed = {}
    for name, bit in RESET_CONSTRAINTS.items():
        value = stated[name]
        for short in (False, True):
            case = f"{name}_short" if short else name
            expected = value - SHORT_FRACTION * abs(value) if short else value
            rise = measure(measures, case, "reset_b")
            applied = fall - rise if name == "recovery" else rise - fall
            if abs(applied - expected) > order.TIMING_TOLERANCE:
                side = "before" if name == "recovery" else "after"
                raise OrderError(
                    f"case {case}: RESET_B rises {applied * 1e12:.1f} ps {side} the CLK fall, not the stated {expected * 1e12:.1f} ps"
                )
            lead = fall - measure(measures, case, "d")
            if lead < stated["setup_1"] + DATA_LEAD:
                raise OrderError(f"case {case}: D leads the CLK fall by {lead * 1e12:.1f} ps, less than its setup and {DATA_LEAD * 1e12:.0f} ps")
            share = launch_margin(measures, case, bit, 3) / deltas[bit]
            printed[f"{case}_applied_ps"] = applied * 1e12
            printed[f"{case}_margin_pct"] = 100 * share
            if short:
                # short of either check must store the other bit or leave the rails together
                printed[f"{case}_kept"] = int(share >= TOGETHER_SHARE)
            elif bit == 0:
                printed[f"{case}_wrong"] = int(share <= 0)
    return printed


def tries(measures):
    """Every try of the search, by number, in order."""
    found = []
    number = 0
    while f"clock_third_try_{number}" in measures:
        found.append(number)
        number += 1
    if not found:
        raise OrderError("no try of the separation search was printed; the run is void")
    return found


def separation_figures(measures, delta):
    """Least separation that stores the right bit in each direction, and the worse of the two."""
    applied = clock(measures, "expected_delta")
    if abs(applied - delta) > order.TIMING_TOLERANCE:
        raise OrderError(f"the deck applied {applied * 1e12:.0f} ps of delta, the corner's estimate is {delta * 1e12:.0f} ps")
    top = clock(measures, "expected_top")
    printed = {"top_ps": top * 1e12}
    least = []
    for case, bit in SEPARATION_CASES.items():
        right = []
        wrong = []
        for number in tries(measures):
            crossing = {name: clock(measures, f"{case}_{name}_try_{number}") for name in ("d", "d_n", "q", "q_n")}
            launch = clock(measures, f"clock_third_try_{number}")
            if min(crossing["q"], crossing["q_n"]) <= launch:
                raise OrderError(f"{case}, try {number}: a launch crossing lies before the CLK rise")
            asserted, late = INPUTS[bit].lower(), INPUTS[1 - bit].lower()
            separation = crossing[late] - crossing[asserted]
            if number == 0 and abs(separation - top) > order.TIMING_TOLERANCE:
                raise OrderError(f"{case}: the first try applies {separation * 1e12:.2f} ps, not the top of {top * 1e12:.2f} ps")
            margin = crossing[RAILS[1 - bit].lower()] - crossing[RAILS[bit].lower()]
            (right if margin >= STORED_SHARE * delta else wrong).append(separation)
        above = [value for value in right if all(value > other for other in wrong)]
        if not above:
            # not even the top stores the bit, so the figure is only a lower bound
            figure = top
            printed[f"separation_{case}_beyond_top"] = 1
        else:
            figure = order.least((value, value) for value in above)[1]
            printed[f"separation_{case}_beyond_top"] = 0
        printed[f"separation_{case}_ps"] = figure * 1e12
        printed[f"separation_{case}_pct"] = 100 * figure / delta
        least.append((case, figure))
    case, worst = order.greatest(least)
    printed["separation_ps"] = worst * 1e12
    printed["separation_pct"] = 100 * worst / delta
    return printed, case


def _pin_timings(library, pin, source):
    for group in specify._cell(library, CELL, source).named("pin"):
        if group.arguments == [pin]:
            return group.named("timing")
    raise OrderError(f"{source}: {CELL} has no pin {pin}")


def _one_table(timings, kind, table_kind, where, related="CLK"):
    tables = [table for timing in timings if timing.attributes.get("timing_type") == kind
              and timing.attributes.get("related_pin") == related for table in timing.groups if table.kind == table_kind]
    if len(tables) != 1:
        raise OrderError(f"{where}: {len(tables)} {kind} {table_kind} tables against {related}")
    return tables[0]


def interpolate_line(table, transition, where):
    """Linear between the two points of a one-dimensional table around transition."""
    try:
        points = specify.numbers(table.complex["index_1"][0], where)
        rows = [specify.numbers(row, where) for row in table.complex["values"]]
    except KeyError as error:
        raise OrderError(f"{where}: no {error.args[0]}") from None
    values = [value for row in rows for value in row]
    if len(values) != len(points):
        raise OrderError(f"{where}: {len(values)} values for {len(points)} index points")
    position = specify._bracket(points, transition, "transition", where)
    share = (transition - points[position]) / (points[position + 1] - points[position])
    return values[position] + share * (values[position + 1] - values[position])


def _pulse_width(library, pin, edge, ramp, source):
    """The least pulse of pin, high for a rise_constraint and low for a fall_constraint, at the
    transition of a straight ramp of that edge, in seconds."""
    where = f"{source}: {CELL} min_pulse_width of {pin}"
    table = _one_table(_pin_timings(library, pin, source), "min_pulse_width", f"{edge}_constraint", where, related=pin)
    templates = [group for group in library.named("lu_table_template") if group.arguments == table.arguments]
    if len(templates) != 1 or templates[0].attributes.get("variable_1") not in ("constrained_pin_transition", "related_pin_transition"):
        raise OrderError(f"{where}: template {table.arguments} is not indexed by the transition of {pin}")
    return interpolate_line(table, order.ramp_transition(library, ramp, edge, source), where) * 1e-9


def liberty_capture(library, data_ramp, clock_ramp, source, reset_ramp=None):
    """Least high phase of CLK, setup of D and D_N rising and recovery and removal of RESET_B rising,
    all against the CLK fall, and the least low pulse of RESET_B, in seconds, at the transitions of
    straight ramps lasting data_ramp, clock_ramp and reset_ramp (data_ramp unless given)."""
    reset_ramp = data_ramp if reset_ramp is None else reset_ramp
    try:
        found = {"high": _pulse_width(library, "CLK", "rise", clock_ramp, source)}
        clock_fall = order.ramp_transition(library, clock_ramp, "fall", source)
        data = order.ramp_transition(library, data_ramp, "rise", source)
        for bit, pin in INPUTS.items():
            where = f"{source}: {CELL} setup_falling of {pin}, rise_constraint"
            table = _one_table(_pin_timings(library, pin, source), "setup_falling", "rise_constraint", where)
            order._constraint_axes(library, table, where)
            found[f"setup_{bit}"] = specify.interpolate(table, data, clock_fall, where) * 1e-9
        reset = order.ramp_transition(library, reset_ramp, "rise", source)
        for name in RESET_CONSTRAINTS:
            where = f"{source}: {CELL} {name}_falling of RESET_B, rise_constraint"
            table = _one_table(_pin_timings(library, "RESET_B", source), f"{name}_falling", "rise_constraint", where)
            order._constraint_axes(library, table, where)
            found[name] = specify.interpolate(table, reset, clock_fall, where) * 1e-9
        found["reset_width"] = _pulse_width(library, "RESET_B", "fall", reset_ramp, source)
    except specify.LibertyError as error:
        raise OrderError(str(error)) from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of TEL_DFFR's capture, reset and separation benches from the ngspice log")
    parser.add_argument("--log", help="ngspice log; default: run.log in $SIGNOFF_DIR")
    parser.add_argument("--corner", help="corner name; default: $SIGNOFF_CORNER")
    parser.add_argument("--bench", choices=("capture", "separation"), default="capture")
    arguments = parser.parse_args(argv)
    try:
        corner = order.bench_corner(arguments.corner)
        measures = order.read_measures(order.log_text(arguments.log))
        if arguments.bench == "separation":
            printed, case = separation_figures(measures, order.DELTA[corner])
            print(f"{CELL}: worse separation with {case.replace('_', ' ')}")
        else:
            printed = capture_figures(measures, STATED[corner], *block_clock())
            printed.update(reset_figures(measures, STATED[corner]))
            printed.update(reset_timing_figures(measures, STATED[corner]))
    except OrderError as error:
        print(f"dffr {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
