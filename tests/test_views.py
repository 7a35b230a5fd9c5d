import errno
import os

import pytest

from jarlay import draw, lef, library, views

VIEWS = ("gds", "spice", "lef")
# the narrowest finger and the shortest gate of each kit
SMALLEST = {"sky130": dict(width=420, length=150), "sg13g2": dict(width=300, length=130)}
POINTS = {kit: {f"small_{fingers}": ("mos", dict(type="n", fingers=fingers, dummies=1, top="metal2", **smallest))
                for fingers in (1, 2, 3, 4)} for kit, smallest in SMALLEST.items()}


@pytest.fixture
def small_sweep(monkeypatch):
    monkeypatch.setattr(library, "sweep", lambda name: POINTS[name])


def full_disk_on(monkeypatch, call):
    """the LEF writer raises ENOSPC on its given call, counted from 1, and returns the cells it was given"""
    given = []

    def write_lef(cell, path):
        given.append(cell.name)
        if len(given) == call:
            raise OSError(errno.ENOSPC, "No space left on device")
        lef.write_lef(cell, path)

    writers = tuple((view, write_lef if view == "lef" else writer) for view, writer in views.WRITERS)
    monkeypatch.setattr(views, "WRITERS", writers)
    return given


def run(out, kit):
    return views.main(["--kit", kit, "--out", str(out)])


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file())


def entries(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def error_line(capsys):
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1, f"expected one line on stderr, got:\n{err}"
    return err.rstrip("\n")


# written

def test_fresh_nested_out_gets_every_view(tmp_path, kit, small_sweep, capsys):
    out = tmp_path / "fresh" / "nested"
    assert run(out, kit.name) == 0
    assert capsys.readouterr().err == ""
    assert files(out) == sorted(f"{kit.name}/{view}/{name}.{view}" for name in POINTS[kit.name] for view in VIEWS)
    assert all(path.stat().st_size > 0 for path in out.rglob("*") if path.is_file())
    umask = os.umask(0)
    os.umask(umask)
    assert {path.stat().st_mode & 0o777 for path in out.rglob("*") if path.is_file()} == {0o666 & ~umask}


# unwritable folders

@pytest.mark.parametrize("blocker, named", [
    ("out", "out/{kit}"),
    ("out/{kit}", "out/{kit}/gds"),
    ("out/{kit}/gds", "out/{kit}/gds"),
], ids=["out is a file", "file for the kit folder", "file for the gds folder"])
def test_unwritable_folder_is_one_line(tmp_path, kit, small_sweep, capsys, blocker, named):
    blocker, named = blocker.format(kit=kit.name), named.format(kit=kit.name)
    (tmp_path / blocker).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / blocker).write_text("kept\n")
    before = entries(tmp_path)
    assert run(tmp_path / "out", kit.name) == 1
    assert error_line(capsys) == f"error: can't write {tmp_path / named}: Not a directory"
    assert files(tmp_path) == [blocker]
    assert entries(tmp_path) == before
    assert (tmp_path / blocker).read_text() == "kept\n"


def test_full_disk_on_third_cell_leaves_nothing(tmp_path, kit, small_sweep, monkeypatch, capsys):
    given = full_disk_on(monkeypatch, 3)
    out = tmp_path / "fresh" / "nested"
    assert run(out, kit.name) == 1
    assert error_line(capsys) == f"error: can't write {out / kit.name / 'lef'}: No space left on device"
    assert given == list(POINTS[kit.name])[:3]
    assert files(tmp_path) == []
    assert entries(tmp_path) == []


def test_full_disk_keeps_older_views_and_folders(tmp_path, kit, small_sweep, monkeypatch, capsys):
    given = full_disk_on(monkeypatch, 3)
    out = tmp_path / "out"
    older = out / kit.name / "gds" / "small_1.gds"
    older.parent.mkdir(parents=True)
    older.write_text("older\n")
    before = entries(tmp_path)
    assert run(out, kit.name) == 1
    assert error_line(capsys) == f"error: can't write {out / kit.name / 'lef'}: No space left on device"
    assert given == list(POINTS[kit.name])[:3]
    assert files(tmp_path) == [f"out/{kit.name}/gds/small_1.gds"]
    assert entries(tmp_path) == before
    assert older.read_text() == "older\n"


# draw

def run_draw(out, kit):
    return draw.main(["--kit", kit, "--seed", "3", "--count", "2", "--out", str(out)])


def test_draw_out_is_a_file(tmp_path, capsys, kit):
    out = tmp_path / "out"
    out.write_text("kept\n")
    assert run_draw(out, kit.name) == 1
    assert error_line(capsys) == f"error: can't write {out}: File exists"
    assert files(tmp_path) == ["out"]
    assert out.read_text() == "kept\n"


def test_draw_full_disk_writes_nothing(tmp_path, monkeypatch, capsys, kit):
    given = full_disk_on(monkeypatch, 1)
    out = tmp_path / "out"
    assert run_draw(out, kit.name) == 1
    assert error_line(capsys) == f"error: can't write {out / kit.name / 'lef'}: No space left on device"
    assert len(given) == 1
    assert files(tmp_path) == []
