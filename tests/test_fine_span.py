from pathlib import Path

import numpy as np
import pytest

from talring import bands

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def frequencies():
    tables = bands.read_table(CASES / "ring_table_two_rings.txt")
    return {ring: table["f_ghz"] for ring, table in tables.items()}


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_span_in_frequency_steps_in_both_orders(frequencies, order):
    # ring A spans 0.25 GHz against a 0.1 GHz step, ring B 0.20 GHz
    grids = {ring: frequencies[ring] for ring in order}
    assert bands.least_fine_span_lsb(grids) == pytest.approx(2.0)


def test_single_ring_in_frequency(frequencies):
    assert bands.least_fine_span_lsb({"A": frequencies["A"]}) == pytest.approx(2.5)


def test_halved_coarse_step_doubles_the_span(frequencies):
    grid = frequencies["A"].copy()
    grid[:, 0] = 3.0 + 0.05 * np.arange(bands.BANDS)
    grid[:, 1] = grid[:, 0] + 0.175
    grid[:, 2] = grid[:, 0] + 0.35
    assert bands.least_fine_span_lsb({"A": grid}) == pytest.approx(7.0)


def test_band_that_falls_is_refused(frequencies):
    grid = frequencies["A"].copy()
    grid[5, 0] = grid[7, 0]
    with pytest.raises(ValueError, match="does not rise with the band"):
        bands.least_fine_span_lsb({"A": grid})


def test_missing_value_is_refused(frequencies):
    grid = frequencies["A"].copy()
    grid[3, 2] = np.nan
    with pytest.raises(ValueError, match="no finite value"):
        bands.least_fine_span_lsb({"A": grid})
