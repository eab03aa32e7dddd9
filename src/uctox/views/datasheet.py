"""One-page datasheet of each cell, read from its built views, with the nearest
sky130_fd_sc_hd cell's figures beside it for context."""
import math
from decimal import Decimal, InvalidOperation
from pathlib import Path

import gdstk
import yaml
from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import select_pin

from ..cell import corners
from ..cell.logic import arcs
from ..cell.record import recorded_ratio
from ..draw import layout
from ..paths import BUILD, pdk_root
from .verilog import VerilogError, middle_delay, position

HD_PREFIX = "sky130_fd_sc_hd__"
HD_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
CONTEXT = Path("datasheet") / "hd_context.yaml"
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
HD_TABLES = ("cell_rise", "cell_fall")

# Layers of the layout picture, bottom first. The implants and the hvi marker
# cover the whole cell, so they are left out to keep the devices readable.
PICTURE_LAYERS = (
    ("nwell", "#e8dfa8", "0.6"),
    ("diff", "#43a047", "0.8"),
    ("tap", "#00897b", "0.8"),
    ("poly", "#e53935", "0.7"),
    ("licon", "#212121", "1"),
    ("li1", "#7e57c2", "0.55"),
    ("mcon", "#424242", "1"),
    ("met1", "#1e88e5", "0.45"),
)
PICTURE_SCALE = 100   # px per um
SYMBOL_PITCH = 20     # px between symbol pins


class DatasheetError(Exception):
    pass


# formats

def decimal(text, where):
    try:
        return Decimal(str(text).strip())
    except InvalidOperation:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None


def plain(value):
    """A Decimal without exponent or trailing zeros."""
    text = format(value.normalize(), "f")
    return "0" if text in ("-0", "") else text


def femtofarad(picofarad, where):
    return plain(decimal(repr(picofarad), where).scaleb(3))


def micron(nanometres):
    return f"{nanometres / 1000:.3f}"


def ordinal(number):
    suffix = "th" if 10 <= number % 100 <= 20 else {1: "st", 2: "nd", 3: "rd"}.get(number % 10, "th")
    return f"{number}{suffix}"


def one_line(error):
    return " ".join(str(error).split())


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


# LEF

def read_lef(path):
    """Macros and sites of one of our LEF files, every line accounted for."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no LEF file {path}")
    macros, sites = {}, {}
    stack = []
    layer = None
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue

        def fail():
            raise DatasheetError(f"{path.name}: line {number} is not understood: {line.strip()}")

        def numbers(values):
            try:
                return [Decimal(value) for value in values]
            except InvalidOperation:
                fail()

        if ended:
            fail()
        statement = words[-1] == ";"
        head, where = words[0], stack[-1][0] if stack else "LIBRARY"
        if head == "END":
            if words == ["END", "LIBRARY"] and not stack:
                ended = True
            elif not stack or len(words) != (1 if where in ("PORT", "OBS") else 2) or \
                    (len(words) == 2 and words[1] != stack[-1][1]):
                fail()
            else:
                stack.pop()
        elif where == "LIBRARY" and head in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR") and statement:
            pass
        elif where == "LIBRARY" and head in ("MACRO", "SITE") and len(words) == 2:
            record = {"pins": {}} if head == "MACRO" else {}
            (macros if head == "MACRO" else sites)[words[1]] = record
            stack.append((head, words[1], record))
        elif where in ("MACRO", "SITE") and head == "SIZE" and len(words) == 5 and words[2] == "BY" and statement:
            stack[-1][2]["size"] = tuple(numbers([words[1], words[3]]))
        elif where in ("MACRO", "SITE") and head == "CLASS" and statement:
            stack[-1][2]["class"] = " ".join(words[1:-1])
        elif where in ("MACRO", "SITE") and head == "SYMMETRY" and statement:
            pass
        elif where == "MACRO" and head in ("FOREIGN", "ORIGIN") and statement:
            pass
        elif where == "MACRO" and head == "SITE" and len(words) == 3 and statement:
            stack[-1][2]["site"] = words[1]
        elif where == "MACRO" and head == "PIN" and len(words) == 2:
            record = {"rects": []}
            stack[-1][2]["pins"][words[1]] = record
            stack.append(("PIN", words[1], record))
        elif where == "MACRO" and words == ["OBS"]:
            stack.append(("OBS", None, None))
        elif where == "PIN" and head in ("DIRECTION", "USE") and len(words) == 3 and statement:
            stack[-1][2][head.lower()] = words[1]
        elif where == "PIN" and head == "SHAPE" and len(words) == 3 and statement:
            pass
        elif where == "PIN" and words == ["PORT"]:
            stack.append(("PORT", None, stack[-1][2]))
        elif where in ("PORT", "OBS") and head == "LAYER" and len(words) == 3 and statement:
            layer = words[1]
        elif where in ("PORT", "OBS") and head == "RECT" and len(words) == 6 and statement and layer:
            rect = tuple(int(value * 1000) for value in numbers(words[1:5]))
            if where == "PORT":
                stack[-1][2]["rects"].append((layer, rect))
        else:
            fail()
    if stack or not ended:
        raise DatasheetError(f"{path.name}: ends before END LIBRARY")
    return macros, sites


def macro_of(cell, lef_path):
    macros, _ = read_lef(lef_path)
    if cell not in macros:
        raise DatasheetError(f"{cell}: {Path(lef_path).name} has no MACRO {cell}")
    macro = macros[cell]
    for key in ("size", "site", "class"):
        if key not in macro:
            raise DatasheetError(f"{cell}: the MACRO in {Path(lef_path).name} has no {key.upper()}")
    return macro


def site_of(name, lef_path):
    _, sites = read_lef(lef_path)
    if name not in sites or "size" not in sites[name]:
        raise DatasheetError(f"{Path(lef_path).name} has no SITE {name} with a SIZE")
    return sites[name]["size"]


# Liberty of our cells

def cell_groups(library, name):
    """Cell groups by name. liberty-parser's select_cell fails on a missing name in
    a library of quoted names while sorting them for its message, so it is not used."""
    return [group for group in library.get_groups("cell")
            if group.args and getattr(group.args[0], "value", group.args[0]) == name]


def open_liberty(path, cell):
    """The library and cell groups of a Liberty file, refused in one line."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{cell}: no Liberty file {path}")
    try:
        library = parse_liberty(path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{cell}: {path.name} does not parse: {one_line(error)}") from None
    for key, wanted in (("time_unit", "1ns"), ("leakage_power_unit", "1nW")):
        value = library.get(key)
        if getattr(value, "value", value) != wanted:
            raise DatasheetError(f"{cell}: {path.name} has {key} {value}, the datasheet reads {wanted}")
    load_unit = library.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2 or float(load_unit[0]) != 1 or \
            getattr(load_unit[1], "value", load_unit[1]).lower() != "pf":
        raise DatasheetError(f"{cell}: {path.name} has capacitive_load_unit {load_unit}, the datasheet reads 1 pf")
    found = cell_groups(library, cell)
    if len(found) != 1:
        raise DatasheetError(f"{cell}: {path.name} holds {len(found)} cells named {cell}, not one")
    return library, found[0]


def number_of(group, key, cell, where):
    value = group.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise DatasheetError(f"{cell}: {where} has no number for {key}")
    return value


def pin_group(cell_group, name, cell, lib_name):
    try:
        return select_pin(cell_group, name)
    except KeyError:
        raise DatasheetError(f"{cell}: {lib_name} has no pin {name}") from None


def middle_energy(output_group, arc, name, middle, cell, lib_name):
    """An internal power table's value at the middle point, as printed."""
    where = f"{name} of {arc.pin} -> {arc.output} in {lib_name}"
    groups = [group for group in output_group.get_groups("internal_power")
              if getattr(group.get("related_pin"), "value", None) == arc.pin]
    if len(groups) != 1:
        raise DatasheetError(f"{cell}: {len(groups)} internal_power groups for {arc.pin} -> {arc.output} "
                             f"in {lib_name}, the datasheet reads exactly one")
    found = groups[0].get_groups(name)
    if len(found) != 1 or any(key not in found[0] for key in ("index_1", "index_2", "values")):
        raise DatasheetError(f"{cell}: no complete {where}")
    energy = found[0]
    index_1, index_2 = energy.get_array("index_1")[0], energy.get_array("index_2")[0]
    rows = [row.value.split(",") for row in energy["values"]]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise DatasheetError(f"{cell}: {where} does not match its indices")
    try:
        slew = position(index_1, middle[0], "index_1", cell, where)
        load = position(index_2, middle[1], "index_2", cell, where)
    except VerilogError as error:
        raise DatasheetError(str(error)) from None
    return rows[slew][load].strip()


def corner_figures(cell_model, corner, lib_path):
    """Pin capacitance, leakage and the middle-point tables of one corner."""
    cell, function = cell_model.name, cell_model.function
    library, cell_group = open_liberty(lib_path, cell)
    lib_name = Path(lib_path).name
    conditions = library.get("default_operating_conditions")
    if getattr(conditions, "value", conditions) != corner.name:
        raise DatasheetError(f"{cell}: {lib_name} is for {conditions}, not {corner.name}")
    middle = cell_model.template.middle(cell_model.drive)
    figures = {
        "capacitance": {pin: number_of(pin_group(cell_group, pin, cell, lib_name), "capacitance", cell,
                                       f"pin {pin} in {lib_name}")
                        for pin in function.inputs},
        "leakage": number_of(cell_group, "cell_leakage_power", cell, lib_name),
        "arcs": [],
    }
    for arc in arcs(function):
        output_group = pin_group(cell_group, arc.output, cell, lib_name)
        row = {"pin": arc.pin, "output": arc.output}
        try:
            for name in TIMING_TABLES:
                row[name] = middle_delay(output_group, arc, name, middle, cell, lib_name)
        except VerilogError as error:
            raise DatasheetError(str(error)) from None
        for name in ENERGY_TABLES:
            row[name] = middle_energy(output_group, arc, name, middle, cell, lib_name)
        figures["arcs"].append(row)
    return figures


def skew_pct(rise, fall, where):
    rise, fall = float(rise), float(fall)
    if rise <= 0 or fall <= 0:
        raise DatasheetError(f"{where}: a delay of {rise} or {fall} ns gives no skew")
    return abs(rise - fall) / ((rise + fall) / 2) * 100


def worst_skew(arc_rows, where):
    """The arc with the greatest skew, with that skew in percent."""
    if not arc_rows:
        raise DatasheetError(f"{where}: no arc to take a skew from")
    skews = [skew_pct(row["cell_rise"], row["cell_fall"], where) for row in arc_rows]
    worst = max(range(len(skews)), key=lambda index: skews[index])
    return arc_rows[worst], skews[worst]


# kit context

def hd_name(cell_model):
    return f"{HD_PREFIX}{cell_model.function.name}_{cell_model.drive}"


def hd_liberty():
    try:
        return pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / HD_LIBERTY
    except RuntimeError as error:
        raise DatasheetError(f"the kit's {HD_LIBERTY} cannot be found: {error}") from None


def hd_table(timing, name, cell):
    found = timing.get_groups(name)
    if len(found) != 1 or any(key not in found[0] for key in ("index_1", "index_2", "values")):
        raise DatasheetError(f"{cell}: no complete {name} in the kit's Liberty")
    group = found[0]
    return {"index_1": group["index_1"][0].value, "index_2": group["index_2"][0].value,
            "values": [row.value for row in group["values"]]}


def context_text(cell_models, lib_path=None):
    """The kit's figures for the hd cell nearest each of ours, parsed once."""
    lib_path = Path(lib_path or hd_liberty())
    if not lib_path.is_file():
        raise DatasheetError(f"no kit Liberty {lib_path}")
    try:
        library = parse_liberty(lib_path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{lib_path.name} does not parse: {one_line(error)}") from None
    time_unit = library.get("time_unit")
    load_unit = library.get("capacitive_load_unit")
    if getattr(time_unit, "value", None) != "1ns" or not isinstance(load_unit, list) or \
            float(load_unit[0]) != 1 or getattr(load_unit[1], "value", "").lower() != "pf":
        raise DatasheetError(f"{lib_path.name}: units are not 1ns and 1 pf")
    cells, missing = {}, []
    for name in sorted({hd_name(cell_model) for cell_model in cell_models}):
        found = cell_groups(library, name)
        if len(found) > 1:
            raise DatasheetError(f"{lib_path.name} holds {len(found)} cells named {name}")
        if not found:
            missing.append(name)
            continue
        group = found[0]
        entry = {"area": repr(number_of(group, "area", name, lib_path.name)), "capacitance": {}, "arcs": []}
        for pin in group.get_groups("pin"):
            pin_name = pin.args[0]
            pin_name = getattr(pin_name, "value", pin_name)
            if getattr(pin.get("direction"), "value", None) == "input":
                entry["capacitance"][pin_name] = repr(number_of(pin, "capacitance", name, f"pin {pin_name}"))
            related = [getattr(timing.get("related_pin"), "value", None) for timing in pin.get_groups("timing")]
            if len(set(related)) != len(related):
                raise DatasheetError(f"{name}: the kit's Liberty holds several timing groups for one arc of "
                                     f"{pin_name}, the datasheet reads exactly one")
            for timing, related_pin in zip(pin.get_groups("timing"), related):
                entry["arcs"].append({"pin": related_pin, "output": pin_name,
                                      **{table_name: hd_table(timing, table_name, name) for table_name in HD_TABLES}})
        cells[name] = entry
    voltage = number_of(library, "nom_voltage", lib_path.name, "the library")
    data = {"liberty": lib_path.name, "nom_voltage": voltage, "cells": cells, "missing": missing}
    return (f"# generated by uctox.views.datasheet from the kit's {lib_path.name} (python -m uctox hd-context); "
            "do not edit\n" + yaml.safe_dump(data, sort_keys=True, width=200))


def load_context(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no kit context {path} (python -m uctox hd-context writes it)")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError:
        raise DatasheetError(f"{path.name} is not valid YAML") from None
    if not isinstance(data, dict) or not {"liberty", "nom_voltage", "cells", "missing"} <= set(data):
        raise DatasheetError(f"{path.name} lacks liberty, nom_voltage, cells or missing")
    if name not in data["cells"] and name not in data["missing"]:
        raise DatasheetError(f"{path.name} was made without {name}")
    return data, data["cells"].get(name)


def nearest(index, wanted, where):
    """Position of the index value nearest to wanted by ratio, as the tables are geometric."""
    if not index or min(index) <= 0:
        raise DatasheetError(f"{where}: index holds no positive values")
    return min(range(len(index)), key=lambda place: abs(math.log(index[place] / wanted)))


def hd_middle(entry_table, middle, where):
    index_1 = [float(decimal(value, where)) for value in entry_table["index_1"].split(",")]
    index_2 = [float(decimal(value, where)) for value in entry_table["index_2"].split(",")]
    rows = [row.split(",") for row in entry_table["values"]]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise DatasheetError(f"{where} does not match its indices")
    slew, load = nearest(index_1, middle[0], where), nearest(index_2, middle[1], where)
    value = plain(decimal(rows[slew][load], where))
    return value, (slew, len(index_1), index_1[slew]), (load, len(index_2), index_2[load])


# pictures

def coordinate(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def read_gds(gds_path, cell):
    """Polygons (um) by GDS layer and the labels of one cell."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise DatasheetError(f"{cell}: no GDS {gds_path}")
    try:
        library = gdstk.read_gds(str(gds_path))
    except Exception as error:   # gdstk raises plain errors on a damaged stream
        raise DatasheetError(f"{cell}: {gds_path.name} cannot be read ({one_line(error)})") from None
    found = [item for item in library.cells if item.name == cell]
    if len(found) != 1:
        raise DatasheetError(f"{cell}: {gds_path.name} holds no single cell {cell}")
    scale = library.unit / 1e-6
    shapes = {}
    for polygon in found[0].polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points * scale)
    labels = [(label.text, (label.layer, label.texttype), tuple(float(value) * scale for value in label.origin))
              for label in found[0].labels]
    return shapes, labels


def pin_rects(cell, shapes, labels):
    """The li1 pin rectangle (nm) under each label, as the layout marks a pin."""
    layer = layout.PIN_LAYERS["li1"]
    boxes = [tuple(round(value * 1000) for value in (*polygon.min(axis=0), *polygon.max(axis=0)))
             for polygon in shapes.get(layer, [])]
    pins = {}
    for text, label_layer, (x, y) in labels:
        if label_layer != layer:
            continue
        x, y = round(x * 1000), round(y * 1000)
        under = [box for box in boxes if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        if len(under) != 1:
            raise DatasheetError(f"{cell}: the label {text} lies on {len(under)} li1 pin shapes, not one")
        pins[text] = under[0]
    return pins


def access_x(cell_model, name, rect):
    """Centre x (nm) of the mcon square on the pin grid that the pin shape holds.
    Where a pin shape runs along a track past more than one column, the square
    is the one at an end of it, because the layout extends the pin's li1 to
    reach its square."""
    template, half = cell_model.template, cell_model.rules.mcon_size // 2
    x0, y0, x1, y1 = rect
    found = [template.pin_x(column) for column in range(x1 // template.pin_x_pitch + 1)
             if x0 <= template.pin_x(column) - half and template.pin_x(column) + half <= x1]
    if y1 - y0 < 2 * half or not found:
        raise DatasheetError(f"{cell_model.name}: pin {name} holds no mcon square on the pin grid")
    ends = [x for x in found if x - half == x0 or x + half == x1]
    return ends or found


def layout_svg(shapes, labels, gds_name):
    boundary = shapes.get(layout.LAYERS["boundary"], [])
    if len(boundary) != 1:
        raise DatasheetError(f"{gds_name} holds {len(boundary)} prBoundary shapes, not one")
    drawn = [(name, colour, opacity, shapes.get(layout.LAYERS[name], [])) for name, colour, opacity in PICTURE_LAYERS]
    points = [point for _, _, _, polygons in drawn for polygon in polygons for point in polygon]
    points += list(boundary[0])
    left, right = min(x for x, _ in points), max(x for x, _ in points)
    bottom, top = min(y for _, y in points), max(y for _, y in points)
    width, height = right - left, top - bottom

    def flipped(x, y):
        return coordinate(x - left), coordinate(top - y)

    lines = [f"<!-- generated by uctox.views.datasheet from {gds_name}; do not edit -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{round(width * PICTURE_SCALE)}" '
             f'height="{round(height * PICTURE_SCALE)}" viewBox="0 0 {coordinate(width)} {coordinate(height)}">',
             "<style>" + "".join(f".{name}{{fill:{colour};fill-opacity:{opacity}}}"
                                 for name, colour, opacity, _ in drawn)
             + ".boundary{fill:none;stroke:#000;stroke-width:0.01}"
             + "text{font:0.12px sans-serif;fill:#000}</style>"]
    for name, _, _, polygons in drawn:
        if not polygons:
            continue
        lines.append(f'<g class="{name}">')
        for polygon in polygons:
            xs, ys = sorted({x for x, _ in polygon}), sorted({y for _, y in polygon})
            if len(polygon) == 4 and len(xs) == 2 and len(ys) == 2:
                x, y = flipped(xs[0], ys[1])
                lines.append(f'<rect x="{x}" y="{y}" width="{coordinate(xs[1] - xs[0])}" '
                             f'height="{coordinate(ys[1] - ys[0])}"/>')
            else:
                lines.append('<polygon points="' + " ".join(",".join(flipped(x, y)) for x, y in polygon) + '"/>')
        lines.append("</g>")
    xs, ys = sorted({x for x, _ in boundary[0]}), sorted({y for _, y in boundary[0]})
    x, y = flipped(xs[0], ys[-1])
    lines.append(f'<rect class="boundary" x="{x}" y="{y}" width="{coordinate(xs[-1] - xs[0])}" '
                 f'height="{coordinate(ys[-1] - ys[0])}"/>')
    pin_layers = {layout.PIN_LAYERS[name] for name in ("li1", "met1")}
    for text, label_layer, origin in labels:
        if label_layer in pin_layers:
            x, y = flipped(*origin)
            lines.append(f'<text x="{x}" y="{y}" text-anchor="middle">{text}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n", [name for name, _, _, polygons in drawn if polygons]


def symbol_svg(cell_model):
    function = cell_model.function
    inputs, outputs = function.inputs, function.outputs
    rows = max(len(inputs), len(outputs))
    box_left, box_width, stub = 40, 80, 30
    height = (rows + 1) * SYMBOL_PITCH
    width = box_left + box_width + stub + 40
    lines = ["<!-- generated by uctox.views.datasheet from the function table; do not edit -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
             f'viewBox="0 0 {width} {height}">',
             "<style>line,rect{stroke:#000;stroke-width:1.5;fill:none}text{font:12px sans-serif}</style>",
             f'<rect x="{box_left}" y="5" width="{box_width}" height="{height - 10}"/>',
             f'<text x="{box_left + box_width // 2}" y="{height // 2 + 4}" text-anchor="middle">'
             f'{function.name}</text>']
    for side, names in (("in", inputs), ("out", outputs)):
        offset = (rows - len(names)) * SYMBOL_PITCH // 2
        for index, name in enumerate(names):
            y = SYMBOL_PITCH * (index + 1) + offset
            if side == "in":
                lines.append(f'<line x1="{box_left - stub}" y1="{y}" x2="{box_left}" y2="{y}"/>')
                lines.append(f'<text x="{box_left - stub}" y="{y - 4}">{name}</text>')
            else:
                right = box_left + box_width
                lines.append(f'<line x1="{right}" y1="{y}" x2="{right + stub}" y2="{y}"/>')
                lines.append(f'<text x="{right + stub}" y="{y - 4}" text-anchor="end">{name}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


# the page

def ratio_source(cell_model):
    if recorded_ratio(cell_model.name) == cell_model.ratio:
        return "recorded by make size in the sizing record (views/sizing.yaml)"
    source = "the spec's starting ratio" if cell_model.spec.ratio == cell_model.ratio else \
        "the template's starting ratio"
    if cell_model.is_logic:
        return f"{source}, not yet solved by make size"
    return f"{source}, as make size solves only cells with a timing arc"


def device_rows(cell_model):
    # logical_devices() lists the devices in the order their first fingers appear,
    # so the labels collected here line up with it
    lengths = {}
    for finger in cell_model.transistors:
        lengths.setdefault(finger.device, set()).add(finger.length)
    logical = cell_model.logical_devices()
    if len(logical) != len(lengths):
        raise DatasheetError(f"{cell_model.name}: {len(logical)} logical devices but {len(lengths)} device labels")
    rows = []
    for (kind, gate, total, fingers, finger_width), length in zip(logical, lengths.values()):
        if len(length) != 1:
            raise DatasheetError(f"{cell_model.name}: the fingers on {gate} differ in length")
        rows.append((cell_model.model_name(kind), gate, fingers, micron(finger_width), micron(total),
                     micron(length.pop())))
    return rows


def pin_rows(cell_model, macro, pins, figures):
    rows = []
    for name in cell_model.ports:
        if name not in macro["pins"]:
            raise DatasheetError(f"{cell_model.name}: the LEF has no pin {name}")
        pin = macro["pins"][name]
        x = ""
        if pin.get("use") == "SIGNAL":
            if name not in pins:
                raise DatasheetError(f"{cell_model.name}: the layout has no li1 pin shape for {name}")
            x = ", ".join(micron(value) for value in access_x(cell_model, name, pins[name]))
        capacitance = [femtofarad(corner["capacitance"][name], f"{cell_model.name} pin {name}")
                       if name in corner["capacitance"] else "" for corner in figures.values()]
        layers = ", ".join(sorted({layer for layer, _ in pin["rects"]}))
        rows.append((name, pin.get("direction", "").lower(), layers, x, *capacitance))
    return rows


def hd_section(cell_model, build, area, typical, ours):
    """The kit's figures beside ours; ours are None for a cell without Liberty."""
    name = hd_name(cell_model)
    data, entry = load_context(build / CONTEXT, name)
    voltage = f"{data['nom_voltage']:g} V"
    lines = ["", "## Nearest sky130_fd_sc_hd cell", ""]
    if entry is None:
        lines.append(f"{name} is not in the kit's {data['liberty']}, so no {voltage} figures are given.")
        return lines
    middle = cell_model.template.middle(cell_model.drive)
    rows = [("area (um²)", plain(decimal(entry["area"], name)), area)]
    for pin in cell_model.function.inputs:
        kit = femtofarad(float(entry["capacitance"][pin]), name) if pin in entry["capacitance"] else "no such pin"
        rows.append((f"{pin} capacitance (fF)", kit,
                     femtofarad(ours["capacitance"][pin], cell_model.name) if ours else ""))
    points = set()
    ours_by_arc = {(row["pin"], row["output"]): row for row in ours["arcs"]} if ours else {}
    kit_by_arc = {(arc["pin"], arc["output"]): arc for arc in entry["arcs"]}
    for arc in arcs(cell_model.function):
        key = (arc.pin, arc.output)
        for table_name, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
            if key in kit_by_arc:
                value, slew, load = hd_middle(kit_by_arc[key][table_name], middle,
                                              f"{table_name} of {arc.pin} -> {arc.output} of {name}")
                points.add((slew, load))
            else:
                value = "no such arc"
            rows.append((f"{arc.pin} -> {arc.output} {edge} delay (ns)", value,
                         ours_by_arc[key][table_name] if ours else ""))
    source = f"the kit's {data['liberty']} ({voltage}, typical)"
    lines.append(f"For context only, {name} is the kit's thin-oxide cell of the same function and drive, "
                 f"with its figures read from {source}" + (f" and ours from the Liberty of {typical.name}."
                                                           if ours else "."))
    for (slew, slews, slew_value), (load, loads, load_value) in sorted(points):
        lines.append(f"Its delays are taken at the table point nearest by ratio to our middle point, "
                     f"the {ordinal(slew + 1)} of {slews} slews ({slew_value:g} ns) and the {ordinal(load + 1)} "
                     f"of {loads} loads ({load_value:g} pF).")
    header = ("figure", name, cell_model.name + (f" at {typical.name}" if ours else ""))
    return lines + [""] + table(header, rows)


def function_section(cell_model, macro, files):
    cell, function = cell_model.name, cell_model.function
    lines = ["", "## Function", ""]
    if not function.outputs:
        return lines + [f"The cell has no signal pins and no logic function. Its LEF class is {macro['class']}."]
    files[f"{cell}.symbol.svg"] = symbol_svg(cell_model)
    lines += table(("output", "Liberty function"),
                   [(output, f"`{function.expression[output]}`") for output in function.outputs])
    return lines + ["", f"![symbol of {cell}]({cell}.symbol.svg)"]


def pins_section(cell_model, macro, pins, figures):
    lines = ["", "## Pins", ""]
    shown = figures if cell_model.function.inputs else {}
    if cell_model.function.inputs or cell_model.function.outputs:
        lines.append("The x position is the centre of the mcon-sized access square that each signal pin holds on "
                     "the pin grid, read from the pin shapes of the layout. Direction and layer are read from "
                     "the LEF" + (", and capacitance is the Liberty pin capacitance at each corner." if shown
                                  else "."))
    else:
        lines.append("The cell has supply pins only, read from the LEF.")
    header = ["pin", "direction", "layer", "x (um)"] + [f"C at {name} (fF)" for name in shown]
    return lines + [""] + table(header, pin_rows(cell_model, macro, pins, shown))


def size_section(macro, site_size, area):
    (width, height), (site_width, site_height) = macro["size"], site_size
    return ["", "## Size", ""] + table(("figure", "value"), [
        ("LEF SIZE", f"{plain(width)} um by {plain(height)} um"),
        ("sites", f"{plain(width / site_width)} of {macro['site']} ({plain(site_width)} um by "
                  f"{plain(site_height)} um)"),
        ("area", f"{area} um²"),
    ])


def devices_section(cell_model):
    path, reason = layout.path_of(cell_model.function.name)
    facts = [("drawing path", path), ("reason", reason)]
    if not cell_model.transistors:
        return ["", "## Devices", ""] + table(("figure", "value"), facts) + ["", "The cell holds no transistors."]
    facts.insert(0, ("P/N ratio", f"{cell_model.ratio:g}, {ratio_source(cell_model)}"))
    return (["", "## Devices", ""] + table(("figure", "value"), facts) + [""] +
            table(("device", "gate", "fingers", "W per finger (um)", "total W (um)", "L (um)"),
                  device_rows(cell_model)))


def timing_section(cell_model, figures):
    lines = ["", "## Timing and power", ""]
    if not figures and cell_model.transistors:
        return lines + ["The cell has no output, so it is not characterised and has no Liberty. Its capacitance "
                        "across the supply is held by the decap bench in signoff."]
    if not figures:
        return lines + ["The cell holds no transistors, so it is not characterised and has no Liberty. Pin "
                        "capacitance, delay, transition, energy, leakage and skew do not apply."]
    template = cell_model.template
    middle = template.middle(cell_model.drive)
    if arcs(cell_model.function):
        lines += [f"Every figure is the value printed in the corner's Liberty at the middle point, "
                  f"{middle[0]:g} ns input transition ({ordinal(len(template.slews_ns) // 2 + 1)} of "
                  f"{len(template.slews_ns)}) and {middle[1]:g} pF load ({ordinal(template.load_points // 2 + 1)} "
                  f"of {template.load_points}). Energy is the internal energy of one output edge.", ""]
        rows = [(name, f"{row['pin']} -> {row['output']}", *(row[key] for key in TIMING_TABLES + ENERGY_TABLES))
                for name, corner in figures.items() for row in corner["arcs"]]
        lines += table(("corner", "arc", "rise delay (ns)", "fall delay (ns)", "rise transition (ns)",
                        "fall transition (ns)", "rise energy (pJ)", "fall energy (pJ)"), rows)
    else:
        lines.append("No output depends on an input, so the Liberty holds no timing arc, and delay, transition, "
                     "energy and skew do not apply.")
    lines += ["", "Leakage is the Liberty's cell_leakage_power" +
              (", the mean over the input states." if cell_model.function.inputs else "."), ""]
    return lines + table(("corner", "leakage (nW)"), [(name, repr(corner["leakage"]))
                                                      for name, corner in figures.items()])


def skew_section(cell_model, figures):
    if not figures or not arcs(cell_model.function):
        return []
    lines = ["", "## Skew", "",
             "Skew is |tplh - tphl| over their mean, worst over the arcs, with tplh and tphl read from cell_rise "
             "and cell_fall in the Liberty of each typical corner at the middle point.", ""]
    rows = []
    for corner in corners.load():
        if corner.process != "tt":
            continue
        row, skew = worst_skew(figures[corner.name]["arcs"], f"{cell_model.name} at {corner.name}")
        rows.append((corner.name, f"{row['pin']} -> {row['output']}", row["cell_rise"], row["cell_fall"],
                     f"{skew:.2f}"))
    return lines + table(("corner", "worst arc", "tplh (ns)", "tphl (ns)", "skew (%)"), rows)


def page(cell_model, build=None):
    """The datasheet's files, {file name: text}."""
    build = Path(build or BUILD)
    cell, views = cell_model.name, build / "views"
    macro = macro_of(cell, views / "lef" / f"{cell}.lef")
    site_size = site_of(macro["site"], views / "lef" / f"{macro['site']}.lef")
    width, height = macro["size"]
    if width / site_size[0] != int(width / site_size[0]) or height != site_size[1]:
        raise DatasheetError(f"{cell}: SIZE {width} BY {height} is not a whole number of {macro['site']} sites")
    area = plain(width * height)
    shapes, labels = read_gds(build / "gds" / f"{cell}.gds", cell)
    picture, shown = layout_svg(shapes, labels, f"{cell}.gds")

    figures, typical = {}, None
    if cell_model.transistors and cell_model.function.outputs:
        for corner in corners.load():
            figures[corner.name] = corner_figures(cell_model, corner, views / "lib" / corner.name / f"{cell}.lib")
        typical = corners.typical(cell_model.spec.supply)

    files = {f"{cell}.layout.svg": picture}
    lines = [f"<!-- generated by uctox.views.datasheet (python -m uctox datasheet {cell}); do not edit -->",
             f"# {cell}", "",
             f"Function `{cell_model.function.name}` at drive {cell_model.drive}, aimed at "
             f"{cell_model.spec.supply:g} V."]
    lines += function_section(cell_model, macro, files)
    lines += pins_section(cell_model, macro, pin_rects(cell, shapes, labels), figures)
    lines += size_section(macro, site_size, area)
    lines += devices_section(cell_model)
    lines += timing_section(cell_model, figures)
    lines += skew_section(cell_model, figures)
    lines += ["", "## Layout", "",
              f"Drawn from the cell's GDS, layers {', '.join(shown)} and the prBoundary, without the implants "
              "and the hvi marker.", "", f"![layout of {cell}]({cell}.layout.svg)"]
    lines += hd_section(cell_model, build, area, typical, figures[typical.name] if typical else None)
    files[f"{cell}.md"] = "\n".join(lines) + "\n"
    return files


def write(cell_model, build=None):
    build = Path(build or BUILD)
    folder = build / "views" / "datasheet"
    files = page(cell_model, build)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder / f"{cell_model.name}.md"
