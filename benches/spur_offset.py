import resource
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import injection as bench_decks
from talring import clkout, injection, measure, spur_window
from talring.spice import workers

RATIO = 20
LIMIT = -35.0

# two run-in periods and four measured, then a gap whose last period gives the frequency that the
# search reads; ring B still recovers from the pulses over the first period of a gap. The middle run
# lies near the null, where the single-period level takes a period longer to settle within 0.5 dB.
RUN_IN = 2
MIDDLE_RUN_IN = 3
MEASURED = 4
GAP_PERIODS = 2
READ_PERIODS = 1

# the outer runs lie this far either side of the least spur, where it is near -31 dBc
SPAN = 1.3e-3
FURTHER = 0.7e-3
CLOSE = 0.2e-3
REACH_CODES = (31, -32)


class SpurOffsetError(ValueError):
    pass


def locked_run(bench, result, error, tag, gap=0, run_in=RUN_IN):
    """Ring B locked error fast of N times the reference, then gap periods with its pulses held off.

    The pulses run run_in and MEASURED reference periods from the lock phase
    that the transfer gives for the error. The spur comes from clkout's spectrum over
    the last MEASURED of them, and the gap's frequency, taken from ring B's
    own outputs over its last READ_PERIODS, is returned against the free
    run's.
    """
    band, f_free = result["band"], result["frequency"]
    periods = run_in + MEASURED
    period = bench_decks.on_grid(RATIO / (f_free / (1 + error)))
    # an error that no single pulse corrects starts at the lock phase, and the run-in takes it up
    try:
        offset = injection.steady_offset(result["offsets"], result["steps"], -RATIO * error)
    except ValueError:
        offset = 0.0
    phase = float((result["lock"] + offset) % 1.0)
    first = bench_decks.on_grid(injection.phase_time(result["rising"], 1 / f_free, phase, bench_decks.FIRST_PULSE)
                                - result["ref_delay"])
    edges = first + period * np.arange(periods + gap + 1)
    stop = edges[-1] + 1.25 / f_free

    # inj_en falls while the reference is low after the last pulse, so the latch holds every later one off
    enable = "0"
    if gap:
        off = bench_decks.on_grid(edges[periods] + 0.75 * period)
        enable = bench_decks.pwl([(0.0, 0.0), (off, 0.0), (off + bench_decks.EDGE, bench.vdd)])
    body = bench_decks.instance("b", band, 0, bench.vdd, "single", False)
    body += [f"vref ref_in 0 {bench_decks.reference(edges, bench.vdd, period / 2)}", f"ven en_in 0 {enable}"]
    tran, _ = bench.simulate(tag, body, stop, bench_decks.LOCK_STEP,
                             saves=["v(outpb_b)", "v(outnb_b)", "v(xb.ref)", "v(xb.inj)", "v(clkout_b)"],
                             rings=["b_b"], guess=result["start"])
    t = tran["time"]
    reference = measure.crossings(t, tran["v(xb.ref)"], bench.vdd / 2, "rise")
    if reference.size != edges.size:
        raise SpurOffsetError(f"{tag}: {reference.size} reference edges reached the pulse generator, "
                              f"not {edges.size}")
    pulses = measure.crossings(t, tran["v(xb.inj)"], bench.vdd / 2, "rise")
    if pulses.size != periods + 1:
        raise SpurOffsetError(f"{tag}: {pulses.size} pulses, not {periods + 1}")

    clock = tran["v(clkout_b)"]
    rising = clkout.edges(t, clock, bench.vdd, "rise")
    pulsed = reference[:periods + 1]
    try:
        levels = clkout.period_levels(t, clock, 1 / period, RATIO, pulsed[run_in], MEASURED)
        spur = clkout.spur_dbc(t, clock, 1 / period, RATIO, pulsed[run_in], MEASURED)
        shift = injection.between_pulses(rising, pulsed[run_in:], 1 / f_free, RATIO)
        count = injection.count_locked(rising, pulsed, MEASURED)
    except ValueError as error_text:
        raise SpurOffsetError(f"{tag}: {error_text}") from None
    if not spur_window.steady(levels):
        raise SpurOffsetError(f"{tag}: the last four single-period levels "
                              f"{', '.join(f'{level:.2f}' for level in levels)} dBc spread 0.5 dB or more")
    if count != MEASURED * RATIO:
        raise SpurOffsetError(f"{tag}: clkout counts {count} edges over {MEASURED} periods, "
                              f"not {MEASURED * RATIO}")
    row = {"error": error, "spur": spur, "levels": levels, "shift": shift, "count": count}
    if gap:
        differential = bench_decks.differential(tran, "b")
        window = reference[-READ_PERIODS - 1], reference[-1]
        row["gap"] = measure.frequency(t, differential, 0.0, *window) / f_free - 1
    return row


def reach(bench, band, trim):
    """trim_b at the ends of its reach, as ring B's change against code 0 of the bench's own trim pairs."""
    rows, _, _ = bench.pair_run("trim_reach", band, REACH_CODES, 0, start=trim["start"])
    return {code: (f_b / f_a) / trim["ratio"] - 1 for code, (f_a, f_b) in zip(REACH_CODES, rows)}


def read_offset(error, gap):
    """The offset that a gap reads for a ring B error fast of N times the reference in the free run."""
    return (1 + error) * (1 + gap) - 1


def report(bench, result, trim, shift, mismatch_3sigma):
    """Print the spur against the offset that a gap reads at N = 20, its window, and trim_b's reach.

    The first run sits where the bench's pulses' shift puts ring B between
    pulses at N times the reference, and ends in a gap. Its own shift places
    the other two SPAN either side, and one more at that middle where the
    first lies more than CLOSE from it. A side whose outer run stays under
    the limit takes one more run FURTHER out.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(workers()) as pool:
        reach_job = pool.submit(reach, bench, result["band"], trim)
        first = pool.submit(locked_run, bench, result, round(-shift, 4), "spur_offset_0", GAP_PERIODS,
                            MIDDLE_RUN_IN).result()
        middle = round(-first["shift"], 4)
        runs = [(middle - SPAN, RUN_IN), (middle + SPAN, RUN_IN)]
        if abs(first["error"] - middle) > CLOSE:
            runs.append((middle, MIDDLE_RUN_IN))
        jobs = [pool.submit(locked_run, bench, result, error, f"spur_offset_{index + 1}", 0, run_in)
                for index, (error, run_in) in enumerate(runs)]
        rows = [first] + [job.result() for job in jobs]
        reached = reach_job.result()
    rows.sort(key=lambda row: row["error"])
    for outer, side in ((rows[0], -1), (rows[-1], 1)):
        if outer["spur"] < LIMIT:
            rows.append(locked_run(bench, result, outer["error"] + side * FURTHER, f"spur_offset_{len(rows)}"))
    rows.sort(key=lambda row: row["error"])

    # the spur is least where ring B between pulses runs at N times the reference
    gap = first["gap"]
    optimum = (1 + gap) / (1 + first["shift"]) - 1
    offsets = np.array([read_offset(row["error"], gap) for row in rows])
    spurs = np.array([row["spur"] for row in rows])
    try:
        found = spur_window.null_window(optimum, offsets, spurs, LIMIT)
    except ValueError as error:
        raise SpurOffsetError(f"spur against ring B's offset: {error}") from None
    least = int(np.argmin(spurs))

    print(f"spur on clkout against ring B's offset at N = {RATIO}, band {result['band']}: read is what a gap "
          f"reads, ring B {gap * 100:+.4f} % from its free run after {GAP_PERIODS} periods without pulses, "
          f"free is against the free run of {result['frequency'] / 1e9:.4f} GHz")
    print(f"{'read %':>8} {'free %':>8} {'between pulses %':>17} {'spur dBc':>9} {'count':>6}  single periods dBc")
    for offset, row in zip(offsets, rows):
        pulsed = (1 + row["error"]) * (1 + row["shift"]) - 1
        print(f"{offset * 100:8.3f} {row['error'] * 100:8.3f} {pulsed * 100:17.3f} {row['spur']:9.2f} "
              f"{row['count']:6d}  {' '.join(f'{level:.2f}' for level in row['levels'])}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = [
        ("spur_optimum_read_pct", optimum * 100, "offset read by a gap at which ring B between pulses runs at N "
                                                 "times the reference"),
        ("spur_window_low_pct", found["low"] * 100,
         f"read offset where the spur crosses {LIMIT:g} dBc, interpolated in amplitude from none at the optimum"),
        ("spur_window_high_pct", found["high"] * 100,
         f"least {spurs[least]:.2f} dBc measured at {offsets[least] * 100:.3f} %"),
        ("trimb_reach_up_pct", reached[31] * 100,
         f"trim_b +31 against 0, mismatch_3sigma_pct {mismatch_3sigma * 100:.3f}"),
        ("trimb_reach_down_pct", reached[-32] * 100, "trim_b -32 against 0"),
        ("spur_offset_cpu_s", usage.ru_utime + usage.ru_stime - before.ru_utime - before.ru_stime,
         f"{len(rows)} locked runs and the trim pairs"),
    ]
    for name, value, note in figures:
        print(f"{name} = {value:.4g} ({note})")
