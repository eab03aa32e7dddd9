"""The cell model: spec, template, rules and ratio joined into one record that
every view is written from."""
from dataclasses import dataclass

from . import rules as rule_tables
from . import sizing
from . import spec as spec_loader
from . import template as template_loader
from .functions import FUNCTIONS, stack_depths
from .logic import arcs


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str          # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str
    width: int         # nm, the whole device
    length: int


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

    @property
    def w_n(self):
        return self.template.w_n

    @property
    def w_p(self):
        return self.snap_width(self.template.w_n * self.ratio)

    def _transistors(self):
        function = self.function
        if function.pull_down is None:
            return []
        if len(function.outputs) != 1 or len(function.inputs) != 1:
            raise NotImplementedError(f"{function.name}: only single-stage inverting cells are drawn so far")
        output = function.outputs[0]
        devices = []
        for kind, network, rail, well, unit in (
            ("n", function.pull_down, "VGND", "VNB", self.w_n),
            ("p", function.pull_up, "VPWR", "VPB", self.w_p),
        ):
            for index, (gate, depth) in enumerate(stack_depths(network)):
                devices.append(Transistor(
                    name=f"M{kind.upper()}{index}",
                    kind=kind,
                    drain=output,
                    gate=gate,
                    source=rail,
                    bulk=well,
                    width=unit * self.drive * depth,
                    length=self.rules.gate_length,
                ))
        return devices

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
        ratio = sizing.recorded_ratio(cell)
    return CellModel(spec, template_loader.load(override=template_override), rule_tables.load(), ratio)


def start(cell):
    """The cell model at its spec's starting ratio, where make size begins."""
    return CellModel(spec_loader.load(spec_loader.spec_path(cell)), template_loader.load(), rule_tables.load())
