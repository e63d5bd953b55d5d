"""The block that places every case cell once on unit12t rows, with taps, as a DEF, and the audit manifest."""

import json
import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from studies.abutment.geometry import StudyError, dbu, um

DESIGN = "pin_access_block"

# rows are alternately as drawn and mirrored about the x axis, so neighbouring rows share a rail
ORIENTATIONS = ("N", "FS")


@dataclass
class Placement:
    case: str
    x: int
    y: int
    orientation: str
    width: int
    height: int

    def to_block(self):
        """Cell coordinates to block coordinates, in dbu."""
        if self.orientation == "FS":
            return db.Trans(self.x, self.y + self.height) * db.Trans.M0
        return db.Trans(self.x, self.y)


@dataclass
class Block:
    def_path: Path
    die: tuple
    rows: int
    taps: int
    placements: dict
    nets: dict

    def pin_shapes(self, case, cell):
        """{pin: Region in block dbu} of every signal pin of a case cell as placed; cell is its source Cell."""
        trans = self.placements[case.name].to_block()
        shapes = {pin: db.Region(boxes) for pin, boxes in cell.pins.items()}
        shapes[case.pin] = db.Region([db.Box(*(dbu(value) for value in box)) for box in case.shapes])
        return {pin: region.merged().transformed(trans) for pin, region in shapes.items()}


def build(cases, cells, definitions, template, out):
    """Lay out the block and write block.def; cells maps each source cell name to its Cell."""
    site = dbu(template["site"]["width"])
    row_height = dbu(template["site"]["height"])
    pitch_sites = int(template["taps"]["pitch_sites"])
    spacing, row_sites = definitions.spacing, definitions.row_sites
    # one row of margin above and below the core and five sites at each side, as in block/flow.tcl
    x_margin, y_margin = 5 * site, row_height
    tap = definitions.tap

    # a tap at both ends of every row, and one in the gap before any cell that would end more
    # than the template's tap pitch from the last tap
    placements, taps = {}, [(0, 0)]
    row, cursor, last_tap = 0, 1, 0
    for case in cases:
        width_sites = cells[case.cell].width // site
        if width_sites * site != cells[case.cell].width:
            raise StudyError(f"{case.cell} is {um(cells[case.cell].width)} um wide, not a whole number of sites")
        if width_sites + 2 * spacing + 2 > row_sites:
            raise StudyError(f"{case.cell} and its spacing do not fit in a row of {row_sites} sites")
        if cursor + 2 * spacing + width_sites + 1 > row_sites:
            taps += [(row, row_sites - 1), (row + 1, 0)]
            row, cursor, last_tap = row + 1, 1, 0
        start = cursor + spacing
        if start + width_sites - last_tap > pitch_sites:
            last_tap = cursor + spacing // 2
            taps.append((row, last_tap))
        placements[case.name] = (row, start)
        cursor = start + width_sites
    taps.append((row, row_sites - 1))
    rows = range(row + 1)

    die = (2 * x_margin + row_sites * site, 2 * y_margin + len(rows) * row_height)
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', f"DESIGN {DESIGN} ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {die[0]} {die[1]} ) ;"]
    for row in rows:
        lines.append(f"ROW row_{row} {template['site']['name']} {x_margin} {y_margin + row * row_height} "
                     f"{ORIENTATIONS[row % 2]} DO {row_sites} BY 1 STEP {site} 0 ;")

    placed, components, nets = {}, [], {}
    for case in cases:
        row, start = placements[case.name]
        x, y = x_margin + start * site, y_margin + row * row_height
        placed[case.name] = Placement(case.name, x, y, ORIENTATIONS[row % 2], cells[case.cell].width, row_height)
        components.append(f"- {case.name} {case.name} + FIXED ( {x} {y} ) {ORIENTATIONS[row % 2]} ;")
        for pin in sorted(cells[case.cell].pins):
            nets[(case.name, pin)] = f"{case.name}_{pin}"
    for number, (row, start) in enumerate(taps):
        components.append(f"- tap_{number} {tap} + FIXED ( {x_margin + start * site} "
                          f"{y_margin + row * row_height} ) {ORIENTATIONS[row % 2]} ;")
    lines += [f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS"]
    lines.append(f"PINS {len(nets)} ;")
    lines += [f"- {net} + NET {net} + DIRECTION INOUT + USE SIGNAL ;" for net in nets.values()]
    lines += ["END PINS", f"NETS {len(nets)} ;"]
    lines += [f"- {net} ( PIN {net} ) ( {case} {pin} ) + USE SIGNAL ;" for (case, pin), net in nets.items()]
    lines += ["END NETS", "END DESIGN", ""]

    path = Path(out) / "block.def"
    path.write_text("\n".join(lines))
    return Block(path, die, len(rows), len(taps), placed, nets)


def write_manifest(cases, template_path, tech_lef, lef_folder, cells_folder, out):
    """An audit manifest of the case cells, every path absolute."""
    names = [case.name for case in cases]
    lines = [
        "# Case cells of the pin-access study, written by python3 -m studies.pin_access",
        "[library]",
        'name = "pin_access"',
        f"template = {json.dumps(str(Path(template_path).resolve()))}",
        f"tech_lef = {json.dumps(str(Path(os.path.expandvars(str(tech_lef))).resolve()))}",
        f"lef = {json.dumps([str((Path(lef_folder) / 'unit12t.lef').resolve()), str(Path(cells_folder).resolve() / '{cell}.lef')])}",
        f"gds = {json.dumps(str(Path(cells_folder).resolve() / '{cell}.gds'))}",
        f"cells = {json.dumps(names)}",
    ]
    path = Path(out) / "pin_access.toml"
    path.write_text("\n".join(lines) + "\n")
    return path
