import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from tel import build, rules, views
from tel.cells import launch, tel_dffr

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "TEL_DFFR.cdl"
SWAP = ROOT / "tests" / "faults" / "dffr_arbiter_swapped.patch"
SITES = 36
# 2.5 times the area of sg13g2_dfrbp_1
AREA_LIMIT = 131.55


@pytest.fixture(scope="module")
def table():
    return rules.load(), rules.template()


@pytest.fixture(scope="module")
def drawn(table):
    return tel_dffr.draw_cell(*table)


@pytest.fixture(scope="module")
def at(table):
    return tel_dffr._plan(*table)


def test_gds_is_identical_on_a_second_run(tmp_path):
    build.build("TEL_DFFR", tmp_path / "first")
    build.build("TEL_DFFR", tmp_path / "second")
    first = (tmp_path / "first" / "TEL_DFFR.gds").read_bytes()
    second = (tmp_path / "second" / "TEL_DFFR.gds").read_bytes()
    assert first == second


def test_every_signal_pin_reaches_a_track(drawn, table):
    canvas, _ = drawn
    assert tel_dffr.CELL.signals == ["D", "D_N", "CLK", "RESET_B", "Q", "Q_N"]
    assert views.pin_access(canvas, tel_dffr.CELL.signals, table[1], table[0]) == []


def test_size_is_within_its_budget(drawn, table):
    _, width = drawn
    template = table[1]
    sites = round(width / template["site_width"])
    assert sites * template["site_width"] == pytest.approx(width)
    assert sites <= SITES
    assert width * 2 * template["row_height"] <= AREA_LIMIT


def test_committed_lef_is_the_drawn_one(drawn, table):
    canvas, width = drawn
    text = views.macro_lef(tel_dffr.CELL, canvas, width, table[1])
    assert (ROOT / "lef" / "TEL_DFFR.lef").read_text() == text


def test_lef_hides_internal_metal2_and_ports_carry_their_own(drawn, table):
    canvas, width = drawn
    cell = tel_dffr.CELL
    text = views.macro_lef(cell, canvas, width, table[1])
    obstruction = text[text.index("  OBS"):]
    metal2 = obstruction[obstruction.index("LAYER Metal2"):]
    internal = {box for box in canvas.boxes("Metal2") if box not in
                {own for pin in cell.pin_names for own in canvas.boxes("Metal2", pin)}}
    assert internal
    assert metal2.count("RECT") == len(internal)
    for pin in cell.pin_names:
        block = text[text.index(f"  PIN {pin}\n"):text.index(f"  END {pin}\n")]
        own = set(canvas.boxes("Metal2", pin))
        if own:
            assert block[block.index("LAYER Metal2"):].count("RECT") == len(own)
        else:
            assert "Metal2" not in block
    assert {"CLK", "VSS"} == {pin for pin in cell.pin_names if canvas.boxes("Metal2", pin)}


@pytest.mark.parametrize("name", ["cross", "clock"])
def test_arbiter_lines_pass_a_gap_in_the_well_tap(drawn, table, at, name):
    canvas, _ = drawn
    template = table[1]
    bottom = template["tap.ntap_bottom"]
    top = 2 * template["row_height"] - bottom
    x = at.a[name]
    spans = sorted((box[1], box[3]) for box in canvas.boxes("GatPoly") if box[0] < x < box[2])
    reach = bottom
    for low, high in spans:
        if low <= reach + 1e-9:
            reach = max(reach, high)
    assert reach >= top, f"no GatPoly crosses the VDD rail at x = {x}"
    taps = [box for box in canvas.boxes("Activ") if box[1] == pytest.approx(bottom)]
    assert not any(box[0] < x < box[2] for box in taps)


def _region(boxes, window, transform=None):
    polygons = []
    for x0, y0, x1, y1 in boxes:
        if transform:
            (x0, y0), (x1, y1) = transform(x0, y0), transform(x1, y1)
        polygons.append(gdstk.rectangle((x0, y0), (x1, y1)))
    merged = gdstk.boolean(polygons, [], "or", precision=1e-4)
    return gdstk.boolean(merged, [gdstk.rectangle(*window)], "and", precision=1e-4)


def _same(first, second):
    difference = gdstk.boolean(first, second, "xor", precision=1e-4)
    return sum(polygon.area() for polygon in difference) < 1e-6


def _turned(region, transform):
    return [gdstk.Polygon([transform(*point) for point in polygon.points]) for polygon in region]


@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "Cont", "Metal1"])
def test_rails_are_mirror_images(drawn, table, at, layer):
    canvas, width = drawn
    row = table[1]["row_height"]
    # the CLK pad and its feed to the CLK line sit in the lower row only, left of the line
    left = at.clock + launch.L / 2
    low = _region(canvas.boxes(layer), ((left, -1), (width, row)))
    high = _region(canvas.boxes(layer), ((left, row), (width, 2 * row + 1)))
    assert low
    assert _same(low, _turned(high, lambda x, y: (x, 2 * row - y)))


@pytest.mark.parametrize("layer, low_net, high_net", [
    ("Activ", None, None),
    ("GatPoly", None, None),
    ("Cont", None, None),
    ("Metal1", "ARB", "ARB_N"),
    ("Metal1", "D", "D_N"),
])
def test_arbiter_halves_are_turned_images(drawn, table, at, layer, low_net, high_net):
    canvas, _ = drawn
    rules_table = table[0]
    row = table[1]["row_height"]
    # from the ARB column, where it steps round the ARB_FOOT pad, to the other half's cross line, each
    # half in its own row; the band of the CLK pad, which only the lower half has, and the cross line,
    # which the lower half also takes down to the master's bus, are left out
    margin = at.edge_to_contact if layer == "Activ" else rules_table["Cnt.a"] / 2
    x0, x1 = at.arb_jog - margin, at.cross_n - launch.L / 2
    band = rules_table["Cnt.a"] / 2 + rules_table["Cnt.d"] + rules_table["Gat.b"] / 2
    compared = 0
    for y0, y1 in ((-1, at.level_input - band), (at.level_input + band, row)):
        low = _region(canvas.boxes(layer, low_net), ((x0, y0), (x1, y1)))
        high = _region(canvas.boxes(layer, high_net), ((at.turn - x1, 2 * row - y1), (at.turn - x0, 2 * row - y0)))
        assert _same(low, _turned(high, lambda x, y: (at.turn - x, 2 * row - y)))
        compared += len(low)
    assert compared


def _devices(text):
    devices = {}
    for line in text.splitlines():
        if line.startswith("M"):
            name, drain, gate, source, *_ = line.split()
            devices[name] = (drain, gate, source)
    return devices


# The benches connect the cell by position, so the swapped-arbiter fault must keep the port order
# while it crosses D and D_N inside the cell.
def test_swapped_arbiter_patch_keeps_the_port_order(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    for relative in ("cells/TEL_DFFR.cdl", "tel/cells/tel_dffr.py"):
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, tmp_path / relative)
    assert SWAP.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "-i", str(SWAP)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    patched = (tmp_path / "cells" / "TEL_DFFR.cdl").read_text()
    ports = re.search(r"^\.SUBCKT\s+TEL_DFFR\s+(.*)$", patched, re.M | re.I).group(1).split()
    assert ports == ["D", "D_N", "CLK", "RESET_B", "Q", "Q_N", "VDD", "VSS"]
    assert "*.PININFO D:I D_N:I CLK:I RESET_B:I Q:O Q_N:O VDD:B VSS:B" in patched

    before, after = _devices(SCHEMATIC.read_text()), _devices(patched)
    assert (before["MN1"][1], before["MP1"][1], before["MN3"][1], before["MP4"][1]) == ("D", "D", "D_N", "D_N")
    assert (after["MN1"][1], after["MP1"][1], after["MN3"][1], after["MP4"][1]) == ("D_N", "D_N", "D", "D")
    assert {name: value for name, value in after.items() if name not in ("MN1", "MP1", "MN3", "MP4")} == \
        {name: value for name, value in before.items() if name not in ("MN1", "MP1", "MN3", "MP4")}

    generator = (tmp_path / "tel" / "cells" / "tel_dffr.py").read_text()
    assert 'ARBITER = {"D": "D_N"' in generator and 'ARBITER_N = {"D": "D"' in generator
