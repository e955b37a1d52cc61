import numpy as np
import pytest

from talring import spur_window


def v_shape(offsets, null, slope_low, slope_high, floor=1e-4):
    """dBc of a sideband whose amplitude grows linearly away from null, with different slopes."""
    offsets = np.asarray(offsets, dtype=float)
    amplitude = np.where(offsets < null, slope_low * (null - offsets), slope_high * (offsets - null))
    return 20 * np.log10(np.maximum(amplitude, floor))


def test_window_edges_on_a_v_with_unequal_sides():
    offsets = np.array([-0.0010, 0.0, 0.0005, 0.0010, 0.0020, 0.0030])
    spurs = v_shape(offsets, 0.0008, 20.0, 10.0)
    result = spur_window.window(offsets, spurs)
    target = 10 ** (-35 / 20)
    assert result["low"] == pytest.approx(0.0008 - target / 20.0, abs=1e-7)
    assert result["high"] == pytest.approx(0.0008 + target / 10.0, abs=1e-7)
    assert result["optimum"] == pytest.approx(0.0010)
    assert result["least"] == pytest.approx(spurs[3])
    assert result["width"] == pytest.approx(result["high"] - result["low"])
    assert result["low"] < result["middle"] < result["high"]


def test_window_sides_swap_with_the_slopes():
    offsets = np.array([-0.0010, 0.0, 0.0005, 0.0010, 0.0020, 0.0030])
    steep_low = spur_window.window(offsets, v_shape(offsets, 0.0008, 20.0, 10.0))
    steep_high = spur_window.window(offsets, v_shape(offsets, 0.0008, 10.0, 20.0))
    assert 0.0008 - steep_low["low"] == pytest.approx(steep_high["high"] - 0.0008, rel=1e-6)
    assert steep_low["high"] - 0.0008 == pytest.approx(0.0008 - steep_high["low"], rel=1e-6)
    assert steep_low["middle"] > 0.0008 > steep_high["middle"]


def test_window_takes_offsets_in_any_order():
    offsets = np.array([0.0030, -0.0010, 0.0010, 0.0, 0.0020])
    spurs = v_shape(offsets, 0.0012, 15.0, 25.0)
    order = np.argsort(offsets)
    assert spur_window.window(offsets, spurs) == spur_window.window(offsets[order], spurs[order])


def test_window_interpolates_in_amplitude_not_in_decibels():
    result = spur_window.window([0.0, 0.001, 0.002], [-20.0, -60.0, -20.0])
    target = 10 ** (-35 / 20)
    middle = 10 ** (-3)
    share = (target - middle) / (0.1 - middle)
    assert result["high"] == pytest.approx(0.001 + share * 0.001, rel=1e-9)
    assert result["low"] == pytest.approx(0.001 - share * 0.001, rel=1e-9)


def test_window_uses_the_crossing_nearest_the_least_point():
    offsets = [-0.002, -0.001, 0.0, 0.001, 0.002]
    spurs = [-30.0, -40.0, -33.0, -45.0, -30.0]
    result = spur_window.window(offsets, spurs)
    assert 0.0 < result["low"] < 0.001
    assert 0.001 < result["high"] < 0.002


@pytest.mark.parametrize("spurs", [[-30.0, -40.0, -38.0], [-38.0, -40.0, -30.0], [-34.0, -33.0, -30.0]])
def test_window_without_a_crossing_on_a_side_fails(spurs):
    with pytest.raises(ValueError):
        spur_window.window([0.0, 0.001, 0.002], spurs)


@pytest.mark.parametrize("offsets, spurs", [
    ([0.0, 0.001], [-30.0, -40.0]),
    ([0.0, 0.001, 0.002], [-30.0, -40.0]),
    ([0.0, 0.001, 0.001], [-30.0, -40.0, -30.0]),
    ([0.0, 0.001, None], [-30.0, -40.0, -30.0]),
    ([0.0, 0.001, 0.002], [-30.0, float("nan"), -30.0]),
    ([0.0, 0.001, 0.002], ["a", -40.0, -30.0]),
    (None, [-30.0, -40.0, -30.0]),
])
def test_window_with_garbled_input_fails(offsets, spurs):
    with pytest.raises(ValueError):
        spur_window.window(offsets, spurs)


def test_steady_reads_only_the_last_four():
    assert spur_window.steady([-30.0, -41.0, -41.2, -41.4, -41.1])
    assert not spur_window.steady([-41.0, -41.2, -41.6, -41.1])
    assert not spur_window.steady([-41.6, -41.2, -41.0, -41.1])
    assert spur_window.steady([-41.0, -41.2, -41.45, -41.1])


@pytest.mark.parametrize("levels", [[-41.0, -41.1, -41.2], [], None, [-41.0, float("inf"), -41.0, -41.0]])
def test_steady_with_too_few_or_garbled_levels_fails(levels):
    with pytest.raises(ValueError):
        spur_window.steady(levels)



def test_null_window_on_a_v_with_unequal_sides():
    offsets = np.array([-0.0012, 0.00005, 0.0025])
    spurs = v_shape(offsets, 0.0, 20.0, 10.0, floor=1e-3)
    result = spur_window.null_window(0.0, offsets, spurs)
    target = 10 ** (-35 / 20)
    assert result["low"] == pytest.approx(-target / 20.0, rel=1e-9)
    assert result["high"] == pytest.approx(target / 10.0, rel=1e-9)
    assert result["middle"] == pytest.approx((target / 10.0 - target / 20.0) / 2, rel=1e-9)


def test_null_window_takes_the_nearest_point_over_the_limit():
    offsets = [-0.003, -0.0015, 0.0, 0.0015, 0.003]
    spurs = [-20.0, -30.0, -50.0, -40.0, -30.0]
    result = spur_window.null_window(0.0, offsets, spurs)
    target = 10 ** (-35 / 20)
    assert result["low"] == pytest.approx(-0.0015 * target / 10 ** (-30 / 20), rel=1e-9)
    assert result["high"] == pytest.approx(0.003 * target / 10 ** (-30 / 20), rel=1e-9)


@pytest.mark.parametrize("null, offsets, spurs", [
    (0.0, [-0.001, 0.001], [-40.0, -30.0]),
    (0.0, [-0.001, 0.001], [-30.0, -40.0]),
    (0.002, [-0.001, 0.001], [-30.0, -30.0]),
    (0.0, [-0.001, 0.001], [-30.0]),
    (None, [-0.001, 0.001], [-30.0, -30.0]),
    (0.0, [-0.001, float("nan")], [-30.0, -30.0]),
])
def test_null_window_without_both_sides_or_with_garbled_input_fails(null, offsets, spurs):
    with pytest.raises(ValueError):
        spur_window.null_window(null, offsets, spurs)
