namespace eval char {
    # index grid of every cell: input slew (ns, 20 to 80 %) by output load (pF)
    variable slews {0.02 0.04472 0.1 0.2236 0.5 1.118 2.5}
    variable loads {0.002 0.004 0.008 0.016 0.032 0.064 0.128}

    # thresholds, as shares of the supply
    variable delay_level 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # the input is a straight ramp from rail to rail, so its slew is this share of it
    variable ramp_share [expr {$slew_high - $slew_low}]

    # transient control (s)
    variable max_step 10e-12
    variable min_step 0.5e-12
    variable lead 20e-12

    # each half of an arc point lasts the lead, the ramp and a margin times the
    # expected span, a span being |delay| plus a count of output transitions; the
    # first point of an arc has no point before it and takes a generous span
    variable span_transitions 3
    variable span_margin 1.25
    variable first_span 5e-9

    # simulator options; the sign-off configuration's [spice] options are the same,
    # so that signoff re-simulates the tables as they were made
    variable spice_options "gmin=1e-15 klu"

    # pin charge runs: input slew (ns) and the time left to settle after each edge (s)
    variable capacitance_slew 0.1
    variable capacitance_window 5e-9
}

proc char::spice_name {pin} {
    return [string tolower $pin]
}

proc char::node {pin} {
    switch -- $pin {
        VPWR - VPB {return vpwr}
        VGND - VNB {return vgnd}
        default {return [spice_name $pin]}
    }
}

proc char::state_label {state} {
    if {[dict size $state] == 0} {
        return "no side input"
    }
    set terms {}
    dict for {pin value} $state {
        lappend terms "$pin=$value"
    }
    return [join $terms " "]
}

# a flip-flop's plan and decks are in sequential.tcl
proc char::sequential {plan} {
    return [expr {[dict exists $plan kind] && [dict get $plan kind] eq "sequential"}]
}

# what the deck will run, in the order of its records

proc char::plan {cell corner args} {
    variable slews
    variable loads
    set grid_slews [expr {[dict exists $args slews] ? [dict get $args slews] : $slews}]
    set grid_loads [expr {[dict exists $args loads] ? [dict get $args loads] : $loads}]
    if {[sequential_cell $cell]} {
        return [sequential_plan $cell $corner $grid_slews $grid_loads]
    }

    set leakage [states [dict get $cell inputs]]

    set capacitance {}
    foreach input [dict get $cell inputs] {
        set others [lsearch -all -inline -not -exact [dict get $cell inputs] $input]
        foreach side [states $others] {
            lappend capacitance [dict create input $input side $side]
        }
    }

    set blocks {}
    foreach arc [arcs $cell] {
        foreach entry [dict get $arc states] {
            lappend blocks [dict create output [dict get $arc output] input [dict get $arc input] \
                side [dict get $entry side] sense [dict get $entry sense]]
        }
    }

    return [dict create cell $cell corner $corner slews $grid_slews loads $grid_loads \
        leakage $leakage capacitance $capacitance blocks $blocks]
}

# a part of a plan is what one deck runs: the leakage states and capacitance runs,
# or some of its arc blocks; records keep the plan's own indices

proc char::whole {plan} {
    if {[sequential $plan]} {
        return [sequential_whole $plan]
    }
    set blocks {}
    for {set index 0} {$index < [llength [dict get $plan blocks]]} {incr index} {
        lappend blocks $index
    }
    return [dict create name whole leakage 1 capacitance 1 blocks $blocks]
}

proc char::parts {plan} {
    if {[sequential $plan]} {
        return [sequential_parts $plan]
    }
    set parts [list [dict create name leakage_capacitance leakage 1 capacitance 1 blocks {}]]
    for {set index 0} {$index < [llength [dict get $plan blocks]]} {incr index} {
        lappend parts [dict create name arc_$index leakage 0 capacitance 0 blocks [list $index]]
    }
    return $parts
}

proc char::pwl_constant {level} {
    return "\[ 0 $level 1 $level \]"
}

proc char::geometric_ratios {values} {
    set ratios {1}
    for {set i 1} {$i < [llength $values]} {incr i} {
        lappend ratios [expr {[lindex $values $i] / [lindex $values [expr {$i - 1}]]}]
    }
    return $ratios
}

proc char::deck {plan netlist models {part {}}} {
    variable ramp_share
    variable delay_level
    variable slew_low
    variable slew_high
    variable max_step
    variable lead
    variable span_margin
    variable first_span
    variable capacitance_slew
    variable capacitance_window

    set cell [dict get $plan cell]
    set corner [dict get $plan corner]
    set name [dict get $cell name]
    set vdd [dict get $corner vdd]
    set middle [expr {$vdd * $delay_level}]
    set low [expr {$vdd * $slew_low}]
    set high [expr {$vdd * $slew_high}]
    set inputs [dict get $cell inputs]
    set outputs [dict get $cell outputs]
    if {$part eq ""} {
        set part [whole $plan]
    }
    if {[sequential $plan]} {
        return [sequential_deck $plan $netlist $models $part]
    }

    set lines {}
    lappend lines "* $name at [dict get $corner name], [dict get $part name]"
    lappend lines ".include $models"
    lappend lines ".include $netlist"
    lappend lines ".temp [dict get $corner temp]"
    # ngspice's default gmin of 1e-12 S would add 3.3 pA to every leakage state, and
    # KLU takes about a third less time a step than its default sparse solver
    lappend lines ".option $char::spice_options"
    lappend lines "vpwr vpwr 0 $vdd"
    lappend lines "vgnd vgnd 0 0"
    foreach input $inputs {
        lappend lines "vpin_[spice_name $input] [spice_name $input] 0 pwl(0 0 1 0)"
    }
    foreach output $outputs {
        lappend lines "cload_[spice_name $output] [spice_name $output] 0 0"
    }
    lappend lines "xdut [lmap port [dict get $cell ports] {node $port}] $name"

    lappend lines ".control"

    # only what the measures read
    set saved [list i(vpwr)]
    foreach pin [concat $inputs $outputs] {
        lappend saved v([spice_name $pin])
    }
    foreach input $inputs {
        lappend saved i(vpin_[spice_name $input])
    }
    lappend lines "save [join $saved]"

    lappend lines "compose slews values [lmap value [dict get $plan slews] {format %.6g [expr {$value * 1e-9}]}]"
    lappend lines "compose loads values [lmap value [dict get $plan loads] {format %.6g [expr {$value * 1e-12}]}]"
    lappend lines "compose sratio values [lmap value [geometric_ratios [dict get $plan slews]] {format %.6g $value}]"
    lappend lines "compose lratio values [lmap value [geometric_ratios [dict get $plan loads]] {format %.6g $value}]"
    set rows [llength [dict get $plan slews]]
    set columns [llength [dict get $plan loads]]

    # leakage in every input state
    set index 0
    foreach state [expr {[dict get $part leakage] ? [dict get $plan leakage] : {}}] {
        dict for {pin value} $state {
            lappend lines "alter @vpin_[spice_name $pin]\[pwl\] = [pwl_constant [expr {$value * $vdd}]]"
        }
        lappend lines "op"
        lappend lines "let leak = i(vpwr)"
        lappend lines "echo \"@leak $index \$&leak\""
        lappend lines "destroy all"
        incr index
    }

    # pin charge over a rising and a falling edge, outputs unloaded
    set ramp [expr {$capacitance_slew * 1e-9 / $ramp_share}]
    set rise_start [format %.6g $lead]
    set rise_end [format %.6g [expr {$lead + $ramp}]]
    set turn [format %.6g [expr {$lead + $ramp + $capacitance_window}]]
    set fall_start [format %.6g [expr {$turn + $lead}]]
    set fall_end [format %.6g [expr {$fall_start + $ramp}]]
    set finish [format %.6g [expr {$turn + $lead + $ramp + $capacitance_window}]]
    set index 0
    foreach entry [expr {[dict get $part capacitance] ? [dict get $plan capacitance] : {}}] {
        set input [dict get $entry input]
        set source vpin_[spice_name $input]
        dict for {pin value} [dict get $entry side] {
            lappend lines "alter @vpin_[spice_name $pin]\[pwl\] = [pwl_constant [expr {$value * $vdd}]]"
        }
        lappend lines "alter @$source\[pwl\] = \[ 0 0 $rise_start 0 $rise_end $vdd $fall_start $vdd $fall_end 0 \]"
        lappend lines "tran $max_step $finish 0 $max_step"
        lappend lines "meas tran qrise integ i($source) from=0 to=$turn"
        lappend lines "meas tran qfall integ i($source) from=$turn to=$finish"
        lappend lines "let reached = time\[length(time) - 1\]"
        set fields "$finish \$&reached \$&qrise \$&qfall"
        foreach output $outputs {
            set node [spice_name $output]
            lappend lines "meas tran first_$node find v($node) at=$turn"
            lappend lines "let second_$node = v($node)\[length(v($node)) - 1\]"
            append fields " \$&first_$node \$&second_$node"
        }
        lappend lines "echo \"@cap $index $fields\""
        lappend lines "destroy all"
        lappend lines "alter @$source\[pwl\] = [pwl_constant 0]"
        incr index
    }

    # arcs: the input rises, then falls, at every grid point, with the other outputs
    # unloaded; a span is estimated from the point before, scaled by the grid ratio
    foreach index [dict get $part blocks] {
        set block [lindex [dict get $plan blocks] $index]
        set input [dict get $block input]
        set output [dict get $block output]
        set source vpin_[spice_name $input]
        set node [spice_name $output]
        set in [spice_name $input]
        set first [expr {[dict get $block sense] eq "positive" ? "rise" : "fall"}]
        set second [expr {$first eq "rise" ? "fall" : "rise"}]
        dict for {pin value} [dict get $block side] {
            lappend lines "alter @vpin_[spice_name $pin]\[pwl\] = [pwl_constant [expr {$value * $vdd}]]"
        }
        lappend lines "set span_first_row = $first_span"
        lappend lines "set span_second_row = $first_span"
        lappend lines "set slew_first_row = $first_span"
        lappend lines "set slew_second_row = $first_span"
        lappend lines "let k = 0"
        lappend lines "while k < $rows"
        lappend lines "  let ramp = slews\[k\] / [format %.6g $ramp_share]"
        lappend lines "  let j = 0"
        lappend lines "  while j < $columns"
        lappend lines "    let c = loads\[j\]"
        lappend lines "    if j = 0"
        lappend lines "      let expect_span_first = \$span_first_row * sratio\[k\]"
        lappend lines "      let expect_span_second = \$span_second_row * sratio\[k\]"
        lappend lines "      let expect_slew_first = \$slew_first_row * sratio\[k\]"
        lappend lines "      let expect_slew_second = \$slew_second_row * sratio\[k\]"
        lappend lines "    else"
        lappend lines "      let expect_span_first = \$span_first_last * lratio\[j\]"
        lappend lines "      let expect_span_second = \$span_second_last * lratio\[j\]"
        lappend lines "      let expect_slew_first = \$slew_first_last * lratio\[j\]"
        lappend lines "      let expect_slew_second = \$slew_second_last * lratio\[j\]"
        lappend lines "    end"
        lappend lines "    let turn = $lead + ramp + $span_margin * expect_span_first"
        lappend lines "    let finish = turn + $lead + ramp + $span_margin * expect_span_second"
        lappend lines "    let a1 = $lead"
        lappend lines "    let a2 = $lead + ramp"
        lappend lines "    let b1 = turn + $lead"
        lappend lines "    let b2 = turn + $lead + ramp"
        lappend lines {*}[step_lines]
        lappend lines "    alter @$source\[pwl\] = \[ 0 0 \$&a1 0 \$&a2 $vdd \$&b1 $vdd \$&b2 0 \]"
        lappend lines "    alter @cload_$node\[capacitance\] = \$&c"
        lappend lines "    tran \$&tstep \$&finish 0 \$&tstep"
        lappend lines "    meas tran delay_first trig v($in) val=$middle rise=1 targ v($node) val=$middle $first=1"
        lappend lines "    meas tran delay_second trig v($in) val=$middle td=\$&turn fall=1 targ v($node) val=$middle td=\$&turn $second=1"
        lappend lines [transition_measure slew_first $node $first 0 $low $high]
        lappend lines [transition_measure slew_second $node $second "\$&turn" $low $high]
        lappend lines "    meas tran charge_first integ i(vpwr) from=0 to=\$&turn"
        lappend lines "    meas tran charge_second integ i(vpwr) from=\$&turn to=\$&finish"
        lappend lines "    meas tran level_first find v($node) at=\$&turn"
        lappend lines "    let level_second = v($node)\[length(v($node)) - 1\]"
        lappend lines "    let reached = time\[length(time) - 1\]"
        lappend lines "    echo \"@arc $index \$&k \$&j \$&turn \$&finish \$&reached \$&tstep \$&delay_first \$&slew_first \$&charge_first \$&level_first \$&delay_second \$&slew_second \$&charge_second \$&level_second\""
        lappend lines {*}[span_update_lines]
        lappend lines "    let j = j + 1"
        lappend lines "  end"
        lappend lines "  let k = k + 1"
        lappend lines "end"
        lappend lines "alter @cload_$node\[capacitance\] = 0"
        lappend lines "alter @$source\[pwl\] = [pwl_constant 0]"
    }

    lappend lines "echo \"@done\""
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# a point steps at a tenth of its ramp and of the slews it expects, within the limits
proc char::step_lines {} {
    variable max_step
    variable min_step
    set lines {}
    lappend lines "    let tstep = $max_step"
    lappend lines "    if tstep > ramp / 10"
    lappend lines "      let tstep = ramp / 10"
    lappend lines "    end"
    lappend lines "    if tstep > expect_slew_first / 10"
    lappend lines "      let tstep = expect_slew_first / 10"
    lappend lines "    end"
    lappend lines "    if tstep > expect_slew_second / 10"
    lappend lines "      let tstep = expect_slew_second / 10"
    lappend lines "    end"
    lappend lines "    if tstep < $min_step"
    lappend lines "      let tstep = $min_step"
    lappend lines "    end"
    return $lines
}

# the spans and slews of a point, which the next point scales for its own
proc char::span_update_lines {} {
    variable span_transitions
    set lines {}
    lappend lines "    let span_first_new = abs(delay_first) + $span_transitions * slew_first"
    lappend lines "    let span_second_new = abs(delay_second) + $span_transitions * slew_second"
    lappend lines "    set span_first_last = \"\$&span_first_new\""
    lappend lines "    set span_second_last = \"\$&span_second_new\""
    lappend lines "    set slew_first_last = \"\$&slew_first\""
    lappend lines "    set slew_second_last = \"\$&slew_second\""
    lappend lines "    destroy all"
    lappend lines "    if j = 0"
    lappend lines "      set span_first_row = \"\$span_first_last\""
    lappend lines "      set span_second_row = \"\$span_second_last\""
    lappend lines "      set slew_first_row = \"\$slew_first_last\""
    lappend lines "      set slew_second_row = \"\$slew_second_last\""
    lappend lines "    end"
    return $lines
}

proc char::transition_measure {name node direction delay low high} {
    if {$direction eq "rise"} {
        return "    meas tran $name trig v($node) val=$low td=$delay rise=1 targ v($node) val=$high td=$delay rise=1"
    }
    return "    meas tran $name trig v($node) val=$high td=$delay fall=1 targ v($node) val=$low td=$delay fall=1"
}
