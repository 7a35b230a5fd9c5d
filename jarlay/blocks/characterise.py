import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
# one line a run: "BENCH CORNER[ PARAM=VALUE ...]: name=value, name=value"
RUN_LINE = re.compile(r"(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<figures>.*)")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+|nan|inf)")


class CharacteriseError(RuntimeError):
    pass


def config_text(kit_name, name, benches, netlist):
    """a configuration of the amplifier's schematic for signoff sim, with the locked limits and the given benches"""
    lines = [f'include = "signoff/ota_{kit_name}.limits.toml"', f'name = "{name}"', "", "[library]",
             'cells = ["ota"]', 'layout = ""', f'schematic = "{netlist}/{{cell}}.spice"', ""]
    for bench, deck in benches.items():
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{deck}"', ""]
    return "\n".join(lines)


def parse(text, bench):
    """{(corner, at): {figure: value}} from the lines that signoff sim prints, one a run"""
    runs = {}
    for line in text.splitlines():
        match = RUN_LINE.fullmatch(line.strip())
        if not match or match["bench"] != bench:
            continue
        pairs = [part.strip() for part in match["figures"].split(",") if part.strip()]
        figures = {}
        for pair in pairs:
            found = FIGURE.fullmatch(pair)
            if not found:
                raise CharacteriseError(f"{bench} at {match['corner']}: can't read '{pair}' in: {line.strip()}")
            figures[found[1]] = float(found[2])
        runs[match["corner"], match["at"].strip()] = figures
    return runs


def simulate(config, bench, corners=(), at=None, defines=None, schematic=True, root=ROOT, timeout=1800):
    """runs signoff sim and returns every run's figures; a failed command or a run with no figures is an error"""
    command = ["signoff", "sim", str(config), bench]
    if schematic:
        command.append("--schematic")
    if corners:
        command += ["--corner", ",".join(corners)]
    if at:
        command += ["--at", at]
    for key, value in (defines or {}).items():
        command += ["-D", f"{key}={value}"]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=timeout)
    # exit 1 is a missed row, whose runs still printed their figures
    if done.returncode not in (0, 1) or "Not a sign-off" not in done.stdout:
        raise CharacteriseError(f"{' '.join(command)} exited {done.returncode}: {(done.stderr or done.stdout)[-800:]}")
    # signoff sim falls back to the schematic for a cell with no layout, and says so only on its last line
    verdict = next((line for line in done.stdout.splitlines() if line.startswith("Not a sign-off")), "")
    if not schematic and "Extracted netlists" not in verdict:
        raise CharacteriseError(f"{' '.join(command)} did not simulate the extracted netlist: {verdict}")
    runs = parse(done.stdout, bench)
    if not runs:
        raise CharacteriseError(f"{' '.join(command)} printed no run of {bench}: {done.stdout[-800:]}")
    return runs


def run_folders(name, bench, root=ROOT):
    """the run folders that the last signoff sim of a configuration left, by corner"""
    base = Path(root) / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench
    return {folder.name: folder for folder in sorted(base.iterdir()) if folder.is_dir()} if base.is_dir() else {}


def cpu_seconds(folder):
    """ngspice CPU seconds of one run, by running its logged command again on one thread"""
    command = (Path(folder) / "run.log.cmd").read_text().strip()
    # the sign-off runs ngspice with its own .spiceinit (hsa compatibility among others), which changes how
    # often the kit models fall back on gmin stepping, so the run again reads the same lines
    own = Path(folder).parents[2] / "spice" / ".spiceinit"
    if not own.is_file():
        raise CharacteriseError(f"no {own}, the sign-off's ngspice settings of the run in {folder}")
    lines = [line for line in own.read_text().splitlines() if not line.strip().startswith("set num_threads")]
    (Path(folder) / ".spiceinit").write_text("\n".join(["set num_threads=1"] + lines) + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["bash", "-c", command + " > /dev/null 2>&1"], env=os.environ | {"OMP_NUM_THREADS": "1"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise CharacteriseError(f"the logged run in {folder} exited {done.returncode}")
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
