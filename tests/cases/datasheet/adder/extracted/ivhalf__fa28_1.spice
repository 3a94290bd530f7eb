* 28-transistor mirror adder: a mirror carry stage gives co_n, a mirror sum stage gives s_n, two output inverters
.subckt ivhalf__fa28_1 A B CI VGND VNB VPB VPWR S CO
X0 co_n A x1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X1 x1 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X2 co_n CI x2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X3 x2 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X4 x2 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X5 co_n A y1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X6 y1 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X7 co_n CI y2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X8 y2 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X9 y2 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X10 s_n A x3 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X11 x3 B x4 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X12 x4 CI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X13 s_n co_n x5 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X14 x5 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X15 x5 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X16 x5 CI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X17 s_n A y3 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X18 y3 B y4 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X19 y4 CI VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X20 s_n co_n y5 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X21 y5 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X22 y5 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X23 y5 CI VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X24 CO co_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X25 CO co_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X26 S s_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X27 S s_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
Cw0 A VNB 4e-16
Cw1 B VNB 4e-16
Cw2 CI VNB 3e-16
Cw3 co_n VGND 9e-16
Cw4 s_n VGND 6e-16
Cw5 S VGND 4e-16
Cw6 CO VGND 4e-16
.ends ivhalf__fa28_1
