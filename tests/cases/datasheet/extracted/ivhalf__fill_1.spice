* ivhalf__fill_1, extracted by Magic
.subckt ivhalf__fill_1 VGND VNB VPB VPWR
Cw0 VGND VPWR 8.85e-18
Cw1 VGND vnb_ 1.5074e-16
Cw2 VGND vpb_ 8.54e-18
Cw3 VPWR vnb_ 1.3326e-16
Cw4 VPWR vpb_ 2.601e-17
Cw5 vnb_ vpb_ 1.2442e-16
Rfloat0 vnb_ 0 1e15
Rfloat1 vpb_ 0 1e15
.ends ivhalf__fill_1
