* a unit two-input NAND in the library's devices, for the side states of the pin capacitance bench
.subckt case__nand2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
XP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XP2 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XN1 Y A n1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN2 n1 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends case__nand2
