import numpy as np

from talring import measure


def _level(name, value):
    value = measure._scalar(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return value


def pulses(t, v, vdd):
    """Every whole high pulse of v, as dicts of start, width, peak, rise and fall in s and V.

    A pulse runs from a rising to the next falling crossing of vdd/2. Its rise
    and fall are the 10 to 90 % times of that edge. A pulse cut by either end
    of the record is left out.
    """
    t, v = measure._waveform(t, v)
    vdd = _level("vdd", vdd)
    rising = measure.crossings(t, v, vdd / 2, "rise")
    falling = measure.crossings(t, v, vdd / 2, "fall")
    low_rise = measure.crossings(t, v, 0.1 * vdd, "rise")
    high_rise = measure.crossings(t, v, 0.9 * vdd, "rise")
    high_fall = measure.crossings(t, v, 0.9 * vdd, "fall")
    low_fall = measure.crossings(t, v, 0.1 * vdd, "fall")
    found = []
    for start in rising:
        after = falling[falling > start]
        if after.size == 0:
            break
        stop = after[0]
        inside = (t >= start) & (t <= stop)
        peak = float(v[inside].max()) if inside.any() else float(max(np.interp([start, stop], t, v)))

        # the 10 and 90 % crossings nearest to each 50 % crossing
        before_low = low_rise[low_rise <= start]
        after_high = high_rise[(high_rise >= start) & (high_rise <= stop)]
        before_high = high_fall[(high_fall >= start) & (high_fall <= stop)]
        after_low = low_fall[low_fall >= stop]
        rise = after_high[0] - before_low[-1] if before_low.size and after_high.size else np.nan
        fall = after_low[0] - before_high[-1] if before_high.size and after_low.size else np.nan
        found.append({"start": float(start), "width": float(stop - start), "peak": peak,
                      "rise": float(rise), "fall": float(fall)})
    return found


def runts(t, v, vdd, low=0.1, high=0.9):
    """Start times of excursions above low*vdd that never reach high*vdd."""
    t, v = measure._waveform(t, v)
    vdd = _level("vdd", vdd)
    if not 0 < low < high < 1:
        raise ValueError(f"need 0 < low < high < 1, not low={low!r} high={high!r}")
    above = v >= low * vdd
    edges = np.flatnonzero(np.diff(above.astype(int)))
    starts = [i + 1 for i in edges if above[i + 1]]
    if above[0]:
        starts.insert(0, 0)
    found = []
    for first in starts:
        later = np.flatnonzero(~above[first:])
        last = first + later[0] if later.size else t.size
        if v[first:last].max() < high * vdd:
            found.append(float(t[first]))
    return found


def samples(t, inj, outp, late, vdd, level, settle):
    """The decision of the track flop at each rising edge of inj.

    Each edge of inj at vdd/2 is paired with the nearest crossing of outp at
    level, either way. offset is that crossing minus the inj edge, so a
    positive offset means that outp moved after the sampling edge. outp was
    high at the edge, and the sample should be high, for a falling crossing
    after it or a rising crossing before it. late is read settle after the
    edge, and delay is the first crossing of late at vdd/2 within that time
    (nan if late did not move).
    """
    t, inj = measure._waveform(t, inj, "inj")
    outp = measure._vector("outp", outp)
    late = measure._vector("late", late)
    if outp.size != t.size or late.size != t.size:
        raise ValueError(f"t has {t.size} points but outp has {outp.size} and late {late.size}")
    vdd = _level("vdd", vdd)
    level = _level("level", level)
    settle = _level("settle", settle)

    edges = measure.crossings(t, inj, vdd / 2, "rise")
    out_rise = measure.crossings(t, outp, level, "rise")
    out_fall = measure.crossings(t, outp, level, "fall")
    if out_rise.size + out_fall.size == 0:
        raise ValueError(f"outp never crosses {level:.6g} V")
    late_moves = np.sort(np.concatenate([measure.crossings(t, late, vdd / 2, "rise"),
                                         measure.crossings(t, late, vdd / 2, "fall")]))
    found = []
    for edge in edges:
        if edge + settle > t[-1]:
            break
        candidates = [(crossing - edge, "fall") for crossing in out_fall]
        candidates += [(crossing - edge, "rise") for crossing in out_rise]
        offset, kind = min(candidates, key=lambda item: abs(item[0]))
        expected = offset > 0 if kind == "fall" else offset < 0
        value = bool(np.interp(edge + settle, t, late) >= vdd / 2)
        moved = late_moves[(late_moves > edge) & (late_moves <= edge + settle)]
        found.append({"edge": float(edge), "offset": float(offset), "kind": kind,
                      "expected": bool(expected), "sample": value,
                      "delay": float(moved[0] - edge) if moved.size else np.nan})
    return found


def aperture(records):
    """The offsets in s, (low, high), between which the decisions are not all right.

    Outside the interval every decision is right. A set with no wrong decision
    gives (nan, nan).
    """
    if not records:
        raise ValueError("no samples to judge")
    wrong = [record["offset"] for record in records if record["sample"] != record["expected"]]
    if not wrong:
        return (np.nan, np.nan)
    return (min(wrong), max(wrong))


def edge_charge(t, i, edge, before, after):
    """Charge in C that the current i carries from edge - before to edge + after."""
    t, i = measure._waveform(t, i, "i")
    edge = measure._scalar("edge", edge)
    before = _level("before", before)
    after = _level("after", after)
    start, stop = edge - before, edge + after
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"the window {start:.6g} s to {stop:.6g} s lies outside the data")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)
