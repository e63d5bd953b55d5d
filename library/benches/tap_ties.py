"""Well ties of a tap cell, read from Magic's own extraction.

signoff's extracted netlist of a cell with no devices leaves out the well
pins, so the well_tie bench cannot see the ties there. This check stands in:
Magic extracts the tap, and VPB must end on the VPWR node and VNB on VGND.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# .ext keywords that a tap's extraction may hold
KNOWN = {
    "timestamp", "version", "tech", "style", "scale", "resistclasses", "parameters", "port", "node",
    "substrate", "equiv", "merge", "attr", "cap", "subcap", "killnode", "use", "distance", "fet",
    "device",
}


class TieError(Exception):
    pass


def parse_ext(text, source="ext"):
    """Union of the node names that Magic joined, the ports it found, and every name it gave."""
    parent = {}

    def find(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    def join(first, second):
        parent[find(first)] = find(second)

    ports = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0]
        if keyword not in KNOWN:
            raise TieError(f"{source}:{number}: unparsed line: {line.strip()}")
        if keyword in ("port", "node", "substrate", "equiv", "merge") and len(words) < 2:
            raise TieError(f"{source}:{number}: {keyword} line has no name")
        name = words[1].strip('"') if len(words) > 1 else ""
        if keyword == "port":
            ports.add(name)
            find(name)
        elif keyword in ("node", "substrate"):
            find(name)
        elif keyword in ("equiv", "merge"):
            if len(words) < 3:
                raise TieError(f"{source}:{number}: {keyword} line needs two names")
            join(name, words[2].strip('"'))
    return find, ports, set(parent)


def judge(text, power="VPWR", ground="VGND", nwell="VPB", substrate="VNB", source="ext"):
    find, _, _ = parse_ext(text, source)
    faults = []
    for well, rail in ((nwell, power), (substrate, ground)):
        if find(well) != find(rail):
            faults.append(f"{well} is not on the {rail} node")
    if find(power) == find(ground):
        faults.append(f"{power} and {ground} are one node")
    return faults


def extract(gds, cell, workdir):
    magic = shutil.which("magic")
    if magic is None:
        raise TieError("magic is not installed")
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A") / "libs.tech" / \
        "magic" / (os.environ.get("PDK", "sky130A") + ".magicrc")
    if not rcfile.is_file():
        raise TieError(f"no Magic start-up file at {rcfile} (set PDK_ROOT)")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise TieError(f"{gds}: no such GDS")
    workdir = Path(workdir)
    shutil.rmtree(workdir, ignore_errors=True)
    workdir.mkdir(parents=True)
    script = workdir / "extract.tcl"
    script.write_text(f"gds read {gds}\nload {cell}\nselect top cell\nextract all\nquit -noprompt\n")
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=workdir,
                         capture_output=True, text=True, timeout=300)
    (workdir / "magic.log").write_text(run.stdout + run.stderr)
    ext = workdir / f"{cell}.ext"
    if run.returncode != 0 or not ext.is_file():
        raise TieError(f"Magic did not extract {cell} (exit {run.returncode}); see {workdir / 'magic.log'}")
    return ext


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "otl12t__tap_1.gds"))
    parser.add_argument("--cell", default="otl12t__tap_1")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "tap_ties"))
    args = parser.parse_args(argv)
    try:
        ext = extract(args.gds, args.cell, args.workdir)
        faults = judge(ext.read_text(), source=str(ext))
    except (TieError, OSError, subprocess.TimeoutExpired) as error:
        print(f"tap_ties: ERROR {error}")
        return 2
    for fault in faults:
        print(f"tap_ties: {args.cell}: {fault}")
    print(f"tap_ties: {'FAIL' if faults else 'PASS'} {args.cell}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
