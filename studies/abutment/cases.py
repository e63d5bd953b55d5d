"""Case families for the abutment study, and the cases they draw from their fixed seeds.

A family names one rule, the cells it may use, where its edit goes and the
distance it is drawn at, just inside the rule for a clean case and just outside
for a violating one. Each draw is measured on the built cells before it is
kept, so the case's own rule is met or broken by exactly the drawn distance.
"""

import math
import random
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from studies.definitions import CaseError, read_definitions
from studies.definitions import number as _number
from .geometry import GRID, CellShapes, dbu, distance, placement, um

KINDS = ("spacing", "diagonal", "rail_via", "nwell_gap", "implant_bay", "implant_butt", "short", "lvtn_gate",
         "nwell_tongue", "gate", "control")
TOOLS = ("magic", "klayout", "extraction")
SIDE_FLIPS = ("N", "FN")
RAILS = ("VPWR", "VGND")

# draws a case may take before its family is called impossible
ATTEMPTS = 400
PLACEMENTS = 80

# What each new shape of a gate case keeps from the shapes that the two cells
# already hold, in um: difftap.3, poly.4, licon.14, lvtn.3a and difftap.9 for
# the diffusion, poly.2 and poly.4 for the poly bar, licon.2 and licon.13 for
# the contact, li.3 for its li1 pad. The bar and the contact keep 0.1 um from
# contacts and poly that they are not measured against.
GATE_KEEPOUTS = {
    "diff": {"diff": 0.27, "tap": 0.27, "poly": 0.075, "licon": 0.19, "lvtn": 0.38, "nwell": 0.34},
    "poly": {"poly": 0.21, "diff": 0.075, "tap": 0.075, "licon": 0.1},
    "licon": {"licon": 0.17, "npc": 0.09, "poly": 0.1},
    "li1": {"li1": 0.17},
}
# li.5 and licon.5c: the contact's li1 pad reaches 0.08 um past it along the
# junction, and the diffusion holds it with this much to spare on every side
LI_PAD = 0.08
CONTACT_ENCLOSURE = 0.06
LICON = 0.17


@dataclass
class Family:
    name: str
    kind: str
    rule: str
    count: int
    seed: int
    judges: dict
    audit: list
    cells: list
    neighbours: list
    orientation: str = "side"
    layer: str = None
    targets: list = None
    clean: object = None
    violating: object = None
    edit: list = None
    target: str = "cell"
    partner: list = None
    margin: float = None
    keepout: dict = field(default_factory=dict)
    implant: bool = False
    height: list = None
    modes: list = None
    tongue: float = None
    spare: list = None


@dataclass
class Definitions:
    path: Path
    cells: list
    tap: str
    window: float
    gap: float
    columns: int
    families: list


@dataclass
class Edit:
    slot: str
    layer: str
    op: str
    box: tuple


@dataclass
class Label:
    text: str
    layer: str
    x: float
    y: float


@dataclass
class Case:
    name: str
    family: str
    kind: str
    rule: str
    intent: str
    distance: object
    orientation: str
    cells: dict
    flips: dict
    offset: float
    edits: list
    labels: list
    judges: dict
    audit: list
    edited: str = None

    def as_dict(self):
        return asdict(self)


# definitions
def load_definitions(folder, template):
    path, data = read_definitions(folder)

    study = data.get("study")
    if not isinstance(study, dict):
        raise CaseError(f"{path}: no [study] table")
    for key in ("cells", "tap", "window", "gap", "columns"):
        if key not in study:
            raise CaseError(f"{path}: [study] has no {key}")
    cells = study["cells"]
    if not (isinstance(cells, list) and cells and all(isinstance(name, str) for name in cells)):
        raise CaseError(f"{path}: [study] cells must be a list of cell names")
    if study["tap"] not in cells:
        raise CaseError(f"{path}: the tap cell {study['tap']} is not one of the study's cells")
    for key in ("window", "gap"):
        if not _number(study[key]) or study[key] <= 0:
            raise CaseError(f"{path}: [study] {key} must be a positive length")
    if not isinstance(study["columns"], int) or study["columns"] < 1:
        raise CaseError(f"{path}: [study] columns must be a positive whole number")

    entries = data.get("family")
    if not (isinstance(entries, list) and entries):
        raise CaseError(f"{path}: no [[family]] entries")
    families, names = [], set()
    for index, entry in enumerate(entries, 1):
        family = _family(path, index, entry, cells, template)
        if family.name in names:
            raise CaseError(f"{path}: family {family.name} is defined twice")
        names.add(family.name)
        families.append(family)
    return Definitions(path, cells, study["tap"], float(study["window"]), float(study["gap"]), study["columns"],
                       families)



def _family(path, index, entry, cells, template):
    where = f"{path}: family {entry.get('name', index) if isinstance(entry, dict) else index}"
    if not isinstance(entry, dict):
        raise CaseError(f"{where} is not a table")
    for key in ("name", "kind", "rule", "count", "seed"):
        if key not in entry:
            raise CaseError(f"{where} has no {key}")
    if not (isinstance(entry["name"], str) and re.fullmatch(r"[a-z][a-z0-9_]*", entry["name"])):
        raise CaseError(f"{where}: name must be lower case letters, digits and underscores")
    if entry["kind"] not in KINDS:
        raise CaseError(f"{where}: kind {entry['kind']!r} is not one of {', '.join(KINDS)}")
    if not isinstance(entry["count"], int) or entry["count"] < 1:
        raise CaseError(f"{where}: count must be a positive whole number")
    if entry["kind"] != "control" and entry["count"] % 2:
        raise CaseError(f"{where}: count must be even, half clean and half violating")
    if not isinstance(entry["seed"], int):
        raise CaseError(f"{where}: seed must be a whole number")

    known = set(Family.__dataclass_fields__) | set(TOOLS)
    unknown = sorted(set(entry) - known - {"judges"})
    if unknown:
        raise CaseError(f"{where}: unknown keys {', '.join(unknown)}")

    judges = {}
    for tool in TOOLS:
        value = entry.get(tool, [] if tool != "extraction" else False)
        if tool == "extraction":
            if not isinstance(value, bool):
                raise CaseError(f"{where}: extraction must be true or false")
            if value:
                judges[tool] = True
        else:
            if not (isinstance(value, list) and all(isinstance(name, str) for name in value)):
                raise CaseError(f"{where}: {tool} must be a list of that tool's rule names")
            if value:
                judges[tool] = value
    if entry["kind"] == "control":
        judges = {"magic": ["*"], "klayout": ["*"], "extraction": True}

    def names(key, default):
        value = entry.get(key, default)
        if not (isinstance(value, list) and value and all(isinstance(name, str) for name in value)):
            raise CaseError(f"{where}: {key} must be a list of cell names")
        for name in value:
            if name not in cells:
                raise CaseError(f"{where}: {key} names {name}, which is not one of the study's cells")
        return value

    family = Family(name=entry["name"], kind=entry["kind"], rule=str(entry["rule"]), count=entry["count"],
                    seed=entry["seed"], judges=judges, audit=entry.get("audit", [entry["rule"]]),
                    cells=names("cells", cells), neighbours=names("neighbours", cells))
    for key in ("orientation", "layer", "targets", "clean", "violating", "edit", "target", "partner", "margin",
                "keepout", "implant", "height", "modes", "tongue", "spare"):
        if key in entry:
            setattr(family, key, entry[key])

    if family.orientation not in ("side", "vertical"):
        raise CaseError(f"{where}: orientation must be side or vertical")
    if not (isinstance(family.audit, list) and all(isinstance(name, str) for name in family.audit)):
        raise CaseError(f"{where}: audit must be a list of rule names")
    layers = template["layers"]
    if family.layer is not None and family.layer not in layers:
        raise CaseError(f"{where}: layer {family.layer} is not a template layer")
    family.targets = family.targets or ([family.layer] if family.layer else [])
    for layer in list(family.targets) + list(family.keepout):
        if layer not in layers:
            raise CaseError(f"{where}: {layer} is not a template layer")
    if not isinstance(family.keepout, dict) or not all(_number(value) for value in family.keepout.values()):
        raise CaseError(f"{where}: keepout must map layers to lengths")

    need = {
        "spacing": ("layer", "clean", "violating", "edit"),
        "diagonal": ("layer", "clean", "violating", "edit", "partner"),
        "rail_via": ("clean", "violating"),
        "nwell_gap": ("clean", "violating"),
        "implant_bay": ("layer", "clean", "violating", "height"),
        "implant_butt": ("clean", "violating", "modes"),
        "short": ("layer", "clean", "violating"),
        "lvtn_gate": ("clean", "violating"),
        "nwell_tongue": ("clean", "violating", "edit", "tongue", "margin"),
        "gate": ("clean", "violating", "edit", "spare", "modes"),
        "control": (),
    }[family.kind]
    for key in need:
        if getattr(family, key) is None:
            raise CaseError(f"{where}: a {family.kind} family needs {key}")
    if family.kind == "gate":
        _gate_family(family, where)
    elif family.kind == "diagonal":
        for key in ("clean", "violating"):
            value = getattr(family, key)
            if not (isinstance(value, list) and len(value) == 2 and all(_number(item) for item in value)):
                raise CaseError(f"{where}: {key} must be [dx, dy] for a diagonal family")
    elif family.kind != "control":
        for key in ("clean", "violating"):
            if not _number(getattr(family, key)):
                raise CaseError(f"{where}: {key} must be a length")
    if family.tongue is not None and (not _number(family.tongue) or family.tongue <= 0):
        raise CaseError(f"{where}: tongue must be a positive length")
    if family.kind in ("nwell_tongue", "gate") and family.orientation != "side":
        raise CaseError(f"{where}: a {family.kind} family draws side junctions only")
    for key in ("edit", "partner", "height", "spare"):
        value = getattr(family, key)
        pair = isinstance(value, list) and len(value) == 2 and all(_number(item) for item in value)
        if value is not None and not pair:
            raise CaseError(f"{where}: {key} must be a pair of lengths")
    if family.target not in ("cell", "partner"):
        raise CaseError(f"{where}: target must be cell or partner")
    if family.target == "partner" and family.partner is None:
        raise CaseError(f"{where}: a partner target needs partner = [width, height]")
    if family.kind in ("spacing", "diagonal") and family.margin is None and family.target == "partner":
        family.margin = template["edge_margin"].get(family.layer)
        if family.margin is None:
            raise CaseError(f"{where}: give margin, the partner's distance from the junction")
    return family


def _gate_family(family, where):
    """One family, several rules: each mode names a rule, its clean and violating distances, and its judges."""
    modes = family.modes
    if not (isinstance(modes, list) and modes and all(isinstance(mode, str) for mode in modes)):
        raise CaseError(f"{where}: modes must be a list of the rule names the family draws")
    for key in ("clean", "violating"):
        value = getattr(family, key)
        if not (isinstance(value, dict) and set(value) == set(modes) and all(_number(item) for item in value.values())):
            raise CaseError(f"{where}: {key} must give a length for each of the modes {', '.join(modes)}")
    for mode in modes:
        if mode not in family.audit:
            raise CaseError(f"{where}: audit does not name the mode {mode}")
    if family.count % (2 * len(modes)):
        raise CaseError(f"{where}: count must give each mode as many clean cases as violating ones")


# drawing frame
def frame(slot, near, far, start, end):
    """A box by its distance from the junction (near, far) into the cell in slot, and its span along the junction."""
    if slot == "right":
        return db.Box(near, start, far, end)
    if slot == "left":
        return db.Box(-far, start, -near, end)
    if slot == "upper":
        return db.Box(start, near, end, far)
    return db.Box(start, -far, end, -near)


def depth(slot, box):
    """Distance of a box from the junction into its slot's side."""
    return {"right": box.left, "left": -box.right, "upper": box.bottom, "lower": -box.top}[slot]


def reach_into(slot, box):
    """How far a box reaches into slot's side of the junction."""
    return {"right": box.right, "left": -box.left, "upper": box.top, "lower": -box.bottom}[slot]


def along(slot, box):
    return (box.bottom, box.top) if slot in ("left", "right") else (box.left, box.right)


def other(slot):
    return {"left": "right", "right": "left", "lower": "upper", "upper": "lower"}[slot]


class Pair:
    """Two built cells placed at one junction, with their shapes in junction coordinates."""

    def __init__(self, shapes, orientation, cells, flips, offset=0):
        self.orientation, self.cells, self.flips, self.offset = orientation, cells, flips, offset
        self.trans = {slot: placement(shapes[name], flips[slot], slot, offset) for slot, name in cells.items()}
        self.shapes = {slot: shapes[name] for slot, name in cells.items()}
        self._cache = {}

    def region(self, slot, layer):
        key = (slot, layer)
        if key not in self._cache:
            self._cache[key] = self.shapes[slot].region(layer).transformed(self.trans[slot])
        return self._cache[key]

    def layers(self, slot, layers):
        region = db.Region()
        for layer in layers:
            region += self.region(slot, layer)
        return region.merged()

    def both(self, layer):
        return (self.region(self.slots[0], layer) + self.region(self.slots[1], layer)).merged()

    @property
    def slots(self):
        return ("left", "right") if self.orientation == "side" else ("lower", "upper")

    def span(self):
        """The stretch of the junction that both cells share, in dbu along it."""
        if self.orientation == "side":
            return 0, self.shapes["left"].height
        lower, upper = self.shapes["lower"], self.shapes["upper"]
        return max(0, self.offset), min(lower.width, self.offset + upper.width)

    def boundary(self, slot):
        cell = self.shapes[slot]
        return db.Box(0, 0, cell.width, cell.height).transformed(self.trans[slot])

    def local(self, slot, box):
        return box.transformed(self.trans[slot].inverted())


def _grid(value):
    return int(round(value / GRID)) * GRID


# generation
class Generator:
    def __init__(self, definitions, gds_folder, template):
        self.definitions = definitions
        self.template = template
        layers = {key: tuple(value) for key, value in template["layers"].items()}
        self.shapes = {name: CellShapes(name, Path(gds_folder) / f"{name}.gds", layers) for name in definitions.cells}
        self.height = self.shapes[definitions.cells[0]].height
        self.y_w = dbu(template["wells"]["y_w"])

    def cases(self):
        found = []
        for family in self.definitions.families:
            found += self.family_cases(family)
        return found

    def family_cases(self, family):
        rng = random.Random(family.seed)
        draw = getattr(self, f"_draw_{family.kind}")
        cases = []
        for number in range(family.count):
            intent = "clean" if family.kind == "control" or number % 2 == 0 else "violating"
            name = f"{family.name}_{number + 1:03d}"
            for _ in range(ATTEMPTS):
                case = draw(family, rng, name, intent)
                if case is not None:
                    cases.append(case)
                    break
            else:
                raise CaseError(f"{self.definitions.path}: family {family.name} could not place case {name} "
                                f"in {ATTEMPTS} draws; its cells or distances leave no room")
        return cases

    # pairs
    def _pair(self, family, rng):
        if family.orientation == "side":
            edited = rng.choice(("left", "right"))
            cells = {edited: rng.choice(family.cells), other(edited): rng.choice(family.neighbours)}
            flips = {"left": rng.choice(SIDE_FLIPS), "right": rng.choice(SIDE_FLIPS)}
            return Pair(self.shapes, "side", cells, flips), edited
        edited = rng.choice(("lower", "upper"))
        cells = {edited: rng.choice(family.cells), other(edited): rng.choice(family.neighbours)}
        rail = rng.choice(RAILS)
        lower_x, upper_x = rng.choice(SIDE_FLIPS) == "FN", rng.choice(SIDE_FLIPS) == "FN"
        # VPWR is shared by a lower row as drawn and an upper row mirrored about the x axis, VGND the other way round
        lower = {(False, "VPWR"): "N", (True, "VPWR"): "FN",
                 (False, "VGND"): "FS", (True, "VGND"): "S"}[(lower_x, rail)]
        upper = {(False, "VPWR"): "FS", (True, "VPWR"): "S",
                 (False, "VGND"): "N", (True, "VGND"): "FN"}[(upper_x, rail)]
        site = dbu(self.template["site"]["width"])
        lower_width, upper_width = self.shapes[cells["lower"]].width, self.shapes[cells["upper"]].width
        offsets = list(range(-(upper_width - site), lower_width - site + 1, site))
        offset = rng.choice(offsets)
        return Pair(self.shapes, "vertical", cells, {"lower": lower, "upper": upper}, offset), edited

    def _case(self, family, name, intent, pair, edited, value, edits, labels=(), mode=None):
        # a family of several rules judges each case by its own rule alone
        rule, judges, audit = family.rule, family.judges, family.audit
        if mode is not None:
            rule, audit = mode, [mode]
            judges = {tool: [mode] for tool, names in family.judges.items() if mode in names}
        return Case(name=name, family=family.name, kind=family.kind, rule=rule, intent=intent,
                    distance=value, orientation=pair.orientation,
                    cells={slot: pair.cells[slot] for slot in pair.slots},
                    flips={slot: pair.flips[slot] for slot in pair.slots},
                    offset=um(pair.offset), edits=[self._edit(pair, *item) for item in edits],
                    labels=[Label(text, layer, um(x), um(y)) for text, layer, x, y in labels],
                    judges=judges, audit=audit, edited=edited)

    def _edit(self, pair, slot, layer, op, box):
        local = pair.local(slot, box)
        return Edit(slot, layer, op, (um(local.left), um(local.bottom), um(local.right), um(local.top)))

    def _drawn(self, family, intent):
        value = family.clean if intent == "clean" else family.violating
        return [dbu(item) for item in value] if isinstance(value, list) else dbu(value)

    def _inside_boundary(self, pair, slot, box):
        return pair.boundary(slot).contains(box.p1) and pair.boundary(slot).contains(box.p2)

    def _keepouts(self, family, pair, box, skip=()):
        shape = db.Region(box)
        for layer, limit in family.keepout.items():
            if layer in skip:
                continue
            found = distance(shape, pair.both(layer), dbu(limit) + 1)
            if found is not None and found < dbu(limit):
                return False
        return True

    def _implanted(self, pair, box):
        """Diffusion must sit in one implant with 0.125 um to spare, pdiff in nwell by 0.18, ndiff 0.34 from it."""
        grown = db.Region(box.enlarged(125, 125))
        nwell = pair.both("nwell")
        if (grown - pair.both("psdm")).is_empty():
            return (db.Region(box.enlarged(180, 180)) - nwell).is_empty()
        if (grown - pair.both("nsdm")).is_empty():
            found = distance(db.Region(box), nwell, 341)
            return found is None
        return False

    # spacing across a junction, facing or at a corner
    def _draw_spacing(self, family, rng, name, intent):
        pair, edited = self._pair(family, rng)
        neighbour = other(edited)
        drawn = self._drawn(family, intent)
        rule = self._drawn(family, "clean")
        width, height = dbu(family.edit[0]), dbu(family.edit[1])
        own = pair.layers(edited, family.targets)
        theirs = pair.layers(neighbour, family.targets)
        low, high = pair.span()
        if not self._apart(pair, own, theirs, rule):
            return None

        partner, real = None, None
        if family.target == "partner":
            partner_width, partner_height = dbu(family.partner[0]), dbu(family.partner[1])
            margin = dbu(family.margin)
            if high - low < max(partner_height, height):
                return None
            for _ in range(PLACEMENTS):
                start = _grid(rng.uniform(low, high - partner_height))
                box = frame(neighbour, margin, margin + partner_width, start, start + partner_height)
                if self._partner_fits(family, pair, neighbour, box, theirs, own, rule):
                    partner = box
                    break
            if partner is None:
                return None
            real = theirs
            theirs = (theirs + db.Region(partner)).merged()

        for _ in range(PLACEMENTS):
            if partner is not None:
                spare = max(0, along(neighbour, partner)[1] - along(neighbour, partner)[0] - height)
                start = along(neighbour, partner)[0] + _grid(rng.uniform(0, spare))
                near = drawn - dbu(family.margin)
            else:
                start = _grid(rng.uniform(low, high - height))
                facing = theirs & frame(neighbour, 0, drawn, start, start + height)
                if facing.is_empty():
                    continue
                near = drawn - min(depth(neighbour, polygon.bbox()) for polygon in facing.each())
            if near < 0:
                continue
            box = frame(edited, near, near + width, start, start + height)
            if not self._inside_boundary(pair, edited, box):
                continue
            if not self._edit_fits(family, pair, edited, box, own, theirs, drawn, real=real):
                continue
            edits = [(edited, family.layer, "add", box)]
            if partner is not None:
                edits.append((neighbour, family.layer, "add", partner))
            return self._case(family, name, intent, pair, edited, um(drawn), edits)
        return None

    def _apart(self, pair, own, theirs, rule):
        """The unedited pair keeps the rule across its junction, leaving out shapes that merge there (rails)."""
        line = db.Region(frame("right", -1, 1, -10**6, 10**6) if pair.orientation == "side"
                         else frame("upper", -1, 1, -10**6, 10**6))
        return distance(own.not_interacting(line), theirs.not_interacting(line), rule) is None

    def _partner_fits(self, family, pair, slot, box, theirs, own, rule):
        if not self._inside_boundary(pair, slot, box):
            return False
        shape = db.Region(box)
        found = distance(shape, theirs, rule)
        if found is not None:
            return False
        if distance(shape, own, rule) is not None:
            return False
        if not self._keepouts(family, pair, box, skip=family.targets):
            return False
        return not family.implant or self._implanted(pair, box)

    def _edit_fits(self, family, pair, slot, box, own, theirs, drawn, exact=None, real=None):
        shape = db.Region(box)
        rule = self._drawn(family, "clean") if family.kind == "spacing" else dbu(math.hypot(*family.clean))
        found = distance(shape, theirs, rule + 1)
        expected = exact if exact is not None else drawn
        if found is None or abs(found - expected) > 0.01:
            return False
        if real is not None and distance(shape, real, rule) is not None:
            return False
        mine = distance(shape, own, rule)
        if mine is not None:
            return False
        if not self._keepouts(family, pair, box, skip=family.targets):
            return False
        return not family.implant or self._implanted(pair, box)

    def _draw_diagonal(self, family, rng, name, intent):
        pair, edited = self._pair(family, rng)
        neighbour = other(edited)
        across, up = self._drawn(family, intent)
        rule = dbu(math.hypot(*family.clean))
        width, height = dbu(family.edit[0]), dbu(family.edit[1])
        partner_width, partner_height = dbu(family.partner[0]), dbu(family.partner[1])
        margin = dbu(family.margin)
        own = pair.layers(edited, family.targets)
        theirs = pair.layers(neighbour, family.targets)
        low, high = pair.span()
        if not self._apart(pair, own, theirs, rule):
            return None
        near = across - margin
        if near < 0:
            return None
        for _ in range(PLACEMENTS):
            start = _grid(rng.uniform(low, high - partner_height))
            partner = frame(neighbour, margin, margin + partner_width, start, start + partner_height)
            if not self._partner_fits(family, pair, neighbour, partner, theirs, own, rule):
                continue
            if rng.random() < 0.5:
                edit_start = start + partner_height + up
            else:
                edit_start = start - up - height
            if edit_start < low or edit_start + height > high:
                continue
            box = frame(edited, near, near + width, edit_start, edit_start + height)
            if not self._inside_boundary(pair, edited, box):
                continue
            everything = (theirs + db.Region(partner)).merged()
            if not self._edit_fits(family, pair, edited, box, own, everything, None, exact=math.hypot(across, up),
                                   real=theirs):
                continue
            edits = [(edited, family.layer, "add", box), (neighbour, family.layer, "add", partner)]
            return self._case(family, name, intent, pair, edited, [um(across), um(up)], edits)
        return None

    # rail vias
    def _draw_rail_via(self, family, rng, name, intent):
        pair, edited = self._pair(family, rng)
        neighbour = other(edited)
        drawn = self._drawn(family, intent)
        rail = rng.choice((0, self.height))
        band = db.Box(-10**6, rail - 200, 10**6, rail + 200)
        mine = [p.bbox() for p in (pair.region(edited, "mcon") & db.Region(band)).each()]
        theirs = [p.bbox() for p in (pair.region(neighbour, "mcon") & db.Region(band)).each()]
        if not mine or not theirs:
            return None
        nearest = min(mine, key=lambda box: depth(edited, box))
        facing = min(depth(neighbour, box) for box in theirs)
        near = drawn - facing
        size = nearest.width()
        if near < 0:
            return None
        start, end = along(edited, nearest)
        moved = frame(edited, near, near + size, start, end)
        rest = db.Region([box for box in mine if box != nearest])
        if distance(db.Region(moved), rest, dbu(family.clean)) is not None:
            return None
        found = distance(db.Region(moved), pair.region(neighbour, "mcon"), drawn + 1)
        if found is None or abs(found - drawn) > 0.01:
            return None
        edits = [(edited, "mcon", "cut", nearest), (edited, "mcon", "add", moved)]
        return self._case(family, name, intent, pair, edited, um(drawn), edits)

    # nwell pulled back from the junction
    def _draw_nwell_gap(self, family, rng, name, intent):
        pair, edited = self._pair(family, rng)
        neighbour = other(edited)
        drawn = self._drawn(family, intent)
        theirs = pair.region(neighbour, "nwell")
        if theirs.is_empty():
            return None
        overhang = max(reach_into(edited, polygon.bbox()) for polygon in theirs.each())
        if overhang <= 0:
            return None
        pulled = overhang + drawn
        cut = frame(edited, -1000, pulled, 0, self.height)
        mine = pair.region(edited, "nwell")
        kept = mine - db.Region(cut)
        inner = (pair.region(edited, "diff") + pair.region(edited, "tap")) & mine
        if not (inner.sized(180) - kept).is_empty():
            return None
        if not kept.width_check(840).is_empty():
            return None
        edits = [(edited, "nwell", "cut", cut)]
        return self._case(family, name, intent, pair, edited, um(drawn), edits)

    # a bay cut into one implant band at the junction
    def _draw_implant_bay(self, family, rng, name, intent):
        pair, edited = self._pair(family, rng)
        neighbour = other(edited)
        drawn = self._drawn(family, intent)
        layer = family.layer
        tall = _grid(rng.uniform(dbu(family.height[0]), dbu(family.height[1])))
        if layer == "nsdm":
            start = self.y_w - tall
        else:
            start = rng.choice((self.y_w, self.height - tall))
        bay = frame(edited, 0, drawn, start, start + tall)
        if not (db.Region(bay) - pair.region(edited, layer)).is_empty():
            return None
        edge = frame(neighbour, 0, GRID, start, start + tall)
        if not (db.Region(edge) - pair.region(neighbour, layer)).is_empty():
            return None
        diffusion = (pair.region(edited, "diff") + pair.region(edited, "tap")).sized(125)
        if not (diffusion & db.Region(bay)).is_empty():
            return None
        edits = [(edited, layer, "cut", bay)]
        return self._case(family, name, intent, pair, edited, um(drawn), edits)

    # a tap cell's implant island at the junction: butted, a gap, or an overlap
    def _draw_implant_butt(self, family, rng, name, intent):
        pair, edited = self._pair(family, rng)
        if pair.cells[edited] != self.definitions.tap:
            return None
        islands = self.template["wells"]["tap"]
        island, layer = rng.choice((("ptap_island", "psdm"), ("ntap_island", "nsdm")))
        start, end = (dbu(value) for value in islands[island])
        if intent == "clean":
            return self._case(family, name, intent, pair, edited, 0.0, [])
        # violating cases take the modes in turn, so that a small family holds each of them
        mode = family.modes[(int(name.rsplit("_", 1)[1]) // 2) % len(family.modes)]
        size = dbu(family.violating)
        if mode == "gap":
            edits = [(edited, layer, "cut", frame(edited, 0, size, start, end))]
            value = um(size)
        else:
            edits = [(edited, layer, "add", frame(edited, -size, 0, start, end))]
            value = -um(size)
        return self._case(family, name, intent, pair, edited, value, edits)

    # a short: one cell's li1 or met1 reaches across the junction to a shape of the other's
    def _draw_short(self, family, rng, name, intent):
        pair, edited = self._pair(family, rng)
        neighbour = other(edited)
        gap = self._drawn(family, intent)
        if family.layer == "li1":
            return self._short_li1(family, rng, name, intent, pair, edited, neighbour, gap)
        return self._short_met1(family, rng, name, intent, pair, edited, neighbour, gap)

    def _signal(self, pair, slot, layer):
        rails = db.Region()
        for y in (0, self.height):
            rails.insert(db.Box(-10**6, y - 90, 10**6, y + 90))
        return pair.region(slot, layer).merged().not_interacting(rails)

    def _short_li1(self, family, rng, name, intent, pair, edited, neighbour, gap):
        width = 170
        reach = 300
        mine, theirs = self._signal(pair, edited, "li1"), self._signal(pair, neighbour, "li1")
        everything = pair.both("li1")
        low, high = pair.span()
        for _ in range(PLACEMENTS):
            start = _grid(rng.uniform(low + 300, high - 300 - width))
            source = mine & frame(edited, 0, reach, start, start + width)
            target = theirs & frame(neighbour, 0, reach, start, start + width)
            if source.is_empty() or target.is_empty():
                continue
            source_depth = min(depth(edited, p.bbox()) for p in source.each())
            target_depth = min(depth(neighbour, p.bbox()) for p in target.each())
            strip = frame(edited, -(target_depth - gap), source_depth + 85, start, start + width)
            strip_region = db.Region(strip)
            source_shape = mine.interacting(source)
            target_shape = theirs.interacting(target)
            if source_shape.count() != 1 or target_shape.count() != 1:
                continue
            bystanders = everything - source_shape - target_shape
            if distance(strip_region, bystanders, 170) is not None:
                continue
            found = distance(strip_region, target_shape, gap + 1)
            if found is None or abs(found - gap) > 0.01:
                continue
            middle = start + width // 2
            edit_point = self._point(edited, source_depth + 40, middle)
            target_point = self._point(neighbour, target_depth + 40, middle)
            if not (source_shape.interacting(db.Region(db.Box(edit_point, edit_point).enlarged(1, 1))).count()
                    and target_shape.interacting(db.Region(db.Box(target_point, target_point).enlarged(1, 1))).count()):
                continue
            labels = [(f"{name}_edit", "li1_label", edit_point.x, edit_point.y),
                      (f"{name}_target", "li1_label", target_point.x, target_point.y)]
            return self._case(family, name, intent, pair, edited, um(gap), [(edited, "li1", "add", strip)], labels)
        return None

    def _point(self, slot, into, position):
        box = frame(slot, into, into, position, position)
        return box.center()

    def _landings(self, pair, slot):
        """Signal pin landings of one cell in junction coordinates: [(pin, point)]."""
        cell = pair.shapes[slot]
        rails = set(self.template["rails"][key] for key in ("ground", "power", "nwell_pin", "substrate_pin"))
        layer, datatype = self.template["layers"]["li1_label"]
        index = cell.layout.find_layer(layer, datatype)
        found = []
        if index is None:
            return found
        for shape in cell.cell.shapes(index).each():
            if shape.is_text() and shape.text_string not in rails:
                point = pair.trans[slot].trans(db.Point(shape.text.x, shape.text.y))
                found.append((shape.text_string, point))
        return found

    def _short_met1(self, family, rng, name, intent, pair, edited, neighbour, gap):
        """An mcon and met1 pad on a pin landing of each cell, and a route from one pad to the other or just short."""
        if pair.orientation != "side":
            return None
        half_pad, half_cut = 145, 85
        reach = 700
        mine = [point for _, point in self._landings(pair, edited) if self._depth_point(edited, point) <= reach]
        theirs = [point for _, point in self._landings(pair, neighbour) if self._depth_point(neighbour, point) <= reach]
        if not mine or not theirs:
            return None
        source, target = rng.choice(mine), rng.choice(theirs)
        source_pad = db.Box(source, source).enlarged(half_pad, half_pad)
        target_pad = db.Box(target, target).enlarged(half_pad, half_pad)
        cuts = [db.Box(point, point).enlarged(half_cut, half_cut) for point in (source, target)]

        # straight across where the pads face each other, else along the source row and then up or down
        pieces = [source_pad]
        if abs(source.y - target.y) < 2 * half_pad + gap:
            toward = 1 if target.x > source.x else -1
            end = target.x - toward * (half_pad + gap)
            pieces.append(db.Box(min(source.x, end), source.y - half_pad, max(source.x, end), source.y + half_pad))
        else:
            pieces.append(db.Box(min(source.x, target.x) - half_pad, source.y - half_pad,
                                 max(source.x, target.x) + half_pad, source.y + half_pad))
            upward = 1 if target.y > source.y else -1
            end = target.y - upward * (half_pad + gap)
            pieces.append(db.Box(target.x - half_pad, min(source.y, end), target.x + half_pad, max(source.y, end)))
        route = db.Region(pieces).merged()

        rails = pair.both("met1")
        for shape in (route, db.Region(target_pad)):
            if distance(shape, rails, 140) is not None:
                return None
        found = distance(route, db.Region(target_pad), gap + 1)
        if found is None or abs(found - gap) > 0.01:
            return None
        vias = pair.both("mcon")
        for cut in cuts:
            if distance(db.Region(cut), vias, 190) is not None:
                return None
        edits = [(edited, "mcon", "add", cuts[0])] + [(edited, "met1", "add", piece) for piece in pieces]
        edits += [(neighbour, "mcon", "add", cuts[1]), (neighbour, "met1", "add", target_pad)]
        labels = [(f"{name}_edit", "li1_label", source.x, source.y),
                  (f"{name}_target", "li1_label", target.x, target.y)]
        return self._case(family, name, intent, pair, edited, um(gap), edits, labels)

    def _depth_point(self, slot, point):
        return depth(slot, db.Box(point, point))

    # lvtn reaching across the junction toward a regular gate
    def _draw_lvtn_gate(self, family, rng, name, intent):
        pair, edited = self._pair(family, rng)
        neighbour = other(edited)
        drawn = self._drawn(family, intent)
        gates = (pair.region(neighbour, "poly") & pair.region(neighbour, "diff")) - pair.region(neighbour, "lvtn")
        if gates.is_empty():
            return None
        nearest = min(gates.each(), key=lambda polygon: depth(neighbour, polygon.bbox())).bbox()
        reach = depth(neighbour, nearest)
        start, end = along(neighbour, nearest)
        # the lvtn starts 0.1 um inside the edited cell and keeps the kit's 0.38 um width
        least = dbu(0.38)
        inner = max(100, least - (reach - drawn))
        box = frame(edited, -(reach - drawn), inner, start, end)
        shape = db.Region(box)
        found = distance(shape, gates, drawn + 1)
        if found is None or abs(found - drawn) > 0.01:
            return None
        own_gates = pair.region(edited, "poly") & pair.region(edited, "diff")
        if distance(shape, own_gates, 180) is not None:
            return None
        if not self._keepouts(family, pair, box):
            return None
        if distance(shape, pair.region(edited, "diff"), 235) is not None:
            return None
        edits = [(edited, "lvtn", "add", box)]
        return self._case(family, name, intent, pair, edited, um(drawn), edits)

    # an n+ diffusion in one cell, and the neighbour's nwell carried down beside it
    def _draw_nwell_tongue(self, family, rng, name, intent):
        pair, edited = self._pair(family, rng)
        neighbour = other(edited)
        drawn = self._drawn(family, intent)
        rule = self._drawn(family, "clean")
        width, height = dbu(family.edit[0]), dbu(family.edit[1])
        depth = _grid(rng.uniform(dbu(family.margin), drawn))
        start = _grid(rng.uniform(0, self.y_w - rule - height))
        diffusion = frame(edited, depth, depth + width, start, start + height)
        bottom = _grid(rng.uniform(start + GRID, start + height - GRID))
        tongue = frame(neighbour, drawn - depth, drawn - depth + dbu(family.tongue), bottom, self.y_w)
        if not (self._inside_boundary(pair, edited, diffusion) and self._inside_boundary(pair, neighbour, tongue)):
            return None

        # each cell stays clean alone
        shape, well = db.Region(diffusion), db.Region(tongue)
        nwell = pair.both("nwell")
        if not self._keepouts(family, pair, diffusion):
            return None
        if not (db.Region(diffusion.enlarged(125, 125)) - pair.both("nsdm")).is_empty():
            return None
        if distance(shape, nwell, rule) is not None:
            return None
        outside = (pair.both("diff") - nwell) + (pair.both("tap") - nwell)
        if distance(well, outside, rule) is not None:
            return None

        found = distance(shape, (nwell + well).merged(), drawn + 1)
        if found is None or abs(found - drawn) > 0.01:
            return None
        edits = [(edited, "diff", "add", diffusion), (neighbour, "nwell", "add", tongue)]
        return self._case(family, name, intent, pair, edited, um(drawn), edits)

    # a transistor across the junction: one cell's diffusion reaches under a poly bar of the other
    def _draw_gate(self, family, rng, name, intent):
        pair, edited = self._pair(family, rng)
        neighbour = other(edited)
        number = int(name.rsplit("_", 1)[1]) - 1
        mode = family.modes[(number // 2) % len(family.modes)]
        drawn = dbu((family.clean if intent == "clean" else family.violating)[mode])
        length, width = dbu(family.edit[0]), dbu(family.edit[1])
        extension, endcap = dbu(family.spare[0]), dbu(family.spare[1])

        # the gate's near edge lies this far into the neighbour; one side or end is the measured one
        near = _grid(rng.uniform(0, 250))
        start = _grid(rng.uniform(0, self.y_w - width))
        sides = {"near": extension, "far": extension}
        ends = {"low": endcap, "high": endcap}
        side, end = rng.choice(tuple(sides)), rng.choice(tuple(ends))
        if mode == "poly.7":
            sides[side] = drawn
        elif mode == "poly.8":
            ends[end] = drawn
        if near - sides["near"] >= 0:
            return None
        diffusion = frame(neighbour, near - sides["near"], near + length + sides["far"], start, start + width)
        bar = frame(neighbour, near, near + length, start - ends["low"], start + width + ends["high"])
        shapes = [("diff", edited, diffusion), ("poly", neighbour, bar)]
        if mode == "licon.11":
            middle = start + (width - dbu(LICON)) // 2
            contact = frame(neighbour, near - drawn - dbu(LICON), near - drawn, middle, middle + dbu(LICON)) \
                if side == "near" else frame(neighbour, near + length + drawn, near + length + drawn + dbu(LICON),
                                             middle, middle + dbu(LICON))
            pad = contact.enlarged(0, dbu(LI_PAD))
            if not (db.Region(contact.enlarged(dbu(CONTACT_ENCLOSURE), dbu(CONTACT_ENCLOSURE)))
                    - db.Region(diffusion)).is_empty():
                return None
            shapes += [("licon", edited, contact), ("li1", edited, pad)]
        union = pair.boundary(edited) + pair.boundary(neighbour)
        if not all(union.contains(box.p1) and union.contains(box.p2) for _, _, box in shapes):
            return None

        # each new shape clean against what the cells hold, the diffusion in one implant
        for layer, _, box in shapes:
            for other_layer, limit in GATE_KEEPOUTS[layer].items():
                if distance(db.Region(box), pair.both(other_layer), dbu(limit)) is not None:
                    return None
        if not (db.Region(diffusion.enlarged(125, 125)) - pair.both("nsdm")).is_empty():
            return None

        # the drawn distance, measured
        gate = db.Region(diffusion) & db.Region(bar)
        measured = {
            "poly.7": min(sides.values()),
            "poly.8": min(ends.values()),
            "licon.11": distance(db.Region(shapes[2][2]), gate, drawn + 1) if mode == "licon.11" else None,
        }[mode]
        if measured is None or abs(measured - drawn) > 0.01:
            return None
        edits = [(slot, layer, "add", box) for layer, slot, box in shapes]
        return self._case(family, name, intent, pair, edited, um(drawn), edits, mode=mode)

    # clean pairs, no edit
    def _draw_control(self, family, rng, name, intent):
        pair, edited = self._pair(family, rng)
        return self._case(family, name, intent, pair, None, None, [])


def generate(definitions, gds_folder, template):
    return Generator(definitions, gds_folder, template).cases()
