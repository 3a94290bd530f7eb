* inv_1 fall delay at tt_025C_3v30: input slew 0.1 ns (20 to 80 %), load 16 fF
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../build/extracted/ivhalf__inv_1.spice
.temp 25

vpwr vpwr 0 3.3
vgnd vgnd 0 0

* a rail-to-rail ramp of 0.1 ns / 0.6
va a 0 pwl(0 0 0.5n 0 0.666667n 3.3)
xinv a vgnd vgnd vpwr vpwr y ivhalf__inv_1
cload y 0 16f

.tran 0.2p 3n
.meas tran fall_delay trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1
.end
