Agreement of the abutment check with Magic and KLayout
======================================================

The abutment check judges each junction of two cells by its own rule set, so
we hold it to the tools a library designer already trusts. The study draws
about 200 junctions, each a pair of our cells with one edit near the meeting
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
  or overlap (DR1).
* An li1 strip from a shape of the edited cell, or a met1 route from an mcon
  on one of its pin landings, reaches across the junction and either touches
  the other cell's li1 (or a landing pad on its pin) or stops 5 nm short.

Pairs across a shared rail (DR7) put one cell above the other, with one row
mirrored about the x axis (FS, also called MX), at a random site offset.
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
implant_butt     8      implant butting  none
li1_short        10     short            Magic extraction
met1_short       8      short            Magic extraction
rail_poly        6      poly.2           Magic DRC, KLayout deck
rail_diff        6      difftap.3        Magic DRC, KLayout deck
rail_lvtn        6      lvtn.2           KLayout deck
rail_npc         4      npc.2            KLayout deck
control          12     any              all three
rail_control     6      any              all three
total            204
===============  =====  ===============  ====================================

The npc family faces inv_1's poly contact, whose npc lies 0.245 um from the
cell's left edge. This is the junction of DR4.

Which reference judges what
---------------------------

The two DRC references do not check the same rules (DR8), so each family lists
the rule names that each tool prints for it and is scored only against those
tools. Magic has no drawn npc, implant or lvtn layer. It reads them only to
type the devices, and it reads licon only over poly or diffusion. The npc,
implant bay, bare licon and bare lvtn families are therefore the KLayout deck's
alone. The deck checks lvtn only for width and spacing, and Magic measures
lvtn.3a from an lvt gate to a regular gate (0.36 um), so the lvtn_gate family
is Magic's alone. No DRC tool calls a short an error, so shorts are judged by
Magic's extraction of the array. A short case is flagged when the labels that
the study puts on the two nets end up on one node. Neither tool sees a 5 nm
implant gap or overlap with no diffusion near it, so implant_butt is judged by
no reference. Its cases are counted as not judged and listed in the report.

A case that a reference does not judge is counted under "not judged" for that
reference, never dropped. The printed report gives the count, and report.json
names the cases. "Not audited" counts the cases that a reference judges and
otlibcheck does not.

The array
---------

Every pair sits in its own row segment of build/cases/abutment/array.gds,
with at least 10 um between segments. Each side pair is flanked by tap_1 on
both sides, so that Magic's full rules find a tap near every diffusion (DR3).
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
finding. For a pair across a rail the study uses the check's own rail
placement (``rail_pair`` and ``verdicts``), with the edited cell taken as the
cell that breaks its margin. Were those helpers gone, such cases would be
counted as not audited.

Results
-------

The figures below come from the CI run of commit cb74a7c on a clean clone
(``make study-abutment`` within ``.ci/run``), and match the first run on the
working tree that became that commit. The study took 24 s on 8 cores: 6.5 s to
draw the cases, 2.8 s for the array, 11.2 s for Magic and the deck running
side by side, and 2.7 s for otlibcheck.

==================  ======  =====  =========  ==========  ===========
reference           judged  agree  agreement  not judged  not audited
==================  ======  =====  =========  ==========  ===========
Magic DRC           120     116    96.7%      84          0
KLayout deck        170     170    100.0%     34          0
Magic extraction    36      36     100.0%     168         0
==================  ======  =====  =========  ==========  ===========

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
above. otlibcheck matched 200 of 204. The four it missed are the violating
implant_butt cases (two gaps, two overlaps), because ``junction()`` has no
butting rule. The wells check holds DR1 per cell (its tap_edge rule), and no
reference judges these cases, so they do not enter any agreement figure. No
control showed a marker or a merged net.

Side effects of an edit show in the windows too, and do not count. Each
violating nwell case also has Magic's hvi.5 (HVI or nwell to nwell, 0.7 um).
The clean short cases have the li.3 or m1.2 marker of their 5 nm gap, and
four li1 short cases an li.1 marker where the strip meets its source shape.
report.json keeps every marker of every window, by tool.

Benchmark on sky130_fd_sc_hd
----------------------------

The distance stage is what makes every ordered pair and flip of a kit
library affordable. ``python3 studies/bench_abutment.py`` audits all side
pairs of sky130_fd_sc_hd (library/sky130_fd_sc_hd.toml, the kit's own views in
place) with the abutment check alone. Its run on the working tree that became commit cb74a7c, on
this machine's 8 cores, gave these figures.

=====================================  ==========================
figure                                 value
=====================================  ==========================
cells                                  430
ordered side pairs with flips          739,600
pairs at the Region stage              3,498 (0.47%)
pairs with findings                    156, all npc.2
load                                   1.8 s
audit on 8 workers                     20.2 s
total                                  22.0 s, against one minute
=====================================  ==========================

Seven lpflow_lsbuf cells are two rows high and were left out. Ten cells (the
fills, the taps and probec_p_8) have no boundary shape in the kit's GDS, so
the benchmark gives each a temporary 236/0 box from its LEF SIZE and prints
the list. The 156 junctions with findings are npc.2 notches at the left edge
of and2_0 (136) and at the edges of conb_1 (20). The kit's KLayout deck, run
on two of those junctions laid out alone (and3_1 FN beside conb_1 N, decap_4 FN
beside and2_0 N), flags npc.2 on the same edges.
