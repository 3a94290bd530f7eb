source tech/template.tcl

ivh::begin ivhalf__nand2_1 5
ivh::ports {A B VGND VNB VPB VPWR Y}
ivh::wells
ivh::bands
ivh::rails

# gates on the 0.72 and 1.68 um tracks, nfet stack node bare
set gates {0.47 1.43}
lassign [ivh::row n $gates {0 2}] ncolumns nys
lassign [ivh::row p $gates] pcolumns pys
foreach gate $gates {
    ivh::gate $gate
    ivh::polycontact [expr {$gate + 0.25}] 1.905
}
set nbottom [expr {[lindex $nys 0] - 0.165}]
set ntop [expr {[lindex $nys end] + 0.165}]
set pbottom [expr {[lindex $pys 0] - 0.165}]
set ptop [expr {[lindex $pys end] + 0.165}]

# rails
set source [lindex $ncolumns 0]
ivh::rect locali [expr {$source - 0.085}] 0 [expr {$source + 0.085}] $ntop
foreach index {0 2} {
    set source [lindex $pcolumns $index]
    ivh::rect locali [expr {$source - 0.085}] $pbottom [expr {$source + 0.085}] $ivh::height
}

# output from the pfet drains down to the stack top
set drain [lindex $pcolumns 1]
set stack [lindex $ncolumns 2]
ivh::rect locali [expr {$drain - 0.085}] $nbottom 1.285 $ptop
ivh::rect locali [expr {$drain - 0.085}] $nbottom [expr {$stack + 0.085}] $ntop
ivh::pin Y [expr {$drain - 0.085}] $nbottom 1.285 $ptop output

# inputs over their own gates
ivh::pin A 0.635 1.74 0.805 2.86 input
ivh::pin B 1.595 1.74 1.765 2.86 input

ivh::finish build/mag
quit -noprompt
