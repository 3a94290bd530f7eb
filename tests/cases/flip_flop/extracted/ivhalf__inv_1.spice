* ivhalf__inv_1, extracted by Magic
.subckt ivhalf__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.19875 pd=2.03 as=0.19875 ps=2.03 w=0.75 l=0.5
X1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.3975 ps=3.53 w=1.5 l=0.5
Cw0 A VGND 4.999e-17
Cw1 A VNB 1.681e-16
Cw2 A VPB 5.954e-17
Cw3 A VPWR 8.804e-17
Cw4 A Y 9.738e-17
Cw5 VGND VNB 3.3498e-16
Cw6 VGND VPB 8.55e-18
Cw7 VGND VPWR 3.027e-17
Cw8 VGND Y 4.081e-17
Cw9 VNB VPB 3.7325e-16
Cw10 VNB VPWR 2.7882e-16
Cw11 VNB Y 1.2308e-16
Cw12 VPB VPWR 4.727e-17
Cw13 VPB Y 1.997e-17
Cw14 VPWR Y 8.57e-17
.ends ivhalf__inv_1
