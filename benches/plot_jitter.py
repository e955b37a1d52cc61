import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from talring import jitter  # noqa: E402

# the jitter bench's run at ss, as signoff sim leaves it, unless a copy of a run folder is named
RUN = ROOT / "build" / "signoff" / "talring.sim.jitter" / "spec" / "jitter" / "ss"
GROUPS = ("ring B", "control", "pulse generator", "reference", "buffer")


def grouped(data, prefix):
    found = {}
    for key in data.files:
        if not key.startswith(prefix):
            continue
        name = key[len(prefix):]
        group = next((g for g in GROUPS if name.startswith(g)), None)
        if group is None and name != "total":
            raise SystemExit(f"{key}: not a source of the jitter budget")
        if group:
            found[group] = found.get(group, 0) + data[key]
    return found


def main(arguments):
    run = Path(arguments[0]) if arguments else RUN
    path = run / "jitter_spectra.npz"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run signoff sim signoff/talring.toml jitter --corner ss first")
    data = np.load(path)
    commit = (run / "jitter_figures.txt").read_text().splitlines()[0].lstrip("# ")
    out = ROOT / "doc" / "img"

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    grid = data["grid"]
    free = grouped(data, "free ")
    for group, density in free.items():
        state = "in the replica loop, pulses off" if group == "control" else "free-running"
        axis.semilogx(grid, jitter.dbc(density), "--", linewidth=1, label=f"{group}, {state}")
    f = data["f"]
    for group, density in grouped(data, "locked ").items():
        axis.semilogx(f, jitter.dbc(density), linewidth=1.4, label=f"{group}, injection on")
    axis.semilogx(f, jitter.dbc(data["locked total"]), "k", linewidth=2, label="total, injection on")
    axis.axvspan(1e5, 1e8, color="0.9", zorder=0, label="integration band")
    axis.set_xlim(1e4, 1e9)
    axis.set_ylim(-170, -60)
    axis.set_xlabel("offset from 5 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("clkout at ss, estimate from ISF and .noise", fontsize=10)
    axis.legend(fontsize=6, ncol=2, loc="upper right")
    axis.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, commit, fontsize=5)
    figure.tight_layout()
    figure.savefig(out / "jitter_phase_noise.png")

    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=90)
    for node in ("outp", "vring"):
        phase, h = data[f"isf_{node}_phase"], data[f"isf_{node}"]
        gamma = 2 * np.pi * float(data["f0"]) * h
        axis.plot(phase, gamma * 1e-15, "o-", markersize=3, label=f"{node}")
    axis.axhline(0, color="k", linewidth=0.5)
    axis.set_xlabel("phase after clkout's rising edge (cycle)")
    axis.set_ylabel("ISF / q_max (rad/fC)")
    axis.set_title("ring B impulse sensitivity at ss, charge kicks", fontsize=10)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, commit, fontsize=5)
    figure.tight_layout()
    figure.savefig(out / "jitter_isf.png")


if __name__ == "__main__":
    main(sys.argv[1:])
