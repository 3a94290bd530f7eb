* an inverter of two ideal switches into its load, with 1 Mohm from VPWR to VGND as a steady leak
.subckt case__switch_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
s_up VPWR Y VPWR A switch_at_half
s_down Y VGND A VGND switch_at_half
r_leak VPWR VGND 1e6
.model switch_at_half sw vt=1.65 vh=0 ron=10k roff=1e15
.ends case__switch_inv
