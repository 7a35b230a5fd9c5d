import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from jarlay import crossings

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "crossings"
FIXTURES = Path(__file__).parent / "fixtures" / "crossings"
ROW = {"name": "mirror_ratio_error", "figure": "mirror.ratio_error_pct", "min": -1, "max": 1, "unit": "%"}
HEADER = "row,where,value,unit,netlist\n"


def found(*values, unit="%", netlist="layout"):
    return [(value, unit, netlist) for value in values]


# values.csv

def test_values_of_a_run():
    values = crossings.read_values((FIXTURES / "mirror_values.csv").read_text(), "ss_m40_1v71_highrc")
    assert list(values) == ["mirror_ratio_error"]
    assert len(values["mirror_ratio_error"]) == 10
    assert values["mirror_ratio_error"][7] == (-0.3469571406, "%", "layout")


def test_values_of_a_run_with_no_figure():
    assert crossings.read_values(HEADER, "tt") == {}


@pytest.mark.parametrize("text", ["", "row,where,value,unit\n", HEADER + "mirror_ratio_error,tt,0.1,%\n",
                                  HEADER + "mirror_ratio_error,tt,nan,%,layout\n",
                                  HEADER + "mirror_ratio_error,tt,0.1x,%,layout\n",
                                  HEADER + "mirror_ratio_error,tt,,%,layout\n",
                                  HEADER + "mirror_ratio_error,ss,0.1,%,layout\n"])
def test_garbled_values_are_refused(text):
    with pytest.raises(ValueError):
        crossings.read_values(text, "tt")


# worst value and judgement

@pytest.mark.parametrize("values, low, high, expected", [
    ([0.3, -0.9], -1, 1, -0.9), ([-0.9, 0.3], -1, 1, -0.9),
    ([0.5, 0.7], -1, 1, 0.7), ([0.7, 0.5], -1, 1, 0.7),
    ([0.2, 0.6], None, 1, 0.6), ([0.6, 0.2], None, 1, 0.6),
    ([0.2, 0.6], 0, None, 0.2), ([0.6, 0.2], 0, None, 0.2)])
def test_worst_value_in_either_order(values, low, high, expected):
    assert crossings.worst(values, low, high) == expected


@pytest.mark.parametrize("value", [1.0001, -1.0001])
def test_just_past_a_limit_is_a_miss(value):
    figure, result, note = crossings.judge(ROW, found(0.1, value, -0.2), 0)
    assert (figure, result) == (value, "miss")
    assert "value 2" in note


@pytest.mark.parametrize("value", [1, -1])
def test_on_a_limit_is_a_pass(value):
    assert crossings.judge(ROW, found(0.1, value), 0) == (value, "pass", "")


def test_missing_figure_is_a_miss():
    figure, result, _ = crossings.judge(ROW, [], 0)
    assert (figure, result) == (None, "miss")


def test_failed_run_is_a_miss_even_within_limits():
    assert crossings.judge(ROW, found(0.1, -0.2), 1)[1] == "miss"


@pytest.mark.parametrize("values", [found(0.1, netlist="schematic"), found(0.1, unit="mV"),
                                    found(0.1) + found(0.2, netlist="schematic")])
def test_wrong_netlist_or_unit_is_a_miss(values):
    assert crossings.judge(ROW, values, 0)[1] == "miss"


HELD_AT_TT = {"name": "string_resistance_error", "figure": "string.resistance_error_pct", "min": -2, "max": 2,
              "unit": "%", "corners": ["tt"]}
MIDPOINT = {"name": "midpoint_error", "figure": "string.midpoint_error_pct", "min": -0.1, "max": 0.1, "unit": "%"}


@pytest.mark.parametrize("output, found_values, expected", [
    ("row midpoint_error, met: 0.0 %\nrow string_resistance_error, missed: 9.8 % (at least -2, at most 2)\n",
     {"midpoint_error": found(1e-10), "string_resistance_error": found(9.8)}, True),
    ("row midpoint_error, missed: 0.15 %\nrow string_resistance_error, missed: 9.8 %\n",
     {"midpoint_error": found(0.15), "string_resistance_error": found(9.8)}, True),
    ("row midpoint_error, missed: 0.05 %\n", {"midpoint_error": found(0.05)}, False),
    ("row other_row, missed: 1 %\n", {"midpoint_error": found(0.05)}, False),
    ("Error: the run was voided\n", {"midpoint_error": found(0.05)}, False),
    ("", {}, False),
], ids=["not held", "outside by its values", "within its limits", "unknown row", "no row line", "nothing"])
def test_exit_explained_only_by_rows_that_miss_or_are_not_held(output, found_values, expected):
    assert crossings.explained(1, output, [HELD_AT_TT, MIDPOINT], found_values) is expected
    assert crossings.explained(0, output, [HELD_AT_TT, MIDPOINT], found_values) is False


def test_row_held_at_fewer_corners_is_not_judged():
    row = ROW | {"corners": ["tt"]}
    assert crossings.judge(row, found(5.0), 0)[1] == "not held"


# crossings and their configuration

def test_crossings_of_the_locked_sky130_corners():
    corners, _ = crossings.read_configuration("signoff/devices_sky130.toml", ROOT)
    points = crossings.crossings(corners)
    assert [point["name"] for point in points] == ["ss_m40_1v71_highrc", "ff_125_1v71_lowrc", "ss_125_1v71_lowrc",
                                                   "ff_m40_1v89_highrc"]
    assert (points[1]["process"], points[1]["temp"], points[1]["vdd"], points[1]["res"]) == ("ff", 125, 1.71, "low")
    assert (points[2]["process"], points[2]["temp"], points[2]["cap"]) == ("ss", 125, "low")


def test_crossings_carry_every_passive_key():
    corners, rows = crossings.read_configuration("signoff/devices_nokit.toml", CASES)
    points = crossings.crossings(corners)
    assert [point["name"] for point in points] == ["ss_m40_1v14_wcs", "ff_125_1v14_bcs", "ss_125_1v14_bcs",
                                                   "ff_m40_1v26_wcs"]
    assert all(point["res"] == point["cap"] == point["hbt"] for point in points)
    assert len(rows) == 2


@pytest.mark.parametrize("edit", [lambda corners: corners[:2],
                                  lambda corners: corners[:2] + [corners[2] | {"cap": "wcs"}],
                                  lambda corners: corners[:1] + [{key: value for key, value in corners[1].items()
                                                                  if key not in ("res", "cap", "hbt")}] + corners[2:]])
def test_crossings_refuse_unclear_corners(edit):
    corners, _ = crossings.read_configuration("signoff/devices_nokit.toml", CASES)
    with pytest.raises(ValueError):
        crossings.crossings(edit(corners))


def test_configuration_adds_the_crossings_as_corners():
    corners, _ = crossings.read_configuration("signoff/devices_nokit.toml", CASES)
    text = crossings.configuration("signoff/devices_nokit.toml", "crossings_devices_nokit",
                                   crossings.crossings(corners))
    data = tomllib.loads(text)
    assert data["include"] == "signoff/devices_nokit.toml"
    assert [corner["name"] for corner in data["corner"]][0] == "ss_m40_1v14_wcs"
    assert set(data["corner"][0]) == {"name", "process", "vdd", "temp", "res", "cap", "hbt"}


# whole runs with a stand-in for the sign-off

def stand_in(values):
    """writes values.csv as a run of the sign-off would, from {corner: [values] or None for a failed run}"""

    def run(command, cwd, **_):
        corner, out = command[command.index("--corner") + 1], command[command.index("--out") + 1]
        spec = Path(cwd) / out / "spec"
        spec.mkdir(parents=True, exist_ok=True)
        printed = values[corner]
        if printed is None:
            (spec / "values.csv").write_text(HEADER)
            return subprocess.CompletedProcess(command, 1, "row mirror_ratio_error, not measured\n", "")
        lines = "".join(f"mirror_ratio_error,{corner},{value},%,layout\n" for value in printed)
        (spec / "values.csv").write_text(HEADER + lines)
        missed = any(abs(value) > 1 for value in printed)
        return subprocess.CompletedProcess(command, int(missed), "", "")

    return run


@pytest.fixture
def project(tmp_path):
    shutil.copytree(CASES / "signoff", tmp_path / "signoff")
    (tmp_path / "doc").mkdir()
    return tmp_path


def run_main(project, runner, *extra):
    return crossings.main(["--kit", "nokit", "--bench", "devices=mirror", "--commit", "a3bbd52", "--root",
                           str(project), *extra], runner=runner)


def test_table_of_a_whole_run(project):
    runner = stand_in({"ss_m40_1v14_wcs": [0.2, -0.4], "ff_125_1v14_bcs": [0.4, 1.0001],
                       "ss_125_1v14_bcs": None, "ff_m40_1v26_wcs": [-0.4, 0.2]})
    assert run_main(project, runner) == 1

    text = (project / "doc" / "crossings_nokit.md").read_text()
    assert "generated by `make crossings KIT=nokit`" in text
    rows = [line for line in text.splitlines() if line.startswith("| devices_nokit | mirror |")]
    assert len(rows) == 4
    assert "| ss_m40_1v14_wcs | mirror_ratio_error | -0.4 % | at least -1, at most 1 | 2 | pass | a3bbd52 |" in rows[0]
    assert "| 1.0001 % |" in rows[1] and "| miss |" in rows[1]
    assert "| none |" in rows[2] and "| miss |" in rows[2]
    assert "| -0.4 % |" in rows[3] and "| pass |" in rows[3]
    assert "devices_nokit mirror_ratio_error at ff_125_1v14_bcs: 1 of 2 values outside" in text
    assert "devices_nokit mirror_ratio_error at ss_125_1v14_bcs: no value, the sign-off exited 1" in text


def test_clean_run_passes(project):
    runner = stand_in(dict.fromkeys(["ss_m40_1v14_wcs", "ff_125_1v14_bcs", "ss_125_1v14_bcs", "ff_m40_1v26_wcs"],
                                    [0.5, -0.5]))
    assert run_main(project, runner) == 0
    assert "No row is missed at any crossing." in (project / "doc" / "crossings_nokit.md").read_text()


def test_configuration_that_cannot_be_read_writes_nothing(project):
    (project / "signoff" / "devices_nokit.limits.toml").write_text("[[corner]\n")
    assert run_main(project, stand_in({})) == 2
    assert not (project / "doc" / "crossings_nokit.md").exists()


def test_bench_with_no_row_writes_nothing(project):
    assert crossings.main(["--kit", "nokit", "--bench", "devices=pair", "--commit", "a3bbd52", "--root",
                           str(project)], runner=stand_in({})) == 2
    assert not (project / "doc" / "crossings_nokit.md").exists()


def test_crash_midway_leaves_the_old_table(project):
    doc = project / "doc" / "crossings_nokit.md"
    doc.write_text("old table\n")

    def crash(command, **_):
        raise FileNotFoundError("signoff")

    with pytest.raises(FileNotFoundError):
        run_main(project, crash)
    assert doc.read_text() == "old table\n"


def test_empty_commit_is_refused(project):
    assert crossings.main(["--kit", "nokit", "--bench", "devices=mirror", "--commit", " ", "--root", str(project)],
                          runner=stand_in({})) == 2
