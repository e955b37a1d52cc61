import numpy as np
import pytest

from talring import clkout

VDD = 0.7
F_REF = 250e6
RATIO = 20


def clock(t, phase=0.0, f0=RATIO * F_REF):
    """A CMOS-like clock from 0 to VDD with soft edges."""
    return VDD / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * f0 * t + phase)))


def test_edges_at_mid_level_and_period():
    t = np.arange(0, 2e-9, 0.1e-12)
    rise = clkout.edges(t, clock(t), VDD, "rise")
    fall = clkout.edges(t, clock(t), VDD, "fall")
    assert np.allclose(np.diff(rise), 200e-12, atol=0.05e-12)
    assert rise[0] == pytest.approx(200e-12, abs=0.05e-12)
    assert fall[0] == pytest.approx(100e-12, abs=0.05e-12)


def test_runt_is_no_edge():
    t = np.arange(0, 1e-9, 0.5e-12)
    v = np.zeros_like(t)
    v[(t > 100e-12) & (t < 300e-12)] = VDD
    v[(t > 500e-12) & (t < 520e-12)] = 0.7 * VDD
    v[(t > 700e-12) & (t < 900e-12)] = VDD
    rise = clkout.edges(t, v, VDD, "rise")
    fall = clkout.edges(t, v, VDD, "fall")
    assert rise.size == 2 and fall.size == 2
    assert rise[1] == pytest.approx(700e-12, abs=1e-12)


def test_runt_dip_is_no_edge_either_way():
    t = np.arange(0, 1e-9, 0.5e-12)
    v = np.full_like(t, VDD)
    v[t < 100e-12] = 0.0
    v[(t > 500e-12) & (t < 520e-12)] = 0.3 * VDD
    assert clkout.edges(t, v, VDD, "fall").size == 0
    assert clkout.edges(t, v, VDD, "rise").size == 1


def test_narrowest_high_and_low_in_both_orders():
    rise = np.array([0.0, 200.0, 400.0]) * 1e-12
    fall = np.array([90.0, 310.0, 500.0]) * 1e-12
    high, low = clkout.narrowest(rise, fall)
    assert high == pytest.approx(90e-12) and low == pytest.approx(90e-12)
    fall = np.array([120.0, 290.0, 500.0]) * 1e-12
    high, low = clkout.narrowest(rise, fall)
    assert high == pytest.approx(90e-12) and low == pytest.approx(80e-12)


def test_phase_walk_finds_the_largest_step():
    reference = np.arange(8) * 4e-9
    delays = np.array([10, 12, 13, 13.0, 13.05, 13.25, 13.3, 13.3]) * 1e-12
    rise = np.sort(np.concatenate([reference + delays, reference + delays + 200e-12]))
    assert clkout.phase_walk(rise, reference, 4) == pytest.approx(0.2e-12, abs=1e-16)
    assert clkout.phase_walk(rise, reference, 2) == pytest.approx(0.05e-12, abs=1e-16)
    with pytest.raises(ValueError):
        clkout.phase_walk(rise, reference, 8)


def test_spur_of_a_known_phase_modulation():
    # a peak phase deviation of 0.02 rad gives sidebands of J1/J0, about -40 dBc, either sign
    t = np.arange(0, 8e-9, 0.25e-12)
    for deviation in (0.02, -0.02):
        v = clock(t, deviation * np.sin(2 * np.pi * F_REF * t))
        level = clkout.spur_dbc(t, v, F_REF, RATIO, 0.0, 2)
        assert level == pytest.approx(20 * np.log10(0.01), abs=0.3)
    v = clock(t, 0.04 * np.sin(2 * np.pi * F_REF * t))
    assert clkout.spur_dbc(t, v, F_REF, RATIO, 0.0, 2) == pytest.approx(-34.0, abs=0.3)


def test_period_levels_and_a_clean_clock():
    t = np.arange(0, 8e-9, 0.25e-12)
    v = clock(t, 0.02 * np.sin(2 * np.pi * F_REF * t))
    levels = clkout.period_levels(t, v, F_REF, RATIO, 0.0, 2)
    assert levels.size == 2 and np.all(np.abs(levels + 40) < 0.3)
    assert clkout.spur_dbc(t, clock(t), F_REF, RATIO, 0.0, 2) < -100


def test_wrong_ratio_and_bad_input_fail():
    t = np.arange(0, 8e-9, 0.25e-12)
    for ratio in (19, 21):
        v = clock(t, f0=ratio * F_REF)
        with pytest.raises(ValueError):
            clkout.spur_dbc(t, v, F_REF, RATIO, 0.0, 2)
        with pytest.raises(ValueError):
            clkout.spur_dbc(t, v, F_REF, RATIO, 0.0, 1)
    with pytest.raises(ValueError):
        clkout.spur_dbc(t, v, F_REF, RATIO, 0.0, 3)
    with pytest.raises(ValueError):
        clkout.edges(t, v[:-1], VDD)
    garbled = v.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError):
        clkout.edges(t, garbled, VDD)
    with pytest.raises(ValueError):
        clkout.narrowest(np.array([]), np.array([1e-9]))
