"""P/N ratio of the logic cells: the make size loop, its sweep and the sizing check."""
import csv
import os
import re
import subprocess

from ..cell import corners
from ..cell import model as cell_model
from ..cell import spec as spec_loader
from ..cell.model import ModelError
from ..cell.planning import LayoutError
from ..cell.record import SizingError, load_record, record_path, record_text
from ..cell.spec import SpecError
from ..draw.contact_fill import ContactFillError
from ..draw.lef import LefError
from ..draw.magic import MagicError
from ..draw import steps
from ..paths import BUILD, ROOT
from . import spice, stimulus

PFET_LINE = re.compile(r"^(X\S+\s+(?:\S+\s+){4}sky130_fd_pr__pfet_\S+)(.*)$", re.IGNORECASE)
DEVICE_VALUE = re.compile(r"\b(ad|as|pd|ps|w)=([-+0-9.eE]+)")
# what stops one cell of make size and leaves the others to go on
SIZE_ERRORS = (SpecError, ModelError, LayoutError, ContactFillError, MagicError, LefError, SizingError,
               spice.SpiceError)


def ratio_of(model, width):
    """The recorded ratio of a unit pfet width (nm), checked to give that width back."""
    ratio = round(width / model.w_n, 3)
    if model.snap_width(model.w_n * ratio) != width:
        raise SizingError(f"{model.name}: ratio {ratio} does not give back the pfet width {width} nm")
    return ratio


# sweep netlist and deck

def sweep_netlist(text, cell, fixed_gates=()):
    """The extracted netlist with every pfet scaled by the parameter pscale, but
    for those whose gate is one of fixed_gates (a stage that keeps the
    inverter's ratio).

    Areas scale with the width, and perimeters grow by twice the added width."""
    lines, scaled = [], 0
    fixed = {gate.lower() for gate in fixed_gates}
    for line in text.splitlines():
        match = PFET_LINE.match(line)
        if not match or match.group(1).split()[2].lower() in fixed:
            lines.append(line)
            continue
        values = dict(DEVICE_VALUE.findall(match.group(2)))
        if set(values) != {"ad", "as", "pd", "ps", "w"}:
            raise SizingError(f"{cell}: pfet line without w, ad, as, pd and ps: {line.strip()}")
        width = values["w"]
        new = {
            "w": f"{{{width}*pscale}}",
            "ad": f"{{{values['ad']}*pscale}}",
            "as": f"{{{values['as']}*pscale}}",
            "pd": f"{{{values['pd']}+2*{width}*(pscale-1)}}",
            "ps": f"{{{values['ps']}+2*{width}*(pscale-1)}}",
        }
        lines.append(DEVICE_VALUE.sub(lambda found: f"{found.group(1)}={new[found.group(1)]}", line))
        scaled += 1
    if not scaled:
        raise SizingError(f"{cell}: the extracted netlist has no pfet to scale")
    return "\n".join(lines) + "\n"


def sweep_deck(model, corner, widths, drawn, extra=None, title="ratio sweep"):
    """A transient at each point of widths, with every pfet scaled by the point
    over drawn; extra(copies) gives measures of a study's own."""
    template = model.template
    slew, load = template.middle(model.drive)
    made = stimulus.copies(model)
    parameters, timing = stimulus.parameters(template, slew, load, model.drive, vdd=corner.vdd)
    lines = [f"* {title} of {model.name} at {corner.name}"]
    lines += spice.models(corner)
    lines += ['.include "sweep.spice"', parameters, ".param pscale=1", "vvpwr vpwr 0 {vdd}"]
    for copy in made:
        lines += copy.lines
    for copy in made:
        lines += copy.measures
    lines += stimulus.skew_measures(model, made, template)
    if extra:
        lines += extra(made)
    lines.append(".control")
    for width in widths:
        lines += [f"echo uctox point {width}", f"alterparam pscale={width / drawn:.9g}", "reset",
                  f"tran {timing['step'] * 1e-9:.4g} {timing['stop'] * 1e-9:.6g}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(model, widths, folder):
    """Signed worst-arc skew (%) at each unit pfet width (nm) on the extracted
    netlist of the model as drawn, at the typical corner of its supply."""
    netlist = BUILD / "extracted" / f"{model.name}.spice"
    if not netlist.is_file():
        raise SizingError(f"{model.name}: no extracted netlist at {netlist}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.spice").write_text(sweep_netlist(netlist.read_text(), model.name, model.fixed_gates()))
    corner = corners.typical(model.spec.supply)
    try:
        printout = spice.run(sweep_deck(model, corner, widths, model.w_p), folder, "sweep")
        points = spice.figures(printout)
        name = f"skew_{model.name}_pct"
        return {width: spice.require(points.get(str(width), {}), [name], f"width {width}")[0]
                for width in widths}
    except spice.SpiceError as error:
        raise SizingError(f"{model.name}: {error}") from None


def around(model, width, steps):
    """Unit pfet widths within steps grid steps of width, inside the template's ratio range."""
    grid = model.template.width_grid
    low, high = model.template.ratio_range
    widths = [width + step * grid for step in range(-steps, steps + 1)
              if low <= (width + step * grid) / model.w_n <= high]
    if width not in widths:
        raise SizingError(f"{model.name}: ratio {width / model.w_n:.3f} lies outside the sizing range "
                          f"{low:g} to {high:g}")
    return widths


def best(skews):
    """The width of least worst-arc skew; a tie goes to the lower width."""
    if not skews:
        raise SizingError("no sweep point to choose from")
    return min(skews, key=lambda width: (abs(skews[width]), width))


def settle(drawn):
    """Among drawn (width, skew) pairs: the least skew, then the lower width."""
    return min(drawn, key=lambda pair: (abs(pair[1]), pair[0]))


def solve(start, sweep_round, rounds):
    """The sizing loop. sweep_round(width) draws and extracts the cell at that
    unit pfet width and returns the skew at each swept width. A width drawn
    again ends the loop; a cycle is settled among its widths."""
    drawn = []
    width = start
    for _ in range(rounds):
        skews = sweep_round(width)
        drawn.append((width, skews[width]))
        chosen = best(skews)
        earlier = [pair[0] for pair in drawn]
        if chosen in earlier:
            return settle(drawn[earlier.index(chosen):])
        width = chosen
    return settle(drawn)


def check(recorded, skews, grid):
    """Fails when the best swept width lies more than one grid step from the record."""
    if recorded not in skews:
        raise SizingError(f"the sweep does not hold the recorded width {recorded} nm")
    chosen = best(skews)
    steps = abs(chosen - recorded) / grid
    if steps > 1:
        raise SizingError(f"best pfet width {chosen} nm lies {steps:g} grid steps from the recorded {recorded} nm")
    return chosen


# steps that draw and extract

def draw_and_extract(model):
    steps.step_cdl(model)
    steps.step_gds(model)
    steps.step_mag(model)
    steps.step_lef(model)
    result = subprocess.run(["signoff", "extract", "signoff/uctox_hv.toml", model.name], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        said = (result.stdout + result.stderr).strip().splitlines()
        raise SizingError(f"{model.name}: signoff extract failed: {said[-1] if said else 'it printed nothing'}")


def full_name(cell):
    return cell if cell.startswith("uctox_hv__") else f"uctox_hv__{cell}"


def size_order(cells, library):
    """The cells to size: those given, then every cell of the library whose
    drawing reads the ratio of one of them, each after the cells it reads."""
    models, refused = {}, []
    for cell in library:
        try:
            models[cell] = cell_model.start(cell)
        except SIZE_ERRORS as error:
            if cell in cells:
                refused.append(str(error))
    chosen = [cell for cell in cells if cell in models]
    chosen += sorted(cell for cell, drawn in models.items() if cell not in chosen and
                     set(drawn.reference_cells()) & set(chosen))
    for cell in cells:
        if cell not in library:
            refused.append(f"{cell}: no spec at {spec_loader.spec_path(cell)}")
    order = sorted(chosen, key=lambda cell: (bool(set(models[cell].reference_cells()) & set(chosen)),
                                             chosen.index(cell)))
    return [models[cell] for cell in order if models[cell].is_logic], refused


def size_one(first, log):
    """Solve one cell from its starting ratio: (ratio, skew)."""
    cell = first.name
    rounds = iter(range(1, first.template.sizing_rounds + 1))

    def sweep_round(width):
        drawn = cell_model.load(cell, ratio=width / first.w_n)
        draw_and_extract(drawn)
        folder = BUILD / "size" / cell / f"round_{next(rounds)}"
        skews = sweep(drawn, around(drawn, width, first.template.sweep_steps), folder)
        log(f"uctox size {cell}: drawn at {width} nm, best {best(skews)} nm")
        return skews

    width, skew = solve(first.w_p, sweep_round, first.template.sizing_rounds)
    return ratio_of(first, width), skew


def size(cells, log=print):
    """make size: solve the given logic cells from their starting ratios and
    record them, keeping every other cell's record.

    Each cell is recorded as soon as it is solved, so that a buffer sized after
    inv_1 draws its first stage at inv_1's new ratio. Whatever the outcome, the
    cell is drawn and extracted again at the ratio that the record then holds,
    so no view in build/ is left at a swept width."""
    library = spec_loader.library_cells()
    chosen, failures = size_order([full_name(cell) for cell in cells], library)
    if not chosen and not failures:
        raise SizingError(f"no logic cell among {', '.join(cells) or 'the cells given'}; the record is left as it was")
    path = record_path()
    entries = {}
    if os.path.exists(path):
        entries = {cell: (entry["ratio"], entry["skew_pct"]) for cell, entry in load_record(path).items()}
    removed = sorted(cell for cell in entries if cell not in library)
    for cell in removed:
        del entries[cell]
        log(f"uctox size {cell}: no spec in {spec_loader.SPECS}, so its record is dropped")
    if removed:
        write_record(path, entries)

    for first in chosen:
        try:
            entries[first.name] = size_one(first, log)
            write_record(path, entries)
            log(f"uctox size {first.name}: ratio {entries[first.name][0]:.3f}, "
                f"worst-arc skew {entries[first.name][1]:.2f}%")
        except SIZE_ERRORS as error:
            failures.append(named(first.name, error))
        try:
            draw_and_extract(cell_model.load(first.name))
        except SIZE_ERRORS as error:
            if named(first.name, error) not in failures:
                failures.append(f"{first.name}: can't be drawn again at its recorded ratio: {error}")
    if failures:
        raise SizingError("\n".join(failures))
    return path


def named(cell, error):
    """An error line that names its cell, once."""
    text = str(error)
    short = cell.removeprefix("uctox_hv__")
    return text if cell in text or f"{short}.yaml" in text else f"{cell}: {text}"


def write_record(path, entries):
    with open(path, "w") as handle:
        handle.write(record_text(entries))


def check_cells(cells, log=print):
    """make sizing-check: sweep each logic cell once around its recorded ratio,
    and write the record that this build gives into build/views."""
    record = load_record()
    entries, failures = {}, []
    for cell in cells:
        drawn = cell_model.load(cell)
        if not drawn.is_logic:
            continue
        if cell not in record:
            failures.append(f"{cell}: no entry in {record_path()}")
            continue
        width = drawn.w_p
        skews = sweep(drawn, around(drawn, width, drawn.template.check_steps), BUILD / "sizing-check" / cell)
        try:
            chosen = check(width, skews, drawn.template.width_grid)
            log(f"uctox sizing-check {cell}: recorded {width} nm, best {chosen} nm, skew {skews[width]:.2f}%")
        except SizingError as error:
            failures.append(f"{cell}: {error}")
        entries[cell] = (ratio_of(drawn, width), skews[width])
    for cell in record:
        if cell not in cells:
            failures.append(f"{cell}: in the record but not a cell of the library")
        elif cell not in entries:
            failures.append(f"{cell}: in the record but not a logic cell")
    path = BUILD / "views" / "sizing.yaml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(record_text(entries))
    if failures:
        raise SizingError("\n".join(failures))
    return path


def bench_skew(values_csv, cell, corner):
    """A cell's skew (%) at one corner as signoff's run of the skew bench printed it,
    from the spec table that signoff leaves (spec/values.csv)."""
    row = f"skew_{cell.removeprefix('uctox_hv__')}"
    try:
        with open(values_csv, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SizingError(f"{values_csv}: cannot be read ({error.strerror})") from None
    found = [entry for entry in rows if entry.get("row") == row and entry.get("where") == corner]
    if len(found) != 1:
        raise SizingError(f"{values_csv}: {len(found)} rows {row} at {corner}, where one was expected")
    try:
        return float(found[0]["value"])
    except (TypeError, ValueError):
        raise SizingError(f"{values_csv}: {row} at {corner} is {found[0]['value']!r}, not a number") from None


def agree(recorded, bench, limit):
    """Fails when the sizing record's skew and the bench's differ by more than limit points."""
    if abs(recorded - bench) > limit:
        raise SizingError(f"sizing record skew {recorded:.2f}% and bench skew {bench:.2f}% differ by "
                          f"{abs(recorded - bench):.2f} points, over {limit:g}")
    return abs(recorded - bench)
