import os
import re
from pathlib import Path

import pytest

from bench_reading import bench_figures, ngspice_figures, one_figure
from jarlay.library import sweep

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/devices_sky130.toml"
DECK = ROOT / "benches" / "mirror.sp"
CELL = "current_mirror_n_w1_l1_f2_r2_d2_m3"
FIGURE = "error_n2"
DENSITY = 10e-6
STEP = 0.3

def mirror_sizes(cell):
    primitive, params = sweep("sky130")[cell]
    assert primitive == "current_mirror"
    reference_um = params["width"] * params["fingers"] * 2 / 1000
    return reference_um, params["length"] / 1000, params["fingers"] * 2, params["ratio"]


def bare_pair_error(tmp_path):
    """two bare kit nfets at the cell's sizes and bias, run by ngspice alone"""
    reference_um, length_um, fingers, ratio = mirror_sizes(CELL)
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    assert library.is_file(), f"no kit models at {library}"
    model = "msky130_fd_pr__nfet_01v8"
    deck = f"""bare nfet pair at the mirror's bias
.lib {library} tt
.temp 27
Iref 0 ref {reference_um * DENSITY:.6e}
Xreference ref ref 0 0 sky130_fd_pr__nfet_01v8 W={reference_um:g} L={length_um:g} nf={fingers}
Xoutput out ref 0 0 sky130_fd_pr__nfet_01v8 W={reference_um * ratio:g} L={length_um:g} nf={fingers * ratio}
Bout out 0 V=v(ref)+{STEP}
.control
op
let pair_error = 100 * (@m.xoutput.{model}[id] / ({ratio} * @m.xreference.{model}[id]) - 1)
let reference_current = @m.xreference.{model}[id]
print pair_error reference_current
.endc
.end
"""
    figures = ngspice_figures(tmp_path, deck)
    assert one_figure(figures, "reference_current") == pytest.approx(reference_um * DENSITY, rel=1e-4)
    return one_figure(figures, "pair_error")


def test_deck_holds_every_mirror():
    deck = DECK.read_text()
    density = re.search(r"(?m)^\.param density=(\S+)", deck)
    assert density and density[1] == "10u"
    for cell in (name for name in sweep("sky130") if name.startswith("current_mirror_")):
        instance = re.search(rf"(?m)^X(\w+) (\S+) (\S+) (\S+) (\S+) {cell}$", deck)
        assert instance, f"{cell} is not in {DECK.name}"
        suffix, reference_node = instance[1], instance[2]
        reference_um, _, _, ratio = mirror_sizes(cell)
        source = re.search(rf"(?m)^Iref_{suffix} .*\{{(\S+)\*density\}}$", deck)
        assert source and float(source[1]) == pytest.approx(reference_um), f"{cell}: reference current"
        assert reference_node in source[0].split()[1:3]
        error = re.search(rf"(?m)^let error_{suffix} = .*/ \((\d+) \* i\(vsense_{suffix}\)\)", deck)
        assert error and int(error[1]) == ratio, f"{cell}: ratio in error_{suffix}"


def test_bench_matches_bare_pair(tmp_path):
    expected = bare_pair_error(tmp_path)
    # the step must make the error large, so that a doubled or flipped figure shows
    assert expected > 1.0, f"bare pair error {expected:.4g} % is too small to compare"

    figures = bench_figures(ROOT, CONFIG, "mirror", "step", STEP)
    measured = one_figure(figures, FIGURE)
    assert measured == pytest.approx(expected, rel=0.1), f"bench {measured:.5g} %, bare pair {expected:.5g} %"
    judged = figures.get("ratio_error_pct", [])
    mirrors = [name for name in sweep("sky130") if name.startswith("current_mirror_")]
    assert len(judged) == len(mirrors), f"ratio_error_pct printed {len(judged)} times, not once per mirror"
    assert measured in judged
