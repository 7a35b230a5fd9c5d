import json
import random

import pytest

from jarlay import draw
from jarlay.layout import check_name


def run(out, kit="sky130", seed=3, count=24):
    return draw.main(["--kit", kit, "--seed", str(seed), "--count", str(count), "--out", str(out)])


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, kit):
    out = tmp_path_factory.mktemp(f"draw_{kit.name}")
    assert run(out, kit.name) == 0
    return out


def test_same_seed_same_points(drawn, kit, tmp_path):
    assert run(tmp_path, kit.name) == 0
    for name in ("points.json", "draw.toml"):
        first = (drawn / name).read_text().replace(str(drawn), "OUT")
        again = (tmp_path / name).read_text().replace(str(tmp_path), "OUT")
        assert first == again


def test_drawn_names_are_legal(drawn):
    for point in json.loads((drawn / "points.json").read_text()):
        assert check_name(point["name"]) == point["name"]


# finger width from the narrowest that the model and the rules allow to the smaller of 20 um and the kit's finger
# cap, length from the model's least, ring width from the tap that its contacts need:
# sky130 420 (difftap.2) to 20000, 150 to 8000, 170 + 2 * 40 = 250 (licon.5a) to 600;
# sg13g2 300 (the model's 0.3 um, above Act.a) to the 10 um cap, 130 to 8000, 160 + 2 * 70 = 300 (Cnt.c) to 600
RANGES = {"sky130": ((420, 20000), (150, 8000), (250, 600)), "sg13g2": ((300, 10000), (130, 8000), (300, 600))}


def test_parameters_in_range_and_on_grid(kit):
    (narrowest, widest), (shortest, longest), (thinnest, thickest) = RANGES[kit.name]
    assert draw.ranges(kit) == RANGES[kit.name]
    rng = random.Random(11)
    counts, kinds = set(), set()
    for _ in range(2000):
        primitive, params, extra = draw.draw_point(rng, kit)
        sizes = [params["width"], params["length"], params["ring_width"]] + (extra or [])
        assert all(size % kit.grid == 0 for size in sizes)
        counts.update(size // kit.grid % 2 for size in sizes)
        assert params["type"] in ("n", "p") and params["top"] in ("metal2", "metal3", "metal4")
        assert narrowest <= params["width"] <= widest and shortest <= params["length"] <= longest
        assert thinnest <= params["ring_width"] <= thickest and 1 <= params["dummies"] <= 3
        assert extra is None or all(0 <= more <= 3000 for more in extra)
        if primitive == "mos":
            assert 1 <= params["fingers"] <= 24 and "ratio" not in params
        elif primitive == "diff_pair":
            unit, rows = divmod(params["fingers"], 2 * params["rows"])
            assert rows == 0 and 1 <= unit <= 6 and params["rows"] in (1, 2) and "ratio" not in params
            assert params["rows"] == 2 or unit % 2 == 0
            kinds.add((params["rows"], unit % 2))
        else:
            assert 1 <= params["ratio"] <= 8 and params["fingers"] % 2 == 0
            assert 2 <= params["fingers"] <= 24 and params["fingers"] * (2 * params["ratio"] + 2) <= 96
    assert counts == {0, 1}
    assert kinds == {(1, 0), (2, 0), (2, 1)}


def test_grown_ring_is_default_plus_extra(drawn, kit):
    points = json.loads((drawn / "points.json").read_text())
    grown = [point for point in points if point["ring_extra"] and not point["refused"]]
    assert grown
    for point in grown:
        inside = draw.default_inside(kit, point["name"], point["primitive"], point["params"])
        assert point["params"]["ring_size"] == [size + more for size, more in zip(inside, point["ring_extra"])]
        assert (drawn / kit.name / "gds" / f"{point['name']}.gds").exists()


@pytest.mark.parametrize("name, count, message", [
    ("sky130", 0, "count at least 1"),
    ("sg13g2", 0, "count at least 1"),
    ("nokit", 4, "unknown kit 'nokit'"),
])
def test_bad_arguments_write_nothing(tmp_path, capsys, name, count, message):
    assert run(tmp_path / "out", kit=name, count=count) != 0
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
