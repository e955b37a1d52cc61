import numpy as np
import pytest

from talring import injection

PERIOD = 200e-12
REFERENCE = 20 * PERIOD


def pulsed_edges(pulses, ratio, lost=None):
    """A ring reset by each pulse, restarting 0.6 period after it; lost drops one restart edge."""
    edges = list(pulses[0] - PERIOD * np.arange(6, 0, -1) + 0.95 * PERIOD)
    for index, pulse in enumerate(pulses):
        restart = pulse + 0.6 * PERIOD + PERIOD * np.arange(ratio)
        edges += list(restart[1:] if index == lost else restart)
    return np.array(edges)


@pytest.mark.parametrize("fast, slow", [(0.0242, 0.0219), (0.0219, 0.0242)])
def test_lock_range_takes_the_smaller_side(fast, slow):
    assert injection.lock_range({"fast": fast, "slow": slow}) == pytest.approx(0.0219)


def test_a_side_that_never_counted_exactly_gives_no_range():
    assert injection.lock_range({"fast": 0.0, "slow": 0.0231}) == 0.0


@pytest.mark.parametrize("sides", [{"fast": 0.02}, {"slow": 0.02}, {"fast": 0.02, "slow": None},
                                   {"fast": -0.02, "slow": 0.02}, {"fast": float("nan"), "slow": 0.02}])
def test_lock_range_rejects_a_missing_or_garbled_side(sides):
    with pytest.raises(ValueError):
        injection.lock_range(sides)


def test_eight_periods_count_eight_times_the_ratio():
    pulses = 1e-9 + REFERENCE * np.arange(9)
    assert injection.count_after_restart(pulsed_edges(pulses, 20), pulses, 8, PERIOD) == 160


@pytest.mark.parametrize("lost", [1, 7])
def test_an_edge_lost_in_any_period_of_eight_misses_the_count(lost):
    pulses = 1e-9 + REFERENCE * np.arange(9)
    assert injection.count_after_restart(pulsed_edges(pulses, 20, lost), pulses, 8, PERIOD) == 159


def test_eight_periods_need_nine_reference_edges():
    pulses = 1e-9 + REFERENCE * np.arange(8)
    with pytest.raises(ValueError, match="fewer than"):
        injection.count_after_restart(pulsed_edges(pulses, 20), pulses, 8, PERIOD)
