The routed block
================

otl12t_block proves the first five cells in a real block. It is a 4-bit
magnitude comparator of a and b with outputs gt, lt and eq, an even-parity
output par over all eight inputs, and two constants, tie_hi and tie_lo, from
one conb_1. block/otl12t_block.v is the structural netlist. It instantiates
our cells directly, with no synthesis step.

==============  =========  =============================================
cell            instances  use
==============  =========  =============================================
otl12t__gt1_1   23         a & !b and b & !a per bit, the AND and NOR chains
otl12t__xor2_1  11         a ^ b per bit, the parity tree
otl12t__inv_1   7          inverted terms and the chain outputs
otl12t__conb_1  1          tie_hi and tie_lo
otl12t__tap_1   flow       taps, end caps and fill
==============  =========  =============================================

AND is gt1_1 with an inverted B (x & !(!y)), and NOR is gt1_1 with an inverted
A (!x & !y). Each of gt and lt is four terms joined by a NOR chain and a final
inverter. tests/test_block_netlist.py requires every row cell of
signoff/otl12t.toml in the netlist, except tap_1, which the flow inserts, and
simulates all 256 input pairs with Icarus against a behavioural reference.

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
6. The gaps are filled with tap_1, which carries full bands and rails, until
   fill_1 and fill_2 exist.
7. check_antennas runs on the LEF antenna areas, and the flow fails on any
   detail-route or antenna violation. The database, DEF and Verilog are written.

block/stream.py reads the DEF with KLayout's LEF/DEF reader and the kit's
layer map (sky130A.map), puts our real cell layouts in place of the LEF
abstracts, labels the ports, and writes build/block/otl12t_block.gds. It then
reads the GDS back and requires as many via cuts on each via layer, outside the
cells, as the DEF places. KLayout's reader passes over an unknown via, an
unmapped layer or a macro with no layout with a warning only, so the script
parses the DEF itself and treats any warning of the reader as an error.

Results
-------

These are the figures that ``make block`` printed on commit f4fde29. CI prints
the same lines in every run.

=============================  ==========================
figure                         value
=============================  ==========================
cells from the netlist         42
taps and end caps              28
fill (tap_1)                   285
rows                           6
utilisation before fill        63.5%
wire length                    841.4 um
detail-route violations        0
antenna violations             0
vias mcon, via, via2, via3     118, 264, 128, 128
=============================  ==========================

OpenROAD found an access point for every pin, so no cell needed a change.
signoff's routed check passes on the streamed GDS (``signoff run
signoff/otl12t.toml --only routed`` on commit f4fde29): the block uses every
row cell as now drawn, the kit's KLayout deck and Magic's full rules find no
violation, and LVS matches 344 devices.

The fill is tap_1 as well, so the routed GDS has ties in every gap and its DRC
does not test the tap pitch. tests/test_block_taps.py does that from the DEF.
It takes only the taps that tapcell placed and requires that no stretch of a
row is longer than the gap between two taps one pitch apart.
tests/test_block_antennas.py repeats check_antennas on the DEF and shows that
it fails once our gate areas are cut to 1e-4 of themselves, so the check
reads our LEF data and does not pass for want of it.
