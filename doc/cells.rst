The cells
=========

Eight cells are drawn so far. Each has a generator (library/cells/NAME.py)
that places our PCells on the template and draws the li1 wiring, a schematic
written from the circuit (NAME.spice) and a Verilog model (NAME.v). Every
device is 0.15 um long.

Each cell also has one entry in the cell registry, library/cells.toml. It
gives the cell's sites and LEF class, its signal pins, the function of each
output, the pass node of an SPL cell, the heaviest load of its tables, the
benches that run on it, its signoff spec rows and the nearest
sky130_fd_sc_hd cell. The Makefile, the audit manifest, the characteriser,
the SPL benches, the generators and the tests all read it, and
tests/test_registry.py holds the lists in signoff/otl12t.toml equal to it.
To add a cell, we write its entry, generator, schematic and model, and add it
to signoff's lists.

=================  =====  =================================================  =============================
cell               sites  devices                                            pins (x track, y track)
=================  =====  =================================================  =============================
otl12t__inv_1      3      nfet_01v8 0.65, pfet_01v8 1.0                      A (0, 6), Y (2, 4)
otl12t__tap_1      1      none                                               none
otl12t__conb_1     4      nfet_01v8 0.65, pfet_01v8 1.0                      LO (0, 2), HI (3, 8)
otl12t__xor2_1     13     2 nfet_01v8_lvt 0.65, 5 nfet_01v8 0.65, 4 pfet     B (1, 5), A (2, 6), Y (11, 4)
otl12t__gt1_1      13     2 nfet_01v8_lvt 0.65, 4 nfet_01v8 0.65, 3 pfet     B (1, 5), A (2, 6), Y (10, 4)
otl12t__buf_2      4      3 nfet_01v8 0.65, 3 pfet_01v8 1.0                  A (0, 5), Y (2, 2)
otl12t__fill_1     1      none                                               none
otl12t__fill_2     2      none                                               none
=================  =====  =================================================  =============================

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
from ``signoff run signoff/otl12t.toml --only spec`` on commit f4fde29.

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

buf_2
-----

An inverter of inv_1's size (nfet 0.65 um, pfet 1.0 um) drives an inverter
of two such fingers, so Y has twice inv_1's drive. Each device row is one
strip of three gates, which reads AN, the A gate, the rail region that both
stages share, an output finger, Y, the other finger and the rail again. The
strips use the kit's least contact spacings (0.055 um from a licon to a gate
by licon.11, 0.04 um to a strip end by licon.5a) through the MOS strip
PCell's dense option. The shared rail region is widened to 0.31 um so that
the output gates' poly contact keeps 0.21 um from the A gate. AN runs round
the A contact in li1 to a wall that carries that contact, and Y steps right
past the wall between the strips. The cell is four sites wide, the same count
as sky130_fd_sc_hd__buf_2.

Its max_capacitance of 0.220 pF is set by the rising output at
ss_n40C_1v60, the slowest corner, because the pfets are weaker than the nfets.
At that load the committed Liberty of commit 4b14952 gives a rise transition
of 1.447 ns against the 1.5 ns max_transition, and a fall transition of
0.590 ns.

fill_1 and fill_2
-----------------

A fill carries the rails, the nwell and the implant bands over one or two
sites and nothing else, so that a row stays continuous where no logic cell
sits. The block places them in every gap left after routing (The routed
block). Each rail has one mcon a site, as in every other cell.

A fill has no logic, so signoff's logic check takes its own bench instead
(fill_1 and fill_2, in library/benches). Each ties VPB to VPWR and VNB to
VGND as a row does, and reports the DC current from VPWR and the capacitance
from VPWR to VGND at 1 MHz. signoff's own extraction of a fill leaves the
well nets as inner nets (vnb\_ and vpb\_, each held by a 1e15 ohm resistor)
that the VNB and VPB ports never reach, so on that netlist the ties do
nothing and fill_1 reads 0.0697 fF with its wells floating. We therefore hand
signoff our own extraction through the ``extracted`` key.
library/extract_wells.py runs Magic on the built fill, where the labels name
the nwell node VPB and the substrate VNB, and writes Magic's capacitors with
those nodes as the ports. signoff's lvs check matches it to the schematic like
any other netlist.

The rows' limits are ours. The least capacitance is the junction of the tied
nwell that a fill must carry (188.5 aF for one site and 291.7 aF for two in
Magic's extraction), rounded down, and a fill_1 with its nwell removed reads
0.132 fF against the 0.18 fF least (tests/test_extract_wells.py). The
greatest is about 30% over the first run. No extraction carries the well
junction's leakage, so the current reads 0, and its 1 fA band only catches a
device or a resistive path between the rails. These figures are from
``signoff run signoff/otl12t.toml --only spec`` on commit 4b14952, and they
do not move with the corner because the netlist holds only capacitors.

==================  ================  ============  ============  ============
row                 limit             tt_025C_1v80  ss_100C_1v60  ss_n40C_1v60
==================  ================  ============  ============  ============
fill_1 leakage      -1 to 1 fA        0             0             0
fill_1 capacitance  0.18 to 0.40 fF   0.3022        0.3022        0.3022
fill_2 leakage      -1 to 1 fA        0             0             0
fill_2 capacitance  0.28 to 0.60 fF   0.4682        0.4682        0.4682
==================  ================  ============  ============  ============

The fill_1 capacitance is the sum of the extracted capacitors between the two
tied sides, 8.25 + 6.15 + 99.32 + 188.50 aF = 0.3022 fF (VPWR to VGND, VGND
to the nwell, VPWR to the substrate and the nwell to the substrate), and
tests/test_extract_wells.py holds ngspice to that sum within 2%.

The SPL cells
-------------

xor2_1 and gt1_1 are single-rail pass-transistor cells in the MT style of
Pass-transistor Logic with Low Threshold Voltage NMOS (section 3.3). Each is a
BDD of its function mapped onto two nfet_01v8_lvt pass devices that meet at
the pass node X, followed by one output inverter of regular devices. The pass
gates are driven at full swing by the pin B and its complement BN. The drain
inputs come from the cell's own inverters, never straight from a pin, so A
and B are plain gate loads.

=========  ====================  ================================  ======================
cell       BDD                   drain inputs                      Y
=========  ====================  ================================  ======================
xor2_1     X = B ? A : !A        ABUF (A through two inverters),   !X = A ^ B
                                 AN
gt1_1      X = B ? 1 : !A        VPWR, AN                          !X = A & !B
=========  ====================  ================================  ======================

Both BDDs put B on top. For xor2_1 the order does not matter. For gt1_1 it
saves two transistors against the order A ? B : 1, which needs B buffered
through two inverters for its drain input, while B on top needs only AN.
The 1 is VPWR passed by an lvt nfet, and it arrives one threshold low like
every other high level on X.

============  ==================================  ================================
device        xor2_1                              gt1_1
============  ==================================  ================================
IB            B to BN, nfet 0.65, pfet 1.0        same
IA            A to AN, nfet 0.65, pfet 1.0        same
IA2           AN to ABUF, nfet 0.65, pfet 1.0     none
pass, B       ABUF to X, nfet_01v8_lvt 0.65       VPWR to X, nfet_01v8_lvt 0.65
pass, BN      AN to X, nfet_01v8_lvt 0.65         same
output        X to Y, nfet 2 x 0.65, pfet 0.42    same
============  ==================================  ================================

.. figure:: figures/xor2_1_template.png
   :width: 90%

   otl12t__xor2_1 with its tracks. The lvt pass pair (lvtn in amber) shares
   one nfet strip with the inverters' nfets. The figure is drawn from the
   built GDS by ``klayout -zz -r doc/figures/template_figure.py -rd
   cell=xor2_1 -rd height=800``, and gt1_1_template.png the same way.

Layout
~~~~~~

Every nfet of xor2_1 sits on one strip drawn by the ``pass_stack`` PCell,
which takes a device for each gate. The strip reads BN, B, VGND, A, AN, BN,
X, B, ABUF, AN, VGND, X, Y, X, VGND from left to right (regions and gates in
turn), so the lvt pass pair shares its drains with the nfets of IA and IA2.
The template's lvtn.3b distance applies there. The lvt gate driven by B is
exactly 0.415 um from IA2's gate, and the AN region is 1.12 um long anyway for
the channel contacts. gt1_1 has the same strip up to the pass pair, and its
output fingers on a second strip. The pfets of the inverters sit above their
nfets on common gate spines.

The cells use poly and li1 only, so met1 over them is free for routing. The
channel between the strips holds four rows. A net that must cross an
inverter's output wall goes under it in poly, and a net that crosses a gate
spine goes over it in li1. B and BN cross IA's spine in li1 and the AN wall
in poly. AN runs high across the pass pair to IA2's spine. X climbs from the
pass sources, crosses IA2's spine in li1, and runs in poly under the ABUF
wall to both output fingers. IA2's pfet has its drain right of its spine, so
the ABUF wall jogs across the spine below X, and X needs a single contact. In
gt1_1 the drain of the B pass device goes straight up to VPWR in li1, and X
passes under it in poly. Poly contacts keep 0.235 um from pfet diffusion
(Magic's licon.9 with psdm.5a), which caps the top channel row at
y = 2.34 um. The generator merges npc shapes nearer than 0.27 um into one
rectangle.

The swapped-input fault, tests/faults/gt1_swap.patch, exchanges the two pin
names that gt1_1's generator hands to the shared input stage, so the cell
computes B & !A. signoff's faults check plants it and requires the lvs item
of gt1_1 to fail.

Pass-node swing and trip point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

X carries a 1 only up to about VDD less the lvt threshold with body effect,
and keeps creeping up by subthreshold current after that. The pass_swing
bench (library/benches/pass_swing.py) therefore measures X 1 ns after the
switching input crosses VDD/2, for every single-input change that takes X
from 0 to 1 (four for xor2_1, two for gt1_1), and reports the least as the
swing. It also drives X directly in a copy of the extracted cell with X made
a port, and finds the output inverter's trip point (Y = X) and the X level
that takes Y to 10% of VDD. The margin is the swing less that level, because
signoff's logic check asks for outputs within 10% of a rail.

Of the three characterised corners, the cold slow corner is the hardest,
since the threshold rises as the temperature falls. At the kit's fs corner
(slow nfet, fast pfet), cold at 1.6 V, which is not characterised, the margin
is negative. There X stays below the level that takes Y to 10% of VDD 1 ns
after the edge, and the cells' paths are slower than at ss_n40C_1v60. The
output inverter is skewed for the cold slow corner, with two nfet fingers of
0.65 um against a pfet of 0.42 um. The size was chosen from a sweep
of xor2_1's schematic at ss_n40C_1v60, which is not part of CI. Each row is a
copy of library/cells/otl12t__xor2_1.spice with every nfet (all of them sit on
one strip) and the output pfet set to the widths given. Swing, trip and margin
come from library/benches/pass_swing.py run on the copy, with SIGNOFF_NETLIST
naming the copy, SIGNOFF_DIR a scratch folder, SIGNOFF_VDD=1.6 and
SIGNOFF_HEADER the model header that library/char/corners.py writes for the
corner. Y rise is the slowest cell_rise at the centre of the tables (0.15 ns,
2.345 fF) from ``python3 -m library.char --corner ss_n40C_1v60 --cell
otl12t__xor2_1 --netlists COPY``. All of them ran on commit f4fde29. The first
sweep, run while sizing, measured Y rise in a way that was not recorded, so its
Y rise is not given here. Its swing, trip and margin agree with these to the
third decimal.

==========================  =========  =========  ============  =========
strip nfets, output pfet    swing (V)  trip (V)   margin (V)    Y rise
==========================  =========  =========  ============  =========
0.65 um, 0.84 um            0.8369     0.7205     0.0754        207 ps
0.65 um, 0.65 um            0.8377     0.7131     0.0873        220 ps
0.65 um, 0.42 um            0.8386     0.6900     0.1223        251 ps
0.84 um, 0.42 um            0.8410     0.6823     0.1331        262 ps
==========================  =========  =========  ============  =========

Width barely moves the pass level, which the threshold sets, so the margin
comes from pulling the trip point down. We took the narrowest pfet. Wider
strips would gain another 11 mV, but they would raise the nfet strip into a
routing channel whose four rows are already tight.

Each cell states its swing, trip point and margin as signoff spec rows, held
at all three corners on the extracted netlist. The figures below are from
``signoff run signoff/otl12t.toml --only spec`` on commit f4fde29, and
``make test`` prints every row at every corner.

==============  ==========  ============  ============  ============
row             limit       tt_025C_1v80  ss_100C_1v60  ss_n40C_1v60
==============  ==========  ============  ============  ============
xor2_1 swing    >= 0.80 V   1.164         0.931         0.833
xor2_1 trip     <= 0.80 V   0.768         0.718         0.690
xor2_1 margin   >= 0.08 V   0.357         0.181         0.117
gt1_1 swing     >= 0.80 V   1.167         0.938         0.835
gt1_1 trip      <= 0.80 V   0.768         0.718         0.690
gt1_1 margin    >= 0.08 V   0.360         0.189         0.118
==============  ==========  ============  ============  ============

tests/test_pass_swing.py compares the bench at tt with a square-law hand
calculation. Vt0, gamma, kn and kp come from a DC run of single devices of the
extracted sizes. The lvt device's cut-off level VDD - Vt(Vx) works out at
1.115 V against 1.166 V from the bench after 1 ns, and the trip point from
equal saturation currents at 0.747 V against 0.768 V. Both are held to 10%,
which rejects a factor of 2 and a trip with kn and kp swapped (1.06 V). These
are the figures that ``python3 -m pytest -s tests/test_pass_swing.py`` printed
on commit b2d81b4.

Area against the kit
--------------------

Every cell is measured beside its nearest sky130_fd_sc_hd cell, which the
registry names. The areas come from the LEF SIZE of each, ours from lef/ and
the kit's from its merged LEF, and the transistor counts from the schematics
(the kit's conb_1 ties its outputs through poly resistors, which are not
counted). ``python3 -m library.area --rst`` writes the table below, and
tests/test_area.py requires the document to hold exactly what it writes.

.. area table: generated by python3 -m library.area --rst; do not edit

======  =====  ===========  ========  =============  =====  ===========  ========  =====
cell    sites  transistors  area um2  kit cell       sites  transistors  area um2  ratio
======  =====  ===========  ========  =============  =====  ===========  ========  =====
inv_1   3      2            5.6304    inv_1          3      2            3.7536    1.50
tap_1   1      0            1.8768    tapvpwrvgnd_1  1      0            1.2512    1.50
conb_1  4      2            7.5072    conb_1         3      0            3.7536    2.00
xor2_1  13     11           24.3984   xor2_1         7      10           8.7584    2.79
gt1_1   13     9            24.3984   nor2b_1        5      6            6.2560    3.90
buf_2   4      6            7.5072    buf_2          4      6            5.0048    1.50
fill_1  1      0            1.8768    fill_1         1      0            1.2512    1.50
fill_2  2      0            3.7536    fill_2         2      0            2.5024    1.50
======  =====  ===========  ========  =============  =====  ===========  ========  =====

.. end of area table

Our row is 4.08 um high against the kit's 2.72 um, so a cell with the kit's
site count costs 1.5 times its area, as inv_1, buf_2, the tap and the fills
do. conb_1 takes one site more than the kit's. gt1_1 is set beside
sky130_fd_sc_hd__nor2b_1, whose Y = !(A | !B_N) is our A & !B with B_N = A
and A = B. The two SPL cells are 2.8 and 3.9 times the kit's area, because
they buffer their drain inputs and keep every nfet on one strip, so a denser
arrangement is the next step. Their goals (9 and 8 sites) stand in
signoff/pending until then.

LEF views
---------

library/lefwriter.py writes each LEF from the built GDS. Besides the pin
shapes and obstructions it traces every signal pin's net through li1, licon,
poly and diffusion, and writes the gate area on that net as ANTENNAGATEAREA
and the source and drain area as ANTENNADIFFAREA, so that OpenROAD's antenna
check and repair see our gates. An input that reaches neither a gate nor a
diffusion is refused. The figures below are from ``make cells`` on commit
f4fde29, whose LEF files equal the committed ones in lef/.

===============  ===  =====================  =====================
cell             pin  gate area (um2)        diffusion area (um2)
===============  ===  =====================  =====================
otl12t__inv_1    A    0.2475                 none
otl12t__inv_1    Y    none                   0.4785
otl12t__conb_1   HI   none                   0.2900
otl12t__conb_1   LO   none                   0.1885
otl12t__xor2_1   A    0.2475                 none
otl12t__xor2_1   B    0.3450                 none
otl12t__xor2_1   Y    none                   0.3103
otl12t__gt1_1    A    0.2475                 none
otl12t__gt1_1    B    0.3450                 none
otl12t__gt1_1    Y    none                   0.3103
===============  ===  =====================  =====================

inv_1's A is 0.15 x (0.65 + 1.0) um2, and tests/test_lefwriter.py holds the
writer to that count and to the same figures read back through OpenROAD's
database. B of the SPL cells adds the lvt pass gate, 0.15 x 0.65 um2, to
IB's pair.
