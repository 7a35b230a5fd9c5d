from .primitives.current_mirror import current_mirror
from .primitives.diff_pair import diff_pair
from .primitives.mos import RING_WIDTH_NM, mos

PRIMITIVES = {"mos": mos, "current_mirror": current_mirror, "diff_pair": diff_pair}


def number(nm):
    """1500 nm as 1p5, the way cell names carry sizes"""
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def cell_name(primitive, params):
    words = [primitive, params["type"], f"w{number(params['width'])}", f"l{number(params['length'])}",
             f"f{params['fingers']}"]
    if "ratio" in params:
        words.append(f"r{params['ratio']}")
    if "rows" in params:
        words.append(f"rows{params['rows']}")
    words += [f"d{params['dummies']}", f"m{params['top'][-1]}"]
    if params.get("ring_width", RING_WIDTH_NM) != RING_WIDTH_NM:
        words.append(f"rw{number(params['ring_width'])}")
    return "_".join(words)


def _mos(type, width, length, fingers, dummies, top, ring_width=RING_WIDTH_NM):
    return "mos", dict(type=type, width=width, length=length, fingers=fingers, dummies=dummies, top=top,
                       ring_width=ring_width)


def _mirror(type, width, length, fingers, ratio, dummies, top, ring_width=RING_WIDTH_NM):
    return "current_mirror", dict(type=type, width=width, length=length, fingers=fingers, ratio=ratio,
                                  dummies=dummies, top=top, ring_width=ring_width)


def _pair(type, width, length, fingers, rows, dummies, top, ring_width=RING_WIDTH_NM):
    return "diff_pair", dict(type=type, width=width, length=length, fingers=fingers, rows=rows, dummies=dummies,
                             top=top, ring_width=ring_width)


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
        # ring widths: the smallest legal, odd grid counts, 600 nm
        _mos("n", 1000, 150, 2, 1, "metal2", ring_width=250),
        _mirror("p", 1000, 500, 2, 2, 1, "metal3", ring_width=250),
        _mos("n", 3000, 500, 5, 1, "metal3", ring_width=345),
        _mirror("p", 2000, 1000, 4, 1, 2, "metal2", ring_width=335),
        _mos("p", 1500, 300, 6, 3, "metal2", ring_width=600),
        _mirror("n", 2000, 1000, 4, 1, 2, "metal4", ring_width=600),
        # points of a random draw whose top corner cuts broke licon.2 and mcon.2 before the ring was mended
        _mirror("n", 4215, 3305, 2, 3, 1, "metal2", ring_width=395),
        _mos("p", 10925, 6020, 16, 1, "metal3", ring_width=405),
        _mos("p", 6225, 1920, 12, 1, "metal2", ring_width=265),
        # pairs: one and two rows, odd and even units, the smallest finger and 64 um a side; odd units, and widths
        # of an odd contact count, only on two rows
        _pair("n", 420, 150, 8, 2, 1, "metal2"),
        _pair("n", 1000, 500, 12, 2, 2, "metal3"),
        _pair("n", 2000, 500, 4, 2, 1, "metal2"),
        _pair("n", 4000, 1000, 16, 2, 2, "metal4"),
        _pair("n", 1500, 300, 8, 1, 2, "metal3"),
        _pair("p", 420, 150, 8, 2, 1, "metal2"),
        _pair("p", 1000, 300, 4, 2, 1, "metal3"),
        _pair("p", 2000, 500, 8, 1, 2, "metal2"),
        _pair("p", 2000, 1000, 12, 2, 2, "metal3"),
        _pair("p", 4000, 1000, 16, 2, 2, "metal4"),
    ],
}


def sweep(kit_name):
    """cell name: (primitive, parameters) for every sweep point of a kit"""
    if kit_name not in _POINTS:
        raise KeyError(f"no sweep for kit '{kit_name}' (known: {', '.join(sorted(_POINTS))})")
    return {cell_name(primitive, params): (primitive, params) for primitive, params in _POINTS[kit_name]}


def build(kit, name, primitive, params):
    return PRIMITIVES[primitive](kit, name, **params)
