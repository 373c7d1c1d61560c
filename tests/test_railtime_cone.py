import argparse
import json
import re
import shutil
from pathlib import Path

import pytest

from tel.railtime import block, cone

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests/cases/railtime"
EXTRACTED = REPO / "build/extracted"

# Liberty capacitances of the pins outside the tiny cone, in pF, unequal so that each shows
PIN_CAPS = {
    ("TEL_AND2", "A"): 0.00111,
    ("TEL_AND2", "A_N"): 0.00112,
    ("TEL_AND2", "B"): 0.00113,
    ("TEL_AND2", "B_N"): 0.00114,
    ("TEL_INV", "A"): 0.00121,
    ("TEL_INV", "A_N"): 0.00122,
    ("TEL_DFFR", "RESET_B"): 0.00131,
    ("sg13g2_dllrq_1", "RESET_B"): 0.00141,
}
TINY_CONE = {"latch_e_0", "latch_k_0", "convert_e_0", "convert_k_0", "core/and_0", "core/inv_0", "flop_s_0"}

@pytest.fixture
def extracted_cells():
    missing = [cell for cell in cone.TEL_CELLS if not (EXTRACTED / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"no extracted netlist of {', '.join(missing)}; make builds them with signoff extract")


# a test that needs the extracted cells fails without them
needs_cells = pytest.mark.usefixtures("extracted_cells")


@pytest.fixture
def tiny(kit):
    instances = cone.instances_of(block.read_netlist(CASES / "tiny.v"))
    cells = cone.cell_library({instance.cell for instance in instances}, EXTRACTED, REPO / "cells", kit)
    return instances, cells


def worst(**changes):
    data = json.loads((CASES / "tiny_railtime.json").read_text())
    data["worst_dffr"] |= changes
    return data


def write_pass(tmp_path, data):
    path = tmp_path / "railtime.json"
    path.write_text(json.dumps(data))
    return path


# the pass's figures

def test_pass_figures_are_read():
    figures = cone.read_pass(CASES / "tiny_railtime.json")
    worst = figures.worst
    assert (worst.instance, worst.pin_asserted, worst.late_pin, worst.vector, worst.e, worst.k) == ("flop_s_0", "D_N", "D", 65, 1, 1)
    assert (worst.delta_ps, worst.asserted_ps, worst.late_ps) == (400.0, 1500.0, 1900.0)
    assert (figures.period_ns, figures.high_ns) == (6.0, 4.0)
    assert [entry.instance for entry in figures.inputs] == ["flop_s_0", "flop_s_1"]


def test_missing_pass_file_fails(tmp_path):
    with pytest.raises(cone.ConeError, match="railtime.json is missing"):
        cone.read_pass(tmp_path / "railtime.json")


def test_garbled_pass_file_fails(tmp_path):
    path = tmp_path / "railtime.json"
    path.write_text('{"corner": "slow_1p08V_125C", "worst_dffr": {"instance": ')
    with pytest.raises(cone.ConeError, match="is not JSON"):
        cone.read_pass(path)


@pytest.mark.parametrize("key", ["instance", "pin_asserted", "vector", "delta_ps", "asserted_ps", "late_ps"])
def test_pass_file_without_a_figure_fails(tmp_path, key):
    data = worst()
    del data["worst_dffr"][key]
    with pytest.raises(cone.ConeError, match=f"worst_dffr has no {key}"):
        cone.read_pass(write_pass(tmp_path, data))


@pytest.mark.parametrize("changes, message", [
    ({"delta_ps": "400"}, "delta_ps is not a finite number"),
    ({"late_ps": None}, "late_ps is not a finite number"),
    ({"vector": 66}, "vector 66 is not e \\+ 64 k"),
    ({"e": 64, "vector": 128}, "e or k lies outside"),
    ({"pin_asserted": "Q"}, "names no TEL_DFFR input"),
    ({"delta_ps": 401.0}, "delta_ps is not late_ps less asserted_ps"),
])
def test_garbled_pass_figure_fails(tmp_path, changes, message):
    with pytest.raises(cone.ConeError, match=message):
        cone.read_pass(write_pass(tmp_path, worst(**changes)))


def test_pass_file_of_the_other_corner_fails(tmp_path):
    data = worst()
    data["corner"] = "typ_1p20V_25C"
    with pytest.raises(cone.ConeError, match="for corner 'typ_1p20V_25C', not slow_1p08V_125C"):
        cone.read_pass(write_pass(tmp_path, data))


def test_nan_in_pass_file_fails(tmp_path):
    path = write_pass(tmp_path, worst())
    path.write_text(path.read_text().replace("400.0", "NaN"))
    with pytest.raises(cone.ConeError, match="delta_ps is not a finite number"):
        cone.read_pass(path)


# comparison

FIGURES = cone.read_pass(CASES / "tiny_railtime.json")
PASS = FIGURES.worst


def simulated(delta=400.0, asserted=1500.0):
    return {"delta_ps": delta, "asserted_ps": asserted, "late_ps": asserted + delta}


@pytest.mark.parametrize("delta, agree", [
    (400.0 * 1.099, True),
    (400.0 * 0.901, True),
    (400.0 * 1.101, False),
    (400.0 * 0.899, False),
    (-400.0, False),
    (800.0, False),
])
def test_delta_agrees_within_ten_percent(delta, agree):
    # the late rail moves with delta, so keep it within its own tolerance
    figures = {"delta_ps": delta, "asserted_ps": 1500.0, "late_ps": 1900.0}
    _, result = cone.compare(figures, PASS)
    assert result is agree


@pytest.mark.parametrize("asserted, late, agree", [
    (1500.0 * 1.049, 1500.0 * 1.049 + 400.0, True),
    (1500.0 * 0.951, 1500.0 * 0.951 + 400.0, True),
    (1500.0 * 1.051, 1500.0 * 1.051 + 400.0, False),
    (1500.0 * 0.949, 1500.0 * 0.949 + 400.0, False),
    (1500.0, 1900.0 * 1.049, True),
    (1500.0, 1900.0 * 1.051, False),
    (1500.0, 1900.0 * 0.949, False),
])
def test_arrivals_agree_within_five_percent(asserted, late, agree):
    figures = {"delta_ps": 400.0, "asserted_ps": asserted, "late_ps": late}
    _, result = cone.compare(figures, PASS)
    assert result is agree


def test_comparison_prints_both_figures():
    lines, _ = cone.compare(simulated(delta=380.0), PASS)
    assert "cone_delta_ps = 380.0" in lines
    assert "pass_delta_ps = 400.0" in lines
    assert "delta_difference_ps = -20.0" in lines


def test_arrivals_count_from_the_port_rise():
    figures = cone.arrivals(10.0e-9, 10.4e-9, 8.5)
    assert figures["asserted_ps"] == pytest.approx(1500.0)
    assert figures["delta_ps"] == pytest.approx(400.0)


# cone selection

@needs_cells
def test_cone_holds_the_fan_in_of_the_flop(tiny):
    instances, cells = tiny
    selected = {instance.name for instance in cone.select_cone(instances, cells, "flop_s_0")}
    assert selected == TINY_CONE


@needs_cells
def test_cone_leaves_out_the_other_output_and_the_clock_tree(tiny):
    instances, cells = tiny
    selected = {instance.name for instance in cone.select_cone(instances, cells, "flop_s_0")}
    assert not selected & {"core/and_1", "core/inv_1", "flop_s_1", "clkbuf_0_clk", "FILLER_0_0", "tie_reset"}


@needs_cells
def test_cone_of_the_other_output(tiny):
    instances, cells = tiny
    selected = {instance.name for instance in cone.select_cone(instances, cells, "flop_s_1")}
    assert selected == {"latch_e_0", "latch_k_0", "convert_e_0", "convert_k_0", "core/and_1", "flop_s_1"}


@needs_cells
@pytest.mark.parametrize("flop, message", [("flop_s_7", "no instance flop_s_7"), ("core/and_0", "is a TEL_AND2, not a TEL_DFFR")])
def test_cone_of_no_flop_fails(tiny, flop, message):
    instances, cells = tiny
    with pytest.raises(cone.ConeError, match=message):
        cone.select_cone(instances, cells, flop)


# netlist builder

@pytest.fixture
def tiny_deck(tiny, kit):
    instances, cells = tiny
    spef = block.read_spef(CASES / "tiny.spef.txt")
    clock = block.read_clock(CASES / "tiny_clock.csv", cone.CORNER)
    circuit, pins = cone.build_cone(instances, cells, PASS, clock, spef, PIN_CAPS)
    deck, last, stop, _ = cone.cone_deck(circuit, pins, FIGURES, kit, cone.CORNER)
    return circuit, deck, last, stop


def capacitor(deck, node):
    match = re.search(rf"^c{node} {node} 0 (\S+)f$", deck, re.M)
    assert match, f"no capacitor on {node}"
    return float(match.group(1))


@needs_cells
def test_loads_are_wire_and_the_pins_outside_the_cone(tiny_deck):
    _, deck, _, _ = tiny_deck
    # e_pair[0]: 3.1 fF of wire and core/and_1's A_N
    assert capacitor(deck, "e_pair_0_") == pytest.approx(3.1 + 1.12)
    assert capacitor(deck, "k_pair_n_0_") == pytest.approx(3.4 + 1.13)
    assert capacitor(deck, "core_and_0_y") == pytest.approx(4.1 + 1.22)
    assert capacitor(deck, "core_and_0_y_n") == pytest.approx(4.2 + 1.21)
    assert "creset_off" not in deck
    assert capacitor(deck, "s_pair_n_0_") == pytest.approx(5.2)
    assert capacitor(deck, "s_0_") == pytest.approx(1.3)


@needs_cells
def test_deck_holds_the_cone_and_no_other_cell(tiny_deck):
    circuit, deck, _, _ = tiny_deck
    lines = [line.split() for line in deck.splitlines() if line.startswith("x")]
    assert {words[0] for words in lines} == {"x" + cone.node(name) for name in TINY_CONE}
    assert "s_pair_1_" not in deck and "clknet_0_clk" not in deck
    assert ["xcore_and_0", "e_pair_0_", "e_pair_n_0_", "k_pair_0_", "k_pair_n_0_", "clk_core_and_0",
            "core_and_0_y", "core_and_0_y_n", "vdd", "0", "TEL_AND2"] in lines
    # the tie cell's net is held at VDD, and no pin outside the cone loads it
    assert ["xlatch_e_0", "e_held_0_", "e_0_", "clk_latch_e_0", "vdd", "vdd", "0", "sg13g2_dllrq_1"] in lines
    assert ["xflop_s_0", "s_pair_0_", "s_pair_n_0_", "clk_flop_s_0", "vdd", "s_0_", "s_n_0_", "vdd", "0", "TEL_DFFR"] in lines
    assert circuit.devices == sum(circuit.cells[instance.cell].devices for instance in circuit.instances)


def crossings(deck, source):
    """Times of the 50% crossings of a PWL source, in ns."""
    match = re.search(rf"^v{source} {source} 0 pwl\((.*)\)$", deck, re.M)
    if match:
        words = match.group(1).split()
        points = [(float(words[index][:-1]), float(words[index + 1])) for index in range(0, len(words), 2)]
    else:
        match = re.search(rf"^b{source} {source} 0 v=pwl\(time, (.*)\)$", deck, re.M)
        assert match, f"no source {source}"
        words = [float(word) for word in match.group(1).split(", ")]
        points = [(words[index] * 1e9, words[index + 1]) for index in range(0, len(words), 2)]
    return [(first[0] + second[0]) / 2 for first, second in zip(points, points[1:]) if first[1] != second[1]], points


@needs_cells
def test_every_clock_pin_has_its_own_source(tiny_deck):
    _, deck, last, _ = tiny_deck
    # a behavioural source, so that its corners are no breakpoints
    assert "\nbclk_core_inv_0 clk_core_inv_0 0 v=pwl(time, " in deck
    times, points = crossings(deck, "clk_core_inv_0")
    rise, fall = 0.24, 0.235
    expected = []
    for cycle in range(3):
        start = cone.FIRST_RISE_NS + cycle * 6.0
        expected += [start + rise, start + 4.0 + fall]
    assert times == pytest.approx(expected)
    # 20-80% slew of 46 ps on the rise
    assert points[2][0] - points[1][0] == pytest.approx(0.046 / 0.6, abs=1e-5)
    assert last == pytest.approx(cone.FIRST_RISE_NS + 12.0)


@needs_cells
def test_run_stops_after_the_latest_late_rail_that_could_agree(tiny_deck):
    _, deck, last, stop = tiny_deck
    assert stop == pytest.approx(last + 1.9 * 1.05 + cone.STOP_MARGIN_NS)
    assert f"tran {cone.STEP_NS}n {stop:.6f}n" in deck


@needs_cells
def test_run_stops_after_the_asserted_rail_where_the_pass_has_it_later(tiny, kit):
    instances, cells = tiny
    spef = block.read_spef(CASES / "tiny.spef.txt")
    clock = block.read_clock(CASES / "tiny_clock.csv", cone.CORNER)
    figures = cone.read_pass(CASES / "tiny_railtime.json")
    figures.worst.asserted_ps, figures.worst.late_ps = 2100.0, 1900.0
    figures.worst.delta_ps = -200.0
    circuit, pins = cone.build_cone(instances, cells, figures.worst, clock, spef, PIN_CAPS)
    _, last, stop, reason = cone.cone_deck(circuit, pins, figures, kit, cone.CORNER)
    assert stop == pytest.approx(last + 2.1 * 1.05 + cone.STOP_MARGIN_NS)
    assert reason == "the pass's later arrival and its tolerance"


@needs_cells
def test_run_stops_at_the_end_of_the_evaluation(tiny, kit):
    instances, cells = tiny
    spef = block.read_spef(CASES / "tiny.spef.txt")
    clock = block.read_clock(CASES / "tiny_clock.csv", cone.CORNER)
    figures = cone.read_pass(CASES / "tiny_railtime.json")
    figures.worst.late_ps = 3990.0
    figures.worst.delta_ps = 2490.0
    circuit, pins = cone.build_cone(instances, cells, figures.worst, clock, spef, PIN_CAPS)
    _, last, stop, reason = cone.cone_deck(circuit, pins, figures, kit, cone.CORNER)
    # the earliest CLK fall at a pin of the cone, convert_e_0's
    assert stop == pytest.approx(last + 4.0 + 0.205)
    assert reason == "the earliest CLK fall in the cone"


@needs_cells
def test_latch_takes_the_clock_of_its_converter(tiny_deck):
    _, deck, _, _ = tiny_deck
    times, _ = crossings(deck, "clk_latch_k_0")
    assert times[0] == pytest.approx(cone.FIRST_RISE_NS + 0.22)


@needs_cells
def test_inputs_take_the_complement_then_the_vector(tiny_deck):
    _, deck, _, _ = tiny_deck
    times, points = crossings(deck, "e_0_")
    assert points[0][1] == 0 and points[-1][1] == pytest.approx(1.08)
    assert times == pytest.approx([cone.FIRST_RISE_NS + 5.0])


@needs_cells
def test_measures_read_both_rails_in_the_last_cycle(tiny_deck):
    _, deck, last, _ = tiny_deck
    assert f"meas tran asserted_at when v(s_pair_n_0_)=0.54 rise=1 td={last:.6f}n" in deck
    assert f"meas tran late_at when v(s_pair_0_)=0.54 rise=1 td={last:.6f}n" in deck
    assert "cornerMOSlv.lib mos_ss" in deck and ".temp 125" in deck and "vdd vdd 0 1.08" in deck
    assert "\n.option gminsteps=0 klu\n" in deck


@needs_cells
def test_net_without_spef_entry_fails(tiny):
    instances, cells = tiny
    spef = block.read_spef(CASES / "tiny.spef.txt")
    del spef["core/and_0_y_n"]
    clock = block.read_clock(CASES / "tiny_clock.csv", cone.CORNER)
    with pytest.raises(cone.ConeError, match="net core/and_0_y_n .* has no entry in the SPEF"):
        cone.build_cone(instances, cells, PASS, clock, spef, PIN_CAPS)


@needs_cells
def test_pin_without_liberty_capacitance_fails(tiny):
    instances, cells = tiny
    spef = block.read_spef(CASES / "tiny.spef.txt")
    clock = block.read_clock(CASES / "tiny_clock.csv", cone.CORNER)
    caps = {key: value for key, value in PIN_CAPS.items() if key != ("TEL_INV", "A_N")}
    with pytest.raises(cone.ConeError, match="no Liberty capacitance for TEL_INV pin A_N"):
        cone.build_cone(instances, cells, PASS, clock, spef, caps)


@needs_cells
def test_clock_pin_without_row_fails(tiny):
    instances, cells = tiny
    spef = block.read_spef(CASES / "tiny.spef.txt")
    clock = block.read_clock(CASES / "tiny_clock.csv", cone.CORNER)
    del clock["core/inv_0"]
    with pytest.raises(cone.ConeError, match="no row for core/inv_0"):
        cone.build_cone(instances, cells, PASS, clock, spef, PIN_CAPS)


@needs_cells
def test_missing_extracted_netlist_fails(tmp_path, kit):
    for cell in ("TEL_AND2", "TEL_INV", "SR2TEL_X1"):
        shutil.copy(EXTRACTED / f"{cell}.spice", tmp_path)
    with pytest.raises(cone.ConeError, match="TEL_DFFR.spice is missing; run signoff extract"):
        cone.cell_library(set(cone.TEL_CELLS), tmp_path, REPO / "cells", kit)


def test_cell_without_netlist_fails(kit):
    with pytest.raises(cone.ConeError, match="no netlist for cell TEL_DECAP_MIM"):
        cone.cell_library({"TEL_DECAP_MIM"}, EXTRACTED, REPO / "cells", kit)


def test_kit_cells_come_from_the_kit_spice(kit):
    cells = cone.cell_library({"sg13g2_dllrq_1", "sg13g2_tiehi"}, EXTRACTED, REPO / "cells", kit)
    assert cells["sg13g2_dllrq_1"].ports == ["Q", "D", "GATE_N", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_dllrq_1"].directions["Q"] == "O"
    assert cells["sg13g2_tiehi"].devices == 4
    assert cells["sg13g2_tiehi"].path.name == "sg13g2_stdcell.spice"


def test_nets_that_fold_to_one_node_fail():
    with pytest.raises(cone.ConeError, match="map to the same SPICE node"):
        cone.node_names(["s_n[0]", "s_n_0_"])
    with pytest.raises(cone.ConeError, match="map to the same SPICE node"):
        cone.node_names(["a", "A"])


# ngspice

@pytest.mark.parametrize("log, message", [
    ("cone_asserted_at = 1e-08\nError: no such vector late_at\n", "ngspice: Error"),
    ("meas tran late_at when ... failed!\ncone_asserted_at = 1e-08\n", "failed!"),
    ("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n", "aborted"),
    ("cone_asserted_at = 1e-08\n", "printed no late_at"),
    ("cone_asserted_at = 1e-08\ncone_late_at = nan\n", "cone_late_at = nan"),
    ("cone_asserted_at = 1e-08\ncone_late_at = 1.0.2\n", "cannot read a number"),
])
def test_unreadable_run_fails(log, message):
    with pytest.raises(cone.ConeError, match=message):
        cone.read_figures(log, ["asserted_at", "late_at"])


def test_run_log_is_read():
    figures = cone.read_figures("cone_asserted_at = 1.0e-08\ncone_late_at = 1.04e-08\n", ["asserted_at", "late_at"])
    assert figures == {"asserted_at": 1.0e-08, "late_at": 1.04e-08}


def test_broken_deck_fails(tmp_path, kit):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "* broken\nv1 a 0 1\nr1 a 0 nonsense\n.control\ntran 1p 10p\nmeas tran x when v(a)=0.5 rise=1\necho cone_x = $&x\n.endc\n.end\n"
    with pytest.raises(cone.ConeError):
        log, _ = cone.run_ngspice(deck, tmp_path, "broken", kit)
        cone.read_figures(log, ["x"])


# block run

def entry(instance, delta, vector, pin="D"):
    return cone.Figures(instance, pin, vector, delta, 1500.0, 1500.0 + delta)


@pytest.mark.parametrize("order", [1, -1])
def test_second_vector_is_the_least_delta_elsewhere(order):
    figures = cone.read_pass(CASES / "tiny_railtime.json")
    figures.inputs = [entry("flop_s_0", 400.0, 65), entry("flop_s_1", 420.0, 0), entry("flop_s_2", 410.0, 3),
                      entry("flop_s_3", 405.0, 65)][::order]
    assert cone.second_vector(figures).instance == "flop_s_2"


def test_second_vector_without_another_input_fails():
    figures = cone.read_pass(CASES / "tiny_railtime.json")
    figures.inputs = [entry("flop_s_0", 400.0, 65), entry("flop_s_1", 420.0, 65)]
    with pytest.raises(cone.ConeError, match="no TEL_DFFR input besides the worst one"):
        cone.second_vector(figures)


@pytest.fixture
def tiny_block(tiny, kit):
    instances, cells = tiny
    circuit = cone.build_block(instances, cells, block.read_spef(CASES / "tiny.spef.txt"))
    second = cone.second_vector(FIGURES)
    deck, measures = cone.block_deck(circuit, FIGURES, second, kit, cone.CORNER)
    return circuit, deck, measures, second


CLOCK = block.read_clock(CASES / "tiny_clock.csv", cone.CORNER)
# a made-up S1 that stores 0 everywhere, so D_N is the asserted pin of every row
TABLE = [0] * 64


@needs_cells
def test_block_holds_every_cell_with_its_wire_load(tiny_block):
    circuit, deck, _, _ = tiny_block
    assert {instance.name for instance in circuit.instances} == TINY_CONE | {
        "tie_reset", "clkbuf_0_clk", "core/and_1", "core/inv_1", "flop_s_1"}
    assert capacitor(deck, "reset_off") == pytest.approx(3.9)
    assert capacitor(deck, "e_pair_0_") == pytest.approx(3.1)
    assert capacitor(deck, "clknet_0_clk") == pytest.approx(20.8)
    assert "xclkbuf_0_clk clknet_0_clk clk vdd 0 sg13g2_buf_8" in deck
    assert "cornerMOSlv.lib mos_ss" in deck and "vdd vdd 0 1.08" in deck


@needs_cells
def test_block_clock_enters_at_the_port(tiny_block):
    _, deck, _, _ = tiny_block
    times, _ = crossings(deck, "clk")
    assert times[:4] == pytest.approx([cone.FIRST_RISE_NS, cone.FIRST_RISE_NS + 4.0,
                                       cone.FIRST_RISE_NS + 6.0, cone.FIRST_RISE_NS + 10.0])
    assert len(times) == 2 * cone.BLOCK_CYCLES


@needs_cells
def test_block_runs_the_two_vectors_after_a_complement(tiny_block):
    _, deck, _, second = tiny_block
    assert second.vector == 0
    # complement of 65, then 65 twice, then 0 twice: e[0] is 0, 1, 1, 0, 0
    times, points = crossings(deck, "e_0_")
    assert points[0][1] == 0
    assert times == pytest.approx([cone.FIRST_RISE_NS + 5.0, cone.FIRST_RISE_NS + 6.0 * 2 + 5.0])


def block_log(measures, late):
    """A log of the tiny block: clk on its one CLK net at 300 ps, the second input just as the pass
    has it, every other flop with D_N at 1.5 ns and D at late after its cycle's clk rise."""
    lines = []
    for name, (cycle, where, pin) in measures.items():
        if pin == "CLK":
            arrival = 0.3
        elif (cycle, where) == (4, "flop_s_1"):
            arrival = 1.45 if pin == "D" else 1.87
        else:
            arrival = 1.5 if pin == "D_N" else late
        lines.append(f"cone_{name} = {(cone.FIRST_RISE_NS + cycle * 6.0 + arrival) * 1e-9:.9e}")
    return "\n".join(lines) + "\n"


@needs_cells
@pytest.mark.parametrize("late, agree", [(1.9, True), (1.939, True), (1.861, True), (1.941, False), (1.859, False)])
def test_block_result_compares_both_named_inputs(tiny_block, late, agree):
    circuit, _, measures, second = tiny_block
    lines, result = cone.block_result(cone.CORNER, FIGURES, second, block_log(measures, late), 1.0, measures, circuit, CLOCK, TABLE)
    assert result is agree
    assert f"| 3 | 65 | 1 | 1 | flop_s_0 | {late * 1e3:.1f} | 1500.0 | D_N | {late * 1e3 - 1500.0:.1f} |" in lines
    assert "block_delta_ps = 420.0" in lines


@needs_cells
def test_block_measures_clk_at_every_clock_net(tiny_block):
    _, deck, measures, _ = tiny_block
    assert [where for _, where, pin in measures.values() if pin == "CLK"] == ["clknet_0_clk"]
    assert f"meas tran k0 when v(clknet_0_clk)=0.54 rise=1 td={cone.FIRST_RISE_NS + 12.0:.6f}n" in deck


@needs_cells
def test_block_clock_beside_the_report(tiny_block):
    circuit, _, measures, second = tiny_block
    lines, _ = cone.block_result(cone.CORNER, FIGURES, second, block_log(measures, 1.9), 1.0, measures, circuit, CLOCK, TABLE)
    # the report's rows run from 210 ps (convert_e_0) to 280 ps (flop_s_1)
    line = next(line for line in lines if line.startswith("clk rise"))
    assert "clock_arrival.csv: 210.0 to 280.0 ps; greatest difference 90.0 ps (convert_e_0)" in line


@needs_cells
def test_block_clock_pin_without_row_fails(tiny_block):
    circuit, _, measures, second = tiny_block
    clock = {name: row for name, row in CLOCK.items() if name != "core/inv_1"}
    with pytest.raises(cone.ConeError, match="no row for core/inv_1"):
        cone.block_result(cone.CORNER, FIGURES, second, block_log(measures, 1.9), 1.0, measures, circuit, clock, TABLE)


@needs_cells
def test_block_rail_that_rises_a_cycle_late_fails(tiny_block):
    circuit, _, measures, second = tiny_block
    with pytest.raises(cone.ConeError, match="did not rise in cycle 2"):
        cone.block_result(cone.CORNER, FIGURES, second, block_log(measures, 6.5), 1.0, measures, circuit, CLOCK, TABLE)


# inputs of both runs

def arguments(**changes):
    values = {"railtime": str(CASES / "tiny_railtime.json"), "netlist": str(CASES / "tiny.v"),
              "spef": str(CASES / "tiny.spef.txt"), "sdc": str(CASES / "tiny.sdc"),
              "extracted": str(EXTRACTED), "schematics": str(REPO / "cells")}
    return argparse.Namespace(**(values | changes))


@needs_cells
def test_block_inputs_are_read(kit):
    figures, instances, cells, spef = cone.read_block(arguments(), cone.CORNER, kit)
    assert figures.worst.instance == "flop_s_0"
    assert "FILLER_0_0" not in {instance.name for instance in instances}
    assert set(cells) == {"TEL_AND2", "TEL_INV", "SR2TEL_X1", "TEL_DFFR", "sg13g2_dllrq_1", "sg13g2_tiehi", "sg13g2_buf_8"}
    assert spef["core/and_0_y"] == pytest.approx(4.1)


@needs_cells
def test_clock_other_than_the_pass_ran_with_fails(tmp_path, kit):
    sdc = tmp_path / "sbox.sdc"
    sdc.write_text("create_clock -name clk -period 6.0 -waveform {0 3.0} [get_ports clk]\n")
    with pytest.raises(cone.ConeError, match="high for 3.0 ns, but the pass ran with 6.0 ns, high for 4.0 ns"):
        cone.read_block(arguments(sdc=str(sdc)), cone.CORNER, kit)


@needs_cells
def test_missing_routed_netlist_fails(tmp_path, kit):
    with pytest.raises(cone.ConeError, match="6_final.v is missing; run make block first"):
        cone.read_block(arguments(netlist=str(tmp_path / "6_final.v")), cone.CORNER, kit)


@needs_cells
def test_garbled_spef_fails(tmp_path, kit):
    spef = tmp_path / "tiny.spef"
    spef.write_text((CASES / "tiny.spef.txt").read_text().replace("*D_NET *9 0.0039", "*D_NET *9 0.00.39"))
    with pytest.raises(cone.ConeError, match="is not a number"):
        cone.read_block(arguments(spef=str(spef)), cone.CORNER, kit)


# a disagreement is a listed miss only by its own row

def test_agreeing_cone_passes_without_a_pending_list(tmp_path):
    assert cone.verdict(True, tmp_path / "none") == 0


def test_disagreeing_cone_fails_unless_listed(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("miss:delta_block   another row\nmiss:delta_cone_old  not this one\n")
    assert cone.verdict(False, pending) == 1
    assert cone.verdict(False, tmp_path / "none") == 1
    pending.write_text("miss:delta_block   another row\nmiss:delta_cone   the cone reads 27.8 ps more\n")
    assert cone.verdict(False, pending) == 0


@pytest.mark.parametrize("output, vector, bit", [("s[1]", 65, 1), ("s[0]", 65, 0), ("s[1]", 64 + 2, 0), ("s[3]", 3, 1)])
def test_stored_bit_is_the_bit_of_s1_on_q(output, vector, bit):
    table = [0] * 64
    table[0] = 0b0010
    flop = cone.Instance("flop", cone.FLOP, {"Q": output})
    # vector 65 is e 1, k 1 (index 0); 66 is e 2, k 1 (index 3); 3 is e 3, k 0 (index 3)
    table[3] = 0b1001
    assert cone.stored_bit(flop, table, vector) == bit


def test_flop_whose_q_is_no_bit_of_s_fails():
    with pytest.raises(cone.ConeError, match="flop.Q is on s_n\\[0\\], no bit of s"):
        cone.stored_bit(cone.Instance("flop", cone.FLOP, {"Q": "s_n[0]"}), [0] * 64, 0)
