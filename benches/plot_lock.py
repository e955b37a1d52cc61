import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the lock transient saved by the loop bench")
    parser.add_argument("data", help="loop_lock.npz from the bench's run folder")
    parser.add_argument("image", help="PNG to write")
    parser.add_argument("--title", default="closed loop on transistors")
    arguments = parser.parse_args()

    try:
        with np.load(arguments.data) as saved:
            time = saved["time"]
            vctrl = saved["vctrl"]
            edges = saved["ref_edges"]
            errors = saved["errors"]
            lock = float(saved["lock_vctrl"])
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"plot_lock: cannot read {arguments.data}: {error}")
    if time.size == 0 or edges.size == 0 or time.size != vctrl.size or edges.size != errors.size:
        sys.exit(f"plot_lock: {arguments.data} holds empty or mismatched arrays")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    upper.plot(time * 1e9, vctrl * 1e3, linewidth=0.8)
    upper.axhline(lock * 1e3, color="grey", linestyle="--", linewidth=0.8, label="predicted lock voltage")
    upper.set_ylabel("vctrl (mV)")
    upper.legend(loc="best", fontsize=8)
    lower.plot(edges * 1e9, errors * 1e12, marker=".", linewidth=0.8)
    lower.axhline(0, color="grey", linewidth=0.8)
    lower.set_ylabel("div - ref (ps)")
    lower.set_xlabel("time (ns)")
    upper.set_title(arguments.title)
    figure.tight_layout()
    Path(arguments.image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.image, dpi=110)


if __name__ == "__main__":
    main()
