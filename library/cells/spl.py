"""Shared input stage, pass node and output inverter of the otl12t SPL cells."""

from library.pcells.devices import CONTACT_REGION

# devices
LVT = "nfet_01v8_lvt"
NFET = "nfet_01v8"
PFET = "pfet_01v8"
WN = 0.65
WP = 1.0
L = 0.15

# the output inverter is skewed to trip well below the pass node's high level
WP_OUT = 0.42

# strip rows; lvtn keeps 0.19 um from the bottom edge, so the nfet row starts at 0.37
YN = 0.37
YP = 2.66

# channel rows between the strips. Poly contacts keep 0.235 um from pfet
# diffusion (licon.9 with psdm.5a), which caps the top row at 2.34.
Y_LOW = 1.30
Y_MID = 1.70
Y_B = 1.87
Y_A = 2.21
Y_HIGH = 2.34

# left end of the nfet strip, which puts the B bar's ends clear of the track points
X0 = 0.155

# nfet strip regions BN | G | AN | X: the G and AN regions are widened for the
# channel contacts, and the AN licons sit at the right end of theirs
INPUT_REGIONS = ["-", "0.47", "1.12", "-"]
INPUT_SIDES = "llrl"
INPUT_FLAVOURS = [NFET, NFET, LVT, LVT]


def spine(cell, gate_n, gate_p):
    cell.box("poly", gate_n.left, gate_n.top, gate_n.right, gate_p.bottom)


def input_stage(cell, n, select, data):
    """IB (B to BN) and IA (A to AN) with the pass gates' wiring, on the nfet strip n.

    select names the pin on IB's input, which drives the pass gates, and
    data the pin on IA's input, which drives the drains. The strip holds IB's
    and IA's nfets and the pass pair: g0 is B, g1 is A, g2 the pass gate
    driven by BN and g3 the one driven by B. BN crosses the A spine in li1
    and the AN wall in poly, and so does B.
    """
    p_left = cell.place("mos_strip", X0, YP, flavour=PFET, w=WP, l=L, fingers=2, contacts="ccc",
                        regions=",".join(INPUT_REGIONS[:3]), sides=INPUT_SIDES[:3])
    spine(cell, n["g0"], p_left["g0"])
    spine(cell, n["g1"], p_left["g1"])
    cell.box("li1", n["sd1"].left, 0.0, n["sd1"].right, n["sd1"].top)
    cell.box("li1", p_left["sd1"].left, p_left["sd1"].bottom, p_left["sd1"].right, cell.height)

    # BN: IB's drains, then poly from the switch contact to the BN pass gate
    bn_wall = n["sd0"]
    cell.box("li1", bn_wall.left, bn_wall.top, bn_wall.right, p_left["sd0"].bottom)
    bn = cell.poly_contact(n["g1"].right + 0.39, Y_LOW)
    cell.box("li1", bn_wall.left, Y_LOW - 0.085, bn["li1"].right, Y_LOW + 0.085)
    gate = n["g2"]
    cell.box("poly", bn["pad"].left, Y_LOW - 0.075, gate.right, Y_LOW + 0.075)
    cell.box("poly", gate.left, gate.top, gate.right, Y_LOW + 0.075)

    # B: a contact on IB's spine, the li1 bar that is the pin, then poly to the B pass gate
    b_spine = cell.poly_contact(n["g0"].right + 0.125, Y_B)
    b_switch = cell.poly_contact(n["g1"].right + 0.555, Y_B)
    cell.box("li1", b_spine["li1"].left, Y_B - 0.085, b_switch["li1"].right, Y_B + 0.085)
    gate = n["g3"]
    cell.box("poly", b_switch["pad"].left, Y_B - 0.075, gate.right, Y_B + 0.075)
    cell.box("poly", gate.left, gate.top, gate.right, Y_B + 0.075)
    cell.pin(select, 1, 5, direction="INPUT")

    # A: a contact on IA's spine, its pad stretched over track 2 and the half-track right of it
    cell.poly_contact(n["g1"].right + 0.075, Y_A)
    landing = cell.template.track_x(2)
    cell.box("li1", landing - 0.15, Y_A - 0.085, landing + 0.315, Y_A + 0.085)
    cell.pin(data, 2, 6, direction="INPUT")

    # AN: IA's drains, shared with the BN pass device's drain
    an_wall = n["sd2"]
    cell.box("li1", an_wall.left, an_wall.top, an_wall.right, p_left["sd2"].bottom)
    return p_left


def pass_node(cell, n, contact_x, gates):
    """X: up from the pass sources, across in li1 to a contact, then poly to the output gates."""
    rise = n["sd3"]
    x = cell.poly_contact(contact_x, Y_MID)
    cell.box("li1", rise.left, rise.top, rise.right, Y_MID + 0.085)
    cell.box("li1", rise.left, Y_MID - 0.085, x["li1"].right, Y_MID + 0.085)
    cell.box("poly", x["pad"].left, Y_MID - 0.075, gates[-1].right, Y_MID + 0.075)
    for gate in gates:
        cell.box("poly", gate.left, gate.top, gate.right, Y_MID + 0.075)


def output_pfet(cell, gate):
    """The output inverter's pfet, its source left of the spine that joins it to the nfet gate."""
    pfet = cell.place("mos_strip", gate.left - CONTACT_REGION, YP, flavour=PFET, w=WP_OUT, l=L, fingers=1,
                      contacts="cc")
    spine(cell, gate, pfet["g0"])
    return pfet


def output_bar(cell, drain_n, drain_p, track):
    """The output inverter's drains, widened to take a whole mcon on the landing track."""
    right = max(drain_n.right, cell.template.track_x(track) + cell.template["pins"]["landing_size"] / 2)
    cell.box("li1", drain_n.left, drain_n.bottom, right, drain_p.top)
