* half adder ports, for arc and state tests; no devices
.subckt half_adder A B VGND VNB VPB VPWR CO S
.ends
