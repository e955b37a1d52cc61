import os
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


def osdi_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the ASAP7 models cannot be found")
    path = Path(root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise SimulationError(f"the BSIM-CMG model is missing: {path}")
    return path


def write_spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\n"
        "set num_threads=1\n"
        "set filetype=binary\n"
        f"osdi {osdi_path()}\n")


def workers(default=2):
    """ngspice runs that one bench keeps going at once, TALRING_WORKERS or the default."""
    text = os.environ.get("TALRING_WORKERS", "").strip()
    if not text:
        return default
    try:
        count = int(text)
    except ValueError:
        raise SimulationError(f"TALRING_WORKERS must be a whole number, not {text!r}") from None
    if count < 1:
        raise SimulationError(f"TALRING_WORKERS must be at least 1, not {count}")
    return count


def corner_value(name):
    """A number that signoff hands a command bench as SIGNOFF_<NAME>, such as VDD or WIRESCALE."""
    text = os.environ.get(f"SIGNOFF_{name}", "").strip()
    if not text:
        raise SimulationError(f"SIGNOFF_{name} is not set; run the bench through signoff")
    try:
        return float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_{name} is not a number: {text!r}") from None


def signoff_inputs():
    """The corner header and the cell netlist that signoff hands a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run the bench through signoff")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing signoff input: {path}")
    return Path(header), Path(netlist)


def run(deck, folder, name, tstop=None):
    """Run one deck in batch mode in its own folder and return its raw file's plots.

    tstop is the transient stop time that the run must reach; ngspice can stop
    early and still exit 0.
    """
    folder = Path(folder)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    if raw_path.exists():
        raw_path.unlink()
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "-r", raw_path.name, deck_path.name],
                                    cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed or not on PATH") from None
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}; see {log_path}")

    # ngspice drops a malformed instance line and every .meas under -r with a warning and exit 0
    for marker in ("Error:", "error:", "Error on line", "ERROR", "Fatal", "fatal", "aborted",
                   "interrupted", "Timestep too small", "ignored!", "No .measure possible"):
        for line in text.splitlines():
            if marker in line and "Error: no such vector" not in line:
                raise SimulationError(f"ngspice reported '{line.strip()}' on {deck_path}; see {log_path}")
    if not raw_path.is_file():
        raise SimulationError(f"ngspice wrote no results for {deck_path}; see {log_path}")
    plots = read_raw(raw_path)
    if tstop is not None:
        tran = [p for p in plots if "time" in p]
        if not tran:
            raise SimulationError(f"{deck_path} has no transient results")
        reached = tran[-1]["time"][-1]
        if reached < tstop * (1 - 1e-6):
            raise SimulationError(f"{deck_path} stopped at {reached:.4g} s, short of {tstop:.4g} s")
    return plots


class Plot(dict):
    """The named arrays of one analysis, with ngspice's plot name, e.g. 'Transient Analysis'."""

    def __init__(self, name, arrays):
        super().__init__(arrays)
        self.name = name


def _line(path, data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise SimulationError(f"{path}: the raw file is cut short in a header")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _header(path, data, position):
    if not data.startswith(b"Title:", position):
        raise SimulationError(f"{path}: garbled raw file, no plot title at byte {position}")
    _, position = _line(path, data, position)
    header = {}
    names = []
    while True:
        line, position = _line(path, data, position)
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        if line.startswith("Variables:"):
            count = _header_number(path, header, "no. variables")
            for index in range(count):
                text, position = _line(path, data, position)
                fields = text.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise SimulationError(f"{path}: garbled variable line '{text.strip()}'")
                names.append(fields[1].lower())
            continue
        if ":" not in line:
            raise SimulationError(f"{path}: garbled raw file header line '{line}'")
        key, value = line.split(":", 1)
        header[key.strip().lower()] = value.strip()
    if not names:
        raise SimulationError(f"{path}: a plot has no variables")
    return header, names, line.startswith("Binary:"), position


def _header_number(path, header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: the raw file header has no valid '{key}'") from None


def _ascii_values(path, data, position, points, count, complex_values):
    needed = points * (count + 1)
    tokens = []
    while len(tokens) < needed:
        if position >= len(data):
            raise SimulationError(f"{path}: the raw file is cut short")
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        tokens += data[position:end].decode("latin-1").split()
        position = end + 1
    if len(tokens) != needed:
        raise SimulationError(f"{path}: garbled values, {len(tokens) - needed} tokens too many")
    rows = np.array(tokens, dtype=object).reshape(points, count + 1)
    if list(rows[:, 0]) != [str(index) for index in range(points)]:
        raise SimulationError(f"{path}: garbled values, the point numbers are out of sequence")
    try:
        if complex_values:
            values = np.array([[complex(*map(float, value.split(","))) for value in row]
                               for row in rows[:, 1:]])
        else:
            values = rows[:, 1:].astype(float)
    except (TypeError, ValueError) as error:
        raise SimulationError(f"{path}: garbled value in the raw file: {error}") from None
    return values, position


def read_raw(path):
    """Read an ngspice raw file, binary or ASCII, as a list of plots of named arrays.

    ngspice writes the plots in its own order (an AC plot ahead of a transient
    one, whatever the deck order), so find a plot by its name or its variables.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing raw file: {path}")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        header, names, binary, position = _header(path, data, position)
        name = header.get("plotname", "")
        points = _header_number(path, header, "no. points")
        flags = header.get("flags", "").lower().split()
        if not flags or not set(flags) <= {"real", "complex", "padded"}:
            raise SimulationError(f"{path}: unsupported raw file flags '{header.get('flags', '')}'")
        complex_values = "complex" in flags

        # ngspice writes the point count when a run ends, so a run cut off leaves 0 here
        if points < 1:
            raise SimulationError(f"{path}: the plot '{name}' holds no points; the run was cut off")

        if binary:
            width = 2 if complex_values else 1
            size = points * len(names) * width * 8
            if position + size > len(data):
                raise SimulationError(f"{path}: the raw file is cut short")
            values = np.frombuffer(data[position:position + size], dtype="<f8")
            position += size
            values = values.reshape(points, len(names) * width)
            if complex_values:
                values = values[:, 0::2] + 1j * values[:, 1::2]
        else:
            values, position = _ascii_values(path, data, position, points, len(names), complex_values)

        # the imaginary part of an AC frequency vector is left uninitialised by ngspice
        arrays = {}
        for column, variable in enumerate(names):
            array = values[:, column]
            arrays[variable] = array.real.copy() if not complex_values or variable == "frequency" else array.copy()
        plots.append(Plot(name, arrays))

        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise SimulationError(f"{path}: no plot in the raw file")
    return plots
