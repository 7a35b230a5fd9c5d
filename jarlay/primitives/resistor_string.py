import math

from ..circuit import Subckt
from ..layout import COUNT, NM, Cell, Rect, binding, check_grid, check_name, whole
from .guard_ring import contact_bands, draw_ring
from .mos import PAD_NM, port_stack
from .via_stack import cut_array, enclosures


def allowed_widths(kit):
    """{width in nm: contact slots a head} of the kit's resistor"""
    device = kit.device("resistor")
    return {round(um * 1000): count for um, count in zip(device["widths_um"], device["contacts"])}


def designed_resistance(kit, width, length, units):
    """ohms of units strips in series, from the model's own expression at tt"""
    device = kit.device("resistor")
    width_um, length_um = width / 1000, length / 1000
    effective = (width_um + device["width_add_um"]
                 - device["narrow_factor"] * max(device["narrow_width_um"] - width_um, 0))
    body = device["sheet_ohm"] * (length_um + device["length_add_um"]) / effective
    head = device["head_ohm_um"] / (effective + device["head_width_um"])
    return units * (body + head)


def slot_count(kit, width):
    """contact slots side by side across a head of this width"""
    room = width - 2 * kit.rule("contact.poly_enclosure_end")
    slot, space = kit.rule("res.contact_width"), kit.rule("res.contact_space")
    return max((room + space) // (slot + space), 0)


def check_string(kit, name, width, length, units, dummies):
    device = kit.device("resistor")
    widths = allowed_widths(kit)
    check_grid(kit, name, ((width, "width"), (length, "length")))
    listed = ", ".join(str(allowed) for allowed in widths)
    if width < min(widths):
        raise ValueError(f"{name}: width {width} nm is below {min(widths)} nm, the narrowest {device['model']} "
                         f"(rules {device['width_rules']})")
    if width not in widths:
        raise ValueError(f"{name}: width {width} nm is not one of the widths {listed} nm that the kit lists for "
                         f"{device['model']} (rules {device['width_rules']})")
    minimum = round(device["l_min_um"] * 1000)
    needs = [(minimum, f"the {device['model']} minimum of {minimum} nm")]
    # where the contacts start at the body's edge, magic reads each terminal this far into the body and holds
    # the rest to the narrowest width
    end = kit.rule("contact.poly_enclosure_end")
    if not device["silicide_block"]:
        read = min(widths) + 2 * end
        needs.append((read, f"{read} nm, the narrowest width and {end} nm at each end that Magic reads as terminal "
                            f"(rules {device['width_rules']}, {kit.cite('contact.poly_enclosure_end')})"))
    least, reason = binding(needs)
    if length < least:
        raise ValueError(f"{name}: length {length} nm is below {reason}")
    for value, what in ((units, "units"), (dummies, "dummies")):
        if value < 1:
            raise ValueError(f"{name}: {what} {value} must be a whole number of at least 1")
    slots = slot_count(kit, width)
    if slots != widths[width]:
        raise ValueError(f"{name}: width {width} nm holds {slots} contact slots a head, not the {widths[width]} "
                         f"that the kit asks for (rules {device['contact_rules']}, {kit.cite('res.contact_space')})")
    return slots


def smallest_pad(kit, top):
    """the side of the smallest square stack from metal1 up to top, and the rule that sets it"""
    levels = kit.routing[:kit.routing.index(top) + 1]
    needs = []
    for layer in levels:
        needs.append((kit.rule(f"{layer}.width"), f"{layer}.width"))
        needs.append((kit.snap_up(math.isqrt(kit.rule(f"{layer}.area") - 1) + 1), f"{layer}.area"))
    for lower, upper in zip(levels, levels[1:]):
        cut = kit.cut_between(lower, upper)
        role = max((f"{cut}.below_enclosure_end", f"{cut}.above_enclosure_end"), key=kit.rule)
        needs.append((kit.rule(f"{cut}.size") + 2 * kit.rule(role), role))
    return max(needs)


def check_pad(kit, name, top, pad):
    tops = kit.routing[1:]
    if not isinstance(top, str) or top not in tops:
        raise ValueError(f"{name}: port metal '{top}' is not one of {', '.join(tops)}")
    smallest, role = smallest_pad(kit, top)
    if pad is None:
        return max(PAD_NM.get(top, 0), smallest)
    check_grid(kit, name, ((pad, "pad"),))
    if pad < smallest:
        raise ValueError(f"{name}: pad {pad} nm is below {smallest} nm, the smallest {top} stack "
                         f"(rule {kit.cite(role)})")
    # wider metal needs a greater space to its neighbours, which the string does not keep
    if pad > kit.rule("metal.wide"):
        raise ValueError(f"{name}: pad {pad} nm is wider than {kit.rule('metal.wide')} nm, where wide-metal "
                         f"spacing starts (rule {kit.cite('metal.wide')})")
    return pad


def strip_pitch(kit, width, cover, pad, top, units):
    """strip to strip, on an even grid count so that a pad between two strips stays on the grid; with more
    than one unit a pad must clear the next strip's head and the nearest pad on its side, one pitch away
    on two units and 1.5 pitches on more; where the heads' covers are metal1, a pad clears the dummies'
    heads too"""
    pitch = width + kit.rule("poly.space")
    if units > 1 or not kit.local:
        pitch = max(pitch, (cover + pad + 1) // 2 + kit.rule("metal1.space"))
    if units > 1:
        levels = kit.routing[:kit.routing.index(top) + 1]
        pad_space = max(kit.rule(f"{layer}.space") for layer in levels)
        apart = pad + pad_space if units == 2 else -(-2 * (pad + pad_space) // 3)
        pitch = max(pitch, apart)
    step = 2 * kit.grid
    return -(-pitch // step) * step


def tap_heads(units, dummies):
    """the (strip, end) heads of every tap t0 ... tN"""
    last = dummies + units - 1
    taps = [[(dummies, "bottom")]]
    for k in range(1, units):
        end = "top" if k % 2 else "bottom"
        taps.append([(dummies + k - 1, end), (dummies + k, end)])
    taps.append([(last, "top" if units % 2 else "bottom")])
    return taps


def resistor_string(kit, name, width, length, units, dummies, top="metal2", pad=None, ring_width=None):
    """units strips of p+ poly in series between dummies, in a substrate ring; ports t0 ... tN b"""
    check_name(name)
    ring_width = kit.ring_width if ring_width is None else ring_width
    width, length, ring_width = whole(name, NM, width=width, length=length, ring_width=ring_width)
    units, dummies = whole(name, COUNT, units=units, dummies=dummies)
    if pad is not None:
        pad, = whole(name, NM, pad=pad)
    device = kit.device("resistor")
    slots = check_string(kit, name, width, length, units, dummies)
    pad = check_pad(kit, name, top, pad)
    cell = Cell(name, kit)
    first = kit.conductors[0]

    slot_width, slot_length = kit.rule("res.contact_width"), kit.rule("res.contact_length")
    slot_space = kit.rule("res.contact_space")
    li_end = kit.rule(f"{first}.contact_enclosure_end")
    gap = kit.rule("res.silicide_contact_space") if device["silicide_block"] else 0
    head = gap + slot_length + kit.rule("contact.poly_enclosure_end")
    span = slots * slot_width + (slots - 1) * slot_space
    inset = kit.snap_down((width - span) // 2)
    pitch = strip_pitch(kit, width, span + 2 * li_end, pad, top, units)
    strips = units + 2 * dummies
    active = range(dummies, dummies + units)

    # strips, markers, slots and li covers
    covers = {}
    for index in range(strips):
        x0 = index * pitch
        cell.add("poly", x0, -head, x0 + width, length + head)
        cell.add(device["marker"], x0, 0, x0 + width, length)
        # slots start at the marker's edge, or exactly the silicide block's space from it, so that the
        # extracted length equals the marker's
        for end, y0 in (("bottom", -gap - slot_length), ("top", length + gap)):
            for slot in range(slots):
                left = x0 + inset + slot * (slot_width + slot_space)
                cell.add("contact", left, y0, left + slot_width, y0 + slot_length)
            covers[index, end] = cell.add(first, x0 + inset - li_end, y0 - li_end, x0 + inset + span + li_end,
                                          y0 + slot_length + li_end)

    # mcon and metal1 on the heads of the unit strips, unless the covers are metal1 already
    for (index, end), cover in covers.items():
        if index in active and kit.local:
            cell.add_rect("metal1", cover)
            cut_array(cell, kit, "cut0", cover, *enclosures(kit, "cut0", cover.width, cover.height))

    # implants over every strip and head
    strings = Rect(0, -head, (strips - 1) * pitch + width, length + head)
    implant = strings.grow(kit.rule("res_implant.enclosure"))
    short = max(kit.rule("res_implant.width") - min(implant.width, implant.height), 0)
    cell.add_rect(device["res_implant"], implant.grow(kit.snap_up((short + 1) // 2)))
    cell.add_rect(device["implant"], strings.grow(kit.rule("res.implant_enclosure")))
    if device["poly_contact_implant"]:
        cell.add_rect(device["poly_contact_implant"], strings.grow(kit.rule("res.poly_contact_implant_enclosure")))
    if device["silicide_block"]:
        grow = kit.rule("silicide_block.poly_extension")
        cell.add(device["silicide_block"], strings.x0 - grow, 0, strings.x1 + grow, length)

    # joins and port pads beyond the heads
    for tap, heads in enumerate(tap_heads(units, dummies)):
        joined = [covers[place] for place in heads]
        metal = Rect(joined[0].x0, joined[0].y0, joined[-1].x1, joined[-1].y1)
        if len(joined) > 1:
            cell.add_rect("metal1", metal)
        centre = (joined[0].cx + joined[-1].cx) // 2
        x0 = kit.snap_down(centre - pad // 2)
        if heads[0][1] == "bottom":
            rect = Rect(x0, metal.y0 - pad, x0 + pad, metal.y0)
        else:
            rect = Rect(x0, metal.y1, x0 + pad, metal.y1 + pad)
        port_stack(cell, kit, f"t{tap}", "metal1", top, rect)

    # ring clear of the poly by the resistor's diffusion space and by the space between the two implants
    poly_clear = max(kit.rule("res.active_space"), kit.rule("implant.space") + kit.rule("res.implant_enclosure")
                     + kit.rule("implant.active_enclosure"))
    metal_clear = max(kit.rule(f"{first}.space"), kit.rule("metal1.space"))
    inner = strings.grow(poly_clear).union(cell.bbox(kit.conductors).grow(metal_clear))
    metals = draw_ring(cell, kit, "substrate", inner, ring_width)
    cell.port("b", "metal1", metals[0], draw=False)

    # dummy heads tied by li to the ring's li
    bands = contact_bands(kit, inner, ring_width)[1]
    for end in ("bottom", "top"):
        near = covers[dummies - 1, end]
        cell.add(first, bands[2].x0, near.y0, near.x1, near.y1)
        near = covers[strips - dummies, end]
        cell.add(first, near.x0, near.y0, bands[3].x1, near.y1)

    subckt = Subckt(name, tuple(f"t{tap}" for tap in range(units + 1)) + ("b",))
    for unit in range(units):
        subckt.res(kit, f"t{unit}", f"t{unit + 1}", "b", width, length)
    for _ in range(2 * dummies):
        subckt.res(kit, "b", "b", "b", width, length)
    return cell.moved_to_origin(), subckt
