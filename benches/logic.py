import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "logic" / "tb_logic.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "tb_reset.sv"
CORNERS = ("tt", "ss", "ff")

CHECK = re.compile(r"^CHECK (PASS|FAIL) (\S+) (\S+): (.*)$")
END = re.compile(r"^CASE END (\S+) checks=(\d+) failures=(\d+) t_us=([0-9.]+)$")
LOCK_TIME = re.compile(r"^LOCK_TIME (\S+) ([0-9.]+)$")
TRIM_TIME = re.compile(r"^TRIM_TIME (\S+) ([0-9.]+) (\S+) status=([01]{5}) trim_b=(-?\d+)$")
RESET_END = re.compile(r"^RESET END unknowns=(\d+)$")
RESET_LINE = re.compile(r"^RESET (\S+) unknown_bits=(\d+) ")


class BenchError(Exception):
    pass


def cases():
    """Each case: name, testbench case, corner, ratio, offset in %."""
    listed = []
    for corner in CORNERS:
        for ratio in (14, 20, 24):
            listed.append((f"cold_{corner}_n{ratio}", "cold", corner, ratio, 0.0))
    listed.append(("ratio_write_20_21", "ratio_write", "tt", 20, 0.0))
    listed.append(("drift_past_fine_range", "drift", "tt", 20, 0.0))
    # one band at ss is about 2.3 %; band 16 is above 5 GHz at +10 % and below at -10 %
    for step in range(9):
        listed.append((f"band_sweep_down_ss_{step}", "cold", "ss", 20, 10.0 + 0.3 * step))
    for step in range(9):
        listed.append((f"band_sweep_up_ss_{step}", "cold", "ss", 20, -10.0 + 0.3 * step))
    listed.append(("fine_retry_below", "fine_retry", "tt", 20, 0.0))
    listed.append(("band0_3g54_ff_n14", "band0", "ff", 14, 0.0))
    listed.append(("band0_3g54_tt_n14", "band0", "tt", 14, 0.0))
    listed.append(("reference_stop", "refstop", "tt", 20, 0.0))
    listed.append(("injection_toggle_n24", "inj_toggle", "tt", 24, 0.0))
    # ring B 0.85 % fast and slow, the flop's skew 5 ps either side of its fit
    for corner in CORNERS:
        for ratio in (14, 20, 24):
            listed.append((f"search_{corner}_n{ratio}", "search", corner, ratio, 0.0))
    listed.append(("search_slip_tt_n20", "search_slip", "tt", 20, 0.0))
    listed.append(("search_refstop_tt_n20", "search_refstop", "tt", 20, 0.0))
    listed.append(("search_inj_clear_tt_n24", "search_inj_clear", "tt", 24, 0.0))
    listed.append(("search_ratio_write_tt_n20", "search_ratio", "tt", 20, 0.0))
    # for these the offset is ring B's alone
    listed.append(("ring_b_beyond_trim_tt_n20", "ring_b_off", "tt", 20, 1.9))
    listed.append(("ring_b_beyond_lock_tt_n24", "ring_b_off", "tt", 24, -(50.0 / 24) - 1.8))
    listed.append(("track_flop_stuck_late_tt_n20", "flop_stuck_late", "tt", 20, 0.0))
    listed.append(("calfail_slow_ss_n24", "calfail", "ss", 24, -20.0))
    # band 0 at no fine current is 2.64 GHz at ff, so only +40 % puts 3.5 GHz below every band
    listed.append(("calfail_fast_ff_n14", "calfail", "ff", 14, 40.0))
    for corner in CORNERS:
        listed.append((f"temperature_up_{corner}", "temp_up", corner, 20, 0.0))
        listed.append((f"temperature_down_{corner}", "temp_down", corner, 20, 0.0))
    return listed


def parse_case(text, name):
    """Checks, lock time and TRIM's durations of one testbench run; a run that did not finish raises.

    Each TRIM is (us, the state it left to, whether INJ was up, trim_b)."""
    checks = []
    end = None
    lock_time = None
    trims = []
    for line in text.splitlines():
        if line.startswith("TRIM_TIME"):
            match = TRIM_TIME.match(line)
            if not match:
                raise BenchError(f"{name}: garbled line {line!r}")
            trims.append((float(match.group(2)), match.group(3), match.group(4)[2] == "1", int(match.group(5))))
            continue
        match = CHECK.match(line)
        if match:
            checks.append((match.group(1) == "PASS", match.group(3), match.group(4)))
            continue
        match = LOCK_TIME.match(line)
        if match:
            lock_time = float(match.group(2))
            continue
        match = END.match(line)
        if match:
            end = (int(match.group(2)), int(match.group(3)))
    if end is None:
        raise BenchError(f"{name}: the testbench ended before its last line")
    if end[0] != len(checks) or end[1] != sum(1 for passed, _, _ in checks if not passed):
        raise BenchError(f"{name}: the testbench counted {end[0]} checks and {end[1]} failures, "
                         f"the log holds {len(checks)} and "
                         f"{sum(1 for passed, _, _ in checks if not passed)}")
    if end[0] == 0:
        raise BenchError(f"{name}: no check ran")
    return checks, lock_time, trims


def parse_reset(text):
    """Unknown output bits of the reset test; a run that did not finish raises."""
    total = 0
    samples = 0
    for line in text.splitlines():
        match = RESET_LINE.match(line)
        if match:
            samples += 1
            total += int(match.group(2))
            continue
        match = RESET_END.match(line)
        if match:
            if samples == 0:
                raise BenchError("reset test: no sample before its end")
            reported = int(match.group(1))
            if reported < total:
                raise BenchError(f"reset test: {reported} unknowns reported, the samples hold {total}")
            return reported
    raise BenchError("reset test: the testbench ended before its last line")


def compile_bench(work, sources, top, output):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)] + [str(path) for path in sources]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise BenchError(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")


def run(command, work):
    wall = time.time()
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    return result, time.time() - wall


def main():
    parser = argparse.ArgumentParser(description="self-checking lock controller bench around the model")
    parser.add_argument("--params", default=str(ROOT / "model" / "params"),
                        help="folder of tt.txt, ss.txt and ff.txt")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", help="run only the cases whose name contains this")
    arguments = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    params = Path(arguments.params).resolve()

    try:
        for corner in CORNERS:
            if not (params / f"{corner}.txt").is_file():
                raise BenchError(f"missing parameter file {params / (corner + '.txt')}")
        logic = sorted((ROOT / "logic").glob("*.sv"))
        model = sorted((ROOT / "model").glob("*.sv"))
        if not logic or not model:
            raise BenchError("no SystemVerilog under logic/ or model/")
        compile_bench(work, logic + model + [TESTBENCH], "tb_logic", work / "tb_logic.vvp")
        compile_bench(work, logic + [RESET_BENCH], "tb_reset", work / "tb_reset.vvp")

        result, _ = run(["vvp", "-n", str(work / "tb_reset.vvp")], work)
        (work / "reset.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"reset test: vvp exited with {result.returncode}")
        reset_unknowns = parse_reset(result.stdout)

        selected = [case for case in cases() if not arguments.only or arguments.only in case[0]]
        if not selected:
            raise BenchError(f"no case matches {arguments.only}")

        def simulate(case):
            name, kind, corner, ratio, offset = case
            command = ["vvp", "-n", str(work / "tb_logic.vvp"), f"+params={params / (corner + '.txt')}",
                       f"+case={kind}", f"+ratio={ratio}", f"+offset={offset:.4f}"]
            result, wall = run(command, work)
            (work / f"{name}.log").write_text(result.stdout + result.stderr)
            return case, result, wall

        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            outcomes = list(pool.map(simulate, selected))

        failures = 0
        lock_times = {}
        trim_times = {}
        broken = []
        for (name, kind, corner, ratio, offset), result, wall in outcomes:
            if result.returncode != 0:
                broken.append(f"{name}: vvp exited with {result.returncode}")
                continue
            try:
                checks, lock_time, trims = parse_case(result.stdout, name)
            except BenchError as error:
                broken.append(str(error))
                continue
            failed = [(check, detail) for passed, check, detail in checks if not passed]
            failures += len(failed)
            if lock_time is not None:
                lock_times[name] = lock_time
            searched = [us for us, state, inj, _ in trims if inj]
            if searched:
                trim_times[name] = max(searched)
            verdict = "pass" if not failed else f"{len(failed)} failed"
            shown = f", lock {lock_time:.2f} us" if lock_time is not None else ""
            print(f"case {name} ({kind}, {corner}, N {ratio}, offset {offset:+.2f} %): "
                  f"{len(checks)} checks, {verdict}{shown}, {wall:.1f} s")
            if trims:
                print("  TRIM " + ", ".join(f"{us:.2f} us to {state}{' INJ' if inj else ''} at {code:+d}"
                                            for us, state, inj, code in trims))
            for check, detail in failed:
                print(f"  FAILED {name} {check}: {detail}")
        if broken:
            raise BenchError("\n".join(broken))
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

    if lock_times:
        worst = max(lock_times, key=lock_times.get)
        print(f"longest cold start to INJ: {lock_times[worst]:.2f} us in {worst}")
    if trim_times:
        worst = max(trim_times, key=trim_times.get)
        print(f"longest TRIM to INJ: {trim_times[worst]:.2f} us in {worst}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {reset_unknowns}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.4g}")


if __name__ == "__main__":
    main()
