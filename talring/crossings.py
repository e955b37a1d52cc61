import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

# the project's four crossings: process corner, then what --at moves away from it
CROSSINGS = {
    "ss_cold": ("ss", {"vdd": 0.665, "temp": 0, "rscale": 1.2, "cscale": 1.2}),
    "ff_hot": ("ff", {"vdd": 0.665, "temp": 100, "rscale": 0.8, "cscale": 0.8}),
    "ss_cold_rc": ("ss", {"vdd": 0.665, "temp": 0, "rscale": 0.8, "cscale": 0.8}),
    "ff_hot_rc": ("ff", {"vdd": 0.665, "temp": 100, "rscale": 1.2, "cscale": 1.2}),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf)\b")


class TableError(ValueError):
    pass


def at_options(crossing):
    """signoff's --corner and --at words for one crossing."""
    if crossing not in CROSSINGS:
        raise TableError(f"no crossing named {crossing!r}")
    corner, settings = CROSSINGS[crossing]
    words = ["--corner", corner]
    for name, value in settings.items():
        words += ["--at", f"{name}={value:g}"]
    return words


def figures(text):
    """Every 'name = number' line of a bench's output; a name printed twice keeps each value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def signoff_values(path):
    """The rows of signoff's spec/values.csv, by row name: figure, limits and verdict as written."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no signoff values at {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise TableError(f"{path} holds no rows")
    return rows


@dataclass
class Row:
    block: str
    name: str
    low: float = None
    high: float = None
    note: str = ""

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g}" if self.low == self.high else f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        if self.high is not None:
            return f"<= {self.high:g}"
        return "none"


def verdict(row, values):
    """met, missed, shown (a figure without a limit) or failed for one row's values at one crossing.

    Every value printed under the row's name must hold, so a bench that prints one
    figure for each end of a sweep is judged on its worst. No value, or a value that
    is not a number, is failed.
    """
    if not values:
        return "failed"
    if any(math.isnan(value) for value in values):
        return "failed"
    if row.low is None and row.high is None:
        return "shown"
    for value in values:
        if row.low is not None and value < row.low:
            return "missed"
        if row.high is not None and value > row.high:
            return "missed"
    return "met"


def worst(row, values):
    """The value shown for a row: the one furthest past, or nearest to, its limit."""
    if not values:
        return None
    if row.low is not None and row.high is None:
        return min(values)
    if row.high is not None and row.low is None:
        return max(values)
    if row.low is not None:
        middle = (row.low + row.high) / 2
        return max(values, key=lambda value: abs(value - middle))
    return values[0]


def cell(row, values):
    state = verdict(row, values)
    if state == "failed":
        return "failed"
    value = worst(row, values)
    text = f"{value:.4g}"
    return text if state == "shown" else f"{text} {state}"


def table(rows, results, crossings):
    """One line for each row: its block, name and limit, then its figure and verdict at each crossing.

    results maps (block, crossing) to the figures that block's run printed, or to
    None where it was not run at that crossing.
    """
    head = ["block", "row", "limit"] + list(crossings)
    lines = [head]
    states = []
    for row in rows:
        line = [row.block, row.name, row.limit()]
        for crossing in crossings:
            found = results.get((row.block, crossing), "absent")
            if found == "absent":
                line.append("not run")
                continue
            values = (found or {}).get(row.name, [])
            line.append(cell(row, values))
            states.append(verdict(row, values))
        lines.append(line)
    widths = [max(len(line[column]) for line in lines) for column in range(len(head))]
    text = "\n".join("  ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip()
                     for line in lines)
    return text, states
