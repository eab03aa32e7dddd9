from pathlib import Path

import pytest

from uctox.cell import model, rules, spec, template
from uctox.draw import gate_contacts, layout
from uctox.draw.gate_contacts import GateContactError

CASES = Path(__file__).parent / "cases" / "gate_contacts"

TEMPLATE = template.load()
RULES = rules.load()
DIFF = (-300, 0, 2300, 1000)


def stripe(x, licon_gap):
    """One 500 nm gate over DIFF, contacted licon_gap nm above the diffusion."""
    return {"poly": [(x, -130, x + 500, 1000 + licon_gap + 500)],
            "licon": [(x + 165, 1000 + licon_gap, x + 335, 1000 + licon_gap + 170)]}


def merged(*parts, diff=(DIFF,)):
    shapes = {"diff": list(diff)}
    for part in parts:
        for layer, rects in part.items():
            shapes.setdefault(layer, []).extend(rects)
    return shapes


def read_case(path):
    shapes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5 or not all(field.lstrip("-").isdigit() for field in fields[1:]):
            raise ValueError(f"{path.name} line {number}: garbled line {line!r}")
        shapes.setdefault(fields[0], []).append(tuple(int(field) for field in fields[1:]))
    return shapes


# Limit

@pytest.mark.parametrize("gap, squares", [(1995, 3.99), (2000, 4.0)])
def test_inside_the_limit_passes(gap, squares):
    shapes = merged(stripe(0, gap))
    assert gate_contacts.check(shapes) == [((0, 0, 500, 1000), pytest.approx(squares))]
    assert gate_contacts.worst(shapes) == pytest.approx(squares)


def test_one_grid_step_past_the_limit_fails():
    shapes = merged(stripe(0, 2005))
    assert gate_contacts.worst(shapes) == pytest.approx(4.01)
    with pytest.raises(GateContactError, match=r"\(0, 0, 500, 1000\) at 4\.01"):
        gate_contacts.check(shapes)


# Worst of two fingers

@pytest.mark.parametrize("order", [1, -1])
def test_worst_finger_found_in_either_order(order):
    near, far = stripe(0, 1000), stripe(1500, 2500)
    shapes = merged(*[near, far][::order])
    assert gate_contacts.finger_squares(shapes) == [((0, 0, 500, 1000), pytest.approx(2.0)),
                                                    ((1500, 0, 2000, 1000), pytest.approx(5.0))]
    assert gate_contacts.worst(shapes) == pytest.approx(5.0)
    with pytest.raises(GateContactError, match=r"^gate fingers over 4 squares: \(1500, 0, 2000, 1000\) at 5\.00$"):
        gate_contacts.check(shapes)


def test_bar_and_overlap_squares():
    # The path leaves the licon's right edge through the first stripe, where the poly
    # between the gates is 1000 nm high, then runs the 270 nm bar to the second stripe
    # and drops 300 nm to its diffusion: 165 / 1000 + 1000 / 270 + 50 / 1500 + 300 / 500.
    # The 50 nm from the licon down to the bar's edge is cheapest in the 1500 nm wide bar.
    shapes = {"diff": [(-300, 0, 2300, 1000), (-300, 2000, 2300, 3000)],
              "poly": [(0, -130, 500, 3130), (1500, -130, 2000, 3130), (250, 1300, 1750, 1570)],
              "licon": [(165, 1350, 335, 1520)]}
    result = dict(gate_contacts.finger_squares(shapes))
    assert result[(1500, 0, 2000, 1000)] == pytest.approx(165 / 1000 + 1000 / 270 + 50 / 1500 + 300 / 500)
    assert result[(0, 0, 500, 1000)] == pytest.approx(50 / 1500 + 300 / 500)


def test_tap_under_poly_is_not_a_gate():
    shapes = merged(stripe(0, 1000))
    shapes["tap"] = [(-300, 1500, 2300, 1800)]
    assert gate_contacts.worst(shapes) == pytest.approx(2.0)


# Garbled input

def test_unreached_finger_fails():
    far = stripe(1500, 1000)
    far["licon"] = []
    with pytest.raises(GateContactError, match=r"no gate contact reaches the finger at \(1500, 0, 2000, 1000\)"):
        gate_contacts.check(merged(stripe(0, 1000), far))


def test_licon_on_diffusion_is_not_a_gate_contact():
    shapes = merged(stripe(0, 1000))
    shapes["licon"] = [(-200, 400, -30, 570), (530, 400, 700, 570), (100, 800, 270, 970)]
    with pytest.raises(GateContactError, match="no gate contact"):
        gate_contacts.check(shapes)


@pytest.mark.parametrize("rect", [(500, 0, 500, 1000), (0, 1000, 500, 0), (0, 0, 500.0, 1000),
                                  (0, 0, 500), ("0", 0, 500, 1000), None])
def test_malformed_rectangle_fails(rect):
    shapes = merged(stripe(0, 1000))
    shapes["poly"].append(rect)
    with pytest.raises(GateContactError, match="malformed poly rectangle"):
        gate_contacts.check(shapes)


@pytest.mark.parametrize("poly", [None, []])
def test_missing_poly_fails(poly):
    shapes = merged(stripe(0, 1000))
    if poly is None:
        del shapes["poly"]
    else:
        shapes["poly"] = poly
    with pytest.raises(GateContactError, match="no poly drawn"):
        gate_contacts.check(shapes)


def test_poly_without_a_finger_fails():
    shapes = merged(stripe(0, 1000), diff=[(2000, 0, 3000, 1000)])
    with pytest.raises(GateContactError, match="no gate finger"):
        gate_contacts.worst(shapes)


def test_garbled_case_line_fails(tmp_path):
    case = tmp_path / "garbled.txt"
    case.write_text("poly 470 405 970\n")
    with pytest.raises(ValueError, match="garbled line"):
        read_case(case)


# inv_8 from the build

def test_inv_8_farthest_finger_by_hand():
    # One licon (635 to 805 nm, 1275 to 1445 nm) feeds eight 500 nm stripes through a
    # 270 nm bar at y 1225 to 1495 nm. The diffusions end at y 1085 nm (n) and start at
    # 2045 nm (p), so each stripe is 960 nm high between its two gates.
    #
    # The farthest finger is the p gate of the last stripe (5930 to 6430 nm).
    #   bar, 7 gaps of 280 nm between stripes:   7 * 280 / 270 = 7.259
    #   across stripes 2 to 7, 500 nm each:      6 * 500 / 960 = 3.125
    #   licon edge to the first stripe's edge:   (970 - 805) / 960 = 0.172
    #   licon top to the bar top, in the bar:    (1495 - 1445) / 780 = 0.064
    #   last stripe, bar to p diffusion:         (2045 - 1495) / 500 = 1.100
    #   total                                    11.72 squares
    #
    # The 20 squares counts the whole bar, 5.46 um from the first stripe's
    # centre to the last one's, at 0.27 um high. Where the bar crosses a stripe the
    # poly is 0.96 um high, and the least path takes that height.
    hand = 7 * 280 / 270 + 6 * 500 / 960 + 165 / 960 + 50 / 780 + 550 / 500
    assert hand == pytest.approx(11.72, abs=0.005)

    shapes = read_case(CASES / "inv_8.txt")
    result = gate_contacts.finger_squares(shapes)
    assert len(result) == 16
    assert max(result, key=lambda item: item[1])[0] == (5930, 2045, 6430, 3755)
    assert gate_contacts.worst(shapes) == pytest.approx(hand, rel=0.02)
    with pytest.raises(GateContactError, match="^gate fingers over 4 squares"):
        gate_contacts.check(shapes)


# Contact groups of the drawing engine

@pytest.mark.parametrize("group, parts", [
    ([], []),
    ([3], [[3]]),
    ([0, 1], [[0, 1]]),
    ([0, 1, 2], [[0, 1], [2]]),
    ([4, 5, 6, 7, 8], [[4, 5], [6, 7], [8]]),
])
def test_a_contact_for_every_two_slots(group, parts):
    assert layout.contact_groups(group) == parts


@pytest.mark.parametrize("drive", [1, 2, 3, 4, 5, 6, 7, 8])
def test_every_inverter_drive_keeps_its_fingers_within_four_squares(drive):
    cell = model.CellModel(spec.Spec(spec.cell_name("inv", drive, 3.3), "inv", drive, 3.3), TEMPLATE, RULES, 2.5)
    assert gate_contacts.worst(layout.draw(cell).shapes) <= gate_contacts.LIMIT
