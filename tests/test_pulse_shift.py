import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import injection as bench  # noqa: E402
from talring import injection  # noqa: E402

PERIOD = 200e-12
REFERENCE = 4e-9


def pulsed_edges(shift, restart=0.023, first=0.63, pulses=4, ratio=20):
    """Rising edges of a ring reset by pulses one reference period apart.

    Its first edge comes first periods after each pulse, the next one period
    stretched by restart later, and the rest at the free-running period over
    1 + shift.
    """
    times = 1e-9 + REFERENCE * np.arange(pulses + 1)
    edges = list(times[0] - PERIOD * np.arange(5, 0, -1) + 0.3 * PERIOD)
    for start in times[:-1]:
        edge = start + first * PERIOD
        edges.append(edge)
        edge += PERIOD * (1 + restart)
        for _ in range(ratio - 1):
            edges.append(edge)
            edge += PERIOD / (1 + shift)
    return np.array(edges), times


@pytest.mark.parametrize("shift", [-0.0015, 0.0015])
def test_shift_between_pulses_has_its_size_and_sign(shift):
    edges, pulses = pulsed_edges(shift)
    assert injection.between_pulses(edges, pulses, PERIOD, 20) == pytest.approx(shift, abs=1e-6)


def test_restart_after_each_pulse_is_left_out():
    edges, pulses = pulsed_edges(0.0, restart=0.023)
    assert abs(injection.between_pulses(edges, pulses, PERIOD, 20)) < 1e-9

    # counting from 0.6 period after each pulse takes the restart in, at -0.13 %
    spacings = np.concatenate([np.diff(edges[(edges > a + 0.6 * PERIOD) & (edges < b)])
                               for a, b in zip(pulses[:-1], pulses[1:])])
    assert PERIOD / spacings.mean() - 1 == pytest.approx(-0.023 / 19, rel=0.02)


def test_free_period_sets_the_reference_of_the_shift():
    edges, pulses = pulsed_edges(0.0)
    assert injection.between_pulses(edges, pulses, PERIOD * 1.002, 20) == pytest.approx(0.002, rel=1e-3)


def test_a_lost_edge_between_pulses_fails():
    edges, pulses = pulsed_edges(0.0)
    with pytest.raises(ValueError, match="19 rising edges"):
        injection.between_pulses(np.delete(edges, 30), pulses, PERIOD, 20)


@pytest.mark.parametrize("case", ["one pulse", "nan edge", "unsorted", "zero period", "wrong ratio"])
def test_garbled_input_fails(case):
    edges, pulses = pulsed_edges(0.0)
    arguments = {"edges": edges, "pulses": pulses, "period": PERIOD, "ratio": 20}
    if case == "one pulse":
        arguments["pulses"] = pulses[:1]
    elif case == "nan edge":
        arguments["edges"] = np.where(np.arange(edges.size) == 40, np.nan, edges)
    elif case == "unsorted":
        arguments["edges"] = edges[::-1]
    elif case == "zero period":
        arguments["period"] = 0.0
    else:
        arguments["ratio"] = 14
    with pytest.raises(ValueError):
        injection.between_pulses(**arguments)


def test_injection_bench_takes_the_shift_from_the_second_pulse():
    edges, pulses = pulsed_edges(-0.001)
    locked = {"rising": edges, "reference": np.concatenate([[pulses[0] - REFERENCE], pulses])}
    assert bench.pulse_shift(locked, 1 / PERIOD, 20) == pytest.approx(-0.001, abs=1e-6)
    with pytest.raises(bench.BenchError):
        bench.pulse_shift({"rising": edges[:50], "reference": locked["reference"]}, 1 / PERIOD, 20)
