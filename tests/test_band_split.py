from types import SimpleNamespace

import pytest

from uctox.cell import model
from uctox.cell.spec import SpecError
from uctox.draw import layout


def load(cell, override):
    return model.load(cell, template_override=override)


def test_inverter_at_the_present_edge_is_three_sites():
    # 0.185 um side, 0.06 um end, 0.17 um contact, 0.055 um, 0.5 um gate,
    # 0.055 um, 0.17 um contact, 0.06 um end and 0.185 um side: 1.44 um
    rows, best = layout.band_split(["uctox_hv__inv_1"], (0,), load)
    assert rows == [(0, 1515, 3, [])] and best == 0


@pytest.fixture
def sites_by_edge(monkeypatch):
    """Stand-in drawings whose width in sites depends on the nwell edge."""
    widths = {}

    def draw(cell_model):
        sites = widths[cell_model.template.nwell_bottom]
        if sites is None:
            raise layout.LayoutError(f"{cell_model.name}: no room")
        return SimpleNamespace(width=sites * cell_model.template.site_width)

    monkeypatch.setattr(layout, "draw", draw)
    return widths


@pytest.mark.parametrize("steps", [(-50, 0, 50), (50, 0, -50)])
def test_the_fewest_sites_win_in_either_order(sites_by_edge, steps):
    sites_by_edge.update({1465: 9, 1515: 8, 1565: 7})
    rows, best = layout.band_split(["uctox_hv__inv_1"], steps, load)
    assert best == 50 and sorted(row[2] for row in rows) == [7, 8, 9]


@pytest.mark.parametrize("steps", [(-50, 0, 50), (50, 0, -50)])
def test_a_tie_keeps_the_present_edge(sites_by_edge, steps):
    sites_by_edge.update({1465: 7, 1515: 7, 1565: 8})
    assert layout.band_split(["uctox_hv__inv_1"], steps, load)[1] == 0


def test_an_edge_that_cant_draw_every_cell_is_not_kept(sites_by_edge):
    sites_by_edge.update({1465: 8, 1515: 8, 1565: None})
    rows, best = layout.band_split(["uctox_hv__inv_1"], (-50, 0, 50), load)
    assert best == 0 and rows[2][3] == ["uctox_hv__inv_1"]
    sites_by_edge.update({1465: None, 1515: None})
    with pytest.raises(layout.LayoutError, match="no nwell edge"):
        layout.band_split(["uctox_hv__inv_1"], (-50, 0, 50), load)


def test_a_cell_without_a_spec_fails():
    with pytest.raises(SpecError, match="cannot be read"):
        layout.band_split(["uctox_hv__nokit_1"], (0,), load)
