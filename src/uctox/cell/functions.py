"""The function table: each function once, with its pins and its networks."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    """One device of a network. scale sets its width against what its stack
    depth gives it, so that the positions of one stack can be tapered."""
    gate: str
    scale: float = 1.0


@dataclass(frozen=True)
class Series:
    items: tuple


@dataclass(frozen=True)
class Parallel:
    items: tuple


def longest_path(network):
    if isinstance(network, Device):
        return 1
    if isinstance(network, Series):
        return sum(longest_path(item) for item in network.items)
    return max(longest_path(item) for item in network.items)


def stack_depths(network, above=0):
    """(gate, depth) for every device, depth being the series stack it sits in."""
    if isinstance(network, Device):
        return [(network.gate, above + 1)]
    if isinstance(network, Parallel):
        return [pair for item in network.items for pair in stack_depths(item, above)]
    total = longest_path(network)
    pairs = []
    for item in network.items:
        pairs += stack_depths(item, above + total - longest_path(item))
    return pairs


@dataclass(frozen=True)
class Stage:
    """One static CMOS stage: its output node, its networks and its drive as a
    fraction of the cell's. A stage that keeps the inverter's ratio is drawn at
    the ratio recorded for the inverter of the cell's supply, and sizing solves
    only the other stages."""
    output: str
    pull_up: object
    pull_down: object
    fraction: float = 1.0
    inverter_ratio: bool = False


@dataclass(frozen=True)
class Function:
    name: str
    inputs: tuple
    outputs: tuple
    expression: dict
    pull_up: object
    pull_down: object
    lef_class: str
    supplies: tuple = ("VGND", "VNB", "VPB", "VPWR")
    stages: tuple = ()
    split_gates: bool = False     # an n and a p gate of different inputs may share a slot
    width_in_sites: bool = False  # the drive is the width in sites, as for fill and decap

    @property
    def ports(self):
        return self.inputs + self.supplies + self.outputs

    @property
    def all_stages(self):
        if self.stages:
            return self.stages
        if self.pull_up is None and self.pull_down is None:
            return ()
        return (Stage(self.outputs[0], self.pull_up, self.pull_down),)


# The first stage of a buffer is a quarter of the second, a fanout of about
# four inside the cell, and never under the narrowest binned nfet.
BUF_FRACTION = 0.25

# HI is pulled up by a pfet whose gate is LO, and LO pulled down by an nfet
# whose gate is HI, so each node holds the other's device on.
TIE_STAGES = (
    Stage("HI", Device("LO"), None),
    Stage("LO", None, Device("HI")),
)


FUNCTIONS = {
    "inv": Function(
        name="inv",
        inputs=("A",),
        outputs=("Y",),
        expression={"Y": "!A"},
        pull_up=Device("A"),
        pull_down=Device("A"),
        lef_class="CORE",
    ),
    "buf": Function(
        name="buf",
        inputs=("A",),
        outputs=("X",),
        expression={"X": "A"},
        pull_up=None,
        pull_down=None,
        lef_class="CORE",
        stages=(
            Stage("A_N", Device("A"), Device("A"), BUF_FRACTION, inverter_ratio=True),
            Stage("X", Device("A_N"), Device("A_N")),
        ),
    ),
    # Networks list their series items from the output towards the rail. B1's
    # pfet sits at the output, so the pull-up inner node is cut off from Y
    # whenever B1 is high.
    # The arcs of a stack differ by their input's place in it, and the ratio
    # moves them all together. A narrower rail-side nfet in a21oi and nand2
    # and a wider output-side pfet in nor2 bring them together. One factor a
    # function serves both supplies (review rows 62 and 84).
    "a21oi": Function(
        name="a21oi",
        inputs=("A1", "A2", "B1"),
        outputs=("Y",),
        expression={"Y": "!((A1&A2)|B1)"},
        pull_up=Series((Device("B1"), Parallel((Device("A1"), Device("A2"))))),
        pull_down=Parallel((Series((Device("A1"), Device("A2", 0.8))), Device("B1"))),
        lef_class="CORE",
    ),
    "nand2": Function(
        name="nand2",
        inputs=("A", "B"),
        outputs=("Y",),
        expression={"Y": "!(A&B)"},
        pull_up=Parallel((Device("A"), Device("B"))),
        pull_down=Series((Device("A"), Device("B", 0.8))),
        lef_class="CORE",
    ),
    "nor2": Function(
        name="nor2",
        inputs=("A", "B"),
        outputs=("Y",),
        expression={"Y": "!(A|B)"},
        pull_up=Series((Device("A", 1.5), Device("B"))),
        pull_down=Parallel((Device("A"), Device("B"))),
        lef_class="CORE",
    ),
    "conb": Function(
        name="conb",
        inputs=(),
        outputs=("HI", "LO"),
        expression={"HI": "1", "LO": "0"},
        pull_up=None,
        pull_down=None,
        lef_class="CORE",
        stages=TIE_STAGES,
    ),
    # The tie cell's pair with no port: each gate is held at the opposite rail
    # through the other device, so both channels are on and their gate
    # capacitance sits across the supply. The n gate stands under the p gate
    # in every slot, with long gates that fill the cell's width in sites.
    "decap": Function(
        name="decap",
        inputs=(),
        outputs=(),
        expression={},
        pull_up=None,
        pull_down=None,
        lef_class="CORE SPACER",
        stages=TIE_STAGES,
        split_gates=True,
        width_in_sites=True,
    ),
    # Rails, well, marker and implant bands only, to keep them continuous in a
    # row. Its wells are labelled as in the logic cells, which tie them.
    "fill": Function(
        name="fill",
        inputs=(),
        outputs=(),
        expression={},
        pull_up=None,
        pull_down=None,
        lef_class="CORE SPACER",
        width_in_sites=True,
    ),
    # Ties nwell to VPWR and the substrate to VGND. Its wells carry no label,
    # as in the kit's tap, because each joins a rail inside the cell.
    "tapvpwrvgnd": Function(
        name="tapvpwrvgnd",
        inputs=(),
        outputs=(),
        expression={},
        pull_up=None,
        pull_down=None,
        lef_class="CORE WELLTAP",
        supplies=("VGND", "VPWR"),
    ),
}
