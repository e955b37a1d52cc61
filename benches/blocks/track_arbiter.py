import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

# after benches/, whose injection module is the one meant here and not the block bench of that name
sys.path.append(str(BENCHES))

from injection import RATIOS, Bench, BenchError, bit_sources, on_grid, pair_subckt, reference, starting_point  # noqa: E402
from run_block import CORNERS, corner_header  # noqa: E402
from talring import clkout, injection, measure  # noqa: E402
from talring.spice import SimulationError  # noqa: E402

BUILD = ROOT / "build" / "blocks" / "track_arbiter"
CELLS = ("bias", "ring_source", "ring_stage", "vtoi", "pulsegen", "track", "buffer", "track_arbiter")

# the locked runs of benches/track.py: six pulses, late read half a reference period after the third to
# fifth, and clkout counted over the last two periods
ERROR = 0.0005
FIRST_PULSE = 0.5e-9
STEP = 3e-12
PULSES = 6
SAMPLED = (3, 4, 5)
COUNTED = 3

# the free run's replica skew is read on its last rises of outp
FREE_RISES = 3

SUBCKT = "single_arbiter"

# the replica's vring starts near ring B's: at the operating point its stages stand still and it sits
# near vdd, and its fall at the start would kick pbias by some 5 mV, which takes nanoseconds to settle
REPLICA_START = 0.37


def arbiter_subckt():
    """Ring B with its pulse generator, track flop and buffer, as the track bench builds it, and the arbiter."""
    lines = pair_subckt(SUBCKT, False, True)
    lines[0] += " late_arb"
    arbiter = ["", "* the arbiter on ring B's outputs and the generator's smp",
               "xarb outpb outnb smp pbias pfine coarse4 coarse3 coarse2 coarse1 coarse0 "
               "trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 late_arb vdd 0 track_arbiter",
               "Nlate_arb_p late_arbb late_arb vdd vdd pmos_lvt nfin=2 m=1 delvtrand=0",
               "Nlate_arb_n late_arbb late_arb 0 0 nmos_lvt nfin=2 m=1 delvtrand=0",
               "Cw_late_arb late_arb 0 {1f*wirescale}"]
    return lines[:-1] + arbiter + lines[-1:]


def arbiter_instance(band, vdd):
    bits = " ".join([f"cin{b}_b" for b in range(4, -1, -1)] + [f"tin{b}_b" for b in range(5, -1, -1)])
    return bit_sources("b", band, 0, vdd) + [
        f"xb vdd ref_in en_in vctrl {bits} outpb_b outnb_b vringb_b clkout_b late_b late_arb_b {SUBCKT}"]


def race(outp_rise, outp_fall, cp_rise, end):
    """outp's low time across a pulse and the advance of its rise over the replica's, both in s.

    end is the time the pulse ends. The rise is outp's first after end, the
    fall its last before that rise, and the replica's rise the one of cp
    nearest to outp's rise. A positive advance means outp rose first, that is a
    low time shorter than the replica's half period, which a slow ring B
    gives.
    """
    outp_rise, outp_fall, cp_rise = (np.asarray(edges, dtype=float) for edges in (outp_rise, outp_fall, cp_rise))
    after = outp_rise[outp_rise > end]
    if after.size == 0:
        raise ValueError(f"outp does not rise after the pulse that ends at {end:.6g} s")
    rise = after[0]
    before = outp_fall[outp_fall < rise]
    if before.size == 0:
        raise ValueError(f"outp has no fall before its rise at {rise:.6g} s")
    if cp_rise.size == 0:
        raise ValueError("the replica output never rises")
    replica = cp_rise[np.argmin(np.abs(cp_rise - rise))]
    return float(rise - before[-1]), float(replica - rise)


def free_skew(outp_rise, cp_rise, count):
    """Mean time of the replica's rise after outp's, over outp's last count rises of a free run.

    Without pulses the replica's rise comes its half period after outp's
    fall, so this is the replica's half period less outp's low time.
    """
    outp_rise, cp_rise = (np.asarray(edges, dtype=float) for edges in (outp_rise, cp_rise))
    if outp_rise.size < count or cp_rise.size < count:
        raise ValueError(f"{outp_rise.size} rises of outp and {cp_rise.size} of cp, fewer than {count}")
    rises = outp_rise[-count:]
    advances = [cp_rise[np.argmin(np.abs(cp_rise - rise))] - rise for rise in rises]
    return float(np.mean(advances))


class ArbiterBench(Bench):
    """The track bench's decks with the arbiter added to ring B."""

    def __init__(self, header, netlist, folder, vdd, mismatch=0):
        super().__init__(header, netlist, folder, vdd)
        self.extra = arbiter_subckt()
        self.mismatch = mismatch

    def free_run(self, band):
        body = arbiter_instance(band, self.vdd) + [f"vref ref_in 0 {self.vdd}", "ven en_in 0 0",
                                                   f".ic v(xb.xarb.vrep)={REPLICA_START}"]
        tran, _ = self.simulate(f"free_band{band}", body, 1.2e-9, 2e-12, self.mismatch, rings=["b_b"],
                                extra=self.extra)
        t = tran["time"]
        window = t > 0.25e-9
        try:
            frequency = measure.frequency(t, tran["v(outpb_b)"] - tran["v(outnb_b)"], 0.0, 0.25e-9, 1.2e-9)
        except ValueError as error:
            raise BenchError(f"ring B at band {band} does not oscillate: {error}") from None
        outp, cp = tran["v(outpb_b)"], tran["v(xb.xarb.cp)"]
        level = 0.5 * float(np.max(outp[window]))
        skew = free_skew(measure.crossings(t, outp, level, "rise"), measure.crossings(t, cp, level, "rise"),
                         FREE_RISES)
        rising = clkout.edges(t, tran["v(clkout_b)"], self.vdd, "rise")
        return {"frequency": frequency, "start": starting_point(tran), "rising": rising[rising > 0.25e-9],
                "skew": skew, "vring": float(np.mean(tran["v(vringb_b)"][window])),
                "vrep": float(np.mean(tran["v(xb.xarb.vrep)"][window]))}

    def locked(self, free, ratio, error):
        period = on_grid(ratio / (free["frequency"] / (1 + error)))
        edges = FIRST_PULSE + period * np.arange(PULSES)
        stop = edges[-1] + 0.6 * period
        body = arbiter_instance(free["band"], self.vdd)
        body += [f"vref ref_in 0 {reference(edges, self.vdd, period / 2)}", "ven en_in 0 0",
                 f".ic v(xb.xarb.vrep)={free['vrep']:.4f}"]
        side = "fast" if error > 0 else "slow"
        tran, _ = self.simulate(f"track_n{ratio}_{side}", body, stop, STEP, self.mismatch, extra=self.extra,
                                saves=["v(outpb_b)", "v(outnb_b)", "v(clkout_b)", "v(late_b)", "v(late_arb_b)",
                                       "v(xb.ref)", "v(xb.inj)", "v(xb.smp)", "v(xb.xarb.cp)", "v(xb.xarb.cn)",
                                       "v(vringb_b)", "v(xb.xarb.vrep)", "v(xb.xarb.sa)", "v(xb.xarb.sb)", "v(xb.xarb.ga)",
                                       "v(xb.xarb.gb)"],
                                rings=["b_b"], guess=free["start"])
        t = tran["time"]
        pulses = measure.crossings(t, tran["v(xb.ref)"], self.vdd / 2, "rise")
        if pulses.size != PULSES:
            raise BenchError(f"N = {ratio} {side}: {pulses.size} reference edges reached the pulse generator, "
                             f"not {PULSES}")
        arbiter = injection.late_samples(t, tran["v(late_arb_b)"], pulses, SAMPLED, period / 2, self.vdd)
        flop = injection.late_samples(t, tran["v(late_b)"], pulses, SAMPLED, period / 2, self.vdd)
        rise = clkout.edges(t, tran["v(clkout_b)"], self.vdd, "rise")
        count = injection.count_locked(rise, pulses, COUNTED - 1)
        outp, cp = tran["v(outpb_b)"], tran["v(xb.xarb.cp)"]
        level = 0.5 * float(np.max(outp[t > FIRST_PULSE]))
        ends = measure.crossings(t, tran["v(xb.inj)"], self.vdd / 2, "fall")
        races = []
        for index in SAMPLED:
            end = ends[ends > pulses[index]]
            if end.size == 0:
                raise BenchError(f"N = {ratio} {side}: pulse {index} does not end")
            races.append(race(measure.crossings(t, outp, level, "rise"), measure.crossings(t, outp, level, "fall"),
                              measure.crossings(t, cp, level, "rise"), end[0]))
        return {"ratio": ratio, "band": free["band"], "error": error, "arbiter": arbiter, "flop": flop,
                "count": count, "races": races, "tag": f"track_n{ratio}_{side}"}


def netlist(folder):
    path = Path(folder) / "cells.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f".include {ROOT / 'analog' / f'{cell}.sp'}\n" for cell in CELLS))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring B locked 0.05 % fast and slow, read by the track arbiter.")
    parser.add_argument("corner", choices=("tt", "ss", "ff"))
    parser.add_argument("--ratios", type=int, nargs="+", default=list(RATIOS), choices=RATIOS)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--seed", type=int, help="every device with its mismatch drawn under this seed")
    args = parser.parse_args(argv)

    folder = BUILD / (args.corner if args.seed is None else f"{args.corner}_seed{args.seed}")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.sp"
    if args.seed is None:
        header.write_text(corner_header(args.corner, {}))
    else:
        header.write_text(corner_header(args.corner, {}, 1, args.seed))
    bench = ArbiterBench(header, netlist(folder), folder, CORNERS[args.corner]["vdd"], int(args.seed is not None))

    bands = bench.bands()
    with ThreadPoolExecutor(args.jobs) as pool:
        free = {ratio: pool.submit(bench.free_run, bands[ratio]) for ratio in args.ratios}
        free = {ratio: dict(job.result(), band=bands[ratio]) for ratio, job in free.items()}
        jobs = [pool.submit(bench.locked, free[ratio], ratio, sign * ERROR)
                for ratio in args.ratios for sign in (1, -1)]
        cases = [job.result() for job in jobs]

    drawn = "no mismatch" if args.seed is None else f"mismatch under seed {args.seed}"
    print(f"track arbiter at {args.corner}, {drawn}: ring B free-running with the arbiter on it")
    print(f"{'N':>3} {'band':>4} {'f GHz':>7} {'vring V':>8} {'replica V':>9} {'replica skew ps':>15}")
    for ratio in args.ratios:
        row = free[ratio]
        print(f"{ratio:3d} {row['band']:4d} {row['frequency'] / 1e9:7.4f} {row['vring']:8.4f} "
              f"{row['vrep']:9.4f} {row['skew'] * 1e12:15.2f}")
    print(f"ring B locked {ERROR * 100:g} % fast and slow, late read half a reference period after pulses "
          f"{', '.join(str(k) for k in SAMPLED)} of {PULSES}")
    print(f"{'N':>3} {'band':>4} {'error %':>8} {'arbiter':>8} {'flop':>6} {'expected':>8} {'count':>5} "
          f"{'low time ps':>17} {'outp advance ps':>17} {'result':>6}")
    wrong = 0
    for case in cases:
        expected, good = injection.sign_case(case["error"], case["arbiter"], case["count"],
                                             (COUNTED - 1) * case["ratio"])
        wrong += not good
        lows = ",".join(f"{low * 1e12:.1f}" for low, _ in case["races"])
        advances = ",".join(f"{advance * 1e12:+.1f}" for _, advance in case["races"])
        print(f"{case['ratio']:3d} {case['band']:4d} {case['error'] * 100:+8.3f} "
              f"{','.join(str(s) for s in case['arbiter']):>8} {','.join(str(s) for s in case['flop']):>6} "
              f"{expected:8d} {case['count']:5d} {lows:>17} {advances:>17} {'pass' if good else 'FAIL':>6}")
    print(f"arbiter_errors = {wrong} (cases of {len(cases)} with a wrong arbiter sign or without an exact "
          f"clkout count)")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.4g}")
    return 0 if wrong == 0 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, BenchError, ValueError) as error:
        print(f"track arbiter bench failed: {error}", file=sys.stderr)
        sys.exit(2)
