import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talring import bands  # noqa: E402
from talring.measure import frequency  # noqa: E402
from talring.spice import SimulationError, run, signoff_inputs  # noqa: E402

START = 3e-9
FINE_SETTLE = 2e-9
SETTLE = 0.8e-9
PERIODS = 3.5
TAIL = 50e-12
EDGE = 15e-12
MAX_STEP = 4e-12
SETTLE_TOLERANCE = 0.003
KV_STEP = 0.05


class BenchError(RuntimeError):
    pass


def window(band):
    """PERIODS periods at a frequency below that of the band at every corner."""
    return PERIODS / (2.3e9 * ((8 + band) / 8) ** 0.6)


def schedule():
    """Band and fine settings in order, each with its start, settled and end times.

    The bands go up at no fine current, down at mid fine current and up again
    at full fine current, so vctrl moves only at the ends and no step crosses
    the whole range.
    """
    rows = []
    time = 0.0
    for fine in range(len(bands.FINE_LSB)):
        order = range(bands.BANDS) if fine != 1 else range(bands.BANDS - 1, -1, -1)
        for position, band in enumerate(order):
            settle = SETTLE
            if position == 0:
                settle = START if fine == 0 else FINE_SETTLE
            rows.append((fine, band, time, time + settle, time + settle + window(band)))
            time += settle + window(band)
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


def deck(ring, rows, vctrl_levels, header, netlist, vdd, stop):
    name = "a" if ring == "A" else "b"
    lines = [f"* ring bench, ring {ring}",
             ".param mismatch=0",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'analog' / 'ring.sp'}",
             ".option method=trap minbreak=1e-15",
             "",
             "* supplies, the ring on its own for its current",
             "vsupply vdd 0 {vdd}",
             "vsr vddr 0 {vdd}",
             "",
             "* reference current as the soc sinks it",
             "iiref iref 0 20u",
             "riref iref 0 1meg",
             "ciref iref 0 50f",
             "xbias iref pbias nbias vdd 0 bias",
             "",
             "* vmid divider and vctrl",
             "rmid1 vdd vmid 1meg",
             "rmid2 vmid 0 1meg",
             f"vvctrl vctrl 0 {pwl(steps(vctrl_levels, vdd))}",
             "xvtoi vctrl vmid pfine pbias vdd 0 vtoi",
             "",
             "* coarse code through kit inverters"]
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
    """Frequency, mean vring and mean ring current of each setting, as band x fine grids."""
    tran = plots[-1]
    t = tran["time"]
    try:
        vdiff = tran["v(outp)"] - tran["v(outn)"]
        vring = tran["v(vring)"]
        current = -tran["i(vsr)"]
    except KeyError as missing:
        raise BenchError(f"{label}: the results hold no {missing}") from None
    f = np.full((bands.BANDS, len(bands.FINE_LSB)), np.nan)
    v = np.full_like(f, np.nan)
    i = np.full_like(f, np.nan)
    for fine, band, _, settled, end in rows:
        where = f"{label} band {band} fine {bands.FINE_LSB[fine]} LSB"
        try:
            f[band, fine] = frequency(t, vdiff, 0.0, settled, end) / 1e9
        except ValueError as error:
            raise BenchError(f"{where}: no oscillation ({error})") from None
        drift = bands.period_drift(t, vdiff, 0.0, settled, end)
        if drift > SETTLE_TOLERANCE:
            raise BenchError(f"{where}: not settled, the period moves {drift * 100:.2f} % "
                             f"across the window")
        v[band, fine] = bands.window_mean(t, vring, settled, end)
        i[band, fine] = bands.window_mean(t, current, settled, end) * 1e6
    return {"f_ghz": f, "vring_v": v, "iring_ua": i}


def sweep(ring, header, netlist, vdd, folder):
    rows = schedule()
    stop = float(f"{rows[-1][4] + TAIL:.6g}")
    text = deck(ring, rows, fine_levels(rows), header, netlist, vdd, stop)
    plots = run(text, folder / f"ring_{ring.lower()}", f"ring_{ring.lower()}", stop)
    return measure(plots, rows, f"ring {ring}")


def gain(band, header, netlist, vdd, folder):
    """Ring A frequency at vctrl 0.50 vdd -+ KV_STEP vdd in one band, in GHz/V."""
    low = (0, band, 0.0, START, START + window(band))
    high = (0, band, low[4], low[4] + FINE_SETTLE, low[4] + FINE_SETTLE + window(band))
    rows = [low, high]
    stop = float(f"{high[4] + TAIL:.6g}")
    levels = [(0.0, 0.5 - KV_STEP), (high[2], 0.5 + KV_STEP)]
    text = deck("A", rows, levels, header, netlist, vdd, stop)
    plots = run(text, folder / "kv", "kv", stop)
    tran = plots[-1]
    vdiff = tran["v(outp)"] - tran["v(outn)"]
    try:
        f_low = frequency(tran["time"], vdiff, 0.0, low[3], low[4])
        f_high = frequency(tran["time"], vdiff, 0.0, high[3], high[4])
    except ValueError as error:
        raise BenchError(f"ring A band {band} around vctrl = 0.50 vdd: no oscillation ({error})") from None
    return (f_high - f_low) / 1e9 / (2 * KV_STEP * vdd)


def main():
    header, netlist = signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if not vdd_text:
        raise BenchError("SIGNOFF_VDD is not set, so the vctrl and coarse levels are unknown")
    vdd = float(vdd_text)

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {ring: pool.submit(sweep, ring, header, netlist, vdd, folder) for ring in ("A", "B")}
        tables = {ring: job.result() for ring, job in jobs.items()}
    bands.write_table(folder / "ring_table.txt", tables)

    frequencies = {ring: table["f_ghz"] for ring, table in tables.items()}
    figures = {
        "fmin_ghz": bands.lowest_frequency(frequencies),
        "fmax_ghz": bands.highest_frequency(frequencies),
        "overlap_pct": bands.least_overlap_pct(frequencies),
        "fine_span_lsb": bands.least_fine_span_lsb({ring: table["iring_ua"] for ring, table in tables.items()}),
        "vring_5g_v": bands.vring_at(frequencies, {ring: table["vring_v"] for ring, table in tables.items()}, 5.0),
    }
    band = bands.nearest_band(frequencies["A"], 5.0)
    figures["kv_ghz_per_v"] = gain(band, header, netlist, vdd, folder)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(u.ru_utime + u.ru_stime for u in usage)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, BenchError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
