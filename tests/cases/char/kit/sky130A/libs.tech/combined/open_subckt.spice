* a subcircuit without its end
.subckt fet_open d g s b
m1 d g s b inner_model
