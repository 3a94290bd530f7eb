* ivhalf__fill_1 with a leak of 1 Tohm between the rails, 3.3 pA at 3.3 V
.subckt ivhalf__fill_1 VGND VNB VPB VPWR
Cw0 VGND VPWR 8.85e-18
Rleak VPWR VGND 1e12
.ends ivhalf__fill_1
