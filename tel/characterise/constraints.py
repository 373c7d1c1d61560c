from dataclasses import dataclass

from . import decks
from .decks import Deck, Edge, Run, Window
from .plan import CharacteriseError

KINDS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))

# A change of the held input passes while the right rail rises first and the late rail follows
# it by at least this share of the cell's own delta for that value at the same CLK transition.
MARGIN_SHARE = 0.8

STEPS = 9
LOAD = 0.005
START = 0.2e-9
GUARD = 0.15e-9
NOMINAL_TAIL = 4e-9
LATE_ALLOWANCE = 1.5

# The searches run at a tenth of the tables' accuracy, which moves a margin by about 2 ps and
# halves their time. Their step is coarser than that.
OPTIONS = ".option klu method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-17"


@dataclass
class Search:
    """Bisection by a fixed count of steps between an offset that fails and one that passes."""
    low: float
    high: float
    steps: int = STEPS
    done: int = 0
    margin: float = None

    def __post_init__(self):
        if not self.low < self.high:
            raise CharacteriseError(f"search bracket {self.low:.4g} s to {self.high:.4g} s is empty")
        if self.steps < 1:
            raise CharacteriseError(f"a search of {self.steps} steps")

    @property
    def finished(self):
        return self.done >= self.steps

    def middle(self):
        return (self.low + self.high) / 2

    def check_ends(self, low_passes, high_passes, high_margin, where):
        if low_passes:
            raise CharacteriseError(f"{where}: passes at {self.low * 1e12:.1f} ps, the failing end of its bracket")
        if not high_passes:
            raise CharacteriseError(f"{where}: fails at {self.high * 1e12:.1f} ps, the passing end of its bracket")
        self.margin = high_margin

    def floor(self, high_passes, high_margin, where):
        """Ends a search whose failing end passes, where nothing shorter can be run."""
        if not high_passes:
            raise CharacteriseError(f"{where}: fails at {self.high * 1e12:.1f} ps, the passing end of its bracket")
        self.high, self.margin, self.done = self.low, high_margin, self.steps

    def record(self, offset, passed, margin):
        if self.finished:
            raise CharacteriseError(f"search step {self.done + 1} of {self.steps}")
        if not self.low < offset < self.high:
            raise CharacteriseError(f"offset {offset:.4g} s lies outside {self.low:.4g} s to {self.high:.4g} s")
        if passed:
            self.high, self.margin = offset, margin
        else:
            self.low = offset
        self.done += 1

    def result(self, where):
        """The passing end, once every step has run."""
        if not self.finished:
            raise CharacteriseError(f"{where}: the search ran {self.done} of {self.steps} steps")
        if self.margin is None:
            raise CharacteriseError(f"{where}: no offset of the search passed")
        return self.high


def judged_value(kind, direction):
    """The value of the held input whose order is judged: the new one for setup, the old one for hold."""
    old, new = (0, 1) if direction == "rise" else (1, 0)
    if kind == "setup":
        return new
    if kind == "hold":
        return old
    raise CharacteriseError(f"constraint kind {kind!r} is neither setup nor hold")


def rails(cell, value):
    """Asserted and late output of a cell with one condition, for a value of it."""
    if len(cell.outputs) != 2:
        raise CharacteriseError(f"{cell.name}: constraints need a single output pair")
    true_rail, false_rail = cell.outputs
    return (true_rail, false_rail) if value else (false_rail, true_rail)


def margin(cell, value, crossings):
    asserted, late = rails(cell, value)
    return crossings[late] - crossings[asserted]


def passes(margin_value, delta, share=MARGIN_SHARE):
    if delta <= 0:
        raise CharacteriseError(f"nominal delta of {delta * 1e12:.1f} ps; the order is wrong with the input settled")
    return margin_value >= share * delta


def slews_of(table_slews):
    """Three constraint points out of the delay index: both ends and the middle."""
    if len(table_slews) < 3:
        raise CharacteriseError("constraint tables need a delay index of three or more points")
    return (table_slews[0], table_slews[len(table_slews) // 2], table_slews[-1])


def nominal_deck(cell, corner, clock_slews, ramp):
    pin = cell.conditions[0]
    runs = []
    for clock_slew in clock_slews:
        for value in (1, 0):
            clock_ramp = ramp(clock_slew)
            stop = START + clock_ramp + NOMINAL_TAIL
            window = Window("rails", cell.clock, "rise", START, stop, key=("nominal", value, clock_slew))
            runs.append(Run(len(runs), {pin: value}, [Edge(cell.clock, "rise", START, clock_ramp)],
                            LOAD * 1e-12, [window], stop, tuple(cell.inputs)))
    return Deck(cell, corner, "constraint_nominal", runs, options=OPTIONS)


def bracket(kind, data_ramp, clock_ramp, late):
    """Offsets that must fail and pass: the input changing after the late rail, or settled before CLK moves."""
    settled = (data_ramp + clock_ramp) / 2 + GUARD
    after = late + data_ramp / 2 + GUARD
    if kind == "setup":
        return -after, settled
    if kind == "hold":
        return -settled, after
    raise CharacteriseError(f"constraint kind {kind!r} is neither setup nor hold")


def offset_run(cell, point, offset, late, ramp, number, key):
    """One run with the held input changing offset before (setup) or after (hold) the CLK crossing."""
    kind, direction, data_slew, clock_slew = point
    pin = cell.conditions[0]
    data_ramp, clock_ramp = ramp(data_slew), ramp(clock_slew)
    data_from_clock = -offset if kind == "setup" else offset
    centre = START + max(clock_ramp / 2, data_ramp / 2 - data_from_clock)
    data_middle = centre + data_from_clock
    stop = max(centre + LATE_ALLOWANCE * late, data_middle + data_ramp / 2) + GUARD
    edges = [Edge(cell.clock, "rise", centre - clock_ramp / 2, clock_ramp),
             Edge(pin, direction, data_middle - data_ramp / 2, data_ramp)]
    window = Window("rails", pin, direction, START, stop, key=key)
    old = 0 if direction == "rise" else 1
    return Run(number, {pin: old}, edges, LOAD * 1e-12, [window], stop, tuple(cell.inputs))


class Plan:
    """The searches of one cell at one corner, deck by deck."""

    def __init__(self, cell, corner, slews, ramp, steps=STEPS):
        if len(cell.conditions) != 1:
            raise CharacteriseError(f"{cell.name}: constraints are planned for one held input, "
                                    f"not {len(cell.conditions)}")
        self.cell, self.corner, self.ramp, self.steps = cell, corner, ramp, steps
        self.slews = slews_of(slews)
        self.deltas = {}
        self.reach = {}
        self.searches = {}
        self.offsets = {}

    def points(self):
        return [(kind, direction, data_slew, clock_slew) for kind, direction in KINDS
                for data_slew in self.slews for clock_slew in self.slews]

    def nominal(self):
        return nominal_deck(self.cell, self.corner, self.slews, self.ramp)

    def take_nominal(self, figures):
        for clock_slew in self.slews:
            for value in (1, 0):
                key = ("nominal", value, clock_slew)
                if key not in figures:
                    raise CharacteriseError(f"{self.cell.name}: no nominal run for value {value} at {clock_slew} ns")
                crossings = figures[key]
                asserted, late = rails(self.cell, value)
                self.deltas[(value, clock_slew)] = crossings[late] - crossings[asserted]
                where = f"{self.cell.name} {self.corner.name}, {self.cell.conditions[0]} = {value} at {clock_slew} ns"
                if self.deltas[(value, clock_slew)] <= 0:
                    raise CharacteriseError(f"{where}: {late} rises before {asserted} with the input settled")
                self.reach[(value, clock_slew)] = crossings[late] - crossings["clock"]

    def late(self, clock_slew):
        return max(self.reach[(0, clock_slew)], self.reach[(1, clock_slew)])

    def _runs(self, offsets, label, first=0):
        return [offset_run(self.cell, point, offset, self.late(point[3]), self.ramp, first + number, (label, *point))
                for number, (point, offset) in enumerate(offsets.items())]

    def ends(self):
        for point in self.points():
            kind, _, data_slew, clock_slew = point
            low, high = bracket(kind, self.ramp(data_slew), self.ramp(clock_slew), self.late(clock_slew))
            self.searches[point] = Search(low, high, self.steps)
        runs = self._runs({point: search.low for point, search in self.searches.items()}, "low")
        runs += self._runs({point: search.high for point, search in self.searches.items()}, "high", len(runs))
        return Deck(self.cell, self.corner, "constraint_ends", runs, options=OPTIONS)

    def judge(self, point, crossings):
        kind, direction, _, clock_slew = point
        value = judged_value(kind, direction)
        found = margin(self.cell, value, crossings)
        return passes(found, self.deltas[(value, clock_slew)]), found

    def take_ends(self, figures):
        for point, search in self.searches.items():
            if ("low", *point) not in figures or ("high", *point) not in figures:
                raise CharacteriseError(f"{self.where(point)}: no figure at an end of the bracket")
            low_passes, _ = self.judge(point, figures[("low", *point)])
            high_passes, high_margin = self.judge(point, figures[("high", *point)])
            search.check_ends(low_passes, high_passes, high_margin, self.where(point))

    def step(self, number):
        self.offsets = {point: search.middle() for point, search in self.searches.items()}
        return Deck(self.cell, self.corner, f"constraint_step_{number:02d}", self._runs(self.offsets, "step"),
                    options=OPTIONS)

    def take_step(self, figures):
        for point, search in self.searches.items():
            key = ("step", *point)
            if key not in figures:
                raise CharacteriseError(f"{self.where(point)}: no figure of this step")
            passed, found = self.judge(point, figures[key])
            search.record(self.offsets[point], passed, found)

    def where(self, point):
        kind, direction, data_slew, clock_slew = point
        return (f"{self.cell.name} {self.corner.name} {kind} of {self.cell.conditions[0]} {direction}, "
                f"{data_slew} ns on {self.cell.conditions[0]} and {clock_slew} ns on {self.cell.clock}")

    def tables(self):
        out = {}
        for kind, direction in KINDS:
            out[(kind, direction)] = [[self.searches[(kind, direction, data_slew, clock_slew)]
                                       .result(self.where((kind, direction, data_slew, clock_slew)))
                                       for clock_slew in self.slews] for data_slew in self.slews]
        return out


def search(cell, corner, kit, folder, slews, ramp, thresholds, steps=STEPS):
    """Runs every search of the cell at the corner; returns the tables, their index and the ngspice time."""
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
        plan.take_step(execute(plan.step(number)))
    return plan.tables(), plan.slews, seconds
