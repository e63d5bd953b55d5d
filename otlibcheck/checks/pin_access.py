"""Pin access check: every signal pin takes at least one legal first via where the router looks for one."""

import math
import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..findings import Finding, InputError, NotApplicable
from ..rules import load_rules
from ..views import LAYER_DEFINITION, MACRO, lef_text, micron

CHECK = "pin_access"
RULES = ("landing",)

# failing landings named in a finding's reason
SHOWN = 3
SUPPLY_USES = ("POWER", "GROUND")

PIN = re.compile(r"^[ \t]*PIN[ \t]+(\S+)[ \t]*\n(.*?)^[ \t]*END[ \t]+\1\b", re.M | re.S)


# exact units
def in_dbu(value, dbu, where, key):
    steps = Fraction(repr(float(value))) / Fraction(repr(float(dbu)))
    if steps.denominator != 1:
        raise InputError(where, f"{key} {value:g} um is not a whole number of {dbu:g} um database units")
    return int(steps)


def lef_in_gds_units(view, region):
    if view.lef.dbu == view.gds.dbu:
        return region
    return region.transformed(db.ICplxTrans(view.lef.dbu / view.gds.dbu))


def boxes(region):
    """Merged shapes as boxes. The trapezoids of a Manhattan polygon are exactly its boxes."""
    found = []
    for polygon in region.merged().each():
        if polygon.is_box():
            found.append(polygon.bbox())
        else:
            found += [piece.bbox() for piece in polygon.decompose_trapezoids()]
    return found


def maximal_rectangles(polygon):
    """Every box inside a Manhattan polygon that no larger box inside it contains."""
    if polygon.is_box():
        return [polygon.bbox()]
    inside = db.Region(polygon)
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points += list(polygon.each_point_hole(hole))
    xs = sorted({point.x for point in points})
    ys = sorted({point.y for point in points})

    found = []
    for index, bottom in enumerate(ys):
        for top in ys[index + 1:]:
            band = db.Region(db.Box(xs[0], bottom, xs[-1], top))
            blocked = sorted((piece.bbox().left, piece.bbox().right) for piece in (band - inside).each())
            left = xs[0]
            for start, end in blocked + [(xs[-1], xs[-1])]:
                if start > left:
                    found.append(db.Box(left, bottom, start, top))
                left = max(left, end)
    return [box for box in found if not any(other != box and other.contains(box.p1) and other.contains(box.p2)
                                            for other in found)]


def box_distance_squared(first, second):
    dx = max(0, first.left - second.right, second.left - first.right)
    dy = max(0, first.bottom - second.top, second.bottom - first.top)
    return dx * dx + dy * dy


def overhang(box, region):
    """How far a box reaches outside a region: the deepest of the strips it leaves outside."""
    return max((min(piece.width(), piece.height()) for piece in boxes(db.Region(box) - region)), default=0)


# technology LEF
@dataclass
class TechLayer:
    name: str
    kind: str
    line: int
    direction: str = None
    width: float = None
    spacing: float = None
    enclosure: dict = field(default_factory=dict)
    pitch: tuple = None
    offset: tuple = None


def read_tech_lef(path):
    text = lef_text(path, "technology LEF")

    def number(value, line, what):
        try:
            return float(value)
        except ValueError:
            raise InputError(path, f"{what} {value!r} is not a number", line) from None

    layers = []
    for match in LAYER_DEFINITION.finditer(text):
        body, line = match[2], text.count("\n", 0, match.start()) + 1
        kind = re.search(r"^\s*TYPE\s+(\w+)\s*;", body, re.M)
        layer = TechLayer(match[1], kind[1].upper() if kind else None, line)
        direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", body, re.M)
        layer.direction = direction[1].upper() if direction else None
        width = re.search(r"^\s*WIDTH\s+(\S+)\s*;", body, re.M)
        if width:
            layer.width = number(width[1], line, f"{layer.name} WIDTH")
        # a plain SPACING, or else the narrowest row of the spacing table
        spacing = re.search(r"^\s*SPACING\s+(\S+)\s*;", body, re.M) \
            or re.search(r"\bSPACINGTABLE\s+PARALLELRUNLENGTH\b[^;]*?\bWIDTH\s+0\s+(\S+)", body)
        if spacing:
            layer.spacing = number(spacing[1], line, f"{layer.name} SPACING")
        # one value for both axes, or x then y
        for key in ("pitch", "offset"):
            found = re.search(rf"^\s*{key.upper()}\s+(\S+)(?:\s+(\S+))?\s*;", body, re.M)
            if found:
                values = [number(value, line, f"{layer.name} {key.upper()}") for value in found.groups() if value]
                setattr(layer, key, (values[0], values[-1]))
        for side, first, second in re.findall(r"^\s*ENCLOSURE\s+(BELOW|ABOVE)\s+(\S+)\s+(\S+)\s*;", body, re.M):
            layer.enclosure[side] = (number(first, line, f"{layer.name} ENCLOSURE"),
                                     number(second, line, f"{layer.name} ENCLOSURE"))
        layers.append(layer)
    if not layers:
        raise InputError(path, "the technology LEF has no LAYER")
    return layers


# the via above one pin layer
@dataclass
class Via:
    bottom: str
    cut: str
    top: str
    pad: str
    cut_width: int
    below: list
    above: list
    fixed_axis: int


def orientations(pair, dbu, where, key):
    """The two ways to lay an enclosure (a, b): long along x first, then long along y."""
    first, second = (in_dbu(value, dbu, where, key) for value in pair)
    small, large = sorted((first, second))
    return [(large, small)] if small == large else [(large, small), (small, large)]


class Kit:
    """Via shapes and tracks from the technology LEF, and spacings from the rule set where it has them."""

    def __init__(self, tech_lef, rules, grid, dbu):
        self.path = Path(tech_lef)
        self.layers = read_tech_lef(tech_lef)
        self.grid, self.dbu = grid, dbu
        self.spacing = {rule.layers[0]: (in_dbu(rule.value, dbu, rules.path, rule.name), rule.name)
                        for rule in rules.of("spacing")}
        self.routing = [layer.name for layer in self.layers if layer.kind == "ROUTING"]
        first = self.above(grid.pin_layer)
        if first is None:
            raise InputError(self.path, f"the technology LEF has no via above {grid.pin_layer}")
        self.pad = first[1].name
        self.vias, self.rules = {}, {}
        pad_via = self.via(self.pad)

        # the template's tracks serve the pin layer, the pad layer and the layer above the pad
        self.template_layers = {grid.pin_layer, self.pad} | ({pad_via.top} if pad_via else set())
        self.first_layers = [name for via in (self.via(grid.pin_layer), pad_via) if via
                             for name in (via.cut, via.top)]

    def layer(self, name):
        for layer in self.layers:
            if layer.name == name:
                return layer
        raise InputError(self.path, f"the technology LEF has no layer {name}")

    def above(self, name):
        """(cut, routing layer) over a routing layer, in the LEF's layer order, or None over the top one."""
        names = [layer.name for layer in self.layers]
        if name not in names:
            raise InputError(self.path, f"the technology LEF has no layer {name}")
        rest = self.layers[names.index(name) + 1:]
        cut = next((layer for layer in rest if layer.kind == "CUT"), None)
        if cut is None:
            return None
        top = next((layer for layer in rest[rest.index(cut) + 1:] if layer.kind == "ROUTING"), None)
        return None if top is None else (cut, top)

    def via(self, bottom):
        """The via that lands on a routing layer, or None where no via lies above it."""
        if bottom in self.vias:
            return self.vias[bottom]
        found = self.above(bottom)
        if found is None:
            self.vias[bottom] = None
            return None
        cut, top = found
        for side in ("BELOW", "ABOVE"):
            if side not in cut.enclosure:
                raise InputError(self.path, f"layer {cut.name} has no ENCLOSURE {side}", cut.line)
        if cut.width is None:
            raise InputError(self.path, f"layer {cut.name} has no WIDTH", cut.line)
        if top.direction not in ("HORIZONTAL", "VERTICAL"):
            raise InputError(self.path, f"layer {top.name} has no DIRECTION", top.line)
        where = f"{self.path} layer {cut.name}"
        self.vias[bottom] = Via(bottom, cut.name, top.name, self.pad,
                                in_dbu(cut.width, self.dbu, self.path, f"{cut.name} WIDTH"),
                                orientations(cut.enclosure["BELOW"], self.dbu, where, "ENCLOSURE BELOW"),
                                orientations(cut.enclosure["ABOVE"], self.dbu, where, "ENCLOSURE ABOVE"),
                                1 if top.direction == "HORIZONTAL" else 0)
        return self.vias[bottom]

    def rule(self, name):
        """(spacing in dbu, rule name) of one layer."""
        if name not in self.rules:
            if name in self.spacing:
                self.rules[name] = self.spacing[name]
            else:
                layer = self.layer(name)
                if layer.spacing is None:
                    raise InputError(self.path, f"layer {name} has no SPACING", layer.line)
                self.rules[name] = (in_dbu(layer.spacing, self.dbu, self.path, f"{name} SPACING"), f"{name} SPACING")
        return self.rules[name]

    def tracks(self, name, axis):
        """(pitch, offset) of a layer's tracks along one axis, from the template or else the technology LEF."""
        if name in self.template_layers:
            return self.grid.tracks[axis]
        layer = self.layer(name)
        if layer.pitch is None or layer.offset is None:
            raise InputError(self.path, f"layer {name} has no PITCH and OFFSET", layer.line)
        return (in_dbu(layer.pitch[axis], self.dbu, self.path, f"{name} PITCH"),
                in_dbu(layer.offset[axis], self.dbu, self.path, f"{name} OFFSET"))


# template values
class Grid:
    def __init__(self, template, dbu):
        where = template.path

        def length(key, zero=False):
            return in_dbu(template.number(key, zero), dbu, where, key)

        self.step = length("manufacturing_grid")
        # pitch and offset of the tracks that fix x (vertical tracks) and y (horizontal tracks)
        self.tracks = ((length("tracks.vertical_pitch"), length("tracks.vertical_offset", zero=True)),
                       (length("tracks.horizontal_pitch"), length("tracks.horizontal_offset", zero=True)))
        along_x = template.need("tracks.pad_along_x_tracks")
        if not isinstance(along_x, list) or not all(isinstance(track, int) and not isinstance(track, bool)
                                                    and track >= 0 for track in along_x):
            raise InputError(where, f"tracks.pad_along_x_tracks must be a list of track numbers, not {along_x!r}")
        self.along_x = set(along_x)
        for key in ("rails.power", "rails.ground", "pins.layer"):
            value = template.need(key)
            if not isinstance(value, str) or not value:
                raise InputError(where, f"{key} must be a name, not {value!r}")
        self.supplies = {template.need("rails.power"), template.need("rails.ground")}
        self.pin_layer = template.need("pins.layer")

    def on_track(self, axis, value):
        pitch, offset = self.tracks[axis]
        return (value - offset) % pitch == 0

    def track_number(self, axis, value):
        pitch, offset = self.tracks[axis]
        return (value - offset) // pitch

    def centre(self, low, high):
        # as the router does, rounded down to the manufacturing grid
        return (low + high) // 2 // self.step * self.step


def tracks_in(track, low, high):
    pitch, offset = track
    first, last = -((offset - low) // pitch), (high - offset) // pitch
    return [offset + k * pitch for k in range(first, last + 1)]


def half_tracks_in(track, low, high):
    pitch, offset = track
    return [value for value in ((2 * offset + (2 * k + 1) * pitch) // 2
                                for k in range(-((offset - low) // pitch) - 1, (high - offset) // pitch + 1))
            if low <= value <= high]


# one landing and why it fails
@dataclass
class Failure:
    kind: str
    text: str
    measured: float
    limit: int
    rule: str = None

    @property
    def shortfall(self):
        return self.limit - self.measured if self.kind == "spacing" else self.measured


@dataclass
class Landing:
    layer: str
    via: Via
    x: int
    y: int
    below: tuple
    above: tuple
    failures: list = field(default_factory=list)

    def box(self, enclosure=(0, 0)):
        half = self.via.cut_width // 2
        left, bottom = self.x - half, self.y - half
        width = self.via.cut_width
        return db.Box(left - enclosure[0], bottom - enclosure[1], left + width + enclosure[0],
                      bottom + width + enclosure[1])

    @property
    def pad_box(self):
        """The via's shape on the template's pad layer, or else on the pin's own layer."""
        return self.box(self.above if self.via.top == self.via.pad else self.below)

    @property
    def shortfall(self):
        return sum(failure.shortfall for failure in self.failures)

    @property
    def stop(self):
        return max(self.failures, key=lambda failure: failure.shortfall)


@dataclass
class Obstacle:
    box: db.Box
    name: str
    owners: frozenset = frozenset()


# one cell
class Cell:
    def __init__(self, view, grid, kit, pins):
        self.view, self.grid, self.kit = view, grid, kit
        self.dbu = view.gds.dbu
        self.outline = lef_in_gds_units(view, db.Region(view.lef_outline())).bbox()
        self.supplies = grid.supplies | {pin for pin, (use, layers) in pins.items() if use in SUPPLY_USES}

        # pin shapes on every routing layer, lowest first, in GDS units
        self.pins = {}
        for layer in kit.routing:
            for name, region in view.lef_pins(layer).items():
                self.pins.setdefault(name, {})[layer] = lef_in_gds_units(view, region).merged()
        self.lef_layers = {pin: layers for pin, (use, layers) in pins.items()}
        # a signal pin that the reader put on no routing layer still gets its verdict
        self.signals = sorted((set(self.pins) | set(pins)) - self.supplies)
        self.layer_obstacles = {}

    def obstacles(self, name):
        """What the router sees on one layer (OBS and the other pins), and the drawn shapes.

        The LEF leaves out the rail mcons, but DRC holds a landing to them all the same.
        """
        if name not in self.layer_obstacles:
            view = self.view
            found = [Obstacle(box, f"a {name} obstruction")
                     for box in boxes(lef_in_gds_units(view, view.lef_region(name, "OBS")))]
            lef_pins = {pin: lef_in_gds_units(view, region) for pin, region in view.lef_pins(name).items()}
            for pin, region in lef_pins.items():
                label = f"the {pin} rail" if pin in self.supplies else f"pin {pin}'s {name}"
                found += [Obstacle(box, label, frozenset({pin})) for box in boxes(region)]

            # each drawn shape is owned by the LEF pins whose shapes it touches
            for polygon in view.gds_region(name).merged().each():
                shape = db.Region(polygon)
                owners = frozenset(pin for pin, region in lef_pins.items() if not shape.interacting(region).is_empty())
                rails = sorted(owners & self.supplies)
                label = f"the {rails[0]} rail" if rails else f"a drawn {name} shape"
                found += [Obstacle(box, label, owners) for box in boxes(shape)]
            self.layer_obstacles[name] = found
        return self.layer_obstacles[name]

    # landings
    def landings(self, layer, region):
        via, grid, kit = self.kit.via(layer), self.grid, self.kit
        fixed = via.fixed_axis
        free = 1 - fixed
        seen = set()
        for rect in (rect for polygon in region.each() for rect in maximal_rectangles(polygon)):
            span = ((rect.left, rect.right), (rect.bottom, rect.top))

            # As the router does, only where the via's shape on the pin layer fits inside the rectangle.
            def enclosure_points(axis):
                low, high = span[axis]
                half = via.cut_width // 2
                return [point for enclosure in via.below
                        if via.cut_width + 2 * enclosure[0] <= rect.width()
                        and via.cut_width + 2 * enclosure[1] <= rect.height()
                        for point in (low + half + enclosure[axis], high - (via.cut_width - half) - enclosure[axis])]

            # the track that fixes the top pad first, then the router's off-track points
            low, high = span[fixed]
            fixed_points = (tracks_in(kit.tracks(via.top, fixed), low, high) + [grid.centre(low, high)]
                            + enclosure_points(fixed))
            low, high = span[free]
            track = kit.tracks(layer, free)
            free_points = (tracks_in(track, low, high) + half_tracks_in(track, low, high)
                           + [grid.centre(low, high)] + enclosure_points(free))
            for fixed_point in dict.fromkeys(fixed_points):
                for free_point in dict.fromkeys(free_points):
                    x, y = (free_point, fixed_point) if fixed == 1 else (fixed_point, free_point)
                    for below in via.below:
                        for above in via.above:
                            key = (x, y, below, above)
                            if key in seen:
                                continue
                            seen.add(key)
                            landing = Landing(layer, via, x, y, below, above)
                            if self.pad_allowed(landing):
                                yield landing

    def pad_allowed(self, landing):
        """The template asks for the pad's long enclosure along x on the tracks next to the rails."""
        via = landing.via
        if via.pad not in (via.bottom, via.top):
            return True
        enclosure = landing.below if via.bottom == via.pad else landing.above
        if enclosure[0] >= enclosure[1] or not self.grid.on_track(1, landing.y):
            return True
        return self.grid.track_number(1, landing.y) not in self.grid.along_x

    def judge(self, landing, pin, region):
        via, um = landing.via, self.um
        failures = landing.failures
        inner, outer = landing.box(landing.below), landing.box(landing.above)

        # The router also lands off the top layer's track, at the pin's centre and at its
        # enclosure points, and jogs from there, so an off-track landing is no failure.
        # An mcon has no li1 enclosure, so its cut must lie on the pin. A via with an enclosure
        # brings its own metal on the pin's layer, which may reach past the pin where it keeps
        # its spacing, as the router lands on the kit's met1 straps.
        if landing.below == (0, 0):
            reach = overhang(inner, region)
            if reach:
                failures.append(Failure("pin", f"the {via.cut} reaches {um(reach):g} um outside the pin", reach, 0))

        # the router keeps both pads of a pin's via inside the cell
        edge = self.outline
        beyond, name = max((max(edge.left - box.left, box.right - edge.right, edge.bottom - box.bottom,
                                box.top - edge.top), name) for box, name in ((inner, via.bottom), (outer, via.top)))
        if beyond > 0:
            failures.append(Failure("cell", f"the {name} pad reaches {um(beyond):g} um outside the cell", beyond, 0))

        # Only the part of the bottom pad beyond the pin is new metal. Within the pin it is the
        # pin's own shape, whose spacing is the cell's matter, and the router takes it as drawn.
        shapes = [(via.cut, [landing.box()], via.cut), (via.top, [outer], f"{via.top} pad")]
        if landing.below != (0, 0):
            shapes.append((via.bottom, boxes(db.Region(inner) - region), f"{via.bottom} pad beyond the pin"))
        for name, pieces, role in shapes:
            spacing, rule = self.kit.rule(name)
            nearest = None
            for obstacle in self.obstacles(name) if pieces else []:
                if pin in obstacle.owners or (name == via.cut and obstacle.box == pieces[0]):
                    continue
                squared = min(box_distance_squared(box, obstacle.box) for box in pieces)
                if squared < spacing * spacing and (nearest is None or squared < nearest[0]):
                    nearest = (squared, obstacle)
            if nearest is None:
                continue
            squared, obstacle = nearest
            distance = math.sqrt(squared)
            if squared == 0:
                text = f"the {role} meets {obstacle.name} ({rule} {um(spacing):g} um)"
            else:
                text = (f"the {role} is {um(distance):g} um from {obstacle.name}, "
                        f"{um(spacing - distance):g} um short of {rule} {um(spacing):g} um")
            failures.append(Failure("spacing", text, distance, spacing, rule))
        return not failures

    def um(self, value):
        return micron(value, self.dbu)

    # one pin
    def verdict(self, pin):
        """(the first legal landing or None, the failed landings in the order tried)."""
        failed = []
        for layer, region in self.pins.get(pin, {}).items():
            if self.kit.via(layer) is None:
                continue
            for landing in self.landings(layer, region):
                if self.judge(landing, pin, region):
                    return landing, failed
                failed.append(landing)
        return None, failed

    def unjudged(self, pin):
        """(layer, why) for each layer of the pin's LEF shapes that no via lands on."""
        kinds = {layer.name: layer.kind for layer in self.kit.layers}
        found = []
        for layer in dict.fromkeys(self.lef_layers.get(pin, []) + list(self.pins.get(pin, {}))):
            if layer not in kinds:
                found.append((layer, f"the technology LEF has no layer {layer}"))
            elif kinds[layer] != "ROUTING":
                found.append((layer, f"{layer} is no routing layer"))
            elif self.kit.via(layer) is None:
                found.append((layer, f"{layer} is the top routing layer, with no via above it"))
        return found

    def describe(self, landing):
        def along(box):
            return "x" if box.width() >= box.height() else "y"

        via = landing.via
        pads = ([(via.bottom, landing.box(landing.below))] if landing.below != (0, 0) else []) + \
            [(via.top, landing.box(landing.above))]
        text = " and ".join(f"the {name} pad along {along(box)}" for name, box in pads)
        return f"({self.um(landing.x):g}, {self.um(landing.y):g}) with {text}: " + \
            ", ".join(failure.text for failure in landing.failures)

    def finding(self, pin, failed):
        skipped = self.unjudged(pin)
        if not failed:
            why = " and ".join(text for layer, text in skipped) or "the LEF gives it no shape"
            return Finding(self.view.name, CHECK, "landing", f"pin {pin} was not judged, because {why}",
                           place=tuple(self.um(value) for value in (self.outline.left, self.outline.bottom,
                                                                    self.outline.right, self.outline.top)),
                           extra={"pin": pin, "tried": 0, "stopped_by": "not judged"})
        ranked = sorted(enumerate(failed), key=lambda item: (item[1].shortfall, item[0]))
        best = ranked[0][1]
        stop = best.stop
        reason = (f"pin {pin} has no legal {best.via.cut} landing on {best.layer} ({len(failed)} tried). "
                  f"The best is at {self.describe(best)}")
        others = [text for text in dict.fromkeys(self.describe(landing) for _, landing in ranked[1:])
                  if text != self.describe(best)][:SHOWN - 1]
        if others:
            reason += ". The next are at " + " and at ".join(others)
        for layer, why in skipped:
            reason += f". Its {layer} shapes were not judged, because {why}"
        pad = best.pad_box
        return Finding(self.view.name, CHECK, "landing", reason,
                       place=(self.um(pad.left), self.um(pad.bottom), self.um(pad.right), self.um(pad.top)),
                       measured=self.um(stop.measured), limit=self.um(stop.limit), layer=best.layer,
                       extra={"pin": pin, "tried": len(failed), "stopped_by": stop.rule or stop.kind})


def pin_facts(path, cache):
    """{macro: {pin: (its USE or None, the layers of its PORTs)}} from the text of one LEF file."""
    if path not in cache:
        text = lef_text(path)
        cache[path] = {}
        for macro in MACRO.finditer(text):
            pins = cache[path][macro[1]] = {}
            for pin in PIN.finditer(macro[2]):
                use = re.search(r"^\s*USE\s+(\w+)\s*;", pin[2], re.M)
                layers = list(dict.fromkeys(re.findall(r"^\s*LAYER\s+(\S+)", pin[2], re.M)))
                pins[pin[1]] = (use[1].upper() if use else None, layers)
    return cache[path]


def cells(library):
    """Each cell of the library, ready to judge its signal pins."""
    template = library.template
    views = list(library.cells.values())
    dbu = views[0].gds.dbu if views else 0.001
    grid = Grid(template, dbu)
    kit = Kit(library.manifest.tech_lef, load_rules(), grid, dbu)
    # the GDS layers of the first two vias, which every library's landings read
    for name in kit.first_layers:
        template.layer(name)

    found, cache = [], {}
    for view in views:
        if view.gds.dbu != dbu:
            raise InputError(view.gds_file, f"the database unit {view.gds.dbu:g} um differs from {dbu:g} um")
        macros = pin_facts(view.lef_file, cache)
        if view.name not in macros:
            raise InputError(view.lef_file, f"the LEF text has no macro {view.name}")
        found.append(Cell(view, grid, kit, macros[view.name]))
    return found


def verdicts(library):
    """{(cell, pin): None for a pin with a legal landing, else its finding}, for every signal pin."""
    found = {}
    for cell in cells(library):
        for pin in cell.signals:
            legal, failed = cell.verdict(pin)
            found[cell.view.name, pin] = None if legal else cell.finding(pin, failed)
    return found


def run(library):
    return [finding for finding in verdicts(library).values() if finding is not None]


def not_applicable(library):
    """The landing rule on a cell with no signal pin."""
    return [NotApplicable(cell.view.name, CHECK, "landing", "the cell has no signal pin")
            for cell in cells(library) if not cell.signals]
