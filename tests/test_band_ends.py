from pathlib import Path

import numpy as np
import pytest

from talring import bands

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def tables():
    return bands.read_table(CASES / "ring_table_two_rings.txt")


def ends(grid):
    return grid[:, [0, -1]]


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_ends_give_the_figures_of_the_whole_grid(tables, order):
    whole = {ring: tables[ring]["f_ghz"] for ring in order}
    mixed = {ring: ends(grid) if ring == "B" else grid for ring, grid in whole.items()}
    for figure in (bands.lowest_frequency, bands.highest_frequency, bands.least_overlap_pct,
                   bands.least_fine_span_lsb):
        assert figure(mixed) == pytest.approx(figure(whole))
    assert bands.least_overlap_pct(mixed) == pytest.approx(50.0)
    assert bands.highest_frequency(mixed) == pytest.approx(6.35)


def test_swapped_ends_are_refused(tables):
    with pytest.raises(ValueError, match="does not rise with fine"):
        bands.least_overlap_pct({"A": ends(tables["A"]["f_ghz"])[:, ::-1]})


def test_mid_figures_need_the_mid_setting(tables):
    f = ends(tables["A"]["f_ghz"])
    with pytest.raises(ValueError, match="shape"):
        bands.nearest_band(f, 5.0)
    with pytest.raises(ValueError, match="shape"):
        bands.vring_at({"A": f}, {"A": ends(tables["A"]["vring_v"])}, 5.0)
    with pytest.raises(ValueError, match="shape"):
        bands.lowest_frequency({"A": tables["A"]["f_ghz"][:, :1]})


def test_fine_settings_of_a_grid():
    assert bands.fine_settings(3) == (0.0, 1.75, 3.5)
    assert bands.fine_settings(2) == (0.0, 3.5)
    with pytest.raises(ValueError, match="not 1"):
        bands.fine_settings(1)


def test_round_trip_of_a_ring_at_its_ends(tmp_path, tables):
    tables["B"] = {name: ends(grid) for name, grid in tables["B"].items()}
    path = tmp_path / "table.txt"
    bands.write_table(path, tables)
    again = bands.read_table(path)
    assert again["A"]["f_ghz"].shape == (32, 3)
    assert again["B"]["f_ghz"].shape == (32, 2)
    assert np.allclose(again["B"]["iring_ua"], tables["B"]["iring_ua"], atol=0.05)
    assert bands.least_overlap_pct({ring: table["f_ghz"] for ring, table in again.items()}) == pytest.approx(50.0)


def test_table_without_full_current_is_refused():
    with pytest.raises(ValueError, match="neither"):
        bands.read_table(CASES / "ring_table_no_full_current.txt")


def test_columns_of_different_settings_are_refused(tmp_path, tables):
    tables["B"]["vring_v"] = ends(tables["B"]["vring_v"])
    with pytest.raises(ValueError, match="different fine settings"):
        bands.write_table(tmp_path / "table.txt", tables)
