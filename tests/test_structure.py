import ast
import io
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from jarlay import kit as kits
from jarlay import library, structure, views
from jarlay.blocks import ota

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
# kits whose amplifier has a sizing record, as in the Makefile
BLOCK_KITS = ("sky130",)
DESIGNS = ROOT / "designs"


class Case:
    """the cells and GDS layers that the tests of one kit use"""

    def __init__(self, kit, **cells):
        self.kit = kit
        self.sweep = library.sweep(kit)
        self.cells = cells
        table = kits.load(kit)
        layers = {name: layer.gds for name, layer in table.layers.items()}
        self.tap, self.active, self.poly, self.contact, self.metal1, self.pplus = (
            layers[name] for name in ("tap", "active", "poly", "contact", "metal1", "pplus"))
        self.mim, self.res_body = layers["mim"], layers["res_body"]
        self.ring_implant = layers[table.device("nmos")["tap_implant"]]
        self.row_implant = layers[table.device("pmos")["implant"]]
        top = table.conductors.index("metal1")
        self.ring_layers = {layers[name] for name in ["tap", "contact"] + table.conductors[:top + 1]
                            + table.cuts[:top]}
        self.shared = self.tap == self.active
        self.__dict__.update(cells)

    def params(self, name):
        return self.sweep[name][1]


def pick(kit, primitive, **wanted):
    """the first sweep cell of a primitive whose parameters include wanted"""
    for name, (kind, params) in library.sweep(kit).items():
        if kind == primitive and all(params.get(key) == value for key, value in wanted.items()):
            return name
    raise LookupError(f"no {primitive} with {wanted} in the {kit} sweep")


def cases(kit):
    return Case(kit, mos=pick(kit, "mos", type="n", fingers=4, dummies=2, ring_width=None),
                pmos=pick(kit, "mos", type="p", fingers=3, dummies=2, ring_width=None),
                mirror=pick(kit, "current_mirror", type="n", ratio=2, dummies=2, ring_width=None),
                pair=pick(kit, "diff_pair", type="p", fingers=8, rows=2, dummies=1),
                one_row=pick(kit, "diff_pair", fingers=4, rows=1, dummies=1),
                caps=pick(kit, "cap_array", pattern="1:3", dummies=1),
                string=pick(kit, "resistor_string", units=4, dummies=1))


CASES = {kit: cases(kit) for kit in KITS}
FAMILIES = {"mos": "devices", "pmos": "devices", "mirror": "devices", "pair": "devices", "one_row": "devices",
            "caps": "passives", "string": "passives"}


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """the GDS folder of a kit, with the families asked for built into it; the family block is the amplifier"""
    out = tmp_path_factory.mktemp("views")
    done = {}

    def make(kit, *families):
        for family in families:
            if (kit, family) not in done and family == "block":
                ota.write(kit, out, DESIGNS)
                done[kit, family] = 0
            elif (kit, family) not in done:
                cells = [word for name in library.family(kit, family) for word in ("--cell", name)]
                done[kit, family] = views.main(["--kit", kit, "--out", str(out), *cells])
            assert done[kit, family] == 0, f"the {family} of {kit} do not build"
        return out / kit / "gds"

    return make


def every_family(kit):
    return ("devices", "passives", "block") if kit in BLOCK_KITS else ("devices", "passives")


def gds_of(build, case, role):
    """the built GDS of one of the case's cells"""
    return build(case.kit, FAMILIES[role]) / f"{case.cells[role]}.gds"


def findings(kit, *paths):
    out = io.StringIO()
    count, _ = structure.run(kit, [str(path) for path in paths], out, DESIGNS)
    lines = out.getvalue().splitlines()
    assert count == len(lines)
    return lines


def nm(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)


def um(value):
    return f"{value / 1000:.3f}"


def on(polygon, pair):
    return (polygon.layer, polygon.datatype) == pair


def rectangle(box, pair):
    x0, y0, x1, y1 = box
    return gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=pair[0], datatype=pair[1])


def edited(build, case, tmp_path, role, change):
    """a copy of one built cell with change(top cell) applied"""
    name = case.cells[role]
    gds = gdstk.read_gds(str(gds_of(build, case, role)))
    change(next(cell for cell in gds.cells if cell.name == name))
    path = tmp_path / f"{name}.gds"
    gds.write_gds(str(path))
    return path


def ring_sides(top, case):
    """the tap polygons that reach the outer edge of the ring"""
    taps = [polygon for polygon in top.polygons if on(polygon, case.tap)]
    boxes = [nm(polygon) for polygon in taps]
    edges = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    return [polygon for polygon in taps if any(nm(polygon)[index] == edges[index] for index in range(4))]


def vertical(polygons):
    return [polygon for polygon in polygons if nm(polygon)[3] - nm(polygon)[1] > nm(polygon)[2] - nm(polygon)[0]]


def horizontal(polygons):
    return [polygon for polygon in polygons if nm(polygon)[2] - nm(polygon)[0] > nm(polygon)[3] - nm(polygon)[1]]


def strips(top, case):
    """the rows' diffusion strips, bottom first"""
    ring = {nm(polygon) for polygon in ring_sides(top, case)}
    return sorted((polygon for polygon in top.polygons if on(polygon, case.active) and nm(polygon) not in ring),
                  key=lambda polygon: (nm(polygon)[1], nm(polygon)[0]))


def gates(top, case, row=0):
    """gates crossing one diffusion strip, counted from the bottom, left to right"""
    strip = nm(strips(top, case)[row])
    crossing = [polygon for polygon in top.polygons if on(polygon, case.poly)
                and nm(polygon)[1] <= strip[1] and nm(polygon)[3] >= strip[3]]
    return sorted(crossing, key=lambda polygon: nm(polygon)[0])


def cut_side(top, case, side):
    """removes every ring shape within the left or right tap side"""
    sides = sorted(vertical(ring_sides(top, case)), key=nm)
    tap = nm(sides[0] if side == "left" else sides[-1])
    top.remove(*[polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) in case.ring_layers
                 and tap[0] <= nm(polygon)[0] and nm(polygon)[2] <= tap[2]])


def notch(top, case, side):
    """a bite out of the outer edge of one tap side, leaving the ring closed"""
    sides = sorted(vertical(ring_sides(top, case)), key=nm)
    target = sides[0] if side == "left" else sides[-1]
    x0, y0, x1, y1 = nm(target)
    middle = (y0 + y1) // 2
    edge = x0 if side == "left" else x1 - 100
    top.remove(target)
    top.add(*gdstk.boolean(target, rectangle((edge, middle - 500, edge + 100, middle + 500), case.tap), "not",
                           layer=case.tap[0], datatype=case.tap[1]))


# passes

@pytest.mark.parametrize("kit", KITS)
def test_every_built_cell_passes(build, capsys, kit):
    folder = build(kit, *every_family(kit))
    assert structure.main(["--kit", kit, "--designs", str(DESIGNS), str(folder)]) == 0
    out = capsys.readouterr().out.splitlines()
    count = len(CASES[kit].sweep) + (kit in BLOCK_KITS)
    assert out == [f"structure: {count} cells of kit {kit} checked, no finding"]


# planted faults in copies of built cells

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("role", ["mos", "mirror"])
def test_ring_side_removed(build, tmp_path, kit, role):
    case = CASES[kit]
    path = edited(build, case, tmp_path, role, lambda top: cut_side(top, case, "left"))
    assert findings(kit, path) == [f"{case.cells[role]}: guard ring is open on the left side (no tap across it)"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cut, bitten", [("left", "right"), ("right", "left")])
def test_open_side_beside_a_notch(build, tmp_path, kit, cut, bitten):
    case = CASES[kit]

    def change(top):
        notch(top, case, bitten)
        cut_side(top, case, cut)

    path = edited(build, case, tmp_path, "mos", change)
    assert findings(kit, path) == [f"{case.mos}: guard ring is open on the {cut} side (no tap across it)"]


@pytest.mark.parametrize("kit", KITS)
def test_ring_metal_gap(build, tmp_path, kit):
    case = CASES[kit]

    def change(top):
        side = nm(min(horizontal(ring_sides(top, case)), key=lambda polygon: nm(polygon)[1]))
        metal = [polygon for polygon in top.polygons if on(polygon, case.metal1)
                 and side[1] <= nm(polygon)[1] and nm(polygon)[3] <= side[3]]
        bottom = max(metal, key=lambda polygon: nm(polygon)[2] - nm(polygon)[0])
        x0, y0, x1, y1 = nm(bottom)
        middle = (x0 + x1) // 2
        top.remove(bottom)
        top.add(rectangle((x0, y0, middle - 500, y1), case.metal1), rectangle((middle + 500, y0, x1, y1), case.metal1))

    lines = findings(kit, edited(build, case, tmp_path, "mos", change))
    assert len(lines) == 1 and lines[0].startswith(f"{case.mos}: guard ring bottom side: metal1 is broken from x = ")


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("which, says", [("middle", "guard ring bottom side: contact run is broken from x = "),
                                         ("first", "guard ring bottom side: contact run stops ")])
def test_ring_contact_missing(build, tmp_path, kit, which, says):
    case = CASES[kit]

    def change(top):
        contacts = [polygon for polygon in top.polygons if on(polygon, case.contact)]
        lowest = min(nm(polygon)[1] for polygon in contacts)
        row = sorted((polygon for polygon in contacts if nm(polygon)[1] == lowest), key=nm)
        top.remove(row[len(row) // 2] if which == "middle" else row[0])

    lines = findings(kit, edited(build, case, tmp_path, "mos", change))
    assert any(line.startswith(f"{case.mos}: {says}") for line in lines)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_gate_removed(build, tmp_path, kit, end):
    case = CASES[kit]
    params = case.params(case.mirror)
    expected = params["fingers"] * 2 * (params["ratio"] + 1) + 2 * params["dummies"]
    path = edited(build, case, tmp_path, "mirror", lambda top: top.remove(gates(top, case)[0 if end == "left" else -1]))
    lines = findings(kit, path)
    assert any(f"{case.mirror}: diffusion strip at " in line and f"crossed by {expected - 1} gates, expected {expected}"
               in line for line in lines)
    assert any(f"gap at the {end} end" in line for line in lines)
    assert len(lines) == 2


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("row, end", [(0, "left"), (1, "right")])
def test_pair_dummy_removed(build, tmp_path, kit, row, end):
    case = CASES[kit]
    params = case.params(case.pair)
    expected = 2 * params["fingers"] // params["rows"] + 2 * params["dummies"]
    path = edited(build, case, tmp_path, "pair",
                  lambda top: top.remove(gates(top, case, row)[0 if end == "left" else -1]))
    lines = findings(kit, path)
    assert len(lines) == 2
    assert f"crossed by {expected - 1} gates, expected {expected}" in lines[0]
    assert f"gap at the {end} end" in lines[1]
    assert lines[1].startswith(lines[0].split(" is crossed")[0] + ":")


@pytest.mark.parametrize("kit", KITS)
def test_one_row_pair_middle_dummy_removed(build, tmp_path, kit):
    case = CASES[kit]
    params = case.params(case.one_row)
    expected = 2 * params["fingers"] + 2 * params["dummies"] + 1
    assert findings(kit, gds_of(build, case, "one_row")) == []

    def change(top):
        row = gates(top, case)
        assert len(row) == expected
        top.remove(row[expected // 2])

    lines = findings(kit, edited(build, case, tmp_path, "one_row", change))
    dummies = f"{params['dummies']} {'dummy' if params['dummies'] == 1 else 'dummies'}"
    assert len(lines) == 2
    assert lines[0].endswith(f"is crossed by {expected - 1} gates, expected {expected} "
                             f"({2 * params['fingers']} active, {dummies} at each end, 1 dummy in the middle)")
    assert "gates are not on one pitch" in lines[1]


@pytest.mark.parametrize("kit", KITS)
def test_pair_row_missing(build, tmp_path, kit):
    case = CASES[kit]
    path = edited(build, case, tmp_path, "pair", lambda top: top.remove(strips(top, case)[-1]))
    assert findings(kit, path) == [f"{case.pair}: 1 diffusion strip, expected 2"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("shift", [10, -10])
def test_gate_off_pitch(build, tmp_path, kit, shift):
    case = CASES[kit]
    pitch = []

    def change(top):
        row = gates(top, case)
        pitch.append(nm(row[1])[0] - nm(row[0])[0])
        row[1].translate(shift / 1000, 0)

    lines = findings(kit, edited(build, case, tmp_path, "mos", change))
    assert len(lines) == 1
    assert lines[0].endswith(f"gates are not on one pitch (from {pitch[0] - 10} to {pitch[0] + 10} nm)")


# diffusion shared by the tap and the rows

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("role", ["mos", "pmos"])
@pytest.mark.parametrize("reach", ["5 nm in", "5 nm short"])
def test_diffusion_partly_under_an_implant(build, tmp_path, kit, role, reach):
    """pplus over the bottom 5 nm, or over all but the top 5 nm, of the nmos row or of the pmos ring's right side"""
    case = CASES[kit]
    piece = []

    def change(top):
        if role == "mos":
            target = nm(strips(top, case)[0])
            piece.append(target)
        else:
            target = nm(max(vertical(ring_sides(top, case)), key=nm))
            piece.append(nm(gdstk.boolean(ring_sides(top, case), [], "or")[0]))
        x0, y0, x1, y1 = target
        edge = y0 + 5 if reach == "5 nm in" else y1 - 5
        top.add(rectangle((x0 - 100, y0 - 100, x1 + 100, edge), case.pplus))

    lines = findings(kit, edited(build, case, tmp_path, role, change))
    if not case.shared:
        assert lines == []
        return
    x0, y0 = piece[0][:2]
    assert lines == [f"{case.cells[role]}: diffusion at ({um(x0)}, {um(y0)}) um lies partly inside pplus, so it is "
                     f"neither the ring's tap nor a row's diffusion"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("role, implant, says", [("mos", "ring_implant", "no tap shapes on GDS layer {} inside pplus"),
                                                 ("pmos", "row_implant", "no active shapes on GDS layer {} inside "
                                                                         "pplus")])
def test_implant_removed(build, tmp_path, kit, role, implant, says):
    case = CASES[kit]
    pair = getattr(case, implant)
    lines = findings(kit, edited(build, case, tmp_path, role,
                                 lambda top: top.remove(*[p for p in top.polygons if on(p, pair)])))
    if not case.shared:
        assert lines == []
        return
    assert f"{case.cells[role]}: {says.format(f'{case.tap[0]}/{case.tap[1]}')}" in lines


@pytest.mark.parametrize("kit", KITS)
def test_stray_diffusion_beside_a_string(build, tmp_path, kit):
    case = CASES[kit]
    where = []

    def change(top):
        x0, y0 = nm(gdstk.boolean(ring_sides(top, case), [], "or")[0])[:2]
        where.append((x0 - 5000, y0))
        top.add(rectangle((x0 - 5000, y0, x0 - 4000, y0 + 1000), case.active))

    lines = findings(kit, edited(build, case, tmp_path, "string", change))
    if not case.shared:
        assert lines == []
        return
    x0, y0 = where[0]
    assert lines == [f"{case.string}: diffusion at ({um(x0)}, {um(y0)}) um lies outside pplus, so it is not the "
                     f"ring's tap (inside pplus)"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("change, says", [({"type": "x"}, "the sweep gives type 'x', which is neither n nor p"),
                                          ({"type": None}, "the sweep gives no parameter 'type' for a mos")])
def test_garbled_type(build, kit, change, says):
    """the type tells the ring from the rows only where they share a layer; elsewhere the check does not read it"""
    case = CASES[kit]
    primitive, params = case.sweep[case.mos]
    params = {**params, **change}
    if params["type"] is None:
        del params["type"]
    found = structure.check_cell(gds_of(build, case, "mos"), case.mos, kits.load(kit), primitive, params)
    assert found == ([says] if case.shared else [])


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("shared", [False, True])
def test_ring_and_rows_of_one_implant(kit, shared):
    with open(kits.KITS / f"{kit}.toml", "rb") as handle:
        table = tomllib.load(handle)
    if shared:
        table["layers"]["tap"]["gds"] = table["layers"]["active"]["gds"]
    else:
        table["layers"]["tap"]["gds"] = [63, 0]
    nmos = table["devices"]["nmos"]
    nmos["implant"] = nmos["tap_implant"]
    kit_table = kits.Kit(kit, table)
    if not shared:
        assert structure.diffusion_uses(kit_table, "mos", {"type": "n"}) is None
        return
    with pytest.raises(structure.Finding, match="the kit gives the nmos ring and rows implant pplus alike, so they "
                                                "cannot be told apart"):
        structure.diffusion_uses(kit_table, "mos", {"type": "n"})


# capacitor arrays

def units(top, case):
    """MiM units, bottom row first, left to right"""
    return sorted((polygon for polygon in top.polygons if on(polygon, case.mim)), key=lambda p: (nm(p)[1], nm(p)[0]))


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("which, column, row", [(0, 0, 0), (-1, 5, 3), (7, 1, 1)],
                         ids=["lower left", "upper right", "active"])
def test_cap_unit_removed(build, tmp_path, kit, which, column, row):
    case = CASES[kit]
    lines = findings(kit, edited(build, case, tmp_path, "caps", lambda top: top.remove(units(top, case)[which])))
    assert len(lines) == 1
    assert lines[0].startswith(f"{case.caps}: no unit at column {column}, row {row} (")


@pytest.mark.parametrize("kit", KITS)
def test_cap_dummy_column_removed(build, tmp_path, kit):
    case = CASES[kit]

    def change(top):
        left = min(nm(polygon)[0] for polygon in units(top, case))
        top.remove(*[polygon for polygon in units(top, case) if nm(polygon)[0] == left])

    assert findings(kit, edited(build, case, tmp_path, "caps", change)) == [f"{case.caps}: 5 columns of units, "
                                                                           f"expected 6"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("grow", [5, -5])
def test_cap_unit_of_another_size(build, tmp_path, kit, grow):
    case = CASES[kit]
    params = case.params(case.caps)

    def change(top):
        unit = units(top, case)[3]
        x0, y0, x1, y1 = nm(unit)
        top.remove(unit)
        top.add(rectangle((x0, y0, x1 + grow, y1), case.mim))

    lines = findings(kit, edited(build, case, tmp_path, "caps", change))
    assert len(lines) == 1
    assert lines[0].startswith(f"{case.caps}: 1 units are not {params['width']} x {params['length']} nm (the first at ")


# resistor strings

def bodies(top, case):
    return sorted((polygon for polygon in top.polygons if on(polygon, case.res_body)), key=nm)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("side", ["left", "right"])
def test_string_dummy_removed(build, tmp_path, kit, side):
    case = CASES[kit]

    def change(top):
        strip = bodies(top, case)[0 if side == "left" else -1]
        x0, x1 = nm(strip)[0], nm(strip)[2]
        top.remove(strip, *[polygon for polygon in top.polygons if on(polygon, case.poly)
                            and x0 <= nm(polygon)[0] and nm(polygon)[2] <= x1])

    lines = findings(kit, edited(build, case, tmp_path, "string", change))
    assert lines[0] == f"{case.string}: 5 resistor strips, expected 6 (4 units, 1 dummy at each side)"
    assert lines[1].startswith(f"{case.string}: no dummy strip at the {side} side (the strips lie ")
    assert len(lines) == 2


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("shift", [10, -10])
def test_string_strip_off_pitch(build, tmp_path, kit, shift):
    case = CASES[kit]
    lines = findings(kit, edited(build, case, tmp_path, "string",
                                 lambda top: bodies(top, case)[2].translate(shift / 1000, 0)))
    assert len(lines) == 1 and lines[0].startswith(f"{case.string}: strips are not on one pitch (from ")


@pytest.mark.parametrize("kit", KITS)
def test_string_in_an_open_ring(build, tmp_path, kit):
    case = CASES[kit]
    lines = findings(kit, edited(build, case, tmp_path, "string", lambda top: cut_side(top, case, "right")))
    assert lines == [f"{case.string}: guard ring is open on the right side (no tap across it)",
                     f"{case.string}: the dummy strips at the sides cannot be judged, because the guard ring is open"]


# files that cannot be judged

@pytest.mark.parametrize("kit", KITS)
def test_missing_and_stray_gds(build, tmp_path, kit):
    case = CASES[kit]
    built = build(kit, *every_family(kit))
    folder = tmp_path / "gds"
    shutil.copytree(built, folder)
    (folder / f"{case.mirror}.gds").unlink()
    shutil.copy(built / f"{case.mos}.gds", folder / "stray.gds")
    lines = findings(kit, folder)
    assert f"{case.mirror}: no GDS in {folder}" in lines
    assert f"stray: {folder / 'stray.gds'} is not a cell of the {kit} sweep" in lines
    assert len(lines) == 2


@pytest.mark.parametrize("kit", KITS)
def test_garbled_gds(tmp_path, capsys, kit):
    path = tmp_path / f"{CASES[kit].mos}.gds"
    path.write_bytes(bytes(range(256)) * 4)
    assert structure.main(["--kit", kit, str(path)]) == 1
    out = capsys.readouterr().out
    assert out.startswith(f"{CASES[kit].mos}: {path} cannot be read as GDS")


@pytest.mark.parametrize("kit", KITS)
def test_wrong_top_cell(tmp_path, kit):
    case = CASES[kit]
    gds = gdstk.Library()
    gds.new_cell("other").add(rectangle((0, 0, 1000, 1000), case.tap))
    path = tmp_path / f"{case.mos}.gds"
    gds.write_gds(str(path))
    assert findings(kit, path) == [f"{case.mos}: {path} has no top cell {case.mos} (top cells: other)"]


@pytest.mark.parametrize("kit", KITS)
def test_missing_layer(build, tmp_path, kit):
    """every shape on the tap's GDS layer removed, which on a kit that shares it takes the rows too"""
    case = CASES[kit]
    path = edited(build, case, tmp_path, "mos", lambda top: top.remove(*[p for p in top.polygons if on(p, case.tap)]))
    pair = f"{case.tap[0]}/{case.tap[1]}"
    if case.shared:
        assert findings(kit, path) == [f"{case.mos}: no tap shapes on GDS layer {pair} inside pplus",
                                       f"{case.mos}: no active shapes on GDS layer {pair} outside pplus"]
    else:
        assert findings(kit, path) == [f"{case.mos}: no tap shapes on GDS layer {pair}"]


# the check reads the sweep's tables as data and shares no code with the generators it judges

def test_structure_loads_no_primitive():
    code = ("import sys, jarlay.structure\n"
            "print(*sorted(name for name in sys.modules if name.startswith('jarlay.primitives')))")
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    assert result.stdout.split() == []


@pytest.mark.parametrize("module", ["structure", "library"])
def test_source_imports_nothing_from_primitives(module):
    tree = ast.parse((ROOT / "jarlay" / f"{module}.py").read_text())
    imported = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            imported += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            imported += [f"{node.module or ''}.{alias.name}" for alias in node.names]
    assert [name for name in imported if "primitives" in name.split(".")] == []


def test_unknown_kit(tmp_path, capsys):
    assert structure.main(["--kit", "nokit", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# planted patches against the source tree

def two_rows(primitive, params):
    return primitive == "diff_pair" and params["rows"] == 2


RINGED = ("mos", "current_mirror", "diff_pair", "resistor_string")
FAULTS = [("ring_side", "devices", "guard ring is open on the right side", lambda kind, params: kind in RINGED),
          ("ring_side", "passives", "guard ring is open on the right side", lambda kind, params: kind in RINGED),
          ("mirror_dummy", "devices", "gap at the left end", lambda kind, params: kind == "current_mirror"),
          ("pair_dummy", "devices", "gap at the right end", two_rows),
          ("cap_dummy", "passives", "no unit at column", lambda kind, params: kind == "cap_array"),
          ("string_dummy", "passives", "no dummy strip at the right side",
           lambda kind, params: kind == "resistor_string")]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("fault, family, says, hit", FAULTS, ids=[f"{fault}-{family}" for fault, family, *_ in FAULTS])
def test_planted_fault(tmp_path, kit, fault, family, says, hit):
    """every cell of the family that the patch reaches has the finding, and no other cell has any"""
    shutil.copytree(ROOT / "jarlay", tmp_path / "jarlay", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    cells = library.family(kit, family)

    def run(module, *args):
        return subprocess.run([sys.executable, "-m", module, "--kit", kit, *args], cwd=tmp_path,
                              capture_output=True, text=True)

    built = run("jarlay.views", "--out", "build", *[word for name in cells for word in ("--cell", name)])
    assert built.returncode == 0, built.stderr
    result = run("jarlay.structure", *[f"build/{kit}/gds/{name}.gds" for name in cells])
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    reached = [name for name, point in cells.items() if hit(*point)]
    assert reached
    for name in reached:
        assert any(line.startswith(f"{name}: ") and says in line for line in lines), name
    assert all(line.split(":")[0] in reached for line in lines)


# the amplifier, judged from its sizing record and the references in its GDS

def named(top):
    """the references of the block's top cell by instance name"""
    return {reference.get_gds_property(structure.INSTANCE_NAME).rstrip("\0"): reference
            for reference in top.references}


def edited_block(build, kit, tmp_path, change):
    """a copy of the built block with change(library, top cell, references by name) applied"""
    gds = gdstk.read_gds(str(build(kit, "block") / "ota.gds"))
    top = next(cell for cell in gds.cells if cell.name == "ota")
    change(gds, top, named(top))
    path = tmp_path / "ota.gds"
    gds.write_gds(str(path))
    return path


def in_block(reference, side):
    """a cell's left or right side as it lies in the block, where a half turn (R180 and MY) swaps the two"""
    turned = round(math.degrees(reference.rotation)) % 360 == 180
    return {"left": "right", "right": "left"}.get(side) if turned else side


def where_placed(reference):
    x, y = reference.origin
    return f"({um(round(x * 1000))}, {um(round(y * 1000))}) um"


@pytest.mark.parametrize("kit", BLOCK_KITS)
def test_block_passes(build, kit):
    path = build(kit, "block") / "ota.gds"
    assert findings(kit, path) == []
    top = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == "ota")
    assert sorted(named(top)) == sorted(ota.load_record(kit, DESIGNS)["instance"])


@pytest.mark.parametrize("kit", BLOCK_KITS)
def test_block_cell_edited_in_the_block(build, tmp_path, kit):
    """the left ring side cut from the cell of pbias_sink and cmfb_tail inside ota.gds, not from its own file"""
    case = CASES[kit]
    cell = ota.load_record(kit, DESIGNS)["instance"]["pbias_sink"]["cell"]
    sides = {}

    def change(gds, top, references):
        cut_side(next(found for found in gds.cells if found.name == cell), case, "left")
        sides.update({name: in_block(references[name], "left") for name in ("pbias_sink", "cmfb_tail")})

    lines = findings(kit, edited_block(build, kit, tmp_path, change))
    assert lines == [f"ota/{name}: guard ring is open on the {side} side (no tap across it)"
                     for name, side in sides.items()]


@pytest.mark.parametrize("kit", BLOCK_KITS)
def test_block_instance_missing(build, tmp_path, kit):
    path = edited_block(build, kit, tmp_path, lambda gds, top, references: top.remove(references["bias"]))
    count = len(ota.load_record(kit, DESIGNS)["instance"])
    assert findings(kit, path) == [f"ota: the top cell holds {count - 1} references for the {count} instances of "
                                   f"the sizing record",
                                   "ota/bias: no reference in the top cell carries this instance name"]


@pytest.mark.parametrize("kit", BLOCK_KITS)
def test_block_reference_of_no_instance(build, tmp_path, kit):
    placed = []

    def change(gds, top, references):
        references["pair"].set_gds_property(structure.INSTANCE_NAME, "stray")
        placed.append(references["pair"])

    lines = findings(kit, edited_block(build, kit, tmp_path, change))
    reference = placed[0]
    assert lines == [f"ota: the reference to {reference.cell.name} at {where_placed(reference)} names instance "
                     f"'stray', which the sizing record does not hold",
                     "ota/pair: no reference in the top cell carries this instance name"]


@pytest.mark.parametrize("kit", BLOCK_KITS)
def test_block_reference_without_a_name(build, tmp_path, kit):
    placed = []

    def change(gds, top, references):
        references["sense"].delete_gds_property(structure.INSTANCE_NAME)
        placed.append(references["sense"])

    lines = findings(kit, edited_block(build, kit, tmp_path, change))
    reference = placed[0]
    assert lines == [f"ota: the reference to {reference.cell.name} at {where_placed(reference)} carries no "
                     f"instance name (GDS property 61)",
                     "ota/sense: no reference in the top cell carries this instance name"]


@pytest.mark.parametrize("kit", BLOCK_KITS)
def test_block_reference_to_another_cell(build, tmp_path, kit):
    """cmfb_tail placed as the cell of pbias, at its own place and with its own name"""
    record = ota.load_record(kit, DESIGNS)["instance"]

    def change(gds, top, references):
        old = references["cmfb_tail"]
        other = next(cell for cell in gds.cells if cell.name == record["pbias"]["cell"])
        new = gdstk.Reference(other, old.origin, old.rotation, old.magnification, old.x_reflection)
        new.set_gds_property(structure.INSTANCE_NAME, "cmfb_tail")
        top.remove(old)
        top.add(new)

    assert findings(kit, edited_block(build, kit, tmp_path, change)) == [
        f"ota/cmfb_tail: the reference is to {record['pbias']['cell']}, the sizing record gives "
        f"{record['cmfb_tail']['cell']}"]


@pytest.mark.parametrize("kit", BLOCK_KITS)
def test_block_name_on_two_references(build, tmp_path, kit):
    placed = []

    def change(gds, top, references):
        references["cc_n"].set_gds_property(structure.INSTANCE_NAME, "cc_p")
        placed.append(references["cc_n"])

    lines = findings(kit, edited_block(build, kit, tmp_path, change))
    reference = placed[0]
    assert sorted(lines) == sorted([f"ota/cc_p: the reference to {reference.cell.name} at {where_placed(reference)} "
                                    f"carries this instance name too",
                                    "ota/cc_n: no reference in the top cell carries this instance name"])


@pytest.mark.parametrize("kit", BLOCK_KITS)
def test_block_garbled_gds(tmp_path, kit):
    path = tmp_path / "ota.gds"
    path.write_bytes(bytes(range(256)) * 4)
    lines = findings(kit, path)
    assert len(lines) == 1 and lines[0].startswith(f"ota: {path} cannot be read as GDS")


@pytest.mark.parametrize("kit", BLOCK_KITS)
def test_block_gds_missing(build, tmp_path, kit):
    folder = tmp_path / "gds"
    shutil.copytree(build(kit, *every_family(kit)), folder)
    (folder / "ota.gds").unlink()
    assert findings(kit, folder) == [f"ota: no GDS in {folder}"]


@pytest.mark.parametrize("kit", [kit for kit in KITS if kit not in BLOCK_KITS])
def test_block_of_a_kit_without_a_record(build, tmp_path, kit):
    path = tmp_path / "ota.gds"
    shutil.copy(build(BLOCK_KITS[0], "block") / "ota.gds", path)
    assert findings(kit, path) == [f"ota: {path} is not a cell of the {kit} sweep"]


@pytest.mark.parametrize("kit", BLOCK_KITS)
def test_block_record_garbled(build, tmp_path, capsys, kit):
    designs = tmp_path / "designs"
    designs.mkdir()
    (designs / f"ota_{kit}.toml").write_text("[amplifier\n")
    assert structure.main(["--kit", kit, "--designs", str(designs), str(build(kit, "block") / "ota.gds")]) == 2
    assert f"error: sizing record {designs / f'ota_{kit}.toml'} does not parse" in capsys.readouterr().err


BLOCK_FAULTS = [("ring_side", "guard ring is open on the {} side", RINGED, "right"),
                ("mirror_dummy", "gap at the {} end", ("current_mirror",), "left")]


@pytest.mark.parametrize("kit", BLOCK_KITS)
@pytest.mark.parametrize("fault, says, kinds, side", BLOCK_FAULTS, ids=[fault for fault, *_ in BLOCK_FAULTS])
def test_planted_fault_in_block(tmp_path, kit, fault, says, kinds, side):
    """every instance of ota that the patch reaches has the finding, and no other instance has any"""
    for folder in ("jarlay", "designs"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    environment = {**os.environ, "PYTHONPATH": str(tmp_path)}

    def run(module, *args):
        return subprocess.run([sys.executable, "-m", module, "--kit", kit, *args], cwd=tmp_path, env=environment,
                              capture_output=True, text=True)

    built = run("jarlay.blocks.ota", "--out", "build")
    assert built.returncode == 0, built.stderr
    path = tmp_path / "build" / kit / "gds" / "ota.gds"
    result = run("jarlay.structure", str(path))
    assert result.returncode == 1, result.stdout
    lines = result.stdout.splitlines()
    references = named(next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == "ota"))
    instances = ota.load_record(kit, tmp_path / "designs")["instance"]
    reached = [name for name, instance in instances.items() if instance["primitive"] in kinds]
    assert reached
    for name in reached:
        expected = says.format(in_block(references[name], side))
        assert any(line.startswith(f"ota/{name}: ") and expected in line for line in lines), name
    assert all(line.split(":")[0] in [f"ota/{name}" for name in reached] for line in lines)
