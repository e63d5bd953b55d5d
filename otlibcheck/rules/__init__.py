"""Kit rule sets for the abutment check, read from TOML files in this folder."""

import math
import re
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from ..findings import InputError

# layers that the check forms from drawn ones; each maps to the drawn layers it needs
DERIVED = {
    "difftap": ("diff", "tap"),
    "gate": ("poly", "diff"),
    "regular_gate": ("poly", "diff", "lvtn"),
    "pfet_sd": ("diff", "nwell", "poly"),
    "field_poly": ("poly", "diff"),
    "poly_licon": ("licon", "poly"),
    "difftap_licon": ("licon", "diff", "tap"),
    "ndifftap": ("diff", "tap", "nsdm"),
    "pdifftap": ("diff", "tap", "psdm"),
    "ndiff": ("diff", "nsdm", "nwell"),
}
TOP_KEYS = {"kit", "interaction", "grid", "layers", "labels", "connect", "width", "spacing", "cross", "enclosure",
            "extension", "overlap"}


@dataclass(frozen=True)
class Rule:
    """One kit rule: its name and layers, its distance in um (0 for an overlap), and whether shapes may touch.

    An extension names its layers (outer, inner, edge): outer must reach value past every edge of inner
    that lies on an edge of the edge layer.
    """

    name: str
    kind: str
    layers: tuple
    value: float
    touching_ok: bool = False
    touching_along: str = None


@dataclass
class RuleSet:
    path: Path
    kit: str
    interaction: float
    grid: float
    layers: dict
    labels: dict
    short: tuple
    vias: dict
    rules: list

    def of(self, kind):
        return [rule for rule in self.rules if rule.kind == kind]

    def named(self, name):
        return [rule for rule in self.rules if rule.name == name]


def _number(value, where, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise InputError(where, f"{key} must be a positive number, not {value!r}")
    return float(value)


def _gds_layer(value, where, key):
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(part, int) and not isinstance(part, bool)
                                                                and part >= 0 for part in value)):
        raise InputError(where, f"{key} must be [layer, datatype], not {value!r}")
    return tuple(value)


def _table(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict) or not value:
        raise InputError(where, f"the rule set has no [{key}] table")
    return value


def _entries(data, key, where):
    value = data.get(key, [])
    if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
        raise InputError(where, f"{key} must be a list of [[{key}]] tables")
    return value


def _parse(data, where):
    unknown = sorted(set(data) - TOP_KEYS)
    if unknown:
        raise InputError(where, f"the rule set has unknown keys {', '.join(unknown)}")
    kit = data.get("kit")
    if not isinstance(kit, str) or not kit:
        raise InputError(where, "the rule set has no kit name")
    interaction = _number(data.get("interaction"), where, "interaction")
    grid = _number(data.get("grid"), where, "grid")

    layers = {name: _gds_layer(value, where, f"layers.{name}") for name, value in _table(data, "layers", where).items()}
    labels = {name: _gds_layer(value, where, f"labels.{name}") for name, value in _table(data, "labels", where).items()}
    for name in labels:
        if name not in layers:
            raise InputError(where, f"labels.{name} names no layer of [layers]")
    for name in DERIVED:
        if name in layers:
            raise InputError(where, f"layers.{name} hides the derived layer of that name")
    known = set(layers) | {name for name, needs in DERIVED.items() if set(needs) <= set(layers)}

    def layer(name, key):
        if not isinstance(name, str) or name not in known:
            raise InputError(where, f"{key} names {name!r}, which is neither a layer nor a derived layer")
        return name

    connect = _table(data, "connect", where)
    short = connect.get("short")
    if not isinstance(short, list) or not short:
        raise InputError(where, "connect.short must be a list of layers")
    short = tuple(layer(name, "connect.short") for name in short)
    vias = connect.get("vias", {})
    if not isinstance(vias, dict):
        raise InputError(where, "connect.vias must be a table of via = [lower, upper]")
    for via, joined in vias.items():
        if via not in layers or not isinstance(joined, list) or len(joined) != 2 \
                or not all(name in layers for name in joined):
            raise InputError(where, f"connect.vias.{via} must name a layer and the two layers it joins")
    vias = {via: tuple(joined) for via, joined in vias.items()}
    unknown = sorted(set(connect) - {"short", "vias"})
    if unknown:
        raise InputError(where, f"[connect] has unknown keys {', '.join(unknown)}")

    rules = []

    def name_of(entry, key):
        rule = entry.get("rule")
        if not isinstance(rule, str) or not re.fullmatch(r"[A-Za-z][\w.]*", rule):
            raise InputError(where, f"a [[{key}]] entry has no rule name")
        return rule

    def only(entry, key, allowed):
        extra = sorted(set(entry) - allowed)
        if extra:
            raise InputError(where, f"[[{key}]] {entry.get('rule')} has unknown keys {', '.join(extra)}")

    for kind in ("width", "spacing"):
        for entry in _entries(data, kind, where):
            rule = name_of(entry, kind)
            only(entry, kind, {"rule", "layer", "value"})
            rules.append(Rule(rule, kind, (layer(entry.get("layer"), f"{rule}.layer"),),
                              _number(entry.get("value"), where, f"{rule}.value")))
    for entry in _entries(data, "cross", where):
        rule = name_of(entry, "cross")
        only(entry, "cross", {"rule", "layers", "value", "touching_ok", "touching_along"})
        pair = entry.get("layers")
        if not isinstance(pair, list) or len(pair) != 2:
            raise InputError(where, f"{rule}.layers must name two layers")
        touching = entry.get("touching_ok", False)
        if not isinstance(touching, bool):
            raise InputError(where, f"{rule}.touching_ok must be true or false")
        along = entry.get("touching_along")
        if along is not None:
            if "touching_ok" in entry:
                raise InputError(where, f"{rule} gives both touching_ok and touching_along")
            along, touching = layer(along, f"{rule}.touching_along"), True
        rules.append(Rule(rule, "cross", tuple(layer(name, f"{rule}.layers") for name in pair),
                          _number(entry.get("value"), where, f"{rule}.value"), touching, along))
    for entry in _entries(data, "enclosure", where):
        rule = name_of(entry, "enclosure")
        only(entry, "enclosure", {"rule", "outer", "inner", "value"})
        rules.append(Rule(rule, "enclosure", (layer(entry.get("outer"), f"{rule}.outer"),
                                              layer(entry.get("inner"), f"{rule}.inner")),
                          _number(entry.get("value"), where, f"{rule}.value")))
    for entry in _entries(data, "extension", where):
        rule = name_of(entry, "extension")
        only(entry, "extension", {"rule", "outer", "inner", "edge", "value"})
        rules.append(Rule(rule, "extension", tuple(layer(entry.get(key), f"{rule}.{key}")
                                                   for key in ("outer", "inner", "edge")),
                          _number(entry.get("value"), where, f"{rule}.value")))
    for entry in _entries(data, "overlap", where):
        rule = name_of(entry, "overlap")
        only(entry, "overlap", {"rule", "layers"})
        names = entry.get("layers")
        if not isinstance(names, list) or len(names) < 2:
            raise InputError(where, f"{rule}.layers must name two or more layers")
        rules.append(Rule(rule, "overlap", tuple(layer(name, f"{rule}.layers") for name in names), 0.0))

    if not rules:
        raise InputError(where, "the rule set has no rules")
    widest = max(rule.value for rule in rules)
    if widest > interaction:
        raise InputError(where, f"interaction {interaction:g} is less than the rule distance {widest:g}")
    for rule in rules:
        steps = rule.value / grid
        if abs(steps - round(steps)) > 1e-6:
            raise InputError(where, f"{rule.name} {rule.value:g} is not on the {grid:g} um grid")
    return RuleSet(where, kit, interaction, grid, layers, labels, short, vias, rules)


def load_rules(path=None):
    """A rule set from a TOML file; the sky130 set that ships with the package when no path is given."""
    source = resources.files(__package__).joinpath("sky130.toml") if path is None else Path(path)
    where = Path(str(source))
    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(where, f"cannot read the rule set ({getattr(error, 'strerror', None) or error})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        line = re.search(r"line (\d+)", str(error))
        raise InputError(where, f"the rule set is not TOML ({error})", int(line[1]) if line else None) from None
    return _parse(data, where)
