"""Figures of the built views that signoff does not simulate again, each
against a second reading or a second simulation."""
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from test_verilog import PATH, printed_middle
from uctox.cell import corners, model
from uctox.paths import pdk_root

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "build" / "views"
TIMED = [cell_model.name for cell_model in
         (model.load(f"uctox_hv__{spec.stem}") for spec in sorted((ROOT / "specs").glob("*.yaml")))
         if cell_model.is_logic]


@pytest.mark.parametrize("cell", TIMED)
def test_built_specify_delays_are_the_typical_middle_point(cell):
    cell_model = model.load(cell)
    typical = corners.typical(cell_model.spec.supply)
    lib_path = VIEWS / "lib" / typical.name / f"{cell}.lib"
    paths = PATH.findall((VIEWS / "verilog" / f"{cell}.v").read_text())
    assert paths, f"{cell}: no specify path"
    middle = cell_model.template.middle(cell_model.drive)
    for pin, output, rise, fall in paths:
        assert rise == printed_middle(lib_path, pin, output, "cell_rise", middle, cell)
        assert fall == printed_middle(lib_path, pin, output, "cell_fall", middle, cell)


TRANSITION = re.compile(r"^(t_rise|t_fall)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


def transitions_at(cell_model, corner, load_pf, folder):
    """Output transitions (ns) of an inverting cell at the middle slew into load_pf,
    from a deck of this test's own."""
    template = cell_model.template
    slew = template.middle(cell_model.drive)[0]
    ramp = slew / (template.slew_high - template.slew_low)
    vdd = corner.vdd
    low, high = template.slew_low * vdd, template.slew_high * vdd
    deck = f"""* second simulation of max_capacitance
.lib "{pdk_root() / 'libs.tech' / 'combined' / 'sky130.lib.spice'}" {corner.process}
.temp {corner.temp:g}
.include "{ROOT / 'build' / 'extracted' / f'{cell_model.name}.spice'}"
vsupply vdd 0 {vdd}
vin a 0 pwl(0 0 1n 0 {1 + ramp}n {vdd} 40n {vdd} {40 + ramp}n 0)
xcell a 0 0 vdd vdd y {cell_model.name}
cload y 0 {load_pf}p
.tran 5p 80n
.meas tran t_fall trig v(y) val={high} fall=1 targ v(y) val={low} fall=1
.meas tran t_rise trig v(y) val={low} rise=1 targ v(y) val={high} rise=1
.end
"""
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    found = dict(TRANSITION.findall(result.stdout))
    assert set(found) == {"t_rise", "t_fall"}, result.stdout[-2000:]
    return float(found["t_rise"]) * 1e9, float(found["t_fall"]) * 1e9


def test_max_capacitance_is_where_the_slower_transition_reaches_the_largest_slew(tmp_path):
    cell_model = model.load("uctox_hv__inv_1")
    corner = corners.typical(cell_model.spec.supply)
    library = parse_liberty((VIEWS / "lib" / corner.name / f"{cell_model.name}.lib").read_text())
    limit = float(select_pin(select_cell(library, cell_model.name), "Y")["max_capacitance"])
    rise, fall = transitions_at(cell_model, corner, limit, tmp_path)
    assert max(rise, fall) == pytest.approx(cell_model.template.slews_ns[-1], rel=0.02)
