import json
import types
from pathlib import Path

import numpy as np
import pytest

from tel.railtime import __main__ as cli
from tel.railtime import block, propagate
from tel.railtime import tables as rail_tables
from tel.railtime.block import BlockError
from tel.railtime.lookup import ArrayTables
from tel.railtime.propagate import PassError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/railtime"
NETLIST = CASES / "chain.v"
SPEF = CASES / "chain.spef.txt"
CLOCK_CSV = CASES / "chain_clock.csv"
SDC = CASES / "chain.sdc"
LIBERTY = CASES / "hand.lib"


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text, old
    target = tmp_path / (name or source.name)
    target.write_text(text.replace(old, new, 1))
    return target


# netlist

def test_netlist_reads_instances_escaped_names_and_bus_bits():
    netlist = block.read_netlist(NETLIST)
    assert netlist.module == "chain"
    assert netlist.ports["e"] == ("input", (5, 0))
    assert netlist.ports["clk"] == ("input", None)
    gate = netlist.instances["core/and_0"]
    assert gate.cell == "TEL_AND2"
    assert gate.pins == {"A": "e_pair[0]", "A_N": "e_pair_n[0]", "B": "k_pair[0]", "B_N": "k_pair_n[0]",
                         "CLK": "clknet_0", "Y": "core/and_0_y", "Y_N": "core/and_0_y_n"}
    assert netlist.instances["FILLER_0_0"].pins == {}
    assert [(instance.name, pin) for instance, pin in netlist.pins_on("core/and_0_y")] == [
        ("core/and_0", "Y"), ("core/inv_0", "A")]
    assert "e_held[5]" in netlist.nets and "s_pair[0]" in netlist.nets
    assert [instance.name for instance in netlist.of_cell("SR2TEL_X1")] == ["convert_e_0", "convert_k_0"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BlockError, match="no such netlist"):
        block.read_netlist(tmp_path / "none.v")


@pytest.mark.parametrize("old, new, message", [
    (".B_N(k_pair_n[0]),", ".B_N(k_pair_n[0]) ,,", "where"),
    (".Y(s_pair_n[0]),", ".Y(s_pair_m[0]),", "s_pair_m\\[0\\] is not declared"),
    (" wire clknet_0;", " assign clknet_0 = clk;", "assign is not part"),
    (".D(e_held[0]),\n    .CLK(clknet_0),\n    .Y(e_pair[0])", ".D(e_held[0]),\n    .D(clknet_0),\n    .Y(e_pair[0])",
     "pin D of convert_e_0 is connected twice"),
    ("endmodule", "", "ends inside a module"),
    (" sg13g2_tiehi tie_reset", " sg13g2_tiehi latch_k_0", "instance latch_k_0 appears twice"),
    (" wire reset_off;", " wire reset_off;\n wire reset_off;", "reset_off is declared twice"),
    ("s_n);", "s_n, t);", "ports t of module chain have no direction"),
    ("module chain", "module chain # ", "chain.v:1: cannot read '#"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        block.read_netlist(edited(tmp_path, NETLIST, old, new))


def test_netlist_with_two_modules_fails(tmp_path):
    path = tmp_path / "two.v"
    path.write_text(NETLIST.read_text() + "module other (a);\n input a;\nendmodule\n")
    with pytest.raises(BlockError, match="text after endmodule"):
        block.read_netlist(path)


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.v"
    path.write_text("// nothing\n")
    with pytest.raises(BlockError, match="no module"):
        block.read_netlist(path)


# spef

def test_spef_totals_in_femtofarads_through_the_name_map():
    totals = block.read_spef(SPEF)
    assert totals["e_pair[0]"] == pytest.approx(4.0)
    assert totals["core/and_0_y"] == pytest.approx(10.0)
    assert totals["e_held[0]"] == pytest.approx(1.0)
    assert len(totals) == 19


def test_spef_unit_is_read_not_assumed(tmp_path):
    totals = block.read_spef(edited(tmp_path, SPEF, "*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert totals["e_pair[0]"] == pytest.approx(0.004)
    totals = block.read_spef(edited(tmp_path, SPEF, "*C_UNIT 1 PF", "*C_UNIT 10 FF"))
    assert totals["e_pair[0]"] == pytest.approx(0.04)


def test_spef_escaped_names_are_unescaped(tmp_path):
    totals = block.read_spef(edited(tmp_path, SPEF, "*7 core/and_0_y\n", "*7 core\\/and_0_y\n"))
    assert totals["core/and_0_y"] == pytest.approx(10.0)


def test_missing_spef_fails(tmp_path):
    with pytest.raises(BlockError, match="no such SPEF"):
        block.read_spef(tmp_path / "none.spef")


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF\n", "", "before any \\*C_UNIT"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PICO", "capacitance unit"),
    ("*D_NET *4 0.006", "*D_NET *4 0.0o6", "not a number"),
    ("*D_NET *4 0.006", "*D_NET *4 nan", "total capacitance nan"),
    ("*D_NET *4 0.006", "*D_NET *44 0.006", "\\*44 is not in the name map"),
    ("*D_NET *4 0.006", "*D_NET *4", "cannot read"),
    ("*D_NET *9 0.001", "*D_NET *3 0.001", "e_pair\\[0\\] has a second"),
])
def test_garbled_spef_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        block.read_spef(edited(tmp_path, SPEF, old, new))


def test_spef_without_nets_fails(tmp_path):
    path = tmp_path / "header.spef"
    path.write_text(SPEF.read_text().split("*D_NET")[0])
    with pytest.raises(BlockError, match="no \\*D_NET"):
        block.read_spef(path)


# clock arrival

def test_clock_rows_of_one_corner():
    pins = block.read_clock(CLOCK_CSV, "slow_1p08V_125C")
    assert sorted(pins) == ["convert_e_0", "convert_k_0", "core/and_0", "core/inv_0", "flop_s_0"]
    assert pins["core/inv_0"] == block.ClockPin(0.230, 0.220, 0.060, 0.050, "TEL_INV")
    assert block.read_clock(CLOCK_CSV, "typ_1p20V_25C")["flop_s_0"].rise_ns == pytest.approx(0.140)


def test_missing_clock_file_fails(tmp_path):
    with pytest.raises(BlockError, match="no such clock arrival file"):
        block.read_clock(tmp_path / "none.csv", "typ_1p20V_25C")


@pytest.mark.parametrize("old, new, message", [
    ("corner,instance,cell,rise_ns", "corner,instance,cell,rise", "header"),
    ("core/and_0,TEL_AND2,0.120,0.110,0.040,0.030", "core/and_0,TEL_AND2,0.120,0.110,0.040", "6 fields"),
    ("core/and_0,TEL_AND2,0.120", "core/and_0,TEL_AND2,O.120", "rise_ns 'O.120' is not a number"),
    ("core/and_0,TEL_AND2,0.120", "core/and_0,TEL_AND2,nan", "rise_ns is nan"),
    ("core/and_0,TEL_AND2,0.120,0.110,0.040", "core/and_0,TEL_AND2,0.120,0.110,0", "rise_slew_ns 0 is not positive"),
    ("typ_1p20V_25C,core/inv_0", "typ_1p20V_25C,core/and_0", "a second row for core/and_0"),
    ("typ_1p20V_25C,core/inv_0", "nokit_typ,core/inv_0", "corner 'nokit_typ'"),
])
def test_garbled_clock_file_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        block.read_clock(edited(tmp_path, CLOCK_CSV, old, new), "typ_1p20V_25C")


def test_clock_file_without_the_corner_fails(tmp_path):
    path = tmp_path / "typ.csv"
    path.write_text("\n".join(line for line in CLOCK_CSV.read_text().splitlines() if not line.startswith("slow")))
    with pytest.raises(BlockError, match="no row for corner slow_1p08V_125C; it holds typ_1p20V_25C"):
        block.read_clock(path, "slow_1p08V_125C")


# sdc

def test_sdc_clock_with_a_continued_line():
    assert block.read_sdc_clock(SDC) == block.Clock(3.0, 1.25, "clk")


def test_sdc_clock_without_a_waveform_is_high_for_half_the_period(tmp_path):
    path = tmp_path / "plain.sdc"
    path.write_text("create_clock -name clk -period 4.5 [get_ports clk]\n")
    assert block.read_sdc_clock(path) == block.Clock(4.5, 2.25, "clk")


def test_block_sdc_is_read():
    clock = block.read_sdc_clock(ROOT / "block/sbox.sdc")
    assert 0 < clock.high_ns < clock.period_ns


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(BlockError, match="no such SDC"):
        block.read_sdc_clock(tmp_path / "none.sdc")


@pytest.mark.parametrize("old, new, message", [
    ("-period 3.0", "-period 3,0", "period '3,0' is not a number"),
    ("-period 3.0", "", "has no -period"),
    ("{0 1.25}", "{0.1 1.25}", "rises at 0.1 ns"),
    ("{0 1.25}", "{0 3.5}", "not within the period"),
    ("{0 1.25}", "{0 1.25 2 2.5}", "not one rise and one fall"),
    ("{0 1.25}", "{0 l.25}", "waveform edge 'l.25' is not a number"),
    ("[get_ports clk]", "[get_ports clk_other]", "0 create_clock commands on port clk"),
    ("create_clock", "set_units -time ps\ncreate_clock", "time unit ps"),
])
def test_garbled_sdc_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        block.read_sdc_clock(edited(tmp_path, SDC, old, new))


def test_sdc_with_two_clocks_on_the_port_fails(tmp_path):
    path = tmp_path / "two.sdc"
    path.write_text(SDC.read_text() + "create_clock -name other -period 2.0 [get_ports clk]\n")
    with pytest.raises(BlockError, match="2 create_clock commands"):
        block.read_sdc_clock(path)


# liberty

def test_liberty_pins_take_the_rising_capacitance():
    pins = block.read_liberty_pins(LIBERTY)
    assert pins["TEL_INV", "A"] == pytest.approx(0.001)
    assert pins["TEL_INV", "A_N"] == pytest.approx(0.002)
    assert pins["TEL_AND2", "B_N"] == pytest.approx(0.004)
    assert ("TEL_INV", "Y") not in pins


def test_liberty_setup_is_the_greatest_entry_wherever_it_lies():
    # the greatest entry is inside D's table and first in D_N's; the hold table is larger still
    setup = block.read_liberty_pins(LIBERTY).setup_ns
    assert setup == {"D": pytest.approx(0.25), "D_N": pytest.approx(0.31)}


def test_liberty_units_are_read(tmp_path):
    path = edited(tmp_path, LIBERTY, "capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);")
    path = edited(tmp_path, path, 'time_unit : "1ns";', 'time_unit : "1ps";')
    pins = block.read_liberty_pins(path)
    assert pins["TEL_AND2", "A"] == pytest.approx(3e-6)
    assert pins.setup_ns["D"] == pytest.approx(0.25e-3)


def test_project_liberty_is_read():
    for corner in block.CORNERS:
        pins = block.read_liberty_pins(ROOT / f"lib/tel_{corner}.lib")
        assert {("TEL_AND2", "A_N"), ("TEL_INV", "A"), ("TEL_DFFR", "D_N")} <= set(pins)
        assert 0 < pins.setup_ns["D"] < 1


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BlockError, match="no such Liberty"):
        block.read_liberty_pins(tmp_path / "none.lib")


@pytest.mark.parametrize("old, new, message", [
    ("capacitance : 0.003;", "capacitance : 0.0o3;", "not a number"),
    ("capacitance : 0.003;", "capacitance 0.003;", "neither an attribute nor a group"),
    ("capacitive_load_unit (1,pf);", "", "no capacitive_load_unit"),
    ('time_unit : "1ns";', 'time_unit : "1fortnight";', "time_unit"),
    ('"0.10, 0.11, 0.12"', '"0.10, 0.1x, 0.12"', "not a number"),
    ("timing_type : setup_falling;\n        rise_constraint", "timing_type : setup_rising;\n        rise_constraint",
     "TEL_DFFR pin D: no setup_falling"),
    ("capacitance : 0.003;", "capacitance : -0.003;", "not positive"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    with pytest.raises(BlockError, match=message):
        block.read_liberty_pins(edited(tmp_path, LIBERTY, old, new))


# the pass, on hand tables

DIRECT = CASES / "direct.v"
DIRECT_CLOCK = CASES / "direct_clock.csv"
TYP = "typ_1p20V_25C"


class HandTableError(Exception):
    pass


class HandTables:
    """Stand-in for the rail delay tables. Delay is a base per arc, 2 ps per fF of load and half the input
    slew; a two-input arc adds a share of the signed gap (clipped at 100 ps), so a gap of the wrong sign
    shows. Output slew is 10 ps, 1 ps per fF and a quarter of the input slew. Dyadic shares keep ties exact."""

    BASE = {
        "SR2TEL_X1.Y.asserted": 100, "SR2TEL_X1.Y.late": 400, "SR2TEL_X1.Y_N.asserted": 120, "SR2TEL_X1.Y_N.late": 450,
        "TEL_AND2.Y": 60, "TEL_AND2.Y_N": 40, "TEL_INV.Y": 50, "TEL_INV.Y_N": 70,
        "TEL_AND2.Y.clock": 20, "TEL_AND2.Y_N.clock": 20, "TEL_INV.Y.clock": 20, "TEL_INV.Y_N.clock": 20,
    }

    def __init__(self, offsets=None, gap_shares=None, corner=TYP):
        self.offsets = offsets or {}
        self.gap_shares = {"TEL_AND2.Y": 0.125, "TEL_AND2.Y_N": 0.0625, **(gap_shares or {})}
        self.corner = corner

    def _check(self, arc, gap, slew, load):
        if arc not in self.BASE:
            raise HandTableError(f"no arc {arc}")
        if (arc in self.gap_shares) != (gap is not None):
            raise HandTableError(f"arc {arc} looked up with gap {gap}")
        slew = np.asarray(slew, dtype=float)
        if np.any(slew < 5) or np.any(slew > 500) or not 0.5 <= load <= 100:
            raise HandTableError(f"arc {arc}: slew or load {load} outside the grid")
        return slew

    def delay(self, arc, gap_ps=None, slew_ps=None, load_ff=None):
        slew = self._check(arc, gap_ps, slew_ps, load_ff)
        value = self.BASE[arc] + self.offsets.get(arc, 0) + 2 * load_ff + 0.5 * slew
        if gap_ps is not None:
            value = value + self.gap_shares[arc] * np.clip(gap_ps, -100, 100)
        return value

    def slew(self, arc, gap_ps=None, slew_ps=None, load_ff=None):
        slew = self._check(arc, gap_ps, slew_ps, load_ff)
        return 10 + load_ff + 0.25 * slew

    def as_json(self):
        """The same tables in the form of tables.json; multilinear lookup gives them back exactly."""
        slews, loads, gaps = [5.0, 500.0], [0.5, 100.0], [-100.0, 0.0, 100.0]
        arcs = {}
        for arc in self.BASE:
            if arc in self.gap_shares:
                points = [[[(gap, slew, load) for load in loads] for slew in slews] for gap in gaps]
            else:
                points = [[(None, slew, load) for load in loads] for slew in slews]
            arcs[arc] = {**ARC_INPUTS.get(arc, {"inputs": ["CLK"], "trigger": "clock"}),
                         "delay_ps": nested(points, lambda point: float(self.delay(arc, *point))),
                         "slew_ps": nested(points, lambda point: float(self.slew(arc, *point)))}
        return {"generated": "tests/test_railtime.py, HandTables", "corner": self.corner,
                "slew_ps": slews, "load_ff": loads, "gap_ps": gaps, "arcs": arcs}


ARC_INPUTS = {
    "TEL_AND2.Y": {"inputs": ["A", "B"], "trigger": "later"},
    "TEL_AND2.Y_N": {"inputs": ["A_N", "B_N"], "trigger": "earlier"},
    "TEL_INV.Y": {"inputs": ["A_N"], "trigger": "single"},
    "TEL_INV.Y_N": {"inputs": ["A"], "trigger": "single"},
}


def nested(points, function):
    return [nested(item, function) if isinstance(item, list) else function(item) for item in points]


def chain_function(e, k):
    return {"s": e & k & 1}


def direct_function(e, k):
    return {"s": (e & 1) | (k & 1) << 1}


def make_block(netlist=NETLIST, spef=SPEF, clock=CLOCK_CSV, sdc=SDC, corner=TYP, high_ns=None):
    clock_of_sdc = block.read_sdc_clock(sdc)
    if high_ns is not None:
        clock_of_sdc = block.Clock(clock_of_sdc.period_ns, high_ns)
    return propagate.Block(block.read_netlist(netlist), block.read_spef(spef), block.read_clock(clock, corner),
                           block.read_liberty_pins(LIBERTY), clock_of_sdc)


def chain(tables=None, separation_pct=5.0, **keywords):
    return propagate.evaluate(make_block(**keywords), tables or HandTables(), TYP, chain_function, separation_pct)


def direct(tables=None, separation_pct=5.0, **keywords):
    keywords = {"netlist": DIRECT, "clock": DIRECT_CLOCK, **keywords}
    return propagate.evaluate(make_block(**keywords), tables or HandTables(), TYP, direct_function, separation_pct)


def row_of(result, instance):
    rows = [row for row in result.rows if row[1].instance == instance]
    assert len(rows) == 1
    return rows[0][0], rows[0][2]


def test_chain_rails_match_a_hand_calculation():
    # e = k = 1 (vector 65), CLK rises at 100, 110, 120 and 130 ps with 40 ps slew
    # loads (fF): e_pair 4 + 3, e_pair_n 6 + 1, k_pair 2 + 2, k_pair_n 3 + 4, and_0_y 10 + 1, and_0_y_n 8 + 2,
    # s_pair 1 + 2, s_pair_n 2 + 3
    # convert_e_0: Y 100 + 100 + 14 + 20 = 234 (slew 27), Y_N 100 + 450 + 14 + 20 = 584 (slew 27)
    # convert_k_0: Y 110 + 100 + 8 + 20 = 238 (slew 24), Y_N 110 + 450 + 14 + 20 = 594 (slew 27)
    # and_0 Y: later input B, gap 4: 238 + 60 + 22 + 12 + 0.5 = 332.5 (slew 10 + 11 + 6 = 27)
    # and_0 Y_N: earlier input A_N, gap 10: 584 + 40 + 20 + 13.5 + 0.625 = 658.125 (slew 26.75)
    # inv_0 Y (s_pair_n) from A_N: 658.125 + 50 + 10 + 13.375 = 731.5
    # inv_0 Y_N (s_pair) from A: 332.5 + 70 + 6 + 13.5 = 422
    result = chain()
    expected = {"e_pair[0]": (234, 27, True), "e_pair_n[0]": (584, 27, False), "k_pair[0]": (238, 24, True),
                "k_pair_n[0]": (594, 27, False), "core/and_0_y": (332.5, 27, True),
                "core/and_0_y_n": (658.125, 26.75, False), "s_pair_n[0]": (731.5, 21.6875, False),
                "s_pair[0]": (422, 19.75, True)}
    for net, (time, slew, asserted) in expected.items():
        rail = result.rails[net]
        assert (rail.time[65], rail.slew[65], bool(rail.asserted[65])) == pytest.approx((time, slew, asserted), abs=1e-9), net
    flop = result.details["dffr_inputs"][0]
    assert flop["instance"] == "flop_s_0"


def test_chain_figures_at_the_hand_values():
    result = chain()
    figures = result.figures
    # and_0 is least at e = 0, k = 1: Y 534 + 60 + 22 + 13.5 - 12.5 = 617, Y_N 254 + 40 + 20 + 13.5 + 6.25 = 333.75
    assert row_of(result, "core/and_0") == pytest.approx((283.25, 64))
    # convert_k_0 with k = 0: Y 110 + 400 + 8 + 20 = 538 less Y_N 110 + 120 + 14 + 20 = 264
    assert figures["least_internal_delta_ps"] == pytest.approx(274)
    assert figures["nominal_delta_ps"] == pytest.approx(274)
    assert figures["skew_ps"] == pytest.approx(40)
    assert figures["insertion_ps"] == pytest.approx(140)
    separation = 0.05 * 300
    margin = figures["least_dffr_delta_ps"] - separation - 40
    assert figures["dffr_separation_margin_ps"] == pytest.approx(margin)
    assert figures["dffr_separation_margin_pct"] == pytest.approx(margin / 3)
    assert figures["loss_ps"] == pytest.approx(274 - figures["least_dffr_delta_ps"])
    assert figures["loss_pct_of_allowed"] == pytest.approx(100 * figures["loss_ps"] / (274 - 40 - separation))
    assert figures["block_wrong_orders"] == 0 and figures["internal_wrong_orders"] == 0
    # the late rail at the flop's D_N with e = k = 1 (731.5) is its latest; CLK falls at 1250 + 130 there
    assert result.details["completion"]["late"]["slack_ps"] <= 1380 - 731.5


def test_worst_flop_input_paths_run_through_the_inputs_that_set_each_time():
    worst = chain().details["worst_dffr"]
    assert worst["instance"] == "flop_s_0"
    assert worst["asserted_path"][-1] == "core/inv_0" and worst["late_path"][-1] == "core/inv_0"
    assert worst["asserted_path"][0].startswith("convert_") and worst["late_path"][0].startswith("convert_")
    assert [step["instance"] for step in worst["asserted_path_deltas"]] == worst["asserted_path"]
    assert worst["asserted_path_deltas"][-1]["delta_ps"] == pytest.approx(worst["delta_ps"])


def test_later_and_earlier_input_in_both_orders(tmp_path):
    # convert_e_0 ahead of convert_k_0, then behind it; e = k = 1
    ahead = chain()
    assert ahead.rails["core/and_0_y"].time[65] == pytest.approx(332.5)
    assert propagate.path(ahead.rails, "s_pair[0]", 65) == ["convert_k_0", "core/and_0", "core/inv_0"]
    assert propagate.path(ahead.rails, "s_pair_n[0]", 65) == ["convert_e_0", "core/and_0", "core/inv_0"]

    swapped = tmp_path / "swapped.csv"
    text = CLOCK_CSV.read_text()
    text = text.replace("typ_1p20V_25C,convert_e_0,SR2TEL_X1,0.100", "typ_1p20V_25C,convert_e_0,SR2TEL_X1,0.110")
    text = text.replace("typ_1p20V_25C,convert_k_0,SR2TEL_X1,0.110", "typ_1p20V_25C,convert_k_0,SR2TEL_X1,0.100")
    swapped.write_text(text)
    behind = chain(clock=swapped)
    # Y: later input A at 244, gap 228 - 244: 244 + 60 + 22 + 13.5 - 2 = 337.5
    # Y_N: earlier input B_N at 584, gap 584 - 594: 584 + 40 + 20 + 13.5 - 0.625 = 656.875
    assert behind.rails["core/and_0_y"].time[65] == pytest.approx(337.5)
    assert behind.rails["core/and_0_y_n"].time[65] == pytest.approx(656.875)
    assert propagate.path(behind.rails, "s_pair[0]", 65) == ["convert_e_0", "core/and_0", "core/inv_0"]
    assert propagate.path(behind.rails, "s_pair_n[0]", 65) == ["convert_k_0", "core/and_0", "core/inv_0"]


def test_gap_sign_decides_the_least_delta_of_a_gate():
    # with the gap share of Y positive, e = 0, k = 1 (vector 64) is least; negative, e = 1, k = 0 (vector 1):
    # Y 538 + 94 - 12.5 = 619.5 less Y_N 264 + 40 + 20 + 13.5 - 6.25 = 331.25
    assert row_of(chain(), "core/and_0") == pytest.approx((283.25, 64))
    assert row_of(chain(HandTables(gap_shares={"TEL_AND2.Y": -0.125})), "core/and_0") == pytest.approx((288.25, 1))


def test_output_waits_for_its_own_clock():
    # the CLK arc of inv_0's Y_N made slow: 130 + 520 + 6 + 20 = 676, with the CLK arc's slew
    result = chain(HandTables(offsets={"TEL_INV.Y_N.clock": 500}))
    rail = result.rails["s_pair[0]"]
    assert rail.time[65] == pytest.approx(676)
    assert rail.slew[65] == pytest.approx(10 + 3 + 10)
    assert propagate.path(result.rails, "s_pair[0]", 65) == ["core/inv_0"]


def test_worst_flop_and_late_spread_in_both_orders(tmp_path):
    # flop_s_0 on e: with e = 0 D at 100 + 400 + 14 + 20 = 534, D_N at 100 + 120 + 22 + 20 = 262, delta 272;
    # flop_s_1 on k: 528 less 252, 276. The late rails spread by 592 - 534 = 58 and 582 - 528 = 54 ps
    result = direct()
    assert result.figures["least_dffr_delta_ps"] == pytest.approx(272)
    assert result.details["worst_dffr"]["instance"] == "flop_s_0"
    assert result.details["worst_dffr"]["vector"] == 0
    assert result.figures["late_spread_ps"] == pytest.approx(58)
    assert result.details["late_spread"]["instance"] == "flop_s_0"
    # a larger k_pair_n: D_N 100 + 120 + 20 + 20 = 260, delta 268, and 590 - 528 = 62 of spread
    heavier = edited(tmp_path, SPEF, "*D_NET *6 0.003", "*D_NET *6 0.007")
    result = direct(spef=heavier)
    assert result.figures["least_dffr_delta_ps"] == pytest.approx(268)
    assert result.details["worst_dffr"]["instance"] == "flop_s_1"
    assert result.figures["late_spread_ps"] == pytest.approx(62)
    assert result.details["late_spread"]["instance"] == "flop_s_1"
    assert [row["instance"] for row in result.details["dffr_inputs"]] == ["flop_s_0", "flop_s_1"]


def test_inputs_of_the_nominal_and_internal_figures():
    result = direct()
    # inv_0 with e = 0: Y 262 + 50 + 8 + 15.5 = 335.5, Y_N 534 + 70 + 10 + 13.5 = 627.5
    assert result.figures["least_internal_delta_ps"] == pytest.approx(292)
    assert result.figures["nominal_delta_ps"] == pytest.approx(272)
    assert result.figures["skew_ps"] == 0


@pytest.mark.parametrize("offset, wrong", [(310.5, 1024), (309.5, 1024), (308.5, 0)])
def test_wrong_order_at_a_flop_by_one_ps_a_tie_and_one_ps_right(offset, wrong):
    # the flop's asserted D (422 ps with e = k = 1) is made late by offset against D_N at 731.5
    result = chain(HandTables(offsets={"TEL_INV.Y_N": offset}))
    assert result.figures["block_wrong_orders"] == wrong
    assert result.figures["least_dffr_delta_ps"] == pytest.approx(309.5 - offset)
    assert result.figures["internal_wrong_orders"] == 0


@pytest.mark.parametrize("offset, wrong", [(284.25, 1024), (283.25, 1024), (282.25, 0)])
def test_wrong_order_inside_by_one_ps_a_tie_and_one_ps_right(offset, wrong):
    # and_0's least delta of 283.25 (e0 = 0, k0 = 1, where Y_N is asserted) shrinks by offset
    result = chain(HandTables(offsets={"TEL_AND2.Y_N": offset}))
    assert result.figures["internal_wrong_orders"] == wrong
    assert row_of(result, "core/and_0") == pytest.approx((283.25 - offset, 64))
    assert result.figures["block_wrong_orders"] == 0


@pytest.mark.parametrize("step", [-0.25, 0.25])
def test_separation_margin_just_either_side_of_zero(step):
    # the flop's delta with e = k = 1 cut to 209.5, and the stated separation set so that the margin is step
    tables = HandTables(offsets={"TEL_INV.Y_N": 100})
    assert chain(tables).figures["least_dffr_delta_ps"] == pytest.approx(209.5)
    percent = 100 * (209.5 - 40 - step) / 300
    figures = chain(tables, separation_pct=percent).figures
    assert figures["dffr_separation_margin_ps"] == pytest.approx(step)
    assert figures["dffr_separation_margin_pct"] == pytest.approx(100 * step / 300)
    assert figures["loss_pct_of_allowed"] == pytest.approx(100 * (274 - 209.5) / (274 - 40 - (209.5 - 40 - step)))


@pytest.mark.parametrize("step", [-0.25, 0.25])
def test_completion_late_slack_just_either_side_of_zero(step):
    # the latest late rail is s_pair with e = 1, k = 0: and_0 Y at 538 + 94 + 12.5 = 644.5, then
    # 644.5 + 70 + 6 + 13.5 = 734; inv_0's CLK falls at 120 ps after the high time, before the flop's at 130
    result = chain(high_ns=(734 - 120 + step) / 1e3)
    assert result.figures["completion_late_slack_ps"] == pytest.approx(step)
    assert result.details["completion"]["late"]["instance"] == "core/inv_0"
    assert result.details["completion"]["late"]["vector"] == 1


@pytest.mark.parametrize("step", [-0.25, 0.25])
def test_completion_setup_slack_just_either_side_of_zero(step):
    # D_N asserted at 333.75 + 50 + 10 + 13.375 = 407.125 (e = 0, k = 1) with its setup of 310 ps binds before
    # D at 422 with 250 ps; the flop's CLK falls 130 ps after the high time
    result = chain(high_ns=(407.125 + 310 - 130 + step) / 1e3)
    assert result.figures["completion_setup_slack_ps"] == pytest.approx(step)
    assert result.details["completion"]["setup"]["vector"] == 64


def test_completion_setup_takes_each_pin_its_own_setup():
    # D_N asserted needs 310 ps, D 250 ps: in direct both flops see D_N asserted at 262 and 252 ps, D at 234 and 228
    result = direct(high_ns=1.0)
    # flop_s_0 with e = 0: 1000 + 90 - 310 - 262 = 518; with e = 1: 1090 - 250 - 234 = 606
    assert result.figures["completion_setup_slack_ps"] == pytest.approx(518)
    assert result.details["completion"]["setup"]["instance"] == "flop_s_0"


def test_nominal_delta_without_room_for_loss_fails():
    with pytest.raises(PassError, match="leaves nothing for loss"):
        chain(separation_pct=100 * (274 - 40) / 300)


def test_rail_without_spef_entry_fails(tmp_path):
    spef = edited(tmp_path, SPEF, "*D_NET *8 0.008\n*END\n", "")
    with pytest.raises(BlockError, match="rail core/and_0_y_n has no \\*D_NET"):
        make_block(spef=spef)


def test_tel_cell_without_clock_arrival_fails(tmp_path):
    path = edited(tmp_path, CLOCK_CSV, "typ_1p20V_25C,core/inv_0,TEL_INV,0.130,0.120,0.040,0.030\n", "")
    with pytest.raises(BlockError, match="no CLK arrival for 1 TEL cells, first core/inv_0"):
        make_block(clock=path)


def test_clock_arrival_for_a_cell_not_in_the_netlist_fails(tmp_path):
    path = tmp_path / "extra.csv"
    path.write_text(CLOCK_CSV.read_text() + "typ_1p20V_25C,core/and_9,TEL_AND2,0.1,0.1,0.04,0.03\n")
    with pytest.raises(BlockError, match="no TEL cell of the netlist, first core/and_9"):
        make_block(clock=path)


def test_rail_pin_without_liberty_capacitance_fails(tmp_path):
    netlist = edited(tmp_path, NETLIST, "TEL_INV \\core/inv_0 ", "TEL_INV2 \\core/inv_0 ")
    with pytest.raises(BlockError):
        make_block(netlist=netlist)


def test_pair_with_both_rails_asserted_fails(tmp_path):
    netlist = edited(tmp_path, NETLIST, ".A_N(\\core/and_0_y_n ),\n    .CLK", ".A_N(\\core/and_0_y ),\n    .CLK")
    # inv_0 reads and_0's true rail on both inputs
    with pytest.raises(PassError, match="core/inv_0 \\(s_pair_n\\[0\\], s_pair\\[0\\]\\): both rails asserted in 1024 "
                                        "vectors and neither in 3072, first 0"):
        chain(netlist=netlist)


def test_flop_storing_the_wrong_function_fails():
    block_ = make_block()
    with pytest.raises(PassError, match="flop_s_0 would store s\\[0\\] = 0 in 2048 vectors, first 1 \\(e 1, k 0\\), where the function gives 1"):
        propagate.evaluate(block_, HandTables(), TYP, lambda e, k: {"s": e & ~k & 1}, 5.0)


class NarrowTables(HandTables):
    def _check(self, arc, gap, slew, load):
        if load > 10:
            raise HandTableError(f"arc {arc}: load {load} outside the grid")
        return super()._check(arc, gap, slew, load)


def test_load_outside_the_tables_is_not_swallowed():
    with pytest.raises(HandTableError, match="load 11.0 outside the grid"):
        chain(NarrowTables())


def test_s1_table_of_the_standard():
    table = propagate.s1_table(ROOT / "block/des_s1.txt")
    # the standard's example: 011011 gives row 1, column 13, and 5
    assert table[0b011011] == 5
    assert sorted(table[:32:2]) == list(range(16))


def test_garbled_s1_table_fails(tmp_path):
    path = edited(tmp_path, ROOT / "block/des_s1.txt", "14  4 13", "14  4 14")
    with pytest.raises(BlockError, match="permutation"):
        propagate.s1_table(path)


def test_separation_row_is_read_from_the_config(tmp_path):
    assert propagate.stated_separation_pct(ROOT / "signoff/tel.toml") > 0
    config = tmp_path / "tel.toml"
    config.write_text('[[spec]]\nname = "dffr_separation"\nfigure = "x.y"\nmax = 7\nunit = "%"\n')
    assert propagate.stated_separation_pct(config) == 7
    config.write_text('[[spec]]\nname = "dffr_separation"\nfigure = "x.y"\nmin = 7\nunit = "%"\n')
    with pytest.raises(BlockError, match="not a max in %"):
        propagate.stated_separation_pct(config)
    config.write_text('[[spec]]\nname = "other"\n')
    with pytest.raises(BlockError, match="0 \\[\\[spec\\]\\] rows"):
        propagate.stated_separation_pct(config)


# the post script and the report

SLOW = "slow_1p08V_125C"


def fake_tables_module():
    """Stand-in for tel.railtime.tables: read_run gives the hand tables of the folder's corner."""

    def read_run(folder):
        tables = HandTables(corner=Path(folder).name)
        tables.dump = lambda path: Path(path).write_text(json.dumps(tables.as_json()) + "\n")
        return tables

    def load(path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise HandTableError(f"{path}: {error}") from None
        if not isinstance(data, dict) or "corner" not in data:
            raise HandTableError(f"{path}: no corner")
        return HandTables(corner=data["corner"])

    def figures(tables):
        return {"gap_end_step_ps": 0.25}

    return types.SimpleNamespace(read_run=read_run, load=load, figures=figures, TableError=HandTableError)


@pytest.fixture
def bench_cli(monkeypatch, tmp_path):
    monkeypatch.setattr(cli, "table_module", fake_tables_module)
    # the chain computes e[0] and k[0], not S1
    monkeypatch.setattr(propagate, "s1_function", lambda path: chain_function)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)

    def run(corner=TYP, **overrides):
        folder = tmp_path / "runs" / corner
        folder.mkdir(parents=True, exist_ok=True)
        options = {"netlist": NETLIST, "spef": SPEF, "clock": CLOCK_CSV, "sdc": SDC, "liberty": LIBERTY,
                   "config": ROOT / "signoff/tel.toml", **overrides}
        argv = ["--bench", "--dir", str(folder), "--corner", corner]
        for name, value in options.items():
            if value is not None:
                argv += [f"--{name}", str(value)]
        return cli.main(argv), folder

    return run


def test_bench_prints_every_figure_and_writes_its_files(bench_cli, capsys):
    status, folder = bench_cli()
    out = capsys.readouterr()
    assert status == 0, out.err
    names = [line.split(" = ")[0] for line in out.out.splitlines()]
    assert names == [*cli.FIGURES, "gap_end_step_ps"]
    for line in out.out.splitlines():
        float(line.split(" = ")[1])
    assert "block_wrong_orders = 0" in out.out.splitlines()
    record = json.loads((folder / "railtime.json").read_text())
    assert record["corner"] == TYP
    assert record["clock"] == {"period_ns": 3.0, "high_ns": 1.25}
    assert record["worst_dffr"]["instance"] == "flop_s_0"
    assert {"vector", "e", "k", "delta_ps", "asserted_ps", "late_ps", "asserted_path", "late_path"} <= set(record["worst_dffr"])
    assert record["figures"]["least_internal_delta_ps"] == pytest.approx(274)
    assert len(record["internal_least"]) == 3
    pairs = (folder / "railtime_pairs.csv").read_text().splitlines()
    assert pairs[0].startswith("# Generated by python3 -m tel.railtime --bench")
    assert len(pairs) == 2 + 4
    assert (folder / "tables.json").is_file()


def test_bench_reads_the_run_folder_and_corner_from_signoff(bench_cli, monkeypatch, tmp_path, capsys):
    folder = tmp_path / "runs" / TYP
    folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", TYP)
    argv = ["--bench", "--netlist", str(NETLIST), "--spef", str(SPEF), "--clock", str(CLOCK_CSV), "--sdc", str(SDC),
            "--liberty", str(LIBERTY)]
    assert cli.main(argv) == 0, capsys.readouterr().err
    assert (folder / "railtime.json").is_file()


@pytest.mark.parametrize("option", ["netlist", "spef", "clock", "sdc", "liberty", "config", "tables"])
def test_bench_with_a_missing_input_fails_and_prints_no_figure(bench_cli, tmp_path, capsys, option):
    status, folder = bench_cli(**{option: tmp_path / "none"})
    out = capsys.readouterr()
    assert status == 1
    assert out.out == ""
    assert out.err.startswith("railtime: ") and "none" in out.err
    assert not (folder / "railtime.json").exists()


GARBLED = {
    "netlist": (NETLIST, ".CLK(clknet_0),\n    .Y(\\core/and_0_y ),", ".CLK(clknet_0),,\n    .Y(\\core/and_0_y ),"),
    "spef": (SPEF, "*D_NET *7 0.010", "*D_NET *7 O.010"),
    "clock": (CLOCK_CSV, "typ_1p20V_25C,core/inv_0,TEL_INV,0.130", "typ_1p20V_25C,core/inv_0,TEL_INV,0.13O"),
    "sdc": (SDC, "-period 3.0", "-period three"),
    "liberty": (LIBERTY, "capacitance : 0.003;", "capacitance : 0.0.03;"),
    "config": (ROOT / "signoff/tel.toml", "[[spec]]", "[[spec]"),
}


@pytest.mark.parametrize("option", sorted(GARBLED) + ["tables"])
def test_bench_with_a_garbled_input_fails_and_prints_no_figure(bench_cli, tmp_path, capsys, option):
    if option == "tables":
        path = tmp_path / "tables.json"
        path.write_text('{"corner": ')
    else:
        source, old, new = GARBLED[option]
        path = edited(tmp_path, source, old, new)
    status, folder = bench_cli(**{option: path})
    out = capsys.readouterr()
    assert status == 1
    assert out.out == ""
    assert out.err.startswith("railtime: ")
    assert not (folder / "railtime.json").exists()


def test_bench_with_a_missing_s1_table_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cli, "table_module", fake_tables_module)
    folder = tmp_path / TYP
    folder.mkdir()
    argv = ["--bench", "--dir", str(folder), "--corner", TYP, "--netlist", str(NETLIST), "--spef", str(SPEF),
            "--clock", str(CLOCK_CSV), "--sdc", str(SDC), "--liberty", str(LIBERTY), "--s1", str(tmp_path / "none")]
    assert cli.main(argv) == 1
    out = capsys.readouterr()
    assert out.out == "" and "cannot read the S1 table" in out.err


def test_bench_on_the_chain_with_s1_fails_on_the_function(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(cli, "table_module", fake_tables_module)
    folder = tmp_path / TYP
    folder.mkdir()
    argv = ["--bench", "--dir", str(folder), "--corner", TYP, "--netlist", str(NETLIST), "--spef", str(SPEF),
            "--clock", str(CLOCK_CSV), "--sdc", str(SDC), "--liberty", str(LIBERTY)]
    assert cli.main(argv) == 1
    out = capsys.readouterr()
    assert out.out == "" and "flop_s_0 would store s[0]" in out.err


def test_bench_without_signoff_folder_or_corner_fails(bench_cli, monkeypatch, capsys):
    assert cli.main(["--bench", "--corner", TYP]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert cli.main(["--bench", "--dir", "."]) == 1
    assert "no corner" in capsys.readouterr().err


def test_bench_with_tables_of_another_corner_fails(bench_cli, tmp_path, capsys):
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(HandTables(corner=SLOW).as_json()))
    status, _ = bench_cli(tables=path)
    assert status == 1
    assert "tables are for slow_1p08V_125C" in capsys.readouterr().err


def test_report_names_the_runs_and_gives_both_corners(bench_cli, tmp_path, capsys):
    for corner in block.CORNERS:
        assert bench_cli(corner)[0] == 0
    out = tmp_path / "delta.md"
    assert cli.main(["report", "--runs", str(tmp_path / "runs"), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("<!-- Generated by python3 -m tel.railtime report")
    record = json.loads((tmp_path / "runs" / SLOW / "railtime.json").read_text())
    assert record["run"]["commit"] in text and record["run"]["date"] in text
    assert f"| {TYP} | {SLOW} |" in text
    for name in cli.FIGURES:
        assert f"| {name} |" in text
    assert "flop_s_0 with D asserted" in text or "flop_s_0 with D_N asserted" in text
    assert "| late |" in text and "| setup |" in text


def test_report_without_one_corner_fails(bench_cli, tmp_path, capsys):
    assert bench_cli(TYP)[0] == 0
    assert cli.main(["report", "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "delta.md")]) == 1
    assert "slow_1p08V_125C/railtime.json: no such file" in capsys.readouterr().err
    assert not (tmp_path / "delta.md").exists()


def test_report_of_a_garbled_result_fails(bench_cli, tmp_path, capsys):
    for corner in block.CORNERS:
        assert bench_cli(corner)[0] == 0
    path = tmp_path / "runs" / SLOW / "railtime.json"
    record = json.loads(path.read_text())
    del record["figures"]["loss_ps"]
    path.write_text(json.dumps(record))
    assert cli.main(["report", "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "delta.md")]) == 1
    assert "no figures.loss_ps" in capsys.readouterr().err
    path.write_text("{")
    assert cli.main(["report", "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "delta.md")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_least_internal_pair_in_both_orders(tmp_path):
    # convert_k_0 with k = 0: 538 - 264 = 274 against convert_e_0's 534 - 254 = 280
    result = chain()
    assert [row["instance"] for row in result.details["internal_least"]] == ["convert_k_0", "convert_e_0", "core/and_0"]
    assert result.details["internal_least"][0]["least_delta_ps"] == pytest.approx(274)
    # e_pair_n at 10 + 1 fF: convert_e_0's Y_N 100 + 120 + 22 + 20 = 262, delta 534 - 262 = 272
    heavier = edited(tmp_path, SPEF, "*D_NET *4 0.006", "*D_NET *4 0.010")
    result = chain(spef=heavier)
    assert result.details["internal_least"][0]["instance"] == "convert_e_0"
    assert result.figures["least_internal_delta_ps"] == pytest.approx(272)


def test_completion_late_slack_at_the_flop_when_its_clock_falls_first(tmp_path):
    # the flop's CLK falls at 100 ps after the high time, before inv_0's at 120, on the same rails (latest 734)
    clock = edited(tmp_path, CLOCK_CSV, "typ_1p20V_25C,flop_s_0,TEL_DFFR,0.140,0.130", "typ_1p20V_25C,flop_s_0,TEL_DFFR,0.140,0.100")
    result = chain(clock=clock, high_ns=1.0)
    assert result.details["completion"]["late"]["instance"] == "flop_s_0"
    assert result.figures["completion_late_slack_ps"] == pytest.approx(1100 - 734)


def test_completion_setup_slack_on_d_when_its_setup_is_the_greater(tmp_path):
    # D's setup raised to 400 ps: D at 422 + 400 binds before D_N at 407.125 + 310
    liberty = edited(tmp_path, LIBERTY, '"0.13, 0.25, 0.14"', '"0.13, 0.40, 0.14"')
    clock_of_sdc = block.Clock(3.0, 1.0)
    netlist_block = propagate.Block(block.read_netlist(NETLIST), block.read_spef(SPEF), block.read_clock(CLOCK_CSV, TYP),
                                    block.read_liberty_pins(liberty), clock_of_sdc)
    result = propagate.evaluate(netlist_block, HandTables(), TYP, chain_function, 5.0)
    assert result.figures["completion_setup_slack_ps"] == pytest.approx(1130 - 400 - 422)
    assert result.details["completion"]["setup"]["vector"] == 65


# lookup over arrays


def small_tables():
    # Y: gap -10, 0, 10 by slew 10, 20 by load 1, 3; INV.Y: slew by load
    return {"generated": "by hand", "corner": TYP, "slew_ps": [10, 20], "load_ff": [1, 3], "gap_ps": [-10, 0, 10],
            "arcs": {"TEL_AND2.Y": {"inputs": ["A", "B"], "trigger": "later",
                                    "delay_ps": [[[100, 110], [120, 150]], [[200, 210], [220, 250]], [[130, 140], [150, 180]]],
                                    "slew_ps": [[[30, 31], [32, 33]], [[40, 41], [42, 43]], [[50, 51], [52, 53]]]},
                     "TEL_INV.Y": {"inputs": ["A_N"], "trigger": "single",
                                   "delay_ps": [[50, 70], [60, 100]], "slew_ps": [[20, 22], [24, 26]]}}}


def test_array_lookup_against_hand_values():
    tables = ArrayTables(small_tables())
    # grid points, then the middle of slew and load at gap 0: (200 + 210 + 220 + 250) / 4
    assert tables.delay("TEL_AND2.Y", np.array([-10.0, 0.0]), np.array([10.0, 20.0]), 3.0).tolist() == [110, 250]
    assert tables.delay("TEL_AND2.Y", np.array([0.0]), np.array([15.0]), 2.0)[0] == pytest.approx(220)
    # a quarter of the way from gap 0 to 10 at slew 10, load 1: 200 - 0.25 * 70
    assert tables.delay("TEL_AND2.Y", np.array([2.5]), np.array([10.0]), 1.0)[0] == pytest.approx(182.5)
    # and to -10 the other way: 200 - 0.25 * 100
    assert tables.delay("TEL_AND2.Y", np.array([-2.5]), np.array([10.0]), 1.0)[0] == pytest.approx(175)
    # a gap past either end takes the end
    assert tables.delay("TEL_AND2.Y", np.array([-50.0, 50.0]), np.array([10.0, 10.0]), 1.0).tolist() == [100, 130]
    assert tables.slew("TEL_AND2.Y", np.array([5.0]), np.array([20.0]), 3.0)[0] == pytest.approx(48)
    assert tables.delay("TEL_INV.Y", None, np.array([12.5]), 3.0)[0] == pytest.approx(70 + 0.25 * 30)


@pytest.mark.parametrize("slew, load, message", [
    (9.99, 2.0, "slew 9.99 ps lies outside the grid's 10 to 20 ps"),
    (20.01, 2.0, "slew 20.01 ps lies outside"),
    (15.0, 0.99, "load 0.99 fF lies outside the grid's 1 to 3 fF"),
    (15.0, 3.01, "load 3.01 fF lies outside"),
    (float("nan"), 2.0, "slew nan ps lies outside"),
])
def test_array_lookup_just_past_the_grid_fails(slew, load, message):
    tables = ArrayTables(small_tables())
    with pytest.raises(PassError, match=message):
        tables.delay("TEL_INV.Y", None, np.array([15.0, slew]), load)


def test_array_lookup_refuses_a_wrong_call_or_table():
    tables = ArrayTables(small_tables())
    with pytest.raises(PassError, match="no arc TEL_AND2.Y_N"):
        tables.delay("TEL_AND2.Y_N", np.array([0.0]), np.array([15.0]), 2.0)
    with pytest.raises(PassError, match="exactly for a two-input arc"):
        tables.delay("TEL_INV.Y", np.array([0.0]), np.array([15.0]), 2.0)
    with pytest.raises(PassError, match="exactly for a two-input arc"):
        tables.delay("TEL_AND2.Y", None, np.array([15.0]), 2.0)
    data = small_tables()
    data["arcs"]["TEL_INV.Y"]["delay_ps"][1] = [60]
    with pytest.raises(PassError, match="TEL_INV.Y delay_ps is not a table of numbers"):
        ArrayTables(data)
    data = small_tables()
    data["arcs"]["TEL_INV.Y"]["slew_ps"][1][0] = float("nan")
    with pytest.raises(PassError, match="TEL_INV.Y slew_ps is not a finite table"):
        ArrayTables(data)
    data = small_tables()
    data["load_ff"] = [3, 1]
    with pytest.raises(PassError, match="load_ff is not an ascending list"):
        ArrayTables(data)


def test_array_lookup_gives_the_hand_tables_back():
    hand = HandTables()
    tables = ArrayTables(hand.as_json())
    generator = np.random.default_rng(1)
    slews = generator.uniform(5, 500, 200)
    gaps = generator.uniform(-300, 300, 200)
    for arc in hand.BASE:
        gap = gaps if arc in hand.gap_shares else None
        for load in (0.5, 7.25, 100.0):
            assert tables.delay(arc, gap, slews, load) == pytest.approx(hand.delay(arc, gap, slews, load), abs=1e-9)
            assert tables.slew(arc, gap, slews, load) == pytest.approx(hand.slew(arc, gap, slews, load), abs=1e-9)


def test_missing_or_garbled_table_file_fails(tmp_path):
    with pytest.raises(PassError, match="cannot read the tables"):
        ArrayTables.read(tmp_path / "none.json")
    path = tmp_path / "tables.json"
    path.write_text('{"arcs": ')
    with pytest.raises(PassError, match="cannot read the tables"):
        ArrayTables.read(path)


# with the tables module itself

ARC_SHAPES = {**ARC_INPUTS, **{name: {"inputs": ["CLK"], "trigger": "clock"} for name in HandTables.BASE if name not in ARC_INPUTS}}


def test_array_lookup_agrees_with_the_tables_module(tmp_path):
    # random tables, so a wrong bracket or weight shows; gaps past both ends and points on the grid
    generator = np.random.default_rng(7)
    grids = {"slew_ps": [15.0, 60.0, 200.0], "load_ff": [1.0, 5.0, 30.0], "gap_ps": [-300.0, -50.0, 0.0, 40.0, 300.0]}
    arcs = {}
    for name, shape in ARC_SHAPES.items():
        size = (5, 3, 3) if len(shape["inputs"]) == 2 else (3, 3)
        arcs[name] = {**shape, "delay_ps": generator.uniform(100, 400, size).tolist(),
                      "slew_ps": generator.uniform(20, 200, size).tolist()}
    path = tmp_path / "tables.json"
    path.write_text(json.dumps({"generated": "random, fixed seed", "corner": TYP, **grids, "arcs": arcs}))
    checked = rail_tables.load(path)
    arrays = ArrayTables.read(path)
    slews = np.concatenate([generator.uniform(15, 200, 300), [15.0, 60.0, 200.0]])
    gaps = np.concatenate([generator.uniform(-500, 500, 300), [-300.0, 0.0, 300.0]])
    for name, shape in ARC_SHAPES.items():
        gap = gaps if len(shape["inputs"]) == 2 else None
        for load in (1.0, 3.7, 30.0):
            for kind in ("delay", "slew"):
                expected = [getattr(checked, kind)(name, None if gap is None else float(gap[index]), float(slews[index]), load)
                            for index in range(slews.size)]
                assert getattr(arrays, kind)(name, gap, slews, load) == pytest.approx(expected, abs=1e-9), (name, kind, load)


@pytest.fixture
def real_tables_cli(monkeypatch, tmp_path):
    monkeypatch.setattr(propagate, "s1_function", lambda path: chain_function)
    folder = tmp_path / TYP
    folder.mkdir()

    def run(tables):
        return cli.main(["--bench", "--dir", str(folder), "--corner", TYP, "--tables", str(tables),
                         "--netlist", str(NETLIST), "--spef", str(SPEF), "--clock", str(CLOCK_CSV), "--sdc", str(SDC),
                         "--liberty", str(LIBERTY)]), folder

    return run


def test_bench_with_the_tables_module_and_hand_tables(real_tables_cli, tmp_path, capsys):
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(HandTables().as_json()))
    status, folder = real_tables_cli(path)
    out = capsys.readouterr()
    assert status == 0, out.err
    assert "least_internal_delta_ps = 274" in out.out.splitlines()
    assert json.loads((folder / "railtime.json").read_text())["worst_dffr"]["instance"] == "flop_s_0"


@pytest.mark.parametrize("damage", ["missing", "garbled", "no arc", "nan"])
def test_bench_with_a_bad_table_file_of_the_tables_module_fails(real_tables_cli, tmp_path, capsys, damage):
    path = tmp_path / "tables.json"
    data = HandTables().as_json()
    if damage == "no arc":
        del data["arcs"]["TEL_INV.Y_N"]
    if damage == "nan":
        data["arcs"]["TEL_AND2.Y"]["delay_ps"][1][0][0] = float("nan")
    if damage != "missing":
        text = json.dumps(data)
        path.write_text(text[:-40] if damage == "garbled" else text)
    status, folder = real_tables_cli(path)
    out = capsys.readouterr()
    assert status == 1
    assert out.out == "" and out.err.startswith("railtime: ")
    assert not (folder / "railtime.json").exists()
