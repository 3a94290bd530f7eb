* 18-transistor half adder: static XNOR on input inverters, S from an inverter, CO = NOR(A', B')
.subckt ivhalf__haxs_1 A B VGND VNB VPB VPWR CO S
X0 a_n A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X1 a_n A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X2 b_n B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X3 b_n B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X4 xn A x1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X5 x1 b_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X6 xn a_n x2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X7 x2 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X8 y1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X9 y1 b_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X10 xn a_n y1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X11 xn B y1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X12 S xn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X13 S xn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X14 y2 a_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X15 CO b_n y2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X16 CO a_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X17 CO b_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
Cw0 S VGND 5e-16
Cw1 CO VGND 4e-16
.ends ivhalf__haxs_1
