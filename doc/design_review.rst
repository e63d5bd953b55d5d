Design review
=============

The plan was reviewed before any design work, with nothing in hand but the
specification and the plan. Concrete cases were worked through it with the
kit's numbers and short ngspice and KLayout probes. A second set of cases came
later from a reading of the plan and the specification alone, with nothing
simulated. The specification, the plan and the first three landed cells were
then read again, with short Magic, KLayout and OpenROAD probes. The
characteriser was probed with ngspice at every corner when it landed, the
audit was probed for faults after its repairs, and the plan's review record
gives cases for the second cell group and the second release, found before
any of them was built.

Each finding that held is listed here with its severity, the fix, and the test
or run that covers it. "Not yet covered" means the part is not built, and the
row names the item of signoff/pending that stands for it. The decks of the
review probes are not in the repository, so a figure in a failing case is the
figure that the probe printed, unless the row names a run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - With psdm above y_w and nsdm below in every cell, tap_1's n-tap lies
       under psdm and its p-tap under nsdm, so both ties read as the wrong
       type and VPB floats.
     - high
     - A second edge profile for taps: the implant is swapped in an island
       over each tie, and the island's implant butts the neighbour's band at
       the side edge. Diffusion keeps 0.135 um from side edges.
     - signoff drc and abutment on tap_1 beside every cell (passing in CI).
       The ties are covered by library/benches/tap_ties.py, which reads
       Magic's extraction of the built tap, and tests/test_tap_ties.py,
       which shows it failing with either tie's licon cut. The well_tie
       bench has never produced a value (signoff's extracted tap leaves the
       well pins out), so well_tie is open as a tool row in
       signoff/pending. The audit's wells check holds tap_1's islands and
       bands (tap_edge, implant_band in tests/test_wells.py), and the
       abutment check flags a 5 nm nsdm gap on tap_1 beside inv_1 in both
       orders (tests/test_abutment.py). The abutment study's four violating
       implant_butt cases pass junction() and no reference judges them
       (otlibcheck:abutment_implant_butt in signoff/pending).
   * - DR2
     - PIN shapes taken only from li1 leave VPWR and VGND with no shape, so
       the rails fall into OBS and follow-pins land on an obstruction.
     - high
     - PIN shapes come from the pin purpose on li1 and met1. Rails are
       full-width met1 ports with USE POWER or GROUND and SHAPE ABUTMENT,
       VPB and VNB are well pins.
     - signoff lef on every cell (passing in CI); tests/test_lefwriter.py.
       The routed block (make block) builds its met1 follow-pins on the
       rails, and signoff routed passes its DRC and LVS. The audit's
       lef_gds.pin compares rails too, and tests/test_lef_gds.py shows it
       flagging inv_1 with its VPWR met1 PIN rectangle removed.
   * - DR3
     - In a study window with no tap, Magic's full rules flag nwell.4, LU.2
       and LU.3 around clean pairs.
     - high
     - Each pair under test is flanked by tap_1 and fill, and only markers
       within 1.27 um of the junction under test count.
     - The abutment study flanks every pair with tap_1, and its 18 control
       pairs show no marker in their windows in Magic or the KLayout deck
       (Agreement of the abutment check with Magic and KLayout, section
       Results). The study fails if one does.
   * - DR4
     - Mirrored poly contacts on edge tracks put two npc shapes 0.09 um
       apart (npc.2 asks 0.27 um) while an audit without npc calls the pair
       clean.
     - medium
     - npc joins the abutment rule set, and the template keeps npc
       0.135 um from every edge.
     - The generator refuses npc inside the margin. npc.2 is in the
       abutment rule set, and the study's npc and npc_margin families
       (12 cases, judged by the KLayout deck) agree with it.
   * - DR5
     - A state that holds a pass node high draws 1.7 uA after 1 ns and 9 nA
       at DC, and the next edge is 58 ps after a 2 ns hold but 63 ps from DC.
     - medium
     - Leakage from the DC operating point, and each state held as long as
       in signoff's own decks.
     - Leakage is taken at the DC operating point (gmin 1e-18) and every
       state is held from its DC operating point, as signoff's arcs decks
       hold a combinational cell's states. tests/test_char_checks.py shows
       the characteriser's deck doing so, runs one xor2_1 point from DC and
       after 2 ns and 20 ns holds (161.16, 152.41 and 154.59 ps at tt on
       commit 5d9bd25), and compares the A&!B leakage with a 10 us transient
       (0.5082 nW both). A&B still creeps at 10 us (6.445 nW against
       2.451 nW at DC), which
       the Characterisation document records in its section Checks against
       a second simulation. signoff arcs passes at all three
       corners. The spread over hold times is open as models:hold_spread.
   * - DR6
     - Pin A of xor2_1 moved 5 nm in x fails a check that demands an mcon
       centred on a crossing, while OpenROAD still routes it.
     - high
     - pin_access accepts any legal landing. On-track placement is the grid
       check's rule.
     - The grid check's landing rule flags pin A moved 5 nm in x and in y
       (tests/test_grid.py, and signoff's faults pin_off_track_x and
       pin_off_track_y, both caught in ``signoff run signoff/otl12t.toml --only
       faults`` on commit 4b330d0), and pin_access passes both
       (tests/test_pin_access.py). The pin-access study's 40 off-track cases
       agree with OpenROAD (Agreement of the abutment check with Magic and
       KLayout, part Pin access, section Results).
   * - DR7
     - lvtn 0.10 um above the bottom edge passes side margins alone, and two
       such cells sharing VGND put their lvtn 0.20 um apart (lvtn.2 asks
       0.38 um).
     - medium
     - Every layer but the rails, the n-well and the implant bands keeps
       half its spacing rule from all four edges.
     - The generator refuses a shape inside a margin (tests/test_builder.py);
       signoff abutment, rows above and below (passing in CI). The abutment
       check settles shared-rail junctions by the template's margins once
       per cell and checks a cell that breaks one against every cell at
       every site offset (tests/test_abutment.py, xor2_1 with lvtn 0.1 um
       from its bottom edge). The study's 28 shared-rail cases agree with
       both references.
   * - DR8
     - A gate 5 nm too close to a neighbour's lvtn is clean in both the
       kit's KLayout deck and Magic, which check lvtn differently, and a
       short is a DRC error in neither.
     - medium
     - Each case names its rule and the tools that implement it, and is
       scored only against those. Shorts are scored against Magic's
       extraction.
     - The abutment study lists the references of each family and counts
       the cases each does not judge. Its four disagreements with Magic are
       the lvtn-to-gate cases that Magic measures gate to gate
       (Agreement of the abutment check with Magic and KLayout,
       section Results).
   * - DR9
     - About 60 tables of 7 x 7 points per corner take 20 to 28 minutes on 2
       cores, which with the other stages takes CI past the specification's 60
       minutes.
     - high
     - One deck per cell and corner, 5 x 5 tables, slews capped at
       max_transition, an explicit time step, and every CI stage prints its
       time.
     - Stage times are printed by every CI run, and the char stage prints the
       ngspice time of each corner. Lanes with one transient per table point
       replaced the single transient of every point, whose time was not
       recorded with a run. On 2 cores, ``taskset -c 0,1 python3 -m
       library.char --jobs 2`` on commit f4fde29 characterised the five cells
       at three corners in 32.2 s. The project chose 12 minutes on 2 cores for
       twelve cells as characterisation's share of the specification's 60
       minutes for CI.
   * - DR10
     - 788 of the 854 side profiles of sky130_fd_sc_hd are distinct, so
       hashing leaves about 620,000 junctions for the Region deck.
     - medium
     - A distance stage clears most pairs without geometry.
     - ``python3 studies/bench_abutment.py`` on the clean working tree of
       commit 08480e4 audited the 739,600 ordered side pairs and flips of 430
       sky130_fd_sc_hd cells in 25.6 s on 8 workers, with 3,498 pairs (0.47%)
       at the Region stage (Agreement of the abutment check with Magic and
       KLayout, section Benchmark on sky130_fd_sc_hd). tests/test_abutment.py
       runs 900 edited pairs through both stages and finds no pair that the
       distance stage clears and the Region stage flags.
   * - DR11
     - At ss, 1.6 V and -40 C the MT pass node reaches only 0.85 V after
       1 ns, a margin of 0.13 V against 0.21 V at 100 C.
     - medium
     - ss_n40C_1v60 is a locked corner beside ss_100C_1v60, and each SPL
       cell states its margin against the 10% output input level.
     - The corner is in the locked limits and every bench row runs at it.
       The pass_swing rows of xor2_1 and gt1_1 hold swing, trip point and
       margin at all three corners (signoff spec, printed by ``make test``).
       signoff's liberty, logic and arcs pass at ss_n40C_1v60 with our
       Liberty. The slow Y fall there limits the SPL cells' max_capacitance
       to 11 fF (the Characterisation document, section max_capacitance).

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - li1 ends 0.05 um from the edge in the left cell with its top at
       y = 1.000, and starts 0.05 um from the edge in the right cell with its
       bottom at y = 1.050. Each y stretch has li1 on one side only, so the
       summed distances pass, while the true corner distance is 0.112 um
       against li.3's 0.17 um. lvtn in one cell against a regular gate in the
       other is lost the same way.
     - high
     - Each profile stretch is extended in y by the rule distance before the
       sums, and every pair of layers that has a rule is compared. Failing
       pairs go to the Region deck.
     - The profile stage widens each stretch by the rule distance before the
       sums.
       tests/test_abutment.py::test_profile_stage_never_clears_a_flagged_pair
       runs every pair of its edited cells through both stages and finds no
       pair that the profiles clear and the Region stage flags. Run on a copy
       with the widening taken out, it failed on 12 pairs, each an npc shape
       past the seam against a neighbour's npc at another height. Its edited
       cells also put lvtn in one cell beside a gate in the other. In the
       abutment study all 10 cases of the li1_corner family (li1 corner to
       corner at a slant) agree with Magic and the KLayout deck (Agreement of
       the abutment check with Magic and KLayout, section Results), but the
       study judges each junction by the Region stage alone.
   * - S2
     - Liberty taken after signoff's hold time says 58 ps for an arc that
       takes about 63 ps after a long quiet state, 8.6% late.
     - medium
     - Measure each SPL arc from DC and after the shortest hold, limit the
       spread in [[spec]] rows, and publish late and early derates for
       block STA.
     - Not yet covered (models:hold_spread in signoff/pending).
   * - S3
     - A li1 pin 0.33 by 0.17 um centred on a met1 track, moved 5 nm in y,
       has no on-track landing, yet OpenROAD lands at the pin's centre.
     - high
     - pin_access also tries the half-track, shape-centre and enclosure
       points that OpenROAD uses, with the same spacing checks.
     - tests/test_pin_access.py::test_pin_off_track_in_y_lands (pin A of xor2_1
       moved 5 nm in y lands 5 nm off its met1 track) and
       test_pin_between_met1_tracks_lands (inv_1's A between two met1 tracks
       lands at its centre). The pin-access study's 40 offtrack cases agree
       with OpenROAD (Agreement of the abutment check with Magic and KLayout,
       part Pin access, section Results).
   * - S4
     - A vertical pin 0.17 by 0.33 um moved 5 nm in y still covers the
       mcon square at its crossing, so a landing-based grid check passes it.
     - high
     - The pin's label marks its landing. The label must sit on a track
       crossing and the 0.17 um square around it inside the pin, which the
       generator enforces. The grid check tests the label against both
       tracks, and a planted fault moves a pin in y as well as in x.
     - Template and generator: tests/test_builder.py and tests/test_cells.py.
       The grid check's landing rule:
       tests/test_grid.py::test_pin_off_track_fault flags pin A of xor2_1 moved
       5 nm in x or in y, and passes it moved a whole track or site. signoff's
       faults pin_off_track_x and pin_off_track_y are caught in ``signoff run
       signoff/otl12t.toml --only faults`` on commit 4b330d0.
   * - S5
     - A met1 OBS rectangle over pin A, added to the LEF alone, passes every
       planned check, and OpenROAD cannot reach the pin.
     - high
     - pin_access tests its landings against the LEF obstructions too, and
       lef_gds reports OBS area with no GDS shape under it.
     - tests/test_pin_access.py::test_pin_under_an_oversized_obstruction (a
       met1 OBS over inv_1's pin A, added to the LEF alone, stops every landing
       on m1.2) and tests/test_lef_gds.py::test_met1_obstruction_with_no_met1
       (lef_gds.obs_extra reports a met1 OBS with no met1 under it in the GDS).
       The pin-access study's crowd_met1 family puts met1 beside a pin's
       landing and agrees with OpenROAD (Agreement of the abutment check with
       Magic and KLayout, part Pin access, section Results).

Review of the first landed cells
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An lvt gate at x = 0.29 to 0.44 um and a regular gate at 0.80 to
       0.95 um on one n diffusion, lvtn 0.18 um around the lvt gate and
       0.18 um from the regular gate. Magic's drc(full) reports lvtn.3b
       (0.415 um in the source/drain direction, any non-lvt FET), while the
       kit's KLayout deck passes it. The template allowed 0.36 um.
     - high
     - The template gives 0.415 um from an lvt gate to any regular gate
       along the diffusion, so lvtn keeps 0.235 um from a regular gate in
       that direction. ``mos_strip``, and the ``pass_stack`` strip that
       holds an SPL cell's pass devices with its inverter nfets, refuses a
       strip that breaks it.
     - tests/test_pcells.py (0.410 um refused and 0.415 um drawn, both orders)
       and tests/test_template.py (0.41 refused). A Magic probe while the rule
       was set, described in The otl12t row template, section Low-Vt implant.
       The wells check holds the distance in every cell (wells.lvtn).
       tests/test_wells.py::test_lvt_gate_distance_5nm_short flags 0.41 um in
       xor2_1, and test_lvt_gate_distance_as_built_is_at_the_limit passes the
       cell as built at 0.415 um and flags it against 0.416 um. The abutment
       rule set holds lvtn.3b in the form of the kit's lydrc deck, lvtn
       0.235 um from pfet diffusion, and
       tests/test_abutment.py::test_rule_set_names_the_kit_rules reads its
       value. No test places a junction against it and no study case judged by
       Magic alone measures it, which is not yet covered
       (otlibcheck:abutment_lvtn_3b in signoff/pending).
   * - R2
     - No LEF of ours had ANTENNAGATEAREA or ANTENNADIFFAREA, so OpenROAD's
       check_antennas passes any route and repair_antennas never acts.
       signoff does not run antenna rules.
     - high
     - The LEF writer derives the gate area and the diffusion area of each
       signal pin's net from the GDS and writes both with the pin's layer.
       An input that reaches neither is refused.
     - tests/test_lefwriter.py (inv_1 A against the count
       0.15 x (0.65 + 1.0) = 0.2475 um2, no gate area on conb_1's outputs).
       block/flow.tcl runs check_antennas on the routed block and fails on
       any violation (0 in ``make block`` on commit f4fde29).
       tests/test_block_antennas.py repeats it on the block's DEF and shows
       it failing once every gate area of our LEF is cut to 1e-4 of itself,
       so the check reads our data.
   * - R3
     - This table named the well_tie bench as the cover for DR1, but every
       run of that bench gave no value.
     - medium
     - DR1 names the stand-in check and its tests, and says that well_tie
       is open.
     - This table.
   * - R4
     - inv_1's output bar was one mcon wide and centred at x = 0.91 um,
       between the li1 tracks at 0.69 and 1.15 um. OpenROAD landed 15 of
       154 cuts at the half-track x = 0.92 um, 10 nm past the bar, and
       covered them with li1 of its own inside the cell. conb_1's HI and LO
       bars were off track in the same way.
     - medium
     - The bars take a whole mcon at every track and half-track point
       along them, and the generator refuses a pin that does not.
     - tests/test_builder.py (bar ends 5 nm either side of a track point) and
       every cell build. In the block that ``make block`` routed on commit
       f4fde29, the DEF has the 118 mcon vias on li1 and no li1 wire, so the
       router added no li1 inside a cell. No test checks this.
   * - R5
     - OpenROAD's ``tapcell -distance`` is a checkerboard distance.
       ``-distance 14`` left a row end 27.6 um from its first tap.
     - medium
     - The template page says so, and the block's scripts must use
       ``-distance 7`` or tap_1 as the end cap.
     - block/flow.tcl puts tap_1 at both ends of every row as the end cap,
       with ``-distance`` half the template's pitch (14.26 um).
       tests/test_block_taps.py holds every row of the routed block to the
       pitch without its fill, and signoff routed runs Magic's full rules,
       LU.2 and LU.3 among them, on the block (clean in ``signoff run
       signoff/otl12t.toml --only routed`` on commit f4fde29).

Review of the characteriser
---------------------------

The characteriser replaced the plan's single transient of every table point
with lanes and one transient for each point. It was read against the
specification, the plan and the Characterisation document, and probed with
ngspice at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - xor2_1 with A toggling and B = 1, each level held 1 us, draws about
       1.55 times the energy a period that its Liberty internal energy, CV2
       and DC leakage give, because the pass node creeps for microseconds
       after each edge.
     - medium
     - None in NLDM. An energy that held the tail would no longer be what
       signoff's energy check measures. The tail is stated as a figure of
       its own instead (the pass_tail bench and the spec rows xor2_1_tail
       and gt1_1_tail).
     - tests/test_char_checks.py::test_toggling_power, a listed miss (81.85
       against 52.76 fJ at tt, at 918622b), and
       test_toggling_power_with_the_tail (Liberty plus the bench's 29.66 fJ
       tail gives 82.42 fJ). models:toggle_power stays open in
       signoff/pending.
   * - C2
     - The hold study covered one arc. On the four pass-high arcs of xor2_1
       the delay after a 2 ns hold is up to 12.1% shorter than from DC
       (ss_100C_1v60), and 17.1% after 1 ns (ss_n40C_1v60), where the
       entering input moves it by 6 ps.
     - medium
     - The Characterisation document, section Hold time, gives the worst
       figures of every corner. ``python3 -m library.char.hold`` repeated the
       three on commit 4b330d0 (12.1%, 17.1% and 6.0 ps). Since the move to
       gmin 1e-18 the tables start from a higher pass node, and on commit
       5d9bd25 the same runs give 12.4%, 20.5% and 6.0 ps. The spread of
       every arc, at the shortest hold, is part of models:hold_spread.
     - Not yet covered (models:hold_spread in signoff/pending).
   * - C3
     - At ss_n40C_1v60 the DC point at the default gmin leaves the xor2_1
       pass node at 1.163 V, and one left for milliseconds reaches about
       1.3 V. B rising with A = 0 is then 137.2 ps against 129.9 ps in the
       table, so the tables are not the slow bound there.
     - medium
     - Every operating point now runs at gmin 1e-18 in the characteriser and
       in signoff's decks, so the tables start where a node held indefinitely
       would settle (xor2_1's at 1.3904 V in the !A&!B state), and stay
       matched to signoff's decks. A long-hold lane joins models:hold_spread.
     - Partly. Every hold of 1 ns to 1 us in ``python3 -m
       library.char.hold`` on commit 5d9bd25 gives a shorter delay than the
       table. Its lanes past 1 us do not approach the DC figure (10 us and
       100 us at ss_n40C_1v60), which is not understood, so the late bound
       stays open in models:hold_spread.
   * - C4
     - A stand-in xor3 of two xor2_1 with 24 lanes in one transient took
       290 s at tt, against 17 s for xor2_1 with 8, which would take the
       12-cell set close to its 12 minutes on 2 cores.
     - medium
     - A run holds at most eight lanes, and longer lists are split over
       several runs in the same deck.
     - tests/test_char.py::test_runs_hold_at_most_max_lanes. The time of a
       three-input deck is measured when xor3_1 is drawn (cells:xor3_1).
   * - C5
     - Leakage at gmin 1e-15 has not converged where a pass node is high:
       gt1_1 !A&!B reads 0.038 nW against 0.025 nW at 1e-18 (tt, the Liberty
       files of f4fde29 and 918622b), and the
       pass-high states at ss_n40C_1v60 read several times too high.
     - low
     - Every operating point and transient of the characteriser runs at gmin
       1e-18, and signoff's decks are given the same gmin. An operating point
       that ngspice reaches only by its transient fallback stops the run.
     - tests/test_char_checks.py::test_leakage_does_not_move_with_gmin
       (xor2_1 !A&!B at ss_n40C_1v60 moves 0.8% from 1e-18 to 1e-19),
       test_cold_leakage_is_the_gmin_free_figure, tests/test_spice.py and
       tests/test_char.py::test_signoff_simulates_at_the_characteriser_gmin.
       gt1_1's operating point at ss_n40C_1v60 does not converge at 1e-19,
       so its pass-high state is known to about 20%.
   * - C6
     - xor2_1 B's rise capacitance was the mean over side states
       (4.006 fF), while a rising B with A = 0 takes 4.306 fF.
     - low
     - Each pin capacitance is the largest over the side states, and
       capacitance the larger of rise and fall.
     - tests/test_char.py::test_input_capacitance_is_largest_side_state;
       signoff arcs (capacitance items, passing at every corner).
   * - C7
     - Found later. Driven by a cell, B to Y fall (xor2_1, gt1_1) is slower
       than its table entry. Cold fs at 1.6 V has negative swing margin.
     - low
     - Sections Hold time and Pass-node swing narrowed.
     - Not covered.

The same review compared the 50 ps maximum step with a step of 1 to 2 ps,
checked the largest transitions against max_transition, and timed an xor2_1 to
inv_1 chain in OpenSTA against ngspice. The first two have been rerun. With
max_step_ps set to 2 in a copy of library/char/cells.toml, ``python3 -m
library.char --cell otl12t__xor2_1 --cells-file COPY`` on commit f4fde29 moved
no delay of xor2_1 by more than 0.28 ps at tt_025C_1v80 and 1.74 ps at
ss_n40C_1v60 (on a delay of 2.31 ns), and no transition by more than 1.06 ps,
while its deck took 67 s of ngspice at tt against 8.6 s. The largest
transitions in the tables, 1.463 ns for xor2_1 and 1.436 ns for gt1_1 at
ss_n40C_1v60 (``python3 -m library.char`` on commit f4fde29), stay within
max_transition. The deck of the chain probe is not in the repository and was
not rerun, so its figures are not given.

Probe of the repaired audit
---------------------------

After the audit repairs (difftap.9, licon.11, poly.7 and poly.8 at a junction,
met1 strap landings, wrong-height cells, unreadable input, and n/a rows), the
repaired checks were probed for faults with edited copies of our cells. Each
claim about DRC rests on a run of Magic (drc style full) and the kit's KLayout
deck on the abutted pair with tap_1 flanks. Every fault was fixed, and its case
is a test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - inv_1 with an n+ diffusion at (0.91, 1.5; 1.21, 1.85) beside gt1_1
       whose added nwell (-0.6, 1.4; 0.24, 2.21) covers all of it. The
       derived n+ diffusion lost the covered part, so nothing was left to
       measure. Magic reports diff/tap.10.
     - high
     - Each cell forms its n+ diffusion before the merge, so the cover is
       difftap.9 at 0 um.
     - tests/test_abutment.py::test_nwell_over_a_whole_n_diffusion (0 um,
       0.335 um flagged, 0.34 um clean)
   * - P2
     - tap_1 with poly (-0.135, 1.2; 0.2, 1.85) ending on the edge of
       inv_1's added diffusion (1.0, 1.3; 1.245, 1.75) without crossing it.
       poly.4 allowed touching everywhere. Magic reports poly.4.
     - medium
     - poly.4 allows touching only along a gate edge (touching_along in the
       rule set).
     - tests/test_abutment.py::test_poly_butting_a_diffusion_edge, with a
       twin 0.075 um apart
   * - P3
     - tap_1 with npc (0.495, 1.38; 0.765, 1.955), wholly 0.035 um past its
       right edge, in tap_1 N beside tap_1 FN. The profile stage took the
       npc for a shape on the seam and cleared the pair. The KLayout deck
       reports npc.2 at 0.07 um.
     - high
     - A shape wholly past the seam sends its edge to the Region stage.
     - tests/test_abutment.py::test_shapes_wholly_past_the_seam and the npc
       case in test_profile_stage_never_clears_a_flagged_pair
   * - P4
     - inv_1 with an n+ diffusion butting its own nwell at y_w. Its own
       nsd.5a marker has no area, so it was never matched to the cell's own
       fault and was reported at 14 of 28 junctions.
     - low
     - A marker whose two edges lie on one line is held as a box 1 dbu
       around them.
     - tests/test_abutment.py::test_own_fault_on_one_line_stays_the_cell_own
   * - P5
     - tap_1's pin_access.landing read clean, although the cell has no
       signal pin.
     - low
     - pin_access reads n/a on a cell with no signal pin.
     - tests/test_pin_access.py::test_cell_without_signal_pins_is_not_applicable
   * - P6
     - A LEF with ``LAYER`` and ``li7 ;`` on two lines was read without
       complaint. ``LAYER li7`` with ``;`` on the next line counted as a
       definition of li7.
     - medium
     - A layer is defined only by a LAYER block outside a macro that ends
       in END and its name, and a use may run over lines.
     - tests/test_manifest.py::test_lef_layer_that_is_not_defined
   * - P7
     - inv_1's nwell drawn from x = 0.005 was reported as a 0.005 um gap in
       the band, with no word of the 0.195 um missing overhang.
     - medium
     - An nwell that stops short of a side edge has a negative reach, so
       the finding gives 0.195 um and says the nwell stops short.
     - tests/test_wells.py::test_nwell_stops_short_of_a_side_edge
   * - P8
     - A cell 2 um high made the wells check refuse the whole audit as
       unreadable.
     - medium
     - Every wells rule reads n/a on a cell too low to hold y_w, and grid.height
       and abutment.placement report it.
     - tests/test_wells.py::test_cell_too_low_for_y_w and
       test_cell_too_low_for_y_w_in_the_report
   * - P9
     - Template values of 1e300 crashed the grid and wells checks.
     - low
     - The template refuses any number beyond 1e6 (2^31 database units of
       1 nm), naming the key.
     - tests/test_manifest.py::test_template_with_an_unusable_number and
       tests/test_template.py::test_non_finite_length
   * - P10
     - Found while writing the tests for P1: gt1_1 with nwell reaching
       0.6 um past its left edge beside a tap_1 whose nwell is notched makes
       an nwell.2a notch of 0.39 um that the profile stage cleared, because
       shapes that both cells carry past the seam were taken to merge there.
     - high
     - A shape carried past the seam where the other edge has nothing on it
       is held to the spacing rule against the other cell at every height
       within the rule.
     - tests/test_abutment.py::test_profile_stage_and_a_shape_deep_past_the_seam

Review of the plan for the second group and the second release
---------------------------------------------------------------

The plan's review record holds five cases for the parts of the second cell
group and the second release, found by reading them against the specification
and the whole plan, with short ngspice probes on the signed-off xor2_1 netlist
and a search over small pass trees. The plan now
carries each fix. None of these parts is built, so every row is not yet covered
and names the item of signoff/pending that the part will close.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - Split on A1 and B1, gt2_1 needs A0 & !B0 at two of its leaves and eq2_1
       needs A0 = B0, and neither is a single input that can drive a drain.
       Over every pass tree whose drain inputs are constants or single inputs,
       gt2, eq2 and xor4 each take three levels at least, so none fits in two.
     - high
     - gt2_1 and eq2_1 begin with a restored stage (gt1 for A0 & !B0, xnor2 for
       A0 = B0) and end in two pass levels on A1 and B1, and xor4_1 joins two
       restored xor2 stages by a third, so no chain from a drain input to an
       inverter is longer than two devices. Each cell states the swing and
       margin of every pass node that feeds an inverter.
     - Not yet covered (release2:comparator_cells and
       release2:parity_tree_cells in signoff/pending).
   * - N2
     - At tt and 1.0 V, xor2_1's pass node reached 0.53 V 28 ns after the edge,
       against a 10% input level of 0.52 V, and Y never crossed VDD/2. The
       plain variant took 15.7 ns at 1.2 V. A supply sweep that reads a missing
       crossing as a run with no value would fail the study in every CI run.
     - high
     - A cell that does not switch is a measured result: Y stays on the wrong
       side of VDD/2 for a stated window while the pass level at DC lies below
       the trip point. The study reports the lowest supply at which each
       variant still works, and a test requires the plain cell at 1.0 V to be
       reported as not switching.
     - Not yet covered (studies:threshold_comparison in signoff/pending).
   * - N3
     - At ss_n40C_1v60 a second lvt pass level left X at 0.795 V 1 ns after the
       edge, against 0.835 V with one level, and the margin at 0.079 V. xor3_1
       held to xor2_1's rows (swing at least 0.80 V, margin at least 0.08 V)
       would fail both.
     - medium
     - xor3_1 and every other cell with two pass levels state their own swing
       and margin rows, set from a run of the extracted cell, and the bench
       drives every select edge of both levels. Wider second-level devices or
       an lvt output nfet are the levers if the margin is too thin.
     - Not yet covered (cells:xor3_1 in signoff/pending).
   * - N4
     - The regular-Vt input inverters keep leaking in sleep, 0.508 nW each at
       tt. Against an AT xor2 that draws 2.20 nW awake on average, the sleep
       ratio of one cell stays at 0.23 or more averaged over the input states
       and 0.95 in state A = 1, B = 0. The 0.06 to 0.07 of Pass-transistor
       Logic with Low Threshold Voltage NMOS (Table 3) holds for a 32-bit adder
       whose drain-input circuits are shared.
     - medium
     - The bench states the leakage of the pass network and output inverter
       apart from that of the input stage, for every input state awake and
       asleep, and the rows limit the pass network's ratio, set from a run of
       the extracted cell. The drain-input nfets take their sources from the
       cell's own buffered inputs, so every input stays a plain gate load.
     - Not yet covered (release2:sleep_mode_drain_input in signoff/pending).
   * - N5
     - The plan's stage times on 2 cores, with four more cells, the threshold
       study and the kit audit, add up to about 76 minutes, past the
       specification's 60 minutes for CI, although the runs measured so far are
       far shorter than their estimates.
     - medium
     - The plan's table of stage times gains rows for the threshold study and
       the kit audit, ``make kit-audit`` runs within ``make test``, and each
       stage's measured time replaces its estimate when the stage lands.
     - Not yet covered (studies:threshold_comparison,
       release2:audit_sky130_fd_sc_hd and release2:audit_sky130_fd_sc_hdll in
       signoff/pending). Each stage prints its time when it lands.

Review of the cell registry, buf_2, the fill cells and the filled block
------------------------------------------------------------------------

The design of the cell registry, buf_2, fill_1 and fill_2 and the block filled
with them was reviewed before it was built, with only the specification, the
plan and the design in hand. Each case below was shown by a probe in a scratch
project of its own (fills drawn from the description, Magic's own extraction,
ngspice at the three locked corners, OpenROAD on a small block and a make
probe). Cases 3 and 4 were probed on cells drawn from the description, not on
ours.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - signoff's extraction of fill_1 leaves the wells as inner nets that the
       VNB and VPB ports never reach. On it the fill bench reads 0.0697 fF with
       the wells floating, against 0.302 fF tied, and a fill with no nwell reads
       0.0701 fF, so no limit can tell the two apart. The leakage reads 0 on
       every netlist, so rows written as 'tool:' rows would pass and be stale.
     - high
     - signoff takes our own extraction of each fill through its ``extracted``
       key. library/extract_wells.py writes Magic's capacitors with the
       labelled well nodes as the VPB and VNB ports. The capacitance rows have
       a least value that a fill without nwell fails (0.132 fF against 0.18
       fF), and the leakage row says that it catches only a device or a
       resistive path between the rails.
     - signoff's spec and lvs checks on the fills, and
       tests/test_extract_wells.py::test_fill_without_nwell_falls_below_its_row
       and test_tied_capacitance_by_ngspice
   * - R2
     - With one fill bench for both fills, fill_1's rows removed from both
       lists still passed fill_1's logic item on fill_2's rows, and a test
       that holds the two lists equal cannot see it.
     - medium
     - One deck and one bench a fill, each instantiating only its own cell,
       and a test that every stand-in bench has rows of its own cell.
     - tests/test_registry.py::test_every_stand_in_bench_judges_its_own_cell
   * - R3
     - The 0.19 um nwell overhang at each side edge buys nothing in signoff's
       checks and adds 38% to fill_1's tied capacitance.
     - medium
     - No change. The template draws every cell's nwell 0.19 um past both side
       edges so that a one-site cell keeps the 0.84 um nwell width, the audit's
       wells check reads that overhang from the template, and the planted
       well_edge fault (one edge moved 5 nm) is still caught. The fill's
       capacitance rows are set from the cell as drawn.
     - tests/test_wells.py and signoff's faults check (well_edge)
   * - R4
     - A fill with li1 rails and no mcon failed signoff's lef check (a wire
       outside SIZE).
     - medium
     - Our builder draws one mcon a site on each rail of every cell, the fills
       included.
     - signoff's lef check on fill_1 and fill_2
   * - R5
     - With an inv_1-sized first stage, buf_2 reaches a 1.5 ns transition at
       0.229 pF at ss_n40C_1v60 against 0.365 pF at tt, so a max_capacitance
       taken at tt gives a 2.35 ns rise at the cold slow corner.
     - medium
     - buf_2's max_capacitance is 0.220 pF, set at ss_n40C_1v60. The
       characteriser stops when any table transition passes max_transition at
       any corner, so a larger value cannot reach a Liberty file.
     - ``make char`` at every corner (the committed Liberty gives 1.447 ns at
       0.220 pF, ss_n40C_1v60)
   * - R6
     - A registry command that printed names and then failed on a garbled
       entry left make with a partial cell list and exit 0.
     - low
     - The registry reads and checks the whole file before it prints, and the
       Makefile stops on the command's exit status as well as on an empty
       list.
     - tests/test_registry.py::test_makefile_refuses_an_unreadable_registry
   * - R7
     - Fill placed after the power grid had all 600 of its supply pins on no
       net in the database and DEF (872 in the probe's block).
     - low
     - The flow applies the global connections again after fill, prints the
       count of supply pins on no net and stops unless it is 0.
     - tests/test_block_fill.py::test_block_is_clean
   * - R8
     - Routed with no lowest routing layer, OpenROAD put signal wires on li1,
       and an li1 wire on track 0 in a gap would touch the li1 rail of the fill
       placed there later.
     - low
     - No change needed. The flow routes signals on met1 to met4 only
       (set_routing_layers), and signoff's routed check runs DRC and LVS on
       the filled block.
     - signoff's routed check
