"""python -m uctox STEP CELL: one build step for one cell, writing into build/."""
import datetime
import sys
from pathlib import Path

from .block import block, techlef
from .cell import corners, model, spec, template
from .draw import layout, lef, magic
from .draw.steps import built, drawn_width, step_cdl, step_gds, step_lef, step_mag
from .paths import BUILD, ROOT
from .timing import agreement, char, configuration, liberty, probe, sizing, skew, spice, study
from .views import datasheet, resistance, verilog


def step_mag_gds(cell_model):
    return magic.mag_to_gds(cell_model.name, BUILD / "views" / "mag", BUILD / "platform" / "gds" / f"{cell_model.name}.gds")


def step_verilog(cell_model):
    typical = corners.typical(cell_model.spec.supply)
    lib = BUILD / "views" / "lib" / typical.name / f"{cell_model.name}.lib"
    return built(BUILD / "views" / "verilog" / f"{cell_model.name}.v", verilog.write(cell_model, lib))


def step_char(cell_model, corner_name):
    corner = corners.by_name(corner_name)
    results = char.characterise(cell_model, corner)
    text = liberty.write(cell_model, results, cell_model.template, drawn_width(cell_model))
    return built(BUILD / "views" / "lib" / corner.name / f"{cell_model.name}.lib", text)


def step_datasheet(cell_model):
    return datasheet.write(cell_model, BUILD)


STEPS = {"cdl": step_cdl, "gds": step_gds, "mag": step_mag, "mag-gds": step_mag_gds, "lef": step_lef, "verilog": step_verilog,
         "datasheet": step_datasheet}
ERRORS = (spec.SpecError, layout.LayoutError, magic.MagicError, lef.LefError, sizing.SizingError,
          char.CharError, liberty.LibertyError, verilog.VerilogError, corners.CornerError,
          skew.SkewError, datasheet.DatasheetError, model.ModelError)
USAGE = ("usage: python -m uctox {" + "|".join(STEPS) + "} CELL, python -m uctox {char|char-reference} CELL CORNER, "
         "python -m uctox char-agree OLD NEW, python -m uctox char-study, python -m uctox resistance-study CELL [OUT], python -m uctox stack-probe JOBS [OUT], "
         "python -m uctox {paths|size|sizing-check|skew|hd-context|signoff-cells} CELL..., or python -m uctox {site|techlef|platform}")


def verdict(step, faults, message):
    """Exit status of a check step: each fault on its own line, else the message."""
    for fault in faults:
        print(f"uctox {step}: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"uctox {step}: {message}")
    return 0


def loaded(step, cells):
    """Models of the cells whose specs are accepted. Each refusal is printed in
    one line, and the library-level step goes on with the other cells, whose own
    steps do not read the refused spec."""
    models = []
    for cell in cells:
        try:
            models.append(model.load(cell))
        except (spec.SpecError, model.ModelError) as error:
            print(f"uctox {step}: {error}", file=sys.stderr)
    return models


def many(step, cells):
    """Steps over a list of cells."""
    try:
        if step == "paths":
            refused = []
            path = built(BUILD / "views" / "paths.md", layout.paths_table(loaded(step, cells), refused))
            for message in refused:
                print(f"uctox {step}: {message}", file=sys.stderr)
        elif step == "size":
            path = sizing.size(cells)
        elif step == "sizing-check":
            path = sizing.check_cells(cells)
        elif step == "hd-context":
            path = built(BUILD / datasheet.CONTEXT, datasheet.context_text(loaded(step, cells)))
        elif step == "signoff-cells":
            path = built(BUILD / "configuration" / configuration.FILE.name, configuration.text(loaded(step, cells)))
        else:
            models = loaded(step, cells)
            paths = [built(BUILD / "benches" / f"{name}.sp", skew.bench(models, supply))
                     for supply, name in skew.NAMES.items()]
            path = ", ".join(str(item) for item in paths)
    except ERRORS as error:
        print(f"uctox {step}: {error}", file=sys.stderr)
        return 1
    print(f"uctox {step}: wrote {path}")
    return 0


def band_split(cells):
    """Total sites of the logic cells at the nwell edge and one edge either side."""
    base = template.load()
    logic = [cell for cell in cells if model.load(cell).is_logic]

    def load(cell, override):
        return model.load(cell, template_override=override)

    try:
        rows, best = layout.band_split(logic, (-base.band_step, 0, base.band_step), load, base.held_band_steps)
    except ERRORS as error:
        print(f"uctox band-split: {error}", file=sys.stderr)
        return 1
    print(f"uctox band-split: {len(logic)} logic cells at their recorded ratios")
    for shift, bottom, unit, total, refused in rows:
        drawn = f"{total} sites" + (f", and {', '.join(refused)} can't be drawn" if refused else "")
        print(f"uctox band-split: nwell edge {bottom / 1000:.3f} um, n band {(base.w_n + shift) / 1000:.3f} um, "
              f"unit nfet {unit / 1000:.3f} um: {drawn}")
    print(f"uctox band-split: fewest at {best[1] / 1000:.3f} um with the unit nfet at {best[2] / 1000:.3f} um")
    return 0


def resistance_study(cell, out=None):
    """Delays at the table's middle point with wire resistance and without, and the report of them."""
    try:
        found = resistance.study(model.load(cell))
        made_by = f"build/resistance/{cell} on {datetime.date.today().isoformat()}"
        path = Path(out) if out else BUILD / "reports" / f"resistance_{cell}.md"
        built(path, resistance.report(found, made_by))
    except ERRORS + (resistance.ResistanceError,) as error:
        print(f"uctox resistance-study {cell}: {error}", file=sys.stderr)
        return 1
    for line in resistance.summary(found):
        print(f"uctox resistance-study {cell}: {line}")
    print(f"uctox resistance-study {cell}: wrote {path}")
    return 0


def stack_probe(jobs, out=None):
    """The schematic probe of the stack sizing rules, and its report."""
    try:
        rows = probe.run(int(jobs))
        made_by = f"build/stack-probe on {datetime.date.today().isoformat()}"
        path = built(Path(out) if out else BUILD / "reports" / "stack_probe.md", probe.report(rows, made_by))
    except (ValueError,) + ERRORS + (probe.ProbeError, spice.SpiceError) as error:
        print(f"uctox stack-probe: {error}", file=sys.stderr)
        return 1
    print(f"uctox stack-probe: wrote {path}")
    return 0


def main(argv):
    if argv and argv[0] in ("paths", "size", "sizing-check", "skew", "hd-context", "signoff-cells"):
        return many(argv[0], argv[1:])
    if argv and argv[0] == "stack-probe" and len(argv) in (2, 3):
        return stack_probe(*argv[1:])
    if argv and argv[0] == "band-split":
        return band_split(argv[1:])
    if argv and argv[0] == "resistance-study" and len(argv) in (2, 3):
        return resistance_study(*argv[1:])
    if argv == ["techlef"]:
        try:
            path = built(BUILD / "views" / "lef" / "uctox_hv.tlef", techlef.write(template.load()))
        except techlef.TechLefError as error:
            print(f"uctox techlef: {error}", file=sys.stderr)
            return 1
        print(f"uctox techlef: wrote {path}")
        return 0
    if argv == ["platform"]:
        try:
            paths = [
                built(BUILD / "platform" / "setRC.tcl", techlef.set_rc()),
                built(BUILD / "platform" / "make_tracks.tcl", techlef.make_tracks()),
            ]
            cell_lefs = sorted((BUILD / "views" / "lef").glob("uctox_hv__*.lef"))
            if not cell_lefs:
                raise techlef.TechLefError("no cell LEF in build/views/lef")
            paths.append(built(BUILD / "platform" / "uctox_hv_cells.lef", lef.merge(cell_lefs)))
        except (techlef.TechLefError, ValueError) as error:
            print(f"uctox platform: {error}", file=sys.stderr)
            return 1
        for path in paths:
            print(f"uctox platform: wrote {path}")
        return 0
    if len(argv) == 3 and argv[0] == "char-agree":
        try:
            disagree, largest = agreement.compare(agreement.load(argv[1]), agreement.load(argv[2]))
        except agreement.AgreementError as error:
            print(f"uctox char-agree: {error}", file=sys.stderr)
            return 1
        faults = [f"{point.place}: {point.old:.6g} {point.unit} against {point.new:.6g} {point.unit}"
                  for point in disagree]
        return verdict("char-agree", faults,
                       f"every figure agrees: delays and transitions within {largest['timing'] * 1e3:.3g} ps, "
                       f"energies within {largest['energy'] * 1e3:.3g} fJ, "
                       f"pin capacitances within {largest['capacitance'] * 1e3:.3g} fF, "
                       f"leakages within {largest['leakage']:.3g} nW")
    if argv and argv[0] == "bench-cells":
        try:
            decks = {f"benches/{name}.sp": (ROOT / "benches" / f"{name}.sp").read_text() for name in
                     sorted({bench for bench, _ in configuration.STAND_INS.values()})}
            faults = configuration.bench_faults(loaded("bench-cells", argv[1:]), decks,
                                                (ROOT / "signoff" / "uctox_hv.toml").read_text())
        except OSError as error:
            print(f"uctox bench-cells: {error}", file=sys.stderr)
            return 1
        return verdict("bench-cells", faults, "every decap and fill cell has its bench instance and row")
    if len(argv) == 2 and argv[0] == "block-cells":
        try:
            faults = block.netlist_faults(Path(argv[1]).read_text(), block.netlist_cells(), spec.library_cells(),
                                          argv[1])
        except (OSError, block.BlockError) as error:
            print(f"uctox block-cells: {error}", file=sys.stderr)
            return 1
        return verdict("block-cells", faults, f"{argv[1]} holds every row cell")
    if len(argv) == 3 and argv[0] == "block-masters":
        try:
            counts, faults = block.check_masters(Path(argv[1]).read_text(), Path(argv[2]).read_text(),
                                                 block.row_cells())
        except (OSError, block.BlockError) as error:
            print(f"uctox block-masters: {error}", file=sys.stderr)
            return 1
        return verdict("block-masters", faults,
                       ", ".join(f"{count} {name}" for name, count in sorted(counts.items())))
    if len(argv) >= 3 and argv[0] == "block-timing":
        log = Path(argv[1])
        try:
            text = log.read_text()
            figures = block.parse_summary(text, argv[2:])
            faults = block.timing_faults(figures)
            made_by = f"{log} of `make block` on {datetime.date.today().isoformat()}"
            path = built(log.parent / "block_timing.md", block.report(figures, text, made_by))
        except (OSError, block.BlockError) as error:
            print(f"uctox block-timing: {error}", file=sys.stderr)
            return 1
        return verdict("block-timing", faults, f"wrote {path}")
    if argv == ["site"]:
        path = built(BUILD / "views" / "lef" / "uctox_hv_site.lef", lef.site(template.load()))
        print(f"uctox site: wrote {path}")
        return 0
    if argv == ["char-study"]:
        try:
            entries = study.run()
            made_by = f"build/char and build/char-reference of `make char-study` on {datetime.date.today().isoformat()}"
            path = built(BUILD / "reports" / "char_study.md", study.report(entries, made_by))
        except study.StudyError as error:
            print(f"uctox char-study: {error}", file=sys.stderr)
            return 1
        faults = [f"{row['cell']} at {row['corner']}: {point.place}: {point.old:.6g} {point.unit} in the reference, "
                  f"{point.new:.6g} {point.unit} in the table deck" for row in entries for point in row["over"]]
        print(f"uctox char-study: wrote {path}")
        return verdict("char-study", faults, "every figure agrees with its reference")
    if len(argv) == 3 and argv[0] == "char-reference":
        try:
            found = char.characterise(model.load(argv[1]), corners.by_name(argv[2]), "char-reference")
        except ERRORS as error:
            print(f"uctox char-reference {argv[1]}: {error}", file=sys.stderr)
            return 1
        print(f"uctox char-reference {argv[1]}: wrote the results of {found['corner']['name']}")
        return 0
    if len(argv) == 3 and argv[0] == "char":
        step, cell, corner_name = argv
    elif len(argv) == 2 and argv[0] in STEPS:
        step, cell = argv
    else:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        cell_model = model.load(cell)
        path = step_char(cell_model, corner_name) if step == "char" else STEPS[step](cell_model)
    except ERRORS as error:
        print(f"uctox {step} {cell}: {error}", file=sys.stderr)
        return 1
    print(f"uctox {step} {cell}: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
