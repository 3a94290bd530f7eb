source tech/template.tcl

ivh::begin ivhalf__tap_1 1
ivh::ports {VGND VNB VPB VPWR}

# the n-well overhangs both sides by 0.215 um so that the n-tap keeps its
# 0.33 um enclosure at a row end, where tap_1 is the endcap
ivh::rect nwell -0.215 $ivh::nwell_y 0.695 $ivh::height
ivh::bands 3.69
ivh::rect pwell 0 0 $ivh::width $ivh::nwell_y
ivh::tag VPB nwell 0.1 3.77 0.2 3.87 inout power
ivh::tag VNB pwell 0.1 0.6 0.2 0.7 inout ground
ivh::rails

# p-tap across the whole site, so that neighbouring taps merge, and 0.135 um
# above the edge, so that it keeps 0.27 um from the taps of the flipped row
ivh::rect mvpsubdiff 0 0.135 $ivh::width 0.425
ivh::contacts mvpsubdiffcont 0.24 {0.28}
ivh::rect locali 0.155 0 0.325 0.445

# the p-tap's PSDM overhangs the sides; the hint carries it down to the edge
# so that it meets the flipped row's at a row end
ivh::hint PSDM -0.125 0 0.605 0.57

# n-tap beside the neighbours' pfets, 0.33 um inside the n-well; it stops
# 0.505 um below the top, so that its NSDM leaves a PSDM band of 0.38 um
# (psdm.2) along the VPWR edge
ivh::rect mvnsubdiff 0.135 $ivh::pfet_y 0.345 3.565
set ys {2.445 2.785 3.125}
ivh::contacts mvnsubdiffcont 0.24 $ys
ivh::rect locali 0.155 [expr {[lindex $ys 0] - 0.165}] 0.325 $ivh::height

ivh::finish build/mag "CORE WELLTAP"
quit -noprompt
