#!/usr/bin/env tclsh
# usage: tclsh report/compare.tcl [-out FILE] [-corners FILE] [-liberty PATTERNS] [-lef PATTERN]
#     [-netlist PATTERN] [-kit-corners FILE] [-kit-liberty PATTERNS] [-kit-lef PATTERN] [-kit-netlist PATTERN]
# a PATTERN holds {cell} or {corner}; a Liberty is looked up in each of its PATTERNS in turn

set here [file dirname [file normalize [info script]]]
foreach part {logic config liberty verilog} {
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
        kit-liberty {build/report/kit/sky130_fd_sc_hd_char__{corner}.lib} \
        kit-lef {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef} \
        kit-netlist build/report/kit/extracted/{cell}.spice]

    variable rivals {ivhalf__ha16_1 ivhalf__ha18_1 ivhalf__haxs_1}
    variable inverter ivhalf__inv_1
    variable kit_cells {sky130_fd_sc_hd__ha_1}
    variable kit_inverter sky130_fd_sc_hd__inv_1

    # report pin names, and the kit's names for them
    variable outputs {S CO}
    variable kit_pins {S SUM CO COUT}

    # equal within these, so that rounding in a LEF or netlist does not decide the pick
    variable area_tolerance 1e-6
    variable width_tolerance 1e-6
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
    variable outputs
    set before [dict create A [expr {!$rising}] B $side]
    set after [dict create A $rising B $side]
    set total 0.0
    set switched 0
    foreach output $outputs {
        set tree [dict get $adder functions $output]
        set old [char::evaluate $tree $before]
        set new [char::evaluate $tree $after]
        if {$old == $new} {
            continue
        }
        incr switched
        set name [dict get $adder names $output]
        set where "[dict get $adder path]: [dict get $adder cell]/$name"
        set group [state_group [dict get $adder pins $output] internal_power A [dict create B $side] $where]
        set kind [expr {$new ? "rise_power" : "fall_power"}]
        set table [one_group $group $kind "$where internal_power from A"]
        set total [expr {$total + [lookup $table [dict get $point slew] [dict get $point load] "$where $kind from A"]}]
        if {$new} {
            set total [expr {$total + [dict get $point load] * [supply $vdd] ** 2}]
        }
    }
    if {!$switched} {
        error "[dict get $adder path]: [dict get $adder cell]: no output switches when A [expr {$rising ? "rises" : "falls"}] with B=$side"
    }
    return $total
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

proc report::group_rows {cells inverter corners_file liberty_patterns lef_pattern netlist_pattern pins} {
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

    if {[catch {char::read_corners $corners_file} corners]} {
        lappend problems $corners
        set corners {}
    }
    set rows {}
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
        foreach cell [concat [list $inverter] $cells] {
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
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return [dict create rows $rows points $points corners $corners]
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

proc report::rst {rival_data kit_data} {
    variable rivals
    set rows [concat [dict get $rival_data rows] [dict get $kit_data rows]]
    set points [dict merge [dict get $rival_data points] [dict get $kit_data points]]
    set kit_corners [lmap corner [dict get $kit_data corners] {dict get $corner name}]

    set out {}
    lappend out ".. written by report/compare.tcl from the LEF, extracted netlists and Liberty of each cell"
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
    return [join $out \n]\n
}

proc report::main {arguments} {
    variable options
    variable rivals
    variable inverter
    variable kit_cells
    variable kit_inverter
    variable outputs
    variable kit_pins
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        set key [string range $word 1 end]
        if {![string match -* $word] || ![dict exists $options $key] || ![llength $arguments]} {
            error "unknown option or missing value: $word"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    set out [dict get $options out]
    file delete -force $out

    set problems {}
    set own_pins [dict create {*}[concat {*}[lmap output $outputs {list $output $output}]]]
    if {[catch {group_rows $rivals $inverter [dict get $options corners] [dict get $options liberty] \
        [dict get $options lef] [dict get $options netlist] $own_pins} rival_data]} {
        lappend problems $rival_data
    }
    if {[catch {group_rows $kit_cells $kit_inverter [dict get $options kit-corners] [dict get $options kit-liberty] \
        [dict get $options kit-lef] [dict get $options kit-netlist] $kit_pins} kit_data]} {
        lappend problems $kit_data
    }
    if {[llength $problems]} {
        error "no report written, since these inputs are missing or cannot be read:\n[join $problems \n]"
    }

    set text [rst $rival_data $kit_data]
    file mkdir [file dirname $out]
    set temporary $out.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $out
    puts "wrote $out: [llength [dict get $rival_data rows]] rows of rivals, [llength [dict get $kit_data rows]] context rows"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {report::main $argv} message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
