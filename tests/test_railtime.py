from pathlib import Path

import pytest

from tel.railtime import block
from tel.railtime.block import BlockError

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
    assert len(totals) == 17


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
