#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_error.py : output error against input plot
# ----------------------------------------------------------------------------
"""Run the sweep bench at each corner and plot Vpad - Vin against Vin.

Run from the project root: python3 tools/plot_error.py doc/img/error_mid_code.png
"""

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = Path("build/signoff/telvane.sim.sweep/spec/sweep")


def sweep(corner):
    subprocess.run(["signoff", "sim", "signoff/telvane.toml", "sweep", "--corner", corner],
                   check=True, stdout=subprocess.DEVNULL)
    data = np.loadtxt(RUNS / corner / "sweep.txt")
    # wrdata of a transient gives time and value for each vector: v(src), error
    if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise SystemExit(f"sweep at {corner}: unreadable sweep.txt")
    return data[:, 1], data[:, 3]


def main(target):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in CORNERS:
        vin, error = sweep(corner)
        axes.plot(vin, error, label=corner)
    axes.axhline(12, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-12, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Vin (V)")
    axes.set_ylabel("Vpad - Vin (mV)")
    axes.set_title("Output error at code 32, nominal, sweep bench")
    axes.set_ylim(-15, 15)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/error_mid_code.png")
