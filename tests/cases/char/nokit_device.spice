* unit inverter whose n-device is no device of the kit
.subckt ivhalf__inv_1 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_nokit w=0.75 l=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
