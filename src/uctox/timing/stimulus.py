"""Copies of a cell under test, one for each arc and side state, with sources, loads and measures."""
from dataclasses import dataclass

from ..cell import logic

# Start of the first input edge (ns)
START_NS = 0.2


@dataclass(frozen=True)
class Copy:
    tag: str
    arc: logic.Arc
    state: tuple
    lines: tuple
    measures: tuple


def short(cell):
    return cell.removeprefix("uctox_hv__")


def ramp_ns(template, slew_ns):
    """Full 0 to 100% ramp whose slew_low to slew_high share takes slew_ns."""
    return slew_ns / (template.slew_high - template.slew_low)


def timing(template, slew_ns, load_pf, drive):
    """Hold after each edge, time step and stop time (ns) for one transient.

    The hold allows 100 ps a fF a drive for the output to settle, which is over
    eight time constants of drive 1 at the slow 3 V corner. The step resolves
    the faster of the ramp and the quickest output edge by 40 points."""
    ramp = ramp_ns(template, slew_ns)
    load_ff = load_pf * 1000 / drive
    hold = ramp + 1.0 + 0.1 * load_ff
    quickest = max(0.02 + 0.006 * load_ff, ramp / 20)
    step = max(0.0005, min(ramp, quickest) / 40)
    # Half a step past the last window: at a stop time that is an exact multiple
    # of the step, ngspice stopped some decks with "timestep too small".
    stop = START_NS + 2 * (ramp + hold) + step / 2
    return {"ramp": ramp, "hold": hold, "step": step, "stop": stop}


def edges(arc, state, function):
    """Output direction on the first (input rising) edge: 'rise' or 'fall'."""
    expression = logic.Expression(function.expression[arc.output])
    high = expression(dict(state, **{arc.pin: 1}))
    return "rise" if high else "fall"


def copies(model, own_supplies=False, suffix=""):
    """Every (arc, side state) copy of a cell, with nets prefixed by its tag.

    Inputs ramp up at START_NS, hold, and ramp back down; the ramp, hold, load
    and vdd are the deck's parameters, named with suffix where cells of
    several drives share a deck. Supplies are shared nets vpwr and 0,
    or, with own_supplies, sources of each copy's own so that its energy can
    be integrated."""
    function = model.function
    made = []
    for arc in logic.arcs(function):
        for state in arc.states:
            tag = f"{short(model.name)}_{len(made)}"
            made.append(one_copy(model, tag, arc, state, own_supplies, suffix))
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


def one_copy(model, tag, arc, state, own_supplies, suffix):
    function = model.function
    levels = dict(state)
    nets, supplies = wiring(model, tag, "vdd" if own_supplies else None)
    lines = [f"* {tag}: {arc.pin} to {arc.output}" + (f" with {logic.when(state)}" if state else "")] + supplies
    for pin in function.inputs:
        source = f"v{tag}_{pin.lower()}"
        if pin == arc.pin:
            ramp, hold = f"ramp{suffix}", f"hold{suffix}"
            lines.append(
                f"{source} {nets[pin]} 0 PWL(0 0 {{t0}} 0 {{t0+{ramp}}} {{vdd}} {{t0+{ramp}+{hold}}} {{vdd}} "
                f"{{t0+2*{ramp}+{hold}}} 0)")
        else:
            lines.append(f"{source} {nets[pin]} 0 {'{vdd}' if levels[pin] else '0'}")
    lines.append(f"x{tag} {' '.join(nets[port] for port in model.ports)} {model.name}")
    output = nets[arc.output]
    lines.append(f"c{tag}_load {output} 0 {{load{suffix}}}")

    first = edges(arc, state, function)
    second = "fall" if first == "rise" else "rise"
    pin_net = nets[arc.pin]
    measures = []
    for input_edge, output_edge in (("rise", first), ("fall", second)):
        measures.append(
            f".meas tran d_{output_edge}_{tag} trig v({pin_net}) val={{vdd/2}} {input_edge}=1 "
            f"targ v({output}) val={{vdd/2}} {output_edge}=1")
    return Copy(tag, arc, state, tuple(lines), tuple(measures))


def transition_measures(copy, template):
    """20% to 80% output transitions of a copy."""
    output = f"{copy.tag}_{copy.arc.output.lower()}"
    low, high = f"{{{template.slew_low}*vdd}}", f"{{{template.slew_high}*vdd}}"
    return (
        f".meas tran t_rise_{copy.tag} trig v({output}) val={low} rise=1 targ v({output}) val={high} rise=1",
        f".meas tran t_fall_{copy.tag} trig v({output}) val={high} fall=1 targ v({output}) val={low} fall=1",
    )


def charge_measures(copy, model):
    """Charge drawn from each supply and from the switching input over each edge.

    The first window holds the input's rising edge and the output's settling,
    the second the falling edge."""
    windows = (("in_rise", "{t0}", "{t0+ramp+hold}"), ("in_fall", "{t0+ramp+hold}", "{t0+2*ramp+2*hold}"))
    sources = [f"v{copy.tag}_{port.lower()}" for port in supplied(model)]
    sources.append(f"v{copy.tag}_{copy.arc.pin.lower()}")
    measures = []
    for window, start, end in windows:
        for source in sources:
            measures.append(f".meas tran q_{window}_{source} integ i({source}) from={start} to={end}")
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
