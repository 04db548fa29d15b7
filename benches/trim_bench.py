#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_bench.py : production trim and offsets through ngspice
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
import traceback
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from telvane.ngspice import Ngspice, NgspiceError
from telvane.trim import BITS, LSB, MID_CODE, TrimError, condition, trim, worst_error

OFFSET_TEMPS = (0, 70)
SWEEP_EDGE   = 0.1
SWEEP_STEP   = 0.01
RAMP_RATE    = 10.0        # V/s, 10 mV/ms
RAMP_HOLD    = 100e-6
RAMP_TMAX    = 200e-6
RELTOL       = 1e-5
SENSE        = "vsense#branch"
RAIL_GAP     = 0.2         # V, output distance from a rail for the drain margin
# Output devices' drains and the held summing-diode drains, as the extracted
# OTA names them (top-level labels of its core); the schematic OTA has them
# one level down, inside xcore.
BOOST_NETS   = ("xn", "yn", "xp", "ya")
# Deselected nodes at 0 V, where their channels draw most from the bus while
# the selected node is high.
OTHER_NODES  = (0.0,) * 7
# Wiring of the blocks; signoff's netlist holds the blocks themselves, the
# drawn ones extracted.
ANALOG       = Path(__file__).resolve().parents[1] / "cells" / "telvane_analog.spice"

DECK = """\
* telvane trim bench, corner {corner}

* ---- include
.include {header}
.include {netlist}
.include {analog}

* ---- options
* Trim readings resolve tenths of a millivolt at 0.3 V, where the default reltol gives 0.3 mV.
* Every operating point starts cold, where the first plain Newton pass never
* converges, so it is skipped for gmin stepping (design note 73).
.options reltol={reltol} klu noopiter

* ---- force
{force}

* ---- load
Cpad     pad            0        20p

* ---- device under test
Xdut vdd vdd18 0 node0 node1 node2 node3 node4 node5 node6 node7 pad ibias rst_n en en
+ sel2 sel1 sel0 sup_vdd sup_18 trim5 trim4 trim3 trim2 trim1 trim0 telvane_analog
.end
"""


def note(text):
    """Message on stderr, kept free of anything that reads as a figure."""
    print("trim bench: " + str(text).replace("=", ":"), file=sys.stderr, flush=True)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


# ----------------------------------------------------------------------------
# Tester on the simulated macro
# ----------------------------------------------------------------------------
class SimulatedTester:
    def __init__(self, spice):
        self.spice = spice
        self.vdd = condition(0).vdd
        self.supply_range = 0
        self.code = None
        self.reading = None

    def supply(self, vdd, vdd18):
        """Both rails; the logic pins follow the core rail."""
        self.vdd = vdd
        self.spice.alter("vdd", vdd)
        self.spice.alter("vdd18", vdd18)
        for pin in ("en", "rst_n"):
            self.spice.alter(f"v{pin}", vdd)
        self.select_range(self.supply_range)
        self.set_code(self.code)

    def select_range(self, supply_range):
        self.supply_range = supply_range
        self.spice.alter("vsup_vdd", 0.0 if supply_range else self.vdd)
        self.spice.alter("vsup_18", self.vdd if supply_range else 0.0)
        self.reading = None

    def temperature(self, temp):
        self.spice.option("temp", temp)
        self.reading = None

    def drive(self, vin):
        self.spice.alter("vin", vin)
        self.reading = None

    def set_code(self, code):
        # A released code leaves the trim pins at mid-code, the reset value of the logic.
        self.code = code
        bits = MID_CODE if code is None else code
        for bit in range(BITS):
            self.spice.alter(f"vtrim{bit}", self.vdd if bits >> bit & 1 else 0.0)
        self.reading = None

    def read_pad(self):
        self.reading = self.spice.op(["pad", "vin"])
        return self.reading["pad"]

    def read_input(self):
        if self.reading is None:
            self.reading = self.spice.op(["pad", "vin"])
        return self.reading["vin"]

    def offset(self):
        return self.read_pad() - self.read_input()


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def element(name, plus, minus, value):
    return f"{name:<8} {plus:<14} {minus:<8} {value}"


def driven(pin, resistor, value):
    return [element(f"V{pin}", f"{pin}_drive", "0", value),
            element(f"R{pin}", f"{pin}_drive", pin, resistor)]


def ramp_span(rail):
    """Voltage the ramp climbs from SWEEP_EDGE, half a step past the last point."""
    return rail - 2 * SWEEP_EDGE + SWEEP_STEP / 2


def write_deck(folder, reltol, rail):
    core = condition(0).vdd
    force = [element("Vdd", "vdd", "0", core),
             element("Vdd18", "vdd18", "0", condition(1).vdd),
             element("Ibias", "vdd", "ibias", "1u")]
    force += driven("en", "1k", core)
    force += driven("rst_n", "1k", core)
    force += driven("sup_vdd", "1k", core)
    force += driven("sup_18", "1k", 0)
    for bit in (2, 1, 0):
        force += driven(f"sel{bit}", "1k", 0)
    for bit in reversed(range(BITS)):
        force += driven(f"trim{bit}", "1k", core if MID_CODE >> bit & 1 else 0)
    # The ramp source reads zero at t = 0, so every operating point sees Vin alone.
    span = ramp_span(rail)
    ramp = f"pwl(0 0 {RAMP_HOLD!r} 0 {RAMP_HOLD + span / RAMP_RATE!r} {span!r})"
    force += [element("Vin", "vin_dc", "0", condition(0).input),
              element("Vramp", "vin", "vin_dc", ramp),
              element("Vsense", "vin", "vin_sense", 0),
              element("Rnode0", "vin_sense", "node0", "10k")]
    for index, volts in enumerate(OTHER_NODES, start=1):
        force += driven(f"node{index}", "10k", volts)

    deck = folder / "trim.sp"
    deck.write_text(DECK.format(corner=os.environ["SIGNOFF_CORNER"],
                                header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"],
                                analog=ANALOG,
                                reltol=reltol, force="\n".join(force)))
    return deck


def input_current_max(time, current, stop):
    """Largest |current| into the selected channel up to the last sweep point.

    The sense source's current is positive into the buffer. Points past the
    last sweep point, where the ramp runs half a step on, are left out.
    """
    kept = time <= stop * (1 + 1e-9)
    if not kept.any() or not np.isfinite(current[kept]).all():
        raise NgspiceError("no finite sense current over the ramp")
    return float(np.max(np.abs(current[kept])))


def subckt_tokens(text, cell):
    body = re.search(rf"^\.subckt {cell} (.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    return set(body.group(1).split()) if body else set()


def boost_nodes(netlist):
    """ngspice names of the boost loops' nets for the OTA in this netlist."""
    text = Path(netlist).read_text().lower()
    ota = subckt_tokens(text, "telvane_ota")
    if "telvane_ota_core" in ota:
        cell, tokens, local, prefix = ("telvane_ota_core", subckt_tokens(text, "telvane_ota_core"),
                                       "", "xdut.xota.xcore.")
    else:
        cell, tokens, local, prefix = "telvane_ota", ota, "xcore_", "xdut.xota.xcore_"
    missing = [net for net in BOOST_NETS if local + net not in tokens]
    if missing:
        raise NgspiceError(f"{cell} in {netlist} has no net {', '.join(missing)}")
    return {net: prefix + net for net in BOOST_NETS}


def drain_margin(outputs, low_drains, high_drains, vdd):
    """Smallest output-device drain voltage, each device while the output is
    RAIL_GAP or more from its rail: xn against ground, VDD - xp against VDD."""
    outputs = np.asarray(outputs, dtype=float)
    low = np.asarray(low_drains, dtype=float)[outputs >= RAIL_GAP]
    high = vdd - np.asarray(high_drains, dtype=float)[outputs <= vdd - RAIL_GAP]
    if not low.size or not high.size:
        raise NgspiceError("the output never comes 0.2 V from a rail, no drain margin")
    margins = np.concatenate([low, high])
    if not np.isfinite(margins).all():
        raise NgspiceError("a drain voltage over the sweep is not finite")
    return float(margins.min())


def trim_range(tester, supply_range):
    """Production trim of one range at its trim condition; the code it leaves applied."""
    trimmed = condition(supply_range)
    tester.select_range(supply_range)
    tester.temperature(trimmed.temp)
    tester.drive(trimmed.input)
    try:
        result = trim(tester, supply_range=supply_range, lsb=LSB)
    except TrimError as error:
        if not math.isfinite(error.error):
            raise NgspiceError(f"trim read a value that is not finite: {error}") from error
        note(f"range {supply_range}: {error}")
        tester.set_code(error.code)
        return error.code, error.error, False
    return result.code, result.residual, True


def run(spice, supply_range, vdd, vdd18, temp, nodes, domain_off):
    tester = SimulatedTester(spice)
    tester.supply(condition(0).vdd, 0.0 if domain_off else condition(1).vdd)
    rail = vdd18 if supply_range else vdd

    if domain_off:
        # range 0 without the 1.8 V domain, at mid-code, output error alone
        tester.select_range(0)
        tester.set_code(MID_CODE)
    else:
        # untrimmed offset
        tester.select_range(supply_range)
        tester.set_code(MID_CODE)
        tester.temperature(condition(supply_range).temp)
        tester.drive(condition(supply_range).input)
        figure("offset_untrimmed_mv", 1e3 * tester.offset())

        # production trim
        code, residual, passed = trim_range(tester, supply_range)
        if passed:
            figure("trim_code", code, 0)
            figure("trim_residual_mv", 1e3 * residual)
        else:
            note(f"offset_trimmed_mv is the last |Vpad - Vin| read, at code {code}, and the "
                 f"figures after it are taken at that code")
        figure("offset_trimmed_mv", 1e3 * abs(residual))

        # offset over temperature, with the 27 C code, for range 0's rows; range 1
        # has no row on it, and its runs leave it out for CI's time (design
        # note 82)
        if not supply_range:
            inputs, pads = [], []
            for offset_temp in OFFSET_TEMPS:
                tester.temperature(offset_temp)
                pads.append(tester.read_pad())
                inputs.append(tester.read_input())
            figure("offset_temp_max_mv", 1e3 * worst_error(inputs, pads))

    # output error at the corner
    # Signoff's HSPICE compatibility mode solves every point of a .dc sweep from a
    # cold operating point, so the sweep is a slow transient ramp instead. The
    # fade and the return sources settle slowly; at 5 mV/ms a ramp up and a
    # ramp down of the input bench differ by under 0.03 mV, and 10 mV/ms moves
    # the figures of a nominal run by a few microvolts (design note 73).
    tester.supply(vdd, 0.0 if domain_off else vdd18)
    tester.temperature(temp)
    tester.drive(SWEEP_EDGE)
    stop = rail - SWEEP_EDGE
    count = round((stop - SWEEP_EDGE) / SWEEP_STEP) + 1
    grid = SWEEP_EDGE + SWEEP_STEP * np.arange(count)
    times = RAMP_HOLD + (grid - SWEEP_EDGE) / RAMP_RATE
    ramp = spice.tran(RAMP_TMAX, RAMP_HOLD + ramp_span(rail) / RAMP_RATE, RAMP_TMAX,
                      ["vin", "pad", SENSE, "xdut.out", *nodes.values()])
    inputs = np.interp(times, ramp["time"], ramp["vin"])
    pads = np.interp(times, ramp["time"], ramp["pad"])
    if ramp["time"][-1] < times[-1] or abs(inputs[-1] - stop) > 1e-6:
        raise NgspiceError(f"ramp ends at {ramp['time'][-1]:.6g} s and {inputs[-1]:.6f} V, "
                           f"short of {stop:.6f} V")
    np.savetxt("sweep.txt", np.column_stack([inputs, pads]),
               fmt="%.6f", header="vin pad (V), output-error sweep at the corner")
    figure("error_max_mv", 1e3 * worst_error(inputs, pads))

    # current drawn from the selected node over the same ramp
    figure("iin_max_na", 1e9 * input_current_max(ramp["time"], ramp[SENSE], times[-1]))

    # boost loops over the same ramp: offset at the trim input, drain margin
    held = {net: np.interp(times, ramp["time"], ramp[node]) for net, node in nodes.items()}
    trim_point = round((condition(supply_range).input - SWEEP_EDGE) / SWEEP_STEP)
    figure("boost_n_offset_mv", 1e3 * (held["xn"][trim_point] - held["yn"][trim_point]))
    figure("boost_p_offset_mv", 1e3 * (held["xp"][trim_point] - held["ya"][trim_point]))
    outputs = np.interp(times, ramp["time"], ramp["xdut.out"])
    figure("drain_min_v", drain_margin(outputs, held["xn"], held["xp"], rail))
    figure("hold_n_min_v", float(held["yn"][outputs >= RAIL_GAP].min()))
    figure("hold_p_min_v", float((rail - held["ya"])[outputs <= rail - RAIL_GAP].min()))


def main():
    parser = argparse.ArgumentParser(description="Production trim bench for signoff")
    parser.add_argument("--reltol", type=float, default=RELTOL)
    parser.add_argument("--range", type=int, choices=(0, 1), default=0, dest="supply_range",
                        help="0 for the 1.2 V range, 1 for the 1.8 V range")
    parser.add_argument("--domain-off", action="store_true",
                        help="range 0 with vdd18 at 0 V: output error at mid-code, no trim")
    args = parser.parse_args()
    if args.domain_off and args.supply_range:
        parser.error("--domain-off runs range 0 only")

    # ngspice writes its model-check reports (bsim4v5.out) into the working folder
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    os.chdir(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd18 = float(os.environ["SIGNOFF_VDD18"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    deck = write_deck(folder, args.reltol, vdd18 if args.supply_range else vdd)

    with open(folder / "trim.log", "w") as log:
        try:
            nodes = boost_nodes(os.environ["SIGNOFF_NETLIST"])
            spice = Ngspice(log=log)
            spice.load(deck)
            run(spice, args.supply_range, vdd, vdd18, temp, nodes, args.domain_off)
        except NgspiceError as error:
            note(f"simulation failed, see trim.log: {error}")
            return 1
        except Exception as error:
            traceback.print_exc(file=log)
            note(f"bench failed, see trim.log: {type(error).__name__}: {error}")
            return 1
        fallbacks = sum("transient op started" in warning.lower() for warning in spice.warnings)
        if fallbacks:
            note(f"{fallbacks} operating points needed a transient op, see trim.log")
    return 0


if __name__ == "__main__":
    sys.exit(main())
