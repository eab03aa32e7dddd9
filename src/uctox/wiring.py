"""li1 wiring of a cell between its contact columns and gate pads, and the
spacing check that every candidate wiring must pass."""
import math
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Shape:
    net: str
    rect: tuple
    layer: str = "li1"


@dataclass
class Terminal:
    net: str
    rects: tuple       # the li1 it starts from; a gate group offers one pad per slot
    pads: tuple = ()   # (slot, pad rect, contact rect) for a gate group


@dataclass
class Wiring:
    shapes: list = field(default_factory=list)
    contacts: list = field(default_factory=list)   # poly licons of the chosen pads
    pins: dict = field(default_factory=dict)       # port -> (pin rect, access square)


def distance(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def touching(a, b):
    return distance(a, b) == 0 and (min(a[2], b[2]) > max(a[0], b[0]) or min(a[3], b[3]) > max(a[1], b[1]))


def clash(shape, placed, spaces):
    """Another net touching or within the layer's spacing, or a piece of the
    same net within it that doesn't touch (a notch)."""
    space = spaces[shape.layer]
    for other in placed:
        if other.layer != shape.layer:
            continue
        if touching(shape.rect, other.rect):
            if other.net != shape.net:
                return other
            continue
        if distance(shape.rect, other.rect) < space:
            return other
    return None


def spacing_errors(shapes, spaces):
    errors = []
    for index, shape in enumerate(shapes):
        other = clash(shape, shapes[index + 1:], spaces)
        if other is not None:
            errors.append((shape, other))
    return errors


def span(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def options(terminal_set, tracks, half, metal):
    """Candidate wirings of one net: a pad for each gate group, then either a
    riser from each terminal to one li1 lane centred on a met1 track and a lane
    between them, or li1 up to an mcon on each terminal and a met1 strap on one
    track. Every li1 choice comes before any met1 one."""
    choices = [[]]
    for terminal in terminal_set:
        if terminal.pads:
            choices = [chosen + [pad] for chosen in choices for pad in terminal.pads]
        else:
            choices = [chosen + [None] for chosen in choices]
    starts_of = []
    for chosen in choices:
        starts = []
        contacts = []
        for terminal, pad in zip(terminal_set, chosen):
            if pad is None:
                starts.append(terminal.rects[0])
            else:
                starts.append(pad[1])
                contacts.append(pad[2])
        starts_of.append((starts, contacts))
        if len(starts) == 1:
            yield [("li1", starts[0])], contacts
    for starts, contacts in starts_of:
        if len(starts) == 1:
            continue
        for track in tracks:
            lane_low, lane_high = track - half, track + half
            rects = [("li1", start) for start in starts]
            for start in starts:
                if start[1] > lane_low or start[3] < lane_high:
                    rects.append(("li1", (start[0], min(start[1], lane_low), start[2], max(start[3], lane_high))))
            if len({(start[0], start[2]) for start in starts}) > 1:
                left = min(start[0] for start in starts)
                right = max(start[2] for start in starts)
                rects.append(("li1", (left, lane_low, right, lane_high)))
            yield rects, contacts
    for starts, contacts in starts_of:
        if len(starts) == 1:
            continue
        for track in tracks:
            rects = []
            centres = []
            for start in starts:
                centre = (start[0] + start[2]) // 2
                square = (centre - half, track - half, centre + half, track + half)
                rects.append(("li1", start))
                if not (start[1] <= square[1] and square[3] <= start[3]):
                    rects.append(("li1", (start[0], min(start[1], square[1]), start[2], max(start[3], square[3]))))
                rects.append(("mcon", square))
                centres.append(centre)
            end, side = metal
            rects.append(("met1", (min(centres) - half - end, track - half - side,
                                   max(centres) + half + end, track + half + side)))
            yield rects, contacts


def route(terminals, fixed, tracks, half, spaces, metal, pin_request, limit):
    """First wiring, in a fixed order, that keeps every shape apart and
    gives each port an access square; None when limit candidates fail."""
    nets = {}
    for terminal in terminals:
        nets.setdefault(terminal.net, []).append(terminal)
    order = sorted(nets, key=lambda net: (-len(nets[net]), net))
    tried = [0]

    def search(index, placed, contacts):
        tried[0] += 1
        if tried[0] >= limit:
            return None
        if index == len(order):
            pins = pin_request(placed)
            if pins is None:
                return None
            return Wiring(placed, contacts, pins)
        net = order[index]
        for rects, pad_contacts in options(nets[net], tracks, half, metal):
            shapes = [Shape(net, rect, layer) for layer, rect in rects]
            if any(clash(shape, placed, spaces) for shape in shapes):
                continue
            if spacing_errors(shapes, spaces):
                continue
            found = search(index + 1, placed + shapes, contacts + pad_contacts)
            if found is not None:
                return found
        return None

    return search(0, list(fixed), [])


def access(placed, ports, columns, tracks, half, spaces, landing, order_x):
    """An access square for each port on a pin column and a met1 track, joined to
    the port's li1 by one rectangle; ports take distinct columns, left to right
    in port order where they can."""
    pins = {}
    taken = set()
    shapes = list(placed)
    for port in ports:
        own = [shape.rect for shape in shapes if shape.net == port and shape.layer == "li1"]
        metal = [shape for shape in shapes if shape.layer == "met1"]
        if not own:
            return None
        found = None
        for x in order_x(columns, port):
            if x in taken:
                continue
            for y in tracks:
                square = (x - half, y - half, x + half, y + half)
                pad = (x - landing[0], y - landing[1], x + landing[0], y + landing[1])
                if any(distance(pad, other.rect) < spaces["met1"] for other in metal):
                    continue
                for rect in own:
                    if rect[1] <= square[1] and square[3] <= rect[3]:
                        joined = (min(rect[0], square[0]), square[1], max(rect[2], square[2]), square[3])
                    elif rect[0] <= square[0] and square[2] <= rect[2]:
                        joined = (square[0], min(rect[1], square[1]), square[2], max(rect[3], square[3]))
                    else:
                        continue
                    if not clash(Shape(port, joined), shapes, spaces):
                        found = (joined, square, x)
                        break
                if found:
                    break
            if found:
                break
        if found is None:
            return None
        joined, square, x = found
        taken.add(x)
        shapes.append(Shape(port, joined))
        pins[port] = (joined, square)
    return pins
