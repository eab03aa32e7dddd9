"""Per-cell draw steps into build/, run by the command line and by the sizing loop."""
import gdstk

from ..paths import BUILD
from . import cdl, layout, lef, magic


def built(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def step_cdl(cell_model):
    return built(BUILD / "views" / "cdl" / f"{cell_model.name}.cdl", cdl.write(cell_model))


def step_gds(cell_model):
    path = BUILD / "gds" / f"{cell_model.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.to_gds(layout.draw(cell_model), path)
    return path


def step_mag(cell_model):
    return magic.gds_to_mag(cell_model, BUILD / "gds" / f"{cell_model.name}.gds", BUILD / "views" / "mag")


def step_lef(cell_model):
    text = lef.write(cell_model, BUILD / "gds" / f"{cell_model.name}.gds")
    return built(BUILD / "views" / "lef" / f"{cell_model.name}.lef", text)


def drawn_width(cell_model):
    """Width (nm) of the cell's boundary in the GDS that the layout step wrote."""
    path = BUILD / "gds" / f"{cell_model.name}.gds"
    if not path.is_file():
        raise layout.LayoutError(f"{cell_model.name}: no layout at {path}; run the gds step first")
    number, datatype = layout.LAYERS["boundary"]
    boxes = [polygon.bounding_box() for cell in gdstk.read_gds(str(path)).top_level() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == (number, datatype)]
    if len(boxes) != 1:
        raise layout.LayoutError(f"{cell_model.name}: {path} holds {len(boxes)} boundaries, where one was expected")
    (left, _), (right, _) = boxes[0]
    return round((right - left) * 1000)
