import os
import re
from pathlib import Path

import gdstk
import pytest

from bench_reading import bench_figures, ngspice_figures, one_figure
from jarlay import kit as kits
from jarlay import library, primitives, views
from jarlay.circuit import Subckt
from jarlay.primitives.resistor_string import designed_resistance, resistor_string

ROOT = Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")
DECKS = {"sky130": ROOT / "benches" / "string.sp", "sg13g2": ROOT / "benches" / "string_sg13g2.sp"}
STRINGS = {
    "sky130": [
        dict(width=690, length=8000, units=2, dummies=1, top="metal2"),
        dict(width=1410, length=8000, units=8, dummies=2, top="metal3"),
        dict(width=350, length=3000, units=3, dummies=1, top="metal5", pad=3000),
    ],
    "sg13g2": [
        dict(width=500, length=8000, units=2, dummies=1, top="metal2"),
        dict(width=1000, length=8000, units=8, dummies=2, top="metal3"),
        dict(width=2000, length=3000, units=3, dummies=1, top="metal5", pad=2400),
    ],
}
# the narrower width of each kit's strings and a wider one, with the port metal of their two-unit strings
TWO_UNITS = {"sky130": [(690, "metal2"), (1410, "metal3")], "sg13g2": [(500, "metal2"), (1000, "metal3")]}
# each kit's models at tt, the lines that open its .control block, and the sizes simulated
MODELS = {
    "sky130": ("sky130A/libs.tech/combined/sky130.lib.spice", "tt", None,
               [(350, 2000), (690, 8000), (1410, 8000), (5730, 20000)]),
    "sg13g2": ("ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib", "res_typ",
               "ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi",
               [(500, 2000), (500, 8000), (1000, 8000), (2000, 20000)]),
}


def string_params(kit_name, **changes):
    width = TWO_UNITS[kit_name][0][0]
    return dict(dict(width=width, length=8000, units=2, dummies=1, top="metal2"), **changes)


def boxes(cell, pair):
    found = [polygon.bounding_box() for polygon in cell.get_polygons(layer=pair[0], datatype=pair[1])]
    return sorted((round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
                  for (x0, y0), (x1, y1) in found)


def kit_path(relative):
    path = Path(os.environ["PDK_ROOT"], relative)
    assert path.is_file(), f"no kit file at {path}"
    return path


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """(parameters, devices, {layer: boxes}) of each string of a kit written to GDS and SPICE; the layers are
    the poly, the body marker, the first conductor and the first cut above it"""
    found = {}

    def strings_of(kit_name):
        if kit_name in found:
            return found[kit_name]
        kit = kits.load(kit_name)
        out = tmp_path_factory.mktemp(f"strings_{kit_name}")
        layers_read = {"poly": "poly", "res_body": "res_body", "first": kit.conductors[0], "first_cut": kit.cuts[0]}
        found[kit_name] = []
        for index, params in enumerate(STRINGS[kit_name]):
            views.write_views(*resistor_string(kit, f"string{index}", **params), out)
            cell = gdstk.read_gds(str(out / "gds" / f"string{index}.gds")).top_level()[0]
            layers = {key: boxes(cell, kit.layer(layer).gds) for key, layer in layers_read.items()}
            devices = [line.split() for line in (out / "spice" / f"string{index}.spice").read_text().splitlines()
                       if line.startswith("XR")]
            found[kit_name].append((params, devices, layers))
        return found[kit_name]

    return strings_of


@pytest.mark.parametrize("kit_name, width, length, units, unit_ohms", [
    ("sky130", 690, 8000, 2, 325 * 8.247 / (0.69 - 0.001) + 345.8312 / (0.69 - 0.001 + 0.1558)),
    ("sky130", 350, 3000, 3, 325 * 3.247 / (0.35 - 0.001 - 0.0672 * (0.69 - 0.35))
     + 345.8312 / (0.35 - 0.001 - 0.0672 * (0.69 - 0.35) + 0.1558)),
    ("sg13g2", 500, 8000, 2, 260 * 8 / (0.5 + 0.012) + 70 / 0.5),
    ("sg13g2", 2000, 3000, 3, 260 * 3 / (2 + 0.012) + 70 / 2),
], ids=["sky130-wide", "sky130-narrow", "sg13g2-narrow", "sg13g2-wide"])
def test_designed_resistance_by_hand(kit_name, width, length, units, unit_ohms):
    assert designed_resistance(kits.load(kit_name), width, length, units) == pytest.approx(units * unit_ohms, rel=1e-3)


@pytest.mark.parametrize("kit_name", KITS)
def test_designed_resistance_equals_the_kit_model(kit_name, tmp_path):
    # the device lines are the ones that the library writes, so their names, units and fixed parameters are
    # simulated too
    kit = kits.load(kit_name)
    library_file, section, osdi, sizes = MODELS[kit_name]
    subckt = Subckt("kit", ())
    for index, (width, length) in enumerate(sizes):
        subckt.res(kit, f"a{index}", "0", "0", width, length)
    lines = [f"V{index} a{index} 0 1\n{line}" for index, line in enumerate(subckt.text().splitlines()[1:-1])]
    prints = " ".join(f"r{index}" for index in range(len(sizes)))
    lets = "\n".join(f"let r{index} = -1 / i(v{index})" for index in range(len(sizes)))
    control = f"pre_osdi {kit_path(osdi)}\n" if osdi else ""
    deck = (f"one kit resistor a size at tt\n.lib {kit_path(library_file)} {section}\n.temp 27\n" + "\n".join(lines)
            + f"\n.control\n{control}op\n{lets}\nprint {prints}\n.endc\n.end\n")
    figures = ngspice_figures(tmp_path, deck)
    for index, (width, length) in enumerate(sizes):
        ohms = one_figure(figures, f"r{index}")
        assert designed_resistance(kit, width, length, 1) == pytest.approx(ohms, rel=5e-3), (width, length)


BAD = {
    "sky130": [
        (dict(width=300), r"width 300 nm is below 350 nm, the narrowest .* \(rules rpm\.1b to rpm\.1f\)", "narrow"),
        (dict(width=1000), r"width 1000 nm is not one of the widths 350, 690, 1410, 2850, 5730 nm .*"
                           r"\(rules rpm\.1b to rpm\.1f\)", "between widths"),
        # below the model's 500 nm and the 510 nm that Magic needs, the larger is reported
        (dict(length=400), r"length 400 nm is below 510 nm, .* \(rules rpm\.1b to rpm\.1f, licon\.8a\)", "short"),
        (dict(length=-510), r"length -510 nm is below 510 nm, .* \(rules rpm\.1b to rpm\.1f, licon\.8a\)",
         "negative"),
        (dict(length=505), r"length 505 nm is below 510 nm, .* \(rules rpm\.1b to rpm\.1f, licon\.8a\)",
         "short for magic"),
        (dict(top="metal3", pad=480), r"pad 480 nm is below 490 nm, the smallest metal3 stack \(rule m3\.6\)",
         "metal3 area"),
        (dict(pad=300), r"pad 300 nm is below 320 nm, .* \(rule via\.5a\)", "one via"),
        (dict(top="metal5", pad=3005), r"pad 3005 nm is wider than 3000 nm, .* \(rule m1\.3ab\)", "wide pad"),
    ],
    "sg13g2": [
        (dict(width=400), r"width 400 nm is below 500 nm, the narrowest rppd \(rules Rppd\.a\)", "narrow"),
        (dict(width=700), r"width 700 nm is not one of the widths 500, 1000, 2000 nm .* \(rules Rppd\.a\)",
         "between widths"),
        (dict(length=495), r"length 495 nm is below the rppd minimum of 500 nm", "short"),
        (dict(top="metal3", pad=375), r"pad 375 nm is below 380 nm, the smallest metal3 stack \(rule M3\.d\)",
         "metal3 area"),
        (dict(pad=300), r"pad 300 nm is below 380 nm, the smallest metal2 stack \(rule M2\.d\)", "metal2 area"),
        (dict(top="metal5", pad=10005), r"pad 10005 nm is wider than 10000 nm, .* \(rule Mn\.f\)", "wide pad"),
    ],
}
SHARED = [
    (dict(units=0), r"units 0 must be a whole number of at least 1", "no units"),
    (dict(dummies=0), r"dummies 0 must be a whole number of at least 1", "no dummies"),
    (dict(top="metal1"), r"port metal 'metal1' is not one of metal2, metal3, metal4, metal5", "metal1"),
]
CASES = [(kit_name, changes, message, case) for kit_name in KITS for changes, message, case in SHARED + BAD[kit_name]]


@pytest.mark.parametrize("kit_name, changes, message", [case[:3] for case in CASES],
                         ids=[f"{case[0]}-{case[3]}" for case in CASES])
def test_bad_parameters_write_nothing(tmp_path, monkeypatch, capsys, kit_name, changes, message):
    monkeypatch.setitem(primitives.PRIMITIVES, "resistor_string", resistor_string)
    monkeypatch.setattr(library, "sweep", lambda kit: {"bad": ("resistor_string", string_params(kit_name, **changes))})
    assert views.main(["--kit", kit_name, "--out", str(tmp_path)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert [path for path in tmp_path.rglob("*") if path.is_file()] == []


@pytest.mark.parametrize("kit_name, length", [("sky130", 510), ("sg13g2", 500)])
def test_the_reported_least_length_is_drawn(kit_name, length):
    resistor_string(kits.load(kit_name), "least", **string_params(kit_name, length=length))


@pytest.mark.parametrize("kit_name", KITS)
def test_emitted_sizes_equal_the_drawn_strips(drawn, kit_name):
    device = kits.load(kit_name).device("resistor")
    names, unit = device["params"], device["unit"]
    for params, devices, layers in drawn(kit_name):
        units, dummies = params["units"], params["dummies"]
        assert len(layers["poly"]) == len(layers["res_body"]) == units + 2 * dummies
        for index in range(units):
            poly = layers["poly"][dummies + index]
            marker = layers["res_body"][dummies + index]
            name, a, b, bulk, model, *values = devices[index]
            assert (a, b, bulk, model) == (f"t{index}", f"t{index + 1}", "b", device["model"])
            assert dict(value.split("=") for value in values) == {
                names["width"]: f"{(poly[2] - poly[0]) / 1000:g}{unit}",
                names["length"]: f"{(marker[3] - marker[1]) / 1000:g}{unit}",
                **device["fixed_params"]}
        assert [line[1:4] for line in devices[units:]] == [["b", "b", "b"]] * (2 * dummies)


@pytest.mark.parametrize("kit_name", KITS)
def test_every_dummy_is_drawn_and_tied(drawn, kit_name):
    # a dummy's heads carry no cut up from the first conductor, and that conductor ties both heads out to the
    # ring on the dummy's side
    for params, devices, layers in drawn(kit_name):
        units, dummies = params["units"], params["dummies"]
        strips, markers = layers["poly"], layers["res_body"]
        ring_side = {"left": strips[0][0], "right": strips[-1][2]}
        for side, indices in (("left", range(dummies)), ("right", range(units + dummies, units + 2 * dummies))):
            for index in indices:
                x0, y0, x1, y1 = strips[index]
                cuts = [cut for cut in layers["first_cut"]
                        if x0 <= cut[0] and cut[2] <= x1 and y0 <= cut[1] and cut[3] <= y1]
                assert cuts == [], (side, index)
                for low, high in ((y0, markers[index][1]), (markers[index][3], y1)):
                    ties = [tie for tie in layers["first"] if tie[0] < x1 and x0 < tie[2] and tie[1] < high
                            and low < tie[3]
                            and (tie[0] < ring_side["left"] if side == "left" else tie[2] > ring_side["right"])]
                    assert ties, (side, index, low)


@pytest.mark.parametrize("kit_name, width, top", [(kit_name, width, top) for kit_name in KITS
                                                  for width, top in TWO_UNITS[kit_name]])
def test_two_units_mirror_about_the_middle_tap(kit_name, width, top):
    cell, _ = resistor_string(kits.load(kit_name), "two", width, 8000, 2, 1, top)
    box = cell.bbox()
    for layer, rects in cell.flat().items():
        mirrored = {(box.x0 + box.x1 - rect.x1, rect.y0, box.x0 + box.x1 - rect.x0, rect.y1) for rect in rects}
        assert mirrored == {(rect.x0, rect.y0, rect.x1, rect.y1) for rect in rects}, layer


def deck_designs(kit_name):
    text = DECKS[kit_name].read_text()
    return {cell: float(value) for cell, value in re.findall(r"(?m)^let design_(\w+) = (\S+)$", text)}


@pytest.mark.parametrize("kit_name", KITS)
def test_deck_designs_are_the_library_figures(kit_name):
    # every string of the sweep is in the deck with its designed resistance, to the six digits printed there
    kit, deck = kits.load(kit_name), DECKS[kit_name].read_text()
    designs = deck_designs(kit_name)
    strings = {name: params for name, (primitive, params) in library.sweep(kit_name).items()
               if primitive == "resistor_string"}
    for name, params in strings.items():
        instance = re.search(rf"(?m)^X(\w+) .* {name}$", deck)
        assert instance, f"{name} is not in {DECKS[kit_name].name}"
        ports = instance[0].split()[1:-1]
        assert len(ports) == params["units"] + 2
        hand = designed_resistance(kit, params["width"], params["length"], params["units"])
        assert designs[instance[1]] == pytest.approx(hand, rel=1e-5), name
    assert len(designs) == len(strings)


@pytest.mark.parametrize("kit_name", KITS)
def test_bench_reads_the_sense_of_the_midpoint_and_the_resistance(kit_name):
    # on the schematic netlists, a resistor of ten units across the upper unit of a two-unit string lifts the
    # middle tap to 11/21 of the top and lowers the string to 21/22 of its two units; the body figures read
    # here are the kit model's at tt, within 0.5 % of the designed values
    designs = deck_designs(kit_name)
    figures = bench_figures(ROOT, f"signoff/passives_{kit_name}.toml", "string", "extra",
                            f"{{10 * {designs['v2']:g}}}")
    midpoints = figures["midpoint_error_pct"]
    assert midpoints[0] == pytest.approx(100 * (11 / 21 - 0.5), rel=2e-3)
    assert one_figure(figures, "ohms_a4") == pytest.approx(designs["a4"], rel=5e-3)
    assert one_figure(figures, "ohms_a2") == pytest.approx(one_figure(figures, "ohms_a4") / 2 * 21 / 22, rel=2e-3)
