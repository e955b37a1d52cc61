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

# ring A at two fine levels, then ring B at two trim codes beside ring A at the level found
VCTRL_SHARES = (0.40, 0.60)
LEVEL_STOP = 1.6e-9
LEVEL_WINDOW = (0.6e-9, 1.6e-9)
TRIM_CODES = (0, 8)
FREE_STOP = 3.2e-9
FREE_WINDOW = (1.2e-9, 3.2e-9)

# the search's last stage: pulses to lock, then a gap of 16 reference periods
FIRST_PULSE = 0.5e-9
LOCK_PULSES = 4
GAP = 16
TARGET = 0
LATE_READ = 0.5
MOST_READINGS = 5

# ring A under the reference's activity, pulses on and then skip high
ACTIVITY_PULSES = 6
ACTIVITY_GAP = 5

# the spur: the last four of SPUR_PERIODS periods with pulses, each within 0.5 dB
SPUR_PERIODS = 10
STEADY_PERIODS = 4
STEADY_DB = 0.5
LIMIT_DBC = -35.0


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
    """Ring A and ring B on one bias with ring B's pulse path, as the pair, with skip driven through a
    kit inverter."""
    lines = pair_subckt("gapped", ring_a=True, pulses=True)
    generator = [index for index, line in enumerate(lines) if line.startswith("xpg ref inj_en 0 ")]
    if len(lines) < 2 or len(generator) != 1 or not lines[0].startswith(".subckt gapped "):
        raise BenchError("the pair's lines no longer hold one pulse generator with skip tied low")
    lines[0] += " skip_in"
    lines[generator[0]] = lines[generator[0]].replace("xpg ref inj_en 0 ", "xpg ref inj_en skip ", 1)
    lines[generator[0] + 1:generator[0] + 1] = [
        "Np_skip skip skip_in vdd vdd pmos_lvt nfin=4 m=1 delvtrand=0",
        "Nn_skip skip skip_in 0 0 nmos_lvt nfin=4 m=1 delvtrand=0",
        "Cw_skip skip 0 {1f*wirescale}"]
    return lines + [""]


def placed(name, band, trim, vdd, vctrl):
    """A gapped pair on its own vctrl, with ref_in, en_in and skip_in from the deck's sources."""
    lines = instance(name, band, trim, vdd, "gapped", True)
    words = lines[-1].split()
    if words[4] != "vctrl":
        raise BenchError(f"the instance line has no vctrl where it was: {lines[-1]}")
    words[4] = f"vctrl_{name}"
    words.insert(-1, "skip_in")
    return lines[:-1] + [" ".join(words), f"vvctrl_{name} vctrl_{name} 0 {vctrl:.6g}"]


def ring_frequency(tran, name, ring, t_from, t_to, tag):
    try:
        return measure.frequency(tran["time"], differential(tran, name, ring), 0.0, t_from, t_to)
    except ValueError as error:
        raise BenchError(f"{tag}: ring {ring.upper()} of {name}: {error}") from None


class Temperature:
    """Ring A and ring B at one temperature, the band held, and the reference at ring A's frequency
    over N, as the replica loop holds it."""

    def __init__(self, temperature, cells, band, vdd):
        self.temperature, self.band, self.vdd = temperature, band, vdd
        folder = BUILD / f"{temperature}c"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.sp"
        header.write_text(header_text(temperature))
        self.bench = Bench(header, cells, folder, vdd)
        self.extra = gapped_subckt()

    def frequencies(self, tag, rows, stop, window):
        """Free-running frequencies of both rings of each (name, trim, vctrl) row, pairs in one deck.

        The reference is held low and the pulses off.
        """
        body = [f"vref ref_in 0 {self.vdd}", f"ven en_in 0 {self.vdd}", f"vskip skip_in 0 {self.vdd}"]
        for name, trim, vctrl in rows:
            body += placed(name, self.band, trim, self.vdd, vctrl)
        names = [row[0] for row in rows]
        saves = [f"v({net}_{name})" for name in names for net in ("outpa", "outna", "outpb", "outnb")]
        rings = [f"{ring}_{name}" for name in names for ring in "ab"]
        tran, delay = self.bench.simulate(tag, body, stop, STEP, saves=saves, rings=rings, extra=self.extra)
        if delay:
            raise BenchError(f"{tag} started from zero, so its window is not the one planned")
        return {(name, ring): ring_frequency(tran, name, ring, *window, tag) for name in names for ring in "ab"}

    def prepare(self):
        """The vctrl that brings ring A to N times 250 MHz without activity, ring B's offset at two trim
        codes, then the reference under the reference's own activity."""
        levels = [share * self.vdd for share in VCTRL_SHARES]
        rows = [(f"v{index}", 0, level) for index, level in enumerate(levels)]
        found = self.frequencies(f"levels_{self.temperature}c", rows, LEVEL_STOP, LEVEL_WINDOW)
        ring_a = [found[(f"v{index}", "a")] for index in range(len(levels))]
        try:
            self.vctrl = trim_hold.level_for(levels, ring_a, RATIO * REFERENCE)
        except ValueError as error:
            raise BenchError(f"vctrl at {self.temperature} C: {error}") from None
        if not 0 < self.vctrl < self.vdd:
            raise BenchError(f"ring A needs vctrl = {self.vctrl:.3f} V at {self.temperature} C, outside the supply")

        rows = [(f"c{index}", code, self.vctrl) for index, code in enumerate(TRIM_CODES)]
        found = self.frequencies(f"free_{self.temperature}c", rows, FREE_STOP, FREE_WINDOW)
        self.f_quiet = float(np.mean([found[(f"c{index}", "a")] for index in range(len(TRIM_CODES))]))
        self.offsets = [found[(f"c{index}", "b")] / found[(f"c{index}", "a")] - 1 for index in range(len(TRIM_CODES))]
        try:
            self.step, self.zero = trim_hold.offset_line(TRIM_CODES, self.offsets)
        except ValueError as error:
            raise BenchError(f"trim_b at {self.temperature} C: {error}") from None
        self.activity()
        return self

    def offset(self, code):
        return self.step * (code - self.zero)

    def activity(self):
        """Ring A under the reference's activity, with the pulses on and then with skip high.

        The reference buffer, sample clock and pulses kick the bias lines that
        both rings share and slow ring A by a few hundredths of a percent. The
        replica loop takes that out, so the gap runs take their reference from
        ring A with skip high and the spur runs from ring A with the pulses on.
        """
        code = int(round(self.zero))
        period = on_grid(RATIO / self.f_quiet)
        edges = on_grid(FIRST_PULSE) + period * np.arange(ACTIVITY_PULSES + ACTIVITY_GAP)
        last = ACTIVITY_PULSES - 1
        skip = pwl(trim_hold.skip_points(edges, last, ACTIVITY_GAP, self.vdd))
        tag = f"activity_{self.temperature}c"
        tran, _ = self.bench.simulate(tag, self.deck_body(code, edges, period, skip), edges[-1], STEP,
                                      saves=["v(outpa_g)", "v(outna_g)", "v(outpb_g)", "v(outnb_g)", "v(xg.inj)"],
                                      rings=["a_g", "b_g"], extra=self.extra)
        pulses = measure.crossings(tran["time"], tran["v(xg.inj)"], self.vdd / 2, "rise")
        if pulses.size != ACTIVITY_PULSES:
            raise BenchError(f"{tag}: {pulses.size} pulses, not {ACTIVITY_PULSES}")
        self.f_pulsed = ring_frequency(tran, "g", "a", edges[last - 2], edges[last], tag)
        self.f_gap = ring_frequency(tran, "g", "a", edges[-4], edges[-1] - 0.1e-9, tag)
        self.activity_code = code
        self.activity_b = ring_frequency(tran, "g", "b", edges[-4], edges[-1] - 0.1e-9, tag) / self.f_gap - 1

    def deck_body(self, trim, edges, period, skip):
        body = placed("g", self.band, trim, self.vdd, self.vctrl)
        return body + [f"vref ref_in 0 {reference(edges, self.vdd, period / 2)}", "ven en_in 0 0",
                       f"vskip skip_in 0 {skip}"]

    def gap_run(self, trim):
        """The track flop's reading after a gap of GAP periods, ring B's fall at each end of it, and ring A
        over the gap against N times the reference."""
        period = on_grid(RATIO / self.f_gap)
        edges = on_grid(FIRST_PULSE) + period * np.arange(LOCK_PULSES + GAP)
        last = LOCK_PULSES - 1
        skip = pwl(trim_hold.skip_points(edges, last, GAP, self.vdd))
        stop = edges[-1] + 0.6 * period
        tag = f"gap_{self.temperature}c_code{trim}"
        tran, _ = self.bench.simulate(tag, self.deck_body(trim, edges, period, skip), stop, STEP,
                                      saves=["v(outpa_g)", "v(outna_g)", "v(outpb_g)", "v(outnb_g)", "v(clkout_g)",
                                             "v(late_g)", "v(xg.ref)", "v(xg.inj)", "v(xg.smp)", "v(xg.skip)"],
                                      rings=["a_g", "b_g"], extra=self.extra)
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
                                                            LATE_READ * period, self.vdd)))
            outp = tran["v(outpb_g)"]
            falls = measure.crossings(t, outp, 0.5 * float(np.max(outp)), "fall")
            locked, end, offset = trim_hold.drift(falls, smp[last], smp[last + GAP], RATIO, GAP)
            rise = clkout.edges(t, tran["v(clkout_g)"], self.vdd, "rise")
            settling = clkout.first_after(rise, references[:LOCK_PULSES])
        except ValueError as error:
            raise BenchError(f"{tag}: {error}") from None
        ring_a = ring_frequency(tran, "g", "a", references[last + 2], references[last + GAP], tag)
        return {"code": trim, "late": late[last + GAP], "late_all": late, "locked_ps": locked * 1e12,
                "end_ps": end * 1e12, "gap_offset": offset, "pulses": int(counts.sum()),
                "settling_ps": np.diff(settling) * 1e12, "ring_a": ring_a * period / RATIO - 1}

    def spur_run(self, trim):
        """Ring B locked with its pulses at a held code, and the spur over its last four periods."""
        period = on_grid(RATIO / self.f_pulsed)
        edges = on_grid(FIRST_PULSE) + period * np.arange(SPUR_PERIODS + 1)
        stop = edges[-1] + 0.6 * period
        tag = f"spur_{self.temperature}c_code{trim}"
        tran, _ = self.bench.simulate(tag, self.deck_body(trim, edges, period, self.vdd), stop, STEP,
                                      saves=["v(outpa_g)", "v(outna_g)", "v(outpb_g)", "v(outnb_g)", "v(clkout_g)",
                                             "v(xg.ref)", "v(xg.inj)"],
                                      rings=["a_g", "b_g"], extra=self.extra)
        t = tran["time"]
        clock = tran["v(clkout_g)"]
        references = measure.crossings(t, tran["v(xg.ref)"], self.vdd / 2, "rise")
        pulses = measure.crossings(t, tran["v(xg.inj)"], self.vdd / 2, "rise")
        if references.size != edges.size or pulses.size != edges.size:
            raise BenchError(f"{tag}: {references.size} reference edges and {pulses.size} pulses, "
                             f"not {edges.size}")
        rise = clkout.edges(t, clock, self.vdd, "rise")
        t_from = window_start(rise, references[-STEADY_PERIODS] - period / 2)
        t_to = t_from + STEADY_PERIODS * period
        earlier = SPUR_PERIODS - STEADY_PERIODS - 1
        try:
            spur = trim_hold.steady_spur(t, clock, 1 / period, RATIO, t_from, STEADY_PERIODS, STEADY_DB)
            before = clkout.period_levels(t, clock, 1 / period, RATIO, t_from - earlier * period, earlier)
            inside = (pulses >= t_from) & (pulses < t_to)
            _, _, between = pulse_periods(rise, pulses[inside])
            walk = clkout.phase_walk(rise, references[references < t_to], STEADY_PERIODS)
        except (ValueError, LoopError) as error:
            raise BenchError(f"{tag}: {error}") from None
        ring_a = ring_frequency(tran, "g", "a", t_from, t_to, tag)
        count = measure.count_edges(rise, t_from, t_to)
        if count != STEADY_PERIODS * RATIO:
            raise BenchError(f"{tag}: clkout gives {count} rising edges in the window, not {STEADY_PERIODS * RATIO}")
        if not spur["steady"]:
            raise BenchError(f"{tag}: the last {STEADY_PERIODS} single-period levels spread {spur['spread']:.2f} dB, "
                             f"not under {STEADY_DB} dB ({', '.join(f'{level:.2f}' for level in spur['levels'])})")
        return dict(spur, code=trim, earlier=before, count=count, walk_ps=walk * 1e12,
                    between=period / RATIO / between - 1, ring_a=ring_a * period / RATIO - 1,
                    window_ns=t_from * 1e9)


def search(place):
    """The last stage of the search at one temperature, from the code where ring B's line crosses ring A
    with skip high; a code is read only while the readings do not bracket the flip."""
    shift = place.activity_b - place.offset(place.activity_code)
    predicted = int(np.ceil(place.zero - shift / place.step))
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
    end = trim_hold.search_end(readings, TARGET)
    lowest = min(code for code, late in readings.items() if late == 0)
    bracket = [lowest - 1, lowest]

    # a flop offset can read a fall within a picosecond of the sample either way, which is a result
    try:
        flip = trim_hold.flip_point(bracket, [runs[code]["end_ps"] for code in bracket])
    except ValueError:
        flip = None
    return {"predicted": predicted, "runs": runs, "end": end, "flip": flip}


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

    print(f"ring A and ring B on one bias with ring B's pulse path, {CORNER}, N = {RATIO}, band {band} (the "
          f"injection bench's pick at 25 C), nominal devices, commit {commit()}")
    print(f"{'temp C':>6} {'vctrl V':>8} {'ring A GHz':>10} {'step %':>7} {'zero code':>9} {'A pulses %':>10} "
          f"{'A skip %':>8} {'code':>4} {'B-A skip %':>10} {'B-A free %':>10}")
    for temperature, place in places.items():
        print(f"{temperature:6d} {place.vctrl:8.4f} {place.f_quiet / 1e9:10.5f} {place.step * 100:7.4f} "
              f"{place.zero:9.2f} {(place.f_pulsed / place.f_quiet - 1) * 100:+10.4f} "
              f"{(place.f_gap / place.f_quiet - 1) * 100:+8.4f} {place.activity_code:4d} "
              f"{place.activity_b * 100:+10.4f} {place.offset(place.activity_code) * 100:+10.4f}")
    print("ring A's frequency without activity sets vctrl; the gap runs take the reference from ring A with skip "
          "high and the spur runs from ring A with the pulses on")

    print(f"gap readings: {LOCK_PULSES} pulses, the pulses of the next {GAP - 1} edges withheld, and the sample at "
          f"edge {GAP} after the last pulse")
    print(f"{'temp C':>6} {'code':>4} {'late':>4} {'free %':>7} {'gap %':>7} {'A gap %':>7} {'lock fall ps':>12} "
          f"{'end fall ps':>11} {'pulses':>6} {'lock steps ps':>20}")
    for temperature, result in searches.items():
        place = places[temperature]
        for code, run in sorted(result["runs"].items()):
            print(f"{temperature:6d} {code:4d} {run['late']:4d} {place.offset(code) * 100:+7.4f} "
                  f"{run['gap_offset'] * 100:+7.4f} {run['ring_a'] * 100:+7.4f} {run['locked_ps']:12.2f} "
                  f"{run['end_ps']:11.2f} {run['pulses']:6d} "
                  f"{' '.join(f'{step:+.2f}' for step in run['settling_ps']):>20}")
        if result["flip"] is None:
            where = "ring B's last falls do not bracket the sample, so the flop's reading differs from them"
        else:
            where = f"ring B's last fall meets the sample at code {result['flip']:.2f} on the line through the two"
        print(f"at {temperature} C the first code read was {result['predicted']}, and the search ends at "
              f"{result['end']}, the lowest code read fast plus {TARGET}; {where}")

    print(f"spur over the last {STEADY_PERIODS} of {SPUR_PERIODS} periods with pulses; free is ring B against ring A "
          f"without activity, pulsed is ring B between pulses against N times the reference")
    print(f"{'found C':>7} {'code':>4} {'free %':>7} {'held C':>6} {'free %':>7} {'pulsed %':>8} {'A %':>7} "
          f"{'spur dBc':>8} {'meets':>5} {'last levels dBc':>27}  earlier levels dBc")
    for found, held in cases:
        code = searches[found]["end"]
        spur = spurs[(held, code)]
        print(f"{found:7d} {code:4d} {places[found].offset(code) * 100:+7.4f} {held:6d} "
              f"{places[held].offset(code) * 100:+7.4f} {spur['between'] * 100:+8.4f} {spur['ring_a'] * 100:+7.4f} "
              f"{spur['spur']:8.2f} {'yes' if spur['spur'] <= LIMIT_DBC else 'no':>5} "
              f"{' '.join(f'{level:.2f}' for level in spur['levels']):>27}  "
              f"{' '.join(f'{level:.1f}' for level in spur['earlier'])}")
    for (held, code), spur in sorted(spurs.items()):
        print(f"spur run at {held} C, code {code}: window from {spur['window_ns']:.3f} ns, count {spur['count']}, "
              f"walk {spur['walk_ps']:.4f} ps")
    print(f"cpu_s = {cpu_seconds():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BenchError, ValueError) as error:
        print(f"temp-trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
