import argparse
import sys
import tomllib
from pathlib import Path

from jarlay import kit as kits
from jarlay import library, primitives
from jarlay.circuit import Device, Subckt
from jarlay.layout import Cell, Rect
from jarlay.route import Placed, Router
from jarlay.views import write_all

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "vcm", "cm_sense", "cm_gate")
DESIGNS = Path("designs")


class RecordError(ValueError):
    pass


def load_record(kit_name, designs=DESIGNS):
    path = Path(designs) / f"ota_{kit_name}.toml"
    if not path.exists():
        raise RecordError(f"no sizing record {path}: run make sizing KIT={kit_name}")
    try:
        with open(path, "rb") as handle:
            record = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"sizing record {path} does not parse: {error}") from None
    check_record(record, kit_name, path)
    return record


def check_record(record, kit_name, path):
    amplifier = record.get("amplifier")
    if not isinstance(amplifier, dict):
        raise RecordError(f"{path}: no [amplifier] table")
    if amplifier.get("kit") != kit_name:
        raise RecordError(f"{path}: [amplifier] kit is {amplifier.get('kit')!r}, not {kit_name!r}")
    for field in ("vcm_in", "ibias_ua"):
        if not isinstance(amplifier.get(field), (int, float)) or isinstance(amplifier.get(field), bool):
            raise RecordError(f"{path}: [amplifier] {field} is missing or not a number")
    found = record.get("instance")
    if not isinstance(found, dict) or not found:
        raise RecordError(f"{path}: no [instance.NAME] tables")
    for name, instance in found.items():
        where = f"{path}: [instance.{name}]"
        if not isinstance(instance, dict):
            raise RecordError(f"{where} is not a table")
        primitive = instance.get("primitive")
        if primitive not in primitives.PRIMITIVES:
            raise RecordError(f"{where} primitive {primitive!r} is not one of {', '.join(primitives.PRIMITIVES)}")
        for field in ("params", "nets"):
            if not isinstance(instance.get(field), dict):
                raise RecordError(f"{where} has no {field} table")
        if not all(isinstance(net, str) and net for net in instance["nets"].values()):
            raise RecordError(f"{where} nets must all be names")


def cells(kit, record):
    """instance name: (cell, subckt) of every instance, each cell drawn once; a cell that doesn't draw stops
    the build with the instance's name"""
    built, drawn = {}, {}
    for name, instance in record["instance"].items():
        params = dict(instance["params"])
        try:
            cell_name = library.cell_name(instance["primitive"], params)
        except KeyError as error:
            raise RecordError(f"[instance.{name}] params have no {error}") from None
        if instance.get("cell") not in (None, cell_name):
            raise RecordError(f"[instance.{name}] names cell {instance['cell']!r}, but its parameters give "
                              f"{cell_name!r}")
        if cell_name not in drawn:
            try:
                drawn[cell_name] = primitives.build(kit, cell_name, instance["primitive"], params)
            except (TypeError, ValueError, KeyError) as error:
                raise RecordError(f"[instance.{name}] can't be placed: {error}") from None
        built[name] = drawn[cell_name]
    return built


def block(kit, record, built=None):
    """the subckt ota as instances of the record's cells, and the cells' own subckts, one each"""
    built = built or cells(kit, record)
    ota = Subckt("ota", PORTS)
    subckts = {}
    used = set()
    for name, instance in record["instance"].items():
        subckt = built[name][1]
        subckts.setdefault(subckt.name, subckt)
        if sorted(instance["nets"]) != sorted(subckt.ports):
            raise RecordError(f"[instance.{name}] nets {', '.join(sorted(instance['nets']))} are not the ports "
                              f"{', '.join(subckt.ports)} of {subckt.name}")
        nodes = tuple(instance["nets"][port] for port in subckt.ports)
        used.update(nodes)
        ota.devices.append(Device(f"X{name}", nodes, subckt.name, {}))
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise RecordError(f"the record leaves the ports {', '.join(missing)} unconnected")
    return ota, list(subckts.values())


# space between the guard rings of cells side by side, and the margin of a capacitor array from a trunk
GAP = 2400
CAP_GAP = 1000
# signal tracks in the channel below each row of the centre column
CHANNELS = {"pbias": 2, "long_load": 1, "short_load": 3, "second": 3, "pair": 2, "bias": 2, "source": 7,
            "cmfb_load": 1}
CENTRE = ("pbias", "long_load", "short_load", "second", "pair", "bias", "source")
PLACED = CENTRE + ("rz_p", "rz_n", "cc_p", "cc_n", "cmfb_load", "cmfb_pair", "pbias_sink", "cmfb_tail", "sense",
                   "sense_cap")
# a ring tie's pad, from the band outwards
TIE = (500, 600)
PIN = 1000
SIDES = (-1, 1)
MIRROR = {"R0": "MY", "MY": "R0", "MX": "R180", "R180": "MX"}
# the nets and instances of the left half, and their images on the right
HALVES = {-1: dict(drive="drive_p", out="outp", zero="zero_p", input="inp", rz="rz_p", cc="cc_p", drain="da",
                   gate="ga", sense="t0", cap="a"),
          1: dict(drive="drive_n", out="outn", zero="zero_n", input="inn", rz="rz_n", cc="cc_n", drain="db",
                  gate="gb", sense="t40", cap="b")}
# columns of the centre column by track offset from the axis, one side's (times -1 on the left)
DRIVE, OUT, INPUT, REFERENCE, LOAD_GATE, BIAS_GATE, LONG = 6, 9, 3, 2, 5, 10, 13


class Block:
    """the record's instances placed about the vertical axis x = 0 and wired on the kit's tracks"""

    def __init__(self, kit, record, built):
        self.kit, self.record, self.built = kit, record, built
        self.placed, self.channel, self.trunk = {}, {}, {}
        self.cell = Cell("ota", kit)
        self.route = Router(self.cell, kit)
        self.pitch = self.route.horizontal.pitch
        self.column_pitch = self.route.vertical.pitch

    def __getitem__(self, name):
        return self.placed[name]

    def x(self, nm, up=False):
        """the vertical track at or left of nm, or at or right of it"""
        return self.route.vertical.at(self.route.vertical.index(nm, up))

    def column(self, offset):
        return offset * self.column_pitch

    def row_at(self, nm):
        """the horizontal track at or below nm"""
        return self.route.horizontal.at(self.route.horizontal.index(nm))

    @property
    def extent(self):
        boxes = [placed.box for placed in self.placed.values()]
        return Rect(min(box.x0 for box in boxes), min(box.y0 for box in boxes), max(box.x1 for box in boxes),
                    max(box.y1 for box in boxes))

    def pin(self, net, layer, wire, side):
        """a port at the outer end of a wire: its left or right end (side -1 or 1) or its lower end (side 0)"""
        if side < 0:
            rect = Rect(wire.x0, wire.y0, wire.x0 + PIN, wire.y1)
        elif side > 0:
            rect = Rect(wire.x1 - PIN, wire.y0, wire.x1, wire.y1)
        else:
            rect = Rect(wire.x0, wire.y0, wire.x1, min(wire.y1, wire.y0 + PIN))
        self.cell.port(net, layer, rect, draw=False)

    def net(self, name, port):
        return self.record["instance"][name]["nets"][port]

    def put(self, name, dx, dy, orientation="R0"):
        cell = self.built[name][0]
        placed = Placed(name, cell, dx, dy, orientation)
        self.placed[name] = placed
        self.cell.place(cell, dx, dy, orientation, name=name)
        return placed

    def put_pair(self, left, right, dx, dy, orientation="R0"):
        """left at dx and its image right at -dx"""
        self.put(left, dx, dy, orientation)
        self.put(right, -dx, dy, MIRROR[orientation])

    def below(self, name, top, dx, orientation="R0"):
        """dy that puts a cell's top at or under top, with the supply strap of its top band on a track"""
        cell = self.built[name][0]
        probe = Placed(name, cell, dx, 0, orientation)
        if not self.has_ring(name):
            return top - probe.box.y1
        strap = probe.band("top").y0 + TIE[1] // 2
        return self.pitch * ((top - probe.box.y1 + strap) // self.pitch) - strap

    def has_ring(self, name):
        return self.record["instance"][name]["primitive"] != "cap_array"

    def strap(self, name):
        return self[name].band("top").y0 + TIE[1] // 2

    def on_track(self, name, port, dx):
        """dx moved left to the nearest place that puts a port's centre on a track"""
        centre = self.built[name][0].port_map()[port][0].rect.cx
        return self.x(dx + centre) - centre


def place(block):
    kit, pitch = block.kit, block.pitch

    # centre column from the top down; each channel's tracks lie above the strap of the cell below it
    top, above = 0, None
    for name in CENTRE:
        box = block.built[name][0].bbox()
        dx = -kit.snap_down(box.width // 2)
        if name == "pbias":
            dx = block.on_track(name, "g", dx)
        placed = block.put(name, dx, block.below(name, top, dx))
        if above is not None:
            block.channel[above] = [block.strap(name) + (2 + index) * pitch for index in range(CHANNELS[above])]
        top, above = placed.box.y0 - (CHANNELS[name] + 2) * pitch, name

    # nulling resistors beside the second stage, turned so that t0 faces up
    second = block["second"]
    box = block.built["rz_p"][0].bbox()
    dx = block.on_track("rz_p", "t0", second.box.x0 - GAP - box.width)
    block.put_pair("rz_p", "rz_n", dx, kit.snap_down(second.box.cy + box.height // 2), "MX")

    # supply trunks on both sides of the current sources' gate joins
    join = block["source"].join("ga")
    half = block.route.vertical.supply // 2
    space = kit.rule("metal3.space")
    block.trunk = {"vdd": block.x(join.x1 + space + half, up=True), "vss": block.x(join.x0 - space - half)}

    # miller capacitors outside the trunks, turned so that the common plate lies at the lower inner corner
    edge = block.trunk["vss"] - half - CAP_GAP
    block.put_pair("cc_p", "cc_n", edge, block.channel["second"][-1] + pitch // 2 + CAP_GAP, "MY")

    # bottom band: the common-mode amplifier in the middle, the sensing string and its capacitors outside the
    # trunks, string and capacitors turned so that their taps and common plate face the channel above
    top = block["source"].box.y0 - (CHANNELS["source"] + 2) * pitch
    middle = GAP // 2
    load = block.built["cmfb_load"][0].bbox()
    block.put("cmfb_load", -middle - load.width, block.below("cmfb_load", top, -middle - load.width))
    block.put("cmfb_pair", middle, block.below("cmfb_pair", top, middle))
    block.channel["source"] = [max(block.strap("cmfb_load"), block.strap("cmfb_pair")) + (2 + index) * pitch
                               for index in range(CHANNELS["source"])]
    lower = min(block["cmfb_load"].box.y0, block["cmfb_pair"].box.y0) - (CHANNELS["cmfb_load"] + 2) * pitch
    sink = block.built["pbias_sink"][0].bbox()
    dx = block.on_track("pbias_sink", "g", -middle - sink.width)
    block.put("pbias_sink", dx, block.below("pbias_sink", lower, dx))
    dx = block.on_track("cmfb_tail", "g", middle + block.column_pitch)
    block.put("cmfb_tail", dx, block.below("cmfb_tail", lower, dx))
    dx = edge - block.built["sense"][0].bbox().width
    block.put("sense", dx, block.below("sense", top, dx, "MX"), "MX")
    block.put("sense_cap", -edge, block.below("sense_cap", top, -edge, "MX"), "MX")
    return block


def wire_halves(block):
    kit, route, pitch = block.kit, block.route, block.pitch
    column = block.column
    placed = block.placed
    channel = block.channel

    # signals of each half, drawn once for each side with x mirrored; a drop into a pair lands on the image
    # net's own bus, which lies at another height
    for side in SIDES:
        half = HALVES[side]
        drain, gate = half["drain"], half["gate"]

        # first-stage outputs: loads, pair, second-stage gate join and the nulling resistor's t0
        x = side * column(DRIVE)
        route.column(x, placed["pair"].buses(drain)[0].cy, placed["long_load"].buses(drain)[0].cy)
        for name in ("long_load", "short_load", "pair"):
            route.land(x, placed[name].buses(drain)[0])
        join = placed["second"].join(gate)
        y = block.row_at(placed["second"].box.y0 + 4 * pitch)
        route.row(y, x, join.cx)
        route.cross(x, y)
        route.cross(join.cx, y)
        rz = placed[half["rz"]]
        pad, y = rz.port("t0"), channel["short_load"][0]
        route.column(pad.cx, pad.cy, y)
        route.land(pad.cx, pad)
        route.row(y, pad.cx, x)
        route.cross(pad.cx, y)
        route.cross(x, y)

        # outputs: both drain buses of the second stage and of its current sources
        x = side * column(OUT)
        buses = placed["second"].buses(drain) + placed["source"].buses(drain)
        low = channel["source"][1 if side < 0 else 2]
        route.column(x, low, max(bus.cy for bus in buses))
        for bus in buses:
            route.land(x, bus)
        route.cross(x, low)

        # miller capacitor: both groups on the output, the common plate on the nulling resistor's t1
        cc = placed[half["cc"]]
        out_y, zero_y = channel["second"][0], channel["second"][1]
        feet = [cc.port("a"), cc.port("b")]
        for foot in feet:
            route.stack("metal1", "metal3", foot)
            route.column(foot.cx, foot.cy, out_y)
            route.cross(foot.cx, out_y)
        route.row(out_y, max(feet, key=lambda foot: abs(foot.cx)).cx, x)
        route.cross(x, out_y)
        pad = rz.port("t1")
        route.column(pad.cx, pad.cy, zero_y)
        route.land(pad.cx, pad)
        common = cc.port("common")
        route.row(zero_y, pad.cx, common.cx)
        route.cross(pad.cx, zero_y)
        plate = cc.box.y0 + kit.rule("metal4.width")
        x, = route.snap(common.cx)
        route.cell.add(route.horizontal.layer, x - route.horizontal.signal // 2, zero_y,
                       x + route.horizontal.signal // 2, plate)

        # inputs: pair gates from below, out to the block's side
        x = side * column(INPUT)
        y = channel["pair"][0]
        bus = placed["pair"].buses(gate)[0]
        route.column(x, y, bus.cy)
        route.land(x, bus)
        route.cross(x, y)
        edge = block.cell.bbox().x0 if side < 0 else block.cell.bbox().x1
        wire_end = route.row(y, x, edge - side * route.horizontal.signal // 2)
        block.pin(half["input"], route.horizontal.layer, wire_end, side)
    return block


def wire_rest(block):
    kit, route, pitch = block.kit, block.route, block.pitch
    column = block.column
    placed = block.placed
    channel = block.channel
    signal = route.horizontal.signal

    # tail: the pair's source bar straight down to the mirror's output
    bar, bus = placed["pair"].buses("s")[0], placed["bias"].buses("out")[0]
    route.column(0, bus.cy, bar.cy)
    route.land(0, bar)
    route.land(0, bus)

    # bias current: mirror reference, current sources' gate joins, the sinks' gates and the port
    y = channel["bias"][0]
    joins = [placed["source"].join(net) for net in ("ga", "gb")]
    for join in joins:
        route.column(join.cx, join.y1 - signal // 2, y)
        route.cross(join.cx, y)
    reference = placed["bias"].buses("ref")[0]
    for side in SIDES:
        route.drop(side * column(REFERENCE), y, reference)
    sinks = [placed[name].port("g") for name in ("pbias_sink", "cmfb_tail")]
    for pad in sinks:
        route.drop(pad.cx, y, pad)
    end = route.row(y, block.extent.x0 + signal // 2, max(join.cx for join in joins))
    block.pin("ibias", route.horizontal.layer, end, -1)

    # load bias: the diode's drain and gate, the long loads' gates and the sink's drain
    y = channel["pbias"][0]
    pbias = placed["pbias"]
    pad, drain = pbias.port("g"), pbias.buses("d")[0]
    route.drop(pad.cx, y, pad)
    route.drop(block.x(drain.x0 + pitch, up=True), y, drain)
    load = placed["long_load"]
    for side in SIDES:
        x = side * column(BIAS_GATE)
        route.column(x, y, load.buses("gb")[0].cy)
        route.cross(x, y)
        route.land(x, load.buses("gb")[0])
        route.land(x, load.buses("ga")[0])
    x = -column(LONG)
    sink = placed["pbias_sink"].buses("d")[0]
    route.drop(x, y, sink)
    route.row(y, min(pad.cx, x, -column(BIAS_GATE)), column(BIAS_GATE))

    # common-mode amplifier: diode loads, pair drains, its tail, and the short loads' gates
    amplifier, diodes = placed["cmfb_pair"], placed["cmfb_load"]
    rows = {"cmfb": channel["source"][3], "cmfb_ref": channel["source"][4]}
    for net, drain, gate, offset in (("cmfb", "da", "ga", -1), ("cmfb_ref", "db", "gb", 3)):
        y = rows[net]
        x = block.x(diodes.box.cx) + offset * pitch
        top, low = diodes.buses(drain)[0], diodes.buses(gate)[0]
        route.column(x, low.cy, y)
        route.land(x, top)
        route.land(x, low)
        route.cross(x, y)
        target = block.x(amplifier.box.cx) + offset * pitch
        route.drop(target, y, amplifier.buses(drain)[0])
        route.row(y, x, target)
    x = column(LONG)
    route.column(x, rows["cmfb"], channel["short_load"][1])
    route.cross(x, rows["cmfb"])
    y = channel["short_load"][1]
    route.cross(x, y)
    loads = placed["short_load"]
    for side in SIDES:
        xs = side * column(LOAD_GATE)
        route.column(xs, y, max(loads.buses(port)[0].cy for port in ("ga", "gb")))
        route.cross(xs, y)
        route.land(xs, loads.buses("gb")[0])
        route.land(xs, loads.buses("ga")[0])
    route.row(y, -column(LOAD_GATE), x)
    route.row(rows["cmfb"], min(block.x(diodes.box.cx) - pitch, x), max(x, block.x(amplifier.box.cx) - pitch))

    # the amplifier's tail, its gates to the ports below the band
    bar, tail = amplifier.buses("s")[0], placed["cmfb_tail"].buses("d")[0]
    x = block.x(amplifier.box.cx)
    route.column(x, tail.cy, bar.cy)
    route.land(x, bar)
    route.land(x, tail)
    for port, net, offset in (("ga", "cm_gate", -2), ("gb", "vcm", 2)):
        bus = amplifier.buses(port)[0]
        xs = x + offset * pitch
        wire_end = route.column(xs, block.extent.y0 + signal // 2, bus.cy)
        route.land(xs, bus)
        block.pin(net, route.vertical.layer, wire_end, 0)

    # sensing string and its capacitors: ends on the outputs, middle tap and common plate on cm_sense
    string, caps = placed["sense"], placed["sense_cap"]
    for side in SIDES:
        half = HALVES[side]
        y = channel["source"][1 if side < 0 else 2]
        pad = string.port(half["sense"])
        route.drop(pad.cx, y, pad)
        foot = caps.port(half["cap"])
        route.stack("metal1", "metal3", foot)
        route.column(foot.cx, foot.cy, y)
        route.cross(foot.cx, y)
        route.row(y, min(pad.cx, foot.cx, side * column(OUT)), max(pad.cx, foot.cx, side * column(OUT)))
        edge = block.extent.x0 if side < 0 else block.extent.x1
        wire_end = route.row(y, foot.cx if side > 0 else pad.cx, edge - side * signal // 2)
        block.pin(half["out"], route.horizontal.layer, wire_end, side)
    y = channel["source"][0]
    pad = string.port("t20")
    route.drop(pad.cx, y, pad)
    common = caps.port("common")
    route.row(y, pad.cx, common.cx)
    plate = caps.box.y1 - kit.rule("metal4.width")
    x, = route.snap(common.cx)
    route.cell.add(route.horizontal.layer, x - signal // 2, plate, x + signal // 2, y)
    wire_end = route.column(0, block.extent.y0 + signal // 2, y)
    route.cross(0, y)
    block.pin("cm_sense", route.vertical.layer, wire_end, 0)


def supply(block):
    """the supply nets as trees, since Magic's resistance extraction turns every loop of a wide net into a
    dense mesh that slows each bench by orders of magnitude: each strap reaches one trunk, and only the top
    rail and the current sources' middle strap join a net's two trunks"""
    kit, route, pitch = block.kit, block.route, block.pitch
    placed = block.placed
    supply_half = route.vertical.supply // 2
    cell_metal3 = [rect for each in placed.values() for rect in each.shapes(route.vertical.layer)]
    ringed = [name for name in placed if block.has_ring(name)]
    straps = {name: block.strap(name) for name in ringed}
    middles = {name: block.row_at(placed[name].join("s").cy + pitch // 2) for name in ("second", "source")}
    bridges = {("pbias", "vdd"), ("source", "vss")}
    home = {"vdd": block.trunk["vdd"], "vss": -block.trunk["vss"]}
    top, bottom = max(straps.values()), min(straps.values())

    # trunks, from the top strap to the lowest
    for net in ("vdd", "vss"):
        for x in (block.trunk[net], -block.trunk[net]):
            route.column(x, bottom, top, supply=True)

    def trunks(name, net, box):
        if (name, net) in bridges:
            return [block.trunk[net], -block.trunk[net]]
        if box.x1 <= 0:
            return [block.trunk[net]]
        if box.x0 >= 0:
            return [-block.trunk[net]]
        return [home[net]]

    def strap(name, net, y, x0, x1, box):
        ends = trunks(name, net, box)
        xs = [x0, x1] + ends
        route.row(y, min(xs), max(xs), supply=True)
        for x in ends:
            route.cross(x, y, column_supply=True, row_supply=True)
        return ends

    def spots(x0, x1, low, high, toward):
        """free tracks between x0 and x1 for a column from low to high, nearest toward first"""
        found = []
        half = route.vertical.signal // 2
        for index in range(route.vertical.index(x0, up=True), route.vertical.index(x1) + 1):
            x = route.vertical.at(index)
            if x - half < x0 or x + half > x1:
                continue
            if route.free(Rect(x - half, min(low, high) - half, x + half, max(low, high) + half), cell_metal3):
                found.append(x)
        return sorted(found, key=lambda x: abs(x - toward))

    # two-row pairs: a strap across the middle on the source join
    for name, y in middles.items():
        cell = placed[name]
        join = cell.join("s")
        strap(name, block.net(name, "s"), y, cell.box.x0, cell.box.x1, cell.box)
        route.via("metal3", route.horizontal.layer,
                  Rect(join.x0, y - route.horizontal.supply // 2, join.x1, y + route.horizontal.supply // 2))

    # every other cell: one drop from the strap over its top band to its source bus, near the middle
    for name in ringed:
        cell = placed[name]
        instance = block.record["instance"][name]
        if name in middles or instance["nets"].get("s") not in ("vdd", "vss"):
            continue
        y, bus = straps[name], cell.buses("s")[-1]
        found = spots(bus.x0 + pitch // 2, bus.x1 - pitch // 2, bus.cy, y, bus.cx)
        if not found:
            raise ValueError(f"instance {name}: no free track from its strap to its source bus")
        x = found[0]
        route.column(x, bus.cy, y)
        route.land(x, bus)
        route.cross(x, y, row_supply=True)

    # straps and one ring tie each, at the band's end nearest the trunk
    for name in ringed:
        cell = placed[name]
        net = block.net(name, "b")
        band, y = cell.band("top"), straps[name]
        ends = strap(name, net, y, band.x0 + TIE[0] // 2, band.x1 - TIE[0] // 2, cell.box)
        for x in spots(band.x0 + TIE[0], band.x1 - TIE[0], y - TIE[1] // 2, y + TIE[1] // 2, ends[0]):
            pad = Rect(x - TIE[0] // 2, band.y0, x + TIE[0] // 2, band.y0 + TIE[1])
            if route.free(pad, cell_metal3):
                route.stack("metal1", route.horizontal.layer, pad)
                route.columns.append(pad)
                break
        else:
            raise ValueError(f"instance {name}: no room on its top band for a ring tie")

    y = straps["pbias"]
    block.pin("vdd", route.horizontal.layer, Rect(-supply_half, y - supply_half, supply_half, y + supply_half), 0)
    x = block.trunk["vss"]
    block.pin("vss", route.vertical.layer, Rect(x - supply_half, bottom - supply_half, x + supply_half,
                                                bottom + supply_half), 0)


def wire(block):
    wire_halves(block)
    wire_rest(block)
    supply(block)


def spice_text(ota, cells, kit_name):
    text = f"* ota, written by jarlay from designs/ota_{kit_name}.toml, with the subcircuits of its cells\n"
    return text + ota.text() + "".join("\n" + cell.text() for cell in cells)


class Netlist:
    """the block's subckt and its cells' subckts, as the views' writer takes a subckt"""

    def __init__(self, text):
        self.name = "ota"
        self.first, self.body = text.split("\n", 1)

    def header(self):
        return self.first + "\n"

    def text(self):
        return self.body


def layout(kit, record, built):
    missing = [name for name in PLACED if name not in record["instance"]]
    extra = [name for name in record["instance"] if name not in PLACED]
    if missing or extra:
        raise RecordError(f"the floorplan places {', '.join(PLACED)}; the record lacks "
                          f"{', '.join(missing) or 'none'} and adds {', '.join(extra) or 'none'}")
    drawn = place(Block(kit, record, built))
    wire(drawn)
    return drawn.cell.moved_to_origin()


def write(kit_name, out, designs=DESIGNS):
    """ota.gds, ota.spice and ota.lef, all or none"""
    kit = kits.load(kit_name)
    record = load_record(kit_name, designs)
    built = cells(kit, record)
    ota, subckts = block(kit, record, built)
    try:
        cell = layout(kit, record, built)
    except ValueError as error:
        raise RecordError(f"the layout can't be drawn: {error}") from None
    write_all([(cell, Netlist(spice_text(ota, subckts, kit_name)))], Path(out) / kit_name)
    return Path(out) / kit_name / "gds" / "ota.gds"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jarlay.blocks.ota", description="the amplifier's layout, netlist and abstract")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build")
    parser.add_argument("--designs", default=str(DESIGNS))
    args = parser.parse_args(argv)
    try:
        path = write(args.kit, args.out, args.designs)
    except (RecordError, kits.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: can't write {error.filename or args.out}: {error.strerror or error}", file=sys.stderr)
        return 1
    print(f"ota: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
