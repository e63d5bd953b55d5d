"""OpenROAD's detailed router on the block, and its verdict on every signal pin of the case cells."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from studies.abutment.geometry import StudyError, dbu, um
from studies.abutment.score import CLEAN, FLAGGED

SCRIPT = Path(__file__).resolve().parent / "route.tcl"
TOOL = "openroad"

NO_ACCESS = re.compile(r"^route: no access point: (\S+) (\S+) round (\d+)$", re.M)
NO_PATTERN = re.compile(r"^route: no access pattern: (\S+) (\S+) round (\d+)$", re.M)
DRT_0073 = re.compile(r"^\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \(.*$", re.M)
DRT_0085 = re.compile(r"^\[ERROR DRT-0085\] Valid access pattern combination not found for\s+(\S+)", re.M)
PIN_LINE = re.compile(r"^route: pin (\S+) (\S+) (\S+) (\S+) (-?\d+),(-?\d+) access (\d+)((?: -?\d+,-?\d+)*)\s*$")
VIOLATIONS = re.compile(r"^route: detail-route violations (\d+)$", re.M)


@dataclass
class Marker:
    kind: str
    sources: tuple
    layer: str
    box: tuple

    def text(self):
        left, bottom, right, top = self.box
        return (f"{self.kind} on {self.layer} at ({left:.3f}, {bottom:.3f}) - ({right:.3f}, {top:.3f}), "
                f"{' '.join(self.sources) or 'no source'}")


@dataclass
class Result:
    log: Path
    rounds: dict
    patterns: dict
    pins: dict
    markers: list
    routes: dict
    errors: dict


def _tool():
    found = shutil.which(TOOL)
    if found is None:
        raise StudyError(f"{TOOL} is not on PATH")
    return found


def run(block, cases, tech_lef, site_lef, tap_lef, cells_folder, out, script=SCRIPT):
    """Run route.tcl once on the block and read back what it left."""
    tool = _tool()
    out = Path(out).resolve()
    for path in (tech_lef, site_lef, tap_lef):
        if not Path(path).is_file():
            raise StudyError(f"{path} is missing")
    lefs = [str(Path(tap_lef).resolve())] + [str((Path(cells_folder) / f"{case.name}.lef").resolve()) for case in cases]
    environment = dict(os.environ, TECH_LEF=str(tech_lef), SITE_LEF=str(Path(site_lef).resolve()),
                       CELL_LEFS=" ".join(lefs), DEF=str(Path(block.def_path).resolve()), OUT=str(out),
                       EDITED_PINS=" ".join(f"{case.name}/{case.pin}" for case in cases))
    log = out / "route.log"
    for name in ("route_drc.rpt", "route.def"):
        (out / name).unlink(missing_ok=True)
    with open(log, "w") as stream:
        finished = subprocess.run([tool, "-exit", "-no_init", str(script)], cwd=out, env=environment,
                                  stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if finished.returncode != 0:
        tail = "\n".join(text.splitlines()[-12:])
        raise StudyError(f"OpenROAD failed with exit status {finished.returncode}; the end of {log}:\n{tail}")
    return read(out, text, log)


def read(out, text, log):
    if not re.search(r"^route: done$", text, re.M):
        raise StudyError(f"{log} does not end with the route script's last line; OpenROAD stopped early")

    rounds = {(inst, pin): int(number) for inst, pin, number in NO_ACCESS.findall(text)}
    patterns = {(inst, pin): int(number) for inst, pin, number in NO_PATTERN.findall(text)}
    named = {}
    for match in DRT_0073.finditer(text):
        named.setdefault((match[1], match[2]), match[0])
    for match in DRT_0085.finditer(text):
        named.setdefault(match[1], " ".join(match[0].split()))
    messaged = {key for key in named if isinstance(key, tuple)}
    if messaged != set(rounds):
        raise StudyError(f"{log}: the DRT-0073 messages and the pins the script disconnected differ "
                         f"({len(messaged)} and {len(rounds)})")
    if {key for key in named if isinstance(key, str)} != {inst for inst, _ in patterns}:
        raise StudyError(f"{log}: the DRT-0085 messages and the cells whose pins the script disconnected differ")

    pins = {}
    for line in text.splitlines():
        if not line.startswith("route: pin "):
            continue
        match = PIN_LINE.match(line)
        if match is None:
            raise StudyError(f"{log}: cannot read the line {line!r}")
        inst, pin, net, orientation, x, y, count, points = match.groups()
        points = [tuple(int(value) for value in point.split(",")) for point in points.split()]
        if int(count) != len(points):
            raise StudyError(f"{log}: the line {line!r} counts {count} access points and lists {len(points)}")
        origin = (int(x), int(y))
        pins[inst, pin] = {"net": net, "orientation": orientation,
                           "access": [(origin[0] + px, origin[1] + py) for px, py in points]}

    found = VIOLATIONS.findall(text)
    if len(found) != 1:
        raise StudyError(f"{log} does not give the detail-route violation count")
    markers = read_markers(out / "route_drc.rpt", int(found[0]))
    routes = read_routes(out / "route.def")
    return Result(log, rounds, patterns, pins, markers, routes, named)


def read_markers(path, expected):
    """The markers of detailed_route's DRC report; their count must match the router's own."""
    if not path.is_file():
        if expected:
            raise StudyError(f"{path} is missing, and the router counted {expected} violations")
        return []
    markers, kind, sources = [], None, ()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if kind is not None:
                raise StudyError(f"{path}:{number}: a violation with no bbox line before it")
            kind, sources = line.split(":", 1)[1].strip(), ()
            continue
        stripped = line.strip()
        if stripped.startswith("srcs:"):
            sources = tuple(stripped[5:].split())
            continue
        box = re.match(r"bbox = \(\s*(\S+),\s*(\S+)\s*\) - \(\s*(\S+),\s*(\S+)\s*\) on Layer (\S+)$", stripped)
        if box and kind is not None:
            try:
                values = tuple(float(value) for value in box.groups()[:4])
            except ValueError:
                raise StudyError(f"{path}:{number}: cannot read the bbox {stripped!r}") from None
            markers.append(Marker(kind, sources, box[5], values))
            kind = None
            continue
        if stripped.startswith(("comment:", "congestion information:")):
            continue
        raise StudyError(f"{path}:{number}: cannot read the line {line!r}")
    if kind is not None:
        raise StudyError(f"{path}: the last violation has no bbox line")
    if len(markers) != expected:
        raise StudyError(f"{path} holds {len(markers)} markers, and the router counted {expected} violations")
    return markers


def read_routes(path):
    """{net: [(layer, Box in dbu)]} from the ROUTED wiring of a DEF: wires, via points and patches.

    A via appears as a box of no size at its point, on the layer the DEF names for it (its bottom layer).
    """
    if not path.is_file():
        raise StudyError(f"{path} is missing; OpenROAD wrote no routed DEF")
    text = path.read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if units is None or int(units[1]) != 1000:
        raise StudyError(f"{path}: the DEF is not in units of 1 nm")
    section = re.search(r"^NETS \d+ ;\n(.*?)^END NETS", text, re.M | re.S)
    if section is None:
        raise StudyError(f"{path} has no NETS section")
    routes = {}
    for statement in section[1].split(";"):
        statement = statement.strip()
        if not statement:
            continue
        if not statement.startswith("- "):
            raise StudyError(f"{path}: cannot read the net {statement[:60]!r}")
        name = statement.split()[1]
        shapes = routes.setdefault(name, [])
        wiring = re.split(r"\+ (?:ROUTED|FIXED|COVER|NOSHIELD)\s", statement)[1:]
        for part in wiring:
            part = re.split(r"\s\+\s", part)[0]
            for piece in re.split(r"\bNEW\b", part):
                shapes += _wire(piece.replace("(", " ( ").replace(")", " ) ").split(), path, name)
    return routes


def _wire(tokens, path, net):
    if not tokens:
        return []
    layer, rest = tokens[0], tokens[1:]
    points, index = [], 0
    while index < len(rest) and rest[index] == "(":
        end = rest.index(")", index)
        values = rest[index + 1:end]
        if len(values) not in (2, 3):
            raise StudyError(f"{path}: net {net} has the point {' '.join(values)!r}")
        x = points[-1][0] if values[0] == "*" else int(values[0])
        y = points[-1][1] if values[1] == "*" else int(values[1])
        points.append((x, y))
        index = end + 1
    if not points:
        raise StudyError(f"{path}: net {net} has a {layer} wire with no point")
    tail = rest[index:]
    shapes = [(layer, db.Box(*first, *second)) for first, second in zip(points, points[1:])]
    if tail and tail[0] == "RECT":
        offsets = [int(value) for value in tail[2:6]]
        x, y = points[-1]
        shapes.append((layer, db.Box(x + offsets[0], y + offsets[1], x + offsets[2], y + offsets[3])))
    elif tail and tail[0] != "VIRTUAL":
        shapes.append((layer, db.Box(*points[-1], *points[-1])))
    return shapes


# verdicts
def _near(marker, region, window):
    box = db.Box(*(dbu(value) for value in marker.box))
    grown = db.Region(box.enlarged(dbu(window), dbu(window)))
    return not grown.interacting(region).is_empty()


def verdicts(cases, cells, block, result, rules, window):
    """{(case, pin): {"verdict", "reason", "messages"}}, with verdict flagged, clean or None (not judged).

    A pin is clean when the router found an access point for it, its net reaches the pin's li1 (or met1)
    through a first via (or a jog to one), and no marker lies within the window of the pin. A marker there
    that names neither the pin's net nor its cell leaves the pin not judged, as does a net that never
    reaches the pin.
    """
    found = {}
    half = rules.mcon // 2
    for case in cases:
        shapes = block.pin_shapes(case, cells[case.cell])
        for pin in sorted(shapes):
            key = (case.name, pin)
            net = block.nets[key]
            region = shapes[pin]
            messages = []
            near = [marker for marker in result.markers if _near(marker, region, window)]
            messages += [f"marker: {marker.text()}" for marker in near]
            if key in result.rounds:
                messages.insert(0, f"{result.errors[key]} (pin access round {result.rounds[key]})")
                found[key] = {"verdict": FLAGGED, "reason": "no access point (DRT-0073)", "messages": messages}
                continue
            if key in result.patterns:
                messages.insert(0, f"{result.errors[case.name]} (pin access round {result.patterns[key]})")
                found[key] = {"verdict": FLAGGED, "reason": "no access pattern with the cell's other pins (DRT-0085)",
                              "messages": messages}
                continue
            if key not in result.pins:
                raise StudyError(f"{result.log} gives no result for pin {case.name}/{pin}")
            # access points in the cell's own coordinates, to compare with otlibcheck's landings
            to_cell = block.placements[case.name].to_block().inverted()
            access = [(point.x, point.y) for point in
                      (to_cell * db.Point(*item) for item in result.pins[key]["access"])]
            messages.insert(0, "access points in the cell " +
                            (" ".join(f"({um(x):.3f}, {um(y):.3f})" for x, y in access) or "none"))
            mine = [marker for marker in near if f"net:{net}" in marker.sources
                    or any(source.split(":", 1)[-1].split("/")[0] == case.name for source in marker.sources)]
            if mine:
                kinds = sorted({f"{marker.kind} on {marker.layer}" for marker in mine})
                found[key] = {"verdict": FLAGGED, "reason": f"routed with a violation at the pin: {', '.join(kinds)}",
                              "messages": messages}
                continue
            if near:
                found[key] = {"verdict": None, "reason": "a marker of other nets lies at the pin",
                              "messages": messages}
                continue
            # the net's wiring on the pin's own layer, its first vias included
            layer = case.layer if pin == case.pin else "li1"
            wiring = db.Region()
            for name, box in result.routes.get(net, []):
                if name == layer:
                    wiring.insert(box.enlarged(half, half))
            if not access or wiring.interacting(region).is_empty():
                found[key] = {"verdict": None, "reason": "the routed net does not reach the pin", "messages": messages}
                continue
            x, y = access[0]
            found[key] = {"verdict": CLEAN, "reason": f"access point at ({um(x):.3f}, {um(y):.3f}) in the cell, routed",
                          "messages": messages}
    return found
