# ----------------------------------------------------------------------------
# test_draw_core.py : trim DAC unit placement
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
