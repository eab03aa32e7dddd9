"""The cell model: spec, template, rules and ratio joined into one record that
every view is written from."""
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


def device_width(network, above, unit):
    """Total width (nm) of a device at its stack depth, with its taper."""
    return round(unit * (above + 1) * network.scale)


def fingers_needed(network, above, unit, band):
    if isinstance(network, Device):
        return -(-device_width(network, above, unit) // band)
    if isinstance(network, Parallel):
        return max(fingers_needed(item, above, unit, band) for item in network.items)
    total = longest_path(network)
    return max(fingers_needed(item, above + total - longest_path(item), unit, band) for item in network.items)


class CellModel:
    def __init__(self, spec, template, rules, ratio=None):
        self.spec = spec
        self.template = template
        self.rules = rules
        self.function = FUNCTIONS[spec.function]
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
        stage takes the ratio of the drive-1 inverter of its supply."""
        if not any(stage.inverter_ratio for stage in self.function.all_stages):
            return []
        return [f"uctox_hv__{spec_loader.cell_name('inv', 1, self.spec.supply)}"]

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

        def expand(kind, network, top, bottom, above, unit, share, path):
            if isinstance(network, Device):
                width = device_width(network, above, unit) // share
                count = -(-width // band[kind])
                # no finger under the narrowest width that the models bin
                finger = max(self.snap_width(width / count), self.template.w_min)
                if finger < self.rules.diff_width:
                    raise ModelError(f"{self.name}: a {kind}fet finger of {finger} nm on {network.gate} is "
                                     "narrower than hvdifftap.14")
                for _ in range(count):
                    add(kind, network.gate, top, bottom, finger, f"{kind}:{network.gate}:{path}")
                return
            if isinstance(network, Parallel):
                for index, item in enumerate(network.items):
                    expand(kind, item, top, bottom, above, unit, share, f"{path}{index}")
                return
            total = longest_path(network)
            copies = max(fingers_needed(item, above + total - longest_path(item), unit // share, band[kind])
                         for item in network.items)
            for _ in range(copies):
                node = top
                for index, item in enumerate(network.items):
                    if index == len(network.items) - 1:
                        after = bottom
                    else:
                        after = f"n{counters['node']}"
                        counters["node"] += 1
                    expand(kind, item, node, after, above + total - longest_path(item), unit, share * copies,
                           f"{path}{index}")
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
                    expand(kind, network, stage.output, rail, 0, units[kind], 1, f"{stage.output}:")
        return devices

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
