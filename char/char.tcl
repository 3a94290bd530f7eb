#!/usr/bin/env tclsh
# usage: tclsh char/char.tcl [-jobs N] [-limits FILE] [-library NAME] [-netlist PATTERN]
#     [-function PATTERN] [-lef PATTERN] [-work FOLDER] [-out FOLDER] CELL...
# a PATTERN holds {cell}, as in build/extracted/{cell}.spice

set here [file dirname [file normalize [info script]]]
foreach part {logic config deck results liberty} {
    source [file join $here $part.tcl]
}

namespace eval char {
    variable options [dict create \
        limits signoff/ivhalf.limits.toml \
        library ivhalf \
        netlist build/extracted/{cell}.spice \
        function cells/{cell}/{cell}.func \
        lef build/lef/{cell}.lef \
        work build/char \
        out build/lib \
        jobs 0]
    variable running {}
    variable finished {}
    variable failure ""
}

proc char::path {pattern cell} {
    variable options
    return [string map [list \{cell\} $cell] [dict get $options $pattern]]
}

proc char::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc char::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc char::core_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# a job is one cell at one corner: its deck, its ngspice run and its tables

proc char::load_cell {name corner} {
    set where "$name [dict get $corner name]"
    set netlist [path netlist $name]
    if {![file exists $netlist]} {
        error "$where: no netlist $netlist"
    }
    if {[catch {describe_cell $name $netlist [path function $name]} cell]} {
        error "$where: $cell"
    }
    return $cell
}

proc char::prepare {cell corner} {
    variable options
    set name [dict get $cell name]
    set plan [plan $cell $corner]
    set folder [file join [dict get $options work] $name [dict get $corner name]]
    file mkdir $folder
    write_file [file join $folder .spiceinit] "set num_threads=1\n"
    write_file [file join $folder deck.sp] [deck $plan [file normalize [path netlist $name]] [models]]
    file delete -force [file join $folder stdout.txt] [file join $folder stderr.txt]
    return [dict create name $name corner $corner plan $plan folder $folder]
}

proc char::start {job} {
    variable running
    set here [pwd]
    cd [dict get $job folder]
    set channel [open "|ngspice -b deck.sp 2>stderr.txt" r]
    cd $here
    fconfigure $channel -blocking 0 -translation auto
    dict set job channel $channel
    dict set job stdout ""
    dict set job started [clock milliseconds]
    dict set running $channel $job
    fileevent $channel readable [list char::collect $channel]
}

proc char::collect {channel} {
    variable running
    variable finished
    variable failure
    set job [dict get $running $channel]
    dict append job stdout [read $channel]
    if {![eof $channel]} {
        dict set running $channel $job
        return
    }
    dict unset running $channel
    fconfigure $channel -blocking 1
    set where "[dict get $job name] [dict get $job corner name]"
    set folder [dict get $job folder]
    write_file [file join $folder stdout.txt] [dict get $job stdout]
    if {[catch {close $channel} message]} {
        set failure "$where: ngspice failed: $message"
        return
    }
    set seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
    set stderr [read_file [file join $folder stderr.txt]]
    if {[catch {
        set records [parse_output [dict get $job plan] [dict get $job stdout] $stderr]
        set result [tables [dict get $job plan] $records]
    } message]} {
        set failure $message
        return
    }
    set plan [dict get $job plan]
    set points [expr {[llength [dict get $plan blocks]] * [llength [dict get $plan slews]] * [llength [dict get $plan loads]]}]
    puts [format "%s: %d arc points, %d capacitance runs, %.1f s" $where $points \
        [llength [dict get $plan capacitance]] $seconds]
    flush stdout
    write_file [file join $folder result.tcl] "$result\n"
    dict set finished [list [dict get $job name] [dict get $job corner name]] $result
}

proc char::stop_all {} {
    variable running
    dict for {channel job} $running {
        foreach process [pid $channel] {
            catch {exec kill $process}
        }
        catch {close $channel}
    }
    set running {}
}

proc char::run {jobs limit} {
    variable running
    variable failure
    set queue $jobs
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $limit} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait char::running
        if {$failure ne ""} {
            stop_all
            error $failure
        }
    }
}

proc char::by_size {first second} {
    return [expr {[llength [dict get $first plan blocks]] - [llength [dict get $second plan blocks]]}]
}

proc char::main {arguments} {
    variable options
    variable finished
    variable slews
    variable loads
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            set key [string range $word 1 end]
            if {![dict exists $options $key] || [llength $arguments] == 0} {
                error "unknown option or missing value: $word"
            }
            set arguments [lassign $arguments value]
            dict set options $key $value
        } else {
            lappend cells $word
        }
    }
    if {[llength $cells] == 0} {
        error "no cell given"
    }
    set limit [dict get $options jobs]
    if {![string is integer -strict $limit]} {
        error "-jobs takes a count, not '$limit'"
    }
    if {$limit < 1} {
        set limit [core_count]
    }

    set started [clock milliseconds]
    set corners [read_corners [dict get $options limits]]
    set jobs {}
    set described {}
    foreach name $cells {
        foreach corner $corners {
            set cell [load_cell $name $corner]
            dict set described $name $cell
            if {[llength [dict get $cell outputs]]} {
                lappend jobs [prepare $cell $corner]
            }
        }
    }
    # the longest decks first, so that the run does not end on one of them alone
    run [lsort -decreasing -command char::by_size $jobs] $limit

    set header "written by char/char.tcl with ngspice from the extracted netlists"
    set libraries {}
    foreach corner $corners {
        set entries {}
        foreach name $cells {
            set cell [dict get $described $name]
            set key [list $name [dict get $corner name]]
            set result [expr {[dict exists $finished $key] ? [dict get $finished $key] : {}}]
            lappend entries [dict create cell $cell result $result area [lef_area [path lef $name] $name]]
        }
        set path [file join [dict get $options out] [dict get $options library]__[dict get $corner name].lib]
        dict set libraries $path [liberty_text [dict get $options library] $header $corner $slews $loads $entries]
    }
    dict for {path text} $libraries {
        write_file $path $text
    }
    puts [format "characterisation: %d cells, %d corners, %d ngspice runs, %d at a time, %.1f s" \
        [llength $cells] [llength $corners] [llength $jobs] $limit \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
