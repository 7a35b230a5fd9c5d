# the sign-off configuration (devices_KIT or passives_KIT) that holds each primitive's cells
FAMILIES = {"mos": "devices", "current_mirror": "devices", "diff_pair": "devices", "cap_array": "passives",
            "resistor_string": "passives"}

# the kit device of each row type
TYPES = {"n": "nmos", "p": "pmos"}

# active units of a capacitor array row by row from the bottom; each pattern is its own image under a half
# turn, so both groups share one centroid
PATTERNS = {"1:1": ["ab", "ba"], "1:3": ["babb", "bbab"]}


def number(nm):
    """1500 nm as 1p5, the way cell names carry sizes"""
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def cell_name(primitive, params):
    if primitive == "cap_array":
        ratio = params["pattern"].replace(":", "to")
        return (f"cap_array_{ratio}_w{number(params['width'])}_l{number(params['length'])}"
                f"_d{params['dummies']}")
    if primitive == "resistor_string":
        words = [primitive, f"w{number(params['width'])}", f"l{number(params['length'])}", f"u{params['units']}",
                 f"d{params['dummies']}", f"m{params['top'][-1]}"]
        if params.get("pad") is not None:
            words.append(f"pad{number(params['pad'])}")
        return "_".join(words)
    words = [primitive, params["type"], f"w{number(params['width'])}", f"l{number(params['length'])}",
             f"f{params['fingers']}"]
    if "ratio" in params:
        words.append(f"r{params['ratio']}")
    if "rows" in params:
        words.append(f"rows{params['rows']}")
    words += [f"d{params['dummies']}", f"m{params['top'][-1]}"]
    if params.get("ring_width") is not None:
        words.append(f"rw{number(params['ring_width'])}")
    return "_".join(words)


def _mos(type, width, length, fingers, dummies, top, ring_width=None):
    return "mos", dict(type=type, width=width, length=length, fingers=fingers, dummies=dummies, top=top,
                       ring_width=ring_width)


def _mirror(type, width, length, fingers, ratio, dummies, top, ring_width=None):
    return "current_mirror", dict(type=type, width=width, length=length, fingers=fingers, ratio=ratio,
                                  dummies=dummies, top=top, ring_width=ring_width)


def _pair(type, width, length, fingers, rows, dummies, top, ring_width=None):
    return "diff_pair", dict(type=type, width=width, length=length, fingers=fingers, rows=rows, dummies=dummies,
                             top=top, ring_width=ring_width)


def _caps(width, length, pattern, dummies=1):
    return "cap_array", dict(width=width, length=length, pattern=pattern, dummies=dummies)


def _string(width, length, units, dummies, top, pad=None):
    return "resistor_string", dict(width=width, length=length, units=units, dummies=dummies, top=top, pad=pad)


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
        # pairs: one and two rows, odd and even units, the smallest finger and 64 um a side; odd units only on two
        # rows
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
        # one-row pairs at the widths of a random draw that hold an odd contact count (23, 11, 7 and 15), refused
        # before their inner columns dropped a contact; lengths kept within the pair bench's bias
        _pair("p", 7860, 1000, 4, 1, 1, "metal2", ring_width=305),
        _pair("n", 3970, 1000, 12, 1, 2, "metal4", ring_width=310),
        _pair("p", 2580, 500, 4, 1, 1, "metal3", ring_width=485),
        _pair("n", 5130, 475, 8, 1, 3, "metal3", ring_width=325),
        # capacitor arrays: the mdac's 250 fF units (cs = cf = 0.5 pF), the cmfb's 75 fF units, the comparator
        # divider's 50 fF units, the smallest legal unit, and a tall unit
        _caps(11030, 11030, "1:1"),
        _caps(5975, 5975, "1:1"),
        _caps(1000, 1000, "1:1"),
        _caps(4850, 4850, "1:3"),
        _caps(1000, 1000, "1:3", 2),
        _caps(3000, 6000, "1:3"),
        # two and three dummy rings at ordinary units, whose inner rings' tie metal faces the next ring out
        _caps(4850, 4850, "1:3", 2),
        _caps(5975, 5975, "1:1", 2),
        _caps(3000, 1550, "1:3", 3),
        # resistor strings of 2, 4 and 8 units at two widths; one-unit strings carry the via stack sweep, each
        # head brought up to another metal with another cut array
        _string(690, 8000, 2, 1, "metal2"),
        _string(690, 8000, 4, 1, "metal2"),
        _string(690, 8000, 8, 2, "metal3"),
        _string(1410, 8000, 2, 1, "metal3"),
        _string(1410, 8000, 4, 2, "metal2"),
        _string(1410, 8000, 8, 1, "metal3"),
        _string(690, 8000, 1, 1, "metal2", 320),
        _string(1410, 8000, 1, 1, "metal3"),
        _string(690, 8000, 1, 1, "metal4", 2000),
        _string(1410, 8000, 1, 1, "metal5", 3000),
    ],
    "sg13g2": [
        # the narrowest finger that holds a contact, a middle size, a large row, and the 10 um finger cap
        _mos("n", 300, 130, 1, 1, "metal2"),
        _mos("n", 2000, 500, 4, 2, "metal3"),
        _mos("n", 10000, 1000, 8, 2, "metal4"),
        _mos("p", 300, 130, 2, 1, "metal2"),
        _mos("p", 2000, 500, 3, 2, "metal3"),
        _mos("p", 5000, 1000, 16, 2, "metal4"),
        _mirror("n", 1000, 1000, 2, 1, 1, "metal2"),
        _mirror("n", 1000, 1000, 2, 2, 2, "metal3"),
        _mirror("n", 2000, 500, 2, 4, 2, "metal4"),
        _mirror("p", 1000, 1000, 2, 1, 1, "metal2"),
        _mirror("p", 1000, 1000, 2, 2, 2, "metal3"),
        _mirror("p", 2000, 500, 2, 4, 2, "metal4"),
        # ring widths: the smallest legal, an odd grid count, four rows of contacts, and five and six rows, whose
        # corner squares and runs take the wider spacing of large contact arrays (Cnt.b1)
        _mos("n", 1000, 130, 2, 1, "metal2", ring_width=300),
        _mirror("p", 1000, 500, 2, 2, 1, "metal3", ring_width=345),
        _mos("p", 1500, 300, 6, 3, "metal2", ring_width=1500),
        _mos("n", 3000, 500, 5, 1, "metal3", ring_width=1800),
        _mirror("n", 2000, 1000, 4, 1, 2, "metal4", ring_width=2200),
        # pairs: one and two rows, odd and even units, the smallest finger, 64 um a side and the finger cap
        _pair("n", 300, 130, 8, 2, 1, "metal2"),
        _pair("n", 1000, 500, 12, 2, 2, "metal3"),
        _pair("n", 2000, 500, 8, 1, 2, "metal3"),
        _pair("n", 4000, 1000, 16, 2, 2, "metal4"),
        _pair("p", 300, 130, 8, 2, 1, "metal2"),
        _pair("p", 1000, 300, 4, 2, 1, "metal3"),
        _pair("p", 2000, 500, 8, 1, 2, "metal2"),
        _pair("p", 4000, 1000, 16, 2, 2, "metal4"),
        _pair("n", 10000, 1000, 4, 1, 1, "metal3"),
        # a one-row pmos pair of an odd contact count (7), whose middle columns drop one
        _pair("p", 2380, 500, 4, 1, 1, "metal3"),
        # capacitor arrays: the mdac's 250 fF units, the cmfb's 75 fF units, the comparator divider's 50 fF units,
        # the smallest unit that the TopMetal1 top plate allows, and a tall unit
        _caps(12855, 12855, "1:1"),
        _caps(7020, 7020, "1:1"),
        _caps(1640, 1640, "1:1"),
        _caps(5720, 5720, "1:3"),
        _caps(1640, 1640, "1:3", 2),
        _caps(4000, 8000, "1:3"),
        # two and three dummy rings at ordinary units; before the inner rings' tie metal reached the next ring
        # out, units from 1.7 um up left a 0.88 um TopMetal1 notch there (TM1.b)
        _caps(5000, 5000, "1:3", 2),
        _caps(7095, 7980, "1:1", 2),
        _caps(5065, 2620, "1:3", 3),
        # resistor strings of 2, 4 and 8 units at two widths; one-unit strings carry the via stack sweep, and
        # the metal5 ones put 3 x 3, 4 x 4 (at the wider space of large arrays), 5 x 5 and 6 x 6 cuts on every
        # via level
        _string(500, 8000, 2, 1, "metal2"),
        _string(500, 8000, 4, 1, "metal2"),
        _string(500, 8000, 8, 2, "metal3"),
        _string(1000, 8000, 2, 1, "metal3"),
        _string(1000, 8000, 4, 2, "metal2"),
        _string(1000, 8000, 8, 1, "metal3"),
        _string(500, 8000, 1, 1, "metal2"),
        _string(1000, 8000, 1, 1, "metal3"),
        _string(500, 8000, 1, 1, "metal4", 2000),
        _string(500, 8000, 1, 1, "metal5", 1200),
        _string(1000, 8000, 1, 1, "metal5", 2000),
        _string(500, 8000, 1, 1, "metal5", 2400),
        _string(1000, 8000, 1, 1, "metal5", 3000),
    ],
}


def sweep(kit_name):
    """cell name: (primitive, parameters) for every sweep point of a kit"""
    if kit_name not in _POINTS:
        raise KeyError(f"no sweep for kit '{kit_name}' (known: {', '.join(sorted(_POINTS))})")
    return {cell_name(primitive, params): (primitive, params) for primitive, params in _POINTS[kit_name]}


def family(kit_name, name):
    """the cells of one sign-off family of a kit"""
    return {cell: point for cell, point in sweep(kit_name).items() if FAMILIES[point[0]] == name}

