* ivhalf__fill_1 with a leak of 1 Tohm from the n-well to the rail below
.subckt ivhalf__fill_1 VGND VNB VPB VPWR
Cw0 VGND VPWR 8.85e-18
Rleak VPB VGND 1e12
.ends ivhalf__fill_1
