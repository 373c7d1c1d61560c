import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
FIGURES = ROOT / "block/clock_figures.tcl"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
TEL_CELLS = "{TEL_AND2 TEL_INV SR2TEL_X1 TEL_DFFR}"

CLOCK_TAG = "{index} {scene} {pin}max clk {clock} (clock prop) clk_src clk crpr_pin null"
DATA_TAG = "114 typ_1p20V_25C ^max clk v clk_src clk crpr_pin null"


def tcl(body, folder):
    script = folder / "probe.tcl"
    script.write_text(f"source {{{FIGURES}}}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True)


def tag(scene="typ_1p20V_25C", pin="^", clock="^", index=100):
    return CLOCK_TAG.format(index=index, scene=scene, pin=pin, clock=clock)


def arrival(paths, scene, edge, folder):
    return tcl(f"puts \"<[clock_arrival {{{paths}}} {scene} clk {edge}]>\"", folder)


# netlist reader

def test_netlist_gives_every_tel_instance(tmp_path):
    result = tcl(f"puts [verilog_instances {{{CASES / 'clock_report_netlist.v'}}} {TEL_CELLS}]", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["core/first", "TEL_INV", "core/and_0", "TEL_AND2", "convert_e_0", "SR2TEL_X1"]


def test_missing_netlist_fails(tmp_path):
    result = tcl(f"verilog_instances {{{tmp_path / 'missing.v'}}} {TEL_CELLS}", tmp_path)
    assert result.returncode != 0
    assert "no netlist at" in result.stderr


@pytest.mark.parametrize("cut, message", [
    (lambda text: text.split("endmodule")[0], "has no endmodule"),
    (lambda text: "", "holds no module"),
    (lambda text: text.replace(" SR2TEL_X1 convert_e_0 ", " TEL_INV \\core/first "), "appears twice"),
], ids=["truncated", "empty", "duplicate"])
def test_garbled_netlist_fails(tmp_path, cut, message):
    netlist = tmp_path / "6_final.v"
    netlist.write_text(cut((CASES / "clock_report_netlist.v").read_text()))
    result = tcl(f"verilog_instances {{{netlist}}} {TEL_CELLS}", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


# path tags

def test_clock_arrival_takes_the_scene_and_edge(tmp_path):
    paths = (f"{{{tag()}}} 2.4e-10 {{{tag('slow_1p08V_125C', index=108)}}} 3.7e-10 "
             f"{{{tag(pin='v', clock='v', index=103)}}} 2.2e-9")
    assert arrival(paths, "slow_1p08V_125C", "rise", tmp_path).stdout.strip() == "<3.7e-10>"
    assert arrival(paths, "typ_1p20V_25C", "rise", tmp_path).stdout.strip() == "<2.4e-10>"
    assert arrival(paths, "typ_1p20V_25C", "fall", tmp_path).stdout.strip() == "<2.2e-9>"


def test_data_path_is_no_clock_arrival(tmp_path):
    result = arrival(f"{{{DATA_TAG}}} 3.0e-9", "typ_1p20V_25C", "rise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "<>"


@pytest.mark.parametrize("paths, message", [
    (f"{{{tag()}}} 2.4e-10 {{{tag(index=101)}}} 2.5e-10", "2 paths of the rise"),
    (f"{{{tag(clock='v')}}} 2.4e-10", "comes from the fall"),
    (f"{{{tag().replace('prop', 'ideal')}}} 0.0", "is ideal"),
    (f"{{{tag()}}} fast", "is not a number"),
    ("{typ_1p20V_25C ^max clk ^} 2.4e-10", "unreadable path tag"),
], ids=["two_paths", "inverted", "ideal", "not_a_number", "garbled_tag"])
def test_doubtful_clock_path_fails(tmp_path, paths, message):
    result = arrival(paths, "typ_1p20V_25C", "rise", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


# least and greatest

@pytest.mark.parametrize("values", ["a 0.25 b 0.31", "a 0.31 b 0.25"], ids=["rising", "falling"])
def test_extremes_in_either_order(tmp_path, values):
    result = tcl(f"puts [extremes {{{values}}}]", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = {"a 0.25 b 0.31": "a 0.25 b 0.31", "a 0.31 b 0.25": "b 0.25 a 0.31"}[values]
    assert result.stdout.strip() == expected


@pytest.mark.parametrize("values, message", [("", "no values"), ("a 0.25 b late", "is not a number")],
                         ids=["empty", "not_a_number"])
def test_extremes_refuse_bad_values(tmp_path, values, message):
    result = tcl(f"extremes {{{values}}}", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


# routed cases

def place_route(folder, netlist):
    lef_dir = folder / "lef"
    lef_dir.mkdir()
    shutil.copy(ROOT / "lef/TEL_INV.lef", lef_dir)
    environment = dict(os.environ, NETLIST=str(netlist), LEF_DIR=str(lef_dir),
                       SITE_LEF=str(ROOT / "lef/tel_site.lef"), OUT_DIR=str(folder / "out"))
    command = ["openroad", "-exit", "-no_init", str(ROOT / "block/place_route.tcl")]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            cwd=ROOT, env=environment, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    return folder / "out"


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    return place_route(tmp_path_factory.mktemp("routed"), CASES / "block_layout_latch.v")


def clock_report(routed, out_dir, **inputs):
    environment = dict(os.environ, ODB=str(routed / "6_final.odb"), SPEF=str(routed / "6_final.spef"),
                       VERILOG=str(routed / "6_final.v"), OUT_DIR=str(out_dir))
    environment.update({name: str(path) for name, path in inputs.items()})
    command = ["openroad", "-exit", "-no_init", str(ROOT / "block/clock_report.tcl")]
    return subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          cwd=ROOT, env=environment, timeout=120)


def test_routed_netlist_and_parasitics(routed):
    netlist = (routed / "6_final.v").read_text()
    assert re.search(r"^ sg13g2_buf_\d+ clkbuf_", netlist, re.M)
    assert "fill" not in netlist and "decap" not in netlist
    spef = (routed / "6_final.spef").read_text()
    assert re.search(r"^\*C_UNIT 1 [PF]F$", spef, re.M)
    assert re.search(r"^\*D_NET \S+ [0-9.]+$", spef, re.M)


def test_clock_report_gives_every_tel_clk_pin(routed, tmp_path):
    result = clock_report(routed, tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]

    lines = (tmp_path / "clock_arrival.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by block/clock_report.tcl")
    rows = list(csv.DictReader(lines[1:]))
    expected = {"core/first", "core/second", "rail_e_0", "rail_e_1"}
    for corner in CORNERS:
        assert {row["instance"] for row in rows if row["corner"] == corner} == expected
    assert len(rows) == 8
    for row in rows:
        assert row["cell"] == "TEL_INV"
        for field in ("rise_ns", "fall_ns", "rise_slew_ns", "fall_slew_ns"):
            assert 0.0 < float(row[field]) < 1.0, row

    summary = (tmp_path / "clock.txt").read_text()
    for corner in CORNERS:
        assert f"corner {corner}" in summary
    assert summary.count("sinks 6 (sg13g2_dllrq_1 2, TEL_INV 4)") == 2
    assert summary.count("OpenSTA report_clock_skew -setup:") == 2


def test_clock_report_refuses_a_missing_spef(routed, tmp_path):
    result = clock_report(routed, tmp_path, SPEF=tmp_path / "missing.spef")
    assert result.returncode == 1
    assert "clock_report: missing" in result.stdout
    assert not (tmp_path / "clock_arrival.csv").exists()


def test_clock_report_refuses_a_garbled_spef(routed, tmp_path):
    spef = tmp_path / "6_final.spef"
    text = (routed / "6_final.spef").read_text()
    spef.write_text(text[:len(text) // 2] + "\n*D_NET\n")
    result = clock_report(routed, tmp_path, SPEF=spef)
    assert result.returncode == 1
    assert f"clock_report: cannot read {spef}" in result.stdout
    assert not (tmp_path / "clock_arrival.csv").exists()


def test_clock_report_refuses_a_spef_without_a_clock_net(routed, tmp_path):
    spef = tmp_path / "6_final.spef"
    text = (routed / "6_final.spef").read_text()
    names = dict(re.findall(r"^(\*\d+) (\S+)$", text, re.M))
    number = next(number for number, name in names.items() if name == "clknet_0_clk")
    sections = re.split(r"(?m)^(?=\*D_NET )", text)
    kept = [section for section in sections if not section.startswith(f"*D_NET {number} ")]
    assert len(kept) == len(sections) - 1
    spef.write_text("".join(kept))
    result = clock_report(routed, tmp_path, SPEF=spef)
    assert result.returncode == 1
    assert "has no parasitics at typ_1p20V_25C for 1 nets: clknet_0_clk" in result.stdout


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "clock_report: missing"),
    (lambda path: path.write_text(path.read_text()[:20000]), "cannot read Liberty"),
    (lambda path: path.write_text(""), "cannot read Liberty"),
], ids=["missing", "truncated", "empty"])
def test_clock_report_refuses_a_bad_liberty(routed, tmp_path, damage, message):
    lib_dir = tmp_path / "lib"
    shutil.copytree(ROOT / "lib", lib_dir)
    damage(lib_dir / "tel_slow_1p08V_125C.lib")
    result = clock_report(routed, tmp_path, LIB_DIR=lib_dir)
    assert result.returncode == 1
    assert message in result.stdout


def test_clock_report_refuses_a_netlist_of_another_layout(routed, tmp_path):
    netlist = tmp_path / "6_final.v"
    text = (routed / "6_final.v").read_text()
    netlist.write_text(text.replace("TEL_INV rail_e_1 ", "TEL_INV rail_e_9 "))
    result = clock_report(routed, tmp_path, VERILOG=netlist)
    assert result.returncode == 1
    assert "TEL cells differ" in result.stdout
    assert "(rail_e_9)" in result.stdout and "(rail_e_1)" in result.stdout


def test_clock_report_refuses_a_truncated_netlist(routed, tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text((routed / "6_final.v").read_text().split("endmodule")[0])
    result = clock_report(routed, tmp_path, VERILOG=netlist)
    assert result.returncode == 1
    assert f"clock_report: {netlist} has no endmodule" in result.stdout


def test_clock_report_refuses_a_tel_cell_off_the_clock(tmp_path):
    unclocked = place_route(tmp_path, CASES / "block_layout_unclocked.v")
    result = clock_report(unclocked, tmp_path / "report")
    assert result.returncode == 1
    assert "no CLK arrival at 2 TEL pins: rail_e_1 (rise at typ_1p20V_25C), rail_e_1 (rise at slow_1p08V_125C)" \
        in result.stdout
