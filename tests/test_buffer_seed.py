import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import injection as bench  # noqa: E402

CELL = """* cells
.subckt other a b
Nx a b 0 0 nmos_lvt nfin=2 delvtrand={mismatch*0.020/sqrt(2*1)*agauss(0,1,1)}
.ends
.subckt buffer inp inn out vdd vss
Nwide out inp vss vss nmos_lvt nfin=16 m=4 delvtrand={mismatch*0.020/sqrt(16*4)*agauss(0,1,1)}
Nnarrow out inn vdd vdd pmos_lvt nfin=1 delvtrand={mismatch*0.020/sqrt(1*1)*agauss(0,1,1)}
Cw out vss 1f
.ends
"""


def offsets(lines):
    return [float(line.split("delvtrand=")[1]) for line in lines if line.startswith("N")]


def test_cell_lines_take_one_whole_subcircuit(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELL)
    lines = bench.cell_lines(path, "buffer")
    assert lines[0].startswith(".subckt buffer") and lines[-1] == ".ends"
    assert len(lines) == 5


def test_cell_lines_follow_an_include(tmp_path):
    (tmp_path / "inner.sp").write_text(CELL)
    (tmp_path / "cells.spice").write_text(".include inner.sp\n")
    assert len(bench.cell_lines(tmp_path / "cells.spice", "buffer")) == 5


@pytest.mark.parametrize("text", ["", CELL + CELL, CELL.replace(".ends\n", "", 2)[:-1]])
def test_cell_lines_fail_on_a_missing_doubled_or_open_cell(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.cell_lines(path, "buffer")


def test_seeded_cell_draws_fixed_offsets_of_the_right_size():
    lines = CELL.splitlines()[4:9]
    first = bench.seeded_cell(lines, "buffer_seed3", 3)
    assert first[0] == ".subckt buffer_seed3 inp inn out vdd vss"
    assert first[-1] == ".ends buffer_seed3"
    assert "agauss" not in "\n".join(first)
    assert offsets(first) == offsets(bench.seeded_cell(lines, "copy", 3))
    assert offsets(first) != offsets(bench.seeded_cell(lines, "copy", 4))

    # 64 fins against one: the offsets differ eightfold in their spread
    draws = np.array([offsets(bench.seeded_cell(lines, "copy", seed)) for seed in range(1, 401)])
    wide, narrow = draws.std(axis=0)
    assert wide == pytest.approx(0.020 / 8, rel=0.15)
    assert narrow == pytest.approx(0.020, rel=0.15)


def test_seeded_cell_fails_on_a_device_without_its_size():
    with pytest.raises(bench.BenchError):
        bench.seeded_cell([".subckt buffer a", "Nbad a a 0 0 nmos_lvt delvtrand={x}", ".ends"], "copy", 1)
