source tech/template.tcl

ivh::begin ivhalf__fa28_1 25
ivh::ports {A B CI VGND VNB VPB VPWR S CO}
ivh::wells
ivh::bands
ivh::rails

# gate order CO_N CO_N A CI B B A CI CI A | B B A S_N, one column for each nfet
# and pfet pair, since the two networks of the mirror adder have the same shape
# CO, S, CO_N and ND2 (PU2 in the pfet row) each join an odd number of devices,
# so no order shares diffusion all the way and the row takes one break
set gates {0.47 1.25 2.03 2.81 3.59 4.37 5.08 5.79 6.57 7.35 8.72 9.5 10.21 10.99}

# diffusion islands; an end reaches 0.285 um past its gate to keep 0.06 um
# of diffusion beyond an end contact (licon.5c)
foreach {first last} {0 9 10 13} {
    set x1 [expr {[lindex $gates $first] - 0.285}]
    set x2 [expr {[lindex $gates $last] + $ivh::gate_l + 0.285}]
    ivh::rect mvndiff $x1 $ivh::nfet_y $x2 [expr {$ivh::nfet_y + $ivh::wn}]
    ivh::rect mvpdiff $x1 $ivh::pfet_y $x2 [expr {$ivh::pfet_y + $ivh::wp}]
}

# routing grid: c* are diffusion columns, g* gate centres; ND1, ND3 and ND4
# take no contact, so the gates beside them are only 0.21 um apart (poly.2)
set column [dict create c0 0.33 g0 0.72 c1 1.11 g1 1.5 c2 1.89 g2 2.28 c3 2.67 \
    g3 3.06 c4 3.45 g4 3.84 c5 4.23 g5 4.62 c6 4.975 g6 5.33 c7 5.685 g7 6.04 \
    c8 6.43 g8 6.82 c9 7.21 g9 7.6 c10 7.99 c11 8.58 g10 8.97 c12 9.36 g11 9.75 \
    c13 10.105 g12 10.46 c14 10.85 g13 11.24 c15 11.63]
# level 0 runs under the nfets, 1 and 2 in the nfet row, 3 and 4 between
# the rows, where the gate contacts sit at 1.885 um, and 5 to 8 in the pfet row
set level {0.555 0.955 1.295 1.665 2.035 2.405 2.775 3.145 3.515}

ivh::grid $column $level

# the A gates reach down to the A strip under the nfets
foreach left $gates index {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {
    switch $index {
        2 - 6 - 9 - 12 { ivh::gate $left 0.33 }
        default { ivh::gate $left }
    }
}

# A strip, 0.21 um below the ends of the other gates
ivh::rect poly 2.03 0.33 10.71 0.48

# neighbouring gates of one signal joined between the rows
ivh::rect poly 0.97 1.76 1.25 2.01
ivh::rect poly 4.09 1.76 4.37 2.01
ivh::rect poly 6.29 1.76 6.57 2.01
ivh::rect poly 9.22 1.76 9.5 2.01

# VGND
ivh::wire {c1 0} {c1 1}
ivh::wire {c8 0} {c8 1}
ivh::wire {c14 0} {c14 2}
ivh::rail {c1 0}
ivh::rail {c8 0}
ivh::rail {c14 0}
ivh::contact mvndiffc {c1 1} x
ivh::contact mvndiffc {c8 1} x
ivh::contact mvndiffc {c14 1}
ivh::contact mvndiffc {c14 2} y

# VPWR
ivh::wire {c1 7} {c1 8}
ivh::rail {c1 8}
ivh::rail {c8 8}
ivh::rail {c14 8}
ivh::contact mvpdiffc {c1 7} x
ivh::contact mvpdiffc {c1 8}
ivh::contact mvpdiffc {c8 8} x
ivh::contact mvpdiffc {c14 8} y

# A
ivh::wire {c2 3} {g2 3}
ivh::wire {g2 3} {g2 4}
ivh::gatecontact g2
ivh::pin A 1.805 1.580 2.365 1.750 input

# B
ivh::wire {c6 2} {c8 2}
ivh::wire {c5 3} {c6 3}
ivh::wire {c8 3} {g10 3}
ivh::wire {g5 3} {g5 4}
ivh::wire {c6 2} {c6 3}
ivh::wire {c8 2} {c8 3}
ivh::wire {g10 3} {g10 4}
ivh::gatecontact g5
ivh::gatecontact g10
ivh::pin B 6.345 1.580 9.055 1.750 input

# CI
ivh::wire {g3 4} {g4 4}
ivh::wire {g4 5} {g7 5}
ivh::wire {g3 3} {g3 4}
ivh::wire {g4 4} {g4 5}
ivh::wire {g7 3} {g7 5}
ivh::gatecontact g3
ivh::gatecontact g7
ivh::pin CI 3.755 2.320 6.125 2.490 input

# CO_N to the gate pair at the left end
ivh::wire {c10 2} {c12 2}
ivh::wire {g1 4} {c2 4}
ivh::wire {c2 5} {c4 5}
ivh::wire {c4 6} {c12 6}
ivh::wire {g1 3} {g1 4}
ivh::wire {c2 4} {c2 5}
ivh::wire {c4 5} {c4 6}
ivh::wire {c12 1} {c12 6}
ivh::gatecontact g1
ivh::contact mvndiffc {c10 2} x
ivh::contact mvpdiffc {c10 6}
ivh::contact mvndiffc {c12 1} y
ivh::contact mvndiffc {c12 2}
ivh::contact mvpdiffc {c12 5}
ivh::contact mvpdiffc {c12 6} x

# S_N over the pfets to the S inverter
ivh::wire {c1 2} {c5 2}
ivh::wire {c1 6} {g3 6}
ivh::wire {g12 6} {g13 6}
ivh::wire {c3 7} {g12 7}
ivh::wire {c1 2} {c1 6}
ivh::wire {c3 6} {c3 7}
ivh::wire {g3 6} {g3 7}
ivh::wire {c5 1} {c5 2}
ivh::wire {c5 7} {c5 8}
ivh::wire {g12 6} {g12 7}
ivh::wire {g13 3} {g13 6}
ivh::gatecontact g13
ivh::contact mvndiffc {c3 2}
ivh::contact mvpdiffc {c3 6}
ivh::contact mvpdiffc {c3 7} x
ivh::contact mvndiffc {c5 1} y
ivh::contact mvndiffc {c5 2} x
ivh::contact mvpdiffc {c5 7}
ivh::contact mvpdiffc {c5 8} x

# ND2 across the break
ivh::wire {c9 1} {c11 1}
ivh::wire {c9 1} {c9 2}
ivh::contact mvndiffc {c9 1} y
ivh::contact mvndiffc {c9 2} x
ivh::contact mvndiffc {c11 1} x

# PU2 across the break
ivh::wire {c9 5} {c11 5}
ivh::contact mvpdiffc {c9 5} x
ivh::contact mvpdiffc {c11 5} x

# ND5
ivh::wire {c2 1} {c4 1}
ivh::contact mvndiffc {c2 1} x
ivh::contact mvndiffc {c4 1} x

# PU5
ivh::wire {c2 8} {c4 8}
ivh::wire {c2 7} {c2 8}
ivh::contact mvpdiffc {c2 7} x
ivh::contact mvpdiffc {c2 8} x
ivh::contact mvpdiffc {c4 8} x

# S
ivh::wire {g13 0} {c15 0}
ivh::wire {c15 0} {c15 8}
ivh::contact mvndiffc {c15 1}
ivh::contact mvndiffc {c15 2}
ivh::contact mvpdiffc {c15 5}
ivh::contact mvpdiffc {c15 6}
ivh::contact mvpdiffc {c15 7}
ivh::contact mvpdiffc {c15 8} x
ivh::pin S 11.155 0.470 11.715 0.640 output

# CO
ivh::wire {c0 0} {g0 0}
ivh::wire {c0 0} {c0 8}
ivh::contact mvndiffc {c0 1}
ivh::contact mvndiffc {c0 2}
ivh::contact mvpdiffc {c0 5}
ivh::contact mvpdiffc {c0 6}
ivh::contact mvpdiffc {c0 7}
ivh::contact mvpdiffc {c0 8} x
ivh::pin CO 0.245 0.470 0.805 0.640 output

ivh::finish build/mag
quit -noprompt
