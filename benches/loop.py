import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talring import clkout, measure, pll  # noqa: E402
from talring.spice import corner_value, run, signoff_inputs  # noqa: E402

REF_PERIOD = 4e-9
RATIO = 20
TARGET = RATIO / REF_PERIOD
PUMP_TRIM = 3
REF_STEP = 100e-12
EDGE = 15e-12
MAX_STEP = 4e-12
TOP_STEP = 2e-12
SETTLE_TAUS = 5
LAST_CYCLES = 10
COUNT_CYCLES = 8
BANDS = 32

START = 3e-9
RING_PERIODS = 6
RING_FLOOR_HZ = 2.0e9
SETTLE_TOLERANCE = 0.005
FIRST_BANDS = (8, 16, 24)
VCTRL_LEVELS = (0.40, 0.45, 0.50, 0.55, 0.60)
SETTLE_STEP = 10e-12
SAFE_STEP = 2e-12
QUIET = 0.7e-9
FIT_MARGIN = 0.1
PROBE_TAIL = 0.3e-9
PROBE_EDGE = 6e-9
PRE_RUN = PROBE_EDGE + PROBE_TAIL
SETTLE_PROBE_EDGE = 2e-9
SETTLE_PRE_RUN = SETTLE_PROBE_EDGE + PROBE_TAIL

HOLD_RAMP = 100e-12
HOLD_SPAN = 2e-3
OPEN_EDGES = 4
LAG_GUESS = 5e-12
SHIFT_ROOM = 100e-12
HELD_EDGES = 3
SETTLE_RATIO = 0.5
SIGN_STEP = 10e-12
SIGN_EDGES = 2
SIGN_TAIL = 0.3e-9
STEADY_PERIODS = 4
STEADY_DB = 0.5
STEADY_VCTRL = 0.1e-3


class BenchError(RuntimeError):
    pass


def ring_window(band):
    """Measuring window of a ring run, RING_PERIODS periods at a floor below the band at every corner."""
    return round(RING_PERIODS / (RING_FLOOR_HZ * ((8 + band) / 8) ** 0.6), 12)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def static_bits(names, value):
    """Control bits from the bench supply through 1 kohm, most significant first."""
    width = len(names)
    return [f"R{name} {name} {'vb' if (value >> (width - 1 - index)) & 1 else '0'} 1k"
            for index, name in enumerate(names)]


def prologue(title, header, netlist, top, ahead=()):
    lines = [f"* {title}",
             ".param mismatch=0",
             f".include {header}",
             *ahead,
             f".include {netlist}",
             f".include {ROOT / 'analog' / 'ring.sp'}"]
    if top:
        lines += [f".include {ROOT / 'analog' / 'talring.sp'}",
                  "* the default sparse solver loses the top's operating point where klu finds it",
                  ".option klu"]
    lines += [".option method=trap minbreak=1e-15",
              "",
              "* the ip alone on vdd, bench drivers on vb",
              "Vdd vdd 0 {vdd}",
              "Vbench vb 0 {vdd}",
              "",
              "* reference current as the soc sinks it",
              "Iiref iref 0 20u",
              "Riref iref 0 1meg",
              "Ciref iref 0 50f"]
    return lines


def lock_point(vctrl, frequencies, target=TARGET):
    """vctrl at the target and the gain there in Hz/V, both from a quadratic fit."""
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"ring A frequency does not rise with vctrl: {frequencies / 1e9} GHz")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise BenchError(f"{target / 1e9:.3f} GHz lies outside the measured "
                         f"{frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} GHz of the band")
    fit = np.polyfit(vctrl, frequencies, 2)
    guess = float(np.interp(target, frequencies, vctrl))
    roots = np.roots(fit - np.array([0, 0, target]))
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise BenchError("the quadratic fit of ring A frequency never reaches the target")
    lock = float(roots[np.argmin(np.abs(roots - guess))])
    return lock, float(np.polyval(np.polyder(fit), lock))


def reference_edges(first, count):
    return first + REF_PERIOD * np.arange(count)


def reference_input(edges):
    """Input of the bench inverter: each falling edge gives a rising reference edge."""
    points = [(0.0, 1.0)]
    for edge in edges:
        points += [(edge - EDGE / 2, 1.0), (edge + EDGE / 2, 0.0),
                   (edge + REF_PERIOD / 2 - EDGE / 2, 0.0), (edge + REF_PERIOD / 2 + EDGE / 2, 1.0)]
    return points


def divider_state(header, netlist, vdd, folder):
    """Internal node voltages of the divider alone, clocked from power-up and stopped with clk low."""
    periods = 25
    stop = periods * 200e-12 + 40e-12
    lines = ["* loop bench, divider state",
             ".param mismatch=0",
             f".include {header}",
             f".include {netlist}",
             ".option method=trap",
             "Vdd vdd 0 {vdd}",
             "Vbench vb 0 {vdd}",
             f"Vclk clk 0 pulse(0 {{vdd}} 50p {EDGE:.3g} {EDGE:.3g} {100e-12 - EDGE:.3g} 200p)"]
    lines += static_bits([f"ratio{bit}" for bit in range(4, -1, -1)], RATIO)
    lines += ["Xdivider clk ratio4 ratio3 ratio2 ratio1 ratio0 div vdd 0 divider",
              "Cdiv div 0 1f",
              f".tran {MAX_STEP / 4:.3g} {stop:.6g} 0 {MAX_STEP:.3g} uic",
              ".end"]
    tran = run("\n".join(lines) + "\n", folder / "divider_state", "divider_state", stop)[-1]
    state = {name[len("v(xdivider."):-1]: float(values[-1]) for name, values in tran.items()
             if name.startswith("v(xdivider.")}
    if not state:
        raise BenchError("the divider state run saved no internal node of the divider")
    return state


STAND_IN = """* stand-in for the divider in the start run alone, defined ahead of the cells so that it is the one kept
.subckt divider clk ratio4 ratio3 ratio2 ratio1 ratio0 div vdd vss
Rdiv div vss 10k
.ends"""


class Setting:
    """What the transistor runs take from the model bench: band, pump trim, ring B trim and lock voltage."""

    def __init__(self, band, trim, trim_b, lock, ratio=RATIO):
        self.band = band
        self.trim = trim
        self.trim_b = trim_b
        self.lock = lock
        self.ratio = ratio


def top_deck(header, netlist, vdd, setting, ref_edges, stop, start=None, divider=None, hold=None):
    """The whole top, or with start=None the run that finds its starting node voltages.

    The TSPC divider has no operating point of its own (ngspice fails every
    stepping method with it in the top and only its clocked state as .ic), so
    the operating point is found with a stand-in divider. The loop then holds
    every node at those voltages and the dividers at their own clocked state
    through its operating point, which starts each device's internal nodes
    where its terminals are.

    hold=(level, release) holds vctrl and vc1 at level through 1 ohm each
    until release, or to the end with release=None, and saves the current of
    each hold.
    """
    title = "loop bench, whole top" if start else "loop bench, start"
    lines = prologue(title, header, netlist, top=True, ahead=() if start else (STAND_IN,))
    lines += ["",
              "* reference through a bench inverter"]
    if len(ref_edges):
        lines.append(f"Vrefin refin 0 {pwl([(t, level * vdd) for t, level in reference_input(ref_edges)])}")
    else:
        lines.append("Vrefin refin 0 {vdd}")
    lines += ["Nrefp ref refin vb vb pmos_lvt nfin=3 m=1 delvtrand=0",
              "Nrefn ref refin 0 0 nmos_lvt nfin=3 m=1 delvtrand=0",
              "",
              "* controls"]
    lines += static_bits([f"coarse{bit}" for bit in range(4, -1, -1)], setting.band)
    lines += static_bits(["trim2", "trim1", "trim0"], setting.trim)
    lines += static_bits([f"trim_b{bit}" for bit in range(5, -1, -1)], setting.trim_b & 0x3F)
    lines += static_bits([f"ratio{bit}" for bit in range(4, -1, -1)], setting.ratio)
    lines += static_bits(["preset1", "preset0"], 0)
    lines += static_bits(["inj_en"], 1)
    lines += static_bits(["skip"], 0)
    lines += ["",
              "Xtop vdd 0 iref ref clkout div divb late coarse4 coarse3 coarse2 coarse1 coarse0",
              "+ trim2 trim1 trim0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0",
              "+ ratio4 ratio3 ratio2 ratio1 ratio0 preset1 preset0 inj_en skip talring",
              "",
              "* loads: output pin, controller inputs",
              "Cclkout clkout 0 5f",
              "Cdiv div 0 1f",
              "Cdivb divb 0 1f",
              "Clate late 0 1f",
              ""]
    lock = setting.lock
    if start is None:
        lines += ["* a node left with only capacitors and gates stops the operating point without this",
                  ".option rshunt=1e9",
                  "",
                  "* filter at the predicted lock voltage, both rings unbalanced",
                  f".ic v(xtop.vctrl)={lock:.6f} v(xtop.vc1)={lock:.6f}",
                  f"+ v(xtop.outpa)=0 v(xtop.outna)={vdd / 2:.4g} v(xtop.outpb)=0 v(xtop.outnb)={vdd / 2:.4g}",
                  "* detector idle and the pump's dump node at vctrl, see idle_pump",
                  idle_pump("xtop.", vdd, lock),
                  ".tran 1e-13 1e-13",
                  ".end"]
        return "\n".join(lines) + "\n"

    if hold is not None:
        lock, release = hold
        lines += hold_lines(lock, release)
    voltages = {node: value for node, value in start.items()
                if not node.startswith(("xtop.xdivider.", "xtop.xdividerb."))}
    for instance in ("xdivider", "xdividerb"):
        voltages.update({f"xtop.{instance}.{node}": value for node, value in divider.items()})
    voltages.update({"xtop.vctrl": lock, "xtop.vc1": lock, "xtop.xcp.dump": lock})
    lines += ["* start run voltages, the filter at the lock voltage, the dividers clocked to their state"]
    lines += [f".ic v({node})={value:.6f}" for node, value in sorted(voltages.items())]
    # a 4 ps step let the solver stall at inj edges, after 10.8 ns in one run and 78.8 ns in another
    # uic would start the devices' internal nodes at zero, which threw vring to 0.04 V and vmid above
    # vdd, and both rings then ran slow for about 10 ns
    saves = "v(ref) v(div) v(divb) v(clkout) v(late) v(xtop.vctrl) v(xtop.vc1) v(xtop.inj) v(xtop.clka) i(vdd)"
    if hold is not None:
        saves += " i(vsense) i(vsense1)"
    lines += [f".save {saves}",
              f".tran {TOP_STEP / 4:.3g} {stop:.9g} 0 {TOP_STEP:.3g}",
              ".end"]
    return "\n".join(lines) + "\n"


def hold_lines(level, release=None):
    """Bench hold of vctrl and vc1 at level through 1 ohm each, released over HOLD_RAMP at release.

    The pump's 20 to 55 uA move the held nodes by under 60 uV. Each hold's
    current is the charge that the pump and leakage put on its node.
    """
    if release is None:
        gate = "Vgate gate 0 1"
    else:
        gate = f"Vgate gate 0 {pwl([(0.0, 1.0), (release, 1.0), (release + HOLD_RAMP, 0.0)])}"
    return ["* bench hold of the filter nodes",
            f"Vhold hold 0 {level:.6f}",
            gate,
            "Vsense xtop.vctrl sense 0",
            "Bhold sense hold I=(v(sense)-v(hold))*v(gate)",
            "Vsense1 xtop.vc1 sense1 0",
            "Bhold1 sense1 hold I=(v(sense1)-v(hold))*v(gate)",
            ""]


def idle_pump(prefix, vdd, lock):
    """Operating point with the detector idle and the pump balanced.

    Left free, the detector's operating point has up and dn both near 0.39 V
    and the pump's dump node away from vctrl, so the first pulses carry the
    wrong charge.
    """
    return (f".ic v({prefix}up)=0 v({prefix}upb)={vdd:.4g} v({prefix}dn)=0 v({prefix}dnb)={vdd:.4g} "
            f"v({prefix}xcp.dump)={lock:.6f}")


def start_voltages(header, netlist, vdd, setting, folder):
    """Node voltages at the transient operating point, with the stand-in divider."""
    tran = run(top_deck(header, netlist, vdd, setting, [], 1e-13), folder / "start", "start", 1e-13)[-1]
    voltages = {name[2:-1]: float(values[0]) for name, values in tran.items()
                if name.startswith("v(") and "#" not in name}
    for node in ("xtop.clka", "clkout"):
        if node not in voltages:
            raise BenchError(f"the start run saved no voltage of {node}")
        if voltages[node] > vdd / 2:
            raise BenchError(f"{node} starts high, but the divider state is taken with clk low")
    return voltages


def signal(plot, name, label):
    try:
        return plot[name]
    except KeyError:
        raise BenchError(f"{label}: the results hold no {name}") from None


def probe_edges(tran, vdd, label, probe=PROBE_EDGE):
    """First rising divider edge of a pre-run, and the bench inverter's delay
    from the reference source to the ref pin, taken on the one late reference
    edge at probe."""
    edges = measure.crossings(tran["time"], signal(tran, "v(div)", label), vdd / 2, "rise")
    edges = edges[(edges > 2 * EDGE) & (edges < probe)]
    if edges.size == 0:
        raise BenchError(f"{label}: no rising divider edge before {probe * 1e9:.1f} ns")
    ref = measure.crossings(tran["time"], signal(tran, "v(ref)", label), vdd / 2, "rise")
    ref = ref[ref > probe - EDGE]
    if ref.size == 0 or not 0 < ref[0] - probe < 100e-12:
        raise BenchError(f"{label}: the reference edge at {probe * 1e9:.1f} ns did not reach the ref pin")
    return float(edges[0]), float(ref[0] - probe)


def first_divider_edge(header, netlist, vdd, setting, start, divider, folder):
    """Divider edge timing from the start, and the reference inverter's
    delay, from a pre-run whose one reference edge comes after that divider edge."""
    deck = top_deck(header, netlist, vdd, setting, [PROBE_EDGE], PRE_RUN, start, divider)
    tran = run(deck, folder / "edges", "edges", PRE_RUN)[-1]
    first_div, delay = probe_edges(tran, vdd, "start run")
    if first_div - LAG_GUESS - delay - SHIFT_ROOM < 2 * EDGE:
        raise BenchError(f"the first divider edge at {first_div * 1e12:.1f} ps leaves no room for the reference")
    return first_div, delay


def closed_loop(header, netlist, vdd, setting, start, divider, first_div, tau, folder):
    settle_cycles = math.ceil(SETTLE_TAUS * tau / REF_PERIOD)
    first_div, delay = first_div
    ref_edges = reference_edges(first_div + REF_STEP - delay, settle_cycles + LAST_CYCLES)
    stop = ref_edges[-1] + REF_PERIOD / 2
    deck = top_deck(header, netlist, vdd, setting, ref_edges, stop, start, divider)
    tran = run(deck, folder / "loop", "loop", stop)[-1]
    return tran, stop


def settle_deck(header, netlist, vdd, model, setting, ref_edges, stop, step=SAFE_STEP, state=None):
    """The settling run: bias, vtoi, preset, detector, pump and filter on
    transistors, ring A and its divider as the phase-domain model fitted at
    this corner, which senses pfine and carries ring A's load on it.

    With state=None it is the pre-run, which saves every node; otherwise state
    holds the node voltages that start the detector and pump resolved.
    """
    lines = prologue("loop bench, settling run", header, netlist, top=False,
                     ahead=(f".include {ROOT / 'analog' / 'behavioural' / 'replica_model.sp'}",))
    lines += ["",
              "* replica loop blocks, the preset released",
              "Xbias iref pbias nbias vdd 0 bias",
              "Xpreset preset1 preset0 vctrl vc1 vmid hold vdd 0 preset",
              "Xpfd ref div hold up upb dn dnb vdd 0 pfd",
              "Xcp up upb dn dnb trim2 trim1 trim0 nbias pbias vctrl vdd 0 cp",
              "Xlpf vctrl vc1 0 lpf",
              "Xvtoi vctrl vmid pfine pbias vdd 0 vtoi"]
    lines += static_bits(["preset1", "preset0"], 0)
    lines += static_bits(["trim2", "trim1", "trim0"], setting.trim)
    lines += ["",
              "* reference through a bench inverter"]
    if len(ref_edges):
        lines.append(f"Vrefin refin 0 {pwl([(t, level * vdd) for t, level in reference_input(ref_edges)])}")
    else:
        lines.append("Vrefin refin 0 {vdd}")
    c2, c1, c0 = model["fit"]
    low, high = model["span"]
    lines += ["Nrefp ref refin vb vb pmos_lvt nfin=3 m=1 delvtrand=0",
              "Nrefn ref refin 0 0 nmos_lvt nfin=3 m=1 delvtrand=0",
              "",
              "* ring A and divider model on pfine, then the divider's output inverters",
              f"Xosc pfine divraw vdd 0 replica_model c0={c0:.9g} c1={c1:.9g} c2={c2:.9g}",
              f"+ vlow={low:.6f} vhigh={high:.6f} ratio={setting.ratio} cload={model['load']:.6g}",
              "Ndp1 divn divraw vdd vdd pmos_lvt nfin=3 m=1 delvtrand=0",
              "Ndn1 divn divraw 0 0 nmos_lvt nfin=3 m=1 delvtrand=0",
              "Ndp2 div divn vdd vdd pmos_lvt nfin=3 m=1 delvtrand=0",
              "Ndn2 div divn 0 0 nmos_lvt nfin=3 m=1 delvtrand=0",
              "",
              "* wires as in the top"]
    for net in ("ref", "div", "divn", "vctrl", "vc1", "vmid", "pfine", "pbias", "nbias", "up", "upb", "dn", "dnb",
                "hold"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wirescale}}")
    lines += ["",
              "* filter at the predicted lock voltage, the divided phase a quarter cycle before a rising div",
              f".ic v(vctrl)={setting.lock:.6f} v(vc1)={setting.lock:.6f} v(xosc.x)=-1 v(xosc.y)=0"]
    if state is None:
        lines += ["* detector idle and the pump's dump node at vctrl, see idle_pump",
                  idle_pump("", vdd, setting.lock)]
    if state:
        # the detector's TSPC nodes leave a metastable operating point at once, and
        # a step above 2 ps over that stalls the run, so they start resolved
        lines += ["* detector, pump and bias as the pre-run left them before its first divider edge"]
        lines += [f".ic v({node})={value:.6f}" for node, value in sorted(state.items())]
    lines += ["* a node left with only capacitors and gates stops the operating point without this",
              ".option klu rshunt=1e9"]
    if state:
        # a step grown to the maximum right up to a detector edge stalled the run above 2 ps (at 5 ps
        # at ff); the tighter truncation error limits cut the step ahead of every edge instead
        lines.append(".option trtol=1 chgtol=1e-16")
    lines += [".save all" if state is None else ".save v(ref) v(div) v(vctrl) v(vc1) v(pfine)",
              f".tran {step / 4:.3g} {stop:.9g} 0 {step:.3g}",
              ".end"]
    return "\n".join(lines) + "\n"


def resolved_state(tran, vdd, first_div, label):
    """Node voltages at QUIET, before the first divider edge, of every node but
    the model's own, the divider output and the nodes that the deck sets."""
    if first_div <= QUIET:
        raise BenchError(f"{label}: the first divider edge at {first_div * 1e12:.1f} ps comes before "
                         f"{QUIET * 1e12:.0f} ps")
    t = tran["time"]
    skipped = ("v(xosc.", "v(vctrl)", "v(vc1)", "v(ref", "v(div", "v(vdd)", "v(vb)")
    return {name[2:-1]: float(np.interp(QUIET, t, values)) for name, values in tran.items()
            if name.startswith("v(") and "#" not in name and not name.startswith(skipped)}


def settling_run(header, netlist, vdd, model, setting, tau, folder):
    """Settling run from the predicted lock voltage with the 100 ps reference step.

    A pre-run at the 2 ps step gives the first divider edge, the reference
    inverter's delay and the resolved detector state. The run itself takes
    steps of up to 10 ps between the edges.
    """
    # the model starts a quarter of a divided cycle ahead of its first edge, which so comes near 1 ns
    tran = run(settle_deck(header, netlist, vdd, model, setting, [SETTLE_PROBE_EDGE], SETTLE_PRE_RUN),
               folder / "settle_edges", "settle_edges", SETTLE_PRE_RUN)[-1]
    first_div, delay = probe_edges(tran, vdd, "settling pre-run", SETTLE_PROBE_EDGE)
    state = resolved_state(tran, vdd, first_div, "settling pre-run")
    settle_cycles = math.ceil(SETTLE_TAUS * tau / REF_PERIOD)
    ref_edges = reference_edges(first_div + REF_STEP - delay, settle_cycles + LAST_CYCLES)
    stop = ref_edges[-1] + REF_PERIOD / 2
    tran = run(settle_deck(header, netlist, vdd, model, setting, ref_edges, stop, SETTLE_STEP, state),
               folder / "settle", "settle", stop)[-1]
    t = tran["time"]
    ref = measure.crossings(t, signal(tran, "v(ref)", "settling run"), vdd / 2, "rise")
    div = measure.crossings(t, signal(tran, "v(div)", "settling run"), vdd / 2, "rise")
    errors = measure.detector_errors(ref, div)
    last = t >= t[-1] - REF_PERIOD
    return {"error": measure.lock_error(ref, div, LAST_CYCLES), "step": -float(errors[0]), "errors": errors,
            "offset": float(np.mean(errors[-LAST_CYCLES:])), "stop": stop, "tran": tran, "ref": ref, "div": div,
            "vctrl": float(np.mean(signal(tran, "v(vctrl)", "settling run")[last])), "max_step": SETTLE_STEP}


def pump_response(t, vc1, ref, div):
    """Charge-pump gain seen on vc1: the slope of each reference cycle's vc1
    step against that cycle's detector error (div - ref), in volts a second.

    Each step is taken between the instants just before two reference edges,
    so it holds the whole charge of the pulse at the first. A positive slope
    is a correction of the right sign: a late divider raises vc1.
    """
    errors = measure.detector_errors(ref, div)
    if ref.size < 3:
        raise BenchError(f"only {ref.size} reference edges to judge the pump's correction")
    before = ref - 2 * EDGE
    samples = np.interp(before, t, vc1)
    steps = np.diff(samples)
    spread = float(np.ptp(errors[:-1]))
    if spread < 2e-12:
        return 0.0, spread
    return float(np.polyfit(errors[:-1], steps, 1)[0]), spread


def prepare_top(header, netlist, vdd, setting, folder):
    """The divider's clocked state, the top's start voltages at the predicted
    lock voltage, and the pre-run's first divider edge and reference inverter delay."""
    divider = divider_state(header, netlist, vdd, folder)
    start = start_voltages(header, netlist, vdd, setting, folder)
    first_div, delay = first_divider_edge(header, netlist, vdd, setting, start, divider, folder)
    return {"divider": divider, "start": start, "first_div": first_div, "delay": delay}


def held(setting, level):
    return Setting(setting.band, setting.trim, setting.trim_b, level, setting.ratio)


def open_loop_run(header, netlist, vdd, setting, prepared, level, folder):
    """The whole top with injection on and vctrl and vc1 held at level, over OPEN_EDGES reference edges
    that start LAG_GUESS ahead of the pre-run's divider edge.

    The run ends SIGN_TAIL after its last edge, which so has a detector error
    but no whole period of charge.
    """
    name = f"open_{level * 1e4:.0f}"
    ref_edges = reference_edges(prepared["first_div"] - prepared["delay"] - LAG_GUESS, OPEN_EDGES)
    stop = ref_edges[-1] + SIGN_TAIL
    deck = top_deck(header, netlist, vdd, held(setting, level), ref_edges, stop, prepared["start"],
                    prepared["divider"], hold=(level, None))
    tran = run(deck, folder / name, name, stop)[-1]
    return open_loop_figures(tran, vdd, level)


def open_loop_figures(tran, vdd, level):
    """Detector error at each reference edge, the held nodes' charge in the reference period around it,
    and ring A's and ring B's divider periods."""
    t = tran["time"]
    label = f"open-loop run at {level:.4f} V"
    ref = measure.crossings(t, signal(tran, "v(ref)", label), vdd / 2, "rise")
    div = measure.crossings(t, signal(tran, "v(div)", label), vdd / 2, "rise")
    divb = measure.crossings(t, signal(tran, "v(divb)", label), vdd / 2, "rise")
    if ref.size != OPEN_EDGES:
        raise BenchError(f"{label}: {ref.size} reference edges reached the ref pin, not {OPEN_EDGES}")
    try:
        errors = measure.detector_errors(ref, div)
    except ValueError as error:
        raise BenchError(f"{label}: {error}") from None
    current = signal(tran, "i(vsense)", label) + signal(tran, "i(vsense1)", label)
    charges = period_charges(t, current, ref)
    if divb.size < 3:
        raise BenchError(f"{label}: ring B's divider gave {divb.size} edges")
    return {"level": level, "errors": errors, "charges": charges, "div_period": float(div[-1] - div[-2]),
            "divb_period": float(divb[-1] - divb[-2]), "ref": ref}


def period_charges(t, current, ref):
    """Charge of a current over the reference period centred on each reference
    edge, NaN where that period is not wholly inside the record."""
    t, current = measure._waveform(t, current, "current")
    ref = measure._edges("ref", ref)
    period = measure._reference_period(ref)
    total = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
    charges = np.full(ref.size, np.nan)
    inside = (ref - period / 2 >= t[0]) & (ref + period / 2 <= t[-1])
    charges[inside] = (np.interp(ref[inside] + period / 2, t, total)
                       - np.interp(ref[inside] - period / 2, t, total))
    return charges


def held_lock(levels, drifts):
    """vctrl at which ring A's divider holds its phase on the reference, from
    the last period's change of the detector error at each held level, by a
    line through them, and the line's slope in s a period per volt.

    A faster ring A at a higher vctrl brings div earlier each period, so the
    slope must be negative. The lock may lie outside the held levels by at
    most their span.
    """
    levels = measure._vector("levels", levels)
    drifts = measure._vector("drifts", drifts)
    if levels.size < 2 or drifts.size != levels.size:
        raise BenchError("the lock search needs one drift for each of at least two held levels")
    if np.ptp(levels) <= 0:
        raise BenchError("the held levels are all the same")
    slope, intercept = np.polyfit(levels, drifts, 1)
    if slope >= 0:
        raise BenchError(f"ring A's divider does not come earlier at a higher vctrl: "
                         f"{drifts * 1e12} ps a period at {levels} V")
    lock = -intercept / slope
    span = float(np.ptp(levels))
    if not levels.min() - span <= lock <= levels.max() + span:
        raise BenchError(f"the lock voltage {lock:.4f} V lies more than the held span from "
                         f"{levels.min():.4f} to {levels.max():.4f} V")
    return float(lock), float(slope)


def static_lag(errors, charges):
    """Detector error at which the pump and leakage put no net charge on the
    filter in a reference period, and the pump's gain in A, from a line through
    the charge of each period against its detector error."""
    errors = measure._vector("errors", errors)
    charges = measure._vector("charges", charges)
    if errors.size != charges.size or errors.size < 3:
        raise BenchError("the static lag needs a charge for each of at least three detector errors")
    if np.ptp(errors) < 2e-12:
        raise BenchError(f"the detector errors spread only {np.ptp(errors) * 1e12:.2f} ps")
    gain, offset = np.polyfit(errors, charges, 1)
    if gain <= 0:
        raise BenchError(f"the pump does not charge the filter more as div comes later: {gain * 1e6:.2f} uA")
    return float(-offset / gain), float(gain)


def settled_drift(drifts):
    """The drift that a geometric settling of the last three drifts of a held run
    tends to, with the ratio of the last two changes taken within 0 to SETTLE_RATIO.

    Both rings warm up from the stored start over several reference periods
    (0.8 ps a period of drift still changed in the last period at ss), and the
    transistor run is released after the same number of edges, so the lock
    must be that of the settled drift.
    """
    drifts = measure._vector("drifts", drifts)
    if drifts.size < 3:
        raise BenchError("the settled drift needs three periods of a held run")
    before, last = np.diff(drifts[-3:])
    ratio = last / before if before != 0 else 0.0
    ratio = min(max(ratio, 0.0), SETTLE_RATIO)
    return float(drifts[-1] + last * ratio / (1 - ratio))


def lock_start(runs, release_edge=HELD_EDGES):
    """The whole top's own lock point from the open-loop runs.

    The settled drift of ring A's divider against the reference in each run
    gives the lock voltage by a line through them. Every period of every run
    but its first, whose pump starts from the idle state of the operating
    point, gives a charge against a detector error, and the line through them
    the static lag. The error that the release edge would have at the lock
    voltage is taken from the line through the runs' errors at that edge, and
    the reference is moved by its difference from the lag.
    """
    if len(runs) < 2:
        raise BenchError("the lock search needs at least two open-loop runs")
    levels = np.array([item["level"] for item in runs])
    drifts = np.array([item["errors"][-1] - item["errors"][-2] for item in runs])
    settled = np.array([settled_drift(np.diff(item["errors"])) for item in runs])
    lock, slope = held_lock(levels, settled)
    errors = np.concatenate([item["errors"][1:] for item in runs])
    charges = np.concatenate([item["charges"][1:] for item in runs])
    whole = np.isfinite(charges)
    lag, gain = static_lag(errors[whole], charges[whole])
    if not all(release_edge < item["errors"].size for item in runs):
        raise BenchError(f"the open-loop runs end before the release edge {release_edge}")
    at_release = np.array([item["errors"][release_edge] for item in runs])
    predicted = float(np.polyval(np.polyfit(levels, at_release, 1), lock))
    unsettled = held_lock(levels, drifts)[0]
    return {"lock": lock, "slope": slope, "lag": lag, "gain": gain, "shift": predicted - lag,
            "drifts": drifts, "settled": settled, "settling_mv": (lock - unsettled) * 1e3}


def transistor_run(header, netlist, vdd, setting, prepared, start, folder):
    """The whole top from the start voltages at the lock point that lock_start found.

    vctrl and vc1 are held at the lock voltage through HELD_EDGES reference
    edges while both rings settle with the pulses on, and released half a
    period before the next edge, at which the detector error is the static
    lag. The window is the COUNT_CYCLES reference periods from the release.
    After it the reference steps SIGN_STEP later for SIGN_EDGES edges, after
    which only the sign of the pump's correction is read.
    """
    if abs(start["shift"]) > SHIFT_ROOM:
        raise BenchError(f"the reference would move {start['shift'] * 1e12:.1f} ps from the open-loop runs', "
                         f"more than the {SHIFT_ROOM * 1e12:.0f} ps that the start allows")
    first = prepared["first_div"] - prepared["delay"] - LAG_GUESS + start["shift"]
    ref_edges = reference_edges(first, HELD_EDGES + COUNT_CYCLES + SIGN_EDGES)
    ref_edges[HELD_EDGES + COUNT_CYCLES:] += SIGN_STEP
    release = ref_edges[HELD_EDGES] - REF_PERIOD / 2 - HOLD_RAMP
    stop = ref_edges[-1] + SIGN_TAIL
    deck = top_deck(header, netlist, vdd, held(setting, start["lock"]), ref_edges, stop, prepared["start"],
                    prepared["divider"], hold=(start["lock"], release))
    tran = run(deck, folder / "loop", "loop", stop)[-1]
    t = tran["time"]
    ref = measure.crossings(t, signal(tran, "v(ref)", "transistor run"), vdd / 2, "rise")
    div = measure.crossings(t, signal(tran, "v(div)", "transistor run"), vdd / 2, "rise")
    if ref.size != ref_edges.size:
        raise BenchError(f"transistor run: {ref.size} reference edges reached the ref pin, not {ref_edges.size}")
    errors = measure.detector_errors(ref, div)

    clock = signal(tran, "v(clkout)", "transistor run")
    t_from = window_start(clkout.edges(t, clock, vdd, "rise"), ref[HELD_EDGES] - REF_PERIOD / 2)
    results = window_figures(tran, vdd, setting.ratio, t_from, ref, div)

    # the start against the lock point that the steady window holds
    results["start_phase_ps"] = float(errors[HELD_EDGES] - start["lag"]) * 1e12
    results["start_offset_mv"] = (start["lock"] - results["vctrl_v"]) * 1e3

    # the correction's sign, over the last two window edges and those after the step
    chosen = slice(HELD_EDGES + COUNT_CYCLES - 2, None)
    slope, spread = pump_response(t, signal(tran, "v(xtop.vc1)", "transistor run"), ref[chosen], div)
    results.update({"correction_sign": int(np.sign(slope)), "vc1_mv_per_ps": slope * 1e-9,
                    "sign_spread_ps": spread * 1e12, "tran": tran})
    return results


def window_start(rise, at):
    """Midpoint between the two clock edges around at, so that a window of whole
    reference periods from it starts and ends between clock edges."""
    rise = measure._edges("rise", rise)
    k = np.searchsorted(rise, at)
    if k == 0 or k >= rise.size:
        raise BenchError(f"no clock edges on both sides of {at * 1e9:.3f} ns")
    return float((rise[k - 1] + rise[k]) / 2)


def pulse_periods(rise, pulses):
    """Clock periods across each pulse, rising edge to rising edge, and after it, and the others
    between the first and the last pulse, which are ring B's own period under the pulses."""
    rise = measure._edges("rise", rise)
    pulses = measure._edges("pulses", pulses)
    k = np.searchsorted(rise, pulses)
    if k.min() < 1 or k.max() + 1 >= rise.size:
        raise BenchError("a pulse lacks a clock period across it or after it")
    if pulses.size < 2:
        raise BenchError("ring B's own period needs two pulses")
    others = np.ones(rise.size - 1, dtype=bool)
    others[:k[0] - 1] = False
    others[k[-1] - 1:] = False
    others[k - 1] = False
    others[k] = False
    return {"across": rise[k] - rise[k - 1], "after": rise[k + 1] - rise[k], "others": np.diff(rise)[others]}


def window_figures(tran, vdd, ratio, t_from, ref, div, periods=COUNT_CYCLES):
    """Count, lock, stationarity, spur and power of clkout over periods reference periods from t_from."""
    t = tran["time"]
    label = "whole top"
    clock = signal(tran, "v(clkout)", label)
    t_to = t_from + periods * REF_PERIOD
    if t_to > t[-1]:
        raise BenchError(f"the window ends at {t_to * 1e9:.3f} ns, after the run's {t[-1] * 1e9:.3f} ns")
    rise = clkout.edges(t, clock, vdd, "rise")
    fall = clkout.edges(t, clock, vdd, "fall")
    count = measure.count_edges(rise, t_from, t_to)
    inside = (ref >= t_from) & (ref < t_to)
    if np.count_nonzero(inside) != periods:
        raise BenchError(f"{np.count_nonzero(inside)} reference edges in a window of {periods} periods")
    try:
        errors = measure.detector_errors(ref[inside], div)
    except ValueError as error:
        raise BenchError(f"{label}: {error}") from None

    # the spur is read over the last periods, which the steadiness test covers
    last = t_to - STEADY_PERIODS * REF_PERIOD
    try:
        spur = clkout.spur_dbc(t, clock, 1 / REF_PERIOD, ratio, last, STEADY_PERIODS)
        spur_window = clkout.spur_dbc(t, clock, 1 / REF_PERIOD, ratio, t_from, periods)
        levels = clkout.period_levels(t, clock, 1 / REF_PERIOD, ratio, last, STEADY_PERIODS)
    except ValueError as error:
        raise BenchError(f"clkout gives {count} rising edges in {periods} reference periods, "
                         f"against {periods * ratio}: {error}") from None
    vctrl = signal(tran, "v(xtop.vctrl)", label)
    means = [period_mean(t, vctrl, last + k * REF_PERIOD, last + (k + 1) * REF_PERIOD)
             for k in range(STEADY_PERIODS)]
    walk = clkout.phase_walk(rise, ref[inside], STEADY_PERIODS)
    high, low = clkout.narrowest(rise[(rise >= t_from) & (rise < t_to)], fall[(fall >= t_from) & (fall < t_to)])
    pulses = measure.crossings(t, signal(tran, "v(xtop.inj)", label), vdd / 2, "rise")
    ring_b = pulse_periods(rise, pulses[(pulses >= t_from) & (pulses < t_to)])
    free = float(np.mean(ring_b["others"]))
    power = measure.average_power(t, signal(tran, "i(vdd)", label), vdd, t_from, t_to)
    return {"spur_dbc": spur, "spur_window_dbc": spur_window, "levels_dbc": levels, "level_spread_db": float(np.ptp(levels)),
            "vctrl_drift_mv": float(np.ptp(means)) * 1e3, "vctrl_v": float(np.mean(means)),
            "transistor_error_ps": float(np.max(np.abs(errors))) * 1e12,
            "mean_error_ps": float(np.mean(errors)) * 1e12, "phase_walk_ps": walk * 1e12,
            "narrowest_high_ps": high * 1e12, "narrowest_low_ps": low * 1e12,
            "period_across_pulse_ps": float(np.mean(ring_b["across"])) * 1e12,
            "period_after_pulse_ps": float(np.mean(ring_b["after"])) * 1e12,
            "period_between_pulses_ps": free * 1e12,
            "pulse_period_departure_ps": float(np.max(np.abs(np.concatenate(
                [ring_b["across"], ring_b["after"]]) - free))) * 1e12,
            "periods": ring_b,
            "ringb_offset_pct": (REF_PERIOD / ratio / free - 1) * 100,
            "power_mw": power * 1e3, "count_b": count, "transistor_count": count - periods * ratio,
            "window_ns": t_from * 1e9}


def period_mean(t, v, t_from, t_to):
    inside = (t > t_from) & (t < t_to)
    points = np.concatenate([[t_from], t[inside], [t_to]])
    values = np.interp(points, t, v)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (t_to - t_from))


def steadiness(results):
    """Why a window is not steady, or None: the last STEADY_PERIODS single-period
    levels must lie within STEADY_DB and vctrl's period means within STEADY_VCTRL."""
    faults = []
    if not results["level_spread_db"] < STEADY_DB:
        faults.append(f"the last {STEADY_PERIODS} periods' levels spread {results['level_spread_db']:.2f} dB, "
                      f"not under {STEADY_DB} dB")
    if not results["vctrl_drift_mv"] < STEADY_VCTRL * 1e3:
        faults.append(f"vctrl drifts {results['vctrl_drift_mv']:.3f} mV over them, not under "
                      f"{STEADY_VCTRL * 1e3:.1f} mV")
    return "; ".join(faults) or None


def figures(tran, vdd, ratio=RATIO):
    """The window figures over the last COUNT_CYCLES reference periods of a run that ends half a period
    after its last reference edge."""
    t = tran["time"]
    ref = measure.crossings(t, signal(tran, "v(ref)", "whole top"), vdd / 2, "rise")
    div = measure.crossings(t, signal(tran, "v(div)", "whole top"), vdd / 2, "rise")
    if ref.size < COUNT_CYCLES + 1:
        raise BenchError(f"only {ref.size} reference edges at the detector")
    rise = clkout.edges(t, signal(tran, "v(clkout)", "whole top"), vdd, "rise")
    t_from = window_start(rise, ref[-COUNT_CYCLES] - REF_PERIOD / 2)
    if t_from + COUNT_CYCLES * REF_PERIOD > t[-1]:
        t_from = window_start(rise, ref[-COUNT_CYCLES - 1] - REF_PERIOD / 2)
    results = window_figures(tran, vdd, ratio, t_from, ref, div)
    results["lock_error_ps"] = measure.lock_error(ref, div, LAST_CYCLES) * 1e12
    return results, ref, div


def save_lock(path, time, vctrl, ref, div, lock):
    """vctrl and the detector error of every reference edge, for the lock plot.

    A run that slipped a cycle early on has edges without a partner; those are
    left out of the plot rather than failing a bench whose last cycles locked.
    """
    period = np.median(np.diff(ref))
    nearest = div[np.clip(np.searchsorted(div, ref), 1, div.size - 1) - 1]
    later = div[np.clip(np.searchsorted(div, ref), 0, div.size - 1)]
    errors = np.where(np.abs(later - ref) < np.abs(nearest - ref), later - ref, nearest - ref)
    paired = np.abs(errors) <= period / 2
    np.savez(path, time=time, vctrl=vctrl, ref_edges=ref[paired], errors=errors[paired], lock_vctrl=lock)


def step_error(settled_errors, model_errors, step=REF_STEP):
    """Largest gap between two detector error sequences after the same step, as a percentage of the step.

    Both start at the reference edge of the step; the shorter sets the length.
    """
    a = measure._vector("settled_errors", settled_errors)
    b = measure._vector("model_errors", model_errors)
    count = min(a.size, b.size)
    if count < LAST_CYCLES:
        raise BenchError(f"only {count} detector errors to compare")
    return float(np.max(np.abs(a[:count] - b[:count]))) / step * 100


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF),
                             resource.getrusage(resource.RUSAGE_CHILDREN)))
