namespace eval char {
    # an output must end each half within this share of the supply of its rail
    variable settle_share 0.01

    # the factor within which the pin's capacitance must lie of every state; no
    # single value does so for two states further apart than its square
    variable capacitance_factor 1.35

    # leakage this close to zero is the solver's residue, as in conb_1, whose
    # devices all sit at zero drain-source voltage; it is written as 0 (W)
    variable leakage_floor 1e-16
}

proc char::where {plan} {
    return "[dict get $plan cell name] [dict get $plan corner name]"
}

proc char::block_label {plan index} {
    set block [lindex [dict get $plan blocks] $index]
    return "arc [dict get $block input] to [dict get $block output] ([state_label [dict get $block side]])"
}

proc char::point_label {plan index row column} {
    set slew [lindex [dict get $plan slews] $row]
    set load [lindex [dict get $plan loads] $column]
    return "[block_label $plan $index], slew $slew ns, load $load pF"
}

# for each tag of a plan's records: how many indices, the values a record holds, the
# place of its window's end and reached time (-1 for none), and the values that join
# its index in the key

proc char::record_shapes {plan} {
    if {[sequential $plan]} {
        return [sequential_shapes $plan]
    }
    return [dict create \
        leak [dict create count [llength [dict get $plan leakage]] width 1 window -1 key 0] \
        cap [dict create count [llength [dict get $plan capacitance]] \
            width [expr {4 + 2 * [llength [dict get $plan cell outputs]]}] window 0 key 0] \
        arc [dict create count [llength [dict get $plan blocks]] width 14 window 3 key 2]]
}

proc char::runs_record {plan part tag index} {
    if {[sequential $plan]} {
        return [sequential_runs $part $tag $index]
    }
    switch -- $tag {
        leak {return [dict get $part leakage]}
        cap {return [dict get $part capacitance]}
        arc {return [expr {$index in [dict get $part blocks]}]}
    }
    return 0
}

proc char::state_run_label {plan tag index} {
    if {$tag eq "leak"} {
        return "leakage in state [state_label [lindex [dict get $plan leakage] $index]]"
    }
    set entry [lindex [dict get $plan capacitance] $index]
    return "capacitance of [dict get $entry input] ([state_label [dict get $entry side]])"
}

proc char::record_label {plan tag index fields} {
    if {[sequential $plan]} {
        return [sequential_label $plan $tag $index $fields]
    }
    switch -- $tag {
        leak - cap {
            return [state_run_label $plan $tag $index]
        }
        arc {
            lassign $fields row column
            if {[string is integer -strict $row] && [string is integer -strict $column]
                && $row >= 0 && $row < [llength [dict get $plan slews]]
                && $column >= 0 && $column < [llength [dict get $plan loads]]} {
                return [point_label $plan $index $row $column]
            }
            return "[block_label $plan $index], an unreadable grid point"
        }
    }
}

proc char::finite {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

# the records of one deck's run; any missing, extra, unreadable or failed record stops the run

proc char::parse_output {plan stdout stderr {part {}}} {
    set where [where $plan]
    if {$part eq ""} {
        set part [whole $plan]
    }
    set shapes [record_shapes $plan]

    # ngspice 45 can end a transient one rounding step short of its stop time and
    # report the step as too small; such a run is complete, and the window end that
    # each record gives is checked against the time that it reached
    set failures {}
    set stops {}
    set lines [lmap line [split $stderr \n] {string trim $line}]
    set lines [lsearch -all -inline -not -exact $lines ""]
    foreach line $lines next [lrange $lines 1 end] {
        if {$line eq "" || [string match "Warning:*" $line] || [string match "Note:*" $line]
            || $line eq "tran simulation(s) aborted"} {
            continue
        }
        # the kit's 1.8 V ss models warn under a line that names the model being
        # checked, and that line is passed over only when a warning follows it
        if {[regexp {^Checking parameters for BSIM [0-9.]+ model \S+$} $line]
            && [string match "Warning:*" $next]} {
            continue
        }
        if {[regexp {^doAnalyses: TRAN:\s+Timestep too small; time = (\S+), timestep = } $line -> time]
            && [finite $time]} {
            lappend stops $time
            continue
        }
        lappend failures $line
    }
    set hint [expr {[llength $failures] ? " (ngspice: [lindex $failures 0])" : ""}]

    set records [dict map {tag shape} $shapes {list}]
    set finishes {}
    set done 0
    set last "the start of the run"
    set failed ""
    foreach line [split $stdout \n] {
        set line [string trim $line]
        if {[string match "*failed!" $line]} {
            set failed $line
            continue
        }
        if {![string match "@*" $line]} {
            continue
        }
        if {$done} {
            error "$where: a record after the end of the run: '$line'"
        }
        if {$line eq "@done"} {
            set done 1
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set tag [string range [lindex $words 0] 1 end]
        set index [lindex $words 1]
        if {![dict exists $shapes $tag] || ![string is integer -strict $index]
            || $index < 0 || $index >= [dict get $shapes $tag count]} {
            error "$where: after $last: garbled ngspice output '$line'"
        }
        if {![runs_record $plan $part $tag $index]} {
            error "$where: after $last: a record that [dict get $part name] does not run: '$line'"
        }
        set fields [lrange $words 2 end]
        set label [record_label $plan $tag $index $fields]
        if {$failed ne ""} {
            error "$where: $label: a measure failed ('$failed')"
        }
        set width [dict get $shapes $tag width]
        if {[llength $fields] != $width} {
            error "$where: $label: expected $width values, found [llength $fields], so a measure failed or the line is garbled$hint"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "$where: $label: '$field' is not a finite number$hint"
            }
        }
        # a run stopped short and run again names the time where it stopped
        if {[dict exists $shapes $tag stop]} {
            lappend finishes [lindex $fields [dict get $shapes $tag stop]]
        }
        set offset [dict get $shapes $tag window]
        if {$offset >= 0} {
            lassign [lrange $fields $offset end] finish reached
            if {$reached < $finish * (1 - 1e-6)} {
                error "$where: $label: the transient stopped at $reached s, short of $finish s$hint"
            }
            lappend finishes $finish
        }
        set size [dict get $shapes $tag key]
        if {$size > 0} {
            set key [list $index {*}[lrange $fields 0 [expr {$size - 1}]]]
            set values [lrange $fields $size end]
        } else {
            set key $index
            set values $fields
        }
        if {[dict exists $records $tag $key]} {
            error "$where: $label: the record appears twice"
        }
        dict set records $tag $key $values
        set last $label
    }

    if {$failed ne ""} {
        error "$where: after $last: a measure failed ('$failed')"
    }
    if {[llength $failures]} {
        error "$where: after $last: ngspice reported '[lindex $failures 0]'"
    }
    foreach time $stops {
        set known 0
        foreach finish $finishes {
            if {abs($time - $finish) <= 1e-5 * $finish} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "$where: after $last: ngspice stopped a transient at $time s, which is no window's end"
        }
    }
    if {!$done} {
        error "$where: the ngspice output ends early, after $last"
    }
    set missing [missing_record $plan $part $records]
    if {$missing ne ""} {
        error "$where: $missing: no record"
    }
    return $records
}

proc char::missing_record {plan part records} {
    if {[sequential $plan]} {
        return [sequential_missing $plan $part $records]
    }
    if {[dict get $part leakage]} {
        for {set index 0} {$index < [llength [dict get $plan leakage]]} {incr index} {
            if {![dict exists $records leak $index]} {
                return [record_label $plan leak $index {}]
            }
        }
    }
    if {[dict get $part capacitance]} {
        for {set index 0} {$index < [llength [dict get $plan capacitance]]} {incr index} {
            if {![dict exists $records cap $index]} {
                return [record_label $plan cap $index {}]
            }
        }
    }
    foreach index [dict get $part blocks] {
        for {set row 0} {$row < [llength [dict get $plan slews]]} {incr row} {
            for {set column 0} {$column < [llength [dict get $plan loads]]} {incr column} {
                if {![dict exists $records arc [list $index $row $column]]} {
                    return [point_label $plan $index $row $column]
                }
            }
        }
    }
    return ""
}

# the records of a plan's parts, each run apart, as one set

proc char::merge_records {plan parts} {
    set records [dict map {tag shape} [record_shapes $plan] {list}]
    foreach part_records $parts {
        dict for {tag entries} $part_records {
            dict for {key values} $entries {
                if {[dict exists $records $tag $key]} {
                    error "[where $plan]: two parts give the record $tag $key"
                }
                dict set records $tag $key $values
            }
        }
    }
    set missing [missing_record $plan [whole $plan] $records]
    if {$missing ne ""} {
        error "[where $plan]: $missing: no part gives its record"
    }
    return $records
}

# pin capacitance: the geometric mean of the smallest and largest state, rise and fall apart

proc char::capacitance_summary {rise fall} {
    variable capacitance_factor
    set all [concat $rise $fall]
    foreach value $all {
        if {$value <= 0} {
            error "a capacitance of $value is not positive"
        }
    }
    set least [tcl::mathfunc::min {*}$all]
    set greatest [tcl::mathfunc::max {*}$all]
    if {$greatest > $capacitance_factor * $capacitance_factor * $least} {
        error [format "the states range from %.4g to %.4g pF, a ratio of %.3f, more than %g squared" \
            $least $greatest [expr {$greatest / $least}] $capacitance_factor]
    }
    set summary [dict create capacitance [expr {sqrt($least * $greatest)}]]
    foreach edge {rise fall} {
        set values [set $edge]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        dict set summary $edge [expr {sqrt($low * $high)}]
        dict set summary ${edge}_range [list $low $high]
    }
    return $summary
}

# the summary of each pin from the charge of its runs, given as input, rise and fall
proc char::pin_capacitances {where inputs charges vdd} {
    set rises {}
    set falls {}
    foreach {input rise fall} $charges {
        dict lappend rises $input [expr {-$rise / $vdd * 1e12}]
        dict lappend falls $input [expr {$fall / $vdd * 1e12}]
    }
    set capacitance {}
    foreach input $inputs {
        if {[catch {capacitance_summary [dict get $rises $input] [dict get $falls $input]} summary]} {
            error "$where: pin $input: $summary"
        }
        dict set summary states [dict create rise [dict get $rises $input] fall [dict get $falls $input]]
        dict set capacitance $input $summary
    }
    return $capacitance
}

# leakage power from the supply current, where a current below the floor counts as none
proc char::supply_leakage {where label current vdd} {
    variable leakage_floor
    set power [expr {-$current * $vdd}]
    if {abs($power) < $leakage_floor} {
        return 0.0
    }
    if {$power < 0} {
        error "$where: $label: [format %.3g $power] W is negative"
    }
    return $power
}

# internal energy of one input edge: the supply's energy less leakage, and less the
# energy that VPWR puts into the load of each output that rises

proc char::event_energy {supplied leakage switching loads vdd} {
    set energy [expr {$supplied - $leakage}]
    foreach entry $switching {
        if {[dict get $entry rising]} {
            set load [dict get $loads [dict get $entry output]]
            set energy [expr {$energy - $load * $vdd * $vdd}]
        }
    }
    return $energy
}

# tables and figures of one cell at one corner, in Liberty units (ns, pF, pJ, nW)

proc char::tables {plan records} {
    if {[sequential $plan]} {
        return [sequential_tables $plan $records]
    }
    variable settle_share
    variable ramp_share
    variable lead
    variable max_step
    set where [where $plan]
    set cell [dict get $plan cell]
    set vdd [dict get $plan corner vdd]
    set rows [llength [dict get $plan slews]]
    set columns [llength [dict get $plan loads]]

    set leakage {}
    set index 0
    foreach state [dict get $plan leakage] {
        set power [supply_leakage $where [record_label $plan leak $index {}] [lindex [dict get $records leak $index] 0] $vdd]
        lappend leakage [dict create state $state power $power]
        incr index
    }

    set charges {}
    set index 0
    foreach entry [dict get $plan capacitance] {
        lassign [dict get $records cap $index] finish reached rise fall
        set levels [lrange [dict get $records cap $index] 4 end]
        set input [dict get $entry input]
        set side [dict get $entry side]
        foreach output [dict get $cell outputs] {level_first level_second} $levels {
            foreach level [list $level_first $level_second] value {1 0} {
                set expected [expr {[output_value $cell $output [dict merge $side [dict create $input $value]]] * $vdd}]
                if {abs($level - $expected) > $settle_share * $vdd} {
                    error "$where: [record_label $plan cap $index {}]: $output ends at $level V, not settled"
                }
            }
        }
        lappend charges $input $rise $fall
        incr index
    }
    set capacitance [pin_capacitances $where [dict get $cell inputs] $charges $vdd]

    set blocks {}
    set index 0
    foreach block [dict get $plan blocks] {
        set input [dict get $block input]
        set output [dict get $block output]
        set side [dict get $block side]
        set rising_first [expr {[dict get $block sense] eq "positive"}]
        set halves {}
        foreach half {first second} input_rising {1 0} {
            set output_rising [expr {$half eq "first" ? $rising_first : !$rising_first}]
            set switching [switching_outputs $cell $input $side $input_rising]
            set before [leakage_power $leakage [dict merge $side [dict create $input [expr {!$input_rising}]]]]
            set after [leakage_power $leakage [dict merge $side [dict create $input $input_rising]]]
            dict set halves $half [dict create output_rising $output_rising switching $switching \
                first_output [expr {[dict get [lindex $switching 0] output] eq $output}] \
                before $before after $after]
        }
        set table {}
        for {set row 0} {$row < $rows} {incr row} {
            set ramp [expr {[lindex [dict get $plan slews] $row] * 1e-9 / $ramp_share}]
            for {set column 0} {$column < $columns} {incr column} {
                set load [expr {[lindex [dict get $plan loads] $column] * 1e-12}]
                set label [point_label $plan $index $row $column]
                set values [dict get $records arc [list $index $row $column]]
                lassign $values turn finish reached step
                if {$step > $max_step * 1.0001} {
                    error "$where: $label: a time step of $step s is longer than $max_step s"
                }
                set loads [dict create]
                foreach name [dict get $cell outputs] {
                    dict set loads $name [expr {$name eq $output ? $load : 0.0}]
                }
                set point {}
                foreach half {first second} start [list 0.0 $turn] stop [list $turn $finish] \
                    measured [list [lrange $values 4 7] [lrange $values 8 11]] {
                    lassign $measured delay slew charge level
                    set info [dict get $halves $half]
                    set expected [expr {[dict get $info output_rising] * $vdd}]
                    if {abs($level - $expected) > $settle_share * $vdd} {
                        error "$where: $label: $output ends the $half edge at $level V, not settled"
                    }
                    if {$slew <= 0} {
                        error "$where: $label: a transition time of $slew s on the $half edge, which is not positive"
                    }

                    # a ratioed gate under a slow ramp switches before its input reaches the
                    # delay level, so a small negative delay is real (nor2_1 B to Y at 2.5 ns);
                    # a crossing before the input starts to move is a wrong measure
                    if {$delay == 0} {
                        error "$where: $label: a delay of 0 s on the $half edge"
                    }
                    if {$delay <= -$ramp / 2} {
                        error "$where: $label: a delay of $delay s on the $half edge, so the output crossed before its input started to move"
                    }
                    set middle [expr {$start + $lead + $ramp / 2}]
                    set leak [expr {[dict get $info before] * ($middle - $start)
                        + [dict get $info after] * ($stop - $middle)}]
                    set energy [event_energy [expr {-$charge * $vdd}] $leak [dict get $info switching] $loads $vdd]

                    # an edge that switches several outputs keeps its whole energy in the
                    # first of them, in function order, so a power tool counts it once
                    if {![dict get $info first_output]} {
                        set energy 0.0
                    }
                    set edge [expr {[dict get $info output_rising] ? "rise" : "fall"}]
                    dict set point $edge [dict create delay [expr {$delay * 1e9}] \
                        slew [expr {$slew * 1e9}] energy [expr {$energy * 1e12}]]
                }
                dict set table $row $column $point
            }
        }
        lappend blocks [dict merge $block [dict create table $table]]
        incr index
    }

    set groups {}
    foreach arc [arcs $cell] {
        set output [dict get $arc output]
        set input [dict get $arc input]
        set members {}
        foreach block $blocks {
            if {[dict get $block output] eq $output && [dict get $block input] eq $input} {
                lappend members $block
            }
        }
        if {[dict get $arc sense] eq "non_unate"} {
            foreach block $members {
                lappend groups [dict create output $output input $input \
                    sense "[dict get $block sense]_unate" side [dict get $block side] \
                    table [dict get $block table]]
            }
        } else {
            lappend groups [dict create output $output input $input sense [dict get $arc sense] \
                side {} table [slowest $members $rows $columns]]
        }
    }

    set mean [expr {[tcl::mathop::+ {*}[lmap entry $leakage {dict get $entry power}]] / [llength $leakage]}]
    return [dict create leakage [lmap entry $leakage {dict set entry power [expr {[dict get $entry power] * 1e9}]}] \
        cell_leakage [expr {$mean * 1e9}] capacitance $capacitance groups $groups]
}

proc char::leakage_power {leakage state} {
    foreach entry $leakage {
        set match 1
        dict for {pin value} $state {
            if {[dict get $entry state $pin] != $value} {
                set match 0
            }
        }
        if {$match} {
            return [dict get $entry power]
        }
    }
    error "no leakage for state [state_label $state]"
}

# a unate arc switched by several side states takes, at each point and edge, the
# state with the longest delay

proc char::slowest {members rows columns} {
    set table {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            foreach edge {rise fall} {
                set best {}
                foreach block $members {
                    set entry [dict get $block table $row $column $edge]
                    if {$best eq "" || [dict get $entry delay] > [dict get $best delay]} {
                        set best $entry
                    }
                }
                dict set table $row $column $edge $best
            }
        }
    }
    return $table
}
