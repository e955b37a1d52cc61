import numpy as np
import pytest

from talring.corners import kept


def test_straight_segments_keep_their_corners_alone():
    t = np.arange(11.0)
    v = np.interp(t, [0, 3, 7, 10], [0.0, 0.6, 0.6, -0.2])
    assert kept(t, [v], 1e-6).tolist() == [0, 3, 7, 10]


def test_the_corners_of_every_waveform_are_kept():
    t = np.arange(11.0)
    first = np.interp(t, [0, 3, 10], [0.0, 0.6, 0.6])
    second = np.interp(t, [0, 8, 10], [0.0, 0.0, 0.5])
    assert kept(t, [first, second], 1e-6).tolist() == [0, 3, 8, 10]
    assert kept(t, [second, first], 1e-6).tolist() == [0, 3, 8, 10]


def test_a_sine_rebuilt_from_its_kept_samples_stays_within_tolerance():
    t = np.linspace(0, 1e-9, 1001)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 5e9 * t)
    for tolerance in (0.5e-3, 5e-3):
        index = kept(t, [v], tolerance)
        rebuilt = np.interp(t, t[index], v[index])
        assert np.abs(rebuilt - v).max() <= tolerance
        assert np.abs(rebuilt - v).max() > tolerance / 10
    assert kept(t, [v], 0.5e-3).size > 2 * kept(t, [v], 5e-3).size


def test_bad_inputs_fail():
    t = np.arange(5.0)
    with pytest.raises(ValueError):
        kept(t, [np.zeros(4)], 1e-3)
    with pytest.raises(ValueError):
        kept(t, [], 1e-3)
    with pytest.raises(ValueError):
        kept(t, [np.array([0, 1, np.nan, 0, 1.0])], 1e-3)
    with pytest.raises(ValueError):
        kept(t, [np.zeros(5)], 0)
    with pytest.raises(ValueError):
        kept(t[::-1], [np.zeros(5)], 1e-3)
