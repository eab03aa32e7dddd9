import copy
from pathlib import Path

import pytest
import yaml

from uctox import rules, techlef, template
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
