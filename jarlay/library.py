from .primitives.current_mirror import current_mirror
from .primitives.mos import mos

PRIMITIVES = {"mos": mos, "current_mirror": current_mirror}


def number(nm):
    """1500 nm as 1p5, the way cell names carry sizes"""
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def cell_name(primitive, params):
    words = [primitive, params["type"], f"w{number(params['width'])}", f"l{number(params['length'])}",
             f"f{params['fingers']}"]
    if "ratio" in params:
        words.append(f"r{params['ratio']}")
    words += [f"d{params['dummies']}", f"m{params['top'][-1]}"]
    return "_".join(words)


def _mos(type, width, length, fingers, dummies, top):
    return "mos", dict(type=type, width=width, length=length, fingers=fingers, dummies=dummies, top=top)


def _mirror(type, width, length, fingers, ratio, dummies, top):
    return "current_mirror", dict(type=type, width=width, length=length, fingers=fingers, ratio=ratio,
                                  dummies=dummies, top=top)


# smallest legal finger, a middle size, a large row with many fingers; ports on metal2, 3 and 4
_POINTS = {
    "sky130": [
        _mos("n", 420, 150, 1, 1, "metal2"),
        _mos("n", 2000, 500, 4, 2, "metal3"),
        _mos("n", 5000, 1000, 15, 2, "metal4"),
        _mos("p", 420, 150, 2, 1, "metal2"),
        _mos("p", 2000, 500, 3, 2, "metal3"),
        _mos("p", 5000, 1000, 16, 2, "metal4"),
        _mirror("n", 1000, 1000, 2, 1, 1, "metal2"),
        _mirror("n", 1000, 1000, 2, 2, 2, "metal3"),
        _mirror("n", 2000, 500, 2, 4, 2, "metal4"),
        _mirror("p", 1000, 1000, 2, 1, 1, "metal2"),
        _mirror("p", 1000, 1000, 2, 2, 2, "metal3"),
        _mirror("p", 2000, 500, 2, 4, 2, "metal4"),
    ],
}


def sweep(kit_name):
    """cell name: (primitive, parameters) for every sweep point of a kit"""
    if kit_name not in _POINTS:
        raise KeyError(f"no sweep for kit '{kit_name}' (known: {', '.join(sorted(_POINTS))})")
    return {cell_name(primitive, params): (primitive, params) for primitive, params in _POINTS[kit_name]}


def build(kit, name, primitive, params):
    return PRIMITIVES[primitive](kit, name, **params)
