"""Library manifests and the template values that the audit reads from them."""

import glob
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .findings import InputError

MANIFEST_KEYS = {"name", "template", "tech_lef", "lef", "gds", "cells"}


def _expand(text, where, base):
    """A manifest path: $PDK_ROOT and other variables expanded, relative to the manifest's folder."""
    def variable(match):
        value = os.environ.get(match[1])
        if value is None:
            raise InputError(where, f"${match[1]} is not set")
        return value

    expanded = re.sub(r"\$\{?([A-Za-z_]\w*)\}?", variable, text)
    path = Path(expanded)
    return path if path.is_absolute() else base / path


@dataclass
class Template:
    """Template values, each looked up by its dotted key, so that a missing one names itself."""

    path: Path
    data: dict

    def need(self, key):
        value = self.data
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise InputError(self.path, f"the template has no {key}")
            value = value[part]
        return value

    def number(self, key, zero=False):
        """A positive number, or zero too where zero is allowed (a track offset)."""
        value = self.need(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value == 0 and not zero:
            raise InputError(self.path, f"{key} must be a {'non-negative' if zero else 'positive'} number, not {value!r}")
        return float(value)

    def layer(self, name):
        value = self.need(f"layers.{name}")
        if not (isinstance(value, list) and len(value) == 2 and all(isinstance(part, int) for part in value)):
            raise InputError(self.path, f"layers.{name} must be [layer, datatype], not {value!r}")
        return tuple(value)


# 2**31 database units of 1 nm, the most that a layout coordinate holds
LARGEST = 1e6


def unusable(data, prefix=""):
    """(dotted key, value) of each number in a TOML table that is nan, inf (both legal TOML floats) or too
    large for any layout."""
    found = []
    items = data.items() if isinstance(data, dict) else enumerate(data)
    for key, value in items:
        name = f"{prefix}.{key}" if isinstance(data, dict) and prefix else f"{prefix}[{key}]" if prefix else str(key)
        if isinstance(value, (int, float)) and not isinstance(value, bool) \
                and not (math.isfinite(value) and abs(value) <= LARGEST):
            found.append((name, value))
        elif isinstance(value, (dict, list)):
            found += unusable(value, name)
    return found


def load_template(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise InputError(path, f"cannot read the template ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        line = re.search(r"line (\d+)", str(error))
        raise InputError(path, f"the template is not TOML ({error})", int(line[1]) if line else None) from None
    bad = unusable(data)
    if bad:
        raise InputError(path, "the template gives " + ", ".join(f"{key} = {value}" for key, value in bad)
                               + f", and every number must be finite and within {LARGEST:g}")
    return Template(Path(path), data)


@dataclass
class Manifest:
    path: Path
    name: str
    template: Template
    tech_lef: Path
    lef: list
    gds: list
    cells: list


def _files(patterns, cells, where, base, kind):
    """Each pattern with {cell} gives one file a cell; any other names one file that holds several cells."""
    if isinstance(patterns, str):
        patterns = [patterns]
    if not isinstance(patterns, list) or not patterns or not all(isinstance(item, str) for item in patterns):
        raise InputError(where, f"{kind} must be a path or a list of paths")
    found = []
    for pattern in patterns:
        names = [pattern.replace("{cell}", cell) for cell in cells] if "{cell}" in pattern else [pattern]
        for name in names:
            path = _expand(name, where, base)
            if any(mark in str(path) for mark in "*?["):
                matched = sorted(Path(item) for item in glob.glob(str(path)))
                if not matched:
                    raise InputError(where, f"{kind} {name} matches no file")
                found += matched
            elif not path.is_file():
                raise InputError(where, f"{kind} {path} does not exist")
            else:
                found.append(path)
    return list(dict.fromkeys(found))


def _registry_cells(registry, where):
    """The names of a cell registry's [[cell]] tables, in its order."""
    try:
        data = tomllib.loads(registry.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(where, f"cannot read the cell registry {registry} ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise InputError(where, f"the cell registry {registry} is not TOML ({error})") from None
    entries = data.get("cell")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise InputError(where, f"the cell registry {registry} has no [[cell]] tables")
    names = [entry.get("name") for entry in entries]
    if not all(isinstance(name, str) and name for name in names):
        raise InputError(where, f"a [[cell]] of {registry} has no name")
    return names


def load_manifest(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise InputError(path, f"cannot read the manifest ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        line = re.search(r"line (\d+)", str(error))
        raise InputError(path, f"the manifest is not TOML ({error})", int(line[1]) if line else None) from None

    library = data.get("library")
    if not isinstance(library, dict):
        raise InputError(path, "the manifest has no [library] table")
    unknown = sorted(set(library) - MANIFEST_KEYS)
    missing = sorted(MANIFEST_KEYS - set(library))
    if unknown or missing:
        raise InputError(path, f"[library] {'lacks ' + ', '.join(missing) if missing else ''}"
                               f"{'; ' if unknown and missing else ''}{'has unknown ' + ', '.join(unknown) if unknown else ''}")
    base = path.resolve().parent
    cells = library["cells"]
    if isinstance(cells, str):
        cells = _registry_cells(_expand(cells, path, base), path)
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise InputError(path, "cells must be a list of cell names, or a cell registry file")
    if len(set(cells)) != len(cells):
        raise InputError(path, "cells lists a cell twice")

    template_path = _expand(library["template"], path, base)
    if not template_path.is_file():
        raise InputError(path, f"template {template_path} does not exist")
    tech_lef = _expand(library["tech_lef"], path, base)
    if not tech_lef.is_file():
        raise InputError(path, f"tech_lef {tech_lef} does not exist")
    return Manifest(path, str(library["name"]), load_template(template_path), tech_lef,
                    _files(library["lef"], cells, path, base, "lef"), _files(library["gds"], cells, path, base, "gds"), cells)
