import re
from pathlib import Path

import pytest

from bench_reading import MISMATCH_SWITCH, bare_nmos, bench_figures, ngspice_figures, one_figure, sweep_cells
from jarlay.library import sweep

ROOT = Path(__file__).resolve().parents[1]
KITS = {
    "sky130": ("signoff/devices_sky130.toml", ROOT / "benches" / "mirror.sp"),
    "sg13g2": ("signoff/devices_sg13g2.toml", ROOT / "benches" / "mirror_sg13g2.sp"),
}
CELL = "current_mirror_n_w1_l1_f2_r2_d2_m3"
FIGURE = "error_n2"
DENSITY = 10e-6
STEP = 0.3


def mirror_cells(kit):
    return sweep_cells(kit, "current_mirror")


def mirror_sizes(kit, cell):
    primitive, params = sweep(kit)[cell]
    assert primitive == "current_mirror"
    reference_um = params["width"] * params["fingers"] * 2 / 1000
    return reference_um, params["length"] / 1000, params["fingers"] * 2, params["ratio"]


def bare_pair_error(kit, tmp_path):
    """two bare kit nmos at the cell's sizes and bias, run by ngspice alone"""
    reference_um, length_um, fingers, ratio = mirror_sizes(kit, CELL)
    models = bare_nmos(kit)
    reference = models.device.format(width=reference_um, length=length_um, fingers=fingers)
    output = models.device.format(width=reference_um * ratio, length=length_um, fingers=fingers * ratio)
    reference_current = models.drain.format(name="xreference")
    output_current = models.drain.format(name="xoutput")
    deck = f"""bare nmos pair at the mirror's bias
{models.models}
.temp 27
Iref 0 ref {reference_um * DENSITY:.6e}
Xreference ref ref 0 0 {reference}
Xoutput out ref 0 0 {output}
Bout out 0 V=v(ref)+{STEP}
.control
{models.control}op
let pair_error = 100 * ({output_current} / ({ratio} * {reference_current}) - 1)
let reference_current = {reference_current}
print pair_error reference_current
.endc
.end
"""
    figures = ngspice_figures(tmp_path, deck)
    assert one_figure(figures, "reference_current") == pytest.approx(reference_um * DENSITY, rel=1e-4)
    return one_figure(figures, "pair_error")


@pytest.mark.parametrize("kit", KITS)
def test_deck_holds_every_mirror(kit):
    deck = KITS[kit][1].read_text()
    density = re.search(r"(?m)^\.param density=(\S+)", deck)
    assert density and density[1] == "10u"
    for cell in mirror_cells(kit):
        instance = re.search(rf"(?m)^X(\w+) (\S+) (\S+) (\S+) (\S+) {cell}$", deck)
        assert instance, f"{cell} is not in {KITS[kit][1].name}"
        suffix, reference_node = instance[1], instance[2]
        reference_um, _, _, ratio = mirror_sizes(kit, cell)
        source = re.search(rf"(?m)^Iref_{suffix} .*\{{(\S+)\*density\}}$", deck)
        assert source and float(source[1]) == pytest.approx(reference_um), f"{cell}: reference current"
        assert reference_node in source[0].split()[1:3]
        error = re.search(rf"(?m)^let error_{suffix} = .*/ \((\d+) \* i\(vsense_{suffix}\)\)", deck)
        assert error and int(error[1]) == ratio, f"{cell}: ratio in error_{suffix}"


@pytest.mark.parametrize("kit", KITS)
def test_mismatch_sample_judges_one_mirror(kit):
    deck = KITS[kit][1].read_text()
    assert re.search(MISMATCH_SWITCH[kit], deck), "the deck must set mismatch from the kit's own mismatch models"
    branch = re.search(r"(?m)^if mismatch > 0\.5\n\s*let ratio_error_pct = error_(\w+)\n\s*print ratio_error_pct\nelse$",
                       deck)
    assert branch, "the mismatch branch must print ratio_error_pct once"
    placed = re.findall(r"(?m)^X(\w+) \S+ \S+ \S+ \S+ current_mirror_\w+$", deck)
    assert branch[1] in placed, f"a mismatch sample judges error_{branch[1]}, which no mirror has"


@pytest.mark.parametrize("kit", KITS)
def test_bench_matches_bare_pair(kit, tmp_path):
    expected = bare_pair_error(kit, tmp_path)
    # the step must make the error large, so that a doubled or flipped figure shows
    assert expected > 1.0, f"bare pair error {expected:.4g} % is too small to compare"

    figures = bench_figures(ROOT, KITS[kit][0], "mirror", "step", STEP)
    measured = one_figure(figures, FIGURE)
    assert measured == pytest.approx(expected, rel=0.1), f"bench {measured:.5g} %, bare pair {expected:.5g} %"
    judged = figures.get("ratio_error_pct", [])
    mirrors = mirror_cells(kit)
    assert len(judged) == len(mirrors), f"ratio_error_pct printed {len(judged)} times, not once per mirror"
    assert measured in judged
