* unit inverter of the kit's 1.8 V devices, which a model file trimmed for the 5 V devices lacks
.subckt ivhalf__inv_1 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.75 l=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=0.5
.ends
