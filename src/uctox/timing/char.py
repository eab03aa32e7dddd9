"""Characterisation of one cell at one corner, in one ngspice session."""
import json
import resource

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


def deck(model, corner, netlist, rule=None):
    """The transients of every table point, or None for a cell with no arc (the tie cell).
    rule gives the timing of each point from its slew and load, the table rule
    unless another is named."""
    template = model.template
    rule = rule or rules(model, corner)["char"]
    made = stimulus.copies(model, own_supplies=True, pieces=stimulus.RAMP_PIECES, split=True)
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
            values = rule(slew, load)
            lines += [
                f"echo uctox point {i}_{j}",
                f"alterparam ramp={values['ramp'] * 1e-9:.9g}",
                f"alterparam hold={values['hold'] * 1e-9:.9g}",
                f"alterparam load={load * 1e-12:.6g}",
                "reset",
                f"tran {values['step'] * 1e-9:.4g} {values['stop'] * 1e-9:.9g} 0 {values['largest'] * 1e-9:.4g}",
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


def table_point(values, made, model, corner, timing, load, leak_power):
    """One table point of every arc: the slowest side state of each output edge,
    with that state's transition and energy."""
    window = (timing["ramp"] + timing["hold"]) * 1e-9
    vdd = corner.vdd
    supplies = stimulus.supplied(model)
    found = {}
    for arc in logic.arcs(model.function):
        candidates = {"rise": [], "fall": []}
        for copy in made:
            if copy.arc != arc:
                continue
            for input_edge, edge in copy.edges:
                names = [f"d_{edge}_{copy.tag}", f"t_{edge}_{copy.tag}"]
                names += [f"q_in_{input_edge}_v{copy.tag}_{port}" for port in (port.lower() for port in supplies)]
                delay, transition, *charges = spice.require(values, [name.lower() for name in names], copy.tag)
                after = dict(copy.state, **{arc.pin: 1 if input_edge == "rise" else 0})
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
        state = next(copy.state for copy in made if copy.arc.pin == pin)
        for copy in made:
            if copy.arc.pin != pin or copy.state != state:
                continue
            source = f"v{copy.tag}_{pin.lower()}"
            for input_edge, _ in copy.edges:
                charge = spice.require(values, [f"q_in_{input_edge}_{source}"], copy.tag)[0]
                capacitance.setdefault(pin, {})[input_edge] = (-charge if input_edge == "rise" else charge) / vdd * 1e12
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


def results(model, corner, printout, made, leak_names, rule=None):
    template = model.template
    rule = rule or rules(model, corner)["char"]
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
                    values, made, model, corner, rule(slew, load), load, leak_power).items():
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


def rules(model, corner):
    """Timing of each table point by the table rule, and by the reference that
    the rule is held to."""
    template = model.template
    depth = stimulus.depth(model) if logic.arcs(model.function) else 1
    inner = stimulus.inner_load(model)
    return {
        "char": lambda slew, load: stimulus.table_timing(template, slew, load, model.drive, depth, corner, inner),
        "char-reference": lambda slew, load: stimulus.reference(template, slew, load, model.drive, depth, corner,
                                                                 inner),
    }


def characterise(model, corner, kind="char"):
    """Run the worker in build/KIND/CORNER/CELL and return its results."""
    netlist = extracted(model.name)
    folder = BUILD / kind / corner.name / model.name
    rule = rules(model, corner)[kind]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        leak_text, leak_names = leakage_deck(model, corner, netlist)
        text, made = deck(model, corner, netlist, rule)
        printout = spice.run(leak_text, folder, "leakage")
        if text is not None:
            printout += spice.run(text, folder)
        found = results(model, corner, printout, made, leak_names, rule)
    except (spice.SpiceError, stimulus.StimulusError) as error:
        raise CharError(f"{model.name} at {corner.name}: {error}") from None
    # CPU time of the runs for the study of the table rule, never read by a view
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["ngspice_seconds"] = round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 2)
    (folder / "results.json").write_text(json.dumps(found, indent=1) + "\n")
    return found
