import tomllib
from dataclasses import dataclass

from ..paths import ROOT

LIMITS = ROOT / "signoff" / "uctox_hv.limits.toml"


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            for entry in data["corner"]]


def by_name(name, path=LIMITS):
    for corner in load(path):
        if corner.name == name:
            return corner
    raise CornerError(f"no corner named {name} in {path.name}")


def typical(supply, path=LIMITS):
    """The typical corner of a cell's target supply."""
    for corner in load(path):
        if corner.process == "tt" and abs(corner.vdd - supply) < 1e-9:
            return corner
    raise CornerError(f"no typical corner at {supply} V in {path.name}")
