import sys
from pathlib import Path

import numpy as np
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


def test_reference_on_the_grid_repeats_exactly():
    period = bench.on_grid(20 / 5.0633e9 * 1.02)
    first = bench.on_grid(0.61234567e-9)
    edges = first + period * np.arange(9)
    corners = [float(word.split("e-13")[0]) for word in bench.pwl([(edge, 0.0) for edge in edges])[4:-1].split()[::2]]
    assert np.ptp(np.diff(corners)) == 0
    assert abs(period - 20 / 5.0633e9 * 1.02) <= 0.05e-12
