"""li1 wiring of a cell between its contact columns and gate pads, and the
spacing check that every candidate wiring must pass."""
import itertools
import math
from dataclasses import dataclass, field

# Pad choices tried for one net: every combination up to this count, beyond it
# the same pad index in every gate group.
PAD_COMBINATIONS = 8


@dataclass(frozen=True)
class Shape:
    net: str
    rect: tuple
    layer: str = "li1"
    drawn: bool = True   # False for room kept free, such as the router's via pad on a pin


@dataclass
class Terminal:
    net: str
    rects: tuple       # the li1 it starts from; a gate group offers one pad per slot
    pads: tuple = ()   # (slot, pad rect, contact rect) for a gate group


@dataclass
class Wiring:
    shapes: list = field(default_factory=list)
    contacts: list = field(default_factory=list)   # poly licons of the chosen pads
    pins: dict = field(default_factory=dict)       # port -> (pin rect on its column, added li1, access square)


def distance(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def touching(a, b):
    return distance(a, b) == 0 and (min(a[2], b[2]) > max(a[0], b[0]) or min(a[3], b[3]) > max(a[1], b[1]))


def clash(shape, placed, spaces, notches=True):
    """Another net touching or within the layer's spacing, or, with notches, a
    piece of the same net within it that doesn't touch."""
    space = spaces[shape.layer] ** 2
    x0, y0, x1, y1 = shape.rect
    for other in placed:
        if other.layer != shape.layer:
            continue
        a0, b0, a1, b1 = other.rect
        dx = max(0, a0 - x1, x0 - a1)
        dy = max(0, b0 - y1, y0 - b1)
        if dx == 0 and dy == 0 and (min(x1, a1) > max(x0, a0) or min(y1, b1) > max(y0, b0)):
            if other.net != shape.net:
                return other
            continue
        if dx * dx + dy * dy < space and (notches or other.net != shape.net):
            return other
    return None


def gap(a, b):
    """The rectangle between two rectangles that don't touch."""
    x0, x1 = (min(a[2], b[2]), max(a[0], b[0])) if a[2] < b[0] or b[2] < a[0] else \
        (max(a[0], b[0]), min(a[2], b[2]))
    y0, y1 = (min(a[3], b[3]), max(a[1], b[1])) if a[3] < b[1] or b[3] < a[1] else \
        (max(a[1], b[1]), min(a[3], b[3]))
    return x0, y0, x1, y1


def covered(box, rects):
    """Whether the union of rects covers box."""
    if box[2] <= box[0] or box[3] <= box[1]:
        return True
    edges = sorted({box[1], box[3]} | {y for rect in rects for y in (rect[1], rect[3]) if box[1] < y < box[3]})
    for low, high in zip(edges, edges[1:]):
        spans = sorted((rect[0], rect[2]) for rect in rects if rect[1] <= low and rect[3] >= high)
        reach = box[0]
        for left, right in spans:
            if left > reach:
                break
            reach = max(reach, right)
        if reach < box[2]:
            return False
    return True


def notch(shapes, spaces):
    """Two pieces of one net on one layer closer than its spacing whose gap no
    other piece of the net fills; the union of a wire's pieces is drawn as one
    polygon, so only an open gap is a notch."""
    for index, shape in enumerate(shapes):
        space = spaces[shape.layer]
        for other in shapes[index + 1:]:
            if other.layer != shape.layer or other.net != shape.net or touching(shape.rect, other.rect):
                continue
            if distance(shape.rect, other.rect) >= space:
                continue
            rest = [piece.rect for piece in shapes
                    if piece.layer == shape.layer and piece.net == shape.net and piece not in (shape, other)]
            if not covered(gap(shape.rect, other.rect), rest):
                return shape, other
    return None


def spacing_errors(shapes, spaces):
    errors = []
    for index, shape in enumerate(shapes):
        other = clash(shape, shapes[index + 1:], spaces, notches=False)
        if other is not None:
            errors.append((shape, other))
    found = notch(shapes, spaces)
    if found is not None:
        errors.append(found)
    return errors


class Budget:
    """A count of tries that runs down."""

    def __init__(self, tries):
        self.left = tries

    def spend(self):
        self.left -= 1
        return self.left >= 0


def connected(rects, seed):
    """The rectangles joined to seed through touching ones, as one li1 shape of a
    pin in the LEF: pieces of a net joined only through met1 are not."""
    found, frontier = [seed], [seed]
    rest = [rect for rect in rects if rect != seed]
    while frontier:
        current = frontier.pop()
        joined = [rect for rect in rest if touching(current, rect) or current == rect]
        rest = [rect for rect in rest if rect not in joined]
        found += joined
        frontier += joined
    return found


def span(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def options(terminal_set, tracks, half, metal):
    """Candidate wirings of one net: a pad for each gate group, then either a
    riser from each terminal to one li1 lane centred on a met1 track and a lane
    between them, or li1 up to an mcon on each terminal and a met1 strap on one
    track. Every li1 choice comes before any met1 one."""
    offered = [terminal.pads or (None,) for terminal in terminal_set]
    if math.prod(len(pads) for pads in offered) <= PAD_COMBINATIONS:
        choices = [list(chosen) for chosen in itertools.product(*offered)]
    else:
        widest = max(len(pads) for pads in offered)
        choices = [[pads[min(index, len(pads) - 1)] for pads in offered] for index in range(widest)]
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


def route(terminals, fixed, tracks, half, spaces, metal, ports, pins_of, finish, budgets):
    """First wiring, in a fixed order, that keeps every shape apart, with each
    port's pin chosen from pins_of as soon as its net is wired and the whole
    held by finish; None once any budget runs out. Ports are wired first,
    because their pins are the hardest to place."""
    nets = {}
    for terminal in terminals:
        nets.setdefault(terminal.net, []).append(terminal)
    order = sorted(nets, key=lambda net: (net not in ports, -len(nets[net]), net))

    def search(index, placed, contacts, pins):
        if index == len(order):
            return Wiring(placed, contacts, pins) if finish(placed, pins) else None
        net = order[index]
        for rects, pad_contacts in options(nets[net], tracks, half, metal):
            if not all([budget.spend() for budget in budgets]):
                return None
            shapes = [Shape(net, rect, layer) for layer, rect in rects]
            if any(clash(shape, placed, spaces, notches=False) for shape in shapes):
                continue
            if spacing_errors(shapes, spaces):
                continue
            if notch([shape for shape in placed if shape.net == net] + shapes, spaces):
                continue
            wired = placed + shapes
            for chosen, added in pins_of(net, wired, pins):
                found = search(index + 1, wired + added, contacts + pad_contacts, chosen)
                if found is not None:
                    return found
        return None

    return search(0, list(fixed), [], {})


def access(placed, port, taken, columns, tracks, half, spaces, landing, order_x, points, enough):
    """Ways to give a port an access square on a free pin column and a met1 track:
    joined to the port's li1 by one rectangle where the port's li1 then offers
    enough access points, else under an li1 bar over `points` neighbouring
    tracks of the column. Each is (pin rectangle on its column, added li1,
    square)."""
    own = [shape.rect for shape in placed if shape.net == port and shape.layer == "li1"]
    metal = [shape.rect for shape in placed if shape.layer == "met1" and shape.drawn]
    others = [shape for shape in placed if shape.layer == "met1" and shape.net != port]
    li1 = [shape for shape in placed if shape.layer == "li1"]
    pitch = min((abs(a - b) for a in tracks for b in tracks if a != b), default=None)
    for x in order_x(columns, port):
        if x in taken:
            continue
        free = [y for y in tracks
                if not clash(Shape(port, (x - landing[0], y - landing[1], x + landing[0], y + landing[1]), "met1"),
                             others, spaces)]
        for y in free:
            square = (x - half, y - half, x + half, y + half)
            joined = join(port, own, li1, spaces, square, half)
            if joined is not None and enough(connected(own + list(joined), joined[0]), metal):
                strip = joined[0] if joined[0][0] == square[0] and joined[0][2] == square[2] else square
                yield strip, joined, square
        for low in (y for y in free if pitch and all(y + step * pitch in free for step in range(1, points))):
            bar = (x - half, low - half, x + half, low + (points - 1) * pitch + half)
            joined = join(port, own, li1, spaces, bar, half)
            if joined is not None:
                strip = joined[0] if (joined[0][0], joined[0][2]) == (bar[0], bar[2]) else bar
                yield strip, joined, (x - half, low - half, x + half, low + half)


def join(port, own, shapes, spaces, piece, half):
    """The piece grown or added to so that it meets the port's own li1, as one or
    two rectangles with the one on the pin column first, or None where every
    way clashes with another shape."""
    for rect in own:
        if touching(piece, rect):
            ways = [(piece,)]
        elif rect[1] <= piece[1] and piece[3] <= rect[3]:
            ways = [((min(rect[0], piece[0]), piece[1], max(rect[2], piece[2]), piece[3]),)]
        elif rect[0] <= piece[0] and piece[2] <= rect[2]:
            ways = [((piece[0], min(rect[1], piece[1]), piece[2], max(rect[3], piece[3])),)]
        else:
            ways = []
            for y in sorted({piece[1] + half, piece[3] - half}):
                if rect[1] <= y - half and y + half <= rect[3]:
                    along = (min(rect[0], piece[0]), y - half, max(rect[2], piece[2]), y + half)
                    ways.append((along,) if piece[3] - piece[1] == 2 * half else (piece, along))
        for rects in ways:
            if not any(clash(Shape(port, rect), shapes, spaces) for rect in rects):
                return rects
    return None
