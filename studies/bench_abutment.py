#!/usr/bin/env python3
"""Abutment check on every ordered pair and flip of sky130_fd_sc_hd's row cells, timed."""

import argparse
import collections
import json
import os
import random
import sys
import tempfile
import time
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from otlibcheck.checks import abutment  # noqa: E402
from otlibcheck.findings import InputError  # noqa: E402
from otlibcheck.manifest import load_manifest  # noqa: E402
from otlibcheck.rules import load_rules  # noqa: E402
from otlibcheck.views import macro_facts, load_library  # noqa: E402

MANIFEST = ROOT / "library" / "sky130_fd_sc_hd.toml"


def left_out(manifest):
    """Macros of the manifest's LEF files that it does not list, with the site each stands on."""
    found = []
    for path in manifest.lef:
        for name, macro in macro_facts(path.read_text()).items():
            if name not in manifest.cells:
                found.append((name, macro.site))
    return found


def bounded_copy(manifest, folder):
    """The manifest's GDS copied into folder, with a boundary box from the LEF SIZE on each cell that has none.

    The kit's taps, fills and probec_p_8 carry no boundary shape, and the views
    refuse a cell without one. The LEF SIZE, placed at the origin as the kit's
    LEF places it, is the same extent a placer gives the cell.
    """
    template = manifest.template
    layer, datatype = template.layer("boundary")
    sizes = {}
    for path in manifest.lef:
        for name, macro in macro_facts(path.read_text()).items():
            sizes[name] = macro.size
    added, paths = [], []
    for index, path in enumerate(manifest.gds):
        layout = db.Layout()
        layout.read(str(path))
        target = layout.layer(layer, datatype)
        for name in manifest.cells:
            cell = layout.cell(name)
            if cell is None or not cell.bbox_per_layer(target).empty():
                continue
            if sizes.get(name) is None:
                raise InputError(path, f"cell {name} has neither a boundary nor a LEF SIZE")
            width, height = sizes[name]
            cell.shapes(target).insert(db.DBox(0, 0, width, height))
            added.append((name, width, height))
        copy = folder / f"{index}_{path.name}"
        layout.write(str(copy))
        paths.append(copy)

    lines = ["[library]",
             f"name = {json.dumps(manifest.name)}",
             f"template = {json.dumps(str(template.path))}",
             f"tech_lef = {json.dumps(str(manifest.tech_lef))}",
             f"lef = {json.dumps([str(path) for path in manifest.lef])}",
             f"gds = {json.dumps([str(path) for path in paths])}",
             f"cells = {json.dumps(manifest.cells)}"]
    copy = folder / manifest.path.name
    copy.write_text("\n".join(lines) + "\n")
    return copy, added


def verify(library, count, seed):
    """Region verdicts of randomly drawn pairs that the profile stage cleared; every one must be clean."""
    rules = load_rules()
    geometry = abutment.Geometry(rules, library.template)
    for view in library.cells.values():
        geometry.add(view)
    profiles = abutment.Profiles(geometry, list(library.cells))
    chooser = random.Random(seed)
    rows = len(profiles.keys)
    checked, wrong = 0, []
    while checked < count:
        row = chooser.randrange(rows)
        cleared = profiles.clear(row)
        columns = [column for column in range(rows) if cleared[column]]
        if not columns:
            continue
        column = chooser.choice(columns)
        name, edge = profiles.keys[row]
        other, other_edge = profiles.keys[column]
        left_flip = "N" if edge == "right" else "FN"
        right_flip = "N" if other_edge == "left" else "FN"
        found = abutment.side_findings(geometry, name, other, left_flip, right_flip)
        checked += 1
        if found:
            wrong.append((name, left_flip, other, right_flip, found))
    return checked, wrong


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--manifest", default=str(MANIFEST))
    parser.add_argument("--workers", type=int, default=min(8, os.cpu_count() or 1))
    parser.add_argument("--verify", type=int, default=0, metavar="N",
                        help="also run the Region stage on N pairs that the profile stage cleared")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--examples", type=int, default=3, help="findings printed for each kit rule")
    args = parser.parse_args(argv)

    started = time.perf_counter()
    manifest = load_manifest(args.manifest)
    print(f"bench_abutment: manifest {manifest.path}, {len(manifest.cells)} cells, {args.workers} workers "
          f"on a machine of {os.cpu_count()} cores")
    for name, site in left_out(manifest):
        print(f"  left out {name}: site {site}, not a row cell of unithd")

    with tempfile.TemporaryDirectory() as folder:
        copy, added = bounded_copy(manifest, Path(folder))
        for name, width, height in added:
            print(f"  boundary {width:g} x {height:g} um from the LEF SIZE for {name}, whose GDS has none")
        library = load_library(copy)
        loaded = time.perf_counter()

        found, figures = abutment.audit(library, workers=args.workers)
        audited = time.perf_counter()

        print(f"load {loaded - started:.1f} s, audit {audited - loaded:.1f} s "
              f"(geometry and profiles {figures['build_seconds']:.1f} s, then "
              f"{figures['seconds'] - figures['build_seconds']:.1f} s on {figures['workers']} workers)")
        print(f"worker time: profile stage {figures['profile_seconds']:.1f} s, "
              f"Region stage {figures['region_seconds']:.1f} s, shared rails {figures.get('rail_seconds', 0):.1f} s")
        share = 100 * figures["region_pairs"] / figures["pairs"]
        print(f"cells {figures['cells']}, side pairs {figures['pairs']}, at the Region stage "
              f"{figures['region_pairs']} ({share:.2f}%), with findings {figures['flagged_pairs']}")
        print(f"cells breaking a top or bottom margin {figures['rail_cells']}, "
              f"shared-rail pairs checked {figures['rail_pairs']}")

        by_rule = collections.defaultdict(list)
        for finding in found:
            by_rule[finding.extra.get("kit_rule", finding.rule), finding.rule,
                    finding.extra.get("junction", "cell")].append(finding)
        print(f"findings {len(found)}")
        for (kit_rule, rule, where), items in sorted(by_rule.items()):
            print(f"  {kit_rule} ({rule}, {where}): {len(items)}")
            for finding in items[:args.examples]:
                print(f"    {finding.cell}: {finding.reason} at {finding.place}")

        if args.verify:
            tick = time.perf_counter()
            checked, wrong = verify(library, args.verify, args.seed)
            print(f"verify: {checked} profile-cleared pairs through the Region stage in "
                  f"{time.perf_counter() - tick:.1f} s, {len(wrong)} with findings")
            for name, left_flip, other, right_flip, items in wrong:
                print(f"  {name} {left_flip} | {other} {right_flip}: {items[0].reason}")
            if wrong:
                return 1
    print(f"total {time.perf_counter() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
