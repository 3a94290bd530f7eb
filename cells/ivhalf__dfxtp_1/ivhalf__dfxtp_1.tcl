source tech/template.tcl

ivh::begin ivhalf__dfxtp_1 23
ivh::ports {CLK D VGND VNB VPB VPWR Q}
ivh::wells
ivh::bands
ivh::rails

# gate order, nfet over pfet:
#   CLK, D over m_n, clkn, clkp, m_n over D, clkn | s, m over s_n, clkp, clkn, s_n over m, s_n
# Each row is one path of shared diffusion broken once. The master's nfet
# loop runs forward and its pfet loop backward, and the slave's likewise, so
# that each transmission gate shares its column and its clock with a feedback
# device; four columns split their poly between the rows.
set gates {0.47 1.33 2.11 2.95 3.73 4.555 5.925 6.75 7.53 8.37 9.15 9.99}
set gate_l $ivh::gate_l

# routing grid: c* are diffusion columns, g* gate centres; level 0 runs under
# the nfets, 1 and 2 in the nfet row, 3 and 4 between the rows, 5 to 8 in the
# pfet row
set column [dict create c0 0.33 g0 0.72 c1 1.15 g1 1.58 c2 1.97 g2 2.36 c3 2.81 g3 3.2 \
    c4 3.59 d4 3.56 g4 3.98 c5 4.405 g5 4.805 c6 5.195 c7 5.785 g6 6.175 c8 6.565 g7 7.0 \
    c9 7.39 g8 7.78 c10 8.23 g9 8.62 c11 9.01 g10 9.4 c12 9.82 g11 10.24 c13 10.63 q 10.8]
set level {0.555 0.955 1.295 1.665 1.885 2.405 2.775 3.145 3.515}
ivh::grid $column $level

proc column_x {name} { return [dict get $::column $name] }
proc level_y {index} { return [lindex $::level $index] }
proc gate_left {index} { return [lindex $::gates $index] }
proc gate_right {index} { return [expr {[lindex $::gates $index] + $::gate_l}] }

# diffusion
# The feedback devices (W = 0.42 um) keep the bottom of the nfet row and the
# top of the pfet row. Full-width diffusion stops 0.075 um short of a narrow
# gate (poly.4) and reaches 0.25 um past a full-width one (poly.7), so every
# column beside a step is 0.325 um or more.
set ntop [expr {$ivh::nfet_y + $ivh::wn}]
set ptop [expr {$ivh::pfet_y + $ivh::wp}]
set nnarrow [expr {$ivh::nfet_y + 0.42}]
set pnarrow [expr {$ptop - 0.42}]
foreach {first last} {0 5 6 11} {
    set x1 [expr {[gate_left $first] - 0.285}]
    set x2 [expr {[gate_right $last] + 0.285}]
    ivh::rect mvndiff $x1 $ivh::nfet_y $x2 $nnarrow
    ivh::rect mvpdiff $x1 $pnarrow $x2 $ptop
}
foreach {x1 x2} [list 0.185 [expr {[gate_left 3] - 0.075}] \
        [expr {[gate_right 4] + 0.075}] [expr {[gate_right 5] + 0.285}] \
        [expr {[gate_left 6] - 0.285}] [expr {[gate_left 9] - 0.075}] \
        [expr {[gate_right 10] + 0.075}] [expr {[gate_right 11] + 0.285}]] {
    ivh::rect mvndiff $x1 $ivh::nfet_y $x2 $ntop
}
foreach {x1 x2} [list 0.185 [expr {[gate_left 1] - 0.075}] \
        [expr {[gate_right 2] + 0.075}] [expr {[gate_right 5] + 0.285}] \
        [expr {[gate_left 6] - 0.285}] [expr {[gate_left 7] - 0.075}] \
        [expr {[gate_right 8] + 0.075}] [expr {[gate_right 11] + 0.285}]] {
    ivh::rect mvpdiff $x1 $ivh::pfet_y $x2 $ptop
}

# gates; a split column has its nfet poly and its pfet poly apart between
# the rows, each with its own contact
set nbottom [expr {$ivh::nfet_y - 0.13}]
set pend [expr {$ptop + 0.13}]
foreach index {2 3 5 6 8 9 11} {
    ivh::gate [gate_left $index]
}
ivh::gate [gate_left 0] 0.345
ivh::gate [gate_left 1] 0.345 [expr {$ntop + 0.13}]
ivh::gate [gate_left 1] 2.61 $pend
ivh::gate [gate_left 4] 0.345 [expr {$nnarrow + 0.13}]
ivh::gate [gate_left 4] 1.75 $pend
ivh::gate [gate_left 7] $nbottom 2.05
ivh::gate [gate_left 7] 2.61 $pend
ivh::gate [gate_left 10] 0.345 [expr {$nnarrow + 0.13}]
ivh::gate [gate_left 10] 1.75 $pend

# contacts on a vertical li1 strip; the strip passes 0.08 um beyond its end
# contacts unless grow names an end to widen along x instead (li.5)
proc strip {name type levels {grow {}}} {
    set x [column_x $name]
    set low [level_y [lindex $levels 0]]
    set high [level_y [lindex $levels end]]
    foreach index $levels {
        ivh::contact $type [list $name $index]
    }
    set y1 [expr {$low - 0.165}]
    set y2 [expr {$high + 0.165}]
    if {"low" in $grow} {
        set y1 [expr {$low - 0.085}]
        ivh::grow [list $name [lindex $levels 0]] x
    }
    if {"high" in $grow} {
        set y2 [expr {$high + 0.085}]
        ivh::grow [list $name [lindex $levels end]] x
    }
    ivh::rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# poly contact in the pfet row, under a narrow pfet
proc pfetcontact {name index grow} {
    ivh::contact polycont [list $name $index] $grow
}

proc mcon {at} {
    ivh::contact viali $at
}

# met1 run through mcons on one level
proc run {index first last} {
    set y [level_y $index]
    ivh::rect metal1 [expr {[column_x $first] - 0.145}] [expr {$y - 0.115}] [expr {[column_x $last] + 0.145}] [expr {$y + 0.115}]
}

# VGND
foreach {name levels} {c1 {1 2} c5 {1} c8 {1 2} c12 {1}} {
    strip $name mvndiffc $levels
    ivh::rect locali [expr {[column_x $name] - 0.085}] 0 [expr {[column_x $name] + 0.085}] [level_y 1]
}

# VPWR
strip c1 mvpdiffc {8} {low high}
strip c5 mvpdiffc {6 7 8}
strip c8 mvpdiffc {8} {low high}
strip c12 mvpdiffc {6 7 8}
foreach name {c1 c5 c8 c12} {
    ivh::rect locali [expr {[column_x $name] - 0.085}] [level_y 8] [expr {[column_x $name] + 0.085}] $ivh::height
}

# CLK
ivh::bottomcontact g0
ivh::pin CLK 0.555 0.425 0.885 0.64 input

# clkn, from the clock inverter along met1 to g2, g5 and g9
strip c0 mvndiffc {1 2} {low}
strip c0 mvpdiffc {5 6 7 8} {high}
ivh::wire {c0 2} {c0 5}
pfetcontact g2 5 y
ivh::gatecontact g5
ivh::gatecontact g9
ivh::wire {g5 4} {g5 5}
ivh::wire {g9 4} {g9 5}
foreach at {{c0 5} {g2 5} {g5 5} {g9 5}} { mcon $at }
run 5 c0 g9

# clkp, from the second clock inverter along met1 to g3 and g8
strip c6 mvndiffc {1 2}
strip c6 mvpdiffc {5 6 7 8} {high}
ivh::wire {c6 2} {c6 5}
ivh::gatecontact g3
ivh::wire {g3 4} {g3 6}
pfetcontact g8 6 x
foreach at {{g3 6} {c6 6} {g8 6}} { mcon $at }
run 6 g3 g8

# D, from its pin under the nfets to g1 and over to the pfet gate of g4; its
# riser d4 sits 0.03 um left of c4 to keep li.3 from the m_n contact of g4
ivh::bottomcontact g1
ivh::wire {g1 0} {d4 0}
ivh::wire {d4 0} {d4 3}
ivh::wire {d4 3} {g4 3}
ivh::gatecontact g4
ivh::pin D 1.415 0.47 3.645 0.64 input

# d_n, up column c2 and along level 7 to c4
strip c2 mvndiffc {1 2} {low}
ivh::wire {c2 2} {c2 7}
ivh::wire {c2 7} {c4 7}
strip c4 mvpdiffc {6 7 8} {high}

# m, from c3 along met1 to the gates of g7 and g10
strip c3 mvndiffc {1} {low}
ivh::contact mvpdiffc {c3 5}
ivh::wire {c3 1} {c3 5}
ivh::rect locali [expr {[column_x c3] - 0.085}] [level_y 5] [expr {[column_x c3] + 0.085}] [expr {[level_y 5] + 0.165}]
ivh::gatecontact g7
ivh::gatecontact g10
foreach at {{c3 4} {g7 4} {g10 4}} { mcon $at }
run 4 c3 g10

# m_n, from the pfet gate of g1 and the nfet gate of g4 along met1 to c9 and c11
pfetcontact g1 6 y
ivh::wire {g1 2} {g1 6}
ivh::rect polycont [expr {[column_x g4] - 0.085}] 0.425 [expr {[column_x g4] + 0.085}] 0.595
ivh::rect locali [expr {[column_x g4] - 0.165}] 0.425 [expr {[column_x g4] + 0.165}] 0.64
ivh::wire {g4 0} {g4 2}
strip c9 mvndiffc {1 2}
strip c11 mvpdiffc {5 6 7 8} {high}
ivh::wire {c11 2} {c11 5}
foreach at {{g1 2} {g4 2} {c9 2} {c11 2}} { mcon $at }
run 2 g1 c11

# s, from the slave's transmission gate along level 5 to the gate of g6
strip c10 mvndiffc {1} {low}
strip c10 mvpdiffc {5 6 7 8} {high}
ivh::wire {c10 1} {c10 5}
ivh::gatecontact g6
ivh::wire {g6 4} {g6 5}
ivh::wire {g6 5} {c10 5}

# s_n, from the slave's inverter along level 6 to the pfet gate of g7, and
# along met1 to the nfet gate of g10 and to g11
strip c7 mvndiffc {1 2} {low}
strip c7 mvpdiffc {5 6 7 8} {high}
ivh::wire {c7 1} {c7 5}
pfetcontact g7 6 x
ivh::wire {c7 6} {g7 6}
ivh::bottomcontact g10
ivh::wire {g10 0} {g10 1}
ivh::gatecontact g11
ivh::wire {g11 1} {g11 4}

# s_n's met1 runs at 0.925 um, off the levels, so that it keeps met1's 0.14 um
# from m_n's run on level 2
foreach name {c7 g10 g11} {
    set at [column_x $name]
    ivh::rect locali [expr {$at - 0.085}] 0.84 [expr {$at + 0.085}] 1.01
    ivh::rect viali [expr {$at - 0.085}] 0.84 [expr {$at + 0.085}] 1.01
}
ivh::rect metal1 [expr {[column_x c7] - 0.145}] 0.81 [expr {[column_x g11] + 0.145}] 1.04

# Q, down to its pin under the nfets
strip c13 mvndiffc {1 2}
strip c13 mvpdiffc {5 6 7 8} {high}
ivh::wire {c13 0} {c13 5}
ivh::pin Q 10.545 0.47 10.885 0.64 output

ivh::finish build/mag
quit -noprompt
