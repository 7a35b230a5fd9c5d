import argparse
import io
import json
import sys
from pathlib import Path

import numpy as np
from matplotlib import colormaps, style
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter
from PIL import Image
from PIL.PngImagePlugin import PngInfo

from jarlay import kit as kits
from jarlay.sizing import gmid
from jarlay.sizing.gmid import GmidError

PLOT_POINTS = (("tt", 27), ("ss", 125), ("ff", 125))
REFERENCE_LENGTHS_UM = (0.5, 1.0)
REFERENCE_GM_ID = 10.0
CURVE_FLOOR = 1e-12
BRANCH_FLOOR = 1e-9
RECORD_FIELDS = ("kits", "points", "devices", "tables", "wall_s", "ngspice_cpu_s", "cores")
FIGURE_INCHES = (6.4, 4.2)
DPI = 100
KIT_NOTES = {
    "sg13g2": "The SG13G2 model's current density depends on the finger width, so the tables hold only at the "
              "swept finger width of {finger:g} µm.",
}


def celsius(temp):
    return f"{temp:g} °C".replace("-", "−")


def point_name(corner, temp):
    return f"{corner} {celsius(temp)}"


def series(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def density(value):
    for scale, prefix in ((1e-12, "p"), (1e-9, "n"), (1e-6, "µ"), (1e-3, "m")):
        if value < scale * 1000:
            return f"{value / scale:g} {prefix}A/µm"
    return f"{value:g} A/µm"


def plot_name(kit_name, device, kind):
    return f"{kit_name}_{device}_{kind}.png"


# inputs

def read_record(root):
    stamp = Path(root) / "tables.json"
    if not stamp.exists():
        raise GmidError(f"no {stamp}: run make gmid first")
    try:
        record = json.loads(stamp.read_text())
    except json.JSONDecodeError as error:
        raise GmidError(f"{stamp} does not parse: {error}") from None
    missing = [field for field in RECORD_FIELDS if field not in record]
    if missing:
        raise GmidError(f"{stamp} lacks {', '.join(missing)}: run make gmid again")
    try:
        record["points"] = [(corner, temp) for corner, temp in record["points"]]
    except (TypeError, ValueError):
        raise GmidError(f"{stamp}: points must be pairs of corner and temperature") from None
    absent = [point_name(*point) for point in PLOT_POINTS if point not in record["points"]]
    if absent:
        raise GmidError(f"{stamp} has no tables at {', '.join(absent)}, which the plots need")
    lost = [name for name in record["tables"] if not (Path(root) / name).exists()]
    if lost:
        raise GmidError(f"{stamp} lists {len(lost)} table(s) that are missing, first {Path(root) / lost[0]}: "
                        f"run make gmid again")
    return record


def load_tables(root, record):
    listed = set(record["tables"])
    tables = {}
    for kit_name in record["kits"]:
        for device in record["devices"]:
            for corner, temp in record["points"]:
                path = gmid.table_path(root, kit_name, device, corner, temp)
                if str(path.relative_to(root)) not in listed:
                    raise GmidError(f"{Path(root) / 'tables.json'} lists no table of {kit_name} {device} at "
                                    f"{point_name(corner, temp)}")
                tables[kit_name, device, corner, temp] = gmid.load(kit_name, device, corner, temp, root)
    return tables


# readings

def bias_index(table, vdd):
    return int(np.argmin(np.abs(table.axes["vds"] - vdd / 2)))


def nearest_length(table, length):
    return int(np.argmin(np.abs(np.log(table.axes["length_um"] / length))))


def humps(table, k):
    """(length, rise) of every length at VSB = 0 whose gm/ID dips and rises again before its falling branch"""
    found = []
    for i, length in enumerate(table.axes["length_um"]):
        start = table.branch(i, 0, k)[0]
        profile = table.data["gm_id"][i, 0, k][:start + 1]
        falls = np.flatnonzero(np.diff(profile) < 0)
        if falls.size:
            rise = profile[start] - profile[falls[-1] + 1]
            if rise > 0:
                found.append((float(length), float(rise)))
    return found


def reference_rows(tables, kit_name, devices, vdd):
    rows = []
    for device in devices:
        for corner, temp in PLOT_POINTS:
            table = tables[kit_name, device, corner, temp]
            k = bias_index(table, vdd)
            vds = float(table.axes["vds"][k])
            for length in REFERENCE_LENGTHS_UM:
                i = nearest_length(table, length)
                swept = float(table.axes["length_um"][i])
                peak = table.data["gm_id"][i, 0, k][table.branch(i, 0, k)[0]]
                at = table.at(swept, REFERENCE_GM_ID, vds, 0.0, finger_um=table.finger_um)
                rows.append([device, point_name(corner, temp), f"{swept:g}", f"{peak:.1f}",
                             f"{at['id_w'] * 1e6:.3g}", f"{at['gm_gds']:.3g}", f"{at['ft'] / 1e9:.3g}"])
    return rows


# figures

def figure(kit_name, device, tables, vdd, kind):
    first = tables[kit_name, device, *PLOT_POINTS[0]]
    k = bias_index(first, vdd)
    lengths = first.axes["length_um"]
    colours = colormaps["viridis"](np.linspace(0.0, 0.9, len(lengths)))

    with style.context("default"):
        fig = Figure(figsize=FIGURE_INCHES, dpi=DPI)
        FigureCanvasAgg(fig)
        panels = fig.subplots(1, len(PLOT_POINTS), sharex=True, sharey=True)
        for panel, (corner, temp) in zip(panels, PLOT_POINTS):
            table = tables[kit_name, device, corner, temp]
            for i, length in enumerate(lengths):
                id_w = table.data["id_w"][i, 0, k]
                gm_id = table.data["gm_id"][i, 0, k]
                if kind == "gmid_idw":
                    keep = id_w >= CURVE_FLOOR
                    panel.plot(id_w[keep], gm_id[keep], color=colours[i], linewidth=1, label=f"{length:g}")
                else:
                    branch = table.branch(i, 0, k)
                    branch = branch[id_w[branch] >= BRANCH_FLOOR]
                    panel.plot(gm_id[branch], table.data["gm_gds"][i, 0, k][branch], color=colours[i],
                               linewidth=1, label=f"{length:g}")
            panel.set_title(point_name(corner, temp), fontsize=9)
            panel.grid(True, which="major", linewidth=0.4, alpha=0.5)
            panel.tick_params(labelsize=7)
            if kind == "gmid_idw":
                panel.set_xscale("log")
                panel.set_xlabel("ID/W (A/µm)", fontsize=8)
            else:
                panel.set_yscale("log")
                panel.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
                panel.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
                panel.yaxis.set_minor_formatter(NullFormatter())
                panel.set_xlabel("gm/ID (1/V)", fontsize=8)
        panels[0].set_ylabel("gm/ID (1/V)" if kind == "gmid_idw" else "gm/gds", fontsize=8)

        fig.suptitle(f"{kit_name.upper()} {device} ({first.meta['model']}), VSB = 0, "
                     f"VDS = {first.axes['vds'][k]:g} V", fontsize=9)
        handles, labels = panels[0].get_legend_handles_labels()
        fig.legend(handles, labels, loc="lower center", bbox_to_anchor=(0.5, 0.0), ncol=min(len(labels), 11),
                   fontsize=7, title="L (µm)", title_fontsize=7, frameon=False, handlelength=1.2,
                   columnspacing=0.8)
        fig.subplots_adjust(left=0.09, right=0.98, top=0.86, bottom=0.2, wspace=0.08)
        fig.canvas.draw()
        pixels = np.asarray(fig.canvas.buffer_rgba())
    return png_bytes(pixels)


def png_bytes(pixels, dpi=DPI, colors=64, text=None):
    """an RGBA drawing as PNG, with text chunks from a dict; a palette of 64 colours keeps a plot near a quarter of
    its RGBA size, and Pillow writes no date or version"""
    image = Image.fromarray(pixels).convert("RGB").quantize(colors=colors, method=Image.Quantize.MEDIANCUT)
    info = PngInfo()
    for key, value in (text or {}).items():
        info.add_text(key, value)
    buffer = io.BytesIO()
    image.save(buffer, format="PNG", optimize=True, dpi=(dpi, dpi), pnginfo=info)
    return buffer.getvalue()


# datasheet

def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def steps(axis):
    step = float(np.round(axis[1] - axis[0], 6))
    return f"{axis[0]:g} to {axis[-1]:g} in steps of {step:g}"


def listing(axis):
    return ", ".join(f"{value:g}" for value in axis)


def datasheet(record, tables, vdds, revision):
    devices = record["devices"]
    count = len(record["tables"])
    lines = [f"<!-- generated by make gmid-plots (jarlay/sizing/plots.py) at commit {revision} from the tables of "
             f"make gmid and must not be edited by hand -->",
             "",
             "# gm/ID datasheet",
             "",
             "The core nmos and pmos of each kit are swept in ngspice, and the operating points of each sweep are "
             "stored as a gm/ID table that `jarlay.sizing.gmid.load` reads. One sweep covers one device at one "
             "corner and temperature. It places a device of every swept length and source-bulk voltage on a "
             "shared gate and drain, with the source grounded, and sweeps the gate at every step of the drain over "
             "the grids of the kit. The pmos values are magnitudes (VSG, VSD, VBS and |ID|).",
             "",
             "`Table.at` returns every quantity at a length, gm/ID, VDS and VSB. Between grid nodes it "
             "interpolates in the logarithm of length and linearly in VSB and VDS. At each node it interpolates "
             "along the falling branch of the gate sweep, which runs from the last rise of gm/ID to the top of "
             "the sweep.",
             "",
             "## Quantities",
             ""]
    lines += table_lines(["Quantity", "Unit", "Formed as"], [
        ["ID/W", "A/µm", "\\|ID\\| / W, with W the total width (finger width times fingers)"],
        ["gm/ID", "1/V", "gm / \\|ID\\|"],
        ["gm/gds", "", "gm / gds"],
        ["fT", "Hz", "gm / (2π Cgg), with Cgg the model's own intrinsic gate capacitance"],
        ["VDSAT", "V", "the saturation voltage as the model reports it"],
        ["VTH", "V", "the threshold voltage as the model reports it"],
        ["Cgate/W", "F/µm", "the gate capacitance with both overlaps (the kit table's op_caps gate) over W"],
        ["Cgd/W", "F/µm", "the gate-drain capacitance with its overlap (op_caps gate_drain) over W"],
        ["Cdb/W", "F/µm", "the drain-bulk junction capacitance (op_caps drain_bulk) over W"],
    ])

    corners = {}
    for corner, temp in record["points"]:
        corners.setdefault(corner, []).append(celsius(temp))
    lines += ["",
              "## Points",
              "",
              "Each device is swept at these corners and temperatures.",
              ""]
    lines += table_lines(["Corner", "Temperatures"], [[corner, ", ".join(temps)] for corner, temps in corners.items()])
    lines += ["",
              f"`make gmid` built the {count} tables in {record['wall_s']:.1f} s of wall time on {record['cores']} "
              f"cores, with {record['ngspice_cpu_s']:.1f} s of ngspice CPU time. The figures and plots below were "
              f"read from those tables by `make gmid-plots` at commit {revision}."]

    for kit_name in record["kits"]:
        vdd = vdds[kit_name]
        first = tables[kit_name, devices[0], *record["points"][0]]
        axes = first.axes
        k = bias_index(first, vdd)
        vds = axes["vds"][k]
        title = kit_name.upper()

        lines += ["", f"## {title}", "", "### Devices", ""]
        rows = []
        for device in devices:
            meta = tables[kit_name, device, *record["points"][0]].meta
            rows.append([device, f"`{meta['model']}`", f"{meta['finger_um']:g}", f"{meta['fingers']}",
                         f"{meta['finger_um'] * meta['fingers']:g}"])
        lines += table_lines(["Device", "Model", "Finger width (µm)", "Fingers", "Total width (µm)"], rows)
        if kit_name in KIT_NOTES:
            lines += ["", KIT_NOTES[kit_name].format(finger=first.meta["finger_um"])]

        lines += ["", "### Grids", "", f"The gate and drain are swept up to the {vdd:g} V supply.", ""]
        lines += table_lines(["Axis", "Values", "Count"], [
            ["L (µm)", listing(axes["length_um"]), f"{len(axes['length_um'])}"],
            ["VGS (V)", steps(axes["vgs"]), f"{len(axes['vgs'])}"],
            ["VDS (V)", steps(axes["vds"]), f"{len(axes['vds'])}"],
            ["VSB (V)", listing(axes["vsb"]), f"{len(axes['vsb'])}"],
        ])

        lines += ["", "### Reference figures", "",
                  f"The figures are read at VSB = 0 and VDS = {vds:g} V. Peak gm/ID is the gm/ID at the start of "
                  f"the falling branch, which is the largest that `Table.at` serves and, where the model has no "
                  f"hump, the peak in weak inversion. The other columns are read by `Table.at` at gm/ID = "
                  f"{REFERENCE_GM_ID:g}.",
                  ""]
        lines += table_lines(["Device", "Point", "L (µm)", "Peak gm/ID (1/V)", "ID/W (µA/µm)", "gm/gds",
                              "fT (GHz)"], reference_rows(tables, kit_name, devices, vdd))

        for device in devices:
            found = {point: humps(tables[kit_name, device, *point], k) for point in record["points"]}
            if not any(found.values()):
                continue
            rows = []
            for (corner, temp), entries in found.items():
                lengths = ", ".join(f"{length:g}" for length, _ in entries) or "none"
                rises = [f"{rise:.2f}" for rise in sorted(rise for _, rise in entries)]
                spread = "" if not rises else rises[0] if len(rises) == 1 else f"{rises[0]} to {rises[-1]}"
                rows.append([point_name(corner, temp), lengths, spread])
            lines += ["", f"### Subthreshold hump of the {device}", "",
                      f"The {title} {device} model has a subthreshold hump, in which gm/ID rises again with VGS "
                      f"before it falls, so its lookup serves only the falling branch above the hump. The table "
                      f"gives the lengths at which gm/ID dips and rises again at VSB = 0 and VDS = {vds:g} V, and "
                      f"the rise from the bottom of the dip to the start of the falling branch.",
                      ""]
            lines += table_lines(["Point", "Lengths (µm)", "Rise (1/V)"], rows)

        lines += ["", "### Plots", "",
                  f"Each plot has one curve per swept length at VSB = 0 and VDS = {vds:g} V, with a panel for each "
                  f"of {series(point_name(*point) for point in PLOT_POINTS)}. gm/ID against ID/W is drawn over the "
                  f"whole gate sweep from {density(CURVE_FLOOR)} up. gm/gds against gm/ID is drawn only on the "
                  f"falling branch and above {density(BRANCH_FLOOR)}."]
        for device in devices:
            for kind, label in (("gmid_idw", "gm/ID against ID/W"), ("gmgds_gmid", "gm/gds against gm/ID")):
                lines += ["",
                          f"![{title} {device}, {label}](gmid/{plot_name(kit_name, device, kind)})",
                          "",
                          f"{title} {device}, {label}. Drawn by `make gmid-plots` at commit {revision}."]
    return "\n".join(lines) + "\n"


# output

def generate(root, out, revision):
    root, out = Path(root), Path(out)
    record = read_record(root)
    tables = load_tables(root, record)
    vdds = {kit_name: kits.load(kit_name).vdd for kit_name in record["kits"]}

    # render everything before writing, so that a failure leaves the old files whole
    files = {}
    for kit_name in record["kits"]:
        for device in record["devices"]:
            for kind in ("gmid_idw", "gmgds_gmid"):
                files[out / "gmid" / plot_name(kit_name, device, kind)] = figure(kit_name, device, tables,
                                                                                 vdds[kit_name], kind)
    files[out / "gmid.md"] = datasheet(record, tables, vdds, revision).encode()

    (out / "gmid").mkdir(parents=True, exist_ok=True)
    for path, content in files.items():
        gmid.write_whole(path, content)
    return list(files)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jarlay.sizing.plots",
                                     description="plots and datasheet of the gm/ID tables")
    parser.add_argument("--tables", type=Path, default=gmid.ROOT)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    try:
        paths = generate(args.tables, args.out, args.commit)
    except (GmidError, kits.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"gmid-plots: {len(paths) - 1} plots and {paths[-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
