#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_records.py : long model records and their plots
# ----------------------------------------------------------------------------
"""Records too long for sign-off, from the parameter files of model bench runs.

    python3 tools/model_records.py codes OUT PARAMS...       offset against all 64 codes
    python3 tools/model_records.py mismatch OUT PARAMS...    200 mismatch draws a corner
    python3 tools/model_records.py plot-error PNG FOLDER PARAMS...   FOLDER/sweep_CORNER/sweep.txt
    python3 tools/model_records.py plot-codes PNG PARAMS...
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from telvane import model
from telvane.trim import LSB, TrimError, trim

DRAWS      = 200
SEED       = 20
ERROR_MAX  = 12e-3


def load_all(paths):
    return [model.load(path) for path in paths]


def label(p):
    return f"{p.corner}, {p.vdd:g} V, {p.temp:g} C"


# ----------------------------------------------------------------------------
# Offset against trim code
# ----------------------------------------------------------------------------
def codes(out, parameters):
    lines = ["# offset at 0.3 V against trim code (mV), model",
             "# code " + " ".join(f"{label(p):>22}" for p in parameters)]
    table = np.array([[model.offset(p, code) for p in parameters] for code in range(64)])
    for code, row in enumerate(table):
        lines.append(f"{code:6d} " + " ".join(f"{1e3 * value:22.4f}" for value in row))

    steps = np.abs(np.diff(table, axis=0))
    lines.append("")
    for column, p in enumerate(parameters):
        worst = int(np.argmax(steps[:, column]))
        lines.append(f"# {label(p)}: LSB {1e3 * model.lsb(p):.4f} mV, largest step "
                     f"{1e3 * steps[worst, column]:.4f} mV ({worst} to {worst + 1}), "
                     f"range {1e3 * table[0, column]:+.3f} to {1e3 * table[63, column]:+.3f} mV")
    Path(out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[-len(parameters):]))


# ----------------------------------------------------------------------------
# Mismatch draws
# ----------------------------------------------------------------------------
def mismatch_corner(p, rng):
    """Trim each draw at the trim input, then take its worst error over the range."""
    grid = p.vin
    worst, untrimmed, residual, failures = [], [], [], []
    for index in range(DRAWS):
        sample = model.draw(p, rng)
        untrimmed.append(model.offset(p, model.MID_CODE, sample=sample))
        tester = model.ModelTester(p, sample)
        try:
            result = trim(tester, supply_range=0, lsb=LSB)
            code = result.code
            residual.append(result.residual)
        except TrimError as error:
            failures.append(f"draw {index}: {error}")
            code = error.code
            residual.append(error.error)
        errors = model.output_error(p, grid, code, sample)
        worst.append(float(np.max(np.abs(errors))))
    return np.array(worst), np.array(untrimmed), np.array(residual), failures


def mismatch(out, parameters):
    rng = np.random.default_rng(SEED)
    lines = [f"# {DRAWS} mismatch draws a corner, seed {SEED}, model",
             "# corner                      error max   >12 mV   untrimmed sigma   "
             "trimmed max   trim failures"]
    notes = []
    for p in parameters:
        worst, untrimmed, residual, failures = mismatch_corner(p, rng)
        lines.append(f"  {label(p):<26} {1e3 * worst.max():9.3f} {np.sum(worst > ERROR_MAX):8d} "
                     f"{1e3 * np.std(untrimmed):17.3f} {1e3 * np.max(np.abs(residual)):13.3f} "
                     f"{len(failures):15d}")
        notes += [f"# {p.corner} {failure}" for failure in failures]
    Path(out).write_text("\n".join(lines + notes) + "\n")
    print("\n".join(lines + notes))


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def plot_error(png, sweeps, parameters):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for p, colour in zip(parameters, ("tab:blue", "tab:orange", "tab:green")):
        data = np.loadtxt(Path(sweeps) / f"sweep_{p.corner}" / "sweep.txt")
        axes.plot(data[:, 1], data[:, 3], color=colour, lw=1.0, label=f"{label(p)}, transistors")
        grid = np.linspace(p.vin[0], p.vin[-1], 400)
        axes.plot(grid, 1e3 * model.output_error(p, grid), color=colour, lw=1.0, ls="--",
                  label="model")
        points = model.comparison_points(p)
        axes.plot(points, 1e3 * model.output_error(p, points), "o", color=colour, ms=3)
    axes.set_xlabel("Vin (V)")
    axes.set_ylabel("Vpad - Vin (mV)")
    axes.set_title("Output error at code 32")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(png)


def plot_codes(png, parameters):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for p in parameters:
        axes.plot(range(64), [1e3 * model.offset(p, code) for code in range(64)], lw=1.0,
                  label=label(p))
    axes.set_xlabel("trim code")
    axes.set_ylabel("offset at 0.3 V (mV)")
    axes.set_title("Offset against trim code, model")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=("codes", "mismatch", "plot-error", "plot-codes"))
    parser.add_argument("out")
    parser.add_argument("inputs", nargs="+")
    args = parser.parse_args()

    if args.record == "plot-error":
        plot_error(args.out, args.inputs[0], load_all(args.inputs[1:]))
    elif args.record == "plot-codes":
        plot_codes(args.out, load_all(args.inputs))
    else:
        {"codes": codes, "mismatch": mismatch}[args.record](args.out, load_all(args.inputs))


if __name__ == "__main__":
    sys.exit(main())
