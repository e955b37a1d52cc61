import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import track  # noqa: E402
from talring import injection  # noqa: E402

PS = 1e-12


def test_sample_edges_take_the_one_edge_after_each_anchor():
    anchors = np.array([1e-9, 5e-9, 9e-9])
    edges = np.array([0.5e-9, 1.012e-9, 3e-9, 5.013e-9, 9.011e-9])
    found = injection.sample_edges(anchors, edges, 0.5e-9)
    assert found == pytest.approx([1.012e-9, 5.013e-9, 9.011e-9])


def test_sample_edges_fail_on_a_missing_or_doubled_edge():
    anchors = np.array([1e-9, 5e-9])
    with pytest.raises(ValueError):
        injection.sample_edges(anchors, np.array([1.01e-9]), 0.5e-9)
    with pytest.raises(ValueError):
        injection.sample_edges(anchors, np.array([1.01e-9, 1.02e-9, 5.01e-9]), 0.5e-9)
    with pytest.raises(ValueError):
        injection.sample_edges(anchors, np.array([1.01e-9, 5.01e-9]), 0.0)


def test_largest_shift_takes_the_largest_move_either_way():
    reference = np.array([1.0, 2.0, 3.0]) * 1e-9
    moved = reference + np.array([0.1, -0.7, 0.3]) * PS
    assert injection.largest_shift(moved, reference) == pytest.approx(0.7 * PS)
    assert injection.largest_shift(reference, moved) == pytest.approx(0.7 * PS)
    assert injection.largest_shift(moved[::-1], reference[::-1]) == pytest.approx(0.7 * PS)


def test_largest_shift_fails_on_unmatched_or_missing_edges():
    with pytest.raises(ValueError):
        injection.largest_shift([1e-9, 2e-9], [1e-9])
    with pytest.raises(ValueError):
        injection.largest_shift([], [])
    with pytest.raises(ValueError):
        injection.largest_shift([1e-9, np.nan], [1e-9, 2e-9])


def test_gap_edges_end_the_gap_th_period_after_the_last_pulse():
    edges = injection.gap_edges(0.5e-9, 4e-9, 4, 32)
    assert edges.size == 36
    assert edges[3] == pytest.approx(12.5e-9)
    assert edges[-1] - edges[3] == pytest.approx(32 * 4e-9)
    with pytest.raises(ValueError):
        injection.gap_edges(0.5e-9, 4e-9, 4, 0)
    with pytest.raises(ValueError):
        injection.gap_edges(0.5e-9, -4e-9, 4, 32)


@pytest.mark.parametrize("error", [0.0005, -0.0005, 0.002])
def test_drift_error_reads_the_ring_against_the_reference(error):
    period, ratio = 4e-9, 20
    ring = period / ratio / (1 + error)
    edges = 1e-9 + ring * np.arange(700)
    assert injection.drift_error(edges, 5e-9, 120e-9, period, ratio) == pytest.approx(error, rel=1e-6)


def test_drift_error_fails_without_edges_across_the_window():
    edges = 1e-9 + 0.2e-9 * np.arange(20)
    with pytest.raises(ValueError):
        injection.drift_error(edges, 2e-9, 100e-9, 4e-9, 20)
    with pytest.raises(ValueError):
        injection.drift_error(edges[:2], 0.0, 2e-9, 4e-9, 20)


def test_skew_removes_the_drift_with_its_sign():
    drifts = 2 * PS * np.arange(1, 32)
    assert injection.skew(9 * PS + drifts, drifts) == pytest.approx(9 * PS)
    assert injection.skew(-5 * PS - drifts, -drifts) == pytest.approx(-5 * PS)
    with pytest.raises(ValueError):
        injection.skew([1 * PS, 2 * PS], [1 * PS])


def readings_for(observed, offset):
    return (observed < -offset).astype(int)


@pytest.mark.parametrize("offset", [3 * PS, -4 * PS])
def test_flop_offset_brackets_where_the_readings_flip(offset):
    observed = np.arange(-20, 21, 2) * PS + 0.5 * PS
    found, bracket = injection.flop_offset(observed, readings_for(observed, offset))
    assert abs(found - offset) <= bracket / 2 + 1e-15
    assert bracket == pytest.approx(2 * PS)
    found, _ = injection.flop_offset(observed[::-1], readings_for(observed, offset)[::-1])
    assert abs(found - offset) <= PS


def test_flop_offset_fails_without_a_flip_or_with_a_crossing():
    observed = np.arange(-10, 11, 2) * PS
    with pytest.raises(ValueError):
        injection.flop_offset(observed, np.ones(observed.size, dtype=int))
    crossed = readings_for(observed, 0.0)
    crossed[0], crossed[-1] = 0, 1
    with pytest.raises(ValueError):
        injection.flop_offset(observed, crossed)
    with pytest.raises(ValueError):
        injection.flop_offset(observed, np.full(observed.size, 2))
    with pytest.raises(ValueError):
        injection.flop_offset(observed, readings_for(observed, 0.0)[:-1])


def test_gap_of_the_last_stage_at_every_ratio():
    assert [track.gap_length(ratio) for ratio in (14, 20, 21, 24)] == [16, 16, 16, 16]


def test_track_pair_brings_skip_out_through_an_inverter():
    lines = track.track_subckt()
    assert lines[0].startswith(".subckt track_pair ") and lines[0].endswith(" skip_in")
    assert any(line.startswith("xpg ref inj_en skip pbias ") for line in lines)
    assert not any(line.startswith("xpg ref inj_en 0 ") for line in lines)
    assert "Np_skip skip skip_in vdd vdd pmos_lvt nfin=4 m=1 delvtrand=0" in lines
    assert lines[-2] == ".ends track_pair"


def case(error=-0.0005, reading=1, count=40, skew=5e-12):
    return {"ratio": 20, "error": error, "reading": reading, "count": count, "skew": skew}


def test_verdict_needs_the_sign_the_count_and_the_skew():
    assert track.verdict(case(), (2e-12, 2e-12)) == (1, pytest.approx(7e-12), True)
    assert track.verdict(case(error=0.0005, reading=0), (2e-12, 2e-12))[2]
    assert not track.verdict(case(reading=0), (2e-12, 2e-12))[2]
    assert not track.verdict(case(count=39), (2e-12, 2e-12))[2]
    assert not track.verdict(case(skew=17.5e-12), (2e-12, 2e-12))[2]
    assert not track.verdict(case(skew=-17.5e-12), (-2e-12, 2e-12))[2]
    assert track.verdict(case(skew=-17.5e-12), (2e-12, 2e-12))[2]


def test_verdict_fails_without_an_offset():
    expected, total, good = track.verdict(case(), ValueError("the readings do not flip"))
    assert expected == 1 and np.isnan(total) and not good
