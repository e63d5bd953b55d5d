"""GDS and LEF views of the manifest's cells, read through klayout.db."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .findings import InputError
from .manifest import load_manifest

PIN_PROPERTY = "pin"
MACRO = re.compile(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", re.M | re.S)
# Outside a macro a layer is defined by a LAYER block that ends in END and its name.
# Inside one, every LAYER statement uses a layer, and LEF lets it run over lines.
LAYER_DEFINITION = re.compile(r"^[ \t]*LAYER[ \t]+(\S+)[ \t]*\n(.*?)^[ \t]*END[ \t]+\1\b", re.M | re.S)
LAYER_USE = re.compile(r"\bLAYER\s+([^\s;]+)")


def micron(value, dbu):
    return round(value * dbu, 6)


@dataclass
class Macro:
    """What the LEF text says of a macro beside its shapes: its SITE and SIZE, and the line it starts on."""

    site: str = None
    size: tuple = None
    line: int = None


def macro_facts(text):
    found = {}
    for match in MACRO.finditer(text):
        body, line = match[2], text.count("\n", 0, match.start()) + 1
        site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        try:
            dimensions = (float(size[1]), float(size[2])) if size else None
        except ValueError:
            dimensions = None
        found[match[1]] = Macro(site[1] if site else None, dimensions, line)
    return found


def lef_text(path, what="LEF"):
    """A LEF file's text with its comments blanked, so that line numbers still hold."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(path, f"cannot read the {what} text ({getattr(error, 'strerror', None) or error})") from None
    return re.sub(r"#[^\n]*", "", text)


def defined_layers(text):
    return {match[1] for match in LAYER_DEFINITION.finditer(MACRO.sub("", text))}


def undefined_layers(text, defined):
    """[(line, macro, layer)] of each LAYER that a macro uses and no LEF defines."""
    found = []
    for macro in MACRO.finditer(text):
        for use in LAYER_USE.finditer(macro[2]):
            if use[1] not in defined:
                found.append((text.count("\n", 0, macro.start(2) + use.start()) + 1, macro[1], use[1]))
    return found


@dataclass
class CellView:
    name: str
    gds_file: Path
    gds: db.Layout
    gds_cell: db.Cell
    lef_file: Path
    lef: db.Layout
    lef_cell: db.Cell
    macro: Macro
    template: object = field(repr=False, default=None)

    # GDS side
    def gds_layer(self, key):
        layer, datatype = self.template.layer(key)
        return self.gds.find_layer(layer, datatype)

    def gds_region(self, key):
        index = self.gds_layer(key)
        region = db.Region() if index is None else db.Region(self.gds_cell.begin_shapes_rec(index))
        return region

    def gds_texts(self, key):
        """[(string, x, y)] in dbu, from the whole hierarchy."""
        index = self.gds_layer(key)
        if index is None:
            return []
        found = []
        shapes = self.gds_cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found.append((text.string, text.x, text.y))
            shapes.next()
        return found

    def gds_boundary(self):
        region = self.gds_region("boundary")
        if region.is_empty():
            raise InputError(self.gds_file, f"cell {self.name} has no boundary on layer {self.template.layer('boundary')}")
        return region.bbox()

    def gds_pins(self, layer):
        """({net: merged region}, unlabelled region, [(net, net) in one shape]) for one pin layer."""
        pins = self.gds_region(f"{layer}_pin").merged()
        labels = self.gds_texts(f"{layer}_label")
        nets, unlabelled, clashes = {}, db.Region(), []
        for polygon in pins.each():
            inside = sorted({string for string, x, y in labels if polygon.inside(db.Point(x, y))})
            if not inside:
                unlabelled.insert(polygon)
                continue
            if len(inside) > 1:
                clashes.append(tuple(inside))
            nets.setdefault(inside[0], db.Region()).insert(polygon)
        return nets, unlabelled, clashes

    # LEF side
    def lef_region(self, layer, purpose):
        index = self.lef.find_layer(db.LayerInfo(f"{layer}.{purpose}"))
        return db.Region() if index is None else db.Region(self.lef_cell.begin_shapes_rec(index))

    def lef_pins(self, layer):
        """{pin: region} of one routing layer's PIN shapes."""
        index = self.lef.find_layer(db.LayerInfo(f"{layer}.PIN"))
        found = {}
        if index is None:
            return found
        for shape in self.lef_cell.shapes(index).each():
            name = shape.property(PIN_PROPERTY)
            if name is None:
                raise InputError(self.lef_file, f"macro {self.name} has a {layer} pin shape with no pin name", self.macro.line)
            found.setdefault(str(name), db.Region()).insert(shape.polygon)
        return found

    def lef_outline(self):
        index = self.lef.find_layer(db.LayerInfo("OUTLINE"))
        box = db.Region(self.lef_cell.shapes(index)).bbox() if index is not None else db.Box()
        if box.empty() or box.area() == 0:
            raise InputError(self.lef_file, f"macro {self.name} has no SIZE", self.macro.line)
        return box


@dataclass
class Library:
    manifest: object
    template: object
    cells: dict


def _lef_options(tech_lef):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.produce_lef_pins = True
    config.produce_obstructions = True
    config.produce_pin_props = True
    config.pin_property_name = PIN_PROPERTY
    config.lef_files = [str(tech_lef)]
    options.lefdef_config = config
    return options


def _read(layout, path, options=None):
    try:
        if options is None:
            layout.read(str(path))
        else:
            layout.read(str(path), options)
    except RuntimeError as error:
        message = str(error).removesuffix(" in Layout.read")
        line = re.search(r"line=(\d+)", message)
        raise InputError(path, message, int(line[1]) if line else None) from None


def load_library(manifest_path):
    manifest = load_manifest(manifest_path)
    template = manifest.template

    lef = db.Layout()
    options, facts, owners = _lef_options(manifest.tech_lef), {}, {}
    texts = {path: lef_text(path) for path in manifest.lef}
    defined = defined_layers(lef_text(manifest.tech_lef, "technology LEF"))
    for text in texts.values():
        defined |= defined_layers(text)
    for path in manifest.lef:
        before = {cell.name for cell in lef.each_cell()}
        _read(lef, path, options)
        text = texts[path]
        undefined = undefined_layers(text, defined)
        if undefined:
            line, macro, layer = undefined[0]
            raise InputError(path, f"macro {macro} uses LAYER {layer}, which neither the technology LEF "
                                   f"{manifest.tech_lef} nor any LEF of the manifest defines", line)
        for name, macro in macro_facts(text).items():
            if name in owners:
                raise InputError(path, f"macro {name} is also in {owners[name]}", macro.line)
            owners[name], facts[name] = path, macro
        if {cell.name for cell in lef.each_cell()} - before - set(facts):
            raise InputError(path, "the LEF reader found a macro that the text does not show")

    gds = {}
    for path in manifest.gds:
        layout = db.Layout()
        _read(layout, path)
        for cell in layout.each_cell():
            if cell.name in gds and cell.name in manifest.cells:
                raise InputError(path, f"cell {cell.name} is also in {gds[cell.name][0]}")
            gds.setdefault(cell.name, (path, layout, cell))

    cells = {}
    for name in manifest.cells:
        if name not in gds:
            raise InputError(manifest.path, f"no GDS of the manifest names cell {name}")
        lef_cell = lef.cell(name)
        if lef_cell is None or name not in facts:
            raise InputError(manifest.path, f"no LEF of the manifest has a macro {name}")
        gds_path, layout, cell = gds[name]
        cells[name] = CellView(name, gds_path, layout, cell, owners[name], lef, lef_cell, facts[name], template)
        cells[name].gds_boundary()
        cells[name].lef_outline()
    return Library(manifest, template, cells)
