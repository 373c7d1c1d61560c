import json
import math
from pathlib import Path

import numpy as np

from .propagate import PassError


def _axis(values, name, source):
    try:
        grid = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise PassError(f"{source}: {name} is not a list of numbers") from None
    if grid.ndim != 1 or grid.size < 2 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
        raise PassError(f"{source}: {name} is not an ascending list of two or more numbers")
    return grid


def _bracket(grid, values):
    """Lower grid index and fraction of the step for every value (values within the grid)."""
    index = np.clip(np.searchsorted(grid[1:], values, side="left"), 0, grid.size - 2)
    return index, (values - grid[index]) / (grid[index + 1] - grid[index])


class ArrayTables:
    """The rail delay tables of a tables.json, looked up for arrays of gaps and slews at once by the rules
    of tel.railtime.tables: multilinear, no extrapolation in slew or load, and a gap past either end of
    its grid takes the end's value."""

    def __init__(self, data, source="tables"):
        if not isinstance(data, dict) or not isinstance(data.get("arcs"), dict):
            raise PassError(f"{source}: no arcs")
        self.source = source
        self.corner = data.get("corner")
        self.slew_ps = _axis(data.get("slew_ps"), "slew_ps", source)
        self.load_ff = _axis(data.get("load_ff"), "load_ff", source)
        self.gap_ps = _axis(data.get("gap_ps"), "gap_ps", source)
        self.arcs = {}
        for name, arc in data["arcs"].items():
            inputs = arc.get("inputs") if isinstance(arc, dict) else None
            if not isinstance(inputs, list) or len(inputs) not in (1, 2):
                raise PassError(f"{source}: arc {name} has no list of one or two inputs")
            shape = (self.slew_ps.size, self.load_ff.size)
            if len(inputs) == 2:
                shape = (self.gap_ps.size,) + shape
            tables = []
            for key in ("delay_ps", "slew_ps"):
                try:
                    table = np.asarray(arc.get(key), dtype=float)
                except (TypeError, ValueError):
                    raise PassError(f"{source}: {name} {key} is not a table of numbers") from None
                if table.shape != shape or not np.all(np.isfinite(table)):
                    raise PassError(f"{source}: {name} {key} is not a finite table of shape {shape}")
                tables.append(table)
            self.arcs[name] = (len(inputs), *tables)

    @classmethod
    def read(cls, path):
        try:
            data = json.loads(Path(path).read_text(), parse_constant=lambda name: math.nan)
        except (OSError, UnicodeDecodeError, ValueError) as error:
            raise PassError(f"{path}: cannot read the tables: {error}") from None
        return cls(data, str(path))

    def _lookup(self, name, which, gap_ps, slew_ps, load_ff):
        if name not in self.arcs:
            raise PassError(f"no arc {name} in the tables of {self.corner}")
        inputs, delay, slew = self.arcs[name]
        table = delay if which == "delay" else slew
        if (inputs == 2) != (gap_ps is not None):
            raise PassError(f"{name}: a gap is needed exactly for a two-input arc")
        slew_ps = np.asarray(slew_ps, dtype=float)
        load_ff = np.broadcast_to(np.asarray(load_ff, dtype=float), slew_ps.shape)
        for what, values, grid, unit in (("slew", slew_ps, self.slew_ps, "ps"), ("load", load_ff, self.load_ff, "fF")):
            outside = ~((values >= grid[0]) & (values <= grid[-1]))
            if np.any(outside):
                value = float(values[outside].flat[0])
                raise PassError(f"{name}: {what} {value:g} {unit} lies outside the grid's {grid[0]:g} to {grid[-1]:g} {unit}")
        axes = [(self.slew_ps, slew_ps), (self.load_ff, load_ff)]
        if gap_ps is not None:
            gap_ps = np.clip(np.broadcast_to(np.asarray(gap_ps, dtype=float), slew_ps.shape), self.gap_ps[0], self.gap_ps[-1])
            if not np.all(np.isfinite(gap_ps)):
                raise PassError(f"{name}: a gap is not a number")
            axes.insert(0, (self.gap_ps, gap_ps))
        brackets = [_bracket(grid, values) for grid, values in axes]
        total = np.zeros(slew_ps.shape)
        for corner in range(2 ** len(brackets)):
            weight = np.ones(slew_ps.shape)
            index = []
            for axis, (lower, fraction) in enumerate(brackets):
                upper = (corner >> axis) & 1
                weight = weight * (fraction if upper else 1 - fraction)
                index.append(lower + upper)
            total = total + weight * table[tuple(index)]
        return total

    def delay(self, arc, gap_ps, slew_ps, load_ff):
        return self._lookup(arc, "delay", gap_ps, slew_ps, load_ff)

    def slew(self, arc, gap_ps, slew_ps, load_ff):
        return self._lookup(arc, "slew", gap_ps, slew_ps, load_ff)
