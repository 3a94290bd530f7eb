# ha16_swap_s_co, a deliberate test bug: swaps S and CO on the .subckt line of the
# built LVS netlist of ivhalf__ha16_1 and rebuilds nothing, so that lvs must fail
set path build/xschem/ivhalf__ha16_1.spice
set channel [open $path]
set lines [split [read $channel] \n]
close $channel

set found 0
set result {}
foreach line $lines {
    if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq "ivhalf__ha16_1"} {
        set ports [lrange $line 2 end]
        set s [lsearch -exact -all $ports S]
        set co [lsearch -exact -all $ports CO]
        if {[llength $s] != 1 || [llength $co] != 1} {
            puts stderr "$path: .subckt line has no single S and CO: $line"
            exit 1
        }
        lset ports $s CO
        lset ports $co S
        set line [join [list .subckt ivhalf__ha16_1 {*}$ports]]
        incr found
    }
    lappend result $line
}
if {$found != 1} {
    puts stderr "$path has $found .subckt lines for ivhalf__ha16_1, not 1"
    exit 1
}
set channel [open $path w]
puts -nonewline $channel [join $result \n]
close $channel
