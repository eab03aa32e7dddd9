import json
import re
import shutil
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest
import yaml

from test_verilog import printed_middle
from uctox import __main__ as cli
from uctox.cell import corners, model
from uctox.draw import layout, lef
from uctox.timing import liberty
from uctox.views import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
CHAR_CASE = ROOT / "tests" / "cases" / "char" / "inv_1_tt_025C_3v30.json"
CELLS = [f"uctox_hv__{spec.stem}" for spec in sorted((ROOT / "specs").glob("*.yaml"))]
INVERTER, TAP, A21OI, CONB = "uctox_hv__inv_1", "uctox_hv__tapvpwrvgnd_1", "uctox_hv__a21oi_1", "uctox_hv__conb_1"


@pytest.fixture(scope="session")
def context(tmp_path_factory):
    """The kit's figures for every spec's nearest hd cell, read once for the session."""
    path = tmp_path_factory.mktemp("context") / "hd_context.yaml"
    path.write_text(datasheet.context_text([model.load(cell) for cell in CELLS]))
    return path


def draw(build, cell_model):
    gds = build / "gds" / f"{cell_model.name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.to_gds(layout.draw(cell_model), gds)
    lef_path = build / "views" / "lef" / f"{cell_model.name}.lef"
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(lef.write(cell_model, gds))
    (build / "views" / "lef" / "uctox_hv_site.lef").write_text(lef.site(cell_model.template))


def lib_path(build, corner_name, cell):
    return build / "views" / "lib" / corner_name / f"{cell}.lib"


def case_libs(build, cell):
    """The case Liberty of a cell under every corner's name."""
    text = (CASES / f"{cell}.lib").read_text()
    for corner in corners.load():
        path = lib_path(build, corner.name, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text.replace("tt_025C_3v30", corner.name))


@pytest.fixture
def build(tmp_path, context):
    """inv_1 and the tap drawn, inv_1 characterised from the char case at every corner."""
    inverter = model.load(INVERTER)
    for cell in (INVERTER, TAP):
        draw(tmp_path, model.load(cell))
    results = json.loads(CHAR_CASE.read_text())
    for corner in corners.load():
        results["corner"] = {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
        path = lib_path(tmp_path, corner.name, INVERTER)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.write(inverter, results, inverter.template))
    (tmp_path / datasheet.CONTEXT).parent.mkdir(parents=True)
    shutil.copy(context, tmp_path / datasheet.CONTEXT)
    return tmp_path


def table_row(text, *first):
    """The cells of the Markdown table row that starts with the given cells."""
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[:len(first)] == list(first):
            return cells
    raise AssertionError(f"no row starting {first}")


def section(text, title):
    match = re.search(rf"^## {title}\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    assert match, f"no section {title}"
    return match.group(1)


# figures against their source

def test_inverter_delays_are_the_printed_liberty_values(build):
    inverter = model.load(INVERTER)
    text = datasheet.page(inverter, build)[f"{INVERTER}.md"]
    middle = inverter.template.middle(inverter.drive)
    for corner in corners.load():
        row = table_row(section(text, "Timing and power"), corner.name, "A -> Y")
        path = lib_path(build, corner.name, INVERTER)
        assert row[2] == printed_middle(path, "A", "Y", "cell_rise", middle)
        assert row[3] == printed_middle(path, "A", "Y", "cell_fall", middle)
        assert row[4] == printed_middle(path, "A", "Y", "rise_transition", middle)


def test_inverter_pins_sit_on_the_pin_grid(build):
    text = datasheet.page(model.load(INVERTER), build)[f"{INVERTER}.md"]
    pins = section(text, "Pins")
    assert table_row(pins, "A")[3] == "0.720"
    assert table_row(pins, "Y")[3] == "1.200"
    assert table_row(pins, "VPWR")[3] == ""


def test_kit_delay_is_the_table_value_at_the_stated_point(build):
    text = datasheet.page(model.load(INVERTER), build)[f"{INVERTER}.md"]
    hd = section(text, "Nearest sky130_fd_sc_hd cell")
    slew, load = (int(place) - 1 for place in re.search(r"the (\d+)\w\w of 7 slews .* the (\d+)\w\w of 7 loads",
                                                         hd).groups())
    entry = yaml.safe_load((build / datasheet.CONTEXT).read_text())["cells"]["sky130_fd_sc_hd__inv_1"]
    printed = entry["arcs"][0]["cell_rise"]["values"][slew].split(",")[load].strip()
    assert float(table_row(hd, "A -> Y rise delay (ns)")[1]) == float(printed)


def test_pages_say_they_are_generated(build):
    files = datasheet.page(model.load(INVERTER), build)
    assert set(files) == {f"{INVERTER}.md", f"{INVERTER}.layout.svg", f"{INVERTER}.symbol.svg"}
    for text in files.values():
        assert text.splitlines()[0].startswith("<!-- generated by uctox.views.datasheet")


def test_layout_picture_is_small_and_well_formed(build):
    picture = datasheet.page(model.load(INVERTER), build)[f"{INVERTER}.layout.svg"]
    assert len(picture.encode()) < 20_000
    root = ElementTree.fromstring(picture)
    assert root.tag.endswith("svg") and len(root.findall(".//{http://www.w3.org/2000/svg}rect")) > 10


# refusals

def test_missing_liberty_fails(build):
    lib_path(build, "ss_100C_3v00", INVERTER).unlink()
    with pytest.raises(datasheet.DatasheetError, match="no Liberty file .*ss_100C_3v00"):
        datasheet.page(model.load(INVERTER), build)


def test_garbled_liberty_fails(build):
    path = lib_path(build, "tt_025C_5v00", INVERTER)
    path.write_text(path.read_text()[:3000])
    with pytest.raises(datasheet.DatasheetError, match="does not parse"):
        datasheet.page(model.load(INVERTER), build)


def test_liberty_row_short_of_its_index_fails(build):
    path = lib_path(build, "tt_025C_3v30", INVERTER)
    lines = path.read_text().splitlines()
    middle_row = next(index for index, line in enumerate(lines) if "cell_rise (" in line) + 7
    lines[middle_row] = lines[middle_row].replace(",", "", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="does not match its indices"):
        datasheet.page(model.load(INVERTER), build)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_command_prints_one_line(build, monkeypatch, capsys, damage):
    path = lib_path(build, "tt_025C_3v30", INVERTER)
    if damage == "missing":
        path.unlink()
    else:
        path.write_text("library (broken) {\n    cell (")
    monkeypatch.setattr(cli, "BUILD", build)
    assert cli.main(["datasheet", INVERTER]) == 1
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and error.startswith(f"uctox datasheet {INVERTER}: {INVERTER}: ")
    assert not (build / "views" / "datasheet").exists()


def test_unparsed_lef_line_fails(build):
    path = build / "views" / "lef" / f"{INVERTER}.lef"
    path.write_text(path.read_text().replace("    USE SIGNAL ;", "    USE SIGNAL ;\n    ANTENNAGATEAREA 0.1 ;", 1))
    with pytest.raises(datasheet.DatasheetError, match="line 15 is not understood: ANTENNAGATEAREA"):
        datasheet.page(model.load(INVERTER), build)


def test_missing_kit_context_fails(build):
    (build / datasheet.CONTEXT).unlink()
    with pytest.raises(datasheet.DatasheetError, match="no kit context"):
        datasheet.page(model.load(INVERTER), build)


# worst arc

@pytest.mark.parametrize("order", [1, -1])
def test_worst_skew_is_found_in_either_order(order):
    arcs = [{"pin": "A1", "output": "Y", "cell_rise": "0.20000", "cell_fall": "0.30000"},
            {"pin": "B1", "output": "Y", "cell_rise": "0.31000", "cell_fall": "0.30000"}][::order]
    worst, skew = datasheet.worst_skew(arcs, "case")
    assert worst["pin"] == "A1"
    assert skew == pytest.approx(40.0)


def test_a21oi_page_names_the_worst_arc(build):
    a21oi = model.load(A21OI)
    draw(build, a21oi)
    case_libs(build, A21OI)
    text = datasheet.page(a21oi, build)[f"{A21OI}.md"]
    skew = section(text, "Skew")
    for corner in ("tt_025C_3v30", "tt_025C_5v00"):
        assert table_row(skew, corner)[1:] == ["B1 -> Y", "0.22000", "0.30000", "30.77"]
    assert "ss_100C_3v00" not in skew
    timing = section(text, "Timing and power")
    assert table_row(timing, "ss_100C_4v50", "A2 -> Y")[2:] == ["0.30000", "0.31000", "0.25000", "0.24000",
                                                                "0.0312", "-0.0021"]
    pins = section(text, "Pins")
    assert table_row(pins, "B1")[4:] == ["5.3"] * len(corners.load())
    assert len({table_row(pins, name)[3] for name in ("A1", "A2", "B1", "Y")}) == 4
    hd = section(text, "Nearest sky130_fd_sc_hd cell")
    assert len([line for line in hd.splitlines() if " delay (ns) |" in line]) == 6


# cells without arcs or Liberty

def test_conb_page_has_no_timing(build):
    conb = model.load(CONB)
    draw(build, conb)
    case_libs(build, CONB)
    text = datasheet.page(conb, build)[f"{CONB}.md"]
    assert "No output depends on an input" in section(text, "Timing and power")
    assert table_row(section(text, "Timing and power"), "ss_100C_3v00") == ["ss_100C_3v00", "0.00456"]
    assert "## Skew" not in text
    assert table_row(section(text, "Function"), "HI")[1] == "`1`"


def test_tap_page_says_why_rows_are_absent(build):
    text = datasheet.page(model.load(TAP), build)[f"{TAP}.md"]
    assert "has no Liberty" in section(text, "Timing and power")
    assert "## Skew" not in text
    assert table_row(section(text, "Size"), "sites")[1].startswith("2 of uctox_hv_site")
    assert "C at" not in section(text, "Pins")


def test_buffer_lists_both_stages():
    gates = [row[1] for row in datasheet.device_rows(model.load("uctox_hv__buf_2"))]
    assert sorted(gates) == ["A", "A", "A_N", "A_N"]
