import re
import tomllib
from pathlib import Path

import pytest

from jarlay import kit as kits
from jarlay import library, primitives

ROOT = Path(__file__).resolve().parent.parent


def configuration(name):
    with open(ROOT / "signoff" / f"{name}.toml", "rb") as handle:
        return tomllib.load(handle)


FAMILIES = ("devices", "passives")
KITS = ("sky130", "sg13g2")
FAULTS = {"devices": {"ring_side", "mirror_dummy", "pair_dummy"}, "passives": {"cap_dummy", "string_dummy"}}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("family", FAMILIES)
def test_cells_are_the_family_sweep(kit, family):
    cells = configuration(f"{family}_{kit}")["library"]["cells"]
    assert len(cells) == len(set(cells))
    assert sorted(cells) == sorted(library.family(kit, family))


@pytest.mark.parametrize("kit", KITS)
def test_every_sweep_cell_is_in_one_family(kit):
    cells = [cell for family in FAMILIES for cell in configuration(f"{family}_{kit}")["library"]["cells"]]
    assert sorted(cells) == sorted(library.sweep(kit))


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("family", FAMILIES)
def test_configuration_includes_its_locked_limits(kit, family):
    assert configuration(f"{family}_{kit}")["include"] == f"signoff/{family}_{kit}.limits.toml"


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("family", FAMILIES)
def test_configuration_reads_its_own_kit(kit, family):
    config = configuration(f"{family}_{kit}")
    assert config["library"]["layout"] == f"build/{kit}/gds/{{cell}}.gds"
    assert config["library"]["schematic"] == f"build/{kit}/spice/{{cell}}.spice"
    for bench in config["bench"]:
        assert bench["deck"].startswith("benches/") and (ROOT / bench["deck"]).is_file()
    for fault in config["fault"]:
        assert f"KIT={kit}" in fault["build"] and f"KIT={kit}" in fault["command"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("family", FAMILIES)
def test_every_fault_patch_exists_and_says_it_is_deliberate(kit, family):
    faults = configuration(f"{family}_{kit}")["fault"]
    assert {fault["name"] for fault in faults} == FAULTS[family]
    for fault in faults:
        head = (ROOT / fault["patch"]).read_text().splitlines()[:5]
        assert any("deliberate test bug" in line.lower() for line in head)


@pytest.mark.parametrize("kit_name, width, length, rule", [("sky130", 420, 150, "difftap.3"), ("sg13g2", 300, 130, "pSD.j")])
def test_ring_size_too_small_for_the_content_fails(kit_name, width, length, rule):
    kit = kits.load(kit_name)
    params = dict(type="n", width=width, length=length, fingers=1, dummies=1, top="metal2")
    primitives.build(kit, "fits", "mos", params)
    primitives.build(kit, "roomy", "mos", dict(params, ring_size=(5000, 5000)))
    with pytest.raises(ValueError, match=rf"smaller than the content and its clearance.*\(rule {re.escape(rule)}\)"):
        primitives.build(kit, "tight", "mos", dict(params, ring_size=(2000, 5000)))
    with pytest.raises(ValueError, match=r"smaller than the content and its clearance"):
        primitives.build(kit, "tight", "mos", dict(params, ring_size=(5000, 2000)))


BLOCK_KITS = ("sky130",)
OTA_BENCHES = {"ac", "loop", "cmfb", "step", "range", "startup"}


@pytest.mark.parametrize("kit", BLOCK_KITS)
def test_amplifier_configuration(kit):
    config = configuration(f"ota_{kit}")
    assert config["include"] == f"signoff/ota_{kit}.limits.toml"
    assert config["library"]["cells"] == ["ota"]
    assert config["library"]["layout"] == "$views/gds/{cell}.gds"
    assert config["library"]["lef"] == ["$views/lef/{cell}.lef"]
    assert config["library"]["extracted"] == "$own" and config["vars"]["own"] == f"build/{kit}/extracted/{{cell}}.spice"
    assert config["library"]["schematic"] == "$netlist/{cell}.spice"
    assert config["vars"]["netlist"] == f"build/{kit}/spice" and config["vars"]["views"] == f"build/{kit}"
    assert config["rebuilt"] == [{"committed": f"views/{kit}/ota.lef", "built": f"build/{kit}/lef/ota.lef"}]
    assert {bench["name"] for bench in config["bench"]} == OTA_BENCHES
    for bench in config["bench"]:
        assert bench["deck"] == f"benches/ota/{bench['name']}.sp" and (ROOT / bench["deck"]).is_file()
    faults = {fault["name"]: fault for fault in config["fault"]}
    assert {name: fault["fails"] for name, fault in faults.items()} == {
        "cc_third": "spec:phase_margin", "cmfb_open_lvs": "lvs", "cmfb_open_range": "spec:output_range"}
    assert faults["cmfb_open_lvs"]["patch"] == faults["cmfb_open_range"]["patch"] == "tests/faults/cmfb_open.patch"
    for fault in config["fault"]:
        assert fault["build"] == f"make views KIT={kit}"
        head = (ROOT / fault["patch"]).read_text().splitlines()[:5]
        assert any("deliberate test bug" in line.lower() for line in head)


@pytest.mark.parametrize("kit", BLOCK_KITS)
def test_cc_third_patch_applies_to_the_committed_record(kit, tmp_path):
    import shutil
    import subprocess
    (tmp_path / "designs").mkdir()
    shutil.copy(ROOT / "designs" / f"ota_{kit}.toml", tmp_path / "designs")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(ROOT / "tests" / "faults" / "cc_third.patch")],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0 and "FAILED" not in done.stdout, done.stdout


def test_make_test_signs_off_the_amplifier():
    makefile = (ROOT / "Makefile").read_text()
    assert "BLOCK_KITS := sky130" in makefile
    assert "$(foreach kit,$(BLOCK_KITS),signoff/ota_$(kit).toml)" in makefile


def test_cmfb_open_patch_applies_to_the_layout_generator_only(tmp_path):
    import shutil
    import subprocess
    patch = ROOT / "tests" / "faults" / "cmfb_open.patch"
    touched = [line.split()[1][2:] for line in patch.read_text().splitlines() if line.startswith("+++ ")]
    assert touched == ["jarlay/blocks/ota.py"]
    (tmp_path / "jarlay" / "blocks").mkdir(parents=True)
    shutil.copy(ROOT / "jarlay" / "blocks" / "ota.py", tmp_path / "jarlay" / "blocks")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode == 0 and "FAILED" not in done.stdout, done.stdout
    added = [line[1:] for line in patch.read_text().splitlines() if line.startswith("+") and not line.startswith("+++")]
    assert any("shapes[\"poly\"].remove" in line for line in added) and not any("subckt" in line for line in added)
