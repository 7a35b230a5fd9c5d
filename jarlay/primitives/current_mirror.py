from ..circuit import Subckt
from ..layout import COUNT, Cell, Rect, check_name, whole
from .mos import (PAD_NM, bus_ports, check_device, draw_row, dummy_devices, finish, parse_type,
                  row_parameters)
from .via_stack import cut_array

MAX_RATIO = 8


def unit_pattern(ratio):
    """output units on both sides of two reference units"""
    return ["out"] * ratio + ["ref", "ref"] + ["out"] * ratio


def current_mirror(kit, name, type, width, length, fingers, ratio, dummies, top="metal2",
                   ring_width=None, ring_size=None):
    """reference and output units in one row, the reference diode-connected; ports ref out s b"""
    check_name(name)
    width, length, fingers, dummies, ring_width, ring_size = row_parameters(kit, name, width, length, fingers, dummies,
                                                                            ring_width, ring_size)
    ratio, = whole(name, COUNT, ratio=ratio)
    kind = parse_type(name, type)
    if not 1 <= ratio <= MAX_RATIO:
        raise ValueError(f"{name}: ratio {ratio} is not a whole number of output units per reference unit "
                         f"from 1 to {MAX_RATIO}")
    if fingers < 2 or fingers % 2:
        raise ValueError(f"{name}: fingers per unit {fingers} must be even and at least 2, so that every unit "
                         f"starts and ends on a shared source")
    check_device(kit, name, kind, width, length, fingers, dummies)
    if not isinstance(top, str) or top not in PAD_NM:
        raise ValueError(f"{name}: port metal '{top}' is not one of {', '.join(PAD_NM)}")
    cell = Cell(name, kit)
    columns = ["s"]
    for unit in unit_pattern(ratio):
        columns += [unit, "s"] * (fingers // 2)
    pad = PAD_NM[top]
    row = draw_row(cell, kit, kind, width, length, columns, dummies, ["ref", "out", "s"], (top, pad))

    bus_ports(cell, kit, row, top, pad)

    # diode: a metal2 strap right of the row from the gate bus up to the reference bus
    strap_width = kit.rule("cut1.size") + 2 * kit.rule("cut1.above_enclosure")
    x0 = row.buses["ref"].x1 + kit.rule("metal2.space")
    extra = kit.rule("cut1.above_enclosure_end") - kit.rule("cut1.above_enclosure")
    strap = Rect(x0, row.gate_bus.y0 - extra, x0 + strap_width, row.buses["ref"].y1)
    cell.add_rect("metal2", strap)
    row.buses["ref"] = Rect(row.buses["ref"].x0, row.buses["ref"].y0, strap.x1, row.buses["ref"].y1)
    landing = Rect(strap.x0, row.gate_bus.y0, strap.x1, row.gate_bus.y1)
    extra = kit.rule("cut1.below_enclosure_end") - kit.rule("cut1.above_enclosure")
    row.gate_bus = Rect(row.gate_bus.x0, row.gate_bus.y0, strap.x1 + extra, row.gate_bus.y1)
    cut_array(cell, kit, "cut1", landing, kit.rule("cut1.above_enclosure"), kit.rule("cut1.below_enclosure"))
    finish(cell, kit, kind, row, ring_width, ring_size)

    subckt = Subckt(name, ("ref", "out", "s", "b"))
    units = unit_pattern(ratio)
    subckt.mos(kit, kind, "ref", "ref", "s", "b", width * fingers * units.count("ref"), length,
               fingers * units.count("ref"))
    subckt.mos(kit, kind, "out", "ref", "s", "b", width * fingers * units.count("out"), length,
               fingers * units.count("out"))
    dummy_devices(subckt, kit, kind, ("s", "s"), width, length, dummies)
    return cell.moved_to_origin(), subckt
