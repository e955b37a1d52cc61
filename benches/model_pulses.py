import numpy as np

from talring import clkout, injection, params

# single pulses after the shift pulses, alternating side: two small offsets for the share, then
# rising offsets for the transfer's largest correction on each side
SMALL_OFFSETS = (0.05, 0.1)
LARGE_OFFSETS = (0.3, 0.38, 0.42, 0.45, 0.48)
SPACING = 4
SMALL_LIMIT = 0.15

# locked runs on clkout
LOCK_PERIODS = 8
WALK_PERIODS = 4
WALK_LIMIT = 0.1e-12
INSIDE = (0.95, 0.85, 0.75)
TABLE_PERIODS = 2
READ_AFTER = 1e-9
EDGE = 15e-12


def transfer_offsets():
    """Planned offsets of the single pulses, in ring cycles, + when ring B is ahead."""
    planned = []
    for offset in SMALL_OFFSETS + LARGE_OFFSETS:
        planned += [offset, -offset]
    return np.array(planned)


def reference_points(edges, highs, vdd):
    """PWL points of the bench inverter's input: each falling edge gives a rising reference edge."""
    edges = np.asarray(edges, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if edges.size == 0 or highs.size != edges.size:
        raise ValueError(f"{edges.size} reference edges and {highs.size} high times")
    if np.any(highs < 2 * EDGE):
        raise ValueError("a reference high time is shorter than its two edges")
    ends = edges + highs
    if np.any(ends[:-1] + EDGE >= edges[1:] - EDGE) or edges[0] < EDGE:
        raise ValueError("a reference pulse runs into the next edge")
    points = [(0.0, vdd)]
    for edge, end in zip(edges, ends):
        points += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0), (end - EDGE / 2, 0.0), (end + EDGE / 2, vdd)]
    return points


def high_times(edges, longest):
    """High time of each reference pulse: longest, or under half the gap to the next edge."""
    edges = np.asarray(edges, dtype=float)
    gaps = np.append(np.diff(edges), np.inf)
    return np.minimum(longest, 0.45 * gaps)


def fit_share(offsets, steps, limit=SMALL_LIMIT):
    """Share of a small offset that one pulse takes back, the least-squares slope of the step
    against the offset over the pulses within limit cycles of the lock phase."""
    offsets = np.asarray(offsets, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if offsets.size != steps.size or np.any(~np.isfinite(offsets)) or np.any(~np.isfinite(steps)):
        raise ValueError("the offsets and steps of the share fit are garbled")
    small = np.abs(offsets) <= limit
    if not (np.any(small & (offsets > 0.02)) and np.any(small & (offsets < -0.02))):
        raise ValueError(f"the share needs a pulse on each side between 0.02 and {limit} cycle")
    share = float(-np.sum(steps[small] * offsets[small]) / np.sum(offsets[small] ** 2))
    if not 0 < share <= 1.2:
        raise ValueError(f"a pulse takes back {share:.3f} of a small offset, which is no lock")
    return min(share, 1.0)


def transfer(rising, pulses, period):
    """Phase transfer of the single pulses: lock phase, offsets, steps, the small-offset share and the
    largest correction on each side in cycles."""
    phases, steps = injection.phase_transfer(rising, pulses, period)
    lock = injection.lock_phase(phases, steps)
    offsets, fractions = injection.corrections(phases, steps, lock)
    fast, slow = injection.largest_corrections(offsets, steps)
    if fast <= 0 or slow <= 0:
        raise ValueError(f"no pulse corrected one side (largest corrections {fast:.3f} fast, {slow:.3f} slow)")
    return {"lock": lock, "offsets": offsets, "steps": steps, "fractions": fractions,
            "share": fit_share(offsets, steps), "fast": fast, "slow": slow}


def period_for(error, ratio, frequency):
    """Reference period at which a ring at frequency runs error fast against ratio times the reference."""
    return ratio * (1 + error) / frequency


def side_schedule(first, edge_error, table, ratio, frequency):
    """Reference edges of a locked run: LOCK_PERIODS periods at edge_error, then TABLE_PERIODS at each
    table offset (fractions). Returns the edges and, for each table offset, its settled pulse."""
    periods = [period_for(edge_error, ratio, frequency)] * LOCK_PERIODS
    read = []
    for error in table:
        periods += [period_for(error, ratio, frequency)] * TABLE_PERIODS
        read.append(len(periods))
    edges = first + np.concatenate([[0.0], np.cumsum(periods)])
    return edges, read


def judge_lock(t, clock, reference, vdd, ratio, period):
    """Count of clkout's full-swing rising edges over LOCK_PERIODS reference periods from ring B's
    restart after the first pulse, the phase walk over the last WALK_PERIODS, and the narrowest
    high and low time. reference holds the LOCK_PERIODS + 1 edges of the run's lock segment."""
    reference = np.asarray(reference, dtype=float)
    if reference.size != LOCK_PERIODS + 1:
        raise ValueError(f"{reference.size} reference edges, not the {LOCK_PERIODS + 1} of a lock segment")
    rise = clkout.edges(t, clock, vdd, "rise")
    fall = clkout.edges(t, clock, vdd, "fall")
    if rise.size < 3 or fall.size < 3:
        raise ValueError("clkout gives no full-swing clock")
    count = injection.count_after_restart(rise, reference, LOCK_PERIODS, period)
    walk = clkout.phase_walk(rise, reference, WALK_PERIODS)
    inside = (rise > reference[1]) & (rise < reference[-1])
    high, low = clkout.narrowest(rise[inside], fall[(fall > reference[1]) & (fall < reference[-1])])
    return {"count": count, "walk": walk, "high": high, "low": low,
            "locked": count == LOCK_PERIODS * ratio and walk < WALK_LIMIT}


def late_readings(t, late, pulses, vdd):
    """late, 1 or 0, READ_AFTER each pulse."""
    t = np.asarray(t, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if pulses.size == 0 or pulses[-1] + READ_AFTER > t[-1]:
        raise ValueError("the run ends before late settles after its last pulse")
    return (np.interp(pulses + READ_AFTER, t, late) > vdd / 2).astype(int)


def confirmed(runs):
    """Largest error, as a size, of the runs that held their lock, and 0 where none did."""
    held = [abs(error) for error, result in runs if result["locked"]]
    return max(held) if held else 0.0


def carried(edge, ratio, mids, fref):
    """A lock edge measured at ratio, carried to every band as the same share of the full reset's
    bound 1 / (2 N) at the band's own ratio."""
    if not 0 < edge <= 1 / (2 * ratio):
        raise ValueError(f"a lock edge of {edge:.6g} at N = {ratio} is not a share of the full reset's bound")
    return np.array([edge * ratio / params.own_ratio(mid, fref) for mid in mids])


def model_edge(values, band, ratio):
    """The model's lock edges (fast, slow) at a ratio in a band, from the parameter file: the
    largest correction of one pulse on each side, N_K lock_K at the band's own ratio, over N."""
    own = params.own_ratio(values[f"fa_mid_{band:02d}"], values["fref_hz"])
    return tuple(min(own * values[f"lock_{side}_{band:02d}"], 0.5) / ratio for side in ("fast", "slow"))


def wrong_signs(readings):
    """Table readings that give the wrong sign: late at a fast offset or not late at a slow one."""
    return sum(1 for offset, late in readings.items() if (offset > 0) == (late >= 0.5))
