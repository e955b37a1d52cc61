import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def faults():
    with open(ROOT / "signoff" / "talring.toml", "rb") as file:
        return [fault for fault in tomllib.load(file).get("fault", []) if "patch" in fault]


def header(text):
    """Lines of a patch before its first file header."""
    lines = []
    for line in text.splitlines():
        if line.startswith(("--- ", "diff ")):
            return lines
        lines.append(line)
    raise ValueError("the patch holds no diff")


def test_the_planted_faults_are_listed():
    assert sorted(fault["name"] for fault in faults()) == ["fault_circuit", "fault_circuit_model", "fault_layout", "fault_logic"]


@pytest.mark.parametrize("fault", faults(), ids=lambda fault: fault["name"])
def test_patch_says_deliberate_test_bug_first(fault):
    lines = header((ROOT / fault["patch"]).read_text())
    assert lines and lines[0].startswith("deliberate test bug: ")


@pytest.mark.parametrize("fault", faults(), ids=lambda fault: fault["name"])
def test_patch_applies_to_the_tree(fault):
    # forward only, so that a tree that already holds the fault fails too
    result = subprocess.run(["patch", "-p1", "--dry-run", "--forward", "--batch", "-d", str(ROOT),
                             "-i", str(ROOT / fault["patch"])], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_header_stops_at_the_first_file():
    text = "deliberate test bug: one\nsecond line\n\n--- a/x\n+++ b/x\n@@ -1 +1 @@\n-a\n+b\n"
    assert header(text) == ["deliberate test bug: one", "second line", ""]


def test_header_of_text_without_a_diff_fails():
    with pytest.raises(ValueError):
        header("deliberate test bug: no diff follows\n")
