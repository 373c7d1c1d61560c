import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# table grids
# Slews are the 20-80% transition of a linear input ramp and loads the lumped capacitance on
# each output rail. The gap ends must lie where the side input has settled, so that a further
# step moves no delay by more than END_FLATNESS_PS.
SLEWS_PS = (15, 50, 150, 400)
LOADS_FF = (1, 4, 12, 80)
GAPS_PS = (-1400, -1200, -500, -200, -80, -30, 0, 30, 80, 200, 500, 1200, 1400)
END_FLATNESS_PS = 1.0

# liberty thresholds, share of the supply
LOWER = 0.2
MIDDLE = 0.5
UPPER = 0.8

# deck timing, ps
EDGE = 50
REARM = 50
CLOCK = 300
QUIET = 400
WAIT = 300
TAIL = 1000
STEP = 5

ARCS = {
    "TEL_AND2.Y": (("A", "B"), "later"),
    "TEL_AND2.Y_N": (("A_N", "B_N"), "earlier"),
    "TEL_INV.Y": (("A_N",), "single"),
    "TEL_INV.Y_N": (("A",), "single"),
    "TEL_AND2.Y.clock": (("CLK",), "clock"),
    "TEL_AND2.Y_N.clock": (("CLK",), "clock"),
    "TEL_INV.Y.clock": (("CLK",), "clock"),
    "TEL_INV.Y_N.clock": (("CLK",), "clock"),
    "SR2TEL_X1.Y.asserted": (("CLK",), "clock"),
    "SR2TEL_X1.Y.late": (("CLK",), "clock"),
    "SR2TEL_X1.Y_N.asserted": (("CLK",), "clock"),
    "SR2TEL_X1.Y_N.late": (("CLK",), "clock"),
}

# the applied ramps come from ideal sources and must match the grid to this
APPLIED_TOLERANCE_PS = 0.5

LINE = re.compile(r"^\s*((?:gap|slew|load|and2|inv|sr2tel)_[a-z0-9_]*)\s*=\s*(\S+)")


class TableError(Exception):
    pass


# deck

def _ps(value):
    return f"{round(value, 3):g}p"


def _indices(prefix, values):
    return [f"{prefix}{index:02d}" if prefix == "g" else f"{prefix}{index}" for index in range(len(values))]


def _points():
    """Instance name and parameters of every table point, in the deck's order."""
    gaps = _indices("g", GAPS_PS)
    slews = _indices("s", SLEWS_PS)
    loads = _indices("l", LOADS_FF)
    points = []
    for gap_name, gap in zip(gaps, GAPS_PS):
        for slew_name, slew in zip(slews, SLEWS_PS):
            for load_name, load in zip(loads, LOADS_FF):
                points.append((f"and2_{gap_name}_{slew_name}_{load_name}", "and2_point", f"gap={_ps(gap)} slew={_ps(slew)} load={load:g}f"))
    for kind in ("inv", "and2_clock", "inv_clock", "sr2tel_d1", "sr2tel_d0"):
        for slew_name, slew in zip(slews, SLEWS_PS):
            for load_name, load in zip(loads, LOADS_FF):
                subckt = "sr2tel_point" if kind.startswith("sr2tel") else f"{kind}_point"
                extra = f" d={kind[-1]}" if kind.startswith("sr2tel") else ""
                points.append((f"{kind}_{slew_name}_{load_name}", subckt, f"slew={_ps(slew)} load={load:g}f{extra}"))
    return points


TABLE_NOTE = """
* One instance is one table point, and all of them run in one transient. Every cell starts from
* the operating point with CLK and its inputs low, which is the state that a long low phase
* leaves. Every input rises as a linear ramp whose 20-80% time is the point's slew. The
* measured CLK rise starts at clock. The data inputs of TEL_AND2 and TEL_INV start to rise at
* least {quiet} after that edge has ended, so CLK never sets their output time. The gap ends
* lie where a further step moves no delay by more than {flatness:g} ps. The run stops {tail}
* after the last input ramp has ended."""

MISMATCH_NOTE = """
* The point is the table deck's TEL_AND2 with both pairs aligned, at the middle slew and load
* of its grids. Each mismatch sample prints the delay of both rails and Y's less Y_N's."""

DECK_HEAD = """
.param edge = {edge}
.param rearm = {rearm}
.param clock = {clock}
.param first = {first}
.param second = {second}

* KLU solved the table deck 16% faster than the default solver, to the same printed figures.
.option klu

.subckt rail p params: start=0 slew=30p
.param ramp = {{slew / {span_share:g}}}
vp p 0 pwl(0 0 {{start}} 0 {{start + ramp}} {{vdd}})
.ends rail

vsupply supply 0 {{vdd}}
xclk clk rail start={{clock}} slew={{edge * {span_share:g}}}

* TEL_AND2 data arcs
* A_N and B_N carry the gap and rise first, as for an output of 0, so Y_N is the asserted rail.
* The earlier of them starts at first. A and B carry the same gap, and the later of them starts
* at second. The side input of each pair thus lies between the two trigger inputs, which keeps
* the run short. Every point starts its trigger ramps together, because ramps that start
* together share the run's time steps.
.subckt and2_point clk supply params: gap=0 slew=30p load=5f
xa_n a_n rail start={{first + (abs(gap) - gap) / 2}} slew={{slew}}
xb_n b_n rail start={{first + (abs(gap) + gap) / 2}} slew={{slew}}
xa a rail start={{second - (abs(gap) + gap) / 2}} slew={{slew}}
xb b rail start={{second - (abs(gap) - gap) / 2}} slew={{slew}}
xcell a a_n b b_n clk y y_n supply 0 TEL_AND2
cy y 0 {{load}}
cy_n y_n 0 {{load}}
.ends and2_point

.subckt inv_point clk supply params: slew=30p load=5f
xa_n a_n rail start={{first}} slew={{slew}}
xa a rail start={{second}} slew={{slew}}
xcell a a_n clk y y_n supply 0 TEL_INV
cy y 0 {{load}}
cy_n y_n 0 {{load}}
.ends inv_point

* CLK arcs, every input rail high from rearm on, before the measured rise
.subckt and2_clock_point supply params: slew=30p load=5f
xclk clk rail start={{clock}} slew={{slew}}
xa a rail start={{rearm}} slew={{edge * {span_share:g}}}
xb b rail start={{rearm}} slew={{edge * {span_share:g}}}
xa_n a_n rail start={{rearm}} slew={{edge * {span_share:g}}}
xb_n b_n rail start={{rearm}} slew={{edge * {span_share:g}}}
xcell a a_n b b_n clk y y_n supply 0 TEL_AND2
cy y 0 {{load}}
cy_n y_n 0 {{load}}
.ends and2_clock_point

.subckt inv_clock_point supply params: slew=30p load=5f
xclk clk rail start={{clock}} slew={{slew}}
xa a rail start={{rearm}} slew={{edge * {span_share:g}}}
xa_n a_n rail start={{rearm}} slew={{edge * {span_share:g}}}
xcell a a_n clk y y_n supply 0 TEL_INV
cy y 0 {{load}}
cy_n y_n 0 {{load}}
.ends inv_clock_point

* SR2TEL_X1 CLK arcs, D steady from the start
.subckt sr2tel_point supply params: d=1 slew=30p load=5f
xclk clk rail start={{clock}} slew={{slew}}
vd d 0 {{d * vdd}}
xcell d clk y y_n supply 0 SR2TEL_X1
cy y 0 {{load}}
cy_n y_n 0 {{load}}
.ends sr2tel_point
"""


def _rails(kind):
    if kind == "and2":
        return "a b a_n b_n y y_n"
    if kind == "inv":
        return "a a_n y y_n"
    return "clk y y_n"


def _widest_ramp():
    return max(SLEWS_PS) / (UPPER - LOWER)


def first_time():
    """Start of the earlier ramp of the pair that rises first, QUIET after CLK's edge has ended."""
    return CLOCK + EDGE + QUIET


def second_time():
    """Start of the later ramp of the pair that rises second, WAIT after the first pair's trigger
    at the widest gap."""
    return first_time() + WAIT + max(abs(gap) for gap in GAPS_PS)


def stop_time():
    return second_time() + _widest_ramp() + TAIL


def _head(title, command, note):
    text = note.format(flatness=END_FLATNESS_PS, quiet=f"{QUIET} ps", tail=f"{TAIL} ps") + DECK_HEAD.format(
        edge=_ps(EDGE),
        rearm=_ps(REARM),
        clock=_ps(CLOCK),
        first=_ps(first_time()),
        second=_ps(second_time()),
        span_share=UPPER - LOWER,
    )
    return [f"* {title}", f"* Generated by python3 -m tel.railtime.tables {command}; change the generator, not this file.", text.rstrip("\n")]


def _control_head():
    return [
        "",
        ".control",
        "set num_threads=1",
        f"tran {_ps(STEP)} {_ps(stop_time())} 0 {_ps(STEP)}",
        f"let level_low = {LOWER:g} * v(supply)[0]",
        f"let level_middle = {MIDDLE:g} * v(supply)[0]",
        f"let level_high = {UPPER:g} * v(supply)[0]",
    ]


def deck_text():
    """The table deck, as benches/railtime.sp holds it."""
    lines = _head("Rail delays and slews of TEL_AND2, TEL_INV and SR2TEL_X1 over input gap, slew and load",
                  "--deck benches/railtime.sp", TABLE_NOTE)
    lines.append("")
    lines.append("* points")
    points = _points()
    for name, subckt, parameters in points:
        clock = "clk " if subckt in ("and2_point", "inv_point") else ""
        lines.append(f"x{name} {clock}supply {subckt} {parameters}")

    lines.append("")
    lines.append("* only the measured nodes are kept, to hold the run's memory down")
    lines.append(".save v(supply)")
    for name, subckt, _ in points:
        kind = "and2" if subckt == "and2_point" else "inv" if subckt == "inv_point" else "clock"
        lines.append(".save " + " ".join(f"v(x{name}.{rail})" for rail in _rails(kind).split()))

    lines += _control_head()
    lines += [
        "set separator = _",
        "set dot = .",
        "set low = r20",
        "set middle = r50",
        "set high = r80",
        "",
        "* grids",
    ]
    for prefix, unit, values in (("gap", "ps", GAPS_PS), ("slew", "ps", SLEWS_PS), ("load", "ff", LOADS_FF)):
        for index, value in zip(_indices(prefix[0], values), values):
            lines.append(f"echo {prefix}_{index}_{unit} = {value:g}")

    gaps = " ".join(_indices("g", GAPS_PS))
    slews = " ".join(_indices("s", SLEWS_PS))
    loads = " ".join(_indices("l", LOADS_FF))
    lines += [
        "",
        "* rising crossings at 20, 50 and 80% of the supply",
        "foreach gap " + gaps,
        "  foreach slew " + slews,
        "    foreach load " + loads,
        "      set point = and2$separator$gap$separator$slew$separator$load",
        f"      foreach rail {_rails('and2')}",
    ]
    lines += _crossings("        ")
    lines += ["      end", "    end", "  end", "end"]
    for kind in ("inv", "and2_clock", "inv_clock", "sr2tel_d1", "sr2tel_d0"):
        rails = _rails("inv" if kind == "inv" else "clock")
        lines += [
            "foreach slew " + slews,
            "  foreach load " + loads,
            f"    set point = {kind}$separator$slew$separator$load",
            f"    foreach rail {rails}",
        ]
        lines += _crossings("      ")
        lines += ["    end", "  end", "end"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def mismatch_point():
    """Slew and load of the mismatch deck's one TEL_AND2, the middle of each grid."""
    return SLEWS_PS[len(SLEWS_PS) // 2], LOADS_FF[len(LOADS_FF) // 2]


def mismatch_deck_text():
    """One TEL_AND2 with both pairs aligned, whose rail delays are read in every mismatch sample."""
    slew, load = mismatch_point()
    lines = _head("TEL_AND2 rail delays at one table point with both pairs aligned, for their spread under mismatch",
                  "--mismatch-deck benches/railtime_mismatch.sp", MISMATCH_NOTE)
    lines += [
        "",
        f"xpoint clk supply and2_point gap=0p slew={_ps(slew)} load={load:g}f",
    ]
    lines += _control_head()
    for name, rail in (("true_input", "a"), ("false_input", "a_n"), ("y", "y"), ("y_n", "y_n")):
        lines.append(f"meas tran {name} when v(xpoint.{rail})=$&level_middle rise=1")
    lines += [
        "let delay_y_ps = (y - true_input) * 1e12",
        "let delay_y_n_ps = (y_n - false_input) * 1e12",
        "let difference_ps = delay_y_ps - delay_y_n_ps",
        "echo delay_y_ps = $&delay_y_ps",
        "echo delay_y_n_ps = $&delay_y_n_ps",
        "echo difference_ps = $&difference_ps",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _crossings(indent):
    return [
        f"{indent}meas tran $point$separator$rail$separator${level} when v(x$point$dot$rail)=$&level_{level} rise=1"
        for level in ("low", "middle", "high")
    ]


# run output

def _read_log(path):
    """Every measure and grid line of the log, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    measures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise TableError(f"{path} line {number}: cannot read a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path} line {number}: {name} is {value}")
        if name in measures and measures[name] != value:
            raise TableError(f"{path} line {number}: {name} is printed twice with different values")
        measures[name] = value
    return measures


def _grid(measures, name, letter, unit, path):
    values = []
    while True:
        key = f"{name}_{letter}{len(values):02d}_{unit}" if letter == "g" else f"{name}_{letter}{len(values)}_{unit}"
        if key not in measures:
            break
        values.append(measures[key])
    stray = [key for key in measures if key.startswith(f"{name}_{letter}") and key.endswith(f"_{unit}")]
    if len(stray) != len(values):
        raise TableError(f"{path}: the {name} grid's indices are not 0 to {len(values) - 1} without a hole")
    if not values:
        raise TableError(f"{path}: no {name} grid")
    return values


class _Run:
    def __init__(self, measures, path):
        self.measures = measures
        self.path = path

    def crossing(self, point, rail, level):
        name = f"{point}_{rail}_{level}"
        if name not in self.measures:
            raise TableError(f"{self.path}: no {name}; the run is void")
        return self.measures[name] * 1e12

    def ramp(self, point, rail, slew):
        """Middle crossing of an input ramp, after its 20-80% time is held to the point's slew."""
        applied = self.crossing(point, rail, "r80") - self.crossing(point, rail, "r20")
        if abs(applied - slew) > APPLIED_TOLERANCE_PS:
            raise TableError(f"{self.path}: {point} drives {rail.upper()} with a {applied:.2f} ps slew, not the grid's {slew:g} ps")
        return self.crossing(point, rail, "r50")

    def output(self, point, rail, start):
        middle = self.crossing(point, rail, "r50")
        delay = middle - start
        if delay <= 0:
            raise TableError(f"{self.path}: {point} {rail.upper()} crosses {-delay:.1f} ps before its input")
        return delay, self.crossing(point, rail, "r80") - self.crossing(point, rail, "r20")


def read_run(run_dir, corner=None):
    """Tables from the log of one run of the deck; the corner defaults to $SIGNOFF_CORNER, then
    to the run folder's name."""
    run_dir = Path(run_dir)
    path = run_dir / "run.log"
    measures = _read_log(path)
    gaps = _grid(measures, "gap", "g", "ps", path)
    slews = _grid(measures, "slew", "s", "ps", path)
    loads = _grid(measures, "load", "l", "ff", path)
    run = _Run(measures, path)
    shape = (len(slews), len(loads))
    data = {name: {"delay_ps": _empty(shape, len(gaps) if name in ("TEL_AND2.Y", "TEL_AND2.Y_N") else None),
                   "slew_ps": _empty(shape, len(gaps) if name in ("TEL_AND2.Y", "TEL_AND2.Y_N") else None)} for name in ARCS}

    def store(arc, indices, delay, slew):
        cell = data[arc]
        for key, value in (("delay_ps", delay), ("slew_ps", slew)):
            target = cell[key]
            for index in indices[:-1]:
                target = target[index]
            target[indices[-1]] = value

    for gap_index, gap in enumerate(gaps):
        for slew_index, slew in enumerate(slews):
            for load_index in range(len(loads)):
                point = f"and2_g{gap_index:02d}_s{slew_index}_l{load_index}"
                indices = (gap_index, slew_index, load_index)
                for arc, (first, second) in (("TEL_AND2.Y_N", ("a_n", "b_n")), ("TEL_AND2.Y", ("a", "b"))):
                    first_crossing = run.ramp(point, first, slew)
                    second_crossing = run.ramp(point, second, slew)
                    applied = second_crossing - first_crossing
                    if abs(applied - gap) > APPLIED_TOLERANCE_PS:
                        raise TableError(f"{path}: {point} applies a {applied:.2f} ps gap on {arc}, not the grid's {gap:g} ps")
                    crossings = (first_crossing, second_crossing)
                    start = max(crossings) if ARCS[arc][1] == "later" else min(crossings)
                    rail = "y" if arc == "TEL_AND2.Y" else "y_n"
                    store(arc, indices, *run.output(point, rail, start))

    for slew_index, slew in enumerate(slews):
        for load_index in range(len(loads)):
            indices = (slew_index, load_index)
            point = f"inv_s{slew_index}_l{load_index}"
            store("TEL_INV.Y_N", indices, *run.output(point, "y_n", run.ramp(point, "a", slew)))
            store("TEL_INV.Y", indices, *run.output(point, "y", run.ramp(point, "a_n", slew)))
            for kind, cell in (("and2_clock", "TEL_AND2"), ("inv_clock", "TEL_INV")):
                point = f"{kind}_s{slew_index}_l{load_index}"
                clock = run.ramp(point, "clk", slew)
                store(f"{cell}.Y.clock", indices, *run.output(point, "y", clock))
                store(f"{cell}.Y_N.clock", indices, *run.output(point, "y_n", clock))
            for bit, asserted, late in ((1, "Y", "Y_N"), (0, "Y_N", "Y")):
                point = f"sr2tel_d{bit}_s{slew_index}_l{load_index}"
                clock = run.ramp(point, "clk", slew)
                store(f"SR2TEL_X1.{asserted}.asserted", indices, *run.output(point, asserted.lower(), clock))
                store(f"SR2TEL_X1.{late}.late", indices, *run.output(point, late.lower(), clock))

    if corner is None:
        corner = os.environ.get("SIGNOFF_CORNER") or run_dir.name
    arcs = {name: Arc(ARCS[name][0], ARCS[name][1], values["delay_ps"], values["slew_ps"]) for name, values in data.items()}
    where = run_dir.resolve()
    if where.is_relative_to(Path.cwd()):
        where = where.relative_to(Path.cwd())
    return Tables(f"tel.railtime.tables from {where}", corner, slews, loads, gaps, arcs)


def _empty(shape, gaps):
    table = [[None] * shape[1] for _ in range(shape[0])]
    if gaps is None:
        return table
    return [[[None] * shape[1] for _ in range(shape[0])] for _ in range(gaps)]


# tables

@dataclass
class Arc:
    inputs: tuple
    trigger: str
    delay_ps: list
    slew_ps: list


def _axis(values, name, source, signed=False):
    if not isinstance(values, list) or len(values) < 2:
        raise TableError(f"{source}: {name} is not a list of two or more numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{source}: {name} holds {value!r}, not a number")
    if any(second <= first for first, second in zip(values, values[1:])):
        raise TableError(f"{source}: {name} is not ascending")
    if not signed and values[0] < 0:
        raise TableError(f"{source}: {name} starts below 0")
    return [float(value) for value in values]


def _matrix(values, shape, where):
    """The nested lists of a table as floats, after their shape and numbers are checked."""
    if not shape:
        if isinstance(values, bool) or not isinstance(values, (int, float)) or not math.isfinite(values):
            raise TableError(f"{where}: {values!r} is not a number")
        return float(values)
    if not isinstance(values, list) or len(values) != shape[0]:
        size = len(values) if isinstance(values, list) else "no list"
        raise TableError(f"{where}: {size} entries where the grid has {shape[0]}")
    return [_matrix(value, shape[1:], f"{where}[{index}]") for index, value in enumerate(values)]


def _bracket(grid, value):
    """Index of the lower grid point and the fraction of the step to value."""
    for index in range(len(grid) - 1):
        if value <= grid[index + 1]:
            return index, (value - grid[index]) / (grid[index + 1] - grid[index])
    return len(grid) - 2, 1.0


class Tables:
    def __init__(self, generated, corner, slew_ps, load_ff, gap_ps, arcs, source="tables"):
        self.generated = generated
        self.corner = corner
        self.slew_ps = _axis(slew_ps, "slew_ps", source)
        self.load_ff = _axis(load_ff, "load_ff", source)
        self.gap_ps = _axis(gap_ps, "gap_ps", source, signed=True)
        if 0 not in self.gap_ps:
            raise TableError(f"{source}: gap_ps does not hold 0")
        if not isinstance(arcs, dict):
            raise TableError(f"{source}: arcs is not a mapping")
        missing = [name for name in ARCS if name not in arcs]
        if missing:
            raise TableError(f"{source}: no arc {', '.join(missing)}")
        unknown = [name for name in arcs if name not in ARCS]
        if unknown:
            raise TableError(f"{source}: unknown arc {', '.join(unknown)}")
        self.arcs = {}
        for name, (inputs, trigger) in ARCS.items():
            arc = arcs[name]
            if tuple(arc.inputs) != inputs or arc.trigger != trigger:
                raise TableError(f"{source}: arc {name} has inputs {list(arc.inputs)} and trigger {arc.trigger!r}, not {list(inputs)} and {trigger!r}")
            shape = (len(self.slew_ps), len(self.load_ff))
            if len(inputs) == 2:
                shape = (len(self.gap_ps),) + shape
            self.arcs[name] = Arc(inputs, trigger, _matrix(arc.delay_ps, shape, f"{source}: {name} delay_ps"),
                                  _matrix(arc.slew_ps, shape, f"{source}: {name} slew_ps"))

    def _arc(self, name):
        if name not in self.arcs:
            raise TableError(f"no arc {name} in the tables of {self.corner}")
        return self.arcs[name]

    def _lookup(self, name, key, gap_ps, slew_ps, load_ff):
        arc = self._arc(name)
        for what, value in (("gap", gap_ps), ("slew", slew_ps), ("load", load_ff)):
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
                raise TableError(f"{name}: {what} {value!r} is not a number")
        if len(arc.inputs) == 2 and gap_ps is None:
            raise TableError(f"{name}: a two-input arc needs a gap")
        if len(arc.inputs) != 2 and gap_ps is not None:
            raise TableError(f"{name}: a gap is given to a one-input arc")
        if slew_ps is None or load_ff is None:
            raise TableError(f"{name}: slew and load are both needed")
        for what, value, grid, unit in (("slew", slew_ps, self.slew_ps, "ps"), ("load", load_ff, self.load_ff, "fF")):
            if not grid[0] <= value <= grid[-1]:
                raise TableError(f"{name}: {what} {value:g} {unit} lies outside the grid's {grid[0]:g} to {grid[-1]:g} {unit}")
        table = getattr(arc, key)
        axes = [(self.slew_ps, slew_ps), (self.load_ff, load_ff)]
        if gap_ps is not None:
            # the gap ends are settled points, so a gap beyond them takes the end's value
            gap_ps = min(max(gap_ps, self.gap_ps[0]), self.gap_ps[-1])
            axes.insert(0, (self.gap_ps, gap_ps))
        brackets = [_bracket(grid, value) for grid, value in axes]
        total = 0.0
        for corner in range(2 ** len(brackets)):
            weight = 1.0
            entry = table
            for axis, (index, fraction) in enumerate(brackets):
                upper = (corner >> axis) & 1
                weight *= fraction if upper else 1 - fraction
                entry = entry[index + upper]
            if weight:
                total += weight * entry
        return total

    def delay(self, arc, gap_ps, slew_ps, load_ff):
        """Delay in ps; gap_ps is a number for the two-input arcs and None for the others."""
        return self._lookup(arc, "delay_ps", gap_ps, slew_ps, load_ff)

    def slew(self, arc, gap_ps, slew_ps, load_ff):
        """Output 20-80% slew in ps, looked up as delay() is."""
        return self._lookup(arc, "slew_ps", gap_ps, slew_ps, load_ff)

    def as_dict(self):
        return {
            "generated": self.generated,
            "corner": self.corner,
            "slew_ps": self.slew_ps,
            "load_ff": self.load_ff,
            "gap_ps": self.gap_ps,
            "arcs": {name: {"inputs": list(arc.inputs), "trigger": arc.trigger, "delay_ps": arc.delay_ps, "slew_ps": arc.slew_ps}
                     for name, arc in self.arcs.items()},
        }

    def dump(self, path):
        # the generated key goes on the first line, which names the file's maker
        text = json.dumps(self.as_dict(), indent=1)
        Path(path).write_text("{" + text[1:].lstrip() + "\n")


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    try:
        data = json.loads(text, parse_constant=lambda name: math.nan)
    except ValueError as error:
        raise TableError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise TableError(f"{path}: not a JSON object")
    missing = [key for key in ("generated", "corner", "slew_ps", "load_ff", "gap_ps", "arcs") if key not in data]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    arcs = {}
    if not isinstance(data["arcs"], dict):
        raise TableError(f"{path}: arcs is not a mapping")
    for name, arc in data["arcs"].items():
        if not isinstance(arc, dict) or any(key not in arc for key in ("inputs", "trigger", "delay_ps", "slew_ps")):
            raise TableError(f"{path}: arc {name} lacks inputs, trigger, delay_ps or slew_ps")
        arcs[name] = Arc(tuple(arc["inputs"]), arc["trigger"], arc["delay_ps"], arc["slew_ps"])
    return Tables(data["generated"], data["corner"], data["slew_ps"], data["load_ff"], data["gap_ps"], arcs, source=str(path))


# figures

def end_steps(tables, key="delay_ps"):
    """Greatest change from the point before each gap end to the end, over both two-input arcs."""
    worst = 0.0
    for arc in tables.arcs.values():
        if len(arc.inputs) != 2:
            continue
        table = getattr(arc, key)
        for before, end in ((1, 0), (-2, -1)):
            for slew_index in range(len(tables.slew_ps)):
                for load_index in range(len(tables.load_ff)):
                    step = abs(table[end][slew_index][load_index] - table[before][slew_index][load_index])
                    worst = max(worst, step)
    return worst


def figures(tables):
    return {
        "gap_end_step_ps": end_steps(tables),
        "gap_end_step_slew_ps": end_steps(tables, "slew_ps"),
    }


# second opinions
# The rails testbench drives TEL_AND2 with 50 ps rail-to-rail edges (30 ps from 20% to 80%) into
# 5 fF a rail, and so does the order bench for SR2TEL_X1. A figure is the corner prefix and the
# name below, in ps. Its CLK arc of Y_N has B_N low, where the table's has every input high, so
# that one is not compared.
BENCH_SLEW_PS = 30
BENCH_LOAD_FF = 5
AGREEMENT = 0.05
RAILS_FIGURES = {
    "ab_to_y": ("TEL_AND2.Y", 0),
    "a_n_b_n_to_y_n": ("TEL_AND2.Y_N", 0),
    "a_to_y": ("TEL_AND2.Y", -300),
    "b_to_y": ("TEL_AND2.Y", 300),
    "a_n_to_y_n": ("TEL_AND2.Y_N", 300),
    "b_n_to_y_n": ("TEL_AND2.Y_N", -300),
    "clk_to_y": ("TEL_AND2.Y.clock", None),
}
ORDER_ROWS = {
    "order_delay_sr2tel_1_asserted": "SR2TEL_X1.Y.asserted",
    "order_delay_sr2tel_1_late": "SR2TEL_X1.Y_N.late",
    "order_delay_sr2tel_0_asserted": "SR2TEL_X1.Y_N.asserted",
    "order_delay_sr2tel_0_late": "SR2TEL_X1.Y.late",
}
RAILS_PREFIX = {"typ_1p20V_25C": "typ", "slow_1p08V_125C": "slow"}


def rails_references(path, corner):
    """(name, arc, gap, ps) of the rails testbench's printed figures at the corner."""
    if corner not in RAILS_PREFIX:
        raise TableError(f"the rails testbench has no pass for corner {corner}")
    prefix = RAILS_PREFIX[corner]
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(rf"^{prefix}_([a-z_]+)_ps\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in RAILS_FIGURES:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise TableError(f"{path} line {number}: cannot read a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path} line {number}: {match.group(1)} is {value}")
        found[match.group(1)] = value
    missing = [name for name in RAILS_FIGURES if name not in found]
    if missing:
        raise TableError(f"{path}: no {prefix} figure {', '.join(missing)}")
    return [(f"rails {name}", *RAILS_FIGURES[name], found[name]) for name in RAILS_FIGURES]


def order_references(path, corner):
    """(row, arc, None, ps) of the order bench's SR2TEL_X1 delays in signoff's values table."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split(",")[:4] != ["row", "where", "value", "unit"]:
        raise TableError(f"{path}: no header row,where,value,unit")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) < 4 or fields[0] not in ORDER_ROWS or fields[1] != corner:
            continue
        if fields[3] != "ps":
            raise TableError(f"{path} line {number}: {fields[0]} is in {fields[3]}, not ps")
        try:
            value = float(fields[2])
        except ValueError:
            raise TableError(f"{path} line {number}: cannot read a number in {line!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path} line {number}: {fields[0]} is {value}")
        if fields[0] in found:
            raise TableError(f"{path} line {number}: {fields[0]} at {corner} is given twice")
        found[fields[0]] = value
    missing = [row for row in ORDER_ROWS if row not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)} at {corner}")
    return [(row, ORDER_ROWS[row], None, found[row]) for row in ORDER_ROWS]


def compare(tables, references, slew_ps=BENCH_SLEW_PS, load_ff=BENCH_LOAD_FF):
    """Rows of (name, table ps, bench ps, difference in percent of the bench's, agrees)."""
    rows = []
    for name, arc, gap, expected in references:
        if expected <= 0:
            raise TableError(f"{name}: a bench delay of {expected:g} ps")
        value = tables.delay(arc, gap, slew_ps, load_ff)
        difference = 100 * (value - expected) / expected
        rows.append((name, value, expected, difference, abs(difference) <= 100 * AGREEMENT))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="rail delay tables of the rail-timing pass")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--deck", help="write the table deck here")
    action.add_argument("--mismatch-deck", help="write the mismatch deck here")
    action.add_argument("--post", action="store_true", help="signoff post script: tables.json from the run in $SIGNOFF_DIR")
    action.add_argument("--run", help="run folder whose run.log to read; writes --out")
    action.add_argument("--compare", help="tables.json to hold against the rails testbench and the order bench")
    parser.add_argument("--out", help="tables.json to write with --run")
    parser.add_argument("--corner", help="corner of --run; default: $SIGNOFF_CORNER, then the folder's name")
    parser.add_argument("--rails", help="log of the rails testbench, for --compare")
    parser.add_argument("--values", help="signoff's spec/values.csv, for --compare")
    arguments = parser.parse_args(argv)
    try:
        if arguments.deck or arguments.mismatch_deck:
            text = deck_text() if arguments.deck else mismatch_deck_text()
            Path(arguments.deck or arguments.mismatch_deck).write_text(text)
            return 0
        if arguments.compare:
            if not arguments.rails or not arguments.values:
                raise TableError("--compare needs --rails and --values")
            tables = load(arguments.compare)
            references = rails_references(arguments.rails, tables.corner) + order_references(arguments.values, tables.corner)
            rows = compare(tables, references)
            for name, value, expected, difference, agrees in rows:
                print(f"{name}: table {value:.1f} ps, bench {expected:.1f} ps, {difference:+.1f}%{'' if agrees else ' DISAGREES'}")
            print(f"second_opinion_worst_pct = {max(abs(row[3]) for row in rows):.3g}")
            return 0 if all(row[4] for row in rows) else 1
        if arguments.post:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise TableError("no $SIGNOFF_DIR; --post runs under signoff")
            run_dir, out = Path(folder), Path(folder) / "tables.json"
        else:
            if not arguments.out:
                raise TableError("--run needs --out")
            run_dir, out = Path(arguments.run), Path(arguments.out)
        tables = read_run(run_dir, arguments.corner)
        tables.dump(out)
        for name, value in figures(tables).items():
            print(f"{name} = {value:.6g}")
        return 0
    except TableError as error:
        print(f"railtime tables: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
