import numpy as np
import pytest

from talring import measure, spice


def square(period=200e-12, duty=0.3, cycles=20, step=1e-12, edge=15e-12, delay=50e-12):
    t = np.arange(0.0, cycles * period + delay, step)
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - duty * period) / edge, 0.0, 1.0)
    v = 0.7 * (rise - fall)
    v[t < delay] = 0.0
    return t, v


# crossings

def test_crossings_interpolate_a_ramp():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25e-9, 2.25e-9], abs=1e-18)
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75e-9], abs=1e-18)


def test_crossings_rise_and_fall_are_not_swapped():
    t, v = square(duty=0.3)
    rising = measure.crossings(t, v, 0.35, "rise")
    falling = measure.crossings(t, v, 0.35, "fall")
    assert rising[0] == pytest.approx(50e-12 + 7.5e-12, abs=1e-15)
    assert falling[0] == pytest.approx(50e-12 + 60e-12 + 7.5e-12, abs=1e-15)
    assert rising.size == 20 and falling.size == 20


def test_crossing_reaching_the_level_counts_as_high():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.5, 0.5, 0.0])
    assert measure.crossings(t, v, 0.5) == pytest.approx([1.0])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.0])


def test_crossings_may_be_empty():
    assert measure.crossings([0.0, 1.0], [0.0, 0.1], 0.5).size == 0


@pytest.mark.parametrize("t, v", [
    (None, [0.0, 1.0]),
    ([0.0, 1.0], None),
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    (["0", "x", "2"], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
    ([0.0], [1.0]),
])
def test_crossings_reject_bad_waveforms(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)


def test_crossings_reject_bad_level_and_edge():
    with pytest.raises(ValueError, match="edge"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "rising")
    with pytest.raises(ValueError, match="level"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], None)
    with pytest.raises(ValueError, match="level"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], float("nan"))


# frequency

def test_frequency_of_a_5ghz_square():
    t, v = square(period=200e-12)
    assert measure.frequency(t, v, 0.35) == pytest.approx(5e9, rel=1e-9)


def test_frequency_uses_only_the_window():
    slow_t, slow_v = square(period=400e-12, cycles=10, delay=0.0)
    fast_t, fast_v = square(period=200e-12, cycles=20, delay=0.0)
    t = np.concatenate([slow_t, fast_t[1:] + slow_t[-1] + 1e-12])
    v = np.concatenate([slow_v, fast_v[1:]])
    assert measure.frequency(t, v, 0.35, t_to=3.9e-9) == pytest.approx(2.5e9, rel=1e-9)
    assert measure.frequency(t, v, 0.35, t_from=4.1e-9) == pytest.approx(5e9, rel=1e-9)


def test_frequency_needs_three_crossings():
    t, v = square(period=200e-12, cycles=2)
    with pytest.raises(ValueError, match="2 rising"):
        measure.frequency(t, v, 0.35)


def test_frequency_rejects_a_window_outside_the_data():
    t, v = square(period=200e-12)
    with pytest.raises(ValueError, match="outside"):
        measure.frequency(t, v, 0.35, t_from=1e-9, t_to=10e-9)
    with pytest.raises(ValueError, match="empty"):
        measure.frequency(t, v, 0.35, t_from=2e-9, t_to=1e-9)


def test_frequency_takes_a_level_given_as_text():
    t, v = square(period=200e-12)
    assert measure.frequency(t, v, "0.35") == pytest.approx(5e9, rel=1e-9)
    with pytest.raises(ValueError, match="level"):
        measure.frequency(t, v, "half")


def test_frequency_of_a_flat_line_fails():
    with pytest.raises(ValueError):
        measure.frequency(np.linspace(0, 1e-9, 100), np.full(100, 0.7), 0.35)


# duty cycle

@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_cycle_is_the_high_fraction(duty):
    t, v = square(duty=duty)
    assert measure.duty_cycle(t, v, 0.35) == pytest.approx(duty, abs=1e-9)


def test_duty_cycle_counts_whole_periods_in_the_window():
    t, v = square(duty=0.3)
    assert measure.duty_cycle(t, v, 0.35, t_from=1.0e-9, t_to=1.9e-9) == pytest.approx(0.3, abs=1e-9)
    with pytest.raises(ValueError, match="1 rising"):
        measure.duty_cycle(t, v, 0.35, t_from=1.0e-9, t_to=1.2e-9)


def test_duty_cycle_rejects_garbled_input():
    t, v = square()
    with pytest.raises(ValueError):
        measure.duty_cycle(t[::-1], v, 0.35)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v[:-1], 0.35)


# phase detector errors

REF = np.arange(12) * 4e-9 + 1e-9


def test_detector_error_is_divider_minus_reference():
    late = measure.detector_errors(REF, REF + 10e-12)
    early = measure.detector_errors(REF, REF - 30e-12)
    assert late == pytest.approx(np.full(12, 10e-12), abs=1e-18)
    assert early == pytest.approx(np.full(12, -30e-12), abs=1e-18)


def test_detector_pairs_with_the_nearest_divider_edge():
    assert measure.detector_errors(REF, REF + 1.9e-9) == pytest.approx(np.full(12, 1.9e-9), abs=1e-18)
    errors = measure.detector_errors(REF[1:], REF + 2.5e-9)
    assert errors == pytest.approx(np.full(11, -1.5e-9), abs=1e-18)


def test_detector_rejects_a_missing_divider_edge():
    divider = np.delete(REF + 10e-12, 5)
    with pytest.raises(ValueError, match="21 s|2.1e-08"):
        measure.detector_errors(REF, divider)


@pytest.mark.parametrize("ref, div", [
    (None, REF),
    (REF, None),
    ([], REF),
    (REF, []),
    (REF[:1], REF),
    (REF[::-1], REF),
    (REF, np.append(REF, np.nan)),
    (np.append(REF, REF[-1]), REF),
])
def test_detector_rejects_garbled_edges(ref, div):
    with pytest.raises(ValueError):
        measure.detector_errors(ref, div)


@pytest.mark.parametrize("errors, worst", [
    ([3e-12, -8e-12, 5e-12], 8e-12),
    ([5e-12, -8e-12, 3e-12], 8e-12),
    ([-3e-12, 8e-12, -5e-12], 8e-12),
    ([2e-12, 1e-12, 6e-12], 6e-12),
    ([6e-12, 1e-12, 2e-12], 6e-12),
])
def test_lock_error_takes_the_largest_over_the_last_edges(errors, worst):
    divider = REF.copy()
    divider[:3] += 1.0e-9
    divider[-3:] += errors
    assert measure.lock_error(REF, divider, last=3) == pytest.approx(worst, abs=1e-18)
    assert measure.lock_error(REF, divider, last=4) == pytest.approx(worst, abs=1e-18)
    assert measure.lock_error(REF, divider, last=12) == pytest.approx(1.0e-9, abs=1e-18)


def test_lock_error_needs_enough_locked_edges():
    with pytest.raises(ValueError, match="fewer"):
        measure.lock_error(REF, REF, last=13)
    with pytest.raises(ValueError, match="integer"):
        measure.lock_error(REF, REF, last=2.5)
    with pytest.raises(ValueError, match="not locked"):
        measure.lock_error(REF, np.delete(REF, 10), last=3)


def test_lock_time_is_the_first_edge_that_stays_within_tolerance():
    divider = REF + np.array([2e-9, 1e-9, 40e-12, 3e-12, 20e-12, -2e-12, 1e-12, 0, 1e-12, -1e-12, 0, 1e-12])
    assert measure.lock_time(REF, divider, 5e-12, hold=5) == pytest.approx(REF[5])
    assert measure.lock_time(REF, divider, 25e-12, hold=5) == pytest.approx(REF[3])
    with pytest.raises(ValueError, match="only the last 7"):
        measure.lock_time(REF, divider, 5e-12, hold=8)
    with pytest.raises(ValueError, match="only the last 0"):
        measure.lock_time(REF, REF + 1e-9, 5e-12)


# edge counts

def test_count_edges_is_half_open():
    edges = [1.0, 2.0, 3.0, 4.0]
    assert measure.count_edges(edges, 2.0, 4.0) == 2
    assert measure.count_edges(edges, 0.0, 10.0) == 4
    assert measure.count_edges(edges, 5.0, 6.0) == 0


def test_count_edges_rejects_garbled_input():
    with pytest.raises(ValueError):
        measure.count_edges([], 0.0, 1.0)
    with pytest.raises(ValueError):
        measure.count_edges([2.0, 1.0], 0.0, 3.0)
    with pytest.raises(ValueError):
        measure.count_edges([1.0, 2.0], 3.0, 0.0)
    with pytest.raises(ValueError):
        measure.count_edges([1.0, 2.0], None, 3.0)


# reference spur

def edge_train(modulation=(), periods=24, f_out=5e9, f_ref=250e6, start=0.37e-9):
    """Rising edges of an f_out clock phase-modulated by (harmonic, peak radians, phase) terms."""
    period = 1 / f_out
    ideal = start + np.arange(int(round(periods * f_out / f_ref))) * period
    phase = np.zeros_like(ideal)
    for harmonic, amplitude, offset in modulation:
        phase += amplitude * np.sin(2 * np.pi * harmonic * f_ref * ideal + offset)
    return ideal + phase / (2 * np.pi) * period


@pytest.mark.parametrize("offset", [0.0, 1.1, 2.5])
def test_spur_of_a_known_modulation(offset):
    edges = edge_train([(1, 0.02, offset)])
    assert measure.spur_dbc(edges, 250e6, 10) == pytest.approx(-40.0, abs=0.2)
    assert measure.spur_dbc(edges, 250e6, 3) == pytest.approx(-40.0, abs=0.2)


def test_spur_follows_the_amplitude():
    edges = edge_train([(1, 0.002, 0.4)])
    assert measure.spur_dbc(edges, 250e6, 10) == pytest.approx(-60.0, abs=0.2)


def test_spur_of_a_clean_train_is_negligible():
    assert measure.spur_dbc(edge_train(), 250e6, 10) < -80.0
    drifting = edge_train(f_out=5.01e9)
    assert measure.spur_dbc(drifting, 250e6, 10) < -80.0


def test_spur_ignores_the_second_harmonic():
    edges = edge_train([(2, 0.02, 0.3)])
    assert measure.spur_dbc(edges, 250e6, 10) < -80.0
    levels = measure.spur_harmonics_dbc(edges, 250e6, 10)
    assert levels[1] == pytest.approx(-40.0, abs=0.2)
    assert measure.worst_spur_dbc(edges, 250e6, 10) == (pytest.approx(-40.0, abs=0.2), 2)


@pytest.mark.parametrize("first, third, worst", [
    (0.02, 0.01, (-40.0, 1)),
    (0.01, 0.02, (-40.0, 3)),
])
def test_worst_spur_picks_the_largest_harmonic(first, third, worst):
    edges = edge_train([(1, first, 0.2), (3, third, 1.3)])
    level, harmonic = measure.worst_spur_dbc(edges, 250e6, 10)
    assert level == pytest.approx(worst[0], abs=0.2)
    assert harmonic == worst[1]
    levels = measure.spur_harmonics_dbc(edges, 250e6, 10)
    assert levels[0] == pytest.approx(20 * np.log10(first / 2), abs=0.2)
    assert levels[2] == pytest.approx(20 * np.log10(third / 2), abs=0.2)


def test_spur_only_uses_the_last_periods():
    settling = edge_train([(1, 0.2, 0.0)], periods=10)
    locked = edge_train([(1, 0.02, 0.0)], periods=12, start=settling[-1] + 200e-12)
    edges = np.concatenate([settling, locked])
    assert measure.spur_dbc(edges, 250e6, 10) == pytest.approx(-40.0, abs=0.2)


def test_spur_rejects_bad_input():
    edges = edge_train([(1, 0.02, 0.0)])
    with pytest.raises(ValueError, match="fewer"):
        measure.spur_dbc(edges, 250e6, 30)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, -250e6, 10)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, 250e6, 0)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, 250e6, 2.5)
    with pytest.raises(ValueError):
        measure.spur_dbc(edges[::-1], 250e6, 10)
    with pytest.raises(ValueError):
        measure.spur_dbc(None, 250e6, 10)
    with pytest.raises(ValueError, match="misses"):
        measure.spur_dbc(np.delete(edges, 300), 250e6, 10)
    with pytest.raises(ValueError, match="misses"):
        measure.spur_dbc(np.insert(edges, 300, edges[300] - 20e-12), 250e6, 10)
    with pytest.raises(ValueError, match="alias"):
        measure.spur_harmonics_dbc(edges, 250e6, 10, harmonics=12)


# supply power

def test_average_power_of_a_constant_draw():
    t = np.array([0.0, 1e-12, 5e-12, 1e-9])
    current = np.full(4, -1e-3)
    assert measure.average_power(t, current, 0.7, 0.0, 1e-9) == pytest.approx(0.7e-3, rel=1e-12)
    assert measure.average_power(t, -current, 0.7, 0.0, 1e-9) == pytest.approx(-0.7e-3, rel=1e-12)


def test_average_power_weights_uneven_steps():
    t = np.concatenate([np.linspace(0.0, 0.1e-9, 100, endpoint=False), [0.5e-9, 1e-9]])
    current = -2e-3 * t / 1e-9
    assert measure.average_power(t, current, 0.7, 0.0, 1e-9) == pytest.approx(0.7e-3, rel=1e-9)
    assert measure.average_power(t, current, 0.7, 0.25e-9, 0.75e-9) == pytest.approx(0.7e-3, rel=1e-9)
    assert measure.average_power(t, current, 0.7, 0.5e-9, 1e-9) == pytest.approx(1.05e-3, rel=1e-9)


def test_average_power_with_a_supply_waveform():
    t = np.array([0.0, 1e-9])
    assert measure.average_power(t, [-1e-3, -1e-3], [0.6, 0.8], 0.0, 1e-9) == pytest.approx(0.7e-3)


def test_average_power_rejects_bad_input():
    t = np.array([0.0, 1e-9, 2e-9])
    current = np.full(3, -1e-3)
    with pytest.raises(ValueError):
        measure.average_power(t, current[:2], 0.7, 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, current, None, 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, current, [0.7, 0.7], 0.0, 1e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, current, 0.7, None, 1e-9)
    with pytest.raises(ValueError, match="outside"):
        measure.average_power(t, current, 0.7, 0.0, 3e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, [-1e-3, np.nan, -1e-3], 0.7, 0.0, 1e-9)


# settling

def test_settle_time_of_an_exponential():
    t = np.linspace(0.0, 100e-9, 100001)
    v = 0.5 * (1 - np.exp(-t / 10e-9))
    assert measure.settle_time(t, v, 0.5, 0.005) == pytest.approx(10e-9 * np.log(100), rel=1e-4)


def test_settle_time_takes_the_last_entry():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.settle_time(t, [0.0, 2.0, 0.5, 1.05, 1.0], 1.0, 0.1) == pytest.approx(2 + 0.4 / 0.45)
    assert measure.settle_time(t, [0.0, 0.5, 2.0, 1.05, 1.0], 1.0, 0.1) == pytest.approx(2 + 0.9 / 0.95)
    assert measure.settle_time(t, [0.0, 2.0, 0.5, 1.05, 1.0], 1.0, 0.1, t_from=3.5) == 3.5


def test_settle_time_fails_when_it_never_settles():
    with pytest.raises(ValueError, match="ends"):
        measure.settle_time([0.0, 1.0, 2.0], [0.0, 0.5, 0.8], 1.0, 0.1)
    with pytest.raises(ValueError):
        measure.settle_time([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 1.0, -0.1)


# on ngspice output

def test_measurements_on_an_ngspice_rc_run(tmp_path):
    deck = """rc clock
v1 in 0 pulse(0 0.7 0.1n 15p 15p 1.985n 4n)
r1 in out 1k
c1 out 0 100f
.option method=trap
.tran 5p 40.1n
.end
"""
    tran = spice.run(deck, tmp_path, "rc", tstop=40.1e-9)[0]
    t, source, out, current = tran["time"], tran["v(in)"], tran["v(out)"], tran["i(v1)"]
    assert np.ptp(np.diff(t)) > 1e-12
    assert measure.frequency(t, out, 0.35) == pytest.approx(250e6, rel=1e-4)
    assert measure.duty_cycle(t, out, 0.35) == pytest.approx(0.5, abs=1e-3)

    # r1 dissipates c v^2 (tau/tr) (1 - (tau/tr) (1 - exp(-tr/tau))) on each 15 ps ramp
    ramp = 15e-12 / 100e-12
    loss = (1 - (1 - np.exp(-ramp)) / ramp) / ramp
    power = measure.average_power(t, current, source, 0.1e-9, 40.1e-9)
    assert power == pytest.approx(2 * loss * 100e-15 * 0.49 * 250e6, rel=0.01)
    assert measure.average_power(t, current, 0.7, 0.1e-9, 40.1e-9) == pytest.approx(0.0, abs=1e-8)
