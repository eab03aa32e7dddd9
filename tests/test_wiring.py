import pytest

from uctox import layout, model, placement, wiring
from uctox.wiring import Shape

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


def test_spacing_errors_in_both_orders():
    near = [Shape("A", (0, 0, 170, 500)), Shape("B", (300, 0, 470, 500))]
    assert len(wiring.spacing_errors(near, SPACES)) == 1
    assert len(wiring.spacing_errors(list(reversed(near)), SPACES)) == 1
    assert wiring.spacing_errors([Shape("A", (0, 0, 170, 500)), Shape("B", (340, 0, 510, 500))], SPACES) == []


def test_access_square_keeps_clear_of_metal():
    pad = Shape("A", (635, 1195, 805, 1530))
    columns = [720]
    tracks = [1295]
    landing = (145, 115)
    found = wiring.access([pad], ["A"], columns, tracks, 85, SPACES, landing, lambda xs, port: xs)
    assert found == {"A": ((635, 1210, 805, 1380), (635, 1210, 805, 1380))}
    # met1 of another net 140 nm from the landing leaves room, 135 nm does not
    strap = Shape("B", (0, 1295 + 115 + 140, 2000, 1800), "met1")
    assert wiring.access([pad, strap], ["A"], columns, tracks, 85, SPACES, landing, lambda xs, port: xs)
    strap = Shape("B", (0, 1295 + 115 + 135, 2000, 1800), "met1")
    assert wiring.access([pad, strap], ["A"], columns, tracks, 85, SPACES, landing, lambda xs, port: xs) is None


def test_access_fails_for_a_port_without_li1():
    assert wiring.access([], ["A"], [720], [1295], 85, SPACES, (145, 115), lambda xs, port: xs) is None


def test_arrangements_take_the_fewest_slots():
    inverter = model.load("uctox_hv__inv_4")
    found = placement.arrangements(inverter.transistors, 50)
    assert {len(slots) for slots in found} == {4}
    conb = model.load("uctox_hv__conb_1")
    found = placement.arrangements(conb.transistors, 50)
    # HI and LO can't share a stripe, so each device takes a slot of its own
    assert {len(slots) for slots in found} == {2}
    assert all((n is None) != (p is None) for slots in found for n, p in slots)


def test_columns_refuse_a_broken_diffusion():
    inverter = model.load("uctox_hv__inv_1")
    n = next(device for device in inverter.transistors if device.kind == "n")
    slots = [(placement.Placed(n, "VGND", "Y"), None), (placement.Placed(n, "VGND", "Y"), None)]
    with pytest.raises(placement.PlacementError, match="joins Y and VGND"):
        placement.columns(slots, "n")


def test_every_central_cell_is_wired_apart():
    for cell in ("inv_1", "inv_4", "buf_2", "a21oi_1", "conb_1"):
        drawn = layout.draw(model.load(f"uctox_hv__{cell}"))
        shapes = [Shape("?", rect, layer) for layer in ("li1", "met1", "mcon") for rect in drawn.shapes.get(layer, [])]
        # pieces of one net may touch; any two that don't must keep their layer's spacing
        for index, shape in enumerate(shapes):
            for other in shapes[index + 1:]:
                if shape.layer == other.layer and not wiring.touching(shape.rect, other.rect) and \
                        shape.rect != other.rect:
                    assert wiring.distance(shape.rect, other.rect) >= SPACES[shape.layer] or \
                        wiring.distance(shape.rect, other.rect) == 0, (cell, shape, other)
