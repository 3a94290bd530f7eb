# GDS and LEF of one saved test cell: magic ... stream.tcl FOLDER CELL
set folder [lindex $argv end-1]
set cell [lindex $argv end]
load $folder/$cell
gds write $folder/$cell.gds

# as in tech/stream.tcl: Magic 8.3.629 crashes now and then in lef write once
# the top cell has been selected in the session, so nothing is selected here
lef write $folder/$cell.lef -hide
quit -noprompt
