import numpy as np
import pytest

from talring import pump

PERIOD = 4e-9


def square(t, starts, width, edge=15e-12):
    """A 0 to 1 trapezoid pulse of the given width (50 % to 50 %) at each start."""
    v = np.zeros_like(t)
    for start in starts:
        rise = np.clip((t - (start - edge / 2)) / edge, 0, 1)
        fall = np.clip((t - (start + width - edge / 2)) / edge, 0, 1)
        v += rise - fall
    return v


def test_pulses_known_widths():
    t = np.linspace(0, 12e-9, 120001)
    v = square(t, [1e-9, 5e-9, 9e-9], 40e-12)
    found = pump.pulses(t, v, 0.5)
    assert found.shape == (3, 2)
    assert np.allclose(found[:, 0], [1e-9, 5e-9, 9e-9], atol=0.2e-12)
    assert np.allclose(found[:, 1] - found[:, 0], 40e-12, atol=0.2e-12)


def test_pulses_drop_open_ends():
    t = np.linspace(0, 4e-9, 4001)
    v = np.where((t < 1e-9) | ((t > 2e-9) & (t < 3e-9)) | (t > 3.5e-9), 1.0, 0.0)
    found = pump.pulses(t, v, 0.5)
    assert found.shape == (1, 2)
    assert found[0, 0] == pytest.approx(2e-9, abs=2e-12)


def cycles(offsets, overlap=30e-12):
    ref = 1e-9 + PERIOD * np.arange(len(offsets))
    div = ref + np.asarray(offsets)
    up = np.array([(r, max(r, d) + overlap) for r, d in zip(ref, div)])
    dn = np.array([(d, max(r, d) + overlap) for r, d in zip(ref, div)])
    return ref, div, up, dn


def test_detector_cycles_sign_and_widths():
    ref, div, up, dn = cycles([50e-12, -20e-12])
    rows = pump.detector_cycles(ref, div, up, dn, PERIOD)
    assert rows[0] == pytest.approx([50e-12, 80e-12, 30e-12, 30e-12])
    assert rows[1] == pytest.approx([-20e-12, 30e-12, 50e-12, 30e-12])


def test_detector_cycles_missing_pulse_is_zero():
    ref, div, up, dn = cycles([10e-12, 10e-12])
    rows = pump.detector_cycles(ref, div, up[:1], dn, PERIOD)
    assert rows[1, 1] == 0.0
    assert rows[1, 3] == 0.0


def test_detector_cycles_rejects_lost_divider():
    ref, div, up, dn = cycles([10e-12, 10e-12])
    with pytest.raises(ValueError, match="no divider edge"):
        pump.detector_cycles(ref, div[:1] - 3e-9, up, dn, PERIOD)


def test_detector_cycles_rejects_two_pulses_in_a_cycle():
    ref, div, up, dn = cycles([10e-12])
    doubled = np.vstack([up, up + 1e-9])
    with pytest.raises(ValueError, match="2 pulses"):
        pump.detector_cycles(ref, div, doubled, dn, PERIOD)


def test_charge_per_cycle_known_charge():
    t = np.linspace(0, 13e-9, 130001)
    edges = np.array([2e-9, 6e-9, 10e-9])
    current = 35e-6 * square(t, edges, 50e-12, edge=1e-12) + 1e-6
    charges = pump.charge_per_cycle(t, current, edges, PERIOD)
    assert charges == pytest.approx(35e-6 * 50e-12 + 1e-6 * PERIOD, rel=2e-3)


def test_charge_per_cycle_rejects_window_outside_record():
    t = np.linspace(0, 5e-9, 5001)
    with pytest.raises(ValueError, match="outside the data"):
        pump.charge_per_cycle(t, np.zeros_like(t), [4e-9], PERIOD)


def test_transfer_slope_zero_and_linearity():
    offsets = np.linspace(-30e-12, 30e-12, 13)
    charges = 35e-6 * (offsets - 2e-12)
    result = pump.transfer(offsets, charges)
    assert result["slope"] == pytest.approx(35e-6)
    assert result["zero"] == pytest.approx(2e-12)
    assert result["linearity"] == pytest.approx(0, abs=1e-9)
    assert result["monotonic"]


def test_transfer_finds_dead_zone():
    offsets = np.linspace(-30e-12, 30e-12, 13)
    dead = np.where(np.abs(offsets) <= 5e-12, 0.0, offsets - np.sign(offsets) * 5e-12)
    result = pump.transfer(offsets, 35e-6 * dead)
    assert not result["monotonic"]
    assert result["linearity"] > 0.05


def test_transfer_negative_slope_is_monotonic():
    offsets = np.linspace(-30e-12, 30e-12, 7)
    result = pump.transfer(offsets[::-1], -35e-6 * offsets[::-1])
    assert result["slope"] == pytest.approx(-35e-6)
    assert result["monotonic"]


@pytest.mark.parametrize("offsets, charges", [
    ([1, 2], [1, 2]),
    ([1, 1, 1], [1, 2, 3]),
    ([1, 2, 3], [1, 2]),
    ([1, 2, np.nan], [1, 2, 3]),
    (None, [1, 2, 3]),
])
def test_transfer_rejects_bad_input(offsets, charges):
    with pytest.raises(ValueError):
        pump.transfer(offsets, charges)


def test_mismatch_picks_both_extremes_in_either_order():
    v = np.linspace(0.1, 0.6, 11)
    i_dn = np.full(v.size, 20e-6)
    i_up = i_dn.copy()
    i_up[3] = 21e-6
    i_up[8] = 18e-6
    low, high = pump.mismatch(v, i_up, i_dn, 0.15, 0.55)
    assert low == pytest.approx(-2 / 19)
    assert high == pytest.approx(1 / 20.5)
    low2, high2 = pump.mismatch(v[::-1], i_up[::-1], i_dn[::-1], 0.15, 0.55)
    assert (low2, high2) == pytest.approx((low, high))


def test_mismatch_keeps_to_the_range():
    v = np.linspace(0.1, 0.6, 11)
    i_dn = np.full(v.size, 20e-6)
    i_up = i_dn.copy()
    i_up[0] = 40e-6
    assert pump.mismatch(v, i_up, i_dn, 0.15, 0.55) == (0.0, 0.0)


def test_mismatch_rejects_a_short_sweep_and_a_wrong_sign():
    v = np.linspace(0.2, 0.6, 9)
    current = np.full(v.size, 20e-6)
    with pytest.raises(ValueError, match="does not cover"):
        pump.mismatch(v, current, current, 0.15, 0.55)
    with pytest.raises(ValueError, match="right way"):
        pump.mismatch(v, -current, -current, 0.2, 0.55)
    with pytest.raises(ValueError, match="points"):
        pump.mismatch(v, current[:-1], current, 0.2, 0.55)


def test_window_mean():
    t = np.linspace(0, 1e-9, 1001)
    assert pump.window_mean(t, t * 1e9, 0.2e-9, 0.6e-9) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        pump.window_mean(t, t * 1e9, 0.6e-9, 0.2e-9)


def admittance(f, r, c1, c2):
    s = 2j * np.pi * f
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_filter_elements_recovered():
    r, c1, c2 = 16e3, 9.5e-12, 0.43e-12
    found = pump.filter_elements(1e3, admittance(1e3, r, c1, c2), 1e10, admittance(1e10, r, c1, c2))
    assert found == pytest.approx((r, c1, c2), rel=1e-3)


def test_filter_elements_rejects_swapped_frequencies():
    r, c1, c2 = 16e3, 9.5e-12, 0.43e-12
    with pytest.raises(ValueError):
        pump.filter_elements(1e10, admittance(1e10, r, c1, c2), 1e3, admittance(1e3, r, c1, c2))
    with pytest.raises(ValueError):
        pump.filter_elements(1e3, admittance(1e3, r, c1, c2), 1e10, 0j)


def test_capacitance():
    assert pump.capacitance(1e8, 2j * np.pi * 1e8 * 1.5e-15) == pytest.approx(1.5e-15)
    with pytest.raises(ValueError):
        pump.capacitance(0, 1j)


def charges_of(up, down, edge_charge, short=50e-12, long=250e-12):
    return [(up - down) * short + edge_charge,
            (up - down) * long + edge_charge,
            up * long - down * short + edge_charge]


def test_pulse_currents_recovered_without_edge_charge():
    up, down = pump.pulse_currents(charges_of(17.5e-6, 16.0e-6, 0.03e-15), 50e-12, 250e-12)
    assert up == pytest.approx(17.5e-6, rel=1e-9)
    assert down == pytest.approx(16.0e-6, rel=1e-9)


def test_pulse_currents_keep_the_sign_of_the_difference():
    up, down = pump.pulse_currents(charges_of(16.0e-6, 17.5e-6, -0.05e-15), 50e-12, 250e-12)
    assert up == pytest.approx(16.0e-6, rel=1e-9)
    assert down == pytest.approx(17.5e-6, rel=1e-9)


@pytest.mark.parametrize("charges, short, long", [
    ([1e-15, 2e-15], 50e-12, 250e-12),
    ([1e-15, 2e-15, float("nan")], 50e-12, 250e-12),
    (charges_of(17.5e-6, 16.0e-6, 0.0), 250e-12, 50e-12),
    (charges_of(-17.5e-6, -16.0e-6, 0.0), 50e-12, 250e-12),
])
def test_pulse_currents_reject_bad_input(charges, short, long):
    with pytest.raises(ValueError):
        pump.pulse_currents(charges, short, long)
