import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def ring():
    spec = importlib.util.spec_from_file_location("ring_schedule", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def settles(rows):
    return [round((settled - start) * 1e12) for _, _, start, settled, _ in rows]


@pytest.mark.parametrize("fine", [0, 2])
def test_each_end_goes_up_from_its_own_start(ring, fine):
    rows = ring.schedule((fine,))
    assert [(row[0], row[1]) for row in rows] == [(fine, band) for band in range(32)]
    assert settles(rows)[0] == round(ring.START * 1e12)
    assert settles(rows)[1] == round(ring.SETTLE * 1e12)
    assert min(settles(rows[1:])) == round(ring.SETTLE * 1e12)
    assert min(end - start for _, _, start, _, end in rows) >= ring.STEP * (1 - 1e-9)
    assert settles(rows)[31] == round((ring.STEP - ring.window(31, 1.75 * fine)) * 1e12)
    assert [end for *_, end in rows[:-1]] == pytest.approx([start for _, _, start, _, _ in rows[1:]])
    assert ring.FINE_ENDS == ((0,), (2,))


def test_every_setting_comes_down_at_mid_current(ring):
    rows = ring.schedule()
    assert len(rows) == 96
    assert [band for fine, band, *_ in rows if fine == 1] == list(range(31, -1, -1))
    assert settles(rows)[64] == round(ring.FINE_SETTLE * 1e12)


def test_short_windows_wait_longer(ring):
    assert ring.band_settle(0.2e-9) == pytest.approx(ring.STEP - 0.2e-9)
    assert ring.band_settle(ring.STEP) == pytest.approx(ring.SETTLE)


def test_window_follows_band_and_fine_current(ring):
    assert ring.window(0) == pytest.approx(ring.PERIODS / 2.3e9)
    assert ring.window(8) == pytest.approx(ring.PERIODS / 2.3e9 / 2 ** 0.6)
    assert ring.window(4, 4.0) == pytest.approx(ring.window(8))
    assert ring.window(31, 3.5) < ring.window(31, 1.75) < ring.window(31)


def ring_plot(rows, f_ghz, chirp_row=None, step=1e-12):
    """outp - outn as a sine whose frequency holds f_ghz(fine, band) in each row's span."""
    stop = rows[-1][4] + 50e-12
    t = np.arange(0.0, stop, step)
    f = np.zeros_like(t)
    for index, (fine, band, start, _, end) in enumerate(rows):
        inside = (t >= start) & (t < end)
        f[inside] = f_ghz(fine, band) * 1e9
        if index == chirp_row:
            f[inside] *= 1 + 0.02 * (t[inside] - start) / (end - start)
    f[t >= rows[-1][4]] = f_ghz(*rows[-1][:2]) * 1e9
    phase = np.cumsum(f) * step
    return [{"time": t, "v(outp)": np.sin(2 * np.pi * phase) / 2, "v(outn)": -np.sin(2 * np.pi * phase) / 2,
             "v(vring)": np.full_like(t, 0.35), "i(vsr)": np.full_like(t, -1e-3)}]


def known(fine, band):
    return 3.0 + 0.1 * band + 0.2 * fine


def test_ends_fill_two_columns_with_known_frequencies(ring):
    parts = []
    for fines in ring.FINE_ENDS:
        rows = ring.schedule(fines)
        parts.append(ring.measure(ring_plot(rows, known), rows, "ring B"))
    grids = ring.joined(parts)
    assert grids["f_ghz"].shape == (32, 2)
    assert grids["f_ghz"][5, 0] == pytest.approx(known(0, 5), rel=1e-3)
    assert grids["f_ghz"][5, 1] == pytest.approx(known(2, 5), rel=1e-3)
    assert grids["iring_ua"][31, 1] == pytest.approx(1000.0)


def test_every_setting_fills_three_columns(ring):
    rows = ring.schedule()
    grids = ring.measure(ring_plot(rows, known), rows, "ring A")
    assert grids["f_ghz"].shape == (32, 3)
    assert grids["f_ghz"][0, 1] == pytest.approx(known(1, 0), rel=1e-3)


def test_drifting_setting_fails(ring):
    rows = ring.schedule((2,))
    with pytest.raises(ring.BenchError, match="band 8 fine 3.5 LSB: not settled"):
        ring.measure(ring_plot(rows, known, chirp_row=8), rows, "ring B")


def test_missing_signal_fails(ring):
    rows = ring.schedule((0,))
    plot = ring_plot(rows, known)
    del plot[0]["v(vring)"]
    with pytest.raises(ring.BenchError, match="no 'v\\(vring\\)'"):
        ring.measure(plot, rows, "ring B")
