import pytest

from talring import system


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
