* made-up kit for the model trimmer's tests, laid out as the real one
.lib tt
.param corner_factor=1
.include "parameters_tt.spice"
.include models.spice
.endl tt

.lib absent
.include "parameters_tt.spice"
.include absent_models.spice
.endl absent

.lib garbled
.include models.spice
r1 a b 1k
.endl garbled

.lib open
.include open_subckt.spice
.endl open
