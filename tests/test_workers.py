import importlib.util
from pathlib import Path

import pytest

from talring.spice import SimulationError, workers

ROOT = Path(__file__).resolve().parent.parent


def ring_bench():
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_workers_default_without_the_variable(monkeypatch):
    monkeypatch.delenv("TALRING_WORKERS", raising=False)
    assert workers() == 2
    assert workers(3) == 3


def test_workers_from_the_variable(monkeypatch):
    monkeypatch.setenv("TALRING_WORKERS", "1")
    assert workers() == 1
    monkeypatch.setenv("TALRING_WORKERS", " 4 ")
    assert workers(1) == 4


@pytest.mark.parametrize("text", ["two", "1.5", "0", "-2"])
def test_workers_reject_a_garbled_count(monkeypatch, text):
    monkeypatch.setenv("TALRING_WORKERS", text)
    with pytest.raises(SimulationError):
        workers()


def test_ring_bench_reads_the_wire_scale(monkeypatch):
    ring = ring_bench()
    monkeypatch.setenv("SIGNOFF_WIRESCALE", "2.0")
    assert ring.wirescale() == 2.0
    monkeypatch.setenv("SIGNOFF_WIRESCALE", "1")
    assert ring.wirescale() == 1.0


@pytest.mark.parametrize("text", [None, "", "double"])
def test_ring_bench_fails_without_a_wire_scale(monkeypatch, text):
    ring = ring_bench()
    if text is None:
        monkeypatch.delenv("SIGNOFF_WIRESCALE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_WIRESCALE", text)
    with pytest.raises(ring.BenchError):
        ring.wirescale()
