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
EDGE = 15e-12

# gap readings: pulses a reference period apart, the last LOCK_SHIFT late so that the last two meet
# ring B at different lags and their steps place the lock-phase fall, then a gap whose sample clocks
# land on chosen points of ring B's free-running falls; a line through the falls leaves out RESTART
# periods after each pulse
GAP_PULSES = 3
LOCK_SHIFT = 12e-12
LOCK_SPREAD = 4e-12
RESTART = 1.5
GAP_SETTLE = 1e-9
GAP_SPACING = 0.4e-9
GAP_TARGETS = tuple(round(-9e-12 + 1.5e-12 * k, 15) for k in range(13))
GAP_READ = 0.3e-9
GAP_RESOLUTION = 3e-12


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


def side_schedule(first, edge_error, ratio, frequency):
    """Reference edges of a locked run: LOCK_PERIODS periods at edge_error."""
    period = period_for(edge_error, ratio, frequency)
    return first + period * np.arange(LOCK_PERIODS + 1)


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


# gap readings

def fall_line(falls, start, stop):
    """Origin and period of a line through the falls between start and stop, each numbered by whole
    periods from the first."""
    falls = np.asarray(falls, dtype=float)
    inside = falls[(falls > start) & (falls < stop)]
    if inside.size < 3:
        raise ValueError(f"{inside.size} falls of outp between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                         "fewer than three")
    gaps = np.diff(inside)
    guess = float(np.median(gaps))
    if np.any(np.abs(gaps / guess - 1) > 0.2):
        raise ValueError(f"outp's falls between {start * 1e9:.3f} and {stop * 1e9:.3f} ns are not periodic")
    index = np.round((inside - inside[0]) / guess)
    period, origin = np.polyfit(index, inside, 1)
    return float(origin), float(period)


def nearest_fall(line, instant):
    origin, period = line
    return origin + round((instant - origin) / period) * period


def pulse_step(falls, pulses, samples, k):
    """Lag of ring B's fall behind the sample clock at pulse k, and the step that the pulse made.

    The falls before pulse k, projected to its sample, give the fall there, and the falls after it,
    projected back, the step, + when the pulse moved ring B later.
    """
    pulses = np.asarray(pulses, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if not 1 <= k < pulses.size or samples.size != pulses.size:
        raise ValueError(f"pulse {k} of {pulses.size} with {samples.size} sample clocks")
    guess = float(np.median(np.diff(falls)))
    before = fall_line(falls, pulses[k - 1] + RESTART * guess, samples[k] - guess / 2)
    after = fall_line(falls, pulses[k] + RESTART * guess,
                      pulses[k + 1] - guess / 2 if k + 1 < pulses.size else np.inf)
    fall = nearest_fall(before, samples[k])
    moved = nearest_fall(after, fall) - fall
    if abs(moved) > before[1] / 4:
        raise ValueError(f"pulse {k} moved ring B by {moved * 1e12:.1f} ps, which is no lock")
    return fall - samples[k], moved, before[1]


def lock_skew(lags, steps, spread=LOCK_SPREAD):
    """The sample clock's lag behind the lock-phase fall, + when the sample follows, and the share.

    A pulse takes back a share of the fall's distance from the lock phase, so the steps of two pulses
    at lags at least spread apart lie on a line that crosses zero at the lock-phase fall.
    """
    lags = np.asarray(lags, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if lags.size < 2 or steps.size != lags.size or np.any(~np.isfinite(lags)) or np.any(~np.isfinite(steps)):
        raise ValueError("the pulses' lags and steps are missing or garbled")
    if np.ptp(lags) < spread:
        raise ValueError(f"the pulses met ring B within {np.ptp(lags) * 1e12:.1f} ps of each other, "
                         f"not {spread * 1e12:.0f} ps apart")
    slope, intercept = np.polyfit(lags, steps, 1)
    share = -float(slope)
    # the single pulses' share lies near 0.9 at every corner; far below it the lock lies beyond the
    # straight part of the transfer
    if not 0.7 < share <= 1.2:
        raise ValueError(f"a pulse takes back {share:.2f} of ring B's offset, which is no lock")
    return float(intercept / slope), share


def gap_edges(line, delay, targets, after, spacing=GAP_SPACING):
    """Reference edges whose sample clocks fall target seconds before a fall of the line, + for a
    sample ahead of the fall, the first at least after and each at least spacing after the last.
    delay runs from a reference edge to its sample clock."""
    origin, period = line
    edges = []
    last = after - spacing
    for target in targets:
        fall = nearest_fall(line, last + spacing + delay + target)
        while fall - target - delay < last + spacing:
            fall += period
        edges.append(fall - target - delay)
        last = edges[-1]
    return np.array(edges)


def gap_readings(falls, samples, late_at, vdd, free):
    """(fall minus sample clock, reading) at each sample, the fall projected from ring B's free-running
    falls before it, from free on. late_at holds late read after each sample; a level between
    0.2 and 0.8 vdd is no decision."""
    samples = np.asarray(samples, dtype=float)
    late_at = np.asarray(late_at, dtype=float)
    if samples.size == 0 or late_at.size != samples.size:
        raise ValueError(f"{samples.size} samples and {late_at.size} readings")
    if np.any((late_at > 0.2 * vdd) & (late_at < 0.8 * vdd)):
        raise ValueError("late holds no decision after a gap's sample")
    # each from the four falls before it, since the last sample's own pulse moves the falls after it
    guess = float(np.median(np.diff(falls)))
    lags = np.array([nearest_fall(fall_line(falls, max(sample - 4.5 * guess, free), sample - guess / 2), sample)
                     - sample for sample in samples])
    return lags, (late_at > 0.5 * vdd).astype(int)


def flip(lags, readings, resolution=GAP_RESOLUTION):
    """Lag of the fall behind the sample at which the reading turns from 0 to late, the midpoint of
    the closest pair that brackets it. Readings that do not make one step, or a step that the lags
    do not bracket within resolution, fail."""
    lags = np.asarray(lags, dtype=float)
    readings = np.asarray(readings)
    if lags.size < 2 or readings.size != lags.size or np.any(~np.isfinite(lags)):
        raise ValueError("the gap readings are missing or garbled")
    order = np.argsort(lags)
    lags, readings = lags[order], readings[order]
    if np.any(np.diff(readings) < 0):
        raise ValueError("the readings are not one step from early to late: " +
                         ", ".join(f"{lag * 1e12:+.1f} ps {int(r)}" for lag, r in zip(lags, readings)))
    if readings[0] != 0 or readings[-1] != 1:
        raise ValueError(f"the lags {lags[0] * 1e12:+.1f} to {lags[-1] * 1e12:+.1f} ps read "
                         f"{'late' if readings[0] else 'early'} throughout")
    step = int(np.argmax(readings))
    low, high = lags[step - 1], lags[step]
    if high - low > resolution:
        raise ValueError(f"the reading turns between {low * 1e12:+.1f} and {high * 1e12:+.1f} ps, "
                         f"wider than {resolution * 1e12:.1f} ps")
    return float((low + high) / 2)
