# GDS and LEF of one saved cell: magic ... tech/stream.tcl CELL
set cell [lindex $argv end]
file mkdir build/gds build/lef
load build/mag/$cell
gds write build/gds/$cell.gds

# Magic 8.3.629 crashes now and then in lef write once the top cell has been
# selected in the session, even after select clear, so nothing is selected here
lef write build/lef/$cell.lef -hide
quit -noprompt
