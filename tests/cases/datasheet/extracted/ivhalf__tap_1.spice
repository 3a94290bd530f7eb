* ivhalf__tap_1, extracted by Magic
.subckt ivhalf__tap_1 VGND VNB VPB VPWR
Cw0 VGND VPWR 4.8016e-16
.ends ivhalf__tap_1
