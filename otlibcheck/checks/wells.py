"""Wells check: nwell and implant bands, tap edges and ties, edge margins, lvt gates and the latch-up reach."""

import math
import re

import klayout.db as db

from ..findings import Finding, InputError, NotApplicable
from ..views import MACRO, lef_text, micron
from .grid import exact

CHECK = "wells"
RULES = ("nwell_band", "implant_band", "tap_edge", "margin", "lvtn", "tie", "reach")

SIDES = ("left", "right")
IMPLANTS = ("nsdm", "psdm")
MARGIN_LAYERS = ("diff", "tap", "npc", "lvtn")
LAYERS = ("boundary", "nwell", "diff", "tap", "poly", "licon", "npc", "li1", "li1_label", "mcon", "met1",
          "met1_label", "nsdm", "psdm", "lvtn")
# the implant that each tap island swaps in
ISLANDS = {"ptap_island": "psdm", "ntap_island": "nsdm"}
TIES = {"n": "n-tap", "p": "p-tap"}
# further than any shape of a cell, in database units
FAR = 10 ** 8


# template values
class Rules:
    def __init__(self, template):
        self.template = template
        self.height = template.number("site.height")
        self.site = template.number("site.width")
        self.y_w = template.number("wells.y_w")
        if self.y_w >= self.height:
            raise InputError(template.path, f"wells.y_w ({self.y_w:g} um) is not below the row height")
        self.overhang = template.number("wells.nwell_side_overhang", zero=True)
        self.margins = {layer: template.number(f"edge_margin.{layer}") for layer in MARGIN_LAYERS}
        self.lvt_distance = template.number("lvtn.gate_distance_along_diffusion")
        self.lvt_enclosure = template.number("lvtn.gate_enclosure")
        self.reach = template.number("taps.reach")
        self.pitch = template.number("taps.pitch")
        self.prefix = self.name("cell_prefix")
        self.power = self.name("rails.power")
        self.ground = self.name("rails.ground")
        for key in LAYERS:
            template.layer(key)
        self.profiles = {kind: self.profile(kind) for kind in ("logic", "tap")}
        self.clearance = min(gap for layer, bottom, top in self.profiles["tap"]["islands"]
                             for gap in self.island_gaps(bottom, top))

    def name(self, key):
        value = self.template.need(key)
        if not isinstance(value, str) or not value:
            raise InputError(self.template.path, f"{key} must be a name, not {value!r}")
        return value

    def profile(self, kind):
        table = self.template.need(f"wells.{kind}")
        profile = {}
        for layer in ("nwell", *IMPLANTS):
            key = f"wells.{kind}.{layer}"
            side = self.template.need(key)
            if side not in ("above", "below"):
                raise InputError(self.template.path, f"{key} must be above or below, not {side!r}")
            profile[layer] = side
        if profile["nsdm"] == profile["psdm"]:
            raise InputError(self.template.path, f"wells.{kind} puts nsdm and psdm on the same side of y_w")

        # a tap needs both islands, a logic cell may have none
        profile["islands"] = []
        for key, layer in ISLANDS.items():
            if kind == "tap" or key in table:
                profile["islands"].append((layer, *self.island(kind, key, layer, profile)))
        return profile

    def island(self, kind, key, layer, profile):
        name = f"wells.{kind}.{key}"
        value = self.template.need(name)
        if not (isinstance(value, list) and len(value) == 2
                and all(isinstance(part, (int, float)) and not isinstance(part, bool) for part in value)
                and 0 <= value[0] < value[1] <= self.height):
            raise InputError(self.template.path, f"{name} must be [bottom, top] inside the row, not {value!r}")
        bottom, top = float(value[0]), float(value[1])
        if bottom < self.y_w < top:
            raise InputError(self.template.path, f"{name} straddles y_w")
        side = "below" if top <= self.y_w else "above"
        if profile[layer] == side:
            raise InputError(self.template.path, f"{name} lies in the {layer} band, so it swaps nothing")
        return bottom, top

    def island_gaps(self, bottom, top):
        """An island's distance from its row edge and from y_w, as written in the template."""
        bottom, top, y_w, height = (exact(value) for value in (bottom, top, self.y_w, self.height))
        gaps = (bottom, y_w - top) if top <= y_w else (bottom - y_w, height - top)
        return tuple(float(gap) for gap in gaps)

    def steps(self, value, dbu, key):
        count = exact(value) / exact(dbu)
        if count.denominator != 1:
            raise InputError(self.template.path, f"{key} ({value:g} um) is not a whole number of {dbu:g} um "
                                                 f"database units")
        return count.numerator


# one cell in database units
class Cell:
    def __init__(self, view, rules, kind):
        self.view, self.rules, self.kind = view, rules, kind
        self.name = view.name
        self.dbu = view.gds.dbu
        box = view.gds_boundary()
        self.left, self.bottom, self.right, self.top = box.left, box.bottom, box.right, box.top
        self.width = box.width()
        self.y_w = self.bottom + self.steps(rules.y_w, "wells.y_w")
        self.overhang = self.steps(rules.overhang, "wells.nwell_side_overhang")
        self.profile = rules.profiles[kind]
        self.regions = {}

    def region(self, key):
        if key not in self.regions:
            self.regions[key] = self.view.gds_region(key).merged()
        return self.regions[key]

    def steps(self, value, key):
        return self.rules.steps(value, self.dbu, key)

    def um(self, value):
        return micron(value, self.dbu)

    def span(self, side):
        return (self.y_w, self.top) if side == "above" else (self.bottom, self.y_w)

    def edge(self, side):
        return self.left if side == "left" else self.right

    def finding(self, rule, reason, place, measured=None, limit=None, layer=None):
        if place is not None:
            place = tuple(self.um(value) for value in place)
        if measured is not None:
            measured = self.um(measured)
        return Finding(self.name, CHECK, rule, reason, place=place, measured=measured, limit=limit, layer=layer)


def text(value):
    return f"{value:g}"


def box_place(box):
    return (box.left, box.bottom, box.right, box.top)


def spread(inner, outer, flat=False):
    """Least growth of outer, in dbu, that takes in inner (in y alone when flat); None when outer is empty."""
    if outer.is_empty():
        return None

    def covers(distance):
        grown = outer.sized(0, distance, 2) if flat else outer.sized(distance)
        return (inner - grown).is_empty()

    if covers(0):
        return 0
    box = inner.bbox() + outer.bbox()
    low, high = 0, max(box.width(), box.height()) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if covers(middle):
            high = middle
        else:
            low = middle
    return high


def enclosure(inner, outer):
    """Greatest d, in dbu, with inner grown by d inside outer; negative where inner pokes out."""
    box = inner.bbox()
    low = -(min(box.width(), box.height()) // 2 + 1)
    high = max(outer.bbox().width(), outer.bbox().height()) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (inner.sized(middle) - outer).is_empty():
            low = middle
        else:
            high = middle
    return low


def segment_distance(first, second):
    def to_point(point, edge):
        dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
        length = dx * dx + dy * dy
        t = 0 if length == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
        return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)

    return min(to_point(first.p1, second), to_point(first.p2, second),
               to_point(second.p1, first), to_point(second.p2, first))


def polygon_distance(first, second):
    if db.Region(first).interacting(db.Region(second)).count():
        return 0.0
    return min(segment_distance(one, other) for one in first.each_edge() for other in second.each_edge())


# nwell band
def overhang_strips(cell, nwell, side, low, high):
    """[(y0, y1, near, far, banded)]: for each stretch of the band rows, how far the nwell joined to the side
    edge reaches past it (negative where the cell's nwell stops short of the edge), how far any nwell does,
    and whether the cell has nwell at that height at all."""
    edge = cell.edge(side)
    zone = db.Box(edge - FAR, low, edge, high) if side == "left" else db.Box(edge, low, edge + FAR, high)
    beyond = (nwell & db.Region(zone)).merged()
    inside = (nwell & db.Region(db.Box(cell.left, low, cell.right, high))).merged()
    ys = {low, high}
    for polygon in list(beyond.each()) + list(inside.each()):
        ys.update(point.y for item in polygon.each_edge() for point in (item.p1, item.p2))
    ys = sorted(y for y in ys if low <= y <= high)

    strips = []
    for y0, y1 in zip(ys, ys[1:]):
        pieces = [polygon.bbox() for polygon in
                  (beyond & db.Region(db.Box(zone.left, y0, zone.right, y1))).merged().each()]
        own = [polygon.bbox() for polygon in
               (inside & db.Region(db.Box(cell.left, y0, cell.right, y1))).merged().each()]
        if side == "left":
            extents = [(edge - box.left, box.right == edge) for box in pieces]
            gap = min((box.left - edge for box in own), default=None)
        else:
            extents = [(box.right - edge, box.left == edge) for box in pieces]
            gap = min((edge - box.right for box in own), default=None)
        far = max((extent for extent, joined in extents), default=None)
        if gap:
            near = -gap
        else:
            near = max((extent for extent, joined in extents if joined), default=0)
        strips.append((y0, y1, near, far, gap is not None))
    return strips


def worst_side(sides, overhang):
    """(side, deviation, extent, y) of the side whose overhang lies furthest from the template's, or None.

    Where the cell has no nwell at some height, the band's edge has moved in y, which the band's
    cover measures, so only an overhang that reaches too far counts there.
    """
    worst = None
    for side, strips in sides.items():
        for y0, y1, near, far, banded in strips:
            for extent in (near, far):
                if extent is None or not banded and extent <= overhang:
                    continue
                deviation = abs(extent - overhang)
                if worst is None or deviation > worst[1]:
                    worst = (side, deviation, extent, (y0 + y1) // 2)
    return worst


def nwell_band(cell):
    nwell = cell.region("nwell")
    low, high = cell.span(cell.profile["nwell"])
    overhang = cell.overhang
    band = db.Box(cell.left - overhang, low, cell.right + overhang, high)
    found = []

    # the same overhang at both side edges
    sides = {side: overhang_strips(cell, nwell, side, low, high) for side in SIDES}
    side, deviation, extent, y = worst_side(sides, overhang) or (None, 0, 0, 0)
    if deviation:
        def span(strips):
            strips = [strip for strip in strips if strip[4] or (strip[3] or 0) > overhang] or strips
            return (min(near for y0, y1, near, far, banded in strips),
                    max(near if far is None else max(near, far) for y0, y1, near, far, banded in strips))

        def amount(least, most):
            least, most = text(cell.um(least)), text(cell.um(most))
            return f"{least} um" if least == most else f"{least} to {most} um"

        spans = {name: span(strips) for name, strips in sides.items()}
        if all(least >= 0 for least, most in spans.values()):
            words = (f"nwell overhangs the left edge by {amount(*spans['left'])} and the right edge by "
                     f"{amount(*spans['right'])}")
        else:
            # a negative reach is nwell that stops short of the edge
            parts = []
            for name, (least, most) in spans.items():
                if least >= 0:
                    parts.append(f"overhangs the {name} edge by {amount(least, most)}")
                elif most <= 0:
                    parts.append(f"stops {amount(-most, -least)} short of the {name} edge")
                else:
                    parts.append(f"reaches from {text(cell.um(-least))} um short of the {name} edge to "
                                 f"{text(cell.um(most))} um past it")
            words = "nwell " + " and ".join(parts)
        x = cell.edge(side) - extent if side == "left" else cell.edge(side) + extent
        found.append(cell.finding(
            "nwell_band", f"{words}, and the template asks {text(cell.rules.overhang)} um at both",
            (x, y), deviation, 0.0, "nwell"))

    # Below y_w, nwell further than the overhang from a side edge meets no neighbour's band,
    # so the band rule leaves it to DRC.
    allowed = db.Region(band)
    if cell.left + overhang < cell.right - overhang:
        free = (cell.bottom, low) if cell.profile["nwell"] == "above" else (high, cell.top)
        allowed.insert(db.Box(cell.left + overhang, free[0], cell.right - overhang, free[1]))
    rows = db.Region([db.Box(cell.left - FAR, low, cell.left, high), db.Box(cell.right, low, cell.right + FAR, high)])
    outside = (nwell - allowed - rows).merged()
    if not outside.is_empty():
        distance = spread(outside, allowed)
        found.append(cell.finding(
            "nwell_band",
            f"nwell reaches {text(cell.um(distance))} um past its band "
            f"({text(cell.um(low - cell.bottom))} to {text(cell.um(high - cell.bottom))} um, "
            f"{text(cell.rules.overhang)} um past each side edge)",
            box_place(outside.bbox()), distance, 0.0, "nwell"))

    # the band covered
    missing = (db.Region(db.Box(cell.left, low, cell.right, high)) - nwell).merged()
    if not missing.is_empty():
        distance = spread(missing, nwell)
        found.append(cell.finding(
            "nwell_band",
            "the cell has no nwell" if distance is None else
            f"nwell leaves part of its band uncovered, up to {text(cell.um(distance))} um from the nearest nwell",
            box_place(missing.bbox()), distance, None if distance is None else 0.0, "nwell"))
    return found


# implant bands along a side edge, as strips one dbu wide at x = 0..1
def strip(low, high):
    return db.Box(0, low, 1, high)


def edge_implants(cell, side):
    """{implant: region} of each implant met by the line one dbu inside a side edge."""
    x = cell.left if side == "left" else cell.right - 1
    line = db.Region(db.Box(x, -FAR, x + 1, FAR))
    return {implant: (cell.region(implant) & line).moved(-x, 0).merged() for implant in IMPLANTS}


def expected_implants(cell, profile, window=None):
    spans = {implant: db.Region(strip(*cell.span(profile[implant]))) for implant in IMPLANTS}
    for layer, bottom, top in profile["islands"]:
        island = db.Region(strip(cell.bottom + cell.steps(bottom, f"{layer} island"),
                                 cell.bottom + cell.steps(top, f"{layer} island")))
        for implant in IMPLANTS:
            spans[implant] = spans[implant] + island if implant == layer else spans[implant] - island
    if window is not None:
        spans = {implant: region & db.Region(strip(*window)) for implant, region in spans.items()}
    return {implant: region.merged() for implant, region in spans.items()}


def spans_text(cell, region):
    pieces = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in region.each())
    if not pieces:
        return "nowhere"
    return ", ".join(f"{text(cell.um(low - cell.bottom))} to {text(cell.um(high - cell.bottom))}"
                     for low, high in pieces) + " um"


def junction_text(cell, implants, window):
    """The gaps and overlaps between nsdm and psdm along an edge, in words."""
    frame = db.Region(strip(*window))
    gap = (frame - implants["nsdm"] - implants["psdm"]).merged()
    overlap = (implants["nsdm"] & implants["psdm"] & frame).merged()
    words = []
    if not gap.is_empty():
        words.append(f"a gap between nsdm and psdm at {spans_text(cell, gap)}")
    if not overlap.is_empty():
        words.append(f"nsdm over psdm at {spans_text(cell, overlap)}")
    return f", which leaves {' and '.join(words)}" if words else ""


def edge_deviations(cell):
    """[(deviation, side, implant, y, reason)] of each implant band that differs from the profile at a side edge."""
    expected = expected_implants(cell, cell.profile)
    found = []
    for side in SIDES:
        actual = edge_implants(cell, side)
        for implant in IMPLANTS:
            differ = actual[implant] ^ expected[implant]
            if differ.is_empty():
                continue
            short = spread(expected[implant], actual[implant], flat=True)
            deviation = None if short is None else max(short, spread(actual[implant], expected[implant], flat=True))
            reason = (f"at the {side} edge {implant} lies at {spans_text(cell, actual[implant])}, "
                      f"where the {cell.kind} profile asks {spans_text(cell, expected[implant])}"
                      f"{junction_text(cell, actual, (cell.bottom, cell.top))}")
            found.append((deviation, side, implant, differ.bbox().center().y, reason))

        # nothing past the side edge
        edge = cell.edge(side)
        beyond = db.Box(edge - FAR, -FAR, edge, FAR) if side == "left" else db.Box(edge, -FAR, edge + FAR, FAR)
        for implant in IMPLANTS:
            past = cell.region(implant) & db.Region(beyond)
            if not past.is_empty():
                box = past.bbox()
                extent = edge - box.left if side == "left" else box.right - edge
                found.append((extent, side, implant, box.center().y,
                              f"{implant} reaches {text(cell.um(extent))} um past the {side} edge"))
    return found


def junction_deviations(cell, window):
    """[(length, side, None, y, reason)] of each side edge whose implants near y_w differ from a logic cell's."""
    logic = dict(cell.rules.profiles["logic"], islands=[])
    expected = expected_implants(cell, logic, window)
    frame = db.Region(strip(*window))
    found = []
    for side in SIDES:
        actual = {implant: (region & frame).merged() for implant, region in edge_implants(cell, side).items()}
        differ = db.Region()
        for implant in IMPLANTS:
            differ += actual[implant] ^ expected[implant]
        differ = differ.merged()
        if differ.is_empty():
            continue
        length = sum(polygon.bbox().height() for polygon in differ.each())
        reason = (f"within {text(cell.rules.clearance)} um of y_w at the {side} edge, nsdm lies at "
                  f"{spans_text(cell, actual['nsdm'])} and psdm at {spans_text(cell, actual['psdm'])}, where a "
                  f"logic cell has nsdm at {spans_text(cell, expected['nsdm'])} and psdm at "
                  f"{spans_text(cell, expected['psdm'])}{junction_text(cell, actual, window)}")
        found.append((length, side, None, differ.bbox().center().y, reason))
    return found


def worst_deviation(deviations):
    # a band that is missing outright counts as the worst
    return max(deviations, key=lambda item: math.inf if item[0] is None else item[0])


def implant_band(cell):
    deviations = edge_deviations(cell)
    if not deviations:
        return []
    deviation, side, implant, y, reason = worst_deviation(deviations)
    if len(deviations) > 1:
        reason += f" (the worst of {len(deviations)} edge bands that differ)"
    return [cell.finding("implant_band", reason, (cell.edge(side), y), deviation,
                         None if deviation is None else 0.0, implant)]


# tap islands and the tap's edges at y_w
def tap_edge(cell):
    rules = cell.rules
    clearance = cell.steps(rules.clearance, "the tap islands' clearance")
    found = []

    # each island keeps its distance from y_w and from the row edge
    worst = None
    for implant in IMPLANTS:
        side = "below" if cell.profile[implant] == "above" else "above"
        low, high = cell.span(side)
        pieces = (cell.region(implant) & db.Region(db.Box(cell.left, low, cell.right, high))).merged()
        for polygon in pieces.each():
            box = polygon.bbox()
            if side == "below":
                gaps = ((box.bottom - cell.bottom, "the bottom edge", box.bottom), (cell.y_w - box.top, "y_w", box.top))
            else:
                gaps = ((box.bottom - cell.y_w, "y_w", box.bottom), (cell.top - box.top, "the top edge", box.top))
            for gap, what, y in gaps:
                if worst is None or gap < worst[0]:
                    worst = (gap, what, implant, box.center().x, y)
    if worst is not None and worst[0] < clearance:
        gap, what, implant, x, y = worst
        found.append(cell.finding(
            "tap_edge", f"the {implant} island lies {text(cell.um(gap))} um from {what}, and the template's "
                        f"islands keep {text(rules.clearance)} um", (x, y), gap, rules.clearance, implant))

    # at the side edges, near y_w, the bands of a logic cell
    deviations = junction_deviations(cell, (cell.y_w - clearance, cell.y_w + clearance))
    if deviations:
        length, side, implant, y, reason = worst_deviation(deviations)
        found.append(cell.finding("tap_edge", reason, (cell.edge(side), y), length, 0.0))
    return found


# margins from the four edges
def margin(cell):
    found = []
    for layer in MARGIN_LAYERS:
        limit = cell.rules.margins[layer]
        distance = cell.steps(limit, f"edge_margin.{layer}")
        worst = None
        for polygon in cell.region(layer).each():
            box = polygon.bbox()
            for gap, edge in ((box.left - cell.left, "left"), (cell.right - box.right, "right"),
                              (box.bottom - cell.bottom, "bottom"), (cell.top - box.top, "top")):
                if worst is None or gap < worst[0]:
                    worst = (gap, edge, polygon)
        if worst is None or worst[0] >= distance:
            continue
        gap, edge, polygon = worst
        inner = db.Box(cell.left + distance, cell.bottom + distance, cell.right - distance, cell.top - distance)
        close = db.Region(polygon) - db.Region(inner)
        found.append(cell.finding("margin", f"{layer} lies {text(cell.um(gap))} um from the {edge} edge, and the "
                                            f"template keeps {text(limit)} um",
                                  box_place(close.bbox()), gap, limit, layer))
    return found


# lvt gates
def lvtn(cell):
    rules = cell.rules
    diff, lvtn_region = cell.region("diff"), cell.region("lvtn")
    gates = (cell.region("poly") & diff).merged()
    lvt, regular = gates.interacting(lvtn_region), gates.not_interacting(lvtn_region)
    found = []

    # lvtn around each lvt gate
    worst = None
    for gate in lvt.each():
        amount = enclosure(db.Region(gate), lvtn_region)
        if worst is None or amount < worst[0]:
            worst = (amount, gate)
    if worst is not None and worst[0] < cell.steps(rules.lvt_enclosure, "lvtn.gate_enclosure"):
        amount, gate = worst
        words = f"encloses the lvt gate by {text(cell.um(amount))} um" if amount >= 0 else \
            f"leaves {text(cell.um(-amount))} um of the lvt gate outside"
        found.append(cell.finding("lvtn", f"lvtn {words}, and the template asks {text(rules.lvt_enclosure)} um",
                                  box_place(gate.bbox()), amount, rules.lvt_enclosure, "lvtn"))

    # lvt gate to regular gate along one diffusion
    worst = None
    for shape in diff.each():
        on = db.Region(shape)
        for first in lvt.interacting(on).each():
            for second in regular.interacting(on).each():
                distance = polygon_distance(first, second)
                if worst is None or distance < worst[0]:
                    worst = (distance, first, second)
    if worst is not None and worst[0] < cell.steps(rules.lvt_distance, "lvtn.gate_distance_along_diffusion"):
        distance, first, second = worst
        found.append(cell.finding("lvtn", f"an lvt gate lies {text(cell.um(distance))} um from a regular gate on "
                                          f"the same diffusion, and the template asks {text(rules.lvt_distance)} um",
                                  box_place(first.bbox() + second.bbox()), distance, rules.lvt_distance, "poly"))
    return found


# ties of the tap cell
def labelled(cell, region, key, net):
    points = [db.Point(x, y) for string, x, y in cell.view.gds_texts(key) if string == net]
    return any(polygon.inside(point) for polygon in region.each() for point in points)


def tie(cell):
    """(findings, {kind: [licon boxes]}) of the tap's n-tap and p-tap, with boxes relative to the cell's corner."""
    rules = cell.rules
    tap, nwell, licon = cell.region("tap"), cell.region("nwell"), cell.region("licon")
    kinds = {
        "n": (tap.inside(cell.region("nsdm")).inside(nwell), rules.power, "tap inside nsdm and nwell"),
        "p": (tap.inside(cell.region("psdm")).outside(nwell), rules.ground, "tap inside psdm and outside nwell"),
    }
    found, ties = [], {}
    for kind, (candidates, rail, what) in kinds.items():
        ties[kind] = []
        problems = []
        for polygon in candidates.each():
            contacts = licon.interacting(db.Region(polygon))
            li1 = cell.region("li1").interacting(contacts)
            met1 = cell.region("met1").interacting(cell.region("mcon").interacting(li1))
            if contacts.is_empty():
                problems.append((polygon, "has no licon"))
            elif li1.is_empty():
                problems.append((polygon, "has licons but no li1 on them"))
            elif not (labelled(cell, li1, "li1_label", rail) or labelled(cell, met1, "met1_label", rail)):
                problems.append((polygon, f"has li1 that does not reach {rail}"))
            else:
                ties[kind] += [contact.bbox().moved(-cell.left, -cell.bottom) for contact in contacts.each()]
        if ties[kind]:
            continue
        if problems:
            polygon, problem = problems[0]
            found.append(cell.finding("tie", f"the {TIES[kind]} {problem}", box_place(polygon.bbox())))
        else:
            found.append(cell.finding("tie", f"the tap has no {TIES[kind]} ({what})",
                                      box_place(db.Box(cell.left, cell.bottom, cell.right, cell.top))))
    return found, ties


# latch-up reach at the tap pitch
def tie_distance(x, y, ties):
    return min(math.hypot(max(0, box.left - x, x - box.right), max(0, box.bottom - y, y - box.top)) for box in ties)


def crossing(y, left, right, low, high):
    """The x between two taps where the nearest tie of the left tap and of the right one are equally far."""
    while high - low > 1:
        middle = (low + high) // 2
        if tie_distance(middle, y, left) < tie_distance(middle, y, right):
            low = middle
        else:
            high = middle
    return high


def y_candidates(bottom, top, ties):
    """Heights in a diffusion where the distance to the nearest tie can peak."""
    ys = {bottom, top}
    spans = sorted({(box.bottom, box.top) for box in ties})
    ys.update(y for low, high in spans for y in (low, high) if bottom < y < top)
    ys.update((first[1] + second[0]) // 2 for first, second in zip(spans, spans[1:])
              if bottom < (first[1] + second[0]) // 2 < top)
    return sorted(ys)


def worst_reach(rects, ties, pitch, tap_width, cell_width, site):
    """(distance, x, y) in dbu: the point of the rects furthest from its nearest tie, over every site between
    two taps a pitch apart and both flips of each cell. rects and ties are boxes from their cell's corner."""
    worst = None
    placements = range(0, (pitch - tap_width - cell_width) // site + 1)
    for tap_flip in (False, True):
        own = [db.Box(tap_width - box.right, box.bottom, tap_width - box.left, box.top) if tap_flip else box
               for box in ties]
        left, right = own, [box.moved(pitch, 0) for box in own]
        for cell_flip in (False, True):
            for rect in rects:
                x0, x1 = (cell_width - rect.right, cell_width - rect.left) if cell_flip else (rect.left, rect.right)
                for y in y_candidates(rect.bottom, rect.top, ties):
                    middle = crossing(y, left, right, tap_width, pitch)
                    for step in placements:
                        origin = tap_width + step * site
                        for target in (middle - 1, middle):
                            x = min(max(target, origin + x0), origin + x1)
                            distance = min(tie_distance(x, y, left), tie_distance(x, y, right))
                            if worst is None or distance > worst[0]:
                                inside = x - origin
                                worst = (distance, cell_width - inside if cell_flip else inside, y)
    return worst


def diffusion_rects(region, cell):
    rects = []
    for polygon in region.each():
        rects += [piece.bbox().moved(-cell.left, -cell.bottom) for piece in polygon.decompose_trapezoids()]
    return rects


def reach(cell, tap, ties):
    rules = cell.rules
    pitch, site = cell.steps(rules.pitch, "taps.pitch"), cell.steps(rules.site, "site.width")
    scale = db.ICplxTrans(tap.dbu / cell.dbu)
    tap_width = round(tap.width * tap.dbu / cell.dbu)
    room = pitch - tap_width
    if cell.width > room:
        return [cell.finding("reach", f"the cell is {text(cell.um(cell.width))} um wide, and the room between two "
                                      f"{tap.name} at the {text(rules.pitch)} um pitch is {text(cell.um(room))} um",
                             box_place(db.Box(cell.left, cell.bottom, cell.right, cell.top)),
                             cell.width, cell.um(room))]

    # diffusion inside nwell is tied by the n-tap, the rest by the p-tap
    diff, nwell = cell.region("diff"), cell.region("nwell")
    worst, missing = None, []
    for kind, region in (("n", diff & nwell), ("p", diff - nwell)):
        rects = diffusion_rects(region.merged(), cell)
        if not rects:
            continue
        if not ties[kind]:
            missing.append(kind)
            continue
        distance, x, y = worst_reach(rects, [box.transformed(scale) for box in ties[kind]], pitch, tap_width,
                                     cell.width, site)
        if worst is None or distance > worst[0]:
            worst = (distance, x, y, kind)

    found = []
    for kind in missing:
        found.append(cell.finding("reach", f"{tap.name} has no {TIES[kind]} tied to its rail, so no diffusion "
                                           f"{'inside' if kind == 'n' else 'outside'} nwell is within reach",
                                  box_place(db.Box(cell.left, cell.bottom, cell.right, cell.top))))
    if worst is not None and worst[0] * cell.dbu > rules.reach:
        distance, x, y, kind = worst
        found.append(cell.finding(
            "reach", f"with {tap.name} every {text(rules.pitch)} um, diffusion at ({text(cell.um(x))}, "
                     f"{text(cell.um(y))}) lies {text(cell.um(distance))} um from the nearest {TIES[kind]} contact, "
                     f"past the {text(rules.reach)} um reach",
            (cell.left + x, cell.bottom + y), distance, rules.reach, "diff"))
    return found


# the tap cells
def tap_names(library, rules):
    """Cells whose LEF CLASS is CORE WELLTAP, or else the template's prefix with tap_1."""
    classes = {}
    for path in sorted({view.lef_file for view in library.cells.values()}, key=str):
        for match in MACRO.finditer(lef_text(path)):
            found = re.search(r"^\s*CLASS\s+([^;]*);", match[2], re.M)
            if found:
                classes[match[1]] = found[1].split()
    taps = [name for name in library.cells if classes.get(name, [])[:1] == ["CORE"] and "WELLTAP" in classes[name]]
    if taps:
        return taps
    fallback = rules.prefix + "tap_1"
    if fallback in library.cells:
        return [fallback]
    raise InputError(library.manifest.path, f"no cell of the manifest is a tap: no macro has CLASS CORE WELLTAP, "
                                            f"and there is no {fallback}")


def placed(library, rules, taps):
    """({name: Cell} of the cells that hold y_w, {name: reason} of those that don't)."""
    cells, misfits = {}, {}
    for name, view in library.cells.items():
        box = view.gds_boundary()
        y_w = box.bottom + rules.steps(rules.y_w, view.gds.dbu, "wells.y_w")
        if box.bottom < y_w < box.top:
            cells[name] = Cell(view, rules, "tap" if name in taps else "logic")
        else:
            misfits[name] = (f"the cell is {text(micron(box.height(), view.gds.dbu))} um high, so y_w "
                             f"({text(rules.y_w)} um) lies outside it (see grid.height)")
    return cells, misfits


def run(library):
    rules = Rules(library.template)
    taps = tap_names(library, rules)
    cells, _ = placed(library, rules, taps)

    found, ties = [], {}
    for name, cell in cells.items():
        found += nwell_band(cell)
        found += implant_band(cell)
        if name in taps:
            found += tap_edge(cell)
        found += margin(cell)
        found += lvtn(cell)
        if name in taps:
            tie_found, ties[name] = tie(cell)
            found += tie_found
    for name, cell in cells.items():
        if name not in taps:
            for tap in ties:
                found += reach(cell, cells[tap], ties[tap])
    return found


def not_applicable(library):
    """The tap rules on logic cells, the reach on taps, and every rule on a cell that does not hold y_w."""
    rules = Rules(library.template)
    taps = tap_names(library, rules)
    cells, misfits = placed(library, rules, taps)
    read = [tap for tap in taps if tap in cells]
    found = []
    for name in library.cells:
        if name in misfits:
            found += [NotApplicable(name, CHECK, rule, misfits[name]) for rule in RULES]
        elif name in taps:
            found.append(NotApplicable(name, CHECK, "reach", "a tap cell is where the reach is measured from"))
        else:
            found.append(NotApplicable(name, CHECK, "tap_edge", "tap islands are checked on tap cells only"))
            found.append(NotApplicable(name, CHECK, "tie", "ties are checked on tap cells only"))
            if not read:
                found.append(NotApplicable(name, CHECK, "reach", f"no tap cell holds y_w, so no tie could be "
                                                                 f"read ({'; '.join(misfits[tap] for tap in taps)})"))
    return found
