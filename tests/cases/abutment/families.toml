# Abutment study case families (python3 -m studies.abutment draws them into build/cases/abutment).
#
# Each family draws count cases from its own seed, half drawn at `clean` (just
# inside the rule) and half at `violating` (just outside). Lengths are in um.
# edit and partner are [depth from the junction, length along it]. A partner is
# a shape added to the other cell at `margin` from the junction, where that cell
# has nothing of the layer within reach. magic and klayout list the rule names
# each tool prints for the family's rule, extraction marks the families that
# Magic's extraction judges, and audit lists otlibcheck's names for the rule.
# A family that names no tool is still drawn and scored against otlibcheck.

[study]
cells = ["otl12t__inv_1", "otl12t__tap_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
tap = "otl12t__tap_1"
window = 1.27
gap = 10.0
columns = 8

# side junctions

[[family]]
name = "li1"
kind = "spacing"
rule = "li.3"
layer = "li1"
clean = 0.17
violating = 0.165
edit = [0.17, 0.34]
target = "cell"
neighbours = ["otl12t__inv_1", "otl12t__tap_1", "otl12t__conb_1"]
count = 16
seed = 1101
magic = ["li.3"]
klayout = ["li.3"]
audit = ["li.3"]

[[family]]
name = "li1_corner"
kind = "diagonal"
rule = "li.3"
layer = "li1"
clean = [0.12, 0.125]
violating = [0.115, 0.12]
edit = [0.17, 0.34]
partner = [0.17, 0.34]
margin = 0.085
count = 10
seed = 1102
magic = ["li.3"]
klayout = ["li.3"]
audit = ["li.3"]

[[family]]
name = "met1"
kind = "spacing"
rule = "m1.2"
layer = "met1"
clean = 0.14
violating = 0.135
edit = [0.14, 0.6]
target = "partner"
partner = [0.14, 0.6]
count = 12
seed = 1103
magic = ["met1.2"]
klayout = ["m1.2"]
audit = ["m1.2", "met1.2"]

[[family]]
name = "poly"
kind = "spacing"
rule = "poly.2"
layer = "poly"
clean = 0.21
violating = 0.205
edit = [0.15, 0.4]
target = "partner"
partner = [0.15, 0.4]
keepout = { diff = 0.075, tap = 0.055, licon = 0.055 }
count = 12
seed = 1104
magic = ["poly.2"]
klayout = ["poly.2"]
audit = ["poly.2"]

[[family]]
name = "difftap"
kind = "spacing"
rule = "difftap.3"
layer = "diff"
targets = ["diff", "tap"]
clean = 0.27
violating = 0.265
edit = [0.3, 0.42]
target = "cell"
implant = true
keepout = { poly = 0.075, licon = 0.19 }
cells = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
neighbours = ["otl12t__tap_1", "otl12t__conb_1", "otl12t__xor2_1"]
count = 12
seed = 1105
magic = ["diff/tap.3"]
klayout = ["difftap.3"]
audit = ["difftap.3", "diff/tap.3"]

# Magic reads licon only over poly, diffusion or tap, so a bare contact is the KLayout deck's alone.
[[family]]
name = "licon"
kind = "spacing"
rule = "licon.2"
layer = "licon"
clean = 0.17
violating = 0.165
edit = [0.17, 0.17]
target = "partner"
partner = [0.17, 0.17]
keepout = { poly = 0.1, diff = 0.2, tap = 0.2, li1 = 0.005 }
count = 10
seed = 1106
klayout = ["licon.2"]
audit = ["licon.2"]

# the rail via nearest the junction moved toward it
[[family]]
name = "mcon_rail"
kind = "rail_via"
rule = "ct.2"
clean = 0.19
violating = 0.185
count = 10
seed = 1107
magic = ["mcon.2"]
klayout = ["ct.2"]
audit = ["ct.2", "mcon.2"]

# npc against inv_1's poly contact, 0.245 um from its left edge
[[family]]
name = "npc"
kind = "spacing"
rule = "npc.2"
layer = "npc"
clean = 0.27
violating = 0.265
edit = [0.27, 0.37]
target = "cell"
keepout = { licon = 0.1 }
neighbours = ["otl12t__inv_1"]
count = 6
seed = 1108
klayout = ["npc.2"]
audit = ["npc.2"]

[[family]]
name = "npc_margin"
kind = "spacing"
rule = "npc.2"
layer = "npc"
clean = 0.27
violating = 0.265
edit = [0.27, 0.37]
target = "partner"
partner = [0.27, 0.37]
keepout = { licon = 0.1 }
count = 6
seed = 1109
klayout = ["npc.2"]
audit = ["npc.2"]

# the edited cell's nwell pulled back until it just touches the neighbour's overhang, or leaves a slot
[[family]]
name = "nwell"
kind = "nwell_gap"
rule = "nwell.2a"
clean = 0.0
violating = 0.005
cells = ["otl12t__xor2_1", "otl12t__gt1_1"]
count = 10
seed = 1110
magic = ["nwell.2a"]
klayout = ["nwell.2a"]
audit = ["nwell.2a"]

# a bay cut into the band at the junction, open toward the other band
[[family]]
name = "nsdm_bay"
kind = "implant_bay"
rule = "nsdm.1"
layer = "nsdm"
clean = 0.38
violating = 0.375
height = [0.3, 0.6]
cells = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
neighbours = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
count = 8
seed = 1111
klayout = ["nsdm.1"]
audit = ["nsd.2", "nsdm.1"]

[[family]]
name = "psdm_bay"
kind = "implant_bay"
rule = "psdm.1"
layer = "psdm"
clean = 0.38
violating = 0.375
height = [0.2, 0.29]
cells = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
neighbours = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
count = 8
seed = 1112
klayout = ["psdm.1"]
audit = ["psd.2", "psdm.1"]

# lvtn checks: bare lvtn against a partner at the template margin
[[family]]
name = "lvtn"
kind = "spacing"
rule = "lvtn.2"
layer = "lvtn"
clean = 0.38
violating = 0.375
edit = [0.38, 0.38]
target = "partner"
partner = [0.38, 0.38]
keepout = { diff = 0.235, tap = 0.005 }
count = 10
seed = 1113
klayout = ["lvtn.2"]
audit = ["lvtn.2"]

# lvtn reaching toward the neighbour's regular gate. Magic measures this rule
# from gate to gate and the KLayout deck not at all.
[[family]]
name = "lvtn_gate"
kind = "lvtn_gate"
rule = "lvtn.3a"
clean = 0.18
violating = 0.175
keepout = { tap = 0.005 }
neighbours = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
count = 8
seed = 1114
magic = ["lvtn.3a"]
audit = ["lvtn.3a"]

# difftap.9: an n+ diffusion edge-on to the neighbour's nwell, carried down from
# its band as a tongue 0.86 um wide (nwell.1 is 0.84). margin is the least
# distance of the diffusion from the junction. The KLayout deck has no difftap.9.
[[family]]
name = "ndiff_nwell"
kind = "nwell_tongue"
rule = "difftap.9"
clean = 0.34
violating = 0.335
edit = [0.3, 0.4]
tongue = 0.86
margin = 0.135
keepout = { diff = 0.27, tap = 0.27, poly = 0.075, licon = 0.19, lvtn = 0.38 }
cells = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
neighbours = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
count = 10
seed = 1118
magic = ["diff/tap.9"]
audit = ["difftap.9", "diff/tap.9"]

# A transistor across the junction: one cell's n+ diffusion reaches under a poly
# bar of the other. Each case measures one rule, taken in turn: the diffusion past
# the bar (poly.7), the bar past the diffusion (poly.8), or a contact on the
# diffusion beside the gate (licon.11). edit is the gate [length, width] and
# spare the extension and endcap drawn where they are not measured. The KLayout
# deck has none of the three rules.
[[family]]
name = "gate"
kind = "gate"
rule = "poly.7/8, licon.11"
modes = ["poly.7", "poly.8", "licon.11"]
clean = { "poly.7" = 0.25, "poly.8" = 0.13, "licon.11" = 0.055 }
violating = { "poly.7" = 0.245, "poly.8" = 0.125, "licon.11" = 0.05 }
edit = [0.15, 0.42]
spare = [0.3, 0.2]
cells = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
neighbours = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
count = 12
seed = 1119
magic = ["poly.7", "poly.8", "licon.11"]
audit = ["poly.7", "poly.8", "licon.11"]

# a tap's implant island butts the neighbour's opposite band; no DRC rule sees a gap or an overlap
[[family]]
name = "implant_butt"
kind = "implant_butt"
rule = "implant butting"
clean = 0.0
violating = 0.005
modes = ["gap", "overlap"]
cells = ["otl12t__tap_1"]
neighbours = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
count = 8
seed = 1115
audit = ["tap_edge"]

# shorts: a strip of one cell's net reaching the other cell's shape, touching or 5 nm short of it
[[family]]
name = "li1_short"
kind = "short"
rule = "short"
layer = "li1"
clean = 0.005
violating = 0.0
cells = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
neighbours = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
count = 10
seed = 1116
extraction = true
audit = ["short"]

# a met1 route from a pin landing to a landing on the neighbour's pin
[[family]]
name = "met1_short"
kind = "short"
rule = "short"
layer = "met1"
clean = 0.005
violating = 0.0
cells = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
neighbours = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
count = 8
seed = 1117
extraction = true
audit = ["short"]

# vertical pairs across a shared rail, the upper or lower row mirrored about the x axis

[[family]]
name = "rail_poly"
kind = "spacing"
orientation = "vertical"
rule = "poly.2"
layer = "poly"
clean = 0.21
violating = 0.205
edit = [0.15, 0.4]
target = "partner"
partner = [0.15, 0.4]
keepout = { diff = 0.075, tap = 0.055, licon = 0.055 }
count = 6
seed = 1201
magic = ["poly.2"]
klayout = ["poly.2"]
audit = ["poly.2"]

[[family]]
name = "rail_diff"
kind = "spacing"
orientation = "vertical"
rule = "difftap.3"
layer = "diff"
targets = ["diff", "tap"]
clean = 0.27
violating = 0.265
edit = [0.3, 0.42]
target = "partner"
partner = [0.3, 0.42]
implant = true
keepout = { poly = 0.075, licon = 0.19 }
count = 6
seed = 1202
magic = ["diff/tap.3"]
klayout = ["difftap.3"]
audit = ["difftap.3", "diff/tap.3"]

[[family]]
name = "rail_lvtn"
kind = "spacing"
orientation = "vertical"
rule = "lvtn.2"
layer = "lvtn"
clean = 0.38
violating = 0.375
edit = [0.38, 0.38]
target = "partner"
partner = [0.38, 0.38]
keepout = { diff = 0.235, tap = 0.005 }
count = 6
seed = 1203
klayout = ["lvtn.2"]
audit = ["lvtn.2"]

[[family]]
name = "rail_npc"
kind = "spacing"
orientation = "vertical"
rule = "npc.2"
layer = "npc"
clean = 0.27
violating = 0.265
edit = [0.27, 0.37]
target = "partner"
partner = [0.27, 0.37]
keepout = { licon = 0.1 }
count = 4
seed = 1204
klayout = ["npc.2"]
audit = ["npc.2"]

# controls: clean pairs with no edit; any marker or merge in their window fails the study

[[family]]
name = "control"
kind = "control"
rule = "any"
count = 12
seed = 1301

[[family]]
name = "rail_control"
kind = "control"
orientation = "vertical"
rule = "any"
count = 6
seed = 1302
