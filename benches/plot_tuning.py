import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talring import bands  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the ring tuning curves from ring_table.txt")
    parser.add_argument("table", type=Path)
    parser.add_argument("corner")
    parser.add_argument("--out", type=Path, default=None)
    arguments = parser.parse_args()

    tables = bands.read_table(arguments.table)
    out = arguments.out or ROOT / "doc" / "img" / f"tuning_{arguments.corner}.png"
    out.parent.mkdir(parents=True, exist_ok=True)

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    styles = {"A": "-", "B": ":"}
    colours = ("tab:blue", "tab:green", "tab:red")
    band = range(bands.BANDS)
    for ring in sorted(tables):
        f = tables[ring]["f_ghz"]
        for column, fine_lsb in enumerate(bands.fine_settings(f.shape[1])):
            axis.plot(band, f[:, column], styles.get(ring, "--"), color=colours[bands.FINE_LSB.index(fine_lsb)],
                      label=f"ring {ring}, fine {fine_lsb} LSB")
    axis.axhspan(3.5, 6.0, color="0.92", zorder=0)
    axis.set_xlabel("coarse code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"ring tuning, {arguments.corner}")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, loc="upper left")
    figure.tight_layout()
    figure.savefig(out)
    print(out)


if __name__ == "__main__":
    main()
