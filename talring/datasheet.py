import argparse
import fnmatch
import hashlib
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from talring import jitter, margins

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class DatasheetError(RuntimeError):
    pass


# the run's table

@dataclass
class Row:
    name: str
    about: str
    bench: str
    unit: str
    limit: dict
    stretch: bool
    status: str
    entries: list = field(default_factory=list)
    pending: str = None

    @property
    def flow(self):
        return self.bench == "flow"


def read_table(path):
    """The rows of signoff's table.md, read by talring.margins."""
    try:
        rows = margins.read_table(path)
    except margins.MarginError as error:
        raise DatasheetError(str(error)) from None
    if not rows:
        raise DatasheetError(f"{path}: not a table of rows")
    return rows


def parse_limit(text):
    """signoff's limit words, 'at least 3, at most 8', as {'min': 3.0, 'max': 8.0}."""
    limit = {}
    for part in text.split(","):
        match = re.fullmatch(r"\s*at (least|most)\s+(\S+)\s*", part)
        if not match:
            raise DatasheetError(f"the limit {text!r} is not signoff's 'at least X, at most Y'")
        try:
            limit["min" if match.group(1) == "least" else "max"] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"the limit {text!r} holds no number") from None
    return limit


def table_status(text, name):
    for state in ("met", "missed", "not measured"):
        if text == state or text.startswith(state + " "):
            return state
    raise DatasheetError(f"row {name}: the status {text!r} is none of met, missed and not measured")


def read_run(run, config, root):
    """Every spec row of the configuration with the run's figures, limit and status, in the table's order.

    table.md gives each row once, in the configuration's order, without its name,
    so the configuration names them. A table or a figures file that does not
    line up with the configuration fails, because it was made from another one.
    """
    spec = Path(run) / "spec"
    try:
        _, rows = margins.load_config(config, root)
        values = margins.read_values(spec / "values.csv")
    except margins.MarginError as error:
        raise DatasheetError(str(error)) from None
    table = read_table(spec / "table.md")
    if len(table) != len(rows):
        raise DatasheetError(f"{spec / 'table.md'} has {len(table)} rows, the configuration {len(rows)}")
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise DatasheetError(f"{spec / 'values.csv'} holds rows that the configuration lacks: {', '.join(unknown)}")

    result = []
    for row, cells in zip(rows, table):
        name = row["name"]
        if "about" in row and cells["Row"] != row["about"]:
            raise DatasheetError(f"table.md row {cells['Row']!r} stands where the configuration has {name}")
        limit = parse_limit(cells["Limit"])
        if limit != {key: float(row[key]) for key in ("min", "max") if key in row}:
            raise DatasheetError(f"row {name}: the run's limit {cells['Limit']!r} is not the configuration's")
        status = table_status(cells["Status"], name)
        stretch = bool(row.get("stretch", False))
        if status != "not measured" and cells["Status"].endswith("(stretch)") != stretch:
            raise DatasheetError(f"row {name}: the run and the configuration differ on whether it is a stretch row")
        entries = values.get(name, [])
        strange = sorted({entry[1] for entry in entries if entry[0] not in CORNERS})
        if strange:
            raise DatasheetError(f"row {name} has figures at {', '.join(strange)}, outside the corners "
                                 f"{', '.join(CORNERS)}")
        if (status == "not measured") != (not entries):
            raise DatasheetError(f"row {name} is {status} in table.md with {len(entries)} figures in values.csv")
        result.append(Row(name=name, about=cells["Row"], bench=row["figure"].split(".")[0], unit=cells["Unit"],
                          limit=limit, stretch=stretch, status=status, entries=entries))
    return result


def read_report(run):
    """signoff's verdict and the benches it did not run, from report.json where the run holds one."""
    path = Path(run) / "report.json"
    if not path.exists():
        return None, []
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} is not signoff's report")
    verdict, not_run = report.get("verdict"), report.get("not_run", [])
    if verdict is not None and not isinstance(verdict, str) or not isinstance(not_run, list):
        raise DatasheetError(f"{path}: the verdict or the list of benches not run is garbled")
    return verdict, [str(item) for item in not_run]


def run_inputs(run, root):
    """The analog files whose hashes report.json records that differ from the tree, or None without a record."""
    path = Path(run) / "report.json"
    if not path.exists():
        return None
    inputs = json.loads(path.read_text()).get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        return None
    changed = []
    for name, digest in sorted(inputs.items()):
        local = Path(root) / name
        if not local.is_file() or hashlib.sha256(local.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# open items

def read_pending(path):
    """signoff/pending as (key, reason) pairs in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing pending list {path}")
    items = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split(None, 1)
        if len(words) < 2:
            raise DatasheetError(f"{path}:{number}: the key {words[0]!r} has no reason")
        items.append((words[0], words[1].strip()))
    return items


def pieces(reason):
    """The reason cut at each comma, semicolon and colon outside parentheses, as (text, the mark after it)."""
    found, depth, begin = [], 0, 0
    for index, character in enumerate(reason):
        if character in "([":
            depth += 1
        elif character in ")]":
            depth = max(depth - 1, 0)
        elif character in ",;:" and depth == 0:
            found.append((reason[begin:index], character))
            begin = index + 1
    found.append((reason[begin:], ""))
    return found


def outside(text):
    """A piece's words outside parentheses."""
    while True:
        shorter = re.sub(r"\([^()]*\)|\[[^\[\]]*\]", " ", text)
        if shorter == text:
            return " ".join(text.split())
        text = shorter


def in_list(parts, index):
    """Whether the comma after parts[index] runs a list of short items that ends in 'and' or 'or'."""
    for text, mark in parts[index + 1:]:
        words = outside(text).split()
        if words[:1] in (["and"], ["or"]):
            return False
        if "and" in words[1:4] or "or" in words[1:4]:
            return True
        if mark != "," or len(words) > 3:
            return False
    return False


def first_clause(reason):
    """A reason up to the end of its first clause.

    A clause ends at a semicolon or a colon, or at a comma outside parentheses
    that neither runs a list (tt, ss and ff) nor opens a contrast with but,
    which would leave the good half of a reason alone.
    """
    parts = pieces(reason.strip())
    clause = parts[0][0]
    for index, (_, mark) in enumerate(parts[:-1]):
        following = outside(parts[index + 1][0])
        if mark != "," or not (following.startswith("but ") or in_list(parts, index)):
            break
        clause += mark + parts[index + 1][0]
    return clause.strip()


def covering(pending, design, row):
    """The reason of the first pending key NAME:spec:ROW (or NAME:spec) that covers a row, or None."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec":
            continue
        if fnmatch.fnmatchcase(design, parts[0]) and (len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2])):
            return reason
    return None


# registers

@dataclass
class Field:
    address: int
    register: str
    name: str
    high: int
    low: int
    reset: int
    access: str

    @property
    def bits(self):
        return f"[{self.high}]" if self.high == self.low else f"[{self.high}:{self.low}]"


# what the controller drives on the register block's read-only inputs from reset, with the values
# of doc/controller.rst (band 16, pump trim 3, trim_b 0, status 0)
AFTER_RESET = {"status": 0, "coarse": 16, "trim": 3, "trim_b": 0}

FIELD_USE = {
    "ratio": "Divide ratio N of both dividers, specified from 14 to 24. A write restarts calibration "
             "from COARSE and clears CALFAIL and REFLOST.",
    "band_force": "When set, COARSE keeps the band in band_forced and FINE does not retry. A write to BAND "
                  "restarts calibration.",
    "band_forced": "Band held while band_force is set.",
    "inj_enable": "Injection enable. Clearing it stops the pulses and holds trim_b. Writing 1, whether "
                  "or not it was set, repeats TRIM from the last code that held INJ.",
    "target_force": "When set, TRIM ends at target_forced codes from the code where the last gap's reading "
                    "flips, instead of the default 0.",
    "target_forced": "Target offset while target_force is set, in trim_b codes, two's complement, positive "
                     "is faster.",
    "trim_force": "When set, the pump trim is trim_forced instead of the code chosen in GAIN.",
    "trim_forced": "Pump trim while trim_force is set, Icp = 5 uA x (4 + code).",
    "trim_b_force": "When set, trim_b is trim_b_forced, TRIM does not search and INJ needs only ring B's "
                    "count. Every write to TRIM_B repeats TRIM.",
    "trim_b_forced": "Ring B trim while trim_b_force is set, two's complement, positive is faster.",
    "status": "{reflost, calfail, inj, lockf, lockc}, as on the status pins.",
    "trim": "Pump trim in use.",
    "coarse": "Band in use by both rings.",
    "trim_b": "Ring B trim in use.",
}


def verilog_number(text, width=None):
    text = text.strip().replace("_", "")
    if text == "'0":
        return 0
    if text == "'1" and width:
        return (1 << width) - 1
    match = re.fullmatch(r"(\d+)?'([bdh])([0-9a-fA-F]+)", text)
    if match:
        return int(match.group(3), {"b": 2, "d": 10, "h": 16}[match.group(2)])
    if text.isdigit():
        return int(text)
    raise DatasheetError(f"{text!r} is not a constant that the register table reads")


def constant_width(text):
    match = re.fullmatch(r"(\d+)'[bdh][0-9a-fA-F_]+", text.strip())
    return int(match.group(1)) if match else None


def port_widths(source):
    """Direction and width of every port of a module's ANSI header."""
    ports = {}
    for direction, high, low, name in re.findall(
            r"\b(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", source):
        ports[name] = (direction, int(high) - int(low) + 1 if high else 1)
    return ports


def case_items(body):
    """(label, statement text) of each item of a case body; begin ... end blocks kept whole."""
    items = []
    for match in re.finditer(r"(\w+)\s*:\s*(begin\b.*?\bend\b|[^;]*;)", body, re.S):
        items.append((match.group(1), match.group(2)))
    return items


def read_registers(path):
    """The register fields of the register block, from its address localparams, write case, read mux and reset.

    A read mux item must cover exactly the data width, and a field written at
    other bits than it reads fails, so an RTL that this reading does not fit
    stops the datasheet instead of giving a wrong table.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing register block {path}")
    source = re.sub(r"//[^\n]*", "", path.read_text())
    ports = port_widths(source)
    if "reg_rdata" not in ports or "reg_wdata" not in ports:
        raise DatasheetError(f"{path}: no reg_rdata and reg_wdata ports")
    width = ports["reg_rdata"][1]
    addresses = {}
    for name, value in re.findall(r"localparam\s+logic\s*(?:\[\d+:0\])?\s*ADDR_(\w+)\s*=\s*([^;]+);", source):
        addresses[name] = verilog_number(value)
    if not addresses or len(set(addresses.values())) != len(addresses):
        raise DatasheetError(f"{path}: no register addresses, or two at one address")

    reset_block = re.search(r"if\s*\(\s*!rst_n\s*\)\s*begin(.*?)\bend\s+else\b", source, re.S)
    cases = re.findall(r"case\s*\(\s*reg_addr\s*\)(.*?)\bendcase\b", source, re.S)
    if not reset_block or len(cases) != 2:
        raise DatasheetError(f"{path}: expected a reset branch, a write case and a read case on reg_addr")
    resets = {name: value for name, value in re.findall(r"(\w+)\s*<=\s*([^;]+);", reset_block.group(1))}

    writes = {}
    for label, statement in case_items(cases[0]):
        if label == "default":
            continue
        register = label.removeprefix("ADDR_")
        if register not in addresses:
            raise DatasheetError(f"{path}: the write case names {label}, which has no address")
        for name, high, low in re.findall(r"(\w+)\s*<=\s*reg_wdata\s*\[(\d+)(?::(\d+))?\]", statement):
            writes[(register, name)] = (int(high), int(low or high))

    fields = []
    read = set()
    for label, statement in case_items(cases[1]):
        if label == "default":
            continue
        register = label.removeprefix("ADDR_")
        match = re.fullmatch(r"reg_rdata\s*=\s*(.+?)\s*;", statement.strip(), re.S)
        if register not in addresses or not match:
            raise DatasheetError(f"{path}: the read item {label} is not 'reg_rdata = ...' at an address")
        expression = match.group(1).strip()
        parts = [part.strip() for part in expression[1:-1].split(",")] if expression.startswith("{") \
            else [expression]
        position = width
        for part in parts:
            size = constant_width(part)
            if size is not None:
                position -= size
                continue
            if part not in ports:
                raise DatasheetError(f"{path}: {label} reads {part!r}, which is not a port of the block")
            size = ports[part][1]
            position -= size
            high, low = position + size - 1, position
            written = writes.get((register, part))
            if written is not None and written != (high, low):
                raise DatasheetError(f"{path}: {part} is written at {written} but read at {(high, low)}")
            if written is not None:
                if part not in resets:
                    raise DatasheetError(f"{path}: {part} has no reset value")
                reset, access = verilog_number(resets[part], size), "RW"
            else:
                if part not in AFTER_RESET:
                    raise DatasheetError(f"{path}: the read-only field {part} has no value after reset here")
                reset, access = AFTER_RESET[part], "RO"
            fields.append(Field(addresses[register], register, part, high, low, reset, access))
            read.add((register, part))
        if position != 0:
            raise DatasheetError(f"{path}: {label} reads {width - position} bits, not {width}")
        read.add(register)
    missing = sorted(set(addresses) - read)
    unread = sorted(f"{register}.{name}" for register, name in writes if (register, name) not in read)
    if missing or unread:
        raise DatasheetError(f"{path}: not read back: {', '.join(missing + unread)}")
    lacking = [item.name for item in fields if item.name not in FIELD_USE]
    if lacking:
        raise DatasheetError(f"no description of the register fields {', '.join(lacking)}")
    return sorted(fields, key=lambda item: (item.address, -item.high))


# pins

# pins of the IP to the SoC, ref also clocking the controller
PINS = (
    ("vdd", "analog", "supply", 1, "0.665 to 0.735 V."),
    ("vss", "analog", "supply", 1, "Ground."),
    ("iref", "analog", "input", 1, "20 uA sunk from the SoC bias. The benches feed it through 1 Mohm and 50 fF."),
    ("ref", "analog", "input", 1, "250 MHz CMOS reference, also the controller's clk. The benches drive it "
                                  "through an inverter of the kit's 3-fin devices."),
    ("clkout", "analog", "output", 1, "The multiplied clock, N times ref. The benches load it with 5 fF."),
    ("clk", "controller", "input", 1, "The controller's clock, tied to ref."),
    ("rst_n", "controller", "input", 1, "Asynchronous reset, active low, released through a two-flop synchroniser."),
    ("reg_write", "controller", "input", 1, "Register write strobe, synchronous to ref."),
    ("reg_addr", "controller", "input", 3, "Register address, synchronous to ref."),
    ("reg_wdata", "controller", "input", 8, "Register write data, synchronous to ref."),
    ("reg_rdata", "controller", "output", 8, "Register read data, combinational from reg_addr."),
    ("status", "controller", "output", 5, "{reflost, calfail, inj, lockf, lockc}."),
)
# nets between the analog top and the controller, inside the IP
INTERNAL = ("div", "divb", "late", "coarse", "trim", "trim_b", "ratio", "preset", "inj_en", "skip")


def subcircuit_pins(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing analog top {path}")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise DatasheetError(f"{path}: no subcircuit {name}")
    return match.group(1).split()


def check_pins(netlist, controller):
    """Every pin of the table on the analog top or the controller, and every other port inside the IP."""
    analog = subcircuit_pins(netlist, "talring")
    controller = Path(controller)
    if not controller.is_file():
        raise DatasheetError(f"missing controller {controller}")
    header = re.search(r"module\s+talring_ctrl\s*\((.*?)\);", controller.read_text(), re.S)
    if not header:
        raise DatasheetError(f"{controller}: no module talring_ctrl")
    ports = port_widths(header.group(1))
    for name, side, direction, width, _ in PINS:
        if side == "analog":
            if name not in analog:
                raise DatasheetError(f"the analog top has no pin {name}")
        elif ports.get(name) != (direction, width):
            raise DatasheetError(f"the controller's port {name} is {ports.get(name)}, not {(direction, width)}")
    listed = {name for name, *_ in PINS}
    stray = [pin for pin in analog if pin not in listed and re.sub(r"\d+$", "", pin) not in INTERNAL]
    stray += [port for port in ports if port not in listed and port not in INTERNAL]
    if stray:
        raise DatasheetError(f"ports in neither the pin table nor the internal nets: {', '.join(stray)}")


# jitter

def read_jitter(path):
    """The recorded jitter figures and the run that the file's comment names."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing jitter record {path}")
    try:
        figures = jitter.read_figures(path)
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    origin = [line[1:].strip() for line in path.read_text().splitlines() if line.startswith("#")]
    commit = next((match.group(1) for line in origin for match in [re.search(r"at commit (\w+)", line)] if match),
                  None)
    if commit is None:
        raise DatasheetError(f"{path}: no comment names the commit of the run")
    needed = [key for _, key, _ in jitter.PLAN]
    needed += [key.replace("_ps", "_share_pct") for key in needed]
    needed += ["rms_ps", "held_trim_ps", "ringb_free_1mhz_dbc", "ringb_free_10mhz_dbc",
               "locked_1mhz_dbc", "locked_10mhz_dbc"]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    return figures, commit


# plots

@dataclass
class Plot:
    name: str
    source: str
    caption: str
    digest: str = None


TUNING = ("Frequency of ring A and ring B against the coarse code at fine currents of 0, 1.75 and 3.5 LSB at {corner}, "
          "from the ring bench on the schematic (transistors) in the clean-clone sign-off run at a00b55d, drawn by "
          "benches/plot_tuning.py from that run's ring_table.txt. The grey band is 3.5 to 6.0 GHz.")

PLOTS = (
    Plot("tuning_tt", "schematic", TUNING.format(corner="tt"),
         "53b21e1962edc3b60cf322105836035d647aa4e6b58663920c566b797aafb4dd"),
    Plot("tuning_ss", "schematic", TUNING.format(corner="ss"),
         "093a908b655f7028a7beff497baf896e1158561408b3c9bee8351eae51e617ac"),
    Plot("tuning_ff", "schematic", TUNING.format(corner="ff"),
         "495715d6eeebf6b931d14d8c34d4de5e20c8d468bce7fa85d68a3a5b1f3ed269"),
    Plot("lock_tt", "schematic",
         "vctrl and the detector error at each reference edge in the loop bench's settling run at tt, from a "
         "100 ps phase error, with the detector, pump, filter and preset on transistors and "
         "ring A and the divider as the laws fitted to their benches at tt, in the clean-clone sign-off run at "
         "76fa34b, drawn by benches/plot_lock.py from that run's loop_lock.npz. The dashed line is the lock "
         "voltage that the fit predicts.",
         "791bae603a33eaeb52cb64952d09f3ab420db2566480f6ed9da753817a216963"),
    Plot("jitter_phase_noise", "schematic",
         "L(f) at clkout by source at ss, with injection on and with ring B and the control path free of it, "
         "from the jitter bench at commit b0a5e0e, drawn by benches/plot_jitter.py. "
         "It is an estimate from impulse sensitivity and .noise device noise on the schematic, because ngspice "
         "devices are silent in transient.",
         "797bd921a121bd559bd3b312c45e246c3144701ac879efacb9632b96ccc50a26"),
    Plot("controller_routed", "routed controller",
         "The lock controller routed by the stock OpenROAD flow for asap7, M1 to M6 and the cell boundary, "
         "29.8 by 29.8 um, drawn by flow/plot_layout.py (make flow-plot) from the GDS of make flow at commit "
         "628275f.",
         "2044fb578ade3b2395b8708a71a4650bf03da047cf7f7ed404bae1f2082a997c"),
)


def image_commit(path, root):
    try:
        done = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], cwd=root,
                              capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return None
    if done.returncode != 0:
        return None
    return done.stdout.strip() or None


def check_plots(images, plots, absent=()):
    """Each plot's file; a missing, empty, non-PNG or redrawn plot fails.

    A plot whose caption was written for one drawing carries that file's hash,
    so a redrawn plot stops the datasheet until its caption is renewed.
    """
    images = Path(images)
    problems = []
    for plot in plots:
        path = images / f"{plot.name}.png"
        if plot.name in absent:
            if path.exists():
                problems.append(f"{path} exists but is named as absent")
            continue
        if not path.is_file():
            problems.append(f"missing plot {path}")
            continue
        data = path.read_bytes()
        if not data.startswith(PNG_SIGNATURE):
            problems.append(f"{path} is not a PNG file")
        elif plot.digest and hashlib.sha256(data).hexdigest() != plot.digest:
            problems.append(f"{path} was redrawn after its caption was written; renew its caption in PLOTS")
    if problems:
        raise DatasheetError("; ".join(problems))


# text

def escape(text):
    text = text.replace("\\", "\\\\")
    for character in "*`|":
        text = text.replace(character, "\\" + character)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def number(value):
    return f"{value:.6g}"


def signed(value):
    text = f"{value:+.4g}"
    return "0" if float(text) == 0 else text


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_words(row):
    words = []
    if "min" in row.limit:
        words.append(f"at least {number(row.limit['min'])}")
    if "max" in row.limit:
        words.append(f"at most {number(row.limit['max'])}")
    return with_unit(", ".join(words), row.unit)


def list_table(title, header, body, widths=None):
    lines = [f".. list-table:: {title}" if title else ".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + body:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + cell if cell else
                         ("   * -" if index == 0 else "     -"))
    return lines + [""]


def corner_cell(row, corner):
    found = [entry[2] for entry in row.entries if entry[0] == corner]
    return ", ".join(number(value) for value in found)


def status_cell(row):
    if row.pending is None:
        return row.status
    return f'{row.status}, listed open with the reason "{escape(first_clause(row.pending))}"'


def worst_margin(row):
    """The corner of a row's worst figure and that figure's margin, or None for a row not measured."""
    if not row.entries:
        return None
    chosen, least = margins.worst({"name": row.name, **row.limit}, row.entries)
    return chosen[0], least


def row_cells(row):
    worst = worst_margin(row)
    margin = f"{with_unit(signed(worst[1]), row.unit)} at {worst[0]}" if worst else ""
    return [f"``{row.name}``, {escape(row.about)}, {row.bench} bench", limit_words(row),
            *(corner_cell(row, corner) for corner in CORNERS), margin, status_cell(row)]


def results_table(title, rows):
    header = ["Row", "Limit", "tt", "ss", "ff", "Margin", "Status"]
    return list_table(title, header, [row_cells(row) for row in rows], [30, 10, 8, 8, 8, 10, 26])


def heading(text, mark):
    return [text, mark * len(text), ""]


def wrap(text):
    return [text, ""]


def describe_run(run, root, ref_run):
    """The run's name for the page, and a sentence on its commit."""
    run = Path(run).resolve()
    try:
        where = str(run.relative_to(Path(root).resolve()))
    except ValueError:
        parts = run.parts
        where = "/".join(parts[parts.index("build"):]) + " of another clone" if "build" in parts else str(run)
    if ref_run:
        return f"{ref_run} ({where})", None
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, timeout=30, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                               timeout=30, check=True).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        raise DatasheetError("git gives no commit for the working tree, and REF_RUN names none") from None
    tree = "with uncommitted changes" if dirty else "clean"
    return (f"sign-off run in {where}",
            f"signoff records no commit in the run folder, so the commit named here is that of the working tree "
            f"when this page was made, {commit} ({tree}), which need not be the run's.")


def intro_lines():
    lines = heading("talring datasheet", "=")
    lines += wrap("talring multiplies a 250 MHz reference by an integer N of 14 to 24 and gives a clock of 3.5 to "
                  "6.0 GHz on clkout, 5.0 GHz at N = 20, for the PHY of a wide stacked-memory interface. It is "
                  "built on the ASAP7 low-threshold FinFET devices at 0.7 V. A charge-pump PLL locks a replica "
                  "ring (ring A) to the reference. An identical output ring (ring B) takes the same coarse code "
                  "and a mirror of the same fine current, and a narrow pulse at each reference edge forces its "
                  "first two stages, which restarts ring B on the reference phase. The replica loop sets the "
                  "frequency and the injection sets the phase. A lock controller chooses the band, trims the "
                  "pump from the measured gain, closes the loop, enables injection and trims ring B so that its "
                  "free-running frequency stays on N times the reference.")
    lines += wrap("The IP is the analog top (``analog/talring.sp``) and the lock controller "
                  "(``logic/talring_ctrl.sv``). No analog block is drawn on this kit, so every analog figure "
                  "below comes from the schematic netlists, with estimated wire loads, on transistors or on the "
                  "real-number model as each row says.")
    return lines


def pin_lines():
    lines = heading("Pins", "-")
    body = [[f"{name}[{width - 1}:0]" if width > 1 else name, direction,
             "analog top" if side == "analog" else "lock controller", escape(use)]
            for name, side, direction, width, use in PINS]
    lines += list_table("", ["Pin", "Direction", "Block", "Use"], body, [16, 10, 16, 58])
    lines += wrap("The analog top and the controller are joined inside the IP by the divider outputs div and divb, "
                  "the track sample late, the codes coarse[4:0], trim[2:0], trim_b[5:0], ratio[4:0] and "
                  "preset[1:0], and inj_en and skip, which enable the pulses and hold them off during TRIM's "
                  "gaps. None of them is for the SoC to drive.")
    return lines


def operation_lines():
    lines = heading("Operating conditions", "-")
    body = [["Supply vdd", "0.665 to 0.735 V (0.7 V, 5 % either way)"],
            ["Temperature", "0 to 100 C"],
            ["Reference ref", "250 MHz CMOS"],
            ["Bias iref", "20 uA sunk from the SoC bias"],
            ["Divide ratio N", "14 to 24, 20 nominal"],
            ["Output clkout", "3.5 to 6.0 GHz, N times ref, into 5 fF"]]
    lines += list_table("", ["Condition", "Range"], body, [30, 70])
    lines += wrap("The sign-off corners are tt (0.700 V, 25 C, nominal R and C), ss (0.665 V, 100 C, R and C "
                  "20 % high) and ff (0.735 V, 0 C, R and C 20 % low). The filter's R and C are ideal elements, "
                  "because the kit has none.")
    return lines


def register_lines(fields):
    lines = heading("Registers", "-")
    lines += wrap("The register port is synchronous to ref and takes writes from the third reference cycle after "
                  "rst_n rises. Bits that no field names read as 0 and ignore writes. The reset values of the "
                  "read-only fields are those that the controller drives from reset.")
    body = [[str(item.address), item.register, item.name, item.bits, str(item.reset), item.access,
             escape(FIELD_USE[item.name])] for item in fields]
    lines += list_table("", ["Address", "Register", "Field", "Bits", "Reset", "Access", "Use"], body,
                        [8, 10, 14, 8, 7, 7, 46])
    return lines


def startup_lines():
    lines = heading("Start-up", "-")
    lines += wrap("With the supply up, iref flowing and ref running, releasing rst_n starts calibration at "
                  "N = 20. Writing RATIO before or after lock restarts it at the new ratio. The controller "
                  "counts each divider output over windows of 128 reference cycles, in which a locked ring "
                  "gives exactly 128, and moves through these states.")
    body = [["COARSE", "vctrl preset to 0.50 vdd, the band stepped by one a window from 16",
             "the count reaches or crosses 128, LOCKC", "17 windows at most, about 10 us"],
            ["GAIN", "presets of 0.40 and 0.60 vdd, 8 windows each", "the pump trim is looked up from the "
             "count difference", "about 9 us"],
            ["FINE", "preset and detector released, the replica loop closed", "two windows of exactly 128 "
             "in a row, LOCKF", "16 windows at most, then one retry from the neighbouring band"],
            ["TRIM", "inj_en high, trim_b searched from the track flop's reading after gaps of 1 to 16 "
             "withheld pulses (skip)", "the last code decided and ring B's count exactly 128 with pulses, INJ",
             "10 us at most, about 2 us in the model"],
            ["LOCKED", "counting goes on, trim_b held", "the running sum of (count - 128) leaves -2 to +2, or "
             "ring B's count is not 128, and calibration restarts from COARSE", ""]]
    lines += list_table("", ["State", "Action", "Ends when", "Time"], body, [12, 38, 30, 20])
    lines += wrap("A part calibrated near 0 C at the fast corner can leave LOCKED as it warms, when the band "
                  "that COARSE kept no longer reaches the target, and then calibrates again.")
    lines += wrap("clkout is locked to the reference once status shows INJ (status[2]). A FINE that fails twice "
                  "raises CALFAIL and stops until RATIO or BAND is written. A lost reference raises REFLOST, "
                  "clears inj_en at once and restarts calibration when the reference returns. A TRIM that runs "
                  "past 10 us or ends at either end of trim_b's reach is run once more from mid-scale, then "
                  "raises CALFAIL.")
    return lines


def results_lines(rows, run_name, commit_note, verdict, not_run, changed, pending):
    lines = heading("Results", "-")
    text = f"Every figure in this section comes from the {escape(run_name)}."
    if commit_note:
        text += " " + escape(commit_note)
    if changed is None:
        text += " The run holds no record of the analog files it read."
    elif changed:
        text += (" The analog files of the working tree differ from those the run read in "
                 + ", ".join(f"``{name}``" for name in changed) + ".")
    else:
        text += " The analog files of the working tree are those that the run read (the hashes of report.json)."
    lines += wrap(text)
    if verdict is None:
        lines += wrap("The run holds no verdict of signoff.")
    else:
        text = f"signoff's verdict on the run is {verdict}."
        if verdict == "OPEN":
            text += " Every row that failed is listed as open in signoff/pending with its reason."
        if not_run:
            text += " Not run: " + ", ".join(escape(item) for item in not_run) + "."
        lines += wrap(text)
    lines += wrap("The margin is the distance of the worst figure inside its limit, negative outside it, at the "
                  "corner named. A row judged at fewer corners, as the specification states it, has empty cells "
                  "at the others, and a row with two figures at a corner gives both. A row listed as open "
                  "carries the first clause of its reason in signoff/pending.")

    binding = [row for row in rows if not row.stretch and not row.flow]
    stretch = [row for row in rows if row.stretch and not row.flow]
    flow = [row for row in rows if row.flow]
    missed = [row.name for row in binding if row.status != "met"]
    lines += heading("Binding rows", "~")
    lines += results_table("", binding)
    if missed:
        lines += wrap("Binding rows that are not met: " + ", ".join(f"``{name}``" for name in missed) + ".")
    else:
        lines += wrap("Every binding row is met in this run.")
    lines += heading("Stretch rows", "~")
    lines += wrap("Stretch rows are printed by signoff and gate nothing.")
    lines += results_table("", stretch)
    lines += heading("Routed controller", "~")
    lines += wrap("The flow bench runs the kit's stock OpenROAD flow on the lock controller. Its slack rows hold "
                  "the worst of the kit's slow and fast corners with a 5 % derate, read once.")
    body = []
    for row in flow:
        cells = row_cells(row)
        figure = ", ".join(number(entry[2]) for entry in row.entries)
        worst = worst_margin(row)
        margin = with_unit(signed(worst[1]), row.unit) if worst else ""
        body.append([cells[0], cells[1], figure, margin, cells[6]])
    lines += list_table("", ["Row", "Limit", "Figure", "Margin", "Status"], body, [34, 12, 10, 10, 34])
    open_parts = [(key, reason) for key, reason in pending if ":" not in key]
    if open_parts:
        lines += heading("Open parts", "~")
        lines += wrap("signoff/pending also lists these parts and block targets, which no row of the table covers.")
        body = [[f"``{key}``", escape(first_clause(reason))] for key, reason in open_parts]
        lines += list_table("", ["Item", "First clause of its reason"], body, [20, 80])
    return lines


def jitter_lines(figures, commit, jitter_path):
    lines = heading("Jitter by source", "~")
    lines += wrap(f"Integrated jitter from 100 kHz to 100 MHz at 5 GHz at ss, injection on, from the jitter bench "
                  f"at commit {commit} as recorded in ``{jitter_path}`` (``make budget``). Every figure is an "
                  f"estimate from impulse sensitivity and .noise device noise on the schematic, because ngspice "
                  f"devices are silent in transient.")
    body = []
    for label, key, planned in jitter.PLAN:
        body.append([escape(label), "" if planned is None else f"{planned:.1f}", f"{figures[key]:.3f}",
                     f"{figures[key.replace('_ps', '_share_pct')]:.1f}"])
    total_plan = sum(value ** 2 for _, _, value in jitter.PLAN if value is not None) ** 0.5
    body.append(["total, root sum of squares", f"{total_plan:.1f}", f"{figures['rms_ps']:.3f}", "100"])
    lines += list_table("", ["Source", "Plan (ps rms)", "Estimate (ps rms)", "Share of variance (%)"], body,
                        [40, 20, 20, 20])
    limit = "meets" if figures["rms_ps"] <= jitter.LIMIT_PS else "misses"
    stretch = "meets" if figures["rms_ps"] <= jitter.STRETCH_PS else "misses"
    lines += wrap(f"The total {limit} the specification's {jitter.LIMIT_PS:g} ps and {stretch} its stretch of "
                  f"{jitter.STRETCH_PS:g} ps. The trim of ring B is held once found, so it adds no wander, and the "
                  f"half code that the search can leave holds ring B's mean timing {figures['held_trim_ps']:.2f} ps "
                  f"from the pulse, a static offset that the reference spur carries and not random jitter.")
    body = [["ring B's own devices, free-running", f"{figures['ringb_free_1mhz_dbc']:.1f}",
             f"{figures['ringb_free_10mhz_dbc']:.1f}"],
            ["clkout in lock, every source", f"{figures['locked_1mhz_dbc']:.1f}",
             f"{figures['locked_10mhz_dbc']:.1f}"]]
    lines += list_table("Phase noise (dBc/Hz), estimate", ["Figure", "1 MHz", "10 MHz"], body, [50, 25, 25])
    return lines


def plot_lines(plots, images, out, root, absent):
    lines = heading("Plots", "-")
    lines += wrap("Each plot names the run that drew it and whether it comes from the model, the schematic or "
                  "the routed controller.")
    for plot in plots:
        path = Path(images) / f"{plot.name}.png"
        caption = f"{escape(plot.caption)} It comes from the {plot.source}."
        if plot.name in absent:
            lines += wrap(f"The plot ``{plot.name}.png`` was absent from the image folder when this page was "
                          f"made, so it is not shown. {caption}")
            continue
        commit = image_commit(path.resolve(), root)
        caption += f" Image file of commit {commit}." if commit else " The image file is not in the project's history."
        relative = os.path.relpath(path.resolve(), Path(out).resolve().parent)
        lines += [f".. figure:: {Path(relative).as_posix()}", "", f"   {caption}", ""]
    return lines


def build(run, out, root=ROOT, config="signoff/talring.toml", pending="signoff/pending",
          registers="logic/talring_regs.sv", netlist="analog/talring.sp", controller="logic/talring_ctrl.sv",
          jitter_path="doc/jitter_ss.txt", images="doc/img", ref_run=None, absent=()):
    """The datasheet's text from a sign-off run; every input is read and checked before any is written."""
    root = Path(root)
    place = lambda path: Path(path) if Path(path).is_absolute() else root / path  # noqa: E731
    rows = read_run(run, config, root)
    items = read_pending(place(pending))
    design = Path(config).stem
    for row in rows:
        row.pending = covering(items, design, row.name)
    verdict, not_run = read_report(run)
    changed = run_inputs(run, root)
    fields = read_registers(place(registers))
    check_pins(place(netlist), place(controller))
    figures, jitter_commit = read_jitter(place(jitter_path))
    unknown = [name for name in absent if name not in {plot.name for plot in PLOTS}]
    if unknown:
        raise DatasheetError(f"no plot named {', '.join(unknown)}")
    check_plots(place(images), PLOTS, absent)
    run_name, commit_note = describe_run(run, root, ref_run)

    shown = Path(jitter_path).as_posix()
    maker = "make datasheet (python3 -m talring.datasheet)"
    if absent:
        maker = "python3 -m talring.datasheet " + " ".join(f"--absent {name}" for name in absent)
    lines = [f".. Generated by {maker} from the {run_name}. Do not edit by hand, run make datasheet again.", ""]
    if commit_note:
        lines[1:1] = [f"   {commit_note}"]
    if absent:
        lines[-1:-1] = [f"   Made without {', '.join(absent)}.png, which was absent, so make datasheet itself "
                        f"fails until it exists."]
    lines += intro_lines()
    if absent:
        lines += wrap(f"This page is generated by ``{maker}`` from the {escape(run_name)}, without the plot "
                      f"{', '.join(absent)}, which was absent.")
    else:
        lines += wrap(f"This page is generated by ``make datasheet`` from the {escape(run_name)}.")
    lines += pin_lines() + operation_lines() + register_lines(fields) + startup_lines()
    lines += results_lines(rows, run_name, commit_note, verdict, not_run, changed, items)
    lines += jitter_lines(figures, jitter_commit, shown)
    lines += plot_lines(PLOTS, place(images), place(out), root, absent)
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


def write(text, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.rst from a sign-off run")
    parser.add_argument("--run", default="build/signoff/talring", help="signoff's run folder")
    parser.add_argument("--ref-run", default=None, help="words that name the run and its commit")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--images", default="doc/img")
    parser.add_argument("--absent", action="append", default=[], metavar="PLOT",
                        help="write the page without this plot, saying so beside its place")
    options = parser.parse_args(arguments)
    out = Path(options.out) if Path(options.out).is_absolute() else ROOT / options.out
    run = Path(options.run) if Path(options.run).is_absolute() else ROOT / options.run
    try:
        text = build(run, out, images=options.images, ref_run=options.ref_run, absent=tuple(options.absent))
    except DatasheetError as error:
        sys.exit(f"make datasheet: {error}; nothing written")
    write(text, out)
    print(out)


if __name__ == "__main__":
    main()
