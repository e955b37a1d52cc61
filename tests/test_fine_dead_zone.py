import pytest

from talring import bands

# current 1000 + 100 x step uA, frequency 4.8 + 0.1 x step GHz, with the second setting in the dead zone
F = [4.8, 4.7995, 5.0, 5.1, 5.2]
I = [1000, 1000.4, 1200, 1300, 1400]


def test_dead_zone_setting_is_left_out():
    assert bands.fine_position_pct(F, I, 5.1) == pytest.approx(75.0)
    assert bands.fine_position_pct(F, I, 4.9) == pytest.approx(25.0)


def test_flat_second_setting_is_left_out():
    assert bands.fine_position_pct([4.8, 4.8, 5.0, 5.1, 5.2], I, 5.0) == pytest.approx(50.0)


def test_fall_beyond_the_dead_zone_is_refused():
    with pytest.raises(ValueError, match="must both rise"):
        bands.fine_position_pct([4.8, 4.79, 5.0, 5.1, 5.2], I, 5.0)


def test_dead_zone_only_at_the_start():
    with pytest.raises(ValueError, match="must both rise"):
        bands.fine_position_pct([4.8, 4.9, 5.0, 4.9995, 5.2], I, 5.1)


def test_reversed_sweep_is_refused():
    with pytest.raises(ValueError, match="must both rise"):
        bands.fine_position_pct(F[::-1], I[::-1], 5.0)
