# ivhalf 4.07 um thick-oxide template: procedures for the cell layout scripts
# all arguments are in um; Magic's internal unit is 0.005 um and lambda 0.01 um

namespace eval ivh {
    variable height 4.07
    variable site 0.48
    variable rail 0.51
    variable nwell_y 1.91
    variable nfet_y 0.82
    variable pfet_y 2.24
    variable wn 0.75
    variable wp 1.5
    variable gate_l 0.5
    variable ptap_y {0.135 0.425}
    variable bands {
        PSDM {0 0.57}
        NSDM {0.57 1.91}
        HVNTM {0.635 1.755}
        HVI {0 4.07}
    }
    variable licon 0.17
    variable licon_pitch 0.34
    variable contact_gate 0.055
    variable diff_licon 0.04
    variable li_width 0.17
    variable li_licon 0.08
    variable hints
    variable cell
    variable width
}

proc ivh::internal {um} {
    return [expr {int(round($um * 200.0))}]
}

proc ivh::lambda {um} {
    return [expr {int(round($um * 100.0))}]
}

proc ivh::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc ivh::begin {name sites} {
    variable cell
    variable width
    variable hints
    variable site
    set cell $name
    set width [expr {$sites * $site}]
    set hints [dict create]
    drc off
    load $name -force
}

proc ivh::hint {mask x1 y1 x2 y2} {
    variable hints
    dict lappend hints $mask [ivh::internal $x1] [ivh::internal $y1] [ivh::internal $x2] [ivh::internal $y2]
}

# full-width implant and marker bands; tap_1 puts NSDM over its n-tap below
# the given height and keeps PSDM above it, so that every cell has PSDM along
# the VPWR edge and no NSDM of one row meets another's only at a corner
proc ivh::bands {{nsdm_top {}}} {
    variable bands
    variable width
    variable nwell_y
    variable height
    dict for {mask span} $bands {
        ivh::hint $mask 0 [lindex $span 0] $width [lindex $span 1]
    }
    if {$nsdm_top eq {}} {
        ivh::hint PSDM 0 $nwell_y $width $height
    } else {
        ivh::hint NSDM 0 $nwell_y $width $nsdm_top
        ivh::hint PSDM 0 $nsdm_top $width $height
    }
}

# n-well above the fixed line, p-well marker below it for the VNB label
proc ivh::wells {} {
    variable width
    variable height
    variable nwell_y
    ivh::rect nwell 0 $nwell_y $width $height
    ivh::rect pwell 0 0 $width $nwell_y
    ivh::tag VPB nwell 0.1 [expr {$height - 0.3}] 0.2 [expr {$height - 0.2}] inout power
    ivh::tag VNB pwell 0.1 0.3 0.2 0.4 inout ground
}

# met1 over li1, centred on the edges, with an mcon on every site centre
proc ivh::rails {} {
    variable width
    variable height
    variable rail
    variable site
    set half [expr {$rail / 2.0}]
    foreach {name y use} [list VGND 0 ground VPWR $height power] {
        set y1 [expr {$y - $half}]
        set y2 [expr {$y + $half}]
        ivh::rect locali 0 $y1 $width $y2
        ivh::rect metal1 0 $y1 $width $y2
        for {set x [expr {$site / 2.0}]} {$x < $width} {set x [expr {$x + $site}]} {
            ivh::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        ivh::tag $name metal1 0 $y1 $width $y2 inout $use
    }
}

# contact centres stacked in a diffusion strip from y1 to y2, top contact
# kept below limit so that its li1 stays clear of the VPWR rail
proc ivh::stack {y1 y2 {limit {}}} {
    variable licon
    variable licon_pitch
    variable diff_licon
    set margin 0.06
    set span [expr {$y2 - $y1 - 2 * $margin}]
    set count [expr {int(floor(($span - $licon) / $licon_pitch + 1e-9)) + 1}]
    set used [expr {$licon + ($count - 1) * $licon_pitch}]
    set bottom [expr {$y1 + ($y2 - $y1 - $used) / 2.0}]
    if {$limit ne {} && $bottom + $used > $limit} {
        set bottom [expr {$limit - $used}]
    }
    set centres {}
    for {set i 0} {$i < $count} {incr i} {
        lappend centres [expr {$bottom + $licon / 2.0 + $i * $licon_pitch}]
    }
    return $centres
}

proc ivh::contacts {type x ys} {
    variable licon
    set half [expr {$licon / 2.0}]
    foreach y $ys {
        ivh::rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# a device row: gates at the given left edges, contacts on the diffusion
# columns listed in contacted (0 is left of the first gate, n right of gate n),
# or on every column; returns the x centres of all columns and the contact ys
proc ivh::row {kind gates {contacted all}} {
    variable nfet_y
    variable pfet_y
    variable wn
    variable wp
    variable gate_l
    variable licon
    variable contact_gate
    variable diff_licon
    variable height
    variable rail
    if {$kind eq "n"} {
        set y1 $nfet_y
        set y2 [expr {$nfet_y + $wn}]
        set diff mvndiff
        set cont mvndiffc
    } else {
        set y1 $pfet_y
        set y2 [expr {$pfet_y + $wp}]
        set diff mvpdiff
        set cont mvpdiffc
    }
    set reach [expr {$contact_gate + $licon + $diff_licon}]
    set x1 [expr {[lindex $gates 0] - $reach}]
    set x2 [expr {[lindex $gates end] + $gate_l + $reach}]
    ivh::rect $diff $x1 $y1 $x2 $y2
    set limit [expr {$height - $rail / 2.0 - 0.17 - 0.08}]
    set ys [ivh::stack $y1 $y2 $limit]
    set columns {}
    set left [expr {[lindex $gates 0] - $contact_gate - $licon / 2.0}]
    lappend columns $left
    foreach gate $gates {
        lappend columns [expr {$gate + $gate_l + $contact_gate + $licon / 2.0}]
    }
    if {$contacted eq "all"} {
        set contacted [lsearch -all $columns *]
    }
    foreach index $contacted {
        ivh::contacts $cont [lindex $columns $index] $ys
    }
    return [list $columns $ys]
}

# vertical gate poly across both rows
proc ivh::gate {x {y1 {}} {y2 {}}} {
    variable nfet_y
    variable pfet_y
    variable wp
    variable gate_l
    if {$y1 eq {}} { set y1 [expr {$nfet_y - 0.13}] }
    if {$y2 eq {}} { set y2 [expr {$pfet_y + $wp + 0.13}] }
    ivh::rect poly $x $y1 [expr {$x + $gate_l}] $y2
}

# poly contact centred at (x, y) with its li1 pad
proc ivh::polycontact {x y} {
    variable licon
    set half [expr {$licon / 2.0}]
    ivh::rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ivh::tag {name layer x1 y1 x2 y2 direction use} {
    variable ports
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 20 0 0 0 c $layer
    port make [ivh::portindex $name]
    port class $direction
    port use $use
    if {$layer eq "metal1"} {
        port shape abutment
    }
}

proc ivh::portindex {name} {
    variable portorder
    set index [lsearch -exact $portorder $name]
    if {$index < 0} {
        error "port $name is not in the port order $portorder"
    }
    return [expr {$index + 1}]
}

proc ivh::ports {order} {
    variable portorder
    set portorder $order
}

# the pin's li1 is painted before the label, because Magic's LEF port takes
# only the li1 under the label at the moment it is made
proc ivh::pin {name x1 y1 x2 y2 direction} {
    ivh::rect locali $x1 $y1 $x2 $y2
    ivh::tag $name locali $x1 $y1 $x2 $y2 $direction signal
}

# save, then write the mask hints into the .mag text, because Magic 8.3.629
# saves a MASKHINTS property set in the session without its value
proc ivh::finish {outdir {class CORE}} {
    variable cell
    variable width
    variable height
    variable hints
    select top cell
    property FIXED_BBOX "0 0 [ivh::lambda $width] [ivh::lambda $height]"
    property LEFclass $class
    property LEFsite ivhalf_site
    property LEFsymmetry "X Y"
    cellname timestamp $cell 1
    file mkdir $outdir
    save [file join $outdir $cell]
    set path [file join $outdir $cell.mag]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    dict for {mask values} $hints {
        lappend lines "string MASKHINTS_$mask [join $values { }]"
    }
    set marker "<< end >>"
    set at [string last $marker $text]
    if {$at < 0} {
        error "$path has no end marker"
    }
    set text "[string range $text 0 [expr {$at - 1}]][join $lines \n]\n$marker\n"
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# routing grid of the larger cells: named x columns (diffusion columns and gate
# centres) and numbered y levels on the met1 tracks, set by ivh::grid
proc ivh::grid {columns levels} {
    variable grid_columns
    variable grid_levels
    set grid_columns $columns
    set grid_levels $levels
}

proc ivh::point {spec} {
    variable grid_columns
    variable grid_levels
    lassign $spec name index
    return [list [dict get $grid_columns $name] [lindex $grid_levels $index]]
}

proc ivh::wire {from to} {
    lassign [ivh::point $from] x1 y1
    lassign [ivh::point $to] x2 y2
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    ivh::rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

# li1 grown 0.08 um past a contact along x or y (li.5)
proc ivh::grow {at direction} {
    lassign [ivh::point $at] x y
    if {$direction eq "x"} {
        ivh::rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        ivh::rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
}

proc ivh::contact {layer at {direction {}}} {
    lassign [ivh::point $at] x y
    ivh::rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$direction ne ""} {
        ivh::grow $at $direction
    }
}

# li1 from a level to the VGND or VPWR rail
proc ivh::rail {at} {
    lassign [ivh::point $at] x y
    set edge [expr {$y < 2.0 ? 0 : $ivh::height}]
    ivh::rect locali [expr {$x - 0.085}] [expr {min($y, $edge)}] [expr {$x + 0.085}] [expr {max($y, $edge)}]
}

# poly contact of a gate between the rows, 0.25 um from both diffusions
proc ivh::gatecontact {name} {
    set x [dict get $ivh::grid_columns $name]
    ivh::polycontact $x 1.885
    ivh::rect locali [expr {$x - 0.085}] 1.72 [expr {$x + 0.085}] 2.05
}

# poly contact under the nfets, 0.225 um below the diffusion (licon.14)
proc ivh::bottomcontact {name} {
    set x [dict get $ivh::grid_columns $name]
    ivh::rect polycont [expr {$x - 0.085}] 0.425 [expr {$x + 0.085}] 0.595
    ivh::rect locali [expr {$x - 0.165}] 0.425 [expr {$x + 0.165}] 0.64
}

# the same on a poly strip, away from the gates
proc ivh::barcontact {name} {
    set x [dict get $ivh::grid_columns $name]
    ivh::rect poly [expr {$x - 0.135}] 0.375 [expr {$x + 0.135}] 0.645
    ivh::bottomcontact $name
}
