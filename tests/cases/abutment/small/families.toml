# A few cases for tests/test_abutment_study.py: one li1 pair at the rule and 5 nm under it, and a clean pair.

[study]
cells = ["otl12t__inv_1", "otl12t__tap_1", "otl12t__conb_1", "otl12t__xor2_1", "otl12t__gt1_1"]
tap = "otl12t__tap_1"
window = 1.27
gap = 10.0
columns = 3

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
count = 2
seed = 7
magic = ["li.3"]
klayout = ["li.3"]
audit = ["li.3"]

[[family]]
name = "control"
kind = "control"
rule = "any"
count = 1
seed = 8
