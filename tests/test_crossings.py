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


VALUES = ("row,where,value,unit,netlist\n"
          "loop_bandwidth,ss cscale=0.8 rscale=0.8 temp=0.0,5.13653,MHz,schematic\n"
          "loop_bandwidth_high_all_ratios,ss cscale=0.8 rscale=0.8 temp=0.0,9.06339,MHz,schematic\n")
TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
         "|---|---|---|---|---|---|---|---|\n"
         "| bandwidth at ratio 20 (model) | at least 3, at most 8 | 5.1365 | MHz | ss cscale=0.8 rscale=0.8 temp=0.0 "
         "| 5.1365 | 5.1365 | met on the schematic |\n"
         "| greatest bandwidth (model) | at most 8 | 9.0634 | MHz | ss cscale=0.8 rscale=0.8 temp=0.0 "
         "| 9.0634 | 9.0634 | missed on the schematic (stretch) |\n")


def write_spec(folder, values=VALUES, table=TABLE):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text(values)
    (folder / "table.md").write_text(table)
    return folder


def test_signoff_rows_give_signoff_verdicts(tmp_path):
    rows = crossings.signoff_rows(write_spec(tmp_path))
    assert rows["loop_bandwidth"] == {"value": 5.1365, "limit": "at least 3, at most 8", "state": "met",
                                      "stretch": False}
    assert rows["loop_bandwidth_high_all_ratios"]["stretch"]
    assert rows["loop_bandwidth_high_all_ratios"]["state"] == "missed"
    assert rows["loop_bandwidth_high_all_ratios"]["value"] == 9.0634


def test_signoff_rows_refuse_missing_short_or_disagreeing_files(tmp_path):
    with pytest.raises(crossings.TableError):
        crossings.signoff_rows(tmp_path / "none")
    short = TABLE.rsplit("| greatest", 1)[0]
    with pytest.raises(crossings.TableError):
        crossings.signoff_rows(write_spec(tmp_path / "short", table=short))
    swapped = VALUES.replace("5.13653", "9.06339", 1).replace(",9.06339,", ",5.13653,")
    with pytest.raises(crossings.TableError):
        crossings.signoff_rows(write_spec(tmp_path / "swapped", values=swapped))
    with pytest.raises(crossings.TableError):
        crossings.signoff_rows(write_spec(tmp_path / "garbled", values=VALUES.replace("5.13653", "five")))


def test_table_takes_signoff_rows_from_signoff(tmp_path):
    judged = crossings.signoff_rows(write_spec(tmp_path))
    rows = [Row("model", "model.bandwidth_mhz", signoff="loop_bandwidth"),
            Row("model", "model.bandwidth_max_mhz", signoff="loop_bandwidth_high_all_ratios"),
            Row("model", "model.phase_margin_deg", signoff="phase_margin")]
    results = {("model", "ss_cold_rc"): {"model.bandwidth_mhz": [1.0]}, ("model", "ff_hot_rc"): None}
    verdicts = {("model", "ss_cold_rc"): judged, ("model", "ff_hot_rc"): None}
    text, states = crossings.table(rows, results, ["ss_cold_rc", "ff_hot_rc"], verdicts)
    lines = text.splitlines()
    assert "5.136 met" in lines[1] and lines[1].endswith("failed")
    assert "at least 3, at most 8" in lines[1]
    assert "9.063 missed (stretch)" in lines[2]
    assert lines[3].split()[-2:] == ["failed", "failed"]
    assert states == ["met", "failed", "missed", "failed", "failed", "failed"]


def test_signoff_rows_take_the_worst_of_a_repeated_row_in_either_order(tmp_path):
    head = "row,where,value,unit,netlist\n"
    lines = ["temp_hold,ss temp=0.0,38.62,%,schematic\n", "temp_hold,ss temp=0.0,46.69,%,schematic\n"]
    table = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
             "| fine position | at least 10, at most 90 | 38.62 | % | ss temp=0.0 | 38.62 | 46.69 | met on the schematic |\n")
    for order, folder in ((lines, "forward"), (lines[::-1], "backward")):
        rows = crossings.signoff_rows(write_spec(tmp_path / folder, head + "".join(order), table))
        assert rows == {"temp_hold": {"value": 38.62, "limit": "at least 10, at most 90", "state": "met",
                                      "stretch": False}}
    with pytest.raises(crossings.TableError):
        crossings.signoff_rows(write_spec(tmp_path / "other", head + lines[1], table))


def test_signoff_rows_of_a_bench_without_rows_are_empty(tmp_path):
    table = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    assert crossings.signoff_rows(write_spec(tmp_path, "row,where,value,unit,netlist\n", table)) == {}
