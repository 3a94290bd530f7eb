#!/usr/bin/env tclsh
# usage: tclsh char/corners.tcl [-typical] LIMITS_FILE

source [file join [file dirname [file normalize [info script]]] config.tcl]

set typical [expr {[lindex $argv 0] eq "-typical"}]
if {$typical} {
    set argv [lrange $argv 1 end]
}
if {[catch {char::read_corners [lindex $argv 0]} corners]} {
    puts stderr "corners: $corners"
    exit 1
}
set names {}
foreach corner $corners {
    if {!$typical || [dict get $corner process] eq "tt"} {
        lappend names [dict get $corner name]
    }
}
if {$typical && [llength $names] != 1} {
    puts stderr "corners: expected one typical corner, found [llength $names]"
    exit 1
}
puts [join $names]
