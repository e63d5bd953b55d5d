The otl12t row template
=======================

Every otl12t cell is drawn on one row template, template/otl12t.toml. The
cell generators, the LEF writer and otlibcheck all read the same file, so a
number changed there moves the layout and the checks together. This page
explains the numbers and where they come from.

.. figure:: figures/inv_1_template.png
   :width: 45%

   otl12t__inv_1 with its routing tracks (grey lines). The n-well (pale blue)
   and psdm sit above y_w = 2.21 um, nsdm below. The figure is generated from
   the built GDS by doc/figures/template_figure.py (``klayout -zz -r``).

Row, site and tracks
--------------------

The row is 12 horizontal tracks of 0.34 um, so 4.08 um high. The site,
``unit12t``, is 0.46 um wide (one vertical track) and has symmetry Y.

=================  ========  ========  ======
tracks             pitch     offset    layers
=================  ========  ========  ======
horizontal         0.34 um   0.17 um   li1, met1
vertical           0.46 um   0.23 um   li1, met2
=================  ========  ========  ======

Both offsets are half a pitch. A cell whose width is a multiple of 0.46 um
maps each vertical track onto another when it is mirrored, and 4.08 / 0.34 =
12 maps horizontal track 0 onto track 11 when a row is flipped. A pin that is
on track in one orientation is therefore on track in all four.

Rails
-----

VGND and VPWR are met1 rails 0.48 um wide, centred on y = 0 and y = 4.08 um
and running the full cell width. Under each is an li1 rail 0.17 um wide,
stitched to the met1 by mcons at x = 0.23 + 0.46 i, so the vias of two abutted
cells keep the 0.19 um mcon spacing. Signal wiring inside a cell is poly and
li1 only, which leaves met1 above the cell free for the router.

Wells and implants
------------------

Logic cells carry three bands. The n-well and psdm run from y_w = 2.21 um to
the top edge and nsdm from the bottom edge to y_w, full width. Any two logic
cells therefore merge their bands at any abutment, and a flipped row above
merges its n-well and psdm with ours along the shared VPWR edge.

The n-well also overhangs each side edge by 0.19 um. Without the overhang a
lone one-site cell has an n-well 0.46 um wide (nwell.1 asks 0.84 um), and the
n-tap of a tap cell at the end of a row is enclosed by only 0.145 um
(diff/tap.10 asks 0.18 um). Our first signoff drc run, with the n-well cut at
the cell edges, reported the diff/tap.10 fault on the tap at each row
end. With the overhang, 0.46 + 2 x 0.19 = 0.84 um.

A tap cell cannot carry the logic bands unchanged, because its n-tap needs
nsdm inside the n-well and its p-tap needs psdm below y_w. The tap profile
keeps the logic bands and swaps the implant in one island over each tie:

=============  ===============  ===========================
island         y (um)           implant inside the island
=============  ===============  ===========================
p-tap island   0.38 to 1.83     psdm (in the nsdm band)
n-tap island   2.59 to 3.70     nsdm (in the psdm band)
=============  ===============  ===========================

Where a tap meets a logic cell, the island's implant butts the neighbour's
opposite implant along the side edge, with no gap and no overlap. Each island
keeps 0.38 um (nsdm.1, psdm.1) from y_w and from the row edges. We first
swapped the implants over the full half-height instead, and the kit's KLayout
deck flagged nsdm.1, nsdm.2, psdm.1 and psdm.2 at every point (x edge, y_w)
where a tap met a logic cell, because the two implants then meet corner to
corner there. The islands keep every implant corner of a tap at least 0.38 um
from a neighbour's implant of the same kind, and keep the bands continuous
along the top and bottom edges so that rows flipped about a rail still merge.

Edge margins
------------

Shapes other than the rails, the n-well and the implant bands keep a margin
from all four cell edges. The margin is half the layer's spacing rule, so two
cells are clean side by side at any abutment and across a shared rail at any
offset.

======  ===========  =====================================================
layer   margin (um)  rule
======  ===========  =====================================================
diff    0.135        difftap.3 (0.27), which also covers nsd.5a and psd.5a
tap     0.135        difftap.3
poly    0.105        poly.2 (0.21)
licon   0.085        licon.2 (0.17)
npc     0.135        npc.2 (0.27)
li1     0.085        li.3 (0.17)
mcon    0.095        ct.2 (0.19)
met1    0.07         m1.2 (0.14)
lvtn    0.19         lvtn.2 (0.38)
======  ===========  =====================================================

Diffusion needs 0.125 um from a side edge for its own implant to enclose it
(nsd.5a, psd.5a) where the neighbour's opposite implant begins at the edge,
and the 0.135 um spacing margin already gives that. The generator refuses a
cell that puts a shape inside an edge margin.

Low-Vt implant
--------------

lvtn is not a band. Inside a cell it encloses each lvt gate by 0.18 um
(lvtn.4b), keeps 0.18 um from every regular gate (lvtn.3a) and 0.235 um from
pfet source and drain. Those are the numbers that the kit's KLayout deck
checks. Magic's full rules measure the same intent from gate to gate, and
along a source/drain diffusion they ask more: an lvt gate must keep 0.415 um
from any regular gate, n or p, in the source/drain direction (lvtn.3b). lvtn
therefore keeps 0.415 - 0.18 = 0.235 um from a regular gate in that
direction.

This is the case that matters in an SPL cell, where an inverter's nfet and an
lvt pass device share one diffusion. A Magic ``drc(full)`` run on two
``mos_strip`` cells, each an nfet_01v8_lvt and an nfet_01v8 0.65/0.15 on one
diffusion with a licon on the shared node, flagged lvtn.3b at a gate-to-gate
distance of 0.410 um in both orders and nothing lvtn at 0.415 um. That probe
was run once while the rule was set and is not part of CI. The template
records the rule as ``gate_distance_along_diffusion = 0.415``, and
``mos_strip`` refuses a strip whose lvt gate lies nearer a regular gate
(tests/test_pcells.py, at 0.410 and 0.415 um in both orders). The inverter
PCell has one gate on each strip, so the rule cannot bind inside it. An
inverter nfet that shares a diffusion with a pass device is drawn on the
``pass_stack`` strip, which is a ``mos_strip`` and refuses the same cases.
Neighbouring lvt gates on one strip share one lvtn box, so no lvtn notch
opens between them.

Pins
----

A signal pin is li1, marked by the pin purpose over all of that net's li1.
Its label is its landing. The label sits on a track crossing, and a square of
0.17 um (one mcon) centred on it must lie inside the pin's li1. The generator
refuses a pin that breaks either condition, and otlibcheck's grid check
holds the label's centre to both tracks (grid.landing), so a pin moved 5 nm
in x or in y leaves its crossing and is flagged.

The router tries the track and half-track points first, so every such
point that falls on a pin must take a whole mcon inside the pin. The points
are x = 0.23 i and y = 0.17 k. A routed probe in the review of the first
landed cells (the Design review, section Review of the first landed cells)
found OpenROAD landing 15 of 154 cuts on inv_1's output bar at the
half-track x = 0.92 um, 10 nm past a bar that was one mcon wide and centred at
x = 0.91 um, and adding li1 of its own inside the cell to cover them. The
output bars of inv_1 and conb_1 are now wide enough to take a whole mcon at
each track and half-track along them, and their ends stop clear of the track
points. The generator refuses a pin that breaks this, which
tests/test_builder.py shows with bar ends 5 nm either side of the limit.

Tracks 0 and 11 lie under the rails, so pins use tracks 1 to 10. On track 1
(y = 0.51 um) an mcon spans 0.425 to 0.595 um. Its met1 pad, with the 0.06 um
enclosure taken along x and 0.03 um along y, spans 0.395 to 0.625 um and keeps
0.155 um from the rail edge at 0.24 um (m1.2 asks 0.14 um). Taken along y the
pad would reach 0.365 um and keep only 0.125 um. A pad on track 1 or track 10
must therefore be long in x, and the template records this.

Tap pitch
---------

Taps are separate cells. The kit's latch-up rules ask that every n-diffusion
lies within 15 um of a p-tap contact (LU.2) and every p-diffusion within
15 um of an n-tap contact (LU.3). Magic checks this by growing each tie
contact (a licon on tap) by 14.915 um in square steps, 0.84 um at a time
outside the n-well for p-taps and 1.27 um at a time inside it for n-taps, so
the reach is 15 um from the contact's centre measured as the larger of the x
and y distances.

Within one row, the n-well and the substrate band run unbroken from tap to
tap, and no diffusion lies more than 4.08 um from a tap contact in y. The x
distance therefore governs. With tap cells every P um along a row, the
farthest diffusion lies at most P / 2 from the nearest tap contact, so P must
stay under 30 um. We take P = 62 sites = 28.52 um. The farthest diffusion is
then 14.26 um from a contact, and a tap that the placer moves by one site still
leaves every diffusion within (28.52 + 0.46) / 2 = 14.49 um.

signoff's tap rule judges each placed cell's centre against tap_distance_um =
15 (``signoff help early``). At our pitch no cell centre lies more than
(28.52 - 0.46) / 2 = 14.03 um from the edge of a tap cell, or 14.26 um from
its centre.

OpenROAD's ``tapcell -distance`` is a checkerboard distance, not the pitch.
In the routed probe of the review of the first landed cells, ``-distance 14``
left a row end 27.6 um from its first tap, while ``-distance 7``, or 14 with
tap_1 also placed as the end cap, kept every point within 14.03 um. The
block's scripts must use one of the latter.
