# ----------------------------------------------------------------------------
# test_draw_core.py : DAC placement and input-stage resistor strings
# ----------------------------------------------------------------------------
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import draw_core
import gen_trimdac


def test_every_position_holds_one_unit():
    placement = draw_core.dac_placement()
    assert len(placement) == draw_core.DAC_ROWS * draw_core.DAC_COLUMNS
    expected = {"dacref": gen_trimdac.REFERENCE_UNITS, "ufix": 1}
    expected.update({f"u{bit}": 2 ** bit for bit in range(gen_trimdac.BITS)})
    assert Counter(placement.values()) == expected


def test_groups_are_point_symmetric():
    placement = draw_core.dac_placement()
    last_row, last_column = draw_core.DAC_ROWS - 1, draw_core.DAC_COLUMNS - 1
    for (row, column), net in placement.items():
        mirror = placement[(last_row - row, last_column - column)]
        if net in ("u0", "ufix"):
            assert {net, mirror} == {"u0", "ufix"}
        else:
            assert mirror == net


def test_single_units_sit_next_to_the_centre():
    placement = draw_core.dac_placement()
    centre_row = (draw_core.DAC_ROWS - 1) / 2
    centre_column = (draw_core.DAC_COLUMNS - 1) / 2
    for net in ("u0", "ufix"):
        (row, column), = [cell for cell, name in placement.items() if name == net]
        assert abs(row - centre_row) == 0.5
        assert abs(column - centre_column) == 0.5


def schematic_resistors():
    path = Path(__file__).resolve().parents[1] / "cells" / "telvane_input.spice"
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[4] == "sky130_fd_pr__res_high_po":
            length = float(fields[-1].split("=")[1])
            found.append((tuple(sorted(fields[1:3])), length))
    return found


def test_input_strings_add_up_to_the_schematic_resistors():
    named = {net for nets, _ in schematic_resistors() for net in nets}
    drawn = []
    for arrays in draw_core.input_resistors():
        for length, nets, _ in arrays:
            # follow each string through its link nodes to the next named net
            edges = [pair for pair in nets if pair != ("vss", "vss")]
            neighbours = {}
            for low, high in edges:
                neighbours.setdefault(low, []).append(high)
                neighbours.setdefault(high, []).append(low)
            seen = set()
            for start in sorted(net for net in neighbours if net in named):
                for step in neighbours[start]:
                    if (start, step) in seen:
                        continue
                    previous, node, count = start, step, 1
                    seen.add((start, step))
                    while node not in named:
                        previous, node = node, next(n for n in neighbours[node] if n != previous)
                        count += 1
                    seen.add((node, previous))
                    drawn.append((tuple(sorted((start, node))), round(count * length, 1)))
    expected = sorted((nets, round(length, 1)) for nets, length in schematic_resistors())
    assert len(drawn) == len(expected)
    for (nets, length), (want_nets, want) in zip(sorted(drawn), expected):
        assert nets == want_nets
        assert abs(length - want) <= 0.1
