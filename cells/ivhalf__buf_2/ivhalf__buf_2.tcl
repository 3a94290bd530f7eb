source tech/template.tcl

ivh::begin ivhalf__buf_2 7
ivh::ports {A VGND VNB VPB VPWR X}
ivh::wells
ivh::bands
ivh::rails

# columns and gates, in both rows: n1, A, source, n1, X, n1, source
set gates {0.47 1.56 2.34}
lassign [ivh::row n $gates {0 2 3}] ncolumns nys
lassign [ivh::row p $gates {0 2 3}] pcolumns pys
foreach gate $gates {
    ivh::gate $gate
}

# the source contacts shared by both stages sit 0.31 um right of their closest
# place, so that the n1 link can rise between them and the A pin
set shared 1.42
ivh::contacts mvndiffc $shared $nys
ivh::contacts mvpdiffc $shared $pys

set nbottom [expr {[lindex $nys 0] - 0.165}]
set ntop [expr {[lindex $nys end] + 0.165}]
set pbottom [expr {[lindex $pys 0] - 0.165}]
set ptop [expr {[lindex $pys end] + 0.165}]

# sources to the rails
foreach x [list $shared [lindex $ncolumns 3]] {
    ivh::rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $ntop
    ivh::rect locali [expr {$x - 0.085}] $pbottom [expr {$x + 0.085}] $ivh::height
}

# n1: first-stage drain, under the A pin and up into the gap, to the output gates
set drain [lindex $ncolumns 0]
ivh::rect locali [expr {$drain - 0.085}] $nbottom [expr {$drain + 0.085}] $ptop
ivh::rect locali [expr {$drain - 0.085}] 1.34 1.145 1.51
ivh::rect locali 0.975 1.34 1.145 1.93
ivh::rect locali 0.975 1.76 1.895 1.93
ivh::rect locali 1.725 1.68 1.895 2.01
ivh::polycontact 1.81 1.845
ivh::rect poly 1.56 1.71 2.84 1.98

# output strip, widened onto the 2.16 um track
set output [lindex $ncolumns 2]
ivh::pin X 2.075 $nbottom [expr {$output + 0.085}] $ptop output

# input strip on the 0.72 um track, along the first gate
ivh::polycontact 0.72 1.845
ivh::pin A 0.635 1.68 0.805 3.23 input

ivh::finish build/mag
quit -noprompt
