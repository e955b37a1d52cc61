import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TRIM = ROOT / "logic" / "talring_trim.sv"
SOURCES = [ROOT / "logic" / "talring_sync.sv", ROOT / "benches" / "logic" / "tb_trim.sv"]
SUMMARY = re.compile(r"^TRIM_TB searches=(\d+) readings=(\d+) wrong_sample=(\d+) wrong_gap=(\d+) wrong_step=(\d+)$", re.M)


def run(tmp_path, source):
    trim = tmp_path / "talring_trim.sv"
    trim.write_text(source)
    image = tmp_path / "tb_trim.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "tb_trim", "-o", str(image), str(trim)] +
                              [str(path) for path in SOURCES], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    match = SUMMARY.search(result.stdout)
    assert match, result.stdout[-2000:]
    return dict(zip(("searches", "readings", "wrong_sample", "wrong_gap", "wrong_step"), map(int, match.groups())))


def test_each_reading_is_the_sample_that_ends_its_gap(tmp_path):
    counts = run(tmp_path, TRIM.read_text())
    assert counts["searches"] == 12 and counts["readings"] > 100
    assert counts["wrong_sample"] == 0 and counts["wrong_gap"] == 0 and counts["wrong_step"] == 0


@pytest.mark.parametrize("old, new, caught", [
    ("elapsed == gap + 6'd2", "elapsed == gap + 6'd1", "wrong_sample"),
    ("elapsed == gap + 6'd2", "elapsed == gap + 6'd3", "wrong_sample"),
    ("skip    <= elapsed + 6'd2 < gap;", "skip    <= elapsed + 6'd1 < gap;", "wrong_gap"),
    ("LAST_STAGE  = 3'd4", "LAST_STAGE  = 3'd3", "wrong_step"),
    ("reading ? 8'($signed(code)) + 8'sd1", "reading ? 8'($signed(code)) + 8'sd0", "wrong_step"),
    ("flip_code + 8'(target)", "flip_code + 8'({4'b0000, target})", "wrong_step"),
])
def test_a_search_off_by_one_is_caught(tmp_path, old, new, caught):
    source = TRIM.read_text()
    assert old in source
    counts = run(tmp_path, source.replace(old, new))
    assert counts[caught] > 0
