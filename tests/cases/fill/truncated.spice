* ivhalf__fill_1 cut off before its end line
.subckt ivhalf__fill_1 VGND VNB VPB VPWR
Cw0 VGND VPWR 8.85e-18
