"""Row template loading for the generators, the LEF writer and the audit."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .manifest import LARGEST, unusable


class TemplateError(Exception):
    def __init__(self, path, message):
        super().__init__(f"{path}: {message}")
        self.path = Path(path)


REQUIRED = {
    "": ["library", "cell_prefix", "manufacturing_grid"],
    "site": ["name", "width", "height", "symmetry"],
    "tracks": ["horizontal_pitch", "horizontal_offset", "vertical_pitch",
               "vertical_offset", "count", "pin_tracks", "pad_along_x_tracks"],
    "rails": ["met1_width", "li1_width", "via_pitch", "via_offset",
              "ground", "power", "nwell_pin", "substrate_pin"],
    "wells": ["y_w", "nwell_side_overhang", "logic", "tap"],
    "taps": ["reach", "pitch_sites", "pitch"],
    "edge_margin": ["diff", "tap", "poly", "licon", "npc", "li1", "mcon", "met1", "lvtn"],
    "lvtn": ["gate_enclosure", "regular_gate_spacing", "pfet_diffusion_spacing",
             "gate_distance_along_diffusion", "edge_margin"],
    "pins": ["landing_size", "layer"],
    "layers": ["nwell", "diff", "tap", "poly", "licon", "npc", "li1", "li1_pin",
               "li1_label", "mcon", "met1", "met1_pin", "met1_label", "nsdm",
               "psdm", "lvtn", "boundary"],
}

# half of the kit's spacing rule, the least margin a template may give
LEAST_MARGIN = {
    "diff": 0.135, "tap": 0.135, "poly": 0.105, "licon": 0.085, "npc": 0.135,
    "li1": 0.085, "mcon": 0.095, "met1": 0.07, "lvtn": 0.19,
}

# the kit's lvtn rules as Magic's full deck measures them
LEAST_LVTN = {
    "gate_enclosure": 0.18, "regular_gate_spacing": 0.18, "pfet_diffusion_spacing": 0.235,
    "gate_distance_along_diffusion": 0.415, "edge_margin": 0.19,
}


@dataclass
class Template:
    path: Path
    data: dict

    def __getitem__(self, key):
        return self.data[key]

    @property
    def grid(self):
        return self.data["manufacturing_grid"]

    @property
    def site_width(self):
        return self.data["site"]["width"]

    @property
    def row_height(self):
        return self.data["site"]["height"]

    @property
    def y_w(self):
        return self.data["wells"]["y_w"]

    def layer(self, name):
        layer, datatype = self.data["layers"][name]
        return layer, datatype

    def track_y(self, index):
        tracks = self.data["tracks"]
        return round(tracks["horizontal_offset"] + index * tracks["horizontal_pitch"], 6)

    def track_x(self, index):
        tracks = self.data["tracks"]
        return round(tracks["vertical_offset"] + index * tracks["vertical_pitch"], 6)

    def margin(self, layer):
        return self.data["edge_margin"][layer]


def on_grid(value, grid):
    steps = value / grid
    return math.isclose(steps, round(steps), abs_tol=1e-6)


def load_template(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TemplateError(path, f"cannot read template ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(path, f"not valid TOML: {error}") from None

    bad = unusable(data)
    if bad:
        raise TemplateError(path, ", ".join(f"{key} = {value}" for key, value in bad)
                                  + f" is not a finite number within {LARGEST:g}")

    for section, keys in REQUIRED.items():
        table = data if section == "" else data.get(section)
        if not isinstance(table, dict):
            raise TemplateError(path, f"missing section [{section}]")
        for key in keys:
            if key not in table:
                where = f"[{section}] " if section else ""
                raise TemplateError(path, f"missing key {where}{key}")

    _check(path, data)
    return Template(path, data)


def _check(path, data):
    grid = data["manufacturing_grid"]
    if not (isinstance(grid, (int, float)) and grid > 0):
        raise TemplateError(path, f"manufacturing_grid must be a positive length, not {grid!r}")

    lengths = {
        "site.width": data["site"]["width"],
        "site.height": data["site"]["height"],
        "tracks.horizontal_pitch": data["tracks"]["horizontal_pitch"],
        "tracks.horizontal_offset": data["tracks"]["horizontal_offset"],
        "tracks.vertical_pitch": data["tracks"]["vertical_pitch"],
        "tracks.vertical_offset": data["tracks"]["vertical_offset"],
        "rails.met1_width": data["rails"]["met1_width"],
        "rails.li1_width": data["rails"]["li1_width"],
        "rails.via_pitch": data["rails"]["via_pitch"],
        "rails.via_offset": data["rails"]["via_offset"],
        "wells.y_w": data["wells"]["y_w"],
        "wells.nwell_side_overhang": data["wells"]["nwell_side_overhang"],
        "taps.pitch": data["taps"]["pitch"],
        "pins.landing_size": data["pins"]["landing_size"],
    }
    lengths.update({f"edge_margin.{k}": v for k, v in data["edge_margin"].items()})
    lengths.update({f"lvtn.{k}": v for k, v in data["lvtn"].items()})
    for name, value in lengths.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise TemplateError(path, f"{name} must be a number, not {value!r}")
        if value <= 0:
            raise TemplateError(path, f"{name} = {value} must be positive")
        if not on_grid(value, grid):
            raise TemplateError(path, f"{name} = {value} is off the {grid} um manufacturing grid")

    site = data["site"]
    tracks = data["tracks"]
    if not math.isclose(site["height"], tracks["count"] * tracks["horizontal_pitch"], abs_tol=1e-6):
        raise TemplateError(path, f"site.height = {site['height']} is not {tracks['count']} tracks "
                                  f"of {tracks['horizontal_pitch']}")
    if not math.isclose(tracks["vertical_pitch"], site["width"], abs_tol=1e-6):
        raise TemplateError(path, "tracks.vertical_pitch must equal the site width")
    if not math.isclose(2 * tracks["vertical_offset"], site["width"], abs_tol=1e-6):
        raise TemplateError(path, "vertical tracks must sit mid-site so that a flip keeps them")
    if not math.isclose(2 * tracks["horizontal_offset"], tracks["horizontal_pitch"], abs_tol=1e-6):
        raise TemplateError(path, "horizontal tracks must sit mid-pitch so that a row flip keeps them")

    last = tracks["count"] - 1
    for index in tracks["pin_tracks"]:
        if not isinstance(index, int) or not 1 <= index <= last - 1:
            raise TemplateError(path, f"pin track {index!r} lies outside 1 to {last - 1}")
    for index in tracks["pad_along_x_tracks"]:
        if index not in tracks["pin_tracks"]:
            raise TemplateError(path, f"pad_along_x track {index!r} is not a pin track")

    y_w = data["wells"]["y_w"]
    if site["height"] - y_w < 0.84 - 1e-9:
        raise TemplateError(path, f"wells.y_w = {y_w} leaves an nwell narrower than 0.84 um")
    if not 0 < y_w < site["height"]:
        raise TemplateError(path, f"wells.y_w = {y_w} lies outside the row")
    for profile in ("logic", "tap"):
        table = data["wells"][profile]
        for layer in ("nwell", "psdm", "nsdm"):
            if table.get(layer) not in ("above", "below"):
                raise TemplateError(path, f"wells.{profile}.{layer} must be 'above' or 'below'")
        if table["psdm"] == table["nsdm"]:
            raise TemplateError(path, f"wells.{profile}: psdm and nsdm take the same side of y_w")
    implant_rule = 0.38
    tap = data["wells"]["tap"]
    for name, (low, high) in (("ptap_island", (0.0, y_w)), ("ntap_island", (y_w, site["height"]))):
        island = tap.get(name)
        if not (isinstance(island, list) and len(island) == 2):
            raise TemplateError(path, f"wells.tap.{name} must be [bottom, top]")
        bottom, top = island
        for value in island:
            if not on_grid(value, grid):
                raise TemplateError(path, f"wells.tap.{name} edge {value} is off the {grid} um grid")
        if bottom - low < implant_rule - 1e-9 or high - top < implant_rule - 1e-9:
            raise TemplateError(path, f"wells.tap.{name} = {island} keeps less than {implant_rule} um "
                                      f"from y_w or the row edge")
        if top - bottom < implant_rule - 1e-9:
            raise TemplateError(path, f"wells.tap.{name} = {island} is narrower than {implant_rule} um")

    for layer, least in LEAST_MARGIN.items():
        value = data["edge_margin"][layer]
        if value < least - 1e-9:
            raise TemplateError(path, f"edge_margin.{layer} = {value} is under half the "
                                      f"spacing rule ({least})")

    for key, least in LEAST_LVTN.items():
        value = data["lvtn"][key]
        if value < least - 1e-9:
            raise TemplateError(path, f"lvtn.{key} = {value} is under the kit's {least}")

    taps = data["taps"]
    if not math.isclose(taps["pitch"], taps["pitch_sites"] * site["width"], abs_tol=1e-6):
        raise TemplateError(path, "taps.pitch is not taps.pitch_sites sites")
    if taps["pitch"] / 2 > taps["reach"]:
        raise TemplateError(path, f"taps.pitch = {taps['pitch']} leaves diffusion beyond the "
                                  f"{taps['reach']} um latch-up reach")

    for name, pair in data["layers"].items():
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(v, int) for v in pair)):
            raise TemplateError(path, f"layers.{name} must be [layer, datatype]")
