#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# figures.py : slack and routing figures from the flow's reports
# ----------------------------------------------------------------------------
"""Read the routed timing and the router's reports and print the figures.

Every report must be present and read in full. Anything missing or not
understood raises ReportError, and no figure is printed.
"""
import argparse
import re
import sys
from pathlib import Path

SLACK_LINE = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
VIOLATION_LINE = re.compile(r"^violation type: \S")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def read_slack(path):
    """Worst setup and hold slack in ns from one corner's report."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"{path}:{number}: unread line '{line}'")
        side, value = match.groups()
        if side in found:
            raise ReportError(f"{path}:{number}: second '{side}' slack")
        found[side] = float(value)
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"{path}: no '{side}' slack")
    return found["max"], found["min"]


def worst_slack(paths):
    """Worst setup and hold slack over the corners' reports."""
    if not paths:
        raise ReportError("no timing report")
    slacks = [read_slack(path) for path in paths]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
def count_violations(text, name="report"):
    """Violations in the detailed router's DRC report."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION_LINE.match(line):
            count += 1
        elif line[0].isspace() and count:
            continue
        else:
            raise ReportError(f"{name}:{number}: unread line '{line.strip()}'")
    return count


def route_violations(report_path, log_path):
    """Violations of the routed design, checked against the router's log.

    An empty report is only taken as clean when the log shows the router
    finished and its last pass counted the same number.
    """
    count = count_violations(read_text(report_path), str(report_path))
    log = read_text(log_path)
    if ROUTER_DONE not in log:
        raise ReportError(f"{log_path}: detailed routing did not finish")
    passes = ROUTER_COUNT.findall(log)
    if not passes:
        raise ReportError(f"{log_path}: no violation count")
    if int(passes[-1]) != count:
        raise ReportError(f"{report_path} lists {count} violations, the router's last pass {passes[-1]}")
    return count


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--timing", nargs="+", required=True, help="one worst-slack report a corner")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    args = parser.parse_args(argv)

    try:
        setup, hold = worst_slack(args.timing)
        violations = route_violations(args.drc, args.route_log)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
