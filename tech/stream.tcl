# GDS and LEF of one saved cell: magic ... tech/stream.tcl CELL
set cell [lindex $argv end]
file mkdir build/gds build/lef
load build/mag/$cell
select top cell
gds write build/gds/$cell.gds
lef write build/lef/$cell.lef -hide
quit -noprompt
