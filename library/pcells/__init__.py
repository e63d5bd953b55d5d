"""klayout.db PCell library otl12t_pcells: MOS strips, inverter pairs and taps."""

import klayout.db as db

from .devices import Drawing, inverter, mos_strip, tap_column, DeviceError  # noqa: F401

LIBRARY_NAME = "otl12t_pcells"


def draw(layout, cell, drawing, layers, dx=0.0, dy=0.0):
    """Write a Drawing into a cell, layer names mapped through (layer, datatype) pairs."""
    for name, box in drawing.shapes:
        index = layout.layer(*layers[name])
        cell.shapes(index).insert(db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy))


class _DevicePCell(db.PCellDeclarationHelper):
    layers = None

    def __init__(self, layers):
        super().__init__()
        self.layers = layers

    def drawing(self):
        raise NotImplementedError

    def produce_impl(self):
        draw(self.layout, self.cell, self.drawing(), self.layers)


class MosStrip(_DevicePCell):
    """Diffusion with gates side by side: parallel fingers or a series pass stack."""

    devices = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")

    def __init__(self, layers):
        super().__init__(layers)
        self.param("flavour", self.TypeString, "Device", default=self.devices[0],
                   choices=[[name, name] for name in self.devices])
        self.param("w", self.TypeDouble, "Width (um)", default=0.65)
        self.param("l", self.TypeDouble, "Length (um)", default=0.15)
        self.param("fingers", self.TypeInt, "Gates", default=1)
        # one character per source/drain region, 'c' contacted or '-' plain
        self.param("contacts", self.TypeString, "Contacts", default="")
        # comma lists: a device per gate, and a length per source/drain region ('-' for the least)
        self.param("flavours", self.TypeString, "Device per gate", default="")
        self.param("regions", self.TypeString, "Region lengths (um)", default="")
        # one character per region, 'l' or 'r': the end of a widened region that takes the licons
        self.param("sides", self.TypeString, "Licon sides", default="")
        self.param("dense", self.TypeBoolean, "Least licon spacings", default=False)

    def display_text_impl(self):
        return f"{self.flavours or self.flavour} w={self.w} l={self.l} x{self.fingers}"

    def drawing(self):
        contacts = self.contacts or "c" * (self.fingers + 1)
        flavours = [name.strip() for name in self.flavours.split(",")] if self.flavours else None
        regions = None
        if self.regions:
            regions = [None if value.strip() == "-" else float(value) for value in self.regions.split(",")]
        return mos_strip(self.w, [self.l] * self.fingers, [c == "c" for c in contacts], self.flavour,
                         flavours, regions, list(self.sides) or None, self.dense)


class PassStack(MosStrip):
    """NMOS pass devices on one diffusion, in series where a region has no licon.

    A strip may also carry the regular nfets that share its source/drain
    regions, such as an inverter's nfet driving a pass device's drain.
    """

    devices = ("nfet_01v8_lvt", "nfet_01v8")

    def drawing(self):
        drawing = super().drawing()
        if drawing.anchors["kind"] != "n":
            raise DeviceError("a pass stack takes nfets only")
        return drawing


class Inverter(_DevicePCell):
    """An NMOS and a PMOS on one vertical gate, with its poly contact."""

    def __init__(self, layers):
        super().__init__(layers)
        self.param("wn", self.TypeDouble, "NMOS width (um)", default=0.65)
        self.param("wp", self.TypeDouble, "PMOS width (um)", default=1.0)
        self.param("l", self.TypeDouble, "Length (um)", default=0.15)
        self.param("yn", self.TypeDouble, "NMOS bottom (um)", default=0.4)
        self.param("yp", self.TypeDouble, "PMOS bottom (um)", default=2.6)
        self.param("contact_y", self.TypeDouble, "Gate contact y (um)", default=2.21)
        self.param("contact_dx", self.TypeDouble, "Gate contact offset (um)", default=-0.25)
        self.param("nflavour", self.TypeString, "NMOS", default="nfet_01v8",
                   choices=[["nfet_01v8", "nfet_01v8"], ["nfet_01v8_lvt", "nfet_01v8_lvt"]])

    def display_text_impl(self):
        return f"inverter {self.nflavour} {self.wn}/{self.wp}"

    def drawing(self):
        return inverter(self.wn, self.wp, self.l, self.yn, self.yp, self.contact_y, self.contact_dx,
                        self.nflavour)


class Tap(_DevicePCell):
    """A p-tap and an n-tap column, each with one licon."""

    def __init__(self, layers):
        super().__init__(layers)
        self.param("ptap_bottom", self.TypeDouble, "p-tap bottom (um)", default=0.505)
        self.param("ptap_top", self.TypeDouble, "p-tap top (um)", default=1.015)
        self.param("ntap_bottom", self.TypeDouble, "n-tap bottom (um)", default=3.065)
        self.param("ntap_top", self.TypeDouble, "n-tap top (um)", default=3.575)

    def display_text_impl(self):
        return "tap"

    def drawing(self):
        return tap_column(self.ptap_bottom, self.ptap_top, self.ntap_bottom, self.ntap_top)


_registered = {}


def register(layers):
    """Register the library once per process and return it."""
    key = tuple(sorted((name, tuple(pair)) for name, pair in layers.items()))
    if key in _registered:
        return _registered[key]
    library = db.Library()
    library.description = "otl12t device PCells"
    for name, declaration in (("mos_strip", MosStrip), ("pass_stack", PassStack), ("inverter", Inverter),
                              ("tap", Tap)):
        library.layout().register_pcell(name, declaration(layers))
    library.register(LIBRARY_NAME)
    _registered[key] = library
    return library
