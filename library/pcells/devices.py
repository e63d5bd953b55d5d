"""Device geometry for the otl12t PCells: MOS strips, inverter pairs and taps."""

from dataclasses import dataclass, field
from pathlib import Path

from otlibcheck.template import load_template

# kit rules used by the generators (um)
LICON = 0.17
LICON_SPACE = 0.17
DIFF_LICON_ENCLOSURE = 0.06
LICON_TO_GATE = 0.06
# dense strips: licon.11 to a gate and licon.5a at a strip end, where licon.5c's
# 0.06 holds above and below the licons
DENSE_LICON_TO_GATE = 0.055
DENSE_END_ENCLOSURE = 0.04
POLY_ENDCAP = 0.13
POLY_LICON_ENCLOSURE = 0.05
POLY_LICON_ENCLOSURE_END = 0.08
POLY_LICON_TO_DIFF = 0.19
NPC_ENCLOSURE = 0.1
LI_LICON_ENCLOSURE = 0.08
POLY_SPACE = 0.21
TAP_LICON_ENCLOSURE = 0.12
LVT_LEAST_WIDTH = 0.42

# lvtn margins come from the row template, which the audit reads too
LVTN = load_template(Path(__file__).resolve().parents[2] / "template" / "otl12t.toml")["lvtn"]

CONTACT_REGION = round(DIFF_LICON_ENCLOSURE + LICON + LICON_TO_GATE, 6)
PLAIN_REGION = POLY_SPACE

FLAVOURS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
}


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


@dataclass
class Box:
    left: float
    bottom: float
    right: float
    top: float

    def moved(self, dx, dy):
        return Box(snap(self.left + dx), snap(self.bottom + dy), snap(self.right + dx), snap(self.top + dy))

    @property
    def centre(self):
        return (snap((self.left + self.right) / 2), snap((self.bottom + self.top) / 2))


@dataclass
class Drawing:
    shapes: list = field(default_factory=list)
    anchors: dict = field(default_factory=dict)

    def add(self, layer, left, bottom, right, top):
        box = Box(snap(left), snap(bottom), snap(right), snap(top))
        self.shapes.append((layer, box))
        return box

    def extend(self, other, dx=0.0, dy=0.0, prefix=""):
        for layer, box in other.shapes:
            self.shapes.append((layer, box.moved(dx, dy)))
        for name, value in other.anchors.items():
            self.anchors[prefix + name] = value.moved(dx, dy) if isinstance(value, Box) else value


class DeviceError(ValueError):
    pass


def contact_rows(height):
    """Licon count and first offset for a contact column in a stretch of diffusion."""
    count = int((height - 2 * DIFF_LICON_ENCLOSURE + LICON_SPACE) // (LICON + LICON_SPACE) + 1e-9)
    if count < 1:
        raise DeviceError(f"diffusion {height} um is too narrow for a contact")
    span = count * LICON + (count - 1) * LICON_SPACE
    return count, snap((height - span) / 2)


def mos_strip(width, gates, contacts, flavour="nfet_01v8", flavours=None, regions=None, sides=None, dense=False):
    """One diffusion strip with vertical gates.

    gates is a list of gate lengths from left to right, contacts a list of
    len(gates) + 1 flags saying which source/drain regions take a licon
    column. flavours gives each gate its own device (lvt pass devices beside
    a regular inverter NMOS), and regions widens chosen source/drain regions
    past their least length (None keeps the least). sides puts a widened
    region's licon column at its left ('l', the default) or right ('r') end.
    dense draws contacted regions at the kit's least spacings (0.265 um at a
    strip end, 0.28 um between gates) instead of 0.29 um.
    The strip's lower-left corner is at the origin.
    """
    flavours = list(flavours) if flavours is not None else [flavour] * len(gates)
    regions = list(regions) if regions is not None else [None] * (len(gates) + 1)
    sides = list(sides) if sides is not None else ["l"] * (len(gates) + 1)
    if len(sides) != len(gates) + 1 or any(side not in ("l", "r") for side in sides):
        raise DeviceError("sides must give 'l' or 'r' for each source/drain region")
    if len(contacts) != len(gates) + 1:
        raise DeviceError("contacts must have one flag more than gates")
    if len(flavours) != len(gates):
        raise DeviceError("flavours must have one entry per gate")
    if len(regions) != len(gates) + 1:
        raise DeviceError("regions must have one entry per source/drain region")
    for name in flavours:
        if name not in FLAVOURS:
            raise DeviceError(f"unknown device {name}")
    kinds = {FLAVOURS[name][0] for name in flavours}
    if len(kinds) > 1:
        raise DeviceError("one strip cannot mix nfets and pfets")
    low_vt = [FLAVOURS[name][1] for name in flavours]
    if any(low_vt) and width < LVT_LEAST_WIDTH - 1e-9:
        lvt = flavours[low_vt.index(True)]
        raise DeviceError(f"{lvt} must be at least {LVT_LEAST_WIDTH} um wide, not {width}")
    if width < 0.15 - 1e-9:
        raise DeviceError(f"width {width} is under the 0.15 um diffusion rule")
    for length in gates:
        if length < 0.15 - 1e-9:
            raise DeviceError(f"gate length {length} is under 0.15 um")

    drawing = Drawing()
    x = 0.0
    count, offset = contact_rows(width) if any(contacts) else (0, 0.0)
    spans = []
    last = len(contacts) - 1
    for index, contacted in enumerate(contacts):
        if dense:
            # a licon's gap on each side: the strip end or a gate
            gap_left = DENSE_END_ENCLOSURE if index == 0 else DENSE_LICON_TO_GATE
            gap_right = DENSE_END_ENCLOSURE if index == last else DENSE_LICON_TO_GATE
        else:
            gap_left = gap_right = LICON_TO_GATE
        least = round(gap_left + LICON + gap_right, 6) if contacted else PLAIN_REGION
        region = least if regions[index] is None else snap(regions[index])
        if region < least - 1e-9:
            raise DeviceError(f"source/drain region {index} is {region} um, under its least {least} um")
        if contacted:
            licon_left = x + gap_left if sides[index] == "l" else x + region - gap_right - LICON
            for row in range(count):
                bottom = offset + row * (LICON + LICON_SPACE)
                drawing.add("licon", licon_left, bottom, licon_left + LICON, bottom + LICON)
            strip = drawing.add("li1", licon_left, offset - LI_LICON_ENCLOSURE, licon_left + LICON,
                                offset + count * LICON + (count - 1) * LICON_SPACE + LI_LICON_ENCLOSURE)
            drawing.anchors[f"sd{index}"] = strip
        x += region
        if index < len(gates):
            gate = drawing.add("poly", x, -POLY_ENDCAP, x + gates[index], width + POLY_ENDCAP)
            drawing.anchors[f"g{index}"] = gate
            spans.append((snap(x), snap(x + gates[index])))
            x += gates[index]
    drawing.anchors["diff"] = drawing.add("diff", 0, 0, x, width)
    drawing.anchors["kind"] = kinds.pop()

    _check_lvt_spacing(spans, low_vt)

    # one lvtn box over each run of neighbouring lvt gates, so no lvtn notch
    # opens between two of them
    enclosure = LVTN["gate_enclosure"]
    index = 0
    while index < len(spans):
        if not low_vt[index]:
            index += 1
            continue
        last = index
        while last + 1 < len(spans) and low_vt[last + 1]:
            last += 1
        drawing.add("lvtn", spans[index][0] - enclosure, -enclosure,
                    spans[last][1] + enclosure, width + enclosure)
        index = last + 1
    return drawing


def _check_lvt_spacing(spans, low_vt):
    """Refuse an lvt gate nearer a regular gate of the same diffusion than Magic's lvtn.3b allows."""
    least = LVTN["gate_distance_along_diffusion"]
    for i, (left_i, right_i) in enumerate(spans):
        for j, (left_j, right_j) in enumerate(spans):
            if not (low_vt[i] and not low_vt[j]):
                continue
            gap = round(max(left_j - right_i, left_i - right_j), 6)
            if gap < least - 1e-9:
                raise DeviceError(f"lvt gate g{i} is {gap} um from regular gate g{j} along the diffusion, "
                                  f"under {least} um (lvtn.3b)")


def poly_contact(x_centre, y_centre):
    """Poly pad, licon and npc around a contact centred on a point."""
    drawing = Drawing()
    half = LICON / 2
    drawing.anchors["licon"] = drawing.add("licon", x_centre - half, y_centre - half, x_centre + half,
                                           y_centre + half)
    drawing.anchors["pad"] = drawing.add("poly", x_centre - half - POLY_LICON_ENCLOSURE,
                                         y_centre - half - POLY_LICON_ENCLOSURE_END,
                                         x_centre + half + POLY_LICON_ENCLOSURE,
                                         y_centre + half + POLY_LICON_ENCLOSURE_END)
    drawing.anchors["npc"] = drawing.add("npc", x_centre - half - NPC_ENCLOSURE, y_centre - half - NPC_ENCLOSURE,
                                         x_centre + half + NPC_ENCLOSURE, y_centre + half + NPC_ENCLOSURE)
    drawing.anchors["li1"] = drawing.add("li1", x_centre - half - LI_LICON_ENCLOSURE, y_centre - half,
                                         x_centre + half + LI_LICON_ENCLOSURE, y_centre + half)
    return drawing


def inverter(wn, wp, length, yn, yp, contact_y, contact_dx, nflavour="nfet_01v8",
             pflavour="pfet_01v8"):
    """An NMOS and a PMOS with one common vertical gate and a gate contact.

    The NMOS diffusion starts at yn and the PMOS at yp, both at x = 0. The
    poly contact is centred contact_dx from the gate's centre (negative is
    left) at height contact_y, between the two devices.
    """
    nmos = mos_strip(wn, [length], [True, True], nflavour)
    pmos = mos_strip(wp, [length], [True, True], pflavour)
    if nmos.anchors["kind"] != "n" or pmos.anchors["kind"] != "p":
        raise DeviceError("an inverter takes an nfet below and a pfet above")
    if yn + wn + POLY_LICON_TO_DIFF + LICON / 2 > contact_y + 1e-9:
        raise DeviceError("gate contact too close to the NMOS diffusion")
    if contact_y + LICON / 2 + POLY_LICON_TO_DIFF > yp + 1e-9:
        raise DeviceError("gate contact too close to the PMOS diffusion")

    drawing = Drawing()
    drawing.extend(nmos, 0, yn, "n.")
    drawing.extend(pmos, 0, yp, "p.")
    gate = drawing.anchors["n.g0"]
    spine = drawing.add("poly", gate.left, yn + wn, gate.right, yp)
    centre_x = snap((gate.left + gate.right) / 2 + contact_dx)
    contact = poly_contact(centre_x, contact_y)
    drawing.extend(contact, prefix="gate.")
    pad = drawing.anchors["gate.pad"]
    # bridge between the pad and the gate spine
    drawing.add("poly", min(pad.left, spine.left), pad.bottom, max(pad.right, spine.right), pad.top)
    return drawing


def tap_column(ptap_bottom, ptap_top, ntap_bottom, ntap_top, x_left=0.0, width=LICON):
    """A p-tap and an n-tap column, each with one licon and li1 to its rail side."""
    drawing = Drawing()
    for name, bottom, top in (("ptap", ptap_bottom, ptap_top), ("ntap", ntap_bottom, ntap_top)):
        if top - bottom < LICON + 2 * TAP_LICON_ENCLOSURE - 1e-9:
            raise DeviceError(f"{name} {top - bottom} um is too short for a contact")
        drawing.anchors[name] = drawing.add("tap", x_left, bottom, x_left + width, top)
        centre = snap((bottom + top) / 2)
        licon_left = snap(x_left + (width - LICON) / 2)
        drawing.add("licon", licon_left, centre - LICON / 2, licon_left + LICON, centre + LICON / 2)
        drawing.anchors[name + ".licon_y"] = centre
    return drawing
