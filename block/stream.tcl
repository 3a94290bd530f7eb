set out build/block
drc off
lef read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

# row cells from their saved layouts, so that the DEF places these with their
# mask hints and not LEF abstracts
foreach path [lsort [glob build/mag/ivhalf__*.mag]] {
    load [file rootname $path] -silent
}

def read $out/final.def
load ivhalf_block
select top cell
gds write $out/final.gds
quit -noprompt
