"""Characterisation of one cell at one corner, in one ngspice session."""
import json

from ..cell import logic
from ..paths import BUILD
from . import spice, stimulus


LEAKAGE_GMIN = 1e-15
DEFAULT_GMIN = 1e-12
# Leakage (nW) within this of zero is roundoff in the operating point's supply
# currents. The tie cell, whose devices have no voltage across them, gave
# -1.1e-7 to 2.8e-7 nW, so such figures are written as 0.
LEAKAGE_RESOLUTION_NW = 1e-6


class CharError(Exception):
    pass


def extracted(cell):
    path = BUILD / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise CharError(f"{cell}: no extracted netlist at {path}; run signoff extract first")
    text = path.read_text()
    if f".subckt {cell} " not in text.lower():
        raise CharError(f"{cell}: {path} holds no subcircuit {cell}")
    return path


def leakage_copies(model):
    """One copy for each input vector, held at DC, with its own supplies."""
    lines, names = [], []
    function = model.function
    for index, vector in enumerate(logic.input_vectors(function)):
        tag = f"leak{index}"
        nets, supplies = stimulus.wiring(model, tag, "vdd")
        lines += supplies
        names += [(vector, f"{supply.split()[0]}#branch") for supply in supplies]
        for pin, level in vector:
            lines.append(f"v{tag}_{pin.lower()} {nets[pin]} 0 {'{vdd}' if level else '0'}")
        lines.append(f"x{tag} {' '.join(nets[port] for port in model.ports)} {model.name}")
    return lines, names


def header(model, corner, netlist, title):
    template = model.template
    first, _ = stimulus.parameters(template, template.slews_ns[0], template.loads_pf(model.drive)[0], model.drive,
                                   vdd=corner.vdd)
    return [f"* {title} of {model.name} at {corner.name}"] + spice.models(corner) + [f'.include "{netlist}"', first]


def leakage_deck(model, corner, netlist):
    """The leakage point in a deck of its own, with only the leakage copies:
    riding along in every transient they made a21oi_1's tables several times
    slower and changed no figure."""
    leak_lines, leak_names = leakage_copies(model)
    lines = header(model, corner, netlist, "leakage") + leak_lines
    # ngspice's default gmin of 1 pS across each junction passes more current
    # than the thick-oxide devices leak, so the point is solved at 1 fS.
    lines += [".control", f"option gmin={LEAKAGE_GMIN:g}", "op", "echo uctox point leakage"]
    lines += [f"print {name}" for _, name in leak_names]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", leak_names


def deck(model, corner, netlist):
    """The transients of every table point, or None for a cell with no arc (the tie cell)."""
    template = model.template
    made = stimulus.copies(model, own_supplies=True)
    if not made:
        return None, made
    slews, loads = template.slews_ns, template.loads_pf(model.drive)

    lines = header(model, corner, netlist, "characterisation")
    for copy in made:
        lines += copy.lines
    for copy in made:
        lines += copy.measures
        lines += stimulus.transition_measures(copy, template)
        lines += stimulus.charge_measures(copy, model)

    lines += [".control", f"option gmin={DEFAULT_GMIN:g}"]
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            values = stimulus.timing(template, slew, load, model.drive)
            lines += [
                f"echo uctox point {i}_{j}",
                f"alterparam ramp={values['ramp'] * 1e-9:.6g}",
                f"alterparam hold={values['hold'] * 1e-9:.6g}",
                f"alterparam load={load * 1e-12:.6g}",
                "reset",
                f"tran {values['step'] * 1e-9:.4g} {values['stop'] * 1e-9:.6g}",
            ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", made


def leakage(points, leak_names, vdd):
    """Leakage power (nW) of each input vector, from every supply."""
    values = points.get("leakage")
    if values is None:
        raise CharError("ngspice printed no leakage currents")
    power = {}
    for vector, name in leak_names:
        current = spice.require(values, [name], "leakage")[0]
        power[vector] = power.get(vector, 0.0) - current * vdd * 1e9
    for vector, value in power.items():
        if value < -LEAKAGE_RESOLUTION_NW:
            state = logic.when(vector) or "the one state"
            raise CharError(f"leakage at {state}: the supplies take in {-value:.3g} nW")
        if value < LEAKAGE_RESOLUTION_NW:
            power[vector] = 0.0
    return power


def table_point(values, made, model, corner, slew, load, leak_power):
    """One table point of every arc: the slowest side state of each output edge,
    with that state's transition and energy."""
    template = model.template
    timing = stimulus.timing(template, slew, load, model.drive)
    window = (timing["ramp"] + timing["hold"]) * 1e-9
    vdd = corner.vdd
    supplies = stimulus.supplied(model)
    found = {}
    for arc in logic.arcs(model.function):
        candidates = {"rise": [], "fall": []}
        for copy in made:
            if copy.arc != arc:
                continue
            first = stimulus.edges(arc, copy.state, model.function)
            for edge in ("rise", "fall"):
                window_name = "in_rise" if edge == first else "in_fall"
                names = [f"d_{edge}_{copy.tag}", f"t_{edge}_{copy.tag}"]
                names += [f"q_{window_name}_v{copy.tag}_{port.lower()}" for port in supplies]
                delay, transition, *charges = spice.require(values, [name.lower() for name in names], copy.tag)
                after = dict(copy.state, **{arc.pin: 1 if window_name == "in_rise" else 0})
                vector = tuple((name, after[name]) for name in model.function.inputs)
                energy = -vdd * sum(charges) - leak_power[vector] * 1e-9 * window
                if edge == "rise":
                    energy -= load * 1e-12 * vdd * vdd
                candidates[edge].append((delay, transition, energy * 1e12))
        for edge in ("rise", "fall"):
            _, index = logic.slowest([candidate[0] for candidate in candidates[edge]])
            found[(arc, edge)] = candidates[edge][index]
    return found


def pin_capacitance(values, made, model, vdd):
    """Input capacitance (pF) as the charge over the swing at one table point."""
    capacitance = {}
    for pin in model.function.inputs:
        copy = next(copy for copy in made if copy.arc.pin == pin)
        source = f"v{copy.tag}_{pin.lower()}"
        rise, fall = spice.require(values, [f"q_in_rise_{source}", f"q_in_fall_{source}"], copy.tag)
        capacitance[pin] = {"rise": -rise / vdd * 1e12, "fall": fall / vdd * 1e12}
    return capacitance


def max_capacitance(loads, rise, fall, limit):
    """The load (pF) at which the slower output transition reaches limit (ns),
    interpolated linearly between table loads; the largest load if it never does."""
    if not (len(loads) == len(rise) == len(fall)) or not loads:
        raise CharError("transition rows and load index differ in length")
    slower = [max(pair) for pair in zip(rise, fall)]
    if slower[0] >= limit:
        return loads[0]
    for index in range(1, len(loads)):
        if slower[index] >= limit:
            low, high = slower[index - 1], slower[index]
            share = (limit - low) / (high - low)
            return loads[index - 1] + share * (loads[index] - loads[index - 1])
    return loads[-1]


def constant_outputs(function):
    """Outputs whose function reads no input, such as the tie cell's HI and LO."""
    return [output for output in function.outputs if not logic.Expression(function.expression[output]).inputs]


def results(model, corner, printout, made, leak_names):
    template = model.template
    slews, loads = template.slews_ns, template.loads_pf(model.drive)
    points = spice.figures(printout)
    leak_power = leakage(points, leak_names, corner.vdd)

    tables = {}
    for i, slew in enumerate(slews if made else []):
        for j, load in enumerate(loads):
            values = points.get(f"{i}_{j}")
            if values is None:
                raise CharError(f"{model.name} at {corner.name}: ngspice printed nothing for point {i}_{j}")
            for (arc, edge), (delay, transition, energy) in table_point(
                    values, made, model, corner, slew, load, leak_power).items():
                entry = tables.setdefault(arc, {})
                for key, value in ((f"cell_{edge}", delay * 1e9), (f"{edge}_transition", transition * 1e9),
                                   (f"{edge}_power", energy)):
                    entry.setdefault(key, [[None] * len(loads) for _ in slews])[i][j] = value

    middle_slew, middle_load = template.middle(model.drive)
    row = slews.index(middle_slew)
    arcs = []
    limits = {}
    for arc, entry in tables.items():
        arcs.append({"pin": arc.pin, "output": arc.output, "sense": arc.sense, **entry})
        limit = max_capacitance(loads, entry["rise_transition"][row], entry["fall_transition"][row], slews[-1])
        limits[arc.output] = min(limit, limits.get(arc.output, limit))

    # A constant output never switches once the supply is up, so it has no
    # transition to limit. It gets the largest load of its drive's tables to
    # give a block's capacitance check a bound that the tables cover.
    for output in constant_outputs(model.function):
        limits[output] = loads[-1]
    unbounded = [output for output in model.function.outputs if output not in limits]
    if unbounded:
        raise CharError(f"{model.name}: output {unbounded[0]} is neither constant nor reached by an arc")

    capacitance = {}
    if model.function.inputs:
        capacitance = pin_capacitance(points[f"{row}_{loads.index(middle_load)}"], made, model, corner.vdd)
    return {
        "cell": model.name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "slews_ns": slews,
        "loads_pf": loads,
        "arcs": arcs,
        "capacitance_pf": capacitance,
        "leakage_nw": [{"when": logic.when(vector), "value": value} for vector, value in leak_power.items()],
        "max_capacitance_pf": limits,
    }


def characterise(model, corner):
    """Run the worker in build/char/CORNER/CELL and return its results."""
    netlist = extracted(model.name)
    folder = BUILD / "char" / corner.name / model.name
    try:
        leak_text, leak_names = leakage_deck(model, corner, netlist)
        text, made = deck(model, corner, netlist)
        printout = spice.run(leak_text, folder, "leakage")
        if text is not None:
            printout += spice.run(text, folder)
        found = results(model, corner, printout, made, leak_names)
    except spice.SpiceError as error:
        raise CharError(f"{model.name} at {corner.name}: {error}") from None
    (folder / "results.json").write_text(json.dumps(found, indent=1) + "\n")
    return found
