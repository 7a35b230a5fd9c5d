from dataclasses import dataclass, field

from ..circuit import Subckt
from ..layout import COUNT, NM, Cell, Rect, binding, check_grid, check_name, inside, whole
from ..library import TYPES
from .guard_ring import contact_centres, draw_ring
from .via_stack import cut_array, cut_count, draw_stack, local_cuts

RING = {"nmos": "substrate", "pmos": "nwell"}
PAD_NM = {"metal2": 500, "metal3": 800, "metal4": 1200}


@dataclass
class Row:
    """what draw_row leaves for the cell around it"""
    buses: dict = field(default_factory=dict)  # net: metal2 rect
    gate_bus: Rect = None  # metal1
    gate_contacts: list = field(default_factory=list)
    gate_pads: list = field(default_factory=list)  # (net, metal1 rect) a gate strap
    dummy_straps: list = field(default_factory=list)  # (side, first-conductor rect) to join to that ring side
    diffusion: Rect = None
    gates: list = field(default_factory=list)


def check_device(kit, name, kind, width, length, fingers, dummies, narrowest=None):
    """sizes and counts of a row; narrowest, a (width in nm, reason) that the caller's layout needs, is held
    together with the device's own least width, and the larger of the two is reported"""
    device = kit.device(kind)
    rule_min, model_min = kit.rule("mos.width"), round(device["w_min_um"] * 1000)
    l_min = round(device["l_min_um"] * 1000)
    w_max = round(device["finger_max_um"] * 1000)
    check_grid(kit, name, ((width, "finger width"), (length, "length")))
    # the rule is named where the two agree
    needs = [(rule_min, f"is below the diffusion minimum of {rule_min} nm (rule {kit.cite('mos.width')})"),
             (model_min, f"is below the {device['model']} model's minimum of {model_min} nm")]
    if narrowest is not None:
        needs.append(narrowest)
    least, reason = binding(needs)
    if width < least:
        raise ValueError(f"{name}: finger width {width} nm {reason}")
    if width > w_max:
        raise ValueError(f"{name}: finger width {width} nm is above the kit's finger cap of {w_max} nm")
    if length < l_min:
        raise ValueError(f"{name}: length {length} nm is below the {device['model']} minimum of {l_min} nm "
                         f"(rule {kit.cite('poly.width')})")
    if fingers < 1:
        raise ValueError(f"{name}: fingers must be a whole number of at least 1, not {fingers}")
    if dummies < 1:
        raise ValueError(f"{name}: dummies per end must be a whole number of at least 1, not {dummies}")


def row_geometry(kit, length):
    contact = kit.rule("contact.size")
    inner = contact + 2 * kit.rule("contact.gate_space")
    end = max(kit.rule("poly.active_extension"),
              kit.rule("contact.gate_space") + contact + kit.rule("contact.active_enclosure_end"))
    return inner, kit.snap_up(end), length + inner


def row_length(kit, length, gates):
    """the diffusion strip of gates gates on one pitch, with its end extensions"""
    inner, end, _ = row_geometry(kit, length)
    return 2 * end + gates * length + (gates - 1) * inner


def column_centres(kit, length, gates):
    inner, end, pitch = row_geometry(kit, length)
    first = end - kit.rule("contact.gate_space") - kit.rule("contact.size") // 2
    return [first + index * pitch for index in range(gates + 1)]


def gate_left(kit, length, index):
    inner, end, pitch = row_geometry(kit, length)
    return end + index * pitch


def stretched(kit, layer, rect, along_x=False):
    """rect grown along one axis until it meets the layer's minimum area"""
    area = kit.rule(f"{layer}.area")
    if rect.width * rect.height >= area:
        return rect
    if along_x:
        need = -(-area // rect.height) + kit.grid
        return rect.grow(kit.snap_up((need - rect.width + 1) // 2), 0)
    need = kit.snap_up(-(-area // rect.width) + kit.grid)
    return rect.grow(0, kit.snap_up((need - rect.height + 1) // 2))


def bus_size(kit, pad):
    """height of a metal2 bus that holds a port pad of pad = (metal, size), and the space between two such buses"""
    height = max(pad[1], kit.rule("cut1.size") + 2 * kit.rule("cut1.above_enclosure"))
    space = max(kit.rule(f"{layer}.space") for layer in kit.routing[1:kit.routing.index(pad[0]) + 1])
    return height, space


def draw_row(cell, kit, kind, width, length, columns, dummies, buses, pad, units=None, reach=(),
             column_contacts=None, column_tie="top"):
    """one diffusion strip, active fingers between dummies; columns holds the net of every active
    source/drain column, buses the metal2 bus order above the row (nearest first), units the gate net
    and finger count of each unit from the left (a one-finger unit of net b is a dummy inside the row, tied down
    to the ring); the columns of a net in reach run up to the farthest bus; column_contacts, the count of a
    column between two active fingers, defaults to as many as the width holds; on a kit with no local
    interconnect the dummies are tied on metal1, their gates down to the ring and their outer columns to the
    column_tie side, since a sideways strap would cross the gate and port metal"""
    fingers = len(columns) - 1
    gates = fingers + 2 * dummies
    device = kit.device(kind)
    first = kit.conductors[0]
    contact = kit.rule("contact.size")
    row = Row()
    row.diffusion = cell.add("active", 0, 0, row_length(kit, length, gates), width)
    grow = kit.rule("implant.active_enclosure")
    if device["implant"]:
        cell.add_rect(device["implant"], row.diffusion.grow(grow))

    # nets of every column; the dummy columns beyond the row go to the ring
    nets = ["b"] * dummies + list(columns) + ["b"] * dummies
    centres = column_centres(kit, length, gates)

    # gate contacts below the row; where the gate landing is metal1 like the columns, far enough down that
    # the two keep the metal1 space
    li_end = kit.rule(f"{first}.contact_enclosure_end")
    bus_height = max(contact + 2 * kit.rule("cut0.above_enclosure"),
                     kit.rule("cut1.size") + 2 * kit.rule("cut1.below_enclosure"))
    to_active = max(kit.rule("poly_contact.active_space"), kit.rule("poly_contact.pactive_space"))
    if not kit.local:
        column_bottom = kit.rule("contact.active_enclosure") - li_end
        landing_top = kit.snap_up((bus_height + 1) // 2) - contact // 2 + kit.grid
        to_active = max(to_active, kit.snap_up(kit.rule("metal1.space") + landing_top - column_bottom))
    poly_end = kit.rule("contact.poly_enclosure_end")
    contact_top = -to_active
    contact_bottom = contact_top - contact
    bar = Rect(0, contact_bottom - poly_end, 0, contact_top + poly_end)
    dummy_top = bar.y0 - kit.rule("poly.space")
    dummy_bar = Rect(0, dummy_top - contact - 2 * poly_end, 0, dummy_top)
    endcap = width + kit.rule("poly.endcap")

    active = range(dummies, dummies + fingers)
    for index in range(gates):
        x0 = gate_left(kit, length, index)
        bottom = bar.y0 if index in active else dummy_bar.y0
        row.gates.append(cell.add("poly", x0, bottom, x0 + length, endcap))

    # a gate bar, strap and pad a unit, with a contact at each inner column or on a one-finger unit's gate
    units = units or [("g", fingers)]
    if sum(count for _, count in units) != fingers:
        raise ValueError(f"{cell.name}: units of {[count for _, count in units]} fingers do not make {fingers}")
    spread = contact // 2 + kit.rule("contact.poly_enclosure")
    drawn, start = [], dummies
    for net, count in units:
        if net == "b" and count != 1:
            raise ValueError(f"{cell.name}: a dummy unit inside the row has one finger, not {count}")
        if count == 1:
            places = [kit.snap_down(row.gates[start].cx)]
            poly = Rect(places[0] - spread, bar.y0, places[0] + spread, bar.y1)
        else:
            places = [centres[index] for index in range(start + 1, start + count)]
            poly = Rect(row.gates[start].x0, bar.y0, row.gates[start + count - 1].x1, bar.y1)
        strap = Rect(places[0] - contact // 2 - li_end, contact_bottom, places[-1] + contact // 2 + li_end, contact_top)
        bottom = kit.snap_down(strap.cy) - kit.snap_down(bus_height // 2)
        if kit.local:
            strap = stretched(kit, first, strap, along_x=True)
            landing = Rect(strap.x0, bottom, strap.x1, bottom + bus_height)
        else:
            # strap and landing are one metal1 shape, so the taller landing carries the area
            landing = stretched(kit, "metal1", Rect(strap.x0, bottom, strap.x1, bottom + bus_height), along_x=True)
            strap = Rect(landing.x0, strap.y0, landing.x1, strap.y1)
        drawn.append((net, places, poly, strap, landing))
        start += count
    for before, after in zip(drawn, drawn[1:]):
        for index, role in ((2, "poly.space"), (3, f"{first}.space"), (4, "metal1.space")):
            if after[index].x0 - before[index].x1 < kit.rule(role):
                raise ValueError(f"{cell.name}: gate straps of {before[0]} and {after[0]} lie "
                                 f"{after[index].x0 - before[index].x1} nm apart at length {length} nm "
                                 f"(rule {kit.cite(role)})")
    for net, places, poly, strap, landing in drawn:
        cell.add_rect("poly", poly)
        for x in places:
            row.gate_contacts.append(cell.add("contact", x - contact // 2, contact_bottom, x + contact // 2,
                                              contact_top))
        cell.add_rect(first, strap)
        if net == "b":
            x = places[0]
            row.dummy_straps.append(("bottom", Rect(x - contact // 2, contact_bottom, x + contact // 2, contact_top)))
            continue
        local_cuts(cell, kit, strap, kit.rule("cut0.above_enclosure_end"), 0)
        row.gate_pads.append((net, landing))
    row.gate_bus = row.gate_pads[0][1] if len(row.gate_pads) == 1 else None

    # dummy bars, contacts and straps to the ring
    dummy_contact = Rect(0, dummy_bar.y0 + poly_end, 0, dummy_bar.y1 - poly_end)
    contacts = []
    for side, indices in (("left", range(dummies)), ("right", range(gates - dummies, gates))):
        xs = [kit.snap_down(row.gates[index].cx) for index in indices]
        cell.add("poly", xs[0] - spread, dummy_bar.y0, xs[-1] + spread, dummy_bar.y1)
        for x in xs:
            contacts.append(cell.add("contact", x - contact // 2, dummy_contact.y0, x + contact // 2, dummy_contact.y1))
        x0, x1 = xs[0] - contact // 2 - li_end, xs[-1] + contact // 2 + li_end
        if not kit.local:
            # over the outer column too, so that its tie meets this strap and leaves no notch
            outer = centres[0] if side == "left" else centres[-1]
            x0, x1 = min(x0, outer - contact // 2), max(x1, outer + contact // 2)
            side = "bottom"
        row.dummy_straps.append((side, Rect(x0, dummy_contact.y0, x1, dummy_contact.y1)))
    if kit.layer("poly_contact_implant").drawn:
        implant_grow = kit.rule("poly_contact_implant.enclosure")
        every = contacts + row.gate_contacts
        cell.add("poly_contact_implant", min(r.x0 for r in every) - implant_grow, dummy_contact.y0 - implant_grow,
                 max(r.x1 for r in every) + implant_grow, contact_top + implant_grow)

    # source and drain columns up to their buses
    height, space2 = bus_size(kit, pad)
    base = endcap + kit.rule("metal2.space")
    for order, net in enumerate(buses):
        y0 = base + order * (height + space2)
        row.buses[net] = Rect(0, y0, 0, y0 + height)
    strip_width = max(kit.rule("cut1.size") + 2 * kit.rule("cut1.below_enclosure"),
                      kit.rule("cut0.size") + 2 * kit.rule("cut0.above_enclosure"))
    below = kit.rule("contact.active_enclosure")
    cover = kit.rule("cut1.above_enclosure")
    # a column that serves one active finger, at an end or beside a dummy in the row, gets half the contacts
    # of one between two, to keep the source drop of its finger equal to the others'
    full, _, space = cut_count(kit, "contact", width, below)
    inner_count = full if column_contacts is None else column_contacts
    if not 1 <= inner_count <= full:
        raise ValueError(f"{cell.name}: {inner_count} contacts a column do not fit a finger width of {width} nm, "
                         f"which holds 1 to {full} (rule {kit.cite('contact.space')})")
    live = [net != "b" for net, count in units for _ in range(count)]
    counts = {}
    if sum(live) > 1:
        for column in range(fingers + 1):
            served = sum(live[finger] for finger in (column - 1, column) if 0 <= finger < fingers)
            counts[dummies + column] = inner_count if served == 2 else (inner_count + 1) // 2

    def height(count):
        return count * contact + (count - 1) * space + 2 * below

    for index, (centre, net) in enumerate(zip(centres, nets)):
        column = Rect(centre - contact // 2, 0, centre + contact // 2, width)
        if counts.get(index, full) < full:
            y0 = kit.snap_down((width - height(counts[index])) // 2)
            column = Rect(column.x0, y0, column.x1, y0 + height(counts[index]))
        cuts = cut_array(cell, kit, "contact", column, 0, below)
        low, high = cuts[0].y0, cuts[-1].y1
        li = Rect(column.x0, low - li_end, column.x1, high + li_end)
        if kit.local:
            li = cell.add_rect(first, stretched(kit, first, li))
        elif net == "b":
            # a dummy column's strap carries its tie, which gives it the area
            li = cell.add_rect(first, li)
        if net == "b":
            side = "left" if index < dummies else "right"
            row.dummy_straps.append((side if kit.local else column_tie, li))
            continue
        mcons = local_cuts(cell, kit, Rect(column.x0, low, column.x1, high), 0, 0) or cuts
        bus = row.buses[net]
        end = max(row.buses.values(), key=lambda rect: rect.y1) if net in reach else bus
        half = kit.snap_down(strip_width // 2)
        metal = Rect(centre - half, mcons[0].y0 - kit.rule("cut0.above_enclosure_end"), centre - half + strip_width,
                     end.y1 - cover + kit.rule("cut1.below_enclosure_end"))
        cell.add_rect("metal1", metal)
        cut_array(cell, kit, "cut1", Rect(metal.x0, bus.y0, metal.x1, bus.y1), kit.rule("cut1.below_enclosure"), cover)
    for net, bus in row.buses.items():
        row.buses[net] = Rect(centres[0] - strip_width, bus.y0, centres[-1] + strip_width, bus.y1)
    return row


def check_tap_distance(cell, kit, kind, inner, ring_width):
    """every diffusion point must lie within the latch-up distance of a ring contact's centre, counted along x
    or y as the kit's check grows the contacts"""
    role = "tap.nactive_distance" if kind == "nmos" else "tap.pactive_distance"
    limit = kit.rule(role)
    centres = contact_centres(kit, inner, ring_width)
    for strip in cell.flat()["active"]:
        x = min(max(centres.cx, strip.x0), strip.x1)
        y = min(max(centres.cy, strip.y0), strip.y1)
        distance = min(x - centres.x0, centres.x1 - x, y - centres.y0, centres.y1 - y)
        if distance >= limit:
            raise ValueError(f"{cell.name}: a point of the diffusion lies {distance} nm from the guard ring's "
                             f"contacts, not less than {limit} nm (rule {kit.cite(role)})")


def finish(cell, kit, kind, row, ring_width, ring_size=None):
    """buses drawn, guard ring around the content, dummy gates tied to the ring; ring_size, the inside
    of the ring in nm, defaults to the content and its clearance"""
    for bus in row.buses.values():
        cell.add_rect("metal2", bus)
    if row.gate_bus is not None:
        cell.add_rect("metal1", row.gate_bus)
    content = cell.bbox([layer for layer in cell.shapes if layer not in ("nplus", "pplus", "nwell")])
    needs = [(kit.rule(role), role) for role in ("active.space", f"{kit.conductors[0]}.space", "metal1.space")]
    device, ring = kit.device(kind), kit.device("nmos" if RING[kind] == "substrate" else "pmos")
    if not device["implant"] or not ring["tap_implant"]:
        # the ring's implant, or the row's, faces a diffusion that is defined by the absence of an implant
        needs.append((kit.rule("implant.active_enclosure") + kit.rule("implant.gate_space"), "implant.gate_space"))
    clearance, worst = max(needs)
    inner = content.grow(clearance)
    if ring_size is not None:
        width, height = ring_size
        cell.check(width, height)
        if width < inner.width or height < inner.height:
            raise ValueError(f"{cell.name}: ring inside {width} x {height} nm is smaller than the content and its "
                             f"clearance, {inner.width} x {inner.height} nm (rule {kit.cite(worst)})")
        dx = kit.snap_down((width - inner.width) // 2)
        dy = kit.snap_down((height - inner.height) // 2)
        inner = Rect(inner.x0 - dx, inner.y0 - dy, inner.x0 - dx + width, inner.y0 - dy + height)
    check_tap_distance(cell, kit, kind, inner, ring_width)
    metals = draw_ring(cell, kit, RING[kind], inner, ring_width)
    for side, strap in row.dummy_straps:
        if side == "left":
            cell.add(kit.conductors[0], inner.x0 - ring_width, strap.y0, strap.x1, strap.y1)
        elif side == "bottom":
            cell.add(kit.conductors[0], strap.x0, inner.y0 - ring_width, strap.x1, strap.y1)
        elif side == "top":
            cell.add(kit.conductors[0], strap.x0, strap.y0, strap.x1, inner.y1 + ring_width)
        else:
            cell.add(kit.conductors[0], strap.x0, strap.y0, inner.x1 + ring_width, strap.y1)
    cell.port("b", "metal1", metals[0], draw=False)
    return inner


def port_stack(cell, kit, net, bottom, top, rect):
    if bottom == top:
        cell.port(net, top, rect)
    else:
        draw_stack(cell, kit, bottom, top, rect)
        cell.port(net, top, rect, draw=False)


def bus_ports(cell, kit, row, top, pad):
    """a port pad on every bus, in the middle of the row, brought up to top"""
    middle = kit.snap_down((row.diffusion.x0 + row.diffusion.x1) // 2)
    for net, bus in row.buses.items():
        port_stack(cell, kit, net, "metal2", top, Rect(middle - pad // 2, bus.y0, middle - pad // 2 + pad, bus.y1))


def dummy_devices(subckt, kit, kind, ends, width, length, dummies):
    """at each end the dummy beside the row, from its neighbouring terminal to the body, and the others"""
    for net in ends:
        subckt.mos(kit, kind, net, "b", "b", "b", width, length, 1)
        if dummies > 1:
            subckt.mos(kit, kind, "b", "b", "b", "b", width * (dummies - 1), length, dummies - 1)


def row_parameters(kit, name, width, length, fingers, dummies, ring_width, ring_size):
    """sizes and counts of a row as ints, before anything else is read; no ring width is the kit's own"""
    ring_width = kit.ring_width if ring_width is None else ring_width
    width, length, ring_width = whole(name, NM, width=width, length=length, ring_width=ring_width)
    fingers, dummies = whole(name, COUNT, fingers=fingers, dummies=dummies)
    return width, length, fingers, dummies, ring_width, inside(name, ring_size)


def parse_type(name, value):
    if not isinstance(value, str) or value not in TYPES:
        raise ValueError(f"{name}: device type '{value}' is not one of n, p")
    return TYPES[value]


def mos(kit, name, type, width, length, fingers, dummies, top="metal2", ring_width=None, ring_size=None):
    """a row of fingers with dummies at both ends in its guard ring; ports d g s b"""
    check_name(name)
    width, length, fingers, dummies, ring_width, ring_size = row_parameters(kit, name, width, length, fingers, dummies,
                                                                            ring_width, ring_size)
    kind = parse_type(name, type)
    check_device(kit, name, kind, width, length, fingers, dummies)
    if not isinstance(top, str) or top not in PAD_NM:
        raise ValueError(f"{name}: port metal '{top}' is not one of {', '.join(PAD_NM)}")
    cell = Cell(name, kit)
    columns = ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    pad = PAD_NM[top]
    row = draw_row(cell, kit, kind, width, length, columns, dummies, ["d", "s"], (top, pad))

    # ports: source and drain pads in the middle of their buses, gate pad left of the row
    bus_ports(cell, kit, row, top, pad)
    gate_pad = Rect(row.diffusion.x0 - kit.rule("metal1.space") - pad, row.gate_bus.y1 - pad,
                    row.diffusion.x0 - kit.rule("metal1.space"), row.gate_bus.y1)
    row.gate_bus = Rect(gate_pad.x0, row.gate_bus.y0, row.gate_bus.x1, row.gate_bus.y1)
    port_stack(cell, kit, "g", "metal1", top, gate_pad)
    finish(cell, kit, kind, row, ring_width, ring_size)

    subckt = Subckt(name, ("d", "g", "s", "b"))
    subckt.mos(kit, kind, "d", "g", "s", "b", width * fingers, length, fingers)
    dummy_devices(subckt, kit, kind, (columns[0], columns[-1]), width, length, dummies)
    return cell.moved_to_origin(), subckt
