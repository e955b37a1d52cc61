import numpy as np
import pytest

from talring import clocking


# delays after the clock

def test_delay_is_from_the_latest_clock_edge_before():
    clock = np.arange(10) * 100e-12
    edges = np.array([230e-12, 730e-12])
    assert clocking.delays_after(clock, edges) == pytest.approx([30e-12, 30e-12], abs=1e-18)


def test_delay_sign_and_order_of_arguments():
    clock = np.array([0.0, 100e-12, 200e-12])
    edges = np.array([120e-12])
    assert clocking.delays_after(clock, edges)[0] == pytest.approx(20e-12, abs=1e-18)
    with pytest.raises(ValueError):
        clocking.delays_after(edges, np.array([120e-12, 110e-12]))


def test_edge_before_any_clock_has_no_delay():
    assert clocking.delays_after([100e-12, 200e-12], [50e-12, 250e-12]) == pytest.approx([50e-12])


def test_delay_rejects_missing_clock():
    with pytest.raises(ValueError):
        clocking.delays_after(None, [1e-9])


# cycles between edges

def test_cycles_of_a_divide_by_20():
    period = 1 / 7e9
    edges = 15e-12 + np.arange(5) * 20 * period
    assert list(clocking.cycles_between(edges, period)) == [20, 20, 20, 20]


def test_cycles_see_a_slip_and_a_double():
    period = 200e-12
    edges = np.array([0.0, 20, 39, 79]) * period
    assert list(clocking.cycles_between(edges, period)) == [20, 19, 40]


def test_cycles_reject_a_spacing_between_cycles():
    with pytest.raises(ValueError, match="not a whole number"):
        clocking.cycles_between([0.0, 10.5e-9], 1e-9)


def test_cycles_need_two_edges_and_a_positive_period():
    with pytest.raises(ValueError):
        clocking.cycles_between([1e-9], 1e-9)
    with pytest.raises(ValueError):
        clocking.cycles_between([0.0, 2e-9], -1e-9)
    with pytest.raises(ValueError):
        clocking.cycles_between([0.0, "x"], 1e-9)


# charge per edge

def test_charge_of_a_capacitor_on_a_ramp():
    # 2 fF charged by a 0.7 V ramp of 20 ps at each edge, discharged at the next
    t = np.arange(0.0, 2e-9, 0.1e-12)
    period = 200e-12
    phase = np.mod(t, period)
    current = np.where(phase < 20e-12, 2e-15 * 0.7 / 20e-12, 0.0)
    current -= np.where((phase >= 100e-12) & (phase < 120e-12), 2e-15 * 0.7 / 20e-12, 0.0)
    edges = np.arange(1, 9) * period + 10e-12
    charge = clocking.charge_per_edge(t, current, edges, 50e-12)
    assert charge / 0.7 == pytest.approx(2e-15, rel=1e-3)


def test_charge_sign_follows_the_current():
    t = np.linspace(0.0, 1e-9, 1001)
    current = np.full_like(t, -1e-6)
    assert clocking.charge_per_edge(t, current, [0.5e-9], 0.1e-9) == pytest.approx(-0.2e-15, rel=1e-6)


def test_charge_skips_edges_near_the_ends_and_fails_with_none_left():
    t = np.linspace(0.0, 1e-9, 1001)
    current = np.ones_like(t) * 1e-6
    assert clocking.charge_per_edge(t, current, [0.01e-9, 0.5e-9], 0.1e-9) == pytest.approx(0.2e-15)
    with pytest.raises(ValueError, match="no edge"):
        clocking.charge_per_edge(t, current, [0.99e-9], 0.1e-9)


def test_charge_rejects_garbled_waveforms():
    with pytest.raises(ValueError):
        clocking.charge_per_edge([0.0, 1.0], [0.0], [0.5], 0.1)
    with pytest.raises(ValueError):
        clocking.charge_per_edge([0.0, 1.0, 0.5], [0.0, 1.0, 2.0], [0.5], 0.1)
    with pytest.raises(ValueError):
        clocking.charge_per_edge([0.0, 1.0], [0.0, float("nan")], [0.5], 0.1)
