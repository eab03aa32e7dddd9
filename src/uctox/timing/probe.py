"""Schematic probe of the stack sizing rules: skew, delay and input capacitance
of the stacked functions at the middle point, swept over the P/N ratio."""
import dataclasses
from concurrent.futures import ProcessPoolExecutor

from ..cell import corners, logic
from ..cell import rules as rule_tables
from ..cell import spec as spec_loader
from ..cell import template as template_loader
from ..cell.functions import FUNCTIONS, Device, Parallel, Series
from ..cell.model import CellModel, ModelError, stack_positions
from ..paths import BUILD
from . import sizing, spice, stimulus

FUNCTION_NAMES = ("nand2", "nor2", "a21oi")
SUPPLIES = (3.3, 5.0)
RATIOS = tuple(round(0.1 * step, 1) for step in range(10, 61))
DRAWN_RATIO = 3.0
# diffusion beyond the gate on each side of a finger (um), between the
# extracted cells' shared columns (0.14 to 0.16) and their rail columns (0.27)
DIFFUSION_UM = 0.2
# the tapered device of each function, its factor in the first releases, and
# the factors tried under the rule of equal pull
TAPERS = {
    "nand2": ("n", "B", 0.8, (0.7, 0.8, 0.9)),
    "nor2": ("p", "A", 1.3, (1.15, 1.3, 1.5)),
    "a21oi": ("n", "A2", 0.8, (0.7, 0.8, 0.9)),
}


class ProbeError(Exception):
    pass


class StackDepthModel(CellModel):
    """The first releases' rule: every device of a stack at its depth times the unit."""

    def network_widths(self, network, unit, band, root):
        return {f"{root}{path}": round(unit * depth * device.scale)
                for path, device, depth in stack_positions(network)}


def tapered(network, gate, factor):
    """The network with every taper removed and factor on gate's device."""
    if isinstance(network, Device):
        return Device(network.gate, factor if network.gate == gate else 1.0)
    kind = Series if isinstance(network, Series) else Parallel
    return kind(tuple(tapered(item, gate, factor) for item in network.items))


def variants(name):
    """(rule, taper label, model class, function) for each variant of one function."""
    function = FUNCTIONS[name]
    kind, gate, present, factors = TAPERS[name]
    network = "pull_down" if kind == "n" else "pull_up"

    def with_taper(factor):
        other = "pull_up" if network == "pull_down" else "pull_down"
        return dataclasses.replace(function, **{network: tapered(getattr(function, network), gate, factor),
                                                other: tapered(getattr(function, other), gate, 1.0)})

    found = [("stack depth", "none", StackDepthModel, with_taper(1.0)),
             ("stack depth", f"{kind} {gate} {present:g}", StackDepthModel, with_taper(present)),
             ("equal pull", "none", CellModel, with_taper(1.0))]
    found += [("equal pull", f"{kind} {gate} {factor:g}", CellModel, with_taper(factor)) for factor in factors]
    return found


def schematic(model):
    """The model's fingers as an extracted-style netlist, with a diffusion of
    DIFFUSION_UM beyond the gate on each side and no wiring. Perimeters count
    every edge, as Magic's do."""
    lines = [f"* {model.name}, schematic of the stack probe", f".subckt {model.name} {' '.join(model.ports)}"]
    for index, device in enumerate(model.transistors):
        width = device.width / 1000
        area = width * DIFFUSION_UM
        perimeter = 2 * (width + DIFFUSION_UM)
        lines.append(f"X{index} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{model.model_name(device.kind)} ad={area:.6g} pd={perimeter:.6g} as={area:.6g} "
                     f"ps={perimeter:.6g} w={width:g} l={device.length / 1000:g}")
    lines.append(f".ends {model.name}")
    return "\n".join(lines) + "\n"


def charge_measures(made):
    """Charge that each switching input's source gives over its rising and its falling window."""
    measures = []
    for copy in made:
        source = f"v{copy.tag}_{copy.arc.pin.lower()}"
        measures.append(f".meas tran q_rise_{copy.tag} integ i({source}) from={{t0}} to={{t0+ramp+hold}}")
        measures.append(f".meas tran q_fall_{copy.tag} integ i({source}) from={{t0+ramp+hold}} "
                        f"to={{t0+2*ramp+2*hold}}")
    return measures


def deck(model, corner, ratios):
    text = sizing.sweep_deck(model, corner, ratios, model.ratio, charge_measures, "stack probe")
    return text, stimulus.copies(model)


def point_figures(values, model, made, vdd, where):
    """Signed worst-arc skew (%), worst delay (ps) and the largest pin capacitance
    (fF, the mean of rise and fall at the pin's first side state) of one point."""
    name = model.name
    skew = spice.require(values, [f"skew_{name}_pct".lower()], where)[0]
    delays = []
    for arc in logic.arcs(model.function):
        key = f"{stimulus.short(name)}_{arc.pin.lower()}_{arc.output.lower()}"
        delays += spice.require(values, [f"d_rise_{key}", f"d_fall_{key}"], where)
    capacitance = {}
    for pin in model.function.inputs:
        copy = next(copy for copy in made if copy.arc.pin == pin)
        rise, fall = spice.require(values, [f"q_rise_{copy.tag}", f"q_fall_{copy.tag}"], where)
        capacitance[pin] = (-rise + fall) / 2 / vdd * 1e15
    if any(value <= 0 for value in capacitance.values()):
        raise ProbeError(f"{where}: a pin capacitance is not positive")
    return {"skew_pct": skew, "delay_ps": max(delays) * 1e12, "capacitance_ff": max(capacitance.values())}


def best_point(points):
    """The ratio of least worst-arc skew; a tie goes to the lower ratio."""
    if not points:
        raise ProbeError("no probe point to choose from")
    return min(points, key=lambda ratio: (abs(points[ratio]["skew_pct"]), ratio))


def binned(model, ratios):
    """The ratios at which every scaled pfet finger stays at the narrowest binned width or over."""
    narrowest = min(device.width for device in model.transistors if device.kind == "p")
    kept = [ratio for ratio in ratios if narrowest * ratio / model.ratio >= model.template.w_min - 0.5]
    if not kept:
        raise ProbeError(f"{model.name}: no ratio of the sweep keeps its pfets binned")
    return kept


def probe_one(task):
    name, supply, rule, taper, model_class, function = task
    cell = spec_loader.cell_name(name, 1, supply)
    spec = spec_loader.Spec(cell, name, 1, supply)
    row = {"function": name, "supply": supply, "rule": rule, "taper": taper}
    try:
        model = model_class(spec, template_loader.load(), rule_tables.load(), DRAWN_RATIO, function)
    except ModelError as error:
        return dict(row, refused=str(error).removeprefix(f"{cell}: "))
    corner = corners.typical(supply)
    folder = BUILD / "stack-probe" / f"{cell}_{rule.replace(' ', '_')}_{taper.replace(' ', '_')}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.spice").write_text(sizing.sweep_netlist(schematic(model), model.name))
    ratios = binned(model, RATIOS)
    text, made = deck(model, corner, ratios)
    points = spice.figures(spice.run(text, folder, "probe"))
    found = {ratio: point_figures(points.get(str(ratio), {}), model, made, corner.vdd,
                                  f"{cell} ({rule}, taper {taper}) at ratio {ratio:g}") for ratio in ratios}
    chosen = best_point(found)
    return dict(row, ratio=chosen, **found[chosen])


def tasks():
    return [(name, supply, rule, taper, model_class, function)
            for supply in SUPPLIES for name in FUNCTION_NAMES
            for rule, taper, model_class, function in variants(name)]


def run(workers):
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(probe_one, tasks()))


def report(rows, made_by):
    lines = [f"<!-- generated by uctox.timing.probe (make stack-probe) from {made_by}; do not edit -->",
             "",
             "# Stack sizing probe",
             "",
             "Schematic netlists of the drive-1 cells, with diffusion areas of "
             f"{DIFFUSION_UM} um a side and no wiring, at the typical corner of each supply and the "
             "table's middle point. The ratio is swept from 1.0 to 6.0 in steps of 0.1 (from the least ratio "
             "that keeps every pfet finger at 0.42 um or over) by scaling the "
             f"pfets of a netlist drawn at {DRAWN_RATIO}, so the finger counts are those of that ratio. "
             "Each row is the ratio of least worst-arc skew. Delay is the slowest arc and edge, and the "
             "capacitance is the largest input pin's.",
             ""]
    for supply in SUPPLIES:
        lines += [f"## {supply:g} V", "",
                  "| function | rule | taper | ratio | worst-arc skew % | worst delay ps | input capacitance fF "
                  "| delay x capacitance ps fF |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in rows:
            if row["supply"] != supply:
                continue
            if "refused" in row:
                lines.append(f"| {row['function']} | {row['rule']} | {row['taper']} | can't be drawn: "
                             f"{row['refused']} | | | | |")
                continue
            lines.append(f"| {row['function']} | {row['rule']} | {row['taper']} | {row['ratio']:.1f} | "
                         f"{row['skew_pct']:.2f} | {row['delay_ps']:.1f} | {row['capacitance_ff']:.2f} | "
                         f"{row['delay_ps'] * row['capacitance_ff']:.0f} |")
        lines.append("")
    return "\n".join(lines)
