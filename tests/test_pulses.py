import numpy as np
import pytest

from talring import pulses

VDD = 0.7
STEP = 0.1e-12


def trapezoids(starts, widths, peaks=None, edge=12.5e-12, stop=2e-9):
    """Pulses whose 50 % width is exact and whose 10 to 90 % edges take 0.8 edge."""
    t = np.arange(0.0, stop, STEP)
    v = np.zeros_like(t)
    peaks = peaks or [VDD] * len(starts)
    for start, width, peak in zip(starts, widths, peaks):
        up = np.clip((t - (start - edge / 2)) / edge, 0.0, 1.0)
        down = np.clip((t - (start + width - edge / 2)) / edge, 0.0, 1.0)
        v += peak * (up - down)
    return t, v


# pulses

def test_pulse_width_and_edges_are_measured():
    t, v = trapezoids([0.3e-9, 1.1e-9], [80e-12, 40e-12])
    found = pulses.pulses(t, v, VDD)
    assert [p["start"] for p in found] == pytest.approx([0.3e-9, 1.1e-9], abs=0.05e-12)
    assert [p["width"] for p in found] == pytest.approx([80e-12, 40e-12], abs=0.05e-12)
    assert found[0]["rise"] == pytest.approx(10e-12, abs=0.2e-12)
    assert found[0]["fall"] == pytest.approx(10e-12, abs=0.2e-12)
    assert found[1]["peak"] == pytest.approx(VDD)


def test_pulse_rise_and_fall_are_not_swapped():
    t = np.arange(0.0, 1e-9, STEP)
    v = VDD * np.clip((t - 0.2e-9) / 10e-12, 0, 1) - VDD * np.clip((t - 0.5e-9) / 30e-12, 0, 1)
    found = pulses.pulses(t, v, VDD)
    assert found[0]["rise"] == pytest.approx(8e-12, abs=0.2e-12)
    assert found[0]["fall"] == pytest.approx(24e-12, abs=0.2e-12)


def test_pulse_cut_by_the_record_is_left_out():
    t, v = trapezoids([0.3e-9, 1.95e-9], [80e-12, 80e-12])
    assert len(pulses.pulses(t, v, VDD)) == 1


def test_pulses_refuse_garbled_input():
    t, v = trapezoids([0.3e-9], [80e-12])
    with pytest.raises(ValueError):
        pulses.pulses(t, None, VDD)
    v[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        pulses.pulses(t, v, VDD)
    with pytest.raises(ValueError):
        pulses.pulses(t[::-1], v, VDD)
    with pytest.raises(ValueError):
        pulses.pulses(t, np.zeros_like(t), 0.0)


# runts

def test_runt_is_found_and_full_pulses_are_not():
    t, v = trapezoids([0.3e-9, 0.9e-9, 1.5e-9], [80e-12, 20e-12, 80e-12], [VDD, 0.4, VDD])
    found = pulses.runts(t, v, VDD)
    assert len(found) == 1
    assert found[0] == pytest.approx(0.9e-9 - 12.5e-12 / 2 + 0.1 * VDD / 0.4 * 12.5e-12, abs=0.5e-12)


def test_no_runt_on_a_quiet_line():
    t, v = trapezoids([0.3e-9], [80e-12])
    assert pulses.runts(t, v, VDD) == []
    assert pulses.runts(t, 0.05 * np.ones_like(t), VDD) == []


def test_runt_limits_are_checked():
    t, v = trapezoids([0.3e-9], [80e-12])
    with pytest.raises(ValueError):
        pulses.runts(t, v, VDD, low=0.9, high=0.1)


# samples

def ring_and_flop(offsets, kinds, wrong=(), period=4e-9, swing=0.4, edge=30e-12):
    """inj edges every period, an outp edge offset from each, and late as a flop would set it."""
    t = np.arange(0.0, len(offsets) * period + period, 0.5e-12)
    inj = np.zeros_like(t)
    outp = np.zeros_like(t)
    late = np.zeros_like(t)
    for index, (offset, kind) in enumerate(zip(offsets, kinds)):
        edge_time = (index + 0.5) * period
        inj += VDD * (np.clip((t - edge_time + 5e-12) / 10e-12, 0, 1)
                      - np.clip((t - edge_time - 75e-12) / 10e-12, 0, 1))
        crossing = edge_time + offset
        ramp = np.clip((t - crossing + edge / 2) / edge, 0, 1)
        window = (t > edge_time - period / 2) & (t <= edge_time + period / 2)
        outp[window] = swing * (ramp[window] if kind == "rise" else 1 - ramp[window])
        high = offset > 0 if kind == "fall" else offset < 0
        if index in wrong:
            high = not high
        late[t >= edge_time + 40e-12] = VDD if high else 0.0
    return t, inj, outp, late


def test_samples_pair_offsets_and_expectations():
    offsets = [12e-12, -12e-12, 7e-12, -20e-12]
    kinds = ["fall", "fall", "rise", "rise"]
    t, inj, outp, late = ring_and_flop(offsets, kinds)
    found = pulses.samples(t, inj, outp, late, VDD, 0.2, 3e-9)
    assert [r["offset"] for r in found] == pytest.approx(offsets, abs=0.2e-12)
    assert [r["kind"] for r in found] == kinds
    assert [r["expected"] for r in found] == [True, False, False, True]
    assert all(r["sample"] == r["expected"] for r in found)
    assert found[0]["delay"] == pytest.approx(40e-12, abs=1e-12)
    assert np.isnan(found[2]["delay"])
    assert found[3]["delay"] == pytest.approx(40e-12, abs=1e-12)


def test_wrong_sample_is_reported():
    t, inj, outp, late = ring_and_flop([15e-12, -15e-12], ["fall", "rise"], wrong=(1,))
    found = pulses.samples(t, inj, outp, late, VDD, 0.2, 3e-9)
    assert found[0]["sample"] == found[0]["expected"]
    assert found[1]["sample"] != found[1]["expected"]


def test_samples_refuse_a_flat_ring_and_short_input():
    t, inj, outp, late = ring_and_flop([15e-12], ["fall"])
    with pytest.raises(ValueError, match="never crosses"):
        pulses.samples(t, inj, np.zeros_like(t), late, VDD, 0.2, 3e-9)
    with pytest.raises(ValueError):
        pulses.samples(t, inj, outp[:-1], late, VDD, 0.2, 3e-9)
    with pytest.raises(ValueError):
        pulses.samples(t, inj, outp, late, VDD, 0.2, 0.0)


# aperture

def test_aperture_spans_the_wrong_decisions_in_either_order():
    records = [{"offset": 3e-12, "sample": False, "expected": True},
               {"offset": 20e-12, "sample": True, "expected": True},
               {"offset": -2e-12, "sample": True, "expected": False}]
    assert pulses.aperture(records) == pytest.approx((-2e-12, 3e-12))
    assert pulses.aperture(records[::-1]) == pytest.approx((-2e-12, 3e-12))
    assert all(np.isnan(pulses.aperture(records[1:2])))
    with pytest.raises(ValueError):
        pulses.aperture([])


# edge charge

def test_edge_charge_of_a_known_current():
    t = np.arange(0.0, 1e-9, 1e-12)
    i = np.where((t >= 0.4e-9) & (t < 0.5e-9), 2e-6, 0.0)
    assert pulses.edge_charge(t, i, 0.45e-9, 0.2e-9, 0.2e-9) == pytest.approx(0.2e-15, rel=0.02)
    assert pulses.edge_charge(t, -i, 0.45e-9, 0.2e-9, 0.2e-9) == pytest.approx(-0.2e-15, rel=0.02)
    assert pulses.edge_charge(t, i, 0.7e-9, 0.1e-9, 0.1e-9) == 0.0


def test_edge_charge_window_must_lie_in_the_record():
    t = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(ValueError, match="outside"):
        pulses.edge_charge(t, np.zeros_like(t), 0.95e-9, 0.1e-9, 0.1e-9)
    with pytest.raises(ValueError):
        pulses.edge_charge(t, np.zeros_like(t), 0.5e-9, -0.1e-9, 0.1e-9)
