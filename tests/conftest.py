import tomllib

import pytest

from jarlay import kit as kits


@pytest.fixture(scope="session")
def sky130():
    return kits.load("sky130")


@pytest.fixture
def edited_kit(tmp_path):
    """the sky130 table with each (old, new) text replaced once, written to tmp_path and loaded as a Kit"""

    def make(*edits):
        text = (kits.KITS / "sky130.toml").read_text()
        for old, new in edits:
            assert text.count(old) == 1, f"'{old}' must occur exactly once in the sky130 table"
            text = text.replace(old, new)
        path = tmp_path / "sky130.toml"
        path.write_text(text)
        with open(path, "rb") as handle:
            return kits.Kit("sky130", tomllib.load(handle))

    return make
