#!/usr/bin/env tclsh
# usage: tclsh measure/full_adder.tcl -corner NAME [-corners FILE] [-liberty PATTERN] [-inverter CELL]
#     [-netlist PATTERN] [-include FILES] [-module FILE] [-work FOLDER] [-out FILE] ADDER
# a PATTERN holds {cell} or {corner}; ADDER is a cell, or with -module the Verilog module of that name

set here [file dirname [file normalize [info script]]]
source [file join $here .. report compare.tcl]
source [file join $here .. char results.tcl]

namespace eval adder {
    variable options [dict create \
        corner tt_025C_3v30 \
        corners signoff/ivhalf.limits.toml \
        liberty {build/lib/ivhalf__{corner}.lib} \
        inverter ivhalf__inv_1 \
        netlist build/extracted/{cell}.spice \
        include {} \
        module {} \
        work build/report/full_adder \
        out {}]

    variable inputs {A B CI}
    variable outputs {S CO}

    # bench nodes of the ports of a cell, the kit's names among them
    variable nodes [dict create A a B b CI ci CIN ci S s SUM s CO co COUT co \
        VPWR vpwr VPB vpwr VGND vgnd VNB vgnd]
    variable supplies [dict create VPWR vpwr VPB vpwr VGND vgnd VNB vgnd]

    # every event of the schedule is followed by this much quiet time (s); the
    # energy of an edge is integrated over it, and leakage is read in the
    # nanosecond before the edge
    variable window 6e-9
    variable leakage_time 1e-9
    variable max_step 10e-12

    # an output has settled within this share of the supply from its rail
    variable settled 0.02
}

# the ports of a cell in its netlist, as bench nodes in port order

proc adder::cell_nodes {netlist cell} {
    variable nodes
    set ports [char::subckt_ports $netlist $cell]
    set result {}
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            error "$netlist: $cell has the port $port, which the bench cannot connect"
        }
        lappend result [dict get $nodes $port]
    }
    foreach node {a b ci s co vgnd vpwr} {
        if {$node ni $result} {
            error "$netlist: $cell has no port for [string toupper $node]"
        }
    }
    return $result
}

# a module's instances as subcircuit lines on bench nodes; its internal nets keep
# their names behind a prefix, and a supply pin left open goes to its rail

proc adder::module_lines {module netlist_pattern} {
    variable nodes
    variable supplies
    set name [dict get $module name]
    foreach port [dict get $module ports] {
        if {![dict exists $nodes $port]} {
            error "$name has the port $port, which the bench cannot connect"
        }
    }
    foreach port {A B CI S CO} {
        if {$port ni [dict get $module ports]} {
            error "$name has no port $port"
        }
    }
    set lines {}
    set netlists {}
    foreach instance [dict get $module instances] {
        set cell [dict get $instance cell]
        set netlist [report::expand $netlist_pattern cell $cell]
        set ports [char::subckt_ports $netlist $cell]
        set pins [dict get $instance pins]
        foreach pin [dict keys $pins] {
            if {$pin ni $ports} {
                error "[dict get $instance name] connects $pin, which $cell does not have"
            }
        }
        set connected {}
        foreach port $ports {
            set net [expr {[dict exists $pins $port] ? [dict get $pins $port] : ""}]
            if {$net eq ""} {
                if {![dict exists $supplies $port]} {
                    error "[dict get $instance name] leaves $cell/$port open"
                }
                lappend connected [dict get $supplies $port]
            } elseif {$net in [dict get $module ports]} {
                lappend connected [dict get $nodes $net]
            } else {
                lappend connected net_[string tolower $net]
            }
        }
        lappend lines "x[string tolower [dict get $instance name]] $connected $cell"
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }
    return [dict create lines $lines netlists $netlists]
}

# the events of the bench: for each input and side state, the side inputs settle,
# then the input rises and falls; each event is followed by one window

proc adder::schedule {} {
    variable inputs
    set slots {}
    foreach input $inputs {
        set others [lsearch -all -inline -not -exact $inputs $input]
        foreach side [char::states $others] {
            lappend slots [dict create input $input side $side]
        }
    }
    return $slots
}

proc adder::expected {slot level output} {
    return [report::full_adder_value $output [dict merge [dict get $slot side] [dict create [dict get $slot input] $level]]]
}

proc adder::pwl {points} {
    return "pwl([join [lmap value $points {format %.9g $value}] { }])"
}

proc adder::deck {adder corner point body netlists} {
    variable inputs
    variable outputs
    variable window
    variable leakage_time
    variable max_step
    set vdd [dict get $corner vdd]
    set ramp [expr {[dict get $point slew] / $char::ramp_share}]
    set middle [expr {$vdd / 2}]
    set slots [schedule]

    # each input's waveform: a level per window, ramped at the input slew
    set waves [dict create]
    foreach input $inputs {
        dict set waves $input [list 0 0]
    }
    set time $window
    set events {}
    foreach slot $slots {
        foreach input $inputs {
            set level [expr {$input eq [dict get $slot input] ? 0 : [dict get $slot side $input]}]
            set wave [dict get $waves $input]
            set last [lindex $wave end]
            if {$last != $level * $vdd} {
                lappend wave $time $last [expr {$time + $ramp}] [expr {$level * $vdd}]
            }
            dict set waves $input $wave
        }
        set rise [expr {$time + $window}]
        set fall [expr {$time + 2 * $window}]
        set source [dict get $slot input]
        dict lappend waves $source $rise 0 [expr {$rise + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0
        lappend events [dict merge $slot [dict create rise $rise fall $fall end [expr {$time + 3 * $window}]]]
        set time [expr {$time + 3 * $window}]
    }

    set lines [list "* full-adder bench: $adder at [dict get $corner name]" \
        ".lib [char::models] [dict get $corner process]"]
    foreach netlist $netlists {
        lappend lines ".include [file normalize $netlist]"
    }
    lappend lines ".temp [dict get $corner temp]" ".option $char::spice_options" \
        "vpwr vpwr 0 $vdd" "vgnd vgnd 0 0"
    foreach input $inputs {
        lappend lines "v[string tolower $input] [string tolower $input] 0 [pwl [dict get $waves $input]]"
    }
    foreach output $outputs {
        set node [string tolower $output]
        lappend lines "cload_$node $node 0 [format %.9g [dict get $point load]]"
    }
    lappend lines {*}$body
    lappend lines ".tran [format %.6g $max_step] [format %.6g $time] 0 [format %.6g $max_step]"

    set index 0
    foreach event $events {
        set input [string tolower [dict get $event input]]
        foreach edge {rise fall} level {1 0} {
            set start [dict get $event $edge]
            set stop [expr {$start + $window}]
            foreach output $outputs {
                if {[expected $event $level $output] == [expected $event [expr {!$level}] $output]} {
                    continue
                }
                set node [string tolower $output]
                set direction [expr {[expected $event $level $output] ? "rise" : "fall"}]
                lappend lines ".meas tran delay_${index}_${edge}_$node trig v($input) val=$middle td=[format %.6g $start] $edge=1\
targ v($node) val=$middle td=[format %.6g $start] $direction=1"
            }
            lappend lines ".meas tran leak_${index}_$edge avg i(vpwr) from=[format %.6g [expr {$start - $leakage_time}]] to=[format %.6g $start]"
            lappend lines ".meas tran charge_${index}_$edge integ i(vpwr) from=[format %.6g $start] to=[format %.6g $stop]"
            foreach output $outputs {
                set node [string tolower $output]
                lappend lines ".meas tran level_${index}_${edge}_$node find v($node) at=[format %.6g $stop]"
            }
        }
        foreach output $outputs {
            set node [string tolower $output]
            lappend lines ".meas tran level_${index}_start_$node find v($node) at=[format %.6g [dict get $event rise]]"
        }
        incr index
    }
    lappend lines ".end"
    return [dict create text [join $lines \n]\n events $events]
}

# the figures of one run, in s and J; every measure must be there, and every
# output must sit at the rail that the function gives before and after each edge

proc adder::figures {adder events output vdd} {
    variable outputs
    variable window
    variable settled
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z]+_[0-9]+_[a-z_]+)\s*=\s*(\S+)} $line -> name value]} {
            if {![char::finite $value]} {
                error "$adder: ngspice gave '$value' for $name"
            }
            dict set values $name $value
        }
    }
    set index 0
    foreach event $events {
        set input [dict get $event input]
        set side [dict get $event side]
        set label "$input with [char::state_label $side]"
        foreach {key level} {start 0 rise 1 fall 0} {
            foreach output $outputs {
                set name level_${index}_${key}_[string tolower $output]
                if {![dict exists $values $name]} {
                    error "$adder: no $name ($label)"
                }
                set wanted [expr {[expected $event $level $output] * $vdd}]
                set found [dict get $values $name]
                if {abs($found - $wanted) > $settled * $vdd} {
                    error "$adder: $output is at $found V with $input=$level and [char::state_label $side], not settled at $wanted V"
                }
            }
        }
        incr index
    }

    set result {}
    set index 0
    foreach event $events {
        set input [dict get $event input]
        set side [dict get $event side]
        set label "$input with [char::state_label $side]"
        foreach edge {rise fall} level {1 0} {
            foreach output $outputs {
                if {[expected $event $level $output] == [expected $event [expr {!$level}] $output]} {
                    continue
                }
                set name delay_${index}_${edge}_[string tolower $output]
                if {![dict exists $values $name]} {
                    error "$adder: no $name, the delay from $input [expr {$level ? "rising" : "falling"}] to $output ($label)"
                }
                set delay [dict get $values $name]
                if {$delay <= 0} {
                    error "$adder: a delay of $delay s from $input to $output ($label)"
                }
                set direction [expr {[expected $event $level $output] ? "rise" : "fall"}]
                lappend result [list delay $input $side $output $direction $delay]
            }
            foreach kind {leak charge} {
                if {![dict exists $values ${kind}_${index}_$edge]} {
                    error "$adder: no ${kind}_${index}_$edge ($label)"
                }
            }
            set leak [dict get $values leak_${index}_$edge]
            set charge [dict get $values charge_${index}_$edge]
            lappend result [list energy $input $side $edge [expr {-($charge - $leak * $window) * $vdd}]]
        }
        incr index
    }
    return $result
}

proc adder::run {adder corner point body netlists folder} {
    set deck [deck $adder $corner $point $body $netlists]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [dict get $deck text]
    close $channel

    set started [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set channel [open [file join $folder output.txt] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "$adder: ngspice failed in $folder: [lindex [split $output \n] end]"
    }

    # the levels are judged first, since a wrong level makes a measure fail as well
    set figures [figures $adder [dict get $deck events] $output [dict get $corner vdd]]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [string match -nocase "*failed*" $line]} {
            error "$adder: ngspice reported '[string trim $line]' in $folder"
        }
    }
    return [dict create figures $figures seconds $seconds]
}

# the subcircuit 'full_adder' on the bench's nodes, and the netlists that it needs

proc adder::device {adder netlist_pattern module_path includes} {
    if {$module_path eq ""} {
        set netlist [report::expand $netlist_pattern cell $adder]
        set lines [list "xdut [cell_nodes $netlist $adder] $adder"]
        set netlists [list $netlist]
    } else {
        set wiring [module_lines [report::read_module $module_path $adder] $netlist_pattern]
        set lines [dict get $wiring lines]
        set netlists [dict get $wiring netlists]
    }
    foreach netlist [concat $netlists $includes] {
        if {![file exists $netlist]} {
            error "no netlist $netlist"
        }
    }
    return [dict create lines $lines netlists [concat $includes $netlists]]
}

proc adder::results_text {adder corner point result} {
    set lines [list "# written by measure/full_adder.tcl from the extracted netlists, in s and J" \
        "adder $adder" "corner [dict get $corner name]" "vdd [dict get $corner vdd]" \
        "load [format %.6g [dict get $point load]]" "slew [format %.6g [dict get $point slew]]"]
    foreach figure [dict get $result figures] {
        lappend lines [lreplace $figure end end [format %.6g [lindex $figure end]]]
    }
    lappend lines "seconds [format %.1f [dict get $result seconds]]"
    return [join $lines \n]\n
}

# the library's FO4 point, in F and s

proc adder::point {liberty inverter} {
    set library [char::read_liberty $liberty]
    set units [report::units $library $liberty]
    set point [report::operating_point $library $liberty $inverter]
    return [dict create load [expr {[dict get $point load] * [dict get $units capacitance] * 1e-15}] \
        slew [expr {[dict get $point slew] * [dict get $units time] * 1e-12}]]
}

proc adder::main {arguments} {
    variable options
    lassign [report::parse_options $options $arguments] options names
    if {[llength $names] != 1} {
        error "name one full adder"
    }
    set adder [lindex $names 0]
    set corner [char::find_corner [char::read_corners [dict get $options corners]] [dict get $options corner]]
    set liberty [report::expand [dict get $options liberty] corner [dict get $corner name]]
    set point [point $liberty [dict get $options inverter]]
    set device [device $adder [dict get $options netlist] [dict get $options module] [dict get $options include]]
    set folder [file join [dict get $options work] $adder [dict get $corner name]]
    set result [run $adder $corner $point [dict get $device lines] [dict get $device netlists] $folder]

    set out [dict get $options out]
    if {$out eq ""} {
        set out [file join [dict get $options work] ${adder}__[dict get $corner name].txt]
    }
    file mkdir [file dirname $out]
    set channel [open $out.[pid].tmp w]
    puts -nonewline $channel [results_text $adder $corner $point $result]
    close $channel
    file rename -force $out.[pid].tmp $out
    return [format "wrote %s: %d figures, %.1f s of ngspice" $out [llength [dict get $result figures]] [dict get $result seconds]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {adder::main $argv} message]} {
        puts stderr "full adder bench: $message"
        exit 1
    }
    puts $message
}
