import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def ring(monkeypatch, tmp_path):
    spec = importlib.util.spec_from_file_location("ring_bench_flow", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    band = np.arange(32)[:, None]
    fine = np.arange(3)[None, :]
    table = {"f_ghz": 2.5 + 0.17 * band + 0.3 * fine,
             "vring_v": 0.3 + 0.005 * band + 0.01 * fine,
             "iring_ua": 100.0 + 10 * band + 15 * fine}
    calls = []

    def sweep(name, fines, *arguments):
        calls.append(f"sweep {name} {len(fines)}")
        return {column: grid[:, list(fines)] for column, grid in table.items()}

    def gain(*arguments):
        calls.append("gain")
        return 2.0

    def temperature_hold(*arguments):
        calls.append("temperature")
        return [40.0, 55.0], {"band_cold": 14, "band_hot": 14}

    monkeypatch.setattr(module, "sweep", sweep)
    monkeypatch.setattr(module, "gain", gain)
    monkeypatch.setattr(module, "temperature_hold", temperature_hold)
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("TALRING_WORKERS", "1")
    return module, calls


def printed(text):
    return [line.split(" = ")[0] for line in text.splitlines() if " = " in line]


def test_corner_run_makes_the_gain_and_temperature_runs(ring, monkeypatch, capsys):
    module, calls = ring
    monkeypatch.setenv("SIGNOFF_WIRESCALE", "1.0")
    module.main()
    names = printed(capsys.readouterr().out)
    assert sorted(calls) == ["gain", "sweep A 3", "sweep B 1", "sweep B 1", "temperature"]
    assert names.count("temp_hold_pct") == 2
    assert {"overlap_pct", "kv_ghz_per_v", "band_cold", "band0_mid_ghz", "vring_5g_v", "cpu_s"} <= set(names)


def test_doubled_wires_run_makes_the_sweeps_alone(ring, monkeypatch, capsys):
    module, calls = ring
    monkeypatch.setenv("SIGNOFF_WIRESCALE", "2.0")
    module.main()
    out = capsys.readouterr().out
    names = printed(out)
    assert sorted(calls) == ["sweep A 1", "sweep A 1", "sweep B 1", "sweep B 1"]
    assert "temp_hold_pct" not in names and "kv_ghz_per_v" not in names
    assert "band0_mid_ghz" not in names and "vring_5g_v" not in names
    assert "overlap_pct = 71.67" in out


def test_run_without_the_wire_scale_fails(ring, monkeypatch):
    module, calls = ring
    monkeypatch.delenv("SIGNOFF_WIRESCALE", raising=False)
    with pytest.raises(module.SimulationError):
        module.main()
    assert calls == []
