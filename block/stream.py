"""GDS of a routed block from its DEF and our cell layouts, with a via count check."""

import argparse
import os
import re
import sys
import tempfile
from collections import Counter
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db

VIA_PREFIX = "VIA_"
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
TOKEN = re.compile(r'"[^"]*"|#.*|[();]|[^\s();"]+')

# DEF top level
DEF_STATEMENTS = {"VERSION", "NAMESCASESENSITIVE", "DIVIDERCHAR", "BUSBITCHARS", "DESIGN", "TECHNOLOGY",
                  "UNITS", "HISTORY", "DIEAREA", "ROW", "TRACKS", "GCELLGRID", "COMPONENTMASKSHIFT"}
DEF_SECTIONS = {"PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "COMPONENTS", "PINS",
                "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS"}


class StreamError(Exception):
    pass


class Tokens:
    def __init__(self, text, source):
        self.source = source
        self.words = []
        self.lines = []
        for number, line in enumerate(text.splitlines(), 1):
            for word in TOKEN.findall(line):
                if word.startswith("#"):
                    break
                self.words.append(word)
                self.lines.append(number)
        self.index = 0

    def peek(self):
        return self.words[self.index] if self.index < len(self.words) else None

    def next(self):
        if self.index >= len(self.words):
            raise StreamError(f"{self.source}: ends early (truncated file?)")
        self.index += 1
        return self.words[self.index - 1]

    def fail(self, message, index=None):
        index = self.index - 1 if index is None else index
        line = self.lines[min(max(index, 0), len(self.lines) - 1)] if self.lines else 0
        raise StreamError(f"{self.source} line {line}: {message}")

    def until(self, *stop):
        """Words up to the given sequence, which is consumed."""
        start = self.index
        count = len(stop)
        while tuple(self.words[self.index:self.index + count]) != stop:
            if self.index >= len(self.words):
                self.index = start
                self.fail(f"no '{' '.join(stop)}' after this line (truncated file?)")
            self.index += 1
        self.index += count
        return start, self.index - count


def integer(words, index, tokens):
    try:
        return int(words[index])
    except (IndexError, ValueError):
        tokens.fail(f"expected an integer, found '{words[index] if index < len(words) else 'end of statement'}'")


# LEF

class Tech:
    def __init__(self):
        self.cut_layers = set()
        self.vias = {}
        self.macros = {}


def _via_cuts(statements, cut_layers, name, tokens, in_def):
    """Cut shapes per cut layer of a LEF VIA body or a DEF VIAS statement, split into statements."""
    cuts = Counter()
    layer = None
    rule = None
    cut_layer = None
    rows = columns = 1
    for statement in statements:
        if not statement:
            continue
        key = statement[0]
        if key == "LAYER":
            layer = statement[1]
        elif key in ("RECT", "POLYGON"):
            # a DEF shape names its layer, a LEF shape lies on the last LAYER named
            shape_layer = statement[1] if in_def else layer
            if shape_layer in cut_layers:
                cuts[shape_layer] += 1
        elif key == "VIARULE":
            rule = statement[1]
        elif key == "LAYERS":
            cut_layer = statement[2]
        elif key == "ROWCOL":
            rows, columns = integer(statement, 1, tokens), integer(statement, 2, tokens)
        elif key == "PATTERN":
            tokens.fail(f"via {name} has a cut PATTERN, which the via check cannot count")
    if rule is not None:
        if cut_layer is None:
            tokens.fail(f"via {name} uses VIARULE {rule} without LAYERS")
        cuts[cut_layer] += rows * columns
    return cuts


def _split(words, separator):
    statements = [[]]
    for word in words:
        if word == separator:
            statements.append([])
        else:
            statements[-1].append(word)
    return statements


def read_lefs(paths):
    tech = Tech()
    pending = []
    for path in paths:
        tokens = Tokens(Path(path).read_text(), path)
        while tokens.peek() is not None:
            word = tokens.next()
            if word == "END":
                if tokens.next() == "LIBRARY":
                    break
            elif word in ("MACRO", "VIARULE", "SITE", "ARRAY"):
                name = tokens.next()
                tokens.until("END", name)
                if word == "MACRO":
                    tech.macros[name] = path
            elif word == "LAYER":
                name = tokens.next()
                start, end = tokens.until("END", name)
                body = tokens.words[start:end]
                if any(body[i] == "TYPE" and body[i + 1] == "CUT" for i in range(len(body) - 1)):
                    tech.cut_layers.add(name)
            elif word == "VIA":
                name = tokens.next()
                while tokens.peek() in ("DEFAULT", "GENERATED", "TOPOFSTACKONLY"):
                    tokens.next()
                start, end = tokens.until("END", name)
                pending.append((name, _split(tokens.words[start:end], ";"), tokens))
            elif word in ("UNITS", "PROPERTYDEFINITIONS", "SPACING"):
                tokens.until("END", word)
            elif word == "BEGINEXT":
                tokens.until("ENDEXT")
            elif word == "NONDEFAULTRULE":
                # its LAYER and VIA blocks are read like top-level ones, up to END name
                tokens.next()
            else:
                tokens.until(";")

    # vias last, once every cut layer is known
    for name, statements, tokens in pending:
        tech.vias[name] = _via_cuts(statements, tech.cut_layers, name, tokens, False)
    return tech


def read_map(path, cut_layers):
    """GDS layer of each cut layer's vias, and of each metal's labels, from a KLayout LEF/DEF map."""
    cuts = {}
    labels = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if len(words) != 4:
            continue
        name, purposes, layer, datatype = words
        try:
            spec = (int(layer), int(datatype))
        except ValueError:
            continue
        for purpose in purposes.split(","):
            if name == "NAME" and "/" in purpose:
                metal, kind = purpose.split("/", 1)
                if kind in ("LABEL", "PIN"):
                    labels.setdefault(metal, spec)
            elif name in cut_layers and purpose == "VIA":
                if cuts.setdefault(name, spec) != spec:
                    raise StreamError(f"{path} line {number}: {name} vias mapped twice, "
                                      f"to {cuts[name][0]}/{cuts[name][1]} and {spec[0]}/{spec[1]}")
    return cuts, labels


# DEF

class Design:
    def __init__(self):
        self.name = None
        self.components = []
        self.pins = []
        self.vias = {}
        self.via_uses = Counter()


class _Net:
    """Walks one NETS or SPECIALNETS statement and counts its via instances."""

    def __init__(self, words, start, special, known, uses, tokens):
        self.words = words
        self.start = start
        self.special = special
        self.known = known
        self.uses = uses
        self.tokens = tokens

    def fail(self, index, message):
        self.tokens.fail(message, self.start + index)

    def word(self, index):
        if index >= len(self.words):
            self.fail(len(self.words) - 1, "net statement ends inside its routing")
        return self.words[index]

    def close(self, index):
        """Index after the ')' of a '(' at index."""
        for end in range(index + 1, min(index + 6, len(self.words))):
            if self.words[end] == ")":
                return end + 1
        self.fail(index, "unclosed '(' in routing")

    def layer(self, index):
        index += 1
        if self.special:
            integer(self.words, index, self.tokens)
            index += 1
        return index

    def wiring(self, index):
        index = self.layer(index)
        while index < len(self.words):
            word = self.words[index]
            if word == "(":
                index = self.close(index)
            elif word == "NEW":
                index = self.layer(index + 1)
            elif word == "TAPER":
                index += 1
            elif word in ("TAPERRULE", "STYLE", "MASK"):
                index += 2
            elif word in ("RECT", "VIRTUAL"):
                index = self.close(index + 1)
            elif word == "+":
                if not (self.special and self.word(index + 1) in ("SHAPE", "STYLE", "MASK")):
                    return index
                index += 3
            elif word in (")", "*", "DO", "BY", "STEP") or re.fullmatch(r"-?\d+", word):
                self.fail(index, f"unexpected '{word}' in routing")
            else:
                index = self.via(index)
        return index

    def via(self, index):
        name = self.words[index]
        if name not in self.known:
            self.fail(index, f"via {name} is defined neither in the DEF VIAS nor in a LEF")
        count = 1
        index += 1
        if index < len(self.words) and self.words[index] in ORIENTS:
            index += 1
        if self.special and index < len(self.words) and self.words[index] == "DO":
            if self.words[index + 2:index + 5:2] != ["BY", "STEP"]:
                self.fail(index, "via array is not 'DO x BY y STEP dx dy'")
            count = integer(self.words, index + 1, self.tokens) * integer(self.words, index + 3, self.tokens)
            index += 7
        self.uses[name] += count
        return index

    def via_points(self, index):
        name = self.word(index)
        if name not in self.known:
            self.fail(index, f"via {name} is defined neither in the DEF VIAS nor in a LEF")
        index += 1
        if self.word(index) == "+" and self.word(index + 1) == "MASK":
            index += 3
        if self.word(index) in ORIENTS:
            index += 1
        while index < len(self.words) and self.words[index] == "(":
            self.uses[name] += 1
            index = self.close(index)
        return index

    def walk(self):
        wiring = {"ROUTED", "FIXED", "COVER"} if self.special else {"ROUTED", "FIXED", "COVER", "NOSHIELD"}
        index = 2
        depth = 0
        while index < len(self.words):
            word = self.words[index]
            if word in ("(", ")"):
                depth += 1 if word == "(" else -1
                index += 1
            elif word == "+" and depth == 0:
                key = self.word(index + 1)
                if key in wiring:
                    index = self.wiring(index + 2)
                elif key == "SHIELD" and self.special:
                    index = self.wiring(index + 3)
                elif key == "VIA" and self.special:
                    index = self.via_points(index + 2)
                else:
                    index += 2
            elif word in wiring and not self.special and depth == 0:
                # wiring of a SUBNET
                index = self.wiring(index + 1)
            else:
                index += 1


def _section(tokens, name):
    """Statements of a DEF section as (first word index, words), and the count its header declares."""
    declared = None
    if re.fullmatch(r"\d+", tokens.peek() or ""):
        declared = int(tokens.next())
    if tokens.peek() == ";":
        tokens.next()
    start, end = tokens.until("END", name)
    statements = []
    index = start
    while index < end:
        first = index
        while index < end and tokens.words[index] != ";":
            index += 1
        if index == end:
            tokens.fail(f"statement in {name} does not end with ';'", first)
        statements.append((first, tokens.words[first:index]))
        index += 1
    return statements, declared


def _statements(tokens, name):
    statements, declared = _section(tokens, name)
    for first, words in statements:
        if words[0] != "-" or len(words) < 2:
            tokens.fail(f"unexpected '{words[0]}' in {name}, where each statement begins with '- name'", first)
    if declared is not None and declared != len(statements):
        tokens.fail(f"{name} declares {declared} statements and holds {len(statements)}")
    return statements


def _segments(words):
    """'+ KEY ...' parts of a statement, outside parentheses."""
    segments = [[]]
    depth = 0
    for word in words:
        depth += {"(": 1, ")": -1}.get(word, 0)
        if word == "+" and depth == 0:
            segments.append([])
        else:
            segments[-1].append(word)
    return segments


def parse_def(text, tech, source="DEF"):
    tokens = Tokens(text, source)
    design = Design()
    nets = []
    while True:
        if tokens.peek() is None:
            raise StreamError(f"{source}: no END DESIGN (truncated file?)")
        word = tokens.next()
        if word == "END":
            if tokens.next() != "DESIGN":
                tokens.fail("unexpected END")
            break
        if word in DEF_STATEMENTS:
            start, _ = tokens.until(";")
            if word == "DESIGN":
                design.name = tokens.words[start]
        elif word == "BEGINEXT":
            tokens.until("ENDEXT")
        elif word == "VIAS":
            for first, words in _statements(tokens, word):
                design.vias[words[1]] = _via_cuts(_segments(words[2:]), tech.cut_layers, words[1], tokens, True)
        elif word == "COMPONENTS":
            for first, words in _statements(tokens, word):
                if len(words) < 3:
                    tokens.fail(f"component {words[1]} has no macro", first)
                design.components.append((words[1], words[2], first))
        elif word == "PINS":
            for first, words in _statements(tokens, word):
                segments = _segments(words[2:])
                layers = [segment[1] for segment in segments if len(segment) > 1 and segment[0] in ("LAYER", "POLYGON")]
                placed = any(segment and segment[0] in ("PLACED", "FIXED", "COVER") for segment in segments)
                design.pins.append((words[1], layers if placed else []))
        elif word in ("NETS", "SPECIALNETS"):
            nets += [(first, words, word == "SPECIALNETS") for first, words in _statements(tokens, word)]
        elif word in DEF_SECTIONS:
            _section(tokens, word)
        else:
            tokens.fail(f"unexpected '{word}' at the top level")
    if tokens.peek() is not None:
        tokens.fail(f"'{tokens.peek()}' after END DESIGN", tokens.index)

    # every component's macro in a LEF
    for name, macro, first in design.components:
        if macro not in tech.macros:
            tokens.fail(f"component {name} uses macro {macro}, which no LEF defines", first)

    # nets last, once the DEF's own vias are known
    known = set(tech.vias) | set(design.vias)
    for first, words, special in nets:
        _Net(words, first, special, known, design.via_uses, tokens).walk()
    return design


def def_via_counts(text, tech, source="DEF"):
    """Via cuts per cut layer in a DEF's NETS and SPECIALNETS."""
    return _cut_counts(parse_def(text, tech, source), tech)


def _cut_counts(design, tech):
    counts = Counter()
    for name, uses in design.via_uses.items():
        cuts = design.vias.get(name, tech.vias.get(name))
        for layer, number in cuts.items():
            counts[layer] += number * uses
    return counts


# GDS

def gds_via_counts(layout, top, cut_gds, standard_cells):
    """Cut shapes per cut layer under the top cell, leaving out the standard cells."""
    skipped = [layout.cell(name).cell_index() for name in standard_cells if layout.cell(name) is not None]
    counts = Counter()
    for name, (layer, datatype) in cut_gds.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = db.RecursiveShapeIterator(layout, top, index)
        shapes.unselect_cells(skipped)
        while not shapes.at_end():
            counts[name] += 1
            shapes.next()
    return counts


def check_vias(gds_path, def_text, tech, cut_gds, top_name, source="DEF"):
    """Compare the via cuts of a written GDS with its DEF's. Returns the table, raises on a mismatch."""
    design = parse_def(def_text, tech, source)
    expected = _cut_counts(design, tech)
    standard_cells = {macro for _, macro, _ in design.components}
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise StreamError(f"cannot read {gds_path}: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        raise StreamError(f"{gds_path} has no cell {top_name}")
    found = gds_via_counts(layout, top, cut_gds, standard_cells)

    rows = [f"  {'layer':<6} {'gds':<7} {'expected':>8} {'found':>8}"]
    problems = []
    for name in sorted(set(cut_gds) | set(expected), key=lambda name: cut_gds.get(name, (999, 0))):
        if name not in cut_gds:
            problems.append(f"the map gives no GDS layer for {name} vias, so they cannot be counted")
            rows.append(f"  {name:<6} {'-':<7} {expected[name]:>8} {'-':>8}")
            continue
        spec = "{}/{}".format(*cut_gds[name])
        rows.append(f"  {name:<6} {spec:<7} {expected[name]:>8} {found[name]:>8}")
        if expected[name] != found[name]:
            problems.append(f"{name} ({spec}): {expected[name]} cuts in the DEF, {found[name]} in the GDS")
    table = "\n".join(rows)
    if problems:
        raise StreamError("via check failed\n" + table + "\n" + "\n".join(problems))
    return table


def _layer_counts(layout, cell):
    counts = Counter()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.RecursiveShapeIterator(layout, cell, index)
        while not shapes.at_end():
            counts[(info.layer, info.datatype)] += 1
            shapes.next()
    return counts


def read_cell_layouts(paths):
    """Our cell layouts by cell name, each as (layout, file)."""
    cells = {}
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise StreamError(f"cannot read {path}: {error}") from None
        for cell in layout.each_cell():
            if cell.name in cells:
                raise StreamError(f"cell {cell.name} is in both {cells[cell.name][1]} and {path}")
            cells[cell.name] = (layout, path)
    return cells


@contextmanager
def _captured_output(lines):
    """Collect what KLayout prints while reading, at the file descriptors, because its warnings bypass Python."""
    sys.stdout.flush()
    sys.stderr.flush()
    saved = [os.dup(1), os.dup(2)]
    with tempfile.TemporaryFile() as sink:
        os.dup2(sink.fileno(), 1)
        os.dup2(sink.fileno(), 2)
        try:
            yield
        finally:
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            for descriptor in saved:
                os.close(descriptor)
            sink.seek(0)
            lines += sink.read().decode(errors="replace").splitlines()


def read_def(def_path, lef_paths, map_path, macro_layouts):
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(Path(map_path).resolve())
    config.lef_files = [str(Path(path).resolve()) for path in lef_paths]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layouts = macro_layouts
    config.via_cellname_prefix = VIA_PREFIX
    config.produce_routing = True
    config.produce_special_routing = True
    config.produce_via_geometry = True
    config.produce_pins = True
    config.produce_labels = True

    # Blockages and regions are placement and routing constraints, not mask shapes, and the
    # map gives them no layer.
    config.produce_blockages = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_obstructions = False
    config.produce_lef_pins = False
    config.produce_lef_labels = False

    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    output = []
    try:
        with _captured_output(output):
            layout.read(str(def_path), options)
    except RuntimeError as error:
        raise StreamError(f"KLayout cannot read {def_path}: {error}") from None

    # A KLayout warning means something of the DEF was dropped, so every one is fatal.
    warnings = [line for line in output if line.strip()]
    if warnings:
        raise StreamError(f"KLayout warned while reading {def_path}:\n  " + "\n  ".join(warnings))
    return layout


def check_cells(layout, design, sources):
    """Every placed cell is our full layout, and nothing but the top, our cells and vias is left."""
    used = sorted({macro for _, macro, _ in design.components})
    kept = set()
    for macro in used:
        cell = layout.cell(macro)
        source_layout, path = sources[macro]
        if cell is None:
            raise StreamError(f"no cell {macro} in the streamed layout")
        if _layer_counts(layout, cell) != _layer_counts(source_layout, source_layout.cell(macro)):
            raise StreamError(f"cell {macro} in the streamed layout differs from {path} (a LEF abstract?)")
        kept.add(cell.cell_index())
        kept.update(cell.called_cells())

    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError("the streamed layout has top cells " + ", ".join(cell.name for cell in tops))
    for cell in layout.each_cell():
        if cell.cell_index() in kept or cell.cell_index() == tops[0].cell_index():
            continue
        if not cell.name.startswith(VIA_PREFIX):
            raise StreamError(f"unexpected cell {cell.name} in the streamed layout (a LEF abstract?)")
    return tops[0]


def check_labels(layout, top, design, label_gds):
    for name, layers in design.pins:
        if not layers:
            continue
        specs = [label_gds[layer] for layer in layers if layer in label_gds]
        if not specs:
            raise StreamError(f"the map gives no label layer for pin {name} on {', '.join(layers)}")
        found = False
        for spec in specs:
            index = layout.find_layer(*spec)
            if index is None:
                continue
            found = found or any(shape.is_text() and shape.text_string == name for shape in top.shapes(index).each())
        if not found:
            raise StreamError(f"pin {name} has no label on " + ", ".join("{}/{}".format(*spec) for spec in specs))


def stream(def_path, lef_paths, gds_paths, map_path, top_name, out_path):
    for kind, paths in (("DEF", [def_path]), ("LEF", lef_paths), ("GDS", gds_paths), ("layer map", [map_path])):
        for path in paths:
            if not Path(path).is_file():
                raise StreamError(f"{kind} file {path} does not exist")

    tech = read_lefs(lef_paths)
    cut_gds, label_gds = read_map(map_path, tech.cut_layers)
    def_text = Path(def_path).read_text()
    design = parse_def(def_text, tech, str(def_path))
    sources = read_cell_layouts(gds_paths)
    for name, macro, _ in design.components:
        if macro not in sources:
            raise StreamError(f"no GDS given for {macro} (component {name})")

    # read with our layouts in place of the LEF macros
    macro_layouts = list({id(layout): layout for layout, _ in sources.values()}.values())
    layout = read_def(def_path, lef_paths, map_path, macro_layouts)
    top = check_cells(layout, design, sources)
    if layout.cell(top_name) is not None and layout.cell(top_name).cell_index() != top.cell_index():
        raise StreamError(f"top cell name {top_name} is taken by a cell or via")
    top.name = top_name
    check_labels(layout, top, design, label_gds)

    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(out_path), options)
    return check_vias(out_path, def_text, tech, cut_gds, top_name, str(def_path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 block/stream.py",
                                     description="Write the GDS of a routed block from its DEF and our cell GDS.")
    parser.add_argument("--def", dest="def_path", required=True, help="routed DEF")
    parser.add_argument("--lef", action="append", required=True, help="technology, site or cell LEF (repeat)")
    parser.add_argument("--gds", action="append", required=True, help="cell GDS (repeat)")
    parser.add_argument("--map", required=True, help="KLayout LEF/DEF layer map")
    parser.add_argument("--top", required=True, help="top cell name")
    parser.add_argument("--out", required=True, help="GDS to write")
    options = parser.parse_args(argv)

    out = Path(options.out)
    out.unlink(missing_ok=True)
    try:
        table = stream(options.def_path, options.lef, options.gds, options.map, options.top, out)
    except (StreamError, OSError, UnicodeDecodeError) as error:
        out.unlink(missing_ok=True)
        print(f"stream: {error}", file=sys.stderr)
        print("stream: no GDS was written", file=sys.stderr)
        return 1
    except BaseException:
        out.unlink(missing_ok=True)
        raise
    print(f"stream: wrote {out}, via check (cut shapes outside the standard cells):")
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
