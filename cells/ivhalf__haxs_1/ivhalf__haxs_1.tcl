source tech/template.tcl

ivh::begin ivhalf__haxs_1 19
ivh::ports {A B VGND VNB VPB VPWR S CO}
ivh::wells
ivh::bands
ivh::rails

# gate order A B | B_N A A_N B | S_N A_N B_N
# no order of the nine unit gates needs fewer than two breaks, so the input
# inverters, the XNOR, and the S inverter with the carry NOR each take an
# island
set gates {0.47 1.25 2.72 3.5 4.28 5.06 6.43 7.21 8.05}

# diffusion islands; an end reaches 0.285 um past its gate to keep 0.06 um
# of diffusion beyond an end contact (licon.5c)
foreach {first last} {0 1 2 5 6 8} {
    set x1 [expr {[lindex $gates $first] - 0.285}]
    set x2 [expr {[lindex $gates $last] + $ivh::gate_l + 0.285}]
    ivh::rect mvndiff $x1 $ivh::nfet_y $x2 [expr {$ivh::nfet_y + $ivh::wn}]
    ivh::rect mvpdiff $x1 $ivh::pfet_y $x2 [expr {$ivh::pfet_y + $ivh::wp}]
}

# routing grid: c* are diffusion columns, g* gate centres
set column [dict create \
    c0 0.33 g0 0.72 c1 1.11 g1 1.5 c2 1.89 c3 2.58 \
    g2 2.97 c4 3.36 g3 3.75 c5 4.14 g4 4.53 c6 4.92 \
    g5 5.31 c7 5.7 c8 6.29 g6 6.68 c9 7.07 g7 7.46 \
    c10 7.88 g8 8.3 c11 8.69]
# level 0 runs under the nfets, 1 and 2 in the nfet row, 3 and 4 between
# the rows, where the gate contacts sit at 1.885 um, and 5 to 8 in the pfet row
set level {0.555 0.955 1.295 1.665 2.035 2.405 2.775 3.145 3.515}

ivh::grid $column $level

# g0, g3, g4 and g7 reach down to the poly strips under the nfets
foreach left $gates index {0 1 2 3 4 5 6 7 8} {
    switch $index {
        0 - 3 - 4 - 7 { ivh::gate $left 0.33 }
        default { ivh::gate $left }
    }
}

# VGND
ivh::wire {c1 1} {c7 1}
ivh::wire {c7 0} {c7 1}
ivh::wire {c9 1} {g7 1}
ivh::wire {g7 0} {g7 1}
ivh::wire {c11 0} {c11 1}
ivh::rail {c11 0}
ivh::rail {g7 0}
ivh::rail {c7 0}
ivh::contact mvndiffc {c1 1} x
ivh::contact mvndiffc {c3 1} x
ivh::contact mvndiffc {c7 1} x
ivh::contact mvndiffc {c9 1} x
ivh::contact mvndiffc {c11 1} x

# VPWR
ivh::wire {c1 7} {c1 8}
ivh::rail {c1 8}
ivh::rail {c9 8}
ivh::rail {c4 8}
ivh::contact mvpdiffc {c1 7}
ivh::contact mvpdiffc {c1 8}
ivh::contact mvpdiffc {c4 8} x
ivh::contact mvpdiffc {c9 8} x
ivh::grow {c1 7} y
ivh::grow {c1 8} y

# A
ivh::rect poly 0.645 0.33 3.825 0.48
ivh::wire {g0 3} {g0 4}
ivh::gatecontact g0
ivh::pin A 0.635 1.580 0.805 2.120 input

# B
ivh::wire {g1 3} {c3 3}
ivh::wire {c3 2} {c3 3}
ivh::wire {c3 2} {c4 2}
ivh::wire {c4 2} {c4 3}
ivh::wire {c4 3} {g5 3}
ivh::gatecontact g1
ivh::gatecontact g5
ivh::pin B 3.275 1.580 5.395 1.750 input

# A_N
ivh::rect poly 4.455 0.33 7.535 0.48
ivh::wire {c0 5} {c0 8}
ivh::wire {c0 1} {c0 2}
ivh::wire {c0 0} {c0 1}
ivh::wire {c0 0} {g4 0}
ivh::wire {c0 2} {c0 5}
ivh::bottomcontact g4
ivh::contact mvndiffc {c0 1}
ivh::contact mvndiffc {c0 2}
ivh::contact mvpdiffc {c0 5}
ivh::contact mvpdiffc {c0 6}
ivh::contact mvpdiffc {c0 7}
ivh::contact mvpdiffc {c0 8} x
ivh::grow {c0 5} y
ivh::grow {c0 1} y
ivh::grow {c0 2} y

# B_N
ivh::wire {c2 5} {c2 8}
ivh::wire {c1 2} {c1 5}
ivh::wire {c1 2} {c2 2}
ivh::wire {c1 5} {c2 5}
ivh::wire {c2 4} {c2 5}
ivh::wire {c2 4} {c5 4}
ivh::wire {c5 4} {c5 5}
ivh::wire {c5 5} {g4 5}
ivh::wire {g4 5} {g4 7}
ivh::wire {g4 7} {g5 7}
ivh::wire {g5 6} {g5 7}
ivh::wire {g5 6} {c10 6}
ivh::wire {c10 4} {c10 6}
ivh::wire {c10 4} {g8 4}
ivh::gatecontact g2
ivh::gatecontact g8
ivh::contact mvndiffc {c2 2} x
ivh::contact mvpdiffc {c2 5}
ivh::contact mvpdiffc {c2 6}
ivh::contact mvpdiffc {c2 7}
ivh::contact mvpdiffc {c2 8} x
ivh::grow {c2 5} y

# PU
ivh::wire {c3 6} {c3 8}
ivh::wire {c5 7} {c5 8}
ivh::wire {c3 7} {c5 7}
ivh::wire {c5 8} {c7 8}
ivh::contact mvpdiffc {c3 6}
ivh::contact mvpdiffc {c3 7}
ivh::contact mvpdiffc {c3 8} x
ivh::contact mvpdiffc {c5 7}
ivh::contact mvpdiffc {c5 8} x
ivh::contact mvpdiffc {c7 8} x
ivh::grow {c3 6} y
ivh::grow {c5 7} y

# S_N
ivh::wire {c5 2} {c7 2}
ivh::wire {c6 5} {c7 5}
ivh::wire {c7 2} {c7 5}
ivh::wire {c7 4} {g6 4}
ivh::gatecontact g6
ivh::contact mvndiffc {c5 2} x
ivh::contact mvpdiffc {c6 5} y

# S
ivh::wire {c8 1} {c8 2}
ivh::wire {c8 2} {c9 2}
ivh::wire {c8 5} {c9 5}
ivh::wire {c9 2} {c9 5}
ivh::contact mvndiffc {c8 1}
ivh::contact mvndiffc {c8 2}
ivh::contact mvpdiffc {c8 5} x
ivh::grow {c8 1} y
ivh::grow {c8 2} y
ivh::pin S 6.125 2.320 7.155 2.490 output

# CO
ivh::wire {c11 5} {c11 8}
ivh::wire {c10 1} {c10 2}
ivh::wire {c10 2} {c11 2}
ivh::wire {c11 2} {c11 5}
ivh::contact mvndiffc {c10 1}
ivh::contact mvndiffc {c10 2}
ivh::contact mvpdiffc {c11 5}
ivh::contact mvpdiffc {c11 6}
ivh::contact mvpdiffc {c11 7}
ivh::contact mvpdiffc {c11 8} x
ivh::grow {c11 5} y
ivh::grow {c10 1} y
ivh::grow {c10 2} y
ivh::pin CO 7.795 1.210 8.775 1.380 output

ivh::finish build/mag
quit -noprompt
