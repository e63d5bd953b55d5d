The first cells
===============

Three cells are drawn so far. Each has a generator (library/cells/NAME.py)
that places our PCells on the template and draws the li1 wiring, a schematic
written from the circuit (NAME.spice) and a Verilog model (NAME.v). Every
device is 0.15 um long.

=================  =====  ======================================  ========================
cell               sites  devices                                 pins (x track, y track)
=================  =====  ======================================  ========================
otl12t__inv_1      3      nfet_01v8 0.65, pfet_01v8 1.0           A (0, 6), Y (2, 4)
otl12t__tap_1      1      none                                    none
otl12t__conb_1     4      nfet_01v8 0.65, pfet_01v8 1.0           LO (0, 2), HI (3, 8)
=================  =====  ======================================  ========================

inv_1
-----

One inverter PCell with its gate on the middle vertical track. The gate
contact sits left of the gate at y = 2.21 um, and the input pin A runs from it
to the crossing on track 0. The output bar joins the two drains and lands
on track 2. It is 0.41 um wide, from the drain contacts to x = 1.235 um, so
that a router's cut at the half-track x = 0.92 um or the track x = 1.15 um
lies wholly inside it anywhere along its length.

tap_1
-----

One p-tap under the p-tap island and one n-tap under the n-tap island (see
the template page), each with one licon and an li1 strap to its rail. In
Magic's extraction VPB is the VPWR node and VNB the VGND node.

The well_tie bench loads each well pin with 1 uA and asks that VPB stays
within 10 mV of VPWR and VNB within 10 mV of VGND. signoff's extracted netlist
of a cell with no devices leaves the well pins out, so the bench has nothing
to measure there and its rows stand in signoff/pending as a tool item.
library/benches/tap_ties.py stands in. It runs Magic's extraction of the
built tap and requires VPB on the VPWR node and VNB on the VGND node, and
tests/test_tap_ties.py shows that it fails when either tie's licon is removed.

conb_1
------

HI is the drain of a pfet whose gate is on VGND, and LO the drain of an nfet
whose gate is on VPWR. The loads' gates therefore never sit on a rail, and the
cell has no internal node and no loop. The two gate columns are offset so
that neither crosses the other device's diffusion. Each reaches its contact
at the far rail (the nfet gate at track 10, the pfet gate at track 1).
The LO bar spans x = 0.145 to 0.565 um and the HI bar x = 1.295 to 1.695 um,
so each covers a track and a half-track, and their ends stop clear of the
track points.

The first version held the pfet's gate with a diode-connected nfet, which is
the textbook tie. At ss_n40C_1v60 the diode left that gate near 0.6 V, so the
pfet was only just on, and the tie_start bench measured HI settling in
5.59 ns and LO in 3.17 ns from the opposite state, against our 2 ns limit
(``signoff run`` on commit 46dc255). Schematic variants with a feedback pull-down
on the gate node or a wider diode were tried in ngspice at the same corner
(decks not kept) and still took 1.7 to 2.4 ns before extraction, so the cell
was redrawn with the gates on the rails.

The tie_start bench starts one copy with HI low and LO high and another
already tied, each output loaded with 5 fF, and reports the levels at 20 ns
and the last time each output was outside 10% of its rail. These figures are
from ``signoff run signoff/otl12t.toml`` on the commit that added this page.

==========================  ==========  ============  ============  ============
row                         limit       tt_025C_1v80  ss_100C_1v60  ss_n40C_1v60
==========================  ==========  ============  ============  ============
HI from the opposite state  >= 0.95     1.000         1.000         1.000
LO from the opposite state  <= 0.05     < 1e-12       < 1e-12       < 1e-12
HI settling, opposite       <= 2 ns     0.075 ns      0.095 ns      0.115 ns
LO settling, opposite       <= 2 ns     0.035 ns      0.055 ns      0.045 ns
==========================  ==========  ============  ============  ============

Levels are fractions of VDD. Started already tied, both outputs stay inside
their band for the whole run at every corner.

LEF views
---------

library/lefwriter.py writes each LEF from the built GDS. Besides the pin
shapes and obstructions it traces every signal pin's net through li1, licon,
poly and diffusion, and writes the gate area on that net as ANTENNAGATEAREA
and the source and drain area as ANTENNADIFFAREA, so that OpenROAD's antenna
check and repair see our gates. An input that reaches neither a gate nor a
diffusion is refused. The figures below are from ``make lef`` on the commit
that added this section.

===============  ===  =====================  =====================
cell             pin  gate area (um2)        diffusion area (um2)
===============  ===  =====================  =====================
otl12t__inv_1    A    0.2475                 none
otl12t__inv_1    Y    none                   0.4785
otl12t__conb_1   HI   none                   0.2900
otl12t__conb_1   LO   none                   0.1885
===============  ===  =====================  =====================

inv_1's A is 0.15 x (0.65 + 1.0) um2, and tests/test_lefwriter.py holds the
writer to that count and to the same figures read back through OpenROAD's
database.
