from ..circuit import Subckt
from ..layout import COUNT, Cell, Rect, check_name, whole
from .mos import (PAD_NM, Row, bus_size, check_device, column_centres, draw_row,
                  dummy_devices, finish, gate_left, parse_type, port_stack, row_length, row_parameters)
from .via_stack import cut_array, cut_count, enclosures

SAME = {"da": "da", "db": "db", "ga": "ga", "gb": "gb", "s": "s"}
SWAP = {"da": "db", "db": "da", "ga": "gb", "gb": "ga", "s": "s"}


def row_nets(unit):
    """source/drain column nets and gate units of one ABBA row; the columns on every A-B boundary are sources"""
    sides = ["a"] * unit + ["b"] * 2 * unit + ["a"] * unit
    columns = ["s" if index % 2 == unit % 2 else "d" + sides[min(index, 4 * unit - 1)]
               for index in range(4 * unit + 1)]
    return columns, [("ga", unit), ("gb", unit), ("gb", unit), ("ga", unit)]


def unit_starts(unit, dummies, split):
    """first gate of each unit; a split row has a dummy gate between its two middle units"""
    return [dummies + index * unit + (split and index >= 2) for index in range(4)]


def stub_places(kit, length, unit, dummies, split=False):
    """x of the gate stub of each unit: its middle column, or its middle gate for an odd unit"""
    centres = column_centres(kit, length, 4 * unit + 2 * dummies + split)
    places = []
    for start in unit_starts(unit, dummies, split):
        if unit % 2:
            places.append(kit.snap_down(gate_left(kit, length, start + unit // 2) + length // 2))
        else:
            places.append(centres[start + unit // 2])
    return places


def draw_half(cell, kit, kind, width, length, unit, dummies, pad, names, extent, column_contacts=None,
              split=False, order=("da", "s", "db")):
    """one ABBA row with its metal2 buses above in order, nearest first, and its two gate buses below, nearer
    one for ga; names renames the nets, so the upper row of a pair is drawn as BAAB; split puts a dummy gate
    tied to the body between the two middle units, with a source column on each side"""
    columns, units = row_nets(unit)
    if split:
        columns.insert(2 * unit, "s")
        units.insert(2, ("b", 1))
    row = draw_row(cell, kit, kind, width, length, [names[net] for net in columns], dummies,
                   [names[net] for net in order], pad,
                   [(names[net] if net in names else net, count) for net, count in units],
                   reach=("da", "db", "s"), column_contacts=column_contacts, column_tie="bottom")
    for bus in row.buses.values():
        cell.add_rect("metal2", bus)

    # every unit has one stub down across both gate buses and one via on its own
    height, space = bus_size(kit, pad)
    bottom = min(rect.y0 for _, rect in row.gate_pads)
    near = Rect(extent[0], bottom - space - height, extent[1], bottom - space)
    far = Rect(extent[0], near.y0 - space - height, extent[1], near.y0 - space)
    buses = {names["ga"]: near, names["gb"]: far}
    strip = kit.rule("cut1.size") + 2 * kit.rule("cut1.below_enclosure")
    cover = kit.rule("cut1.above_enclosure")
    low = far.y0 + cover - kit.rule("cut1.below_enclosure_end")
    for x, (net, landing) in zip(stub_places(kit, length, unit, dummies, split), row.gate_pads):
        cell.add_rect("metal1", landing)
        stub = cell.add("metal1", x - strip // 2, low, x - strip // 2 + strip, landing.y1)
        bus = buses[net]
        cut_array(cell, kit, "cut1", Rect(stub.x0, bus.y0, stub.x1, bus.y1), kit.rule("cut1.below_enclosure"), cover)
    for bus in buses.values():
        cell.add_rect("metal2", bus)
    return row, buses


def diff_pair(kit, name, type, width, length, fingers, rows, dummies, top="metal2", ring_width=None,
              ring_size=None):
    """common-centroid pair, ABBA on one row or ABBA over BAAB on two, shared source; ports da db ga gb s b"""
    check_name(name)
    width, length, fingers, dummies, ring_width, ring_size = row_parameters(kit, name, width, length, fingers, dummies,
                                                                            ring_width, ring_size)
    rows, = whole(name, COUNT, rows=rows)
    kind = parse_type(name, type)
    if rows not in (1, 2):
        raise ValueError(f"{name}: rows {rows} must be 1 (ABBA) or 2 (ABBA over BAAB)")
    units = 2 * rows
    if fingers < units or fingers % units:
        pattern = "ABBA" if rows == 1 else "ABBA over BAAB"
        raise ValueError(f"{name}: {fingers} fingers per side can't be split into the {units} equal units of "
                         f"{pattern}; fingers per side must be a multiple of {units}")
    unit = fingers // units
    if rows == 1 and unit % 2:
        raise ValueError(f"{name}: {fingers} fingers per side give units of {unit} on one row, which put da on "
                         f"both end columns and db on none, so the drains would not see equal wiring; "
                         f"fingers per side on one row must be a multiple of 4")
    # the half columns of one row (the ends, which serve side A, and the two beside the middle dummy) carry
    # exactly half the contacts of a column between two fingers, which loses one where the width holds an odd count
    below = kit.rule("contact.active_enclosure")
    contacts, size, space = cut_count(kit, "contact", width, below)
    narrowest = None
    if rows == 1:
        two = 2 * size + space + 2 * below
        narrowest = (two, f"is below {two} nm, the narrowest finger with two contacts a column, which the end "
                          f"columns of one row need to carry exactly half of an inner column's; use two rows or a "
                          f"finger width of at least {two} nm (rule {kit.cite('contact.space')})")
    check_device(kit, name, kind, width, length, fingers, dummies, narrowest)
    even = contacts - contacts % 2 if rows == 1 else None
    split = rows == 1
    if not isinstance(top, str) or top not in PAD_NM:
        raise ValueError(f"{name}: port metal '{top}' is not one of {', '.join(PAD_NM)}")
    pad = (top, PAD_NM[top])
    height, space = bus_size(kit, pad)
    gates = 4 * unit + 2 * dummies + split
    right = row_length(kit, length, gates)
    middle = kit.snap_down(right // 2)
    strip = kit.rule("cut1.size") + 2 * kit.rule("cut1.below_enclosure")
    places = stub_places(kit, length, unit, dummies, split)
    port_pad = Rect(middle - pad[1] // 2, 0, middle - pad[1] // 2 + pad[1], 0)
    cell = Cell(name, kit)

    if rows == 1:
        extent = (min(places[0] - strip // 2, port_pad.x0), max(places[-1] - strip // 2 + strip, port_pad.x1))
        row, gate_buses = draw_half(cell, kit, kind, width, length, unit, dummies, pad, SAME, extent, even, split,
                                    ("da", "db", "s"))
        for net in ("da", "db"):
            bus = row.buses[net]
            port_stack(cell, kit, net, "metal2", top, Rect(port_pad.x0, bus.y0, port_pad.x1, bus.y1))

        # the source bus is fed at its two A-B boundary columns from a bar beyond it, so each half of the row
        # is its own image with the sides swapped and no source current crosses the middle
        centres = column_centres(kit, length, gates)
        bus = row.buses["s"]
        half = kit.snap_down(height // 2)
        quarters = [centres[start] for start in unit_starts(unit, dummies, split)[1::2]]
        bar = cell.add("metal2", quarters[0] - half, bus.y1 + space, quarters[1] - half + height,
                       bus.y1 + space + height)
        for x in quarters:
            cell.add("metal2", x - half, bus.y1, x - half + height, bar.y0)
        port_stack(cell, kit, "s", "metal2", top, Rect(port_pad.x0, bar.y0, port_pad.x1, bar.y1))
        straps = row.dummy_straps
    else:
        # metal3 joins of the two bus sets, s in the middle; gate straps at the far ends
        join = pad[1]
        space3 = kit.rule("metal3.space")
        join_s = kit.snap_down((right - join) // 2)
        join_x = {"da": (join_s - space3 - join, join_s - space3), "s": (join_s, right - join_s),
                  "db": (right - join_s + space3, right - join_s + space3 + join)}
        clear = max(space3, kit.rule(f"{top}.space"))
        lo = min(places[0] - strip // 2 - space3, join_x["da"][0] - space3, port_pad.x0 - clear) - join
        extent = (lo, right - lo)

        lower, lower_gates = draw_half(cell, kit, kind, width, length, unit, dummies, pad, SAME, extent)
        upper_cell = Cell(f"{name}_upper", kit)
        upper, upper_gates = draw_half(upper_cell, kit, kind, width, length, unit, dummies, pad, SWAP, extent)
        dy = lower.buses["db"].y1 + height + 2 * space + upper.buses["da"].y1
        for layer, rects in upper_cell.shapes.items():
            for rect in rects:
                cell.add_rect(layer, rect.transformed("R180", right, dy))
        moved = {net: rect.transformed("R180", right, dy) for net, rect in upper.buses.items()}
        upper_gates = {net: rect.transformed("R180", right, dy) for net, rect in upper_gates.items()}
        mirror = {"left": "right", "right": "left", "bottom": "top", "top": "bottom"}
        straps = lower.dummy_straps + [(mirror[side], rect.transformed("R180", right, dy))
                                       for side, rect in upper.dummy_straps]

        def metal3(rect, landings):
            cell.add_rect("metal3", rect)
            for bus in landings:
                landing = Rect(rect.x0, bus.y0, rect.x1, bus.y1)
                cut_array(cell, kit, "cut2", landing, *enclosures(kit, "cut2", landing.width, landing.height))

        for net, (x0, x1) in join_x.items():
            metal3(Rect(x0, lower.buses[net].y0, x1, moved[net].y1), (lower.buses[net], moved[net]))
        metal3(Rect(lo, lower_gates["ga"].y0, lo + join, upper_gates["ga"].y1), (lower_gates["ga"], upper_gates["ga"]))
        metal3(Rect(right - lo - join, lower_gates["gb"].y0, right - lo, upper_gates["gb"].y1),
               (lower_gates["gb"], upper_gates["gb"]))

        # drain ports on images of each other, source port halfway between the bus sets
        bottom = "metal2" if top == "metal2" else "metal3"
        for net, bus in (("da", lower.buses["da"]), ("db", moved["db"])):
            port_stack(cell, kit, net, bottom, top, Rect(join_x[net][0], bus.y0, join_x[net][1], bus.y1))
        gap = lower.buses["db"].y1 + space
        source = Rect(join_x["s"][0], gap, join_x["s"][1], gap + height)
        if top == "metal2":
            cell.add_rect("metal2", source)
            cut_array(cell, kit, "cut2", source, *enclosures(kit, "cut2", source.width, source.height))
            cell.port("s", "metal2", source, draw=False)
        else:
            port_stack(cell, kit, "s", "metal3", top, source)
        gate_buses = {"ga": lower_gates["ga"], "gb": upper_gates["gb"]}

    for net, bus in gate_buses.items():
        x0 = port_pad.x0 if net == "ga" or rows == 1 else right - port_pad.x1
        port_stack(cell, kit, net, "metal2", top, Rect(x0, bus.y0, x0 + pad[1], bus.y1))
    finish(cell, kit, kind, Row(dummy_straps=straps), ring_width, ring_size)

    subckt = Subckt(name, ("da", "db", "ga", "gb", "s", "b"))
    subckt.mos(kit, kind, "da", "ga", "s", "b", width * fingers, length, fingers)
    subckt.mos(kit, kind, "db", "gb", "s", "b", width * fingers, length, fingers)
    # each row's end columns: sources for even units, else da on the lower row and db on the upper
    ends = ["s", "s"] * rows if unit % 2 == 0 else ["da", "da", "db", "db"]
    dummy_devices(subckt, kit, kind, ends, width, length, dummies)
    if split:
        subckt.mos(kit, kind, "s", "b", "s", "b", width, length, 1)
    return cell.moved_to_origin(), subckt
