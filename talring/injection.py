import numpy as np

from talring.measure import _count, _edges, _scalar, _vector, _waveform


def _period(period):
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError(f"period must be positive, not {period!r}")
    return period


def wrap(cycles):
    """Phase in cycles folded into [-0.5, 0.5)."""
    return (np.asarray(cycles, dtype=float) + 0.5) % 1.0 - 0.5


def _line(edges, period):
    """Time of the last of a train of edges one period apart, fitted to all of them."""
    spacing = np.diff(edges) / period
    if np.any(np.abs(spacing - 1) > 0.25):
        raise ValueError("the edges around a pulse are not one period apart; an edge is missing or extra")
    count = np.arange(edges.size) - (edges.size - 1)
    return float(np.mean(edges - count * period))


def phase_transfer(edges, pulses, period, before=2, skip=1.5, after=2):
    """Ring phase at each pulse and the phase step that the pulse made, both in cycles.

    edges are the ring's rising edges and pulses the times of the pulses, both
    in s, and period the ring's free-running period. The before edges just
    ahead of each pulse give the ring's phase at the pulse, the fraction of a
    cycle since its last rising edge. The after edges, the first of them at
    least skip periods past the pulse, give the phase after it. The step is
    positive when the pulse moved the edges earlier (an advance). It is counted
    edge by edge and not folded, so a pulse that swallows a rising edge shows
    as a retard of more than the missing part of a cycle, and one that adds an
    edge as an advance. Every pulse needs its edges clear of the pulses either
    side.
    """
    edges = _edges("edges", edges)
    pulses = _edges("pulses", pulses)
    period = _period(period)
    before = _count("before", before, 2)
    after = _count("after", after, 2)
    skip = _scalar("skip", skip)
    phases, steps = [], []
    for index, pulse in enumerate(pulses):
        earlier = pulses[index - 1] if index else -np.inf
        later = pulses[index + 1] if index + 1 < pulses.size else np.inf
        ahead = np.flatnonzero((edges < pulse) & (edges > earlier))[-before:]
        behind = np.flatnonzero((edges > pulse + skip * period) & (edges < later))[:after]
        if ahead.size < before or behind.size < after:
            raise ValueError(f"pulse {index} at {pulse:.6g} s has {ahead.size} edges before it and "
                             f"{behind.size} after it, not {before} and {after}")
        last = _line(edges[ahead], period)
        first = _line(edges[behind][::-1], -period)
        cycles = behind[0] - ahead[-1]
        phases.append(((pulse - last) / period) % 1.0)
        steps.append((last + cycles * period - first) / period)
    return np.array(phases), np.array(steps)


def lock_phase(phases, steps):
    """Ring phase at which a pulse leaves it alone, in cycles.

    It is the zero of the step that falls with the phase, interpolated between
    the two neighbouring points (in phase order, round the cycle) whose steps
    change sign from an advance to a retard. Where the step jumps by half a
    cycle or more between two points it wraps round rather than crosses, and
    does not count.
    """
    phases = _vector("phases", phases)
    steps = _vector("steps", steps)
    if phases.size != steps.size:
        raise ValueError(f"{phases.size} phases but {steps.size} steps")
    if phases.size < 3:
        raise ValueError("a lock phase needs at least three pulses")
    order = np.argsort(phases)
    phases, steps = phases[order], steps[order]
    found = []
    for index in range(phases.size):
        following = (index + 1) % phases.size
        first, second = steps[index], steps[following]
        if first > 0 >= second and first - second < 0.5:
            gap = (phases[following] - phases[index]) % 1.0
            found.append((phases[index] + gap * first / (first - second)) % 1.0)
    if len(found) != 1:
        raise ValueError(f"the phase transfer crosses zero falling {len(found)} times, not once")
    return found[0]


def corrections(phases, steps, lock):
    """Offsets from the lock phase (positive when the ring is ahead, that is fast) and the
    fraction of each offset that the pulse took back."""
    phases = _vector("phases", phases)
    steps = _vector("steps", steps)
    if phases.size != steps.size:
        raise ValueError(f"{phases.size} phases but {steps.size} steps")
    lock = _scalar("lock", lock)
    offsets = wrap(phases - lock)
    with np.errstate(divide="ignore", invalid="ignore"):
        fractions = np.where(offsets != 0, -steps / offsets, np.nan)
    return offsets, fractions


def largest_corrections(offsets, steps):
    """The largest retard of a ring that was ahead and the largest advance of one that was behind,
    in cycles, (fast, slow).

    A side with no offset, or whose pulses all pushed the wrong way, gives 0.
    """
    offsets = _vector("offsets", offsets)
    steps = _vector("steps", steps)
    if offsets.size != steps.size:
        raise ValueError(f"{offsets.size} offsets but {steps.size} steps")
    fast = -steps[offsets > 0]
    slow = steps[offsets < 0]
    return (max(float(fast.max()), 0.0) if fast.size else 0.0,
            max(float(slow.max()), 0.0) if slow.size else 0.0)


def schedule(offsets, period, first, periods):
    """Reference edge times that put each pulse at the given offset from the last one's lock phase.

    A pulse that resets the ring leaves it at the lock phase, so an edge
    periods + offset ring periods after the one before meets the ring offset
    cycles from it. The first edge, at first, meets the ring wherever it is.
    """
    offsets = _vector("offsets", offsets)
    period = _period(period)
    first = _scalar("first", first)
    periods = _count("periods", periods, 2)
    if np.any(np.abs(offsets) >= 0.5):
        raise ValueError("an offset must lie within half a cycle")
    return first + np.concatenate([[0.0], np.cumsum((periods + offsets) * period)])


def count_locked(edges, reference, cycles):
    """Rising edges of the ring over the last cycles reference periods, from a reference edge."""
    edges = _edges("edges", edges)
    reference = _edges("reference", reference)
    cycles = _count("cycles", cycles, 1)
    if reference.size < cycles + 1:
        raise ValueError(f"{reference.size} reference edges, fewer than the {cycles + 1} needed")
    start, stop = reference[-cycles - 1], reference[-1]
    if edges[0] > start or edges[-1] < stop - 2 * np.median(np.diff(edges)):
        raise ValueError("the ring's edges do not cover the counting window")
    return int(np.searchsorted(edges, stop, "left") - np.searchsorted(edges, start, "left"))


def between_pulses(edges, pulses, period, ratio, skip=1.5):
    """Fractional frequency change of a pulsed ring between its pulses, against its free-running period.

    edges are the ring's rising edges and pulses the reference edges, both in
    s, and period the ring's free-running period. Between each two pulses the
    ring must give exactly ratio rising edges. The spacing counts from the
    first edge at least skip periods after a pulse to the last edge before the
    next, as the lines of phase_transfer do: the restart from the forced state
    is part of a pulse's phase step, taken back at the lock phase, and not a
    change of the ring's frequency. Negative means slower.
    """
    edges = _edges("edges", edges)
    pulses = _edges("pulses", pulses)
    period = _period(period)
    ratio = _count("ratio", ratio, 3)
    skip = _scalar("skip", skip)
    if pulses.size < 2:
        raise ValueError("a frequency between pulses needs at least two pulses")
    spacings = []
    for start, stop in zip(pulses[:-1], pulses[1:]):
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size != ratio:
            raise ValueError(f"the ring gave {inside.size} rising edges between the pulses at "
                             f"{start:.6g} s and {stop:.6g} s, not {ratio}")
        counted = inside[inside > start + skip * period]
        if counted.size < ratio // 2:
            raise ValueError(f"only {counted.size} edges lie more than {skip} periods after the pulse at "
                             f"{start:.6g} s")
        spacings.append(np.diff(counted))
    return period / float(np.mean(np.concatenate(spacings))) - 1


def trim_code(error, step, lowest=-32, highest=31):
    """The trim code nearest to cancelling a fractional frequency error, given the gain a code."""
    error = _scalar("error", error)
    step = _scalar("step", step)
    if step == 0:
        raise ValueError("the trim step is zero")
    return int(np.clip(np.round(-error / step), lowest, highest))


def count_after_restart(edges, reference, cycles, period):
    """Rising edges of a pulsed ring over cycles reference periods, from its restart after the first pulse.

    A pulse sets the ring's state whatever its phase, so the ring's first
    rising edge more than half a ring period after the first reference edge
    comes a fixed time after it, and the count runs from a quarter period
    before that edge. The window sits between edges at both ends, and a ring
    that holds its lock gives exactly cycles times its ratio whatever phase
    the first pulse met it at.
    """
    edges = _edges("edges", edges)
    reference = _edges("reference", reference)
    cycles = _count("cycles", cycles, 1)
    period = _period(period)
    if reference.size < cycles + 1:
        raise ValueError(f"{reference.size} reference edges, fewer than the {cycles + 1} needed")
    restart = edges[edges > reference[0] + period / 2]
    if restart.size == 0 or restart[0] > reference[0] + 1.5 * period:
        raise ValueError("the ring gives no rising edge within 1.5 periods after the first pulse")
    start = restart[0] - period / 4
    stop = start + reference[cycles] - reference[0]
    if edges[0] > start or edges[-1] < stop:
        raise ValueError("the ring's edges do not cover the counting window")
    return int(np.searchsorted(edges, stop, "left") - np.searchsorted(edges, start, "left"))


def lock_range(sides):
    """The smaller of the fast and slow errors that a locked run confirmed, as a fraction.

    sides maps fast and slow each to the largest error at which ring B's
    count came out exact, 0 where no run on that side did.
    """
    missing = {"fast", "slow"} - set(sides)
    if missing:
        raise ValueError(f"no confirmed error on the {' and '.join(sorted(missing))} side")
    values = [_scalar(side, sides[side]) for side in ("fast", "slow")]
    if min(values) < 0:
        raise ValueError(f"a confirmed error is a size and cannot be negative, not {min(values)!r}")
    return min(values)


def steady_offset(offsets, steps, correction):
    """Offset from the lock phase at which one pulse makes a given correction, in cycles.

    correction is the step that a locked ring needs each period, an advance
    (+) for a slow ring and a retard (-) for a fast one. The search walks the
    transfer's offsets on that side (negative offsets for an advance) out
    from the lock phase and interpolates where the step first reaches the
    correction, starting from no step at no offset. It raises where no offset
    on that side reaches it.
    """
    offsets = _vector("offsets", offsets)
    steps = _vector("steps", steps)
    if offsets.size != steps.size:
        raise ValueError(f"{offsets.size} offsets but {steps.size} steps")
    correction = _scalar("correction", correction)
    if correction == 0:
        raise ValueError("a correction of zero has no side")
    side = -np.sign(correction)
    chosen = np.flatnonzero(np.sign(offsets) == side)
    chosen = chosen[np.argsort(np.abs(offsets[chosen]))]
    sizes = np.concatenate([[0.0], np.abs(offsets[chosen])])
    made = np.concatenate([[0.0], np.sign(correction) * steps[chosen]])
    needed = abs(correction)
    for index in range(1, sizes.size):
        if made[index] >= needed:
            low, high = made[index - 1], made[index]
            share = (needed - low) / (high - low) if high > low else 1.0
            return float(side * (sizes[index - 1] + share * (sizes[index] - sizes[index - 1])))
    raise ValueError(f"no offset on the {'slow' if side < 0 else 'fast'} side makes a step of {needed:.4g} cycle")


def phase_time(edges, period, phase, after):
    """First time from after at which a free-running ring is phase cycles past a rising edge.

    The ring's phase comes from a line through its rising edges at the given
    period, so a time past the last edge is extrapolated.
    """
    edges = _edges("edges", edges)
    period = _period(period)
    phase = _scalar("phase", phase)
    after = _scalar("after", after)
    if not 0 <= phase < 1:
        raise ValueError(f"a phase lies in [0, 1), not {phase!r}")
    if edges.size < 2:
        raise ValueError("a ring's phase needs at least two rising edges")
    origin = _line(edges, period)
    cycles = np.ceil((after - origin) / period - phase)
    return float(origin + (cycles + phase) * period)


def late_samples(t, late, pulses, sampled, delay, vdd):
    """The track flop's output after chosen pulses, 1 for high, read delay seconds after each.

    sampled holds indices into pulses. A level between 0.2 and 0.8 vdd is no
    decision and raises, as does a read past the end of the run.
    """
    t, late = _waveform(t, late, "late")
    pulses = _edges("pulses", pulses)
    delay = _scalar("delay", delay)
    vdd = _scalar("vdd", vdd)
    if vdd <= 0 or delay <= 0:
        raise ValueError(f"vdd and delay must be positive, not {vdd!r} and {delay!r}")
    result = []
    for index in sampled:
        if not 0 <= index < pulses.size:
            raise ValueError(f"pulse {index} is not among the {pulses.size} pulses")
        instant = pulses[index] + delay
        if instant > t[-1]:
            raise ValueError(f"the read {instant:.6g} s after pulse {index} lies past the run's end {t[-1]:.6g} s")
        level = float(np.interp(instant, t, late))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise ValueError(f"late is at {level:.3f} V after pulse {index}, no decision")
        result.append(int(level > 0.5 * vdd))
    return result


def expected_late(error):
    """The sample that a right track flop returns, 1 (late) for a slow ring B and 0 for a fast one."""
    error = _scalar("error", error)
    if error == 0:
        raise ValueError("a ring B with no error has no expected sign")
    return int(error < 0)


def sign_case(error, samples, count, locked_count):
    """The expected sample and whether a locked case read it: every sample right and clkout's count exact."""
    expected = expected_late(error)
    return expected, count == locked_count and all(sample == expected for sample in samples)


def fall_after(falls, instant):
    """Time from an instant to the nearest of a node's falling crossings, negative when the fall came first."""
    falls = _edges("falls", falls)
    instant = _scalar("instant", instant)
    return float(falls[np.argmin(np.abs(falls - instant))] - instant)


def sample_edges(anchors, edges, window):
    """The one edge within window seconds after each anchor; a missing or doubled edge raises."""
    anchors = _edges("anchors", anchors)
    edges = _edges("edges", edges)
    window = _scalar("window", window)
    if window <= 0:
        raise ValueError(f"window must be positive, not {window!r}")
    found = []
    for anchor in anchors:
        inside = edges[(edges > anchor) & (edges < anchor + window)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} edges within {window:.3g} s after {anchor:.6g} s, not one")
        found.append(inside[0])
    return np.array(found)


def largest_shift(edges, reference):
    """The largest move of an edge against the same edge of a reference run, in s."""
    edges = _vector("edges", edges)
    reference = _vector("reference", reference)
    if edges.size != reference.size or edges.size == 0:
        raise ValueError(f"{edges.size} edges against {reference.size} reference edges")
    shift = np.abs(edges - reference)
    if not np.all(np.isfinite(shift)):
        raise ValueError("an edge time is not finite")
    return float(shift.max())


def gap_edges(first, period, pulses, gap):
    """Reference edges of a locked run that ends in a gap: pulses locked edges, then gap more.

    The last edge is the gap-th after the last pulse, and the track flop's
    sample there is the gap's reading.
    """
    first = _scalar("first", first)
    period = _period(period)
    pulses = _count("pulses", pulses, 1)
    gap = _count("gap", gap, 1)
    return first + period * np.arange(pulses + gap)


def drift_error(edges, start, stop, period, ratio):
    """Fractional frequency error of a free-running ring against ratio edges a reference period, + when fast.

    The ring's rising edges between start and stop give its frequency, from
    the first to the last of them.
    """
    edges = _edges("edges", edges)
    period = _period(period)
    ratio = _count("ratio", ratio, 1)
    start, stop = _scalar("start", start), _scalar("stop", stop)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3 or inside[-1] - inside[0] < 0.5 * (stop - start):
        raise ValueError(f"{inside.size} ring edges between {start:.6g} s and {stop:.6g} s do not span "
                         f"half the window")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return frequency * period / ratio - 1


def skew(observed, drifts):
    """The skew s: smp's edge less outp's fall at zero offset, from samples at known drifts.

    observed holds smp's edge less outp's nearest fall at each sample and
    drifts the time by which the fall came earlier there than at zero offset
    (+ for a fast ring, which drifts ahead). s is their mean difference.
    """
    observed = _vector("observed", observed)
    drifts = _vector("drifts", drifts)
    if observed.size != drifts.size:
        raise ValueError(f"{observed.size} observed skews but {drifts.size} drifts")
    return float(np.mean(observed - drifts))


def flop_offset(observed, readings):
    """The track flop's offset and its bracket, in s, from readings at known observed skews.

    observed holds smp's edge less outp's nearest fall at each sample and
    readings the flop's decision there (1 for late). A right flop reads late
    exactly where observed lies below minus its offset, so the offset is minus
    the mid point between the largest observed skew read late and the least
    read early. It raises where the readings do not fall on one side each, or
    cross over.
    """
    observed = _vector("observed", observed)
    readings = np.asarray(readings)
    if readings.shape != observed.shape:
        raise ValueError(f"{observed.size} observed skews but {readings.size} readings")
    if not np.all((readings == 0) | (readings == 1)):
        raise ValueError("a reading must be 0 or 1")
    late, early = observed[readings == 1], observed[readings == 0]
    if late.size == 0 or early.size == 0:
        raise ValueError("the readings do not flip, so they bracket no offset")
    if late.max() >= early.min():
        raise ValueError(f"the readings cross over between {early.min() * 1e12:.1f} and "
                         f"{late.max() * 1e12:.1f} ps")
    return -0.5 * float(late.max() + early.min()), float(early.min() - late.max())
