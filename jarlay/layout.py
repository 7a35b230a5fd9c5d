import datetime
import numbers
import string
from dataclasses import dataclass, field

import gdstk

# rebuilt files must be byte-identical, so every library carries this time
TIMESTAMP = datetime.datetime(2026, 1, 1, 0, 0, 0)

ORIENTATIONS = ("R0", "MX", "MY", "R180")
# the GDS property that carries an instance's name, as Magic reads and writes it
INSTANCE_NAME = 61


class LayoutError(ValueError):
    pass


NM = "number of nanometres"
COUNT = "count"

NAME_CHARACTERS = string.ascii_letters + string.digits + "_"
NAME_RULE = "a SPICE, LEF and GDS name holds ASCII letters, digits and underscores only and starts with a letter"


def check_name(name):
    """the cell name, refused unless SPICE, LEF and GDS all take it as it is"""
    if not isinstance(name, str):
        raise ValueError(f"cell name {name!r} is not a string, and {NAME_RULE}")
    if not name:
        raise ValueError(f"the cell name is empty, and {NAME_RULE}")
    for index, character in enumerate(name):
        if character not in (string.ascii_letters if index == 0 else NAME_CHARACTERS):
            raise ValueError(f"cell {name!r}: {character!r} at position {index + 1} is refused, because {NAME_RULE}")
    return name


def binding(needs):
    """the (least value, reason) of needs that binds, the first listed where two are equal"""
    return max(needs, key=lambda need: need[0])


def whole(name, unit, **values):
    """the values as ints, in the order given; a bool, string, float, NaN or infinity is refused by name"""
    checked = []
    for parameter, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise ValueError(f"{name}: {parameter} must be a whole {unit}, not {value!r}")
        checked.append(int(value))
    return checked


def check_grid(kit, name, sizes):
    """each (value, what) of sizes in nm must be a whole number of grid steps"""
    for value, what in sizes:
        if value % kit.grid:
            raise ValueError(f"{name}: {what} {value} nm is off the {kit.grid} nm manufacturing grid")


def inside(name, ring_size):
    """a ring's inside width and height in nm, or None for the default"""
    if ring_size is None:
        return None
    if isinstance(ring_size, (str, bytes)) or not hasattr(ring_size, "__len__") or len(ring_size) != 2:
        raise ValueError(f"{name}: ring_size must be the ring's inside width and height in nm, not {ring_size!r}")
    return tuple(whole(name, NM, **{"ring_size width": ring_size[0], "ring_size height": ring_size[1]}))


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def contains(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and other.x1 <= self.x1 and other.y1 <= self.y1

    def transformed(self, orientation, dx, dy):
        x0, y0, x1, y1 = self.x0, self.y0, self.x1, self.y1
        if orientation in ("MY", "R180"):
            x0, x1 = -x1, -x0
        if orientation in ("MX", "R180"):
            y0, y1 = -y1, -y0
        return Rect(x0 + dx, y0 + dy, x1 + dx, y1 + dy)


@dataclass
class Port:
    name: str
    layer: str
    rect: Rect


@dataclass
class Instance:
    cell: "Cell"
    dx: int
    dy: int
    orientation: str = "R0"
    name: str = None


@dataclass
class Cell:
    name: str
    kit: object
    shapes: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def check(self, *values):
        grid = self.kit.grid
        for value in values:
            if int(value) != value or int(value) % grid:
                raise LayoutError(f"{self.name}: coordinate {value} nm is off the {grid} nm manufacturing grid")

    def add(self, layer, x0, y0, x1, y1):
        """the rectangle, kept unless the kit has no such layer"""
        drawn = self.kit.layer(layer).drawn
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.check(x0, y0, x1, y1)
        if x0 == x1 or y0 == y1:
            raise LayoutError(f"{self.name}: empty {layer} rectangle at ({x0}, {y0})")
        rect = Rect(int(x0), int(y0), int(x1), int(y1))
        if drawn:
            self.shapes.setdefault(layer, []).append(rect)
        return rect

    def add_rect(self, layer, rect):
        return self.add(layer, rect.x0, rect.y0, rect.x1, rect.y1)

    def port(self, name, layer, rect, draw=True):
        if self.kit.layer(layer).pin is None:
            raise LayoutError(f"{self.name}: port {name} on {layer}, which has no pin datatype")
        self.check(rect.x0, rect.y0, rect.x1, rect.y1)
        if draw:
            self.add_rect(layer, rect)
        self.ports.append(Port(name, layer, rect))
        return rect

    def place(self, cell, dx, dy, orientation="R0", name=None):
        if orientation not in ORIENTATIONS:
            raise LayoutError(f"{self.name}: unknown orientation {orientation}")
        self.check(dx, dy)
        self.instances.append(Instance(cell, int(dx), int(dy), orientation, name))

    def flat(self):
        """{layer: [Rect]} with every instance flattened into this cell's coordinates."""
        out = {layer: list(rects) for layer, rects in self.shapes.items()}
        for instance in self.instances:
            for layer, rects in instance.cell.flat().items():
                out.setdefault(layer, []).extend(
                    rect.transformed(instance.orientation, instance.dx, instance.dy) for rect in rects)
        return out

    def bbox(self, layers=None):
        box = None
        for layer, rects in self.flat().items():
            if layers is not None and layer not in layers:
                continue
            for rect in rects:
                box = rect if box is None else box.union(rect)
        if box is None:
            raise LayoutError(f"{self.name}: the cell is empty")
        return box

    def port_map(self):
        found = {}
        for port in self.ports:
            found.setdefault(port.name, []).append(port)
        return found

    def moved_to_origin(self):
        """The same cell shifted so that its bounding box starts at (0, 0)."""
        box = self.bbox()
        if box.x0 == 0 and box.y0 == 0:
            return self
        moved = Cell(self.name, self.kit)
        for layer, rects in self.shapes.items():
            moved.shapes[layer] = [rect.moved(-box.x0, -box.y0) for rect in rects]
        moved.ports = [Port(port.name, port.layer, port.rect.moved(-box.x0, -box.y0)) for port in self.ports]
        moved.instances = [Instance(i.cell, i.dx - box.x0, i.dy - box.y0, i.orientation, i.name)
                           for i in self.instances]
        return moved


def _gds_cell(cell, kit, made):
    if cell.name in made:
        return made[cell.name]
    out = gdstk.Cell(cell.name)
    made[cell.name] = out
    for layer in sorted(cell.shapes):
        number, datatype = kit.layer(layer).gds
        for rect in cell.shapes[layer]:
            out.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                    layer=number, datatype=datatype))
    for instance in cell.instances:
        child = _gds_cell(instance.cell, kit, made)
        rotation = 3.141592653589793 if instance.orientation in ("MY", "R180") else 0
        reflect = instance.orientation in ("MX", "MY")
        reference = gdstk.Reference(child, (instance.dx / 1000, instance.dy / 1000), rotation=rotation,
                                    x_reflection=reflect)
        if instance.name is not None:
            reference.set_gds_property(INSTANCE_NAME, instance.name)
        out.add(reference)
    return out


def write_gds(cell, path):
    """One library per cell, top cell named after it, ports labelled in the top cell."""
    kit = cell.kit
    library = gdstk.Library(name=cell.name, unit=1e-6, precision=1e-9)
    made = {}
    top = _gds_cell(cell, kit, made)
    for port in cell.ports:
        layer = kit.layer(port.layer)
        rect = port.rect
        top.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                layer=layer.pin[0], datatype=layer.pin[1]))
        x, y = kit.snap_down(rect.cx), kit.snap_down(rect.cy)
        top.add(gdstk.Label(port.name, (x / 1000, y / 1000), layer=layer.label[0],
                            texttype=layer.label[1]))
    for gds_cell in made.values():
        library.add(gds_cell)
    library.write_gds(str(path), timestamp=TIMESTAMP)
