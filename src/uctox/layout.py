"""gdstk drawing path: rails, wells, marker, devices and wiring straight from
the template and the rule tables. Coordinates are integer nanometres."""
import datetime
from dataclasses import dataclass, field

import gdstk

from . import contact_fill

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


def draw_inverter(model):
    t, r = model.template, model.rules
    if model.drive != 1:
        raise LayoutError(f"{model.name}: only drive 1 is drawn so far")
    (n_low, n_high), (p_low, p_high) = bands(model)
    nfet = next(device for device in model.transistors if device.kind == "n")
    pfet = next(device for device in model.transistors if device.kind == "p")
    for device in (nfet, pfet):
        require(device.width >= r.diff_width, model.name, f"{device.name} narrower than hvdifftap.14")
        require(device.length >= r.gate_length, model.name, f"{device.name} shorter than hvpoly.13")
    require(nfet.width <= n_high - n_low, model.name, f"{nfet.name} does not fit the ndiff band")
    require(pfet.width <= p_high - p_low, model.name, f"{pfet.name} does not fit the pdiff band")

    # columns: source contact, gate on pin column 1, drain contact
    side = side_clearance(model)
    gate_x = t.pin_x(1)
    gate_left, gate_right = gate_x - nfet.length // 2, gate_x + nfet.length // 2
    source_left = gate_left - r.licon_to_gate - r.licon_size
    drain_left = gate_right + r.licon_to_gate
    diff_left = source_left - r.diff_encloses_licon_end
    diff_right = drain_left + r.licon_size + r.diff_encloses_licon_end
    require(diff_left >= side, model.name, "diffusion too close to the left edge")
    width = -(-(diff_right + side) // t.site_width) * t.site_width
    layout = Layout(model.name, width, t.height)
    frame(layout, model)

    ndiff = layout.add("diff", diff_left, n_low, diff_right, n_low + nfet.width)
    pdiff = layout.add("diff", diff_left, p_high - pfet.width, diff_right, p_high)
    layout.add("poly", gate_left, ndiff[1] - r.poly_endcap, gate_right, pdiff[3] + r.poly_endcap)

    # diffusion contacts, kept clear of the rail straps
    rail_li_top = t.rail_li_width // 2
    clear = rail_li_top + r.li_space + r.li_encloses_licon_end
    rows_n = contact_rows(max(ndiff[1] + r.diff_encloses_licon, clear), ndiff[3] - r.diff_encloses_licon,
                          r.licon_size, r.licon_space, t.grid)
    rows_p = contact_rows(pdiff[1] + r.diff_encloses_licon, min(pdiff[3] - r.diff_encloses_licon, t.height - clear),
                          r.licon_size, r.licon_space, t.grid)
    require(rows_n and rows_p, model.name, "no room for a diffusion contact")
    for left in (source_left, drain_left):
        contacts(layout, model, left, rows_n + rows_p)
    rail_strap(layout, model, source_left, rows_n, top=False)
    rail_strap(layout, model, source_left, rows_p, top=True)

    # output bar, widened over the access square of pin column 2
    output_right = max(drain_left + r.licon_size, t.pin_x(2) + r.mcon_size // 2)
    end = r.li_encloses_licon_end
    output = layout.add("li1", drain_left, rows_n[0] - end, output_right, rows_p[-1] + r.licon_size + end)
    layout.pin("Y", "li1", output)

    # gate contact and input pad on pin column 1
    contact_bottom = n_high + r.poly_licon_to_diff
    contact_top = contact_bottom + r.licon_size
    require(contact_top + r.poly_licon_to_pdiff <= pdiff[1], model.name, "no room for the gate contact")
    require(gate_right - gate_left >= r.licon_size + 2 * r.poly_encloses_licon, model.name,
            "gate too narrow for its contact")
    half = r.licon_size // 2
    contacts(layout, model, gate_x - half, [contact_bottom])

    # pad over the contact and over the mcon square of the nearest met1 track
    track = t.nearest_track((contact_bottom + contact_top) // 2)
    pad_bottom = min(contact_bottom - end, track - r.mcon_size // 2)
    pad_top = max(contact_top + end, track + r.mcon_size // 2)
    while r.licon_size * (pad_top - pad_bottom) <= r.li_area:
        pad_top += t.grid
    pad = layout.add("li1", gate_x - half, pad_bottom, gate_x + half, pad_top)
    require(pad[0] - (source_left + r.licon_size) >= r.li_space, model.name, "input pad too close to the source")
    require(drain_left - pad[2] >= r.li_space, model.name, "input pad too close to the output")
    layout.pin("A", "li1", pad)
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


DRAWERS = {"inv": draw_inverter, "tapvpwrvgnd": draw_tap}

# Drawing path of each function and the reason, for views/paths.md
PATHS = {
    "inv": ("gdstk", "c4m-flexcell 0.4.7 reached our widths only at its canvas minimum, drew the rails on "
                     "li1 inside the cell with no met1, put the pins off the 0.48 um grid and failed the "
                     "kit's DRC at a 4.07 um row (doc/layout_paths.md)"),
    "tapvpwrvgnd": ("gdstk", "flexcell's canvas could not hold our rails and pins for the inverter, and the tap "
                             "must abut it with the same rails, implant bands and marker"),
}


def draw(model):
    drawer = DRAWERS.get(model.function.name)
    if drawer is None:
        raise LayoutError(f"{model.name}: the function {model.function.name} has no drawing yet")
    drawn = drawer(model)
    try:
        contact_fill.check(drawn, model)
    except contact_fill.ContactFillError as error:
        raise LayoutError(str(error)) from None
    return drawn


def paths_table(models):
    lines = [
        "<!-- generated by uctox.layout (python -m uctox paths); do not edit -->",
        "# Drawing paths",
        "",
        "Each cell is drawn by one of two paths, PDKMaster with c4m-flexcell or gdstk.",
        "",
        "| cell | path | reason |",
        "|---|---|---|",
    ]
    for model in models:
        path, reason = PATHS[model.function.name]
        lines.append(f"| {model.name} | {path} | {reason} |")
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
