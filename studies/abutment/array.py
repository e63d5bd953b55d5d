"""The study array: every case's pair, flanked by taps, in its own row segment of one GDS."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .cases import Pair
from .geometry import DBU, Junction, StudyError, dbu, orientation_trans, um

TOP = "abutment_array"
FLAT_TOP = "abutment_flat"
RAIL_NETS = ("VPWR", "VGND", "VPB", "VNB")


@dataclass
class Array:
    gds: Path
    flat_gds: Path
    top: str
    flat_top: str
    junctions: dict
    labels: dict
    views: dict


def edited_name(cell, case, slot):
    return f"{cell}__{case}_{slot}"


def _edited_layout(shapes, case, slot, layers):
    """A copy of one built cell with the case's edits on it, as its own layout."""
    cell = shapes[case.cells[slot]]
    layout = db.Layout()
    layout.dbu = DBU
    copy = layout.create_cell(edited_name(cell.name, case.name, slot))
    copy.copy_shapes(cell.cell)
    for edit in case.edits:
        if edit.slot != slot:
            continue
        index = layout.layer(*layers[edit.layer])
        region = db.Region(copy.shapes(index))
        box = db.Box(*(dbu(value) for value in edit.box))
        region = region + db.Region(box) if edit.op == "add" else region - db.Region(box)
        copy.shapes(index).clear()
        copy.shapes(index).insert(region.merged())
    return layout, copy


def _flanks(case, pair, tap, height):
    """Tap placements beside the pair, in junction coordinates, so that every row has a tap at hand."""
    flanks = []
    tap_width = tap.width
    if case.orientation == "side":
        for slot in ("left", "right"):
            if pair.cells[slot] == tap.name:
                continue
            x = -pair.shapes["left"].width - tap_width if slot == "left" else pair.shapes["right"].width
            flanks.append((f"tap_{slot}", db.Trans(x, 0)))
        return flanks
    for slot in ("lower", "upper"):
        if pair.cells[slot] == tap.name:
            continue
        mirrored = case.flips[slot] in ("FS", "S")
        base = orientation_trans(tap_width, height, "FS" if mirrored else "N")
        start = 0 if slot == "lower" else pair.offset
        y = -height if slot == "lower" else 0
        width = pair.shapes[slot].width
        for name, x in ((f"tap_{slot}_west", start - tap_width), (f"tap_{slot}_east", start + width)):
            flanks.append((name, db.Trans(x, y) * base))
    return flanks


def build(cases, shapes, definitions, template, folder):
    folder = Path(folder)
    cells_folder = folder / "cells"
    cells_folder.mkdir(parents=True, exist_ok=True)
    layers = {key: tuple(value) for key, value in template["layers"].items()}
    boundary = db.LayerInfo(*layers["boundary"])
    tap = shapes[definitions.tap]
    height = tap.height
    gap = dbu(definitions.gap)

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(TOP)
    originals = {}
    for name, cell in shapes.items():
        target = layout.create_cell(name)
        target.copy_tree(cell.cell)
        originals[name] = target

    # edited copies, each also written alone for the audit's views
    views, placed = {}, []
    for case in cases:
        pair = Pair(shapes, case.orientation, case.cells, case.flips, dbu(case.offset))
        members = []
        for slot in pair.slots:
            if any(edit.slot == slot for edit in case.edits):
                edited, copy = _edited_layout(shapes, case, slot, layers)
                path = cells_folder / f"{copy.name}.gds"
                options = db.SaveLayoutOptions()
                options.write_context_info = False
                edited.write(str(path), options)
                target = layout.create_cell(copy.name)
                target.copy_tree(copy)
                views[(case.name, slot)] = (path, copy.name)
            else:
                target = originals[case.cells[slot]]
                views[(case.name, slot)] = (shapes[case.cells[slot]].path, case.cells[slot])
            members.append((slot, target, pair.trans[slot], shapes[case.cells[slot]]))
        for name, trans in _flanks(case, pair, tap, height):
            members.append((name, originals[tap.name], trans, tap))
        extent = db.Box()
        for _, target, trans, _ in members:
            extent += target.bbox().transformed(trans)
        placed.append((case, pair, members, extent))

    # segments on a grid, at least the study's gap apart
    pitch_x = max(extent.width() for *_, extent in placed) + gap
    pitch_y = max(extent.height() for *_, extent in placed) + gap
    junctions, shifts = {}, {}
    for number, (case, pair, members, extent) in enumerate(placed):
        column, row = number % definitions.columns, number // definitions.columns
        shift = db.Trans(column * pitch_x - extent.left, row * pitch_y - extent.bottom)
        shifts[case.name] = shift
        for _, target, trans, _ in members:
            top.insert(db.CellInstArray(target.cell_index(), shift * trans))
        low, high = pair.span()
        if case.orientation == "side":
            ends = (db.Point(0, low), db.Point(0, high))
        else:
            ends = (db.Point(low, 0), db.Point(high, 0))
        start, end = (shift.trans(point) for point in ends)
        junctions[case.name] = Junction(um(start.x), um(start.y), um(end.x), um(end.y))
        for label in case.labels:
            index = layout.layer(*layers[label.layer])
            point = shift.trans(db.Point(dbu(label.x), dbu(label.y)))
            top.shapes(index).insert(db.Text(label.text, db.Trans(point)))

    path = folder / "array.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)

    # a flat copy for Magic with every label named by its case and place
    flat = db.Layout()
    flat.dbu = DBU
    flat_top = flat.create_cell(FLAT_TOP)
    labels = {}
    for case, pair, members, extent in placed:
        shift = shifts[case.name]
        for slot, target, trans, _ in members:
            whole = shift * trans
            for index in layout.layer_indexes():
                info = layout.get_info(index)
                if info.layer == boundary.layer and info.datatype == boundary.datatype:
                    continue
                destination = flat.layer(info.layer, info.datatype)
                shapes_in = target.begin_shapes_rec(index)
                while not shapes_in.at_end():
                    shape = shapes_in.shape()
                    moved = db.ICplxTrans(whole) * shapes_in.trans()
                    if shape.is_text():
                        text = shape.text.transformed(moved)
                        net = shape.text_string
                        text.string = f"{case.name}_{slot}_{net}"
                        labels[text.string] = (case.name, net if net in RAIL_NETS else f"{slot}.{net}")
                        flat_top.shapes(destination).insert(text)
                    elif not shape.is_edge() and not shape.is_point():
                        flat_top.shapes(destination).insert(shape.polygon.transformed(moved))
                    shapes_in.next()
        for label in case.labels:
            destination = flat.layer(*layers[label.layer])
            point = shift.trans(db.Point(dbu(label.x), dbu(label.y)))
            flat_top.shapes(destination).insert(db.Text(label.text, db.Trans(point)))
            labels[label.text] = (case.name, label.text.rsplit("_", 1)[1])
    flat_path = folder / "array_flat.gds"
    flat.write(str(flat_path), options)
    if not path.is_file() or not flat_path.is_file():
        raise StudyError(f"the array was not written to {folder}")
    return Array(path, flat_path, TOP, FLAT_TOP, junctions, labels, views)
