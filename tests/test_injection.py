import numpy as np
import pytest

from talring import injection

PERIOD = 200e-12


def ring_edges(pulses, after_pulse, stop, step=None):
    """Rising edges of a ring reset by each pulse, its next edge after_pulse periods later.

    step(phase) overrides the reset with a phase step in cycles, counted as an
    advance, for a ring that is not fully reset.
    """
    edges = list(np.arange(0.3, pulses[0] / PERIOD, 1.0) * PERIOD)
    for index, pulse in enumerate(pulses):
        end = pulses[index + 1] if index + 1 < len(pulses) else stop
        if step is None:
            first = pulse + after_pulse * PERIOD
        else:
            last = edges[-1]
            phase = (pulse - last) / PERIOD
            first = last + (1 - step(phase)) * PERIOD
        edges += list(np.arange(first, end, PERIOD))
    return np.array(edges)


def test_full_reset_takes_back_every_offset():
    offsets = np.ravel(np.column_stack([[0.02, 0.1, 0.3, 0.45], [-0.02, -0.1, -0.3, -0.45]]))
    pulses = injection.schedule(np.concatenate([[0.0], offsets]), PERIOD, 1e-9, 4)
    edges = ring_edges(pulses, 0.5, pulses[-1] + 5 * PERIOD)
    phases, steps = injection.phase_transfer(edges, pulses, PERIOD)
    lock = injection.lock_phase(phases[1:], steps[1:])
    assert lock == pytest.approx(0.5, abs=1e-9)
    found, fractions = injection.corrections(phases[2:], steps[2:], lock)
    assert found == pytest.approx(offsets, abs=1e-9)
    assert fractions == pytest.approx(np.ones(offsets.size), abs=1e-9)
    fast, slow = injection.largest_corrections(found, steps[2:])
    assert fast == pytest.approx(0.45, abs=1e-9)
    assert slow == pytest.approx(0.45, abs=1e-9)


def test_half_correction_and_sign():
    # a pulse that takes back half of the phase error either way
    lock = 0.8
    pulses = 1e-9 + np.arange(8) * 4.37 * PERIOD
    edges = ring_edges(pulses, None, pulses[-1] + 5 * PERIOD,
                       step=lambda phase: -0.5 * injection.wrap(phase - lock))
    phases, steps = injection.phase_transfer(edges, pulses, PERIOD)
    offsets, fractions = injection.corrections(phases, steps, injection.lock_phase(phases, steps))
    assert fractions == pytest.approx(np.full(offsets.size, 0.5), abs=1e-6)
    assert np.all(steps[offsets > 0] < 0)
    assert np.all(steps[offsets < 0] > 0)


def test_swallowed_edge_is_a_retard():
    # reset 0.7 period before the next edge: a ring 0.45 cycle behind loses its edge to the pulse
    offsets = np.array([0.2, -0.2, 0.45, -0.45])
    pulses = injection.schedule(np.concatenate([[0.0], offsets]), PERIOD, 1e-9, 4)
    edges = ring_edges(pulses, 0.7, pulses[-1] + 5 * PERIOD)
    phases, steps = injection.phase_transfer(edges, pulses, PERIOD)
    found, _ = injection.corrections(phases[2:], steps[2:], 0.3)
    assert found == pytest.approx(offsets, abs=1e-9)
    assert steps[2:] == pytest.approx([-0.2, 0.2, -0.45, -0.55], abs=1e-9)
    fast, slow = injection.largest_corrections(found, steps[2:])
    assert (fast, slow) == pytest.approx((0.45, 0.2), abs=1e-9)


def test_largest_corrections_in_both_orders():
    offsets = np.array([0.1, 0.3, -0.2, -0.4])
    steps = np.array([-0.1, -0.29, 0.2, 0.35])
    assert injection.largest_corrections(offsets, steps) == pytest.approx((0.29, 0.35))
    assert injection.largest_corrections(offsets[::-1], steps[::-1]) == pytest.approx((0.29, 0.35))
    assert injection.largest_corrections(np.array([0.1, -0.1]), np.array([0.05, -0.05])) == (0.0, 0.0)


def test_lock_phase_needs_one_falling_zero():
    with pytest.raises(ValueError):
        injection.lock_phase([0.1, 0.4, 0.7], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError):
        injection.lock_phase([0.1, 0.4], [0.1, -0.1])


def test_missing_edges_fail():
    pulses = np.array([1e-9, 1e-9 + 4 * PERIOD])
    edges = ring_edges(pulses, 0.7, pulses[-1] + 5 * PERIOD)
    with pytest.raises(ValueError):
        injection.phase_transfer(edges[edges < pulses[1]], pulses, PERIOD)
    gap = np.delete(edges, np.flatnonzero(edges > pulses[1] + 2 * PERIOD)[0])
    with pytest.raises(ValueError):
        injection.phase_transfer(gap, pulses, PERIOD)
    with pytest.raises(ValueError):
        injection.phase_transfer(edges, pulses, -PERIOD)
    with pytest.raises(ValueError):
        injection.phase_transfer(edges, pulses[::-1], PERIOD)


def test_count_locked():
    reference = np.arange(10) * 20 * PERIOD + 1e-9
    edges = 1e-9 + 0.7 * PERIOD + np.arange(200) * PERIOD
    assert injection.count_locked(edges, reference, 8) == 160
    assert injection.count_locked(edges[::2], reference, 8) == 80
    with pytest.raises(ValueError):
        injection.count_locked(edges, reference[:5], 8)
    with pytest.raises(ValueError):
        injection.count_locked(edges[:100], reference, 8)


def test_schedule_and_trim_code():
    edges = injection.schedule([0.1, -0.2], PERIOD, 1e-9, 4)
    assert np.diff(edges) == pytest.approx([4.1 * PERIOD, 3.8 * PERIOD])
    with pytest.raises(ValueError):
        injection.schedule([0.5], PERIOD, 1e-9, 4)
    assert injection.trim_code(-0.004, 0.0005) == 8
    assert injection.trim_code(0.004, 0.0005) == -8
    assert injection.trim_code(0.1, 0.0005) == -32
    with pytest.raises(ValueError):
        injection.trim_code(0.001, 0.0)


def test_steady_offset_interpolates_on_each_side():
    offsets = np.array([-0.3, -0.1, 0.1, 0.3, -0.2, 0.2])
    steps = np.array([0.27, 0.09, -0.1, -0.3, 0.18, -0.2])
    assert injection.steady_offset(offsets, steps, 0.045) == pytest.approx(-0.05)
    assert injection.steady_offset(offsets, steps, 0.225) == pytest.approx(-0.25)
    assert injection.steady_offset(offsets, steps, -0.25) == pytest.approx(0.25)
    assert injection.steady_offset(offsets[::-1], steps[::-1], -0.25) == pytest.approx(0.25)


def test_steady_offset_stops_at_a_swallowed_edge():
    # the pulse at 0.45 behind swallowed an edge and retarded the ring, so 0.4 cannot be held
    offsets = np.array([-0.2, -0.35, -0.45])
    steps = np.array([0.19, 0.33, -0.55])
    with pytest.raises(ValueError):
        injection.steady_offset(offsets, steps, 0.4)
    with pytest.raises(ValueError):
        injection.steady_offset(offsets, steps, -0.1)


@pytest.mark.parametrize("arguments", [
    {"offsets": [0.1], "steps": [-0.1, 0.2], "correction": 0.05},
    {"offsets": [0.1, -0.1], "steps": [-0.1, 0.1], "correction": 0.0},
    {"offsets": [np.nan, -0.1], "steps": [-0.1, 0.1], "correction": 0.05},
    {"offsets": [], "steps": [], "correction": 0.05},
])
def test_steady_offset_rejects_garbled_input(arguments):
    with pytest.raises(ValueError):
        injection.steady_offset(**arguments)


def test_phase_time_lands_on_the_phase_after_a_time():
    edges = 0.13e-9 + np.arange(5) * PERIOD
    t = injection.phase_time(edges, PERIOD, 0.25, 2e-9)
    assert t >= 2e-9
    assert t - 2e-9 < PERIOD
    assert ((t - edges[0]) / PERIOD) % 1 == pytest.approx(0.25, abs=1e-9)
    later = injection.phase_time(edges, PERIOD, 0.75, 2e-9)
    assert later - t == pytest.approx(0.5 * PERIOD, abs=1e-18) or t - later == pytest.approx(0.5 * PERIOD)


@pytest.mark.parametrize("arguments", [
    {"edges": [1e-10], "period": PERIOD, "phase": 0.2, "after": 1e-9},
    {"edges": [1e-10, 3e-10], "period": PERIOD, "phase": 1.2, "after": 1e-9},
    {"edges": [1e-10, 3e-10], "period": -PERIOD, "phase": 0.2, "after": 1e-9},
    {"edges": [1e-10, 5e-10], "period": PERIOD, "phase": 0.2, "after": 1e-9},
])
def test_phase_time_rejects_garbled_input(arguments):
    with pytest.raises(ValueError):
        injection.phase_time(**arguments)
