package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source char/verilog.tcl
set cases tests/cases/flip_flop
set work build/tests/verilog
file delete -force $work
file mkdir $work
set defaults $char::sources

# tests/cases/flip_flop/lib holds inv_1 and a made-up dfxtp_1 whose tables are linear in each
# index, so that a value at any point inside them is known by hand

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# writes one model from a Liberty, after an edit of its text, and returns the model
proc model {name {map {}} {function ""} {liberty tests/cases/flip_flop/lib/ivhalf__tt_025C_3v30.lib}} {
    global cases work defaults
    set folder [file join $work $name]
    file delete -force $folder
    write_text $folder/ivhalf.lib [string map $map [read_text $liberty]]
    set char::sources $defaults
    dict set char::sources netlist $cases/extracted/{cell}.spice
    dict set char::sources function [expr {$function eq "" ? "$cases/func/{cell}.func" : $function}]
    char::write_verilog $folder/ivhalf.lib $folder ivhalf__dfxtp_1
    return [read_text $folder/ivhalf__dfxtp_1.v]
}

proc specify_line {text kind} {
    foreach line [split $text \n] {
        if {[string first $kind [string trim $line]] == 0} {
            return [string trim $line]
        }
    }
    error "no line $kind"
}

proc point_slew {text} {
    regexp {input slew ([0-9.]+) ns} $text -> slew
    return $slew
}

# the D pin's setup group with its rise and fall constraint names exchanged
proc swapped_setup {} {
    set text [read_text tests/cases/flip_flop/lib/ivhalf__tt_025C_3v30.lib]
    set start [string first {timing_type : "setup_rising";} $text]
    set end [string first {timing_type : "hold_rising";} $text]
    set part [string map {rise_constraint fall_constraint fall_constraint rise_constraint} [string range $text $start $end]]
    return [string replace $text $start $end $part]
}

# model

test verilog-ff-delays {CLK to Q delays are the linear tables at the stated FO4 point} -body {
    set text [model delays]
    set slew [point_slew $text]
    regexp {load ([0-9.]+) pF} $text -> load
    set rise [format %.3f [expr {0.40 + 0.3 * $slew + 4.0 * $load}]]
    set fall [format %.3f [expr {0.45 + 0.25 * $slew + 3.5 * $load}]]
    expr {[specify_line $text "(posedge CLK"] eq "(posedge CLK => (Q +: D)) = ($rise, $fall);"}
} -result 1

test verilog-ff-setuphold-worst {setup is D rising's and hold D falling's, each the larger at the point} -body {
    set text [model setuphold]
    set slew [point_slew $text]
    set setup [format %.3f [expr {0.10 + 0.3 * $slew}]]
    set hold [format %.3f [expr {0.01 + 0.05 * $slew}]]
    expr {[specify_line $text {$setuphold}] eq "\$setuphold(posedge CLK, D, $setup, $hold, notifier);"}
} -result 1

test verilog-ff-setuphold-swapped {with D rising and falling exchanged, setup and hold keep the larger values} -body {
    write_text $work/inputs/swapped.lib [swapped_setup]
    set first [specify_line [model straight] {$setuphold}]
    set second [specify_line [model swapped {} "" $work/inputs/swapped.lib] {$setuphold}]
    list [expr {$first eq $second}] [string match {*swapped*} $second]
} -result {1 0}

test verilog-ff-widths {the pulse widths are min_pulse_width's rise (high) and fall (low) constraints at the point} -body {
    set text [model widths]
    set slew [point_slew $text]
    list [expr {[specify_line $text {$width(posedge}] eq "\$width(posedge CLK, [format %.3f [expr {0.30 + 0.2 * $slew}]], 0, notifier);"}] \
        [expr {[specify_line $text {$width(negedge}] eq "\$width(negedge CLK, [format %.3f [expr {0.35 + 0.1 * $slew}]], 0, notifier);"}]
} -result {1 1}

test verilog-ff-states-the-point {the model says at which slews the constraints are read} -body {
    set text [model point]
    regexp -line {^// setup, hold and pulse widths at CLK and D slews of ([0-9.]+) ns} $text -> slew
    expr {$slew eq [point_slew $text]}
} -result 1

test verilog-ff-kit-fixture {the kit's dfxtp_1 gives its own tables at the FO4 point of the kit's inv_1} -setup {
    set reference $char::reference_cell
    set char::reference_cell sky130_fd_sc_hd__inv_1
} -body {
    global cases
    set folder $work/kit
    file delete -force $folder
    write_text $folder/sky130_fd_sc_hd__dfxtp_1.spice [string map {ivhalf__dfxtp_1 sky130_fd_sc_hd__dfxtp_1} \
        [read_text $cases/extracted/ivhalf__dfxtp_1.spice]]
    write_text $folder/sky130_fd_sc_hd__dfxtp_1.func [read_text $cases/func/ivhalf__dfxtp_1.func]
    set char::sources [dict create netlist $folder/{cell}.spice function $folder/{cell}.func]
    char::write_verilog tests/fixtures/verilog/kit_dfxtp_1.lib $folder sky130_fd_sc_hd__dfxtp_1
    set text [read_text $folder/sky130_fd_sc_hd__dfxtp_1.v]
    set slew [point_slew $text]

    # the kit's constraint grid is 0.01, 0.5 and 1.5 ns on both pins, and its pulse widths are
    # one row; the point lies between the first two slews
    set share [expr {($slew - 0.01) / (0.5 - 0.01)}]
    proc corner_mix {v00 v01 v10 v11 share} {
        expr {(1 - $share) * (1 - $share) * $v00 + (1 - $share) * $share * ($v01 + $v10) + $share * $share * $v11}
    }
    set setup [expr {max([corner_mix 0.0508281 0.1649557 -0.0181335 0.0837871 $share],
        [corner_mix 0.1033184 0.3187643 -0.0108092 0.1997539 $share])}]
    set hold [expr {max([corner_mix -0.0285176 -0.1316588 0.0355612 -0.0602559 $share],
        [corner_mix -0.0468281 -0.2512878 0.0636374 -0.1408223 $share])}]
    set high [expr {0.1686861 + $share * (0.8333333 - 0.1686861)}]
    set low [expr {0.2082325 + $share * (0.8333333 - 0.2082325)}]
    list [expr {[specify_line $text {$setuphold}] eq [format {$setuphold(posedge CLK, D, %.3f, %.3f, notifier);} $setup $hold]}] \
        [expr {[specify_line $text {$width(posedge}] eq [format {$width(posedge CLK, %.3f, 0, notifier);} $high]}] \
        [expr {[specify_line $text {$width(negedge}] eq [format {$width(negedge CLK, %.3f, 0, notifier);} $low]}]
} -cleanup {
    set char::reference_cell $reference
} -result {1 1 1}

# inputs that must fail

test verilog-ff-no-setup {a Liberty without setup_rising fails} -body {
    model no_setup {setup_rising setup_falling}
} -returnCodes error -result {ivhalf__dfxtp_1: 0 setup_rising groups on D, expected one}

test verilog-ff-no-hold {a Liberty without hold_rising fails} -body {
    model no_hold {hold_rising hold_falling}
} -returnCodes error -result {ivhalf__dfxtp_1: 0 hold_rising groups on D, expected one}

test verilog-ff-no-pulse-width {a Liberty without min_pulse_width fails} -body {
    model no_width {min_pulse_width minimum_period}
} -returnCodes error -result {ivhalf__dfxtp_1: 0 min_pulse_width groups on CLK, expected one}

test verilog-ff-no-low-width {a min_pulse_width without its fall_constraint (CLK low) fails} -body {
    set text [read_text tests/cases/flip_flop/lib/ivhalf__tt_025C_3v30.lib]
    set at [string first {timing_type : "min_pulse_width";} $text]
    set at [string first fall_constraint $text $at]
    write_text $work/inputs/no_low.lib [string replace $text $at $at+14 other_constraint]
    model no_low {} "" $work/inputs/no_low.lib
} -returnCodes error -result {ivhalf__dfxtp_1: the min_pulse_width group on CLK has no fall_constraint}

test verilog-ff-no-arc {a Liberty without the rising_edge arc of Q fails} -body {
    model no_arc {rising_edge falling_edge}
} -returnCodes error -result {ivhalf__dfxtp_1: 0 rising_edge arcs from CLK to Q, expected one}

test verilog-ff-garbled-constraint {a constraint entry that is not a number fails} -body {
    model garbled {"0.12636, 0.16708" "0.12636, 0.16#708"}
} -returnCodes error -match glob -result {ivhalf__dfxtp_1: * on D: '0.16#708' is not a number}

test verilog-ff-point-outside {a constraint table that ends short of the point fails} -body {
    model outside {{index_1 ("0.02, 0.2236, 2.5");
                    index_2 ("0.02, 0.2236, 2.5");} {index_1 ("0.02, 0.19, 2.5");
                    index_2 ("0.02, 0.19, 2.5");}}
    model outside [list {"0.02, 0.2236, 2.5"} {"0.195, 0.2236, 2.5"}]
} -returnCodes error -match glob -result {ivhalf__dfxtp_1: * the slew 0.19* lies outside the table}

test verilog-ff-template-not-transition {a constraint template that varies a load fails} -body {
    model load_template {{variable_2 : constrained_pin_transition;} {variable_2 : total_output_net_capacitance;}}
} -returnCodes error -match glob -result {*constraint_3_3 varies total_output_net_capacitance, not a pin transition}

test verilog-ff-missing-liberty {a missing Liberty fails} -body {
    set char::sources $defaults
    char::write_verilog $work/none.lib $work/none ivhalf__dfxtp_1
} -returnCodes error -result "no Liberty $work/none.lib"

# function files

proc function_case {name text} {
    global work
    write_text $work/inputs/$name/ivhalf__dfxtp_1.func $text
    return $work/inputs/$name/{cell}.func
}

test verilog-function-comment-and-blank {an ff line after a comment and a blank line reads} -body {
    set text [model comment {} [function_case comment "# the flip-flop\n\nff IQ IQ_N clocked_on CLK next_state D\nQ = IQ\n"]]
    string match "*ivhalf__dfxtp_1_ff ff (IQ, D, CLK, notifier);*" $text
} -result 1

test verilog-function-inverse-output {an output of IQ_N is the inverse of the state, with its arc negative} -body {
    set text [model inverse {{function : "IQ"} {function : "IQ_N"}} \
        [function_case inverse "ff IQ IQ_N clocked_on CLK next_state D\nQ = IQ_N\n"]]
    list [string match "*assign Q = !IQ;*" $text] [string match "*(posedge CLK => (Q -: D))*" $text]
} -result {1 1}

test verilog-function-garbled-ff {an ff line that names no next_state fails} -body {
    model garbled_ff {} [function_case garbled_ff "ff IQ IQ_N clocked_on CLK\nQ = IQ\n"]
} -returnCodes error -match glob -result {*:1: cannot read the ff line 'ff IQ IQ_N clocked_on CLK'}

test verilog-function-second-ff {a second ff line fails} -body {
    model second_ff {} [function_case second_ff "ff IQ IQ_N clocked_on CLK next_state D\nff IQ IQ_N clocked_on CLK next_state D\nQ = IQ\n"]
} -returnCodes error -match glob -result {*:2: a second ff line}

test verilog-function-clock-is-data {an ff line whose clock is its data fails} -body {
    model clock_data {} [function_case clock_data "ff IQ IQ_N clocked_on D next_state D\nQ = IQ\n"]
} -returnCodes error -match glob -result {*:1: cannot read the ff line 'ff IQ IQ_N clocked_on D next_state D'}

test verilog-function-logic-output {an output of logic on the state fails} -body {
    model logic_output {} [function_case logic_output "ff IQ IQ_N clocked_on CLK next_state D\nQ = IQ & D\n"]
} -returnCodes error -match glob -result {*:2: a flip-flop's output must be IQ or IQ_N, not 'Q = IQ & D'}

test verilog-function-bracketed-output {an output of the state in brackets fails, as the model takes the bare name} -body {
    model bracketed_output {} [function_case bracketed_output "ff IQ IQ_N clocked_on CLK next_state D\nQ = (IQ)\n"]
} -returnCodes error -match glob -result {*:2: a flip-flop's output must be IQ or IQ_N, not 'Q = (IQ)'}

test verilog-function-no-output {an ff that drives no output fails} -body {
    model no_output {} [function_case no_output "ff IQ IQ_N clocked_on CLK next_state D\n"]
} -returnCodes error -match glob -result {*: the ff drives no output}

test verilog-function-clock-not-port {a clock that is no port of the netlist fails} -body {
    model clock_port {} [function_case clock_port "ff IQ IQ_N clocked_on CK next_state D\nQ = IQ\n"]
} -returnCodes error -result {ivhalf__dfxtp_1: the netlist has no port CK}

test verilog-function-port-not-ff {a netlist port that is neither a supply nor a pin of the ff fails} -body {
    global cases work
    write_text $work/inputs/extra_port/ivhalf__dfxtp_1.spice \
        [string map {"VPWR Q" "VPWR Q RESET_B"} [read_text $cases/extracted/ivhalf__dfxtp_1.spice]]
    set char::sources [dict create netlist $work/inputs/extra_port/{cell}.spice function $cases/func/{cell}.func]
    char::write_verilog tests/cases/flip_flop/lib/ivhalf__tt_025C_3v30.lib $work/extra_port ivhalf__dfxtp_1
} -returnCodes error -result {ivhalf__dfxtp_1: the port RESET_B is neither a supply nor a pin of the ff}

# tools

proc tool {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        return "failed: $output"
    }
    return $output
}

test verilog-icarus-udp {the model with its primitive captures on the rising edge in Icarus, with specify delays} -body {
    model icarus
    set binary $work/icarus/bench.vvp
    tool iverilog -g2012 -gspecify -o $binary $work/icarus/ivhalf__dfxtp_1.v tests/cases/verilog/flip_flop_bench.v
    lindex [split [tool vvp -n $binary] \n] 0
} -result {bench: passed}

test verilog-icarus-always {the always block that Yosys reads captures on the rising edge too} -body {
    model always
    set binary $work/always/bench.vvp
    tool iverilog -g2012 -DSYNTHESIS -o $binary $work/always/ivhalf__dfxtp_1.v tests/cases/verilog/flip_flop_bench.v
    lindex [split [tool vvp -n $binary] \n] 0
} -result {bench: passed}

test verilog-icarus-wrong-capture {a primitive that captures on the falling edge fails the bench} -body {
    set text [string map {(01) (10) (?0) (?1)} [model falling]]
    write_text $work/falling/ivhalf__dfxtp_1.v $text
    set binary $work/falling/bench.vvp
    tool iverilog -g2012 -o $binary $work/falling/ivhalf__dfxtp_1.v tests/cases/verilog/flip_flop_bench.v
    lindex [split [tool vvp -n $binary] \n] end-1
} -result {bench: failed}

test verilog-yosys-reads {Yosys reads the model as a library cell, and as a design with one flip-flop} -body {
    model yosys
    set path $work/yosys/ivhalf__dfxtp_1.v
    set library [tool yosys -q -p "read_verilog -lib $path"]
    set design [tool yosys -p "read_verilog $path; proc; stat"]
    list [expr {![string match failed* $library]}] [regexp {\m1\s+\$dff\M} $design]
} -result {1 1}

# combinational cells keep the models of the first release

test verilog-combinational-unchanged {inv_1, ha16_1, conb_1 and tap_1 come out of the committed library as the committed models} -body {
    set char::sources $defaults
    dict set char::sources netlist tests/cases/datasheet/extracted/{cell}.spice
    set names {ivhalf__inv_1 ivhalf__ha16_1 ivhalf__conb_1 ivhalf__tap_1}
    char::write_verilog lib/ivhalf__tt_025C_3v30.lib $work/combinational $names
    lmap name $names {expr {[read_text $work/combinational/$name.v] eq [read_text verilog/$name.v]}}
} -result {1 1 1 1}

cleanupTests
