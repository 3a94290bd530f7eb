#!/usr/bin/env tclsh
# usage: tclsh report/second_sources.tcl [-report FILE] [-netlist PATTERN] [-kit-netlist PATTERN]
#     [-corners FILE] [-kit-corners FILE] [-liberty PATTERN] [-compressor PATTERN] [-module PATTERN]
#     [-work FOLDER] [CHECK...]
# checks: width, ha16_energy, kit_ha_1, fa28_delay, fa28_energy, cmp42_delay, dfxtp_clock, inc8_delay (default: all eight)

set here [file dirname [file normalize [info script]]]
source [file join $here compare.tcl]

namespace eval second {
    variable options [dict create \
        report build/report/comparison.rst \
        netlist build/extracted/{cell}.spice \
        kit-netlist build/report/kit/extracted/{cell}.spice \
        corners signoff/ivhalf.limits.toml \
        kit-corners report/kit_corners.toml \
        liberty {build/lib/ivhalf__{corner}.lib} \
        compressor build/report/compressor/{cell}__{corner}.txt \
        module modules/{cell}.v \
        work build/report/second_sources]
    variable deck [file join [file dirname [file normalize [info script]]] decks half_adder_edge.sp]
    variable adder_deck [file join [file dirname [file normalize [info script]]] decks full_adder_edge.sp]
    variable compressor_deck [file join [file dirname [file normalize [info script]]] decks compressor_path.sp]
    variable flip_flop_deck [file join [file dirname [file normalize [info script]]] decks flip_flop_clock.sp]
    variable checks {width ha16_energy kit_ha_1 fa28_delay fa28_energy cmp42_delay dfxtp_clock inc8_delay}

    # hand calculation of gate width: unit nfets of 0.75 um and pfets of 1.5 um
    variable nfet_width 0.75
    variable pfet_width 1.5
    variable unit_devices [dict create \
        ivhalf__ha16_1 {nfets 8 pfets 8} \
        ivhalf__ha18_1 {nfets 9 pfets 9} \
        ivhalf__haxs_1 {nfets 9 pfets 9} \
        ivhalf__fa28_1 {nfets 14 pfets 14} \
        ivhalf_fa38 {nfets 19 pfets 19}]
    variable size_tables [dict create ivhalf__fa28_1 "Full-adder size" ivhalf_fa38 "Full-adder size"]

    # the report prints widths to 0.01 um, so a hand figure must agree to within rounding
    variable width_tolerance 0.005
    variable tolerance 0.10

    # the full-adder bench and the characteriser simulate the same netlist, so their delays must
    # agree more closely than a hand-built deck with a table
    variable bench_tolerance 0.05

    # an output has settled within this share of the supply from its rail
    variable settled 0.02

    # the compressor's path to CO is compared, because its rise and fall differ by more
    # than the tolerance, so that a swapped edge cannot pass
    variable compressor ivhalf_cmp42
    variable compressor_corner tt_025C_3v30
    variable compressor_output CO
    variable compressor_inputs {X1 X2 X3 X4 CI}
    variable compressor_outputs {S C CO}

    # OpenSTA's delay of a stage and the Liberty's at the state that the deck holds; OpenSTA
    # prints to 0.1 ps
    variable stage_tolerance 0.01

    variable flip_flop ivhalf__dfxtp_1
    variable flip_flop_corner tt_025C_3v30
    variable flip_flop_ports [dict create CLK clk D d VGND vgnd VNB vgnd VPB vpwr VPWR vpwr Q q]

    variable ports [dict create A a B b VGND vgnd VNB vgnd VPB vpwr VPWR vpwr S s SUM s CO co COUT co]
    variable adder_ports [dict create A a B b CI ci CIN ci VGND vgnd VNB vgnd VPB vpwr VPWR vpwr S s SUM s CO co COUT co]
}

proc second::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the report's tables, by section title: each a list of rows, a row a dict by header

proc second::read_report {path} {
    if {![file exists $path]} {
        error "no report $path"
    }
    set lines [split [read_file $path] \n]
    set tables [dict create]
    set title ""
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        set next [lindex $lines $index+1]
        if {$line ne "" && [regexp {^-+$} $next] && [string length $next] == [string length $line]} {
            set title $line
            incr index
            continue
        }
        # a table's top border stands after a blank line, a title's underline right under it;
        # a table inside a directive is indented, and its columns keep their offsets
        if {![regexp {^ *=+( +=+)*$} $line] || [lindex $lines $index-1] ne ""} {
            continue
        }
        set spans {}
        foreach match [regexp -all -indices -inline {=+} $line] {
            lappend spans $match
        }
        set header [lindex $lines $index+1]
        if {![regexp {^ *=+( +=+)*$} [lindex $lines $index+2]]} {
            error "$path: the table under '$title' has no header border"
        }
        set headers [columns $header $spans]
        set rows {}
        set index [expr {$index + 3}]
        while {$index < $count && ![regexp {^ *=+( +=+)*$} [lindex $lines $index]]} {
            set values [columns [lindex $lines $index] $spans]
            set row [dict create]
            foreach key $headers value $values {
                dict set row $key $value
            }
            lappend rows $row
            incr index
        }
        if {$index >= $count} {
            error "$path: the table under '$title' has no closing border"
        }
        if {$title eq "" || [dict exists $tables $title]} {
            error "$path: a table without a section of its own"
        }
        dict set tables $title $rows
    }
    return $tables
}

proc second::columns {line spans} {
    set values {}
    set last [expr {[llength $spans] - 1}]
    set index 0
    foreach span $spans {
        lassign $span from to
        if {$index == $last} {
            set to end
        }
        lappend values [string trim [string range $line $from $to]]
        incr index
    }
    return $values
}

proc second::figure {tables title cell corner header} {
    if {![dict exists $tables $title]} {
        error "the report has no section '$title'"
    }
    set found {}
    foreach row [dict get $tables $title] {
        if {[dict get $row [expr {$title eq "Operating point" ? "corner" : "cell"}]] eq $cell
            && [dict get $row corner] eq $corner} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "the report's '$title' has [llength $found] rows for $cell at $corner"
    }
    set row [lindex $found 0]
    if {![dict exists $row $header]} {
        error "the report's '$title' has no column '$header'"
    }
    set value [dict get $row $header]
    if {![string is double -strict $value]} {
        error "the report's '$title' gives '$value' for $cell at $corner, $header"
    }
    return $value
}

proc second::within {value reference share} {
    return [expr {abs($value - $reference) <= $share * abs($reference)}]
}

# total gate width against the hand figure, for every rival at every corner

proc second::hand_width {cell} {
    variable unit_devices
    variable nfet_width
    variable pfet_width
    set counts [dict get $unit_devices $cell]
    return [expr {[dict get $counts nfets] * $nfet_width + [dict get $counts pfets] * $pfet_width}]
}

proc second::check_widths {tables} {
    variable unit_devices
    variable size_tables
    variable width_tolerance
    set findings {}
    dict for {cell counts} $unit_devices {
        set title [expr {[dict exists $size_tables $cell] ? [dict get $size_tables $cell] : "Size"}]
        if {![dict exists $tables $title]} {
            error "the report has no section '$title'"
        }
        set corners [lmap row [dict get $tables $title] {
            if {[dict get $row cell] ne $cell} continue
            dict get $row corner
        }]
        if {![llength $corners]} {
            lappend findings [list 0 "$cell: no row in the report's $title table"]
            continue
        }
        set hand [hand_width $cell]
        foreach corner $corners {
            set width [figure $tables $title $cell $corner "gate width (um)"]
            lappend findings [list [expr {abs($width - $hand) <= $width_tolerance}] \
                [format "%s at %s: gate width %.2f um in the report, %.2f um from the hand calculation (%d nfets of %.2f um, %d pfets of %.2f um)" \
                    $cell $corner $width $hand [dict get $counts nfets] $second::nfet_width \
                    [dict get $counts pfets] $second::pfet_width]]
        }
    }
    return $findings
}

# the hand-built deck: one run for one cell, corner and level of B

proc second::wrapper {netlist cell} {
    variable ports
    if {![file exists $netlist]} {
        error "no netlist $netlist"
    }
    set text [string map {"\n+" " "} [read_file $netlist]]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $cell} {
            set nodes {}
            foreach port [regexp -all -inline {\S+} $rest] {
                if {[string first = $port] >= 0} {
                    continue
                }
                if {![dict exists $ports $port]} {
                    error "$netlist: $cell has the port $port, which the deck cannot connect"
                }
                lappend nodes [dict get $ports $port]
            }
            foreach node {a b vgnd vpwr s co} {
                if {$node ni $nodes} {
                    error "$netlist: $cell has no port for $node"
                }
            }
            return ".subckt half_adder a b vgnd vpwr s co\nxcell $nodes $cell\n.ends"
        }
    }
    error "$netlist has no .subckt $cell"
}

# writes the point's parameters beside a copy of the deck, runs ngspice there and reads the named measures
proc second::simulate {label folder lines deck names} {
    set channel [open [file join $folder point.sp] w]
    puts $channel [join $lines \n]
    close $channel
    file copy -force $deck [file join $folder deck.sp]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    set channel [open [file join $folder output.txt] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "$label: ngspice failed in $folder: [lindex [split $output \n] end]"
    }
    set measured [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "$label: the deck in $folder gave no $name"
        }
        dict set measured $name $value
    }
    return $measured
}

proc second::run_deck {cell netlist corner side load slew folder} {
    variable deck
    set models [char::models]
    set vdd [dict get $corner vdd]
    file mkdir $folder
    set point [list "* $cell at [dict get $corner name], B=$side, load $load F, slew $slew s (20 to 80 %)" \
        ".lib $models [dict get $corner process]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $corner temp]" \
        [wrapper $netlist $cell] \
        ".param vdd = $vdd" \
        ".param side = $side" \
        ".param load = $load" \
        ".param ramp = [expr {$slew / 0.6}]"]
    set measured [simulate "$cell" $folder $point $deck {delay_rise delay_fall energy_rise energy_fall s_start s_high_a s_end co_start co_high_a co_end}]

    # A rises, then falls; every output must start, turn and end at the rails the function gives
    foreach output {s co} {
        foreach key {start high_a end} a {0 1 0} {
            set expected [expr {$output eq "s" ? $a ^ $side : $a & $side}]
            set level [dict get $measured ${output}_$key]
            if {abs($level - $expected * $vdd) > $second::settled * $vdd} {
                error "$cell: [string toupper $output] is at $level V with A=$a and B=$side in $folder, not settled"
            }
        }
    }
    return $measured
}

proc second::corner {file name} {
    return [char::find_corner [char::read_corners $file] $name]
}

proc second::operating_point {tables corner} {
    set load [figure $tables "Operating point" $corner $corner "load (fF)"]
    set slew [figure $tables "Operating point" $corner $corner "input slew (ps)"]
    return [dict create load [expr {$load * 1e-15}] slew [expr {$slew * 1e-12}]]
}

proc second::compare {label reported measured unit {source "the hand-built deck"} {share {}} {subject "in the report"}} {
    variable tolerance
    if {$share eq ""} {
        set share $tolerance
    }
    set ok [within $reported $measured $share]
    set error [expr {100.0 * abs($reported - $measured) / abs($measured)}]
    return [list $ok [format "%s: %.1f %s %s, %.1f %s from %s (%.1f %%, limit %.0f %%)" \
        $label $reported $unit $subject $measured $unit $source $error [expr {100 * $share}]]]
}

# ha16_1 at tt_025C_3v30 with B high: A rising switches S and CO together

proc second::ha16_deck {tables netlist corners work} {
    set corner [corner $corners tt_025C_3v30]
    set point [operating_point $tables tt_025C_3v30]
    return [run_deck ivhalf__ha16_1 $netlist $corner 1 [dict get $point load] [dict get $point slew] $work]
}

proc second::ha16_findings {tables measured} {
    set reported [figure $tables "Switching energy" ivhalf__ha16_1 tt_025C_3v30 "A rise, B=1"]
    return [list [compare "ivhalf__ha16_1 at tt_025C_3v30, energy of A rising with B=1" \
        $reported [expr {[dict get $measured energy_rise] * 1e15}] fJ]]
}

# the kit's ha_1 at tt_025C_1v80 with B low: A rising makes SUM rise

proc second::kit_deck {tables netlist corners work} {
    set corner [corner $corners tt_025C_1v80]
    set point [operating_point $tables tt_025C_1v80]
    return [run_deck sky130_fd_sc_hd__ha_1 $netlist $corner 0 [dict get $point load] [dict get $point slew] $work]
}

proc second::kit_findings {tables measured} {
    set cell sky130_fd_sc_hd__ha_1
    set delay [figure $tables "Delay from A" $cell tt_025C_1v80 "S rise, B=0"]
    set energy [figure $tables "Switching energy" $cell tt_025C_1v80 "A rise, B=0"]
    return [list \
        [compare "$cell at tt_025C_1v80, delay from A to SUM rising with B=0" \
            $delay [expr {[dict get $measured delay_rise] * 1e12}] ps] \
        [compare "$cell at tt_025C_1v80, energy of A rising with B=0" \
            $energy [expr {[dict get $measured energy_rise] * 1e15}] fJ]]
}

# a full adder of the Liberty at one corner, with the report's operating point in the Liberty's units

proc second::liberty_adder {path cell names tables corner} {
    set library [char::read_liberty $path]
    set units [report::units $library $path]
    set point [operating_point $tables $corner]
    set scaled [dict create \
        load [expr {[dict get $point load] * 1e15 / [dict get $units capacitance]}] \
        slew [expr {[dict get $point slew] * 1e12 / [dict get $units time]}]]
    return [dict create adder [report::full_adder_view $library $path $cell $names] point $scaled units $units]
}

# the report's bench delays of a full adder against its Liberty at the slowest side state

proc second::adder_delay_findings {tables cell corner liberty names} {
    variable bench_tolerance
    set view [liberty_adder $liberty $cell $names $tables $corner]
    set findings {}
    foreach input {A CI} {
        foreach output {S CO} {
            foreach edge {rise fall} {
                set reported [figure $tables "Full-adder delay" $cell $corner "$input to $output $edge"]
                set table [report::slowest_delay [dict get $view adder] $input $output $edge [dict get $view point] \
                    [dict get $view units time]]
                lappend findings [compare "$cell at $corner, delay from $input to $output $edge" \
                    $reported $table ps "its Liberty" $bench_tolerance]
            }
        }
    }
    return $findings
}

# one edge of a full adder that switches S and CO: the Liberty's energy, from S's
# table plus the load's CV^2 on CO, against the hand-built deck

proc second::adder_wrapper {netlist cell} {
    variable adder_ports
    set nodes {}
    foreach port [char::subckt_ports $netlist $cell] {
        if {![dict exists $adder_ports $port]} {
            error "$netlist: $cell has the port $port, which the deck cannot connect"
        }
        lappend nodes [dict get $adder_ports $port]
    }
    foreach node {a b ci vgnd vpwr s co} {
        if {$node ni $nodes} {
            error "$netlist: $cell has no port for $node"
        }
    }
    return ".subckt full_adder a b ci vgnd vpwr s co\nxcell $nodes $cell\n.ends"
}

proc second::adder_deck {cell netlist corner side tables folder} {
    variable adder_deck
    variable settled
    set point [operating_point $tables [dict get $corner name]]
    set vdd [dict get $corner vdd]
    if {![file exists $netlist]} {
        error "no netlist $netlist"
    }
    file mkdir $folder
    set lines [list "* $cell at [dict get $corner name], [char::state_label $side]" \
        ".lib [char::models] [dict get $corner process]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $corner temp]" \
        [adder_wrapper $netlist $cell] \
        ".param vdd = $vdd" \
        ".param side_b = [dict get $side B]" \
        ".param side_ci = [dict get $side CI]" \
        ".param load = [dict get $point load]" \
        ".param ramp = [expr {[dict get $point slew] / 0.6}]"]
    set measured [simulate "$cell" $folder $lines $adder_deck {energy_rise energy_fall s_start s_high_a s_end co_start co_high_a co_end}]
    foreach output {S CO} {
        foreach key {start high_a end} a {0 1 0} {
            set expected [report::full_adder_value $output [dict merge $side [dict create A $a]]]
            set level [dict get $measured [string tolower $output]_$key]
            if {abs($level - $expected * $vdd) > $settled * $vdd} {
                error "$cell: $output is at $level V with A=$a and [char::state_label $side] in $folder, not settled"
            }
        }
    }
    return $measured
}

proc second::adder_energy_findings {tables cell corner liberty names side measured} {
    set name [dict get $corner name]
    set view [liberty_adder $liberty $cell $names $tables $name]
    set adder [dict get $view adder]
    set findings {}
    foreach edge {rise fall} rising {1 0} {
        set switching [lmap output {S CO} {
            set before [report::full_adder_value $output [dict merge $side [dict create A [expr {!$rising}]]]]
            set after [report::full_adder_value $output [dict merge $side [dict create A $rising]]]
            if {$before == $after} continue
            set output
        }]
        if {[llength $switching] != 2} {
            continue
        }
        set table [expr {[report::event_energy $adder A $side $rising [dict get $view point] [dict get $corner vdd]]
            * [dict get $view units energy]}]
        lappend findings [compare "$cell at $name, energy of A [expr {$rising ? "rising" : "falling"}] with\
[char::state_label $side], which switches S and CO" \
            $table [expr {[dict get $measured energy_$edge] * 1e15}] fJ "the hand-built deck" {} "from its Liberty"]
    }
    if {![llength $findings]} {
        error "$cell: no edge of A switches S and CO with [char::state_label $side]"
    }
    return $findings
}

# the 8-bit incrementer as a chain of ha16_1: the report's worst path at tt_025C_3v30 against a
# transistor-level run of its extracted cells, with the other inputs held so that the path switches

proc second::incrementer_setup {} {
    return [dict create module ivhalf_incrementer8 width 8 mapping ivhalf__ha16_1 inverter ivhalf__inv_1 \
        corner tt_025C_3v30 timing build/report/incrementer/{mapping}/{cell}__{corner}.txt \
        verilog build/report/incrementer/{mapping}/{cell}.v]
}

proc second::incrementer_value {output levels width} {
    set value 0
    dict for {net level} $levels {
        if {![regexp {^x\[([0-9]+)\]$} $net -> bit]} {
            error "the incrementer has no input $net"
        }
        incr value [expr {$level << $bit}]
    }
    set result [expr {$value + 1}]
    if {$output eq "overflow"} {
        return [expr {($result >> $width) & 1}]
    }
    if {![regexp {^y\[([0-9]+)\]$} $output -> bit]} {
        error "the incrementer has no output $output"
    }
    return [expr {($result >> $bit) & 1}]
}

proc second::incrementer_plan {timing_path liberty module_path setup} {
    set timing [report::read_timing $timing_path]
    set module [report::read_module $module_path [dict get $timing module]]
    set slowest {}
    foreach path [dict get $timing paths] {
        if {$slowest eq "" || [dict get $path arrival] > [dict get $slowest arrival]} {
            set slowest $path
        }
    }
    set library [char::read_liberty $liberty]
    set units [report::units $library $liberty]
    set nets [dict create]
    foreach instance [dict get $module instances] {
        dict set nets [dict get $instance name] [dict get $instance pins]
    }
    set start [dict get $slowest start]
    set levels [dict create]
    foreach stage [stages $slowest] {
        set name [dict get $stage instance]
        set cell [dict get $stage cell]
        set input [dict get $stage input]
        set out [dict get $stage output]
        set edge [dict get $stage output_edge]
        if {$cell eq [dict get $setup inverter]} {
            if {$input ne "A" || $out ne "Y" || $edge eq [dict get $stage input_edge]} {
                error "$timing_path: $name is $cell from $input [dict get $stage input_edge] to $out $edge"
            }
            continue
        }
        set view [report::half_adder $library $liberty $cell {S S CO CO}]
        set other [expr {$input eq "A" ? "B" : "A"}]
        set sides [list [dict create $other 0] [dict create $other 1]]
        set side [slowest_side $timing_path $liberty $units $view $stage $sides second::half_adder_value \
            "no level of $name/$other"]
        set net [dict get $nets $name $other]
        if {![regexp {^x\[[0-9]+\]$} $net] || $net eq $start} {
            error "$timing_path: the side input $name/$other is the net $net, which the deck cannot hold"
        }
        dict set levels $net [dict get $side $other]
    }
    for {set bit 0} {$bit < [dict get $setup width]} {incr bit} {
        if {"x\[$bit\]" ne $start && ![dict exists $levels "x\[$bit\]"]} {
            dict set levels "x\[$bit\]" 0
        }
    }
    return [dict create module $module path $slowest input $start output [dict get $slowest end] side $levels \
        input_edge [dict get [lindex [dict get $slowest points] 0] edge] \
        output_edge [dict get [lindex [dict get $slowest points] end] edge]]
}

proc second::incrementer_node {net} {
    return [string tolower [string map {\[ _ \] {}} $net]]
}

proc second::incrementer_wrapper {plan netlist_pattern} {
    set module [dict get $plan module]
    set nodes [dict create VGND vgnd VPWR vpwr VNB vgnd VPB vpwr [dict get $plan input] in [dict get $plan output] out]
    dict for {net level} [dict get $plan side] {
        dict set nodes $net [expr {$level ? "vpwr" : "vgnd"}]
    }
    set lines [list ".subckt incrementer_path in vgnd vpwr out"]
    set netlists {}
    set loaded {}
    foreach instance [dict get $module instances] {
        set cell [dict get $instance cell]
        set netlist [report::expand $netlist_pattern cell $cell]
        if {![file exists $netlist]} {
            error "no netlist $netlist"
        }
        set pins [dict get $instance pins]
        set connected {}
        foreach port [char::subckt_ports $netlist $cell] {
            if {[dict exists $pins $port]} {
                set net [dict get $pins $port]
                set node [expr {[dict exists $nodes $net] ? [dict get $nodes $net] : "net_[incrementer_node $net]"}]
                if {[regexp {^(y\[[0-9]+\]|overflow)$} $net] && $net ne [dict get $plan output] && $node ni $loaded} {
                    lappend loaded $node
                }
                lappend connected $node
            } elseif {$port in {VGND VPWR VNB VPB}} {
                lappend connected [dict get $nodes $port]
            } else {
                error "[dict get $instance name] leaves $cell/$port open"
            }
        }
        lappend lines "x[string trim [incrementer_node [dict get $instance name]] _] $connected $cell"
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }
    foreach node $loaded {
        lappend lines "c$node $node vgnd {load}"
    }
    lappend lines ".ends"
    return [dict create lines $lines netlists $netlists]
}

proc second::incrementer_deck {plan netlist_pattern corner tables folder setup} {
    variable settled
    set deck [file join [file dirname $second::deck] incrementer_path.sp]
    set point [operating_point $tables [dict get $corner name]]
    set vdd [dict get $corner vdd]
    set wrapper [incrementer_wrapper $plan $netlist_pattern]
    file mkdir $folder
    set lines [list "* [dict get $plan input] to [dict get $plan output] of [dict get $plan module name] at\
[dict get $corner name], [join [lmap {net level} [dict get $plan side] {string cat $net = $level}] { }]" \
        ".lib [char::models] [dict get $corner process]"]
    foreach netlist [dict get $wrapper netlists] {
        lappend lines ".include [file normalize $netlist]"
    }
    lappend lines ".temp [dict get $corner temp]" {*}[dict get $wrapper lines] ".param vdd = $vdd" \
        ".param load = [dict get $point load]" ".param ramp = [expr {[dict get $point slew] / 0.6}]"
    set measured [simulate [dict get $plan module name] $folder $lines $deck {delay_rise delay_fall out_start out_high_in out_end}]

    # the input rises, then falls; the output must start, turn and end at the incrementer's levels
    foreach key {start high_in end} level {0 1 0} {
        set inputs [dict merge [dict get $plan side] [dict create [dict get $plan input] $level]]
        set expected [incrementer_value [dict get $plan output] $inputs [dict get $setup width]]
        set value [dict get $measured out_$key]
        if {abs($value - $expected * $vdd) > $settled * $vdd} {
            error "[dict get $plan output] is at $value V with [dict get $plan input]=$level in $folder,\
not settled at [expr {$expected * $vdd}] V"
        }
    }
    return $measured
}

proc second::incrementer_findings {tables plan measured setup} {
    set corner [dict get $setup corner]
    set bits [dict get $setup width]
    set mapping "[dict get $setup mapping] chain"
    foreach title {"Incrementer size and delay" "Incrementer paths"} {
        if {![dict exists $tables $title]} {
            error "the report has no section '$title'"
        }
    }
    set sizes [lmap row [dict get $tables "Incrementer size and delay"] {
        if {[dict get $row bits] ne $bits || [dict get $row mapping] ne $mapping} continue
        set row
    }]
    set paths [lmap row [dict get $tables "Incrementer paths"] {
        if {[dict get $row bits] ne $bits || [dict get $row mapping] ne $mapping || [dict get $row corner] ne $corner} continue
        set row
    }]
    if {[llength $sizes] != 1 || [llength $paths] != 1} {
        error "the report has [llength $sizes] delay rows and [llength $paths] path rows for the $bits-bit $mapping"
    }
    set header "$corner (ps)"
    set reported [dict get [lindex $sizes 0] $header]
    if {![string is double -strict $reported]} {
        error "the report gives '$reported' for the $bits-bit $mapping at $corner"
    }
    set row [lindex $paths 0]
    if {[dict get $row from] ne [dict get $plan input] || [dict get $row to] ne [dict get $plan output]} {
        error "the report's path of the $bits-bit $mapping at $corner runs from [dict get $row from] to [dict get $row to],\
and OpenSTA's from [dict get $plan input] to [dict get $plan output]"
    }
    set edge [dict get $plan input_edge]
    return [list [compare "[dict get $plan module name] ($mapping) at $corner, worst path [dict get $plan input] $edge to\
[dict get $plan output] [dict get $plan output_edge]" $reported [expr {[dict get $measured delay_$edge] * 1e12}] ps]]
}

proc second::incrementer_check {options tables work} {
    set setup [incrementer_setup]
    set corner_name [dict get $setup corner]
    set corner [corner [dict get $options corners] $corner_name]
    set names [list cell [dict get $setup module] mapping [dict get $setup mapping] corner $corner_name]
    set plan [incrementer_plan [report::expand [dict get $setup timing] {*}$names] \
        [report::expand [dict get $options liberty] corner $corner_name] \
        [report::expand [dict get $setup verilog] {*}$names] $setup]
    set measured [incrementer_deck $plan [dict get $options netlist] $corner $tables [file join $work inc8] $setup]
    return [incrementer_findings $tables $plan $measured $setup]
}

# the compressor's slowest path to one output, as the report names it, against a
# transistor-level run of the module's extracted cells sensitised along that path

proc second::compressor_row {tables cell corner output} {
    set title "Compressor paths"
    if {![dict exists $tables $title]} {
        error "the report has no section '$title'"
    }
    set found [lmap row [dict get $tables $title] {
        if {[dict get $row cell] ne $cell || [dict get $row corner] ne $corner || [dict get $row output] ne $output} continue
        set row
    }]
    if {[llength $found] != 1} {
        error "the report's '$title' has [llength $found] rows for $output of $cell at $corner"
    }
    set row [lindex $found 0]
    foreach header {{delay (ps)} path} {
        if {![dict exists $row $header]} {
            error "the report's '$title' has no column '$header'"
        }
    }
    if {![string is double -strict [dict get $row {delay (ps)}]]} {
        error "the report's '$title' gives '[dict get $row {delay (ps)}]' for $output of $cell at $corner"
    }
    return $row
}

# the cell stages of a path: each an instance's input pin and the output pin that follows it

proc second::stages {path} {
    set stages {}
    set points [lrange [dict get $path points] 1 end-1]
    foreach {input output} $points {
        if {![regexp {^(\S+)/(\S+)$} [dict get $input pin] -> instance in_pin]
            || ![regexp {^(\S+)/(\S+)$} [dict get $output pin] -> out_instance out_pin]
            || $instance ne $out_instance || [dict get $input cap] ne "" || [dict get $output cap] eq ""} {
            error "the path to [dict get $path end] is not a chain of cell stages"
        }
        lappend stages [dict create instance $instance cell [dict get $output cell] input $in_pin output $out_pin \
            input_edge [dict get $input edge] output_edge [dict get $output edge] slew [dict get $input slew] \
            load [dict get $output cap] delay [dict get $output delay]]
    }
    return $stages
}

# the side state, of those given, whose Liberty group is slowest for the stage's edges,
# which must lie within the stage tolerance of the delay that OpenSTA took

proc second::slowest_side {timing_path liberty units view stage sides value missing} {
    variable stage_tolerance
    set name [dict get $stage instance]
    set cell [dict get $stage cell]
    set input [dict get $stage input]
    set out [dict get $stage output]
    set rising [expr {[dict get $stage input_edge] eq "rise"}]
    set edge [dict get $stage output_edge]
    set slew [expr {[dict get $stage slew] * 1000 / [dict get $units time]}]
    set load [expr {[dict get $stage load] * 1000 / [dict get $units capacitance]}]
    set best {}
    foreach side $sides {
        set before [{*}$value $out [dict merge $side [dict create $input [expr {!$rising}]]]]
        set after [{*}$value $out [dict merge $side [dict create $input $rising]]]
        if {$before == $after || ($after ? "rise" : "fall") ne $edge} {
            continue
        }
        set where "$liberty: $cell/$out"
        set group [report::state_group [dict get $view pins $out] timing $input $side $where]
        set table [report::one_group $group cell_$edge "$where timing from $input"]
        set delay [report::lookup $table $slew $load "$where cell_$edge from $input"]
        if {$best eq "" || $delay > [dict get $best delay]} {
            set best [dict create side $side delay $delay]
        }
    }
    if {$best eq ""} {
        error "$timing_path: $missing gives $input [dict get $stage input_edge] to $out $edge"
    }
    set reported [expr {[dict get $stage delay] * 1000 / [dict get $units time]}]
    if {![within [dict get $best delay] $reported $stage_tolerance]} {
        error "$timing_path: $name takes [dict get $stage delay] ns from $input to $out, and its slowest\
side state in $liberty gives [format %.4f [expr {[dict get $best delay] * [dict get $units time] / 1000}]] ns"
    }
    return [dict get $best side]
}

proc second::half_adder_value {output values} {
    set a [dict get $values A]
    set b [dict get $values B]
    switch -- $output {
        S {return [expr {$a ^ $b}]}
        CO {return [expr {$a & $b}]}
    }
    error "a half adder has no output $output"
}

# the levels of a module's nets, its instances being full adders on A B CI S CO

proc second::module_levels {module inputs} {
    set levels $inputs
    set instances [dict get $module instances]
    while {[llength $instances]} {
        set waiting {}
        foreach instance $instances {
            set pins [dict get $instance pins]
            set state [dict create]
            foreach pin {A B CI} {
                if {![dict exists $pins $pin] || ![dict exists $levels [dict get $pins $pin]]} {
                    break
                }
                dict set state $pin [dict get $levels [dict get $pins $pin]]
            }
            if {[dict size $state] < 3} {
                lappend waiting $instance
                continue
            }
            foreach pin {S CO} {
                if {[dict exists $pins $pin]} {
                    dict set levels [dict get $pins $pin] [report::full_adder_value $pin $state]
                }
            }
        }
        if {[llength $waiting] == [llength $instances]} {
            error "[dict get $module name] has instances whose inputs no input drives"
        }
        set instances $waiting
    }
    return $levels
}

# the path's input and edge, and side inputs that give each stage the side state of
# the Liberty group whose delay OpenSTA took: the slowest that gives the stage's edges

proc second::compressor_plan {timing_path liberty module_path output} {
    variable compressor_inputs
    set timing [report::read_timing $timing_path]
    set module [report::read_module $module_path [dict get $timing module]]
    set slowest {}
    foreach path [dict get $timing paths] {
        if {[dict get $path end] eq $output && ($slowest eq "" || [dict get $path arrival] > [dict get $slowest arrival])} {
            set slowest $path
        }
    }
    if {$slowest eq ""} {
        error "$timing_path: no path to $output"
    }
    set library [char::read_liberty $liberty]
    set units [report::units $library $liberty]
    set nets [dict create]
    foreach instance [dict get $module instances] {
        dict set nets [dict get $instance name] [dict get $instance pins]
    }
    set levels [dict create]
    foreach stage [stages $slowest] {
        set name [dict get $stage instance]
        set cell [dict get $stage cell]
        set view [report::full_adder_view $library $liberty $cell {A A B B CI CI S S CO CO}]
        set sides [char::states [lsearch -all -inline -not -exact {A B CI} [dict get $stage input]]]
        set side [slowest_side $timing_path $liberty $units $view $stage $sides report::full_adder_value \
            "no side state of $name"]
        dict for {pin level} $side {
            set net [dict get $nets $name $pin]
            if {$net ni $compressor_inputs || $net eq [dict get $slowest start]} {
                error "$timing_path: the side input $name/$pin is the net $net, which the deck cannot hold"
            }
            if {[dict exists $levels $net] && [dict get $levels $net] != $level} {
                error "$timing_path: the path needs $net both low and high"
            }
            dict set levels $net $level
        }
    }
    set start [dict get $slowest start]
    foreach input $compressor_inputs {
        if {$input ne $start && ![dict exists $levels $input]} {
            dict set levels $input 0
        }
    }
    return [dict create module $module path $slowest input $start output $output side $levels \
        input_edge [dict get [lindex [dict get $slowest points] 0] edge] \
        output_edge [dict get [lindex [dict get $slowest points] end] edge]]
}

proc second::compressor_wrapper {plan netlist_pattern} {
    variable compressor_inputs
    variable compressor_outputs
    set module [dict get $plan module]
    set nodes [dict create VGND vgnd VPWR vpwr VNB vgnd VPB vpwr [dict get $plan input] in [dict get $plan output] out]
    set sides {}
    foreach input $compressor_inputs {
        if {$input ne [dict get $plan input]} {
            dict set nodes $input side[expr {[llength $sides] + 1}]
            lappend sides $input
        }
    }
    set others {}
    foreach output $compressor_outputs {
        if {$output ne [dict get $plan output]} {
            dict set nodes $output other[expr {[llength $others] + 1}]
            lappend others $output
        }
    }
    foreach port [dict get $module ports] {
        if {![dict exists $nodes $port]} {
            error "[dict get $module name] has the port $port, which the deck cannot connect"
        }
    }
    set lines [list ".subckt compressor_path in side1 side2 side3 side4 vgnd vpwr out other1 other2"]
    set netlists {}
    foreach instance [dict get $module instances] {
        set cell [dict get $instance cell]
        set netlist [report::expand $netlist_pattern cell $cell]
        if {![file exists $netlist]} {
            error "no netlist $netlist"
        }
        set pins [dict get $instance pins]
        set connected {}
        foreach port [char::subckt_ports $netlist $cell] {
            if {[dict exists $pins $port]} {
                set net [dict get $pins $port]
                lappend connected [expr {[dict exists $nodes $net] ? [dict get $nodes $net] : "net_[string tolower $net]"}]
            } elseif {$port in {VNB VPB}} {
                lappend connected [dict get $nodes $port]
            } else {
                error "[dict get $instance name] leaves $cell/$port open"
            }
        }
        lappend lines "x[string tolower [dict get $instance name]] $connected $cell"
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }
    lappend lines ".ends"
    return [dict create lines $lines netlists $netlists sides $sides]
}

proc second::compressor_deck {plan netlist_pattern corner tables folder} {
    variable compressor_deck
    variable settled
    set point [operating_point $tables [dict get $corner name]]
    set vdd [dict get $corner vdd]
    set wrapper [compressor_wrapper $plan $netlist_pattern]
    file mkdir $folder
    set lines [list "* [dict get $plan input] to [dict get $plan output] of [dict get $plan module name] at\
[dict get $corner name], [char::state_label [dict get $plan side]]" \
        ".lib [char::models] [dict get $corner process]"]
    foreach netlist [dict get $wrapper netlists] {
        lappend lines ".include [file normalize $netlist]"
    }
    lappend lines ".temp [dict get $corner temp]" {*}[dict get $wrapper lines] ".param vdd = $vdd"
    set index 0
    foreach input [dict get $wrapper sides] {
        lappend lines ".param side[incr index] = [dict get $plan side $input]"
    }
    lappend lines ".param load = [dict get $point load]" ".param ramp = [expr {[dict get $point slew] / 0.6}]"
    set measured [simulate "[dict get $plan module name]" $folder $lines $compressor_deck {delay_rise delay_fall out_start out_high_in out_end}]

    # the input rises, then falls; the output must start, turn and end at the module's levels
    foreach key {start high_in end} level {0 1 0} {
        set inputs [dict merge [dict get $plan side] [dict create [dict get $plan input] $level]]
        set expected [dict get [module_levels [dict get $plan module] $inputs] [dict get $plan output]]
        set value [dict get $measured out_$key]
        if {abs($value - $expected * $vdd) > $settled * $vdd} {
            error "[dict get $plan output] is at $value V with [dict get $plan input]=$level and\
[char::state_label [dict get $plan side]] in $folder, not settled at [expr {$expected * $vdd}] V"
        }
    }
    return $measured
}

proc second::compressor_findings {tables cell corner plan measured} {
    set output [dict get $plan output]
    set row [compressor_row $tables $cell $corner $output]
    set text [report::path_text [dict get $plan path]]
    if {[dict get $row path] ne $text} {
        error "the report's path to $output of $cell at $corner is '[dict get $row path]', and OpenSTA's is '$text'"
    }
    set edge [dict get $plan input_edge]
    set input [dict get $plan input]
    return [list [compare "$cell at $corner, slowest path to $output, $input $edge to $output\
[dict get $plan output_edge] with [char::state_label [dict get $plan side]]" \
        [dict get $row {delay (ps)}] [expr {[dict get $measured delay_$edge] * 1e12}] ps]]
}

# the flip-flop's CLK energy: the Liberty's rise plus fall power of CLK at the FO4 slew for
# each stored level, against edge pairs of a hand-built deck that leave Q unchanged

proc second::flip_flop_wrapper {netlist cell} {
    variable flip_flop_ports
    set nodes {}
    foreach port [char::subckt_ports $netlist $cell] {
        if {![dict exists $flip_flop_ports $port]} {
            error "$netlist: $cell has the port $port, which the deck cannot connect"
        }
        lappend nodes [dict get $flip_flop_ports $port]
    }
    foreach node {clk d vgnd vpwr q} {
        if {$node ni $nodes} {
            error "$netlist: $cell has no port for $node"
        }
    }
    return ".subckt flip_flop clk d vgnd vpwr q\nxcell $nodes $cell\n.ends"
}

proc second::flip_flop_deck {cell netlist corner point folder} {
    variable flip_flop_deck
    variable settled
    set vdd [dict get $corner vdd]
    if {![file exists $netlist]} {
        error "no netlist $netlist"
    }
    file mkdir $folder
    set lines [list "* $cell at [dict get $corner name], CLK edge pairs" \
        ".lib [char::models] [dict get $corner process]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $corner temp]" \
        [flip_flop_wrapper $netlist $cell] \
        ".param vdd = $vdd" \
        ".param load = [dict get $point load]" \
        ".param ramp = [expr {[dict get $point slew] / 0.6}]"]
    set names {}
    foreach pair {low switch high} {
        lappend names energy_${pair}_rise energy_${pair}_fall q_${pair}_start q_${pair}_end
    }
    set measured [simulate $cell $folder $lines $flip_flop_deck $names]
    foreach pair {low switch high} start {0 0 1} end {0 1 1} {
        foreach key {start end} expected [list $start $end] {
            set level [dict get $measured q_${pair}_$key]
            if {abs($level - $expected * $vdd) > $settled * $vdd} {
                error "$cell: Q is at $level V at the $key of the $pair pair in $folder, not settled at [expr {$expected * $vdd}] V"
            }
        }
    }
    return $measured
}

# a table of CLK's internal power at one slew: one row over input_transition_time, or a
# grid read at the given load
proc second::power_at {table point where} {
    set values [char::liberty_table $table]
    set slews [dict get $values slews]
    set slew [dict get $point slew]
    foreach value [concat $slews {*}[dict get $values values]] {
        report::number $value $where
    }
    if {[llength [dict get $values loads]]} {
        return [report::lookup $table $slew [dict get $point load] $where]
    }
    set row [lindex [dict get $values values] 0]
    if {[llength [dict get $values values]] != 1 || [llength $row] != [llength $slews] || [llength $slews] < 2} {
        error "$where: the table is not one row over two or more slews"
    }
    if {$slew < [lindex $slews 0] || $slew > [lindex $slews end]} {
        error "$where: the slew $slew lies outside the table"
    }
    dict set values loads {0 1}
    dict set values values [lmap value $row {list $value $value}]
    return [char::interpolate $values $slew 0]
}

# the energy of a CLK pair at each stored level, from the internal_power group whose 'when'
# holds with D and Q at that level; a group without 'when' holds at both
proc second::liberty_clock_energy {path cell} {
    set library [char::read_liberty $path]
    set units [report::units $library $path]
    set point [report::operating_point $library $path $report::inverter]
    set pin [report::find [report::find $library cell $cell $path] pin CLK "$path: $cell"]
    set groups [char::liberty_groups $pin internal_power]
    if {![llength $groups]} {
        error "$path: $cell/CLK has no internal_power"
    }
    set result {}
    foreach stored {0 1} {
        set state [dict create D $stored Q $stored IQ $stored IQ_N [expr {!$stored}]]
        set found {}
        foreach group $groups {
            set when [report::liberty_attribute $group when]
            if {$when ne ""} {
                if {[catch {char::parse_expression $when} tree]} {
                    error "$path: $cell/CLK: cannot read when '$when'"
                }
                foreach name [char::variables $tree] {
                    if {![dict exists $state $name]} {
                        error "$path: $cell/CLK: when '$when' names $name, which is no stored level"
                    }
                }
                if {![char::evaluate $tree $state]} {
                    continue
                }
            }
            lappend found $group
        }
        if {[llength $found] != 1} {
            error "$path: $cell/CLK has [llength $found] internal_power groups for D and Q at $stored, expected one"
        }
        set energy 0.0
        foreach kind {rise_power fall_power} {
            set where "$path: $cell/CLK $kind with D and Q at $stored"
            set energy [expr {$energy + [power_at [report::one_group [lindex $found 0] $kind $where] $point $where]}]
        }
        dict set result $stored [expr {$energy * [dict get $units energy]}]
    }
    dict set result point [dict create slew [expr {[dict get $point slew] * [dict get $units time] * 1e-12}] \
        load [expr {[dict get $point load] * [dict get $units capacitance] * 1e-15}]]
    return $result
}

proc second::flip_flop_findings {cell corner_name liberty measured} {
    set findings {}
    foreach stored {0 1} pair {low high} {
        set deck [expr {([dict get $measured energy_${pair}_rise] + [dict get $measured energy_${pair}_fall]) * 1e15}]
        lappend findings [compare "$cell at $corner_name, energy of a CLK rise and fall with D and Q at $stored" \
            [dict get $liberty $stored] $deck fJ "the hand-built deck" {} "from its Liberty"]
    }
    return $findings
}

proc second::main {arguments} {
    variable options
    set checks {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            set key [string range $word 1 end]
            if {![dict exists $options $key] || ![llength $arguments]} {
                error "unknown option or missing value: $word"
            }
            set arguments [lassign $arguments value]
            dict set options $key $value
        } elseif {$word in $second::checks} {
            lappend checks $word
        } else {
            error "unknown check $word"
        }
    }
    if {![llength $checks]} {
        set checks $second::checks
    }
    # the flip-flop's check reads its point from the Liberty and needs no report
    set tables {}
    if {[llength [lsearch -all -inline -exact -not $checks dfxtp_clock]]} {
        set tables [read_report [dict get $options report]]
    }
    set work [dict get $options work]
    set fa28_names {A A B B CI CI S S CO CO}

    # A rising with B high and CI low makes S fall and CO rise
    set fa28_side {B 1 CI 0}
    set findings {}
    foreach check $checks {
        switch -- $check {
            width {
                lappend findings {*}[check_widths $tables]
            }
            ha16_energy {
                set netlist [string map {\{cell\} ivhalf__ha16_1} [dict get $options netlist]]
                set measured [ha16_deck $tables $netlist [dict get $options corners] [file join $work ha16_1]]
                lappend findings {*}[ha16_findings $tables $measured]
            }
            kit_ha_1 {
                set netlist [string map {\{cell\} sky130_fd_sc_hd__ha_1} [dict get $options kit-netlist]]
                set measured [kit_deck $tables $netlist [dict get $options kit-corners] [file join $work kit_ha_1]]
                lappend findings {*}[kit_findings $tables $measured]
            }
            fa28_delay {
                foreach corner [char::read_corners [dict get $options corners]] {
                    set name [dict get $corner name]
                    lappend findings {*}[adder_delay_findings $tables ivhalf__fa28_1 $name \
                        [report::expand [dict get $options liberty] corner $name] $fa28_names]
                }
            }
            fa28_energy {
                set corner [corner [dict get $options corners] tt_025C_3v30]
                set netlist [report::expand [dict get $options netlist] cell ivhalf__fa28_1]
                set measured [adder_deck ivhalf__fa28_1 $netlist $corner $fa28_side $tables [file join $work fa28_1]]
                lappend findings {*}[adder_energy_findings $tables ivhalf__fa28_1 $corner \
                    [report::expand [dict get $options liberty] corner tt_025C_3v30] $fa28_names $fa28_side $measured]
            }
            cmp42_delay {
                variable compressor
                variable compressor_corner
                variable compressor_output
                set corner [corner [dict get $options corners] $compressor_corner]
                set plan [compressor_plan \
                    [report::expand [dict get $options compressor] cell $compressor corner $compressor_corner] \
                    [report::expand [dict get $options liberty] corner $compressor_corner] \
                    [report::expand [dict get $options module] cell $compressor] $compressor_output]
                set measured [compressor_deck $plan [dict get $options netlist] $corner $tables [file join $work cmp42]]
                lappend findings {*}[compressor_findings $tables $compressor $compressor_corner $plan $measured]
            }
            dfxtp_clock {
                variable flip_flop
                variable flip_flop_corner
                set corner [corner [dict get $options corners] $flip_flop_corner]
                set liberty [liberty_clock_energy [report::expand [dict get $options liberty] corner $flip_flop_corner] \
                    $flip_flop]
                set measured [flip_flop_deck $flip_flop [report::expand [dict get $options netlist] cell $flip_flop] \
                    $corner [dict get $liberty point] [file join $work dfxtp_1]]
                lappend findings {*}[flip_flop_findings $flip_flop $flip_flop_corner $liberty $measured]
            }
            inc8_delay {
                lappend findings {*}[incrementer_check $options $tables $work]
            }
        }
    }
    set failed 0
    foreach finding $findings {
        lassign $finding ok text
        puts "[expr {$ok ? "pass" : "FAIL"}] $text"
        if {!$ok} {
            incr failed
        }
    }
    puts "second sources: [expr {[llength $findings] - $failed}] of [llength $findings] agree"
    return [expr {$failed == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {second::main $argv} passed]} {
        puts stderr "second sources: $passed"
        exit 1
    }
    exit [expr {!$passed}]
}
