import re
import tomllib
from pathlib import Path

import pytest

from tel import dffr_fall, dffr_fall_check, order, order_check, specify
from tel.order import OrderError
from tel.order_check import CheckError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dffr_fall.sp"
TRANSITIONS = (0.02, 0.05, 0.15, 0.4, 1.0)
LOADS = (0.001, 0.005, 0.015, 0.04, 0.1)
DELTA = 300e-12
RISE = 6.5e-9
FALL = 10.5e-9


def table_value(output, kind, row, column):
    """Entries of the test Liberty in ns: a plane over the index positions, Q_N 1 ps above Q."""
    base = 0.05 + 0.1 * row + 0.01 * column if kind == "cell_fall" else 0.02 + 0.05 * row + 0.005 * column
    return base + (0.001 if output == "Q_N" else 0.0)


def liberty_text(drop=(), axes=("input_net_transition", "total_output_net_capacitance"), when=False, split=()):
    """A test Liberty; split names the whens of one timing group each, whose entries are those of the plane times 1.5 for !IQ."""
    index = f'index_1 ("{", ".join(f"{value:g}" for value in TRANSITIONS)}");\n      index_2 ("{", ".join(f"{value:g}" for value in LOADS)}");'
    pins = []
    for output in ("Q", "Q_N"):
        tables = []
        for kind in ("cell_rise", "cell_fall", "fall_transition"):
            if (output, kind) in drop:
                continue
            rows = ", ".join('"' + ", ".join(f"{table_value(output, kind, row, column):.6f}" for column in range(5)) + '"'
                             for row in range(5))
            tables.append(f"        {kind} (delay_5x5) {{\n          {index}\n          values ({rows});\n        }}")
        groups = []
        for condition in split or ("D" if when else "",):
            scale = 1.5 if condition == "!IQ" else 1.0
            scaled = [re.sub(r"\d+\.\d+", lambda number: f"{float(number.group()) * scale:.6f}",
                             table.split("values")[1]) for table in tables]
            body = "\n".join(table.split("values")[0] + "values" + values for table, values in zip(tables, scaled))
            line = f'        when : "{condition}";\n' if condition else ""
            groups.append("      timing () {\n        related_pin : \"CLK\";\n        timing_type : combinational;\n"
                          f"{line}" + body + "\n      }")
        pins.append(f"    pin ({output}) {{\n      direction : output;\n      function : \"CLK\";\n" + "\n".join(groups)
                    + "\n    }")
    return (f"library (test) {{\n  time_unit : \"1ns\";\n  capacitive_load_unit (1,pf);\n"
            f"  lu_table_template (delay_5x5) {{\n    variable_1 : {axes[0]};\n    variable_2 : {axes[1]};\n    {index}\n  }}\n"
            f"  cell (TEL_DFFR) {{\n" + "\n".join(pins) + "\n  }\n}\n")


def tables(text=None):
    return dffr_fall.fall_tables(specify.parse(text or liberty_text(), "test.lib"), "test.lib")


def fall_log(figures=None, drop=(), replace=(), transitions=None, loads=None, first=None, delta=DELTA):
    """A log of every case, each figure equal to the test Liberty's unless given by (output, kind, bit, point) in s."""
    figures = figures or {}
    transitions = transitions or {}
    loads = loads or {}
    first = first or {}
    lines = [f"supply_level = 1.2", f"delta_applied = {delta:.6e}"]
    for point in dffr_fall.POINTS:
        for bit in (1, 0):
            case = dffr_fall.case_name(bit, point)
            transition = transitions.get((bit, point), TRANSITIONS[point[0]] * 1e-9)
            values = {"clk_rise": RISE, "clk_fall_high": FALL - transition / 2, "clk_fall": FALL,
                      "clk_fall_low": FALL + transition / 2}
            asserted, late = dffr_fall.INPUTS[bit].lower(), dffr_fall.INPUTS[1 - bit].lower()
            values[f"{asserted}_rise"] = RISE + 0.2e-9
            values[f"{late}_rise"] = RISE + 0.2e-9 + DELTA
            values[f"{asserted}_fall"] = values[f"{late}_fall"] = FALL + 1.5e-9
            leader = first.get((bit, point), dffr_fall.RAILS[bit]).lower()
            for rail in ("q", "q_n"):
                launch = RISE + (0.1e-9 if rail == leader else 0.4e-9)
                values[f"{rail}_rise"] = launch
                values[f"{rail}_done"] = launch + 20e-12
                output = rail.upper()
                delay = figures.get((output, "cell_fall", bit, point), table_value(output, "cell_fall", *point) * 1e-9)
                slew = figures.get((output, "fall_transition", bit, point), table_value(output, "fall_transition", *point) * 1e-9)
                values[f"{rail}_fall"] = FALL + delay
                values[f"{rail}_fall_high"] = FALL + delay - slew / 2
                values[f"{rail}_fall_low"] = FALL + delay + slew / 2
                values[f"{rail}_load"] = loads.get((bit, point, output), LOADS[point[1]] * 1e-12)
            lines += [f"{case}_{name} = {value:.9e}" for name, value in values.items()]
    lines = [line for line in lines if line.split()[0] not in drop]
    for name, text in replace:
        lines = [text if line.split()[0] == name else line for line in lines]
    return "\n".join(lines) + "\n"


def run(text, found=None):
    return dffr_fall.figures(order.read_measures(text), found or tables(), DELTA, "test.lib")


def seconds(output, kind, point):
    return table_value(output, kind, *point) * 1e-9


# comparison

def test_every_item_at_the_liberty_is_inside():
    printed, _ = run(fall_log())
    assert printed["outside"] == 0
    assert printed["items"] == 4 * 2 * len(dffr_fall.POINTS)
    assert printed["worst_error_pct"] == pytest.approx(0, abs=1e-6)
    assert printed["q_n_cell_fall_0_at_4_0_ps"] == pytest.approx(table_value("Q_N", "cell_fall", 4, 0) * 1000)


@pytest.mark.parametrize("share, counted", [(1.0501, 1), (1.0499, 0), (0.9499, 1), (0.9501, 0)])
def test_five_percent_where_it_is_looser(share, counted):
    # at (4, 0) the delay is 451 ps, so 5% is 22.6 ps; the simulation is the Liberty over share
    point = (4, 0)
    liberty = seconds("Q", "cell_fall", point)
    printed, _ = run(fall_log({("Q", "cell_fall", 1, point): liberty / share}))
    assert printed["outside"] == counted


@pytest.mark.parametrize("miss, counted", [(2.01e-12, 1), (1.99e-12, 0), (-2.01e-12, 1), (-1.99e-12, 0)])
def test_two_picoseconds_where_they_are_looser(miss, counted):
    # at (0, 0) the transition is 21 ps, so 5% is about 1 ps and 2 ps is the bound
    point = (0, 0)
    liberty = seconds("Q_N", "fall_transition", point)
    printed, _ = run(fall_log({("Q_N", "fall_transition", 0, point): liberty - miss}))
    assert printed["outside"] == counted


def test_outside_bounds():
    assert dffr_fall.outside(100e-12, 94.99e-12)
    assert not dffr_fall.outside(100e-12, 95.01e-12)
    assert dffr_fall.outside(20e-12, 22.01e-12)
    assert not dffr_fall.outside(20e-12, 21.99e-12)


def test_error_in_percent_of_the_simulation_and_negative_where_the_liberty_is_fast():
    point = (4, 0)
    liberty = seconds("Q_N", "cell_fall", point)
    printed, worst = run(fall_log({("Q_N", "cell_fall", 0, point): liberty * 1.25}))
    assert printed["q_n_cell_fall_0_at_4_0_error_pct"] == pytest.approx(-20)
    assert printed["q_n_cell_fall_0_at_4_0_liberty_ps"] == pytest.approx(liberty * 1e12)
    assert printed["worst_error_pct"] == pytest.approx(20)
    assert worst == "q_n_cell_fall_0_at_4_0"
    assert printed["outside"] == 1


@pytest.mark.parametrize("first, second", [(0.92, 1.10), (1.10, 0.92)])
def test_worst_is_the_greatest_size_in_either_order(first, second):
    # errors of -8.7% and +9.1%, the larger at the first point or at the second
    early, late = (3, 1), (1, 3)
    figures = {("Q", "cell_fall", 1, early): seconds("Q", "cell_fall", early) / first,
               ("Q", "cell_fall", 1, late): seconds("Q", "cell_fall", late) / second}
    printed, worst = run(fall_log(figures))
    expected = early if first > second else late
    assert worst == f"q_cell_fall_1_at_{expected[0]}_{expected[1]}"
    assert printed["worst_error_pct"] == pytest.approx(100 * (max(first, second) - 1))
    assert printed["outside"] == 2


def test_each_state_counts_apart():
    point = (2, 2)
    figures = {(output, kind, bit, point): seconds(output, kind, point) * 1.2
               for output in ("Q", "Q_N") for kind in dffr_fall.TABLES for bit in (1, 0)}
    assert run(fall_log(figures))[0]["outside"] == 8


def test_liberty_read_between_points_at_the_applied_transition():
    # 0.4% above the 0.05 ns point, so 0.2% of the way to 0.15 ns, where each entry is 100 ps more
    point = (1, 1)
    applied = 0.0502e-9
    printed, _ = run(fall_log(transitions={(1, point): applied}))
    expected = table_value("Q", "cell_fall", *point) + 0.1 * 0.0002 / 0.1
    assert printed["q_cell_fall_1_at_1_1_liberty_ps"] == pytest.approx(expected * 1000)


def test_applied_value_a_rounding_error_outside_the_index_is_read_at_its_end():
    point = (0, 0)
    printed, _ = run(fall_log(transitions={(0, point): 0.0199999e-9}))
    assert printed["q_cell_fall_0_at_0_0_liberty_ps"] == pytest.approx(table_value("Q", "cell_fall", 0, 0) * 1000)


# the cases' own conditions

@pytest.mark.parametrize("share, fails", [(0.0099, False), (-0.0099, False), (0.0101, True), (-0.0101, True)])
def test_clock_transition_off_its_index_point(share, fails):
    # the table's 0.15 ns point, missed by share of it
    text = fall_log(transitions={(1, (2, 2)): 0.15e-9 * (1 + share)})
    if fails:
        with pytest.raises(OrderError, match="case stored_1_at_2_2: CLK falls in .* not the table's 150 ps"):
            run(text)
    else:
        run(text)


def test_load_off_its_index_point_fails():
    with pytest.raises(OrderError, match="case stored_0_at_0_4: Q_N carries 90 fF, not the table's 100 fF"):
        run(fall_log(loads={(0, (0, 4), "Q_N"): 90e-15}))


def test_other_bit_stored_fails():
    with pytest.raises(OrderError, match="case stored_1_at_3_1: Q does not rise first after the CLK rise, so 1 is not stored"):
        run(fall_log(first={(1, (3, 1)): "Q_N"}))


def test_wrong_delta_fails():
    with pytest.raises(OrderError, match="the deck applied 500 ps of delta"):
        run(fall_log(delta=500e-12))


def test_late_input_rail_after_the_clock_fall_begins_fails():
    case = dffr_fall.case_name(0, (4, 0))
    with pytest.raises(OrderError, match=f"case {case}: D_N and then D do not rise between the CLK rise and its fall"):
        run(fall_log(replace=[(f"{case}_d_rise", f"{case}_d_rise = {FALL:.9e}")]))


def test_input_rail_low_at_the_clock_fall_fails():
    case = dffr_fall.case_name(1, (1, 1))
    with pytest.raises(OrderError, match=f"case {case}: D_N falls before the CLK fall has ended"):
        run(fall_log(replace=[(f"{case}_d_n_fall", f"{case}_d_n_fall = {FALL:.9e}")]))


def test_output_not_risen_before_the_fall_fails():
    case = dffr_fall.case_name(0, (1, 1))
    with pytest.raises(OrderError, match=f"case {case}: Q has not risen to 90% when the CLK fall begins"):
        run(fall_log(replace=[(f"{case}_q_done", f"{case}_q_done = {FALL:.9e}")]))


def test_output_falling_before_the_clock_fails():
    case = dffr_fall.case_name(1, (0, 0))
    with pytest.raises(OrderError, match=f"case {case}: the fall of Q_N crosses out of order or before CLK"):
        run(fall_log(replace=[(f"{case}_q_n_fall", f"{case}_q_n_fall = {FALL - 1e-12:.9e}")]))


# missing and garbled inputs

@pytest.mark.parametrize("name, message", [
    ("stored_1_at_4_0_q_n_fall_low", "no crossing of Q_N_FALL_LOW measured in case stored_1_at_4_0"),
    ("stored_0_at_1_1_q_load", "no crossing of Q_LOAD measured in case stored_0_at_1_1"),
    ("delta_applied", "no delta applied measured"),
])
def test_missing_measure_voids_the_run(name, message):
    with pytest.raises(OrderError, match=message):
        run(fall_log(drop=[name]))


def test_garbled_measure_fails():
    with pytest.raises(OrderError, match="cannot read a number"):
        run(fall_log(replace=[("stored_0_at_2_2_q_fall", "stored_0_at_2_2_q_fall = 1.07x-08")]))


def test_missing_table_fails():
    with pytest.raises(OrderError, match="test.lib: TEL_DFFR CLK to Q_N fall_transition: 0 tables, not one"):
        tables(liberty_text(drop=[("Q_N", "fall_transition")]))


def test_missing_output_fails():
    with pytest.raises(OrderError, match="test.lib: TEL_DFFR has no Q_N cell_fall with 1 stored, Q_N cell_fall with 0 stored"):
        tables(liberty_text().replace("pin (Q_N)", "pin (Q_X)"))


def test_table_on_other_axes_fails():
    with pytest.raises(OrderError, match="indexes"):
        tables(liberty_text(axes=("total_output_net_capacitance", "input_net_transition")))


def test_arc_on_another_condition_fails():
    with pytest.raises(OrderError, match="not one group or one for IQ and !IQ"):
        tables(liberty_text(when=True))


@pytest.mark.parametrize("split", [("IQ",), ("IQ", "IQ"), ("IQ", "!IQ", "D")])
def test_stored_bit_arcs_other_than_one_for_each_value_fail(split):
    with pytest.raises(OrderError, match="not one group or one for IQ and !IQ"):
        tables(liberty_text(split=split))


@pytest.mark.parametrize("split", [("IQ", "!IQ"), ("!IQ", "IQ")])
def test_each_stored_bit_is_held_to_the_arc_of_its_when(split):
    # the !IQ tables are 1.5 times the plane, so a figure compared with the other bit's arc is outside
    found = tables(liberty_text(split=split))
    figures = {(output, kind, 0, point): seconds(output, kind, point) * 1.5
               for output in ("Q", "Q_N") for kind in dffr_fall.TABLES for point in dffr_fall.POINTS}
    printed, _ = run(fall_log(figures), found)
    assert printed["outside"] == 0
    assert run(fall_log(), found)[0]["outside"] == 2 * 2 * len(dffr_fall.POINTS)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(liberty_text()[:-8])
    with pytest.raises(OrderError, match="is not closed"):
        dffr_fall.read_library(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(OrderError, match="cannot read"):
        dffr_fall.read_library(tmp_path / "none.lib")


def test_main_prints_the_rows(tmp_path, capsys):
    (tmp_path / "run.log").write_text(fall_log({("Q", "cell_fall", 1, (4, 0)): seconds("Q", "cell_fall", (4, 0)) * 1.2}))
    (tmp_path / "test.lib").write_text(liberty_text())
    assert dffr_fall.main(["--log", str(tmp_path / "run.log"), "--corner", "typ_1p20V_25C", "--liberty", str(tmp_path / "test.lib")]) == 0
    out = capsys.readouterr().out
    assert "TEL_DFFR: worst fall error in q_cell_fall_1_at_4_0" in out
    assert re.search(r"^outside = 1$", out, re.M)
    assert re.search(r"^q_n_fall_transition_0_at_4_0_ps = ", out, re.M)


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "typ_1p20V_25C"], "cannot read"),
    (["--corner", "fast"], "no delta estimate for corner fast"),
    ([], "no corner"),
])
def test_main_fails_without_its_inputs(tmp_path, capsys, monkeypatch, arguments, message):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    (tmp_path / "test.lib").write_text(liberty_text())
    assert dffr_fall.main(["--log", str(tmp_path / "none.log"), "--liberty", str(tmp_path / "test.lib"), *arguments]) == 1
    assert message in capsys.readouterr().err


# the deck against the post script and the committed Liberty

def deck_cases():
    return re.findall(r"^x(stored_[01]_at_\d_\d) supply fall_case bit=([01]) slew=(\S+)n load=(\S+)f$", DECK.read_text(), re.M)


def test_deck_runs_every_point_in_both_states():
    cases = deck_cases()
    expected = {dffr_fall.case_name(bit, point) for point in dffr_fall.POINTS for bit in (1, 0)}
    assert {name for name, *_ in cases} == expected
    assert len(cases) == len(expected)
    loop = re.search(r"^foreach case (.*)$", DECK.read_text(), re.M).group(1).split()
    assert sorted(loop) == sorted(expected)


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_deck_points_are_the_committed_index(corner):
    found = dffr_fall.fall_tables(dffr_fall.read_library(ROOT / dffr_fall.liberty_path(corner)), corner)
    for name, bit, slew, load in deck_cases():
        point = tuple(int(value) for value in name.rsplit("_at_", 1)[1].split("_"))
        assert name == dffr_fall.case_name(int(bit), point)
        for key in found:
            _, transitions, loads = found[key]
            assert float(slew) == pytest.approx(transitions[point[0]])
            assert float(load) * 1e-3 == pytest.approx(loads[point[1]])


def test_points_take_every_transition_and_every_load():
    assert {row for row, _ in dffr_fall.POINTS} == set(range(5))
    assert {column for _, column in dffr_fall.POINTS} == set(range(5))


def test_every_row_of_the_bench_is_printed():
    with (ROOT / "signoff" / "tel.toml").open("rb") as handle:
        rows = [row["figure"] for row in tomllib.load(handle)["spec"] if row["figure"].startswith("dffr_fall.")]
    printed, _ = run(fall_log())
    assert len(rows) == 4
    assert all(row.removeprefix("dffr_fall.") in printed for row in rows)


def test_deck_ramp_is_the_liberty_headers():
    # the header's driver takes the transition over 0.6, from its 20 and 80% thresholds
    library = specify.parse((ROOT / dffr_fall.liberty_path("typ_1p20V_25C")).read_text(), "typ")
    assert order.ramp_transition(library, 1e-9 / 0.6, "fall", "typ") == pytest.approx(1.0)
    assert ".param ramp = {slew / 0.6}" in DECK.read_text()


# second simulation

@pytest.mark.parametrize("delay, transition, agree", [
    (273.5, 46.2, True), (268.2, 46.2, True), (278.9, 46.2, True), (262.0, 46.2, False),
    (273.5, 44.8, False), (136.8, 46.2, False), (547.0, 46.2, False),
])
def test_second_simulation_agrees_within_two_percent(delay, transition, agree):
    _, within = dffr_fall_check.compare({"delay": 273.5, "transition": 46.16}, {"delay": delay, "transition": transition})
    assert within == agree


def test_swapped_edge_or_other_rail_disagrees():
    # the bench's rise of Q_N (the late rail) and the fall of Q with 0 stored, which is 13% faster
    for bench in ({"delay": 431.7, "transition": 46.16}, {"delay": 237.5, "transition": 46.16}):
        assert not dffr_fall_check.compare({"delay": 273.5, "transition": 46.16}, bench)[1]


def test_second_simulation_log_is_read():
    assert dffr_fall_check.read_second("second_delay = 273.51\nsecond_transition = 46.16\n") == {"delay": 273.51, "transition": 46.16}


@pytest.mark.parametrize("log, message", [
    ("second_delay = 273.51\n", "printed no transition"),
    ("second_delay = 273.51\nsecond_transition = 4x\n", "cannot read a number"),
    ("Error: no such vector\nsecond_delay = 1\nsecond_transition = 1\n", "ngspice: Error"),
    (" meas tran fall_delay ... failed!\n", "failed!"),
])
def test_second_simulation_log_faults(log, message):
    with pytest.raises(CheckError, match=message):
        dffr_fall_check.read_second(log)


def test_bench_rows_are_read(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "dffr_fall_q_n_0_delay,typ_1p20V_25C,273.52,ps,extracted\n"
                      "dffr_fall_q_n_0_transition,typ_1p20V_25C,46.16,ps,extracted\n"
                      "dffr_fall_q_n_0_delay,slow_1p08V_125C,378.56,ps,extracted\n")
    assert order_check.read_bench(values, dffr_fall_check.CORNER, dffr_fall_check.ROWS) == {"delay": 273.52, "transition": 46.16}


def test_check_fails_without_the_bench_values(tmp_path, capsys):
    assert dffr_fall_check.main(["--values", str(tmp_path / "none.csv"), "--work", str(tmp_path)]) == 1
    assert "run signoff run" in capsys.readouterr().err


def test_check_fails_without_the_netlist(tmp_path, kit):
    with pytest.raises(CheckError, match="run signoff extract signoff/tel.toml TEL_DFFR first"):
        dffr_fall_check.simulate(tmp_path / "none.spice", tmp_path, kit)
