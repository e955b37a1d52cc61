import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
sys.path.insert(0, str(ROOT / "benches"))

from injection import Bench, BenchError, differential, instance, on_grid, pair_subckt, pwl, reference  # noqa: E402
from loop import BenchError as LoopError, pulse_periods, window_start  # noqa: E402
from run_block import CORNERS  # noqa: E402
from talring import clkout, injection, measure, trim_hold  # noqa: E402
from talring.spice import SimulationError, workers  # noqa: E402

BUILD = ROOT / "build" / "temp-trim"
CELLS = ("bias", "ring_source", "ring_stage", "vtoi", "pulsegen", "track", "buffer")
CORNER = "tt"
RATIO = 20
REFERENCE = 250e6
TEMPERATURES = (0, 100)
STEP = 3e-12

# ring A at two fine levels, then ring B at two trim codes beside ring A at the level between
VCTRL_SHARES = (0.40, 0.60)
LEVEL_STOP = 1.6e-9
LEVEL_WINDOW = (0.6e-9, 1.6e-9)
TRIM_CODES = (0, 8)
FREE_STOP = 3.2e-9
FREE_WINDOW = (1.2e-9, 3.2e-9)

# the search's last stage: pulses to lock, then a gap of 32 reference periods
FIRST_PULSE = 0.5e-9
LOCK_PULSES = 4
GAP = 32
TARGET = 1
LATE_READ = 0.5
MOST_READINGS = 5

# the spur: the last four of SPUR_PERIODS periods with pulses, each within 0.5 dB
SPUR_PERIODS = 12
STEADY_PERIODS = 4
STEADY_DB = 0.5
LIMIT_DBC = -35.0

PORTS = ("outpb", "outnb", "vringb", "clkout", "late")


def header_text(temperature):
    setting = CORNERS[CORNER]
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    model = Path(root) / "asap7" / "models" / "ngspice" / setting["model"]
    if not model.is_file():
        raise BenchError(f"the model file is missing: {model}")
    return "\n".join([f"* {CORNER} at {temperature} C",
                      f".include {model}",
                      ".option seed=1",
                      f".temp {temperature}",
                      f".param vdd={setting['vdd']}",
                      f".param rscale={setting['rscale']}",
                      f".param cscale={setting['cscale']}",
                      ".param wirescale=1.0"]) + "\n"


def cells_text():
    parts = []
    for cell in CELLS:
        path = ROOT / "analog" / f"{cell}.sp"
        if not path.is_file():
            raise BenchError(f"the cell {path} is missing")
        parts.append(path.read_text())
    return "".join(parts)


def gapped_subckt():
    """Ring B alone with its pulse path, as the single pair, with skip driven through a kit inverter."""
    lines = pair_subckt("gapped", ring_a=False, pulses=True)
    generator = [index for index, line in enumerate(lines) if line.startswith("xpg ref inj_en 0 ")]
    if len(lines) < 2 or len(generator) != 1 or not lines[0].startswith(".subckt gapped "):
        raise BenchError("the single pair's lines no longer hold one pulse generator with skip tied low")
    lines[0] += " skip_in"
    lines[generator[0]] = lines[generator[0]].replace("xpg ref inj_en 0 ", "xpg ref inj_en skip ", 1)
    lines[generator[0] + 1:generator[0] + 1] = [
        "Np_skip skip skip_in vdd vdd pmos_lvt nfin=4 m=1 delvtrand=0",
        "Nn_skip skip skip_in 0 0 nmos_lvt nfin=4 m=1 delvtrand=0",
        "Cw_skip skip 0 {1f*wirescale}"]
    return lines + [""]


def placed(name, band, trim, vdd, vctrl, subckt, ring_a, ref_in, en_in, skip_in=None):
    """An instance on its own vctrl, and on skip_in when it is a gapped one."""
    lines = instance(name, band, trim, vdd, subckt, ring_a, ref_in, en_in)
    words = lines[-1].split()
    if words[4] != "vctrl":
        raise BenchError(f"the instance line has no vctrl where it was: {lines[-1]}")
    words[4] = f"vctrl_{name}"
    if skip_in:
        words.insert(-1, skip_in)
    return lines[:-1] + [" ".join(words), f"vvctrl_{name} vctrl_{name} 0 {vctrl:.6g}"]


class Temperature:
    """Ring A and ring B at one temperature, the band held, ring A brought to N times the reference."""

    def __init__(self, temperature, cells, band, vdd):
        self.temperature, self.band, self.vdd = temperature, band, vdd
        folder = BUILD / f"{temperature}c"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.sp"
        header.write_text(header_text(temperature))
        self.bench = Bench(header, cells, folder, vdd)
        self.extra = gapped_subckt()

    def frequencies(self, tag, rows, stop, window):
        """Free-running frequencies of each (name, subckt, trim, vctrl) row, rings in one deck.

        The reference is held low and the pulses off, so the pulse generator
        only loads the bias lines.
        """
        body = [f"vref ref_in 0 {self.vdd}", f"ven en_in 0 {self.vdd}", f"vskip skip_in 0 {self.vdd}"]
        rings, saves = [], []
        for name, subckt, trim, vctrl in rows:
            pair = subckt == "pair"
            body += placed(name, self.band, trim, self.vdd, vctrl, subckt, pair, "ref_in", "en_in",
                           None if pair else "skip_in")
            sides = "ab" if pair else "b"
            rings += [f"{side}_{name}" for side in sides]
            saves += [f"v(outp{side}_{name})" for side in sides] + [f"v(outn{side}_{name})" for side in sides]
        tran, delay = self.bench.simulate(tag, body, stop, STEP, saves=saves, rings=rings, extra=self.extra)
        if delay:
            raise BenchError(f"{tag} started from zero, so its window is not the one planned")
        found = {}
        for name, subckt, _, _ in rows:
            for side in ("ab" if subckt == "pair" else "b"):
                try:
                    found[(name, side)] = measure.frequency(tran["time"], differential(tran, name, side), 0.0,
                                                            *window)
                except ValueError as error:
                    raise BenchError(f"{tag}: ring {side.upper()} of {name} does not oscillate: {error}") from None
        return found

    def prepare(self):
        """The vctrl that brings ring A to N times 250 MHz, then ring B's offsets at two trim codes.

        The reference of every later run is ring A's own frequency over N, as the
        replica loop would hold it.
        """
        levels = [share * self.vdd for share in VCTRL_SHARES]
        rows = [(f"v{index}", "pair", 0, level) for index, level in enumerate(levels)]
        found = self.frequencies(f"levels_{self.temperature}c", rows, LEVEL_STOP, LEVEL_WINDOW)
        ring_a = [found[(f"v{index}", "a")] for index in range(len(levels))]
        try:
            self.vctrl = trim_hold.level_for(levels, ring_a, RATIO * REFERENCE)
        except ValueError as error:
            raise BenchError(f"vctrl at {self.temperature} C: {error}") from None
        if not 0 < self.vctrl < self.vdd:
            raise BenchError(f"ring A needs vctrl = {self.vctrl:.3f} V at {self.temperature} C, outside the supply")

        rows = [("a", "pair", TRIM_CODES[0], self.vctrl)]
        rows += [(f"c{index}", "gapped", code, self.vctrl) for index, code in enumerate(TRIM_CODES)]
        found = self.frequencies(f"free_{self.temperature}c", rows, FREE_STOP, FREE_WINDOW)
        self.f_a = found[("a", "a")]
        self.period = on_grid(RATIO / self.f_a)
        self.offsets = [found[(f"c{index}", "b")] / self.f_a - 1 for index in range(len(TRIM_CODES))]
        self.pair_b = found[("a", "b")] / self.f_a - 1
        try:
            self.step, self.zero = trim_hold.offset_line(TRIM_CODES, self.offsets)
        except ValueError as error:
            raise BenchError(f"trim_b at {self.temperature} C: {error}") from None
        return self

    def offset(self, code):
        return self.step * (code - self.zero)

    def deck_body(self, tag, trim, edges, skip):
        body = placed("g", self.band, trim, self.vdd, self.vctrl, "gapped", False, "ref_in", "en_in", "skip_in")
        return body + [f"vref ref_in 0 {reference(edges, self.vdd, self.period / 2)}", "ven en_in 0 0",
                       f"vskip skip_in 0 {skip}"]

    def gap_run(self, trim):
        """The track flop's reading after a gap of GAP periods, and ring B's fall at each end of it."""
        edges = on_grid(FIRST_PULSE) + self.period * np.arange(LOCK_PULSES + GAP)
        last = LOCK_PULSES - 1
        skip = pwl(trim_hold.skip_points(edges, last, GAP, self.vdd))
        stop = edges[-1] + 0.6 * self.period
        tag = f"gap_{self.temperature}c_code{trim}"
        tran, _ = self.bench.simulate(tag, self.deck_body(tag, trim, edges, skip), stop, STEP,
                                      saves=["v(outpb_g)", "v(outnb_g)", "v(clkout_g)", "v(late_g)", "v(xg.ref)",
                                             "v(xg.inj)", "v(xg.smp)", "v(xg.skip)"],
                                      rings=["b_g"], extra=self.extra)
        t = tran["time"]
        references = measure.crossings(t, tran["v(xg.ref)"], self.vdd / 2, "rise")
        smp = measure.crossings(t, tran["v(xg.smp)"], self.vdd / 2, "rise")
        pulses = measure.crossings(t, tran["v(xg.inj)"], self.vdd / 2, "rise")
        if references.size != edges.size or smp.size != edges.size:
            raise BenchError(f"{tag}: {references.size} reference edges and {smp.size} samples, not {edges.size}")
        try:
            counts = trim_hold.withheld(pulses, references, last, GAP)
            sampled = range(1, edges.size)
            late = dict(zip(sampled, injection.late_samples(t, tran["v(late_g)"], references, sampled,
                                                            LATE_READ * self.period, self.vdd)))
            outp = tran["v(outpb_g)"]
            falls = measure.crossings(t, outp, 0.5 * float(np.max(outp)), "fall")
            locked, end, offset = trim_hold.drift(falls, smp[last], smp[last + GAP], RATIO, GAP)
            rise = clkout.edges(t, tran["v(clkout_g)"], self.vdd, "rise")
            settling = clkout.first_after(rise, references[:LOCK_PULSES])
        except ValueError as error:
            raise BenchError(f"{tag}: {error}") from None
        skip_high = measure.crossings(t, tran["v(xg.skip)"], self.vdd / 2, "rise")
        skip_low = measure.crossings(t, tran["v(xg.skip)"], self.vdd / 2, "fall")
        return {"code": trim, "late": late[last + GAP], "late_all": late, "locked_ps": locked * 1e12,
                "end_ps": end * 1e12, "gap_offset": offset, "pulses": int(counts.sum()),
                "settling_ps": np.diff(settling) * 1e12, "skip": (skip_high, skip_low),
                "references": references}

    def spur_run(self, trim):
        """Ring B locked with its pulses at a held code, and the spur over its last four periods."""
        edges = on_grid(FIRST_PULSE) + self.period * np.arange(SPUR_PERIODS + 1)
        stop = edges[-1] + 0.6 * self.period
        tag = f"spur_{self.temperature}c_code{trim}"
        tran, _ = self.bench.simulate(tag, self.deck_body(tag, trim, edges, self.vdd), stop, STEP,
                                      saves=["v(outpb_g)", "v(outnb_g)", "v(clkout_g)", "v(xg.ref)", "v(xg.inj)"],
                                      rings=["b_g"], extra=self.extra)
        t = tran["time"]
        clock = tran["v(clkout_g)"]
        references = measure.crossings(t, tran["v(xg.ref)"], self.vdd / 2, "rise")
        pulses = measure.crossings(t, tran["v(xg.inj)"], self.vdd / 2, "rise")
        if references.size != edges.size or pulses.size != edges.size:
            raise BenchError(f"{tag}: {references.size} reference edges and {pulses.size} pulses, "
                             f"not {edges.size}")
        rise = clkout.edges(t, clock, self.vdd, "rise")
        t_from = window_start(rise, references[-STEADY_PERIODS] - self.period / 2)
        t_to = t_from + STEADY_PERIODS * self.period
        try:
            spur = trim_hold.steady_spur(t, clock, 1 / self.period, RATIO, t_from, STEADY_PERIODS, STEADY_DB)
            earlier = clkout.period_levels(t, clock, 1 / self.period, RATIO, t_from - (SPUR_PERIODS - 5) * self.period,
                                           SPUR_PERIODS - 5)
            inside = (pulses >= t_from) & (pulses < t_to)
            _, _, between = pulse_periods(rise, pulses[inside])
            walk = clkout.phase_walk(rise, references[references < t_to], STEADY_PERIODS)
        except (ValueError, LoopError) as error:
            raise BenchError(f"{tag}: {error}") from None
        count = measure.count_edges(rise, t_from, t_to)
        if count != STEADY_PERIODS * RATIO:
            raise BenchError(f"{tag}: clkout gives {count} rising edges in the window, not {STEADY_PERIODS * RATIO}")
        if not spur["steady"]:
            raise BenchError(f"{tag}: the last {STEADY_PERIODS} single-period levels spread {spur['spread']:.2f} dB, "
                             f"not under {STEADY_DB} dB ({', '.join(f'{level:.2f}' for level in spur['levels'])})")
        return dict(spur, code=trim, earlier=earlier, count=count, walk_ps=walk * 1e12,
                    between=self.period / RATIO / between - 1, window_ns=t_from * 1e9)


def search(place):
    """The last stage of the search at one temperature, from the code where the free-running
    line crosses zero; a code is read only while the readings do not bracket the flip."""
    predicted = int(np.ceil(place.zero))
    runs = {}
    readings = {}
    while True:
        code = trim_hold.next_code(readings, predicted)
        if code is None:
            break
        if len(runs) >= MOST_READINGS or not -32 <= code <= 31:
            raise BenchError(f"at {place.temperature} C the readings {readings} did not bracket a flip "
                             f"within {MOST_READINGS} gaps")
        runs[code] = place.gap_run(code)
        readings[code] = runs[code]["late"]
    return {"predicted": predicted, "runs": runs, "end": trim_hold.search_end(readings, TARGET)}


def commit():
    try:
        text = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return text + (" with changes" if dirty else "")


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in usage)


def main():
    vdd = CORNERS[CORNER]["vdd"]
    BUILD.mkdir(parents=True, exist_ok=True)
    cells = BUILD / "cells.sp"
    cells.write_text(cells_text())
    header = BUILD / "header_25c.sp"
    header.write_text(header_text(25))
    band = Bench(header, cells, BUILD / "25c", vdd).bands()[RATIO]

    with ThreadPoolExecutor(workers()) as pool:
        places = [pool.submit(Temperature(temperature, cells, band, vdd).prepare) for temperature in TEMPERATURES]
        places = {place.temperature: place for place in (job.result() for job in places)}
    with ThreadPoolExecutor(workers()) as pool:
        searches = {temperature: pool.submit(search, place) for temperature, place in places.items()}
        searches = {temperature: job.result() for temperature, job in searches.items()}
    cases = [(found, held) for found in TEMPERATURES for held in TEMPERATURES]
    with ThreadPoolExecutor(workers()) as pool:
        spurs = {}
        for found, held in cases:
            key = (held, searches[found]["end"])
            if key not in spurs:
                spurs[key] = pool.submit(places[held].spur_run, key[1])
        spurs = {key: job.result() for key, job in spurs.items()}

    print(f"ring B with its pulse path at {CORNER}, N = {RATIO}, band {band} (the injection bench's pick at "
          f"25 C), nominal devices, commit {commit()}")
    print(f"{'temp C':>6} {'vctrl V':>8} {'ring A GHz':>10} {'fref MHz':>9} {'step %':>7} {'zero code':>9} "
          f"{'code 0 %':>8} {'pair B %':>8}")
    for temperature, place in places.items():
        print(f"{temperature:6d} {place.vctrl:8.4f} {place.f_a / 1e9:10.5f} {1e-6 / place.period:9.4f} "
              f"{place.step * 100:7.4f} {place.zero:9.2f} {place.offsets[0] * 100:+8.4f} {place.pair_b * 100:+8.4f}")
    print("pair B is ring B beside ring A at code 0; code 0 is ring B alone with its pulse path, as in the gap "
          "and spur runs")

    print(f"gap readings, {LOCK_PULSES} pulses, then the pulses of {GAP - 1} edges withheld and the sample at "
          f"the {GAP}th edge")
    print(f"{'temp C':>6} {'code':>4} {'late':>4} {'free %':>7} {'gap %':>7} {'lock fall ps':>12} "
          f"{'end fall ps':>11} {'pulses':>6} {'lock steps ps':>24}")
    for temperature, result in searches.items():
        place = places[temperature]
        for code, run in sorted(result["runs"].items()):
            print(f"{temperature:6d} {code:4d} {run['late']:4d} {place.offset(code) * 100:+7.4f} "
                  f"{run['gap_offset'] * 100:+7.4f} {run['locked_ps']:12.2f} {run['end_ps']:11.2f} "
                  f"{run['pulses']:6d} {' '.join(f'{step:+.2f}' for step in run['settling_ps']):>24}")
        print(f"at {temperature} C the line predicted code {result['predicted']}, the search ends at "
              f"{result['end']} (lowest code read fast plus {TARGET})")

    print(f"spur over the last {STEADY_PERIODS} of {SPUR_PERIODS} periods with pulses")
    print(f"{'found C':>7} {'code':>4} {'free %':>7} {'held C':>6} {'free %':>7} {'pulsed %':>8} {'spur dBc':>8} "
          f"{'meets':>5} {'levels dBc':>27} {'earlier dBc':>s}")
    for found, held in cases:
        code = searches[found]["end"]
        spur = spurs[(held, code)]
        print(f"{found:7d} {code:4d} {places[found].offset(code) * 100:+7.4f} {held:6d} "
              f"{places[held].offset(code) * 100:+7.4f} {spur['between'] * 100:+8.4f} {spur['spur']:8.2f} "
              f"{'yes' if spur['spur'] <= LIMIT_DBC else 'no':>5} "
              f"{' '.join(f'{level:.2f}' for level in spur['levels']):>27} "
              f"{' '.join(f'{level:.1f}' for level in spur['earlier'])}")
    for (held, code), spur in sorted(spurs.items()):
        print(f"spur run at {held} C, code {code}: window from {spur['window_ns']:.3f} ns, count {spur['count']}, "
              f"walk {spur['walk_ps']:.3f} ps")
    print(f"cpu_s = {cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BenchError, ValueError) as error:
        print(f"temp-trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
