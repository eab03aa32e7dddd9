from pathlib import Path

import yaml

from ..paths import ROOT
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
        self.free_met1_tracks = int(data["row"]["free_met1_tracks"])
        self.site_name = data["site"]["name"]
        self.site_width = nm(data["site"]["width"])
        self.site_class = data["site"]["class"]
        self.symmetry = data["site"]["symmetry"]
        self.rail_width = nm(data["rails"]["met1_width"])
        self.rail_li_width = nm(data["rails"]["li1_width"])
        self.pin_layer = data["pins"]["layer"]
        self.pin_x_first = nm(data["pins"]["x_first"])
        self.pin_x_pitch = nm(data["pins"]["x_pitch"])
        self.access_points = int(data["pins"]["access_points"])
        self.nwell_bottom = nm(data["nwell"]["bottom"])
        self.band_step = nm(data["nwell"]["band_step"])
        self.held_band_steps = tuple(nm(step) for step in data["nwell"]["held_band_steps"])
        self.nwell_top_overhang = nm(data["nwell"]["top_overhang"])
        self.nwell_side_overhang = nm(data["nwell"]["side_overhang"])
        self.marker_bottom = nm(data["marker"]["bottom"])
        self.marker_top_overhang = nm(data["marker"]["top_overhang"])
        self.marker_side_overhang = nm(data["marker"]["side_overhang"])
        narrow = data["narrow"]
        self.narrow_marker_side_overhang = nm(narrow["marker_side_overhang"])
        self.narrow_nwell_side_overhang = nm(narrow["nwell_side_overhang"])
        self.narrow_tip_side_overhang = nm(narrow["tip_side_overhang"])
        devices = data["devices"]
        self.nfet = devices["nfet"]
        self.pfet = devices["pfet"]
        self.w_n = nm(devices["w_n"])
        self.w_min = nm(devices["w_min"])
        self.decap_length = nm(devices["decap_length"])
        self.width_grid = nm(devices["width_grid"])
        self.ratio = float(devices["ratio"])
        self.tap_cell = data["taps"]["cell"]
        self.tap_sites = int(data["taps"]["sites"])
        self.tap_every_sites = int(data["taps"]["every_sites"])
        self.endcap = data["taps"]["endcap"]
        table = data["characterisation"]
        self.slews_ns = [float(value) for value in table["slews_ns"]]
        self.load_min_pf = float(table["load_min_pf"])
        self.load_max_per_drive_pf = float(table["load_max_per_drive_pf"])
        self.load_points = int(table["load_points"])
        self.delay_threshold = float(table["delay_threshold"])
        self.slew_low = float(table["slew_low"])
        self.slew_high = float(table["slew_high"])
        self.unit_transition_ps_per_ff = {name: float(value) for name, value in table["unit_transition_ps_per_ff"].items()}
        skew = data["skew"]
        self.skew_limit_pct = float(skew["limit_pct"])
        self.rise_ratio = float(skew["rise_ratio"])
        self.sweep_steps = int(skew["sweep_steps"])
        self.check_steps = int(skew["check_steps"])
        self.sizing_rounds = int(skew["rounds"])
        self.ratio_range = tuple(float(value) for value in skew["ratio_range"])
        self.agreement_pp = float(skew["agreement_pp"])
        if self.height != 11 * self.met1_pitch:
            raise ValueError("row height must be 11 met1 pitches")
        if 2 * self.met1_offset not in (0, self.met1_pitch):
            raise ValueError("met1 tracks must sit alike in both row orientations")

    def loads_pf(self, drive):
        """Load index for a drive, geometric and rounded to two significant digits."""
        low, high = self.load_min_pf, self.load_max_per_drive_pf * drive
        steps = self.load_points - 1
        return [float(f"{low * (high / low) ** (index / steps):.2g}") for index in range(self.load_points)]

    def middle(self, drive):
        """The table's middle slew (ns) and load (pF), where skew and specify delays are read."""
        return self.slews_ns[len(self.slews_ns) // 2], self.loads_pf(drive)[self.load_points // 2]

    def pin_x(self, column):
        return self.pin_x_first + column * self.pin_x_pitch

    def inner_tracks(self):
        """y of each met1 track between the rails, the nine that a router can use to cross a cell."""
        return [self.met1_offset + k * self.met1_pitch for k in range(1, self.height // self.met1_pitch - 1)]

    def nearest_track(self, y):
        return self.met1_offset + round((y - self.met1_offset) / self.met1_pitch) * self.met1_pitch


def load(path=TEMPLATE, override=None):
    data = yaml.safe_load(Path(path).read_text())
    if override:
        data = deep_merge(data, override)
    return Template(data)
