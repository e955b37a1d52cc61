import numpy as np

from talring.measure import _count, _edges, _scalar, _waveform

LOW = 0.2
HIGH = 0.8


def edges(t, v, vdd, edge="rise", low=LOW, high=HIGH):
    """Times of the full-swing edges of a CMOS clock, at its mid level.

    A rising edge counts only once v has been below low times vdd and then
    reaches high times vdd, so a runt that turns back between the two is no
    edge. Its time is the last mid-level crossing before it reaches high.
    """
    t, v = _waveform(t, v)
    vdd = _scalar("vdd", vdd)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if not 0 < low < 0.5 < high < 1:
        raise ValueError(f"the thresholds must satisfy 0 < low < 0.5 < high < 1, not {low!r} and {high!r}")
    if edge == "fall":
        v = vdd - v
    middle = 0.5 * vdd

    zone = np.where(v < low * vdd, -1, np.where(v > high * vdd, 1, 0))
    settled = np.flatnonzero(zone)
    if settled.size < 2:
        return np.array([])
    changes = np.flatnonzero((zone[settled[:-1]] == -1) & (zone[settled[1:]] == 1))

    times = []
    for change in changes:
        start, stop = settled[change], settled[change + 1]
        span = v[start:stop + 1]
        up = np.flatnonzero((span[:-1] < middle) & (span[1:] >= middle))
        k = start + up[-1]
        times.append(t[k] + (middle - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))
    return np.array(times)


def narrowest(rise, fall):
    """Narrowest high time and narrowest low time, in s, of alternating edge lists."""
    rise = _edges("rise", rise)
    fall = _edges("fall", fall)
    highs = [f - r for r, f in zip(rise, fall[np.searchsorted(fall, rise[0]):])]
    lows = [r - f for f, r in zip(fall, rise[np.searchsorted(rise, fall[0]):])]
    if not highs or not lows:
        raise ValueError("a high and a low time need at least one rising and one falling edge each way")
    return float(min(highs)), float(min(lows))


def first_after(rise, reference):
    """Delay from each reference edge to the first rising clock edge after it."""
    rise = _edges("rise", rise)
    reference = _edges("reference", reference)
    after = np.searchsorted(rise, reference, "right")
    if after[-1] >= rise.size:
        raise ValueError("no clock edge follows the last reference edge")
    return rise[after] - reference


def phase_walk(rise, reference, periods=4):
    """Largest change, in s, of the first edge's delay after a reference edge, from one period
    to the next over the last periods reference periods."""
    periods = _count("periods", periods, 1)
    delays = first_after(rise, reference)
    if delays.size < periods + 1:
        raise ValueError(f"only {delays.size} reference edges; a walk over {periods} periods needs "
                         f"{periods + 1}")
    return float(np.max(np.abs(np.diff(delays[-periods - 1:]))))


def _spectrum(t, v, f_ref, t_from, periods, points):
    t, v = _waveform(t, v)
    f_ref = _scalar("f_ref", f_ref)
    t_from = _scalar("t_from", t_from)
    periods = _count("periods", periods, 1)
    if f_ref <= 0:
        raise ValueError(f"f_ref must be positive, not {f_ref!r}")
    t_to = t_from + periods / f_ref
    slack = 1e-9 * (t[-1] - t[0])
    if t_from < t[0] - slack or t_to > t[-1] + slack:
        raise ValueError(f"the window {t_from:.6g} s to {t_to:.6g} s lies outside the data "
                         f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    grid = t_from + np.arange(periods * points) / (points * f_ref)
    samples = np.interp(grid, t, v)
    return np.abs(np.fft.rfft(samples - samples.mean()))


def spur_dbc(t, v, f_ref, ratio, t_from, periods, points=4000):
    """Larger reference sideband against the carrier, in dBc, from the spectrum of v.

    The window holds periods whole reference periods from t_from, sampled at
    points a period, so the carrier at ratio times f_ref and its sidebands at
    (ratio +- 1) times f_ref fall on bins and both edges count. A carrier that
    is not the largest line from (ratio - 1) to (ratio + 1) times f_ref raises.
    """
    ratio = _count("ratio", ratio, 2)
    periods = _count("periods", periods, 1)
    points = _count("points", points, 4 * ratio)
    spectrum = _spectrum(t, v, f_ref, t_from, periods, points)
    carrier = ratio * periods
    near = spectrum[carrier - periods:carrier + periods + 1]
    if spectrum[carrier] <= 0 or np.argmax(near) != periods:
        raise ValueError(f"the largest line within one reference frequency of {ratio} times the "
                         "reference is not at it, so the clock does not run at that ratio")
    side = max(spectrum[carrier - periods], spectrum[carrier + periods])
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(side / spectrum[carrier]))


def period_levels(t, v, f_ref, ratio, t_from, periods, points=4000):
    """spur_dbc of each single reference period of periods from t_from."""
    f_ref = _scalar("f_ref", f_ref)
    periods = _count("periods", periods, 1)
    return np.array([spur_dbc(t, v, f_ref, ratio, t_from + k / f_ref, 1, points) for k in range(periods)])
