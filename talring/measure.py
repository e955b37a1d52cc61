import numpy as np


def _vector(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    if np.iscomplexobj(values):
        raise ValueError(f"{name} is complex; a real waveform is needed")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ValueError(f"{name} has a non-finite value at index {bad[0]}")
    return array


def _scalar(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _count(name, value, least):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value}")
    return int(value)


def _waveform(t, v, v_name="v"):
    t = _vector("t", t)
    v = _vector(v_name, v)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points but {v_name} has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    backwards = np.flatnonzero(np.diff(t) < 0)
    if backwards.size:
        raise ValueError(f"t is not monotonic: it steps back after index {backwards[0]}")
    return t, v


def _edges(name, edges):
    edges = _vector(name, edges)
    repeated = np.flatnonzero(np.diff(edges) <= 0)
    if repeated.size:
        raise ValueError(f"{name} are not strictly increasing at index {repeated[0]}")
    return edges


def _window(t, t_from, t_to):
    start = t[0] if t_from is None else _scalar("t_from", t_from)
    stop = t[-1] if t_to is None else _scalar("t_to", t_to)
    if stop <= start:
        raise ValueError(f"the window is empty: t_from={start:.6g} s, t_to={stop:.6g} s")

    # a window past the end of the data would hide a run that stopped short
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"the window {start:.6g} s to {stop:.6g} s lies outside the data "
                         f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    return start, stop


def crossings(t, v, level, edge="rise"):
    """Interpolated times at which v crosses level.

    A sample at or above level counts as high, so a rising crossing goes from
    below level to at or above it, and a falling one the other way. The result
    may be empty.
    """
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, t_from=None, t_to=None):
    """Mean frequency in Hz from the rising crossings inside the window."""
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    start, stop = _window(t, t_from, t_to)
    rising = crossings(t, v, level, "rise")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 3:
        raise ValueError(f"only {rising.size} rising crossings of {level:.6g} between "
                         f"{start:.6g} s and {stop:.6g} s; a frequency needs 3")
    return (rising.size - 1) / (rising[-1] - rising[0])


def duty_cycle(t, v, level, t_from=None, t_to=None):
    """Mean high fraction over the whole periods, rising edge to rising edge, inside the window."""
    t, v = _waveform(t, v)
    level = _scalar("level", level)
    start, stop = _window(t, t_from, t_to)
    rising = crossings(t, v, level, "rise")
    falling = crossings(t, v, level, "fall")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise ValueError(f"only {rising.size} rising crossings of {level:.6g} between "
                         f"{start:.6g} s and {stop:.6g} s; a duty cycle needs 2")

    # crossings alternate, so exactly one falling edge lies in each period
    first = np.searchsorted(falling, rising[0])
    falling = falling[first:first + rising.size - 1]
    high = np.sum(falling - rising[:-1])
    return high / (rising[-1] - rising[0])


def _reference_period(ref_edges):
    if ref_edges.size < 2:
        raise ValueError("at least two reference edges are needed to know the reference period")
    return float(np.median(np.diff(ref_edges)))


def _pair(ref_edges, div_edges, period):
    after = np.minimum(np.searchsorted(div_edges, ref_edges), div_edges.size - 1)
    before = np.maximum(after - 1, 0)
    closer_before = np.abs(ref_edges - div_edges[before]) <= np.abs(div_edges[after] - ref_edges)
    nearest = np.where(closer_before, before, after)
    errors = div_edges[nearest] - ref_edges
    return errors, np.abs(errors) <= period / 2


def detector_errors(ref_edges, div_edges):
    """Signed time error, divider minus reference, of each reference edge in seconds.

    Each reference edge is paired with the closest divider edge, which must lie
    within half a reference period; a reference edge without one raises.
    """
    ref_edges = _edges("ref_edges", ref_edges)
    div_edges = _edges("div_edges", div_edges)
    period = _reference_period(ref_edges)
    errors, paired = _pair(ref_edges, div_edges, period)
    if not paired.all():
        lost = np.flatnonzero(~paired)
        raise ValueError(f"{lost.size} reference edges have no divider edge within half a "
                         f"reference period, the first at {ref_edges[lost[0]]:.6g} s")
    return errors


def lock_error(ref_edges, div_edges, last=10):
    """Largest absolute detector error over the last reference edges, in seconds."""
    ref_edges = _edges("ref_edges", ref_edges)
    div_edges = _edges("div_edges", div_edges)
    last = _count("last", last, 1)
    if ref_edges.size < last:
        raise ValueError(f"only {ref_edges.size} reference edges, fewer than the last {last} asked for")
    period = _reference_period(ref_edges)
    errors, paired = _pair(ref_edges[-last:], div_edges, period)
    if not paired.all():
        lost = ref_edges[-last:][~paired]
        raise ValueError(f"the reference edge at {lost[0]:.6g} s has no divider edge within "
                         f"half a reference period; the loop is not locked")
    return float(np.max(np.abs(errors)))


def lock_time(ref_edges, div_edges, tolerance, hold=10):
    """Time of the reference edge from which every detector error stays within tolerance.

    The errors must stay within tolerance for at least hold reference edges up
    to the end of the record, or the lock is not shown and this raises.
    """
    ref_edges = _edges("ref_edges", ref_edges)
    div_edges = _edges("div_edges", div_edges)
    tolerance = _scalar("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, not {tolerance!r}")
    hold = _count("hold", hold, 1)
    period = _reference_period(ref_edges)
    errors, paired = _pair(ref_edges, div_edges, period)
    inside = paired & (np.abs(errors) <= tolerance)
    outside = np.flatnonzero(~inside)
    first = 0 if outside.size == 0 else outside[-1] + 1
    if ref_edges.size - first < hold:
        raise ValueError(f"the detector error is within {tolerance:.6g} s for only the last "
                         f"{ref_edges.size - first} reference edges, fewer than {hold}")
    return float(ref_edges[first])


def count_edges(edges, t_from, t_to):
    """Number of edges in [t_from, t_to).

    An empty edge list raises, as it more often means a failed run than a
    stopped clock.
    """
    edges = _edges("edges", edges)
    start = _scalar("t_from", t_from)
    stop = _scalar("t_to", t_to)
    if stop <= start:
        raise ValueError(f"the window is empty: t_from={start:.6g} s, t_to={stop:.6g} s")
    return int(np.searchsorted(edges, stop, "left") - np.searchsorted(edges, start, "left"))


def spur_harmonics_dbc(edges, f_ref, cycles, harmonics=4):
    """Sidebands in dBc at 1 to harmonics times f_ref, from the output's rising-edge times.

    The last cycles reference periods of the edge train are used. The edge
    times are fitted by least squares with a line in the edge index plus a
    cosine and a sine at each harmonic; each sideband is 20 log10(A/2) for a
    peak phase deviation A, taken as 2 pi times the time amplitude over the
    output period. The line is fitted together with the sidebands because a
    line fitted alone takes up part of a sideband over a short window.
    """
    edges = _edges("edges", edges)
    f_ref = _scalar("f_ref", f_ref)
    if f_ref <= 0:
        raise ValueError(f"f_ref must be positive, not {f_ref!r}")
    cycles = _count("cycles", cycles, 1)
    harmonics = _count("harmonics", harmonics, 1)
    if edges.size < 3:
        raise ValueError(f"only {edges.size} edges; a spur needs a whole edge train")

    # start half an output period in so that the window holds a whole number of reference periods
    output_period = float(np.median(np.diff(edges)))
    start = edges[-1] - cycles / f_ref + output_period / 2
    if edges[0] > start:
        raise ValueError(f"the edges span {(edges[-1] - edges[0]) * f_ref:.3g} reference "
                         f"periods, fewer than the {cycles} asked for")
    if harmonics * f_ref >= 0.5 / output_period:
        raise ValueError(f"harmonic {harmonics} of {f_ref:.6g} Hz is beyond half the edge rate "
                         f"and would alias")
    window = edges[edges >= start]
    spacing = np.diff(window) / output_period
    if spacing.size and (spacing.min() < 0.5 or spacing.max() > 1.5):
        raise ValueError("the edge train misses or repeats an edge; the spur fit needs every output edge")
    unknowns = 2 + 2 * harmonics
    if window.size < 2 * unknowns:
        raise ValueError(f"only {window.size} edges in {cycles} reference periods; "
                         f"{harmonics} harmonics need at least {2 * unknowns}")

    elapsed = window - window[0]
    index = np.arange(window.size, dtype=float)
    angle = 2 * np.pi * f_ref * elapsed
    columns = [np.ones_like(index), index]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), elapsed, rcond=None)

    period = solution[1]
    if period <= 0:
        raise ValueError("the fitted output period is not positive")
    amplitude = 2 * np.pi * np.hypot(solution[2::2], solution[3::2]) / period
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude / 2)


def spur_dbc(edges, f_ref, cycles):
    """Reference spur in dBc at f_ref; see spur_harmonics_dbc."""
    return float(spur_harmonics_dbc(edges, f_ref, cycles, 4)[0])


def worst_spur_dbc(edges, f_ref, cycles, harmonics=4):
    """Largest sideband over 1 to harmonics times f_ref, as (dBc, harmonic number)."""
    levels = spur_harmonics_dbc(edges, f_ref, cycles, harmonics)
    worst = int(np.argmax(levels))
    return float(levels[worst]), worst + 1


def average_power(t, i_supply, vdd, t_from, t_to):
    """Average power in W delivered by a supply over the window.

    ngspice gives the current into the + terminal of a voltage source, so a
    supply that delivers power has a negative branch current. The average is
    weighted by time, since the time steps are uneven. vdd is a number or a
    waveform on the same time points.
    """
    t, i_supply = _waveform(t, i_supply, "i_supply")
    if np.ndim(vdd) == 0:
        vdd = np.full(t.size, _scalar("vdd", vdd))
    else:
        vdd = _vector("vdd", vdd)
        if vdd.size != t.size:
            raise ValueError(f"t has {t.size} points but vdd has {vdd.size}")
    if t_from is None or t_to is None:
        raise ValueError("average_power needs both t_from and t_to")
    start, stop = _window(t, t_from, t_to)

    power = -vdd * i_supply
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, power)], power[inside], [np.interp(stop, t, power)]])
    energy = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return energy / (stop - start)


def settle_time(t, v, final, tolerance, t_from=None):
    """First time after which v stays within tolerance of final to the end of the record.

    The time is interpolated where v last enters the band; a waveform that
    ends outside the band raises.
    """
    t, v = _waveform(t, v)
    final = _scalar("final", final)
    tolerance = _scalar("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, not {tolerance!r}")
    start, _ = _window(t, t_from, None)

    error = np.abs(v - final)
    if error[-1] > tolerance:
        raise ValueError(f"the waveform ends {error[-1]:.6g} from {final:.6g}, "
                         f"outside the tolerance of {tolerance:.6g}")
    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        return float(start)
    last = outside[-1]
    entered = t[last] + (error[last] - tolerance) * (t[last + 1] - t[last]) / (error[last] - error[last + 1])
    return max(float(entered), start)
