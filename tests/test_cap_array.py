import re
from collections import Counter, defaultdict
from pathlib import Path

import gdstk
import pytest

from bench_reading import bench_figures, one_figure
from jarlay import kit as kits
from jarlay import library, views
from jarlay.primitives.cap_array import unit_capacitance

ROOT = Path(__file__).resolve().parents[1]
SWEEP = library.sweep("sky130")
ARRAYS = [name for name, (primitive, _) in SWEEP.items() if primitive == "cap_array"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    assert views.main(["--kit", "sky130", "--out", str(out)] + sum((["--cell", name] for name in ARRAYS), [])) == 0
    return out / "sky130"


def rects(top, pair):
    found = []
    for polygon in top.get_polygons(layer=pair[0], datatype=pair[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append(tuple(round(v * 1000) for v in (x0, y0, x1, y1)))
    return found


def touching(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def inside(a, b):
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


def unit_nets(kit, path, name):
    """each drawn MiM with the port that its bottom plate reaches through the lower metals and their cuts"""
    (top,) = [cell for cell in gdstk.read_gds(str(path)).top_level() if cell.name == name]
    mim = kit.device("mim")
    level = kit.conductors.index(mim["bottom"])
    chain = kit.conductors[level - 2:level + 1]
    cuts = kit.cuts[level - 2:level]
    shapes = [(layer, rect) for layer in chain + cuts for rect in rects(top, kit.layer(layer).gds)]
    parent = list(range(len(shapes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    neighbours = {layer: [] for layer in chain}
    for index, cut in enumerate(cuts):
        neighbours[chain[index]].append(cut)
        neighbours[chain[index + 1]].append(cut)
    for i, (layer, rect) in enumerate(shapes):
        for j, (other, other_rect) in enumerate(shapes[:i]):
            joined = (layer == other and layer in chain) or (other in neighbours.get(layer, ()) or
                                                             layer in neighbours.get(other, ()))
            if joined and touching(rect, other_rect):
                parent[find(i)] = find(j)

    names = {}
    for label in top.labels:
        point = tuple(round(v * 1000) for v in label.origin)
        for index, (layer, rect) in enumerate(shapes):
            if layer in chain and touching((*point, *point), rect):
                names[find(index)] = label.text
    units = []
    for unit in rects(top, kit.layer(mim["marker"]).gds):
        plates = [index for index, (layer, rect) in enumerate(shapes) if layer == mim["bottom"] and inside(unit, rect)]
        assert len(plates) == 1, f"MiM at {unit} sits on {len(plates)} bottom plates"
        units.append((unit, names.get(find(plates[0]))))
    return units


def centroid(units):
    return (sum(r[0] + r[2] for r in units) / (2 * len(units)), sum(r[1] + r[3] for r in units) / (2 * len(units)))


@pytest.mark.parametrize("name", ARRAYS)
def test_groups_share_one_centroid(built, sky130, name):
    units = unit_nets(sky130, built / "gds" / f"{name}.gds", name)
    groups = defaultdict(list)
    for rect, net in units:
        groups[net].append(rect)
    ratio = {"1:1": (1, 1), "1:3": (1, 3)}[SWEEP[name][1]["pattern"]]
    assert len(groups["b"]) == ratio[1] * len(groups["a"]) > 0
    (ax, ay), (bx, by) = centroid(groups["a"]), centroid(groups["b"])
    assert abs(ax - bx) <= sky130.grid and abs(ay - by) <= sky130.grid


def test_centroid_reader_sees_a_split_pattern(sky130, tmp_path, monkeypatch):
    # the same array with one row's groups swapped puts the two centroids a row apart
    from jarlay.primitives import cap_array as module
    monkeypatch.setitem(module.PATTERNS, "1:1", ["ab", "ab"])
    name = "cap_array_1to1_w5p975_l5p975_d1"
    cell, subckt = library.build(sky130, name, *SWEEP[name])
    views.write_views(cell, subckt, tmp_path)
    groups = defaultdict(list)
    for rect, net in unit_nets(sky130, tmp_path / "gds" / f"{name}.gds", name):
        groups[net].append(rect)
    (ax, _), (bx, _) = centroid(groups["a"]), centroid(groups["b"])
    assert abs(ax - bx) > 5000


@pytest.mark.parametrize("name", ARRAYS)
def test_spice_sizes_are_the_drawn_plates(built, sky130, name):
    # the sign-off's lvs compares a MiM's area only, so each unit's W and L are held to its drawn plate here
    units = unit_nets(sky130, built / "gds" / f"{name}.gds", name)
    drawn = Counter((net or "common", rect[2] - rect[0], rect[3] - rect[1]) for rect, net in units)
    model = sky130.device("mim")["model"]
    written = Counter()
    for line in (built / "spice" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            assert words[1] == "common" and words[3] == model, line
            params = dict(word.split("=") for word in words[4:])
            written[(words[2], round(float(params["W"]) * 1000), round(float(params["L"]) * 1000))] += 1
    assert written == drawn


@pytest.mark.parametrize("params, message", [
    (dict(width=400, length=5000, pattern="1:1"), r"unit width 400 nm is too small for one MiM via, which needs "
                                                  r"480 nm \(rule capm\.4\)"),
    (dict(width=5000, length=995, pattern="1:1"), r"unit length 995 nm is below the MiM minimum of 1000 nm "
                                                  r"\(rule capm\.1\)"),
    (dict(width=5002, length=5000, pattern="1:1"), r"unit width 5002 nm is off the 5 nm manufacturing grid"),
    (dict(width=5000, length=5000, pattern="1:2"), r"pattern '1:2' is not one of 1:1, 1:3"),
    (dict(width=5000, length=5000, pattern="1:1", dummies=0), r"dummy rings must be a whole number of at least 1"),
], ids=["no via", "short", "off grid", "pattern", "no ring"])
def test_bad_parameters_write_nothing(tmp_path, monkeypatch, capsys, params, message):
    point = ("cap_array", dict(dict(dummies=1), **params))
    monkeypatch.setattr(library, "sweep", lambda kit_name: {"bad": point})
    assert views.main(["--kit", "sky130", "--out", str(tmp_path)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not any(path.is_file() for path in tmp_path.rglob("*"))


def test_bench_reads_the_unit_capacitance_and_the_sense_of_each_ratio():
    # on the schematic netlists each group is its units alone; a capacitor added across common and a must
    # raise cs over cf and lower c2 over three c1 by the hand amounts
    extra = 5e-15
    figures = bench_figures(ROOT, "signoff/passives_sky130.toml", "caps", "extra", "5f")
    cs_unit = unit_capacitance(kits.load("sky130"), 11030, 11030)
    c1_unit = unit_capacitance(kits.load("sky130"), 4850, 4850)
    assert one_figure(figures, "cf_m_ff") == pytest.approx(2 * cs_unit, rel=1e-5)
    assert one_figure(figures, "cs_m_ff") == pytest.approx(2 * cs_unit + extra * 1e15, rel=1e-5)
    assert one_figure(figures, "c2_ff") == pytest.approx(6 * c1_unit, rel=1e-5)
    errors = figures["cs_cf_error_pct"]
    assert errors[0] == pytest.approx(100 * extra * 1e15 / (2 * cs_unit), rel=1e-4)
    assert one_figure(figures, "c1_c2_error_pct") == pytest.approx(
        100 * (6 * c1_unit / (3 * (2 * c1_unit + extra * 1e15)) - 1), rel=1e-4)
