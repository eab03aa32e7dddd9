import copy
import re
from pathlib import Path

import pytest
import yaml

from uctox.block import techlef
from uctox.cell import rules, template
from uctox.draw import lef
from uctox.paths import pdk_root

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def stack():
    return techlef.load()


@pytest.fixture(scope="module")
def cell_template():
    return template.load()


def every_rule(stack):
    for name, layer in stack["routing"].items():
        for key in ("width", "spacing", "area"):
            yield f"{name} {key}", layer[key]["rule"]
    for name, cut in stack["cuts"].items():
        for key in ("size", "spacing"):
            yield f"{name} {key}", cut[key]["rule"]
        for key in ("below_enclosure", "above_enclosure"):
            for entry in cut[key]:
                yield f"{name} {key}", entry["rule"]


def test_every_stack_rule_is_in_the_kits_deck(stack):
    deck = (pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc").read_text(errors="replace")
    missing = [f"{where}: {rule}" for where, rule in every_rule(stack) if not rules.rule_present(deck, rule, "mr")]
    assert missing == []


def test_site_and_tracks_follow_the_template(stack, cell_template):
    text = techlef.write(cell_template, stack)
    assert f"SITE {cell_template.site_name}" in text
    assert f"  SIZE 0.48 BY 4.07 ;" in text
    met1 = stack["routing"]["met1"]
    assert round(cell_template.height / rules.nm(met1["pitch"])) * rules.nm(met1["pitch"]) == cell_template.height
    assert rules.nm(met1["pitch"]) == cell_template.met1_pitch
    assert rules.nm(met1["offset"]) == cell_template.met1_offset
    for name in ("li1", "met2"):
        across = stack["routing"][name]["pitch"]
        across = across[0] if isinstance(across, list) else across
        assert rules.nm(across) == cell_template.pin_x_pitch
    assert rules.nm(stack["routing"]["li1"]["offset"][0]) == cell_template.pin_x_first


def test_every_cell_lef_fits_the_site(cell_template):
    built = sorted((ROOT / "views" / "lef").glob("uctox_hv__*.lef"))
    assert built
    for path in built:
        size = next(line for line in path.read_text().splitlines() if line.strip().startswith("SIZE"))
        width, height = (rules.nm(float(word)) for word in size.split()[1:4:2])
        assert width % cell_template.site_width == 0, path.name
        assert height == cell_template.height, path.name
        assert f"SITE {cell_template.site_name} ;" in path.read_text(), path.name


def test_pitch_just_under_width_and_spacing_is_refused(stack, cell_template):
    tight = copy.deepcopy(stack)
    tight["routing"]["met3"]["pitch"] = 0.6
    tight["routing"]["met3"]["offset"] = 0.3
    assert "LAYER met3" in techlef.write(cell_template, tight)
    tight["routing"]["met3"]["pitch"] = 0.595
    with pytest.raises(techlef.TechLefError, match="met3: pitch 0.595 um is under width plus spacing"):
        techlef.write(cell_template, tight)


def test_value_without_its_rule_is_refused(stack, cell_template):
    bare = copy.deepcopy(stack)
    bare["cuts"]["via2"]["spacing"] = 0.2
    with pytest.raises(techlef.TechLefError, match="via2 spacing: needs a value and the rule"):
        techlef.write(cell_template, bare)


def test_missing_or_garbled_stack_is_refused(tmp_path, stack):
    with pytest.raises(techlef.TechLefError, match="cannot be read"):
        techlef.load(tmp_path / "stack.yaml")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("routing: [li1\n")
    with pytest.raises(techlef.TechLefError, match="not valid YAML"):
        techlef.load(garbled)
    short = copy.deepcopy(stack)
    del short["routing"]["met4"]
    partial = tmp_path / "partial.yaml"
    partial.write_text(yaml.safe_dump(short))
    with pytest.raises(techlef.TechLefError, match="no layer met4"):
        techlef.load(partial)


# RC values

def test_met1_rc_worked_by_hand(stack):
    # 125 mohm/sq over 0.14 um is 0.893 ohm/um; 25.78 aF/um2 x 0.14 um plus
    # two edges of 40.57 aF/um is 84.7 aF/um.
    line = next(line for line in techlef.set_rc(stack).splitlines() if line.startswith("set_layer_rc -layer met1 "))
    words = line.split()
    assert float(words[words.index("-resistance") + 1]) == pytest.approx(0.893e-3, rel=1e-3)
    assert float(words[words.index("-capacitance") + 1]) == pytest.approx(84.7e-6, rel=1e-3)
    assert "set_layer_rc -via via -resistance 4.5000e-03" in techlef.set_rc(stack)


def test_lef_rc_units(stack, cell_template):
    text = techlef.write(cell_template, stack)
    met1 = text[text.index("LAYER met1"):text.index("END met1")]
    assert "RESISTANCE RPERSQ 0.125 ;" in met1
    assert "CAPACITANCE CPERSQDIST 2.578e-05 ;" in met1
    assert "EDGECAPACITANCE 4.057e-05 ;" in met1


def test_missing_or_garbled_rc_is_refused(stack, cell_template):
    bare = copy.deepcopy(stack)
    del bare["routing"]["met2"]["rc"]
    with pytest.raises(techlef.TechLefError, match="met2 rc: needs sheet_mohm"):
        techlef.write(cell_template, bare)
    negative = copy.deepcopy(stack)
    negative["routing"]["met3"]["rc"]["area_af_um2"] = -1
    with pytest.raises(techlef.TechLefError, match="met3 rc: every value must be a positive number"):
        techlef.set_rc(negative)
    uncut = copy.deepcopy(stack)
    del uncut["cuts"]["via3"]["resistance_mohm"]
    with pytest.raises(techlef.TechLefError, match="via3: needs a positive resistance_mohm"):
        techlef.write(cell_template, uncut)


def test_tracks_follow_the_stack(stack):
    tracks = techlef.make_tracks(stack)
    assert "make_tracks li1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37" in tracks
    assert "make_tracks met1 -x_offset 0.185 -x_pitch 0.37 -y_offset 0.185 -y_pitch 0.37" in tracks


def test_committed_platform_files_are_the_generated_ones(stack):
    platform = ROOT / "platform" / "uctox_hv"
    assert (platform / "setRC.tcl").read_text() == techlef.set_rc(stack)
    assert (platform / "make_tracks.tcl").read_text() == techlef.make_tracks(stack)


# Platform settings against the template

def test_tap_distance_and_site_follow_the_template(cell_template):
    platform = ROOT / "platform" / "uctox_hv"
    distance = re.search(r"-distance ([\d.]+)", (platform / "tapcell.tcl").read_text())
    assert rules.nm(float(distance.group(1))) == cell_template.tap_every_sites * cell_template.site_width
    config = (platform / "config.mk").read_text()
    assert f"export PLACE_SITE = {cell_template.site_name}\n" in config
    assert f"export TAP_CELL_NAME = {cell_template.tap_cell}\n" in config
    assert cell_template.endcap == cell_template.tap_cell
    assert '-endcap_master "$::env(TAP_CELL_NAME)"' in (platform / "tapcell.tcl").read_text()


def test_fill_list_is_every_fill_spec():
    config = (ROOT / "platform" / "uctox_hv" / "config.mk").read_text()
    fills = re.search(r"^export FILL_CELLS \?= (.*)$", config, re.M).group(1).split()
    specs = [f"uctox_hv__{path.stem}" for path in sorted((ROOT / "specs").glob("*.yaml"))
             if yaml.safe_load(path.read_text())["function"] == "fill"]
    assert sorted(fills) == sorted(specs)


# Merged cell LEF

def test_merge_keeps_every_macro_once(tmp_path):
    built = sorted((ROOT / "views" / "lef").glob("uctox_hv__*.lef"))
    merged = lef.merge(built)
    assert merged.count("\nMACRO ") == len(built)
    assert merged.count("END LIBRARY") == 1


def test_merge_refuses_a_file_of_two_macros_or_none_closed(tmp_path):
    two = tmp_path / "two.lef"
    two.write_text("MACRO a\nEND a\nMACRO b\nEND b\nEND LIBRARY\n")
    with pytest.raises(ValueError, match="holds 2 macros, not one"):
        lef.merge([two])
    open_macro = tmp_path / "open.lef"
    open_macro.write_text("MACRO a\n  CLASS CORE ;\nEND LIBRARY\n")
    with pytest.raises(ValueError, match="macro a has no END"):
        lef.merge([open_macro])
