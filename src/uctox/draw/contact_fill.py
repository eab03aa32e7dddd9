"""Contact fill: every contacted diffusion, tap and gate region holds as many
licons as fit under the rule table's size, spacing and enclosure."""
from dataclasses import dataclass


class ContactFillError(Exception):
    pass


@dataclass
class Region:
    kind: str          # "diffusion", "tap" or "gate"
    where: tuple       # the drawn shape the region lies in
    rect: tuple        # where a licon may stand
    contacts: list
    may_be_empty: bool = False
    gate_left: bool = False    # a diffusion piece with a gate at its left end
    gate_right: bool = False


def fits(low, high, size, space):
    if high - low < size:
        return 0
    return (high - low + space) // (size + space)


def most(rect, rules):
    x0, y0, x1, y1 = rect
    return fits(x0, x1, rules.licon_size, rules.licon_space) * fits(y0, y1, rules.licon_size, rules.licon_space)


def inside(inner, outer):
    return inner[0] >= outer[0] and inner[1] >= outer[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def distinct(rects):
    """Overlapping licons merged into one, as the mask would print them."""
    groups = []
    for rect in sorted(set(rects)):
        joined = [group for group in groups if overlaps(group, rect)]
        for group in joined:
            groups.remove(group)
        for group in joined:
            rect = (min(rect[0], group[0]), min(rect[1], group[1]), max(rect[2], group[2]), max(rect[3], group[3]))
        groups.append(rect)
    return groups


def shapes(layout, layer, needed=True):
    rects = layout.shapes.get(layer)
    if not rects:
        if needed:
            raise ContactFillError(f"{layout.name}: no {layer} layer")
        return []
    for rect in rects:
        if rect[2] <= rect[0] or rect[3] <= rect[1]:
            raise ContactFillError(f"{layout.name}: empty {layer} rectangle {rect}")
    return rects


def rail_keepout(layout, model, column, li1):
    """Low and high y a diffusion column may reach. A column whose li1 runs into
    a rail strap joins that rail; any other keeps li.3 and li.5 from the strap."""
    t, r = model.template, model.rules
    half = t.rail_li_width // 2
    clear = half + r.li_space + r.li_encloses_licon_end
    low, high = clear, layout.height - clear
    for rect in li1:
        if rect[0] < column[2] and column[0] < rect[2] and rect[1] <= column[1] and rect[3] >= column[3]:
            if rect[1] <= half:
                low = None
            if rect[3] >= layout.height - half:
                high = None
    return low, high


def diffusion_regions(layout, model, diff, poly, li1, licons):
    """The pieces of one diffusion rectangle between its gates. licon.5c asks
    0.06 um on one pair of sides, so an end piece may hold its contacts 0.04 um
    from the end where they keep 0.06 um above and below."""
    r = model.rules
    cuts = sorted((rect[0], rect[2]) for rect in poly if overlaps(rect, diff))
    edges = [(diff[0], None)] + [(left, right) for left, right in cuts] + [(None, diff[2])]
    regions = []
    for (_, start), (end, _) in zip(edges, edges[1:]):
        at_left = start is None
        at_right = end is None
        x0 = diff[0] if at_left else start
        x1 = diff[2] if at_right else end
        if x1 <= x0:
            continue
        segment = (x0, diff[1], x1, diff[3])
        found = [rect for rect in licons if overlaps(rect, segment)]
        keep_low = keep_high = None
        if found:
            column = (min(c[0] for c in found), min(c[1] for c in found), max(c[2] for c in found),
                      max(c[3] for c in found))
            keep_low, keep_high = rail_keepout(layout, model, column, li1)
        choices = []
        for end_inset, side_inset in ((r.diff_encloses_licon_end, r.diff_encloses_licon),
                                      (r.diff_encloses_licon, r.diff_encloses_licon_end)):
            if choices and not (at_left or at_right):
                break
            left = diff[0] + end_inset if at_left else start + r.licon_to_gate
            right = diff[2] - end_inset if at_right else end - r.licon_to_gate
            low, high = diff[1] + side_inset, diff[3] - side_inset
            low = low if keep_low is None else max(low, keep_low)
            high = high if keep_high is None else min(high, keep_high)
            choices.append((left, low, right, high))
        holding = [rect for rect in choices if all(inside(c, rect) for c in found)]
        rect = max(holding, key=lambda choice: most(choice, r)) if holding else choices[0]
        regions.append(Region("diffusion", segment, rect, found, may_be_empty=not at_left and not at_right,
                              gate_left=not at_left, gate_right=not at_right))
    return regions


def joined(regions):
    """Diffusion pieces of different rectangles that overlap, as where a wide and
    a narrow device share a stepped column, taken as one region each."""
    groups = []
    for region in regions:
        touching = [group for group in groups if any(overlaps(region.where, other.where) for other in group)]
        for group in touching:
            groups.remove(group)
        groups.append([region] + [other for group in touching for other in group])
    return groups


def tap_region(model, tap, licons):
    r = model.rules
    rect = (tap[0] + r.diff_encloses_licon, tap[1] + r.tap_encloses_licon_end,
            tap[2] - r.diff_encloses_licon, tap[3] - r.tap_encloses_licon_end)
    return Region("tap", tap, rect, [c for c in licons if overlaps(c, tap)])


def gate_regions(layout, model, poly, li1, diffusions, licons):
    """A gate contact stands where its li1 pad lands on poly, clear of every
    diffusion. li.5 asks 0.08 um on one pair of sides, so the region is taken in
    whichever orientation holds the pad's contacts."""
    r = model.rules
    pdiff = [rect for rect in diffusions if any(overlaps(rect, p) for p in layout.shapes.get("psdm", []))]
    regions = []
    groups = {}
    for contact in licons:
        stripe = next((rect for rect in poly if inside(contact, rect)), None)
        pad = next((rect for rect in li1 if inside(contact, rect)), None)
        if stripe is None or pad is None:
            raise ContactFillError(f"{layout.name}: licon {contact} lies in no diffusion, tap or gate pad")
        groups.setdefault((stripe, pad), []).append(contact)
    for (stripe, pad), found in groups.items():
        low = max(stripe[1], pad[1])
        high = min(stripe[3], pad[3])
        centre = (found[0][1] + found[0][3]) // 2
        for diff in diffusions:
            if diff[0] < stripe[2] and stripe[0] < diff[2]:
                spacing = r.poly_licon_to_pdiff if diff in pdiff else r.poly_licon_to_diff
                if diff[3] <= centre:
                    low = max(low, diff[3] + spacing)
                elif diff[1] >= centre:
                    high = min(high, diff[1] - spacing)
        x0 = max(stripe[0] + r.poly_encloses_licon, pad[0])
        x1 = min(stripe[2] - r.poly_encloses_licon, pad[2])
        y0 = max(low, stripe[1] + r.poly_encloses_licon)
        y1 = min(high, stripe[3] - r.poly_encloses_licon)
        end = r.li_encloses_licon_end
        choices = [(x0, max(y0, pad[1] + end), x1, min(y1, pad[3] - end)),
                   (max(x0, pad[0] + end), y0, min(x1, pad[2] - end), y1)]
        holding = [rect for rect in choices if all(inside(c, rect) for c in found)]
        rect = max(holding, key=lambda choice: most(choice, r)) if holding else choices[0]
        regions.append(Region("gate", stripe, rect, found))
    return regions


def check(layout, model):
    """Raise ContactFillError unless every contacted region is full."""
    r = model.rules
    licons = distinct(shapes(layout, "licon"))
    diffusions = shapes(layout, "diff", needed=False)
    taps = shapes(layout, "tap", needed=False)
    if not diffusions and not taps:
        raise ContactFillError(f"{layout.name}: no diff or tap layer")
    poly = shapes(layout, "poly", needed=bool(diffusions))
    li1 = shapes(layout, "li1")

    pieces = []
    for diff in diffusions:
        pieces += diffusion_regions(layout, model, diff, poly, li1, licons)
    groups = joined(pieces)
    for tap in taps:
        groups.append([tap_region(model, tap, licons)])
    claimed = {contact for group in groups for region in group for contact in region.contacts}
    groups += [[region] for region in
               gate_regions(layout, model, poly, li1, diffusions, [c for c in licons if c not in claimed])]

    for group in groups:
        kind = group[0].kind
        where = group[0].where if len(group) == 1 else tuple(region.where for region in group)
        found = sorted({contact for region in group for contact in region.contacts})
        count = len(found)
        if not count:
            inner = any(region.gate_left for region in group) and any(region.gate_right for region in group)
            if inner or all(region.may_be_empty for region in group):
                continue
            raise ContactFillError(f"{layout.name}: {kind} {where} holds no licon")
        for contact in found:
            if not any(inside(contact, region.rect) for region in group):
                raise ContactFillError(f"{layout.name}: licon {contact} lies outside its {kind} region "
                                       f"{group[0].rect}")
        fit = max(most(region.rect, r) for region in group)
        if count < fit:
            raise ContactFillError(f"{layout.name}: {kind} {where} holds {count} licon"
                                   f"{'s' if count != 1 else ''} where {fit} fit")
    return [region for group in groups for region in group]
