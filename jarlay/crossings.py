import argparse
import csv
import io
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

PASSIVE_KEYS = ("res", "cap", "hbt")
CORNER_KEYS = ("name", "process", "vdd", "temp") + PASSIVE_KEYS + ("params",)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# the sign-off's line for a row it missed, for example "row midpoint_error, missed: 0.2 % (at most 0.1) at ss"
MISSED = re.compile(r"(?m)^row (\S+), missed:")
POINTS = ("slow and cold", "fast and hot at the low supply", "slow devices with the fast corner's passives",
          "fast devices with the slow corner's passives")


def read_configuration(path, root):
    """corners and spec rows of a configuration and of everything it includes"""
    with open(Path(root) / path, "rb") as handle:
        data = tomllib.load(handle)
    corners, rows = list(data.get("corner", [])), list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_configuration(name, root)
        corners += more_corners
        rows += more_rows
    return corners, rows


def passives(corner):
    found = {key: corner[key] for key in PASSIVE_KEYS if key in corner}
    if "res" not in found or len(set(found.values())) != 1:
        raise ValueError(f"corner {corner['name']} must give res and cap one value, not {found or 'none'}")
    return found


def point_name(point):
    temp = f"m{-point['temp']:g}" if point["temp"] < 0 else f"{point['temp']:g}"
    vdd = f"{point['vdd']:.2f}".replace(".", "v")
    rc = point["res"] if "hbt" in point else point["res"] + "rc"
    return f"{point['process']}_{temp}_{vdd}_{rc}"


def crossings(corners):
    """the four points of the specification's ranges that the locked ss and ff corners leave out"""
    by_process = {corner["process"]: corner for corner in corners}
    if not {"ss", "ff"} <= set(by_process):
        raise ValueError(f"the locked corners need an ss and an ff process, not {sorted(by_process)}")
    slow, fast = by_process["ss"], by_process["ff"]
    low_vdd = min(corner["vdd"] for corner in corners)
    coldest = min(corner["temp"] for corner in corners)
    hottest = max(corner["temp"] for corner in corners)

    points = [slow | {"temp": coldest}, fast | {"temp": hottest, "vdd": low_vdd},
              slow | passives(fast), fast | passives(slow)]
    for point, about in zip(points, POINTS):
        point["name"] = point_name(point)
        point["about"] = about
    return points


def toml_value(value):
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return repr(value)
    raise ValueError(f"no TOML form for {value!r}")


def configuration(project, name, points):
    lines = [f"include = {toml_value(project)}", f"name = {toml_value(name)}"]
    for point in points:
        lines += ["", "[[corner]]"] + [f"{key} = {toml_value(point[key])}" for key in CORNER_KEYS if key in point]
    return "\n".join(lines) + "\n"


def read_values(text, where):
    """values.csv of one run as {row: [(value, unit, netlist)]}; a garbled line raises ValueError"""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise ValueError(f"values.csv starts {header}, not {VALUES_HEADER}")
    values = {}
    for number, line in enumerate(reader, 2):
        if len(line) != len(VALUES_HEADER):
            raise ValueError(f"values.csv line {number} has {len(line)} fields: {line}")
        row, at, value, unit, netlist = line
        if at != where:
            raise ValueError(f"values.csv line {number} is at {at!r}, not {where!r}")
        try:
            figure = float(value)
        except ValueError:
            raise ValueError(f"values.csv line {number} has no number: {value!r}") from None
        if not math.isfinite(figure):
            raise ValueError(f"values.csv line {number} has no finite number: {value!r}")
        values.setdefault(row, []).append((figure, unit, netlist))
    return values


def margin(value, low, high):
    return min(math.inf if low is None else value - low, math.inf if high is None else high - value)


def worst(values, low, high):
    return min(values, key=lambda value: margin(value, low, high))


def limit_text(row):
    parts = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return ", ".join(part for part in parts if part)


def explained(exit_code, output, rows, found):
    """a non-zero exit that the rows the sign-off names as missed account for, each of them held at fewer
    corners than this one or outside its limits by its own values; anything else is a failed run"""
    missed = set(MISSED.findall(output))
    if exit_code == 0 or not missed:
        return False
    by_name = {row["name"]: row for row in rows}
    for name in missed:
        row = by_name.get(name)
        if row is None:
            return False
        values = [value for value, _, _ in found.get(name, [])]
        if row.get("corners") or any(margin(value, row.get("min"), row.get("max")) < 0 for value in values):
            continue
        return False
    return True


def judge(row, found, exit_code):
    """figure, result and note of one spec row from the values of one run"""
    low, high = row.get("min"), row.get("max")
    values = [value for value, _, _ in found]
    if not values:
        return None, "miss", f"no value, the sign-off exited {exit_code}"
    figure = worst(values, low, high)
    units = {unit for _, unit, _ in found}
    netlists = {netlist for _, _, netlist in found}

    if "unit" in row and units != {row["unit"]}:
        return figure, "miss", f"printed in {', '.join(sorted(units))}, not {row['unit']}"
    if netlists != {"layout"}:
        return figure, "miss", f"simulated on the {', '.join(sorted(netlists))} netlist, not the extracted one"
    if row.get("corners"):
        return figure, "not held", f"the specification holds it at {', '.join(row['corners'])} only"
    outside = sum(margin(value, low, high) < 0 for value in values)
    if outside:
        place = values.index(figure) + 1
        return figure, "miss", f"{outside} of {len(values)} values outside, the worst is value {place}"
    if exit_code != 0:
        return figure, "miss", f"the sign-off exited {exit_code}"
    return figure, "pass", ""


def render(kit, target, commit, points, results, runs):
    lines = [f"# Crossings of the specification's ranges on {kit}", "",
             f"This file is generated by `{target}` (jarlay/crossings.py) and is not edited by hand.", "",
             "The bench of every primitive that has one is run once, outside CI, at the points of the specification's "
             "ranges that the locked corners leave out. Every point starts from the locked ss or ff corner and "
             "moves the temperature, the supply or the passives' corner to the other end of its range. Mismatch "
             "rows are judged at the typical corner only, so the runs have no samples. A row passes when every "
             "value that the bench prints for it lies within the specification's limit on the extracted "
             "netlists and the run exits 0. A run that fails or prints no value misses every row it judges.", "",
             "The figure is the worst of the values that the bench prints for a row, and the count of those values "
             "is given beside it. A commit that ends in -dirty had uncommitted changes to tracked files (files not yet "
             "tracked do not show).", "",
             "| Crossing | Point | Process | Temperature (°C) | Supply (V) | Resistors and capacitors |",
             "|---|---|---|---|---|---|"]
    for point in points:
        rc = ", ".join(f"{key} {point[key]}" for key in PASSIVE_KEYS if key in point)
        lines.append(f"| {point['name']} | {point['about']} | {point['process']} | {point['temp']:g} | "
                     f"{point['vdd']:g} | {rc} |")

    lines += ["", "## Results", "",
              "| Configuration | Bench | Crossing | Row | Figure | Limit | Values | Result | Commit | Command |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        figure = "none" if result["figure"] is None else f"{result['figure']:.5g} {result['unit']}".strip()
        lines.append(f"| {result['config']} | {result['bench']} | {result['point']} | {result['row']} | {figure} | "
                     f"{result['limit']} | {result['count']} | {result['result']} | {commit} | "
                     f"`{result['command']}` |")

    misses = [result for result in results if result["result"] == "miss"]
    lines += ["", "## Misses", ""]
    lines += [f"- {result['config']} {result['row']} at {result['point']}: {result['note']}." for result in misses]
    lines += [] if misses else ["No row is missed at any crossing."]

    lines += ["", "## Runs", "", "| Configuration | Crossing | Exit | Wall time (s) | Log |", "|---|---|---|---|---|"]
    lines += [f"| {run['config']} | {run['point']} | {run['exit']} | {run['seconds']:.0f} | {run['log']} |"
              for run in runs]
    return "\n".join(lines) + "\n"


def run_point(root, config, bench, point, out, runner):
    command = ["signoff", "sim", config, bench, "--corner", point["name"], "--samples", "0", "-j", "1",
               "--out", out.as_posix()]
    start = time.monotonic()
    done = runner(command, cwd=root, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = out.with_suffix(".log")
    (root / log).write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    try:
        found, trouble = read_values((root / out / "spec" / "values.csv").read_text(), point["name"]), ""
    except (OSError, ValueError) as error:
        found, trouble = {}, str(error)
    return " ".join(command), done.returncode, seconds, log.as_posix(), found, trouble, done.stdout


def main(argv=None, runner=subprocess.run):
    parser = argparse.ArgumentParser(prog="python -m jarlay.crossings",
                                     description="run the named benches at the crossings of the "
                                                 "specification's ranges and write the table")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--bench", action="append", required=True, metavar="FAMILY=BENCH",
                        help="the bench of signoff/FAMILY_KIT.toml to run, for example devices=mirror")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--build", default="build/crossings")
    args = parser.parse_args(argv)
    root, build = Path(args.root), Path(args.build) / args.kit
    target = f"make crossings KIT={args.kit}"
    if not args.commit.strip():
        print("error: no commit was given", file=sys.stderr)
        return 2

    # configurations and points, before any run
    plans = []
    try:
        for pair in args.bench:
            family, _, bench = pair.partition("=")
            if not family or not bench:
                raise ValueError(f"--bench wants FAMILY=BENCH, not {pair!r}")
            config = f"signoff/{family}_{args.kit}.toml"
            corners, rows = read_configuration(config, root)
            judged = [row for row in rows if row["figure"].startswith(bench + ".") and not row.get("samples")]
            if not judged:
                raise ValueError(f"{config} has no row on the bench {bench}")
            plans.append((family, config, bench, crossings(corners), judged))
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # one run per crossing
    (root / build).mkdir(parents=True, exist_ok=True)
    results, runs = [], []
    for family, config, bench, points, judged in plans:
        own = build / f"{family}.toml"
        (root / own).write_text(configuration(config, f"crossings_{family}_{args.kit}", points))
        for point in points:
            command, exit_code, seconds, log, found, trouble, output = run_point(
                root, own.as_posix(), bench, point, build / f"{family}_{point['name']}", runner)
            judged_exit = 0 if explained(exit_code, output, judged, found) else exit_code
            name = Path(config).stem
            runs.append(dict(config=name, point=point["name"], exit=exit_code, seconds=seconds, log=log))
            print(f"{name} {bench} {point['name']}: exit {exit_code} in {seconds:.0f} s")
            for row in judged:
                figure, result, note = judge(row, found.get(row["name"], []), judged_exit)
                if trouble:
                    result, note = "miss", trouble
                results.append(dict(config=name, bench=bench, point=point["name"], row=row["name"], figure=figure,
                                    unit=row.get("unit", ""), limit=limit_text(row),
                                    count=len(found.get(row["name"], [])), result=result, note=note,
                                    command=command))

    # whole file or none
    points = [point for _, _, _, plan_points, _ in plans for point in plan_points]
    unique = list({point["name"]: point for point in points}.values())
    doc = root / "doc" / f"crossings_{args.kit}.md"
    draft = root / build / doc.name
    draft.write_text(render(args.kit, target, args.commit, unique, results, runs))
    os.replace(draft, doc)
    misses = sum(result["result"] == "miss" for result in results)
    print(f"crossings: {len(results)} rows, {misses} missed, written to {doc.relative_to(root).as_posix()}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
