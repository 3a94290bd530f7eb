* ivhalf__conb_1, extracted by Magic
.subckt ivhalf__conb_1 VGND VNB VPB VPWR HI LO
X0 LO px VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.19875 pd=2.03 as=0.105 ps=1.03 w=0.75 l=0.5
X1 px px VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.3975 pd=3.53 as=0.21 ps=1.78 w=1.5 l=0.5
X2 VGND nx nx VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.105 pd=1.03 as=0.19875 ps=2.03 w=0.75 l=0.5
X3 VPWR nx HI VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.21 pd=1.78 as=0.3975 ps=3.53 w=1.5 l=0.5
Cw0 HI VGND 2.38e-18
Cw1 HI VNB 5.225e-17
Cw2 HI VPB 1.601e-17
Cw3 HI VPWR 8.385e-17
Cw4 HI nx 4.182e-17
Cw5 LO VGND 4.734e-17
Cw6 LO VNB 4.103e-17
Cw7 LO VPB 4.78e-18
Cw8 LO VPWR 3.82e-18
Cw9 LO px 2.947e-17
Cw10 VGND VNB 4.1867e-16
Cw11 VGND VPB 1.086e-17
Cw12 VGND VPWR 3.989e-17
Cw13 VGND nx 8.847e-17
Cw14 VGND px 5.48e-17
Cw15 VNB VPB 6.2208e-16
Cw16 VNB VPWR 3.173e-16
Cw17 VNB nx 1.7656e-16
Cw18 VNB px 1.9224e-16
Cw19 VPB VPWR 6.736e-17
Cw20 VPB nx 5.873e-17
Cw21 VPB px 8.594e-17
Cw22 VPWR nx 9.162e-17
Cw23 VPWR px 1.666e-16
Cw24 nx px 6.531e-17
.ends ivhalf__conb_1
