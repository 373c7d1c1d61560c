import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tel import build, rules, views
from tel.cells import tel_and2

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SITES = 12


@pytest.fixture(scope="module")
def table():
    return rules.load(), rules.template()


@pytest.fixture(scope="module")
def drawn(table):
    return tel_and2.draw_cell(*table)


def test_gds_is_identical_on_a_second_run(tmp_path):
    build.build("TEL_AND2", tmp_path / "first")
    build.build("TEL_AND2", tmp_path / "second")
    first = (tmp_path / "first" / "TEL_AND2.gds").read_bytes()
    second = (tmp_path / "second" / "TEL_AND2.gds").read_bytes()
    assert first == second


def test_every_signal_pin_reaches_a_track(drawn, table):
    canvas, _ = drawn
    assert views.pin_access(canvas, tel_and2.CELL.signals, table[1], table[0]) == []


@pytest.mark.parametrize("pin", ["A", "B", "A_N", "B_N"])
def test_input_strip_one_grid_step_narrower_fails(drawn, table, pin):
    canvas, _ = drawn
    rule, template = table
    (strip,) = canvas.boxes("Metal1_pin", pin)
    x0, y0, x1, y1 = strip
    track = round((x0 + x1) / 2 / template["m2_track_pitch"]) * template["m2_track_pitch"]
    if x1 - track < track - x0:
        x1 -= rule.grid
    else:
        x0 += rule.grid
    probe = type(canvas)(rule, template, "probe")
    probe.rect("Metal1", x0, y0, x1, y1, pin)
    assert views.pin_access(probe, [pin], template, rule) != []


def test_width_is_within_the_area_budget(drawn, table):
    _, width = drawn
    template = table[1]
    sites = round(width / template["site_width"])
    assert sites * template["site_width"] == pytest.approx(width)
    assert sites <= SITES


def test_clk_gate_is_one_line_through_both_rows(drawn, table):
    canvas, _ = drawn
    template = table[1]
    at = tel_and2._plan(*table)
    top = 2 * template["row_height"]
    lines = [box for box in canvas.boxes("GatPoly") if box[0] < at.clock < box[2] and box[3] - box[1] > top / 2]
    assert len(lines) == 1
    x0, y0, x1, y1 = lines[0]
    assert y0 < template["row_height"] - 1 and y1 > template["row_height"] + 1


def test_well_tap_is_cut_at_the_clk_line(drawn, table):
    canvas, _ = drawn
    template = table[1]
    at = tel_and2._plan(*table)
    bottom = template["tap.ntap_bottom"]
    taps = [box for box in canvas.boxes("Activ") if box[1] == pytest.approx(bottom)]
    assert len(taps) == 2
    assert not any(box[0] < at.clock < box[2] for box in taps)


def test_pmos_row_past_the_well_tap_is_refused(table, monkeypatch):
    monkeypatch.setattr(tel_and2, "W_P", 1.25)
    with pytest.raises(ValueError, match="well tap"):
        tel_and2._plan(*table)


def test_long_keeper_past_the_output_inverter_is_refused(table, monkeypatch):
    monkeypatch.setattr(tel_and2, "L_KEEPER", 1.0)
    with pytest.raises(ValueError, match="keeper column"):
        tel_and2._plan(*table)


def _cdl_devices():
    devices = {}
    for line in (ROOT / "cells" / "TEL_AND2.cdl").read_text().splitlines():
        if line.startswith("M"):
            name, drain, gate, source, bulk, model, *rest = line.split()
            size = dict(word.split("=") for word in rest)
            devices[name] = (gate, model, float(size["w"].rstrip("n")) / 1000, float(size["l"].rstrip("n")) / 1000)
    return devices


def test_schematic_sizes_are_the_drawn_ones():
    devices = _cdl_devices()
    expected = {
        "MN1": ("CLK", "sg13_lv_nmos", tel_and2.W_STACK, tel_and2.L),
        "MN2": ("B", "sg13_lv_nmos", tel_and2.W_STACK, tel_and2.L),
        "MN3": ("A", "sg13_lv_nmos", tel_and2.W_STACK, tel_and2.L),
        "MN4": ("DYN", "sg13_lv_nmos", tel_and2.W_OUT_N, tel_and2.L),
        "MN5": ("CLK", "sg13_lv_nmos", tel_and2.W_BRANCH, tel_and2.L),
        "MN6": ("A_N", "sg13_lv_nmos", tel_and2.W_BRANCH, tel_and2.L),
        "MN7": ("CLK", "sg13_lv_nmos", tel_and2.W_BRANCH, tel_and2.L),
        "MN8": ("B_N", "sg13_lv_nmos", tel_and2.W_BRANCH, tel_and2.L),
        "MN9": ("DYN_N", "sg13_lv_nmos", tel_and2.W_OUT_N, tel_and2.L),
        "MP1": ("CLK", "sg13_lv_pmos", tel_and2.W_P, tel_and2.L),
        "MP2": ("Y", "sg13_lv_pmos", tel_and2.W_KEEPER, tel_and2.L_KEEPER),
        "MP3": ("DYN", "sg13_lv_pmos", tel_and2.W_P, tel_and2.L),
        "MP4": ("CLK", "sg13_lv_pmos", tel_and2.W_P, tel_and2.L),
        "MP5": ("Y_N", "sg13_lv_pmos", tel_and2.W_KEEPER, tel_and2.L_KEEPER),
        "MP6": ("DYN_N", "sg13_lv_pmos", tel_and2.W_P, tel_and2.L),
    }
    assert devices.keys() == expected.keys()
    for name, (gate, model, width, length) in expected.items():
        assert devices[name][:2] == (gate, model), name
        assert devices[name][2:] == pytest.approx((width, length)), name


# testbenches: only their calibration and input checks run here, without the extracted cell

def _run(tmp_path, bench, changes=(), netlist=None):
    text = (BENCHES / bench).read_text()
    for old, new in changes:
        assert old in text, f"{bench} no longer holds {old!r}"
        text = text.replace(old, new, 1)
    (tmp_path / bench).write_text(text)
    if netlist is not None:
        (tmp_path / "build" / "extracted").mkdir(parents=True)
        (tmp_path / "build" / "extracted" / "TEL_AND2.spice").write_text(netlist)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", bench], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def _subckt(ports, body=""):
    return f"* probe\n.subckt TEL_AND2 {ports}\n{body}.ends TEL_AND2\n"


PORTS = "A A_N B B_N CLK Y Y_N VDD VSS"
NO_CELL = "run signoff extract first"


@pytest.mark.parametrize("bench", ["tel_and2_rails.sp", "tel_and2_keeper.sp"])
def test_bench_without_the_extracted_cell_stops(tmp_path, bench):
    code, output = _run(tmp_path, bench)
    assert code != 0 and NO_CELL in output


@pytest.mark.parametrize("bench", ["tel_and2_rails.sp", "tel_and2_keeper.sp"])
@pytest.mark.parametrize("ports", ["A B A_N B_N CLK Y Y_N VDD VSS", PORTS + " EXTRA"])
def test_bench_refuses_other_ports(tmp_path, bench, ports):
    code, output = _run(tmp_path, bench, netlist=_subckt(ports))
    assert code != 0 and NO_CELL in output


def test_rails_bench_refuses_a_net_the_schematic_lacks(tmp_path):
    code, output = _run(tmp_path, "tel_and2_rails.sp", netlist=_subckt(PORTS, "Cw0 dyn stray 1e-16\n"))
    assert code != 0 and "does not name" in output


def test_keeper_bench_refuses_a_cell_without_keepers(tmp_path):
    body = "X0 Y dyn VDD VDD sg13_lv_pmos w=0.8u l=0.13u\n"
    code, output = _run(tmp_path, "tel_and2_keeper.sp", netlist=_subckt(PORTS, body))
    assert code != 0 and "no pMOS gated by Y" in output


# A capacitor of the calibration's wiring network moved by 1.00% leaves the DYN less DYN_N
# figure 1.88% off, within the limit; 1.17% leaves it 2.19% off.
@pytest.mark.parametrize("value, passes", [("1.515f", True), ("1.5175f", False)])
def test_rails_calibration_limit(tmp_path, value, passes):
    code, output = _run(tmp_path, "tel_and2_rails.sp", [('"c1 dyn VSS 1.5f"', f'"c1 dyn VSS {value}"')])
    assert code != 0
    failed = "calibration_wiring_dyn_minus_dyn_n_ff is more than 2 percent" in output
    assert failed != passes
    if passes:
        assert NO_CELL in output


# The keeper's hold dip moved from 0.03 to 0.049 or 0.0505 of VDD leaves the hold minimum 1.96%
# or 2.11% from its closed form of 0.97.
@pytest.mark.parametrize("value, passes", [("0.049", True), ("0.0505", False)])
def test_keeper_calibration_limit(tmp_path, value, passes):
    old = "(1 - $&offset - $&dip_dyn * exp("
    code, output = _run(tmp_path, "tel_and2_keeper.sp", [(old, f"(1 - $&offset - {value} * exp(")])
    assert code != 0
    failed = "calibration_hold_min_dyn_keeper_ratio is more than 2 percent" in output
    if passes:
        assert not failed and NO_CELL in output
    else:
        assert failed


def test_rails_bench_stops_when_an_output_never_crosses(tmp_path):
    code, output = _run(tmp_path, "tel_and2_rails.sp", [('"cy y 0 $&capacitance"', '"cy y 0 1n"')])
    assert code != 0 and "calibration_ab_to_y found no crossing" in output


def test_keeper_bench_stops_when_a_node_never_crosses(tmp_path):
    code, output = _run(tmp_path, "tel_and2_keeper.sp", [("- $&gain * v(A)", "- 0 * v(A)")])
    assert code != 0 and "calibration_noise_true_keeper found nothing" in output


def test_every_rails_figure_has_a_closed_form():
    text = (BENCHES / "tel_and2_rails.sp").read_text()
    names = re.findall(r"^\s*let expected_(\w+) = ", text, re.M)
    figures = re.search(r"set figures = \(([^)]*)\)", text).group(1).split()
    assert sorted(names) == sorted(figures)
