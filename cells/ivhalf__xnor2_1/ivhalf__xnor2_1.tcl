source tech/template.tcl

ivh::begin ivhalf__xnor2_1 13
ivh::ports {A B VGND VNB VPB VPWR Y}
ivh::wells
ivh::bands
ivh::rails

# li1 strip 0.17 wide centred on x
proc bar {x y1 y2} {
    ivh::rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# li1 pad over one contact, enclosed left and right
proc pad {x y} {
    ivh::rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# gate order B A | A A_N B B_N
# no gate order lets both networks run in one unbroken strip, so both rows
# break after the inverters
set gates {0.47 1.43 2.84 3.62 4.40 5.18}
lassign $gates b_inv a_inv a_gate an_gate b_gate bn_gate
foreach {first last} {0 1 2 5} {
    set part [lrange $gates $first $last]
    lassign [ivh::row n $part {}] columns nys
    lassign [ivh::row p $part {}] columns pys
    lappend xs {*}$columns
}
lassign $nys n1 n2
lassign $pys p1 p2 p3 p4
lassign $xs bn_x rail_x an_x left_x y_x middle_x right_x end_x

# diffusion contacts
# a column keeps only the contact levels that its own wiring needs, because
# other nets pass above or below it
foreach {x ys} [list $bn_x "$n1 $n2" $rail_x "$n1 $n2" $an_x "$n1 $n2" $left_x "$n1 $n2" \
        $y_x $n2 $right_x $n1 $end_x "$n1 $n2"] {
    ivh::contacts mvndiffc $x $ys
}
foreach {x ys} [list $bn_x "$p1 $p2 $p3 $p4" $rail_x $p4 $an_x "$p1 $p2" $left_x $p4 \
        $y_x "$p1 $p2" $middle_x $p1 $right_x "$p1 $p2" $end_x "$p1 $p2 $p3 $p4"] {
    ivh::contacts mvpdiffc $x $ys
}

# gates
# both B gates hang from a poly bus below the nfets, and both A gates meet
# between the rows under the A_N wire
foreach gate $gates {
    ivh::gate $gate
}
foreach gate [list $b_inv $b_gate] {
    ivh::rect poly $gate 0.15 [expr {$gate + 0.5}] 0.69
}
ivh::rect poly $b_inv 0.15 [expr {$b_gate + 0.5}] 0.48
ivh::rect poly [expr {$a_inv + 0.5}] 1.73 $a_gate 2.0
set b_contact [expr {$b_inv + 0.25}]
set a_contact [expr {$a_inv + 0.25}]
set an_contact [expr {$an_gate + 0.25}]
set bn_contact [expr {$bn_gate + 0.29}]
foreach x [list $b_contact $a_contact $an_contact $bn_contact] {
    ivh::polycontact $x 1.905
}

set nbottom [expr {$n1 - 0.165}]
set ntop [expr {$n2 + 0.165}]
set pbottom [expr {$p1 - 0.165}]
set ptop [expr {$p4 + 0.165}]

# rails
bar $rail_x 0 $ntop
pad $right_x $n1
bar $right_x 0 $n1
foreach x [list $rail_x $left_x] {
    pad $x $p4
    bar $x $p4 $ivh::height
}
bar $end_x $pbottom $ivh::height

# B_N along the third pfet level
bar $bn_x $nbottom $ptop
ivh::rect locali $bn_x [expr {$p3 - 0.085}] [expr {$bn_contact + 0.085}] [expr {$p3 + 0.085}]
bar $bn_contact 1.74 [expr {$p3 + 0.085}]

# A_N between the rows
bar $an_x $nbottom $p2
pad $an_x $p2
ivh::rect locali $an_x 1.82 $an_contact 1.99
bar $an_contact 1.74 2.07

# pull-down middle, under Y and over the rail
set rise_x [expr {$b_gate + 0.21}]
bar $left_x $nbottom $ntop
ivh::rect locali $left_x [expr {$n1 - 0.085}] $rise_x [expr {$n1 + 0.085}]
bar $rise_x [expr {$n1 - 0.085}] [expr {$n2 + 0.085}]
ivh::rect locali $rise_x [expr {$n2 - 0.085}] $end_x [expr {$n2 + 0.085}]
bar $end_x $nbottom $ntop

# pull-up middle over the Y column
bar $y_x $pbottom $p2
ivh::rect locali [expr {$y_x - 0.165}] [expr {$p2 - 0.085}] [expr {$right_x + 0.165}] [expr {$p2 + 0.085}]
bar $right_x $pbottom $p2

# Y, with its pin on the 4.56 um track
pad $y_x $n2
ivh::rect locali $y_x [expr {$n2 - 0.085}] $middle_x [expr {$n2 + 0.085}]
bar $middle_x [expr {$n2 - 0.085}] $p1
pad $middle_x $p1
set track 4.56
ivh::pin Y [expr {$middle_x - 0.085}] 1.62 [expr {$track + 0.085}] [expr {$p1 + 0.085}] output

# inputs over their inverter gates
foreach {name x} [list B $b_contact A $a_contact] {
    bar $x 1.21 2.12
    ivh::pin $name [expr {$x - 0.085}] 1.21 [expr {$x + 0.085}] 2.12 input
}

ivh::finish build/mag
quit -noprompt
