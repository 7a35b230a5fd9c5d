from ..circuit import Subckt
from ..layout import Cell, Rect
from .via_stack import cut_array

KINDS = ("substrate", "nwell")


def min_ring_width(kit):
    """the narrowest tap that carries its cuts, and the rule that sets it"""
    needs = [(kit.rule("contact.size") + 2 * kit.rule("contact.active_enclosure"), "contact.active_enclosure"),
             (kit.rule("cut0.size") + 2 * kit.rule("cut0.above_enclosure"), "cut0.above_enclosure"),
             (kit.rule(f"{kit.conductors[0]}.width"), f"{kit.conductors[0]}.width")]
    return max(needs)


def min_hole(kit):
    """the smallest inside: tap sides apart by the diffusion space, and room for one cut of each run on a side"""
    needs = [(kit.rule("active.space"), "active.space"),
             (2 * kit.rule("contact.space") + kit.rule("contact.size"), "contact.space"),
             (2 * kit.rule("cut0.space") + kit.rule("cut0.size"), "cut0.space")]
    return max(needs)


def ring_sides(inner, width):
    """bottom, top, left, right; the horizontal sides own the corners"""
    outer = inner.grow(width)
    return [Rect(outer.x0, outer.y0, outer.x1, inner.y0), Rect(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect(outer.x0, inner.y0, inner.x0, inner.y1), Rect(inner.x1, inner.y0, outer.x1, inner.y1)]


def ring_bands(inner, width, inset, contact):
    """the contact band of each side; the left and right bands run between the drawn top and bottom
    bands, so an inset snapped down on an odd grid count shifts both ends alike"""
    sides = ring_sides(inner, width)
    bottom, top = (Rect(side.x0, side.y0 + inset, side.x1, side.y0 + inset + contact) for side in sides[:2])
    return [bottom, top] + [Rect(side.x0 + inset, bottom.y0, side.x0 + inset + contact, top.y1) for side in sides[2:]]


def side_run(band, bottom, top, space):
    """the part of a left or right band that holds its own cuts, one space clear of the corner bands"""
    return Rect(band.x0, bottom.y1 + space, band.x1, top.y0 - space)


def draw_ring(cell, kit, kind, inner, width):
    """tap ring around the hole inner; returns the metal1 rectangles of its four sides"""
    if kind not in KINDS:
        raise ValueError(f"{cell.name}: guard ring kind '{kind}' is not one of {', '.join(KINDS)}")
    smallest, role = min_ring_width(kit)
    if width < smallest:
        raise ValueError(f"{cell.name}: ring width {width} nm is below {smallest} nm, the tap that its cuts need "
                         f"(rule {kit.cite(role)})")
    hole, role = min_hole(kit)
    if min(inner.width, inner.height) < hole:
        raise ValueError(f"{cell.name}: ring inside {inner.width} x {inner.height} nm is below {hole} nm "
                         f"on a side (rule {kit.cite(role)})")
    cell.check(width)
    device = kit.device("nmos" if kind == "substrate" else "pmos")
    first = kit.conductors[0]
    contact = kit.rule("contact.size")
    inset = kit.snap_down((width - contact) // 2)
    cover = kit.rule("cut0.above_enclosure")
    bands = ring_bands(inner, width, inset, contact)
    metals = []
    for index, (side, band) in enumerate(zip(ring_sides(inner, width), bands)):
        cell.add_rect("tap", side)
        if index < 2:
            cut_array(cell, kit, "contact", band, kit.rule("contact.tap_enclosure_end"), 0)
            cut_array(cell, kit, "cut0", band, kit.rule("cut0.above_enclosure_end"), 0)
            metal = band.grow(0, cover)
        else:
            cut_array(cell, kit, "contact", side_run(band, *bands[:2], kit.rule("contact.space")), 0, 0)
            cut_array(cell, kit, "cut0", side_run(band, *bands[:2], kit.rule("cut0.space")), 0, 0)
            metal = band.grow(cover, 0)
        cell.add_rect(first, band)
        cell.add_rect("metal1", metal)
        metals.append(metal)
    grow = kit.rule("implant.active_enclosure")
    for side in ring_sides(inner.grow(-grow), width + 2 * grow):
        cell.add_rect(device["tap_implant"], side)
    if device["well"]:
        cell.add_rect(device["well"], inner.grow(width + kit.rule("nwell.ntap_enclosure")))
    return metals


def guard_ring(kit, kind, inner_width, inner_height, ring_width):
    name = f"guard_ring_{kind}_w{inner_width}_h{inner_height}_r{ring_width}"
    cell = Cell(name, kit)
    cell.check(inner_width, inner_height)
    metals = draw_ring(cell, kit, kind, Rect(0, 0, inner_width, inner_height), ring_width)
    cell.port("b", "metal1", metals[0], draw=False)
    return cell, Subckt(name, ("b",))
