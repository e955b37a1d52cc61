import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import ring as ring_bench  # noqa: E402
from run_block import CORNERS, corner_header  # noqa: E402
from talring.decks import bias_lines  # noqa: E402
from talring.measure import frequency  # noqa: E402
from talring.spice import SimulationError, run  # noqa: E402

BUILD = ROOT / "build" / "mismatch"
CELLS = ("bias", "ring_source", "ring_stage", "vtoi")
START = 1.2e-9
PERIODS = 8
MAX_STEP = 3e-12

# each group is the devices of one cell whose names match the pattern
GROUPS = {
    "stages": ("ring_stage", r"N"),
    "offset": ("ring_source", r"Nof"),
    "coarse": ("ring_source", r"Nc"),
    "fine": ("ring_source", r"Nf"),
    "trim": ("ring_source", r"Nt"),
    "vtoi": ("vtoi", r"N"),
    "bias": ("bias", r"N"),
}
SHARED = ("trim", "vtoi", "bias")


class StudyError(RuntimeError):
    pass


def cells_for(group):
    """The four leaf cells, with mismatch removed from every device outside the group."""
    text = []
    for cell in CELLS:
        source = (ROOT / "analog" / f"{cell}.sp").read_text()
        if "delvtrand={mismatch*" not in source:
            raise StudyError(f"analog/{cell}.sp has no device in the mismatch form")
        if group != "all":
            owner, pattern = GROUPS[group]
            lines = []
            for line in source.splitlines():
                keep = cell == owner and re.match(pattern, line)
                if line.startswith("N") and not keep:
                    line = line.replace("delvtrand={mismatch*", "delvtrand={0*")
                lines.append(line)
            source = "\n".join(lines) + "\n"
        text.append(source)
    return "".join(text)


def pair_deck(header, cells, band, vdd, stop):
    """Ring A and ring B on one bias and one vtoi, free-running in one band at vctrl = 0.50 vdd."""
    lines = ["* ring a against ring b, free-running",
             f".include {header}",
             f".include {cells}",
             f".include {ROOT / 'analog' / 'ring.sp'}",
             ".option method=trap minbreak=1e-15",
             "",
             "vsupply vdd 0 {vdd}",
             "vsra vdda 0 {vdd}",
             "vsrb vddb 0 {vdd}",
             f"vvctrl vctrl 0 {0.5 * vdd:.6g}"]
    lines += bias_lines()
    lines += ["", "* coarse code through kit inverters"]
    for bit in range(5):
        level = 0.0 if (band >> bit) & 1 else vdd
        lines += [f"vcin{bit} cin{bit} 0 {level:.6g}",
                  f"Ncp{bit} coarse{bit} cin{bit} vdd vdd pmos_lvt nfin=4 m=1 delvtrand=0",
                  f"Ncn{bit} coarse{bit} cin{bit} 0 0 nmos_lvt nfin=4 m=1 delvtrand=0"]
    code = "coarse4 coarse3 coarse2 coarse1 coarse0 0 0 0 0 0 0 pbias pfine"
    lines += ["",
              "* pulse generator output stage held low",
              "Nip inj vdd vdd vdd pmos_lvt nfin=4 m=1 delvtrand=0",
              "Nin inj vdd 0 0 nmos_lvt nfin=4 m=1 delvtrand=0",
              f"xringa {code} 0 outpa outna vringa vdda 0 ring",
              f"xringb {code} inj outpb outnb vringb vddb 0 ring",
              ""]
    nets = ["iref", "pbias", "nbias", "vmid", "vctrl", "pfine", "inj"] + [f"coarse{bit}" for bit in range(5)]
    lines += [f"Cw_{net} {net} 0 {{1f*wirescale}}" for net in nets]
    for ring in ("a", "b"):
        lines += [f"Nbpp{ring} bp{ring} outp{ring} vdd vdd pmos_lvt nfin=8 m=1 delvtrand=0",
                  f"Nbnp{ring} bp{ring} outp{ring} 0 0 nmos_lvt nfin=8 m=1 delvtrand=0",
                  f"Nbpn{ring} bn{ring} outn{ring} vdd vdd pmos_lvt nfin=8 m=1 delvtrand=0",
                  f"Nbnn{ring} bn{ring} outn{ring} 0 0 nmos_lvt nfin=8 m=1 delvtrand=0"]
    lines += [f".ic v(outpa)=0 v(outna)={vdd / 2:.4g} v(outpb)=0 v(outnb)={vdd / 2:.4g}",
              ".save v(outpa) v(outna) v(outpb) v(outnb)",
              f".tran {MAX_STEP / 4:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
              ".end"]
    return "\n".join(lines) + "\n"


def offset_pct(corner, band, group, seed, run_name="run"):
    """Ring B's free-running frequency over ring A's, less one, in %, for one seed."""
    setting = CORNERS[corner]
    folder = BUILD / corner / group / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(corner_header(corner, {}, mismatch=1, seed=seed))
    cells = folder / "cells.sp"
    cells.write_text(cells_for(group))
    stop = float(f"{START + PERIODS / 4.0e9:.6g}")
    plots = run(pair_deck(header, cells, band, setting["vdd"], stop), folder, run_name, stop)
    tran = plots[-1]
    f = {}
    for ring in ("a", "b"):
        vdiff = tran[f"v(outp{ring})"] - tran[f"v(outn{ring})"]
        try:
            f[ring] = frequency(tran["time"], vdiff, 0.0, START, stop)
        except ValueError as error:
            raise StudyError(f"{corner} {group} seed {seed} ring {ring}: no oscillation ({error})") from None
    return (f["b"] / f["a"] - 1) * 100, f["a"] / 1e9


def band_near_5g(corner):
    """Band of nominal ring A nearest 5 GHz at vctrl = 0.50 vdd, from a stepped search."""
    setting = CORNERS[corner]
    folder = BUILD / corner / "nominal"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(corner_header(corner, {}, mismatch=0, seed=1))
    cells = folder / "cells.sp"
    cells.write_text("".join((ROOT / "analog" / f"{cell}.sp").read_text() for cell in CELLS))
    found = ring_bench.band_search(2, 20, None, header, cells, setting["vdd"], folder)
    return min(found, key=lambda band: abs(found[band] - 5.0)), found


def main():
    parser = argparse.ArgumentParser(description="share of each device group in the ring A to ring B "
                                                 "frequency spread, over fixed seeds")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--seeds", type=int, default=16)
    parser.add_argument("--seeds-shared", type=int, default=6,
                        help="seeds of the groups that both rings share or that carry no current at mid-scale "
                             "(trim, vtoi, bias)")
    parser.add_argument("--groups", default="all," + ",".join(GROUPS),
                        help="comma-separated groups; all gives every device its mismatch")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    groups = arguments.groups.split(",")
    unknown = [group for group in groups if group != "all" and group not in GROUPS]
    if unknown or min(arguments.seeds, arguments.seeds_shared) < 2:
        parser.error(f"unknown groups {unknown}" if unknown else "at least two seeds are needed")

    band, found = band_near_5g(arguments.corner)
    print(f"{arguments.corner}: band {band}, {found[band]:.3f} GHz nominal at vctrl = 0.50 vdd")

    # the same seed must give the same draw, or no share can be compared with another
    with ThreadPoolExecutor(arguments.jobs) as pool:
        first, again = pool.map(lambda name: offset_pct(arguments.corner, band, groups[0], 1, name),
                                ("run", "repeat"))
        if first[0] != again[0]:
            raise StudyError(f"seed 1 gave {first[0]:.6f} % and then {again[0]:.6f} %")
        runs = [(group, seed) for group in groups
                for seed in range(1, (arguments.seeds_shared if group in SHARED else arguments.seeds) + 1)]
        results = list(pool.map(lambda item: offset_pct(arguments.corner, band, *item), runs))

    offsets = {group: [] for group in groups}
    for (group, _), (offset, _) in zip(runs, results):
        offsets[group].append(offset)
    sigmas = {group: float(np.std(values, ddof=1)) for group, values in offsets.items()}
    parts = sum(sigma ** 2 for group, sigma in sigmas.items() if group != "all")
    print(f"{'group':>8} {'seeds':>6} {'sigma %':>8} {'mean %':>8} {'share %':>8}")
    for group in groups:
        share = f"{sigmas[group] ** 2 / parts * 100:8.1f}" if group != "all" and parts > 0 else f"{'':>8}"
        print(f"{group:>8} {len(offsets[group]):6d} {sigmas[group]:8.3f} {np.mean(offsets[group]):8.3f} {share}")
    print(f"seeds 1 to {arguments.seeds} (trim, vtoi and bias 1 to {arguments.seeds_shared}), "
          f"seed 1 repeats exactly ({first[0]:.4f} %)")
    for group in groups:
        print(f"sigma_{group}_pct = {sigmas[group]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, StudyError, ValueError) as error:
        print(f"mismatch study failed: {error}", file=sys.stderr)
        sys.exit(1)
