import pytest

from jarlay import kit as kits
from jarlay import primitives
from jarlay.layout import Cell, Rect
from jarlay.route import Placed, Router


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


@pytest.fixture(scope="module")
def second(kit):
    params = dict(type="p", width=5000, length=300, fingers=24, rows=2, dummies=2, top="metal2")
    return primitives.build(kit, "diff_pair_p_w5_l0p3_f24_rows2_d2_m2", "diff_pair", params)[0]


def test_a_two_row_pair_carries_each_drain_on_two_buses_and_a_join(second):
    placed = Placed("second", second, 0, 0)
    for net in ("da", "db", "s"):
        buses = placed.buses(net)
        assert len(buses) == 2 and all(bus.width > 10 * bus.height for bus in buses)
        join = placed.join(net)
        assert join.y0 <= buses[0].cy and buses[1].cy <= join.y1
    # the gate joins run the full height, from the lower row's gate bus to the upper row's
    gate = placed.join("ga")
    assert gate.height > 0.8 * second.bbox().height


def test_a_mirrored_instance_keeps_its_bands_in_order(second):
    upright, turned = Placed("a", second, 0, 0, "R0"), Placed("b", second, 0, 0, "MX")
    assert upright.band("top").y0 > upright.band("bottom").y0
    assert turned.band("top").y0 > turned.band("bottom").y0
    assert turned.band("top").height == upright.band("bottom").height


def test_a_port_that_the_cell_lacks_is_named(second):
    with pytest.raises(ValueError, match="instance second: cell .* has no port t0"):
        Placed("second", second, 0, 0).port("t0")


def test_wires_sit_on_their_tracks_and_images_stay_images(kit):
    route = Router(Cell("probe", kit), kit)
    left = route.column(-route.vertical.at(3), 0, 4000)
    right = route.column(route.vertical.at(3), 0, 4000)
    assert (left.x0, left.x1) == (-right.x1, -right.x0) and left.width == route.vertical.signal
    assert route.snap(-1237, 1237) == [-1235, 1235]


def test_a_crossing_keeps_its_cuts_inside_the_narrower_wire(kit):
    cell = Cell("probe", kit)
    route = Router(cell, kit)
    route.column(0, -2000, 0)
    route.row(0, -2000, 2000, supply=True)
    route.cross(0, 0, row_supply=True)
    cuts = cell.shapes["cut3"]
    half = route.vertical.signal // 2
    assert cuts and all(-half <= cut.x0 and cut.x1 <= half and -half <= cut.y0 and cut.y1 <= half for cut in cuts)
    # two supply wires share every cut that fits their overlap
    route.cross(4000, 0, column_supply=True, row_supply=True)
    assert len([cut for cut in cell.shapes["cut3"] if cut.x0 > 2000]) == 9


def test_a_landing_outside_its_bus_is_refused(kit):
    route = Router(Cell("probe", kit), kit)
    with pytest.raises(ValueError, match="no cut2 fits"):
        route.land(5000, Rect(0, 0, 4000, 500))
