import subprocess

import numpy as np
import pytest

from talring import spice
from talring.spice import SimulationError

RC_DECK = """rc step
v1 in 0 dc 0 ac 1 pwl(0 0 100p 0 115p 1)
r1 in out 1k
c1 out 0 100f
.op
.ac dec 2 1e6 1e10
.tran 5p 1n
.end
"""


def ngspice_raw(folder, filetype, deck=RC_DECK):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set filetype={filetype}\n")
    (folder / "rc.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-r", "rc.raw", "rc.sp"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "rc.raw"


@pytest.fixture(scope="module", params=["binary", "ascii"])
def raw_file(request, tmp_path_factory):
    return ngspice_raw(tmp_path_factory.mktemp(request.param), request.param)


def by_name(plots, name):
    matches = [plot for plot in plots if plot.name == name]
    assert len(matches) == 1
    return matches[0]


# reading

def test_read_raw_finds_every_analysis(raw_file):
    plots = spice.read_raw(raw_file)
    assert sorted(plot.name for plot in plots) == ["AC Analysis", "Operating Point", "Transient Analysis"]


def test_read_raw_transient_follows_the_rc_step(raw_file):
    tran = by_name(spice.read_raw(raw_file), "Transient Analysis")
    assert set(tran) == {"time", "v(in)", "v(out)", "i(v1)"}
    time = tran["time"]
    assert time[0] == 0.0 and time[-1] == pytest.approx(1e-9)
    assert np.all(np.diff(time) > 0)
    assert tran["v(out)"].dtype == float

    # tau is 100 ps after the ramp ends at 115 ps
    late = time > 300e-12
    expected = 1 - np.exp(-(time[late] - 107.5e-12) / 100e-12)
    assert tran["v(out)"][late] == pytest.approx(expected, abs=0.01)
    assert tran["i(v1)"][time.searchsorted(120e-12)] < -0.5e-3


def test_read_raw_ac_is_complex_with_a_real_frequency(raw_file):
    ac = by_name(spice.read_raw(raw_file), "AC Analysis")
    frequency = ac["frequency"]
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e10)
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 100e-15)
    assert np.iscomplexobj(ac["v(out)"])
    assert ac["v(out)"] == pytest.approx(expected, rel=1e-6)


def test_read_raw_operating_point(raw_file):
    op = by_name(spice.read_raw(raw_file), "Operating Point")
    assert op["v(out)"] == pytest.approx([0.0], abs=1e-12)
    assert op["v(out)"].shape == (1,)


# damaged files

def test_read_raw_rejects_a_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        spice.read_raw(tmp_path / "nothing.raw")


@pytest.mark.parametrize("keep", [0.3, 0.9, 0.999])
def test_read_raw_rejects_a_file_cut_short(raw_file, tmp_path, keep):
    data = raw_file.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(SimulationError, match="cut short"):
        spice.read_raw(cut)


def test_read_raw_rejects_a_file_cut_in_a_header(raw_file, tmp_path):
    data = raw_file.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:data.index(b"Variables:") + 20])
    with pytest.raises(SimulationError, match="cut short"):
        spice.read_raw(cut)


def test_read_raw_rejects_a_run_that_was_killed(raw_file, tmp_path):
    data = raw_file.read_bytes()
    start = data.index(b"Plotname: Transient")
    field = data.index(b"No. Points:", start)
    end = data.index(b"\n", field)
    killed = tmp_path / "killed.raw"
    killed.write_bytes(data[:field] + b"No. Points: 0".ljust(end - field) + data[end:])
    with pytest.raises(SimulationError, match="cut off"):
        spice.read_raw(killed)


def test_read_raw_rejects_extra_data(raw_file, tmp_path):
    data = raw_file.read_bytes()
    start = data.index(b"Plotname: Transient")
    field = data.index(b"No. Points:", start)
    end = data.index(b"\n", field)
    points = int(data[field:end].split(b":")[1])
    short = tmp_path / "short.raw"
    short.write_bytes(data[:field] + f"No. Points: {points - 3}".ljust(end - field).encode() + data[end:])
    with pytest.raises(SimulationError, match="garbled"):
        spice.read_raw(short)


def test_read_raw_rejects_a_garbled_header(raw_file, tmp_path):
    data = raw_file.read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Variables:", b"No. Variablez:", 1))
    with pytest.raises(SimulationError, match="no. variables"):
        spice.read_raw(garbled)
    garbled.write_bytes(b"not a raw file\n")
    with pytest.raises(SimulationError, match="garbled"):
        spice.read_raw(garbled)
    garbled.write_bytes(b"")
    with pytest.raises(SimulationError, match="no plot"):
        spice.read_raw(garbled)


def test_read_raw_rejects_a_garbled_ascii_value(tmp_path):
    raw = ngspice_raw(tmp_path / "ascii", "ascii")
    data = raw.read_bytes()
    start = data.index(b"Values:", data.index(b"Plotname: Transient"))
    value = data.index(b"e-", start + 40)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data[:value] + b"x-" + data[value + 2:])
    with pytest.raises(SimulationError, match="garbled"):
        spice.read_raw(garbled)


# running

TRAN_DECK = """rc run
v1 in 0 pwl(0 0 100p 0 115p 0.7)
r1 in out 1k
c1 out 0 100f
.option method=trap
.tran 5p 1n
.end
"""


def test_run_returns_the_transient(tmp_path):
    plots = spice.run(TRAN_DECK, tmp_path, "rc", tstop=1e-9)
    tran = by_name(plots, "Transient Analysis")
    assert tran["time"][-1] == pytest.approx(1e-9)
    assert tran["v(out)"][-1] == pytest.approx(0.7, abs=1e-3)
    assert (tmp_path / ".spiceinit").read_text().count("num_threads=1") == 1


def test_run_rejects_a_run_short_of_its_stop_time(tmp_path):
    with pytest.raises(SimulationError, match="short of"):
        spice.run(TRAN_DECK, tmp_path, "rc", tstop=2e-9)


def test_run_rejects_a_run_that_aborts(tmp_path):
    runaway = """runaway
b1 0 out i = 1e-4*v(out)*v(out)
c1 out 0 10f
r1 out 0 1meg
.ic v(out)=1
.tran 1p 1n uic
.end
"""
    with pytest.raises(SimulationError):
        spice.run(runaway, tmp_path, "runaway", tstop=1e-9)


@pytest.mark.parametrize("broken, message", [
    ("x1 in out nosuch\n", "exited"),
    (".include nothing_here.sp\n", "exited"),
    ("r2 in\n", "ignored"),
    (".meas tran final find v(out) at=1n\n", "measure"),
])
def test_run_rejects_a_deck_that_ngspice_reports(tmp_path, broken, message):
    deck = TRAN_DECK.replace(".option", broken + ".option")
    with pytest.raises(SimulationError, match=message):
        spice.run(deck, tmp_path, "broken", tstop=1e-9)


def test_run_needs_a_transient_for_a_stop_time(tmp_path):
    deck = TRAN_DECK.replace(".tran 5p 1n", ".op")
    with pytest.raises(SimulationError, match="no transient"):
        spice.run(deck, tmp_path, "op", tstop=1e-9)


def test_run_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="BSIM-CMG"):
        spice.run(TRAN_DECK, tmp_path, "rc", tstop=1e-9)
