"""Checks of the routed block: its masters, its rows, and its timing at every corner."""
import re
from pathlib import Path

import yaml

from ..cell.spec import SPECS


class BlockError(Exception):
    pass


def row_cells(specs=SPECS, placed_by_flow=("fill",)):
    """Every cell that the block itself must hold; fill goes where the flow leaves gaps."""
    cells = []
    for path in sorted(Path(specs).glob("*.yaml")):
        spec = yaml.safe_load(path.read_text())
        if not isinstance(spec, dict) or "function" not in spec:
            raise BlockError(f"{path.name}: no function")
        if spec["function"] not in placed_by_flow:
            cells.append(f"uctox_hv__{path.stem}")
    return cells


def netlist_cells(specs=SPECS):
    """The row cells that the block netlist must instantiate: the flow inserts the taps."""
    return row_cells(specs, ("fill", "tapvpwrvgnd"))


def components_section(text):
    match = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not match:
        raise BlockError("DEF has no COMPONENTS section")
    return int(match.group(1)), match.group(2)


def def_masters(text):
    """Instance count of each master in a DEF's COMPONENTS section."""
    declared, body = components_section(text)
    counts = {}
    entries = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", body, re.M)
    for _, master in entries:
        counts[master] = counts.get(master, 0) + 1
    if len(entries) != declared:
        raise BlockError(f"DEF declares {declared} components and lists {len(entries)}")
    return counts


def lef_macros(text):
    """Class and width (nm) of every macro in a LEF."""
    macros = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1\b", text, re.M | re.S):
        kind = re.search(r"^\s*CLASS ([A-Z ]+?) ;", body, re.M)
        size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
        if not kind or not size:
            raise BlockError(f"LEF macro {name} lacks CLASS or SIZE")
        macros[name] = (kind.group(1), round(float(size.group(1)) * 1000))
    if not macros:
        raise BlockError("LEF holds no macro")
    return macros


# Rows and placement

ROW_LINE = re.compile(r"ROW\s+(?P<name>\S+)\s+(?P<site>\S+)\s+(?P<x>-?\d+)\s+(?P<y>-?\d+)\s+(?P<orient>N|S|FN|FS)\s+"
                 r"DO\s+(?P<count>\d+)\s+BY\s+1\s+STEP\s+(?P<step>\d+)\s+\d+\s*;")
PLACE = re.compile(r"\+\s*(?:PLACED|FIXED)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(N|S|E|W|FN|FS|FE|FW)\b")

# A cell keeps its rails when it is mirrored about the y axis, so each row takes two orientations.
ROW_ORIENTS = {"N": {"N", "FN"}, "FN": {"N", "FN"}, "FS": {"FS", "S"}, "S": {"FS", "S"}}


def def_units(text):
    match = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not match:
        raise BlockError("DEF has no UNITS DISTANCE MICRONS")
    return int(match.group(1))


def def_rows(text):
    """Name, site, origin, orientation, site count and step of every ROW."""
    rows = []
    for line in re.findall(r"^\s*ROW\s.*$", text, re.M):
        match = ROW_LINE.fullmatch(line.strip())
        if not match or int(match["step"]) == 0:
            raise BlockError(f"unparsed ROW line: {line.strip()}")
        rows.append({
            "name": match["name"],
            "site": match["site"],
            "x": int(match["x"]),
            "y": int(match["y"]),
            "orient": match["orient"],
            "count": int(match["count"]),
            "step": int(match["step"]),
        })
    if not rows:
        raise BlockError("DEF has no ROW")
    return rows


def def_components(text):
    """Name, master, position and orientation of every component, in DEF order."""
    components = []
    for statement in components_section(text)[1].split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        head = re.match(r"- (\S+) (\S+)", statement)
        place = PLACE.search(statement)
        if not head or not place:
            raise BlockError(f"unparsed component: {statement}")
        components.append({
            "name": head.group(1),
            "master": head.group(2),
            "x": int(place.group(1)),
            "y": int(place.group(2)),
            "orient": place.group(3),
        })
    return components


def row_faults(rows, components, widths, units):
    """Uncovered stretches of row, overlaps and components on no row, with widths in DEF units."""
    faults = []
    placed = {row["name"]: [] for row in rows}
    for component in components:
        left = component["x"]
        right = left + widths[component["master"]]
        row = next((row for row in rows if row["y"] == component["y"] and row["x"] <= left
                    and right <= row["x"] + row["count"] * row["step"]), None)
        if row is None:
            faults.append(f"{component['name']}: on no row")
            continue
        if component["orient"] not in ROW_ORIENTS[row["orient"]]:
            faults.append(f"{component['name']}: {component['orient']} in {row['name']}, a row of {row['orient']}")
        placed[row["name"]].append((left, right, component["name"]))

    for row in rows:
        edge = row["x"]
        last = None
        for left, right, name in sorted(placed[row["name"]]):
            if left < edge:
                faults.append(f"{name}: overlaps {last} in {row['name']}")
            elif left > edge:
                faults.append(uncovered(row, edge, left, units))
            if right > edge:
                edge, last = right, name
        end = row["x"] + row["count"] * row["step"]
        if end > edge:
            faults.append(uncovered(row, edge, end, units))
    return faults


def uncovered(row, left, right, units):
    sites, rest = divmod(right - left, row["step"])
    size = f"{(right - left) / units:.3f} um" if rest else f"{sites} site{'s' if sites > 1 else ''}"
    return f"{row['name']}: {size} uncovered at x {left / units:.3f} um"


def check_masters(def_text, lef_text, required):
    """Faults of the routed block: missing row cells, unknown masters, and rows not fully covered."""
    counts = def_masters(def_text)
    macros = lef_macros(lef_text)
    faults = [f"{cell}: not in the routed block" for cell in required if cell not in counts]
    faults += [f"{master}: in the block but not in the cell LEF" for master in sorted(counts) if master not in macros]

    # Coverage needs every master's width, so an unknown master stops the check at its own fault.
    units = def_units(def_text)
    rows = def_rows(def_text)
    components = def_components(def_text)
    if all(master in macros for master in counts):
        widths = {name: round(width * units / 1000) for name, (_, width) in macros.items()}
        faults += row_faults(rows, components, widths, units)
    return counts, faults


# Timing

SUMMARY = re.compile(
    r"^uctox_sta corner=(?P<corner>\S+) setup=(?P<setup>\S+) hold=(?P<hold>\S+) "
    r"unconstrained=(?P<unconstrained>\d+) unlinked=(?P<unlinked>\d+) endpoints=(?P<endpoints>\d+)$"
)


def parse_summary(text, corners):
    """Per-corner figures that block/sta.tcl prints, one line a corner."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("uctox_sta "):
            continue
        match = SUMMARY.match(line.strip())
        if not match:
            raise BlockError(f"unparsed timing line: {line.strip()}")
        try:
            setup, hold = float(match["setup"]), float(match["hold"])
        except ValueError:
            raise BlockError(f"unparsed timing line: {line.strip()}") from None
        figures[match["corner"]] = {
            "setup": setup,
            "hold": hold,
            "unconstrained": int(match["unconstrained"]),
            "unlinked": int(match["unlinked"]),
            "endpoints": int(match["endpoints"]),
        }
    missing = [corner for corner in corners if corner not in figures]
    if missing:
        raise BlockError(f"no timing for corner {missing[0]}")
    return figures


def timing_faults(figures):
    faults = []
    for corner, figure in figures.items():
        if figure["endpoints"] == 0:
            faults.append(f"{corner}: no timed endpoint")
        if figure["setup"] < 0:
            faults.append(f"{corner}: setup slack {figure['setup']:.4f} ns")
        if figure["hold"] < 0:
            faults.append(f"{corner}: hold slack {figure['hold']:.4f} ns")
        if figure["unconstrained"]:
            faults.append(f"{corner}: {figure['unconstrained']} unconstrained endpoints")
        if figure["unlinked"]:
            faults.append(f"{corner}: {figure['unlinked']} instances with no Liberty cell")
    return faults


def worst(figures, key):
    """Corner and value of the least slack of one kind."""
    corner = min(figures, key=lambda name: figures[name][key])
    return corner, figures[corner][key]


def corner_sections(text):
    """The text that block/sta.tcl prints for each corner."""
    sections = {}
    parts = re.split(r"^=== corner (\S+)\n", text, flags=re.M)
    for name, body in zip(parts[1::2], parts[2::2]):
        sections[name] = body
    return sections


def critical_path(section):
    """Start, end, arrival and cells of the setup path that OpenSTA reports first."""
    match = re.search(r"^Startpoint: (\S+).*?^Endpoint: (\S+).*?^Path Type: max\n(.*?)data arrival time",
                      section, re.M | re.S)
    if not match:
        raise BlockError("no setup path in the timing report")
    cells = re.findall(r"^\s.*?\s(\S+)/\S+ \((uctox_hv__\w+)\)$", match.group(3), re.M)
    arrival = re.findall(r"^\s+([-\d.]+)\s+data arrival time", section, re.M)
    seen = []
    for instance, master in cells:
        if (instance, master) not in seen:
            seen.append((instance, master))
    return {
        "start": match.group(1),
        "end": match.group(2),
        "arrival": float(arrival[0]) if arrival else None,
        "cells": seen,
    }


# The kit's OpenRCX rules for each process. Fast corners take minimum RC because hold is tightest there.
RC = {"tt": "nom", "ss": "max", "ff": "min"}


def rc_of(corner):
    """The OpenRCX rules of a corner, from the process at the head of its name."""
    process = corner.split("_")[0]
    if process not in RC:
        raise BlockError(f"{corner}: no RC for process {process}")
    return RC[process]


def report(figures, text, made_by):
    sections = corner_sections(text)
    lines = [
        f"<!-- generated by uctox.block.block (python -m uctox block-timing) from {made_by}; do not edit -->",
        "# Block timing",
        "",
        "The control block (block/uctox_hv_ctl.v) was placed and routed by `make block` and timed by",
        "block/sta.tcl in OpenSTA, with each corner's Liberty and the parasitics that OpenRCX extracted from the",
        "routed wires with the kit's rules. The typical corners take nominal RC, the slow ones maximum RC, and",
        "the fast ones minimum RC, where hold is tightest.",
        "The block has no register, so a 10 ns virtual clock times it from port to port.",
        "",
        "| corner | RC | setup slack (ns) | hold slack (ns) | arrival (ns) | critical path |",
        "|---|---|---|---|---|---|",
    ]
    for corner, figure in figures.items():
        rc = rc_of(corner)
        path = critical_path(sections.get(corner, ""))
        cells = " > ".join(f"{instance} ({master.removeprefix('uctox_hv__')})" for instance, master in path["cells"])
        lines.append(
            f"| {corner} | {rc} | {figure['setup']:.3f} | {figure['hold']:.3f} | "
            f"{path['arrival']:.3f} | {path['start']} > {cells} > {path['end']} |"
        )
    setup_corner, setup = worst(figures, "setup")
    hold_corner, hold = worst(figures, "hold")
    lines += [
        "",
        f"The least setup slack is {setup:.3f} ns at {setup_corner}, and the least hold slack {hold:.3f} ns at "
        f"{hold_corner}. Arrival times include the 2 ns input delay.",
        "",
    ]
    return "\n".join(lines)


def netlist_faults(verilog_text, required, library, name="block/uctox_hv_ctl.v"):
    """Row cells that the block netlist lacks, and masters of ours that have no spec."""
    masters = set(re.findall(r"^\s*(uctox_hv__\w+)\s+\w+\s*\(", verilog_text, re.M))
    faults = [f"{name} has no instance of {cell}: add one there" for cell in required if cell not in masters]
    faults += [f"{name} instantiates {cell}, which has no spec in specs/: remove it there"
               for cell in sorted(masters - set(library))]
    return faults
