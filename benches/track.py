import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from injection import (EDGE, RATIOS, Bench, BenchError, bit_sources, on_grid, pair_subckt, pwl,  # noqa: E402
                       reference, starting_point)
from talring import clkout, injection, measure  # noqa: E402
from talring.spice import SimulationError, corner_value, signoff_inputs, workers  # noqa: E402

ERROR = 0.0005
FIRST_PULSE = 0.5e-9
STEP = 3e-12

# ring B free-running as in a gap, pulses off and the generator clocked at about the reference,
# at the gap runs' step; its vring settles over some 10 ns from the operating point, so only the
# last two reference periods count
FREE_EDGES = 0.5e-9 + 4e-9 * np.arange(4)
FREE_WINDOW = (FREE_EDGES[1], FREE_EDGES[3])

# the first pulse meets ring B at any phase and each takes back most of the offset, so ring B
# carries only its locked offset by the last pulse before the gap
PULSES = 4
COUNTED = 3

# the search's last stage
GAP = 16

SKIP_AFTER = 0.3e-9
READ = 0.4e-9

# the plan's bound on the skew plus the flop's offset
SKEW_LIMIT = 19e-12


def gap_length(ratio):
    return GAP


def track_subckt():
    """The injection bench's ring B without ring A, with the generator's skip brought out through a kit inverter."""
    lines = pair_subckt("track_pair", ring_a=False, pulses=True)
    header = lines[0] + " skip_in"
    pulse = [index for index, line in enumerate(lines) if line.startswith("xpg ref inj_en 0 ")]
    if len(pulse) != 1:
        raise BenchError("the injection bench's ring B has no single pulse generator with skip at vss")
    lines[pulse[0]] = lines[pulse[0]].replace("xpg ref inj_en 0 ", "xpg ref inj_en skip ")
    return [header] + lines[1:-1] + ["Np_skip skip skip_in vdd vdd pmos_lvt nfin=4 m=1 delvtrand=0",
                                     "Nn_skip skip skip_in 0 0 nmos_lvt nfin=4 m=1 delvtrand=0",
                                     "Cw_skip skip 0 {1f*wirescale}", lines[-1], ""]


def body(bench, band, ref_in, en_in, skip_in):
    bits = " ".join([f"cin{b}_b" for b in range(4, -1, -1)] + [f"tin{b}_b" for b in range(5, -1, -1)])
    return bit_sources("b", band, 0, bench.vdd) + [
        f"xb vdd ref_in en_in vctrl {bits} outpb_b outnb_b vringb_b clkout_b late_b skip_in track_pair",
        f"vref ref_in 0 {ref_in}", f"ven en_in 0 {en_in}", f"vskip skip_in 0 {skip_in}"]


def free_run(bench, band):
    """Ring B with its pulses held off and the generator clocked, at the gap runs' step."""
    ref_in = reference(FREE_EDGES, bench.vdd, 2e-9)
    tran, _ = bench.simulate(f"free_gap_band{band}", body(bench, band, ref_in, bench.vdd, bench.vdd),
                             FREE_WINDOW[1] + 0.1e-9, STEP, saves=["v(outpb_b)", "v(outnb_b)"], rings=["b_b"],
                             extra=track_subckt())
    t = tran["time"]
    try:
        frequency = measure.frequency(t, tran["v(outpb_b)"] - tran["v(outnb_b)"], 0.0, *FREE_WINDOW)
    except ValueError as error:
        raise BenchError(f"ring B at band {band} does not oscillate: {error}") from None

    # a run whose step collapsed was rerun finer, and the gap runs take the same step
    step = round(float(np.max(np.diff(t))) * 1e13) / 1e13
    return {"frequency": frequency, "start": starting_point(tran), "step": step}


def gap_run(bench, free, ratio, error):
    """Ring B locked error times off, + when fast, then one gap of the last stage; the flop's reading at its end."""
    f_free = free["frequency"]
    gap = gap_length(ratio)
    period = on_grid(ratio / (f_free / (1 + error)))
    edges = injection.gap_edges(FIRST_PULSE, period, PULSES, gap)
    last = edges[PULSES - 1]
    raise_at, release_at = last + SKIP_AFTER, edges[-2] + SKIP_AFTER
    skip = pwl([(0.0, bench.vdd), (raise_at - EDGE / 2, bench.vdd), (raise_at + EDGE / 2, 0.0),
                (release_at - EDGE / 2, 0.0), (release_at + EDGE / 2, bench.vdd)])
    stop = edges[-1] + READ + 0.1e-9
    side = "fast" if error > 0 else "slow"
    tran, _ = bench.simulate(f"track_n{ratio}_{side}", body(bench, free["band"], reference(edges, bench.vdd, period / 2),
                                                            0, skip),
                             stop, free["step"], saves=["v(outpb_b)", "v(outnb_b)", "v(clkout_b)", "v(late_b)",
                                                        "v(xb.ref)", "v(xb.inj)", "v(xb.smp)"],
                             rings=["b_b"], guess=free["start"], extra=track_subckt())
    t = tran["time"]
    step = round(float(np.max(np.diff(t))) * 1e13) / 1e13
    arrived = measure.crossings(t, tran["v(xb.ref)"], bench.vdd / 2, "rise")
    if arrived.size != edges.size:
        raise BenchError(f"N = {ratio} {side}: {arrived.size} reference edges reached the pulse generator, "
                         f"not {edges.size}")
    rise = clkout.edges(t, tran["v(clkout_b)"], bench.vdd, "rise")
    count = injection.count_locked(rise, arrived[:PULSES], COUNTED - 1)
    inj = measure.crossings(t, tran["v(xb.inj)"], bench.vdd / 2, "rise")
    held = inj[(inj > arrived[PULSES - 1] + SKIP_AFTER) & (inj < arrived[-1])]
    if held.size:
        raise BenchError(f"N = {ratio} {side}: {held.size} pulses inside the gap")

    # every sample of the gap, the last of them the reading; the pulse at the last edge can force
    # outp's nearest fall, so the skew comes from the samples before it
    gap_edges = arrived[PULSES:]
    readings = injection.late_samples(t, tran["v(late_b)"], gap_edges, range(gap), READ, bench.vdd)
    smp = injection.sample_edges(gap_edges, measure.crossings(t, tran["v(xb.smp)"], bench.vdd / 2, "rise"),
                                 0.5 * period)
    outp = tran["v(outpb_b)"]
    inside = t > arrived[PULSES]
    level = 0.5 * float(outp[inside].max() + outp[inside].min())
    falls = measure.crossings(t, outp, level, "fall")
    observed = np.array([-injection.fall_after(falls, instant) for instant in smp[:-1]])
    gap_error = injection.drift_error(rise, arrived[PULSES], arrived[-1], period, ratio)
    drifts = gap_error * period * np.arange(1, gap)
    return {"ratio": ratio, "band": free["band"], "error": error, "gap": gap, "period": period,
            "ring_period": 1 / f_free, "reading": readings[-1], "readings": readings[:-1], "count": count,
            "observed": observed, "gap_error": gap_error, "skew": injection.skew(observed, drifts),
            "steps": (free["step"], step)}


def verdict(case, offset):
    """The expected reading, s + o and whether the case passes; offset is the ratio's (o, bracket) or its error."""
    expected, good = injection.sign_case(case["error"], [case["reading"]], case["count"],
                                         (COUNTED - 1) * case["ratio"])
    total = case["skew"] + offset[0] if isinstance(offset, tuple) else np.nan
    return expected, total, bool(good and abs(total) < SKEW_LIMIT)


def main():
    header, netlist = signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = Bench(header, netlist, folder, corner_value("VDD"))

    bands = bench.bands()
    with ThreadPoolExecutor(workers()) as pool:
        free = {ratio: pool.submit(free_run, bench, bands[ratio]) for ratio in RATIOS}
        free = {ratio: dict(job.result(), band=bands[ratio]) for ratio, job in free.items()}
        jobs = [pool.submit(gap_run, bench, free[ratio], ratio, sign * ERROR)
                for ratio in RATIOS for sign in (1, -1)]
        cases = [job.result() for job in jobs]

    # the flop's offset from every sample of both gaps of a ratio
    offsets = {}
    for ratio in RATIOS:
        pair = [case for case in cases if case["ratio"] == ratio]
        try:
            offsets[ratio] = injection.flop_offset(np.concatenate([case["observed"] for case in pair]),
                                                   np.concatenate([case["readings"] for case in pair]))
        except ValueError as error:
            offsets[ratio] = error

    print(f"ring B locked {ERROR * 100:g} % fast and slow of its free-running frequency for {PULSES} pulses, then "
          f"one gap of {GAP} reference periods; the track "
          f"flop's reading at the gap's end, and the skew s plus the flop's offset o within "
          f"{SKEW_LIMIT * 1e12:g} ps")
    print(f"{'N':>3} {'band':>4} {'error %':>8} {'reading':>7} {'expected':>8} {'count':>5} {'drift ps':>8} "
          f"{'gap error %':>11} {'s ps':>6} {'s + o ps':>8} {'reach ps':>8} {'steps ps':>8} {'result':>6}")
    wrong = 0
    for case in cases:
        expected, total, good = verdict(case, offsets[case["ratio"]])
        wrong += not good
        print(f"{case['ratio']:3d} {case['band']:4d} {case['error'] * 100:+8.3f} {case['reading']:7d} "
              f"{expected:8d} {case['count']:5d} {case['gap'] * case['error'] * case['period'] * 1e12:+8.1f} "
              f"{case['gap_error'] * 100:+11.4f} {case['skew'] * 1e12:+6.1f} {total * 1e12:+8.1f} "
              f"{(case['ring_period'] / 2 - abs(case['skew'])) * 1e12:8.1f} "
              f"{'/'.join(f'{step * 1e12:g}' for step in case['steps']):>8} {'pass' if good else 'FAIL':>6}")

    print("the flop's offset o, late where smp less outp's fall lies below -o")
    print(f"{'N':>3} {'s ps':>6} {'o ps':>6} {'bracket ps':>10} {'s + o ps':>8}")
    for ratio in RATIOS:
        skew = float(np.mean([case["skew"] for case in cases if case["ratio"] == ratio]))
        if isinstance(offsets[ratio], tuple):
            offset, bracket = offsets[ratio]
            print(f"{ratio:3d} {skew * 1e12:+6.1f} {offset * 1e12:+6.1f} {bracket * 1e12:10.1f} "
                  f"{(skew + offset) * 1e12:+8.1f}")
        else:
            print(f"{ratio:3d} {skew * 1e12:+6.1f} no offset: {offsets[ratio]}")
    print(f"track_errors = {wrong} (cases of {len(cases)} with a wrong sign, without an exact clkout count or with "
          f"|s + o| of {SKEW_LIMIT * 1e12:g} ps or more)")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BenchError, ValueError) as error:
        print(f"track bench failed: {error}", file=sys.stderr)
        sys.exit(1)
