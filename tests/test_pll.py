import math

import numpy as np
import pytest

from talring import pll

# a filter with known answers below, held apart from the product's values
KNOWN_FILTER = dict(r=16e3, c1=9.5e-12, c2=0.43e-12)


def test_nominal_loop():
    loop = pll.analyse(1.1e9, 35e-6, 16e3, 9.5e-12, 0.43e-12, 20)

    # asymptote icp r kv / (2 pi n) is 4.90 MHz; C2 and the pole pull it to 4.72
    assert 4.6e6 < loop.crossover_hz < 4.9e6
    assert 64 < loop.phase_margin_deg < 68
    assert loop.zero_hz == pytest.approx(1.047e6, rel=1e-3)
    assert loop.pole_hz == pytest.approx(24.18e6, rel=1e-3)
    assert loop.tau_slow_s == pytest.approx(106.6e-9, rel=0.01)


def test_poles_solve_the_characteristic_equation():
    loop = pll.analyse(1.1e9, 35e-6, **KNOWN_FILTER)
    assert len(loop.poles) == 3
    for pole in loop.poles:
        gain = pll.open_loop(pole / (2j * math.pi), 1.1e9, 35e-6, 16e3, 9.5e-12, 0.43e-12, 20)
        assert abs(1 + gain) < 1e-6 * abs(gain)
    assert loop.tau_slow_s == pytest.approx(1 / np.min(-loop.poles.real))


def test_gain_scales_the_bandwidth():
    nominal = pll.analyse(1.1e9, 35e-6, **KNOWN_FILTER)
    doubled = pll.analyse(2.2e9, 35e-6, **KNOWN_FILTER)
    halved_ratio = pll.analyse(1.1e9, 35e-6, n=10, **KNOWN_FILTER)
    assert doubled.crossover_hz / nominal.crossover_hz == pytest.approx(1.88, abs=0.05)
    assert halved_ratio.crossover_hz == pytest.approx(doubled.crossover_hz, rel=1e-6)
    assert doubled.phase_margin_deg < nominal.phase_margin_deg


def test_pump_current():
    assert pll.pump_current(3) == pytest.approx(35e-6)
    assert pll.pump_current(0) == pytest.approx(20e-6)
    assert pll.pump_current(7) == pytest.approx(55e-6)


@pytest.mark.parametrize("trim", [-1, 8, 3.0, "3", None, True])
def test_bad_trim_fails(trim):
    with pytest.raises(ValueError):
        pll.pump_current(trim)


@pytest.mark.parametrize("name", ["kv", "icp", "r", "c1", "c2", "n"])
@pytest.mark.parametrize("value", [0, -1.0, float("nan"), float("inf"), None, "fast"])
def test_bad_input_fails(name, value):
    arguments = dict(kv=1.1e9, icp=35e-6, r=16e3, c1=9.5e-12, c2=0.43e-12, n=20)
    arguments[name] = value
    with pytest.raises(ValueError):
        pll.analyse(**arguments)


def test_fine_pole_takes_its_phase_from_the_margin():
    plain = pll.analyse(1.1e9, 35e-6, **KNOWN_FILTER)
    lagged = pll.analyse(1.1e9, 35e-6, fine_pole=100e6, **KNOWN_FILTER)
    expected = math.degrees(math.atan(lagged.crossover_hz / 100e6))
    assert plain.phase_margin_deg - lagged.phase_margin_deg == pytest.approx(expected, abs=0.3)
    assert len(lagged.poles) == 4
    for pole in lagged.poles:
        gain = pll.open_loop(pole / (2j * math.pi), 1.1e9, 35e-6, 16e3, 9.5e-12, 0.43e-12, 20, 100e6)
        assert abs(1 + gain) < 1e-6 * abs(gain)


def test_fine_pole_must_be_positive():
    with pytest.raises(ValueError):
        pll.analyse(1.1e9, 35e-6, fine_pole=-1e8, **KNOWN_FILTER)
