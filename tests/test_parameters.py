import re

import numpy as np
import pytest

from jarlay import library, primitives, views
from jarlay.layout import check_name
from jarlay.primitives.guard_ring import guard_ring
from jarlay.primitives.via_stack import via_stack

KITS = ("sky130", "sg13g2")
# each kit's default ring width (ring_width_nm of the kit table)
RING_WIDTH = {"sky130": 290, "sg13g2": 360}
VALID = {
    "sky130": {
        "mos": dict(type="n", width=420, length=150, fingers=2, dummies=1, top="metal2", ring_width=290),
        "diff_pair": dict(type="n", width=590, length=150, fingers=4, rows=1, dummies=1, top="metal2",
                          ring_width=290),
        "current_mirror": dict(type="n", width=1000, length=1000, fingers=2, ratio=2, dummies=1, top="metal2",
                               ring_width=290),
        "cap_array": dict(width=5000, length=5000, pattern="1:1", dummies=1),
        "resistor_string": dict(width=690, length=8000, units=2, dummies=1, top="metal2", pad=500, ring_width=290),
    },
    "sg13g2": {
        "mos": dict(type="n", width=300, length=130, fingers=2, dummies=1, top="metal2", ring_width=360),
        "diff_pair": dict(type="n", width=640, length=130, fingers=4, rows=1, dummies=1, top="metal2",
                          ring_width=360),
        "current_mirror": dict(type="n", width=1000, length=1000, fingers=2, ratio=2, dummies=1, top="metal2",
                               ring_width=360),
        "cap_array": dict(width=5000, length=5000, pattern="1:1", dummies=1),
        "resistor_string": dict(width=500, length=8000, units=2, dummies=1, top="metal2", pad=500, ring_width=360),
    },
}
PRIMITIVES = list(VALID["sky130"])
RINGED = [primitive for primitive in PRIMITIVES if "ring_width" in VALID["sky130"][primitive]]
SIZES = {"width", "length", "ring_width", "pad", "inner_width", "inner_height", "height"}
COUNTS = {"fingers", "dummies", "rows", "ratio", "units"}
GARBLED = ["abc", True, 420.0, float("nan"), float("inf"), None]
GARBLED_IDS = ["string", "bool", "float", "nan", "infinity", "none"]

# a pad or a ring width of None is the default size
DEFAULTS = {("pad", None), ("ring_width", None)}
CASES = [pytest.param(kit, primitive, parameter, value,
                      id=f"{kit} {primitive} {parameter} {GARBLED_IDS[GARBLED.index(value)]}")
         for kit in KITS for primitive, params in VALID[kit].items() for parameter in params
         if parameter in SIZES | COUNTS for value in GARBLED if (parameter, value) not in DEFAULTS]


def files(folder):
    return [path for path in folder.rglob("*") if path.is_file()]


def refusal(parameter, value):
    unit = "number of nanometres" if parameter in SIZES else "count"
    return rf"{re.escape(parameter)} must be a whole {unit}, not {re.escape(repr(value))}"


@pytest.mark.parametrize("kit, primitive, parameter, value", CASES)
def test_garbled_size_or_count_is_refused_by_name(tmp_path, monkeypatch, capsys, kit, primitive, parameter, value):
    point = (primitive, dict(VALID[kit][primitive], **{parameter: value}))
    monkeypatch.setattr(library, "sweep", lambda name: {"garbled": point})
    assert views.main(["--kit", kit, "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert re.search(rf"^error: garbled: {refusal(parameter, value)}$", error, re.M), error
    assert files(tmp_path) == []


@pytest.mark.parametrize("primitive", PRIMITIVES)
def test_valid_points_draw(kit, primitive):
    primitives.build(kit, "valid", primitive, VALID[kit.name][primitive])


@pytest.mark.parametrize("primitive", RINGED)
def test_no_ring_width_is_the_kits_own(kit, tmp_path, primitive):
    given = VALID[kit.name][primitive]
    assert given["ring_width"] == RING_WIDTH[kit.name]
    views.write_views(*primitives.build(kit, "ring", primitive, given), tmp_path / "given")
    views.write_views(*primitives.build(kit, "ring", primitive, dict(given, ring_width=None)), tmp_path / "none")
    for view in ("gds", "spice", "lef"):
        given_view = (tmp_path / "given" / view / f"ring.{view}").read_bytes()
        assert (tmp_path / "none" / view / f"ring.{view}").read_bytes() == given_view


@pytest.mark.parametrize("primitive", ["mos", "diff_pair", "current_mirror"])
def test_numpy_integers_draw_as_ints(kit, tmp_path, primitive):
    valid = VALID[kit.name][primitive]
    numpy_params = {key: np.int64(value) if key in SIZES | COUNTS else value for key, value in valid.items()}
    views.write_views(*primitives.build(kit, "plain", primitive, valid), tmp_path / "plain")
    views.write_views(*primitives.build(kit, "plain", primitive, numpy_params), tmp_path / "numpy")
    for view in ("gds", "spice", "lef"):
        plain = (tmp_path / "plain" / view / f"plain.{view}").read_bytes()
        assert (tmp_path / "numpy" / view / f"plain.{view}").read_bytes() == plain


@pytest.mark.parametrize("ring_size, message", [
    ("ab", r"ring_size must be the ring's inside width and height in nm, not 'ab'"),
    ((20000,), r"ring_size must be the ring's inside width and height in nm, not \(20000,\)"),
    (20000, r"ring_size must be the ring's inside width and height in nm, not 20000"),
    ((20000, 2.5e4), r"ring_size height must be a whole number of nanometres, not 25000\.0"),
    (("20000", 20000), r"ring_size width must be a whole number of nanometres, not '20000'"),
], ids=["string", "one value", "number", "float height", "string width"])
def test_garbled_ring_size_is_refused(kit, ring_size, message):
    with pytest.raises(ValueError, match=message):
        primitives.build(kit, "ring", "mos", dict(VALID[kit.name]["mos"], ring_size=ring_size))


@pytest.mark.parametrize("primitive, parameter, value, message", [
    ("mos", "type", ["n"], r"device type '\['n'\]' is not one of n, p"),
    ("mos", "top", {"metal2"}, r"port metal '\{'metal2'\}' is not one of metal2"),
    ("cap_array", "pattern", ["1:1"], r"pattern '\['1:1'\]' is not one of 1:1, 1:3"),
    ("resistor_string", "top", ["metal2"], r"port metal '\['metal2'\]' is not one of metal2"),
], ids=["type list", "top set", "pattern list", "string top list"])
def test_unhashable_choice_is_refused(kit, primitive, parameter, value, message):
    with pytest.raises(ValueError, match=message):
        primitives.build(kit, "choice", primitive, dict(VALID[kit.name][primitive], **{parameter: value}))


@pytest.mark.parametrize("value", GARBLED, ids=GARBLED_IDS)
@pytest.mark.parametrize("parameter", ["inner_width", "inner_height", "ring_width"])
def test_garbled_guard_ring_size_is_refused(kit, parameter, value):
    sizes = dict(inner_width=2000, inner_height=2000, ring_width=RING_WIDTH[kit.name])
    with pytest.raises(ValueError, match=refusal(parameter, value)):
        guard_ring(kit, "substrate", **dict(sizes, **{parameter: value}))


@pytest.mark.parametrize("value", GARBLED, ids=GARBLED_IDS)
@pytest.mark.parametrize("parameter", ["width", "height"])
def test_garbled_via_stack_size_is_refused(kit, parameter, value):
    sizes = dict(width=1000, height=1000)
    with pytest.raises(ValueError, match=refusal(parameter, value)):
        via_stack(kit, "metal1", "metal2", **dict(sizes, **{parameter: value}))


def test_ring_and_stack_draw_with_whole_sizes(kit):
    guard_ring(kit, "substrate", 2000, 2000, RING_WIDTH[kit.name])
    via_stack(kit, "metal1", "metal2", 1000, 1000)


# cell names: a SPICE, LEF and GDS name is ASCII letters, digits and underscores and starts with a letter
BAD_NAMES = [("my caps", " ", 3), ("my/row", "/", 3), ("1cap", "1", 1), ("cäp", "ä", 2), ("_cap", "_", 1),
             ("cap-1", "-", 4), ("cap.1", ".", 4)]
BAD_NAME_IDS = ["space", "slash", "leading digit", "non-ascii letter", "leading underscore", "dash", "dot"]


@pytest.mark.parametrize("name, character, position", BAD_NAMES, ids=BAD_NAME_IDS)
@pytest.mark.parametrize("primitive", PRIMITIVES)
def test_bad_cell_name_is_refused_first(kit, primitive, name, character, position):
    # the width is garbled too, so that only a name checked first is reported
    params = dict(VALID[kit.name][primitive], width="abc")
    message = rf"^cell {re.escape(repr(name))}: {re.escape(repr(character))} at position {position} is refused"
    with pytest.raises(ValueError, match=message):
        primitives.build(kit, name, primitive, params)


@pytest.mark.parametrize("primitive", PRIMITIVES)
def test_empty_or_unnamed_cell_is_refused(kit, primitive):
    params = VALID[kit.name][primitive]
    with pytest.raises(ValueError, match=r"^the cell name is empty"):
        primitives.build(kit, "", primitive, params)
    for name in (None, 7, b"cap"):
        with pytest.raises(ValueError, match=rf"^cell name {re.escape(repr(name))} is not a string"):
            primitives.build(kit, name, primitive, params)


@pytest.mark.parametrize("name, primitive", [("my caps", "cap_array"), ("my/row", "mos")])
def test_bad_cell_name_writes_nothing(tmp_path, monkeypatch, capsys, kit, name, primitive):
    monkeypatch.setattr(library, "sweep", lambda kit_name: {name: (primitive, VALID[kit.name][primitive])})
    assert views.main(["--kit", kit.name, "--out", str(tmp_path)]) == 1
    assert f"error: cell {name!r}: " in capsys.readouterr().err
    assert files(tmp_path) == []


@pytest.mark.parametrize("name", ["a", "a_1", "A9_"])
def test_names_just_inside_the_rule_draw(kit, tmp_path, name):
    assert check_name(name) == name
    views.write_views(*primitives.build(kit, name, "mos", VALID[kit.name]["mos"]), tmp_path)
    assert sorted(path.name for path in files(tmp_path)) == [f"{name}.{view}" for view in ("gds", "lef", "spice")]


def test_sweep_names_are_legal(kit):
    for name in library.sweep(kit.name):
        assert check_name(name) == name
