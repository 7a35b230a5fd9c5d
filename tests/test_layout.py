import re
import struct

import gdstk
import pytest

from jarlay.layout import TIMESTAMP, Cell, LayoutError, Rect, write_gds
from jarlay.primitives.via_stack import cut_array, enclosures, via_stack


def corners(rects):
    return sorted((rect.x0, rect.y0, rect.x1, rect.y1) for rect in rects)


def grid_of(xs, ys, size):
    return sorted((x, y, x + size, y + size) for x in xs for y in ys)


# via2 on sky130: via2.1a 200 nm cut, via2.2 200 nm space, so a 400 nm pitch.
# metal2 encloses it by 40 nm (via2.4) and 85 nm on the ends (via2.4a), metal3 by 65 nm on
# every side (m3.4, m3.4a). The larger end (85, from metal2) goes on the long side and the
# larger side (65, from metal3) on the short one.
# 1550 nm along x: (1550 - 2 * 85 + 200) // 400 = 3 cuts, 1000 nm span, 275 nm margins.
# 1500 nm along y: (1500 - 2 * 65 + 200) // 400 = 3 cuts, 1000 nm span, 250 nm margins.
# Each length is picked so that the smaller enclosure of the two layers would fit a fourth cut.
WIDE = (Rect(1000, 2000, 2550, 3500), grid_of((1275, 1675, 2075), (2250, 2650, 3050), 200))
TALL = (Rect(1000, 2000, 2500, 3550), grid_of((1250, 1650, 2050), (2275, 2675, 3075), 200))

# via2 on sg13g2: V2.a 190 nm cut, V2.b 220 nm space, so a 410 nm pitch. Metal2 and Metal3
# enclose it alike, by 5 nm (V2.c, M3.c) and 50 nm on the ends (V2.c1, M3.c1), so the end goes
# on the long side and the side on the short one. An array of more than 3 rows and 3 columns
# takes V2.b1, 290 nm, so a 480 nm pitch.
# 1500 nm along x: (1500 - 2 * 50 + 220) // 410 = 3 cuts, 1010 nm span, 245 nm margins; with the
# 5 nm side on it, (1500 - 2 * 5 + 220) // 410 = 4 would fit.
# 1400 nm along y: (1400 - 2 * 5 + 220) // 410 = 3 cuts, 1010 nm span, 195 nm margins.
# 1800 x 1800 nm: 4 x 4 at V2.b, (1800 - 2 * 5 + 220) // 410 and (1800 - 2 * 50 + 220) // 410, so
# V2.b1: (1790 + 290) // 480 = 4 and (1700 + 290) // 480 = 4, 1630 nm span, 85 nm margins.
# 1900 x 1400 nm: 4 x 3, (1900 - 2 * 50 + 220) // 410 by (1400 - 2 * 5 + 220) // 410, keeps V2.b:
# 1420 nm span and 240 nm margins along x, 1010 and 195 along y.
SG13G2_WIDE = (Rect(1000, 2000, 2500, 3400), grid_of((1245, 1655, 2065), (2195, 2605, 3015), 190))
SG13G2_TALL = (Rect(1000, 2000, 2400, 3500), grid_of((1195, 1605, 2015), (2245, 2655, 3065), 190))
SG13G2_LARGE = (Rect(1000, 2000, 2800, 3800), grid_of((1085, 1565, 2045, 2525), (2085, 2565, 3045, 3525), 190))
SG13G2_ROWS = (Rect(1000, 2000, 2900, 3400), grid_of((1240, 1650, 2060, 2470), (2195, 2605, 3015), 190))


@pytest.mark.parametrize("kit, rect, expected", [
    ("sky130", *WIDE), ("sky130", *TALL),
    ("sg13g2", *SG13G2_WIDE), ("sg13g2", *SG13G2_TALL), ("sg13g2", *SG13G2_LARGE), ("sg13g2", *SG13G2_ROWS),
], indirect=["kit"], ids=["sky130 wide", "sky130 tall", "sg13g2 wide", "sg13g2 tall", "sg13g2 4 x 4",
                          "sg13g2 4 x 3"])
def test_via2_array_by_hand(kit, rect, expected):
    cell = Cell("array", kit)
    cuts = cut_array(cell, kit, "cut2", rect, *enclosures(kit, "cut2", rect.width, rect.height))
    assert len(cuts) == len(expected)
    assert corners(cuts) == expected
    assert corners(cell.shapes["cut2"]) == expected


# sky130: 365 nm less two 85 nm ends leaves 195 nm, short of one 200 nm via2 (via2.1a).
# sg13g2: 285 nm less two 50 nm ends leaves 185 nm, short of one 190 nm via2 (V2.a).
@pytest.mark.parametrize("kit, side, rule", [("sky130", 365, "via2.1a"), ("sg13g2", 285, "V2.a")],
                         indirect=["kit"], ids=["sky130", "sg13g2"])
def test_no_cut_fits(kit, side, rule):
    cell = Cell("array", kit)
    rect = Rect(0, 0, side, side)
    with pytest.raises(ValueError, match=rf"no cut2 fits in {side} x {side} nm .*{re.escape(rule)}"):
        cut_array(cell, kit, "cut2", rect, *enclosures(kit, "cut2", rect.width, rect.height))
    assert "cut2" not in cell.shapes
    wider = Rect(0, 0, side + kit.grid, side + kit.grid)
    assert len(cut_array(cell, kit, "cut2", wider, *enclosures(kit, "cut2", wider.width, wider.height))) == 1


@pytest.mark.parametrize("make", [
    lambda cell: cell.add("metal1", 0, 0, 142, 140),
    lambda cell: cell.add("metal1", 0, 2.5, 140, 140),
    lambda cell: cell.add_rect("metal1", Rect(-3, 0, 140, 140)),
    lambda cell: cell.port("a", "metal1", Rect(0, 0, 142, 140)),
    lambda cell: cell.port("a", "metal1", Rect(0, 0, 142, 140), draw=False),
    lambda cell: cell.place(Cell("child", cell.kit), 7, 0),
], ids=["add", "fraction", "add_rect", "port", "undrawn port", "place"])
def test_off_grid_raises_when_made(kit, make):
    cell = Cell("grid", kit)
    with pytest.raises(LayoutError, match="off the 5 nm manufacturing grid"):
        make(cell)


def labelled_cell(kit):
    child = Cell("labelled_child", kit)
    child.add("metal1", 0, 0, 1000, 300)
    top = Cell("labelled", kit)
    top.place(child, 500, 1000, "MX")
    top.port("a", "metal1", Rect(600, 800, 900, 1000), draw=False)
    top.port("b", "metal2", Rect(0, 0, 500, 500))
    return top


def records(data):
    offset = 0
    while offset < len(data):
        length, kind = struct.unpack(">HH", data[offset:offset + 4])
        yield kind, data[offset + 4:offset + length]
        offset += length


@pytest.mark.parametrize("make", [labelled_cell,
                                  lambda kit: via_stack(kit, kit.conductors[0], "metal3", 1000, 800)[0]],
                         ids=["hand", "via_stack"])
def test_gds_is_byte_identical(kit, tmp_path, make):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    write_gds(make(kit), first)
    write_gds(make(kit), second)
    assert first.read_bytes() == second.read_bytes()

    # BGNLIB (0x0102) and BGNSTR (0x0502) carry the fixed time, not the time of writing; gdstk
    # counts the year from 1900
    stamp = (TIMESTAMP.year - 1900, TIMESTAMP.month, TIMESTAMP.day, TIMESTAMP.hour, TIMESTAMP.minute,
             TIMESTAMP.second)
    dates = [struct.unpack(">12h", body) for kind, body in records(first.read_bytes()) if kind in (0x0102, 0x0502)]
    assert len(dates) >= 2
    assert all(date == stamp * 2 for date in dates)


# metal1 and metal2 as (GDS layer, label, pin, drawing datatypes) of each kit
METALS = {"sky130": {"a": (68, 5, 16, 20), "b": (69, 5, 16, 20)},
          "sg13g2": {"a": (8, 25, 2, 0), "b": (10, 25, 2, 0)}}


def test_ports_are_labelled_in_the_top_cell(kit, tmp_path):
    cell = labelled_cell(kit)
    path = tmp_path / "labelled.gds"
    write_gds(cell, path)
    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    assert top.name == "labelled"
    assert [c.labels for c in library.cells if c.name != "labelled"] == [[]]

    for port, (number, text, pin, drawing) in METALS[kit.name].items():
        rect = next(p.rect for p in cell.ports if p.name == port)
        (label,) = [label for label in top.labels if label.text == port]
        assert (label.layer, label.texttype) == (number, text)
        x, y = label.origin
        assert rect.x0 <= x * 1000 <= rect.x1 and rect.y0 <= y * 1000 <= rect.y1

        # the label sits on metal drawn somewhere in the hierarchy
        drawn = top.get_polygons(layer=number, datatype=drawing)
        assert any(gdstk.inside([(x, y)], polygon)[0] for polygon in drawn)

        pins = [polygon.bounding_box() for polygon in top.polygons
                if (polygon.layer, polygon.datatype) == (number, pin)]
        assert len(pins) == 1
        (x0, y0), (x1, y1) = pins[0]
        assert [round(v * 1000) for v in (x0, y0, x1, y1)] == [rect.x0, rect.y0, rect.x1, rect.y1]
