# inv_1 without the full-width marker and implant bands
source tech/template.tcl
source tests/cases/geometry/inverter.tcl
geometry_inverter geometry_no_bands 0.47 0
quit -noprompt
