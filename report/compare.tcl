#!/usr/bin/env tclsh
# usage: tclsh report/compare.tcl [-out FILE] [-corners FILE] [-liberty PATTERNS] [-lef PATTERN]
#     [-netlist PATTERN] [-kit-corners FILE] [-kit-liberty PATTERNS] [-kit-lef PATTERN] [-kit-netlist PATTERN]
#     [-module PATTERN] [-bench PATTERN] [-compressor PATTERN] [-incrementer PATTERN] [-incrementer-netlist PATTERN]
# a PATTERN holds {cell}, {corner} or {mapping}; a Liberty is looked up in each of its PATTERNS in turn

set here [file dirname [file normalize [info script]]]
source [file join $here options.tcl]
foreach part {logic config liberty verilog deck} {
    source [file join $here .. char $part.tcl]
}

namespace eval report {
    variable options [dict create \
        out build/report/comparison.rst \
        corners signoff/ivhalf.limits.toml \
        liberty {build/lib/ivhalf__{corner}.lib} \
        lef build/lef/{cell}.lef \
        netlist build/extracted/{cell}.spice \
        kit-corners report/kit_corners.toml \
        kit-liberty {build/report/kit/sky130_fd_sc_hd_char__{corner}.lib build/report/kit/sky130_fd_sc_hd_fa_char__{corner}.lib} \
        kit-lef {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef} \
        kit-netlist build/report/kit/extracted/{cell}.spice \
        module modules/{cell}.v \
        bench build/report/full_adder/{cell}__{corner}.txt \
        compressor build/report/compressor/{cell}__{corner}.txt \
        incrementer build/report/incrementer/{mapping}/{cell}__{corner}.txt \
        incrementer-netlist build/report/incrementer/{mapping}/{cell}.v]

    variable rivals {ivhalf__ha16_1 ivhalf__ha18_1 ivhalf__haxs_1}
    variable inverter ivhalf__inv_1
    variable kit_cells {sky130_fd_sc_hd__ha_1}
    variable kit_inverter sky130_fd_sc_hd__inv_1

    # full adders: a cell, and a Verilog module of the library's cells
    variable full_adders {ivhalf__fa28_1 ivhalf_fa38}
    variable modules {ivhalf_fa38}
    variable kit_full_adders {sky130_fd_sc_hd__fa_1}
    variable adder_pins {A A B B CI CI}
    variable kit_adder_pins {A A B B CI CIN}

    # compressors, Verilog modules timed by OpenSTA
    variable compressors {ivhalf_cmp42}
    variable compressor_outputs {S C CO}

    # incrementers of each width, as a chain of each rival and as abc maps them alone
    variable incrementers {8 ivhalf_incrementer8 16 ivhalf_incrementer16}
    variable abc_mapping abc

    # an output and the input that it must never wait for
    variable independent {CO CI}

    # report pin names, and the kit's names for them
    variable outputs {S CO}
    variable kit_pins {S SUM CO COUT}

    # equal within these, so that rounding in a LEF or netlist does not decide the pick
    variable area_tolerance 1e-6
    variable width_tolerance 1e-6

    # the bench prints its operating point to six digits
    variable bench_tolerance 1e-5
}

proc report::expand {pattern args} {
    global env
    set text $pattern
    if {[string first {$PDK_ROOT} $text] >= 0} {
        if {![info exists env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, and $pattern needs it"
        }
        set text [string map [list {$PDK_ROOT} $env(PDK_ROOT)] $text]
    }
    foreach {key value} $args {
        set text [string map [list "\{$key\}" $value] $text]
    }
    return $text
}

proc report::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SPICE numbers of an extracted netlist are in um, as the kit's models scale them

proc report::length {text where} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(u|n)?$} $text -> value unit]} {
        error "$where: cannot read the length '$text'"
    }
    switch -nocase -- $unit {
        n {return [expr {$value * 1e-3}]}
        default {return [expr {double($value)}]}
    }
}

# transistors of one subcircuit: count and total gate width (um), each
# multiplier counted; parasitic capacitors and resistors are passed over

proc report::transistors {path cell} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set lines {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    set inside 0
    set closed 0
    set count 0
    set width 0.0
    set kinds [dict create nfet 0 pfet 0]
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "$path:$number: a subcircuit inside $cell"
            }
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {!$inside} {
            continue
        }
        if {[string match .ends* $first]} {
            set closed 1
            break
        }
        set where "$path:$number"
        switch -- [string index $first 0] {
            c - r {continue}
            x - m {}
            default {error "$where: cannot read '[string trim $line]'"}
        }
        set model [lindex $words 5]
        if {![regexp {^sky130_fd_pr__([np]fet)_\S+$} $model -> kind]} {
            error "$where: [lindex $words 0] is not a transistor of the kit (model '$model')"
        }
        set parameters [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
                error "$where: cannot read the parameter '$word'"
            }
            dict set parameters [string tolower $key] $value
        }
        if {![dict exists $parameters w] || ![dict exists $parameters l]} {
            error "$where: [lindex $words 0] has no w or no l"
        }
        if {[dict exists $parameters nf] && [dict get $parameters nf] ne "1"} {
            error "$where: [lindex $words 0] has nf=[dict get $parameters nf], which this count does not read"
        }
        set multiple 1
        if {[dict exists $parameters m]} {
            set multiple [dict get $parameters m]
            if {![string is integer -strict $multiple] || $multiple < 1} {
                error "$where: [lindex $words 0] has m=$multiple"
            }
        }
        set gate [length [dict get $parameters w] $where]
        if {$gate <= 0} {
            error "$where: [lindex $words 0] has a width of $gate um"
        }
        incr count $multiple
        dict incr kinds $kind $multiple
        set width [expr {$width + $multiple * $gate}]
    }
    if {!$closed} {
        error "$path has no complete subcircuit $cell"
    }
    if {$count == 0} {
        error "$path: $cell has no transistor"
    }
    return [dict create devices $count width $width nfets [dict get $kinds nfet] pfets [dict get $kinds pfet]]
}

# width and height (um) of a macro's SIZE; char::lef_area gives only their product

proc report::lef_size {path cell} {
    if {![file exists $path]} {
        error "no LEF $path"
    }
    set inside 0
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
        } elseif {$inside && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            if {![string is double -strict $width] || ![string is double -strict $height] || $width <= 0 || $height <= 0} {
                error "$path: cannot read the SIZE of $cell"
            }
            return [dict create width [expr {double($width)}] height [expr {double($height)}]]
        }
    }
    error "$path: no SIZE for $cell"
}

# Liberty units, as factors to fF, ps and fJ

proc report::units {library path} {
    set load [liberty_attribute $library capacitive_load_unit]
    set time [liberty_attribute $library time_unit]
    set voltage [liberty_attribute $library voltage_unit]
    if {[llength $load] != 2 || ![string is double -strict [lindex $load 0]]} {
        error "$path: cannot read capacitive_load_unit '$load'"
    }
    switch -nocase -- [lindex $load 1] {
        pf {set femto [expr {[lindex $load 0] * 1000.0}]}
        ff {set femto [expr {double([lindex $load 0])}]}
        default {error "$path: capacitive_load_unit '$load' is neither pf nor ff"}
    }
    switch -- $time {
        1ns {set pico 1000.0}
        1ps {set pico 1.0}
        default {error "$path: time_unit '$time' is neither 1ns nor 1ps"}
    }
    if {$voltage ne "1V"} {
        error "$path: voltage_unit '$voltage' is not 1V"
    }
    return [dict create capacitance $femto time $pico energy $femto]
}

proc report::liberty_attribute {group name} {
    return [char::liberty_attribute $group $name]
}

proc report::find {group kind name where} {
    if {[catch {char::liberty_find $group $kind $name} found]} {
        error "$where has no $kind $name"
    }
    return $found
}

proc report::number {value where} {
    if {![string is double -strict $value]} {
        error "$where: '$value' is not a number"
    }
    return $value
}

# a table of the Liberty, refused when garbled or when the point lies outside its grid

proc report::lookup {group slew load where} {
    set table [char::liberty_table $group]
    set slews [dict get $table slews]
    set loads [dict get $table loads]
    set values [dict get $table values]
    foreach value [concat $slews $loads {*}$values] {
        number $value $where
    }
    if {[llength $slews] < 2 || [llength $loads] < 2 || [llength $values] != [llength $slews]} {
        error "$where: the table is not a grid of at least two slews by two loads"
    }
    foreach row $values {
        if {[llength $row] != [llength $loads]} {
            error "$where: a row of the table has [llength $row] values for [llength $loads] loads"
        }
    }
    if {$slew < [lindex $slews 0] || $slew > [lindex $slews end] || $load < [lindex $loads 0] || $load > [lindex $loads end]} {
        error "$where: the point (slew $slew, load $load) lies outside the table"
    }
    return [char::interpolate $table $slew $load]
}

# the one group of a kind from an input whose 'when' holds in the given side state

proc report::state_group {pin kind input state where} {
    set found {}
    foreach group [char::liberty_groups $pin $kind] {
        if {[liberty_attribute $group related_pin] ne $input} {
            continue
        }
        set when [liberty_attribute $group when]
        if {$when ne ""} {
            if {[catch {char::parse_expression $when} tree]} {
                error "$where: cannot read when '$when'"
            }
            foreach name [char::variables $tree] {
                if {![dict exists $state $name]} {
                    error "$where: when '$when' names $name, which is no side input"
                }
            }
            if {![char::evaluate $tree $state]} {
                continue
            }
        }
        lappend found $group
    }
    set label [join [lmap {name value} $state {string cat $name = $value}] " "]
    if {[llength $found] != 1} {
        error "$where: [llength $found] $kind groups from $input hold with $label, expected one"
    }
    return [lindex $found 0]
}

proc report::one_group {group kind where} {
    set found [char::liberty_groups $group $kind]
    if {[llength $found] != 1} {
        error "$where: [llength $found] $kind tables, expected one"
    }
    return [lindex $found 0]
}

# the library's own FO4 point, in the Liberty's units: the load is four inputs of
# the inverter, and the slew is the fixed point of the inverter's mean transition
# into that load, as along a chain of such inverters

proc report::operating_point {library path inverter} {
    set char::reference_cell $inverter
    if {[catch {char::fo4_point $library} point]} {
        error "$path: FO4 point from $inverter: $point"
    }
    return $point
}

# one cell at one corner

proc report::half_adder {library path cell names} {
    variable outputs
    set group [find $library cell $cell $path]
    set pins [dict create]
    foreach pin {A B} {
        dict set pins $pin [find $group pin $pin "$path: $cell"]
    }
    foreach output $outputs {
        dict set pins $output [find $group pin [dict get $names $output] "$path: $cell"]
    }

    # the outputs must be a half adder's, since every event below follows from them
    set functions [dict create]
    foreach output $outputs {
        set name [dict get $names $output]
        set text [liberty_attribute [dict get $pins $output] function]
        if {$text eq "" || [catch {char::parse_expression $text} tree]} {
            error "$path: $cell/$name has no function that can be read"
        }
        foreach a {0 1} {
            foreach b {0 1} {
                set expected [expr {$output eq "S" ? $a ^ $b : $a & $b}]
                if {[catch {char::evaluate $tree [dict create A $a B $b]} value] || $value != $expected} {
                    error "$path: $cell/$name has the function '$text', not that of a half adder"
                }
            }
        }
        dict set functions $output $tree
    }
    return [dict create cell $cell path $path pins $pins functions $functions names $names]
}

proc report::input_capacitance {adder pin factor} {
    set where "[dict get $adder path]: [dict get $adder cell]/$pin"
    set group [dict get $adder pins $pin]
    set value [number [liberty_attribute $group capacitance] "$where capacitance"]
    set low {}
    set high {}
    foreach edge {rise fall} {
        set range [liberty_attribute $group ${edge}_capacitance_range]
        if {[llength $range] != 2} {
            error "$where: no ${edge}_capacitance_range"
        }
        lappend low [number [lindex $range 0] "$where ${edge}_capacitance_range"]
        lappend high [number [lindex $range 1] "$where ${edge}_capacitance_range"]
    }
    return [dict create value [expr {$value * $factor}] \
        low [expr {[tcl::mathfunc::min {*}$low] * $factor}] \
        high [expr {[tcl::mathfunc::max {*}$high] * $factor}]]
}

proc report::delay {adder output side edge point factor} {
    set name [dict get $adder names $output]
    set where "[dict get $adder path]: [dict get $adder cell]/$name"
    set timing [state_group [dict get $adder pins $output] timing A [dict create B $side] $where]
    set table [one_group $timing cell_$edge "$where timing from A"]
    set value [lookup $table [dict get $point slew] [dict get $point load] "$where cell_$edge from A"]
    return [expr {$value * $factor}]
}

# energy of one edge of A with B held: the internal energy of every output that
# switches, plus the load's CV^2 on each output that rises; internal energy in
# Liberty units, the load's in the same units (pF and V give pJ)

proc report::edge_energy {adder side rising point vdd} {
    return [event_energy $adder A [dict create B $side] $rising $point $vdd]
}

proc report::event_energy {adder input side rising point vdd} {
    set before [dict merge $side [dict create $input [expr {!$rising}]]]
    set after [dict merge $side [dict create $input $rising]]
    set total 0.0
    set switched 0
    dict for {output tree} [dict get $adder functions] {
        set old [char::evaluate $tree $before]
        set new [char::evaluate $tree $after]
        if {$old == $new} {
            continue
        }
        incr switched
        set name [dict get $adder names $output]
        set where "[dict get $adder path]: [dict get $adder cell]/$name"
        set group [state_group [dict get $adder pins $output] internal_power [liberty_pin $adder $input] \
            [liberty_state $adder $side] $where]
        set kind [expr {$new ? "rise_power" : "fall_power"}]
        set table [one_group $group $kind "$where internal_power from $input"]
        set total [expr {$total + [lookup $table [dict get $point slew] [dict get $point load] "$where $kind from $input"]}]
        if {$new} {
            set total [expr {$total + [dict get $point load] * [supply $vdd] ** 2}]
        }
    }
    if {!$switched} {
        error "[dict get $adder path]: [dict get $adder cell]: no output switches when $input\
[expr {$rising ? "rises" : "falls"}] with [char::state_label $side]"
    }
    return $total
}

# a pin and a side state under the Liberty's own pin names

proc report::liberty_pin {adder pin} {
    return [expr {[dict exists $adder names $pin] ? [dict get $adder names $pin] : $pin}]
}

proc report::liberty_state {adder side} {
    set state [dict create]
    dict for {pin value} $side {
        dict set state [liberty_pin $adder $pin] $value
    }
    return $state
}

# a full adder of the Liberty, under the report's pin names A B CI S CO

proc report::full_adder_view {library path cell names} {
    set group [find $library cell $cell $path]
    set pins [dict create]
    foreach pin {A B CI S CO} {
        dict set pins $pin [find $group pin [dict get $names $pin] "$path: $cell"]
    }
    set functions [dict create]
    foreach output {S CO} {
        set name [dict get $names $output]
        set text [liberty_attribute [dict get $pins $output] function]
        if {$text eq "" || [catch {char::parse_expression $text} tree]} {
            error "$path: $cell/$name has no function that can be read"
        }
        foreach state [char::states {A B CI}] {
            set values [liberty_state [dict create names $names] $state]
            if {[catch {char::evaluate $tree $values} value] || $value != [full_adder_value $output $state]} {
                error "$path: $cell/$name has the function '$text', not that of a full adder"
            }
        }
        dict set functions $output [char::parse_expression [full_adder_expression $output]]
    }
    return [dict create cell $cell path $path pins $pins functions $functions names $names]
}

proc report::full_adder_expression {output} {
    return [dict get {S {A ^ B ^ CI} CO {(A & B) | (CI & (A | B))}} $output]
}

# the delay of one output edge from one input at the slowest side state that
# gives that edge, in the Liberty's time unit times factor

proc report::slowest_delay {adder input output edge point factor} {
    set others [lsearch -all -inline -not -exact {A B CI} $input]
    set name [dict get $adder names $output]
    set where "[dict get $adder path]: [dict get $adder cell]/$name"
    set slowest {}
    foreach side [char::states $others] {
        set before [full_adder_value $output [dict merge $side [dict create $input 0]]]
        set after [full_adder_value $output [dict merge $side [dict create $input 1]]]
        if {$before == $after} {
            continue
        }
        set timing [state_group [dict get $adder pins $output] timing [liberty_pin $adder $input] \
            [liberty_state $adder $side] $where]
        set table [one_group $timing cell_$edge "$where timing from $input"]
        set value [lookup $table [dict get $point slew] [dict get $point load] "$where cell_$edge from $input"]
        if {$slowest eq "" || $value > $slowest} {
            set slowest $value
        }
    }
    return [expr {$slowest * $factor}]
}

# the supply that charges a rising output's load; tests replace it to show that
# a charge computed at another voltage is caught
proc report::supply {vdd} {
    return $vdd
}

proc report::row {adder corner point units} {
    set cell [dict get $adder cell]
    set row [dict create cell $cell corner [dict get $corner name]]
    foreach pin {A B} {
        dict set row capacitance $pin [input_capacitance $adder $pin [dict get $units capacitance]]
    }
    set time [dict get $units time]
    foreach side {0 1} {
        foreach edge {rise fall} {
            dict set row delay S $side $edge [delay $adder S $side $edge $point $time]
        }
    }
    foreach edge {rise fall} {
        dict set row delay CO 1 $edge [delay $adder CO 1 $edge $point $time]
    }
    set vdd [dict get $corner vdd]
    foreach side {0 1} {
        foreach edge {rise fall} rising {1 0} {
            dict set row energy $side $edge \
                [expr {[edge_energy $adder $side $rising $point $vdd] * [dict get $units energy]}]
        }
    }
    set pair 0.0
    foreach side {0 1} {
        set pair [expr {$pair + [dict get $row energy $side rise] + [dict get $row energy $side fall]}]
    }
    dict set row energy pair [expr {$pair / 2}]
    return $row
}

# every row of one group of cells; every missing or unreadable input is named
# before the run stops, and none of them yields a row

proc report::group_rows {cells inverter corners_file liberty_patterns lef_pattern netlist_pattern pins
        {adders {}} {module_pattern {}} {bench_pattern {}} {adder_pins {}}} {
    set problems {}
    set sizes [dict create]
    foreach cell $cells {
        set size [dict create]
        if {[catch {char::lef_area [expand $lef_pattern cell $cell] $cell} area]} {
            lappend problems $area
        } else {
            dict set size area $area
        }
        if {[catch {transistors [expand $netlist_pattern cell $cell] $cell} devices]} {
            lappend problems $devices
        } else {
            set size [dict merge $size $devices]
        }
        dict set sizes $cell $size
    }
    set parts [dict create]
    foreach adder $adders {
        if {[catch {
            set part [adder_parts $adder $module_pattern $adder_pins]
            dict set part size [adder_size $part $lef_pattern $netlist_pattern]
        } message]} {
            lappend problems $message
            continue
        }
        dict set parts $adder $part
    }
    set liberty_cells [concat [list $inverter] $cells]
    dict for {adder part} $parts {
        foreach cell [dict get $part cells] {
            if {$cell ni $liberty_cells} {
                lappend liberty_cells $cell
            }
        }
    }

    if {[catch {char::read_corners $corners_file} corners]} {
        lappend problems $corners
        set corners {}
    }
    set rows {}
    set adder_rows {}
    set points [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set libraries {}
        foreach pattern $liberty_patterns {
            set path [expand $pattern corner $name]
            if {![file exists $path]} {
                lappend problems "no Liberty $path"
                continue
            }
            if {[catch {char::read_liberty $path} library]} {
                lappend problems "$path: $library"
                continue
            }
            lappend libraries $path $library
        }
        set holders [dict create]
        foreach cell $liberty_cells {
            foreach {path library} $libraries {
                if {![catch {char::liberty_find $library cell $cell}]} {
                    dict set holders $cell [list $path $library]
                    break
                }
            }
            if {![dict exists $holders $cell] && [llength $libraries] == 2 * [llength $liberty_patterns]} {
                lappend problems "no Liberty of $name holds $cell (read: [join [dict keys $libraries] {, }])"
            }
        }
        if {![dict exists $holders $inverter]} {
            continue
        }
        if {[catch {
            lassign [dict get $holders $inverter] path library
            set point [operating_point $library $path $inverter]
            dict set point inverter $inverter
            dict set point units [units $library $path]
        } message]} {
            lappend problems $message
            continue
        }
        dict set points $name $point
        foreach cell $cells {
            if {![dict exists $holders $cell]} {
                continue
            }
            lassign [dict get $holders $cell] path library
            if {[catch {
                set units [units $library $path]
                check_voltage $library $path $corner
                set adder [half_adder $library $path $cell $pins]
                set row [row $adder $corner $point $units]
                set row [dict merge $row [dict get $sizes $cell]]
            } message]} {
                lappend problems $message
                continue
            }
            lappend rows $row
        }
        dict for {adder part} $parts {
            if {[llength [lmap cell [dict get $part cells] {
                if {[dict exists $holders $cell]} continue
                set cell
            }]]} {
                continue
            }
            if {[catch {
                set row [adder_row $adder $part $holders $corner $point \
                    [expand $bench_pattern cell $adder corner $name]]
            } message]} {
                lappend problems $message
                continue
            }
            lappend adder_rows $row
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return [dict create rows $rows adder_rows $adder_rows points $points corners $corners parts $parts]
}

# full adders

proc report::full_adder_value {output values} {
    set a [dict get $values A]
    set b [dict get $values B]
    set ci [dict get $values CI]
    switch -- $output {
        S {return [expr {$a ^ $b ^ $ci}]}
        CO {return [expr {($a & $b) | ($ci & ($a | $b))}]}
    }
    error "a full adder has no output $output"
}

# structural Verilog of one module: its ports, and its instances with named connections

proc report::read_module {path name} {
    if {![file exists $path]} {
        error "no module file $path"
    }
    set text [read_file $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text "" text
    if {![regexp "\\mmodule\\s+$name\\s*\\((\[^)\]*)\\)\\s*;(.*?)\\mendmodule\\M" $text -> ports body]} {
        error "$path has no module $name"
    }
    set ports [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $ports]
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq "" || [regexp {^(input|output|inout|wire|supply0|supply1)\M} $statement]} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)$} $statement -> cell instance list]} {
            error "$path: cannot read '[regsub -all {\s+} $statement { }]' in $name"
        }
        set pins [dict create]
        foreach item [split $list ,] {
            set item [string trim $item]
            if {![regexp {^\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)?\s*\)$} $item -> pin net]} {
                error "$path: $instance has the connection '$item', which is not .PIN(NET)"
            }
            if {[dict exists $pins $pin]} {
                error "$path: $instance connects $pin twice"
            }
            dict set pins $pin $net
        }
        lappend instances [dict create cell $cell name $instance pins $pins]
    }
    if {![llength $instances]} {
        error "$path: $name has no instance"
    }
    return [dict create name $name ports $ports instances $instances]
}

# the cells of a full adder, and the cell pins that each input drives: a cell is
# its own single part, and a module has one part for each instance

proc report::adder_parts {adder module_pattern pins} {
    variable modules
    if {$adder ni $modules} {
        set drives [dict create]
        foreach input {A B CI} {
            dict set drives $input [list [list $adder [dict get $pins $input] $adder]]
        }
        return [dict create cells [list $adder] drives $drives module {}]
    }
    set path [expand $module_pattern cell $adder]
    set module [read_module $path $adder]
    foreach port {A B CI S CO} {
        if {$port ni [dict get $module ports]} {
            error "$path: $adder has no port $port"
        }
    }
    set cells {}
    set drives [dict create A {} B {} CI {}]
    foreach instance [dict get $module instances] {
        lappend cells [dict get $instance cell]
        dict for {pin net} [dict get $instance pins] {
            if {[dict exists $drives $net]} {
                dict lappend drives $net [list [dict get $instance cell] $pin [dict get $instance name]]
            }
        }
    }
    dict for {input targets} $drives {
        if {![llength $targets]} {
            error "$path: $adder leaves its input $input unconnected"
        }
    }
    return [dict create cells $cells drives $drives module $module]
}

proc report::adder_size {part lef_pattern netlist_pattern} {
    set size [dict create area 0.0 devices 0 width 0.0]
    foreach cell [dict get $part cells] {
        set area [char::lef_area [expand $lef_pattern cell $cell] $cell]
        set devices [transistors [expand $netlist_pattern cell $cell] $cell]
        dict set size area [expr {[dict get $size area] + $area}]
        dict set size devices [expr {[dict get $size devices] + [dict get $devices devices]}]
        dict set size width [expr {[dict get $size width] + [dict get $devices width]}]
    }
    return $size
}

# the file that measure/full_adder.tcl writes: a header, then one figure a line
#   delay INPUT {SIDE STATE} OUTPUT EDGE SECONDS
#   energy INPUT {SIDE STATE} EDGE JOULES

proc report::read_bench {path} {
    if {![file exists $path]} {
        error "no bench results $path"
    }
    set bench [dict create delay {} energy {}]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path:$number"
        if {[catch {llength $line} count]} {
            error "$where: cannot read '$line'"
        }
        set kind [lindex $line 0]
        switch -- $kind {
            adder - corner {
                if {$count != 2} {
                    error "$where: cannot read '$line'"
                }
                dict set bench $kind [lindex $line 1]
            }
            vdd - load - slew - seconds {
                if {$count != 2} {
                    error "$where: cannot read '$line'"
                }
                dict set bench $kind [number [lindex $line 1] $where]
            }
            delay {
                if {$count != 6} {
                    error "$where: cannot read '$line'"
                }
                lassign $line - input side output edge value
                set key [list $input [side_key $side $where] $output $edge]
                if {[dict exists $bench delay $key]} {
                    error "$where: a second delay from $input to $output ($edge) in the same state"
                }
                dict set bench delay $key [number $value $where]
            }
            energy {
                if {$count != 5} {
                    error "$where: cannot read '$line'"
                }
                lassign $line - input side edge value
                set key [list $input [side_key $side $where] $edge]
                if {[dict exists $bench energy $key]} {
                    error "$where: a second energy of $input ($edge) in the same state"
                }
                dict set bench energy $key [number $value $where]
            }
            default {
                error "$where: cannot read '$line'"
            }
        }
    }
    foreach key {adder corner vdd load slew} {
        if {![dict exists $bench $key]} {
            error "$path: no $key"
        }
    }
    return $bench
}

proc report::side_key {side where} {
    if {[catch {dict size $side}] || [llength $side] != 4} {
        error "$where: cannot read the side state '$side'"
    }
    return [lsort -stride 2 $side]
}

# the delays at the slowest side state and the mean energy per edge pair, checked
# to hold every edge of every state at the report's own operating point

proc report::bench_figures {bench path adder corner point} {
    variable bench_tolerance
    if {[dict get $bench adder] ne $adder || [dict get $bench corner] ne [dict get $corner name]} {
        error "$path holds [dict get $bench adder] at [dict get $bench corner], not $adder at [dict get $corner name]"
    }
    set units [dict get $point units]
    set load [expr {[dict get $point load] * [dict get $units capacitance] * 1e-15}]
    set slew [expr {[dict get $point slew] * [dict get $units time] * 1e-12}]
    foreach {key value} [list vdd [dict get $corner vdd] load $load slew $slew] {
        if {abs([dict get $bench $key] - $value) > $bench_tolerance * abs($value)} {
            error "$path: the bench ran with $key [dict get $bench $key], and the report's $key is [format %.6g $value]"
        }
    }

    set delays [dict create]
    set energies [dict create]
    set expected_delays {}
    set expected_energies {}
    foreach input {A B CI} {
        set others [lsearch -all -inline -not -exact {A B CI} $input]
        set pairs {}
        foreach side [char::states $others] {
            set pair 0.0
            foreach edge {rise fall} level {1 0} {
                set key [list $input [lsort -stride 2 $side] $edge]
                lappend expected_energies $key
                if {![dict exists $bench energy $key]} {
                    error "$path: no energy of $input ($edge) with [char::state_label $side]"
                }
                set pair [expr {$pair + [dict get $bench energy $key]}]
                set before [dict merge $side [dict create $input [expr {!$level}]]]
                set after [dict merge $side [dict create $input $level]]
                foreach output {S CO} {
                    set old [full_adder_value $output $before]
                    set new [full_adder_value $output $after]
                    if {$old == $new} {
                        continue
                    }
                    set direction [expr {$new ? "rise" : "fall"}]
                    set key [list $input [lsort -stride 2 $side] $output $direction]
                    lappend expected_delays $key
                    if {![dict exists $bench delay $key]} {
                        error "$path: no delay from $input to $output ($direction) with [char::state_label $side]"
                    }
                    set value [dict get $bench delay $key]
                    if {$value <= 0} {
                        error "$path: a delay of $value s from $input to $output ($direction) with [char::state_label $side]"
                    }
                    if {![dict exists $delays $input $output $direction]
                        || $value > [dict get $delays $input $output $direction]} {
                        dict set delays $input $output $direction $value
                    }
                }
            }
            lappend pairs $pair
        }
        dict set energies $input [expr {[tcl::mathop::+ {*}$pairs] / [llength $pairs]}]
    }
    foreach kind {delay energy} expected [list $expected_delays $expected_energies] {
        foreach key [dict keys [dict get $bench $kind]] {
            if {$key ni $expected} {
                error "$path: a $kind that no edge of a full adder gives ($key)"
            }
        }
    }
    return [dict create delays $delays energies $energies]
}

proc report::adder_row {adder part holders corner point bench_path} {
    set units [dict get $point units]
    foreach cell [dict get $part cells] {
        lassign [dict get $holders $cell] path library
        check_voltage $library $path $corner
    }
    set capacitance [dict create]
    dict for {input targets} [dict get $part drives] {
        set total 0.0
        foreach target $targets {
            lassign $target cell pin
            lassign [dict get $holders $cell] path library
            set group [find $library cell $cell $path]
            set view [dict create path $path cell $cell pins [dict create $pin [find $group pin $pin "$path: $cell"]]]
            set entry [input_capacitance $view $pin [dict get [units $library $path] capacitance]]
            set total [expr {$total + [dict get $entry value]}]
        }
        dict set capacitance $input $total
    }
    set figures [bench_figures [read_bench $bench_path] $bench_path $adder $corner $point]
    return [dict merge [dict create cell $adder corner [dict get $corner name] capacitance $capacitance] \
        [dict get $part size] $figures]
}

# compressors and incrementers: OpenSTA's report_checks text as compressor_timing.tcl
# writes it, a header of module, corner, load (F) and slew (s), then one path a pair

proc report::read_timing {path} {
    if {![file exists $path]} {
        error "no OpenSTA timing $path"
    }
    return [read_timing_text [read_file $path] $path]
}

proc report::read_timing_text {text where} {
    set timing [dict create paths {} unreached 0]
    set path {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set at "$where:$number"
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#" || [regexp {^-+$} $trimmed]
            || $trimmed eq "(Path is unconstrained)" || [regexp {^Cap\s+Slew\s+Delay\s+Time\s+Description$} $trimmed]
            || [regexp {^Path (Group|Type): \S+$} $trimmed]} {
            continue
        }
        if {[regexp {^(module|corner) (\S+)$} $trimmed -> key value]} {
            dict set timing $key $value
        } elseif {[regexp {^(load|slew) (\S+)$} $trimmed -> key value]} {
            dict set timing $key [number $value $at]
        } elseif {$trimmed eq "No paths found."} {
            dict incr timing unreached
        } elseif {[regexp {^Startpoint: (\S+) \(input port\)$} $trimmed -> start]} {
            if {[llength $path]} {
                error "$at: a path begins before the one above has its arrival time"
            }
            set path [dict create start $start points {}]
        } elseif {[regexp {^Endpoint: (\S+) \(output port\)$} $trimmed -> end]} {
            if {![llength $path] || [dict exists $path end]} {
                error "$at: an endpoint outside a path"
            }
            dict set path end $end
        } elseif {[regexp {^(\S+)\s+data arrival time$} $trimmed -> arrival]} {
            if {![dict exists $path end]} {
                error "$at: an arrival time outside a path"
            }
            dict set path arrival [number $arrival $at]
            dict lappend timing paths [timing_path $path $at]
            set path {}
        } elseif {[llength $path] && [regexp {^((?:\S+\s+){2,4})([v^])\s+(.+)$} $trimmed -> numbers edge description]} {
            set numbers [regexp -all -inline {\S+} $numbers]
            foreach value $numbers {
                number $value $at
            }
            if {$description eq "input external delay" && [llength $numbers] == 2} {
                continue
            }
            if {[llength $numbers] < 3 || ![regexp {^(\S+) \((\S+)\)$} $description -> pin cell]} {
                error "$at: cannot read '$trimmed'"
            }
            set cap [expr {[llength $numbers] == 4 ? [lindex $numbers 0] : ""}]
            dict lappend path points [dict create pin $pin cell $cell edge [expr {$edge eq "^" ? "rise" : "fall"}] \
                cap $cap slew [lindex $numbers end-2] delay [lindex $numbers end-1] time [lindex $numbers end]]
        } else {
            error "$at: cannot read '$trimmed'"
        }
    }
    if {[llength $path]} {
        error "$where: the path from [dict get $path start] has no arrival time"
    }
    foreach key {module corner load slew} {
        if {![dict exists $timing $key]} {
            error "$where: no $key"
        }
    }
    if {![llength [dict get $timing paths]]} {
        error "$where: no path"
    }
    return $timing
}

# a path must run from its start port to its end port, and arrive when its last point does

proc report::timing_path {path where} {
    set points [dict get $path points]
    if {[llength $points] < 2} {
        error "$where: the path from [dict get $path start] has [llength $points] points"
    }
    set first [lindex $points 0]
    set last [lindex $points end]
    if {[dict get $first pin] ne [dict get $path start] || [dict get $first cell] ne "in"
        || [dict get $last pin] ne [dict get $path end] || [dict get $last cell] ne "out"} {
        error "$where: the path from [dict get $path start] to [dict get $path end] does not run from port to port"
    }
    if {abs([dict get $last time] - [dict get $path arrival]) > 1e-4} {
        error "$where: the path to [dict get $path end] arrives at [dict get $path arrival], not at its last point's [dict get $last time]"
    }
    return $path
}

# an OpenSTA report of the module at the corner, run at the report's own point

proc report::check_timing_point {timing path module corner point} {
    variable bench_tolerance
    if {[dict get $timing module] ne $module || [dict get $timing corner] ne [dict get $corner name]} {
        error "$path holds [dict get $timing module] at [dict get $timing corner], not $module at [dict get $corner name]"
    }
    set units [dict get $point units]
    set load [expr {[dict get $point load] * [dict get $units capacitance] * 1e-15}]
    set slew [expr {[dict get $point slew] * [dict get $units time] * 1e-12}]
    foreach {key value} [list load $load slew $slew] {
        if {abs([dict get $timing $key] - $value) > $bench_tolerance * abs($value)} {
            error "$path: OpenSTA ran with $key [dict get $timing $key], and the report's $key is [format %.6g $value]"
        }
    }
}

# the slowest path to each output, in ns, checked to be at the report's own point

proc report::compressor_figures {timing path module corner point outputs independent} {
    check_timing_point $timing $path $module $corner $point
    set slowest [dict create]
    foreach candidate [dict get $timing paths] {
        set end [dict get $candidate end]
        if {$end ni $outputs} {
            error "$path: a path to $end, which is no output of $module"
        }
        foreach {output input} $independent {
            if {$end eq $output && [dict get $candidate start] eq $input} {
                error "$path: a path from $input to $output, which must not wait for $input"
            }
        }
        if {![dict exists $slowest $end] || [dict get $candidate arrival] > [dict get $slowest $end arrival]} {
            dict set slowest $end $candidate
        }
    }
    foreach output $outputs {
        if {![dict exists $slowest $output]} {
            error "$path: no path to $output"
        }
    }
    return $slowest
}

proc report::path_text {path} {
    set steps {}
    set points [dict get $path points]
    foreach point $points {
        if {[dict get $point cap] ne "" || $point eq [lindex $points end]} {
            lappend steps "[dict get $point pin] [dict get $point edge]"
        }
    }
    return [join $steps ", "]
}

proc report::compressor_rows {compressors corners points module_pattern lef_pattern netlist_pattern timing_pattern} {
    variable compressor_outputs
    variable independent
    set problems {}
    set rows {}
    set parts [dict create]
    foreach compressor $compressors {
        if {[catch {
            set path [expand $module_pattern cell $compressor]
            set module [read_module $path $compressor]
            foreach port $compressor_outputs {
                if {$port ni [dict get $module ports]} {
                    error "$path: $compressor has no port $port"
                }
            }
            set part [dict create cells [lmap instance [dict get $module instances] {dict get $instance cell}] module $module]
            set size [adder_size $part $lef_pattern $netlist_pattern]
        } message]} {
            lappend problems $message
            continue
        }
        dict set parts $compressor $module
        foreach corner $corners {
            set name [dict get $corner name]
            if {![dict exists $points $name]} {
                continue
            }
            set timing_path [expand $timing_pattern cell $compressor corner $name]
            if {[catch {
                set slowest [compressor_figures [read_timing $timing_path] $timing_path $compressor $corner \
                    [dict get $points $name] $compressor_outputs $independent]
            } message]} {
                lappend problems $message
                continue
            }
            lappend rows [dict merge [dict create cell $compressor corner $name] $size [dict create paths $slowest]]
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return [dict create rows $rows modules $parts]
}

# incrementers: the netlists that synth/synth.tcl writes, and OpenSTA's paths through them

proc report::incrementer_size {module mapping width lef_pattern} {
    variable rivals
    variable inverter
    set counts [dict create]
    foreach instance [dict get $module instances] {
        dict incr counts [dict get $instance cell]
    }
    set name [dict get $module name]
    if {$mapping in $rivals} {
        set expected [dict create $mapping [expr {$width - 1}] $inverter 1]
        if {[lsort -stride 2 $counts] ne [lsort -stride 2 $expected]} {
            error "$name mapped as a chain of $mapping holds [join_words [lmap {cell count} $counts {string cat "$count $cell"}]],\
not [expr {$width - 1}] $mapping and one $inverter"
        }
    }
    set area 0.0
    dict for {cell count} $counts {
        set area [expr {$area + $count * [char::lef_area [expand $lef_pattern cell $cell] $cell]}]
    }
    return [dict create area $area cells [llength [dict get $module instances]]]
}

# the slowest path from any input to any output, checked to be at the report's own point

proc report::worst_path {timing path module corner point} {
    check_timing_point $timing $path $module $corner $point
    set worst {}
    foreach candidate [dict get $timing paths] {
        if {$worst eq "" || [dict get $candidate arrival] > [dict get $worst arrival]} {
            set worst $candidate
        }
    }
    return $worst
}

proc report::incrementer_rows {corners points lef_pattern netlist_pattern timing_pattern} {
    variable incrementers
    variable rivals
    variable abc_mapping
    set problems {}
    set rows {}
    foreach {width name} $incrementers {
        foreach mapping [concat $rivals [list $abc_mapping]] {
            if {[catch {
                set module [read_module [expand $netlist_pattern cell $name mapping $mapping] $name]
                set size [incrementer_size $module $mapping $width $lef_pattern]
            } message]} {
                lappend problems $message
                continue
            }
            set row [dict merge [dict create name $name width $width mapping $mapping] $size [dict create paths {}]]
            foreach corner $corners {
                set corner_name [dict get $corner name]
                set path [expand $timing_pattern cell $name mapping $mapping corner $corner_name]
                if {[catch {
                    dict set row paths $corner_name [worst_path [read_timing $path] $path $name $corner \
                        [dict get $points $corner_name]]
                } message]} {
                    lappend problems $message
                }
            }
            lappend rows $row
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $rows
}

# the entry with the least value of a key; entries within the tolerance of it tie,
# and a tie is returned with its names sorted, never in list order

proc report::least {entries key tolerance} {
    set values [lmap entry $entries {dict get $entry $key}]
    set minimum [tcl::mathfunc::min {*}$values]
    set names [lsort [lmap entry $entries {
        if {[dict get $entry $key] - $minimum > $tolerance} continue
        dict get $entry name
    }]]
    return [dict create outcome [expr {[llength $names] == 1 ? "least" : "tie"}] names $names value $minimum]
}

proc report::mapping_label {mapping {words 0}} {
    variable abc_mapping
    if {$mapping eq $abc_mapping} {
        return [expr {$words ? "abc's netlist" : "abc"}]
    }
    return "$mapping chain"
}

proc report::incrementer_text {rows corners} {
    variable abc_mapping
    variable area_tolerance
    set corner_names [lmap corner $corners {dict get $corner name}]
    set out {}
    lappend out "Incrementers"
    lappend out "============"
    lappend out ""
    lappend out "An incrementer gives y = x + 1 and an overflow output.\
synth/synth.tcl maps it onto a chain of one half adder, with ivhalf__inv_1 as its first stage, since bit 0 of an increment\
by one is !x\[0\] and its carry is x\[0\] itself. Each of the three half adders is tried in turn.\
The abc rows come from the same script with the chain mapping off, so that abc maps the plain RTL onto the library alone.\
The area is the sum of the cells' LEF areas. Each delay is that of the slowest path from any input to any output,\
as OpenSTA finds it on the netlist with the corner's Liberty, at the operating point (section Operating point above)."
    lappend out ""

    lappend out [section "Incrementer size and delay"]
    lappend out ""
    lappend out "Delays in ps."
    lappend out ""
    set table [lmap row $rows {
        concat [list [dict get $row width] [mapping_label [dict get $row mapping]] [dict get $row cells] \
            [format %.3f [dict get $row area]]] \
            [lmap corner $corner_names {format %.1f [expr {[dict get $row paths $corner arrival] * 1e3}]}]
    }]
    lappend out [simple_table [concat {bits mapping cells {LEF area (um2)}} \
        [lmap corner $corner_names {string cat $corner " (ps)"}]] $table]
    lappend out ""

    lappend out [section "Incrementer paths"]
    lappend out ""
    set table {}
    foreach row $rows {
        foreach corner $corner_names {
            set path [dict get $row paths $corner]
            lappend table [list [dict get $row width] [mapping_label [dict get $row mapping]] $corner \
                [dict get $path start] [dict get $path end]]
        }
    }
    lappend out [simple_table {bits mapping corner from to} $table]
    lappend out ""

    lappend out [section "Smallest and fastest incrementer"]
    lappend out ""
    set widths {}
    foreach row $rows {
        if {[dict get $row width] ni $widths} {
            lappend widths [dict get $row width]
        }
    }
    foreach width $widths {
        set entries [lmap row $rows {
            if {[dict get $row width] != $width} continue
            set entry [dict create name [dict get $row mapping] area [dict get $row area]]
            foreach corner $corner_names {
                dict set entry $corner [expr {[dict get $row paths $corner arrival] * 1e3}]
            }
            set entry
        }]
        lappend out [join [incrementer_sentences $width $entries $corner_names] " "]
        lappend out ""
    }
    return $out
}

proc report::the {words} {
    return [expr {[string match "abc's*" $words] ? $words : "the $words"}]
}

# the figures' own words: which is smallest and fastest, and how the best chain stands against abc

proc report::incrementer_sentences {width entries corner_names} {
    variable abc_mapping
    variable area_tolerance
    set figures [dict create]
    foreach entry $entries {
        dict set figures [dict get $entry name] $entry
    }
    set sentences {}
    set smallest [least $entries area $area_tolerance]
    set names [lmap name [dict get $smallest names] {mapping_label $name 1}]
    set verb [expr {[dict get $smallest outcome] eq "tie" ? "tie for the smallest" : "is the smallest"}]
    lappend sentences "At $width bits [the [join_words $names]] $verb, at [format %.3f [dict get $smallest value]] um2."

    # OpenSTA prints to 0.1 ps, so nearer delays tie
    foreach corner $corner_names {
        set fastest [least $entries $corner 0.1]
        set names [lmap name [dict get $fastest names] {mapping_label $name 1}]
        set verb [expr {[dict get $fastest outcome] eq "tie" ? "tie for the fastest" : "is the fastest"}]
        lappend sentences "At $corner [the [join_words $names]] $verb, at [format %.1f [dict get $fastest value]] ps."
    }

    if {![dict exists $figures $abc_mapping]} {
        return $sentences
    }
    set abc [dict get $figures $abc_mapping]
    set chains [lmap entry $entries {
        if {[dict get $entry name] eq $abc_mapping} continue
        set entry
    }]
    if {![llength $chains]} {
        return $sentences
    }
    set best [lindex [dict get [least $chains area $area_tolerance] names] 0]
    set chain [dict get $figures $best]
    set area_share [expr {100.0 * ([dict get $abc area] - [dict get $chain area]) / [dict get $abc area]}]
    set delays {}
    set faster 0
    foreach corner $corner_names {
        set share [expr {100.0 * ([dict get $abc $corner] - [dict get $chain $corner]) / [dict get $abc $corner]}]
        if {$share > 0} {
            incr faster
        }
        lappend delays [format "%.1f %% %s at %s" [expr {abs($share)}] [expr {$share > 0 ? "shorter" : "longer"}] $corner]
    }
    set area_words [format "%.1f %% %s" [expr {abs($area_share)}] [expr {$area_share > 0 ? "less" : "more"}]]
    set won [list [expr {$area_share > 0 ? "wins on area" : "loses on area"}]]
    if {$faster == [llength $corner_names]} {
        lappend won "wins on delay at every corner"
    } elseif {$faster == 0} {
        lappend won "loses on delay at every corner"
    } else {
        lappend won "wins on delay at $faster of [llength $corner_names] corners"
    }
    lappend sentences "The smallest chain, of [dict get $chain name], takes $area_words area than abc's netlist,\
and its worst path is [join_words $delays]. Against what synthesis makes on its own, the chain [join $won { and }]."
    return $sentences
}

proc report::check_voltage {library path corner} {
    set vdd [dict get $corner vdd]
    set nominal [liberty_attribute $library nom_voltage]
    if {![string is double -strict $nominal] || abs($nominal - $vdd) > 1e-6} {
        error "$path: nom_voltage '$nominal' is not the $vdd V of corner [dict get $corner name]"
    }
}

# the smallest rival by LEF area, then device count, then total gate width; a tie
# that remains is returned as a tie, with its names sorted, never in list order

proc report::smallest {entries} {
    variable area_tolerance
    variable width_tolerance
    set candidates $entries
    foreach key {area devices width} tolerance [list $area_tolerance 0 $width_tolerance] {
        set least [tcl::mathfunc::min {*}[lmap entry $candidates {dict get $entry $key}]]
        set candidates [lmap entry $candidates {
            if {[dict get $entry $key] - $least > $tolerance} continue
            set entry
        }]
        if {[llength $candidates] == 1} {
            return [dict create outcome smallest by $key names [list [dict get [lindex $candidates 0] name]]]
        }
    }
    return [dict create outcome tie by {} names [lsort [lmap entry $candidates {dict get $entry name}]]]
}

proc report::pick_text {entries} {
    set pick [smallest $entries]
    set names [dict get $pick names]
    set figures [dict create]
    foreach entry $entries {
        dict set figures [dict get $entry name] $entry
    }
    set first [dict get $figures [lindex $names 0]]
    set area [format %.3f [dict get $first area]]
    if {[dict get $pick outcome] eq "tie"} {
        return "[join $names { and }] tie for the smallest rival: each has $area um2 of LEF area,\
[dict get $first devices] devices and [format %.2f [dict get $first width]] um of total gate width.\
No single rival is named the smallest."
    }
    set winner [lindex $names 0]
    set others [lmap entry $entries {
        if {[dict get $entry name] eq $winner} continue
        set entry
    }]
    switch -- [dict get $pick by] {
        area {
            set against [join [lmap entry $others {format "%.3f um2 for %s" [dict get $entry area] [dict get $entry name]}] " and "]
            return "$winner is the smallest rival, with $area um2 of LEF area against $against."
        }
        devices {
            set tied [lmap entry $others {
                if {abs([dict get $entry area] - [dict get $first area]) > $report::area_tolerance} continue
                set entry
            }]
            set against [join [lmap entry $tied {format "%d for %s" [dict get $entry devices] [dict get $entry name]}] " and "]
            return "$winner is the smallest rival. It shares the least LEF area ($area um2) and has the fewest devices,\
[dict get $first devices] against $against."
        }
        width {
            set tied [lmap entry $others {
                if {abs([dict get $entry area] - [dict get $first area]) > $report::area_tolerance
                    || [dict get $entry devices] != [dict get $first devices]} continue
                set entry
            }]
            set against [join [lmap entry $tied {format "%.2f um for %s" [dict get $entry width] [dict get $entry name]}] " and "]
            return "$winner is the smallest rival. It shares the least LEF area ($area um2) and device count\
([dict get $first devices]), and has the least total gate width, [format %.2f [dict get $first width]] um against $against."
        }
    }
}

# reStructuredText

proc report::simple_table {headers rows} {
    set widths [lmap header $headers {string length $header}]
    foreach row $rows {
        set index 0
        foreach value $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $value])}]
            incr index
        }
    }
    set border [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $border]
    foreach line [concat [list $headers] [list {}] $rows] {
        if {$line eq ""} {
            lappend lines $border
            continue
        }
        set cells {}
        foreach value $line width $widths {
            lappend cells [format %-*s $width $value]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    lappend lines $border
    return [join $lines \n]
}

proc report::section {title} {
    return "$title\n[string repeat - [string length $title]]"
}

proc report::rst {rival_data kit_data {compressor_data {}} {incrementer_data {}}} {
    variable rivals
    set rows [concat [dict get $rival_data rows] [dict get $kit_data rows]]
    set points [dict merge [dict get $rival_data points] [dict get $kit_data points]]
    set kit_corners [lmap corner [dict get $kit_data corners] {dict get $corner name}]

    set out {}
    lappend out ".. written by report/compare.tcl from the LEF, extracted netlists and Liberty of each cell,\
the results of the full-adder bench and OpenSTA's paths of the compressor and the incrementers"
    lappend out ""
    lappend out "Half-adder comparison"
    lappend out "====================="
    lappend out ""
    lappend out "The three half adders of the library are compared at each corner of the specification,\
with the same unit devices, so that the figures follow from the topology alone.\
Rows of sky130_fd_sc_hd__ha_1 at [join $kit_corners { and }] are given as context only.\
That cell is characterised by the same program from its extracted netlist, at its own library's operating point,\
and its outputs SUM and COUT are listed as S and CO."
    lappend out ""

    lappend out [section "Smallest rival"]
    lappend out ""
    set entries {}
    foreach cell $rivals {
        foreach row [dict get $rival_data rows] {
            if {[dict get $row cell] eq $cell} {
                lappend entries [dict create name $cell area [dict get $row area] \
                    devices [dict get $row devices] width [dict get $row width]]
                break
            }
        }
    }
    lappend out [pick_text $entries]
    lappend out ""
    lappend out "The pick is by LEF area. Equal areas are separated by device count, then by total gate width."
    lappend out ""

    lappend out [section "Operating point"]
    lappend out ""
    lappend out "Every delay and energy is read at the library's own FO4 point.\
The load is four times the input capacitance of the library's inverter, on each output.\
The input slew is the output slew of that inverter into the same load, taken as the fixed point at which the mean of its\
rise_transition and fall_transition equals the slew that drives it, as along a chain of such inverters.\
Each table is read by bilinear interpolation between its grid points, and a point outside a table's grid stops the report.\
Slews run from 20 % to 80 % of the supply, and delays are taken at 50 %."
    lappend out ""
    set table {}
    foreach name [dict keys $points] {
        set point [dict get $points $name]
        set units [dict get $point units]
        lappend table [list $name [dict get $point inverter] \
            [format %.3f [expr {[dict get $point load] * [dict get $units capacitance]}]] \
            [format %.2f [expr {[dict get $point slew] * [dict get $units time]}]]]
    }
    lappend out [simple_table {corner inverter {load (fF)} {input slew (ps)}} $table]
    lappend out ""

    lappend out [section "Size"]
    lappend out ""
    lappend out "The area is the SIZE of the cell's LEF macro.\
Devices and total gate width are counted in the extracted netlist, a multiplier counting as that many devices."
    lappend out ""
    set table [lmap row $rows {
        list [dict get $row cell] [dict get $row corner] [format %.3f [dict get $row area]] \
            [dict get $row devices] [format %.2f [dict get $row width]]
    }]
    lappend out [simple_table {cell corner {LEF area (um2)} devices {gate width (um)}} $table]
    lappend out ""

    lappend out [section "Input capacitance"]
    lappend out ""
    lappend out "Each pin's capacitance is the Liberty value, the geometric mean of its smallest and largest side state.\
The range runs from the smallest to the largest side state on either edge, from rise_capacitance_range and fall_capacitance_range."
    lappend out ""
    set table [lmap row $rows {
        set line [list [dict get $row cell] [dict get $row corner]]
        foreach pin {A B} {
            set entry [dict get $row capacitance $pin]
            lappend line [format %.3f [dict get $entry value]] \
                "[format %.3f [dict get $entry low]]-[format %.3f [dict get $entry high]]"
        }
        set line
    }]
    lappend out [simple_table {cell corner {A (fF)} {A range (fF)} {B (fF)} {B range (fF)}} $table]
    lappend out ""

    lappend out [section "Delay from A"]
    lappend out ""
    lappend out "Delays in ps, from A to each output, named by the output's edge.\
S is given for each level of B, since A drives it in both senses. CO switches only with B high."
    lappend out ""
    set table [lmap row $rows {
        list [dict get $row cell] [dict get $row corner] \
            [format %.1f [dict get $row delay S 0 rise]] [format %.1f [dict get $row delay S 0 fall]] \
            [format %.1f [dict get $row delay S 1 rise]] [format %.1f [dict get $row delay S 1 fall]] \
            [format %.1f [dict get $row delay CO 1 rise]] [format %.1f [dict get $row delay CO 1 fall]]
    }]
    lappend out [simple_table {cell corner {S rise, B=0} {S fall, B=0} {S rise, B=1} {S fall, B=1} {CO rise} {CO fall}} $table]
    lappend out ""

    lappend out [section "Switching energy"]
    lappend out ""
    lappend out "Energies in fJ, per edge of A, with every output loaded at the operating point.\
Each is the internal energy of every output that the edge switches, plus the load's CV2 on each output that rises.\
The characteriser writes an edge that switches both S and CO in the table of one of them, with zero in the other's, so the sum counts it once.\
The last column is per rise and fall pair of A, the mean over the two levels of B."
    lappend out ""
    set table [lmap row $rows {
        list [dict get $row cell] [dict get $row corner] \
            [format %.1f [dict get $row energy 0 rise]] [format %.1f [dict get $row energy 0 fall]] \
            [format %.1f [dict get $row energy 1 rise]] [format %.1f [dict get $row energy 1 fall]] \
            [format %.1f [dict get $row energy pair]]
    }]
    lappend out [simple_table {cell corner {A rise, B=0} {A fall, B=0} {A rise, B=1} {A fall, B=1} {pair, mean}} $table]
    lappend out ""
    lappend out {*}[full_adder_text $rival_data $kit_data]
    if {$compressor_data ne "" && [llength [dict get $compressor_data rows]]} {
        lappend out {*}[compressor_text $compressor_data]
    }
    if {$incrementer_data ne ""} {
        lappend out {*}[incrementer_text $incrementer_data [dict get $rival_data corners]]
    }
    return [join [lrange $out 0 end-1] \n]\n
}

proc report::full_adder_text {rival_data kit_data} {
    variable full_adders
    variable kit_full_adders
    variable modules
    set rows [concat [dict get $rival_data adder_rows] [dict get $kit_data adder_rows]]
    set parts [dict get $rival_data parts]

    set kit_corners [lmap corner [dict get $kit_data corners] {dict get $corner name}]
    set out {}
    lappend out "Full-adder comparison"
    lappend out "====================="
    lappend out ""
    lappend out "The two full adders of the library are compared at the same corners and operating point\
(section Operating point above), with the same unit devices.\
Rows of [join $kit_full_adders { and }] at [join $kit_corners { and }] are given as context only.\
That cell is characterised by the same program on a grid of two slews by two loads, because only its pin capacitance is read from its Liberty, and its pins CIN, SUM and COUT are listed as CI, S and CO."
    lappend out ""

    lappend out [section "Smallest rival"]
    lappend out ""
    set entries {}
    foreach adder $full_adders {
        foreach row [dict get $rival_data adder_rows] {
            if {[dict get $row cell] eq $adder} {
                lappend entries [dict create name $adder area [dict get $row area] \
                    devices [dict get $row devices] width [dict get $row width]]
                break
            }
        }
    }
    lappend out [pick_text $entries]
    lappend out ""
    set text "The pick is by LEF area, and equal areas are separated as for the half adders."
    foreach adder $modules {
        if {![dict exists $parts $adder]} {
            continue
        }
        set instances [lmap instance [dict get $parts $adder module instances] {
            string cat [dict get $instance name] " (" [dict get $instance cell] ")"
        }]
        append text " $adder is a Verilog module of the instances [join_words $instances],\
and its LEF area, devices and gate width are the sums of theirs."
    }
    lappend out $text
    lappend out ""

    lappend out [section "Full-adder size"]
    lappend out ""
    set table [lmap row $rows {
        list [dict get $row cell] [dict get $row corner] [format %.3f [dict get $row area]] \
            [dict get $row devices] [format %.2f [dict get $row width]]
    }]
    lappend out [simple_table {cell corner {LEF area (um2)} devices {gate width (um)}} $table]
    lappend out ""

    lappend out [section "Full-adder input capacitance"]
    lappend out ""
    set text "Each pin's capacitance is the Liberty value."
    foreach adder $modules {
        if {![dict exists $parts $adder]} {
            continue
        }
        set drives {}
        dict for {input targets} [dict get $parts $adder drives] {
            lappend drives "[join [lmap target $targets {string cat [lindex $target 2] / [lindex $target 1]}] { and }] for $input"
        }
        append text " An input of $adder takes the sum over the cell pins that it drives, which are [join_words $drives]."
    }
    lappend out $text
    lappend out ""
    set table [lmap row $rows {
        concat [list [dict get $row cell] [dict get $row corner]] \
            [lmap input {A B CI} {format %.3f [dict get $row capacitance $input]}]
    }]
    lappend out [simple_table {cell corner {A (fF)} {B (fF)} {CI (fF)}} $table]
    lappend out ""

    lappend out [section "Full-adder delay"]
    lappend out ""
    lappend out "Delays in ps, from A and from CI to each output, named by the output's edge.\
They come from one ngspice run of measure/full_adder.tcl on the extracted netlists at each corner,\
which drives the inputs at the operating point's slew and loads S and CO with its load.\
The instances of a module are wired as its Verilog wires them.\
Each figure is that of the slowest state of the other two inputs."
    lappend out ""
    set headers {cell corner}
    foreach input {A CI} {
        foreach output {S CO} {
            foreach edge {rise fall} {
                lappend headers "$input to $output $edge"
            }
        }
    }
    set table [lmap row $rows {
        set line [list [dict get $row cell] [dict get $row corner]]
        foreach input {A CI} {
            foreach output {S CO} {
                foreach edge {rise fall} {
                    lappend line [format %.1f [expr {[dict get $row delays $input $output $edge] * 1e12}]]
                }
            }
        }
        set line
    }]
    lappend out [simple_table $headers $table]
    lappend out ""

    lappend out [section "Full-adder switching energy"]
    lappend out ""
    lappend out "Energies in fJ per rise and fall pair of one input, drawn from VPWR in the same run less the leakage\
before each edge, so that the charge of the loads is included.\
Each is the mean over the four states of the other two inputs."
    lappend out ""
    set table [lmap row $rows {
        list [dict get $row cell] [dict get $row corner] \
            [format %.1f [expr {[dict get $row energies A] * 1e15}]] \
            [format %.1f [expr {[dict get $row energies CI] * 1e15}]]
    }]
    lappend out [simple_table {cell corner {A pair, mean} {CI pair, mean}} $table]
    lappend out ""
    return $out
}

proc report::compressor_text {compressor_data} {
    variable compressor_outputs
    set rows [dict get $compressor_data rows]
    set out {}
    lappend out "4:2 compressor"
    lappend out "=============="
    lappend out ""
    set text {}
    dict for {name module} [dict get $compressor_data modules] {
        set instances [lmap instance [dict get $module instances] {
            string cat [dict get $instance name] " (" [dict get $instance cell] ")"
        }]
        lappend text "$name is a Verilog module of the instances [join_words $instances],\
and its LEF area and devices are the sums of theirs."
    }
    lappend text "Each delay is that of the slowest path from any input to the output, as OpenSTA finds it\
on the module with the corner's Liberty, with the operating point's slew on every input and its load on every output\
(section Operating point above). CO does not depend on CI, and a path from CI to CO stops the report."
    lappend out [join $text " "]
    lappend out ""

    lappend out [section "Compressor size and delay"]
    lappend out ""
    lappend out "Delays in ps."
    lappend out ""
    set table [lmap row $rows {
        set line [list [dict get $row cell] [dict get $row corner] [format %.3f [dict get $row area]] [dict get $row devices]]
        foreach output $compressor_outputs {
            lappend line [format %.1f [expr {[dict get $row paths $output arrival] * 1e3}]]
        }
        set line
    }]
    lappend out [simple_table [concat {cell corner {LEF area (um2)} devices} \
        [lmap output $compressor_outputs {string cat $output " (ps)"}]] $table]
    lappend out ""

    lappend out [section "Compressor paths"]
    lappend out ""
    lappend out "The slowest path to each output, from its input through the output pin of each cell, with each edge."
    lappend out ""
    set table {}
    foreach row $rows {
        foreach output $compressor_outputs {
            set path [dict get $row paths $output]
            lappend table [list [dict get $row cell] [dict get $row corner] $output \
                [format %.1f [expr {[dict get $path arrival] * 1e3}]] [path_text $path]]
        }
    }
    lappend out [simple_table {cell corner output {delay (ps)} path} $table]
    lappend out ""
    return $out
}

proc report::join_words {words} {
    if {[llength $words] < 3} {
        return [join $words " and "]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc report::main {arguments} {
    variable options
    variable rivals
    variable inverter
    variable kit_cells
    variable kit_inverter
    variable outputs
    variable kit_pins
    variable full_adders
    variable kit_full_adders
    variable adder_pins
    variable kit_adder_pins
    variable compressors
    set options [lindex [parse_options $options $arguments 0] 0]
    set out [dict get $options out]
    file delete -force $out

    set problems {}
    set own_pins [dict create {*}[concat {*}[lmap output $outputs {list $output $output}]]]
    if {[catch {group_rows $rivals $inverter [dict get $options corners] [dict get $options liberty] \
        [dict get $options lef] [dict get $options netlist] $own_pins \
        $full_adders [dict get $options module] [dict get $options bench] $adder_pins} rival_data]} {
        lappend problems $rival_data
    }
    if {[catch {group_rows $kit_cells $kit_inverter [dict get $options kit-corners] [dict get $options kit-liberty] \
        [dict get $options kit-lef] [dict get $options kit-netlist] $kit_pins \
        $kit_full_adders {} [dict get $options bench] $kit_adder_pins} kit_data]} {
        lappend problems $kit_data
    }
    if {![llength $problems] && [catch {compressor_rows $compressors [dict get $rival_data corners] \
        [dict get $rival_data points] [dict get $options module] [dict get $options lef] [dict get $options netlist] \
        [dict get $options compressor]} compressor_data]} {
        lappend problems $compressor_data
    }
    if {![llength $problems] && [catch {incrementer_rows [dict get $rival_data corners] [dict get $rival_data points] \
        [dict get $options lef] [dict get $options incrementer-netlist] [dict get $options incrementer]} incrementer_data]} {
        lappend problems $incrementer_data
    }
    if {[llength $problems]} {
        error "no report written, since these inputs are missing or cannot be read:\n[join $problems \n]"
    }

    set text [rst $rival_data $kit_data $compressor_data $incrementer_data]
    file mkdir [file dirname $out]
    set temporary $out.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $out
    puts "wrote $out: [llength [dict get $rival_data rows]] rows of half adders and\
[llength [dict get $rival_data adder_rows]] of full adders, [llength [dict get $kit_data rows]]\
and [llength [dict get $kit_data adder_rows]] context rows, [llength [dict get $compressor_data rows]] of compressors,\
[llength $incrementer_data] of incrementers"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {report::main $argv} message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
