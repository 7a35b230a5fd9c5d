from ..circuit import Subckt
from ..layout import COUNT, NM, Cell, Rect, binding, check_grid, check_name, whole
from ..library import PATTERNS
from .via_stack import cut_array

# exits and trunks keep these many bottom-plate spaces from the dummy ring; their coupling to the common
# node is the same for both groups, which a 1:3 ratio does not cancel (at one space a 50 fF unit read -0.26 %)
EXIT_SPACES = 2
TRUNK_SPACES = 4


def check_unit(kit, name, width, length, pattern, dummies):
    mim = kit.device("mim")
    smallest = kit.rule("mim.width")
    via = kit.rule(f"{mim['via']}.size") + 2 * kit.rule("mim.via_enclosure")
    plate = kit.rule(f"{mim['top']}.width")
    needs = [(via, f"is too small for one MiM via, which needs {via} nm (rule {kit.cite('mim.via_enclosure')})"),
             (smallest, f"is below the MiM minimum of {smallest} nm (rule {kit.cite('mim.width')})"),
             (plate, f"is below {plate} nm, the narrowest {mim['top']} top plate "
                     f"(rule {kit.cite(mim['top'] + '.width')})")]
    least, reason = binding(needs)
    for value, what in ((width, "unit width"), (length, "unit length")):
        check_grid(kit, name, ((value, what),))
        if value < least:
            raise ValueError(f"{name}: {what} {value} nm {reason}")
    if not isinstance(pattern, str) or pattern not in PATTERNS:
        raise ValueError(f"{name}: pattern '{pattern}' is not one of {', '.join(PATTERNS)}")
    if dummies < 1:
        raise ValueError(f"{name}: dummy rings must be a whole number of at least 1, not {dummies}")


def unit_capacitance(kit, width, length):
    """fF of one unit from the kit's area and perimeter expression"""
    mim = kit.device("mim")
    area = mim["area_ff_um2"] * (width / 1000 + mim["dw_um"]) * (length / 1000 + mim["dw_um"])
    return area + mim["perimeter_ff_um"] * 2 * (width + length) / 1000


def outer_side(row, column, dummies, active_rows, columns):
    """the side of the array that a dummy lies on; corners count with the rows below and above"""
    if row < dummies:
        return "bottom"
    if row >= dummies + active_rows:
        return "top"
    return "left" if column < dummies else "right"


def outward(row, column, side):
    """the place of the unit next to a dummy on its outer side"""
    if side in ("bottom", "top"):
        return row + (1 if side == "top" else -1), column
    return row, column + (1 if side == "right" else -1)


def apart(a, b):
    """the gap between two rectangles that lie side by side"""
    return max(b.x0 - a.x1, a.x0 - b.x1, b.y0 - a.y1, a.y0 - b.y1)


def between(a, b):
    """the gap between two rectangles that face each other across one axis, over their common run"""
    if a.x1 <= b.x0 or b.x1 <= a.x0:
        return Rect(min(a.x1, b.x1), max(a.y0, b.y0), max(a.x0, b.x0), min(a.y1, b.y1))
    return Rect(max(a.x0, b.x0), min(a.y1, b.y1), min(a.x1, b.x1), max(a.y0, b.y0))


def dummy_tie(kit, rect, side, margin, via, inset):
    """a dummy's bottom plate grown by margin on its outer side, and the room there for the vias that tie it
    to its top plate, inset from the unit's ends by inset"""
    plate = rect.grow(kit.rule("mim.bottom_enclosure"))
    space = 2 * kit.rule("mim.via_space")
    size = kit.rule(f"{via}.size")
    if side == "bottom":
        return (Rect(plate.x0, plate.y0 - margin, plate.x1, plate.y1),
                Rect(rect.x0 + inset, rect.y0 - space - size, rect.x1 - inset, rect.y0 - space))
    if side == "top":
        return (Rect(plate.x0, plate.y0, plate.x1, plate.y1 + margin),
                Rect(rect.x0 + inset, rect.y1 + space, rect.x1 - inset, rect.y1 + space + size))
    if side == "left":
        return (Rect(plate.x0 - margin, plate.y0, plate.x1, plate.y1),
                Rect(rect.x0 - space - size, rect.y0 + inset, rect.x0 - space, rect.y1 - inset))
    return (Rect(plate.x0, plate.y0, plate.x1 + margin, plate.y1),
            Rect(rect.x1 + space, rect.y0 + inset, rect.x1 + space + size, rect.y1 - inset))


def cap_array(kit, name, width, length, pattern, dummies=1):
    """unit MiM capacitors in a common-centroid pattern inside rings of dummy units; ports common a b"""
    check_name(name)
    width, length = whole(name, NM, width=width, length=length)
    dummies, = whole(name, COUNT, dummies=dummies)
    check_unit(kit, name, width, length, pattern, dummies)
    mim = kit.device("mim")
    bottom, top, via = mim["bottom"], mim["top"], mim["via"]
    tie_cut = kit.cut_between(bottom, top)
    level = kit.conductors.index(bottom)
    lower, lowest = kit.conductors[level - 1], kit.conductors[level - 2]
    lower_cut, lowest_cut = kit.cuts[level - 1], kit.cuts[level - 2]
    rows = PATTERNS[pattern]
    active_rows, columns = len(rows), len(rows[0])
    total_rows, total_columns = active_rows + 2 * dummies, columns + 2 * dummies
    cell = Cell(name, kit)

    # a band of bottom plate beyond each active unit holds its two buses, bus b next to the MiM, and outside
    # them the exits; a dummy grows its plate outwards to hold the via that ties it to its top plate
    enclose = kit.rule("mim.bottom_enclosure")
    gap = max(kit.rule("mim.bottom_space"), kit.rule("mim.space") - 2 * enclose)
    # the lower vias keep three times the capm.8 space from the MiM, a margin; the rule's own edge was not probed
    clear = max(3 * kit.rule("mim.lower_via_space"), enclose)
    bus = kit.rule(f"{lower_cut}.size") + 2 * kit.rule(f"{lower_cut}.below_enclosure_end")
    bus_space = kit.rule(f"{lower}.space")
    exits = EXIT_SPACES * kit.rule("mim.bottom_space")
    band = clear + 2 * bus + bus_space + exits
    tie = kit.snap_up(2 * kit.rule("mim.via_space") + kit.rule(f"{tie_cut}.size")
                      + kit.rule(f"{tie_cut}.below_enclosure_end"))
    margin = tie - enclose
    # the tie's top metal overhangs its unit only where the neighbouring dummies' ties keep the top metal's
    # space; elsewhere it is drawn as wide as the unit and its vias keep their enclosure inside
    overhang = kit.rule(f"{tie_cut}.above_enclosure_end")
    inset = overhang if 2 * enclose + gap - 2 * overhang < kit.rule(f"{top}.space") else 0

    # unit places: the upper active row is the lower one turned over, so both bands face the dummy rows
    plate_y, y = [], 0
    for row in range(total_rows):
        index = row - dummies
        y += band if index == 0 else 0
        y += margin if not 0 <= index < active_rows else 0
        plate_y.append(y)
        y += length + 2 * enclose + gap + (band if index == active_rows - 1 else 0)
    plate_x, x = [], 0
    for column in range(total_columns):
        position = column - dummies
        x += margin if position < 0 else 0
        plate_x.append(x)
        x += width + 2 * enclose + gap + (margin if position >= columns else 0)
    mims = {(row, column): Rect(plate_x[column], plate_y[row], plate_x[column] + width, plate_y[row] + length)
            for row in range(total_rows) for column in range(total_columns)}

    def group(row, column):
        index, position = row - dummies, column - dummies
        if 0 <= index < active_rows and 0 <= position < columns:
            return rows[index][position]
        return None

    # every unit: MiM, plates and the top plate's vias; a dummy's plates tied, an active unit's band and buses
    buses = {}
    for (row, column), rect in mims.items():
        cell.add_rect(mim["marker"], rect)
        cell.add_rect(top, rect)
        cut_array(cell, kit, via, rect.grow(-kit.rule("mim.via_enclosure")), 0, 0)
        net = group(row, column)
        index = row - dummies
        plate = rect.grow(enclose)
        if net is None:
            side = outer_side(row, column, dummies, active_rows, columns)
            grown, spot = dummy_tie(kit, rect, side, margin, tie_cut, inset)
            cell.add_rect(bottom, grown)
            cut_array(cell, kit, tie_cut, spot, 0, 0)
            tie_metal = cell.add_rect(top, rect.union(spot.grow(overhang)))
            # an inner ring's tie metal can end nearer the next ring out than the top metal's space, which leaves
            # a notch on each side of the strip between them, so the metal is drawn on to that ring's plate
            outer = mims.get(outward(row, column, side))
            if outer is not None and apart(tie_metal, outer) < kit.rule(f"{top}.space"):
                cell.add_rect(top, between(rect, outer))
            continue

        if index == 0:
            cell.add(bottom, plate.x0, rect.y0 - band, plate.x1, plate.y1)
            near = Rect(plate.x0, rect.y0 - clear - bus, plate.x1, rect.y0 - clear)
            far = Rect(plate.x0, near.y0 - bus_space - bus, plate.x1, near.y0 - bus_space)
        else:
            cell.add(bottom, plate.x0, plate.y0, plate.x1, rect.y1 + band)
            near = Rect(plate.x0, rect.y1 + clear, plate.x1, rect.y1 + clear + bus)
            far = Rect(plate.x0, near.y1 + bus_space, plate.x1, near.y1 + bus_space + bus)
        cut_array(cell, kit, lower_cut, far if net == "a" else near, kit.rule(f"{lower_cut}.above_enclosure"),
                  kit.rule(f"{lower_cut}.below_enclosure_end"))
        buses.setdefault((index, "a"), []).append(far)
        buses.setdefault((index, "b"), []).append(near)

    # top plates joined across every gap, except where a dummy column meets an active band and its buses pass
    half = max(kit.snap_up(kit.rule(f"{top}.width") // 2), kit.snap_down(min(width, length) // 8))
    for row in range(total_rows):
        for column in range(total_columns - 1):
            left, right = mims[(row, column)], mims[(row, column + 1)]
            middle = kit.snap_down(left.cy)
            cell.add(top, left.x1, middle - half, right.x0, middle + half)
    for row in range(total_rows - 1):
        across_band = row in (dummies - 1, dummies + active_rows - 1)
        for column in range(total_columns):
            if across_band and not dummies <= column < dummies + columns:
                continue
            below, above = mims[(row, column)], mims[(row + 1, column)]
            middle = kit.snap_down(below.cx)
            cell.add(top, middle - half, below.y1, middle + half, above.y0)

    # each bus runs past its end unit into the gap (a to the left, b to the right), drops to an exit in the
    # outer part of the band, at one height for both, and runs out to its trunk beyond the dummy columns
    landing = kit.rule(f"{lowest_cut}.size") + 2 * kit.rule(f"{lowest_cut}.above_enclosure_end")
    ring = cell.bbox([bottom])
    clearance = TRUNK_SPACES * kit.rule("mim.bottom_space")
    trunk_x = {"a": ring.x0 - clearance - bus, "b": ring.x1 + clearance}
    trunks = {}
    for net in ("a", "b"):
        spans = []
        for index in range(active_rows):
            pieces = buses[(index, net)]
            low, high = min(piece.x0 for piece in pieces), max(piece.x1 for piece in pieces)
            y0, y1 = pieces[0].y0, pieces[0].y1
            x0 = low - gap // 2 - landing // 2 if net == "a" else high + gap // 2 - landing // 2
            drop = Rect(kit.snap_down(x0), y0, kit.snap_down(x0) + landing, y1)
            cell.add(lower, min(drop.x0, low), y0, max(drop.x1, high), y1)
            cut_array(cell, kit, lowest_cut, drop, kit.rule(f"{lowest_cut}.above_enclosure"), 0)
            edge = mims[(dummies, 0)].y0 - band if index == 0 else mims[(dummies + index, 0)].y1 + band
            centre = edge + exits // 2 if index == 0 else edge - exits // 2
            exit_y = kit.snap_down(centre - bus // 2)
            route = Rect(min(trunk_x[net], drop.x0), exit_y, max(trunk_x[net] + bus, drop.x1), exit_y + bus)
            cell.add_rect(lowest, route)
            cell.add(lowest, drop.x0, min(drop.y0, route.y0), drop.x1, max(drop.y1, route.y1))
            spans.append((route.y0, route.y1))
        trunk = Rect(trunk_x[net], min(y0 for y0, _ in spans) - 2 * bus, trunk_x[net] + bus,
                     max(y1 for _, y1 in spans))
        cell.add_rect(lowest, trunk)
        trunks[net] = trunk

    # ports: a and b at the foot of their trunks, common on the lower left dummy's top plate
    for net, trunk in trunks.items():
        cell.port(net, lowest, Rect(trunk.x0, trunk.y0, trunk.x1, trunk.y0 + 2 * bus))
    cell.port("common", top, mims[(0, 0)].grow(-kit.rule("mim.via_enclosure")), draw=False)

    subckt = Subckt(name, ("common", "a", "b"))
    for (row, column), rect in sorted(mims.items()):
        subckt.cap(kit, "common", group(row, column) or "common", width, length)
    return cell.moved_to_origin(), subckt
