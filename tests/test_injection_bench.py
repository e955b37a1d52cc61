import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import injection as bench  # noqa: E402


def test_every_ratio_runs_both_sides_over_eight_periods():
    assert bench.SIDES == ("fast", "slow")
    assert bench.LOCK_PERIODS == 8
    assert len(bench.OFFSETS) * 2 == 24


def test_free_pair_leaves_the_generator_out_and_pair_puts_it_last():
    free = bench.pair_subckt("free", True, False)
    pair = bench.pair_subckt("pair", True, True)
    instances = [line.split()[0] for line in pair if line[:1] in ("x", "N")]
    assert instances[-1] == "xpg"
    assert [line.split()[0] for line in free if line[:1] in ("x", "N")] == instances[:-1]
