"""The locked corners and the kit's model cards for each."""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "otl12t.limits.toml"
MODELS = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def load_corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"can't read the corners in {path}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: a corner lacks name, process, vdd or temp ({error})") from None
    if not found:
        raise CornerError(f"{path} holds no [[corner]]")
    return found


def _section(library, name):
    text = library.read_text()
    match = re.search(rf"(?ms)^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text)
    if not match:
        raise CornerError(f"{library} has no section {name}")
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(corner, pdk_root=None):
    """The kit's combined model cards for the corner, with its resistor and capacitor corner swapped in."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CornerError("PDK_ROOT is not set")
    library = Path(pdk_root) / MODELS
    if not library.is_file():
        raise CornerError(f"no sky130 model library at {library}")
    text = "\n".join(_section(library, corner.process))
    # the kit's process sections carry nominal passives only
    if corner.res != "typ":
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return text.splitlines()


def header(corner, pdk_root=None):
    lines = [f"* models for {corner.name}", *model_lines(corner, pdk_root),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
