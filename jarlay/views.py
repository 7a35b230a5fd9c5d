import argparse
import contextlib
import os
import sys
import time
from pathlib import Path

from . import kit as kits
from . import library, primitives
from .circuit import write_spice
from .layout import write_gds
from .lef import write_lef

WRITERS = (("gds", write_gds), ("spice", write_spice), ("lef", write_lef))


def make_folders(folder, made):
    """create folder and its missing parents, adding each one created here to made, parents first"""
    missing = []
    while not folder.exists():
        missing.append(folder)
        folder = folder.parent
    for folder in reversed(missing):
        # another run can create the same folder between the check and mkdir
        try:
            folder.mkdir()
        except FileExistsError:
            if not folder.is_dir():
                raise
            continue
        made.append(folder)


def write_all(pairs, out):
    """every view of every (cell, subckt) or none, staged beside their places and moved in at the end; an
    OSError is raised again with the view folder as its filename, and a failed move leaves the views moved
    before it in place, because a replaced file can't be brought back"""
    out = Path(out)
    staged, made = [], []
    try:
        for cell, subckt in pairs:
            for view, writer in WRITERS:
                folder = out / view
                make_folders(folder, made)
                # opened with mode 0o666 so that the umask sets a view's mode, as for any new file
                temporary = folder / f".{cell.name}.{view}.{os.getpid()}.part"
                try:
                    os.close(os.open(temporary, os.O_CREAT | os.O_EXCL | os.O_WRONLY, 0o666))
                    staged.append((temporary, folder / f"{cell.name}.{view}"))
                    writer(subckt if view == "spice" else cell, temporary)
                except OSError as error:
                    raise OSError(error.errno, error.strerror or str(error), str(folder)) from error

        # moves
        for temporary, final in staged:
            try:
                os.replace(temporary, final)
            except OSError as error:
                raise OSError(error.errno, error.strerror or str(error), str(final.parent)) from error
    except BaseException:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        # a folder that another run has written into is kept
        for folder in reversed(made):
            with contextlib.suppress(OSError):
                folder.rmdir()
        raise


def write_views(cell, subckt, out):
    write_all([(cell, subckt)], out)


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
            built.append(primitives.build(kit, name, *points[name]))
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        times[name] = time.perf_counter() - start

    # the time from a yield to the next request is the staging of that cell
    def timed():
        for cell, subckt in built:
            start = time.perf_counter()
            yield cell, subckt
            times[cell.name] += time.perf_counter() - start
            if args.time:
                print(f"{cell.name:45s} {times[cell.name] * 1000:8.1f} ms")

    try:
        write_all(timed(), out)
    except OSError as error:
        print(f"error: can't write {error.filename or out}: {error.strerror or error}", file=sys.stderr)
        return 1
    total = sum(times.values())
    if args.time:
        print(f"{'total':45s} {total * 1000:8.1f} ms for {len(names)} cells, "
              f"{total * 1000 / len(names):.1f} ms a cell, on {os.cpu_count()} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
