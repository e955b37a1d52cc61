from pathlib import Path

import numpy as np
import pytest

from talring import bands

CASES = Path(__file__).parent / "cases"

# ring A: f = 3.0 + 0.1 band + 0.1 fine, current 300 + 40 band + 40 fine uA
# ring B: f = 3.1 + 0.1 band + 0.08 fine, current 310 + 40 band + 38 fine uA


@pytest.fixture
def tables():
    return bands.read_table(CASES / "ring_table_two_rings.txt")


def column(tables, name, order=("A", "B")):
    return {ring: tables[ring][name] for ring in order}


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_known_figures_in_both_orders(tables, order):
    f = column(tables, "f_ghz", order)
    assert bands.lowest_frequency(f) == pytest.approx(3.1)
    assert bands.highest_frequency(f) == pytest.approx(6.35)
    assert bands.least_overlap_pct(f) == pytest.approx(50.0)
    assert bands.least_fine_span_lsb(column(tables, "iring_ua", order)) == pytest.approx(2.375)
    assert bands.vring_at(f, column(tables, "vring_v", order), 5.0) == pytest.approx(0.369)


def test_worst_follows_the_ring_not_its_name(tables):
    swapped = {"A": tables["B"], "B": tables["A"]}
    f = column(swapped, "f_ghz")
    assert bands.lowest_frequency(f) == pytest.approx(3.1)
    assert bands.highest_frequency(f) == pytest.approx(6.35)
    assert bands.least_overlap_pct(f) == pytest.approx(50.0)


def test_single_ring_values(tables):
    f = {"A": tables["A"]["f_ghz"]}
    assert bands.lowest_frequency(f) == pytest.approx(3.0)
    assert bands.least_overlap_pct(f) == pytest.approx(60.0)
    assert bands.least_fine_span_lsb({"A": tables["A"]["iring_ua"]}) == pytest.approx(2.5)
    assert bands.vring_at(f, {"A": tables["A"]["vring_v"]}, 5.0) == pytest.approx(0.36125)
    assert bands.nearest_band(tables["A"]["f_ghz"], 5.0) == 19


def test_one_narrow_band_sets_the_overlap(tables):
    f = tables["A"]["f_ghz"].copy()
    f[20, 2] -= 0.05
    assert bands.least_overlap_pct({"A": f}) == pytest.approx(50.0)


def test_swapped_fine_columns_are_refused(tables):
    f = tables["A"]["f_ghz"][:, ::-1]
    with pytest.raises(ValueError, match="does not rise with fine"):
        bands.least_overlap_pct({"A": f})


def test_table_round_trip(tmp_path, tables):
    path = tmp_path / "table.txt"
    bands.write_table(path, tables)
    again = bands.read_table(path)
    for ring in ("A", "B"):
        for name in ("f_ghz", "vring_v", "iring_ua"):
            assert np.allclose(again[ring][name], tables[ring][name], atol=1e-4)


@pytest.mark.parametrize("name, message", [
    ("ring_table_garbled.txt", "unreadable row"),
    ("ring_table_missing_row.txt", "no finite value at band"),
    ("ring_table_bad_header.txt", "header"),
])
def test_broken_tables_fail(name, message):
    with pytest.raises(ValueError, match=message):
        bands.read_table(CASES / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bands.read_table(tmp_path / "none.txt")


def test_missing_and_short_inputs_fail(tables):
    with pytest.raises(ValueError, match="no ring"):
        bands.lowest_frequency({})
    with pytest.raises(ValueError, match="missing"):
        bands.highest_frequency({"A": None})
    with pytest.raises(ValueError, match="shape"):
        bands.least_overlap_pct({"A": tables["A"]["f_ghz"][:31]})
    gap = tables["A"]["f_ghz"].copy()
    gap[3, 1] = np.nan
    with pytest.raises(ValueError, match="band 3"):
        bands.lowest_frequency({"A": gap})


def test_target_out_of_range_fails(tables):
    with pytest.raises(ValueError, match="does not reach"):
        bands.vring_at({"A": tables["A"]["f_ghz"]}, {"A": tables["A"]["vring_v"]}, 7.0)
    with pytest.raises(ValueError, match="different rings"):
        bands.vring_at({"A": tables["A"]["f_ghz"]}, {"B": tables["B"]["vring_v"]}, 5.0)


def square(period, stop, step=1e-13, chirp=0.0):
    """A 0/1 square wave whose period grows by chirp (a share) over the record."""
    t = np.arange(0, stop, step)
    phase = np.cumsum(np.full(t.size, step) / (period * (1 + chirp * t / stop)))
    return t, (np.floor(phase * 2) % 2 == 0).astype(float) * 2 - 1


def test_window_mean_known_answer():
    t = np.linspace(0, 1e-9, 1001)
    assert bands.window_mean(t, 2 * t / 1e-9, 0.0, 1e-9) == pytest.approx(1.0)
    assert bands.window_mean(t, 2 * t / 1e-9, 0.5e-9, 1e-9) == pytest.approx(1.5)


def test_window_mean_refuses_bad_windows():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="outside"):
        bands.window_mean(t, t, 0.5e-9, 2e-9)
    with pytest.raises(ValueError, match="fewer than two"):
        bands.window_mean(t, t, 0.51e-9, 0.55e-9)
    with pytest.raises(ValueError, match="equal length"):
        bands.window_mean(t, t[:-1], 0.0, 1e-9)


def test_period_drift_known_answers():
    t, v = square(200e-12, 2.1e-9)
    assert bands.period_drift(t, v, 0.0, 0.0, 2e-9) < 1e-3
    t, v = square(200e-12, 2.1e-9, chirp=0.05)
    assert 0.03 < bands.period_drift(t, v, 0.0, 0.0, 2e-9) < 0.05


def test_period_drift_needs_an_oscillation():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError, match="rising crossings"):
        bands.period_drift(t, np.zeros_like(t), 0.5, 0.0, 1e-9)
