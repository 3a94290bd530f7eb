# inv_1 drawn with its gate moved, so that the MV diffusion sits at a chosen
# distance from the left edge; without bands Magic derives every marker itself

proc geometry_inverter {name gate {bands 1}} {
    ivh::begin $name 3
    ivh::ports {A VGND VNB VPB VPWR Y}
    ivh::wells
    if {$bands} {
        ivh::bands
    }
    ivh::rails

    lassign [ivh::row n [list $gate]] ncolumns nys
    lassign [ivh::row p [list $gate]] pcolumns pys
    ivh::gate $gate
    set pad [expr {$gate + 0.25}]
    ivh::polycontact $pad 1.905

    set source [lindex $ncolumns 0]
    ivh::rect locali [expr {$source - 0.085}] 0 [expr {$source + 0.085}] [expr {[lindex $nys end] + 0.165}]
    ivh::rect locali [expr {$source - 0.085}] [expr {[lindex $pys 0] - 0.165}] [expr {$source + 0.085}] $ivh::height

    set drain [lindex $ncolumns 1]
    set ybottom [expr {[lindex $nys 0] - 0.165}]
    set ytop [expr {[lindex $pys end] + 0.165}]
    ivh::pin Y [expr {$drain - 0.085}] $ybottom 1.285 $ytop output

    ivh::pin A [expr {$pad - 0.085}] 1.655 [expr {$pad + 0.085}] 2.145 input

    ivh::finish build/tests/geometry
}
