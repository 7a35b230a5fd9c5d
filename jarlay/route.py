from dataclasses import dataclass

from .layout import Rect
from .primitives.via_stack import cut_array, draw_stack, enclosures


@dataclass
class Placed:
    """an instance of a cell in the block, and its shapes in the block's coordinates"""
    name: str
    cell: object
    dx: int
    dy: int
    orientation: str = "R0"

    def at(self, rect):
        return rect.transformed(self.orientation, self.dx, self.dy)

    @property
    def box(self):
        return self.at(self.cell.bbox())

    def port(self, net):
        ports = self.cell.port_map().get(net)
        if not ports:
            raise ValueError(f"instance {self.name}: cell {self.cell.name} has no port {net}")
        return self.at(ports[0].rect)

    def shapes(self, layer):
        return [self.at(rect) for rect in self.cell.flat().get(layer, [])]

    def net_shapes(self, net):
        """the cell's metal2 and metal3 rectangles joined to a port through cut2, in the cell's coordinates"""
        flat = self.cell.flat()
        ports = self.cell.port_map().get(net)
        if not ports:
            raise ValueError(f"instance {self.name}: cell {self.cell.name} has no port {net}")
        seed = ports[0].rect
        metals = {"metal2": flat.get("metal2", []), "metal3": flat.get("metal3", [])}
        found = {"metal2": [rect for rect in metals["metal2"] if rect.overlaps(seed) or rect.contains(seed)],
                 "metal3": []}
        cuts = flat.get("cut2", [])
        grown = True
        while grown:
            grown = False
            for layer, other in (("metal3", "metal2"), ("metal2", "metal3")):
                for rect in metals[layer]:
                    if rect in found[layer]:
                        continue
                    if any(rect.contains(cut) and any(near.contains(cut) for near in found[other]) for cut in cuts):
                        found[layer].append(rect)
                        grown = True
        return found

    def buses(self, net):
        """the metal2 buses of a port's net, lowest first"""
        found = self.net_shapes(net)["metal2"]
        wide = [rect for rect in found if rect.width >= 4 * rect.height]
        return sorted((self.at(rect) for rect in wide or found), key=lambda rect: (rect.y0, rect.x0))

    def join(self, net):
        """the cell's own metal3 strip that carries a net of a two-row pair"""
        joins = self.net_shapes(net)["metal3"]
        if not joins:
            raise ValueError(f"instance {self.name}: no metal3 strip carries port {net}")
        return self.at(max(joins, key=lambda rect: rect.height))

    def band(self, side):
        """the guard ring's metal1 band on the top or bottom side, in the block"""
        bottom = self.cell.port_map()["b"][0].rect
        bands = [self.at(rect) for rect in self.cell.flat()["metal1"]
                 if (rect.x0, rect.x1, rect.height) == (bottom.x0, bottom.x1, bottom.height)]
        return max(bands, key=lambda rect: rect.y0) if side == "top" else min(bands, key=lambda rect: rect.y0)


class Router:
    """wires on the kit's tracks: the vertical metal carries columns, the horizontal one rows"""

    def __init__(self, cell, kit):
        self.cell, self.kit = cell, kit
        tracks = {track.direction: track for track in kit.tracks.values()}
        self.vertical, self.horizontal = tracks["vertical"], tracks["horizontal"]
        self.columns = []

    def width(self, track, supply):
        return track.supply if supply else track.signal

    def snap(self, *values):
        """values on the grid, rounded towards zero so that images about the axis stay images"""
        return [self.kit.snap_down(value) if value >= 0 else -self.kit.snap_down(-value) for value in values]

    def column(self, x, y0, y1, supply=False):
        x, y0, y1 = self.snap(x, y0, y1)
        half = self.width(self.vertical, supply) // 2
        rect = self.cell.add(self.vertical.layer, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)
        self.columns.append(rect)
        return rect

    def free(self, rect, shapes=()):
        """whether rect on the vertical metal keeps the metal's space from every column and from shapes"""
        space = self.kit.rule(f"{self.vertical.layer}.space")
        grown = rect.grow(space)
        return not any(grown.overlaps(other) for other in list(self.columns) + list(shapes))

    def row(self, y, x0, x1, supply=False):
        y, x0, x1 = self.snap(y, x0, x1)
        half = self.width(self.horizontal, supply) // 2
        return self.cell.add(self.horizontal.layer, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)

    def via(self, lower, upper, rect):
        """the cut array between two neighbouring conductors over rect, which both of them cover"""
        cut = self.kit.cut_between(lower, upper)
        return cut_array(self.cell, self.kit, cut, rect, *enclosures(self.kit, cut, rect.width, rect.height))

    def cross(self, x, y, column_supply=False, row_supply=False):
        """a via where a column and a row cross"""
        x, y = self.snap(x, y)
        # a wire may end at the crossing, so the cuts stay inside the narrower of the two widths, except
        # where both are supply wires
        half_x = self.width(self.vertical, column_supply) // 2
        half_y = self.width(self.horizontal, row_supply) // 2
        if not (column_supply and row_supply):
            half_x = half_y = min(half_x, half_y)
        lower, upper = sorted((self.vertical.layer, self.horizontal.layer), key=self.kit.conductors.index)
        self.via(lower, upper, Rect(x - half_x, y - half_y, x + half_x, y + half_y))

    def land(self, x, bus, supply=False):
        """a via from a column at x down to a metal2 bus of a cell"""
        x, = self.snap(x)
        half = self.width(self.vertical, supply) // 2
        rect = Rect(max(x - half, bus.x0), bus.y0, min(x + half, bus.x1), bus.y1)
        self.via("metal2", self.vertical.layer, rect)

    def drop(self, x, y, bus, supply=False, cross=True):
        """a column from a row at y down or up to a bus, with its two vias"""
        self.column(x, y, bus.cy, supply)
        self.land(x, bus, supply)
        if cross:
            self.cross(x, y, supply)

    def stack(self, bottom, top, rect):
        draw_stack(self.cell, self.kit, bottom, top, rect)
