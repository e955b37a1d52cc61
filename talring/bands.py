from pathlib import Path

import numpy as np

from talring.measure import crossings, frequency

FINE_LSB = (0.0, 1.75, 3.5)
ENDS = (FINE_LSB[0], FINE_LSB[-1])
DEAD_ZONE = 5e-4
BANDS = 32
COLUMNS = ("ring", "fine_lsb", "band", "f_ghz", "vring_v", "iring_ua")


def fine_settings(width):
    """Fine settings in LSB of the columns of a grid, every one or the two ends."""
    for settings in (FINE_LSB, ENDS):
        if width == len(settings):
            return settings
    raise ValueError(f"a grid holds {len(FINE_LSB)} fine settings or the {len(ENDS)} ends, not {width}")


def _grid(name, values, ends=False):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    widths = (len(FINE_LSB), len(ENDS)) if ends else (len(FINE_LSB),)
    if array.ndim != 2 or array.shape[0] != BANDS or array.shape[1] not in widths:
        settings = " or ".join(str(width) for width in widths)
        raise ValueError(f"{name} must be {BANDS} bands by {settings} fine settings, "
                         f"not of shape {array.shape}")
    bad = np.argwhere(~np.isfinite(array))
    if bad.size:
        band, fine = bad[0]
        raise ValueError(f"{name} has no finite value at band {band}, "
                         f"fine {fine_settings(array.shape[1])[fine]} LSB")
    return array


def _rings(name, tables, ends=False):
    if not tables:
        raise ValueError(f"{name} holds no ring")
    return {ring: _grid(f"{name}[{ring}]", table, ends) for ring, table in tables.items()}


# the figures below read the first and the last fine setting alone, so a grid of the two ends serves

def lowest_frequency(frequencies):
    """Band 0 at no fine current, the higher over the rings."""
    return max(grid[0, 0] for grid in _rings("frequencies", frequencies, ends=True).values())


def highest_frequency(frequencies):
    """Band 31 at full fine current, the lower over the rings."""
    return min(grid[-1, -1] for grid in _rings("frequencies", frequencies, ends=True).values())


def least_overlap_pct(frequencies):
    """Least overlap of adjacent bands as a share of the lower band's width, over the rings."""
    worst = np.inf
    for ring, grid in _rings("frequencies", frequencies, ends=True).items():
        width = grid[:-1, -1] - grid[:-1, 0]
        if np.any(width <= 0):
            band = int(np.flatnonzero(width <= 0)[0])
            raise ValueError(f"ring {ring} band {band} does not rise with fine current")
        overlap = (grid[:-1, -1] - grid[1:, 0]) / width * 100
        worst = min(worst, float(np.min(overlap)))
    return worst


def least_fine_span_lsb(grids):
    """Least fine span over the bands, in local coarse steps of a grid that rises with the band.

    The grids are ring frequency or ring current. The coarse step at a band is
    the slope at no fine current over the neighbouring bands, so the span is
    taken at the same vring as the step that it is compared with.
    """
    worst = np.inf
    for ring, grid in _rings("grids", grids, ends=True).items():
        lsb = np.gradient(grid[:, 0])
        if np.any(lsb <= 0):
            band = int(np.flatnonzero(lsb <= 0)[0])
            raise ValueError(f"ring {ring} does not rise with the band at band {band}")
        span = (grid[:, -1] - grid[:, 0]) / lsb
        worst = min(worst, float(np.min(span)))
    return worst


def vring_at(frequencies, vrings, target_ghz, fine=1):
    """vring where the ring runs at target_ghz at one fine setting, the highest over the rings."""
    frequencies = _rings("frequencies", frequencies)
    vrings = _rings("vrings", vrings)
    if set(frequencies) != set(vrings):
        raise ValueError("frequencies and vrings hold different rings")
    highest = -np.inf
    for ring, grid in frequencies.items():
        f = grid[:, fine]
        if np.any(np.diff(f) <= 0):
            raise ValueError(f"ring {ring} frequency does not rise with the band at fine "
                             f"{FINE_LSB[fine]} LSB")
        if not f[0] <= target_ghz <= f[-1]:
            raise ValueError(f"ring {ring} does not reach {target_ghz} GHz at fine "
                             f"{FINE_LSB[fine]} LSB ({f[0]:.3f} to {f[-1]:.3f} GHz)")
        highest = max(highest, float(np.interp(target_ghz, f, vrings[ring][:, fine])))
    return highest


def nearest_band(frequency_grid, target_ghz, fine=1):
    grid = _grid("frequencies", frequency_grid)
    return int(np.argmin(np.abs(grid[:, fine] - target_ghz)))


def chosen_band(frequencies_ghz, target_ghz):
    """The band that the coarse search keeps, from {band: frequency at vctrl = 0.50 vdd}.

    Of the two adjacent bands whose frequencies lie either side of the target,
    the one nearer the target is kept, the lower one on a tie.
    """
    if not frequencies_ghz:
        raise ValueError("no band frequencies")
    order = sorted(frequencies_ghz)
    if order != list(range(order[0], order[-1] + 1)):
        raise ValueError(f"the searched bands are not adjacent: {order}")
    f = [_finite(f"band {band}", frequencies_ghz[band]) for band in order]
    if any(b <= a for a, b in zip(f, f[1:])):
        raise ValueError("the frequency does not rise with the band over the searched bands")
    for (low, f_low), (high, f_high) in zip(zip(order, f), zip(order[1:], f[1:])):
        if f_low <= target_ghz <= f_high:
            return low if target_ghz - f_low <= f_high - target_ghz else high
    raise ValueError(f"{target_ghz} GHz is outside bands {order[0]} to {order[-1]} "
                     f"({f[0]:.3f} to {f[-1]:.3f} GHz)")


def fine_position_pct(f_ghz, current_ua, target_ghz):
    """Fine current needed for target_ghz, as a share of the fine span, in %.

    f_ghz and current_ua are one band's frequency and ring current at fine
    settings from least to most. The span is the current from the first to
    the last setting. A target outside the band is extrapolated from the
    nearest segment, so it reads below 0 or above 100. Settings after the
    first whose frequency stays within DEAD_ZONE of it are left out.
    """
    f = np.array([_finite("frequency", value) for value in f_ghz])
    i = np.array([_finite("current", value) for value in current_ua])
    if f.size != i.size or f.size < 2:
        raise ValueError("frequency and current need the same number of fine settings, two or more")

    # vtoi passes no fine current below about a quarter of vdd at ss and 0 C, so the settings
    # there hold the first frequency within the settling of the window; they are left out
    flat = 1
    while flat < f.size - 1 and abs(f[flat] / f[0] - 1) <= DEAD_ZONE:
        flat += 1
    f = np.concatenate([f[:1], f[flat:]])
    i = np.concatenate([i[:1], i[flat:]])
    if np.any(np.diff(f) <= 0) or np.any(np.diff(i) <= 0):
        raise ValueError("frequency and current must both rise with the fine setting")
    segment = int(np.clip(np.searchsorted(f, target_ghz) - 1, 0, f.size - 2))
    slope = (i[segment + 1] - i[segment]) / (f[segment + 1] - f[segment])
    needed = i[segment] + slope * (target_ghz - f[segment])
    return float((needed - i[0]) / (i[-1] - i[0]) * 100)


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def write_table(path, tables):
    """Write rows of ring, fine, band, frequency, vring and current as plain columns.

    Each ring's grids hold every fine setting or the two ends, and only those are written.
    """
    lines = ["  ".join(f"{name:>9}" for name in COLUMNS)]
    for ring in sorted(tables):
        table = tables[ring]
        f = _grid("f_ghz", table["f_ghz"], ends=True)
        v = _grid("vring_v", table["vring_v"], ends=True)
        i = _grid("iring_ua", table["iring_ua"], ends=True)
        if not f.shape == v.shape == i.shape:
            raise ValueError(f"ring {ring} holds columns of different fine settings")
        for fine, fine_lsb in enumerate(fine_settings(f.shape[1])):
            for band in range(BANDS):
                lines.append(f"{ring:>9}  {fine_lsb:9.2f}  {band:9d}  {f[band, fine]:9.4f}  "
                             f"{v[band, fine]:9.4f}  {i[band, fine]:9.1f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Read a table written by write_table into {ring: {column: band x fine grid}}.

    A ring holds every fine setting or the two ends, and its grids hold as many columns.
    """
    text = Path(path).read_text()
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ValueError(f"{path}: the header must be {' '.join(COLUMNS)}")
    tables = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
        ring = fields[0]
        try:
            fine_lsb = float(fields[1])
            band = int(fields[2])
            values = [float(field) for field in fields[3:]]
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable row '{line.strip()}'") from None
        if fine_lsb not in FINE_LSB or not 0 <= band < BANDS:
            raise ValueError(f"{path}:{number}: fine {fine_lsb} or band {band} is out of the table")
        table = tables.setdefault(ring, {name: np.full((BANDS, len(FINE_LSB)), np.nan)
                                         for name in COLUMNS[3:]})
        fine = FINE_LSB.index(fine_lsb)
        for name, value in zip(COLUMNS[3:], values):
            if not np.isnan(table[name][band, fine]):
                raise ValueError(f"{path}:{number}: ring {ring} band {band} fine {fine_lsb} repeats")
            table[name][band, fine] = value
    if not tables:
        raise ValueError(f"{path}: the table has no rows")
    for ring, table in tables.items():
        present = [fine for fine in range(len(FINE_LSB)) if not np.all(np.isnan(table["f_ghz"][:, fine]))]
        settings = tuple(FINE_LSB[fine] for fine in present)
        if settings not in (FINE_LSB, ENDS):
            raise ValueError(f"{path}: ring {ring} holds fine settings {settings}, "
                             f"neither {FINE_LSB} nor the ends {ENDS}")
        for name in table:
            table[name] = _grid(f"{path} ring {ring} {name}", table[name][:, present], ends=True)
    return tables


def _inside(t, values, t_from, t_to):
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.shape != values.shape or t.ndim != 1:
        raise ValueError("t and the waveform must be one-dimensional and of equal length")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"the window {t_from:.6g} s to {t_to:.6g} s lies outside the data "
                         f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise ValueError("the window holds fewer than two points")
    if not np.all(np.isfinite(values[inside])):
        raise ValueError("the waveform is not finite inside the window")
    return t[inside], values[inside]


def window_mean(t, values, t_from, t_to):
    """Time-weighted mean of a waveform over the samples inside the window."""
    t, values = _inside(t, values, t_from, t_to)
    return float(np.trapezoid(values, t) / (t[-1] - t[0]))


def period_drift(t, values, level, t_from, t_to):
    """Change from the first to the last whole period inside the window, as a share of the mean."""
    frequency(t, values, level, t_from, t_to)
    rising = crossings(t, values, level, "rise")
    rising = rising[(rising >= t_from) & (rising <= t_to)]
    periods = np.diff(rising)
    return float(abs(periods[-1] - periods[0]) / np.mean(periods))
