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
    assert loads[-1] == pytest.approx(40e-15 + (40e-15 - hold), abs=1e-17)
    assert len(loads) == 1 + wires2x.INJ_PROBES
    assert loads == sorted(loads)


def bench_log(build, run, bench, corner, text):
    folder = build / run / "spec" / bench / f"{corner}_wirescale_2.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_doubled_figures_tell_a_run_that_stopped_from_a_figure_left_out(tmp_path, monkeypatch):
    monkeypatch.setattr(wires2x, "BUILD", tmp_path)
    monkeypatch.setattr(wires2x, "CORNERS", ["tt"])
    spec = tmp_path / "x2" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nrange_high,tt wirescale=2.0,7.3,GHz,schematic\n")
    (tmp_path / "loop_tt" / "spec").mkdir(parents=True)
    (tmp_path / "loop_tt" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                                             "power,tt wirescale=2.0,3.2,mW,schematic\n")
    bench_log(tmp_path, "x2", "ring", "tt", "fmax_ghz = 7.3\ncpu_s = 200\n")
    (tmp_path / "jitter_ss" / "spec").mkdir(parents=True)
    (tmp_path / "jitter_ss" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    bench_log(tmp_path, "jitter_ss", "jitter", "tt", "jitter bench failed: no crossing\n")
    benches = [{"name": "ring"}, {"name": "jitter"}, {"name": "loop"}, {"name": "logic", "no_corners": "digital"}]
    rows = [{"name": "range_high", "figure": "ring.fmax_ghz", "min": 6},
            {"name": "temp_hold", "figure": "ring.temp_hold_pct", "min": 10},
            {"name": "fine", "figure": "ring.fine_span_lsb", "min": 3},
            {"name": "jitter", "figure": "jitter.rms_ps", "max": 4},
            {"name": "power", "figure": "loop.power_mw", "max": 12},
            {"name": "logic_bench", "figure": "logic.failures", "max": 0},
            {"name": "setup_slack", "figure": "flow.setup_slack_ns", "min": 0}]
    result, problems = wires2x.doubled_figures(rows, benches)
    assert result["range_high"] == ([("tt", "tt wirescale=2.0", 7.3)], [])
    assert result["power"][0] == [("tt", "tt wirescale=2.0", 3.2)]
    assert result["temp_hold"][1] == [("tt", wires2x.BY_DESIGN["ring.temp_hold_pct"], False)]
    assert result["fine"][1][0][2] is True
    assert "printed no fine_span_lsb" in result["fine"][1][0][1]
    assert result["jitter"][1][0][2] is True
    assert "stopped short" in result["jitter"][1][0][1]
    assert result["logic_bench"] == ([], "not rerun: the logic bench has no_corners (digital)")
    assert result["setup_slack"] == ([], "no bench flow in the configuration")
    assert len(problems) == 1 and "jitter_ss/spec/values.csv holds no figures" in problems[0]


def test_doubled_figures_report_a_missing_values_file(tmp_path, monkeypatch):
    monkeypatch.setattr(wires2x, "BUILD", tmp_path)
    monkeypatch.setattr(wires2x, "CORNERS", ["tt"])
    rows = [{"name": "range_high", "figure": "ring.fmax_ghz", "min": 6}]
    result, problems = wires2x.doubled_figures(rows, [{"name": "ring"}])
    assert any("missing figures file" in text for text in problems)
    assert result["range_high"][1] == [("tt", "no ring run at tt", True)]
