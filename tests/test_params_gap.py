import importlib.util
import sys
from pathlib import Path

import pytest

from talring import params

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_bench_gap", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)


def committed():
    return params.read(CASES / "params_tt.txt")


def test_same_parameters_have_no_gap():
    assert model.params_gap(committed(), committed()) == (0.0, "vdd")


def test_gap_of_one_parameter():
    fresh = committed()
    fresh["fa_mid_08"] *= 1.02
    gap, name = model.params_gap(fresh, committed())
    assert name == "fa_mid_08"
    assert gap == pytest.approx(2 / 1.02)


@pytest.mark.parametrize("first, second", [("icp_unit", "kv_05"), ("kv_05", "icp_unit")])
def test_gap_picks_the_larger_in_either_order(first, second):
    fresh = committed()
    fresh[first] *= 1.003
    fresh[second] *= 1.008
    gap, name = model.params_gap(fresh, committed())
    assert name == second
    assert gap == pytest.approx(0.8 / 1.008)
    assert model.params_gap(committed(), fresh) == (gap, name)


def test_gap_of_a_signed_parameter_that_changes_sign():
    fresh = committed()
    fresh["inj_shift"] = -committed()["inj_shift"]
    assert model.params_gap(fresh, committed()) == (pytest.approx(200.0), "inj_shift")


def test_gap_fails_on_a_missing_or_garbled_parameter():
    fresh = committed()
    del fresh["kv_31"]
    with pytest.raises(ValueError, match="lack"):
        model.params_gap(fresh, committed())
    fresh = committed()
    fresh["tc_per_c"] = float("nan")
    with pytest.raises(ValueError, match="finite"):
        model.params_gap(committed(), fresh)
    with pytest.raises(ValueError):
        params.read(CASES / "params_garbled.txt")


def corner(vdd, temp):
    return model.Settings(None, None, None, vdd, temp, 1.0, 1.0)


def test_corner_params_reads_the_named_file(monkeypatch):
    monkeypatch.setenv("TALRING_PARAMS", str(CASES / "params_tt.txt"))
    path, values = model.corner_params(corner(0.7, 25.0))
    assert path == CASES / "params_tt.txt"
    assert values["fa_mid_08"] == committed()["fa_mid_08"]


def test_corner_params_rejects_another_corners_file(monkeypatch):
    monkeypatch.setenv("TALRING_PARAMS", str(CASES / "params_tt.txt"))
    with pytest.raises(model.BenchError, match="not at this corner"):
        model.corner_params(corner(0.63, 100.0))


def test_corner_params_fails_without_a_corner_or_a_file(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("TALRING_PARAMS", raising=False)
    with pytest.raises(model.BenchError, match="SIGNOFF_CORNER"):
        model.corner_params(corner(0.7, 25.0))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(model.BenchError, match="missing parameter file"):
        model.corner_params(corner(0.7, 25.0))
