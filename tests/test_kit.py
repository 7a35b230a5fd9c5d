import copy
import tomllib

import pytest

from jarlay import kit as kits
from jarlay import library, primitives
from jarlay.layout import write_gds
from jarlay.lef import lef_text
from jarlay.primitives.guard_ring import guard_ring
from jarlay.primitives.via_stack import via_stack

METAL1 = 'metal1 = { gds = [68, 20], pin = [68, 16], label = [68, 5], lef = "met1" }\n'
KITS = ("sky130", "sg13g2")


def load_table(name):
    with open(kits.KITS / f"{name}.toml", "rb") as handle:
        return tomllib.load(handle)


@pytest.fixture(scope="module", params=KITS)
def table(request):
    return load_table(request.param)


def edited(name, *edits):
    """the kit's table with each (old, new) text replaced once, loaded as a Kit"""
    text = (kits.KITS / f"{name}.toml").read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"'{old}' must occur exactly once in the {name} table"
        text = text.replace(old, new)
    return kits.Kit(name, tomllib.loads(text))


def roles_of(entry):
    return entry["role"] if isinstance(entry["role"], list) else [entry["role"]]


def table_roles(table):
    """every role the table gives, with the aliases that a kit with no local interconnect takes from them"""
    present = {role for entry in table["rules"].values() for role in roles_of(entry)}
    if table["stack"]["conductors"][0] == table["stack"]["routing"][0]:
        present |= set(kits.LOCAL_CUT) | {"cut0.below_enclosure", "cut0.below_enclosure_end"}
    return present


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
    for layer, roles in kits.LAYER_ROLES.items():
        if table["layers"].get(layer, {}).get("gds"):
            needed |= set(roles)
    return needed


def test_sky130_loads(sky130):
    assert sky130.name == "sky130"
    assert sky130.signoff_kit == "sky130"
    assert sky130.grid == 5
    assert sky130.vdd == 1.8
    assert sky130.device("nmos")["model"] == "sky130_fd_pr__nfet_01v8"
    assert sky130.device("pmos")["model"] == "sky130_fd_pr__pfet_01v8"


def test_sg13g2_loads():
    kit = kits.load("sg13g2")
    assert (kit.name, kit.signoff_kit, kit.grid, kit.vdd) == ("sg13g2", "ihp-sg13g2", 5, 1.2)
    assert kit.device("nmos")["model"] == "sg13_lv_nmos"
    assert kit.device("pmos")["model"] == "sg13_lv_pmos"
    assert not kit.local and kit.conductors[0] == "metal1"
    # contacts land on metal1, so the local cut takes the contact's own size and metal1's enclosure of it
    assert kit.rule("cut0.size") == kit.rule("contact.size") == 160
    assert kit.rule("cut0.above_enclosure_end") == kit.rule("metal1.contact_enclosure_end") == 50
    assert kit.cite("cut0.size") == "Cnt.a"
    assert kits.load("sky130").local


def test_every_role_is_in_the_table(table):
    assert sorted(roles_needed(table) - table_roles(table)) == []


def test_every_role_comes_from_one_rule(table):
    # a second rule with the same role would silently replace the first
    seen = {}
    for rule, entry in table["rules"].items():
        for role in roles_of(entry):
            seen.setdefault(role, []).append(rule)
    assert {role: rules for role, rules in seen.items() if len(rules) > 1} == {}


def test_a_role_given_twice_is_refused():
    with pytest.raises(kits.KitError, match="'contact.space' is given by both Cnt.a and Cnt.b"):
        edited("sg13g2", ('role = ["contact.size", ', 'role = ["contact.size", "contact.space", '))


def test_large_array_spacing_is_data_on_sg13g2():
    kit = kits.load("sg13g2")
    assert kit.arrays["contact"] == (4, 200)
    assert all(kit.arrays[cut] == (3, 290) for cut in ("cut1", "cut2", "cut3", "cut4"))
    assert all(threshold == 0 for threshold, _ in kits.load("sky130").arrays.values())


def test_finger_cap_is_data():
    assert [kits.load(name).device("nmos")["finger_max_um"] for name in KITS] == [20.0, 10.0]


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
def reads(tmp_path_factory, table):
    found = Reads()
    name = table["kit"]["name"]
    kit = kits.Kit(name, copy.deepcopy(table))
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
        cells = [primitives.build(kit, cell, *point)[0] for cell, point in library.sweep(name).items()]
        cells.append(via_stack(kit, kit.conductors[0], kit.routing[-1], 4000, 4000)[0])
        cells += [guard_ring(kit, kind, 2000, 1000, kit.ring_width)[0] for kind in ("substrate", "nwell")]
        for index, cell in enumerate(cells):
            write_gds(cell.moved_to_origin(), folder / f"{index}.gds")
            lef_text(cell.moved_to_origin())
    return found


def test_drawing_reads_only_what_the_table_holds(reads, table):
    assert sorted(reads.roles - table_roles(table)) == []
    assert sorted(reads.layers - set(table["layers"])) == []
    assert sorted(f"{kind}.{field}" for kind, field in reads.fields if field not in table["devices"][kind]) == []


def test_load_demands_what_drawing_reads(reads, table):
    # remove each field that drawing reads in turn; loading must then fail and name it
    unchecked = []

    name = table["kit"]["name"]

    def demanded(changed, word):
        try:
            kits.Kit(name, changed)
        except kits.KitError as error:
            return word in str(error)
        return False

    # an alias is demanded through the role it is taken from
    aliases = dict(kits.LOCAL_CUT) if table_roles(table) != {role for entry in table["rules"].values()
                                                              for role in roles_of(entry)} else {}
    for role in sorted(reads.roles):
        if role in ("cut0.below_enclosure", "cut0.below_enclosure_end") and aliases:
            continue
        source = aliases.get(role, role)
        changed = copy.deepcopy(table)
        changed["rules"] = {rule: dict(entry, role=[kept for kept in roles_of(entry) if kept != source])
                            for rule, entry in changed["rules"].items()}
        if not demanded(changed, source):
            unchecked.append(f"rule role {role}")
    for layer in sorted(reads.layers):
        changed = copy.deepcopy(table)
        del changed["layers"][layer]
        if not demanded(changed, layer):
            unchecked.append(f"layer {layer}")
    for kind, field in sorted(reads.fields):
        changed = copy.deepcopy(table)
        del changed["devices"][kind][field]
        if not demanded(changed, field):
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
    ('finger_max_um = 20.0\nsizing_finger_um = 5.0\nop_device = "@m.{}.msky130_fd_pr__pfet_01v8"',
     'sizing_finger_um = 5.0\nop_device = "@m.{}.msky130_fd_pr__pfet_01v8"', "finger_max_um"),
    (METAL1, METAL1.replace("label = [68, 5], ", ""), "label"),
    ("cut1 = { threshold = 0, space_um = 0.17 }", "cut1 = { space_um = 0.17 }", "threshold"),
], ids=["rule", "cut rule", "area rule", "grid", "layer", "stack", "device field", "label datatype",
        "array threshold"])
def test_missing_field_is_named(old, new, named):
    with pytest.raises(kits.KitError, match=named):
        edited("sky130", (old, new))


@pytest.mark.parametrize("old, new, named", [
    ('"Cnt.a" = { um = 0.16, role = ["contact.size", ', '"Cnt.a" = { um = 0.16, role = [', "contact.size"),
    ('"M1.c" = { um = 0.0, role = "metal1.contact_enclosure" }\n', "", "metal1.contact_enclosure"),
    ('"pSD.j" = { um = 0.3, role = "implant.gate_space"', '"pSD.j" = { um = 0.3, role = "nothing.read"',
     "implant.gate_space"),
    ("cut5 = { gds = [125, 0] }", "cut5 = { gds = [] }", "cut5"),
    ("nwell = { gds = [31, 0] }", "nwell = { gds = [31] }", "nwell"),
    ("ring_width_nm = 360\n", "", "ring_width_nm"),
], ids=["role in a list", "metal1 enclosure of a contact", "bare diffusion", "undrawn cut", "half a gds pair",
        "ring width"])
def test_missing_sg13g2_field_is_named(old, new, named):
    with pytest.raises(kits.KitError, match=named):
        edited("sg13g2", (old, new))


@pytest.mark.parametrize("old, new, named", [
    ('"licon.1" = { um = 0.17,', '"licon.1" = { um = 0.172,', "licon.1"),
    ('"licon.1" = { um = 0.17,', '"licon.1" = { um = 0.1701,', "licon.1"),
    ('"m2.4" = { um = 0.055,', '"m2.4" = { um = 0.0525,', "m2.4"),
    ("cut1 = { threshold = 0, space_um = 0.17 }", "cut1 = { threshold = 0, space_um = 0.171 }", "arrays.cut1"),
], ids=["5 nm", "sub-nm", "half grid", "array spacing"])
def test_off_grid_rule_is_named(old, new, named):
    with pytest.raises(kits.KitError, match=rf"{named} = .* not on the 5 nm grid"):
        edited("sky130", (old, new))


def test_off_grid_ring_width_is_named():
    with pytest.raises(kits.KitError, match=r"ring_width_nm = 0.362 um is not on the 5 nm grid"):
        edited("sg13g2", ("ring_width_nm = 360", "ring_width_nm = 362"))


TRACK = 'metal3 = { direction = "vertical", pitch_um = 0.8, signal_um = 0.4, supply_um = 1.2 }'


def test_tracks_are_data(sky130):
    vertical = sky130.tracks["metal3"]
    assert (vertical.direction, vertical.pitch, vertical.signal, vertical.supply) == ("vertical", 800, 400, 1200)
    assert vertical.at(-3) == -2400 and vertical.index(-2401) == -4 and vertical.index(-2401, up=True) == -3


@pytest.mark.parametrize("new, named", [
    (TRACK.replace(", supply_um = 1.2", ""), "must give direction, pitch_um, signal_um, supply_um"),
    # a signal wire under the metal's width, and tracks whose wires sit closer than its space
    (TRACK.replace("signal_um = 0.4", "signal_um = 0.295"), "signal wires of at least 300 nm"),
    (TRACK.replace("pitch_um = 0.8", "pitch_um = 0.695"), "300 nm between tracks"),
    # a supply wire that comes within the space of the tracks next but one
    (TRACK.replace("supply_um = 1.2", "supply_um = 2.205"), "tracks next but one"),
    (TRACK.replace('"vertical"', '"horizontal"'), "one vertical and one horizontal"),
    (TRACK.replace("metal3 =", "li ="), "not a routing metal"),
], ids=["field", "narrow wire", "close tracks", "wide supply", "one direction", "not routing"])
def test_bad_tracks_are_named(new, named):
    with pytest.raises(kits.KitError, match=named):
        edited("sky130", (TRACK, new))


@pytest.mark.parametrize("new", [
    TRACK.replace("signal_um = 0.4", "signal_um = 0.3").replace("pitch_um = 0.8", "pitch_um = 0.6"),
    TRACK.replace("supply_um = 1.2", "supply_um = 2.2"),
], ids=["narrowest", "widest supply"])
def test_tracks_at_their_limits_load(new):
    edited("sky130", (TRACK, new))
