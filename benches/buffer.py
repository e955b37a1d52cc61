import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talring import measure  # noqa: E402
from talring.decks import bias_lines  # noqa: E402
from talring.spice import SimulationError, corner_value, run, signoff_inputs, workers  # noqa: E402

TARGET = 5e9
FIRST_BAND = 16
SEARCH_RUNS = 3
NOMINAL_STOP = 1.2e-9
NOMINAL_SETTLE = 0.6e-9
NOMINAL_FREQUENCY_FROM = 0.4e-9
LEAD = 0.1e-9
SETTLE = 0.05e-9
PERIODS = 2
PERIOD_MARGIN = 1.04
STOP_MARGIN = 0.01e-9
RETRY_STOP = 2.3e-9
RETRY_SETTLE = 1.0e-9
SPREAD_LIMIT = 0.3
MAX_STEP = 3e-12
RATIO = 20
DECKS = 8
GROUP = 8


class BenchError(RuntimeError):
    pass


SHARED = {"vdd", "vctrl", "inj"} | {f"coarse{bit}" for bit in range(5)} | {f"ratio{bit}" for bit in range(5)}

STAND_IN = """* stand-in for the divider in the operating point run alone, defined ahead of the cells so that it is the one kept
.subckt divider clk ratio4 ratio3 ratio2 ratio1 ratio0 div vdd vss
Rdiv div vss 10k
.ends"""


def instance(k):
    """Lines of one sample: bias, vtoi, both rings with their buffers, dividers and loads."""
    s = f"_{k}"
    coarse = " ".join(f"coarse{bit}" for bit in range(4, -1, -1))
    ratio = " ".join(f"ratio{bit}" for bit in range(4, -1, -1))
    return [f"* sample {k}"] + bias_lines(s, "{1meg*rscale}") + [
            f"xringa{s} {coarse} 0 0 0 0 0 0 pbias{s} pfine{s} inj outpa{s} outna{s} vringa{s} vdd 0 ring",
            f"xringb{s} {coarse} 0 0 0 0 0 0 pbias{s} pfine{s} inj outpb{s} outnb{s} vringb{s} vdd 0 ring",
            f"xbuffera{s} outpa{s} outna{s} clka{s} vdd 0 buffer",
            f"xbufferb{s} outpb{s} outnb{s} clkout{s} vdd 0 buffer",
            f"xdividera{s} clka{s} {ratio} div{s} vdd 0 divider",
            f"xdividerb{s} clkout{s} {ratio} divb{s} vdd 0 divider",
            f"xtrack{s} 0 outpb{s} late{s} vdd 0 track",
            f"cload{s} clkout{s} 0 5f",
            f"cdiv{s} div{s} 0 0.25f",
            f"cdivb{s} divb{s} 0 0.25f",
            f"clate{s} late{s} 0 0.25f"] + [
            f"Cw_{net}{s} {net}{s} 0 {{1f*wirescale}}"
            for net in ("pbias", "nbias", "pfine", "outpa", "outna", "outpb", "outnb", "clka", "clkout",
                        "div", "divb", "late", "vmid")] + [""]


def deck(header, netlist, band, samples, seed, mismatch, stop, start=None, running=None):
    """Samples of both rings with their buffers and loads. With running (node voltages of sample 0
    in mid-swing, held on every sample through its operating point) each ring oscillates from the
    first time point. With start (node voltages of sample 0 at rest) every sample starts from them,
    held through the operating point, both rings unbalanced and the dividers from zero. With neither
    it is the operating point run with a stand-in divider."""
    lines = [f"* buffer bench, band {band}, {samples} samples",
             f".option seed={seed}",
             f".include {header}",
             f".param mismatch={mismatch}"]
    if start is None and running is None:
        lines.append(STAND_IN)
    lines += [f".include {netlist}",
              f".include {ROOT / 'analog' / 'ring.sp'}",
              ".option method=trap klu",
              "",
              "vsupply vdd 0 {vdd}",
              "vvctrl vctrl 0 {0.5*vdd}",
              "",
              "* band, ratio and the held pulse, static register levels"]
    for name, level in ([(f"coarse{bit}", (band >> bit) & 1) for bit in range(5)]
                        + [(f"ratio{bit}", (RATIO >> bit) & 1) for bit in range(5)] + [("inj", 0)]):
        lines.append(f"v{name} {name} 0 {{{level}*vdd}}")
    lines.append("")
    for k in range(samples):
        lines += instance(k)
    if running is not None:
        # every node is held at the nominal ring's running state through the operating point, so the
        # rings swing from the first time point; a .nodeset on the bias nodes instead sent the
        # operating point of eight samples into gmin stepping
        lines.append("* every sample in the nominal ring's running state")
        for k in range(samples):
            lines += [f".ic v({rename(node, k)})={value:.5f}" for node, value in sorted(running.items())]
        lines += ["* the operating point finds the gates of the held-off injection devices singular without this",
                  ".option rshunt=1e9"]
        lines += [".save " + " ".join(
                      f"v(outpa_{k}) v(outna_{k}) v(outpb_{k}) v(outnb_{k}) v(clka_{k}) v(clkout_{k})"
                      for k in range(samples)),
                  f".tran {MAX_STEP / 3:.3g} {stop:.6g} 0 {MAX_STEP:.3g}"]
    elif start is None:
        lines += ["* a node left with only capacitors and gates stops the operating point without this",
                  ".option rshunt=1e9",
                  "* both rings unbalanced",
                  ".ic v(outpa_0)=0 v(outna_0)={0.5*vdd} v(outpb_0)=0 v(outnb_0)={0.5*vdd}",
                  ".save all",
                  ".tran 1e-13 1e-13"]
    else:
        # held through the operating point rather than uic, which starts every device's internal nodes
        # at zero and kicked pbias above vdd through the stacked ring sources' gates
        lines.append("* every sample starts from the nominal operating point with both rings unbalanced")
        for k in range(samples):
            lines += [f".ic v({rename(node, k)})={value:.5f}" for node, value in sorted(start.items())]
        lines += [".option rshunt=1e9",
                  ".save all",
                  f".tran {MAX_STEP / 3:.3g} {stop:.6g} 0 {MAX_STEP:.3g}"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def rename(node, k):
    return re.sub(r"_0(?=\.|$)", f"_{k}", node, count=1)


def own_voltages(plot, index):
    """Voltages of sample 0's own nodes at one point of a run."""
    voltages = {}
    for name, values in plot.items():
        if not name.startswith("v(") or "#" in name:
            continue
        node = name[2:-1]
        if node in SHARED or not re.search(r"_0(\.|$)", node):
            continue
        voltages[node] = float(values[index])
    return voltages


def node_voltages(plot):
    """Voltages of sample 0's own nodes at the operating point, the stand-in divider's left out."""
    voltages = {node: value for node, value in own_voltages(plot, 0).items()
                if not node.startswith(("xdividera_0.", "xdividerb_0."))}
    for node in ("pbias_0", "vringa_0", "vringb_0", "outpa_0", "outpb_0"):
        if node not in voltages:
            raise BenchError(f"the run saved no voltage for {node}")
    return voltages


def running_state(plot, vdd):
    """Voltages of sample 0's own nodes at the last point of a running nominal sample where both
    clocks are at whole levels and neither rises within LEAD, and the time from that point to the
    later of the two rising edges that follow."""
    t = plot["time"]
    for name in ("v(clka_0)", "v(clkout_0)"):
        if name not in plot:
            raise BenchError(f"the nominal run saved no {name}")
    rising = [measure.crossings(t, plot[name], vdd / 2, "rise") for name in ("v(clka_0)", "v(clkout_0)")]
    settled = np.flatnonzero((np.abs(plot["v(clka_0)"] - vdd / 2) > 0.45 * vdd)
                             & (np.abs(plot["v(clkout_0)"] - vdd / 2) > 0.45 * vdd) & (t > t[-1] / 2))
    for index in settled[::-1]:
        following = [edges[edges > t[index]] for edges in rising]
        if all(edges.size for edges in following):
            leads = [edges[0] - t[index] for edges in following]
            if min(leads) >= LEAD:
                break
    else:
        raise BenchError("the nominal run has no point with both clocks at a whole level "
                         f"at least {LEAD * 1e9:.2f} ns ahead of their next rising edges")
    voltages = own_voltages(plot, index)
    for node in ("outpa_0", "outnb_0", "clka_0", "xringa_0.p2", "xbuffera_0.ya", "xdividera_0.p0"):
        if node not in voltages:
            raise BenchError(f"the nominal run saved no voltage for {node}")
    return voltages, max(leads)


def sample_figures(tran, k, vdd, settle, stop, frequency_from=0.0):
    """Frequency and duty of both rings of sample k, and how far the duty of single periods spreads."""
    t = tran["time"]
    row = {"spread": 0.0}
    for ring, out in (("a", "clka"), ("b", "clkout")):
        diff = tran[f"v(outp{ring}_{k})"] - tran[f"v(outn{ring}_{k})"]
        row[f"f_{ring}"] = measure.frequency(t, diff, 0.0, frequency_from, stop)
        row[f"duty_{ring}"] = measure.duty_cycle(t, tran[f"v({out}_{k})"], vdd / 2, settle, stop)
        rising = measure.crossings(t, tran[f"v({out}_{k})"], vdd / 2, "rise")
        falling = measure.crossings(t, tran[f"v({out}_{k})"], vdd / 2, "fall")
        rising = rising[(rising >= settle) & (rising <= stop)]
        single = []
        for first, second in zip(rising[:-1], rising[1:]):
            fall = falling[(falling > first) & (falling < second)]
            if fall.size != 1:
                raise ValueError(f"{fall.size} falling edges of {out}_{k} in the period from {first:.6g} s")
            single.append((fall[0] - first) / (second - first))
        row["spread"] = max(row["spread"], 100 * float(np.ptp(single)) if len(single) > 1 else np.inf)
    return row


def nominal(header, netlist, vdd, band, folder):
    """One sample without mismatch at a band: its frequencies and duty cycles, and the node voltages
    that every run at this band starts from."""
    text = deck(header, netlist, band, 1, 1, 0, 1e-13)
    start = node_voltages(run(text, folder / f"op_band{band}", "op", 1e-13)[-1])

    start.update({"outpa_0": 0.0, "outna_0": vdd / 2, "outpb_0": 0.0, "outnb_0": vdd / 2})

    text = deck(header, netlist, band, 1, 1, 0, NOMINAL_STOP, start)
    tran = run(text, folder / f"nominal_band{band}", "nominal", NOMINAL_STOP)[-1]
    row = sample_figures(tran, 0, vdd, NOMINAL_SETTLE, NOMINAL_STOP, NOMINAL_FREQUENCY_FROM)
    row["running"], lead = running_state(tran, vdd)
    row["stop"] = seeded_stop(lead, row["f_a"], row["f_b"])
    return row


def seeded_stop(lead, f_a, f_b):
    """End of the seeded runs: two periods of the slower nominal ring after the later first rising
    edge, 4 % longer for samples that run slower than the nominal one."""
    if lead <= 0 or min(f_a, f_b) <= 0:
        raise BenchError(f"no seeded stop from a lead of {lead:.4g} s and rings at {f_a:.4g} and {f_b:.4g} Hz")
    stop = lead + PERIODS * PERIOD_MARGIN / min(f_a, f_b) + STOP_MARGIN

    # whole picoseconds, so that the stop written in the deck is the one that the window reads
    return np.ceil(stop / 1e-12 - 1e-6) * 1e-12


def choose_band(header, netlist, vdd, folder):
    """The band that puts ring B nearest 5 GHz at vctrl = 0.50 vdd, from at most three runs."""
    tried = {}
    band = FIRST_BAND
    for _ in range(SEARCH_RUNS):
        tried[band] = nominal(header, netlist, vdd, band, folder)

        # ring frequency grows about as the 0.6 power of its current
        ratio = TARGET / tried[band]["f_b"]
        guess = int(np.clip(round((8 + band) * ratio ** (1 / 0.6) - 8), 0, 31))
        if guess in tried:
            break
        band = guess
    best = min(tried, key=lambda b: abs(tried[b]["f_b"] - TARGET))
    return best, tried


def seeded(header, netlist, vdd, band, running, first_stop, seed, folder):
    """A deck of GROUP samples, run again for longer if a duty still moves or a clock has fewer
    than two whole periods."""
    for stop, settle in ((first_stop, SETTLE), (RETRY_STOP, RETRY_SETTLE)):
        text = deck(header, netlist, band, GROUP, seed, 1, stop, running=running)
        tran = run(text, folder / f"seed{seed}_{stop * 1e12:.0f}ps", "seeded", stop)[-1]
        try:
            rows = [{"sample": (seed - 1) * GROUP + k, "seed": seed, "instance": k, "stop": stop,
                     **sample_figures(tran, k, vdd, settle, stop)} for k in range(GROUP)]
        except ValueError:
            rows = None
        if rows and max(row["spread"] for row in rows) <= SPREAD_LIMIT:
            return rows
    raise BenchError(f"seed {seed}: a duty cycle had not settled by {RETRY_STOP * 1e9:.1f} ns")


def main():
    header, netlist = signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = corner_value("VDD")

    band, tried = choose_band(header, netlist, vdd, folder)
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        decks = pool.map(lambda seed: seeded(header, netlist, vdd, band, tried[band]["running"],
                                             tried[band]["stop"], seed, folder),
                         range(1, DECKS + 1))
        rows = [row for deck_rows in decks for row in deck_rows]

    print(f"band search at vctrl 0.50 vdd, nominal devices, duty after {NOMINAL_SETTLE * 1e9:.2f} ns")
    print(f"{'band':>5} {'ring A GHz':>11} {'ring B GHz':>11} {'duty A %':>9} {'duty B %':>9}")
    for b, row in sorted(tried.items()):
        print(f"{b:5d} {row['f_a'] / 1e9:11.3f} {row['f_b'] / 1e9:11.3f} {row['duty_a'] * 100:9.2f} "
              f"{row['duty_b'] * 100:9.2f}")
    print(f"band {band}: {DECKS} decks of {GROUP} samples, seeds 1 to {DECKS}, each instance with its own "
          f"offsets, started in the nominal running state, duty at vdd/2 from {SETTLE * 1e9:.2f} to "
          f"{tried[band]['stop'] * 1e9:.3f} ns, two periods after the first rising edges")
    print(f"a deck whose duty of single periods spreads over {SPREAD_LIMIT:.2f} % runs again to "
          f"{RETRY_STOP * 1e9:.2f} ns, measured from {RETRY_SETTLE * 1e9:.2f} ns")
    print(f"{'sample':>6} {'seed':>4} {'inst':>4} {'ring A GHz':>11} {'ring B GHz':>11} {'duty A %':>9} "
          f"{'duty B %':>9} {'spread %':>9} {'stop ns':>8}")
    for row in rows:
        print(f"{row['sample']:6d} {row['seed']:4d} {row['instance']:4d} {row['f_a'] / 1e9:11.3f} "
              f"{row['f_b'] / 1e9:11.3f} {row['duty_a'] * 100:9.2f} {row['duty_b'] * 100:9.2f} "
              f"{row['spread']:9.2f} {row['stop'] * 1e9:8.2f}")

    duties = np.array([[row["duty_a"], row["duty_b"]] for row in rows]) * 100
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {"duty_min_pct": duties.min(),
               "duty_max_pct": duties.max(),
               "duty_sigma_pct": duties.std(),
               "duty_nominal_a_pct": tried[band]["duty_a"] * 100,
               "duty_nominal_b_pct": tried[band]["duty_b"] * 100,
               "ring_b_ghz": tried[band]["f_b"] / 1e9,
               "band": band,
               "cpu_s": usage.ru_utime + usage.ru_stime}
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BenchError, ValueError) as error:
        print(f"buffer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
