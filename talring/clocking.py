import numpy as np

from talring.measure import _scalar, _waveform
from talring.measure import _vector as _array


def _edges(name, values):
    edges = _array(name, values)
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} are not strictly increasing")
    return edges


def delays_after(clock_edges, edges):
    """Time from the latest clock edge before each edge to that edge, in seconds.

    An edge with no clock edge before it has no delay and is left out.
    """
    clock_edges = _edges("clock_edges", clock_edges)
    edges = _edges("edges", edges)
    index = np.searchsorted(clock_edges, edges, "left") - 1
    kept = index >= 0
    return edges[kept] - clock_edges[index[kept]]


def cycles_between(edges, period):
    """Spacing of consecutive edges in whole clock periods.

    A spacing more than a quarter period away from a whole number is an error,
    because a divider output moves in whole clock cycles.
    """
    edges = _edges("edges", edges)
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    if edges.size < 2:
        raise ValueError(f"{edges.size} edges give no spacing; at least 2 are needed")
    spacing = np.diff(edges) / period
    cycles = np.round(spacing)
    off = np.flatnonzero(np.abs(spacing - cycles) > 0.25)
    if off.size:
        raise ValueError(f"edge {off[0] + 1} is {spacing[off[0]]:.3f} periods after the one before, "
                         f"not a whole number")
    return cycles.astype(int)


def charge_per_edge(t, i, edges, half_width):
    """Mean charge of a current over a window of half_width either side of each edge, in coulombs.

    Only edges whose whole window lies inside the record count.
    """
    t, i = _waveform(t, i, "i")
    edges = _edges("edges", edges)
    half_width = _scalar("half_width", half_width)
    if half_width <= 0:
        raise ValueError(f"half_width must be positive, not {half_width}")
    charges = []
    for edge in edges:
        if edge - half_width < t[0] or edge + half_width > t[-1]:
            continue
        grid = np.linspace(edge - half_width, edge + half_width, 401)
        charges.append(np.trapezoid(np.interp(grid, t, i), grid))
    if not charges:
        raise ValueError("no edge has its whole window inside the record")
    return float(np.mean(charges))
