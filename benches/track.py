import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from injection import RATIOS, Bench, BenchError, instance, on_grid, reference  # noqa: E402
from talring import clkout, injection, measure  # noqa: E402
from talring.spice import SimulationError, corner_value, signoff_inputs, workers  # noqa: E402

ERROR = 0.0005
FIRST_PULSE = 0.5e-9
STEP = 3e-12

# the first pulse meets ring B at any phase and each takes back 0.85 to 0.95 of the offset, so the
# samples of the third to fifth pulses carry the locked offset of about 2 ps and not the start
PULSES = 6
SAMPLED = (3, 4, 5)
COUNTED = 3


def locked(bench, free, ratio, error):
    """late after each of the sampled pulses, ring B locked error times off, + when it is fast."""
    f_free = free["frequency"]
    period = on_grid(ratio / (f_free / (1 + error)))
    edges = FIRST_PULSE + period * np.arange(PULSES)
    stop = edges[-1] + 0.6 * period
    body = instance("b", free["band"], 0, bench.vdd, "single", False)
    body += [f"vref ref_in 0 {reference(edges, bench.vdd, period / 2)}", "ven en_in 0 0"]
    side = "fast" if error > 0 else "slow"
    tran, _ = bench.simulate(f"track_n{ratio}_{side}", body, stop, STEP,
                             saves=["v(outpb_b)", "v(outnb_b)", "v(clkout_b)", "v(late_b)", "v(xb.ref)",
                                    "v(xb.inj)", "v(xb.smp)"],
                             rings=["b_b"], guess=free["start"])
    t = tran["time"]
    pulses = measure.crossings(t, tran["v(xb.ref)"], bench.vdd / 2, "rise")
    if pulses.size != PULSES:
        raise BenchError(f"N = {ratio} {side}: {pulses.size} reference edges reached the pulse generator, "
                         f"not {PULSES}")
    samples = injection.late_samples(t, tran["v(late_b)"], pulses, SAMPLED, period / 2, bench.vdd)
    rise = clkout.edges(t, tran["v(clkout_b)"], bench.vdd, "rise")
    count = injection.count_locked(rise, pulses, COUNTED - 1)
    smp = measure.crossings(t, tran["v(xb.smp)"], bench.vdd / 2, "rise")
    outp = tran["v(outpb_b)"]
    falls = measure.crossings(t, outp, 0.5 * float(np.max(outp)), "fall")
    skew = injection.fall_after(falls, smp[-1])
    return {"ratio": ratio, "band": free["band"], "error": error, "samples": samples, "count": count,
            "fall_after_smp": skew}


def main():
    header, netlist = signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = Bench(header, netlist, folder, corner_value("VDD"))

    bands = bench.bands()
    with ThreadPoolExecutor(workers()) as pool:
        free = {ratio: pool.submit(bench.free_run, bands[ratio]) for ratio in RATIOS}
        free = {ratio: dict(job.result(), band=bands[ratio]) for ratio, job in free.items()}
        jobs = [pool.submit(locked, bench, free[ratio], ratio, sign * ERROR)
                for ratio in RATIOS for sign in (1, -1)]
        cases = [job.result() for job in jobs]

    print(f"ring B locked {ERROR * 100:g} % fast and slow with its pulse generator and track flop, late read "
          f"half a reference period after pulses {', '.join(str(k) for k in SAMPLED)} of {PULSES}")
    print(f"{'N':>3} {'band':>4} {'error %':>8} {'late':>9} {'expected':>8} {'count':>5} "
          f"{'fall after smp ps':>17} {'result':>6}")
    wrong = 0
    for case in cases:
        expected, good = injection.sign_case(case["error"], case["samples"], case["count"],
                                             (COUNTED - 1) * case["ratio"])
        wrong += not good
        print(f"{case['ratio']:3d} {case['band']:4d} {case['error'] * 100:+8.3f} "
              f"{','.join(str(sample) for sample in case['samples']):>9} {expected:8d} {case['count']:5d} "
              f"{case['fall_after_smp'] * 1e12:17.1f} {'pass' if good else 'FAIL':>6}")
    print(f"track_errors = {wrong} (cases of {len(cases)} with a wrong sign or without an exact clkout count)")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BenchError, ValueError) as error:
        print(f"track bench failed: {error}", file=sys.stderr)
        sys.exit(1)
