import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tel import definition
from tel.cells import CELLS
from tel.definition import DefinitionError

ROOT = Path(__file__).resolve().parent.parent

GOOD = """\
name = "PROBE"
summary = "probe cell"

[[pin]]
name = "A"
direction = "input"
about = "input"

[[pin]]
name = "Y"
direction = "output"
function = "A"
about = "output"

[[pin]]
name = "VDD"
direction = "power"
about = "supply"

[[pin]]
name = "VSS"
direction = "ground"
about = "ground"
"""


def subckt_ports(path, name):
    """Ports of a .SUBCKT in a CDL file, with '+' continuation lines joined."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == name:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise AssertionError(f"{path}: no .SUBCKT {name}")


def write(tmp_path, text):
    (tmp_path / "PROBE.toml").write_text(text)
    return tmp_path


@pytest.mark.parametrize("name", definition.defined())
def test_cdl_ports_follow_the_definition(name):
    cell = definition.load(name)
    assert subckt_ports(ROOT / "cells" / f"{name}.cdl", name) == cell.pin_names


def test_port_order_check_sees_a_swap(tmp_path):
    cdl = tmp_path / "PROBE.cdl"
    cdl.write_text(".SUBCKT PROBE Y A\n+ VDD VSS\n.ENDS\n")
    assert subckt_ports(cdl, "PROBE") == ["Y", "A", "VDD", "VSS"]
    assert subckt_ports(cdl, "PROBE") != definition.load("PROBE", write(tmp_path, GOOD)).pin_names


@pytest.mark.parametrize("name", sorted(CELLS))
def test_generator_labels_every_pin(name):
    from tel import rules

    canvas, _ = CELLS[name].draw_cell(rules.load(), rules.template())
    assert {text for text, _, _ in canvas.labels} == set(definition.load(name).pin_names)


def test_tel_and2_functions():
    cell = definition.load("TEL_AND2")
    for clk, a, a_n, b, b_n in itertools.product((0, 1), repeat=5):
        values = dict(CLK=clk, A=a, A_N=a_n, B=b, B_N=b_n)
        assert cell.evaluate("Y", values) == bool(clk and a and b)
        assert cell.evaluate("Y_N", values) == bool(clk and (a_n or b_n))


def test_good_probe_loads(tmp_path):
    cell = definition.load("PROBE", write(tmp_path, GOOD))
    assert cell.inputs == ["A"] and cell.outputs == ["Y"] and cell.supplies == ["VDD", "VSS"]


@pytest.mark.parametrize("change, message", [
    (("function = \"A\"", "function = \"A & B\""), "not inputs"),
    (("function = \"A\"", "function = \"A &\""), "ends early"),
    (("function = \"A\"", "function = \"(A\""), "parentheses"),
    (("function = \"A\"", "function = \"~A\""), "cannot read"),
    (("function = \"A\"\n", ""), "only an output"),
    (("direction = \"power\"", "direction = \"supply\""), "direction"),
    (("direction = \"ground\"", "direction = \"power\""), "no ground pin"),
    (("name = \"VSS\"", "name = \"A\""), "listed twice"),
    (("name = \"PROBE\"", "name = \"OTHER\""), "not 'PROBE'"),
    (("summary = \"probe cell\"", "colour = \"red\""), "unknown keys"),
    (("about = \"input\"", "about = \"\""), "no about"),
    (("name = \"Y\"", "name = \"y\""), "bad pin name"),
])
def test_bad_definition_is_refused(tmp_path, change, message):
    with pytest.raises(DefinitionError, match=message):
        definition.load("PROBE", write(tmp_path, GOOD.replace(*change, 1)))


FLIP_FLOP = GOOD.replace('summary = "probe cell"\n', 'summary = "probe cell"\nstorage = "flip-flop"\n').replace(
    '[[pin]]\nname = "Y"', "".join(f'[[pin]]\nname = "{name}"\ndirection = "input"\nabout = "input"\n\n'
                                  for name in ("D", "D_N", "CLK", "RESET_B")) + '[[pin]]\nname = "Y"')


def test_flip_flop_probe_loads(tmp_path):
    cell = definition.load("PROBE", write(tmp_path, FLIP_FLOP))
    assert cell.storage == "flip-flop"
    assert cell.inputs == ["A", "D", "D_N", "CLK", "RESET_B"]
    assert definition.load("PROBE", write(tmp_path, GOOD)).storage is None


@pytest.mark.parametrize("change, message", [
    (('storage = "flip-flop"', 'storage = "latch"'), "storage 'latch' is none of"),
    (('storage = "flip-flop"', "storage = true"), "storage True is none of"),
    (('storage = "flip-flop"', 'storage = ["flip-flop"]'), "is none of"),
    (('storage = "flip-flop"', 'stores = "flip-flop"'), r"unknown keys \['stores'\]"),
    (('name = "RESET_B"', 'name = "RESET"'), r"a flip-flop needs the inputs \['RESET_B'\]"),
    (('name = "D_N"\ndirection = "input"', 'name = "D_N"\ndirection = "output"\nfunction = "CLK"'),
     r"needs the inputs \['D_N'\]"),
])
def test_bad_storage_is_refused(tmp_path, change, message):
    assert change[0] in FLIP_FLOP
    with pytest.raises(DefinitionError, match=message):
        definition.load("PROBE", write(tmp_path, FLIP_FLOP.replace(*change, 1)))


def test_model_of_a_cell_that_stores_nothing_has_no_register():
    assert "reg " not in definition.verilog(definition.load("SR2TEL_X1"), "cells/SR2TEL_X1.toml")


def test_every_cell_file_is_listed(tmp_path):
    assert set(CELLS) | {"TEL_DFFR"} <= set(definition.defined())
    assert definition.defined(tmp_path) == []


def test_garbled_and_missing_definitions_are_refused(tmp_path):
    with pytest.raises(DefinitionError, match="no such file"):
        definition.load("PROBE", tmp_path)
    with pytest.raises(DefinitionError, match="PROBE.toml"):
        definition.load("PROBE", write(tmp_path, GOOD + "[[pin]\n"))


def test_verilog_model_carries_every_function():
    cell = definition.load("TEL_AND2")
    text = definition.verilog(cell, "cells/TEL_AND2.toml")
    assert text.splitlines()[0].startswith("// Generated by")
    assert "module TEL_AND2 (A, A_N, B, B_N, CLK, Y, Y_N);" in text
    assert "assign Y_N = CLK & (A_N | B_N);" in text


# the TEL_DFFR model in Icarus

MODEL_BENCH = ROOT / "tests/cases/dffr_model_tb.v"
MODEL_CASE = re.compile(r"case (\w+) ([01xz]) ([01xz]) ([01xz])$")

# stored bit, Q, Q_N after each step of the testbench
MODEL_EXPECTED = {
    "power_up": "x00",
    "reset_at_power_up": "000",
    "d_first": "100",
    "d_n_first": "000",
    "d_alone": "100",
    "no_rail_after_1": "x00",
    "d_n_alone": "000",
    "no_rail_after_0": "x00",
    "both_at_once": "x00",
    "high_before_rails": "111",
    "high_after_decision": "111",
    "after_fall": "000",
    "before_reset_low": "100",
    "reset_in_low_phase": "000",
    "released_in_low_phase": "000",
    "before_reset_high": "100",
    "reset_in_high_phase": "011",
    "fall_after_reset": "000",
    "released_in_high_phase": "000",
    "reset_after_decision": "011",
    "fall_after_decided_reset": "100",
    "reset_through_cycle": "000",
    "released_after_cycle": "000",
}


def run_model(model, tmp_path, delays=False):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    program = tmp_path / "dffr_model.vvp"
    command = ["iverilog", "-g2012", "-s", "dffr_model_tb", "-o", str(program), str(MODEL_BENCH), str(model)]
    if delays:
        command.insert(2, "-gspecify")
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout


def model_errors(output):
    seen = {}
    for line in output.splitlines():
        if not line.startswith("case"):
            continue
        match = MODEL_CASE.match(line)
        assert match, f"cannot read testbench line {line!r}"
        assert match[1] not in seen, f"case {match[1]} printed twice"
        seen[match[1]] = "".join(match.group(2, 3, 4))
    missing = sorted(set(MODEL_EXPECTED) - set(seen))
    assert not missing, f"the testbench printed no {', '.join(missing)}"
    strangers = sorted(set(seen) - set(MODEL_EXPECTED))
    assert not strangers, f"the testbench printed unknown cases {', '.join(strangers)}"
    return [f"{name}: stored, Q, Q_N {seen[name]}, expected {expected}"
            for name, expected in MODEL_EXPECTED.items() if seen[name] != expected]


def generated_model(tmp_path, change=None):
    text = definition.verilog(definition.load("TEL_DFFR"), "cells/TEL_DFFR.toml")
    if change:
        assert change[0] in text
        text = text.replace(*change)
    path = tmp_path / "TEL_DFFR.v"
    path.write_text(text)
    return path


def test_dffr_model_stores_the_first_rail(tmp_path):
    assert model_errors(run_model(generated_model(tmp_path), tmp_path)) == []


def test_committed_dffr_model_with_its_delays(tmp_path):
    assert model_errors(run_model(ROOT / "verilog/TEL_DFFR.v", tmp_path, delays=True)) == []


@pytest.mark.parametrize("change, broken", [
    (("!decided && ", ""), "d_first"),
    (("      master = 1'b0;", "      master = master;"), "released_in_low_phase"),
    (("      master = 1'bx;", "      master = master;"), "no_rail_after_1"),
    (("    if (RESET_B && !decided)", "    if (!decided)"), "released_in_high_phase"),
    (("      stored = 1'b0;", "      stored = stored;"), "reset_in_high_phase"),
    (("    else if (!CLK)\n      stored = master;", "    else if (CLK)\n      stored = master;"), "high_after_decision"),
])
def test_dffr_testbench_sees_a_broken_model(tmp_path, change, broken):
    errors = model_errors(run_model(generated_model(tmp_path, change), tmp_path))
    assert any(error.startswith(f"{broken}:") for error in errors), errors


def test_reader_of_the_dffr_testbench():
    good = "\n".join(f"case {name} {' '.join(value)}" for name, value in MODEL_EXPECTED.items())
    assert model_errors(good) == []
    assert model_errors(good.replace("case d_first 1 0 0", "case d_first 0 0 0")) == [
        "d_first: stored, Q, Q_N 000, expected 100"]
    with pytest.raises(AssertionError, match="printed no d_first"):
        model_errors(good.replace("case d_first 1 0 0", ""))
    with pytest.raises(AssertionError, match="cannot read"):
        model_errors(good.replace("case d_first 1 0 0", "case d_first 1 0"))
    with pytest.raises(AssertionError, match="printed twice"):
        model_errors(good + "\ncase d_first 1 0 0")
    with pytest.raises(AssertionError, match="unknown cases spare"):
        model_errors(good + "\ncase spare 1 0 0")
