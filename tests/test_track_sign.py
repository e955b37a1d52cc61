import numpy as np
import pytest

from talring import injection

VDD = 0.7


def late_wave(pulses, levels, t_stop, settle=40e-12):
    """late stepping to each level settle seconds after its pulse."""
    t = np.arange(0, t_stop, 1e-12)
    v = np.zeros_like(t)
    for pulse, level in zip(pulses, levels):
        v[t >= pulse + settle] = level * VDD
    return t, v


def test_late_samples_read_each_chosen_pulse():
    pulses = 1e-9 + np.arange(5) * 4e-9
    t, late = late_wave(pulses, [1, 0, 1, 1, 0], pulses[-1] + 3e-9)
    assert injection.late_samples(t, late, pulses, (2, 3, 4), 2e-9, VDD) == [1, 1, 0]
    assert injection.late_samples(t, late, pulses, (4, 3, 2), 2e-9, VDD) == [0, 1, 1]
    assert injection.late_samples(t, late, pulses, (1,), 2e-9, VDD) == [0]


def test_late_samples_fail_without_a_decision_or_past_the_run():
    pulses = 1e-9 + np.arange(3) * 4e-9
    t, late = late_wave(pulses, [1, 0.5, 1], pulses[-1] + 1e-9)
    with pytest.raises(ValueError):
        injection.late_samples(t, late, pulses, (1,), 2e-9, VDD)
    with pytest.raises(ValueError):
        injection.late_samples(t, late, pulses, (2,), 2e-9, VDD)
    with pytest.raises(ValueError):
        injection.late_samples(t, late, pulses, (3,), 0.5e-9, VDD)
    with pytest.raises(ValueError):
        injection.late_samples(t, late[:-1], pulses, (0,), 0.5e-9, VDD)


def test_expected_late_by_sign():
    assert injection.expected_late(-0.0005) == 1
    assert injection.expected_late(0.0005) == 0
    with pytest.raises(ValueError):
        injection.expected_late(0.0)
    with pytest.raises(ValueError):
        injection.expected_late(float("nan"))


def test_fall_after_takes_the_nearest_fall_with_its_sign():
    falls = np.array([1.000e-9, 1.2e-9, 1.4e-9])
    assert injection.fall_after(falls, 1.203e-9) == pytest.approx(-3e-12)
    assert injection.fall_after(falls, 1.196e-9) == pytest.approx(4e-12)
    assert injection.fall_after(falls[::-1].copy()[::-1], 0.99e-9) == pytest.approx(10e-12)
    with pytest.raises(ValueError):
        injection.fall_after([], 1e-9)


def test_sign_case_needs_every_sample_and_the_exact_count():
    assert injection.sign_case(-0.0005, [1, 1, 1], 40, 40) == (1, True)
    assert injection.sign_case(0.0005, [0, 0, 0], 40, 40) == (0, True)
    # one wrong sample, the other sign's samples, and a slipped count each fail
    assert injection.sign_case(-0.0005, [1, 0, 1], 40, 40) == (1, False)
    assert injection.sign_case(0.0005, [1, 1, 1], 40, 40) == (0, False)
    assert injection.sign_case(-0.0005, [1, 1, 1], 39, 40) == (1, False)


def test_sign_case_of_no_error_fails():
    with pytest.raises(ValueError):
        injection.sign_case(0.0, [1], 40, 40)
