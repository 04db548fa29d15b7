# ----------------------------------------------------------------------------
# test_logic_bench.py : logic bench reading of Icarus output
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from logic_bench import BenchError, read_count, run, total

BENCH_OUTPUT = """\
failure 1, cycle 55, 54750 ns: mux_en is 1, model has 0
failure 2, cycle 55, 54750 ns: mux_en gap of length 1, not 2
coverage on            : sel change  2566, en drop  650, en rise   70, reset   90
checked cycles: 31490
failures = 17
telvane_ctrl_tb.sv:468: $finish called at 31490000000 (1ps)
"""

RESET_OUTPUT = """\
unknown: 3 bits at edge 1 after reset, en 0 (buf_en 0, mux_en 0, mux_sel xxx, trim_code 010001)
reset checks: 36
reset_unknown = 39
"""


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_reads_failures():
    assert read_count(BENCH_OUTPUT, "failures") == 17


def test_reads_cycles_after_a_colon():
    assert read_count(BENCH_OUTPUT, "checked cycles", ":") == 31490


def test_reads_reset_unknown():
    assert read_count(RESET_OUTPUT, "reset_unknown") == 39
    assert read_count(RESET_OUTPUT, "reset checks", ":") == 36


def test_failure_lines_are_not_the_count():
    assert read_count("failure 1, cycle 3: x\nfailures = 0\n", "failures") == 0


# ----------------------------------------------------------------------------
# Missing and garbled lines
# ----------------------------------------------------------------------------
def test_missing_line_fails():
    cut = BENCH_OUTPUT.replace("failures = 17\n", "")
    with pytest.raises(BenchError):
        read_count(cut, "failures")


def test_empty_output_fails():
    with pytest.raises(BenchError):
        read_count("", "reset_unknown")


@pytest.mark.parametrize("line", [
    "failures = ",
    "failures = x",
    "failures = 1.5",
    "failures = -3",
    "failures = 12 of 40",
    "failures = nan",
    "failures 12",
])
def test_garbled_line_fails(line):
    with pytest.raises(BenchError):
        read_count(f"checked cycles: 10\n{line}\n", "failures")


def test_repeated_line_fails():
    with pytest.raises(BenchError):
        read_count("failures = 0\nfailures = 4\n", "failures")


# ----------------------------------------------------------------------------
# Sum over the RTL and the netlist
# ----------------------------------------------------------------------------
def test_sum_in_both_orders():
    assert total([0, 3]) == 3
    assert total([3, 0]) == 3
    assert total([5, 2]) == total([2, 5]) == 7


def test_sum_of_nothing_fails():
    with pytest.raises(BenchError):
        total([])


@pytest.mark.parametrize("counts", [[0, None], [0, -1], [1.0, 0], [True, 0]])
def test_sum_of_a_non_count_fails(counts):
    with pytest.raises(BenchError):
        total(counts)


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------
def test_tool_exit_status_fails(tmp_path):
    with pytest.raises(BenchError):
        run([sys.executable, "-c", "print('failures = 0'); raise SystemExit(3)"],
            tmp_path / "exit.log", tmp_path)


def test_tool_that_does_not_start_fails(tmp_path):
    with pytest.raises(BenchError):
        run([str(tmp_path / "no_such_tool")], tmp_path / "none.log", tmp_path)


def test_tool_output_is_returned_and_logged(tmp_path):
    output = run([sys.executable, "-c", "print('reset_unknown = 2')"], tmp_path / "ok.log", tmp_path)
    assert read_count(output, "reset_unknown") == 2
    assert "reset_unknown = 2" in (tmp_path / "ok.log").read_text()
