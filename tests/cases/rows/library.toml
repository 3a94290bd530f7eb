# library of the row-check cases
[library]
cells = ["ivhalf__inv_1", "ivhalf__tap_1"]
lef = ["tests/cases/rows/cells.lef"]
