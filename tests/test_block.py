from pathlib import Path

import pytest

from uctox import block

CASES = Path(__file__).parent / "cases" / "block"
CORNERS = ["tt_025C_3v30", "ss_100C_3v00", "tt_025C_5v00", "ss_100C_4v50"]
ROW = ["uctox_hv__inv_1", "uctox_hv__a21oi_1"]


def def_text(*entries, declared=None):
    lines = [f"COMPONENTS {len(entries) if declared is None else declared} ;"]
    lines += [f"    - {name} {master} + PLACED ( 0 0 ) N ;" for name, master in entries]
    return "\n".join(["DESIGN top ;", *lines, "END COMPONENTS", "END DESIGN"]) + "\n"


def lef_text(**widths):
    macros = []
    for name, width in widths.items():
        macros += [f"MACRO {name}", "  CLASS CORE ;", f"  SIZE {width} BY 4.070 ;", f"END {name}", ""]
    return "\n".join(macros + ["END LIBRARY"]) + "\n"


LEF = lef_text(uctox_hv__inv_1="1.440", uctox_hv__a21oi_1="5.760", uctox_hv__fill_2="0.960")


# Masters

def test_every_row_cell_present_passes():
    counts, faults = block.check_masters(def_text(("u1", "uctox_hv__inv_1"), ("u2", "uctox_hv__a21oi_1"),
                                                  ("u3", "uctox_hv__inv_1")), LEF, ROW, 480)
    assert faults == []
    assert counts == {"uctox_hv__inv_1": 2, "uctox_hv__a21oi_1": 1}


def test_missing_row_cell_fails():
    _, faults = block.check_masters(def_text(("u1", "uctox_hv__inv_1")), LEF, ROW, 480)
    assert faults == ["uctox_hv__a21oi_1: not in the routed block"]


def test_master_outside_the_lef_fails():
    text = def_text(("u1", "uctox_hv__inv_1"), ("u2", "uctox_hv__a21oi_1"), ("u3", "nokit__inv_1"))
    _, faults = block.check_masters(text, LEF, ROW, 480)
    assert faults == ["nokit__inv_1: in the block but not in the cell LEF"]


def test_one_site_master_just_past_two_fails():
    text = def_text(("u1", "uctox_hv__inv_1"), ("u2", "uctox_hv__a21oi_1"))
    assert block.check_masters(text, LEF + lef_text(uctox_hv__fill_x="0.485"), ROW, 480)[1] == []
    _, faults = block.check_masters(text, LEF + lef_text(uctox_hv__fill_1="0.480"), ROW, 480)
    assert faults == ["uctox_hv__fill_1: one site wide"]


def test_component_count_that_disagrees_fails():
    with pytest.raises(block.BlockError, match="declares 3 components and lists 2"):
        block.def_masters(def_text(("u1", "uctox_hv__inv_1"), ("u2", "uctox_hv__a21oi_1"), declared=3))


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


def test_summary_of_the_committed_run_parses():
    figures = block.parse_summary((CASES / "sta_report.txt").read_text(), CORNERS)
    assert sorted(figures) == sorted(CORNERS)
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
