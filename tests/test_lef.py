import gdstk
import pytest

from lefread import LefSyntaxError, obstructions, rects
from uctox.cell import model
from uctox.draw import layout, lef


def write_inverter(tmp_path, edit=None):
    inverter = model.load("uctox_hv__inv_1")
    drawn = layout.draw(inverter)
    if edit:
        edit(drawn)
    path = tmp_path / "inv.gds"
    layout.to_gds(drawn, path)
    return inverter, path


def test_pins_and_obstructions_of_the_inverter(tmp_path):
    inverter, path = write_inverter(tmp_path)
    found = rects(lef.write(inverter, path))
    assert found[("PIN", "VGND")] == {"met1": [(0, -240, 1440, 240)]}
    assert found[("PIN", "VPB")] == {"nwell": [(0, 1515, 1440, 4070)]}
    assert found[("PIN", "VNB")] == {"pwell": [(0, 0, 1440, 1515)]}
    assert found[("OBS", None)]["nwell"] == [(0, 1515, 1440, 4260)]
    assert all(layer in ("li1", "met1", "nwell") for layer in found[("OBS", None)])


def test_nwell_inside_the_boundary_is_no_obstruction(tmp_path):
    def inset(drawn):
        drawn.shapes["nwell"] = [(5, 1515, 1435, 4065)]
    inverter, path = write_inverter(tmp_path, inset)
    assert obstructions(lef.write(inverter, path), "nwell") == []


def test_nwell_one_unit_past_the_top_is_an_obstruction(tmp_path):
    def nudge(drawn):
        drawn.shapes["nwell"] = [(0, 1515, 1440, 4071)]
    inverter, path = write_inverter(tmp_path, nudge)
    assert obstructions(lef.write(inverter, path), "nwell") == [(0, 1515, 1440, 4071)]


def test_missing_boundary_fails(tmp_path):
    def drop(drawn):
        del drawn.shapes["boundary"]
    inverter, path = write_inverter(tmp_path, drop)
    with pytest.raises(lef.LefError, match="exactly one prBoundary"):
        lef.write(inverter, path)


def test_unlabelled_port_fails(tmp_path):
    def unlabel(drawn):
        drawn.pins = [pin for pin in drawn.pins if pin.name != "Y"]
    inverter, path = write_inverter(tmp_path, unlabel)
    with pytest.raises(lef.LefError, match="no label for port Y"):
        lef.write(inverter, path)


def test_nwell_that_is_no_rectangle_fails(tmp_path):
    inverter, path = write_inverter(tmp_path)
    library = gdstk.read_gds(str(path))
    library.cells[0].add(gdstk.rectangle((0.5, 4.2), (0.9, 4.5), layer=64, datatype=20))
    library.write_gds(str(path))
    with pytest.raises(lef.LefError, match="nwell shape is not a rectangle"):
        lef.write(inverter, path)


def test_missing_cell_fails(tmp_path):
    inverter, path = write_inverter(tmp_path)
    other = model.load("uctox_hv__tapvpwrvgnd_1")
    with pytest.raises(lef.LefError, match="has no cell uctox_hv__tapvpwrvgnd_1"):
        lef.write(other, path)


def test_test_reader_refuses_a_garbled_rect():
    with pytest.raises(LefSyntaxError):
        rects("MACRO x\n  OBS\n    LAYER li1 ;\n      RECT 0 0 1 ;\n  END\nEND x\n")
