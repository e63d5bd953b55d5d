"""Case definition files of the agreement studies."""

import tomllib
from pathlib import Path

from .abutment.geometry import StudyError

DEFINITIONS = "families.toml"


class CaseError(StudyError):
    pass


def read_definitions(folder):
    """(path, data) of a study's committed case definitions."""
    path = Path(folder) / DEFINITIONS
    try:
        text = path.read_text()
    except OSError as error:
        raise CaseError(f"{path}: cannot read the case definitions ({error.strerror or error})") from None
    try:
        return path, tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: the case definitions are not TOML ({error})") from None


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)
