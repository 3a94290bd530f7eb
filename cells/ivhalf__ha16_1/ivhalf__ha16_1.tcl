source tech/template.tcl

ivh::begin ivhalf__ha16_1 17
ivh::ports {A B VGND VNB VPB VPWR S CO}
ivh::wells
ivh::bands
ivh::rails

# gate columns, left to right: inverter A, XOR A and B, XOR A_N and B_N,
# inverter B, NOR A_N and B_N
set gates {0.51 1.29 2.07 3.44 4.22 5.59 6.37 7.15}

# three diffusion islands a row, whose ends reach 0.285 um past the gate to
# keep 0.06 um of diffusion beyond an end contact (licon.5c)
foreach {first last} {0 2 3 4 5 7} {
    set x1 [expr {[lindex $gates $first] - 0.285}]
    set x2 [expr {[lindex $gates $last] + $ivh::gate_l + 0.285}]
    ivh::rect mvndiff $x1 $ivh::nfet_y $x2 [expr {$ivh::nfet_y + $ivh::wn}]
    ivh::rect mvpdiff $x1 $ivh::pfet_y $x2 [expr {$ivh::pfet_y + $ivh::wp}]
}

# routing grid: c* are diffusion contact columns, g* gate centres
set column [dict create \
    c0 0.37 g0 0.76 c1 1.15 g1 1.54 c2 1.93 g2 2.32 c3L 2.71 c3R 3.30 g3 3.69 c4 4.08 \
    g4 4.47 c5L 4.86 c5R 5.45 g5 5.84 c6 6.23 g6 6.62 c7 7.01 g7 7.40 c8 7.79]
# level 0 runs under the nfets, 1 and 2 in the nfet row, 3 between the rows,
# 4 to 7 in the pfet row
set level {0.555 0.955 1.295 1.885 2.405 2.775 3.145 3.515}

proc point {spec} {
    lassign $spec name index
    return [list [dict get $::column $name] [lindex $::level $index]]
}

proc wire {from to} {
    lassign [point $from] x1 y1
    lassign [point $to] x2 y2
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    ivh::rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}

# a contact with li1 grown 0.08 um along x or y where no wire covers it (li.5)
proc contact {layer at {grow {}}} {
    lassign [point $at] x y
    ivh::rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    switch $grow {
        x { ivh::rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}] }
        y { ivh::rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}] }
    }
}

# li1 from a level to the VGND or VPWR rail
proc rail {name index} {
    lassign [point [list $name $index]] x y
    set edge [expr {$index == 0 ? 0 : $ivh::height}]
    ivh::rect locali [expr {$x - 0.085}] [expr {min($y, $edge)}] [expr {$x + 0.085}] [expr {max($y, $edge)}]
}

# g1 and g2 reach down to their poly contacts under the nfets, g3 and g6 to y 0.33 um
foreach left $gates index {0 1 2 3 4 5 6 7} {
    switch $index {
        1 - 2 { ivh::gate $left 0.345 }
        3 - 6 { ivh::gate $left 0.33 }
        default { ivh::gate $left }
    }
}

# A strap between the rows
ivh::rect poly 1.01 1.76 1.29 2.01

# A_N strip under the nfets, 0.21 um below the ends of g4 and g5
ivh::rect poly 3.44 0.33 6.87 0.48

# poly contacts under the nfets keep 0.19 um from the diffusion (licon.14)
proc bottomcontact {name} {
    set x [dict get $::column $name]
    ivh::rect polycont [expr {$x - 0.085}] 0.425 [expr {$x + 0.085}] 0.595
    ivh::rect locali [expr {$x - 0.165}] 0.425 [expr {$x + 0.165}] 0.64
}

# VGND
wire {g0 0} {g0 1}
wire {g0 1} {c3R 1}
wire {c1 1} {c1 2}
wire {c6 0} {c6 2}
wire {c8 0} {c8 1}
foreach name {g0 c6 c8} { rail $name 0 }
contact mvndiffc {c1 1}
contact mvndiffc {c1 2} y
contact mvndiffc {c3R 1} x
contact mvndiffc {c6 1}
contact mvndiffc {c6 2} y
contact mvndiffc {c8 1} x

# VPWR
wire {c1 4} {c1 7}
wire {c3L 5} {c3L 7}
wire {c6 5} {c6 7}
foreach name {c1 c3L c6} { rail $name 7 }
foreach at {{c1 5} {c1 6} {c1 7} {c3L 6} {c3L 7} {c6 6} {c6 7}} { contact mvpdiffc $at }
contact mvpdiffc {c1 4} y
contact mvpdiffc {c3L 5} x
contact mvpdiffc {c6 5} x

# A, on the 1.20 and 1.68 um tracks
ivh::rect locali 1.065 0.425 1.765 0.64
bottomcontact g1
ivh::pin A 1.065 0.425 1.765 0.64 input

# B, from g2 under the nfets to the contact of g5 between the rows
ivh::rect locali 2.155 0.425 5.925 0.64
bottomcontact g2
wire {g5 0} {g5 3}
contact polycont {g5 3} y
ivh::pin B 2.155 0.425 5.925 0.64 input

# A_N, from the inverter to g3 between the rows
wire {c0 1} {c0 7}
wire {c0 3} {g3 3}
contact mvndiffc {c0 1} y
contact mvndiffc {c0 2}
foreach at {{c0 4} {c0 5} {c0 6}} { contact mvpdiffc $at }
contact mvpdiffc {c0 7} x
contact polycont {g3 3} y

# B_N, from the inverter to g4 between the rows and to g7 through the pfet row
wire {g4 3} {c5R 3}
wire {c5R 2} {c5R 7}
wire {c5R 4} {g7 4}
wire {g7 3} {g7 4}
contact polycont {g4 3} y
contact mvndiffc {c5R 2} y
foreach at {{c5R 4} {c5R 5} {c5R 6}} { contact mvpdiffc $at }
contact mvpdiffc {c5R 7} x
contact polycont {g7 3} y

# S, on the 1.295 um met1 track
wire {c3L 2} {c5L 2}
wire {c4 2} {c4 4}
wire {c5L 1} {c5L 2}
contact mvndiffc {c3L 2} x
contact mvpdiffc {c4 4} x
contact mvndiffc {c5L 1} x
contact mvndiffc {c5L 2} y
ivh::pin S 2.625 1.21 4.945 1.38 output

# CO, on the 1.295 um met1 track
wire {c7 1} {c7 2}
wire {c7 2} {c8 2}
wire {c8 2} {c8 7}
ivh::rect locali 6.875 1.21 7.01 1.38
contact mvndiffc {c7 1} y
contact mvndiffc {c7 2} y
foreach at {{c8 4} {c8 5} {c8 6}} { contact mvpdiffc $at }
contact mvpdiffc {c8 7} x
ivh::pin CO 6.875 1.21 7.875 1.38 output

# P1, the XOR pull-up node
wire {c2 4} {c2 7}
wire {c2 4} {c3R 4}
wire {c3R 4} {c3R 7}
wire {c3R 5} {c5L 5}
wire {c5L 4} {c5L 7}
foreach name {c2 c3R c5L} {
    contact mvpdiffc [list $name 4] y
    contact mvpdiffc [list $name 5]
    contact mvpdiffc [list $name 6]
    contact mvpdiffc [list $name 7] x
}

ivh::finish build/mag
quit -noprompt
