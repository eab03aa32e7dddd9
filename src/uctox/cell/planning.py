"""Diffusion bands and long-gate slots of a cell, which the cell model sizes its fingers by."""


class LayoutError(Exception):
    pass


def require(condition, cell, message):
    if not condition:
        raise LayoutError(f"{cell}: {message}")


def bands(model):
    """The n and p diffusion bands left inside the implant and well edges."""
    t, r = model.template, model.rules
    n_low = max(r.tip_space // 2 + r.tip_encloses_ndiff, r.implant_space // 2 + r.implant_encloses_diff)
    n_high = t.nwell_bottom - r.nwell_to_ndiff
    p_low = t.nwell_bottom + r.nwell_encloses_pdiff
    p_high = t.height - r.implant_space // 2 - r.implant_encloses_diff
    if model.function.split_gates:
        # a split slot's p gate contact stands above the n gate's end cap
        reach = n_high + r.poly_endcap + r.poly_space + r.poly_encloses_licon + r.licon_size + r.poly_licon_to_pdiff
        p_low = max(p_low, reach)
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


def long_gates(model):
    """Slot count and gate length of a cell that fills its width in sites with long
    gates: as many gates of the template's decap length as fit, stretched to fill,
    with licon.5's end enclosure (the layout's end_enclosure takes it where it saves a site)."""
    t, r = model.template, model.rules
    available = (model.drive * t.site_width - 2 * side_clearance(model) - 2 * r.diff_encloses_licon -
                 r.licon_size)
    column = 2 * r.licon_to_gate + r.licon_size
    count = available // (t.decap_length + column)
    require(count >= 1, model.name, f"{model.drive} sites hold no gate of {t.decap_length} nm")
    length = (available // count - column) // t.width_grid * t.width_grid
    return count, length
