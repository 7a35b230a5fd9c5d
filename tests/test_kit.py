import copy
import tomllib

import pytest

from jarlay import kit as kits
from jarlay import library
from jarlay.layout import write_gds
from jarlay.lef import lef_text
from jarlay.primitives.guard_ring import guard_ring
from jarlay.primitives.via_stack import via_stack

METAL1 = 'metal1 = { gds = [68, 20], pin = [68, 16], label = [68, 5], lef = "met1" }\n'


@pytest.fixture(scope="module")
def table():
    with open(kits.KITS / "sky130.toml", "rb") as handle:
        return tomllib.load(handle)


def roles_needed(table):
    conductors, cuts = table["stack"]["conductors"], table["stack"]["cuts"]
    needed = set(kits.ROLES)
    for index, cut in enumerate(cuts):
        above = conductors[index + 1]
        needed |= {f"{cut}.size", f"{cut}.space", f"{cut}.below_enclosure", f"{cut}.below_enclosure_end",
                   f"{cut}.above_enclosure", f"{cut}.above_enclosure_end",
                   f"{above}.width", f"{above}.space", f"{above}.area"}
    first = conductors[0]
    needed |= {f"{first}.width", f"{first}.space", f"{first}.area", f"{first}.contact_enclosure_end"}
    return needed


def test_sky130_loads(sky130):
    assert sky130.name == "sky130"
    assert sky130.signoff_kit == "sky130"
    assert sky130.grid == 5
    assert sky130.vdd == 1.8
    assert sky130.device("nmos")["model"] == "sky130_fd_pr__nfet_01v8"
    assert sky130.device("pmos")["model"] == "sky130_fd_pr__pfet_01v8"


def test_every_role_is_in_the_table(table):
    present = {entry["role"] for entry in table["rules"].values()}
    assert sorted(roles_needed(table) - present) == []


def test_every_role_comes_from_one_rule(table):
    # a second rule with the same role would silently replace the first
    seen = {}
    for rule, entry in table["rules"].items():
        seen.setdefault(entry["role"], []).append(rule)
    assert {role: rules for role, rules in seen.items() if len(rules) > 1} == {}


def test_device_fields(table):
    for device, fields in kits.DEVICE_FIELDS.items():
        entry = table["devices"][device]
        assert sorted(set(fields) - set(entry)) == []
        assert set(entry["params"]) == set(kits.DEVICE_PARAMS[device])
        for field in kits.DEVICE_LAYERS[device]:
            assert entry[field] == "" or entry[field] in table["layers"], f"{device}.{field}"


def test_conductors_have_pin_label_and_lef(table):
    for layer in table["stack"]["conductors"]:
        entry = table["layers"][layer]
        assert {"pin", "label", "lef"} <= set(entry), layer


class Reads:
    """every rule role, layer and device field asked for while drawing and writing"""

    def __init__(self):
        self.roles, self.layers, self.fields = set(), set(), set()


class FieldDict(dict):
    def __init__(self, kind, entry, reads):
        super().__init__(entry)
        self.kind, self.reads = kind, reads

    def __getitem__(self, key):
        self.reads.fields.add((self.kind, key))
        return super().__getitem__(key)


@pytest.fixture(scope="module")
def reads(tmp_path_factory):
    found = Reads()
    kit = kits.Kit("sky130", copy.deepcopy(tomllib.loads((kits.KITS / "sky130.toml").read_text())))
    rule, layer, device = kits.Kit.rule, kits.Kit.layer, kits.Kit.device

    def read_rule(self, role):
        found.roles.add(role)
        return rule(self, role)

    def read_layer(self, name):
        found.layers.add(name)
        return layer(self, name)

    def read_device(self, kind):
        return FieldDict(kind, device(self, kind), found)

    folder = tmp_path_factory.mktemp("reads")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(kits.Kit, "rule", read_rule)
        patch.setattr(kits.Kit, "layer", read_layer)
        patch.setattr(kits.Kit, "device", read_device)
        cells = [library.build(kit, name, *point)[0] for name, point in library.sweep("sky130").items()]
        cells.append(via_stack(kit, "li", "metal5", 4000, 4000)[0])
        cells += [guard_ring(kit, kind, 2000, 1000, 290)[0] for kind in ("substrate", "nwell")]
        for index, cell in enumerate(cells):
            write_gds(cell.moved_to_origin(), folder / f"{index}.gds")
            lef_text(cell.moved_to_origin())
    return found


def test_drawing_reads_only_what_the_table_holds(reads, table):
    present = {entry["role"] for entry in table["rules"].values()}
    assert sorted(reads.roles - present) == []
    assert sorted(reads.layers - set(table["layers"])) == []
    assert sorted(f"{kind}.{field}" for kind, field in reads.fields if field not in table["devices"][kind]) == []


def test_load_demands_what_drawing_reads(reads, table):
    # remove each field that drawing reads in turn; loading must then fail and name it
    unchecked = []

    def demanded(edited, word):
        try:
            kits.Kit("sky130", edited)
        except kits.KitError as error:
            return word in str(error)
        return False

    for role in sorted(reads.roles):
        edited = copy.deepcopy(table)
        edited["rules"] = {rule: entry for rule, entry in edited["rules"].items() if entry["role"] != role}
        if not demanded(edited, role):
            unchecked.append(f"rule role {role}")
    for name in sorted(reads.layers):
        edited = copy.deepcopy(table)
        del edited["layers"][name]
        if not demanded(edited, name):
            unchecked.append(f"layer {name}")
    for kind, field in sorted(reads.fields):
        edited = copy.deepcopy(table)
        del edited["devices"][kind][field]
        if not demanded(edited, field):
            unchecked.append(f"devices.{kind}.{field}")
    assert unchecked == []


def test_unknown_kit_is_named():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.load("nokit")


@pytest.mark.parametrize("old, new, named", [
    ('"licon.1" = { um = 0.17, role = "contact.size" }\n', "", "contact.size"),
    ('"via2.2" = { um = 0.2, role = "cut2.space" }\n', "", "cut2.space"),
    ('"m1.6" = { um = 0.083, role = "metal1.area", area = true }\n', "", "metal1.area"),
    ("grid_nm = 5\n", "", "grid_nm"),
    ("poly = { gds = [66, 20] }\n", "", "'poly'"),
    ('cuts = ["cut0", "cut1", "cut2", "cut3", "cut4"]\n', "", "cuts"),
    ('finger_max_um = 20.0\nimplant = "pplus"', 'implant = "pplus"', "finger_max_um"),
    (METAL1, METAL1.replace("label = [68, 5], ", ""), "label"),
    ("cut1 = { threshold = 0, space_um = 0.17 }", "cut1 = { space_um = 0.17 }", "threshold"),
], ids=["rule", "cut rule", "area rule", "grid", "layer", "stack", "device field", "label datatype",
        "array threshold"])
def test_missing_field_is_named(edited_kit, old, new, named):
    with pytest.raises(kits.KitError, match=named):
        edited_kit((old, new))


@pytest.mark.parametrize("old, new, named", [
    ('"licon.1" = { um = 0.17,', '"licon.1" = { um = 0.172,', "licon.1"),
    ('"licon.1" = { um = 0.17,', '"licon.1" = { um = 0.1701,', "licon.1"),
    ('"m2.4" = { um = 0.055,', '"m2.4" = { um = 0.0525,', "m2.4"),
    ("cut1 = { threshold = 0, space_um = 0.17 }", "cut1 = { threshold = 0, space_um = 0.171 }", "arrays.cut1"),
], ids=["5 nm", "sub-nm", "half grid", "array spacing"])
def test_off_grid_rule_is_named(edited_kit, old, new, named):
    with pytest.raises(kits.KitError, match=rf"{named} = .* not on the 5 nm grid"):
        edited_kit((old, new))
