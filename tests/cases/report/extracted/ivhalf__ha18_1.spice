* 18-transistor half adder: the same XOR, CO from NAND(A, B) and an inverter
.subckt ivhalf__ha18_1 A B VGND VNB VPB VPWR CO S
X0 a_n A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X1 a_n A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X2 b_n B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X3 b_n B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X4 S A x1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X5 x1 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X6 S a_n x2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X7 x2 b_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X8 y1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X9 y1 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X10 S a_n y1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X11 S b_n y1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X12 nand A x3 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X13 x3 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X14 nand A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X15 nand B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
X16 CO nand VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X17 CO nand VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
Cw0 S VGND 5e-16
Cw1 CO VGND 4e-16
.ends ivhalf__ha18_1
