import numpy as np

from talring.measure import _edges, _scalar, _vector, _waveform, _window, crossings


def pulses(t, v, level):
    """Start and end times of every complete high pulse of v, as an array of shape (n, 2).

    A pulse that is already high at the first sample or still high at the last
    one is left out.
    """
    t, v = _waveform(t, v)
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    pairs = []
    for start in rise:
        later = fall[fall > start]
        if later.size:
            pairs.append((start, later[0]))
    return np.array(pairs).reshape(-1, 2)


def _pulse_in(found, start, stop):
    inside = found[(found[:, 0] >= start) & (found[:, 0] < stop)]
    if inside.shape[0] > 1:
        raise ValueError(f"{inside.shape[0]} pulses start between {start:.6g} s and {stop:.6g} s")
    return inside[0] if inside.shape[0] else None


def detector_cycles(ref_edges, div_edges, up_pulses, dn_pulses, period):
    """One row per reference edge: divider offset, up width, down width and their overlap, in s.

    The offset is the nearest divider edge minus the reference edge, so it is
    positive when the divider is late. A pulse belongs to the cycle in which
    it starts, half a period either side of the reference edge, and a missing
    pulse counts as zero width.
    """
    ref_edges = _edges("ref_edges", ref_edges)
    div_edges = _edges("div_edges", div_edges)
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    up_pulses = np.asarray(up_pulses, dtype=float).reshape(-1, 2)
    dn_pulses = np.asarray(dn_pulses, dtype=float).reshape(-1, 2)

    rows = []
    for edge in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) >= period / 2:
            raise ValueError(f"no divider edge within half a period of the reference edge at {edge:.6g} s")
        start, stop = edge - period / 2, edge + period / 2
        up = _pulse_in(up_pulses, start, stop)
        dn = _pulse_in(dn_pulses, start, stop)
        up_width = 0.0 if up is None else up[1] - up[0]
        dn_width = 0.0 if dn is None else dn[1] - dn[0]
        overlap = 0.0
        if up is not None and dn is not None:
            overlap = max(0.0, min(up[1], dn[1]) - max(up[0], dn[0]))
        rows.append((nearest - edge, up_width, dn_width, overlap))
    return np.array(rows).reshape(-1, 4)


def _integral(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def charge_per_cycle(t, i, edges, period):
    """Charge of a current over each reference cycle, half a period either side of each edge.

    Every window must lie inside the record.
    """
    t, i = _waveform(t, i, "i")
    edges = _edges("edges", edges)
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    charges = []
    for edge in edges:
        start, stop = _window(t, edge - period / 2, edge + period / 2)
        charges.append(_integral(t, i, start, stop))
    return np.array(charges)


def transfer(offsets, charges):
    """Straight-line fit of charge against offset.

    Returns the slope, the offset at zero charge, the largest residual as a
    fraction of the fitted charge at the largest offset, and whether the
    charge rises strictly with the offset.
    """
    offsets = _vector("offsets", offsets)
    charges = _vector("charges", charges)
    if offsets.size != charges.size:
        raise ValueError(f"{offsets.size} offsets but {charges.size} charges")
    if offsets.size < 3:
        raise ValueError("a transfer needs at least three points")
    if np.ptp(offsets) <= 0:
        raise ValueError("the offsets are all equal")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope == 0:
        raise ValueError("the charge does not change with the offset")
    residual = np.max(np.abs(charges - (slope * offsets + intercept)))
    order = np.argsort(offsets)
    steps = np.diff(charges[order]) * np.sign(slope)
    return {"slope": float(slope),
            "zero": float(-intercept / slope),
            "linearity": float(residual / abs(slope * np.max(np.abs(offsets)))),
            "monotonic": bool(np.all(steps > 0))}


def pulse_currents(charges, short, long):
    """Up and down currents from the charge of three cycles of simultaneous pulses.

    The cycles carry both pulses short, both pulses long, and a long up pulse
    with a short down pulse. Differences between cycles cancel the charge that
    the switch edges give or take, and the equal pulses leave the down legs
    undisturbed, which a lone down pulse would not.
    """
    charges = _vector("charges", charges)
    if charges.size != 3:
        raise ValueError(f"three cycle charges are needed, not {charges.size}")
    short = _scalar("short", short)
    long = _scalar("long", long)
    if not 0 <= short < long:
        raise ValueError(f"the pulse widths must satisfy 0 <= short < long, not {short}, {long}")
    both_short, both_long, up_long = charges
    up = (up_long - both_short) / (long - short)
    difference = (both_long - both_short) / (long - short)
    if up <= 0:
        raise ValueError("a longer up pulse must add charge")
    return float(up), float(up - difference)


def mismatch(v, i_up, i_dn, v_from, v_to):
    """Lowest and highest (up - down) over their mean, over points with v_from <= v <= v_to."""
    v = _vector("v", v)
    i_up = _vector("i_up", i_up)
    i_dn = _vector("i_dn", i_dn)
    if not v.size == i_up.size == i_dn.size:
        raise ValueError(f"v, i_up and i_dn have {v.size}, {i_up.size} and {i_dn.size} points")
    v_from = _scalar("v_from", v_from)
    v_to = _scalar("v_to", v_to)
    inside = (v >= v_from - 1e-12) & (v <= v_to + 1e-12)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points lie between {v_from:.6g} and {v_to:.6g}")
    if v.min() > v_from + 1e-12 or v.max() < v_to - 1e-12:
        raise ValueError(f"the sweep {v.min():.6g} to {v.max():.6g} does not cover "
                         f"{v_from:.6g} to {v_to:.6g}")
    mean = (i_up[inside] + i_dn[inside]) / 2
    if np.any(mean <= 0):
        raise ValueError("the pump currents must both flow the right way")
    relative = (i_up[inside] - i_dn[inside]) / mean
    return float(relative.min()), float(relative.max())


def window_mean(t, v, t_from, t_to):
    """Time average of v over the window."""
    t, v = _waveform(t, v)
    start, stop = _window(t, t_from, t_to)
    return _integral(t, v, start, stop) / (stop - start)


def filter_elements(f_low, y_low, f_high, y_high):
    """R, C1 and C2 of the loop filter from its admittance at vctrl at a low and a high frequency.

    Below the zero the admittance is that of C1 + C2, and far above the pole
    it is 1/R in parallel with C2.
    """
    f_low = _scalar("f_low", f_low)
    f_high = _scalar("f_high", f_high)
    if not 0 < f_low < f_high:
        raise ValueError(f"the frequencies must satisfy 0 < f_low < f_high, not {f_low}, {f_high}")
    y_low, y_high = complex(y_low), complex(y_high)
    total = y_low.imag / (2 * np.pi * f_low)
    c2 = y_high.imag / (2 * np.pi * f_high)
    if y_high.real <= 0 or total <= 0 or not 0 < c2 < total:
        raise ValueError(f"the admittances {y_low} and {y_high} do not fit a series RC across C2")
    return 1 / y_high.real, total - c2, c2


def capacitance(f, y):
    """Capacitance of an admittance y at frequency f."""
    f = _scalar("f", f)
    if f <= 0:
        raise ValueError(f"f must be positive, not {f}")
    return complex(y).imag / (2 * np.pi * f)
