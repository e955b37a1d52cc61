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
    checks, lock_time, trims = logic.parse_case((CASES / "logic_case_log.txt").read_text(), "cold")
    assert [passed for passed, _, _ in checks] == [True, False, True]
    assert checks[1][1] == "gain_counts"
    assert "12 against 66.7" in checks[1][2]
    assert lock_time == pytest.approx(17.44)
    assert trims == [(pytest.approx(2.048), "LOCKED", True, 2)]


def test_case_log_trim_times_in_order_and_sign():
    text = (CASES / "logic_case_log.txt").read_text().replace(
        "TRIM_TIME cold 2.048 LOCKED status=00111 trim_b=2\n",
        "TRIM_TIME cold 0.360 LOCKED status=00011 trim_b=-20\nTRIM_TIME cold 5.580 NOREF status=10000 trim_b=-16\n")
    _, _, trims = logic.parse_case(text, "cold")
    assert [(state, inj, code) for _, state, inj, code in trims] == [("LOCKED", False, -20), ("NOREF", False, -16)]
    assert trims[1][0] == pytest.approx(5.58)


def test_case_log_garbled_trim_time_fails():
    text = (CASES / "logic_case_log.txt").read_text().replace("trim_b=2", "trim_b=two")
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.parse_case(text, "cold")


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
            "temp_up", "temp_down", "search", "search_slip", "search_refstop", "search_inj_clear", "search_ratio",
            "flop_stuck_late"} <= kinds
    searches = {(case[2], case[3]) for case in logic.cases() if case[1] == "search"}
    assert searches == {(corner, ratio) for corner in ("tt", "ss", "ff") for ratio in (14, 20, 24)}
    # one ring B inside the lock range but past trim_b's reach, one past both
    beyond = sorted(case[4] for case in logic.cases() if case[1] == "ring_b_off")
    assert beyond[0] < -2.5 and 1.6 < beyond[1] < 2.2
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
