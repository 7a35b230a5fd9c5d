def _rect(rect):
    return f"RECT {rect.x0 / 1000:.3f} {rect.y0 / 1000:.3f} {rect.x1 / 1000:.3f} {rect.y1 / 1000:.3f} ;"


def lef_text(cell):
    """CLASS BLOCK abstract; the cell must already start at (0, 0)"""
    kit = cell.kit
    box = cell.bbox()
    if (box.x0, box.y0) != (0, 0):
        raise ValueError(f"{cell.name}: the LEF is written from a cell whose bounding box starts at the origin")
    metals = [layer for layer in kit.conductors]
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  SIZE {box.x1 / 1000:.3f} BY {box.y1 / 1000:.3f} ;"]
    pinned = set()
    for name, ports in cell.port_map().items():
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", "    USE SIGNAL ;", "    PORT"]
        for port in ports:
            lines += [f"      LAYER {kit.layer(port.layer).lef} ;", f"        {_rect(port.rect)}"]
            pinned.add((port.layer, port.rect))
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    flat = cell.flat()
    for layer in metals:
        rects = sorted({rect for rect in flat.get(layer, []) if (layer, rect) not in pinned},
                       key=lambda r: (r.x0, r.y0, r.x1, r.y1))
        if rects:
            lines.append(f"    LAYER {kit.layer(layer).lef} ;")
            lines += [f"      {_rect(rect)}" for rect in rects]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(cell, path):
    path.write_text(lef_text(cell))
