import re
from pathlib import Path

import pytest

from uctox.block import block

CASES = Path(__file__).parent / "cases" / "block"
CORNERS = ["tt_025C_3v30", "ss_100C_3v00", "tt_025C_5v00", "ss_100C_4v50", "ff_n40C_3v60", "ff_n40C_5v50"]
# The committed run predates the fast corners.
COMMITTED = CORNERS[:4]
ROW = ["uctox_hv__inv_1", "uctox_hv__a21oi_1"]


SITE, HEIGHT = 480, 4070


def def_text(*components, rows=(("N", 18),), units=1000, declared=None):
    """A DEF of numbered rows, with positions in sites and orientations that default to the row's."""
    dbu = units / 1000
    lines = ["DESIGN top ;", f"UNITS DISTANCE MICRONS {units} ;"]
    for index, (orient, count, *origin) in enumerate(rows):
        x = round(origin[0] * SITE * dbu) if origin else 0
        lines.append(f"ROW ROW_{index} uctox_hv_site {x} {round(index * HEIGHT * dbu)} {orient} "
                     f"DO {count} BY 1 STEP {round(SITE * dbu)} 0 ;")
    lines.append(f"COMPONENTS {len(components) if declared is None else declared} ;")
    for name, master, site, *where in components:
        row = where[0] if where else 0
        orient = where[1] if len(where) > 1 else rows[row][0]
        lines.append(f"    - {name} {master} + SOURCE DIST + PLACED ( {round(site * SITE * dbu)} "
                     f"{round(row * HEIGHT * dbu)} ) {orient} ;")
    return "\n".join([*lines, "END COMPONENTS", "END DESIGN"]) + "\n"


def lef_text(**widths):
    macros = []
    for name, width in widths.items():
        macros += [f"MACRO {name}", "  CLASS CORE ;", f"  SIZE {width} BY 4.070 ;", f"END {name}", ""]
    return "\n".join(macros + ["END LIBRARY"]) + "\n"


LEF = lef_text(uctox_hv__inv_1="1.440", uctox_hv__a21oi_1="5.760", uctox_hv__fill_2="0.960",
               uctox_hv__fill_1="0.480")
INV, A21OI, FILL_2, FILL_1 = "uctox_hv__inv_1", "uctox_hv__a21oi_1", "uctox_hv__fill_2", "uctox_hv__fill_1"


def faults_of(*components, **layout):
    return block.check_masters(def_text(*components, **layout), LEF, [])[1]


# Masters

def test_every_row_cell_present_passes():
    counts, faults = block.check_masters(def_text(("u1", INV, 0), ("u2", A21OI, 3), ("u3", INV, 15)), LEF, ROW)
    assert faults == []
    assert counts == {INV: 2, A21OI: 1}


def test_missing_row_cell_fails():
    _, faults = block.check_masters(def_text(("u1", INV, 0), rows=(("N", 3),)), LEF, ROW)
    assert faults == ["uctox_hv__a21oi_1: not in the routed block"]


def test_master_outside_the_lef_fails():
    text = def_text(("u1", INV, 0), ("u2", A21OI, 3), ("u3", "nokit__inv_1", 15))
    _, faults = block.check_masters(text, LEF, ROW)
    assert faults == ["nokit__inv_1: in the block but not in the cell LEF"]


# Row coverage

@pytest.mark.parametrize("units", [1000, 2000])
def test_fully_covered_row_passes(units):
    assert faults_of(("u1", INV, 0), ("f1", FILL_1, 3), ("f2", FILL_2, 4), rows=(("N", 6),), units=units) == []


def test_one_site_gap_fails():
    assert faults_of(("u1", INV, 0), ("f2", FILL_2, 4), rows=(("N", 6),)) == ["ROW_0: 1 site uncovered at x 1.440 um"]


def test_gaps_at_row_start_and_end_fail():
    assert faults_of(("u1", INV, 4), rows=(("N", 5, 2),)) == ["ROW_0: 2 sites uncovered at x 0.960 um"]
    assert faults_of(("u1", INV, 2), rows=(("N", 5, 2),)) == ["ROW_0: 2 sites uncovered at x 2.400 um"]


def test_overlap_fails():
    assert faults_of(("u1", INV, 0), ("u2", FILL_2, 2), rows=(("N", 4),)) == ["u2: overlaps u1 in ROW_0"]


@pytest.mark.parametrize("stray", [("u2", FILL_2, 0, 1, "N"), ("u2", FILL_2, 4)])
def test_component_on_no_row_fails(stray):
    assert faults_of(("u1", INV, 0), ("f1", FILL_1, 3), stray, rows=(("N", 5),)) == [
        "u2: on no row", "ROW_0: 1 site uncovered at x 1.920 um"]


@pytest.mark.parametrize("order", [1, -1])
def test_rows_of_both_orientations_in_either_order_pass(order):
    components = [("u1", INV, 0, 0), ("f1", FILL_2, 3, 0, "FN"), ("u2", INV, 0, 1), ("f2", FILL_2, 3, 1, "S")]
    assert faults_of(*components[::order], rows=(("N", 5), ("FS", 5))) == []


def test_component_flipped_against_its_row_fails():
    assert faults_of(("u1", INV, 0, 0, "FS"), ("u2", FILL_2, 3), rows=(("N", 5),)) == [
        "u1: FS in ROW_0, a row of N"]


@pytest.mark.parametrize("line, message", [
    ("ROW ROW_0 uctox_hv_site 0 0 N DO 5 BY 2 STEP 480 0 ;", "unparsed ROW line"),
    ("ROW ROW_0 uctox_hv_site 0 0 N DO 5 BY 1 ;", "unparsed ROW line"),
    ("ROW ROW_0 uctox_hv_site 0 0 N DO 5 BY 1 STEP 0 0 ;", "unparsed ROW line"),
    ("", "DEF has no ROW"),
])
def test_garbled_or_missing_row_fails(line, message):
    text = re.sub(r"^ROW .*$", line, def_text(("u1", INV, 0), rows=(("N", 3),)), flags=re.M)
    with pytest.raises(block.BlockError, match=message):
        block.check_masters(text, LEF, [])


def test_def_without_units_or_positions_fails():
    text = def_text(("u1", INV, 0), rows=(("N", 3),))
    with pytest.raises(block.BlockError, match="no UNITS"):
        block.check_masters(text.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), LEF, [])
    with pytest.raises(block.BlockError, match="unparsed component: - u1"):
        block.check_masters(text.replace("+ PLACED ( 0 0 ) N", "+ UNPLACED"), LEF, [])


def test_component_count_that_disagrees_fails():
    with pytest.raises(block.BlockError, match="declares 3 components and lists 2"):
        block.def_masters(def_text(("u1", INV, 0), ("u2", A21OI, 3), declared=3))


def test_def_without_components_fails():
    with pytest.raises(block.BlockError, match="no COMPONENTS"):
        block.def_masters("DESIGN top ;\nEND DESIGN\n")


def test_garbled_lef_fails():
    with pytest.raises(block.BlockError, match="holds no macro"):
        block.lef_macros("MACRO uctox_hv__inv_1\n  CLASS CORE ;\n")
    with pytest.raises(block.BlockError, match="lacks CLASS or SIZE"):
        block.lef_macros("MACRO uctox_hv__inv_1\n  CLASS CORE ;\nEND uctox_hv__inv_1\n")


def test_row_cells_leave_fill_to_the_flow(tmp_path):
    (tmp_path / "inv_1.yaml").write_text("function: inv\ndrive: 1\nsupply: 3.3\n")
    (tmp_path / "fill_2.yaml").write_text("function: fill\ndrive: 2\nsupply: 3.3\n")
    (tmp_path / "tapvpwrvgnd_1.yaml").write_text("function: tapvpwrvgnd\ndrive: 1\nsupply: 3.3\n")
    assert block.row_cells(tmp_path) == ["uctox_hv__inv_1", "uctox_hv__tapvpwrvgnd_1"]
    (tmp_path / "nokit.yaml").write_text("drive: 1\n")
    with pytest.raises(block.BlockError, match="nokit.yaml: no function"):
        block.row_cells(tmp_path)


# Timing summary

def summary(corner, setup="1.0000", hold="0.5000", unconstrained=0, unlinked=0, endpoints=3):
    return (f"uctox_sta corner={corner} setup={setup} hold={hold} unconstrained={unconstrained} "
            f"unlinked={unlinked} endpoints={endpoints}\n")


def run_of(holds):
    """A run of every corner with the committed setup path at tt_025C_3v30 and the given hold slacks."""
    section = block.corner_sections((CASES / "sta_report.txt").read_text())["tt_025C_3v30"]
    path = section[:section.index("uctox_sta ")]
    return "".join(f"=== corner {corner}\n{path}{summary(corner, hold=f'{hold:.4f}')}"
                   for corner, hold in holds.items())


def table_rows(text):
    return [line.strip("| ").split(" | ") for line in text.splitlines()
            if line.startswith("| ") and not line.startswith("| corner ")]


def test_summary_of_the_committed_run_parses():
    figures = block.parse_summary((CASES / "sta_report.txt").read_text(), COMMITTED)
    assert sorted(figures) == sorted(COMMITTED)
    assert block.timing_faults(figures) == []


def test_committed_run_lacks_the_fast_corners():
    with pytest.raises(block.BlockError, match="no timing for corner ff_n40C_3v60"):
        block.parse_summary((CASES / "sta_report.txt").read_text(), CORNERS)


def test_summary_of_every_corner_parses():
    text = run_of({corner: 0.5 for corner in CORNERS})
    figures = block.parse_summary(text, CORNERS)
    assert list(figures) == CORNERS
    assert block.timing_faults(figures) == []


def test_missing_corner_fails():
    with pytest.raises(block.BlockError, match="no timing for corner ss_100C_3v00"):
        block.parse_summary(summary("tt_025C_3v30"), ["tt_025C_3v30", "ss_100C_3v00"])


@pytest.mark.parametrize("line", [
    "uctox_sta corner=tt_025C_3v30 setup=none hold=0.5 unconstrained=0 unlinked=0 endpoints=3",
    "uctox_sta corner=tt_025C_3v30 setup=1.0",
])
def test_garbled_summary_fails(line):
    with pytest.raises(block.BlockError, match="unparsed timing line"):
        block.parse_summary(line + "\n", ["tt_025C_3v30"])


def test_slack_just_under_zero_fails():
    at_zero = block.parse_summary(summary("tt", setup="0.0000", hold="0.0000"), ["tt"])
    assert block.timing_faults(at_zero) == []
    under = block.parse_summary(summary("tt", setup="-0.0001", hold="-0.0001"), ["tt"])
    assert block.timing_faults(under) == ["tt: setup slack -0.0001 ns", "tt: hold slack -0.0001 ns"]


def test_unconstrained_unlinked_and_untimed_fail():
    figures = block.parse_summary(summary("tt", unconstrained=1, unlinked=1, endpoints=0), ["tt"])
    assert block.timing_faults(figures) == [
        "tt: no timed endpoint", "tt: 1 unconstrained endpoints", "tt: 1 instances with no Liberty cell"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_least_in_either_order(order):
    values = {"a": 0.2, "b": -0.1}
    figures = {corner: {"setup": values[corner]} for corner in order}
    assert block.worst(figures, "setup") == ("b", -0.1)


def test_critical_path_of_the_committed_run():
    section = block.corner_sections((CASES / "sta_report.txt").read_text())["tt_025C_3v30"]
    path = block.critical_path(section)
    assert path["start"] == "en_n"
    assert [master for _, master in path["cells"]] == [
        "uctox_hv__inv_1", "uctox_hv__a21oi_1", "uctox_hv__inv_4"]


def test_report_without_a_path_fails():
    figures = block.parse_summary(summary("tt"), ["tt"])
    with pytest.raises(block.BlockError, match="no setup path"):
        block.report(figures, "=== corner tt\n" + summary("tt"), "a test")


# Parasitics and report

@pytest.mark.parametrize("corner, rc", list(zip(CORNERS, ["nom", "max", "nom", "max", "min", "min"])))
def test_rc_of_every_corner(corner, rc):
    assert block.rc_of(corner) == rc


def test_fast_corners_take_minimum_rc():
    assert [block.rc_of(corner) for corner in CORNERS if corner.startswith("ff_")] == ["min", "min"]


def test_corner_of_another_process_fails():
    with pytest.raises(block.BlockError, match="xx_025C_3v30: no RC for process xx"):
        block.rc_of("xx_025C_3v30")
    text = run_of({"tt_025C_3v30": 0.5, "xx_025C_3v30": 0.5})
    figures = block.parse_summary(text, ["tt_025C_3v30", "xx_025C_3v30"])
    with pytest.raises(block.BlockError, match="xx_025C_3v30: no RC for process xx"):
        block.report(figures, text, "a test")


def test_report_has_a_row_of_every_corner_with_its_rc():
    text = run_of({corner: 0.5 for corner in CORNERS})
    made = block.report(block.parse_summary(text, CORNERS), text, "a test")
    rows = table_rows(made)
    assert [row[0] for row in rows] == CORNERS
    assert [row[1] for row in rows] == [block.rc_of(corner) for corner in CORNERS]
    assert [row[1] for row in rows] == ["nom", "max", "nom", "max", "min", "min"]
    assert all(row[2] == "1.000" and row[3] == "0.500" for row in rows)
    assert all(row[5].startswith("en_n > u_en (inv_1)") for row in rows)
    assert "the fast ones minimum RC" in made


@pytest.mark.parametrize("least", ["ff_n40C_5v50", "tt_025C_5v00"])
@pytest.mark.parametrize("order", [1, -1])
def test_report_names_the_least_hold_of_every_corner(least, order):
    holds = {corner: 4.0 + index / 10 for index, corner in enumerate(CORNERS)}
    holds[least] = 0.25
    holds = dict(list(holds.items())[::order])
    text = run_of(holds)
    made = block.report(block.parse_summary(text, CORNERS), text, "a test")
    assert f"the least hold slack 0.250 ns at {least}." in made
    assert "The least setup slack is 1.000 ns at" in made
