import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from jarlay import kit as kits
from jarlay.sizing.gmid import write_whole

SCRIPT = Path(__file__).with_name("extract.tcl")
MAGICRC = "{pdk}/{kit}A/libs.tech/magic/{kit}A.magicrc"
# magic's own limit is counted in seconds of its run; a flat block takes about two
TIMEOUT = 300
# the supplies' meshes of rings and straps hold most of the extracted resistors, and with them each bench ran
# about seven times longer for a change of 0.3 % in the output range, so they carry capacitance only
SUPPLIES = ("vdd", "vss")
NODE = re.compile(r"\b([A-Za-z_][A-Za-z0-9_]*)\.([A-Za-z0-9_]+)\b")


class ExtractError(RuntimeError):
    pass


def magicrc(kit_name):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ExtractError("PDK_ROOT is not set, so magic's technology file can't be found")
    path = Path(MAGICRC.format(pdk=pdk, kit=kit_name))
    if not path.exists():
        raise ExtractError(f"no magic setup for kit {kit_name} at {path}")
    return path


def schematic_ports(schematic, cell):
    """the port order of .subckt cell in the schematic netlist"""
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractError(f"{schematic} has no .subckt {cell}")


def joined(lines):
    """spice lines with their + continuations folded in"""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def rename(text, cell, ports):
    """magic's flat netlist as .subckt cell in the schematic's port order, pieces of a net named NET__PIECE"""
    lines = joined(text.splitlines())
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    if len(heads) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise ExtractError("magic's netlist does not hold exactly one .subckt with its .ends")
    found = lines[heads[0]].split()[2:]
    if sorted(found) != sorted(ports):
        missing = sorted(set(ports) - set(found))
        extra = sorted(set(found) - set(ports))
        raise ExtractError(f"magic's ports differ from the schematic's: missing {', '.join(missing) or 'none'}, "
                           f"not in the schematic {', '.join(extra) or 'none'}")
    lines[heads[0]] = f".subckt {cell} {' '.join(ports)}"
    body = [NODE.sub(r"\1__\2", line) if not line.startswith((".", "*")) else line for line in lines]
    # magic writes the couplings between ports in no fixed order, so the parasitics are sorted by their nodes
    start, end = heads[0] + 1, next(index for index, line in enumerate(body) if line.lower().startswith(".ends"))
    others = [line for line in body[start:end] if line[:1] not in "RrCc"]
    parasitics = sorted((line.split() for line in body[start:end] if line[:1] in "RrCc"),
                        key=lambda words: (words[0][0].upper(), sorted(words[1:3]), words[3:]))
    counts = {}
    for words in parasitics:
        kind = words[0][0].upper()
        words[0] = f"{kind}{counts.setdefault(kind, 0)}"
        counts[kind] += 1
    body[start:end] = others + [" ".join(words) for words in parasitics]
    devices = sum(1 for line in body if line[:1] in "Xx")
    if devices == 0:
        raise ExtractError("magic's netlist holds no device")
    return "\n".join(body) + "\n", devices


def extract(kit_name, gds, schematic, out, cell="ota", supplies=SUPPLIES):
    """flat netlist of cell from gds, resistance on every net but the supplies, written whole to out; returns the
    device count"""
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractError("magic is not on PATH")
    rc = magicrc(kit_name)
    gds, schematic = Path(gds).resolve(), Path(schematic).resolve()
    for path in (gds, schematic):
        if not path.exists():
            raise ExtractError(f"no {path}")
    ports = schematic_ports(schematic, cell)
    with tempfile.TemporaryDirectory(prefix="extract.") as folder:
        run = Path(folder)
        (run / "run.tcl").write_text(f"set gds {{{gds}}}\nset cell {cell}\nset out {{{cell}.spice}}\n"
                                     f"set supplies {{{' '.join(supplies)}}}\nsource {{{SCRIPT}}}\n")
        try:
            done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), "run.tcl"], cwd=run,
                                  capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise ExtractError(f"magic did not finish within {TIMEOUT} s") from None
        log = done.stdout + done.stderr
        result = run / f"{cell}.spice"
        if done.returncode != 0 or "exttospice finished" not in log or not result.exists():
            tail = "\n".join(log.strip().splitlines()[-5:])
            raise ExtractError(f"magic's extraction of {cell} failed (exit {done.returncode}):\n{tail}")
        text, devices = rename(result.read_text(), cell, ports)
    header = (f"* {cell}, flat netlist extracted by magic from {gds.name} with jarlay/blocks/extract.tcl, resistance "
              f"on every net but {', '.join(supplies)}; generated, not edited\n")
    write_whole(Path(out), (header + text).encode())
    return devices


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jarlay.blocks.extract",
                                     description="the block's flat rc netlist, extracted by magic")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build")
    parser.add_argument("--cell", default="ota")
    args = parser.parse_args(argv)
    try:
        kits.load(args.kit)
        views = Path(args.out) / args.kit
        target = views / "extracted" / f"{args.cell}.spice"
        devices = extract(args.kit, views / "gds" / f"{args.cell}.gds", views / "spice" / f"{args.cell}.spice",
                          target, args.cell)
    except (ExtractError, kits.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: {target}, {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
