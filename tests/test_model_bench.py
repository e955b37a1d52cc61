import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

LPF = """* lpf
.subckt lpf vctrl vc1 vss
R1 vctrl vc1 {16k*rscale}
C1 vc1 vss {9.5p*cscale}
C2 vctrl vss {0.43p*cscale}
.ends lpf
"""


def test_filter_from_the_netlist_is_scaled():
    r, c1, c2 = model.filter_elements("* cells\n" + LPF, {"rscale": 1.2, "cscale": 0.8})
    assert r == pytest.approx(19.2e3)
    assert c1 == pytest.approx(7.6e-12)
    assert c2 == pytest.approx(0.344e-12)


def test_filter_capacitors_are_told_apart_by_their_nodes():
    swapped = LPF.replace("C1 vc1 vss {9.5p*cscale}", "C1 vctrl vss {0.43p*cscale}").replace(
        "C2 vctrl vss {0.43p*cscale}", "C2 vc1 vss {9.5p*cscale}")
    _, c1, c2 = model.filter_elements(swapped, {"rscale": 1, "cscale": 1})
    assert (c1, c2) == (pytest.approx(9.5e-12), pytest.approx(0.43e-12))


@pytest.mark.parametrize("text", ["* no filter here\n", LPF.replace("C2 vctrl vss {0.43p*cscale}\n", ""),
                                  LPF.replace("{16k*rscale}", "{16k*xscale}")])
def test_filter_missing_or_garbled_fails(text):
    with pytest.raises((model.BenchError, ValueError)):
        model.filter_elements(text, {"rscale": 1, "cscale": 1})


def test_spice_numbers():
    assert model.spice_number("16k") == 16e3
    assert model.spice_number("1meg") == 1e6
    assert model.spice_number("0.43p") == pytest.approx(0.43e-12)
    assert model.spice_number("2.5e-6") == pytest.approx(2.5e-6)
    with pytest.raises(ValueError):
        model.spice_number("k16")


def test_pump_unit_fit():
    currents = [(5e-6 * (4 + trim), 5e-6 * (4 + trim)) for trim in (0, 3, 7)]
    unit, residual, _ = model.fit_pump_unit((0, 3, 7), currents)
    assert unit == pytest.approx(5e-6, rel=1e-3)
    assert residual < 1e-3


def test_pump_unit_is_the_weaker_side_in_both_orders():
    currents = [(10e-6 * (4 + trim), 5e-6 * (4 + trim)) for trim in (0, 3, 7)]
    unit, residual, _ = model.fit_pump_unit((0, 3, 7), currents)
    assert unit == pytest.approx(5e-6, rel=1e-3)
    assert residual < 1e-3
    swapped = [(down, up) for up, down in currents]
    assert model.fit_pump_unit((0, 3, 7), swapped)[0] == pytest.approx(5e-6, rel=1e-3)


def test_pump_departure_from_the_trim_law():
    # trim 7 of the down side 10 % short
    currents = [(5e-6 * (4 + trim), 5e-6 * (4 + trim) * (0.9 if trim == 7 else 1)) for trim in (0, 3, 7)]
    unit, residual, _ = model.fit_pump_unit((0, 3, 7), currents)
    assert 0.05 < residual < 0.1
    assert unit < 5e-6


@pytest.mark.parametrize("currents", [[(1e-5, 1e-5), (1.75e-5, -1.75e-5), (2.75e-5, 2.75e-5)],
                                      [(1e-5, 1e-5), (1.75e-5, 1.75e-5)],
                                      [(1e-5, 1e-5), (float("nan"), 1e-5), (2.75e-5, 2.75e-5)]])
def test_pump_unit_rejects_a_wrong_or_missing_leg(currents):
    with pytest.raises(model.BenchError):
        model.fit_pump_unit((0, 3, 7), currents)


def test_pole_of_a_first_order_response():
    f = np.logspace(6, 11, 101)
    response = 0.3 / (1 + 1j * f / 620e6)
    assert model.pole_frequency(f, response) == pytest.approx(620e6, rel=0.02)


def test_pole_beyond_the_sweep_fails():
    f = np.logspace(6, 9, 61)
    with pytest.raises(model.BenchError, match="3 dB"):
        model.pole_frequency(f, 0.3 / (1 + 1j * f / 10e9))


def ring_record(period_free, period_pulsed, pulses, ratio=20, restart=3e-12):
    """Ring edges at period_free before the first pulse, and period_pulsed after, with the
    first period after each pulse stretched by restart."""
    edges = list(np.arange(0.1e-9, pulses[0], period_free))
    for start, end in zip(pulses, list(pulses[1:]) + [pulses[-1] + 4e-9]):
        t = start + 10e-12 + restart
        while t < end:
            edges.append(t)
            t += period_pulsed
    edges = np.array(edges)
    times = np.sort(np.concatenate([edges, edges + period_pulsed / 2]))
    t = np.linspace(0, pulses[-1] + 4e-9, 400001)
    level = np.searchsorted(times, t) % 2
    return t, np.where(level == 1, 0.2, -0.2), np.array(list(pulses) + [pulses[-1] + 4e-9])


def test_pulse_shift_sign_and_size():
    t, v, ref = ring_record(200e-12, 200e-12 / (1 - 0.004), [3e-9, 7e-9, 11e-9], restart=20e-12)
    free, shift = model.pulse_shift(t, v, ref, 20)
    assert free == pytest.approx(5e9, rel=1e-3)
    assert shift == pytest.approx(-0.004, abs=3e-4)
    t, v, ref = ring_record(200e-12, 200e-12 / (1 + 0.004), [3e-9, 7e-9, 11e-9], restart=20e-12)
    _, shift = model.pulse_shift(t, v, ref, 20)
    assert shift == pytest.approx(0.004, abs=3e-4)


def test_pulse_shift_leaves_out_the_restarted_period():
    t, v, ref = ring_record(200e-12, 200e-12, [3e-9, 7e-9, 11e-9], restart=40e-12)
    _, shift = model.pulse_shift(t, v, ref, 20)
    assert abs(shift) < 3e-4


def test_pulse_shift_needs_pulses():
    t, v, ref = ring_record(200e-12, 200e-12, [3e-9, 7e-9, 11e-9])
    with pytest.raises(model.BenchError):
        model.pulse_shift(t, v, ref[:2], 20)


def test_sense_fit_and_span():
    pfine = np.array([0.42, 0.41, 0.40, 0.39, 0.38])
    f = 5e9 - 6e9 * (pfine - 0.40) + 2e9 * (pfine - 0.40) ** 2
    fit, span = model.sense_fit(pfine, f)
    assert np.polyval(fit, 0.395) == pytest.approx(5e9 + 0.03e9 + 2e9 * 25e-6, rel=1e-9)
    assert span == pytest.approx((0.36, 0.44))


def test_sense_fit_rejects_a_rising_frequency():
    with pytest.raises(model.BenchError):
        model.sense_fit([0.38, 0.39, 0.40], [4.9e9, 5.0e9, 5.1e9])


def test_nearest_band():
    assert model.nearest_band([4.7e9, 4.9e9, 5.04e9, 5.2e9], 5e9) == 2
    assert model.nearest_band([5.2e9, 5.04e9, 4.9e9], 5e9) == 1


def test_band_table_keeps_measured_points_and_scales_kv():
    bands = model.LAW_BANDS
    measured = {}
    for band in bands:
        for level, fine in zip(model.LAW_LEVELS, (0.0, 1.75, 3.5)):
            measured[(band, level)] = 0.9e9 * (band + 8 + fine) ** 0.55
    measured[(10, 0.5)] = 0.9e9 * (10 + 8 + 1.75) ** 0.55 * 1.001
    table, residual = model.band_table(measured, 10, 2e9)
    assert residual < 1e-3
    assert table["mid"][10] == pytest.approx(measured[(10, 0.5)])
    assert table["mid"][16] == pytest.approx(measured[(16, 0.5)])
    span = table["hi"] - table["lo"]
    assert table["kv"][10] == pytest.approx(2e9)
    assert table["kv"][31] / table["kv"][0] == pytest.approx(span[31] / span[0])


def test_kv_at_lock_bends_with_the_fine_curve():
    values = {"vdd": 0.7, "fref_hz": 250e6, "kv_05": 1.0e9, "fa_mid_05": 4.9e9}
    block = {"levels": np.array([0.28, 0.42]), "fine_law": np.poly1d([1e9, 0.0, 0.0])}
    kv = model.kv_at_lock(values, block, 5, 20)
    lock = 0.35 + 0.1e9 / 1.0e9
    lock = min(lock, 0.42)
    assert kv == pytest.approx(1.0e9 * lock / 0.35)


def test_gate_load_of_a_capacitor():
    f = np.logspace(6, 10, 81)
    current = -1j * 2 * np.pi * f * 40e-15 + 1e-9
    assert model.gate_load(f, current, 10e6) == pytest.approx(40e-15, rel=1e-3)
    assert model.gate_load(f, -current, 10e6) == pytest.approx(40e-15, rel=1e-3)


def test_gate_load_outside_the_sweep_fails():
    f = np.logspace(7, 10, 61)
    with pytest.raises(model.BenchError):
        model.gate_load(f, 1j * f * 1e-15, 1e6)
    with pytest.raises(model.BenchError):
        model.gate_load(np.logspace(6, 10, 81), np.zeros(81), 10e6)


def test_fine_law_on_a_straight_vtoi():
    levels = np.array([0.26, 0.28, 0.30, 0.32, 0.34])
    pfine = 0.8 - levels
    law = model.fine_law(levels, pfine, 1e10 - 1e10 * pfine)
    assert law(0.27) == pytest.approx(2e9 + 1e10 * 0.27)
    assert law.deriv()(0.33) == pytest.approx(1e10)
    lock, kv = model.replica_lock(law, levels, 5e9)
    assert lock == pytest.approx(0.30, abs=1e-9)
    assert kv == pytest.approx(1e10)


def test_fine_law_follows_the_bend_of_vtoi():
    levels = np.array([0.26, 0.28, 0.30, 0.32, 0.34])
    dv = levels - 0.30
    pfine = 0.5 - dv + 40 * dv ** 3
    f = 5e9 + 1e10 * (0.5 - pfine) + 4e10 * (0.5 - pfine) ** 2
    law = model.fine_law(levels, pfine, f)
    assert law(levels) == pytest.approx(f, rel=1e-9)
    # a quadratic in vctrl through the same five points misses the middle slope
    assert law.deriv()(0.30) == pytest.approx(1e10, rel=1e-6)
    assert np.polyval(np.polyder(np.polyfit(levels, f, 2)), 0.30) < 0.97e10
    lock, kv = model.replica_lock(law, levels, 5.05e9)
    assert law(lock) == pytest.approx(5.05e9, rel=1e-9)
    assert kv == pytest.approx(law.deriv()(lock))


def test_replica_lock_before_and_after_the_runs_fails():
    levels = np.array([0.26, 0.28, 0.30, 0.32, 0.34])
    law = model.fine_law(levels, 0.8 - levels, 1e10 - 1e10 * (0.8 - levels))
    for target in (4.5e9, 5.5e9):
        with pytest.raises(model.BenchError):
            model.replica_lock(law, levels, target)


@pytest.mark.parametrize("pfine", [
    [0.46, 0.48, 0.50, 0.52, 0.54],
    [0.54, 0.52, float("nan"), 0.48, 0.46],
    [0.54, 0.52, 0.50, 0.48],
])
def test_fine_law_rejects_garbled_runs(pfine):
    levels = np.array([0.26, 0.28, 0.30, 0.32, 0.34])
    with pytest.raises(model.BenchError):
        model.fine_law(levels, np.array(pfine), np.linspace(4.8e9, 5.2e9, 5))


# single pulses, locked runs and the track flop table

pulses = model.model_pulses


def test_reference_falls_at_each_edge_and_rises_after_its_high_time():
    points = np.array(pulses.reference_points([1e-9, 2e-9], [0.3e-9, 0.5e-9], 0.7))
    falls = points[1:][np.diff(points[:, 1]) < 0][:, 0] - pulses.EDGE / 2
    rises = points[1:][np.diff(points[:, 1]) > 0][:, 0] - pulses.EDGE / 2
    assert falls == pytest.approx([1e-9, 2e-9])
    assert rises == pytest.approx([1.3e-9, 2.5e-9])


@pytest.mark.parametrize("edges, highs", [([1e-9, 1.2e-9], [0.3e-9, 0.3e-9]), ([1e-9], []),
                                          ([1e-9], [5e-12])])
def test_reference_that_overlaps_or_is_garbled_fails(edges, highs):
    with pytest.raises(ValueError):
        pulses.reference_points(edges, highs, 0.7)


def test_high_times_stay_under_half_the_gap():
    assert pulses.high_times([0, 4e-9, 4.8e-9], 2e-9) == pytest.approx([1.8e-9, 0.36e-9, 2e-9])


def test_share_is_the_slope_of_the_small_offsets():
    offsets = np.array([0.05, -0.05, 0.1, -0.1, 0.4, -0.45])
    steps = -0.9 * offsets
    steps[4:] = [-0.2, 0.35 - 1]
    assert pulses.fit_share(offsets, steps) == pytest.approx(0.9)
    assert pulses.fit_share(offsets[::-1], steps[::-1]) == pytest.approx(0.9)
    assert pulses.fit_share(offsets, -0.45 * offsets) == pytest.approx(0.45)


@pytest.mark.parametrize("offsets, steps", [([0.05, 0.1, 0.4], [-0.045, -0.09, -0.3]),
                                            ([0.05, -0.05], [0.045, -0.045]),
                                            ([0.05, -0.05], [-0.045, float("nan")]),
                                            ([0.05, -0.05], [-0.045])])
def test_share_without_both_sides_or_the_wrong_sign_or_garbled_fails(offsets, steps):
    with pytest.raises(ValueError):
        pulses.fit_share(offsets, steps)


def ring_with_pulses(times, period, lock, share, largest, stop):
    """Rising edges of a ring whose phase each pulse moves back toward lock by share of its
    offset, at most largest cycle; an edge falls wherever the phase passes a whole cycle."""
    phase, t, edges = 0.0, 0.0, []
    for pulse in list(times) + [stop]:
        first = np.floor(phase) + 1
        crossings = first + np.arange(int(np.floor(phase + (pulse - t) / period) - first) + 1)
        edges += list(t + (crossings - phase) * period)
        phase += (pulse - t) / period
        t = pulse
        offset = (phase - lock + 0.5) % 1 - 0.5
        moved = phase - np.clip(share * offset, -largest, largest)
        if np.floor(moved) > np.floor(phase):
            edges.append(pulse)
        phase = moved
    return np.array(edges)


def test_transfer_of_a_ring_reset_by_its_pulses():
    period, share, lock = 200e-12, 0.9, 0.3
    times = [1e-9]
    for offset in pulses.transfer_offsets():
        times.append(times[-1] + (pulses.SPACING + offset) * period)
    edges = ring_with_pulses(times, period, lock, share, 0.4, times[-1] + 5 * period)
    result = pulses.transfer(edges, np.array(times), period)
    assert result["lock"] == pytest.approx(lock, abs=0.01)
    assert result["share"] == pytest.approx(share, abs=0.02)
    assert result["fast"] == pytest.approx(0.4, abs=0.01)
    assert result["slow"] == pytest.approx(0.4, abs=0.01)
    weaker = pulses.transfer(ring_with_pulses(times, period, lock, 0.7, 0.2, times[-1] + 5 * period),
                             np.array(times), period)
    assert weaker["share"] == pytest.approx(0.7, abs=0.02)
    assert weaker["fast"] == pytest.approx(0.2, abs=0.01)
    assert weaker["slow"] == pytest.approx(0.2, abs=0.01)


def test_side_schedule_periods():
    edges = pulses.side_schedule(1e-9, 0.02, 20, 5e9)
    assert edges[0] == 1e-9
    assert np.diff(edges) == pytest.approx([20 * 1.02 / 5e9] * pulses.LOCK_PERIODS)


def clock(t, rising, high):
    """A 0.7 V clock high for high seconds after each rising edge, with 5 ps edges."""
    v = np.zeros_like(t)
    for edge in rising:
        v += np.clip((t - edge) / 5e-12 + 0.5, 0, 1) - np.clip((t - edge - high) / 5e-12 + 0.5, 0, 1)
    return 0.7 * v


def locked_clock(ratio, error, fref=250e6, extra=()):
    reference = 1e-9 + np.arange(9) / fref
    period = 1 / (ratio * fref * (1 + error))
    rising = []
    for edge in reference:
        rising += list(edge + 0.3e-9 * 0 + 60e-12 + period * np.arange(ratio))
    rising = np.sort(np.concatenate([rising, extra]))
    t = np.arange(0.5e-9, reference[-1] + 1.2e-9, 1e-12)
    return t, clock(t, rising[rising < t[-1]], 0.45 / (ratio * fref)), reference


def test_locked_clock_counts_and_does_not_walk():
    t, v, reference = locked_clock(20, 0.0)
    result = pulses.judge_lock(t, v, reference, 0.7, 20, 200e-12)
    assert result["count"] == 160 and result["walk"] < 1e-14 and result["locked"]
    assert result["high"] == pytest.approx(90e-12, abs=1e-12)
    assert result["low"] == pytest.approx(110e-12, abs=2e-12)


def test_clock_one_edge_short_a_period_is_no_lock():
    t, v, reference = locked_clock(19, 0.0)
    result = pulses.judge_lock(t, v, reference, 0.7, 20, 200e-12)
    assert result["count"] == 152 and not result["locked"]


def test_clock_that_walks_is_no_lock():
    t, v, reference = locked_clock(20, 0.0)
    rising = np.arange(1.06e-9, reference[-1] + 1e-9, 199.99e-12)
    v = clock(t, rising, 90e-12)
    result = pulses.judge_lock(t, v, reference, 0.7, 20, 200e-12)
    assert result["count"] == 160
    assert result["walk"] == pytest.approx(0.2e-12, rel=0.1) and not result["locked"]


def test_lock_judged_on_a_garbled_or_short_run_fails():
    t, v, reference = locked_clock(20, 0.0)
    with pytest.raises(ValueError):
        pulses.judge_lock(t, v, reference[:8], 0.7, 20, 200e-12)
    with pytest.raises(ValueError):
        pulses.judge_lock(t, np.full_like(t, 0.35), reference, 0.7, 20, 200e-12)
    short = t < reference[-1] - 1e-9
    with pytest.raises(ValueError):
        pulses.judge_lock(t[short], v[short], reference, 0.7, 20, 200e-12)


def test_confirmed_edge_is_the_largest_that_held():
    runs = [(-0.021, {"locked": False}), (-0.019, {"locked": True}), (-0.017, {"locked": True})]
    assert pulses.confirmed(runs) == pytest.approx(0.019)
    assert pulses.confirmed(runs[::-1]) == pytest.approx(0.019)
    assert pulses.confirmed(runs[:1]) == 0.0


def test_edge_carried_as_a_share_of_the_bound():
    mids = [3.5e9, 5.0e9, 6.0e9]
    assert pulses.carried(0.02, 20, mids, 250e6) == pytest.approx([0.02 * 20 / 14, 0.02, 0.02 * 20 / 24])
    with pytest.raises(ValueError):
        pulses.carried(0.026, 20, mids, 250e6)
    with pytest.raises(ValueError):
        pulses.carried(0.0, 20, mids, 250e6)


def test_model_edge_from_the_largest_correction():
    values = {"fref_hz": 250e6, "fa_mid_05": 5.0e9, "share_05": 0.95, "lock_fast_05": 0.022,
              "lock_slow_05": 0.019}
    assert pulses.model_edge(values, 5, 20) == pytest.approx((0.022, 0.019))
    assert pulses.model_edge(values, 5, 24) == pytest.approx((0.022 * 20 / 24, 0.019 * 20 / 24))
    values["share_05"] = 0.7
    assert pulses.model_edge(values, 5, 20) == pytest.approx((0.022, 0.019))


def test_ring_b_run_schedule_keeps_the_shift_pulses_and_spaces_the_single_ones():
    edges, highs = model.injection_edges()
    assert edges.size == model.INJ_PULSES + len(pulses.transfer_offsets())
    assert np.diff(edges[:model.INJ_PULSES]) == pytest.approx([4e-9] * (model.INJ_PULSES - 1))
    gaps = np.diff(edges[model.INJ_PULSES - 1:]) * 5e9
    assert gaps == pytest.approx(pulses.SPACING + pulses.transfer_offsets())
    assert np.all(highs[:-1] < 0.5 * np.diff(edges))


# gap readings

def test_fall_line_of_a_clean_ring():
    falls = 1e-9 + 200e-12 * np.arange(30)
    origin, period = pulses.fall_line(falls, 1.5e-9, 4e-9)
    assert period == pytest.approx(200e-12, rel=1e-9)
    assert pulses.nearest_fall((origin, period), 3.01e-9) == pytest.approx(3.0e-9)
    with pytest.raises(ValueError, match="fewer than three"):
        pulses.fall_line(falls, 1.05e-9, 1.35e-9)
    with pytest.raises(ValueError, match="not periodic"):
        pulses.fall_line(np.delete(falls, 10), 1e-9, 4e-9)


@pytest.mark.parametrize("offset", [6e-12, -4e-12])
def test_pulse_step_of_a_ring_that_the_pulse_pulls_back(offset):
    # a ring whose fall lies offset late of its lock phase before a pulse that takes back 0.9 of it
    period, share, lock_fall, delay = 200e-12, 0.9, 150e-12, 160e-12
    pulse_times = np.array([1e-9, 5e-9])
    before = 1e-9 + lock_fall + offset + period * np.arange(-4, 20)
    after = 5e-9 + lock_fall + (1 - share) * offset + period * np.arange(0, 8)
    falls = np.concatenate([before[before < 4.95e-9], after])
    lag, step, found = pulses.pulse_step(falls, pulse_times, pulse_times + delay, 1)
    assert lag == pytest.approx(lock_fall + offset - delay, abs=1e-15)
    assert step == pytest.approx(-share * offset, abs=1e-15)
    assert found == pytest.approx(period)


def test_pulse_step_without_a_lock_or_with_garbled_input_fails():
    period = 200e-12
    falls = 1e-9 + period * np.arange(40)
    moved = np.where(falls > 5e-9, falls + 80e-12, falls)
    with pytest.raises(ValueError, match="no lock"):
        pulses.pulse_step(moved, [1e-9, 5e-9], [1.1e-9, 5.1e-9], 1)
    with pytest.raises(ValueError):
        pulses.pulse_step(falls, [1e-9, 5e-9], [1.1e-9], 1)
    with pytest.raises(ValueError):
        pulses.pulse_step(falls, [1e-9, 5e-9], [1.1e-9, 5.1e-9], 0)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_skew_where_the_steps_cross_zero(order):
    # lock-phase fall 10 ps before the sample, a share of 0.8
    lags = np.array([-16e-12, -4e-12])
    steps = -0.8 * (lags + 10e-12)
    skew, share = pulses.lock_skew(lags[::order], steps[::order])
    assert skew == pytest.approx(10e-12, abs=1e-16)
    assert share == pytest.approx(0.8)


@pytest.mark.parametrize("lags, steps, message", [([-5e-12, -4e-12], [1e-12, 0.2e-12], "apart"),
                                                  ([-16e-12, -4e-12], [-4.8e-12, 4.8e-12], "no lock"),
                                                  ([-16e-12, -4e-12], [4.8e-12, 4.7e-12], "no lock"),
                                                  ([30.2e-12, 37.6e-12], [-37.1e-12, -41.0e-12], "no lock"),
                                                  ([-16e-12], [4.8e-12], "missing"),
                                                  ([-16e-12, np.nan], [4.8e-12, 1e-12], "garbled")])
def test_lock_skew_without_two_pulses_apart_or_a_lock_fails(lags, steps, message):
    with pytest.raises(ValueError, match=message):
        pulses.lock_skew(lags, steps)


def test_gap_edges_place_each_sample_its_target_ahead_of_a_fall():
    line, delay = (1e-9, 200e-12), 35e-12
    targets = (-3e-12, 0.0, 3e-12)
    edges = pulses.gap_edges(line, delay, targets, 2e-9, spacing=0.4e-9)
    samples = edges + delay
    for sample, target in zip(samples, targets):
        assert pulses.nearest_fall(line, sample) - sample == pytest.approx(target, abs=1e-16)
    assert edges[0] >= 2e-9 and np.all(np.diff(edges) >= 0.4e-9)


def test_gap_readings_project_the_fall_before_each_sample():
    period = 200e-12
    falls = 1e-9 + period * np.arange(60)
    samples = np.array([4.002e-9, 5.997e-9, 8.0e-9])
    # the last sample's own pulse moves the falls after it, which the projection leaves out
    falls = np.where(falls > 8.01e-9, falls + 40e-12, falls)
    lags, readings = pulses.gap_readings(falls, samples, [0.0, 0.7, 0.69], 0.7, 2e-9)
    assert lags == pytest.approx([-2e-12, 3e-12, 0.0], abs=1e-16)
    assert list(readings) == [0, 1, 1]
    with pytest.raises(ValueError, match="no decision"):
        pulses.gap_readings(falls, samples, [0.0, 0.35, 0.7], 0.7, 2e-9)
    with pytest.raises(ValueError):
        pulses.gap_readings(falls, samples, [0.0, 0.7], 0.7, 2e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_flip_is_the_midpoint_of_the_closest_bracket(order):
    lags = np.array([-6, -4.5, -3, -1.5, 0, 1.5, 3]) * 1e-12
    readings = (lags > -2e-12).astype(int)
    assert pulses.flip(lags[::order], readings[::order]) == pytest.approx(-2.25e-12)


@pytest.mark.parametrize("readings, message", [([0, 0, 1, 0, 1], "not one step"), ([1, 1, 1, 1, 1], "throughout"),
                                               ([0, 0, 0, 0, 0], "throughout"), ([0, 1, 1, 1, 1], "wider")])
def test_flip_without_one_bracketed_step_fails(readings, message):
    lags = np.array([-8, -4, -2.5, -1, 0.5]) * 1e-12
    with pytest.raises(ValueError, match=message):
        pulses.flip(lags, readings)
    with pytest.raises(ValueError):
        pulses.flip(lags[:4], readings)
    with pytest.raises(ValueError):
        pulses.flip(np.append(lags[:4], np.nan), readings)


def test_skip_is_high_between_its_two_edges():
    points = model.skip_points(2e-9, 7e-9, 0.7)
    times, levels = zip(*points)
    assert np.all(np.diff(times) > 0)
    assert np.interp([1.9e-9, 4e-9, 7.1e-9], times, levels) == pytest.approx([0.0, 0.7, 0.0])


def fake_runs(monkeypatch, collapsed):
    """model.run stood in for: a run at a step in collapsed stops with a collapsed step in its log."""
    steps = []

    def run(deck, folder, name, stop):
        steps.append(float(deck))
        folder.mkdir(parents=True, exist_ok=True)
        if float(deck) in collapsed:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.027e-09")
            raise model.SimulationError("ngspice exited 1")
        return [{"time": float(deck)}]
    monkeypatch.setattr(model, "run", run)
    return steps


def test_collapsed_step_runs_again_shorter(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, {3e-12})
    assert model.run_stepped(str, 3e-12, tmp_path, "locked", 1e-9) == {"time": 2e-12}
    assert steps == [3e-12, 2e-12]
    steps = fake_runs(monkeypatch, {3e-12, 2e-12})
    assert model.run_stepped(str, 3e-12, tmp_path, "locked", 1e-9) == {"time": 1.5e-12}
    assert (tmp_path / "locked_step1.5ps").is_dir()
    steps = fake_runs(monkeypatch, set())
    model.run_stepped(str, 2e-12, tmp_path, "injection", 1e-9)
    assert steps == [2e-12]


def test_collapse_at_the_shortest_step_or_another_failure_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {3e-12, 2e-12, 1.5e-12})
    with pytest.raises(model.SimulationError):
        model.run_stepped(str, 3e-12, tmp_path, "locked", 1e-9)

    def broken(deck, folder, name, stop):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.log").write_text("Error: could not find include file")
        raise model.SimulationError("ngspice exited 1")
    monkeypatch.setattr(model, "run", broken)
    with pytest.raises(model.SimulationError):
        model.run_stepped(str, 3e-12, tmp_path / "other", "locked", 1e-9)
    assert not (tmp_path / "other" / "locked_step2ps").exists()
