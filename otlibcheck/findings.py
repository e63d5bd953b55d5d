"""One record for each thing that a check found."""

from dataclasses import dataclass, field


class InputError(Exception):
    """An input that could not be read. The audit exits 2 and reports no finding."""

    def __init__(self, path, message, line=None):
        self.path, self.line = str(path), line
        where = f"{path}:{line}" if line else f"{path}"
        super().__init__(f"{where}: {message}")


@dataclass(frozen=True)
class Finding:
    """What a check found in one cell: the rule, where, the measured value against its limit, and why it matters."""

    cell: str
    check: str
    rule: str
    reason: str
    place: tuple = None
    measured: float = None
    limit: float = None
    unit: str = "um"
    layer: str = None
    extra: dict = field(default_factory=dict, compare=False, hash=False)

    def as_dict(self):
        found = {"cell": self.cell, "check": self.check, "rule": self.rule, "reason": self.reason}
        for key in ("place", "measured", "limit", "unit", "layer"):
            value = getattr(self, key)
            if value is not None:
                found[key] = list(value) if isinstance(value, tuple) else value
        if self.extra:
            found["extra"] = {key: list(value) if isinstance(value, tuple) else value for key, value in self.extra.items()}
        return found


@dataclass(frozen=True)
class NotApplicable:
    """A rule that a check did not run on a cell, and why. Reports show it as n/a, never as clean."""

    cell: str
    check: str
    rule: str
    reason: str

    def as_dict(self):
        return {"cell": self.cell, "check": self.check, "rule": self.rule, "reason": self.reason}
