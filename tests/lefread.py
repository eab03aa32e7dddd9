"""Just enough LEF reading for the tests: rectangles by PIN or OBS and layer."""
import re


class LefSyntaxError(Exception):
    pass


def nm(text):
    return int(round(float(text) * 1000))


def rects(text):
    """{("PIN", name) or ("OBS", None): {layer: [(x0, y0, x1, y1) in nm]}}"""
    found = {}
    section = None
    layer = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        if words[0] == "PIN":
            section, layer = ("PIN", words[1]), None
        elif words[0] == "OBS":
            section, layer = ("OBS", None), None
        elif words[0] == "END" and section and (len(words) == 1 and section[0] == "OBS" or words[1:] == [section[1]]):
            section, layer = None, None
        elif words[0] == "LAYER" and section:
            layer = words[1]
        elif words[0] == "RECT" and section:
            if layer is None or len(words) != 5:
                raise LefSyntaxError(f"line {number}: RECT outside a LAYER or not four numbers: {raw!r}")
            try:
                box = tuple(nm(value) for value in words[1:])
            except ValueError:
                raise LefSyntaxError(f"line {number}: {raw!r}") from None
            found.setdefault(section, {}).setdefault(layer, []).append(box)
    return found


def obstructions(text, layer):
    return sorted(rects(text).get(("OBS", None), {}).get(layer, []))
