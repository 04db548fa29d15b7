#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_times.py : seconds spent in each bench of a signoff run
# ----------------------------------------------------------------------------
"""Sum the time of every run folder of a signoff run, bench by bench.

A run folder's time is from its first file written to its last. Each ngspice
run has one thread, so on a machine that is not oversubscribed this is the
run's CPU time.

Run from the project root: python3 tools/bench_times.py build/signoff/telvane
"""

import sys
from pathlib import Path


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise SystemExit(f"{folder}: fewer than two files, cannot time the run")
    return max(times) - min(times)


def main(root):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no spec folder")
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise SystemExit(f"{bench}: no run folders")
        rows.append((bench.name, len(runs), sum(run_seconds(run) for run in runs)))
    print(f"{'bench':<14}{'runs':>6}{'seconds':>10}")
    for name, count, seconds in rows:
        print(f"{name:<14}{count:>6}{seconds:>10.0f}")
    print(f"{'total':<14}{sum(row[1] for row in rows):>6}{sum(row[2] for row in rows):>10.0f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/telvane")
