from dataclasses import dataclass

from . import constraints, decks
from .decks import Deck, Edge, Run, Window
from .plan import CharacteriseError

# (kind, constrained pin role): the rail pair's two pins, the reset against the CLK fall, and the high pulse
KINDS = (("setup", "true"), ("setup", "false"), ("hold", "true"), ("hold", "false"),
         ("recovery", "reset"), ("removal", "reset"), ("pulse", "clock"))

START = 0.2e-9
PREP_RAMP = 50e-12
PREP_HIGH = 1.0e-9
SETTLE = 0.25e-9
GUARD = constraints.GUARD
LOAD = constraints.LOAD
LATE_ALLOWANCE = constraints.LATE_ALLOWANCE

# Every bracket reaches this far past the figure it is expected to hold: a capture that is
# decided inside the arbiter within 0.4 ns, a reset that has cleared the master within it.
REACH = 0.4e-9

# the rail that a pulse width run captures rises at this transition (ns), a TEL rail's, and the
# launch that reads the stored bit out is a CLK edge of the same transition at every point
PULSE_DATA_SLEW = 0.05
LAUNCH_SLEW = 0.05

# the shortest high pulse is its two edges and this flat top, as in the kit's libraries
FLOOR = 1e-12


def data_value(kind, role):
    """The bit whose rail rises first in the capture."""
    if kind in ("setup", "hold", "nominal"):
        if role not in ("true", "false"):
            raise CharacteriseError(f"{kind} of a {role} pin")
        return 1 if role == "true" else 0
    if kind in ("recovery", "removal", "pulse"):
        return 1
    raise CharacteriseError(f"constraint kind {kind!r} is not one of a register's")


def judged_value(kind, role):
    """The bit that a passing capture stores: that of the first rail, or 0 where the reset wins."""
    if kind in ("setup", "hold", "nominal"):
        if role not in ("true", "false"):
            raise CharacteriseError(f"{kind} of a {role} pin")
        return 1 if role == "true" else 0
    if kind in ("recovery", "pulse"):
        return 1
    if kind == "removal":
        return 0
    raise CharacteriseError(f"constraint kind {kind!r} is not one of a register's")


def bracket(kind, data_ramp, clock_ramp, late):
    """Offsets that must fail and pass, as (failing, passing)."""
    after = (data_ramp + clock_ramp) / 2 + GUARD
    if kind == "setup":
        return -after, after + REACH
    if kind == "hold":
        return -(after + REACH), after
    if kind in ("recovery", "removal"):
        return -(after + REACH), after + REACH
    if kind == "pulse":
        return clock_ramp + FLOOR, clock_ramp + late + REACH
    raise CharacteriseError(f"constraint kind {kind!r} is not one of a register's")


@dataclass
class Timing:
    """Nominal figures of one captured value at one CLK transition."""
    delta: float
    asserted: float
    late: float


def store_edges(cell, value, start):
    """Edges that release the reset and store value by a settled capture; returns them and the end of the cycle."""
    register = cell.register
    rail = register.true_rail if value else register.false_rail
    rise = start + PREP_RAMP + SETTLE
    fall = rise + PREP_RAMP + PREP_HIGH
    edges = [Edge(register.reset, "rise", start, PREP_RAMP),
             Edge(cell.clock, "rise", rise, PREP_RAMP),
             Edge(rail, "rise", rise + PREP_RAMP + GUARD, PREP_RAMP),
             Edge(cell.clock, "fall", fall, PREP_RAMP),
             Edge(rail, "fall", fall + PREP_RAMP + GUARD, PREP_RAMP)]
    return edges, fall + 2 * PREP_RAMP + GUARD


def capture_run(cell, point, offset, timing, ramp, number, key):
    """One run: the opposite bit stored, one capture with the constrained edge at offset, and a launch that shows it.

    The reset stores 0 before the capture, or 1 is stored by a settled capture first. The reset
    runs hold the reset from the start and release it at the offset.
    """
    kind, role, data_slew, clock_slew = point
    register = cell.register
    value = data_value(kind, role)
    clock_ramp = ramp(clock_slew)
    data_ramp = ramp(PULSE_DATA_SLEW if kind == "pulse" else data_slew)
    launch_ramp = ramp(LAUNCH_SLEW)
    asserted = register.true_rail if value else register.false_rail
    late = register.false_rail if value else register.true_rail

    resets = kind in ("recovery", "removal")
    if value:
        edges = [] if resets else [Edge(register.reset, "rise", START, PREP_RAMP)]
        end = START + PREP_RAMP
    else:
        edges, end = store_edges(cell, 1, START)
    capture = end + SETTLE
    rise = capture + clock_ramp / 2
    early = rise + clock_ramp / 2 + data_ramp / 2 + GUARD
    if kind == "pulse":
        if offset <= clock_ramp:
            raise CharacteriseError(f"a high pulse of {offset * 1e12:.1f} ps is no longer than its "
                                    f"{clock_ramp * 1e12:.1f} ps edges")
        fall = rise + offset
    else:
        fall = early + timing.delta + 1.5 * data_ramp + REACH + clock_ramp / 2 + GUARD

    if kind == "setup":
        arrival = fall - offset
    elif kind == "pulse":
        arrival = rise + timing.asserted
    else:
        arrival = early
    low = fall + clock_ramp / 2 + data_ramp + 2 * GUARD + max(timing.delta, REACH)
    edges += [Edge(cell.clock, "rise", capture, clock_ramp),
              Edge(asserted, "rise", arrival - data_ramp / 2, data_ramp),
              Edge(cell.clock, "fall", fall - clock_ramp / 2, clock_ramp)]
    if kind != "nominal":
        edges += [Edge(late, "rise", arrival + timing.delta - data_ramp / 2, data_ramp), Edge(late, "fall", low, data_ramp)]
    if kind == "hold":
        edges.append(Edge(asserted, "fall", fall + offset - data_ramp / 2, data_ramp))
    else:
        edges.append(Edge(asserted, "fall", low, data_ramp))
    if resets:
        release = fall - offset if kind == "recovery" else fall + offset
        edges.append(Edge(register.reset, "rise", release - data_ramp / 2, data_ramp))

    launch = low + data_ramp + SETTLE
    edges.append(Edge(cell.clock, "rise", launch, launch_ramp))
    stop = launch + launch_ramp / 2 + LATE_ALLOWANCE * timing.late + GUARD
    latest = max(edge.start + edge.ramp for edge in edges if edge.pin != cell.clock or edge.start < launch)
    if latest > launch:
        raise CharacteriseError(f"{cell.name} {kind} run: an input still moves at {latest * 1e12:.0f} ps, "
                                f"after the launch at {launch * 1e12:.0f} ps")
    window = Window("launch", cell.clock, "rise", capture, stop, key=key, launch=launch)
    return Run(number, {}, edges, LOAD * 1e-12, [window], stop, tuple(cell.inputs))


def nominal_run(cell, value, ramp, number):
    """A settled capture of value, with no late rail, and the launch that times both rails."""
    point = ("nominal", "true" if value else "false", PULSE_DATA_SLEW, LAUNCH_SLEW)
    timing = Timing(0.0, 0.0, constraints.NOMINAL_TAIL / LATE_ALLOWANCE)
    return capture_run(cell, point, 0.0, timing, ramp, number, ("nominal", value))


class Plan:
    """The searches of one register at one corner, deck by deck, in the order of constraints.Plan."""

    def __init__(self, cell, corner, slews, ramp, steps=constraints.STEPS):
        if cell.register is None:
            raise CharacteriseError(f"{cell.name}: not a register")
        self.cell, self.corner, self.ramp, self.steps = cell, corner, ramp, steps
        self.slews = constraints.slews_of(slews)
        self.timings = {}
        self.searches = {}
        self.offsets = {}

    def pin(self, role):
        register = self.cell.register
        return {"true": register.true_rail, "false": register.false_rail, "reset": register.reset,
                "clock": self.cell.clock}[role]

    def points(self):
        points = []
        for kind, role in KINDS:
            data_slews = (None,) if kind == "pulse" else self.slews
            points += [(kind, role, data_slew, clock_slew) for data_slew in data_slews for clock_slew in self.slews]
        return points

    def nominal(self):
        runs = [nominal_run(self.cell, value, self.ramp, number) for number, value in enumerate((1, 0))]
        return Deck(self.cell, self.corner, "register_nominal", runs, options=constraints.OPTIONS)

    def take_nominal(self, figures):
        for value in (1, 0):
            key = ("nominal", value)
            if key not in figures:
                raise CharacteriseError(f"{self.cell.name}: no nominal run for value {value}")
            crossings = figures[key]
            asserted, late = constraints.rails(self.cell, value)
            delta = crossings[late] - crossings[asserted]
            if delta <= 0:
                raise CharacteriseError(f"{self.cell.name} {self.corner.name}, {value} stored: "
                                        f"{late} rises before {asserted}")
            self.timings[value] = Timing(delta, crossings[asserted] - crossings["clock"],
                                         crossings[late] - crossings["clock"])

    def timing(self, point):
        kind, role, _, _ = point
        return self.timings[data_value(kind, role)]

    def late(self, clock_slew):
        return max(timing.late for timing in self.timings.values())

    def _runs(self, offsets, label, first=0):
        return [capture_run(self.cell, point, offset, self.timing(point), self.ramp, first + number, (label, *point))
                for number, (point, offset) in enumerate(offsets.items())]

    def ends(self):
        for point in self.points():
            kind, _, data_slew, clock_slew = point
            data_ramp = self.ramp(PULSE_DATA_SLEW if data_slew is None else data_slew)
            low, high = bracket(kind, data_ramp, self.ramp(clock_slew), self.late(clock_slew))
            self.searches[point] = constraints.Search(low, high, self.steps)
        runs = self._runs({point: search.low for point, search in self.searches.items()}, "low")
        runs += self._runs({point: search.high for point, search in self.searches.items()}, "high", len(runs))
        return Deck(self.cell, self.corner, "register_ends", runs, options=constraints.OPTIONS)

    def judge(self, point, found):
        kind, role, _, clock_slew = point
        value = judged_value(kind, role)
        margin = constraints.margin(self.cell, value, found)
        passed = constraints.passes(margin, self.timings[value].delta)
        if kind == "pulse":
            passed = passed and all(moment is not None for moment in found["complete"].values())
        return passed, margin

    def take_ends(self, figures):
        for point, search in list(self.searches.items()):
            if ("low", *point) not in figures or ("high", *point) not in figures:
                raise CharacteriseError(f"{self.where(point)}: no figure at an end of the bracket")
            low_passes, _ = self.judge(point, figures[("low", *point)])
            high_passes, high_margin = self.judge(point, figures[("high", *point)])
            if point[0] == "pulse" and low_passes:
                # the pulse cannot be shorter than its own edges, so that is its width
                search.floor(high_passes, high_margin, self.where(point))
                continue
            search.check_ends(low_passes, high_passes, high_margin, self.where(point))

    def step(self, number):
        self.offsets = {point: search.middle() for point, search in self.searches.items() if not search.finished}
        return Deck(self.cell, self.corner, f"register_step_{number:02d}", self._runs(self.offsets, "step"),
                    options=constraints.OPTIONS)

    def take_step(self, figures):
        for point, offset in self.offsets.items():
            key = ("step", *point)
            if key not in figures:
                raise CharacteriseError(f"{self.where(point)}: no figure of this step")
            passed, found = self.judge(point, figures[key])
            self.searches[point].record(offset, passed, found)

    def where(self, point):
        kind, role, data_slew, clock_slew = point
        pin = self.pin(role)
        if kind == "pulse":
            return f"{self.cell.name} {self.corner.name} high pulse width of {pin}, {clock_slew} ns"
        return (f"{self.cell.name} {self.corner.name} {kind} of {pin}, {data_slew} ns on {pin} "
                f"and {clock_slew} ns on {self.cell.clock}")

    def tables(self):
        out = {}
        for kind, role in KINDS:
            pin = self.pin(role)
            if kind == "pulse":
                point = lambda clock_slew: (kind, role, None, clock_slew)
                out[(kind, pin)] = [[self.searches[point(clock_slew)].result(self.where(point(clock_slew)))
                                     for clock_slew in self.slews]]
                continue
            out[(kind, pin)] = [[self.searches[(kind, role, data_slew, clock_slew)]
                                 .result(self.where((kind, role, data_slew, clock_slew)))
                                 for clock_slew in self.slews] for data_slew in self.slews]
        return out


def search(cell, corner, kit, folder, slews, ramp, thresholds, steps=constraints.STEPS):
    """Runs every search of the register at the corner; returns the tables, their index and the ngspice time."""
    plan = Plan(cell, corner, slews, ramp, steps)
    seconds = 0.0

    def execute(deck):
        nonlocal seconds
        decks.simulate_deck(deck, kit, folder / deck.name)
        seconds += deck.seconds
        return decks.evaluate(deck, thresholds)

    plan.take_nominal(execute(plan.nominal()))
    plan.take_ends(execute(plan.ends()))
    for number in range(steps):
        if all(search.finished for search in plan.searches.values()):
            break
        plan.take_step(execute(plan.step(number)))
    return plan.tables(), plan.slews, seconds
