# MV diffusion 0.18 um from the left edge, 0.005 um short of the marker growth
source tech/template.tcl
source tests/cases/geometry/inverter.tcl
geometry_inverter geometry_edge_180 0.445
quit -noprompt
