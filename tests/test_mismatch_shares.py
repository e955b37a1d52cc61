import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mismatch_shares  # noqa: E402


def devices_with_mismatch(text):
    return {line.split()[0] for line in text.splitlines()
            if line.startswith("N") and "delvtrand={mismatch*" in line}


def test_every_device_keeps_its_mismatch_in_all():
    text = mismatch_shares.cells_for("all")
    every = {line.split()[0] for line in text.splitlines() if line.startswith("N")}
    assert devices_with_mismatch(text) == every


@pytest.mark.parametrize("group, pattern", [
    ("offset", r"Nof\d"),
    ("coarse", r"Nc"),
    ("fine", r"Nf\d"),
    ("trim", r"Nt"),
])
def test_one_source_group_keeps_its_mismatch(group, pattern):
    kept = devices_with_mismatch(mismatch_shares.cells_for(group))
    assert kept
    assert all(re.match(pattern, name) for name in kept)


def test_cells_are_told_apart_by_file_not_by_name():
    # ring_stage and bias both hold devices whose names start with N alone
    stages = devices_with_mismatch(mismatch_shares.cells_for("stages"))
    bias = devices_with_mismatch(mismatch_shares.cells_for("bias"))
    assert "Nmpp1" in stages and "Nri" not in stages
    assert "Nri" in bias and "Nmpp1" not in bias


def test_unknown_group_fails():
    with pytest.raises(KeyError):
        mismatch_shares.cells_for("latches")
