# A case definition cut off inside a table, for tests/test_pin_access_study.py.

[study]
cells = ["otl12t__inv_1", "otl12t__conb_1"]
tap = "otl12t__tap_1

[[family]]
name = "narrow"
