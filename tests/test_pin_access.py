from pathlib import Path

import pytest

from uctox.cell import rules as rule_table, template as cell_template
from uctox.draw import pin_access
from uctox.draw.pin_access import PinAccessError
from uctox.paths import BUILD

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pin_access"
BUILT = sorted((BUILD / "views" / "lef").glob("uctox_hv__*.lef"))
RULES = rule_table.load()
TEMPLATE = cell_template.load()
TRACKS = TEMPLATE.inner_tracks()
GRID = TEMPLATE.grid

# one mcon fits on this pin, centred at x = 720 on track 1295
SQUARE = [(635, 1210, 805, 1380)]
PAD_RIGHT = 805 + RULES.m1_encloses_mcon_end
PAD_TOP = 1380 + RULES.m1_encloses_mcon


def access(obstacles, pin=SQUARE, columns=(240, 720, 1200)):
    return [y for _, y in pin_access.access_points(pin, obstacles, TRACKS, list(columns), RULES)]


def blocked(obstructions, tracks=TRACKS):
    return pin_access.blocked_tracks(obstructions, tracks, 1440, RULES)


# limits

def test_two_access_points_and_four_blocked_tracks_pass():
    figures = pin_access.check_lef(CASES / "limit_pass.lef")
    assert figures.access == {"A": [(720, 1295), (720, 1665)]}
    assert figures.blocked == [2405, 2775, 3145, 3515]
    assert figures.faults == []


def test_one_access_point_fails():
    figures = pin_access.check_lef(CASES / "short_pin.lef")
    assert figures.faults == ["short_pin: pin A offers 1 access point on a grid line, under 2"]


def test_five_blocked_tracks_fail():
    figures = pin_access.check_lef(CASES / "blocked_five.lef")
    assert figures.faults == ["blocked_five: met1 blocks 5 of 9 inner tracks, over 4"]


def test_pin_5nm_off_its_grid_line_offers_nothing():
    text = (CASES / "limit_pass.lef").read_text()
    for shifted in ("0.640 1.210 0.810 1.750", "0.630 1.210 0.800 1.750"):
        figures = pin_access.check(pin_access.read_lef(text.replace("0.635 1.210 0.805 1.750", shifted)))
        assert figures.access == {"A": []}
        assert figures.faults == ["limit_pass: pin A offers 0 access points on a grid line, under 2"]


def test_points_on_two_grid_lines_do_not_add_up():
    # an L of li1: one point on x = 720 at track 1295, one on x = 1200 at 1665
    pin = "RECT 0.635 1.210 0.805 1.380 ;\n        RECT 0.635 1.210 1.285 1.380 ;\n        RECT 1.115 1.210 1.285 1.750 ;"
    text = (CASES / "limit_pass.lef").read_text().replace("RECT 0.635 1.210 0.805 1.750 ;", pin)
    figures = pin_access.check(pin_access.read_lef(text))
    assert figures.access == {"A": [(720, 1295), (1200, 1295), (1200, 1665)]}
    assert figures.faults == []
    lone = text.replace("RECT 1.115 1.210 1.285 1.750 ;", "RECT 1.115 1.210 1.285 1.380 ;")
    figures = pin_access.check(pin_access.read_lef(lone))
    assert figures.faults == ["limit_pass: pin A offers 1 access point on a grid line, under 2"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_fullest_grid_line_counts_in_either_order(order):
    points = [(240, 555), (720, 925), (720, 1295), (1200, 1665)][::order]
    assert pin_access.on_one_line(points) == 2
    assert pin_access.on_one_line([]) == 0


def test_limits_come_from_the_template():
    looser = cell_template.load(override={"row": {"free_met1_tracks": 4}, "pins": {"access_points": 1}})
    for case in ("short_pin", "blocked_five"):
        assert pin_access.check_lef(CASES / f"{case}.lef", looser).faults == []


# pad clearance

def test_pad_at_m1_space_counts_and_5nm_closer_does_not():
    at_space = PAD_RIGHT + RULES.m1_space
    assert access([(at_space - 5, 1000, 1440, 1600)]) == []
    assert access([(at_space, 1000, 1440, 1600)]) == [1295]


def test_pad_clearance_is_euclidean():
    # 100 nm apart in x and in y is 141 nm corner to corner, 95 nm is 134 nm
    assert access([(PAD_RIGHT + 100, PAD_TOP + 100, 1440, 2000)]) == [1295]
    assert access([(PAD_RIGHT + 95, PAD_TOP + 95, 1440, 2000)]) == []


def test_rails_are_obstacles():
    wide_rail = (CASES / "limit_pass.lef").read_text().replace("1.440 0.240", "1.440 1.100")
    assert pin_access.check(pin_access.read_lef(wide_rail)).access == {"A": [(720, 1665)]}


# blocking interval

def test_obs_just_outside_the_interval_does_not_block():
    reach = RULES.m1_width // 2 + RULES.m1_space
    assert blocked([(185, 2035 + reach, 1255, 2100 + reach)], [2035]) == []
    assert blocked([(185, 2035 - reach - 100, 1255, 2035 - reach)], [2035]) == []


def test_obs_5nm_inside_the_interval_blocks():
    reach = RULES.m1_width // 2 + RULES.m1_space
    assert blocked([(185, 2035 + reach - 5, 1255, 2100 + reach)], [2035]) == [2035]
    assert blocked([(185, 2035 - reach - 100, 1255, 2035 - reach + 5)], [2035]) == [2035]


# order of inputs

@pytest.mark.parametrize("order", [1, -1])
def test_nearest_obstacle_decides_in_either_order(order):
    at_space = PAD_RIGHT + RULES.m1_space
    obstacles = [(at_space, 1000, 1440, 1600), (0, 1000, 635 - RULES.m1_encloses_mcon_end - RULES.m1_space + 5, 1600)]
    assert access(obstacles[::order]) == []
    assert blocked([(185, 2245, 1255, 2300), (185, 2240, 1255, 2300)][::order], [2035]) == [2035]


@pytest.mark.parametrize("order", [1, -1])
def test_pin_union_in_either_order(order):
    nested = [(635, 1210, 805, 1380), (635, 1240, 805, 1300)]
    stacked = [(635, 1210, 805, 1290), (635, 1290, 805, 1380)]
    assert access([], nested[::order]) == [1295]
    assert access([], stacked[::order]) == [1295]
    assert access([], [(635, 1210, 805, 1290), (635, 1295, 805, 1380)][::order]) == []


@pytest.mark.parametrize("order", [1, -1])
def test_distance_in_either_order(order):
    pair = [(0, 0, 10, 10), (30, 50, 40, 60)][::order]
    assert pin_access.distance_squared(*pair) == 20 * 20 + 40 * 40


# unreadable input

def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        pin_access.check_lef(CASES / "nothing.lef")


def test_garbled_rect_raises():
    with pytest.raises(PinAccessError, match="RECT does not parse"):
        pin_access.check_lef(CASES / "garbled.lef")


@pytest.mark.parametrize("line, message", [
    ("MACRO limit_pass\n", "no MACRO"),
    ("  SIZE 1.440 BY 4.070 ;\n", "no SIZE"),
    ("  END A\n", "PIN A has no END"),
    ("    USE SIGNAL ;\n", "PIN A of limit_pass has no USE"),
])
def test_missing_statement_raises(line, message):
    text = (CASES / "limit_pass.lef").read_text()
    assert line in text
    with pytest.raises(PinAccessError, match=message):
        pin_access.read_lef(text.replace(line, "", 1))


def test_command_line(capsys):
    assert pin_access.main([str(CASES / "limit_pass.lef")]) == 0
    assert pin_access.main([str(CASES / "short_pin.lef"), str(CASES / "limit_pass.lef")]) == 1
    printed = capsys.readouterr()
    assert "limit_pass: blocked 4 of 9, access A 2" in printed.out
    assert "short_pin: pin A offers 1 access point on a grid line, under 2" in printed.err
    assert pin_access.main([str(CASES / "nothing.lef")]) == 1


# committed inverter

def test_committed_inverter_by_hand():
    # A is li1 x 635..805 over y 1195..1750 (its gate pad and the bar over two
    # tracks), centred on the grid line x = 720, so the 170 nm mcon band
    # y +- 85 fits on tracks 1295 and 1665 (925 needs y down to 840, 2035 up
    # to 2120). Y's column x 1025..1195 stops 5 nm short of the mcon on the
    # grid line x = 1200 (1115..1285), so Y carries a bar x 1115..1285 over
    # y 1210..1750, which holds tracks 1295 and 1665 there. No met1 OBS, so
    # nothing is lost and nothing is blocked.
    figures = pin_access.check_lef(ROOT / "views" / "lef" / "uctox_hv__inv_1.lef")
    assert figures.access == {"A": [(720, 1295), (720, 1665)], "Y": [(1200, 1295), (1200, 1665)]}
    assert figures.blocked == []
    assert figures.faults == []


# built cells

@pytest.mark.parametrize("path", BUILT or [None], ids=lambda path: path.stem if path else "none")
def test_built_cell_has_no_fault(path):
    assert path is not None, f"no uctox_hv__*.lef in {BUILD / 'views' / 'lef'}"
    assert pin_access.check_lef(path).faults == []
