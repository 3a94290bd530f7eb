source tech/template.tcl

ivh::begin ivhalf__conb_1 5
ivh::ports {VGND VNB VPB VPWR HI LO}
ivh::wells
ivh::bands
ivh::rails

# columns and gates: nx, nx, VGND, px, LO over the nfets; HI, nx, VPWR, px, px over the pfets
set gates {0.47 1.25}
lassign [ivh::row n $gates] ncolumns nys
lassign [ivh::row p $gates] pcolumns pys
foreach gate $gates {
    ivh::gate $gate
}
lassign $ncolumns left middle right

set nbottom [expr {[lindex $nys 0] - 0.165}]
set ntop [expr {[lindex $nys end] + 0.165}]
set pbottom [expr {[lindex $pys 0] - 0.165}]
set ptop [expr {[lindex $pys end] + 0.165}]

# shared sources to the rails
ivh::rect locali [expr {$middle - 0.085}] 0 [expr {$middle + 0.085}] $ntop
ivh::rect locali [expr {$middle - 0.085}] $pbottom [expr {$middle + 0.085}] $ivh::height

# nx: nfet drain up to its own gate, which also drives the HI pfet
ivh::rect locali [expr {$left - 0.085}] $nbottom [expr {$left + 0.085}] 1.93
ivh::rect locali [expr {$left - 0.085}] 1.76 0.885 1.93
ivh::polycontact 0.72 1.845

# px: pfet drain down to its own gate, which also drives the LO nfet
ivh::rect locali [expr {$right - 0.085}] 1.76 [expr {$right + 0.085}] $ptop
ivh::rect locali 1.335 1.76 [expr {$right + 0.085}] 1.93
ivh::polycontact 1.50 1.845

# outputs, each widened onto a pin track
ivh::pin HI 0.155 $pbottom [expr {$left + 0.085}] $ptop output
ivh::pin LO [expr {$right - 0.085}] 0.84 2.245 $ntop output

ivh::finish build/mag
quit -noprompt
