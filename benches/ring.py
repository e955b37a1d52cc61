import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talring import bands  # noqa: E402
from talring.decks import bias_lines  # noqa: E402
from talring.measure import frequency  # noqa: E402
from talring.spice import SimulationError, corner_value, run, signoff_inputs, workers  # noqa: E402

START = 1e-9
FINE_SETTLE = 2e-9
SETTLE = 0.3e-9
STEP = 1e-9
PERIODS = 3.0
TAIL = 50e-12
EDGE = 15e-12
MAX_STEP = 3e-12
SETTLE_TOLERANCE = 0.003
KV_STEP = 0.05
TARGET_GHZ = 5.0
TEMPERATURES = (0, 100)
SEARCH = 3
FINE_STEPS = (0.0, 0.25, 0.5, 0.75, 1.0)
DRIFT_BANDS = (0, 16, 31)
EVERY_FINE = tuple(range(len(bands.FINE_LSB)))
FINE_ENDS = ((0,), (len(bands.FINE_LSB) - 1,))


class BenchError(RuntimeError):
    pass


def window(band, fine_lsb=0.0):
    """PERIODS periods at a frequency below that of the setting at every corner.

    Three periods of this frequency hold at least two whole periods of the ring,
    which the frequency and the drift need. Fine current counts as coarse steps.
    """
    return PERIODS / (2.3e9 * ((8 + band + fine_lsb) / 8) ** 0.6)


def band_settle(span):
    """Wait after a band step before a window of span, so that the band is held STEP at least.

    Part of each band step settles over a few nanoseconds, and a sweep lags it
    by more the shorter each band is held, so the fast top bands wait longer.
    """
    return max(SETTLE, STEP - span)


def schedule(fines=EVERY_FINE):
    """Band and fine settings in order, each with its start, settled and end times.

    The bands go up at no fine current, down at mid fine current and up again
    at full fine current, so vctrl moves only at the ends and no step crosses
    the whole range.
    """
    rows = []
    time = 0.0
    for level, fine in enumerate(fines):
        order = range(bands.BANDS) if fine != 1 else range(bands.BANDS - 1, -1, -1)
        for position, band in enumerate(order):
            span = window(band, bands.FINE_LSB[fine])
            settle = band_settle(span)
            if position == 0:
                settle = START if level == 0 else FINE_SETTLE
            rows.append((fine, band, time, time + settle, time + settle + span))
            time += settle + span
    return rows


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def steps(levels, vdd):
    """PWL points for a list of (start time, level) with EDGE-long transitions."""
    points = [(0.0, levels[0][1] * vdd)]
    for start, level in levels[1:]:
        points += [(start, points[-1][1]), (start + EDGE, level * vdd)]
    return points


def coarse_inputs(rows, vdd):
    """Inputs of the kit inverters that drive coarse[4:0], the inverse of each bit."""
    sources = []
    for bit in range(5):
        levels = [(start, 1 - ((band >> bit) & 1)) for _, band, start, _, _ in rows]
        sources.append(f"vcin{bit} cin{bit} 0 {pwl(steps(levels, vdd))}")
    return sources


def deck(ring, rows, vctrl_levels, header, netlist, vdd, stop, temp=None):
    name = "a" if ring == "A" else "b"
    lines = [f"* ring bench, ring {ring}",
             ".param mismatch=0",
             f".include {header}"]

    # ngspice keeps the last .temp line, so this one overrides the corner's
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f".include {netlist}",
              f".include {ROOT / 'analog' / 'ring.sp'}",
              ".option method=trap minbreak=1e-15",
              "",
             "* supplies, the ring on its own for its current",
             "vsupply vdd 0 {vdd}",
             "vsr vddr 0 {vdd}",
             "",
             "* reference current as the soc sinks it, bias, vmid divider, vctrl and vtoi",
             f"vvctrl vctrl 0 {pwl(steps(vctrl_levels, vdd))}"]
    lines += bias_lines()
    lines += ["", "* coarse code through kit inverters"]
    lines += coarse_inputs(rows, vdd)
    for bit in range(5):
        lines += [f"Ncp{bit} coarse{bit} cin{bit} vdd vdd pmos_lvt nfin=4 m=1 delvtrand=0",
                  f"Ncn{bit} coarse{bit} cin{bit} 0 0 nmos_lvt nfin=4 m=1 delvtrand=0"]
    inj = "0"
    if ring == "B":
        inj = "inj"
        lines += ["", "* pulse generator output stage held low",
                  "Nip inj vdd vdd vdd pmos_lvt nfin=4 m=1 delvtrand=0",
                  "Nin inj vdd 0 0 nmos_lvt nfin=4 m=1 delvtrand=0"]
    lines += ["", f"xring{name} coarse4 coarse3 coarse2 coarse1 coarse0 0 0 0 0 0 0 pbias pfine {inj} "
              "outp outn vring vddr 0 ring",
              "",
              "* wire loads between blocks"]
    nets = ["iref", "pbias", "nbias", "vmid", "vctrl", "pfine"] + [f"coarse{bit}" for bit in range(5)]
    if ring == "B":
        nets.append("inj")
    lines += [f"Cw_{net} {net} 0 {{1f*wirescale}}" for net in nets]
    lines += ["",
              "* buffer input equivalent on each output",
              "Nbpp bp outp vdd vdd pmos_lvt nfin=8 m=1 delvtrand=0",
              "Nbnp bp outp 0 0 nmos_lvt nfin=8 m=1 delvtrand=0",
              "Nbpn bn outn vdd vdd pmos_lvt nfin=8 m=1 delvtrand=0",
              "Nbnn bn outn 0 0 nmos_lvt nfin=8 m=1 delvtrand=0",
              "",
              "* start from an unbalanced state",
              f".ic v(outp)=0 v(outn)={vdd / 2:.4g}",
              ".save v(outp) v(outn) v(vring) i(vsr)",
              f".tran {MAX_STEP / 4:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
              ".end"]
    return "\n".join(lines) + "\n"


def fine_levels(rows):
    """vctrl low, at vmid and high, as fractions of vdd, switched at the first band of each sweep."""
    levels = []
    for fine, _, start, _, _ in rows:
        if not levels or levels[-1][2] != fine:
            levels.append((start, (0.0, 0.5, 1.0)[fine], fine))
    return [(start, level) for start, level, _ in levels]


def measure(plots, rows, label):
    """Frequency, mean vring and mean ring current of each setting, as band x fine grids.

    The grids hold a column for each fine setting that the rows visit, from least to most.
    """
    fines = sorted({fine for fine, _, _, _, _ in rows})
    tran = plots[-1]
    t = tran["time"]
    try:
        vdiff = tran["v(outp)"] - tran["v(outn)"]
        vring = tran["v(vring)"]
        current = -tran["i(vsr)"]
    except KeyError as missing:
        raise BenchError(f"{label}: the results hold no {missing}") from None
    f = np.full((bands.BANDS, len(fines)), np.nan)
    v = np.full_like(f, np.nan)
    i = np.full_like(f, np.nan)
    for fine, band, _, settled, end in rows:
        where = f"{label} band {band} fine {bands.FINE_LSB[fine]} LSB"
        column = fines.index(fine)
        try:
            f[band, column] = frequency(t, vdiff, 0.0, settled, end) / 1e9
        except ValueError as error:
            raise BenchError(f"{where}: no oscillation ({error})") from None
        drift = bands.period_drift(t, vdiff, 0.0, settled, end)
        if drift > SETTLE_TOLERANCE:
            raise BenchError(f"{where}: not settled, the period moves {drift * 100:.2f} % "
                             f"across the window")
        v[band, column] = bands.window_mean(t, vring, settled, end)
        i[band, column] = bands.window_mean(t, current, settled, end) * 1e6
    return {"f_ghz": f, "vring_v": v, "iring_ua": i}


def sweep(ring, fines, header, netlist, vdd, folder):
    rows = schedule(fines)
    stop = float(f"{rows[-1][4] + TAIL:.6g}")
    text = deck(ring, rows, fine_levels(rows), header, netlist, vdd, stop)
    name = f"ring_{ring.lower()}_" + "".join(str(fine) for fine in fines)
    plots = run(text, folder / name, name, stop)
    return measure(plots, rows, f"ring {ring}")


def joined(parts):
    """One ring's grids from sweeps over successive fine settings, side by side."""
    return {column: np.hstack([part[column] for part in parts]) for column in parts[0]}


def ring_a(name, rows, levels, header, netlist, vdd, folder, temp):
    """One transient of ring A over rows, returning the frequency and ring current of each."""
    stop = float(f"{rows[-1][4] + TAIL:.6g}")
    text = deck("A", rows, levels, header, netlist, vdd, stop, temp)
    plots = run(text, folder / name, name, stop)
    tran = plots[-1]
    try:
        vdiff = tran["v(outp)"] - tran["v(outn)"]
        current = -tran["i(vsr)"]
    except KeyError as missing:
        raise BenchError(f"{name}: the results hold no {missing}") from None
    results = []
    for _, band, _, settled, end in rows:
        try:
            f = frequency(tran["time"], vdiff, 0.0, settled, end) / 1e9
        except ValueError as error:
            raise BenchError(f"{name} band {band}: no oscillation ({error})") from None
        results.append((f, bands.window_mean(tran["time"], current, settled, end) * 1e6))
    return results


def gain(band, header, netlist, vdd, folder):
    """Ring A frequency at vctrl 0.50 vdd -+ KV_STEP vdd in one band, in GHz/V."""
    low = (0, band, 0.0, START, START + window(band))
    high = (0, band, low[4], low[4] + FINE_SETTLE, low[4] + FINE_SETTLE + window(band))
    levels = [(0.0, 0.5 - KV_STEP), (high[2], 0.5 + KV_STEP)]
    (f_low, _), (f_high, _) = ring_a("kv", [low, high], levels, header, netlist, vdd, folder, None)
    return (f_high - f_low) / (2 * KV_STEP * vdd)


def band_search(first, last, temp, header, netlist, vdd, folder):
    """Ring A at vctrl 0.50 vdd over adjacent bands, stepped up one band at a time."""
    rows = []
    time = 0.0
    for band in range(first, last + 1):
        settle = START if band == first else band_settle(window(band))
        rows.append((0, band, time, time + settle, time + settle + window(band)))
        time += settle + window(band)
    results = ring_a(f"search_{temp}c", rows, [(0.0, 0.5)], header, netlist, vdd, folder, temp)
    return {band: f for (_, band, _, _, _), (f, _) in zip(rows, results)}


def fine_sweep(band, temp, header, netlist, vdd, folder):
    """Ring A in one band with vctrl stepped up over FINE_STEPS of vdd."""
    rows = []
    levels = []
    time = 0.0
    for step, level in enumerate(FINE_STEPS):
        settle = START if step == 0 else FINE_SETTLE
        rows.append((0, band, time, time + settle, time + settle + window(band)))
        levels.append((time, level))
        time += settle + window(band)
    results = ring_a(f"fine_{temp}c", rows, levels, header, netlist, vdd, folder, temp)
    return [f for f, _ in results], [current for _, current in results]


def fixed_code(band, temp, header, netlist, vdd, folder):
    """Ring A frequency in one band at vctrl 0.50 vdd, on its own transient."""
    rows = [(0, band, 0.0, START, START + window(band))]
    return ring_a(f"band{band}_{temp}c", rows, [(0.0, 0.5)], header, netlist, vdd, folder, temp)[0][0]


def temperature_hold(nearest, header, netlist, vdd, folder, pool):
    """Fine position needed at each end of the temperature range with the band chosen at the other."""
    first = max(0, nearest - SEARCH)
    last = min(bands.BANDS - 1, nearest + SEARCH)
    searches = {temp: pool.submit(band_search, first, last, temp, header, netlist, vdd, folder)
                for temp in TEMPERATURES}
    drifts = {(band, temp): pool.submit(fixed_code, band, temp, header, netlist, vdd, folder)
              for band in DRIFT_BANDS for temp in TEMPERATURES}
    chosen = {}
    lines = ["temp_c  band  vctrl_share  f_ghz  iring_ua"]
    for temp, job in searches.items():
        found = job.result()
        lines += [f"{temp:6d}  {band:4d}  {0.5:11.2f}  {f:.4f}  {'':>8}" for band, f in sorted(found.items())]
        try:
            chosen[temp] = bands.chosen_band(found, TARGET_GHZ)
        except ValueError as error:
            raise BenchError(f"band search at {temp} C: {error}") from None
    cold, hot = TEMPERATURES
    sweeps = {(cold, hot): pool.submit(fine_sweep, chosen[cold], hot, header, netlist, vdd, folder),
              (hot, cold): pool.submit(fine_sweep, chosen[hot], cold, header, netlist, vdd, folder)}
    figures = {"band_cold": chosen[cold], "band_hot": chosen[hot]}
    holds = []
    for (chosen_at, used_at), job in sweeps.items():
        f, current = job.result()
        lines += [f"{used_at:6d}  {chosen[chosen_at]:4d}  {level:11.2f}  {value:.4f}  {amps:8.1f}"
                  for level, value, amps in zip(FINE_STEPS, f, current)]
        try:
            holds.append(bands.fine_position_pct(f, current, TARGET_GHZ))
        except ValueError as error:
            raise BenchError(f"band {chosen[chosen_at]} at {used_at} C: {error}") from None
    for band in DRIFT_BANDS:
        f_cold = drifts[(band, cold)].result()
        f_hot = drifts[(band, hot)].result()
        lines += [f"{cold:6d}  {band:4d}  {0.5:11.2f}  {f_cold:.4f}  {'':>8}",
                  f"{hot:6d}  {band:4d}  {0.5:11.2f}  {f_hot:.4f}  {'':>8}"]
        figures[f"drift_b{band}_pct"] = (f_hot / f_cold - 1) * 100
    (folder / "temperature_table.txt").write_text("\n".join(lines) + "\n")
    return holds, figures


def main():
    header, netlist = signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = corner_value("VDD")

    # the run with the wires doubled is held to band overlap alone, so it makes the band sweeps only
    wires_doubled = corner_value("WIRESCALE") != 1.0

    # the rows read the least and the most fine current alone; ring A's mid setting gives the band
    # nearest 5 GHz and the figures at mid fine current, as calibration searches on ring A
    sweeps = {"A": FINE_ENDS if wires_doubled else (EVERY_FINE,), "B": FINE_ENDS}

    # each end runs in a transient of its own, as a step from band 31 at no fine current to band 0
    # at full fine current is still far from settled after 2 ns at ss
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        jobs = {ring: [pool.submit(sweep, ring, fines, header, netlist, vdd, folder) for fines in parts]
                for ring, parts in sweeps.items()}
        tables = {ring: joined([job.result() for job in parts]) for ring, parts in jobs.items()}
        bands.write_table(folder / "ring_table.txt", tables)
        holds, temperature_figures = [], {}
        if not wires_doubled:
            nearest = bands.nearest_band(tables["A"]["f_ghz"], TARGET_GHZ)
            kv = pool.submit(gain, nearest, header, netlist, vdd, folder)
            holds, drift_figures = temperature_hold(nearest, header, netlist, vdd, folder, pool)
            temperature_figures = {"kv_ghz_per_v": kv.result(), **drift_figures}

    # the fine span is counted in frequency, as a coarse leg that is off still draws its current into vss
    frequencies = {ring: table["f_ghz"] for ring, table in tables.items()}
    figures = {
        "fmin_ghz": bands.lowest_frequency(frequencies),
        "fmax_ghz": bands.highest_frequency(frequencies),
        "overlap_pct": bands.least_overlap_pct(frequencies),
        "fine_span_lsb": bands.least_fine_span_lsb(frequencies),
    }
    if not wires_doubled:
        table_a = tables["A"]
        figures.update({
            "band0_mid_ghz": table_a["f_ghz"][0, 1],
            "band31_mid_ghz": table_a["f_ghz"][-1, 1],
            "vring_5g_v": bands.vring_at({"A": table_a["f_ghz"]}, {"A": table_a["vring_v"]}, 5.0),
        })
    figures.update(temperature_figures)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for value in holds:
        print(f"temp_hold_pct = {value:.4g}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BenchError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
