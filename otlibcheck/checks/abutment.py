"""Abutment check: every ordered pair of row cells, in every flip, clean at the junction."""

import math
import multiprocessing
import time
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from ..findings import Finding, InputError, NotApplicable
from ..rules import DERIVED, load_rules

CHECK = "abutment"
RULES = ("placement", "spacing", "width", "notch", "enclosure", "extension", "short", "margin", "overlap")

# flips of a cell in a row: N as drawn, FN mirrored about its vertical centre line
FLIPS = ("N", "FN")

# every view is brought to this database unit
DBU = 0.001
INF = 1 << 29

# The Region stage reads shapes out to twice the interaction distance, so the
# clip edges that it cuts lie beyond every marker that it reports.
WINDOW = 2

# The profile stage stands a derived layer in for a superset drawn on one side.
COVER = {
    "regular_gate": "gate",
    "pfet_sd": "diff",
    "field_poly": "poly",
    "ndifftap": "difftap",
    "pdifftap": "difftap",
    "poly_licon": "licon",
    "difftap_licon": "licon",
}

# Derived layers that each cell forms from its own shapes before the merge. A
# neighbour's nwell over an n+ diffusion must still count as nwell at no
# distance from it, not take the diffusion away.
OWN = ("ndiff",)

# figures of the last run(), for the benchmark
statistics = {}


def um(value):
    return round(value * DBU, 6)


# geometry of one cell
@dataclass
class Cell:
    name: str
    box: db.Box
    layers: dict
    rails: dict


@dataclass
class Placed:
    """A cell's shapes near one junction, in the junction's frame."""

    cell: str
    flip: str
    layers: dict
    rails: dict
    sign: int = 0
    derived: dict = field(default_factory=dict)
    parts: tuple = ()

    def layer(self, name):
        if name in self.layers:
            return self.layers[name]
        if name not in self.derived:
            if name in OWN and self.parts:
                self.derived[name] = sum((part.layer(name) for part in self.parts), db.Region()).merged()
            else:
                self.derived[name] = derive(self.layer, name)
        return self.derived[name]

    def net(self, name, polygon):
        probe = db.Region(polygon)
        for net, region in self.rails.get(name, {}).items():
            if not region.interacting(probe).is_empty():
                return net
        return ""


def derive(get, name):
    """A derived layer of the rule set, from get(name) of the layers it is made of."""
    if name == "difftap":
        region = get("diff") + get("tap")
    elif name == "gate":
        region = get("poly") & get("diff")
    elif name == "regular_gate":
        region = get("gate").not_inside(get("lvtn"))
    elif name == "pfet_sd":
        region = (get("diff") & get("nwell")) - get("poly")
    elif name == "field_poly":
        region = get("poly") - get("diff")
    elif name == "poly_licon":
        region = get("licon") & get("poly")
    elif name == "difftap_licon":
        region = get("licon") & get("difftap")
    elif name == "ndifftap":
        region = get("difftap") & get("nsdm")
    elif name == "pdifftap":
        region = get("difftap") & get("psdm")
    elif name == "ndiff":
        region = (get("diff") & get("nsdm")) - get("nwell")
    else:
        raise KeyError(name)
    return region.merged()


class Geometry:
    """Drawn layers, rails and placements of the library's cells, each built once."""

    def __init__(self, rules, template):
        self.rules = rules
        self.template = template
        self.nets = (self.text(template, "rails.power"), self.text(template, "rails.ground"))
        self.reach = round(rules.interaction / DBU)
        self.cells = {}
        self.views = {}
        self.sides = {}
        self.alone = {}

        # the template's layer numbers must agree with the rule set's
        layers = template.need("layers")
        for name, number in rules.layers.items():
            if name in layers and template.layer(name) != number:
                raise InputError(template.path, f"layers.{name} is {list(template.layer(name))}, and the "
                                                f"{rules.kit} rule set has {list(number)}")

    @staticmethod
    def text(template, key):
        value = template.need(key)
        if not isinstance(value, str) or not value:
            raise InputError(template.path, f"{key} must be a net name, not {value!r}")
        return value

    def add(self, view, key=None):
        self.views[key or view.name] = view

    def cell(self, key):
        if key not in self.cells:
            self.cells[key] = self.build(self.views[key])
        return self.cells[key]

    def build(self, view):
        layout = view.gds
        scale = None if abs(layout.dbu - DBU) < 1e-12 else db.ICplxTrans(layout.dbu / DBU)

        def read(number):
            index = layout.find_layer(*number)
            region = db.Region() if index is None else db.Region(view.gds_cell.begin_shapes_rec(index))
            return (region if scale is None else region.transformed(scale)).merged()

        layers = {name: read(number) for name, number in self.rules.layers.items()}
        box = view.gds_boundary()
        if scale is not None:
            box = box.transformed(scale)

        # rails: shapes that hold a rail label, and whatever a via joins to them
        rails = {name: {net: db.Region() for net in self.nets} for name in self.rules.layers}
        for name, number in self.rules.labels.items():
            index = layout.find_layer(*number)
            if index is None:
                continue
            shapes = view.gds_cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text() and shape.text.string in self.nets:
                    point = (shapes.trans() * shape.text).trans.disp
                    if scale is not None:
                        point = scale * db.Point(point.x, point.y)
                    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                    rails[name][shape.text.string] += layers[name].interacting(probe)
                shapes.next()
        for _ in range(2):
            for via, (lower, upper) in self.rules.vias.items():
                for net in self.nets:
                    cuts = layers[via].interacting(rails[lower][net]) + layers[via].interacting(rails[upper][net])
                    rails[via][net] = cuts.merged()
                    rails[lower][net] = (rails[lower][net] + layers[lower].interacting(cuts)).merged()
                    rails[upper][net] = (rails[upper][net] + layers[upper].interacting(cuts)).merged()
        for net in self.nets:
            if all(rails[name][net].is_empty() for name in self.rules.labels):
                labels = ", ".join(f"{name} {number[0]}/{number[1]}" for name, number in self.rules.labels.items())
                raise InputError(view.gds_file, f"cell {view.name} has no {net} label on {labels}, so its rails "
                                                f"cannot be told from signal shapes")
        rails = {name: {net: region for net, region in nets.items() if not region.is_empty()}
                 for name, nets in rails.items()}
        return Cell(view.name, box, layers, {name: nets for name, nets in rails.items() if nets})

    def place(self, cell, trans, window, flip, sign):
        layers = {name: (region.transformed(trans) & window).merged() for name, region in cell.layers.items()}
        rails = {name: {net: (region.transformed(trans) & window).merged() for net, region in nets.items()}
                 for name, nets in cell.rails.items()}
        return Placed(cell.name, flip, layers, rails, sign)

    def side(self, key, flip, edge):
        """A cell whose right or left edge lies on the seam x = 0, its bottom edge at y = 0."""
        if (key, flip, edge) not in self.sides:
            cell = self.cell(key)
            box = cell.box
            mirror = flip == "FN"
            if edge == "right":
                trans = db.Trans(db.Trans.M90, db.Vector(box.left, -box.bottom)) if mirror \
                    else db.Trans(db.Vector(-box.right, -box.bottom))
            else:
                trans = db.Trans(db.Trans.M90, db.Vector(box.right, -box.bottom)) if mirror \
                    else db.Trans(db.Vector(-box.left, -box.bottom))
            span = WINDOW * self.reach + 10
            window = db.Region(db.Box(-span, -span, span, box.height() + span))
            self.sides[key, flip, edge] = self.place(cell, trans, window, flip, -1 if edge == "right" else 1)
        return self.sides[key, flip, edge]


# markers of the Region deck
@dataclass
class Marker:
    rule: object
    kind: str
    distance: float
    box: db.Box
    shape: db.Polygon
    text: str
    layer: str = None


def segment_distance(first, second):
    """Least distance in dbu between two edges, exact rather than rounded to the database unit."""
    def point_to_segment(point, edge):
        ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        dx, dy = bx - ax, by - ay
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
        return math.hypot(point.x - ax - t * dx, point.y - ay - t * dy)

    if first.intersects(second):
        return 0.0
    return min(point_to_segment(first.p1, second), point_to_segment(first.p2, second),
               point_to_segment(second.p1, first), point_to_segment(second.p2, first))


def edge_markers(rule, kind, pairs, text):
    found = []
    for pair in pairs.each():
        distance = segment_distance(pair.first, pair.second)
        shape = pair.polygon(1)
        # Two edges on one line give a polygon of no area, which touches nothing, so
        # the cell's own marker of the same fault would never be matched to it.
        if shape.area() == 0:
            shape = db.Polygon(pair.bbox().enlarged(1, 1))
        found.append(Marker(rule, kind, distance, pair.bbox(), shape, text))
    return found


def area_markers(rule, kind, region, text):
    return [Marker(rule, kind, 0.0, polygon.bbox(), polygon, text) for polygon in region.each()]


def rule_markers(rule, get, grow=None):
    """Markers of one rule; get(name) gives a layer, and grow(name) the outer layer of an enclosure if given."""
    distance = round(rule.value / DBU)
    euclidian = db.Region.Euclidian
    if rule.kind == "width":
        (name,) = rule.layers
        return edge_markers(rule, "width", get(name).width_check(distance, False, euclidian), f"{name} wide")
    if rule.kind == "spacing":
        (name,) = rule.layers
        region = get(name)
        return (edge_markers(rule, "spacing", region.isolated_check(distance, False, euclidian), f"{name} apart")
                + edge_markers(rule, "notch", region.notch_check(distance, False, euclidian), f"{name} notch"))
    if rule.kind == "cross":
        first, second = (get(name) for name in rule.layers)
        text = f"{rule.layers[0]} from {rule.layers[1]}"
        zero = db.Region.NeverIncludeZeroDistance if rule.touching_ok else db.Region.IncludeZeroDistanceWhenTouching
        pairs = first.separation_check(second, distance, False, euclidian, None, None, None, True,
                                       db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
                                       db.Region.IgnoreProperties, zero)
        found = edge_markers(rule, "spacing", pairs, text) + area_markers(rule, "spacing", first & second, text)
        if rule.touching_along:
            # edges the two layers share, less those that the allowed layer shares too
            touching = (first.edges() & second.edges()) - get(rule.touching_along).edges()
            found += [Marker(rule, "spacing", 0.0, edge.bbox(), db.Polygon(edge.bbox().enlarged(1, 1)),
                             f"{text}, touching off a {rule.touching_along} edge") for edge in touching.merged().each()]
        return found
    if rule.kind == "enclosure":
        outer, inner = rule.layers
        region = grow(outer) if grow else get(outer)
        return edge_markers(rule, "enclosure", region.enclosing_check(get(inner), distance, False, euclidian),
                            f"{inner} enclosed by {outer}")
    if rule.kind == "extension":
        outer, inner, edge = rule.layers
        cover = get(outer)
        found = []
        for side in (get(inner).edges() & get(edge).edges()).each():
            short = db.Edges(side).extended_out(distance) - cover
            for polygon in short.merged().each():
                reach = min(segment_distance(side, other) for other in polygon.each_edge())
                found.append(Marker(rule, "extension", reach, polygon.bbox(), polygon, f"{outer} past {inner}"))
        return found
    if rule.kind == "overlap":
        region = get(rule.layers[0])
        for name in rule.layers[1:]:
            region = region & get(name)
        return area_markers(rule, "overlap", region.merged(), " and ".join(rule.layers) + " overlap")
    raise ValueError(rule.kind)


def mirrored(region, axis):
    """A region reflected about the seam: x = 0 for a side junction, y = 0 for a shared rail."""
    return region.transformed(db.Trans(db.Trans.M90 if axis == "x" else db.Trans.M0, db.Vector(0, 0)))


def strip(axis, low, high):
    """The band low <= x < high (side junction) or low <= y < high (shared rail)."""
    return db.Region(db.Box(low, -INF, high, INF) if axis == "x" else db.Box(-INF, low, INF, high))


def near(region, axis, distance):
    return not (region & strip(axis, -distance, distance)).is_empty()


def beyond(placed, name, axis):
    """Whether a cell's layer crosses the seam into its neighbour's side."""
    region = placed.layer(name)
    outside = strip(axis, 1, INF) if placed.sign < 0 else strip(axis, -INF, -1)
    return not (region & outside).is_empty()


class Alone:
    """Markers that one placed cell shows by itself, each rule worked out when first asked for."""

    def __init__(self, placed, axis):
        self.placed, self.axis, self.found, self.shift = placed, axis, {}, 0

    def moved(self, shift):
        """The same markers for the cell moved along the seam."""
        other = Alone(self.placed, self.axis)
        other.found, other.shift = self.found, shift
        return other

    def grow(self, name):
        # An implant band that ends on the seam is taken to carry on past it, as
        # the same band does in any neighbour. A diffusion near the seam then
        # counts against the junction that leaves it unenclosed, not as the
        # cell's own fault.
        region = self.placed.layer(name)
        return (region + mirrored(region.interacting(strip(self.axis, -1, 1)), self.axis)).merged()

    def markers(self, rule, kind):
        if rule.name not in self.found:
            regions = {}
            for marker in rule_markers(rule, self.placed.layer, self.grow if rule.kind == "enclosure" else None):
                regions.setdefault(marker.kind, db.Region()).insert(marker.shape)
            self.found[rule.name] = regions
        region = self.found[rule.name].get(kind)
        if region is None or not self.shift:
            return region
        return region.moved(self.shift, 0) if self.axis == "y" else region.moved(0, self.shift)


def combine(first, second):
    layers = {name: (first.layers[name] + second.layers[name]).merged() for name in first.layers}
    return Placed(f"{first.cell}+{second.cell}", "", layers, {}, parts=(first, second))


def worth(rule, first, second, axis, reach):
    """False where the junction cannot change the rule's verdict, so the deck can skip it."""
    span = round(rule.value / DBU) + 1
    if rule.kind in ("width", "spacing"):
        return all(near(cell.layer(rule.layers[0]), axis, span) for cell in (first, second))
    if rule.kind == "cross":
        one, other = rule.layers
        if near(first.layer(one), axis, span) and near(second.layer(other), axis, span):
            return True
        if near(first.layer(other), axis, span) and near(second.layer(one), axis, span):
            return True
        # another cell's shape across the seam can change a derived layer inside this one
        ingredients = set(DERIVED.get(one, ())) | set(DERIVED.get(other, ()))
        return any(beyond(cell, name, axis) for cell in (first, second) for name in ingredients)
    return any(near(cell.layer(name), axis, reach) for cell in (first, second) for name in rule.layers)


def drawn(name):
    return set(DERIVED.get(name, (name,)))


def verdicts(first, second, rules, axis, first_alone, second_alone, exempt=()):
    """Markers that the junction of two placed cells creates, and the shorts between them.

    Rules that read only exempt layers are left out.
    """
    reach = round(rules.interaction / DBU)
    both = combine(first, second)
    found = []
    for rule in rules.rules:
        if set().union(*(drawn(name) for name in rule.layers)) <= set(exempt):
            continue
        if not worth(rule, first, second, axis, reach):
            continue
        for marker in rule_markers(rule, both.layer):
            box = marker.box
            low, high = (box.left, box.right) if axis == "x" else (box.bottom, box.top)
            if high <= -reach or low >= reach:
                continue
            probe = db.Region(marker.shape)
            own = (alone.markers(rule, marker.kind) for alone in (first_alone, second_alone))
            if any(region is not None and not region.interacting(probe).is_empty() for region in own):
                continue
            found.append(marker)

    # shorts
    for name in rules.short:
        mine, theirs = first.layer(name), second.layer(name)
        for polygon in theirs.interacting(mine).each():
            other_net = second.net(name, polygon)
            for touched in mine.interacting(db.Region(polygon)).each():
                net = first.net(name, touched)
                if net and net == other_net:
                    continue
                overlap = db.Region(touched) & db.Region(polygon)
                if overlap.is_empty():
                    # shapes that only touch: the shared edge or corner
                    box = (db.Region(touched).sized(1) & db.Region(polygon).sized(1)).bbox().enlarged(-1, -1)
                else:
                    box = overlap.bbox()
                text = (f"{name} of {first.cell} ({net or 'signal'}) touches {name} of {second.cell} "
                        f"({other_net or 'signal'})")
                found.append(Marker(None, "short", 0.0, box, db.Polygon(box), text, name))
    return found


def describe(marker, where):
    if marker.kind == "short":
        return f"short: {marker.text} {where}"
    rule = marker.rule
    measured = um(marker.distance)
    if rule.kind == "overlap":
        return f"{rule.name}: {marker.text} {where}"
    if rule.kind == "width":
        what = f"{rule.layers[0]} {measured:g} um wide"
    elif marker.kind == "notch":
        what = f"{rule.layers[0]} notch {measured:g} um"
    elif rule.kind == "spacing":
        what = f"{rule.layers[0]} {measured:g} um apart"
    elif rule.kind == "cross":
        what = f"{rule.layers[0]} {measured:g} um from {rule.layers[1]}"
    elif rule.kind == "extension":
        what = f"{rule.layers[0]} reaches {measured:g} um past the {rule.layers[1]} edge on {rule.layers[2]}"
    else:
        what = f"{rule.layers[1]} enclosed by {rule.layers[0]} by {measured:g} um"
    return f"{rule.name}: {what} {where}, under {rule.value:g} um"


def finding(cell, marker, where, extra):
    box = marker.box
    place = (um(box.left), um(box.bottom), um(box.right), um(box.top))
    if marker.kind == "short":
        return Finding(cell, CHECK, "short", describe(marker, where), place=place, layer=marker.layer,
                       extra={**extra, "kit_rule": "short"})
    rule = marker.rule
    measured = None if rule.kind == "overlap" else um(marker.distance)
    limit = None if rule.kind == "overlap" else rule.value
    return Finding(cell, CHECK, marker.kind, describe(marker, where), place=place, measured=measured, limit=limit,
                   layer="/".join(rule.layers), extra={**extra, "kit_rule": rule.name})


def side_findings(geometry, left, right, left_flip, right_flip):
    """Findings of one side junction of two cells that the geometry holds, by key."""
    placed = []
    for key, flip, edge in ((left, left_flip, "right"), (right, right_flip, "left")):
        side = geometry.side(key, flip, edge)
        if (key, flip, edge) not in geometry.alone:
            geometry.alone[key, flip, edge] = Alone(side, "x")
        placed.append((side, geometry.alone[key, flip, edge]))
    (first, first_alone), (second, second_alone) = placed
    where = f"at the side junction {first.cell} {left_flip} | {second.cell} {right_flip}"
    extra = {"left": first.cell, "right": second.cell, "flips": (left_flip, right_flip), "junction": "side"}
    return [finding(first.cell, marker, where, extra)
            for marker in verdicts(first, second, geometry.rules, "x", first_alone, second_alone)]


def junction(left, right, left_flip, right_flip, rules):
    """Findings of one side junction, right placed against left's right edge, by the full Region rule set.

    left and right are CellViews, the flips are "N" or "FN", and rules is the loaded rule set.
    Each finding names the pair and flips in its reason and places the violation in um, with x = 0 at the junction.
    """
    for flip in (left_flip, right_flip):
        if flip not in FLIPS:
            raise ValueError(f"flip {flip!r} is not one of {', '.join(FLIPS)}")
    geometry = Geometry(rules, left.template)
    geometry.add(left, "left")
    geometry.add(right, "right")
    return side_findings(geometry, "left", "right", left_flip, right_flip)


# distance profiles
def slide_min(values, steps):
    """values[j] replaced by the least value within steps of j."""
    if steps <= 0:
        return values.copy()
    padded = np.concatenate([np.full(steps, INF, values.dtype), values, np.full(steps, INF, values.dtype)])
    return np.lib.stride_tricks.sliding_window_view(padded, 2 * steps + 1).min(axis=1)


def merge_intervals(pieces):
    """[(bottom, top, net)] joined where one net's pieces overlap or touch."""
    merged = []
    for bottom, top, net in sorted(pieces, key=lambda piece: (piece[2], piece[0], piece[1])):
        if merged and merged[-1][2] == net and bottom <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], top), net)
        else:
            merged.append((bottom, top, net))
    return tuple(sorted(merged))


IRREGULAR = ("irregular",)


def intervals_clean(first, second, width, space, short):
    """Whether two sets of shapes on the seam merge cleanly.

    Each overlap must be at least the width rule, each gap at least the spacing rule, and on a conductor
    only rails of one net may meet.
    """
    if not first or not second:
        return True
    if first == IRREGULAR or second == IRREGULAR:
        return False
    for bottom, top, net in first:
        for other_bottom, other_top, other_net in second:
            overlap = min(top, other_top) - max(bottom, other_bottom)
            if overlap >= 0:
                if short and not (net and net == other_net):
                    return False
                if overlap == 0 or width and overlap < width:
                    return False
            elif space and -overlap < space:
                return False
    return True


class Profiles:
    """Distance profiles of the side edges of every cell, in flip N; flip FN swaps the two edges."""

    def __init__(self, geometry, names):
        rules = geometry.rules
        self.step = round(rules.grid / DBU)
        self.reach = geometry.reach
        self.rows = {}
        for name in names:
            for edge in ("left", "right"):
                self.rows[name, edge] = len(self.rows)
        self.keys = list(self.rows)

        # the y steps cover the window that each side is cut to
        span = WINDOW * self.reach + 10
        height = max(geometry.cell(name).box.height() for name in names)
        self.low = -span
        self.bins = math.ceil((height + 2 * span) / self.step)

        # what the profile stage tests
        self.same = {}
        for rule in rules.of("width") + rules.of("spacing"):
            width, space = self.same.get(rule.layers[0], (0, 0))
            value = round(rule.value / DBU)
            self.same[rule.layers[0]] = (value, space) if rule.kind == "width" else (width, value)
        for name in rules.short:
            self.same.setdefault(name, (0, 0))
        self.cross = []
        for rule in rules.of("cross"):
            first, second = (COVER.get(name, name) for name in rule.layers)
            self.cross.append((first, second, round(rule.value / DBU), rule))
        self.margins = {}
        outers = [rule.layers[0] for rule in rules.of("enclosure")]
        for rule in rules.of("enclosure"):
            inner = COVER.get(rule.layers[1], rule.layers[1])
            value = round(rule.value / DBU)
            self.margins[inner] = max(self.margins.get(inner, 0), value)
            for outer in outers:
                self.cross.append((inner, outer, value, rule))
        # A neighbour can change a gate edge only where its poly or diffusion
        # meets the cell's own, because an outer layer that it adds only
        # lengthens an extension.
        for rule in rules.of("extension"):
            names = sorted(drawn(rule.layers[1]) | drawn(rule.layers[2]))
            for index, first in enumerate(names):
                for second in names[index:]:
                    self.cross.append((first, second, 1, rule))
        for rule in rules.of("overlap"):
            names = [COVER.get(name, name) for name in rule.layers]
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    # two implants may meet on the seam; the diffusion tests above keep any diffusion off them
                    if not (first in outers and second in outers):
                        self.cross.append((first, second, 1, rule))

        # Layers that another cell's overhang could change, by the cross rule that
        # reads them. Where the overhanging shape is part of its own cell's cover
        # (a diffusion reaching under the neighbour's poly makes a gate inside
        # it), the new piece is held against that cell's other layer as well.
        self.overhang = []
        for rule in rules.of("cross"):
            for name, other in (rule.layers, rule.layers[::-1]):
                cover = COVER.get(name, name)
                for ingredient in () if name in OWN else DERIVED.get(name, ()):
                    own = COVER.get(other, other) if ingredient in drawn(cover) else None
                    self.overhang.append((ingredient, COVER.get(rule.layers[0], rule.layers[0]),
                                          COVER.get(rule.layers[1], rule.layers[1]), round(rule.value / DBU), own))

        layers = set(self.same) | set(self.margins) | {ingredient for ingredient, *_ in self.overhang}
        for first, second, *_ in self.cross + [(a, b) for _, a, b, *_ in self.overhang]:
            layers |= {first, second}
        self.layers = sorted(layers)
        count = len(self.rows)
        self.distance = {name: np.full((count, self.bins), INF, np.int32) for name in self.layers}
        signatures = {name: [()] * count for name in self.same}
        for (name, edge), row in self.rows.items():
            placed = geometry.side(name, "N", edge)
            for layer in self.layers:
                pieces = self.fill(placed, layer, edge, self.distance[layer][row], layer in self.same)
                if layer in self.same:
                    signatures[layer][row] = pieces

        # signatures of the shapes on the seam, numbered so that each pair of them is judged once
        self.signature_ids, self.signature_tables = {}, {}
        for layer, found in signatures.items():
            distinct = list(dict.fromkeys(found))
            ids = {signature: index for index, signature in enumerate(distinct)}
            width, space = self.same[layer]
            short = layer in rules.short
            table = np.array([[intervals_clean(first, second, width, space, short) for second in distinct]
                              for first in distinct], dtype=bool)
            self.signature_ids[layer] = np.array([ids[signature] for signature in found])
            self.signature_tables[layer] = table

        self.outside = {name: np.where(self.distance[name] > 0, self.distance[name], INF) for name in self.same}
        self.inside = {name: np.where(self.distance[name] <= 0, self.distance[name], INF) for name in self.same}
        self.regular = {name: np.array([signature != IRREGULAR for signature in signatures[name]])
                        for name in self.same}
        self.margin_ok = np.ones(count, dtype=bool)
        for layer, value in self.margins.items():
            self.margin_ok &= (self.distance[layer] >= value).all(axis=1)
        self.reach_in = {name: (-self.distance[name].min(axis=1)).clip(min=0) for name in self.layers}
        self.nearest = {name: self.distance[name].min(axis=1) for name in self.layers}

        # heights where some edge carries a shape past the seam, with each edge's nearest shape within
        # the spacing rule of every height
        self.crossing = {}
        for name, (width, space) in self.same.items():
            bins = np.nonzero((self.distance[name] < 0).any(axis=0))[0]
            if space and bins.size:
                steps = math.ceil(space / self.step)
                window = np.stack([slide_min(row, steps) for row in self.distance[name]])[:, bins]
                self.crossing[name] = (bins, space, window)

    def region(self, placed, layer):
        if layer == "gate":
            # a gate can also form where one cell's poly or diffusion crosses the seam
            crossing = db.Region()
            for name in ("poly", "diff"):
                crossing += placed.layer(name).interacting(strip("x", -1, 1))
            return (placed.layer("gate") + crossing).merged()
        return placed.layer(layer)

    def fill(self, placed, layer, edge, row, signed):
        window = db.Region(db.Box(-self.reach, -INF, self.reach, INF))
        region = self.region(placed, layer) & window
        pieces, irregular = [], False
        for polygon in region.each():
            net = placed.net(layer, polygon) if signed else ""
            for part in polygon.decompose_trapezoids():
                box = part.bbox()
                distance = -box.right if edge == "right" else box.left
                first = (box.bottom - self.low) // self.step
                last = -((self.low - box.top) // self.step)
                row[first:last] = np.minimum(row[first:last], distance)
                if distance <= 0:
                    # a piece wholly past the seam is no shape on it, so only the Region stage can judge it
                    beyond = box.left > 0 if edge == "right" else box.right < 0
                    if beyond or not part.is_box():
                        irregular = True
                    pieces.append((box.bottom, box.top, net))
        if irregular:
            return IRREGULAR
        return merge_intervals(pieces)

    def clear(self, first):
        """Which right-hand rows the profile stage clears against left-hand row first."""
        ok = self.margin_ok & self.margin_ok[first]
        for layer, (width, space) in self.same.items():
            table, ids = self.signature_tables[layer], self.signature_ids[layer]
            ok &= table[ids[first], ids]
            if space:
                steps = math.ceil(space / self.step)
                apart = space - slide_min(self.outside[layer][first], steps)
                touching = space - slide_min(self.inside[layer][first], steps)
                ok &= self.sums(apart, self.outside[layer])
                # Where both edges carry the same shapes on the seam, the merged
                # shape there reads as either cell's own, so their shapes off
                # the seam need only keep clear of each other.
                mixed = self.sums(apart, self.inside[layer]) & self.sums(touching, self.outside[layer])
                ok &= mixed | ((ids == ids[first]) & self.regular[layer])
        for layer, (bins, space, window) in self.crossing.items():
            # A shape past the seam where the other edge has nothing on it lies inside the other
            # cell, so it must keep the spacing rule from that cell's shapes at every height near it.
            theirs = self.distance[layer][:, bins]
            mine = theirs[first]
            ok &= ~((theirs < 0) & (mine > 0) & (window[first] < space - theirs)).any(axis=1)
            ok &= ~((mine < 0) & (theirs > 0) & (window < space - mine)).any(axis=1)
        for first_layer, second_layer, value, _ in self.cross:
            steps = math.ceil(value / self.step)
            mine, theirs = self.distance[first_layer], self.distance[second_layer]
            ok &= self.sums(value - slide_min(mine[first], steps), theirs)
            ok &= self.sums(value - slide_min(theirs[first], steps), mine)
        for ingredient, first_layer, second_layer, value, own in self.overhang:
            theirs = self.reach_in[ingredient]
            mine = self.reach_in[ingredient][first]
            ok &= ~((theirs > 0) & (self.nearest[first_layer][first] < theirs + value)
                    & (self.nearest[second_layer][first] < theirs + value))
            if mine > 0:
                ok &= ~((self.nearest[first_layer] < mine + value) & (self.nearest[second_layer] < mine + value))
            if own is not None:
                ok &= ~((theirs > 0) & (self.nearest[own] < theirs + value))
                if mine > 0 and self.nearest[own][first] < mine + value:
                    ok[:] = False
        return ok

    @staticmethod
    def sums(need, distances):
        """Rows whose distances meet the need at every y step."""
        columns = np.nonzero(need > -INF // 2)[0]
        if columns.size == 0:
            return True
        low, high = columns[0], columns[-1] + 1
        return ~(distances[:, low:high] < need[low:high]).any(axis=1)


# shared rails
def margin_breaks(geometry, key):
    """[(edge, layer, distance, margin, box)] of the worst shape of each layer inside its top or bottom margin."""
    template = geometry.template
    cell = geometry.cell(key)
    margins = template.need("edge_margin")
    if not isinstance(margins, dict) or not margins:
        raise InputError(template.path, "edge_margin must be a table of layer margins")
    worst = {}
    for layer in margins:
        margin = round(template.number(f"edge_margin.{layer}") / DBU)
        if layer in cell.layers:
            region = cell.layers[layer]
        elif layer in DERIVED:
            region = Placed(cell.name, "N", cell.layers, {}).layer(layer)
        else:
            raise InputError(template.path, f"edge_margin.{layer} names a layer that the "
                                            f"{geometry.rules.kit} rule set lacks")
        for rail in cell.rails.get(layer, {}).values():
            region = region - rail
        for polygon in region.each():
            box = polygon.bbox()
            for edge, distance in (("bottom", box.bottom - cell.box.bottom), ("top", cell.box.top - box.top)):
                if distance < margin and ((edge, layer) not in worst or distance < worst[edge, layer][2]):
                    worst[edge, layer] = (edge, layer, distance, margin, box)
    return list(worst.values())


def rail_place(geometry, key, edge, role, flip="N"):
    """A cell on a shared rail at y = 0, the breaking cell above and the other mirrored below, left edges on x = 0."""
    cell = geometry.cell(key)
    box = cell.box

    # a top edge is turned to face down, so that both cases meet on y = 0 with the breaking cell above
    if role == "above":
        trans = db.Trans(db.Vector(-box.left, -box.bottom)) if edge == "bottom" \
            else db.Trans(db.Trans.M0, db.Vector(-box.left, box.top))
    else:
        below = db.Trans(db.Trans.M0, db.Vector(0, box.bottom)) if edge == "bottom" \
            else db.Trans(db.Vector(0, -box.top))
        shift = db.Trans(db.Trans.M90, db.Vector(box.right, 0)) if flip == "FN" \
            else db.Trans(db.Vector(-box.left, 0))
        trans = shift * below
    span = WINDOW * geometry.reach + 10
    window = db.Region(db.Box(-span, -span, box.width() + span, span))
    # flips named as the cells stand in their rows, the other row being mirrored about the rail
    name = "N" if role == "above" else "FS" if flip == "N" else "S"
    return geometry.place(cell, trans, window, name, 1 if role == "above" else -1)


def moved(placed, offset):
    layers = {name: region.moved(offset, 0) for name, region in placed.layers.items()}
    rails = {name: {net: region.moved(offset, 0) for net, region in nets.items()}
             for name, nets in placed.rails.items()}
    return Placed(placed.cell, placed.flip, layers, rails, placed.sign)


def rail_pair(geometry, key, edge, other, other_flip, offset):
    """The cell whose edge lies on the shared rail, above it, and the other below, offset in x by offset dbu."""
    return (rail_place(geometry, key, edge, "above"),
            moved(rail_place(geometry, other, edge, "below", other_flip), offset))


def rail_exempt(geometry):
    """Layers without an edge margin, whose rules a shared-rail junction leaves to the wells check."""
    return set(geometry.rules.layers) - set(geometry.template.need("edge_margin"))


def rail_junction(cell, other, edge, other_flip, offset, rules):
    """Findings of one junction across a shared rail, by the Region rule set.

    cell and other are CellViews. cell's bottom or top edge (edge) lies on the rail, other is mirrored
    across it in flip N or FN, and its left edge lies offset um right of cell's. Places are in um with
    y = 0 on the rail and positive into cell, and x = 0 on cell's left edge.
    """
    if edge not in ("bottom", "top") or other_flip not in FLIPS:
        raise ValueError(f"edge {edge!r} or flip {other_flip!r} is not bottom or top, N or FN")
    geometry = Geometry(rules, cell.template)
    geometry.add(cell, "cell")
    geometry.add(other, "other")
    shift = round(offset / DBU)
    above, below = rail_pair(geometry, "cell", edge, "other", other_flip, shift)
    pair = f"{above.cell} N over {below.cell} {below.flip}" if edge == "bottom" \
        else f"{below.cell} {below.flip} over {above.cell} N"
    where = f"across the shared rail, {pair} at x offset {um(shift):g} um"
    extra = {"cells": (above.cell, below.cell), "flips": (above.flip, below.flip), "junction": "rail",
             "edge": edge, "offset": um(shift)}
    markers = verdicts(above, below, rules, "y", Alone(above, "y"), Alone(below, "y"), rail_exempt(geometry))
    return [finding(above.cell, marker, where, extra) for marker in markers]


def rail_findings(geometry, key, edge, others, site):
    """Findings of a cell that breaks a top or bottom margin, against every cell at every offset across that rail."""
    found, pairs = [], 0

    # Bands that carry on across the rail (nwell, implants) have no margin. Two
    # cells alone can meet them corner to corner, which the rest of either row
    # fills in, so their rules are left to the wells check.
    exempt = rail_exempt(geometry)
    above = rail_place(geometry, key, edge, "above")
    above_alone = Alone(above, "y")
    width = geometry.cell(key).box.width()
    rail = geometry.nets[1] if edge == "bottom" else geometry.nets[0]
    for other in others:
        other_width = geometry.cell(other).box.width()
        first = -math.floor((other_width + geometry.reach) / site)
        last = math.floor((width + geometry.reach) / site)
        for other_flip in FLIPS:
            origin = rail_place(geometry, other, edge, "below", other_flip)
            origin_alone = Alone(origin, "y")
            for step in range(first, last + 1):
                offset = step * site
                below = moved(origin, offset)
                pairs += 1
                pair = f"{above.cell} N over {below.cell} {below.flip}" if edge == "bottom" \
                    else f"{below.cell} {below.flip} over {above.cell} N"
                where = f"across the shared {rail} rail, {pair} at x offset {um(offset):g} um"
                extra = {"cells": (above.cell, below.cell), "flips": (above.flip, below.flip), "junction": "rail",
                         "edge": edge, "offset": um(offset)}
                markers = verdicts(above, below, geometry.rules, "y", above_alone, origin_alone.moved(offset),
                                   exempt)
                found += [finding(above.cell, marker, where, extra) for marker in markers]
    return found, pairs


# the whole library
_STATE = {}


def _side_task(rows):
    geometry, profiles = _STATE["geometry"], _STATE["profiles"]
    found, figures = [], {"region_pairs": 0, "flagged_pairs": 0, "profile_seconds": 0.0, "region_seconds": 0.0}
    for row in rows:
        name, edge = profiles.keys[row]
        left_flip = "N" if edge == "right" else "FN"
        tick = time.perf_counter()
        cleared = profiles.clear(row)
        figures["profile_seconds"] += time.perf_counter() - tick
        tick = time.perf_counter()
        for column in np.nonzero(~cleared)[0]:
            other, other_edge = profiles.keys[column]
            right_flip = "N" if other_edge == "left" else "FN"
            result = side_findings(geometry, name, other, left_flip, right_flip)
            figures["region_pairs"] += 1
            figures["flagged_pairs"] += bool(result)
            found += result
        figures["region_seconds"] += time.perf_counter() - tick
    return found, figures


def _rail_task(key, edge, others, site):
    tick = time.perf_counter()
    found, pairs = rail_findings(_STATE["geometry"], key, edge, others, site)
    return found, {"rail_pairs": pairs, "rail_seconds": time.perf_counter() - tick}


def _work(task):
    return _side_task(*task[1:]) if task[0] == "side" else _rail_task(*task[1:])


def audit(library, rules=None, workers=1):
    """(findings, figures) of every side pair in every flip and every shared-rail margin of the library."""
    rules = rules or load_rules()
    started = time.perf_counter()
    geometry = Geometry(rules, library.template)
    for view in library.cells.values():
        geometry.add(view)
    site = round(library.template.number("site.width") / DBU)
    row = round(library.template.number("site.height") / DBU)

    # a cell that is not one row high takes a finding and no junction
    found, misfits = [], unplaceable(library)
    for name, box in misfits.items():
        found.append(Finding(
            name, CHECK, "placement",
            f"the cell is {um(box.height()):g} um high, not one {um(row):g} um row, so it was placed in no "
            f"junction and no pair with it was checked",
            place=(um(box.left), um(box.bottom), um(box.right), um(box.top)),
            measured=um(abs(box.height() - row)), limit=0.0))
    names = [name for name in library.cells if name not in misfits]
    if not names:
        return found, {"cells": 0, "pairs": 0, "seconds": time.perf_counter() - started}
    for name in names:
        geometry.cell(name)
    profiles = Profiles(geometry, names)
    built = time.perf_counter()

    breaks = {}
    for name in names:
        for edge, layer, distance, margin, box in margin_breaks(geometry, name):
            breaks.setdefault(name, set()).add(edge)
            rail = geometry.nets[1] if edge == "bottom" else geometry.nets[0]
            found.append(Finding(
                name, CHECK, "margin",
                f"{layer} keeps {um(distance):g} um from the {edge} edge, under its {um(margin):g} um margin, "
                f"so the cell is checked against every cell across the shared {rail} rail",
                place=(um(box.left), um(box.bottom), um(box.right), um(box.top)), measured=um(distance),
                limit=um(margin), layer=layer, extra={"edge": edge}))

    # one list of left-hand rows for each worker, and one task for each margin that a cell breaks
    rows = list(range(len(profiles.keys)))
    count = max(1, min(workers, len(rows)))
    tasks = [("side", rows[index::count]) for index in range(count)]
    tasks += [("rail", name, edge, names, site) for name, edges in breaks.items() for edge in sorted(edges)]

    _STATE.update(geometry=geometry, profiles=profiles)
    try:
        if count > 1:
            # the workers inherit the geometry and the profiles by fork, not by pickling
            with multiprocessing.get_context("fork").Pool(count) as pool:
                results = pool.map(_work, tasks, chunksize=1)
        else:
            results = [_work(task) for task in tasks]
    finally:
        _STATE.clear()

    figures = {"cells": len(names), "pairs": len(rows) ** 2, "region_pairs": 0, "flagged_pairs": 0,
               "rail_cells": len(breaks), "rail_pairs": 0, "workers": count,
               "build_seconds": built - started}
    for result, numbers in results:
        found += result
        for key, value in numbers.items():
            figures[key] = figures.get(key, 0) + value
    figures["seconds"] = time.perf_counter() - started
    return found, figures


def unplaceable(library):
    """{cell: boundary box in DBU} of each cell that is not exactly one row high."""
    row = round(library.template.number("site.height") / DBU)
    found = {}
    for name, view in library.cells.items():
        box = view.gds_boundary()
        if abs(view.gds.dbu - DBU) > 1e-12:
            box = box.transformed(db.ICplxTrans(view.gds.dbu / DBU))
        if box.height() != row:
            found[name] = box
    return found


def not_applicable(library):
    """Every rule but placement on a cell that could not be placed."""
    return [NotApplicable(name, CHECK, rule, "the cell was placed in no junction (see abutment.placement)")
            for name in unplaceable(library) for rule in RULES if rule != "placement"]


def run(library):
    found, figures = audit(library)
    statistics.clear()
    statistics.update(figures)
    return found


__all__ = ["CHECK", "RULES", "FLIPS", "junction", "rail_junction", "run", "audit", "statistics", "Finding"]
