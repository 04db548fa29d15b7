#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# draw_core.py : layout of the drawn core blocks
# ----------------------------------------------------------------------------
import argparse
import math
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------------
LAYER = {
    "nwell": (64, 20),  "diff": (65, 20),  "tap": (65, 44),   "poly": (66, 20),
    "licon": (66, 44),  "li": (67, 20),    "mcon": (67, 44),  "met1": (68, 20),
    "via": (68, 44),    "met2": (69, 20),  "npc": (95, 20),   "nsdm": (93, 44),
    "psdm": (94, 20),   "lvtn": (125, 44), "rpm": (86, 20),   "polyres": (66, 13),
    "via2": (69, 44),   "met3": (70, 20),  "via3": (70, 44),  "met4": (71, 20),
    "capm": (89, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5)}
PIN   = {"met1": (68, 16), "met2": (69, 16)}

GRID         = 0.005
CUT          = 0.17    # licon and mcon
VIA          = 0.15
DIFF_CUT     = 0.065   # diffusion beyond a contact column
TAP_CUT      = 0.12
IMPLANT      = 0.125
ENDCAP       = 0.13
LI_CUT       = 0.08
PAD          = 0.33    # poly contact landing
PAD_GAP      = 0.16    # diffusion to poly landing, 0.235 to its licon on pdiff
NPC_CUT      = 0.10
NWELL_DIFF   = 0.18
NWELL_NDIFF  = 0.34
TRACK        = 0.26
TRACK_PITCH  = 0.46
TRACK_MIN    = 0.32    # shortest track, for the 0.083 um2 of met1.6
BUS          = 0.30
BUS_PITCH    = 0.60
WELL_TAP_GAP = 0.40    # device diffusion to its body tap
NWELL_WIDTH  = 0.84

# res_high_po: the 0.19 x 2.0 um poly contact slot starts where the body
# marker ends, so the drawn body length is the model's l.
RES_SLOT_W   = 0.19
RES_SLOT_L   = 2.00
RES_SLOT_GAP = 0.52
RES_HEAD     = 2.08    # poly beyond the body
RES_LI_BACK  = 0.08    # head li reaching back over the body
RES_GAP      = 0.48    # between segments (poly.9)
RPM_POLY     = 0.20
PSDM_POLY    = 0.11
NPC_POLY     = 0.095

# cap_mim_m3_1 and its plate landings
VIA2         = 0.20
VIA3         = 0.20
VIA3_PITCH   = 0.40
VIA3_INSET   = 0.40    # capm edge to the first via3
M3_CAPM      = 0.20    # bottom plate beyond capm
M4_CAPM      = 0.20    # top plate inside capm
LANDING      = 0.60    # tab and strap width
ISLAND_GAP   = 1.50    # capm to the top plate's met3 island (capm.2b, capm.11)

# A minimum-length gate sits between contact columns 0.2 um away, so the
# gate's own li riser clears the source and drain risers by 0.19 um (mcon).
NARROW_GAP   = 0.20
WIDE_GAP     = 0.055

KINDS = {
    "nfet_01v8":     ("nsdm", None),
    "nfet_01v8_lvt": ("nsdm", "lvtn"),
    "pfet_01v8":     ("psdm", None),
    "pfet_01v8_lvt": ("psdm", "lvtn"),
}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def cut(cell, layer, xc, yc, size=CUT):
    box(cell, layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def cut_count(length, enclosure):
    return max(1, int(((length - 2 * enclosure) / CUT + 1) // 2))


def label(cell, layer, text, x0, y0, x1, y1):
    box_pin = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                              layer=PIN[layer][0], datatype=PIN[layer][1])
    cell.add(box_pin)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# ----------------------------------------------------------------------------
# Device primitives
# ----------------------------------------------------------------------------
# A terminal is (x of its li riser, y where that riser starts, net). Risers
# run straight into the routing channel of the row.

def mos(cell, x, y, kind, w, l, nets, gates, body=None):
    """Multi-finger MOSFET, gates vertical, nets: nf + 1 diffusion nets.

    body: net of a tap column at the right end, an ntap in an n-well drawn
    around a PMOS, or a ptap beside an NMOS.
    """
    implant, vt = KINDS[kind]
    gap = NARROW_GAP if l < 0.5 else WIDE_GAP
    end = DIFF_CUT + CUT + gap
    middle = 2 * gap + CUT
    length = 2 * end + len(gates) * l + (len(gates) - 1) * middle
    box(cell, "diff", x, y, x + length, y + w)
    box(cell, implant, x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)

    count = cut_count(w, 0.06)
    first = y + snap((w - (2 * count - 1) * CUT) / 2)
    terminals = []
    columns = [x + DIFF_CUT + CUT / 2]
    for index in range(len(gates)):
        gate_left = x + end + index * (l + middle)
        columns.append(gate_left + l + gap + CUT / 2)
    for xc, net in zip(columns, nets):
        for row in range(count):
            cut(cell, "licon", xc, first + CUT / 2 + 2 * CUT * row)
        bottom = first - LI_CUT
        top = first + (2 * count - 1) * CUT + LI_CUT
        box(cell, "li", xc - CUT / 2, bottom, xc + CUT / 2, top)
        terminals.append((xc, bottom, net))

    pad_bottom = y + w + PAD_GAP
    pad_top = pad_bottom + PAD
    for index, net in enumerate(gates):
        gate_left = x + end + index * (l + middle)
        xc = gate_left + l / 2
        box(cell, "poly", gate_left, y - ENDCAP, gate_left + l, pad_bottom)
        box(cell, "poly", min(gate_left, xc - PAD / 2), pad_bottom,
            max(gate_left + l, xc + PAD / 2), pad_top)
        yc = pad_bottom + PAD / 2
        cut(cell, "licon", xc, yc)
        cut(cell, "npc", xc, yc, CUT + 2 * NPC_CUT)
        box(cell, "li", xc - CUT / 2, pad_bottom, xc + CUT / 2, pad_top)
        terminals.append((xc, pad_bottom, net))
    if vt:
        box(cell, vt, x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)
    if body is None:
        return terminals, x + length

    well = implant == "psdm"
    tie, right = tap(cell, x + length + WELL_TAP_GAP, y, "ntap" if well else "ptap", w, body)
    if well:
        margin = max(NWELL_DIFF, (NWELL_WIDTH - w) / 2)
        box(cell, "nwell", x - NWELL_DIFF, y - margin, right + NWELL_DIFF, y + w + margin)
    return terminals + tie, right


def tap(cell, x, y, kind, height, net):
    """Substrate (ptap) or well (ntap) tie, one contact column."""
    width = CUT + 2 * TAP_CUT
    box(cell, "tap", x, y, x + width, y + height)
    box(cell, "psdm" if kind == "ptap" else "nsdm",
        x - IMPLANT, y - IMPLANT, x + width + IMPLANT, y + height + IMPLANT)
    count = cut_count(height, TAP_CUT)
    first = y + snap((height - (2 * count - 1) * CUT) / 2)
    xc = x + width / 2
    for row in range(count):
        cut(cell, "licon", xc, first + CUT / 2 + 2 * CUT * row)
    bottom = first - LI_CUT
    box(cell, "li", xc - CUT / 2, bottom, xc + CUT / 2, first + (2 * count - 1) * CUT + LI_CUT)
    return [(xc, bottom, net)], x + width


def tap_ring(cell, x0, y0, x1, y1):
    """Substrate ring of width 0.41 um, its li ring on top. Returns the li x of its right side."""
    width = CUT + 2 * TAP_CUT
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for side in sides:
        box(cell, "tap", *side)
        box(cell, "psdm", side[0] - IMPLANT, side[1] - IMPLANT, side[2] + IMPLANT, side[3] + IMPLANT)
        box(cell, "li", side[0] + TAP_CUT - LI_CUT, side[1] + TAP_CUT - LI_CUT,
            side[2] - TAP_CUT + LI_CUT, side[3] - TAP_CUT + LI_CUT)
    pitch = 4 * CUT
    for horizontal in (y0 + width / 2, y1 - width / 2):
        steps = int((x1 - x0 - 2 * width - CUT) / pitch)
        for step in range(steps + 1):
            cut(cell, "licon", x0 + width + CUT / 2 + 0.1 + step * pitch, horizontal)
    for vertical in (x0 + width / 2, x1 - width / 2):
        steps = int((y1 - y0 - 2 * width - CUT) / pitch)
        for step in range(steps + 1):
            cut(cell, "licon", vertical, y0 + width + CUT / 2 + 0.1 + step * pitch)
    return x1 - width / 2


def resistor(cell, x, y, w, l, nets):
    """res_high_po segment, body vertical from y to y + l, nets: (bottom, top).

    Returns the terminals of the bottom head (its riser runs down) and of the
    top head (its riser runs up).
    """
    box(cell, "poly", x, y - RES_HEAD, x + w, y + l + RES_HEAD)
    box(cell, "polyres", x, y, x + w, y + l)
    for grow, layer in ((RPM_POLY, "rpm"), (PSDM_POLY, "psdm"), (NPC_POLY, "npc")):
        box(cell, layer, x - grow, y - RES_HEAD - grow, x + w + grow, y + l + RES_HEAD + grow)

    slots = max(1, int((w - 2 * LI_CUT + RES_SLOT_GAP) // (RES_SLOT_W + RES_SLOT_GAP)))
    span = slots * RES_SLOT_W + (slots - 1) * RES_SLOT_GAP
    xc = x + w / 2
    for slot in range(slots):
        left = xc - span / 2 + slot * (RES_SLOT_W + RES_SLOT_GAP)
        box(cell, "licon", left, y - RES_SLOT_L, left + RES_SLOT_W, y)
        box(cell, "licon", left, y + l, left + RES_SLOT_W, y + l + RES_SLOT_L)
    box(cell, "li", x, y - RES_HEAD, x + w, y + RES_LI_BACK)
    box(cell, "li", x, y + l - RES_LI_BACK, x + w, y + l + RES_HEAD)
    return (xc, y, nets[0]), (xc, y + l, nets[1])


def resistor_array(cell, x, y, w, l, nets):
    """Segments side by side under one implant, nets: (bottom, top) of each.

    Returns the bottom terminals, the top terminals and the right edge.
    """
    bottoms, tops = [], []
    pitch = w + RES_GAP
    for index, pair in enumerate(nets):
        bottom, top = resistor(cell, x + index * pitch, y, w, l, pair)
        bottoms.append(bottom)
        tops.append(top)
    right = x + len(nets) * pitch - RES_GAP
    for grow, layer in ((RPM_POLY, "rpm"), (PSDM_POLY, "psdm"), (NPC_POLY, "npc")):
        box(cell, layer, x - grow, y - RES_HEAD - grow, right + grow, y + l + RES_HEAD + grow)
    return bottoms, tops, right


def interleave(strings, segments, dummy):
    """Segment nets of series strings laid A B A B, one dummy at each end.

    strings: (first, last) net of each string. A string of an even segment
    count starts and ends at the bottom. Returns the nets of every position
    and the string index of each inner node, so its links can share a track.
    """
    chains = [[first] + [f"{first}_{k}" for k in range(1, segments)] + [last]
              for first, last in strings]
    links = {node: index for index, chain in enumerate(chains) for node in chain[1:-1]}
    nets = [(dummy, dummy)]
    for segment in range(segments):
        for chain in chains:
            low, high = chain[segment], chain[segment + 1]
            nets.append((low, high) if segment % 2 == 0 else (high, low))
    nets.append((dummy, dummy))
    return nets, links


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 with capm from (x, y), w by l, plates landed on met2.

    The bottom plate leaves on a met3 tab to the left, the top plate on a met4
    strap to the right, down to a met3 island through via3. Returns the met2
    landing centres of the top and the bottom plate.
    """
    box(cell, "capm", x, y, x + w, y + l)
    box(cell, "met3", x - M3_CAPM, y - M3_CAPM, x + w + M3_CAPM, y + l + M3_CAPM)
    box(cell, "met4", x + M4_CAPM, y + M4_CAPM, x + w - M4_CAPM, y + l - M4_CAPM)
    columns = int((w - 2 * VIA3_INSET - VIA3) // VIA3_PITCH) + 1
    rows = int((l - 2 * VIA3_INSET - VIA3) // VIA3_PITCH) + 1
    left = x + (w - (columns - 1) * VIA3_PITCH) / 2
    low = y + (l - (rows - 1) * VIA3_PITCH) / 2
    for column in range(columns):
        for row in range(rows):
            cut(cell, "via3", left + column * VIA3_PITCH, low + row * VIA3_PITCH, VIA3)

    # bottom plate tab
    yc = y + l / 2
    tab = x - M3_CAPM - 2 * LANDING
    box(cell, "met3", tab, yc - LANDING / 2, x, yc + LANDING / 2)
    bottom = (tab + LANDING / 2, yc)
    via2(cell, *bottom)

    # top plate strap and island
    island = x + w + ISLAND_GAP
    box(cell, "met4", x + w - M4_CAPM - LANDING, yc - LANDING / 2, island + LANDING, yc + LANDING / 2)
    box(cell, "met3", island, yc - 1.5 * LANDING, island + LANDING, yc + LANDING / 2)
    cut(cell, "via3", island + LANDING / 2, yc, VIA3)
    top = (island + LANDING / 2, yc - LANDING)
    via2(cell, *top)
    return top, bottom


# ----------------------------------------------------------------------------
# Hand-placed wiring
# ----------------------------------------------------------------------------
# Each row of devices has a channel of horizontal met1 tracks above it, one
# fixed place a net. Terminals rise in li to their net's track, and vertical
# met2 buses beside the rows pick the tracks up with via1.

def track_y(base, index):
    return base + index * TRACK_PITCH


def channel(cell, terminals, base, order, reach):
    """Risers and tracks of one row.

    order: track index of each net (local nets may share one), reach: x of
    the via1 that each net's track must hold. A riser runs down where its
    track lies below the terminal.
    """
    spans = {}
    for xc, start, net in terminals:
        yc = track_y(base, order[net])
        box(cell, "li", xc - CUT / 2, min(start, yc - CUT / 2), xc + CUT / 2, max(start, yc + CUT / 2))
        cut(cell, "mcon", xc, yc)
        low, high = spans.get(net, (math.inf, -math.inf))
        spans[net] = (min(low, xc - CUT / 2 - 0.06), max(high, xc + CUT / 2 + 0.06))
    for net, x in reach.items():
        if net in spans:
            low, high = spans[net]
            spans[net] = (min(low, x - VIA / 2 - 0.085), max(high, x + VIA / 2 + 0.085))
    for net, (low, high) in spans.items():
        if high - low < TRACK_MIN:
            middle = (low + high) / 2
            low, high = middle - TRACK_MIN / 2, middle + TRACK_MIN / 2
            spans[net] = (low, high)
        yc = track_y(base, order[net])
        box(cell, "met1", low, yc - TRACK / 2, high, yc + TRACK / 2)
    return spans


def bus(cell, x, y0, y1):
    box(cell, "met2", x - BUS / 2, y0, x + BUS / 2, y1)


def via1(cell, x, y):
    cut(cell, "via", x, y, VIA)


def via2(cell, x, y):
    """via2 with its met2 landing, for a met3 shape drawn by the caller."""
    cut(cell, "via2", x, y, VIA2)
    box(cell, "met2", x - VIA2 / 2 - 0.085, y - VIA2 / 2 - 0.085, x + VIA2 / 2 + 0.085, y + VIA2 / 2 + 0.085)


# ----------------------------------------------------------------------------
# telvane_trimdac
# ----------------------------------------------------------------------------
# 104 reference units, the mid-code unit and the 63 binary units are nfet_01v8
# 2/10, 12 columns by 14 rows, inside a ring of dummy units tied to vss.
DAC_COLUMNS  = 12
DAC_ROWS     = 14
DAC_UNIT_W   = 2.0
DAC_UNIT_L   = 10.0
DAC_UNIT_RUN = DAC_UNIT_L + 2 * (DIFF_CUT + CUT + WIDE_GAP)
DAC_X_PITCH  = 11.53   # unit, then a ptap column between two 0.27 um gaps
DAC_Y_PITCH  = 6.35    # unit, gate landing, nine tracks, 0.17 um of li space
DAC_TRACKS   = ["vss", "dacref", "ufix", "u0", "u1", "u2", "u3", "u4", "u5"]
SLICE_PITCH  = 7.60
SWITCH_TRACKS = (["vss", "vdd", "dna", "dnb", "ufix"] + [f"u{bit}" for bit in range(6)]
                 + ["trim", "trimb"])


def dac_placement():
    """Drain net of every array position, point-symmetric about the centre.

    Position pairs are taken from the centre outwards and handed to the group
    that lags its share most, so every group spreads over the whole radius.
    """
    centre_row, centre_column = (DAC_ROWS - 1) / 2, (DAC_COLUMNS - 1) / 2
    half = [(row, column) for row in range(DAC_ROWS // 2) for column in range(DAC_COLUMNS)]
    half.sort(key=lambda cell: (math.hypot((cell[0] - centre_row) * DAC_Y_PITCH,
                                           (cell[1] - centre_column) * DAC_X_PITCH),
                                cell[1], cell[0]))
    pairs = {"dacref": 52, "u1": 1, "u2": 2, "u3": 4, "u4": 8, "u5": 16}
    total = sum(pairs.values())
    given = dict.fromkeys(pairs, 0)
    placement = {}

    def mirror(cell):
        return (DAC_ROWS - 1 - cell[0], DAC_COLUMNS - 1 - cell[1])

    # the two single units share the innermost pair
    placement[half[0]] = "u0"
    placement[mirror(half[0])] = "ufix"
    for index, cell in enumerate(half[1:], start=1):
        net = max(pairs, key=lambda name: (pairs[name] * (index - 0.5) / total - given[name], -pairs[name]))
        given[net] += 1
        placement[cell] = net
        placement[mirror(cell)] = net
    return placement


def draw_slice(cell, x, y, bit):
    """Switches of one bit (or of the mid-code unit) with the bit's inverter."""
    terminals, right = tap(cell, x, y, "ptap", 0.84, "vss")
    if bit is None:
        devices, right = mos(cell, right + 0.45, y, "nfet_01v8", 0.42, 0.15,
                             ["dna", "u"], ["vdd"])
        return terminals + devices, None

    switch_left = right + 0.45
    devices, right = mos(cell, switch_left, y, "nfet_01v8", 0.42, 0.15,
                         ["dna", "u", "dnb"], ["trimb", "trim"])
    terminals += devices
    devices, right = mos(cell, right + 0.30, y, "nfet_01v8", 0.42, 0.15,
                         ["vss", "trimb"], ["trim"])
    terminals += devices
    box(cell, "nsdm", switch_left - IMPLANT, y - IMPLANT, right + IMPLANT, y + 0.42 + IMPLANT)

    well_left = right + NWELL_NDIFF
    pmos_left = well_left + NWELL_DIFF + 0.1
    devices, right = mos(cell, pmos_left, y, "pfet_01v8", 0.84, 0.15,
                         ["vdd", "trimb"], ["trim"])
    terminals += devices
    devices, right = tap(cell, right + 0.40, y, "ntap", 0.84, "vdd")
    terminals += devices
    return terminals, (well_left, right + NWELL_DIFF)


def draw_trimdac(library):
    cell = library.new_cell("telvane_trimdac")
    placement = dac_placement()
    track_base = DAC_UNIT_W + 0.35
    columns, rows = DAC_COLUMNS + 2, DAC_ROWS + 2
    array_right = (columns - 1) * DAC_X_PITCH + DAC_UNIT_RUN

    # substrate ring and buses
    ring = (-1.0, -1.0, array_right + 1.0, (rows - 1) * DAC_Y_PITCH + track_base + 0.8)
    ring_li = tap_ring(cell, *ring)
    bus_nets = DAC_TRACKS + ["dna", "dnb", "vdd"]
    bus_x = {net: ring[2] + 1.0 + index * BUS_PITCH for index, net in enumerate(bus_nets)}

    # unit array, one channel a row
    rows_used = {net: [] for net in bus_nets}
    order = {net: index for index, net in enumerate(DAC_TRACKS)}
    for row in range(rows):
        y = row * DAC_Y_PITCH
        base = y + track_base
        terminals = []
        for column in range(columns):
            x = column * DAC_X_PITCH
            inner = (row - 1, column - 1)
            if inner in placement:
                drain, gate = placement[inner], "dacref"
            else:
                drain, gate = "vss", "vss"
            devices, _ = mos(cell, x, y, "nfet_01v8", DAC_UNIT_W, DAC_UNIT_L, ["vss", drain], [gate])
            terminals += devices
        spans = channel(cell, terminals, base, order,
                        {net: x for net, x in bus_x.items() if net in order})
        for net in spans:
            yc = track_y(base, order[net])
            via1(cell, bus_x[net], yc)
            rows_used[net].append(yc)
        cut(cell, "mcon", ring_li, track_y(base, 0))

    # A substrate tie runs between every two unit columns, so no unit lies
    # more than 15 um from a ptap (latch-up rule LU.2 of the kit).
    ring_width = CUT + 2 * TAP_CUT
    for column in range(columns - 1):
        x = column * DAC_X_PITCH + DAC_UNIT_RUN + 0.27
        tap(cell, x, ring[1] + ring_width, "ptap", ring[3] - ring[1] - 2 * ring_width, "vss")
        for row in range(rows):
            cut(cell, "mcon", x + ring_width / 2, track_y(row * DAC_Y_PITCH + track_base, 0))

    # switches in one row below the ring, beside the buses. Each bit's trim
    # and trimb stay inside its own slice, so all bits share two tracks.
    bits = [None] + list(range(6))
    order = {net: index for index, net in enumerate(SWITCH_TRACKS)}
    for bit in range(6):
        order[f"trim{bit}"] = order["trim"]
        order[f"trimb{bit}"] = order["trimb"]
    y = ring[1] - 1.2 - track_y(0.84 + 0.35, len(SWITCH_TRACKS) - 1) - 0.3
    left = bus_x[bus_nets[0]] - 1.0 - len(bits) * SLICE_PITCH
    terminals = []
    for index, bit in enumerate(bits):
        devices, well = draw_slice(cell, left + index * SLICE_PITCH, y, bit)
        names = {"u": "ufix" if bit is None else f"u{bit}",
                 "trim": f"trim{bit}", "trimb": f"trimb{bit}"}
        terminals += [(xc, bottom, names.get(net, net)) for xc, bottom, net in devices]
        if well:
            box(cell, "nwell", well[0], y - 0.3, well[1], y + 0.84 + 0.3)
    base = y + 0.84 + 0.35
    spans = channel(cell, terminals, base, order,
                    {net: x for net, x in bus_x.items() if net in order})
    for net, (low, high) in spans.items():
        yc = track_y(base, order[net])
        if net in bus_x:
            via1(cell, bus_x[net], yc)
            rows_used[net].append(yc)
        elif net.startswith("trim") and not net.startswith("trimb"):
            label(cell, "met1", net, low, yc - TRACK / 2, high, yc + TRACK / 2)

    # buses, ports at their foot
    foot = y - 1.6
    for net, ys in rows_used.items():
        low, high = min(ys) - 0.2, max(ys) + 0.2
        if net in ("vss", "vdd", "dna", "dnb", "dacref"):
            low = foot
            label(cell, "met2", net, bus_x[net] - BUS / 2, low, bus_x[net] + BUS / 2, low + 0.6)
        bus(cell, bus_x[net], low, high)
    return cell


# ----------------------------------------------------------------------------
# Device segments
# ----------------------------------------------------------------------------
# Islands of one polarity, 0.27 um apart, with tap columns where the list
# names them. Both the OTA and the input stage are built of such segments.
DEVICE_GAP = 0.27
TAP        = "tap"


def segment(cell, x, y, body, items):
    """Islands and tap columns of one polarity, side by side from x."""
    height = max(item[1] for item in items if item != TAP)
    pmos = any(item[0].startswith("p") for item in items if item != TAP)
    implant = "psdm" if pmos else "nsdm"
    terminals = []
    left = x
    run = []
    for index, item in enumerate(items + [TAP]):
        # islands 0.27 um apart share one implant box (nsdm.1, psdm.1)
        if item == TAP and run:
            top = max(w for _, w in run)
            box(cell, implant, run[0][0] - IMPLANT, y - IMPLANT, x + IMPLANT, y + top + IMPLANT)
            run = []
        if index == len(items):
            break
        if index:
            x += DEVICE_GAP
        if item == TAP:
            devices, x = tap(cell, x, y, "ntap" if pmos else "ptap", height, body)
        else:
            kind, w, l, nets, gates = item
            run.append((x, w))
            devices, x = mos(cell, x, y, kind, w, l, nets, gates)
        terminals += devices
    if pmos:
        margin = max(NWELL_DIFF, (NWELL_WIDTH - height) / 2)
        box(cell, "nwell", left - NWELL_DIFF, y - margin, x + NWELL_DIFF, y + height + margin)
    return terminals, x, height


def segment_row(cell, y, segments, gap):
    """Segments side by side from x = 0, gap apart: terminals and row height."""
    x = 0.0
    terminals = []
    heights = []
    for body, items in segments:
        devices, x, height = segment(cell, x, y, body, items)
        terminals += devices
        heights.append(height)
        x += gap
    return terminals, max(heights)


# ----------------------------------------------------------------------------
# telvane_ota
# ----------------------------------------------------------------------------
# Rows of devices from the bottom: NMOS bias units, PMOS bias units, boost
# amplifiers, summing mirrors with their cascodes, and the tall NMOS-pair and
# PMOS-pair loads. Each row is a list of segments of one polarity, with a tap
# column between islands where the latch-up rules need one. The buses run
# left of the rows, C_out lies over them and the boost MIM above them.
OTA_SEGMENT_GAP = 2.00    # keeps two wells of different segments 1.64 um apart
OTA_ROW_GAP     = 1.00
OTA_TRACK_GAP   = 0.35    # gate landing to the first track
OTA_BUS_GAP     = 1.00
OTA_COUT        = 87.0
OTA_CBOOST      = 8.0
OTA_CNBOOST     = 16.0
OTA_CAP_SPACE   = 3.50    # boost MIM to C_out, clears capm.11 in Magic
OTA_PORTS       = ["vdd", "vss", "dpa", "dpb", "dna", "dnb", "out", "pb", "nb"]
OTA_TAP = TAP


def ota_rows():
    """Segments of each row, bottom row first, as (body, items).

    An item is OTA_TAP or an island (kind, w, l, diffusion nets, gate nets).
    """
    NLVT, PLVT, NSVT = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8"

    def device(kind, w, l, nets, gates):
        return (kind, w, l, nets, gates)

    def dummy(kind, w, l):
        rail = "vdd" if kind.startswith("p") else "vss"
        return (kind, w, l, [rail, rail], [rail])

    def units(kind, w, l, devices):
        items = [OTA_TAP, dummy(kind, w, l), OTA_TAP]
        for nets, gate in devices:
            items += [device(kind, w, l, nets, [gate]), OTA_TAP]
        return items + [dummy(kind, w, l), OTA_TAP]

    # MBN1 to MBN3 and MBT1 on nb, then the hold reference's copy mirror on
    # hpd (MSH2, MSH1, MSX2, MSX1); MBP1 to MBP3, MBU1 and MBU2 on pb above,
    # then the NMOS hold reference's mirror on sy (MSY2, MSY1, MSY4, MSY3)
    nbias = units(NSVT, 2, 8, [(["dna", "vss"], "nb"), (["dna", "vss"], "nb"),
                               (["dna", "vss"], "nb"), (["bpt", "vss"], "nb"),
                               (["sh", "vss"], "hpd"), (["hpd", "sh"], "hpd"),
                               (["sx", "vss"], "hpd"), (["vcp", "sx"], "hpd")])
    pbias = units(PLVT, 2, 8, [(["dpa", "vdd"], "pb"), (["dpa", "vdd"], "pb"),
                               (["dpa", "vdd"], "pb"), (["bnt", "vdd"], "pb"),
                               (["bnt", "vdd"], "pb"),
                               (["sa", "vdd"], "sy"), (["sy", "sa"], "sy"),
                               (["sb", "vdd"], "sy"), (["vcn", "sb"], "sy")])

    # MBA1 and MBA2, MBK1 and MBK2, MBK4 and MBK3, MNX, MNY; MBB1 and MBB2,
    # MBL1 and MBL2, MBM1 and MBM2, MPX, MPH. Each input pair and each pair
    # of mirror devices share their source.
    nboost = [OTA_TAP, dummy(NSVT, 2, 4),
              device(NSVT, 2, 4, ["bpd", "bpt", "bpg"], ["ya", "xp"]),
              dummy(NSVT, 2, 4), OTA_TAP, dummy(NLVT, 6, 3),
              device(NLVT, 6, 3, ["bnd", "vss", "bng"], ["bnd", "bnd"]),
              device(NLVT, 6, 3, ["bnm", "vss", "bnf"], ["bnf", "bnf"]),
              dummy(NLVT, 6, 3), OTA_TAP,
              device(NLVT, 4, 8, ["vcn", "vss"], ["vcn"]), OTA_TAP,
              device(NLVT, 4, 6, ["sy", "vss"], ["dna"]), OTA_TAP]
    pboost = [OTA_TAP, dummy(PLVT, 16, 2),
              device(PLVT, 16, 2, ["bnd", "bnt", "bnf"], ["yn", "xn"]),
              dummy(PLVT, 16, 2), OTA_TAP, dummy(PLVT, 12, 2),
              device(PLVT, 12, 2, ["bpd", "vdd", "bpg"], ["bpd", "bpd"]),
              dummy(PLVT, 12, 2), OTA_TAP,
              device(PLVT, 2, 4, ["bnm", "vdd", "bng"], ["bnm", "bnm"]), OTA_TAP,
              device(PLVT, 24, 8, ["vcp", "vdd"], ["vcp"]), OTA_TAP,
              device(PLVT, 5, 4.5, ["hpd", "vdd"], ["dpa"]), OTA_TAP]

    # MNO1, MNA, MNO2, MNO3, then MNC1 to MNC3; the same on the PMOS side
    nmirror = [OTA_TAP, dummy(NLVT, 6, 2),
               device(NLVT, 6, 2, ["xn", "vss"], ["dna"]),
               device(NLVT, 6, 2, ["yn", "vss"], ["dna"]),
               device(NLVT, 6, 2, ["xn", "vss"], ["dna"]),
               device(NLVT, 6, 2, ["xn", "vss"], ["dna"]),
               dummy(NLVT, 6, 2), OTA_TAP,
               device(NLVT, 12, 1, ["out", "xn", "out", "xn"], ["bng"] * 3), OTA_TAP]
    pmirror = [OTA_TAP, dummy(PLVT, 10, 2),
               device(PLVT, 10, 2, ["xp", "vdd"], ["dpa"]),
               device(PLVT, 10, 2, ["ya", "vdd"], ["dpa"]),
               device(PLVT, 10, 2, ["xp", "vdd"], ["dpa"]),
               device(PLVT, 10, 2, ["xp", "vdd"], ["dpa"]),
               dummy(PLVT, 10, 2), OTA_TAP,
               device(PLVT, 12, 1, ["out", "xp", "out", "xp"], ["bpg"] * 3), OTA_TAP]

    # MNB and MNBC, MNAC; MPB and MPBC. The 24/6 island keeps the tap
    # column on each side that the 16/8 island needed for LU.2.
    nload = [OTA_TAP, dummy(NLVT, 24, 6), OTA_TAP,
             device(NLVT, 24, 6, ["dnb", "vss", "dpa"], ["dnb", "dnb"]),
             OTA_TAP, dummy(NLVT, 24, 6), OTA_TAP,
             device(NLVT, 40, 1, ["dna", "yn"], ["vcn"]), OTA_TAP]
    pload = [OTA_TAP, dummy(PLVT, 40, 2),
             device(PLVT, 40, 2, ["dpb", "vdd", "dna"], ["dpb", "dpb"]),
             dummy(PLVT, 40, 2), OTA_TAP]
    # MPAC's well is on its own source
    pcascode = [device(PLVT, 32, 1, ["dpa", "ya"], ["vcp"]), OTA_TAP]

    return [[("vss", nbias)],
            [("vdd", pbias)],
            [("vss", nboost), ("vdd", pboost)],
            [("vss", nmirror), ("vdd", pmirror)],
            [("vss", nload), ("vdd", pload), ("ya", pcascode)]]


def draw_ota(library):
    cell = library.new_cell("telvane_ota")
    rows = ota_rows()

    # nets that leave their row get a bus
    row_nets = []
    for segments in rows:
        nets = []
        for body, items in segments:
            nets.append(body)
            for item in items:
                if item != OTA_TAP:
                    nets += item[3] + item[4]
        row_nets.append(list(dict.fromkeys(nets)))
    count = {}
    for nets in row_nets:
        for net in nets:
            count[net] = count.get(net, 0) + 1
    bus_nets = [net for net in dict.fromkeys(sum(row_nets, []))
                if count[net] > 1 or net in OTA_PORTS]
    # The cascode gates (bng, bpg) are high-impedance, so each bus has a
    # supply or an empty pitch beside it, and out runs only beside supplies.
    for net in ("bng", "bpg", "vdd", "out", "vss"):
        bus_nets.remove(net)
    bus_nets = ["bng", None] + bus_nets + [None, "bpg", "vdd", "out", "vss"]

    # devices and their channels, row by row
    placed = []
    y = 0.0
    for segments, nets in zip(rows, row_nets):
        terminals, height = segment_row(cell, y, segments, OTA_SEGMENT_GAP)
        first = [net for net in ("bng", "vss", "out", "vdd", "bpg") if net in nets]
        rest = [net for net in nets if net not in first]
        order = {net: index for index, net in enumerate(first)}
        gap = 1 if "bpg" in first else 0
        order.update({net: len(first) + gap + index for index, net in enumerate(rest)})
        base = y + height + PAD_GAP + PAD + OTA_TRACK_GAP
        placed.append((terminals, base, order))
        y = track_y(base, max(order.values())) + TRACK / 2 + OTA_ROW_GAP

    # buses left of the rows, vss nearest
    bus_x = {net: -OTA_BUS_GAP - (len(bus_nets) - 1 - index) * BUS_PITCH
             for index, net in enumerate(bus_nets) if net}
    rows_used = {net: [] for net in bus_x}
    for terminals, base, order in placed:
        spans = channel(cell, terminals, base, order,
                        {net: x for net, x in bus_x.items() if net in order})
        for net in spans:
            if net in bus_x:
                yc = track_y(base, order[net])
                via1(cell, bus_x[net], yc)
                rows_used[net].append(yc)

    # C_out lies over the rows and the boost MIM above them. Each bottom
    # plate's tab lands straight on its bus (vss, vdd).
    tab = M3_CAPM + 1.5 * LANDING
    out_top, out_bottom = mim(cell, bus_x["vss"] + tab, 0.0, OTA_COUT, OTA_COUT)
    boost_y = max(y - OTA_ROW_GAP, OTA_COUT) + OTA_CAP_SPACE
    boost_top, boost_bottom = mim(cell, bus_x["vdd"] + tab, boost_y, OTA_CBOOST, OTA_CBOOST)
    rows_used["vss"].append(out_bottom[1])
    rows_used["vdd"].append(boost_bottom[1])

    def strap(net, x, yc):
        """met1 strap from a plate's landing at (x, yc) to the net's bus."""
        via1(cell, x, yc)
        via1(cell, bus_x[net], yc)
        box(cell, "met1", bus_x[net] - VIA / 2 - 0.085, yc - TRACK / 2, x + VIA / 2 + 0.085, yc + TRACK / 2)
        rows_used[net].append(yc)

    # boost MIM top plate to its bus on met1, above the rows
    strap("bpg", *boost_top)

    # NMOS boost MIM above that, bottom plate on vss, top plate to bng
    nboost_y = boost_y + OTA_CBOOST + OTA_CAP_SPACE
    nboost_top, nboost_bottom = mim(cell, bus_x["vss"] + tab, nboost_y, OTA_CNBOOST, OTA_CNBOOST)
    rows_used["vss"].append(nboost_bottom[1])
    strap("bng", *nboost_top)

    # C_out's top plate drops on met2 right of the rows to a strap below them
    x, yc = out_top
    strap_y = -1.2
    box(cell, "met2", x - BUS / 2, strap_y - 0.2, x + BUS / 2, yc)
    strap("out", x, strap_y)

    # buses, ports at their foot
    foot = strap_y - 1.2
    for net, ys in rows_used.items():
        low, high = min(ys) - 0.2, max(ys) + 0.2
        if net in OTA_PORTS:
            low = foot
            label(cell, "met2", net, bus_x[net] - BUS / 2, low, bus_x[net] + BUS / 2, low + 0.6)
        bus(cell, bus_x[net], low, high)
    return cell


# ----------------------------------------------------------------------------
# telvane_input
# ----------------------------------------------------------------------------
# Four rows of res_high_po arrays at the bottom, R_ls+ and R_ls- interleaved
# under their bypass MIMs, then five rows of devices. The buses run left of
# the rows, with gp nearest the rows beside vss and gn outermost beside vdd.
IN_SEGMENT_GAP = 2.00
IN_ARRAY_GAP   = 1.30    # rpm.2 of 0.84 um between arrays
IN_ROW_GAP     = 1.00
IN_TRACK_GAP   = 0.35
IN_HEAD_GAP    = 0.30    # resistor head to its channel
IN_BUS_GAP     = 1.00
IN_SEGMENT     = 41.0    # target res_high_po segment length
IN_BYPASS      = 34.0
IN_BYPASS_GAP  = 6.00    # capm to capm, clears capm.11 from tab and island
IN_BYPASS_DROP = 3.00    # second MIM lower, so the four plate straps part
IN_PORTS       = ["vdd", "vss", "inp", "inn", "pb", "nb", "dpa", "dpb", "dna", "dnb", "dacref"]
IN_FOOT_PORTS  = ["vdd", "vss", "inp", "inn"]
IN_FOLDING     = ["dna", "dpa", "dnb", "dpb"]
IN_TAP = TAP


def input_resistors():
    """Resistor rows, bottom first, as lists of arrays (l, segment nets, links).

    Every string keeps a segment length near IN_SEGMENT, so the head
    resistance that extraction adds scales each resistor alike and the
    generator's ratios hold.
    """
    def array(strings, length, taps=None):
        """strings: (name, first, last); taps: inner node renamed to a net."""
        count = round(length / IN_SEGMENT)
        nets, links = interleave([(name, name + "_end") for name, _, _ in strings], count, "vss")
        rename = {name: first for name, first, _ in strings}
        rename.update({name + "_end": last for name, _, last in strings})
        for name, index, net in taps or []:
            rename[f"{name}_{index}"] = net
        nets = [(rename.get(low, low), rename.get(high, high)) for low, high in nets]
        links = {rename.get(node, node): index for node, index in links.items()}
        return snap(length / count), nets, links

    # R_ls+ and R_ls-, 615 um halves, midpoints tp and tn
    level_shift = array([("rlp", "inp", "gp"), ("rln", "inn", "gn")], 1230,
                        [("rlp", 15, "tp"), ("rln", 15, "tn")])
    # RDG, RSP, RSN, RRM and RDR, RRP, RRN, 369 um each
    sinks = array([("rsp", "ssp", "vss"), ("rdg", "sdg", "vss"),
                   ("rrm", "srm", "vss"), ("rsn", "ssn", "vss")], 369)
    sources = array([("rrp", "vdd", "srp"), ("rdr", "vdd", "sdr"),
                     ("rrn", "vdd", "srn")], 369)
    # RR1, RG, RR2, R_gen between the two replicas
    followers = array([("rr1", "vg", "x1"), ("rg", "vg", "xg"), ("rr2", "vg", "x2")], 1230)
    switch = array([("rsw", "vdd", "swa")], 738)
    # VDD taps: RDA, RDB1, RDB2, RDC, RDD
    taps = [array([("rda", "vg", "vf")], 1182), array([("rdb1", "vf", "va")], 1034),
            array([("rdb2", "va", "g1")], 1624), array([("rdc", "g1", "g2")], 1514),
            array([("rdd", "g2", "vss")], 2031)]
    return [[level_shift, sinks], [followers, switch], taps[:3], taps[3:] + [sources]]


def input_rows():
    """Device rows, bottom first, as segments (body, items).

    An item is IN_TAP or an island (kind, w, l, diffusion nets, gate nets).
    """
    NLVT, PLVT = "nfet_01v8_lvt", "pfet_01v8_lvt"
    NSVT = "nfet_01v8"

    def dummy(kind, w, l):
        rail = "vdd" if kind.startswith("p") else "vss"
        return (kind, w, l, [rail, rail], [rail])

    def guarded(kind, w, l, islands):
        """Islands between tap columns, a dummy outside each end tap."""
        items = [IN_TAP, dummy(kind, w, l), IN_TAP]
        for island in islands:
            items += [island, IN_TAP]
        return items + [dummy(kind, w, l), IN_TAP]

    # MSP, MDG, MRM, MSN, each as two 12/8 fingers on a shared drain
    sinks = guarded(NSVT, 12, 8, [
        (NSVT, 12, 8, ["ssp", "gp", "ssp"], ["dg", "dg"]),
        (NSVT, 12, 8, ["sdg", "dg", "sdg"], ["dg", "dg"]),
        (NSVT, 12, 8, ["srm", "dr", "srm"], ["dg", "dg"]),
        (NSVT, 12, 8, ["ssn", "gn", "ssn"], ["dg", "dg"])])

    # MNT1 to MNT4 (A), MDT1 to MDT4 (B) and MXD (C) as 10/1 finger pairs,
    # A B A B A B A B C B A B A B A B A
    def fingers(drains):
        nets = ["vss"]
        for drain in drains:
            nets += [drain, "vss"]
        return (NLVT, 10, 1, nets, ["dt"] * (len(nets) - 1))
    tail = guarded(NLVT, 10, 1, [fingers(["tailn", "dt", "tailn", "dt"]),
                                 fingers(["tailn", "dt", "tailn", "dt"]),
                                 fingers(["dacref"]),
                                 fingers(["dt", "tailn", "dt", "tailn"]),
                                 fingers(["dt", "tailn", "dt", "tailn"])])

    # MN1 and MN2 as a cross-quad of 6/7 halves, one half a row
    pair_n = [guarded(NSVT, 6, 7, [(NSVT, 6, 7, ["dpa", "tailn", "dpb"], ["inp", "inn"])]),
              guarded(NSVT, 6, 7, [(NSVT, 6, 7, ["dpb", "tailn", "dpa"], ["inn", "inp"])])]

    # MP1 and MP2 as a cross-quad of 13/2 fingers, the switch MX1 and MX2
    # as four fingers at the ends of each row, all on sp
    pair_p = [guarded(PLVT, 13, 2, [(PLVT, 13, 2,
                      ["sp", "dt", "sp", "dna", "sp", "dnb", "sp", "dt", "sp"],
                      ["vsw", "vsw", "gp", "gp", "gn", "gn", "vsw", "vsw"])]),
              guarded(PLVT, 13, 2, [(PLVT, 13, 2,
                      ["sp", "dt", "sp", "dnb", "sp", "dna", "sp", "dt", "sp"],
                      ["vsw", "vsw", "gn", "gn", "gp", "gp", "vsw", "vsw"])])]

    # MPT1 to MPT8 as finger pairs with MPD in the middle
    tail_p = guarded(PLVT, 2, 8, [(PLVT, 2, 8, ["vdd", "sp", "vdd"], ["pb", "pb"]),
                                  (PLVT, 2, 8, ["vdd", "sp", "vdd"], ["pb", "pb"]),
                                  (PLVT, 2, 8, ["dacref", "vdd"], ["pb"]),
                                  (PLVT, 2, 8, ["vdd", "sp", "vdd"], ["pb", "pb"]),
                                  (PLVT, 2, 8, ["vdd", "sp", "vdd"], ["pb", "pb"])])

    # MRP, MDR, MRN as two 24/8 fingers each, then MEN as eight 10/1 fingers
    returns = guarded(PLVT, 24, 8, [(PLVT, 24, 8, ["srp", "inp", "srp"], ["dr", "dr"]),
                                    (PLVT, 24, 8, ["sdr", "dr", "sdr"], ["dr", "dr"]),
                                    (PLVT, 24, 8, ["srn", "inn", "srn"], ["dr", "dr"])])
    returns += [(PLVT, 10, 1, ["vdd", "vg"] * 4 + ["vdd"], ["pb"] * 8), IN_TAP]

    # generator mirrors on vg: MPO1, MPR, MPO2; MPFC, MPFD, MPFS; MPAD, MPAS
    def p44(drain, gate):
        return (PLVT, 4, 4, [drain, "vg"], [gate])
    mirrors = [IN_TAP, dummy(PLVT, 4, 4), p44("dg", "pr"), p44("pr", "pr"), p44("dg", "pr"),
               IN_TAP, p44("pr", "pfd"), p44("pfd", "pfd"), p44("nfd", "pfd"), IN_TAP,
               p44("pas", "pas"), p44("nfd", "pas"), dummy(PLVT, 4, 4), IN_TAP,
               (PLVT, 13, 2, ["swa", "vsw"], ["vsw"]), IN_TAP]

    # clamp and generator followers, each n-well on its own source
    def follower(drain, gate, source, w, count):
        nets = [drain, source, drain][:count + 1]
        return (source, [(PLVT, w, 2, nets, [gate] * count), IN_TAP])

    # MS1, MC1A, MC1B, MS2, MC2, MSG, MCGA, MCGB at 8/4
    def n84(drain, gate):
        return (NLVT, 8, 4, [drain, "vss"], [gate])
    shunts = [IN_TAP, dummy(NLVT, 8, 4), n84("x1", "y1"), n84("dg", "y1"), n84("dg", "y1"),
              n84("x2", "y2"), IN_TAP, n84("pr", "y2"), n84("xg", "yg"), n84("dg", "yg"),
              n84("dg", "yg"), dummy(NLVT, 8, 4), IN_TAP]

    # bias units on nb, then the fade and assist pairs and the vsw pull-down
    def n8(drain, w):
        return (NSVT, w, 8, [drain, "vss"], ["nb"])
    bias = [IN_TAP, n8("y1", 0.5), n8("y2", 0.5), IN_TAP, n8("yg", 1), n8("vsw", 2), IN_TAP,
            n8("fs", 2), n8("fs", 2), IN_TAP, n8("sas", 2), IN_TAP]
    fade = [IN_TAP, (NLVT, 4, 1, ["pfd", "fs", "vg"], ["inp", "vf"]),
            (NLVT, 4, 1, ["pas", "sas", "vg"], ["inp", "va"]), IN_TAP,
            (NLVT, 2, 4, ["nfd", "vss", "vsw"], ["nfd", "nfd"]), IN_TAP]

    # The pair rows lie at the top, next to the ports of the folding nodes.
    # Both halves of each cross-quad open their row, so the halves of each
    # pair device lie at the same x in the two rows.
    return [[("vss", sinks), ("vss", tail)],
            [("vdd", returns), follower("y1", "g1", "x1", 8, 2),
             follower("y2", "g2", "x2", 8, 2), follower("yg", "tp", "xg", 4, 1)],
            [("vss", shunts), ("vss", bias), ("vss", fade)],
            [("vss", pair_n[0]), ("vdd", pair_p[0]), ("vdd", mirrors)],
            [("vss", pair_n[1]), ("vdd", pair_p[1]), ("vdd", tail_p)]]


def draw_input(library):
    cell = library.new_cell("telvane_input")
    resistor_rows = input_resistors()
    device_rows = input_rows()

    # nets of every channel; a net in more than one channel, or a port, has
    # a bus, and the string links of an array keep to their own channel
    resistor_channels = []
    for arrays in resistor_rows:
        links = {node: index for _, _, found in arrays for node, index in found.items()}
        below = {low for _, nets, _ in arrays for low, _ in nets}
        above = {high for _, nets, _ in arrays for _, high in nets}
        resistor_channels.append((below, above, links))
    device_nets = []
    for segments in device_rows:
        nets = set()
        for body, items in segments:
            nets.add(body)
            for item in items:
                if item != IN_TAP:
                    nets.update(item[3] + item[4])
        device_nets.append(nets)
    count = {}
    for nets in [side for below, above, _ in resistor_channels for side in (below, above)] + device_nets:
        for net in nets:
            count[net] = count.get(net, 0) + 1
    bus_nets = sorted(net for net in count if count[net] > 1 or net in IN_PORTS)
    for net in ("gn", "vdd", "vss", "gp"):
        bus_nets.remove(net)
    bus_nets = ["gn", "vdd"] + bus_nets + ["vss", "gp"]
    bus_x = {net: -IN_BUS_GAP - (len(bus_nets) - 1 - index) * BUS_PITCH
             for index, net in enumerate(bus_nets)}
    rows_used = {net: [] for net in bus_x}

    def track_order(nets, links, supply):
        """gp, the supply, gn lowest with an empty track above, then the rest."""
        first = [net for net in ("gp", supply, "gn") if net in nets]
        order = {net: index for index, net in enumerate(first)}
        start = len(first) + (1 if "gp" in first or "gn" in first else 0)
        rest = sorted(net for net in nets if net not in order and (net not in links or net in bus_x))
        # each folding node between two quiet nets, supplies first and the
        # inputs last
        folding = [net for net in IN_FOLDING if net in rest]
        others = sorted((net for net in rest if net not in folding),
                        key=lambda net: (net not in ("vdd", "vss"), net in ("inp", "inn"), net))
        rest = []
        for index, net in enumerate(others):
            rest.append(net)
            if index < len(folding):
                rest.append(folding[index])
        rest += folding[len(others):]
        order.update({net: start + index for index, net in enumerate(rest)})
        start += len(rest)
        for node, index in links.items():
            if node not in order:
                order[node] = start + index
        return order

    def wire(terminals, base, order):
        spans = channel(cell, terminals, base, order,
                        {net: x for net, x in bus_x.items() if net in order})
        for net in spans:
            if net in bus_x:
                yc = track_y(base, order[net])
                via1(cell, bus_x[net], yc)
                rows_used[net].append(yc)

    # resistor rows, a channel below and above each
    y = 0.0
    bypass_row = None
    for arrays, (below, above, links) in zip(resistor_rows, resistor_channels):
        order_below = track_order(below, links, "vss")
        order_above = track_order(above, links, "vss")
        low_base = y
        body = track_y(low_base, max(order_below.values())) + TRACK / 2 + IN_HEAD_GAP + RES_HEAD
        x = 0.0
        bottoms, tops = [], []
        for length, nets, _ in arrays:
            found_bottoms, found_tops, right = resistor_array(cell, x, body, 1.0, length, nets)
            bottoms += found_bottoms
            tops += found_tops
            x = right + IN_ARRAY_GAP
        longest = max(length for length, _, _ in arrays)
        high_base = body + longest + RES_HEAD + IN_HEAD_GAP + TRACK / 2
        wire(bottoms, low_base, order_below)
        wire(tops, high_base, order_above)
        if bypass_row is None:
            bypass_row = (body, arrays[0][0])
        y = track_y(high_base, max(order_above.values())) + TRACK / 2 + IN_ROW_GAP

    # bypass MIMs over R_ls, plates strapped on met1 across the resistor
    # bodies to their buses
    body, length = bypass_row
    first_y = body + (length - IN_BYPASS) / 2 + IN_BYPASS_DROP / 2
    for index, (top_net, bottom_net) in enumerate((("inp", "gp"), ("inn", "gn"))):
        x = 2.0 + index * (IN_BYPASS + IN_BYPASS_GAP)
        top, bottom = mim(cell, x, first_y - index * IN_BYPASS_DROP, IN_BYPASS, IN_BYPASS)
        for net, (xc, yc) in ((top_net, top), (bottom_net, bottom)):
            via1(cell, xc, yc)
            via1(cell, bus_x[net], yc)
            box(cell, "met1", bus_x[net] - VIA / 2 - 0.085, yc - TRACK / 2,
                xc + VIA / 2 + 0.085, yc + TRACK / 2)
            rows_used[net].append(yc)

    # device rows, a channel above each
    for segments, nets in zip(device_rows, device_nets):
        terminals, height = segment_row(cell, y, segments, IN_SEGMENT_GAP)
        supply = "vdd" if any(body_net == "vdd" for body_net, _ in segments) else "vss"
        order = track_order(nets, {}, supply)
        base = y + height + PAD_GAP + PAD + IN_TRACK_GAP
        wire(terminals, base, order)
        y = track_y(base, max(order.values())) + TRACK / 2 + IN_ROW_GAP

    # buses, ports of the supplies and inputs at their foot, the others at
    # their head, so the folding nodes' buses stay short
    foot, head = -1.2, y - IN_ROW_GAP + 1.2
    for net, ys in rows_used.items():
        low, high = min(ys) - 0.2, max(ys) + 0.2
        if net in IN_FOOT_PORTS:
            low = foot
            label(cell, "met2", net, bus_x[net] - BUS / 2, low, bus_x[net] + BUS / 2, low + 0.6)
        elif net in IN_PORTS:
            high = head
            label(cell, "met2", net, bus_x[net] - BUS / 2, high - 0.6, bus_x[net] + BUS / 2, high)
        bus(cell, bus_x[net], low, high)
    return cell


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
BLOCKS = {"telvane_trimdac": draw_trimdac, "telvane_ota": draw_ota, "telvane_input": draw_input}


def main():
    parser = argparse.ArgumentParser(description="Draw the core blocks as GDS.")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.blocks:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        BLOCKS[name](library)
        library.write_gds(out / f"{name}.gds")
        print(f"{name}: {out / (name + '.gds')}")


if __name__ == "__main__":
    main()
