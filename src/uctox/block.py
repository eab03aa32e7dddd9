"""Checks of the routed block: its masters, and its timing at every corner."""
import re
from pathlib import Path

import yaml

from .spec import SPECS


class BlockError(Exception):
    pass


def row_cells(specs=SPECS):
    """Every cell that the block itself must hold; fill goes where the flow leaves gaps."""
    cells = []
    for path in sorted(Path(specs).glob("*.yaml")):
        spec = yaml.safe_load(path.read_text())
        if not isinstance(spec, dict) or "function" not in spec:
            raise BlockError(f"{path.name}: no function")
        if spec["function"] != "fill":
            cells.append(f"uctox_hv__{path.stem}")
    return cells


def def_masters(text):
    """Instance count of each master in a DEF's COMPONENTS section."""
    match = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.M | re.S)
    if not match:
        raise BlockError("DEF has no COMPONENTS section")
    counts = {}
    entries = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", match.group(2), re.M)
    for _, master in entries:
        counts[master] = counts.get(master, 0) + 1
    if len(entries) != int(match.group(1)):
        raise BlockError(f"DEF declares {match.group(1)} components and lists {len(entries)}")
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


def check_masters(def_text, lef_text, required, site_width_nm):
    """Faults of the routed block's masters: missing row cells, unknown masters, one-site cells."""
    counts = def_masters(def_text)
    macros = lef_macros(lef_text)
    faults = [f"{cell}: not in the routed block" for cell in required if cell not in counts]
    faults += [f"{master}: in the block but not in the cell LEF" for master in sorted(counts) if master not in macros]

    # A one-site master would let placement leave one-site gaps, which no fill of ours can close.
    faults += [f"{name}: one site wide" for name, (_, width) in sorted(macros.items()) if width <= site_width_nm]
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


def rc_of(corner):
    return "max" if corner.startswith("ss_") else "nom"


def report(figures, text, made_by):
    sections = corner_sections(text)
    lines = [
        f"<!-- generated by uctox.block (python -m uctox block-timing) from {made_by}; do not edit -->",
        "# Block timing",
        "",
        "The control block (block/uctox_hv_ctl.v) was placed and routed by `make block` and timed by",
        "block/sta.tcl in OpenSTA, with each corner's Liberty and the parasitics that OpenRCX extracted from the",
        "routed wires with the kit's rules (nominal RC at the typical corners, maximum RC at the slow ones).",
        "The block has no register, so a 10 ns virtual clock times it from port to port.",
        "",
        "| corner | RC | setup slack (ns) | hold slack (ns) | arrival (ns) | critical path |",
        "|---|---|---|---|---|---|",
    ]
    for corner, figure in figures.items():
        path = critical_path(sections.get(corner, ""))
        cells = " > ".join(f"{instance} ({master.removeprefix('uctox_hv__')})" for instance, master in path["cells"])
        lines.append(
            f"| {corner} | {rc_of(corner)} | {figure['setup']:.3f} | {figure['hold']:.3f} | "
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
