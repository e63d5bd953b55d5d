"""The audit's checks. Each takes the loaded library and returns its findings."""

from . import grid, lef_gds

CHECKS = {
    "grid": grid.run,
    "lef_gds": lef_gds.run,
}
