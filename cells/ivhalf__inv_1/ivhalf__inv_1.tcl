source tech/template.tcl

ivh::begin ivhalf__inv_1 3
ivh::ports {A VGND VNB VPB VPWR Y}
ivh::wells
ivh::bands
ivh::rails

set gate 0.47
lassign [ivh::row n [list $gate]] ncolumns nys
lassign [ivh::row p [list $gate]] pcolumns pys
ivh::gate $gate
ivh::polycontact 0.72 1.905

# sources to the rails
set source [lindex $ncolumns 0]
ivh::rect locali [expr {$source - 0.085}] 0 [expr {$source + 0.085}] [expr {[lindex $nys end] + 0.165}]
ivh::rect locali [expr {$source - 0.085}] [expr {[lindex $pys 0] - 0.165}] [expr {$source + 0.085}] $ivh::height

# output strip on the 1.20 um track
set drain [lindex $ncolumns 1]
set ybottom [expr {[lindex $nys 0] - 0.165}]
set ytop [expr {[lindex $pys end] + 0.165}]
ivh::pin Y [expr {$drain - 0.085}] $ybottom 1.285 $ytop output

# input pad on the 0.72 um track
ivh::pin A 0.635 1.655 0.805 2.145 input

ivh::finish build/mag
quit -noprompt
