import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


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


def test_parameters_known_answer(program):
    result = load(program, CASES / "logic_params" / "tt.txt")
    assert result.returncode == 0
    values = dict(re.findall(r"(\w+)=(\S+)", result.stdout.split("PARAMS", 1)[1]))
    text = (CASES / "logic_params" / "tt.txt").read_text()
    expected = dict(line.split() for line in text.splitlines() if line and not line.startswith("#"))
    for name in ("vdd", "fref_hz", "fa_mid_10", "kv_31", "lock_range_00", "r_ohm", "pfine_pole_hz"):
        assert float(values[name]) == pytest.approx(float(expected[name]), rel=1e-5)


@pytest.mark.parametrize("name, message", [
    ("model_params_short.txt", "missing fa_hi_07"),
    ("model_params_garbled.txt", "not a name and a number"),
    ("model_params_unordered.txt", "band 12 is not ordered"),
    ("no_such_file.txt", "cannot open"),
])
def test_bad_parameters_stop_the_model(program, name, message):
    result = load(program, CASES / name)
    assert result.returncode != 0
    assert message in result.stdout
