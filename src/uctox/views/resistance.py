"""What wire resistance adds to a cell's delay at the table's middle point, from a resistive extraction of our own."""
import copy
import heapq
import re
import shutil
from collections import defaultdict
from dataclasses import dataclass, replace

from ..cell import corners
from ..draw import magic
from ..paths import BUILD, ROOT
from ..timing import char, spice, stimulus
from . import verilog

TOLERANCE = 10
# the C-only figure must agree with the Liberty within this share, which proves the bench
LIBERTY_AGREEMENT = 1e-3
# a pair of nets carries the same capacitance in our C-only run as in build/extracted within this share
CAPACITANCE_AGREEMENT = 1e-3

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SUBNODE = re.compile(r"^(.+)\.[nt]\d+$")
VERSION = re.compile(r"^Magic (\d+\.\d+) revision (\d+)", re.MULTILINE)


class ResistanceError(Exception):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    value: float = 0.0
    model: str = ""
    parameters: tuple = ()


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    devices: tuple
    resistors: tuple
    capacitors: tuple


def number(text, where):
    found = VALUE.match(text)
    if not found:
        raise ResistanceError(f"{where}: {text} is not a value")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def net(node):
    """The net of a node of Magic's resistor network (A.t3 and A.n0 are on A)."""
    found = SUBNODE.match(node)
    return found.group(1) if found else node


def parse(text, where):
    """One flat subcircuit of devices, resistors and capacitors. Any other line is refused."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)

    name, ports, ended = None, (), False
    devices, resistors, capacitors = [], [], []
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and name is None and len(words) >= 2:
            name, ports = words[1], tuple(words[2:])
        elif name is None or ended:
            raise ResistanceError(f"{where}: line outside the subcircuit: {line}")
        elif key == ".ends" and words[1:] in ([], [name]):
            ended = True
        elif key[0] == "x":
            last = max(index for index, word in enumerate(words) if "=" not in word)
            nodes, parameters = tuple(words[1:last]), tuple(words[last + 1:])
            if len(nodes) < 3 or any("=" in word for word in nodes):
                raise ResistanceError(f"{where}: unparsed device line: {line}")
            devices.append(Element(words[0], nodes, model=words[last], parameters=parameters))
        elif key[0] in "rc" and len(words) == 4:
            element = Element(words[0], tuple(words[1:3]), number(words[3], f"{where}: {words[0]}"))
            (resistors if key[0] == "r" else capacitors).append(element)
        else:
            raise ResistanceError(f"{where}: unparsed line: {line}")
    if name is None or not ended:
        raise ResistanceError(f"{where}: holds no whole subcircuit")
    if not devices:
        raise ResistanceError(f"{where}: subcircuit {name} holds no device")
    return Netlist(name, ports, tuple(devices), tuple(resistors), tuple(capacitors))


def text_of(netlist, title):
    lines = [f"* {title}", f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for device in netlist.devices:
        lines.append(" ".join((device.name,) + device.nodes + (device.model,) + device.parameters))
    for element in netlist.resistors + netlist.capacitors:
        lines.append(f"{element.name} {' '.join(element.nodes)} {element.value:.6g}")
    return "\n".join(lines + [f".ends {netlist.name}"]) + "\n"


def device_key(device):
    """A device as a comparable record on its nets, its ends in either order."""
    drain, gate, source, *rest = (net(node) for node in device.nodes)
    return device.model, tuple(sorted((drain, source))), gate, tuple(rest), tuple(sorted(device.parameters))


def pairs(netlist):
    """Capacitance (F) between each pair of nets."""
    found = defaultdict(float)
    for element in netlist.capacitors:
        found[tuple(sorted(net(node) for node in element.nodes))] += element.value
    return found


def stand_in(resistive, lumped, reference):
    """Magic's resistive netlist with the capacitors of the C-only run of the same
    extraction. Magic's extresist adds each coupling capacitor of a net it resolves
    to the substrate at both ends, and ext2spice writes the original coupling
    capacitor as well, so the capacitors are taken from the C-only run instead."""
    for other, what in ((lumped, "Magic's C-only run"), (resistive, "Magic's resistive run")):
        if other.ports != reference.ports:
            raise ResistanceError(f"{what} has ports {' '.join(other.ports)}, build/extracted has "
                                  f"{' '.join(reference.ports)}")
        if sorted(map(device_key, other.devices)) != sorted(map(device_key, reference.devices)):
            raise ResistanceError(f"{what} holds other devices than build/extracted")

    ours, theirs = pairs(lumped), pairs(reference)
    for pair in sorted(set(ours) | set(theirs)):
        if abs(ours[pair] - theirs[pair]) > CAPACITANCE_AGREEMENT * max(ours[pair], theirs[pair]):
            raise ResistanceError(f"{pair[0]} to {pair[1]}: {ours[pair] * 1e15:.5g} fF in Magic's C-only run, "
                                  f"{theirs[pair] * 1e15:.5g} fF in build/extracted")

    nodes = set(resistive.ports) | {node for element in resistive.devices + resistive.resistors
                                    for node in element.nodes}
    stray = sorted({node for element in lumped.capacitors for node in element.nodes} - nodes)
    if stray:
        raise ResistanceError(f"Magic's resistive run has no node {', '.join(stray)} for the C-only capacitors")

    # Magic writes the coupling capacitors in an order of its own that changes from run to run
    ordered = sorted((tuple(sorted(element.nodes)), element.value) for element in lumped.capacitors)
    capacitors = tuple(Element(f"C{index}", nodes, value) for index, (nodes, value) in enumerate(ordered))
    return replace(resistive, capacitors=capacitors)


def gate_only(netlist, inputs):
    """The netlist with every net but the inputs shorted, so that only the gate nets keep their resistance."""
    def rename(node):
        return node if net(node) in inputs else net(node)

    devices = tuple(replace(device, nodes=tuple(map(rename, device.nodes))) for device in netlist.devices)
    resistors = tuple(element for element in netlist.resistors if net(element.nodes[0]) in inputs)
    return replace(netlist, devices=devices, resistors=resistors)


def gate_network(netlist, inputs):
    """For each input: its resistors, their total, and the resistance from the pin
    along the network to the farthest gate."""
    found = {}
    for pin in inputs:
        resistors = [element for element in netlist.resistors if net(element.nodes[0]) == pin]
        if not resistors:
            raise ResistanceError(f"{netlist.name} holds no resistor on input {pin}: Magic left the net lumped")
        links = defaultdict(list)
        for element in resistors:
            first, second = element.nodes
            links[first].append((second, element.value))
            links[second].append((first, element.value))

        # shortest path from the pin
        distance, queue = {pin: 0.0}, [(0.0, pin)]
        while queue:
            here, node = heapq.heappop(queue)
            if here > distance[node]:
                continue
            for other, ohms in links[node]:
                if here + ohms < distance.get(other, float("inf")):
                    distance[other] = here + ohms
                    heapq.heappush(queue, (here + ohms, other))

        gates = {device.nodes[1] for device in netlist.devices if net(device.nodes[1]) == pin}
        unreached = sorted(gates - set(distance))
        if unreached:
            raise ResistanceError(f"{netlist.name}: gate node {unreached[0]} is not reached from pin {pin}")
        behind = [gate for gate in gates if distance[gate] > 0]
        if not behind:
            raise ResistanceError(f"{netlist.name}: no gate on input {pin} is behind a resistor")
        found[pin] = {"count": len(resistors), "total_ohm": sum(element.value for element in resistors),
                      "farthest_ohm": max(distance[gate] for gate in gates), "gates": len(behind)}
    return found


def script(cell, folder):
    return "\n".join([
        "crashbackups stop",
        "if {[catch {",
        "drc off",
        "locking disable",
        f'addpath "{folder}"',
        f'load "{cell}"',
        "select top cell",
        "expand",
        "extract do local",
        "extract all",
        "# the sign-off's own settings",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        "ext2spice extresist off",
        f'ext2spice -o "{cell}.lumped.spice"',
        "ext2sim labels on",
        "ext2sim",
        f"extresist tolerance {TOLERANCE}",
        "extresist all",
        "ext2spice extresist on",
        f'ext2spice -o "{cell}.magic.spice"',
        '} problem]} { puts "Error: $problem" } else { puts "\\nSCRIPT FINISHED" }',
        "quit -noprompt",
    ]) + "\n"


def version(log):
    found = VERSION.search(log)
    if not found:
        raise ResistanceError("Magic printed no version")
    return f"{found.group(1)}.{found.group(2)}"


def extract(cell, folder):
    """Magic's C-only and resistive netlists of the cell's layout, and Magic's version."""
    layout = BUILD / "views" / "mag" / f"{cell}.mag"
    if not layout.is_file():
        raise ResistanceError(f"no layout at {layout}")
    if any(line.startswith("use ") for line in layout.read_text().splitlines()):
        raise ResistanceError(f"{layout} holds subcells, and extresist needs a flat cell")
    path = folder / "extract.tcl"
    path.write_text(script(cell, layout.parent))
    try:
        log = magic.run(path, {}, folder)
    except FileNotFoundError:
        raise ResistanceError("magic is not on the path") from None
    (folder / "extract.log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    if errors or "SCRIPT FINISHED" not in log:
        raise ResistanceError(f"Magic did not finish {path}: {errors[0] if errors else 'see extract.log'}")
    texts = {}
    for kind in ("lumped", "magic"):
        output = folder / f"{cell}.{kind}.spice"
        if not output.is_file():
            raise ResistanceError(f"Magic wrote no {output}")
        texts[kind] = output.read_text()
    return texts["lumped"], texts["magic"], version(log)


class OnePoint:
    """A template whose table is the one point (slew, load)."""

    def __init__(self, template, slew, load):
        self.template = template
        self.slews_ns = [slew]
        self.load = load

    def loads_pf(self, drive):
        return [self.load]

    def __getattr__(self, name):
        return getattr(self.template, name)


def bench(model, corner, netlists):
    """One deck of the middle point with the cell's copies for each (name, netlist),
    built by the characterisation's own deck. Returns the deck, each variant's
    model and copies, the point's timing and its load."""
    slew, load = model.template.middle(model.drive)
    rule = char.rules(model, corner)["char"]
    body, control, variants = [], None, []
    for name, path in netlists:
        variant = copy.copy(model)
        variant.name = name
        variant.template = OnePoint(model.template, slew, load)
        text, made = char.deck(variant, corner, path, rule)
        if text is None:
            raise ResistanceError(f"{model.name} has no arc to time")
        lines = text.splitlines()
        head = char.header(variant, corner, path, "characterisation")
        start = lines.index(".control")
        if lines[:len(head)] != head:
            raise ResistanceError(f"the deck of {name} does not begin with its header")
        if body:
            body.append(f'.include "{path}"')
        else:
            body += [f"* gate resistance study of {model.name} at {corner.name}"] + head[1:]
        body += lines[len(head):start]
        if control is None:
            control = lines[start:]
        elif lines[start:] != control:
            raise ResistanceError(f"the deck of {name} runs another point")
        variants.append((variant, made))
    return "\n".join(body + control) + "\n", variants, rule(slew, load), load


def delays(printout, variants, corner, timing, load):
    """cell_rise and cell_fall (ns) of each arc of each variant."""
    # delays only, so the energies that table_point also works out are left without leakage
    leakage = defaultdict(float)
    found = {}
    try:
        values = spice.figures(printout).get("0_0")
        if values is None:
            raise ResistanceError("ngspice printed nothing for the middle point")
        for variant, made in variants:
            for (arc, edge), (delay, _, _) in char.table_point(values, made, variant, corner, timing, load,
                                                               leakage).items():
                found.setdefault(variant.name, {})[(arc.pin, arc.output, f"cell_{edge}")] = delay * 1e9
    except spice.SpiceError as error:
        raise ResistanceError(str(error)) from None
    return found


def agree(measured, liberty, where):
    """Refuse a bench whose C-only delays differ from the Liberty's by more than LIBERTY_AGREEMENT."""
    if set(liberty) != set(measured):
        raise ResistanceError(f"the bench times {sorted(measured)}, {where} {sorted(liberty)}")
    for key, value in liberty.items():
        if abs(measured[key] - value) > LIBERTY_AGREEMENT * value:
            raise ResistanceError(f"{key[0]} to {key[1]} {key[2]}: {measured[key]:.6g} ns on the bench, "
                                  f"{value:.6g} ns in {where}")


def liberty_delays(model, corner):
    """cell_rise and cell_fall (ns) of each arc at the middle point of the corner's Liberty."""
    path = BUILD / "views" / "lib" / corner.name / f"{model.name}.lib"
    try:
        _, rows = verilog.read_delays(model, path)
    except verilog.VerilogError as error:
        raise ResistanceError(str(error)) from None
    found = {}
    for pin, output, rise, fall in rows:
        found[(pin, output, "cell_rise")] = number(rise, path.name)
        found[(pin, output, "cell_fall")] = number(fall, path.name)
    return found


def study(model):
    """Extract the cell with resistance into build/resistance/CELL and time it on the three netlists."""
    corner = corners.typical(model.spec.supply)
    inputs = model.function.inputs
    folder = BUILD / "resistance" / model.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        reference_path = char.extracted(model.name)
    except char.CharError as error:
        raise ResistanceError(str(error)) from None

    # extraction
    lumped_text, magic_text, magic_version = extract(model.name, folder)
    reference = parse(reference_path.read_text(), str(reference_path))
    lumped = parse(lumped_text, f"{model.name}.lumped.spice")
    magic_netlist = parse(magic_text, f"{model.name}.magic.spice")
    resistive = stand_in(magic_netlist, lumped, reference)
    network = gate_network(resistive, inputs)
    gate = gate_only(resistive, inputs)
    extra = sum(element.value for element in magic_netlist.capacitors) - \
        sum(element.value for element in lumped.capacitors)

    title = (f"{model.name}, extracted by Magic {magic_version} with extresist tolerance {TOLERANCE} "
             "and the capacitors of its C-only run")
    titles = {"rc": title, "gate": f"{title}, every net but the inputs shorted"}
    resistive_path = folder / f"{model.name}.spice"
    resistive_path.write_text(text_of(resistive, titles["rc"]))
    gate_path = folder / f"{model.name}.gate.spice"
    gate_path.write_text(text_of(gate, titles["gate"]))

    # bench
    bench_folder = folder / "bench"
    bench_folder.mkdir()
    names = {"c": model.name, "rc": f"{model.name}_rc", "gate": f"{model.name}_gate"}
    for kind, netlist in (("rc", resistive), ("gate", gate)):
        (bench_folder / f"{kind}.spice").write_text(text_of(replace(netlist, name=names[kind]), titles[kind]))
    netlists = [(names["c"], reference_path), (names["rc"], bench_folder / "rc.spice"),
                (names["gate"], bench_folder / "gate.spice")]
    try:
        text, variants, timing, load = bench(model, corner, netlists)
        printout = spice.run(text, bench_folder)
        found = delays(printout, variants, corner, timing, load)
    except (spice.SpiceError, stimulus.StimulusError, ValueError) as error:
        raise ResistanceError(f"{model.name} at {corner.name}: {error}") from None

    # the bench against the Liberty
    liberty = liberty_delays(model, corner)
    agree(found[names["c"]], liberty, f"the Liberty of {corner.name}")

    slew, _ = model.template.middle(model.drive)
    return {"cell": model.name, "corner": corner.name, "slew_ns": slew, "load_pf": load,
            "magic": magic_version, "network": network, "extra_f": extra, "liberty": liberty,
            "delays": {kind: found[name] for kind, name in names.items()},
            "files": {"resistive": resistive_path, "gate": gate_path, "deck": bench_folder / "deck.sp"}}


ROWS = (("c", "C-only (build/extracted)"), ("rc", "resistive, every net"), ("gate", "resistive, input nets only"))


def change(found, kind, key):
    before, after = found["delays"]["c"][key], found["delays"][kind][key]
    return (after - before) * 1e3, 100 * (after - before) / before


def summary(found):
    lines = []
    for key in found["delays"]["c"]:
        lines.append(f"{key[0]} to {key[1]} {key[2]} in the Liberty of {found['corner']}: "
                     f"{found['liberty'][key] * 1e3:.2f} ps")
        for kind, label in ROWS:
            value = found["delays"][kind][key]
            line = f"{key[0]} to {key[1]} {key[2]} {label}: {value * 1e3:.2f} ps"
            if kind != "c":
                ps, percent = change(found, kind, key)
                line += f" ({ps:+.2f} ps, {percent:+.2f}%)"
            lines.append(line)
    for pin, row in found["network"].items():
        lines.append(f"input {pin}: {row['count']} resistors, {row['total_ohm']:.1f} ohm in all, "
                     f"{row['farthest_ohm']:.1f} ohm from the pin to the farthest gate")
    lines.append(f"Magic {found['magic']}")
    return lines


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def report(found, made_by):
    cell, corner = found["cell"], found["corner"]
    lines = [f"<!-- generated by uctox.views.resistance (python -m uctox resistance-study {cell}) "
             f"from {made_by}; do not edit -->",
             f"# Wire resistance of {cell}", "",
             f"The netlist that `signoff extract` writes carries capacitance only. Here Magic {found['magic']} "
             f"extracts the layout again with `extresist tolerance {TOLERANCE}`, and one ngspice run times the "
             f"cell at the middle point of its tables ({found['slew_ns']:g} ns input transition, "
             f"{found['load_pf'] * 1e3:g} fF load, {corner}) on three netlists. These are the C-only netlist, "
             "the resistive one, and the resistive one with every net but the inputs shorted, which keeps the "
             "gate resistance alone. The deck is the characterisation's own, cut down to that one point.", "",
             "| arc | netlist | delay (ps) | change (ps) | change (%) |",
             "|---|---|---|---|---|"]
    for key in found["delays"]["c"]:
        lines.append(f"| {key[0]} to {key[1]} {key[2]} | Liberty of {corner} | {found['liberty'][key] * 1e3:.2f} | | |")
        for kind, label in ROWS:
            value = found["delays"][kind][key] * 1e3
            ps, percent = ("", "") if kind == "c" else (f"{figure:+.2f}" for figure in change(found, kind, key))
            lines.append(f"| {key[0]} to {key[1]} {key[2]} | {label} | {value:.2f} | {ps} | {percent} |")
    lines += ["", f"The C-only delays must agree with build/views/lib/{corner}/{cell}.lib within "
              f"{LIBERTY_AGREEMENT:.1%}, else the study fails, so the bench is the characterisation's.", "",
              "## Gate nets", "",
              "Each input net runs in local interconnect to a licon and on in poly to the gates, so its "
              "resistors are the licon and the poly. The farthest gate is taken along the network from the pin.", "",
              "| input | resistors | total (ohm) | pin to farthest gate (ohm) | gates behind resistance |",
              "|---|---|---|---|---|"]
    for pin, row in found["network"].items():
        lines.append(f"| {pin} | {row['count']} | {row['total_ohm']:.1f} | {row['farthest_ohm']:.1f} | "
                     f"{row['gates']} |")
    lines += ["", "## How the resistive netlist is made", "",
              "Magic reads build/views/mag and extracts with the settings of the sign-off's extraction, so the "
              "devices, their models and the subcircuit's ports are those of build/extracted, which the study "
              "checks. A C-only run of the same extraction must match build/extracted pair of nets by pair "
              "within 0.1%.", "",
              "Note that Magic's extresist adds each coupling capacitor of a net that it resolves to the "
              "substrate at both ends, and ext2spice still writes the original coupling capacitor. Magic's "
              f"resistive netlist of this cell holds {found['extra_f'] * 1e15:.2f} fF more than the C-only one. "
              "We keep Magic's devices and resistors and take the capacitors of the C-only run, so both "
              "netlists carry the same capacitance. Each capacitor sits on its net's pin node, so the wiring's "
              "own capacitance is not behind the resistance, while every gate's capacitance is. The "
              "figures therefore understate the cost a little.", "",
              "| file | contents |", "|---|---|",
              f"| {shown(found['files']['resistive'])} | the resistive netlist, a stand-in "
              f"for build/extracted/{cell}.spice |",
              f"| {shown(found['files']['gate'])} | the same with only the inputs resistive |",
              f"| {shown(found['files']['deck'])} | the deck, with its printout beside it |"]
    return "\n".join(lines) + "\n"
