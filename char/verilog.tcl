#!/usr/bin/env tclsh
# usage: tclsh char/verilog.tcl [-netlist PATTERN] [-function PATTERN] LIBERTY FOLDER CELL...

set here [file dirname [file normalize [info script]]]
foreach part {logic config liberty} {
    source [file join $here $part.tcl]
}

namespace eval char {
    # specify delays are read at the library's FO4 point: a load of four inverter
    # inputs, driven by the slew that the inverter itself gives into that load
    variable reference_cell ivhalf__inv_1
    variable reference_input A
    variable reference_output Y
    variable fanout 4

    variable sources [dict create \
        netlist build/extracted/{cell}.spice \
        function cells/{cell}/{cell}.func]
}

proc char::liberty_arcs {library cell} {
    set result {}
    set group [liberty_find $library cell $cell]
    foreach pin [liberty_groups $group pin] {
        foreach timing [liberty_groups $pin timing] {
            set entry [dict create output [lindex $pin 2 0] \
                input [liberty_attribute $timing related_pin] \
                when [liberty_attribute $timing when] \
                condition [liberty_attribute $timing sdf_cond]]
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                set found 0
                foreach table [liberty_groups $timing $kind] {
                    dict set entry $kind [liberty_table $table]
                    set found 1
                }
                if {!$found} {
                    error "$cell: the arc [dict get $entry input] to [dict get $entry output] has no $kind"
                }
            }
            lappend result $entry
        }
    }
    return $result
}

proc char::fo4_point {library} {
    variable reference_cell
    variable reference_input
    variable reference_output
    variable fanout
    set cell [liberty_find $library cell $reference_cell]
    set capacitance [liberty_attribute [liberty_find $cell pin $reference_input] capacitance]
    if {![string is double -strict $capacitance]} {
        error "$reference_cell has no capacitance on $reference_input"
    }
    set load [expr {$fanout * $capacitance}]
    set arc {}
    foreach entry [liberty_arcs $library $reference_cell] {
        if {[dict get $entry input] eq $reference_input && [dict get $entry output] eq $reference_output} {
            set arc $entry
        }
    }
    if {$arc eq ""} {
        error "$reference_cell has no arc $reference_input to $reference_output"
    }

    # the slew into a chain of such inverters, as a fixed point of the mean transition
    set slew 0.1
    for {set pass 0} {$pass < 50} {incr pass} {
        set next [expr {([interpolate [dict get $arc rise_transition] $slew $load]
            + [interpolate [dict get $arc fall_transition] $slew $load]) / 2}]
        if {abs($next - $slew) < 1e-6} {
            break
        }
        set slew $next
    }
    return [dict create slew $next load $load]
}

proc char::verilog_text {cell arcs point source} {
    set name [dict get $cell name]
    set lines {}
    lappend lines "// written by char/verilog.tcl from $source"
    if {[llength $arcs]} {
        lappend lines "// specify delays at the FO4 point: input slew [format %.4f [dict get $point slew]] ns, load [format %.5f [dict get $point load]] pF"
    }
    lappend lines "`timescale 1ns / 1ps"
    lappend lines ""
    lappend lines "module $name ("
    set declarations {}
    foreach port [dict get $cell ports] {
        if {$port in [dict get $cell inputs]} {
            lappend declarations "    input  $port"
        } elseif {$port in [dict get $cell outputs]} {
            lappend declarations "    output $port"
        } else {
            lappend declarations "    inout  $port"
        }
    }
    lappend lines [join $declarations ",\n"]
    lappend lines ");"
    foreach output [dict get $cell outputs] {
        lappend lines "    assign $output = [verilog_expression [dict get $cell functions $output tree]];"
    }
    if {[llength $arcs]} {
        lappend lines ""
        lappend lines "    specify"
        foreach arc $arcs {
            set rise [interpolate [dict get $arc cell_rise] [dict get $point slew] [dict get $point load]]
            set fall [interpolate [dict get $arc cell_fall] [dict get $point slew] [dict get $point load]]
            set path "([dict get $arc input] => [dict get $arc output]) = ([format %.3f $rise], [format %.3f $fall]);"
            if {[dict get $arc condition] ne ""} {
                set path "if ([dict get $arc condition]) $path"
            }
            lappend lines "        $path"
        }
        lappend lines "    endspecify"
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

# ports in the netlist's order, logic from the function file, delays from Liberty
proc char::write_verilog {liberty folder names} {
    variable sources
    set library [read_liberty $liberty]
    set point [fo4_point $library]
    foreach name $names {
        set function [string map [list \{cell\} $name] [dict get $sources function]]
        set netlist [string map [list \{cell\} $name] [dict get $sources netlist]]
        set cell [describe_cell $name $netlist $function]
        set arcs [expr {[llength [dict get $cell outputs]] ? [liberty_arcs $library $name] : {}}]
        set source "$function and [file tail $liberty]"
        set path [file join $folder $name.v]
        file mkdir $folder
        set temporary $path.[pid].tmp
        set channel [open $temporary w]
        puts -nonewline $channel [verilog_text $cell $arcs $point $source]
        close $channel
        file rename -force $temporary $path
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments $argv
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        set key [string range $option 1 end]
        if {![dict exists $char::sources $key]} {
            puts stderr "verilog: unknown option $option"
            exit 2
        }
        dict set char::sources $key $value
    }
    if {[llength $arguments] < 3} {
        puts stderr "usage: tclsh char/verilog.tcl \[-netlist PATTERN\] \[-function PATTERN\] LIBERTY FOLDER CELL..."
        exit 2
    }
    if {[catch {char::write_verilog {*}[lrange $arguments 0 1] [lrange $arguments 2 end]} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
