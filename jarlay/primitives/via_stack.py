from ..circuit import Subckt
from ..layout import NM, Cell, Rect, whole


def cut_count(kit, cut, length, enclosure, spacing=None):
    size = kit.rule(f"{cut}.size") if cut != "contact" else kit.rule("contact.size")
    space = spacing if spacing is not None else kit.rule(f"{cut}.space" if cut != "contact" else "contact.space")
    room = length - 2 * enclosure
    if room < size:
        return 0, size, space
    return (room + space) // (size + space), size, space


def cut_array(cell, kit, cut, rect, enclosure_x, enclosure_y, name=None, spacing=None):
    """The largest legal, centred array of cuts in rect, kept enclosure_x and enclosure_y inside it; spacing,
    when given, holds for the whole array"""
    nx, size, space = cut_count(kit, cut, rect.width, enclosure_x, spacing)
    ny, _, _ = cut_count(kit, cut, rect.height, enclosure_y, spacing)
    threshold, wide = kit.arrays.get(cut, (0, space))
    if spacing is None and threshold and min(nx, ny) > threshold:
        nx, size, space = cut_count(kit, cut, rect.width, enclosure_x, wide)
        ny, _, _ = cut_count(kit, cut, rect.height, enclosure_y, wide)
    if nx == 0 or ny == 0:
        rule = kit.cite(f"{cut}.size" if cut != "contact" else "contact.size")
        raise ValueError(f"{name or cell.name}: no {cut} fits in {rect.width} x {rect.height} nm with enclosures "
                         f"{enclosure_x} and {enclosure_y} nm (rule {rule})")
    span_x = nx * size + (nx - 1) * space
    span_y = ny * size + (ny - 1) * space
    x0 = rect.x0 + kit.snap_down((rect.width - span_x) // 2)
    y0 = rect.y0 + kit.snap_down((rect.height - span_y) // 2)
    cuts = []
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            cuts.append(cell.add(cut, x, y, x + size, y + size))
    return cuts


def local_cuts(cell, kit, rect, enclosure_x, enclosure_y):
    """cuts from the local interconnect up to metal1; none where the kit's contacts land on metal1"""
    if not kit.local:
        return []
    return cut_array(cell, kit, "cut0", rect, enclosure_x, enclosure_y)


def enclosures(kit, cut, width, height):
    """x and y enclosure of a cut by both of its layers; the larger one-direction value goes on the longer side"""
    side = max(kit.rule(f"{cut}.below_enclosure"), kit.rule(f"{cut}.above_enclosure"))
    end = max(kit.rule(f"{cut}.below_enclosure_end"), kit.rule(f"{cut}.above_enclosure_end"))
    return (end, side) if width > height else (side, end)


def check_metal(kit, layer, width, height, name):
    if min(width, height) < kit.rule(f"{layer}.width"):
        raise ValueError(f"{name}: {layer} {width} x {height} nm is narrower than "
                         f"{kit.rule(f'{layer}.width')} nm (rule {kit.cite(f'{layer}.width')})")
    if width * height < kit.rule(f"{layer}.area"):
        raise ValueError(f"{name}: {layer} {width} x {height} nm is smaller than "
                         f"{kit.rule(f'{layer}.area') / 1e6:g} um2 (rule {kit.cite(f'{layer}.area')})")


def draw_stack(cell, kit, bottom, top, rect):
    """metal on every level from bottom to top over rect, each cut level filled"""
    levels = kit.conductors
    if not isinstance(bottom, str) or not isinstance(top, str) or bottom not in levels or top not in levels:
        raise ValueError(f"{cell.name}: via stack from {bottom} to {top}: both must be conductors of kit {kit.name}")
    low, high = levels.index(bottom), levels.index(top)
    if high <= low:
        raise ValueError(f"{cell.name}: via stack from {bottom} to {top}: the top must lie above the bottom")
    for index in range(low, high + 1):
        check_metal(kit, levels[index], rect.width, rect.height, cell.name)
        cell.add_rect(levels[index], rect)
    for index in range(low, high):
        cut = kit.cuts[index]
        cut_array(cell, kit, cut, rect, *enclosures(kit, cut, rect.width, rect.height))


def via_stack(kit, bottom, top, width, height):
    width, height = whole("via_stack", NM, width=width, height=height)
    name = f"via_stack_{bottom}_{top}_w{width}_h{height}"
    cell = Cell(name, kit)
    cell.check(width, height)
    rect = Rect(0, 0, width, height)
    draw_stack(cell, kit, bottom, top, rect)
    cell.port("a", top, rect, draw=False)
    return cell, Subckt(name, ("a",))
