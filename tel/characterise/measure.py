import math
from pathlib import Path


class MeasureError(Exception):
    pass


class Waves:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, names, columns, source="waveforms"):
        self.names = list(names)
        self.columns = columns
        self.source = source
        self.time = columns["time"]

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise MeasureError(f"{self.source}: no vector {name}") from None


def read_waves(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no ngspice output") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: ngspice output is empty")

    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first line is not a vector header starting with time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector is named twice in the header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} values where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    time = columns["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    for name, values in columns.items():
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}: {name} holds nan or inf")
    return Waves(names, columns, str(path))


def crossing(time, values, level, direction, start, stop=None, what="signal"):
    """First time in [start, stop] at which values pass level going up (rise) or down (fall)."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r} is neither rise nor fall")
    stop = time[-1] if stop is None else stop
    rising = direction == "rise"
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        if time[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            moment = time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)
            if start <= moment <= stop:
                return moment
    raise MeasureError(f"{what} never crosses {level:.4g} V ({direction}) between {start:.4g} s and {stop:.4g} s")


def delay(time, source, target, swing, source_direction, target_direction, start, stop=None,
          threshold=0.5, what="arc"):
    """Input threshold to output threshold, both at the same share of the swing."""
    level = threshold * swing
    begin = crossing(time, source, level, source_direction, start, stop, f"{what} input")
    end = crossing(time, target, level, target_direction, start, stop, f"{what} output")
    return end - begin


def slew(time, values, swing, direction, start, stop=None, lower=0.2, upper=0.8, what="output"):
    """Time between the lower and upper thresholds, taken on one edge."""
    if not 0 < lower < upper < 1:
        raise ValueError(f"slew thresholds {lower} and {upper} are not 0 < lower < upper < 1")
    first, second = (lower, upper) if direction == "rise" else (upper, lower)
    begin = crossing(time, values, first * swing, direction, start, stop, what)
    end = crossing(time, values, second * swing, direction, begin, stop, what)
    return end - begin


def integral(time, values, start, stop):
    """Trapezoidal integral between start and stop, interpolating at both ends."""
    if stop <= start:
        raise MeasureError(f"integral from {start:.4g} s to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"integral from {start:.4g} s to {stop:.4g} s leaves the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    points = [(start, _at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, _at(time, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def average(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def _at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            t0, t1 = time[index - 1], time[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (moment - t0) / (t1 - t0)
    return values[-1]


def slowest(candidates):
    """The (key, delay, ...) entry with the greatest delay; ties keep the first."""
    candidates = list(candidates)
    if not candidates:
        raise MeasureError("no side state to choose from")
    best = candidates[0]
    for entry in candidates[1:]:
        if entry[1] > best[1]:
            best = entry
    return best
