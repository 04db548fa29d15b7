# ----------------------------------------------------------------------------
# test_flow.py : report reading of the control logic's flow
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

from figures import ReportError, count_violations, main, read_slack, route_violations, worst_slack

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with {first} violations.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with {last} violations.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

TWO_VIOLATIONS = """\
violation type: Short
\tsrcs: net:_012_ net:_034_
\tbbox = ( 21.39, 30.6 ) - ( 21.53, 30.74 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net:clknet_1_0__leaf_clk
\tbbox = ( 40.2, 12.1 ) - ( 40.34, 12.3 ) on Layer met2
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def slack_report(folder, name, setup, hold):
    return write(folder, name, f"worst slack max {setup}\nworst slack min {hold}\n")


def run_main(folder, timing, drc_text="", log_text=None, capsys=None):
    drc = write(folder, "5_route_drc.rpt", drc_text)
    log = write(folder, "5_2_route.log", ROUTE_LOG.format(first=5, last=0) if log_text is None else log_text)
    status = main(["--timing", *map(str, timing), "--drc", str(drc), "--route-log", str(log)])
    return status, capsys.readouterr().out


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_known_answer(tmp_path, capsys):
    slow = slack_report(tmp_path, "timing_slow.rpt", "492.2586", "0.7871")
    fast = slack_report(tmp_path, "timing_fast.rpt", "498.7216", "0.2101")
    status, out = run_main(tmp_path, [slow, fast], capsys=capsys)
    assert status == 0
    assert out.splitlines() == ["setup_slack_ns = 492.2586", "hold_slack_ns = 0.2101", "route_violations = 0"]


def test_violations_counted_and_printed(tmp_path, capsys):
    slow = slack_report(tmp_path, "timing_slow.rpt", "492.2586", "0.7871")
    log = ROUTE_LOG.format(first=7, last=2)
    status, out = run_main(tmp_path, [slow], TWO_VIOLATIONS, log, capsys)
    assert status == 0
    assert "route_violations = 2" in out.splitlines()


def test_negative_slack_is_read(tmp_path):
    path = slack_report(tmp_path, "timing.rpt", "-1.2500", "-0.0310")
    assert read_slack(path) == (-1.25, -0.031)


# ----------------------------------------------------------------------------
# Worst over corners
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_either_order(tmp_path, order):
    reports = {
        "slow": slack_report(tmp_path, "slow.rpt", "3.0000", "0.9000"),
        "fast": slack_report(tmp_path, "fast.rpt", "8.0000", "0.1500"),
    }
    assert worst_slack([reports[name] for name in order]) == (3.0, 0.15)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_setup_and_hold_from_different_corners(tmp_path, order):
    reports = [
        slack_report(tmp_path, "a.rpt", "-0.4000", "2.0000"),
        slack_report(tmp_path, "b.rpt", "6.0000", "-0.0200"),
    ]
    assert worst_slack([reports[index] for index in order]) == (-0.4, -0.02)


# ----------------------------------------------------------------------------
# Reports that must fail
# ----------------------------------------------------------------------------
def test_missing_timing_report_prints_nothing(tmp_path, capsys):
    slow = slack_report(tmp_path, "timing_slow.rpt", "492.2586", "0.7871")
    status, out = run_main(tmp_path, [slow, tmp_path / "timing_fast.rpt"], capsys=capsys)
    assert status == 1
    assert out == ""


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 492.2586\n",
    "worst slack min 0.2101\n",
    "worst slack max 492.2586\nworst slack min 0.2101\nworst slack min 0.3000\n",
    "worst slack max INF\nworst slack min 0.2101\n",
    "worst slack max 492.2586\nworst slack min 0.21O1\n",
    "worst slack max 492.2586\nworst slack min 0.2101\nError: 1570 No network has been linked.\n",
])
def test_garbled_timing_report_fails(tmp_path, text):
    path = write(tmp_path, "timing.rpt", text)
    with pytest.raises(ReportError):
        read_slack(path)


def test_garbled_timing_report_prints_nothing(tmp_path, capsys):
    slow = write(tmp_path, "timing_slow.rpt", "worst slack max 492.2586\nslack min 0.7871\n")
    status, out = run_main(tmp_path, [slow], capsys=capsys)
    assert status == 1
    assert out == ""


def test_missing_drc_report_fails(tmp_path):
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.format(first=5, last=0))
    with pytest.raises(ReportError):
        route_violations(tmp_path / "5_route_drc.rpt", log)


def test_missing_route_log_fails(tmp_path):
    drc = write(tmp_path, "5_route_drc.rpt", "")
    with pytest.raises(ReportError):
        route_violations(drc, tmp_path / "5_2_route.log")


def test_unfinished_routing_fails(tmp_path):
    drc = write(tmp_path, "5_route_drc.rpt", "")
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.format(first=5, last=0).replace("Complete detail routing.", ""))
    with pytest.raises(ReportError):
        route_violations(drc, log)


def test_report_against_router_count_fails(tmp_path):
    drc = write(tmp_path, "5_route_drc.rpt", "")
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.format(first=5, last=3))
    with pytest.raises(ReportError):
        route_violations(drc, log)


@pytest.mark.parametrize("text", [
    "Tool failed before producing DRC results\n",
    "\tsrcs: net:_012_\n",
    TWO_VIOLATIONS + "Segmentation fault\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(ReportError):
        count_violations(text)


def test_drc_report_count():
    assert count_violations("") == 0
    assert count_violations(TWO_VIOLATIONS) == 2
