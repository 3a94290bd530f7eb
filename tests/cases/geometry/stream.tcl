# GDS and LEF of one saved test cell: magic ... stream.tcl FOLDER CELL
set folder [lindex $argv end-1]
set cell [lindex $argv end]
load $folder/$cell
select top cell
gds write $folder/$cell.gds
lef write $folder/$cell.lef -hide
quit -noprompt
