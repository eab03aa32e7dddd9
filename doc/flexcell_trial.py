"""Draw uctox_hv__inv_1 with c4m-flexcell on a canvas set to our template."""
import sys
import warnings

from c4m.flexcell import factory
from c4m.pdk.sky130 import cktfab, gds_layers, layoutfab, tech
from pdkmaster.design import library
from pdkmaster.io.klayout import export2db, merge
from pdkmaster.technology import property_

warnings.simplefilter("always")
primitives = tech.primitives
canvas = factory.StdCellCanvas(
    tech=tech,
    nmos=primitives["nfet_g5v0d10v5"], nmos_min_w=0.55,
    pmos=primitives["pfet_g5v0d10v5"], pmos_min_w=1.43,
    l=0.5,
    cell_height=4.07, cell_horplacement_grid=0.48,
    m1_vssrail_width=0.48, m1_vddrail_width=0.48,
    well_edge_height=1.8,
    inside=primitives["hvi"], inside_enclosure=property_.Enclosure(0.0),
)
cells = library.RoutingGaugeLibrary(name="uctox_hv", tech=tech, routinggauge=canvas.routinggauge)
cell_factory = factory.StdCellFactory(lib=cells, cktfab=cktfab, layoutfab=layoutfab, canvas=canvas)

# drive 0 takes the canvas minimum widths, drive 1 its maximum
for drive in (0, 1):
    cell = cell_factory.inv(drive=drive)
    cell.layout
    for instance in cell.circuit.instances:
        print(cell.name, instance.name, instance.prim.name, "w =", instance.params["w"], "l =", instance.params["l"])

merge(cells)
export2db(cells, gds_layers=gds_layers, merge=False, add_pin_label=True).write(sys.argv[1])
