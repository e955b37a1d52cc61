import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talring import bands  # noqa: E402

MODEL = ROOT / "analog" / "behavioural" / "ring_model.sp"


def coefficients(f_ghz):
    """Per band, f = a + b x + c x^2 in GHz through the three fine settings, x in LSB."""
    f = np.asarray(f_ghz, dtype=float)
    if f.shape != (bands.BANDS, len(bands.FINE_LSB)) or not np.all(np.isfinite(f)):
        raise ValueError(f"the frequency grid must be {bands.BANDS} bands by {len(bands.FINE_LSB)} "
                         f"finite fine settings")
    step = bands.FINE_LSB[1]
    if bands.FINE_LSB != (0.0, step, 2 * step):
        raise ValueError("the fine settings must be evenly spaced from zero")
    a = f[:, 0]
    c = (f[:, 2] - 2 * f[:, 1] + f[:, 0]) / (2 * step ** 2)
    b = (f[:, 1] - f[:, 0]) / step - c * step
    return a, b, c


def table_pwl(values):
    return "pwl(v(code)," + ",".join(f"{band},{value:.6g}" for band, value in enumerate(values)) + ")"


def frequency_line(a, b, c):
    return ("Bfreq freq vss V=1e9*(" + table_pwl(a) + "+" + table_pwl(b) + "*v(fine)+"
            + table_pwl(c) + "*v(fine)*v(fine))*(1+0.0005*v(trim))")


def main():
    parser = argparse.ArgumentParser(description="fit the ring model's frequency table to a ring bench table")
    parser.add_argument("table", help="ring_table.txt written by the ring bench")
    parser.add_argument("--ring", default="A")
    parser.add_argument("--swing", type=float, help="output swing, by default vring at 5 GHz and mid fine current")
    arguments = parser.parse_args()

    try:
        tables = bands.read_table(arguments.table)
        table = tables[arguments.ring]
        line = frequency_line(*coefficients(table["f_ghz"]))
        swing = arguments.swing or bands.vring_at({arguments.ring: table["f_ghz"]},
                                                  {arguments.ring: table["vring_v"]}, 5.0)
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"fit_ring_model: {error}")

    text = MODEL.read_text()
    text, replaced = re.subn(r"^Bfreq .*$", line, text, flags=re.M)
    text, swung = re.subn(r"swing=[0-9.e+-]+ ", f"swing={swing:.3f} ", text)
    text, sensed = re.subn(r"vsense=[0-9.e+-]+", f"vsense={swing:.3f}", text)
    if (replaced, swung, sensed) != (1, 1, 1):
        sys.exit(f"fit_ring_model: {MODEL} does not hold exactly one frequency line and swing")
    MODEL.write_text(text)


if __name__ == "__main__":
    main()
