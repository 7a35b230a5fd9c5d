import re
from collections import Counter, defaultdict
from pathlib import Path

import gdstk
import pytest

from bench_reading import bench_figures, one_figure
from jarlay import kit as kits
from jarlay import library, primitives, views
from jarlay.primitives.cap_array import cap_array, unit_capacitance

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
ARRAYS = [(kit_name, name) for kit_name in KITS for name, (primitive, _) in library.sweep(kit_name).items()
          if primitive == "cap_array"]
# the cmfb's 1:1 array, and the mdac's and the comparator's unit sides as the benches hold them
CMFB = {"sky130": "cap_array_1to1_w5p975_l5p975_d1", "sg13g2": "cap_array_1to1_w7p02_l7p02_d1"}
BENCH_UNITS = {"sky130": (11030, 4850), "sg13g2": (12855, 5720)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """the views folder of a kit's arrays, written on first use"""
    folders = {}

    def views_of(kit_name):
        if kit_name not in folders:
            out = tmp_path_factory.mktemp(f"views_{kit_name}")
            cells = sum((["--cell", name] for kit, name in ARRAYS if kit == kit_name), [])
            assert views.main(["--kit", kit_name, "--out", str(out)] + cells) == 0
            folders[kit_name] = out / kit_name
        return folders[kit_name]

    return views_of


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


def top_cell(path, name):
    (top,) = [cell for cell in gdstk.read_gds(str(path)).top_level() if cell.name == name]
    return top


def unit_nets(kit, path, name):
    """each drawn MiM with the port that its bottom plate reaches through the lower metals and their cuts"""
    top = top_cell(path, name)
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


@pytest.mark.parametrize("kit_name, name", ARRAYS)
def test_groups_share_one_centroid(built, kit_name, name):
    kit = kits.load(kit_name)
    units = unit_nets(kit, built(kit_name) / "gds" / f"{name}.gds", name)
    groups = defaultdict(list)
    for rect, net in units:
        groups[net].append(rect)
    ratio = {"1:1": (1, 1), "1:3": (1, 3)}[library.sweep(kit_name)[name][1]["pattern"]]
    assert len(groups["b"]) == ratio[1] * len(groups["a"]) > 0
    (ax, ay), (bx, by) = centroid(groups["a"]), centroid(groups["b"])
    assert abs(ax - bx) <= kit.grid and abs(ay - by) <= kit.grid


@pytest.mark.parametrize("kit_name", KITS)
def test_centroid_reader_sees_a_split_pattern(kit_name, tmp_path, monkeypatch):
    # the same array with one row's groups swapped puts the two centroids a column apart
    monkeypatch.setitem(library.PATTERNS, "1:1", ["ab", "ab"])
    kit, name = kits.load(kit_name), CMFB[kit_name]
    cell, subckt = primitives.build(kit, name, *library.sweep(kit_name)[name])
    views.write_views(cell, subckt, tmp_path)
    groups = defaultdict(list)
    for rect, net in unit_nets(kit, tmp_path / "gds" / f"{name}.gds", name):
        groups[net].append(rect)
    (ax, _), (bx, _) = centroid(groups["a"]), centroid(groups["b"])
    assert abs(ax - bx) > 5000


@pytest.mark.parametrize("kit_name, name", ARRAYS)
def test_spice_sizes_are_the_drawn_plates(built, kit_name, name):
    # the sign-off's lvs compares a MiM's area only, so each unit's W and L are held to its drawn plate here
    kit = kits.load(kit_name)
    units = unit_nets(kit, built(kit_name) / "gds" / f"{name}.gds", name)
    drawn = Counter((net or "common", rect[2] - rect[0], rect[3] - rect[1]) for rect, net in units)
    mim = kit.device("mim")
    names, unit = mim["params"], mim["unit"]
    written = Counter()
    for line in (built(kit_name) / "spice" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            assert words[1] == "common" and words[3] == mim["model"], line
            params = dict(word.split("=") for word in words[4:])
            assert sorted(params) == sorted(names.values()), line
            width, length = (params[names[key]].removesuffix(unit) for key in ("width", "length"))
            written[(words[2], round(float(width) * 1000), round(float(length) * 1000))] += 1
    assert written == drawn


@pytest.mark.parametrize("kit_name, name", ARRAYS)
def test_dummy_ties_use_the_cut_between_the_plates(built, kit_name, name):
    # every MiM via lies on a MiM; outside them the dummies reach their top plates through the stack's own cut
    kit = kits.load(kit_name)
    mim = kit.device("mim")
    tie = kit.cut_between(mim["bottom"], mim["top"])
    top = top_cell(built(kit_name) / "gds" / f"{name}.gds", name)
    plates = rects(top, kit.layer(mim["marker"]).gds)
    outside = {layer: [cut for cut in rects(top, kit.layer(layer).gds)
                       if not any(inside(cut, plate) for plate in plates)] for layer in (mim["via"], tie)}
    units = unit_nets(kit, built(kit_name) / "gds" / f"{name}.gds", name)
    dummies = sum(1 for _, net in units if net not in ("a", "b"))
    if mim["via"] != tie:
        assert outside[mim["via"]] == []
    assert len(outside[tie]) >= dummies > 0


# the largest least size is the one reported: on sky130 the MiM's own 1000 nm over the 480 nm of one via, on
# sg13g2 the 1640 nm TopMetal1 plate over the 1260 nm of one via and the MiM's 1140 nm
BAD = {
    "sky130": [
        (dict(width=400, length=5000, pattern="1:1"), r"unit width 400 nm is below the MiM minimum of 1000 nm "
                                                      r"\(rule capm\.1\)"),
        (dict(width=-1000, length=5000, pattern="1:1"), r"unit width -1000 nm is below the MiM minimum of 1000 nm "
                                                        r"\(rule capm\.1\)"),
        (dict(width=5000, length=995, pattern="1:1"), r"unit length 995 nm is below the MiM minimum of 1000 nm "
                                                      r"\(rule capm\.1\)"),
    ],
    "sg13g2": [
        (dict(width=1200, length=5000, pattern="1:1"), r"unit width 1200 nm is below 1640 nm, the narrowest metal6 "
                                                       r"top plate \(rule TM1\.a\)"),
        (dict(width=5000, length=1635, pattern="1:1"), r"unit length 1635 nm is below 1640 nm, the narrowest metal6 "
                                                       r"top plate \(rule TM1\.a\)"),
    ],
}
SHARED = [
    (dict(width=5002, length=5000, pattern="1:1"), r"unit width 5002 nm is off the 5 nm manufacturing grid"),
    (dict(width=5000, length=5000, pattern="1:2"), r"pattern '1:2' is not one of 1:1, 1:3"),
    (dict(width=5000, length=5000, pattern="1:1", dummies=0), r"dummy rings must be a whole number of at least 1"),
]
IDS = {"sky130": ["below one via", "negative", "short"], "sg13g2": ["below one via", "narrow top plate"]}


@pytest.mark.parametrize("kit_name, params, message", [
    (kit_name, params, message) for kit_name in KITS for params, message in BAD[kit_name] + SHARED
], ids=[f"{kit_name}-{case}" for kit_name in KITS for case in IDS[kit_name] + ["off grid", "pattern", "no ring"]])
def test_bad_parameters_write_nothing(tmp_path, monkeypatch, capsys, kit_name, params, message):
    point = ("cap_array", dict(dict(dummies=1), **params))
    monkeypatch.setattr(library, "sweep", lambda kit: {"bad": point})
    assert views.main(["--kit", kit_name, "--out", str(tmp_path)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not any(path.is_file() for path in tmp_path.rglob("*"))


@pytest.mark.parametrize("kit_name, side", [("sky130", 1000), ("sg13g2", 1640)])
def test_the_reported_least_unit_is_drawn(tmp_path, kit_name, side):
    kit = kits.load(kit_name)
    views.write_views(*cap_array(kit, "least", side, side, "1:1"), tmp_path)
    assert (tmp_path / "gds" / "least.gds").is_file()


@pytest.mark.parametrize("kit_name", KITS)
def test_bench_reads_the_unit_capacitance_and_the_sense_of_each_ratio(kit_name):
    # on the schematic netlists each group is its units alone; a capacitor added across common and a must
    # raise cs over cf and lower c2 over three c1 by the hand amounts
    extra = 5e-15
    figures = bench_figures(ROOT, f"signoff/passives_{kit_name}.toml", "caps", "extra", "5f")
    kit = kits.load(kit_name)
    mdac, comparator = BENCH_UNITS[kit_name]
    cs_unit = unit_capacitance(kit, mdac, mdac)
    c1_unit = unit_capacitance(kit, comparator, comparator)
    assert one_figure(figures, "cf_m_ff") == pytest.approx(2 * cs_unit, rel=1e-5)
    assert one_figure(figures, "cs_m_ff") == pytest.approx(2 * cs_unit + extra * 1e15, rel=1e-5)
    assert one_figure(figures, "c2_ff") == pytest.approx(6 * c1_unit, rel=1e-5)
    errors = figures["cs_cf_error_pct"]
    assert errors[0] == pytest.approx(100 * extra * 1e15 / (2 * cs_unit), rel=1e-4)
    assert one_figure(figures, "c1_c2_error_pct") == pytest.approx(
        100 * (6 * c1_unit / (3 * (2 * c1_unit + extra * 1e15)) - 1), rel=1e-4)
