import math
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talring import clkout, injection, jitter, measure, params, pll, system  # noqa: E402
from talring.decks import bias_lines  # noqa: E402
from talring.spice import SimulationError, corner_value, run, signoff_inputs, workers  # noqa: E402

RATIO = 20
CORNER = "ss"
NOTE = "estimate from impulse sensitivity and .noise device noise; ngspice devices are silent in transient"

# the model bench's controller outcome at ss, N = 20 (doc/model_bench.rst)
PUMP_TRIM = 4
TRIM_B = 2
# detector reset pulse at ss, pfd block bench (doc/pump.rst), during which both pump legs reach vctrl
RESET_PULSE = 45e-12
REFERENCE_DBC = -150.0
BAND = (1e5, 1e8)

# 200 steps a cycle at 5 GHz, trap
STEP = 1e-12
EDGE = 15e-12

# kicks: 40 at ring B's outp and 10 at its supply node vring, each followed by three periods,
# spaced a little over three periods so that their phases walk evenly round the cycle
SETTLE = 2.0e-9
KICKS = (("outp", 40, 0.5e-15), ("vring", 10, 2.0e-15))
KICK_PERIODS = 3
KICK_HALF = 1e-12
# a second run at twice the charge shows that the kicks are small enough to be linear
LINEAR_CHECK = 2.0
LINEAR_LIMIT = 0.1
BIAS_POINTS = 24

# single pulses: one at an unknown phase, then small offsets either side of the lock phase
PULSE_OFFSETS = (0.03, -0.03, 0.06, -0.06, 0.10, -0.10)
PULSE_SPACING = 4
FIRST_PULSE = 1.0e-9
SMALL = 0.12

# noise analyses
NOISE_SWEEP = ".noise v(noise_out) vin dec 5 1e3 1e10 1"
GRID = np.logspace(3, math.log10(3e9), 240)

STAGE_GROUPS = {"nmnp": "inverter nmos", "nmpp": "inverter pmos", "nlnp": "latch nmos", "nlpp": "latch pmos",
                "nip": "injection switch"}
SOURCE_GROUPS = {"nof": "offset legs", "nc": "coarse legs", "nf": "fine leg", "nt": "trim"}
# stage 1's outp side stands for the outn side and for stages 2 and 3, which run the same waveforms
# shifted in time; the ISF averages over the cycle are the same for each copy
STAGE_COPIES = 6


class BenchError(RuntimeError):
    pass


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def bit_lines(prefix, names, value, vdd):
    width = len(names)
    return [f"v{prefix}{name} {name} 0 {vdd if (value >> (width - 1 - index)) & 1 else 0:.4g}"
            for index, name in enumerate(names)]


COARSE = [f"coarse{b}" for b in range(4, -1, -1)]
TRIM = [f"trim{b}" for b in range(5, -1, -1)]


def prologue(title, header, netlist, top=True):
    lines = [f"* {title}", ".param mismatch=0", f".include {header}", f".include {netlist}"]
    if top:
        lines += [f".include {ROOT / 'analog' / 'ring.sp'}"]
    return lines


def ring_lines(setting, inj="0", smp="0"):
    """Ring B with its own bias and vtoi at the lock point, its track flop, its buffer and 5 fF at clkout.

    Without pulses the track flop's smp is held low, as it is between pulses.
    """
    vdd = setting["vdd"]
    lines = ["vsupply vdd 0 {vdd}", f"vvctrl vctrl 0 {setting['vctrl']:.6g}"]
    lines += bias_lines()
    lines += bit_lines("b", COARSE, setting["band"], vdd) + bit_lines("b", TRIM, setting["trim_b"] & 0x3F, vdd)
    lines += [f"xringb {' '.join(COARSE)} {' '.join(TRIM)} pbias pfine {inj} outp outn vring vdd 0 ring",
              "xbuf outp outn clkout vdd 0 buffer",
              "Cclkout clkout 0 5f",
              f"xtrack {smp} outp late vdd 0 track",
              "Nlate_p lateb late vdd vdd pmos_lvt nfin=2 m=1 delvtrand=0",
              "Nlate_n lateb late 0 0 nmos_lvt nfin=2 m=1 delvtrand=0"]
    lines += [f"Cw_{net} {net} 0 {{1f*wirescale}}" for net in ("iref", "pbias", "nbias", "vmid", "vctrl", "pfine",
                                                                "outp", "outn", "clkout", "late")]
    return lines


def kick_times(period, scale=1.0):
    """Kick times and their node and charge, after the settling time."""
    kicks = []
    t = SETTLE + 2 * period
    for node, count, charge in KICKS:
        for _ in range(count):
            kicks.append((t, node, charge * scale))
            t += (KICK_PERIODS + 1 / count) * period
    return kicks, t + 2 * period


def kick_source(node, kicks):
    points = [(0.0, 0.0)]
    for t, _, charge in kicks:
        peak = charge / KICK_HALF
        points += [(t - KICK_HALF, 0.0), (t, peak), (t + KICK_HALF, 0.0)]
    return f"Ikick_{node} 0 {node} {pwl(points)}"


def kick_deck(header, netlist, setting, kicks, stop):
    lines = prologue("jitter bench, ring B free-running with charge kicks", header, netlist)
    lines += [".option method=trap rshunt=1e9 minbreak=1e-15", ""] + ring_lines(setting)
    for node in ("outp", "vring"):
        lines.append(kick_source(node, [k for k in kicks if k[1] == node]))
    lines += [".ic v(outp)=0 v(outn)=0.3",
              ".save v(outp) v(outn) v(vring) v(clkout) v(pbias) v(pfine) v(xringb.p3) v(xringb.n3) "
              "v(xbuf.oa) v(xbuf.ob) v(xbuf.ya) v(xbuf.yb) v(xbuf.da) v(xbuf.db) v(xbuf.tail)",
              f".tran {STEP / 4:.3g} {stop:.6g} 0 {STEP:.3g}", ".end"]
    return "\n".join(lines) + "\n"


def reference_input(edges, vdd, high):
    """Input of the kit inverter before pulsegen's ref: each falling edge gives a rising reference edge."""
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0),
                   (edge + high - EDGE / 2, 0.0), (edge + high + EDGE / 2, vdd)]
    return pwl(points)


def pulse_deck(header, netlist, setting, edges, high, stop):
    vdd = setting["vdd"]
    lines = prologue("jitter bench, single pulses on ring B", header, netlist)
    lines += [".option method=trap rshunt=1e9 minbreak=1e-15", ""] + ring_lines(setting, "inj", "smp")
    lines += [f"vrefin ref_in 0 {reference_input(edges, vdd, high)}",
              "Np_ref ref ref_in vdd vdd pmos_lvt nfin=4 m=1 delvtrand=0",
              "Nn_ref ref ref_in 0 0 nmos_lvt nfin=4 m=1 delvtrand=0",
              f"ven inj_en 0 {vdd:.4g}",
              f"xpg ref inj_en 0 pbias pfine {' '.join(COARSE)} inj smp vdd 0 pulsegen",
              "Cw_smp smp 0 {1f*wirescale}",
              "Cw_inj inj 0 {1f*wirescale}",
              "Cw_ref ref 0 {1f*wirescale}",
              ".ic v(outp)=0 v(outn)=0.3",
              f".tran {STEP / 4:.3g} {stop:.6g} 0 {STEP:.3g}", ".end"]
    return "\n".join(lines) + "\n"


def nodeset(values):
    items = [f"v({node})={value:.6g}" for node, value in sorted(values.items())]
    return [".nodeset " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]


def noise_deck(title, header, netlist, body, output_source, top=False):
    """A .noise deck whose output is the current in output_source through a 1 ohm transresistance.

    The default solver is kept: KLU breaks .noise.
    """
    lines = prologue(title, header, netlist, top)
    lines += body
    lines += [f"hout noise_out 0 {output_source} 1", "rout noise_out 0 1meg", "vin noise_in 0 0 ac 1",
              ".op", NOISE_SWEEP, ".end"]
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self, header, netlist, folder, setting):
        self.header, self.netlist, self.folder, self.setting = header, netlist, Path(folder), setting

    def noise(self, tag, body, output_source, top=False, source="vin", guess=None):
        text = noise_deck(tag, self.header, self.netlist, body + (nodeset(guess) if guess else []), output_source,
                          top)
        if source != "vin":
            text = text.replace(NOISE_SWEEP, NOISE_SWEEP.replace("vin", source))
        plots = run(text, self.folder / "noise" / tag, tag)
        spectra = [plot for plot in plots if plot.name.startswith("Noise Spectral")]
        points = [plot for plot in plots if plot.name.startswith("Operating")]
        if len(spectra) != 1 or len(points) != 1:
            raise BenchError(f"{tag}: the raw file holds {len(spectra)} noise spectra and {len(points)} "
                             "operating points, not one of each")
        f, devices = jitter.noise_contributions(spectra[0])
        return {"f": f, "devices": devices, "op": points[0], "spectrum": spectra[0]}

    # ring B free-running with kicks

    def kicks(self, scale=1.0):
        kicks, stop = kick_times(self.setting["period"], scale)
        stop = float(f"{stop:.6g}")
        tag = "kicks" if scale == 1 else f"kicks_x{scale:g}"
        plots = run(kick_deck(self.header, self.netlist, self.setting, kicks, stop), self.folder / tag, tag, stop)
        return {"tran": plots[-1], "kicks": kicks, "stop": stop, "scale": scale}

    # single pulses

    def pulses(self):
        period = self.setting["period"]
        edges = injection.schedule(np.concatenate([[0.0], PULSE_OFFSETS]), period, FIRST_PULSE, PULSE_SPACING)
        high = 0.45 * (PULSE_SPACING - 0.5) * period
        stop = float(f"{edges[-1] + (PULSE_SPACING + 0.5) * period:.6g}")
        plots = run(pulse_deck(self.header, self.netlist, self.setting, edges, high, stop), self.folder / "pulses",
                    "pulses", stop)
        return {"tran": plots[-1], "edges": edges, "stop": stop}


def signal(tran, name):
    try:
        return np.asarray(tran[name], dtype=float)
    except KeyError:
        raise BenchError(f"the results hold no {name}") from None


def at_time(tran, names, t):
    time = signal(tran, "time")
    return {name: float(np.interp(t, time, signal(tran, name))) for name in names}


def node_values(tran, t, prefix=""):
    """Every saved node voltage at time t, by node name, those under prefix alone when it is given."""
    time = signal(tran, "time")
    values = {}
    for name, vector in tran.items():
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            node = name[2:-1]
            if node.startswith(prefix):
                values[node] = float(np.interp(t, time, vector))
    return values


def isf_linearity(sens, larger):
    """The largest change of the ISF's rms and dc terms with kicks of larger charge, as a share of the rms.

    The two runs' kicks land at different phases, since the earlier kicks move the ring by different
    amounts, so the terms over the cycle are compared rather than single points.
    """
    gaps = []
    for node, _, _ in KICKS:
        grid = (np.arange(240) + 0.5) / 240
        small = jitter.periodic(*sens[node], grid)
        large = jitter.periodic(*larger[node], grid)
        rms = math.sqrt(np.mean(small ** 2))
        gaps += [abs(math.sqrt(np.mean(large ** 2)) - rms) / rms, abs(np.mean(large) - np.mean(small)) / rms]
    worst = max(gaps)
    if worst > LINEAR_LIMIT:
        raise BenchError(f"kicks of {LINEAR_CHECK:g} times the charge move the ISF's rms or dc term by "
                         f"{worst * 100:.1f} % of its rms, over the {LINEAR_LIMIT * 100:.0f} % that a linear "
                         "estimate allows")
    return worst


def isf(kicked, vdd):
    """Ring B's timing sensitivity to charge at outp and at vring, from the kicked run's clkout edges."""
    tran = kicked["tran"]
    t = signal(tran, "time")
    rise = clkout.edges(t, signal(tran, "v(clkout)"), vdd, "rise")
    rise = rise[rise > SETTLE]
    times = np.array([k[0] for k in kicked["kicks"]])
    phases, steps, period = jitter.kick_steps(rise, times)
    result = {"period": period, "edges": rise}
    for node, count, charge in KICKS:
        chosen = np.array([k[1] == node for k in kicked["kicks"]])
        result[node] = jitter.sensitivity(phases[chosen], steps[chosen], charge * kicked["scale"])
    return result


def bias_instants(edges, period):
    """BIAS_POINTS instants spread over the cycle after the first settled clkout edge, ahead of the kicks."""
    start = edges[0]
    return start + period * np.arange(BIAS_POINTS) / BIAS_POINTS


def stage_body(values, vdd):
    """Stage 1 of ring B held at one instant of the cycle, with outp through the output ammeter."""
    return ["vinp inp 0 {:.6g}".format(values["xringb.p3"]), "vinn inn 0 {:.6g}".format(values["xringb.n3"]),
            "voutp outp 0 {:.6g}".format(values["outp"]), "voutn outn 0 {:.6g}".format(values["outn"]),
            "vring vring 0 {:.6g}".format(values["vring"]),
            "xs inp inn outp outn 0 0 vring 0 ring_stage"]


def source_body(values, setting):
    vdd = setting["vdd"]
    lines = ["vsupply vdd 0 {vdd}", "vpbias pbias 0 {:.6g}".format(values["pbias"]),
             "vpfine pfine 0 {:.6g}".format(values["pfine"]), "vring vring 0 {:.6g}".format(values["vring"])]
    lines += bit_lines("b", COARSE, setting["band"], vdd) + bit_lines("b", TRIM, setting["trim_b"] & 0x3F, vdd)
    lines += [f"xsource pbias pfine {' '.join(COARSE)} {' '.join(TRIM)} vring vdd 0 ring_source"]
    return lines


def control_body(vring, setting):
    """Bias and vtoi feeding both rings' sources, whose supply nodes are held; vctrl is the gain's input."""
    vdd = setting["vdd"]
    lines = ["vsupply vdd 0 {vdd}", f"vvctrl vctrl 0 {setting['vctrl']:.6g} ac 1"]
    lines += bias_lines()
    lines += bit_lines("b", COARSE, setting["band"], vdd) + bit_lines("b", TRIM, setting["trim_b"] & 0x3F, vdd)
    lines += [f"vring vring 0 {vring:.6g}",
              f"xsource pbias pfine {' '.join(COARSE)} {' '.join(TRIM)} vring vdd 0 ring_source",
              "* ring A's source, trim at mid-scale, loads pbias and pfine as in the top",
              f"vringa vringa 0 {vring:.6g}",
              f"xsourcea pbias pfine {' '.join(COARSE)} 0 0 0 0 0 0 vringa vdd 0 ring_source"]
    return lines


def pump_body(setting):
    """The pump with both legs steered into vctrl, as during the detector's reset pulse, at PUMP_TRIM."""
    vdd = setting["vdd"]
    lines = ["vsupply vdd 0 {vdd}", f"vvctrl vctrl 0 {setting['vctrl']:.6g}"]
    lines += bias_lines()
    lines += [f"vup up 0 {vdd:.4g}", "vupb upb 0 0", f"vdn dn 0 {vdd:.4g}", "vdnb dnb 0 0"]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd if PUMP_TRIM >> bit & 1 else 0:.4g}" for bit in (2, 1, 0)]
    lines += ["vpump vctrl_pump 0 {:.6g}".format(setting["vctrl"]),
              "xcp up upb dn dnb trim2 trim1 trim0 nbias pbias vctrl_pump vdd 0 cp"]
    return lines


def pulsegen_body(values, setting, held):
    """The pulse generator at one instant of its pulse, with the held nodes fixed and one through the ammeter."""
    vdd = setting["vdd"]
    lines = ["vsupply vdd 0 {vdd}", f"vvctrl vctrl 0 {setting['vctrl']:.6g}"]
    lines += bias_lines()
    lines += bit_lines("b", COARSE, setting["band"], vdd)
    lines += [f"vref ref 0 {values['ref']:.6g}", f"ven inj_en 0 {vdd:.4g}",
              f"xpg ref inj_en 0 pbias pfine {' '.join(COARSE)} inj smp vdd 0 pulsegen",
              "Csmp smp 0 1.5f"]
    for node in held:
        lines.append(f"vhold_{node.replace('.', '_')} {node} 0 {values[node]:.6g}")
    free = {node: value for node, value in values.items() if node.startswith("xpg.") and node not in held}
    return lines + nodeset(free)


def buffer_body(values, held):
    lines = ["vsupply vdd 0 {vdd}", f"vinp inp 0 {values['outp']:.6g}", f"vinn inn 0 {values['outn']:.6g}",
             "xbuf inp inn out vdd 0 buffer"]
    for node in held:
        lines.append(f"vhold_{node.replace('.', '_')} {node} 0 {values[node]:.6g}")
    return lines


def device_name(device):
    return device.split(".")[-1]


def group_of(device, groups):
    name = device_name(device)
    for prefix, group in sorted(groups.items(), key=lambda item: -len(item[0])):
        if name.startswith(prefix):
            return group
    return None


def densities(result, name_filter=None):
    """White and flicker current densities of each device of a noise run, on GRID."""
    f = result["f"]
    table = {}
    for device, (total, flicker) in result["devices"].items():
        if name_filter and not name_filter(device):
            continue
        white, flicker_sq = jitter.white_and_flicker(f, total, flicker)
        table[device] = (white, jitter.interpolate(f, np.maximum(flicker_sq, 1e-60), GRID))
    return table


def crossing_after(t, v, level, edge, after):
    found = measure.crossings(t, v, level, edge)
    found = found[found > after]
    if found.size == 0:
        raise BenchError(f"no {edge} crossing of {level:.3g} V after {after:.4g} s")
    return float(found[0])


def slope_at(t, v, when):
    index = int(np.searchsorted(t, when))
    lo, hi = max(index - 2, 0), min(index + 2, t.size - 1)
    return float((v[hi] - v[lo]) / (t[hi] - t[lo]))


def transfer_beta(pulsed, setting):
    """The share of the phase error that one pulse takes back at small offsets, and the lock phase."""
    tran = pulsed["tran"]
    vdd = setting["vdd"]
    t = signal(tran, "time")
    rising = clkout.edges(t, signal(tran, "v(clkout)"), vdd, "rise")
    pulses = measure.crossings(t, signal(tran, "v(ref)"), vdd / 2, "rise")
    if pulses.size != pulsed["edges"].size:
        raise BenchError(f"{pulses.size} reference edges reached the pulse generator, not {pulsed['edges'].size}")
    phases, steps = injection.phase_transfer(rising, pulses, setting["period"])
    phases, steps = phases[1:], steps[1:]
    lock = injection.lock_phase(phases, steps)
    offsets, fractions = injection.corrections(phases, steps, lock)
    small = np.abs(offsets) <= SMALL
    if not (np.any(small & (offsets > 0)) and np.any(small & (offsets < 0))):
        raise BenchError(f"no single pulse within {SMALL} cycle of the lock phase on one side: offsets {offsets}")
    return float(np.mean(fractions[small])), lock, offsets, fractions, pulses


def main():
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    header, netlist = signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = corner_value("VDD")
    if corner != CORNER:
        cheap_check(header, netlist, folder, vdd, corner)
        return
    # TALRING_PARAMS names the model bench's own fit away from the committed corners, as the loop bench reads it
    override = os.environ.get("TALRING_PARAMS", "").strip()
    path = Path(override) if override else ROOT / "model" / "params" / f"{CORNER}.txt"
    if not path.is_file():
        raise BenchError(f"missing parameter file {path}")
    values = params.read(path)
    if abs(values["vdd"] - vdd) > 1e-6:
        raise BenchError(f"{path} is for vdd {values['vdd']} V, the corner is {vdd} V")
    fref = values["fref_hz"]
    target = RATIO * fref
    mids = np.array([values[f"fa_mid_{band:02d}"] for band in range(params.BANDS)])
    band = int(np.argmin(np.abs(mids - target)))
    vctrl = system.model_lock(values, band, RATIO)
    # ring B at the lock point runs at ring A's frequency times its ratio and trim
    f_b = target * values["ringb_ratio"] * (1 + TRIM_B * values["trimb_step"])
    setting = {"vdd": vdd, "band": band, "vctrl": vctrl, "trim_b": TRIM_B, "period": 1 / f_b}
    bench = Bench(header, netlist, folder, setting)

    with ThreadPoolExecutor(workers()) as pool:
        kick_job = pool.submit(bench.kicks)
        pulse_job = pool.submit(bench.pulses)
        double_job = pool.submit(bench.kicks, LINEAR_CHECK)
        kicked, pulsed, doubled = kick_job.result(), pulse_job.result(), double_job.result()
    sens = isf(kicked, vdd)
    linearity = isf_linearity(sens, isf(doubled, vdd))
    period = sens["period"]
    f0 = 1 / period
    setting["period"] = period
    beta, lock, offsets, fractions, pulse_edges = transfer_beta(pulsed, setting)

    # bias points over one settled cycle ahead of the first kick
    tran = kicked["tran"]
    instants = bias_instants(sens["edges"], period)
    if instants[-1] >= kicked["kicks"][0][0] - KICK_HALF:
        raise BenchError("the bias points run into the first kick")
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    names = ["outp", "outn", "vring", "xringb.p3", "xringb.n3", "pbias", "pfine"]
    points = [at_time(tran, [f"v({n})" for n in names], when) for when in instants]
    points = [{n: p[f"v({n})"] for n in names} for p in points]
    h_out = jitter.periodic(*sens["outp"], phases)
    h_ring = jitter.periodic(*sens["vring"], phases)
    time = signal(tran, "time")
    window = (time >= instants[0]) & (time <= instants[0] + period)
    vring_mean = float(np.mean(signal(tran, "v(vring)")[window]))

    # buffer bias: its nodes at their own crossings ahead of clkout's rising edge
    buffer_jobs = buffer_instants(tran, sens["edges"], vdd)

    # the ring source's stacks of eight find a false operating point from some starts, so every bias point
    # starts from the one at the cycle's mean, whose current is then checked against it
    mean_point = {name: float(np.mean([p[name] for p in points])) for name in names}
    source_mean = bench.noise("source_mean", source_body(mean_point, setting), "vring")
    ring_current = held_current(source_mean, "vring")
    guess = {node: float(value[0]) for node, value in source_mean["op"].items()}
    guess = {node[2:-1]: value for node, value in guess.items()
             if node.startswith("v(xsource.") and "#" not in node}
    if not guess:
        raise BenchError("the ring source's operating point holds no inner node")

    with ThreadPoolExecutor(workers()) as pool:
        stage_jobs = [pool.submit(bench.noise, f"stage{m:02d}", stage_body(p, vdd), "voutp")
                      for m, p in enumerate(points)]
        source_jobs = [pool.submit(bench.noise, f"source{m:02d}", source_body(p, setting), "vring", False, "vin",
                                   guess) for m, p in enumerate(points)]
        both = dict(guess, **{"xsourcea." + node[len("xsource."):]: value for node, value in guess.items()})
        control_job = pool.submit(bench.noise, "control", control_body(vring_mean, setting), "vring", False, "vvctrl",
                                  both)
        pump_job = pool.submit(bench.noise, "pump", pump_body(setting), "vpump")
        pulse_bias = pulsegen_instants(pulsed, setting)
        pulse_jobs = {name: pool.submit(bench.noise, f"pulsegen_{name}",
                                        pulsegen_body(item["values"], setting, item["held"]),
                                        f"vhold_{item['held'][0].replace('.', '_')}")
                      for name, item in pulse_bias.items()}
        buffer_runs = {node: pool.submit(bench.noise, f"buffer_{node.split('.')[-1]}",
                                         buffer_body(item["values"], item["held"]),
                                         f"vhold_{item['held'][0].replace('.', '_')}")
                       for node, item in buffer_jobs.items()}
        stages = [job.result() for job in stage_jobs]
        sources = [job.result() for job in source_jobs]
        control = control_job.result()
        pump = pump_job.result()
        pulse_noise = {name: job.result() for name, job in pulse_jobs.items()}
        buffer_noise = {node: job.result() for node, job in buffer_runs.items()}
    for tag, result in [(f"source{m:02d}", run) for m, run in enumerate(sources)] + [("control", control)]:
        current = held_current(result, "vring")
        if abs(current / ring_current - 1) > 0.1:
            raise BenchError(f"{tag}: the ring source gives {current * 1e6:.1f} uA against {ring_current * 1e6:.1f} uA "
                             "at the cycle's mean, a false operating point")
    for m, result in enumerate(stages):
        if not held_current(result, "voutp") < 5e-3:
            # Newton from the held voltages can land on a false point with outp a few mV below ground
            # (5e7 A at -13.4 mV at ss with doubled wires, 134 uA at -13.0 mV), so such a stage runs once more
            # from gmin stepping alone, and the same check holds it
            print(f"stage{m:02d}: {held_current(result, 'voutp') * 1e3:.3g} mA into outp, a false operating point; "
                  "run again with .option noopiter")
            stages[m] = result = bench.noise(f"stage{m:02d}_noopiter", stage_body(points[m], vdd) + [".option noopiter"],
                                             "voutp")
        if not held_current(result, "voutp") < 5e-3:
            raise BenchError(f"stage{m:02d}: {held_current(result, 'voutp') * 1e3:.3g} mA into outp, not a stage's")

    report = estimate(setting, values, band, f0, fref, beta, h_out, h_ring, stages, sources, control, pump,
                      pulse_bias, pulse_noise, buffer_jobs, buffer_noise)
    report.update({"linearity": linearity, "kicked": kicked, "pulsed": pulsed, "sens": sens, "lock": lock, "offsets": offsets,
                   "fractions": fractions, "band": band, "vctrl": vctrl})
    print_report(report, setting, started)
    record(folder)
    np.savez(folder / "jitter_spectra.npz", grid=GRID, **{key: value for key, value in report["spectra"].items()},
             isf_outp_phase=sens["outp"][0], isf_outp=sens["outp"][1],
             isf_vring_phase=sens["vring"][0], isf_vring=sens["vring"][1], f0=report["f0"], beta=report["beta"])


def buffer_instants(tran, edges, vdd):
    """For the buffer nodes on clkout's rising path, each node's values at its own crossing before one edge."""
    t = signal(tran, "time")
    edge = edges[1]
    result = {}
    path = (("xbuf.oa", "rise"), ("xbuf.ya", "fall"), ("clkout", "rise"))
    for node, direction in path:
        v = signal(tran, f"v({node})")
        window = (t > edge - (edges[2] - edges[1])) & (t <= edge + 20e-12)
        low, high = float(v[window].min()), float(v[window].max())
        level = 0.5 * (low + high)
        crossings = measure.crossings(t, v, level, direction)
        before = crossings[(crossings <= edge + 20e-12) & (crossings > edge - (edges[2] - edges[1]))]
        if before.size == 0:
            raise BenchError(f"{node} has no {direction} crossing ahead of clkout's edge at {edge:.4g} s")
        when = float(before[-1])
        slew = abs(slope_at(t, v, when))
        values = node_values(tran, when)
        values = {"outp": values["outp"], "outn": values["outn"], "xbuf.oa": values["xbuf.oa"],
                  "xbuf.ob": values["xbuf.ob"], "xbuf.ya": values["xbuf.ya"], "xbuf.yb": values["xbuf.yb"],
                  "out": values["clkout"]}
        target = "out" if node == "clkout" else node
        held = [target] + [n for n in ("xbuf.oa", "xbuf.ob", "xbuf.ya", "xbuf.yb", "out") if n != target]
        result[node] = {"values": values, "held": held, "swing": high - low, "slew": slew, "when": when}
    return result


# the chain from the timing node to the end of inj: each node, the way it crosses at the pulse end, and the
# inputs of the devices that drive it, held at that instant with it
PULSE_CHAIN = (("timing", "xpg.s", "fall", ()), ("sb", "xpg.sb", "rise", ("xpg.s",)),
               ("ss", "xpg.ss", "fall", ("xpg.sb",)), ("nand", "xpg.pn", "rise", ("xpg.ss", "xpg.rd", "xpg.en")),
               ("taper1", "xpg.pa", "fall", ("xpg.pn",)), ("taper2", "xpg.pb", "rise", ("xpg.pa",)),
               ("driver", "inj", "fall", ("xpg.pb",)))


def pulsegen_instants(pulsed, setting):
    """Each node of the pulse end's chain at its own crossing at the last pulse, with the time that sets it.

    The timing node's time is its ramp from the rise of rd; every other node's is half its swing over its
    slew at the crossing.
    """
    tran = pulsed["tran"]
    vdd = setting["vdd"]
    t = signal(tran, "time")
    last = pulsed["edges"][-1]
    rd = crossing_after(t, signal(tran, "v(xpg.rd)"), vdd / 2, "rise", last - 20e-12)
    result = {}
    after = rd
    for name, node, direction, inputs in PULSE_CHAIN:
        v = signal(tran, f"v({node})")
        when = crossing_after(t, v, vdd / 2, direction, after)
        slew = abs(slope_at(t, v, when))
        values = node_values(tran, when)
        values = {k: v for k, v in values.items() if k.startswith("xpg.") or k in ("ref", "inj")}
        duration = when - rd if name == "timing" else vdd / (2 * slew)
        result[name] = {"values": values, "held": [node, *inputs], "when": when, "slew": slew,
                        "duration": duration}
        after = when
    return result


def held_current(result, source):
    try:
        return abs(float(result["op"][f"i({source})"][0]))
    except KeyError:
        raise BenchError(f"the operating point holds no i({source})") from None


def estimate(setting, values, band, f0, fref, beta, h_out, h_ring, stages, sources, control, pump,
             pulse_bias, pulse_noise, buffer_jobs, buffer_noise):
    """Every source's one-sided phase density at clkout in lock, rad^2/Hz on GRID below fref/2."""
    aliases = RATIO // 2
    inband = GRID[GRID < fref / 2]
    free = {}

    # ring B's own devices, by the ISF method at the bias points
    stage_tables = [densities(run) for run in stages]
    devices = sorted(stage_tables[0])
    for device in devices:
        group = group_of(device, STAGE_GROUPS)
        if group is None:
            continue
        pmos = device_name(device).startswith(("nmpp", "nlpp"))
        h = h_out - h_ring if pmos else h_out
        white = np.array([table[device][0] for table in stage_tables])
        flicker = np.array([table[device][1] for table in stage_tables])
        density = STAGE_COPIES * jitter.free_running(GRID, h, white, flicker, f0)
        free[f"ring B {group}"] = free.get(f"ring B {group}", 0) + density
    source_tables = [densities(run) for run in sources]
    for device in sorted(source_tables[0]):
        group = group_of(device, SOURCE_GROUPS)
        if group is None:
            continue
        white = np.array([table[device][0] for table in source_tables])
        flicker = np.array([table[device][1] for table in source_tables])
        density = jitter.free_running(GRID, h_ring, white, flicker, f0)
        free[f"ring B {group}"] = free.get(f"ring B {group}", 0) + density

    # control path: the rings' common current noise from bias and vtoi, the pump and R, in the loop
    kv = values[f"kv_{band:02d}"]
    icp = values["icp_unit"] * (4 + PUMP_TRIM)
    transfers = jitter.control_transfers(GRID, kv, icp, values["r_ohm"], values["c1_f"], values["c2_f"], RATIO,
                                         values["pfine_pole_hz"])
    h_dc = float(np.mean(h_ring))
    common = densities(control, lambda d: ".xsource." not in f".{d}.")
    groups = {"bias": lambda d: ".xbias." in f".{d}." or device_name(d) == "riref",
              "vtoi": lambda d: ".xvtoi." in f".{d}." or device_name(d) in ("rmid1", "rmid2")}
    for group, belongs in groups.items():
        current = sum(white + flicker for device, (white, flicker) in common.items() if belongs(device))
        if isinstance(current, int):
            raise BenchError(f"the control run holds no device of {group}")
        phase = (2 * math.pi * f0 * h_dc) ** 2 * current / (2 * math.pi * GRID) ** 2
        free[f"control {group}"] = phase * np.abs(transfers["ring"]) ** 2
    duty = RESET_PULSE * fref
    pump_table = densities(pump)
    pump_current = sum(duty * white + duty ** 2 * flicker for white, flicker in pump_table.values())
    free["control pump"] = pump_current * np.abs(transfers["pump"]) ** 2
    resistor = jitter.resistor_density(values["r_ohm"], values["temp_c"])
    free["control filter R"] = resistor * np.abs(transfers["resistor"]) ** 2

    # ring A is ring B's twin, and the loop's correction of ring A's own noise reaches ring B through vctrl
    own = sum(density for name, density in free.items() if name.startswith("ring B "))
    free["control ring A"] = own * np.abs(transfers["reference"] / RATIO) ** 2

    spectra = {"f": inband}
    locked = {name: jitter.locked(inband, GRID, density, beta, fref, aliases) for name, density in free.items()}
    spectra.update({f"free {name}": density for name, density in free.items()})

    # pulse timing and the reference reach ring B through the correction
    taken = jitter.correction(inband, beta, fref)
    omega = 2 * math.pi * f0
    ref_path = taken + (1 - taken) * jitter.control_transfers(inband, kv, icp, values["r_ohm"], values["c1_f"],
                                                              values["c2_f"], RATIO,
                                                              values["pfine_pole_hz"])["reference"] / RATIO
    reference_timing = 2 * 10 ** (REFERENCE_DBC / 10) / (2 * math.pi * fref) ** 2
    locked["reference"] = omega ** 2 * reference_timing * np.abs(ref_path) ** 2
    pulse_figures = {}
    for name, result in pulse_noise.items():
        item = pulse_bias[name]
        table = densities(result)
        current = held_current(result, f"vhold_{item['held'][0].replace('.', '_')}")
        white = sum(w for w, _ in table.values())
        flicker = sum(fl for _, fl in table.values())
        flicker = jitter.interpolate(GRID, np.maximum(flicker, 1e-60), inband)
        timing = jitter.edge_timing(inband, white, flicker, current, item["duration"], fref)
        locked[f"pulse generator {name}"] = omega ** 2 * timing * np.abs(taken) ** 2
        pulse_figures[name] = (current, item["duration"])

    buffer_figures = {}
    total_buffer = 0
    for node, result in buffer_noise.items():
        item = buffer_jobs[node]
        table = densities(result)
        current = held_current(result, f"vhold_{item['held'][0].replace('.', '_')}")
        white = sum(w for w, _ in table.values())
        flicker = jitter.interpolate(GRID, np.maximum(sum(fl for _, fl in table.values()), 1e-60), inband)
        duration = item["swing"] / (2 * item["slew"])
        total_buffer = total_buffer + omega ** 2 * jitter.edge_timing(inband, white, flicker, current, duration, f0)
        buffer_figures[node] = (current, duration, current / item["slew"])
    locked["buffer"] = total_buffer

    spectra.update({f"locked {name}": density for name, density in locked.items()})
    total = sum(locked.values())
    spectra["locked total"] = total
    rms = {name: jitter.rms_jitter(inband, density, f0, *BAND) for name, density in locked.items()}
    held = jitter.held_trim(values["trimb_step"], beta, fref)
    gain_vc = float(np.median(control["spectrum"]["onoise_spectrum"][:5] / control["spectrum"]["inoise_spectrum"][:5]))
    return {"spectra": spectra, "rms": rms, "total": jitter.rms_jitter(inband, total, f0, *BAND), "beta": beta,
            "f0": f0, "kv": kv, "icp": icp, "kv_isf": f0 * abs(h_dc) * gain_vc,
            "crossover": pll.analyse(kv, icp, values["r_ohm"], values["c1_f"], values["c2_f"], RATIO,
                                     values["pfine_pole_hz"]).crossover_hz,
            "held": held, "trim_step": values["trimb_step"],
            "pulse": pulse_figures, "buffer": buffer_figures, "h_out": h_out, "h_ring": h_ring}


SUMMARY = {"ring B": "ring B ", "control": "control ", "pulse generator": "pulse generator ",
           "reference": "reference", "buffer": "buffer"}


def summary(rms):
    result = {}
    for key, prefix in SUMMARY.items():
        parts = [value for name, value in rms.items() if name.startswith(prefix)]
        if not parts:
            raise BenchError(f"no source under {key}")
        result[key] = math.sqrt(sum(value ** 2 for value in parts))
    return result


PRINTED = []


def figure(name, value, note=NOTE):
    PRINTED.append(f"{name} = {value:.4g} ({note})")
    print(PRINTED[-1])


# the paths whose files the bench runs; a change to the documents leaves the run the commit's
RUN_PATHS = ("analog", "benches", "talring", "model", "signoff")


def commit():
    """The commit of the project that ran, with a mark where the files it runs differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *RUN_PATHS], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with local changes" if dirty else "")


def record(folder):
    """The figures as make budget reads them, for doc/jitter_ss.txt."""
    lines = [f"# generated by the jitter bench (signoff sim signoff/talring.toml jitter --corner {CORNER}) at commit "
             f"{commit()}; copied from its run folder, do not edit"] + PRINTED
    (folder / "jitter_figures.txt").write_text("\n".join(lines) + "\n")


def print_report(report, setting, started):
    print(f"ring B at band {setting['band']}, vctrl {setting['vctrl']:.4f} V, trim_b {setting['trim_b']}: "
          f"{report['f0'] / 1e9:.4f} GHz free-running from the kicked run")
    print(f"single pulses: lock phase {report['lock']:.3f} cycle after clkout's rise")
    for offset, fraction in sorted(zip(report["offsets"], report["fractions"])):
        print(f"  offset {offset:+.3f} cycle, share taken back {fraction:.3f}")
    for node in ("outp", "vring"):
        phases, h = report["sens"][node]
        print(f"sensitivity at {node} (ps/fC) by phase: " +
              " ".join(f"{p:.2f}:{v * 1e-3:.3f}" for p, v in zip(phases, h)))
    print(f"kicks of {LINEAR_CHECK:g} times the charge move the ISF's rms and dc terms by at most "
          f"{report['linearity'] * 100:.1f} % of its rms")
    print(f"replica loop: kv {report['kv'] / 1e9:.3f} GHz/V (model), {report['kv_isf'] / 1e9:.3f} GHz/V from the "
          f"vring sensitivity and the vtoi gain; icp {report['icp'] * 1e6:.2f} uA, crossover "
          f"{report['crossover'] / 1e6:.2f} MHz")
    for name, (current, duration) in report["pulse"].items():
        print(f"pulse generator {name}: {current * 1e6:.1f} uA over {duration * 1e12:.1f} ps")
    for node, (current, duration, capacitance) in report["buffer"].items():
        print(f"buffer {node}: {current * 1e6:.1f} uA over {duration * 1e12:.1f} ps, {capacitance * 1e15:.2f} fF")
    print("in-band jitter by source, ps rms, 100 kHz to 100 MHz:")
    for name, value in sorted(report["rms"].items(), key=lambda item: -item[1]):
        print(f"  {name:32s} {value * 1e12:7.3f}")
    total = report["total"]
    figure("rms_ps", total * 1e12)
    figure("beta", report["beta"], "share of the phase error that one pulse takes back, offsets within "
                                   f"{SMALL} cycle, single-pulse run of this bench")
    for key, value in summary(report["rms"]).items():
        label = key.replace(" ", "_").replace("ring_B", "ringb").lower()
        figure(f"{label}_ps", value * 1e12)
        figure(f"{label}_share_pct", 100 * (value / total) ** 2, f"share of the variance; {NOTE}")
    figure("held_trim_ps", report["held"] * 1e12,
           f"static, not random jitter; trim_b is held once the search ends, so it adds no wander, and half a code "
           f"of {report['trim_step'] * 100:.4f} % holds ring B's mean timing this far from the pulse at every "
           f"reference period, which the reference spur carries")
    spectra = report["spectra"]
    own = sum(density for name, density in spectra.items() if name.startswith("free ring B "))
    for offset in (1e6, 10e6):
        label = f"{offset / 1e6:g}mhz"
        figure(f"ringb_free_{label}_dbc", float(jitter.dbc(jitter.interpolate(GRID, own, [offset]))[0]),
               f"L(f) of ring B's own devices free-running; {NOTE}")
        figure(f"locked_{label}_dbc", float(jitter.dbc(jitter.interpolate(spectra["f"], spectra["locked total"],
                                                                          [offset]))[0]),
               f"L(f) at clkout, injection on, every source; {NOTE}")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_s", sum(u.ru_utime + u.ru_stime for u in usage), "CPU seconds of the bench")


def cheap_check(header, netlist, folder, vdd, corner):
    """At tt and ff the specification states no jitter: the cells are read by one operating point and nothing
    else is printed."""
    lines = prologue(f"jitter bench at {corner}: the specification states jitter at {CORNER} alone", header, netlist)
    lines += ["vsupply vdd 0 {vdd}", f"vvctrl vctrl 0 {vdd / 2:.4g}"] + bias_lines() + [".op", ".end"]
    run("\n".join(lines) + "\n", folder / "cells", "cells")
    print(f"jitter is specified at {CORNER} alone; at {corner} the bench reads the cells and prints no jitter")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.3g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BenchError, ValueError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
