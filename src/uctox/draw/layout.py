"""gdstk drawing path: rails, wells, marker, devices and wiring straight from
the template and the rule tables. Coordinates are integer nanometres."""
import datetime
import itertools
from dataclasses import dataclass, field

import gdstk

from ..cell import model as cell_model
from ..cell import record
from ..cell import spec as spec_loader
from ..cell.planning import LayoutError, bands, require, side_clearance
from . import contact_fill, gate_contacts, pin_access, placement, router, wiring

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

    narrow = width < r.marker_width
    nwell_side = t.narrow_nwell_side_overhang if narrow else t.nwell_side_overhang
    marker_side = t.narrow_marker_side_overhang if narrow else t.marker_side_overhang
    tip_side = t.narrow_tip_side_overhang if narrow else 0
    nwell = layout.add("nwell", -nwell_side, t.nwell_bottom, width + nwell_side, height + t.nwell_top_overhang)
    marker = layout.add("hvi", -marker_side, t.marker_bottom, width + marker_side, height + t.marker_top_overhang)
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
        tip = layout.add("hvntm", -tip_side, r.tip_space // 2, width + tip_side, t.nwell_bottom)
        require(t.nwell_bottom - r.tip_space // 2 >= r.tip_width and tip[2] - tip[0] >= r.tip_width, layout.name,
                "tip implant band narrower than hvntm.1")

    if "VPB" in model.function.supplies:
        layout.pin("VPB", "nwell", (max(0, nwell[0]), nwell[1], min(width, nwell[2]), min(height, nwell[3])))
        layout.pin("VNB", "pwell", (0, 0, width, t.nwell_bottom))


RAILS = {"n": "VGND", "p": "VPWR"}
ARRANGEMENTS = 200        # gate orders kept, fewest slots first
PLACEMENT_TRIES = 100000  # steps of the gate-order search
WIRINGS = 10000           # wirings of one net tried for one gate order
WIRING_TRIES = 20000      # wirings of one net tried over every gate order of a cell
WIRED = 6                 # wired gate orders compared for their blocked met1 tracks
PIN_CHOICES = 3           # access squares tried for each pin
ROUTED_ORDERS = 6         # gate orders given to the grid router once the net shapes fail
ROUTER_ITERATIONS = 80    # rounds of negotiation for one gate order
ROUTER_ROUNDS = 200       # rounds of negotiation over every gate order of a cell


@dataclass
class Plan:
    """Where the engine put things, for views/paths.md."""
    slots: list
    contacted: dict = field(default_factory=dict)    # (row, column) -> node
    blocked: list = field(default_factory=list)      # inner met1 tracks that the cell's met1 blocks
    routed: bool = False                             # wired by the grid router


def gate_of(slot):
    placed = slot[0] or slot[1]
    return placed.device.gate


def is_split(slot):
    return slot[0] is not None and slot[1] is not None and slot[0].device.gate != slot[1].device.gate


def shared_node(model, slots, index, column, node, usage, gates):
    """A diffusion between two devices of one row whose node touches only those
    two, which goes without a contact."""
    inner = 0 < column < len(slots) and slots[column - 1][index] is not None and slots[column][index] is not None
    return inner and node not in model.ports and node not in gates and node not in RAILS.values() and \
        usage[node] == 2


def preference(model, slots):
    """Fewest contacted columns off the rails (the least drain capacitance),
    then the earlier stages to the left (so that a higher drive grows to the
    right of drive 1), then a rail at the left end, then the search's own order."""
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
    stage_of = {device.gate: index for index, stage in enumerate(model.function.all_stages)
                for network in (stage.pull_up, stage.pull_down) if network is not None
                for device in cell_model.devices_of(network)}
    return (len(loaded), tuple(stage_of.get(gate_of(slot), 0) for slot in slots), -rails_left)


def draw_cell(model):
    """The one drawing engine: a row of slots over the n and p bands, diffusion
    shared between neighbours, gates tied by poly bars, and li1 wiring in lanes
    on the met1 tracks. Among the wired gate orders of least width it keeps the
    one that blocks the fewest met1 tracks."""
    t, r = model.template, model.rules
    (n_low, n_high), (p_low, p_high) = bands(model)
    for device in model.transistors:
        require(device.width >= r.diff_width, model.name, f"{device.name} narrower than hvdifftap.14")
        require(device.length >= r.gate_length, model.name, f"{device.name} shorter than hvpoly.13")
        band = n_high - n_low if device.kind == "n" else p_high - p_low
        require(device.width <= band, model.name, f"{device.name} does not fit the {device.kind}diff band")
    # A higher drive tries first the orders that begin as drive 1 does, whose
    # pin columns it must keep, then any other.
    reference, reference_order = reference_access(model)
    candidates = []
    for prefix in ((reference_order, ()) if reference_order else ((),)):
        try:
            candidates += [slots for slots in placement.arrangements(
                model.transistors, ARRANGEMENTS, PLACEMENT_TRIES, model.function.split_gates, prefix)
                if slots not in candidates]
        except placement.PlacementError as error:
            failure = error
    if not candidates:
        raise LayoutError(f"{model.name}: {failure}")

    def differences(slots):
        return sum(index >= len(slots) or placement.gates_of(slots[index]) != gates for index, gates in
                   enumerate(reference_order))

    candidates.sort(key=lambda slots: (differences(slots),) + preference(model, slots))
    budget = wiring.Budget(WIRING_TRIES)
    failures, wired = [], []
    for index, slots in enumerate(candidates):
        if budget.left <= 0:
            break
        try:
            drawn = draw_arrangement(model, slots, (n_low, n_high), (p_low, p_high), reference, budget)
        except LayoutError as error:
            failures.append(str(error).removeprefix(f"{model.name}: "))
            continue
        wired.append((drawn.width, len(drawn.plan.blocked), index, drawn))
        if len(wired) == WIRED or not drawn.plan.blocked:
            break
    routed = []
    if not wired:
        # the fixed net shapes failed, so the grid router takes the best orders
        rounds = wiring.Budget(ROUTER_ROUNDS)
        for index, slots in enumerate(candidates[:ROUTED_ORDERS]):
            if rounds.left <= 0:
                break
            try:
                drawn = draw_arrangement(model, slots, (n_low, n_high), (p_low, p_high), reference, budget, rounds)
            except LayoutError as error:
                routed.append(str(error).removeprefix(f"{model.name}: "))
                continue
            wired.append((drawn.width, len(drawn.plan.blocked), index, drawn))
    if not wired:
        raise LayoutError(f"{model.name}: none of {len(failures)} gate orders could be wired within {WIRING_TRIES} "
                          f"wiring tries, nor {len(routed)} by the grid router; the first said: "
                          f"{failures[0] if failures else 'nothing'}; the router said: "
                          f"{routed[0] if routed else 'nothing'}")
    return min(wired, key=lambda entry: entry[:3])[3]


# Pin columns of drive 1 drawn with each function, supply and ratio, kept with
# the template and rules they were drawn from.
_drive_one = {}


def reference_ratio(model):
    """The ratio that drive 1 of the model's function and supply is drawn at:
    its recorded one where the sizing record holds it, since that is the cell
    of the library whose pins every drive keeps, else the model's own."""
    name = spec_loader.cell_name(model.function.name, 1, model.spec.supply)
    return record.recorded_ratio(f"uctox_hv__{name}") or model.ratio


def reference_access(model):
    """Access column of each pin and the gate order of the model's function at
    drive 1, at its reference ratio and the same supply, template and rules;
    none for drive 1 itself."""
    if model.drive == 1 or not (model.function.inputs or model.function.outputs):
        return {}, []
    ratio = reference_ratio(model)
    key = (model.function.name, model.spec.supply, ratio, id(model.template), id(model.rules))
    if key not in _drive_one:
        name = spec_loader.cell_name(model.function.name, 1, model.spec.supply)
        spec = spec_loader.Spec(name, model.function.name, 1, model.spec.supply, None)
        one = cell_model.CellModel(spec, model.template, model.rules, ratio)
        try:
            drawn = draw_cell(one)
            found = (drawn.access, [placement.gates_of(slot) for slot in drawn.plan.slots])
        except LayoutError as error:
            found = error
        _drive_one[key] = (found, model.template, model.rules)
    found = _drive_one[key][0]
    if isinstance(found, LayoutError):
        raise LayoutError(f"{model.name}: drive 1, whose pin columns it keeps, can't be drawn: "
                          f"{str(found).split(': ', 1)[1]}")
    return found


def slot_length(model):
    return max(device.length for device in model.transistors)


def is_stepped(slots, column):
    """A column between two devices of unequal width in one row, drawn with a step in its diffusion."""
    if column == 0 or column == len(slots):
        return False
    return any(slots[column - 1][row] is not None and slots[column][row] is not None and
               slots[column - 1][row].device.width != slots[column][row].device.width for row in (0, 1))


def gate_lefts(model, slots, end):
    """Left edge of each gate. A stepped column keeps the narrow device's poly at
    poly.4 from the wide diffusion and the wide gate at poly.7 from the step."""
    r = model.rules
    length = slot_length(model)
    plain = 2 * r.licon_to_gate + r.licon_size
    stepped = max(plain, r.poly_to_diff + r.source_drain_length)
    lefts = [side_clearance(model) + end + r.licon_size + r.licon_to_gate]
    for slot in range(1, len(slots)):
        lefts.append(lefts[-1] + length + (stepped if is_stepped(slots, slot) else plain))
    if model.function.inputs or model.function.outputs:
        return lefts

    # A cell without pins (a decap) is centred in its sites. With the spare
    # width all on the right, decap_12's n diffusion ended 0.205 um from its edge,
    # and beside a mirrored buf_4 (0.38 um) across fill_1 the two lay 1.065 um
    # apart. Magic's generated HVNTM then kept a gap of 0.695 um, just under
    # hvntm.2, because its close by 0.345 um only joins gaps of up to 0.69 um.
    t = model.template
    right = max(x1 for index in (0, 1) for *_, x1, _ in diffusion_extent(model, slots, index, lefts, end))
    spare = -(-(right + side_clearance(model)) // t.site_width) * t.site_width - right - side_clearance(model)
    shift = spare // 2 // t.grid * t.grid
    return [left + shift for left in lefts]


def strips(slots, index):
    """Runs of neighbouring devices of one row, each split where the width steps."""
    runs, run = [], []
    for slot in range(len(slots) + 1):
        placed = slots[slot][index] if slot < len(slots) else None
        if placed is not None and run and placed.device.width == slots[run[-1]][index].device.width:
            run.append(slot)
            continue
        if run:
            runs.append(run)
        run = [slot] if placed is not None else []
    return runs


def diffusion_extent(model, slots, index, lefts, end):
    """(first slot, last slot, x0, x1, width) of each diffusion rectangle of one row."""
    r = model.rules
    length = slot_length(model)
    rects = []
    for run in strips(slots, index):
        first, last = run[0], run[-1]
        width = slots[first][index].device.width
        before = slots[first - 1][index] if first > 0 else None
        after = slots[last + 1][index] if last + 1 < len(slots) else None
        # At a step the narrow diffusion runs on under the wide gate, and the
        # wide one stops at poly.4 from the narrow gate.
        if before is None:
            x0 = lefts[first] - r.licon_to_gate - r.licon_size - end
        elif width > before.device.width:
            x0 = lefts[first - 1] + length + r.poly_to_diff
        else:
            x0 = lefts[first - 1]
        if after is None:
            x1 = lefts[last] + length + r.licon_to_gate + r.licon_size + end
        elif width > after.device.width:
            x1 = lefts[last + 1] - r.poly_to_diff
        else:
            x1 = lefts[last + 1] + length
        rects.append((first, last, x0, x1, width))
    return rects


def cell_width(model, slots, end):
    lefts = gate_lefts(model, slots, end)
    right = max(x1 for index in (0, 1) for _, _, _, x1, _ in diffusion_extent(model, slots, index, lefts, end))
    site = model.template.site_width
    return -(-(right + side_clearance(model)) // site) * site


def end_enclosure(model, slots):
    """Diffusion past the contacts at a diffusion end: licon.5c's 0.06 um, or
    licon.5's 0.04 um with 0.06 um above and below where that saves a site."""
    r = model.rules
    if cell_width(model, slots, r.diff_encloses_licon) < cell_width(model, slots, r.diff_encloses_licon_end):
        return r.diff_encloses_licon
    return r.diff_encloses_licon_end


def gate_pads(model, slots, lefts, slot_y, contact_bottom):
    """Gate stripes, the poly bars between neighbours of one input and the pads
    on offer, as (net, pads) terminals. A split slot cuts its poly between the
    bands and contacts its n and p gates at opposite ends (split_gate)."""
    t, r = model.template, model.rules
    length = slot_length(model)
    half = r.licon_size // 2
    end = r.li_encloses_licon_end
    contact_top = contact_bottom + r.licon_size
    bar = (contact_bottom - r.poly_encloses_licon, contact_top + r.poly_encloses_licon)
    require(length >= r.licon_size + 2 * r.poly_encloses_licon, model.name, "gate too narrow for its contact")

    def pad_span(low, high, on_track=True):
        """li1 over a gate contact, grown over the nearest track's mcon square
        where on_track, and to li.6's area away from the p band."""
        bottom, top = low - end, high + end
        if on_track:
            track = t.nearest_track((low + high) // 2)
            bottom, top = min(bottom, track - r.mcon_size // 2), max(top, track + r.mcon_size // 2)
        while r.licon_size * (top - bottom) <= r.li_area:
            if on_track:
                top += t.grid
            else:
                bottom -= t.grid
        return bottom, top

    pad_bottom, pad_top = pad_span(contact_bottom, contact_top)
    stripes, terminals = [], []
    group = []
    for slot in range(len(slots) + 1):
        split = slot < len(slots) and is_split(slots[slot])
        if slot < len(slots) and not split:
            n, p = slots[slot]
            x = lefts[slot] + length // 2
            bottom = slot_y[("n", slot)][0] - r.poly_endcap if n is not None else bar[0]
            top = slot_y[("p", slot)][1] + r.poly_endcap if p is not None else bar[1]
            stripes.append((lefts[slot], bottom, lefts[slot] + length, top))
            if group and gate_of(slots[group[-1]]) == gate_of(slots[slot]):
                stripes.append((lefts[group[-1]] + length // 2, bar[0], x, bar[1]))
                group.append(slot)
                continue
        for part in contact_groups(group):
            pads = []
            for member in part:
                x = lefts[member] + length // 2
                pads.append((member, (x - half, pad_bottom, x + half, pad_top),
                             (x - half, contact_bottom, x + half, contact_top)))
            terminals.append(wiring.Terminal(gate_of(slots[group[0]]), (), tuple(pads)))
        group = [slot] if slot < len(slots) and not split else []
        if split:
            stripes_split, split_terminals = split_gate(model, slots[slot], lefts[slot], slot_y, slot,
                                                        contact_bottom, pad_span)
            stripes += stripes_split
            terminals += split_terminals
    return stripes, terminals


def contact_groups(group):
    """The slots of a poly-tied group taken two by two, each pair with one
    contact on either of its slots. A contact reaches its own finger and its
    neighbours within four squares of poly, but not a finger two slots away."""
    return [group[start:start + 2] for start in range(0, len(group), 2)]


def split_gate(model, slot_pair, left, slot_y, slot, contact_bottom, pad_span):
    """A slot whose n and p gates differ: the poly is cut between the bands and
    each gate is contacted at one end of the stripe, the n gate on the side
    where a diffusion beside the slot carries its net, so that its wire need
    not cross the other's."""
    r = model.rules
    length = slot_length(model)
    right = left + length
    n, p = slot_pair
    portion = r.licon_size + 2 * r.poly_encloses_licon_pair
    n_low, n_high = slot_y[("n", slot)]
    p_low, p_high = slot_y[("p", slot)]
    n_side = right - portion if n.device.gate in (n.right, p.right) else left
    p_side = left if n_side != left else right - portion
    inset = r.poly_encloses_licon_pair
    n_contact = (n_side + inset, contact_bottom, n_side + inset + r.licon_size, contact_bottom + r.licon_size)
    p_top = p_low - r.poly_licon_to_pdiff
    p_contact = (p_side + inset, p_top - r.licon_size, p_side + inset + r.licon_size, p_top)
    n_reach = n_contact[3] + r.poly_encloses_licon
    p_reach = p_contact[1] - r.poly_encloses_licon
    require(length >= 2 * portion + r.poly_space, model.name, "split gate too short for two contacts")
    require(p_reach - (n_high + r.poly_endcap) >= r.poly_space, model.name, "split gate contacts too close")
    require((p_low - r.poly_endcap) - n_reach >= r.poly_space, model.name, "split gate contacts too close")
    stripes = [
        (left, n_low - r.poly_endcap, right, n_high + r.poly_endcap),
        (n_side, n_low - r.poly_endcap, n_side + portion, n_reach),
        (left, p_low - r.poly_endcap, right, p_high + r.poly_endcap),
        (p_side, p_reach, p_side + portion, p_high + r.poly_endcap),
    ]
    terminals = []
    # The p gate's pad stays off the track above it, which would bring it
    # within li.3 of the rail columns of the p band.
    for placed, contact, on_track in ((n, n_contact, True), (p, p_contact, False)):
        bottom, top = pad_span(contact[1], contact[3], on_track)
        pad = (contact[0], bottom, contact[2], top)
        terminals.append(wiring.Terminal(placed.device.gate, (), ((slot, pad, contact),)))
    return stripes, terminals


def draw_arrangement(model, slots, n_band, p_band, reference, budget, routed=None):
    """One gate order drawn and wired, by the net shapes within budget, or
    with routed, a budget of rounds, by the grid router."""
    t, r = model.template, model.rules
    n_low, n_high = n_band
    p_low, p_high = p_band
    end = end_enclosure(model, slots)
    lefts = gate_lefts(model, slots, end)
    length = slot_length(model)

    def column_left(index, column):
        """Contacts stand at licon.11 from the gate on their left, or from the
        gate on their right where the row's diffusion starts."""
        if column == 0 or slots[column - 1][index] is None:
            return lefts[column] - r.licon_to_gate - r.licon_size
        return lefts[column - 1] + length + r.licon_to_gate

    count = len(slots)
    width = cell_width(model, slots, end)
    layout = Layout(model.name, width, t.height)
    frame(layout, model)
    plan = Plan(slots, routed=routed is not None)
    layout.plan = plan

    usage = placement.usage(model.transistors)
    gates = {device.gate for device in model.transistors}
    rail_li = t.rail_li_width // 2
    clear = rail_li + r.li_space + r.li_encloses_licon_end
    shapes = [wiring.Shape("VGND", (0, -rail_li, width, rail_li)),
              wiring.Shape("VPWR", (0, t.height - rail_li, width, t.height + rail_li))]
    terminals = []
    slot_y, column_y = {}, {}
    ends = set()

    # diffusion, stepped where neighbours of unequal width share a column; a
    # stepped column takes its contacts in the narrower band
    for index, kind in enumerate(("n", "p")):
        for first, last, x0, x1, height in diffusion_extent(model, slots, index, lefts, end):
            y = (n_low, n_low + height) if kind == "n" else (p_high - height, p_high)
            layout.add("diff", x0, y[0], x1, y[1])
            for slot in range(first, last + 1):
                slot_y[(kind, slot)] = y
            for column in range(first, last + 2):
                held = column_y.get((kind, column))
                if held is None or held[1] - held[0] > height:
                    column_y[(kind, column)] = y
            if first == 0 or slots[first - 1][index] is None:
                ends.add((kind, first))
            if last + 1 == count or slots[last + 1][index] is None:
                ends.add((kind, last + 1))

    # contact columns
    for index, kind in enumerate(("n", "p")):
        for column, node in enumerate(placement.columns(slots, kind)):
            if node is None:
                continue
            y = column_y[(kind, column)]
            if shared_node(model, slots, index, column, node, usage, gates):
                continue
            rail = node in RAILS.values()
            if rail and node != RAILS[kind]:
                raise LayoutError(f"{model.name}: {node} in the {kind} row has no rail to reach")
            inset = r.diff_encloses_licon_end if (kind, column) in ends and end < r.diff_encloses_licon_end \
                else r.diff_encloses_licon
            low = max(y[0] + inset, clear)
            high = min(y[1] - inset, t.height - clear)
            rows = contact_rows(low, high, r.licon_size, r.licon_space, t.grid)
            require(rows, model.name, f"no room for a contact in {kind} column {column}")
            left = column_left(index, column)
            contacts(layout, model, left, rows)
            plan.contacted[(kind, column)] = node
            strap_end = r.li_encloses_licon_end
            if rail:
                shapes.append(wiring.Shape(node, rail_strap(layout, model, left, rows, top=(kind == "p"))))
                continue
            rect = (left, rows[0] - strap_end, left + r.licon_size, rows[-1] + r.licon_size + strap_end)
            shapes.append(wiring.Shape(node, rect))
            terminals.append(wiring.Terminal(node, (rect,)))

    # gate stripes, poly bars and pads
    contact_bottom = n_high + r.poly_licon_to_diff
    p_bottoms = [y[0] for (kind, slot), y in slot_y.items() if kind == "p" and not is_split(slots[slot])]
    require(all(contact_bottom + r.licon_size + r.poly_licon_to_pdiff <= bottom for bottom in p_bottoms),
            model.name, "no room for the gate contacts")
    stripes, gate_terminals = gate_pads(model, slots, lefts, slot_y, contact_bottom)
    for stripe in stripes:
        layout.add("poly", *stripe)
    terminals += gate_terminals

    # wiring and pin access
    tracks = [t.met1_offset + k * t.met1_pitch for k in range(1, t.height // t.met1_pitch)]
    middle = (n_high + p_low) // 2
    tracks.sort(key=lambda y: (abs(y - middle), y))
    pin_columns = [t.pin_x(k) for k in range(width // t.site_width)]
    port_order = list(model.function.inputs + model.function.outputs)

    # A pin takes the free column nearest its own li1, except in a higher
    # drive, which keeps each pin on its column at drive 1.
    def nearest(placed):
        def order(columns, port):
            if port in reference:
                return [x for x in columns if x == reference[port]]
            own = [shape.rect for shape in placed if shape.net == port]
            return sorted(columns, key=lambda x: (min(max(0, rect[0] - x, x - rect[2]) for rect in own), x))
        return order

    spaces = {"li1": r.li_space, "met1": r.m1_space, "mcon": r.mcon_space}
    metal = (r.m1_encloses_mcon_end, r.m1_encloses_mcon)
    # Each pin holds room for the router's met2 via on its access tracks, not
    # only the mcon pad, so that no pin is boxed in between two met1 straps.
    landing = (r.via_size // 2 + r.m1_encloses_via_end, r.via_size // 2 + r.m1_encloses_via)

    half_rail = t.rail_width // 2
    rails = [(0, -half_rail, width, half_rail), (0, t.height - half_rail, width, t.height + half_rail)]
    inner = t.inner_tracks()
    most_blocked = len(inner) - t.free_met1_tracks

    def enough(rects, met1):
        points = pin_access.access_points(rects, met1 + rails, inner, pin_columns, r)
        return pin_access.on_one_line(points) >= t.access_points

    def pins_of(net, placed, pins):
        if net not in port_order:
            yield pins, []
            return
        taken = {(square[0] + square[2]) // 2 for _, _, square in pins.values()}
        offered = wiring.access(placed, net, taken, pin_columns, tracks, r.mcon_size // 2, spaces, landing,
                                nearest(placed), t.access_points, enough)
        for pin in itertools.islice(offered, PIN_CHOICES):
            x, y = (pin[2][0] + pin[2][2]) // 2, (pin[2][1] + pin[2][3]) // 2
            # Room is kept on every track of the bar that the pin adds, so that
            # a later net's strap can't take its second access point.
            added = {track for _, track in pin_access.access_points(list(pin[1]), [], inner, [x], r)} | {y}
            rooms = [wiring.Shape(net, (x - landing[0], track - landing[1], x + landing[0], track + landing[1]),
                                  "met1", drawn=False) for track in sorted(added)]
            yield dict(pins, **{net: pin}), [wiring.Shape(net, rect) for rect in pin[1]] + rooms

    def finish(placed, pins):
        met1 = [shape.rect for shape in placed if shape.layer == "met1" and shape.drawn]
        if len(pin_access.blocked_tracks(met1, inner, width, r)) > most_blocked:
            return False
        return all(enough(wiring.connected([shape.rect for shape in placed if shape.net == port and
                                            shape.layer == "li1"], pins[port][0]), met1)
                   for port in port_order)

    if routed is not None:
        def allowed(port):
            return [reference[port]] if port in reference else pin_columns

        columns = pin_columns + [(rect[0] + rect[2]) // 2 for terminal in terminals for rect in terminal.rects] + \
            [(pad[1][0] + pad[1][2]) // 2 for terminal in terminals for pad in terminal.pads]
        found = router.route(terminals, shapes, inner, r.licon_size // 2, spaces, metal, port_order, allowed, landing,
                             t.nearest_track, columns, finish, ROUTER_ITERATIONS, routed)
    else:
        found = wiring.route(terminals, shapes, tracks, r.licon_size // 2, spaces, metal, port_order, pins_of,
                             finish, (wiring.Budget(WIRINGS), budget))
    if found is None and routed is not None:
        raise LayoutError(f"{model.name}: the grid router found no wiring within {ROUTER_ITERATIONS} rounds with "
                          f"pins on the pin columns, {t.access_points} access points each and "
                          f"{t.free_met1_tracks} free met1 tracks")
    if found is None:
        raise LayoutError(f"{model.name}: no li1 wiring found with pins on the pin columns, "
                          f"{t.access_points} access points each and {t.free_met1_tracks} free met1 tracks")
    drawn = [shape for shape in found.shapes if shape.drawn]
    for shape in drawn:
        if shape.rect[2] - shape.rect[0] < width and shape.rect not in layout.shapes.get(shape.layer, []):
            layout.add(shape.layer, *shape.rect)
    for contact in found.contacts:
        layout.add("licon", *contact)
    for port in port_order:
        strip, _, square = found.pins[port]
        layout.access[port] = (square[0] + square[2]) // 2
        layout.pin(port, "li1", strip)
    errors = wiring.spacing_errors(drawn, spaces)
    require(not errors, model.name, f"wiring too close: {errors[:1]}")
    check_sides(layout, model)
    plan.blocked = pin_access.blocked_tracks([shape.rect for shape in drawn if shape.layer == "met1"], inner, width,
                                             r)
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
    """The cell drawn and checked for contact fill; a cell that can't be drawn
    fails in one line that names its spec file."""
    try:
        drawer = DRAWERS.get(model.function.name, draw_cell)
        if drawer is draw_cell and not model.transistors:
            raise LayoutError(f"{model.name}: the function {model.function.name} has no devices to draw")
        drawn = drawer(model)
        if drawn.shapes.get("diff") or drawn.shapes.get("tap"):
            contact_fill.check(drawn, model)
        if drawn.shapes.get("poly"):
            gate_contacts.check(drawn.shapes)
    except (LayoutError, contact_fill.ContactFillError, gate_contacts.GateContactError) as error:
        path = spec_loader.spec_path(model.name)
        shown = path.relative_to(spec_loader.ROOT) if path.is_relative_to(spec_loader.ROOT) else path
        raise LayoutError(f"{shown}: {error}") from None
    return drawn


def describe(model, drawn):
    """Gate order, contact columns and fingers of one drawn cell, in words."""
    plan = drawn.plan
    if plan is None:
        return "", "", "", "", "", "", ""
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
    blocked = f"{len(plan.blocked)} of {len(model.template.inner_tracks())}"
    squares = f"{gate_contacts.worst(drawn.shapes):.2f}"
    wiring_path = "grid router" if plan.routed else "net shapes"
    return ("<br>".join(orders), "<br>".join(contacted), fingers, wiring_path, blocked, squares,
            on_grid(model, drawn))


def on_grid(model, drawn):
    """Access points of each signal pin where a grid line crosses a met1 track."""
    t, r = model.template, model.rules
    li1 = drawn.shapes.get("li1", [])
    counts = []
    for pin in drawn.pins:
        if pin.name not in model.function.inputs + model.function.outputs:
            continue
        shape = wiring.connected(li1, pin.rect)
        points = pin_access.access_points(shape, drawn.shapes.get("met1", []), t.inner_tracks(),
                                          pin_access.grid_lines(t, drawn.width), r)
        counts.append(f"{pin.name} {len(points)}")
    return ", ".join(counts)


def band_split(cells, steps, load, held=()):
    """Total sites of the cells with the nwell edge moved by each step (nm), the
    unit nfet following the n band so that it stays one finger, and then by
    each held step with the unit nfet kept; load(cell, override) gives the
    cell model. Returns (step, bottom, unit nfet, sites, cells that can't be
    drawn there) rows and the row of the fewest sites among the edges where
    every cell is drawn, the present edge or else the lower on a tie."""
    template = load(cells[0], None).template
    rows = []
    for step, unit in [(step, template.w_n + step) for step in steps] + [(step, template.w_n) for step in held]:
        bottom = template.nwell_bottom + step
        override = {"nwell": {"bottom": bottom / 1000}, "devices": {"w_n": unit / 1000}}
        total, refused = 0, []
        for cell in cells:
            try:
                total += draw(load(cell, override)).width // template.site_width
            except (LayoutError, cell_model.ModelError):
                refused.append(cell)
        rows.append((step, bottom, unit, total, refused))
    drawn = [row for row in rows if not row[4]]
    if not drawn:
        raise LayoutError("no nwell edge of the study draws every cell")
    return rows, min(drawn, key=lambda row: (row[3], abs(row[0]), row[0], -row[2]))


def paths_table(models, refused=None):
    """The drawing paths view. With a refused list, a cell that can't be drawn is
    left out and its error kept there."""
    lines = [
        "<!-- generated by uctox.draw.layout (python -m uctox paths); do not edit -->",
        "# Drawing paths",
        "",
        "Each cell is drawn by one of two paths, PDKMaster with c4m-flexcell or gdstk. Slots run from left to "
        "right, a dash is a slot without a gate in that row, and contact columns are numbered from the left "
        "edge of the slots.",
        "",
        "| cell | path | gate order | contacted columns | fingers | wiring | blocked met1 tracks | poly squares to the "
        "farthest finger | access points on the grid | reason |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for model in models:
        path, reason = path_of(model.function.name)
        try:
            order, contacted, fingers, wiring_path, blocked, squares, access = describe(model, draw(model))
        except LayoutError as error:
            if refused is None:
                raise
            refused.append(str(error))
            continue
        lines.append(f"| {model.name} | {path} | {order} | {contacted} | {fingers} | {wiring_path} | {blocked} | "
                     f"{squares} | {access} | {reason} |")
    return "\n".join(lines) + "\n"


def to_gds(layout, path):
    library_of(layout).write_gds(str(path), timestamp=GDS_DATE)


def library_of(layout):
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
    return library
