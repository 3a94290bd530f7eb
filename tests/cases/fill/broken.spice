* ivhalf__fill_1 with an instance of a subcircuit that no library holds
.subckt ivhalf__fill_1 VGND VNB VPB VPWR
Cw0 VGND VPWR 8.85e-18
X0 VPWR VGND no_such_device
.ends ivhalf__fill_1
