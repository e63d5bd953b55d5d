"""Case families of the pin-access study, the cases they draw from fixed seeds, and the case cells they write."""

import random
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from studies.definitions import CaseError, read_definitions
from studies.definitions import number as _number
from studies.abutment.geometry import GRID, dbu, um

KINDS = ("narrow", "offtrack", "rail", "crowd", "split", "strap")
SIDES = ("left", "right", "below", "above")
ATTEMPTS = 200
PLACEMENTS = 400



@dataclass
class Rules:
    mcon: int
    enclosure: tuple
    met1_spacing: int
    li1_spacing: int
    via: int = None
    via_enclosure: tuple = None

    @property
    def half_cut(self):
        return self.mcon // 2

    @property
    def pad_short(self):
        """Half the met1 pad across its short side: half the cut and the smaller enclosure."""
        return self.half_cut + self.enclosure[0]

    @property
    def pad_long(self):
        return self.half_cut + self.enclosure[1]


@dataclass
class Family:
    name: str
    kind: str
    count: int
    seed: int
    clean: int
    violating: int
    cells: list
    layer: str = "met1"
    guard: bool = True
    axes: list = field(default_factory=lambda: ["x", "y"])
    sides: list = field(default_factory=lambda: list(SIDES))
    offset: tuple = None
    height: tuple = None
    bar: tuple = None
    width: tuple = None
    length: tuple = None
    ring: int = None
    ends: int = None


@dataclass
class Definitions:
    path: Path
    cells: list
    tap: str
    prefix: str
    spacing: int
    row_sites: int
    window: float
    rules: Rules
    families: list


@dataclass
class Case:
    name: str
    family: str
    kind: str
    intent: str
    value: float
    cell: str
    pin: str
    shapes: list
    obstructions: list
    labels: list
    detail: str
    layer: str = "li1"

    def as_dict(self):
        return asdict(self)


# definitions
def load_definitions(folder):
    path, data = read_definitions(folder)

    study = _table(data, "study", path)
    for key in ("cells", "tap", "prefix", "spacing", "row_sites", "window"):
        if key not in study:
            raise CaseError(f"{path}: [study] has no {key}")
    cells = study["cells"]
    if not (isinstance(cells, list) and cells and all(isinstance(name, str) for name in cells)):
        raise CaseError(f"{path}: [study] cells must be a list of cell names")
    if not isinstance(study["tap"], str) or not isinstance(study["prefix"], str):
        raise CaseError(f"{path}: [study] tap and prefix must be names")
    if not re.fullmatch(r"[a-z][a-z0-9_]*", study["prefix"]):
        raise CaseError(f"{path}: [study] prefix must be lower case letters, digits and underscores")
    for key in ("spacing", "row_sites"):
        if not isinstance(study[key], int) or isinstance(study[key], bool) or study[key] < 1:
            raise CaseError(f"{path}: [study] {key} must be a positive whole number")
    if not _number(study["window"]) or study["window"] <= 0:
        raise CaseError(f"{path}: [study] window must be a positive length")

    table = _table(data, "rules", path)
    for key in ("mcon", "met1_enclosure", "met1_spacing", "li1_spacing"):
        if key not in table:
            raise CaseError(f"{path}: [rules] has no {key}")
    enclosure = table["met1_enclosure"]
    if not (isinstance(enclosure, list) and len(enclosure) == 2 and all(_number(item) for item in enclosure)):
        raise CaseError(f"{path}: [rules] met1_enclosure must be [short side, long side]")
    for key in ("mcon", "met1_spacing", "li1_spacing"):
        if not _number(table[key]) or table[key] <= 0:
            raise CaseError(f"{path}: [rules] {key} must be a positive length")
    rules = Rules(dbu(table["mcon"]), tuple(sorted(dbu(item) for item in enclosure)), dbu(table["met1_spacing"]),
                  dbu(table["li1_spacing"]))
    # the via to met2, which only the strap families draw
    if "via" in table:
        if not _number(table["via"]) or table["via"] <= 0:
            raise CaseError(f"{path}: [rules] via must be a positive length")
        rules.via = dbu(table["via"])
    if "via_met1_enclosure" in table:
        enclosure = table["via_met1_enclosure"]
        if not (isinstance(enclosure, list) and len(enclosure) == 2 and all(_number(item) for item in enclosure)):
            raise CaseError(f"{path}: [rules] via_met1_enclosure must be [short side, long side]")
        rules.via_enclosure = tuple(sorted(dbu(item) for item in enclosure))

    entries = data.get("family")
    if not (isinstance(entries, list) and entries):
        raise CaseError(f"{path}: no [[family]] entries")
    families, names = [], set()
    for index, entry in enumerate(entries, 1):
        family = _family(path, index, entry, cells)
        if family.kind == "strap" and (rules.via is None or rules.via_enclosure is None):
            raise CaseError(f"{path}: family {family.name} needs [rules] via and via_met1_enclosure")
        if family.name in names:
            raise CaseError(f"{path}: family {family.name} is defined twice")
        names.add(family.name)
        families.append(family)
    return Definitions(path, cells, study["tap"], study["prefix"], study["spacing"], study["row_sites"],
                       float(study["window"]), rules, families)


def _table(data, name, path):
    table = data.get(name)
    if not isinstance(table, dict):
        raise CaseError(f"{path}: no [{name}] table")
    return table



def _family(path, index, entry, cells):
    where = f"{path}: family {entry.get('name', index) if isinstance(entry, dict) else index}"
    if not isinstance(entry, dict):
        raise CaseError(f"{where} is not a table")
    for key in ("name", "kind", "count", "seed", "clean", "violating"):
        if key not in entry:
            raise CaseError(f"{where} has no {key}")
    known = {"name", "kind", "count", "seed", "clean", "violating", "cells", "layer", "guard", "axes", "sides",
             "offset", "height", "bar", "width", "length", "ring", "ends"}
    unknown = sorted(set(entry) - known)
    if unknown:
        raise CaseError(f"{where}: unknown keys {', '.join(unknown)}")
    if not (isinstance(entry["name"], str) and re.fullmatch(r"[a-z][a-z0-9_]*", entry["name"])):
        raise CaseError(f"{where}: name must be lower case letters, digits and underscores")
    if entry["kind"] not in KINDS:
        raise CaseError(f"{where}: kind {entry['kind']!r} is not one of {', '.join(KINDS)}")
    if not isinstance(entry["count"], int) or isinstance(entry["count"], bool) or entry["count"] < 2 \
            or entry["count"] % 2:
        raise CaseError(f"{where}: count must be a positive even number, half clean and half violating")
    if not isinstance(entry["seed"], int) or isinstance(entry["seed"], bool):
        raise CaseError(f"{where}: seed must be a whole number")
    for key in ("clean", "violating"):
        if not _number(entry[key]) or entry[key] <= 0:
            raise CaseError(f"{where}: {key} must be a positive length")

    family = Family(entry["name"], entry["kind"], entry["count"], entry["seed"], dbu(entry["clean"]),
                    dbu(entry["violating"]), entry.get("cells", cells))
    if not (isinstance(family.cells, list) and family.cells and all(name in cells for name in family.cells)):
        raise CaseError(f"{where}: cells must be a list of the study's cells")
    if "layer" in entry:
        if entry["layer"] not in ("li1", "met1"):
            raise CaseError(f"{where}: layer must be li1 or met1")
        family.layer = entry["layer"]
    if "guard" in entry:
        if not isinstance(entry["guard"], bool):
            raise CaseError(f"{where}: guard must be true or false")
        family.guard = entry["guard"]
    for key, allowed in (("axes", ("x", "y")), ("sides", SIDES)):
        if key in entry:
            value = entry[key]
            if not (isinstance(value, list) and value and all(item in allowed for item in value)):
                raise CaseError(f"{where}: {key} must be a list of {', '.join(allowed)}")
            setattr(family, key, value)
    for key in ("offset", "height", "bar", "width", "length"):
        if key in entry:
            value = entry[key]
            if not (isinstance(value, list) and len(value) == 2 and all(_number(item) and item > 0 for item in value)):
                raise CaseError(f"{where}: {key} must be a pair of positive lengths")
            setattr(family, key, tuple(dbu(item) for item in value))
    for key in ("ring", "ends"):
        if key in entry:
            if not _number(entry[key]) or entry[key] <= 0:
                raise CaseError(f"{where}: {key} must be a positive length")
            setattr(family, key, dbu(entry[key]))
    need = {"offtrack": ("offset",), "rail": ("height",), "crowd": ("bar",),
            "strap": ("width", "length", "ring", "ends")}.get(family.kind, ())
    for key in need:
        if getattr(family, key) is None:
            raise CaseError(f"{where}: a {family.kind} family needs {key}")
    return family


# built cells
RECT = re.compile(r"^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", re.M)


def lef_pins(text, where):
    """{pin: (use, {layer: [Box in dbu]})} of the one macro in a LEF text."""
    pins = {}
    for match in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1\n", text, re.M | re.S):
        use = re.search(r"^\s*USE\s+(\S+)\s*;", match[2], re.M)
        layers, layer = {}, None
        for line in match[2].splitlines():
            found = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
            if found:
                layer = found[1]
                continue
            rect = RECT.match(line)
            if rect:
                if layer is None:
                    raise CaseError(f"{where}: pin {match[1]} has a RECT before any LAYER")
                try:
                    box = db.Box(*(dbu(float(value)) for value in rect.groups()))
                except ValueError:
                    raise CaseError(f"{where}: pin {match[1]} has a RECT that is not four numbers") from None
                layers.setdefault(layer, []).append(box)
        pins[match[1]] = (use[1] if use else None, layers)
    return pins


class Cell:
    """One built cell: its LEF text and pins, and its li1 and met1 from the GDS, in dbu."""

    def __init__(self, name, gds_path, lef_path, template):
        self.name = name
        self.gds_path, self.lef_path = Path(gds_path), Path(lef_path)
        for path in (self.gds_path, self.lef_path):
            if not path.is_file():
                raise CaseError(f"{path} is missing (make cells builds it)")
        self.lef = self.lef_path.read_text()
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", self.lef, re.M)
        if size is None or f"MACRO {name}\n" not in self.lef:
            raise CaseError(f"{self.lef_path}: no macro {name} with a SIZE")
        self.width, self.height = dbu(float(size[1])), dbu(float(size[2]))
        self.pins = {pin: layers.get("li1", []) for pin, (use, layers) in lef_pins(self.lef, self.lef_path).items()
                     if use == "SIGNAL"}
        if not self.pins or not all(self.pins.values()):
            raise CaseError(f"{self.lef_path}: {name} has no signal pin on li1")

        layout = db.Layout()
        try:
            layout.read(str(self.gds_path))
        except RuntimeError as error:
            raise CaseError(f"{self.gds_path}: {error}") from None
        if layout.cell(name) is None:
            raise CaseError(f"{self.gds_path} holds no cell {name}")
        self.layers = {key: tuple(value) for key, value in template["layers"].items()}

        def region(key):
            index = layout.find_layer(*self.layers[key])
            return db.Region() if index is None else db.Region(layout.cell(name).begin_shapes_rec(index)).merged()

        self.li1, self.met1 = region("li1"), region("met1")
        self.labels = {}
        index = layout.find_layer(*self.layers["li1_label"])
        if index is not None:
            for shape in layout.cell(name).shapes(index).each():
                if shape.is_text() and shape.text.string in self.pins:
                    self.labels[shape.text.string] = (shape.text.x, shape.text.y)
        missing = sorted(set(self.pins) - set(self.labels))
        if missing:
            raise CaseError(f"{self.gds_path}: no label for pin {', '.join(missing)} of {name}")

    def pin_region(self, pin):
        return db.Region(self.pins[pin]).merged()

    def others(self, pin):
        """li1 of every other net, which a new shape must clear."""
        return (self.li1 - self.pin_region(pin)).merged()


# geometry
def _grid(value):
    return int(round(value / GRID)) * GRID


def _clear(shapes, others, spacing):
    """No shape of others within spacing (Euclidean) of shapes, touching included."""
    if shapes.is_empty() or others.is_empty():
        return True
    if not shapes.interacting(others).is_empty():
        return False
    return shapes.separation_check(others, spacing, False, db.Metrics.Euclidian).is_empty()


def _box(values):
    return [um(values.left), um(values.bottom), um(values.right), um(values.top)]


class Generator:
    """Draws every family's cases; lengths stay in database units (1 nm) until a case is recorded."""

    def __init__(self, definitions, gds_folder, lef_folder, template):
        self.definitions, self.rules = definitions, definitions.rules
        self.cells = {name: Cell(name, Path(gds_folder) / f"{name}.gds", Path(lef_folder) / f"{name}.lef", template)
                      for name in definitions.cells}
        tracks, rails, margin = template["tracks"], template["rails"], template["edge_margin"]
        self.x_pitch, self.x_offset = dbu(tracks["vertical_pitch"]), dbu(tracks["vertical_offset"])
        self.y_pitch, self.y_offset = dbu(tracks["horizontal_pitch"]), dbu(tracks["horizontal_offset"])
        # a landing on track 1 or 10 clears the rail only with its pad turned along x, so stubs keep off them
        self.y_tracks = [self.y_offset + track * self.y_pitch for track in tracks["pin_tracks"]
                         if track not in tracks["pad_along_x_tracks"]]
        self.pin_y_tracks = [self.y_offset + track * self.y_pitch for track in tracks["pin_tracks"]]
        self.rail_half = dbu(rails["met1_width"]) // 2
        self.margin = {"li1": dbu(margin["li1"]), "met1": dbu(margin["met1"])}

    def cases(self):
        found, number = [], 0
        for family in self.definitions.families:
            rng = random.Random(family.seed)
            draw = getattr(self, f"_draw_{family.kind}")
            for index in range(family.count):
                # the strap family changes its width every pair of cases
                self.pair = index // 2
                number += 1
                intent = "clean" if index % 2 == 0 else "violating"
                name = f"{self.definitions.prefix}{number:03d}"
                for _ in range(ATTEMPTS):
                    cell = self.cells[rng.choice(family.cells)]
                    pin = rng.choice(sorted(cell.pins))
                    case = draw(family, rng, cell, pin, intent, name)
                    if case is not None:
                        found.append(case)
                        break
                else:
                    raise CaseError(f"{self.definitions.path}: family {family.name} could not place case {name} "
                                    f"in {ATTEMPTS} draws; its cells leave no room for the edit")
        return found

    # helpers
    def _value(self, family, intent):
        return family.clean if intent == "clean" else family.violating

    def _x_tracks(self, cell):
        return list(range(self.x_offset, cell.width, self.x_pitch))

    def _inside(self, cell, box, layer):
        margin = self.margin[layer]
        return box.left >= margin and box.right <= cell.width - margin and box.bottom >= 0 and box.top <= cell.height

    def _fits_li1(self, cell, pin, shapes, extra=None):
        """New li1 keeps li1 spacing from every other net of the cell (and from extra) and the side margins."""
        shapes = shapes if isinstance(shapes, list) else [shapes]
        if not all(self._inside(cell, box, "li1") for box in shapes):
            return False
        others = cell.others(pin) if extra is None else (cell.others(pin) + extra).merged()
        return _clear(db.Region(shapes), others, self.rules.li1_spacing)

    def _bar_fits(self, cell, pin, bar):
        """A met1 bar clears the rails and lies far enough from every other pin that no landing of theirs is lost."""
        if not self._inside(cell, bar, "met1"):
            return False
        if not _clear(db.Region(bar), cell.met1, self.rules.met1_spacing):
            return False
        reach = self.rules.pad_long - self.rules.half_cut + self.rules.met1_spacing
        for other in cell.pins:
            if other != pin and not _clear(db.Region(bar), cell.pin_region(other), reach):
                return False
        return True

    def _crossings(self, cell, box):
        """Track crossings whose landing lies inside box."""
        half = self.rules.half_cut
        return [(x, y) for x in self._x_tracks(cell) for y in self.y_tracks
                if box.left <= x - half and x + half <= box.right and box.bottom <= y - half and y + half <= box.top]

    def _others_keep(self, cell, pin, shapes):
        """Every other signal pin keeps an on-track landing that no landing on the new shapes can crowd.

        Two cuts this far apart leave their pads met1 spacing apart, whichever way each pad is turned.
        """
        reach = 2 * (self.rules.pad_long - self.rules.half_cut) + self.rules.met1_spacing
        half, new = self.rules.half_cut, db.Region(shapes)
        for other in cell.pins:
            if other == pin:
                continue
            region = cell.pin_region(other)
            cuts = (db.Region(db.Box(x - half, y - half, x + half, y + half))
                    for x in self._x_tracks(cell) for y in self.pin_y_tracks)
            if not any((cut - region).is_empty() and _clear(cut, new, reach) for cut in cuts):
                return False
        return True

    def _case(self, family, name, intent, cell, pin, value, shapes, obstructions, detail, labels=None, layer="li1"):
        shapes = shapes if isinstance(shapes, list) else [shapes]
        if not self._others_keep(cell, pin, shapes):
            return None
        if labels is None:
            labels = [(_grid(box.center().x), _grid(box.center().y)) for box in shapes]
        return Case(name, family.name, family.kind, intent, um(value), cell.name, pin, [_box(box) for box in shapes],
                    [{"layer": layer, "box": _box(box)} for layer, box in obstructions],
                    [[um(x), um(y)] for x, y in labels], detail, layer)

    def _widest(self, cell, pin):
        return max(cell.pins[pin], key=lambda box: (box.area(), box.left, box.bottom))

    # a landing column or row on the pin's own track, cut to the drawn width
    def _draw_narrow(self, family, rng, cell, pin, intent, name):
        value = self._value(family, intent)
        old = self._widest(cell, pin)
        axes = [axis for axis in family.axes if (old.width() if axis == "x" else old.height()) > family.clean]
        if not axes:
            return None
        axis = rng.choice(axes)
        half = self.rules.half_cut
        label_x, label_y = cell.labels[pin]
        if axis == "x":
            tracks = [x for x in self._x_tracks(cell) if old.left <= x - half and x + half <= old.right]
            if not tracks:
                return None
            track = rng.choice(tracks)
            box = db.Box(track - half, old.bottom, track - half + value, old.top)
            label = (track, label_y if old.bottom <= label_y <= old.top else _grid(old.center().y))
            detail = f"column {um(value):.3f} um wide from x = {um(box.left):.3f} on track x = {um(track):.3f}"
        else:
            tracks = [y for y in self.y_tracks if old.bottom <= y - half and y + half <= old.top]
            if not tracks:
                return None
            track = rng.choice(tracks)
            box = db.Box(old.left, track - half, old.right, track - half + value)
            label = (label_x, track)
            detail = f"row {um(value):.3f} um high from y = {um(box.bottom):.3f} on track y = {um(track):.3f}"
        if not self._fits_li1(cell, pin, box):
            return None
        return self._case(family, name, intent, cell, pin, value, box, [], detail, [label])

    # a landing column moved off its track
    def _draw_offtrack(self, family, rng, cell, pin, intent, name):
        value = self._value(family, intent)
        old = self._widest(cell, pin)
        label_x, label_y = cell.labels[pin]
        shift = _grid(rng.uniform(*family.offset)) * rng.choice((-1, 1))
        centre = label_x + shift
        box = db.Box(centre - self.rules.half_cut, old.bottom, centre - self.rules.half_cut + value, old.top)
        if not self._fits_li1(cell, pin, box):
            return None
        detail = f"column {um(value):.3f} um wide, its centre {um(shift):+.3f} um off track x = {um(label_x):.3f}"
        return self._case(family, name, intent, cell, pin, value, box, [], detail, [(centre, label_y)])

    # a stub whose best landing comes the drawn distance from a rail
    def _draw_rail(self, family, rng, cell, pin, intent, name):
        value = self._value(family, intent)
        old = self._widest(cell, pin)
        reach = value + self.rules.pad_short + self.rules.half_cut
        height = _grid(rng.uniform(*family.height))
        width = max(self.rules.mcon, min(old.width(), 2 * self.rules.mcon))
        rail = rng.choice(("VGND", "VPWR"))
        if rail == "VGND":
            top = self.rail_half + reach
            bottom = top - height
        else:
            bottom = cell.height - self.rail_half - reach
            top = bottom + height
        spacing = self.rules.li1_spacing
        starts = list(range(_grid(old.left - width), old.right + 1, GRID)) + \
            list(range(0, cell.width - width + 1, GRID))
        rng.shuffle(starts)
        for left in starts[:PLACEMENTS]:
            stub = db.Box(left, bottom, left + width, top)
            if not self._fits_li1(cell, pin, stub):
                continue
            obstructions = []
            if family.guard:
                # li1 at its own spacing beyond the stub's far edge, where the router would otherwise land
                # on the next track with the via hanging past the stub
                if rail == "VGND":
                    guard = db.Box(left - spacing, top + spacing, left + width + spacing, top + 2 * spacing)
                else:
                    guard = db.Box(left - spacing, bottom - 2 * spacing, left + width + spacing, bottom - spacing)
                if not self._fits_li1(cell, pin, guard, db.Region(stub)):
                    continue
                obstructions.append(("li1", guard))
            detail = (f"stub {um(width):.3f} x {um(height):.3f} um at x = {um(left):.3f}, its best landing's pad "
                      f"{um(value):.3f} um from the {rail} rail" + (", li1 guard beyond it" if family.guard else ""))
            return self._case(family, name, intent, cell, pin, value, stub, obstructions, detail)
        return None

    # a stub at a track crossing with an obstruction the drawn distance from its landing
    def _draw_crowd(self, family, rng, cell, pin, intent, name):
        value = self._value(family, intent)
        old = self._widest(cell, pin)
        crossings = self._crossings(cell, old)
        if not crossings:
            return None
        x, y = rng.choice(crossings)
        half, spacing = self.rules.half_cut, self.rules.li1_spacing
        stub = db.Box(x - half, y - half, x + half, y + half)
        side = rng.choice(family.sides)
        thickness, length = family.bar
        if family.layer == "met1":
            near = self.rules.pad_short + value
            low_x, high_x = self.margin["met1"], cell.width - self.margin["met1"]
            low_y = self.rail_half + self.rules.met1_spacing
            high_y = cell.height - low_y
        else:
            near = half + value
            low_x, high_x = self.margin["li1"], cell.width - self.margin["li1"]
            low_y, high_y = 0, cell.height
        span = length // 2
        bar = {
            "left": db.Box(x - near - thickness, max(low_y, y - span), x - near, min(high_y, y + span)),
            "right": db.Box(x + near, max(low_y, y - span), x + near + thickness, min(high_y, y + span)),
            "below": db.Box(max(low_x, x - span), y - near - thickness, min(high_x, x + span), y - near),
            "above": db.Box(max(low_x, x - span), y + near, min(high_x, x + span), y + near + thickness),
        }[side]
        if not self._fits_li1(cell, pin, stub):
            return None
        obstructions = [(family.layer, bar)]
        if family.layer == "met1":
            if not self._bar_fits(cell, pin, bar):
                return None
        elif not self._fits_li1(cell, pin, bar) or not _clear(db.Region(bar), db.Region(stub), value):
            return None
        if family.guard:
            # li1 at its own spacing on the far side, so the router cannot slide the landing off the stub
            # onto the next half-track, away from the obstruction
            guard = {
                "left": db.Box(stub.right + spacing, stub.bottom - spacing, stub.right + 2 * spacing,
                               stub.top + spacing),
                "right": db.Box(stub.left - 2 * spacing, stub.bottom - spacing, stub.left - spacing,
                                stub.top + spacing),
                "below": db.Box(stub.left - spacing, stub.top + spacing, stub.right + spacing, stub.top + 2 * spacing),
                "above": db.Box(stub.left - spacing, stub.bottom - 2 * spacing, stub.right + spacing,
                                stub.bottom - spacing),
            }[side]
            extra = db.Region(stub) + (db.Region(bar) if family.layer == "li1" else db.Region())
            if not self._fits_li1(cell, pin, guard, extra):
                return None
            obstructions.append(("li1", guard))
        what = "pad" if family.layer == "met1" else "stub"
        detail = (f"stub at ({um(x):.3f}, {um(y):.3f}), {family.layer} bar {side} it {um(value):.3f} um from the "
                  f"landing's {what}" + (", li1 guard opposite" if family.guard else ""))
        return self._case(family, name, intent, cell, pin, value, stub, obstructions, detail, [(x, y)])

    # two pieces at li1 spacing, the larger of the drawn width
    def _draw_split(self, family, rng, cell, pin, intent, name):
        value = self._value(family, intent)
        narrow = family.violating
        old = self._widest(cell, pin)
        gap = self.rules.li1_spacing
        half = self.rules.half_cut
        axes = [axis for axis in family.axes if (old.width() if axis == "x" else old.height()) >= value + gap + narrow]
        if not axes:
            return None
        axis = rng.choice(axes)
        total = value + gap + narrow
        if axis == "x":
            start = old.left + _grid(rng.uniform(0, old.width() - total))
            sizes = [value, narrow] if rng.random() < 0.5 else [narrow, value]
            first = db.Box(start, old.bottom, start + sizes[0], old.top)
            second = db.Box(first.right + gap, old.bottom, first.right + gap + sizes[1], old.top)
        else:
            tracks = [y for y in self.y_tracks if old.bottom <= y - half and y - half + value <= old.top]
            rng.shuffle(tracks)
            first = second = None
            for track in tracks:
                wide = db.Box(old.left, track - half, old.right, track - half + value)
                above = db.Box(old.left, wide.top + gap, old.right, wide.top + gap + narrow)
                below = db.Box(old.left, wide.bottom - gap - narrow, old.right, wide.bottom - gap)
                room = [box for box in (above, below) if old.bottom <= box.bottom and box.top <= old.top]
                if room:
                    first, second = wide, rng.choice(room)
                    break
            if first is None:
                return None
        pieces = sorted([first, second], key=lambda box: (box.left, box.bottom))
        if not self._fits_li1(cell, pin, pieces[0]) or not self._fits_li1(cell, pin, pieces[1]):
            return None
        size = lambda box: um(box.width() if axis == "x" else box.height())
        detail = (f"split across {axis} into pieces {size(pieces[0]):.3f} and {size(pieces[1]):.3f} um, "
                  f"{um(gap):.3f} um apart")
        return self._case(family, name, intent, cell, pin, value, pieces, [], detail)

    # a met1 strap in place of the pin, in a met1 ring the drawn distance from the via's met1
    def _draw_strap(self, family, rng, cell, pin, intent, name):
        value = self._value(family, intent)
        width = family.width[self.pair % 2]
        across = self.rules.via + 2 * self.rules.via_enclosure[0]
        thickness = family.ring
        track = rng.choice(self.pin_y_tracks)

        # A narrow strap is centred on its track, so that the via's met1 reaches past both sides.
        # A wide one starts where the via's met1 does, so that the met1 fits with 5 nm to spare.
        pad = (track - across // 2, track + across // 2)
        bottom = _grid(track - width / 2) if width < across else pad[0]
        top = bottom + width
        inner = (min(bottom, pad[0]) - value, max(top, pad[1]) + value)

        # The ring is closed, so that no met1 wire can reach the strap, and its ends stand close
        # enough that the router's pin access cannot leave the strap on met1 along its track.
        length = _grid(rng.uniform(*family.length))
        end = family.ends
        margin = self.margin["met1"]
        reach = margin + thickness + end
        starts = list(range(reach, cell.width - reach - length + 1, GRID))
        rng.shuffle(starts)
        for left in starts[:PLACEMENTS]:
            strap = db.Box(left, bottom, left + length, top)
            outer = (left - end - thickness, left + length + end + thickness)
            ring = [db.Box(outer[0], inner[0] - thickness, outer[1], inner[0]),
                    db.Box(outer[0], inner[1], outer[1], inner[1] + thickness),
                    db.Box(outer[0], inner[0], outer[0] + thickness, inner[1]),
                    db.Box(outer[1] - thickness, inner[0], outer[1], inner[1])]
            if not all(self._bar_fits(cell, pin, box) for box in [strap] + ring):
                continue
            reference = "via's met1" if width < across else "strap"
            detail = (f"met1 strap {um(width):.3f} x {um(length):.3f} um at x = {um(left):.3f} on track y = "
                      f"{um(track):.3f}, in a met1 ring {um(value):.3f} um from the {reference}")
            label = (_grid((strap.left + strap.right) / 2), track)
            return self._case(family, name, intent, cell, pin, value, strap, [("met1", box) for box in ring], detail,
                              [label], layer="met1")
        return None


def generate(definitions, gds_folder, lef_folder, template):
    return Generator(definitions, gds_folder, lef_folder, template).cases()


# case cells
def write_gds(case, cell, path):
    """The built cell renamed, with the pin's li1 and label replaced by its new shapes and the obstructions added."""
    layout = db.Layout()
    layout.read(str(cell.gds_path))
    top = layout.cell(cell.name)
    top.name = case.name
    top.flatten(-1, True)
    layers = cell.layers
    index = {key: layout.layer(*layers[key])
             for key in ("li1", "li1_pin", "li1_label", "met1", "met1_pin", "met1_label")}
    old = cell.pin_region(case.pin)
    new = db.Region([db.Box(*(dbu(value) for value in box)) for box in case.shapes])
    for key in ("li1", "li1_pin"):
        region = (db.Region(top.shapes(index[key])) - old + (new if case.layer == "li1" else db.Region())).merged()
        top.shapes(index[key]).clear()
        top.shapes(index[key]).insert(region)
    if case.layer == "met1":
        for key in ("met1", "met1_pin"):
            top.shapes(index[key]).insert(new)
    labels = [shape.text.dup() for shape in top.shapes(index["li1_label"]).each() if shape.is_text()]
    top.shapes(index["li1_label"]).clear()
    for text in labels:
        if text.string != case.pin:
            top.shapes(index["li1_label"]).insert(text)
    for x, y in case.labels:
        top.shapes(index[f"{case.layer}_label"]).insert(db.Text(case.pin, dbu(x), dbu(y)))
    for item in case.obstructions:
        top.shapes(index[item["layer"]]).insert(db.Box(*(dbu(value) for value in item["box"])))
    layout.write(str(path))


def _rect(box):
    return "RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"


def write_lef(case, cell, path):
    """The built LEF renamed, with the pin's li1 RECTs replaced by its new shapes and the obstructions added to OBS."""
    text = cell.lef
    block = re.search(rf"^  PIN {re.escape(case.pin)}\n.*?^  END {re.escape(case.pin)}\n", text, re.M | re.S)
    lines, layer = [], None
    for line in block[0].splitlines():
        found = re.match(r"\s*LAYER\s+(\S+)\s*;", line)
        if found:
            layer = found[1]
            if layer == "li1":
                lines.append(line.replace("li1", case.layer))
                lines += [f"        {_rect(box)}" for box in case.shapes]
            else:
                lines.append(line)
            continue
        if RECT.match(line) and layer == "li1":
            continue
        lines.append(line)
    text = text.replace(block[0], "\n".join(lines) + "\n")

    if case.obstructions:
        added = []
        for item in case.obstructions:
            added += [f"      LAYER {item['layer']} ;", f"        {_rect(item['box'])}"]
        if "\n  OBS\n" in text:
            text = text.replace("\n  OBS\n", "\n  OBS\n" + "\n".join(added) + "\n", 1)
        else:
            text = text.replace(f"\nEND {cell.name}\n", "\n  OBS\n" + "\n".join(added) + f"\n  END\nEND {cell.name}\n")
    text = re.sub(rf"\b{re.escape(cell.name)}\b", case.name, text)
    text = re.sub(r"^# .*\n", f"# Pin-access study case {case.name}: {cell.name} pin {case.pin}, {case.detail}.\n",
                  text, count=1)
    Path(path).write_text(text)


def write_cells(cases, cells, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for case in cases:
        cell = cells[case.cell]
        write_gds(case, cell, folder / f"{case.name}.gds")
        write_lef(case, cell, folder / f"{case.name}.lef")
