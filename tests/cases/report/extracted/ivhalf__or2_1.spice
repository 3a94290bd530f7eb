* or2: nor2 into an inverter
.subckt ivhalf__or2_1 A B VGND VNB VPB VPWR X
X0 x_n A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X1 x_n B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X2 y1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X3 x_n B y1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X4 X x_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X5 X x_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
Cw0 x_n VGND 5e-16
Cw1 X VGND 3e-16
.ends ivhalf__or2_1
