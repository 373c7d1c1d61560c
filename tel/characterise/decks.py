import subprocess
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

from . import measure
from .plan import CharacteriseError, model_header, node, spiceinit, state_text

GENERATOR = "python -m tel.characterise"
OPTIONS = ".option klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"

# a rail has completed when it reaches this share of VDD
COMPLETE = 0.9


@dataclass
class Edge:
    pin: str
    direction: str
    start: float
    ramp: float


@dataclass
class Window:
    """One timed edge of a run: what it measures and over which time."""
    kind: str
    pin: str
    direction: str
    start: float
    stop: float
    output: str = ""
    output_direction: str = ""
    rising: tuple = ()
    key: tuple = ()
    launch: float = 0.0


@dataclass
class Run:
    """One run of the deck: the cell in one side state, with its edges and load."""
    number: int
    state: dict
    edges: list
    load: float
    windows: list = field(default_factory=list)
    stop: float = 0.0
    inputs: tuple = ()

    def label(self):
        return f"run {self.number}: {state_text(self.state)}, load {self.load * 1e12:g} pF"


@dataclass
class Deck:
    cell: object
    corner: object
    name: str
    runs: list
    folder: Path = None
    seconds: float = 0.0
    options: str = OPTIONS
    # inner nodes held at these levels (share of VDD) while the operating point is found, for a
    # latch whose operating point would otherwise be its balance point
    initial: dict = field(default_factory=dict)

    # largest time step (s) and time after the last window
    step = 50e-12
    margin = 0.1e-9

    def text(self, kit):
        cell = self.cell
        vdd = self.corner.vdd
        if not self.runs:
            raise CharacteriseError(f"{cell.name} {self.name}: a deck with no runs")
        first = self.runs[0]
        lines = [f"* {cell.name} {self.name} at {self.corner.name}, written by {GENERATOR}"]
        lines += model_header(self.corner, kit)
        lines += [f".temp {self.corner.temp:g}", f".include {cell.netlist.resolve()}", ""]
        lines.append(f"vsup sup 0 {vdd:g}")
        for pin in cell.inputs:
            lines.append(f"v{node(pin)} {node(pin)} 0 pwl({_points(pin, first, vdd)})")
        connections = []
        for port in cell.ports:
            if port in cell.inputs or port in cell.outputs:
                connections.append(node(port))
            elif port == "VDD":
                connections.append("sup")
            elif port == "VSS":
                connections.append("0")
            else:
                raise CharacteriseError(f"{cell.name}: port {port} is neither a signal nor VDD or VSS")
        lines.append(f"xcell {' '.join(connections)} {cell.name}")
        for output in cell.outputs:
            lines.append(f"cload_{node(output)} {node(output)} 0 {first.load:.6g}")
        for inner, level in sorted(self.initial.items()):
            lines.append(f".ic v(xcell.{node(inner)})={level * vdd:g}")

        vectors = ["i(vsup)"]
        for pin in cell.inputs:
            vectors += [f"v({node(pin)})", f"i(v{node(pin)})"]
        vectors += [f"v({node(output)})" for output in cell.outputs]
        lines += ["", self.options, ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}"]
        for run in self.runs:
            lines.append(f"* {run.label()}")
            for pin in cell.inputs:
                lines.append(f"alter @v{node(pin)}[pwl] = [ {_points(pin, run, vdd)} ]")
            for output in cell.outputs:
                lines.append(f"alter cload_{node(output)} = {run.load:.6g}")
            lines.append(f"tran 5p {run.stop + self.margin:.6g} 0 {self.step:.4g}")
            lines.append(f"wrdata run_{run.number:04d}.txt {' '.join(vectors)}")
            lines.append("destroy all")
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"


def _points(pin, run, vdd):
    edges = sorted((edge for edge in run.edges if edge.pin == pin), key=lambda edge: edge.start)
    if not edges:
        level = run.state.get(pin, 0) * vdd
        return f"0 {level:g} 1000 {level:g}"
    level = 0.0 if edges[0].direction == "rise" else vdd
    points = [(0.0, level)]
    for edge in edges:
        target = vdd if edge.direction == "rise" else 0.0
        if edge.start <= points[-1][0]:
            raise CharacteriseError(f"{run.label()}: edges of {pin} overlap")
        points += [(edge.start, level), (edge.start + edge.ramp, target)]
        level = target
    points.append((1000.0, level))
    return " ".join(f"{moment:.6g} {value:g}" for moment, value in points)


def simulate_deck(deck, kit, folder, ngspice="ngspice"):
    deck.folder = Path(folder)
    deck.seconds = simulate(deck.text(kit), deck.folder, spiceinit(kit), ngspice)


def simulate(text, folder, init, ngspice="ngspice"):
    """Runs one deck in its own folder, which keeps the deck and its log; returns the time taken."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("run_*.txt"):
        old.unlink()
    (folder / ".spiceinit").write_text(init)
    (folder / "deck.sp").write_text(text)
    started = clock.monotonic()
    try:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError(f"{ngspice} is not installed") from None
    seconds = clock.monotonic() - started
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if line.lower().lstrip().startswith("error") or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise CharacteriseError(f"ngspice failed on {folder / 'deck.sp'} ({reason}); its log is {folder / 'ngspice.log'}")
    return seconds


def read(deck, run):
    path = deck.folder / f"run_{run.number:04d}.txt"
    try:
        return measure.read_waves(path)
    except measure.MeasureError as error:
        raise CharacteriseError(f"{error} ({run.label()} of {deck.folder / 'deck.sp'})") from None


def evaluate(deck, thresholds):
    """Figures of every window of every run, keyed by the window's key."""
    vdd = deck.corner.vdd
    results = {}
    for run in deck.runs:
        waves = read(deck, run)
        time = waves.time
        supply = waves["i(vsup)"]
        for window in run.windows:
            where = f"{deck.cell.name} {deck.name} {run.label()}, {window.kind} {window.pin} {window.direction}"
            try:
                if window.kind == "rails":
                    results[window.key] = _rails(window, deck.cell, waves, vdd, thresholds, where)
                elif window.kind == "launch":
                    results[window.key] = _launch(window, deck.cell, waves, vdd, thresholds, where)
                else:
                    results[window.key] = _figure(window, run, waves, time, supply, vdd, thresholds, where)
            except measure.MeasureError as error:
                raise CharacteriseError(f"{where}: {error}; deck {deck.folder / 'deck.sp'}") from None
    return results


def _figure(window, run, waves, time, supply, vdd, thresholds, where):
    tail = 0.1 * (window.stop - window.start)
    leakage_current = -measure.average(time, supply, window.stop - tail, window.stop)
    if window.kind == "leakage":
        # every source counts, as gate leakage flows from the inputs held high
        power = leakage_current * vdd
        for pin in run.inputs:
            product = [-v * i for v, i in zip(waves[f"v({node(pin)})"], waves[f"i(v{node(pin)})"])]
            power += measure.average(time, product, window.stop - tail, window.stop)
        return {"leakage": power}
    if window.kind == "capacitance":
        current = waves[f"i(v{node(window.pin)})"]
        charge = -measure.integral(time, current, window.start, window.stop)
        if window.direction == "fall":
            charge = -charge
        return {"capacitance": charge / vdd}

    source = waves[f"v({node(window.pin)})"]
    target = waves[f"v({node(window.output)})"]
    delay = measure.delay(time, source, target, vdd, window.direction, window.output_direction,
                          window.start, window.stop, thresholds["delay"], where)
    slew = measure.slew(time, target, vdd, window.output_direction, window.start, window.stop,
                        thresholds["slew_lower"], thresholds["slew_upper"], where)
    drawn = -measure.integral(time, supply, window.start, window.stop) * vdd
    energy = drawn - leakage_current * vdd * (window.stop - window.start) - len(window.rising) * run.load * vdd * vdd
    return {"delay": delay, "slew": slew, "energy": energy}


def _rails(window, cell, waves, vdd, thresholds, where):
    """Crossings of the clock, the changing input and every output, each its first after the window opens."""
    time = waves.time
    level = thresholds["delay"] * vdd
    clock = cell.clock
    found = {"clock": measure.crossing(time, waves[f"v({node(clock)})"], level, "rise", window.start, window.stop,
                                       f"{where} {clock}")}
    if window.pin != clock:
        found["data"] = measure.crossing(time, waves[f"v({node(window.pin)})"], level, window.direction,
                                         window.start, window.stop, f"{where} {window.pin}")
    for output in cell.outputs:
        found[output] = measure.crossing(time, waves[f"v({node(output)})"], level, "rise", window.start,
                                         window.stop, f"{where} {output}")
    return found


def _launch(window, cell, waves, vdd, thresholds, where):
    """Crossings of the launch after a capture, and where each output completed inside the capture pulse."""
    time = waves.time
    level = thresholds["delay"] * vdd
    clock = waves[f"v({node(cell.clock)})"]
    fall = measure.crossing(time, clock, level, "fall", window.start, window.launch, f"{where} {cell.clock}")
    found = {"clock": measure.crossing(time, clock, level, "rise", window.launch, window.stop, f"{where} {cell.clock}"),
             "fall": fall, "complete": {}}
    for output in cell.outputs:
        values = waves[f"v({node(output)})"]
        found[output] = measure.crossing(time, values, level, "rise", window.launch, window.stop, f"{where} {output}")
        try:
            found["complete"][output] = measure.crossing(time, values, COMPLETE * vdd, "rise", window.start, fall)
        except measure.MeasureError:
            found["complete"][output] = None
    return found
