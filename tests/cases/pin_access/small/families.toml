# A few cases for tests/test_pin_access_study.py: a landing column at 0.17 and
# 0.165 um, a met1 bar 0.14 and 0.135 um from a landing's pad, and a 0.14 um
# met1 strap in a ring 0.14 and 0.135 um from the via's met1.

[study]
cells = ["otl12t__inv_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
tap = "otl12t__tap_1"
prefix = "pa_"
spacing = 6
row_sites = 60
window = 0.3

[rules]
mcon = 0.17
met1_enclosure = [0.03, 0.06]
met1_spacing = 0.14
li1_spacing = 0.17
via = 0.15
via_met1_enclosure = [0.055, 0.085]

[[family]]
name = "narrow"
kind = "narrow"
cells = ["otl12t__inv_1"]
clean = 0.17
violating = 0.165
count = 2
seed = 7

[[family]]
name = "crowd_met1"
kind = "crowd"
layer = "met1"
clean = 0.14
violating = 0.135
bar = [0.14, 1.2]
count = 2
seed = 8

[[family]]
name = "met1_strap"
kind = "strap"
cells = ["otl12t__xor2_1"]
clean = 0.14
violating = 0.135
width = [0.14, 0.265]
length = [0.69, 1.15]
ring = 0.14
ends = 0.2
count = 2
seed = 9
