import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from jarlay import kit as kits
from jarlay.blocks import extract, ota
from jarlay.layout import INSTANCE_NAME

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "ota_sky130.toml"
CONFIG = "signoff/ota_sky130.toml"
# the layers that only a primitive draws
PRIMITIVE_LAYERS = ("active", "tap", "poly", "contact", "li", "cut0", "nwell", "nplus", "pplus",
                    "poly_contact_implant", "mim", "res_implant", "res_body")


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


@pytest.fixture(scope="module")
def record():
    with open(RECORD, "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="module")
def drawn(kit, record):
    built = ota.cells(kit, record)
    return built, ota.layout(kit, record, built)


def test_every_instance_is_a_placed_cell(drawn, record):
    built, cell = drawn
    placed = {instance.name: instance for instance in cell.instances}
    assert sorted(placed) == sorted(record["instance"])
    for name, instance in placed.items():
        assert instance.cell is built[name][0]
        assert instance.cell.name == record["instance"][name]["cell"]


def test_the_block_draws_no_primitive_shape(drawn):
    _, cell = drawn
    assert not [layer for layer in cell.shapes if layer in PRIMITIVE_LAYERS]


def test_every_port_is_labelled_on_metal(drawn, kit):
    _, cell = drawn
    ports = cell.port_map()
    assert sorted(ports) == sorted(ota.PORTS)
    for name, pieces in ports.items():
        for port in pieces:
            assert port.layer in kit.routing
            shapes = cell.shapes.get(port.layer, [])
            assert any(shape.contains(port.rect) for shape in shapes), f"{name} is not on a drawn {port.layer} shape"


def test_halves_are_placed_as_images(drawn):
    _, cell = drawn
    placed = {instance.name: instance for instance in cell.instances}
    axis = sum(placed[name].dx for name in ("rz_p", "rz_n")) // 2
    for left, right in (("rz_p", "rz_n"), ("cc_p", "cc_n")):
        assert placed[left].dx + placed[right].dx == 2 * axis
        assert placed[left].dy == placed[right].dy
        assert {placed[left].orientation, placed[right].orientation} in ({"R0", "MY"}, {"MX", "R180"})


def test_each_wire_of_the_left_half_has_its_image(kit, record):
    block = ota.place(ota.Block(kit, record, ota.cells(kit, record)))
    ota.wire_halves(block)
    for layer in ("metal3", "metal4"):
        shapes = set(block.cell.shapes[layer])
        images = {ota.Rect(-rect.x1, rect.y0, -rect.x0, rect.y1) for rect in shapes}
        # a drop into a pair lands on the image net's own bus, so a column's ends may differ; its track may not
        lonely = [rect for rect in shapes - images
                  if not any(image.x0 == rect.x0 and image.x1 == rect.x1 for image in images)]
        assert not lonely, f"{layer} wires with no image about the axis: {lonely[:3]}"


def test_the_gds_names_every_instance(tmp_path):
    path = ROOT / "build" / "sky130" / "gds" / "ota.gds"
    if not path.exists():
        pytest.fail(f"no {path}: run make views KIT=sky130 first", pytrace=False)
    top = {cell.name: cell for cell in gdstk.read_gds(str(path)).top_level()}["ota"]
    # gds pads a string of odd length with a null byte
    names = sorted(reference.get_gds_property(INSTANCE_NAME).rstrip("\x00") for reference in top.references)
    with open(RECORD, "rb") as handle:
        assert names == sorted(tomllib.load(handle)["instance"])


def test_an_instance_that_does_not_draw_stops_the_build(tmp_path, capsys):
    text = RECORD.read_text()
    bad = re.sub(r'(\[instance\.pair\]\nprimitive = "diff_pair"\ncell = ")[^"]+(")', r"\1diff_pair_n_w5_l0p1_f4_rows1_d2_m2\2",
                 text)
    bad = bad.replace("params = { type = \"n\", width = 5000, length = 500, fingers = 4, rows = 1, dummies = 2, "
                      "top = \"metal2\" }\nnets = { da = \"drive_p\"",
                      "params = { type = \"n\", width = 5000, length = 100, fingers = 4, rows = 1, dummies = 2, "
                      "top = \"metal2\" }\nnets = { da = \"drive_p\"", 1)
    assert bad != text
    (tmp_path / "ota_sky130.toml").write_text(bad)
    out = tmp_path / "out"
    assert ota.main(["--kit", "sky130", "--designs", str(tmp_path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "[instance.pair] can't be placed" in error and "length 100 nm" in error
    assert not out.exists()


# extraction

NETLIST = """* made by hand
.subckt flat inn vss inp
+ vdd
X0 vss.t1 inp.t2 inn vss sky130_fd_pr__nfet_01v8 w=1 l=1
R0 inp inp.t2 10.5
C0 inp.t2 vss 1f
.ends
"""


def test_rename_orders_ports_and_pieces():
    text, devices = extract.rename(NETLIST, "ota", ["vdd", "vss", "inp", "inn"])
    assert ".subckt ota vdd vss inp inn" in text and devices == 1
    assert "X0 vss__t1 inp__t2 inn vss" in text and "R0 inp inp__t2 10.5" in text
    assert "inp.t2" not in text


@pytest.mark.parametrize("netlist, says", [
    (NETLIST.replace("+ vdd\n", ""), "missing vdd"),
    (NETLIST.replace("+ vdd\n", "+ vdd cm\n"), "not in the schematic cm"),
    (NETLIST.replace(".ends\n", ""), "exactly one .subckt"),
    (NETLIST.replace("X0 vss.t1 inp.t2 inn vss sky130_fd_pr__nfet_01v8 w=1 l=1\n", ""), "no device"),
], ids=["missing port", "extra port", "no ends", "no device"])
def test_a_garbled_netlist_is_refused(netlist, says):
    with pytest.raises(extract.ExtractError, match=says):
        extract.rename(netlist, "ota", ["vdd", "vss", "inp", "inn"])


def test_no_magic_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(extract.ExtractError, match="magic is not on PATH"):
        extract.extract("sky130", tmp_path / "ota.gds", tmp_path / "ota.spice", tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_a_missing_layout_fails(tmp_path):
    (tmp_path / "ota.spice").write_text(".subckt ota vdd vss\n.ends\n")
    with pytest.raises(extract.ExtractError, match="no .*ota.gds"):
        extract.extract("sky130", tmp_path / "ota.gds", tmp_path / "ota.spice", tmp_path / "out.spice")


def test_the_built_block_extracts_with_every_device(tmp_path, drawn):
    views = ROOT / "build" / "sky130"
    if not (views / "gds" / "ota.gds").exists():
        pytest.fail("no build/sky130/gds/ota.gds: run make views KIT=sky130 first", pytrace=False)
    out = tmp_path / "ota.spice"
    extract.extract("sky130", views / "gds" / "ota.gds", views / "spice" / "ota.spice", out)
    text = out.read_text()
    assert re.search(r"(?m)^\.subckt ota " + " ".join(ota.PORTS) + "$", text)
    # every finger is its own device after extraction; every drawn mim unit and resistor strip is one
    built, _ = drawn
    for model in ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po"):
        expected = sum(len(re.findall(rf"(?m)^X\S* .*{model}\b", subckt.text())) for _, subckt in built.values())
        assert len(re.findall(rf"(?m)^X\S* .*{model}", text)) == expected
    assert len(re.findall(r"(?m)^R", text)) > 1000 and len(re.findall(r"(?m)^C", text)) > 1000


# the common-mode loop broken at cm_sense and cm_gate, before and after extraction (the design review's R4)

def cmfb_margin(*extra):
    done = subprocess.run(["signoff", "sim", CONFIG, "cmfb", "--corner", "tt", *extra],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)
    output = done.stdout + done.stderr
    assert done.returncode in (0, 1), output
    found = re.search(r"cmfb tt: .*cmfb_pm_deg=([-+0-9.eE]+)", output)
    assert found, output
    return float(found[1])


def test_cmfb_margin_holds_after_extraction():
    schematic = cmfb_margin("--schematic", "-D", "tag=-test_cmfb_schematic")
    extracted = cmfb_margin("-D", "tag=-test_cmfb_extracted")
    assert 45 <= extracted and abs(extracted - schematic) <= 5, (schematic, extracted)


# the cmfb_open fault's range entry, which the sign-off can't simulate (see signoff/pending): the patched layout
# extracted by the project's own flow, since signoff extract refuses a layout that fails the match, and the range
# bench run on it, with the unpatched netlist beside it so that a deck that reads nothing can't pass

def range_deck(netlist):
    from bench_reading import kit_file
    bench = (ROOT / "benches" / "ota" / "range.sp").read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    return (f"* range on {netlist.name}\n.lib {kit_file('sky130A/libs.tech/combined/sky130.lib.spice')} tt\n"
            f".param vdd=1.8\n.temp 27\n.include {netlist}\n{bench}")


def test_an_open_sensing_string_narrows_the_range(tmp_path):
    from bench_reading import ngspice_figures, one_figure
    copy = tmp_path / "copy"
    for part in ("jarlay", "designs"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "cmfb_open.patch")], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    environment = {"PYTHONPATH": str(copy)}
    for module in ("jarlay.blocks.ota", "jarlay.blocks.extract"):
        done = subprocess.run([sys.executable, "-m", module, "--kit", "sky130", "--out", str(copy / "build")],
                              cwd=copy, capture_output=True, text=True, env=os.environ | environment, timeout=600)
        assert done.returncode == 0, done.stdout + done.stderr
    opened = copy / "build" / "sky130" / "extracted" / "ota.spice"
    built = ROOT / "build" / "sky130" / "extracted" / "ota.spice"
    if not built.exists():
        pytest.fail(f"no {built}: run make views KIT=sky130 first", pytrace=False)
    swings = {}
    for name, netlist in (("open", opened), ("built", built)):
        folder = tmp_path / name
        folder.mkdir()
        swings[name] = one_figure(ngspice_figures(folder, range_deck(netlist)), "swing_vpp")
    assert swings["open"] < 1.0 <= swings["built"], swings
