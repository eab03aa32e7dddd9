from types import SimpleNamespace

import pytest

from uctox.cell import model
from uctox.cell.spec import SpecError
from uctox.draw import layout


def load(cell, override):
    # a fixed ratio keeps the study off the sizing record, which make size rewrites
    return model.load(cell, template_override=override, ratio=2.8)


def test_inverter_at_the_present_edge_is_three_sites():
    # 0.185 um side, 0.06 um end, 0.17 um contact, 0.055 um, 0.5 um gate,
    # 0.055 um, 0.17 um contact, 0.06 um end and 0.185 um side: 1.44 um
    rows, best = layout.band_split(["uctox_hv__inv_1"], (0,), load)
    assert rows == [(0, 1515, 550, 3, [])] and best == rows[0]


@pytest.fixture
def sites_by_edge(monkeypatch):
    """Stand-in drawings whose width in sites depends on the nwell edge, or on
    the edge and the unit nfet where both are given."""
    widths = {}

    def draw(cell_model):
        template = cell_model.template
        sites = widths.get((template.nwell_bottom, template.w_n), widths.get(template.nwell_bottom))
        if sites is None:
            raise layout.LayoutError(f"{cell_model.name}: no room")
        if sites == "refused":
            raise model.ModelError(f"{cell_model.name}: a finger under the floor")
        return SimpleNamespace(width=sites * template.site_width)

    monkeypatch.setattr(layout, "draw", draw)
    return widths


@pytest.mark.parametrize("steps", [(-50, 0, 50), (50, 0, -50)])
def test_the_fewest_sites_win_in_either_order(sites_by_edge, steps):
    sites_by_edge.update({1465: 9, 1515: 8, 1565: 7})
    rows, best = layout.band_split(["uctox_hv__inv_1"], steps, load)
    assert best == (50, 1565, 600, 7, []) and sorted(row[3] for row in rows) == [7, 8, 9]


@pytest.mark.parametrize("steps", [(-50, 0, 50), (50, 0, -50)])
def test_a_tie_keeps_the_present_edge(sites_by_edge, steps):
    sites_by_edge.update({1465: 7, 1515: 7, 1565: 8})
    assert layout.band_split(["uctox_hv__inv_1"], steps, load)[1][0] == 0


def test_an_edge_that_cant_draw_every_cell_is_not_kept(sites_by_edge):
    sites_by_edge.update({1465: 8, 1515: 8, 1565: None})
    rows, best = layout.band_split(["uctox_hv__inv_1"], (-50, 0, 50), load)
    assert best[0] == 0 and rows[2][4] == ["uctox_hv__inv_1"]
    sites_by_edge.update({1465: None, 1515: None})
    with pytest.raises(layout.LayoutError, match="no nwell edge"):
        layout.band_split(["uctox_hv__inv_1"], (-50, 0, 50), load)


def test_a_cell_without_a_spec_fails():
    with pytest.raises(SpecError, match="cannot be read"):
        layout.band_split(["uctox_hv__nokit_1"], (0,), load)


# held steps

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("fewest,sites", [(100, {1615: 7, 1715: 8}), (200, {1615: 8, 1715: 7})])
def test_a_held_edge_with_the_fewest_sites_wins(sites_by_edge, order, fewest, sites):
    sites_by_edge.update({1465: 9, 1515: 8, 1565: 8, **sites})
    rows, best = layout.band_split(["uctox_hv__inv_1"], (-50, 0, 50)[::order], load, (100, 200)[::order])
    assert best == (fewest, 1515 + fewest, 550, 7, [])
    assert sorted((row[0], row[2]) for row in rows) == [(-50, 500), (0, 550), (50, 600), (100, 550), (200, 550)]


def test_a_tie_at_one_edge_keeps_the_unit_nfet_that_follows_the_band(sites_by_edge):
    sites_by_edge.update({1515: 8, (1615, 650): 7, (1615, 550): 7})
    rows, best = layout.band_split(["uctox_hv__inv_1"], (0, 100), load, (100,))
    assert rows[1:] == [(100, 1615, 650, 7, []), (100, 1615, 550, 7, [])]
    assert best == rows[1]


def test_a_model_error_in_the_drawing_refuses_the_cell_at_that_edge(sites_by_edge):
    sites_by_edge.update({1515: 8, 1615: "refused"})
    rows, best = layout.band_split(["uctox_hv__inv_1"], (0,), load, (100,))
    assert rows[1] == (100, 1615, 550, 0, ["uctox_hv__inv_1"]) and best[0] == 0


def test_a_model_error_in_the_load_refuses_the_cell_at_that_edge(sites_by_edge):
    sites_by_edge.update({1515: 8, 1615: 7})

    def refusing(cell, override):
        if override and override["nwell"]["bottom"] > 1.6:
            raise model.ModelError(f"{cell}: a finger under the floor")
        return load(cell, override)

    rows, best = layout.band_split(["uctox_hv__inv_1"], (0,), refusing, (100,))
    assert rows[1] == (100, 1615, 550, 0, ["uctox_hv__inv_1"]) and best == (0, 1515, 550, 8, [])
