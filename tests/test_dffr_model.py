from pathlib import Path

import pytest

from tel import dffr_model
from tel.dffr_model import Launch, ModelError

ROOT = Path(__file__).resolve().parent.parent
BITS = (0, 0, 1, 1, 0, 1, 0)
PORTS = ".subckt TEL_DFFR D D_N CLK RESET_B Q Q_N VDD VSS\n.ends\n"

# Behavioural flip-flops for the bench: each launches the bit it stored at the last CLK fall,
# its first rail after 0.1 ns and the other after 0.4 ns, or the reverse when SWAP is 1.
FLIP_FLOP = """`timescale 1ns / 1ps
module TEL_DFFR (D, D_N, CLK, RESET_B, Q, Q_N);
  input D, D_N, CLK, RESET_B;
  output reg Q = 1'b0, Q_N = 1'b0;
  reg decided = 1'b0, decision = 1'b0, stored = 1'b0;
  always @(D or D_N or CLK) if (CLK && !decided && (D || D_N)) begin decided = 1'b1; decision = D; end
  always @(negedge CLK) begin stored = RESET_B && decision; decided = 1'b0; Q = 1'b0; Q_N = 1'b0; end
  always @(posedge CLK)
    if (stored ^ SWAP) begin #0.1 Q = 1'b1; #0.3 Q_N = 1'b1; end
    else begin #0.1 Q_N = 1'b1; #0.3 Q = 1'b1; end
endmodule
"""


def log_text(rails, bits=BITS, finished=None):
    """A bench log with the rails of each launch as (Q, Q_N) rise times after the CLK rise, None for none."""
    lines = ["VCD info: nothing"]
    for number, (bit, (q, q_n)) in enumerate(zip(bits, rails), 1):
        clock = 1.0 + 6.0 * number
        times = ["none" if value is None else f"{clock + value:.3f}" for value in (q, q_n)]
        lines.append(f"launch {number} bit {bit} clock {clock:.3f} q {times[0]} q_n {times[1]}")
    lines.append(f"finished {len(rails) if finished is None else finished}")
    return "\n".join(lines) + "\n"


def right_rails(bits=BITS):
    return [(0.115, 0.425) if bit else (0.425, 0.111) for bit in bits]


def wrong(text):
    return dffr_model.wrong_first_rails(dffr_model.read_launches(text))


def test_right_rails_count_nothing():
    assert wrong(log_text(right_rails())) == 0


def test_each_wrong_first_rail_is_counted():
    rails = right_rails()
    rails[1] = (0.430, 0.432)
    rails[3] = (0.432, 0.430)
    assert wrong(log_text(rails)) == 2


def test_late_rail_model_reads_every_zero_wrong():
    # Q 2 ps before Q_N in every launch, as a model with the late-rail delay on both outputs
    assert wrong(log_text([(0.430, 0.432)] * len(BITS))) == BITS.count(0)


def test_tie_and_missing_rails_count_as_wrong():
    rails = right_rails()
    rails[0] = (0.3, 0.3)
    rails[2] = (None, None)
    rails[4] = (None, 0.1)
    rails[5] = (0.1, None)
    assert wrong(log_text(rails)) == 2
    assert dffr_model.first_rail(Launch(1, 0, 1.0, None, 1.1)) == "Q_N"
    assert dffr_model.first_rail(Launch(1, 1, 1.0, 1.2, 1.2)) is None


@pytest.mark.parametrize("q, q_n, rail", [(1.1, 1.2, "Q"), (1.2, 1.1, "Q_N")])
def test_first_rail_in_both_orders(q, q_n, rail):
    assert dffr_model.first_rail(Launch(1, 0, 1.0, q, q_n)) == rail


def test_rise_before_the_clock_fails():
    with pytest.raises(ModelError, match="launch 3: Q rises at .* before the CLK rise"):
        dffr_model.first_rail(Launch(3, 1, 19.0, 18.9, 19.4))


def test_sequence_without_both_changes_fails():
    bits = (0, 0, 1, 1, 1)
    with pytest.raises(ModelError, match="does not change the bit both ways"):
        wrong(log_text(right_rails(bits), bits))


@pytest.mark.parametrize("text, message", [
    ("", "did not finish"),
    (log_text(right_rails()).replace("finished 7\n", ""), "did not finish"),
    (log_text(right_rails(), finished=8), "finished 8 launches but printed launches"),
    (log_text(right_rails()).replace("launch 3 ", "launch 4 ", 1), "printed launches \\[1, 2, 4, 4"),
    (log_text(right_rails()).replace("launch 2 bit 0", "launch 2 bit x"), "line 3: cannot read"),
    (log_text(right_rails()).replace(" q_n ", " q_n 1.0x ", 1), "cannot read"),
    (log_text(right_rails()).replace("q_n 13.111", "q_n 13.1e"), "line 3: cannot read a time"),
    (log_text(right_rails()).replace("clock 7.000", "clock none"), "a launch with no CLK rise"),
    (log_text(right_rails()).replace("finished 7", "finished seven"), "cannot read"),
])
def test_garbled_or_truncated_log_fails(text, message):
    with pytest.raises(ModelError, match=message):
        dffr_model.read_launches(text)


# ports

def test_model_ports_against_the_netlist():
    model = "module TEL_DFFR (D, D_N, CLK, RESET_B, Q, Q_N);\nendmodule\n"
    dffr_model.check_ports(model, PORTS, "model", "netlist")
    with pytest.raises(ModelError, match="model has ports D D_N CLK Q Q_N, netlist has D D_N CLK RESET_B Q Q_N"):
        dffr_model.check_ports(model.replace("RESET_B, ", ""), PORTS, "model", "netlist")
    with pytest.raises(ModelError, match="netlist: no .subckt TEL_DFFR"):
        dffr_model.check_ports(model, PORTS.replace("TEL_DFFR", "TEL_DFF"), "model", "netlist")
    with pytest.raises(ModelError, match="model: no module TEL_DFFR"):
        dffr_model.check_ports("module OTHER (A);\n", PORTS, "model", "netlist")


def test_committed_model_has_the_cells_ports():
    definition = (ROOT / "cells" / "TEL_DFFR.cdl").read_text()
    dffr_model.check_ports((ROOT / dffr_model.MODEL).read_text(), definition, "model", "schematic")


# the bench itself

@pytest.mark.parametrize("swap, expected", [(0, 0), (1, len(BITS))])
def test_bench_reads_a_behavioural_flip_flop(tmp_path, swap, expected):
    model = tmp_path / "TEL_DFFR.v"
    model.write_text(FLIP_FLOP.replace("SWAP", f"1'b{swap}"))
    launches = dffr_model.read_launches(dffr_model.simulate(ROOT / dffr_model.BENCH, model, tmp_path))
    assert [launch.bit for launch in launches] == list(BITS)
    assert dffr_model.wrong_first_rails(launches) == expected


def test_committed_model_launches_the_stored_bit_first(tmp_path):
    launches = dffr_model.read_launches(dffr_model.simulate(ROOT / dffr_model.BENCH, ROOT / dffr_model.MODEL, tmp_path))
    assert [launch.bit for launch in launches] == list(BITS)
    assert dffr_model.wrong_first_rails(launches) == 0


def test_bench_launches_at_the_blocks_clock(tmp_path):
    model = tmp_path / "TEL_DFFR.v"
    model.write_text(FLIP_FLOP.replace("SWAP", "1'b0"))
    launches = dffr_model.read_launches(dffr_model.simulate(ROOT / dffr_model.BENCH, model, tmp_path))
    assert [later.clock - earlier.clock for earlier, later in zip(launches, launches[1:])] == [6.0] * (len(BITS) - 1)


def test_failing_compile_fails(tmp_path):
    model = tmp_path / "TEL_DFFR.v"
    model.write_text("module TEL_DFFR (\n")
    with pytest.raises(ModelError, match="iverilog exited"):
        dffr_model.simulate(ROOT / dffr_model.BENCH, model, tmp_path)


def test_main_fails_on_a_missing_log(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PORTS)
    arguments = ["--netlist", str(netlist), "--model", str(ROOT / dffr_model.MODEL), "--log", str(tmp_path / "none.log")]
    assert dffr_model.main(arguments) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_fails_on_a_missing_netlist(tmp_path, capsys):
    assert dffr_model.main(["--netlist", str(tmp_path / "none.spice"), "--log", str(tmp_path / "none.log")]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_main_prints_the_count(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PORTS)
    log = tmp_path / "bench.log"
    log.write_text(log_text([(0.430, 0.432)] * len(BITS)))
    assert dffr_model.main(["--netlist", str(netlist), "--model", str(ROOT / dffr_model.MODEL), "--log", str(log)]) == 0
    out = capsys.readouterr().out
    assert "wrong_first_rails = 4" in out
    assert "launch 1: 0 stored, Q first" in out


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dffr_model.shutil, "which", lambda tool: None)
    with pytest.raises(ModelError, match="iverilog is not installed"):
        dffr_model.simulate(ROOT / dffr_model.BENCH, ROOT / dffr_model.MODEL, tmp_path)
