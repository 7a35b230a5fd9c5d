import argparse
import os
import sys
import tempfile
import time
from pathlib import Path

from . import kit as kits
from . import library
from .circuit import write_spice
from .layout import write_gds
from .lef import write_lef

WRITERS = (("gds", write_gds), ("spice", write_spice), ("lef", write_lef))


def write_views(cell, subckt, out):
    """all three views or none: each is written beside its place and moved in at the end"""
    staged = []
    try:
        for view, writer in WRITERS:
            folder = out / view
            folder.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=folder, suffix=".part")
            os.close(handle)
            staged.append((Path(temporary), folder / f"{cell.name}.{view}"))
            writer(subckt if view == "spice" else cell, Path(temporary))
    except BaseException:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise
    for temporary, final in staged:
        os.replace(temporary, final)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jarlay.views", description="write GDS, SPICE and LEF of the sweep")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build")
    parser.add_argument("--cell", action="append", help="only these cells")
    parser.add_argument("--time", action="store_true", help="print the time of each cell")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        points = library.sweep(args.kit)
    except (ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    names = args.cell or list(points)
    out = Path(args.out) / args.kit
    unknown = [name for name in names if name not in points]
    if unknown:
        print(f"error: {', '.join(unknown)} not in the {args.kit} sweep", file=sys.stderr)
        return 2

    # every cell is drawn before any file is written, so a bad one leaves nothing behind
    built, times = [], {}
    for name in names:
        start = time.perf_counter()
        try:
            built.append(library.build(kit, name, *points[name]))
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        times[name] = time.perf_counter() - start
    for cell, subckt in built:
        start = time.perf_counter()
        write_views(cell, subckt, out)
        times[cell.name] += time.perf_counter() - start
        if args.time:
            print(f"{cell.name:45s} {times[cell.name] * 1000:8.1f} ms")
    total = sum(times.values())
    if args.time:
        print(f"{'total':45s} {total * 1000:8.1f} ms for {len(names)} cells, "
              f"{total * 1000 / len(names):.1f} ms a cell, on {os.cpu_count()} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
