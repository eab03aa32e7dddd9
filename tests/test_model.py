import pytest

from uctox import cdl, layout, model, sizing
from uctox.functions import Device, Parallel, Series, stack_depths


def test_inverter_schematic_carries_the_recorded_ratio():
    inverter = model.load("uctox_hv__inv_1")
    ratio = sizing.load_record()["uctox_hv__inv_1"]["ratio"]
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
    assert access["A"] == ([1], [1295])
    assert access["Y"][0] == [2] and len(access["Y"][1]) >= 1


def test_met1_tracks_sit_alike_in_a_flipped_row():
    template = model.load("uctox_hv__inv_1").template
    tracks = {template.met1_offset + k * template.met1_pitch for k in range(11)}
    assert {template.height - y for y in tracks} == tracks


def test_one_finger_pair_holds_ratios_up_to_the_pdiff_band():
    assert layout.draw(model.load("uctox_hv__inv_1", ratio=3.48)).width == 1440
    with pytest.raises(layout.LayoutError, match="MP0 does not fit the pdiff band"):
        layout.draw(model.load("uctox_hv__inv_1", ratio=3.49))
