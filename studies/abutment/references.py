"""Magic (full DRC and extraction) and the kit's KLayout deck, each run once on the array."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .geometry import StudyError

DECK = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

# the deck's log must show every section and rule group that the cases rely on
KLAYOUT_SECTIONS = ("DRC section", "FEOL section", "BEOL section", "OFFGRID-ANGLES section")
KLAYOUT_GROUPS = ("64/20 (nwell)", "25/44 (lvtn)", "65/20 (diff)", "65/44 (tap)", "66/20 (poly)", "95/20 (npc)",
                  "93/44 (nsdm)", "94/20 (psdm)", "66/44 (licon)", "67/20 (li)", "67/44 (mcon)", "68/20 (m1)")

MARK = re.compile(r"^MARK (\S+) (\S+) (\S+) (\S+) (.*)$")
NUMBER = r"-?\d+(?:\.\d+)?(?:e-?\d+)?"
EXT_NODE = re.compile(r'^(?:node|substrate) "([^"]+)"')
EXT_EQUIV = re.compile(r'^equiv "([^"]+)" "([^"]+)"')

MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "{top}"] eq 0}} {{ error {{the array cell was not read}} }}
load "{top}"
select top cell
expand
drc euclidean on
drc style drc(full)
puts "STYLE [drc list style]"
box grow center 20um
drc check
drc catchup
units microns print
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{ puts "MARK [lmap value $box {{ format %.4f [string trimright $value um] }}] $why" }}
}}
puts "DRC DONE"
extract no resistance
extract no capacitance
extract no coupling
extract do aliases
extract all
puts "EXTRACT DONE"
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


@dataclass
class Marker:
    tool: str
    rules: tuple
    text: str
    box: tuple


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set, so the kit's Magic setup and KLayout deck cannot be found")
    return Path(root)


def _tool(name):
    found = shutil.which(name)
    if found is None:
        raise StudyError(f"{name} is not on PATH")
    return found


def _tail(path, lines=15):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


# Magic
def start_magic(array, folder):
    magic = _tool("magic")
    rcfile = pdk_root() / MAGICRC
    if not rcfile.is_file():
        raise StudyError(f"{rcfile} is missing")
    script = Path(folder) / "magic.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=Path(array.flat_gds).resolve(), top=array.flat_top))
    log = open(Path(folder) / "magic.log", "w")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.resolve())]
    return subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL), log


def magic_rules(text):
    """Rule names at the end of Magic's error text: "(li.3)" or "(rpm.3 + rpm.6 + nsd.5a)"."""
    found = re.search(r"\(([^()]*)\)\s*$", text)
    if not found:
        return ()
    return tuple(part.strip() for part in re.split(r"\s*\+\s*|,\s*", found[1]) if part.strip())


def read_magic(folder, array, returncode):
    log_path = Path(folder) / "magic.log"
    text = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if returncode != 0 or "SCRIPT FINISHED" not in text:
        raise StudyError(f"Magic did not finish (exit {returncode}); {log_path} ends:\n{_tail(log_path)}")
    if "STYLE drc(full)" not in text:
        raise StudyError(f"Magic did not switch to drc(full); see {log_path}")
    if "DRC DONE" not in text or "EXTRACT DONE" not in text:
        raise StudyError(f"Magic's DRC or extraction did not run to the end; see {log_path}")
    markers = []
    for line in text.splitlines():
        if not line.startswith("MARK"):
            continue
        found = MARK.match(line)
        if not found:
            raise StudyError(f"{log_path}: cannot read the marker line {line!r}")
        try:
            box = tuple(float(found[index]) for index in range(1, 5))
        except ValueError:
            raise StudyError(f"{log_path}: cannot read the marker line {line!r}") from None
        why = found[5].strip()
        rules = magic_rules(why)
        if not rules:
            raise StudyError(f"{log_path}: the marker text {why!r} names no rule")
        markers.append(Marker("magic", rules, why, box))
    return markers, read_extraction(Path(folder) / f"{array.flat_top}.ext")


def read_extraction(path):
    """Groups of label names that Magic put on one node."""
    if not path.is_file():
        raise StudyError(f"Magic wrote no extraction ({path} is missing)")
    parent = {}

    def find(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    nodes = 0
    for line in path.read_text(errors="replace").splitlines():
        node = EXT_NODE.match(line)
        if node:
            find(node[1])
            nodes += 1
            continue
        equiv = EXT_EQUIV.match(line)
        if equiv:
            parent[find(equiv[1])] = find(equiv[2])
    if nodes == 0:
        raise StudyError(f"{path} holds no node")
    groups = {}
    for name in list(parent):
        groups.setdefault(find(name), set()).add(name)
    return list(groups.values())


# KLayout
def start_klayout(array, folder, threads):
    klayout = _tool("klayout")
    deck = pdk_root() / DECK
    if not deck.is_file():
        raise StudyError(f"{deck} is missing")
    report = Path(folder) / "klayout.lyrdb"
    if report.exists():
        report.unlink()
    command = [klayout, "-b", "-r", str(deck),
               "-rd", f"input={Path(array.gds).resolve()}", "-rd", f"top_cell={array.top}",
               "-rd", f"report={report.resolve()}", "-rd", "feol=true", "-rd", "beol=true",
               "-rd", "offgrid=true", "-rd", f"thr={threads}"]
    log = open(Path(folder) / "klayout.log", "w")
    return subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL), log


def check_klayout_log(text, where):
    for section in KLAYOUT_SECTIONS:
        if section not in text:
            raise StudyError(f"{where}: the KLayout deck did not run its {section}")
    for group in KLAYOUT_GROUPS:
        if f"START: {group}" not in text or f"END: {group}" not in text:
            raise StudyError(f"{where}: the KLayout deck did not run the {group} rules to the end")


def read_klayout(folder, returncode):
    # the marker values are klayout.db objects, so db must be loaded before rdb hands them out
    import klayout.db as db
    import klayout.rdb as rdb

    log_path, report = Path(folder) / "klayout.log", Path(folder) / "klayout.lyrdb"
    text = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if returncode != 0:
        raise StudyError(f"the KLayout deck failed (exit {returncode}); {log_path} ends:\n{_tail(log_path)}")
    check_klayout_log(text, log_path)
    if not report.is_file():
        raise StudyError(f"the KLayout deck wrote no report ({report} is missing)")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise StudyError(f"{report}: {error}") from None
    # A deck run in deep mode reports a marker in the cell that holds it, so it
    # is carried up through every placement of that cell into the array.
    placements = {}

    def placed(cell_id):
        if cell_id not in placements:
            cell = database.cell_by_id(cell_id)
            references = list(cell.each_reference())
            if not references:
                placements[cell_id] = [db.DCplxTrans()]
            else:
                placements[cell_id] = [above * reference.trans for reference in references
                                       for above in placed(reference.parent_cell_id)]
        return placements[cell_id]

    markers = []
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        for value in item.each_value():
            box = _value_box(value)
            if box is None:
                raise StudyError(f"{report}: a {rule} marker has a value of a kind the study cannot place ({value})")
            for trans in placed(item.cell_id()):
                moved = trans * box
                markers.append(Marker("klayout", (rule,), rule, (moved.left, moved.bottom, moved.right, moved.top)))
    return markers


def _value_box(value):
    if value.is_edge_pair():
        return value.edge_pair().bbox()
    if value.is_polygon():
        return value.polygon().bbox()
    if value.is_box():
        return value.box()
    if value.is_edge():
        return value.edge().bbox()
    if value.is_path():
        return value.path().bbox()
    return None


def run(array, folder, threads):
    """Both tools at once, each once on the array; their markers and Magic's net groups."""
    magic, magic_log = start_magic(array, folder)
    try:
        klayout, klayout_log = start_klayout(array, folder, threads)
    except StudyError:
        magic.kill()
        magic.wait()
        magic_log.close()
        raise
    magic_code, klayout_code = magic.wait(), klayout.wait()
    magic_log.close()
    klayout_log.close()
    magic_markers, groups = read_magic(folder, array, magic_code)
    klayout_markers = read_klayout(folder, klayout_code)
    return magic_markers, klayout_markers, groups
