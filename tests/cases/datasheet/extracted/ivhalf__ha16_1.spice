* ivhalf__ha16_1, extracted by Magic
.subckt ivhalf__ha16_1 A B VGND VNB VPB VPWR S CO
X0 VGND B b_n VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.21375 ps=2.07 w=0.75 l=0.5
X1 VPWR B b_n VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.21 pd=1.78 as=0.4275 ps=3.57 w=1.5 l=0.5
X2 VGND A a_n VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.21375 ps=2.07 w=0.75 l=0.5
X3 VPWR A a_n VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.21 pd=1.78 as=0.4275 ps=3.57 w=1.5 l=0.5
X4 VGND b_n CO VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.105 ps=1.03 w=0.75 l=0.5
X5 CO b_n p2 VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.4275 pd=3.57 as=0.21 ps=1.78 w=1.5 l=0.5
X6 S B n1 VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.105 ps=1.03 w=0.75 l=0.5
X7 S b_n n2 VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21375 pd=2.07 as=0.105 ps=1.03 w=0.75 l=0.5
X8 VPWR B p1 VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.4275 pd=3.57 as=0.21 ps=1.78 w=1.5 l=0.5
X9 p1 b_n S VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.4275 pd=3.57 as=0.21 ps=1.78 w=1.5 l=0.5
X10 CO a_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X11 p2 a_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.21 pd=1.78 as=0.21 ps=1.78 w=1.5 l=0.5
X12 n1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=0.5
X13 n2 a_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.21375 ps=2.07 w=0.75 l=0.5
X14 p1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.21 pd=1.78 as=0.21 ps=1.78 w=1.5 l=0.5
X15 S a_n p1 VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.21 pd=1.78 as=0.4275 ps=3.57 w=1.5 l=0.5
Cw0 A B 8.435e-17
Cw1 A S 2.44e-18
Cw2 A VGND 2.5479e-16
Cw3 A VNB 2.7745e-16
Cw4 A VPB 1.1479e-16
Cw5 A VPWR 1.7276e-16
Cw6 A a_n 1.6657e-16
Cw7 A p1 3.348e-17
Cw8 B CO 4.56e-18
Cw9 B S 8.362e-17
Cw10 B VGND 6.0901e-16
Cw11 B VNB 2.6659e-16
Cw12 B VPB 1.1749e-16
Cw13 B VPWR 1.492e-16
Cw14 B a_n 2.2878e-16
Cw15 B b_n 2.2975e-16
Cw16 B n2 2.99e-18
Cw17 B p1 6.808e-17
Cw18 CO VGND 9.206e-17
Cw19 CO VNB 1.0434e-16
Cw20 CO VPB 2.167e-17
Cw21 CO VPWR 5.453e-17
Cw22 CO a_n 2.458e-17
Cw23 CO b_n 1.7226e-16
Cw24 CO p2 6.55e-18
Cw25 S VGND 1.0899e-16
Cw26 S VNB 2.37e-17
Cw27 S VPB 8.89e-18
Cw28 S VPWR 1.437e-17
Cw29 S a_n 1.5103e-16
Cw30 S b_n 1.5322e-16
Cw31 S n1 1.42e-18
Cw32 S n2 1.132e-17
Cw33 S p1 6.983e-17
Cw34 VGND VNB 1.08364e-15
Cw35 VGND VPB 2.011e-17
Cw36 VGND VPWR 1.0494e-16
Cw37 VGND a_n 2.7409e-16
Cw38 VGND b_n 6.505e-17
Cw39 VGND n1 1.21e-17
Cw40 VGND n2 3.02e-18
Cw41 VGND p1 5.16e-18
Cw42 VGND p2 1.56e-18
Cw43 VNB VPB 2.11507e-15
Cw44 VNB VPWR 8.4251e-16
Cw45 VNB a_n 6.6686e-16
Cw46 VNB b_n 2.2477e-16
Cw47 VPB VPWR 1.6829e-16
Cw48 VPB a_n 1.4856e-16
Cw49 VPB b_n 1.5139e-16
Cw50 VPB p1 5.51e-17
Cw51 VPWR a_n 2.3726e-16
Cw52 VPWR b_n 2.327e-16
Cw53 VPWR p1 3.1559e-16
Cw54 VPWR p2 1.827e-17
Cw55 a_n b_n 2.0517e-16
Cw56 a_n n1 3.81e-18
Cw57 a_n p1 1.7552e-16
Cw58 b_n p1 1.7068e-16
Cw59 b_n p2 1.208e-17
.ends ivhalf__ha16_1
