import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CORNER = "typ_1p20V_25C"
TOLERANCE = 0.02
ROWS = {"margin": "order_margin_tel_and2_11_aligned", "charge": "order_charge_tel_and2_11"}
CONVERTER_ROWS = {"delta": "order_delta_sr2tel_1"}
UNITS = {"margin": "ps", "charge": "fC", "delta": "ps"}
FIGURE = re.compile(r"^second_(margin|charge|delta)\s*=\s*(\S+)\s*$")

# TEL_AND2 at (A, B) = (1, 1), both pairs together, 300 ps delta, 5 fF a rail, 50 ps edges.
# A 5 ns clock and the third cycle keep this apart from the order bench's 3 ns clock and
# second cycle. Charge is the mean supply current over one period times the period.
DECK = """* second opinion on the order bench, TEL_AND2 (1, 1) aligned at the typical corner
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 1n 50p 50p 2.45n 5n)
va a 0 pulse(0 1.2 1.1n 50p 50p 2.45n 5n)
vb b 0 pulse(0 1.2 1.1n 50p 50p 2.45n 5n)
va_n a_n 0 pulse(0 1.2 1.4n 50p 50p 2.15n 5n)
vb_n b_n 0 pulse(0 1.2 1.4n 50p 50p 2.15n 5n)
xcell a a_n b b_n clk y y_n vdd 0 TEL_AND2
cy y 0 5f
cy_n y_n 0 5f
.control
tran 2p 15n
meas tran late_less_asserted trig v(y) val=0.6 rise=3 targ v(y_n) val=0.6 rise=3
meas tran supply_mean avg i(vdd) from=10n to=15n
let margin_ps = late_less_asserted * 1e12
let charge_fc = -supply_mean * 5n * 1e15
echo second_margin = $&margin_ps
echo second_charge = $&charge_fc
.endc
.end
"""


# SR2TEL_X1 with D tied high, same clock and load as above. Delta is read with one
# trigger-to-target measurement from Y to Y_N in the third cycle, so swapped rails read negative.
CONVERTER_DECK = """* second opinion on the order bench, SR2TEL_X1 with D = 1 at the typical corner
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 1n 50p 50p 2.45n 5n)
vd d 0 1.2
xcell d clk y y_n vdd 0 SR2TEL_X1
cy y 0 5f
cy_n y_n 0 5f
.control
tran 2p 15n
meas tran late_less_asserted trig v(y) val=0.6 rise=3 targ v(y_n) val=0.6 rise=3
let delta_ps = late_less_asserted * 1e12
echo second_delta = $&delta_ps
.endc
.end
"""

POINTS = {"TEL_AND2": (DECK, ROWS), "SR2TEL_X1": (CONVERTER_DECK, CONVERTER_ROWS)}


class CheckError(Exception):
    pass


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2"))
    if not (root / "libs.tech").is_dir():
        root = root / "ihp-sg13g2"
    if not (root / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file():
        raise CheckError(f"no ihp-sg13g2 ngspice models under {root}; set PDK_ROOT")
    return root


def simulate(netlist, work, kit, cell="TEL_AND2"):
    deck, rows = POINTS[cell]
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"{netlist} is missing; run signoff extract signoff/tel.toml {cell} first")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not installed")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    osdi = kit / "libs.tech/ngspice/osdi/psp103.osdi"
    (work / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    name = f"order_check_{cell.lower()}"
    (work / f"{name}.sp").write_text(deck.format(kit=kit, netlist=netlist.resolve()))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode}; see {work / f'{name}.log'}")
    return read_second(log, rows)


def read_second(log, rows=ROWS):
    figures = {}
    for line in log.splitlines():
        if line.startswith("Error") or "failed!" in line:
            raise CheckError(f"ngspice: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            try:
                figures[name] = float(value)
            except ValueError:
                raise CheckError(f"cannot read a number in {line.strip()!r}") from None
    for name in rows:
        if name not in figures:
            raise CheckError(f"the second simulation printed no {name}")
    return figures


def read_bench(values_csv, corner=CORNER, rows=ROWS):
    path = Path(values_csv)
    if not path.is_file():
        raise CheckError(f"{path} is missing; run signoff run signoff/tel.toml first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CheckError(f"{path} has no row, where and value columns")
        found = {}
        for number, line in enumerate(reader, 2):
            for name, row in rows.items():
                if line["row"] == row and line["where"] == corner:
                    try:
                        value = float(line["value"])
                    except (TypeError, ValueError):
                        raise CheckError(f"{path} line {number}: cannot read {line['value']!r} for {row}") from None
                    if name in found and found[name] != value:
                        raise CheckError(f"{path}: {row} has two values at {corner}")
                    found[name] = value
    for name, row in rows.items():
        if name not in found:
            raise CheckError(f"{path} holds no value of {row} at {corner}")
    return found


def compare(second, bench, tolerance=TOLERANCE):
    """Lines that describe each figure, and whether all of them agree within the tolerance."""
    lines = []
    agree = True
    for name in second:
        difference = second[name] - bench[name]
        within = abs(difference) <= tolerance * abs(second[name])
        agree = agree and within
        verdict = "agrees" if within else f"differs by more than {tolerance:.0%}"
        lines.append(
            f"{name}: bench {bench[name]:.3f} {UNITS[name]}, second simulation {second[name]:.3f} {UNITS[name]}, {verdict}"
        )
    return lines, agree


def main(argv=None):
    parser = argparse.ArgumentParser(description="second simulation of one point of the order bench")
    parser.add_argument("--netlist", default="build/extracted/TEL_AND2.spice")
    parser.add_argument("--converter-netlist", default="build/extracted/SR2TEL_X1.spice")
    parser.add_argument("--values", default="build/signoff/tel/spec/values.csv")
    parser.add_argument("--work", default="build/order/check")
    arguments = parser.parse_args(argv)
    netlists = {"TEL_AND2": arguments.netlist, "SR2TEL_X1": arguments.converter_netlist}
    agree = True
    try:
        kit = None
        for cell, (_, rows) in POINTS.items():
            bench = read_bench(arguments.values, rows=rows)
            kit = kit or kit_root()
            second = simulate(netlists[cell], arguments.work, kit, cell)
            lines, within = compare(second, bench)
            print("\n".join(lines))
            agree = agree and within
    except CheckError as error:
        print(f"order check: {error}", file=sys.stderr)
        return 1
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
