import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talring import clkout, corners, injection, measure  # noqa: E402
from talring.decks import bias_lines  # noqa: E402
from talring.spice import SimulationError, corner_value, run, signoff_inputs, workers  # noqa: E402

EDGE = 15e-12
RATIOS = (20, 14, 24)
REFERENCE = 250e6
UNIT_OFFSET = 8 + 1.75

FREE_STOP = 1.2e-9
FREE_WINDOW = (0.25e-9, 1.2e-9)
FREE_STEP = 2e-12

# single pulses: one at an unknown phase, one at the lock phase, then 24 offsets in rising size,
# alternating side, closest where the edges of 2.0 % at N = 20 (0.40 cycle) and of N = 14 and 24 lie
OFFSETS = (0.02, 0.05, 0.09, 0.14, 0.20, 0.26, 0.32, 0.36, 0.39, 0.41, 0.43, 0.46)
SPACING = 4
FIRST_PULSE = 0.5e-9
PULSE_STEP = 2.5e-12
FRACTION = 0.8
CHECKED = (0.02, 0.45)

# locked runs, both sides at every ratio, each from the offset at which the transfer makes its
# correction; a share further in runs only where the one before it failed
LOCK_PERIODS = 8
SIDES = ("fast", "slow")
INSIDE = (0.95, 0.85, 0.75)
LOCK_STEP = 3e-12
WALK_PERIODS = 4
WALK_LIMIT = 0.1e-12

# buffers of the worst duty: seeded draws of the buffer alone, on ring B's own free-running outputs;
# the worst is counted on a copy of ring B's outputs in the slow decks at N = 20, the ratio of the
# specification's row
BUFFER_SEEDS = 64
WORST_RATIOS = (20,)
SHARED_SIDES = {(ratio, "slow") for ratio in WORST_RATIOS}
BUFFER_WINDOW = (0.25e-9, 0.8e-9)
BUFFER_STEP = 2e-12
BUFFER_TOLERANCE = 0.5e-3

# the trimmed worst seed, after one run-in period
SPUR_PERIODS = 4

# free-running seeds
SEEDS = 64
SEED_STOP = 0.8e-9
SEED_WINDOW = (0.19e-9, 0.8e-9)
SEED_STEP = 5e-12
TRIM_CODES = (-8, 0, 8)
RETRY_STEP = 2e-12

# ring A of the spur run against its seed run; a different draw moves it by 0.7 % rms, while
# ring B's pulses and the longer run move it by about 0.05 %
SAME_DRAW = 1.5e-3

# a pair with no operating point starts from zero with its rings apart, and needs longer to settle
COLD_START = 1.5e-9


class BenchError(RuntimeError):
    pass


def pwl(points):
    """A PWL source with its corners on a 0.1 ps grid."""
    return "pwl(" + " ".join(f"{round(t * 1e13)}e-13 {v:.6g}" for t, v in points) + ")"


def on_grid(seconds):
    """A time on the 0.1 ps grid of the PWL sources.

    A reference period off the grid has its edges rounded by different
    amounts, up to 0.1 ps apart from one period to the next, which is the
    whole allowance of the phase walk.
    """
    return round(seconds * 1e13) / 1e13


def pair_subckt(name="pair", ring_a=True, pulses=True, buffer="buffer", inj_load=None):
    """Ring B with its bias, vtoi, pulse generator, track flop and buffer, and ring A beside it.

    Every bit input arrives through a kit inverter, so a bench source carries
    its inverse. Ring A's injection gate is held at vss as in the top. Without
    pulses the generator is left out and ring B's gate is held at vss too.
    buffer names the subcircuit of ring B's own buffer. inj_load, a value or
    an expression such as {cinj}, adds a capacitor on inj beside its wire.
    """
    bits = " ".join([f"cin{b}" for b in range(4, -1, -1)] + [f"tin{b}" for b in range(5, -1, -1)])
    coarse = " ".join(f"coarse{b}" for b in range(4, -1, -1))
    trim = " ".join(f"trim_b{b}" for b in range(5, -1, -1))
    ports = "outpa outna outpb outnb vringb clka clkout late" if ring_a else "outpb outnb vringb clkout late"
    lines = [f".subckt {name} vdd ref_in en_in vctrl {bits} {ports}",
             "",
             "* reference current as the soc sinks it"]
    lines += bias_lines()
    lines += ["", "* control bits, reference and enable through kit inverters"]
    for net, source in ([(f"coarse{b}", f"cin{b}") for b in range(5)]
                        + [(f"trim_b{b}", f"tin{b}") for b in range(6)]
                        + [("ref", "ref_in"), ("inj_en", "en_in")]):
        lines += [f"Np_{net} {net} {source} vdd vdd pmos_lvt nfin=4 m=1 delvtrand=0",
                  f"Nn_{net} {net} {source} 0 0 nmos_lvt nfin=4 m=1 delvtrand=0"]
    lines += ["", f"xringb {coarse} {trim} pbias pfine {'inj' if pulses else '0'} outpb outnb vringb vdd 0 ring",
              f"xbufb outpb outnb clkout vdd 0 {buffer}",
              "Cclkout clkout 0 5f"]
    if ring_a:
        lines += [f"xringa {coarse} 0 0 0 0 0 0 pbias pfine 0 outpa outna vringa vdd 0 ring",
                  "xbufa outpa outna clka vdd 0 buffer",
                  "Cclka clka 0 1f"]
    if not pulses:
        lines += ["Vsmp smp 0 0"]
    lines += ["xtrack smp outpb late vdd 0 track",
              "",
              "* the controller input at late",
              "Nlate_p lateb late vdd vdd pmos_lvt nfin=2 m=1 delvtrand=0",
              "Nlate_n lateb late 0 0 nmos_lvt nfin=2 m=1 delvtrand=0"]

    # the generator comes last, so that a pair with it and one without draw the same
    # mismatch for every other device under one seed
    if pulses:
        lines += ["", f"xpg ref inj_en 0 pbias pfine {coarse} inj smp vdd 0 pulsegen"]
    lines += ["", "* wires between blocks"]
    nets = (["iref", "pbias", "nbias", "vmid", "vctrl", "pfine", "ref", "inj_en", "smp", "late",
             "outpb", "outnb", "clkout"]
            + [f"coarse{b}" for b in range(5)] + [f"trim_b{b}" for b in range(6)])
    if ring_a:
        nets += ["outpa", "outna", "clka"]
    if pulses:
        nets += ["inj"]
    lines += [f"Cw_{net} {net} 0 {{1f*wirescale}}" for net in nets]
    if pulses and inj_load is not None:
        lines += ["", "* extra load on the generator's output for the layout margin",
                  f"Cinj_extra inj 0 {inj_load}"]
    lines += [f".ends {name}"]
    return lines


def deck(header, netlist, title, body, stop, step, mismatch=0, saves=(), cold=False, extra=()):
    lines = [f"* {title}",
             f".param mismatch={mismatch}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'analog' / 'ring.sp'}",
             ".option method=trap rshunt=1e9 minbreak=1e-15",
             ""]
    for name, ring_a, pulses in (("pair", True, True), ("single", False, True), ("free", True, False)):
        lines += pair_subckt(name, ring_a, pulses) + [""]
    lines += list(extra)
    lines += ["", "vsupply vdd 0 {vdd}", "vvctrl vctrl 0 {0.5*vdd}", ""]
    lines += body
    if saves:
        lines += [".save " + " ".join(saves)]
    lines += [f".tran {step / 4:.3g} {stop:.6g} 0 {step:.3g}" + (" uic" if cold else ""), ".end"]
    return "\n".join(lines) + "\n"


def bit_sources(name, band, trim, vdd):
    """Inverse levels of the coarse and trim_b bits of one pair; trim is two's complement."""
    code = trim & 0x3f
    lines = [f"vcin{b}_{name} cin{b}_{name} 0 {(1 - ((band >> b) & 1)) * vdd:.4g}" for b in range(5)]
    lines += [f"vtin{b}_{name} tin{b}_{name} 0 {(1 - ((code >> b) & 1)) * vdd:.4g}" for b in range(6)]
    return lines


def instance(name, band, trim, vdd, subckt="pair", ring_a=True, ref_in="ref_in", en_in="en_in"):
    bits = " ".join([f"cin{b}_{name}" for b in range(4, -1, -1)] + [f"tin{b}_{name}" for b in range(5, -1, -1)])
    ports = ("outpa", "outna", "outpb", "outnb", "vringb", "clka", "clkout", "late") if ring_a else \
        ("outpb", "outnb", "vringb", "clkout", "late")
    nets = " ".join(f"{net}_{name}" for net in ports)
    return bit_sources(name, band, trim, vdd) + [f"x{name} vdd {ref_in} {en_in} vctrl {bits} {nets} {subckt}"]


def reference(edges, vdd, high=0.5e-9):
    """Inverse of a reference that rises at each edge and stays high for high seconds."""
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0),
                   (edge + high - EDGE / 2, 0.0), (edge + high + EDGE / 2, vdd)]
    return pwl(points)


def seeded_header(header, folder, seed):
    """The corner header with its mismatch seed replaced.

    ngspice keeps the first .option seed of a deck and ignores later ones, so
    the seed is set in a copy of the header rather than after it.
    """
    text = Path(header).read_text()
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".option seed=")]
    if len(found) != 1:
        raise BenchError(f"the corner header holds {len(found)} seed options, not one")
    words = lines[found[0]].split()
    words[1] = f"seed={seed}"
    lines[found[0]] = " ".join(words)
    path = Path(folder) / f"header_seed{seed}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def differential(tran, name, ring="b"):
    try:
        return tran[f"v(outp{ring}_{name})"] - tran[f"v(outn{ring}_{name})"]
    except KeyError as missing:
        raise BenchError(f"the results hold no {missing}") from None


def starting_point(tran):
    """Every node voltage at a run's first point, its operating point, by node name."""
    values = {name[2:-1]: float(vector[0]) for name, vector in tran.items()
              if name.startswith("v(") and name.endswith(")") and "#" not in name}
    if not values:
        raise BenchError("the results hold no node voltages for a starting point")
    return values


def renamed(values, old, new):
    """The same nodes for another instance of a pair, named x<name>. inside and <net>_<name> outside."""
    result = {}
    for node, value in values.items():
        if node.startswith(f"x{old}."):
            node = f"x{new}." + node[len(old) + 2:]
        elif node.endswith(f"_{old}"):
            node = node[:-len(old)] + new
        result[node] = value
    return result


def pair_nodes(values, name):
    """The nodes of one pair of a deck of several, and the nodes that they share."""
    return {node: value for node, value in values.items()
            if node.startswith(f"x{name}.") or node.endswith(f"_{name}") or not re.search(r"^xp\d+\.|_p\d+$", node)}


def nodeset(values):
    """A starting guess for the operating point, which ngspice releases once it has converged.

    A seeded pair takes about 900 Newton iterations of gmin stepping from
    nothing, and five from the pair without mismatch.
    """
    items = [f"v({node})={value:.6g}" for node, value in sorted(values.items())]
    return [".nodeset " + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]


def cell_lines(netlist, cell):
    """The lines of one subcircuit, .subckt to .ends, from the cell netlist or a file it includes."""
    def lines_of(path, seen):
        path = Path(path)
        if path in seen:
            return []
        seen.add(path)
        if not path.is_file():
            raise BenchError(f"the cell netlist includes {path}, which is missing")
        result = []
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".include":
                result += lines_of(path.parent / words[1].strip("'\""), seen)
            else:
                result.append(line)
        return result

    found, inside = [], False
    for line in lines_of(netlist, set()):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == cell:
            if found:
                raise BenchError(f"the cell netlist defines {cell} twice")
            inside = True
        if inside:
            found.append(line)
            if words and words[0].lower() == ".ends":
                inside = False
    if not found or inside:
        raise BenchError(f"the cell netlist holds no whole subcircuit {cell}")
    return found


MISMATCH = re.compile(r"delvtrand=\{[^}]*\}")


def seeded_cell(lines, name, seed):
    """A copy of a cell under another name whose devices carry fixed offsets drawn from one seed.

    Each device, in the cell's order, takes delvtrand = 20 mV / sqrt(nfin m)
    times a normal draw of numpy's generator under seed, the rule of the
    cells' own mismatch expressions.
    """
    draws = np.random.default_rng(seed)
    result = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            result.append(" ".join([words[0], name] + words[2:]))
        elif words and words[0].lower() == ".ends":
            result.append(f".ends {name}")
        elif words and words[0][:1] in ("N", "n"):
            fins = re.search(r"\bnfin=(\d+)", line)
            multiple = re.search(r"\bm=(\d+)", line)
            if not fins or len(MISMATCH.findall(line)) != 1:
                raise BenchError(f"a device of the cell has no nfin or no single delvtrand: {line.strip()}")
            size = int(fins.group(1)) * (int(multiple.group(1)) if multiple else 1)
            offset = 0.020 / np.sqrt(size) * draws.standard_normal()
            result.append(MISMATCH.sub(f"delvtrand={offset:.6g}", line))
        else:
            result.append(line)
    return result


class Bench:
    def __init__(self, header, netlist, folder, vdd):
        self.header, self.netlist, self.folder, self.vdd = header, netlist, Path(folder), vdd

    def simulate(self, tag, body, stop, step, mismatch=0, header=None, saves=(), rings=(), cold=0.0,
                 uic=False, guess=None, extra=()):
        """One deck, with its rings started apart; a collapsed time step is run again shorter.

        With cold set, a deck that still fails, which is a pair without an
        operating point, runs a third time from zero with cold seconds more.
        The caller moves its windows by the returned delay. With uic the deck
        starts from zero at once, at the shorter step.
        """
        stop = float(f"{stop:.6g}")
        start = [f"v({side}{ring})={level}" for ring in rings for side, level in (("outp", 0), ("outn", 0.3))]
        body = body + ([".ic " + " ".join(start)] if start else []) + (nodeset(guess) if guess else [])
        attempts = [(tag, step, False, 0.0), (f"{tag}_retry", min(0.8 * step, RETRY_STEP), False, 0.0)]
        if cold:
            attempts.append((f"{tag}_cold", min(0.8 * step, RETRY_STEP), True, cold))
        if uic:
            attempts = [(f"{tag}_cold", min(0.8 * step, RETRY_STEP), True, 0.0)]
        for index, (folder, this_step, uic, delay) in enumerate(attempts):
            text = deck(header or self.header, self.netlist, tag, body, float(f"{stop + delay:.6g}"), this_step,
                        mismatch, saves, uic, extra)
            try:
                return run(text, self.folder / folder, tag, float(f"{stop + delay:.6g}"))[-1], delay
            except SimulationError:
                log = self.folder / folder / f"{tag}.log"
                last = index == len(attempts) - 1
                if last or not log.is_file() or "Timestep too small" not in log.read_text(errors="replace"):
                    raise

    # ring B free-running, pulses held off

    def free_run(self, band):
        """Ring B's frequency, and its operating point for the decks at the same band."""
        body = instance("b", band, 0, self.vdd, "single", False) + [f"vref ref_in 0 {self.vdd}", "ven en_in 0 0"]
        tran, _ = self.simulate(f"free_band{band}", body, FREE_STOP, FREE_STEP, rings=["b_b"])
        t = tran["time"]
        try:
            frequency = measure.frequency(t, differential(tran, "b"), 0.0, *FREE_WINDOW)
        except ValueError as error:
            raise BenchError(f"ring B at band {band} does not oscillate: {error}") from None
        rising = clkout.edges(t, tran["v(clkout_b)"], self.vdd, "rise")
        rising = rising[rising > FREE_WINDOW[0]]
        grid = np.arange(*BUFFER_WINDOW, 1e-12)
        outputs = (grid - grid[0],) + tuple(np.interp(grid, t, tran[f"v({net}_b)"]) for net in ("outpb", "outnb"))
        return {"frequency": frequency, "start": starting_point(tran), "rising": rising, "outputs": outputs}

    def bands(self):
        """Ring B's band nearest each ratio's frequency, from two runs and a power law in the current."""
        low, high = 6, 26
        with ThreadPoolExecutor(workers()) as pool:
            f_low, f_high = (run["frequency"] for run in pool.map(self.free_run, (low, high)))
        power = np.log(f_high / f_low) / np.log((UNIT_OFFSET + high) / (UNIT_OFFSET + low))
        chosen = {}
        for ratio in RATIOS:
            band = (UNIT_OFFSET + low) * (ratio * REFERENCE / f_low) ** (1 / power) - UNIT_OFFSET
            chosen[ratio] = int(np.clip(np.round(band), 0, 31))
        return chosen

    # single pulses

    def transfer(self, ratio, band, subckt="single", extra=()):
        """Single pulses at 24 offsets, read on clkout, with the lock phase of outp - outn beside them.

        The steps and bounds come from clkout's full-swing edges, so a runt
        that the buffer does not pass shows as a lost edge. ring B's own
        differential gives the lock phase at its outputs, which places its
        fall against the sample clock.
        """
        free = self.free_run(band)
        f_free = free["frequency"]
        period = 1 / f_free
        planned = np.ravel(np.column_stack([OFFSETS, -np.array(OFFSETS)]))
        edges = injection.schedule(np.concatenate([[0.0], planned]), period, FIRST_PULSE, SPACING)
        high = 0.45 * (SPACING - 0.5) * period
        stop = edges[-1] + (SPACING + 0.5) * period
        body = instance("b", band, 0, self.vdd, subckt, False)
        body += [f"vref ref_in 0 {reference(edges, self.vdd, high)}", "ven en_in 0 0"]
        tran, _ = self.simulate(f"transfer_n{ratio}", body, stop, PULSE_STEP,
                                saves=["v(outpb_b)", "v(outnb_b)", "v(clkout_b)", "v(xb.ref)", "v(xb.inj)",
                                       "v(xb.smp)"],
                                rings=["b_b"], guess=free["start"], extra=extra)
        t = tran["time"]
        pulses = measure.crossings(t, tran["v(xb.ref)"], self.vdd / 2, "rise")
        if pulses.size != edges.size:
            raise BenchError(f"ratio {ratio}: {pulses.size} reference edges reached the pulse "
                             f"generator, not {edges.size}")
        inj_rise = measure.crossings(t, tran["v(xb.inj)"], self.vdd / 2, "rise")
        inj_fall = measure.crossings(t, tran["v(xb.inj)"], self.vdd / 2, "fall")
        width = float(np.median(inj_fall[:3] - inj_rise[:3])) if inj_fall.size >= 3 else np.nan

        # clkout: steps, lock phase and the bounds
        clock = clkout.edges(t, tran["v(clkout_b)"], self.vdd, "rise")
        phases, steps = injection.phase_transfer(clock, pulses, period)
        phases, steps = phases[1:], steps[1:]
        lock = injection.lock_phase(phases, steps)
        offsets, fractions = injection.corrections(phases, steps, lock)
        fast, slow = injection.largest_corrections(offsets, steps)

        # ring B's own outputs: its fall at the lock phase against the sample clock
        rising = measure.crossings(t, differential(tran, "b"), 0.0, "rise")
        ring_phases, ring_steps = injection.phase_transfer(rising, pulses, period)
        ring_lock = injection.lock_phase(ring_phases[1:], ring_steps[1:])
        sample = measure.crossings(t, tran["v(xb.smp)"], self.vdd / 2, "rise")
        if sample.size != pulses.size or inj_rise.size != pulses.size:
            raise BenchError(f"ratio {ratio}: {sample.size} sample clocks and {inj_rise.size} pulses "
                             f"for {pulses.size} reference edges")
        fall = (0.5 - ring_lock) * period
        return {"ratio": ratio, "band": band, "frequency": f_free, "start": free["start"],
                "rising": free["rising"], "outputs": free["outputs"], "lock": lock,
                "ref_delay": float(np.median(pulses - edges)),
                "offsets": offsets, "steps": steps, "fractions": fractions, "fast": fast, "slow": slow,
                "width": width * f_free, "fall_after_smp": fall - float(np.median(sample - pulses)),
                "fall_after_inj": fall - float(np.median(inj_rise - pulses))}

    # locked runs

    def locked(self, result, error, tag, subckt="single", extra=(), step=LOCK_STEP, copy=None):
        """Ring B against a reference error times slower than its free-running frequency over the ratio.

        error is ring B's fractional frequency error, + when it is fast. The
        first pulse meets ring B at the offset from the lock phase that the
        transfer gives for that error, the phase at which a locked ring meets
        every pulse, so the run holds the edge from its first period. The
        deck starts as the free run did, whose clkout edges place that pulse.
        Every count is on clkout's full-swing edges. step is the largest time
        step, LOCK_STEP unless a finer one is asked for. copy names a buffer
        subckt that is driven by an ideal copy of ring B's outputs into a load
        like clkout's; its own count comes back under "copy".
        """
        ratio, band, f_free = result["ratio"], result["band"], result["frequency"]
        period = on_grid(ratio / (f_free / (1 + error)))
        try:
            offset = injection.steady_offset(result["offsets"], result["steps"], -ratio * error)
        except ValueError:
            side = result["offsets"][np.sign(result["offsets"]) == np.sign(error)]
            offset = float(side[np.argmax(np.abs(side))])
        phase = float((result["lock"] + offset) % 1.0)
        first = on_grid(injection.phase_time(result["rising"], 1 / f_free, phase, FIRST_PULSE) - result["ref_delay"])
        edges = first + period * np.arange(LOCK_PERIODS + 1)
        stop = edges[-1] + 1.25 / f_free
        body = instance("b", band, 0, self.vdd, subckt, False)
        body += [f"vref ref_in 0 {reference(edges, self.vdd, period / 2)}", "ven en_in 0 0"]
        saves = ["v(outpb_b)", "v(outnb_b)", "v(xb.ref)", "v(xb.inj)", "v(clkout_b)"]
        if copy:
            body += copy_lines(copy)
            saves.append("v(clkcopy)")
        tran, _ = self.simulate(tag, body, stop, step, saves=saves, rings=["b_b"], guess=result["start"],
                                extra=extra)
        t = tran["time"]
        reference_edges = measure.crossings(t, tran["v(xb.ref)"], self.vdd / 2, "rise")
        if reference_edges.size != edges.size:
            raise BenchError(f"{tag}: {reference_edges.size} reference edges reached the pulse generator, "
                             f"not {edges.size}")
        outcome = self.held(t, tran["v(clkout_b)"], reference_edges, ratio, f_free)
        outcome.update({"offset": offset, "reference": reference_edges})
        if copy:
            if "v(clkcopy)" not in tran:
                raise BenchError(f"{tag}: the results hold no v(clkcopy)")
            outcome["copy"] = self.held(t, tran["v(clkcopy)"], reference_edges, ratio, f_free)
            outcome["copy"].update({"offset": offset, "reference": reference_edges})
        return outcome

    def held(self, t, clock, reference_edges, ratio, f_free):
        """Count, phase walk and narrowest high and low of one clock over a locked run."""
        rise = clkout.edges(t, clock, self.vdd, "rise")
        fall = clkout.edges(t, clock, self.vdd, "fall")
        count = injection.count_after_restart(rise, reference_edges, LOCK_PERIODS, 1 / f_free)
        walk = clkout.phase_walk(rise, reference_edges, WALK_PERIODS)
        high, low = clkout.narrowest(rise[rise > reference_edges[0]], fall[fall > reference_edges[0]])
        held = count == LOCK_PERIODS * ratio and walk < WALK_LIMIT
        return {"count": count, "walk": walk, "high": high, "low": low, "held": held, "rising": rise}

    def confirm_side(self, result, side, subckt="single", extra=()):
        """The largest error on one side that a locked run holds, from 0.95 of the transfer's bound in.

        A run holds where clkout counts exactly 8 N and its phase walks less
        than 0.1 ps a period over the last four periods. A share further in
        runs only after one that did not hold.
        """
        ratio = result["ratio"]
        sign = 1 if side == "fast" else -1
        edge = result[side] / ratio
        runs = []
        name = "worst" if extra else side
        for share in INSIDE:
            error = sign * share * edge
            locked = self.locked(result, error, f"locked_n{ratio}_{name}_{round(share * 100)}", subckt, extra)
            runs.append((error, locked))
            if locked["held"]:
                return abs(error), runs
        return 0.0, runs

    def confirm_slow_with_copy(self, result, copy, extra):
        """The slow side on the nominal buffer and on the buffer copy, both from the same locked decks.

        Each share runs once for both, and the next share further in runs
        while either has not held yet, so each side keeps the runs that
        confirm_side would make for it alone.
        """
        ratio = result["ratio"]
        edge = result["slow"] / ratio
        found = {"nominal": None, "copy": None}
        runs = {"nominal": [], "copy": []}
        for share in INSIDE:
            error = -share * edge
            locked = self.locked(result, error, f"locked_n{ratio}_slow_{round(share * 100)}", extra=extra,
                                 copy=copy)
            for name, outcome in (("nominal", locked), ("copy", locked["copy"])):
                if found[name] is None:
                    runs[name].append((error, outcome))
                    if outcome["held"]:
                        found[name] = abs(error)
            if None not in found.values():
                break
        return tuple((found[name] or 0.0, runs[name]) for name in ("nominal", "copy"))

    # the buffer of the worst duty

    def buffer_seeds(self, result):
        """Duty of clkout through seeded copies of the buffer, each alone on ring B's free-running outputs.

        The copies carry the buffer's own offsets only, drawn with numpy under
        seeds 1 to 64. Each drives the 5 fF of clkout from a copy of ring B's
        outputs at the band of the ratio. The seed with the shortest high time
        is the one that passes a high runt last, so it is the worst for the
        slow side.
        """
        cell = cell_lines(self.netlist, "buffer")
        t, outp, outn = result["outputs"]

        # every PWL corner is a breakpoint, so the sources keep only the samples that hold their shape
        index = corners.kept(t, [outp, outn], BUFFER_TOLERANCE)
        extra, body = [], [f"vinp inp 0 {pwl(zip(t[index], outp[index]))}",
                           f"vinn inn 0 {pwl(zip(t[index], outn[index]))}"]
        for seed in range(1, BUFFER_SEEDS + 1):
            extra += seeded_cell(cell, f"buffer_seed{seed}", seed) + [""]
            body += [f"xbuf{seed} inp inn out{seed} vdd 0 buffer_seed{seed}", f"Cout{seed} out{seed} 0 5f"]
        stop = float(t[-1])
        tran, _ = self.simulate("buffer_seeds", body, stop, BUFFER_STEP,
                                saves=[f"v(out{seed})" for seed in range(1, BUFFER_SEEDS + 1)], extra=extra)
        start = stop - 2 / result["frequency"]
        duties = {}
        for seed in range(1, BUFFER_SEEDS + 1):
            try:
                duties[seed] = measure.duty_cycle(tran["time"], tran[f"v(out{seed})"], self.vdd / 2, start, stop)
            except (KeyError, ValueError) as error:
                raise BenchError(f"buffer seed {seed} gives no duty: {error}") from None
        worst = min(duties, key=duties.get)
        return {"seed": worst, "duties": duties, "lines": seeded_cell(cell, "buffer_worst", worst)
                + [""] + pair_subckt("single_worst", False, True, "buffer_worst") + [""]}

    # free-running seeds and the trim

    def pair_run(self, tag, band, trims, mismatch, header=None, start=None, every_node=False):
        """Free-running pairs without the pulse generator, which draw the same mismatch as with it.

        start is the operating point of pair p0 without mismatch, the guess
        for every pair, and every_node keeps all node voltages.
        """
        body = [f"vref ref_in 0 {self.vdd}", f"ven en_in 0 {self.vdd}"]
        names = [f"p{index}" for index in range(len(trims))]
        for name, trim in zip(names, trims):
            body += instance(name, band, trim, self.vdd, "free", True)
        saves = [] if every_node else [f"v({net}_{name})" for name in names
                                       for net in ("outpa", "outna", "outpb", "outnb")]
        guess = {}
        for name in names:
            guess.update(renamed(start, "p0", name) if start else {})
        tran, delay = self.simulate(tag, body, SEED_STOP, SEED_STEP, mismatch, header, saves,
                                    [f"{ring}_{name}" for name in names for ring in "ab"], COLD_START,
                                    guess=guess)
        window = [edge + delay for edge in SEED_WINDOW]
        rows = []
        for name in names:
            try:
                rows.append([measure.frequency(tran["time"], differential(tran, name, ring), 0.0, *window)
                             for ring in "ab"])
            except ValueError as error:
                raise BenchError(f"{tag}: a ring does not oscillate: {error}") from None
        return rows, delay, tran

    def seed_run(self, band, seed, start):
        """One seeded pair; a seed whose deck fails is returned with its error, and fails the bench later."""
        header = seeded_header(self.header, self.folder / f"seed{seed}", seed)
        try:
            ((f_a, f_b),), delay, _ = self.pair_run(f"seed{seed}", band, [0], 1, header, start)
        except (SimulationError, BenchError) as error:
            return {"seed": seed, "failed": str(error)}
        return {"seed": seed, "f_a": f_a, "f_b": f_b, "error": f_b / f_a - 1, "header": header, "cold": delay}

    def trim_run(self, band):
        """Pairs without mismatch at three trim codes; the one at mid-scale gives every seed its start."""
        rows, delay, tran = self.pair_run("trim", band, TRIM_CODES, 0, every_node=True)
        ratios = np.array([f_b / f_a for f_a, f_b in rows])
        step = np.polyfit(TRIM_CODES, ratios, 1)[0]
        middle = f"p{TRIM_CODES.index(0)}"
        start = None if delay else renamed(pair_nodes(starting_point(tran), middle), middle, "p0")
        return {"ratio": float(ratios[TRIM_CODES.index(0)]), "step": float(step),
                "codes": TRIM_CODES, "ratios": ratios, "start": start}

    def spur_run(self, band, row, trim, ratio, start):
        """The worst seed with pulses on, ring B trimmed, and the reference at ring A over the ratio.

        Ring A runs free beside it, so its frequency shows that the deck drew
        the seed's mismatch again.
        """
        seed, f_a, delay = row["seed"], row["f_a"], row["cold"]
        header = self.folder / f"seed{seed}" / f"header_seed{seed}.sp"
        period = on_grid(ratio / f_a)
        edges = on_grid(FIRST_PULSE + delay) + period * np.arange(SPUR_PERIODS + 2)
        stop = edges[-1] + 0.25 / f_a
        body = instance("p0", band, trim, self.vdd, "pair", True)
        body += [f"vref ref_in 0 {reference(edges, self.vdd, period / 2)}", "ven en_in 0 0"]
        tran, _ = self.simulate(f"spur_seed{seed}", body, stop, LOCK_STEP, 1, header,
                                ["v(outpa_p0)", "v(outna_p0)", "v(outpb_p0)", "v(outnb_p0)", "v(clkout_p0)",
                                 "v(xp0.ref)"], ["a_p0", "b_p0"], uic=delay > 0, guess=start)
        t = tran["time"]
        clock = tran["v(clkout_p0)"]
        rising = clkout.edges(t, clock, self.vdd, "rise")
        reference_edges = measure.crossings(t, tran["v(xp0.ref)"], self.vdd / 2, "rise")
        count = injection.count_locked(rising, reference_edges[1:], SPUR_PERIODS)
        start = reference_edges[-SPUR_PERIODS - 1]
        try:
            spur = clkout.spur_dbc(t, clock, 1 / period, ratio, start, SPUR_PERIODS)
            levels = clkout.period_levels(t, clock, 1 / period, ratio, start, SPUR_PERIODS)
        except ValueError as error:
            raise BenchError(f"the trimmed worst seed gives no spur on clkout: {error}") from None
        ring_a = measure.frequency(t, differential(tran, "p0", "a"), 0.0, reference_edges[0], reference_edges[-1])
        if abs(ring_a / f_a - 1) > SAME_DRAW:
            raise BenchError(f"ring A of seed {seed} runs at {ring_a / 1e9:.4f} GHz with pulses on ring B and "
                             f"{f_a / 1e9:.4f} GHz in its seed run, so the decks drew different mismatch")
        return {"seed": seed, "trim": trim, "spur": spur, "levels": levels, "count": count,
                "ring_a": ring_a / f_a - 1}


def copy_lines(buffer):
    """A buffer driven by an ideal copy of ring B's outputs, which loads ring B with nothing, into a
    load like clkout's."""
    return ["", f"* {buffer} on a copy of ring B's outputs",
            "Ecopyp outpcopy 0 outpb_b 0 1",
            "Ecopyn outncopy 0 outnb_b 0 1",
            f"xbufcopy outpcopy outncopy clkcopy vdd 0 {buffer}",
            "Cclkcopy clkcopy 0 5f",
            "Cw_clkcopy clkcopy 0 {1f*wirescale}"]


def pulse_shift(locked, f_free, ratio):
    """Ring B's fractional frequency change between pulses, from a locked run.

    The first pulse meets the ring at an unknown phase, so the count starts at
    the second. injection.between_pulses leaves out each restart, which the
    lock phase already holds.
    """
    try:
        return injection.between_pulses(locked["rising"], locked["reference"][1:], 1 / f_free, ratio)
    except ValueError as error:
        raise BenchError(f"pulses' frequency shift: {error}") from None


def transfer_table(result):
    print(f"single pulses at N = {result['ratio']}, band {result['band']}, ring B free-running at "
          f"{result['frequency'] / 1e9:.4f} GHz, pulse {result['width']:.3f} of its period, "
          f"lock phase {result['lock']:.3f} cycle after its rising edge")
    print(f"{'offset':>8} {'step':>8} {'taken back':>10}")
    for offset, step, fraction in sorted(zip(result["offsets"], result["steps"], result["fractions"])):
        print(f"{offset:8.3f} {step:8.3f} {fraction:10.3f}")


def checked_fraction(result):
    offsets, fractions = result["offsets"], result["fractions"]
    inside = (np.abs(offsets) >= CHECKED[0] - 0.005) & (np.abs(offsets) <= CHECKED[1])
    sides = [inside & (offsets > 0), inside & (offsets < 0)]
    if not all(side.any() for side in sides):
        raise BenchError(f"ratio {result['ratio']}: no offset inside {CHECKED} on one side")
    return float(fractions[inside].min())


def figure(name, value, note=""):
    print(f"{name} = {value:.4g}" + (f" ({note})" if note else ""))


def main():
    header, netlist = signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = Bench(header, netlist, folder, corner_value("VDD"))

    bands = bench.bands()
    with ThreadPoolExecutor(workers()) as pool:
        trim_job = pool.submit(bench.trim_run, bands[20])
        transfer_jobs = {ratio: pool.submit(bench.transfer, ratio, bands[ratio]) for ratio in RATIOS}
        trim = trim_job.result()
        start = trim["start"]
        transfers = {ratio: job.result() for ratio, job in transfer_jobs.items()}
        worst_job = pool.submit(bench.buffer_seeds, transfers[20])
        sides = {(ratio, side): pool.submit(bench.confirm_side, transfers[ratio], side)
                 for ratio in RATIOS for side in SIDES if (ratio, side) not in SHARED_SIDES}
        worst_buffer = worst_job.result()

        # the worst buffer rides on a copy of ring B's outputs in the nominal slow decks
        shared = {ratio: pool.submit(bench.confirm_slow_with_copy, transfers[ratio], "buffer_worst",
                                     worst_buffer["lines"]) for ratio in WORST_RATIOS}
        seeds = [pool.submit(bench.seed_run, bands[20], seed, start) for seed in range(1, SEEDS + 1)]
        sides = {key: job.result() for key, job in sides.items()}
        worst_sides = {}
        for ratio, job in shared.items():
            sides[(ratio, "slow")], worst_sides[ratio] = job.result()
        sides = {(ratio, side): sides[(ratio, side)] for ratio in RATIOS for side in SIDES}
        seeds = [job.result() for job in seeds]

    for ratio in RATIOS:
        transfer_table(transfers[ratio])
    duties = worst_buffer["duties"]
    print(f"buffer seeds on ring B's outputs at N = 20: duty {min(duties.values()) * 100:.2f} to "
          f"{max(duties.values()) * 100:.2f} %, seed {worst_buffer['seed']} shortest high, "
          f"seed {max(duties, key=duties.get)} longest")
    print("locked runs on clkout, eight reference periods from the restart after the first pulse, which meets "
          "ring B at the offset shown")
    print(f"{'N':>3} {'side':>5} {'buffer':>7} {'error %':>8} {'offset':>7} {'count':>6} {'expected':>8} "
          f"{'walk ps':>8} {'high ps':>8} {'low ps':>7} {'held':>5}")
    rows = [((ratio, side, "nominal"), runs) for (ratio, side), (_, runs) in sides.items()]
    rows += [((ratio, "slow", f"seed{worst_buffer['seed']}"), runs) for ratio, (_, runs) in worst_sides.items()]
    for (ratio, side, buffer), runs in rows:
        for error, locked in runs:
            print(f"{ratio:3d} {side:>5} {buffer:>7} {error * 100:8.3f} {locked['offset']:7.3f} "
                  f"{locked['count']:6d} {LOCK_PERIODS * ratio:8d} {locked['walk'] * 1e12:8.3f} "
                  f"{locked['high'] * 1e12:8.1f} {locked['low'] * 1e12:7.1f} {'yes' if locked['held'] else 'no':>5}")

    failed = [row for row in seeds if "failed" in row]
    seeds = [row for row in seeds if "failed" not in row]
    f_free = transfers[20]["frequency"]
    shift = pulse_shift(sides[(20, "fast")][1][0][1], f_free, 20)
    errors = np.array([row["error"] for row in seeds])
    worst = max(seeds, key=lambda row: abs(row["error"]))
    worst_trim = injection.trim_code((1 + worst["error"]) * (1 + shift) - 1, trim["step"])
    spur = bench.spur_run(bands[20], worst, worst_trim, 20, start)
    nominal_trim = injection.trim_code(trim["ratio"] * (1 + shift) - 1, trim["step"])

    print(f"{'seed':>5} {'ring A GHz':>10} {'ring B GHz':>10} {'(fB - fA)/fA %':>15}")
    for row in seeds:
        print(f"{row['seed']:5d} {row['f_a'] / 1e9:10.4f} {row['f_b'] / 1e9:10.4f} {row['error'] * 100:15.3f}")
    cold = [row["seed"] for row in seeds if row["cold"]]
    print(f"seeds started from zero without an operating point: {cold if cold else 'none'}")
    print(f"trim_b codes {list(trim['codes'])}: ring B over ring A {np.round(trim['ratios'], 5).tolist()}")

    for ratio in RATIOS:
        result = transfers[ratio]
        figure(f"transfer_fraction_n{ratio}", checked_fraction(result),
               f"least share of the offset taken back, offsets {CHECKED[0]} to {CHECKED[1]}")
        figure(f"transfer_edge_n{ratio}_pct", min(result["fast"], result["slow"]) / ratio * 100,
               f"fast {result['fast'] / ratio * 100:.3f} %, slow {result['slow'] / ratio * 100:.3f} %")
        figure(f"lock_fall_after_smp_n{ratio}_ps", result["fall_after_smp"] * 1e12,
               f"ring B's fall at the lock phase, {result['fall_after_inj'] * 1e12:.1f} ps after inj rises")
    confirmed = {(ratio, "fast"): sides[(ratio, "fast")][0] for ratio in RATIOS}
    confirmed.update({(ratio, "slow"): min([sides[(ratio, "slow")][0]]
                                           + ([worst_sides[ratio][0]] if ratio in worst_sides else []))
                      for ratio in RATIOS})
    ranges = {ratio: injection.lock_range({side: confirmed[(ratio, side)] for side in SIDES}) * 100
              for ratio in RATIOS}
    for ratio, suffix in ((20, ""), (14, "_n14"), (24, "_n24")):
        figure(f"lock_fast{suffix}_pct", confirmed[(ratio, "fast")] * 100,
               "largest fast error held on clkout")
        worst_note = (f", buffer seed {worst_buffer['seed']} {worst_sides[ratio][0] * 100:.3f} %"
                      if ratio in worst_sides else "")
        figure(f"lock_slow{suffix}_pct", confirmed[(ratio, "slow")] * 100,
               f"largest slow error held on clkout, nominal buffer {sides[(ratio, 'slow')][0] * 100:.3f} %{worst_note}")
        figure(f"lock_range{suffix}_pct", ranges[ratio],
               f"band {bands[ratio]}, smaller side, {LOCK_PERIODS * ratio} clkout edges over {LOCK_PERIODS} "
               f"periods and a walk under {WALK_LIMIT * 1e12:g} ps a period")
    sigma = float(np.std(errors, ddof=1))
    figure("mismatch_sigma_pct", sigma * 100, f"{len(seeds)} of {SEEDS} seeds, mean {errors.mean() * 100:.3f} %")
    figure("mismatch_3sigma_pct", 3 * sigma * 100)
    figure("range_to_mismatch", ranges[20] / (3 * sigma * 100))
    figure("spur_3sigma_trimmed_dbc", spur["spur"],
           f"seed {worst['seed']} at {worst['error'] * 100:.3f} %, trim_b {worst_trim}, clkout count {spur['count']}, "
           f"single periods {', '.join(f'{level:.1f}' for level in spur['levels'])} dBc, "
           f"ring A {spur['ring_a'] * 100:+.4f} % from its seed run")
    if spur["count"] != SPUR_PERIODS * 20:
        raise BenchError(f"the trimmed worst seed counts {spur['count']} edges, not {SPUR_PERIODS * 20}")
    figure("inj_shift_pct", shift * 100, "ring B between pulses against free-running, trim 0")
    figure("trimb_step_pct", trim["step"] * 100, "ring B over ring A per trim_b code")
    figure("ringb_ratio", trim["ratio"], "ring B over ring A at trim 0, pulses off, no mismatch")
    figure("trim_b_null", nominal_trim, "trim_b code nearest to nulling ring B with pulses on")
    from spur_offset import report as spur_offset_report
    spur_offset_report(bench, transfers[20], trim, shift, 3 * sigma)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figure("cpu_s", sum(u.ru_utime + u.ru_stime for u in usage))
    if failed:
        for row in failed:
            print(f"seed {row['seed']} failed: {row['failed']}", file=sys.stderr)
        raise BenchError(f"{len(failed)} of {SEEDS} seeds did not run, so the mismatch figures above "
                         f"cover {len(seeds)} seeds only: {', '.join(str(row['seed']) for row in failed)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BenchError, ValueError) as error:
        print(f"injection bench failed: {error}", file=sys.stderr)
        sys.exit(1)
