* incrementer path: delay from one input to one output on both edges of the input
* point.sp gives the models, the netlists, a subcircuit incrementer_path (in vgnd vpwr out) that holds
* the other inputs at their levels and loads the other outputs, and the parameters vdd, load (F)
* and ramp (s, rail to rail)
.include point.sp

.param first = 2n
.param second = 10n
.param window = 8n
.param settle = 1n
.param half = {vdd / 2}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin in 0 pwl(0 0 {first} 0 {first + ramp} {vdd} {second} {vdd} {second + ramp} 0)
xdut in vgnd vpwr out incrementer_path
cout out 0 {load}

.tran 1p {second + window + settle}

* delay from the middle of the input swing to the first crossing of the output after each edge
.meas tran delay_rise trig v(in) val={half} rise=1 targ v(out) val={half} td={first} cross=1
.meas tran delay_fall trig v(in) val={half} fall=1 targ v(out) val={half} td={second} cross=1

* levels before and after each edge, to show that the output switched and settled
.meas tran out_start find v(out) at={first}
.meas tran out_high_in find v(out) at={second}
.meas tran out_end find v(out) at={second + window}
.end
