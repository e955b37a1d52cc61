import pytest

from talring import measure, system

SCALARS = ("vdd", "temp_c", "fref_hz", "tc_per_c", "ringb_ratio", "inj_shift", "trimb_step", "icp_unit", "r_ohm",
           "c1_f", "c2_f", "pfine_pole_hz", "skew_n14", "skew_n20", "skew_n24")
TABLES = ("fa_lo", "fa_mid", "fa_hi", "kv", "lock_range", "share", "lock_fast", "lock_slow")


def test_printed_values_by_name():
    lines = ["VCD info: nothing", "inj_us = 31.5", "ref_edge = 8000.0", "ref_edge = 12000.0", "band = 10"]
    values = system.printed(lines, "test")
    assert values["inj_us"] == [31.5]
    assert values["ref_edge"] == [8000.0, 12000.0]
    assert system.one(values, "band", "test") == 10


@pytest.mark.parametrize("lines", [["inj_us = soon"], ["inj_us = nan"]])
def test_printed_garbled_fails(lines):
    with pytest.raises(system.ModelError):
        system.printed(lines, "test")


def test_one_value_needed():
    values = system.printed(["band = 3", "band = 4"], "test")
    with pytest.raises(system.ModelError, match="one value of band"):
        system.one(values, "band", "test")
    with pytest.raises(system.ModelError, match="trim"):
        system.one(values, "trim", "test")


def test_model_lock_on_the_linear_law():
    params = {"vdd": 0.7, "fref_hz": 250e6, "kv_07": 2e9, "fa_mid_07": 4.9e9, "fa_lo_07": 4.6e9,
              "fa_hi_07": 5.2e9}
    assert system.model_lock(params, 7, 20) == pytest.approx(0.35 + 0.05)
    assert system.model_lock(params, 7, 19) == pytest.approx(0.35 - 0.075)
    with pytest.raises(system.ModelError):
        system.model_lock(params, 7, 21)


def sample_params():
    values = {"vdd": 0.7, "temp_c": 25, "fref_hz": 250e6, "tc_per_c": -5e-4, "ringb_ratio": 1.0,
              "inj_shift": 0.0, "trimb_step": 5e-4, "icp_unit": 5e-6, "r_ohm": 16e3, "c1_f": 9.5e-12,
              "c2_f": 0.43e-12, "pfine_pole_hz": 6e8, "skew_n14": 10e-12, "skew_n20": 10e-12, "skew_n24": 10e-12}
    for band in range(32):
        mid = 3.2e9 + 0.1e9 * band
        values.update({f"fa_lo_{band:02d}": mid - 0.2e9, f"fa_mid_{band:02d}": mid, f"fa_hi_{band:02d}": mid + 0.2e9,
                       f"kv_{band:02d}": 1.5e9, f"lock_range_{band:02d}": 0.025,
                       f"share_{band:02d}": 0.9, f"lock_fast_{band:02d}": 0.03, f"lock_slow_{band:02d}": 0.025})
    return values


def write_params(path, values):
    """The model's parameter file: the scalars, then each band's tables."""
    lines = [f"{name} {values[name]:.9g}" for name in SCALARS]
    lines += [f"{table}_{band:02d} {values[f'{table}_{band:02d}']:.9g}" for band in range(32) for table in TABLES]
    path.write_text("\n".join(lines) + "\n")


class Setting:
    band, trim, trim_b, ratio = 18, 3, 0, 20


@pytest.mark.parametrize("step", [100e-12, -60e-12])
def test_step_response_starts_at_the_step_and_settles(tmp_path, step):
    params_path = tmp_path / "p.txt"
    write_params(params_path, sample_params())
    ref, ring = system.step_response(params_path, sample_params(), Setting, step, 60, 25, tmp_path / "run")
    errors = measure.detector_errors(ref, ring)
    assert errors[0] == pytest.approx(-step, abs=0.5e-12)
    assert abs(errors[-1]) < 0.05 * abs(step)
    # the loop first pulls the divider toward the reference
    assert abs(errors[1]) < abs(errors[0])


def test_step_response_with_a_broken_parameter_file_fails(tmp_path):
    params_path = tmp_path / "p.txt"
    params_path.write_text("vdd 0.7\n")
    with pytest.raises(system.ModelError):
        system.step_response(params_path, sample_params(), Setting, 100e-12, 30, 25, tmp_path / "run")


def test_cold_start_picks_the_band_of_the_ratio(tmp_path):
    params_path = tmp_path / "p.txt"
    write_params(params_path, sample_params())
    outcome = system.cold_start(params_path, 14, 25, tmp_path / "run")
    assert outcome.band in (2, 3, 4)
    assert 0 < outcome.inj_us < system.LIMIT_US
    assert 0 <= outcome.trim <= 7


@pytest.mark.parametrize("share, fast, slow, expected", [(0.95, 0.02, 0.018, (0.02, 0.018)),
                                                         (0.95, 0.018, 0.02, (0.018, 0.02)),
                                                         (0.7, 0.02, 0.018, (0.02, 0.018))])
def test_model_lock_range_follows_the_edges_whatever_the_share(tmp_path, share, fast, slow, expected):
    values = sample_params()
    values.update({"share_18": share, "lock_fast_18": fast, "lock_slow_18": slow, "lock_range_18": min(fast, slow)})
    params_path = tmp_path / "p.txt"
    write_params(params_path, values)
    edges = system.lock_range(params_path, values, 18, 20, tmp_path / "run")
    assert edges == pytest.approx(expected, abs=2e-5)


def test_model_lock_range_with_a_broken_parameter_file_fails(tmp_path):
    params_path = tmp_path / "p.txt"
    params_path.write_text("vdd 0.7\n")
    with pytest.raises(system.ModelError):
        system.lock_range(params_path, {"vdd": 0.7}, 18, 20, tmp_path / "run")
