import re
from collections import defaultdict
from dataclasses import dataclass

import gdstk
import numpy as np
import pytest
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components

from jarlay import library, views
from jarlay.layout import Cell
from jarlay.primitives import diff_pair as diff_pair_module
from jarlay.primitives.guard_ring import guard_ring
from jarlay.primitives.mos import draw_row

SWEEP = library.sweep("sky130")
MIRRORS = [name for name, (primitive, _) in SWEEP.items() if primitive == "current_mirror"]
PAIRS = [name for name, (primitive, _) in SWEEP.items() if primitive == "diff_pair"]
ROWS = list(library.family("sky130", "devices"))
SWAP = {"da": "db", "db": "da", "ga": "gb", "gb": "ga", "s": "s", "b": "b"}
NMOS_MIN_WIDTH = ('model = "sky130_fd_pr__nfet_01v8"\nparams = { width = "W", length = "L", fingers = "nf" }\n'
                  'unit = ""\nw_min_um = 0.42')


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    assert views.main(["--kit", "sky130", "--out", str(out)]) == 0
    return out / "sky130"


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


# bad parameters

def mos_params(**changes):
    return dict(dict(type="n", width=420, length=150, fingers=2, dummies=1, top="metal2"), **changes)


def pair_params(**changes):
    return dict(dict(type="n", width=590, length=150, fingers=4, rows=1, dummies=1, top="metal2"), **changes)


def mirror_params(**changes):
    return dict(dict(type="n", width=1000, length=1000, fingers=2, ratio=2, dummies=1, top="metal2"), **changes)


@pytest.mark.parametrize("primitive, params, message", [
    ("mos", mos_params(length=100), r"length 100 nm is below .* \(rule poly\.1a\)"),
    ("mos", mos_params(length=152), r"length 152 nm is off the 5 nm manufacturing grid"),
    ("mos", mos_params(fingers=0), r"fingers must be a whole number of at least 1, not 0"),
    ("mos", mos_params(width=423), r"finger width 423 nm is off the 5 nm manufacturing grid"),
    ("mos", mos_params(width=400), r"finger width 400 nm is below .* \(rule difftap\.2\)"),
    ("mos", mos_params(ring_width=245), r"ring width 245 nm is below 250 nm.*\(rule licon\.5a\)"),
    ("current_mirror", mirror_params(ratio=0), r"ratio 0 is not a whole number .* from 1 to 8"),
    ("current_mirror", mirror_params(ratio=9), r"ratio 9 is not a whole number .* from 1 to 8"),
    ("current_mirror", mirror_params(ratio=2.5), r"ratio must be a whole count, not 2\.5"),
    ("current_mirror", mirror_params(fingers=3), r"fingers per unit 3 must be even"),
    ("current_mirror", mirror_params(fingers=0), r"fingers per unit 0 must be even and at least 2"),
    ("current_mirror", mirror_params(length=100), r"length 100 nm is below .* \(rule poly\.1a\)"),
    ("current_mirror", mirror_params(ring_width=200), r"ring width 200 nm is below 250 nm"),
    ("diff_pair", pair_params(fingers=5), r"5 fingers per side can't be split into the 2 equal units of ABBA;"),
    ("diff_pair", pair_params(fingers=6, rows=2), r"6 fingers per side can't be split into the 4 equal units of "
                                                  r"ABBA over BAAB; .* multiple of 4"),
    ("diff_pair", pair_params(fingers=2), r"units of 1 on one row, .* multiple of 4"),
    ("diff_pair", pair_params(fingers=6), r"units of 3 on one row"),
    ("diff_pair", pair_params(fingers=0), r"0 fingers per side can't be split"),
    ("diff_pair", pair_params(rows=3), r"rows 3 must be 1 \(ABBA\) or 2 \(ABBA over BAAB\)"),
    ("diff_pair", pair_params(fingers=4, rows=2, length=215),
     r"gate straps of ga and gb lie 165 nm apart at length 215 nm \(rule li\.3\)"),
    ("diff_pair", pair_params(fingers=4, rows=2, length=150), r"lie 160 nm apart at length 150 nm \(rule poly\.2\)"),
    ("diff_pair", pair_params(width=400), r"finger width 400 nm is below .* \(rule difftap\.2\)"),
    ("diff_pair", pair_params(width=585), r"finger width 585 nm holds a single contact a column, .* use two rows "
                                          r"or a finger width of at least 590 nm \(rule licon\.2\)"),
    ("diff_pair", pair_params(width=420), r"finger width 420 nm holds a single contact a column"),
], ids=["short", "length off grid", "no fingers", "width off grid", "narrow", "thin ring", "ratio 0", "ratio 9",
        "ratio 2.5", "odd unit", "empty unit", "short mirror", "thin mirror ring", "pair fingers 5",
        "pair rows 2 fingers 6",
        "pair odd unit", "pair unit 3", "pair no fingers", "pair rows 3", "pair unit 1 li", "pair unit 1 poly",
        "narrow pair", "one row, one contact", "one row, smallest finger"])
def test_bad_parameters_write_nothing(tmp_path, monkeypatch, capsys, primitive, params, message):
    monkeypatch.setattr(library, "sweep", lambda kit: {"bad": (primitive, params)})
    assert views.main(["--kit", "sky130", "--out", str(tmp_path)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert files(tmp_path) == []
    assert files(tmp_path) == []


@pytest.mark.parametrize("edit", [
    (NMOS_MIN_WIDTH, NMOS_MIN_WIDTH.replace("0.42", "0.5")),
    ('"difftap.2" = { um = 0.42,', '"difftap.2" = { um = 0.5,'),
], ids=["device minimum", "rule minimum"])
def test_greater_width_minimum_holds(edited_kit, tmp_path, edit):
    kit = edited_kit(edit)
    with pytest.raises(ValueError, match="finger width 450 nm is below"):
        views.write_views(*library.build(kit, "narrow", "mos", mos_params(width=450)), tmp_path / "narrow")
    assert files(tmp_path / "narrow") == []
    views.write_views(*library.build(kit, "wide", "mos", mos_params(width=500)), tmp_path / "wide")
    assert len(files(tmp_path / "wide")) == 3


@pytest.mark.parametrize("edit, smallest, rule", [
    ((), 250, "licon.5a"),
    ((('"m1.4" = { um = 0.03,', '"m1.4" = { um = 0.07,'),), 310, "m1.4"),
], ids=["contact sets it", "metal1 sets it"])
def test_greater_ring_minimum_holds(edited_kit, edit, smallest, rule):
    # contact in tap: 170 + 2 * 40 (licon.5a); mcon in metal1: 170 + 2 * 30 (m1.4), or 2 * 70 once m1.4 is raised
    kit = edited_kit(*edit)
    with pytest.raises(ValueError, match=rf"ring width {smallest - 5} nm is below {smallest} nm.*\(rule {rule}\)"):
        guard_ring(kit, "substrate", 2000, 2000, smallest - 5)
    guard_ring(kit, "substrate", 2000, 2000, smallest)


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
@pytest.mark.parametrize("width, height", [(625, 2000), (2000, 625)])
def test_ring_hole_too_small(sky130, kind, width, height):
    # the tap implant reaches 125 nm into the hole (nsd.5a) and needs 380 nm across it (nsdm.1): 630 nm,
    # more than one mcon on a side run (190 + 170 + 190 nm, ct.2) and the tap space (difftap.3)
    with pytest.raises(ValueError, match=r"below 630 nm on a side \(rule nsdm\.1\)"):
        guard_ring(sky130, kind, width, height, 290)
    guard_ring(sky130, kind, 630, 630, 290)


def test_ring_hole_cut_run_sets_it(edited_kit):
    kit = edited_kit(('"nsdm.1" = { um = 0.38,', '"nsdm.1" = { um = 0.2,'))
    with pytest.raises(ValueError, match=r"below 550 nm on a side \(rule ct\.2\)"):
        guard_ring(kit, "substrate", 545, 2000, 290)
    guard_ring(kit, "substrate", 550, 550, 290)


def test_ring_hole_tap_space_sets_it(edited_kit):
    kit = edited_kit(('"difftap.3" = { um = 0.27,', '"difftap.3" = { um = 0.7,'))
    with pytest.raises(ValueError, match=r"below 700 nm on a side \(rule difftap\.3\)"):
        guard_ring(kit, "substrate", 695, 2000, 290)
    guard_ring(kit, "substrate", 700, 700, 290)


def test_corner_cuts_too_close_are_refused(edited_kit):
    # corner cuts 500 nm inside the outer edge once licon.7 is raised: they lie inside + 2 * 290 - 2 * 500
    # - 2 * 170 apart, so the contacts need 930 nm inside (licon.2, 170) and the mcons 950 nm (ct.2, 190)
    kit = edited_kit(('"licon.7" = { um = 0.12,', '"licon.7" = { um = 0.5,'))
    with pytest.raises(ValueError, match=r"corner contacts .* closer than 170 nm \(rule licon\.2\)"):
        guard_ring(kit, "substrate", 925, 2000, 290)
    with pytest.raises(ValueError, match=r"corner cut0s .* closer than 190 nm \(rule ct\.2\)"):
        guard_ring(kit, "substrate", 945, 2000, 290)
    guard_ring(kit, "substrate", 950, 2000, 290)


# ring runs of the three points that broke licon.2 and mcon.2, worked by hand from the kit's rules:
# licon 170 on a 340 pitch, mcon 170 on a 360 pitch, corner cuts 120 inside the outer edge (licon.7),
# inset (ring width - 170) / 2 snapped down to 5, every run centred with its slack snapped down to 5.
# mirror, ring 395 around 66020 x 7880: outer 66810 x 8670, inset 110, top band from 8385
#   licon along: 460 to 66350, 194 cuts span 65790, first 460 + 50; side: 450 to 8215, 23 span 7650, 450 + 55
#   mcon along: 480 to 66330, 183 span 65690, 480 + 80; side: 470 to 8195, 21 span 7370, 470 + 175
# mos, ring 405 around 115285 x 14710: outer 116095 x 15520, inset 115, top band from 15230
#   licon along: 460 to 115635, 339 span 115090, 460 + 40; side: 455 to 15060, 43 span 14450, 455 + 75
#   mcon along: 480 to 115615, 320 span 115010, 480 + 60; side: 475 to 15040, 40 span 14210, 475 + 175
# mos, ring 265 around 32385 x 9250: outer 32915 x 9780, inset 45, top band from 9560
#   licon along: 460 to 32455, 94 span 31790, 460 + 100; side: 385 to 9390, 26 span 8670, 385 + 165
#   mcon along: 480 to 32435, 89 span 31850, 480 + 50; side: 405 to 9370, 25 span 8810, 405 + 75
HAND_RINGS = {
    "current_mirror_n_w4p215_l3p305_f2_r3_d1_m2_rw0p395":
        dict(ring=395, outer=(66810, 8670), inset=110, contact=(510, 194, 505, 23), cut0=(560, 183, 645, 21)),
    "mos_p_w10p925_l6p02_f16_d1_m3_rw0p405":
        dict(ring=405, outer=(116095, 15520), inset=115, contact=(500, 339, 530, 43), cut0=(540, 320, 650, 40)),
    "mos_p_w6p225_l1p92_f12_d1_m2_rw0p265":
        dict(ring=265, outer=(32915, 9780), inset=45, contact=(560, 94, 550, 26), cut0=(530, 89, 480, 25)),
}


@pytest.mark.parametrize("name", sorted(HAND_RINGS))
def test_ring_runs_equal_the_hand_calculation(sky130, name):
    hand = HAND_RINGS[name]
    cell, _ = library.build(sky130, name, *SWEEP[name])
    tap = cell.bbox(["tap"])
    width, height = hand["outer"]
    ring, inset = hand["ring"], hand["inset"]
    assert (tap.width, tap.height) == (width, height)
    for cut, pitch in (("contact", 340), ("cut0", 360)):
        along_first, along_count, side_first, side_count = hand[cut]
        horizontal = [along_first + index * pitch for index in range(along_count)]
        vertical = [side_first + index * pitch for index in range(side_count)]
        rows = {"bottom": [], "top": [], "left": [], "right": []}
        for rect in cell.flat()[cut]:
            assert (rect.width, rect.height) == (170, 170)
            x, y = rect.x0 - tap.x0, rect.y0 - tap.y0
            if y + 170 <= ring:
                rows["bottom"].append((x, y))
            elif y >= height - ring:
                rows["top"].append((x, y))
            elif x + 170 <= ring:
                rows["left"].append((y, x))
            elif x >= width - ring:
                rows["right"].append((y, x))
        across = {"bottom": inset, "top": height - ring + inset, "left": inset, "right": width - ring + inset}
        for side, place in across.items():
            assert {other for _, other in rows[side]} == {place}, (cut, side)
        runs = {name: sorted(position for position, _ in row) for name, row in rows.items()}
        assert runs["bottom"] == runs["top"] == [120] + horizontal + [width - 290], cut
        assert runs["left"] == runs["right"] == vertical, cut


# reading the drawing

def nm(value):
    return round(value * 1000)


def overlapping(a, b, closed):
    a, b = np.asarray(a).reshape(-1, 4)[:, None, :], np.asarray(b).reshape(-1, 4)[None, :, :]
    if closed:
        return ((a[..., 0] <= b[..., 2]) & (b[..., 0] <= a[..., 2]) & (a[..., 1] <= b[..., 3])
                & (b[..., 1] <= a[..., 3]))
    return (a[..., 0] < b[..., 2]) & (b[..., 0] < a[..., 2]) & (a[..., 1] < b[..., 3]) & (b[..., 1] < a[..., 3])


@dataclass
class Gate:
    rect: tuple
    net: str
    sides: frozenset


class Drawing:
    """the top cell of one GDS by kit layer in nm, joined into nets through its cuts and named by its labels"""

    def __init__(self, kit, path):
        (self.top,) = gdstk.read_gds(str(path)).top_level()
        drawing = {layer.gds: name for name, layer in kit.layers.items()}
        pins = {layer.pin: name for name, layer in kit.layers.items() if layer.pin}
        self.rects, self.pins = defaultdict(list), defaultdict(list)
        for polygon in self.top.get_polygons():
            (x0, y0), (x1, y1) = polygon.bounding_box()
            rect = (nm(x0), nm(y0), nm(x1), nm(y1))
            assert round(polygon.area() * 1e6) == (rect[2] - rect[0]) * (rect[3] - rect[1]), "not a rectangle"
            pair = (polygon.layer, polygon.datatype)
            if pair in drawing:
                self.rects[drawing[pair]].append(rect)
            elif pair in pins:
                self.pins[pins[pair]].append(rect)
        self.connect(kit)
        self.label(kit)

    def connect(self, kit):
        conductors = ["poly"] + kit.conductors
        joins = [("contact", "poly", kit.conductors[0])]
        joins += [(cut, kit.conductors[index], kit.conductors[index + 1]) for index, cut in enumerate(kit.cuts)]
        self.nodes, first = [], {}
        for layer in conductors + [cut for cut, _, _ in joins]:
            first[layer] = len(self.nodes)
            self.nodes += [(layer, rect) for rect in self.rects.get(layer, [])]
        rows, columns = [], []

        def join(a_layer, b_layer, closed):
            a, b = self.rects.get(a_layer, []), self.rects.get(b_layer, [])
            if a and b:
                i, j = np.nonzero(overlapping(a, b, closed))
                rows.extend(i + first[a_layer])
                columns.extend(j + first[b_layer])

        for layer in conductors:
            join(layer, layer, True)
        for cut, below, above in joins:
            join(cut, below, False)
            join(cut, above, False)
        count = len(self.nodes)
        graph = coo_matrix((np.ones(len(rows)), (rows, columns)), shape=(count, count))
        _, self.component = connected_components(graph, directed=False)
        self.first = first

    def net_of(self, layer, rect):
        rects = self.rects[layer]
        hits = np.nonzero(overlapping(rect, rects, False)[0])[0]
        assert len(hits), f"nothing on {layer} under {rect}"
        return self.component[self.first[layer] + hits[0]]

    def label(self, kit):
        self.names, self.labels = defaultdict(set), []
        by_pair = {layer.label: name for name, layer in kit.layers.items() if layer.label}
        for label in self.top.labels:
            layer = by_pair[(label.layer, label.texttype)]
            x, y = nm(label.origin[0]), nm(label.origin[1])
            hits = np.nonzero(overlapping((x, y, x, y), self.rects[layer], True)[0])[0]
            self.labels.append((label.text, layer, (x, y), len(hits) > 0))
            for hit in hits:
                self.names[self.component[self.first[layer] + hit]].add(label.text)

    def name(self, component):
        names = self.names.get(component, set())
        assert len(names) == 1, f"net with labels {sorted(names)}"
        return next(iter(names))

    def gates(self):
        """every poly gate crossing active, with its gate net and the nets of its two diffusion columns"""
        poly = [gdstk.rectangle(r[:2], r[2:]) for r in self.rects["poly"]]
        found = []
        for active in self.rects["active"]:
            crossings = gdstk.boolean(poly, [gdstk.rectangle(active[:2], active[2:])], "and")
            contacts = [c for c in self.rects["contact"] if overlapping(c, active, False)[0, 0]]
            for polygon in crossings:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                rect = tuple(int(v) for v in (x0, y0, x1, y1))
                assert (rect[1], rect[3]) == (active[1], active[3]), f"gate {rect} stops inside the diffusion"
                left = max(c[2] for c in contacts if c[2] <= rect[0])
                right = min(c[0] for c in contacts if c[0] >= rect[2])
                sides = {self.name(self.net_of("contact", c)) for c in contacts if c[2] == left or c[0] == right}
                found.append(Gate(rect, self.name(self.net_of("poly", rect)), frozenset(sides)))
        return sorted(found, key=lambda gate: gate.rect)

    def wiring(self, kit):
        """per named net: drawn area of each conductor layer, number of each cut, and the area it crosses
        of every other named net on another conductor layer"""
        conductors = {"poly", *kit.conductors}
        shapes = defaultdict(lambda: defaultdict(list))
        for (layer, rect), component in zip(self.nodes, self.component):
            names = self.names.get(component)
            if names and len(names) == 1:
                shapes[next(iter(names))][layer].append(gdstk.rectangle(rect[:2], rect[2:]))
        merged = {net: {layer: gdstk.boolean(found, [], "or") for layer, found in layers.items() if layer in conductors}
                  for net, layers in shapes.items()}
        area = {net: {layer: round(sum(p.area() for p in found)) for layer, found in layers.items()}
                for net, layers in merged.items()}
        cuts = {net: {layer: len(found) for layer, found in layers.items() if layer not in conductors}
                for net, layers in shapes.items()}
        crossed = defaultdict(int)
        for net, layers in merged.items():
            for other, other_layers in merged.items():
                if other == net:
                    continue
                for layer, found in layers.items():
                    for other_layer, other_found in other_layers.items():
                        if other_layer != layer:
                            overlap = gdstk.boolean(found, other_found, "and")
                            crossed[(net, other)] += round(sum(p.area() for p in overlap))
        return area, cuts, crossed


@pytest.fixture(scope="module")
def drawings(built, sky130):
    cache = {}

    def read(name):
        if name not in cache:
            cache[name] = Drawing(sky130, built / "gds" / f"{name}.gds")
        return cache[name]

    return read


def subckt(path):
    ports, devices = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            ports = words[2:]
        elif words and words[0].startswith("X"):
            devices.append((words[1:5], words[5], dict(word.split("=") for word in words[6:])))
    return ports, devices


def lef_pins(text):
    width, height = re.search(r"^  SIZE ([\d.]+) BY ([\d.]+) ;$", text, re.M).groups()
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)$(.*?)^  END \1$", text, re.M | re.S):
        pins[name] = [(layer, tuple(nm(float(v)) for v in rect))
                      for layer, *rect in re.findall(r"LAYER (\S+) ;\s+RECT (\S+) (\S+) (\S+) (\S+) ;", body)]
    return (nm(float(width)), nm(float(height))), pins


# views against the drawing

@pytest.mark.parametrize("name", SWEEP)
def test_lef_size_and_pins_match_gds(built, drawings, sky130, name):
    drawing = drawings(name)
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    assert (nm(x0), nm(y0)) == (0, 0)
    size, pins = lef_pins((built / "lef" / f"{name}.lef").read_text())
    assert size == (nm(x1), nm(y1))

    ports, _ = subckt(built / "spice" / f"{name}.spice")
    assert sorted(pins) == sorted(ports)
    by_lef = {layer.lef: layer.name for layer in sky130.layers.values() if layer.lef}
    for port in ports:
        assert pins[port], f"{port} has no PIN rectangle"
        for lef_layer, rect in pins[port]:
            layer = by_lef[lef_layer]
            uncovered = gdstk.boolean(gdstk.rectangle(rect[:2], rect[2:]),
                                      [gdstk.rectangle(r[:2], r[2:]) for r in drawing.rects[layer]], "not")
            assert sum(p.area() for p in uncovered) < 1e-9, f"PIN {port} on {lef_layer} is not all drawn metal"
            assert rect in drawing.pins[layer], f"PIN {port} has no pin shape on {layer}"
        labels = [(layer, found) for text, layer, _, found in drawing.labels if text == port]
        assert labels and all(found for _, found in labels), f"{port} is not labelled over its metal"
        assert {layer for layer, _ in labels} <= {by_lef[lef_layer] for lef_layer, _ in pins[port]}


@pytest.mark.parametrize("name", SWEEP)
def test_labels_sit_on_the_grid(drawings, sky130, name):
    grid = sky130.grid
    off = [(text, point) for text, _, point, _ in drawings(name).labels if point[0] % grid or point[1] % grid]
    assert off == []


def drawn_devices(drawing):
    devices = defaultdict(lambda: [0, 0, set()])
    for gate in drawing.gates():
        entry = devices[(gate.net, gate.sides)]
        entry[0] += 1
        entry[1] += gate.rect[3] - gate.rect[1]
        entry[2].add(gate.rect[2] - gate.rect[0])
    return {key: (count, width, sorted(lengths)) for key, (count, width, lengths) in devices.items()}


def written_devices(path, kit, kind):
    devices = defaultdict(lambda: [0, 0, set()])
    _, lines = subckt(path)
    for (drain, gate, source, body), model, params in lines:
        assert model == kit.device(kind)["model"] and body == "b"
        entry = devices[(gate, frozenset((drain, source)))]
        entry[0] += int(params["nf"])
        entry[1] += nm(float(params["W"]))
        entry[2].add(nm(float(params["L"])))
    return {key: (count, width, sorted(lengths)) for key, (count, width, lengths) in devices.items()}


@pytest.mark.parametrize("name", ROWS)
def test_spice_fingers_and_width_match_drawn_gates(built, drawings, sky130, name):
    # gates are grouped by gate net and the nets of their two columns, so dummies stay apart from the device
    _, params = SWEEP[name]
    kind = {"n": "nmos", "p": "pmos"}[params["type"]]
    drawn = drawn_devices(drawings(name))
    assert drawn == written_devices(built / "spice" / f"{name}.spice", sky130, kind)
    dummies = sum(count for (gate, _), (count, _, _) in drawn.items() if gate == "b")
    middle = int(params.get("rows") == 1)
    assert dummies == 2 * params["dummies"] * params.get("rows", 1) + middle


@pytest.mark.parametrize("name", ROWS)
def test_every_dummy_reaches_the_body(drawings, name):
    # a dummy with both diffusions on a signal net is extracted with its two terminals merged, which hands
    # the end finger a second source path through the dummy's far column; the middle dummy of a one-row pair
    # stands between two source columns that each have their own strap, so merging them adds no path
    _, params = SWEEP[name]
    dummies = [gate for gate in drawings(name).gates() if gate.net == "b"]
    middle = [gate for gate in dummies if "b" not in gate.sides]
    assert dummies and all("b" in gate.sides for gate in dummies if gate not in middle)
    if params.get("rows") == 1:
        assert len(middle) == 1 and middle[0].sides == {"s"}
        assert dummies.index(middle[0]) == len(dummies) // 2
    else:
        assert middle == []


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_ratio_from_drain_columns(drawings, name):
    # an active gate belongs to the output when one of its columns reaches the out label, to the reference
    # when one reaches the ref label
    _, params = SWEEP[name]
    gates = [gate for gate in drawings(name).gates() if gate.net == "ref"]
    out = sum("out" in gate.sides for gate in gates)
    ref = sum("ref" in gate.sides for gate in gates)
    assert out + ref == len(gates)
    assert (out, ref) == (params["ratio"] * 2 * params["fingers"], 2 * params["fingers"])
    assert out / ref == params["ratio"]


def centroid_gap(drawing):
    """largest distance along x or y between the mean gate centres of the two sides"""
    gates = drawing.gates()
    means = {}
    for net in ("ga", "gb"):
        centres = [((g.rect[0] + g.rect[2]) / 2, (g.rect[1] + g.rect[3]) / 2) for g in gates if g.net == net]
        means[net] = np.mean(centres, axis=0)
    return max(abs(means["ga"] - means["gb"])), gates


@pytest.mark.parametrize("name", PAIRS)
def test_pair_sides_share_one_centroid(drawings, sky130, name):
    gap, gates = centroid_gap(drawings(name))
    fingers = SWEEP[name][1]["fingers"]
    assert sum(g.net == "ga" for g in gates) == sum(g.net == "gb" for g in gates) == fingers
    assert gap <= sky130.grid


@pytest.mark.parametrize("width, rows", [(590, 1), (925, 1), (930, 1), (1270, 1), (420, 2), (585, 2), (930, 2)])
def test_pair_widths_either_side_of_a_contact_step_draw(sky130, width, rows):
    # one row takes every width from 590 nm (two contacts); two rows take a single contact too
    library.build(sky130, "edge", "diff_pair", pair_params(width=width, rows=rows, fingers=4, length=500))


# two-row pairs of wide fingers from a random draw whose middle diffusion broke the latch-up distance in
# Magic's check; Magic passed 11900 and 10955 nm and failed 11910 and 10965 nm
WIDE_N = dict(type="n", length=1455, fingers=20, rows=2, dummies=1, top="metal3", ring_width=285)
WIDE_P = dict(type="p", length=5195, fingers=16, rows=2, dummies=2, top="metal4", ring_width=580)


@pytest.mark.parametrize("params, width, rule", [(WIDE_N, 11905, "LU.2"), (WIDE_P, 10960, "LU.3")])
def test_diffusion_too_far_from_the_ring_is_refused(sky130, params, width, rule):
    library.build(sky130, "near", "diff_pair", dict(params, width=width - sky130.grid))
    with pytest.raises(ValueError, match=rf"lies 15000 nm from the guard ring's contacts, not less than 15000 nm "
                                         rf"\(rule {rule.replace('.', '[.]')}\)"):
        library.build(sky130, "far", "diff_pair", dict(params, width=width))


def test_a_grown_ring_can_break_the_latch_up_distance(sky130):
    params = mos_params(width=5000, fingers=4)
    library.build(sky130, "grown", "mos", dict(params, ring_size=(29000, 29000)))
    with pytest.raises(ValueError, match=r"\(rule LU\.2\)"):
        library.build(sky130, "grown", "mos", dict(params, ring_size=(30000, 30000)))


def test_centroid_reader_sees_a_split_pattern(sky130, tmp_path, monkeypatch):
    # the same row drawn AABB must show the two sides' centroids a unit apart
    def split(unit):
        sides = ["a"] * 2 * unit + ["b"] * 2 * unit
        columns = ["s" if index % 2 == 0 else "d" + sides[min(index, 4 * unit - 1)] for index in range(4 * unit + 1)]
        return columns, [("ga", unit), ("ga", unit), ("gb", unit), ("gb", unit)]

    monkeypatch.setattr(diff_pair_module, "row_nets", split)
    params = dict(type="n", width=590, length=150, fingers=4, rows=1, dummies=1, top="metal2")
    views.write_views(*library.build(sky130, "split", "diff_pair", params), tmp_path)
    gap, _ = centroid_gap(Drawing(sky130, tmp_path / "gds" / "split.gds"))
    # two units of two fingers and the middle dummy lie between the sides' centres
    assert gap == 5 * (150 + 280)


@pytest.mark.parametrize("name", PAIRS)
def test_pair_sides_see_equal_wiring(drawings, sky130, name):
    area, cuts, crossed = drawings(name).wiring(sky130)
    for a, b in (("da", "db"), ("ga", "gb")):
        assert area[a] == area[b], f"{a} {area[a]}, {b} {area[b]}"
        assert cuts[a] == cuts[b]
        for other in area:
            assert crossed[(a, other)] == crossed[(b, SWAP[other])], f"{a} and {b} over {other}"


def test_mos_reads_its_own_fingers(drawings):
    # the reader itself: one finger between one dummy at each end
    gates = drawings("mos_n_w0p42_l0p15_f1_d1_m2").gates()
    assert [(gate.net, sorted(gate.sides)) for gate in gates] == [("b", ["b", "s"]), ("g", ["d", "s"]),
                                                                   ("b", ["b", "d"])]
    assert {gate.rect[3] - gate.rect[1] for gate in gates} == {420}
    assert {gate.rect[2] - gate.rect[0] for gate in gates} == {150}


def contacts_per_column(cell):
    """contacts over the diffusion, grouped by column centre"""
    diffusion = cell.flat()["active"][0]
    columns = defaultdict(int)
    for cut in cell.flat()["contact"]:
        if diffusion.contains(cut):
            columns[cut.cx] += 1
    return [columns[x] for x in sorted(columns)]


@pytest.mark.parametrize("width, full, half", [(1000, 3, 2), (2000, 6, 3), (420, 1, 1)])
def test_end_columns_get_half_the_contacts(sky130, width, full, half):
    # one dummy at each end: columns are dummy, end, inner ..., end, dummy
    cell, _ = library.build(sky130, "row", "mos", mos_params(width=width, fingers=4, dummies=1))
    counts = contacts_per_column(cell)
    assert counts == [full, half, full, full, full, half, full]


def test_single_finger_keeps_every_contact(sky130):
    cell, _ = library.build(sky130, "row", "mos", mos_params(width=2000, fingers=1, dummies=1))
    assert contacts_per_column(cell) == [6, 6, 6, 6]


# contacts a finger width holds, (w - 2 * 40 + 170) // 340 (licon.1, licon.2, licon.5c), and the even count that
# an inner column of one row carries
ONE_ROW_CONTACTS = {1500: (4, 4), 2000: (6, 6), 2580: (7, 6), 3970: (11, 10), 5130: (15, 14), 7860: (23, 22)}
ONE_ROW_PAIRS = [name for name in PAIRS if SWEEP[name][1]["rows"] == 1]


@pytest.mark.parametrize("name", ONE_ROW_PAIRS)
def test_one_row_pair_columns_from_the_gds(drawings, name):
    params = SWEEP[name][1]
    drawing = drawings(name)
    (active,) = drawing.rects["active"]
    columns = defaultdict(int)
    for cut in drawing.rects["contact"]:
        if overlapping(cut, active, False)[0, 0]:
            columns[(cut[0] + cut[2]) // 2] += 1
    counts = [columns[x] for x in sorted(columns)]
    dummies = params["dummies"]
    full, inner = ONE_ROW_CONTACTS[params["width"]]
    # the row's columns: an end column, a side of inner ones, the two beside the middle dummy, the other side
    # of inner ones and the other end column
    row = counts[dummies:len(counts) - dummies]
    fingers = params["fingers"]
    assert len(row) == 2 * fingers + 2
    assert set(row[1:fingers] + row[fingers + 2:-1]) == {inner} and inner % 2 == 0
    assert row[0] == row[fingers] == row[fingers + 1] == row[-1] == inner // 2
    assert counts[:dummies] == counts[len(counts) - dummies:] == [full] * dummies


@pytest.mark.parametrize("name", ONE_ROW_PAIRS)
def test_one_row_source_bus_is_fed_at_the_a_b_boundaries(drawings, name):
    drawing = drawings(name)
    source = [rect for rect in drawing.rects["metal2"] if drawing.name(drawing.net_of("metal2", rect)) == "s"]
    bus = max(source, key=lambda rect: rect[2] - rect[0])
    bridges = sorted(rect for rect in source if rect[1] == bus[3])
    gates = [gate for gate in drawing.gates() if gate.net in ("ga", "gb")]
    boundaries = [(before.rect[2] + after.rect[0]) // 2 for before, after in zip(gates, gates[1:])
                  if {before.net, after.net} == {"ga", "gb"}]
    assert len(boundaries) == 2
    assert [(rect[0] + rect[2]) // 2 for rect in bridges] == boundaries
    # the feeding bar above the bus reaches the bus only through the two bridges
    above = [rect for rect in source if rect[1] > bus[3]]
    assert above and all(rect[0] >= bridges[0][0] and rect[2] <= bridges[1][2] for rect in above)
    (diffusion,) = drawing.rects["active"]
    assert boundaries[0] + boundaries[1] == diffusion[0] + diffusion[2]


def test_sweep_holds_the_drawn_odd_count_widths():
    drawn = {(params["width"], params["type"]) for name, (_, params) in SWEEP.items() if name in ONE_ROW_PAIRS}
    assert {7860, 3970, 2580, 5130} <= {width for width, _ in drawn}
    assert {kind for width, kind in drawn if ONE_ROW_CONTACTS[width][0] % 2} == {"n", "p"}


@pytest.mark.parametrize("count", [0, 7])
def test_row_refuses_a_column_count_the_width_cannot_hold(sky130, count):
    cell = Cell("row", sky130)
    with pytest.raises(ValueError, match=rf"{count} contacts a column do not fit a finger width of 2000 nm, which "
                                         rf"holds 1 to 6 \(rule licon\.2\)"):
        draw_row(cell, sky130, "nmos", 2000, 500, ["s", "d", "s"], 1, ["d", "s"], ("metal2", 500),
                 column_contacts=count)


@pytest.mark.parametrize("primitive, params", [
    ("mos", mos_params(width=425, length=155, fingers=1)),
    ("mos", mos_params(width=425, length=155, fingers=3, dummies=2)),
    ("current_mirror", mirror_params(length=155, ratio=3)),
], ids=["one finger", "three fingers", "mirror"])
def test_gate_length_of_an_odd_grid_count_draws(sky130, primitive, params):
    # a 155 nm gate has its centre between grid points; every contact on it must still land on the grid
    cell, _ = library.build(sky130, "odd", primitive, params)
    for rects in cell.flat().values():
        assert all(value % 5 == 0 for rect in rects for value in (rect.x0, rect.y0, rect.x1, rect.y1))
