from . import cap_array, current_mirror, diff_pair, mos, resistor_string

PRIMITIVES = {"mos": mos.mos, "current_mirror": current_mirror.current_mirror, "diff_pair": diff_pair.diff_pair,
              "cap_array": cap_array.cap_array, "resistor_string": resistor_string.resistor_string}


def build(kit, name, primitive, params):
    return PRIMITIVES[primitive](kit, name, **params)
