#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py : loop, settling, trim and noise plots
# ----------------------------------------------------------------------------
"""Run the loop, settle, dac and noise benches and plot their curves.

Run from the project root: python3 tools/plot_datasheet.py doc/img
Every curve is nominal (no mismatch) and comes from `signoff sim`, which
simulates the schematics.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS    = Path("build/plots")


def run(bench, corner):
    folder = RUNS / f"{bench}_{corner}"
    result = subprocess.run(["signoff", "sim", "signoff/telvane.toml", bench, "--corner", corner,
                             "--samples", "0", "--out", str(folder)],
                            check=True, capture_output=True, text=True)
    # signoff's last line names what was simulated, schematic or extracted
    print(f"{bench} {corner}: {result.stdout.strip().splitlines()[-1]}")
    return folder / "spec" / bench / corner


def columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: expected {count} finite columns")
    return data


def figure():
    return plt.subplots(figsize=(5.5, 3.2), dpi=100)


def save(fig, axes, target):
    axes.grid(True, linewidth=0.4)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------
def loop_gain(target):
    fig, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(5.5, 4.4), dpi=100, sharex=True)
    for corner in CORNERS:
        data = columns(run("loop", corner) / "loop_gain.txt", 4)
        gain_axes.semilogx(data[:, 0], data[:, 1], label=corner)
        phase_axes.semilogx(data[:, 0], data[:, 3], label=corner)
    gain_axes.axhline(0, color="grey", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title("Loop gain at 0.6 V, 20 pF at the pad, code 32", fontsize=9)
    gain_axes.legend(fontsize=8)
    gain_axes.grid(True, linewidth=0.4)
    save(fig, phase_axes, target)


def settling(target):
    fig, axes = figure()
    for corner in CORNERS:
        data = columns(run("settle", corner) / "settle.txt", 2)
        axes.plot(data[:, 0]*1e6, data[:, 1], label=corner)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("Vpad (V)")
    axes.set_title("Steps through a mux channel, 20 pF at the pad", fontsize=9)
    axes.legend(fontsize=8)
    save(fig, axes, target)


def trim_codes(target):
    fig, axes = figure()
    for corner in CORNERS:
        data = columns(run("dac", corner) / "dac_codes.txt", 2)
        axes.plot(data[:, 0], data[:, 1], ".-", markersize=3, linewidth=0.8, label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("Vpad - Vin (mV)")
    axes.set_title("Offset against trim code at 0.3 V", fontsize=9)
    axes.legend(fontsize=8)
    save(fig, axes, target)


def noise(target):
    fig, axes = figure()
    folder = run("noise", "tt")
    for level in ("0.3", "0.6"):
        data = columns(folder / f"noise_{level}", 2)
        axes.loglog(data[:, 0], data[:, 1], label=f"{level} V")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input-referred noise at tt", fontsize=9)
    axes.legend(fontsize=8)
    save(fig, axes, target)


def main(folder):
    folder = Path(folder)
    loop_gain(folder / "loop_gain.png")
    settling(folder / "settling.png")
    trim_codes(folder / "trim_codes.png")
    noise(folder / "noise.png")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: plot_datasheet.py FOLDER")
    main(sys.argv[1])
