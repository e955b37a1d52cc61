import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import injection as bench  # noqa: E402

RESULT = {"ratio": 20, "slow": 0.4}


class Scripted(bench.Bench):
    """locked() replaced by a table of held outcomes by share, nominal and copy."""

    def __init__(self, nominal, copy):
        self.outcomes = {"nominal": nominal, "copy": copy}
        self.calls = []

    def locked(self, result, error, tag, subckt="single", extra=(), step=bench.LOCK_STEP, copy=None):
        share = round(-error * result["ratio"] / result["slow"], 2)
        self.calls.append((share, tag, copy))
        outcome = {"held": share in self.outcomes["nominal"], "offset": -share}
        if copy:
            outcome["copy"] = {"held": share in self.outcomes["copy"], "offset": -share}
        return outcome


def shares(runs):
    return [round(-error * 20 / 0.4, 2) for error, _ in runs]


def test_both_held_at_the_first_share_take_one_deck():
    scripted = Scripted({0.95, 0.85}, {0.95, 0.85})
    (nominal, nominal_runs), (copy, copy_runs) = scripted.confirm_slow_with_copy(RESULT, "buffer_worst", [])
    assert [call[0] for call in scripted.calls] == [0.95]
    assert scripted.calls[0][1:] == ("locked_n20_slow_95", "buffer_worst")
    assert nominal == pytest.approx(0.95 * 0.4 / 20) and copy == pytest.approx(0.95 * 0.4 / 20)
    assert shares(nominal_runs) == [0.95] and shares(copy_runs) == [0.95]


@pytest.mark.parametrize("nominal_held, copy_held", [({0.95}, {0.85}), ({0.85}, {0.95})])
def test_each_side_keeps_the_runs_that_it_would_make_alone(nominal_held, copy_held):
    scripted = Scripted(nominal_held | {0.75}, copy_held | {0.75})
    (nominal, nominal_runs), (copy, copy_runs) = scripted.confirm_slow_with_copy(RESULT, "buffer_worst", [])
    assert [call[0] for call in scripted.calls] == [0.95, 0.85]
    assert nominal == pytest.approx(min(nominal_held) * 0.4 / 20)
    assert copy == pytest.approx(min(copy_held) * 0.4 / 20)
    assert shares(nominal_runs) == sorted(bench.INSIDE, reverse=True)[:len(shares(nominal_runs))]
    assert shares(nominal_runs)[-1] == min(nominal_held)
    assert shares(copy_runs)[-1] == min(copy_held)


def test_a_side_that_never_holds_gives_zero_after_every_share():
    scripted = Scripted({0.95}, set())
    (nominal, nominal_runs), (copy, copy_runs) = scripted.confirm_slow_with_copy(RESULT, "buffer_worst", [])
    assert [call[0] for call in scripted.calls] == list(bench.INSIDE)
    assert nominal == pytest.approx(0.95 * 0.4 / 20) and shares(nominal_runs) == [0.95]
    assert copy == 0.0 and shares(copy_runs) == list(bench.INSIDE)


def test_the_copy_loads_ring_b_with_nothing_and_clkcopy_like_clkout():
    lines = bench.copy_lines("buffer_worst")
    sources = [line.split() for line in lines if line.startswith("E")]
    assert sorted((words[1], words[3], words[5]) for words in sources) == [
        ("outncopy", "outnb_b", "1"), ("outpcopy", "outpb_b", "1")]
    assert "xbufcopy outpcopy outncopy clkcopy vdd 0 buffer_worst" in lines
    loads = [line for line in bench.pair_subckt("single", False, True) if line.split()[:2] in
             (["Cclkout", "clkout"], ["Cw_clkout", "clkout"])]
    copies = [line for line in lines if line.startswith("C")]
    assert [line.split()[2:] for line in copies] == [line.split()[2:] for line in loads]


def test_every_slow_side_with_a_worst_buffer_is_shared():
    assert bench.SHARED_SIDES == {(ratio, "slow") for ratio in bench.WORST_RATIOS}
    assert all(ratio in bench.RATIOS for ratio in bench.WORST_RATIOS)
