import io
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from jarlay import kit as kits
from jarlay import library, structure, views

KIT = "sky130"
ROOT = Path(__file__).resolve().parents[1]
SWEEP = library.sweep(KIT)
MOS = "mos_n_w2_l0p5_f4_d2_m3"
MIRROR = "current_mirror_n_w1_l1_f2_r2_d2_m3"
PAIR = "diff_pair_p_w0p42_l0p15_f8_rows2_d1_m2"
CAPS = "cap_array_1to3_w4p85_l4p85_d1"
STRING = "resistor_string_w0p69_l8_u4_d1_m2"
LAYERS = {name: layer.gds for name, layer in kits.load(KIT).layers.items()}
TAP, ACTIVE, POLY, CONTACT, METAL1 = (LAYERS[name] for name in ("tap", "active", "poly", "contact", "metal1"))
MIM, RES_BODY = LAYERS["mim"], LAYERS["res_body"]
RING_LAYERS = {LAYERS[name] for name in ("tap", "contact", "li", "cut0", "metal1")}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    assert views.main(["--kit", KIT, "--out", str(out)]) == 0
    return out / KIT / "gds"


def findings(*paths):
    out = io.StringIO()
    count, _ = structure.run(KIT, [str(path) for path in paths], out)
    lines = out.getvalue().splitlines()
    assert count == len(lines)
    return lines


def nm(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)


def on(polygon, pair):
    return (polygon.layer, polygon.datatype) == pair


def edited(built, tmp_path, name, change):
    """a copy of one built cell with change(top cell) applied"""
    gds = gdstk.read_gds(str(built / f"{name}.gds"))
    change(next(cell for cell in gds.cells if cell.name == name))
    path = tmp_path / f"{name}.gds"
    gds.write_gds(str(path))
    return path


def gates(top, row=0):
    """gates crossing one diffusion strip, counted from the bottom, left to right"""
    strip = sorted(nm(polygon) for polygon in top.polygons if on(polygon, ACTIVE))[row]
    crossing = [polygon for polygon in top.polygons if on(polygon, POLY)
                and nm(polygon)[1] <= strip[1] and nm(polygon)[3] >= strip[3]]
    return sorted(crossing, key=lambda polygon: nm(polygon)[0])


def cut_side(top, side):
    """removes every ring shape within the left or right tap side"""
    taps = [nm(polygon) for polygon in top.polygons if on(polygon, TAP)]
    vertical = [tap for tap in taps if tap[3] - tap[1] > tap[2] - tap[0]]
    tap = min(vertical) if side == "left" else max(vertical)
    top.remove(*[polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) in RING_LAYERS
                 and tap[0] <= nm(polygon)[0] and nm(polygon)[2] <= tap[2]])


def notch(top, side):
    """a bite out of the outer edge of one tap side, leaving the ring closed"""
    taps = [polygon for polygon in top.polygons if on(polygon, TAP)]
    vertical = [polygon for polygon in taps if nm(polygon)[3] - nm(polygon)[1] > nm(polygon)[2] - nm(polygon)[0]]
    target = min(vertical, key=nm) if side == "left" else max(vertical, key=nm)
    x0, y0, x1, y1 = nm(target)
    middle = (y0 + y1) / 2000
    edge = x0 / 1000 if side == "left" else x1 / 1000 - 0.1
    bite = gdstk.rectangle((edge, middle - 0.5), (edge + 0.1, middle + 0.5))
    top.remove(target)
    top.add(*gdstk.boolean(target, bite, "not", layer=TAP[0], datatype=TAP[1]))


# passes

def test_every_built_cell_passes(built, capsys):
    assert structure.main(["--kit", KIT, str(built)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == [f"structure: {len(SWEEP)} cells of kit {KIT} checked, no finding"]


# planted faults in copies of built cells

@pytest.mark.parametrize("name", [MOS, MIRROR])
def test_ring_side_removed(built, tmp_path, name):
    path = edited(built, tmp_path, name, lambda top: cut_side(top, "left"))
    assert findings(path) == [f"{name}: guard ring is open on the left side (no tap across it)"]


@pytest.mark.parametrize("cut, bitten", [("left", "right"), ("right", "left")])
def test_open_side_beside_a_notch(built, tmp_path, cut, bitten):
    def change(top):
        notch(top, bitten)
        cut_side(top, cut)

    path = edited(built, tmp_path, MOS, change)
    assert findings(path) == [f"{MOS}: guard ring is open on the {cut} side (no tap across it)"]


def test_ring_metal_gap(built, tmp_path):
    def change(top):
        metal = [polygon for polygon in top.polygons if on(polygon, METAL1)]
        bottom = min(metal, key=lambda polygon: (nm(polygon)[1], -nm(polygon)[2]))
        x0, y0, x1, y1 = nm(bottom)
        middle = (x0 + x1) // 2000
        top.remove(bottom)
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (middle - 0.5, y1 / 1000), layer=METAL1[0], datatype=METAL1[1]),
                gdstk.rectangle((middle + 0.5, y0 / 1000), (x1 / 1000, y1 / 1000), layer=METAL1[0], datatype=METAL1[1]))

    lines = findings(edited(built, tmp_path, MOS, change))
    assert len(lines) == 1 and lines[0].startswith(f"{MOS}: guard ring bottom side: metal1 is broken from x = ")


@pytest.mark.parametrize("which, says", [("middle", "guard ring bottom side: contact run is broken from x = "),
                                         ("first", "guard ring bottom side: contact run stops ")])
def test_ring_contact_missing(built, tmp_path, which, says):
    def change(top):
        contacts = [polygon for polygon in top.polygons if on(polygon, CONTACT)]
        lowest = min(nm(polygon)[1] for polygon in contacts)
        row = sorted((polygon for polygon in contacts if nm(polygon)[1] == lowest), key=nm)
        top.remove(row[len(row) // 2] if which == "middle" else row[0])

    lines = findings(edited(built, tmp_path, MOS, change))
    assert any(line.startswith(f"{MOS}: {says}") for line in lines)


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_gate_removed(built, tmp_path, end):
    path = edited(built, tmp_path, MIRROR, lambda top: top.remove(gates(top)[0 if end == "left" else -1]))
    lines = findings(path)
    expected = SWEEP[MIRROR][1]["fingers"] * 2 * (SWEEP[MIRROR][1]["ratio"] + 1) + 2 * SWEEP[MIRROR][1]["dummies"]
    assert any(f"{MIRROR}: diffusion strip at " in line and f"crossed by {expected - 1} gates, expected {expected}"
               in line for line in lines)
    assert any(f"gap at the {end} end" in line for line in lines)
    assert len(lines) == 2


@pytest.mark.parametrize("row, end", [(0, "left"), (1, "right")])
def test_pair_dummy_removed(built, tmp_path, row, end):
    params = SWEEP[PAIR][1]
    expected = 2 * params["fingers"] // params["rows"] + 2 * params["dummies"]
    path = edited(built, tmp_path, PAIR, lambda top: top.remove(gates(top, row)[0 if end == "left" else -1]))
    lines = findings(path)
    assert len(lines) == 2
    assert f"crossed by {expected - 1} gates, expected {expected}" in lines[0]
    assert f"gap at the {end} end" in lines[1]
    assert lines[1].startswith(lines[0].split(" is crossed")[0] + ":")


def test_one_row_pair_middle_dummy_removed(built, tmp_path):
    name = "diff_pair_p_w7p86_l1_f4_rows1_d1_m2_rw0p305"
    params = SWEEP[name][1]
    expected = 2 * params["fingers"] + 2 * params["dummies"] + 1
    assert findings(built / f"{name}.gds") == []

    def change(top):
        row = gates(top)
        assert len(row) == expected
        top.remove(row[expected // 2])

    lines = findings(edited(built, tmp_path, name, change))
    assert len(lines) == 2
    assert lines[0].endswith(f"is crossed by {expected - 1} gates, expected {expected} (8 active, 1 dummy at each "
                             f"end, 1 dummy in the middle)")
    assert "gates are not on one pitch" in lines[1]


def test_pair_row_missing(built, tmp_path):
    def change(top):
        top.remove(max((polygon for polygon in top.polygons if on(polygon, ACTIVE)), key=nm))

    assert findings(edited(built, tmp_path, PAIR, change)) == [f"{PAIR}: 1 diffusion strip, expected 2"]


@pytest.mark.parametrize("shift", [10, -10])
def test_gate_off_pitch(built, tmp_path, shift):
    pitch = []

    def change(top):
        row = gates(top)
        pitch.append(nm(row[1])[0] - nm(row[0])[0])
        row[1].translate(shift / 1000, 0)

    lines = findings(edited(built, tmp_path, MOS, change))
    assert len(lines) == 1
    assert lines[0].endswith(f"gates are not on one pitch (from {pitch[0] - 10} to {pitch[0] + 10} nm)")


def units(top):
    """MiM units, bottom row first, left to right"""
    return sorted((polygon for polygon in top.polygons if on(polygon, MIM)), key=lambda p: (nm(p)[1], nm(p)[0]))


@pytest.mark.parametrize("which, column, row", [(0, 0, 0), (-1, 5, 3), (7, 1, 1)],
                         ids=["lower left", "upper right", "active"])
def test_cap_unit_removed(built, tmp_path, which, column, row):
    lines = findings(edited(built, tmp_path, CAPS, lambda top: top.remove(units(top)[which])))
    assert len(lines) == 1
    assert lines[0].startswith(f"{CAPS}: no unit at column {column}, row {row} (")


def test_cap_dummy_column_removed(built, tmp_path):
    def change(top):
        left = min(nm(polygon)[0] for polygon in units(top))
        top.remove(*[polygon for polygon in units(top) if nm(polygon)[0] == left])

    assert findings(edited(built, tmp_path, CAPS, change)) == [f"{CAPS}: 5 columns of units, expected 6"]


@pytest.mark.parametrize("grow", [5, -5])
def test_cap_unit_of_another_size(built, tmp_path, grow):
    def change(top):
        unit = units(top)[3]
        x0, y0, x1, y1 = nm(unit)
        top.remove(unit)
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), ((x1 + grow) / 1000, y1 / 1000), layer=MIM[0],
                                datatype=MIM[1]))

    lines = findings(edited(built, tmp_path, CAPS, change))
    assert len(lines) == 1 and lines[0].startswith(f"{CAPS}: 1 units are not 4850 x 4850 nm (the first at ")


def strips(top):
    return sorted((polygon for polygon in top.polygons if on(polygon, RES_BODY)), key=nm)


@pytest.mark.parametrize("side", ["left", "right"])
def test_string_dummy_removed(built, tmp_path, side):
    def change(top):
        strip = strips(top)[0 if side == "left" else -1]
        x0, x1 = nm(strip)[0], nm(strip)[2]
        top.remove(strip, *[polygon for polygon in top.polygons if on(polygon, POLY)
                            and x0 <= nm(polygon)[0] and nm(polygon)[2] <= x1])

    lines = findings(edited(built, tmp_path, STRING, change))
    assert lines[0] == f"{STRING}: 5 resistor strips, expected 6 (4 units, 1 dummy at each side)"
    assert lines[1].startswith(f"{STRING}: no dummy strip at the {side} side (the strips lie ")
    assert len(lines) == 2


@pytest.mark.parametrize("shift", [10, -10])
def test_string_strip_off_pitch(built, tmp_path, shift):
    def change(top):
        strips(top)[2].translate(shift / 1000, 0)

    lines = findings(edited(built, tmp_path, STRING, change))
    assert len(lines) == 1 and lines[0].startswith(f"{STRING}: strips are not on one pitch (from ")


# files that cannot be judged

def test_missing_and_stray_gds(built, tmp_path):
    folder = tmp_path / "gds"
    shutil.copytree(built, folder)
    (folder / f"{MIRROR}.gds").unlink()
    shutil.copy(built / f"{MOS}.gds", folder / "stray.gds")
    lines = findings(folder)
    assert f"{MIRROR}: no GDS in {folder}" in lines
    assert f"stray: {folder / 'stray.gds'} is not a cell of the {KIT} sweep" in lines
    assert len(lines) == 2


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / f"{MOS}.gds"
    path.write_bytes(bytes(range(256)) * 4)
    assert structure.main(["--kit", KIT, str(path)]) == 1
    out = capsys.readouterr().out
    assert out.startswith(f"{MOS}: {path} cannot be read as GDS")


def test_wrong_top_cell(tmp_path):
    gds = gdstk.Library()
    gds.new_cell("other").add(gdstk.rectangle((0, 0), (1, 1), layer=TAP[0], datatype=TAP[1]))
    path = tmp_path / f"{MOS}.gds"
    gds.write_gds(str(path))
    assert findings(path) == [f"{MOS}: {path} has no top cell {MOS} (top cells: other)"]


def test_missing_layer(built, tmp_path):
    path = edited(built, tmp_path, MOS, lambda top: top.remove(*[p for p in top.polygons if on(p, TAP)]))
    assert findings(path) == [f"{MOS}: no tap shapes on GDS layer {TAP[0]}/{TAP[1]}"]


def test_unknown_kit(built, capsys):
    assert structure.main(["--kit", "nokit", str(built)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# planted patches against the source tree

@pytest.mark.parametrize("fault, says", [("ring_side", "guard ring is open on the right side"),
                                         ("mirror_dummy", "gap at the left end"),
                                         ("pair_dummy", "gap at the right end"),
                                         ("cap_dummy", "no unit at column"),
                                         ("string_dummy", "no dummy strip at the right side")])
def test_planted_fault(tmp_path, fault, says):
    shutil.copytree(ROOT / "jarlay", tmp_path / "jarlay", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)

    def run(module, *args):
        return subprocess.run([sys.executable, "-m", module, "--kit", KIT, *args], cwd=tmp_path,
                              capture_output=True, text=True)

    assert run("jarlay.views", "--out", "build").returncode == 0
    result = run("jarlay.structure", f"build/{KIT}/gds")
    assert result.returncode == 1
    assert says in result.stdout
