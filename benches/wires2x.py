import argparse
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import injection as injection_bench  # noqa: E402
import ring as ring_bench  # noqa: E402
from talring import bands, margins  # noqa: E402
from talring.cpu_report import ReportError, bench_seconds  # noqa: E402
from talring.spice import SimulationError, corner_value, signoff_inputs, workers  # noqa: E402

CONFIG = "signoff/talring.toml"
MARGIN_CONFIG = "benches/wires2x.toml"
BUILD = ROOT / "build" / "wires2x"
DOC = ROOT / "doc" / "wires2x.rst"
DEFAULT_REF = "build/signoff/talring/spec/values.csv"
# the loop and jitter benches plan their runs from a parameter file, so they run after the model bench
# on its fit at doubled wires, as a layout would get its own fitted files
BENCHES = ["ring", "injection", "track", "buffer", "model"]
JITTER_CORNER = "ss"
CORNERS = ["tt", "ss", "ff"]
DOUBLED = "wirescale=2.0"

# rows whose bench ran to its end at wirescale 2 and prints no figure there by design
BY_DESIGN = {"ring.temp_hold_pct": "benches/ring.py makes the band sweeps alone when the wires are doubled"}

# the ring margin: ring B at the most fine current in band 31, as the ring bench takes fmax
RING_TARGET_GHZ = 6.0
RING_FIRST = (0.0, 4e-15, 8e-15, 16e-15)
RING_FINE = (-0.25e-15, 0.0, 0.25e-15)

# the inj margin: ring B at N = 20 held 2.0 % fast and slow on clkout
INJ_RATIO = 20
INJ_ERROR = 0.020
INJ_FIRST = (0.0, 20e-15, 40e-15, 60e-15, 80e-15)
INJ_HOLD_SHARE = 0.95
INJ_LEAST_STEP = 1e-15
INJ_PROBES = 4
INJ_HALVINGS = 2

# at the injection bench's 3 ps step clkout's delay after the reference can jump 0.14 ps between two
# values from one period to the next, past the 0.1 ps walk, in a run that is steady at 1.5 ps
INJ_LOCK_STEP = 1.5e-12


class Wires2xError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in usage)


# runs

def git_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if not commit:
        raise Wires2xError("git gives no commit for the run record")
    return commit, "no" if dirty else "yes"


def record_path(name):
    return BUILD / f"{name}.run.txt"


def signoff_sim(name, config, benches, corners, jobs, at=(), env=None):
    """One signoff sim into build/wires2x/NAME, with a record of its commit, tree and exit code."""
    out = BUILD / name
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners)]
    for value in at:
        command += ["--at", value]
    command += ["--out", str(out.relative_to(ROOT)), "-j", str(jobs)]
    commit, clean = git_state()
    BUILD.mkdir(parents=True, exist_ok=True)
    lines = [f"commit = {commit}", f"clean = {clean}", "command = " + " ".join(command)]
    lines += [f"env = {key}={value}" for key, value in sorted((env or {}).items())]
    record_path(name).write_text("\n".join(lines) + "\n")
    log(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, env={**os.environ, **(env or {})})
    with open(record_path(name), "a") as handle:
        handle.write(f"exit = {result.returncode}\n")
    return result.returncode


def params_file(corner):
    path = BUILD / "x2" / "spec" / "model" / f"{corner}_wirescale_2.0" / "params.txt"
    return path


def fitted_run(bench, corner, env=None):
    """One bench at one corner with the wires doubled, on the model bench's fit at doubled wires."""
    path = params_file(corner)
    seconds, reason = finished(BUILD / "x2" / "spec", "model", corner, True)
    if seconds is None or not path.is_file():
        log(f"the model bench at {corner} with doubled wires left no whole fit ({reason or path}), "
            f"so the {bench} bench there cannot run")
        return 1
    return signoff_sim(f"{bench}_{corner}", CONFIG, [bench], [corner], 1, [DOUBLED],
                       {"TALRING_PARAMS": str(path), **(env or {})})


def loop_runs(jobs, workers_each, corners=CORNERS):
    """The loop bench at each corner, each on its own fit."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return max(pool.map(lambda corner: fitted_run("loop", corner, {"TALRING_WORKERS": str(workers_each)}),
                            corners))


def jitter_run():
    """The jitter bench at ss, where its figure is specified."""
    return fitted_run("jitter", JITTER_CORNER)


def run_step(arguments):
    failed = 0
    parts = arguments.parts or ["x1", "x2", "loops", "jitter"]
    if "x1" in parts and not Path(arguments.ref).is_file():
        log(f"{arguments.ref} is missing, so the same benches run at wirescale 1 first, the loop among them")
        failed |= signoff_sim("x1", CONFIG, BENCHES + ["loop", "jitter"], CORNERS, arguments.jobs)
    if "x2" in parts:
        failed |= signoff_sim("x2", CONFIG, BENCHES, CORNERS, arguments.jobs, [DOUBLED])
    if "loops" in parts:
        failed |= loop_runs(arguments.loop_jobs, arguments.loop_workers, arguments.loop_corners.split(","))
    if "jitter" in parts:
        failed |= jitter_run()
    return 1 if failed else 0


def margins_step(arguments):
    parts = arguments.parts or ["ring", "inj"]
    failed = 0
    if "ring" in parts:
        failed |= signoff_sim("ring_margin", MARGIN_CONFIG, ["ring_margin"], ["ss"], 1)
        failed |= signoff_sim("ring_margin_x2", MARGIN_CONFIG, ["ring_margin"], ["ss"], 1, [DOUBLED])
    if "inj" in parts:
        failed |= signoff_sim("inj_margin", MARGIN_CONFIG, ["inj_margin"], ["ss"], 1)
    return 1 if failed else 0


# the table

def read_record(name):
    path = record_path(name)
    if not path.is_file():
        return None
    fields = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition(" = ")
        fields.setdefault(key.strip(), value.strip())
    return fields


def run_words(name):
    fields = read_record(name)
    if not fields:
        return f"build/wires2x/{name} (no run record)"
    words = f"commit {fields.get('commit', '?')}, " + ("clean tree" if fields.get("clean") == "yes" else
                                                       "tree with uncommitted changes")
    if fields.get("exit", "") not in ("", "0"):
        words += f", signoff exit {fields['exit']}"
    if fields.get("note"):
        words += f"; {fields['note']}"
    return words


def corner_folder(spec, bench, corner, doubled):
    name = f"{corner}_wirescale_2.0" if doubled else corner
    return spec / bench / name


def finished(spec, bench, corner, doubled):
    """CPU seconds of a bench run that printed its last figure, or the reason it did not."""
    try:
        return bench_seconds(corner_folder(spec, bench, corner, doubled) / "command.log"), None
    except ReportError as error:
        return None, str(error).replace(f"{ROOT}/", "")


def row_corners(row):
    return list(row.get("corners", CORNERS))


def doubled_sources():
    """The runs with doubled wires, as (spec folder, benches), and their figures files."""
    sources = [(BUILD / "x2" / "spec", BENCHES)]
    sources += [(BUILD / f"loop_{corner}" / "spec", ["loop"]) for corner in CORNERS]
    sources += [(BUILD / f"jitter_{JITTER_CORNER}" / "spec", ["jitter"])]
    return sources


def gather(files):
    values, problems = {}, []
    for path in files:
        try:
            for name, entries in margins.read_values(path).items():
                values.setdefault(name, []).extend(entries)
        except margins.MarginError as error:
            problems.append(str(error).replace(f"{ROOT}/", ""))
    return values, problems


def doubled_figures(rows, benches):
    """Each row's figures with the wires doubled, or the reason it has none, and the runs that failed."""
    values, problems = gather([spec / "values.csv" for spec, _ in doubled_sources()])
    ran = {}
    for spec, names in doubled_sources():
        for name in names:
            ran.setdefault(name, []).append(spec)
    no_corners = {bench["name"]: bench["no_corners"] for bench in benches if "no_corners" in bench}
    defined = {bench["name"] for bench in benches}
    result = {}
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        entries = [entry for entry in values.get(row["name"], []) if DOUBLED in entry[1]]
        entries = [entry for entry in entries if entry[0] in row_corners(row)]
        if bench in no_corners:
            result[row["name"]] = ([], f"not rerun: the {bench} bench has no_corners ({no_corners[bench]})")
            continue
        if bench not in defined:
            result[row["name"]] = ([], f"no bench {bench} in the configuration")
            continue
        if bench not in ran:
            result[row["name"]] = ([], f"the {bench} bench is not run with doubled wires")
            continue
        missing = []
        for corner in row_corners(row):
            if any(entry[0] == corner for entry in entries):
                continue
            specs = [spec for spec in ran[bench] if corner_folder(spec, bench, corner, True).is_dir()]
            if not specs:
                missing.append((corner, f"no {bench} run at {corner}", True))
                continue
            seconds, reason = finished(specs[0], bench, corner, True)
            if seconds is None:
                log_path = corner_folder(specs[0], bench, corner, True) / "command.log"
                lines = log_path.read_text(errors="replace").splitlines() if log_path.is_file() else []
                said = [line.strip() for line in lines if "failed" in line]
                missing.append((corner, f"the {bench} bench at {corner} stopped short ("
                                + (said[-1] if said else reason) + ")", True))
            elif row["figure"] in BY_DESIGN:
                missing.append((corner, BY_DESIGN[row["figure"]], False))
            else:
                missing.append((corner, f"the {bench} bench ran to its end at {corner} and printed no {figure}",
                                True))
        result[row["name"]] = (entries, missing)
    return result, problems


MARGIN_RUNS = (("ring_margin", "ring_margin", False), ("ring_margin_x2", "ring_margin", True),
               ("inj_margin", "inj_margin", False))


def margin_figures():
    """The figures of the margin benches from their logs, by (bench, wirescale), with their runs."""
    found = {}
    for name, bench, doubled in MARGIN_RUNS:
        log_path = corner_folder(BUILD / name / "spec", bench, "ss", doubled) / "command.log"
        if not log_path.is_file():
            continue
        figures = {}
        for line in log_path.read_text(errors="replace").splitlines():
            key, equals, rest = line.partition(" = ")
            words = rest.split()
            if equals and key.strip().isidentifier() and words:
                try:
                    figures[key.strip()] = (float(words[0]), rest[len(words[0]):].strip())
                except ValueError:
                    pass
        found[(bench, 2.0 if doubled else 1.0)] = (figures, f"build/wires2x/{name}, {run_words(name)}")
    return found


RUNS = ["x1", "x2", "loop_tt", "loop_ss", "loop_ff", f"jitter_{JITTER_CORNER}", "ring_margin", "ring_margin_x2",
        "inj_margin"]


def run_rows():
    """Each run of this make with its record and the CPU minutes of its bench runs that finished."""
    rows = []
    for name in RUNS:
        fields = read_record(name)
        if not fields:
            continue
        seconds, unfinished = 0.0, []
        for log_path in sorted((BUILD / name / "spec").glob("*/*/command.log")):
            try:
                seconds += bench_seconds(log_path)
            except ReportError:
                unfinished.append(f"{log_path.parent.parent.name} {log_path.parent.name}")
        rows.append([f"build/wires2x/{name}", fields.get("commit", "?"), fields.get("clean", "?"),
                     f"{seconds / 60:.1f}", ", ".join(unfinished) or "none"])
    return rows


def build_table(arguments):
    benches, rows = margins.load_config(CONFIG, ROOT)
    ref_files = [Path(arguments.ref)] if Path(arguments.ref).is_file() else \
        [BUILD / "x1" / "spec" / "values.csv"]
    reference, problems = gather(ref_files)
    ref_run = arguments.ref_run if Path(arguments.ref).is_file() else f"the wirescale-1 run build/wires2x/x1 ({run_words('x1')})"
    doubled, more = doubled_figures(rows, benches)
    problems += more
    table, fatal = [], []
    for row in rows:
        entries1 = [entry for entry in reference.get(row["name"], []) if entry[0] in row_corners(row)]
        if row.get("at"):
            entries1 = []
        entries2, missing = doubled[row["name"]]
        first = margins.worst(row, entries1) if entries1 else None
        second = margins.worst(row, entries2) if entries2 else None
        notes = []
        if row.get("at"):
            notes.append("the row is set at " + ", ".join(f"{k}={v}" for k, v in row["at"].items()))
        if isinstance(missing, str):
            notes.append(missing)
        else:
            for corner, reason, is_fatal in missing:
                notes.append(f"not measured at {corner}: {reason}")
                if is_fatal:
                    fatal.append(f"{row['name']} at {corner}: {reason}")
        if row["name"] == "params_file":
            notes.append("compares the fit at doubled wires with the committed file fitted at wirescale 1")
        if not entries1 and not row.get("at"):
            notes.append("no figure at wirescale 1 in the reference run")
        table.append({"row": row, "first": first, "second": second, "notes": notes,
                      "unit": row.get("unit", "")})
    return table, fatal, problems, ref_run


def status(item):
    if item["second"] is None:
        return "not measured"
    return "met" if item["second"][1] >= 0 else "missed"


def source(row):
    about = row.get("about", "")
    if "(model)" in about:
        return "model"
    if "estimate" in about:
        return "estimate"
    if "flow" in row["figure"] or "logic" in row["figure"]:
        return "logic"
    return "transistors"


def text_rows(table):
    head = ["row", "figure", "from", "limit", "unit", "wirescale 1", "margin", "wirescale 2", "margin", "move",
            "status"]
    lines = []
    for item in table:
        row = item["row"]
        first, second = item["first"], item["second"]
        cells = [row["name"] + (" (stretch)" if row.get("stretch") else ""), row["figure"], source(row),
                 margins.limit_text(row), item["unit"]]
        for part in (first, second):
            cells += ([f"{part[0][2]:.4g} {part[0][0]}", f"{part[1]:+.4g}"] if part else ["", ""])
        cells.append(f"{second[1] - first[1]:+.4g}" if first and second else "")
        cells.append(status(item))
        lines.append(cells)
    return head, lines


def ring_bench_check(found, ref_files):
    """Ring B at band 31 and the most fine current in the ring bench's table beside the ring margin
    bench's figure with cnet = 0, at each wirescale, as (wirescale, margin bench, ring bench, table)."""
    tables = {1.0: ref_files[0].parent / "ring" / "ss" / "ring_table.txt",
              2.0: BUILD / "x2" / "spec" / "ring" / "ss_wirescale_2.0" / "ring_table.txt"}
    checks = []

    def named(path):
        return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else "the ring table of the wirescale-1 run"
    for scale, path in tables.items():
        figures = found.get(("ring_margin", scale), ({}, ""))[0]
        if "fmax_b_ghz" not in figures:
            continue
        try:
            bench = float(bands.read_table(path)["B"]["f_ghz"][-1, -1])
        except (OSError, KeyError, ValueError) as error:
            checks.append((scale, figures["fmax_b_ghz"][0], None, f"{named(path)}: {error}"))
            continue
        checks.append((scale, figures["fmax_b_ghz"][0], bench, named(path)))
    return checks


def margin_lines(found):
    rows = []
    for bench in ("ring_margin", "inj_margin"):
        if (bench, 2.0) not in found:
            rows.append([bench, "2", "", "not run with the wires doubled", ""])
    for (bench, scale), (figures, words) in sorted(found.items(), key=lambda item: (item[0][0] != "ring_margin",
                                                                                    item[0][1])):
        key = "cnet_margin_ff" if bench == "ring_margin" else "cinj_margin_ff"
        if key in figures:
            value, note = figures[key]
            rows.append([bench, f"{scale:g}", f"{value:.4g}", note.strip("()"), words])
        else:
            rows.append([bench, f"{scale:g}", "", "the bench printed no margin", words])
    return sorted(rows, key=lambda cells: (cells[0] != "ring_margin", cells[1]))


def write_doc(table, problems, ref_run, found, fatal, checks):
    head, lines = text_rows(table)
    out = [".. Generated by make wires2x (benches/wires2x.py). Do not edit by hand; run make wires2x again.",
           "",
           "Doubled wire loads",
           "==================",
           "",
           "This page is generated by make wires2x (benches/wires2x.py) and must not be edited by hand.",
           "",
           "No analog block of talring is drawn on ASAP7, so the layout step of the IP is the corner "
           "parameter wirescale, which scales every wire capacitor of the analog netlists. An extracted "
           "ring runs at 0.45 to 0.8 of its bare schematic, so each row below is read with every wire "
           "load doubled beside the same row at the specified loads.",
           "",
           "Runs",
           "----",
           "",
           f"Wirescale 1 is the {ref_run}. Wirescale 2 is the signoff sim of the ring, injection, track, "
           f"buffer and model benches at tt, ss and ff with wirescale=2.0 in build/wires2x/x2 "
           f"({run_words('x2')}), and the loop bench at each corner with the model bench's fit at doubled wires "
           f"(TALRING_PARAMS) in build/wires2x/loop_tt ({run_words('loop_tt')}), loop_ss ({run_words('loop_ss')}) "
           f"and loop_ff ({run_words('loop_ff')}), and the jitter bench at ss on the same fit in "
           f"build/wires2x/jitter_ss ({run_words('jitter_ss')}). The logic bench is not rerun. Every figure comes from the "
           "schematic netlists, on transistors or on the real-number model as each row's own text says.",
           "",
           ".. list-table::",
           "   :header-rows: 1",
           "",
           "   * - run", "     - commit", "     - clean tree", "     - CPU minutes", "     - bench runs that stopped short"]
    for cells in run_rows():
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    out += ["",
           "Rows",
           "----",
           "",
           "The margin is the distance of the worst corner's figure inside its limit, in the row's unit, "
           "negative outside it, and the nearer side for a row with both limits. The move is the margin at "
           "wirescale 2 less the margin at wirescale 1.",
           "",
           ".. list-table::",
           "   :header-rows: 1",
           ""]
    head = head + ["note"]
    for index, cells in enumerate([head] + [cells + ["; ".join(item["notes"])]
                                           for cells, item in zip(lines, table)]):
        out.append("   * - " + (cells[0] or " "))
        out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    binding = [item for item in table if not item["row"].get("stretch") and item["second"] is not None
               and item["second"][1] < 0]
    out += ["", "Binding rows that miss with doubled wires", "-----------------------------------------", ""]
    if binding:
        for item in binding:
            before, after, unit = item["first"], item["second"], item["unit"]
            text = (f"* {item['row']['name']} misses by {-after[1]:.4g} {unit} at {after[0][0]} with "
                    f"{after[0][2]:.4g} {unit}")
            if before and before[1] >= 0:
                text += f", and met it by {before[1]:.4g} {unit} at wirescale 1"
            elif before:
                text += f", and missed it by {-before[1]:.4g} {unit} at wirescale 1 too"
            else:
                text += ", with no figure at wirescale 1"
            notes = [note for note in item["notes"] if not note.startswith("not measured")]
            text = " ".join((text + ".").split()).replace(" ,", ",").replace(" .", ".")
            out.append(text + (" The row " + "; ".join(notes) + "." if notes else ""))
    else:
        out.append("No binding row with a figure misses with the wires doubled.")
    out += ["", "Capacitance margins", "-------------------", ""]
    rows = margin_lines(found)
    if rows:
        out += ["The ring margin is the extra capacitance on each of ring B's six ring nets at which band 31 "
                f"at the most fine current falls to {RING_TARGET_GHZ:.1f} GHz at ss. The inj margin is the "
                "largest extra capacitance on ring B's inj net at which ring B still holds "
                f"+{INJ_ERROR * 100:.1f} % and -{INJ_ERROR * 100:.1f} % on clkout at ss and N = {INJ_RATIO}, "
                "with the nominal buffer on both sides and the worst-duty buffer seed on the slow side. Both "
                "come from the benches of benches/wires2x.toml at ss, on transistors, in the runs named beside them.",
                "",
                ".. list-table::",
                "   :header-rows: 1",
                "",
                "   * - bench", "     - wirescale", "     - margin fF", "     - how", "     - run"]
        for cells in rows:
            out.append(f"   * - {cells[0]}")
            out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
        inj_log = corner_folder(BUILD / "inj_margin" / "spec", "inj_margin", "ss", False) / "command.log"
        if ("inj_margin", 1.0) in found and inj_log.is_file():
            lines = inj_log.read_text(errors="replace").splitlines()
            kept = [line for line in lines if line.startswith("transfer cinj") or line.startswith("buffer seed")]
            start = next((index for index, line in enumerate(lines) if line.split()[:2] == ["cinj", "fF"]), None)
            if start is not None:
                kept += lines[start:start + 1] + [line for line in lines[start + 1:]
                                                  if len(line.split()) == 9 and line.split()[1] in
                                                  ("fast", "slow", "worst")]
            out += ["", "The inj margin bench's single pulses and locked runs at ss, wirescale 1, as it printed "
                        "them (worst is the slow side on the worst-duty buffer seed):", "", "::", ""]
            out += [f"   {line}" for line in kept]
        for scale, margin_bench, ring_bench_figure, where in checks:
            if ring_bench_figure is None:
                out += ["", f"At wirescale {scale:g} the ring bench's table could not be read ({where})."]
                continue
            same = "the same figure" if round(margin_bench, 4) == round(ring_bench_figure, 4) else "a different figure"
            out += ["", f"At wirescale {scale:g} the ring margin bench with cnet = 0 gives {margin_bench:.4f} GHz and "
                        f"the ring bench gives {ring_bench_figure:.4f} GHz for ring B in band 31 at the most fine "
                        f"current at ss ({where}), {same}."]
    else:
        out += ["The margin benches have not run."]
    if problems or fatal:
        out += ["", "Faults", "------", ""]
        out += [f"* {text}" for text in problems + fatal]
    DOC.write_text("\n".join(out) + "\n")


def table_step(arguments):
    table, fatal, problems, ref_run = build_table(arguments)
    head, lines = text_rows(table)
    widths = [max(len(str(cells[i])) for cells in [head] + lines) for i in range(len(head))]
    print("  ".join(f"{cell:<{width}}" for cell, width in zip(head, widths)))
    for cells, item in zip(lines, table):
        print("  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)))
        for note in item["notes"]:
            print(f"    {note}")
    found = margin_figures()
    for cells in margin_lines(found):
        print(f"{cells[0]} at wirescale {cells[1]}: " + (f"{cells[2]} fF" if cells[2] else "no figure") + f" ({cells[3]}" +
              (f"; {cells[4]})" if cells[4] else ")"))
    ref_files = [Path(arguments.ref)] if Path(arguments.ref).is_file() else [BUILD / "x1" / "spec" / "values.csv"]
    checks = ring_bench_check(found, ref_files)
    for scale, margin_bench, ring_bench_figure, where in checks:
        print(f"ring B band 31 most fine at ss, wirescale {scale:g}: margin bench {margin_bench:.4f} GHz with cnet = 0, "
              f"ring bench {'unread' if ring_bench_figure is None else f'{ring_bench_figure:.4f} GHz'} ({where})")
    write_doc(table, problems, ref_run, found, fatal, checks)
    print(f"wrote {DOC.relative_to(ROOT)}")
    for text in problems + fatal:
        print(f"fault: {text}", file=sys.stderr)
    return 1 if problems or fatal else 0


# the ring margin bench

def ring_deck(cnet, header, netlist, vdd):
    """The ring bench's sweep of ring B at the most fine current, with cnet on each ring net."""
    rows = ring_bench.schedule(ring_bench.FINE_ENDS[1])
    stop = float(f"{rows[-1][4] + ring_bench.TAIL:.6g}")
    text = ring_bench.deck("B", rows, ring_bench.fine_levels(rows), header, netlist, vdd, stop)
    line = "outp outn vring vddr 0 ring\n"
    if text.count(line) != 1:
        raise Wires2xError("the ring bench's deck holds no single ring B instance line")
    text = text.replace(line, f"outp outn vring vddr 0 ring cnet={cnet:.6g}\n")
    top = [row for row in rows if row[1] == bands.BANDS - 1]
    return text, stop, top


def ring_frequency(cnet, header, netlist, vdd, folder):
    text, stop, top = ring_deck(cnet, header, netlist, vdd)
    name = f"ring_b_cnet{cnet * 1e15:.2f}f".replace(".", "p")
    plots = ring_bench.run(text, folder / name, name, stop)
    return float(ring_bench.measure(plots, top, f"ring B, cnet {cnet * 1e15:.2f} fF")["f_ghz"][-1, 0])


def crossing(points, target):
    """Where a falling frequency reaches target, from 1/f linear in the load between the two points
    that bracket it; None when no pair does."""
    points = sorted(points)
    for (c0, f0), (c1, f1) in zip(points, points[1:]):
        if f0 >= target >= f1 and f0 != f1:
            return c0 + (1 / target - 1 / f0) / (1 / f1 - 1 / f0) * (c1 - c0), c1 - c0
    return None


def ring_margin_bench():
    header, netlist = signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = corner_value("VDD")
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        first = list(zip(RING_FIRST, pool.map(lambda c: ring_frequency(c, header, netlist, vdd, folder),
                                              RING_FIRST)))
        found = crossing(first, RING_TARGET_GHZ)
        if found is None:
            raise Wires2xError("ring B at band 31 does not cross "
                               f"{RING_TARGET_GHZ} GHz between {RING_FIRST[0] * 1e15:g} and "
                               f"{RING_FIRST[-1] * 1e15:g} fF: " + ", ".join(f"{c * 1e15:g} fF {f:.4f} GHz"
                                                                            for c, f in first))
        estimate = found[0]
        fine = [max(0.0, estimate + step) for step in RING_FINE]
        second = list(zip(fine, pool.map(lambda c: ring_frequency(c, header, netlist, vdd, folder), fine)))
    points = first + second
    for cnet, f in sorted(points):
        print(f"cnet {cnet * 1e15:7.3f} fF  ring B band 31 most fine {f:.4f} GHz")
    final = crossing(second, RING_TARGET_GHZ) or crossing(points, RING_TARGET_GHZ)
    if final is None:
        raise Wires2xError("the fine runs give no crossing")
    print(f"fmax_b_ghz = {first[0][1]:.5g} (ring B band 31 at the most fine current with cnet = 0)")
    print(f"cnet_margin_ff = {final[0] * 1e15:.4g} (extra capacitance on each ring net at which ring B falls to "
          f"{RING_TARGET_GHZ:g} GHz, 1/f interpolated between runs {final[1] * 1e15:.2f} fF apart)")
    print(f"cpu_s = {cpu_seconds():.4g}")


# the inj margin bench

def inj_subckts(cinj, worst):
    """The single-ring pair with cinj on inj, and the same with the worst-duty buffer seed."""
    if cinj == 0:
        return "single", [], "single_worst", worst["lines"]
    load = f"{cinj:.6g}"
    nominal = injection_bench.pair_subckt("single_cinj", False, True, inj_load=load) + [""]
    seeded = worst["cell"] + [""] + injection_bench.pair_subckt("single_worst_cinj", False, True, "buffer_worst",
                                                                inj_load=load) + [""]
    return "single_cinj", nominal, "single_worst_cinj", seeded


def folder_name(cinj):
    return f"cinj_{cinj * 1e15:.2f}f".replace(".", "p")


def transfer_at(bench_args, band, cinj):
    header, netlist, folder, vdd = bench_args
    bench = injection_bench.Bench(header, netlist, folder / folder_name(cinj), vdd)
    subckt, extra = "single", []
    if cinj:
        subckt, extra = "single_cinj", injection_bench.pair_subckt("single_cinj", False, True,
                                                                    inj_load=f"{cinj:.6g}") + [""]
    try:
        result = bench.transfer(INJ_RATIO, band, subckt, extra)
    except (ValueError, injection_bench.BenchError) as error:
        return bench, None, str(error)
    return bench, result, None


def locked_runs(cinj, worst):
    """The three locked runs of one load: 2.0 % fast and slow on the nominal buffer, slow on the worst seed."""
    nominal, nominal_lines, worst_name, worst_lines = inj_subckts(cinj, worst)
    return [("fast", INJ_ERROR, nominal, nominal_lines), ("slow", -INJ_ERROR, nominal, nominal_lines),
            ("worst", -INJ_ERROR, worst_name, worst_lines)]


def edge_pct(result):
    return min(result["fast"], result["slow"]) / INJ_RATIO * 100


def level_load(edges, level):
    """The load at which the transfer's edge first falls through level, linear between the loads run,
    or beyond the last along its last fall."""
    for (c0, e0), (c1, e1) in zip(edges, edges[1:]):
        if e0 >= level > e1:
            return c0 + (e0 - level) / (e0 - e1) * (c1 - c0)
    (c0, e0), (c1, e1) = edges[-2:]
    if e1 < e0 and e1 >= level:
        return c1 + (e1 - level) / (e0 - e1) * (c1 - c0)
    return None


def probe_loads(edges):
    """Loads for the locked runs: none, and INJ_PROBES spread from where the transfer's edge is 2.0 % over
    INJ_HOLD_SHARE to as far again beyond where it is 2.0 %."""
    hold_side = level_load(edges, INJ_ERROR * 100 / INJ_HOLD_SHARE)
    edge_side = level_load(edges, INJ_ERROR * 100)
    if hold_side is None or edge_side is None:
        return [0.0] + [c for c, _ in edges[1:]]
    last = edge_side + max(edge_side - hold_side, INJ_LEAST_STEP)
    spread = np.linspace(hold_side, last, INJ_PROBES)
    return [0.0] + [round(c * 1e17) / 1e17 for c in spread]


def inj_margin_bench():
    header, netlist = signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = corner_value("VDD")
    bench_args = (header, netlist, folder, vdd)
    base = injection_bench.Bench(header, netlist, folder / "bands", vdd)
    band = base.bands()[INJ_RATIO]
    free = base.free_run(band)
    transfers, outcomes = {}, {}
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        worst_job = pool.submit(base.buffer_seeds, free)
        transfers.update(zip(INJ_FIRST, pool.map(lambda c: transfer_at(bench_args, band, c), INJ_FIRST)))
        if transfers[0.0][1] is None:
            raise Wires2xError(f"the transfer without extra load fails: {transfers[0.0][2]}")
        edges = [(c, edge_pct(r) if r else 0.0) for c, (_, r, _) in sorted(transfers.items())]
        worst = worst_job.result()
        worst["cell"] = injection_bench.seeded_cell(injection_bench.cell_lines(netlist, "buffer"), "buffer_worst",
                                                    worst["seed"])

        def probe(loads):
            """Each load's transfer where it has none, then its three locked runs, all in the pool."""
            missing = {c: pool.submit(transfer_at, bench_args, band, c) for c in loads if c not in transfers}
            jobs = {}
            for c in loads:
                if c in missing:
                    transfers[c] = missing[c].result()
                bench, result, why = transfers[c]
                if result is None:
                    print(f"cinj {c * 1e15:.2f} fF: the transfer fails ({why}), so ring B does not hold")
                    outcomes[c] = None
                    continue
                jobs[c] = [(side, pool.submit(bench.locked, result, error, f"locked_{side}", subckt, extra,
                                              INJ_LOCK_STEP))
                           for side, error, subckt, extra in locked_runs(c, worst)]
            outcomes.update({c: {side: job.result() for side, job in runs} for c, runs in jobs.items()})

        def held(c):
            return bool(outcomes.get(c)) and all(run["held"] for run in outcomes[c].values())

        def held_throughout():
            """The largest load run below which every load run held, and the next load, which did not."""
            best = None
            for c in sorted(outcomes):
                if not held(c):
                    return best, c
                best = c
            return best, None

        # the spread, then a fixed count of halvings between the largest load held and the next that is not
        probe(probe_loads(edges))
        # a spread that held throughout goes on upward by its own spacing instead
        loads = sorted(outcomes)
        spacing = max(loads[-1] - loads[-2], INJ_LEAST_STEP) if len(loads) > 1 else INJ_LEAST_STEP
        for _ in range(INJ_HALVINGS):
            best, above = held_throughout()
            if best is None:
                break
            probe([round((0.5 * (best + above) if above is not None else best + spacing) * 1e17) / 1e17])

    for c, (_, r, why) in sorted(transfers.items()):
        text = (f"fast {r['fast'] / INJ_RATIO * 100:.3f} %, slow {r['slow'] / INJ_RATIO * 100:.3f} %, lock phase "
                f"{r['lock']:.3f}, pulse {r['width']:.3f} of the period") if r else f"failed: {why}"
        print(f"transfer cinj {c * 1e15:6.2f} fF: {text}")
    print(f"buffer seed {worst['seed']} has the shortest high time on ring B's free-running outputs")
    print(f"{'cinj fF':>8} {'run':>6} {'error %':>8} {'count':>6} {'expected':>8} {'walk ps':>8} {'high ps':>8} "
          f"{'low ps':>7} {'held':>5}")
    for c in sorted(outcomes):
        for side, run in (outcomes[c] or {}).items():
            error = INJ_ERROR if side == "fast" else -INJ_ERROR
            print(f"{c * 1e15:8.2f} {side:>6} {error * 100:8.2f} {run['count']:6d} {8 * INJ_RATIO:8d} "
                  f"{run['walk'] * 1e12:8.3f} {run['high'] * 1e12:8.1f} {run['low'] * 1e12:7.1f} "
                  f"{'yes' if run['held'] else 'no':>5}")
    best, above = held_throughout()
    if best is None:
        raise Wires2xError(f"ring B does not hold +-{INJ_ERROR * 100:.1f} % without extra load")
    bound = (f"{above * 1e15:.2f} fF does not hold" if above is not None else
             "every load run held, so this is a lower bound")
    later = [c for c in outcomes if above is not None and c > above and held(c)]
    if later:
        bound += ", though " + ", ".join(f"{c * 1e15:.2f}" for c in sorted(later)) + " fF held"
    print(f"transfer_edge_pct = {edges[0][1]:.4g} (no extra load, smaller side from the single pulses)")
    print(f"cinj_margin_ff = {best * 1e15:.4g} (largest load up to which every load run held on clkout, "
          f"locked runs at a {INJ_LOCK_STEP * 1e12:g} ps step; {bound})")
    print(f"cpu_s = {cpu_seconds():.4g}")


def main():
    parser = argparse.ArgumentParser(prog="wires2x.py")
    steps = parser.add_subparsers(dest="step", required=True)
    run = steps.add_parser("run")
    run.add_argument("parts", nargs="*", help="x1, x2, loops and jitter, all four when none is named")
    run.add_argument("-j", "--jobs", type=int, default=2)
    run.add_argument("--loop-jobs", type=int, default=3)
    run.add_argument("--loop-workers", type=int, default=1)
    run.add_argument("--loop-corners", default=",".join(CORNERS))
    run.add_argument("--ref", default=os.environ.get("REF") or DEFAULT_REF)
    table = steps.add_parser("table")
    table.add_argument("--ref", default=os.environ.get("REF") or DEFAULT_REF)
    table.add_argument("--ref-run", default=os.environ.get("REF_RUN") or "sign-off run in build/signoff/talring")
    margin = steps.add_parser("margins")
    margin.add_argument("parts", nargs="*", help="ring and inj, both when none is named")
    steps.add_parser("ring-margin")
    steps.add_parser("inj-margin")
    arguments = parser.parse_args()
    if arguments.step == "run":
        if set(arguments.parts) - {"x1", "x2", "loops", "jitter"}:
            parser.error(f"unknown parts {arguments.parts}; name x1, x2, loops or jitter")
        return run_step(arguments)
    if arguments.step == "table":
        return table_step(arguments)
    if arguments.step == "margins":
        if set(arguments.parts) - {"ring", "inj"}:
            parser.error(f"unknown parts {arguments.parts}; name ring or inj")
        return margins_step(arguments)
    if arguments.step == "ring-margin":
        ring_margin_bench()
    else:
        inj_margin_bench()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, Wires2xError, margins.MarginError, injection_bench.BenchError,
            ring_bench.BenchError, ValueError) as error:
        print(f"wires2x: {error}", file=sys.stderr)
        sys.exit(1)
