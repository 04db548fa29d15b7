#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py : control logic testbench and reset test
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
RTL       = ROOT / "rtl" / "telvane_ctrl.sv"
NETLIST   = ROOT / "build" / "ctrl" / "telvane_ctrl.v"
TESTBENCH = ROOT / "benches" / "telvane_ctrl_tb.sv"
RESET     = ROOT / "benches" / "telvane_ctrl_reset_tb.sv"
STATES    = ROOT / "benches" / "telvane_ctrl_states_tb.sv"

CELL_MODELS  = ("primitives.v", "sky130_fd_sc_hd.v")
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
TOOLS        = ("iverilog", "vvp")


class BenchError(Exception):
    pass


def note(text):
    """Message on stderr, kept free of anything that reads as a figure."""
    print("logic bench: " + str(text).replace("=", ":"), file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Reading the simulator output
# ----------------------------------------------------------------------------
def read_count(text, name, separator="="):
    """The one count printed as 'name = N' (or 'name: N'), as an int."""
    pattern = re.compile(rf"^{re.escape(name)}[ \t]*{re.escape(separator)}(.*)$", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise BenchError(f"no '{name}' line in the output")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{name}' lines in the output")
    value = found[0].strip()
    if not re.fullmatch(r"[0-9]+", value):
        raise BenchError(f"'{name}' reads '{value}', not a count")
    return int(value)


def total(counts):
    """Sum of the counts of every run; an empty list is an error."""
    counts = list(counts)
    if not counts:
        raise BenchError("no run to add up")
    for count in counts:
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise BenchError(f"{count!r} is not a count")
    return sum(counts)


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
def run(command, log, cwd):
    """Runs one tool and returns its output; any failure raises."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}") from error
    log.write_text(" ".join(map(str, command)) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def designs():
    """Sources and defines of the RTL and of the synthesised netlist."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    models = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    cells = [models / name for name in CELL_MODELS]
    for path in [RTL, NETLIST, TESTBENCH, RESET, STATES, *cells]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError(f"{NETLIST} is older than {RTL}, run make netlists")
    return {
        "rtl":  ([], [RTL]),
        "gate": (list(CELL_DEFINES), [NETLIST, *cells]),
    }


def simulate(name, bench, defines, sources, folder):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", image, bench, *sources],
        folder / f"{name}.compile.log", folder)
    return run(["vvp", "-n", image], folder / f"{name}.log", folder)


def main():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    failures, unknown = [], []
    built = designs()
    for design, (defines, sources) in built.items():
        output = simulate(f"{design}_bench", TESTBENCH, defines, sources, folder)
        cycles = read_count(output, "checked cycles", ":")
        if cycles == 0:
            raise BenchError(f"{design} testbench checked no cycle")
        failures.append(read_count(output, "failures"))
        for line in output.splitlines():
            if line.startswith("failure "):
                note(f"{design}: {line}")
        note(f"{design}: {failures[-1]} failures in {cycles} cycles")

        output = simulate(f"{design}_reset", RESET, defines, sources, folder)
        checks = read_count(output, "reset checks", ":")
        if checks == 0:
            raise BenchError(f"{design} reset test made no check")
        unknown.append(read_count(output, "reset_unknown"))
        note(f"{design}: {unknown[-1]} unknown output bits in {checks} reset checks")

    # The states bench deposits values into the RTL's registers by name,
    # which the synthesised netlist does not keep, so it runs on the RTL alone.
    defines, sources = built["rtl"]
    output = simulate("rtl_states", STATES, defines, sources, folder)
    checks = read_count(output, "state checks", ":")
    if checks == 0:
        raise BenchError("states bench made no check")
    failures.append(read_count(output, "failures"))
    for line in output.splitlines():
        if line.startswith("failure "):
            note(f"rtl states: {line}")
    note(f"rtl states: {failures[-1]} failures in {checks} checks")

    print(f"failures = {total(failures)}")
    print(f"reset_unknown = {total(unknown)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        note(error)
        sys.exit(1)
