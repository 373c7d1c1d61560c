import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tel import build, rules, views
from tel.cells import launch, sr2tel_x1, tel_dffr

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "SR2TEL_X1.cdl"
SWAP = ROOT / "tests" / "faults" / "sr2tel_swapped_rails.patch"
SITES = 15


@pytest.fixture(scope="module")
def table():
    return rules.load(), rules.template()


@pytest.fixture(scope="module")
def drawn(table):
    return sr2tel_x1.draw_cell(*table)


def test_gds_is_identical_on_a_second_run(tmp_path):
    build.build("SR2TEL_X1", tmp_path / "first")
    build.build("SR2TEL_X1", tmp_path / "second")
    first = (tmp_path / "first" / "SR2TEL_X1.gds").read_bytes()
    second = (tmp_path / "second" / "SR2TEL_X1.gds").read_bytes()
    assert first == second


def test_every_signal_pin_reaches_a_track(drawn, table):
    canvas, _ = drawn
    assert sr2tel_x1.CELL.signals == ["D", "CLK", "Y", "Y_N"]
    assert views.pin_access(canvas, sr2tel_x1.CELL.signals, table[1], table[0]) == []


def test_width_is_within_its_limit(drawn, table):
    _, width = drawn
    template = table[1]
    sites = round(width / template["site_width"])
    assert sites * template["site_width"] == pytest.approx(width)
    assert sites <= SITES


# lengths of the delay stage at which the pin track and the output strip once found no place
@pytest.mark.parametrize("length", [0.85, 0.92, 0.93, 1.05])
@pytest.mark.parametrize("module", [sr2tel_x1, tel_dffr])
def test_longer_delay_stages_still_place(table, monkeypatch, module, length):
    monkeypatch.setattr(launch, "L_SLOW", length)
    monkeypatch.setattr(sr2tel_x1, "L_SLOW", length)
    canvas, width = module.draw_cell(*table)
    sites = round(width / table[1]["site_width"])
    assert sites * table[1]["site_width"] == pytest.approx(width)
    assert views.pin_access(canvas, module.CELL.signals, table[1], table[0]) == []


@pytest.mark.parametrize("name", ["clock", "late", "slow_in", "crossing"])
def test_lines_between_the_rows_pass_a_gap_in_the_well_tap(drawn, table, name):
    canvas, _ = drawn
    template = table[1]
    x = getattr(sr2tel_x1._plan(*table), name)
    row = template["row_height"]
    lines = [box for box in canvas.boxes("GatPoly")
             if box[0] < x < box[2] and box[1] < row - 1 and box[3] > row + 1]
    assert lines, f"no GatPoly line crosses the VDD rail at x = {x}"
    taps = [box for box in canvas.boxes("Activ") if box[1] == pytest.approx(template["tap.ntap_bottom"])]
    assert not any(box[0] < x < box[2] for box in taps)


def _devices(text):
    devices = {}
    for line in text.splitlines():
        if line.startswith("M"):
            name, drain, gate, _, _, model, *rest = line.split()
            size = dict(word.split("=") for word in rest)
            width = float(size["w"].rstrip("n")) / 1000
            length = float(size["l"].rstrip("n")) / 1000
            devices[name] = (drain, gate, model, width, length)
    return devices


def test_schematic_sizes_are_the_drawn_ones():
    module = sr2tel_x1
    devices = _devices(SCHEMATIC.read_text())
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    expected = {
        "MN1": ("CLK", n, module.W_BRANCH, module.L),
        "MN2": ("D", n, module.W_BRANCH, module.L),
        "MN3": ("CLK", n, module.W_BRANCH, module.L),
        "MN4": ("CLKD", n, module.W_BRANCH, module.L),
        "MP1": ("CLK", p, module.W_P, module.L),
        "MP2": ("Y", p, module.W_KEEPER, module.L_KEEPER),
        "MN5": ("DYN", n, module.W_OUT_N, module.L),
        "MP3": ("DYN", p, module.W_P, module.L),
        "MN6": ("CLK", n, module.W_BRANCH, module.L),
        "MN7": ("D_N", n, module.W_BRANCH, module.L),
        "MN8": ("CLK", n, module.W_BRANCH, module.L),
        "MN9": ("CLKD", n, module.W_BRANCH, module.L),
        "MP4": ("CLK", p, module.W_P, module.L),
        "MP5": ("Y_N", p, module.W_KEEPER, module.L_KEEPER),
        "MN10": ("DYN_N", n, module.W_OUT_N, module.L),
        "MP6": ("DYN_N", p, module.W_P, module.L),
        "MN11": ("D", n, module.W_DATA_N, module.L),
        "MP7": ("D", p, module.W_DATA_P, module.L),
        "MN12": ("CLK", n, module.W_SLOW_N, module.L_SLOW),
        "MP8": ("CLK", p, module.W_FIRST_P, module.L_SLOW),
        "MN13": ("DELAY1", n, module.W_SLOW_N, module.L_SLOW),
        "MP9": ("DELAY1", p, module.W_SECOND_P, module.L_SLOW),
        "MN14": ("DELAY2", n, module.W_BUFFER_N, module.L),
        "MP10": ("DELAY2", p, module.W_BUFFER_P, module.L),
        "MN15": ("DELAY3", n, module.W_BUFFER_N, module.L),
        "MP11": ("DELAY3", p, module.W_BUFFER_P, module.L),
    }
    assert devices.keys() == expected.keys()
    for name, (gate, model, width, length) in expected.items():
        assert devices[name][1:3] == (gate, model), name
        assert devices[name][3:] == pytest.approx((width, length)), name


# The benches connect the cell by position, so the swapped-rails fault must keep the port order
# while it moves the output inverters between Y and Y_N.
def test_swapped_rails_patch_keeps_the_port_order(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    for relative in ("cells/SR2TEL_X1.cdl", "tel/cells/sr2tel_x1.py"):
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, tmp_path / relative)
    result = subprocess.run(["patch", "-p1", "-i", str(SWAP)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    patched = (tmp_path / "cells" / "SR2TEL_X1.cdl").read_text()
    ports = re.search(r"^\.SUBCKT\s+SR2TEL_X1\s+(.*)$", patched, re.M | re.I).group(1).split()
    assert ports == ["D", "CLK", "Y", "Y_N", "VDD", "VSS"]
    assert "*.PININFO D:I CLK:I Y:O Y_N:O VDD:B VSS:B" in patched

    before, after = _devices(SCHEMATIC.read_text()), _devices(patched)
    assert before["MN5"][0] == "Y" and after["MN5"][0] == "Y_N"
    assert before["MN10"][0] == "Y_N" and after["MN10"][0] == "Y"
    assert (after["MP2"][1], after["MP5"][1]) == ("Y_N", "Y")
