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

    variable flip_flop_constraints {setup_rising setup hold_rising hold}
    variable transition_variables {related_pin_transition constrained_pin_transition}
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

# a flip-flop's model gives each output straight from the state or its inverse; a function
# file without an ff line returns nothing
proc char::flip_flop_function {path} {
    set function [read_function $path]
    set ff [dict get $function ff]
    if {![dict size $ff]} {
        return {}
    }

    set state [dict get $ff state]
    set inverse [dict get $ff inverse]
    set outputs {}
    dict for {output entry} [dict get $function outputs] {
        set source [dict get $entry text]
        if {$source ni [list $state $inverse]} {
            error "$path:[dict get $entry line]: a flip-flop's output must be $state or $inverse, not '$output = $source'"
        }
        dict set outputs $output [expr {$source eq $state ? "positive" : "negative"}]
    }
    return [dict create state $state inverse $inverse clock [dict get $ff clocked_on] \
        data [dict get $ff next_state] outputs $outputs]
}

# ports of the netlist: the supplies, the ff's clock and data, and its outputs
proc char::flip_flop_cell {name netlist ff} {
    variable supplies
    set ports [subckt_ports $netlist $name]
    set signals [concat [dict get $ff clock] [dict get $ff data] [dict keys [dict get $ff outputs]]]
    foreach port [concat $supplies $signals] {
        if {$port ni $ports} {
            error "$name: the netlist has no port $port"
        }
    }
    foreach port $ports {
        if {$port ni $supplies && $port ni $signals} {
            error "$name: the port $port is neither a supply nor a pin of the ff"
        }
    }
    return [dict merge $ff [dict create name $name ports $ports]]
}

# a constraint table at one slew of its pins; the table's variables must be transitions,
# so that the point of a two-pin table is the same whichever pin comes first
proc char::constraint_value {library group slew where} {
    variable transition_variables
    set template [lindex $group 2 0]
    if {[catch {liberty_find $library lu_table_template $template} definition]} {
        error "$where: no lu_table_template $template"
    }
    foreach variable {variable_1 variable_2} index {index_1 index_2} {
        set kind [liberty_attribute $definition $variable]
        set values [liberty_attribute $group $index]
        if {$kind eq ""} {
            if {$values ne ""} {
                error "$where: $index without $variable in $template"
            }
            continue
        }
        if {$kind ni $transition_variables} {
            error "$where: $template varies $kind, not a pin transition"
        }
        if {$values eq ""} {
            error "$where: no $index"
        }
    }
    set table [liberty_table $group]
    if {![llength [dict get $table slews]] || ![llength [dict get $table values]]} {
        error "$where: no index_1 or values"
    }
    foreach row [dict get $table values] {
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$where: '$value' is not a number"
            }
        }
    }

    foreach index [concat [list [dict get $table slews]] [expr {[llength [dict get $table loads]] ? [list [dict get $table loads]] : {}}]] {
        if {$slew < [lindex $index 0] || $slew > [lindex $index end]} {
            error "$where: the slew $slew lies outside the table"
        }
    }

    # a table of one pin holds one row, spread here over a second index that is never read
    if {![llength [dict get $table loads]]} {
        set row [lindex [dict get $table values] 0]
        if {[llength [dict get $table values]] != 1 || [llength $row] != [llength [dict get $table slews]]} {
            error "$where: the values do not fit index_1"
        }
        dict set table loads {0 1}
        dict set table values [lmap value $row {list $value $value}]
        return [interpolate $table $slew 0]
    }
    if {[llength [dict get $table values]] != [llength [dict get $table slews]]
            || [llength [lindex [dict get $table values] 0]] != [llength [dict get $table loads]]} {
        error "$where: the values do not fit index_1 and index_2"
    }
    return [interpolate $table $slew $slew]
}

# the arc of each output from the clock's rising edge, and the constraints on the clock and
# data; setup and hold take the larger of the data's two edges
proc char::flip_flop_timing {library cell point} {
    variable flip_flop_constraints
    set name [dict get $cell name]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set group [liberty_find $library cell $name]
    set slew [dict get $point slew]
    set result [dict create]

    foreach output [dict keys [dict get $cell outputs]] {
        set found {}
        foreach timing [liberty_groups [liberty_find $group pin $output] timing] {
            if {[liberty_attribute $timing related_pin] eq $clock && [liberty_attribute $timing timing_type] eq "rising_edge"} {
                lappend found $timing
            }
        }
        if {[llength $found] != 1} {
            error "$name: [llength $found] rising_edge arcs from $clock to $output, expected one"
        }
        foreach kind {cell_rise cell_fall} {
            set tables [liberty_groups [lindex $found 0] $kind]
            if {[llength $tables] != 1} {
                error "$name: the arc from $clock to $output has no $kind"
            }
            dict set result $output $kind [interpolate [liberty_table [lindex $tables 0]] $slew [dict get $point load]]
        }
    }

    set pins [dict create $data [liberty_find $group pin $data] $clock [liberty_find $group pin $clock]]
    foreach {type key} [concat $flip_flop_constraints min_pulse_width width] {
        set pin [expr {$type eq "min_pulse_width" ? $clock : $data}]
        set found {}
        foreach timing [liberty_groups [dict get $pins $pin] timing] {
            if {[liberty_attribute $timing timing_type] eq $type} {
                lappend found $timing
            }
        }
        if {[llength $found] != 1} {
            error "$name: [llength $found] $type groups on $pin, expected one"
        }
        set timing [lindex $found 0]
        if {[liberty_attribute $timing related_pin] ne $clock} {
            error "$name: the $type group on $pin is not related to $clock"
        }
        foreach edge {rise fall} {
            set tables [liberty_groups $timing ${edge}_constraint]
            if {[llength $tables] != 1} {
                error "$name: the $type group on $pin has no ${edge}_constraint"
            }
            dict set result $key $edge [constraint_value $library [lindex $tables 0] $slew \
                "$name: $type ${edge}_constraint on $pin"]
        }
    }
    foreach key {setup hold} {
        dict set result $key worst [tcl::mathfunc::max {*}[dict values [dict get $result $key]]]
    }
    return $result
}

proc char::flip_flop_text {cell timing point source} {
    set name [dict get $cell name]
    set clock [dict get $cell clock]
    set data [dict get $cell data]
    set state [dict get $cell state]
    set primitive ${name}_ff
    set slew [format %.4f [dict get $point slew]]
    set lines {}
    lappend lines "// written by char/verilog.tcl from $source"
    lappend lines "// specify delays at the FO4 point: input slew $slew ns, load [format %.5f [dict get $point load]] pF"
    lappend lines "// setup, hold and pulse widths at $clock and $data slews of $slew ns;\
setup and hold are the larger of $data rising and falling"
    lappend lines "`timescale 1ns / 1ps"
    lappend lines ""
    lappend lines "// Yosys cannot read a user-defined primitive, so it reads the always block below instead"
    lappend lines "`ifndef SYNTHESIS"
    lappend lines "primitive $primitive ($state, $data, $clock, notifier);"
    lappend lines "    output $state;"
    lappend lines "    input $data, $clock, notifier;"
    lappend lines "    reg $state;"
    lappend lines ""
    lappend lines "    table"
    lappend lines [format "    // %-3s %-5s %-8s : %-3s : %s" $data $clock notifier $state next]
    foreach row {
        {1 (01) ? ? 1}
        {0 (01) ? ? 0}
        {1 (x1) ? 1 1}
        {0 (x1) ? 0 0}
        {1 (0x) ? 1 1}
        {0 (0x) ? 0 0}
        {? (?0) ? ? -}
        {* b ? ? -}
        {? ? * ? x}
    } {
        lappend lines [format "       %-3s %-5s %-8s : %-3s : %s;" {*}$row]
    }
    lappend lines "    endtable"
    lappend lines "endprimitive"
    lappend lines "`endif"
    lappend lines ""
    lappend lines "module $name ("
    set declarations {}
    foreach port [dict get $cell ports] {
        if {$port in [list $clock $data]} {
            lappend declarations "    input  $port"
        } elseif {[dict exists $cell outputs $port]} {
            lappend declarations "    output $port"
        } else {
            lappend declarations "    inout  $port"
        }
    }
    lappend lines [join $declarations ",\n"]
    lappend lines ");"
    lappend lines "    reg notifier;"
    lappend lines ""
    lappend lines "`ifdef SYNTHESIS"
    lappend lines "    reg $state;"
    lappend lines ""
    lappend lines "    always @(posedge $clock)"
    lappend lines "        $state <= $data;"
    lappend lines "`else"
    lappend lines "    wire $state;"
    lappend lines ""
    lappend lines "    $primitive ff ($state, $data, $clock, notifier);"
    lappend lines "`endif"
    lappend lines ""
    dict for {output sense} [dict get $cell outputs] {
        lappend lines "    assign $output = [expr {$sense eq "positive" ? "" : "!"}]$state;"
    }
    lappend lines ""
    lappend lines "    specify"
    dict for {output sense} [dict get $cell outputs] {
        lappend lines "        (posedge $clock => ($output [expr {$sense eq "positive" ? "+" : "-"}]: $data)) =\
([format %.3f [dict get $timing $output cell_rise]], [format %.3f [dict get $timing $output cell_fall]]);"
    }
    lappend lines "        \$setuphold(posedge $clock, $data, [format %.3f [dict get $timing setup worst]],\
[format %.3f [dict get $timing hold worst]], notifier);"
    lappend lines "        \$width(posedge $clock, [format %.3f [dict get $timing width rise]], 0, notifier);"
    lappend lines "        \$width(negedge $clock, [format %.3f [dict get $timing width fall]], 0, notifier);"
    lappend lines "    endspecify"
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
        set source "$function and [file tail $liberty]"
        set ff [flip_flop_function $function]
        if {[dict size $ff]} {
            set cell [flip_flop_cell $name $netlist $ff]
            set text [flip_flop_text $cell [flip_flop_timing $library $cell $point] $point $source]
        } else {
            set cell [describe_cell $name $netlist $function]
            set arcs [expr {[llength [dict get $cell outputs]] ? [liberty_arcs $library $name] : {}}]
            set text [verilog_text $cell $arcs $point $source]
        }
        set path [file join $folder $name.v]
        file mkdir $folder
        set temporary $path.[pid].tmp
        set channel [open $temporary w]
        puts -nonewline $channel $text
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
