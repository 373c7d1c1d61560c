import math
from dataclasses import dataclass

from . import constraints, decks
from .decks import Deck, Edge, Run, Window
from .plan import CharacteriseError

# (kind, constrained pin role): the rail pair's two pins, the reset against the CLK fall, the high
# pulse of CLK capturing each bit, once after a change of the stored bit and once repeating it, and
# the low pulse of the reset that clears a stored 1, at three places in the low phase
PULSE_ROLES = ("change_1", "repeat_1", "change_0", "repeat_0")
# where the reset pulse's fall lies after the CLK fall of the capture that stores the 1, 50% to 50%
RESET_PULSE_PLACES = {"after_0p25": 0.25e-9, "after_0p5": 0.5e-9, "after_1p0": 1.0e-9}
KINDS = (("setup", "true"), ("setup", "false"), ("hold", "true"), ("hold", "false"),
         ("recovery", "reset"), ("removal", "reset"), *(("pulse", role) for role in PULSE_ROLES),
         *(("reset_pulse", role) for role in RESET_PULSE_PLACES))
# the kinds whose figure is a pulse width, searched over the transition of the pulsed pin alone
WIDTH_KINDS = ("pulse", "reset_pulse")

START = 0.2e-9
PREP_RAMP = 50e-12
PREP_HIGH = 1.0e-9
SETTLE = 0.25e-9
# The timed CLK rise follows, 50% to 50%, the CLK fall of the settled capture that stores the old
# bit, or the release of the reset that stores it, by the low phase of the block's clock (6 ns, 4 ns
# high), and a test holds it to that clock. The master rail that the old bit set floats high after
# the CLK fall until DELAY3 clears it, which at slow takes longer than half a nanosecond. A timed
# capture that found it still high would keep the old bit, so one that repeats the bit would pass
# with a high phase that cannot set the master again, and one that changes it would need more setup.
LOW_PHASE = 2.0e-9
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

# The launch after a reset pulse comes at least this long after RESET_B has risen, past the five
# stages from RESET_B to the slave, so that only the pulse's width is judged.
RESET_CLEAR = 0.8e-9

# the shortest high pulse is its two edges and this flat top, as in the kit's libraries
FLOOR = 1e-12

# The pair's 50% crossing follows that of the CLK fall by this much, as a TEL cell's outputs do in
# a block. A pair that stays high longer holds the arbiter's side low after the CLK fall and widens
# the window in which the master can still be set, so the reset checks come out optimistic.
DISCHARGE = 100e-12

# Every figure in the tables lies this far past the passing end of its search, for the searches'
# own accuracy (see constraints.OPTIONS). The capture bench applies the figures between index
# points, where a reset check decided within a picosecond would otherwise miss.
ALLOWANCE = 2e-12

# A point next to finished ones is searched in a narrow bracket around the figure they predict,
# this far to either side, and in the full bracket when a narrow end does not fail or pass as it
# must. A point with a single finished neighbour on its line gets a sixteenth of its full bracket.
WINDOW = 20e-12
SINGLE_SHARE = 1 / 16


def data_value(kind, role):
    """The bit whose rail rises first in the capture."""
    if kind in ("setup", "hold", "nominal"):
        if role not in ("true", "false"):
            raise CharacteriseError(f"{kind} of a {role} pin")
        return 1 if role == "true" else 0
    if kind == "pulse":
        if role not in PULSE_ROLES:
            raise CharacteriseError(f"pulse of a {role} capture")
        return int(role[-1])
    if kind == "reset_pulse":
        if role not in RESET_PULSE_PLACES:
            raise CharacteriseError(f"reset pulse {role} is not at a known place")
        return 1
    if kind in ("recovery", "removal"):
        return 1
    raise CharacteriseError(f"constraint kind {kind!r} is not one of a register's")


def stored_before(kind, role):
    """The bit stored ahead of the capture: the other one, 0 by the reset, or the same one where a pulse repeats it.

    A master rail of TEL_DFFR rises only once its own slave rail has cleared in the high phase,
    so a capture that repeats the stored bit can need a longer pulse than one that changes it.
    """
    value = data_value(kind, role)
    if kind in ("recovery", "removal"):
        return 0
    if (kind == "pulse" and role.startswith("repeat")) or kind == "reset_pulse":
        return value
    return 1 - value


def stored_by_capture(kind, role):
    """Whether a settled capture stores the bit ahead of the capture, rather than the reset: every
    1, and the 0 that a pulse repeats, which a block's flip-flop holds from a capture."""
    if kind in ("recovery", "removal"):
        return False
    return stored_before(kind, role) == 1 or (kind == "pulse" and role.startswith("repeat"))


def judged_value(kind, role):
    """The bit that a passing capture stores: that of the first rail, or 0 where the reset wins."""
    if kind in ("setup", "hold", "nominal"):
        if role not in ("true", "false"):
            raise CharacteriseError(f"{kind} of a {role} pin")
        return 1 if role == "true" else 0
    if kind == "pulse":
        return data_value(kind, role)
    if kind == "reset_pulse":
        data_value(kind, role)
        return 0
    if kind == "recovery":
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
    if kind == "reset_pulse":
        # clock_ramp is the ramp of the pulsed pin, RESET_B
        return clock_ramp + FLOOR, clock_ramp + 2 * REACH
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


def settled_fall(cell, edges):
    """The 50% crossing of the CLK fall of the settled capture among store_edges' edges."""
    return next(edge.start + edge.ramp / 2 for edge in edges if edge.pin == cell.clock and edge.direction == "fall")


def reset_pulse_run(cell, point, offset, timing, ramp, number, key):
    """One run: 1 stored by a settled capture, RESET_B low for offset in the low phase after it, and
    the launch at the next CLK rise, which must be 0.

    The pulse falls at its place after the capture's CLK fall and is offset long, both 50% to 50%.
    The launch comes a low phase of the block's clock after the CLK fall, or later where RESET_B
    has risen less than RESET_CLEAR before it.
    """
    kind, role, _, reset_slew = point
    register = cell.register
    reset_ramp = ramp(reset_slew)
    launch_ramp = ramp(LAUNCH_SLEW)
    if offset <= reset_ramp:
        raise CharacteriseError(f"a low pulse of {offset * 1e12:.1f} ps is no longer than its "
                                f"{reset_ramp * 1e12:.1f} ps edges")
    edges, _ = store_edges(cell, stored_before(kind, role), START)
    capture = next(edge.start for edge in edges if edge.pin == cell.clock and edge.direction == "rise")
    stored = settled_fall(cell, edges)
    low = stored + RESET_PULSE_PLACES[role]
    high = low + offset
    edges += [Edge(register.reset, "fall", low - reset_ramp / 2, reset_ramp),
              Edge(register.reset, "rise", high - reset_ramp / 2, reset_ramp)]
    launch = max(stored + LOW_PHASE, high + reset_ramp / 2 + RESET_CLEAR) - launch_ramp / 2
    edges.append(Edge(cell.clock, "rise", launch, launch_ramp))
    stop = launch + launch_ramp / 2 + LATE_ALLOWANCE * timing.late + GUARD
    window = Window("launch", cell.clock, "rise", capture, stop, key=key, launch=launch)
    return Run(number, {}, edges, LOAD * 1e-12, [window], stop, tuple(cell.inputs))


def capture_run(cell, point, offset, timing, ramp, number, key):
    """One run: a bit stored, one capture with the constrained edge at offset, and a launch that shows it.

    The reset stores 0 before the capture, or a settled capture stores the bit first (see
    stored_by_capture), a low phase of the block's clock ahead of the capture's CLK rise. The
    reset runs hold the reset from the start and release it at the offset.
    """
    kind, role, data_slew, clock_slew = point
    if kind == "reset_pulse":
        return reset_pulse_run(cell, point, offset, timing, ramp, number, key)
    register = cell.register
    value = data_value(kind, role)
    clock_ramp = ramp(clock_slew)
    data_ramp = ramp(PULSE_DATA_SLEW if kind == "pulse" else data_slew)
    launch_ramp = ramp(LAUNCH_SLEW)
    asserted = register.true_rail if value else register.false_rail
    late = register.false_rail if value else register.true_rail

    resets = kind in ("recovery", "removal")
    if resets:
        # the reset holds the 0 until its release at the offset, so nothing is left to clear
        edges = []
        capture = START + PREP_RAMP + SETTLE
    elif stored_by_capture(kind, role):
        edges, _ = store_edges(cell, stored_before(kind, role), START)
        capture = settled_fall(cell, edges) + LOW_PHASE - clock_ramp / 2
    else:
        edges = [Edge(register.reset, "rise", START, PREP_RAMP)]
        capture = START + PREP_RAMP / 2 + LOW_PHASE - clock_ramp / 2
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

    # the hold runs keep the other rail high until well after the CLK fall; elsewhere the pair
    # discharges after it, and a late rail that would rise only then stays low
    discharge = low if kind == "hold" else fall + DISCHARGE - data_ramp / 2
    late_start = arrival + timing.delta - data_ramp / 2
    if kind != "nominal" and late_start + data_ramp < discharge:
        edges += [Edge(late, "rise", late_start, data_ramp), Edge(late, "fall", discharge, data_ramp)]
    if kind == "hold":
        edges.append(Edge(asserted, "fall", fall + offset - data_ramp / 2, data_ramp))
    else:
        edges.append(Edge(asserted, "fall", max(discharge, arrival + data_ramp / 2 + GUARD), data_ramp))
    if resets:
        release = fall - offset if kind == "recovery" else fall + offset
        edges.append(Edge(register.reset, "rise", release - data_ramp / 2, data_ramp))

    # TEL_DFFR's master rail floats from the CLK fall until DELAY3 clears it, and a slave that took
    # it only in part can still fall back then, so the launch waits for the delay stage as well
    cleared = fall + clock_ramp / 2 + LATE_ALLOWANCE * timing.late
    launch = max(low + data_ramp, cleared) + SETTLE
    edges.append(Edge(cell.clock, "rise", launch, launch_ramp))
    stop = launch + launch_ramp / 2 + LATE_ALLOWANCE * timing.late + GUARD
    latest = max(edge.start + edge.ramp for edge in edges if edge.pin != cell.clock or edge.start < launch)
    if latest > launch:
        raise CharacteriseError(f"{cell.name} {kind} run: an input still moves at {latest * 1e12:.0f} ps, "
                                f"after the launch at {launch * 1e12:.0f} ps")
    window = Window("launch", cell.clock, "rise", capture, stop, key=key, launch=launch)
    return Run(number, {}, edges, LOAD * 1e-12, [window], stop, tuple(cell.inputs))


def predict(values, slews, i, j):
    """Where the figure at grid point (i, j) is expected from finished neighbours, or None.

    values maps (i, j) to a figure and slews gives the index of both axes. A plane through three
    neighbours gives one figure, two on the same row or column span from the nearer one to its
    straight extension, and a single neighbour gives its own figure. Returns (low, high, single).
    """
    if all(key in values for key in ((i - 1, j), (i, j - 1), (i - 1, j - 1))):
        centre = values[(i - 1, j)] + values[(i, j - 1)] - values[(i - 1, j - 1)]
        return centre, centre, False
    for index, near, far in ((i, (i - 1, j), (i - 2, j)), (j, (i, j - 1), (i, j - 2))):
        if near not in values:
            continue
        if far not in values:
            return values[near], values[near], True
        step = (slews[index] - slews[index - 1]) / (slews[index - 1] - slews[index - 2])
        extended = values[near] + (values[near] - values[far]) * step
        return min(values[near], extended), max(values[near], extended), False
    return None


def narrowed(full, expected, steps):
    """A narrow bracket inside the full one around an expected figure, and the steps that keep its resolution.

    The steps are as many as bring the narrow bracket down to the full bracket's width over
    2 ** steps. Returns None where the narrow bracket would not be narrower than the full one.
    """
    low, high = full
    if expected is None:
        return None
    centre_low, centre_high, single = expected
    reach = max(WINDOW, SINGLE_SHARE * (high - low)) if single else WINDOW
    narrow_low, narrow_high = max(low, centre_low - reach), min(high, centre_high + reach)
    if narrow_high - narrow_low >= high - low or narrow_low >= narrow_high:
        return None
    resolution = (high - low) / 2 ** steps
    count = max(1, math.ceil(math.log2((narrow_high - narrow_low) / resolution) - 1e-9))
    return narrow_low, narrow_high, count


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
        self.found = {}
        self.wave = -1
        self.current = []
        self.narrow = set()
        self.widened = []

    def pin(self, role):
        register = self.cell.register
        if role in PULSE_ROLES:
            return self.cell.clock
        if role in RESET_PULSE_PLACES:
            return register.reset
        return {"true": register.true_rail, "false": register.false_rail, "reset": register.reset}[role]

    def points(self):
        points = []
        for kind, role in KINDS:
            data_slews = (None,) if kind in WIDTH_KINDS else self.slews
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
        """The nominal figures of the bit that the run's launch carries when it passes."""
        kind, role, _, _ = point
        return self.timings[judged_value(kind, role) if kind == "reset_pulse" else data_value(kind, role)]

    def late(self, clock_slew):
        return max(timing.late for timing in self.timings.values())

    def _runs(self, offsets, label, first=0):
        return [capture_run(self.cell, point, offset, self.timing(point), self.ramp, first + number, (label, *point))
                for number, (point, offset) in enumerate(offsets.items())]

    def grid(self, point):
        kind, _, data_slew, clock_slew = point
        return (0 if data_slew is None else self.slews.index(data_slew)), self.slews.index(clock_slew)

    def waves(self):
        """Points in the order that lets each one start from its finished neighbours."""
        waves = {}
        for point in self.points():
            waves.setdefault(sum(self.grid(point)), []).append(point)
        return [waves[number] for number in sorted(waves)]

    def full(self, point):
        kind, _, data_slew, clock_slew = point
        data_ramp = self.ramp(PULSE_DATA_SLEW if data_slew is None else data_slew)
        return bracket(kind, data_ramp, self.ramp(clock_slew), self.late(clock_slew))

    def expected(self, point):
        kind, role, _, _ = point
        values = {self.grid(other): figure for other, figure in self.found.items() if other[:2] == (kind, role)}
        return predict(values, self.slews, *self.grid(point))

    def ends(self):
        """The ends deck of the next wave: narrow brackets where neighbours have finished, else full ones."""
        self.wave += 1
        self.current = self.waves()[self.wave]
        self.narrow = set()
        for point in self.current:
            low, high = self.full(point)
            narrow = narrowed((low, high), self.expected(point), self.steps)
            if narrow is None:
                self.searches[point] = constraints.Search(low, high, self.steps)
            else:
                self.searches[point] = constraints.Search(*narrow)
                self.narrow.add(point)
        return self._ends_deck(self.current, f"register_wave_{self.wave}_ends")

    def _ends_deck(self, points, name):
        runs = self._runs({point: self.searches[point].low for point in points}, "low")
        runs += self._runs({point: self.searches[point].high for point in points}, "high", len(runs))
        return Deck(self.cell, self.corner, name, runs, options=constraints.OPTIONS)

    def take_ends(self, figures):
        """Checks the ends of the wave; a narrow bracket whose end is wrong goes back to the full one."""
        self.widened = []
        for point in self.current:
            low_passes, high_passes, high_margin = self._ends_of(point, figures)
            if point in self.narrow:
                if low_passes or not high_passes:
                    self.searches[point] = constraints.Search(*self.full(point), self.steps)
                    self.widened.append(point)
                    continue
                self.searches[point].check_ends(low_passes, high_passes, high_margin, self.where(point))
                continue
            self._check_full(point, low_passes, high_passes, high_margin)

    def fallback(self):
        """The ends deck of the full brackets that replaced narrow ones, or None."""
        if not self.widened:
            return None
        return self._ends_deck(self.widened, f"register_wave_{self.wave}_full_ends")

    def take_fallback(self, figures):
        for point in self.widened:
            self._check_full(point, *self._ends_of(point, figures))
        self.widened = []

    def _ends_of(self, point, figures):
        if ("low", *point) not in figures or ("high", *point) not in figures:
            raise CharacteriseError(f"{self.where(point)}: no figure at an end of the bracket")
        low_passes, _ = self.judge(point, figures[("low", *point)])
        high_passes, high_margin = self.judge(point, figures[("high", *point)])
        return low_passes, high_passes, high_margin

    def _check_full(self, point, low_passes, high_passes, high_margin):
        search = self.searches[point]
        if point[0] in WIDTH_KINDS and low_passes:
            # the pulse cannot be shorter than its own edges, so that is its width
            search.floor(high_passes, high_margin, self.where(point))
            return
        search.check_ends(low_passes, high_passes, high_margin, self.where(point))

    def finished(self):
        return all(self.searches[point].finished for point in self.current)

    def judge(self, point, found):
        kind, role, _, clock_slew = point
        value = judged_value(kind, role)
        margin = constraints.margin(self.cell, value, found)
        passed = constraints.passes(margin, self.timings[value].delta)
        if kind == "pulse":
            passed = passed and all(moment is not None for moment in found["complete"].values())
        return passed, margin

    def step(self, number):
        self.offsets = {point: self.searches[point].middle() for point in self.current
                        if not self.searches[point].finished}
        return Deck(self.cell, self.corner, f"register_wave_{self.wave}_step_{number:02d}",
                    self._runs(self.offsets, "step"), options=constraints.OPTIONS)

    def take_step(self, figures):
        for point, offset in self.offsets.items():
            key = ("step", *point)
            if key not in figures:
                raise CharacteriseError(f"{self.where(point)}: no figure of this step")
            passed, found = self.judge(point, figures[key])
            self.searches[point].record(offset, passed, found)
        for point in self.current:
            if self.searches[point].finished:
                self.found[point] = self.searches[point].result(self.where(point))

    def where(self, point):
        kind, role, data_slew, clock_slew = point
        pin = self.pin(role)
        if kind == "pulse":
            return (f"{self.cell.name} {self.corner.name} high pulse width of {pin} capturing "
                    f"{data_value(kind, role)} with {stored_before(kind, role)} stored, {clock_slew} ns")
        if kind == "reset_pulse":
            return (f"{self.cell.name} {self.corner.name} low pulse width of {pin} "
                    f"{RESET_PULSE_PLACES[role] * 1e9:g} ns after the CLK fall with 1 stored, {clock_slew} ns")
        return (f"{self.cell.name} {self.corner.name} {kind} of {pin}, {data_slew} ns on {pin} "
                f"and {clock_slew} ns on {self.cell.clock}")

    def figure(self, point):
        """The table figure of a finished search."""
        return self.searches[point].result(self.where(point)) + ALLOWANCE

    def tables(self):
        out = {}
        for kind, role in KINDS:
            pin = self.pin(role)
            if kind in WIDTH_KINDS:
                # the longest of the pin's pulses at each of its transitions
                row = [self.figure((kind, role, None, slew)) for slew in self.slews]
                kept = out.get(("pulse", pin), [row])[0]
                out[("pulse", pin)] = [[max(pair) for pair in zip(kept, row)]]
                continue
            out[(kind, pin)] = [[self.figure((kind, role, data_slew, clock_slew)) for clock_slew in self.slews]
                                for data_slew in self.slews]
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
    drive(plan, execute)
    return plan.tables(), plan.slews, seconds


def drive(plan, execute):
    """Every wave of the plan in turn: its ends, the full ends of any that fell back, and its steps."""
    for _ in plan.waves():
        plan.take_ends(execute(plan.ends()))
        deck = plan.fallback()
        if deck is not None:
            plan.take_fallback(execute(deck))
        for point in plan.current:
            if plan.searches[point].finished:
                plan.found[point] = plan.searches[point].result(plan.where(point))
        for number in range(plan.steps):
            if plan.finished():
                break
            plan.take_step(execute(plan.step(number)))
        if not plan.finished():
            raise CharacteriseError(f"{plan.cell.name} {plan.corner.name}: wave {plan.wave} did not finish")
