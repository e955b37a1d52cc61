import numpy as np

from talring import clkout
from talring.measure import _count, _edges, _scalar, _vector

EDGE = 15e-12


def _rising_line(xname, x, yname, y):
    """Slope and intercept of the line through (x, y), which must rise."""
    x = _vector(xname, x)
    y = _vector(yname, y)
    if x.size != y.size or x.size < 2:
        raise ValueError(f"{x.size} {xname} and {y.size} {yname}; a line needs two pairs")
    if np.ptp(x) <= 0:
        raise ValueError(f"the {xname} must differ")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def level_for(levels, frequencies, target):
    """The control level at which the line through (level, frequency) reaches target."""
    slope, intercept = _rising_line("levels", levels, "frequencies", frequencies)
    target = _scalar("target", target)
    if slope <= 0:
        raise ValueError(f"the frequency falls as the level rises ({slope:.4g} Hz a volt)")
    return (target - intercept) / slope


def offset_line(codes, offsets):
    """Step per code and the code of zero offset, from ring B's offsets at two or more trim codes."""
    step, at_zero = _rising_line("codes", codes, "offsets", offsets)
    if step <= 0:
        raise ValueError(f"ring B slows as trim_b rises ({step * 100:.4f} % a code)")
    return step, -at_zero / step


def skip_points(edges, last, gap, vdd, edge=EDGE):
    """PWL corners of the inverse of skip for a gap after the pulse at edges[last].

    skip rises halfway through the low half of the period after that pulse and
    falls halfway through the low half of the period before edges[last + gap],
    so the pulses of the gap - 1 edges between are withheld and the latch sees
    skip settled at every edge. The reference is high for the first half of
    each period.
    """
    edges = _edges("edges", edges)
    last = _count("last", last, 0)
    gap = _count("gap", gap, 2)
    vdd = _scalar("vdd", vdd)
    if last + gap >= edges.size:
        raise ValueError(f"a gap of {gap} after edge {last} needs {last + gap + 1} edges, not {edges.size}")
    rise = edges[last] + 0.75 * (edges[last + 1] - edges[last])
    fall = edges[last + gap - 1] + 0.75 * (edges[last + gap] - edges[last + gap - 1])
    return [(0.0, vdd), (rise - edge / 2, vdd), (rise + edge / 2, 0.0),
            (fall - edge / 2, 0.0), (fall + edge / 2, vdd)]


def pulses_per_edge(pulses, references):
    """Count of pulses from each reference edge to the next, the last edge's to the end."""
    references = _edges("references", references)
    pulses = np.asarray([] if pulses is None else pulses, dtype=float)
    if pulses.size:
        pulses = _edges("pulses", pulses)
    bounds = np.append(references, np.inf)
    return np.histogram(pulses, bounds)[0].astype(int) if pulses.size else np.zeros(references.size, int)


def withheld(pulses, references, last, gap):
    """Fails unless one pulse follows every reference edge but those of the gap, which have none."""
    counts = pulses_per_edge(pulses, references)
    expected = np.ones(counts.size, int)
    expected[last + 1:last + gap] = 0
    wrong = np.flatnonzero(counts != expected)
    if wrong.size:
        index = int(wrong[0])
        raise ValueError(f"reference edge {index} gave {counts[index]} pulses, not {expected[index]}, "
                         f"for a gap of {gap} after edge {last}")
    return counts


def drift(falls, start, end, ratio, gap):
    """Ring B's falls at the two samples that bound a gap, and its offset over the gap.

    The fall nearest the sample start is the locked one, and the fall ratio
    times gap later is the one that the sample end reads. Returns both as a
    time after their sample (positive when outp was still high, so the sample
    reads late) and ring B's fractional frequency offset over the gap, + when
    it is fast. Counting the falls keeps a drift of more than half a period
    from aliasing.

    The pulse at each end of the gap forces outp low just after its sample,
    so a late ring's last fall and the fall after the locked one are cut
    short. The offset is taken over the falls between them, and the last fall
    is placed one mean period after the fall before it.
    """
    falls = _edges("falls", falls)
    start = _scalar("start", start)
    end = _scalar("end", end)
    ratio = _count("ratio", ratio, 1)
    gap = _count("gap", gap, 1)
    if end <= start:
        raise ValueError("the sample that ends the gap must follow the one that starts it")
    first = int(np.argmin(np.abs(falls - start)))
    later = first + ratio * gap
    if later >= falls.size:
        raise ValueError(f"ring B has {falls.size - first - 1} falls after the locked one, not {ratio * gap}")
    if ratio * gap < 3:
        raise ValueError("a gap of fewer than three ring periods leaves no fall between the pulses")
    ring_period = (falls[later - 1] - falls[first + 1]) / (ratio * gap - 2)
    reference_period = (end - start) / gap
    offset = reference_period / ratio / ring_period - 1
    return float(falls[first] - start), float(falls[later - 1] + ring_period - end), float(offset)


def flip_point(codes, ends):
    """The code, between two read codes, at which ring B's last fall would meet the sample.

    ends are the last falls after their samples from drift, positive for a
    late reading. The line through the two brackets zero.
    """
    codes = _vector("codes", codes)
    ends = _vector("ends", ends)
    if codes.size != 2 or ends.size != 2:
        raise ValueError(f"a flip needs two codes and two falls, not {codes.size} and {ends.size}")
    if codes[0] == codes[1] or np.sign(ends[0]) == np.sign(ends[1]):
        raise ValueError(f"codes {codes.tolist()} with falls {ends.tolist()} do not bracket a flip")
    return float(codes[0] + ends[0] * (codes[1] - codes[0]) / (ends[0] - ends[1]))


def next_code(readings, predicted):
    """The next code to read, or None once the lowest code read fast has a slow reading one below it.

    readings maps a code to its late reading, 1 for slow and 0 for fast.
    """
    predicted = _count("predicted", predicted, -32)
    if not readings:
        return predicted
    fast = [code for code, late in readings.items() if late == 0]
    if not fast:
        return max(readings) + 1
    below = min(fast) - 1
    if below in readings:
        return None
    return below


def search_end(readings, target=1, lowest=-32, highest=31):
    """The code at which the search ends: the lowest code read fast, plus target."""
    if not readings:
        raise ValueError("no readings")
    if any(late not in (0, 1) for late in readings.values()):
        raise ValueError(f"a reading is neither 0 nor 1: {readings}")
    fast = [code for code, late in readings.items() if late == 0]
    if not fast:
        raise ValueError("no code was read fast")
    code = min(fast)
    if readings.get(code - 1) != 1:
        raise ValueError(f"code {code - 1}, below the lowest code read fast, was not read slow")
    return int(np.clip(code + target, lowest, highest))


def steady_spur(t, clock, f_ref, ratio, t_from, periods=4, spread=0.5):
    """Spur of clock over periods reference periods from t_from, each single period's level, and
    whether those levels lie within spread dB."""
    spread = _scalar("spread", spread)
    if spread <= 0:
        raise ValueError(f"the spread must be positive, not {spread!r}")
    spur = clkout.spur_dbc(t, clock, f_ref, ratio, t_from, periods)
    levels = clkout.period_levels(t, clock, f_ref, ratio, t_from, periods)
    return {"spur": spur, "levels": levels, "spread": float(np.ptp(levels)),
            "steady": bool(np.ptp(levels) < spread)}
