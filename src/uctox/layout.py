"""gdstk drawing path: rails, wells, marker, devices and wiring straight from
the template and the rule tables. Coordinates are integer nanometres."""
import datetime
import functools
from dataclasses import dataclass, field

import gdstk

from . import contact_fill, placement, wiring

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvntm": (125, 20),
    "boundary": (235, 4),
}
PIN_LAYERS = {
    "li1": (67, 16),
    "met1": (68, 16),
    "nwell": (64, 16),
    "pwell": (122, 16),
}
# A fixed GDS date keeps a rebuild byte-equal.
GDS_DATE = datetime.datetime(2020, 1, 1)


class LayoutError(Exception):
    pass


@dataclass
class Pin:
    name: str
    layer: str
    rect: tuple


@dataclass
class Layout:
    name: str
    width: int
    height: int
    shapes: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    plan: object = None
    access: dict = field(default_factory=dict)   # port: x of its access square

    def add(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} rectangle {(x0, y0, x1, y1)}")
        self.shapes.setdefault(layer, []).append((x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def pin(self, name, layer, rect):
        self.pins.append(Pin(name, layer, rect))


def require(condition, cell, message):
    if not condition:
        raise LayoutError(f"{cell}: {message}")


def snap_down(value, grid):
    return value // grid * grid


def contact_rows(low, high, size, space, grid):
    """Bottom edges of as many contacts as fit in [low, high], centred."""
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = low + snap_down((high - low - used) // 2, grid)
    return [start + index * (size + space) for index in range(count)]


def contacts(layout, model, left, rows):
    size = model.rules.licon_size
    for bottom in rows:
        layout.add("licon", left, bottom, left + size, bottom + size)


def rail_strap(layout, model, left, rows, top):
    """li1 from a column of contacts to the VPWR (top) or VGND rail strap."""
    t, r = model.template, model.rules
    rail_li = t.rail_li_width // 2
    end = r.li_encloses_licon_end
    if top:
        return layout.add("li1", left, rows[0] - end, left + r.licon_size, t.height + rail_li)
    return layout.add("li1", left, -rail_li, left + r.licon_size, rows[-1] + r.licon_size + end)


def frame(layout, model):
    """Rails, wells, marker and implant bands shared by every cell."""
    t, r = model.template, model.rules
    width, height = layout.width, layout.height
    half_rail = t.rail_width // 2
    half_li = t.rail_li_width // 2
    tap = model.function.lef_class == "CORE WELLTAP"

    layout.add("boundary", 0, 0, width, height)
    for name, y in (("VGND", 0), ("VPWR", height)):
        rail = layout.add("met1", 0, y - half_rail, width, y + half_rail)
        layout.pin(name, "met1", rail)
        layout.add("li1", 0, y - half_li, width, y + half_li)
        for column in range(width // t.site_width):
            x = t.pin_x(column)
            layout.add("mcon", x - r.mcon_size // 2, y - r.mcon_size // 2,
                       x + r.mcon_size // 2, y + r.mcon_size // 2)

    nwell = layout.add("nwell", -t.nwell_side_overhang, t.nwell_bottom,
                       width + t.nwell_side_overhang, height + t.nwell_top_overhang)
    marker = layout.add("hvi", -t.marker_side_overhang, t.marker_bottom,
                        width + t.marker_side_overhang, height + t.marker_top_overhang)
    require(marker[2] - marker[0] >= r.marker_width, layout.name, "marker narrower than hvi.1")
    for side in range(4):
        inner = nwell[side] - marker[side] if side < 2 else marker[side] - nwell[side]
        require(inner >= r.marker_encloses_nwell, layout.name, "marker does not enclose the nwell")

    # Implant bands run the full width and are kept by Magic as mask hints.
    # They stop half their spacing short of the rail edges, so that a tap in
    # the next row never meets them at a corner.
    inset = r.implant_space // 2
    if tap:
        layout.add("psdm", 0, inset, width, t.nwell_bottom - r.implant_space)
        layout.add("nsdm", 0, t.nwell_bottom + r.implant_space, width, height - inset)
    else:
        layout.add("nsdm", 0, inset, width, t.nwell_bottom)
        layout.add("psdm", 0, t.nwell_bottom, width, height - inset)
        layout.add("hvntm", 0, r.tip_space // 2, width, t.nwell_bottom)
        require(t.nwell_bottom - r.tip_space // 2 >= r.tip_width, layout.name, "tip implant band narrower than hvntm.1")

    if "VPB" in model.function.supplies:
        layout.pin("VPB", "nwell", (max(0, nwell[0]), nwell[1], min(width, nwell[2]), min(height, nwell[3])))
        layout.pin("VNB", "pwell", (0, 0, width, t.nwell_bottom))


def bands(model):
    """The n and p diffusion bands left inside the implant and well edges."""
    t, r = model.template, model.rules
    n_low = max(r.tip_space // 2 + r.tip_encloses_ndiff, r.implant_space // 2 + r.implant_encloses_diff)
    n_high = t.nwell_bottom - r.nwell_to_ndiff
    p_low = t.nwell_bottom + r.nwell_encloses_pdiff
    p_high = t.height - r.implant_space // 2 - r.implant_encloses_diff
    require(n_low - t.marker_bottom >= r.marker_encloses_diff, model.name, "marker too close to the ndiff band")
    require(t.height + t.marker_top_overhang - p_high >= r.marker_encloses_diff, model.name,
            "marker too close to the pdiff band")
    require(n_low - r.poly_endcap >= r.poly_space // 2, model.name, "poly end cap too close to the bottom edge")
    require(t.height - p_high - r.poly_endcap >= r.poly_space // 2, model.name,
            "poly end cap too close to the top edge")
    return (n_low, n_high), (p_low, p_high)


def side_clearance(model):
    """Diffusion to the cell's side, half of the widest cross-cell spacing."""
    r = model.rules
    clearance = max(r.ndiff_to_ptap, r.diff_space, r.tip_encloses_ndiff * 2)
    return -(-clearance // 2 // model.template.grid) * model.template.grid


RAILS = {"n": "VGND", "p": "VPWR"}
ARRANGEMENTS = 200     # gate orders tried, fewest slots first
WIRINGS = 20000        # partial wirings tried for each gate order


@dataclass
class Plan:
    """Where the engine put things, for views/paths.md."""
    slots: list
    contacted: dict = field(default_factory=dict)    # (row, column) -> node


def gate_of(slot):
    placed = slot[0] or slot[1]
    return placed.device.gate


def shared_node(model, slots, index, column, node, usage, gates):
    """A diffusion between two devices of one row whose node touches only those
    two, which goes without a contact."""
    inner = 0 < column < len(slots) and slots[column - 1][index] is not None and slots[column][index] is not None
    return inner and node not in model.ports and node not in gates and node not in RAILS.values() and \
        usage[node] == 2


def preference(model, slots):
    """Fewest contacted columns off the rails (the least drain capacitance),
    then a rail at the left end, then the search's own order."""
    usage = placement.usage(model.transistors)
    gates = {device.gate for device in model.transistors}
    loaded = set()
    for index, kind in enumerate(("n", "p")):
        for column, node in enumerate(placement.columns(slots, kind)):
            if node is None or node in RAILS.values():
                continue
            if not shared_node(model, slots, index, column, node, usage, gates):
                loaded.add(column)
    rails_left = sum(placement.columns(slots, kind)[0] in RAILS.values() for kind in ("n", "p"))
    return (len(loaded), -rails_left)


def draw_cell(model):
    """The one drawing engine: a row of slots over the n and p bands, diffusion
    shared between neighbours, gates tied by poly bars, and li1 wiring in lanes
    on the met1 tracks."""
    t, r = model.template, model.rules
    (n_low, n_high), (p_low, p_high) = bands(model)
    for device in model.transistors:
        require(device.width >= r.diff_width, model.name, f"{device.name} narrower than hvdifftap.14")
        require(device.length >= r.gate_length, model.name, f"{device.name} shorter than hvpoly.13")
        band = n_high - n_low if device.kind == "n" else p_high - p_low
        require(device.width <= band, model.name, f"{device.name} does not fit the {device.kind}diff band")
    try:
        candidates = placement.arrangements(model.transistors, ARRANGEMENTS)
    except placement.PlacementError as error:
        raise LayoutError(f"{model.name}: {error}") from None
    candidates.sort(key=lambda slots: preference(model, slots))
    failures = []
    for slots in candidates:
        try:
            return draw_arrangement(model, slots, (n_low, n_high), (p_low, p_high))
        except LayoutError as error:
            failures.append(str(error))
    raise LayoutError(f"{model.name}: none of {len(candidates)} gate orders could be wired; the first said: "
                      f"{failures[0]}")


@functools.lru_cache(maxsize=None)
def lowest_drive(function_name):
    """Drive and cell name of the lowest drive of a function among the specs."""
    from . import spec as spec_loader
    family = []
    for path in sorted(spec_loader.SPECS.glob("*.yaml")):
        other = spec_loader.load(path)
        if other.function == function_name:
            family.append((other.drive, f"uctox_hv__{path.stem}"))
    return min(family) if family else (None, None)


@functools.lru_cache(maxsize=None)
def access_columns(cell):
    """Access column of each pin of a cell as drawn at its recorded ratio."""
    from . import model as cell_model
    return draw(cell_model.load(cell)).access


def reference_access(model):
    """Access columns of the lowest drive of the model's function, none for that drive itself."""
    drive, lowest = lowest_drive(model.spec.function)
    if lowest is None or drive >= model.drive:
        return {}
    return access_columns(lowest)


def draw_arrangement(model, slots, n_band, p_band):
    t, r = model.template, model.rules
    n_low, n_high = n_band
    p_low, p_high = p_band
    length = r.gate_length
    pitch = length + 2 * r.licon_to_gate + r.licon_size
    side = side_clearance(model)
    first_gate = side + r.diff_encloses_licon_end + r.licon_size + r.licon_to_gate + length // 2

    def gate_x(slot):
        return first_gate + slot * pitch

    def column_left(column):
        return gate_x(column) - length // 2 - r.licon_to_gate - r.licon_size

    count = len(slots)
    diff_right = column_left(count) + r.licon_size + r.diff_encloses_licon_end
    width = -(-(diff_right + side) // t.site_width) * t.site_width
    layout = Layout(model.name, width, t.height)
    frame(layout, model)
    plan = Plan(slots)
    layout.plan = plan

    usage = placement.usage(model.transistors)
    gates = {device.gate for device in model.transistors}
    rail_li = t.rail_li_width // 2
    clear = rail_li + r.li_space + r.li_encloses_licon_end
    shapes = [wiring.Shape("VGND", (0, -rail_li, width, rail_li)),
              wiring.Shape("VPWR", (0, t.height - rail_li, width, t.height + rail_li))]
    terminals = []
    diffusion_y = {}

    # diffusion strips and their contact columns
    for index, kind in enumerate(("n", "p")):
        nodes = placement.columns(slots, kind)
        strip = []
        for slot in range(count + 1):
            placed = slots[slot][index] if slot < count else None
            if placed is not None:
                strip.append(slot)
                continue
            if strip:
                height = slots[strip[0]][index].device.width
                y = (n_low, n_low + height) if kind == "n" else (p_high - height, p_high)
                left = column_left(strip[0]) - r.diff_encloses_licon_end
                right = column_left(strip[-1] + 1) + r.licon_size + r.diff_encloses_licon_end
                layout.add("diff", left, y[0], right, y[1])
                for column in range(strip[0], strip[-1] + 2):
                    diffusion_y[(kind, column)] = y
                strip = []
        for column, node in enumerate(nodes):
            if node is None:
                continue
            y = diffusion_y[(kind, column)]
            if shared_node(model, slots, index, column, node, usage, gates):
                continue
            rail = node in RAILS.values()
            if rail and node != RAILS[kind]:
                raise LayoutError(f"{model.name}: {node} in the {kind} row has no rail to reach")
            low = max(y[0] + r.diff_encloses_licon, clear)
            high = min(y[1] - r.diff_encloses_licon, t.height - clear)
            rows = contact_rows(low, high, r.licon_size, r.licon_space, t.grid)
            require(rows, model.name, f"no room for a contact in {kind} column {column}")
            left = column_left(column)
            contacts(layout, model, left, rows)
            plan.contacted[(kind, column)] = node
            end = r.li_encloses_licon_end
            if rail:
                shapes.append(wiring.Shape(node, rail_strap(layout, model, left, rows, top=(kind == "p"))))
                continue
            rect = (left, rows[0] - end, left + r.licon_size, rows[-1] + r.licon_size + end)
            shapes.append(wiring.Shape(node, rect))
            terminals.append(wiring.Terminal(node, (rect,)))

    # gate stripes, poly bars between neighbours of one input, pads on offer
    contact_bottom = n_high + r.poly_licon_to_diff
    contact_top = contact_bottom + r.licon_size
    p_bottoms = [rect[1] for rect in layout.shapes["diff"] if rect[1] >= t.nwell_bottom]
    require(all(contact_top + r.poly_licon_to_pdiff <= bottom for bottom in p_bottoms), model.name,
            "no room for the gate contacts")
    require(length >= r.licon_size + 2 * r.poly_encloses_licon, model.name, "gate too narrow for its contact")
    bar = (contact_bottom - r.poly_encloses_licon, contact_top + r.poly_encloses_licon)
    track = t.nearest_track((contact_bottom + contact_top) // 2)
    end = r.li_encloses_licon_end
    half = r.licon_size // 2
    pad_bottom = min(contact_bottom - end, track - r.mcon_size // 2)
    pad_top = max(contact_top + end, track + r.mcon_size // 2)
    while r.licon_size * (pad_top - pad_bottom) <= r.li_area:
        pad_top += t.grid

    group = []
    for slot in range(count + 1):
        if slot < count:
            n, p = slots[slot]
            x = gate_x(slot)
            bottom = diffusion_y[("n", slot)][0] - r.poly_endcap if n is not None else bar[0]
            top = diffusion_y[("p", slot)][1] + r.poly_endcap if p is not None else bar[1]
            layout.add("poly", x - length // 2, bottom, x + length // 2, top)
            if group and gate_of(slots[group[-1]]) == gate_of(slots[slot]):
                layout.add("poly", gate_x(group[-1]), bar[0], x, bar[1])
                group.append(slot)
                continue
        if group:
            pads = tuple((s, (gate_x(s) - half, pad_bottom, gate_x(s) + half, pad_top),
                          (gate_x(s) - half, contact_bottom, gate_x(s) + half, contact_top)) for s in group)
            terminals.append(wiring.Terminal(gate_of(slots[group[0]]), (), pads))
        group = [slot] if slot < count else []

    # wiring and pin access
    tracks = [t.met1_offset + k * t.met1_pitch for k in range(1, t.height // t.met1_pitch)]
    middle = (n_high + p_low) // 2
    tracks.sort(key=lambda y: (abs(y - middle), y))
    pin_columns = [t.pin_x(k) for k in range(width // t.site_width)]
    port_order = list(model.function.inputs + model.function.outputs)

    # A pin takes the free column nearest its own li1, except in a higher
    # drive, which keeps each pin on its column in the lowest drive of the
    # function.
    reference = reference_access(model)

    def nearest(placed):
        def order(columns, port):
            if port in reference:
                return [x for x in columns if x == reference[port]]
            own = [shape.rect for shape in placed if shape.net == port]
            return sorted(columns, key=lambda x: (min(max(0, rect[0] - x, x - rect[2]) for rect in own), x))
        return order

    spaces = {"li1": r.li_space, "met1": r.m1_space, "mcon": r.mcon_space}
    metal = (r.m1_encloses_mcon_end, r.m1_encloses_mcon)
    # Each pin holds room for the router's met2 via on its access track, not
    # only the mcon pad, so that no pin is boxed in between two met1 straps.
    landing = (r.via_size // 2 + r.m1_encloses_via_end, r.via_size // 2 + r.m1_encloses_via)

    def pin_request(placed):
        return wiring.access(placed, port_order, pin_columns, tracks, r.mcon_size // 2, spaces, landing,
                             nearest(placed))

    found = wiring.route(terminals, shapes, tracks, r.licon_size // 2, spaces, metal, pin_request, WIRINGS)
    if found is None:
        raise LayoutError(f"{model.name}: no li1 wiring found")
    for shape in found.shapes:
        if shape.rect[2] - shape.rect[0] < width and shape.rect not in layout.shapes.get(shape.layer, []):
            layout.add(shape.layer, *shape.rect)
    for contact in found.contacts:
        layout.add("licon", *contact)
    for port in port_order:
        joined, square = found.pins[port]
        layout.access[port] = (square[0] + square[2]) // 2
        if joined not in layout.shapes["li1"]:
            layout.add("li1", *joined)
        layout.pin(port, "li1", joined)
    errors = wiring.spacing_errors(found.shapes + [wiring.Shape(port, found.pins[port][0]) for port in port_order],
                                   spaces)
    require(not errors, model.name, f"wiring too close: {errors[:1]}")
    check_sides(layout, model)
    return layout


def check_sides(layout, model):
    """Shapes near a side must clear a mirrored copy of the cell beside it."""
    r = model.rules
    limits = {"diff": side_clearance(model), "tap": side_clearance(model), "poly": r.poly_space // 2,
              "licon": r.licon_space // 2, "li1": r.li_space // 2}
    for layer, limit in limits.items():
        for rect in layout.shapes.get(layer, []):
            if rect[2] - rect[0] == layout.width:
                continue
            require(rect[0] >= limit and layout.width - rect[2] >= limit, layout.name,
                    f"{layer} {rect} lies within {limit} nm of a side")


def draw_tap(model):
    t, r = model.template, model.rules
    bands(model)
    width = t.tap_sites * t.site_width
    layout = Layout(model.name, width, t.height)
    frame(layout, model)

    # one tap column at the cell's centre, clear of every neighbour's diffusion
    side = side_clearance(model)
    tap_width = max(r.diff_width, r.licon_size + 2 * r.diff_encloses_licon)
    left = (width - tap_width) // 2
    require(left + side >= r.ndiff_to_ptap, model.name, "tap too close to a neighbour's diffusion")
    require(width + 2 * side >= r.ndiff_across_ptap, model.name, "cell too narrow between two n-diffusions")
    psdm = next(rect for rect in layout.shapes["psdm"])
    nsdm = next(rect for rect in layout.shapes["nsdm"])
    enclosure = r.implant_encloses_diff
    ptap = (left, psdm[1] + enclosure, left + tap_width, psdm[3] - enclosure)
    ntap = (left, nsdm[1] + enclosure, left + tap_width, nsdm[3] - enclosure)
    require(t.nwell_bottom - ptap[3] >= r.nwell_to_ptap, model.name, "p-tap too close to the nwell")
    require(ntap[1] - t.nwell_bottom >= r.nwell_encloses_ntap, model.name, "nwell does not enclose the n-tap")
    require(t.height + t.nwell_top_overhang - ntap[3] >= r.nwell_encloses_ntap, model.name,
            "nwell does not enclose the n-tap at the top")

    contact_left = (width - r.licon_size) // 2
    for tap_rect, top in ((ptap, False), (ntap, True)):
        layout.add("tap", *tap_rect)
        require((tap_rect[2] - tap_rect[0]) * (tap_rect[3] - tap_rect[1]) > r.tap_area, model.name,
                "tap under psd.10b area")
        rows = contact_rows(tap_rect[1] + r.tap_encloses_licon_end, tap_rect[3] - r.tap_encloses_licon_end,
                            r.licon_size, r.licon_space, t.grid)
        require(rows, model.name, "no room for a tap contact")
        contacts(layout, model, contact_left, rows)
        rail_strap(layout, model, contact_left, rows, top)
    check_sides(layout, model)
    return layout


def draw_fill(model):
    t = model.template
    bands(model)
    layout = Layout(model.name, model.drive * t.site_width, t.height)
    frame(layout, model)
    check_sides(layout, model)
    return layout


DRAWERS = {"tapvpwrvgnd": draw_tap, "fill": draw_fill}

# Drawing path of each function and the reason, for views/paths.md
ENGINE_REASON = ("c4m-flexcell 0.4.7 reached our widths only at its canvas minimum, drew the rails on li1 inside "
                 "the cell with no met1, put the pins off the 0.48 um grid and failed the kit's DRC at a 4.07 um "
                 "row (doc/layout_paths.md), so every logic function is drawn by our gdstk engine from its networks")
PATHS = {
    "fill": ("gdstk", "a fill cell holds only the rails, well, marker and implant bands of the template, which "
                      "the gdstk path draws for every cell"),
    "tapvpwrvgnd": ("gdstk", "the tap must abut the logic cells with the same rails, implant bands and marker, "
                             "which flexcell's canvas could not hold"),
}


def path_of(function_name):
    return PATHS.get(function_name, ("gdstk", ENGINE_REASON))


def draw(model):
    drawer = DRAWERS.get(model.function.name, draw_cell)
    if drawer is draw_cell and not model.transistors:
        raise LayoutError(f"{model.name}: the function {model.function.name} has no devices to draw")
    drawn = drawer(model)
    if not drawn.shapes.get("diff") and not drawn.shapes.get("tap"):
        return drawn
    try:
        contact_fill.check(drawn, model)
    except contact_fill.ContactFillError as error:
        raise LayoutError(str(error)) from None
    return drawn


def describe(model, drawn):
    """Gate order, contact columns and fingers of one drawn cell, in words."""
    plan = drawn.plan
    if plan is None:
        return "", "", ""
    orders = []
    for index, kind in enumerate(("n", "p")):
        gates = [slot[index].device.gate if slot[index] is not None else "-" for slot in plan.slots]
        orders.append(f"{kind}: {' '.join(gates)}")
    contacted = []
    for kind in ("n", "p"):
        nodes = [f"{column}:{node}" for (row, column), node in sorted(plan.contacted.items()) if row == kind]
        contacted.append(f"{kind}: {' '.join(nodes)}")
    fingers = ", ".join(f"{kind}fet {gate} {count} x {finger / 1000:g} um"
                        for kind, gate, _, count, finger in model.logical_devices())
    return "<br>".join(orders), "<br>".join(contacted), fingers


def paths_table(models):
    lines = [
        "<!-- generated by uctox.layout (python -m uctox paths); do not edit -->",
        "# Drawing paths",
        "",
        "Each cell is drawn by one of two paths, PDKMaster with c4m-flexcell or gdstk. Slots run from left to "
        "right, a dash is a slot without a gate in that row, and contact columns are numbered from the left "
        "edge of the slots.",
        "",
        "| cell | path | gate order | contacted columns | fingers | reason |",
        "|---|---|---|---|---|---|",
    ]
    for model in models:
        path, reason = path_of(model.function.name)
        order, contacted, fingers = describe(model, draw(model))
        lines.append(f"| {model.name} | {path} | {order} | {contacted} | {fingers} | {reason} |")
    return "\n".join(lines) + "\n"


def to_gds(layout, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(layout.name)
    for layer, rects in layout.shapes.items():
        number, datatype = LAYERS[layer]
        for x0, y0, x1, y1 in rects:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=number, datatype=datatype))
    for pin in layout.pins:
        number, datatype = PIN_LAYERS[pin.layer]
        x0, y0, x1, y1 = pin.rect
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))
        cell.add(gdstk.Label(pin.name, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=number, texttype=datatype))
    library.write_gds(str(path), timestamp=GDS_DATE)
