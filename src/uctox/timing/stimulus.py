"""Copies of a cell under test, one for each arc and side state, with sources, loads and measures."""
import math
from dataclasses import dataclass

from ..cell import functions, logic
from ..cell import model as cell_model

# Start of the first input edge (ns)
START_NS = 0.2

# Table rule: straight pieces of each input ramp, the output's own load and
# inv_1's input load at unit drive (fF), points of the quickest output edge
# at the largest internal step, and the energy left unsettled at the end of
# the hold (fJ)
RAMP_PIECES = 20
SELF_FF = 3.0
INPUT_FF = 4.0
EDGE_POINTS = 60
ENERGY_FLOOR_FJ = 0.05


@dataclass(frozen=True)
class Copy:
    tag: str
    arc: logic.Arc
    state: tuple
    lines: tuple
    measures: tuple
    edges: tuple = ()      # (input edge, output edge) of each window, in time order


def short(cell):
    return cell.removeprefix("uctox_hv__")


def ramp_ns(template, slew_ns):
    """Full 0 to 100% ramp whose slew_low to slew_high share takes slew_ns."""
    return slew_ns / (template.slew_high - template.slew_low)


def timing(template, slew_ns, load_pf, drive):
    """Hold after each edge, time step and stop time (ns) of the sizing sweep and
    the skew bench, which run at the middle point at any corner.

    The hold allows 100 ps a fF a drive for the output to settle, which is over
    eight time constants of drive 1 at the slow 3 V corner. The step resolves
    the faster of the ramp and the quickest output edge by 40 points."""
    ramp = ramp_ns(template, slew_ns)
    load_ff = load_pf * 1000 / drive
    hold = ramp + 1.0 + 0.1 * load_ff
    quickest = max(0.02 + 0.006 * load_ff, ramp / 20)
    step = max(0.0005, min(ramp, quickest) / 40)
    return finished(ramp, hold, step, step)


def finished(ramp, hold, step, largest, windows=2):
    # Past the last window by half a step, or for a single edge by 1.618 of the
    # largest step. At a stop time a whole number of steps past the window
    # ngspice stopped a nand2 deck with "timestep too small", and at half a
    # step past a single edge an inv_1 deck.
    stop = START_NS + windows * (ramp + hold) + (step / 2 if windows == 2 else 1.618 * largest)
    return {"ramp": ramp, "hold": hold, "step": step, "largest": largest, "stop": stop}


def reference(template, slew_ns, load_pf, drive, depth, corner, inner_ff=0.0):
    """The bar that the table rule is held to: each edge from its own
    operating point as in the table rule, at a quarter of the sizing rule's
    step inside and between the printed points, and twice the longer hold."""
    present = timing(template, slew_ns, load_pf, drive)
    table = table_timing(template, slew_ns, load_pf, drive, depth, corner, inner_ff)
    step = present["step"] / 4
    return finished(present["ramp"], 2 * max(present["hold"], table["hold"]), step, step, 1)


def depth(model):
    """The depth of the deepest path of the stages that drive an output."""
    return max(functions.longest_path(network) for stage in model.function.all_stages
               if stage.output in model.function.outputs
               for network in (stage.pull_up, stage.pull_down) if network is not None)


class StimulusError(Exception):
    pass


def inner_load(model):
    """The load over the pull of every stage before the output stage, in fF at
    unit pull: each drives the next stage's input, inv_1's INPUT_FF at that
    stage's share of the drive."""
    stages = model.function.all_stages
    total = 0.0
    for stage, following in zip(stages, stages[1:]):
        networks = [network for network in (stage.pull_up, stage.pull_down) if network is not None]
        if stage.output not in {device.gate for network in networks + [following.pull_up, following.pull_down]
                                if network is not None for device in cell_model.devices_of(network)}:
            continue
        total += INPUT_FF * following.fraction / stage.fraction * max(map(functions.longest_path, networks))
    return total


def table_timing(template, slew_ns, load_pf, drive, depth, corner, inner_ff=0.0):
    """Hold after the single edge of a table point, print step, largest
    internal step and stop time (ns).

    The output's time constant at the corner is inv_1's transition per fF
    there over ln 4. The hold lets every stage settle, the output at the
    arc's pull (the drive over the depth of its deepest path), for as many
    time constants as take the energy of the output's own and external load
    to within ENERGY_FLOOR_FJ. The largest step resolves the expected edge of
    the quickest path, at the drive alone, by 60 points, and the print step
    the quicker of that edge and the ramp by 40."""
    slopes = template.unit_transition_ps_per_ff
    if corner.name not in slopes:
        raise StimulusError(f"the template gives no unit transition for corner {corner.name}")
    slope = slopes[corner.name] / 1000
    ramp = ramp_ns(template, slew_ns)
    load_ff = load_pf * 1000 + SELF_FF * drive
    taus = math.log(load_ff * corner.vdd ** 2 / ENERGY_FLOOR_FJ)
    hold = ramp + taus * slope / math.log(4) * (load_ff * depth / drive + inner_ff)
    quickest = max(slope * load_ff / drive, ramp / 20)
    step = max(0.0005, min(ramp, quickest) / 40)
    return finished(ramp, hold, step, max(step, quickest / EDGE_POINTS), 1)


def edges(arc, state, function):
    """Output direction on the first (input rising) edge: 'rise' or 'fall'."""
    expression = logic.Expression(function.expression[arc.output])
    high = expression(dict(state, **{arc.pin: 1}))
    return "rise" if high else "fall"


def copies(model, own_supplies=False, suffix="", pieces=1, split=False):
    """Every (arc, side state) copy of a cell, with nets prefixed by its tag.

    Inputs ramp up at START_NS, hold, and ramp back down; the ramp, hold, load
    and vdd are the deck's parameters, named with suffix where cells of
    several drives share a deck. Supplies are shared nets vpwr and 0,
    or, with own_supplies, sources of each copy's own so that its energy can
    be integrated. Each ramp is drawn in pieces straight segments. With
    split, each arc and state takes two copies, one for each input edge, and
    each starts from its own operating point."""
    function = model.function
    made = []
    for arc in logic.arcs(function):
        for state in arc.states:
            first = edges(arc, state, function)
            second = "fall" if first == "rise" else "rise"
            both = (("rise", first), ("fall", second))
            for windows in ((both[0],), (both[1],)) if split else (both,):
                tag = f"{short(model.name)}_{len(made)}"
                made.append(one_copy(model, tag, arc, state, own_supplies, suffix, pieces, windows))
    return made


def supplied(model):
    """The ports fed from vdd (VPWR and VPB); the other supplies are ground."""
    return [port for port in model.function.supplies if port not in ("VGND", "VNB")]


def wiring(model, tag, supply=None):
    """Net of each port of one copy, and the lines of its own supply sources.

    Signals get nets of the copy's own and VGND and VNB go to ground. VPWR and
    VPB share the net vpwr, or, given a supply parameter, each gets a source
    of the copy's own from it."""
    function = model.function
    nets, lines = {}, []
    for port in model.ports:
        if port in function.inputs or port in function.outputs:
            nets[port] = f"{tag}_{port.lower()}"
        elif port not in supplied(model):
            nets[port] = "0"
        elif supply:
            nets[port] = f"{tag}_{port.lower()}"
            lines.append(f"v{tag}_{port.lower()} {nets[port]} 0 {{{supply}}}")
        else:
            nets[port] = "vpwr"
    return nets, lines


def ramp_points(ramp, hold, pieces, inputs=("rise", "fall")):
    """PWL points of the input: up at t0, hold, and down again, or a single edge.

    Each ramp is cut into pieces of one straight line. Every corner of a PWL is
    a breakpoint at which ngspice restarts with a tenth of a step, so the
    pieces resolve the ramp while the largest internal step follows the
    output edge."""
    level = {"rise": ("0", "{vdd}"), "fall": ("{vdd}", "0")}
    times = (("t0", f"t0+{ramp}"), (f"t0+{ramp}+{hold}", f"t0+2*{ramp}+{hold}"))
    points = [f"0 {level[inputs[0]][0]}"]
    for edge, (start, end) in zip(inputs, times):
        low, high = level[edge]
        points.append(f"{{{start}}} {low}")
        for piece in range(1, pieces):
            share = piece / pieces if edge == "rise" else 1 - piece / pieces
            points.append(f"{{{start}+{piece / pieces:.6g}*{ramp}}} {{{share:.6g}*vdd}}")
        points.append(f"{{{end}}} {high}")
    return " ".join(points)


def integrators(tag, sources):
    """A capacitor of 1 pF for each source that carries that source's current
    into it, so that its voltage is the charge in pC. ngspice integrates it
    as it integrates the load, where a measure's integral of the current over
    the printed points strayed by up to 0.4% of an energy. The resistor gives
    the operating point a path, and carries the steady current, which each
    window's charge takes back from its voltage."""
    lines = []
    for source in sources:
        node = f"{source}_q"
        lines += [f"f{node} {node} 0 {source} -1", f"c{node} {node} 0 1p", f"r{node} {node} 0 1e12"]
    return lines


def one_copy(model, tag, arc, state, own_supplies, suffix, pieces, windows):
    function = model.function
    levels = dict(state)
    nets, supplies = wiring(model, tag, "vdd" if own_supplies else None)
    lines = [f"* {tag}: {arc.pin} to {arc.output}" + (f" with {logic.when(state)}" if state else "")] + supplies
    inputs = tuple(input_edge for input_edge, _ in windows)
    for pin in function.inputs:
        source = f"v{tag}_{pin.lower()}"
        if pin == arc.pin:
            lines.append(f"{source} {nets[pin]} 0 PWL({ramp_points(f'ramp{suffix}', f'hold{suffix}', pieces, inputs)})")
        else:
            lines.append(f"{source} {nets[pin]} 0 {'{vdd}' if levels[pin] else '0'}")
    if own_supplies:
        lines += integrators(tag, charged(model, tag, arc))
    lines.append(f"x{tag} {' '.join(nets[port] for port in model.ports)} {model.name}")
    output = nets[arc.output]
    lines.append(f"c{tag}_load {output} 0 {{load{suffix}}}")

    pin_net = nets[arc.pin]
    measures = []
    for input_edge, output_edge in windows:
        measures.append(
            f".meas tran d_{output_edge}_{tag} trig v({pin_net}) val={{vdd/2}} {input_edge}=1 "
            f"targ v({output}) val={{vdd/2}} {output_edge}=1")
    return Copy(tag, arc, state, tuple(lines), tuple(measures), windows)


def transition_measures(copy, template):
    """20% to 80% output transitions of a copy."""
    output = f"{copy.tag}_{copy.arc.output.lower()}"
    low, high = f"{{{template.slew_low}*vdd}}", f"{{{template.slew_high}*vdd}}"
    found = {
        "rise": f".meas tran t_rise_{copy.tag} trig v({output}) val={low} rise=1 targ v({output}) val={high} rise=1",
        "fall": f".meas tran t_fall_{copy.tag} trig v({output}) val={high} fall=1 targ v({output}) val={low} fall=1",
    }
    return tuple(found[edge] for edge in sorted({edge for _, edge in copy.edges}, reverse=True))


def charged(model, tag, arc):
    """The sources whose charge is measured: the supplies and the switching input."""
    return [f"v{tag}_{port.lower()}" for port in supplied(model)] + [f"v{tag}_{arc.pin.lower()}"]


def charge_measures(copy, model):
    """Charge drawn from each supply and from the switching input over each
    window, which holds one input edge and the output's settling."""
    times = ["{t0}"] + [f"{{t0+{count}*ramp+{count}*hold}}" for count in range(1, len(copy.edges) + 1)]
    measures = []
    for source in charged(model, copy.tag, copy.arc):
        node = f"{source}_q"
        for index, time in enumerate(times):
            measures.append(f".meas tran {node}{index} find v({node}) at={time}")
        for index, (input_edge, _) in enumerate(copy.edges):
            start, end = f"{node}{index}", f"{node}{index + 1}"
            measures.append(f".meas tran q_in_{input_edge}_{source} "
                            f"param='({end}-{start}+({end}+{start})*0.5*(ramp+hold))*1e-12'")
    return tuple(measures)


def skew_measures(model, made, template):
    """Per cell: the slowest side state of each arc, each arc's signed skew,
    and the signed skew of the worst arc as skew_CELL_pct, with rise_ok_CELL
    (1 when every arc's tplh is at most rise_ratio times its tphl) and
    skew_ok_CELL (1 when the worst arc is under the limit)."""
    name = model.name
    measures = []
    arcs = []
    for arc in logic.arcs(model.function):
        tags = [copy.tag for copy in made if copy.arc == arc]
        key = f"{short(name)}_{arc.pin.lower()}_{arc.output.lower()}"
        for edge in ("rise", "fall"):
            terms = [f"d_{edge}_{tag}" for tag in tags]
            expression = terms[0]
            for term in terms[1:]:
                expression = f"max({expression},{term})"
            measures.append(f".meas tran d_{edge}_{key} param='{expression}'")
        measures.append(
            f".meas tran skew_{key} param='200*(d_rise_{key}-d_fall_{key})/(d_rise_{key}+d_fall_{key})'")
        arcs.append(key)

    worst = f"skew_{arcs[0]}"
    for key in arcs[1:]:
        worst = f"(abs(skew_{key})>abs({worst})?skew_{key}:{worst})"
    measures.append(f".meas tran skew_{name}_pct param='{worst}'")
    ratio = f"d_rise_{arcs[0]}/d_fall_{arcs[0]}"
    for key in arcs[1:]:
        ratio = f"max({ratio},d_rise_{key}/d_fall_{key})"
    measures.append(f".meas tran rise_ok_{name} param='({ratio})<={template.rise_ratio}?1:0'")
    measures.append(f".meas tran skew_ok_{name} param='abs(skew_{name}_pct)<{template.skew_limit_pct}?1:0'")
    return tuple(measures)


def parameters(template, slew_ns, load_pf, drive, vdd=None, suffix=""):
    values = timing(template, slew_ns, load_pf, drive)
    line = (f".param t0={START_NS * 1e-9:.6g} ramp{suffix}={values['ramp'] * 1e-9:.6g} "
            f"hold{suffix}={values['hold'] * 1e-9:.6g} load{suffix}={load_pf * 1e-12:.6g}")
    if vdd is not None:
        line += f" vdd={vdd:g}"
    return line, values
