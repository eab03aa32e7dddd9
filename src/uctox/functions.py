"""The function table: each function once, with its pins and its networks."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    gate: str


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
class Function:
    name: str
    inputs: tuple
    outputs: tuple
    expression: dict
    pull_up: object
    pull_down: object
    lef_class: str
    supplies: tuple = ("VGND", "VNB", "VPB", "VPWR")

    @property
    def ports(self):
        return self.inputs + self.supplies + self.outputs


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
