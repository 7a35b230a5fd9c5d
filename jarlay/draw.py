import argparse
import json
import random
import sys
from pathlib import Path

from . import kit as kits
from . import primitives
from .library import FAMILIES, TYPES
from .primitives import PRIMITIVES
from .primitives.guard_ring import min_ring_width
from .views import write_all

TOPS = ("metal2", "metal3", "metal4")

# largest sizes in nm; the smallest are the kit's own
WIDEST = 20000
LONGEST = 8000
WIDEST_RING = 600
RING_EXTRA = (0, 3000)

MOS_FINGERS = 24
MIRROR_FINGERS = 24
MIRROR_ROW_FINGERS = 96
RATIOS = 8
PAIR_UNIT = 6
DUMMIES = 3

CONFIG = """include = "signoff/{family}_{kit}.limits.toml"
name = "{name}"
[library]
cells = [{cells}]
layout = "{out}/{kit}/gds/{{cell}}.gds"
schematic = "{out}/{kit}/spice/{{cell}}.spice"
lef = ["{out}/{kit}/lef/{{cell}}.lef"]
"""


def on_grid(rng, grid, low, high):
    """a whole number of grid steps, so odd and even counts both occur"""
    return grid * rng.randint(-(-low // grid), high // grid)


def ranges(kit):
    """finger width, length and ring width ranges in nm within the kit's own limits"""
    devices = [kit.device(kind) for kind in ("nmos", "pmos")]
    narrowest = max(max(round(device["w_min_um"] * 1000) for device in devices), kit.rule("mos.width"))
    widest = min(round(device["finger_max_um"] * 1000) for device in devices)
    shortest = max(round(device["l_min_um"] * 1000) for device in devices)
    ring = min_ring_width(kit)[0]
    return (narrowest, min(WIDEST, widest)), (shortest, LONGEST), (ring, WIDEST_RING)


def draw_point(rng, kit):
    """primitive, parameters and the ring's growth over its default inside (None for the default)"""
    grid = kit.grid
    width, length, ring_width = ranges(kit)
    primitive = rng.choice(sorted(name for name in PRIMITIVES if FAMILIES[name] == "devices"))
    params = dict(type=rng.choice(sorted(TYPES)), width=on_grid(rng, grid, *width), length=on_grid(rng, grid, *length))
    if primitive == "mos":
        params["fingers"] = rng.randint(1, MOS_FINGERS)
    elif primitive == "diff_pair":
        # one row takes even units only
        params["rows"] = rng.randint(1, 2)
        unit = 2 * rng.randint(1, PAIR_UNIT // 2) if params["rows"] == 1 else rng.randint(1, PAIR_UNIT)
        params["fingers"] = 2 * params["rows"] * unit
    else:
        # a mirror row holds 2 * ratio + 2 units
        ratio = rng.randint(1, RATIOS)
        most = min(MIRROR_FINGERS, MIRROR_ROW_FINGERS // (2 * ratio + 2))
        params["fingers"] = 2 * rng.randint(1, most // 2)
        params["ratio"] = ratio
    params["dummies"] = rng.randint(1, DUMMIES)
    params["top"] = rng.choice(TOPS)
    params["ring_width"] = on_grid(rng, grid, *ring_width)
    params["ring_size"] = None
    extra = [on_grid(rng, grid, *RING_EXTRA) for _ in range(2)] if rng.random() < 1 / 3 else None
    return primitive, params, extra


def default_inside(kit, name, primitive, params):
    cell, _ = primitives.build(kit, name, primitive, dict(params, ring_size=None))
    ring = cell.bbox(["tap"])
    return [ring.width - 2 * params["ring_width"], ring.height - 2 * params["ring_width"]]


def build(kit, name, primitive, params, extra):
    """the cell and its subcircuit, with params['ring_size'] filled in when the ring is grown"""
    if extra is not None:
        inside = default_inside(kit, name, primitive, params)
        params["ring_size"] = [size + more for size, more in zip(inside, extra)]
    return primitives.build(kit, name, primitive, params)


def read_case(path):
    """name, primitive and parameters of every point of a case file, all of one sign-off family"""
    try:
        points = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"can't read the case {path}: {error}") from error
    keys = {"name", "primitive", "params"}
    if not isinstance(points, list) or not points:
        raise ValueError(f"case {path}: a list of points is expected")
    for index, point in enumerate(points):
        if (not isinstance(point, dict) or set(point) != keys or not isinstance(point["primitive"], str)
                or point["primitive"] not in PRIMITIVES or not isinstance(point["params"], dict)):
            raise ValueError(f"case {path}: point {index} must have exactly {', '.join(sorted(keys))}, a known "
                             f"primitive and its parameters by name, not {point!r}")
    families = {FAMILIES[point["primitive"]] for point in points}
    if len(families) != 1:
        raise ValueError(f"case {path}: points of one family only, not {', '.join(sorted(families))}")
    return points, families.pop()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jarlay.draw",
                                     description="draw random mos, pair and mirror points, or the points of a case "
                                                 "file, for DRC, LVS and the LEF check")
    parser.add_argument("--kit", required=True)
    given = parser.add_mutually_exclusive_group(required=True)
    given.add_argument("--seed", type=int)
    given.add_argument("--case", help="a JSON list of points, each with name, primitive and params")
    parser.add_argument("--count", type=int)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.seed is not None and (args.seed < 0 or args.count is None or args.count < 1):
        print(f"error: the seed must be at least 0 and the count at least 1, not seed {args.seed} and "
              f"count {args.count}", file=sys.stderr)
        return 2
    if args.case is not None and args.count is not None:
        print("error: a case draws its own points, so --count goes with --seed only", file=sys.stderr)
        return 2
    try:
        kit = kits.load(args.kit)
        case = read_case(args.case) if args.case is not None else None
    except (kits.KitError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # draw every point before writing anything
    if case is None:
        rng = random.Random(args.seed)
        points, family, run = [], "devices", f"draw_s{args.seed}"
        for index in range(args.count):
            primitive, params, extra = draw_point(rng, kit)
            points.append(dict(name=f"d{args.seed}_{index:03d}", primitive=primitive, params=params,
                               ring_extra=extra, refused=None))
    else:
        cases, family = case
        points = [dict(point, ring_extra=None, refused=None) for point in cases]
        run = f"case_{Path(args.case).stem}"
    built = []
    for point in points:
        try:
            built.append(build(kit, point["name"], point["primitive"], point["params"], point["ring_extra"]))
        except ValueError as error:
            point["refused"] = str(error)
            print(f"refused {point['name']}: {error}")

    # views, points and the sign-off configuration
    out = Path(args.out)
    cells = ", ".join(f'"{cell.name}"' for cell, _ in built)
    try:
        out.mkdir(parents=True, exist_ok=True)
        write_all(built, out / args.kit)
        (out / "points.json").write_text(json.dumps(points, indent=1) + "\n")
        (out / "draw.toml").write_text(CONFIG.format(kit=args.kit, family=family, name=run, cells=cells,
                                                     out=out.as_posix()))
    except OSError as error:
        print(f"error: can't write {error.filename or out}: {error.strerror or error}", file=sys.stderr)
        return 1
    print(f"{out}: {len(built)} drawn, {len(points) - len(built)} refused")
    return 0


if __name__ == "__main__":
    sys.exit(main())
