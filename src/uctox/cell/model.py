"""The cell model: spec, template, rules and ratio joined into one record that
every view is written from."""
import math
from dataclasses import dataclass

from . import rules as rule_tables
from . import spec as spec_loader
from . import template as template_loader
from .functions import FUNCTIONS, Device, Parallel, longest_path
from .logic import arcs
from .planning import bands, long_gates
from .record import recorded_ratio


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str          # "n" or "p"
    drain: str         # the node on the output side
    gate: str
    source: str        # the node on the rail side
    bulk: str
    width: int         # nm, one finger
    length: int
    device: str = ""   # the logical device this finger belongs to


class ModelError(Exception):
    pass


def devices_of(network):
    if isinstance(network, Device):
        return [network]
    return [device for item in network.items for device in devices_of(item)]


def stack_positions(network, above=0, path=""):
    """(path, device, depth) for every device, depth being the longest path
    from the output to the rail through it. Paths name devices as the
    transistor list does."""
    if isinstance(network, Device):
        return [(path, network, above + 1)]
    if isinstance(network, Parallel):
        return [entry for index, item in enumerate(network.items)
                for entry in stack_positions(item, above, f"{path}{index}")]
    total = longest_path(network)
    return [entry for index, item in enumerate(network.items)
            for entry in stack_positions(item, above + total - longest_path(item), f"{path}{index}")]


def network_widths(network, unit, least):
    """Total width (nm) of every device of a network, by path, so that every
    path to the rail has the pull of the deepest one at unit width. A shallower
    path's devices narrow with its depth, each device takes its taper, and the
    whole network widens where a device would fall under least."""
    deepest = longest_path(network)
    raw = {path: unit * depth / deepest * device.scale for path, device, depth in stack_positions(network)}
    widen = max(1.0, least / min(raw.values()))
    return {path: max(round(width * widen), least) for path, width in raw.items()}


def finger_widths(network, widths, band, path="", share=1):
    """Width of one finger (nm, before snapping) of every device, by path. A
    series stack with a device wider than the band is repeated as whole
    stacks, so each of its devices is split as often as its widest one."""
    if isinstance(network, Device):
        width = widths[path] // share
        return {path: width / -(-width // band)}
    if isinstance(network, Parallel):
        return {key: value for index, item in enumerate(network.items)
                for key, value in finger_widths(item, widths, band, f"{path}{index}", share).items()}
    copies = max(-(-(widths[inner] // share) // band) for inner, _, _ in stack_positions(network, path=path))
    return {key: value for index, item in enumerate(network.items)
            for key, value in finger_widths(item, widths, band, f"{path}{index}", share * copies).items()}


def drawn_widths(network, unit, least, band, path=""):
    """network_widths, widened further where a split stack would leave a finger
    under least (a21oi_1's tapered A2 nfet in two fingers, for example)."""
    widths = {f"{path}{key}": width for key, width in network_widths(network, unit, least).items()}
    for _ in range(4):
        narrowest = min(finger_widths(network, widths, band, path).values())
        if narrowest >= least:
            return widths
        widths = {key: math.ceil(width * least / narrowest) for key, width in widths.items()}
    raise ModelError(f"no widening of a network of unit {unit} nm keeps each finger of its stacks between "
                     f"{least} nm and the {band} nm band")


class CellModel:
    def __init__(self, spec, template, rules, ratio=None, function=None):
        self.spec = spec
        self.template = template
        self.rules = rules
        self.function = function or FUNCTIONS[spec.function]
        self.name = spec.cell
        self.drive = spec.drive
        self.ratio = ratio or spec.ratio or template.ratio
        self.ports = self.function.ports
        self.transistors = self._transistors()

    def snap_width(self, width):
        grid = self.template.width_grid
        return int(round(width / grid)) * grid

    def snap_down(self, width):
        grid = self.template.width_grid
        return width // grid * grid

    def inverter_ratio(self):
        """The ratio recorded for the drive-1 inverter aimed at the cell's supply, else
        the template's starting ratio."""
        name = spec_loader.cell_name("inv", 1, self.spec.supply)
        return recorded_ratio(f"uctox_hv__{name}") or self.template.ratio

    def stage_units(self, stage):
        """Unit nfet and pfet widths (nm) of one stage at the cell's drive. A stage
        below one unit takes its own widths, never under the narrowest binned nfet."""
        scale = self.drive * stage.fraction
        ratio = self.inverter_ratio() if stage.inverter_ratio else self.ratio
        if scale == int(scale):
            return {"n": self.w_n * int(scale), "p": self.snap_width(self.w_n * ratio) * int(scale)}
        nfet = max(self.template.w_min, self.snap_width(self.w_n * scale))
        return {"n": nfet, "p": self.snap_width(nfet * ratio)}

    def reference_cells(self):
        """Cells whose recorded ratio this cell's drawing reads: a buffer's first
        stage takes the ratio of the drive-1 inverter of its supply, and a
        higher drive keeps the pin columns of drive 1 at its recorded ratio."""
        found = []
        if any(stage.inverter_ratio for stage in self.function.all_stages):
            found.append(f"uctox_hv__{spec_loader.cell_name('inv', 1, self.spec.supply)}")
        if self.drive > 1 and self.function.inputs and not self.function.width_in_sites:
            found.append(f"uctox_hv__{spec_loader.cell_name(self.function.name, 1, self.spec.supply)}")
        return found

    def fixed_gates(self):
        """Inputs of the stages that keep the inverter's ratio, whose pfets sizing leaves alone."""
        return {device.gate for stage in self.function.all_stages if stage.inverter_ratio
                for network in (stage.pull_up, stage.pull_down) if network is not None
                for device in devices_of(network)}

    @property
    def w_n(self):
        return self.template.w_n

    @property
    def w_p(self):
        return self.snap_width(self.template.w_n * self.ratio)

    def band_heights(self):
        (n_low, n_high), (p_low, p_high) = bands(self)
        return {"n": n_high - n_low, "p": p_high - p_low}

    def _transistors(self):
        """Every finger, named and wired as the CDL writes it and the layout
        draws it. A device wider than its band is split into equal fingers in
        parallel. A series stack with a fingered device is repeated as whole
        stacks, each with its own inner nodes, so every finger of it is one
        unit of the stack (netgen merges parallel devices but not stacks)."""
        stages = self.function.all_stages
        if not stages:
            return []
        band = self.band_heights()
        devices = []
        counters = {"n": 0, "p": 0, "node": 0}

        def add(kind, gate, top, bottom, width, logical, length=self.rules.gate_length):
            bulk = "VNB" if kind == "n" else "VPB"
            devices.append(Transistor(f"M{kind.upper()}{counters[kind]}", kind, top, gate, bottom, bulk,
                                      width, length, logical))
            counters[kind] += 1

        def expand(kind, network, top, bottom, widths, share, path):
            if isinstance(network, Device):
                width = widths[path] // share
                count = -(-width // band[kind])
                if width / count < self.template.w_min - 1:
                    raise ModelError(f"{self.name}: a {kind}fet finger of {width / count:.0f} nm on {network.gate} "
                                     "is under the narrowest width that the models bin")
                # snapping may take a finger a grid step under the floor
                finger = max(self.snap_width(width / count), self.template.w_min)
                if finger < self.rules.diff_width:
                    raise ModelError(f"{self.name}: a {kind}fet finger of {finger} nm on {network.gate} is "
                                     "narrower than hvdifftap.14")
                for _ in range(count):
                    add(kind, network.gate, top, bottom, finger, f"{kind}:{network.gate}:{path}")
                return
            if isinstance(network, Parallel):
                for index, item in enumerate(network.items):
                    expand(kind, item, top, bottom, widths, share, f"{path}{index}")
                return
            copies = max(-(-(widths[inner] // share) // band[kind])
                         for inner, _, _ in stack_positions(network, path=path))
            # A node between two single devices is a diffusion shared by them
            # alone, so each copy keeps its own. A node that a parallel group
            # touches takes a contact column anyway, and the copies share it.
            shared = {}
            for index in range(len(network.items) - 1):
                if any(isinstance(item, Parallel) for item in network.items[index:index + 2]):
                    shared[index] = f"n{counters['node']}"
                    counters["node"] += 1
            for _ in range(copies):
                node = top
                for index, item in enumerate(network.items):
                    if index == len(network.items) - 1:
                        after = bottom
                    elif index in shared:
                        after = shared[index]
                    else:
                        after = f"n{counters['node']}"
                        counters["node"] += 1
                    expand(kind, item, node, after, widths, share * copies, f"{path}{index}")
                    node = after

        if self.function.width_in_sites:
            # A chain of tie pairs in long-gate slots. Columns alternate HI and
            # VPWR in the p row and VGND and LO in the n row, so each slot holds
            # its HI on one side and its LO on the other, and every gate is
            # wired to a diffusion beside its own slot.
            count, length = long_gates(self)
            (pull_up, _), (_, pull_down) = [(stage.pull_up, stage.pull_down) for stage in stages]
            for slot in range(count):
                high, low = (slot, slot + 1) if slot % 2 == 0 else (slot + 1, slot)
                tie_high, tie_low = f"{pull_down.gate}{high}", f"{pull_up.gate}{low}"
                add("p", tie_low, tie_high, "VPWR", self.snap_down(band["p"]), f"p:{slot}", length)
                add("n", tie_high, tie_low, "VGND", self.snap_down(band["n"]), f"n:{slot}", length)
            return devices

        for stage in stages:
            units = self.stage_units(stage)
            for kind, network, rail in (("n", stage.pull_down, "VGND"), ("p", stage.pull_up, "VPWR")):
                if network is not None:
                    root = f"{stage.output}:"
                    widths = self.network_widths(network, units[kind], band[kind], root)
                    expand(kind, network, stage.output, rail, widths, 1, root)
        return devices

    def network_widths(self, network, unit, band, root):
        return drawn_widths(network, unit, self.template.w_min, band, root)

    def logical_devices(self):
        """(kind, gate, total width, fingers, finger width) for every device of the networks."""
        grouped = {}
        for device in self.transistors:
            entry = grouped.setdefault(device.device, [device.kind, device.gate, 0, 0, device.width])
            entry[2] += device.width
            entry[3] += 1
        return [tuple(entry) for entry in grouped.values()]

    @property
    def is_logic(self):
        """A cell with transistors and at least one timing arc, which is sized and skew-benched."""
        return bool(self.transistors) and bool(arcs(self.function))

    def model_name(self, kind):
        return self.template.nfet if kind == "n" else self.template.pfet


def load(cell, template_override=None, ratio=None):
    """The cell model at the given ratio, else at the sizing record's, else at the
    spec's or template's starting ratio."""
    spec = spec_loader.load(spec_loader.spec_path(cell))
    if ratio is None:
        ratio = recorded_ratio(cell)
    return CellModel(spec, template_loader.load(override=template_override), rule_tables.load(), ratio)


def start(cell):
    """The cell model at its spec's starting ratio, where make size begins."""
    return CellModel(spec_loader.load(spec_loader.spec_path(cell)), template_loader.load(), rule_tables.load())
