* ivhalf__tap_1 as an extraction that models the well tie
.subckt ivhalf__tap_1 VGND VNB VPB VPWR
R0 VPWR VPB 100
Cw0 VGND VPWR 4.794e-16
.ends ivhalf__tap_1
