* two-input NAND whose B pin reaches no gate: both B devices are held on, so Y = !A
.subckt ivhalf__nand2_1 A B VGND VNB VPB VPWR Y
XMN1 Y A n1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 n1 VPWR VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP2 Y VPWR VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
