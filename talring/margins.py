import csv
import math
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class MarginError(RuntimeError):
    pass


def load_config(path, root, seen=None):
    """A signoff configuration with the files it includes, as (benches, spec rows) in file order.

    Paths inside a configuration are relative to the project's root, as signoff reads them.
    """
    root = Path(root)
    path = Path(path) if Path(path).is_absolute() else root / path
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise MarginError(f"{path} includes itself")
    seen.add(path.resolve())
    if not path.is_file():
        raise MarginError(f"missing configuration {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MarginError(f"{path}: {error}") from None
    benches, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_benches, more_rows = load_config(name, root, seen)
        benches += more_benches
        rows += more_rows
    benches += data.get("bench", [])
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise MarginError(f"{path}: a spec row without a name, a figure or a limit: {row}")
        rows.append(row)
    return benches, rows


def read_values(path, empty=False):
    """The figures of a signoff values.csv, as row name -> list of (corner, where, value).

    where is signoff's own text, the corner first and any parameter set beside
    it (tt wirescale=2.0). A line that does not parse fails the whole file, and so
    does a file with no figures unless empty is set (a run of a bench without rows).
    """
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"missing figures file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise MarginError(f"{path}: the header is {header}, not {COLUMNS}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(COLUMNS):
                raise MarginError(f"{path} line {number}: {len(fields)} fields, not {len(COLUMNS)}")
            name, where = fields[0].strip(), fields[1].strip()
            try:
                value = float(fields[2])
            except ValueError:
                raise MarginError(f"{path} line {number}: the value {fields[2]!r} is not a number") from None
            if not name or not where or not math.isfinite(value):
                raise MarginError(f"{path} line {number}: garbled line {','.join(fields)}")
            values.setdefault(name, []).append((where.split()[0], where, value))
    if not values and not empty:
        raise MarginError(f"{path} holds no figures")
    return values


TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_table(path):
    """The rows of signoff's table.md as dictionaries of its cells, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"missing sign-off table {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not all(line.startswith("|") and line.endswith("|") for line in lines):
        raise MarginError(f"{path}: not a table of rows")
    cells = [[cell.strip() for cell in line[1:-1].split("|")] for line in lines]
    if cells[0] != TABLE_COLUMNS:
        raise MarginError(f"{path}: the header is {cells[0]}, not {TABLE_COLUMNS}")
    if any(set(cell) - {"-", ":"} for cell in cells[1]) or len(cells[1]) != len(TABLE_COLUMNS):
        raise MarginError(f"{path}: the second line is not the table's rule")
    rows = []
    for number, words in enumerate(cells[2:], 3):
        if len(words) != len(TABLE_COLUMNS):
            raise MarginError(f"{path} line {number}: {len(words)} cells, not {len(TABLE_COLUMNS)}")
        rows.append(dict(zip(TABLE_COLUMNS, words)))
    return rows


def margin(row, value):
    """Distance of a figure inside its limit, in the row's unit; negative outside it.

    A row with both limits takes the nearer side.
    """
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise MarginError(f"row {row.get('name')} has no limit")
    return min(sides)


def worst(row, entries):
    """The entry (corner, where, value) with the least margin, and that margin.

    Of equal margins the first in the list is kept.
    """
    if not entries:
        raise MarginError(f"row {row.get('name')} has no figure")
    chosen, least = None, math.inf
    for entry in entries:
        inside = margin(row, entry[2])
        if inside < least:
            chosen, least = entry, inside
    return chosen, least


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts)
