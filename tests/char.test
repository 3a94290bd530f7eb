package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source char/char.tcl
set cases tests/cases/char
set work build/tests/char
file mkdir $work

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

proc typical {} {
    return [char::find_corner [char::read_corners signoff/ivhalf.limits.toml] tt_025C_3v30]
}

# the plan of the small runs in tests/cases/char: two slews by two loads
proc small_plan {{netlist tests/cases/char/inv_1.spice}} {
    set cell [char::describe_cell ivhalf__inv_1 $netlist cells/ivhalf__inv_1/ivhalf__inv_1.func]
    return [char::plan $cell [typical] slews {0.1 0.5} loads {0.004 0.016}]
}

proc parse_case {stdout {stderr ""}} {
    set plan [small_plan]
    return [char::tables $plan [char::parse_output $plan $stdout $stderr]]
}

proc close_to {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

# parser

test parser-reads-a-whole-run {a complete run gives its tables} -body {
    set result [parse_case [read_text $cases/inv_1_small.out]]
    set group [lindex [dict get $result groups] 0]
    list [dict get $group sense] [format %.4f [dict get $group table 1 1 fall delay]]
} -result {negative_unate 0.2441}

test parser-garbled-output {a garbled number stops the run and names the point} -body {
    parse_case [read_text $cases/garbled.out]
} -returnCodes error -match glob \
    -result {ivhalf__inv_1 tt_025C_3v30: arc A to Y (no side input), slew 0.5 ns, load 0.004 pF: '5.1605#E-09' is not a finite number*}

test parser-failed-measure {a measure that ngspice reports as failed stops the run and names the point} -body {
    parse_case [read_text $cases/failed_measure.out] [read_text $cases/failed_measure.err]
} -returnCodes error -match glob \
    -result {ivhalf__inv_1 tt_025C_3v30: arc A to Y (no side input), slew 0.5 ns, load 0.016 pF: a measure failed*}

test parser-missing-value {a record short of one value stops the run and names the point} -body {
    set text [read_text $cases/failed_measure.out]
    set text [string map {" meas tran delay_second" " measure of delay_second"} $text]
    parse_case [regsub -line {^.*failed!$} $text ""]
} -returnCodes error -match glob \
    -result {ivhalf__inv_1 tt_025C_3v30: arc A to Y (no side input), slew 0.5 ns, load 0.016 pF: expected 14 values, found 13*}

test parser-truncated-output {an output that ends early stops the run} -body {
    parse_case [read_text $cases/truncated.out]
} -returnCodes error -match glob \
    -result {ivhalf__inv_1 tt_025C_3v30: the ngspice output ends early, after arc A to Y (no side input), slew 0.1 ns, load 0.016 pF}

test parser-missing-output {an empty output stops the run} -body {
    parse_case ""
} -returnCodes error -result {ivhalf__inv_1 tt_025C_3v30: the ngspice output ends early, after the start of the run}

test parser-ngspice-error {an error line from ngspice stops the run} -body {
    parse_case [read_text $cases/inv_1_small.out] "Error: singular matrix\n"
} -returnCodes error -match glob -result {ivhalf__inv_1 tt_025C_3v30: *ngspice reported 'Error: singular matrix'}

test parser-stop-at-window-end {a transient that ngspice ends one rounding step short of its window is complete} -body {
    set stderr "doAnalyses: TRAN:  Timestep too small; time = 7.23652e-09, timestep = 0: trouble with node \"vpin_a#branch\"\n\ntran simulation(s) aborted\n"
    set result [parse_case [read_text $cases/inv_1_small.out] $stderr]
    format %.4f [dict get [lindex [dict get $result groups] 0] table 1 1 fall delay]
} -result 0.2441

test parser-stop-inside-window {a transient that ngspice stops inside a window stops the run} -body {
    set stderr "doAnalyses: TRAN:  Timestep too small; time = 3.5e-09, timestep = 0: trouble with node \"y\"\n\ntran simulation(s) aborted\n"
    parse_case [read_text $cases/inv_1_small.out] $stderr
} -returnCodes error -match glob -result {ivhalf__inv_1 tt_025C_3v30: *stopped a transient at 3.5e-09 s, which is no window's end}

test settle-just-inside {an output 0.97 % of the supply from its rail at the end of an edge passes} -body {
    set text [read_text $cases/inv_1_small.out]
    set text [string map {"1.3411E-10 -1.11599E-15 -4.71176E-09" "1.3411E-10 -1.11599E-15 0.032"} $text]
    set result [parse_case $text]
    format %.4f [dict get [lindex [dict get $result groups] 0] table 1 0 fall delay]
} -result 0.1096

test settle-just-past {an output 1.03 % of the supply from its rail at the end of an edge stops the run} -body {
    set text [read_text $cases/inv_1_small.out]
    set text [string map {"1.3411E-10 -1.11599E-15 -4.71176E-09" "1.3411E-10 -1.11599E-15 0.034"} $text]
    parse_case $text
} -returnCodes error -result {ivhalf__inv_1 tt_025C_3v30: arc A to Y (no side input), slew 0.5 ns, load 0.004 pF: Y ends the first edge at 0.034 V, not settled}

# delays and slews that no measure can give

proc arc_case {from to} {
    parse_case [string map [list $from $to] [read_text $::cases/inv_1_small.out]]
}

# the point at 0.5 ns and 4 fF: its ramp lasts 0.8333 ns, so the input starts to move 0.4167 ns
# before its crossing
set first_edge "1E-11 1.09577E-10 1.3411E-10"

test delay-negative {a delay as negative as a swapped trigger edge gives stops the run} -body {
    arc_case $first_edge "1E-11 -6.4E-09 1.3411E-10"
} -returnCodes error -result {ivhalf__inv_1 tt_025C_3v30: arc A to Y (no side input), slew 0.5 ns, load 0.004 pF: a delay of -6.4E-09 s on the first edge, so the output crossed before its input started to move}

test delay-zero {a delay of exactly zero stops the run} -body {
    arc_case $first_edge "1E-11 0 1.3411E-10"
} -returnCodes error -result {ivhalf__inv_1 tt_025C_3v30: arc A to Y (no side input), slew 0.5 ns, load 0.004 pF: a delay of 0 s on the first edge}

test delay-negative-just-inside {a negative delay with the crossing just after the input starts to move is kept} -body {
    set result [arc_case $first_edge "1E-11 -4.16E-10 1.3411E-10"]
    format %.4f [dict get [lindex [dict get $result groups] 0] table 1 0 fall delay]
} -result -0.4160

test delay-negative-just-past {a negative delay with the crossing just before the input starts to move stops the run} -body {
    arc_case $first_edge "1E-11 -4.17E-10 1.3411E-10"
} -returnCodes error -match glob -result {*load 0.004 pF: a delay of -4.17E-10 s on the first edge, so the output crossed before*}

test slew-negative {a negative transition time stops the run} -body {
    arc_case $first_edge "1E-11 1.09577E-10 -1.3411E-10"
} -returnCodes error -result {ivhalf__inv_1 tt_025C_3v30: arc A to Y (no side input), slew 0.5 ns, load 0.004 pF: a transition time of -1.3411E-10 s on the first edge, which is not positive}

test slew-zero {a zero transition time stops the run} -body {
    arc_case $first_edge "1E-11 1.09577E-10 0"
} -returnCodes error -result {ivhalf__inv_1 tt_025C_3v30: arc A to Y (no side input), slew 0.5 ns, load 0.004 pF: a transition time of 0 s on the first edge, which is not positive}

test second-edge-delay-negative {a delay before the input moves on the second edge stops the run} -body {
    arc_case "1.76385E-10 1.39226E-10 -2.96788E-14" "-2.5E-09 1.39226E-10 -2.96788E-14"
} -returnCodes error -match glob -result {*load 0.004 pF: a delay of -2.5E-09 s on the second edge, so the output crossed before*}

test step-just-past {a time step longer than 10 ps stops the run} -body {
    set text [read_text $cases/inv_1_small.out]
    set text [string map {"5.16052E-09 5.16052E-09 1E-11" "5.16052E-09 5.16052E-09 1.001E-11"} $text]
    parse_case $text
} -returnCodes error -match glob -result {ivhalf__inv_1 tt_025C_3v30: arc A to Y (no side input), slew 0.5 ns, load 0.004 pF: a time step of 1.001E-11 s is longer than*}

test missing-netlist {a cell without its netlist stops the run} -body {
    exec tclsh char/char.tcl -netlist $cases/absent/{cell}.spice -work $work/run -out $work/lib ivhalf__inv_1
} -returnCodes error -match glob -result {char: ivhalf__inv_1 tt_025C_3v30: no netlist tests/cases/char/absent/ivhalf__inv_1.spice*}

test function-file-garbled {a function file with a line that cannot be read fails} -body {
    char::read_function $cases/bad.func
} -returnCodes error -match glob -result {tests/cases/char/bad.func:1: unexpected ')'*}

test limits-garbled {a limits file with a line that cannot be read fails} -body {
    char::read_corners $cases/bad_limits.toml
} -returnCodes error -match glob -result {tests/cases/char/bad_limits.toml:7: cannot read*}

# pin capacitance: the geometric mean of the extremes, and no state further than 1.35 from it

# leakage near zero

proc leakage_case {current} {
    set text [string map [list "@leak 1 -3.30626E-12" "@leak 1 $current"] [read_text $::cases/inv_1_small.out]]
    set result [parse_case $text]
    return [dict get [lindex [dict get $result leakage] 1] power]
}

test leakage-residue-written-as-zero {a state within the floor of zero is written as 0} -body {
    leakage_case 2.0E-17
} -result 0.0

test leakage-negative-past-floor {a state drawing current back past the floor stops the run} -body {
    leakage_case 4.0E-17
} -returnCodes error -match glob -result {*W is negative}

test leakage-small-positive-kept {a state just past the floor keeps its value, in nW} -body {
    format %.3g [leakage_case -4.0E-17]
} -result 1.32e-07

test capacitance-just-inside {states 1.8224 apart pass} -body {
    set summary [char::capacitance_summary {5.0} [list [expr {5.0 * 1.8224}]]]
    format %.4f [dict get $summary capacitance]
} -result [format %.4f [expr {sqrt(5.0 * 5.0 * 1.8224)}]]

test capacitance-just-past {states 1.8226 apart fail} -body {
    char::capacitance_summary [list [expr {5.0 * 1.8226}]] {5.0}
} -returnCodes error -match glob -result {*more than 1.35 squared}

test capacitance-rise-low-first {the smallest and largest rise states, smallest listed first} -body {
    set summary [char::capacitance_summary {5.0 8.0} {6.0 6.5}]
    list [dict get $summary rise_range] [format %.4f [dict get $summary rise]] [dict get $summary fall_range]
} -result [list {5.0 8.0} [format %.4f [expr {sqrt(40.0)}]] {6.0 6.5}]

test capacitance-rise-high-first {the smallest and largest rise states, largest listed first} -body {
    set summary [char::capacitance_summary {8.0 5.0} {6.5 6.0}]
    list [dict get $summary rise_range] [format %.4f [dict get $summary rise]] [dict get $summary fall_range]
} -result [list {5.0 8.0} [format %.4f [expr {sqrt(40.0)}]] {6.0 6.5}]

test capacitance-overall-across-edges {the pin's capacitance spans both edges} -body {
    set summary [char::capacitance_summary {8.0 7.0} {5.0 6.0}]
    format %.4f [dict get $summary capacitance]
} -result [format %.4f [expr {sqrt(40.0)}]]

# internal energy: the load's CV^2 comes off rising outputs only

test energy-falling-output {a falling output keeps the whole supply energy} -body {
    format %.4e [char::event_energy 10e-15 0.0 {{output Y rising 0}} {Y 16e-15} 3.3]
} -result 1.0000e-14

test energy-rising-output {a rising output loses its load's CV^2} -body {
    format %.4e [char::event_energy 210e-15 1e-17 {{output Y rising 1}} {Y 16e-15} 3.3]
} -result [format %.4e [expr {210e-15 - 1e-17 - 16e-15 * 3.3 * 3.3}]]

test energy-two-outputs {of two outputs on one edge, only the rising one loses its CV^2} -body {
    format %.4e [char::event_energy 200e-15 0.0 {{output S rising 0} {output CO rising 1}} {S 8e-15 CO 4e-15} 3.3]
} -result [format %.4e [expr {200e-15 - 4e-15 * 3.3 * 3.3}]]

# the leakage term of an arc's energy, made large enough to matter: 2 uA with A low and
# 5 uA with A high, against 8.4 fJ from the supply on the first edge
proc large_leakage_energy {edge} {
    set text [read_text $::cases/inv_1_small.out]
    set text [string map {"@leak 0 -6.88394E-12" "@leak 0 -2E-06" "@leak 1 -3.30626E-12" "@leak 1 -5E-06"} $text]
    set result [parse_case $text]
    dict get [lindex [dict get $result groups] 0] table 0 1 $edge energy
}

# at 0.1 ns and 16 fF: the ramp lasts 0.16667 ns and starts 20 ps into each half; the
# first half runs to 1.45484 ns, the second from there to 3.13641 ns
test energy-large-leakage-input-rising {the A-rising energy is the supply's, less 6.6 uW before the input's crossing and 16.5 uW after it} -body {
    set supplied [expr {-2.55063e-15 * 3.3}]
    set middle [expr {20e-12 + 0.1e-9 / 0.6 / 2}]
    set leakage [expr {6.6e-6 * $middle + 16.5e-6 * (1.45484e-9 - $middle)}]
    set hand [expr {($supplied - $leakage) * 1e12}]
    set table [large_leakage_energy fall]
    if {abs($table - $hand) > 1e-6 * abs($hand)} {
        error "table $table pJ, hand calculation $hand pJ"
    }
    format %.5f $table
} -result -0.03140

test energy-large-leakage-input-falling {the A-falling energy is the supply's, less 16.5 uW before the crossing, 6.6 uW after it and the load's CV^2} -body {
    set supplied [expr {6.48587e-14 * 3.3}]
    set middle [expr {1.45484e-9 + 20e-12 + 0.1e-9 / 0.6 / 2}]
    set leakage [expr {16.5e-6 * ($middle - 1.45484e-9) + 6.6e-6 * (3.13641e-9 - $middle)}]
    set hand [expr {($supplied - $leakage - 16e-15 * 3.3 * 3.3) * 1e12}]
    set table [large_leakage_energy rise]
    if {abs($table - $hand) > 1e-6 * abs($hand)} {
        error "table $table pJ, hand calculation $hand pJ"
    }
    format %.5f $table
} -result 0.02767

# arcs from the function

test half-adder-arcs {an XOR output has an arc for each side state, an AND output one} -body {
    set cell [char::describe_cell half_adder $cases/half_adder.spice $cases/half_adder.func]
    lmap arc [char::arcs $cell] {
        list [dict get $arc input] [dict get $arc output] [dict get $arc sense] \
            [lmap state [dict get $arc states] {char::condition [dict get $state side]}]
    }
} -result {{A S non_unate {!B B}} {B S non_unate {!A A}} {A CO positive_unate B} {B CO positive_unate A}}

test half-adder-event-order {the outputs that one edge switches come in function order} -body {
    set cell [char::describe_cell half_adder $cases/half_adder.spice $cases/half_adder.func]
    char::switching_outputs $cell A {B 1} 1
} -result {{output S rising 0} {output CO rising 1}}

# a unate arc switched in several side states keeps the slowest at each point

proc one_point {delay slew} {
    set entry [dict create delay $delay slew $slew energy 0.0]
    return [dict create table [dict create 0 [dict create 0 [dict create rise $entry fall $entry]]]]
}

test slowest-state-last {the slower state wins when it comes last} -body {
    set table [char::slowest [list [one_point 0.2 0.05] [one_point 0.3 0.04]] 1 1]
    dict get $table 0 0 rise
} -result {delay 0.3 slew 0.04 energy 0.0}

test slowest-state-first {the slower state wins when it comes first} -body {
    set table [char::slowest [list [one_point 0.3 0.04] [one_point 0.2 0.05]] 1 1]
    dict get $table 0 0 fall
} -result {delay 0.3 slew 0.04 energy 0.0}

# Liberty text read back

proc written_liberty {} {
    global work
    set plan [small_plan]
    set result [char::tables $plan [char::parse_output $plan [read_text $::cases/inv_1_small.out] ""]]
    dict set result capacitance A rise_range {0.00411 0.00452}
    dict set result capacitance A fall_range {0.00433 0.00467}
    set entry [dict create cell [dict get $plan cell] result $result area 12.21]
    set text [char::liberty_text ivhalf "written by tests/char.test" [typical] \
        [dict get $plan slews] [dict get $plan loads] [list $entry]]
    set path $work/liberty/ivhalf__tt_025C_3v30.lib
    write_text $path $text
    return [char::read_liberty $path]
}

test liberty-slew-thresholds {the written slew thresholds read back as 20 % and 80 % for both edges} -body {
    set library [written_liberty]
    lmap name {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} {
        char::liberty_attribute $library $name
    }
} -result {20.0 20.0 80.0 80.0}

test liberty-capacitance-ranges {a pin's rise and fall capacitance ranges read back apart and in order} -body {
    set pin [char::liberty_find [char::liberty_find [written_liberty] cell ivhalf__inv_1] pin A]
    list [char::liberty_attribute $pin rise_capacitance_range] [char::liberty_attribute $pin fall_capacitance_range]
} -result {{0.00411 0.00452} {0.00433 0.00467}}

# one table entry against a plain ngspice deck

proc hand_deck_delay {} {
    global cases
    set here [pwd]
    cd $cases
    set status [catch {exec ngspice -b inv_1_delay.sp 2>@1} output]
    cd $here
    if {![regexp -line {^fall_delay\s*=\s*(\S+)} $output -> delay]} {
        error "the hand-built deck gave no fall_delay: [string range $output end-400 end]"
    }
    return [expr {$delay * 1e9}]
}

proc liberty_inv_delay {kind} {
    set library [char::read_liberty build/lib/ivhalf__tt_025C_3v30.lib]
    set pin [char::liberty_find [char::liberty_find $library cell ivhalf__inv_1] pin Y]
    set timing [lindex [char::liberty_groups $pin timing] 0]
    set table [char::liberty_table [lindex [char::liberty_groups $timing $kind] 0]]
    return [char::interpolate $table 0.1 0.016]
}

# a small deck built and run, its delay against a plain ngspice deck

proc run_small_deck {plan netlist models folder} {
    file delete -force $folder
    write_text $folder/.spiceinit "set num_threads=1\n"
    write_text $folder/deck.sp [char::deck $plan [file normalize $netlist] [file normalize $models]]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2> stderr.txt} stdout]
    cd $here
    if {$status} {
        error "ngspice failed: [string range $stdout end-400 end]"
    }
    return [char::tables $plan [char::parse_output $plan $stdout [read_text $folder/stderr.txt]]]
}

proc small_deck_result {} {
    global work
    set netlist build/extracted/ivhalf__inv_1.spice
    write_text $work/models/tt.spice [char::trimmed_models tt [list $netlist]]
    run_small_deck [small_plan $netlist] $netlist $work/models/tt.spice $work/small_deck
}

test small-deck-fall-delay {inv_1 A to Y fall delay at 0.1 ns and 16 fF from a 2 by 2 deck agrees with a plain deck within 1 %} -body {
    set hand [hand_deck_delay]
    set table [dict get [lindex [dict get [small_deck_result] groups] 0] table 0 1 fall delay]
    if {![close_to $table $hand 0.01]} {
        error "small deck $table ns, hand-built deck $hand ns"
    }
    return ok
} -result ok

test hand-deck-fall-delay {inv_1 A to Y fall delay at 0.1 ns and 16 fF agrees with a plain deck within 10 %} -body {
    set hand [hand_deck_delay]
    set table [liberty_inv_delay cell_fall]
    if {![close_to $table $hand 0.10]} {
        error "table $table ns, hand-built deck $hand ns"
    }
    return ok
} -result ok

test hand-deck-swapped-edge {the rise delay at the same point lies outside 10 % of the plain deck's fall delay} -body {
    close_to [liberty_inv_delay cell_rise] [hand_deck_delay] 0.10
} -result 0

# the kit's models cut down to what the netlists use

proc with_kit {root script} {
    global env
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $root
    set status [catch {uplevel 1 $script} result options]
    set env(PDK_ROOT) $saved
    return -options $options $result
}

proc statement_heads {text} {
    set heads {}
    foreach line [split $text \n] {
        if {[string index $line 0] ni {* +} && $line ne ""} {
            lappend heads [join [lrange [regexp -all -inline {\S+} $line] 0 1]]
        }
    }
    return $heads
}

test models-reached-only {the trimmed file keeps the section's parameters and options, the subcircuits and binned models that the netlist reaches, and nothing else} -body {
    with_kit [file normalize $cases/kit] {
        statement_heads [char::trimmed_models tt [list $cases/trim.spice]]
    }
} -result {{.param corner_factor=1} {.param sw_vth_tt} {.option scale=1.0u} .param {.subckt fet_used} {.param l} {xinner d} {.ends fet_used} {.subckt fet_inner} {m1 d} {.model inner_local} {.ends fet_inner} {.model inner_model.0} {.model inner_model.1}}

test models-continuation-kept {a model card keeps its continuation lines} -body {
    with_kit [file normalize $cases/kit] {
        set text [char::trimmed_models tt [list $cases/trim.spice]]
    }
    regexp -line {^\+ vto = \{0.7 \+ sw_vth_tt\}$} $text
} -result 1

test models-netlist-devices {a netlist's devices are the subcircuits it names and does not define, one of them named on a continuation line} -body {
    char::netlist_devices $cases/trim.spice
} -result fet_used

test models-missing-kit-file {a kit file that the section includes and that is missing fails} -body {
    with_kit [file normalize $cases/kit] {
        char::trimmed_models absent [list $cases/trim.spice]
    }
} -returnCodes error -match glob -result {*/sky130.lib.spice:10: no kit file */tests/cases/char/kit/sky130A/libs.tech/combined/absent_models.spice}

test models-missing-library {a kit without its model library fails} -body {
    with_kit [file normalize $cases/absent] {
        char::trimmed_models tt [list $cases/trim.spice]
    }
} -returnCodes error -match glob -result {no models at */tests/cases/char/absent/sky130A/libs.tech/combined/sky130.lib.spice}

test models-missing-section {a process that the library has no section for fails} -body {
    with_kit [file normalize $cases/kit] {
        char::trimmed_models nokit [list $cases/trim.spice]
    }
} -returnCodes error -match glob -result {*/sky130.lib.spice has no section nokit}

test models-garbled-section {a section with a statement that the trimmer cannot read fails} -body {
    with_kit [file normalize $cases/kit] {
        char::trimmed_models garbled [list $cases/trim.spice]
    }
} -returnCodes error -match glob -result {*/sky130.lib.spice:15: cannot read 'r1 a b 1k'}

test models-open-subcircuit {a subcircuit without its .ends fails} -body {
    with_kit [file normalize $cases/kit] {
        char::trimmed_models open [list $cases/trim.spice]
    }
} -returnCodes error -match glob -result {*/open_subckt.spice: subcircuit fet_open has no .ends}

test models-unknown-device {a netlist that names a device the kit does not define fails} -body {
    char::trimmed_models tt [list $cases/nokit_device.spice]
} -returnCodes error -result {tests/cases/char/nokit_device.spice names sky130_fd_pr__nfet_nokit, which the kit's tt models do not define}

test models-kit-devices {the kit's tt models cut down for inv_1 hold its two devices alone} -body {
    set text [char::trimmed_models tt [list build/extracted/ivhalf__inv_1.spice]]
    list [regexp -all -line {^\.subckt\s+(\S+)} $text] [regexp -line {^\.subckt\s+sky130_fd_pr__nfet_g5v0d10v5\s} $text] \
        [regexp -line {^\.subckt\s+sky130_fd_pr__pfet_g5v0d10v5\s} $text] [regexp -line {^\.option scale=1.0u} $text]
} -result {2 1 1 1}

# a cell's work split by arc

proc run_parts {plan parts netlist folder {trimmed_for ""}} {
    set saved $char::options
    dict set char::options netlist $netlist
    dict set char::options work $folder
    set char::finished {}
    set models [file normalize $folder/models/tt.spice]
    write_text $models [char::trimmed_models tt [list [expr {$trimmed_for eq "" ? $netlist : $trimmed_for}]]]
    set status [catch {char::run [char::prepare $plan $parts $models] 2} result options]
    set char::options $saved
    if {$status} {
        return -options $options $result
    }
    return [dict get $char::finished [list [dict get $plan cell name] [dict get $plan corner name]]]
}

proc nand2_plan {netlist} {
    set cell [char::describe_cell ivhalf__nand2_1 $netlist cells/ivhalf__nand2_1/ivhalf__nand2_1.func]
    return [char::plan $cell [typical] slews {0.1 0.5} loads {0.004 0.016}]
}

test split-parts {a cell is split into its leakage and capacitance runs and one part for each arc block} -body {
    lmap part [char::parts [nand2_plan build/extracted/ivhalf__nand2_1.spice]] {
        list [dict get $part name] [dict get $part leakage] [dict get $part capacitance] [dict get $part blocks]
    }
} -result {{leakage_capacitance 1 1 {}} {arc_0 0 0 0} {arc_1 0 0 1}}

test split-equals-whole {nand2_1's tables from three processes equal those from one} -body {
    set netlist build/extracted/ivhalf__nand2_1.spice
    set plan [nand2_plan $netlist]
    set whole [run_parts $plan [list [char::whole $plan]] $netlist $work/split/whole]
    set split [run_parts $plan [char::parts $plan] $netlist $work/split/parts]
    list [llength [glob -directory $work/split/parts/ivhalf__nand2_1/tt_025C_3v30 -type d *]] \
        [llength [dict get $split groups]] [expr {$whole eq $split}]
} -result {3 2 1}

test split-failed-part {a part whose measure fails stops the cell, and no tables are kept for it} -body {
    set netlist $cases/nand2_stuck_b.spice
    set status [catch {run_parts [nand2_plan $netlist] [char::parts [nand2_plan $netlist]] $netlist $work/split/stuck} message]
    list $status [dict exists $char::finished [list ivhalf__nand2_1 tt_025C_3v30]] $message
} -match glob -result {1 0 {ivhalf__nand2_1 tt_025C_3v30: arc B to Y (A=1), slew 0.1 ns, load 0.004 pF: a measure failed*}}

test split-record-outside-part {a record of an arc that the part does not run stops the run} -body {
    set plan [small_plan]
    char::parse_output $plan [read_text $cases/inv_1_small.out] "" [lindex [char::parts $plan] 0]
} -returnCodes error -match glob -result {ivhalf__inv_1 tt_025C_3v30: after capacitance of A (no side input): a record that leakage_capacitance does not run: '@arc 0 0 0 *'}

test split-part-missing {merged records that lack an arc block fail} -body {
    set plan [small_plan]
    set records [char::parse_output $plan [read_text $cases/inv_1_small.out] ""]
    dict set records arc {}
    char::merge_records $plan [list $records]
} -returnCodes error -result {ivhalf__inv_1 tt_025C_3v30: arc A to Y (no side input), slew 0.1 ns, load 0.004 pF: no part gives its record}

test split-record-twice {two parts that give the same record fail} -body {
    set plan [small_plan]
    set records [char::parse_output $plan [read_text $cases/inv_1_small.out] ""]
    char::merge_records $plan [list $records [dict create leak [dict create 1 {-3.3e-12}]]]
} -returnCodes error -result {ivhalf__inv_1 tt_025C_3v30: two parts give the record leak 1}

test models-device-missing-from-file {a cell whose netlist names a device that the trimmed model file lacks fails} -body {
    set netlist $cases/inv_1_01v8.spice
    set plan [small_plan $netlist]
    run_parts $plan [char::parts $plan] $netlist $work/device_missing build/extracted/ivhalf__inv_1.spice
} -returnCodes error -match glob -result {ivhalf__inv_1 tt_025C_3v30, *: ngspice failed: Error: unknown subckt: *sky130_fd_pr__nfet_01v8*}

# the longest part first

proc estimated {values} {
    lmap value $values {dict create estimate $value}
}

test order-longest-first {parts run in falling order of their estimate, given rising} -body {
    lmap job [lsort -decreasing -command char::by_estimate [estimated {3 7 5}]] {dict get $job estimate}
} -result {7 5 3}

test order-longest-first-falling {parts run in falling order of their estimate, given falling} -body {
    lmap job [lsort -decreasing -command char::by_estimate [estimated {7 5 3}]] {dict get $job estimate}
} -result {7 5 3}

test estimate-by-work {a part's estimate is its arc points and two for each capacitance run, times the netlist's elements} -body {
    set plan [nand2_plan build/extracted/ivhalf__nand2_1.spice]
    set saved $char::options
    dict set char::options work $work/estimate
    set jobs [char::prepare $plan [char::parts $plan] [file normalize $work/models/tt.spice]]
    set char::options $saved
    lmap job $jobs {dict get $job estimate}
} -result [lmap points {8 4 4} {expr {$points * [char::netlist_size build/extracted/ivhalf__nand2_1.spice]}}]

# the characteriser and signoff simulate with the same options

test spice-options-agree {signoff's [spice] options are the characteriser's} -body {
    set text [read_text signoff/ivhalf.toml]
    if {![regexp {\n\[spice\]\n(?:#[^\n]*\n|\s*\n)*options\s*=\s*"([^"]*)"} $text -> options]} {
        error "signoff/ivhalf.toml has no \[spice\] options"
    }
    list $options [expr {$options eq $char::spice_options}]
} -result {{gmin=1e-15 klu} 1}

# a grid of the caller's, as for the kit's full adder
test grid-index-kept {two rising slews are taken as they are} -body {
    char::grid_index slews {0.04472 0.1}
} -result {0.04472 0.1}

test grid-index-one-value {one load is no grid} -body {
    char::grid_index loads {0.016}
} -returnCodes error -result {-loads takes two or more values, not '0.016'}

test grid-index-falling {falling slews are refused} -body {
    char::grid_index slews {0.1 0.04472}
} -returnCodes error -result {-slews takes rising positive numbers, not '0.1 0.04472'}

test grid-index-equal {a repeated load is refused} -body {
    char::grid_index loads {0.008 0.008}
} -returnCodes error -result {-loads takes rising positive numbers, not '0.008 0.008'}

test grid-index-zero {a zero slew is refused} -body {
    char::grid_index slews {0 0.1}
} -returnCodes error -result {-slews takes rising positive numbers, not '0 0.1'}

test grid-index-garbled {a word that is no number is refused} -body {
    char::grid_index slews {0.02 fast}
} -returnCodes error -result {-slews takes rising positive numbers, not '0.02 fast'}

test grid-option-reaches-plan {-slews and -loads set the grid that a plan takes} -setup {
    set saved [list $char::slews $char::loads $char::options]
} -body {
    catch {char::main {-slews {0.05 0.1} -loads {0.004 0.008} -limits tests/cases/char/absent.toml ivhalf__inv_1}}
    list $char::slews $char::loads
} -cleanup {
    lassign $saved char::slews char::loads char::options
} -result {{0.05 0.1} {0.004 0.008}}

# the flip-flop's function

test function-ff-read {an ff line gives the stored state, its inverse, the clock and the data} -body {
    dict get [char::read_function $cases/dfxtp_1.func] ff
} -result {state IQ inverse IQ_N clocked_on CLK next_state D}

test function-ff-garbled {an ff line without its next_state is refused} -body {
    char::read_function $cases/dfxtp_1_garbled.func
} -returnCodes error -result {tests/cases/char/dfxtp_1_garbled.func:1: cannot read the ff line 'ff IQ IQ_N clocked_on CLK'}

test function-ff-cell {a flip-flop's inputs are its clock and data, and it has no combinational arc} -body {
    set cell [char::describe_cell ivhalf__dfxtp_1 $cases/dfxtp_1.spice $cases/dfxtp_1.func]
    list [dict get $cell inputs] [dict get $cell outputs] [char::arcs $cell]
} -result {{CLK D} Q {}}

# a flip-flop's records, made up for a plan of two slews by two loads

proc flop_plan {} {
    set cell [char::describe_cell ivhalf__dfxtp_1 $::cases/dfxtp_1.spice $::cases/dfxtp_1.func]
    return [char::plan $cell [typical] slews {0.1 0.5} loads {0.004 0.016}]
}

# every record of the plan, with the values of a settled, working cell; a change is a
# dict of tag and index to the whole record line that replaces it
proc flop_stdout {plan {changes {}}} {
    set vdd [dict get $plan corner vdd]
    set lines {}
    set index 0
    foreach state [dict get $plan leakage] {
        lappend lines "@leak $index 0.1 0.1 -1.2E-11 -1.2E-11 [expr {[dict get $state Q] * $vdd}]"
        incr index
    }
    set index 0
    foreach entry [dict get $plan capacitance] {
        set stored [dict get $entry side Q]
        set rising_first [expr {[dict get $entry input] eq "CLK" || !$stored}]
        set charge [expr {3.75e-15 * $vdd}]
        set first [expr {$rising_first ? -$charge : $charge}]
        lappend lines "@cap $index 1.3E-08 1.3E-08 $first [expr {-$first}] -1.4E-14 -2.8E-14 [expr {$stored * $vdd}] [expr {$stored * $vdd}]"
        incr index
    }
    set index 0
    foreach entry [dict get $plan clock_power] {
        set level [expr {[dict get $entry stored] * $vdd}]
        lappend lines "@clock $index 1.3E-08 1.3E-08 -1.2E-14 1.2E-14 -1.5E-14 -3.0E-14 $level $level"
        incr index
    }
    foreach row {0 1} {
        foreach column {0 1} {
            set delay [expr {3e-10 + 1e-10 * $row + 2e-10 * $column}]
            set point "2E-09 4E-09 6E-09 8E-09 8E-09 1E-11 0 $delay 5E-11 -5E-14 $vdd $vdd [expr {$delay * 1.02}] 4E-11 -4E-14 0"
            lappend lines "@clkq 0 $row $column $point"
            if {$column == 0} {
                foreach group {0 1 2} {
                    lappend lines "@reference [expr {3 * $group + $row}] $row 0 $point"
                }
            }
        }
    }
    set index 0
    foreach entry [dict get $plan constraints] {
        lassign [char::constraint_bracket $plan $entry] upper lower
        set value [expr {[dict get $entry kind] eq "hold" ? -4e-11 : 1.2e-10 + 1e-11 * [dict get $entry stored]}]
        lappend lines "@constraint $index 9 [char::constraint_limit $upper $lower] [expr {$value - 4e-13}] $value 3E-10"
        incr index
    }
    lappend lines "@done"
    set text [join $lines \n]\n
    dict for {key line} $changes {
        set text [regsub -line "^@$key .*\$" $text $line]
    }
    return $text
}

proc flop_result {{changes {}} {stderr ""}} {
    set plan [flop_plan]
    return [char::tables $plan [char::parse_output $plan [flop_stdout $plan $changes] $stderr]]
}

proc constraint_index {kind edge row column {stored ""}} {
    set index 0
    foreach entry [dict get [flop_plan] constraints] {
        if {[dict get $entry kind] eq $kind && [dict get $entry edge] eq $edge && [dict get $entry row] == $row
            && [dict get $entry column] == $column && ($stored eq "" || [dict get $entry stored] == $stored)} {
            return $index
        }
        incr index
    }
    error "no constraint $kind $edge $row $column"
}

test flop-plan-parts {a flip-flop runs as leakage and capacitance, clock energy, two halves of the grid and each kind of constraint} -body {
    lmap part [char::parts [flop_plan]] {dict get $part name}
} -result {leakage_capacitance clock_power clock_to_output_fast clock_to_output_slow setup hold pulse_width}

test flop-records-read {a made-up record set gives the tables} -body {
    set result [flop_result]
    list [format %.4f [dict get $result constraints setup rise 1 0]] [dict get $result constraints hold fall 0 1] \
        [format %.4f [dict get $result clock_to_output 1 1 rise delay]] [dict get $result trials]
} -result {0.1300 -0.04 0.6000 216}

# constraints found by bisection in ngspice, against a stub that works from a boundary on

proc stub_bisection {boundary {folder stub}} {
    global work
    set plan [flop_plan]
    set entry [lindex [dict get $plan constraints] 0]
    lassign [char::constraint_bracket $plan $entry] upper lower
    set trial [list \
        "  let finish = 1e-9" "  let reached = 1e-9" "  let output_before = 0" "  let output_limit = value" "  let output_end = 0" \
        "  let works = 0" "  if value >= $boundary" "    let works = 1" "  end"]
    # ngspice in batch mode exits with an error unless the deck runs some analysis
    set lines [list "* stub bisection" "v1 a 0 1" "r1 a 0 1" ".control" "op" "destroy all" "let reference = 3e-10"]
    lappend lines {*}[char::bisection_lines 0 $upper $lower [char::constraint_limit $upper $lower] $trial]
    lappend lines "echo \"@done\"" ".endc" ".end"
    write_text $work/$folder/.spiceinit "set num_threads=1\n"
    write_text $work/$folder/deck.sp [join $lines \n]\n
    set here [pwd]
    cd $work/$folder
    set status [catch {exec ngspice -b deck.sp 2> stderr.txt} stdout]
    cd $here
    if {$status} {
        error "ngspice failed: [string range $stdout end-400 end]"
    }
    if {![regexp -line {^@constraint 0 (.*)$} $stdout -> fields]} {
        error "the stub gave no constraint record"
    }
    return [char::constraint_value $plan 0 [regexp -all -inline {\S+} $fields]]
}

proc within_tolerance {value boundary} {
    set tolerance [expr {max(0.01 * abs($boundary), 0.5e-3)}]
    expr {$value >= $boundary && $value - $boundary <= $tolerance}
}

test bisection-positive-boundary {a boundary at 123.4 ps is written at most 1 % on its working side} -body {
    set value [stub_bisection 123.4e-12]
    list [within_tolerance $value 0.1234] [format %.4f $value]
} -result {1 0.1237}

test bisection-negative-boundary {a boundary at -37.3 ps is written at most 0.5 ps on its working side} -body {
    set value [stub_bisection -37.3e-12]
    list [within_tolerance $value -0.0373] [format %.4f $value]
} -result {1 -0.0371}

test bisection-never-works {a stub that works nowhere in the bracket fails the constraint} -body {
    stub_bisection 2e-9
} -returnCodes error -match glob -result {*setup of D rise, CLK slew 0.1 ns, D slew 0.1 ns: no trial worked, so it lies at the working end of its bracket, 0.6666* ns}

test bisection-always-works {a stub that works everywhere in the bracket fails the constraint} -body {
    stub_bisection -2e-9
} -returnCodes error -match glob -result {*setup of D rise, CLK slew 0.1 ns, D slew 0.1 ns: no trial failed, so it lies at the failing end of its bracket, -0.6666* ns}

# convergence, just inside and just past the tolerance of each regime

proc converged {lower upper {count 9}} {
    set plan [flop_plan]
    lassign [char::constraint_bracket $plan [lindex [dict get $plan constraints] 0]] first_upper first_lower
    char::constraint_value $plan 0 [list $count [char::constraint_limit $first_upper $first_lower] $lower $upper 3e-10]
}

test converge-share-inside {a bracket 1.99 ps wide at 200 ps passes} -body {
    converged 198.01e-12 200e-12
} -result 0.2

test converge-share-past {a bracket 2.03 ps wide at 200 ps fails} -body {
    converged 197.97e-12 200e-12
} -returnCodes error -match glob -result {*setup of D rise*: did not converge within 12 steps, from 197.97e-12 to 200e-12 s after 9}

test converge-floor-inside {a bracket 0.49 ps wide at 20 ps passes} -body {
    converged 19.51e-12 20e-12
} -result 0.02

test converge-floor-past {a bracket 0.51 ps wide at 20 ps fails} -body {
    converged 19.49e-12 20e-12
} -returnCodes error -match glob -result {*did not converge within 12 steps*}

test converge-count-past {a bracket that converged in more steps than its count fails} -body {
    converged 19.51e-12 20e-12 13
} -returnCodes error -match glob -result {*did not converge within 12 steps*}

test converge-bracket-end {a value at the working end of the first bracket fails} -body {
    converged 0.6664e-9 0.666667e-9
} -returnCodes error -match glob -result {*no trial worked, so it lies at the working end of its bracket*}

# failed, missing and garbled constraint records

test constraint-failed-measure {a trial whose measure fails stops the run and names the constraint} -body {
    set index [constraint_index hold fall 1 0]
    set plan [flop_plan]
    set text [string map [list "@constraint $index " "meas tran output_limit find v(q) at=5e-09 failed!\n@constraint $index "] [flop_stdout $plan]]
    char::parse_output $plan $text ""
} -returnCodes error -result {ivhalf__dfxtp_1 tt_025C_3v30: hold of D fall, CLK slew 0.5 ns, D slew 0.1 ns: a measure failed ('meas tran output_limit find v(q) at=5e-09 failed!')}

test constraint-missing {a constraint without its record stops the run} -body {
    set index [constraint_index setup rise 0 1]
    flop_result [list "constraint $index" ""]
} -returnCodes error -result {ivhalf__dfxtp_1 tt_025C_3v30: setup of D rise, CLK slew 0.1 ns, D slew 0.5 ns: no record}

test constraint-garbled {a constraint record with a value that is no number stops the run} -body {
    set index [constraint_index setup fall 0 0]
    flop_result [list "constraint $index" "@constraint $index 9 12 1.2E-10 1.2#E-10 3E-10"]
} -returnCodes error -match glob -result {ivhalf__dfxtp_1 tt_025C_3v30: setup of D fall, CLK slew 0.1 ns, D slew 0.1 ns: '1.2#E-10' is not a finite number*}

test constraint-short {a constraint record short of a value stops the run} -body {
    set index [constraint_index setup fall 0 0]
    flop_result [list "constraint $index" "@constraint $index 9 12 1.2E-10 1.204E-10"]
} -returnCodes error -match glob -result {*setup of D fall, CLK slew 0.1 ns, D slew 0.1 ns: expected 5 values, found 4*}

test constraint-retry-stop {a trial that ngspice stopped short and that was run again is complete} -body {
    set index [constraint_index hold rise 0 0]
    set plan [flop_plan]
    set text [string map [list "@constraint $index " "@retry $index 3 3.33333E-12 3.06067E-09 1.99833E-09\n@constraint $index "] [flop_stdout $plan]]
    set stderr "doAnalyses: TRAN:  Timestep too small; time = 1.99833e-09, timestep = 4.16666e-24: trouble with node \"vpwr#branch\"\n"
    dict get [char::tables $plan [char::parse_output $plan $text $stderr]] constraints hold rise 0 0
} -result -0.04

test constraint-unknown-stop {a transient that ngspice stopped short with no retry stops the run} -body {
    set stderr "doAnalyses: TRAN:  Timestep too small; time = 1.99833e-09, timestep = 4.16666e-24: trouble with node \"vpwr#branch\"\n"
    flop_result {} $stderr
} -returnCodes error -match glob -result {*stopped a transient at 1.99833e-09 s, which is no window's end}

test trial-preset-past {a trial whose Q was 10.3 % of the supply from its old level before the clock edge stops the run} -body {
    set index [constraint_index setup rise 0 0]
    set plan [flop_plan]
    set text [string map [list "@constraint $index " "@trial $index 0 1E-10 3E-09 3E-09 0.34 3.3 3.3 1\n@constraint $index "] [flop_stdout $plan]]
    char::tables $plan [char::parse_output $plan $text ""]
} -returnCodes error -result {ivhalf__dfxtp_1 tt_025C_3v30: setup of D rise, CLK slew 0.1 ns, D slew 0.1 ns, trial 0: Q is at 0.34 V before the clock edge, not at 0}

test trial-preset-inside {a trial whose Q was 9.7 % of the supply from its old level before the clock edge passes} -body {
    set index [constraint_index setup rise 0 0]
    set plan [flop_plan]
    set text [string map [list "@constraint $index " "@trial $index 0 1E-10 3E-09 3E-09 0.32 3.3 3.3 1\n@constraint $index "] [flop_stdout $plan]]
    format %.4f [dict get [char::tables $plan [char::parse_output $plan $text ""]] constraints setup rise 0 0]
} -result 0.1300

# the greater pulse width and clock energy of the two stored levels

proc pulse_case {first second} {
    set plan [flop_plan]
    set changes {}
    foreach stored {1 0} value [list $first $second] {
        set index [constraint_index high "" 1 1 $stored]
        dict set changes "constraint $index" "@constraint $index 9 12 [expr {$value - 4e-13}] $value 3E-10"
    }
    dict get [flop_result $changes] constraints pulse rise 1
}

test pulse-greater-first {the greater high pulse wins when stored 1 comes first} -body {
    pulse_case 2.5e-10 2.1e-10
} -result 0.25

test pulse-greater-second {the greater high pulse wins when stored 0 comes second} -body {
    pulse_case 2.1e-10 2.5e-10
} -result 0.25

proc clock_energy_case {first second} {
    set plan [flop_plan]
    set changes {}
    set index 0
    foreach entry [dict get $plan clock_power] {
        if {[dict get $entry row] == 0} {
            set supply [expr {[dict get $entry stored] ? $second : $first}]
            set level [expr {[dict get $entry stored] * 3.3}]
            dict set changes "clock $index" "@clock $index 1.3E-08 1.3E-08 -1.2E-14 1.2E-14 $supply -3.0E-14 $level $level"
        }
        incr index
    }
    format %.4f [dict get [flop_result $changes] clock_power 0 rise]
}

test clock-energy-greater-first {the greater clock rise energy wins when Q=0 gives it} -body {
    clock_energy_case -2.0E-14 -1.0E-14
} -result [format %.4f [expr {2.0e-14 * 3.3e12 - 1.2e-11 * 3.3 * 5.2e-9 * 1e12}]]

test clock-energy-greater-second {the greater clock rise energy wins when Q=1 gives it} -body {
    clock_energy_case -1.0E-14 -2.0E-14
} -result [format %.4f [expr {2.0e-14 * 3.3e12 - 1.2e-11 * 3.3 * 5.2e-9 * 1e12}]]

# leakage of a stored state, settled or not

test leakage-drift-inside {two windows 1.9 % apart pass} -body {
    format %.4f [dict get [lindex [dict get [flop_result {"leak 2" "@leak 2 0.1 0.1 -1.0E-11 -1.019E-11 3.3"}] leakage] 2] power]
} -result 0.0330

test leakage-drift-past {two windows 2.1 % apart fail} -body {
    flop_result {"leak 2" "@leak 2 0.1 0.1 -1.0E-11 -1.021E-11 3.3"}
} -returnCodes error -result {ivhalf__dfxtp_1 tt_025C_3v30: leakage in state CLK=1 D=0 Q=1: the supply current moves from -1.021E-11 A to -1.0E-11 A, not settled}

test leakage-wrong-state {a state whose Q did not store stops the run} -body {
    flop_result {"leak 2" "@leak 2 0.1 0.1 -1.0E-11 -1.0E-11 0.02"}
} -returnCodes error -result {ivhalf__dfxtp_1 tt_025C_3v30: leakage in state CLK=1 D=0 Q=1: Q ends at 0.02 V, not settled at 1}

test reference-off-grid {a reference delay 1.1 % off the clock-to-Q grid stops the run} -body {
    set point "2E-09 4E-09 6E-09 8E-09 8E-09 1E-11 0 3.033E-10 5E-11 -5E-14 3.3 3.3 3.06E-10 4E-11 -4E-14 0"
    flop_result [list "reference 3" "@reference 3 0 0 $point"]
} -returnCodes error -match glob -result {*reference CLK to Q, slew 0.1 ns, load 0.004 pF: the rise delay of 0.3033 ns differs from the grid's 0.3 ns by more than 1 %}

# the hold part of a small plan run in ngspice on the reference circuit

proc flop_part_values {name} {
    global work
    set netlist [file normalize $::cases/dfxtp_1.spice]
    set cell [char::describe_cell ivhalf__dfxtp_1 $netlist $::cases/dfxtp_1.func]
    set plan [char::plan $cell [typical] slews {0.1 0.5} loads {0.004 0.016}]
    set part [lsearch -inline -index 1 [lmap part [char::parts $plan] {list $part [dict get $part name]}] $name]
    set part [lindex $part 0]
    set models [file normalize $work/models/flop_tt.spice]
    write_text $models [char::trimmed_models tt [list $netlist]]
    set folder $work/flop_$name
    file delete -force $folder
    write_text $folder/.spiceinit "set num_threads=1\n"
    write_text $folder/deck.sp [char::deck $plan $netlist $models $part]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2> stderr.txt} stdout]
    cd $here
    if {$status} {
        error "ngspice failed: [string range $stdout end-400 end]"
    }
    set records [char::parse_output $plan $stdout [read_text $folder/stderr.txt] $part]
    return [lmap index [dict get $part constraints] {
        format %.4f [char::constraint_value $plan $index [dict get $records constraint $index]]
    }]
}

test flop-hold-deck {the hold part of a 2 by 2 plan runs in ngspice, and every hold converges inside its bracket within 0.3 ns of the edge} -body {
    set values [flop_part_values hold]
    list [llength $values] [llength [lmap value $values {expr {abs($value) < 0.3 ? $value : [continue]}}]]
} -result {8 8}

# the flip-flop's Liberty read back

proc flop_liberty {} {
    global work
    set plan [flop_plan]
    set entry [dict create cell [dict get $plan cell] result [flop_result] area 48.84]
    set path $work/liberty/flop.lib
    write_text $path [char::liberty_text ivhalf "written by tests/char.test" [typical] \
        [dict get $plan slews] [dict get $plan loads] [list $entry]]
    return [char::liberty_find [char::read_liberty $path] cell ivhalf__dfxtp_1]
}

test liberty-ff-group {the ff group names its state pair, clock and data} -body {
    set ff [lindex [char::liberty_groups [flop_liberty] ff] 0]
    list [lindex $ff 2] [char::liberty_attribute $ff clocked_on] [char::liberty_attribute $ff next_state]
} -result {{IQ IQ_N} CLK D}

test liberty-clock-pin {CLK is a clock with a min_pulse_width group of rise and fall constraints} -body {
    set pin [char::liberty_find [flop_liberty] pin CLK]
    set timing [lindex [char::liberty_groups $pin timing] 0]
    list [char::liberty_attribute $pin clock] [char::liberty_attribute $timing timing_type] \
        [char::liberty_attribute $timing related_pin] \
        [char::liberty_attribute [lindex [char::liberty_groups $timing rise_constraint] 0] values] \
        [llength [char::liberty_groups $timing fall_constraint]]
} -result {true min_pulse_width CLK {{0.13, 0.13}} 1}

test liberty-data-pin {D has setup_rising and hold_rising groups on CLK, each with rise and fall constraints} -body {
    set pin [char::liberty_find [flop_liberty] pin D]
    lmap timing [char::liberty_groups $pin timing] {
        list [char::liberty_attribute $timing timing_type] [char::liberty_attribute $timing related_pin] \
            [llength [char::liberty_groups $timing rise_constraint]] \
            [char::liberty_attribute [lindex [char::liberty_groups $timing fall_constraint] 0] values]
    }
} -result {{setup_rising CLK 1 {{0.12, 0.12} {0.12, 0.12}}} {hold_rising CLK 1 {{-0.04, -0.04} {-0.04, -0.04}}}}

test liberty-output-pin {Q is IQ, with a rising_edge arc and internal power related to CLK} -body {
    set pin [char::liberty_find [flop_liberty] pin Q]
    set timing [lindex [char::liberty_groups $pin timing] 0]
    list [char::liberty_attribute $pin function] [char::liberty_attribute $timing timing_type] \
        [char::liberty_attribute $timing related_pin] [char::liberty_attribute $timing timing_sense] \
        [char::liberty_attribute [lindex [char::liberty_groups $pin internal_power] 0] related_pin]
} -result {IQ rising_edge CLK non_unate CLK}

test liberty-flop-leakage {eight leakage states, one for each level of CLK, D and Q} -body {
    lmap group [char::liberty_groups [flop_liberty] leakage_power] {char::liberty_attribute $group when}
} -result {CLK&D&Q CLK&D&!Q CLK&!D&Q CLK&!D&!Q !CLK&D&Q !CLK&D&!Q !CLK&!D&Q !CLK&!D&!Q}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
