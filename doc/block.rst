The routed block
================

otl12t_block proves the library's row cells in a real block: the first five,
buf_2, and the fill cells. It is a 4-bit magnitude comparator of a and b with
outputs gt, lt and eq, an even-parity output par over all eight inputs, and two
constants, tie_hi and tie_lo, from one conb_1. block/otl12t_block.v is the
structural netlist. It instantiates our cells directly, with no synthesis step.

==============  =========  =============================================
cell            instances  use
==============  =========  =============================================
otl12t__gt1_1   23         a & !b and b & !a per bit, the AND and NOR chains
otl12t__xor2_1  11         a ^ b per bit, the parity tree
otl12t__inv_1   7          inverted terms and the chain outputs
otl12t__conb_1  1          tie_hi and tie_lo
otl12t__buf_2   1          drives diff[3] to its three gates
otl12t__tap_1   flow       taps and end caps
otl12t__fill_2  flow       fill, two sites at a time
otl12t__fill_1  flow       fill of the odd site left over
==============  =========  =============================================

AND is gt1_1 with an inverted B (x & !(!y)), and NOR is gt1_1 with an inverted
A (!x & !y). Each of gt and lt is four terms joined by a NOR chain and a final
inverter. tests/test_block_netlist.py requires every row cell of
signoff/otl12t.toml in the netlist, except tap_1, fill_1 and fill_2, which the
flow inserts, and simulates all 256 input pairs with Icarus against a
behavioural reference.

diff[3] feeds three gates (u_e3, u_gt2 and u_lt2), whose input pins hold
9.71 fF at ss_n40C_1v60. With its wire, that is more than the 11 fF
max_capacitance of the xor2_1 that makes it, so u_b3, a buf_2, drives the
three gates and the xor2_1 drives only the buffer. The check behind this was
OpenSTA in OpenROAD on the routed database, with the wire RC estimated from
the placement on met2's resistance and capacitance:

.. code-block:: tcl

   read_db build/block/6_final.odb
   read_liberty build/lib/otl12t__ss_n40C_1v60.lib
   set_wire_rc -signal -layer met2
   estimate_parasitics -placement
   report_check_types -max_capacitance -max_slew -violators
   report_net -digits 5 diff\[3\]

On the block of commit 07d9cd7, without the buffer, it put 11.92 fF on diff[3]
and a falling slew of 1.519 ns at the three gates, past the Liberty's 1.5 ns
max_transition. On commit 7411ff3 the xor2_1 drives 3.52 fF, the buf_2
drives 11.88 fF against its own 220 fF, and the check finds no violation.

The flow
--------

``make block`` runs block/flow.tcl in OpenROAD and then block/stream.py in
KLayout. Everything lands in build/block, which is never committed.

1. The views are the kit's technology LEF (sky130_fd_sc_hd__nom.tlef, for its
   layers, vias and rules), our site LEF, the cell LEFs and the typical
   Liberty.
2. The floorplan has 6 rows of 130 unit12t sites (59.8 um), with one row and
   five sites of margin for the pins. Tracks are those of the technology LEF.
3. tapcell puts tap_1 at both ends of every row and in a checkerboard between,
   with ``-distance`` half the template's tap pitch of 28.52 um, because
   tapcell's distance is a checkerboard distance. The rows at the top and
   bottom, whose outer wells are not shared, get the full density.
4. The power grid is met1 follow-pins, 0.48 um wide on the cells' rails, and
   met4 straps, 1.6 um wide at a 13.8 um pitch, with the via stack between.
5. Pins go on met2 and met3. Global placement at a density of 0.6 is followed
   by detailed placement and mirroring, global routing on met1 to met4 and
   detailed routing.
6. filler_placement fills every gap that is left with fill_2 and fill_1,
   widest first. The global connections are then applied again, because fill
   placed after the power grid has its supply pins on no net until they are
   (600 such pins when block/flow.tcl of commit 36370c8 ran with that
   global_connect line removed). The flow then runs check_placement,
   requires each row's cells to add up to the row's full width, requires the
   number of taps to be what tapcell placed, and requires no supply pin on no
   net. Any shortfall stops the flow.
7. check_antennas runs on the LEF antenna areas, and the flow fails on any
   detail-route or antenna violation. The database, DEF and Verilog are written.

The Makefile takes the tap and the fill masters from the cell registry, by
their LEF classes CORE WELLTAP and CORE SPACER, and passes them to the flow
as ``TAP_CELL`` and ``FILL_CELLS``. filler_placement refuses a gap that its masters cannot
fill exactly, so fill_1 must stay in the list for the odd sites.

block/stream.py reads the DEF with KLayout's LEF/DEF reader and the kit's
layer map (sky130A.map), puts our real cell layouts in place of the LEF
abstracts, labels the ports, and writes build/block/otl12t_block.gds. It then
reads the GDS back and requires as many via cuts on each via layer, outside the
cells, as the DEF places. KLayout's reader passes over an unknown via, an
unmapped layer or a macro with no layout with a warning only, so the script
parses the DEF itself and treats any warning of the reader as an error.

Fill
----

fill_1 and fill_2 carry the rails, the nwell and the implant bands over one and
two sites, with no devices and no ties. Fill is placed after detailed routing,
so it cannot move a signal wire, and it carries the nwell, the implant bands
and the met1 rails across every gap. The only ties in the block are the taps
that tapcell placed.

Results
-------

These are the figures that ``make -o char block`` printed on commit 7411ff3,
with the Liberty from ``python3 -m library.char --jobs 2`` on the same commit
(``-o char`` keeps make from running the characteriser again). A later commit
added the reconnection after fill and its line, "supply pins on no net 0",
and left every other figure as it was. CI prints the same lines in every
run, and the flow stops rather than print a figure that it could not read.

=============================  ==========================
figure                         value
=============================  ==========================
cells from the netlist         43
taps and end caps              28
fill_2                         131
fill_1                         19
rows                           6, each covered end to end
supply pins on no net          0
utilisation before fill        64.0%
wire length                    865.2 um
detail-route violations        0
antenna violations             0
=============================  ==========================

The fill takes 281 of the 780 sites (131 of two sites and 19 of one).

The flow counts the vias of the routed block per cut layer. The signal nets'
vias come from walking each net's wire with odb's dbWireDecoder, and the power
grid's from the via boxes of the special wires. Each via counts as many cuts
as it holds.

=========  ===========  ==========  =====
cut layer  signal nets  power grid  total
=========  ===========  ==========  =====
mcon       121          0           121
via        104          160         264
via2       0            128         128
via3       0            128         128
via4       0            0           0
=========  ===========  ==========  =====

block/stream.py finds the same totals as cut shapes outside the cells in the
streamed GDS, and tests/test_block_fill.py requires them to equal what
block/stream.py counts in the DEF.

OpenROAD found an access point for every pin, so no cell needed a change.
signoff's routed check passes on the streamed GDS (``signoff run
signoff/otl12t.toml --only routed`` on commit 7411ff3): the block uses every
row cell as now drawn, buf_2, fill_1 and fill_2 among them, the kit's KLayout
deck and Magic's full rules find no violation, and LVS matches 350 devices.
The fill cells hold no device.

tests/test_block_fill.py reads the routed DEF. It requires every fill cell to
be fill_1 or fill_2, every tap_1 to carry a name that tapcell gives, and each
row's cells to add up to the row's width, and it compares the printed figures
with the DEF. It also runs the flow with fill_2 alone and with tap_1 among the
fill masters, and both runs must fail.

The fill holds no tie, so the latch-up rules now see tapcell's taps alone.
The routed check runs Magic in its drc(full) style, whose LU.2 and LU.3 require
every n diffusion to lie within 15 um of a p tap and every p diffusion within
15 um of an n tap, and it finds no violation (the same run on commit 7411ff3).
tests/test_block_taps.py checks the template's pitch from the DEF as well. It
takes only the taps that tapcell placed and requires that no stretch of a row
is longer than the gap between two taps one pitch apart.

tests/test_block_antennas.py repeats check_antennas on the DEF and shows that
it fails once our gate areas are cut to 1e-4 of themselves, so the check reads
our LEF data and does not pass for want of it.
