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
    start, stop = _window(t, t_from, t_to)
    rising = crossings(t, v, level, "rise")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 3:
        raise ValueError(f"only {rising.size} rising crossings of {level:.6g} between "
                         f"{start:.6g} s and {stop:.6g} s; a frequency needs 3")
    return (rising.size - 1) / (rising[-1] - rising[0])
