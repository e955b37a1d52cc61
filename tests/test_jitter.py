import math
from pathlib import Path

import numpy as np
import pytest

from talring import jitter

CASES = Path(__file__).parent / "cases"
F0 = 5e9
FREF = 250e6


# integration

def test_flat_phase_noise_gives_its_known_jitter():
    f = np.logspace(3, 9, 61)
    density = np.full(f.size, 1e-12)
    expected = math.sqrt(1e-12 * (1e8 - 1e5)) / (2 * math.pi * F0)
    assert jitter.rms_jitter(f, density, F0) == pytest.approx(expected, rel=0.01)
    assert expected * 1e12 == pytest.approx(0.318, abs=0.001)


def test_one_over_f_squared_gives_its_known_jitter():
    f = np.logspace(3, 9, 25)
    c = 1e-2
    expected = math.sqrt(c * (1 / 1e5 - 1 / 1e8)) / (2 * math.pi * F0)
    assert jitter.rms_jitter(f, c / f ** 2, F0) == pytest.approx(expected, rel=0.01)
    # a band twice as wide at the low end doubles the 1/f^2 power
    assert jitter.integrate(f, c / f ** 2, 5e4, 1e8) == pytest.approx(2 * jitter.integrate(f, c / f ** 2, 1e5, 1e8),
                                                                      rel=0.01)


def test_one_over_f_integrates_to_a_logarithm():
    f = np.logspace(3, 9, 7)
    assert jitter.integrate(f, 1e-6 / f, 1e5, 1e8) == pytest.approx(1e-6 * math.log(1e3), rel=1e-6)


@pytest.mark.parametrize("f, density, band", [
    (np.logspace(3, 9, 7), np.ones(7), (1e2, 1e8)),
    (np.logspace(3, 9, 7), np.ones(7), (1e5, 1e10)),
    (np.logspace(9, 3, 7), np.ones(7), (1e5, 1e8)),
    (np.logspace(3, 9, 7), -np.ones(7), (1e5, 1e8)),
    (np.logspace(3, 9, 7), np.array([1, 1, np.nan, 1, 1, 1, 1.0]), (1e5, 1e8)),
    (np.logspace(3, 9, 7), np.ones(6), (1e5, 1e8)),
    (np.logspace(3, 9, 7), np.ones(7), (1e8, 1e5)),
])
def test_integration_refuses_bad_input(f, density, band):
    with pytest.raises(ValueError):
        jitter.integrate(f, density, *band)


# impulse sensitivity from kicks

def kicked_edges(h, kick_phases, charge, period=200e-12, drift=0.0, spacing=3):
    """A free-running ring's edges with a kick of charge at each phase, spacing periods apart."""
    kicks = []
    steps = []
    count = spacing * (len(kick_phases) + 2)
    nominal = period * np.arange(count) + drift * np.arange(count) ** 2
    shift = np.zeros(count)
    for index, phase in enumerate(kick_phases):
        base = spacing * (index + 1)
        t = nominal[base] + phase * period + shift[base]
        step = h(phase) * charge
        kicks.append(t)
        steps.append(step)
        shift[nominal + shift > t] += step
    return nominal + shift, np.array(kicks), np.array(steps)


def test_sinusoidal_sensitivity_is_recovered_from_its_kicks():
    a, b = 0.2e3, 1.0e3

    def h(x):
        return a + b * np.sin(2 * np.pi * x)

    phases = (np.arange(24) + 0.3) / 24
    edges, kicks, steps = kicked_edges(h, phases, 0.5e-15, drift=1e-18)
    found_phases, found_steps, period = jitter.kick_steps(edges, kicks)
    assert found_phases == pytest.approx(phases, abs=1e-6)
    assert found_steps == pytest.approx(steps, abs=1e-16)
    x, sens = jitter.sensitivity(found_phases, found_steps, 0.5e-15)
    assert sens == pytest.approx(h(x), rel=1e-3, abs=1e-3 * b)
    rms, dc = jitter.isf_terms(sens, F0)
    omega = 2 * math.pi * F0
    assert rms == pytest.approx(omega * math.sqrt(a ** 2 + b ** 2 / 2), rel=0.01)
    assert dc == pytest.approx(omega * a, rel=0.01)


def test_a_kick_that_delays_the_edges_has_a_positive_step():
    edges, kicks, steps = kicked_edges(lambda x: 1e3 + 0 * x, [0.25, 0.75], 1e-15)
    _, found, _ = jitter.kick_steps(edges, kicks, drift=1)
    assert np.all(found > 0)
    assert found == pytest.approx([1e-3 * 1e-12 * 1e3] * 2, rel=1e-3)


def test_too_few_edges_for_the_drift_fail():
    edges, kicks, _ = kicked_edges(lambda x: 1e3 + 0 * x, [0.25, 0.75], 1e-15)
    with pytest.raises(ValueError, match="told apart"):
        jitter.kick_steps(edges, kicks, drift=8)


def test_a_missing_edge_fails_the_kick_fit():
    edges, kicks, _ = kicked_edges(lambda x: 1e3 + 0 * x, [0.1, 0.4, 0.7], 1e-15)
    with pytest.raises(ValueError, match="missing or extra"):
        jitter.kick_steps(np.delete(edges, 5), kicks)


def test_kicks_without_settled_edges_fail():
    edges, kicks, _ = kicked_edges(lambda x: 1e3 + 0 * x, [0.1, 0.4, 0.7], 1e-15)
    with pytest.raises(ValueError):
        jitter.kick_steps(edges, np.append(kicks, edges[-1] - 1e-13))
    with pytest.raises(ValueError):
        jitter.kick_steps(edges, kicks[::-1])


def test_periodic_interpolation_wraps_round_the_cycle():
    values = jitter.periodic([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], [0.0, 0.95, 0.3])
    assert values == pytest.approx([1.5, 1.75, 2.0])


# free-running phase noise

def test_white_noise_with_a_flat_sensitivity():
    f = np.logspace(4, 8, 5)
    h = np.full(8, 2e12)
    density = jitter.free_running(f, h, np.full(8, 1e-22), np.zeros((8, f.size)), F0)
    expected = (2 * math.pi * F0) ** 2 * 4e24 * 1e-22 / (2 * math.pi * f) ** 2
    assert density == pytest.approx(expected, rel=1e-9)


def test_flicker_counts_through_the_dc_term_alone():
    f = np.logspace(4, 8, 5)
    x = np.arange(16) / 16
    flicker = np.tile(1e-18 / f, (16, 1))
    balanced = jitter.free_running(f, 1e12 * np.sin(2 * np.pi * x), np.zeros(16), flicker, F0)
    offset = jitter.free_running(f, 1e12 * (0.5 + np.sin(2 * np.pi * x)), np.zeros(16), flicker, F0)
    assert np.all(balanced < 1e-12 * offset)
    expected = (2 * math.pi * F0) ** 2 * (0.5e12) ** 2 * 1e-18 / f / (2 * math.pi * f) ** 2
    assert offset == pytest.approx(expected, rel=1e-9)


def test_free_running_refuses_mismatched_inputs():
    f = np.logspace(4, 8, 5)
    with pytest.raises(ValueError):
        jitter.free_running(f, np.ones(8), np.ones(7), np.zeros((8, 5)), F0)
    with pytest.raises(ValueError):
        jitter.free_running(f, np.ones(8), np.ones(8), np.zeros((8, 4)), F0)
    with pytest.raises(ValueError):
        jitter.free_running(f, np.ones(8), -np.ones(8), np.zeros((8, 5)), F0)


# injection shaping

def test_no_correction_leaves_the_free_running_noise():
    f = np.logspace(4, 8, 9)
    through, folded = jitter.injection_shaping(f, 0.0, FREF)
    assert through == pytest.approx(np.ones(f.size))
    assert folded == pytest.approx(np.zeros(f.size))


def test_full_reset_of_a_random_walk_matches_its_closed_form():
    grid = np.logspace(3, 13, 41)
    c = 1e-3
    f = np.logspace(5, 8, 7)
    shaped = jitter.locked(f, grid, c / grid ** 2, 1.0, FREF, 4000)
    x = 2 * np.pi * f / FREF
    expected = 2 * c * (1 - np.sin(x) / x) / f ** 2
    assert shaped == pytest.approx(expected, rel=0.01)
    # at low offsets the full reset leaves a third of what the discrete high-pass alone gives
    assert shaped[0] == pytest.approx(np.abs(1 - np.exp(-1j * x[0])) ** 2 * c / f[0] ** 2 / 3, rel=0.01)


def test_the_shaping_without_its_hold_is_the_discrete_high_pass():
    f = np.array([1e5, 1e6, 5e7])
    beta = 0.85
    z = np.exp(2j * np.pi * f / FREF)
    high_pass = (1 - 1 / z) / (1 - (1 - beta) / z)
    # the error just ahead of each pulse, the correction of the pulse before
    before_pulse = 1 - jitter.correction(f, beta, FREF) / jitter.hold(f, FREF) / z
    assert before_pulse == pytest.approx(high_pass, rel=1e-9)
    # held over the period, the error at low offsets is ((1 - beta) / beta + 1/2) 2 pi f T, not 2 pi f T / beta
    through, _ = jitter.injection_shaping(f, beta, FREF)
    expected = (((1 - beta) / beta + 0.5) * 2 * np.pi * f[0] / FREF) ** 2
    assert through[0] == pytest.approx(expected, rel=0.01)
    weaker, _ = jitter.injection_shaping(f, 0.5, FREF)
    assert np.all(weaker > through)


@pytest.mark.parametrize("beta", [-0.1, 1.2, float("nan"), "high"])
def test_a_share_outside_zero_to_one_fails(beta):
    with pytest.raises(ValueError):
        jitter.injection_shaping(np.array([1e6]), beta, FREF)


def test_locked_refuses_frequencies_above_half_the_reference():
    grid = np.logspace(3, 10, 8)
    with pytest.raises(ValueError):
        jitter.locked(np.array([2e8]), grid, 1 / grid ** 2, 0.9, FREF, 10)
    with pytest.raises(ValueError):
        jitter.locked(np.array([1e6]), grid, 1 / grid ** 2, 0.9, FREF, -1)


# replica loop and edges

def test_loop_takes_back_common_ring_noise_inside_its_bandwidth():
    f = np.array([1e4, 1e9])
    transfers = jitter.control_transfers(f, 2e9, 17e-6, 19.2e3, 11.4e-12, 0.516e-12, 20)
    assert abs(transfers["ring"][0]) < 0.01
    assert abs(transfers["ring"][1]) == pytest.approx(1, abs=0.01)
    assert abs(transfers["reference"][0]) == pytest.approx(20, rel=0.01)
    assert abs(transfers["reference"][1]) < 0.1


def test_edge_timing_of_a_white_current():
    f = np.array([1e6])
    timing = jitter.edge_timing(f, 4e-22, 0.0, 100e-6, 20e-12, 250e6)
    assert timing[0] == pytest.approx(4e-22 * 20e-12 / (1e-8 * 250e6), rel=1e-9)
    slow = jitter.edge_timing(f, 0.0, 1e-20, 100e-6, 20e-12, 250e6)
    assert slow[0] == pytest.approx(1e-20 * (20e-12 / 100e-6) ** 2, rel=1e-9)
    with pytest.raises(ValueError):
        jitter.edge_timing(f, 4e-22, 0.0, 0.0, 20e-12, 250e6)


def test_resistor_noise():
    assert jitter.resistor_density(1e3, 26.85) == pytest.approx(1.6568e-17, rel=1e-3)


def test_held_trim_is_half_a_code_of_timing():
    # beta 1: the pulse takes back all, so the mean sits half a period's drift from it
    assert jitter.held_trim(0.0005, 1.0, FREF) == pytest.approx(0.00025 * 4e-9 * 0.5)
    # beta 0.5: a pulse leaves half, so the mean sits 1.5 periods' drift from it, three times as far
    assert jitter.held_trim(0.0005, 0.5, FREF) == pytest.approx(0.00025 * 4e-9 * 1.5)
    assert jitter.held_trim(0.001, 1.0, FREF) == pytest.approx(2 * jitter.held_trim(0.0005, 1.0, FREF))
    with pytest.raises(ValueError):
        jitter.held_trim(0.0005, 0.0, FREF)
    with pytest.raises(ValueError):
        jitter.held_trim(-0.0005, 1.0, FREF)


# inputs

def test_recorded_figures_are_read(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("# made by a run\nrms_ps = 2.5 (estimate)\nbuffer_ps = 0.4\n")
    assert jitter.read_figures(path) == {"rms_ps": 2.5, "buffer_ps": 0.4}


@pytest.mark.parametrize("text", ["rms_ps = two\n", "rms_ps 2.5\n", "rms_ps = 1\nrms_ps = 2\n", "# nothing\n",
                                  "rms_ps = nan\n"])
def test_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        jitter.read_figures(path)


def test_a_missing_figures_file_fails(tmp_path):
    with pytest.raises(OSError):
        jitter.read_figures(tmp_path / "absent.txt")


def test_noise_plot_without_its_parts_fails():
    f = np.logspace(3, 4, 2)
    with pytest.raises(ValueError, match="frequency"):
        jitter.noise_contributions({"onoise_n1": f, "onoise_n1_1overf": f})
    with pytest.raises(ValueError, match="total"):
        jitter.noise_contributions({"frequency": f, "onoise_n1_1overf": f})
    with pytest.raises(ValueError, match="no device"):
        jitter.noise_contributions({"frequency": f, "onoise_spectrum": f})
    found, devices = jitter.noise_contributions({"frequency": f, "onoise_n1": 2 * f, "onoise_n1_1overf": f})
    assert set(devices) == {"n1"}


def test_white_and_flicker_are_split():
    f = np.logspace(3, 10, 15)
    flicker = np.sqrt(1e-18 / f)
    total = np.sqrt(1e-22 + flicker ** 2)
    white, flicker_sq = jitter.white_and_flicker(f, total, flicker)
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker_sq == pytest.approx(1e-18 / f)


# make budget

FIGURES = {"rms_ps": 3.5, "ringb_ps": 2.5, "control_ps": 2.0, "pulse_generator_ps": 0.4, "buffer_ps": 0.1,
           "reference_ps": 0.3, "held_trim_ps": 0.5}


def test_budget_sets_the_plan_beside_the_bench():
    lines = jitter.budget(FIGURES)
    ring = next(line for line in lines if line.startswith("ring B"))
    assert ring.split()[-2:] == ["2.0", "2.50"]
    control = next(line for line in lines if line.startswith("control"))
    assert control.split()[-2:] == ["1.5", "2.00"]
    total = next(line for line in lines if line.startswith("total"))
    assert total.split()[-2:] == ["2.7", "3.50"]
    assert "4.0 ps: met" in lines[-2] and "3.0 ps: missed" in lines[-2]


def test_budget_reads_a_miss_of_the_limit():
    lines = jitter.budget(dict(FIGURES, rms_ps=4.2))
    assert "4.0 ps: missed" in lines[-2]


def test_budget_from_a_short_or_garbled_file_fails():
    with pytest.raises(ValueError, match="buffer_ps"):
        jitter.budget(jitter.read_figures(CASES / "jitter_figures_short.txt"))
    with pytest.raises(ValueError, match="ringb_ps"):
        jitter.read_figures(CASES / "jitter_figures_garbled.txt")


def test_make_budget_command_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit, match="make budget"):
        jitter.main([str(tmp_path / "absent.txt")])


def test_a_settling_ring_does_not_pass_its_drift_into_the_steps():
    period = 200e-12

    def h(x):
        return -0.4e3 + 0.8e3 * np.sin(2 * np.pi * x)

    phases = (np.arange(40) + 0.5) / 40
    edges, kicks, steps = kicked_edges(h, phases, 0.5e-15, period=period)
    settling = -2e-12 * np.exp(-(edges - edges[0]) / 5e-9)
    _, found, _ = jitter.kick_steps(edges + settling, kicks)
    assert np.max(np.abs(found - steps)) < 0.01 * np.max(np.abs(steps))
    _, rough, _ = jitter.kick_steps(edges + settling, kicks, drift=1)
    assert np.max(np.abs(rough - steps)) > 0.05 * np.max(np.abs(steps))


def test_shaping_matches_a_ring_reset_by_pulses_in_time():
    # a random walk at every ring edge, N edges a reference period, with beta of the error taken back at
    # each N-th edge; its phase at every edge, averaged over many periods, against the held shaping
    ratio, beta, sigma = 20, 0.85, 1e-3
    rng = np.random.default_rng(7)
    periods, segment = 2 ** 15, 2 ** 12
    walk = np.cumsum(rng.normal(0, sigma, periods * ratio))
    phase = np.empty_like(walk)
    correction = 0.0
    for k in range(periods):
        start = k * ratio
        correction += beta * (walk[start] - correction)
        phase[start:start + ratio] = walk[start:start + ratio] - correction
    f0 = ratio * FREF
    chunks = phase[: phase.size // (segment * ratio) * segment * ratio].reshape(-1, segment * ratio)
    window = np.hanning(segment * ratio)
    spectra = np.abs(np.fft.rfft((chunks - chunks.mean(axis=1, keepdims=True)) * window, axis=1)) ** 2
    density = 2 * spectra.mean(axis=0) / (f0 * np.sum(window ** 2))
    f = np.fft.rfftfreq(segment * ratio, 1 / f0)
    band = (f > FREF / 40) & (f < FREF / 4)
    grid = np.logspace(5, 11, 61)
    free = 2 * sigma ** 2 * f0 / (2 * np.pi * grid) ** 2
    expected = jitter.locked(f[band], grid, free, beta, FREF, ratio // 2)
    assert np.mean(density[band]) == pytest.approx(np.mean(expected), rel=0.05)
    # the discrete high-pass alone, the error just ahead of each pulse, is far above it
    z = np.exp(2j * np.pi * f[band] / FREF)
    ahead = np.abs((1 - 1 / z) / (1 - (1 - beta) / z)) ** 2 * 2 * sigma ** 2 * f0 / (2 * np.pi * f[band]) ** 2
    assert np.mean(ahead) > 1.5 * np.mean(density[band])
