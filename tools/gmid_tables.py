#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid_tables.py : gm/ID tables of the kit devices
# ----------------------------------------------------------------------------
import argparse
import concurrent.futures
import csv
import os
import pathlib
import subprocess
import sys
import tomllib

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT   = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "telvane.limits.toml"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
# The sweep starts below 0 V because pfet_01v8_lvt at ff_hot is still conducting
# at Vsg = 0, and its gm/ID peak (which sets IC) lies at negative Vsg.
DEVICES  = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"]
LENGTHS  = [0.35, 0.5, 1, 2, 4, 8]
WIDTH    = 5.0
START    = -0.3
STEP     = 0.005
FLOOR    = 1e-12
K_OVER_Q = 8.617333e-5

# EKV: gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)), so IC = 1 where gm/ID is 0.618 of its peak
IC_ONE = 2 / (1 + np.sqrt(5))

# ----------------------------------------------------------------------------
# Case devices (device, W, L) and bias
# ----------------------------------------------------------------------------
PAIRS_P = {"pp":  ("pfet_01v8_lvt",  60.0, 2.0),
           "pw":  ("pfet_01v8_lvt", 240.0, 1.0)}
PAIR_N  = ("nfet_01v8", 20.0, 1.0)
LOADS_N = {"n12": ("nfet_01v8_lvt",  1.3, 2.0),
           "n20": ("nfet_01v8_lvt",  8.0, 2.0)}
LOADS_P = {"p12": ("pfet_01v8_lvt", 11.0, 2.0),
           "p16": ("pfet_01v8_lvt", 42.0, 2.0)}
OUTPUT  = [(device, l) for device in ("nfet_01v8_lvt", "pfet_01v8_lvt") for l in (2, 4)]
EARLY   = [(device, l) for device in ("nfet_01v8_lvt", "pfet_01v8_lvt") for l in (0.5, 1, 2, 4, 8)]

# pair current, rail margin, shift clamp, shift start below Vc
PAIR_I  = "2u"
MARGIN  = 0.10
S_MAX   = 0.40
V_ON    = 0.15


def corners():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {c["name"]: dict(process=c["process"], vdd=c["vdd"], temp=c["temp"],
                            res=c.get("res", "nom"), cap=c.get("cap", "nom"))
            for c in limits["corner"]}


def fet(name, device, d, g, s, b, w, l):
    area = w * 0.29
    perimeter = 2 * (w + 0.29)
    return (f"x{name} {d} {g} {s} {b} sky130_fd_pr__{device} w={w:g} l={l:g} nf=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def param(name, device, key):
    return f"@m.x{name}.msky130_fd_pr__{device}[{key}]"


def length_tag(l):
    return f"L{l:g}".replace(".", "p")


# ----------------------------------------------------------------------------
# Sweep probes
# ----------------------------------------------------------------------------
def probes():
    # drain "half" sits at VDD/2 (or --vds), "low" at 0.1 V from the source rail
    table = {}
    for i, device in enumerate(DEVICES):
        for j, l in enumerate(LENGTHS):
            table[f"t{i}{j}"] = (device, l, "half")
    for k, (device, l) in enumerate(OUTPUT):
        table[f"o{k}low"] = (device, l, "low")
        table[f"o{k}dio"] = (device, l, "diode")
    return table


def probe_lines(name, device, l, drain, vds):
    nmos = device.startswith("n")
    rail = "0" if nmos else "vdd"
    sign = 1 if nmos else -1
    lines = [f"e{name} g{name} {rail} sweep 0 {sign}"]
    if drain == "diode":
        node = f"g{name}"
    else:
        node = f"d{name}"
        lines.append(f"v{name} d{name} {rail} {sign * (vds if drain == 'half' else MARGIN):g}")
    lines.append(fet(name, device, node, f"g{name}", rail, rail, WIDTH, l))
    return lines


# ----------------------------------------------------------------------------
# Operating-point cases
# ----------------------------------------------------------------------------
def cases(vdd):
    # tag -> (netlist lines, {role: (instance, device)})
    table = {}

    def add(tag, lines, **roles):
        table[tag] = (lines, roles)

    # PMOS pair at Vin = 0.1 V, n-well on vdd or on the source
    for prefix, (device, w, l) in PAIRS_P.items():
        for tag, body in ((prefix + "g", "vdd"), (prefix + "t", f"s{prefix}t")):
            add(tag, [f"vg{tag} g{tag} 0 {MARGIN:g}",
                      f"i{tag} vdd s{tag} {PAIR_I}",
                      fet(tag, device, "0", f"g{tag}", f"s{tag}", body, w, l)],
                pair=(tag, device))

        # PMOS pair over each load
        for name, (load, wl, ll) in LOADS_N.items():
            tag = f"{prefix}{name}"
            add(tag, [f"vg{tag} g{tag} 0 {MARGIN:g}",
                      f"i{tag} vdd s{tag} {PAIR_I}",
                      fet(tag, device, f"d{tag}", f"g{tag}", f"s{tag}", "vdd", w, l),
                      fet(tag + "l", load, f"d{tag}", f"d{tag}", "0", "0", wl, ll)],
                pair=(tag, device), load=(tag + "l", load))

        # cut-off gate voltage Vc with 0.1 V left for the tail
        tag = prefix + "c"
        add(tag, [f"vs{tag} s{tag} 0 {vdd - MARGIN:g}",
                  f"i{tag} g{tag} 0 {PAIR_I}",
                  fet(tag, device, f"g{tag}", f"g{tag}", f"s{tag}", "vdd", w, l)],
            pair=(tag, device))

    # NMOS pair at Vin = VDD - 0.1 V, alone and over each load
    device, w, l = PAIR_N
    add("ng", [f"vgng gng 0 {vdd - MARGIN:g}",
               f"ing sng 0 {PAIR_I}",
               fet("ng", device, "vdd", "gng", "sng", "0", w, l)],
        pair=("ng", device))
    for name, (load, wl, ll) in LOADS_P.items():
        tag = "n" + name
        add(tag, [f"vg{tag} g{tag} 0 {vdd - MARGIN:g}",
                  f"i{tag} s{tag} 0 {PAIR_I}",
                  fet(tag, device, f"d{tag}", f"g{tag}", f"s{tag}", "0", w, l),
                  fet(tag + "l", load, f"d{tag}", f"d{tag}", "vdd", "vdd", wl, ll)],
            pair=(tag, device), load=(tag + "l", load))

    # NMOS pair with its source held, body at 0
    for tag, source in (("na", MARGIN), ("nb", 0.25)):
        add(tag, [f"vs{tag} s{tag} 0 {source:g}",
                  f"i{tag} vdd g{tag} {PAIR_I}",
                  fet(tag, device, f"g{tag}", f"g{tag}", f"s{tag}", "0", w, l)],
            pair=(tag, device))

    # diode loads alone
    for suffix, current in (("a", "0.5u"), ("b", "2u")):
        for name, (load, wl, ll) in LOADS_N.items():
            tag = name + suffix
            add(tag, [f"i{tag} vdd g{tag} {current}",
                      fet(tag, load, f"g{tag}", f"g{tag}", "0", "0", wl, ll)],
                load=(tag, load))
        for name, (load, wl, ll) in LOADS_P.items():
            tag = name + suffix
            add(tag, [f"i{tag} g{tag} 0 {current}",
                      fet(tag, load, f"g{tag}", f"g{tag}", "vdd", "vdd", wl, ll)],
                load=(tag, load))
    return table


CASE_KEYS  = ["vgs", "vds", "vbs", "id", "gm", "gds"]
TABLE_KEYS = ["id", "gm", "gds", "cgg", "cgso", "cgdo"]


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------
def deck(corner, setting, vds):
    vdd = setting["vdd"]
    lines = [f"* gm/ID tables at {corner}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {MODELS}/parameters_fet_{setting['process']}.spice",
             f".include {MODELS}/parameters_res_{setting['res']}.spice",
             f".include {MODELS}/parameters_cap_{setting['cap']}.spice",
             f".include {MODELS}/models_global.spice",
             f".include {MODELS}/models_fet.spice",
             f".temp {setting['temp']:g}",
             f"vdd vdd 0 {vdd:g}",
             "vsweep sweep 0 0"]

    sweep_saves = ["v(sweep)"]
    for name, (device, l, drain) in probes().items():
        lines += probe_lines(name, device, l, drain, vds)
        keys = TABLE_KEYS if drain == "half" else ["id"]
        sweep_saves += [param(name, device, key) for key in keys]

    case_saves = []
    for netlist, roles in cases(vdd).values():
        lines += netlist
        for instance, device in roles.values():
            case_saves += [param(instance, device, key) for key in CASE_KEYS]

    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=10",
              "save " + " ".join(case_saves + sweep_saves),
              "op",
              "wrdata cases.dat " + " ".join(case_saves),
              f"dc vsweep {START:g} {vdd + STEP / 2:.4f} {STEP:g}",
              "wrdata sweep.dat " + " ".join(sweep_saves),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"garbled simulator output in {path}")
    return {name: data[:, i] for i, name in enumerate(names)}


def simulate(corner, setting, vds, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("cases.dat", "sweep.dat"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "tables.sp").write_text(deck(corner, setting, vds))
    result = subprocess.run(["ngspice", "-b", "tables.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "sweep.dat").exists():
        raise RuntimeError(f"ngspice failed at {corner}, see {folder / 'ngspice.log'}")
    return read(folder / "cases.dat"), read(folder / "sweep.dat")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def table(sweep, name, device, l):
    vgs = sweep["v(sweep)"]
    id_ = np.abs(sweep[param(name, device, "id")])
    gm = sweep[param(name, device, "gm")]
    gds = sweep[param(name, device, "gds")]
    cgg = sum(sweep[param(name, device, key)] for key in ("cgg", "cgso", "cgdo"))

    # keep the rising branch from the weak-inversion peak of gm/ID up
    gm_id = gm / np.maximum(id_, FLOOR * WIDTH)
    peak = int(np.argmax(np.where(id_ > FLOOR * WIDTH, gm_id, 0)))
    keep = slice(peak, None)
    vgs, id_, gm, gds, cgg, gm_id = vgs[keep], id_[keep], gm[keep], gds[keep], cgg[keep], gm_id[keep]

    below = np.nonzero(gm_id < IC_ONE * gm_id[0])[0]
    if below.size == 0:
        raise RuntimeError(f"{device} L={l:g} never reaches moderate inversion")
    k = below[0]
    fraction = (gm_id[k - 1] - IC_ONE * gm_id[0]) / (gm_id[k - 1] - gm_id[k])
    i_spec = np.exp(np.log(id_[k - 1]) + fraction * np.log(id_[k] / id_[k - 1]))

    return dict(ic=id_ / i_spec, gm_id=gm_id, id_w=id_ / WIDTH, gds_id=gds / id_, vgs=vgs,
                cgg=cgg, ft=gm / (2 * np.pi * cgg))


def at_ic(curve, key, ic):
    return float(np.interp(np.log(ic), np.log(curve["ic"]), curve[key]))


def write_table(path, curve):
    columns = [("ic", ""), ("gm_id", "1/V"), ("id_w", "A/um"), ("gds_id", "1/V"),
               ("vgs", "V"), ("cgg", "F"), ("ft", "Hz")]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"{c} ({u})" if u else c for c, u in columns])
        for row in zip(*(curve[c] for c, _ in columns)):
            writer.writerow([f"{v:.6g}" for v in row])


# ----------------------------------------------------------------------------
# Cases and headroom
# ----------------------------------------------------------------------------
def case_values(op, vdd):
    values = {}
    for tag, (_, roles) in cases(vdd).items():
        for role, (instance, device) in roles.items():
            raw = {key: float(op[param(instance, device, key)][0]) for key in CASE_KEYS}
            id_ = abs(raw["id"])
            values[tag, role] = dict(vgs=abs(raw["vgs"]), vds=abs(raw["vds"]), vsb=abs(raw["vbs"]),
                                     id=id_, gm_id=raw["gm"] / id_, va=id_ / raw["gds"])
    return values


def headroom(values, curves, sweep, setting):
    vdd = setting["vdd"]
    ut = K_OVER_Q * (setting["temp"] + 273.15)
    rows = {}

    for prefix in PAIRS_P:
        vc = vdd - MARGIN - values[prefix + "c", "pair"]["vgs"]
        rows[f"{prefix}_body_effect"] = values[prefix + "g", "pair"]["vgs"] - values[prefix + "t", "pair"]["vgs"]
        for name in LOADS_N:
            rows[f"{prefix}_{name}_vsd_at_0v1"] = values[prefix + name, "pair"]["vds"]
        rows[f"{prefix}_cutoff_vc"] = vc
        rows[f"{prefix}_shift_start_v_on"] = vc - V_ON
        rows[f"{prefix}_overlap_top"] = min(vc + S_MAX, vdd - MARGIN)

    for name in LOADS_P:
        rows[f"nmos_{name}_vds_at_vdd_minus_0v1"] = values["n" + name, "pair"]["vds"]
    rows["nmos_turn_on"] = values["na", "pair"]["vgs"] + MARGIN
    rows["output_vds_in_ut"] = MARGIN / ut

    # output device at 0.1 V from its rail, IC = 0.1, against its diode and against VDD/2
    names = {value: key for key, value in probes().items()}
    for device, l in OUTPUT:
        vgs = at_ic(curves[device, l], "vgs", 0.1)
        current = {drain: np.interp(vgs, sweep["v(sweep)"],
                                    np.abs(sweep[param(names[device, l, drain], device, "id")]))
                   for drain in ("low", "diode", "half")}
        rows[f"output_{device}_{length_tag(l)}_to_diode"] = current["low"] / current["diode"]
        rows[f"output_{device}_{length_tag(l)}_to_half"] = current["low"] / current["half"]
    return rows


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def plot_grid(curves, title, x_key, y_key, x_label, y_label, path, devices=DEVICES, log_x=False, log_y=False):
    rows = (len(devices) + 1) // 2
    figure, axes = plt.subplots(rows, 2, figsize=(8, 3.2 * rows), squeeze=False)
    for axis, device in zip(axes.flat, devices):
        for l in LENGTHS:
            curve = curves[device, l]
            shown = curve["ic"] > 1e-3
            axis.plot(curve[x_key][shown], curve[y_key][shown], label=f"L = {l:g} um", linewidth=1)
        axis.set_title(f"{device}, {title}", fontsize=9)
        axis.set_xlabel(x_label, fontsize=8)
        axis.set_ylabel(y_label, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
        axis.set_xscale("log" if log_x else "linear")
        axis.set_yscale("log" if log_y else "linear")
    axes.flat[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plots(curves, corner, out):
    gmid = ("id_w", "gm_id", "ID/W (A/um)", "gm/ID (1/V)")
    ft = ("gm_id", "ft", "gm/ID (1/V)", "fT (Hz)")
    plot_grid(curves, corner, *gmid, out / f"gmid_idw_{corner}.png", log_x=True)
    plot_grid(curves, corner, *ft, out / f"ft_gmid_{corner}.png", log_y=True)
    if corner == "tt":
        lvt = ["nfet_01v8_lvt", "pfet_01v8_lvt"]
        plot_grid(curves, corner, *gmid, out / "gmid_lvt_tt.png", devices=lvt, log_x=True)
        plot_grid(curves, corner, *ft, out / "gmid_ft_lvt_tt.png", devices=lvt, log_y=True)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def process(corner, setting, op, sweep, out):
    curves = {}
    for name, (device, l, drain) in probes().items():
        if drain == "half":
            curves[device, l] = table(sweep, name, device, l)
            write_table(out / f"{device}_{length_tag(l)}_{corner}.csv", curves[device, l])
    plots(curves, corner, out)

    values = case_values(op, setting["vdd"])
    early = {(device, l): 1 / at_ic(curves[device, l], "gds_id", 0.1) for device, l in EARLY}
    return values, early, headroom(values, curves, sweep, setting)


def write_summary(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the kit devices")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "tables")
    parser.add_argument("--corner", action="append", help="corner name, repeatable (default: every corner)")
    parser.add_argument("--vds", type=float, default=0.5, help="table drain bias as a fraction of VDD")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    settings = corners()
    names = arguments.corner or list(settings)
    out = arguments.out
    out.mkdir(parents=True, exist_ok=True)

    # simulations in parallel, post-processing in this thread because pyplot is not thread-safe
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        jobs = {name: pool.submit(simulate, name, settings[name], arguments.vds * settings[name]["vdd"],
                                  out / "run" / name)
                for name in names}
        raw = {name: job.result() for name, job in jobs.items()}
    results = {name: process(name, settings[name], *raw[name], out) for name in names}

    write_summary(out / "cases.csv", ["corner", "case", "role", "vgs", "vds", "vsb", "id", "gm_id", "va"],
                  [[name, tag, role] + [f"{v[k]:.5g}" for k in ("vgs", "vds", "vsb", "id", "gm_id", "va")]
                   for name in names for (tag, role), v in results[name][0].items()])
    write_summary(out / "early.csv", ["corner", "device", "l", "va_at_ic_0p1"],
                  [[name, device, f"{l:g}", f"{va:.4g}"]
                   for name in names for (device, l), va in results[name][1].items()])
    write_summary(out / "headroom.csv", ["corner", "row", "value"],
                  [[name, row, f"{value:.4g}"] for name in names for row, value in results[name][2].items()])

    for name in names:
        print(f"{name}: " + ", ".join(f"{row} = {value:.4g}" for row, value in results[name][2].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
