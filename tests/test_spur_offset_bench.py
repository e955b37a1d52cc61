import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spur_offset  # noqa: E402


@pytest.mark.parametrize("error, gap, read", [
    (0.0008, -0.0008, -0.0008 * 0.0008),
    (0.0010, -0.0004, 0.0006 - 0.0004e-3),
    (-0.0010, 0.0004, -0.0006 - 0.0004e-3),
])
def test_read_offset_adds_the_gap_to_the_free_run_offset(error, gap, read):
    assert spur_offset.read_offset(error, gap) == pytest.approx(read, abs=1e-12)


SHIFT = -0.0008
GAP = -0.00078


def fake_runs(monkeypatch, slope, floor=1e-3, null=0.0):
    """Locked runs whose spur is a V in ring B's offset between pulses, with a floor."""
    calls = []

    def locked_run(bench, result, error, tag, gap=0, run_in=2):
        calls.append((error, run_in))
        pulsed = (1 + error) * (1 + SHIFT) - 1
        amplitude = max(slope * abs(pulsed - null), floor)
        level = 20 * np.log10(amplitude)
        row = {"error": error, "spur": level, "levels": np.full(4, level), "shift": SHIFT, "count": 80}
        if gap:
            row["gap"] = GAP
        return row

    monkeypatch.setattr(spur_offset, "locked_run", locked_run)
    monkeypatch.setattr(spur_offset, "reach", lambda bench, band, trim: {31: 0.0128, -32: -0.0138})
    return calls


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        found = re.match(r"(\w+) = (\S+)", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


RESULT = {"band": 8, "frequency": 5.0e9}


def test_report_window_in_the_offset_that_a_gap_reads(monkeypatch, capsys):
    calls = fake_runs(monkeypatch, slope=20.0, floor=1e-4)
    spur_offset.report(None, RESULT, {}, SHIFT, 0.0075)
    figures = printed(capsys)
    assert [run_in for _, run_in in calls] == [spur_offset.MIDDLE_RUN_IN, spur_offset.RUN_IN, spur_offset.RUN_IN]
    optimum = (1 + GAP) / (1 + SHIFT) - 1
    half = 10 ** (-35 / 20) / 20.0
    assert figures["spur_optimum_read_pct"] == pytest.approx(optimum * 100, abs=1e-6)
    assert figures["spur_window_low_pct"] == pytest.approx((optimum - half) * 100, rel=1e-3)
    assert figures["spur_window_high_pct"] == pytest.approx((optimum + half) * 100, rel=1e-3)
    assert figures["trimb_reach_up_pct"] == pytest.approx(1.28)
    assert figures["trimb_reach_down_pct"] == pytest.approx(-1.38)


def test_report_runs_further_out_where_a_side_stays_under_the_limit(monkeypatch, capsys):
    calls = fake_runs(monkeypatch, slope=10.0, floor=1e-4)
    spur_offset.report(None, RESULT, {}, SHIFT, 0.0075)
    figures = printed(capsys)
    assert len(calls) == 5
    errors = [error for error, _ in calls]
    assert min(errors) == pytest.approx(-SHIFT - spur_offset.SPAN - spur_offset.FURTHER, abs=1e-4)
    assert max(errors) == pytest.approx(-SHIFT + spur_offset.SPAN + spur_offset.FURTHER, abs=1e-4)
    assert figures["spur_window_low_pct"] < figures["spur_optimum_read_pct"] < figures["spur_window_high_pct"]


def test_report_adds_a_middle_run_when_the_first_is_off(monkeypatch, capsys):
    calls = fake_runs(monkeypatch, slope=20.0, floor=1e-4)
    spur_offset.report(None, RESULT, {}, -0.0015, 0.0075)
    assert len(calls) == 4
    assert calls[0] == (pytest.approx(0.0015), spur_offset.MIDDLE_RUN_IN)
    assert (pytest.approx(-SHIFT, abs=1e-9), spur_offset.MIDDLE_RUN_IN) in calls[1:]


def test_report_without_a_window_fails(monkeypatch):
    fake_runs(monkeypatch, slope=20.0, floor=0.03)
    with pytest.raises(ValueError):
        spur_offset.report(None, RESULT, {}, SHIFT, 0.0075)
