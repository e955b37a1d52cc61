import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from talring import clocking, measure  # noqa: E402
from talring.spice import SimulationError, run  # noqa: E402

BENCHES = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "blocks"

CORNERS = {
    "tt": {"model": "7nm_TT.pm", "vdd": 0.700, "temp": 25, "rscale": 1.0, "cscale": 1.0},
    "ss": {"model": "7nm_SS.pm", "vdd": 0.665, "temp": 100, "rscale": 1.2, "cscale": 1.2},
    "ff": {"model": "7nm_FF.pm", "vdd": 0.735, "temp": 0, "rscale": 0.8, "cscale": 0.8},

    # crossings run once outside ci
    "ss_cold": {"model": "7nm_SS.pm", "vdd": 0.665, "temp": 0, "rscale": 1.2, "cscale": 1.2},
    "ff_hot": {"model": "7nm_FF.pm", "vdd": 0.665, "temp": 100, "rscale": 0.8, "cscale": 0.8},
    "ss_cold_rc": {"model": "7nm_SS.pm", "vdd": 0.665, "temp": 0, "rscale": 0.8, "cscale": 0.8},
    "ff_hot_rc": {"model": "7nm_FF.pm", "vdd": 0.665, "temp": 100, "rscale": 1.2, "cscale": 1.2},
}


class BenchError(RuntimeError):
    pass


def corner_header(corner, params, mismatch=0, seed=1, wirescale=1.0):
    """The corner.sp that a block deck includes first."""
    setting = CORNERS[corner]
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the ASAP7 models cannot be found")
    model = Path(root) / "asap7" / "models" / "ngspice" / setting["model"]
    if not model.is_file():
        raise BenchError(f"the model file is missing: {model}")
    lines = [f".param vdd={setting['vdd']} rscale={setting['rscale']} cscale={setting['cscale']} "
             f"wirescale={wirescale} mismatch={mismatch}",
             f".include {model}",
             f".option temp={setting['temp']} seed={seed}"]
    lines += [f".param {name}={value:.9g}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def deck(name, header_path):
    """A block deck with its corner header and project includes made absolute."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"no block deck {path}")
    text = path.read_text()
    if ".include corner.sp" not in text:
        raise BenchError(f"{path} does not include corner.sp")
    text = text.replace(".include corner.sp", f".include {header_path}")
    return re.sub(r"^\.include (analog/\S+)", lambda m: f".include {ROOT / m.group(1)}", text,
                  flags=re.M)


def simulate(name, corner, tag, params, tstop, mismatch=0, seed=1):
    folder = BUILD / name / corner / tag
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.sp"
    header.write_text(corner_header(corner, {**params, "tstop": tstop}, mismatch, seed))
    wall = time.time()
    plots = run(deck(name, header), folder, name, tstop)
    return plots[-1], time.time() - wall


def parallel(function, items, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(function, items))


# divider

DIVIDER_RATIOS = range(14, 25)
DIVIDER_CLOCKS = (7e9, 3.2e9)
DIVIDER_SETTLE = 2
DIVIDER_WINDOW = 4


def ratio_bits(ratio):
    return {f"r{bit}": (ratio >> bit) & 1 for bit in range(5)}


def divider_run(corner, fclk, ratio, prefix=""):
    period = 1 / fclk
    start = DIVIDER_SETTLE * ratio * period + 0.5 * period
    stop = start + DIVIDER_WINDOW * ratio * period
    tag = f"{prefix}n{ratio}_{fclk / 1e9:g}ghz"
    tran, wall = simulate("divider", corner, tag, {"fclk": fclk, **ratio_bits(ratio)}, stop + 20e-12)
    vdd = CORNERS[corner]["vdd"]
    t = tran["time"]
    div_rise = measure.crossings(t, tran["v(div)"], vdd / 2, "rise")
    clk_rise = measure.crossings(t, tran["v(clk)"], vdd / 2, "rise")
    inside = div_rise[(div_rise >= start) & (div_rise < stop)]
    count = measure.count_edges(div_rise, start, stop) if div_rise.size else 0
    try:
        cycles = clocking.cycles_between(inside, period)
    except ValueError:
        cycles = np.array([], dtype=int)
    delays = clocking.delays_after(clk_rise, inside) if inside.size else np.array([])
    return {"corner": corner, "fclk": fclk, "ratio": ratio, "count": count,
            "expected": DIVIDER_WINDOW, "cycles": cycles, "delays": delays,
            "tran": tran, "window": (start, stop), "wall": wall}


def divider_power(corner, prefix=""):
    """Supply current at 5 GHz and ratio 20, and the charge the clock pin takes."""
    result = divider_run(corner, 5e9, 20, prefix)
    tran = result["tran"]
    t = tran["time"]
    start, stop = result["window"]
    inside = (t >= start) & (t <= stop)
    current = -np.trapezoid(tran["i(vdut)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])

    # charge into the clock pin over each rising edge, a quarter period either side
    vdd = CORNERS[corner]["vdd"]
    rising = measure.crossings(t, tran["v(clk)"], vdd / 2, "rise")
    rising = rising[(rising >= start) & (rising <= stop)]
    charge = clocking.charge_per_edge(t, tran["i(vclk)"], rising, 0.25 / 5e9)
    return current, charge / vdd, result


def divider_bench(corner, jobs, ratios=DIVIDER_RATIOS):
    runs = [(corner, fclk, ratio) for fclk in DIVIDER_CLOCKS for ratio in ratios]
    results = parallel(lambda item: divider_run(*item), runs, jobs)
    current, cin, nominal = divider_power(corner)
    failures = 0
    print(f"divider at {corner}: div rising edges over {DIVIDER_WINDOW} periods")
    print(f"{'clk GHz':>8} {'ratio':>5} {'count':>5} {'period in clk cycles':>21} "
          f"{'clk to div ps':>14} {'result':>6}")
    for result in results:
        cycles = result["cycles"]
        good = (result["count"] == result["expected"] and cycles.size == result["expected"] - 1
                and np.all(cycles == result["ratio"]))
        failures += not good
        spread = (f"{cycles.min()} to {cycles.max()}" if cycles.size else "none")
        delay = (f"{result['delays'].mean() * 1e12:.1f}" if result["delays"].size else "none")
        print(f"{result['fclk'] / 1e9:8.1f} {result['ratio']:5d} {result['count']:5d} {spread:>21} "
              f"{delay:>14} {'pass' if good else 'FAIL':>6}")
    delays = np.concatenate([r["delays"] for r in results if r["fclk"] == DIVIDER_CLOCKS[0]])
    print(f"divider.clk_to_div_ps = {delays.mean() * 1e12:.2f} (spread {np.ptp(delays) * 1e12:.2f} "
          f"over every ratio at {DIVIDER_CLOCKS[0] / 1e9:g} GHz)")
    print(f"divider.supply_ua = {current * 1e6:.1f} (5 GHz, ratio 20)")
    print(f"divider.clk_input_ff = {cin * 1e15:.2f} (charge a rising edge over vdd)")
    print(f"divider.failures = {failures}")
    print(f"ngspice wall time {sum(r['wall'] for r in results) + nominal['wall']:.0f} s over "
          f"{len(results) + 1} runs")
    return failures == 0


# buffer

BUFFER_FREQUENCY = 5e9
BUFFER_FIRST_BAND = 16
BUFFER_SETTLE = 2.5e-9
BUFFER_WINDOW = 2.5e-9
BUFFER_VRING = (0.35, 0.45, 0.55)
BUFFER_STANDIN_PERIODS = 12


def buffer_ring_run(corner, band, seed, mismatch, cdiv):
    params = {f"c{bit}": (band >> bit) & 1 for bit in range(5)}
    params["cdiv"] = cdiv
    stop = BUFFER_SETTLE + BUFFER_WINDOW
    tag = f"band{band}_seed{seed}" if mismatch else f"band{band}_nominal"
    tran, wall = simulate("buffer", corner, tag, params, stop, mismatch, seed)
    t = tran["time"]
    vdd = CORNERS[corner]["vdd"]
    row = {"seed": seed, "band": band, "wall": wall}
    for ring, out in (("a", "clka"), ("b", "clkout")):
        diff = tran[f"v(outp{ring})"] - tran[f"v(outn{ring})"]
        row[f"f_{ring}"] = measure.frequency(t, diff, 0.0, BUFFER_SETTLE, stop)
        row[f"duty_{ring}"] = measure.duty_cycle(t, tran[f"v({out})"], vdd / 2, BUFFER_SETTLE, stop)
        row[f"ring_duty_{ring}"] = measure.duty_cycle(t, diff, 0.0, BUFFER_SETTLE, stop)
        inside = t >= BUFFER_SETTLE
        row[f"vring_{ring}"] = np.trapezoid(tran[f"v(vring{ring})"][inside], t[inside]) / BUFFER_WINDOW
        row[f"i_{ring}"] = -np.trapezoid(tran[f"i(vbuf{ring})"][inside], t[inside]) / BUFFER_WINDOW
    return row


def buffer_band(corner, cdiv):
    """The band that puts ring B nearest 5 GHz at vctrl 0.50 vdd, from at most three runs."""
    tried = {}
    band = BUFFER_FIRST_BAND
    for _ in range(3):
        tried[band] = buffer_ring_run(corner, band, 0, 0, cdiv)

        # ring frequency grows about as the 0.6 power of its current
        ratio = BUFFER_FREQUENCY / tried[band]["f_b"]
        guess = int(np.clip(round((8 + band) * ratio ** (1 / 0.6) - 8), 0, 31))
        if guess in tried:
            break
        band = guess
    best = min(tried, key=lambda b: abs(tried[b]["f_b"] - BUFFER_FREQUENCY))
    return best, tried


def buffer_standin_run(corner, vring):
    fring = 5e9
    stop = (BUFFER_STANDIN_PERIODS + 0.5) / fring
    start = 4 / fring
    tran, wall = simulate("buffer_vring", corner, f"vring{vring:g}", {"vring": vring, "fring": fring},
                          stop)
    t = tran["time"]
    vdd = CORNERS[corner]["vdd"]
    duty = measure.duty_cycle(t, tran["v(out)"], vdd / 2, start, stop)

    # charge into inp over each of its rising edges, a quarter period either side
    rising = measure.crossings(t, tran["v(inp)"] - tran["v(inn)"], 0.0, "rise")
    rising = rising[rising >= start]
    charge = clocking.charge_per_edge(t, tran["i(vinp)"], rising, 0.25 / fring)
    inside = t >= start
    current = -np.trapezoid(tran["i(vbuf)"][inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return {"vring": vring, "duty": duty, "cin": charge / vring, "current": current,
            "wall": wall}


def buffer_bench(corner, jobs, seeds):
    standin = parallel(lambda vring: buffer_standin_run(corner, vring), BUFFER_VRING, jobs)
    print(f"buffer at {corner} on stand-in edges, 5 GHz, 5 fF load")
    print(f"{'vring V':>8} {'duty %':>7} {'input fF':>9} {'supply uA':>10}")
    for row in standin:
        print(f"{row['vring']:8.2f} {row['duty'] * 100:7.2f} {row['cin'] * 1e15:9.2f} "
              f"{row['current'] * 1e6:10.1f}")

    cdiv = divider_power(corner, "buffer_load_")[1]
    band, tried = buffer_band(corner, cdiv)
    nominal = tried[band]
    runs = [(seed, 1) for seed in range(1, seeds + 1)]
    seeded = parallel(lambda item: buffer_ring_run(corner, band, item[0], item[1], cdiv), runs, jobs)
    rows = [nominal] + seeded
    print(f"buffer at {corner} on both rings, band {band} (ring B nearest 5 GHz of bands "
          f"{', '.join(str(b) for b in sorted(tried))}), vctrl 0.50 vdd; ring A "
          f"into {cdiv * 1e15:.2f} fF of divider clock pin, ring B into 5 fF")
    print(f"{'seed':>5} {'ring':>4} {'f GHz':>6} {'vring V':>8} {'ring duty %':>12} {'duty %':>7} "
          f"{'supply uA':>10}")
    for row in rows:
        for ring in ("a", "b"):
            label = "nom" if row is nominal else str(row["seed"])
            print(f"{label:>5} {ring.upper():>4} {row[f'f_{ring}'] / 1e9:6.3f} {row[f'vring_{ring}']:8.3f} "
                  f"{row[f'ring_duty_{ring}'] * 100:12.2f} {row[f'duty_{ring}'] * 100:7.2f} "
                  f"{row[f'i_{ring}'] * 1e6:10.1f}")
    if seeded:
        duties = np.array([[row["duty_a"], row["duty_b"]] for row in seeded]) * 100
        print(f"buffer.duty_min_pct = {duties.min():.2f} ({len(seeded)} seeds, both rings)")
        print(f"buffer.duty_max_pct = {duties.max():.2f}")
        print(f"buffer.duty_sigma_pct = {duties.std():.2f}")
    print(f"buffer.duty_nominal_pct = {nominal['duty_b'] * 100:.2f} (ring B), "
          f"{nominal['duty_a'] * 100:.2f} (ring A)")
    print(f"buffer.supply_ua = {nominal['i_b'] * 1e6:.1f} (ring B, 5 fF)")
    print(f"buffer.input_ff = {max(row['cin'] for row in standin) * 1e15:.2f} (inp, largest over vring)")
    searched = list(tried.values())
    print(f"ngspice wall time {sum(row['wall'] for row in seeded + searched + standin):.0f} s over "
          f"{len(seeded) + len(searched) + len(standin)} runs, plus the divider pin run")
    return True


BLOCKS = {"divider": divider_bench, "buffer": buffer_bench}


def main(argv=None):
    # the injection benches import this module, so they are looked up only here
    from injection import BLOCKS as injection_blocks
    blocks = {**BLOCKS, **injection_blocks}

    parser = argparse.ArgumentParser(description="Run a block bench at one corner.")
    parser.add_argument("block", choices=sorted(blocks))
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--seeds", type=int, default=64, help="mismatch seeds of the buffer bench")
    parser.add_argument("--ratios", type=int, nargs="+", default=list(DIVIDER_RATIOS),
                        help="ratios of the divider bench")
    args = parser.parse_args(argv)
    if any(ratio not in DIVIDER_RATIOS for ratio in args.ratios):
        parser.error(f"ratios must lie in {DIVIDER_RATIOS.start} to {DIVIDER_RATIOS.stop - 1}")
    try:
        if args.block == "buffer":
            passed = buffer_bench(args.corner, args.jobs, args.seeds)
        elif args.block == "divider":
            passed = divider_bench(args.corner, args.jobs, args.ratios)
        else:
            passed = blocks[args.block](args.corner, args.jobs)
    except (SimulationError, BenchError, ValueError) as error:
        print(f"{args.block} at {args.corner}: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
