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


@pytest.mark.parametrize("rect, expected", [WIDE, TALL], ids=["wide", "tall"])
def test_via2_array_by_hand(sky130, rect, expected):
    cell = Cell("array", sky130)
    cuts = cut_array(cell, sky130, "cut2", rect, *enclosures(sky130, "cut2", rect.width, rect.height))
    assert len(cuts) == 9
    assert corners(cuts) == expected
    assert corners(cell.shapes["cut2"]) == expected


def test_no_cut_fits(sky130):
    # 320 nm less two 85 nm ends leaves 150 nm, short of one 200 nm via2
    cell = Cell("array", sky130)
    rect = Rect(0, 0, 320, 320)
    with pytest.raises(ValueError, match=r"no cut2 fits in 320 x 320 nm .*via2\.1a"):
        cut_array(cell, sky130, "cut2", rect, *enclosures(sky130, "cut2", rect.width, rect.height))
    assert "cut2" not in cell.shapes


@pytest.mark.parametrize("make", [
    lambda cell: cell.add("metal1", 0, 0, 142, 140),
    lambda cell: cell.add("metal1", 0, 2.5, 140, 140),
    lambda cell: cell.add_rect("metal1", Rect(-3, 0, 140, 140)),
    lambda cell: cell.port("a", "metal1", Rect(0, 0, 142, 140)),
    lambda cell: cell.port("a", "metal1", Rect(0, 0, 142, 140), draw=False),
    lambda cell: cell.place(Cell("child", cell.kit), 7, 0),
], ids=["add", "fraction", "add_rect", "port", "undrawn port", "place"])
def test_off_grid_raises_when_made(sky130, make):
    cell = Cell("grid", sky130)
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


@pytest.mark.parametrize("make", [labelled_cell, lambda kit: via_stack(kit, "li", "metal3", 1000, 800)[0]],
                         ids=["hand", "via_stack"])
def test_gds_is_byte_identical(sky130, tmp_path, make):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    write_gds(make(sky130), first)
    write_gds(make(sky130), second)
    assert first.read_bytes() == second.read_bytes()

    # BGNLIB (0x0102) and BGNSTR (0x0502) carry the fixed time, not the time of writing; gdstk
    # counts the year from 1900
    stamp = (TIMESTAMP.year - 1900, TIMESTAMP.month, TIMESTAMP.day, TIMESTAMP.hour, TIMESTAMP.minute,
             TIMESTAMP.second)
    dates = [struct.unpack(">12h", body) for kind, body in records(first.read_bytes()) if kind in (0x0102, 0x0502)]
    assert len(dates) >= 2
    assert all(date == stamp * 2 for date in dates)


def test_ports_are_labelled_in_the_top_cell(sky130, tmp_path):
    cell = labelled_cell(sky130)
    path = tmp_path / "labelled.gds"
    write_gds(cell, path)
    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    assert top.name == "labelled"
    assert [c.labels for c in library.cells if c.name != "labelled"] == [[]]

    for port, number, text, pin in (("a", 68, 5, 16), ("b", 69, 5, 16)):
        rect = next(p.rect for p in cell.ports if p.name == port)
        (label,) = [label for label in top.labels if label.text == port]
        assert (label.layer, label.texttype) == (number, text)
        x, y = label.origin
        assert rect.x0 <= x * 1000 <= rect.x1 and rect.y0 <= y * 1000 <= rect.y1

        # the label sits on metal drawn somewhere in the hierarchy
        drawn = top.get_polygons(layer=number, datatype=20)
        assert any(gdstk.inside([(x, y)], polygon)[0] for polygon in drawn)

        pins = [polygon.bounding_box() for polygon in top.polygons
                if (polygon.layer, polygon.datatype) == (number, pin)]
        assert len(pins) == 1
        (x0, y0), (x1, y1) = pins[0]
        assert [round(v * 1000) for v in (x0, y0, x1, y1)] == [rect.x0, rect.y0, rect.x1, rect.y1]
