# the case cells of the condensed timing table in tests/datasheet.test

[library]
cells = ["ivhalf__inv_1", "ivhalf__fa28_1"]
