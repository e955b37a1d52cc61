import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

# loaded by path, because benches/blocks holds an injection module of its own beside benches/injection.py
_spec = importlib.util.spec_from_file_location("track_arbiter_bench", ROOT / "benches" / "blocks" / "track_arbiter.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

PS = 1e-12


def test_race_reads_the_low_time_across_the_pulse_and_the_lead():
    outp_fall = np.array([800, 1000, 1200]) * PS
    outp_rise = np.array([900, 1095, 1295]) * PS
    cp_rise = np.array([899, 1097, 1296]) * PS
    low, advance = bench.race(outp_rise, outp_fall, cp_rise, 1050 * PS)
    assert low == pytest.approx(95 * PS)
    assert advance == pytest.approx(2 * PS)


def test_race_gives_a_negative_lead_when_the_replica_rises_first():
    low, advance = bench.race(np.array([1092]) * PS, np.array([1000]) * PS, np.array([1089]) * PS, 1050 * PS)
    assert low == pytest.approx(92 * PS)
    assert advance == pytest.approx(-3 * PS)


def test_race_takes_the_last_fall_before_the_rise_and_the_first_rise_after_the_end():
    outp_fall = np.array([600, 800, 1010]) * PS
    outp_rise = np.array([700, 1040, 1100]) * PS
    low, advance = bench.race(outp_rise, outp_fall, np.array([1105]) * PS, 1050 * PS)
    assert low == pytest.approx(90 * PS)
    assert advance == pytest.approx(5 * PS)


def test_race_fails_without_its_edges():
    with pytest.raises(ValueError):
        bench.race(np.array([900]) * PS, np.array([800]) * PS, np.array([905]) * PS, 1050 * PS)
    with pytest.raises(ValueError):
        bench.race(np.array([1100]) * PS, np.array([1150]) * PS, np.array([1105]) * PS, 1050 * PS)
    with pytest.raises(ValueError):
        bench.race(np.array([1100]) * PS, np.array([1000]) * PS, np.array([]), 1050 * PS)


def test_free_skew_averages_the_last_rises():
    outp_rise = np.arange(5) * 200 * PS
    cp_rise = outp_rise + np.array([9, 9, 1, 2, 3]) * PS
    assert bench.free_skew(outp_rise, cp_rise, 3) == pytest.approx(2 * PS)
    assert bench.free_skew(outp_rise, outp_rise - 4 * PS, 3) == pytest.approx(-4 * PS)
    with pytest.raises(ValueError):
        bench.free_skew(outp_rise[:2], cp_rise, 3)


def test_the_arbiter_instance_matches_the_cell_ports():
    lines = bench.arbiter_subckt()
    cell = (ROOT / "analog" / "track_arbiter.sp").read_text().splitlines()
    ports = next(line for line in cell if line.startswith(".subckt")).split()[2:]
    instance = next(line for line in lines if line.startswith("xarb ")).split()
    assert instance[-1] == "track_arbiter"
    assert len(instance) - 2 == len(ports)
    assert lines[0].split()[-1] == "late_arb"
    assert lines[-1].startswith(".ends")
