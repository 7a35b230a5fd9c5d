import math
import re
import shutil

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)")


def read_figures(text):
    """every 'name = number' line as {name: [values]}; any other value after 'name =' is an error"""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        value = match[2].strip()
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise ValueError(f"figure {match[1]} has no number: {line!r}")
        figures.setdefault(match[1].lower(), []).append(float(value))
    return figures


def one_figure(figures, name):
    values = figures.get(name)
    if not values:
        raise KeyError(f"no line '{name} = number' (only {', '.join(figures) or 'none'})")
    if len(values) != 1:
        raise ValueError(f"{name} printed {len(values)} times")
    return values[0]


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path
