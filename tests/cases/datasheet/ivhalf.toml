# the case cells of tests/datasheet.test, with the entries of signoff/ivhalf.toml that their datasheets read

[library]
cells = [
    "ivhalf__inv_1", "ivhalf__tap_1", "ivhalf__fill_1",
    "ivhalf__conb_1", "ivhalf__ha16_1",   # a comment inside the list
]
tap = "ivhalf__tap_1"

[[cell]]
name = "ivhalf__tap_1"
bench = "tap"
reason = "it has no logic; its bench bounds the tie from each rail to its well"

[[bench]]
name = "tap"
cell = "ivhalf__tap_1"
command = "${PYTHON_EXE:-python3} measure/tap_resistance.py"

[[spec]]
name = "tap_vpwr_vpb"
figure = "tap.vpwr_vpb_ohm"
max = 1000
unit = "ohm"
about = "VPWR to the n-tap, from the layout"

[[spec]]
name = "tap_vgnd_vnb"
figure = "tap.vgnd_vnb_ohm"
max = 1000
unit = "ohm"
about = "VGND to the p-tap, from the layout"

[[cell]]
name = "ivhalf__conb_1"
start = {nx = "vdd", px = "0", HI = "0", LO = "vdd"}
levels = {HI = [0.03, "vdd - 0.03"], LO = [0.03, "vdd - 0.03"]}

[[cell]]
name = "ivhalf__fill_1"
bench = "fill"
reason = "it has no logic; its bench bounds the leakage between the rails"

[[bench]]
name = "fill"
cell = "ivhalf__fill_1"
command = "${PYTHON_EXE:-python3} measure/fill_leakage.py"

[[spec]]
name = "fill_leakage"
figure = "fill.leakage_pa"
max = 0.1
unit = "pA"
about = "from VPWR and VPB to VGND and VNB, on the extracted netlist"

