"""The audit's checks. Each takes the loaded library and returns its findings."""

from . import abutment, grid, lef_gds
from . import wells
from . import pin_access

CHECKS = {
    "grid": grid.run,
    "lef_gds": lef_gds.run,
    "abutment": abutment.run,
    "wells": wells.run,
    "pin_access": pin_access.run,
}
