#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py : model parameters from block benches, against transistors
# ----------------------------------------------------------------------------
import json
import os
import re
import sys
import traceback
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from telvane import model
from telvane.ngspice import Ngspice, NgspiceError

RELTOL       = 1e-6
EDGE         = 0.1
STEP         = 0.01
RAMP_RATE    = 5.0          # V/s, 5 mV/ms
RAMP_HOLD    = 100e-6
RAMP_TMAX    = 100e-6
DELTA_IN     = 1e-3         # differential step on inp
DELTA_OUT    = 1e-3         # step on the held output
MUX_CURRENT  = 20e-9
TRIM_INPUT   = 0.3
TRIM_CODES   = (0, 63)
NOISE_LEVELS = (0.3, 0.6)
OTHER_NODES  = (1.00, 0.15, 0.45, 0.60, 0.75, 0.90, 0.20)
PARAMETERS   = "model_params.json"
# Wiring of the blocks; signoff's netlist holds the blocks themselves, the
# drawn ones extracted.
ANALOG       = Path(__file__).resolve().parents[1] / "cells" / "telvane_analog.spice"

INPUT = "xinput"
DEVICE = {"p1": f"@m.{INPUT}.xmp1.msky130_fd_pr__pfet_01v8_lvt",
          "p2": f"@m.{INPUT}.xmp2.msky130_fd_pr__pfet_01v8_lvt",
          "x1": f"@m.{INPUT}.xmx1.msky130_fd_pr__pfet_01v8_lvt",
          "x2": f"@m.{INPUT}.xmx2.msky130_fd_pr__pfet_01v8_lvt",
          "n1": f"@m.{INPUT}.xmn1.msky130_fd_pr__nfet_01v8",
          "n2": f"@m.{INPUT}.xmn2.msky130_fd_pr__nfet_01v8",
          "pd": f"@m.{INPUT}.xmpd.msky130_fd_pr__pfet_01v8_lvt",
          "xd": f"@m.{INPUT}.xmxd.msky130_fd_pr__nfet_01v8_lvt"}


def note(text):
    """Message on stderr, kept free of anything that reads as a figure."""
    print("model bench: " + str(text).replace("=", ":"), file=sys.stderr, flush=True)


def figure(name, value, digits=4):
    if not np.isfinite(value):
        raise NgspiceError(f"{name} is not finite ({value})")
    print(f"{name} = {value:.{digits}f}", flush=True)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
HEAD = """\
* telvane model bench, {title}, corner {corner}

* ---- include
.include {header}
.include {netlist}
.include {analog}

* ---- options
.options {options}
"""


# Operating points start cold, where the first plain Newton pass does not
# converge, so they go straight to gmin stepping (design note 73).
def header(title, options=f"reltol={RELTOL} noopiter"):
    return HEAD.format(title=title, corner=os.environ["SIGNOFF_CORNER"],
                       header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], analog=ANALOG,
                       options=options)


def element(name, plus, minus, value):
    return f"{name:<8} {plus:<14} {minus:<8} {value}"


# decoder and mux with every select pin on sel, so sel low closes channel 0
CHANNEL = ["Xdecode  vdd 0 en sel sel sel on0 on1 on2 on3 on4 on5 on6 on7",
           "+ onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_decode",
           "Xmux     vdd 0 bus node0 node1 node2 node3 node4 node5 node6 node7",
           "+ on0 on1 on2 on3 on4 on5 on6 on7 onb0 onb1 onb2 onb3 onb4 onb5 onb6 onb7 telvane_mux"]


def resting_nodes():
    """Nodes 1 to 7 held at ground through 10 kOhm, deselected."""
    return [element(f"Rrest{index}", f"node{index}", "0", "10k") for index in range(1, 8)]


def supplies(vdd):
    return [element("Vdd", "vdd", "0", vdd),
            element("Ibias", "vdd", "ibias", "1u"),
            element("Ven", "en_drive", "0", vdd),
            element("Ren", "en_drive", "en", "1k")]


def trim_pins(vdd, code=model.MID_CODE):
    lines = []
    for bit in reversed(range(model.BITS)):
        lines += [element(f"Vtrim{bit}", f"trim{bit}_drive", "0", vdd if code >> bit & 1 else 0),
                  element(f"Rtrim{bit}", f"trim{bit}_drive", f"trim{bit}", "1k")]
    return lines


def ramp(vdd):
    span = vdd - 2 * EDGE + STEP / 2
    return f"pwl(0 0 {RAMP_HOLD!r} 0 {RAMP_HOLD + span / RAMP_RATE!r} {span!r})", span


def core_deck(folder, vdd):
    """Input stage, OTA and DAC with the loop opened: inp and out held."""
    wave, _ = ramp(vdd)
    lines = [header("input stage and OTA, loop open")]
    lines += ["* ---- force"] + supplies(vdd) + trim_pins(vdd)
    # The ramp reads zero at t = 0, so each operating point sees the DC sources alone.
    lines += [element("Vcm", "cm", "0", EDGE),
              element("Vramp", "vin", "cm", wave),
              element("Vdelta", "inp", "vin", 0),
              element("Vheld", "out", "vin", 0)]
    lines += ["", "* ---- device under test",
              "Xbias    vdd 0 ibias en nb pb telvane_bias",
              "Xinput   vdd 0 inp out pb nb dpa dpb dna dnb dacref telvane_input_core",
              "Xota     vdd 0 dpa dpb dna dnb out pb nb telvane_ota",
              "Xtrimdac vdd 0 dna dnb dacref trim5 trim4 trim3 trim2 trim1 trim0 telvane_trimdac",
              ".end"]
    return write(folder, "model_core.sp", lines)


def closed_deck(folder, vdd, vdd18, supply_range):
    """The buffer as built in the range, node driven through 10 kOhm."""
    lines = [header(f"buffer in range {supply_range}, output error")]
    lines += ["* ---- force"] + supplies(vdd)
    lines += [element("Vdd18", "vdd18", "0", vdd18)]
    for pin, level in (("rst_n", vdd), ("sup_vdd", 0 if supply_range else vdd),
                       ("sup_18", vdd if supply_range else 0), ("sel", 0)):
        lines += [element(f"V{pin}", f"{pin}_drive", "0", level),
                  element(f"R{pin}", f"{pin}_drive", pin, "1k")]
    lines += trim_pins(vdd)
    lines += [element("Vin", "vin", "0", TRIM_INPUT), element("Rnode0", "vin", "node0", "10k")]
    for index, volts in enumerate(OTHER_NODES, start=1):
        lines += [element(f"Vnode{index}", f"node{index}_drive", "0", volts),
                  element(f"Rnode{index}", f"node{index}_drive", f"node{index}", "10k")]
    lines += [element("Cpad", "pad", "0", "20p")]
    lines += ["", "* ---- device under test",
              "Xdut vdd vdd18 0 node0 node1 node2 node3 node4 node5 node6 node7 pad ibias rst_n",
              "+ en en sel sel sel sup_vdd sup_18 trim5 trim4 trim3 trim2 trim1 trim0 telvane_analog",
              ".end"]
    return write(folder, "model_closed.sp", lines)


def mux_deck(folder, vdd):
    """Channel 0 alone, a small test current into the bus."""
    lines = [header("mux channel", options="reltol=1e-6 vntol=1e-9 abstol=1e-15 noopiter")]
    lines += ["* ---- force", element("Vdd", "vdd", "0", vdd),
              element("Ven", "en_drive", "0", vdd), element("Ren", "en_drive", "en", "1k"),
              element("Vsel", "sel_drive", "0", 0), element("Rsel", "sel_drive", "sel", "1k"),
              element("Vnode", "node0", "0", 0.6), element("Itest", "0", "bus", 0)]
    lines += resting_nodes()
    lines += ["", "* ---- device under test"] + CHANNEL + [".end"]
    return write(folder, "model_mux.sp", lines)


def dac_deck(folder, vdd, reference, dna, dnb):
    """Trim DAC alone, its reference and summing nodes held as in the buffer."""
    lines = [header("trim DAC")]
    lines += ["* ---- force", element("Vdd", "vdd", "0", vdd),
              element("Iref", "0", "dacref", f"{reference!r}"),
              element("Vdna", "dna", "0", f"{dna!r}"),
              element("Vdnb", "dnb", "0", f"{dnb!r}")]
    lines += trim_pins(vdd, 0)
    lines += ["", "* ---- device under test",
              "Xtrimdac vdd 0 dna dnb dacref trim5 trim4 trim3 trim2 trim1 trim0 telvane_trimdac",
              ".end"]
    return write(folder, "model_dac.sp", lines)


def noise_deck(folder, vdd):
    """The buffer with its input stage by name, for .noise contributions, node 0 selected."""
    lines = [header("buffer, noise", options="reltol=1e-5 noopiter")]
    lines += ["* ---- force"] + supplies(vdd) + trim_pins(vdd)
    lines += [element("Vsel", "sel_drive", "0", 0), element("Rsel", "sel_drive", "sel", "1k"),
              element("Vin", "vin", "0", f"dc {NOISE_LEVELS[0]} ac 1"),
              element("Rnode", "vin", "node0", "10k"),
              element("Cpad", "pad", "0", "20p")]
    lines += resting_nodes()
    lines += ["", "* ---- device under test"] + CHANNEL + [
              "Xbias    vdd 0 ibias en nb pb telvane_bias",
              "Xinput   vdd 0 bus out pb nb dpa dpb dna dnb dacref telvane_input_core",
              "Xota     vdd 0 dpa dpb dna dnb out pb nb telvane_ota",
              "Xtrimdac vdd 0 dna dnb dacref trim5 trim4 trim3 trim2 trim1 trim0 telvane_trimdac",
              "Xpad     vdd vdd 0 out pad telvane_pad",
              ".end"]
    return write(folder, "model_noise.sp", lines)


def write(folder, name, lines):
    deck = folder / name
    deck.write_text("\n".join(lines) + "\n")
    return deck


# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------
def grid(vdd):
    count = round((vdd - 2 * EDGE) / STEP) + 1
    return EDGE + STEP * np.arange(count)


def sample(run, levels, names):
    """Values of a ramp at the given input levels."""
    times = RAMP_HOLD + (levels - EDGE) / RAMP_RATE
    if run["time"][-1] < times[-1] * (1 - 1e-9):
        raise NgspiceError(f"ramp ends at {run['time'][-1]:.6g} s, short of {times[-1]:.6g} s")
    return {name: np.interp(times, run["time"], run[name]) for name in names}


def core_bench(log, folder, vdd, levels):
    """Tail share, gm, shift, input current, OTA current and loop gain against Vin."""
    spice = Ngspice(log=log)
    spice.load(core_deck(folder, vdd))
    _, span = ramp(vdd)
    stop = RAMP_HOLD + span / RAMP_RATE
    probes = ["v(inp)", "v(out)", f"v({INPUT}.gp)", f"v({INPUT}.gn)", "v(dna)", "v(dnb)",
              "i(vdelta)", "i(vheld)"]
    probes += [f"{DEVICE[key]}[id]" for key in DEVICE]
    probes += [f"{DEVICE[key]}[gm]" for key in ("p1", "p2", "n1", "n2")]
    spice.command("save " + " ".join(probes))

    runs = {}
    for case, (delta_in, delta_out) in {"base": (0, 0), "inp": (DELTA_IN, 0),
                                        "out": (0, DELTA_OUT)}.items():
        spice.alter("vdelta", delta_in)
        spice.alter("vheld", delta_out)
        run = spice.tran(RAMP_TMAX, stop, RAMP_TMAX, probes)
        runs[case] = sample(run, levels, probes)
    base = runs["base"]

    def current(key):
        return base[f"{DEVICE[key]}[id]"]

    # i(vheld) is the current that the OTA output pushes into the held node.
    output = base["i(vheld)"]
    g_in = (runs["inp"]["i(vheld)"] - output) / DELTA_IN
    g_out = -(runs["out"]["i(vheld)"] - output) / DELTA_OUT
    if np.any(g_in <= 0) or np.any(g_out <= g_in * 0.5):
        raise NgspiceError("OTA transconductance from the held output is not positive")
    pair_p = np.abs(current("p1")) + np.abs(current("p2"))
    switch = np.abs(current("x1")) + np.abs(current("x2"))
    pair_n = np.abs(current("n1")) + np.abs(current("n2"))
    return {
        "vin":         levels,
        "i_tail_p":    pair_p + switch,
        "i_pair_p":    pair_p,
        "i_pair_n":    pair_n,
        "gm_p":        0.5 * (base[f"{DEVICE['p1']}[gm]"] + base[f"{DEVICE['p2']}[gm]"]),
        "gm_n":        0.5 * (base[f"{DEVICE['n1']}[gm]"] + base[f"{DEVICE['n2']}[gm]"]),
        "shift_p":     base["v(inp)"] - base[f"v({INPUT}.gp)"],
        "shift_n":     base["v(out)"] - base[f"v({INPUT}.gn)"],
        "i_in":        -base["i(vdelta)"],
        "i_out":       output,
        "g_in":        g_in,
        "g_out":       g_out,
        "i_ref":       np.abs(current("pd")) - np.abs(current("xd")),
        "v_dna":       base["v(dna)"],
        "v_dnb":       base["v(dnb)"],
    }


def mux_bench(log, folder, vdd, levels):
    """Channel resistance against the node voltage."""
    spice = Ngspice(log=log)
    spice.load(mux_deck(folder, vdd))
    drops = []
    for sign in (1, -1):
        spice.alter("itest", sign * MUX_CURRENT)
        run = spice.dc("vnode", float(levels[0]), float(levels[-1]) + STEP / 10, STEP,
                       ["v(bus)", "v(node0)"])
        if run["v(bus)"].size != levels.size:
            raise NgspiceError(f"mux sweep gave {run['v(bus)'].size} points, not {levels.size}")
        drops.append(run["v(bus)"] - run["v(node0)"])
    return (drops[0] - drops[1]) / (2 * MUX_CURRENT)


def dac_bench(log, folder, vdd, reference, dna, dnb):
    """Differential DAC current of code 0 and each bit alone."""
    spice = Ngspice(log=log)
    spice.load(dac_deck(folder, vdd, reference, dna, dnb))
    currents = {}
    for code in [0] + [1 << bit for bit in range(model.BITS)]:
        for bit in range(model.BITS):
            spice.alter(f"vtrim{bit}", vdd if code >> bit & 1 else 0.0)
        point = spice.op(["i(vdna)", "i(vdnb)"])
        # A source's current is positive into its + node, so the DAC sinks -i(vdna) from dna.
        currents[code] = point["i(vdnb)"] - point["i(vdna)"]
    return currents


NOISE_GROUPS = {"pairs": re.compile(rf"^{INPUT}\.xm[pn][12]$"),
                "r_ls":  re.compile(rf"^{INPUT}\.xrl[pn][12]$"),
                "sinks": re.compile(rf"^{INPUT}\.(xms[pn]|xrs[pn])$")}
GENERATOR = re.compile(r"^onoise\.m\.(\S+)\.msky130_fd_pr__\w+$|^onoise_r\.(\S+)\.(?:rbody|rhead)$")


def noise_bench(log, folder, vdd):
    """Input-referred noise density at 10 kHz by group of devices."""
    spice = Ngspice(log=log)
    spice.load(noise_deck(folder, vdd))
    results = []
    for level in NOISE_LEVELS:
        spice.alter("vin", level)
        spice.command("noise v(pad) vin dec 10 1k 100k 1")
        spice.command("setplot previous")
        names = [line.split(":")[0].strip() for line in spice.command("display")]
        frequency = spice.vector("frequency")
        index = int(np.argmin(np.abs(frequency - model.NOISE_FREQUENCY)))
        if abs(frequency[index] / model.NOISE_FREQUENCY - 1) > 1e-3:
            raise NgspiceError(f"no noise point at 10 kHz (nearest {frequency[index]:.6g} Hz)")
        total = spice.vector("inoise_spectrum")[index]
        gain = spice.vector("onoise_spectrum")[index] / total

        # per-generator totals, each referred to the input
        groups = {name: 0.0 for name in NOISE_GROUPS}
        found = 0
        for name in names:
            match = GENERATOR.match(name)
            if not match:
                continue
            found += 1
            path = match.group(1) or match.group(2)
            power = (spice.vector(name)[index] / gain) ** 2
            for group, pattern in NOISE_GROUPS.items():
                if pattern.match(path):
                    groups[group] += power
        if not found or not all(groups.values()):
            raise NgspiceError(f"noise contributions missing at {level} V: {groups}")
        rest = total ** 2 - sum(groups.values())
        results.append({"vin": level, "total": float(total), "rest": float(np.sqrt(max(rest, 0.0))),
                        **{name: float(np.sqrt(power)) for name, power in groups.items()}})
        spice.command("destroy all")
    return results


def closed_bench(log, folder, vdd, vdd18, supply_range, cases):
    """Output error of the buffer as built, for (Vin, code) pairs."""
    spice = Ngspice(log=log)
    spice.load(closed_deck(folder, vdd, vdd18, supply_range))
    errors = []
    for level, code in cases:
        spice.alter("vin", level)
        for bit in range(model.BITS):
            spice.alter(f"vtrim{bit}", vdd if code >> bit & 1 else 0.0)
        point = spice.op(["pad", "vin"])
        errors.append(point["pad"] - point["vin"])
    return np.array(errors)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run(log, folder, vdd, vdd18, temp, supply_range):
    # The block benches run the buffer's blocks, and the decoder and mux, on
    # the range's rail: vbuf and vmax both sit on it, less the switch drop.
    rail = vdd18 if supply_range else vdd
    levels = grid(rail)

    # parameters from the block benches
    core = core_bench(log, folder, rail, levels)
    ron = mux_bench(log, folder, rail, levels)
    trim_index = int(np.argmin(np.abs(levels - TRIM_INPUT)))
    dac = dac_bench(log, folder, rail, float(core["i_ref"][trim_index]),
                    float(core["v_dna"][trim_index]), float(core["v_dnb"][trim_index]))
    noise = noise_bench(log, folder, rail)
    parameters = model.fit(core, ron, dac, noise, vdd=rail, temp=temp,
                           corner=os.environ["SIGNOFF_CORNER"])
    (folder / PARAMETERS).write_text(json.dumps(parameters.to_dict(), indent=1))

    # transistors at the comparison points
    cases = [(level, model.MID_CODE) for level in model.comparison_points(parameters)]
    cases += [(TRIM_INPUT, code) for code in TRIM_CODES]
    measured = closed_bench(log, folder, vdd, vdd18, supply_range, cases)
    predicted = np.array([model.output_error(parameters, level, code) for level, code in cases])
    for (level, code), sim, pred in zip(cases, measured, predicted):
        note(f"Vin {level:.3f} V, code {code}: transistors {1e3 * sim:+.4f} mV, "
             f"model {1e3 * pred:+.4f} mV")

    # output error at mid-code, then the trim range's ends
    difference = np.abs(predicted - measured)
    count = len(cases) - len(TRIM_CODES)
    figure("agreement_max_mv", 1e3 * float(np.max(difference[:count])))
    figure("trim_agreement_max_mv", 1e3 * float(np.max(difference[count:])))
    figure("handover_v", parameters.handover)
    figure("vos_p_mv", 1e3 * parameters.vos_p)
    figure("vos_n_mv", 1e3 * parameters.vos_n)
    figure("lsb_mv", 1e3 * model.lsb(parameters, TRIM_INPUT))
    for bit in range(model.BITS):
        figure(f"dac_bit{bit}_units", parameters.units[bit], 3)
    figure("noise_model_nv", 1e9 * model.input_noise(parameters))


def main():
    # ngspice writes its model-check reports (bsim4v5.out) into the working folder
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    os.chdir(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd18 = float(os.environ["SIGNOFF_VDD18"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    supply_range = float(os.environ.get("SIGNOFF_RANGE", "0"))
    if supply_range not in (0, 1):
        note(f"range {supply_range:g} is neither 0 nor 1")
        return 1
    with open(folder / "model.log", "w") as log:
        try:
            run(log, folder, vdd, vdd18, temp, int(supply_range))
        except NgspiceError as error:
            note(f"simulation failed, see model.log: {error}")
            return 1
        except Exception as error:
            traceback.print_exc(file=log)
            note(f"bench failed, see model.log: {type(error).__name__}: {error}")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
