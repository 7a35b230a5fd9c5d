import tomllib
from pathlib import Path

import pytest

from jarlay import kit as kits
from jarlay import library

ROOT = Path(__file__).resolve().parent.parent


def configuration(name):
    with open(ROOT / "signoff" / f"{name}.toml", "rb") as handle:
        return tomllib.load(handle)


FAMILIES = ("devices", "passives")


@pytest.mark.parametrize("family", FAMILIES)
def test_cells_are_the_family_sweep(family):
    cells = configuration(f"{family}_sky130")["library"]["cells"]
    assert len(cells) == len(set(cells))
    assert sorted(cells) == sorted(library.family("sky130", family))


def test_every_sweep_cell_is_in_one_family():
    cells = [cell for family in FAMILIES for cell in configuration(f"{family}_sky130")["library"]["cells"]]
    assert sorted(cells) == sorted(library.sweep("sky130"))


@pytest.mark.parametrize("family", FAMILIES)
def test_configuration_includes_its_locked_limits(family):
    assert configuration(f"{family}_sky130")["include"] == f"signoff/{family}_sky130.limits.toml"


@pytest.mark.parametrize("family, names", [("devices", {"ring_side", "mirror_dummy", "pair_dummy"}),
                                           ("passives", {"cap_dummy", "string_dummy"})])
def test_every_fault_patch_exists_and_says_it_is_deliberate(family, names):
    faults = configuration(f"{family}_sky130")["fault"]
    assert {fault["name"] for fault in faults} == names
    for fault in faults:
        head = (ROOT / fault["patch"]).read_text().splitlines()[:5]
        assert any("deliberate test bug" in line.lower() for line in head)


def test_ring_size_too_small_for_the_content_fails():
    kit = kits.load("sky130")
    params = dict(type="n", width=420, length=150, fingers=1, dummies=1, top="metal2")
    library.build(kit, "fits", "mos", params)
    library.build(kit, "roomy", "mos", dict(params, ring_size=(5000, 5000)))
    with pytest.raises(ValueError, match=r"smaller than the content and its clearance.*\(rule difftap\.3\)"):
        library.build(kit, "tight", "mos", dict(params, ring_size=(2000, 5000)))
    with pytest.raises(ValueError, match=r"smaller than the content and its clearance"):
        library.build(kit, "tight", "mos", dict(params, ring_size=(5000, 2000)))
