"""The block's critical path at the typical corner, worked by hand from our
Liberty tables at the slews and loads that OpenSTA reports."""
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from uctox.block import block

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_3v30"
TOLERANCE = 0.02
# OpenSTA drives an RC net with an effective capacitance under the total that
# it reports, which gives a driver a few percent less slew than the table at
# the total load.
SLEW_TOLERANCE = 0.05
ROW = re.compile(
    r"^\s*(?:(?P<fanout>\d+)\s+(?P<cap>[\d.]+)\s+)?(?P<slew>[\d.]+)\s+(?P<delay>-?[\d.]+)\s+(?P<time>[\d.]+) "
    r"(?P<edge>[v^]) (?P<instance>[\w]+)/(?P<pin>\w+) \((?P<cell>uctox_hv__\w+)\)$"
)


def interpolate(axis, value):
    """Index of the lower grid point and the weight of the upper, extrapolating at the ends."""
    upper = next((index for index, point in enumerate(axis) if point >= value), len(axis) - 1)
    upper = min(max(upper, 1), len(axis) - 1)
    lower = upper - 1
    return lower, (value - axis[lower]) / (axis[upper] - axis[lower])


def lookup(table, slew, load):
    slews = [float(value) for value in table.get_array("index_1")[0]]
    loads = [float(value) for value in table.get_array("index_2")[0]]
    values = table.get_array("values")
    row, across = interpolate(slews, slew)
    column, down = interpolate(loads, load)
    low = values[row][column] + down * (values[row][column + 1] - values[row][column])
    high = values[row + 1][column] + down * (values[row + 1][column + 1] - values[row + 1][column])
    return float(low + across * (high - low))


def arc_tables(cell, output, related):
    library = parse_liberty((ROOT / "build" / "views" / "lib" / CORNER / f"{cell}.lib").read_text())
    group = next(group for group in library.get_groups("cell") if group.args[0] == cell)
    pin = next(pin for pin in group.get_groups("pin") if pin.args[0] == output)
    timing = next(timing for timing in pin.get_groups("timing") if timing["related_pin"] == related)
    return {name: timing.get_groups(name)[0] for name in ("cell_rise", "cell_fall", "rise_transition",
                                                           "fall_transition")}


def stages():
    """Each cell of the path: its input row and output row of the report."""
    section = block.corner_sections((ROOT / "build" / "block" / "sta.log").read_text())[CORNER]
    path = section[section.index("Path Type: max"):section.index("data arrival time")]
    rows = [match.groupdict() for match in map(ROW.match, path.splitlines()) if match]
    pairs = [(rows[index], rows[index + 1]) for index in range(len(rows) - 1)
             if rows[index]["instance"] == rows[index + 1]["instance"] and rows[index + 1]["cap"]]
    assert len(pairs) >= 3, "the critical path has fewer than three cells"
    return pairs


def by_hand(pair, swap=False):
    inward, outward = pair
    tables = arc_tables(outward["cell"], outward["pin"], inward["pin"])
    rising = (outward["edge"] == "^") != swap
    delay = tables["cell_rise" if rising else "cell_fall"]
    slew = tables["rise_transition" if rising else "fall_transition"]
    arguments = (float(inward["slew"]), float(outward["cap"]))
    return lookup(delay, *arguments), lookup(slew, *arguments)


def test_each_arc_matches_the_tables():
    for pair in stages():
        delay, slew = by_hand(pair)
        reported = pair[1]
        assert float(reported["delay"]) == pytest.approx(delay, rel=TOLERANCE), reported["instance"]
        assert float(reported["slew"]) == pytest.approx(slew, rel=SLEW_TOLERANCE), reported["instance"]


def test_path_delay_is_the_sum_of_the_arcs():
    pairs = stages()
    cells = sum(by_hand(pair)[0] for pair in pairs)
    wires = sum(float(inward["delay"]) for inward, _ in pairs)
    first, last = pairs[0][0], pairs[-1][1]
    reported = float(last["time"]) - float(first["time"]) + float(first["delay"])
    assert reported == pytest.approx(cells + wires, rel=TOLERANCE)
    assert reported != pytest.approx(2 * cells + wires, rel=TOLERANCE)


def test_swapped_edges_would_be_caught_on_every_arc():
    for pair in stages():
        delay, _ = by_hand(pair, swap=True)
        assert float(pair[1]["delay"]) != pytest.approx(delay, rel=TOLERANCE), pair[1]["instance"]


def test_swapped_edges_would_be_caught_on_the_path():
    """Reading the other edge's tables misses the report on most arcs of the
    path, and moves the sum out of tolerance."""
    pairs = stages()
    misses = [pair[1]["instance"] for pair in pairs
              if float(pair[1]["delay"]) != pytest.approx(by_hand(pair, swap=True)[0], rel=TOLERANCE)]
    assert len(misses) * 2 > len(pairs)
    swapped = sum(by_hand(pair, swap=True)[0] for pair in pairs)
    straight = sum(by_hand(pair)[0] for pair in pairs)
    assert swapped != pytest.approx(straight, rel=TOLERANCE)
