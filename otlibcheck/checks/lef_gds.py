"""LEF abstract against the GDS: size, site, pin shapes and obstructions."""

import klayout.db as db

from ..findings import Finding, InputError
from ..views import micron

CHECK = "lef_gds"
RULES = ("size", "site", "pin", "obs_cover", "obs_extra")

# routing layers that the abstract carries, each with a pin purpose and a label purpose
METALS = ("li1", "met1")
EDGES = ("left", "bottom", "right", "top")


def _edges(box):
    return (box.left, box.bottom, box.right, box.top)


def _place(box, dbu):
    return tuple(micron(value, dbu) for value in _edges(box))


def _area(region, dbu):
    return round(region.area() * dbu * dbu, 6)


def _in_gds_units(view, region):
    """A LEF region in the GDS database unit, so that the booleans compare like with like."""
    if view.lef.dbu == view.gds.dbu:
        return region
    return region.transformed(db.ICplxTrans(view.lef.dbu / view.gds.dbu))


def _size(view):
    dbu = view.gds.dbu
    boundary = [micron(value, dbu) for value in _edges(view.gds_boundary())]
    if view.macro.size is None:
        raise InputError(view.lef_file, f"macro {view.name} has no SIZE that can be read", view.macro.line)

    # SIZE is taken at the origin, OUTLINE where the reader put it (it moves with ORIGIN)
    width, height = view.macro.size
    outline = view.lef_outline()
    views = {
        "SIZE": (0.0, 0.0, float(width), float(height)),
        "OUTLINE": tuple(micron(value, view.lef.dbu) for value in _edges(outline)),
    }
    differences = []
    for source, edges in views.items():
        for edge, lef, gds in zip(EDGES, edges, boundary):
            differences.append((round(abs(lef - gds), 6), source, edge, lef, gds))
    worst = max(differences, key=lambda item: item[0])
    if worst[0] == 0:
        return []

    difference, source, edge, lef, gds = worst
    return [Finding(view.name, CHECK, "size",
                    f"the LEF {source} {edge} edge is at {lef:g} um and the GDS boundary's at {gds:g} um",
                    place=tuple(boundary), measured=difference, limit=0.0)]


def _site(view, expected):
    place = _place(view.gds_boundary(), view.gds.dbu)
    if view.macro.site is None:
        reason = f"the macro has no SITE, and the template's site is {expected}"
    elif view.macro.site != expected:
        reason = f"the macro's SITE is {view.macro.site}, and the template's site is {expected}"
    else:
        return []
    return [Finding(view.name, CHECK, "site", reason, place=place)]


def _pins(view, metal):
    dbu = view.gds.dbu
    nets, unlabelled, clashes = view.gds_pins(metal)
    pins = {name: _in_gds_units(view, region) for name, region in view.lef_pins(metal).items()}
    found = []

    # one net at a time
    for name in sorted(set(nets) | set(pins)):
        difference = nets.get(name, db.Region()) ^ pins.get(name, db.Region())
        if difference.is_empty():
            continue
        area = _area(difference, dbu)
        if name not in pins:
            reason = f"the GDS has {metal} pin shapes labelled {name}, and the LEF has no {metal} PIN shape of {name}"
        elif name not in nets:
            reason = f"the LEF has {metal} PIN shapes of {name}, and the GDS has no {metal} pin shape labelled {name}"
        else:
            reason = f"the LEF {metal} PIN shapes of {name} differ from the GDS pin shapes by {area:g} um2"
        found.append(Finding(view.name, CHECK, "pin", reason, place=_place(difference.bbox(), dbu),
                             measured=area, limit=0.0, unit="um2", layer=metal))

    # pin shapes that name no net or two
    for polygon in unlabelled.each():
        found.append(Finding(view.name, CHECK, "pin", f"a GDS {metal} pin shape holds no {metal}_label text",
                             place=_place(polygon.bbox(), dbu), layer=metal))
    labels = view.gds_texts(f"{metal}_label")
    for names in sorted(set(clashes)):
        for polygon in nets[names[0]].each():
            inside = {string for string, x, y in labels if polygon.inside(db.Point(x, y))}
            if inside == set(names):
                found.append(Finding(view.name, CHECK, "pin",
                                     f"one GDS {metal} pin shape holds the labels {', '.join(names)}",
                                     place=_place(polygon.bbox(), dbu), layer=metal))
    return found


def _obstructions(view, metal):
    dbu = view.gds.dbu
    drawn = view.gds_region(metal)
    pins = _in_gds_units(view, view.lef_region(metal, "PIN"))
    obstruction = _in_gds_units(view, view.lef_region(metal, "OBS"))
    found = []

    uncovered = drawn - pins - obstruction
    if not uncovered.is_empty():
        area = _area(uncovered, dbu)
        found.append(Finding(view.name, CHECK, "obs_cover",
                             f"{area:g} um2 of GDS {metal} lies outside every LEF {metal} PIN and OBS shape",
                             place=_place(uncovered.bbox(), dbu), measured=area, limit=0.0, unit="um2",
                             layer=metal))

    excess = obstruction - drawn
    if not excess.is_empty():
        area = _area(excess, dbu)
        found.append(Finding(view.name, CHECK, "obs_extra",
                             f"{area:g} um2 of LEF {metal} OBS lies where the GDS has no {metal}",
                             place=_place(excess.bbox(), dbu), measured=area, limit=0.0, unit="um2",
                             layer=metal))
    return found


def run(library):
    template = library.template
    site = template.need("site.name")
    for metal in METALS:
        for key in (metal, f"{metal}_pin", f"{metal}_label"):
            template.layer(key)

    found = []
    for view in library.cells.values():
        found += _size(view)
        found += _site(view, site)
        for metal in METALS:
            found += _pins(view, metal)
        for metal in METALS:
            found += _obstructions(view, metal)
    return found
