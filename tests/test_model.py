from uctox import cdl, layout, model
from uctox.functions import Device, Parallel, Series, stack_depths


def test_inverter_schematic_ports_and_widths():
    inverter = model.load("uctox_hv__inv_1")
    text = cdl.write(inverter)
    assert text.splitlines()[1] == ".SUBCKT uctox_hv__inv_1 A VGND VNB VPB VPWR Y"
    assert "MN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 m=1 w=0.6 l=0.5" in text
    assert "MP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=1 w=1.56 l=0.5" in text


def test_tap_has_only_its_rails():
    tap = model.load("uctox_hv__tapvpwrvgnd_1")
    assert tap.ports == ("VGND", "VPWR")
    assert tap.transistors == []
    assert [pin.name for pin in layout.draw(tap).pins] == ["VGND", "VPWR"]


def test_widths_snap_to_the_grid():
    inverter = model.load("uctox_hv__inv_1")
    inverter.ratio = 2.614
    assert inverter.w_p == 1570
    inverter.ratio = 2.608
    assert inverter.w_p == 1560


def test_stack_depth_of_series_and_parallel_groups():
    pull_down = Parallel((Series((Device("A1"), Device("A2"))), Device("B1")))
    pull_up = Series((Parallel((Device("A1"), Device("A2"))), Device("B1")))
    assert stack_depths(pull_down) == [("A1", 2), ("A2", 2), ("B1", 1)]
    assert stack_depths(pull_up) == [("A1", 2), ("A2", 2), ("B1", 2)]


def test_signal_pins_hold_an_access_square_on_the_grid():
    inverter = model.load("uctox_hv__inv_1")
    drawn = layout.draw(inverter)
    half = inverter.rules.mcon_size // 2
    columns = {}
    for pin in drawn.pins:
        if pin.layer == "li1":
            columns[pin.name] = [k for k in range(drawn.width // 480)
                                 if pin.rect[0] <= inverter.template.pin_x(k) - half
                                 and inverter.template.pin_x(k) + half <= pin.rect[2]]
    assert columns == {"A": [1], "Y": [2]}
