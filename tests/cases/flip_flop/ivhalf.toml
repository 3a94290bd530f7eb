# the case cells of the flip-flop page in tests/datasheet.test

[library]
cells = ["ivhalf__inv_1", "ivhalf__dfxtp_1"]
