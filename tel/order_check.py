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
UNITS = {"margin": "ps", "charge": "fC", "delta": "ps", "separation": "ps"}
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

# TEL_DFFR with 1 stored in every cycle, same clock and load as above, and beside it a grid of
# cells that store 0 in the first cycle and take D first by 0.25 ps steps in the second. Each
# cell of the grid has its own sources, and the third CLK rise launches what it stored. Delta and
# the launch of each grid cell are read from Q to Q_N, so a swapped edge reads negative. D first
# is the direction that needs the wider separation on the extracted cell; with D_N first a tie
# already stores 0, below what either search resolves.
FLIP_FLOP_ROWS = {"delta": "order_delta_tel_dffr_1", "charge": "order_charge_tel_dffr_1", "separation": "dffr_separation_d_first_ps"}
GRID_STEP = 0.25
GRID_POINTS = 21
FLIP_FLOP_DECK = """* second opinion on TEL_DFFR's benches at the typical corner
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {netlist}
.temp 25
vdd vdd 0 1.2
vgrid grid_vdd 0 1.2
vhigh high 0 1.2
vclk clk 0 pulse(0 1.2 1n 50p 50p 2.45n 5n)
vd d 0 pulse(0 1.2 1.1n 50p 50p 2.45n 5n)
vd_n d_n 0 pulse(0 1.2 1.4n 50p 50p 2.15n 5n)
xcell d d_n clk high q q_n vdd 0 TEL_DFFR
cq q 0 5f
cq_n q_n 0 5f
{grid}
.control
tran 2p 11.6n 0 10p
meas tran late_less_asserted trig v(q) val=0.6 rise=3 targ v(q_n) val=0.6 rise=3
meas tran supply_mean avg i(vdd) from=5.5n to=10.5n
let delta_ps = late_less_asserted * 1e12
let charge_fc = -supply_mean * 5n * 1e15
echo second_delta = $&delta_ps
echo second_charge = $&charge_fc
{measures}
.endc
.end
"""


def grid_lines(points=GRID_POINTS):
    """Sources, cells and measures of the separation grid."""
    lines = []
    measures = []
    for point in range(points):
        late = 6.1 + point * GRID_STEP * 1e-3
        lines.append(f"vd_{point} d_{point} 0 pwl(0 0 1.4n 0 1.45n 1.2 3.6n 1.2 3.65n 0 6.1n 0 6.15n 1.2 8.6n 1.2 8.65n 0)")
        lines.append(f"vd_n_{point} d_n_{point} 0 pwl(0 0 1.1n 0 1.15n 1.2 3.6n 1.2 3.65n 0 {late:.7f}n 0 {late + 0.05:.7f}n 1.2 8.6n 1.2 8.65n 0)")
        lines.append(f"xgrid_{point} d_{point} d_n_{point} clk high q_{point} q_n_{point} grid_vdd 0 TEL_DFFR")
        lines.append(f"cq_{point} q_{point} 0 5f")
        lines.append(f"cq_n_{point} q_n_{point} 0 5f")
        measures.append(f"meas tran grid_{point} trig v(q_{point}) val=0.6 rise=3 targ v(q_n_{point}) val=0.6 rise=3")
        measures.append(f"echo grid_{point} = $&grid_{point}")
    return "\n".join(lines), "\n".join(measures)


POINTS = {"TEL_AND2": (DECK, ROWS), "SR2TEL_X1": (CONVERTER_DECK, CONVERTER_ROWS), "TEL_DFFR": (FLIP_FLOP_DECK, FLIP_FLOP_ROWS)}
# the separation search of the bench halves a tenth of the 300 ps estimate six times
BENCH_RESOLUTION = 0.1 * 300 / 2 ** 6
GRID = re.compile(r"^grid_(\d+)\s*=\s*(\S+)\s*$")


class CheckError(Exception):
    pass


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2"))
    if not (root / "libs.tech").is_dir():
        root = root / "ihp-sg13g2"
    if not (root / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file():
        raise CheckError(f"no ihp-sg13g2 ngspice models under {root}; set PDK_ROOT")
    return root


def simulate(netlist, work, kit, cell="TEL_AND2", grid_points=GRID_POINTS):
    deck, rows = POINTS[cell]
    grid, measures = grid_lines(grid_points)
    log = run_deck(netlist, work, kit, cell, f"order_check_{cell.lower()}",
                   lambda path: deck.format(kit=kit, netlist=path, grid=grid, measures=measures))
    figures = read_second(log, {name: row for name, row in rows.items() if name != "separation"})
    if "separation" in rows:
        figures["separation"] = grid_separation(log, grid_points)
    return figures


def run_deck(netlist, work, kit, cell, name, write):
    """Runs the deck that write makes from the netlist's path in work, one thread, and returns the log."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"{netlist} is missing; run signoff extract signoff/tel.toml {cell} first")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not installed")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    osdi = kit / "libs.tech/ngspice/osdi/psp103.osdi"
    (work / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    (work / f"{name}.sp").write_text(write(netlist.resolve()))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode}; see {work / f'{name}.log'}")
    return log


def grid_separation(log, points=GRID_POINTS):
    """Least separation of the grid from which every point up stores the 1, in ps."""
    launches = {}
    for line in log.splitlines():
        match = GRID.match(line)
        if match:
            try:
                launches[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise CheckError(f"cannot read a number in {line.strip()!r}") from None
    missing = sorted(set(range(points)) - set(launches))
    if missing:
        raise CheckError(f"the second simulation printed no launch for grid points {missing}")
    if launches[points - 1] <= 0:
        raise CheckError(f"the grid's widest separation, {(points - 1) * GRID_STEP} ps, stores no 1")
    point = points - 1
    while point > 0 and launches[point - 1] > 0:
        point -= 1
    return point * GRID_STEP


def read_second(log, rows=ROWS, figure=FIGURE):
    figures = {}
    for line in log.splitlines():
        if line.startswith("Error") or "failed!" in line:
            raise CheckError(f"ngspice: {line.strip()}")
        match = figure.match(line)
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
        if name == "separation":
            # each search brackets the least separation from above, the bench to its resolution
            # and the grid to its step, so the two brackets must overlap
            within = -GRID_STEP < difference < BENCH_RESOLUTION
        else:
            within = abs(difference) <= tolerance * abs(second[name])
        agree = agree and within
        if name == "separation":
            verdict = "agrees" if within else "lies outside the two searches' steps"
        else:
            verdict = "agrees" if within else f"differs by more than {tolerance:.0%}"
        lines.append(
            f"{name}: bench {bench[name]:.3f} {UNITS[name]}, second simulation {second[name]:.3f} {UNITS[name]}, {verdict}"
        )
    return lines, agree


def main(argv=None):
    parser = argparse.ArgumentParser(description="second simulation of one point of the order bench")
    parser.add_argument("--netlist", default="build/extracted/TEL_AND2.spice")
    parser.add_argument("--converter-netlist", default="build/extracted/SR2TEL_X1.spice")
    parser.add_argument("--flip-flop-netlist", default="build/extracted/TEL_DFFR.spice")
    parser.add_argument("--values", default="build/signoff/tel/spec/values.csv")
    parser.add_argument("--work", default="build/order/check")
    arguments = parser.parse_args(argv)
    netlists = {"TEL_AND2": arguments.netlist, "SR2TEL_X1": arguments.converter_netlist, "TEL_DFFR": arguments.flip_flop_netlist}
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
