* full adder: delays to S and CO and supply energy of both edges of A, B and CI held, every output loaded
* point.sp gives the models, the netlist, a subcircuit full_adder (a b ci vgnd vpwr s co)
* and the parameters vdd, side_b and side_ci (levels of B and CI), load (F), ramp (s, rail to rail)
.include point.sp

.param first = 2n
.param second = 14n
.param window = 12n
.param settle = 1n
.param half = {vdd / 2}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vb b 0 {side_b * vdd}
vci ci 0 {side_ci * vdd}
va a 0 pwl(0 0 {first} 0 {first + ramp} {vdd} {second} {vdd} {second + ramp} 0)
xdut a b ci vgnd vpwr s co full_adder
cs s 0 {load}
cco co 0 {load}

.tran 1p {second + window + settle}

* delay from the middle of the input swing to the first crossing of each output after the edge
.meas tran s_delay_rise trig v(a) val={half} rise=1 targ v(s) val={half} td={first} cross=1
.meas tran s_delay_fall trig v(a) val={half} fall=1 targ v(s) val={half} td={second} cross=1
.meas tran co_delay_rise trig v(a) val={half} rise=1 targ v(co) val={half} td={first} cross=1
.meas tran co_delay_fall trig v(a) val={half} fall=1 targ v(co) val={half} td={second} cross=1

* supply energy of each edge, less the leakage of the nanosecond before it
.meas tran leak_rise avg i(vpwr) from={first - settle} to={first}
.meas tran charge_rise integ i(vpwr) from={first} to={second}
.meas tran leak_fall avg i(vpwr) from={second - settle} to={second}
.meas tran charge_fall integ i(vpwr) from={second} to={second + window}
.meas tran energy_rise param={-(charge_rise - leak_rise * window) * vdd}
.meas tran energy_fall param={-(charge_fall - leak_fall * window) * vdd}

* levels before and after each edge, to show that the outputs switched and settled
.meas tran s_start find v(s) at={first}
.meas tran s_high_a find v(s) at={second}
.meas tran s_end find v(s) at={second + window}
.meas tran co_start find v(co) at={first}
.meas tran co_high_a find v(co) at={second}
.meas tran co_end find v(co) at={second + window}
.end
