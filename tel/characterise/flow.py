import itertools
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import definition
from . import constraints, decks, measure, register
from .decks import Run, Deck, Edge, Window
from .plan import CharacteriseError, state_text

THRESHOLDS = {"delay": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}

# input slew (20 to 80%, ns) and output load (pF)
SLEWS = (0.02, 0.05, 0.15, 0.4, 1.0)
LOADS = (0.001, 0.005, 0.015, 0.04, 0.1)

START = 0.2e-9
SETTLE = 4e-9
CLOCK_RAMP = 50e-12
LEAKAGE_HOLD = 3e-9

# A side state that is slowest on a second edge only is timed too when it is slower there than the
# first edge's choice by more than this share. Below it the difference lies far inside the arcs
# check's 5%, and timing both would double the runs for coupling effects of a few tenths of a ps.
SIDE_STATE_TOLERANCE = 0.01


@dataclass
class Result:
    cell: object
    corner: object
    slews: tuple
    loads: tuple
    states: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)
    constraints: dict = field(default_factory=dict)
    constraint_slews: tuple = ()
    seconds: float = 0.0


def ramp(slew):
    return slew * 1e-9 / (THRESHOLDS["slew_upper"] - THRESHOLDS["slew_lower"])


def period(slew):
    return ramp(slew) + SETTLE


def outputs_rising(cell, before, after):
    return tuple(output for output in cell.outputs
                 if definition.evaluate(cell.functions[output], after)
                 and not definition.evaluate(cell.functions[output], before))


def arc_run(cell, arc, state, slew, load, number):
    """A run that times one arc in one side state at one table point."""
    edge_ramp = ramp(slew)
    length = period(slew)
    key_state = tuple(sorted(state.items()))
    base = {name: value for name, value in state.items() if name != cell.clock}
    edges, windows, origin = [], [], START
    if arc.stored is not None:
        edges, origin = register.store_edges(cell, arc.stored, START)
        origin += SETTLE
    if arc.pin == cell.clock:
        first, second = origin, origin + length
        edges += [Edge(cell.clock, "rise", first, edge_ramp), Edge(cell.clock, "fall", second, edge_ramp)]
        low = {**base, cell.clock: 0}
        high = {**base, cell.clock: 1}
        windows.append(Window("arc", arc.pin, "rise", first, second, arc.output, "rise",
                              outputs_rising(cell, low, high), (arc.name, key_state, slew, load, "rise")))
        windows.append(Window("arc", arc.pin, "fall", second, second + length, arc.output, "fall",
                              (), (arc.name, key_state, slew, load, "fall")))
        stop = second + length
    else:
        first = START + length
        edges += [Edge(cell.clock, "rise", START, edge_ramp), Edge(arc.pin, "rise", first, edge_ramp)]
        before = {**base, cell.clock: 1, arc.pin: 0}
        after = {**base, cell.clock: 1, arc.pin: 1}
        windows.append(Window("arc", arc.pin, "rise", first, first + length, arc.output, "rise",
                              outputs_rising(cell, before, after), (arc.name, key_state, slew, load, "rise")))
        stop = first + length
    initial = {name: value for name, value in base.items() if name != arc.pin}
    return Run(number, initial, edges, load * 1e-12, windows, stop, tuple(cell.inputs))


def selection_deck(cell, corner, slews, loads):
    """Every side state of every arc at the middle of the table."""
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    pairs = [(arc, state) for arc in cell.arcs for state in arc.states]
    runs = [arc_run(cell, arc, state, slew, load, number) for number, (arc, state) in enumerate(pairs)]
    return Deck(cell, corner, "select", runs)


def table_deck(cell, corner, arc, states, slews, loads):
    points = [(state, slew, load) for state in states for slew in slews for load in loads]
    runs = [arc_run(cell, arc, state, slew, load, number) for number, (state, slew, load) in enumerate(points)]
    return Deck(cell, corner, f"table_{arc.name}", runs)


def shared_deck(cell, corner, arcs, slews, loads):
    """One table deck for arcs from one pin in one side state, whose runs are the same simulation."""
    states = {tuple(sorted(state.items())) for arc in arcs for state in arc.states}
    if len(states) != 1 or len({arc.pin for arc in arcs}) != 1 or len({arc.stored for arc in arcs}) != 1:
        raise CharacteriseError(f"{cell.name}: arcs {', '.join(arc.name for arc in arcs)} do not share one run")
    state = dict(arcs[0].states[0])
    deck = table_deck(cell, corner, arcs[0], [state], slews, loads)
    for arc in arcs[1:]:
        for run, (slew, load) in zip(deck.runs, itertools.product(slews, loads)):
            run.windows += arc_run(cell, arc, state, slew, load, run.number).windows
    deck.name = "table_" + "_".join(arc.name for arc in arcs)
    return deck


def shared_groups(arcs):
    """Arcs of one side state each, grouped by pin and state, in their first order."""
    groups = {}
    for arc in arcs:
        if len(arc.states) != 1:
            raise CharacteriseError(f"arc {arc.name} has {len(arc.states)} side states, so no run of its own")
        groups.setdefault((arc.pin, tuple(sorted(arc.states[0].items())), arc.stored), []).append(arc)
    return list(groups.values())


def register_decks(cell, corner, loads):
    """Leakage of a register in every input state, from its operating point.

    A latch that holds a bit, or an arbiter with both rails high, has its balance point as an
    operating point too, and the solver often finds it, and a master rail with no decision is
    driven by nothing. Where an input state leaves a loop bistable or a node undriven, those
    nodes are therefore held at a resolved level while the operating point is found, one deck
    for each set of held nodes. Every input is held from the start, because a state reached by
    edges leaves stacked nodes charging through subthreshold current for nanoseconds after it."""
    stop = START + CLOCK_RAMP + LEAKAGE_HOLD
    groups = {}
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        state = dict(zip(cell.inputs, values))
        start = cell.register.start(state, cell.clock)
        groups.setdefault(tuple(sorted(start.items())), []).append(state)
    decks = []
    for number, (start, states) in enumerate(sorted(groups.items())):
        runs = [Run(index, dict(state), [], loads[0] * 1e-12,
                    [Window("leakage", "", "", START, stop, key=("leakage", tuple(state.items())))],
                    stop, tuple(cell.inputs)) for index, state in enumerate(states)]
        decks.append(Deck(cell, corner, f"leakage_{number}", runs, initial=dict(start)))
    return decks


def pins_deck(cell, corner, slews, loads):
    """Leakage in every input state, which a register takes from register_decks instead, and
    the charge that each input takes on its edges."""
    runs = []
    stop = START + CLOCK_RAMP + LEAKAGE_HOLD
    states = [] if cell.register else itertools.product((0, 1), repeat=len(cell.inputs))
    for values in states:
        state = dict(zip(cell.inputs, values))
        base = {name: value for name, value in state.items() if name != cell.clock}
        edges = [Edge(cell.clock, "rise", START, CLOCK_RAMP)] if state[cell.clock] else []
        window = Window("leakage", "", "", START, stop, key=("leakage", tuple(state.items())))
        runs.append(Run(len(runs), base, edges, loads[0] * 1e-12, [window], stop, tuple(cell.inputs)))

    slew = slews[1]
    length = period(slew)
    edge_ramp = ramp(slew)
    for pin in cell.inputs:
        if pin == cell.clock:
            edges = [Edge(pin, "rise", START, edge_ramp), Edge(pin, "fall", START + length, edge_ramp)]
            windows = [Window("capacitance", pin, "rise", START, START + length, key=("capacitance", pin, "rise")),
                       Window("capacitance", pin, "fall", START + length, START + 2 * length,
                              key=("capacitance", pin, "fall"))]
        else:
            edges = [Edge(cell.clock, "rise", START, edge_ramp), Edge(pin, "rise", START + length, edge_ramp),
                     Edge(cell.clock, "fall", START + 2 * length, edge_ramp),
                     Edge(pin, "fall", START + 3 * length, edge_ramp)]
            windows = [Window("capacitance", pin, "rise", START + length, START + 2 * length,
                              key=("capacitance", pin, "rise")),
                       Window("capacitance", pin, "fall", START + 3 * length, START + 4 * length,
                              key=("capacitance", pin, "fall"))]
        runs.append(Run(len(runs), {}, edges, loads[1] * 1e-12, windows, windows[-1].stop, tuple(cell.inputs)))
    return Deck(cell, corner, "pins", runs)


def characterise(cells, corners, kit, work, workers=2, slews=SLEWS, loads=LOADS, report=print):
    if workers < 1:
        raise CharacteriseError(f"{workers} workers: at least one is needed")
    work = Path(work)
    results = {(cell.name, corner.name): Result(cell, corner, tuple(slews), tuple(loads))
               for cell in cells for corner in corners}

    def folder(deck):
        return work / deck.cell.name / deck.corner.name / deck.name

    def execute(deck):
        decks.simulate_deck(deck, kit, folder(deck))
        return deck, decks.evaluate(deck, THRESHOLDS)

    def constrain(cell, corner):
        folder = work / cell.name / corner.name
        searcher = register.search if cell.register else constraints.search
        return cell, corner, searcher(cell, corner, kit, folder, slews, ramp, THRESHOLDS)

    started = clock.monotonic()
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        # the searches go first, as each is a chain of decks that must run in turn
        searches = [pool.submit(constrain, cell, corner) for cell in cells if cell.conditions or cell.register
                    for corner in corners]
        first, second = [], []
        for cell in cells:
            for corner in corners:
                if all(len(arc.states) == 1 for arc in cell.arcs):
                    for group in shared_groups(cell.arcs):
                        for arc in group:
                            results[(cell.name, corner.name)].states[arc.name] = list(arc.states)
                        second.append(pool.submit(execute, shared_deck(cell, corner, group, slews, loads)))
                else:
                    first.append(pool.submit(execute, selection_deck(cell, corner, slews, loads)))
                first.append(pool.submit(execute, pins_deck(cell, corner, slews, loads)))
                if cell.register:
                    first += [pool.submit(execute, deck) for deck in register_decks(cell, corner, loads)]
        for future in first:
            deck, figures = future.result()
            result = results[(deck.cell.name, deck.corner.name)]
            result.seconds += deck.seconds
            if deck.name == "pins" or deck.name.startswith("leakage_"):
                _pins(result, figures)
                continue
            for arc in deck.cell.arcs:
                result.states[arc.name] = choose_states(arc, figures)
                table = table_deck(deck.cell, deck.corner, arc, result.states[arc.name], slews, loads)
                second.append(pool.submit(execute, table))
        for future in searches:
            cell, corner, (tables_found, constraint_slews, seconds) = future.result()
            result = results[(cell.name, corner.name)]
            result.constraints, result.constraint_slews = tables_found, constraint_slews
            result.seconds += seconds
        for future in second:
            deck, figures = future.result()
            result = results[(deck.cell.name, deck.corner.name)]
            result.seconds += deck.seconds
            timed = {window.key[0] for run in deck.runs for window in run.windows}
            for arc in (arc for arc in deck.cell.arcs if arc.name in timed):
                result.tables[arc.name] = tables(arc, result.states[arc.name], figures, slews, loads)
    finally:
        # a failed deck ends the run, so the decks still queued are dropped
        pool.shutdown(wait=True, cancel_futures=True)

    for cell in cells:
        spent = sum(results[(cell.name, corner.name)].seconds for corner in corners)
        parts = ", ".join(f"{corner.name} {results[(cell.name, corner.name)].seconds:.1f} s" for corner in corners)
        report(f"{cell.name}: {spent:.1f} s of ngspice ({parts})")
    report(f"all cells: {clock.monotonic() - started:.1f} s on {workers} workers")
    return results


def choose_states(arc, figures, tolerance=SIDE_STATE_TOLERANCE):
    """The state slowest on the arc's first edge, and one slower on another edge by more than tolerance."""
    kept = []
    for edge in arc.edges:
        candidates = []
        for state in arc.states:
            key = (arc.name, tuple(sorted(state.items())))
            entry = next((value for name, value in figures.items() if name[:2] == key and name[4] == edge), None)
            if entry is None:
                raise CharacteriseError(f"{arc.name}: no selection figure for {state_text(state)} ({edge})")
            candidates.append((state, entry["delay"]))
        state, delay = measure.slowest(candidates)
        if not kept:
            kept.append(state)
            continue
        held = max(value for candidate, value in candidates if candidate in kept)
        if delay > held * (1 + tolerance) and state not in kept:
            kept.append(state)
    return kept


def tables(arc, states, figures, slews, loads):
    """Delay, slew and energy tables of each edge, taking the slowest kept state at every point."""
    out = {}
    for edge in arc.edges:
        delay, slew_table, energy = [], [], []
        for slew in slews:
            row_delay, row_slew, row_energy = [], [], []
            for load in loads:
                candidates = []
                for state in states:
                    key = (arc.name, tuple(sorted(state.items())), slew, load, edge)
                    if key not in figures:
                        raise CharacteriseError(f"{arc.name}: no figure at slew {slew} ns, load {load} pF ({edge})")
                    entry = figures[key]
                    candidates.append((state, entry["delay"], entry))
                _, _, entry = measure.slowest(candidates)
                row_delay.append(entry["delay"])
                row_slew.append(entry["slew"])
                row_energy.append(entry["energy"])
            delay.append(row_delay)
            slew_table.append(row_slew)
            energy.append(row_energy)
        out[edge] = {"delay": delay, "slew": slew_table, "energy": energy}
    return out


def _pins(result, figures):
    for key, value in figures.items():
        if key[0] == "leakage":
            result.leakage.append((dict(key[1]), value["leakage"]))
        elif key[0] == "capacitance":
            result.capacitance.setdefault(key[1], {})[key[2]] = value["capacitance"]
