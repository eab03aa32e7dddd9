"""Simulation netlists made from a cell model's CDL, standing in for an extraction in the tests."""
import re

from uctox.draw import cdl

DEVICE = re.compile(r"^M(\S+) (\S+ \S+ \S+ \S+) (\S+) m=1 w=(\S+) l=(\S+)$")
# Magic extracts each end of our devices as a strip 0.285 um long
END_UM = 0.285
# wiring on every signal node, of the order of the extracted inv_1's
WIRE_F = 2e-16


def from_model(model):
    """The model's CDL with every device as the kit's subcircuit, its ends
    given areas and perimeters, and a wire capacitance on each signal node."""
    lines, nodes = [], set()
    for line in cdl.write(model).splitlines():
        found = DEVICE.match(line)
        if not found:
            if line.upper().startswith(".ENDS"):
                signals = sorted(nodes - set(model.function.supplies))
                lines += [f"Cw{index} {node} VGND {WIRE_F:g}" for index, node in enumerate(signals)]
            lines.append(line)
            continue
        name, terminals, device, width, length = found.groups()
        width = float(width)
        area, perimeter = f"{width * END_UM:.6g}", f"{2 * (width + END_UM):.6g}"
        lines.append(f"X{name} {terminals} {device} ad={area} pd={perimeter} as={area} ps={perimeter} "
                     f"w={width:g} l={length}")
        drain, gate, source, _ = terminals.split()
        nodes |= {drain, gate, source}
    return "\n".join(lines) + "\n"
