import numpy as np

from talring.measure import _scalar, _waveform


def kept(t, waveforms, tolerance):
    """Indices of the samples that a PWL source needs so that each waveform stays within tolerance.

    Every waveform shares the kept times, so that sources written from them
    put their breakpoints at the same instants. The first and last samples are
    always kept, and a sample is added where a straight line between kept
    neighbours misses a waveform by more than tolerance (Douglas and Peucker).
    """
    tolerance = _scalar("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, not {tolerance}")
    if not waveforms:
        raise ValueError("no waveform to thin")
    checked = [_waveform(t, v, f"waveform {index}") for index, v in enumerate(waveforms)]
    t = checked[0][0]
    if np.any(np.diff(t) <= 0):
        raise ValueError("the times must rise")
    values = np.array([v for _, v in checked])

    keep = np.zeros(t.size, dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, t.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        share = (t[first + 1:last] - t[first]) / (t[last] - t[first])
        line = values[:, [first]] + (values[:, [last]] - values[:, [first]]) * share
        miss = np.abs(values[:, first + 1:last] - line).max(axis=0)
        worst = int(np.argmax(miss))
        if miss[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return np.flatnonzero(keep)
