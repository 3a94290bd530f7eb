* ivhalf__ha16_1 with X1 drawn as two fingers, nf=2: 16 devices, 18 um
.subckt ivhalf__ha16_1 A B VGND VNB VPB VPWR S CO
X0 A_N A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.2175 pd=2.08 as=0.2175 ps=2.08 w=0.75 l=0.5
X1 A_N A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.5 nf=2
X2 N1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.2175 pd=2.08 as=0.2175 ps=2.08 w=0.75 l=0.5
X3 P1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.5
X4 S B N1 VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.2175 pd=2.08 as=0.2175 ps=2.08 w=0.75 l=0.5
X5 P1 B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.5
X6 S B_N N2 VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.2175 pd=2.08 as=0.2175 ps=2.08 w=0.75 l=0.5
X7 S B_N P1 VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.5
X8 N2 A_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.2175 pd=2.08 as=0.2175 ps=2.08 w=0.75 l=0.5
X9 S A_N P1 VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.5
X10 CO A_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.2175 pd=2.08 as=0.2175 ps=2.08 w=0.75 l=0.5
X11 CO A_N P2 VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.5
X12 CO B_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.2175 pd=2.08 as=0.2175 ps=2.08 w=0.75 l=0.5
X13 P2 B_N VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.5
X14 B_N B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.2175 pd=2.08 as=0.2175 ps=2.08 w=0.75 l=0.5
X15 B_N B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.5
Cw0 A VGND 4.9e-17
Cw1 S CO 1.2e-16
Cw2 VGND VPWR 3.0e-17
.ends ivhalf__ha16_1
