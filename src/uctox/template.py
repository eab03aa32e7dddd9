from pathlib import Path

import yaml

from .paths import ROOT
from .rules import nm

TEMPLATE = ROOT / "template" / "uctox_hv.yaml"


def deep_merge(base, override):
    merged = dict(base)
    for key, value in override.items():
        if isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = deep_merge(merged[key], value)
        else:
            merged[key] = value
    return merged


class Template:
    """The shared numbers of every cell; lengths in integer nanometres."""

    def __init__(self, data):
        self.data = data
        self.library = data["library"]
        self.grid = nm(data["grid"])
        self.height = nm(data["row"]["height"])
        self.met1_pitch = nm(data["row"]["met1_pitch"])
        self.met1_offset = nm(data["row"]["met1_offset"])
        self.site_name = data["site"]["name"]
        self.site_width = nm(data["site"]["width"])
        self.site_class = data["site"]["class"]
        self.symmetry = data["site"]["symmetry"]
        self.rail_width = nm(data["rails"]["met1_width"])
        self.rail_li_width = nm(data["rails"]["li1_width"])
        self.pin_layer = data["pins"]["layer"]
        self.pin_x_first = nm(data["pins"]["x_first"])
        self.pin_x_pitch = nm(data["pins"]["x_pitch"])
        self.nwell_bottom = nm(data["nwell"]["bottom"])
        self.nwell_top_overhang = nm(data["nwell"]["top_overhang"])
        self.nwell_side_overhang = nm(data["nwell"]["side_overhang"])
        self.marker_bottom = nm(data["marker"]["bottom"])
        self.marker_top_overhang = nm(data["marker"]["top_overhang"])
        self.marker_side_overhang = nm(data["marker"]["side_overhang"])
        devices = data["devices"]
        self.nfet = devices["nfet"]
        self.pfet = devices["pfet"]
        self.w_n = nm(devices["w_n"])
        self.width_grid = nm(devices["width_grid"])
        self.ratio = float(devices["ratio"])
        self.tap_cell = data["taps"]["cell"]
        self.tap_sites = int(data["taps"]["sites"])
        self.tap_every_sites = int(data["taps"]["every_sites"])
        self.endcap = data["taps"]["endcap"]
        if self.height != 11 * self.met1_pitch:
            raise ValueError("row height must be 11 met1 pitches")
        if 2 * self.met1_offset not in (0, self.met1_pitch):
            raise ValueError("met1 tracks must sit alike in both row orientations")

    def pin_x(self, column):
        return self.pin_x_first + column * self.pin_x_pitch

    def nearest_track(self, y):
        return self.met1_offset + round((y - self.met1_offset) / self.met1_pitch) * self.met1_pitch


def load(path=TEMPLATE, override=None):
    data = yaml.safe_load(Path(path).read_text())
    if override:
        data = deep_merge(data, override)
    return Template(data)
