import os
from dataclasses import dataclass
from pathlib import Path

import yaml

from ..paths import ROOT
from .functions import FUNCTIONS

SPECS = Path(os.environ.get("UCTOX_SPECS", ROOT / "specs"))
REQUIRED = ("function", "drive", "supply")
OPTIONAL = ("ratio",)
SUPPLIES = (3.3, 5.0)


class SpecError(Exception):
    def __init__(self, path, key, reason):
        super().__init__(f"{path}: {key}: {reason}")
        self.path = str(path)
        self.key = key
        self.reason = reason


@dataclass(frozen=True)
class Spec:
    name: str
    function: str
    drive: int
    supply: float
    ratio: float = None

    @property
    def cell(self):
        return f"uctox_hv__{self.name}"


def cell_name(function, drive, supply):
    """Spec and cell name of a function at a drive and supply, without the library prefix."""
    return f"{function}_{drive}" + ("_5v" if supply == 5.0 else "")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(path, "(file)", f"cannot be read ({error.strerror})") from None
    if not text.strip():
        raise SpecError(path, "(file)", "is empty")
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        where = getattr(error, "problem_mark", None)
        line = f" at line {where.line + 1}" if where else ""
        raise SpecError(path, "(file)", f"is not valid YAML{line}") from None
    if not isinstance(data, dict):
        raise SpecError(path, "(file)", "must be a mapping of keys to values")

    for key in data:
        if key not in REQUIRED + OPTIONAL:
            raise SpecError(path, key, "unknown key")
    for key in REQUIRED:
        if key not in data:
            raise SpecError(path, key, "missing")

    function = data["function"]
    if function not in FUNCTIONS:
        raise SpecError(path, "function", f"{function!r} is not in the function table")
    drive = data["drive"]
    if not isinstance(drive, int) or isinstance(drive, bool) or drive < 1:
        raise SpecError(path, "drive", f"{drive!r} is not a whole number of at least 1")
    supply = data["supply"]
    if not is_number(supply) or float(supply) not in SUPPLIES:
        raise SpecError(path, "supply", f"{supply!r} V is not one of 3.3 and 5.0")
    ratio = data.get("ratio")
    if ratio is not None and (not is_number(ratio) or ratio <= 0):
        raise SpecError(path, "ratio", f"{ratio!r} is not a positive number")

    name = cell_name(function, drive, float(supply))
    if path.stem != name:
        raise SpecError(path, "(file)", f"a {function} of drive {drive} at {supply} V is named {name}.yaml")
    return Spec(name, function, drive, float(supply), None if ratio is None else float(ratio))


def library_cells():
    """Every cell that has a spec, by name."""
    return sorted(f"uctox_hv__{path.stem}" for path in SPECS.glob("*.yaml"))


def spec_path(cell):
    return SPECS / (cell.removeprefix("uctox_hv__") + ".yaml")
