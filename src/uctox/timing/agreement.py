"""Agreement of two characterisations of one cell and corner, figure by figure."""
import json
import math
from collections import namedtuple

from .char import LEAKAGE_RESOLUTION_NW

# a figure agrees within either bound
RELATIVE = 1e-3
ABSOLUTE_NS = 1e-4
ABSOLUTE_PJ = 1e-4
ABSOLUTE_PF = 1e-5
ABSOLUTE_NW = LEAKAGE_RESOLUTION_NW

# kind of figure: unit and absolute bound
KINDS = {"timing": ("ns", ABSOLUTE_NS), "energy": ("pJ", ABSOLUTE_PJ),
         "capacitance": ("pF", ABSOLUTE_PF), "leakage": ("nW", ABSOLUTE_NW)}
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY = ("rise_power", "fall_power")
EDGES = ("rise", "fall")

Point = namedtuple("Point", "kind place old new unit")


class AgreementError(Exception):
    pass


def load(path):
    try:
        with open(path) as handle:
            results = json.load(handle)
    except OSError as error:
        raise AgreementError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise AgreementError(f"{path}: is not JSON ({error.msg} at line {error.lineno})") from None
    figures(results, str(path))
    return results


def field(entry, key, where, kind=None):
    if not isinstance(entry, dict) or key not in entry:
        raise AgreementError(f"{where} lacks {key}")
    if kind and not isinstance(entry[key], kind):
        raise AgreementError(f"{where}: {key} is not a {kind.__name__}")
    return entry[key]


def number(value, where):
    # json reads NaN and Infinity, and a NaN would compare as agreeing
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AgreementError(f"{where} is not a number")
    return value


def table(rows, where):
    if (not isinstance(rows, list) or not rows or not all(isinstance(row, list) for row in rows)
            or not rows[0] or any(len(row) != len(rows[0]) for row in rows)):
        raise AgreementError(f"{where} is not a table of equal rows")
    return [[number(value, f"{where}[{i}][{j}]") for j, value in enumerate(row)] for i, row in enumerate(rows)]


def named(entries, where):
    """Entries by name, refusing a name given twice."""
    found = dict(entries)
    if len(found) != len(entries):
        raise AgreementError(f"{where} names one of {sorted(found)} twice")
    return found


def figures(results, where):
    """Tables by arc, capacitances by pin and leakages by state of one run."""
    arcs = []
    for arc in field(results, "arcs", where, list):
        name = f"{field(arc, 'pin', f'{where}: an arc', str)} to {field(arc, 'output', f'{where}: an arc', str)}"
        arcs.append((name, {key: table(field(arc, key, f"{where}: {name}"), f"{where}: {name} {key}")
                            for key in TIMING + ENERGY}))

    pins = []
    for pin, edges in field(results, "capacitance_pf", where, dict).items():
        pins.append((pin, {edge: number(field(edges, edge, f"{where}: pin {pin}"), f"{where}: pin {pin} {edge}")
                           for edge in EDGES}))

    states = []
    for state in field(results, "leakage_nw", where, list):
        when = field(state, "when", f"{where}: a leakage", str)
        label = f"{where}: leakage {when!r}"
        states.append((when, number(field(state, "value", label), label)))

    if not arcs and not states:
        raise AgreementError(f"{where}: holds neither arcs nor leakage")
    return named(arcs, f"{where}: arcs"), named(pins, f"{where}: capacitance_pf"), named(states, f"{where}: leakage_nw")


def pairs(old, new):
    """Every figure of old with the same figure of new, as (kind, place, old, new)."""
    (old_arcs, old_pins, old_states), (new_arcs, new_pins, new_states) = figures(old, "old"), figures(new, "new")
    for group, before, after in (("arcs", old_arcs, new_arcs), ("pins", old_pins, new_pins),
                                 ("leakage states", old_states, new_states)):
        if set(before) != set(after):
            raise AgreementError(f"the {group} differ: {sorted(before)} and {sorted(after)}")

    # pair every figure
    points = []
    for arc, tables in old_arcs.items():
        for key, rows in tables.items():
            other = new_arcs[arc][key]
            if (len(rows), len(rows[0])) != (len(other), len(other[0])):
                raise AgreementError(f"{arc} {key}: the tables differ in size, {len(rows)}x{len(rows[0])} "
                                     f"and {len(other)}x{len(other[0])}")
            kind = "energy" if key in ENERGY else "timing"
            points += [(kind, f"{arc} {key}[{i}][{j}]", value, other[i][j])
                       for i, row in enumerate(rows) for j, value in enumerate(row)]
    points += [("capacitance", f"pin {pin} {edge} capacitance", value, new_pins[pin][edge])
               for pin, edges in old_pins.items() for edge, value in edges.items()]
    points += [("leakage", f"leakage when {when}" if when else "leakage", value, new_states[when])
               for when, value in old_states.items()]

    return points


def compare(old, new):
    """Every figure of new against old: the points that disagree, and the
    largest difference of each kind in its own unit."""
    disagree, largest = [], dict.fromkeys(KINDS, 0.0)
    for kind, place, value, value_new in pairs(old, new):
        largest[kind] = max(largest[kind], abs(value_new - value))
        if share(kind, value, value_new) > 1:
            disagree.append(Point(kind, place, value, value_new, KINDS[kind][0]))
    return disagree, largest


def share(kind, value, value_new):
    """The difference of two figures as a share of the looser of their bounds;
    over 1 disagrees."""
    return abs(value_new - value) / max(KINDS[kind][1], RELATIVE * abs(value))


def worst(old, new):
    """The point of each kind that comes nearest its bound, or passes it furthest,
    as (share, point)."""
    found = {}
    for kind, place, value, value_new in pairs(old, new):
        ratio = share(kind, value, value_new)
        if kind not in found or ratio > found[kind][0]:
            found[kind] = (ratio, Point(kind, place, value, value_new, KINDS[kind][0]))
    return found
