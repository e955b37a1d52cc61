import pytest

from talring.spice import SimulationError, corner_value, workers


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


def test_corner_value_reads_a_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_WIRESCALE", "2.0")
    assert corner_value("WIRESCALE") == 2.0
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    assert corner_value("VDD") == pytest.approx(0.665)


@pytest.mark.parametrize("text", [None, "", "double"])
def test_corner_value_fails_without_a_number(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_WIRESCALE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_WIRESCALE", text)
    with pytest.raises(SimulationError):
        corner_value("WIRESCALE")
