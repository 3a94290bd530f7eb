source tech/template.tcl

ivh::begin ivhalf__nor2_1 5
ivh::ports {A B VGND VNB VPB VPWR Y}
ivh::wells
ivh::bands
ivh::rails

# gates on the 0.72 and 1.68 um tracks, pfet stack node bare
set gates {0.47 1.43}
lassign [ivh::row n $gates] ncolumns nys
lassign [ivh::row p $gates {0 2}] pcolumns pys
foreach gate $gates {
    ivh::gate $gate
    ivh::polycontact [expr {$gate + 0.25}] 1.905
}
set nbottom [expr {[lindex $nys 0] - 0.165}]
set ntop [expr {[lindex $nys end] + 0.165}]
set pbottom [expr {[lindex $pys 0] - 0.165}]
set ptop [expr {[lindex $pys end] + 0.165}]

# rails
foreach index {0 2} {
    set source [lindex $ncolumns $index]
    ivh::rect locali [expr {$source - 0.085}] 0 [expr {$source + 0.085}] $ntop
}
set source [lindex $pcolumns 0]
ivh::rect locali [expr {$source - 0.085}] $pbottom [expr {$source + 0.085}] $ivh::height

# output from the nfet drains up to the stack end
set drain [lindex $ncolumns 1]
set stack [lindex $pcolumns 2]
ivh::rect locali [expr {$drain - 0.085}] $nbottom 1.285 $ptop
ivh::rect locali [expr {$drain - 0.085}] $pbottom [expr {$stack + 0.085}] $ptop
ivh::pin Y [expr {$drain - 0.085}] $nbottom 1.285 $ptop output

# inputs over their own gates
ivh::pin A 0.635 1.21 0.805 2.12 input
ivh::pin B 1.595 1.21 1.765 2.12 input

ivh::finish build/mag
quit -noprompt
