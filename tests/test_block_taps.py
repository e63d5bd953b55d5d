"""The taps that tapcell placed in the routed block keep the template's pitch without the fill."""

import collections
import tomllib
from pathlib import Path

import pytest

from conftest import read_def

ROOT = Path(__file__).resolve().parents[1]
DEF = ROOT / "build" / "block" / "6_final.def"
TEMPLATE = ROOT / "template" / "otl12t.toml"


def placed_taps(text, tap):
    """{row y: [x]} of the taps that the flow placed on purpose; fill is named FILLER by OpenROAD."""
    units, components, _ = read_def(text)
    rows = collections.defaultdict(list)
    for component in components:
        if component.master == tap and not component.name.startswith("FILLER"):
            rows[component.y / units].append(component.x / units)
    return {y: sorted(xs) for y, xs in rows.items()}


def row_extents(text):
    units, _, rows = read_def(text)
    return {y / units: (x / units, (x + width) / units) for x, y, width in rows.values()}


def widest_gap(taps, extent, width):
    """The longest stretch of a row, edges included, that no tap covers."""
    left, right = extent
    edges = [left] + [edge for x in taps for edge in (x, x + width)] + [right]
    return max(edges[at + 1] - edges[at] for at in range(0, len(edges), 2))


def too_far(taps, extents, pitch, site):
    """Rows with a stretch longer than the gap between two taps one pitch apart, or with no tap."""
    return [y for y, extent in extents.items() if not taps.get(y) or widest_gap(taps[y], extent, site) > pitch - site + 1e-6]


def test_tap_pitch_without_fill():
    if not DEF.is_file():
        pytest.fail(f"no routed block at {DEF}; run make block")
    pitch = tomllib.loads(TEMPLATE.read_text())["taps"]["pitch"]
    text = DEF.read_text()
    taps, extents = placed_taps(text, "otl12t__tap_1"), row_extents(text)
    assert extents and set(taps) == set(extents)
    assert too_far(taps, extents, pitch, 0.46) == []


@pytest.mark.parametrize("second, refused", [(28.52, False), (28.53, True)])
def test_pitch_limit(second, refused):
    extents = {0.0: (0.0, second + 0.46)}
    assert bool(too_far({0.0: [0.0, second]}, extents, 28.52, 0.46)) == refused


@pytest.mark.parametrize("taps, gap", [([0.0, 28.52], 28.06), ([0.46, 28.52], 27.6), ([0.0, 10.0], 18.52)])
def test_widest_gap(taps, gap):
    assert widest_gap(taps, (0.0, 28.98), 0.46) == pytest.approx(gap)


def test_row_without_tap_refused():
    assert too_far({}, {0.0: (0.0, 4.6)}, 28.52, 0.46) == [0.0]


def test_garbled_def_refused():
    with pytest.raises(ValueError):
        placed_taps("VERSION 5.8 ;\nDESIGN x ;\n", "otl12t__tap_1")
