* subcircuits reached from a netlist directly, through another subcircuit, and not at all
.option scale=1.0u
.param
+ shared = 2
.subckt fet_used d g s b mult=1
.param l = 1 w = 1
xinner d g s b fet_inner l = {l} w = {w}
.ends fet_used

.subckt fet_inner d g s b
m1 d g s b inner_model l = {l} w = {w}
.model inner_local nmos level = 1
.ends fet_inner

.model inner_model.0 nmos level = 1
+ vto = {0.7 + sw_vth_tt}
.model inner_model.1 nmos level = 1

.subckt fet_unused d g s b
m1 d g s b unused_model
.ends fet_unused
.model unused_model nmos level = 1
