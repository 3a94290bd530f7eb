* compressor path: delay from one input to one output on both edges of the input, the other inputs held, every output loaded
* point.sp gives the models, the netlists, a subcircuit compressor_path (in side1 side2 side3 side4 vgnd vpwr out other1 other2)
* and the parameters vdd, side1 to side4 (levels of the other inputs), load (F), ramp (s, rail to rail)
.include point.sp

.param first = 2n
.param second = 14n
.param window = 12n
.param settle = 1n
.param half = {vdd / 2}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vside1 side1 0 {side1 * vdd}
vside2 side2 0 {side2 * vdd}
vside3 side3 0 {side3 * vdd}
vside4 side4 0 {side4 * vdd}
vin in 0 pwl(0 0 {first} 0 {first + ramp} {vdd} {second} {vdd} {second + ramp} 0)
xdut in side1 side2 side3 side4 vgnd vpwr out other1 other2 compressor_path
cout out 0 {load}
cother1 other1 0 {load}
cother2 other2 0 {load}

.tran 1p {second + window + settle}

* delay from the middle of the input swing to the first crossing of the output after each edge
.meas tran delay_rise trig v(in) val={half} rise=1 targ v(out) val={half} td={first} cross=1
.meas tran delay_fall trig v(in) val={half} fall=1 targ v(out) val={half} td={second} cross=1

* levels before and after each edge, to show that the output switched and settled
.meas tran out_start find v(out) at={first}
.meas tran out_high_in find v(out) at={second}
.meas tran out_end find v(out) at={second + window}
.end
