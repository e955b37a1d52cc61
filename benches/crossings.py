import argparse
import os
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from talring import crossings  # noqa: E402
from talring.crossings import Row  # noqa: E402

BUILD = ROOT / "build" / "crossings"
CONFIG = "signoff/talring.toml"
OWN_CONFIG = "benches/crossings.toml"
LOOP_CROSSINGS = ("ss_cold_rc", "ff_hot_rc")
PUMP_BLOCKS = ("pfd", "cp", "cp_step", "lpf", "preset")

# injection at the crossings: ring B against the reference 2.0 % fast and slow at N = 20
RATIO = 20
ERROR = 0.02
RUNS = (("fast", ERROR, "nominal"), ("slow", -ERROR, "nominal"), ("slow_worst", -ERROR, "worst"))


@dataclass
class Job:
    block: str
    crossing: str
    command: list
    width: int
    bench: str = None
    out: Path = None
    env: dict = field(default_factory=dict)
    after: str = None

    @property
    def key(self):
        return f"{self.block}:{self.crossing}"

    @property
    def log(self):
        return BUILD / "logs" / f"{self.block}_{self.crossing}.log"


def signoff_job(block, bench, crossing, config=CONFIG, env=None, after=None):
    out = BUILD / f"{block}_{crossing}"
    command = ["signoff", "sim", config, bench] + crossings.at_options(crossing) + ["--out", str(out)]

    # band_overlap_wires2x would run the ring bench a second time, at doubled wires
    if bench == "ring":
        command[-2:-2] = ["--at", "wirescale=1"]
    return Job(block, crossing, command, 2, bench, out, env or {}, after)


def block_job(block, crossing):
    if block in PUMP_BLOCKS:
        command = [sys.executable, "benches/blocks/pump.py", block, crossing]
        width = 2 if block == "cp" else 1
        if block == "cp":
            command += ["--seeds", "0", "--jobs", "2"]
    elif block == "divider":
        command = [sys.executable, "benches/blocks/run_block.py", "divider", crossing, "--jobs", "2",
                   "--ratios", "14", "15", "20", "23", "24"]
        width = 2
    elif block == "buffer_block":
        command = [sys.executable, "benches/blocks/run_block.py", "buffer", crossing, "--jobs", "2",
                   "--seeds", "0"]
        width = 2
    else:
        command = [sys.executable, "benches/blocks/run_block.py", block, crossing, "--jobs", "2"]
        width = 2
    return Job(block, crossing, command, width,
               env={"TALRING_RUNS": str(BUILD / "blocks" / crossing)})


def model_params(crossing):
    """The model bench's own params.txt at a crossing, in the one run folder signoff made."""
    found = sorted((BUILD / f"model_{crossing}" / "spec" / "model").glob("*/params.txt"))
    if len(found) != 1:
        raise RuntimeError(f"the model run at {crossing} left {len(found)} parameter files, not one")
    return found[0]


def jobs():
    """Every run, the two loop chains first as the longest."""
    listed = []
    for crossing in LOOP_CROSSINGS:
        listed.append(signoff_job("model", "model", crossing))
        listed.append(signoff_job("loop", "loop", crossing, after=f"model:{crossing}"))
    for crossing in crossings.CROSSINGS:
        listed.append(signoff_job("ring", "ring", crossing))
        listed.append(signoff_job("injection", "crossing_injection", crossing, config=OWN_CONFIG))
        listed.append(signoff_job("track", "track", crossing))
        listed.append(signoff_job("buffer", "buffer", crossing))
    for crossing in crossings.CROSSINGS:
        for block in PUMP_BLOCKS + ("divider", "buffer_block", "pulsegen"):
            listed.append(block_job(block, crossing))
    return listed


class Runner:
    """Runs the jobs with at most budget ngspice runs at once, each job when the one it needs is done."""

    def __init__(self, listed, budget):
        self.listed, self.budget = listed, budget
        self.free = budget
        self.done = {}
        self.condition = threading.Condition()

    def start(self, job):
        env = {**os.environ, "TALRING_WORKERS": str(job.width), **job.env}
        if job.block == "loop":
            env["TALRING_PARAMS"] = str(model_params(job.crossing))
        job.log.parent.mkdir(parents=True, exist_ok=True)
        wall = time.time()
        with open(job.log, "w") as log:
            log.write(" ".join(job.command) + "\n")
            log.flush()
            process = subprocess.Popen(job.command, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)

            # wait4 gives the job's own CPU time with that of the ngspice runs it waited for
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        job.log.with_suffix(".cpu").write_text(f"{cpu:.1f}\n")
        print(f"{job.key} exit {process.returncode} after {time.time() - wall:.0f} s, {cpu:.0f} CPU s", flush=True)
        return process.returncode

    def ready(self, job):
        """A loop run needs its model run's params.txt, from a model bench that printed its last figure."""
        if job.after is None:
            return True
        waiting = any(other.key == job.after for other in self.listed)
        if waiting and job.after not in self.done:
            return None
        try:
            model_params(job.crossing)
        except RuntimeError:
            return False
        model = signoff_job("model", "model", job.crossing)
        text = bench_output(model) or ""
        return "cpu_s" in crossings.figures(text)

    def run_one(self, job):
        code = 1
        try:
            if self.ready(job):
                code = self.start(job)
            else:
                print(f"{job.key} not started: {job.after} left no parameter file", flush=True)
        except Exception as error:
            print(f"{job.key} failed to start: {error}", flush=True)
        finally:
            job.log.parent.mkdir(parents=True, exist_ok=True)
            job.log.with_suffix(".rc").write_text(f"{code}\n")
            with self.condition:
                self.free += job.width
                self.done[job.key] = code
                self.condition.notify_all()

    def run(self):
        """Starts the jobs in the list's order, the first whose run it needs is done, as ngspice room frees."""
        pending = list(self.listed)
        threads = []
        with self.condition:
            while pending:
                job = next((job for job in pending if self.ready(job) is not None), None)
                if job is None or job.width > self.free:
                    self.condition.wait()
                    continue
                pending.remove(job)
                self.free -= job.width
                thread = threading.Thread(target=self.run_one, args=(job,))
                thread.start()
                threads.append(thread)
        for thread in threads:
            thread.join()
        return self.done


def bench_output(job):
    """The bench's own printout: the command.log that signoff keeps, or the block bench's log."""
    if job.out is None:
        return job.log.read_text(errors="replace") if job.log.is_file() else None
    found = sorted((job.out / "spec" / job.bench).glob("*/command.log"))
    if len(found) != 1:
        return None
    return found[0].read_text(errors="replace")


def ring_b_rows(job):
    """Ring B's band 0 at the least fine current and band 31 at the most, from the ring bench's table."""
    found = sorted((job.out / "spec" / "ring").glob("*/ring_table.txt"))
    if len(found) != 1:
        return {}
    from talring import bands
    table = bands.read_table(found[0]).get("B")
    if table is None:
        return {}
    f = table["f_ghz"]
    return {"ring_b_fmin_ghz": [float(f[0, 0])], "ring_b_fmax_ghz": [float(f[-1, -1])]}


def results(listed):
    """Each run's printed figures, and signoff's own verdicts where signoff ran it."""
    found, verdicts = {}, {}
    for job in listed:
        if job.out is not None:
            try:
                verdicts[(job.block, job.crossing)] = crossings.signoff_rows(job.out / "spec")
            except crossings.TableError as error:
                print(f"{job.key}: {error}")
                verdicts[(job.block, job.crossing)] = None
        text = bench_output(job)
        if text is None:
            found[(job.block, job.crossing)] = None
            continue
        values = crossings.figures(text)
        prefixed = {}
        for name, numbers in values.items():
            prefixed[name] = numbers
            if job.bench and "." not in name:
                prefixed[f"{job.bench}.{name}"] = numbers
        if job.block == "ring":
            prefixed.update(ring_b_rows(job))
        found[(job.block, job.crossing)] = prefixed
    return found, verdicts


# rows: the specification's and the project's rows as signoff holds them, then each block bench's own
# criteria and the architecture's targets, and figures shown without a limit
ROWS = [
    Row("ring", "ring.fmin_ghz", signoff="range_low"),
    Row("ring", "ring.fmax_ghz", signoff="range_high"),
    Row("ring", "ring.overlap_pct", signoff="band_overlap"),
    Row("ring", "ring.temp_hold_pct", signoff="temp_hold"),
    Row("ring", "ring.band0_mid_ghz", high=3.44, note="frequency plan, decision point"),
    Row("ring", "ring.band31_mid_ghz", low=6.10, note="frequency plan, decision point"),
    Row("ring", "ring.fine_span_lsb", low=3.5, note="fine_span target"),
    Row("ring", "ring_b_fmin_ghz", high=3.5, note="ring B alone"),
    Row("ring", "ring_b_fmax_ghz", low=6.0, note="ring B alone"),
    Row("ring", "ring.kv_ghz_per_v"),
    Row("ring", "ring.vring_5g_v"),
    Row("injection", "crossing_injection.transfer_fast_pct"),
    Row("injection", "crossing_injection.transfer_slow_pct"),
    Row("injection", "crossing_injection.pulse_width"),
]
for run_name, _, _ in RUNS:
    ROWS += [Row("injection", f"crossing_injection.{run_name}_held", low=1, high=1),
             Row("injection", f"crossing_injection.{run_name}_count", low=8 * RATIO, high=8 * RATIO),
             Row("injection", f"crossing_injection.{run_name}_walk_ps", high=0.1),
             Row("injection", f"crossing_injection.{run_name}_high_ps"),
             Row("injection", f"crossing_injection.{run_name}_low_ps")]
ROWS += [
    Row("track", "track.track_errors", signoff="track_errors"),
    Row("buffer", "buffer.duty_min_pct", signoff="duty_low"),
    Row("buffer", "buffer.duty_max_pct", signoff="duty_high"),
    Row("model", "model.bandwidth_mhz", signoff="loop_bandwidth"),
    Row("model", "model.phase_margin_deg", signoff="phase_margin"),
    Row("model", "model.bandwidth_min_mhz", signoff="loop_bandwidth_low_all_ratios"),
    Row("model", "model.bandwidth_max_mhz", signoff="loop_bandwidth_high_all_ratios"),
    Row("model", "model.phase_margin_min_deg", signoff="phase_margin_all_ratios"),
    Row("model", "model.lock_time_us", signoff="lock_time"),
    Row("model", "model.model_lock_range_n20_pct"),
    Row("model", "model.kv_ghz_per_v"),
    Row("model", "model.trim_n20"),
    Row("model", "model.trim_b_n20"),
    Row("model", "model.skew_n14_ps"),
    Row("model", "model.skew_n20_ps"),
    Row("model", "model.skew_n24_ps"),
    Row("loop", "loop.lock_error_ps", signoff="lock_corners"),
    Row("loop", "loop.spur_dbc", signoff="ref_spur"),
    Row("loop", "loop.step_error_pct", signoff="model_agreement"),
    Row("loop", "loop.transistor_count", signoff="transistor_count"),
    Row("loop", "loop.power_mw"),
    Row("pfd", "pfd.reset_min_ps", low=25, note="pfd bench"),
    Row("pfd", "pfd.reset_max_ps", high=50, note="pfd bench"),
    Row("pfd", "pump.monotonic", low=1, high=1, note="pfd bench"),
    Row("pfd", "pfd.held_pulses", low=0, high=0, note="pfd bench"),
    Row("pfd", "pump.charge_gain_ua"),
    Row("pfd", "pump.zero_offset_ps"),
    Row("cp", "cp.mismatch_max_pct", high=5, note="cp bench, nominal devices"),
    Row("cp", "cp.trim3_mid_ua"),
    Row("cp", "cp.dump_offset_max_mv"),
    Row("cp_step", "cp.step25_settle_ns", high=990, note="cp_step bench"),
    Row("cp_step", "cp.step75_settle_ns", high=990, note="cp_step bench"),
    Row("cp_step", "cp.step50_settle_ns", high=990, note="cp_step bench"),
    Row("lpf", "lpf.r_kohm"),
    Row("lpf", "lpf.c1_pf"),
    Row("lpf", "lpf.c2_pf"),
    Row("preset", "preset.tap60_settle_ns", high=100, note="preset bench"),
    Row("preset", "preset.tap40_settle_ns", high=100, note="preset bench"),
    Row("preset", "preset.tap50_settle_ns", high=100, note="preset bench"),
    Row("preset", "preset.tap60_vctrl_ohm", high=1000, note="preset bench"),
    Row("preset", "preset.tap40_vctrl_ohm", high=1000, note="preset bench"),
    Row("preset", "preset.tap50_vctrl_ohm", high=1000, note="preset bench"),
    Row("preset", "preset.tap60_vc1_ohm", high=1000, note="preset bench"),
    Row("preset", "preset.tap40_vc1_ohm", high=1000, note="preset bench"),
    Row("preset", "preset.tap50_vc1_ohm", high=1000, note="preset bench"),
    Row("preset", "preset.released_supply_ua"),
    Row("divider", "divider.failures", low=0, high=0, note="divider bench"),
    Row("divider", "divider.clk_to_div_ps"),
    Row("divider", "divider.supply_ua"),
    Row("buffer_block", "buffer.duty_nominal_pct", low=47, high=53, note="ring B, nominal devices"),
    Row("pulsegen", "pulsegen.ratio_min", low=0.3, note="pulsegen bench"),
    Row("pulsegen", "pulsegen.ratio_max", high=0.5, note="pulsegen bench"),
    Row("pulsegen", "pulsegen.edge_max_ps", high=15, note="pulsegen bench"),
    Row("pulsegen", "pulsegen.failures", low=0, high=0, note="pulsegen bench"),
]


def print_table(listed):
    found, verdicts = results(listed)
    order = list(crossings.CROSSINGS)
    text, states = crossings.table(ROWS, found, order, verdicts)
    print(text)
    codes = []
    for job in listed:
        code = job.log.with_suffix(".rc")
        codes.append(f"{job.key} {code.read_text().strip() if code.is_file() else 'not run'}")
    print(f"exit codes: {', '.join(codes)}")
    cpu = cpu_seconds(listed)
    print(f"CPU seconds, measured or as the bench printed them: "
          f"{', '.join(f'{key} {value:.0f}' for key, value in cpu.items())}")
    print(f"CPU seconds over those runs: {sum(cpu.values()):.0f}")
    return states


def cpu_seconds(listed):
    """Each job's CPU time as the runner measured it, else the cpu_s that its bench printed."""
    found = {}
    for job in listed:
        measured = job.log.with_suffix(".cpu")
        text = bench_output(job)
        values = crossings.figures(text) if text else {}
        if measured.is_file():
            found[job.key] = float(measured.read_text())
        elif "cpu_s" in values:
            found[job.key] = values["cpu_s"][-1]
    return found


# the injection bench at a crossing, run by signoff from benches/crossings.toml

def injection_bench():
    import numpy as np

    from injection import Bench
    from talring.spice import corner_value, signoff_inputs, workers

    header, netlist = signoff_inputs()
    bench = Bench(header, netlist, Path(os.environ["SIGNOFF_DIR"]), corner_value("VDD"))
    band = bench.bands()[RATIO]
    result = bench.transfer(RATIO, band)
    print(f"single pulses at N = {RATIO}, band {band}, ring B free-running at {result['frequency'] / 1e9:.4f} GHz, "
          f"pulse {result['width']:.3f} of its period, lock phase {result['lock']:.3f}")
    print(f"{'offset':>8} {'step':>8} {'taken back':>10}")
    for offset, step, fraction in sorted(zip(result["offsets"], result["steps"], result["fractions"])):
        print(f"{offset:8.3f} {step:8.3f} {fraction:10.3f}")

    with ThreadPoolExecutor(workers()) as pool:
        seeds = pool.submit(bench.buffer_seeds, result)
        nominal = {name: pool.submit(bench.locked, result, error, f"locked_n{RATIO}_{name}")
                   for name, error, buffer in RUNS if buffer == "nominal"}
        worst = seeds.result()
        seeded = {name: pool.submit(bench.locked, result, error, f"locked_n{RATIO}_{name}", "single_worst",
                                    worst["lines"])
                  for name, error, buffer in RUNS if buffer == "worst"}
        runs = {name: job.result() for name, job in {**nominal, **seeded}.items()}

    duties = worst["duties"]
    print(f"buffer seeds on ring B's outputs: duty {min(duties.values()) * 100:.2f} to "
          f"{max(duties.values()) * 100:.2f} %, seed {worst['seed']} shortest high")
    print(f"{'run':>10} {'error %':>8} {'buffer':>7} {'offset':>7} {'count':>6} {'walk ps':>8} {'high ps':>8} "
          f"{'low ps':>7} {'held':>5}")
    for name, error, buffer in RUNS:
        run = runs[name]
        label = "nominal" if buffer == "nominal" else f"seed{worst['seed']}"
        print(f"{name:>10} {error * 100:+8.2f} {label:>7} {run['offset']:7.3f} {run['count']:6d} "
              f"{run['walk'] * 1e12:8.3f} {run['high'] * 1e12:8.1f} {run['low'] * 1e12:7.1f} "
              f"{'yes' if run['held'] else 'no':>5}")
    print(f"transfer_fast_pct = {result['fast'] / RATIO * 100:.4g}")
    print(f"transfer_slow_pct = {result['slow'] / RATIO * 100:.4g}")
    print(f"pulse_width = {result['width']:.4g} (of ring B's period)")
    print(f"band = {band}")
    print(f"buffer_worst_seed = {worst['seed']}")
    for name, _, _ in RUNS:
        run = runs[name]
        print(f"{name}_held = {int(run['held'])}")
        print(f"{name}_count = {run['count']}")
        print(f"{name}_walk_ps = {run['walk'] * 1e12:.4g}")
        print(f"{name}_high_ps = {run['high'] * 1e12:.4g}")
        print(f"{name}_low_ps = {run['low'] * 1e12:.4g}")
    if not all(np.isfinite([runs[name]["walk"] for name, _, _ in RUNS])):
        raise RuntimeError("a locked run gave no phase walk")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the four crossings.")
    parser.add_argument("part", nargs="?", default="all", choices=("all", "table", "injection"))
    parser.add_argument("--only", nargs="+", default=None, help="jobs as BLOCK:CROSSING, or a block name")
    parser.add_argument("--ngspice", type=int, default=4, help="ngspice runs at once over every job")
    args = parser.parse_args(argv)

    if args.part == "injection":
        try:
            injection_bench()
        except Exception as error:
            print(f"crossing injection bench failed: {error}", file=sys.stderr)
            return 1
        return 0

    listed = jobs()
    if args.only:
        listed = [job for job in listed if job.key in args.only or job.block in args.only]
        if not listed:
            parser.error(f"no job matches {args.only}")
    if args.part == "all":
        done = Runner(listed, args.ngspice).run()
        failed = [key for key, code in done.items() if code]
        print(f"runs that exited non-zero: {', '.join(failed) if failed else 'none'}")
    states = print_table(listed if args.only else jobs())
    return 0 if states and all(state in ("met", "shown") for state in states) else 1


if __name__ == "__main__":
    sys.exit(main())
