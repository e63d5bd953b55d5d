"""Grid check: vertices on the manufacturing grid, cells a whole number of sites, pin landings on track crossings."""

import math
from fractions import Fraction

import klayout.db as db

from ..findings import Finding, InputError, NotApplicable

CHECK = "grid"
RULES = ("vertex", "width", "height", "landing")


# exact arithmetic
def exact(value):
    """A length as the decimal it was written as, so that 1.15 / 0.005 is exactly 230."""
    return Fraction(repr(float(value)))


def in_dbu(value, dbu):
    steps = exact(value) / exact(dbu)
    return steps.numerator if steps.denominator == 1 else steps


def in_um(value, dbu):
    return round(float(value * exact(dbu)), 6)


def off_by(coordinate, pitch, offset=0):
    """Distance from a coordinate to the nearest line offset + k * pitch."""
    rest = (coordinate - offset) % pitch
    return min(rest, pitch - rest)


def nearest(coordinate, pitch, offset=0):
    return offset + round(Fraction(coordinate - offset) / pitch) * pitch


def worst_vertex(points, grid):
    """(count of off-grid vertices, (distance, layer, point) of the worst one or None)."""
    count, worst = 0, None
    for layer, point in points:
        distance = max(off_by(point.x, grid), off_by(point.y, grid))
        if not distance:
            continue
        count += 1
        if worst is None or distance > worst[0]:
            worst = (distance, layer, point)
    return count, worst


# template values
class Rules:
    def __init__(self, template):
        self.grid = template.number("manufacturing_grid")
        self.site_width = template.number("site.width")
        self.row_height = template.number("site.height")
        self.x_pitch = template.number("tracks.vertical_pitch")
        self.x_offset = template.number("tracks.vertical_offset", zero=True)
        self.y_pitch = template.number("tracks.horizontal_pitch")
        self.y_offset = template.number("tracks.horizontal_offset", zero=True)
        self.landing = template.number("pins.landing_size")
        self.rails = {self.name(template, "rails.power"), self.name(template, "rails.ground")}
        self.layer = self.name(template, "pins.layer")
        self.pin_key, self.label_key = f"{self.layer}_pin", f"{self.layer}_label"
        template.layer(self.pin_key)
        template.layer(self.label_key)
        self.layer_names = {template.layer(name): name for name in template.need("layers")}

    @staticmethod
    def name(template, key):
        value = template.need(key)
        if not isinstance(value, str) or not value:
            raise InputError(template.path, f"{key} must be a name, not {value!r}")
        return value


# vertices
def shape_points(shape, trans, where):
    if shape.is_text():
        return [trans * shape.text.trans.disp]
    if shape.is_edge():
        edge = shape.edge.transformed(trans)
        return [edge.p1, edge.p2]
    if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon() or shape.is_path():
        polygon = shape.polygon.transformed(trans)
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points += list(polygon.each_point_hole(hole))
        return points
    raise InputError(where, f"a shape the grid check cannot read: {shape}")


def gds_points(view, rules):
    layout = view.gds
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = rules.layer_names.get((info.layer, info.datatype))
        name = f"{key} {info.layer}/{info.datatype}" if key else f"{info.layer}/{info.datatype}"
        shapes = view.gds_cell.begin_shapes_rec(index)
        while not shapes.at_end():
            for point in shape_points(shapes.shape(), shapes.trans(), view.gds_file):
                yield name, point
            shapes.next()


def lef_points(view):
    layout = view.lef
    for index in layout.layer_indexes():
        name = layout.get_info(index).name
        shapes = view.lef_cell.begin_shapes_rec(index)
        while not shapes.at_end():
            # LEF has no text. The reader puts its pin labels at a pin shape's
            # centre, which is off the grid when the shape is an odd number of steps across.
            if not shapes.shape().is_text():
                for point in shape_points(shapes.shape(), shapes.trans(), view.lef_file):
                    yield name, point
            shapes.next()


def vertex_finding(view, kind, points, dbu, rules):
    grid = in_dbu(rules.grid, dbu)
    count, worst = worst_vertex(points, grid)
    if worst is None:
        return []
    distance, layer, point = worst
    noun = "vertex" if count == 1 else "vertices"
    return [Finding(view.name, CHECK, "vertex",
                    f"{count} {kind} {noun} off the {rules.grid:g} um manufacturing grid, "
                    f"the worst {in_um(distance, dbu):g} um off",
                    place=(in_um(point.x, dbu), in_um(point.y, dbu)), measured=in_um(distance, dbu),
                    limit=0.0, layer=layer)]


# size
def size_findings(view, kind, box, dbu, rules, layer):
    found = []
    width, height = box.width(), box.height()
    site, row = in_dbu(rules.site_width, dbu), in_dbu(rules.row_height, dbu)
    sites = max(1, round(Fraction(width) / site))
    spare = abs(width - sites * site)
    if spare:
        found.append(Finding(
            view.name, CHECK, "width",
            f"{kind} width {in_um(width, dbu):g} um is not a whole number of {rules.site_width:g} um sites "
            f"({sites} sites are {in_um(sites * site, dbu):g} um)",
            place=(in_um(box.right, dbu), in_um(box.center().y, dbu)), measured=in_um(spare, dbu),
            limit=0.0, layer=layer))
    if height != row:
        found.append(Finding(
            view.name, CHECK, "height",
            f"{kind} height {in_um(height, dbu):g} um is not the {rules.row_height:g} um row height",
            place=(in_um(box.center().x, dbu), in_um(box.top, dbu)), measured=in_um(abs(height - row), dbu),
            limit=0.0, layer=layer))
    return found


# pin landings
def landing_findings(view, rules):
    found = []
    dbu = view.gds.dbu
    x_pitch, x_offset = in_dbu(rules.x_pitch, dbu), in_dbu(rules.x_offset, dbu)
    y_pitch, y_offset = in_dbu(rules.y_pitch, dbu), in_dbu(rules.y_offset, dbu)
    half = math.ceil(in_dbu(rules.landing, dbu) / 2)

    def um(point):
        return in_um(point[0], dbu), in_um(point[1], dbu)

    # pin shapes and the nets whose labels they hold; a rail's shapes are labelled too
    labels = [(net, x, y) for net, x, y in view.gds_texts(rules.label_key) if net not in rules.rails]
    nets, unlabelled, _ = view.gds_pins(rules.layer)
    pins = {net: region for net, region in nets.items() if net not in rules.rails}
    for polygon in unlabelled.each():
        box = polygon.bbox()
        found.append(Finding(view.name, CHECK, "landing",
                             f"a {rules.pin_key} shape has no label on {rules.label_key}",
                             place=(*um((box.left, box.bottom)), *um((box.right, box.top))),
                             layer=rules.pin_key))

    labelled = {net for net, x, y in labels}
    for net, region in sorted(view.lef_pins(rules.layer).items()):
        if net in rules.rails or net in labelled:
            continue
        box = region.bbox()
        lef_dbu = view.lef.dbu
        found.append(Finding(view.name, CHECK, "landing",
                             f"pin {net} has {rules.layer} shapes in the LEF but no label on "
                             f"{rules.label_key} in the GDS",
                             place=(in_um(box.left, lef_dbu), in_um(box.bottom, lef_dbu),
                                    in_um(box.right, lef_dbu), in_um(box.top, lef_dbu)),
                             layer=f"{rules.layer}.PIN"))

    for net, x, y in labels:
        dx, dy = off_by(x, x_pitch, x_offset), off_by(y, y_pitch, y_offset)
        if dx or dy:
            crossing = um((nearest(x, x_pitch, x_offset), nearest(y, y_pitch, y_offset)))
            found.append(Finding(view.name, CHECK, "landing",
                                 f"label {net} is off track by {in_um(dx, dbu):g} um in x and "
                                 f"{in_um(dy, dbu):g} um in y from the crossing at ({crossing[0]:g}, {crossing[1]:g})",
                                 place=um((x, y)), measured=max(in_um(dx, dbu), in_um(dy, dbu)), limit=0.0,
                                 layer=rules.label_key))

        if net not in pins or not any(polygon.inside(db.Point(x, y)) for polygon in pins[net].each()):
            found.append(Finding(view.name, CHECK, "landing",
                                 f"label {net} lies outside every {rules.pin_key} shape",
                                 place=um((x, y)), layer=rules.label_key))
            continue
        square = db.Region(db.Box(x - half, y - half, x + half, y + half))
        outside = square - pins[net]
        if not outside.is_empty():
            box = outside.bbox()
            found.append(Finding(view.name, CHECK, "landing",
                                 f"the {rules.landing:g} um landing square on label {net} is not inside "
                                 f"the {rules.pin_key} shapes of {net}",
                                 place=(*um((box.left, box.bottom)), *um((box.right, box.top))),
                                 layer=rules.pin_key))
    return found


def run(library):
    rules = Rules(library.template)
    found = []
    for view in library.cells.values():
        found += vertex_finding(view, "GDS", gds_points(view, rules), view.gds.dbu, rules)
        found += vertex_finding(view, "LEF", lef_points(view), view.lef.dbu, rules)
        found += size_findings(view, "GDS boundary", view.gds_boundary(), view.gds.dbu, rules,
                               f"boundary {'/'.join(map(str, library.template.layer('boundary')))}")
        found += size_findings(view, "LEF SIZE", view.lef_outline(), view.lef.dbu, rules, "OUTLINE")
        found += landing_findings(view, rules)
    return found


def not_applicable(library):
    """The landing rule on a cell with no signal pin shape, label or LEF pin on the pin layer."""
    rules = Rules(library.template)
    found = []
    for name, view in library.cells.items():
        nets, unlabelled, _ = view.gds_pins(rules.layer)
        signals = set(nets) | {net for net, x, y in view.gds_texts(rules.label_key)} | set(view.lef_pins(rules.layer))
        if unlabelled.is_empty() and not signals - rules.rails:
            found.append(NotApplicable(name, CHECK, "landing", f"the cell has no signal pin on {rules.layer}"))
    return found
