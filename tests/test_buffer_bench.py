import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("buffer_bench", ROOT / "benches" / "buffer.py")
buffer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(buffer)

VDD = 0.7


def clock(t, frequency, duty, phase=0.0):
    return np.where(((t * frequency + phase) % 1.0) < duty, VDD, 0.0)


def test_rename_moves_sample_zero_only():
    assert buffer.rename("pbias_0", 5) == "pbias_5"
    assert buffer.rename("xringa_0.xsource.xof", 12) == "xringa_12.xsource.xof"
    assert buffer.rename("xbias_0.x_0a", 3) == "xbias_3.x_0a"


def test_node_voltages_keep_own_nodes():
    plot = {"time": np.array([0.0]), "v(pbias_0)": np.array([0.26]), "v(vringa_0)": np.array([0.38]),
            "v(vringb_0)": np.array([0.38]), "v(outpa_0)": np.array([0.0]), "v(outpb_0)": np.array([0.0]),
            "v(xringa_0.xsource.xof)": np.array([0.6]), "v(xdividera_0.p0)": np.array([0.7]),
            "v(n.xbias_0.nri1#di)": np.array([0.1]), "v(coarse0)": np.array([0.7]), "v(vdd)": np.array([0.7]),
            "i(vsupply)": np.array([-1e-3])}
    voltages = buffer.node_voltages(plot)
    assert voltages["pbias_0"] == pytest.approx(0.26)
    assert voltages["xringa_0.xsource.xof"] == pytest.approx(0.6)
    for left_out in ("xdividera_0.p0", "n.xbias_0.nri1#di", "coarse0", "vdd"):
        assert left_out not in voltages


def test_node_voltages_reject_a_run_without_the_rings():
    with pytest.raises(buffer.BenchError):
        buffer.node_voltages({"time": np.array([0.0]), "v(pbias_0)": np.array([0.26])})


def test_sample_figures_tell_the_rings_apart():
    t = np.linspace(0, 1.6e-9, 160001)
    tran = {"time": t,
            "v(outpa_0)": clock(t, 5e9, 0.5), "v(outna_0)": clock(t, 5e9, 0.5, 0.5),
            "v(outpb_0)": clock(t, 4.8e9, 0.5), "v(outnb_0)": clock(t, 4.8e9, 0.5, 0.5),
            "v(clka_0)": clock(t, 5e9, 0.46), "v(clkout_0)": clock(t, 4.8e9, 0.53)}
    row = buffer.sample_figures(tran, 0, VDD, 1.05e-9, 1.6e-9)
    assert row["f_a"] == pytest.approx(5e9, rel=1e-3)
    assert row["f_b"] == pytest.approx(4.8e9, rel=1e-3)
    assert row["duty_a"] == pytest.approx(0.46, abs=1e-3)
    assert row["duty_b"] == pytest.approx(0.53, abs=1e-3)


def test_sample_figures_fail_on_a_stopped_clock():
    t = np.linspace(0, 1.6e-9, 16001)
    flat = np.zeros_like(t)
    tran = {"time": t, "v(outpa_0)": clock(t, 5e9, 0.5), "v(outna_0)": clock(t, 5e9, 0.5, 0.5),
            "v(outpb_0)": clock(t, 5e9, 0.5), "v(outnb_0)": clock(t, 5e9, 0.5, 0.5),
            "v(clka_0)": flat, "v(clkout_0)": clock(t, 5e9, 0.5)}
    with pytest.raises(ValueError):
        buffer.sample_figures(tran, 0, VDD, 1.05e-9, 1.6e-9)


def test_sample_figures_report_a_duty_still_moving():
    t = np.linspace(0, 1.7e-9, 170001)
    steady = clock(t, 5e9, 0.5)
    moving = np.where(t < 1.4e-9, clock(t, 5e9, 0.53), clock(t, 5e9, 0.5))
    tran = {"time": t, "v(outpa_0)": steady, "v(outna_0)": clock(t, 5e9, 0.5, 0.5),
            "v(outpb_0)": steady, "v(outnb_0)": clock(t, 5e9, 0.5, 0.5),
            "v(clka_0)": steady, "v(clkout_0)": moving}
    assert buffer.sample_figures(tran, 0, VDD, 1.05e-9, 1.7e-9)["spread"] == pytest.approx(3.0, abs=0.05)
    tran["v(clkout_0)"] = steady
    assert buffer.sample_figures(tran, 0, VDD, 1.05e-9, 1.7e-9)["spread"] == pytest.approx(0.0, abs=0.05)


def test_sample_figures_mark_a_single_period_as_unsettled():
    t = np.linspace(0, 1.7e-9, 170001)
    tran = {"time": t, "v(outpa_0)": clock(t, 5e9, 0.5), "v(outna_0)": clock(t, 5e9, 0.5, 0.5),
            "v(outpb_0)": clock(t, 5e9, 0.5), "v(outnb_0)": clock(t, 5e9, 0.5, 0.5),
            "v(clka_0)": clock(t, 5e9, 0.5), "v(clkout_0)": clock(t, 5e9, 0.5)}
    assert buffer.sample_figures(tran, 0, VDD, 1.35e-9, 1.65e-9)["spread"] == np.inf


def running_plot():
    t = np.linspace(0, 1e-9, 11)
    clka = np.array([0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.35])
    clkout = np.array([0.7, 0.7, 0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7, 0.7])
    return {"time": t, "v(clka_0)": clka, "v(clkout_0)": clkout,
            "v(outpa_0)": t * 1e9, "v(outnb_0)": 1 - t * 1e9, "v(xringa_0.p2)": t * 2e9,
            "v(xbuffera_0.ya)": t * 3e9, "v(xdividera_0.p0)": t * 4e9, "v(vringa_0)": t * 5e9,
            "v(pbias_0)": np.full(11, 0.26), "v(xbias_0.x_0a)": np.full(11, 0.3),
            "v(xringb_0.xsource.xof)": np.full(11, 0.6), "v(xvtoi_0.n1)": np.full(11, 0.2),
            "v(n.xbuffera_0.ndrv_p#d)": t, "v(vdd)": np.full(11, 0.7), "v(outpa_1)": t}


def test_running_state_takes_the_last_whole_point_ahead_of_both_rising_edges():
    voltages, lead = buffer.running_state(running_plot(), VDD)

    # 1.0 ns has clka at vdd/2, clka rises 0.05 ns after 0.8 ns and clkout 0.05 ns after 0.7 ns,
    # so 0.6 ns is taken, 0.25 ns ahead of clka's rise
    assert voltages["outpa_0"] == pytest.approx(0.6)
    assert voltages["xdividera_0.p0"] == pytest.approx(2.4)
    assert voltages["vringa_0"] == pytest.approx(3.0)
    assert voltages["clka_0"] == pytest.approx(0.7)
    assert lead == pytest.approx(0.25e-9)


def test_running_state_rejects_a_clock_that_stops_rising():
    plot = running_plot()
    plot["v(clka_0)"] = np.array([0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7, 0.7, 0.7, 0.7, 0.7])
    with pytest.raises(buffer.BenchError):
        buffer.running_state(plot, VDD)


def test_seeded_stop_takes_two_periods_of_the_slower_ring():
    assert buffer.seeded_stop(0.1e-9, 5e9, 4e9) == pytest.approx(0.63e-9)
    assert buffer.seeded_stop(0.1e-9, 4e9, 5e9) == pytest.approx(0.63e-9)
    assert buffer.seeded_stop(0.2e-9, 5e9, 5e9) == pytest.approx(0.626e-9)


def test_seeded_stop_is_written_in_the_deck_as_it_is_read():
    stop = buffer.seeded_stop(0.1234567e-9, 4.93e9, 4.95e9)
    assert stop == pytest.approx(0.1234567e-9 + 2 * 1.04 / 4.93e9 + 0.01e-9, abs=1e-12)
    assert abs(float(f"{stop:.6g}") - stop) <= 1e-9 * stop


def test_seeded_stop_rejects_a_missing_lead_or_ring():
    with pytest.raises(buffer.BenchError):
        buffer.seeded_stop(0.0, 5e9, 5e9)
    with pytest.raises(buffer.BenchError):
        buffer.seeded_stop(0.1e-9, 5e9, 0.0)


def test_running_state_keeps_own_nodes_only():
    voltages, _ = buffer.running_state(running_plot(), VDD)
    assert voltages["pbias_0"] == pytest.approx(0.26)
    assert voltages["xringb_0.xsource.xof"] == pytest.approx(0.6)
    for left_out in ("n.xbuffera_0.ndrv_p#d", "vdd", "outpa_1"):
        assert left_out not in voltages


def test_running_state_rejects_clocks_that_never_reach_a_level():
    plot = running_plot()
    plot["v(clkout_0)"] = np.full(11, 0.35)
    with pytest.raises(buffer.BenchError):
        buffer.running_state(plot, VDD)


def test_running_state_rejects_a_run_without_the_divider():
    plot = running_plot()
    del plot["v(xdividera_0.p0)"]
    with pytest.raises(buffer.BenchError):
        buffer.running_state(plot, VDD)
    del plot["v(clka_0)"]
    with pytest.raises(buffer.BenchError):
        buffer.running_state(plot, VDD)


def test_seeded_deck_holds_every_sample_in_the_running_state(tmp_path):
    running = {"outpa_0": 0.1, "xdividera_0.p0": 0.7, "vringb_0": 0.4, "pbias_0": 0.26,
               "xringa_0.xsource.gc2": 0.5, "xvtoi_0.n1": 0.2}
    text = buffer.deck(tmp_path / "h.sp", tmp_path / "n.sp", 14, 3, 5, 1, 0.75e-9, running=running)
    assert ".ic v(xdividera_2.p0)=0.70000" in text
    assert ".ic v(outpa_1)=0.10000" in text
    assert ".ic v(vringb_2)=0.40000" in text
    assert ".ic v(pbias_1)=0.26000" in text
    assert ".ic v(xringa_2.xsource.gc2)=0.50000" in text
    assert ".ic v(xvtoi_0.n1)=0.20000" in text
    assert "uic" not in text
    assert "Rdiv" not in text
    assert ".option seed=5" in text
