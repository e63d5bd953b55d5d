# Pin-access study case families (python3 -m studies.pin_access draws them into build/cases/pin_access).
#
# Each family draws count cases from its own seed, alternately at `clean`
# (just inside its limit) and at `violating` (5 nm outside). Lengths are in um.
# A case is a copy of one study cell with one signal pin edited in its GDS and
# its LEF. The cell and the pin are drawn from the family's cells.

[study]
cells = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
tap = "otl12t__tap_1"
prefix = "pa_"
# empty sites between neighbouring cells of the block, and sites in a row
spacing = 6
row_sites = 200
# a detailed-route marker counts for a pin when it lies this close to the pin's shapes
window = 0.3

# The kit's rules that the edits are drawn against: mcon size (ct.1), met1
# enclosure of mcon on its short and long sides (m1.4, m1.5), met1 spacing
# (m1.2) and li1 spacing (li.3). li1 enclosure of mcon is zero.
[rules]
mcon = 0.17
met1_enclosure = [0.03, 0.06]
met1_spacing = 0.14
li1_spacing = 0.17
# the via to met2 (via.1a) and its met1 enclosure on the short and long sides (via.4a, via.5a)
via = 0.15
via_met1_enclosure = [0.055, 0.085]

# The pin cut to one landing column or row on its own track, 0.17 um (an mcon
# fits) or 0.165 um wide.
[[family]]
name = "narrow"
kind = "narrow"
clean = 0.17
violating = 0.165
count = 40
seed = 3101

# The landing column moved off its track by `offset`. At 0.17 um the
# only landing is the column's centre, which is off track.
[[family]]
name = "offtrack"
kind = "offtrack"
clean = 0.17
violating = 0.165
offset = [0.005, 0.2]
count = 40
seed = 3102

# The pin cut to a stub `height` high next to a rail. Its best landing inside
# the stub has its met1 pad 0.14 or 0.135 um from the rail. An li1 guard at
# li1 spacing beyond the stub keeps the router from landing on the next track
# with the via hanging past the stub's far edge.
[[family]]
name = "rail"
kind = "rail"
clean = 0.14
violating = 0.135
height = [0.17, 0.3]
count = 32
seed = 3103

# As rail, with no guard.
[[family]]
name = "rail_open"
kind = "rail"
guard = false
clean = 0.14
violating = 0.135
height = [0.17, 0.3]
count = 12
seed = 3104

# The pin cut to a 0.17 um stub on a track crossing, with a met1 bar
# (`bar` is [thickness, length]) on one side, 0.14 or 0.135 um from the
# landing's pad. An li1 guard on the far side keeps the router from sliding
# the landing onto the next half-track.
[[family]]
name = "crowd_met1"
kind = "crowd"
layer = "met1"
clean = 0.14
violating = 0.135
bar = [0.14, 1.2]
count = 40
seed = 3105

# As crowd_met1 with an li1 bar 0.17 or 0.165 um from the stub, and no guard.
[[family]]
name = "crowd_li1"
kind = "crowd"
layer = "li1"
guard = false
clean = 0.17
violating = 0.165
bar = [0.17, 0.51]
count = 16
seed = 3106

# The pin split into two pieces at li1 spacing, across its width (x) or its
# length (y). One piece is 0.165 um; the other is 0.17 or 0.165 um.
[[family]]
name = "split"
kind = "split"
clean = 0.17
violating = 0.165
count = 20
seed = 3107

# The pin replaced by a met1 strap on a met1 track, alternately 0.14 um wide
# (narrower than the via's 0.26 um met1, which reaches 0.06 um past each side)
# and 0.265 um (just wider, so the via's met1 fits). A closed met1 ring `ring`
# wide stands 0.14 or 0.135 um from the via's met1 on the strap's track (from
# the strap where that is wider), and `ends` from the strap's ends, where a
# met1 wire leaving the strap along its track would break m1.2.
[[family]]
name = "met1_strap"
kind = "strap"
cells = ["otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
clean = 0.14
violating = 0.135
width = [0.14, 0.265]
length = [0.69, 1.15]
ring = 0.14
ends = 0.2
count = 20
seed = 3108
