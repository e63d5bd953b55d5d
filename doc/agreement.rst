Agreement of the abutment check with Magic and KLayout
======================================================

The abutment check judges each junction of two cells by its own rule set, so
we hold it to the tools a library designer already trusts. The study draws
about 230 junctions, each a pair of our cells with one edit near the meeting
edge, drawn either just inside one kit rule or just outside it. All of them
are laid out in one array, which Magic (full DRC and extraction) and the
kit's KLayout deck each check once. otlibcheck's verdict on every case comes
from ``otlibcheck.checks.abutment.junction()`` on the same two cells, and the
study reports, for each reference, the share of cases where the two verdicts
are equal.

::

   make cells
   python3 -m studies.abutment

The case definitions are committed in tests/cases/abutment/families.toml.
Everything the study writes goes to build/cases/abutment.

Cases
-----

A family names one rule, the cells it may use and the distance its edit is
drawn at, once just inside the rule (clean) and once 5 nm or less outside it
(violating). Each family draws from its own fixed seed. A draw picks the pair,
the flips (N, or FN mirrored about the y axis), the edited side and the place
along the edge, and is kept only when the edit lands at exactly the drawn
distance from the nearest shape of the other cell and keeps every other
distance of its layer inside the edited cell. Where the other cell has nothing
of that layer within reach of the edge (met1 beside our cells has only rails,
and no cell keeps poly closer than 0.295 um), a partner shape is added to it
at the template's edge margin, which is clean on its own.

Edits are one of these:

* A shape faces the other cell's nearest shape or partner (spacing), or meets
  the partner's corner at a slant (li1_corner, 0.1733 um clean and 0.1662 um
  violating against 0.17 um).
* The rail via nearest the junction is moved toward it.
* The nwell of xor2_1 or gt1_1 is pulled back until it just meets the
  neighbour's 0.19 um overhang, or leaves a 5 nm slot.
* A bay 0.38 or 0.375 um deep is cut into the nsdm or psdm band at the
  junction, open toward the other band.
* lvtn reaches from 0.1 um inside the edited cell across the junction to
  0.18 or 0.175 um from the neighbour's nearest regular gate.
* tap_1's implant island at the junction is left butted, or given a 5 nm gap
  or overlap, the junction of the tap profile (the Design review, section
  First review).
* An li1 strip from a shape of the edited cell, or a met1 route from an mcon
  on one of its pin landings, reaches across the junction and either touches
  the other cell's li1 (or a landing pad on its pin) or stops 5 nm short.
* An n+ diffusion 0.3 by 0.4 um is added to the edited cell in its nsdm band,
  0.135 um or more from the junction, and the other cell's nwell is carried
  down from its band as a tongue 0.86 um wide (nwell.1 is 0.84 um) whose side
  faces the diffusion at 0.34 or 0.335 um (difftap.9).
* The edited cell's n+ diffusion reaches across the junction under a poly bar
  added to the other cell, which makes a transistor 0.15 um long and 0.42 um
  wide. Each case measures one rule: the diffusion past the bar (poly.7, 0.25
  or 0.245 um), the bar past the diffusion (poly.8, 0.13 or 0.125 um), or a
  contact with its li1 pad on the diffusion beside the gate (licon.11, 0.055 or
  0.05 um). The extension and endcap that a case does not measure are drawn at
  0.3 and 0.2 um.

Pairs across a shared rail put one cell above the other, with one row
mirrored about the x axis (FS, also called MX), at a random site offset, as
the first review of the plan asked for junctions across a rail (the Design
review, section First review).
Controls are clean pairs with no edit.

===============  =====  ===============  ====================================
family           cases  rule             references
===============  =====  ===============  ====================================
li1              16     li.3             Magic DRC, KLayout deck
li1_corner       10     li.3             Magic DRC, KLayout deck
met1             12     m1.2             Magic DRC, KLayout deck
poly             12     poly.2           Magic DRC, KLayout deck
difftap          12     difftap.3        Magic DRC, KLayout deck
licon            10     licon.2          KLayout deck
mcon_rail        10     ct.2             Magic DRC, KLayout deck
npc              6      npc.2            KLayout deck
npc_margin       6      npc.2            KLayout deck
nwell            10     nwell.2a         Magic DRC, KLayout deck
nsdm_bay         8      nsdm.1           KLayout deck
psdm_bay         8      psdm.1           KLayout deck
lvtn             10     lvtn.2           KLayout deck
lvtn_gate        8      lvtn.3a          Magic DRC
ndiff_nwell      10     difftap.9        Magic DRC
gate             12     poly.7, poly.8,  Magic DRC
                        licon.11
implant_butt     8      implant butting  none
li1_short        10     short            Magic extraction
met1_short       8      short            Magic extraction
rail_poly        6      poly.2           Magic DRC, KLayout deck
rail_diff        6      difftap.3        Magic DRC, KLayout deck
rail_lvtn        6      lvtn.2           KLayout deck
rail_npc         4      npc.2            KLayout deck
control          12     any              all three
rail_control     6      any              all three
total            226
===============  =====  ===============  ====================================

The npc family faces inv_1's poly contact, whose npc lies 0.245 um from the
cell's left edge. This is the junction of mirrored poly contacts that the first
review of the plan worked through (the Design review, section First review).

Two cells that keep the template's edge margins can never break difftap.9,
poly.7, poly.8 or licon.11 between them. No gate lies nearer than 0.135 um to a
side edge and no contact nearer than 0.085 um, and the nwell that a neighbour
carries past the edge lies within the cell's own nwell band. So the
ndiff_nwell and gate families draw a shape past the margins, either across the
junction or down from the nwell band. Each added shape keeps the kit's rules
to the shapes that both cells already hold (difftap.3, difftap.9, poly.2,
poly.4, licon.2, licon.14 and li.3), so that only the measured distance can be
at fault. The gate family takes its three rules in turn, so each rule has two
clean and two violating cases, and every case is judged and scored by its own
rule alone.

Which reference judges what
---------------------------

The two DRC references do not check the same rules (the Design review, section
First review), so each family lists the rule names that each tool prints for it
and is scored only against those tools. Magic has no drawn npc, implant or lvtn
layer. It reads them only to type the devices, and it reads licon only over
poly or diffusion. The npc, implant bay, bare licon and bare lvtn families are
therefore the KLayout deck's alone. The deck checks lvtn only for width and
spacing, and Magic measures lvtn.3a from an lvt gate to a regular gate
(0.36 um), so the lvtn_gate family is Magic's alone. The deck has no difftap.9,
poly.7, poly.8 or licon.11 either, though the kit's other KLayout script (lydrc
in our rule set's notes) has all four, so the ndiff_nwell and gate families are
Magic's alone as well. Magic prints them as diff/tap.9, poly.7, poly.8 and
licon.11. No DRC tool calls a short an error, so shorts are judged by Magic's
extraction of the array. A short case is flagged when the labels that the study
puts on the two nets end up on one node. Neither tool sees a 5 nm implant gap
or overlap with no diffusion near it, so implant_butt is judged by no
reference. Its cases are counted as not judged and listed in the report.

A case that a reference does not judge is counted under "not judged" for that
reference, never dropped. The printed report gives the count, and report.json
names the cases. "Not audited" counts the cases that a reference judges and
otlibcheck does not.

Rules left out of the junction deck
-----------------------------------

The junction deck holds the kit's rules that two cells can break between them.
The table names the kit's rules on our cells' layers that it leaves out, each
with the reason. It is not yet the full list of what the deck lacks.

=======================  ======================================================
rules                    why the deck leaves them out
=======================  ======================================================
li.6, m1.6 (area)        An area rule is never broken by a merge at a seam,
                         because a merge only adds area to a shape that each
                         cell already holds.
li.5, ct.4, m1.4, m1.5   These hold the li1 and met1 around a contact. The
                         contact and the shapes that enclose it lie in one
                         cell, and a neighbour can only add to them.
LU.2, LU.3 (latch-up)    The wells check holds each cell's diffusion within a
                         tie's reach with taps at the template's pitch.
off-grid vertices        The grid check holds every vertex of each cell, and a
                         cell is placed at whole sites of 0.46 um.
=======================  ======================================================

The array
---------

Every pair sits in its own row segment of build/cases/abutment/array.gds,
with at least 10 um between segments. Each side pair is flanked by tap_1 on
both sides, so that Magic's full rules find a tap near every diffusion, as
the first review of the plan found they must (the Design review, section
First review).
A flank is left out where the pair's own cell on that side is tap_1. Our logic
cells are at least 1.38 um wide, so the flanking junctions lie outside the
window of the junction under test. In a pair across a rail, each row has its
own taps beside its cell, and their side junctions touch the ends of the
window. The rail controls show that they add no marker.

A marker counts for a case only when its box lies within 1.27 um (nwell.2a,
the widest interaction) of the case's junction, taken as the shared stretch of
the meeting edge. A case is flagged by a DRC reference when a marker of one of
its rule names lies in the window, and a control is flagged by any marker at
all.

Magic reads a flat copy of the array (array_flat.gds) in which every label is
renamed by its case and cell, so that the extraction can tell the nets of
different pairs apart. The copy leaves out the boundary layer, because Magic
reads 235/4 as a cell's boundary and objects to one cell with many. The KLayout deck reads
array.gds as it is, with feol, beol and offgrid on and ``thr`` set to the core
count up to 8. It runs in deep mode and reports each marker in the cell that
holds it, so the study carries every marker up through each placement of that
cell.

==================  ===========================================================
file                contents
==================  ===========================================================
cases.json          the drawn cases: cells, flips, edits in cell coordinates
cells/              each edited cell alone, the GDS that otlibcheck reads
array.gds           every pair and its taps, hierarchical
array_flat.gds      the flat, relabelled copy that Magic reads
magic.tcl, .log     the Magic script and its log, with a MARK line per marker
abutment_flat.ext   Magic's extraction
klayout.log         the deck's log, with its START and END line for each group
klayout.lyrdb       the deck's marker database
report.json         verdicts, markers in each window and the scores
==================  ===========================================================

The study exits 1, and scores nothing, when it cannot run: a case definition
is missing or garbled, a family cannot place its cases, Magic or KLayout is
missing or does not finish, Magic's log lacks the drc(full) style or the end
of its DRC or extraction, the deck's log lacks any of its FEOL, BEOL and
OFFGRID sections or the START and END of a rule group that the cases use
(nwell, lvtn, diff, tap, poly, npc, nsdm, psdm, licon, li, mcon, m1), a marker
or report cannot be read, or a short's labels are missing from the
extraction. It also exits 1 when any control shows a marker or a merged net in
its window. The agreement figure is a score and not a gate, so a low figure
still exits 0.

otlibcheck's verdict
--------------------

For a side pair the study calls ``junction(left, right, left_flip,
right_flip, rules)`` with the rule set from ``otlibcheck.rules.load_rules()``
and views of the two cells, each edited copy read from its own GDS. The views
carry no LEF, because the check reads only the GDS. A case is flagged when a
finding's kit rule is one of the family's audit names (li.3, or nsd.2 for the
nsdm bays, which the deck reports as nsdm.1), and a control is flagged by any
finding. A case of the gate family is flagged only by a finding of its own
rule. For a pair across a rail the study uses the check's own rail
placement (``rail_pair`` and ``verdicts``), with the edited cell taken as the
cell that breaks its margin. Were those helpers gone, such cases would be
counted as not audited.

Results
-------

The figures below come from the run of ``python3 -m studies.abutment`` on the
clean working tree of commit 9825e26, and the commit that holds this text
changes only documents. The study took 25.1 s on 8 cores: 6.6 s to draw the
cases, 2.0 s for the array, 12.3 s for Magic and the deck running side by side,
and 4.2 s for otlibcheck. The 204 cases of the earlier families are drawn as
before, each family from its own seed, and give the same figures as the run of
commit cb74a7c.

==================  ======  =====  =========  ==========  ===========
reference           judged  agree  agreement  not judged  not audited
==================  ======  =====  =========  ==========  ===========
Magic DRC           142     138    97.2%      84          0
KLayout deck        170     170    100.0%     56          0
Magic extraction    36      36     100.0%     190         0
==================  ======  =====  =========  ==========  ===========

The two new families agree with Magic on every case, and the KLayout deck
judges none of them:

============  =====  ============  =====  =========================
family        cases  Magic judged  agree  Magic's markers
============  =====  ============  =====  =========================
ndiff_nwell   10     10            10     diff/tap.9 on the 5
                                          violating cases, none on
                                          the clean ones
gate          12     12            12     poly.7, poly.8, licon.11
                                          on the 2 violating cases
                                          of each, none on the clean
                                          ones
============  =====  ============  =====  =========================

Every disagreement was with Magic DRC, and every one is in the lvtn_gate family:

==============  ==========  =========  =======
case            otlibcheck  Magic DRC  rule
==============  ==========  =========  =======
lvtn_gate_002   flagged     clean      lvtn.3a
lvtn_gate_004   flagged     clean      lvtn.3a
lvtn_gate_006   flagged     clean      lvtn.3a
lvtn_gate_008   flagged     clean      lvtn.3a
==============  ==========  =========  =======

These are the violating half of the family, lvtn 0.175 um from a regular gate.
Magic's lvtn.3a measures from an lvt gate, and the lvtn in these cases covers
no gate, so Magic cannot see them. Magic would flag such an lvtn only once it
encloses an lvt gate within 0.36 um of the regular one. No gate of our cells lies
nearer than 0.425 um to a side edge, so no such pair can be drawn across a
junction without shapes that reach into the neighbour. The disagreement comes
from the two forms of the rule, and the cases stay in the set.

Against the verdict each case was drawn for, the KLayout deck and Magic's
extraction matched every case they judge, and Magic DRC every case but the four
above. otlibcheck matched 222 of 226. The four it missed are the violating
implant_butt cases (two gaps, two overlaps), because ``junction()`` has no
butting rule. The wells check holds each tap's own islands (its tap_edge rule),
and no reference judges these cases, so they do not enter any agreement figure.
No control showed a marker or a merged net.

Side effects of an edit show in the windows too, and do not count. Each
violating nwell case also has Magic's hvi.5 (HVI or nwell to nwell, 0.7 um).
The clean short cases have the li.3 or m1.2 marker of their 5 nm gap, and
four li1 short cases an li.1 marker where the strip meets its source shape.
The windows of the ndiff_nwell and gate cases hold no marker of any other
rule. report.json keeps every marker of every window, by tool.

Benchmark on sky130_fd_sc_hd
----------------------------

The distance stage is what makes every ordered pair and flip of a kit
library affordable. ``python3 studies/bench_abutment.py`` audits all side
pairs of sky130_fd_sc_hd (library/sky130_fd_sc_hd.toml, the kit's own views in
place) with the abutment check alone. Its run on the clean working tree of
commit 08480e4, on this machine's 8 cores, gave these figures.

=====================================  ==========================
figure                                 value
=====================================  ==========================
cells                                  430
ordered side pairs with flips          739,600
pairs at the Region stage              3,498 (0.47%)
pairs with findings                    156, all npc.2
load                                   1.4 s
audit on 8 workers                     25.6 s
total                                  27.0 s, against one minute
=====================================  ==========================

Seven lpflow_lsbuf cells are two rows high and were left out. Ten cells (the
fills, the taps and probec_p_8) have no boundary shape in the kit's GDS, so
the benchmark gives each a temporary 236/0 box from its LEF SIZE and prints
the list. The 156 junctions with findings are npc.2 notches at the left edge
of and2_0 (136) and at the edges of conb_1 (20). The kit's KLayout deck, run
on two of those junctions laid out alone (and3_1 FN beside conb_1 N, decap_4 FN
beside and2_0 N), flags npc.2 on the same edges.

The rules that commit 9825e26 added (difftap.9, licon.11, poly.7 and poly.8),
and the checks that commit 08480e4 added to the profile stage for shapes
carried past the seam, left the same number of pairs to the Region stage and
found nothing new. They made the audit slower. The run on the working tree
that became commit cb74a7c took 22.0 s in all.

Pin access
==========

The pin_access check asks of every signal pin whether a first via can land on
it, so we hold it to the router that has to do the landing: OpenROAD's
detailed router, with the views, tracks and settings of block/flow.tcl. The
study draws 220 case cells, each a copy of one of our cells with one signal
pin edited just inside or just outside a limit, and places each once in a
small block in which every signal pin has its own net to a block pin.
OpenROAD routes the block once. The router's verdict on a pin is whether it
found an access point for it and routed its net with no violation at the pin.
otlibcheck's verdict comes from its pin_access check on a manifest of the case
cells, and the study reports the share of pins where the two agree.

::

   make cells
   python3 -m studies.pin_access

The case definitions are committed in tests/cases/pin_access/families.toml.
Everything the study writes goes to build/cases/pin_access.

Cases
-----

A case is a copy of inv_1, conb_1, xor2_1 or gt1_1, renamed pa_001 to pa_220,
in which one signal pin is replaced in both views by new li1, or by a met1
strap in the met1_strap family. In the GDS the new shapes are drawn on the
layer and its pin purpose (67/16 or 68/16) with the pin's label, and in the
LEF they are the pin's RECTs on that layer. Added obstructions go into the
LEF's OBS and onto the GDS's li1 or met1, so that the views stay equal.
otlibcheck's lef_gds check, run on the manifest of the run named under
Results, finds nothing in the 220 cells.

A family names its edit, the limit it is drawn at and a fixed seed, and draws
its cases alternately clean (just inside the limit) and violating (5 nm
outside). The cell and the pin are drawn too. A draw is kept only when:

* the new li1 keeps li.3 (0.17 um) from every other net of the cell and the
  template's side margin,
* any new met1 keeps m1.2 (0.14 um) from the rails and stays far enough from
  every other pin that none of their landings is lost, and
* every other signal pin keeps an on-track landing whose cut lies 0.26 um or
  more from the new li1, so that no pad of theirs can meet a pad on the edited
  pin.

The last rule is there because the router judges a cell's pins together.
With B of gt1_1 cut to one column under A, each pin can be reached alone but
not both at once, and pin access stops with DRT-0085.

===========  =====  ===============  ===============================================
family       cases  clean/violating  edit
===========  =====  ===============  ===============================================
narrow       40     0.17/0.165 um    the pin cut to one landing column (or row) on its
                                     own track, this wide
offtrack     40     0.17/0.165 um    a landing column this wide, its centre 5 nm to
                                     0.2 um off the track
rail         32     0.14/0.135 um    a stub 0.17 to 0.3 um high beside a rail, whose
                                     best landing has its met1 pad this far from the
                                     rail, with an li1 guard
rail_open    12     0.14/0.135 um    as rail, with no guard
crowd_met1   40     0.14/0.135 um    a 0.17 um stub on a track crossing, and a met1
                                     bar this far from the landing's pad on one side,
                                     with an li1 guard opposite
crowd_li1    16     0.17/0.165 um    the same stub and an li1 bar this far from it
split        20     0.17/0.165 um    two pieces at li.3, one 0.165 um and the other
                                     this wide, across the pin or along it
met1_strap   20     0.14/0.135 um    a met1 strap 0.14 or 0.265 um wide, in a closed
                                     met1 ring this far from the via's met1 on the
                                     strap's track
total        220
===========  =====  ===============  ===============================================

The router does not need the mcon inside the pin. When no landing inside it is
legal, the router lands on the nearest track and lets the via's li1 (mcon has
no li1 enclosure) hang past the pin's edge, or runs a short li1 jog to a
half-track just beyond the pin. A guard is an li1 bar at exactly li.3 beyond
the stub's far side, which leaves room for neither, so that rail and
crowd_met1 measure the limit they are drawn at. rail_open leaves the guard
out, to show what the router does with free li1 around a pin. A guard is
legal li1 and takes no landing away. The met1 bars fit only beside the Y pins
of xor2_1 and gt1_1, because everywhere else another pin lies within their
reach.

The met1_strap family asks whether the via to met2 may reach past a met1 pin.
The via's met1 is 0.32 by 0.26 um (a 0.15 um cut with 0.085 and 0.055 um of
enclosure). Half of the cases have a 0.14 um strap, centred on a met1 track,
on which the via's met1 reaches 0.06 um past each side, as on the kit's
straps. The other half have a 0.265 um strap, just wider than the via's met1,
which then fits with 5 nm to spare. The width changes every pair of cases, so
that each width has five clean and five violating cases. The old li1 of the
pin is removed, and the strap is drawn on met1, on the met1 pin purpose and
with the pin's label on 68/5. Around it lies a closed met1 ring, 0.14 um wide,
in the GDS and in the LEF's OBS. The ring's long sides lie 0.14 or 0.135 um
from the via's met1 on the strap's track, which for the 0.265 um strap is the
strap's own edge. The ring's ends lie 0.2 um from the strap's ends, so close
that a met1 wire leaving the strap along its track breaks m1.2. In a run on
an earlier draft of the family, with the ends 0.3 um away, the router's pin
access took such a wire where no via could land, detailed routing ran into
the ring, and the router stage took 553 s instead of about 45 s. The strap is
0.69 to 1.15 um long, so that a met2 track crosses it at least 0.1 um from
both ends, where a via's met1 keeps m1.2 from the ring's ends. The ring fits
in conb_1, xor2_1 and gt1_1, and the family draws from those.

The block
---------

The cases are placed in the order drawn, fixed, in block.def: rows of 200
unit12t sites, alternately N and FS, with one row of
margin above and below and five sites at the sides, as in block/flow.tcl. Six
empty sites lie on each side of every case cell. tap_1 stands at both ends of
every row and in a gap wherever the next cell would end more than the
template's 62 sites from the last tap. The 220 cases take 19 rows, 94 taps and
592 block pins.

studies/pin_access/route.tcl reads the kit's technology LEF, our site LEF, the
tap and case LEFs and the DEF, makes the tracks and the power grid of
block/flow.tcl, puts the block pins on met2 and met3 one track apart, and
routes on met1 to met4 with one thread. Pin access stops with an error once
it has tried every cell: DRT-0073 names each pin with no access point, and
DRT-0085 each cell whose pins it can reach one by one but not together. The
script disconnects each pin named (for DRT-0085 the cell's edited pin first,
then its other pins) and runs pin access again, at most once for each pin of
the block. global_route and detailed_route then run once, as in
block/flow.tcl. The script prints the access points of every pin still
connected and writes the routed DEF and the DRC report of detailed_route.

==========  ===================================================  =====================================
verdict     when                                                  reason printed
==========  ===================================================  =====================================
flagged     DRT-0073 names the pin                                no access point
flagged     DRT-0085 names the cell, and the pin was              no access pattern with the cell's
            disconnected for it                                   other pins
flagged     a marker within 0.3 um of the pin names its net       routed with a violation at the pin
            or its cell
not judged  a marker within 0.3 um names neither                  a marker of other nets lies at the pin
not judged  the net's wiring on the pin's layer (its first vias    the routed net does not reach the pin
            and jogs) does not touch the pin
clean       otherwise                                             access point at (x, y) in the cell,
                                                                  routed
==========  ===================================================  =====================================

report.json keeps, for every pin, the router's messages: its DRT-0073 or
DRT-0085 line and the round, its access points in the cell's coordinates, and
every marker within the window.

otlibcheck's verdict
--------------------

The study writes an audit manifest of the case cells with absolute paths
(build/cases/pin_access/pin_access.toml), loads it with
``otlibcheck.views.load_library()`` and calls
``otlibcheck.checks.pin_access.run()``. A pin is flagged when a finding names
its cell (``Finding.cell``) and pin (``Finding.extra["pin"]``), and clean
otherwise. The headline figure is over the edited pin of each case. The other
signal pins of the case cells are scored on a line of their own, and both
sides are also compared with the verdict each edited pin was drawn for.

==================  =============================================================
file                contents
==================  =============================================================
cases.json          the drawn cases: cell, pin, new shapes, obstructions, labels
cells/              each case cell's GDS and LEF
pin_access.toml     the audit manifest of the case cells
block.def           the placed block, before routing
route.log           OpenROAD's log, with a ``route:`` line for each pin
route_drc.rpt       the DRC report of detailed_route
route.def           the routed block
report.json         verdicts, reasons, the router's messages and the scores
==================  =============================================================

The study exits 1, and scores nothing, when it cannot run: a case definition
is missing or garbled, a family cannot place a case in 200 draws, a built view
or the technology LEF is missing, openroad is not on PATH, OpenROAD exits with
an error or stops before the script's last line, a pin has no result, the
DRT-0073 and DRT-0085 messages differ from the pins the script disconnected,
the DRC report holds another number of markers than the router counted, a
line of the log, the DRC report or the routed DEF cannot be read, or
otlibcheck has no pin_access check, crashes, or names a pin that no case has.
The agreement figure is a score and not a gate, so a low figure still exits 0.

Results
-------

The study first ran twice on the same 200 cases. The first run, on commit
a36b510 with the check as it was first written, gave 86.0%. Every
disagreement was a pin that otlibcheck flagged and the router reached, in the
two rail families:

* The 16 clean rail cases. Their best landing is the stub's enclosure point,
  at y = 0.495 um over VGND or 3.585 um under VPWR, whose pad keeps exactly
  0.14 um from the rail, 15 nm off met1 track 1 (or 10). The router landed
  there (its access points are in report.json) and routed the net. The check
  then required a landing on a met1 track, and on the track the mcon would
  reach 15 nm past the stub.
* The 12 rail_open cases, for the same reason on their clean half.

The check was then changed to take what the router was seen to do: a landing
may lie off the met1 track, at the pin's centre or at its enclosure points,
as OpenROAD's pin access tries them. A second change, letting the mcon hang
past the pin where li1 spacing allows, brought the agreement down to 75.0%,
because the router refused every narrow, off-track and split pin whose only
landing would hang 5 nm past it, and it was taken back. The CI run of commit
68c3bd0 on a clean clone (``make study-pins`` within ``.ci/run``) measured the
kept change at 97.0% on the 200 edited pins (194 agree) and 100.0% on the 335
other pins. Those figures were measured on the cases that led to the change,
so they are no independent measure of the check.

The check then learned to let a via's met1 reach past a met1 pin, to try the
via above every routing layer of a pin, and to read drawn vias and met2 as
obstacles, and the met1_strap family was added. The figures below come from
the run of ``python3 -m studies.pin_access`` on the working tree of commit
e96a568. The commits after it change documents only. The met1_strap family was
drawn with that change in view, so its figures are no independent measure
either.

===========  ======  =====  =========  ==========  ===========
pins         judged  agree  agreement  not judged  not audited
===========  ======  =====  =========  ==========  ===========
edited pins  220     214    97.3%      0           0
other pins   372     372    100.0%     0           0
===========  ======  =====  =========  ==========  ===========

The study took 50.4 s in that run, 45.2 s of it OpenROAD on one thread. The
first 200 cases are drawn as before, and both sides gave every one of their
535 pins the same verdict as in the run of ``python3 -m studies.pin_access``
on the working tree of commit c993716. The six disagreements are the violating
half of rail_open, which otlibcheck flags and the router reaches:

======  ===========  ===  =========  =========  ================
case    cell         pin  family     drawn      router's landing
======  ===========  ===  =========  =========  ================
pa_114  gt1_1        B    rail_open  violating  (1.150, 0.510)
pa_116  conb_1       HI   rail_open  violating  (1.610, 3.570)
pa_118  gt1_1        B    rail_open  violating  (1.610, 0.510)
pa_120  gt1_1        B    rail_open  violating  (1.610, 0.510)
pa_122  gt1_1        B    rail_open  violating  (5.290, 3.570)
pa_124  xor2_1       B    rail_open  violating  (5.520, 3.570)
======  ===========  ===  =========  =========  ================

With no li1 guard beyond the stub, the router lands on track 1 or 10 and lets
the mcon hang 20 nm past the stub, along li1's preferred vertical direction,
while it refused a 5 nm overhang across the pin in the narrow family. The
check requires the mcon inside the pin, so it flags these pins. Which
overhangs the router takes is not modelled yet, and the cases stay in the set
(otlibcheck:pin_access_overhang in signoff/pending).

The two sides agree on all 20 met1_strap pins:

======  ======  ===  ========  =========  ==========  =====================
case    cell    pin  strap     drawn      otlibcheck  router's access point
======  ======  ===  ========  =========  ==========  =====================
pa_201  xor2_1  B    0.14 um   clean      clean       (3.450, 2.890)
pa_202  conb_1  HI   0.14 um   violating  flagged     DRT-0073
pa_203  xor2_1  A    0.265 um  clean      clean       (3.450, 2.550)
pa_204  gt1_1   B    0.265 um  violating  clean       (2.530, 2.550)
pa_205  xor2_1  A    0.14 um   clean      clean       (3.910, 1.870)
pa_206  gt1_1   Y    0.14 um   violating  flagged     DRT-0073
pa_207  conb_1  HI   0.265 um  clean      clean       (1.150, 2.210)
pa_208  xor2_1  Y    0.265 um  violating  clean       (5.290, 1.530)
pa_209  gt1_1   A    0.14 um   clean      clean       (2.990, 2.550)
pa_210  gt1_1   Y    0.14 um   violating  flagged     DRT-0073
pa_211  gt1_1   A    0.265 um  clean      clean       (1.610, 3.230)
pa_212  gt1_1   A    0.265 um  violating  clean       (1.610, 2.890)
pa_213  gt1_1   Y    0.14 um   clean      clean       (3.450, 1.190)
pa_214  xor2_1  Y    0.14 um   violating  flagged     DRT-0073
pa_215  gt1_1   B    0.265 um  clean      clean       (2.990, 2.890)
pa_216  conb_1  LO   0.265 um  violating  clean       (0.690, 1.190)
pa_217  gt1_1   A    0.14 um   clean      clean       (3.450, 1.190)
pa_218  xor2_1  A    0.14 um   violating  flagged     DRT-0073
pa_219  gt1_1   Y    0.265 um  clean      clean       (4.830, 2.210)
pa_220  gt1_1   B    0.265 um  violating  clean       (2.530, 1.190)
======  ======  ===  ========  =========  ==========  =====================

On every clean 0.14 um strap the routed net has an M1M2_PR via on a met2 track
and on the strap's own met1 track (route.def), so its met1 reaches 0.06 um
past each side of the strap. With the ring 0.135 um from that met1, the
router found no access point (DRT-0073) on any violating 0.14 um strap. The
pin_access check of commit c993716, run on the same case cells, agreed on only
10 of the 20 pins (204 of the 220 edited pins). It flagged the five clean 0.14 um
straps, because the via's met1 reaches past the strap, and the five violating
0.265 um straps, because it held the whole of the via's met1 to m1.2.

Against the verdict each case was drawn for, the router matched 201 of the
220 edited pins and otlibcheck 207. Besides the six violating rail_open cases,
both sides reach the eight violating crowd_li1 cases, whose li1 bar lies
0.165 um from the stub, and the five violating 0.265 um straps, whose ring
lies 0.135 um from the strap itself. The via's met1 fits inside such a strap
and adds no metal beside it. Spacing between a pin and an obstruction of its
own cell is a DRC fault of the cell, which the router takes as drawn and which
the pin_access check does not hold either. All 20 clean offtrack cases, with
the landing column's centre 5 nm to 0.2 um off its track, are reached by both
sides. So the pin_access check accepts a pin off its track wherever the
router lands, as the first review of the plan asked (the Design review,
section First review).
