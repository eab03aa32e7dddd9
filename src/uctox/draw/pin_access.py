"""Access points of the signal pins and blocked met1 tracks, read from a cell LEF."""
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..cell import rules as rule_table
from ..cell import template as cell_template
from ..cell.rules import nm


class PinAccessError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str = None
    use: str = None
    rects: dict = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    width: int = None
    height: int = None
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


@dataclass
class Figures:
    cell: str
    tracks: list
    blocked: list
    access: dict
    faults: list


# geometry, integer nm rectangles (x0, y0, x1, y1)

def distance_squared(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy


def covered_spans(rects, low, high):
    """x spans over which the union of rects covers every y from low to high."""
    crossing = [rect for rect in rects if rect[0] < rect[2] and rect[1] < high and rect[3] > low]
    edges = sorted({x for rect in crossing for x in (rect[0], rect[2])})
    spans = []
    for left, right in zip(edges, edges[1:]):
        reach = low
        for rect in sorted((rect for rect in crossing if rect[0] <= left and rect[2] >= right),
                           key=lambda rect: rect[1]):
            if rect[1] > reach:
                break
            reach = max(reach, rect[3])
        if reach < high:
            continue
        if spans and spans[-1][1] == left:
            spans[-1] = (spans[-1][0], right)
        else:
            spans.append((left, right))
    return spans


def clear(rect, obstacles, space):
    return all(distance_squared(rect, obstacle) >= space * space for obstacle in obstacles)


def access_points(pin_rects, obstacles, tracks, columns, rules):
    """(x, y) of every crossing of a grid line x with a met1 track y where an
    mcon centred there lies on the pin's li1 and its met1 pad keeps m1.2 to
    every obstacle."""
    size = rules.mcon_size
    half = size // 2
    end, side = rules.m1_encloses_mcon_end, rules.m1_encloses_mcon
    found = []
    for y in tracks:
        spans = covered_spans(pin_rects, y - half, y + half)
        for x in columns:
            if not any(left <= x - half and x + half <= right for left, right in spans):
                continue
            pad = (x - half - end, y - half - side, x + half + end, y + half + side)
            if clear(pad, obstacles, rules.m1_space):
                found.append((x, y))
    return sorted(found)


def on_one_line(points):
    """The most access points that one grid line offers."""
    counts = {}
    for x, _ in points:
        counts[x] = counts.get(x, 0) + 1
    return max(counts.values(), default=0)


def grid_lines(template, width):
    return [template.pin_x(column) for column in range(width // template.site_width)]


def blocked_tracks(met1_rects, tracks, cell_width, rules):
    """Tracks on which a minimum-width met1 wire across the cell would come
    closer than m1_space to one of met1_rects."""
    width = rules.m1_width
    blocked = []
    for y in tracks:
        wire = (0, y - width // 2, cell_width, y - width // 2 + width)
        if not clear(wire, met1_rects, rules.m1_space):
            blocked.append(y)
    return blocked


# LEF reading

def rect_of(words, number, raw):
    try:
        if len(words) != 6 or words[5] != ";":
            raise ValueError
        return tuple(nm(float(value)) for value in words[1:5])
    except ValueError:
        raise PinAccessError(f"line {number}: RECT does not parse: {raw.strip()!r}") from None


def read_lef(text):
    macro = None
    pin = None
    layer = None
    state = "top"
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].replace(";", " ;").strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0]

        if state == "top":
            if keyword == "MACRO":
                macro = Macro(words[1])
                state = "macro"

        elif state == "macro":
            if keyword == "SIZE":
                try:
                    if len(words) != 5 or words[2] != "BY":
                        raise ValueError
                    macro.width, macro.height = nm(float(words[1])), nm(float(words[3]))
                except ValueError:
                    raise PinAccessError(f"line {number}: SIZE does not parse: {raw.strip()!r}") from None
            elif keyword == "PIN":
                pin = Pin(words[1])
                if pin.name in macro.pins:
                    raise PinAccessError(f"line {number}: PIN {pin.name} is given twice")
                macro.pins[pin.name] = pin
                state = "pin"
            elif keyword == "OBS":
                layer = None
                state = "obs"
            elif keyword == "END":
                if words[1:] != [macro.name]:
                    raise PinAccessError(f"line {number}: MACRO {macro.name} ends as {line!r}")
                state = "done"
            elif keyword == "MACRO":
                raise PinAccessError(f"line {number}: MACRO {macro.name} has no END")

        elif state == "pin":
            if keyword in ("DIRECTION", "USE"):
                setattr(pin, keyword.lower(), words[1])
            elif keyword == "PORT":
                layer = None
                state = "port"
            elif keyword == "END":
                if words[1:] != [pin.name]:
                    raise PinAccessError(f"line {number}: PIN {pin.name} ends as {line!r}")
                state = "macro"
            elif keyword in ("PIN", "OBS", "MACRO"):
                raise PinAccessError(f"line {number}: PIN {pin.name} has no END")
            elif keyword in ("LAYER", "RECT"):
                raise PinAccessError(f"line {number}: {keyword} of PIN {pin.name} outside a PORT")

        elif state in ("port", "obs"):
            shapes = pin.rects if state == "port" else macro.obstructions
            if keyword == "LAYER":
                layer = words[1]
            elif keyword == "RECT":
                if layer is None:
                    raise PinAccessError(f"line {number}: RECT before any LAYER")
                shapes.setdefault(layer, []).append(rect_of(words, number, raw))
            elif keyword == "END" and len(words) == 1:
                state = "pin" if state == "port" else "macro"
            elif keyword in ("PIN", "OBS", "MACRO", "END"):
                where = f"PORT of PIN {pin.name}" if state == "port" else "OBS"
                raise PinAccessError(f"line {number}: {where} has no END")

        elif keyword == "MACRO":
            raise PinAccessError(f"line {number}: more than one MACRO")

    if macro is None:
        raise PinAccessError("no MACRO")
    if state == "pin":
        raise PinAccessError(f"PIN {pin.name} has no END")
    if state != "done":
        raise PinAccessError(f"MACRO {macro.name} has no END")
    if macro.width is None:
        raise PinAccessError(f"MACRO {macro.name} has no SIZE")
    for pin in macro.pins.values():
        if pin.use is None:
            raise PinAccessError(f"PIN {pin.name} of {macro.name} has no USE")
    return macro


# both counts on one cell

def check(macro, template=None, rules=None):
    template = template or cell_template.load()
    rules = rules or rule_table.load()
    tracks = template.inner_tracks()
    obstructions = macro.obstructions.get("met1", [])
    rails = [rect for pin in macro.pins.values() if pin.use in ("POWER", "GROUND")
             for rect in pin.rects.get("met1", [])]

    blocked = blocked_tracks(obstructions, tracks, macro.width, rules)
    columns = grid_lines(template, macro.width)
    access = {}
    for name, pin in sorted(macro.pins.items()):
        if pin.use == "SIGNAL":
            access[name] = access_points(pin.rects.get("li1", []), obstructions + rails, tracks, columns, rules)

    faults = []
    needed = template.access_points
    for name, found in access.items():
        most = on_one_line(found)
        if most < needed:
            plural = "" if most == 1 else "s"
            faults.append(f"{macro.name}: pin {name} offers {most} access point{plural} on a grid line, "
                          f"under {needed}")
    allowed = len(tracks) - template.free_met1_tracks
    if len(blocked) > allowed:
        faults.append(f"{macro.name}: met1 blocks {len(blocked)} of {len(tracks)} inner tracks, over {allowed}")
    return Figures(macro.name, tracks, blocked, access, faults)


def check_lef(path, template=None, rules=None):
    return check(read_lef(Path(path).read_text()), template, rules)


def summary(figures):
    pins = "  ".join(f"{name} {len(found)}" for name, found in figures.access.items()) or "no signal pin"
    return f"{figures.cell}: blocked {len(figures.blocked)} of {len(figures.tracks)}, access {pins}"


def main(argv):
    if not argv:
        print("usage: python -m uctox.draw.pin_access LEF...", file=sys.stderr)
        return 1
    template, rules = cell_template.load(), rule_table.load()
    failed = False
    for path in argv:
        try:
            figures = check_lef(path, template, rules)
        except (OSError, PinAccessError) as error:
            print(f"{path}: {error}", file=sys.stderr)
            failed = True
            continue
        print(summary(figures))
        for fault in figures.faults:
            print(fault, file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
