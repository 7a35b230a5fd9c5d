import tomllib

import pytest

from jarlay import kit as kits

KITS = ("sky130", "sg13g2")


@pytest.fixture(scope="session")
def sky130():
    return kits.load("sky130")


@pytest.fixture(scope="session", params=KITS)
def kit(request):
    """each kit in turn, or the one named by an indirect parametrisation"""
    return kits.load(request.param)


@pytest.fixture
def edited_kit(tmp_path):
    """the named kit's table with each (old, new) text replaced once, written to tmp_path and loaded as a Kit"""

    def make(name, *edits):
        text = (kits.KITS / f"{name}.toml").read_text()
        for old, new in edits:
            assert text.count(old) == 1, f"'{old}' must occur exactly once in the {name} table"
            text = text.replace(old, new)
        path = tmp_path / f"{name}.toml"
        path.write_text(text)
        with open(path, "rb") as handle:
            return kits.Kit(name, tomllib.load(handle))

    return make
