import re
from collections import defaultdict
from dataclasses import dataclass

import gdstk
import numpy as np
import pytest
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components

from jarlay import kit as kits
from jarlay import library, primitives, views
from jarlay.layout import Cell
from jarlay.primitives import diff_pair as diff_pair_module
from jarlay.primitives.guard_ring import guard_ring
from jarlay.primitives.mos import draw_row

KITS = ("sky130", "sg13g2")
SWEEPS = {kit: library.sweep(kit) for kit in KITS}
CELLS = [(kit, name) for kit in KITS for name in SWEEPS[kit]]
MIRRORS = [(kit, name) for kit, name in CELLS if SWEEPS[kit][name][0] == "current_mirror"]
PAIRS = [(kit, name) for kit, name in CELLS if SWEEPS[kit][name][0] == "diff_pair"]
ROWS = [(kit, name) for kit in KITS for name in library.family(kit, "devices")]
SWAP = {"da": "db", "db": "da", "ga": "gb", "gb": "ga", "s": "s", "b": "b"}
NMOS_MIN_WIDTH = {
    "sky130": ('model = "sky130_fd_pr__nfet_01v8"\nparams = { width = "W", length = "L", fingers = "nf" }\n'
               'unit = ""\nw_min_um = 0.42'),
    "sg13g2": ('model = "sg13_lv_nmos"\nparams = { width = "w", length = "l", fingers = "ng" }\n'
               'unit = "u"\nw_min_um = 0.3'),
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """the views of one sweep cell, written on first use into a folder of its kit"""
    folders = {}

    # cell by cell, so that a cell that fails to build fails only its own tests
    def build(kit, name):
        if kit.name not in folders:
            folders[kit.name] = tmp_path_factory.mktemp(f"views_{kit.name}")
        out = folders[kit.name]
        if not (out / kit.name / "gds" / f"{name}.gds").exists():
            assert views.main(["--kit", kit.name, "--out", str(out), "--cell", name]) == 0
        return out / kit.name

    return build


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


# bad parameters

# the narrowest finger and the shortest gate of each kit, and a one-row pair's narrowest finger (two contacts)
SMALLEST = {"sky130": dict(width=420, length=150), "sg13g2": dict(width=300, length=130)}
PAIR_SMALLEST = {"sky130": dict(width=590, length=150), "sg13g2": dict(width=640, length=130)}


def mos_params(kit, **changes):
    return dict(dict(type="n", fingers=2, dummies=1, top="metal2", **SMALLEST[kit]), **changes)


def pair_params(kit, **changes):
    return dict(dict(type="n", fingers=4, rows=1, dummies=1, top="metal2", **PAIR_SMALLEST[kit]), **changes)


def mirror_params(kit, **changes):
    return dict(dict(type="n", width=1000, length=1000, fingers=2, ratio=2, dummies=1, top="metal2"), **changes)


def refusals(kit, cases):
    return [pytest.param(kit, primitive, params, message, id=f"{kit} {name}")
            for name, primitive, params, message in cases]


def counted(kit):
    """refusals of counts, which no rule of the kit sets"""
    return refusals(kit, [
        ("no fingers", "mos", mos_params(kit, fingers=0), r"fingers must be a whole number of at least 1, not 0"),
        ("ratio 0", "current_mirror", mirror_params(kit, ratio=0), r"ratio 0 is not a whole number .* from 1 to 8"),
        ("ratio 9", "current_mirror", mirror_params(kit, ratio=9), r"ratio 9 is not a whole number .* from 1 to 8"),
        ("ratio 2.5", "current_mirror", mirror_params(kit, ratio=2.5), r"ratio must be a whole count, not 2\.5"),
        ("odd unit", "current_mirror", mirror_params(kit, fingers=3), r"fingers per unit 3 must be even"),
        ("empty unit", "current_mirror", mirror_params(kit, fingers=0),
         r"fingers per unit 0 must be even and at least 2"),
        ("pair fingers 5", "diff_pair", pair_params(kit, fingers=5),
         r"5 fingers per side can't be split into the 2 equal units of ABBA;"),
        ("pair rows 2 fingers 6", "diff_pair", pair_params(kit, fingers=6, rows=2),
         r"6 fingers per side can't be split into the 4 equal units of ABBA over BAAB; .* multiple of 4"),
        ("pair odd unit", "diff_pair", pair_params(kit, fingers=2), r"units of 1 on one row, .* multiple of 4"),
        ("pair unit 3", "diff_pair", pair_params(kit, fingers=6), r"units of 3 on one row"),
        ("pair no fingers", "diff_pair", pair_params(kit, fingers=0), r"0 fingers per side can't be split"),
        ("pair rows 3", "diff_pair", pair_params(kit, rows=3), r"rows 3 must be 1 \(ABBA\) or 2 \(ABBA over BAAB\)"),
    ])


REFUSALS = refusals("sky130", [
    ("short", "mos", mos_params("sky130", length=145), r"length 145 nm is below .* 150 nm \(rule poly\.1a\)"),
    ("length off grid", "mos", mos_params("sky130", length=152), r"length 152 nm is off the 5 nm manufacturing grid"),
    ("width off grid", "mos", mos_params("sky130", width=423),
     r"finger width 423 nm is off the 5 nm manufacturing grid"),
    ("narrow", "mos", mos_params("sky130", width=415), r"finger width 415 nm is below .* 420 nm \(rule difftap\.2\)"),
    ("thin ring", "mos", mos_params("sky130", ring_width=245),
     r"ring width 245 nm is below 250 nm.*\(rule licon\.5a\)"),
    ("short mirror", "current_mirror", mirror_params("sky130", length=145),
     r"length 145 nm is below .* 150 nm \(rule poly\.1a\)"),
    ("thin mirror ring", "current_mirror", mirror_params("sky130", ring_width=245),
     r"ring width 245 nm is below 250 nm"),
    ("pair unit 1 li", "diff_pair", pair_params("sky130", fingers=4, rows=2, length=215),
     r"gate straps of ga and gb lie 165 nm apart at length 215 nm \(rule li\.3\)"),
    # sky130 only: the poly pads of sg13g2 keep Gat.b at every legal length (below)
    ("pair unit 1 poly", "diff_pair", pair_params("sky130", fingers=4, rows=2, length=150),
     r"lie 160 nm apart at length 150 nm \(rule poly\.2\)"),
    # one row needs two contacts a column, 590 nm, above the device's 420 nm, and below both the larger is reported
    ("narrow pair", "diff_pair", pair_params("sky130", width=415),
     r"finger width 415 nm is below 590 nm, the narrowest finger with two contacts a column, .* \(rule licon\.2\)"),
    ("negative pair", "diff_pair", pair_params("sky130", width=-590),
     r"finger width -590 nm is below 590 nm, .* \(rule licon\.2\)"),
    ("one row, one contact", "diff_pair", pair_params("sky130", width=585),
     r"finger width 585 nm is below 590 nm, .* use two rows or a finger width of at least 590 nm "
     r"\(rule licon\.2\)"),
    ("one row, smallest finger", "diff_pair", pair_params("sky130", width=420),
     r"finger width 420 nm is below 590 nm, the narrowest finger with two contacts a column"),
    ("narrow pair on two rows", "diff_pair", pair_params("sky130", width=415, rows=2),
     r"finger width 415 nm is below .* 420 nm \(rule difftap\.2\)"),
]) + counted("sky130") + refusals("sg13g2", [
    ("short", "mos", mos_params("sg13g2", length=125), r"length 125 nm is below .* 130 nm \(rule Gat\.a\)"),
    ("length off grid", "mos", mos_params("sg13g2", length=132), r"length 132 nm is off the 5 nm manufacturing grid"),
    ("width off grid", "mos", mos_params("sg13g2", width=303),
     r"finger width 303 nm is off the 5 nm manufacturing grid"),
    ("narrow", "mos", mos_params("sg13g2", width=295),
     r"finger width 295 nm is below the sg13_lv_nmos model's minimum of 300 nm$"),
    ("thin ring", "mos", mos_params("sg13g2", ring_width=295), r"ring width 295 nm is below 300 nm.*\(rule Cnt\.c\)"),
    ("short mirror", "current_mirror", mirror_params("sg13g2", length=125),
     r"length 125 nm is below .* 130 nm \(rule Gat\.a\)"),
    ("thin mirror ring", "current_mirror", mirror_params("sg13g2", ring_width=295),
     r"ring width 295 nm is below 300 nm"),
    # a one-finger unit's gate strap is one metal1 shape with its landing, 160 + 2 * 50 wide (Cnt.a, M1.c1) and
    # 190 + 2 * 10 tall (V1.a, V1.c), widened to 0.09 um2 (M1.d): 90000 / 210 up to 429, + 5 = 434, so 440 on the
    # grid. Gates lie length + 160 + 2 * 110 apart (Cnt.f), so two straps keep length - 60, short of 220 (M1.e)
    # below a length of 280. The poly pads, 160 + 2 * 70 wide (Cnt.d), keep length + 80, above Gat.b (180).
    ("pair unit 1 metal1", "diff_pair", pair_params("sg13g2", fingers=4, rows=2, length=275),
     r"gate straps of ga and gb lie 215 nm apart at length 275 nm \(rule M1\.e\)"),
    ("narrow pair", "diff_pair", pair_params("sg13g2", width=295),
     r"finger width 295 nm is below 640 nm, the narrowest finger with two contacts a column, .* \(rule Cnt\.b\)"),
    ("negative pair", "diff_pair", pair_params("sg13g2", width=-640),
     r"finger width -640 nm is below 640 nm, .* \(rule Cnt\.b\)"),
    ("one row, one contact", "diff_pair", pair_params("sg13g2", width=635),
     r"finger width 635 nm is below 640 nm, .* use two rows or a finger width of at least 640 nm "
     r"\(rule Cnt\.b\)"),
    ("one row, smallest finger", "diff_pair", pair_params("sg13g2", width=300),
     r"finger width 300 nm is below 640 nm, the narrowest finger with two contacts a column"),
    ("narrow pair on two rows", "diff_pair", pair_params("sg13g2", width=295, rows=2),
     r"finger width 295 nm is below the sg13_lv_nmos model's minimum of 300 nm$"),
]) + counted("sg13g2")


@pytest.mark.parametrize("kit, primitive, params, message", REFUSALS, indirect=["kit"])
def test_bad_parameters_write_nothing(tmp_path, monkeypatch, capsys, kit, primitive, params, message):
    monkeypatch.setattr(library, "sweep", lambda name: {"bad": (primitive, params)})
    assert views.main(["--kit", kit.name, "--out", str(tmp_path)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert files(tmp_path) == []


@pytest.mark.parametrize("kit, edit", [
    ("sky130", (NMOS_MIN_WIDTH["sky130"], NMOS_MIN_WIDTH["sky130"].replace("0.42", "0.5"))),
    ("sky130", ('"difftap.2" = { um = 0.42,', '"difftap.2" = { um = 0.5,')),
    ("sg13g2", (NMOS_MIN_WIDTH["sg13g2"], NMOS_MIN_WIDTH["sg13g2"].replace("0.3", "0.5"))),
    ("sg13g2", ('"Act.a" = { um = 0.15,', '"Act.a" = { um = 0.5,')),
], indirect=["kit"], ids=["sky130 device minimum", "sky130 rule minimum", "sg13g2 device minimum",
                           "sg13g2 rule minimum"])
def test_greater_width_minimum_holds(edited_kit, tmp_path, kit, edit):
    edited = edited_kit(kit.name, edit)
    with pytest.raises(ValueError, match="finger width 495 nm is below"):
        views.write_views(*primitives.build(edited, "narrow", "mos", mos_params(kit.name, width=495)),
                          tmp_path / "narrow")
    assert files(tmp_path / "narrow") == []
    views.write_views(*primitives.build(edited, "wide", "mos", mos_params(kit.name, width=500)), tmp_path / "wide")
    assert len(files(tmp_path / "wide")) == 3


# sky130: contact in tap 170 + 2 * 40 (licon.5a); mcon in metal1 170 + 2 * 30 (m1.4), or 2 * 70 once m1.4 is raised.
# sg13g2: contact in tap 160 + 2 * 70 (Cnt.c); contact in metal1 160 + 2 * 0 (M1.c), or 2 * 80 once M1.c is raised.
@pytest.mark.parametrize("kit, edit, smallest, rule", [
    ("sky130", (), 250, "licon.5a"),
    ("sky130", (('"m1.4" = { um = 0.03,', '"m1.4" = { um = 0.07,'),), 310, "m1.4"),
    ("sg13g2", (), 300, "Cnt.c"),
    ("sg13g2", (('"M1.c" = { um = 0.0,', '"M1.c" = { um = 0.08,'),), 320, "M1.c"),
], indirect=["kit"], ids=["sky130 contact sets it", "sky130 metal1 sets it", "sg13g2 contact sets it",
                           "sg13g2 metal1 sets it"])
def test_greater_ring_minimum_holds(edited_kit, kit, edit, smallest, rule):
    edited = edited_kit(kit.name, *edit)
    with pytest.raises(ValueError, match=rf"ring width {smallest - 5} nm is below {smallest} nm.*\(rule {rule}\)"):
        guard_ring(edited, "substrate", 2000, 2000, smallest - 5)
    guard_ring(edited, "substrate", 2000, 2000, smallest)


# sky130: the tap implant reaches 125 nm into the hole (nsd.5a) and needs 380 nm across it (nsdm.1): 630 nm, more
# than one mcon on a side run (190 + 170 + 190 nm, ct.2) and the tap space (difftap.3).
# sg13g2: pSD reaches 300 nm into the hole (pSD.i) and needs 310 nm across it (pSD.b): 910 nm, more than one contact
# on a side run (180 + 160 + 180 nm, Cnt.b) and the diffusion space (Act.b); the NWell ring draws no implant, and
# its hole is held to the same size.
@pytest.mark.parametrize("kind", ["substrate", "nwell"])
@pytest.mark.parametrize("along", ["x", "y"])
@pytest.mark.parametrize("kit, hole, rule", [("sky130", 630, "nsdm.1"), ("sg13g2", 910, "pSD.b")],
                         indirect=["kit"], ids=KITS)
def test_ring_hole_too_small(kit, hole, rule, along, kind):
    size = (hole - 5, 2000) if along == "x" else (2000, hole - 5)
    with pytest.raises(ValueError, match=rf"below {hole} nm on a side \(rule {re.escape(rule)}\)"):
        guard_ring(kit, kind, *size, kit.ring_width)
    guard_ring(kit, kind, hole, hole, kit.ring_width)


# a cut run: sky130 with nsdm.1 lowered, an mcon run of 190 + 170 + 190 nm (ct.2) sets the hole; sg13g2 with
# Cnt.b raised to 0.4 um, a contact run of 400 + 160 + 400 nm sets it above pSD's 910 nm.
# the tap space: difftap.3 raised to 0.7 um, Act.b to 1 um.
@pytest.mark.parametrize("kit, edit, hole, rule", [
    ("sky130", ('"nsdm.1" = { um = 0.38,', '"nsdm.1" = { um = 0.2,'), 550, "ct.2"),
    ("sg13g2", ('"Cnt.b" = { um = 0.18,', '"Cnt.b" = { um = 0.4,'), 960, "Cnt.b"),
    ("sky130", ('"difftap.3" = { um = 0.27,', '"difftap.3" = { um = 0.7,'), 700, "difftap.3"),
    ("sg13g2", ('"Act.b" = { um = 0.21,', '"Act.b" = { um = 1.0,'), 1000, "Act.b"),
], indirect=["kit"], ids=["sky130 cut run", "sg13g2 cut run", "sky130 tap space", "sg13g2 tap space"])
def test_ring_hole_set_by_an_edited_rule(edited_kit, kit, edit, hole, rule):
    edited = edited_kit(kit.name, edit)
    with pytest.raises(ValueError, match=rf"below {hole} nm on a side \(rule {re.escape(rule)}\)"):
        guard_ring(edited, "substrate", hole - 5, 2000, edited.ring_width)
    guard_ring(edited, "substrate", hole, hole, edited.ring_width)


# sky130: corner cuts 500 nm inside the outer edge once licon.7 is raised lie inside + 2 * 290 - 2 * 500 - 2 * 170
# apart, so the contacts need 930 nm inside (licon.2, 170) and the mcons 950 nm (ct.2, 190).
# sg13g2: corner contacts 700 nm inside once M1.c1 is raised lie inside + 2 * 360 - 2 * 700 - 2 * 160 apart, so they
# need 1180 nm inside (Cnt.b, 180); there is no cut0 to Metal1.
@pytest.mark.parametrize("kit, edit, refused, inside", [
    ("sky130", ('"licon.7" = { um = 0.12,', '"licon.7" = { um = 0.5,'),
     [(925, r"corner contacts .* closer than 170 nm \(rule licon\.2\)"),
      (945, r"corner cut0s .* closer than 190 nm \(rule ct\.2\)")], 950),
    ("sg13g2", ('"M1.c1" = { um = 0.05,', '"M1.c1" = { um = 0.7,'),
     [(1175, r"corner contacts .* closer than 180 nm \(rule Cnt\.b\)")], 1180),
], indirect=["kit"], ids=KITS)
def test_corner_cuts_too_close_are_refused(edited_kit, kit, edit, refused, inside):
    edited = edited_kit(kit.name, edit)
    for size, message in refused:
        with pytest.raises(ValueError, match=message):
            guard_ring(edited, "substrate", size, 2000, edited.ring_width)
    guard_ring(edited, "substrate", inside, 2000, edited.ring_width)


# ring runs, worked by hand from each kit's rules: rows of cuts fill the ring's contact band, corner squares of
# rows x rows cuts sit at each end of the bottom and top bands, and every run between them is centred with its
# slack snapped down to 5.
# sky130, at the three points that broke licon.2 and mcon.2: licon 170 on a 340 pitch, mcon 170 on a 360 pitch,
# one row, corner cuts 120 inside the outer edge (licon.7), inset (ring width - 170) / 2 snapped down to 5.
# mirror, ring 395 around 66020 x 7880: outer 66810 x 8670, inset 110, top band from 8385
#   licon along: 460 to 66350, 194 cuts span 65790, first 460 + 50; side: 450 to 8215, 23 span 7650, 450 + 55
#   mcon along: 480 to 66330, 183 span 65690, 480 + 80; side: 470 to 8195, 21 span 7370, 470 + 175
# mos, ring 405 around 115285 x 14710: outer 116095 x 15520, inset 115, top band from 15230
#   licon along: 460 to 115635, 339 span 115090, 460 + 40; side: 455 to 15060, 43 span 14450, 455 + 75
#   mcon along: 480 to 115615, 320 span 115010, 480 + 60; side: 475 to 15040, 40 span 14210, 475 + 175
# mos, ring 265 around 32385 x 9250: outer 32915 x 9780, inset 45, top band from 9560
#   licon along: 460 to 32455, 94 span 31790, 460 + 100; side: 385 to 9390, 26 span 8670, 385 + 165
#   mcon along: 480 to 32435, 89 span 31850, 480 + 50; side: 405 to 9370, 25 span 8810, 405 + 75
# sg13g2, contacts only: 160 at Cnt.b 180 on a 340 pitch, (ring width - 2 * 70 + 180) // 340 rows (Cnt.c); beyond
# 4 rows every contact of the ring takes Cnt.b1 200, on a 360 pitch, and (ring width - 140 + 200) // 360 rows; the
# band is rows * 160 + (rows - 1) * space, inset (ring width - band) / 2 snapped down to 5, corner squares 70 inside
# the outer edge (Cnt.c, above M1.c1 50).
# mirror, ring 345 around 14425 x 6485: outer 15115 x 7175, 1 row (385 // 340), band 160, inset 90, top band from 6920
#   along: 410 to 14705, 42 cuts span 14100, first 410 + 95; side: 430 to 6740, 19 span 6280, 430 + 15
# mos, ring 1500 around 10440 x 5345: outer 13440 x 8345, 4 rows (1540 // 340), band 1180, inset 160, top band from
# 7005
#   along: 1430 to 12010, 31 span 10360, first 1430 + 110; side: 1520 to 6825, 16 span 5260, 1520 + 20
# mos, ring 1800 around 8740 x 7510: outer 12340 x 11110, 5 rows (1840 // 340, then 1860 // 360), band 1600,
# inset 100, top band from 9410
#   along: 1870 to 10470, 24 span 8440, first 1870 + 80; side: 1900 to 9210, 20 span 7000, 1900 + 155
HAND_RINGS = {
    ("sky130", "current_mirror_n_w4p215_l3p305_f2_r3_d1_m2_rw0p395"):
        dict(ring=395, outer=(66810, 8670), inset=110, end=120,
             cuts=dict(contact=(170, 340, 1, 510, 194, 505, 23), cut0=(170, 360, 1, 560, 183, 645, 21))),
    ("sky130", "mos_p_w10p925_l6p02_f16_d1_m3_rw0p405"):
        dict(ring=405, outer=(116095, 15520), inset=115, end=120,
             cuts=dict(contact=(170, 340, 1, 500, 339, 530, 43), cut0=(170, 360, 1, 540, 320, 650, 40))),
    ("sky130", "mos_p_w6p225_l1p92_f12_d1_m2_rw0p265"):
        dict(ring=265, outer=(32915, 9780), inset=45, end=120,
             cuts=dict(contact=(170, 340, 1, 560, 94, 550, 26), cut0=(170, 360, 1, 530, 89, 480, 25))),
    ("sg13g2", "current_mirror_p_w1_l0p5_f2_r2_d1_m3_rw0p345"):
        dict(ring=345, outer=(15115, 7175), inset=90, end=70, cuts=dict(contact=(160, 340, 1, 505, 42, 445, 19))),
    ("sg13g2", "mos_p_w1p5_l0p3_f6_d3_m2_rw1p5"):
        dict(ring=1500, outer=(13440, 8345), inset=160, end=70, cuts=dict(contact=(160, 340, 4, 1540, 31, 1540, 16))),
    ("sg13g2", "mos_n_w3_l0p5_f5_d1_m3_rw1p8"):
        dict(ring=1800, outer=(12340, 11110), inset=100, end=70, cuts=dict(contact=(160, 360, 5, 1950, 24, 2055, 20))),
}


@pytest.mark.parametrize("kit, name", sorted(HAND_RINGS), indirect=["kit"])
def test_ring_runs_equal_the_hand_calculation(kit, name):
    hand = HAND_RINGS[(kit.name, name)]
    cell, _ = primitives.build(kit, name, *SWEEPS[kit.name][name])
    shapes = cell.flat()
    tap = cell.bbox(["tap"])
    width, height = hand["outer"]
    ring, inset, end = hand["ring"], hand["inset"], hand["end"]
    assert (tap.width, tap.height) == (width, height)
    assert {"contact", "cut0"} & set(shapes) == set(hand["cuts"])
    for cut, (size, pitch, rows, along_first, along_count, side_first, side_count) in hand["cuts"].items():
        steps = [index * pitch for index in range(rows)]
        horizontal = [along_first + index * pitch for index in range(along_count)]
        vertical = [side_first + index * pitch for index in range(side_count)]
        along = [end + step for step in steps] + horizontal + [width - end - size - step for step in steps]
        placed = {"bottom": [], "top": [], "left": [], "right": []}
        for rect in shapes[cut]:
            assert (rect.width, rect.height) == (size, size)
            x, y = rect.x0 - tap.x0, rect.y0 - tap.y0
            if y + size <= ring:
                placed["bottom"].append((x, y))
            elif y >= height - ring:
                placed["top"].append((x, y))
            elif x + size <= ring:
                placed["left"].append((y, x))
            elif x >= width - ring:
                placed["right"].append((y, x))
        across = {"bottom": inset, "top": height - ring + inset, "left": inset, "right": width - ring + inset}
        for side, place in across.items():
            positions = along if side in ("bottom", "top") else vertical
            expected = sorted((position, place + step) for position in positions for step in steps)
            assert sorted(placed[side]) == expected, (cut, side)


# reading the drawing

def nm(value):
    return round(value * 1000)


def overlapping(a, b, closed):
    a, b = np.asarray(a).reshape(-1, 4)[:, None, :], np.asarray(b).reshape(-1, 4)[None, :, :]
    if closed:
        return ((a[..., 0] <= b[..., 2]) & (b[..., 0] <= a[..., 2]) & (a[..., 1] <= b[..., 3])
                & (b[..., 1] <= a[..., 3]))
    return (a[..., 0] < b[..., 2]) & (b[..., 0] < a[..., 2]) & (a[..., 1] < b[..., 3]) & (b[..., 1] < a[..., 3])


def ring_and_rows(rects):
    """the ring's tap sides and the rows' diffusion where the kit draws both on one GDS layer: the ring's sides
    reach the outer edge of that layer's shapes, and the rows lie inside the ring"""
    edges = (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))
    ring = [rect for rect in rects if any(rect[index] == edges[index] for index in range(4))]
    return ring, [rect for rect in rects if rect not in ring]


@dataclass
class Gate:
    rect: tuple
    net: str
    sides: frozenset


class Drawing:
    """the top cell of one GDS by kit layer in nm, joined into nets through its cuts and named by its labels"""

    def __init__(self, kit, path):
        (self.top,) = gdstk.read_gds(str(path)).top_level()
        drawing = defaultdict(list)
        for name, layer in kit.layers.items():
            if layer.drawn:
                drawing[layer.gds].append(name)
        pins = {layer.pin: name for name, layer in kit.layers.items() if layer.pin}
        found = defaultdict(list)
        self.rects, self.pins = defaultdict(list), defaultdict(list)
        for polygon in self.top.get_polygons():
            (x0, y0), (x1, y1) = polygon.bounding_box()
            rect = (nm(x0), nm(y0), nm(x1), nm(y1))
            assert round(polygon.area() * 1e6) == (rect[2] - rect[0]) * (rect[3] - rect[1]), "not a rectangle"
            pair = (polygon.layer, polygon.datatype)
            if pair in drawing:
                found[pair].append(rect)
            elif pair in pins:
                self.pins[pins[pair]].append(rect)
        for pair, rects in found.items():
            if sorted(drawing[pair]) == ["active", "tap"]:
                self.rects["tap"], self.rects["active"] = ring_and_rows(rects)
            else:
                (name,) = drawing[pair]
                self.rects[name] = rects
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
def drawings(built):
    cache = {}

    def read(kit, name):
        if (kit.name, name) not in cache:
            cache[(kit.name, name)] = Drawing(kit, built(kit, name) / "gds" / f"{name}.gds")
        return cache[(kit.name, name)]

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

@pytest.mark.parametrize("kit, name", CELLS, indirect=["kit"])
def test_lef_size_and_pins_match_gds(built, drawings, kit, name):
    drawing = drawings(kit, name)
    folder = built(kit, name)
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    assert (nm(x0), nm(y0)) == (0, 0)
    size, pins = lef_pins((folder / "lef" / f"{name}.lef").read_text())
    assert size == (nm(x1), nm(y1))

    ports, _ = subckt(folder / "spice" / f"{name}.spice")
    assert sorted(pins) == sorted(ports)
    by_lef = {layer.lef: layer.name for layer in kit.layers.values() if layer.lef}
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


@pytest.mark.parametrize("kit, name", CELLS, indirect=["kit"])
def test_labels_sit_on_the_grid(drawings, kit, name):
    grid = kit.grid
    off = [(text, point) for text, _, point, _ in drawings(kit, name).labels if point[0] % grid or point[1] % grid]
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
    device = kit.device(kind)
    names, unit = device["params"], device["unit"]
    _, lines = subckt(path)
    for (drain, gate, source, body), model, params in lines:
        assert model == device["model"] and body == "b"
        assert params[names["width"]].endswith(unit) and params[names["length"]].endswith(unit)
        entry = devices[(gate, frozenset((drain, source)))]
        entry[0] += int(params[names["fingers"]])
        entry[1] += nm(float(params[names["width"]].removesuffix(unit)))
        entry[2].add(nm(float(params[names["length"]].removesuffix(unit))))
    return {key: (count, width, sorted(lengths)) for key, (count, width, lengths) in devices.items()}


@pytest.mark.parametrize("kit, name", ROWS, indirect=["kit"])
def test_spice_fingers_and_width_match_drawn_gates(built, drawings, kit, name):
    # gates are grouped by gate net and the nets of their two columns, so dummies stay apart from the device
    _, params = SWEEPS[kit.name][name]
    kind = {"n": "nmos", "p": "pmos"}[params["type"]]
    drawn = drawn_devices(drawings(kit, name))
    assert drawn == written_devices(built(kit, name) / "spice" / f"{name}.spice", kit, kind)
    dummies = sum(count for (gate, _), (count, _, _) in drawn.items() if gate == "b")
    middle = int(params.get("rows") == 1)
    assert dummies == 2 * params["dummies"] * params.get("rows", 1) + middle


@pytest.mark.parametrize("kit, name", ROWS, indirect=["kit"])
def test_every_dummy_reaches_the_body(drawings, kit, name):
    # a dummy with both diffusions on a signal net is extracted with its two terminals merged, which hands
    # the end finger a second source path through the dummy's far column; the middle dummy of a one-row pair
    # stands between two source columns that each have their own strap, so merging them adds no path
    _, params = SWEEPS[kit.name][name]
    dummies = [gate for gate in drawings(kit, name).gates() if gate.net == "b"]
    middle = [gate for gate in dummies if "b" not in gate.sides]
    assert dummies and all("b" in gate.sides for gate in dummies if gate not in middle)
    if params.get("rows") == 1:
        assert len(middle) == 1 and middle[0].sides == {"s"}
        assert dummies.index(middle[0]) == len(dummies) // 2
    else:
        assert middle == []


@pytest.mark.parametrize("kit, name", MIRRORS, indirect=["kit"])
def test_mirror_ratio_from_drain_columns(drawings, kit, name):
    # an active gate belongs to the output when one of its columns reaches the out label, to the reference
    # when one reaches the ref label
    _, params = SWEEPS[kit.name][name]
    gates = [gate for gate in drawings(kit, name).gates() if gate.net == "ref"]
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


@pytest.mark.parametrize("kit, name", PAIRS, indirect=["kit"])
def test_pair_sides_share_one_centroid(drawings, kit, name):
    gap, gates = centroid_gap(drawings(kit, name))
    fingers = SWEEPS[kit.name][name][1]["fingers"]
    assert sum(g.net == "ga" for g in gates) == sum(g.net == "gb" for g in gates) == fingers
    assert gap <= kit.grid


# contacts a column holds, (w - 2 * 40 + 170) // 340 on sky130 (licon.1, licon.2, licon.5c) and (w - 2 * 70 + 180)
# // 340 on sg13g2 (Cnt.a, Cnt.b, Cnt.c): one row takes every width from two contacts; two rows take a single
# contact too
@pytest.mark.parametrize("kit, width, rows", [
    ("sky130", 590, 1), ("sky130", 925, 1), ("sky130", 930, 1), ("sky130", 1270, 1), ("sky130", 420, 2),
    ("sky130", 585, 2), ("sky130", 930, 2),
    ("sg13g2", 640, 1), ("sg13g2", 975, 1), ("sg13g2", 980, 1), ("sg13g2", 1320, 1), ("sg13g2", 300, 2),
    ("sg13g2", 635, 2), ("sg13g2", 980, 2),
], indirect=["kit"])
def test_pair_widths_either_side_of_a_contact_step_draw(kit, width, rows):
    primitives.build(kit, "edge", "diff_pair", pair_params(kit.name, width=width, rows=rows, fingers=4, length=500))


# two-row pairs of wide fingers from a random draw whose middle diffusion broke the latch-up distance in
# Magic's check; Magic passed 11900 and 10955 nm and failed 11910 and 10965 nm. Kept to sky130 because the
# 10 um finger cap of sg13g2 holds a two-row pair's diffusion within 14.3 um of the ring, short of LU.a and LU.b.
WIDE_N = dict(type="n", length=1455, fingers=20, rows=2, dummies=1, top="metal3", ring_width=285)
WIDE_P = dict(type="p", length=5195, fingers=16, rows=2, dummies=2, top="metal4", ring_width=580)


@pytest.mark.parametrize("params, width, rule", [(WIDE_N, 11905, "LU.2"), (WIDE_P, 10960, "LU.3")])
def test_diffusion_too_far_from_the_ring_is_refused(sky130, params, width, rule):
    primitives.build(sky130, "near", "diff_pair", dict(params, width=width - sky130.grid))
    with pytest.raises(ValueError, match=rf"lies 15000 nm from the guard ring's contacts, not less than 15000 nm "
                                         rf"\(rule {rule.replace('.', '[.]')}\)"):
        primitives.build(sky130, "far", "diff_pair", dict(params, width=width))


# the middle of a square hole of side S lies on the 5 um row, (S + 2 * c) / 2 from the ring's contact centres, with
# c the centres' distance from the hole: 60 + 170 / 2 = 145 on sky130's 290 nm ring, 100 + 160 / 2 = 180 on sg13g2's
# 360 nm ring; 29700 gives 14995 and 29710 gives 15000 (LU.2), 39630 gives 19995 and 39640 gives 20000 (LU.b)
@pytest.mark.parametrize("kit, near, far, rule", [
    ("sky130", 29700, 29710, "LU.2"),
    ("sg13g2", 39630, 39640, "LU.b"),
], indirect=["kit"], ids=KITS)
def test_a_grown_ring_can_break_the_latch_up_distance(kit, near, far, rule):
    params = mos_params(kit.name, width=5000, fingers=4)
    primitives.build(kit, "grown", "mos", dict(params, ring_size=(near, near)))
    limit = kit.rule("tap.nactive_distance")
    with pytest.raises(ValueError, match=rf"lies {limit} nm from the guard ring's contacts, not less than {limit} nm "
                                         rf"\(rule {re.escape(rule)}\)"):
        primitives.build(kit, "grown", "mos", dict(params, ring_size=(far, far)))


# two units of two fingers and the middle dummy lie between the sides' centres: 5 gate pitches of length + 170 +
# 2 * 55 on sky130 (licon.1, licon.11) and length + 160 + 2 * 110 on sg13g2 (Cnt.a, Cnt.f)
@pytest.mark.parametrize("kit, pitch", [("sky130", 150 + 280), ("sg13g2", 130 + 380)], indirect=["kit"], ids=KITS)
def test_centroid_reader_sees_a_split_pattern(kit, pitch, tmp_path, monkeypatch):
    # the same row drawn AABB must show the two sides' centroids a unit apart
    def split(unit):
        sides = ["a"] * 2 * unit + ["b"] * 2 * unit
        columns = ["s" if index % 2 == 0 else "d" + sides[min(index, 4 * unit - 1)] for index in range(4 * unit + 1)]
        return columns, [("ga", unit), ("ga", unit), ("gb", unit), ("gb", unit)]

    monkeypatch.setattr(diff_pair_module, "row_nets", split)
    params = pair_params(kit.name)
    views.write_views(*primitives.build(kit, "split", "diff_pair", params), tmp_path)
    gap, _ = centroid_gap(Drawing(kit, tmp_path / "gds" / "split.gds"))
    assert gap == 5 * pitch


@pytest.mark.parametrize("kit, name", PAIRS, indirect=["kit"])
def test_pair_sides_see_equal_wiring(drawings, kit, name):
    area, cuts, crossed = drawings(kit, name).wiring(kit)
    for a, b in (("da", "db"), ("ga", "gb")):
        assert area[a] == area[b], f"{a} {area[a]}, {b} {area[b]}"
        assert cuts[a] == cuts[b]
        for other in area:
            assert crossed[(a, other)] == crossed[(b, SWAP[other])], f"{a} and {b} over {other}"


@pytest.mark.parametrize("kit, name, width, length", [
    ("sky130", "mos_n_w0p42_l0p15_f1_d1_m2", 420, 150),
    ("sg13g2", "mos_n_w0p3_l0p13_f1_d1_m2", 300, 130),
], indirect=["kit"], ids=KITS)
def test_mos_reads_its_own_fingers(drawings, kit, name, width, length):
    # the reader itself: one finger between one dummy at each end
    gates = drawings(kit, name).gates()
    assert [(gate.net, sorted(gate.sides)) for gate in gates] == [("b", ["b", "s"]), ("g", ["d", "s"]),
                                                                   ("b", ["b", "d"])]
    assert {gate.rect[3] - gate.rect[1] for gate in gates} == {width}
    assert {gate.rect[2] - gate.rect[0] for gate in gates} == {length}


def contacts_per_column(cell):
    """contacts over the diffusion, grouped by column centre"""
    diffusion = cell.flat()["active"][0]
    columns = defaultdict(int)
    for cut in cell.flat()["contact"]:
        if diffusion.contains(cut):
            columns[cut.cx] += 1
    return [columns[x] for x in sorted(columns)]


# full columns hold (w - 2 * 40 + 170) // 340 on sky130 and (w - 2 * 70 + 180) // 340 on sg13g2; an end column
# takes half of them, rounded up
@pytest.mark.parametrize("kit, width, full, half", [
    ("sky130", 1000, 3, 2), ("sky130", 2000, 6, 3), ("sky130", 420, 1, 1),
    ("sg13g2", 975, 2, 1), ("sg13g2", 980, 3, 2), ("sg13g2", 2000, 6, 3), ("sg13g2", 300, 1, 1),
], indirect=["kit"])
def test_end_columns_get_half_the_contacts(kit, width, full, half):
    # one dummy at each end: columns are dummy, end, inner ..., end, dummy
    cell, _ = primitives.build(kit, "row", "mos", mos_params(kit.name, width=width, fingers=4, dummies=1))
    counts = contacts_per_column(cell)
    assert counts == [full, half, full, full, full, half, full]


def test_single_finger_keeps_every_contact(kit):
    cell, _ = primitives.build(kit, "row", "mos", mos_params(kit.name, width=2000, fingers=1, dummies=1))
    assert contacts_per_column(cell) == [6, 6, 6, 6]


# contacts a finger width holds, (w - 2 * 40 + 170) // 340 on sky130 (licon.1, licon.2, licon.5c) and
# (w - 2 * 70 + 180) // 340 on sg13g2 (Cnt.a, Cnt.b, Cnt.c), and the even count that an inner column of one row
# carries
ONE_ROW_CONTACTS = {
    "sky130": {1500: (4, 4), 2000: (6, 6), 2580: (7, 6), 3970: (11, 10), 5130: (15, 14), 7860: (23, 22)},
    "sg13g2": {2000: (6, 6), 2380: (7, 6), 10000: (29, 28)},
}
ONE_ROW_PAIRS = [(kit, name) for kit, name in PAIRS if SWEEPS[kit][name][1]["rows"] == 1]


@pytest.mark.parametrize("kit, name", ONE_ROW_PAIRS, indirect=["kit"])
def test_one_row_pair_columns_from_the_gds(drawings, kit, name):
    params = SWEEPS[kit.name][name][1]
    drawing = drawings(kit, name)
    (active,) = drawing.rects["active"]
    columns = defaultdict(int)
    for cut in drawing.rects["contact"]:
        if overlapping(cut, active, False)[0, 0]:
            columns[(cut[0] + cut[2]) // 2] += 1
    counts = [columns[x] for x in sorted(columns)]
    dummies = params["dummies"]
    full, inner = ONE_ROW_CONTACTS[kit.name][params["width"]]
    # the row's columns: an end column, a side of inner ones, the two beside the middle dummy, the other side
    # of inner ones and the other end column
    row = counts[dummies:len(counts) - dummies]
    fingers = params["fingers"]
    assert len(row) == 2 * fingers + 2
    assert set(row[1:fingers] + row[fingers + 2:-1]) == {inner} and inner % 2 == 0
    assert row[0] == row[fingers] == row[fingers + 1] == row[-1] == inner // 2
    assert counts[:dummies] == counts[len(counts) - dummies:] == [full] * dummies


@pytest.mark.parametrize("kit, name", ONE_ROW_PAIRS, indirect=["kit"])
def test_one_row_source_bus_is_fed_at_the_a_b_boundaries(drawings, kit, name):
    drawing = drawings(kit, name)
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


# the widths of a random draw that hold an odd contact count, refused before the inner columns of one row dropped
# a contact; kept to sky130, whose draw it was
def test_sweep_holds_the_drawn_odd_count_widths():
    drawn = {SWEEPS[kit][name][1]["width"] for kit, name in ONE_ROW_PAIRS if kit == "sky130"}
    assert {7860, 3970, 2580, 5130} <= drawn


@pytest.mark.parametrize("kit", KITS, indirect=True)
def test_one_row_pairs_of_odd_contact_counts_cover_both_types(kit):
    points = [SWEEPS[kit.name][name][1] for each, name in ONE_ROW_PAIRS if each == kit.name]
    odd = {params["type"] for params in points if ONE_ROW_CONTACTS[kit.name][params["width"]][0] % 2}
    assert odd == {"n", "p"}


@pytest.mark.parametrize("count", [0, 7])
@pytest.mark.parametrize("kit, rule", [("sky130", "licon.2"), ("sg13g2", "Cnt.b")], indirect=["kit"], ids=KITS)
def test_row_refuses_a_column_count_the_width_cannot_hold(kit, rule, count):
    cell = Cell("row", kit)
    with pytest.raises(ValueError, match=rf"{count} contacts a column do not fit a finger width of 2000 nm, which "
                                         rf"holds 1 to 6 \(rule {re.escape(rule)}\)"):
        draw_row(cell, kit, "nmos", 2000, 500, ["s", "d", "s"], 1, ["d", "s"], ("metal2", 500),
                 column_contacts=count)


# a width and a length of an odd grid count on each kit
ODD = {"sky130": dict(width=425, length=155), "sg13g2": dict(width=305, length=135)}


@pytest.mark.parametrize("primitive, params", [
    ("mos", dict(fingers=1)),
    ("mos", dict(fingers=3, dummies=2)),
    ("current_mirror", dict(ratio=3)),
], ids=["one finger", "three fingers", "mirror"])
def test_gate_length_of_an_odd_grid_count_draws(kit, primitive, params):
    # a gate of an odd grid count has its centre between grid points; every contact on it must still land on the grid
    if primitive == "mos":
        params = mos_params(kit.name, **ODD[kit.name], **params)
    else:
        params = mirror_params(kit.name, length=ODD[kit.name]["length"], **params)
    cell, _ = primitives.build(kit, "odd", primitive, params)
    for rects in cell.flat().values():
        assert all(value % kit.grid == 0 for rect in rects for value in (rect.x0, rect.y0, rect.x1, rect.y1))


# large cut arrays on sg13g2: an array of more than 4 rows and 4 columns of contacts keeps Cnt.b1 (200) in one
# direction at least and Cnt.b (180) in the other, one of more than 3 rows and 3 columns of vias keeps V1.b1 to
# V4.b1 (290) and V1.b to V4.b (220) alike.
# rings: (width - 2 * 70 + 180) // 340 rows of contacts, so 1800 and 2200 nm hold 5 and 6 rows, which at Cnt.b1
# stay (width - 140 + 200) // 360 = 5 and 6, while 1500 nm holds 4 and keeps Cnt.b.
# one-unit string heads: a P x P pad stack holds (P - 2 * 10 + 220) // 410 vias along x (V1.c; the 5 nm of V2.c to
# V4.c give the same counts here) and (P - 2 * 50 + 220) // 410 along y (V1.c1 to V4.c1). 1200 nm gives 3 x 3;
# 2000, 2400 and 3000 nm give 5 x 5, 6 x 6 and 7 x 7, which at V1.b1 become (P - 20 + 290) // 480 by
# (P - 100 + 290) // 480, so 4 x 4, 5 x 5 and 6 x 6.
LARGE_RULES = {"contact": (160, 4, 180, 200), "cut1": (190, 3, 220, 290), "cut2": (190, 3, 220, 290),
               "cut3": (190, 3, 220, 290), "cut4": (190, 3, 220, 290)}
LARGE_ARRAYS = {
    "mos_n_w3_l0p5_f5_d1_m3_rw1p8": {"contact": (5, 5)},
    "current_mirror_n_w2_l1_f4_r1_d2_m4_rw2p2": {"contact": (6, 6)},
    "resistor_string_w0p5_l8_u1_d1_m4_pad2": {"cut1": (4, 4), "cut2": (4, 4), "cut3": (4, 4)},
    "resistor_string_w1_l8_u1_d1_m5_pad2": {"cut1": (4, 4), "cut2": (4, 4), "cut3": (4, 4), "cut4": (4, 4)},
    "resistor_string_w0p5_l8_u1_d1_m5_pad2p4": {"cut1": (5, 5), "cut2": (5, 5), "cut3": (5, 5), "cut4": (5, 5)},
    "resistor_string_w1_l8_u1_d1_m5_pad3": {"cut1": (6, 6), "cut2": (6, 6), "cut3": (6, 6), "cut4": (6, 6)},
}
RINGED = [name for name, (primitive, _) in SWEEPS["sg13g2"].items() if primitive != "cap_array"]


def arrays(rects, reach):
    """cuts grouped into arrays: two cuts belong together when they lie within reach of each other along both axes"""
    groups = []
    for rect in sorted(rects, key=lambda rect: (rect.y0, rect.x0)):
        near = [group for group in groups
                if any(max(rect.x0 - other.x1, other.x0 - rect.x1) <= reach
                       and max(rect.y0 - other.y1, other.y0 - rect.y1) <= reach for other in group)]
        merged = [rect] + [other for group in near for other in group]
        groups = [group for group in groups if group not in near] + [merged]
    return groups


def spacings(array):
    """columns and rows of a full array, and the least space between its cuts along x and along y"""
    xs, ys = sorted({rect.x0 for rect in array}), sorted({rect.y0 for rect in array})
    assert len(xs) * len(ys) == len(array), "not a full array"
    size = array[0].width
    gaps = [min((after - before - size for before, after in zip(axis, axis[1:])), default=None) for axis in (xs, ys)]
    return (len(xs), len(ys)), gaps


@pytest.mark.parametrize("name", RINGED)
def test_large_cut_arrays_keep_the_wider_spacing(name):
    kit = kits.load("sg13g2")
    cell, _ = primitives.build(kit, name, *SWEEPS["sg13g2"][name])
    shapes = cell.flat()
    params = SWEEPS["sg13g2"][name][1]
    ring = params.get("ring_width") or kit.ring_width
    tap = cell.bbox(["tap"])
    found = {}

    # the contact square in each ring corner
    corners = [(tap.x0, tap.y0), (tap.x1 - ring, tap.y0), (tap.x0, tap.y1 - ring), (tap.x1 - ring, tap.y1 - ring)]
    for x, y in corners:
        square = [rect for rect in shapes["contact"]
                  if x <= rect.x0 and rect.x1 <= x + ring and y <= rect.y0 and rect.y1 <= y + ring]
        found.setdefault("contact", []).append(square)

    # the via arrays of each level at a one-unit string's heads
    if params.get("units") == 1:
        for cut in kit.cuts[:4]:
            for array in arrays(shapes.get(cut, []), LARGE_RULES[cut][3]):
                found.setdefault(cut, []).append(array)

    large = {}
    for cut, groups in found.items():
        size, threshold, space, wide = LARGE_RULES[cut]
        for array in groups:
            assert array and {(rect.width, rect.height) for rect in array} == {(size, size)}, cut
            counts, gaps = spacings(array)
            kept = [gap for gap in gaps if gap is not None]
            assert all(gap >= space for gap in kept), (cut, counts, gaps)
            if min(counts) > threshold:
                assert large.setdefault(cut, counts) == counts, cut
                assert max(kept) >= wide, (cut, counts, gaps)
    assert large == LARGE_ARRAYS.get(name, {})
