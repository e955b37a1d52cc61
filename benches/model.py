import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BENCHES))

import loop  # noqa: E402
import model_pulses  # noqa: E402
from loop import BenchError, signal, static_bits  # noqa: E402
from talring import injection, measure, params, pll, system  # noqa: E402
from talring.system import ModelError  # noqa: E402
from talring.spice import SimulationError, corner_value, run, signoff_inputs, workers  # noqa: E402

FREF = 250e6
RATIOS = (14, 20, 24)
NOMINAL = 20
SIDES = ("fast", "slow")
LAW_BANDS = (0, 8, 16, 24, 31)
LAW_LEVELS = (0.0, 0.5, 1.0)
FINE_LEVELS = (0.40, 0.45, 0.50, 0.55, 0.60)
TEMPERATURES = (0.0, 100.0)
TRIM_PROBE = 8
PUMP_TRIMS = (0, 3, 7)

INJ_FIRST = 3e-9
INJ_PULSES = 4
INJ_STEP = 2e-12

# locked runs at the step of the injection bench's
LOCK_FIRST = 1e-9
LOCK_STEP = 3e-12
LOCK_TAIL = 0.5e-9

GAP_FIRST = 0.5e-9
GAP_STEP = 3e-12
GAP_FREE = (0.5e-9, 1.5e-9)

# ring B's pulse edge can collapse ngspice's step at 3 ps, which 2 ps or 1.5 ps runs through
RETRY_STEPS = (2e-12, 1.5e-12)
GAP_TAIL = 1.5e-9

PARAMS = ROOT / "model" / "params"


class Settings:
    def __init__(self, header, netlist, folder, vdd, temp, rscale, cscale):
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.vdd = vdd
        self.temp = temp
        self.rscale = rscale
        self.cscale = cscale


def corner_settings():
    header, netlist = signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise BenchError("SIGNOFF_DIR is not set or is not a folder; run the bench through signoff")
    # a parameter file left by an earlier run must never pass for this one's
    (folder / "params.txt").unlink(missing_ok=True)
    return Settings(header, netlist, folder, corner_value("VDD"), corner_value("TEMP"),
                    corner_value("RSCALE"), corner_value("CSCALE"))


def side_by_side(jobs):
    """Run (function, arguments) pairs, at most TALRING_WORKERS ngspice runs at once (2 unless set)."""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


# ring runs

def ring_deck(s, band, level, temp=None, trim=0):
    """Bias, released preset (for vmid), vtoi and one ring with its buffer, from the operating point."""
    title = f"model bench, ring band {band} vctrl {level:.2f} vdd trim {trim}"
    lines = loop.prologue(title, s.header, s.netlist, top=False)
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += ["",
              "* vmid from the preset, released",
              "Rp1 p1 0 1k",
              "Rp0 p0 0 1k",
              "Xpreset p1 p0 vctrl vc1 vmid hold vdd 0 preset",
              "Xlpf vctrl vc1 0 lpf",
              f"Vvctrl vctrl 0 {level * s.vdd:.6f}",
              "Xbias iref pbias nbias vdd 0 bias",
              "Xvtoi vctrl vmid pfine pbias vdd 0 vtoi",
              "",
              "* band and trim"]
    lines += static_bits([f"coarse{bit}" for bit in range(4, -1, -1)], band)
    lines += static_bits([f"trim{bit}" for bit in range(5, -1, -1)], trim & 0x3F)
    lines += ["",
              "Xring coarse4 coarse3 coarse2 coarse1 coarse0 trim5 trim4 trim3 trim2 trim1 trim0",
              "+ pbias pfine 0 outp outn vring vdd 0 ring",
              "Xbuffer outp outn clk vdd 0 buffer",
              "",
              "* wires as in the top, divider input equivalent on clk",
              "Cw_pbias pbias 0 {1f*wirescale}",
              "Cw_nbias nbias 0 {1f*wirescale}",
              "Cw_pfine pfine 0 {1f*wirescale}",
              "Cw_vmid vmid 0 {1f*wirescale}",
              "Cw_outp outp 0 {1f*wirescale}",
              "Cw_outn outn 0 {1f*wirescale}",
              "Cclk clk 0 2f",
              "",
              "* start from an unbalanced state",
              f".ic v(outp)=0 v(outn)={s.vdd / 2:.4g}",
              ".save v(outp) v(outn) v(pfine) v(vring)",
              f".tran {loop.MAX_STEP / 4:.3g} {loop.START + loop.ring_window(band):.9g} 0 {loop.MAX_STEP:.3g}",
              ".end"]
    return "\n".join(lines) + "\n"


def ring_run(s, band, level, temp=None, trim=0):
    """Frequency, mean v(pfine) and mean v(vring) of one ring setting."""
    name = f"ring_{band}_{round(level * 100)}" + (f"_t{temp:g}" if temp is not None else "") + (
        f"_trim{trim}" if trim else "")
    label = f"ring band {band} at vctrl {level:.2f} vdd" + (f", {temp:g} C" if temp is not None else "") + (
        f", trim {trim}" if trim else "")
    stop = loop.START + loop.ring_window(band)
    tran = run(ring_deck(s, band, level, temp, trim), s.folder / name, name, stop)[-1]
    return ring_figures(tran, label, stop)


def ring_figures(tran, label, stop):
    t = tran["time"]
    vdiff = signal(tran, "v(outp)", label) - signal(tran, "v(outn)", label)
    try:
        f = measure.frequency(t, vdiff, 0.0, loop.START, min(stop, t[-1]))
    except ValueError as error:
        raise BenchError(f"{label}: no oscillation ({error})") from None
    rising = measure.crossings(t, vdiff, 0.0, "rise")
    periods = np.diff(rising[rising >= loop.START])
    drift = abs(periods[-1] - periods[0]) / np.mean(periods)
    if drift > loop.SETTLE_TOLERANCE:
        raise BenchError(f"{label}: not settled, the period moves {drift * 100:.2f} % across the window")
    window = t >= loop.START
    return {"f": f, "pfine": float(np.mean(signal(tran, "v(pfine)", label)[window])),
            "vring": float(np.mean(signal(tran, "v(vring)", label)[window]))}


# pump

def pump_deck(s):
    lines = loop.prologue("model bench, pump unit", s.header, s.netlist, top=False)
    lines += ["",
              "Xbias iref pbias nbias vdd 0 bias",
              "* each pump held up or down into its own ammeter at 0.50 vdd",
              "Vvctrl vctrl 0 {0.5*vdd}"]
    for trim in PUMP_TRIMS:
        bits = [(trim >> bit) & 1 for bit in (2, 1, 0)]
        code = " ".join("vb" if bit else "0" for bit in bits)
        lines += [f"Vup{trim} vctrl u{trim} 0",
                  f"Vdn{trim} vctrl d{trim} 0",
                  f"Xup{trim} vb 0 0 vb {code} nbias pbias u{trim} vdd 0 cp",
                  f"Xdn{trim} 0 vb vb 0 {code} nbias pbias d{trim} vdd 0 cp"]
    lines += ["Cw_pbias pbias 0 {1f*wirescale}",
              "Cw_nbias nbias 0 {1f*wirescale}",
              ".op",
              ".end"]
    return "\n".join(lines) + "\n"


def pump_unit(s):
    """Unit of Icp = unit x (4 + trim): the least-squares unit of each side, the weaker side kept."""
    op = run(pump_deck(s), s.folder / "pump", "pump")[-1]
    currents = []
    for trim in PUMP_TRIMS:
        up = -float(signal(op, f"i(vup{trim})", "pump run")[0])
        down = float(signal(op, f"i(vdn{trim})", "pump run")[0])
        currents.append((up, down))
    return fit_pump_unit(PUMP_TRIMS, currents)


def fit_pump_unit(trims, currents):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (len(trims), 2) or np.any(~np.isfinite(currents)):
        raise BenchError(f"pump currents garbled: {currents}")
    if np.any(currents <= 0):
        raise BenchError(f"a pump leg drives the wrong way or not at all: {currents * 1e6} uA")
    # near lock the detector's static offset leaves the weaker side's pulse the wider one, and only
    # that width follows the phase, so the weaker side sets the loop's gain; the replica amplifier
    # sets the down legs from a replica up unit, so the two sides can differ
    legs = 4 + np.asarray(trims, dtype=float)
    units = [float(np.sum(side * legs) / np.sum(legs ** 2)) for side in currents.T]
    residual = max(float(np.max(np.abs(side - unit * legs) / (unit * legs)))
                   for side, unit in zip(currents.T, units))
    return min(units), residual, currents


# vtoi output pole

def pole_deck(s, band, vring, pfine):
    lines = loop.prologue("model bench, vtoi output pole", s.header, s.netlist, top=False)
    lines += ["",
              "Rp1 p1 0 1k",
              "Rp0 p0 0 1k",
              "Xpreset p1 p0 vctrl vc1 vmid hold vdd 0 preset",
              "Xlpf vctrl vc1 0 lpf",
              "Vvctrl vctrl 0 dc {0.5*vdd} ac 1",
              "Xbias iref pbias nbias vdd 0 bias",
              "Xvtoi vctrl vmid pfine pbias vdd 0 vtoi",
              "",
              "* both rings' current sources on their running supply node, and the pulse generator"]
    lines += static_bits([f"coarse{bit}" for bit in range(4, -1, -1)], band)
    lines += [f"Vvring vring 0 {vring:.6f}",
              "Xsourcea pbias pfine coarse4 coarse3 coarse2 coarse1 coarse0 0 0 0 0 0 0 vring vdd 0 ring_source",
              "Xsourceb pbias pfine coarse4 coarse3 coarse2 coarse1 coarse0 0 0 0 0 0 0 vring vdd 0 ring_source",
              "Rref ref 0 1k",
              "Rinj_en inj_en 0 1k",
              "Xpulsegen ref inj_en 0 pbias pfine coarse4 coarse3 coarse2 coarse1 coarse0 inj smp vdd 0 pulsegen",
              "Cinj inj 0 1f",
              "Csmp smp 0 1f",
              "Cw_pbias pbias 0 {1f*wirescale}",
              "Cw_pfine pfine 0 {3f*wirescale}",
              "Cw_vmid vmid 0 {1f*wirescale}",
              "",
              "* ring A's current source alone on a driven pfine, for its load in the settling run",
              "Iiref2 iref2 0 20u",
              "Xbias2 iref2 pbias2 nbias2 vdd 0 bias",
              f"Vpfine2 pfine2 0 dc {pfine:.6f} ac 1",
              "Xsource2 pbias2 pfine2 coarse4 coarse3 coarse2 coarse1 coarse0 0 0 0 0 0 0 vring vdd 0 ring_source",
              ".ac dec 20 1meg 100g",
              ".end"]
    return "\n".join(lines) + "\n"


def pole_frequency(f, response):
    """Frequency at which |response| falls 3 dB below its low-frequency value."""
    f = np.asarray(f, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if f.size < 3 or magnitude.size != f.size or np.any(~np.isfinite(magnitude)):
        raise BenchError("the vtoi response is garbled")
    if magnitude[0] <= 0:
        raise BenchError("vctrl does not reach pfine")
    below = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2))
    if below.size == 0:
        raise BenchError(f"pfine does not fall 3 dB below {f[-1]:.3g} Hz")
    k = below[0]
    x = np.log([f[k - 1], f[k]])
    y = magnitude[k - 1:k + 1] - magnitude[0] / math.sqrt(2)
    return float(math.exp(x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])))


def pfine_pole(s, band, vring, pfine):
    """The vtoi output pole, and ring A's own capacitance on pfine at 10 MHz."""
    ac = run(pole_deck(s, band, vring, pfine), s.folder / "pole", "pole")[-1]
    f = np.real(signal(ac, "frequency", "pole run"))
    load = gate_load(f, signal(ac, "i(vpfine2)", "pole run"), 10e6)
    return pole_frequency(f, signal(ac, "v(pfine)", "pole run")), load


def gate_load(f, current, at):
    """Capacitance that draws an AC current from a 1 V source, at one frequency."""
    f = np.asarray(f, dtype=float)
    current = np.asarray(current)
    if f.size != current.size or not f[0] <= at <= f[-1]:
        raise BenchError(f"the AC sweep does not reach {at:.3g} Hz")
    susceptance = np.interp(at, f, np.abs(np.imag(current)))
    if not np.isfinite(susceptance) or susceptance <= 0:
        raise BenchError("no capacitive current into pfine")
    return float(susceptance / (2 * math.pi * at))


# ring B with pulses

def injection_deck(s, band, level, stop, edges, highs, step, saves=("v(outp)", "v(outn)", "v(ref)"), skip=None):
    lines = loop.prologue("model bench, ring B with pulses", s.header, s.netlist, top=False)
    lines += ["",
              "Rp1 p1 0 1k",
              "Rp0 p0 0 1k",
              "Xpreset p1 p0 vctrl vc1 vmid hold vdd 0 preset",
              "Xlpf vctrl vc1 0 lpf",
              f"Vvctrl vctrl 0 {level:.6f}",
              "Xbias iref pbias nbias vdd 0 bias",
              "Xvtoi vctrl vmid pfine pbias vdd 0 vtoi",
              "",
              "* reference through a bench inverter"]
    lines.append(f"Vrefin refin 0 {loop.pwl(model_pulses.reference_points(edges, highs, s.vdd))}")
    lines += ["Nrefp ref refin vb vb pmos_lvt nfin=3 m=1 delvtrand=0",
              "Nrefn ref refin 0 0 nmos_lvt nfin=3 m=1 delvtrand=0",
              "Rinj_en inj_en vb 1k"]
    if skip is not None:
        lines += [f"Vskip skipin 0 {loop.pwl(skip)}",
                  "Rskip skip skipin 1k",
                  "Cw_skip skip 0 {1f*wirescale}"]
    lines += static_bits([f"coarse{bit}" for bit in range(4, -1, -1)], band)
    lines += ["",
              "Xring coarse4 coarse3 coarse2 coarse1 coarse0 0 0 0 0 0 0 pbias pfine inj outp outn vring vdd 0 ring",
              "Xbuffer outp outn clk vdd 0 buffer",
              f"Xpulsegen ref inj_en {'skip' if skip is not None else '0'} pbias pfine coarse4 coarse3 coarse2 coarse1 "
              "coarse0 inj smp vdd 0 pulsegen",
              "Xtrack smp outp late vdd 0 track",
              "Clate late 0 1f",
              "Cclk clk 0 2f"]
    for net in ("pbias", "nbias", "pfine", "vmid", "outp", "outn", "inj", "smp", "ref"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wirescale}}")
    lines += ["",
              f".ic v(outp)=0 v(outn)={s.vdd / 2:.4g}",
              ".save " + " ".join(saves),
              f".tran {step / 4:.3g} {stop:.9g} 0 {step:.3g}",
              ".end"]
    return "\n".join(lines) + "\n"


def run_stepped(deck, step, folder, name, stop):
    """A ring B deck at its maximum step, and again at each shorter one of RETRY_STEPS where ngspice
    stopped on a collapsed step. deck(step) gives the deck's text."""
    steps = [step] + [shorter for shorter in RETRY_STEPS if shorter < step]
    for index, this in enumerate(steps):
        tag = name if index == 0 else f"{name}_step{this * 1e12:g}ps"
        try:
            return run(deck(this), folder / tag, tag, stop)[-1]
        except SimulationError:
            log_path = folder / tag / f"{tag}.log"
            text = log_path.read_text(errors="replace") if log_path.is_file() else ""
            if index == len(steps) - 1 or "Timestep too small" not in text:
                raise
            log(f"{name}: the time step collapsed at {this * 1e12:g} ps, run again at {steps[index + 1] * 1e12:g} ps")


def pulse_shift(t, vdiff, ref_edges, ratio):
    """Ring B's free-running frequency before the pulses, and its fractional change under them.

    The free-running period is taken over the last nanosecond before the first
    pulse. The pulsed one comes from the edges between each two pulses from
    the second on that injection.between_pulses counts, so that the restart
    after each pulse stays out. The first pulse meets the ring at any phase,
    and an edge that falls between it and the switches' action would count.
    """
    t, vdiff = np.asarray(t, dtype=float), np.asarray(vdiff, dtype=float)
    rising = measure.crossings(t, vdiff, 0.0, "rise")
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 3:
        raise BenchError("fewer than three pulses reached the ring")
    free = rising[(rising > ref_edges[0] - 1e-9) & (rising < ref_edges[0])]
    if free.size < 3:
        raise BenchError("the ring gave fewer than three edges before the first pulse")
    free_period = float(np.mean(np.diff(free)))
    try:
        shift = injection.between_pulses(rising, ref_edges[1:], free_period, ratio)
    except ValueError as error:
        raise BenchError(f"ring B with pulses: {error}") from None
    return 1 / free_period, shift


def injection_edges():
    """Reference edges of the ring B run: INJ_PULSES a reference period apart for the shift, then the
    single pulses of the transfer, each SPACING ring periods and its offset after the last."""
    shift_edges = loop.reference_edges(INJ_FIRST, INJ_PULSES)
    single = injection.schedule(model_pulses.transfer_offsets(), 1 / (NOMINAL * FREF), shift_edges[-1],
                                model_pulses.SPACING)
    edges = np.concatenate([shift_edges, single[1:]])
    return edges, model_pulses.high_times(edges, loop.REF_PERIOD / 2)


def injection_shift(s, band, level_v):
    """Ring B's free-running frequency, the pulses' shift and the single pulses' transfer, from one run."""
    edges, highs = injection_edges()
    stop = edges[-1] + (model_pulses.SPACING + 0.5) / (NOMINAL * FREF)
    name = "injection"
    saves = ("v(outp)", "v(outn)", "v(ref)", "v(clk)", "v(inj)", "v(late)")
    tran = run_stepped(lambda step: injection_deck(s, band, level_v, stop, edges, highs, step, saves), INJ_STEP,
                       s.folder, name, stop)
    t = tran["time"]
    vdiff = signal(tran, "v(outp)", "ring B with pulses") - signal(tran, "v(outn)", "ring B with pulses")
    ref = measure.crossings(t, signal(tran, "v(ref)", "ring B with pulses"), s.vdd / 2, "rise")
    if ref.size != edges.size:
        raise BenchError(f"{ref.size} reference edges reached the pulse generator, not {edges.size}")
    free, shift = pulse_shift(t, vdiff, ref[:INJ_PULSES], NOMINAL)
    try:
        result = model_pulses.transfer(measure.crossings(t, vdiff, 0.0, "rise"), ref[INJ_PULSES - 1:], 1 / free)
    except ValueError as error:
        raise BenchError(f"ring B's single pulses: {error}") from None
    result.update({"free": free, "shift": shift})
    return result


def locked_run(s, band, level_v, pulsed, edge_error, tag):
    """Ring B locked edge_error from N fref for LOCK_PERIODS periods, judged on clkout.

    pulsed is ring B's frequency between pulses, the free-running one with the pulses' shift, so
    that the errors are ring B's offset as the model's eps_b holds it.
    """
    edges = model_pulses.side_schedule(LOCK_FIRST, edge_error, NOMINAL, pulsed)
    highs = model_pulses.high_times(edges, loop.REF_PERIOD / 2)
    stop = edges[-1] + LOCK_TAIL
    saves = ("v(outp)", "v(outn)", "v(ref)", "v(clk)")
    tran = run_stepped(lambda step: injection_deck(s, band, level_v, stop, edges, highs, step, saves), LOCK_STEP,
                       s.folder, tag, stop)
    t = tran["time"]
    ref = measure.crossings(t, signal(tran, "v(ref)", tag), s.vdd / 2, "rise")
    if ref.size != edges.size:
        raise BenchError(f"{tag}: {ref.size} reference edges reached the pulse generator, not {edges.size}")
    try:
        return model_pulses.judge_lock(t, signal(tran, "v(clk)", tag), ref, s.vdd, NOMINAL, 1 / pulsed)
    except ValueError as error:
        raise BenchError(f"{tag}: {error}") from None


def side_attempt(s, band, level_v, fit, side, share):
    sign = 1 if side == "fast" else -1
    error = sign * share * fit[side] / NOMINAL
    pulsed = fit["free"] * (1 + fit["shift"])
    return error, locked_run(s, band, level_v, pulsed, error, f"locked_{side}_{round(share * 100)}")


def lock_sides(runs, log):
    """The largest error on each side that a locked run confirmed on clkout, and clkout's narrowest
    high and low time in those runs."""
    for side in runs:
        for error, result in runs[side]:
            log(f"ring B {error * 100:+.3f} %: clkout counts {result['count']} over {model_pulses.LOCK_PERIODS} "
                f"periods, walk {result['walk'] * 1e12:.3f} ps a period, narrowest high {result['high'] * 1e12:.1f} ps "
                f"low {result['low'] * 1e12:.1f} ps, {'locked' if result['locked'] else 'not locked'}")
    found = {side: model_pulses.confirmed(runs[side]) for side in runs}
    missing = [side for side, edge in found.items() if edge <= 0]
    if missing:
        raise BenchError(f"no locked run held on the {' and '.join(missing)} side, down to "
                         f"{model_pulses.INSIDE[-1]} of the transfer's largest correction")
    held = [result for side in runs for error, result in runs[side] if abs(error) == found[side]]
    narrowest = (min(result["high"] for result in held), min(result["low"] for result in held))
    return found, narrowest


# gap readings of the track flop

def gap_setting(s, table, block, ratio):
    """Ring B's band for a ratio, the band whose fa_mid lies nearest N fref, and the vctrl at which
    it runs there: from the fine runs in the fine band, from the band's kv elsewhere."""
    target = ratio * FREF
    band = nearest_band(table["mid"], target)
    if band == block["fine_band"]:
        level, _ = loop.lock_point(block["levels"], block["fine_f"], target)
    else:
        level = s.vdd / 2 + (target - table["mid"][band]) / table["kv"][band]
    if not 0.3 * s.vdd <= level <= 0.7 * s.vdd:
        raise BenchError(f"N = {ratio}: band {band} reaches {target / 1e9:.2f} GHz only at vctrl {level:.3f} V")
    return band, level


def gap_level(s, band, level_v, target, kv, tag):
    """vctrl at which ring B runs target free-running in its band: a free run at level_v, then one
    step of the band's kv. The law across bands can miss a band between the measured ones by over
    1 %, and a ring B that far off locks where a pulse's step no longer follows its lag."""
    stop = GAP_FREE[1]
    # the one reference edge lies after the run, so ring B runs free
    def deck(step):
        return injection_deck(s, band, level_v, stop, np.array([2 * stop]), np.array([stop]), step,
                              ("v(outp)", "v(outn)"))
    tran = run_stepped(deck, GAP_STEP, s.folder, tag, stop)
    vdiff = signal(tran, "v(outp)", tag) - signal(tran, "v(outn)", tag)
    try:
        f = measure.frequency(tran["time"], vdiff, 0.0, *GAP_FREE)
    except ValueError as error:
        raise BenchError(f"ring B {tag}: no oscillation ({error})") from None
    level = level_v + (target - f) / kv
    if not 0.3 * s.vdd <= level <= 0.7 * s.vdd:
        raise BenchError(f"ring B {tag}: band {band} reaches {target / 1e9:.3f} GHz only at vctrl {level:.3f} V")
    return level, f


def skip_points(raised, lowered, vdd):
    """skip from the bench supply, high from raised to lowered, both inside a reference high time."""
    return [(0.0, 0.0), (raised - model_pulses.EDGE / 2, 0.0), (raised + model_pulses.EDGE / 2, vdd),
            (lowered - model_pulses.EDGE / 2, vdd), (lowered + model_pulses.EDGE / 2, 0.0)]


def gap_run(s, band, level_v, edges, skip, stop, tag):
    highs = model_pulses.high_times(edges, loop.REF_PERIOD / 2)
    saves = ("v(outp)", "v(ref)", "v(smp)", "v(inj)", "v(late)")
    tran = run_stepped(lambda step: injection_deck(s, band, level_v, stop, edges, highs, step, saves, skip),
                       GAP_STEP, s.folder, tag, stop)
    t = tran["time"]
    label = f"ring B {tag}"
    ref = measure.crossings(t, signal(tran, "v(ref)", label), s.vdd / 2, "rise")
    samples = measure.crossings(t, signal(tran, "v(smp)", label), s.vdd / 2, "rise")
    pulses = measure.crossings(t, signal(tran, "v(inj)", label), s.vdd / 2, "rise")
    if ref.size != edges.size or samples.size != edges.size:
        raise BenchError(f"{label}: {ref.size} reference edges and {samples.size} sample clocks for "
                         f"{edges.size} edges")
    outp = signal(tran, "v(outp)", label)
    falls = measure.crossings(t, outp, 0.5 * float(np.max(outp[t > ref[0]])), "fall")
    return {"t": t, "ref": ref, "samples": samples, "pulses": pulses, "falls": falls,
            "late": signal(tran, "v(late)", label)}


def gap_lock(s, band, level_v, tag):
    """Ring B with GAP_PULSES pulses a reference period apart, the last LOCK_SHIFT late: the sample
    clock against the lock-phase fall from the last two pulses' steps, the delay from a reference
    edge to its sample clock, and a line through the falls after the first pulse, from which the gap
    run, which repeats that pulse, places its samples."""
    edges = GAP_FIRST + loop.REF_PERIOD * np.arange(model_pulses.GAP_PULSES)
    edges[-1] += model_pulses.LOCK_SHIFT
    stop = edges[-1] + GAP_TAIL
    result = gap_run(s, band, level_v, edges, None, stop, tag)
    if result["pulses"].size != edges.size:
        raise BenchError(f"ring B {tag}: {result['pulses'].size} pulses for {edges.size} reference edges")
    ref, falls, samples = result["ref"], result["falls"], result["samples"]
    try:
        lags, steps, periods = zip(*(model_pulses.pulse_step(falls, ref, samples, k) for k in range(1, edges.size)))
        skew, share = model_pulses.lock_skew(lags, steps)
        line = model_pulses.fall_line(falls, ref[0] + model_pulses.RESTART * periods[0], ref[1] - periods[0] / 2)
    except ValueError as error:
        raise BenchError(f"ring B {tag}: {error}") from None
    return {"skew": skew, "share": share, "lags": lags, "steps": steps, "period": periods[-1], "first": edges[0],
            "line": line, "delay": float(np.median(samples - edges))}


def gap_scan(s, band, level_v, lock, tag):
    """The first pulse of the lock run again, then a gap whose sample clocks land GAP_TARGETS ahead of
    ring B's falls and whose last edge pulses. The flop's offset is the lag of the fall behind the
    sample at which the reading turns late."""
    # the first sample needs four free-running falls before it
    first = lock["first"]
    settle = max(model_pulses.GAP_SETTLE, (model_pulses.RESTART + 5) * lock["period"])
    gap = model_pulses.gap_edges(lock["line"], lock["delay"], model_pulses.GAP_TARGETS, first + settle)
    edges = np.concatenate([[first], gap])
    highs = model_pulses.high_times(edges, loop.REF_PERIOD / 2)
    skip = skip_points(first + highs[0] / 2, edges[-2] + highs[-2] / 2, s.vdd)
    stop = edges[-1] + model_pulses.GAP_READ + 0.1e-9
    result = gap_run(s, band, level_v, edges, skip, stop, tag)
    label = f"ring B {tag}"
    if result["pulses"].size != 2:
        raise BenchError(f"{label}: {result['pulses'].size} pulses, not one before the gap and one at its end")
    samples = result["samples"][1:]
    late_at = np.interp(samples + model_pulses.GAP_READ, result["t"], result["late"])
    free = result["ref"][0] + model_pulses.RESTART * lock["period"]
    try:
        lags, readings = model_pulses.gap_readings(result["falls"], samples, late_at, s.vdd, free)
        offset = model_pulses.flip(lags, readings)
    except ValueError as error:
        raise BenchError(f"{label}: {error}") from None
    return {"offset": offset, "lags": lags, "readings": readings, "gap": gap.size}


# loop filter from the cell netlist

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def element_value(text, scales):
    """Value of '16k', '{16k*rscale}' or '{9.5p*cscale}' with the given scale parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    value = 1.0
    for factor in text.split("*"):
        factor = factor.strip().lower()
        if factor in scales:
            value *= scales[factor]
        else:
            value *= spice_number(factor)
    return value


def filter_elements(netlist_text, scales):
    """R, C1 and C2 of the lpf subcircuit: R between vctrl and vc1, C1 on vc1, C2 on vctrl."""
    match = re.search(r"(?ims)^\.subckt\s+lpf\s+(\S+)\s+(\S+)\s+(\S+)\s*$(.*?)^\.ends", netlist_text)
    if not match:
        raise BenchError("the cell netlist holds no lpf subcircuit")
    vctrl, vc1, vss = (node.lower() for node in match.groups()[:3])
    found = {}
    for line in match.group(4).splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*$":
            continue
        if fields[0][0].lower() not in "rc" or len(fields) != 4:
            raise BenchError(f"unexpected line in lpf: {line.strip()!r}")
        nodes = {fields[1].lower(), fields[2].lower()}
        kind = fields[0][0].lower()
        key = {("r", frozenset((vctrl, vc1))): "r", ("c", frozenset((vc1, vss))): "c1",
               ("c", frozenset((vctrl, vss))): "c2"}.get((kind, frozenset(nodes)))
        if key is None or key in found:
            raise BenchError(f"lpf element {fields[0]} is not the one series R, C1 or C2")
        found[key] = element_value(fields[3], scales)
    if set(found) != {"r", "c1", "c2"}:
        raise BenchError(f"lpf lacks {sorted({'r', 'c1', 'c2'} - set(found))}")
    return found["r"], found["c1"], found["c2"]


# fit

def quadratic_at(levels, frequencies):
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"ring A frequency does not rise with vctrl: {np.asarray(frequencies) / 1e9} GHz")
    return np.polyfit(levels, frequencies, 2)


def band_table(measured, fine_band, kv_fine):
    """fa_lo, fa_mid, fa_hi and kv for every band.

    Measured bands keep their measured frequencies, and the others take a law
    f = a (band + b)^p fitted to the measured bands at each vctrl level. kv is
    the fine band's slope at 0.50 vdd, and scales with each band's span from
    vctrl 0 to vdd elsewhere.
    """
    bands = [band for band in LAW_BANDS if all((band, level) in measured for level in LAW_LEVELS)]
    table = {}
    residual = 0.0
    for level, key in zip(LAW_LEVELS, params.LEVELS):
        values = [measured[(band, level)] for band in bands]
        coefficients = params.power_law(bands, values)
        residual = max(residual, float(np.max(np.abs(params.law(coefficients, bands) / values - 1))))
        column = params.law(coefficients, np.arange(params.BANDS))
        for (band, at), value in measured.items():
            if at == level:
                column[band] = value
        if np.any(np.diff(column) <= 0):
            raise BenchError(f"the law across bands does not rise at vctrl {level:.2f} vdd")
        table[key] = column
    span = table["hi"] - table["lo"]
    table["kv"] = kv_fine * span / span[fine_band]
    return table, residual


def nearest_band(mid, target):
    return int(np.argmin(np.abs(np.asarray(mid) - target)))


def measure_blocks(s, log):
    """Every block run of the model bench, then the parameters of the corner's file."""
    scales = {"rscale": s.rscale, "cscale": s.cscale, "wirescale": corner_value("WIRESCALE")}
    r, c1, c2 = filter_elements(s.netlist.read_text(errors="replace"), scales)

    jobs = [(ring_run, (s, band, level)) for band in LAW_BANDS for level in LAW_LEVELS]
    jobs.append((pump_unit, (s,)))
    results = side_by_side(jobs)
    rings = {(band, level): result for (_, (_, band, level)), result in zip(jobs[:-1], results[:-1])}
    unit, pump_residual, up_down = results[-1]
    log(f"pump unit {unit * 1e6:.3f} uA of the weaker side, largest departure from unit x (4 + trim) "
        f"{pump_residual * 100:.2f} %, up / down at trim {PUMP_TRIMS[0]} "
        f"{up_down[0][0] * 1e6:.2f} / {up_down[0][1] * 1e6:.2f} uA")

    # the band whose mid frequency is nearest 5 GHz, by the law
    mids = [rings[(band, 0.5)]["f"] for band in LAW_BANDS]
    law_mid = params.law(params.power_law(LAW_BANDS, mids), np.arange(params.BANDS))
    for band, f in zip(LAW_BANDS, mids):
        law_mid[band] = f
    fine_band = nearest_band(law_mid, NOMINAL * FREF)

    fine_levels = [level for level in FINE_LEVELS if (fine_band, level) not in rings]
    temps = [temp for temp in TEMPERATURES if abs(temp - s.temp) > 0.01]
    jobs = [(ring_run, (s, fine_band, level)) for level in fine_levels]
    jobs += [(ring_run, (s, fine_band, 0.5, temp)) for temp in temps]
    jobs += [(ring_run, (s, fine_band, 0.5, None, trim)) for trim in (TRIM_PROBE, -TRIM_PROBE)]
    results = side_by_side(jobs)
    rings.update({(fine_band, level): result for level, result in zip(fine_levels, results)})
    at_temp = {temp: result["f"] for temp, result in zip(temps, results[len(fine_levels):])}
    for temp in TEMPERATURES:
        at_temp.setdefault(temp, rings[(fine_band, 0.5)]["f"])
    trim_up, trim_down = (result["f"] for result in results[-2:])
    measured = {key: result["f"] for key, result in rings.items() if key[1] in LAW_LEVELS}

    levels = np.array(FINE_LEVELS) * s.vdd
    fine_f = np.array([rings[(fine_band, level)]["f"] for level in FINE_LEVELS])
    fine_pfine = np.array([rings[(fine_band, level)]["pfine"] for level in FINE_LEVELS])
    law = fine_law(levels, fine_pfine, fine_f)
    kv_fine = float(law.deriv()(s.vdd / 2))
    table, law_residual = band_table(measured, fine_band, kv_fine)
    log(f"law across bands: largest residual at a measured band {law_residual * 100:.2f} %")
    log(f"band {fine_band}: " + ", ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in zip(levels, fine_f)))

    f_mid = rings[(fine_band, 0.5)]["f"]
    tc = (at_temp[100.0] - at_temp[0.0]) / (100.0 * f_mid)
    trim_step = (trim_up - trim_down) / (2 * TRIM_PROBE * f_mid)
    # ring B runs at the quadratic's lock point, as it always has; the loop's own gain is the law's
    lock, _ = loop.lock_point(levels, fine_f, NOMINAL * FREF)
    _, kv_lock = replica_lock(law, levels, NOMINAL * FREF)

    mid = rings[(fine_band, 0.5)]
    (pole, load), fit = side_by_side([(pfine_pole, (s, fine_band, mid["vring"], mid["pfine"])),
                                      (injection_shift, (s, fine_band, lock))])
    free_b, shift = fit["free"], fit["shift"]
    ringb_ratio = free_b / float(law(lock))
    log(f"ring B with its track load runs {(ringb_ratio - 1) * 100:+.3f} % from ring A, "
        f"{shift * 100:+.4f} % more between pulses")
    log(f"single pulses: lock phase {fit['lock']:.3f} cycle, share {fit['share']:.3f} at offsets up to "
        f"{model_pulses.SMALL_LIMIT} cycle, largest correction {fit['fast']:.3f} cycle fast and "
        f"{fit['slow']:.3f} slow, " + ", ".join(f"{offset:+.3f} {step:+.3f}" for offset, step in
                                                 sorted(zip(fit["offsets"], fit["steps"]))))

    # ring B free in each gap band, then the locked runs' first attempts beside each ratio's lock run,
    # then any further attempt beside the gap runs, at most TALRING_WORKERS ngspice runs at once
    guesses = {ratio: gap_setting(s, table, {"fine_band": fine_band, "levels": levels, "fine_f": fine_f}, ratio)
               for ratio in RATIOS}
    found = side_by_side([(gap_level, (s, band, level, ratio * FREF / (1 + shift), table["kv"][band],
                                       f"gap_free_n{ratio}")) for ratio, (band, level) in guesses.items()])
    settings = {ratio: (guesses[ratio][0], level) for ratio, (level, _) in zip(RATIOS, found)}
    for ratio, (level, f) in zip(RATIOS, found):
        band, guess = guesses[ratio]
        log(f"ring B free in band {band} at vctrl {guess:.4f} V: {f / 1e9:.4f} GHz, "
            f"{(f * (1 + shift) / (ratio * FREF) - 1) * 100:+.3f} % from {ratio} fref with the pulses' shift; "
            f"vctrl {level:.4f} V for the gap")
    jobs = [(side_attempt, (s, fine_band, lock, fit, side, model_pulses.INSIDE[0])) for side in SIDES]
    jobs += [(gap_lock, (s, *settings[ratio], f"gap_lock_n{ratio}")) for ratio in RATIOS]
    results = side_by_side(jobs)
    runs = {side: [result] for side, result in zip(SIDES, results)}
    locks = dict(zip(RATIOS, results[len(SIDES):]))
    scans = None
    for share in model_pulses.INSIDE[1:]:
        open_sides = [side for side in SIDES if not model_pulses.confirmed(runs[side])]
        jobs = [(side_attempt, (s, fine_band, lock, fit, side, share)) for side in open_sides]
        if scans is None:
            jobs += [(gap_scan, (s, *settings[ratio], locks[ratio], f"gap_n{ratio}")) for ratio in RATIOS]
        results = side_by_side(jobs)
        for side, result in zip(open_sides, results):
            runs[side].append(result)
        if scans is None:
            scans = dict(zip(RATIOS, results[len(open_sides):]))
    edges, narrowest = lock_sides(runs, log)
    skews = {}
    for ratio in RATIOS:
        band, level = settings[ratio]
        locked, scan = locks[ratio], scans[ratio]
        skews[ratio] = locked["skew"] + scan["offset"]
        log(f"gap at N = {ratio}, band {band}, vctrl {level:.4f} V: pulses at lags " +
            ", ".join(f"{lag * 1e12:+.2f}" for lag in locked["lags"]) + " ps stepped ring B " +
            ", ".join(f"{step * 1e12:+.2f}" for step in locked["steps"]) + f" ps, a share of {locked['share']:.3f}, "
            f"so the sample follows the lock-phase fall by {locked['skew'] * 1e12:+.2f} ps; "
            f"flop offset {scan['offset'] * 1e12:+.2f} ps "
            f"from a gap of {scan['gap']}; skew {skews[ratio] * 1e12:+.2f} ps; readings " +
            ", ".join(f"{lag * 1e12:+.1f} {reading}" for lag, reading in zip(scan["lags"], scan["readings"])))

    values = {"vdd": s.vdd, "temp_c": s.temp, "fref_hz": FREF, "tc_per_c": tc, "ringb_ratio": ringb_ratio,
              "inj_shift": shift, "trimb_step": trim_step, "icp_unit": unit, "r_ohm": r, "c1_f": c1,
              "c2_f": c2, "pfine_pole_hz": pole}
    for ratio in RATIOS:
        values[params.skew_name(ratio)] = skews[ratio]
    # measured at the fine band and N = 20, carried to the others as the same share of 1 / (2 N)
    sides = {side: model_pulses.carried(edge, NOMINAL, table["mid"], FREF) for side, edge in edges.items()}
    for band in range(params.BANDS):
        for key in params.LEVELS:
            values[f"fa_{key}_{band:02d}"] = table[key][band]
        values[f"kv_{band:02d}"] = table["kv"][band]
        values[f"share_{band:02d}"] = fit["share"]
        values[f"lock_fast_{band:02d}"] = sides["fast"][band]
        values[f"lock_slow_{band:02d}"] = sides["slow"][band]
        values[f"lock_range_{band:02d}"] = min(sides["fast"][band], sides["slow"][band])
    block = {"fine_band": fine_band, "levels": levels, "fine_f": fine_f, "fine_pfine": fine_pfine,
             "fine_law": law, "pfine_load": load, "lock": lock, "kv_lock": kv_lock, "edges": edges,
             "transfer": fit, "narrowest": narrowest, "gap_bands": {ratio: settings[ratio][0] for ratio in RATIOS},
             "skews": skews}
    return values, block


# bandwidth after the controller's trim

def kv_at_lock(values, block, band, ratio):
    """Ring A gain at the lock point of a ratio in a band.

    In the fine band the measured fine law gives it directly. Elsewhere the
    band's kv, which the law across bands scales from the fine band, is bent by
    the fine law's slope at the band's lock voltage against its slope at 0.50 vdd.
    """
    vdd = values["vdd"]
    kv = values[f"kv_{band:02d}"]
    lock = vdd / 2 + (ratio * values["fref_hz"] - values[f"fa_mid_{band:02d}"]) / kv
    lock = min(max(lock, float(block["levels"][0])), float(block["levels"][-1]))
    slope = block["fine_law"].deriv()
    return kv * float(slope(lock)) / float(slope(vdd / 2))


def loop_after_trim(values, block, band, trim, ratio):
    kv = kv_at_lock(values, block, band, ratio)
    if band == block["fine_band"] and ratio == NOMINAL:
        kv = block["kv_lock"]
    icp = values["icp_unit"] * (4 + trim)
    return pll.analyse(kv, icp, values["r_ohm"], values["c1_f"], values["c2_f"], ratio, values["pfine_pole_hz"]), kv


def run_model(s, values, block, log):
    path = s.folder / "params.txt"
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    params.write(path, values, f"make params, the model bench (python3 benches/model.py model) at corner {corner}")
    outcomes = {}
    for ratio in RATIOS:
        outcomes[ratio] = system.cold_start(path, ratio, s.temp, s.folder / f"system_n{ratio}")
        o = outcomes[ratio]
        log(f"model N = {ratio}: band {o.band}, pump trim {o.trim}, trim_b {o.trim_b}, "
            f"inj at {o.inj_us:.2f} us")
    loops = {}
    for ratio in RATIOS:
        o = outcomes[ratio]
        loops[ratio], kv = loop_after_trim(values, block, o.band, o.trim, ratio)
        log(f"N = {ratio}: Kv {kv / 1e9:.3f} GHz/V, fc {loops[ratio].crossover_hz / 1e6:.2f} MHz, "
            f"margin {loops[ratio].phase_margin_deg:.1f} deg")
    band = outcomes[NOMINAL].band
    fast, slow = system.lock_range(path, values, band, NOMINAL, s.folder / "lock_range_n20")
    log(f"model lock range in band {band} at N = {NOMINAL}: {fast * 100:.3f} % fast, {slow * 100:.3f} % slow, "
        f"share {values[f'share_{band:02d}']:.3f}")
    figures = {"bandwidth_mhz": loops[NOMINAL].crossover_hz / 1e6,
               "phase_margin_deg": loops[NOMINAL].phase_margin_deg,
               "bandwidth_min_mhz": min(item.crossover_hz for item in loops.values()) / 1e6,
               "bandwidth_max_mhz": max(item.crossover_hz for item in loops.values()) / 1e6,
               "phase_margin_min_deg": min(item.phase_margin_deg for item in loops.values()),
               "lock_time_us": max(o.inj_us for o in outcomes.values()),
               "model_lock_range_n20_pct": min(fast, slow) * 100,
               "model_share_n20": values[f"share_{band:02d}"]}
    notes = {"model_lock_range_n20_pct": f"band {band}, fast {fast * 100:.3f} %, slow {slow * 100:.3f} %, "
                                         "each the largest ring B offset that slips no cycle in the model"}
    return figures, outcomes, loops, notes


# transistor runs of the loop bench

def sense_fit(pfine, frequencies):
    """Quadratic of ring A frequency against v(pfine), and the clamp span of the
    replica model, the measured pfine range widened by half of itself each way."""
    pfine = np.asarray(pfine, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    order = np.argsort(pfine)
    if np.any(np.diff(pfine[order]) <= 0) or np.any(np.diff(frequencies[order]) >= 0):
        raise BenchError("ring A frequency does not fall as pfine rises over the fine runs")
    span = float(np.ptp(pfine))
    return np.polyfit(pfine, frequencies, 2), (float(pfine.min() - span / 2), float(pfine.max() + span / 2))


def fine_law(levels, pfine, frequencies):
    """Ring A frequency against vctrl over the fine runs, as a polynomial.

    The ring follows a quadratic in v(pfine) to 0.01 %, and v(pfine) follows
    vtoi's S-shaped curve in vctrl, taken as a cubic through the runs. A
    quadratic in vctrl straight through the same runs misses the frequency by
    up to 0.15 % near 0.45 vdd and its slope at 0.50 vdd by 8 % at ff.
    """
    levels = np.asarray(levels, dtype=float)
    pfine = np.asarray(pfine, dtype=float)
    if levels.size < 4 or pfine.size != levels.size or np.any(~np.isfinite(pfine)):
        raise BenchError("the fine runs for the fine law are missing or garbled")
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(pfine) >= 0):
        raise BenchError("v(pfine) does not fall as vctrl rises over the fine runs")
    sense, _ = sense_fit(pfine, frequencies)
    law = np.poly1d(sense)(np.poly1d(np.polyfit(levels, pfine, 3)))
    if np.any(law.deriv()(np.linspace(levels[0], levels[-1], 101)) <= 0):
        raise BenchError("the fine law does not rise with vctrl over the fine runs")
    return law


def replica_lock(law, levels, target):
    """vctrl at which the fine law crosses the target within the fine runs, and its slope there in Hz/V."""
    low, high = float(levels[0]), float(levels[-1])
    if not law(low) < target < law(high):
        raise BenchError(f"{target / 1e9:.3f} GHz lies outside the {law(low) / 1e9:.3f} to "
                         f"{law(high) / 1e9:.3f} GHz of the fine runs")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if law(middle) < target:
            low = middle
        else:
            high = middle
    lock = 0.5 * (low + high)
    return lock, float(law.deriv()(lock))


def fine_runs(s, band):
    """Ring A at every fine level of one band: the vctrl levels, frequencies, pfine and each run's results."""
    results = side_by_side([(ring_run, (s, band, level)) for level in FINE_LEVELS])
    return (np.array(FINE_LEVELS) * s.vdd, np.array([r["f"] for r in results]),
            np.array([r["pfine"] for r in results]), results)


def lock_band_runs(s, band, block):
    """The fine runs of the band that the model's controller chose at N = 20."""
    if band == block["fine_band"]:
        return block["levels"], block["fine_f"], block["fine_pfine"]
    return fine_runs(s, band)[:3]


def transistor_loop(s, values, path, block, outcome, linear, log):
    levels, fine_f, fine_pfine = lock_band_runs(s, outcome.band, block)
    fit, span = sense_fit(fine_pfine, fine_f)
    lock, kv = replica_lock(fine_law(levels, fine_pfine, fine_f), levels, NOMINAL * FREF)
    settle_setting = loop.Setting(outcome.band, outcome.trim, outcome.trim_b, lock, NOMINAL)
    # the whole top keeps the quadratic's start, from which its divider start sequence was made and
    # checked; from the fine law's at ff the divider gave an extra edge 8 ring cycles after its first
    top_lock, _ = loop.lock_point(levels, fine_f, NOMINAL * FREF)
    setting = loop.Setting(outcome.band, outcome.trim, outcome.trim_b, top_lock, NOMINAL)
    log(f"transistor runs: band {setting.band}, pump trim {setting.trim}, trim_b {setting.trim_b} from the "
        "model's cold start, "
        f"lock vctrl {lock:.4f} V (whole top from {top_lock:.4f} V), "
        f"slowest time constant {linear.tau_slow_s * 1e9:.1f} ns")
    replica = {"fit": fit, "span": span, "load": block["pfine_load"]}

    if os.environ.get("TALRING_LOOP") == "full":
        start = loop.start_voltages(s.header, s.netlist, s.vdd, setting, s.folder)
        divider = loop.divider_state(s.header, s.netlist, s.vdd, s.folder)
        first = loop.first_divider_edge(s.header, s.netlist, s.vdd, setting, start, divider, s.folder)
        tran, stop = loop.closed_loop(s.header, s.netlist, s.vdd, setting, start, divider, first,
                                      linear.tau_slow_s, s.folder)
        results, ref, div = loop.figures(tran, s.vdd, NOMINAL)

        # the settling run and the model against the whole top after its own step
        top_errors = measure.detector_errors(ref, div)
        top_step = -float(top_errors[0])
        settled = loop.settling_run(s.header, s.netlist, s.vdd, replica, settle_setting, linear.tau_slow_s, s.folder)
        model_ref, model_div = system.step_response(path, values, setting, top_step,
                                                    top_errors.size, s.temp, s.folder / "system_step")
        model_errors = measure.detector_errors(model_ref, model_div)
        results.update({"step_error_pct": loop.step_error(top_errors, model_errors, top_step),
                        "settle_error_pct": loop.step_error(top_errors, settled["errors"], top_step),
                        "ref_step_ps": top_step * 1e12, "run_ns": stop * 1e9})
        for k, level in enumerate(results.pop("levels_dbc"), 1):
            results[f"period_level_{k}_dbc"] = float(level)
        log_pulse_periods(results.pop("periods"))
        return results

    # the whole top's own lock point from open-loop runs side by side, then the settling run beside the
    # transistor run, so that at most two ngspice runs go at once
    prepared = loop.prepare_top(s.header, s.netlist, s.vdd, setting, s.folder)
    levels = (top_lock - loop.HOLD_SPAN, top_lock + loop.HOLD_SPAN)
    runs = side_by_side([(loop.open_loop_run, (s.header, s.netlist, s.vdd, setting, prepared, level, s.folder))
                         for level in levels])
    start = loop.lock_start(runs)
    for item, drift in zip(runs, start["drifts"]):
        log(f"open loop at vctrl {item['level']:.4f} V: ring A {drift / loop.REF_PERIOD * -100:+.4f} %, "
            f"ring B's divider {(loop.REF_PERIOD / item['divb_period'] - 1) * 100:+.4f} % from the reference, "
            f"detector errors " + ", ".join(f"{e * 1e12:.2f}" for e in item["errors"]) + " ps")
    log(f"whole top's lock point: vctrl {start['lock']:.5f} V, {(start['lock'] - top_lock) * 1e3:+.2f} mV from "
        f"the start that the fine runs predict, static lag {start['lag'] * 1e12:.2f} ps, pump gain "
        f"{start['gain'] * 1e6:.1f} uA, reference moved {start['shift'] * 1e12:+.2f} ps, lock moved "
        f"{start['settling_mv']:+.3f} mV by the settled drifts " + ", ".join(
            f"{drift * 1e12:.2f}" for drift in start["settled"]) + " ps a period")

    settled, results = side_by_side([
        (loop.settling_run, (s.header, s.netlist, s.vdd, replica, settle_setting, linear.tau_slow_s, s.folder)),
        (loop.transistor_run, (s.header, s.netlist, s.vdd, setting, prepared, start, s.folder))])
    log(f"settling run: lock error {settled['error'] * 1e12:.2f} ps, offset {settled['offset'] * 1e12:.2f} ps, "
        f"vctrl {settled['vctrl']:.4f} V, {(settled['vctrl'] - start['lock']) * 1e3:+.2f} mV from the whole top's")
    tran = settled["tran"]
    loop.save_lock(s.folder / "loop_lock.npz", tran["time"], tran["v(vctrl)"], settled["ref"], settled["div"], lock)

    model_ref, model_div = system.step_response(path, values, setting, settled["step"],
                                                settled["errors"].size, s.temp, s.folder / "system_step")
    model_errors = measure.detector_errors(model_ref, model_div)
    results.pop("tran")
    levels_dbc = results.pop("levels_dbc")
    log("transistor run: start " + f"{results['start_offset_mv']:+.3f} mV and {results['start_phase_ps']:+.2f} ps "
        f"from the lock point; window from {results['window_ns']:.3f} ns, levels of its last four periods "
        + ", ".join(f"{level:.2f}" for level in levels_dbc) + f" dBc, vctrl drift {results['vctrl_drift_mv']:.3f} mV, "
        f"spur {results['spur_dbc']:.2f} dBc")
    log_pulse_periods(results.pop("periods"))
    results.update({"lock_error_ps": settled["error"] * 1e12, "ref_step_ps": settled["step"] * 1e12,
                    "step_error_pct": loop.step_error(settled["errors"], model_errors, settled["step"]),
                    "settled_vctrl_v": settled["vctrl"], "lock_band": setting.band, "lock_vctrl_v": lock,
                    "lock_trim": setting.trim, "lock_trim_b": setting.trim_b, "kv_ghz_per_v": kv / 1e9,
                    "tau_slow_ns": linear.tau_slow_s * 1e9, "run_ns": settled["stop"] * 1e9,
                    "model_lock_vctrl_v": system.model_lock(values, setting.band, NOMINAL),
                    "settle_step_ps": settled["max_step"] * 1e12, "top_lock_vctrl_v": start["lock"],
                    "predicted_offset_mv": (top_lock - start["lock"]) * 1e3,
                    "settled_offset_mv": (settled["vctrl"] - start["lock"]) * 1e3,
                    "static_lag_ps": start["lag"] * 1e12, "pump_gain_ua": start["gain"] * 1e6,
                    "lock_settling_mv": start["settling_mv"]})
    for k, level in enumerate(levels_dbc, 1):
        results[f"period_level_{k}_dbc"] = float(level)
    return results


def log_pulse_periods(periods):
    others = periods["others"] * 1e12
    log("ring B's periods in the window, from clkout's rising edges: across each pulse " +
        ", ".join(f"{period * 1e12:.2f}" for period in periods["across"]) + " ps, after it " +
        ", ".join(f"{period * 1e12:.2f}" for period in periods["after"]) +
        f" ps, the {others.size} others {np.min(others):.2f} to {np.max(others):.2f} ps, mean {np.mean(others):.2f} ps")


def print_figures(figures, notes=None):
    notes = notes or {}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" + (f" ({notes[name]})" if name in notes else ""))


def log(text):
    print(text, file=sys.stderr, flush=True)


def model_bench():
    s = corner_settings()
    values, block = measure_blocks(s, log)
    figures, outcomes, loops, notes = run_model(s, values, block, log)
    path = committed_path()
    gap, name = params_gap(params.read(s.folder / "params.txt"), params.read(path))
    log(f"largest departure from {path.relative_to(ROOT)}: {name}, {gap:.4f} %")
    edges, fit = block["edges"], block["transfer"]
    figures.update({"kv_ghz_per_v": block["kv_lock"] / 1e9, "fine_band": block["fine_band"],
                    "trim_n20": outcomes[NOMINAL].trim, "trim_b_n20": outcomes[NOMINAL].trim_b,
                    "locked_edge_n20_pct": min(edges.values()) * 100,
                    "transfer_edge_n20_pct": min(fit["fast"], fit["slow"]) / NOMINAL * 100})
    for ratio in RATIOS:
        figures[f"skew_n{ratio}_ps"] = block["skews"][ratio] * 1e12
    figures.update({"params_gap_pct": gap, "cpu_s": loop.cpu_seconds()})
    notes.update({
        "locked_edge_n20_pct": f"band {block['fine_band']}, fast {edges['fast'] * 100:.3f} %, "
                               f"slow {edges['slow'] * 100:.3f} %, the largest offsets that held on clkout, "
                               f"narrowest high {block['narrowest'][0] * 1e12:.1f} ps and low "
                               f"{block['narrowest'][1] * 1e12:.1f} ps in those runs",
        "transfer_edge_n20_pct": f"fast {fit['fast'] / NOMINAL * 100:.3f} %, slow {fit['slow'] / NOMINAL * 100:.3f} %, "
                                 "from the single pulses' largest correction on the ring's nodes",
        "model_share_n20": "share of a small offset that one pulse takes back, from the single pulses"})
    for ratio in RATIOS:
        band = block["gap_bands"][ratio]
        chosen = outcomes[ratio].band
        notes[f"skew_n{ratio}_ps"] = (f"band {band}, the band that the model chose" if band == chosen else
                                      f"band {band}, where the model chose band {chosen}")
    print_figures(figures, notes)


# the committed parameter file

def committed_path():
    corner = os.environ.get("SIGNOFF_CORNER", "").strip()
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set; run the bench through signoff")
    path = PARAMS / f"{corner}.txt"
    if not path.is_file():
        raise BenchError(f"missing parameter file {path}; make params writes it")
    return path


def params_gap(fresh, committed):
    """Largest difference of one parameter between two parameter sets, as a
    percentage of the larger magnitude of the two, and that parameter's name."""
    fresh = params.check(fresh)
    committed = params.check(committed)
    worst, name = 0.0, params.names()[0]
    for key in params.names():
        a, b = fresh[key], committed[key]
        scale = max(abs(a), abs(b))
        gap = abs(a - b) / scale * 100 if scale > 0 else 0.0
        if gap > worst:
            worst, name = gap, key
    return worst, name


def corner_params(s):
    """The committed parameter file of this corner, which the model bench holds to its own fit.
    TALRING_PARAMS names another file, the model bench's own fit at a crossing or with doubled
    wires, for the loop bench away from the corners that the files were fitted at."""
    override = os.environ.get("TALRING_PARAMS", "").strip()
    path = Path(override) if override else committed_path()
    if not path.is_file():
        raise BenchError(f"missing parameter file {path}")
    values = params.read(path)
    if abs(values["vdd"] - s.vdd) > 1e-6 or abs(values["temp_c"] - s.temp) > 1e-6:
        raise BenchError(f"{path} was fitted at {values['vdd']:g} V and {values['temp_c']:g} C, "
                         f"not at this corner's {s.vdd:g} V and {s.temp:g} C")
    return path, values


def lock_band_blocks(s, values, band):
    """The lock band's fine runs and the pole run, for the replica and the loop's time constant."""
    levels, fine_f, fine_pfine, results = fine_runs(s, band)
    law = fine_law(levels, fine_pfine, fine_f)
    lock, kv_lock = replica_lock(law, levels, NOMINAL * FREF)
    mid = results[FINE_LEVELS.index(0.5)]
    pole, load = pfine_pole(s, band, mid["vring"], mid["pfine"])
    log(f"band {band}: " + ", ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in zip(levels, fine_f)))
    log(f"vtoi output pole {pole / 1e6:.1f} MHz against {values['pfine_pole_hz'] / 1e6:.1f} MHz in the parameter file")
    return {"fine_band": band, "levels": levels, "fine_f": fine_f, "fine_pfine": fine_pfine, "fine_law": law,
            "pfine_load": load, "lock": lock, "kv_lock": kv_lock}


def loop_bench():
    s = corner_settings()
    path, values = corner_params(s)
    log(f"model parameters from {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    outcome = system.cold_start(path, NOMINAL, s.temp, s.folder / f"system_n{NOMINAL}")
    log(f"model N = {NOMINAL}: band {outcome.band}, pump trim {outcome.trim}, trim_b {outcome.trim_b} as the "
        f"model's TRIM search left it and LOCKED holds it, inj at {outcome.inj_us:.2f} us")
    block = lock_band_blocks(s, values, outcome.band)
    linear, _ = loop_after_trim(values, block, outcome.band, outcome.trim, NOMINAL)
    figures = transistor_loop(s, values, path, block, outcome, linear, log)
    figures["cpu_s"] = loop.cpu_seconds()
    fault = loop.steadiness(figures)
    if fault:
        # a window that is not steady has no spur, so its figures go to the log alone
        for name, value in figures.items():
            log(f"{name} = {value:.6g}")
        raise BenchError(f"the transistor run is not steady: {fault}")
    print_figures(figures)


def main(arguments):
    if arguments[:1] == ["model"] and len(arguments) == 1:
        model_bench()
    elif arguments[:1] == ["loop"] and len(arguments) == 1:
        loop_bench()
    else:
        raise BenchError("usage: model.py model | loop")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SimulationError, BenchError, ModelError, ValueError) as error:
        print(f"{' '.join(sys.argv[1:2]) or 'model'} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
