otlibcheck
==========

otlibcheck audits a standard-cell library before a router or a DRC run finds
its faults. It reads the library's GDS and LEF through klayout.db, runs a set
of checks against a row template, and reports per cell and per rule what
failed, where, by how much, and why it matters. Our own library, otl12t, is
its first customer.

::

   python3 -m otlibcheck audit library/otl12t.toml [--check grid] [--json FILE] [--markers FILE]

The command exits 0 when nothing was found, 1 when a check found something,
and 2 when an input could not be read. An input that cannot be read is never
reported as a clean cell: the command names the file, and the line where
there is one, prints no table and writes no report file. Unreadable input
includes a template value of ``nan`` or ``inf`` (both are legal TOML floats),
which is refused with its key when the template loads, and a LEF PIN, OBS or
antenna statement on a layer that neither the technology LEF nor a LEF of the
manifest defines (``LAYER li7``), which is refused with the LEF's file and
line. A cell that is drawn wrong but can be read is a finding. A cell 5 nm
taller than the row, for example, is reported by grid.height and by
abutment.placement, and the audit exits 1.

The manifest
------------

A manifest names the library's views and its template. Paths are relative to
the manifest's folder and may use environment variables such as
``$PDK_ROOT``. A GDS or LEF path with ``{cell}`` names one file a cell, and
any other path names a file that holds several cells, as the kit's libraries
do. library/otl12t.toml is ours:

=========  ===============================================================
key        value
=========  ===============================================================
name       otl12t
template   template/otl12t.toml, the row template
tech_lef   the kit's technology LEF (sky130_fd_sc_hd__nom.tlef), for layers
lef        build/lef/unit12t.lef and build/lef/CELL.lef
gds        build/gds/CELL.gds
cells      library/cells.toml, the cell registry
=========  ===============================================================

The cells key is either a list of cell names or the path of a cell registry,
a TOML file whose ``[[cell]]`` tables each give a ``name``. Ours is the
registry that the Makefile, the characteriser and the benches also read, so a
new cell reaches the audit with no edit to the manifest.

The checks read every dimension from the template: the manufacturing grid, the
site, the tracks, the pin layer and landing size, the rail names and the GDS
layers. A library on another site, height and tracks, such as sky130_fd_sc_hd
on unithd (0.46 by 2.72 um), is described by its own manifest and template,
with no change to the checks. A template key that a check needs and the
template lacks is an input error naming the file and the key.

library/sky130_fd_sc_hd.toml and template/sky130_fd_sc_hd.toml are not yet
enough for that library. The audit of that manifest stops with an input error
(exit 2) at sky130_fd_sc_hd__fill_1, because the kit's fills, taps and
probec_p_8 have no boundary shape and the views refuse a cell without one, and
the template lacks the wells, taps and pad_along_x_tracks keys. Both stand in
signoff/pending as release2:audit_sky130_fd_sc_hd.

The views
---------

Each GDS is read whole, and each cell of the manifest must be in exactly one
of them, with a boundary on the template's boundary layer (235/4). The LEF
files are read by KLayout's LEF reader with the technology LEF, which gives
each macro its OUTLINE, and PIN, LABEL and OBS shapes per routing layer, with
the pin's name on every PIN shape. The macro's SITE and SIZE are read from the
LEF text itself, because the reader keeps no SITE. In the GDS a pin shape
belongs to the net whose label lies inside it.

The checks
----------

Five checks are built: grid, lef_gds, abutment, wells and pin_access. The whole
audit of otl12t took 1 s in ``make audit`` on commit f4fde29, which prints each
stage's time in whole seconds. Every limit is exact, because a cell on a
template is either on its grid or not, and every comparison is made in integer
database units (a length of 1.15 um is 1150, never 1149.9999).

==================  ==================================================================
rule                what it holds
==================  ==================================================================
grid.vertex         every vertex and text of the GDS, and every vertex of the LEF's
                    PIN, OBS, OUTLINE and well shapes, lies on the manufacturing grid
                    (0.005 um); the worst distance a cell and view is reported
grid.width          the GDS boundary and the LEF SIZE are a whole number of sites wide
grid.height         the GDS boundary and the LEF SIZE are one row high
grid.landing        every signal pin has a label, its landing, on a track crossing,
                    and the landing square (0.17 um) around it lies inside the pin
lef_gds.size        the LEF SIZE and OUTLINE equal the GDS boundary
lef_gds.site        the macro's SITE is the template's
lef_gds.pin         each net's GDS pin shapes equal its LEF PIN shapes on li1 and
                    met1, rails included; the XOR area is reported
lef_gds.obs_cover   every other li1 and met1 shape of the GDS lies under LEF OBS
lef_gds.obs_extra   no LEF OBS lies where the GDS has no shape on that layer
abutment.placement  the cell is one row high, so that it can be placed in every
                    junction; a cell that is not takes this finding and is left out of
                    every pair
pin_access.landing  every signal pin takes a legal first via somewhere
==================  ==================================================================

The abutment check places every ordered pair of cells side by side, each
in flip N or FN, and judges the junction in two stages. Each side edge of
each cell is first reduced to a distance profile: for every layer and every
5 nm of y, how far its nearest shape lies from the edge. A pair whose
distances add up to each rule at every y, with each stretch widened by the
rule distance, is clean without geometry. For poly.7 and poly.8 a pair is
passed on wherever one cell's poly or diffusion meets the other's, because a
neighbour's shapes anywhere else can only lengthen what a gate already has
past its edges. Shapes that both cells carry across the seam are taken to
merge there, so a shape that one cell carries past the seam where the other
has nothing on it is held to the spacing rule against the other cell's shapes
at every height near it, and a shape that lies wholly past the seam always
goes to the Region stage. The rest go to our own klayout.db
rule set (otlibcheck/rules/sky130.toml, each value with the kit rule it comes
from) on the shapes within 1.27 um of the seam: spacing, width and notch of
every front-end and first-metal layer, lvtn to a gate and to pfet diffusion,
n+ diffusion to nwell (difftap.9), a diffusion contact to a gate (licon.11),
the diffusion and poly that a gate needs past its edges (poly.7, poly.8),
field poly to diffusion (poly.4, where poly may touch a diffusion only along
a gate edge), implant enclosure of diffusion, and shorts between the two
cells' nets. Each cell forms its n+ diffusion before the merge, so a
neighbour's nwell that covers a whole n+ diffusion is flagged at 0 um rather
than taking the diffusion away. A marker that either cell shows on its own is
the cell's own DRC matter and is left out, including one whose two edges lie
on one line. Junctions across a shared rail are settled once per cell by the
template's half-rule margins from the top and bottom edges, and a cell that
breaks one is checked against every cell at every site offset. On
sky130_fd_sc_hd the distance stage cleared all but 0.47% of 739,600 pairs
(Agreement of the abutment check with Magic and KLayout, section Benchmark on
sky130_fd_sc_hd).

The wells check holds each cell to the template's bands and ties: the nwell
overhangs both side edges by the same 0.19 um and reaches the top, nsdm and
psdm meet exactly at y_w at both side edges, tap_1's islands keep 0.38 um from
y_w and the row edges, diffusion, npc and lvtn keep their edge margins, an
lvt gate lies 0.415 um from any regular gate along a diffusion, tap_1's ties
reach their rails, and every diffusion lies within the latch-up reach of a
tie when taps stand at the template's pitch. The tap is the cell whose LEF
class is CORE WELLTAP. Each nwell finding measures how far the drawn well lies
from its band. An nwell whose top edge is 5 nm low leaves the band uncovered
by 5 nm and also has no overhang over those 5 nm, and the finding reports the
5 nm gap, because a missing overhang counts only where the cell's own band
reaches the edge.

The pin_access check asks of every signal pin whether a first via can land
on it as OpenROAD's pin access would place one. It tries the via above each
routing layer that the pin has shapes on, as the technology LEF defines it:
an mcon on li1, the via to met2 on met1, and so on up to via4 on met4. On each
rectangle of the pin the via is tried at every track, half-track and the
centre, and at the enclosure points wherever the via's shape on the pin's
layer fits the rectangle. The tracks of li1, met1 and met2 are the
template's, and those of the layers above come from the technology LEF.

A landing is legal when the cut keeps its spacing from every other cut (ct.2
for an mcon), both pads keep theirs from every other shape of their layer
(m1.2 on met1), and both pads stay inside the cell. The other shapes are the
LEF's obstructions, the other pins and the rails, and the drawn shapes of the
GDS, including the rail mcons that the LEF leaves out. An mcon has no li1
enclosure, so its cut must lie inside an li1 pin. A via with an enclosure
brings its own metal on the pin's layer, and that metal may reach past the
pin. The router does this: in the pin-access study it lands the via to met2
on 0.14 um met1 straps, with the via's met1 0.06 um past each side. Only the
part beyond the pin is held to the layer's spacing, because the part within
the pin is the pin's own shape, and the router takes that as drawn. The met1
pad of an mcon may lie off the met1 track, because the router lands there too
and jogs. On tracks 1 and 10 it must take its long enclosure along x.

The drawn shapes are read on the template's GDS layers. The layers table of
otl12t's template names via, met2 and every layer up to met5 beside li1,
mcon and met1, so that one table gives the audit every GDS layer it reads. A
library whose template lacks the GDS layer of a via it needs is an input
error naming the key. The rule set has a layers table too, but it holds only
the layers that the abutment rules use.

A pin that no via can land on is reported as not judged, with the reason.
Such a pin lies only on the top routing layer (met5), on a layer that is no
routing layer, or on a layer that the technology LEF does not have. Any other
finding names the pin, how many landings were tried, the best three and what
stopped each, and any layer of the pin that was not judged. The agreement
document, in its section Pin access, measures the check against OpenROAD's
detailed router.

The landing rule is where a pin moved off its track is caught. A pin moved
5 nm along x can still take an mcon on the router's track, so whether it can
be reached is a question for a pin-access check, but the pin is no longer
where the template puts it. KLayout's LEF reader puts each LEF label at the
centre of a pin shape, so LEF labels are not held to the grid.

Planted faults
--------------

Each fault sits just past its limit. The tests apply the same edit to copies
of the built views, with a twin just inside the limit that must pass, and
signoff's faults check plants each in a copy of the project and runs the
audit there.

====================  =============================================  ===================
fault                 edit                                           flagged by
====================  =============================================  ===================
pin_off_track_x       pin A of xor2_1 moved 5 nm in x                grid.landing
pin_off_track_y       pin A of xor2_1 moved 5 nm in y                grid.landing
wider_cell            inv_1 drawn 1.385 um wide                      grid.width
well_edge             inv_1's nwell 5 nm short at its right edge     wells.nwell_band
trimmed_obstruction   one li1 OBS rectangle of xor2_1 5 nm shorter   lef_gds.obs_cover
====================  =============================================  ===================

The generator refuses pin A moved in y, because its 0.17 um bar would no
longer hold a whole mcon on the track point. That fault is therefore a script,
tests/faults/pin_off_track_y.py, which builds the cell and then moves the pin
in the built GDS and LEF. The others are patches on the generators.

Reports
-------

The text report has one row for each cell and each rule of the checks that
ran, with the count of findings, the worst value against its limit, or
"clean". A rule that a check does not run on a cell reads "n/a", with the
reason in the note column, and is never shown as clean. The findings follow,
one a line. The JSON file holds the same (a ``not_applicable`` entry in the
cell's summary row, and a list of every n/a row with its reason), and the
marker database has one category per check, a subcategory per rule and an
item per finding, placed on its cell, so that KLayout's marker browser steps
through them on the layout. An n/a row is an item of its own there, tagged
"n/a" and holding the reason.

==================  ==========================  ==================================
rule                n/a on                      reason
==================  ==========================  ==================================
wells.tap_edge      every cell but the taps     tap islands are checked on tap
                                                cells only
wells.tie           every cell but the taps     ties are checked on tap cells only
wells.reach         the taps                    the reach is measured from them
every wells rule    a cell too low to hold y_w  the bands cannot be placed
grid.landing        a cell with no signal pin   nothing to land on
                    on the pin layer
pin_access.landing  a cell with no signal pin   nothing to land on
abutment rules but  a cell that is not one row  it was placed in no junction
placement           high
==================  ==========================  ==================================

A check says which rules it leaves out through a ``not_applicable(library)``
function beside its ``run``, returning one record for each cell and rule. The
audit refuses a check that reports findings of a rule on a cell where it says
the rule did not run.
