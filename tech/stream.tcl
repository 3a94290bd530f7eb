# GDS and LEF of one saved cell: magic ... tech/stream.tcl CELL
set cell [lindex $argv end]
file mkdir build/gds build/lef
load build/mag/$cell
select top cell
gds write build/gds/$cell.gds

# Magic 8.3.629 crashes now and then in lef write while the top cell is selected
select clear
lef write build/lef/$cell.lef -hide
quit -noprompt
