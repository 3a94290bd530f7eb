source tech/template.tcl

ivh::begin ivhalf__or2_1 7
ivh::ports {A B VGND VNB VPB VPWR X}
ivh::wells
ivh::bands
ivh::rails

# nor2 mirrored, so that its pfet source at VPWR is shared with the inverter:
# A on the 0.72 um track, B, then the inverter; pfet stack node bare
set gates {0.47 1.43 2.39}
lassign [ivh::row n $gates] ncolumns nys
lassign [ivh::row p $gates {0 2 3}] pcolumns pys
ivh::gate 0.47
ivh::gate 1.43 0.345
ivh::gate 2.39
set nbottom [expr {[lindex $nys 0] - 0.165}]
set ntop [expr {[lindex $nys end] + 0.165}]
set pbottom [expr {[lindex $pys 0] - 0.165}]
set ptop [expr {[lindex $pys end] + 0.165}]

# rails
foreach index {0 2} {
    set source [lindex $ncolumns $index]
    ivh::rect locali [expr {$source - 0.085}] 0 [expr {$source + 0.085}] $ntop
}
set source [lindex $pcolumns 2]
ivh::rect locali [expr {$source - 0.085}] $pbottom [expr {$source + 0.085}] $ivh::height

# X_N from the nfet drains and the pfet end of the stack to the inverter gate
set drain [lindex $ncolumns 1]
set pdrain [lindex $pcolumns 0]
ivh::rect locali [expr {$drain - 0.085}] $nbottom [expr {$drain + 0.085}] $ptop
ivh::rect locali [expr {$pdrain - 0.085}] $pbottom [expr {$drain + 0.085}] $ptop
ivh::rect locali [expr {$drain - 0.085}] 1.82 2.725 1.99
ivh::polycontact 2.64 1.905
ivh::rect locali 2.555 1.74 2.725 2.07

# output strip, widened onto the 3.12 um track
set output [lindex $ncolumns 3]
ivh::pin X [expr {$output - 0.085}] $nbottom 3.205 $ptop output

# A over its gate between the rows
ivh::polycontact 0.72 1.905
ivh::pin A 0.635 1.21 0.805 2.12 input

# B under the nfets, because X_N crosses its gate between the rows; the contact
# sits 0.04 um left of the 1.68 um track to keep its li1 clear of VGND
ivh::rect polycont 1.555 0.425 1.725 0.595
ivh::pin B 1.475 0.425 1.805 0.64 input

ivh::finish build/mag
quit -noprompt
