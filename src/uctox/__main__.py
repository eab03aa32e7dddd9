"""python -m uctox STEP CELL: one build step for one cell, writing into build/."""
import sys

from . import cdl, layout, lef, magic, model, spec, template
from .paths import BUILD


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


STEPS = {"cdl": step_cdl, "gds": step_gds, "mag": step_mag, "lef": step_lef}


def main(argv):
    if argv and argv[0] == "paths":
        models = [model.load(cell) for cell in argv[1:]]
        path = built(BUILD / "views" / "paths.md", layout.paths_table(models))
        print(f"uctox paths: wrote {path}")
        return 0
    if argv == ["site"]:
        path = built(BUILD / "views" / "lef" / "uctox_hv_site.lef", lef.site(template.load()))
        print(f"uctox site: wrote {path}")
        return 0
    if len(argv) != 2 or argv[0] not in STEPS:
        print(f"usage: python -m uctox {{{'|'.join(STEPS)}}} CELL, python -m uctox site, or python -m uctox paths CELL...", file=sys.stderr)
        return 2
    step, cell = argv
    try:
        cell_model = model.load(cell)
        path = STEPS[step](cell_model)
    except (spec.SpecError, layout.LayoutError, magic.MagicError, lef.LefError) as error:
        print(f"uctox {step} {cell}: {error}", file=sys.stderr)
        return 1
    print(f"uctox {step} {cell}: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
