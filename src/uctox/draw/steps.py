"""Per-cell draw steps into build/, run by the command line and by the sizing loop."""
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
