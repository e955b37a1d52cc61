import math
from dataclasses import dataclass

import numpy as np

PUMP_UNIT = 5e-6
FILTER_R = 9.6e3
FILTER_C1 = 16e-12
FILTER_C2 = 0.72e-12


@dataclass
class Loop:
    crossover_hz: float
    phase_margin_deg: float
    zero_hz: float
    pole_hz: float
    poles: np.ndarray
    tau_slow_s: float


def positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive and finite, not {value!r}")
    return number


def pump_current(trim):
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not 0 <= trim <= 7:
        raise ValueError(f"the pump trim is a code of 0 to 7, not {trim!r}")
    return PUMP_UNIT * (4 + int(trim))


def open_loop(f, kv, icp, r, c1, c2, n, fine_pole=None):
    """Open-loop gain at frequency f for the phase-frequency detector, pump,
    series RC with C2 across it, and a ring of gain kv in Hz/V, with the fine
    control's own pole in Hz where one is given."""
    s = 2j * np.pi * np.asarray(f)
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    lag = 1.0 if fine_pole is None else 1 / (1 + s / (2 * np.pi * fine_pole))
    return icp * kv * impedance * lag / (s * n)


def analyse(kv, icp, r=FILTER_R, c1=FILTER_C1, c2=FILTER_C2, n=20, fine_pole=None):
    """Crossover, phase margin and closed-loop poles of the charge-pump loop.

    kv is in Hz/V and icp in A, so the detector gain icp / 2 pi and the ring gain
    2 pi kv leave icp kv.
    """
    kv = positive("kv", kv)
    icp = positive("icp", icp)
    r = positive("r", r)
    c1 = positive("c1", c1)
    c2 = positive("c2", c2)
    n = positive("n", n)
    if fine_pole is not None:
        fine_pole = positive("fine_pole", fine_pole)

    total = c1 + c2
    tau_zero = r * c1
    tau_pole = r * c1 * c2 / total

    # |G| falls monotonically through unity, so bisect on a log scale
    low, high = 1.0, 1e12
    if abs(open_loop(low, kv, icp, r, c1, c2, n, fine_pole)) < 1 or abs(open_loop(high, kv, icp, r, c1, c2, n, fine_pole)) > 1:
        raise ValueError("the open-loop gain does not cross unity between 1 Hz and 1 THz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, kv, icp, r, c1, c2, n, fine_pole)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    margin = 180.0 + math.degrees(np.angle(open_loop(crossover, kv, icp, r, c1, c2, n, fine_pole)))

    # 1 + G = 0 with G = icp kv (1 + s tz) / (n C s^2 (1 + s tp) (1 + s tf))
    denominator = np.array([n * total * tau_pole, n * total, 0.0, 0.0])
    if fine_pole is not None:
        denominator = np.polymul(denominator, [1 / (2 * math.pi * fine_pole), 1.0])
    numerator = np.array([icp * kv * tau_zero, icp * kv])
    poles = np.roots(np.polyadd(denominator, numerator))
    if np.any(poles.real >= 0):
        raise ValueError(f"the closed loop is unstable: poles {poles}")
    tau_slow = 1.0 / np.min(-poles.real)

    return Loop(crossover_hz=crossover, phase_margin_deg=margin,
                zero_hz=1 / (2 * math.pi * tau_zero), pole_hz=1 / (2 * math.pi * tau_pole),
                poles=poles, tau_slow_s=tau_slow)
