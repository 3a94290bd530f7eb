* flip-flop: supply energy of CLK edge pairs that leave Q unchanged, at each stored level, and of one pair that switches it
* point.sp gives the models, the netlist, a subcircuit flip_flop (clk d vgnd vpwr q)
* and the parameters vdd, load (F) and ramp (s, rail to rail)
.include point.sp

.param window = 6n
.param settle = 1n
.param half = {vdd / 2}
.param store = 2n
.param low_rise = 8n
.param low_fall = {low_rise + window}
.param data_rise = {low_fall + window}
.param switch_rise = {data_rise + 4n}
.param switch_fall = {switch_rise + window}
.param high_rise = {switch_fall + window}
.param high_fall = {high_rise + window}
.param stop = {high_fall + window}

* a first CLK pulse stores 0; D rises between the low pair and the switching pair
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vd d 0 pwl(0 0 {data_rise} 0 {data_rise + ramp} {vdd})
vclk clk 0 pwl(0 0 {store} 0 {store + ramp} {vdd} {store + 2n} {vdd} {store + 2n + ramp} 0
+ {low_rise} 0 {low_rise + ramp} {vdd} {low_fall} {vdd} {low_fall + ramp} 0
+ {switch_rise} 0 {switch_rise + ramp} {vdd} {switch_fall} {vdd} {switch_fall + ramp} 0
+ {high_rise} 0 {high_rise + ramp} {vdd} {high_fall} {vdd} {high_fall + ramp} 0)
xdut clk d vgnd vpwr q flip_flop
cq q 0 {load}

.tran 1p {stop}

* supply energy of each edge, less the leakage of the nanosecond before it
.meas tran leak_low_rise avg i(vpwr) from={low_rise - settle} to={low_rise}
.meas tran charge_low_rise integ i(vpwr) from={low_rise} to={low_fall}
.meas tran leak_low_fall avg i(vpwr) from={low_fall - settle} to={low_fall}
.meas tran charge_low_fall integ i(vpwr) from={low_fall} to={data_rise}
.meas tran leak_switch_rise avg i(vpwr) from={switch_rise - settle} to={switch_rise}
.meas tran charge_switch_rise integ i(vpwr) from={switch_rise} to={switch_fall}
.meas tran leak_switch_fall avg i(vpwr) from={switch_fall - settle} to={switch_fall}
.meas tran charge_switch_fall integ i(vpwr) from={switch_fall} to={high_rise}
.meas tran leak_high_rise avg i(vpwr) from={high_rise - settle} to={high_rise}
.meas tran charge_high_rise integ i(vpwr) from={high_rise} to={high_fall}
.meas tran leak_high_fall avg i(vpwr) from={high_fall - settle} to={high_fall}
.meas tran charge_high_fall integ i(vpwr) from={high_fall} to={stop}
.meas tran energy_low_rise param={-(charge_low_rise - leak_low_rise * window) * vdd}
.meas tran energy_low_fall param={-(charge_low_fall - leak_low_fall * window) * vdd}
.meas tran energy_switch_rise param={-(charge_switch_rise - leak_switch_rise * window) * vdd}
.meas tran energy_switch_fall param={-(charge_switch_fall - leak_switch_fall * window) * vdd}
.meas tran energy_high_rise param={-(charge_high_rise - leak_high_rise * window) * vdd}
.meas tran energy_high_fall param={-(charge_high_fall - leak_high_fall * window) * vdd}

* Q at the start and end of each pair, to show that it held or switched and settled
.meas tran q_low_start find v(q) at={low_rise}
.meas tran q_low_end find v(q) at={data_rise}
.meas tran q_switch_start find v(q) at={switch_rise}
.meas tran q_switch_end find v(q) at={high_rise}
.meas tran q_high_start find v(q) at={high_rise}
.meas tran q_high_end find v(q) at={stop}
.end
