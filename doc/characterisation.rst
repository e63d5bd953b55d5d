Characterisation
================

Our characteriser (library/char, run as ``python3 -m library.char``) writes
one NLDM Liberty file for each locked corner, lib/otl12t__CORNER.lib. It
simulates the very netlists that ``signoff extract`` writes
(build/extracted/CELL.spice, C-only), with the kit's combined sky130 models,
so that signoff's arcs check re-simulates the same circuit that we measured.
The Liberty files are committed, and signoff's rebuilt check holds them equal
to the ones that CI builds.

==============  =======  =====  ======  =============  ==========================
corner          process  VDD    temp    resistors and  role
                                        capacitors
==============  =======  =====  ======  =============  ==========================
tt_025C_1v80    tt       1.80   25 C    typical        typical
ss_100C_1v60    ss       1.60   100 C   high           slow, hot
ss_n40C_1v60    ss       1.60   -40 C   high           slow, cold
==============  =======  =====  ======  =============  ==========================

How a cell is simulated
-----------------------

One ngspice deck covers one cell at one corner. It holds a few copies of the
cell, which we call lanes, each with its own VPWR, VPB, VGND and VNB sources,
its own input sources and its own load. The deck first takes a DC operating
point with every lane in one input state, for the leakage. It then runs one
transient for each table point, and between runs ``alter`` sets each lane's
input ramp and load. In a timing run each lane is one side state of one arc,
so xor2_1 uses eight lanes (two inputs, two side states, two edges) and 25
transients. Further runs measure the input charge of every input edge and,
for gt1_1, the energy of the input edges that leave the output where it is.
A run holds at most eight lanes and a longer list is split over several runs,
because every lane takes every time point of the others. In the review of the
characteriser, a probe of a two-level stand-in for xor3_1 with 24 lanes in one
transient took 290 s (the Design review, section Review of the characteriser).
That probe's deck is not in the repository, so the figure cannot be rerun, and
the time of a real three-input deck will be measured when xor3_1 is drawn.

We first tried the plan's layout, with every table point as a copy in one
transient, which for xor2_1 was 212 copies. Every copy is then evaluated at
every time point of the others, and every ``meas`` command scans the whole
run, so the layout was dropped for its run time. That trial deck is not in the
repository, and its time and its agreement with the lanes were not recorded
with a command and a commit, so we give no figure for it. With lanes,
xor2_1's deck at tt takes 8.6 s of ngspice, and conb_1's deck, which loads the
models and takes one operating point, takes 0.3 s (``python3 -m library.char
--corner tt_025C_1v80 --cell CELL --jobs 1`` on commit f4fde29). Loading the
models with the kit's continuous files is therefore cheap, and the count of
starts is no longer what limits us.

Each ngspice run has its own folder (build/char/CORNER/CELL) and one thread,
and a process pool runs as many decks at once as there are cores (``--jobs``).
Measurements are made in Python from ``wrdata`` files, with the crossings
interpolated linearly between time points. Options are those of signoff's arcs
decks (``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``) and gmin
1e-18 S, with an explicit maximum step of 50 ps and 8 ns of settling after the
slowest ramp.
Every output must end within 1% of its rail, or the run fails.

What the tables mean
--------------------

================================  ============================================================
entry                             definition
================================  ============================================================
delay                             50% of the input to 50% of the output, last crossing
transition                        20% to 80% of the output, last crossings
driver                            straight ramp, rail to rail in slew / 0.6
input state before the edge       held from its DC operating point
side states                       the slowest that the ``when`` allows, with its transition
internal energy                   VPWR and VPB charge past the standing current, times VDD,
                                  less CV2/2 of the load, mean over the side states
pin capacitance                   input charge over the swing, 50 ps edge, lightest load,
                                  largest over the side states
leakage                           all sources at the DC operating point, gmin 1e-18 S;
                                  a state under 0.1 fW is written as 0
================================  ============================================================

Slews are 0.01, 0.04, 0.15, 0.5 and 1.5 ns, capped at the library's
max_transition of 1.5 ns. Loads are five geometric steps from 0.5 fF to each
cell's max_capacitance. An arc whose output differs in sense with the side
state (xor2_1) gets one timing group for each sense, with a ``when`` and an
``sdf_cond``. The others get one unconditional group. Both keep the arc's
unateness for the timer.

Energy is split so that a rise and a fall together give the internal energy
of the pair. The rise table therefore holds CV2/2 of the load and the fall
table a negative value of about the same size, as the kit's own tables do.

Gmin
----

A pass node that an SPL cell holds high is carried only by subthreshold
current, so ngspice's gmin, the conductance that it puts across every
junction, sets the node's level, and that level sets the leakage of the output
pfet and the start of the next edge. Every operating point and transient of the
characteriser therefore runs at gmin 1e-18 S, and signoff's decks run at the
same value (``[spice] options`` in signoff/otl12t.toml, held equal to the
characteriser's by tests/test_char.py). The table gives the !A&!B state at
ss_n40C_1v60, where the pass node is high and the currents are smallest. It is
printed by ``pytest -s
tests/test_char_checks.py::test_leakage_does_not_move_with_gmin`` at commit
918622b.

==========  ==============  ==============================
gmin (S)    xor2_1 !A&!B    gt1_1 !A&!B
==========  ==============  ==============================
1e-12       196.2 pW        195.8 pW
1e-15       3.636 pW        3.006 pW
1e-17       1.164 pW        0.3826 pW
1e-18       1.138 pW        0.4558 pW
1e-19       1.129 pW        does not converge
==========  ==============  ==============================

The test requires that xor2_1's figure move by less than 5% from 1e-18 S to
1e-19 S (0.8% today), and tests/test_char_checks.py::
test_cold_leakage_is_the_gmin_free_figure holds its ss_n40C_1v60
cell_leakage_power (0.916 pW) within 10% of the mean of the four states at
1e-19 S (0.912 pW). The Liberty files of f4fde29 took leakage at 1e-15 S and
gave xor2_1 2.17 pW and gt1_1 2.68 pW at ss_n40C_1v60. At tt only gt1_1's
!A&!B state (38.05 pW before, 25.12 pW now) and !A&B state (542.3 pW before,
529.3 pW now) moved by more than 2%, and no state moved by that much at
ss_100C_1v60.

gt1_1's operating point at ss_n40C_1v60 does not converge at 1e-19 S, so its
!A&!B figure cannot be held against a smaller gmin. The same test prints its
pass node at 1.4577 V at 1e-17 S and 1.5032 V at 1e-18 S, and the state
moves by 19% between the two. As the node nears VDD the output pfet's
subthreshold current falls but its drain leakage rises, so this one state is
known to about 20% and no better. It is the smallest of the cell's four
states, and the cell's mean is 0.766 pW.

ngspice steps gmin and then the sources when an operating point does not
converge at once, and as a last resort it runs a transient and reports its end
as the operating point. That end is not a DC solution, because the pass node
has had no time to creep. The characteriser and the benches therefore stop
with "the operating point did not converge at gmin 1e-18" whenever a stepping
failure is not followed by a completed step (library/spice.py,
tests/test_spice.py). A state whose leakage lies within 0.1 fW of zero is
written as 0, because the operating point's currents carry noise of that
order. conb_1, which has no current path, reads -9.4e-18 W at tt.

Raising gmin from the default 1e-12 S to 1e-18 S in the transients moved the
tables too, because each edge starts from the operating point. A state that
holds a pass node high now starts with the node higher (xor2_1 !A&!B at
ss_n40C_1v60: 1.3904 V against 1.1627 V in the gmin test above), so an edge that pulls it low is
slower. Between the committed Liberty files of f4fde29 and of 918622b,
cell_rise moved by up to 6.7% at tt (260.3 ps to 277.8 ps), 1.4% at
ss_100C_1v60 and 9.5% at ss_n40C_1v60 (276.7 ps to 303.0 ps), and cell_fall
by less than 0.1%.

max_capacitance
---------------

Every output transition in the tables must lie within max_transition, and the
characteriser stops with an error when one does not. The SPL cells meet it only
up to 11 fF. At ss_n40C_1v60 the lvt pass device lifts X slowly towards VDD
minus its threshold, so the output inverter's nfet turns on weakly and Y falls
slowly. With xor2_1's max_capacitance set to 0.030 pF and then 0.012 pF in a
copy of library/char/cells.toml, ``python3 -m library.char --corner
ss_n40C_1v60 --cell otl12t__xor2_1 --cells-file COPY`` on commit f4fde29 stops
on this limit, and reports the A to Y fall transition from a 10 ps input as
2.708 ns at 30 fF and 1.517 ns at 12 fF. inv_1 reaches 60 fF, where its slowest
transition is 0.862 ns at ss_n40C_1v60, and the SPL cells' slowest at 11 fF are
1.463 ns (xor2_1) and 1.436 ns (gt1_1), from the committed Liberty files of
5d9bd25 (moving to gmin 1e-18 S changed none of the three).

==============  ================  ==============================
cell            max_capacitance   what limits it
==============  ================  ==============================
otl12t__inv_1   0.060 pF          chosen, 0.86 ns at ss_n40C_1v60
otl12t__xor2_1  0.011 pF          Y fall at ss_n40C_1v60
otl12t__gt1_1   0.011 pF          Y fall at ss_n40C_1v60
otl12t__buf_2   0.220 pF          Y rise at ss_n40C_1v60
==============  ================  ==============================

buf_2's rise transition at 0.220 pF and ss_n40C_1v60 is 1.447 ns in the
committed Liberty of commit 4b14952.

otl12t__conb_1 has no arcs, so its outputs have no max_capacitance and only
its leakage is simulated. otl12t__tap_1, otl12t__fill_1 and otl12t__fill_2
have no signal pin and stay out of the Liberty files, as the kit's taps and
fills do. The characteriser takes the cells that have functions in the cell
registry, and the table settings from library/char/settings.toml.

Hold time
---------

Signoff's arcs decks start every state of a combinational cell from its DC
operating point, so our tables do the same, and the header says so. The
pass node of an SPL cell creeps up for microseconds after an edge, so a state
that was entered a short time before the edge gives another delay.
``python3 -m library.char.hold`` measures one table point of xor2_1 (A falls
from A = B = 1, 40 ps, 1.083 fF) from DC and 2 ns and 20 ns after the state
was entered by either input. These are the figures that ``python3 -m
library.char.hold --corner CORNER`` printed on commit 5d9bd25.

==============  =========  ===================  ====================
corner          from DC    after 2 ns           after 20 ns
==============  =========  ===================  ====================
tt_025C_1v80    161.16 ps  152.41 ps (-8.75)    154.59 ps (-6.57)
ss_100C_1v60    236.21 ps  219.95 ps (-16.26)   225.05 ps (-11.17)
ss_n40C_1v60    261.21 ps  242.56 ps (-18.64)   246.28 ps (-14.93)
==============  =========  ===================  ====================

Entering the state by A or by B changes these figures by less than 0.1 ps. This
arc is not the worst one. xor2_1 has four arcs whose state holds the pass node
high: A or B falling from A = B = 1, and A or B rising from A = B = 0. The same
study on each of them, with holds of 1, 2 and 20 ns, gave the largest
shortening below, with the arc that gave it, taking the faster of the two
entering inputs (``python3 -m library.char.hold --corner CORNER --state A=0,B=0
--moving B --hold 1 --hold 2 --hold 20``, and likewise for the other three
arcs, on commit 5d9bd25).

==============  ==================  ==================  ==================
corner          after 1 ns          after 2 ns          after 20 ns
==============  ==================  ==================  ==================
tt_025C_1v80    11.3% (B rise)      10.4% (B rise)      7.9% (B rise)
ss_100C_1v60    13.8% (B rise)      12.4% (B rise)      8.6% (B rise)
ss_n40C_1v60    20.5% (B fall)      12.9% (B rise)      10.6% (B rise)
==============  ==================  ==================  ==================

B rising from A = B = 0 at ss_100C_1v60 takes 126.04 ps from DC and 110.47 ps
after 2 ns. B falling from A = B = 1 at ss_n40C_1v60 takes 189.69 ps from DC
and 150.74 ps 1 ns after A entered the state, but 156.72 ps when B entered
it, so at the shortest hold the entering input moves the delay by 6.0 ps.

Since the tables start from the operating point at gmin 1e-18 S, a pass node
held high starts where it would settle after an indefinitely long hold, and
every finite hold in the study gives a shorter delay. Under their
straight-ramp driver the tables are therefore the slow side of the hold
spread. They do not bound a path. Driven by a real cell, whose edge nears the
rail more slowly than the ramp, an arc in which B rises and takes X high (B to
Y fall in xor2_1 and gt1_1) is slower than its table entry. Holds longer than
1 us cannot be measured this way yet: after 1 us the A fall at ss_n40C_1v60
takes 253.08 ps, but after
10 us it takes 250.52 ps and after 100 us 152.54 ps (``python3 -m
library.char.hold --corner ss_n40C_1v60 --hold 1000 --hold 10000`` and
``--hold 2 --hold 1000 --hold 100000`` on commit 5d9bd25), which does not
approach the DC figure as the node should. That is not understood, and the
spread of every SPL arc stays open as its own item (models:hold_spread in
signoff/pending), to be published as early and late derates.

tests/test_char_checks.py runs the study at tt, prints it, and requires that
the DC lane equals the Liberty entry within 1% and that the characteriser's
deck holds every moving input at its start level from the operating point to
the edge, with no ``uic``, ``.ic`` or ``.nodeset``.

Checks against a second simulation
----------------------------------

These run in tests/test_char_checks.py at tt on the committed Liberty file.
The figures are those that ``python3 -m pytest -s tests/test_char_checks.py``
printed on commit 5d9bd25.

=======================================  ==============  ==============  =========
figure                                   Liberty         second figure   bound
=======================================  ==============  ==============  =========
xor2_1 leakage, A&!B                     0.5082 nW       0.5082 nW       3%
xor2_1 B-Y when A, fall delay            165.96 ps       165.94 ps       3%
xor2_1 B-Y when A, fall transition       57.22 ps        57.30 ps        3%
inv_1 A capacitance                      2.659 fF        2.548 fF        25%
=======================================  ==============  ==============  =========

The leakage is compared with the mean power over 9 to 10 us of a 10 us
transient that enters the state by an edge of A. The delay and transition
come from a deck of one copy with ngspice's own ``.meas``, at 150 ps and
2.345 fF. The capacitance is a hand calculation on the extracted netlist: two
thirds of the oxide capacitance over each drawn gate (toxe 4.148 nm for the
nfet, 4.23 nm for the pfet), the overlap capacitance of the model cards with
the drain side doubled, because the output swings against the input, and the
extracted wiring, with the capacitance to Y doubled for the same reason.

The A&B state of xor2_1 does not settle in 10 us. Its pass node is high and
still creeping, and the same kind of transient gives 6.445 nW against 2.451 nW
at DC in the same run, 2.6 times as much. The Liberty figure is therefore the
floor that the cell reaches after a long hold, as the header states.

The same creep makes a toggling SPL cell draw more than its Liberty power
says, as the next section shows.

Pass-node tail
--------------

After an edge that takes the pass node high, the node keeps creeping towards
VDD for microseconds, and until it gets there the output pfet conducts while
the nfets hold Y low. In xor2_1 at tt the supply current above DC falls from
103 nA at the end of the characteriser's window to 27 nA at 100 ns and 8.3 nA
at 1 us (printed by tests/test_pass_tail.py at 918622b). Liberty internal energy leaves this tail out. The energy of an edge
is integrated only over its window (the ramp and 8 ns), and the current at the
window's end is taken as standing current for the whole window, so both the
rest of the tail and a little of the window are missed.

The pass_tail bench (``python3 -m library.benches.pass_tail CELL``, a
signoff command bench) gives that missed energy as a figure of its own. For
every edge that takes X high it runs the cell for 1 us with a 10 ps input and
0.5 fF, the point where signoff checks the energy, beside a copy held in the
state after the edge for the DC current. The figure is the supply energy
above DC from the window's end to 1 us after the edge, plus the window's
standing share, VDD times the current above DC at the window's end times the
window. The spec rows xor2_1_tail and gt1_1_tail hold the largest edge of each
cell to 60 fJ, a bound that the project set about 10% over the largest figure
of the first run, so that a tail that grows is seen. These are the figures of
``signoff run signoff/otl12t.toml`` at commit 918622b.

==============  =============  =============  =============
cell            tt_025C_1v80   ss_100C_1v60   ss_n40C_1v60
==============  =============  =============  =============
otl12t__xor2_1  29.66 fJ       51.07 fJ       2.80 fJ
otl12t__gt1_1   30.48 fJ       55.26 fJ       2.76 fJ
==============  =============  =============  =============

The window's share is 1.59 fJ of xor2_1's 29.66 fJ at tt (the bench's
window_high_a_rise_b1 in the same signoff run). The tail is largest
hot, where the pfet conducts most, and small cold, where it barely conducts.
It is more than half of the 47.68 fJ that the Liberty gives for a rise and
fall of A at the same point (signoff's arcs item otl12t__xor2_1/tt_025C_1v80/
energy/Y in that run), so a block that toggles an SPL cell slowly draws
well above its Liberty power.

tests/test_pass_tail.py runs the bench at tt and compares it with a hand
integration of the same current. The current above DC is read at the window's
end and at 20, 50, 100, 200, 500 and 1000 ns after the edge, taken as a power
law of time between those points and integrated in closed form. That gives
29.41 fJ against the bench's 29.66 fJ for A rising with B = 1. tests/test_char_checks.py toggles A with B = 1, each level held
1 us, and ngspice gives 81.85 fJ a period. The Liberty's internal energy, CV2
and DC leakage give 52.76 fJ, 1.55 times too little (test_toggling_power, kept
as a listed miss), and the same plus the bench's tail gives 82.42 fJ, within
0.7% (test_toggling_power_with_the_tail, bound 5%).

NLDM internal power has no term for energy that arrives microseconds after the
edge. Folding the tail into the rise energy would make it disagree with what
signoff's energy check measures over its own window, so the Liberty files
leave it out and models:toggle_power stays open in signoff/pending. A block's
power analysis must add the tail once for every edge that takes a pass node
high.

Signoff's arcs check re-simulates one grid point of every arc, the three
leakage states it picks, the pin capacitances and the energies. All of them
pass at the three corners.

Run time
--------

The specification asks that CI ends within 60 minutes. Of that, we gave
characterisation 12 minutes on 2 cores for twelve cells at three corners, a
share that the project chose, which is about 5 minutes for these five. On this
machine, ``taskset -c 0,1 python3 -m library.char --jobs 2`` on commit
5d9bd25 characterised the 12 decks (tap_1 has none) in 25.8 s, with 13.1 to
17.2 s of ngspice per corner. xor2_1 is the longest deck, at 7.2 to 8.8 s. CI
prints the ngspice time of each corner in the char stage.

Verilog delays
--------------

``python3 -m library.char.specify`` fills each cell's ``specify`` block from
the typical Liberty file, lib/otl12t__tt_025C_1v80.lib, and the block says
so. Each timing group gives one path, with the cell_rise and cell_fall entries
at the centre of the table (0.15 ns and the middle load). A group with a
``when`` becomes a state-dependent path, for example
``if (B) (A => Y) = (0.2206, 0.1817);`` in xor2_1. The generated models are
committed in library/cells, and signoff's rebuilt check holds them equal to
build/verilog.

Commands
--------

=================  ===============================================================
target             what it does
=================  ===============================================================
``make char``      extract, then write build/lib for every corner
``make liberty``   the same, then copy build/lib over lib/
``make verilog``   write build/verilog from the committed typical Liberty
``make models``    the same, then copy build/verilog over library/cells
=================  ===============================================================
