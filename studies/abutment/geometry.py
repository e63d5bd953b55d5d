"""Cell shapes, pair placements and exact distances for the abutment study, in database units (1 nm)."""

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

DBU = 0.001
GRID = 5

# orientation name: (mirror about the y axis, mirror about the x axis)
ORIENTATIONS = {"N": (False, False), "FN": (True, False), "FS": (False, True), "S": (True, True)}


class StudyError(Exception):
    """The study cannot run: a missing or garbled input, a tool that did not run, an unreadable report."""


def dbu(value):
    return int(round(value / DBU))


def um(value):
    return round(value * DBU, 6)


class CellShapes:
    """One built cell: its size and a merged region for each layer of the template, in its own coordinates."""

    def __init__(self, name, path, layers):
        if not Path(path).is_file():
            raise StudyError(f"{path} is missing (make cells builds it)")
        self.name, self.path = name, Path(path)
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise StudyError(f"{path}: {error}") from None
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise StudyError(f"{path} holds no cell {name}")
        self.layers = layers
        self.regions = {}
        for key, (layer, datatype) in layers.items():
            index = self.layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[key] = region.merged()
        boundary = self.regions.get("boundary", db.Region())
        if boundary.is_empty():
            raise StudyError(f"{path}: cell {name} has no boundary")
        box = boundary.bbox()
        self.width, self.height = box.width(), box.height()

    def region(self, layer):
        return self.regions.get(layer, db.Region())


def orientation_trans(width, height, orientation):
    """The cell's own box mapped onto itself in the given orientation."""
    mirror_y, mirror_x = ORIENTATIONS[orientation]
    if mirror_y and mirror_x:
        return db.Trans(width, height) * db.Trans.R180
    if mirror_y:
        return db.Trans(width, 0) * db.Trans.M90
    if mirror_x:
        return db.Trans(0, height) * db.Trans.M0
    return db.Trans()


def placement(cell, orientation, slot, offset=0):
    """Cell coordinates to junction coordinates.

    A side junction lies on x = 0 with the left cell at negative x. A vertical
    junction, across a shared rail, lies on y = 0 with the lower cell below it
    and the upper cell moved right by offset.
    """
    base = orientation_trans(cell.width, cell.height, orientation)
    shift = {"left": (-cell.width, 0), "right": (0, 0), "lower": (0, -cell.height), "upper": (offset, 0)}[slot]
    return db.Trans(*shift) * base


def _segment_distance(a, b):
    (ax, ay), (bx, by) = (a.p1.x, a.p1.y), (a.p2.x, a.p2.y)
    (cx, cy), (dx, dy) = (b.p1.x, b.p1.y), (b.p2.x, b.p2.y)
    if _crosses((ax, ay), (bx, by), (cx, cy), (dx, dy)):
        return 0.0
    return min(_point_segment((ax, ay), (cx, cy), (dx, dy)), _point_segment((bx, by), (cx, cy), (dx, dy)),
               _point_segment((cx, cy), (ax, ay), (bx, by)), _point_segment((dx, dy), (ax, ay), (bx, by)))


def _point_segment(point, start, end):
    px, py = point
    sx, sy = start
    ex, ey = end
    length = (ex - sx) ** 2 + (ey - sy) ** 2
    if length == 0:
        return math.hypot(px - sx, py - sy)
    t = max(0.0, min(1.0, ((px - sx) * (ex - sx) + (py - sy) * (ey - sy)) / length))
    return math.hypot(px - sx - t * (ex - sx), py - sy - t * (ey - sy))


def _crosses(a, b, c, d):
    def side(p, q, r):
        return (q[0] - p[0]) * (r[1] - p[1]) - (q[1] - p[1]) * (r[0] - p[0])
    d1, d2, d3, d4 = side(c, d, a), side(c, d, b), side(a, b, c), side(a, b, d)
    return (d1 * d2 < 0) and (d3 * d4 < 0)


def distance(first, second, reach):
    """Least Euclidean distance in dbu between two regions, or None when it is reach or more."""
    if first.is_empty() or second.is_empty():
        return None
    if not (first & second).is_empty() or not first.interacting(second).is_empty():
        return 0.0
    # KLayout finds the nearby edges and their distance is worked out here, because KLayout
    # rounds it to whole nanometres and a slanted case lies at no whole number of them
    pairs = first.separation_check(second, int(math.ceil(reach)) + 1, False, db.Metrics.Euclidian,
                                   None, None, None, False)
    best = None
    for pair in pairs.each():
        value = _segment_distance(pair.first, pair.second)
        if best is None or value < best:
            best = value
    return best if best is not None and best < reach else None


def box_distance(box, point_box):
    """Distance in the same units between two axis-parallel boxes given as (left, bottom, right, top)."""
    dx = max(point_box[0] - box[2], box[0] - point_box[2], 0.0)
    dy = max(point_box[1] - box[3], box[1] - point_box[3], 0.0)
    return math.hypot(dx, dy)


@dataclass(frozen=True)
class Junction:
    """A junction in array coordinates (um): a vertical segment at a side junction, a horizontal one across a rail."""

    x0: float
    y0: float
    x1: float
    y1: float

    def distance(self, box):
        return box_distance((self.x0, self.y0, self.x1, self.y1), box)
