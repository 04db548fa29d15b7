#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_error.py : output error against input plot
# ----------------------------------------------------------------------------
"""Run the sweep bench at each corner and plot Vpad - Vin against Vin.

Run from the project root: python3 tools/plot_error.py doc/img/error_mid_code.png [RANGE]
RANGE is 0 (the default) or 1, the range that the sweep bench runs in.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = Path("build/plots")


def sweep(corner, supply_range):
    out = RUNS / f"sweep_range{supply_range}_{corner}"
    subprocess.run(["signoff", "sim", "signoff/telvane.toml", "sweep", "--corner", corner,
                    "--samples", "0", "--at", f"range={supply_range}", "--out", str(out)],
                   check=True, stdout=subprocess.DEVNULL)
    found = sorted((out / "spec" / "sweep").glob(f"{corner}*/sweep.txt"))
    if len(found) != 1:
        raise SystemExit(f"sweep at {corner}: {len(found)} sweep.txt files in {out}")
    data = np.loadtxt(found[0])
    # wrdata of a transient gives time and value for each vector: v(src), error
    if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise SystemExit(f"sweep at {corner}: unreadable sweep.txt")
    return data[:, 1], data[:, 3]


def main(target, supply_range=0):
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in CORNERS:
        vin, error = sweep(corner, supply_range)
        axes.plot(vin, error, label=corner)
    axes.axhline(12, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-12, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Vin (V)")
    axes.set_ylabel("Vpad - Vin (mV)")
    axes.set_title(f"Output error at code 32, range {supply_range}, nominal, sweep bench")
    axes.set_ylim(-15, 15)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) > 3 or (len(sys.argv) == 3 and sys.argv[2] not in ("0", "1")):
        raise SystemExit("usage: plot_error.py TARGET.png [0|1]")
    main(sys.argv[1] if len(sys.argv) > 1 else "build/error_mid_code.png",
         int(sys.argv[2]) if len(sys.argv) == 3 else 0)
