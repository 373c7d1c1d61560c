import argparse
import re
import sys
from pathlib import Path

from tel import order_check
from tel.order_check import CheckError

CORNER = "typ_1p20V_25C"
TOLERANCE = 0.02
ROWS = {"delay": "dffr_fall_q_n_0_delay", "transition": "dffr_fall_q_n_0_transition"}
FIGURE = re.compile(r"^second_(delay|transition)\s*=\s*(\S+)\s*$")

# TEL_DFFR with 0 stored by a reset at power-up and kept by D_N rising first in every high phase,
# CLK from a pulse source whose edges last 1 ns over 0.6 (1 ns from 20 to 80%), an 8 ns period
# and 1 fF on each output. D and D_N fall only once CLK is low. The second CLK fall is timed on
# Q_N by trigger-to-target measures, so a rising edge or the other output reads differently.
DECK = """* second opinion on the fall bench, TEL_DFFR with 0 stored at the typical corner
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
vreset reset_b 0 pwl(0 0 0.2n 0 0.25n 1.2)
vclk clk 0 pulse(0 1.2 1n 1.666667n 1.666667n 3n 8n)
vd_n d_n 0 pulse(0 1.2 2.8n 50p 50p 4.6n 8n)
vd d 0 pulse(0 1.2 3.1n 50p 50p 4.3n 8n)
xcell d d_n clk reset_b q q_n vdd 0 TEL_DFFR
cq q 0 1f
cq_n q_n 0 1f
.control
tran 1p 16n 0 5p
meas tran fall_delay trig v(clk) val=0.6 fall=2 targ v(q_n) val=0.6 fall=2
meas tran fall_transition trig v(q_n) val=0.96 fall=2 targ v(q_n) val=0.24 fall=2
let delay_ps = fall_delay * 1e12
let transition_ps = fall_transition * 1e12
echo second_delay = $&delay_ps
echo second_transition = $&transition_ps
.endc
.end
"""


def simulate(netlist, work, kit):
    log = order_check.run_deck(netlist, work, kit, "TEL_DFFR", "dffr_fall_check",
                               lambda path: DECK.format(kit=kit, netlist=path))
    return read_second(log)


def read_second(log):
    return order_check.read_second(log, ROWS, FIGURE)


def compare(second, bench, tolerance=TOLERANCE):
    """Lines that describe each figure, and whether all of them agree within the tolerance."""
    lines = []
    agree = True
    for name in ROWS:
        within = abs(second[name] - bench[name]) <= tolerance * abs(second[name])
        agree = agree and within
        verdict = "agrees" if within else f"differs by more than {tolerance:.0%}"
        lines.append(f"Q_N fall {name}, 0 stored: bench {bench[name]:.2f} ps, second simulation {second[name]:.2f} ps, {verdict}")
    return lines, agree


def main(argv=None):
    parser = argparse.ArgumentParser(description="second simulation of one point of TEL_DFFR's fall bench")
    parser.add_argument("--netlist", default="build/extracted/TEL_DFFR.spice")
    parser.add_argument("--values", default="build/signoff/tel/spec/values.csv")
    parser.add_argument("--work", default="build/dffr_fall/check")
    arguments = parser.parse_args(argv)
    try:
        bench = order_check.read_bench(arguments.values, CORNER, ROWS)
        second = simulate(arguments.netlist, arguments.work, order_check.kit_root())
        lines, agree = compare(second, bench)
    except CheckError as error:
        print(f"dffr fall check: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
