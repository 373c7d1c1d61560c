import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from tel import build

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
ROUTE_REPORT = ROOT / "block/route_report.tcl"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# one TEL cell, one kit cell and one block pin
MERGE_DEF = """VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN sbox_tel ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10080 7560 ) ;
COMPONENTS 2 ;
    - inverter TEL_INV + PLACED ( 960 0 ) N ;
    - kit sg13g2_inv_1 + PLACED ( 5760 0 ) N ;
END COMPONENTS
PINS 1 ;
    - clk + NET clk + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 200 )
        + PLACED ( 1440 0 ) N ;
END PINS
NETS 1 ;
    - clk ( PIN clk ) ( inverter CLK ) ;
END NETS
END DESIGN
"""


def tcl(body, folder):
    script = folder / "probe.tcl"
    script.write_text(f"source {{{ROUTE_REPORT}}}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


def violations(path, folder):
    return tcl(f"puts [route_violations {{{path}}}]", folder)


def check(drvs, path):
    return tcl(f"check_routing {drvs} {{{path}}}", path.parent)


# detailed routing report

def test_report_counts_every_violation(tmp_path):
    result = violations(CASES / "block_layout_route_drc.rpt", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "4"


def test_empty_report_counts_none(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    result = violations(report, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "0"


def test_missing_report_fails(tmp_path):
    result = violations(tmp_path / "drc.rpt", tmp_path)
    assert result.returncode != 0
    assert "no detailed routing report" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("violation type: Short\n\tsrcs: net:a net:b\n", "has no bbox line"),
    ("violation type: Short\nviolation type: Short\n", "without a bbox line"),
    ("\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer Metal2\n", "outside a violation"),
    ("Number of violations = 0.\n", "unreadable line"),
    ("violation type: Short\n\tbbox = (1.0, 2.0) - (3.0 on Layer Metal2\n", "unreadable line"),
], ids=["truncated", "two_heads", "bbox_alone", "log_line", "broken_bbox"])
def test_garbled_report_fails(tmp_path, text, message):
    report = tmp_path / "drc.rpt"
    report.write_text(text)
    result = violations(report, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_clean_routing_passes(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    result = check(0, report)
    assert result.returncode == 0, result.stderr


def test_one_violation_in_the_report_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    lines = (CASES / "block_layout_route_drc.rpt").read_text().splitlines()
    report.write_text("\n".join(lines[:3]) + "\n")
    result = check(0, report)
    assert result.returncode != 0
    assert "left 0 violations (1 in" in result.stderr


def test_one_violation_from_the_router_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("")
    result = check(1, report)
    assert result.returncode != 0
    assert "left 1 violations (0 in" in result.stderr


# merge

@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    build.build("TEL_INV", folder)
    return folder


@pytest.fixture
def def_path(tmp_path):
    path = tmp_path / "block.def"
    path.write_text(MERGE_DEF)
    return path


def merge(def_path, output, gds_dir, *extra):
    command = [PYTHON, str(ROOT / "block/merge_gds.py"), str(def_path), str(output),
               "--lef-dir", str(ROOT / "lef"), "--site-lef", str(ROOT / "lef/tel_site.lef"),
               "--gds-dir", str(gds_dir), *extra]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def test_merge_fills_every_cell(tmp_path, gds_dir, def_path):
    output = tmp_path / "block.gds"
    result = merge(def_path, output, gds_dir)
    assert result.returncode == 0, result.stderr

    library = gdstk.read_gds(str(output))
    (top,) = library.top_level()
    assert top.name == "sbox_tel"
    children = {cell.name: cell for cell in top.dependencies(False)}
    assert set(children) == {"TEL_INV", "sg13g2_inv_1"}
    for cell in children.values():
        assert cell.polygons, cell.name


def test_merge_puts_block_pins_on_the_kit_layers(tmp_path, gds_dir, def_path):
    output = tmp_path / "block.gds"
    assert merge(def_path, output, gds_dir).returncode == 0

    (top,) = gdstk.read_gds(str(output)).top_level()
    assert [(label.text, label.layer, label.texttype) for label in top.labels] == [("clk", 10, 25)]
    assert sorted((shape.layer, shape.datatype) for shape in top.polygons) == [(10, 0), (10, 2), (189, 4)]


def test_merge_refuses_a_cell_with_no_gds(tmp_path, def_path):
    empty = tmp_path / "gds"
    empty.mkdir()
    output = tmp_path / "block.gds"
    output.write_bytes(b"stale")
    result = merge(def_path, output, empty)
    assert result.returncode == 1
    assert "no GDS for TEL_INV" in result.stderr
    assert not output.exists()


def test_merge_refuses_a_missing_def(tmp_path, gds_dir):
    result = merge(tmp_path / "missing.def", tmp_path / "block.gds", gds_dir)
    assert result.returncode == 1
    assert "missing input" in result.stderr


def test_merge_refuses_another_design(tmp_path, gds_dir, def_path):
    result = merge(def_path, tmp_path / "out.gds", gds_dir, "--top", "sbox_tel_core")
    assert result.returncode == 1
    assert "has no design sbox_tel_core" in result.stderr


# place and route inputs

def place_route(tmp_path, lef_dir, netlist=CASES / "block_layout_inv.v"):
    environment = dict(os.environ, NETLIST=str(netlist), LEF_DIR=str(lef_dir),
                       SITE_LEF=str(ROOT / "lef/tel_site.lef"), OUT_DIR=str(tmp_path / "out"))
    command = ["openroad", "-exit", "-no_init", str(ROOT / "block/place_route.tcl")]
    return subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          cwd=ROOT, env=environment, timeout=120)


def test_place_route_refuses_an_unused_row_cell(tmp_path):
    lef_dir = tmp_path / "lef"
    lef_dir.mkdir()
    shutil.copy(ROOT / "lef/TEL_INV.lef", lef_dir)
    spare = (ROOT / "lef/TEL_INV.lef").read_text().replace("TEL_INV", "TEL_SPARE")
    (lef_dir / "TEL_SPARE.lef").write_text(spare)
    stale = tmp_path / "out/6_final.odb"
    stale.parent.mkdir()
    stale.write_bytes(b"stale")
    result = place_route(tmp_path, lef_dir)
    assert result.returncode == 1
    assert "no instance of TEL_SPARE in sbox_tel" in result.stdout
    assert not stale.exists()


def test_place_route_refuses_a_missing_netlist(tmp_path):
    result = place_route(tmp_path, ROOT / "lef", tmp_path / "missing.v")
    assert result.returncode == 1
    assert "place_route: missing" in result.stdout


def test_place_route_puts_kit_latches_in_single_rows(tmp_path, gds_dir):
    # two TEL_INV stand in for the converters, so the case needs only the committed TEL_INV view
    lef_dir = tmp_path / "lef"
    lef_dir.mkdir()
    shutil.copy(ROOT / "lef/TEL_INV.lef", lef_dir)
    result = place_route(tmp_path, lef_dir, CASES / "block_layout_latch.v")
    assert result.returncode == 0, result.stdout[-2000:]

    summary = (tmp_path / "out/6_final.txt").read_text()
    for cell, count in (("TEL_INV", 4), ("sg13g2_dllrq_1", 2), ("sg13g2_tiehi", 1)):
        assert re.search(rf"^{cell} +{count}$", summary, re.M), cell

    # rows start at 15.12 um; CoreSite rows are 3.78 um apart and TelSite rows 7.56 um
    placed = re.findall(r"- (\S+) (\S+) (?:\+ SOURCE \S+ )?\+ PLACED \( (\d+) (\d+) \)",
                        (tmp_path / "out/6_final.def").read_text())
    logic = [(name, cell, int(y)) for name, cell, _, y in placed if "fill" not in cell and "decap" not in cell]
    clock_tree = [(name, cell) for name, cell, _ in logic if name.startswith(("clkbuf_", "clkload"))]
    assert clock_tree
    assert all(cell.startswith(("sg13g2_buf_", "sg13g2_inv_")) for _, cell in clock_tree), clock_tree
    assert len(logic) - len(clock_tree) == 7
    for name, cell, y in logic:
        pitch = 7560 if cell == "TEL_INV" else 3780
        assert (y - 15120) % pitch == 0, (name, y)

    output = tmp_path / "block.gds"
    merged = merge(tmp_path / "out/6_final.def", output, gds_dir)
    assert merged.returncode == 0, merged.stderr
    (top,) = gdstk.read_gds(str(output)).top_level()
    children = {cell.name: cell for cell in top.dependencies(False)}
    for name in ("TEL_INV", "sg13g2_dllrq_1", "sg13g2_tiehi"):
        assert children[name].polygons, name
