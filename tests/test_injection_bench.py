import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import injection as bench  # noqa: E402


def test_both_sides_run_locked_at_the_main_ratio():
    assert bench.confirmed_sides({"ratio": 20, "fast": 0.3, "slow": 0.5}) == ("fast", "slow")


@pytest.mark.parametrize("fast, slow, side", [(0.40, 0.48, "fast"), (0.48, 0.40, "slow")])
def test_stretch_ratio_runs_the_smaller_side(fast, slow, side):
    assert bench.confirmed_sides({"ratio": 14, "fast": fast, "slow": slow}) == (side,)


def test_free_pair_leaves_the_generator_out_and_pair_puts_it_last():
    free = bench.pair_subckt("free", True, False)
    pair = bench.pair_subckt("pair", True, True)
    instances = [line.split()[0] for line in pair if line[:1] in ("x", "N")]
    assert instances[-1] == "xpg"
    assert [line.split()[0] for line in free if line[:1] in ("x", "N")] == instances[:-1]


def test_missing_stretch_ratio_fails():
    with pytest.raises(KeyError):
        bench.confirmed_sides({"ratio": 14, "fast": 0.4})
