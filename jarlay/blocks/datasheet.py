import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from jarlay import kit as kits
from jarlay.blocks import characterise, picture
from jarlay.blocks import ota as block
from jarlay.sizing import bounds, gain_study, gmid, plots
from jarlay.sizing import ota as sizing

BENCHES = ("ac", "loop", "cmfb", "step", "range", "startup")
# ngspice CPU seconds a run, from the plan's bench table
BUDGET_S = {"ac": 4, "loop": 5, "cmfb": 4, "step": 10, "range": 6, "startup": 6}
INNER = "benches/schematic/ota_inner.sp"
DPI = 100
# the sign-off's own extraction, which keeps the schematic's net names; the benches run on the project's
EXTRACTED = Path("build/extracted/named/ota.spice")
PORTS = block.PORTS
# nets whose wiring is set against the sizing's C1 and CL, each with the node across the second stage from it
WIRED = {"drive_p": "outp", "drive_n": "outn", "outp": "drive_p", "outn": "drive_n"}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


class DatasheetError(RuntimeError):
    pass


def limits(kit_name, root=characterise.ROOT):
    with open(Path(root) / "signoff" / f"ota_{kit_name}.limits.toml", "rb") as handle:
        locked = tomllib.load(handle)
    return [corner["name"] for corner in locked["corner"]], locked["spec"]


def margin(value, row):
    """distance inside the row's bounds, negative outside; the nearer bound counts where it has two"""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise DatasheetError(f"row {row['name']} has no bound")
    return min(sides)


def worst(values, row):
    """(corner, value, margin) of the least margin over {corner: value}"""
    if not values:
        raise DatasheetError(f"row {row['name']} has no value")
    for corner, value in values.items():
        if not isinstance(value, float) or not math.isfinite(value):
            raise DatasheetError(f"row {row['name']} at {corner}: {value!r} is not a number")
    corner = min(values, key=lambda name: (margin(values[name], row), name))
    return corner, values[corner], margin(values[corner], row)


def row_values(runs, row):
    bench, figure = row["figure"].split(".")
    if bench not in runs:
        raise DatasheetError(f"row {row['name']}: bench {bench} was not run")
    values = {}
    for (corner, _), figures in runs[bench].items():
        if figure not in figures:
            raise DatasheetError(f"row {row['name']}: {bench} at {corner} printed no {figure}")
        values[corner] = figures[figure]
    return values


def corner_values(runs, row, corners, view):
    """{corner: value} of a row at every locked corner, in the order of the limits"""
    try:
        values = row_values(runs, row)
    except DatasheetError as error:
        raise DatasheetError(f"{view}: {error}") from None
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise DatasheetError(f"row {row['name']}, {view}: no run at {', '.join(missing)}")
    for corner in corners:
        value = values[corner]
        if not isinstance(value, float) or not math.isfinite(value):
            raise DatasheetError(f"row {row['name']}, {view}, at {corner}: {value!r} is not a number")
    return {corner: values[corner] for corner in corners}


def bound_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def read_columns(path, columns):
    """the columns of an ngspice wrdata file (x, y pairs side by side), as arrays"""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path} can't be read: {error}") from None
    if data.shape[1] != 2 * columns:
        raise DatasheetError(f"{path} holds {data.shape[1]} columns, not {2 * columns}")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)]


def png(figure):
    from matplotlib.backends.backend_agg import FigureCanvasAgg

    FigureCanvasAgg(figure).draw()
    return plots.png_bytes(np.asarray(figure.canvas.buffer_rgba()), DPI)


def bode_plot(curves, title):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(7, 5), dpi=DPI)
    gain, phase = figure.subplots(2, 1, sharex=True)
    for label, (frequency, magnitude, angle) in curves.items():
        gain.semilogx(frequency, magnitude, label=label, linewidth=1)
        phase.semilogx(frequency, angle, label=label, linewidth=1)
    gain.axhline(0, color="grey", linewidth=0.5)
    phase.axhline(-180, color="grey", linewidth=0.5)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=8)
    gain.grid(True, which="both", linewidth=0.3)
    phase.grid(True, which="both", linewidth=0.3)
    figure.suptitle(title, fontsize=10)
    return png(figure)


def step_plot(curves, title):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(7, 3.5), dpi=DPI)
    axes = figure.subplots()
    for label, (time, output) in curves.items():
        axes.plot(time * 1e9, output, label=label, linewidth=1)
    if len(curves) > 1:
        axes.legend(fontsize=8)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential output (V)")
    axes.grid(True, linewidth=0.3)
    figure.suptitle(title, fontsize=10)
    figure.subplots_adjust(bottom=0.16)
    return png(figure)


def gain_study_stages(text, kit_name, point):
    """stage 1 and stage 2 gains (ngspice) of the gain study's own sizes at a point, from its report"""
    section = text.split(f"## {kit_name}\n", 1)
    if len(section) != 2:
        raise DatasheetError(f"the gain study has no section {kit_name}")
    name = f"| {gain_study.point_name(point)} |"
    for line in section[1].split("\n## ", 1)[0].splitlines():
        if line.startswith(name):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            return float(cells[3]), float(cells[5])
    raise DatasheetError(f"the gain study's {kit_name} section has no row for {gain_study.point_name(point)}")


def corner_point(corner):
    """tt or PROCESS_TEMP_VDD as (process, temp)"""
    if corner == "tt":
        return sizing.DESIGN_POINT
    match = re.fullmatch(r"(ss|ff|sf|fs)_(m?\d+)_\dv\d+", corner)
    if not match:
        raise DatasheetError(f"corner {corner} has no process and temperature in its name")
    temp = match[2]
    return match[1], -int(temp[1:]) if temp.startswith("m") else int(temp)


# layout

def layout_of(config, cell="ota"):
    """the GDS that a configuration names for a cell, or None where it has no layout"""
    try:
        with open(config, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{config} can't be read: {error}") from None
    layout = table.get("library", {}).get("layout", "")
    for entry in table.get("cell", []):
        if entry.get("name") == cell and "layout" in entry:
            layout = entry["layout"]
    if not layout:
        return None
    names = os.environ | {key: str(value) for key, value in table.get("vars", {}).items()}

    def value(match):
        if match[1] not in names:
            raise DatasheetError(f"{config}: the layout {layout} names ${match[1]}, which has no value")
        return names[match[1]]

    path = Path(re.sub(r"\$(\w+)", value, layout).replace("{cell}", cell))
    if path.suffix != ".gds":
        raise DatasheetError(f"{config}: the layout {path} of {cell} is not a GDS file")
    return path


def extract(config, root=characterise.ROOT, timeout=600):
    """the sign-off's own extraction into EXTRACTED, with the project's netlist set aside (-D own=); signoff
    extract refuses a layout that does not match the schematic"""
    command = ["signoff", "extract", str(config), "ota", "-D", "own=", "--to", str(EXTRACTED.parent)]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=timeout)
    path = Path(root) / EXTRACTED
    if done.returncode != 0 or not path.is_file():
        raise DatasheetError(f"{' '.join(command)} exited {done.returncode}: "
                             f"{(done.stdout + done.stderr).strip()[-800:]}")
    return path


def spice_value(word, where):
    match = SPICE_NUMBER.fullmatch(word)
    if not match:
        raise DatasheetError(f"{where}: can't read the value {word!r}")
    return float(match[1]) * SCALE[match[2] and match[2].lower()]


def subckt_elements(path, cell):
    """(ports, [(line number, words)]) of the subcircuit cell in a SPICE file, continuations joined"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path} can't be read: {error}") from None
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split(";", 1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))
    ports, elements, inside = None, [], False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and not keyword.startswith("."):
            elements.append((number, words))
    if ports is None:
        raise DatasheetError(f"{path} has no subcircuit {cell}")
    return ports, elements


def wiring(path, nets, cell="ota"):
    """for each net of a netlist's subcircuit, the capacitors from it or its pieces (NET__*) to any other net: their
    sum in farads, the sum to each other net, their count, and the count of devices with a terminal on the net"""
    ports, elements = subckt_elements(path, cell)

    def net_of(node):
        return node.split("__", 1)[0]

    found = {net: {"farads": 0.0, "to": {}, "capacitors": 0, "devices": 0} for net in nets}
    seen = {net_of(port) for port in ports}
    for number, words in elements:
        where = f"{path} line {number}"
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise DatasheetError(f"{where}: a capacitor needs two nodes and a value: {' '.join(words)}")
            ends = (net_of(words[1]), net_of(words[2]))
            farads = spice_value(words[3], where)
            seen.update(ends)
            for near, far in (ends, ends[::-1]):
                if near in found and far != near:
                    entry = found[near]
                    entry["farads"] += farads
                    entry["capacitors"] += 1
                    entry["to"][far] = entry["to"].get(far, 0.0) + farads
        elif kind in "xm":
            terminals = {net_of(word) for word in words[1:] if "=" not in word}
            seen.update(terminals)
            for net in terminals & set(found):
                found[net]["devices"] += 1
        else:
            seen.update(net_of(word) for word in words[1:3])
    for net, entry in found.items():
        if net not in seen:
            raise DatasheetError(f"{path}: the subcircuit {cell} has no net {net}")
        if not entry["capacitors"]:
            raise DatasheetError(f"{path}: the net {net} has no capacitor, so the netlist holds no wiring there")
    return found


def total_wiring(path, cell="ota"):
    """the sum of every capacitor in a netlist's subcircuit"""
    _, elements = subckt_elements(path, cell)
    return sum(spice_value(words[3], f"{path} line {number}") for number, words in elements
               if words[0][0].lower() == "c" and len(words) >= 4)


def same_wiring(netlist, other, where):
    """refuses a run whose netlist holds other wiring than the extraction, as when the GDS was rebuilt meanwhile;
    the run's netlist may be magic's own, which names only the ports, so the nets compared are the ports among
    WIRED"""
    nets = [net for net in WIRED if net in PORTS]
    first, second = wiring(netlist, nets), wiring(other, nets)
    totals = {"the whole cell": (total_wiring(netlist), total_wiring(other))}
    totals |= {net: (entry["farads"], second[net]["farads"]) for net, entry in first.items()}
    for name, (expected, found) in totals.items():
        if not math.isclose(expected, found, rel_tol=1e-6):
            raise DatasheetError(f"{where} holds {found * 1e15:.4g} fF at {name}, {netlist} "
                                 f"{expected * 1e15:.4g} fF: the runs simulated another extraction")


def sizing_capacitance(kit_name, record, tables=gmid.ROOT):
    """C1, CL and Cgd2 of the sizing's half circuit at tt, from the record's sizes, with the parts of CL that are no
    device"""
    sizer = sizing.Sizer(kits.load(kit_name), tables)
    amplifier = record["amplifier"]
    second = record["instance"]["second"]["params"]
    design = sizer.base() | {"second_length_um": second["length"] / 1000, "second_fingers": second["fingers"],
                             "sense_ohm": amplifier["sense_kohm"] * 1e3,
                             "sense_cap_f": amplifier["sense_cap_ff"] * 1e-15, "cc_f": amplifier["cc_ff"] * 1e-15,
                             "rz_ohm": amplifier["rz_ohm"]}
    state, figures = sizer.predict(design, sizing.DESIGN_POINT, amplifier["vcm_in"])
    recorded = record["prediction"][sizing.point_key(sizing.DESIGN_POINT)]
    for figure in ("gain_db", "ugf_mhz", "pm_deg"):
        if not math.isclose(figures[figure], recorded[figure], rel_tol=1e-3):
            raise DatasheetError(f"the sizer gives {figure} = {figures[figure]:.5g} at tt from the record's sizes, "
                                 f"where the record holds {recorded[figure]:.5g}: run make sizing KIT={kit_name}")
    model = sizer.small_signal(design, state)
    return {"c1": model["c1"], "cl": model["cl"], "cgd": model["cgd"], "cc": model["cc"],
            "load": gain_study.LOAD_F, "sense": design["sense_cap_f"]}


# runs

def bench_runs(config, kit_name, tag, corners, root, schematic):
    """the six benches at the locked corners, their run folders and each bench's CPU seconds at tt"""
    runs = {bench: characterise.simulate(config, bench, defines={"tag": tag}, schematic=schematic, root=root)
            for bench in BENCHES}
    folders = {bench: characterise.run_folders(f"ota_{kit_name}{tag}", bench, root) for bench in BENCHES}
    view = "schematic" if schematic else "extracted"
    for bench in BENCHES:
        missing = [corner for corner in corners if (corner, "") not in runs[bench]]
        if missing:
            raise DatasheetError(f"{bench}, {view}: no run at {', '.join(missing)}")
        if "tt" not in folders[bench]:
            raise DatasheetError(f"{bench}, {view}: no run folder at tt")
    cpu = {bench: characterise.cpu_seconds(folders[bench]["tt"]) for bench in BENCHES}
    return runs, folders, cpu


def characterise_kit(kit_name, root=characterise.ROOT):
    """every CI bench and the schematic-only deck on the schematic at the 17 corners, with each bench's CPU seconds
    at tt"""
    corners, _ = limits(kit_name, root)
    config = Path(root) / "signoff" / f"ota_{kit_name}.toml"
    runs, folders, cpu = bench_runs(config, kit_name, "-datasheet", corners, root, schematic=True)
    folder = Path(root) / "build" / "datasheet" / kit_name
    folder.mkdir(parents=True, exist_ok=True)
    inner_config = folder / "inner.toml"
    inner_config.write_text(characterise.config_text(kit_name, f"datasheet_inner_{kit_name}", {"inner": INNER},
                                                     f"build/{kit_name}/spice"))
    runs["inner"] = characterise.simulate(inner_config, "inner", root=root)
    missing = [corner for corner in corners if (corner, "") not in runs["inner"]]
    if missing:
        raise DatasheetError(f"inner has no run at {', '.join(missing)}")
    folders["inner"] = characterise.run_folders(f"datasheet_inner_{kit_name}", "inner", root)
    if "tt" not in folders["inner"]:
        raise DatasheetError("inner left no run folder at tt")
    return runs, folders, cpu


def characterise_layout(kit_name, record, gds, root=characterise.ROOT, tables=gmid.ROOT):
    """the extraction of the layout, the six benches on it at the 17 corners, its area and its wiring at the nodes
    that the sizing counts"""
    corners, _ = limits(kit_name, root)
    config = Path(root) / "signoff" / f"ota_{kit_name}.toml"
    netlist = extract(config, root)
    wired = wiring(netlist, WIRED)
    own = Path(root) / "build" / kit_name / "extracted" / "ota.spice"
    simulated = wiring(own, [net for net in WIRED if net in PORTS])
    cell = picture.top_cell(Path(root) / gds, "ota")
    (x0, y0), (x1, y1) = picture.bounding_box(cell)
    sized = sizing_capacitance(kit_name, record, tables)
    runs, folders, cpu = bench_runs(config, kit_name, "-datasheet-extracted", corners, root, schematic=False)
    for bench in BENCHES:
        same_wiring(own, folders[bench]["tt"] / "cells.spice", f"the {bench} run at tt")
    title = netlist.read_text().split("\n", 1)[0].strip()
    return {"gds": gds, "netlist": EXTRACTED, "title": title, "runs": runs, "folders": folders, "cpu": cpu,
            "wiring": wired, "simulated": simulated, "own": own.relative_to(root), "totals":
            (total_wiring(own), total_wiring(netlist)), "cell": cell, "box_um": (x1 - x0, y1 - y0), "sizing": sized}


def row_lines(rows, corners, views):
    """the worst of every binding and stretch row over the corners, and each binding row at every corner, on each
    view of {view: runs}"""
    names = list(views)
    head = " | ".join(f"{name.capitalize()} | Corner | Margin" for name in names)
    lines = ["## Binding rows over the 17 corners", "", f"| Row | Limit | Unit | {head} |",
             "|---|---|---|" + "---|---|---|" * len(names)]
    binding = [row for row in rows if not row.get("stretch") and row["figure"].split(".")[0] in views[names[0]]]
    values = {row["name"]: {name: corner_values(runs, row, row.get("corners") or corners, name)
                            for name, runs in views.items()} for row in binding}
    for row in binding:
        cells = []
        for name in names:
            corner, value, distance = worst(values[row["name"]][name], row)
            cells += [f"{value:.4g}", corner, f"{distance:+.3g}"]
        lines.append(f"| {row['name']} | {bound_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    lines += ["", "| Stretch row | Limit | Unit | " + " | ".join(f"{name.capitalize()} | Corner" for name in names)
              + " |", "|---|---|---|" + "---|---|" * len(names)]
    for row in rows:
        if not row.get("stretch") or row["figure"].split(".")[0] not in views[names[0]]:
            continue
        cells = []
        for name, runs in views.items():
            found = corner_values(runs, row, row.get("corners") or corners, name)
            if "min" in row or "max" in row:
                corner, value, _ = worst(found, row)
            else:
                corner = min(found, key=lambda each: (found[each], each))
                value = found[corner]
            cells += [f"{value:.4g}", corner]
        limit = bound_text(row) if "min" in row or "max" in row else "measured (least shown)"
        lines.append(f"| {row['name']} | {limit} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    lines.append("")
    if len(names) > 1:
        lines += ["## Binding rows at each corner", "",
                  f"Each cell gives the {names[0]} value and then the {names[1]} one, in the unit of the row.", "",
                  "| Corner | " + " | ".join(f"{row['name']} ({row.get('unit', '')})" for row in binding) + " |",
                  "|---|" + "---|" * len(binding)]
        for corner in corners:
            cells = [" / ".join(f"{values[row['name']][name][corner]:.4g}" for name in names)
                     if corner in values[row["name"]][names[0]] else "" for row in binding]
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def layout_lines(kit_name, rows, layout, command):
    width, height = layout["box_um"]
    area = width * height
    lines = ["## Layout", "",
             f"The top cell `ota` of `{layout['gds']}` is {width:g} µm wide and {height:g} µm high, and its "
             f"bounding box, read with gdstk, covers {area:.0f} µm²."]
    for row in rows:
        if row["figure"] == "ota.area_um2" and ("min" in row or "max" in row):
            lines[-1] += (f" The stretch row `{row['name']}` asks for {bound_text(row)} {row.get('unit', '')}, a "
                          f"margin of {margin(area, row):+.0f} {row.get('unit', '')}.")
    lines += ["", f"![Layout of ota, {kit_name.upper()}](ota_{kit_name}_layout.png)", "",
              f"The picture is drawn from the same GDS by `make layout-picture KIT={kit_name}`, and again by every "
              f"run of `{command}`.", ""]
    return lines


def wiring_lines(kit_name, layout):
    sized, wired = layout["sizing"], layout["wiring"]
    devices_cl = sized["cl"] - sized["load"] - sized["sense"]
    totals = {"drive_p": (sized["c1"], sized["c1"]), "drive_n": (sized["c1"], sized["c1"]),
              "outp": (sized["cl"], devices_cl), "outn": (sized["cl"], devices_cl)}
    lines = ["## Wiring capacitance", "",
             f"The capacitors of `{layout['netlist']}` are Magic's wiring capacitance alone. Every transistor and "
             f"MiM capacitor in it is a call of its kit model, each transistor with its drain and source areas and "
             f"perimeters, so the gate, overlap, junction and plate capacitances come from the models in "
             f"simulation, as on the schematic. The wiring of a net is the sum of the capacitors from any of its "
             f"pieces (NET and NET__*) to any other net. The column across the stage is the part of it between a "
             f"first-stage output and the output of the same side.", "",
             f"The sizing counts no wiring. Its C1 at the first-stage output holds the second stage's gate less its "
             f"gate-drain part, and the gate-drain and drain-bulk capacitances of the pair and both loads. Its CL at "
             f"the output holds the `ac` bench's {sized['load'] * 1e12:g} pF, one group of the sensing capacitors "
             f"({sized['sense'] * 1e15:.1f} fF), the drain-bulk capacitances of the second stage and its source, and "
             f"the source's gate-drain capacitance. Across the stage it counts Cc ({sized['cc'] * 1e15:.1f} fF) and "
             f"the second stage's gate-drain capacitance ({sized['cgd'] * 1e15:.2f} fF). Its figures below are "
             f"those at tt from the gm/ID tables and the sizes of `designs/ota_{kit_name}.toml`.", "",
             f"The benches simulate `{layout['own']}`, Magic's capacitance unreduced, which holds "
             f"{layout['totals'][0] * 1e15:.1f} fF in all against {layout['totals'][1] * 1e15:.1f} fF in the "
             f"sign-off's reduced netlist. It names only the ports, so its column is given at the outputs.", "",
             "| Net | Wiring (fF) | Across the stage (fF) | Capacitors | Device terminals | Simulated netlist (fF) | "
             "Sizing at tt (fF) | Devices in it (fF) | Wiring over sizing (%) |", "|---|---|---|---|---|---|---|---|---|"]
    for net, other in WIRED.items():
        entry = wired[net]
        total, devices = totals[net]
        own = layout["simulated"].get(net)
        own = f"{own['farads'] * 1e15:.2f}" if own else "not named"
        lines.append(f"| {net} | {entry['farads'] * 1e15:.2f} | {entry['to'].get(other, 0.0) * 1e15:.2f} | "
                     f"{entry['capacitors']} | {entry['devices']} | {own} | {total * 1e15:.1f} | "
                     f"{devices * 1e15:.1f} | {100 * entry['farads'] / total:.1f} |")
    lines.append("")
    return lines


def report(kit_name, record, runs, folders, cpu, gain_study, revision, command, layout=None):
    corners, rows = limits(kit_name)
    amplifier = record["amplifier"]
    config = f"signoff/ota_{kit_name}.toml"
    if layout:
        lines = [f"<!-- generated by {command} at commit {revision} from signoff sim runs on the schematic and the "
                 f"extracted netlist; not edited by hand -->", "", f"# Residue amplifier, {kit_name.upper()}", "",
                 f"The amplifier is sized by `make sizing KIT={kit_name}` into `designs/ota_{kit_name}.toml` and "
                 f"assembled from release-1 cells, and its layout is `{layout['gds']}`. Every figure below was "
                 f"simulated by `signoff sim` at the 17 locked corners, in the runs of `{command}` at commit "
                 f"{revision}. The schematic is `build/{kit_name}/spice/ota.spice`, simulated with `--schematic`. The "
                 f"extracted netlist is the configuration's own, `build/{kit_name}/extracted/ota.spice`, Magic's "
                 f"flat netlist of the layout with resistance on every net but the supplies. The wiring table is read "
                 f"from the sign-off's own extraction of the same layout, `{layout['netlist']}`, written by "
                 f"`signoff extract {config} ota -D own=` once the layout matched the schematic (title line "
                 f"`{layout['title']}`), which names the inner nets but holds less capacitance (see Wiring "
                 f"capacitance). The record's figures and the deck that reads inner nets are set against the "
                 f"schematic only.", ""]
    else:
        lines = [f"<!-- generated by {command} at commit {revision} from signoff sim runs on the schematic; "
                 f"not edited by hand -->", "", f"# Residue amplifier, {kit_name.upper()}: schematic", "",
                 f"The amplifier is sized by `make sizing KIT={kit_name}` into `designs/ota_{kit_name}.toml` and "
                 f"assembled from release-1 cells. Every figure below was simulated by `signoff sim --schematic` on "
                 f"`build/{kit_name}/spice/ota.spice` at the 17 locked corners, in the runs of `{command}` at commit "
                 f"{revision}. `{config}` names no layout, so nothing here is extracted.", ""]

    # sizing
    lines += ["## Sizing", "", "| Instance | Primitive | Cell | W (um) | L (um) | Fingers | ID (uA) | gm/ID (1/V) |",
              "|---|---|---|---|---|---|---|---|"]
    devices = {device["instance"]: (role, device) for role, device in record["device"].items()}
    for name, instance in record["instance"].items():
        params = instance["params"]
        if name in devices:
            role, device = devices[name]
            lines.append(f"| {name} | {instance['primitive']} | {instance['cell']} | {device['width_um']:g} | "
                         f"{device['length_um']:g} | {device['fingers']} | {device['id_ua']:.3g} | "
                         f"{device['gm_id']:.1f} |")
        else:
            size = (f"{params['width'] / 1000:g}", f"{params['length'] / 1000:g}")
            lines.append(f"| {name} | {instance['primitive']} | {instance['cell']} | {size[0]} | {size[1]} | | | |")
    lines += ["", f"The current mirror `bias` shows its output devices; its diode carries {amplifier['ibias_ua']:g} uA. "
                  f"Cc is {amplifier['cc_ff']:.0f} fF a side, Rz {amplifier['rz_ohm']:.0f} Ohm, the sensing "
                  f"resistors {amplifier['sense_kohm']:.0f} kOhm a side with {amplifier['sense_cap_ff']:.0f} fF "
                  f"across each. vcm_in is {amplifier['vcm_in']:g} V in the window {amplifier['vcm_in_low']:.3f} "
                  f"to {amplifier['vcm_in_high']:.3f} V, {100 * amplifier['vcm_in_place']:.0f} % of the way up.", ""]

    # rows
    views = {"schematic": runs} | ({"extracted": layout["runs"]} if layout else {})
    lines += row_lines(rows, corners, views)

    # predictions against the schematic
    ac_rows = {row["name"]: row for row in rows}
    worst_ugf = worst(row_values(runs, ac_rows["unity_gain_frequency"]), ac_rows["unity_gain_frequency"])[0]
    worst_pm = worst(row_values(runs, ac_rows["phase_margin"]), ac_rows["phase_margin"])[0]
    shown = ["tt"] + [corner for corner in dict.fromkeys((worst_ugf, worst_pm)) if corner != "tt"]
    header = "| Figure | " + " | ".join(f"{corner} record | {corner} schematic" for corner in shown) + " |"
    lines += ["## Record against the schematic", "",
              f"The record predicts each figure from the gm/ID tables at the table point of the corner's process "
              f"and temperature, with the supply 5 % low away from tt. {worst_ugf} is the least unity-gain "
              f"frequency and {worst_pm} the least phase margin.", "", header,
              "|---|" + "---|---|" * len(shown)]
    pairs = (("stage 1 gain (dB)", "stage1_db", "stage1_db"), ("stage 2 gain (dB)", "stage2_db", "stage2_db"),
             ("DC gain (dB)", "gain_db", "gain_db"), ("f_u (MHz)", "ugf_mhz", "ugf_mhz"),
             ("phase margin (deg)", "pm_deg", "pm_deg"), ("supply current (mA)", "idd_ma", "idd_ma"),
             ("pair VDS (V)", "pair_vds", "pair_vds_v"))
    for label, predicted, simulated in pairs:
        cells = []
        for corner in shown:
            point = corner_point(corner)
            cells += [f"{record['prediction'][sizing.point_key(point)][predicted]:.4g}",
                      f"{runs['inner'][corner, ''][simulated]:.4g}"]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("")

    # stage gains at the budget's corners
    lines += ["## Stage gains at the gain budget's corners", "",
              "The gain study used its own sizes (section of its kit in the gain study), so its figures are shown "
              "for the budget and not as a prediction of this design.", "",
              "| Corner | Stage 1 record (dB) | Stage 1 schematic (dB) | Stage 1 gain study (dB) | "
              "Stage 2 record (dB) | Stage 2 schematic (dB) | Stage 2 gain study (dB) | Pair VDS schematic (V) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in ("ss_125_1v71", "ff_125_1v71", "ss_m40_1v71", "ff_m40_1v71", "sf_m40_1v71", "fs_m40_1v71"):
        point = corner_point(corner)
        predicted = record["prediction"][sizing.point_key(point)]
        found = runs["inner"][corner, ""]
        study = gain_study_stages(gain_study, kit_name, point)
        lines.append(f"| {corner} | {predicted['stage1_db']:.1f} | {found['stage1_db']:.1f} | {study[0]:.1f} | "
                     f"{predicted['stage2_db']:.1f} | {found['stage2_db']:.1f} | {study[1]:.1f} | "
                     f"{found['pair_vds_v']:.3f} |")
    lines.append("")

    # settling
    typical = runs["step"]["tt", ""]
    ugf = runs["ac"]["tt", ""]["ugf_mhz"] * 1e6
    beta = record["prediction"][sizing.point_key(sizing.DESIGN_POINT)]["beta"]
    estimate = bounds.settle_estimate(beta, ugf, sizing.SETTLE_ERROR, sizing.STEP_V, typical["slew_v_us"] * 1e6)
    lines += ["## Settling at tt", "",
              f"The first-order estimate is the slewing of the 1 V step at the measured slew rate and then "
              f"ln(200) time constants of 1/(2π·β·f_u), with f_u from `ac` and β = {beta:.3f} (Cf over Cs, Cf and "
              f"the pair's gate).", "", "| Figure | Value |", "|---|---|",
              f"| f_u, `ac` (MHz) | {ugf / 1e6:.1f} |", f"| slew rate, `step` (V/us) | {typical['slew_v_us']:.1f} |",
              f"| estimate (ns) | {estimate * 1e9:.1f} |", f"| settle_ns, `step` (ns) | {typical['settle_ns']:.1f} |",
              f"| measured over estimate | {typical['settle_ns'] / (estimate * 1e9):.2f} |",
              f"| step_v, `step` (V) | {typical['step_v']:.4f} |", ""]

    if layout:
        lines += layout_lines(kit_name, rows, layout, command) + wiring_lines(kit_name, layout)

    # bench times
    if layout:
        lines += ["## Bench times", "",
                  "ngspice CPU seconds of one run at tt, from the command that the sign-off logged for the run, run "
                  "again alone on one thread, against each bench's budget.", "",
                  "| Bench | Schematic (s) | Extracted (s) | Budget (s) |", "|---|---|---|---|"]
        lines += [f"| {bench} | {cpu[bench]:.1f} | {layout['cpu'][bench]:.1f} | {BUDGET_S[bench]} |"
                  for bench in BENCHES]
    else:
        lines += ["## Bench times", "",
                  "ngspice CPU seconds of one run at tt on the schematic, from the command that the sign-off logged "
                  "for the run, run again alone on one thread, against each bench's budget.", "",
                  "| Bench | CPU (s) | Budget (s) |", "|---|---|---|"]
        lines += [f"| {bench} | {cpu[bench]:.1f} | {BUDGET_S[bench]} |" for bench in BENCHES]
    step = "Step at tt, schematic and extracted" if layout else "Step at tt"
    lines += ["", "## Plots", "", f"Drawn by `{command}` from the runs above.", "",
              f"![Bode plot at tt and {worst_pm}, schematic](ota_{kit_name}_bode.png)", "",
              f"![{step}](ota_{kit_name}_step.png)", ""]
    return "\n".join(lines), worst_pm


def pictures(kit_name, folders, worst_pm, layout, command, revision):
    curves = {}
    for corner in dict.fromkeys(("tt", worst_pm)):
        frequency, magnitude, angle = read_columns(folders["inner"][corner] / "bode.txt", 2)
        curves[corner] = (frequency, magnitude, angle)
    bode = bode_plot(curves, f"{kit_name.upper()} amplifier, open loop, schematic")
    steps = {"schematic": read_columns(folders["step"]["tt"] / "step.txt", 1)}
    if layout:
        steps["extracted"] = read_columns(layout["folders"]["step"]["tt"] / "step.txt", 1)
    step = step_plot(steps, f"{kit_name.upper()} amplifier, beta 0.5 step, tt, {' and '.join(steps)}")
    drawn = {f"ota_{kit_name}_bode.png": bode, f"ota_{kit_name}_step.png": step}
    if layout:
        text = {"Comment": f"generated by {command} at commit {revision} from {layout['gds']}; not edited by hand"}
        drawn[f"ota_{kit_name}_layout.png"] = picture.draw(kits.load(kit_name), layout["cell"],
                                                           f"ota, {kit_name.upper()}: {layout['gds']}", text)
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jarlay.blocks.datasheet",
                                     description="the amplifier's datasheet from signoff sim runs on the "
                                                 "schematic and, where there is a layout, the extracted netlist")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", type=Path, default=Path("doc/datasheets"))
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    command = f"make datasheet-corners KIT={args.kit}"
    try:
        record = block.load_record(args.kit)
        gain_study = (Path("doc") / "sizing" / "gain_study.md").read_text()
        gds = layout_of(characterise.ROOT / "signoff" / f"ota_{args.kit}.toml")
        layout = characterise_layout(args.kit, record, gds) if gds else None
        runs, folders, cpu = characterise_kit(args.kit)
        text, worst_pm = report(args.kit, record, runs, folders, cpu, gain_study, args.commit, command, layout)
        drawn = pictures(args.kit, folders, worst_pm, layout, command, args.commit)
    except (DatasheetError, characterise.CharacteriseError, block.RecordError, picture.PictureError,
            sizing.SizingError, gmid.GmidError, kits.KitError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    gmid.write_whole(args.out / f"ota_{args.kit}.md", text.encode())
    for name, content in drawn.items():
        gmid.write_whole(args.out / name, content)
    print(f"datasheet: {args.out / f'ota_{args.kit}.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
