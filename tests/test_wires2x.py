import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import injection as injection_bench  # noqa: E402
import wires2x  # noqa: E402


def ring(c):
    """A ring whose period grows linearly with the load: 7.5 GHz bare, 6.0 GHz at 5 fF."""
    period = 1 / 7.5 + (1 / 6.0 - 1 / 7.5) * c / 5e-15
    return 1 / period


def test_crossing_of_a_linear_period_is_exact_in_either_order():
    points = [(c, ring(c)) for c in (0.0, 4e-15, 8e-15, 16e-15)]
    for order in (points, points[::-1]):
        found, spacing = wires2x.crossing(order, 6.0)
        assert found == pytest.approx(5e-15, rel=1e-9)
        assert spacing == pytest.approx(4e-15)


def test_crossing_outside_the_points_is_none():
    points = [(c, ring(c)) for c in (0.0, 1e-15, 2e-15)]
    assert wires2x.crossing(points, 6.0) is None
    assert wires2x.crossing(points, 8.0) is None


def test_crossing_at_another_target_moves():
    points = [(c, ring(c)) for c in (0.0, 4e-15, 8e-15)]
    found, _ = wires2x.crossing(points, 6.5)
    assert found == pytest.approx((1 / 6.5 - 1 / 7.5) / (1 / 6.0 - 1 / 7.5) * 5e-15, rel=1e-9)
    assert found < 5e-15


def test_pair_without_load_is_unchanged_and_with_load_has_one_capacitor():
    plain = injection_bench.pair_subckt("single", False, True)
    assert not any(line.startswith("Cinj_extra") for line in plain)
    loaded = injection_bench.pair_subckt("single_cinj", False, True, inj_load="2.5e-15")
    assert [line for line in loaded if line.startswith("Cinj_extra")] == ["Cinj_extra inj 0 2.5e-15"]
    assert loaded[1:-1] == plain[1:-1] + ["", "* extra load on the generator's output for the layout margin",
                                          "Cinj_extra inj 0 2.5e-15"]
    assert not any(line.startswith("Cinj_extra")
                   for line in injection_bench.pair_subckt("free", True, False, inj_load="2.5e-15"))


def test_ring_deck_carries_cnet_on_ring_b_alone(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    text, stop, top = wires2x.ring_deck(3e-15, header, netlist, 0.7)
    assert text.count("ring cnet=3e-15\n") == 1
    assert [row[1] for row in top] == [31]
    assert top[0][4] < stop


def test_level_load_is_linear_between_the_loads_run():
    edges = [(0.0, 2.3), (15e-15, 2.2), (30e-15, 1.9), (60e-15, 1.2)]
    assert wires2x.level_load(edges, 2.0) == pytest.approx(25e-15)
    assert wires2x.level_load(edges, 2.25) == pytest.approx(7.5e-15)
    assert wires2x.level_load(edges, 2.4) is None


def test_level_load_takes_the_first_fall_through():
    edges = [(0.0, 2.3), (10e-15, 1.9), (20e-15, 2.1), (30e-15, 1.5)]
    assert wires2x.level_load(edges, 2.0) == pytest.approx(7.5e-15)


def test_level_load_runs_on_along_the_last_fall():
    edges = [(0.0, 2.23), (30e-15, 2.21), (60e-15, 2.01)]
    assert wires2x.level_load(edges, 2.0) == pytest.approx(61.5e-15)
    assert wires2x.level_load([(0.0, 2.2), (30e-15, 2.3)], 2.0) is None


def test_probe_loads_spread_from_the_hold_side_past_the_edge():
    edges = [(0.0, 2.3), (20e-15, 2.2), (40e-15, 2.0), (60e-15, 1.8)]
    loads = wires2x.probe_loads(edges)
    hold = 20e-15 + (2.2 - 2.0 / 0.95) / 0.2 * 20e-15
    assert loads[0] == 0.0
    assert loads[1] == pytest.approx(hold, abs=1e-17)
    assert loads[-1] == pytest.approx(40e-15 + 0.5 * (40e-15 - hold), abs=1e-17)
    assert len(loads) == 1 + wires2x.INJ_PROBES
    assert loads == sorted(loads)
