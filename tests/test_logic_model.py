import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TT = CASES / "logic_params" / "tt.txt"


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    output = tmp_path_factory.mktemp("model") / "tb_params.vvp"
    sources = [ROOT / "model" / "talring_analog.sv", ROOT / "benches" / "logic" / "tb_params.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-s", "tb_params", "-o", str(output)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return output


def load(program, path):
    return subprocess.run(["vvp", "-n", str(program), f"+params={path}"], capture_output=True, text=True)


def edited(tmp_path, change):
    """The tt test file with one edit of its lines."""
    lines = change(TT.read_text().splitlines())
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def replaced(name, value):
    return lambda lines: [f"{name} {value}" if line.split()[:1] == [name] else line for line in lines]


def test_parameters_known_answer(program):
    result = load(program, TT)
    assert result.returncode == 0
    values = dict(re.findall(r"(\w+)=(\S+)", result.stdout.split("PARAMS", 1)[1].split("\n", 1)[0]))
    expected = dict(line.split() for line in TT.read_text().splitlines() if line and not line.startswith("#"))
    for name in ("vdd", "fref_hz", "fa_mid_10", "kv_31", "lock_range_00", "r_ohm", "pfine_pole_hz"):
        assert float(values[name]) == pytest.approx(float(expected[name]), rel=1e-5)


def test_skew_interpolated_in_ratio_and_held_beyond(program, tmp_path):
    path = edited(tmp_path, lambda lines: replaced("skew_n24", "18e-12")(
        replaced("skew_n20", "6e-12")(replaced("skew_n14", "-6e-12")(lines))))
    result = load(program, path)
    assert result.returncode == 0, result.stdout
    skew = {int(n): float(v) for n, v in re.findall(r"n(\d+)=(\S+)", result.stdout.split("SKEW", 1)[1].split("\n")[0])}
    assert skew[14] == pytest.approx(-6e-12) and skew[20] == pytest.approx(6e-12) and skew[24] == pytest.approx(18e-12)
    assert skew[17] == pytest.approx(0.0, abs=1e-18)
    assert skew[22] == pytest.approx(12e-12)
    assert skew[12] == pytest.approx(-6e-12) and skew[26] == pytest.approx(18e-12)


def test_gap_reading_sign_and_alias(program, tmp_path):
    # skew 6 ps at N = 20 and a 200 ps period: late just past the skew, and back to fast half a period on
    path = edited(tmp_path, replaced("skew_n20", "6e-12"))
    result = load(program, path)
    assert result.returncode == 0, result.stdout
    late = {float(lag): int(bit) for lag, bit in re.findall(r"LATE lag=(\S+) late=(\d)", result.stdout)}
    assert late == {7.0: 1, 5.0: 0, 105.0: 1, 107.0: 0, -93.0: 0, -95.0: 1, 207.0: 1, -193.0: 1}


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("fa_hi_07 ")], "missing fa_hi_07"),
    (lambda lines: [line for line in lines if not line.startswith("skew_n24 ")], "missing skew_n24"),
    (lambda lines: [line + " 1" if line.startswith("kv_03 ") else line for line in lines], "not a name and a number"),
    (lambda lines: lines + ["late_m100 1"], "unknown name late_m100"),
    (replaced("fa_lo_12", "9e9"), "band 12 is not ordered"),
    (replaced("skew_n14", "143e-12"), "skew_n14 is not within half of ring B's period at N = 14"),
    (replaced("skew_n24", "-84e-12"), "skew_n24 is not within half of ring B's period at N = 24"),
])
def test_bad_parameters_stop_the_model(program, tmp_path, change, message):
    result = load(program, edited(tmp_path, change))
    assert result.returncode != 0
    assert message in result.stdout


def test_missing_file_stops_the_model(program, tmp_path):
    result = load(program, tmp_path / "no_such_file.txt")
    assert result.returncode != 0
    assert "cannot open" in result.stdout
