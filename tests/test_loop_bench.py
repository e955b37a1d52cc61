import importlib.util
from pathlib import Path

import numpy as np
import pytest

from talring import bands

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

VDD = 0.7


def test_lock_point_on_a_line():
    vctrl = np.array([0.28, 0.315, 0.35, 0.385, 0.42])
    frequencies = 4.9e9 + 1.1e9 * (vctrl - 0.28)
    lock, kv = loop.lock_point(vctrl, frequencies)
    assert lock == pytest.approx(0.28 + 0.1 / 1.1, abs=1e-6)
    assert kv == pytest.approx(1.1e9, rel=1e-6)


def test_lock_point_gain_is_local():
    vctrl = np.array([0.28, 0.315, 0.35, 0.385, 0.42])
    frequencies = 4.8e9 + 2e9 * (vctrl - 0.28) + 5e9 * (vctrl - 0.28) ** 2
    lock, kv = loop.lock_point(vctrl, frequencies)
    assert 4.8e9 + 2e9 * (lock - 0.28) + 5e9 * (lock - 0.28) ** 2 == pytest.approx(5e9, rel=2e-4)
    assert kv == pytest.approx(2e9 + 10e9 * (lock - 0.28), rel=1e-6)


@pytest.mark.parametrize("frequencies", [
    [5.1e9, 5.05e9, 5.0e9, 4.95e9, 4.9e9],
    [4.9e9, 4.95e9, 4.95e9, 5.05e9, 5.1e9],
    [5.01e9, 5.02e9, 5.03e9, 5.04e9, 5.05e9],
    [4.91e9, 4.92e9, 4.93e9, 4.94e9, 4.95e9]])
def test_lock_point_rejects_a_band_that_cannot_lock(frequencies):
    with pytest.raises(loop.BenchError):
        loop.lock_point(np.array([0.28, 0.315, 0.35, 0.385, 0.42]), np.array(frequencies))


def test_control_bits_most_significant_first():
    lines = loop.static_bits(["ratio4", "ratio3", "ratio2", "ratio1", "ratio0"], 20)
    assert lines == ["Rratio4 ratio4 vb 1k", "Rratio3 ratio3 0 1k", "Rratio2 ratio2 vb 1k",
                     "Rratio1 ratio1 0 1k", "Rratio0 ratio0 0 1k"]


def test_reference_input_falls_at_each_edge():
    edges = loop.reference_edges(1.1e-9, 3)
    assert edges == pytest.approx([1.1e-9, 5.1e-9, 9.1e-9])
    points = np.array(loop.reference_input(edges))
    falling = [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points[:-1], points[1:]) if v0 > v1]
    rising = [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(points[:-1], points[1:]) if v1 > v0]
    assert falling == pytest.approx(edges)
    assert rising == pytest.approx(edges + 2e-9)
    assert np.all(np.diff(points[:, 0]) > 0)


def square(t, edges, width):
    high = np.zeros_like(t)
    for edge in edges:
        high[(t >= edge) & (t < edge + width)] = VDD
    return high


def soft_clock(t, phase=0.0, f0=5e9):
    return VDD / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * f0 * t + phase)))


def record(div_offset=7e-12, deviation=0.01, f0=5e9, vctrl=None, cycles=14):
    """A locked top: ref and div 4 ns apart with div_offset between them, clkout
    phase-modulated at the reference by deviation radians, a pulse at each reference edge."""
    t = np.arange(0, cycles * 4e-9, 0.5e-12)
    ref_edges = 1e-9 + 4e-9 * np.arange(cycles - 1)
    return {"time": t,
            "v(ref)": square(t, ref_edges, 2e-9),
            "v(div)": square(t, ref_edges + div_offset, 2e-9),
            "v(clkout)": soft_clock(t, deviation * np.sin(2 * np.pi * 250e6 * t), f0),
            "v(xtop.inj)": square(t, ref_edges + 20e-12, 80e-12),
            "v(xtop.vctrl)": np.full_like(t, 0.35) if vctrl is None else vctrl(t),
            "i(vdd)": np.full_like(t, -4e-3)}


def window(tran, start=9e-9):
    t = tran["time"]
    ref = loop.measure.crossings(t, tran["v(ref)"], VDD / 2, "rise")
    div = loop.measure.crossings(t, tran["v(div)"], VDD / 2, "rise")
    t_from = start + 0.05e-9
    if "v(clkout)" in tran:
        t_from = loop.window_start(loop.clkout.edges(t, tran["v(clkout)"], VDD, "rise"), start)
    return loop.window_figures(tran, VDD, 20, t_from, ref, div)


def test_window_of_a_locked_record():
    results = window(record(7e-12))
    assert results["count_b"] == 160
    assert results["transistor_count"] == 0
    assert results["transistor_error_ps"] == pytest.approx(7, abs=0.5)
    assert results["power_mw"] == pytest.approx(2.8, rel=1e-6)
    assert results["spur_dbc"] == pytest.approx(-46.0, abs=0.3)
    assert results["level_spread_db"] < 0.1
    assert results["vctrl_drift_mv"] == pytest.approx(0.0, abs=1e-9)
    assert results["phase_walk_ps"] < 0.05
    assert results["period_across_pulse_ps"] == pytest.approx(200, abs=0.05)
    assert results["period_between_pulses_ps"] == pytest.approx(200, abs=0.05)
    assert results["pulse_period_departure_ps"] < 0.05
    assert results["ringb_offset_pct"] == pytest.approx(0.0, abs=0.01)
    assert loop.steadiness(results) is None


def test_window_spur_of_a_known_phase_modulation():
    # J1/J0 of 0.04 rad is -34.0 dBc on both sidebands, and every single period reads the same
    for deviation in (0.04, -0.04):
        results = window(record(deviation=deviation))
        assert results["spur_dbc"] == pytest.approx(-34.0, abs=0.3)
        assert results["level_spread_db"] < 0.1
        assert loop.steadiness(results) is None


def test_window_spur_comes_from_its_last_four_periods():
    tran = record()
    t = tran["time"]
    deviation = np.where(t < 24e-9, 0.01, 0.04)
    tran["v(clkout)"] = soft_clock(t, deviation * np.sin(2 * np.pi * 250e6 * t))
    results = window(tran)
    assert results["window_ns"] < 10
    assert results["spur_dbc"] == pytest.approx(-34.0, abs=0.3)
    assert results["levels_dbc"] == pytest.approx([-34.0] * 4, abs=0.3)
    assert results["spur_window_dbc"] < -35


def test_window_error_sign_does_not_matter():
    late = window(record(12e-12))
    early = window(record(-12e-12))
    assert late["transistor_error_ps"] == pytest.approx(12, abs=0.5)
    assert early["transistor_error_ps"] == pytest.approx(12, abs=0.5)
    assert late["mean_error_ps"] == pytest.approx(-early["mean_error_ps"], abs=0.5)


@pytest.mark.parametrize("slope", [0.2e-3 / 16e-9, -0.2e-3 / 16e-9])
def test_window_with_a_moving_vctrl_is_not_steady(slope):
    results = window(record(vctrl=lambda t: 0.35 + slope * t))
    assert results["vctrl_drift_mv"] == pytest.approx(0.15, rel=0.02)
    assert "vctrl drifts" in loop.steadiness(results)


def test_window_with_a_growing_spur_is_not_steady():
    tran = record()
    t = tran["time"]
    growing = 0.02 * (1 + t / 8e-9) * np.sin(2 * np.pi * 250e6 * t)
    tran["v(clkout)"] = soft_clock(t, growing)
    results = window(tran)
    assert results["level_spread_db"] > 1.0
    assert "levels spread" in loop.steadiness(results)


def test_window_of_a_fast_output_fails_with_its_count():
    with pytest.raises(loop.BenchError, match="168 rising edges in 8 reference periods"):
        window(record(f0=21 * 250e6))


def test_window_of_an_output_between_ratios_fails_with_its_count():
    with pytest.raises(loop.BenchError, match="rising edges in 8 reference periods"):
        window(record(f0=20.4 * 250e6))


@pytest.mark.parametrize("missing", ["v(clkout)", "v(xtop.inj)", "v(xtop.vctrl)", "i(vdd)"])
def test_window_fails_on_a_missing_signal(missing):
    tran = record()
    del tran[missing]
    with pytest.raises(loop.BenchError, match="no"):
        window(tran)


def test_window_past_the_run_fails():
    with pytest.raises(loop.BenchError, match="after the run"):
        window(record(), start=30e-9)


def test_window_without_a_divider_fails():
    tran = record()
    tran["v(div)"] = np.zeros_like(tran["time"])
    with pytest.raises(loop.BenchError, match="div"):
        window(tran)


def test_figures_take_the_last_periods_of_a_run():
    results, ref, div = loop.figures(record(7e-12), VDD)
    assert results["count_b"] == 160
    assert results["lock_error_ps"] == pytest.approx(7, abs=0.5)
    assert results["window_ns"] * 1e-9 + 8 * 4e-9 <= 14 * 4e-9


def test_window_start_lies_between_two_clock_edges():
    rise = np.array([100.0, 300.0, 500.0]) * 1e-12
    assert loop.window_start(rise, 350e-12) == pytest.approx(400e-12)
    with pytest.raises(loop.BenchError):
        loop.window_start(rise, 50e-12)
    with pytest.raises(loop.BenchError):
        loop.window_start(rise, 600e-12)


def test_pulse_periods_across_and_after():
    periods = np.tile([200.0, 193.6, 204.0, 200.0], 5) * 1e-12
    periods[5] = 192.0e-12
    rise = np.concatenate([[0.0], np.cumsum(periods)])
    pulses = rise[1:-4:4] + 100e-12
    found = loop.pulse_periods(rise, pulses)
    assert found["across"] == pytest.approx([193.6e-12, 192.0e-12, 193.6e-12, 193.6e-12])
    assert found["after"] == pytest.approx([204.0e-12] * 4)
    assert found["others"] == pytest.approx([200.0e-12] * 6)
    periods = np.tile([200.1, 193.6, 204.0, 200.1, 200.1], 5) * 1e-12
    rise = np.concatenate([[0.0], np.cumsum(periods)])
    assert loop.pulse_periods(rise, rise[1:-5:5] + 100e-12)["others"] == pytest.approx([200.1e-12] * 9)
    with pytest.raises(loop.BenchError):
        loop.pulse_periods(rise, rise[1:2] + 100e-12)
    with pytest.raises(loop.BenchError):
        loop.pulse_periods(rise, np.array([rise[-1] - 10e-12]))


def test_steadiness_names_each_fault():
    steady = {"level_spread_db": 0.3, "vctrl_drift_mv": 0.05}
    assert loop.steadiness(steady) is None
    assert "levels" in loop.steadiness({**steady, "level_spread_db": 0.6})
    assert "vctrl" in loop.steadiness({**steady, "vctrl_drift_mv": 0.12})
    both = loop.steadiness({"level_spread_db": 0.6, "vctrl_drift_mv": 0.12})
    assert "levels" in both and "vctrl" in both
    assert loop.steadiness({"level_spread_db": float("nan"), "vctrl_drift_mv": 0.0})


def test_saved_lock_errors_skip_unpaired_edges(tmp_path):
    ref = 1e-9 + 4e-9 * np.arange(6)
    div = np.concatenate([[ref[0] + 30e-12], ref[3:] - 5e-12])
    loop.save_lock(tmp_path / "lock.npz", np.array([0.0, 1e-9]), np.array([0.3, 0.31]), ref, div, 0.3)
    with np.load(tmp_path / "lock.npz") as saved:
        assert saved["ref_edges"] == pytest.approx(ref[[0, 3, 4, 5]])
        assert saved["errors"] == pytest.approx([30e-12, -5e-12, -5e-12, -5e-12])


fit_spec = importlib.util.spec_from_file_location("fit_ring_model", ROOT / "benches" / "fit_ring_model.py")
fit = importlib.util.module_from_spec(fit_spec)
fit_spec.loader.exec_module(fit)


def test_ring_fit_passes_through_each_fine_setting():
    band = np.arange(32)[:, None]
    x = np.array(bands.FINE_LSB)[None, :]
    f = 3.0 + 0.1 * band + (0.12 - 0.001 * band) * x - 0.004 * x ** 2
    a, b, c = fit.coefficients(f)
    assert a == pytest.approx(3.0 + 0.1 * np.arange(32))
    assert b == pytest.approx(0.12 - 0.001 * np.arange(32))
    assert c == pytest.approx(np.full(32, -0.004))


def test_ring_fit_line_evaluates_by_band():
    a, b, c = np.arange(32.0), np.ones(32), np.zeros(32)
    line = fit.frequency_line(a, b, c)
    assert line.startswith("Bfreq freq vss V=1e9*(pwl(v(code),0,0,1,1,2,2,")
    assert line.count("pwl(") == 3


@pytest.mark.parametrize("grid", [np.ones((31, 3)), np.ones((32, 2)), np.full((32, 3), np.nan)])
def test_ring_fit_rejects_a_bad_grid(grid):
    with pytest.raises(ValueError):
        fit.coefficients(grid)


def _probe_record(div_edge, ref_edge, vdd=0.7):
    t = np.linspace(0, loop.PRE_RUN, 8001)
    div = np.where((t >= div_edge) & (t < div_edge + 200e-12), vdd, 0.0)
    ref = np.where(t >= ref_edge, vdd, 0.0)
    return {"time": t, "v(div)": div, "v(ref)": ref}


def test_probe_edges_gives_divider_edge_and_inverter_delay():
    first_div, delay = loop.probe_edges(_probe_record(1.2e-9, loop.PROBE_EDGE + 9e-12), 0.7, "probe")
    assert first_div == pytest.approx(1.2e-9, abs=1.5e-12)
    assert delay == pytest.approx(9e-12, abs=1.5e-12)


def test_probe_edges_ignores_divider_edges_after_the_probe():
    with pytest.raises(loop.BenchError, match="no rising divider edge"):
        loop.probe_edges(_probe_record(loop.PROBE_EDGE + 0.5e-9, loop.PROBE_EDGE + 9e-12), 0.7, "probe")


def test_probe_edges_fails_without_the_reference_edge():
    record = _probe_record(1.2e-9, loop.PROBE_EDGE + 9e-12)
    record["v(ref)"] = np.zeros_like(record["time"])
    with pytest.raises(loop.BenchError, match="did not reach"):
        loop.probe_edges(record, 0.7, "probe")
    del record["v(ref)"]
    with pytest.raises(loop.BenchError):
        loop.probe_edges(record, 0.7, "probe")


def _pump_record(errors, gain):
    period = 4e-9
    ref = 1e-9 + period * np.arange(len(errors))
    div = ref + np.array(errors)
    t = np.linspace(0, ref[-1] + period / 2, 20001)
    vc1 = np.full_like(t, 0.35)
    for edge, error in zip(ref, errors):
        vc1 = vc1 + np.where(t >= edge + 100e-12, gain * error, 0.0)
    return t, vc1, ref, div


def test_pump_response_slope_and_sign():
    errors = [20e-12, -5e-12, 12e-12, 3e-12, -8e-12]
    slope, spread = loop.pump_response(*_pump_record(errors, 2e6))
    assert slope == pytest.approx(2e6, rel=1e-3)
    assert spread == pytest.approx(25e-12, rel=1e-6)
    slope, _ = loop.pump_response(*_pump_record(errors, -2e6))
    assert slope == pytest.approx(-2e6, rel=1e-3)


def test_pump_response_undecided_on_a_flat_error():
    slope, spread = loop.pump_response(*_pump_record([1e-12, 1.5e-12, 1e-12, 1.2e-12], 2e6))
    assert slope == 0.0 and spread < 2e-12


def test_pump_response_needs_three_edges():
    with pytest.raises(loop.BenchError):
        loop.pump_response(*_pump_record([5e-12, -5e-12], 2e6))


def test_step_error_is_a_share_of_the_step():
    settled = 100e-12 * np.exp(-np.arange(30) / 5.0)
    modelled = settled.copy()
    modelled[4] += 12e-12
    assert loop.step_error(settled, modelled) == pytest.approx(12.0)
    assert loop.step_error(modelled, settled) == pytest.approx(12.0)
    assert loop.step_error(settled, modelled, 50e-12) == pytest.approx(24.0)


def test_step_error_compares_the_common_length():
    settled = np.zeros(30)
    modelled = np.concatenate([np.zeros(20), np.full(5, 1e-9)])
    assert loop.step_error(settled[:20], modelled) == 0.0
    assert loop.step_error(settled, modelled) == pytest.approx(1000.0)


def test_step_error_needs_enough_cycles():
    with pytest.raises(loop.BenchError):
        loop.step_error(np.zeros(5), np.zeros(30))
    with pytest.raises(ValueError):
        loop.step_error(np.zeros(30), [0.0] * 10 + [float("nan")] * 20)


def test_resolved_state_takes_the_blocks_before_the_first_edge():
    t = np.linspace(0, 2e-9, 201)
    tran = {"time": t, "v(xpfd.rst)": np.where(t < 0.3e-9, 0.2, 0.0), "v(up)": np.full_like(t, 0.01),
            "v(xosc.x)": np.cos(t * 1e9), "v(vctrl)": np.full_like(t, 0.36), "v(div)": np.zeros_like(t),
            "v(n.xcp.ndc#di)": np.ones_like(t), "v(ref)": np.zeros_like(t), "v(refin)": np.ones_like(t)}
    state = loop.resolved_state(tran, VDD, 1.1e-9, "test")
    assert state == {"xpfd.rst": pytest.approx(0.0), "up": pytest.approx(0.01)}


def test_resolved_state_fails_on_an_early_divider_edge():
    t = np.linspace(0, 2e-9, 201)
    with pytest.raises(loop.BenchError, match="before"):
        loop.resolved_state({"time": t, "v(up)": np.zeros_like(t)}, VDD, 0.5e-9, "test")


def test_ring_window_holds_its_periods_at_the_floor_of_each_band():
    for band in (0, 8, 31):
        floor = loop.RING_FLOOR_HZ * ((8 + band) / 8) ** 0.6
        assert loop.ring_window(band) * floor == pytest.approx(loop.RING_PERIODS, rel=1e-3)
    assert loop.ring_window(0) * 2.4e9 >= 5
    assert loop.ring_window(0) > loop.ring_window(31)


def test_pre_runs_start_with_the_detector_idle_and_the_pump_balanced():
    setting = loop.Setting(11, 3, 1, 0.356)
    model = {"fit": (0.0, -1e10, 9e9), "span": (0.2, 0.5), "load": 1e-15}
    pre_run = loop.settle_deck("h.spice", "n.spice", VDD, model, setting, [1e-9], 5.2e-9)
    assert ".ic v(up)=0 v(upb)=0.7 v(dn)=0 v(dnb)=0.7 v(xcp.dump)=0.356000" in pre_run
    run = loop.settle_deck("h.spice", "n.spice", VDD, model, setting, [1e-9], 5.2e-9, state={"up": 0.0})
    assert "xcp.dump" not in run
    start = loop.top_deck("h.spice", "n.spice", VDD, setting, [], 1e-13)
    assert "v(xtop.dn)=0 v(xtop.dnb)=0.7 v(xtop.xcp.dump)=0.356000" in start


def test_probe_edges_at_the_settling_pre_run_probe():
    record = _probe_record(1.02e-9, loop.SETTLE_PROBE_EDGE + 8e-12)
    first_div, delay = loop.probe_edges(record, 0.7, "probe", loop.SETTLE_PROBE_EDGE)
    assert first_div == pytest.approx(1.02e-9, abs=1.5e-12)
    assert delay == pytest.approx(8e-12, abs=1.5e-12)
    with pytest.raises(loop.BenchError, match="did not reach"):
        loop.probe_edges(record, 0.7, "probe")


def test_held_lock_on_a_line_in_either_order():
    levels = np.array([0.345, 0.349])
    drifts = -2e-9 * (levels - 0.3462)
    for order in (slice(None), slice(None, None, -1)):
        lock, slope = loop.held_lock(levels[order], drifts[order])
        assert lock == pytest.approx(0.3462, abs=1e-7)
        assert slope == pytest.approx(-2e-9)


def test_held_lock_extrapolates_only_by_the_span():
    levels = np.array([0.345, 0.349])
    assert loop.held_lock(levels, -2e-9 * (levels - 0.351))[0] == pytest.approx(0.351)
    with pytest.raises(loop.BenchError, match="span"):
        loop.held_lock(levels, -2e-9 * (levels - 0.355))


@pytest.mark.parametrize("levels, drifts", [
    ([0.345, 0.349], [-1e-12, 1e-12]),
    ([0.345, 0.345], [1e-12, -1e-12]),
    ([0.345], [1e-12]),
    ([0.345, 0.349], [1e-12, float("nan")])])
def test_held_lock_rejects_a_wrong_or_garbled_search(levels, drifts):
    with pytest.raises((loop.BenchError, ValueError)):
        loop.held_lock(np.array(levels), np.array(drifts))


def test_static_lag_from_charges():
    errors = np.array([-8.0, -2.0, 3.0, 9.0, 14.0]) * 1e-12
    charges = 20e-6 * (errors - 5.5e-12)
    lag, gain = loop.static_lag(errors, charges)
    assert lag == pytest.approx(5.5e-12, abs=1e-15)
    assert gain == pytest.approx(20e-6)
    lag, _ = loop.static_lag(errors[::-1], 20e-6 * (errors[::-1] + 3e-12))
    assert lag == pytest.approx(-3e-12, abs=1e-15)


def test_static_lag_rejects_a_wrong_sign_or_a_narrow_spread():
    errors = np.array([-8.0, -2.0, 3.0]) * 1e-12
    with pytest.raises(loop.BenchError, match="does not charge"):
        loop.static_lag(errors, -20e-6 * errors)
    with pytest.raises(loop.BenchError, match="spread"):
        loop.static_lag(np.array([1.0, 1.5, 2.0]) * 1e-12, np.array([1.0, 2.0, 3.0]) * 1e-17)
    with pytest.raises(loop.BenchError):
        loop.static_lag(errors[:2], errors[:2])


def test_period_charges_of_a_leak_and_a_pulse():
    t = np.linspace(0, 14e-9, 14001)
    ref = np.array([1e-9, 5e-9, 9e-9, 13e-9])
    current = np.full_like(t, 50e-12) + np.where((t > 5e-9) & (t < 5.02e-9), 20e-6, 0.0)
    charges = loop.period_charges(t, current, ref)
    assert np.isnan(charges[0]) and np.isnan(charges[-1])
    assert charges[1] == pytest.approx(50e-12 * 4e-9 + 20e-6 * 20e-12, rel=2e-3)
    assert charges[2] == pytest.approx(50e-12 * 4e-9, rel=1e-6)


def open_run(level, lock=0.3462, lag=5e-12, release_error=9e-12):
    drift = -2e-9 * (level - lock)
    errors = release_error + drift * (np.arange(4) - 2)
    return {"level": level, "errors": errors, "charges": 20e-6 * (errors - lag), "divb_period": 4e-9}


def test_lock_start_moves_the_reference_to_the_lag():
    start = loop.lock_start([open_run(0.345), open_run(0.349)])
    assert start["lock"] == pytest.approx(0.3462, abs=1e-7)
    assert start["lag"] == pytest.approx(5e-12, abs=1e-15)
    assert start["gain"] == pytest.approx(20e-6)
    assert start["shift"] == pytest.approx(4e-12, abs=1e-15)
    assert start["drifts"] == pytest.approx([2.4e-12, -5.6e-12])


def test_lock_start_needs_two_runs():
    with pytest.raises(loop.BenchError):
        loop.lock_start([open_run(0.345)])


def test_hold_deck_holds_the_filter_and_releases_it():
    setting = loop.Setting(11, 0, 1, 0.3462)
    start = {"xtop.vringa": 0.3809, "xtop.vctrl": 0.35, "xtop.xcp.dump": 0.35}
    deck = loop.top_deck("h.spice", "n.spice", 0.7, setting, [1e-9, 5e-9], 9e-9, start, {"p0": 0.0},
                         hold=(0.3462, 6e-9))
    assert "Vhold hold 0 0.346200" in deck
    assert "Bhold sense hold I=(v(sense)-v(hold))*v(gate)" in deck
    assert "Vsense1 xtop.vc1 sense1 0" in deck
    assert "Vgate gate 0 pwl(0 1 6e-09 1 6.1e-09 0)" in deck
    assert ".ic v(xtop.vctrl)=0.346200" in deck and ".ic v(xtop.vc1)=0.346200" in deck
    assert ".ic v(xtop.xcp.dump)=0.346200" in deck
    assert "i(vsense) i(vsense1)" in deck
    free = loop.top_deck("h.spice", "n.spice", 0.7, setting, [1e-9, 5e-9], 9e-9, start, {"p0": 0.0},
                         hold=(0.3462, None))
    assert "Vgate gate 0 1" in free
    plain = loop.top_deck("h.spice", "n.spice", 0.7, setting, [1e-9, 5e-9], 9e-9, start, {"p0": 0.0})
    assert "Bhold" not in plain and "i(vsense)" not in plain


def test_settled_drift_of_a_geometric_warm_up():
    drifts = 2e-12 + 1.2e-12 * 0.25 ** np.arange(3)
    assert loop.settled_drift(drifts) == pytest.approx(2e-12, abs=1e-16)
    assert loop.settled_drift(-drifts) == pytest.approx(-2e-12, abs=1e-16)
    assert loop.settled_drift([1e-12, 1e-12, 1e-12]) == pytest.approx(1e-12)


def test_settled_drift_bounds_its_correction():
    # a slow or turning warm-up takes at most the last change once more, and never the wrong way
    assert loop.settled_drift([0.0, 1e-12, 1.9e-12]) == pytest.approx(2.8e-12)
    assert loop.settled_drift([0.0, 1e-12, 0.5e-12]) == pytest.approx(0.5e-12)
    with pytest.raises(loop.BenchError):
        loop.settled_drift([1e-12, 2e-12])


def test_lock_start_takes_the_settled_drifts():
    runs = []
    for level in (0.345, 0.349):
        run = open_run(level)
        warm = 0.4e-12 - 0.3e-12 * 0.25 ** np.arange(3)
        run["errors"] = run["errors"] + np.concatenate([[0.0], np.cumsum(warm)])
        runs.append(run)
    start = loop.lock_start(runs)
    # each run settles 0.4 ps a period later, which ring A takes back 0.2 mV higher, against the
    # 0.38 ps of its last period alone
    assert start["lock"] == pytest.approx(0.3462 + 0.2e-3, abs=1e-8)
    assert start["settling_mv"] == pytest.approx((0.4 - 0.38125) / 2, abs=1e-6)


def test_period_charges_and_lag_fail_on_garbled_input():
    t = np.linspace(0, 14e-9, 1401)
    current = np.zeros_like(t)
    current[20] = np.nan
    with pytest.raises(ValueError):
        loop.period_charges(t, current, np.array([5e-9, 9e-9]))
    with pytest.raises(ValueError):
        loop.period_charges(t, np.zeros(10), np.array([5e-9, 9e-9]))
    with pytest.raises(ValueError):
        loop.static_lag(np.array([1.0, 5.0, float("nan")]) * 1e-12, np.zeros(3))
