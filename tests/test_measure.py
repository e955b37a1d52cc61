import numpy as np
import pytest

from talring import measure


def square(period=200e-12, duty=0.3, cycles=20, step=1e-12, edge=15e-12, delay=50e-12):
    t = np.arange(0.0, cycles * period + delay, step)
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - duty * period) / edge, 0.0, 1.0)
    v = 0.7 * (rise - fall)
    v[t < delay] = 0.0
    return t, v


# crossings

def test_crossings_interpolate_a_ramp():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25e-9, 2.25e-9], abs=1e-18)
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75e-9], abs=1e-18)


def test_crossings_rise_and_fall_are_not_swapped():
    t, v = square(duty=0.3)
    rising = measure.crossings(t, v, 0.35, "rise")
    falling = measure.crossings(t, v, 0.35, "fall")
    assert rising[0] == pytest.approx(50e-12 + 7.5e-12, abs=1e-15)
    assert falling[0] == pytest.approx(50e-12 + 60e-12 + 7.5e-12, abs=1e-15)
    assert rising.size == 20 and falling.size == 20


def test_crossing_reaching_the_level_counts_as_high():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.5, 0.5, 0.0])
    assert measure.crossings(t, v, 0.5) == pytest.approx([1.0])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.0])


def test_crossings_may_be_empty():
    assert measure.crossings([0.0, 1.0], [0.0, 0.1], 0.5).size == 0


@pytest.mark.parametrize("t, v", [
    (None, [0.0, 1.0]),
    ([0.0, 1.0], None),
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    (["0", "x", "2"], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
    ([0.0], [1.0]),
])
def test_crossings_reject_bad_waveforms(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


def test_crossings_reject_bad_level_and_edge():
    with pytest.raises(ValueError, match="edge"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "rising")
    with pytest.raises(ValueError, match="level"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], None)
    with pytest.raises(ValueError, match="level"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], float("nan"))


# frequency

def test_frequency_of_a_5ghz_square():
    t, v = square(period=200e-12)
    assert measure.frequency(t, v, 0.35) == pytest.approx(5e9, rel=1e-9)


def test_frequency_uses_only_the_window():
    slow_t, slow_v = square(period=400e-12, cycles=10, delay=0.0)
    fast_t, fast_v = square(period=200e-12, cycles=20, delay=0.0)
    t = np.concatenate([slow_t, fast_t[1:] + slow_t[-1] + 1e-12])
    v = np.concatenate([slow_v, fast_v[1:]])
    assert measure.frequency(t, v, 0.35, t_to=3.9e-9) == pytest.approx(2.5e9, rel=1e-9)
    assert measure.frequency(t, v, 0.35, t_from=4.1e-9) == pytest.approx(5e9, rel=1e-9)


def test_frequency_needs_three_crossings():
    t, v = square(period=200e-12, cycles=2)
    with pytest.raises(ValueError, match="2 rising"):
        measure.frequency(t, v, 0.35)


def test_frequency_rejects_a_window_outside_the_data():
    t, v = square(period=200e-12)
    with pytest.raises(ValueError, match="outside"):
        measure.frequency(t, v, 0.35, t_from=1e-9, t_to=10e-9)
    with pytest.raises(ValueError, match="empty"):
        measure.frequency(t, v, 0.35, t_from=2e-9, t_to=1e-9)


def test_frequency_of_a_flat_line_fails():
    with pytest.raises(ValueError):
        measure.frequency(np.linspace(0, 1e-9, 100), np.full(100, 0.7), 0.35)
