import hashlib
import json
import sys
from pathlib import Path

import gdstk
import pytest

from jarlay import draw, library, views
from jarlay import kit as kits
from jarlay.primitives.cap_array import cap_array

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cap_rings_sg13g2.json"
DIGESTS = ROOT / "tests" / "cases" / "sky130_cap_arrays.digest"

# two and three rings at three units of each kit
UNITS = {"sky130": [(1000, 1000), (3000, 1550), (5975, 5975)],
         "sg13g2": [(1700, 1700), (5065, 2620), (7095, 7980)]}


def least_space(rects):
    """the narrowest run of empty space between two shapes along any horizontal or vertical line, in nm; this is
    the projection measure of a space or notch, so corner-to-corner spaces are not seen"""
    if not rects:
        raise ValueError("no shapes to measure")
    best = None
    for axis in (0, 1):
        other = 1 - axis
        edges = sorted({rect[axis] for rect in rects} | {rect[axis + 2] for rect in rects})
        for low, high in zip(edges, edges[1:]):
            line = (low + high) / 2
            runs = sorted((rect[other], rect[other + 2]) for rect in rects if rect[axis] < line < rect[axis + 2])
            end = None
            for start, stop in runs:
                if end is not None and start > end:
                    best = start - end if best is None else min(best, start - end)
                end = stop if end is None else max(end, stop)
    return best


def layer_rects(path, pair):
    (top,) = gdstk.read_gds(str(path)).top_level()
    found = []
    for polygon in top.get_polygons(layer=pair[0], datatype=pair[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if len(polygon.points) != 4 or abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-9:
            raise ValueError(f"{path}: a shape on {pair[0]}/{pair[1]} is not a rectangle")
        found.append(tuple(round(value * 1000) for value in (x0, y0, x1, y1)))
    return found


def layout_digest(path):
    """a digest of every shape and label of a GDS, which a change of the GDS writer's byte layout leaves alone"""
    library_ = gdstk.read_gds(str(path))
    lines = []
    for cell in library_.cells:
        for polygon in cell.polygons:
            points = " ".join(f"{round(x * 1000)},{round(y * 1000)}" for x, y in polygon.points)
            lines.append(f"{cell.name} {polygon.layer}/{polygon.datatype} {points}")
        for label in cell.labels:
            x, y = (round(value * 1000) for value in label.origin)
            lines.append(f"{cell.name} label {label.layer}/{label.texttype} {label.text} {x},{y}")
        for reference in cell.references:
            lines.append(f"{cell.name} ref {reference.cell.name} {reference.origin} {reference.rotation} "
                         f"{reference.x_reflection}")
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()


def drawn(kit, tmp_path, name, width, length, pattern, dummies):
    views.write_views(*cap_array(kit, name, width, length, pattern, dummies), tmp_path)
    return tmp_path / "gds" / f"{name}.gds"


def test_least_space_of_hand_shapes():
    # two plates joined by a strip, and a tie metal 880 nm from the lower plate on both sides of the strip
    plates = [(0, 0, 7000, 7000), (0, 9920, 7000, 16920)]
    strip = [(2700, 7000, 4300, 9920)]
    tie = [(0, 7880, 7000, 9920)]
    assert least_space(plates) == 2920
    assert least_space(plates + strip) == 2920
    assert least_space(plates + strip + tie) == 880
    assert least_space(plates + [(0, 7000, 7000, 9920)]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_least_space_takes_the_narrower_of_two(order):
    shapes = [(0, 0, 1000, 1000), (1500, 0, 2500, 1000), (0, 1800, 1000, 2800)][::order]
    assert least_space(shapes) == 500


def test_least_space_refuses_nothing_to_measure():
    with pytest.raises(ValueError, match="no shapes"):
        least_space([])


# the least top-metal space of an array is one column gap, two bottom-plate enclosures and the bottom-plate space:
# 2 x 0.6 + 0.6 = 1.8 um on sg13g2 (MIM.c, M5.f); on sky130 the dummies' tie metal overhangs its vias by 65 nm
# (via3.4 side), so 2 x 0.14 + 1.2 - 2 x 0.065 = 1.35 um (capm.3, capm.2b)
LEAST = {"sky130": 1350, "sg13g2": 1800}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"], indirect=True)
@pytest.mark.parametrize("dummies", [2, 3])
@pytest.mark.parametrize("unit", range(3))
def test_top_metal_space_of_ringed_arrays(kit, tmp_path, dummies, unit):
    width, length = UNITS[kit.name][unit]
    top = kit.device("mim")["top"]
    space = kit.rule(f"{top}.space")
    for pattern in ("1:1", "1:3"):
        path = drawn(kit, tmp_path, f"rings_{pattern[-1]}", width, length, pattern, dummies)
        least = least_space(layer_rects(path, kit.layer(top).gds))
        assert least >= space
        assert least == LEAST[kit.name]


def test_tie_metal_reaches_the_next_ring_out(tmp_path):
    # the 7.095 x 7.98 um 1:1 array of two rings: the inner ring's tie metal runs on to the outer ring's plate, so
    # no top metal ends between the two rings
    kit = kits.load("sg13g2")
    path = drawn(kit, tmp_path, "rings", 7095, 7980, "1:1", 2)
    mim = kit.device("mim")
    plates = sorted(layer_rects(path, kit.layer(mim["marker"]).gds), key=lambda rect: (rect[1], rect[0]))
    outer, inner = plates[0], next(rect for rect in plates if rect[0] == plates[0][0] and rect[1] > plates[0][3])
    metal = layer_rects(path, kit.layer(mim["top"]).gds)
    assert (outer[0], outer[3], outer[2], inner[1]) in metal


def test_sky130_arrays_are_unchanged(tmp_path):
    # digests of the sky130 arrays drawn before the inner rings' tie metal could reach the next ring out
    expected = dict(line.split()[::-1] for line in DIGESTS.read_text().splitlines() if not line.startswith("#"))
    kit = kits.load("sky130")
    arrays = {name: params for name, (primitive, params) in library.sweep("sky130").items()
              if primitive == "cap_array"}
    assert sorted(arrays) == sorted(expected)
    for name, params in arrays.items():
        views.write_views(*cap_array(kit, name, **params), tmp_path)
        assert layout_digest(tmp_path / "gds" / f"{name}.gds") == expected[name], name


def test_case_points_draw():
    points, family = draw.read_case(CASE)
    kit = kits.load("sg13g2")
    assert family == "passives" and len(points) == 14
    assert all(point["params"]["dummies"] in (2, 3) for point in points)
    for point in points:
        cap_array(kit, point["name"], **point["params"])


@pytest.mark.parametrize("text, message", [
    ("", "can't read the case"),
    ("{}", "a list of points"),
    ('[{"name": "x", "primitive": "cap_array"}]', "point 0 must have"),
    ('[{"name": "x", "primitive": "nokit", "params": {}}]', "point 0 must have"),
    ('[{"name": "x", "primitive": ["cap_array"], "params": {}}]', "point 0 must have"),
    ('[{"name": "x", "primitive": "cap_array", "params": [7095]}]', "point 0 must have"),
    ('[{"name": "a", "primitive": "cap_array", "params": {}}, {"name": "b", "primitive": "mos", "params": {}}]',
     "points of one family"),
])
def test_bad_case_files_are_refused(tmp_path, capsys, text, message):
    case = tmp_path / "case.json"
    case.write_text(text)
    assert draw.main(["--kit", "sg13g2", "--case", str(case), "--out", str(tmp_path / "out")]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_case_writes_a_passives_configuration(tmp_path):
    assert draw.main(["--kit", "sg13g2", "--case", str(CASE), "--out", str(tmp_path)]) == 0
    config = (tmp_path / "draw.toml").read_text()
    assert 'include = "signoff/passives_sg13g2.limits.toml"' in config
    assert 'name = "case_cap_rings_sg13g2"' in config
    assert len(json.loads((tmp_path / "points.json").read_text())) == 14


if __name__ == "__main__":
    # digests of every GDS in the folders given, as the fixture above holds them
    for folder in sys.argv[1:]:
        for path in sorted(Path(folder).glob("*.gds")):
            print(f"{layout_digest(path)}  {path.stem}")
