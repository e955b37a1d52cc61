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
        result = subprocess.run(["ngspice", "-b", "-r", raw_path.name, deck_path.name],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}; see {log_path}")
    for marker in ("Error:", "error:", "Fatal", "aborted", "Timestep too small"):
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


def read_raw(path):
    """Read an ngspice raw file, binary or ASCII, as a list of plots of named arrays."""
    data = Path(path).read_bytes()
    plots = []
    position = 0
    while position < len(data):
        header = {}
        names = []
        while True:
            end = data.index(b"\n", position)
            line = data[position:end].decode("latin-1")
            position = end + 1
            if line.startswith("Variables:"):
                count = int(header["no. variables"])
                for _ in range(count):
                    end = data.index(b"\n", position)
                    fields = data[position:end].decode("latin-1").split()
                    position = end + 1
                    names.append(fields[1].lower())
                continue
            if line.startswith("Binary:") or line.startswith("Values:"):
                binary = line.startswith("Binary:")
                break
            if ":" in line:
                key, value = line.split(":", 1)
                header[key.strip().lower()] = value.strip()
        if not names:
            raise SimulationError(f"{path}: a plot has no variables")
        points = int(header["no. points"])
        complex_values = "complex" in header.get("flags", "").lower()
        width = 2 if complex_values else 1
        if binary:
            size = points * len(names) * width * 8
            values = np.frombuffer(data[position:position + size], dtype="<f8")
            if values.size != points * len(names) * width:
                raise SimulationError(f"{path}: the raw file is cut short")
            position += size
            values = values.reshape(points, len(names) * width)
            if complex_values:
                values = values[:, 0::2] + 1j * values[:, 1::2]
        else:
            rows = []
            tokens = []
            while len(tokens) < points * (len(names) + 1):
                end = data.find(b"\n", position)
                if end < 0:
                    end = len(data)
                tokens += data[position:end].decode("latin-1").split()
                position = end + 1
                if position >= len(data) and len(tokens) < points * (len(names) + 1):
                    raise SimulationError(f"{path}: the raw file is cut short")
            for index in range(points):
                row = tokens[index * (len(names) + 1) + 1:(index + 1) * (len(names) + 1)]
                rows.append([complex(*map(float, value.split(","))) if "," in value else float(value)
                             for value in row])
            values = np.array(rows)
        plots.append({name: values[:, column].real if not complex_values else values[:, column]
                      for column, name in enumerate(names)})
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    if not plots:
        raise SimulationError(f"{path}: no plot in the raw file")
    return plots
