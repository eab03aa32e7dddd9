import dataclasses
from pathlib import Path

import pytest

from uctox.cell import model, record
from uctox.cell.functions import FUNCTIONS, Device, Parallel, Series, stack_depths
from uctox.draw import cdl, layout, lef, pin_access

ROOT = Path(__file__).resolve().parents[1]


def test_inverter_schematic_carries_the_recorded_ratio():
    inverter = model.load("uctox_hv__inv_1")
    ratio = record.load_record()["uctox_hv__inv_1"]["ratio"]
    width = inverter.snap_width(inverter.w_n * ratio)
    text = cdl.write(inverter)
    assert text.splitlines()[1] == ".SUBCKT uctox_hv__inv_1 A VGND VNB VPB VPWR Y"
    assert "MN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 m=1 w=0.55 l=0.5" in text
    assert f"MP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=1 w={width / 1000:g} l=0.5" in text
    assert width != model.start("uctox_hv__inv_1").w_p


def test_tap_has_only_its_rails():
    tap = model.load("uctox_hv__tapvpwrvgnd_1")
    assert tap.ports == ("VGND", "VPWR")
    assert tap.transistors == []
    assert [pin.name for pin in layout.draw(tap).pins] == ["VGND", "VPWR"]


def test_widths_snap_to_the_grid():
    assert model.load("uctox_hv__inv_1", ratio=2.62).w_p == 1440
    assert model.load("uctox_hv__inv_1", ratio=2.6).w_p == 1430


def test_stack_depth_of_series_and_parallel_groups():
    pull_down = Parallel((Series((Device("A1"), Device("A2"))), Device("B1")))
    pull_up = Series((Parallel((Device("A1"), Device("A2"))), Device("B1")))
    assert stack_depths(pull_down) == [("A1", 2), ("A2", 2), ("B1", 1)]
    assert stack_depths(pull_up) == [("A1", 2), ("A2", 2), ("B1", 2)]


def test_signal_pins_hold_an_access_square_on_the_grid():
    inverter = model.load("uctox_hv__inv_1")
    template = inverter.template
    drawn = layout.draw(inverter)
    half = inverter.rules.mcon_size // 2
    tracks = [template.met1_offset + k * template.met1_pitch for k in range(11)]
    access = {}
    for pin in drawn.pins:
        if pin.layer == "li1":
            x0, y0, x1, y1 = pin.rect
            access[pin.name] = (
                [k for k in range(drawn.width // template.site_width)
                 if x0 <= template.pin_x(k) - half and template.pin_x(k) + half <= x1],
                [y for y in tracks if y0 <= y - half and y + half <= y1],
            )
    assert access["A"] == ([1], [1295, 1665])
    assert access["Y"][0] == [2] and len(access["Y"][1]) >= 1


def test_met1_tracks_sit_alike_in_a_flipped_row():
    template = model.load("uctox_hv__inv_1").template
    tracks = {template.met1_offset + k * template.met1_pitch for k in range(11)}
    assert {template.height - y for y in tracks} == tracks


def test_one_finger_pair_holds_ratios_up_to_the_pdiff_band():
    one = model.load("uctox_hv__inv_1", ratio=3.48)
    assert [device.width for device in one.transistors] == [550, 1910]
    assert layout.draw(one).width == 1440
    two = model.load("uctox_hv__inv_1", ratio=3.49)
    assert [(device.kind, device.width) for device in two.transistors] == [("n", 550), ("p", 960), ("p", 960)]
    assert layout.draw(two).width > 1440


def test_a21oi_devices_from_the_function_table():
    cell = model.load("uctox_hv__a21oi_1", ratio=2.5)
    totals = {(kind, gate): (total, fingers) for kind, gate, total, fingers, _ in cell.logical_devices()}
    # Every pull-up path is two deep, so each pfet takes the unit, snap(1375) = 1380.
    # Pull-down at 550: A1 550, A2 440 (taper 0.8), B1 275, widened by 420/275
    # to 840, 672 and 420. A1 splits the stack in two, which leaves A2 fingers
    # of 336, so the network widens by 1.25 to 1050, 840 and 525, and the
    # fingers snap to 520, 420 and 520.
    assert totals == {("n", "A1"): (1040, 2), ("n", "A2"): (840, 2), ("n", "B1"): (520, 1),
                      ("p", "A1"): (1380, 1), ("p", "A2"): (1380, 1), ("p", "B1"): (1380, 1)}
    # each finger group of the series stacks is a whole stack with its own inner node
    stacks = [device for device in cell.transistors if device.kind == "n" and device.gate in ("A1", "A2")]
    inner = {device.source for device in stacks if device.gate == "A1"}
    assert len(inner) == 2 and inner == {device.drain for device in stacks if device.gate == "A2"}
    assert {device.gate: device.width for device in stacks} == {"A1": 520, "A2": 420}


def pin_columns(cell):
    """Pin columns whose access square lies on each signal pin's li1."""
    return columns_of(layout.draw(cell), cell.template, cell.rules)


def columns_of(drawn, template, rules):
    half = rules.mcon_size // 2
    tracks = [template.met1_offset + k * template.met1_pitch for k in range(11)]
    found = {}
    for pin in drawn.pins:
        if pin.layer != "li1":
            continue
        x0, y0, x1, y1 = pin.rect
        found[pin.name] = sorted(
            template.pin_x(k) for k in range(drawn.width // template.site_width)
            if x0 <= template.pin_x(k) - half and template.pin_x(k) + half <= x1
            and any(y0 <= y - half and y + half <= y1 for y in tracks))
    return found


def drives_of_each_function():
    families = {}
    for path in sorted((ROOT / "specs").glob("*.yaml")):
        cell = model.load(f"uctox_hv__{path.stem}")
        if cell.is_logic:
            family = cell.function.name + ("_5v" if cell.spec.supply == 5.0 else "")
            families.setdefault(family, []).append((cell.drive, cell))
    return {name: [cell for _, cell in sorted(family, key=lambda pair: pair[0])]
            for name, family in families.items() if len(family) > 1}


def test_every_drive_keeps_the_pin_order_and_positions():
    """Each pin of a higher drive reaches every column that the same pin of the
    lowest drive reaches, in the same port order."""
    families = drives_of_each_function()
    assert {"inv", "buf"} <= set(families)
    for name, cells in families.items():
        reference = pin_columns(cells[0])
        for cell in cells[1:]:
            assert list(cell.ports) == list(cells[0].ports), cell.name
            columns = pin_columns(cell)
            assert set(columns) == set(reference), cell.name
            for pin, xs in reference.items():
                assert set(xs) <= set(columns[pin]), f"{cell.name} {pin}"
    assert pin_columns(families["inv"][0]) == {"A": [720], "Y": [1200]}


def test_every_drive_has_exactly_the_pin_columns_of_the_lowest():
    for name, cells in drives_of_each_function().items():
        for cell in cells[1:]:
            assert pin_columns(cell) == pin_columns(cells[0]), cell.name


def test_pin_one_grid_step_off_is_caught(monkeypatch):
    reference = pin_columns(model.load("uctox_hv__inv_1"))
    original = layout.draw

    def shifted(cell):
        drawn = original(cell)
        grid = cell.template.grid
        drawn.pins = [layout.Pin(pin.name, pin.layer, (pin.rect[0] - grid, pin.rect[1], pin.rect[2] - grid,
                                                       pin.rect[3]))
                      if pin.name == "Y" else pin for pin in drawn.pins]
        return drawn

    monkeypatch.setattr(layout, "draw", shifted)
    assert pin_columns(model.load("uctox_hv__inv_4")) != reference


def test_fill_holds_rails_well_and_marker_only():
    fill = model.load("uctox_hv__fill_2")
    assert fill.transistors == [] and fill.ports == ("VGND", "VNB", "VPB", "VPWR")
    drawn = layout.draw(fill)
    assert drawn.width == 2 * fill.template.site_width
    assert not drawn.shapes.get("diff") and not drawn.shapes.get("poly") and not drawn.shapes.get("licon")
    assert {"nwell", "hvi", "met1", "li1"} <= set(drawn.shapes)
    assert cdl.write(fill).splitlines()[1:] == [".SUBCKT uctox_hv__fill_2 VGND VNB VPB VPWR",
                                                ".ENDS uctox_hv__fill_2"]


def test_decap_holds_each_gate_at_the_opposite_rail():
    decap = model.load("uctox_hv__decap_12")
    assert decap.ports == ("VGND", "VNB", "VPB", "VPWR") and not decap.is_logic
    pfets = [device for device in decap.transistors if device.kind == "p"]
    nfets = [device for device in decap.transistors if device.kind == "n"]
    assert {device.gate for device in pfets} == {device.drain for device in nfets}
    assert {device.gate for device in nfets} == {device.drain for device in pfets}
    assert {device.source for device in pfets} == {"VPWR"} and {device.source for device in nfets} == {"VGND"}
    assert len(pfets) == len(nfets) == 4
    assert all(device.length >= decap.template.decap_length for device in decap.transistors)


@pytest.mark.parametrize("sites", [4, 8, 12])
def test_decap_is_as_wide_as_its_name(sites):
    decap = model.load(f"uctox_hv__decap_{sites}")
    drawn = layout.draw(decap)
    assert drawn.width == sites * decap.template.site_width
    # every slot holds an n gate under a p gate of the other net
    assert all(n is not None and p is not None and n.device.gate != p.device.gate for n, p in drawn.plan.slots)


def test_fill_1_draws_marker_and_well_into_its_neighbours():
    fill = model.load("uctox_hv__fill_1")
    drawn = layout.draw(fill)
    rules = fill.rules
    marker, = drawn.shapes["hvi"]
    tip, = drawn.shapes["hvntm"]
    assert drawn.width == fill.template.site_width
    assert marker[2] - marker[0] >= rules.marker_width and tip[2] - tip[0] >= rules.tip_width
    assert marker[0] == -fill.template.narrow_marker_side_overhang
    assert model.load("uctox_hv__fill_2").template.marker_side_overhang == 0
    assert layout.draw(model.load("uctox_hv__fill_2")).shapes["hvi"][0][0] == 0


def test_buffer_first_stage_is_a_quarter_at_the_inverters_ratio():
    inverter = record.load_record()["uctox_hv__inv_1"]["ratio"]
    for drive, nfet in ((2, 420), (4, 550), (8, 1100)):
        buffer = model.load(f"uctox_hv__buf_{drive}") if drive != 8 else model.CellModel(
            model.spec_loader.Spec("buf_8", "buf", 8, 3.3), model.template_loader.load(), model.rule_tables.load())
        first = [device for device in buffer.transistors if device.gate == "A"]
        assert sum(device.width for device in first if device.kind == "n") == nfet
        assert sum(device.width for device in first if device.kind == "p") == buffer.snap_width(nfet * inverter)
    assert model.load("uctox_hv__buf_2").fixed_gates() == {"A"}
    assert model.load("uctox_hv__inv_1").fixed_gates() == set()


def test_no_finger_under_the_narrowest_binned_width():
    buffer = model.CellModel(model.spec_loader.Spec("buf_5", "buf", 5, 3.3), model.template_loader.load(),
                             model.rule_tables.load(), 2.0)
    assert min(device.width for device in buffer.transistors) >= buffer.template.w_min


def drawn_at(function, drive, ratio):
    name = f"{function}_{drive}"
    return model.CellModel(model.spec_loader.Spec(name, function, drive, 3.3), model.template_loader.load(),
                           model.rule_tables.load(), ratio)


@pytest.mark.parametrize("drive", [1, 2, 4, 8])
def test_tapered_stacks_keep_their_share_and_whole_stacks(drive):
    nand = drawn_at("nand2", drive, 4.3)
    totals = {(kind, gate): total for kind, gate, total, _, _ in nand.logical_devices()}
    assert totals[("n", "B")] == pytest.approx(0.8 * totals[("n", "A")], abs=nand.template.width_grid * 4 * drive)
    nor = drawn_at("nor2", drive, 2.0)
    totals = {(kind, gate): total for kind, gate, total, _, _ in nor.logical_devices()}
    assert totals[("p", "A")] == pytest.approx(1.5 * totals[("p", "B")], abs=nor.template.width_grid * 4 * drive)
    for cell, kind in ((nand, "n"), (nor, "p")):
        stack = [device for device in cell.transistors if device.kind == kind and device.drain == "Y"]
        inner = {device.source for device in stack}
        rail = [device for device in cell.transistors if device.kind == kind and device.drain in inner]
        assert len(inner) == len(stack) == len(rail)
        assert min(device.width for device in cell.transistors) >= cell.template.w_min


def test_untapered_device_takes_its_stack_depth_alone():
    # the deepest path takes the unit whatever the taper of its neighbours
    assert model.network_widths(Device("A"), 550, 420) == {"": 550}
    assert model.network_widths(Series((Device("A"), Device("B", 0.8))), 550, 420) == {"0": 550, "1": 440}
    assert model.network_widths(Series((Device("A", 1.3), Device("B"))), 910, 420) == {"0": 1183, "1": 910}
    # B1 is one deep of two, so it takes half
    assert model.network_widths(Parallel((Series((Device("A1"), Device("A2"))), Device("B1"))), 1100, 420) == {
        "00": 1100, "01": 1100, "1": 550}


UNTAPERED_A21OI = Parallel((Series((Device("A1"), Device("A2"))), Device("B1")))


@pytest.mark.parametrize("unit,widths", [
    # B1 at half of 840 sits on the floor and nothing widens
    (840, {"00": 840, "01": 840, "1": 420}),
    (850, {"00": 850, "01": 850, "1": 425}),
    # B1 at 415 is under it, so the whole network widens by 420/415
    (830, {"00": 840, "01": 840, "1": 420}),
    # 550 is the unit nfet: B1 275 widens by 420/275
    (550, {"00": 840, "01": 840, "1": 420}),
])
def test_equal_pull_widens_the_network_to_the_floor(unit, widths):
    assert model.network_widths(UNTAPERED_A21OI, unit, 420) == widths


def test_tapered_a21oi_pull_down_before_the_stack_splits():
    # A2 at 0.8 of 550 is 440, then 672 after the 420/275 widening
    assert model.network_widths(FUNCTIONS["a21oi"].pull_down, 550, 420) == {"00": 840, "01": 672, "1": 420}


@pytest.mark.parametrize("band,widths", [
    # A1 840 fits the band, so the stack stays whole
    (840, {"00": 840, "01": 672, "1": 420}),
    (841, {"00": 840, "01": 672, "1": 420}),
    # one under, the stack is drawn twice and A2 fingers of 336 widen by 1.25
    (839, {"00": 1050, "01": 840, "1": 525}),
    (550, {"00": 1050, "01": 840, "1": 525}),
])
def test_split_stack_widens_its_narrow_finger(band, widths):
    pull_down = FUNCTIONS["a21oi"].pull_down
    assert model.drawn_widths(pull_down, 550, 420, band) == widths
    assert min(model.finger_widths(pull_down, widths, band).values()) >= 420


def test_finger_widths_of_a_split_stack():
    widths = {"00": 840, "01": 672, "1": 420}
    assert model.finger_widths(FUNCTIONS["a21oi"].pull_down, widths, 550) == {
        "00": 420, "01": 336, "1": 420}


def test_drawn_widths_carry_the_path_of_the_stage():
    assert model.drawn_widths(FUNCTIONS["nand2"].pull_down, 550, 420, 550, "Y:") == {"Y:0": 550, "Y:1": 440}


# B at 0.7 can keep a finger of 420 only beside an A finger of 600, so a band
# of 600 draws it in one stack and a band of 599 never can.
@pytest.mark.parametrize("band", [600, 610])
def test_steep_taper_fits_a_band_that_holds_the_widened_stack(band):
    network = Series((Device("A"), Device("B", 0.7)))
    assert model.drawn_widths(network, 550, 420, band) == {"0": 600, "1": 420}


@pytest.mark.parametrize("band", [599, 550])
def test_steep_taper_in_a_narrow_band_fails(band):
    with pytest.raises(model.ModelError, match=f"the {band} nm band"):
        model.drawn_widths(Series((Device("A"), Device("B", 0.7))), 550, 420, band)


def test_cell_with_a_taper_it_cant_draw_fails():
    steep = dataclasses.replace(FUNCTIONS["nand2"], pull_down=Series((Device("A"), Device("B", 0.7))))
    with pytest.raises(model.ModelError, match="550 nm band"):
        model.CellModel(model.spec_loader.Spec("nand2_1", "nand2", 1, 3.3), model.template_loader.load(),
                        model.rule_tables.load(), 1.8, steep)


@pytest.mark.parametrize("function,ratio,widths", [
    # nand2 at 1.8: nfets 550 and 0.8 of it, pfets snap(990) in parallel
    ("nand2", 1.8, {("n", "A"): (550, 1), ("n", "B"): (440, 1), ("p", "A"): (990, 1), ("p", "B"): (990, 1)}),
    # nor2 at 3.6: unit pfet 1980, A at 1.5 is 2970, over the 1910 band, so
    # the stack is drawn twice with fingers of 1485 (snapped to 1480) and 990
    ("nor2", 3.6, {("n", "A"): (550, 1), ("n", "B"): (550, 1), ("p", "A"): (2960, 2), ("p", "B"): (1980, 2)}),
])
def test_drive_1_stacks_of_equal_pull(function, ratio, widths):
    cell = drawn_at(function, 1, ratio)
    assert {(kind, gate): (total, fingers) for kind, gate, total, fingers, _ in cell.logical_devices()} == widths


@pytest.mark.parametrize("function", ["nand2", "nor2", "a21oi"])
@pytest.mark.parametrize("ratio", [1.2, 5.0])
def test_no_finger_under_the_floor_at_any_drive(function, ratio):
    for drive in range(1, 9):
        cell = drawn_at(function, drive, ratio)
        band = cell.band_heights()
        assert all(cell.template.w_min <= device.width <= band[device.kind] for device in cell.transistors), \
            f"{cell.name} at {ratio}"


def lef_columns(cell):
    drawn = layout.draw(cell)
    figures = pin_access.check(pin_access.read_lef(lef.write(cell, layout.library_of(drawn))), cell.template,
                               cell.rules)
    return {pin: sorted({x for x, _ in points}) for pin, points in figures.access.items()}


# The labelled strip keeps drive 1's columns, but a LEF pin is all the li1 of
# its net, and a router may take any access point on it. Listed miss:
# library:test:lef_pin_columns in signoff/pending.
@pytest.mark.xfail(strict=True, reason="listed miss: a higher drive's LEF pins offer access on grid lines that "
                                       "drive 1's don't (inv_4's Y, nor2_2's Y on nine lines) or on fewer")
def test_every_drive_offers_access_on_exactly_the_grid_lines_of_the_lowest():
    for name, cells in drives_of_each_function().items():
        reference = lef_columns(cells[0])
        for cell in cells[1:]:
            assert lef_columns(cell) == reference, cell.name
