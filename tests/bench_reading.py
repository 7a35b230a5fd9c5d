import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from jarlay.library import sweep

# how each kit's deck tells a mismatch sample; sg13g2's mismatch sections have no switch parameter, so its decks
# read a bare nmos's threshold shift
MISMATCH_SWITCH = {
    "sky130": r"(?m)^\.csparam mismatch = \{MC_MM_SWITCH\}$",
    "sg13g2": r"(?m)^let mismatch = abs\(@n\.xprobe\.nsg13_lv_nmos\[delvto\]\) gt 0$",
}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)")


def read_figures(text):
    """every 'name = number' line as {name: [values]}; any other value after 'name =' is an error"""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        value = match[2].strip()
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise ValueError(f"figure {match[1]} has no number: {line!r}")
        figures.setdefault(match[1].lower(), []).append(float(value))
    return figures


def sweep_cells(kit, primitive):
    """the cells of one primitive in a kit's sweep, of which there must be some"""
    cells = [name for name, (each, _) in sweep(kit).items() if each == primitive]
    assert cells, f"the {kit} sweep has no {primitive} cells"
    return cells


def one_figure(figures, name):
    values = figures.get(name)
    if not values:
        raise KeyError(f"no line '{name} = number' (only {', '.join(figures) or 'none'})")
    if len(values) != 1:
        raise ValueError(f"{name} printed {len(values)} times")
    return values[0]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


@dataclass(frozen=True)
class BareNmos:
    """what a deck of bare kit nmos at tt needs: model lines, the lines that open its .control block, a device
    line from total width and length in um and fingers, and a device's drain current by instance name"""
    models: str
    control: str
    device: str
    drain: str


def kit_file(relative):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"], relative)
    assert path.is_file(), f"no kit file at {path}"
    return path


def bare_nmos(kit):
    if kit == "sky130":
        return BareNmos(f".lib {kit_file('sky130A/libs.tech/combined/sky130.lib.spice')} tt", "",
                        "sky130_fd_pr__nfet_01v8 W={width:g} L={length:g} nf={fingers}",
                        "@m.{name}.msky130_fd_pr__nfet_01v8[id]")
    if kit == "sg13g2":
        # psp103.osdi holds the psp103va model of the kit's cards, psp103_nqs.osdi only the rf cards' pspnqs103va.
        # the kit's own .spiceinit is not used, because it loads both from $PDK, which need not be this kit.
        osdi = "".join(f"pre_osdi {kit_file(f'ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi')}\n"
                       for name in ("psp103", "psp103_nqs"))
        return BareNmos(f".lib {kit_file('ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib')} mos_tt", osdi,
                        "sg13_lv_nmos w={width:g}u l={length:g}u ng={fingers}",
                        "@n.{name}.nsg13_lv_nmos[ide]")
    raise KeyError(f"no bare nmos for kit '{kit}'")


def ngspice_figures(folder, deck):
    """the figures of a plain deck run by ngspice alone in folder, one thread"""
    (folder / "bare.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\n")
    done = subprocess.run([tool("ngspice"), "-b", "bare.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*(error|fatal)\b", log), log[-2000:]
    return read_figures(done.stdout)


def bench_figures(root, config, bench, param, value):
    """a bench's figures on the schematic netlists at tt with one deck parameter set; the row it judges may
    be missed there, so exit 1 is allowed"""
    done = subprocess.run([tool("signoff"), "sim", config, bench, "--corner", "tt", "--schematic", "--samples", "0",
                           "--at", f"{param}={value}"], cwd=root, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    assert done.returncode in (0, 1), output
    assert "runs failed" not in output and "not measured" not in output, output
    folder = re.search(r"runs in (\S+)", output)
    assert folder, output
    logs = sorted((Path(root) / folder[1] / bench).glob(f"tt*{param}*/run.log"))
    assert len(logs) == 1, f"expected one run log for {param}, found {logs}"
    return read_figures(logs[0].read_text(errors="replace"))
