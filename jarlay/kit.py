import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = Path(__file__).parent / "kits"

SECTIONS = ("kit", "layers", "stack", "rules", "arrays", "tracks", "devices", "sizing")
LAYERS = ("active", "tap", "poly", "contact", "nwell", "nplus", "pplus", "poly_contact_implant")
TRACK_FIELDS = ("direction", "pitch_um", "signal_um", "supply_um")
KIT_FIELDS = ("name", "signoff_kit", "grid_nm", "vdd", "corners", "models", "ring_width_nm")
DEVICE_FIELDS = {
    "nmos": ("model", "params", "unit", "w_min_um", "l_min_um", "finger_max_um", "sizing_finger_um", "op_device",
             "op_vars", "op_caps", "implant", "well", "tap_implant"),
    "pmos": ("model", "params", "unit", "w_min_um", "l_min_um", "finger_max_um", "sizing_finger_um", "op_device",
             "op_vars", "op_caps", "implant", "well", "tap_implant"),
    "mim": ("model", "params", "unit", "bottom", "top", "via", "marker", "area_ff_um2", "dw_um", "perimeter_ff_um"),
    "resistor": ("model", "params", "unit", "widths_um", "contacts", "width_rules", "contact_rules", "l_min_um",
                 "implant", "poly_contact_implant", "marker", "res_implant", "silicide_block", "fixed_params",
                 "sheet_ohm", "head_ohm_um", "head_width_um", "length_add_um", "width_add_um", "narrow_width_um",
                 "narrow_factor"),
}
# device fields that name a layer of [layers] ("" for none)
DEVICE_LAYERS = {
    "nmos": ("implant", "well", "tap_implant"),
    "pmos": ("implant", "well", "tap_implant"),
    "mim": ("bottom", "top", "via", "marker"),
    "resistor": ("implant", "poly_contact_implant", "marker", "res_implant", "silicide_block"),
}
SIZING_FIELDS = ("section", "osdi", "fingers", "lengths_um", "vsb_v", "vgs_step_v", "vds_step_v")
OP_VARS = ("id", "gm", "gds", "vdsat", "cgg", "vth")
# capacitances with the overlaps that cgg leaves out, each the sum of the named op quantities
OP_CAPS = ("gate", "gate_drain", "drain_bulk")
DEVICE_PARAMS = {"nmos": ("width", "length", "fingers"), "pmos": ("width", "length", "fingers"),
                 "mim": ("width", "length"), "resistor": ("width", "length")}

# every role that a primitive asks for
ROLES = (
    "active.width", "mos.width", "active.space",
    "nwell.pactive_enclosure", "nwell.nactive_space", "nwell.ntap_enclosure", "nwell.ptap_space",
    "nwell.width", "nwell.space",
    "implant.active_enclosure", "implant.width", "implant.space", "tap.area",
    "poly.width", "poly.space", "poly.active_space", "poly.tap_space", "poly.active_extension", "poly.endcap",
    "contact.size", "contact.space", "contact.active_enclosure", "contact.active_enclosure_end",
    "contact.tap_enclosure_end", "contact.poly_enclosure", "contact.poly_enclosure_end", "contact.gate_space",
    "poly_contact.active_space", "poly_contact.pactive_space",
    "metal.wide", "tap.nactive_distance", "tap.pactive_distance",
    "mim.width", "mim.space", "mim.bottom_space", "mim.bottom_enclosure", "mim.via_enclosure", "mim.via_space",
    "mim.lower_via_space",
    "res.contact_width", "res.contact_length", "res.contact_space",
    "res.active_space", "res_implant.width", "res_implant.space",
    "res_implant.enclosure", "res.implant_enclosure", "res_implant.poly_space",
)
# roles needed only where a layer is drawn on the kit
LAYER_ROLES = {
    "poly_contact_implant": ("poly_contact_implant.active_contact_space", "poly_contact_implant.width",
                             "poly_contact_implant.space", "poly_contact_implant.enclosure",
                             "res.poly_contact_implant_enclosure"),
    "silicide_block": ("res.silicide_contact_space", "silicide_block.poly_extension"),
}
# a kit with no local interconnect lands its contacts on metal1, so the cut from the local layer to metal1
# takes the contact's own size and spacing and metal1's enclosure of it
LOCAL_CUT = {"cut0.size": "contact.size", "cut0.space": "contact.space",
             "cut0.above_enclosure": "metal1.contact_enclosure",
             "cut0.above_enclosure_end": "metal1.contact_enclosure_end"}


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple
    pin: tuple | None
    label: tuple | None
    lef: str | None

    @property
    def drawn(self):
        return bool(self.gds)


@dataclass(frozen=True)
class Track:
    layer: str
    direction: str
    pitch: int
    signal: int
    supply: int

    def at(self, index):
        """the centre of track index; track 0 lies on the origin"""
        return index * self.pitch

    def index(self, nm, up=False):
        """the track at or below nm, or at or above it"""
        return -(-nm // self.pitch) if up else nm // self.pitch


class Kit:
    def __init__(self, name, table):
        self.name = name
        self.table = table
        for section in SECTIONS:
            if section not in table:
                raise KitError(f"kit {name}: section [{section}] is missing")
        info = table["kit"]
        for field in KIT_FIELDS:
            if field not in info:
                raise KitError(f"kit {name}: [kit] has no field '{field}'")
        self.signoff_kit = info["signoff_kit"]
        self.grid = int(info["grid_nm"])
        self.vdd = float(info["vdd"])
        self.corners = list(info["corners"])
        self.models = info["models"]
        self.ring_width = self._nm(info["ring_width_nm"] / 1000, "ring_width_nm")

        self.layers = {}
        for layer, entry in table["layers"].items():
            if "gds" not in entry:
                raise KitError(f"kit {name}: layer '{layer}' has no gds pair")
            gds = tuple(entry["gds"])
            if len(gds) not in (0, 2):
                raise KitError(f"kit {name}: layer '{layer}' needs a gds pair, or an empty one where the kit has "
                               f"no such layer")
            self.layers[layer] = Layer(layer, gds, _pair(entry.get("pin")), _pair(entry.get("label")),
                                       entry.get("lef"))

        stack = table["stack"]
        for field in ("conductors", "cuts", "routing"):
            if field not in stack:
                raise KitError(f"kit {name}: [stack] has no field '{field}'")
        self.conductors = list(stack["conductors"])
        self.cuts = list(stack["cuts"])
        self.routing = list(stack["routing"])
        if len(self.cuts) != len(self.conductors) - 1:
            raise KitError(f"kit {name}: [stack] needs one cut between each pair of conductors")
        for layer in self.conductors:
            entry = self.layers.get(layer)
            if entry is not None and (entry.pin is None or entry.label is None or entry.lef is None):
                raise KitError(f"kit {name}: conductor '{layer}' needs pin, label and lef entries")
        for layer in self.conductors + self.cuts + list(LAYERS):
            if layer not in self.layers:
                raise KitError(f"kit {name}: layer '{layer}' is missing from [layers]")

        self.local = self.conductors[0] != self.routing[0]
        for layer in self.conductors + self.cuts:
            if not self.layers[layer].drawn:
                raise KitError(f"kit {name}: conductor or cut '{layer}' needs a gds pair")

        self.rules, self.cites = {}, {}
        for rule, entry in table["rules"].items():
            if "um" not in entry or "role" not in entry:
                raise KitError(f"kit {name}: rule '{rule}' needs 'um' and 'role'")
            roles = entry["role"] if isinstance(entry["role"], list) else [entry["role"]]
            for role in roles:
                if role in self.rules:
                    raise KitError(f"kit {name}: the role '{role}' is given by both {self.cites[role]} and {rule}")
                if entry.get("area"):
                    self.rules[role] = round(entry["um"] * 1e6)
                else:
                    self.rules[role] = self._nm(entry["um"], rule)
                self.cites[role] = rule
        if not self.local:
            for role, source in LOCAL_CUT.items():
                if source not in self.rules:
                    raise KitError(f"kit {name}: no rule has the role '{source}'")
                self.rules[role] = self.rules[source]
                self.cites[role] = self.cites.get(source, source)
            for role in ("cut0.below_enclosure", "cut0.below_enclosure_end"):
                self.rules[role] = 0
        needed = list(ROLES)
        for layer, roles in LAYER_ROLES.items():
            if self.layers.get(layer) is not None and self.layers[layer].drawn:
                needed += roles
        for index, cut in enumerate(self.cuts):
            above = self.conductors[index + 1]
            needed += [f"{cut}.size", f"{cut}.space", f"{cut}.below_enclosure", f"{cut}.below_enclosure_end",
                       f"{cut}.above_enclosure", f"{cut}.above_enclosure_end", f"{above}.width", f"{above}.space",
                       f"{above}.area"]
        needed += [f"{self.conductors[0]}.width", f"{self.conductors[0]}.space", f"{self.conductors[0]}.area",
                   f"{self.conductors[0]}.contact_enclosure_end"]
        for role in needed:
            if role not in self.rules:
                raise KitError(f"kit {name}: no rule has the role '{role}'")

        self.arrays = {}
        for cut, entry in table["arrays"].items():
            if "threshold" not in entry or "space_um" not in entry:
                raise KitError(f"kit {name}: [arrays] entry '{cut}' needs 'threshold' and 'space_um'")
            self.arrays[cut] = (int(entry["threshold"]), self._nm(entry["space_um"], f"arrays.{cut}"))

        self.tracks = {}
        for layer, entry in table["tracks"].items():
            if layer not in self.routing:
                raise KitError(f"kit {name}: [tracks] {layer} is not a routing metal of [stack]")
            if sorted(entry) != sorted(TRACK_FIELDS):
                raise KitError(f"kit {name}: [tracks] {layer} must give {', '.join(TRACK_FIELDS)}")
            pitch, signal, supply = (self._nm(entry[field], f"tracks.{layer}.{field}")
                                     for field in ("pitch_um", "signal_um", "supply_um"))
            width, space = self.rules[f"{layer}.width"], self.rules[f"{layer}.space"]
            if signal < width or pitch - signal < space or supply < signal or 2 * pitch - (signal + supply) // 2 < space:
                raise KitError(f"kit {name}: [tracks] {layer} needs signal wires of at least {width} nm with "
                               f"{space} nm between tracks, and a supply wire that keeps that space from the "
                               f"tracks next but one (rules {self.cites[f'{layer}.width']}, "
                               f"{self.cites[f'{layer}.space']})")
            self.tracks[layer] = Track(layer, entry["direction"], pitch, signal, supply)
        directions = sorted(track.direction for track in self.tracks.values())
        if directions != ["horizontal", "vertical"]:
            raise KitError(f"kit {name}: [tracks] needs one vertical and one horizontal metal, not {directions}")

        self.devices = table["devices"]
        for device, fields in DEVICE_FIELDS.items():
            if device not in self.devices:
                raise KitError(f"kit {name}: [devices.{device}] is missing")
            for field in fields:
                if field not in self.devices[device]:
                    raise KitError(f"kit {name}: [devices.{device}] has no field '{field}'")
            for field in DEVICE_LAYERS[device]:
                layer = self.devices[device][field]
                if layer and layer not in self.layers:
                    raise KitError(f"kit {name}: [devices.{device}] {field} = '{layer}' is not a layer of [layers]")
            if sorted(self.devices[device]["params"]) != sorted(DEVICE_PARAMS[device]):
                raise KitError(f"kit {name}: [devices.{device}] params must name {', '.join(DEVICE_PARAMS[device])}")
        for kind in ("nmos", "pmos"):
            device = self.devices[kind]
            finger = device["sizing_finger_um"]
            if not device["w_min_um"] <= finger <= device["finger_max_um"]:
                raise KitError(f"kit {name}: [devices.{kind}] sizing_finger_um = {finger} must lie within w_min_um "
                               f"and finger_max_um ({device['w_min_um']} to {device['finger_max_um']})")
            self._nm(finger, f"devices.{kind}.sizing_finger_um")
            if "{}" not in device["op_device"]:
                raise KitError(f"kit {name}: [devices.{kind}] op_device needs '{{}}' where the instance name goes")
            if sorted(device["op_vars"]) != sorted(OP_VARS):
                raise KitError(f"kit {name}: [devices.{kind}] op_vars must name {', '.join(OP_VARS)}")
            caps = device.get("op_caps")
            if not isinstance(caps, dict) or sorted(caps) != sorted(OP_CAPS) or not all(
                    isinstance(names, list) and names and all(isinstance(each, str) for each in names)
                    for names in caps.values()):
                raise KitError(f"kit {name}: [devices.{kind}] op_caps must give {', '.join(OP_CAPS)}, each a list "
                               f"of op quantities")

        self.sizing = table["sizing"]
        for field in SIZING_FIELDS:
            if field not in self.sizing:
                raise KitError(f"kit {name}: [sizing] has no field '{field}'")
        if not isinstance(self.sizing["fingers"], int) or self.sizing["fingers"] < 1:
            raise KitError(f"kit {name}: [sizing] fingers must be a whole number of at least 1")
        if not isinstance(self.sizing["osdi"], list):
            raise KitError(f"kit {name}: [sizing] osdi must be a list of compiled models")
        lengths = self.sizing["lengths_um"]
        l_min = max(self.devices[kind]["l_min_um"] for kind in ("nmos", "pmos"))
        if len(lengths) < 5 or lengths != sorted(set(lengths)) or lengths[0] < l_min:
            raise KitError(f"kit {name}: [sizing] lengths_um needs five or more rising lengths from {l_min} um")
        vsb = self.sizing["vsb_v"]
        if len(vsb) < 2 or vsb != sorted(set(vsb)) or vsb[0] != 0:
            raise KitError(f"kit {name}: [sizing] vsb_v needs two or more rising values from 0")
        for field in ("vgs_step_v", "vds_step_v"):
            if not 0 < self.sizing[field] <= self.vdd / 10:
                raise KitError(f"kit {name}: [sizing] {field} must lie above 0 and at most a tenth of vdd")
        if "{corner}" not in self.sizing["section"]:
            raise KitError(f"kit {name}: [sizing] section needs '{{corner}}' where the corner's name goes")

        # the MiM's via, which need not be a cut of the stack
        for role in (f"{self.devices['mim']['via']}.size", f"{self.devices['mim']['via']}.space"):
            if role not in self.rules:
                raise KitError(f"kit {name}: no rule has the role '{role}'")
        # a diffusion with no implant of its own is whatever the other implant leaves, so that implant keeps
        # its own space from it
        bare = [self.devices[kind][field] for kind in ("nmos", "pmos") for field in ("implant", "tap_implant")]
        if "" in bare and "implant.gate_space" not in self.rules:
            raise KitError(f"kit {name}: no rule has the role 'implant.gate_space'")

    def _nm(self, um, what):
        nm = round(um * 1000)
        if abs(nm - um * 1000) > 1e-6 or nm % self.grid:
            raise KitError(f"kit {self.name}: {what} = {um} um is not on the {self.grid} nm grid")
        return nm

    def rule(self, role):
        if role not in self.rules:
            raise KitError(f"kit {self.name}: no rule has the role '{role}'")
        return self.rules[role]

    def cite(self, role):
        return self.cites.get(role, role)

    def layer(self, name):
        if name not in self.layers:
            raise KitError(f"kit {self.name}: no layer '{name}'")
        return self.layers[name]

    def device(self, kind):
        if kind not in self.devices:
            raise KitError(f"kit {self.name}: no device '{kind}'")
        return self.devices[kind]

    def cut_between(self, lower, upper):
        index = self.conductors.index(lower)
        if self.conductors[index + 1] != upper:
            raise KitError(f"kit {self.name}: {lower} and {upper} are not neighbours in the stack")
        return self.cuts[index]

    def snap_up(self, nm):
        return int(math.ceil(nm / self.grid) * self.grid)

    def snap_down(self, nm):
        return int(nm) // self.grid * self.grid


def _pair(value):
    return tuple(value) if value is not None else None


_loaded = {}


def load(name):
    if name not in _loaded:
        path = KITS / f"{name}.toml"
        if not path.exists():
            known = ", ".join(sorted(p.stem for p in KITS.glob("*.toml")))
            raise KitError(f"unknown kit '{name}' (known: {known})")
        with open(path, "rb") as handle:
            try:
                table = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise KitError(f"kit {name}: {path.name} does not parse: {error}") from None
        _loaded[name] = Kit(name, table)
    return _loaded[name]
