from pathlib import Path

import pytest

from uctox.cell import rules

CASES = Path(__file__).parent / "cases" / "rules"


@pytest.mark.parametrize("table", [rules.THICKOX, rules.BASE])
def test_every_rule_is_in_the_kits_decks(table):
    assert rules.missing_rules(table) == []


def test_made_up_rule_name_is_reported():
    assert rules.missing_rules(CASES / "made_up_rule.yaml") == [
        "marker_notch: rule hvi.99 is not in libs.tech/klayout/drc/sky130A_mr.drc"
    ]


def test_garbled_table_is_refused():
    with pytest.raises(rules.RuleError, match="needs exactly value, rule and deck"):
        rules.read_table(CASES / "garbled.yaml")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="is missing"):
        rules.missing_rules(rules.THICKOX, kit=tmp_path)


def test_rule_names_match_whole_names():
    deck = 'x.output("hvi.2a", "hvi.2a : min. hvi spacing")'
    assert rules.rule_present(deck, "hvi.2a", "mr")
    assert not rules.rule_present(deck, "hvi.2", "mr")
    assert rules.rule_present('"MV Tap width < %d (diff/tap.15b)"', "diff/tap.15b", "magic")
    assert not rules.rule_present('"MV Tap width < %d (diff/tap.15b)"', "diff/tap.15", "magic")


def test_values_are_nanometres_and_square_nanometres():
    table = rules.load()
    assert table.gate_length == 500
    assert table.tip_encloses_ndiff == 185
    assert table.li_area == 56100
