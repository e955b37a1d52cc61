import math
import re
from dataclasses import dataclass
from pathlib import Path

from talring import margins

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


def signoff_rows(folder):
    """signoff's own verdict on each row of a sim run, by row name: value, limit and status as written.

    values.csv names each row once for each of its values, and table.md gives each
    row once, in the same order, with its worst value, limit and status. A row whose
    worst is none of its values, or a file that cannot be read, raises.
    """
    folder = Path(folder)
    values_path, table_path = folder / "values.csv", folder / "table.md"
    for path in (values_path, table_path):
        if not path.is_file():
            raise TableError(f"no signoff {path.name} at {path}")
    try:
        grouped = {name: [entry[2] for entry in entries]
                   for name, entries in margins.read_values(values_path, empty=True).items()}
        body = margins.read_table(table_path)
    except margins.MarginError as error:
        raise TableError(str(error)) from None
    # a row with several values (a sweep, or both ends of one) is one line of table.md, at its worst
    if len(body) != len(grouped):
        raise TableError(f"{folder}: {len(grouped)} rows in values.csv against {len(body)} in table.md")
    rows = {}
    for (name, numbers), cells in zip(grouped.items(), body):
        try:
            shown = float(cells["Worst"])
        except ValueError:
            raise TableError(f"{table_path}: row {name} has no number as its worst") from None
        if not any(math.isclose(number, shown, rel_tol=1e-3, abs_tol=1e-9) for number in numbers):
            raise TableError(f"{folder}: row {name} is {shown:g} in table.md, none of "
                             f"{', '.join(f'{number:g}' for number in numbers)} in values.csv")
        status = cells["Status"]
        state = "met" if status.startswith("met") else "missed" if status.startswith("missed") else "failed"
        rows[name] = {"value": shown, "limit": cells["Limit"], "state": state, "stretch": "stretch" in status}
    return rows


@dataclass
class Row:
    block: str
    name: str
    low: float = None
    high: float = None
    note: str = ""
    signoff: str = None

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
    if row.low is None and row.high is None:
        return values[0]
    limits = {"name": row.name}
    if row.low is not None:
        limits["min"] = row.low
    if row.high is not None:
        limits["max"] = row.high
    chosen, _ = margins.worst(limits, [(None, None, value) for value in values])
    return chosen[2]


def cell(row, values):
    state = verdict(row, values)
    if state == "failed":
        return "failed"
    value = worst(row, values)
    text = f"{value:.4g}"
    return text if state == "shown" else f"{text} {state}"


def table(rows, results, crossings, verdicts=None):
    """One line for each row: its block, name and limit, then its figure and verdict at each crossing.

    results maps (block, crossing) to the figures that block's run printed, or to
    None where the run gave nothing; a pair that is absent was not run there.
    verdicts maps (block, crossing) to signoff's own rows of that run, which
    judge every row that names a signoff row; such a row that signoff did not
    report is failed.
    """
    verdicts = verdicts or {}
    head = ["block", "row", "limit"] + list(crossings)
    lines = [head]
    states = []
    for row in rows:
        line = [row.block, row.name if not row.signoff else f"{row.signoff} ({row.name})", row.limit()]
        if row.signoff:
            limits = [judged[row.signoff]["limit"] for judged in verdicts.values()
                      if judged and row.signoff in judged]
            line[2] = limits[0] if limits else "signoff's"
        for crossing in crossings:
            key = (row.block, crossing)
            if key not in results:
                line.append("not run")
                continue
            if row.signoff:
                judged = (verdicts.get(key) or {}).get(row.signoff)
                state = judged["state"] if judged else "failed"
                stretch = " (stretch)" if judged and judged["stretch"] else ""
                line.append(f"{judged['value']:.4g} {state}{stretch}" if judged and state != "failed" else "failed")
                states.append(state)
                continue
            values = (results[key] or {}).get(row.name, [])
            line.append(cell(row, values))
            states.append(verdict(row, values))
        lines.append(line)
    widths = [max(len(line[column]) for line in lines) for column in range(len(head))]
    text = "\n".join("  ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip()
                     for line in lines)
    return text, states
