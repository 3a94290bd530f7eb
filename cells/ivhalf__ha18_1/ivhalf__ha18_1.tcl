source tech/template.tcl

ivh::begin ivhalf__ha18_1 18
ivh::ports {A B VGND VNB VPB VPWR S CO}
ivh::wells
ivh::bands
ivh::rails

# gate order A B A A_N B_N B A | B CO_N
# with one break, only this order and its mirror share diffusion between
# the XOR, the NAND and the A inverter, and the B inverter and the CO
# inverter share the second island
set gates {0.47 1.25 2.03 2.87 3.67 4.55 5.33 6.7 7.54}

# diffusion islands; an end reaches 0.285 um past its gate to keep 0.06 um
# of diffusion beyond an end contact (licon.5c)
foreach {first last} {0 6 7 8} {
    set x1 [expr {[lindex $gates $first] - 0.285}]
    set x2 [expr {[lindex $gates $last] + $ivh::gate_l + 0.285}]
    ivh::rect mvndiff $x1 $ivh::nfet_y $x2 [expr {$ivh::nfet_y + $ivh::wn}]
    ivh::rect mvpdiff $x1 $ivh::pfet_y $x2 [expr {$ivh::pfet_y + $ivh::wp}]
}

# routing grid: c* are diffusion columns, g* gate centres
set column [dict create \
    c0 0.33 g0 0.72 c1 1.11 g1 1.5 c2 1.89 g2 2.28 \
    c3 2.7 g3 3.12 c4 3.52 g4 3.92 c5 4.36 g5 4.8 \
    c6 5.19 g6 5.58 c7 5.97 c8 6.56 g7 6.95 c9 7.37 \
    g8 7.79 c10 8.18]
# level 0 runs under the nfets, 1 and 2 in the nfet row, 3 and 4 between
# the rows, where the gate contacts sit at 1.885 um, and 5 to 8 in the pfet row
set level {0.555 0.955 1.295 1.665 2.035 2.405 2.775 3.145 3.515}

ivh::grid $column $level

# g0, g2, g5 and g7 reach down to the poly strips under the nfets
foreach left $gates index {0 1 2 3 4 5 6 7 8} {
    switch $index {
        0 - 2 - 5 - 7 { ivh::gate $left 0.33 }
        default { ivh::gate $left }
    }
}

# VGND
ivh::wire {c1 1} {c1 2}
ivh::wire {c1 1} {g1 1}
ivh::wire {g1 0} {g1 1}
ivh::wire {c5 1} {g6 1}
ivh::wire {g6 0} {g6 1}
ivh::wire {c9 0} {c9 1}
ivh::rail {c9 0}
ivh::rail {g6 0}
ivh::rail {g1 0}
ivh::contact mvndiffc {c1 1}
ivh::contact mvndiffc {c1 2}
ivh::contact mvndiffc {c5 1} x
ivh::contact mvndiffc {c9 1} x
ivh::grow {c1 1} y
ivh::grow {c1 2} y

# VPWR
ivh::wire {c0 5} {c0 8}
ivh::rail {c6 8}
ivh::rail {c0 8}
ivh::rail {c9 8}
ivh::rail {c2 8}
ivh::contact mvpdiffc {c0 5}
ivh::contact mvpdiffc {c0 6}
ivh::contact mvpdiffc {c0 7}
ivh::contact mvpdiffc {c0 8}
ivh::contact mvpdiffc {c2 8} x
ivh::contact mvpdiffc {c6 8} x
ivh::contact mvpdiffc {c9 8} x
ivh::grow {c0 5} y
ivh::grow {c0 8} y

# A
ivh::rect poly 0.645 0.33 2.355 0.48
ivh::wire {c2 3} {g2 3}
ivh::wire {g2 1} {g2 3}
ivh::wire {g2 1} {g4 1}
ivh::wire {g4 1} {g4 2}
ivh::wire {g4 2} {g5 2}
ivh::wire {g5 2} {g5 3}
ivh::wire {g5 3} {g6 3}
ivh::gatecontact g2
ivh::gatecontact g6
ivh::pin A 4.715 1.580 5.665 1.750 input

# B
ivh::rect poly 4.725 0.33 7.025 0.48
ivh::wire {g1 2} {g1 3}
ivh::wire {g1 2} {c2 2}
ivh::wire {g1 4} {c2 4}
ivh::wire {c2 0} {c2 2}
ivh::wire {c2 0} {g5 0}
ivh::gatecontact g1
ivh::bottomcontact g5
ivh::pin B 1.415 1.950 1.975 2.120 input

# A_N
ivh::wire {c0 1} {c0 2}
ivh::wire {c0 2} {g0 2}
ivh::wire {g0 2} {g0 4}
ivh::wire {g0 4} {c1 4}
ivh::wire {c1 4} {c1 5}
ivh::wire {c1 5} {c3 5}
ivh::wire {c3 4} {c3 6}
ivh::wire {c3 4} {g3 4}
ivh::wire {c3 6} {c7 6}
ivh::gatecontact g3
ivh::contact mvndiffc {c0 1}
ivh::contact mvndiffc {c0 2}
ivh::contact mvpdiffc {c7 6} x
ivh::grow {c0 1} y
ivh::grow {c0 2} y

# B_N
ivh::wire {g4 4} {c6 4}
ivh::wire {c6 4} {c6 5}
ivh::wire {c6 5} {c8 5}
ivh::wire {c8 2} {c8 5}
ivh::gatecontact g4
ivh::contact mvndiffc {c8 2} y
ivh::contact mvpdiffc {c8 5} x

# PU
ivh::wire {c3 8} {c5 8}
ivh::contact mvpdiffc {c3 8} x
ivh::contact mvpdiffc {c5 8} x

# S
ivh::wire {c3 2} {c4 2}
ivh::wire {c4 2} {c4 5}
ivh::contact mvndiffc {c3 2} x
ivh::contact mvpdiffc {c4 5} x
ivh::pin S 2.535 1.210 3.605 1.380 output

# CO_N
ivh::wire {c1 7} {c1 8}
ivh::wire {c7 1} {c7 2}
ivh::wire {c1 7} {c9 7}
ivh::wire {c7 0} {c7 1}
ivh::wire {c7 0} {g7 0}
ivh::wire {g7 0} {g7 2}
ivh::wire {g7 2} {c9 2}
ivh::wire {c9 2} {c9 7}
ivh::wire {c9 3} {g8 3}
ivh::gatecontact g8
ivh::contact mvndiffc {c7 1}
ivh::contact mvndiffc {c7 2}
ivh::contact mvpdiffc {c1 7}
ivh::contact mvpdiffc {c1 8} x
ivh::grow {c1 7} y
ivh::grow {c7 1} y
ivh::grow {c7 2} y

# CO, with its pin reaching over the 8.40 um track
ivh::wire {c10 5} {c10 8}
ivh::wire {c10 1} {c10 2}
ivh::wire {c10 2} {c10 5}
ivh::rect locali 7.705 1.21 8.485 1.38
ivh::contact mvndiffc {c10 1}
ivh::contact mvndiffc {c10 2}
ivh::contact mvpdiffc {c10 5}
ivh::contact mvpdiffc {c10 6}
ivh::contact mvpdiffc {c10 7}
ivh::contact mvpdiffc {c10 8} x
ivh::grow {c10 5} y
ivh::grow {c10 1} y
ivh::grow {c10 2} y
ivh::pin CO 7.705 1.210 8.485 1.380 output

ivh::finish build/mag
quit -noprompt
