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
from talring import clocking, measure, pump  # noqa: E402
from talring.spice import SimulationError, run  # noqa: E402

RUNS = Path(os.environ.get("TALRING_RUNS", "/tmp/talring-blocks"))

PERIOD = 4e-9
FIRST = 1e-9
LEAD = 35e-12
STEP = 5e-12
CYCLES = 15
HELD = 2

RANGE = (0.25, 0.75)
MATCH_LIMIT = 0.05
TRIMS = (0, 3, 7)

CODES = ((10e-9, 130e-9, 0.60), (130e-9, 250e-9, 0.40), (250e-9, 370e-9, 0.50))
RELEASE = 370e-9
PRESET_STOP = 430e-9
SETTLE_TOLERANCE = 1e-3
SETTLE_LIMIT = 100e-9
THEVENIN_LIMIT = 1e3

# pins driven in antiphase in the pins deck, as the pfd drives them
INVERTED = {"vupb", "vdnb"}


def simulate(name, corner, tag, params, tstop=None, mismatch=0, seed=1, options=""):
    """One run of a block deck in its own folder, with the CPU seconds that ngspice took."""
    folder = RUNS / name / corner / tag
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.sp"
    header.write_text(corner_header(corner, {**params, **({"tstop": tstop} if tstop else {})},
                                    mismatch, seed) + (f".option {options}\n" if options else ""))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    plots = run(deck(name, header), folder, name, tstop)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return plots[-1], cpu


def figure(name, value, note=""):
    print(f"{name} = {value:.4g}" + (f" ({note})" if note else ""))


def pin_loads(corner, pins):
    """Capacitance of each named pin at both logic levels, from the pins deck."""
    loads = {pin: [] for pin in pins}
    cpu = 0.0
    for level in (0, 1):
        ac, seconds = simulate("pins", corner, f"level{level}", {"level": level})
        cpu += seconds
        frequency = float(np.real(ac["frequency"][0]))
        for pin, source in pins.items():
            current = ac.get(f"i({source})")
            if current is None:
                raise BenchError(f"the pins deck has no current for {source}")
            drive = -1 if source in INVERTED else 1
            loads[pin].append(pump.capacitance(frequency, -np.asarray(current)[0] / drive))
    return {pin: max(values) for pin, values in loads.items()}, cpu


# pfd with the pump as its load

def pfd_bench(corner, fraction):
    vdd = CORNERS[corner]["vdd"]
    hold_on = FIRST + (CYCLES - 0.5) * PERIOD
    stop = hold_on + HELD * PERIOD
    params = {"first": FIRST, "lead": LEAD, "step": STEP, "holdon": hold_on, "vfraction": fraction}
    tran, cpu = simulate("pfd", corner, f"sweep{fraction:g}", params, stop)
    t = tran["time"]

    ref = measure.crossings(t, tran["v(ref)"], vdd / 2, "rise")
    div = measure.crossings(t, tran["v(div)"], vdd / 2, "rise")
    up = pump.pulses(t, tran["v(up)"], vdd / 2)
    dn = pump.pulses(t, tran["v(dn)"], vdd / 2)
    swept = ref[(ref > FIRST + 0.5 * PERIOD) & (ref < hold_on)]
    if swept.size != CYCLES - 1:
        raise BenchError(f"{swept.size} reference edges in the sweep, not {CYCLES - 1}")
    rows = pump.detector_cycles(swept, div, up, dn, PERIOD)
    charges = pump.charge_per_cycle(t, tran["i(vctrl)"], swept, PERIOD)
    widths = pump.transfer(rows[:, 0], rows[:, 1] - rows[:, 2])
    charge = pump.transfer(rows[:, 0], charges)

    held = ref[ref > hold_on]
    late = np.concatenate([up[up[:, 0] > hold_on, 0], dn[dn[:, 0] > hold_on, 0]])

    print(f"pfd at {corner}: pfd into the pump at trim 3, vctrl held at {fraction:.2f} vdd")
    print(f"{'offset ps':>10} {'up ps':>7} {'dn ps':>7} {'reset ps':>9} {'charge fC':>10}")
    for row, q in zip(rows, charges):
        print(f"{row[0] * 1e12:10.1f} {row[1] * 1e12:7.1f} {row[2] * 1e12:7.1f} "
              f"{row[3] * 1e12:9.1f} {q * 1e15:10.3f}")
    window = (swept[0] - PERIOD / 2, swept[-1] + PERIOD / 2)
    figure("pfd.reset_min_ps", rows[:, 3].min() * 1e12)
    figure("pfd.reset_max_ps", rows[:, 3].max() * 1e12)
    figure("pfd.width_gain", widths["slope"], "up minus dn width over offset")
    figure("pump.charge_gain_ua", charge["slope"] * 1e6, "charge a cycle over offset")
    figure("pump.zero_offset_ps", charge["zero"] * 1e12, "offset of zero net charge")
    figure("pump.linearity_pct", charge["linearity"] * 100,
           f"largest residual over {abs(rows[:, 0]).max() * 1e12:.0f} ps of offset")
    figure("pump.monotonic", int(charge["monotonic"]))
    figure("pfd.held_pulses", late.size, f"up or dn pulses over {held.size} reference edges in hold")
    figure("pfd.supply_ua", measure.average_power(t, tran["i(vdut)"], 1.0, *window) * 1e6,
           "250 MHz")
    figure("pfd.rest_ua", measure.average_power(t, tran["i(vdut)"], 1.0, 0.2e-9, 0.45e-9) * 1e6,
           "hold high, clocks static")
    figure("cp.supply_ua", measure.average_power(t, tran["i(vpump)"], 1.0, *window) * 1e6,
           "pumping at trim 3")

    for pin, edges in (("ref", swept), ("div", div[(div > window[0]) & (div < window[1])])):
        taken = clocking.charge_per_edge(t, tran[f"i(vm{pin})"], edges, 0.2e-9)
        figure(f"pfd.{pin}_ff", taken / vdd * 1e15, "charge a rising edge over vdd")
    loads, pin_cpu = pin_loads(corner, {"hold": "vhold"})
    figure("pfd.hold_ff", loads["hold"] * 1e15, "small signal, hold high")
    print(f"ngspice cpu {cpu:.0f} s for the sweep, {pin_cpu:.0f} s for the pin loads")
    good = (rows[:, 3].min() >= 25e-12 and rows[:, 3].max() <= 50e-12
            and charge["monotonic"] and late.size == 0)
    return good


# cp currents against vctrl, from pulses

LEVELS = (0.25, 0.375, 0.5, 0.625, 0.75)
SEED_LEVELS = (0.25, 0.75)
SEED_TRIM = 3
UNIT = 2.5e-6
PULSE = {"lead": 1e-9, "period": 4e-9, "wshort": 50e-12, "wlong": 250e-12}


def cp_run(corner, trim, level, mismatch=0, seed=1, tag=None):
    """Up and down current, dump offset and idle supply of one pump at one trim and vctrl."""
    bits = {f"t{bit}": (trim >> bit) & 1 for bit in range(3)}
    period = PULSE["period"]
    tag = tag or f"trim{trim}_v{level:g}" + (f"_seed{seed}" if mismatch else "")
    tran, _ = simulate("cp", corner, tag, {**PULSE, **bits, "level": level}, 4 * period, mismatch, seed)
    t = tran["time"]
    edges = PULSE["lead"] + period * np.arange(1, 4)
    charges = pump.charge_per_cycle(t, tran["i(vctrl)"], edges, period)
    up, down = pump.pulse_currents(charges, PULSE["wshort"], PULSE["wlong"])
    quiet = (0.2 * period, PULSE["lead"] + 0.5 * period)
    offset = pump.window_mean(t, tran["v(xcp.dump)"] - tran["v(vctrl)"], *quiet)
    supply = -pump.window_mean(t, tran["i(vpump)"], *quiet)
    return {"trim": trim, "level": level, "seed": seed, "up": up, "down": down,
            "offset": offset, "supply": supply, "charges": charges}


def cp_runs(items, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda item: cp_run(*item), items))


def cp_bench(corner, seeds, jobs):
    vdd = CORNERS[corner]["vdd"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    nominal = cp_runs([(corner, trim, level) for trim in TRIMS for level in LEVELS], jobs)

    print(f"cp at {corner}: up and down currents in uA against vctrl, from pulses of "
          f"{PULSE['wshort'] * 1e12:.0f} and {PULSE['wlong'] * 1e12:.0f} ps")
    print(f"{'vctrl/vdd':>9} " + " ".join(f"{'up' + str(k):>7} {'dn' + str(k):>7}" for k in TRIMS)
          + f" {'dump-vctrl mV':>14}")
    for level in LEVELS:
        rows = [row for row in nominal if row["level"] == level]
        print(f"{level:9.3f} " + " ".join(f"{row['up'] * 1e6:7.2f} {row['down'] * 1e6:7.2f}" for row in rows)
              + f" {max(abs(row['offset']) for row in rows) * 1e3:14.2f}")

    worst = 0.0
    for trim in TRIMS:
        rows = [row for row in nominal if row["trim"] == trim]
        v = np.array([row["level"] * vdd for row in rows])
        up = np.array([row["up"] for row in rows])
        down = np.array([row["down"] for row in rows])
        low, high = pump.mismatch(v, up, down, RANGE[0] * vdd, RANGE[1] * vdd)
        mid = rows[LEVELS.index(0.5)]
        figure(f"cp.trim{trim}_mid_ua", (mid["up"] + mid["down"]) / 2 * 1e6,
               f"target {UNIT * (4 + trim) * 1e6:.1f} uA, up {mid['up'] * 1e6:.2f} and down "
               f"{mid['down'] * 1e6:.2f} at 0.50 vdd")
        figure(f"cp.trim{trim}_min_ua", min(up.min(), down.min()) * 1e6, "over 0.25 to 0.75 vdd")
        figure(f"cp.trim{trim}_max_ua", max(up.max(), down.max()) * 1e6)
        figure(f"cp.trim{trim}_mismatch_pct", max(-low, high) * 100,
               f"(up - dn) / mean spans {low * 100:.2f} to {high * 100:.2f} %")
        worst = max(worst, -low, high)
    figure("cp.mismatch_max_pct", worst * 100, "trims 0, 3, 7 over 0.25 to 0.75 vdd")
    figure("cp.dump_offset_max_mv", max(abs(row["offset"]) for row in nominal) * 1e3,
           "dump against vctrl with the pump idle")
    idle = [row for row in nominal if row["trim"] == 3 and row["level"] == 0.5][0]
    figure("cp.idle_supply_ua", idle["supply"] * 1e6, "trim 3, the same when pumping")

    if seeds:
        items = [(corner, SEED_TRIM, level, 1, seed) for seed in range(1, seeds + 1) for level in SEED_LEVELS]
        items.append((corner, SEED_TRIM, SEED_LEVELS[-1], 1, 1, "repeat_seed1"))
        seeded = cp_runs(items, jobs)
        again = seeded.pop()
        first = [row for row in seeded if row["seed"] == 1 and row["level"] == SEED_LEVELS[-1]][0]
        if not np.array_equal(first["charges"], again["charges"]):
            raise BenchError("seed 1 gave different charges on a second run, so the seeds do not repeat")
        per_seed = []
        for seed in range(1, seeds + 1):
            rows = [row for row in seeded if row["seed"] == seed]
            per_seed.append(max(abs(row["up"] - row["down"]) / ((row["up"] + row["down"]) / 2) for row in rows))
        per_seed = np.array(per_seed)
        print(f"seeded runs at trim {SEED_TRIM}, vctrl at {' and '.join(f'{x:.2f}' for x in SEED_LEVELS)} vdd")
        print(f"{'seed':>5} {'worst %':>8} {'dump-vctrl mV':>14}")
        for seed, value in zip(range(1, seeds + 1), per_seed):
            offsets = [row["offset"] for row in seeded if row["seed"] == seed]
            print(f"{seed:5d} {value * 100:8.2f} {max(offsets, key=abs) * 1e3:14.2f}")
        figure("cp.mismatch_seeded_max_pct", per_seed.max() * 100,
               f"worst of {seeds} seeds, trim {SEED_TRIM} at the ends of 0.25 to 0.75 vdd")
        figure("cp.mismatch_seeded_mean_pct", per_seed.mean() * 100)
        figure("cp.mismatch_seeded_sigma_pct", np.sqrt(np.mean([
            ((row["up"] - row["down"]) / ((row["up"] + row["down"]) / 2)) ** 2 for row in seeded])) * 100,
            "rms of (up - dn) / mean over every seeded run")
        figure("cp.seeds_over_limit", int(np.count_nonzero(per_seed > MATCH_LIMIT)),
               f"of {seeds} above {MATCH_LIMIT * 100:.0f} %")
        figure("cp.seed_repeat", 1, "seed 1 ran twice with identical charges")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    loads, pin_cpu = pin_loads(corner, {"up": "vup", "upb": "vupb", "dn": "vdn", "dnb": "vdnb",
                                        "trim2": "vtrim2"})
    for pin, value in loads.items():
        figure(f"cp.{pin}_ff", value * 1e15, "larger of the two logic levels")
    runs = len(nominal) + (2 * seeds + 1 if seeds else 0)
    print(f"ngspice cpu {cpu:.0f} s for {runs} pulse runs, {pin_cpu:.0f} s for the pin loads")
    return worst <= MATCH_LIMIT


# cp balance loop after steps of vctrl

STEPS = ((10e-9, 1e-6, 0.25), (1e-6, 2e-6, 0.75), (2e-6, 3e-6, 0.50))
STEP_TOLERANCE = 2e-3


def cp_step_bench(corner):
    # at ss and 0 C the step to 0.75 vdd collapses the time step at the default reltol, so a run
    # that stops there runs once more at reltol 1e-4, the tighter setting, and says so
    try:
        tran, cpu = simulate("cp_step", corner, "steps", {}, STEPS[-1][1])
    except SimulationError as error:
        log = RUNS / "cp_step" / corner / "steps" / "cp_step.log"
        if not log.is_file() or "Timestep too small" not in log.read_text(errors="replace"):
            raise
        print(f"cp step at {corner}: {error}; run again at reltol 1e-4")
        tran, cpu = simulate("cp_step", corner, "steps_reltol", {}, STEPS[-1][1], options="reltol=1e-4")
    t = tran["time"]
    offset = tran["v(xcp.dump)"] - tran["v(vctrl)"]
    print(f"cp step at {corner}: idle pump at trim 3, vctrl stepped, dump against vctrl")
    worst = 0.0
    for start, stop, level in STEPS:
        inside = (t >= start) & (t <= stop)
        final = pump.window_mean(t, offset, stop - 20e-9, stop)
        settle = measure.settle_time(t[inside], offset[inside], final, STEP_TOLERANCE) - start
        figure(f"cp.step{round(level * 100)}_settle_ns", settle * 1e9,
               f"dump within {STEP_TOLERANCE * 1e3:.0f} mV of its final offset after the step to {level:.2f} vdd")
        figure(f"cp.step{round(level * 100)}_offset_mv", final * 1e3, "final dump offset")
        worst = max(worst, settle)
    print(f"ngspice cpu {cpu:.0f} s")
    return worst < STEPS[0][1] - STEPS[0][0]


# lpf elements from its admittance

def lpf_bench(corner):
    ac, cpu = simulate("lpf", corner, "ac", {})
    frequency = np.real(np.asarray(ac["frequency"]))
    admittance = -np.asarray(ac["i(vdrive)"])
    low, high = np.argmin(frequency), np.argmax(frequency)
    r, c1, c2 = pump.filter_elements(frequency[low], admittance[low], frequency[high], admittance[high])
    print(f"lpf at {corner}: elements from the admittance at {frequency[low]:.3g} and "
          f"{frequency[high]:.3g} Hz")
    figure("lpf.r_kohm", r / 1e3)
    figure("lpf.c1_pf", c1 * 1e12)
    figure("lpf.c2_pf", c2 * 1e12)
    figure("lpf.zero_mhz", 1 / (2 * np.pi * r * c1) / 1e6)
    figure("lpf.pole_mhz", (c1 + c2) / (2 * np.pi * r * c1 * c2) / 1e6)
    print(f"ngspice cpu {cpu:.2f} s")
    return True


# preset ladder, switches and hold

def preset_bench(corner):
    vdd = CORNERS[corner]["vdd"]
    tran, cpu = simulate("preset", corner, "codes", {}, PRESET_STOP)
    t = tran["time"]
    good = True

    print(f"preset at {corner}: codes 11, 01, 10 for 120 ns each from vctrl and vc1 at 0 V, then released")
    print(f"{'tap/vdd':>8} {'vctrl/vdd':>10} {'vc1/vdd':>8} {'settle ns':>10} {'supply uA':>10}")
    for start, stop, tap in CODES:
        finals = {}
        settle = 0.0
        for node in ("vctrl", "vc1"):
            finals[node] = pump.window_mean(t, tran[f"v({node})"], stop - 10e-9, stop)
            inside = (t >= start) & (t <= stop)
            settle = max(settle, measure.settle_time(t[inside], tran[f"v({node})"][inside], finals[node],
                                                     SETTLE_TOLERANCE) - start)
        current = -pump.window_mean(t, tran["i(vddp)"], stop - 50e-9, stop)
        print(f"{tap:8.2f} {finals['vctrl'] / vdd:10.4f} {finals['vc1'] / vdd:8.4f} {settle * 1e9:10.1f} "
              f"{current * 1e6:10.1f}")
        name = f"preset.tap{round(tap * 100)}"
        figure(f"{name}_error_pct", (finals["vctrl"] / vdd - tap) * 100, "of vdd, vctrl")
        figure(f"{name}_settle_ns", settle * 1e9, f"to {SETTLE_TOLERANCE * 1e3:.0f} mV, vctrl and vc1")
        figure(f"{name}_supply_ua", current * 1e6)
        good &= settle <= SETTLE_LIMIT

    # hold against the code bits at the preset pins
    p1_rise = measure.crossings(t, tran["v(preset1)"], vdd / 2, "rise")
    p1_fall = measure.crossings(t, tran["v(preset1)"], vdd / 2, "fall")
    hold_rise = measure.crossings(t, tran["v(hold)"], vdd / 2, "rise")
    hold_fall = measure.crossings(t, tran["v(hold)"], vdd / 2, "fall")
    if hold_rise.size != 1 or hold_fall.size != 1:
        raise BenchError(f"hold rose {hold_rise.size} and fell {hold_fall.size} times, not once each")
    figure("preset.hold_rise_ps", (hold_rise[0] - p1_rise[0]) * 1e12, "from code 11")
    figure("preset.hold_fall_ps", (hold_fall[0] - p1_fall[-1]) * 1e12, "from code 00")

    final = pump.window_mean(t, tran["v(vctrl)"], CODES[-1][1] - 10e-9, CODES[-1][1])
    after = pump.window_mean(t, tran["v(vctrl)"], RELEASE + 20e-9, RELEASE + 30e-9)
    end = pump.window_mean(t, tran["v(vctrl)"], PRESET_STOP - 10e-9, PRESET_STOP)
    released = -pump.window_mean(t, tran["i(vddp)"], PRESET_STOP - 30e-9, PRESET_STOP)
    figure("preset.release_step_mv", (after - final) * 1e3, "vctrl 20 ns after release, from the 0.50 tap")
    figure("preset.release_drift_mv", (end - after) * 1e3, "vctrl over the following 35 ns")
    figure("preset.released_supply_ua", released * 1e6, "ladder off, vmid divider on")

    worst = 0.0
    for code, (_, _, tap) in zip((3, 1, 2), CODES):
        ac, seconds = simulate("preset_r", corner, f"code{code}", {"b1": code >> 1, "b0": code & 1,
                                                                  "tap": tap})
        cpu += seconds
        for node, source in (("vctrl", "vctrla"), ("vc1", "vc1b")):
            conductance = float(np.real(-np.asarray(ac[f"i({source})"])[0]))
            if conductance <= 0:
                raise BenchError(f"the preset does not drive {node} at code {code:02b}")
            figure(f"preset.tap{round(tap * 100)}_{node}_ohm", 1 / conductance,
                   "source resistance, the other node open")
            worst = max(worst, 1 / conductance)
    good &= worst <= THEVENIN_LIMIT

    loads, pin_cpu = pin_loads(corner, {"preset1": "vp1", "preset0": "vp0"})
    for pin, value in loads.items():
        figure(f"preset.{pin}_ff", value * 1e15, "larger of the two logic levels")
    print(f"ngspice cpu {cpu:.0f} s for the codes, {pin_cpu:.0f} s for the pin loads")
    return good


BLOCKS = ("pfd", "cp", "cp_step", "lpf", "preset")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a pump-path block bench at one corner.")
    parser.add_argument("block", choices=BLOCKS)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--seeds", type=int, default=64, help="mismatch seeds of the cp bench")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once in the cp bench")
    parser.add_argument("--vctrl", type=float, default=0.5, help="vctrl of the pfd bench as a fraction of vdd")
    args = parser.parse_args(argv)
    try:
        if args.block == "pfd":
            passed = pfd_bench(args.corner, args.vctrl)
        elif args.block == "cp":
            passed = cp_bench(args.corner, args.seeds, args.jobs)
        elif args.block == "cp_step":
            passed = cp_step_bench(args.corner)
        elif args.block == "lpf":
            passed = lpf_bench(args.corner)
        else:
            passed = preset_bench(args.corner)
    except (SimulationError, BenchError, ValueError) as error:
        print(f"{args.block} at {args.corner}: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
