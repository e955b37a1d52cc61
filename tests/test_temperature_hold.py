import pytest

from talring import bands


def test_band_nearer_the_target_is_kept_on_either_side():
    assert bands.chosen_band({8: 4.80, 9: 4.95, 10: 5.10, 11: 5.25}, 5.0) == 9
    assert bands.chosen_band({8: 4.80, 9: 4.90, 10: 5.04, 11: 5.25}, 5.0) == 10


def test_band_order_of_the_mapping_does_not_matter():
    assert bands.chosen_band({11: 5.25, 10: 5.04, 9: 4.90, 8: 4.80}, 5.0) == 10


def test_band_search_that_misses_the_target_fails():
    with pytest.raises(ValueError, match="outside bands 8 to 10"):
        bands.chosen_band({8: 5.10, 9: 5.20, 10: 5.30}, 5.0)


@pytest.mark.parametrize("found, message", [
    ({}, "no band"),
    ({8: 4.8, 10: 5.1}, "not adjacent"),
    ({8: 4.8, 9: 4.7, 10: 5.1}, "does not rise"),
    ({8: 4.8, 9: float("nan"), 10: 5.1}, "not finite"),
    ({8: 4.8, 9: "x", 10: 5.1}, "not a number"),
])
def test_broken_band_search_fails(found, message):
    with pytest.raises(ValueError, match=message):
        bands.chosen_band(found, 5.0)


# current 1000 + 100 x step uA, frequency 4.8 + 0.1 x step GHz over five steps
F = [4.8, 4.9, 5.0, 5.1, 5.2]
I = [1000, 1100, 1200, 1300, 1400]


def test_fine_position_at_known_points():
    assert bands.fine_position_pct(F, I, 5.0) == pytest.approx(50.0)
    assert bands.fine_position_pct(F, I, 4.85) == pytest.approx(12.5)
    assert bands.fine_position_pct(F, I, 5.2) == pytest.approx(100.0)


def test_fine_position_follows_the_current_not_the_step():
    current = [1000, 1050, 1200, 1350, 1400]
    assert bands.fine_position_pct(F, current, 4.95) == pytest.approx(31.25)


def test_fine_position_outside_the_band_is_extrapolated():
    assert bands.fine_position_pct(F, I, 4.7) == pytest.approx(-25.0)
    assert bands.fine_position_pct(F, I, 5.3) == pytest.approx(125.0)


@pytest.mark.parametrize("f, current, message", [
    (F[::-1], I, "rise"),
    (F, I[::-1], "rise"),
    (F[:3], I, "same number"),
    ([5.0], [1000], "two or more"),
    (F[:4] + [float("inf")], I, "not finite"),
])
def test_broken_fine_sweep_fails(f, current, message):
    with pytest.raises(ValueError, match=message):
        bands.fine_position_pct(f, current, 5.0)
