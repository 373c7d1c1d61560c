import argparse
import sys
from pathlib import Path

from tel import order, specify
from tel.order import OrderError, clock, measure

CELL = "TEL_DFFR"
CLOCK = "CLK"
# the rail that each stored bit launches first, and the input rail that asserts it
RAILS = order.FLIP_FLOPS[CELL]
INPUTS = {1: "D", 0: "D_N"}
OUTPUTS = ("Q", "Q_N")
TABLES = ("cell_fall", "fall_transition")
AXES = ("input_net_transition", "total_output_net_capacitance")
# the Liberty's stored bit, and the when of the CLK arcs that hold with each value of it
STATE = "IQ"
WHENS = {1: STATE, 0: f"!{STATE}"}

# (transition, load) positions in the fall tables' index that the deck runs
POINTS = ((4, 0), (3, 1), (2, 2), (1, 3), (0, 4), (0, 0), (1, 1))

# a simulated figure agrees with the Liberty within the looser of these
RELATIVE = 0.05
ABSOLUTE = 2e-12

# applied CLK transitions and loads must lie this close to their index points
APPLIED_SHARE = 0.01


def case_name(bit, point):
    return f"stored_{bit}_at_{point[0]}_{point[1]}"


def item_name(output, table, bit, point):
    return f"{output.lower()}_{table}_{bit}_at_{point[0]}_{point[1]}"


def liberty_path(corner):
    return Path("lib") / f"tel_{corner}.lib"


def read_library(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise OrderError(f"cannot read {path}: {error.strerror}") from None
    try:
        return specify.parse(text, str(path))
    except specify.LibertyError as error:
        raise OrderError(str(error)) from None


def fall_tables(library, source):
    """The cell_fall and fall_transition tables of CLK to each output, with their index."""
    if library.attributes.get("time_unit") != "1ns":
        raise OrderError(f"{source}: time_unit {library.attributes.get('time_unit')}, not 1ns")
    if [value.lower() for value in library.complex.get("capacitive_load_unit", [])] != ["1", "pf"]:
        raise OrderError(f"{source}: capacitive_load_unit is not (1,pf)")
    try:
        cell = specify._cell(library, CELL, source)
    except specify.LibertyError as error:
        raise OrderError(str(error)) from None
    found = {}
    for pin in cell.named("pin"):
        if len(pin.arguments) != 1 or pin.arguments[0] not in OUTPUTS:
            continue
        output = pin.arguments[0]
        timings = [timing for timing in pin.named("timing") if timing.attributes.get("related_pin") == CLOCK
                   and timing.attributes.get("timing_type", "combinational") == "combinational"]
        for bit, timing in _by_stored_bit(timings, f"{source}: {CELL} {CLOCK} to {output}").items():
            _read_tables(library, timing, output, bit, found, source)
    missing = [f"{output} {kind} with {bit} stored" for output in OUTPUTS for kind in TABLES for bit in (1, 0)
               if (output, kind, bit) not in found]
    if missing:
        raise OrderError(f"{source}: {CELL} has no {', '.join(missing)} table")
    return found


def _by_stored_bit(timings, where):
    """The timing group that holds with each stored bit: one group for both, or one for each by its when."""
    if len(timings) == 1 and "when" not in timings[0].attributes:
        return {1: timings[0], 0: timings[0]}
    whens = {timing.attributes.get("when", "").replace(" ", ""): timing for timing in timings}
    if len(timings) != 2 or set(whens) != set(WHENS.values()):
        named = ", ".join(repr(timing.attributes.get("when", "")) for timing in timings)
        raise OrderError(f"{where}: timing groups with when {named}, not one group or one for {STATE} and !{STATE}")
    return {bit: whens[when] for bit, when in WHENS.items()}


def _read_tables(library, timing, output, bit, found, source):
    for kind in TABLES:
        tables = [table for table in timing.groups if table.kind == kind]
        where = f"{source}: {CELL} {CLOCK} to {output} {kind}"
        if len(tables) != 1:
            raise OrderError(f"{where}: {len(tables)} tables, not one")
        templates = [group for group in library.named("lu_table_template") if group.arguments == tables[0].arguments]
        if len(templates) != 1:
            raise OrderError(f"{where}: {len(templates)} templates named {tables[0].arguments}")
        axes = (templates[0].attributes.get("variable_1"), templates[0].attributes.get("variable_2"))
        if axes != AXES:
            raise OrderError(f"{where}: template {tables[0].arguments[0]} indexes {axes}")
        try:
            transitions, loads, _ = specify._grid(tables[0], where)
        except specify.LibertyError as error:
            raise OrderError(str(error)) from None
        found[(output, kind, bit)] = (tables[0], transitions, loads)


def liberty_value(tables, output, kind, bit, transition, load, source):
    """The table's figure in seconds for the stored bit, read bilinearly at transition (ns) and load (pF).

    An applied value that lies a rounding error outside the index is read at its end."""
    table, transitions, loads = tables[(output, kind, bit)]
    transition = min(max(transition, transitions[0]), transitions[-1])
    load = min(max(load, loads[0]), loads[-1])
    try:
        return specify.interpolate(table, transition, load, f"{source}: {CELL} {CLOCK} to {output} {kind}") * 1e-9
    except specify.LibertyError as error:
        raise OrderError(str(error)) from None


def outside(simulated, liberty):
    """True where the Liberty misses the simulated figure by more than the looser of 5% and 2 ps."""
    return abs(liberty - simulated) > max(RELATIVE * abs(simulated), ABSOLUTE)


def error_pct(simulated, liberty):
    """Liberty less simulated, in percent of simulated; negative where the Liberty is fast."""
    if simulated <= 0:
        raise OrderError(f"a simulated figure of {simulated * 1e12:.2f} ps cannot be compared")
    return 100 * (liberty - simulated) / simulated


def case_figures(measures, bit, point, delta):
    """Delay and transition of each output's fall in one case, after holding the case to its intent.

    Returns the figures in seconds and the applied CLK transition (s) and loads (F)."""
    case = case_name(bit, point)
    rise = measure(measures, case, "clk_rise")
    fall = measure(measures, case, "clk_fall")
    clock_high, clock_low = measure(measures, case, "clk_fall_high"), measure(measures, case, "clk_fall_low")
    if not rise < clock_high < fall < clock_low:
        raise OrderError(f"case {case}: the timed CLK edges cross out of order")

    # the stored bit's rail leads at D and D_N, and at Q and Q_N
    asserted, late = INPUTS[bit].lower(), INPUTS[1 - bit].lower()
    asserted_rise, late_rise = measure(measures, case, f"{asserted}_rise"), measure(measures, case, f"{late}_rise")
    if not rise < asserted_rise < late_rise < clock_high:
        raise OrderError(f"case {case}: {asserted.upper()} and then {late.upper()} do not rise between the CLK rise and its fall")
    if abs(late_rise - asserted_rise - delta) > order.TIMING_TOLERANCE:
        raise OrderError(f"case {case}: {late.upper()} rises {(late_rise - asserted_rise) * 1e12:.1f} ps after "
                         f"{asserted.upper()}, not the corner's {delta * 1e12:.0f} ps")
    for rail in (asserted, late):
        if measure(measures, case, f"{rail}_fall") <= clock_low:
            raise OrderError(f"case {case}: {rail.upper()} falls before the CLK fall has ended")
    first, second = RAILS[bit].lower(), RAILS[1 - bit].lower()
    if not rise < measure(measures, case, f"{first}_rise") < measure(measures, case, f"{second}_rise"):
        raise OrderError(f"case {case}: {first.upper()} does not rise first after the CLK rise, so {bit} is not stored")

    figures = {}
    loads = {}
    for output in OUTPUTS:
        rail = output.lower()
        if measure(measures, case, f"{rail}_done") >= clock_high:
            raise OrderError(f"case {case}: {output} has not risen to 90% when the CLK fall begins")
        high, middle, low = (measure(measures, case, f"{rail}_{name}") for name in ("fall_high", "fall", "fall_low"))
        if not fall < middle or not high < middle < low:
            raise OrderError(f"case {case}: the fall of {output} crosses out of order or before CLK")
        figures[(output, "cell_fall")] = middle - fall
        figures[(output, "fall_transition")] = low - high
        loads[output] = measure(measures, case, f"{rail}_load")
    return figures, clock_low - clock_high, loads


def check_applied(case, transition, loads, index_transition, index_load):
    """Fails unless the applied CLK transition and loads are the case's index point."""
    if abs(transition - index_transition * 1e-9) > APPLIED_SHARE * index_transition * 1e-9:
        raise OrderError(f"case {case}: CLK falls in {transition * 1e12:.2f} ps from 80 to 20%, "
                         f"not the table's {index_transition * 1e3:g} ps")
    for output, load in loads.items():
        if abs(load - index_load * 1e-12) > APPLIED_SHARE * index_load * 1e-12:
            raise OrderError(f"case {case}: {output} carries {load * 1e15:.3g} fF, not the table's {index_load * 1e3:g} fF")


def figures(measures, tables, delta, source):
    """Every (output, table, stored bit, point) against the Liberty, the count outside, the worst and the recorded figure."""
    applied = clock(measures, "delta_applied")
    if abs(applied - delta) > order.TIMING_TOLERANCE:
        raise OrderError(f"the deck applied {applied * 1e12:.0f} ps of delta, the corner's estimate is {delta * 1e12:.0f} ps")
    printed = {}
    errors = []
    count = 0
    for point in POINTS:
        for bit in (1, 0):
            case = case_name(bit, point)
            simulated, transition, loads = case_figures(measures, bit, point, delta)
            for output in OUTPUTS:
                for kind in TABLES:
                    _, transitions, index_loads = tables[(output, kind, bit)]
                    if point[0] >= len(transitions) or point[1] >= len(index_loads):
                        raise OrderError(f"{source}: {output} {kind} has no index point {point}")
                    check_applied(case, transition, {output: loads[output]}, transitions[point[0]], index_loads[point[1]])
                    liberty = liberty_value(tables, output, kind, bit, transition * 1e9, loads[output] * 1e12, source)
                    figure = simulated[(output, kind)]
                    name = item_name(output, kind, bit, point)
                    error = error_pct(figure, liberty)
                    printed[f"{name}_ps"] = figure * 1e12
                    printed[f"{name}_liberty_ps"] = liberty * 1e12
                    printed[f"{name}_error_pct"] = error
                    count += outside(figure, liberty)
                    errors.append((name, error))
    worst, _ = order.greatest((name, abs(error)) for name, error in errors)
    printed["outside"] = count
    printed["items"] = len(errors)
    printed["worst_error_pct"] = abs(dict(errors)[worst])
    return printed, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="TEL_DFFR's CLK fall in both stored states against its Liberty, from the ngspice log")
    parser.add_argument("--log", help="ngspice log; default: run.log in $SIGNOFF_DIR")
    parser.add_argument("--corner", help="corner name; default: $SIGNOFF_CORNER")
    parser.add_argument("--liberty", help="Liberty of the corner; default: lib/tel_CORNER.lib")
    arguments = parser.parse_args(argv)
    try:
        corner = order.bench_corner(arguments.corner)
        path = Path(arguments.liberty) if arguments.liberty else liberty_path(corner)
        tables = fall_tables(read_library(path), str(path))
        measures = order.read_measures(order.log_text(arguments.log))
        printed, worst = figures(measures, tables, order.DELTA[corner], str(path))
    except OrderError as error:
        print(f"dffr fall: {error}", file=sys.stderr)
        return 1
    print(f"{CELL}: worst fall error in {worst}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
