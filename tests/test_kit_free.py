import re
from pathlib import Path

import pytest

from jarlay import kit as kits

PRIMITIVES = Path(kits.__file__).parent / "primitives"
KITS = ("sky130", "sg13g2")


def kit_words(name):
    """what only one kit says: its names, models, layer pairs, metal names in the LEF and rule names"""
    kit = kits.load(name)
    words = [(name, re.escape(name)), (kit.signoff_kit, re.escape(kit.signoff_kit))]
    for device in kit.devices.values():
        words.append((device["model"], rf"\b{re.escape(device['model'])}\b"))
    for layer in kit.layers.values():
        for pair in (layer.gds, layer.pin, layer.label):
            if pair:
                words.append((f"{pair[0]}/{pair[1]}", rf"(?<![\w.]){pair[0]}\s*[,/]\s*{pair[1]}(?![\w.])"))
        if layer.lef:
            words.append((layer.lef, rf"\b{re.escape(layer.lef)}\b"))
    for rule in kit.table["rules"]:
        words.append((rule, rf"[\"']{re.escape(rule)}[\"']"))
    return words


def kit_names_in(text, names=KITS):
    found = []
    for name in names:
        for word, pattern in kit_words(name):
            if re.search(pattern, text, flags=re.IGNORECASE if word == name else 0):
                found.append(word)
    return found


@pytest.mark.parametrize("path", sorted(PRIMITIVES.glob("*.py")), ids=lambda path: path.name)
def test_no_primitive_names_a_kit(path):
    assert kit_names_in(path.read_text()) == []


@pytest.mark.parametrize("text, word", [
    ('if kit.name == "sg13g2":', "sg13g2"),
    ("# as on SKY130", "sky130"),
    ('model = "sg13_lv_nmos"', "sg13_lv_nmos"),
    ("cell.add_raw(68, 20, rect)", "68/20"),
    ("layer = (8, 25)", "8/25"),
    ('lef = "met1"', "met1"),
    ('space = 110  # "Cnt.f"', "Cnt.f"),
])
def test_a_planted_kit_name_is_found(text, word):
    assert word in kit_names_in(text)


def test_generic_names_and_sizes_pass():
    assert kit_names_in('PAD_NM = {"metal2": 500, "metal3": 800}\nMAX_RATIO = 8\nkit.rule("metal1.space")') == []
