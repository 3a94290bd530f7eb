# MV diffusion exactly 0.185 um from the left edge
source tech/template.tcl
source tests/cases/geometry/inverter.tcl
geometry_inverter geometry_edge_185 0.45
quit -noprompt
