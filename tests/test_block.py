import itertools
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tel import block
from tel.block import MappingError
from tel.railtime.block import read_sdc_clock

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests/cases/sbox_core_tb.v"
TOP_BENCH = ROOT / "tests/cases/sbox_top_tb.v"
STORE_BENCH = ROOT / "tests/cases/sbox_store_tb.v"
TABLE = ROOT / "block/des_s1.txt"


def read_table(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            rows.append([int(word) for word in line.split()])
    if len(rows) != 4 or any(len(row) != 16 for row in rows):
        raise ValueError(f"{path}: expected 4 rows of 16 entries")
    return rows


S1 = read_table(TABLE)

LINE = re.compile(r"vector (\d+) (\d+) ([0-9a-fx]{2}) ([0-9a-fx]{2}) ([0-9a-fx]{2}) ([0-9a-fx]{2})$")


def s1(bits):
    row = (bits >> 4) & 2 | bits & 1
    return S1[row][(bits >> 1) & 15]


# small netlists in the form that yosys writes

def netlist(cells, inputs=("a", "b", "c"), outputs=("y",), top="t"):
    ports = {}
    net = 2
    for name in inputs:
        ports[name] = {"direction": "input", "bits": [net]}
        net += 1
    for name, bits in zip(outputs, itertools.count(100)):
        ports[name] = {"direction": "output", "bits": [bits]}
    table = {}
    for index, (kind, *pins) in enumerate(cells):
        names = ["A", "B"][: len(pins) - 1] + ["Y"]
        table[f"c{index}"] = {"type": kind, "connections": {pin: [bit] for pin, bit in zip(names, pins)}}
    return {"modules": {top: {"ports": ports, "cells": table}}}


def logic(cells, **keywords):
    data = netlist(cells, **keywords)
    top = next(iter(data["modules"]))
    return block.logic_of(data["modules"][top], top, "case")


FUNCTIONS = {
    "TEL_AND2": {"Y": lambda p: p["A"] and p["B"], "Y_N": lambda p: p["A_N"] or p["B_N"]},
    "TEL_INV": {"Y": lambda p: p["A_N"], "Y_N": lambda p: p["A"]},
}


def window(text, values):
    """Rails of a written core with CLK high and only the asserted input rails risen."""
    rails = {}
    for port, value in values.items():
        rails[f"{port}[0]"] = value
        rails[f"{port}_n[0]"] = not value
    core = text.split("endmodule")[0]
    for cell, pins in re.findall(r"^  (TEL_\w+) \w+ \((.*)\);$", core, re.M):
        connections = dict(re.findall(r"\.(\w+)\(([^)]*)\)", pins))
        levels = {pin: rails[net] for pin, net in connections.items() if pin not in ("Y", "Y_N", "CLK")}
        for pin, function in FUNCTIONS[cell].items():
            rails[connections[pin]] = function(levels)
    return rails


def written(core):
    return block.verilog(block.wrap(core), "case")


def check_function(core, function, names=("a", "b", "c")):
    text = written(core)
    for values in itertools.product([False, True], repeat=len(names)):
        rails = window(text, dict(zip(names, values)))
        expected = function(*values)
        assert (rails["y[0]"], rails["y_n[0]"]) == (expected, not expected), values


# mapping of small cases

def test_or_maps_to_and_on_swapped_rails():
    core = block.dualrail(logic([("$_OR_", 2, 3, 100)]))
    assert [instance.cell for instance in core.instances] == ["TEL_AND2"]
    text = written(core)
    assert ".A(a_n[0]), .A_N(a[0]), .B(b_n[0]), .B_N(b[0])" in text
    assert ".Y(y_n[0]), .Y_N(y[0])" in text
    check_function(core, lambda a, b, c: a or b)


def test_not_costs_no_cell():
    core = block.dualrail(logic([("$_NOT_", 2, 10), ("$_AND_", 10, 3, 11), ("$_NOT_", 11, 100)]))
    assert [instance.cell for instance in core.instances] == ["TEL_AND2"]
    check_function(core, lambda a, b, c: not (not a and b))


@pytest.mark.parametrize("deep_first", [True, False])
def test_late_input_is_buffered_on_either_pin(deep_first):
    deep = ("$_AND_", 10, 4, 11)
    last = ("$_AND_", 11, 2, 100) if deep_first else ("$_AND_", 2, 11, 100)
    core = block.dualrail(logic([("$_AND_", 2, 3, 10), deep, last], inputs=("a", "b", "c", "d")))
    assert core.depth == 3
    for instance in core.instances:
        for driver, _ in instance.inputs:
            assert (0 if isinstance(driver, tuple) else driver.level) == instance.level - 1
    assert core.count("TEL_INV") == 3
    check_function(core, lambda a, b, c, d: a and b and c, ("a", "b", "c", "d"))


def test_late_inputs_share_one_buffer_chain():
    cells = [("$_AND_", 2, 3, 10), ("$_AND_", 10, 3, 11), ("$_AND_", 11, 4, 100), ("$_OR_", 11, 4, 101)]
    core = block.dualrail(logic(cells, outputs=("y", "z")))
    assert core.count("TEL_INV") == 3
    last = [instance for instance in core.instances if instance.level == 3]
    assert len(last) == 2
    assert last[0].inputs[1][0] is last[1].inputs[1][0]
    assert last[0].inputs[1][0].cell == "TEL_INV"


def fanout_case(users):
    # one AND drives `users` ANDs, each with its own side input
    inputs = ["a", "b"] + [f"i{index}" for index in range(users)]
    outputs = [f"o{index}" for index in range(users)]
    cells = [("$_AND_", 2, 3, 50)]
    cells += [("$_AND_", 50, 4 + index, 100 + index) for index in range(users)]
    return logic(cells, inputs=inputs, outputs=outputs)


def test_fanout_at_the_limit_is_kept():
    core = block.dualrail(fanout_case(4), fanout=4)
    assert core.count("TEL_AND2") == 5
    assert max(core.loads().values()) == 4


def test_fanout_past_the_limit_is_split():
    core = block.dualrail(fanout_case(5), fanout=4)
    assert core.count("TEL_AND2") == 7
    first = [instance for instance in core.instances if instance.level == 1 and instance.cell == "TEL_AND2"]
    assert sorted(core.loads()[instance.name] for instance in first) == [2, 3]
    assert core.loads()[("a", 0)] == 2


def test_input_fanout_past_the_limit_fails():
    cells = [("$_AND_", 2, 3 + index, 100 + index) for index in range(3)]
    case = logic(cells, inputs=("a", "b", "c", "d"), outputs=("x", "y", "z"))
    assert block.dualrail(case, fanout=3).count("TEL_AND2") == 3
    with pytest.raises(MappingError, match=r"input a\[0\] drives 3 cell inputs, above the fanout limit of 2"):
        block.dualrail(case, fanout=2)


def test_outputs_of_one_node_get_drivers_of_their_own():
    core = block.dualrail(logic([("$_AND_", 2, 3, 100), ("$_NOT_", 100, 101)], outputs=("y", "z")))
    assert core.count("TEL_AND2") == 2
    text = written(core)
    assert ".Y(y[0]), .Y_N(y_n[0])" in text
    assert ".Y(z_n[0]), .Y_N(z[0])" in text


@pytest.mark.parametrize("deep_first", [True, False])
def test_output_behind_buffers_reads_them_crossed(deep_first):
    deep, shallow = ("$_AND_", 10, 4, 100), ("$_NOT_", 2, 101)
    if not deep_first:
        deep, shallow = ("$_AND_", 10, 4, 101), ("$_NOT_", 2, 100)
    core = block.dualrail(logic([("$_AND_", 2, 3, 10), deep, shallow], outputs=("y", "z")))
    assert core.depth == 2
    text = written(core)
    late = "z" if deep_first else "y"
    for values in itertools.product([False, True], repeat=3):
        rails = window(text, dict(zip("abc", values)))
        assert (rails[f"{late}[0]"], rails[f"{late}_n[0]"]) == (not values[0], values[0])


# unreadable netlists

def test_missing_netlist(tmp_path):
    with pytest.raises(MappingError, match="no such file"):
        block.read_netlist(tmp_path / "none.json", "t")


def test_garbled_netlist(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text('{"modules": {"t": ')
    with pytest.raises(MappingError, match="not a JSON netlist"):
        block.read_netlist(path, "t")


def test_missing_top(tmp_path):
    path = tmp_path / "other.json"
    path.write_text(json.dumps(netlist([("$_AND_", 2, 3, 100)], top="other")))
    with pytest.raises(MappingError, match="no module t; it holds other"):
        block.read_netlist(path, "t")


@pytest.mark.parametrize("cells, message", [
    ([("$_XOR_", 2, 3, 100)], r"cell c0 is \$_XOR_"),
    ([("$_AND_", 2, "1", 100)], "constant '1'"),
    ([("$_AND_", 2, 60, 100)], "net 60 has no driver"),
    ([("$_AND_", 2, 101, 100), ("$_AND_", 100, 3, 101)], "combinational loop"),
    ([("$_AND_", 2, 3, 100), ("$_OR_", 2, 3, 100)], "net 100 has two drivers"),
])
def test_netlists_the_mapper_refuses(cells, message):
    with pytest.raises(MappingError, match=message):
        logic(cells)


@pytest.mark.parametrize("pin, bits, message", [
    ("A", [2, 3], "no single A net"),
    ("B", [3, 4], "no single B net"),
    ("Y", [100, 101], "no single output net"),
])
def test_cell_pin_of_several_bits_fails(pin, bits, message):
    data = netlist([("$_AND_", 2, 3, 100)])
    data["modules"]["t"]["cells"]["c0"]["connections"][pin] = bits
    with pytest.raises(MappingError, match=message):
        block.logic_of(data["modules"]["t"], "t", "case")


@pytest.mark.parametrize("key", ["offset", "upto"])
def test_port_not_numbered_from_bit_0_upward_fails(key):
    data = netlist([("$_AND_", 2, 3, 100)])
    data["modules"]["t"]["ports"]["b"][key] = 1
    with pytest.raises(MappingError, match="port b is not numbered from bit 0 upward"):
        block.logic_of(data["modules"]["t"], "t", "case")


def test_output_straight_from_an_input_fails():
    with pytest.raises(MappingError, match="no gate between"):
        block.dualrail(logic([("$_NOT_", 2, 100)]))


def test_inout_port_fails():
    data = netlist([("$_AND_", 2, 3, 100)])
    data["modules"]["t"]["ports"]["a"]["direction"] = "inout"
    with pytest.raises(MappingError, match="port a is inout"):
        block.logic_of(data["modules"]["t"], "t", "case")


def test_port_named_like_a_false_rail_fails():
    with pytest.raises(MappingError, match="clash"):
        block.dualrail(logic([("$_AND_", 2, 3, 100)], inputs=("a", "a_n", "c")))


def test_missing_yosys(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        block.synthesize(ROOT / "block/sbox.v", "sbox", tmp_path / "n.json", tmp_path / "log")


def test_row_cell_without_instance_is_named():
    core = block.dualrail(logic([("$_AND_", 2, 3, 100)]))
    assert block.missing_cells(core, ["TEL_AND2", "TEL_INV"]) == ["TEL_INV"]


def test_cells_of_the_top_count_as_row_cells():
    core = block.dualrail(logic([("$_AND_", 2, 3, 100)]))
    assert block.missing_cells(core, ["TEL_AND2", "SR2TEL_X1", "TEL_DFFR"]) == ["SR2TEL_X1", "TEL_DFFR"]
    assert block.missing_cells(block.wrap(core), ["TEL_AND2", "SR2TEL_X1", "TEL_DFFR"]) == []


# the top's latches and converters

def wrapped():
    return block.wrap(block.dualrail(logic([("$_AND_", 2, 3, 10), ("$_OR_", 10, 4, 100)])))


def wrapper(core, name):
    return next(item for item in core.wrappers if item.name == name)


def test_every_input_bit_has_one_latch_and_one_converter():
    core = wrapped()
    assert [core.count(cell) for cell in ("sg13g2_dllrq_1", "SR2TEL_X1", "sg13g2_tiehi")] == [3, 3, 1]
    latch, converter = wrapper(core, "latch_b_0"), wrapper(core, "convert_b_0")
    assert latch.pins == {"D": "b[0]", "GATE_N": "clk", "RESET_B": "reset_off", "Q": "b_held[0]"}
    assert converter.pins == {"D": "b_held[0]", "CLK": "clk", "Y": "b_pair[0]", "Y_N": "b_pair_n[0]"}
    text = written(core)
    assert "sg13g2_tiehi tie_reset (.L_HI(reset_off));" in text
    assert "t_tel_core core (.clk(clk), .a(a_pair), .a_n(a_pair_n), .b(b_pair)" in text
    assert "  input [0:0] a;" in text.split("module t_tel (")[1]


def test_every_output_pair_has_one_flop():
    core = wrapped()
    assert core.count("TEL_DFFR") == 1
    assert wrapper(core, "flop_y_0").pins == {
        "D": "y_pair[0]", "D_N": "y_pair_n[0]", "CLK": "clk", "RESET_B": "reset_off", "Q": "y[0]", "Q_N": "y_n[0]"}
    top = written(core).split("module t_tel (")[1]
    assert "  wire [0:0] y_pair, y_pair_n;" in top
    assert ".y(y_pair), .y_n(y_pair_n));" in top
    assert "  output [0:0] y;" in top and "  output [0:0] y_n;" in top


def test_top_declares_outputs_as_wide_as_the_core():
    data = netlist([("$_AND_", 2, 3, 100), ("$_OR_", 3, 4, 101)])
    data["modules"]["t"]["ports"]["y"]["bits"] = [100, 101]
    text = written(block.dualrail(block.logic_of(data["modules"]["t"], "t", "case")))
    core, top = text.split("module t_tel (")
    for name in ("y", "y_n"):
        assert f"  output [1:0] {name};" in core
        assert f"  output [1:0] {name};" in top


def drop(core, name):
    core.wrappers = [item for item in core.wrappers if item.name != name]


def test_top_without_a_latch_fails():
    core = wrapped()
    drop(core, "latch_c_0")
    with pytest.raises(MappingError, match=r"input c\[0\] feeds 0 latches"):
        block.check_top(core)


def test_top_with_a_second_converter_fails():
    core = wrapped()
    core.wrappers.append(block.Wrapper("SR2TEL_X1", "convert_extra", dict(wrapper(core, "convert_a_0").pins)))
    with pytest.raises(MappingError, match=r"input a\[0\] reaches 2 converters"):
        block.check_top(core)


def test_converter_fed_past_its_latch_fails():
    core = wrapped()
    wrapper(core, "convert_a_0").pins["D"] = "a[0]"
    with pytest.raises(MappingError, match=r"input a\[0\] reaches 0 converters through latch_a_0"):
        block.check_top(core)


@pytest.mark.parametrize("pin, net, message", [
    ("GATE_N", "clk_n", "must have GATE_N on clk"),
    ("RESET_B", "b[0]", "RESET_B on reset_off"),
])
def test_latch_on_the_wrong_net_fails(pin, net, message):
    core = wrapped()
    wrapper(core, "latch_b_0").pins[pin] = net
    with pytest.raises(MappingError, match=message):
        block.check_top(core)


def test_converter_on_another_clock_fails():
    core = wrapped()
    wrapper(core, "convert_a_0").pins["CLK"] = "b[0]"
    with pytest.raises(MappingError, match="convert_a_0 must have CLK on clk"):
        block.check_top(core)


def test_spare_latch_fails():
    core = wrapped()
    core.wrappers.append(block.Wrapper("sg13g2_dllrq_1", "latch_spare", {
        "D": "clk", "GATE_N": "clk", "RESET_B": "reset_off", "Q": "spare"}))
    with pytest.raises(MappingError, match="the top holds 4 sg13g2_dllrq_1 for 3 input bits"):
        block.check_top(core)


def test_converter_with_crossed_rails_fails():
    core = wrapped()
    pins = wrapper(core, "convert_c_0").pins
    pins["Y"], pins["Y_N"] = pins["Y_N"], pins["Y"]
    with pytest.raises(MappingError, match=r"drives c_pair_n\[0\] and c_pair\[0\], not the core's pair"):
        block.check_top(core)


def test_top_without_a_flop_fails():
    core = wrapped()
    drop(core, "flop_y_0")
    with pytest.raises(MappingError, match=r"the core's pair of output y\[0\] feeds 0 TEL_DFFR"):
        block.check_top(core)


def test_top_with_a_second_flop_on_a_pair_fails():
    core = wrapped()
    pins = dict(wrapper(core, "flop_y_0").pins, Q="spare", Q_N="spare_n")
    core.wrappers.append(block.Wrapper("TEL_DFFR", "flop_extra", pins))
    with pytest.raises(MappingError, match=r"output y\[0\] feeds 2 TEL_DFFR"):
        block.check_top(core)


def test_spare_flop_fails():
    core = wrapped()
    core.wrappers.append(block.Wrapper("TEL_DFFR", "flop_spare", {
        "D": "a_pair[0]", "D_N": "a_pair_n[0]", "CLK": "clk", "RESET_B": "reset_off", "Q": "q", "Q_N": "q_n"}))
    with pytest.raises(MappingError, match="the top holds 2 TEL_DFFR for 1 output bits"):
        block.check_top(core)


@pytest.mark.parametrize("changes, message", [
    ({"D": "y_pair_n[0]", "D_N": "y_pair[0]"}, r"takes y_pair_n\[0\] and y_pair\[0\], not the core's pair"),
    ({"D_N": "a_pair_n[0]"}, r"takes y_pair\[0\] and a_pair_n\[0\]"),
    ({"Q": "y_n[0]", "Q_N": "y[0]"}, r"drives y_n\[0\] and y\[0\], not the pair of output y\[0\]"),
    ({"CLK": "a[0]"}, "must have CLK on clk and RESET_B on reset_off"),
    ({"RESET_B": "clk"}, "must have CLK on clk and RESET_B on reset_off"),
])
def test_flop_on_the_wrong_net_fails(changes, message):
    core = wrapped()
    wrapper(core, "flop_y_0").pins.update(changes)
    with pytest.raises(MappingError, match=message):
        block.check_top(core)


def test_top_without_its_tie_cell_fails():
    core = wrapped()
    drop(core, "tie_reset")
    with pytest.raises(MappingError, match="reset_off must be driven by exactly one sg13g2_tiehi, found 0"):
        block.check_top(core)


def test_top_with_another_kit_cell_fails():
    core = wrapped()
    core.wrappers.append(block.Wrapper("sg13g2_dfrbp_1", "flop", {}))
    with pytest.raises(MappingError, match="flop is sg13g2_dfrbp_1"):
        block.check_top(core)


def test_unwrapped_core_is_not_written():
    core = block.dualrail(logic([("$_AND_", 2, 3, 100)]))
    with pytest.raises(MappingError, match="found 0"):
        block.verilog(core, "case")


def test_port_named_like_a_net_of_the_top_fails():
    with pytest.raises(MappingError, match="net of the top"):
        block.dualrail(logic([("$_AND_", 2, 3, 100)], inputs=("a", "a_held", "c")))


# the S-box

@pytest.fixture(scope="module")
def sbox(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    netlist_path = block.synthesize(ROOT / "block/sbox.v", "sbox", folder / "sbox.json", folder / "synth.log")
    core = block.wrap(block.dualrail(block.read_netlist(netlist_path, "sbox")))
    verilog = folder / "sbox_tel.v"
    verilog.write_text(block.verilog(core, "block/sbox.v"))
    return core, verilog


def test_garbled_table_is_refused(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("\n".join(TABLE.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ValueError, match="4 rows of 16"):
        read_table(short)


def test_s1_table_is_the_standard():
    for row in S1:
        assert sorted(row) == list(range(16))
    # the standard's own example: 011011 gives row 1, column 13 and 0101
    assert s1(0b011011) == 0b0101


def test_every_cell_input_comes_from_the_level_below(sbox):
    core, _ = sbox
    for sink in core.instances + core.outputs:
        for driver, _ in sink.inputs:
            assert (0 if isinstance(driver, tuple) else driver.level) == sink.level - 1, sink.name
    assert core.count("TEL_INV") > 0


def test_sbox_top_latches_and_converts_every_input_bit(sbox):
    core, verilog = sbox
    block.check_top(core)
    assert [core.count(cell) for cell in ("sg13g2_dllrq_1", "SR2TEL_X1", "TEL_DFFR", "sg13g2_tiehi")] == [12, 12, 4, 1]
    top = verilog.read_text().split("module sbox_tel (")[1]
    assert top.split(")")[0] == "clk, e, k, s, s_n"
    assert "  input [5:0] e;" in top and "  input [5:0] k;" in top


def test_fanout_stays_within_the_limit_and_rails_load_alike(sbox):
    core, verilog = sbox
    assert max(core.loads().values()) <= block.FANOUT
    text = verilog.read_text()
    loads = {}
    for pin, net in re.findall(r"\.(A|A_N|B|B_N)\(([^)]*)\)", text):
        loads[net] = loads.get(net, 0) + 1
    for net, count in loads.items():
        if net.endswith("_y"):
            assert loads.get(net + "_n") == count, net
        elif "_n[" not in net:
            false = net.replace("[", "_n[")
            assert loads.get(false) == count, net


def simulate(verilog, top):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    models = [ROOT / "verilog" / f"{cell}.v" for cell in ("TEL_AND2", "TEL_INV")]
    missing = [str(model) for model in models if not model.is_file()]
    assert not missing, f"no cell model {', '.join(missing)}"
    program = verilog.with_suffix(f".{top}.vvp")
    compiled = subprocess.run(
        ["iverilog", "-g2012", f"-DDUT={top}", "-s", "sbox_core_tb", "-o", str(program), str(BENCH), str(verilog)]
        + [str(model) for model in models],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return run.stdout


def tel_order_errors(output):
    seen = set()
    errors = []
    for line in output.splitlines():
        if not line.startswith("vector"):
            continue
        match = LINE.match(line)
        assert match, f"cannot read testbench line {line!r}"
        e, k = int(match[1]), int(match[2])
        seen.add((e, k))
        discharged, waiting, window, settled = match.group(3, 4, 5, 6)
        value = s1(e ^ k)
        expected = f"{value << 4 | (~value & 15):02x}"
        if (discharged, waiting, window, settled) != ("00", "00", expected, "ff"):
            errors.append(f"e={e} k={k}: (s, s_n) {discharged} {waiting} {window} {settled}, "
                          f"expected 00 00 {expected} ff")
    missing = 4096 - len(seen)
    assert missing == 0, f"the testbench printed {len(seen)} of 4096 vectors"
    return errors


def test_core_computes_s1_in_tel_order(sbox):
    _, verilog = sbox
    errors = tel_order_errors(simulate(verilog, "sbox_tel_core"))
    assert not errors, f"{len(errors)} of 4096 vectors break S1 or TEL order, first {errors[0]}"


def test_reader_of_the_testbench_output():
    good = "\n".join(f"vector {e} {k} 00 00 {s1(e ^ k) << 4 | (~s1(e ^ k) & 15):02x} ff"
                     for e in range(64) for k in range(64))
    assert tel_order_errors(good) == []
    assert len(tel_order_errors(good.replace("vector 0 0 00 00 e1 ff", "vector 0 0 00 00 e0 ff"))) == 1
    with pytest.raises(AssertionError, match="4095 of 4096"):
        tel_order_errors(good.replace("vector 0 0 00 00 e1 ff", ""))
    with pytest.raises(AssertionError, match="cannot read"):
        tel_order_errors(good.replace("vector 0 0 00 00 e1 ff", "vector 0 0 00 00 e1"))


# the top, with cell delays

TOP_VECTORS = [(0, 0), (63, 63), (42, 21), (21, 42), (27, 0), (63, 0), (0, 63), (51, 12)]
TOP_LINES = {
    "discharge": re.compile(r"discharge ([0-9a-fxz]{3}) ([0-9a-fxz]{3}) ([0-9a-fxz]) ([0-9a-fxz])$"),
    "vector": re.compile(r"vector (\d+) (\d+) held ([0-9a-fxz]{3}) changes (\d+)$"),
    "pair": re.compile(r"pair (\d+) (-?\d+) (-?\d+)$"),
    "output": re.compile(r"output (\d+) (-?\d+) (-?\d+)$"),
}


def kit_verilog():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "libs.ref").is_dir():
        root = root / "ihp-sg13g2"
    return root / "libs.ref/sg13g2_stdcell/verilog"




def simulate_top(verilog, bench=TOP_BENCH, top="sbox_top_tb"):
    models = [ROOT / "verilog" / f"{cell}.v" for cell in ("TEL_AND2", "TEL_INV", "SR2TEL_X1", "TEL_DFFR")]
    kit = [kit_verilog() / "sg13g2_stdcell.v", kit_verilog() / "sg13g2_udp.v"]
    missing = [str(path) for path in models + kit if not path.is_file()]
    assert not missing, f"no model {', '.join(missing)}"
    program = verilog.with_suffix(f".{top}.vvp")
    # the kit file is read as a library, so only the cells in use are elaborated
    command = ["iverilog", "-g2012", "-gspecify", "-s", top, "-o", str(program), str(bench),
               str(verilog)] + [str(model) for model in models]
    for path in kit:
        command += ["-l", str(path)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    return run.stdout


def rail_order(name, value, true, false):
    asserted, late = (true, false) if value else (false, true)
    if asserted < 0 or late < 0:
        return f"{name}: a rail never rose (Y {true} ps, Y_N {false} ps)"
    if asserted >= late:
        return f"{name} = {value}: asserted rail at {asserted} ps, late rail at {late} ps"
    return None


def top_errors(output, vectors=TOP_VECTORS):
    lines = [line for line in output.splitlines() if line.split(" ", 1)[0] in TOP_LINES]
    cycle = ["discharge", "vector"] + ["pair"] * 12 + ["output"] * 4
    assert len(lines) == len(cycle) * len(vectors), \
        f"the testbench printed {len(lines)} lines, expected {len(cycle) * len(vectors)}"
    errors = []
    for index, (e, k) in enumerate(vectors):
        fields = []
        for kind, line in zip(cycle, lines[index * len(cycle):(index + 1) * len(cycle)]):
            match = TOP_LINES[kind].match(line)
            assert match, f"cannot read testbench line {line!r} as {kind}"
            fields.append(match.groups())
        if fields[0] != ("000", "000", "0", "0"):
            errors.append(f"e={e} k={k}: rails at the end of discharge {' '.join(fields[0])}")
        shown_e, shown_k, held, changes = fields[1]
        assert (int(shown_e), int(shown_k)) == (e, k), f"cycle {index} shows e={shown_e} k={shown_k}"
        if held != f"{k << 6 | e:03x}":
            errors.append(f"e={e} k={k}: converters hold {held}")
        if changes != "0":
            errors.append(f"e={e} k={k}: converter D changed in {changes} steps while clk was high")
        bits = k << 6 | e
        for position, true, false in fields[2:14]:
            name = f"e={e} k={k}: core input pair {int(position)}"
            errors.append(rail_order(name, bits >> int(position) & 1, int(true), int(false)))
        value = s1(e ^ k)
        for position, true, false in fields[14:]:
            name = f"e={e} k={k}: s[{position}]"
            errors.append(rail_order(name, value >> int(position) & 1, int(true), int(false)))
    return [error for error in errors if error]


def test_top_converts_in_tel_order_and_computes_s1(sbox):
    _, verilog = sbox
    errors = top_errors(simulate_top(verilog))
    assert not errors, f"{len(errors)} misses, first {errors[0]}"


def test_top_testbench_sees_a_converter_fed_past_its_latch(sbox, tmp_path):
    _, verilog = sbox
    bypassed = tmp_path / "sbox_tel.v"
    bypassed.write_text(verilog.read_text().replace(".D(e_held[3])", ".D(e[3])"))
    errors = top_errors(simulate_top(bypassed))
    assert any("converter D changed" in error for error in errors), errors


def good_top_output():
    lines = []
    for e, k in TOP_VECTORS:
        lines += ["discharge 000 000 0 0", f"vector {e} {k} held {k << 6 | e:03x} changes 0"]
        bits = k << 6 | e
        lines += [f"pair {position} " + ("103 409" if bits >> position & 1 else "409 105")
                  for position in range(12)]
        lines += [f"output {position} " + ("1500 1790" if s1(e ^ k) >> position & 1 else "1790 1500")
                  for position in range(4)]
    return "\n".join(lines) + "\n"


def test_reader_of_the_top_testbench():
    good = good_top_output()
    assert top_errors(good) == []
    # pair 0 of e = k = 0 with its rails in the wrong order, and an output rail that never rose
    assert len(top_errors(good.replace("pair 0 409 105", "pair 0 105 409", 1))) == 1
    assert "never rose" in top_errors(good.replace("output 0 1790 1500", "output 0 1790 -1", 1))[0]
    assert "changed in 3 steps" in top_errors(good.replace("changes 0", "changes 3", 1))[0]
    assert "hold 001" in top_errors(good.replace("held 000", "held 001", 1))[0]
    assert "end of discharge" in top_errors(good.replace("discharge 000 000 0 0", "discharge 001 000 0 0", 1))[0]
    with pytest.raises(AssertionError, match="printed 143 lines, expected 144"):
        top_errors(good.replace("output 3 1790 1500\n", "", 1))
    with pytest.raises(AssertionError, match="cannot read"):
        top_errors(good.replace("pair 1 409 105", "pair 1 409", 1))
    with pytest.raises(AssertionError, match="cycle 1 shows e=62"):
        top_errors(good.replace("vector 63 63", "vector 62 63", 1))


# the bit stored in each TEL_DFFR of the top

STORE_LINE = re.compile(r"stored (\d+) (\d+) ([01xz]{4})$")


def store_errors(output):
    seen = set()
    errors = []
    for line in output.splitlines():
        if not line.startswith("stored"):
            continue
        match = STORE_LINE.match(line)
        assert match, f"cannot read testbench line {line!r}"
        e, k = int(match[1]), int(match[2])
        assert (e, k) not in seen, f"e={e} k={k} printed twice"
        seen.add((e, k))
        expected = f"{s1(e ^ k):04b}"
        if match[3] != expected:
            errors.append(f"e={e} k={k}: flops of s[3:0] store {match[3]}, expected {expected}")
    assert len(seen) == 4096, f"the testbench printed {len(seen)} of 4096 vectors"
    return errors


def test_top_flops_store_s1(sbox):
    _, verilog = sbox
    errors = store_errors(simulate_top(verilog, STORE_BENCH, "sbox_store_tb"))
    assert not errors, f"{len(errors)} of 4096 vectors stored wrong, first {errors[0]}"


def test_store_testbench_sees_a_flop_on_crossed_rails(sbox, tmp_path):
    _, verilog = sbox
    crossed = tmp_path / "sbox_tel.v"
    text = verilog.read_text()
    old = ".D(s_pair[2]), .D_N(s_pair_n[2])"
    assert old in text
    crossed.write_text(text.replace(old, ".D(s_pair_n[2]), .D_N(s_pair[2])"))
    errors = store_errors(simulate_top(crossed, STORE_BENCH, "sbox_store_tb"))
    assert len(errors) == 4096, errors[:3]


def test_reader_of_the_store_testbench():
    good = "\n".join(f"stored {e} {k} {s1(e ^ k):04b}" for e in range(64) for k in range(64))
    assert store_errors(good) == []
    assert store_errors(good.replace("stored 0 0 1110", "stored 0 0 1111")) == [
        "e=0 k=0: flops of s[3:0] store 1111, expected 1110"]
    assert len(store_errors(good.replace("stored 0 0 1110", "stored 0 0 111x"))) == 1
    with pytest.raises(AssertionError, match="4095 of 4096"):
        store_errors(good.replace("stored 0 0 1110", ""))
    with pytest.raises(AssertionError, match="cannot read"):
        store_errors(good.replace("stored 0 0 1110", "stored 0 0 111"))
    with pytest.raises(AssertionError, match="printed twice"):
        store_errors(good + "\nstored 0 0 1110")


def test_build_fails_when_a_row_cell_has_no_instance(tmp_path, monkeypatch, capsys):
    from tel import cells

    monkeypatch.setattr(cells, "CELLS", {**cells.CELLS, "TEL_AND2": None, "TEL_DECAP_MIM": None})
    assert block.main(["--rtl", str(ROOT / "block/sbox.v"), "--out", str(tmp_path)]) == 1
    assert "row cells with no instance in sbox_tel: TEL_DECAP_MIM" in capsys.readouterr().err


def test_netlist_is_identical_on_a_second_run(sbox, tmp_path):
    assert block.main(["--rtl", str(ROOT / "block/sbox.v"), "--out", str(tmp_path)]) == 0
    first = (tmp_path / "sbox_tel.v").read_text()
    _, verilog = sbox
    assert first.splitlines()[1:] == verilog.read_text().splitlines()[1:]


@pytest.mark.parametrize("deep_first", [True, False])
def test_gate_with_inputs_from_different_levels_is_refused(deep_first):
    # a AND b meets c at the second gate, with c on either pin; the buffer on c is then bypassed
    second = ("$_AND_", 10, 4, 100) if deep_first else ("$_AND_", 4, 10, 100)
    core = block.dualrail(logic([("$_AND_", 2, 3, 10), second]))
    last = next(instance for instance in core.instances if instance.cell == "TEL_AND2" and instance.level == 2)
    pin = 1 if deep_first else 0
    buffer, inverted = last.inputs[pin]
    assert buffer.cell == "TEL_INV"
    last.inputs[pin] = (buffer.inputs[0][0], inverted)
    with pytest.raises(MappingError, match="not all from level 1"):
        block.check_levels(core)


def test_top_testbench_runs_at_the_blocks_clock():
    clock = read_sdc_clock(ROOT / "block/sbox.sdc")
    text = TOP_BENCH.read_text()
    low = int(re.search(r"localparam LOW_NS = (\d+);", text).group(1))
    high_steps = int(re.search(r"localparam HIGH_STEPS = (\d+);", text).group(1))
    assert high_steps * 1e-3 == pytest.approx(clock.high_ns)
    assert low + high_steps * 1e-3 == pytest.approx(clock.period_ns)
