import pytest

from talring import crossings
from talring.crossings import Row


def test_at_options_carry_each_setting():
    words = crossings.at_options("ff_hot_rc")
    assert words[:2] == ["--corner", "ff"]
    assert words[2:] == ["--at", "vdd=0.665", "--at", "temp=100", "--at", "rscale=1.2", "--at", "cscale=1.2"]
    assert "temp=0" in crossings.at_options("ss_cold")
    assert "rscale=0.8" in crossings.at_options("ss_cold_rc")


def test_at_options_refuse_an_unknown_crossing():
    with pytest.raises(crossings.TableError):
        crossings.at_options("tt")


def test_figures_read_names_numbers_and_repeats():
    text = ("band 8: 0.266 V 4.73 GHz\n"
            "fmin_ghz = 3.21\n"
            "temp_hold_pct = 41.5\n"
            "temp_hold_pct = 58.25 (hot)\n"
            "buffer.duty_nominal_pct = 49.84 (ring B), 50.26 (ring A)\n"
            "spur_dbc = -3.5e1\n"
            "walk_ps = nan\n")
    found = crossings.figures(text)
    assert found["fmin_ghz"] == [3.21]
    assert found["temp_hold_pct"] == [41.5, 58.25]
    assert found["buffer.duty_nominal_pct"] == [49.84]
    assert found["spur_dbc"] == [-35.0]
    assert found["walk_ps"][0] != found["walk_ps"][0]
    assert "band" not in found


def test_figures_skip_a_garbled_number():
    assert crossings.figures("fmax_ghz = six\nfmax_ghz =\n") == {}


def test_verdict_on_each_side_of_a_limit():
    high = Row("ring", "ring.fmin_ghz", high=3.5)
    assert crossings.verdict(high, [3.49]) == "met"
    assert crossings.verdict(high, [3.51]) == "missed"
    low = Row("ring", "ring.fmax_ghz", low=6.0)
    assert crossings.verdict(low, [6.01]) == "met"
    assert crossings.verdict(low, [5.99]) == "missed"
    band = Row("ring", "ring.temp_hold_pct", low=10, high=90)
    assert crossings.verdict(band, [9.0]) == "missed"
    assert crossings.verdict(band, [91.0]) == "missed"
    assert crossings.verdict(band, [50.0]) == "met"


def test_verdict_holds_every_value_in_both_orders():
    band = Row("ring", "ring.temp_hold_pct", low=10, high=90)
    assert crossings.verdict(band, [50.0, 95.0]) == "missed"
    assert crossings.verdict(band, [95.0, 50.0]) == "missed"
    assert crossings.worst(band, [50.0, 95.0]) == 95.0
    assert crossings.worst(band, [95.0, 50.0]) == 95.0
    low = Row("buffer", "buffer.duty_min_pct", low=47)
    assert crossings.worst(low, [48.0, 46.5]) == 46.5
    assert crossings.worst(low, [46.5, 48.0]) == 46.5
    high = Row("buffer", "buffer.duty_max_pct", high=53)
    assert crossings.worst(high, [52.0, 53.5]) == 53.5
    assert crossings.worst(high, [53.5, 52.0]) == 53.5


def test_a_missing_or_nan_figure_fails_never_meets():
    row = Row("track", "track.track_errors", low=0, high=0)
    assert crossings.verdict(row, []) == "failed"
    assert crossings.verdict(row, [float("nan")]) == "failed"
    shown = Row("ring", "ring.kv_ghz_per_v")
    assert crossings.verdict(shown, []) == "failed"
    assert crossings.verdict(shown, [2.5]) == "shown"


def test_table_marks_not_run_failed_and_met():
    rows = [Row("track", "track.track_errors", low=0, high=0), Row("ring", "ring.fmin_ghz", high=3.5)]
    results = {("track", "ss_cold"): {"track.track_errors": [2.0]},
               ("track", "ff_hot"): None,
               ("ring", "ss_cold"): {"ring.fmin_ghz": [3.2]},
               ("ring", "ff_hot"): {}}
    text, states = crossings.table(rows, results, ["ss_cold", "ff_hot", "ss_cold_rc"])
    lines = text.splitlines()
    assert lines[0].split() == ["block", "row", "limit", "ss_cold", "ff_hot", "ss_cold_rc"]
    assert lines[1].split() == ["track", "track.track_errors", "0", "2", "missed", "failed", "not", "run"]
    assert lines[2].split() == ["ring", "ring.fmin_ghz", "<=", "3.5", "3.2", "met", "failed", "not", "run"]
    assert states == ["missed", "failed", "met", "failed"]


def test_signoff_values_refuse_a_missing_or_empty_file(tmp_path):
    with pytest.raises(crossings.TableError):
        crossings.signoff_values(tmp_path / "values.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(crossings.TableError):
        crossings.signoff_values(empty)
