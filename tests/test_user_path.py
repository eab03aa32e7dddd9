import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import gdstk
import pytest
import yaml

from uctox.block import block
from uctox.cell import corners, model, record, spec
from uctox.cell.corners import by_name
from uctox.draw import cdl, layout, steps
from uctox.timing import configuration, sizing, skew, spice

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def library(tmp_path, monkeypatch):
    """A specs folder of inv_1, buf_2 and nand2_1 and a sizing record of them and of a removed cell."""
    specs = tmp_path / "specs"
    specs.mkdir()
    for name in ("inv_1", "buf_2", "nand2_1"):
        shutil.copy(ROOT / "specs" / f"{name}.yaml", specs)
    path = tmp_path / "sizing.yaml"
    path.write_text(record.record_text({"uctox_hv__inv_1": (2.764, 0.02), "uctox_hv__buf_2": (2.091, -0.08),
                                        "uctox_hv__nand2_1": (4.327, 8.74), "uctox_hv__gone_1": (3.0, 1.0)}))
    monkeypatch.setattr(spec, "SPECS", specs)
    monkeypatch.setenv("UCTOX_SIZING", str(path))
    drawn = []
    monkeypatch.setattr(sizing, "draw_and_extract", lambda cell_model: drawn.append((cell_model.name, cell_model.ratio)))
    return specs, path, drawn


def recorded(path):
    return {cell: entry["ratio"] for cell, entry in yaml.safe_load(path.read_text()).items()}


def test_size_of_one_cell_keeps_every_other_record(library, monkeypatch):
    specs, path, drawn = library
    monkeypatch.setattr(sizing, "size_one", lambda first, log: (4.5, 1.0))
    sizing.size(["nand2_1"], log=lambda line: None)
    assert recorded(path) == {"uctox_hv__inv_1": 2.764, "uctox_hv__buf_2": 2.091, "uctox_hv__nand2_1": 4.5}
    assert drawn == [("uctox_hv__nand2_1", 4.5)]


def test_sizing_inv_1_sizes_the_buffers_after_it_against_its_new_ratio(library, monkeypatch):
    specs, path, drawn = library
    seen = []

    def size_one(first, log):
        seen.append((first.name, record.recorded_ratio("uctox_hv__inv_1")))
        return (2.5, 0.0) if first.name == "uctox_hv__inv_1" else (2.2, 0.1)

    monkeypatch.setattr(sizing, "size_one", size_one)
    sizing.size(["uctox_hv__inv_1"], log=lambda line: None)
    assert seen == [("uctox_hv__inv_1", 2.764), ("uctox_hv__buf_2", 2.5)]
    assert recorded(path)["uctox_hv__buf_2"] == 2.2


@pytest.fixture
def twins(library):
    """The library fixture with inv_1_5v and buf_2_5v beside their 3.3 V twins, at other ratios."""
    specs, path, drawn = library
    for name in ("inv_1_5v", "buf_2_5v"):
        shutil.copy(ROOT / "specs" / f"{name}.yaml", specs)
    entries = {cell: (entry["ratio"], entry["skew_pct"]) for cell, entry in record.load_record(path).items()}
    entries.update({"uctox_hv__inv_1_5v": (2.4, -0.25), "uctox_hv__buf_2_5v": (1.855, -0.18)})
    path.write_text(record.record_text(entries))
    return specs, path, drawn


def test_a_cell_aimed_at_5v_is_drawn_at_its_own_record_not_its_twins(twins):
    assert model.load("uctox_hv__inv_1_5v").ratio == 2.4
    assert model.load("uctox_hv__inv_1").ratio == 2.764
    buffer = model.load("uctox_hv__buf_2_5v")
    assert buffer.ratio == 1.855
    assert buffer.inverter_ratio() == 2.4
    assert model.load("uctox_hv__buf_2").inverter_ratio() == 2.764


@pytest.mark.parametrize("cell,followers", [
    ("uctox_hv__inv_1_5v", ["uctox_hv__inv_1_5v", "uctox_hv__buf_2_5v"]),
    ("uctox_hv__inv_1", ["uctox_hv__inv_1", "uctox_hv__buf_2"]),
])
def test_sizing_an_inverter_resizes_only_the_buffers_of_its_own_supply(twins, cell, followers):
    chosen, refused = sizing.size_order([cell], spec.library_cells())
    assert [drawn.name for drawn in chosen] == followers and refused == []


def test_a_refused_spec_stops_only_its_own_cell(library, monkeypatch):
    specs, path, drawn = library
    (specs / "nor2_1.yaml").write_text("function: nor2\ndrive: 1\nsupply: 3.0\n")
    monkeypatch.setattr(sizing, "size_one", lambda first, log: (4.4, 2.0))
    with pytest.raises(record.SizingError) as raised:
        sizing.size(["nor2_1", "nand2_1"], log=lambda line: None)
    lines = str(raised.value).splitlines()
    assert len(lines) == 1
    assert "nor2_1.yaml: supply: 3.0 V is not one of 3.3 and 5.0" in lines[0]
    assert recorded(path)["uctox_hv__nand2_1"] == 4.4


def test_a_failed_sizing_round_leaves_the_cell_drawn_as_the_record_says(library, monkeypatch):
    specs, path, drawn = library

    def size_one(first, log):
        drawn.append((first.name, 9.9))
        raise record.SizingError(f"{first.name}: ngspice printed no skew")

    monkeypatch.setattr(sizing, "size_one", size_one)
    with pytest.raises(record.SizingError, match="uctox_hv__nand2_1: ngspice printed no skew"):
        sizing.size(["nand2_1"], log=lambda line: None)
    assert drawn[-1] == ("uctox_hv__nand2_1", 4.327)
    assert recorded(path)["uctox_hv__nand2_1"] == 4.327


def test_a_failure_message_names_its_cell_once():
    assert sizing.named("uctox_hv__buf_4", "drawn at 1170 nm") == "uctox_hv__buf_4: drawn at 1170 nm"
    assert sizing.named("uctox_hv__buf_4", "uctox_hv__buf_4: no pfet") == "uctox_hv__buf_4: no pfet"
    assert sizing.named("uctox_hv__buf_4", "specs/buf_4.yaml: drive: missing") == "specs/buf_4.yaml: drive: missing"


def test_drawing_errors_name_the_cell_drawn_not_an_earlier_one(monkeypatch):
    monkeypatch.setattr(layout, "WIRING_TRIES", 0)
    monkeypatch.setattr(layout, "ROUTED_ORDERS", 0)
    monkeypatch.setattr(layout, "_drive_one", {})
    messages = {}
    for cell in ("uctox_hv__buf_2", "uctox_hv__buf_4"):
        with pytest.raises(layout.LayoutError) as raised:
            layout.draw(model.load(cell))
        messages[cell] = str(raised.value)
    assert messages["uctox_hv__buf_2"].startswith("specs/buf_2.yaml: uctox_hv__buf_2: ")
    assert messages["uctox_hv__buf_4"].startswith("specs/buf_4.yaml: uctox_hv__buf_4: ")
    assert "buf_2" not in messages["uctox_hv__buf_4"]


# signoff configuration

def test_the_cell_list_follows_a_new_spec(library):
    specs, path, drawn = library
    shutil.copy(ROOT / "specs" / "decap_4.yaml", specs)
    text = configuration.text([model.load(f"uctox_hv__{item.stem}") for item in specs.glob("*.yaml")])
    cells = re.search(r"cells = \[(.*?)\]", text, re.S).group(1)
    assert re.findall(r'"(\w+)"', cells) == ["uctox_hv__buf_2", "uctox_hv__decap_4", "uctox_hv__inv_1",
                                              "uctox_hv__nand2_1"]
    assert 'figure = "skew_3v3.skew_uctox_hv__nand2_1_pct"' in text
    assert 'name = "uctox_hv__decap_4"\nverilog = ""\nbench = "decap"' in text
    assert "skew_decap_4" not in text


def test_a_cell_aimed_at_5v_gets_its_stretch_row_in_the_5v_bench(twins):
    specs, path, drawn = twins
    text = configuration.text([model.load(f"uctox_hv__{item.stem}") for item in specs.glob("*.yaml")])
    assert 'name = "skew_inv_1_5v"\nfigure = "skew_5v.skew_uctox_hv__inv_1_5v_pct"' in text
    assert 'name = "skew_inv_1"\nfigure = "skew_3v3.skew_uctox_hv__inv_1_pct"' in text


def test_each_skew_bench_has_both_yield_rows_at_its_own_typical_corner():
    configuration_rows = tomllib.loads((ROOT / "signoff" / "uctox_hv.toml").read_text())
    benches = {bench["name"]: bench["deck"] for bench in configuration_rows["bench"]}
    rows = {row["name"]: row for row in configuration_rows["spec"]}
    for supply, name in skew.NAMES.items():
        suffix = name.removeprefix("skew_")
        assert benches.get(name) == f"benches/{name}.sp"
        for kind, figure in (("skew_yield", "yield_pct"), ("rise_yield", "rise_yield_pct")):
            row = rows[f"{kind}_{suffix}"]
            assert row["figure"] == f"{name}.{figure}" and row["min"] == 80
            assert row["corners"] == [corners.typical(supply).name]


def bench_models(*names):
    return [model.load(f"uctox_hv__{name}") for name in names]


def test_a_decap_without_its_bench_instance_or_row_names_the_file_to_edit():
    decks = {"benches/decap.sp": "xdecap_4 0 0 v v uctox_hv__decap_4\n", "benches/fill_3v3.sp": ""}
    rows = 'figure = "decap.decap_4_ff_site"\n'
    assert configuration.bench_faults(bench_models("decap_4"), decks, rows) == []
    faults = configuration.bench_faults(bench_models("decap_4", "decap_8"), decks, rows)
    assert faults == ["uctox_hv__decap_8 has no instance in benches/decap.sp: add one there",
                      "uctox_hv__decap_8 has no [[spec]] row of decap.decap_8_ff_site in signoff/uctox_hv.toml: "
                      "add one there"]


def test_a_bench_instance_of_a_removed_cell_names_the_file():
    decks = {"benches/decap.sp": "", "benches/fill_3v3.sp": "xfill_9 0 0 v v uctox_hv__fill_9\n"}
    assert configuration.bench_faults(bench_models("inv_1"), decks, "") == [
        "benches/fill_3v3.sp instantiates uctox_hv__fill_9, which has no spec in specs/"]


def test_the_block_netlist_must_hold_every_row_cell_and_no_removed_one():
    text = "    uctox_hv__inv_1 u_a (.A(a), .Y(b));\n    uctox_hv__gone_1 u_b (.A(b), .Y(c));\n"
    assert block.netlist_faults(text, ["uctox_hv__inv_1", "uctox_hv__buf_2"], ["uctox_hv__inv_1", "uctox_hv__buf_2"]) == [
        "block/uctox_hv_ctl.v has no instance of uctox_hv__buf_2: add one there",
        "block/uctox_hv_ctl.v instantiates uctox_hv__gone_1, which has no spec in specs/: remove it there"]
    committed = (ROOT / "block" / "uctox_hv_ctl.v").read_text()
    assert block.netlist_faults(committed, block.netlist_cells(), [f"uctox_hv__{item.stem}" for item in
                                                                    (ROOT / "specs").glob("*.yaml")]) == []


# the paths view against the schematic

FINGERS = re.compile(r"([np])fet (\S+) (\d+) x ([\d.]+) um")


@pytest.mark.parametrize("cell", ["uctox_hv__a21oi_1", "uctox_hv__buf_2"])
def test_the_widths_in_the_paths_view_are_the_schematic_ones(cell):
    cell_model = model.load(cell)
    row = next(line for line in layout.paths_table([cell_model]).splitlines() if line.startswith(f"| {cell} |"))
    reported = Counter()
    for kind, gate, count, width in FINGERS.findall(row.split(" | ")[4]):
        reported[(kind, gate, round(float(width), 3))] += int(count)
    schematic = Counter()
    for line in cdl.write(cell_model).splitlines():
        if line.startswith("M"):
            words = line.split()
            width = float(re.search(r"\bw=([\d.]+)", line).group(1))
            schematic[("n" if "nfet" in words[5] else "p", words[2], round(width, 3))] += 1
    assert reported and reported == schematic


# characterisation models

def test_the_models_are_the_continuous_part_of_the_corner_section():
    lines = spice.models(by_name("ss_100C_3v00"))
    includes = [line for line in lines if line.startswith(".include")]
    assert any(line.endswith('continuous/parameters_fet_ss.spice"') for line in includes)
    assert any(line.endswith('continuous/models_fet.spice"') for line in includes)
    assert not any("corners/" in line or "rescap/" in line for line in includes)
    assert ".param mismatch_factor=1" in lines and lines[-1] == ".temp 100"


def fake_kit(tmp_path, monkeypatch, text):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")


class Corner:
    process, temp = "tt", 25


def test_models_fail_for_a_section_the_kit_lacks(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, ".lib nokit\n.include continuous/models_fet.spice\n.endl nokit\n")
    with pytest.raises(spice.SpiceError, match="has no section tt"):
        spice.models(Corner)


def test_models_fail_for_a_section_without_continuous_models(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, ".lib tt\n.param x=1\n.include corners/tt.spice\n.endl tt\n")
    with pytest.raises(spice.SpiceError, match="includes no continuous models"):
        spice.models(Corner)


def test_a_library_step_passes_over_a_refused_spec_and_names_it(tmp_path):
    specs = tmp_path / "specs"
    specs.mkdir()
    for name in ("inv_1", "inv_1_5v"):
        shutil.copy(ROOT / "specs" / f"{name}.yaml", specs)
    (specs / "nor2_1.yaml").write_text("function: nor2\ndrive: 1\nsupply: 3.0\n")
    result = subprocess.run([sys.executable, "-m", "uctox", "skew", "uctox_hv__inv_1", "uctox_hv__inv_1_5v",
                             "uctox_hv__nor2_1"],
                            capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src"), UCTOX_SPECS=str(specs),
                                     UCTOX_BUILD=str(tmp_path / "build")))
    assert result.returncode == 0
    assert result.stderr.strip().splitlines() == [
        f"uctox skew: {specs / 'nor2_1.yaml'}: supply: 3.0 V is not one of 3.3 and 5.0"]
    bench = (tmp_path / "build" / "benches" / "skew_3v3.sp").read_text()
    assert re.search(r"\buctox_hv__inv_1\b", bench) and "nor2_1" not in bench and "_5v" not in bench
    assert "uctox_hv__inv_1_5v" in (tmp_path / "build" / "benches" / "skew_5v.sp").read_text()


def test_the_liberty_area_takes_the_drawn_boundary(tmp_path, monkeypatch):
    monkeypatch.setattr(steps, "BUILD", tmp_path)
    inverter = model.load("uctox_hv__inv_1")
    with pytest.raises(layout.LayoutError, match="no layout at"):
        steps.drawn_width(inverter)
    steps.step_gds(inverter)
    assert steps.drawn_width(inverter) == layout.draw(inverter).width == 1440
    library = gdstk.read_gds(str(tmp_path / "gds" / "uctox_hv__inv_1.gds"))
    number, datatype = layout.LAYERS["boundary"]
    library.top_level()[0].add(gdstk.rectangle((0, 0), (2.4, 4.07), layer=number, datatype=datatype))
    library.write_gds(str(tmp_path / "gds" / "uctox_hv__inv_1.gds"))
    with pytest.raises(layout.LayoutError, match="holds 2 boundaries"):
        steps.drawn_width(inverter)
