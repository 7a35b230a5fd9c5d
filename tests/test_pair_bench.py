import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from bench_reading import MISMATCH_SWITCH, bare_nmos, bench_figures, ngspice_figures, one_figure, sweep_cells
from jarlay.library import sweep

ROOT = Path(__file__).resolve().parents[1]
DENSITY = 10e-6
SKEW = 0.05
RAIL = {"n": "0", "p": "vdd"}


@dataclass(frozen=True)
class Bench:
    config: str
    deck: Path
    cell: str
    vdd: float
    drop: float
    common_mode: dict
    switch: str


KITS = {
    "sky130": Bench("signoff/devices_sky130.toml", ROOT / "benches" / "pair.sp", "diff_pair_n_w2_l0p5_f4_rows2_d1_m2",
                    1.8, 0.3, {"n": 1.0, "p": 0.1}, MISMATCH_SWITCH["sky130"]),
    "sg13g2": Bench("signoff/devices_sg13g2.toml", ROOT / "benches" / "pair_sg13g2.sp",
                    "diff_pair_n_w1_l0p5_f12_rows2_d2_m3", 1.2, 0.2, {"n": 0.8, "p": 0.0}, MISMATCH_SWITCH["sg13g2"]),
}

INSTANCE = re.compile(r"(?m)^X(\w+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (diff_pair_\w+)$")


def pair_cells(kit):
    return sweep_cells(kit, "diff_pair")


def pair_sizes(kit, cell):
    """type, width per side and length in um, fingers per side"""
    primitive, params = sweep(kit)[cell]
    assert primitive == "diff_pair"
    return params["type"], params["width"] * params["fingers"] / 1000, params["length"] / 1000, params["fingers"]


def deck_instances(deck):
    """cell: (suffix, da, db, ga, gb, s, b) for every pair instance in the deck"""
    instances = {}
    for suffix, *nodes, cell in INSTANCE.findall(deck):
        assert cell not in instances, f"{cell} is placed twice"
        instances[cell] = (suffix, *nodes)
    return instances


def bare_pair_offset(kit, tmp_path):
    """offset of two bare kit nmos at the cell's sizes and bias, held at matched drains by a high-gain loop"""
    bench = KITS[kit]
    kind, width_um, length_um, fingers = pair_sizes(kit, bench.cell)
    assert kind == "n"
    models = bare_nmos(kit)
    device = models.device.format(width=width_um, length=length_um, fingers=fingers)
    side_current = width_um * DENSITY
    # the loop's output is bounded at 0.2 V because on sg13g2 a plain gain of 1e4 let the operating point settle
    # with the gates 45 V apart, where gate leakage matched the drains
    deck = f"""bare nmos pair at the bench's bias, offset by a loop that matches the drains
{models.models}
.temp 27
Vdd vdd 0 {bench.vdd}
Vcm cm 0 {bench.common_mode[kind]}
Bloop input 0 V=0.2*tanh(5e4*(v(da)-v(db)))
Ega ga cm input 0 0.5
Egb gb cm input 0 -0.5
Itail tail 0 {2 * side_current:.6e}
Ra vdd da {bench.drop * (1 + SKEW) / side_current:.6e}
Rb vdd db {bench.drop / side_current:.6e}
Xa da ga tail 0 {device}
Xb db gb tail 0 {device}
.control
{models.control}op
let bare_offset_mv = 1000 * v(input)
let bare_drains_mv = 1000 * (v(da) - v(db))
print bare_offset_mv bare_drains_mv
.endc
.end
"""
    figures = ngspice_figures(tmp_path, deck)
    # a rise at ga lowers da, so the positive gain closes a negative loop; a latched loop leaves the drains apart
    assert abs(one_figure(figures, "bare_drains_mv")) < 1e-2
    return one_figure(figures, "bare_offset_mv")


@pytest.mark.parametrize("kit", KITS)
def test_deck_holds_every_pair(kit):
    bench = KITS[kit]
    deck = bench.deck.read_text()
    assert re.search(r"(?m)^\.param density=10u$", deck)
    drop = re.search(r"(?m)^\.param drop=(\S+)$", deck)
    assert drop and float(drop[1]) == bench.drop
    dc = re.search(r"(?m)^Vinput input 0 0$", deck) and re.search(r"(?m)^dc Vinput (\S+) (\S+) (\S+)$", deck)
    # the smallest pairs reached 65 mV in the 40 mismatch samples
    assert dc and float(dc[1]) <= -0.2 and float(dc[2]) >= 0.2 and dc[3] == "5m"
    for kind, common_mode in bench.common_mode.items():
        source = re.search(rf"(?m)^Vcm_{kind} cm_{kind} 0 (\S+)$", deck)
        assert source and float(source[1]) == common_mode

    instances = deck_instances(deck)
    assert sorted(instances) == sorted(pair_cells(kit)), f"{bench.deck.name} does not place exactly the sweep's pairs"
    printed = re.search(r"(?m)^\s*foreach cell (.+)$", deck)
    assert printed
    for cell, (suffix, da, db, ga, gb, tail, body) in instances.items():
        kind, width_um, _, _ = pair_sizes(kit, cell)
        assert body == RAIL[kind], f"{cell}: body on {body}"

        current = re.search(rf"(?m)^Itail_{suffix} (\S+) (\S+) \{{2\*(\S+)\*density\}}$", deck)
        assert current and float(current[3]) == pytest.approx(width_um), f"{cell}: tail current"
        assert current[1 if kind == "n" else 2] == tail, f"{cell}: tail current direction"

        for side, drain, scale in (("a", da, r"\*\(1\+skew\)"), ("b", db, "")):
            load = re.search(rf"(?m)^Rload_{suffix}{side} (\S+) (\S+) \{{drop{scale}/\((\S+)\*density\)\}}$", deck)
            assert load and float(load[3]) == pytest.approx(width_um), f"{cell}: load {side}"
            rail = "vdd" if kind == "n" else "0"
            assert sorted(load.group(1, 2)) == sorted((drain, rail)), f"{cell}: load {side} nodes"

        for gate, name, half in ((ga, "a", "0.5"), (gb, "b", "-0.5")):
            assert re.search(rf"(?m)^Eg{name}_{suffix} {gate} cm_{kind} input 0 {half}$", deck), f"{cell}: g{name}"
        assert re.search(rf"(?m)^meas dc input_{suffix} when v\({da}\)=v\({db}\)$", deck), f"{cell}: crossing"
        assert re.search(rf"(?m)^let offset_{suffix} = 1000 \* input_{suffix}$", deck), f"{cell}: offset"
        assert suffix in printed[1].split(), f"{cell}: offset_mv"


@pytest.mark.parametrize("kit", KITS)
def test_mismatch_sample_judges_smallest_pair(kit):
    bench = KITS[kit]
    deck = bench.deck.read_text()
    assert re.search(bench.switch, deck), "the deck must set mismatch from the kit's own mismatch models"
    branch = re.search(r"(?m)^if mismatch > 0\.5\n\s*let offset_mv = offset_(\w+)\n\s*print offset_mv\nelse$", deck)
    assert branch, "the mismatch branch must print offset_mv once"
    smallest = min(pair_cells(kit), key=lambda cell: pair_sizes(kit, cell)[1] * pair_sizes(kit, cell)[2])
    assert branch[1] == deck_instances(deck)[smallest][0], f"a mismatch sample must judge {smallest}"


@pytest.mark.parametrize("kit", KITS)
def test_bench_matches_bare_pair(kit, tmp_path):
    bench = KITS[kit]
    expected = bare_pair_offset(kit, tmp_path)
    # a heavier load a lowers da, so the input must steer less current into a
    assert expected < -0.5, f"bare pair offset {expected:.4g} mV is too small or of the wrong sign"

    figures = bench_figures(ROOT, bench.config, "pair", "skew", SKEW)
    instances = deck_instances(bench.deck.read_text())
    suffix = instances[bench.cell][0]
    measured = one_figure(figures, f"offset_{suffix}")
    assert measured == pytest.approx(expected, rel=0.1), f"bench {measured:.5g} mV, bare pair {expected:.5g} mV"

    kind, width_um, _, _ = pair_sizes(kit, bench.cell)
    assert one_figure(figures, f"tail_ua_{suffix}") == pytest.approx(2e6 * width_um * DENSITY, rel=1e-3)
    # matched drains carry the ideal split of the tail between loads 1 + skew and 1
    drain = bench.vdd - bench.drop * 2 * (1 + SKEW) / (2 + SKEW)
    assert one_figure(figures, f"vda_{suffix}") == pytest.approx(drain, abs=1e-4)
    assert one_figure(figures, f"vdb_{suffix}") == pytest.approx(drain, abs=1e-4)

    judged = figures.get("offset_mv", [])
    assert len(judged) == len(instances), f"offset_mv printed {len(judged)} times, not once per pair"
    assert measured in judged
    # in a pmos pair the heavier load a raises da, so ga must rise to steer less current into a
    for cell, (other, *_) in instances.items():
        offset = one_figure(figures, f"offset_{other}")
        sign = -1 if pair_sizes(kit, cell)[0] == "n" else 1
        assert sign * offset > 0.5, f"{cell}: offset {offset:.4g} mV is too small or of the wrong sign"
