import pytest

from uctox.cell import model
from uctox.draw import layout, placement, wiring
from uctox.draw.wiring import Shape

SPACES = {"li1": 170, "met1": 140, "mcon": 190}


@pytest.mark.parametrize("layer", sorted(SPACES))
def test_spacing_just_past_each_rule(layer):
    space = SPACES[layer]
    left = Shape("A", (0, 0, 170, 500), layer)
    assert wiring.clash(Shape("B", (170 + space, 0, 340 + space, 500), layer), [left], SPACES) is None
    assert wiring.clash(Shape("B", (170 + space - 5, 0, 340 + space, 500), layer), [left], SPACES) == left


def test_spacing_at_a_corner_is_euclidean():
    corner = Shape("A", (0, 0, 170, 170))
    # 120 nm across and 120 nm up is 169.7 nm apart, under li.3
    assert wiring.clash(Shape("B", (290, 290, 460, 460)), [corner], SPACES) == corner
    assert wiring.clash(Shape("B", (295, 295, 465, 465)), [corner], SPACES) is None


def test_other_layers_do_not_clash():
    li1 = Shape("A", (0, 0, 170, 500), "li1")
    assert wiring.clash(Shape("B", (0, 0, 170, 500), "met1"), [li1], SPACES) is None


def test_touching_nets_short_but_one_net_joins():
    first = Shape("A", (0, 0, 170, 500))
    assert wiring.clash(Shape("B", (170, 0, 340, 500)), [first], SPACES) == first
    assert wiring.clash(Shape("A", (170, 0, 340, 500)), [first], SPACES) is None


def test_a_notch_in_one_net_is_caught():
    first = Shape("A", (0, 0, 170, 500))
    assert wiring.clash(Shape("A", (270, 0, 440, 500)), [first], SPACES) == first


@pytest.mark.parametrize("order", [1, -1])
def test_a_gap_in_one_net_is_a_notch_unless_filled(order):
    arms = [Shape("A", (0, 0, 170, 500)), Shape("A", (270, 300, 440, 800))]
    assert wiring.notch(arms[::order], SPACES)
    # a lane over the facing stretch fills the gap, as a wire's union is drawn
    lane = Shape("A", (0, 300, 440, 500))
    assert wiring.notch((arms + [lane])[::order], SPACES) is None
    # a lane 5 nm short of the facing stretch leaves a notch
    short = Shape("A", (0, 305, 440, 500))
    assert wiring.notch((arms + [short])[::order], SPACES)


def test_spacing_errors_in_both_orders():
    near = [Shape("A", (0, 0, 170, 500)), Shape("B", (300, 0, 470, 500))]
    assert len(wiring.spacing_errors(near, SPACES)) == 1
    assert len(wiring.spacing_errors(list(reversed(near)), SPACES)) == 1
    assert wiring.spacing_errors([Shape("A", (0, 0, 170, 500)), Shape("B", (340, 0, 510, 500))], SPACES) == []


def access(placed, enough=lambda rects, met1: True, tracks=(1295,)):
    return list(wiring.access(placed, "A", set(), [720], list(tracks), 85, SPACES, (145, 115),
                              lambda xs, port: xs, 2, enough))


def test_access_square_keeps_clear_of_metal():
    pad = Shape("A", (635, 1195, 805, 1530))
    square = (635, 1210, 805, 1380)
    assert access([pad])[0] == (square, (square,), square)
    # met1 of another net 140 nm from the landing leaves room, 135 nm does not
    assert access([pad, Shape("B", (0, 1295 + 115 + 140, 2000, 1800), "met1")])
    assert access([pad, Shape("B", (0, 1295 + 115 + 135, 2000, 1800), "met1")]) == []


def test_a_pin_short_of_access_points_gets_a_bar_over_two_tracks():
    pad = Shape("A", (635, 1195, 805, 1530))
    offered = access([pad], enough=lambda rects, met1: False, tracks=(1295, 1665))
    assert offered == [((635, 1210, 805, 1750), ((635, 1210, 805, 1750),), (635, 1210, 805, 1380))]
    # with the upper track taken by another net's met1 there is no bar
    strap = Shape("B", (0, 1665 - 115 - 140 + 5, 2000, 1800), "met1")
    assert access([pad, strap], enough=lambda rects, met1: False, tracks=(1295, 1665)) == []


def test_access_fails_for_a_port_without_li1():
    assert access([]) == []


def test_arrangements_take_the_fewest_slots():
    inverter = model.load("uctox_hv__inv_4")
    found = placement.arrangements(inverter.transistors, 50, 10000)
    assert {len(slots) for slots in found} == {4}
    conb = model.load("uctox_hv__conb_1")
    found = placement.arrangements(conb.transistors, 50, 10000)
    # HI and LO can't share a stripe, so each device takes a slot of its own
    assert {len(slots) for slots in found} == {2}
    assert all((n is None) != (p is None) for slots in found for n, p in slots)


def test_arrangement_search_stops_at_its_count_of_steps():
    a21oi = model.load("uctox_hv__a21oi_1")
    assert placement.arrangements(a21oi.transistors, 1, 100)
    with pytest.raises(placement.PlacementError, match="within 5 search steps"):
        placement.arrangements(a21oi.transistors, 1, 5)


def test_split_slots_only_where_the_function_allows():
    conb = model.load("uctox_hv__conb_1")
    found = placement.arrangements(conb.transistors, 50, 10000, split=True)
    assert {len(slots) for slots in found} == {1}


def test_a_tapered_stack_shares_its_inner_node_across_the_step():
    nand = model.load("uctox_hv__nand2_1")
    found = placement.arrangements(nand.transistors, 50, 10000)
    steps = [(slots[index][0], slots[index + 1][0]) for slots in found for index in range(len(slots) - 1)
             if None not in (slots[index][0], slots[index + 1][0])
             and slots[index][0].device.width != slots[index + 1][0].device.width]
    assert steps and all(left.right not in {"VGND", "VPWR", "Y"} for left, right in steps)
    assert min(len(slots) for slots in found) == 2
    drawn = layout.draw(nand)
    assert drawn.width == 5 * nand.template.site_width


def test_wiring_stops_when_its_budget_runs_out():
    # the lane on the first track runs into net B, so the second wiring tried is the first that fits
    terminals = [wiring.Terminal("A", ((0, 0, 170, 700),)), wiring.Terminal("A", ((1000, 0, 1170, 700),))]
    fixed = [Shape("B", (400, 100, 700, 300))]

    def pins_of(net, placed, pins):
        yield pins, []

    def route(tries):
        return wiring.route(terminals, fixed, [250, 600], 85, SPACES, (60, 30), [], pins_of,
                            lambda placed, pins: True, (wiring.Budget(tries),))

    assert route(2) is not None
    assert route(1) is None


def test_a_piece_within_its_own_column_height_grows_to_meet_it():
    # the output column ends 40 nm short of the bar on the pin's grid line,
    # which a bar of its own would leave as a notch
    column = (1990, 645, 2160, 3775)
    bar = (2200, 1210, 2370, 1750)
    assert wiring.join("X", [column], [Shape("X", column)], SPACES, bar, 85) == ((1990, 1210, 2370, 1750),)


def test_a_piece_past_its_own_column_height_does_not_grow():
    column = (1990, 1300, 2160, 3775)
    bar = (2200, 1210, 2370, 1750)
    assert wiring.join("X", [column], [Shape("X", column)], SPACES, bar, 85) is None
