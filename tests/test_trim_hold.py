import numpy as np
import pytest

from talring import trim_hold

VDD = 0.7
F_REF = 250e6
RATIO = 20


def test_level_for_a_line():
    assert trim_hold.level_for([0.3, 0.4], [4.8e9, 5.2e9], 5.0e9) == pytest.approx(0.35)
    assert trim_hold.level_for([0.4, 0.3], [5.2e9, 4.8e9], 4.9e9) == pytest.approx(0.325)


def test_level_for_refuses_bad_input():
    with pytest.raises(ValueError):
        trim_hold.level_for([0.3], [4.8e9], 5e9)
    with pytest.raises(ValueError):
        trim_hold.level_for([0.3, 0.3], [4.8e9, 5.0e9], 5e9)
    with pytest.raises(ValueError):
        trim_hold.level_for([0.3, 0.4], [5.2e9, 4.8e9], 5e9)
    with pytest.raises(ValueError):
        trim_hold.level_for([0.3, None], [4.8e9, 5.2e9], 5e9)


def test_offset_line_step_and_zero():
    step, zero = trim_hold.offset_line([0, 8], [-0.00128, 0.00219])
    assert step == pytest.approx(0.000434, abs=1e-6)
    assert zero == pytest.approx(2.95, abs=0.01)
    step, zero = trim_hold.offset_line([8, 0], [0.00219, -0.00128])
    assert zero == pytest.approx(2.95, abs=0.01)


def test_offset_line_refuses_a_falling_trim():
    with pytest.raises(ValueError):
        trim_hold.offset_line([0, 8], [0.001, -0.001])
    with pytest.raises(ValueError):
        trim_hold.offset_line([0, 0], [0.001, 0.002])


def test_skip_points_lie_in_the_low_halves():
    edges = 1e-9 + 4e-9 * np.arange(40)
    points = trim_hold.skip_points(edges, 3, 32, VDD)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[0][1] == VDD and points[2][1] == 0.0 and points[-1][1] == VDD

    # skip rises after the pulse of edge 3 and falls before edge 35, each inside a low half
    assert np.mean(times[1:3]) == pytest.approx(edges[3] + 3e-9)
    assert np.mean(times[3:5]) == pytest.approx(edges[34] + 3e-9)
    for time in times[1:]:
        phase = (time - edges[0]) % 4e-9
        assert 2e-9 < phase < 4e-9


def test_skip_points_need_the_edge_that_ends_the_gap():
    edges = 4e-9 * np.arange(35)
    with pytest.raises(ValueError):
        trim_hold.skip_points(edges, 3, 32, VDD)
    with pytest.raises(ValueError):
        trim_hold.skip_points(edges, 3, 1, VDD)


def test_withheld_counts_and_faults():
    references = 4e-9 * np.arange(10)
    pulses = np.delete(references, [3, 4, 5]) + 30e-12
    counts = trim_hold.withheld(pulses, references, 2, 4)
    assert counts.tolist() == [1, 1, 1, 0, 0, 0, 1, 1, 1, 1]

    # a pulse inside the gap, and one missing after it
    with pytest.raises(ValueError, match="edge 4"):
        trim_hold.withheld(np.sort(np.append(pulses, references[4] + 30e-12)), references, 2, 4)
    with pytest.raises(ValueError, match="edge 6"):
        trim_hold.withheld(np.delete(pulses, 3), references, 2, 4)
    with pytest.raises(ValueError):
        trim_hold.withheld(pulses[::-1], references, 2, 4)


def test_drift_of_a_slow_and_a_fast_ring():
    gap = 32
    reference = 1 / F_REF
    start = 10e-9
    end = start + gap * reference
    for offset in (-0.0004, 0.0004):
        period = reference / RATIO / (1 + offset)
        falls = start - 5e-12 + period * np.arange(-3, RATIO * gap + 4)
        locked, after, measured = trim_hold.drift(falls, start, end, RATIO, gap)
        assert locked == pytest.approx(-5e-12, abs=1e-15)
        assert measured == pytest.approx(offset, rel=1e-6)

        # a fast ring's fall comes before the sample, past half a ring period, without aliasing
        assert after == pytest.approx(-5e-12 - gap * reference * offset / (1 + offset), abs=1e-15)
        assert np.sign(after) == -np.sign(offset)


def test_drift_ignores_the_falls_that_the_pulses_cut():
    gap = 32
    reference = 1 / F_REF
    start = 10e-9
    end = start + gap * reference
    period = reference / RATIO / (1 - 0.0003)
    falls = start - 8e-12 + period * np.arange(-3, RATIO * gap + 4)
    locked, after, measured = trim_hold.drift(falls, start, end, RATIO, gap)
    assert measured == pytest.approx(-0.0003, rel=1e-6)
    assert after == pytest.approx(-8e-12 + gap * reference * 0.0003 / (1 - 0.0003), abs=1e-15)

    # the restart steps every later fall, and the pulse that ends the gap cuts the last one short
    falls[4:] += 2e-12
    falls[3 + RATIO * gap] = end + 14e-12
    cut = trim_hold.drift(falls, start, end, RATIO, gap)
    assert cut == pytest.approx((locked, after + 2e-12, measured), rel=1e-6)


def test_flip_point_between_two_codes():
    assert trim_hold.flip_point([2, 3], [14e-12, -28e-12]) == pytest.approx(2 + 1 / 3)
    assert trim_hold.flip_point([3, 2], [-28e-12, 14e-12]) == pytest.approx(2 + 1 / 3)
    with pytest.raises(ValueError):
        trim_hold.flip_point([2, 3], [14e-12, 3e-12])
    with pytest.raises(ValueError):
        trim_hold.flip_point([2, 3, 4], [14e-12, -3e-12, -50e-12])


def test_drift_needs_the_falls_of_the_whole_gap():
    falls = 10e-9 + 200e-12 * np.arange(100)
    with pytest.raises(ValueError):
        trim_hold.drift(falls, 10e-9, 10e-9 + 32 / F_REF, RATIO, 32)
    with pytest.raises(ValueError):
        trim_hold.drift(falls, 12e-9, 10e-9, RATIO, 1)


def test_next_code_walks_to_the_flip():
    assert trim_hold.next_code({}, 3) == 3
    assert trim_hold.next_code({3: 0}, 3) == 2
    assert trim_hold.next_code({3: 0, 2: 1}, 3) is None
    assert trim_hold.next_code({3: 0, 2: 0}, 3) == 1
    assert trim_hold.next_code({3: 1}, 3) == 4
    assert trim_hold.next_code({3: 1, 4: 1}, 3) == 5
    assert trim_hold.next_code({3: 1, 4: 0}, 3) is None


def test_search_end_is_the_lowest_fast_code_plus_the_target():
    assert trim_hold.search_end({3: 0, 2: 1}) == 4
    assert trim_hold.search_end({2: 1, 3: 0}, target=2) == 5
    assert trim_hold.search_end({1: 0, 2: 0, 0: 1, 3: 0}) == 2
    assert trim_hold.search_end({31: 0, 30: 1}) == 31


def test_search_end_needs_a_bracket():
    with pytest.raises(ValueError):
        trim_hold.search_end({3: 1, 4: 1})
    with pytest.raises(ValueError):
        trim_hold.search_end({3: 0})
    with pytest.raises(ValueError):
        trim_hold.search_end({3: 0, 2: 0.5})
    with pytest.raises(ValueError):
        trim_hold.search_end({})


def modulated(t, index):
    """A clock at N times the reference with a phase modulation of the given index at the reference."""
    return VDD / 2 * (1 + np.sin(2 * np.pi * RATIO * F_REF * t + index * np.sin(2 * np.pi * F_REF * t)))


def test_steady_spur_of_a_known_modulation():
    t = np.arange(0, 8 / F_REF, 0.5e-12)
    result = trim_hold.steady_spur(t, modulated(t, 0.02), F_REF, RATIO, 2 / F_REF, 4)
    assert result["spur"] == pytest.approx(20 * np.log10(0.01), abs=0.05)
    assert result["steady"] and result["spread"] < 0.05
    assert result["levels"].size == 4


def test_steady_spur_sees_a_growing_level():
    t = np.arange(0, 8 / F_REF, 0.5e-12)
    index = np.where(t < 5 / F_REF, 0.01, 0.02)
    result = trim_hold.steady_spur(t, modulated(t, index), F_REF, RATIO, 2 / F_REF, 4)
    assert not result["steady"]
    assert result["spread"] > 3
    assert np.argmax(result["levels"]) == 3


def test_steady_spur_refuses_a_window_past_the_run():
    t = np.arange(0, 5 / F_REF, 0.5e-12)
    with pytest.raises(ValueError):
        trim_hold.steady_spur(t, modulated(t, 0.02), F_REF, RATIO, 2 / F_REF, 4)
    with pytest.raises(ValueError):
        trim_hold.steady_spur(t, modulated(t, 0.02)[:-1], F_REF, RATIO, 0.0, 4)
    with pytest.raises(ValueError):
        trim_hold.steady_spur(t, modulated(t, 0.02), F_REF, RATIO, 0.0, 4, spread=0)
