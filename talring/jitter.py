import math

import numpy as np

from talring.pll import positive

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def _vector(name, values, least=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{name} needs at least {least} values in one row, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _share(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not 0 <= number <= 1:
        raise ValueError(f"{name} must lie from 0 to 1, not {value!r}")
    return number


def _spectrum(f, density):
    f = _vector("the frequencies", f, 2)
    density = _vector("the density", density, 2)
    if f.size != density.size:
        raise ValueError(f"{f.size} frequencies but {density.size} densities")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("the frequencies must be positive and rise")
    if np.any(density < 0):
        raise ValueError("a density is negative")
    return f, density


# integration

def integrate(f, density, f_low, f_high):
    """Integral of a one-sided density over f_low to f_high.

    Each interval between grid points is taken as a power law, so a flat or a
    1/f^n density integrates exactly; an interval with a zero end is taken as
    a straight line.
    """
    f, density = _spectrum(f, density)
    f_low, f_high = positive("f_low", f_low), positive("f_high", f_high)
    if not f_low < f_high:
        raise ValueError(f"the band {f_low:g} to {f_high:g} Hz is empty")
    if f_low < f[0] * (1 - 1e-9) or f_high > f[-1] * (1 + 1e-9):
        raise ValueError(f"the band {f_low:g} to {f_high:g} Hz is not inside the grid "
                         f"{f[0]:g} to {f[-1]:g} Hz")
    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate([[f_low], f[inside], [f_high]])
    values = interpolate(f, density, grid)
    total = 0.0
    for a, b, ya, yb in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if ya <= 0 or yb <= 0:
            total += 0.5 * (ya + yb) * (b - a)
            continue
        slope = math.log(yb / ya) / math.log(b / a)
        if abs(slope + 1) < 1e-9:
            total += ya * a * math.log(b / a)
        else:
            total += ya * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def interpolate(f, density, at):
    """A density at other frequencies, straight in log-log and held at its end slopes beyond the grid."""
    f, density = _spectrum(f, density)
    at = np.asarray(at, dtype=float)
    if np.any(at <= 0):
        raise ValueError("a frequency to interpolate at is not positive")
    if np.all(density > 0):
        x, y = np.log(f), np.log(density)
        u = np.log(at)
        inner = np.interp(u, x, y)
        low = y[0] + (u - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
        high = y[-1] + (u - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
        return np.exp(np.where(u < x[0], low, np.where(u > x[-1], high, inner)))
    if np.any((at < f[0] * (1 - 1e-9)) | (at > f[-1] * (1 + 1e-9))):
        raise ValueError("a density with zeros cannot be extended beyond its grid")
    return np.interp(at, f, density)


def rms_jitter(f, phase_density, f0, f_low=1e5, f_high=1e8):
    """rms jitter in s of a one-sided phase noise density in rad^2/Hz at carrier f0."""
    f0 = positive("f0", f0)
    return math.sqrt(integrate(f, phase_density, f_low, f_high)) / (2 * math.pi * f0)


def dbc(phase_density):
    """L(f) in dBc/Hz of a one-sided phase density in rad^2/Hz."""
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


# impulse sensitivity from charge kicks

def kick_steps(edges, kicks, settle=1.5, drift=8):
    """The timing step in s that each kick made on a free-running ring, its phase in cycles, and the period.

    edges are the ring's rising edges and kicks the times of the charge kicks,
    both in s. The edges are fitted as a smooth drift, a polynomial of order
    drift in the edge count, plus a step for every kick before each edge. The
    drift takes up the ring's slow settling of its bias nodes, which a line
    would pass into the steps. An edge less than settle periods after a kick
    is left out, because the kick's amplitude has not died there. A positive
    step delays the edges. The phase is the kick's time after the last edge
    before it, over the period.
    """
    edges = _vector("edges", edges, 4)
    kicks = _vector("kicks", kicks, 1)
    settle = positive("settle", settle)
    if isinstance(drift, bool) or not isinstance(drift, (int, np.integer)) or drift < 1:
        raise ValueError(f"the drift order must be a whole number of at least 1, not {drift!r}")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("the edges and the kicks must each rise in time")
    period = float(np.median(np.diff(edges)))
    spacing = np.diff(edges) / period
    if np.any(np.abs(spacing - 1) > 0.25):
        raise ValueError("the edges are not one period apart; an edge is missing or extra")
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1] - settle * period:
        raise ValueError("every kick needs edges before it and settled edges after it")
    index = np.round((edges - edges[0]) / period)
    used = np.ones(edges.size, dtype=bool)
    for kick in kicks:
        used &= ~((edges > kick) & (edges < kick + settle * period))
    for first, second in zip(kicks[:-1], kicks[1:]):
        if not np.any(used & (edges > first) & (edges < second)):
            raise ValueError(f"no settled edge between the kicks at {first:.6g} and {second:.6g} s")
    smooth = np.polynomial.legendre.legvander(2 * index / index[-1] - 1, drift)
    steps = np.column_stack([(edges > kick).astype(float) for kick in kicks])
    matrix = np.column_stack([smooth, steps])[used]
    solution, _, rank, _ = np.linalg.lstsq(matrix, edges[used], rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the kicks' steps cannot be told apart from the edges' drift")
    ends = np.polynomial.legendre.legval([-1.0, 1.0], solution[:drift + 1])
    phases = []
    for kick in kicks:
        last = edges[edges < kick][-1]
        phases.append(((kick - last) / period) % 1.0)
    return np.array(phases), solution[drift + 1:], float((ends[1] - ends[0]) / index[-1])


def sensitivity(phases, steps, charge):
    """Timing sensitivity h in s/C at each phase, sorted by phase, from steps of kicks of one charge."""
    phases = _vector("phases", phases, 3)
    steps = _vector("steps", steps, 3)
    if phases.size != steps.size:
        raise ValueError(f"{phases.size} phases but {steps.size} steps")
    if np.any((phases < 0) | (phases >= 1)):
        raise ValueError("a phase lies outside one cycle")
    charge = float(charge)
    if not math.isfinite(charge) or charge == 0:
        raise ValueError(f"the kick charge must be finite and not zero, not {charge!r}")
    order = np.argsort(phases)
    return phases[order], steps[order] / charge


def periodic(phases, values, at):
    """Values at other phases, straight between the sorted points and round the cycle."""
    phases = _vector("phases", phases, 2)
    values = _vector("values", values, 2)
    if phases.size != values.size:
        raise ValueError(f"{phases.size} phases but {values.size} values")
    x = np.concatenate([phases - 1, phases, phases + 1])
    y = np.concatenate([values, values, values])
    return np.interp(np.asarray(at, dtype=float) % 1.0, x, y)


def isf_terms(h, f0):
    """The ISF's rms and dc terms, Gamma_rms / q_max and Gamma_dc / q_max, in rad/C, from h in s/C."""
    h = _vector("h", h, 2)
    omega = 2 * math.pi * positive("f0", f0)
    return float(omega * np.sqrt(np.mean(h ** 2))), float(omega * np.mean(h))


# phase noise of a free-running ring from its sensitivities and device noise

def free_running(f, h, white, flicker, f0):
    """One-sided phase density in rad^2/Hz of a ring from one noise source, by the ISF method.

    h holds the source's timing sensitivity in s/C at M bias points spread
    evenly over the cycle, white its white current density in A^2/Hz at each,
    and flicker (M by len(f)) its flicker current density. The white noise is
    cyclostationary, so its share is the mean of h^2 S over the cycle. The
    flicker noise is a slow process modulated by the bias, so it counts
    through the mean of h sqrt(S), the ISF's effective dc term.
    """
    f = _vector("f", f, 2)
    h = _vector("h", h, 2)
    white = _vector("white", white, 2)
    flicker = np.asarray(flicker, dtype=float)
    if white.size != h.size or flicker.shape != (h.size, f.size):
        raise ValueError(f"{h.size} sensitivities need {h.size} white densities and "
                         f"{h.size} by {f.size} flicker densities, not {white.size} and {flicker.shape}")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(flicker)):
        raise ValueError("a noise density is negative or not finite")
    omega = 2 * math.pi * positive("f0", f0)
    slow = np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    timing = (np.mean(h ** 2 * white) + slow) / (2 * math.pi * f) ** 2
    return omega ** 2 * timing


def white_and_flicker(f, total, flicker, floor_band=(1e7, 1e9)):
    """A device's white density (the mean of total less flicker over floor_band) and its flicker density.

    total and flicker are ngspice's output densities in V/sqrt(Hz) through a
    1 ohm transresistance, so their squares are A^2/Hz.
    """
    f = _vector("f", f, 2)
    total = _vector("total", total, 2)
    flicker = _vector("flicker", flicker, 2)
    if not f.size == total.size == flicker.size:
        raise ValueError("the frequencies and densities differ in length")
    band = (f >= floor_band[0]) & (f <= floor_band[1])
    if not band.any():
        raise ValueError(f"no frequency inside {floor_band[0]:g} to {floor_band[1]:g} Hz")
    white = float(np.mean(np.clip(total[band] ** 2 - flicker[band] ** 2, 0, None)))
    return white, flicker ** 2


# injection and the replica loop

def hold(f, fref):
    """The zero-order hold of one reference period, exp(-j pi f T) sinc(f T)."""
    x = np.asarray(f, dtype=float) / positive("fref", fref)
    return np.exp(-1j * np.pi * x) * np.sinc(x)


def correction(f, beta, fref):
    """The pulses' correction of ring B's phase, beta / (1 - (1 - beta) z^-1), held between pulses."""
    beta = _share("beta", beta)
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / positive("fref", fref))
    return beta / (1 - (1 - beta) / z) * hold(f, fref)


def injection_shaping(f, beta, fref):
    """The share of ring B's free-running phase density left in lock at f, and the weight of its aliases.

    Each pulse takes back beta of the phase error, so the error left after the
    pulses is the free-running phase less the held correction. Taken just
    ahead of each pulse, where the previous correction has held a whole
    period, this is the discrete high-pass (1 - z^-1) / (1 - (1 - beta) z^-1);
    the hold averages it over the period, as the ring's edges see it.
    """
    taken = correction(f, beta, fref)
    return np.abs(1 - taken) ** 2, np.abs(taken) ** 2


def locked(f, f_grid, free, beta, fref, aliases):
    """One-sided phase density of ring B in lock from its free-running density on f_grid.

    The pulses sample the free-running phase once a reference period, so the
    free-running density at f - m fref for m up to aliases on either side
    folds into f through the held correction.
    """
    f = _vector("f", f, 1)
    if np.any(f <= 0) or np.any(f >= positive("fref", fref) / 2):
        raise ValueError("a frequency lies outside 0 to half the reference")
    if isinstance(aliases, bool) or not isinstance(aliases, (int, np.integer)) or aliases < 0:
        raise ValueError(f"aliases must be a whole number of at least 0, not {aliases!r}")
    through, folded = injection_shaping(f, beta, fref)
    result = through * interpolate(f_grid, free, f)
    for m in range(1, aliases + 1):
        for image in (m * fref - f, m * fref + f):
            result = result + folded * interpolate(f_grid, free, image)
    return result


def loop_gain(f, kv, icp, r, c1, c2, n, fine_pole=None):
    """Open-loop gain of the replica loop, pump, series RC with C2 across and ring gain kv in Hz/V."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    impedance = filter_impedance(f, r, c1, c2)
    lag = 1.0 if fine_pole is None else 1 / (1 + s / (2 * np.pi * fine_pole))
    return icp * kv * impedance * lag / (s * n)


def filter_impedance(f, r, c1, c2):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def control_transfers(f, kv, icp, r, c1, c2, n, fine_pole=None):
    """Ring phase in rad per unit of each control-path source, inside the closed replica loop.

    pump: per A of current noise into vctrl. resistor: per V of noise in
    series with R. ring: per rad of the rings' common free-running phase (the
    bias and vtoi noise that both rings share), which the loop takes back
    inside its bandwidth. Ring B carries the same vctrl and the same common
    noise as ring A, so its phase is ring A's.
    """
    for name, value in (("kv", kv), ("icp", icp), ("r", r), ("c1", c1), ("c2", c2), ("n", n)):
        positive(name, value)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = loop_gain(f, kv, icp, r, c1, c2, n, fine_pole)
    lag = 1.0 if fine_pole is None else 1 / (1 + s / (2 * np.pi * fine_pole))
    ring = 2 * np.pi * kv * lag / s
    closed = 1 / (1 + gain)
    series = c1 / (c1 + c2 + s * r * c1 * c2)
    return {"pump": ring * filter_impedance(f, r, c1, c2) * closed, "resistor": ring * series * closed,
            "ring": closed, "reference": n * gain / (1 + gain)}


def resistor_density(r, temp_c):
    """One-sided thermal voltage density of a resistor, 4 k T R, in V^2/Hz."""
    return 4 * BOLTZMANN * (float(temp_c) + KELVIN) * positive("r", r)


def edge_timing(f, white, flicker, current, duration, rate):
    """One-sided timing density in s^2/Hz of an edge set by a current charging a node.

    A white current density S over the duration before the crossing gives a
    charge of variance S t / 2, so a timing variance S t / (2 I^2) a edge,
    independent from edge to edge at rate and spread over 0 to rate / 2.
    A slow flicker current shifts the crossing by duration / current per A.
    """
    f = _vector("f", f, 1)
    current = positive("current", current)
    duration = positive("duration", duration)
    rate = positive("rate", rate)
    if float(white) < 0:
        raise ValueError("the white density is negative")
    flicker = np.broadcast_to(np.asarray(flicker, dtype=float), f.shape)
    if np.any(flicker < 0):
        raise ValueError("a flicker density is negative")
    return white * duration / (current ** 2 * rate) + flicker * (duration / current) ** 2


# what the held ring B trim leaves

def held_trim(step, beta, fref):
    """Static offset in s of ring B's mean timing from the pulse, with half a trim code left by the search.

    Between pulses ring B drifts by eps T_ref, and a pulse leaves (1 - beta) of
    the error, so its mean timing over a reference period sits
    eps T_ref ((1 - beta) / beta + 1/2) from the pulse. trim_b is held once
    found, so this does not move: it repeats at every reference period.
    """
    step = positive("step", step)
    beta = _share("beta", beta)
    if beta == 0:
        raise ValueError("without a correction ring B has no lock point to hold")
    fref = positive("fref", fref)
    return step / 2 / fref * ((1 - beta) / beta + 0.5)


# reading inputs

def read_figures(path):
    """A recorded figures file: 'name = number' a line, with # comments; every line must parse."""
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if "=" not in text:
            raise ValueError(f"{path}:{number}: expected 'name = number', not {line!r}")
        name, value = (part.strip() for part in text.split("=", 1))
        value = value.split("(", 1)[0].strip()
        if not name or name in figures:
            raise ValueError(f"{path}:{number}: the name {name!r} is empty or given twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{path}:{number}: {name} is not finite")
    if not figures:
        raise ValueError(f"{path}: no figure")
    return figures


def noise_contributions(plot):
    """Each device's total and flicker output density from an ngspice noise plot, by device name.

    ngspice names them onoise_<device> and onoise_<device>_1overf; a device
    without both fails, as does a plot without the frequency.
    """
    if "frequency" not in plot:
        raise ValueError("the noise plot has no frequency vector")
    devices = {}
    for name in plot:
        if name.startswith("onoise_") and name.endswith("_1overf"):
            device = name[len("onoise_"):-len("_1overf")]
            total = plot.get(f"onoise_{device}")
            if total is None:
                raise ValueError(f"the noise plot has the flicker of {device} but not its total")
            devices[device] = (np.asarray(total, dtype=float), np.asarray(plot[name], dtype=float))
    if not devices:
        raise ValueError("the noise plot holds no device's flicker density")
    return np.asarray(plot["frequency"], dtype=float), devices


# the plan's budget beside the bench's figures

PLAN = (("ring B between pulses", "ringb_ps", 2.0), ("control path (R, pump, vtoi, bias)", "control_ps", 1.5),
        ("pulse generator", "pulse_generator_ps", None), ("buffer", "buffer_ps", 0.5),
        ("reference at -150 dBc/Hz, x N", "reference_ps", 1.0))
LIMIT_PS = 4.0
STRETCH_PS = 3.0


def budget(figures):
    """Lines of the jitter budget at ss: the plan's figure and the bench's estimate for each source."""
    needed = [key for _, key, _ in PLAN] + ["rms_ps", "held_trim_ps"]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise ValueError(f"the recorded figures lack {', '.join(missing)}")
    plan_total = math.sqrt(sum(value ** 2 for _, _, value in PLAN if value is not None))
    lines = [f"{'source':36s} {'plan ps':>8s} {'bench ps':>9s}"]
    for label, key, planned in PLAN:
        lines.append(f"{label:36s} {'-' if planned is None else f'{planned:.1f}':>8s} {figures[key]:9.2f}")
    total = figures["rms_ps"]
    lines.append(f"{'total, root sum of squares':36s} {plan_total:8.1f} {total:9.2f}")
    lines.append(f"against the limit of {LIMIT_PS} ps: {'met' if total <= LIMIT_PS else 'missed'}; "
                 f"against the stretch of {STRETCH_PS} ps: {'met' if total <= STRETCH_PS else 'missed'}")
    lines.append(f"trim_b is held once found, so it adds no wander; half a code leaves ring B's mean timing "
                 f"{figures['held_trim_ps']:.2f} ps from the pulse at every reference period, a static offset "
                 f"that the reference spur carries and not random jitter")
    return lines


def main(arguments):
    from pathlib import Path

    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m talring.jitter FIGURES_FILE")
    path = Path(arguments[0])
    try:
        figures = read_figures(path)
        lines = budget(figures)
    except (OSError, ValueError) as error:
        raise SystemExit(f"make budget: {error}") from None
    origin = [line[1:].strip() for line in path.read_text().splitlines() if line.startswith("#")]
    print("jitter at ss, 100 kHz to 100 MHz, estimate from impulse sensitivity and .noise device noise "
          "(ngspice devices are silent in transient)")
    for line in origin:
        print(f"figures: {line}")
    for line in lines:
        print(line)


if __name__ == "__main__":
    import sys

    main(sys.argv[1:])
