* stand-in for ivhalf__or2_1 on the bench: the library's ivhalf__nor2_1 into its ivhalf__inv_1
.subckt ivhalf__or2_1 A B VGND VNB VPB VPWR X
xnor A B VGND VNB VPB VPWR x_n ivhalf__nor2_1
xinv x_n VGND VNB VPB VPWR X ivhalf__inv_1
.ends ivhalf__or2_1
