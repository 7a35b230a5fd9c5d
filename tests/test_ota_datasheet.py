import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from jarlay.blocks import characterise, datasheet
from jarlay.blocks import ota as block

LOW = {"name": "gain", "min": 50.0}
HIGH = {"name": "current", "max": 1.0}
BOTH = {"name": "startup", "min": -50.0, "max": 50.0}


@pytest.mark.parametrize("values, row, corner", [
    ({"a": 51.0, "b": 60.0}, LOW, "a"), ({"a": 60.0, "b": 51.0}, LOW, "b"),
    ({"a": 0.9, "b": 0.5}, HIGH, "a"), ({"a": 0.5, "b": 0.9}, HIGH, "b"),
    ({"a": -40.0, "b": 45.0}, BOTH, "b"), ({"a": 45.0, "b": -40.0}, BOTH, "a"),
    ({"a": -49.0, "b": 10.0}, BOTH, "a"), ({"a": 10.0, "b": -49.0}, BOTH, "b"),
])
def test_worst_is_the_least_margin_in_either_order(values, row, corner):
    assert datasheet.worst(values, row)[0] == corner


def test_margin_just_past_a_limit_is_negative():
    assert datasheet.margin(49.99, LOW) < 0 < datasheet.margin(50.01, LOW)
    assert datasheet.margin(1.0001, HIGH) < 0 < datasheet.margin(0.9999, HIGH)
    assert datasheet.margin(50.01, BOTH) < 0 < datasheet.margin(49.99, BOTH)
    assert datasheet.margin(-50.01, BOTH) < 0 < datasheet.margin(-49.99, BOTH)


def test_missing_or_garbled_values_fail():
    with pytest.raises(datasheet.DatasheetError, match="no value"):
        datasheet.worst({}, LOW)
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.worst({"a": float("nan")}, LOW)
    with pytest.raises(datasheet.DatasheetError, match="no bound"):
        datasheet.margin(1.0, {"name": "bare"})
    with pytest.raises(datasheet.DatasheetError, match="printed no gain_db"):
        datasheet.row_values({"ac": {("tt", ""): {"idd_ma": 0.5}}}, {"name": "dc_gain", "figure": "ac.gain_db"})
    with pytest.raises(datasheet.DatasheetError, match="bench ac was not run"):
        datasheet.row_values({}, {"name": "dc_gain", "figure": "ac.gain_db"})


def test_run_lines_are_read_and_a_garbled_figure_fails():
    text = ("ac tt: idd_ma=0.507, gain_db=69.9\nac ss_m40_1v71 vcm_in=1.05: idd_ma=0.50347, gain_db=69.26\n"
            "row dc_gain, met on the schematic\n")
    runs = characterise.parse(text, "ac")
    assert runs == {("tt", ""): {"idd_ma": 0.507, "gain_db": 69.9},
                    ("ss_m40_1v71", "vcm_in=1.05"): {"idd_ma": 0.50347, "gain_db": 69.26}}
    with pytest.raises(characterise.CharacteriseError, match="can't read"):
        characterise.parse("ac tt: idd_ma=0.5, gain_db=high\n", "ac")


def test_corner_names_give_their_table_point():
    assert datasheet.corner_point("tt") == ("tt", 27)
    assert datasheet.corner_point("sf_m40_1v71") == ("sf", -40)
    assert datasheet.corner_point("ff_125_1v89") == ("ff", 125)
    with pytest.raises(datasheet.DatasheetError, match="no process and temperature"):
        datasheet.corner_point("nokit_hot")


def test_gain_study_rows_are_read(tmp_path):
    text = ("## sky130\n\n| Corner | VDD (V) | Stage 1, tables (dB) | Stage 1, ngspice (dB) | Stage 2, tables (dB) | "
            "Stage 2, ngspice (dB) |\n|---|---|---|---|---|---|\n| ss 125 °C | 1.71 | 41.4 | 41.5 | 39.0 | 39.1 |\n"
            "| ss −40 °C | 1.71 | 39.8 | 39.9 | 40.9 | 40.8 |\n\n## sg13g2\n\n| ss 125 °C | 1.14 | 1 | 2 | 3 | 4 |\n")
    assert datasheet.gain_study_stages(text, "sky130", ("ss", 125)) == (41.5, 39.1)
    assert datasheet.gain_study_stages(text, "sky130", ("ss", -40)) == (39.9, 40.8)
    with pytest.raises(datasheet.DatasheetError, match="no row"):
        datasheet.gain_study_stages(text, "sky130", ("ff", 125))
    with pytest.raises(datasheet.DatasheetError, match="no section"):
        datasheet.gain_study_stages(text, "nokit", ("ss", 125))


def test_wrdata_columns_are_checked(tmp_path):
    path = tmp_path / "bode.txt"
    path.write_text(" 1 10 1 -5\n 2 9 2 -10\n")
    frequency, gain, phase = datasheet.read_columns(path, 2)
    assert list(gain) == [10, 9] and list(phase) == [-5, -10]
    with pytest.raises(datasheet.DatasheetError, match="holds 4 columns, not 2"):
        datasheet.read_columns(path, 1)
    with pytest.raises(datasheet.DatasheetError, match="can't be read"):
        datasheet.read_columns(tmp_path / "none.txt", 1)


# the extracted column

GAIN = {"name": "dc_gain", "figure": "ac.gain_db", "min": 50.0, "unit": "dB"}
CASE = Path(__file__).parent / "cases" / "ota_extracted_wiring.spice"


def ac_runs(values):
    return {"ac": {(corner, ""): {"gain_db": value} for corner, value in values.items()}}


def binding_cells(lines, name):
    row = next(line for line in lines if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in row.strip("|").split("|")]


@pytest.mark.parametrize("extracted", [{"a": 51.0, "b": 60.0}, {"b": 60.0, "a": 51.0}])
def test_extracted_worst_is_the_same_corner_in_either_order(extracted):
    views = {"schematic": ac_runs({"a": 70.0, "b": 69.0}), "extracted": ac_runs(extracted)}
    cells = binding_cells(datasheet.row_lines([GAIN], ["a", "b"], views), "dc_gain")
    assert cells[3:] == ["69", "b", "+19", "51", "a", "+1"]


def test_each_corner_shows_both_netlists():
    views = {"schematic": ac_runs({"a": 70.0, "b": 69.0}), "extracted": ac_runs({"a": 51.0, "b": 60.0})}
    lines = datasheet.row_lines([GAIN], ["a", "b"], views)
    assert "| a | 70 / 51 |" in lines and "| b | 69 / 60 |" in lines


def test_a_missing_corner_or_garbled_value_in_the_extracted_column_fails():
    schematic = ac_runs({"a": 70.0, "b": 69.0})
    with pytest.raises(datasheet.DatasheetError, match="row dc_gain, extracted: no run at b"):
        datasheet.row_lines([GAIN], ["a", "b"], {"schematic": schematic, "extracted": ac_runs({"a": 51.0})})
    for garbled in (float("nan"), "high"):
        with pytest.raises(datasheet.DatasheetError, match=r"row dc_gain, extracted, at b: .* is not a number"):
            datasheet.row_lines([GAIN], ["a", "b"],
                                {"schematic": schematic, "extracted": ac_runs({"a": 51.0, "b": garbled})})


# wiring of the extracted netlist

def test_wiring_is_the_hand_sum_of_each_net_and_its_pieces():
    found = datasheet.wiring(CASE, datasheet.WIRED)
    # outp: 2.5 + 1.25 to vss, 0.4 + 0.1 to drive_p; the 7 fF between two of its own pieces does not count
    assert found["outp"]["farads"] == pytest.approx(4.25e-15, rel=1e-9)
    assert found["outp"]["to"] == pytest.approx({"vss": 3.75e-15, "drive_p": 0.5e-15}, rel=1e-9)
    assert found["drive_p"]["farads"] == pytest.approx(0.55e-15, rel=1e-9)
    # outn: 3 fF on a continuation line and 0.01p to a piece of drive_n
    assert found["outn"]["farads"] == pytest.approx(13.25e-15, rel=1e-9)
    assert found["drive_n"]["farads"] == pytest.approx(11.75e-15, rel=1e-9)
    assert [found[net]["capacitors"] for net in ("outp", "drive_p", "outn", "drive_n")] == [4, 3, 3, 3]
    assert [found[net]["devices"] for net in ("outp", "drive_p", "outn", "drive_n")] == [3, 3, 0, 1]


def test_wiring_refuses_a_missing_net_subcircuit_or_value(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="has no net cmfb"):
        datasheet.wiring(CASE, ["outp", "cmfb"])
    with pytest.raises(datasheet.DatasheetError, match="the net tail has no capacitor"):
        datasheet.wiring(CASE, ["tail"])
    other = tmp_path / "other.spice"
    other.write_text(CASE.read_text().split(".ends ota\n", 1)[1])
    with pytest.raises(datasheet.DatasheetError, match="has no subcircuit ota"):
        datasheet.wiring(other, ["outp"])
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.read_text().replace("Cw1 outp vss 2.5e-15", "Cw1 outp vss big"))
    with pytest.raises(datasheet.DatasheetError, match=r"line 13: can't read the value 'big'"):
        datasheet.wiring(garbled, ["outp"])


def test_wiring_table_sets_the_wiring_against_the_sizing():
    sized = {"c1": 11e-15, "cl": 1250e-15, "cgd": 9e-15, "cc": 540e-15, "load": 1e-12, "sense": 150e-15}
    layout = {"netlist": CASE, "wiring": datasheet.wiring(CASE, datasheet.WIRED), "sizing": sized, "own": CASE,
              "simulated": datasheet.wiring(CASE, ["outp", "outn"]), "totals": (1e-15, 2e-15)}
    lines = datasheet.wiring_lines("sky130", layout)
    # drive_p: 0.55 fF over C1 = 11 fF; outp: 4.25 fF over CL = 1250 fF, of which 1250 - 1000 - 150 are devices
    assert binding_cells(lines, "drive_p") == ["drive_p", "0.55", "0.50", "3", "3", "not named", "11.0", "11.0",
                                               "5.0"]
    assert binding_cells(lines, "outp") == ["outp", "4.25", "0.50", "4", "3", "4.25", "1250.0", "100.0", "0.3"]


def test_the_area_is_the_box_against_its_stretch_row():
    rows = [{"name": "area", "figure": "ota.area_um2", "max": 20000, "unit": "um2", "stretch": True}]
    text = " ".join(datasheet.layout_lines("sky130", rows, {"gds": "ota.gds", "box_um": (100.0, 150.0)},
                                           "make datasheet-corners KIT=sky130"))
    assert "covers 15000 µm²" in text and "a margin of +5000 um2" in text
    assert "`make layout-picture KIT=sky130`" in text


def test_the_sizing_capacitances_agree_with_a_hand_estimate():
    record = block.load_record("sky130")
    sized = datasheet.sizing_capacitance("sky130", record)
    second = record["device"]["second"]
    # sky130_fd_pr__pfet_01v8: toxe 4.23 nm, cgdo 52.5 pF/m and cgdl 9.5 pF/m; 2/3 of the channel in saturation
    cox = 3.9 * 8.854e-12 / 4.23e-9
    gate = 2 / 3 * cox * second["width_um"] * second["length_um"] * 1e-12
    assert 0.8 < sized["c1"] / gate < 1.4
    overlap = (52.5e-12 + 9.5e-12) * second["width_um"] * 1e-6
    assert 0.8 < sized["cgd"] / overlap < 1.6
    # CL is the bench's 1 pF and a sensing group, with a few tens of fF of drains beside them
    assert 1.0 < sized["cl"] / (1e-12 + record["amplifier"]["sense_cap_ff"] * 1e-15) < 1.15


def test_a_configuration_names_its_layout(tmp_path):
    config = tmp_path / "ota.toml"
    config.write_text('[vars]\nviews = "build/sky130"\n\n[library]\nlayout = "$views/gds/{cell}.gds"\n')
    assert datasheet.layout_of(config) == Path("build/sky130/gds/ota.gds")
    config.write_text('[library]\nlayout = ""\n')
    assert datasheet.layout_of(config) is None
    config.write_text('[library]\nlayout = "$nokit_views/{cell}.gds"\n')
    with pytest.raises(datasheet.DatasheetError, match=r"names \$nokit_views, which has no value"):
        datasheet.layout_of(config)


def test_a_run_that_fell_back_to_the_schematic_is_refused(monkeypatch):
    printed = "ac tt: idd_ma=0.507, gain_db=69.9\nNot a sign-off. Schematic of ota; runs in build/signoff/x/spec\n"
    monkeypatch.setattr(characterise.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, printed, ""))
    assert characterise.simulate("signoff/ota_sky130.toml", "ac", corners=["tt"]) == {
        ("tt", ""): {"idd_ma": 0.507, "gain_db": 69.9}}
    with pytest.raises(characterise.CharacteriseError, match="did not simulate the extracted netlist"):
        characterise.simulate("signoff/ota_sky130.toml", "ac", corners=["tt"], schematic=False)


def test_cpu_seconds_are_those_of_the_logged_command(tmp_path):
    # a run folder as the sign-off lays it out: NAME/spec/BENCH/CORNER, with NAME/spice/.spiceinit
    folder = tmp_path / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=4\nset ngbehavior=hsa\n")
    burn = "import time\nwhile time.process_time() < 0.5:\n    pass\n"
    (folder / "run.log.cmd").write_text(f"{shlex.quote(sys.executable)} -c {shlex.quote(burn)}\n")
    assert 0.45 < characterise.cpu_seconds(folder) < 0.8
    assert (folder / ".spiceinit").read_text() == "set num_threads=1\nset ngbehavior=hsa\n"


def test_cpu_seconds_need_the_sign_offs_settings(tmp_path):
    (tmp_path / "run.log.cmd").write_text("true\n")
    with pytest.raises(characterise.CharacteriseError, match="the sign-off's ngspice settings"):
        characterise.cpu_seconds(tmp_path)


def test_a_run_on_another_extraction_is_refused(tmp_path):
    run = tmp_path / "cells.spice"
    run.write_text("* The cells of bench ac\n" + CASE.read_text())
    datasheet.same_wiring(CASE, run, "the ac run at tt")
    run.write_text(CASE.read_text().replace("Cw7 drive_n vss 1.5e-15", "Cw7 drive_n vss 1.6e-15"))
    # every capacitor of the case adds up to 26.05 fF, the 7 fF between two pieces of outp among them
    with pytest.raises(datasheet.DatasheetError, match="26.15 fF at the whole cell, .* 26.05 fF"):
        datasheet.same_wiring(CASE, run, "the ac run at tt")
