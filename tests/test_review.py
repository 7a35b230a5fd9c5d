import copy

import pytest

from jarlay import kit as kits
from jarlay.layout import Cell, Rect
from jarlay.primitives.diff_pair import diff_pair
from jarlay.primitives.mos import mos
from jarlay.primitives.via_stack import cut_array


def widened_kit(threshold, space_um):
    table = copy.deepcopy(kits.load("sky130").table)
    table["arrays"]["cut1"] = {"threshold": threshold, "space_um": space_um}
    return kits.Kit("sky130", table)


def spacings(cuts):
    xs = sorted({cut.x0 for cut in cuts})
    return {b - a - (cuts[0].x1 - cuts[0].x0) for a, b in zip(xs, xs[1:])}


# R7: a kit that widens the cut space beyond 3 x 3 gets the wider space, and one at the threshold keeps its own
def test_large_array_spacing_applies_beyond_threshold():
    kit = widened_kit(3, 0.29)
    cell = Cell("array", kit)
    big = cut_array(cell, kit, "cut1", Rect(0, 0, 2000, 2000), 55, 55)
    assert spacings(big) == {290}
    small = cut_array(cell, kit, "cut1", Rect(0, 0, 1000, 1000), 55, 55)
    assert len(small) == 9 and spacings(small) == {170}


def test_large_array_spacing_off_on_sky130():
    kit = kits.load("sky130")
    cuts = cut_array(Cell("array", kit), kit, "cut1", Rect(0, 0, 2000, 2000), 55, 55)
    assert spacings(cuts) == {kit.rule("cut1.space")}


# R8: every finger is capped by the kit table, just past the cap fails
def test_finger_width_cap():
    kit = kits.load("sky130")
    cap = round(kit.device("nmos")["finger_max_um"] * 1000)
    mos(kit, "cap", "n", cap, 150, 1, 1)
    with pytest.raises(ValueError, match="finger cap"):
        mos(kit, "over", "n", cap + kit.grid, 150, 1, 1)


# R8: the two sides of a pair share one finger width, capped like every row
def test_pair_shares_one_finger_width_under_the_cap():
    kit = kits.load("sky130")
    cap = round(kit.device("nmos")["finger_max_um"] * 1000)
    cell, subckt = diff_pair(kit, "cap", "n", cap, 150, 8, 2, 1)
    sides = [device for device in subckt.devices if device.nodes[1] in ("ga", "gb")]
    assert [device.params for device in sides] == [{"W": f"{8 * cap / 1000:g}", "L": "0.15", "nf": "8"}] * 2
    with pytest.raises(ValueError, match="finger cap"):
        diff_pair(kit, "over", "n", cap + kit.grid, 150, 8, 2, 1)
