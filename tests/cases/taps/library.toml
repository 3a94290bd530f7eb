# library of the tap-check cases; tests/test_taps.py writes the GDS of each cell
[library]
cells = ["case__tap_1", "case__gate_2", "case__split_2", "case__wide_28"]
lef = ["tests/cases/taps/cells.lef"]
layout = "build/tests/taps/{cell}.gds"
tap = "case__tap_1"
