#!/usr/bin/env tclsh
# usage: tclsh report/compressor_timing.tcl -corner NAME [-corners FILE] [-liberty PATTERN] [-inverter CELL]
#     [-module PATTERN] [-work FOLDER] [-out FILE] MODULE
# a PATTERN holds {cell} or {corner}

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure full_adder.tcl]

namespace eval timing {
    variable options [dict create \
        corner tt_025C_3v30 \
        corners signoff/ivhalf.limits.toml \
        liberty {build/lib/ivhalf__{corner}.lib} \
        inverter ivhalf__inv_1 \
        module modules/{cell}.v \
        work build/report/compressor \
        out {}]
}

# the OpenSTA script: every input to every output, one report_checks each, so
# that the reader sees each pair and picks the slowest itself

proc timing::script {liberty module_path module point} {
    set slew [format %.6g [expr {[dict get $point slew] * 1e9}]]
    set load [format %.6g [expr {[dict get $point load] * 1e12}]]
    return [join [list \
        "read_liberty [file normalize $liberty]" \
        "read_verilog [file normalize $module_path]" \
        "link_design $module" \
        "set_cmd_units -time ns -capacitance pF" \
        "set inputs \[get_ports -filter \"direction == input\"\]" \
        "set outputs \[get_ports -filter \"direction == output\"\]" \
        "set_input_transition $slew \$inputs" \
        "set_load $load \$outputs" \
        "foreach output \$outputs \{" \
        "    foreach input \$inputs \{" \
        "        report_checks -from \$input -to \$output -path_delay max -unconstrained \\" \
        "            -fields \{slew cap input_pins\} -digits 4" \
        "    \}" \
        "\}"] \n]\n
}

proc timing::run {module corner liberty module_path point folder} {
    if {![file exists $liberty]} {
        error "no Liberty $liberty"
    }
    if {![file exists $module_path]} {
        error "no module file $module_path"
    }
    file mkdir $folder
    set path [file join $folder sta.tcl]
    set channel [open $path w]
    puts -nonewline $channel [script $liberty $module_path $module $point]
    close $channel
    if {[catch {exec sta -no_init -no_splash -exit $path 2>@1} output]} {
        error "$module: OpenSTA failed at [dict get $corner name]: [lindex [split $output \n] end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|warning)\M} $line]} {
            error "$module: OpenSTA reported '[string trim $line]' at [dict get $corner name]"
        }
    }
    return [join [list "# written by report/compressor_timing.tcl from OpenSTA's report_checks, in ns and pF" \
        "module $module" "corner [dict get $corner name]" \
        "load [format %.6g [dict get $point load]]" "slew [format %.6g [dict get $point slew]]" \
        $output] \n]\n
}

proc timing::main {arguments} {
    variable options
    lassign [report::parse_options $options $arguments] options names
    if {[llength $names] != 1} {
        error "name one module"
    }
    set module [lindex $names 0]
    set corner [char::find_corner [char::read_corners [dict get $options corners]] [dict get $options corner]]
    set name [dict get $corner name]
    set liberty [report::expand [dict get $options liberty] corner $name]
    set point [adder::point $liberty [dict get $options inverter]]
    set module_path [report::expand [dict get $options module] cell $module]
    set text [run $module $corner $liberty $module_path $point [file join [dict get $options work] $module $name]]

    # the report's reader must take what was written, or nothing is written
    set paths [dict get [report::read_timing_text $text "OpenSTA output"] paths]
    set out [dict get $options out]
    if {$out eq ""} {
        set out [file join [dict get $options work] ${module}__$name.txt]
    }
    file mkdir [file dirname $out]
    set channel [open $out.[pid].tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.[pid].tmp $out
    return "wrote $out: [llength $paths] paths"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {timing::main $argv} message]} {
        puts stderr "compressor timing: $message"
        exit 1
    }
    puts $message
}
