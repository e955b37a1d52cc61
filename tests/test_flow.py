import json
import shutil
from pathlib import Path

import pytest

from talring.flow import FlowError, figures, folders

CASES = Path(__file__).parent / "cases" / "flow"


def work_tree(tmp_path, slow="timing_slow.rpt", fast="timing_fast.rpt"):
    logs, reports = folders(tmp_path)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "report.json", logs / "6_report.json")
    shutil.copy(CASES / "route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / slow, reports / "6_timing_slow.rpt")
    shutil.copy(CASES / fast, reports / "6_timing_fast.rpt")
    return logs, reports


def test_worst_of_the_flow_and_each_corner(tmp_path):
    work_tree(tmp_path)
    result = figures(tmp_path)
    assert result["setup_slack_ns"] == pytest.approx(1.331368)
    assert result["hold_slack_ns"] == pytest.approx(0.00716668)
    assert result["setup_slack_fast_ns"] == pytest.approx(1.667839)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.044451)
    assert result["violations"] == 2
    assert result["unconstrained_slow"] == 0
    assert result["unconstrained_fast"] == 2


def test_worst_follows_the_corner_in_both_orders(tmp_path):
    # the corners' reports swapped: the worst is the same, each corner's own figure moves
    work_tree(tmp_path, slow="timing_fast.rpt", fast="timing_slow.rpt")
    result = figures(tmp_path)
    assert result["setup_slack_ns"] == pytest.approx(1.331368)
    assert result["setup_slack_slow_ns"] == pytest.approx(1.667839)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.044451)


def test_negative_slack_is_kept_with_its_sign(tmp_path):
    logs, reports = work_tree(tmp_path)
    text = (reports / "6_timing_slow.rpt").read_text().replace("worst slack max 1331.368", "worst slack max -21.5")
    (reports / "6_timing_slow.rpt").write_text(text)
    assert figures(tmp_path)["setup_slack_ns"] == pytest.approx(-0.0215)


def test_missing_report_fails(tmp_path):
    logs, reports = work_tree(tmp_path)
    (reports / "6_timing_fast.rpt").unlink()
    with pytest.raises(FlowError, match="missing corner timing report"):
        figures(tmp_path)


def test_missing_section_fails(tmp_path):
    logs, reports = work_tree(tmp_path)
    text = (reports / "6_timing_slow.rpt").read_text()
    (reports / "6_timing_slow.rpt").write_text(text.split("section hold")[0])
    with pytest.raises(FlowError, match="no hold section"):
        figures(tmp_path)


def test_garbled_slack_fails(tmp_path):
    logs, reports = work_tree(tmp_path)
    text = (reports / "6_timing_slow.rpt").read_text().replace("44.451", "n/a")
    (reports / "6_timing_slow.rpt").write_text(text)
    with pytest.raises(FlowError, match="not a number"):
        figures(tmp_path)


def test_unparsed_unconstrained_line_fails(tmp_path):
    logs, reports = work_tree(tmp_path)
    text = (reports / "6_timing_fast.rpt").read_text().replace("Warning: There are 2", "Warning: some")
    (reports / "6_timing_fast.rpt").write_text(text)
    with pytest.raises(FlowError, match="unparsed"):
        figures(tmp_path)


def test_no_constrained_path_fails(tmp_path):
    logs, reports = work_tree(tmp_path)
    metrics = json.loads((logs / "6_report.json").read_text())
    metrics["finish__timing__hold__ws"] = 1e30
    (logs / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(FlowError, match="no constrained path"):
        figures(tmp_path)


def test_missing_metric_fails(tmp_path):
    logs, reports = work_tree(tmp_path)
    metrics = json.loads((logs / "5_2_route.json").read_text())
    del metrics["detailedroute__route__drc_errors"]
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    with pytest.raises(FlowError, match="no detailedroute__route__drc_errors"):
        figures(tmp_path)


def test_violation_count_and_report_must_agree(tmp_path):
    logs, reports = work_tree(tmp_path)
    text = (reports / "5_route_drc.rpt").read_text()
    (reports / "5_route_drc.rpt").write_text(text.split("  violation type: Metal")[0])
    with pytest.raises(FlowError, match="gives 2 violations"):
        figures(tmp_path)


def test_garbled_metrics_fail(tmp_path):
    logs, reports = work_tree(tmp_path)
    (logs / "6_report.json").write_text("{\"finish__timing__setup__ws\": 13")
    with pytest.raises(FlowError):
        figures(tmp_path)
