from pathlib import Path

import pytest

from uctox.cell import model, record
from uctox.cell.functions import Device, Parallel, Series, stack_depths
from uctox.draw import cdl, layout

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
    w_n, w_p = cell.w_n, cell.snap_width(cell.w_n * 2.5)
    totals = {(kind, gate): total for kind, gate, total, _, _ in cell.logical_devices()}
    # A2, the rail side of the n stack, is tapered to 0.8
    assert totals == {("n", "A1"): 2 * w_n, ("n", "A2"): round(1.6 * w_n), ("n", "B1"): w_n,
                      ("p", "A1"): 2 * w_p, ("p", "A2"): 2 * w_p, ("p", "B1"): 2 * w_p}
    # each finger group of the series stacks is a whole stack with its own inner node
    stacks = [device for device in cell.transistors if device.kind == "n" and device.gate in ("A1", "A2")]
    inner = {device.source for device in stacks if device.gate == "A1"}
    assert len(inner) == 2 and inner == {device.drain for device in stacks if device.gate == "A2"}
    assert {device.gate: device.width for device in stacks} == {"A1": w_n, "A2": round(0.8 * w_n)}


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
    assert totals[("p", "A")] == pytest.approx(1.3 * totals[("p", "B")], abs=nor.template.width_grid * 4 * drive)
    for cell, kind in ((nand, "n"), (nor, "p")):
        stack = [device for device in cell.transistors if device.kind == kind and device.drain == "Y"]
        inner = {device.source for device in stack}
        rail = [device for device in cell.transistors if device.kind == kind and device.drain in inner]
        assert len(inner) == len(stack) == len(rail)
        assert min(device.width for device in cell.transistors) >= cell.template.w_min


def test_untapered_device_takes_its_stack_depth_alone():
    assert model.device_width(Device("A"), 1, 550) == 1100
    assert model.device_width(Device("B", 0.8), 1, 550) == 880
    assert model.device_width(Device("A", 1.3), 1, 910) == 2366
