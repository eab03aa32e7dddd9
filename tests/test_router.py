import os
import subprocess
import sys

from uctox.draw import router
from uctox.draw.wiring import Shape, spacing_errors

SPACES = {"li1": 170, "met1": 140, "mcon": 190}
HALF = 85
METAL = (60, 30)
TRACKS = [555, 925, 1295]


def grid(columns):
    return router.Grid(columns, TRACKS, HALF, METAL, SPACES)


def conflicting(columns):
    found = grid(columns)
    first, second = (found.nodes[("li1", index, 0)] for index in (0, 1))
    return second in found.conflicts()[first]


# spacing between nodes

def test_li1_nodes_just_under_the_spacing_apart_conflict():
    # 0.17 um squares 0.339 um apart leave 0.169 um
    assert conflicting([1000, 1339])


def test_li1_nodes_at_the_spacing_dont():
    assert not conflicting([1000, 1340])


# merged shapes

def test_pieces_of_one_row_that_meet_are_joined():
    assert router.merged([(0, 0, 100, 50), (100, 0, 300, 50)]) == [(0, 0, 300, 50)]


def test_pieces_of_one_column_are_joined_in_either_order():
    expected = [(0, 0, 50, 400)]
    assert router.merged([(0, 200, 50, 400), (0, 0, 50, 200)]) == expected
    assert router.merged([(0, 0, 50, 200), (0, 200, 50, 400)]) == expected


def test_a_piece_inside_another_is_dropped_and_apart_ones_kept():
    assert router.merged([(0, 0, 300, 50), (100, 0, 150, 50), (400, 0, 500, 50)]) == [(0, 0, 300, 50),
                                                                                      (400, 0, 500, 50)]


def test_a_corner_keeps_both_pieces():
    assert router.merged([(0, 0, 300, 50), (250, 0, 300, 400)]) == [(0, 0, 300, 50), (250, 0, 300, 400)]


# notches within one net

def test_a_gap_under_the_spacing_within_one_net_is_filled():
    pieces = [Shape("Y", (0, 0, 170, 500)), Shape("Y", (270, 0, 440, 500))]
    added = router.fillers(pieces, SPACES)
    assert added == [Shape("Y", (170, 0, 270, 500))]
    assert spacing_errors(pieces + added, SPACES) == []


def test_no_filler_where_it_would_come_near_another_net():
    pieces = [Shape("Y", (0, 0, 170, 500)), Shape("Y", (270, 0, 440, 500)), Shape("A", (150, 600, 300, 700))]
    assert router.fillers(pieces, SPACES) == []


# pins

def test_a_pin_spans_two_neighbouring_tracks_on_its_column():
    found = grid([720, 1000])
    entries = router.entries_of_pin(found, [720], (160, 130))
    tags = {tag for _, _, tag in entries}
    assert tags == {("pin", 720, 555, 925), ("pin", 720, 925, 1295)}
    rooms = [found.rects[resource] for _, extra, _ in entries for resource in extra
             if found.layers[resource] == "met1" and not found.drawn[resource]]
    assert (560, 425, 880, 685) in rooms


def test_a_pin_off_the_grid_columns_offers_nothing():
    assert router.entries_of_pin(grid([720, 1000]), [1200], (160, 130)) == []


# determinism

DRAW = """
import hashlib
from uctox.cell import model
from uctox.draw import layout
layout.WIRING_TRIES = 0
drawn = layout.draw(model.load("uctox_hv__{cell}"))
assert drawn.plan.routed
print(hashlib.sha256(repr(sorted((layer, sorted(rects)) for layer, rects in drawn.shapes.items())).encode()).hexdigest())
"""


def routed_under(seed, cell):
    env = dict(os.environ, PYTHONHASHSEED=str(seed))
    result = subprocess.run([sys.executable, "-c", DRAW.format(cell=cell)], env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-400:]
    return result.stdout.strip()


def test_the_router_draws_alike_whatever_the_string_hash():
    # a21oi_2 was drawn one way under seed 1 and another under 0 and 5 when the
    # search took its start nodes from a set of node tuples
    assert routed_under(0, "a21oi_2") == routed_under(1, "a21oi_2") == routed_under(5, "a21oi_2")
