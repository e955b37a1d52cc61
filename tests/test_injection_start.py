import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import injection as bench  # noqa: E402
from talring import injection  # noqa: E402

PERIOD = 200e-12


def locked_edges(pulses, regular, squeezed, first_squeezed=False, lost=None):
    """Rising edges of a ring reset by each pulse, restarting 0.6 period after it.

    regular edges follow the restart one period apart, and with squeezed an
    edge due just after a pulse comes 0.1 period after it, before the reset,
    as a slow locked ring's does. The first pulse squeezes one only with
    first_squeezed. lost drops the restart edge of that pulse.
    """
    edges = list(pulses[0] - PERIOD * np.arange(6, 0, -1) + 0.95 * PERIOD)
    for index, pulse in enumerate(pulses):
        if squeezed and (index or first_squeezed):
            edges.append(pulse + 0.1 * PERIOD)
        restart = pulse + 0.6 * PERIOD + PERIOD * np.arange(regular)
        edges += list(restart[1:] if index == lost else restart)
    return np.array(edges)


REFERENCE = 20 * PERIOD


def test_count_after_restart_gives_the_ratio_a_period():
    pulses = 1e-9 + REFERENCE * np.arange(5)
    edges = locked_edges(pulses, 20, False)
    assert injection.count_after_restart(edges, pulses, 4, PERIOD) == 80
    assert injection.count_after_restart(edges, pulses, 2, PERIOD) == 40


def test_first_pulse_phase_does_not_move_the_count():
    # a slow ring whose edge is squeezed in at every later pulse gives 19 + 1 edges a period,
    # while a count from the first reference edge misses the first pulse's
    pulses = 1e-9 + 19.5 * PERIOD * np.arange(5)
    edges = locked_edges(pulses, 19, True)
    assert injection.count_after_restart(edges, pulses, 4, PERIOD) == 80
    assert injection.count_locked(edges, pulses, 4) == 79
    assert injection.count_after_restart(locked_edges(pulses, 19, True, first_squeezed=True),
                                         pulses, 4, PERIOD) == 80


def test_lost_edge_shows_in_the_count():
    pulses = 1e-9 + REFERENCE * np.arange(5)
    assert injection.count_after_restart(locked_edges(pulses, 20, False, lost=2), pulses, 4, PERIOD) == 79


def test_count_needs_the_restart_and_the_whole_window():
    pulses = 1e-9 + REFERENCE * np.arange(5)
    edges = locked_edges(pulses, 20, False)
    with pytest.raises(ValueError, match="cover"):
        injection.count_after_restart(edges[edges < pulses[-1]], pulses, 4, PERIOD)
    with pytest.raises(ValueError, match="1.5 periods"):
        injection.count_after_restart(edges[(edges < pulses[0]) | (edges > pulses[0] + 2 * PERIOD)],
                                      pulses, 4, PERIOD)
    with pytest.raises(ValueError, match="fewer than"):
        injection.count_after_restart(edges, pulses[:4], 4, PERIOD)


@pytest.mark.parametrize("case", ["nan", "unsorted", "zero period", "no cycles"])
def test_count_after_restart_rejects_garbled_input(case):
    pulses = 1e-9 + REFERENCE * np.arange(5)
    arguments = {"edges": locked_edges(pulses, 20, False), "reference": pulses, "cycles": 4, "period": PERIOD}
    if case == "nan":
        arguments["edges"] = np.where(np.arange(arguments["edges"].size) == 30, np.nan, arguments["edges"])
    elif case == "unsorted":
        arguments["reference"] = pulses[::-1]
    elif case == "zero period":
        arguments["period"] = 0.0
    else:
        arguments["cycles"] = 0
    with pytest.raises(ValueError):
        injection.count_after_restart(**arguments)


def test_starting_point_keeps_node_voltages_only():
    tran = {"time": np.array([0.0, 1e-13]), "v(vdd)": np.array([0.7, 0.7]),
            "v(xp0.xringa.n2)": np.array([0.21, 0.3]), "v(n.xp0.nlate_n#t)": np.array([0.1, 0.1]),
            "i(vsupply)": np.array([-1e-3, -1e-3]), "v(outpa_p0)": np.array([0.0, 0.01])}
    assert bench.starting_point(tran) == {"vdd": 0.7, "xp0.xringa.n2": 0.21, "outpa_p0": 0.0}
    with pytest.raises(bench.BenchError):
        bench.starting_point({"time": np.zeros(2), "i(vsupply)": np.zeros(2)})


def test_renamed_moves_inner_and_outer_nodes_to_the_other_pair():
    values = {"vdd": 0.7, "xp0.xringb.n2": 0.2, "outpa_p0": 0.0, "cin0_p0": 0.7, "xp01.x": 1.0}
    assert bench.renamed(values, "p0", "p2") == {"vdd": 0.7, "xp2.xringb.n2": 0.2, "outpa_p2": 0.0,
                                                 "cin0_p2": 0.7, "xp01.x": 1.0}


def test_nodeset_lines_hold_every_node_once():
    values = {f"n{index}": index / 100 for index in range(17)}
    lines = bench.nodeset(values)
    assert len(lines) == 3 and all(line.startswith(".nodeset ") for line in lines)
    items = " ".join(line[len(".nodeset "):] for line in lines).split()
    assert sorted(items) == sorted(f"v(n{index})={index / 100:.6g}" for index in range(17))


def test_pair_nodes_keep_one_pair_and_the_shared_nets():
    values = {"vdd": 0.7, "vctrl": 0.35, "cin0_p0": 0.0, "cin0_p1": 0.7, "cin0_p12": 0.7,
              "xp0.xringa.n2": 0.1, "xp1.xringa.n2": 0.2, "xp12.xringa.n2": 0.3}
    assert bench.pair_nodes(values, "p1") == {"vdd": 0.7, "vctrl": 0.35, "cin0_p1": 0.7, "xp1.xringa.n2": 0.2}
    moved = bench.renamed(bench.pair_nodes(values, "p1"), "p1", "p0")
    assert moved == {"vdd": 0.7, "vctrl": 0.35, "cin0_p0": 0.7, "xp0.xringa.n2": 0.2}
