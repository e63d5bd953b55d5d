"""Cell frame for the otl12t generators: rails, bands, PCell placement, pins, GDS and LEF."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from otlibcheck.template import load_template  # noqa: E402
from library import pcells  # noqa: E402
from library.pcells import devices  # noqa: E402
from library import lefwriter  # noqa: E402
from library import registry  # noqa: E402

TEMPLATE = ROOT / "template" / "otl12t.toml"
DBU = 0.001

# layers that must keep the template's edge margins; rails and bands are drawn apart
MARGIN_LAYERS = ("diff", "tap", "poly", "licon", "npc", "li1", "mcon", "met1", "lvtn")


# just under half of npc.2 (0.27 um), in database units, so that npc shapes
# exactly 0.27 um apart stay apart
NPC_MERGE = 134


class LayoutError(Exception):
    pass


class CellBuilder:
    def __init__(self, name, sites=None, profile=None, cell_class=None, template_path=TEMPLATE,
                 registry_path=registry.REGISTRY):
        self.template = load_template(template_path)
        self.name = self.template["cell_prefix"] + name

        # with no sites given, the frame comes from the cell's registry entry
        if sites is None:
            try:
                entry = registry.find(self.name, registry_path)
            except registry.RegistryError as error:
                raise LayoutError(str(error)) from None
            sites, profile, cell_class = entry.sites, profile or entry.profile, cell_class or entry.cell_class
        profile, cell_class = profile or "logic", cell_class or "CORE"
        self.sites = sites
        self.width = round(sites * self.template.site_width, 6)
        self.height = self.template.row_height
        self.profile = profile
        self.cell_class = cell_class
        self.layers = self.template["layers"]
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(self.name)
        self.library = pcells.register(self.layers)
        self.pins = []
        self._rails_and_bands()

    # drawing
    def index(self, layer):
        return self.layout.layer(*self.layers[layer])

    def box(self, layer, left, bottom, right, top):
        box = db.DBox(devices.snap(left), devices.snap(bottom), devices.snap(right), devices.snap(top))
        self.cell.shapes(self.index(layer)).insert(box)
        return box

    def label(self, layer, text, x, y):
        origin = db.DVector(devices.snap(x), devices.snap(y))
        self.cell.shapes(self.index(layer)).insert(db.DText(text, db.DTrans(origin)))

    def _rails_and_bands(self):
        t = self.template
        width, height = self.width, self.height
        rails = t["rails"]
        half_met1 = rails["met1_width"] / 2
        half_li1 = rails["li1_width"] / 2
        self.box("boundary", 0, 0, width, height)

        for y, net in ((0.0, rails["ground"]), (height, rails["power"])):
            self.box("met1", 0, y - half_met1, width, y + half_met1)
            self.box("li1", 0, y - half_li1, width, y + half_li1)
            x = rails["via_offset"]
            while x < width:
                self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
                x = round(x + rails["via_pitch"], 6)
            self.pins.append({"name": net, "layer": "met1", "x": t["tracks"]["vertical_offset"], "y": y,
                              "direction": "INOUT", "use": "GROUND" if y == 0 else "POWER"})

        y_w = t.y_w
        profile = t["wells"][self.profile]
        spans = {"above": (y_w, height), "below": (0.0, y_w)}
        implants = {"nsdm": db.Region(), "psdm": db.Region()}
        for layer in implants:
            bottom, top = spans[profile[layer]]
            implants[layer].insert(db.DBox(0, bottom, width, top).to_itype(DBU))
        for island, inside in (("ptap_island", "psdm"), ("ntap_island", "nsdm")):
            if island in profile:
                bottom, top = profile[island]
                swapped = db.Region(db.DBox(0, bottom, width, top).to_itype(DBU))
                outside = "nsdm" if inside == "psdm" else "psdm"
                implants[outside] -= swapped
                implants[inside] += swapped
        for layer, region in implants.items():
            self.cell.shapes(self.index(layer)).insert(region.merged())
        bottom, top = spans[profile["nwell"]]
        overhang = t["wells"]["nwell_side_overhang"]
        self.box("nwell", -overhang, bottom, width + overhang, top)
        self.label("nwell_label", rails["nwell_pin"], t["tracks"]["vertical_offset"],
                   devices.snap((y_w + height) / 2))
        self.label("pwell_label", rails["substrate_pin"], t["tracks"]["vertical_offset"],
                   devices.snap(y_w / 2))

    def poly_contact(self, x, y):
        """A poly contact centred on (x, y): licon, npc, li1 pad and poly pad."""
        anchors = devices.poly_contact(x, y).anchors
        for layer in ("licon", "npc", "li1"):
            box = anchors[layer]
            self.box(layer, box.left, box.bottom, box.right, box.top)
        pad = anchors["pad"]
        self.box("poly", pad.left, pad.bottom, pad.right, pad.top)
        return anchors

    def place(self, pcell, x, y, **params):
        """Place a PCell variant and return its drawing, moved to (x, y), for wiring."""
        variant = self.layout.create_cell(pcell, pcells.LIBRARY_NAME, params)
        if variant is None:
            raise LayoutError(f"PCell {pcell} not found in {pcells.LIBRARY_NAME}")
        self.cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DVector(x, y))))
        declaration = self.library.layout().pcell_declaration(pcell)
        names = [p.name for p in declaration.get_parameters()]
        defaults = {p.name: p.default for p in declaration.get_parameters()}
        values = [params.get(n, defaults[n]) for n in names]
        helper = type(declaration)(self.layers)
        for n, v in zip(names, values):
            setattr(helper, n, v)
        drawing = devices.Drawing()
        drawing.extend(helper.drawing(), x, y)
        return drawing.anchors

    def pin(self, name, x_track, y_track, direction="INPUT", use="SIGNAL"):
        """Mark a signal pin; its label is its landing on a track crossing."""
        x = self.template.track_x(x_track)
        y = self.template.track_y(y_track)
        if y_track not in self.template["tracks"]["pin_tracks"]:
            raise LayoutError(f"{self.name}: pin {name} on track {y_track}, not a pin track")
        self.pins.append({"name": name, "layer": "li1", "x": x, "y": y, "direction": direction,
                          "use": use})

    # output
    def _flat(self):
        self.cell.flatten(-1, True)
        npc = self.index("npc")
        for index in self.layout.layer_indexes():
            region = db.Region(self.cell.shapes(index))
            if region.is_empty():
                continue
            if index == npc:
                region = self._merge_npc(region)
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region.merged())

    @staticmethod
    def _merge_npc(region):
        """Fill npc shapes nearer than npc.2 (0.27 um) into one rectangle, as the rule asks.

        A plain closing leaves bridges narrower than npc.1, so each group that
        the closing joins is replaced by its bounding box until none touch.
        """
        while True:
            groups = region.sized(NPC_MERGE).sized(-NPC_MERGE).merged()
            boxes = db.Region([polygon.bbox() for polygon in groups.each()]).merged()
            if boxes.count() == region.merged().count() and (boxes ^ region).is_empty():
                return boxes
            region = boxes

    def _region(self, layer):
        return db.Region(self.cell.shapes(self.index(layer)))

    def _check_margins(self):
        t = self.template
        rails = t["rails"]
        frame = db.DBox(0, 0, self.width, self.height)
        rail_bands = {"met1": db.Region(), "li1": db.Region()}
        for y in (0.0, self.height):
            for metal, key in (("met1", "met1_width"), ("li1", "li1_width")):
                half = rails[key] / 2
                rail_bands[metal].insert(db.DBox(0, y - half, self.width, y + half).to_itype(DBU))
        for layer in MARGIN_LAYERS:
            margin = t.margin(layer)
            inner = db.Region(frame.enlarged(-margin, -margin).to_itype(DBU))
            shapes = self._region(layer)
            # rail metal and its vias lie on the edge by design
            if layer in ("mcon", "met1"):
                band = rail_bands["met1"]
                shapes = shapes - shapes.interacting(band).inside(band)
            elif layer == "li1":
                shapes = shapes - rail_bands["li1"]
            outside = shapes - inner
            if not outside.is_empty():
                box = outside.bbox().to_dtype(DBU)
                raise LayoutError(f"{self.name}: {layer} within {margin} um of the cell edge at {box}")

    def _pin_shapes(self):
        landing = self.template["pins"]["landing_size"] / 2
        texts = {"li1": "li1_label", "met1": "met1_label"}
        pin_layers = {"li1": "li1_pin", "met1": "met1_pin"}
        merged = {layer: self._region(layer).merged() for layer in ("li1", "met1")}
        taken = {}
        for pin in self.pins:
            point = db.DPoint(pin["x"], pin["y"]).to_itype(DBU)
            layers = [pin["layer"]] + (["li1"] if pin["use"] in ("POWER", "GROUND") else [])
            for layer in layers:
                probe = db.Region(db.Box(point, point).enlarged(1, 1))
                polygons = merged[layer].interacting(probe)
                if polygons.count() != 1:
                    raise LayoutError(f"{self.name}: pin {pin['name']} has no {layer} at its label")
                if layer == "li1" and pin["use"] == "SIGNAL":
                    square = db.Region(db.DBox(pin["x"] - landing, pin["y"] - landing, pin["x"] + landing,
                                               pin["y"] + landing).to_itype(DBU))
                    if not (square - polygons).is_empty():
                        raise LayoutError(f"{self.name}: pin {pin['name']} landing is not inside its li1")
                polygon = list(polygons.each())[0]
                if layer == "li1" and pin["use"] == "SIGNAL":
                    self._check_lattice_landings(pin["name"], polygon)
                key = (layer, str(polygon))
                if key in taken and taken[key] != pin["name"]:
                    raise LayoutError(f"{self.name}: pins {taken[key]} and {pin['name']} share one shape")
                taken[key] = pin["name"]
                self.cell.shapes(self.index(pin_layers[layer])).insert(polygons)
                self.label(texts[layer], pin["name"], pin["x"], pin["y"])

    def _check_lattice_landings(self, name, polygon):
        """Every track and half-track point on a pin must take a whole mcon inside it.

        The router tries these points first. Where a cut there hangs past the
        pin, it patches li1 inside the cell, as a routed probe showed on a bar
        one mcon wide centred between two tracks.
        """
        tracks = self.template["tracks"]
        step_x = round(tracks["vertical_pitch"] / 2 / DBU)
        step_y = round(tracks["horizontal_pitch"] / 2 / DBU)
        half = round(self.template["pins"]["landing_size"] / 2 / DBU)
        shape = db.Region(polygon)
        box = polygon.bbox()
        for x in range(-(-box.left // step_x) * step_x, box.right + 1, step_x):
            for y in range(-(-box.bottom // step_y) * step_y, box.top + 1, step_y):
                if not polygon.inside(db.Point(x, y)):
                    continue
                cut = db.Region(db.Box(x - half, y - half, x + half, y + half))
                if not (cut - shape).is_empty():
                    raise LayoutError(f"{self.name}: pin {name} cannot take a whole mcon at the track point "
                                      f"({x * DBU:.3f}, {y * DBU:.3f})")

    def write(self, gds_dir=ROOT / "build" / "gds", lef_dir=ROOT / "build" / "lef"):
        self._flat()
        self._check_margins()
        self._pin_shapes()
        gds_dir, lef_dir = Path(gds_dir), Path(lef_dir)
        gds_dir.mkdir(parents=True, exist_ok=True)
        lef_dir.mkdir(parents=True, exist_ok=True)
        gds_path = gds_dir / f"{self.name}.gds"
        # PCell variants are flattened in; drop them before writing
        for other in list(self.layout.each_cell()):
            if other.cell_index() != self.cell.cell_index():
                self.layout.delete_cell(other.cell_index())
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(gds_path), options)
        pins = {p["name"]: (p["direction"], p["use"]) for p in self.pins}
        lef_path = lef_dir / f"{self.name}.lef"
        lefwriter.write_lef(gds_path, self.name, self.template, pins, lef_path, self.cell_class)
        return gds_path, lef_path
