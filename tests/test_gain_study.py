import math
import re

import pytest

from jarlay import kit as kits
from jarlay.sizing import gain_study
from jarlay.sizing import gmid
from jarlay.sizing.gain_study import Device, Result, Study

ROOT = gmid.ROOT
# the SG13G2 design that the gain study chose, a fixed case for the checks below
DESIGN = {"pair": Device("pair", 1.5, 2), "load": Device("load", 4.0, 18), "second": Device("second", 0.4, 41),
          "source": Device("source", 4.0, 16)}
SPEED = gain_study.SPEED_POINT


@pytest.fixture(scope="module")
def study():
    if not (ROOT / "tables.json").exists():
        pytest.fail("the gm/ID tables are missing: run make gmid")
    return Study(kits.load("sg13g2"), ROOT)


def result(point, stage1_db, stage2_db):
    return Result(point, 1.14, gains={"stage1": 10 ** (stage1_db / 20), "stage2": 10 ** (stage2_db / 20)})


# picking the worst

@pytest.mark.parametrize("order", [1, -1])
def test_least_stage_margin_is_picked_in_either_order(order):
    better = [result(("ss", 125), 30.0, 30.0), result(("ff", 125), 29.0, 30.0)]
    worse = [result(("ss", 125), 30.0, 30.0), result(("ff", 125), 30.0, 26.5)]
    pair = [better, worse][::order]
    assert max(pair, key=gain_study.key) is better
    assert gain_study.key(worse)[0] == pytest.approx(0.5)


def test_stage_margin_is_against_each_stage_budget():
    assert result(SPEED, 27.1, 40.0).margin == pytest.approx(0.1)
    assert result(SPEED, 40.0, 25.9).margin == pytest.approx(-0.1)


# limits, a case either side

def test_pole_below_twice_the_unity_gain_frequency_fails(study, monkeypatch):
    found = study.evaluate(DESIGN, SPEED)
    assert not found.fails
    ratio = found.pole_hz / gain_study.UGF_HZ
    monkeypatch.setattr(gain_study, "POLE_FACTOR", ratio * 1.001)
    assert any("non-dominant pole" in fail for fail in study.evaluate(DESIGN, SPEED).fails)
    monkeypatch.setattr(gain_study, "POLE_FACTOR", ratio * 0.999)
    assert not study.evaluate(DESIGN, SPEED).fails


def test_pair_without_headroom_has_no_window(study):
    level = study.evaluate(DESIGN, SPEED).level
    found = study.pair(DESIGN["pair"], SPEED, level)
    assert found["window"][0] < found["window"][1]
    # the tail can't sit at its floor with the pair's VDSAT and margin across it
    floor = gain_study.TAIL_MIN_V + gain_study.PAIR_MARGIN_V
    assert study.pair(DESIGN["pair"], SPEED, floor + found["vdsat"] * 0.5) is None
    assert study.pair(DESIGN["pair"], SPEED, floor + found["vdsat"] * 1.5) is not None


def test_input_capacitance_limit(study, monkeypatch):
    level = study.evaluate(DESIGN, gain_study.DESIGN_POINT).level
    cgg = study.op(DESIGN["pair"], gain_study.DESIGN_POINT, level - 0.3, 0.3)["cgg"]
    monkeypatch.setattr(gain_study, "INPUT_F", cgg * 0.999)
    assert not study.pair_allowed(DESIGN["pair"], level)
    monkeypatch.setattr(gain_study, "INPUT_F", cgg * 1.001)
    assert study.pair_allowed(DESIGN["pair"], level)


# second simulations

def test_operating_point_agrees_with_the_tables(study, tmp_path):
    found = study.evaluate(DESIGN, SPEED)
    confirmed = gain_study.run_op(study.kit, DESIGN, found, tmp_path / "op")
    for stage in ("stage1", "stage2"):
        assert gain_study.db(confirmed["gains"][stage]) == pytest.approx(gain_study.db(found.gains[stage]), abs=0.5)
    assert confirmed["first"] == pytest.approx(found.level, abs=1e-3)
    assert confirmed["out"] == pytest.approx(found.vdd / 2, abs=1e-3)
    for role in gain_study.ROLES:
        assert confirmed["devices"][role]["id"] == pytest.approx(gain_study.CURRENTS[role], rel=0.05)


def test_gains_from_gm_and_gds_agree_with_an_ac_run(study, tmp_path):
    """the same deck with the input driven at 1 Hz, where the servos and the tail are held by their 1 MF
    capacitors"""
    found = study.evaluate(DESIGN, SPEED)
    confirmed = gain_study.run_op(study.kit, DESIGN, found, tmp_path / "op")
    deck = gain_study.op_deck(study.kit, DESIGN, found)
    deck = re.sub(r"(?m)^(Vin in 0 \S+)$", r"\1 AC 1", deck)
    deck = deck.replace(".op\n", ".ac lin 1 1 1\n")
    gmid.run_deck(tmp_path / "ac", deck)

    from spicelib import RawRead
    raw = RawRead(str(tmp_path / "ac" / "run.raw"), verbose=False)
    traces = {gmid.trace_key(name): name for name in raw.get_trace_names()}
    first, out = (abs(raw.get_trace(traces[node]).get_wave()[0]) for node in ("first", "out"))
    assert first == pytest.approx(confirmed["gains"]["stage1"], rel=0.02)
    assert out / first == pytest.approx(confirmed["gains"]["stage2"], rel=0.02)


# inputs

def test_missing_tables_fail(tmp_path, capsys):
    assert gain_study.main(["--kit", "sg13g2", "--tables", str(tmp_path), "--out", str(tmp_path / "g.md"), "--commit", "abc1234"]) == 1
    assert "tables.json" in capsys.readouterr().err
    assert not (tmp_path / "g.md").exists()


def test_unknown_kit_fails(tmp_path, capsys):
    (tmp_path / "tables.json").write_text('{"cores": 1, "wall_s": 1}')
    assert gain_study.main(["--kit", "nokit", "--tables", str(tmp_path), "--out", str(tmp_path / "g.md"), "--commit", "abc1234"]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "g.md").exists()


def test_table_outside_the_sweep_is_not_served(study):
    assert study.op(Device("pair", 8.0, 2), SPEED, 0.3, 0.2) is None
    assert math.isfinite(study.op(DESIGN["pair"], SPEED, 0.3, 0.2)["gm"])
