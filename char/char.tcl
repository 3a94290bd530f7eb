#!/usr/bin/env tclsh
# usage: tclsh char/char.tcl [-jobs N] [-limits FILE] [-library NAME] [-netlist PATTERN]
#     [-function PATTERN] [-lef PATTERN] [-work FOLDER] [-out FOLDER] [-slews NS] [-loads PF] CELL...
# a PATTERN holds {cell}, as in build/extracted/{cell}.spice

set here [file dirname [file normalize [info script]]]
foreach part {logic config models deck results liberty sequential} {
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
        jobs 0 \
        slews {} \
        loads {}]
    variable running {}
    variable gathered {}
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

# a cell at a corner is run as several parts, each its own deck and ngspice
# process: the leakage and capacitance runs, and every arc block apart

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

# elements of a netlist, as a measure of the cost of a time step
proc char::netlist_size {path} {
    set count 0
    foreach entry [spice_statements $path] {
        if {[string match -nocase {[cmrx]*} [lindex $entry 1 0]]} {
            incr count
        }
    }
    return $count
}

proc char::prepare {plan parts models} {
    variable options
    set name [dict get $plan cell name]
    set corner [dict get $plan corner]
    set netlist [file normalize [path netlist $name]]
    set size [netlist_size $netlist]
    set points [expr {[llength [dict get $plan slews]] * [llength [dict get $plan loads]]}]
    set folder [file join [dict get $options work] $name [dict get $corner name]]
    file delete -force $folder

    set jobs {}
    foreach part $parts {
        set part_folder [file join $folder [dict get $part name]]
        file mkdir $part_folder
        write_file [file join $part_folder .spiceinit] "set num_threads=1\n"
        write_file [file join $part_folder deck.sp] [deck $plan $netlist $models $part]

        # a capacitance run lasts about as long as two arc points
        if {[sequential $plan]} {
            set work [sequential_work $plan $part]
        } else {
            set work [expr {[llength [dict get $part blocks]] * $points
                + [dict get $part capacitance] * 2 * [llength [dict get $plan capacitance]]}]
        }
        lappend jobs [dict create name $name corner $corner plan $plan part $part \
            parts [llength $parts] folder $part_folder estimate [expr {$work * $size}]]
    }
    return $jobs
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
    variable failure
    set job [dict get $running $channel]
    dict append job stdout [read $channel]
    if {![eof $channel]} {
        dict set running $channel $job
        return
    }
    dict unset running $channel
    fconfigure $channel -blocking 1
    set where "[dict get $job name] [dict get $job corner name], [dict get $job part name]"
    set folder [dict get $job folder]
    write_file [file join $folder stdout.txt] [dict get $job stdout]
    set status [catch {close $channel} message]
    set stderr [read_file [file join $folder stderr.txt]]
    if {$status} {
        set reported [lsearch -inline -regexp [split $stderr \n] {^\s*Error}]
        set failure "$where: ngspice failed: [expr {$reported eq "" ? $message : [string trim $reported]}]"
        return
    }
    dict set job ended [clock milliseconds]
    if {[catch {
        set records [parse_output [dict get $job plan] [dict get $job stdout] $stderr [dict get $job part]]
        gather $job $records
    } message]} {
        set failure $message
    }
}

# a cell and corner is complete when its last part ends

proc char::gather {job records} {
    variable gathered
    variable finished
    set plan [dict get $job plan]
    set key [list [dict get $job name] [dict get $job corner name]]
    set entry [expr {[dict exists $gathered $key] ? [dict get $gathered $key] : [dict create \
        records {} seconds 0.0 started [dict get $job started] ended 0 parts 0]}]
    dict lappend entry records $records
    dict set entry seconds [expr {[dict get $entry seconds] + ([dict get $job ended] - [dict get $job started]) / 1000.0}]
    dict set entry started [expr {min([dict get $entry started], [dict get $job started])}]
    dict set entry ended [expr {max([dict get $entry ended], [dict get $job ended])}]
    dict incr entry parts
    dict set gathered $key $entry
    if {[dict get $entry parts] < [dict get $job parts]} {
        return
    }

    set result [tables $plan [merge_records $plan [dict get $entry records]]]
    set points [expr {[llength [dict get $plan blocks]] * [llength [dict get $plan slews]] * [llength [dict get $plan loads]]}]
    set constraints ""
    if {[sequential $plan]} {
        set points [expr {[llength [dict get $plan slews]] * [llength [dict get $plan loads]]}]
        set constraints [format ", %d constraints in %d trials" [llength [dict get $plan constraints]] \
            [dict get $result trials]]
    }
    puts [format "%s: %d arc points, %d capacitance runs%s, %d ngspice runs, %.1f s of ngspice, %.1f s from first start to last end" \
        [join $key] $points [llength [dict get $plan capacitance]] $constraints [dict get $entry parts] [dict get $entry seconds] \
        [expr {([dict get $entry ended] - [dict get $entry started]) / 1000.0}]]
    flush stdout
    write_file [file join [file dirname [dict get $job folder]] result.tcl] "$result\n"
    dict set finished $key $result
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
    variable gathered
    variable failure
    set gathered {}
    set failure ""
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

# an index list of the grid: two or more rising positive numbers
proc char::grid_index {option values} {
    if {[catch {llength $values} count] || $count < 2} {
        error "-$option takes two or more values, not '$values'"
    }
    set last 0
    foreach value $values {
        if {![string is double -strict $value] || $value <= $last} {
            error "-$option takes rising positive numbers, not '$values'"
        }
        set last $value
    }
    return $values
}

proc char::by_estimate {first second} {
    return [expr {[dict get $first estimate] - [dict get $second estimate]}]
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
    foreach option {slews loads} {
        if {[dict get $options $option] ne ""} {
            set $option [grid_index $option [dict get $options $option]]
        }
    }

    set started [clock milliseconds]
    set corners [read_corners [dict get $options limits]]
    set described {}
    foreach name $cells {
        foreach corner $corners {
            dict set described $name [load_cell $name $corner]
        }
    }

    # the kit's models of each process, cut down to the devices of these netlists
    set netlists [lmap name $cells {path netlist $name}]
    set models {}
    foreach corner $corners {
        set process [dict get $corner process]
        if {![dict exists $models $process]} {
            set path [file normalize [file join [dict get $options work] models $process.spice]]
            write_file $path [trimmed_models $process $netlists]
            dict set models $process $path
        }
    }

    set jobs {}
    foreach name $cells {
        set cell [dict get $described $name]
        if {[llength [dict get $cell outputs]] == 0} {
            continue
        }
        foreach corner $corners {
            set plan [plan $cell $corner]
            lappend jobs {*}[prepare $plan [parts $plan] [dict get $models [dict get $corner process]]]
        }
    }
    # the longest parts first, so that the run does not end on one of them alone
    run [lsort -decreasing -command char::by_estimate $jobs] $limit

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
