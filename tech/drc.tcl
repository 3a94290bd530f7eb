# full-rule DRC of one cell: magic ... tech/drc.tcl CELL
set cell [lindex $argv end]
load build/mag/$cell
select top cell
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
puts "drc $cell: $count"
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes]"
    foreach b [lrange $boxes 0 2] { puts "    [lmap v $b {expr {$v * 0.005}}]" }
}
quit -noprompt
