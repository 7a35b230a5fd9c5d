from ..circuit import Subckt
from ..layout import NM, Cell, Rect, whole
from .via_stack import cut_array, cut_count

KINDS = ("substrate", "nwell")


def min_ring_width(kit):
    """the narrowest tap that carries its cuts, and the rule that sets it"""
    needs = [(kit.rule("contact.size") + 2 * kit.rule("contact.active_enclosure"), "contact.active_enclosure"),
             (kit.rule("cut0.size") + 2 * kit.rule("cut0.above_enclosure"), "cut0.above_enclosure"),
             (kit.rule(f"{kit.conductors[0]}.width"), f"{kit.conductors[0]}.width")]
    return max(needs)


def min_hole(kit):
    """the smallest inside: tap sides apart by the diffusion space, their implant apart by its own space, and
    room for one cut of each run on a side"""
    needs = [(kit.rule("active.space"), "active.space"),
             (kit.rule("implant.space") + 2 * kit.rule("implant.active_enclosure"), "implant.space"),
             (2 * kit.rule("contact.space") + kit.rule("contact.size"), "contact.space"),
             (2 * kit.rule("cut0.space") + kit.rule("cut0.size"), "cut0.space")]
    return max(needs)


def ring_sides(inner, width):
    """bottom, top, left, right; the horizontal sides own the corners"""
    outer = inner.grow(width)
    return [Rect(outer.x0, outer.y0, outer.x1, inner.y0), Rect(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect(outer.x0, inner.y0, inner.x0, inner.y1), Rect(inner.x1, inner.y0, outer.x1, inner.y1)]


def ring_bands(sides, inset, contact):
    """the contact band of each side; the left and right bands run between the drawn top and bottom
    bands, so an inset snapped down on an odd grid count shifts both ends alike"""
    bottom, top = (Rect(side.x0, side.y0 + inset, side.x1, side.y0 + inset + contact) for side in sides[:2])
    return [bottom, top] + [Rect(side.x0 + inset, bottom.y0, side.x0 + inset + contact, top.y1) for side in sides[2:]]


def corner_end(kit):
    """how far a corner cut sits from the ring's outer edge: the largest end enclosure of its tap,
    conductor and metal1, since the band's edge gives it none in the other direction"""
    roles = ("contact.tap_enclosure_end", f"{kit.conductors[0]}.contact_enclosure_end",
             "cut0.below_enclosure_end", "cut0.above_enclosure_end")
    return max(kit.rule(role) for role in roles)


def band_rows(kit, width):
    """rows of contacts across a ring of this width, the band they fill and their spacing; a ring of more
    rows than the kit's large-array threshold spaces every contact of it at the wider large-array spacing"""
    enclosure = kit.rule("contact.active_enclosure")
    rows, size, space = cut_count(kit, "contact", width, enclosure)
    threshold, wide = kit.arrays.get("contact", (0, space))
    if threshold and rows > threshold:
        rows, size, space = cut_count(kit, "contact", width, enclosure, wide)
    return rows, rows * size + (rows - 1) * space, space


def ring_runs(bands, band, space, end):
    """a square of cuts at each end of the bottom and top bands, end inside the outer edge and so in the
    corner; between them a run along every side that keeps one space from the corner squares and bands"""
    bottom, top, left, right = bands
    corners = [Rect(x, side.y0, x + band, side.y1) for side in (bottom, top)
               for x in (side.x0 + end, side.x1 - end - band)]
    runs = [Rect(side.x0 + end + band + space, side.y0, side.x1 - end - band - space, side.y1)
            for side in (bottom, top)]
    runs += [Rect(side.x0, bottom.y1 + space, side.x1, top.y0 - space) for side in (left, right)]
    return corners, runs


def contact_bands(kit, inner, width):
    """the four sides of a ring and their contact bands, each band snapped down into the middle of its side"""
    band = band_rows(kit, width)[1]
    sides = ring_sides(inner, width)
    return sides, ring_bands(sides, kit.snap_down((width - band) // 2), band)


def contact_centres(kit, inner, width):
    """the box through the middle of the ring's four contact bands"""
    bottom, top, left, right = contact_bands(kit, inner, width)[1]
    return Rect(left.cx, bottom.cy, right.cx, top.cy)


def draw_ring(cell, kit, kind, inner, width):
    """tap ring around the hole inner; returns the metal1 rectangles of its four sides"""
    if not isinstance(kind, str) or kind not in KINDS:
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
    cover = kit.rule("cut0.above_enclosure")
    sides, bands = contact_bands(kit, inner, width)
    _, band, contact_space = band_rows(kit, width)
    end = corner_end(kit)
    for cut in ("contact", "cut0") if kit.local else ("contact",):
        size = kit.rule(f"{cut}.size")
        space = contact_space if cut == "contact" else kit.rule(f"{cut}.space")
        corners, runs = ring_runs(bands, band, space, end)
        if corners[1].x0 - corners[0].x1 < space:
            raise ValueError(f"{cell.name}: the corner {cut}s of a ring {inner.width} nm inside and {width} nm wide "
                             f"lie closer than {space} nm (rule {kit.cite(f'{cut}.space')})")
        # a top or bottom run too short for a cut stays empty: its corner cuts leave no room for one between them
        for rect in corners + [run for run in runs[:2] if run.width >= size] + runs[2:]:
            cut_array(cell, kit, cut, rect, 0, 0, spacing=space if cut == "contact" else None)
    metals = []
    for index, (side, band) in enumerate(zip(sides, bands)):
        cell.add_rect("tap", side)
        metal = band.grow(0, cover) if index < 2 else band.grow(cover, 0)
        if kit.local:
            cell.add_rect(first, band)
        cell.add_rect("metal1", metal)
        metals.append(metal)
    grow = kit.rule("implant.active_enclosure")
    for side in ring_sides(inner.grow(-grow), width + 2 * grow) if device["tap_implant"] else ():
        cell.add_rect(device["tap_implant"], side)
    if device["well"]:
        cell.add_rect(device["well"], inner.grow(width + kit.rule("nwell.ntap_enclosure")))
    return metals


def guard_ring(kit, kind, inner_width, inner_height, ring_width):
    inner_width, inner_height, ring_width = whole("guard_ring", NM, inner_width=inner_width, inner_height=inner_height,
                                                  ring_width=ring_width)
    name = f"guard_ring_{kind}_w{inner_width}_h{inner_height}_r{ring_width}"
    cell = Cell(name, kit)
    cell.check(inner_width, inner_height)
    metals = draw_ring(cell, kit, kind, Rect(0, 0, inner_width, inner_height), ring_width)
    cell.port("b", "metal1", metals[0], draw=False)
    return cell, Subckt(name, ("b",))
