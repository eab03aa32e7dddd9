import re
import sys
from pathlib import Path

import yaml

from ..paths import ROOT, pdk_root

THICKOX = ROOT / "rules" / "thickox.yaml"
BASE = ROOT / "rules" / "base.yaml"


class RuleError(Exception):
    pass


class Rules:
    """Rule values by key (rules.gate_length), lengths in integer nanometres
    and areas (keys ending in _area) in square nanometres."""

    def __init__(self, tables):
        self.entries = {}
        for table in tables:
            for key, entry in table["rules"].items():
                if key in self.entries:
                    raise RuleError(f"rule {key} is given twice")
                self.entries[key] = entry

    def __getattr__(self, key):
        try:
            entry = self.__dict__["entries"][key]
        except KeyError:
            raise AttributeError(f"no rule named {key}") from None
        if key.endswith("_area"):
            return int(round(entry["value"] * 1e6))
        return nm(entry["value"])


def nm(value):
    return int(round(value * 1000))


def read_table(path):
    table = yaml.safe_load(Path(path).read_text())
    if not isinstance(table, dict) or not isinstance(table.get("rules"), dict):
        raise RuleError(f"{path}: no rules mapping")
    for key, entry in table["rules"].items():
        if not isinstance(entry, dict) or set(entry) != {"value", "rule", "deck"}:
            raise RuleError(f"{path}: {key}: needs exactly value, rule and deck")
        if not isinstance(entry["value"], (int, float)) or entry["value"] < 0:
            raise RuleError(f"{path}: {key}: value must be a number of um")
    return table


def load(paths=(THICKOX, BASE)):
    return Rules([read_table(path) for path in paths])


def decks():
    return read_table(THICKOX)["decks"]


def rule_present(text, rule, deck):
    """A KLayout deck names a rule in output("NAME"; Magic ends a message with (NAME)."""
    if deck == "magic":
        pattern = r'\(' + re.escape(rule) + r'\)"'
    else:
        pattern = r'output\(\s*"' + re.escape(rule) + r'"'
    return re.search(pattern, text) is not None


def missing_rules(path, kit=None):
    kit = Path(kit) if kit else pdk_root()
    table = read_table(path)
    texts = {}
    missing = []
    for key, entry in table["rules"].items():
        deck = entry["deck"]
        if deck not in decks():
            missing.append(f"{key}: unknown deck {deck}")
            continue
        if deck not in texts:
            deck_path = kit / decks()[deck]
            if not deck_path.is_file():
                raise RuleError(f"deck {deck_path} is missing")
            texts[deck] = deck_path.read_text(errors="replace")
        if not rule_present(texts[deck], entry["rule"], deck):
            missing.append(f"{key}: rule {entry['rule']} is not in {decks()[deck]}")
    return missing


def main(argv):
    paths = argv or [str(THICKOX), str(BASE)]
    failed = False
    for path in paths:
        for line in missing_rules(path):
            print(f"{path}: {line}")
            failed = True
    print("rule tables: " + ("FAIL" if failed else "every rule is in the kit's decks"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
