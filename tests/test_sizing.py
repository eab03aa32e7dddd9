from pathlib import Path

import pytest

from uctox.cell import model
from uctox.timing import sizing

CASES = Path(__file__).parent / "cases" / "sizing"
GRID = 10


def fake_rounds(bests, skews_at):
    """A sweep_round that returns, for each drawn width, a sweep whose best is
    bests[width], and counts its calls."""
    calls = []

    def sweep_round(width):
        calls.append(width)
        chosen = bests[width]
        skews = {width: skews_at.get(width, 5.0), chosen: skews_at.get(chosen, 0.0)}
        if chosen != width:
            skews[chosen] = min(skews[chosen], abs(skews[width]) - 0.5)
        return skews

    return sweep_round, calls


def test_loop_ends_when_the_best_width_is_drawn_again():
    sweep_round, calls = fake_rounds({1430: 1520, 1520: 1520}, {1430: 3.8, 1520: 0.03})
    assert sizing.solve(1430, sweep_round, 3) == (1520, 0.03)
    assert calls == [1430, 1520]


@pytest.mark.parametrize("first,second", [(1.2, -0.8), (-0.8, 1.2)])
def test_two_point_cycle_keeps_the_lower_skew(first, second):
    sweep_round, calls = fake_rounds({1500: 1510, 1510: 1500}, {1500: first, 1510: second})
    assert sizing.solve(1500, sweep_round, 3) == ((1510, second) if abs(second) < abs(first) else (1500, first))
    assert calls == [1500, 1510]


@pytest.mark.parametrize("start", [1500, 1510])
def test_two_point_cycle_of_equal_skew_keeps_the_lower_ratio(start):
    other = 1510 if start == 1500 else 1500
    sweep_round, _ = fake_rounds({start: other, other: start}, {1500: 0.4, 1510: -0.4})
    assert sizing.solve(start, sweep_round, 3)[0] == 1500


def test_loop_stops_after_its_rounds_by_count():
    moving = {1400 + 10 * step: 1410 + 10 * step for step in range(10)}
    sweep_round, calls = fake_rounds(moving, {1400: 3.0, 1410: 2.0, 1420: 1.0, 1430: 0.5})
    width, skew = sizing.solve(1400, sweep_round, 3)
    assert calls == [1400, 1410, 1420]
    assert (width, skew) == (1420, 1.0)


@pytest.mark.parametrize("skews,expected", [
    ({1500: 0.5, 1510: -0.2}, 1510),
    ({1500: -0.2, 1510: 0.5}, 1500),
    ({1500: 0.3, 1510: -0.3}, 1500),
    ({1510: -0.3, 1500: 0.3}, 1500),
])
def test_best_is_the_least_skew_then_the_lower_width(skews, expected):
    assert sizing.best(skews) == expected


def sweep_with_best_at(recorded, offset):
    return {recorded + GRID * step: abs(step - offset) + 0.1 for step in range(-3, 4)}


@pytest.mark.parametrize("offset", [-1, 0, 1])
def test_check_passes_within_one_grid_step(offset):
    assert sizing.check(1520, sweep_with_best_at(1520, offset), GRID) == 1520 + GRID * offset


@pytest.mark.parametrize("offset", [-2, 2, 3])
def test_check_fails_past_one_grid_step(offset):
    with pytest.raises(sizing.SizingError, match="grid steps from the recorded 1520 nm"):
        sizing.check(1520, sweep_with_best_at(1520, offset), GRID)


def test_check_fails_when_the_sweep_misses_the_record():
    with pytest.raises(sizing.SizingError, match="does not hold the recorded width"):
        sizing.check(1520, {1500: 0.1, 1510: 0.2}, GRID)


@pytest.mark.parametrize("case,reason", [
    ("missing.yaml", "cannot be read"),
    ("garbled.yaml", "is not valid YAML"),
    ("no_skew.yaml", "must hold exactly ratio and skew_pct"),
    ("text_ratio.yaml", "ratio 'two' is not a number"),
])
def test_bad_record_fails(case, reason):
    with pytest.raises(sizing.SizingError, match=reason):
        sizing.load_record(CASES / case)


def test_cell_model_refuses_a_garbled_record(monkeypatch):
    monkeypatch.setenv("UCTOX_SIZING", str(CASES / "garbled.yaml"))
    with pytest.raises(sizing.SizingError):
        model.load("uctox_hv__inv_1")


def test_cell_model_draws_from_the_record(monkeypatch, tmp_path):
    record = tmp_path / "sizing.yaml"
    record.write_text(sizing.record_text({"uctox_hv__inv_1": (2.8, 0.5)}))
    monkeypatch.setenv("UCTOX_SIZING", str(record))
    assert model.load("uctox_hv__inv_1").w_p == 1540
    assert model.load("uctox_hv__inv_1", ratio=2.6).w_p == 1430


def test_record_entry_for_an_unknown_cell_fails_the_check(monkeypatch, tmp_path):
    monkeypatch.setenv("UCTOX_SIZING", str(CASES / "other_cell.yaml"))
    monkeypatch.setattr(sizing, "BUILD", tmp_path)
    with pytest.raises(sizing.SizingError, match="uctox_hv__nokit_1: in the record but not a cell"):
        sizing.check_cells([])


def test_recorded_ratio_gives_its_width_back():
    inverter = model.load("uctox_hv__inv_1")
    for width in range(1200, 1910, 10):
        assert inverter.snap_width(inverter.w_n * sizing.ratio_of(inverter, width)) == width



def inverter_at(ratio):
    return model.CellModel(model.spec_loader.Spec("inv_1", "inv", 1, 3.3), model.template_loader.load(),
                           model.rule_tables.load(), ratio)


# The range of 1.2 to 5.0 over the 550 nm unit nfet holds pfets of 660 to 2750 nm.
@pytest.mark.parametrize("width,widths", [
    (670, [660, 670, 680, 690, 700]),
    (660, [660, 670, 680, 690]),
    (2740, [2710, 2720, 2730, 2740, 2750]),
    (2750, [2720, 2730, 2740, 2750]),
    (1500, [1470, 1480, 1490, 1500, 1510, 1520, 1530]),
])
def test_around_keeps_the_sweep_inside_the_ratio_range(width, widths):
    assert sizing.around(inverter_at(2.8), width, 3) == widths


@pytest.mark.parametrize("width,shown", [(650, "1.182"), (2760, "5.018")])
def test_around_a_drawn_width_outside_the_range_fails(width, shown):
    with pytest.raises(sizing.SizingError, match=f"ratio {shown} lies outside the sizing range 1.2 to 5"):
        sizing.around(inverter_at(2.8), width, 3)

EXTRACTED = """* uctox_hv__inv_1, extracted by Magic
.subckt uctox_hv__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.4332 pd=3.61 as=0.4332 ps=3.61 w=1.52 l=0.5
X1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.15675 pd=1.67 as=0.15675 ps=1.67 w=0.55 l=0.5
Cw0 A VGND 5.001e-17
.ends uctox_hv__inv_1
"""


def test_sweep_netlist_scales_only_the_pfets():
    lines = sizing.sweep_netlist(EXTRACTED, "uctox_hv__inv_1").splitlines()
    assert lines[2] == ("X0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad={0.4332*pscale} pd={3.61+2*1.52*(pscale-1)} "
                        "as={0.4332*pscale} ps={3.61+2*1.52*(pscale-1)} w={1.52*pscale} l=0.5")
    assert lines[3] == EXTRACTED.splitlines()[3]


BUFFER = """* extracted
.subckt uctox_hv__buf_2 A VGND VNB VPB VPWR X
X0 a_23_45# A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.3 pd=2.9 as=0.3 ps=2.9 w=1.16 l=0.5
X1 X a_23_45# VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.4 pd=3.9 as=0.4 ps=3.9 w=1.61 l=0.5
.ends uctox_hv__buf_2
"""


def test_sweep_netlist_leaves_the_first_stage_of_a_buffer_alone():
    lines = sizing.sweep_netlist(BUFFER, "uctox_hv__buf_2", {"A"}).splitlines()
    assert lines[2] == BUFFER.splitlines()[2]
    assert "w={1.61*pscale}" in lines[3]
    assert sizing.sweep_netlist(BUFFER, "uctox_hv__buf_2").count("pscale") == 10


def test_sweep_netlist_without_a_pfet_fails():
    nfets_only = "\n".join(line for line in EXTRACTED.splitlines() if "pfet" not in line)
    with pytest.raises(sizing.SizingError, match="no pfet"):
        sizing.sweep_netlist(nfets_only, "uctox_hv__inv_1")


VALUES = CASES / "values.csv"


def test_bench_skew_is_read_at_its_corner():
    assert sizing.bench_skew(VALUES, "uctox_hv__inv_1", "tt_025C_3v30") == 0.0306237
    assert sizing.bench_skew(VALUES, "uctox_hv__inv_1", "ss_100C_3v00") == -7.27699


@pytest.mark.parametrize("path,cell,corner,reason", [
    (CASES / "missing.csv", "uctox_hv__inv_1", "tt_025C_3v30", "cannot be read"),
    (VALUES, "uctox_hv__inv_1", "tt_025C_5v00", "0 rows skew_inv_1 at tt_025C_5v00"),
    (VALUES, "uctox_hv__inv_4", "tt_025C_3v30", "'nan\\?', not a number"),
])
def test_bench_skew_fails_on_a_missing_or_garbled_table(path, cell, corner, reason):
    with pytest.raises(sizing.SizingError, match=reason):
        sizing.bench_skew(path, cell, corner)


@pytest.mark.parametrize("recorded,bench", [(0.03, 2.02), (2.02, 0.03), (-1.0, 0.99), (0.99, -1.0)])
def test_skews_agree_up_to_two_points(recorded, bench):
    assert sizing.agree(recorded, bench, 2) <= 2


@pytest.mark.parametrize("recorded,bench", [(0.03, 2.04), (2.04, 0.03), (-1.0, 1.01), (1.01, -1.0)])
def test_skews_just_past_two_points_fail(recorded, bench):
    with pytest.raises(sizing.SizingError, match="over 2"):
        sizing.agree(recorded, bench, 2)


def stand_in_sweep(swept):
    """A sweep whose best is the width drawn, recording which cells it ran on."""
    def sweep(drawn, widths, folder):
        swept.append(drawn.name)
        return {width: abs(width - drawn.w_p) / 10 + 0.1 for width in widths}
    return sweep


def test_size_passes_over_cells_that_are_not_logic(monkeypatch, tmp_path):
    record = tmp_path / "sizing.yaml"
    monkeypatch.setenv("UCTOX_SIZING", str(record))
    monkeypatch.setattr(sizing, "BUILD", tmp_path)
    drawn, swept = [], []
    monkeypatch.setattr(sizing, "draw_and_extract", lambda cell_model: drawn.append(cell_model.name))
    monkeypatch.setattr(sizing, "sweep", stand_in_sweep(swept))
    sizing.size(["uctox_hv__conb_1", "uctox_hv__nand2_1", "uctox_hv__tapvpwrvgnd_1"], log=lambda line: None)
    # nand2_2 keeps nand2_1's pin columns, so it is sized again after it
    assert set(drawn) == set(swept) == {"uctox_hv__nand2_1", "uctox_hv__nand2_2"}
    assert list(sizing.load_record(record)) == ["uctox_hv__nand2_1", "uctox_hv__nand2_2"]


def test_size_without_a_logic_cell_fails_and_keeps_the_record(monkeypatch, tmp_path):
    record = tmp_path / "sizing.yaml"
    record.write_text("kept\n")
    monkeypatch.setenv("UCTOX_SIZING", str(record))
    with pytest.raises(sizing.SizingError, match="no logic cell among uctox_hv__conb_1"):
        sizing.size(["uctox_hv__conb_1", "uctox_hv__tapvpwrvgnd_1"])
    assert record.read_text() == "kept\n"


def test_check_passes_over_cells_that_are_not_logic(monkeypatch, tmp_path):
    record = tmp_path / "sizing.yaml"
    record.write_text(sizing.record_text({"uctox_hv__inv_1": (2.764, 0.03)}))
    monkeypatch.setenv("UCTOX_SIZING", str(record))
    monkeypatch.setattr(sizing, "BUILD", tmp_path)
    swept = []
    monkeypatch.setattr(sizing, "sweep", stand_in_sweep(swept))
    sizing.check_cells(["uctox_hv__conb_1", "uctox_hv__inv_1", "uctox_hv__tapvpwrvgnd_1"], log=lambda line: None)
    assert swept == ["uctox_hv__inv_1"]
    assert list(sizing.load_record(tmp_path / "views" / "sizing.yaml")) == ["uctox_hv__inv_1"]


def test_record_entry_for_a_tie_cell_fails_the_check(monkeypatch, tmp_path):
    record = tmp_path / "sizing.yaml"
    record.write_text(sizing.record_text({"uctox_hv__inv_1": (2.764, 0.03), "uctox_hv__conb_1": (2.6, 0.0)}))
    monkeypatch.setenv("UCTOX_SIZING", str(record))
    monkeypatch.setattr(sizing, "BUILD", tmp_path)
    monkeypatch.setattr(sizing, "sweep", stand_in_sweep([]))
    with pytest.raises(sizing.SizingError, match="uctox_hv__conb_1: in the record but not a logic cell"):
        sizing.check_cells(["uctox_hv__conb_1", "uctox_hv__inv_1"], log=lambda line: None)
