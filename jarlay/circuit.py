from dataclasses import dataclass, field


def um(nm):
    """nanometres as a short micrometre number for a netlist"""
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".")


@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)

    def mos(self, kit, kind, d, g, s, b, width_nm, length_nm, fingers, prefix="M"):
        """width_nm is the total width of all fingers"""
        device = kit.device(kind)
        names, unit = device["params"], device["unit"]
        params = {names["width"]: um(width_nm) + unit, names["length"]: um(length_nm) + unit,
                  names["fingers"]: str(fingers)}
        self.devices.append(Device(f"X{prefix}{len(self.devices) + 1}", (d, g, s, b), device["model"], params))

    def cap(self, kit, top, bottom, width_nm, length_nm):
        device = kit.device("mim")
        names, unit = device["params"], device["unit"]
        params = {names["width"]: um(width_nm) + unit, names["length"]: um(length_nm) + unit}
        self.devices.append(Device(f"XC{len(self.devices) + 1}", (top, bottom), device["model"], params))

    def res(self, kit, a, b, bulk, width_nm, length_nm):
        device = kit.device("resistor")
        names, unit = device["params"], device["unit"]
        params = {names["width"]: um(width_nm) + unit, names["length"]: um(length_nm) + unit}
        params.update(device["fixed_params"])
        self.devices.append(Device(f"XR{len(self.devices) + 1}", (a, b, bulk), device["model"], params))

    def header(self):
        return f"* {self.name}, written by jarlay from its parameters\n"

    def text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            values = " ".join(f"{key}={value}" for key, value in device.params.items())
            lines.append(" ".join(filter(None, (device.name, " ".join(device.nodes), device.model, values))))
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def write_spice(subckt, path):
    path.write_text(subckt.header() + subckt.text())
