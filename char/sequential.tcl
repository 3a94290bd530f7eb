namespace eval char {
    # edges that only set a stored state are this fast (ns, 20 to 80 %)
    variable preset_slew 0.02

    # D is long settled this long before the clock edge that captures it (s), and a
    # preset clock pulse is high as long as the second, to let Q settle
    variable settle_time 1e-9
    variable preset_time 0.6e-9

    # a constraint trial that ngspice stops short of its end with too small a time step
    # is run again with the step cut by this factor, up to the count
    variable retry_factor 0.9
    variable retry_count 2

    # leakage is read over the last of two windows after the state is set (s); nodes
    # between two off devices of a clocked inverter settle over milliseconds, and a
    # nanosecond window reads their charging current as leakage, up to a hundred times it
    variable leakage_window 25e-3
    variable leakage_step 1e-4

    # the two leakage windows may differ by this share of the later, or by the floor (A)
    variable leakage_drift 0.02
    variable leakage_drift_floor 1e-14

    # a capture works when Q crosses the delay level no later than this share past the
    # delay with D long settled, and ends within the stored-state share of its rail
    variable degrade_share 0.1
    variable stored_share 0.1

    # bisection stops at this share of the value or the floor, whichever is larger (s)
    variable constraint_share 0.01
    variable constraint_floor 0.5e-12

    # setup and hold are sought within half-ramps of both pins and this reach on
    # either side of the clock edge, a pulse width from zero to the ramp and this reach (s)
    variable constraint_reach 0.5e-9
    variable pulse_reach 1e-9
}

# the constraint grid: the first, middle and last slew of the delay grid
proc char::constraint_rows {slews} {
    set count [llength $slews]
    return [lsort -integer -unique [list 0 [expr {$count / 2}] [expr {$count - 1}]]]
}

proc char::sequential_plan {cell corner slews loads} {
    set ff [dict get $cell ff]
    set clock [dict get $ff clocked_on]
    set data [dict get $ff next_state]
    if {[llength [dict get $cell outputs]] != 1} {
        error "[dict get $cell name]: a flip-flop with [llength [dict get $cell outputs]] outputs, where one is handled"
    }
    set output [lindex [dict get $cell outputs] 0]
    if {[dict get $cell functions $output tree] ne [list var [dict get $ff state]]} {
        error "[dict get $cell name]: $output must be [dict get $ff state]"
    }

    set leakage {}
    foreach clock_value {1 0} {
        foreach data_value {1 0} {
            foreach stored {1 0} {
                lappend leakage [dict create $clock $clock_value $data $data_value $output $stored]
            }
        }
    }

    # side states that leave Q as it is: D with the clock either way, the clock with D at Q
    set capacitance {}
    foreach clock_value {0 1} {
        foreach stored {0 1} {
            lappend capacitance [dict create input $data side [dict create $clock $clock_value $output $stored]]
        }
    }
    foreach stored {0 1} {
        lappend capacitance [dict create input $clock side [dict create $data $stored $output $stored]]
    }

    set clock_power {}
    for {set row 0} {$row < [llength $slews]} {incr row} {
        foreach stored {0 1} {
            lappend clock_power [dict create row $row stored $stored]
        }
    }

    set rows [constraint_rows $slews]
    set constraints {}
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            for {set row 0} {$row < [llength $rows]} {incr row} {
                for {set column 0} {$column < [llength $rows]} {incr column} {
                    # setup captures the edge's new level, hold the level before it
                    set stored [expr {($edge eq "rise") == ($kind eq "setup")}]
                    lappend constraints [dict create kind $kind edge $edge row $row column $column stored $stored]
                }
            }
        }
    }
    foreach kind {high low} {
        for {set row 0} {$row < [llength $rows]} {incr row} {
            foreach stored {1 0} {
                lappend constraints [dict create kind $kind edge "" row $row column $row stored $stored]
            }
        }
    }

    # constraints take the grid's least load, where a push-out of the delay by a share is
    # reached at the longest setup or hold
    return [dict create kind sequential cell $cell corner $corner slews $slews loads $loads \
        clock $clock data $data output $output leakage $leakage capacitance $capacitance \
        clock_power $clock_power constraint_slews [lmap row $rows {lindex $slews $row}] \
        constraint_load [lindex $loads 0] constraints $constraints blocks {}]
}

# parts: leakage and capacitance, the clock's energy, the clock-to-Q grid in two, and
# each kind of constraint

proc char::constraint_group {kind} {
    return [dict get {setup 0 hold 1 high 2 low 2} $kind]
}

proc char::sequential_part {name tags args} {
    set part [dict create name $name tags $tags rows {} constraints {} group -1]
    foreach {key value} $args {
        dict set part $key $value
    }
    return $part
}

# the slow rows have the long windows, so the part that runs them takes fewer rows
proc char::sequential_parts {plan} {
    set count [llength [dict get $plan slews]]
    set split [expr {($count + 1) / 2 + 1}]
    set fast {}
    set slow {}
    for {set row 0} {$row < $count} {incr row} {
        if {$row < $split} {
            lappend fast $row
        } else {
            lappend slow $row
        }
    }
    set parts [list \
        [sequential_part leakage_capacitance {leak cap}] \
        [sequential_part clock_power clock] \
        [sequential_part clock_to_output_fast clkq rows $fast] \
        [sequential_part clock_to_output_slow clkq rows $slow]]
    foreach {name kinds group} {setup setup 0 hold hold 1 pulse_width {high low} 2} {
        set indices {}
        set index 0
        foreach entry [dict get $plan constraints] {
            if {[dict get $entry kind] in $kinds} {
                lappend indices $index
            }
            incr index
        }
        lappend parts [sequential_part $name {reference constraint trial retry} constraints $indices group $group]
    }
    return $parts
}

proc char::sequential_whole {plan} {
    set rows {}
    for {set row 0} {$row < [llength [dict get $plan slews]]} {incr row} {
        lappend rows $row
    }
    set indices {}
    for {set index 0} {$index < [llength [dict get $plan constraints]]} {incr index} {
        lappend indices $index
    }
    return [sequential_part whole {leak cap clock clkq reference constraint trial retry} \
        rows $rows constraints $indices group -1]
}

# work of a part, in arc points: a constraint takes about as long as six
proc char::sequential_work {plan part} {
    set work 0
    foreach tag [dict get $part tags] {
        switch -- $tag {
            leak {incr work [expr {[llength [dict get $plan leakage]] / 2}]}
            cap {incr work [llength [dict get $plan capacitance]]}
            clock {incr work [llength [dict get $plan clock_power]]}
            clkq {incr work [expr {[llength [dict get $part rows]] * [llength [dict get $plan loads]]}]}
            constraint {incr work [expr {6 * [llength [dict get $part constraints]]}]}
        }
    }
    return $work
}

proc char::sequential_runs {part tag index} {
    if {$tag ni [dict get $part tags]} {
        return 0
    }
    switch -- $tag {
        constraint - trial - retry {return [expr {$index in [dict get $part constraints]}]}
        reference {
            set group [dict get $part group]
            return [expr {$group < 0 || $index / 3 == $group}]
        }
    }
    return 1
}

proc char::sequential_shapes {plan} {
    set pin_run [dict create width 8 window 0 key 0]
    return [dict create \
        leak [dict create count [llength [dict get $plan leakage]] width 5 window 0 key 0] \
        cap [dict merge $pin_run [dict create count [llength [dict get $plan capacitance]]]] \
        clock [dict merge $pin_run [dict create count [llength [dict get $plan clock_power]]]] \
        clkq [dict create count 1 width 18 window 5 key 2] \
        reference [dict create count 9 width 18 window 5 key 2] \
        constraint [dict create count [llength [dict get $plan constraints]] width 5 window -1 key 0] \
        trial [dict create count [llength [dict get $plan constraints]] width 8 window 2 key 1] \
        retry [dict create count [llength [dict get $plan constraints]] width 4 window -1 stop 3 key 2]]
}

proc char::constraint_label {plan index} {
    set entry [lindex [dict get $plan constraints] $index]
    set slews [dict get $plan constraint_slews]
    set clock_slew [lindex $slews [dict get $entry row]]
    switch -- [dict get $entry kind] {
        setup - hold {
            return "[dict get $entry kind] of [dict get $plan data] [dict get $entry edge], [dict get $plan clock] slew $clock_slew ns, [dict get $plan data] slew [lindex $slews [dict get $entry column]] ns"
        }
        default {
            return "[dict get $plan clock] [dict get $entry kind] pulse storing [dict get $entry stored], slew $clock_slew ns"
        }
    }
}

proc char::sequential_label {plan tag index fields} {
    switch -- $tag {
        leak - cap {
            return [state_run_label $plan $tag $index]
        }
        clock {
            set entry [lindex [dict get $plan clock_power] $index]
            return "energy of [dict get $plan clock] at slew [lindex [dict get $plan slews] [dict get $entry row]] ns with [dict get $plan output]=[dict get $entry stored]"
        }
        clkq - reference {
            lassign $fields row column
            set slews [expr {$tag eq "clkq" ? [dict get $plan slews] : [dict get $plan constraint_slews]}]
            set loads [expr {$tag eq "clkq" ? [dict get $plan loads] : [list [dict get $plan constraint_load]]}]
            set what [expr {$tag eq "clkq" ? "arc" : "reference"}]
            if {[string is integer -strict $row] && [string is integer -strict $column]
                && $row >= 0 && $row < [llength $slews] && $column >= 0 && $column < [llength $loads]} {
                return "$what [dict get $plan clock] to [dict get $plan output], slew [lindex $slews $row] ns, load [lindex $loads $column] pF"
            }
            return "$what [dict get $plan clock] to [dict get $plan output], an unreadable grid point"
        }
        constraint {
            return [constraint_label $plan $index]
        }
        trial - retry {
            return "[constraint_label $plan $index], trial [lindex $fields 0]"
        }
    }
}

proc char::sequential_missing {plan part records} {
    foreach {tag list} {leak leakage cap capacitance clock clock_power} {
        if {$tag in [dict get $part tags]} {
            for {set index 0} {$index < [llength [dict get $plan $list]]} {incr index} {
                if {![dict exists $records $tag $index]} {
                    return [sequential_label $plan $tag $index {}]
                }
            }
        }
    }
    if {"clkq" in [dict get $part tags]} {
        foreach row [dict get $part rows] {
            for {set column 0} {$column < [llength [dict get $plan loads]]} {incr column} {
                if {![dict exists $records clkq [list 0 $row $column]]} {
                    return [sequential_label $plan clkq 0 [list $row $column]]
                }
            }
        }
    }
    foreach index [dict get $part constraints] {
        if {![dict exists $records constraint $index]} {
            return [constraint_label $plan $index]
        }
        set group [constraint_group [dict get [lindex [dict get $plan constraints] $index] kind]]
        set row [dict get [lindex [dict get $plan constraints] $index] row]
        if {![dict exists $records reference [list [expr {3 * $group + $row}] $row 0]]} {
            return "[constraint_label $plan $index]: its reference"
        }
    }
    return ""
}

# times of the pin charge and clock energy runs, shared by the deck and the tables:
# a preset that stores Q, then the measured pin's two edges

proc char::pin_run_times {plan entry ramp} {
    variable preset_slew
    variable ramp_share
    variable settle_time
    variable lead
    variable capacitance_window
    set fast [expr {$preset_slew * 1e-9 / $ramp_share}]
    set side [dict get $entry side]
    set clock_high [expr {[dict exists $side [dict get $plan clock]] && [dict get $side [dict get $plan clock]]}]
    set preset_end [expr {$lead + $fast + $settle_time}]
    if {!$clock_high} {
        set preset_end [expr {$preset_end + $fast + $settle_time}]
    }
    set start [expr {$preset_end - $lead}]
    set first [expr {$preset_end}]
    set turn [expr {$first + $ramp + $capacitance_window}]
    set second [expr {$turn + $lead}]
    set finish [expr {$second + $ramp + $capacitance_window}]
    return [dict create fast $fast start $start first $first turn $turn second $second finish $finish \
        clock_high $clock_high]
}

proc char::padded {values} {
    return [concat $values [lindex $values end]]
}

proc char::seconds {value} {
    return [format %.6g $value]
}

proc char::pwl {points} {
    return "\[ [join [lmap value $points {seconds $value}]] \]"
}

# a pin charge run: D or the clock toggles from the stored level and back, and Q holds
proc char::pin_run_lines {plan tag index entry ramp} {
    set vdd [dict get $plan corner vdd]
    set clock [spice_name [dict get $plan clock]]
    set data [spice_name [dict get $plan data]]
    set output [spice_name [dict get $plan output]]
    set input [dict get $entry input]
    set source vpin_[spice_name $input]
    set stored [dict get $entry side [dict get $plan output]]
    set times [pin_run_times $plan $entry $ramp]
    dict with times {}
    set level [expr {$stored * $vdd}]
    set other [expr {(1 - $stored) * $vdd}]
    set lead $char::lead
    set settle_time $char::settle_time

    set lines {}
    if {$input eq [dict get $plan clock]} {
        set clock_points [list 0 0 $lead 0 [expr {$lead + $fast}] $vdd [expr {$lead + $fast + $settle_time}] $vdd \
            [expr {$lead + 2 * $fast + $settle_time}] 0 $first 0 [expr {$first + $ramp}] $vdd \
            $second $vdd [expr {$second + $ramp}] 0]
        set data_points [list 0 $level 1 $level]
    } else {
        set clock_points [list 0 0 $lead 0 [expr {$lead + $fast}] $vdd]
        if {!$clock_high} {
            lappend clock_points [expr {$lead + $fast + $settle_time}] $vdd [expr {$lead + 2 * $fast + $settle_time}] 0
        }
        set data_points [list 0 $level $first $level [expr {$first + $ramp}] $other \
            $second $other [expr {$second + $ramp}] $level]
    }
    lappend lines "alter @vpin_$clock\[pwl\] = [pwl $clock_points]"
    lappend lines "alter @vpin_$data\[pwl\] = [pwl $data_points]"
    set step [expr {min($char::max_step, $ramp / 10)}]
    lappend lines "tran [seconds $step] [seconds $finish] 0 [seconds $step]"
    lappend lines "meas tran charge_first integ i($source) from=[seconds $start] to=[seconds $turn]"
    lappend lines "meas tran charge_second integ i($source) from=[seconds $turn] to=[seconds $finish]"
    lappend lines "meas tran supply_first integ i(vpwr) from=[seconds $start] to=[seconds $turn]"
    lappend lines "meas tran supply_second integ i(vpwr) from=[seconds $turn] to=[seconds $finish]"
    lappend lines "meas tran level_first find v($output) at=[seconds $turn]"
    lappend lines "let level_second = v($output)\[length(v($output)) - 1\]"
    lappend lines "let reached = time\[length(time) - 1\]"
    lappend lines "echo \"@$tag $index [seconds $finish] \$&reached \$&charge_first \$&charge_second \$&supply_first \$&supply_second \$&level_first \$&level_second\""
    lappend lines "destroy all"
    return $lines
}

# a leakage state: Q stored by a preset edge, then the clock and D set, and the supply
# current averaged over two windows once all has settled
proc char::leakage_lines {plan index state} {
    variable preset_slew
    variable ramp_share
    variable settle_time
    variable leakage_window
    variable leakage_step
    variable lead
    variable max_step
    set vdd [dict get $plan corner vdd]
    set clock [spice_name [dict get $plan clock]]
    set data [spice_name [dict get $plan data]]
    set output [spice_name [dict get $plan output]]
    set fast [expr {$preset_slew * 1e-9 / $ramp_share}]
    set stored [dict get $state [dict get $plan output]]
    set clock_value [dict get $state [dict get $plan clock]]
    set data_value [dict get $state [dict get $plan data]]

    set clock_points [list 0 0 $lead 0 [expr {$lead + $fast}] $vdd]
    set change [expr {$lead + $fast + $settle_time}]
    if {!$clock_value} {
        lappend clock_points $change $vdd [expr {$change + $fast}] 0
        set change [expr {$change + $fast + $settle_time}]
    }
    set data_points [list 0 [expr {$stored * $vdd}] $change [expr {$stored * $vdd}] \
        [expr {$change + $fast}] [expr {$data_value * $vdd}]]
    set finish [expr {$change + $fast + 4 * $leakage_window}]
    set middle [expr {$finish - $leakage_window}]
    set early [expr {$finish - 2 * $leakage_window}]

    set lines {}
    lappend lines "alter @vpin_$clock\[pwl\] = [pwl $clock_points]"
    lappend lines "alter @vpin_$data\[pwl\] = [pwl $data_points]"
    lappend lines "tran [seconds $max_step] [seconds $finish] 0 [seconds $leakage_step]"
    lappend lines "meas tran current avg i(vpwr) from=[seconds $middle] to=[seconds $finish]"
    lappend lines "meas tran current_early avg i(vpwr) from=[seconds $early] to=[seconds $middle]"
    lappend lines "let level = v($output)\[length(v($output)) - 1\]"
    lappend lines "let reached = time\[length(time) - 1\]"
    lappend lines "echo \"@leak $index [seconds $finish] \$&reached \$&current \$&current_early \$&level\""
    lappend lines "destroy all"
    return $lines
}

# clock-to-Q points over a grid, a control loop as the combinational arcs have: a fast
# preset clock edge stores 0, D rises and settles, the measured clock edge raises Q;
# the clock falls fast, D falls and settles, and the next measured edge lowers Q

proc char::clock_to_output_lines {plan tag group rows slews loads} {
    variable preset_slew
    variable ramp_share
    variable settle_time
    variable lead
    variable span_margin
    variable first_span
    variable delay_level
    variable slew_low
    variable slew_high
    set vdd [dict get $plan corner vdd]
    set middle [expr {$vdd * $delay_level}]
    set low [expr {$vdd * $slew_low}]
    set high [expr {$vdd * $slew_high}]
    set clock [spice_name [dict get $plan clock]]
    set data [spice_name [dict get $plan data]]
    set output [spice_name [dict get $plan output]]
    set fast [seconds [expr {$preset_slew * 1e-9 / $ramp_share}]]
    set settle [seconds $settle_time]

    set lines {}
    # every vector gets one more element than is read, because ngspice makes a vector
    # of one value a scalar that cannot be indexed
    lappend lines "compose point_slews values [padded [lmap value $slews {seconds [expr {$value * 1e-9}]}]]"
    lappend lines "compose point_loads values [padded [lmap value $loads {seconds [expr {$value * 1e-12}]}]]"
    lappend lines "compose point_lratio values [padded [lmap value [geometric_ratios $loads] {format %.6g $value}]]"
    lappend lines "compose point_rows values [padded $rows]"
    foreach vector {reference_delay reference_slew reference_fall_delay reference_fall_slew} {
        lappend lines "compose $vector values [lrepeat [expr {[llength $slews] + 1}] 0]"
    }
    lappend lines "set span_first_row = $first_span"
    lappend lines "set span_second_row = $first_span"
    lappend lines "set slew_first_row = $first_span"
    lappend lines "set slew_second_row = $first_span"
    lappend lines "let r = 0"
    lappend lines "while r < [llength $rows]"
    lappend lines "  let k = point_rows\[r\]"
    lappend lines "  let ramp = point_slews\[k\] / [format %.6g $ramp_share]"
    lappend lines "  let j = 0"
    lappend lines "  while j < [llength $loads]"
    lappend lines "    let c = point_loads\[j\]"
    lappend lines "    if j = 0"
    lappend lines "      let scale = 1"
    lappend lines "      if r > 0"
    lappend lines "        let scale = point_slews\[k\] / previous_slew"
    lappend lines "      end"
    lappend lines "      let expect_span_first = \$span_first_row * scale"
    lappend lines "      let expect_span_second = \$span_second_row * scale"
    lappend lines "      let expect_slew_first = \$slew_first_row * scale"
    lappend lines "      let expect_slew_second = \$slew_second_row * scale"
    lappend lines "    else"
    lappend lines "      let expect_span_first = \$span_first_last * point_lratio\[j\]"
    lappend lines "      let expect_span_second = \$span_second_last * point_lratio\[j\]"
    lappend lines "      let expect_slew_first = \$slew_first_last * point_lratio\[j\]"
    lappend lines "      let expect_slew_second = \$slew_second_last * point_lratio\[j\]"
    lappend lines "    end"
    lappend lines "    let a0 = $lead"
    lappend lines "    let a1 = a0 + $fast + $span_margin * expect_span_second"
    lappend lines "    let d1 = a1 + $fast + $lead"
    lappend lines "    let a2 = d1 + $fast + $settle"
    lappend lines "    let a3 = a2 + ramp"
    lappend lines "    let turn = a3 + $span_margin * expect_span_first"
    lappend lines "    let d2 = turn + $fast + $lead"
    lappend lines "    let b0 = d2 + $fast + $settle"
    lappend lines "    let b1 = b0 + ramp"
    lappend lines "    let finish = b1 + $span_margin * expect_span_second"
    lappend lines "    let a0e = a0 + $fast"
    lappend lines "    let a1e = a1 + $fast"
    lappend lines "    let turne = turn + $fast"
    lappend lines "    let d1e = d1 + $fast"
    lappend lines "    let d2e = d2 + $fast"
    lappend lines "    let from_first = a2 - $lead"
    lappend lines "    let from_second = b0 - $lead"
    lappend lines {*}[step_lines]
    lappend lines "    alter @vpin_$clock\[pwl\] = \[ 0 0 \$&a0 0 \$&a0e $vdd \$&a1 $vdd \$&a1e 0 \$&a2 0 \$&a3 $vdd \$&turn $vdd \$&turne 0 \$&b0 0 \$&b1 $vdd \]"
    lappend lines "    alter @vpin_$data\[pwl\] = \[ 0 0 \$&d1 0 \$&d1e $vdd \$&d2 $vdd \$&d2e 0 \]"
    lappend lines "    alter @cload_$output\[capacitance\] = \$&c"
    lappend lines "    tran \$&tstep \$&finish 0 \$&tstep"
    lappend lines "    meas tran delay_first trig v($clock) val=$middle td=\$&a2 rise=1 targ v($output) val=$middle td=\$&a2 rise=1"
    lappend lines "    meas tran slew_first trig v($output) val=$low td=\$&a2 rise=1 targ v($output) val=$high td=\$&a2 rise=1"
    lappend lines "    meas tran delay_second trig v($clock) val=$middle td=\$&b0 rise=1 targ v($output) val=$middle td=\$&b0 fall=1"
    lappend lines "    meas tran slew_second trig v($output) val=$high td=\$&b0 fall=1 targ v($output) val=$low td=\$&b0 fall=1"
    lappend lines "    meas tran charge_first integ i(vpwr) from=\$&from_first to=\$&turn"
    lappend lines "    meas tran charge_second integ i(vpwr) from=\$&from_second to=\$&finish"
    lappend lines "    meas tran level_before find v($output) at=\$&a2"
    lappend lines "    meas tran level_first find v($output) at=\$&turn"
    lappend lines "    meas tran level_middle find v($output) at=\$&b0"
    lappend lines "    let level_second = v($output)\[length(v($output)) - 1\]"
    lappend lines "    let reached = time\[length(time) - 1\]"
    lappend lines [expr {$group < 0 ? "    let index = 0" : "    let index = [expr {3 * $group}] + k"}]
    lappend lines "    echo \"@$tag \$&index \$&k \$&j \$&a2 \$&turn \$&b0 \$&finish \$&reached \$&tstep \$&level_before \$&delay_first \$&slew_first \$&charge_first \$&level_first \$&level_middle \$&delay_second \$&slew_second \$&charge_second \$&level_second\""
    lappend lines "    let reference_delay\[k\] = delay_first"
    lappend lines "    let reference_slew\[k\] = slew_first"
    lappend lines "    let reference_fall_delay\[k\] = delay_second"
    lappend lines "    let reference_fall_slew\[k\] = slew_second"
    lappend lines {*}[span_update_lines]
    lappend lines "    let j = j + 1"
    lappend lines "  end"
    lappend lines "  let previous_slew = point_slews\[k\]"
    lappend lines "  let r = r + 1"
    lappend lines "end"
    lappend lines "alter @cload_$output\[capacitance\] = 0"
    return $lines
}

# the bracket of a constraint (s): the working end first, then the failing end
proc char::constraint_bracket {plan entry} {
    variable ramp_share
    variable constraint_reach
    variable pulse_reach
    set slews [dict get $plan constraint_slews]
    set clock_ramp [expr {[lindex $slews [dict get $entry row]] * 1e-9 / $ramp_share}]
    set data_ramp [expr {[lindex $slews [dict get $entry column]] * 1e-9 / $ramp_share}]
    if {[dict get $entry kind] in {setup hold}} {
        set reach [expr {$clock_ramp / 2 + $data_ramp / 2 + $constraint_reach}]
        return [list $reach [expr {-$reach}]]
    }
    return [list [expr {$clock_ramp + $pulse_reach}] 0.0]
}

# bisection steps that take the bracket below the floor
proc char::constraint_limit {upper lower} {
    variable constraint_floor
    return [expr {max(0, int(ceil(log(($upper - $lower) / $constraint_floor) / log(2))))}]
}

# a constraint against the clock-to-Q delay with D long settled at its clock slew and
# Q's new level

proc char::constraint_lines {plan index} {
    variable degrade_share
    set entry [lindex [dict get $plan constraints] $index]
    set suffix [expr {[dict get $entry stored] ? "" : "_fall"}]
    set row [dict get $entry row]
    lassign [constraint_bracket $plan $entry] upper lower

    set lines {}
    lappend lines "let reference = reference${suffix}_delay\[$row\]"
    lappend lines "let reference_edge = reference${suffix}_slew\[$row\]"
    lappend lines "let limit_after = [format %.6g [expr {1 + $degrade_share}]] * reference"
    lappend lines "let after = 2 * reference + 3 * reference_edge"
    lappend lines {*}[bisection_lines $index $upper $lower [constraint_limit $upper $lower] [trial_lines $plan $index]]
    return $lines
}

# the trial of a constraint at the vector value: sets works to 1 where the capture works

proc char::trial_lines {plan index} {
    variable preset_slew
    variable ramp_share
    variable settle_time
    variable preset_time
    variable retry_factor
    variable retry_count
    variable lead
    variable max_step
    variable min_step
    variable delay_level
    variable stored_share
    set entry [lindex [dict get $plan constraints] $index]
    set kind [dict get $entry kind]
    set stored [dict get $entry stored]
    set vdd [dict get $plan corner vdd]
    set middle [expr {$vdd * $delay_level}]
    set clock [spice_name [dict get $plan clock]]
    set data [spice_name [dict get $plan data]]
    set output [spice_name [dict get $plan output]]
    set slews [dict get $plan constraint_slews]
    set row [dict get $entry row]
    set clock_ramp [seconds [expr {[lindex $slews $row] * 1e-9 / $ramp_share}]]
    set data_ramp [seconds [expr {[lindex $slews [dict get $entry column]] * 1e-9 / $ramp_share}]]
    set fast [expr {$preset_slew * 1e-9 / $ramp_share}]
    set new [expr {$stored * $vdd}]
    set old [expr {(1 - $stored) * $vdd}]
    set preset_end [seconds [expr {$lead + 2 * $fast + $preset_time}]]
    set preset [list 0 0 $lead 0 [expr {$lead + $fast}] $vdd [expr {$lead + $fast + $preset_time}] $vdd $preset_end 0]
    set preset [join [lmap value $preset {seconds $value}]]
    set fast [seconds $fast]
    set settle [seconds $settle_time]

    set lines {}
    switch -- $kind {
        setup {
            # the clock stays low for the settle time after the preset, so that a short
            # setup is not a short low pulse as well
            lappend lines "  let clock_mid = value + $data_ramp / 2 + $preset_end + $lead"
            lappend lines "  if clock_mid < $clock_ramp / 2 + $preset_end + $settle"
            lappend lines "    let clock_mid = $clock_ramp / 2 + $preset_end + $settle"
            lappend lines "  end"
            lappend lines "  let clock_start = clock_mid - $clock_ramp / 2"
            lappend lines "  let clock_end = clock_start + $clock_ramp"
            lappend lines "  let data_start = clock_mid - value - $data_ramp / 2"
            lappend lines "  let data_end = data_start + $data_ramp"
            lappend lines "  alter @vpin_$clock\[pwl\] = \[ $preset \$&clock_start 0 \$&clock_end $vdd \]"
            lappend lines "  alter @vpin_$data\[pwl\] = \[ 0 $old \$&data_start $old \$&data_end $new \]"
            lappend lines "  let before_time = clock_start"
            set ends {data_end}
        }
        hold {
            lappend lines "  let set_start = $preset_end + $lead"
            lappend lines "  let set_end = set_start + $fast"
            lappend lines "  let clock_mid = $clock_ramp / 2"
            lappend lines "  if clock_mid < $data_ramp / 2 - value"
            lappend lines "    let clock_mid = $data_ramp / 2 - value"
            lappend lines "  end"
            lappend lines "  let clock_mid = clock_mid + set_end + $settle"
            lappend lines "  let clock_start = clock_mid - $clock_ramp / 2"
            lappend lines "  let clock_end = clock_start + $clock_ramp"
            lappend lines "  let data_start = clock_mid + value - $data_ramp / 2"
            lappend lines "  let data_end = data_start + $data_ramp"
            lappend lines "  alter @vpin_$clock\[pwl\] = \[ $preset \$&clock_start 0 \$&clock_end $vdd \]"
            lappend lines "  alter @vpin_$data\[pwl\] = \[ 0 $old \$&set_start $old \$&set_end $new \$&data_start $new \$&data_end $old \]"
            lappend lines "  let before_time = clock_start"
            set ends {data_end}
        }
        high {
            lappend lines "  let set_start = $preset_end + $lead"
            lappend lines "  let set_end = set_start + $fast"
            lappend lines "  let clock_start = set_end + $settle"
            lappend lines "  let clock_mid = clock_start + $clock_ramp / 2"
            lappend lines "  let clock_end = clock_start + value + $clock_ramp"
            lappend lines "  if value > $clock_ramp"
            lappend lines "    let top_start = clock_start + $clock_ramp"
            lappend lines "    let top_end = clock_start + value"
            lappend lines "    alter @vpin_$clock\[pwl\] = \[ $preset \$&clock_start 0 \$&top_start $vdd \$&top_end $vdd \$&clock_end 0 \]"
            lappend lines "  else"
            # a pulse shorter than its ramps is a triangle that stops short of the rail
            lappend lines "    let peak_time = clock_start + (value + $clock_ramp) / 2"
            lappend lines "    let peak = $vdd * (value + $clock_ramp) / (2 * $clock_ramp)"
            lappend lines "    alter @vpin_$clock\[pwl\] = \[ $preset \$&clock_start 0 \$&peak_time \$&peak \$&clock_end 0 \]"
            lappend lines "  end"
            lappend lines "  alter @vpin_$data\[pwl\] = \[ 0 $old \$&set_start $old \$&set_end $new \]"
            lappend lines "  let before_time = clock_start"
            set ends {clock_end}
        }
        low {
            set set_start [seconds [expr {$lead + $fast + $preset_time}]]
            lappend lines "  let set_end = $set_start + $fast"
            lappend lines "  let fall_start = set_end + $settle"
            lappend lines "  let clock_mid = fall_start + value + $clock_ramp / 2"
            lappend lines "  let clock_end = fall_start + value + $clock_ramp"
            lappend lines "  if value > $clock_ramp"
            lappend lines "    let bottom_start = fall_start + $clock_ramp"
            lappend lines "    let bottom_end = fall_start + value"
            lappend lines "    alter @vpin_$clock\[pwl\] = \[ 0 0 $lead 0 [seconds [expr {$lead + $fast}]] $vdd \$&fall_start $vdd \$&bottom_start 0 \$&bottom_end 0 \$&clock_end $vdd \]"
            lappend lines "  else"
            lappend lines "    let trough_time = fall_start + (value + $clock_ramp) / 2"
            lappend lines "    let trough = $vdd * (1 - (value + $clock_ramp) / (2 * $clock_ramp))"
            lappend lines "    alter @vpin_$clock\[pwl\] = \[ 0 0 $lead 0 [seconds [expr {$lead + $fast}]] $vdd \$&fall_start $vdd \$&trough_time \$&trough \$&clock_end $vdd \]"
            lappend lines "  end"
            lappend lines "  alter @vpin_$data\[pwl\] = \[ 0 $old $set_start $old \$&set_end $new \]"
            lappend lines "  let before_time = fall_start"
            set ends {clock_end}
        }
    }
    lappend lines "  let limit_time = clock_mid + limit_after"
    lappend lines "  let finish = limit_time"
    foreach end $ends {
        lappend lines "  if finish < $end"
        lappend lines "    let finish = $end"
        lappend lines "  end"
    }
    lappend lines "  let finish = finish + after"
    set step [expr {min($max_step, $clock_ramp / 10, $data_ramp / 10)}]
    lappend lines "  let tstep = [seconds $step]"
    lappend lines "  if tstep > reference_edge / 10"
    lappend lines "    let tstep = reference_edge / 10"
    lappend lines "  end"
    lappend lines "  if tstep < $min_step"
    lappend lines "    let tstep = $min_step"
    lappend lines "  end"
    lappend lines "  let attempt = 0"
    lappend lines "  while attempt >= 0"
    lappend lines "    tran \$&tstep \$&finish 0 \$&tstep"
    lappend lines "    let reached = time\[length(time) - 1\]"
    # the stop time reaches tran as six digits, so the run may end that much short of finish
    lappend lines "    if reached >= finish * (1 - 1e-5)"
    lappend lines "      let attempt = -1"
    lappend lines "    else"
    lappend lines "      if attempt >= $retry_count"
    lappend lines "        let attempt = -1"
    lappend lines "      else"
    lappend lines "        echo \"@retry $index \$&n \$&tstep \$&finish \$&reached\""
    lappend lines "        let tstep = tstep * $retry_factor"
    lappend lines "        let attempt = attempt + 1"
    lappend lines "        destroy all"
    lappend lines "      end"
    lappend lines "    end"
    lappend lines "  end"
    lappend lines "  meas tran output_before find v($output) at=\$&before_time"
    lappend lines "  meas tran output_limit find v($output) at=\$&limit_time"
    lappend lines "  let output_end = v($output)\[length(v($output)) - 1\]"
    lappend lines "  let works = 0"
    if {$stored} {
        lappend lines "  if output_limit > $middle"
        lappend lines "    if output_end > [expr {$vdd * (1 - $stored_share)}]"
    } else {
        lappend lines "  if output_limit < $middle"
        lappend lines "    if output_end < [expr {$vdd * $stored_share}]"
    }
    lappend lines "      let works = 1"
    lappend lines "    end"
    lappend lines "  end"
    return $lines
}

# a bisection in one control loop: every trial halves the bracket until it is within
# the tolerance of its working end; the trial's lines set works, finish, reached and the
# output's levels from the vector value. The ends of the bracket are never tried, so a
# value that is no trial's lies at an end, and fails.

proc char::bisection_lines {index upper lower limit trial} {
    variable constraint_share
    variable constraint_floor
    set lines {}
    lappend lines "let upper_bound = [seconds $upper]"
    lappend lines "let lower_bound = [seconds $lower]"
    lappend lines "let n = 0"
    lappend lines "while n < $limit"
    lappend lines "  let value = (lower_bound + upper_bound) / 2"
    lappend lines {*}$trial
    lappend lines "  echo \"@trial $index \$&n \$&value \$&finish \$&reached \$&output_before \$&output_limit \$&output_end \$&works\""
    lappend lines "  if works = 1"
    lappend lines "    let upper_bound = value"
    lappend lines "  else"
    lappend lines "    let lower_bound = value"
    lappend lines "  end"
    lappend lines "  let n = n + 1"
    lappend lines "  let tolerance = [format %.6g $constraint_share] * abs(upper_bound)"
    lappend lines "  if tolerance < $constraint_floor"
    lappend lines "    let tolerance = $constraint_floor"
    lappend lines "  end"
    lappend lines "  let ended = 0"
    lappend lines "  if upper_bound - lower_bound <= tolerance"
    lappend lines "    let ended = 1"
    lappend lines "  end"
    lappend lines "  set ended = \"\$&ended\""
    lappend lines "  destroy all"
    lappend lines "  if \$ended = 1"
    lappend lines "    break"
    lappend lines "  end"
    lappend lines "end"
    lappend lines "echo \"@constraint $index \$&n $limit \$&lower_bound \$&upper_bound \$&reference\""
    return $lines
}

# the deck of one part of a sequential cell

proc char::sequential_deck {plan netlist models part} {
    variable capacitance_slew
    variable ramp_share
    set cell [dict get $plan cell]
    set corner [dict get $plan corner]
    set name [dict get $cell name]
    set vdd [dict get $corner vdd]
    set tags [dict get $part tags]

    set lines {}
    lappend lines "* $name at [dict get $corner name], [dict get $part name]"
    lappend lines ".include $models"
    lappend lines ".include $netlist"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option $char::spice_options"
    lappend lines "vpwr vpwr 0 $vdd"
    lappend lines "vgnd vgnd 0 0"
    foreach input [dict get $cell inputs] {
        lappend lines "vpin_[spice_name $input] [spice_name $input] 0 pwl(0 0 1 0)"
    }
    foreach output [dict get $cell outputs] {
        lappend lines "cload_[spice_name $output] [spice_name $output] 0 0"
    }
    lappend lines "xdut [lmap port [dict get $cell ports] {node $port}] $name"
    lappend lines ".control"
    set saved [list i(vpwr)]
    foreach pin [concat [dict get $cell inputs] [dict get $cell outputs]] {
        lappend saved v([spice_name $pin])
    }
    foreach input [dict get $cell inputs] {
        lappend saved i(vpin_[spice_name $input])
    }
    lappend lines "save [join $saved]"

    # leakage in every stored state
    if {"leak" in $tags} {
        set index 0
        foreach state [dict get $plan leakage] {
            lappend lines {*}[leakage_lines $plan $index $state]
            incr index
        }
    }

    # pin charge, outputs unloaded
    if {"cap" in $tags} {
        set ramp [expr {$capacitance_slew * 1e-9 / $ramp_share}]
        set index 0
        foreach entry [dict get $plan capacitance] {
            lappend lines {*}[pin_run_lines $plan cap $index $entry $ramp]
            incr index
        }
    }

    # the clock's edges that leave Q as it is, at every slew
    if {"clock" in $tags} {
        set index 0
        foreach entry [dict get $plan clock_power] {
            set stored [dict get $entry stored]
            set run [dict create input [dict get $plan clock] \
                side [dict create [dict get $plan data] $stored [dict get $plan output] $stored]]
            set ramp [expr {[lindex [dict get $plan slews] [dict get $entry row]] * 1e-9 / $ramp_share}]
            lappend lines {*}[pin_run_lines $plan clock $index $run $ramp]
            incr index
        }
    }

    # clock to Q over the delay grid
    if {"clkq" in $tags} {
        lappend lines {*}[clock_to_output_lines $plan clkq -1 [dict get $part rows] \
            [dict get $plan slews] [dict get $plan loads]]
    }

    # constraints, each against the clock-to-Q delay with D long settled at its clock slew
    if {"constraint" in $tags} {
        set groups [expr {[dict get $part group] < 0 ? {0 1 2} : [dict get $part group]}]
        set rows {}
        for {set row 0} {$row < [llength [dict get $plan constraint_slews]]} {incr row} {
            lappend rows $row
        }
        foreach group $groups {
            lappend lines {*}[clock_to_output_lines $plan reference $group $rows \
                [dict get $plan constraint_slews] [list [dict get $plan constraint_load]]]
            lappend lines "alter @cload_[spice_name [dict get $plan output]]\[capacitance\] = [format %.6g [expr {[dict get $plan constraint_load] * 1e-12}]]"
            foreach index [dict get $part constraints] {
                if {[constraint_group [dict get [lindex [dict get $plan constraints] $index] kind]] == $group} {
                    lappend lines {*}[constraint_lines $plan $index]
                }
            }
            lappend lines "alter @cload_[spice_name [dict get $plan output]]\[capacitance\] = 0"
        }
    }

    lappend lines "echo \"@done\""
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# tables and figures of a flip-flop at one corner, in Liberty units (ns, pF, pJ, nW)

proc char::settled {where label pin level expected vdd} {
    variable settle_share
    if {abs($level - $expected * $vdd) > $settle_share * $vdd} {
        error "$where: $label: $pin ends at $level V, not settled at $expected"
    }
}

proc char::sequential_leakage {plan records} {
    variable leakage_drift
    variable leakage_drift_floor
    set where [where $plan]
    set vdd [dict get $plan corner vdd]
    set leakage {}
    set index 0
    foreach state [dict get $plan leakage] {
        set label [sequential_label $plan leak $index {}]
        lassign [dict get $records leak $index] finish reached current early level
        settled $where $label [dict get $plan output] $level [dict get $state [dict get $plan output]] $vdd
        if {abs($current - $early) > max($leakage_drift * abs($current), $leakage_drift_floor)} {
            error "$where: $label: the supply current moves from $early A to $current A, not settled"
        }
        lappend leakage [dict create state $state power [supply_leakage $where $label $current $vdd]]
        incr index
    }
    return $leakage
}

# energy of one edge: the supply's less leakage before and after the edge's middle
proc char::edge_energy {supply vdd before after start middle stop} {
    return [expr {-$supply * $vdd - $before * ($middle - $start) - $after * ($stop - $middle)}]
}

proc char::greater {first second} {
    return [expr {$second > $first ? $second : $first}]
}

proc char::sequential_tables {plan records} {
    variable ramp_share
    variable settle_time
    variable stored_share
    set where [where $plan]
    set vdd [dict get $plan corner vdd]
    set clock [dict get $plan clock]
    set data [dict get $plan data]
    set output [dict get $plan output]
    set slews [dict get $plan slews]
    set loads [dict get $plan loads]

    set leakage [sequential_leakage $plan $records]

    # pin capacitance, in states that hold Q
    set charges {}
    set index 0
    foreach entry [dict get $plan capacitance] {
        set label [sequential_label $plan cap $index {}]
        lassign [dict get $records cap $index] finish reached first second supply_first supply_second level_first level_second
        set stored [dict get $entry side $output]
        settled $where $label $output $level_first $stored $vdd
        settled $where $label $output $level_second $stored $vdd
        set input [dict get $entry input]
        set rising_first [expr {$input eq $clock || !$stored}]
        set rise [expr {$rising_first ? $first : $second}]
        set fall [expr {$rising_first ? $second : $first}]
        lappend charges $input $rise $fall
        incr index
    }
    set capacitance [pin_capacitances $where [list $clock $data] $charges $vdd]

    # the clock's energy per edge, the greater of the two stored states
    set clock_power {}
    set index 0
    foreach entry [dict get $plan clock_power] {
        set label [sequential_label $plan clock $index {}]
        lassign [dict get $records clock $index] finish reached first second supply_first supply_second level_first level_second
        set stored [dict get $entry stored]
        settled $where $label $output $level_first $stored $vdd
        settled $where $label $output $level_second $stored $vdd
        set row [dict get $entry row]
        set ramp [expr {[lindex $slews $row] * 1e-9 / $ramp_share}]
        set run [dict create input $clock side [dict create $data $stored $output $stored]]
        set times [pin_run_times $plan $run $ramp]
        set low [leakage_power $leakage [dict create $clock 0 $data $stored $output $stored]]
        set high [leakage_power $leakage [dict create $clock 1 $data $stored $output $stored]]
        set rise [edge_energy $supply_first $vdd $low $high [dict get $times start] \
            [expr {[dict get $times first] + $ramp / 2}] [dict get $times turn]]
        set fall [edge_energy $supply_second $vdd $high $low [dict get $times turn] \
            [expr {[dict get $times second] + $ramp / 2}] [dict get $times finish]]
        foreach edge {rise fall} {
            set value [expr {[set $edge] * 1e12}]
            if {[dict exists $clock_power $row $edge]} {
                set value [greater [dict get $clock_power $row $edge] $value]
            }
            dict set clock_power $row $edge $value
        }
        incr index
    }

    # clock to Q
    set table {}
    for {set row 0} {$row < [llength $slews]} {incr row} {
        set ramp [expr {[lindex $slews $row] * 1e-9 / $ramp_share}]
        for {set column 0} {$column < [llength $loads]} {incr column} {
            set load [expr {[lindex $loads $column] * 1e-12}]
            set values [dict get $records clkq [list 0 $row $column]]
            set label [sequential_label $plan clkq 0 [list $row $column]]
            dict set table $row $column [clock_to_output_point $plan $label $leakage $ramp $load $values]
        }
    }

    # references against the clock-to-Q grid at the same slew and load
    set references {}
    dict for {key values} [dict get $records reference] {
        lassign $key index row
        set label [sequential_label $plan reference $index [list $row 0]]
        set ramp [expr {[lindex [dict get $plan constraint_slews] $row] * 1e-9 / $ramp_share}]
        set point [clock_to_output_point $plan $label $leakage $ramp \
            [expr {[dict get $plan constraint_load] * 1e-12}] $values]
        set grid_row [lsearch -exact $slews [lindex [dict get $plan constraint_slews] $row]]
        foreach edge {rise fall} {
            set reference [dict get $point $edge delay]
            set grid [dict get $table $grid_row 0 $edge delay]
            if {abs($reference - $grid) > 0.01 * $grid} {
                error [format "%s: %s: the %s delay of %.4g ns differs from the grid's %.4g ns by more than 1 %%" \
                    $where $label $edge $reference $grid]
            }
        }
    }

    # every trial starts from Q's old level, set by its preset
    dict for {key values} [dict get $records trial] {
        lassign $key index
        lassign $values value finish reached before
        set old [expr {![dict get [lindex [dict get $plan constraints] $index] stored]}]
        if {abs($before - $old * $vdd) > $stored_share * $vdd} {
            error "$where: [sequential_label $plan trial $index [lrange $key 1 end]]: $output is at $before V before the clock edge, not at $old"
        }
    }

    # constraints
    set constraints {}
    set trials 0
    set index 0
    foreach entry [dict get $plan constraints] {
        set label [constraint_label $plan $index]
        set value [constraint_value $plan $index [dict get $records constraint $index]]
        lassign [dict get $records constraint $index] count
        incr trials $count
        set kind [dict get $entry kind]
        set row [dict get $entry row]
        switch -- $kind {
            setup - hold {
                dict set constraints $kind [dict get $entry edge] $row [dict get $entry column] $value
            }
            default {
                set edge [expr {$kind eq "high" ? "rise" : "fall"}]
                if {[dict exists $constraints pulse $edge $row]} {
                    set value [greater [dict get $constraints pulse $edge $row] $value]
                }
                dict set constraints pulse $edge $row $value
            }
        }
        incr index
    }

    # the clock-to-Q grid and the references take D as settled by the settle time, so
    # a setup of half of it with a fast D edge means that they were not
    foreach edge {rise fall} {
        set value [dict get $constraints setup $edge 0 0]
        if {$value * 1e-9 > $settle_time / 2} {
            error "$where: a setup of $value ns with a fast $data edge, more than half the settle time of [expr {$settle_time * 1e9}] ns"
        }
    }

    set mean [expr {[tcl::mathop::+ {*}[lmap entry $leakage {dict get $entry power}]] / [llength $leakage]}]
    return [dict create leakage [lmap entry $leakage {dict set entry power [expr {[dict get $entry power] * 1e9}]}] \
        cell_leakage [expr {$mean * 1e9}] capacitance $capacitance clock_power $clock_power \
        clock_to_output $table constraints $constraints constraint_slews [dict get $plan constraint_slews] \
        trials $trials]
}

proc char::clock_to_output_point {plan label leakage ramp load values} {
    variable max_step
    variable lead
    set where [where $plan]
    set vdd [dict get $plan corner vdd]
    set clock [dict get $plan clock]
    set data [dict get $plan data]
    set output [dict get $plan output]
    lassign $values first turn second finish reached step level_before delay_first slew_first charge_first \
        level_first level_middle delay_second slew_second charge_second level_second
    if {$step > $max_step * 1.0001} {
        error "$where: $label: a time step of $step s is longer than $max_step s"
    }
    settled $where $label $output $level_before 0 $vdd
    settled $where $label $output $level_first 1 $vdd
    settled $where $label $output $level_middle 1 $vdd
    settled $where $label $output $level_second 0 $vdd
    set point {}
    foreach edge {rise fall} delay [list $delay_first $delay_second] slew [list $slew_first $slew_second] \
        charge [list $charge_first $charge_second] start [list $first $second] stop [list $turn $finish] {
        if {$delay <= 0} {
            error "$where: $label: a $edge delay of $delay s, which is not positive"
        }
        if {$slew <= 0} {
            error "$where: $label: a $edge transition time of $slew s, which is not positive"
        }
        set stored [expr {$edge eq "rise"}]
        set before [leakage_power $leakage [dict create $clock 0 $data $stored $output [expr {!$stored}]]]
        set after [leakage_power $leakage [dict create $clock 1 $data $stored $output $stored]]
        set energy [edge_energy $charge $vdd $before $after [expr {$start - $lead}] [expr {$start + $ramp / 2}] $stop]
        if {$stored} {
            set energy [expr {$energy - $load * $vdd * $vdd}]
        }
        dict set point $edge [dict create delay [expr {$delay * 1e9}] slew [expr {$slew * 1e9}] energy [expr {$energy * 1e12}]]
    }
    return $point
}

# the value of a constraint that converged (ns): the working end of its last bracket
proc char::constraint_value {plan index values} {
    variable constraint_share
    variable constraint_floor
    set where [where $plan]
    set label [constraint_label $plan $index]
    lassign $values count limit lower upper reference
    set entry [lindex [dict get $plan constraints] $index]
    lassign [constraint_bracket $plan $entry] first_upper first_lower
    if {$reference <= 0} {
        error "$where: $label: a reference delay of $reference s, which is not positive"
    }
    # the bounds come as six digits, so the width is allowed that rounding
    set tolerance [expr {max($constraint_share * abs($upper), $constraint_floor)}]
    set rounding [expr {1e-5 * (abs($upper) + abs($lower))}]
    if {$count > $limit || $upper - $lower > $tolerance + $rounding || $upper < $lower} {
        error "$where: $label: did not converge within $limit steps, from $lower to $upper s after $count"
    }
    if {$upper >= $first_upper - 1e-5 * abs($first_upper)} {
        error "$where: $label: no trial worked, so it lies at the working end of its bracket, [expr {$first_upper * 1e9}] ns"
    }
    if {$lower <= $first_lower + 1e-5 * abs($first_lower)} {
        error "$where: $label: no trial failed, so it lies at the failing end of its bracket, [expr {$first_lower * 1e9}] ns"
    }
    return [expr {$upper * 1e9}]
}

# Liberty of a flip-flop, with the groups and attribute names of the kit's dfxtp cells

proc char::sequential_templates {slews} {
    set constraint_slews [lmap row [constraint_rows $slews] {lindex $slews $row}]
    set count [llength $constraint_slews]
    set out {}
    lappend out "    lu_table_template (\"constraint_${count}_${count}\") \{"
    lappend out "        variable_1 : related_pin_transition;"
    lappend out "        variable_2 : constrained_pin_transition;"
    lappend out "        index_1 ([quoted_list $constraint_slews]);"
    lappend out "        index_2 ([quoted_list $constraint_slews]);"
    lappend out "    \}"
    lappend out "    lu_table_template (\"pulse_width_$count\") \{"
    lappend out "        variable_1 : related_pin_transition;"
    lappend out "        index_1 ([quoted_list $constraint_slews]);"
    lappend out "    \}"
    lappend out "    power_lut_template (\"energy_[llength $slews]\") \{"
    lappend out "        variable_1 : input_transition_time;"
    lappend out "        index_1 ([quoted_list $slews]);"
    lappend out "    \}"
    return $out
}

proc char::sequential_pins {cell result slews loads} {
    set ff [dict get $cell ff]
    set clock [dict get $ff clocked_on]
    set data [dict get $ff next_state]
    set output [lindex [dict get $cell outputs] 0]
    set slowest [lindex $slews end]
    set rows [llength $slews]
    set columns [llength $loads]
    set constraint_slews [dict get $result constraint_slews]
    set count [llength $constraint_slews]
    set indent "                "

    set out {}
    lappend out "        pin (\"$clock\") \{"
    lappend out "            direction : \"input\";"
    lappend out "            clock : true;"
    lappend out {*}[pin_capacitance_lines [dict get $result capacitance $clock] $slowest]
    lappend out "            internal_power () \{"
    foreach edge {rise fall} {
        lappend out "                ${edge}_power (\"energy_$rows\") \{"
        lappend out "                    index_1 ([quoted_list $slews]);"
        set values {}
        for {set row 0} {$row < $rows} {incr row} {
            lappend values [dict get $result clock_power $row $edge]
        }
        lappend out "                    values ([quoted_list $values]);"
        lappend out "                \}"
    }
    lappend out "            \}"
    lappend out "            timing () \{"
    lappend out "                related_pin : \"$clock\";"
    lappend out "                timing_type : \"min_pulse_width\";"
    foreach kind {rise_constraint fall_constraint} edge {rise fall} {
        lappend out "                $kind (\"pulse_width_$count\") \{"
        lappend out "                    index_1 ([quoted_list $constraint_slews]);"
        set values {}
        for {set row 0} {$row < $count} {incr row} {
            lappend values [dict get $result constraints pulse $edge $row]
        }
        lappend out "                    values ([quoted_list $values]);"
        lappend out "                \}"
    }
    lappend out "            \}"
    lappend out "        \}"

    lappend out "        pin (\"$data\") \{"
    lappend out "            direction : \"input\";"
    lappend out {*}[pin_capacitance_lines [dict get $result capacitance $data] $slowest]
    foreach kind {setup hold} {
        lappend out "            timing () \{"
        lappend out "                related_pin : \"$clock\";"
        lappend out "                timing_type : \"${kind}_rising\";"
        foreach edge {rise fall} {
            lappend out "                ${edge}_constraint (\"constraint_${count}_${count}\") \{"
            set values {}
            for {set row 0} {$row < $count} {incr row} {
                set line {}
                for {set column 0} {$column < $count} {incr column} {
                    lappend line [dict get $result constraints $kind $edge $row $column]
                }
                lappend values $line
            }
            lappend out [table_lines $indent $constraint_slews $constraint_slews $values]
            lappend out "                \}"
        }
        lappend out "            \}"
    }
    lappend out "        \}"

    set template "delay_${rows}_${columns}"
    set table [dict get $result clock_to_output]
    lappend out "        pin (\"$output\") \{"
    lappend out "            direction : \"output\";"
    lappend out "            function : \"[dict get $ff state]\";"
    lappend out "            max_capacitance : [number [lindex $loads end]];"
    lappend out "            power_down_function : \"(!VPWR + VGND)\";"
    lappend out "            related_ground_pin : \"VGND\";"
    lappend out "            related_power_pin : \"VPWR\";"
    lappend out "            timing () \{"
    lappend out "                related_pin : \"$clock\";"
    lappend out "                timing_sense : \"non_unate\";"
    lappend out "                timing_type : \"rising_edge\";"
    foreach {kind edge field} {cell_rise rise delay rise_transition rise slew cell_fall fall delay fall_transition fall slew} {
        lappend out "                $kind (\"$template\") \{"
        lappend out [table_lines $indent $slews $loads [table_values $table $rows $columns $edge $field]]
        lappend out "                \}"
    }
    lappend out "            \}"
    lappend out "            internal_power () \{"
    lappend out "                related_pin : \"$clock\";"
    foreach {kind edge} {rise_power rise fall_power fall} {
        lappend out "                $kind (\"energy_${rows}_${columns}\") \{"
        lappend out [table_lines $indent $slews $loads [table_values $table $rows $columns $edge energy]]
        lappend out "                \}"
    }
    lappend out "            \}"
    lappend out "        \}"
    return $out
}
