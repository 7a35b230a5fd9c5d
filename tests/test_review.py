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


# R7 on the kit that has it: Via1 (0.19 um) beyond 3 x 3 at V1.b1 (0.29 um), else V1.b (0.22 um); contacts
# (0.16 um) beyond 4 x 4 at Cnt.b1 (0.20 um), else Cnt.b (0.18 um). A square that holds one more than the threshold
# at the normal space takes the wide one, which may leave the threshold's count: 4 vias need 1.42 um at 0.22 and
# 1.63 um at 0.29, 5 vias 2.11 um; 5 contacts need 1.52 um at 0.18 and 1.60 um at 0.20
@pytest.mark.parametrize("cut, side, count, space", [
    ("cut1", 1415, 9, 220), ("cut1", 1420, 9, 290), ("cut1", 1625, 9, 290), ("cut1", 1630, 16, 290),
    ("cut1", 2110, 25, 290), ("contact", 1515, 16, 180), ("contact", 1520, 16, 200), ("contact", 1595, 16, 200),
    ("contact", 1600, 25, 200),
])
def test_large_array_spacing_on_sg13g2(cut, side, count, space):
    kit = kits.load("sg13g2")
    cuts = cut_array(Cell("array", kit), kit, cut, Rect(0, 0, side, side), 0, 0)
    assert len(cuts) == count and spacings(cuts) == {space}


def test_large_array_spacing_off_on_sky130():
    kit = kits.load("sky130")
    cuts = cut_array(Cell("array", kit), kit, "cut1", Rect(0, 0, 2000, 2000), 55, 55)
    assert spacings(cuts) == {kit.rule("cut1.space")}


SHORTEST = {"sky130": 150, "sg13g2": 130}


# R8: every finger is capped by the kit table, just past the cap fails
@pytest.mark.parametrize("name, cap", [("sky130", 20000), ("sg13g2", 10000)])
def test_finger_width_cap(name, cap):
    kit = kits.load(name)
    assert round(kit.device("nmos")["finger_max_um"] * 1000) == cap
    mos(kit, "cap", "n", cap, SHORTEST[name], 1, 1)
    with pytest.raises(ValueError, match="finger cap"):
        mos(kit, "over", "n", cap + kit.grid, SHORTEST[name], 1, 1)


# R8: the two sides of a pair share one finger width, capped like every row
@pytest.mark.parametrize("name, params", [("sky130", {"W": "160", "L": "0.15", "nf": "8"}),
                                          ("sg13g2", {"w": "80u", "l": "0.13u", "ng": "8"})])
def test_pair_shares_one_finger_width_under_the_cap(name, params):
    kit = kits.load(name)
    cap = round(kit.device("nmos")["finger_max_um"] * 1000)
    cell, subckt = diff_pair(kit, "cap", "n", cap, SHORTEST[name], 8, 2, 1)
    sides = [device for device in subckt.devices if device.nodes[1] in ("ga", "gb")]
    assert [device.params for device in sides] == [params] * 2
    with pytest.raises(ValueError, match="finger cap"):
        diff_pair(kit, "over", "n", cap + kit.grid, SHORTEST[name], 8, 2, 1)
