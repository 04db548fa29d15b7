#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gain_samples.py : open-loop gain at the range ends, per sample
# ----------------------------------------------------------------------------
"""Table of the gain bench's figures on each mismatch sample.

Reads gain_bottom_db (0.2 V), gain_top_db (VDD - 0.2 V) and gain_min_db from
every run folder of a `signoff sim ... gain --samples N` run, and prints one
line a sample with the lowest of each corner and the samples below 56 dB.

    python3 tools/gain_samples.py build/gain_samples
"""
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("gain_bottom_db", "gain_top_db", "gain_min_db")
TARGET  = 56.0


def read_run(folder):
    text = (folder / "run.log").read_text()
    values = {}
    for name in FIGURES:
        found = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
        if not found:
            raise SystemExit(f"{folder}: no {name} in run.log")
        values[name] = float(found.group(1))
    return values


def main(root):
    bench = Path(root) / "spec" / "gain"
    runs = []
    for run in bench.glob("*_sample_*"):
        corner, sample = run.name.rsplit("_sample_", 1)
        runs.append((corner, int(sample), run))
    if not runs:
        raise SystemExit(f"{bench}: no sampled run folders")
    corners = {}
    for corner, sample, run in sorted(runs):
        corners.setdefault(corner, []).append((sample, read_run(run)))

    print(f"{'corner':<10}{'sample':>7}{'0.2 V':>9}{'VDD-0.2 V':>11}{'lowest':>9}")
    for corner, samples in corners.items():
        for sample, values in samples:
            print(f"{corner:<10}{sample:>7}" + "".join(f"{values[name]:>{width}.2f}"
                  for name, width in zip(FIGURES, (9, 11, 9))))
        for name in FIGURES:
            column = [values[name] for _, values in samples]
            misses = [sample for sample, values in samples if values[name] < TARGET]
            print(f"{corner}: {name} lowest {min(column):.2f} dB, mean {statistics.mean(column):.2f} dB, "
                  f"{len(misses)} of {len(column)} below {TARGET:.0f} dB"
                  + (f" (samples {', '.join(map(str, misses))})" if misses else ""))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gain_samples")
