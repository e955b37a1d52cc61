import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench", ROOT / "benches" / "logic.py")
replay = load("replay", ROOT / "benches" / "replay.py")


def test_case_log_known_answer():
    checks, lock_time = logic.parse_case((CASES / "logic_case_log.txt").read_text(), "cold")
    assert [passed for passed, _, _ in checks] == [True, False, True]
    assert checks[1][1] == "gain_counts"
    assert "12 against 66.7" in checks[1][2]
    assert lock_time == pytest.approx(17.44)


def test_case_log_cut_short_fails():
    with pytest.raises(logic.BenchError, match="ended before"):
        logic.parse_case((CASES / "logic_case_log_cut.txt").read_text(), "cold")


def test_case_log_miscounted_fails():
    with pytest.raises(logic.BenchError, match="counted"):
        logic.parse_case((CASES / "logic_case_log_miscount.txt").read_text(), "cold")


def test_case_log_empty_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_case("CASE END cold checks=0 failures=0 t_us=1.0\n", "cold")
    with pytest.raises(logic.BenchError):
        logic.parse_case("", "cold")


def test_reset_log_known_answer():
    assert logic.parse_reset((CASES / "logic_reset_log.txt").read_text()) == 2


def test_reset_log_cut_short_fails():
    with pytest.raises(logic.BenchError, match="ended before"):
        logic.parse_reset((CASES / "logic_reset_log_cut.txt").read_text())


def test_reset_log_underreported_fails():
    text = (CASES / "logic_reset_log.txt").read_text().replace("unknowns=2", "unknowns=0")
    with pytest.raises(logic.BenchError, match="reported"):
        logic.parse_reset(text)


def test_case_list_covers_the_review():
    names = [case[0] for case in logic.cases()]
    kinds = {case[1] for case in logic.cases()}
    for corner in ("tt", "ss", "ff"):
        for ratio in (14, 20, 24):
            assert f"cold_{corner}_n{ratio}" in names
    assert {"ratio_write", "drift", "band0", "fine_retry", "refstop", "inj_toggle", "ring_b_off", "calfail",
            "temp_up", "temp_down", "flop_ff", "flop_late"} <= kinds
    assert {case[2] for case in logic.cases() if case[1].startswith("flop")} == {"ff"}
    sweeps = [case for case in logic.cases() if case[0].startswith("band_sweep")]
    assert any(case[4] > 0 for case in sweeps) and any(case[4] < 0 for case in sweeps)
    assert len(names) == len(set(names))


def test_replay_trace_known_answer():
    rows = replay.parse_steps((CASES / "replay_trace.txt").read_text())
    assert [row["state"] for row in rows] == ["COARSE", "GAIN_LOW", "LOCKED"]
    assert rows[2]["trim_b"] == 7 and rows[1]["preset"] == "01" and rows[0]["band"] == 15
    assert rows[2]["t_us"] == pytest.approx(17.457)


def test_replay_trace_garbled_fails():
    with pytest.raises(replay.logic_bench.BenchError, match="unparsed"):
        replay.parse_steps((CASES / "replay_trace_garbled.txt").read_text())
    with pytest.raises(replay.logic_bench.BenchError, match="no step"):
        replay.parse_steps("CASE START cold\n")


def test_replay_rows_drop_repeats_and_locked_dither():
    rows = replay.parse_steps((CASES / "replay_trace.txt").read_text())
    same_instant = dict(rows[1], status="00000")
    dither = dict(rows[2], t_us=17.7, trim_b=6)
    shown = replay.shown_rows([rows[0], same_instant, rows[1], rows[2], dither])
    assert [row["state"] for row in shown] == ["COARSE", "GAIN_LOW", "LOCKED"]
    assert shown[1]["status"] == "00001"
