import os
import re
from pathlib import Path

import gdstk
import pytest

from bench_reading import bench_figures, ngspice_figures, one_figure
from jarlay import library, views
from jarlay.primitives.resistor_string import designed_resistance, resistor_string

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "string.sp"
STRINGS = [
    dict(width=690, length=8000, units=2, dummies=1, top="metal2"),
    dict(width=1410, length=8000, units=8, dummies=2, top="metal3"),
    dict(width=350, length=3000, units=3, dummies=1, top="metal5", pad=3000),
]


def string_params(**changes):
    return dict(dict(width=690, length=8000, units=2, dummies=1, top="metal2"), **changes)


def boxes(cell, pair):
    found = [polygon.bounding_box() for polygon in cell.get_polygons(layer=pair[0], datatype=pair[1])]
    return sorted((round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
                  for (x0, y0), (x1, y1) in found)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, sky130):
    """(parameters, devices, {layer: boxes}) of each string written to GDS and SPICE"""
    out = tmp_path_factory.mktemp("strings")
    found = []
    for index, params in enumerate(STRINGS):
        views.write_views(*resistor_string(sky130, f"string{index}", **params), out)
        cell = gdstk.read_gds(str(out / "gds" / f"string{index}.gds")).top_level()[0]
        layers = {name: boxes(cell, sky130.layer(name).gds) for name in ("poly", "res_body", "cut0", "li")}
        devices = [line.split() for line in (out / "spice" / f"string{index}.spice").read_text().splitlines()
                   if line.startswith("XR")]
        found.append((params, devices, layers))
    return found


@pytest.mark.parametrize("width, length, units, effective", [
    (690, 8000, 2, 0.69 - 0.001),
    (350, 3000, 3, 0.35 - 0.001 - 0.0672 * (0.69 - 0.35)),
], ids=["wide", "narrow"])
def test_designed_resistance_by_hand(sky130, width, length, units, effective):
    unit = 325 * (length / 1000 + 0.247) / effective + 345.8312 / (effective + 0.1558)
    assert designed_resistance(sky130, width, length, units) == pytest.approx(units * unit, rel=1e-3)


def test_designed_resistance_equals_the_kit_model(sky130, tmp_path):
    library_path = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    assert library_path.is_file(), f"no kit models at {library_path}"
    sizes = [(350, 2000), (690, 8000), (1410, 8000), (5730, 20000)]
    lines = [f"V{index} a{index} 0 1\nX{index} a{index} 0 0 sky130_fd_pr__res_high_po w={width / 1000:g} "
             f"l={length / 1000:g}" for index, (width, length) in enumerate(sizes)]
    prints = " ".join(f"r{index}" for index in range(len(sizes)))
    lets = "\n".join(f"let r{index} = -1 / i(v{index})" for index in range(len(sizes)))
    deck = (f"one kit resistor a size at tt\n.lib {library_path} tt\n.temp 27\n" + "\n".join(lines)
            + f"\n.control\nop\n{lets}\nprint {prints}\n.endc\n.end\n")
    figures = ngspice_figures(tmp_path, deck)
    for index, (width, length) in enumerate(sizes):
        ohms = one_figure(figures, f"r{index}")
        assert designed_resistance(sky130, width, length, 1) == pytest.approx(ohms, rel=5e-3), (width, length)


@pytest.mark.parametrize("params, message", [
    (string_params(units=0), r"units 0 must be a whole number of at least 1"),
    (string_params(dummies=0), r"dummies 0 must be a whole number of at least 1"),
    (string_params(width=300), r"width 300 nm is below 350 nm, the narrowest .* \(rules rpm\.1b to rpm\.1f\)"),
    (string_params(width=1000), r"width 1000 nm is not one of the widths 350, 690, 1410, 2850, 5730 nm .*"
                                r"\(rules rpm\.1b to rpm\.1f\)"),
    (string_params(length=400), r"length 400 nm is below the sky130_fd_pr__res_high_po minimum of 500 nm"),
    (string_params(length=505), r"length 505 nm is below 510 nm, .* \(rules rpm\.1b to rpm\.1f, licon\.8a\)"),
    (string_params(top="metal1"), r"port metal 'metal1' is not one of metal2, metal3, metal4, metal5"),
    (string_params(top="metal3", pad=480), r"pad 480 nm is below 490 nm, the smallest metal3 stack \(rule m3\.6\)"),
    (string_params(pad=300), r"pad 300 nm is below 320 nm, .* \(rule via\.5a\)"),
    (string_params(top="metal5", pad=3005), r"pad 3005 nm is wider than 3000 nm, .* \(rule m1\.3ab\)"),
], ids=["no units", "no dummies", "narrow", "between widths", "short", "short for magic", "metal1", "metal3 area",
        "one via", "wide pad"])
def test_bad_parameters_write_nothing(tmp_path, monkeypatch, capsys, params, message):
    monkeypatch.setitem(library.PRIMITIVES, "resistor_string", resistor_string)
    monkeypatch.setattr(library, "sweep", lambda kit: {"bad": ("resistor_string", params)})
    assert views.main(["--kit", "sky130", "--out", str(tmp_path)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert [path for path in tmp_path.rglob("*") if path.is_file()] == []


def test_emitted_sizes_equal_the_drawn_strips(drawn):
    for params, devices, layers in drawn:
        units, dummies = params["units"], params["dummies"]
        assert len(layers["poly"]) == len(layers["res_body"]) == units + 2 * dummies
        for unit in range(units):
            poly = layers["poly"][dummies + unit]
            marker = layers["res_body"][dummies + unit]
            name, a, b, bulk, model, width, length = devices[unit]
            assert (a, b, bulk) == (f"t{unit}", f"t{unit + 1}", "b")
            assert width == f"W={(poly[2] - poly[0]) / 1000:g}"
            assert length == f"L={(marker[3] - marker[1]) / 1000:g}"
        assert [device[1:4] for device in devices[units:]] == [["b", "b", "b"]] * (2 * dummies)


def test_every_dummy_is_drawn_and_tied(drawn):
    for params, devices, layers in drawn:
        units, dummies = params["units"], params["dummies"]
        strips = layers["poly"]
        ring_side = {"left": strips[0][0], "right": strips[-1][2]}
        for side, indices in (("left", range(dummies)), ("right", range(units + dummies, units + 2 * dummies))):
            for index in indices:
                x0, y0, x1, y1 = strips[index]
                cuts = [cut for cut in layers["cut0"]
                        if x0 <= cut[0] and cut[2] <= x1 and y0 <= cut[1] and cut[3] <= y1]
                assert cuts == [], (side, index)
                for head in (y0, y1):
                    ties = [li for li in layers["li"] if li[0] < x1 and x0 < li[2] and li[1] <= head <= li[3]
                            and (li[0] < ring_side["left"] if side == "left" else li[2] > ring_side["right"])]
                    assert ties, (side, index, head)


@pytest.mark.parametrize("width, top", [(690, "metal2"), (1410, "metal3")])
def test_two_units_mirror_about_the_middle_tap(sky130, width, top):
    cell, _ = resistor_string(sky130, "two", width, 8000, 2, 1, top)
    box = cell.bbox()
    for layer, rects in cell.flat().items():
        mirrored = {(box.x0 + box.x1 - rect.x1, rect.y0, box.x0 + box.x1 - rect.x0, rect.y1) for rect in rects}
        assert mirrored == {(rect.x0, rect.y0, rect.x1, rect.y1) for rect in rects}, layer


def deck_designs():
    return {cell: float(value) for cell, value in re.findall(r"(?m)^let design_(\w+) = (\S+)$", DECK.read_text())}


def test_deck_designs_are_the_library_figures(sky130):
    # every string of the sweep is in the deck with its designed resistance, to the six digits printed there
    deck = DECK.read_text()
    designs = deck_designs()
    strings = {name: params for name, (primitive, params) in library.sweep("sky130").items()
               if primitive == "resistor_string"}
    for name, params in strings.items():
        instance = re.search(rf"(?m)^X(\w+) .* {name}$", deck)
        assert instance, f"{name} is not in {DECK.name}"
        ports = instance[0].split()[1:-1]
        assert len(ports) == params["units"] + 2
        hand = designed_resistance(sky130, params["width"], params["length"], params["units"])
        assert designs[instance[1]] == pytest.approx(hand, rel=1e-5), name
    assert len(designs) == len(strings)


def test_bench_reads_the_sense_of_the_midpoint_and_the_resistance():
    # on the schematic netlists, a resistor of ten units across the upper unit of a two-unit string lifts the
    # middle tap to 11/21 of the top and lowers the string to 21/22 of its two units; the body figures read
    # here are the kit model's at tt, within 0.5 % of the designed values
    figures = bench_figures(ROOT, "signoff/passives_sky130.toml", "string", "extra", "{10 * 4299.46}")
    midpoints = figures["midpoint_error_pct"]
    assert midpoints[0] == pytest.approx(100 * (11 / 21 - 0.5), rel=2e-3)
    designs = deck_designs()
    assert one_figure(figures, "ohms_a4") == pytest.approx(designs["a4"], rel=5e-3)
    assert one_figure(figures, "ohms_a2") == pytest.approx(one_figure(figures, "ohms_a4") / 2 * 21 / 22, rel=2e-3)
