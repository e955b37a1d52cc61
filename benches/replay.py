import argparse
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

STEP = re.compile(r"^STEP t_us=(-?[0-9.]+) state=(\S+) band=(\d+) trim=(\d+) trim_b=(-?\d+) "
                  r"preset=([01]{2}) status=([01]{5}) vctrl=(-?[0-9.]+)$")
PRESETS = {"00": "released", "01": "0.40 vdd", "10": "0.50 vdd", "11": "0.60 vdd"}


def parse_steps(text):
    """Rows of the trace, one per change of state, codes, preset or status."""
    rows = []
    for line in text.splitlines():
        if line.startswith("STEP "):
            match = STEP.match(line)
            if not match:
                raise logic_bench.BenchError(f"unparsed trace line: {line}")
            rows.append({
                "t_us": float(match.group(1)), "state": match.group(2), "band": int(match.group(3)),
                "trim": int(match.group(4)), "trim_b": int(match.group(5)),
                "preset": match.group(6), "status": match.group(7), "vctrl": float(match.group(8)),
            })
    if not rows:
        raise logic_bench.BenchError("the trace holds no step")
    return rows


def shown_rows(rows):
    """The last row of each instant, and once LOCKED only the rows where more than trim_b moves."""
    kept = []
    for row in rows:
        if kept and kept[-1]["t_us"] == row["t_us"]:
            kept[-1] = row
            continue
        if kept and kept[-1]["state"] == "LOCKED" and row["state"] == "LOCKED" and all(
                kept[-1][key] == row[key] for key in ("band", "trim", "preset", "status")):
            continue
        kept.append(row)
    return kept


def main():
    parser = argparse.ArgumentParser(description="replay cold start and calibration in the model")
    parser.add_argument("--params", default=str(ROOT / "model" / "params"))
    parser.add_argument("--ratio", type=int, default=20)
    parser.add_argument("--corners", default="tt,ss,ff")
    arguments = parser.parse_args()

    work = ROOT / "build" / "replay"
    work.mkdir(parents=True, exist_ok=True)
    params = Path(arguments.params).resolve()
    worst = 0.0
    try:
        sources = sorted((ROOT / "logic").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
        logic_bench.compile_bench(work, sources + [logic_bench.TESTBENCH], "tb_logic", work / "tb_logic.vvp")
        for corner in arguments.corners.split(","):
            path = params / f"{corner}.txt"
            if not path.is_file():
                raise logic_bench.BenchError(f"missing parameter file {path}")
            result = subprocess.run(["vvp", "-n", str(work / "tb_logic.vvp"), f"+params={path}", "+case=cold",
                                     f"+ratio={arguments.ratio}", "+trace"],
                                    cwd=work, capture_output=True, text=True)
            (work / f"replay_{corner}.log").write_text(result.stdout + result.stderr)
            if result.returncode != 0:
                raise logic_bench.BenchError(f"{corner}: vvp exited with {result.returncode}")
            checks, lock_time, _ = logic_bench.parse_case(result.stdout, corner)
            rows = parse_steps(result.stdout)

            print(f"corner {corner}, N = {arguments.ratio}, {path}")
            print(f"{'t (us)':>9}  {'state':<10} {'band':>4} {'trim':>4} {'trim_b':>6}  {'preset':<9} "
                  f"{'status':<6} {'vctrl (V)':>9}")
            for row in shown_rows(rows):
                print(f"{row['t_us']:9.3f}  {row['state']:<10} {row['band']:4d} {row['trim']:4d} "
                      f"{row['trim_b']:6d}  {PRESETS[row['preset']]:<9} {row['status']:<6} {row['vctrl']:9.4f}")
            failed = [f"{name}: {detail}" for passed, name, detail in checks if not passed]
            if lock_time is None:
                print("no injection lock")
            else:
                print(f"lock time (cold start to INJ): {lock_time:.2f} us")
                worst = max(worst, lock_time)
            print(f"checks: {len(checks)}, failed: {len(failed)}")
            for line in failed:
                print(f"  FAILED {line}")
            print()
    except logic_bench.BenchError as error:
        print(f"replay: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"longest lock time: {worst:.2f} us")


if __name__ == "__main__":
    main()
