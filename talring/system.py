import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sv"
MODEL_BENCHES = ROOT / "benches" / "logic"
LIMIT_US = 400.0
TRACK_US = 16.0


class ModelError(RuntimeError):
    pass


@dataclass
class ColdStart:
    band: int
    trim: int
    trim_b: int
    inj_us: float


def sources(testbench):
    model = [ROOT / "model" / "talring_analog.sv"]
    if testbench == "cold_start_tb":
        model = [ROOT / "model" / "talring_system.sv", *model, *sorted((ROOT / "logic").glob("*.sv"))]
    folder = MODEL_BENCHES if (MODEL_BENCHES / f"{testbench}.sv").is_file() else BENCHES
    files = [folder / f"{testbench}.sv", *model]
    missing = [str(path.relative_to(ROOT)) for path in files if not path.is_file()]
    if missing or len(files) < 2:
        raise ModelError(f"the real-number model is incomplete in this tree: {', '.join(missing)} missing")
    return files


def simulate(testbench, folder, arguments):
    """Compile a model testbench with Icarus in its own folder, run it, and return its printed lines."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{testbench}.vvp"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources(testbench))],
                                  cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed or not on PATH") from None
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed on {testbench}; see {folder / 'compile.log'}")
    try:
        result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("vvp is not installed or not on PATH") from None
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    if result.returncode != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
        raise ModelError(f"the model run {testbench} failed; see {folder / 'run.log'}")
    return text.splitlines()


def printed(lines, label):
    """The 'name = number' lines of a model run, each name once, or a list for repeated names."""
    values = {}
    for line in lines:
        if " = " not in line:
            continue
        name, text = (part.strip() for part in line.split(" = ", 1))
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{label}: garbled line {line!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{label}: {name} is not finite")
        values.setdefault(name, []).append(value)
    return values


def one(values, name, label):
    if len(values.get(name, [])) != 1:
        raise ModelError(f"{label}: expected one value of {name}, found {len(values.get(name, []))}")
    return values[name][0]


def cold_start(params_path, ratio, temp_c, folder):
    """Reset, write the ratio and run until INJ, then on while the ring B trim tracks."""
    label = f"model cold start at N = {ratio}"
    lines = simulate("cold_start_tb", folder, [f"+params={params_path}", f"+ratio={ratio}", f"+temp={temp_c:g}",
                                                f"+limit_us={LIMIT_US:g}", f"+track_us={TRACK_US:g}"])
    values = printed(lines, label)
    inj_us = one(values, "inj_us", label)
    if inj_us < 0:
        raise ModelError(f"{label}: INJ not reached within {LIMIT_US:g} us")
    if one(values, "ratio", label) != ratio:
        raise ModelError(f"{label}: the controller runs at ratio {one(values, 'ratio', label):g}")
    failures = one(values, "assertion_failures", label)
    if failures:
        raise ModelError(f"{label}: {failures:g} assertions of the model failed")
    status = int(one(values, "status_end", label))
    if not status & 0b00100 or status & 0b11000:
        raise ModelError(f"{label}: status {status:05b} after tracking, INJ lost or a fault raised")
    return ColdStart(band=int(one(values, "band", label)), trim=int(one(values, "trim", label)),
                     trim_b=int(round(one(values, "trim_b", label))), inj_us=inj_us)


def lock_range(params_path, params, band, ratio, folder):
    """Ring B's lock edges (fast, slow) in the model at a band and ratio, as fractions of N fref."""
    label = f"model lock range in band {band} at N = {ratio}"
    lines = simulate("tb_lock_range", folder, [f"+params={params_path}", f"+band={band}", f"+ratio={ratio}",
                                                f"+vctrl0={params['vdd'] / 2:.6f}"])
    values = printed(lines, label)
    if one(values, "assertion_failures", label):
        raise ModelError(f"{label}: an assertion of the model failed")
    edges = one(values, "lock_fast", label), one(values, "lock_slow", label)
    if min(edges) <= 0:
        raise ModelError(f"{label}: ring B holds no lock on one side ({edges[0]:.6g}, {edges[1]:.6g})")
    return edges


def model_lock(params, band, ratio):
    """vctrl at which the model's ring A runs at ratio times the reference in a band."""
    kv = params[f"kv_{band:02d}"]
    lock = params["vdd"] / 2 + (ratio * params["fref_hz"] - params[f"fa_mid_{band:02d}"]) / kv
    low = params["vdd"] / 2 - (params[f"fa_mid_{band:02d}"] - params[f"fa_lo_{band:02d}"]) / kv
    high = params["vdd"] / 2 + (params[f"fa_hi_{band:02d}"] - params[f"fa_mid_{band:02d}"]) / kv
    if not low < lock < high:
        raise ModelError(f"band {band} cannot reach {ratio} times the reference in the model")
    return lock


def step_response(params_path, params, setting, step, cycles, temp_c, folder):
    """Detector errors (ring A's divided edge less the reference) of the model after a reference step."""
    label = "model step response"
    lock = model_lock(params, setting.band, setting.ratio)
    lines = simulate("step_tb", folder, [f"+params={params_path}", f"+band={setting.band}", f"+trim={setting.trim}",
                                          f"+trim_b={setting.trim_b & 0x3F}", f"+ratio={setting.ratio}",
                                          f"+lock={lock:.6f}", f"+step_ps={step * 1e12:.4f}", f"+cycles={cycles}",
                                          f"+temp={temp_c:g}"])
    values = printed(lines, label)
    if one(values, "assertion_failures", label):
        raise ModelError(f"{label}: an assertion of the model failed")
    ref = np.array(values.get("ref_edge", [])) * 1e-12
    ring = np.array(values.get("ring_edge", [])) * 1e-12
    if ref.size != cycles or ring.size < cycles - 1:
        raise ModelError(f"{label}: {ref.size} reference and {ring.size} divider edges for {cycles} cycles")
    return ref, ring
