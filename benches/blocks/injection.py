import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

from run_block import CORNERS, BenchError, corner_header, deck  # noqa: E402
from talring import injection, measure, pulses  # noqa: E402
from talring.spice import SimulationError, run  # noqa: E402

RUNS = Path(os.environ.get("TALRING_RUNS", "/tmp/talring-blocks"))

RATIO_LIMITS = (0.3, 0.5)
EDGE_LIMIT = 15e-12
SWING_LIMIT = 0.9
TARGET = 5e9

FIRST = 1e-9
ENABLE = 4.5e-9
FREE = (2.5e-9, 4.5e-9)
PULSED = (9e-9, 13e-9)
RING_STOP = 13.5e-9

GATE_STOP = 112e-9
GATE_EDGES = (1, 5, 9, 13, 17, 21, 25, 41, 45, 57, 61, 65, 69, 73, 77, 81, 85, 89, 93, 97, 101, 105, 109)
GATE_EXPECTED = {9: True, 13: True, 21: True, 45: True, 61: None, 65: None,
                 69: True, 73: True, 81: True, 89: None, 105: True}
WIDTH_SPREAD = 0.05
GATE_SKIP_FROM = 69
SMP_WINDOW = 0.5e-9
SMP_SHIFT_LIMIT = 0.5e-12

SAMPLE_MARGIN = 10e-12
TRACK_STEP = 1.25e-12
TRACK_PULSES = 48
TRACK_SETTLE = 3.5e-9
REFERENCE_PERIOD = 4e-9

# ring B locked with its own pulse generator and track flop, at the band nearest 5 GHz
TRACK_BANDS = {"tt": 12, "ss": 16, "ff": 9, "ss_cold": 16, "ff_hot": 9, "ss_cold_rc": 16, "ff_hot_rc": 9}
TRACK_RATIO = 20
TRACK_ERROR = 0.0005
TRACK_FREE = (0.5e-9, 1.8e-9)
TRACK_LOCKED = 6
TRACK_SAMPLES = 3

# the slow stand-in rises about 20 ps later than it falls, so its sweep starts later
TRACK_CASES = {"band 0 swing": {"vring": 0.32, "drivep": 16, "driven": 2, "first": 2.997e-9},
               "band 31 swing": {"vring": 0.43, "drivep": 24, "driven": 4, "first": 2.975e-9}}


def simulate(name, corner, tag, params, tstop):
    """One run of a block deck in its own folder, with the CPU seconds that ngspice took."""
    folder = RUNS / name / corner / tag
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.sp"
    header.write_text(corner_header(corner, {**params, "tstop": tstop}))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    plots = run(deck(name, header), folder, name, tstop)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return plots[-1], (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def parallel(function, items, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(function, items))


def figure(name, value, note=""):
    print(f"{name} = {value:.4g}" + (f" ({note})" if note else ""))


# pulse width against the ring period

def band_run(corner, band):
    params = {f"c{bit}": (band >> bit) & 1 for bit in range(5)}
    params.update(first=FIRST, enable=ENABLE, tref=REFERENCE_PERIOD)
    tran, cpu = simulate("pulsegen", corner, f"band{band}", params, RING_STOP)
    vdd = CORNERS[corner]["vdd"]
    t = tran["time"]
    outp = tran["v(outp)"]
    free = (t >= FREE[0]) & (t <= FREE[1])
    frequency = measure.frequency(t, outp, (outp[free].max() + outp[free].min()) / 2, *FREE)
    found = [p for p in pulses.pulses(t, tran["v(inj)"], vdd) if p["start"] > ENABLE]
    if len(found) != 3:
        raise BenchError(f"band {band} at {corner}: {len(found)} pulses after inj_en, not 3")
    last = found[-1]
    rising = measure.crossings(t, tran["v(ref)"], vdd / 2, "rise")
    edge = rising[rising < PULSED[0] + 0.5e-9][-1]
    charge = pulses.edge_charge(t, tran["i(vpin)"], edge, 100e-12, 200e-12)
    inside = (t >= PULSED[0]) & (t <= PULSED[1])
    current = -np.trapezoid(tran["i(vdut)"][inside], t[inside]) / (PULSED[1] - PULSED[0])
    return {"band": band, "frequency": frequency, "width": last["width"],
            "ratio": last["width"] * frequency, "rise": last["rise"], "fall": last["fall"],
            "peak": last["peak"], "current": current, "cref": charge / vdd, "cpu": cpu}


def nearest_band(low, high):
    """Band whose frequency at mid fine current is estimated nearest the target.

    The ring frequency is taken as a power of its current, which is the
    offset of 8 LSB, the band and half the fine range.
    """
    offset = 8 + 1.25
    power = np.log(high["frequency"] / low["frequency"]) / np.log((31 + offset) / offset)
    band = offset * (TARGET / low["frequency"]) ** (1 / power) - offset
    return int(np.clip(np.floor(band), 0, 30))


def width_runs(corner, jobs):
    ends = parallel(lambda band: band_run(corner, band), (0, 31), jobs)
    guess = nearest_band(*ends)
    rows = parallel(lambda band: band_run(corner, band), (guess, guess + 1), jobs)

    # walk one band at a time until two neighbours straddle the target
    while True:
        done = {row["band"]: row for row in rows}
        low = max((row for row in rows if row["frequency"] <= TARGET), key=lambda row: row["band"],
                  default=None)
        high = min((row for row in rows if row["frequency"] > TARGET), key=lambda row: row["band"],
                   default=None)
        if low and high and high["band"] == low["band"] + 1:
            break
        step = min(done) - 1 if low is None else max(done) + 1
        if not 0 <= step <= 31 or len(rows) > 6:
            raise BenchError(f"no two neighbouring bands straddle {TARGET / 1e9:g} GHz at {corner}")
        rows.append(band_run(corner, step))
    near = min((low, high), key=lambda row: abs(row["frequency"] - TARGET))
    return [ends[0], near, ends[1]], sum(row["cpu"] for row in ends + rows), len(ends + rows)


# gating by inj_en

def gate_run(corner, skip=True):
    tag = "gate" if skip else "gate_skip_low"
    tran, cpu = simulate("pulsegen_gate", corner, tag, {"skipon": int(skip)}, GATE_STOP)
    vdd = CORNERS[corner]["vdd"]
    t = tran["time"]
    inj = tran["v(inj)"]
    found = pulses.pulses(t, inj, vdd)
    runts = pulses.runts(t, inj, vdd)
    rising = measure.crossings(t, tran["v(ref)"], vdd / 2, "rise")
    if rising.size != len(GATE_EDGES):
        raise BenchError(f"the gating deck has {rising.size} reference edges, not {len(GATE_EDGES)}")
    rows = []
    for edge, nominal in zip(rising, GATE_EDGES):
        mine = [p for p in found if edge < p["start"] < edge + 0.5e-9]
        rows.append({"edge": nominal, "pulse": mine[0] if mine else None, "count": len(mine),
                     "expected": GATE_EXPECTED.get(nominal, False)})
    smp = injection.sample_edges(rising, measure.crossings(t, tran["v(smp)"], vdd / 2, "rise"), SMP_WINDOW)
    return rows, runts, found, smp, cpu


def gate_bench(corner, jobs):
    """Pulses by inj_en and skip, and the shift of every smp edge against a run with skip held low."""
    (gate, runts, found, smp, cpu), (low, _, _, smp_low, cpu_low) = parallel(
        lambda skip: gate_run(corner, skip), (True, False), jobs)
    vdd = CORNERS[corner]["vdd"]
    widths = [row["pulse"]["width"] for row in gate if row["pulse"]]
    median = float(np.median(widths)) if widths else np.nan

    # with skip low every edge of the skip cases pulses, so a held pulse is skip's doing
    failures = sum(row["count"] != 1 for row in low if row["edge"] >= GATE_SKIP_FROM)
    shifts = smp - smp_low
    print(f"pulsegen gating at {corner}, band 16: reference edge, pulse width, smp shift against skip low")
    for row, shift in zip(gate, shifts):
        pulse = row["pulse"]
        width = pulse["width"] if pulse else 0.0
        whole = (pulse is not None and row["count"] == 1 and pulse["peak"] >= SWING_LIMIT * vdd
                 and abs(width - median) <= WIDTH_SPREAD * median)
        if row["expected"] is None:
            good = pulse is None or whole
        else:
            good = whole if row["expected"] else pulse is None
        failures += not good
        print(f"{row['edge']:6d} ns {width * 1e12:8.1f} ps  "
              f"{'either' if row['expected'] is None else 'pulse' if row['expected'] else 'none':>6} "
              f"{shift * 1e12:+7.3f} ps {'pass' if good else 'FAIL':>6}")
    stray = [p for p in found if not any(abs(p["start"] - row["pulse"]["start"]) < 1e-12
                                         for row in gate if row["pulse"])]
    shift = injection.largest_shift(smp, smp_low)
    failures += len(runts) + len(stray) + (not shift < SMP_SHIFT_LIMIT)
    figure("pulsegen.runts", len(runts) + len(stray), "excursions that are not whole pulses at an edge")
    figure("pulsegen.smp_shift_ps", shift * 1e12,
           f"largest move of an smp edge against skip held low, limit {SMP_SHIFT_LIMIT * 1e12:g}")
    return failures, cpu + cpu_low


def pulsegen_bench(corner, jobs):
    vdd = CORNERS[corner]["vdd"]
    rows, cpu, runs = width_runs(corner, jobs)
    failures = 0
    print(f"pulsegen at {corner}: pulse at ring B's injection gate, vctrl 0.50 vdd, "
          f"ring period from the free-running ring before inj_en")
    print(f"{'band':>4} {'ring GHz':>8} {'period ps':>9} {'width ps':>8} {'ratio':>6} "
          f"{'rise ps':>7} {'fall ps':>7} {'peak V':>6} {'result':>6}")
    for row in rows:
        good = (RATIO_LIMITS[0] <= row["ratio"] <= RATIO_LIMITS[1]
                and max(row["rise"], row["fall"]) < EDGE_LIMIT and row["peak"] >= SWING_LIMIT * vdd)
        failures += not good
        print(f"{row['band']:4d} {row['frequency'] / 1e9:8.3f} {1e12 / row['frequency']:9.1f} "
              f"{row['width'] * 1e12:8.1f} {row['ratio']:6.3f} {row['rise'] * 1e12:7.1f} "
              f"{row['fall'] * 1e12:7.1f} {row['peak']:6.3f} {'pass' if good else 'FAIL':>6}")
    ratios = [row["ratio"] for row in rows]
    figure("pulsegen.ratio_min", min(ratios), "width over ring period, bands 0, near 5 GHz, 31")
    figure("pulsegen.ratio_max", max(ratios))
    figure("pulsegen.edge_max_ps", max(max(row["rise"], row["fall"]) for row in rows) * 1e12,
           "10 to 90 % at the injection gate")
    near = rows[1]
    figure("pulsegen.supply_ua", near["current"] * 1e6, f"band {near['band']}, one reference period")
    figure("pulsegen.ref_input_ff", near["cref"] * 1e15, "charge of a rising ref edge over vdd")

    gate_failures, gate_cpu = gate_bench(corner, jobs)
    failures += gate_failures
    figure("pulsegen.failures", failures)
    print(f"ngspice CPU {cpu + gate_cpu:.0f} s over {runs + 2} runs")
    return failures == 0


# track flop

def track_run(corner, name, case):
    params = dict(case, tdata=200e-12, step=TRACK_STEP)
    stop = case["first"] + TRACK_PULSES * (4.1e-9 + TRACK_STEP)
    tran, cpu = simulate("track", corner, name.replace(" ", "_"), params, stop)
    vdd = CORNERS[corner]["vdd"]
    t = tran["time"]
    outp = tran["v(outp)"]
    records = pulses.samples(t, tran["v(smp)"], outp, tran["v(late)"], vdd, case["vring"] / 2,
                             TRACK_SETTLE)
    rising = measure.crossings(t, outp, case["vring"] / 2, "rise")
    rising = rising[rising > case["first"]]
    charge = pulses.edge_charge(t, tran["i(vpin)"], rising[0], 50e-12, 50e-12)
    current = -np.trapezoid(tran["i(vdut)"], t) / (t[-1] - t[0])
    return {"name": name, "records": records, "cin": charge / case["vring"],
            "current": current, "cpu": cpu}


def ring_params(band, **extra):
    return {**{f"c{bit}": (band >> bit) & 1 for bit in range(5)}, **extra}


def track_locked(corner, error, frequency):
    """Samples of late on ring B locked with a fractional frequency error, + when ring B is fast."""
    band = TRACK_BANDS[corner]
    period = TRACK_RATIO * (1 + error) / frequency
    stop = FIRST + (TRACK_LOCKED + 0.5) * period
    tag = f"locked_{'fast' if error > 0 else 'slow'}"
    tran, cpu = simulate("pulsegen", corner, tag, ring_params(band, first=FIRST, enable=FIRST / 2,
                                                                tref=period), stop)
    vdd = CORNERS[corner]["vdd"]
    t = tran["time"]
    rising = measure.crossings(t, tran["v(ref)"], vdd / 2, "rise")
    if rising.size != TRACK_LOCKED + 1:
        raise BenchError(f"the locked track run has {rising.size} reference edges, not {TRACK_LOCKED + 1}")

    # the first pulse meets ring B at any phase and each takes back 0.85 to 0.95 of the offset,
    # so the second still carries about the 2 ps that 0.05 % gives; late is read at the last three
    samples = [int(np.interp(edge - 0.1e-9, t, tran["v(late)"]) > vdd / 2)
               for edge in rising[-TRACK_SAMPLES:]]
    return {"error": error, "samples": samples, "cpu": cpu}


def track_lock_runs(corner, jobs):
    band = TRACK_BANDS[corner]
    tran, cpu = simulate("pulsegen", corner, "free", ring_params(band, first=10e-9, enable=10e-9,
                                                                  tref=REFERENCE_PERIOD), TRACK_FREE[1])
    outp = tran["v(outp)"]
    inside = (tran["time"] >= TRACK_FREE[0])
    frequency = measure.frequency(tran["time"], outp, (outp[inside].max() + outp[inside].min()) / 2,
                                  *TRACK_FREE)
    runs = parallel(lambda error: track_locked(corner, error, frequency), (TRACK_ERROR, -TRACK_ERROR), jobs)
    return band, frequency, runs, cpu + sum(run["cpu"] for run in runs)


def track_bench(corner, jobs):
    band, frequency, locked, locked_cpu = track_lock_runs(corner, jobs)
    wrong_sign = 0
    print(f"track at {corner}: ring B at band {band}, free-running at {frequency / 1e9:.4f} GHz, locked at "
          f"N = {TRACK_RATIO} with its pulse generator, late read before each reference edge")
    for run_result in locked:
        expected = int(run_result["error"] < 0)
        wrong = sum(sample != expected for sample in run_result["samples"])
        wrong_sign += wrong
        print(f"  ring B {run_result['error'] * 100:+.3f} %: late {run_result['samples']}, "
              f"expected {expected}, {'pass' if wrong == 0 else 'FAIL'}")
    figure("track.wrong_sign", wrong_sign, f"ring B {TRACK_ERROR * 100:g} % fast and slow")
    results = parallel(lambda item: track_run(corner, *item), TRACK_CASES.items(), jobs)
    failures = 0
    delays = []
    print(f"track at {corner}: outp edge offset from the rising smp edge, sample and its delay")
    for result in results:
        records = result["records"]
        outside = [r for r in records if abs(r["offset"]) >= SAMPLE_MARGIN]
        wrong = [r for r in outside if r["sample"] != r["expected"]]
        classes = {(r["kind"], r["offset"] > 0) for r in outside
                   if abs(r["offset"]) <= SAMPLE_MARGIN + 2 * TRACK_STEP + 1e-13}
        covered = len(classes) == 4
        failures += len(wrong) + (not covered)
        low, high = pulses.aperture(records)
        delays += [r["delay"] for r in records if np.isfinite(r["delay"])]
        print(f"{result['name']}: {len(records)} samples, {len(wrong)} wrong beyond "
              f"{SAMPLE_MARGIN * 1e12:.0f} ps, wrong ones between {low * 1e12:.1f} and "
              f"{high * 1e12:.1f} ps, {'' if covered else 'NOT '}every edge and side covered")
        for r in records:
            print(f"  {r['kind']:>4} {r['offset'] * 1e12:7.1f} ps  late {int(r['sample'])} "
                  f"expected {int(r['expected'])}  delay {r['delay'] * 1e12:6.1f} ps")
    worst = max(delays) if delays else np.nan
    failures += not worst < REFERENCE_PERIOD
    wrong_total = sum(1 for result in results for r in result["records"]
                      if abs(r["offset"]) >= SAMPLE_MARGIN and r["sample"] != r["expected"])
    figure("track.wrong_samples", wrong_total, f"offset of {SAMPLE_MARGIN * 1e12:.0f} ps or more")
    figure("track.clock_to_late_max_ps", worst * 1e12, "rising smp to late at vdd/2")
    figure("track.outp_input_ff", max(result["cin"] for result in results) * 1e15,
           "charge of a rising outp edge over its swing")
    figure("track.supply_ua", max(result["current"] for result in results) * 1e6)
    failures += wrong_sign
    figure("track.failures", failures)
    print(f"ngspice CPU {sum(result['cpu'] for result in results) + locked_cpu:.0f} s over "
          f"{len(results) + 3} runs")
    return failures == 0


def guarded(bench):
    """The bench, with its expected failures printed and returned as a fail."""
    def run_guarded(corner, jobs):
        try:
            return bench(corner, jobs)
        except (SimulationError, BenchError, ValueError) as error:
            print(f"{bench.__name__} at {corner}: {error}", file=sys.stderr)
            return False
    return run_guarded


def pulsegen_gate_bench(corner, jobs):
    failures, cpu = gate_bench(corner, jobs)
    figure("pulsegen.gate_failures", failures)
    print(f"ngspice CPU {cpu:.0f} s over 2 runs")
    return failures == 0


BLOCKS = {"pulsegen": guarded(pulsegen_bench), "pulsegen_gate": guarded(pulsegen_gate_bench),
          "track": guarded(track_bench)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the pulsegen or track bench at one corner.")
    parser.add_argument("block", choices=sorted(BLOCKS))
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    return 0 if BLOCKS[args.block](args.corner, args.jobs) else 1


if __name__ == "__main__":
    sys.exit(main())
