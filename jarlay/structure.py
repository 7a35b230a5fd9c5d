import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import gdstk

from . import kit as kits
from . import library
from .layout import INSTANCE_NAME
from .library import PATTERNS, TYPES

SIDES = ("bottom", "top", "left", "right")
BLOCK = "ota"
DESIGNS = Path("designs")


class Finding(Exception):
    """a cell that cannot be judged any further"""


class RecordError(Exception):
    """a sizing record that does not load"""


class Box(NamedTuple):
    x0: int
    y0: int
    x1: int
    y1: int

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def along(self, axis):
        return (self.x0, self.x1) if axis == "x" else (self.y0, self.y1)

    def across(self, axis):
        return (self.y0, self.y1) if axis == "x" else (self.x0, self.x1)

    def polygon(self):
        return gdstk.rectangle((self.x0, self.y0), (self.x1, self.y1))

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)


def box(polygons):
    if isinstance(polygons, gdstk.Polygon):
        polygons = [polygons]
    corners = [polygon.bounding_box() for polygon in polygons]
    return Box(round(min(low[0] for low, _ in corners)), round(min(low[1] for low, _ in corners)),
               round(max(high[0] for _, high in corners)), round(max(high[1] for _, high in corners)))


def um(nm):
    return f"{nm / 1000:.3f}"


def where(rect):
    return f"({um(rect.x0)}, {um(rect.y0)}) um"


def read(path):
    try:
        return gdstk.read_gds(str(path))
    except (OSError, RuntimeError, ValueError) as error:
        raise Finding(f"{path} cannot be read as GDS ({error})") from None


def top_cell(gds, path, name):
    tops = {cell.name: cell for cell in gds.top_level() if isinstance(cell, gdstk.Cell)}
    if name not in tops:
        found = ", ".join(sorted(tops)) or "none"
        raise Finding(f"{path} has no top cell {name} (top cells: {found})")
    return tops[name]


class Layout:
    """the shapes of a top cell, or of one reference to a cell in the coordinates of the cell that holds it,
    flattened, in integer nanometres; where the kit draws the tap and the device diffusion on one GDS layer,
    diffusion gives the implants that each of the two lies inside (True) or outside (False)"""

    def __init__(self, source, scale, kit, diffusion=None):
        self.source = source
        self.scale = scale
        self.kit = kit
        self.diffusion = diffusion or {}
        self.cache = {}

    def polygons(self, layer):
        """every shape of a layer, none where the cell has none"""
        if layer not in self.cache:
            try:
                pair = self.kit.layer(layer).gds
            except kits.KitError as error:
                raise Finding(str(error)) from None
            found = self.source.get_polygons(layer=pair[0], datatype=pair[1]) if pair else []
            self.cache[layer] = [gdstk.Polygon((polygon.points * self.scale).round()) for polygon in found]
        return self.cache[layer]

    def shapes(self, layer):
        found = self.told_apart(layer) if layer in self.diffusion else self.polygons(layer)
        if not found:
            pair = self.kit.layer(layer).gds
            if not pair:
                raise Finding(f"kit {self.kit.name} has no {layer} layer")
            among = f" {implants(self.diffusion[layer])}" if self.diffusion.get(layer) else ""
            raise Finding(f"no {layer} shapes on GDS layer {pair[0]}/{pair[1]}{among}")
        return found

    def cover(self, piece, implant):
        """True inside the implant, False outside it, None partly inside"""
        covered = sum(part.area() for part in gdstk.boolean(piece, self.polygons(implant), "and"))
        if covered < 1:
            return False
        if piece.area() - covered < 1:
            return True
        return None

    def told_apart(self, layer):
        """the pieces of the diffusion layer that the tap and the rows share whose implants are this layer's; a
        piece whose implants are neither's is a finding, because the check cannot place it"""
        pieces = gdstk.boolean(self.polygons(layer), [], "or")
        every = sorted({implant for uses in self.diffusion.values() for implant in uses})
        found = []
        for piece in sorted(pieces, key=box):
            state = {implant: self.cover(piece, implant) for implant in every}
            partly = [implant for implant, inside in state.items() if inside is None]
            if partly:
                raise Finding(f"diffusion at {where(box(piece))} lies partly inside {partly[0]}, so it is "
                              f"{neither(USES[name] for name in self.diffusion)}")
            uses = [name for name, wanted in self.diffusion.items()
                    if all(state[implant] == inside for implant, inside in wanted.items())]
            if not uses:
                options = (f"{USES[name]} ({implants(wanted)})" for name, wanted in self.diffusion.items())
                raise Finding(f"diffusion at {where(box(piece))} lies {implants(state)}, so it is {neither(options)}")
            if layer in uses:
                found.append(piece)
        return found


USES = {"tap": "the ring's tap", "active": "a row's diffusion"}


def neither(options):
    options = list(options)
    if len(options) == 1:
        return f"not {options[0]}"
    return "neither " + " nor ".join(options)


def implants(wanted):
    """inside pplus and outside nplus"""
    return " and ".join(f"{'inside' if inside else 'outside'} {implant}" for implant, inside in wanted.items())


def row_kind(params, origin="the sweep"):
    if params["type"] not in TYPES:
        raise Finding(f"{origin} gives type '{params['type']}', which is neither n nor p")
    return TYPES[params["type"]]


def diffusion_uses(kit, primitive, params, origin="the sweep"):
    """where the kit's tap and active layers share one GDS pair, the implants that tell the ring's tap from the
    rows' diffusion: a ring is a tie of the rows' own kind (a substrate tie around nmos and around a resistor
    string, an NWell tie around pmos) under that kind's tap implant, and a row lies under the device's implant"""
    if primitive not in ("mos", "current_mirror", "diff_pair", "resistor_string"):
        return None
    tap, active = kit.layer("tap").gds, kit.layer("active").gds
    if tap != active:
        return None
    rows = None if primitive == "resistor_string" else row_kind(params, origin)
    ring = kit.device(rows or "nmos")["tap_implant"]
    if rows is None:
        return {"tap": {ring: True} if ring else {}}
    own = kit.device(rows)["implant"]
    if own == ring:
        implant = f"implant {own}" if own else "no implant"
        raise Finding(f"tap and active share GDS layer {tap[0]}/{tap[1]} and the kit gives the {rows} ring and "
                      f"rows {implant} alike, so they cannot be told apart")
    uses = {"tap": {}, "active": {}}
    if ring:
        uses["tap"][ring], uses["active"][ring] = True, False
    if own:
        uses["active"][own], uses["tap"][own] = True, False
    return uses


# guard ring

def ring_chain(kit):
    """cut and conductor layers from the tap up to metal1, in order"""
    chain = [("contact", "cut")]
    for index, conductor in enumerate(kit.conductors):
        chain.append((conductor, "conductor"))
        if conductor == "metal1":
            return chain
        chain.append((kit.cuts[index], "cut"))
    raise Finding(f"kit {kit.name}: metal1 is not in the conductor stack")


def cut_rules(kit, cut):
    if cut == "contact":
        return kit.rule("contact.size"), kit.rule("contact.space"), kit.rule("contact.tap_enclosure_end")
    end = max(kit.rule(f"{cut}.below_enclosure_end"), kit.rule(f"{cut}.above_enclosure_end"))
    return kit.rule(f"{cut}.size"), kit.rule(f"{cut}.space"), end


def side_band(outer, hole, side):
    """the ring's band along one side, corners included; and the axis it runs along"""
    if side == "bottom":
        return Box(outer.x0, outer.y0, outer.x1, hole.y0), "x"
    if side == "top":
        return Box(outer.x0, hole.y1, outer.x1, outer.y1), "x"
    if side == "left":
        return Box(outer.x0, outer.y0, hole.x0, outer.y1), "y"
    return Box(hole.x1, outer.y0, outer.x1, outer.y1), "y"


def merge(intervals, gap):
    """intervals joined where they lie less than gap apart"""
    runs = []
    for low, high in sorted(intervals):
        if runs and low - runs[-1][1] < gap:
            runs[-1][1] = max(runs[-1][1], high)
        else:
            runs.append([low, high])
    return runs


def end_names(axis):
    return ("left", "right") if axis == "x" else ("bottom", "top")


def check_cut_run(layout, kit, layer, side, band, axis):
    """the cuts along one side: no gap that would hold another cut, and reaching both corners"""
    size, space, enclosure = cut_rules(kit, layer)
    cuts = [box(polygon) for polygon in layout.shapes(layer)]
    along = [cut.along(axis) for cut in cuts if cut.overlaps(band)]
    if not along:
        return [f"guard ring {side} side has no {layer}"], None
    runs = merge(along, size + 2 * space)
    findings = [f"guard ring {side} side: {layer} run is broken from {axis} = {um(before[1])} to {um(after[0])} um"
                for before, after in zip(runs, runs[1:])]
    low, high = band.along(axis)
    reach = enclosure + size + space
    start, stop = runs[0][0] - low, high - runs[-1][1]
    for distance, end in zip((start, stop), end_names(axis)):
        if distance >= reach:
            findings.append(f"guard ring {side} side: {layer} run stops {distance} nm from the {end} end "
                            f"(room for another {layer})")
    return findings, (runs[0][0], runs[-1][1])


def check_conductor(layout, layer, side, band, axis, need):
    """one piece of the conductor over the whole run of the cuts beside it"""
    pieces = gdstk.boolean(layout.shapes(layer), band.polygon(), "and")
    if not pieces:
        return [f"guard ring {side} side has no {layer}"]
    if need is None:
        return []
    spans = [box(piece).along(axis) for piece in pieces]
    if any(low <= need[0] and need[1] <= high for low, high in spans):
        return []
    runs = merge(spans, 1)
    gaps = [(before[1], after[0]) for before, after in zip(runs, runs[1:])
            if before[1] < need[1] and after[0] > need[0]]
    if gaps:
        return [f"guard ring {side} side: {layer} is broken from {axis} = {um(low)} to {um(high)} um"
                for low, high in gaps]
    return [f"guard ring {side} side: {layer} does not cover the cuts from {axis} = {um(need[0])} to "
            f"{um(need[1])} um in one piece"]


def ring_hole(layout):
    """the largest space left in the tap's bounding box, which is the inside of the ring"""
    tap = layout.shapes("tap")
    inside = gdstk.boolean(box(tap).polygon(), tap, "not")
    if not inside:
        raise Finding("guard ring: the tap has no opening")
    return box(max(inside, key=lambda polygon: polygon.area()))


def opened(layout, hole):
    """the sides where the inside of the ring reaches the tap's bounding box"""
    outer = box(layout.shapes("tap"))
    reached = {"bottom": hole.y0 <= outer.y0, "top": hole.y1 >= outer.y1,
               "left": hole.x0 <= outer.x0, "right": hole.x1 >= outer.x1}
    return [side for side in SIDES if reached[side]]


def check_ring(layout, kit, primitive, params):
    outer = box(layout.shapes("tap"))
    try:
        hole = ring_hole(layout)
    except Finding as error:
        return [str(error)]
    open_sides = opened(layout, hole)
    if open_sides:
        sides = " and ".join(open_sides) + (" sides" if len(open_sides) > 1 else " side")
        return [f"guard ring is open on the {sides} (no tap across it)"]

    findings = []
    chain = ring_chain(kit)
    for side in SIDES:
        band, axis = side_band(outer, hole, side)
        extents = {}
        for layer, role in chain:
            if role == "cut":
                found, extents[layer] = check_cut_run(layout, kit, layer, side, band, axis)
                findings += found
        for index, (layer, role) in enumerate(chain):
            if role != "conductor":
                continue
            beside = [extents[chain[other][0]] for other in (index - 1, index + 1)
                      if 0 <= other < len(chain) and extents.get(chain[other][0])]
            need = (min(low for low, _ in beside), max(high for _, high in beside)) if beside else None
            findings += check_conductor(layout, layer, side, band, axis, need)
    return findings


# mos rows

def gate_count(primitive, params):
    """active gates of one row, dummies at each of its ends and dummies in its middle"""
    if primitive == "mos":
        return params["fingers"], params["dummies"], 0
    if primitive == "diff_pair":
        return 2 * params["fingers"] // params["rows"], params["dummies"], int(params["rows"] == 1)
    return params["fingers"] * 2 * (params["ratio"] + 1), params["dummies"], 0


def row_count(primitive, params):
    return params["rows"] if primitive == "diff_pair" else 1


def row_axis(strip, gates):
    """x when every gate crosses the strip from bottom to top, y when from left to right"""
    for axis in ("x", "y"):
        if all(gate.across(axis) == strip.across(axis) for gate in gates):
            return axis
    return None


def check_strip(strip, poly, primitive, params):
    active, dummies, middle = gate_count(primitive, params)
    expected = active + 2 * dummies + middle
    name = f"diffusion strip at {where(strip)}"
    gates = [box(piece) for piece in gdstk.boolean(poly, strip.polygon(), "and")]
    if not gates:
        return [f"{name} is crossed by no gate, expected {expected}"]
    axis = row_axis(strip, gates)
    if axis is None:
        return [f"{name}: a gate ends inside the diffusion instead of crossing it"]

    findings = []
    gates.sort(key=lambda gate: gate.along(axis))
    if len(gates) != expected:
        findings.append(f"{name} is crossed by {len(gates)} gates, expected {expected} "
                        f"({active} active, {dummies} {'dummy' if dummies == 1 else 'dummies'} at each end"
                        f"{', 1 dummy in the middle' if middle else ''})")
    low, high = strip.across(axis)
    if high - low != params["width"]:
        findings.append(f"{name} is {high - low} nm wide, expected {params['width']} nm")
    lengths = [gate.along(axis)[1] - gate.along(axis)[0] for gate in gates]
    wrong = [gate for gate, length in zip(gates, lengths) if length != params["length"]]
    if wrong:
        findings.append(f"{name}: {len(wrong)} gates are not {params['length']} nm long "
                        f"(the first at {where(wrong[0])})")
    starts = [gate.along(axis)[0] for gate in gates]
    pitches = [after - before for before, after in zip(starts, starts[1:])]
    if len(set(pitches)) > 1:
        findings.append(f"{name}: gates are not on one pitch (from {min(pitches)} to {max(pitches)} nm)")

    # a missing end gate shows as extra diffusion at that end
    low, high = strip.along(axis)
    first, last = gates[0].along(axis)[0] - low, high - gates[-1].along(axis)[1]
    if first != last:
        ends = end_names(axis)
        end = ends[0] if first > last else ends[1]
        findings.append(f"{name}: gap at the {end} end (first gate {first} nm in from the {ends[0]} end, "
                        f"last gate {last} nm in from the {ends[1]} end)")
    return findings


def check_rows(layout, kit, primitive, params):
    poly = layout.shapes("poly")
    findings = []
    strips = sorted(gdstk.boolean(layout.shapes("active"), [], "or"), key=lambda polygon: box(polygon))
    rows = row_count(primitive, params)
    if len(strips) != rows:
        findings.append(f"{len(strips)} diffusion {'strip' if len(strips) == 1 else 'strips'}, expected {rows}")
    for polygon in strips:
        strip = box(polygon)
        if abs(polygon.area() - strip.area) > 1:
            findings.append(f"diffusion strip at {where(strip)} is not a rectangle")
            continue
        findings += check_strip(strip, poly, primitive, params)
    return findings


# capacitor arrays

def wrong_size(boxes, name, params):
    """a finding for the boxes that are not the parameters' width by length"""
    wrong = [found for found in boxes if (found.x1 - found.x0, found.y1 - found.y0) != (params["width"],
                                                                                        params["length"])]
    if not wrong:
        return []
    return [f"{len(wrong)} {name} are not {params['width']} x {params['length']} nm (the first at {where(wrong[0])})"]


def grid_places(values, name, expected):
    """distinct values, and a finding when there are not the expected number"""
    places = sorted(set(values))
    if len(places) != expected:
        return places, [f"{len(places)} {name} of units, expected {expected}"]
    return places, []


def check_caps(layout, kit, primitive, params):
    marker = kit.device("mim")["marker"]
    units = [box(polygon) for polygon in layout.shapes(marker)]
    rows = PATTERNS[params["pattern"]]
    dummies = params["dummies"]
    findings = wrong_size(units, "units", params)
    columns, found = grid_places([unit.x0 for unit in units], "columns", len(rows[0]) + 2 * dummies)
    findings += found
    lines, found = grid_places([unit.y0 for unit in units], "rows", len(rows) + 2 * dummies)
    findings += found
    present = {(unit.x0, unit.y0) for unit in units}
    for row, y in enumerate(lines):
        for column, x in enumerate(columns):
            if (x, y) not in present:
                findings.append(f"no unit at column {column}, row {row} ({um(x)}, {um(y)}) um")
    if len(units) != len(present):
        findings.append(f"{len(units) - len(present)} units lie on top of others")
    return findings


# resistor strings

def check_strings(layout, kit, primitive, params):
    strips = sorted(box(polygon) for polygon in layout.shapes(kit.device("resistor")["marker"]))
    expected = params["units"] + 2 * params["dummies"]
    findings = []
    if len(strips) != expected:
        findings.append(f"{len(strips)} resistor strips, expected {expected} ({params['units']} units, "
                        f"{params['dummies']} {'dummy' if params['dummies'] == 1 else 'dummies'} at each side)")
    findings += wrong_size(strips, "strips", params)
    pitches = {after.x0 - before.x0 for before, after in zip(strips, strips[1:])}
    if len(pitches) > 1:
        findings.append(f"strips are not on one pitch (from {min(pitches)} to {max(pitches)} nm)")

    # a missing side strip shows as more room between the ring and the strips on that side
    hole = ring_hole(layout)
    if opened(layout, hole):
        findings.append("the dummy strips at the sides cannot be judged, because the guard ring is open")
        return findings
    left, right = strips[0].x0 - hole.x0, hole.x1 - strips[-1].x1
    if left != right:
        side = "left" if left > right else "right"
        findings.append(f"no dummy strip at the {side} side (the strips lie {left} nm from the ring on the left "
                        f"and {right} nm on the right)")
    return findings


CHECKS = {"mos": (check_ring, check_rows), "current_mirror": (check_ring, check_rows),
          "diff_pair": (check_ring, check_rows), "cap_array": (check_caps,),
          "resistor_string": (check_ring, check_strings)}


def judge(source, scale, kit, primitive, params, origin="the sweep"):
    """the findings of one cell's shapes, read from a top cell or from a reference to it"""
    if primitive not in CHECKS:
        return [f"primitive '{primitive}' has no structure check"]
    try:
        layout = Layout(source, scale, kit, diffusion_uses(kit, primitive, params, origin))
    except (Finding, kits.KitError) as error:
        return [str(error)]
    except KeyError as error:
        return [f"{origin} gives no parameter {error} for a {primitive}"]
    findings = []
    for check in CHECKS[primitive]:
        try:
            found = check(layout, kit, primitive, params)
        except Finding as error:
            found = [str(error)]
        except KeyError as error:
            found = [f"{origin} gives no parameter {error} for a {primitive}"]
        # a diffusion that cannot be placed stops both the ring and the row check, so its finding is kept once
        findings += [finding for finding in found if finding not in findings]
    return findings


def check_cell(path, name, kit, primitive, params):
    """the findings of one built cell"""
    if primitive not in CHECKS:
        return [f"primitive '{primitive}' has no structure check"]
    try:
        gds = read(path)
        top = top_cell(gds, path, name)
    except Finding as error:
        return [str(error)]
    return judge(top, gds.unit / 1e-9, kit, primitive, params)


# residue amplifier

def block_record(kit_name, designs=DESIGNS):
    """the kit's amplifier sizing record, None where the kit has none"""
    if not (Path(designs) / f"{BLOCK}_{kit_name}.toml").exists():
        return None
    # imported here, not at the top, because jarlay.blocks.ota loads the primitives; only its record
    # reader is used
    from .blocks import ota
    try:
        return ota.load_record(kit_name, designs)
    except ota.RecordError as error:
        raise RecordError(str(error)) from None


def cell_of(reference):
    """the name of the referenced cell; gdstk keeps only the name where the file does not hold the cell"""
    return reference.cell if isinstance(reference.cell, str) else reference.cell.name


def upright(reference):
    """True where a reference is placed as R0, MX, MY or R180 at unit magnification"""
    quarter = math.degrees(reference.rotation) / 90
    return abs(reference.magnification - 1) < 1e-9 and abs(quarter - round(quarter)) < 1e-9 and round(quarter) % 2 == 0


def check_block(path, kit, record):
    """the findings of the block, each naming the block or one instance in it; every instance is judged on the
    shapes of its own reference in the block's GDS"""
    try:
        gds = read(path)
        top = top_cell(gds, path, BLOCK)
    except Finding as error:
        return [f"{BLOCK}: {error}"]
    scale = gds.unit / 1e-9
    instances = record["instance"]
    findings, placed = [], {}

    # references by instance name
    for reference in top.references:
        x, y = reference.origin
        what = f"the reference to {cell_of(reference)} at ({um(round(x * scale))}, {um(round(y * scale))}) um"
        name = reference.get_gds_property(INSTANCE_NAME)
        if name is None:
            findings.append(f"{BLOCK}: {what} carries no instance name (GDS property {INSTANCE_NAME})")
            continue
        # a GDS string of odd length is padded with a NUL, which gdstk keeps
        name = name.rstrip("\0")
        if name not in instances:
            findings.append(f"{BLOCK}: {what} names instance '{name}', which the sizing record does not hold")
        elif name in placed:
            findings.append(f"{BLOCK}/{name}: {what} carries this instance name too")
        else:
            placed[name] = reference
    if len(top.references) != len(instances):
        findings.append(f"{BLOCK}: the top cell holds {len(top.references)} references for the {len(instances)} "
                        f"instances of the sizing record")

    # each instance on the shapes of its reference
    for name, instance in instances.items():
        where = f"{BLOCK}/{name}"
        reference = placed.get(name)
        if reference is None:
            findings.append(f"{where}: no reference in the top cell carries this instance name")
        elif "cell" not in instance:
            findings.append(f"{where}: the sizing record gives no cell")
        elif cell_of(reference) != instance["cell"]:
            findings.append(f"{where}: the reference is to {cell_of(reference)}, the sizing record gives "
                            f"{instance['cell']}")
        elif isinstance(reference.cell, str):
            findings.append(f"{where}: {path} holds no cell {instance['cell']}")
        elif reference.repetition.size > 1:
            findings.append(f"{where}: the reference is an array of {reference.repetition.size} copies")
        elif not upright(reference):
            findings.append(f"{where}: the reference is turned by {math.degrees(reference.rotation):g} degrees at "
                            f"magnification {reference.magnification:g}, which the check does not judge")
        else:
            found = judge(reference, scale, kit, instance["primitive"], instance["params"], "the sizing record")
            findings += [f"{where}: {text}" for text in found]
    return findings


def gather(paths, points):
    """GDS files to check, and a finding for every path or expected cell that is missing"""
    files, findings = [], []
    for path in map(Path, paths):
        if path.is_dir():
            found = sorted(path.glob("*.gds"))
            stems = {file.stem for file in found}
            findings += [f"{name}: no GDS in {path}" for name in points if name not in stems]
            files += found
        elif path.is_file():
            files.append(path)
        else:
            findings.append(f"{path}: no such file or folder")
    return files, findings


def run(kit_name, paths, out=None, designs=DESIGNS):
    """print every finding; the number of findings and of cells checked"""
    out = out or sys.stdout
    kit = kits.load(kit_name)
    points = library.sweep(kit_name)
    record = block_record(kit_name, designs)
    files, findings = gather(paths, [*points, BLOCK] if record else points)
    for finding in findings:
        print(finding, file=out)
    checked = 0
    for path in files:
        name = path.stem
        if record and name == BLOCK:
            checked += 1
            found = check_block(path, kit, record)
        elif name not in points:
            found = [f"{name}: {path} is not a cell of the {kit_name} sweep"]
        else:
            checked += 1
            found = [f"{name}: {text}" for text in check_cell(path, name, kit, *points[name])]
        for finding in found:
            print(finding, file=out)
        findings += found
    return len(findings), checked


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jarlay.structure",
                                     description="check guard rings, MOS rows, capacitor rings and resistor "
                                                 "strings of built GDS cells and of the cells of the amplifier")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--designs", default=str(DESIGNS), help="folder of the amplifier's sizing records")
    parser.add_argument("paths", nargs="+", metavar="PATH", help="GDS files, or folders holding them")
    args = parser.parse_args(argv)
    try:
        count, checked = run(args.kit, args.paths, designs=args.designs)
    except (kits.KitError, RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except KeyError as error:
        print(f"error: {error.args[0]}", file=sys.stderr)
        return 2
    if count:
        print(f"structure: {count} findings in {checked} cells of kit {args.kit}", file=sys.stderr)
        return 1
    print(f"structure: {checked} cells of kit {args.kit} checked, no finding")
    return 0


if __name__ == "__main__":
    sys.exit(main())
