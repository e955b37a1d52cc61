import numpy as np

from talring.measure import _count, _scalar, _vector


def steady(levels, spread=0.5, last=4):
    """Whether the last single-period spur levels, in dBc, lie within spread dB of each other."""
    levels = _vector("levels", levels)
    spread = _scalar("spread", spread)
    last = _count("last", last, 2)
    if levels.size < last:
        raise ValueError(f"{levels.size} single-period levels, fewer than the {last} needed")
    tail = levels[-last:]
    return bool(tail.max() - tail.min() < spread)


def _crossing(offsets, amplitudes, inside, outside, limit):
    low, high = amplitudes[inside], amplitudes[outside]
    share = (limit - low) / (high - low)
    return float(offsets[inside] + share * (offsets[outside] - offsets[inside]))


def window(offsets, spurs, limit=-35.0):
    """The spur's least point and the offsets at which it crosses limit on either side.

    offsets are ring B's free-running offsets, in any order, and spurs the
    levels in dBc measured at them. The crossings are interpolated linearly
    in amplitude, in which the sideband of a steady offset is a V, between
    the last point under limit and the first over it on each side of the
    least one. A side with no point over limit raises, as does a least point
    that is not under it.
    """
    offsets = _vector("offsets", offsets)
    spurs = _vector("spurs", spurs)
    limit = _scalar("limit", limit)
    if offsets.size != spurs.size:
        raise ValueError(f"{offsets.size} offsets but {spurs.size} spur levels")
    if offsets.size < 3:
        raise ValueError("a window needs at least three offsets")
    order = np.argsort(offsets)
    offsets, spurs = offsets[order], spurs[order]
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("an offset is repeated")
    least = int(np.argmin(spurs))
    if spurs[least] >= limit:
        raise ValueError(f"the least spur, {spurs[least]:.2f} dBc, is not under {limit:g} dBc")
    amplitudes = 10 ** (spurs / 20)
    target = 10 ** (limit / 20)

    over_below = np.flatnonzero(spurs[:least] >= limit)
    over_above = least + 1 + np.flatnonzero(spurs[least + 1:] >= limit)
    if over_below.size == 0:
        raise ValueError(f"no offset below {offsets[least] * 100:.3f} % reaches {limit:g} dBc")
    if over_above.size == 0:
        raise ValueError(f"no offset above {offsets[least] * 100:.3f} % reaches {limit:g} dBc")
    below = int(over_below[-1])
    above = int(over_above[0])
    low = _crossing(offsets, amplitudes, below + 1, below, target)
    high = _crossing(offsets, amplitudes, above - 1, above, target)
    return {"optimum": float(offsets[least]), "least": float(spurs[least]), "low": low, "high": high,
            "width": high - low, "middle": (low + high) / 2}


def null_window(null, offsets, spurs, limit=-35.0):
    """The offsets either side of a known null at which the spur crosses limit.

    The sideband's amplitude is taken as zero at null and interpolated
    linearly to the nearest point over limit on each side, so a measured
    point that lies near the null but not on it does not bend the window.
    A side with no point over limit raises, as do levels with none under it.
    """
    null = _scalar("null", null)
    offsets = _vector("offsets", offsets)
    spurs = _vector("spurs", spurs)
    limit = _scalar("limit", limit)
    if offsets.size != spurs.size:
        raise ValueError(f"{offsets.size} offsets but {spurs.size} spur levels")
    if spurs.min() >= limit:
        raise ValueError(f"no spur level is under {limit:g} dBc, the least is {spurs.min():.2f} dBc")
    target = 10 ** (limit / 20)
    edges = []
    for side in (-1, 1):
        chosen = np.flatnonzero((side * (offsets - null) > 0) & (spurs >= limit))
        if chosen.size == 0:
            raise ValueError(f"no offset {'below' if side < 0 else 'above'} {null * 100:.3f} % reaches {limit:g} dBc")
        nearest = chosen[np.argmin(np.abs(offsets[chosen] - null))]
        edges.append(float(null + (offsets[nearest] - null) * target / 10 ** (spurs[nearest] / 20)))
    return {"low": edges[0], "high": edges[1], "width": edges[1] - edges[0], "middle": (edges[0] + edges[1]) / 2}
