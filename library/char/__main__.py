"""python3 -m library.char: Liberty for every corner from the extracted netlists."""

import argparse
import concurrent.futures
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from library import registry
from . import corners, deck, liberty, runner, tables

ROOT = Path(__file__).resolve().parents[2]
SETTINGS = Path(__file__).with_name("settings.toml")


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Settings:
    slews: tuple
    max_transition: float
    lightest_load: float
    settle: float
    max_step: float


@dataclass(frozen=True)
class Job:
    corner: corners.Corner
    cell: str
    netlist: str
    folder: Path
    settings: Settings


def significant(value, digits=4):
    return float(f"{value:.{digits}g}")


def loads(lightest, heaviest, count=5):
    """Geometric steps from lightest to heaviest, rounded as Liberty will print them."""
    steps = [significant(lightest * (heaviest / lightest) ** (step / (count - 1))) for step in range(count)] if 0 < lightest else []
    if not steps or any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise CharError(f"the loads run from {lightest:g} to {heaviest:g} F, which do not rise in {count} printed steps")
    return steps


def read_settings(path=SETTINGS):
    try:
        shared = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"can't read {path}: {error}") from None
    unknown = sorted(set(shared) - {"slews_ns", "max_transition_ns", "lightest_load_pf", "settle_ns", "max_step_ps"})
    if unknown:
        raise CharError(f"{path}: unknown key {', '.join(unknown)}")
    try:
        settings = Settings(tuple(slew * 1e-9 for slew in shared["slews_ns"]), shared["max_transition_ns"] * 1e-9,
                            shared["lightest_load_pf"] * 1e-12, shared["settle_ns"] * 1e-9, shared["max_step_ps"] * 1e-12)
    except (KeyError, TypeError) as error:
        raise CharError(f"{path} needs slews_ns, max_transition_ns, lightest_load_pf, settle_ns and max_step_ps ({error})") from None
    if not settings.slews:
        raise CharError(f"{path}: slews_ns is empty")
    if max(settings.slews) > settings.max_transition:
        raise CharError(f"{path}: the slews pass max_transition")
    return settings


def read_cells(registry_path=registry.REGISTRY, settings_path=SETTINGS):
    """The shared settings, and each registry cell with functions: {name: {functions, max_capacitance}}."""
    settings = read_settings(settings_path)
    try:
        cells = registry.load(registry_path)
    except registry.RegistryError as error:
        raise CharError(str(error)) from None
    table = {cell.name: {"functions": cell.functions} | ({"max_capacitance": cell.max_capacitance}
                                                          if cell.max_capacitance else {})
             for cell in cells if cell.functions}
    if not table:
        raise CharError(f"{registry_path} has no cell with functions")
    return settings, table


def area(lef_folder, cell):
    path = Path(lef_folder) / f"{cell}.lef"
    try:
        text = path.read_text()
    except OSError as error:
        raise CharError(f"can't read the LEF of {cell}: {error}") from None
    match = re.search(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text)
    if not match:
        raise CharError(f"{path} has no SIZE")
    return float(match[1]) * float(match[2])


def read_netlist(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharError(f"can't read the extracted netlist of {cell} ({error}); run make extract") from None


def build_plan(job, entry):
    try:
        ports = deck.subckt_ports(job.netlist, job.cell)
        heaviest = entry.get("max_capacitance")
        steps = loads(job.settings.lightest_load, heaviest * 1e-12) if heaviest else []
        return deck.plan(job.cell, ports, entry["functions"], list(job.settings.slews), steps)
    except deck.DeckError as error:
        raise CharError(f"{job.cell}: {error}") from None


def simulate(job, entry):
    """Run in a worker: (results, seconds of ngspice)."""
    found = build_plan(job, entry)
    try:
        return runner.simulate(found, job.corner, job.netlist, job.folder, job.settings.settle, job.settings.max_step)
    except runner.RunError as error:
        raise CharError(str(error)) from None


def characterise(chosen_corners, cell_table, settings, netlists, lef, work, jobs, report=print):
    """{corner name: Liberty text}. Raises CharError, and writes nothing, if any run fails."""
    plans, work_list = {}, []
    for corner in chosen_corners:
        for cell, entry in cell_table.items():
            job = Job(corner, cell, read_netlist(netlists, cell), Path(work) / corner.name / cell, settings)
            plans[corner.name, cell] = build_plan(job, entry)
            work_list.append(job)
    areas = {cell: area(lef, cell) for cell in cell_table}

    results, seconds, failures = {}, {}, []
    started = time.monotonic()
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, job, cell_table[job.cell]): job for job in work_list}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                results[job.corner.name, job.cell], seconds[job.corner.name, job.cell] = future.result()
            except CharError as error:
                failures.append(f"{job.cell} at {job.corner.name}: {error}")
    if failures:
        raise CharError("\n".join(sorted(failures)))

    texts = {}
    for corner in chosen_corners:
        cells = []
        for cell, entry in cell_table.items():
            heaviest = entry.get("max_capacitance")
            try:
                cells.append(tables.assemble(plans[corner.name, cell], results[corner.name, cell], corner.vdd, areas[cell],
                                             heaviest * 1e-12 if heaviest else 0.0, settings.max_transition))
            except tables.TableError as error:
                raise CharError(f"at {corner.name}: {error}") from None
        try:
            texts[corner.name] = liberty.library(corner, cells, f"{netlists}/CELL.spice")
        except liberty.LibertyError as error:
            raise CharError(f"at {corner.name}: {error}") from None
        spent = [seconds[corner.name, cell] for cell in cell_table]
        report(f"char {corner.name}: {len(spent)} decks, {sum(spent):.1f} s of ngspice, longest {max(spent):.1f} s")
    report(f"char: {len(work_list)} decks on {jobs} workers in {time.monotonic() - started:.1f} s")
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m library.char", description=__doc__)
    parser.add_argument("--corner", action="append", help="a locked corner (default: every one)")
    parser.add_argument("--cell", action="append", help="a cell of the registry with functions (default: every one)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", default="lef", help="folder of CELL.lef, for the area")
    parser.add_argument("--out", default="build/lib", help="folder for otl12t__CORNER.lib")
    parser.add_argument("--work", default="build/char", help="run folders")
    parser.add_argument("--registry", default=str(registry.REGISTRY), help=argparse.SUPPRESS)
    parser.add_argument("--settings", default=str(SETTINGS), help=argparse.SUPPRESS)
    parser.add_argument("--limits", default=str(corners.LIMITS), help=argparse.SUPPRESS)
    options = parser.parse_args(argv)

    out = Path(options.out)
    try:
        every_corner = corners.load_corners(options.limits)
        chosen = [corner for corner in every_corner if not options.corner or corner.name in options.corner]
        for corner in chosen:
            (out / f"{liberty.LIBRARY}__{corner.name}.lib").unlink(missing_ok=True)
        unknown = set(options.corner or []) - {corner.name for corner in every_corner}
        if unknown or not chosen:
            raise CharError(f"no locked corner {', '.join(sorted(unknown)) or 'chosen'}")
        settings, cell_table = read_cells(options.registry, options.settings)
        if options.cell:
            absent = set(options.cell) - set(cell_table)
            if absent:
                raise CharError(f"{', '.join(sorted(absent))} is not a cell with functions in {options.registry}")
            cell_table = {name: entry for name, entry in cell_table.items() if name in options.cell}
        if options.jobs < 1:
            raise CharError("--jobs must be 1 or more")
        texts = characterise(chosen, cell_table, settings, options.netlists, options.lef, options.work, options.jobs)
    except (CharError, corners.CornerError) as error:
        print(f"char: {error}", file=sys.stderr)
        print("char: no Liberty file was written", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        path = out / f"{liberty.LIBRARY}__{name}.lib"
        path.with_suffix(".tmp").write_text(text)
        path.with_suffix(".tmp").replace(path)
        print(f"char: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
