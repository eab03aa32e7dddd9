import copy

import pytest

from uctox.cell import model
from uctox.draw import contact_fill, layout
from uctox.draw.contact_fill import ContactFillError


@pytest.fixture(scope="module")
def inverter():
    cell = model.load("uctox_hv__inv_1")
    return cell, layout.draw(cell)


@pytest.fixture(scope="module")
def tap():
    cell = model.load("uctox_hv__tapvpwrvgnd_1")
    return cell, layout.draw(cell)


def without(drawn, layer, rect):
    changed = copy.deepcopy(drawn)
    changed.shapes[layer].remove(rect)
    return changed


def test_drawn_cells_are_full(inverter, tap):
    for cell, drawn in (inverter, tap):
        regions = contact_fill.check(drawn, cell)
        assert all(len(region.contacts) == contact_fill.most(region.rect, cell.rules) for region in regions)
    counts = sorted(len(region.contacts) for region in contact_fill.check(inverter[1], inverter[0]))
    assert counts == [1, 1, 1, 4, 4]


def test_one_contact_short_in_one_diffusion_fails(inverter):
    cell, drawn = inverter
    pdiff = max(drawn.shapes["diff"], key=lambda rect: rect[1])
    column = [rect for rect in drawn.shapes["licon"] if contact_fill.inside(rect, pdiff)]
    short = without(drawn, "licon", column[0])
    with pytest.raises(ContactFillError, match=r"diffusion .* holds 3 licons where 4 fit"):
        contact_fill.check(short, cell)


def test_contacts_stacked_on_one_spot_count_once(inverter):
    cell, drawn = inverter
    stacked = copy.deepcopy(drawn)
    pdiff = max(drawn.shapes["diff"], key=lambda rect: rect[1])
    column = [rect for rect in drawn.shapes["licon"] if contact_fill.inside(rect, pdiff) and rect[0] < 500]
    for rect in column[1:]:
        stacked.shapes["licon"].remove(rect)
        stacked.shapes["licon"].append(column[0])
    with pytest.raises(ContactFillError, match="holds 1 licon where 4 fit"):
        contact_fill.check(stacked, cell)


def test_missing_layers_fail(inverter):
    cell, drawn = inverter
    no_licon = copy.deepcopy(drawn)
    del no_licon.shapes["licon"]
    with pytest.raises(ContactFillError, match="no licon layer"):
        contact_fill.check(no_licon, cell)
    no_diffusion = copy.deepcopy(drawn)
    del no_diffusion.shapes["diff"]
    with pytest.raises(ContactFillError, match="no diff or tap layer"):
        contact_fill.check(no_diffusion, cell)


def test_empty_regions_fail(inverter):
    cell, drawn = inverter
    flat = copy.deepcopy(drawn)
    ndiff = min(flat.shapes["diff"], key=lambda rect: rect[1])
    flat.shapes["diff"].append((ndiff[0], ndiff[1], ndiff[2], ndiff[1]))
    with pytest.raises(ContactFillError, match="empty diff rectangle"):
        contact_fill.check(flat, cell)

    # the source end cut back until no licon fits beside the gate
    narrow = copy.deepcopy(drawn)
    index = narrow.shapes["diff"].index(ndiff)
    narrow.shapes["diff"][index] = (ndiff[0] + 100, ndiff[1], ndiff[2], ndiff[3])
    with pytest.raises(ContactFillError, match="lies outside its diffusion region"):
        contact_fill.check(narrow, cell)


def tap_layout(cell, tap_height, rows):
    rules = cell.rules
    drawn = layout.Layout("tap_case", 960, cell.template.height)
    bottom = 400
    drawn.shapes["tap"] = [(335, bottom, 625, bottom + tap_height)]
    first = bottom + rules.tap_encloses_licon_end
    step = rules.licon_size + rules.licon_space
    drawn.shapes["licon"] = [(395, first + index * step, 565, first + index * step + rules.licon_size)
                             for index in range(rows)]
    drawn.shapes["li1"] = [(395, 300, 565, bottom + tap_height)]
    return drawn


def test_tap_just_past_the_second_contact(inverter):
    cell = inverter[0]
    rules = cell.rules
    two = 2 * rules.licon_size + rules.licon_space + 2 * rules.tap_encloses_licon_end
    contact_fill.check(tap_layout(cell, two - cell.template.grid, 1), cell)
    with pytest.raises(ContactFillError, match="holds 1 licon where 2 fit"):
        contact_fill.check(tap_layout(cell, two, 1), cell)
    contact_fill.check(tap_layout(cell, two, 2), cell)


def gate_layout(cell, pad, contacts):
    drawn = layout.Layout("gate_case", 1440, cell.template.height)
    drawn.shapes["diff"] = [(185, 535, 1255, 1085)]
    drawn.shapes["poly"] = [(470, 405, 970, 1215), (300, 1215, 1140, 1900)]
    drawn.shapes["li1"] = [(245, -85, 415, 975), (1025, 645, 1285, 1200), pad]
    drawn.shapes["licon"] = [(245, 725, 415, 895), (1025, 725, 1195, 895)] + contacts
    return drawn


@pytest.mark.parametrize("across", [False, True])
def test_gate_pad_in_either_orientation(inverter, across):
    cell = inverter[0]
    size, space, end = cell.rules.licon_size, cell.rules.licon_space, cell.rules.li_encloses_licon_end
    if across:
        # li1 end enclosure left and right, two licons fit in y
        pad = (600 - end, 1300, 600 + size + end, 1300 + 2 * size + space)
        pair = [(600, 1300, 600 + size, 1300 + size), (600, 1300 + size + space, 600 + size, 1300 + 2 * size + space)]
    else:
        # li1 end enclosure above and below, two licons fit in x
        pad = (530, 1300 - end, 530 + 2 * size + space, 1300 + size + end)
        pair = [(530, 1300, 530 + size, 1300 + size), (530 + size + space, 1300, 530 + 2 * size + space, 1300 + size)]
    contact_fill.check(gate_layout(cell, pad, pair), cell)
    with pytest.raises(ContactFillError, match="gate .* holds 1 licon where 2 fit"):
        contact_fill.check(gate_layout(cell, pad, pair[:1]), cell)


def test_uncontacted_node_between_gates_passes_but_an_open_end_fails(inverter):
    cell = inverter[0]
    drawn = layout.Layout("stack_case", 2400, cell.template.height)
    drawn.shapes["diff"] = [(185, 535, 1735, 1085)]
    drawn.shapes["poly"] = [(470, 405, 970, 1215), (1180, 405, 1680, 1215)]
    drawn.shapes["li1"] = [(245, -85, 415, 975)]
    drawn.shapes["licon"] = [(245, 725, 415, 895)]
    with pytest.raises(ContactFillError, match=r"diffusion \(1680, 535, 1735, 1085\) holds no licon"):
        contact_fill.check(drawn, cell)
    drawn.shapes["diff"] = [(185, 535, 1965, 1085)]
    drawn.shapes["li1"].append((1735, 645, 1905, 975))
    drawn.shapes["licon"].append((1735, 725, 1905, 895))
    kinds = [(region.kind, len(region.contacts)) for region in contact_fill.check(drawn, cell)]
    assert kinds == [("diffusion", 1), ("diffusion", 0), ("diffusion", 1)]


def test_stray_licon_fails(inverter):
    cell, drawn = inverter
    stray = copy.deepcopy(drawn)
    stray.shapes["licon"].append((1260, 2500, 1430, 2670))
    with pytest.raises(ContactFillError, match="lies in no diffusion, tap or gate pad"):
        contact_fill.check(stray, cell)


@pytest.fixture(scope="module")
def buffer():
    cell = model.load("uctox_hv__buf_2")
    return cell, layout.draw(cell)


def stepped_column(drawn):
    """The licons of the n row's stepped column, where the first stage's 0.42 um
    nfet meets the output stage's 0.55 um one at VGND: those on both n diffusions."""
    ndiff = [rect for rect in drawn.shapes["diff"] if rect[3] < 1500]
    return [rect for rect in drawn.shapes["licon"] if all(contact_fill.overlaps(rect, diff) for diff in ndiff)]


def test_a_stepped_column_is_one_region_with_the_narrow_band_full(buffer):
    cell, drawn = buffer
    contact_fill.check(drawn, cell)
    column = stepped_column(drawn)
    assert len(column) == 1
    # the wide band past the narrow one holds no licon, so one moved up into it fails
    raised = copy.deepcopy(drawn)
    x0, y0, x1, y1 = column[0]
    raised.shapes["licon"] = [rect for rect in drawn.shapes["licon"] if rect != column[0]] + \
        [(x0, y0 + 130, x1, y1 + 130)]
    with pytest.raises(ContactFillError, match="lies outside"):
        contact_fill.check(raised, cell)


def test_an_end_column_may_take_the_directional_enclosure():
    cell = model.load("uctox_hv__decap_4")
    drawn = layout.draw(cell)
    left = min(drawn.shapes["diff"])
    end = [rect for rect in drawn.shapes["licon"] if rect[0] - left[0] == cell.rules.diff_encloses_licon]
    assert end and all(rect[1] - left[1] >= cell.rules.diff_encloses_licon_end for rect in end
                       if contact_fill.inside(rect, left))
    contact_fill.check(drawn, cell)
    # 5 nm nearer the end than licon.5 allows lies outside every region
    nearer = copy.deepcopy(drawn)
    nearer.shapes["licon"] = [(x0 - 5, y0, x1 - 5, y1) if (x0, y0, x1, y1) in end else (x0, y0, x1, y1)
                              for x0, y0, x1, y1 in drawn.shapes["licon"]]
    with pytest.raises(ContactFillError, match="lies outside"):
        contact_fill.check(nearer, cell)
