import math
import shutil
import subprocess
from pathlib import Path

import pytest

from tel import specify
from tel.characterise import decks, flow, liberty, plan
from tel.characterise.measure import MeasureError, crossing, delay, integral, read_waves, slew, slowest
from tel.characterise.plan import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

RESISTANCE = 10e3
CAPACITANCE = 10e-15
RAMP = 10e-12
START = 100e-12
VDD = 1.2


@pytest.fixture(scope="module")
def rc_waves(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "char_rc_ramp.sp", folder / "deck.sp")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)
    return read_waves(folder / "rc.txt")


def rc_time(share):
    # output of a ramp of length RAMP into RC, after the ramp ends
    tau = RESISTANCE * CAPACITANCE
    return START + tau * math.log(tau / RAMP * (math.exp(RAMP / tau) - 1) / (1 - share))


# measurements against closed forms

def test_rc_delay_is_within_one_percent_of_its_closed_form(rc_waves):
    measured = delay(rc_waves.time, rc_waves["v(in)"], rc_waves["v(out)"], VDD, "rise", "rise", 0.0)
    closed = rc_time(0.5) - (START + RAMP / 2)
    assert measured == pytest.approx(closed, rel=0.01)


def test_rc_slew_is_rc_ln4_from_20_to_80_percent(rc_waves):
    measured = slew(rc_waves.time, rc_waves["v(out)"], VDD, "rise", 0.0)
    assert measured == pytest.approx(RESISTANCE * CAPACITANCE * math.log(4), rel=0.01)


def test_rc_slew_is_rc_ln9_from_10_to_90_percent(rc_waves):
    measured = slew(rc_waves.time, rc_waves["v(out)"], VDD, "rise", 0.0, lower=0.1, upper=0.9)
    assert measured == pytest.approx(RESISTANCE * CAPACITANCE * math.log(9), rel=0.01)


def test_rc_charge_over_swing_is_the_capacitance(rc_waves):
    charge = -integral(rc_waves.time, rc_waves["i(vin)"], 0.0, rc_waves.time[-1])
    assert charge / VDD == pytest.approx(CAPACITANCE, rel=0.01)


# crossings and thresholds

TIME = [0.0, 1.0, 2.0, 3.0, 4.0]


def test_a_waveform_just_short_of_the_threshold_is_an_error():
    with pytest.raises(MeasureError, match="never crosses"):
        crossing(TIME, [0.0, 0.2, 0.599, 0.599, 0.599], 0.6, "rise", 0.0)


def test_a_waveform_just_past_the_threshold_crosses():
    assert crossing(TIME, [0.0, 0.2, 0.601, 0.601, 0.601], 0.6, "rise", 0.0) == pytest.approx(1.0 + 0.4 / 0.401)


def test_a_delay_whose_output_never_switches_is_an_error_not_zero():
    flat = [0.0] * len(TIME)
    with pytest.raises(MeasureError, match="output never crosses"):
        delay(TIME, [0.0, 1.2, 1.2, 1.2, 1.2], flat, 1.2, "rise", "rise", 0.0)


def test_a_crossing_just_after_the_window_is_an_error():
    values = [0.0, 0.0, 0.0, 1.2, 1.2]
    assert crossing(TIME, values, 0.6, "rise", 0.0, 2.5) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        crossing(TIME, values, 0.6, "rise", 0.0, 2.49)


def test_a_falling_edge_is_not_taken_for_a_rising_one():
    with pytest.raises(MeasureError):
        crossing(TIME, [1.2, 1.2, 0.0, 0.0, 0.0], 0.6, "rise", 0.0)
    assert crossing(TIME, [1.2, 1.2, 0.0, 0.0, 0.0], 0.6, "fall", 0.0) == pytest.approx(1.5)


def test_slew_thresholds_out_of_order_are_refused():
    with pytest.raises(ValueError):
        slew(TIME, [0.0, 0.3, 0.6, 0.9, 1.2], 1.2, "rise", 0.0, lower=0.8, upper=0.2)


def test_an_integral_between_samples_interpolates_on_the_slope():
    # the trace is 1 V at 0.5 s and 2 V at 2.5 s, so 0.75 + 1.5 + 0.75
    assert integral(TIME, [0.0, 2.0, 1.0, 3.0, 3.0], 0.5, 2.5) == pytest.approx(3.0, abs=1e-12)


def test_an_integral_beyond_the_run_is_an_error():
    with pytest.raises(MeasureError, match="leaves the run"):
        integral(TIME, [1.0] * 5, 0.0, 4.01)


# ngspice output

@pytest.mark.parametrize("case, message", [
    ("char_garbled.txt", "values where the header names|cannot read"),
    ("char_no_header.txt", "header"),
    ("char_backwards.txt", "does not increase"),
    ("char_nan.txt", "nan"),
])
def test_garbled_ngspice_output_is_refused(case, message):
    with pytest.raises(MeasureError, match=message):
        read_waves(CASES / case)


def test_missing_ngspice_output_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="no ngspice output"):
        read_waves(tmp_path / "run_0000.txt")


def test_an_empty_ngspice_output_is_an_error(tmp_path):
    (tmp_path / "run_0000.txt").write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        read_waves(tmp_path / "run_0000.txt")


def test_a_deck_that_ngspice_refuses_names_the_deck_and_its_log(tmp_path):
    with pytest.raises(CharacteriseError, match=r"deck\.sp.*ngspice\.log"):
        decks.simulate((CASES / "char_broken_deck.sp").read_text(), tmp_path, "set num_threads=1\n")
    assert (tmp_path / "deck.sp").is_file()


def test_a_missing_simulator_is_an_error(tmp_path):
    with pytest.raises(CharacteriseError, match="not installed"):
        decks.simulate("* empty\n.end\n", tmp_path, "", ngspice="no-such-ngspice")


# inputs of the characteriser

def test_a_missing_netlist_names_the_extraction(tmp_path):
    with pytest.raises(CharacteriseError, match="signoff extract"):
        plan.load_cell("TEL_INV", tmp_path, ROOT / "lef")


def test_a_netlist_without_the_cell_is_an_error(tmp_path):
    (tmp_path / "TEL_INV.spice").write_text("* nothing\n.subckt OTHER A Y\n.ends\n")
    with pytest.raises(CharacteriseError, match="no .subckt TEL_INV"):
        plan.load_cell("TEL_INV", tmp_path, ROOT / "lef")


def test_a_netlist_with_other_ports_is_an_error(tmp_path):
    (tmp_path / "TEL_INV.spice").write_text(".subckt TEL_INV A A_N CLK Y VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="are not the pins"):
        plan.load_cell("TEL_INV", tmp_path, ROOT / "lef")


def test_a_kit_that_is_not_there_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CharacteriseError, match="holds no ihp-sg13g2 kit"):
        plan.kit_root()


def test_an_unknown_corner_is_an_error():
    with pytest.raises(CharacteriseError, match="no corner fast"):
        plan.load_corners(ROOT / "signoff" / "tel.limits.toml", ["fast"])


def test_the_slow_corner_takes_worst_case_res_and_cap():
    corner = plan.load_corners(ROOT / "signoff" / "tel.limits.toml", ["slow_1p08V_125C"])[0]
    sections = corner.model_sections()
    assert (sections["cornerMOSlv.lib"], sections["cornerRES.lib"], sections["cornerCAP.lib"]) == \
        ("mos_ss", "res_wcs", "cap_wcs")


# arcs

@pytest.fixture
def inverter(tmp_path):
    (tmp_path / "TEL_INV.spice").write_text(".subckt TEL_INV A A_N CLK Y Y_N VDD VSS\n.ends\n")
    return plan.load_cell("TEL_INV", tmp_path, ROOT / "lef")


def test_clock_arcs_time_both_edges_and_data_arcs_rise_only(inverter):
    arcs = {arc.name: arc for arc in inverter.arcs}
    assert sorted(arcs) == ["A_N_Y", "A_Y_N", "CLK_Y", "CLK_Y_N"]
    assert arcs["CLK_Y"].edges == ("rise", "fall")
    assert arcs["A_N_Y"].edges == ("rise",)
    assert all(state["CLK"] == 1 for state in arcs["A_N_Y"].states)
    assert all(state["A_N"] == 1 for state in arcs["CLK_Y"].states)


def test_a_data_run_settles_its_side_inputs_before_the_edge(inverter):
    arc = next(arc for arc in inverter.arcs if arc.name == "A_N_Y")
    run = flow.arc_run(inverter, arc, {"A": 1, "CLK": 1}, 0.05, 0.005, 0)
    clock_edge = next(edge for edge in run.edges if edge.pin == "CLK")
    data_edge = next(edge for edge in run.edges if edge.pin == "A_N")
    assert run.state == {"A": 1}
    assert clock_edge.start + clock_edge.ramp < data_edge.start
    assert run.windows[0].start == data_edge.start


# picking the slowest side state

def test_the_slowest_is_found_in_either_order():
    assert slowest([("a", 1.0), ("b", 2.0)])[0] == "b"
    assert slowest([("b", 2.0), ("a", 1.0)])[0] == "b"


def test_slowest_of_nothing_is_an_error():
    with pytest.raises(MeasureError):
        slowest([])


def _figures(arc, delays):
    figures = {}
    for state, value in delays:
        for edge in arc.edges:
            key = (arc.name, tuple(sorted(state.items())), 0.05, 0.005, edge)
            figures[key] = {"delay": value, "slew": value / 2, "energy": 1.0}
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_the_selection_keeps_the_slower_side_state_in_either_order(inverter, order):
    arc = next(arc for arc in inverter.arcs if arc.name == "CLK_Y")
    fast, slow = {"A": 0, "A_N": 1}, {"A": 1, "A_N": 1}
    arc = plan.Arc(arc.pin, arc.output, arc.edges, tuple([fast, slow][::order]))
    figures = _figures(arc, [(fast, 1.0e-10), (slow, 1.1e-10)])
    assert flow.choose_states(arc, figures) == [slow]


@pytest.mark.parametrize("order", [1, -1])
def test_each_table_point_takes_the_slower_state_in_either_order(inverter, order):
    arc = next(arc for arc in inverter.arcs if arc.name == "A_N_Y")
    first, second = {"A": 0, "CLK": 1}, {"A": 1, "CLK": 1}
    figures = _figures(arc, [(first, 2.0e-10), (second, 2.5e-10)])
    table = flow.tables(arc, [first, second][::order], figures, (0.05,), (0.005,))
    assert table["rise"]["delay"] == [[2.5e-10]]
    assert table["rise"]["slew"] == [[1.25e-10]]


def test_a_missing_table_point_is_an_error(inverter):
    arc = next(arc for arc in inverter.arcs if arc.name == "A_N_Y")
    with pytest.raises(CharacteriseError, match="no figure"):
        flow.tables(arc, [{"A": 0, "CLK": 1}], {}, (0.05,), (0.005,))


# Liberty and specify

def _result(inverter):
    corner = plan.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    slews, loads = (0.02, 0.05), (0.001, 0.005)
    result = flow.Result(inverter, corner, slews, loads)
    for number, arc in enumerate(inverter.arcs):
        result.tables[arc.name] = {
            edge: {"delay": [[(number + 1) * 1e-10 + index * 1e-12 for index in range(2)] for _ in slews],
                   "slew": [[5e-11, 6e-11] for _ in slews],
                   "energy": [[1e-15, 2e-15] for _ in slews]}
            for edge in arc.edges}
    result.capacitance = {pin: {"rise": 1e-15, "fall": 1.2e-15} for pin in inverter.inputs}
    result.leakage = [({"A": 0, "A_N": 0, "CLK": 0}, 1.5e-10)]
    return result


def test_the_liberty_is_read_back_with_its_arcs_and_units(inverter):
    result = _result(inverter)
    text = liberty.library([result], result.corner, flow.THRESHOLDS, "test", "a straight ramp")
    assert text.startswith("/* Generated by test")
    library = specify.parse(text, "case")
    cell = library.named("cell")[0]
    assert cell.attributes["area"] == "25.4016"
    pin = next(pin for pin in cell.named("pin") if pin.arguments == ["CLK"])
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.0011)
    assert library.attributes["slew_lower_threshold_pct_rise"] == "20"


def test_specify_takes_the_table_point_nearest_50ps_and_5ff(inverter):
    result = _result(inverter)
    library = specify.parse(liberty.library([result], result.corner, flow.THRESHOLDS, "test", "ramp"), "case")
    lines = specify.specify_lines(library, inverter, "case")
    assert "(A_N => Y) = 0.101;" in lines
    assert "(CLK => Y) = (0.201, 0.201);" in lines
    assert len(lines) == 4


def test_specify_of_a_cell_missing_from_the_liberty_is_an_error(inverter):
    library = specify.parse("library (empty) {\n}\n", "case")
    with pytest.raises(specify.LibertyError, match="no cell TEL_INV"):
        specify.specify_lines(library, inverter, "case")


def test_a_garbled_liberty_is_an_error():
    with pytest.raises(specify.LibertyError, match="not closed|ends"):
        specify.parse((CASES / "char_garbled.lib").read_text(), "char_garbled.lib")


def test_a_missing_liberty_is_an_error(tmp_path):
    with pytest.raises(specify.LibertyError, match="no such file"):
        specify.write(["TEL_INV"], tmp_path / "missing.lib", tmp_path, "missing.lib")


@pytest.mark.parametrize("order", [1, -1])
def test_the_nearest_table_point_is_found_in_either_order(order):
    slews = [0.04, 0.07][::order]
    text = ("library (x) { cell (C) { pin (Y) { timing () { related_pin : \"A\";"
            f" cell_rise (t) {{ index_1 (\"{slews[0]}, {slews[1]}\"); index_2 (\"0.005\");"
            f" values (\"{1 if slews[0] == 0.04 else 2}\", \"{2 if slews[0] == 0.04 else 1}\"); }} }} }} }} }}")
    table = specify.parse(text, "case").named("cell")[0].named("pin")[0].named("timing")[0].groups[0]
    assert specify.table_value(table, 0.05, 0.005, "case") == 1


PLANE = ("library (x) { cell (C) { pin (Y) { timing () { related_pin : \"A\";"
         " cell_rise (t) { index_1 (\"0.01, 0.09\"); index_2 (\"0.001, 0.021\");"
         " values (\"0.1, 0.3\", \"0.5, 0.7\"); } } } } }")


def test_interpolation_is_exact_on_a_plane():
    library = specify.parse(PLANE, "case")
    # the plane is 0.1 + 5 (slew - 0.01) + 10 (load - 0.001)
    assert specify.kit_delays(library, "C", "A", "Y", 0.05, 0.005)["rise"] == pytest.approx(0.1 + 0.2 + 0.04)


def test_interpolation_just_outside_the_index_is_an_error():
    library = specify.parse(PLANE, "case")
    with pytest.raises(specify.LibertyError, match="outside"):
        specify.kit_delays(library, "C", "A", "Y", 0.0901, 0.005)
    with pytest.raises(specify.LibertyError, match="outside"):
        specify.kit_delays(library, "C", "A", "Y", 0.05, 0.0009)


def test_an_arc_that_the_cell_lacks_is_an_error():
    with pytest.raises(specify.LibertyError, match="no arc from B"):
        specify.kit_delays(specify.parse(PLANE, "case"), "C", "B", "Y")


def _two_edge_figures(arc, rows):
    figures = {}
    for state, rise, fall in rows:
        key = tuple(sorted(state.items()))
        figures[(arc.name, key, 0.15, 0.015, "rise")] = {"delay": rise}
        figures[(arc.name, key, 0.15, 0.015, "fall")] = {"delay": fall}
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_a_state_slowest_on_the_fall_by_just_over_the_tolerance_is_timed_too(inverter, order):
    arc = next(arc for arc in inverter.arcs if arc.name == "CLK_Y")
    first, second = {"A": 0, "A_N": 1}, {"A": 1, "A_N": 1}
    arc = plan.Arc(arc.pin, arc.output, arc.edges, tuple([first, second][::order]))
    figures = _two_edge_figures(arc, [(first, 2.0e-10, 1.0e-10), (second, 1.9e-10, 1.0102e-10)])
    assert flow.choose_states(arc, figures) == [first, second]


@pytest.mark.parametrize("order", [1, -1])
def test_a_state_slowest_on_the_fall_by_just_under_the_tolerance_is_left_out(inverter, order):
    arc = next(arc for arc in inverter.arcs if arc.name == "CLK_Y")
    first, second = {"A": 0, "A_N": 1}, {"A": 1, "A_N": 1}
    arc = plan.Arc(arc.pin, arc.output, arc.edges, tuple([first, second][::order]))
    figures = _two_edge_figures(arc, [(first, 2.0e-10, 1.0e-10), (second, 1.9e-10, 1.0098e-10)])
    assert flow.choose_states(arc, figures) == [first]


def test_a_table_deck_holds_one_run_a_point_with_its_own_waveforms(inverter):
    corner = plan.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    arc = next(arc for arc in inverter.arcs if arc.name == "CLK_Y")
    deck = flow.table_deck(inverter, corner, arc, [{"A": 0, "A_N": 1}], (0.02, 0.05), (0.001, 0.005))
    text = deck.text(plan.kit_root())
    assert text.startswith("* TEL_INV table_CLK_Y at typ_1p20V_25C")
    assert text.count("\ntran ") == 4
    assert text.count("destroy all") == 4
    assert [f"run_{number:04d}.txt" in text for number in range(4)] == [True] * 4
    assert "xcell a a_n clk y y_n sup 0 TEL_INV" in text


def test_a_run_whose_waveforms_are_missing_names_the_run_and_deck(inverter, tmp_path):
    corner = plan.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    arc = next(arc for arc in inverter.arcs if arc.name == "CLK_Y")
    deck = flow.table_deck(inverter, corner, arc, [{"A": 0, "A_N": 1}], (0.02,), (0.001,))
    deck.folder = tmp_path
    with pytest.raises(CharacteriseError, match=r"no ngspice output \(run 0: A=0 A_N=1.*deck\.sp"):
        decks.evaluate(deck, flow.THRESHOLDS)


def test_the_verilog_takes_the_specify_block_and_names_its_generator():
    from tel import definition
    cell = definition.load("TEL_INV")
    plain = definition.verilog(cell, "cells/TEL_INV.toml")
    assert definition.verilog(cell, "cells/TEL_INV.toml", None) == plain
    text = definition.verilog(cell, "cells/TEL_INV.toml and tel_typ_1p20V_25C.lib", ["(A_N => Y) = 0.113;"],
                              specify.GENERATOR)
    assert text.splitlines()[0].startswith("// Generated by python -m tel.specify from cells/TEL_INV.toml")
    assert text.endswith("  specify\n    (A_N => Y) = 0.113;\n  endspecify\nendmodule\n")


POWER = ("library (x) { cell (C) { pin (Y) { internal_power () { related_pin : \"A\";"
         " rise_power (p) { index_1 (\"0.01, 0.09\"); index_2 (\"0.001, 0.021\");"
         " values (\"0.002, 0.004\", \"0.006, 0.008\"); }"
         " fall_power (p) { index_1 (\"0.01, 0.09\"); index_2 (\"0.001, 0.021\");"
         " values (\"0.001, 0.001\", \"0.001, 0.001\"); } } } } }")


def test_kit_cycle_charge_by_hand():
    library = specify.parse(POWER, "case")
    # rise energy on its plane at (0.05 ns, 0.011 pF) is 0.005 pJ, fall 0.001 pJ
    # (0.006 pJ / 1.2 V + 0.011 pF * 1.2 V) = 5 fC + 13.2 fC
    charge = specify.kit_cycle_charge(library, "C", "A", "Y", 1.2, 0.05, 0.011)
    assert charge == pytest.approx(18.2, rel=1e-9)


def test_kit_cycle_charge_needs_both_edges():
    library = specify.parse(POWER.replace("fall_power", "rise_power", 1), "case")
    with pytest.raises(specify.LibertyError, match="no fall_power"):
        specify.kit_cycle_charge(library, "C", "A", "Y", 1.2, 0.05, 0.011)
    with pytest.raises(specify.LibertyError, match="no internal power from B"):
        specify.kit_cycle_charge(specify.parse(POWER, "case"), "C", "B", "Y", 1.2)
