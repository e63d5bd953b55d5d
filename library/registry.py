"""The otl12t cell registry (library/cells.toml) and python3 -m library.registry names."""

import argparse
import itertools
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from library.char import expr

ROOT = Path(__file__).resolve().parents[1]
REGISTRY = ROOT / "library" / "cells.toml"
PREFIX = "otl12t__"

KEYS = {"name", "sites", "class", "profile", "pins", "functions", "pass_nodes", "max_capacitance", "benches",
        "bench", "reason", "spec", "kit", "extracted"}
KIT_PREFIX = "sky130_fd_sc_hd__"
CLASSES = ("CORE", "CORE WELLTAP", "CORE SPACER", "CORE TIEHIGH", "CORE TIELOW")
PROFILES = ("logic", "tap")
DIRECTIONS = ("INPUT", "OUTPUT")


class RegistryError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    sites: int
    cell_class: str
    profile: str
    pins: dict
    functions: dict
    pass_nodes: dict
    max_capacitance: float | None
    benches: tuple
    bench: str | None
    reason: str | None
    spec: tuple
    kit: str | None
    extracted: str | None

    @property
    def short(self):
        return self.name.removeprefix(PREFIX)

    @property
    def inputs(self):
        return tuple(pin for pin, direction in self.pins.items() if direction == "INPUT")

    @property
    def outputs(self):
        return tuple(pin for pin, direction in self.pins.items() if direction == "OUTPUT")

    def truth(self, function):
        """Each input vector (in pin order) and the value of one output or pass node there."""
        tree = expr.parse(function)
        return {levels: expr.evaluate(tree, dict(zip(self.inputs, levels)))
                for levels in itertools.product((0, 1), repeat=len(self.inputs))}


def _strings(value):
    return isinstance(value, list) and all(isinstance(item, str) and item for item in value)


def _expressions(entry, key, name, inputs, targets):
    table = entry.get(key, {})
    if not isinstance(table, dict) or not all(isinstance(value, str) for value in table.values()):
        raise RegistryError(f"{name}: {key} must map a node to an expression")
    for node, text in table.items():
        if node not in targets:
            raise RegistryError(f"{name}: {key} names {node}, which is not {'an output' if key == 'functions' else 'a free node name'}")
        try:
            used = expr.pins(expr.parse(text))
        except expr.ExpressionError as error:
            raise RegistryError(f"{name}: {key} {node}: {error}") from None
        if used - set(inputs):
            raise RegistryError(f"{name}: {key} {node} reads {', '.join(sorted(used - set(inputs)))}, which is not an input")
    return dict(table)


def _cell(entry, where):
    if not isinstance(entry, dict):
        raise RegistryError(f"{where}: a [[cell]] entry is not a table")
    name = entry.get("name")
    if not isinstance(name, str) or not name.startswith(PREFIX) or name == PREFIX:
        raise RegistryError(f"{where}: a cell's name must start with {PREFIX} ({name!r})")
    unknown = sorted(set(entry) - KEYS)
    if unknown:
        raise RegistryError(f"{name}: unknown key {', '.join(unknown)}")

    sites = entry.get("sites")
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise RegistryError(f"{name}: sites must be a whole number of sites, 1 or more ({sites!r})")
    cell_class = entry.get("class", "CORE")
    if cell_class not in CLASSES:
        raise RegistryError(f"{name}: class {cell_class!r} is not one of {', '.join(CLASSES)}")
    profile = entry.get("profile", "logic")
    if profile not in PROFILES:
        raise RegistryError(f"{name}: profile {profile!r} is not one of {', '.join(PROFILES)}")

    pins = entry.get("pins", {})
    if not isinstance(pins, dict) or any(direction not in DIRECTIONS for direction in pins.values()):
        raise RegistryError(f"{name}: pins must map each signal pin to INPUT or OUTPUT")
    inputs = [pin for pin, direction in pins.items() if direction == "INPUT"]
    outputs = [pin for pin, direction in pins.items() if direction == "OUTPUT"]
    functions = _expressions(entry, "functions", name, inputs, outputs)
    if functions and set(functions) != set(outputs):
        raise RegistryError(f"{name}: functions must give every output ({', '.join(outputs)}), not {', '.join(functions)}")
    free = {node for node in entry.get("pass_nodes", {}) if node not in pins}
    pass_nodes = _expressions(entry, "pass_nodes", name, inputs, free)
    if pass_nodes and not functions:
        raise RegistryError(f"{name}: a cell with pass nodes needs functions")

    capacitance = entry.get("max_capacitance")
    if capacitance is not None and (isinstance(capacitance, bool) or not isinstance(capacitance, (int, float))
                                    or not capacitance > 0):
        raise RegistryError(f"{name}: max_capacitance must be a load in pF above 0 ({capacitance!r})")
    if capacitance is not None and not functions:
        raise RegistryError(f"{name}: max_capacitance is given, but the cell has no functions")

    benches = entry.get("benches", [])
    spec = entry.get("spec", [])
    for key, value in (("benches", benches), ("spec", spec)):
        if not (value == [] or _strings(value)) or len(set(value)) != len(value):
            raise RegistryError(f"{name}: {key} must be a list of distinct names")
    bench, reason = entry.get("bench"), entry.get("reason")
    if (bench is None) != (reason is None) or bench is not None and not (isinstance(bench, str) and bench
                                                                        and isinstance(reason, str) and reason):
        raise RegistryError(f"{name}: bench and reason stand for logic together, both as words")
    if bench is not None and functions:
        raise RegistryError(f"{name}: a cell with functions takes no bench in place of its logic")
    if not functions and bench is None:
        raise RegistryError(f"{name}: a cell with no functions needs a bench and reason in place of its logic")
    kit = entry.get("kit")
    if kit is not None and not (isinstance(kit, str) and kit.startswith(KIT_PREFIX) and kit != KIT_PREFIX):
        raise RegistryError(f"{name}: kit must name a {KIT_PREFIX} cell ({kit!r})")
    extracted = entry.get("extracted")
    if extracted not in (None, "own"):
        raise RegistryError(f"{name}: extracted is \"own\" or left out ({extracted!r})")
    return Cell(name, sites, cell_class, profile, dict(pins), functions, pass_nodes,
                float(capacitance) if capacitance is not None else None, tuple(benches), bench, reason, tuple(spec), kit,
                extracted)


def load(path=REGISTRY):
    """Every [[cell]] of the registry, in its order. Raises RegistryError on anything it can't read."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RegistryError(f"can't read the cell registry {path}: {error}") from None
    if set(data) != {"cell"} or not isinstance(data["cell"], list) or not data["cell"]:
        raise RegistryError(f"{path}: the registry holds [[cell]] tables and nothing else")
    cells = [_cell(entry, path) for entry in data["cell"]]
    names = [cell.name for cell in cells]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise RegistryError(f"{path}: {', '.join(doubled)} is listed twice")
    rows = [row for cell in cells for row in cell.spec]
    doubled = sorted({row for row in rows if rows.count(row) > 1})
    if doubled:
        raise RegistryError(f"{path}: spec row {', '.join(doubled)} is claimed by two cells")
    return cells


def find(name, path=REGISTRY):
    """One cell, by its full or short name."""
    for cell in load(path):
        if name in (cell.name, cell.short):
            return cell
    raise RegistryError(f"{name} is not a cell of {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m library.registry")
    parser.add_argument("--file", default=str(REGISTRY), help="the registry (default: library/cells.toml)")
    parser.add_argument("--class", dest="cell_class", choices=CLASSES, help="only the cells of this LEF class, widest first")
    parser.add_argument("what", choices=["names"], help="names: every cell's full name, one a line")
    options = parser.parse_args(argv)
    try:
        cells = load(options.file)
    except RegistryError as error:
        print(f"registry: {error}", file=sys.stderr)
        return 1
    if options.cell_class:
        cells = sorted((cell for cell in cells if cell.cell_class == options.cell_class), key=lambda cell: -cell.sites)
        if not cells:
            print(f"registry: no cell of class {options.cell_class} in {options.file}", file=sys.stderr)
            return 1
    for cell in cells:
        print(cell.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
