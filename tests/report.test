package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source report/compare.tcl
source report/second_sources.tcl
source char/deck.tcl
source char/results.tcl
set cases tests/cases/report
set work build/tests/report
file delete -force $work
file mkdir $work
set defaults $report::options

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

# a string map that must change the file, so that a case cannot pass by a missed edit
proc edit {path old new {count 1}} {
    set text [read_text $path]
    set start 0
    for {set done 0} {$done < $count} {incr done} {
        set at [string first $old $text $start]
        if {$at < 0} {
            error "$path holds '$old' fewer than $count times"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
        set start [expr {$at + [string length $new]}]
    }
    write_text $path $text
}

# the text of one cell's group in a Liberty, edited in place
proc edit_cell {path cell old new} {
    set text [read_text $path]
    set from [string first "cell (\"$cell\")" $text]
    set to [string first "    cell (" $text [expr {$from + 1}]]
    if {$to < 0} {
        set to [string length $text]
    }
    set part [string range $text $from [expr {$to - 1}]]
    if {[string first $old $part] < 0} {
        error "$cell in $path holds no '$old'"
    }
    set part [string map [list $old $new] $part]
    write_text $path [string replace $text $from [expr {$to - 1}] $part]
}

# a fresh copy of the case inputs for one test
proc case_folder {name} {
    global cases work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach part {extracted lef lib char} {
        file copy $cases/$part $folder/$part
    }
    return $folder
}

# tests/cases/report/char holds char/char.tcl output: ivhalf__tt_025C_3v30.lib for the case netlists of
# ivhalf__inv_1 and ivhalf__ha16_1 (with -limits tests/cases/report/tt_only.toml), and
# sky130_fd_sc_hd_char__tt_025C_1v80.lib for the kit's ha_1 and inv_1 as report/report.mk runs it

# the kit cells' netlists come from signoff extract, since no extraction output is committed
set kit_netlists [file join $work kit extracted]
exec signoff extract signoff/ivhalf.toml --out [file join $work kit extract] --to $kit_netlists \
    sky130_fd_sc_hd__ha_1 sky130_fd_sc_hd__inv_1

# the small case libraries at both corners, or with the characterised ha16_1 and
# inv_1 of the case netlists at the typical corner alone
proc run_report {folder {characterised 0} args} {
    global defaults cases kit_netlists
    set report::options $defaults
    if {$characterised} {
        set corners $cases/tt_only.toml
        set liberty [list $folder/char/ivhalf__{corner}.lib $folder/lib/ivhalf__{corner}.lib]
    } else {
        set corners signoff/ivhalf.limits.toml
        set liberty [list $folder/lib/ivhalf__{corner}.lib]
    }
    report::main [list -out $folder/comparison.rst -corners $corners -liberty $liberty \
        -lef $folder/lef/{cell}.lef -netlist $folder/extracted/{cell}.spice \
        -kit-corners $cases/kit_tt_only.toml -kit-liberty [list $folder/char/sky130_fd_sc_hd_char__{corner}.lib] \
        -kit-netlist $kit_netlists/{cell}.spice {*}$args]
    return [second::read_report $folder/comparison.rst]
}

proc figure {tables title cell corner header} {
    return [second::figure $tables $title $cell $corner $header]
}

proc verdicts {findings} {
    return [lmap finding $findings {lindex $finding 0}]
}

# size from the extracted netlist

test devices-ha16 {the case ha16_1 has 16 devices and 18.0 um of gate width} -body {
    set size [report::transistors $cases/extracted/ivhalf__ha16_1.spice ivhalf__ha16_1]
    list [dict get $size devices] [format %.2f [dict get $size width]] [dict get $size nfets] [dict get $size pfets]
} -result {16 18.00 8 8}

test devices-ha18-haxs {the case ha18_1 and haxs_1 have 18 devices and 20.25 um each} -body {
    lmap cell {ivhalf__ha18_1 ivhalf__haxs_1} {
        set size [report::transistors $cases/extracted/$cell.spice $cell]
        list [dict get $size devices] [format %.2f [dict get $size width]]
    }
} -result {{18 20.25} {18 20.25}}

test devices-multiplier {a device with m=2 counts twice, in number and width} -body {
    set folder [case_folder multiplier]
    edit $folder/extracted/ivhalf__ha16_1.spice "w=0.75 l=0.5" "w=0.75 l=0.5 m=2"
    set size [report::transistors $folder/extracted/ivhalf__ha16_1.spice ivhalf__ha16_1]
    list [dict get $size devices] [format %.2f [dict get $size width]]
} -result {17 18.75}

test devices-nanometres {a width written in nm reads as um} -body {
    set folder [case_folder nanometres]
    edit $folder/extracted/ivhalf__ha16_1.spice "w=0.75 l=0.5" "w=750n l=0.5"
    format %.2f [dict get [report::transistors $folder/extracted/ivhalf__ha16_1.spice ivhalf__ha16_1] width]
} -result 18.00

test devices-continued-line {a device line continued with + is read whole, and errors name its first line} -body {
    set folder [case_folder continued]
    edit $folder/extracted/ivhalf__ha16_1.spice "X15 CO b_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5" \
        "X15 CO b_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5\n+ w=0.75 l=0.5"
    edit $folder/extracted/ivhalf__ha16_1.spice "X14 CO a_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5" \
        "X14 CO a_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5\n+ w=0.75q l=0.5"
    set size [catch {report::transistors $folder/extracted/ivhalf__ha16_1.spice ivhalf__ha16_1} message]
    edit $folder/extracted/ivhalf__ha16_1.spice "w=0.75q" "w=0.75"
    set size [report::transistors $folder/extracted/ivhalf__ha16_1.spice ivhalf__ha16_1]
    list $message [dict get $size devices] [format %.2f [dict get $size width]]
} -match glob -result {{*ivhalf__ha16_1.spice:17: cannot read the length '0.75q'} 16 18.00}

test devices-kit-ha_1 {the kit's ha_1, from signoff extract, has 14 devices and 7.5 um of gate width} -body {
    set size [report::transistors $kit_netlists/sky130_fd_sc_hd__ha_1.spice sky130_fd_sc_hd__ha_1]
    list [dict get $size devices] [format %.2f [dict get $size width]]
} -result {14 7.50}

test devices-missing-netlist {a missing netlist fails} -body {
    report::transistors $cases/extracted/ivhalf__absent.spice ivhalf__absent
} -returnCodes error -result {no netlist tests/cases/report/extracted/ivhalf__absent.spice}

test devices-other-subckt {a netlist without the cell's subcircuit fails} -body {
    report::transistors $cases/extracted/ivhalf__ha18_1.spice ivhalf__ha16_1
} -returnCodes error -result {tests/cases/report/extracted/ivhalf__ha18_1.spice has no complete subcircuit ivhalf__ha16_1}

test devices-unread-line {an element line that is neither a device nor a parasitic fails} -body {
    set folder [case_folder unread_line]
    edit $folder/extracted/ivhalf__ha16_1.spice "Cw0 A VNB 3e-16" "D0 A VNB diode"
    report::transistors $folder/extracted/ivhalf__ha16_1.spice ivhalf__ha16_1
} -returnCodes error -match glob -result {*ivhalf__ha16_1.spice:19: cannot read 'D0 A VNB diode'}

test devices-garbled-width {a width that cannot be read fails} -body {
    set folder [case_folder garbled_width]
    edit $folder/extracted/ivhalf__ha16_1.spice "w=0.75 l=0.5" "w=0.75x l=0.5"
    report::transistors $folder/extracted/ivhalf__ha16_1.spice ivhalf__ha16_1
} -returnCodes error -match glob -result {*ivhalf__ha16_1.spice:3: cannot read the length '0.75x'}

test devices-no-ends {a subcircuit that is never closed fails} -body {
    set folder [case_folder no_ends]
    edit $folder/extracted/ivhalf__ha16_1.spice ".ends ivhalf__ha16_1" ""
    report::transistors $folder/extracted/ivhalf__ha16_1.spice ivhalf__ha16_1
} -returnCodes error -match glob -result {*has no complete subcircuit ivhalf__ha16_1}

# the report from the small case libraries, whose tables are linear, so that the
# figures can be worked out directly: FO4 load 4 x 2.5 fF, slew (155 + 135) / 2 ps

test report-operating-point {the FO4 point of the case inverter} -body {
    set tables [run_report [case_folder point]]
    list [figure $tables "Operating point" tt_025C_3v30 tt_025C_3v30 "load (fF)"] \
        [figure $tables "Operating point" tt_025C_3v30 tt_025C_3v30 "input slew (ps)"]
} -result {10.000 145.00}

test report-delays {delays of ha16_1 at tt: 100 + 0.2 x 145 + 5 x 10 ps, and so on} -body {
    set tables [run_report [case_folder delays]]
    lmap header {{S rise, B=0} {S fall, B=0} {S rise, B=1} {S fall, B=1} {CO rise} {CO fall}} {
        figure $tables "Delay from A" ivhalf__ha16_1 tt_025C_3v30 $header
    }
} -result {179.0 169.0 219.0 199.0 279.0 239.0}

test report-energy-tt {energies of ha16_1 at tt: internal energy plus 10 fF x 3.3 V squared on rising outputs} -body {
    set tables [run_report [case_folder energy_tt]]
    lmap header {{A rise, B=0} {A fall, B=0} {A rise, B=1} {A fall, B=1} {pair, mean}} {
        figure $tables "Switching energy" ivhalf__ha16_1 tt_025C_3v30 $header
    }
} -result {118.9 8.0 117.9 120.9 182.8}

test report-energy-ss {at ss the load's CV^2 is taken at 3.0 V} -body {
    set tables [run_report [case_folder energy_ss]]
    figure $tables "Switching energy" ivhalf__ha16_1 ss_100C_3v00 "A rise, B=0"
} -result 100.0

test report-energy-counted-once {an edge that switches S and CO adds CO's zero table, and so counts once} -body {
    set folder [case_folder counted_once]
    set tables [run_report $folder]
    set once [figure $tables "Switching energy" ivhalf__ha16_1 tt_025C_3v30 "A rise, B=1"]
    set path $folder/lib/ivhalf__tt_025C_3v30.lib
    set text [read_text $path]
    set from [string first {cell ("ivhalf__ha16_1")} $text]
    set at [string first {rise_power ("grid_2_2")} $text [string first {pin ("CO")} $text $from]]
    set zero {values ("0, 0", "0, 0")}
    set at [string first $zero $text $at]
    write_text $path [string replace $text $at [expr {$at + [string length $zero] - 1}] \
        {values ("0.009, 0.009", "0.009, 0.009")}]
    set twice [figure [run_report $folder] "Switching energy" ivhalf__ha16_1 tt_025C_3v30 "A rise, B=1"]
    list $once $twice
} -result {117.9 126.9}

test report-capacitance {capacitance and the range of both edges' side states} -body {
    set tables [run_report [case_folder capacitance]]
    foreach row [dict get $tables "Input capacitance"] {
        if {[dict get $row cell] eq "ivhalf__ha16_1" && [dict get $row corner] eq "tt_025C_3v30"} {
            return [lmap header {{A (fF)} {A range (fF)} {B (fF)} {B range (fF)}} {dict get $row $header}]
        }
    }
} -result {6.300 5.000-8.000 6.500 6.000-7.000}

test report-kit-size {the kit's ha_1 is 4.6 by 2.72 um, with 14 devices} -body {
    set tables [run_report [case_folder kit_size]]
    list [figure $tables Size sky130_fd_sc_hd__ha_1 tt_025C_1v80 "LEF area (um2)"] \
        [figure $tables Size sky130_fd_sc_hd__ha_1 tt_025C_1v80 devices]
} -result {12.512 14}

# missing and garbled inputs: no report, and no stale one left behind

proc fails_without_report {folder args} {
    write_text $folder/comparison.rst "stale\n"
    set status [catch {run_report $folder {*}$args} message]
    return [list $status [file exists $folder/comparison.rst] $message]
}

test missing-lef {a rival without its LEF fails, and no report is left} -body {
    set folder [case_folder missing_lef]
    file delete $folder/lef/ivhalf__ha18_1.lef
    fails_without_report $folder
} -match glob -result {1 0 {no report written,*no LEF */missing_lef/lef/ivhalf__ha18_1.lef}}

test lef-without-size {a LEF with no SIZE fails} -body {
    set folder [case_folder lef_without_size]
    edit $folder/lef/ivhalf__haxs_1.lef "  SIZE 5.280 BY 4.070 ;\n" ""
    fails_without_report $folder
} -match glob -result {1 0 {*ivhalf__haxs_1.lef: no SIZE for ivhalf__haxs_1}}

test lef-garbled-size {a SIZE that is not a number fails} -body {
    set folder [case_folder lef_garbled_size]
    edit $folder/lef/ivhalf__haxs_1.lef "SIZE 5.280 BY" "SIZE 5.28o BY"
    fails_without_report $folder
} -match glob -result {1 0 {*cannot read the SIZE of ivhalf__haxs_1}}

test missing-netlist {a rival without its extracted netlist fails} -body {
    set folder [case_folder missing_netlist]
    file delete $folder/extracted/ivhalf__haxs_1.spice
    fails_without_report $folder
} -match glob -result {1 0 {*no netlist */missing_netlist/extracted/ivhalf__haxs_1.spice}}

test missing-kit-netlist {the kit's ha_1 without its extracted netlist fails} -body {
    set folder [case_folder missing_kit_netlist]
    fails_without_report $folder 0 -kit-netlist $folder/absent/{cell}.spice
} -match glob -result {1 0 {*no netlist */missing_kit_netlist/absent/sky130_fd_sc_hd__ha_1.spice}}

test missing-liberty {a corner without its Liberty fails} -body {
    set folder [case_folder missing_liberty]
    file delete $folder/lib/ivhalf__ss_100C_3v00.lib
    fails_without_report $folder
} -match glob -result {1 0 {*no Liberty */missing_liberty/lib/ivhalf__ss_100C_3v00.lib}}

test missing-rival-cell {a Liberty without one rival fails and names it} -body {
    set folder [case_folder missing_rival]
    edit $folder/lib/ivhalf__tt_025C_3v30.lib {cell ("ivhalf__ha18_1")} {cell ("ivhalf__ha18_2")}
    fails_without_report $folder
} -match glob -result {1 0 {*no Liberty of tt_025C_3v30 holds ivhalf__ha18_1*}}

test liberty-without-pin {a Liberty whose rival lacks pin B fails} -body {
    set folder [case_folder without_pin]
    edit_cell $folder/lib/ivhalf__tt_025C_3v30.lib ivhalf__ha18_1 {pin ("B")} {pin ("C")}
    fails_without_report $folder
} -match glob -result {1 0 {*ivhalf__tt_025C_3v30.lib: ivhalf__ha18_1 has no pin B}}

test liberty-without-range {a pin without rise_capacitance_range fails} -body {
    set folder [case_folder without_range]
    edit_cell $folder/lib/ivhalf__tt_025C_3v30.lib ivhalf__haxs_1 "rise_capacitance_range (0.0045, 0.0047);" ""
    fails_without_report $folder
} -match glob -result {1 0 {*ivhalf__haxs_1/A: no rise_capacitance_range}}

test liberty-garbled {a Liberty that cannot be read fails} -body {
    set folder [case_folder garbled_liberty]
    edit $folder/lib/ivhalf__tt_025C_3v30.lib {capacitance : 0.0063;} {capacitance : 0.0063}
    fails_without_report $folder
} -match glob -result {1 0 {*ivhalf__tt_025C_3v30.lib: *}}

test liberty-not-a-half-adder {an S that is not A ^ B fails} -body {
    set folder [case_folder not_half_adder]
    edit_cell $folder/lib/ivhalf__tt_025C_3v30.lib ivhalf__ha16_1 {function : "(A ^ B)";} {function : "(A | B)";}
    fails_without_report $folder
} -match glob -result {1 0 {*ivhalf__ha16_1/S has the function '(A | B)', not that of a half adder}}

test liberty-two-groups-hold {a timing group without its when matches both states and fails} -body {
    set folder [case_folder two_groups]
    edit_cell $folder/lib/ivhalf__tt_025C_3v30.lib ivhalf__ha16_1 {when : "B";} {}
    fails_without_report $folder
} -match glob -result {1 0 {*ivhalf__ha16_1/S: 2 timing groups from A hold with B=0, expected one}}

test liberty-point-outside-grid {an operating point past the table's grid fails} -body {
    set folder [case_folder outside_grid]
    edit $folder/lib/ivhalf__tt_025C_3v30.lib {capacitance : 0.0025;} {capacitance : 0.005;}
    fails_without_report $folder
} -match glob -result {1 0 {*lies outside the table*}}

test liberty-voltage-of-another-corner {a Liberty at 3.3 V for the 1.8 V corner fails} -body {
    set folder [case_folder other_voltage]
    edit $folder/char/sky130_fd_sc_hd_char__tt_025C_1v80.lib {nom_voltage : 1.8;} {nom_voltage : 3.3;}
    fails_without_report $folder
} -match glob -result {1 0 {*nom_voltage '3.3' is not the 1.8 V of corner tt_025C_1v80}}

# the smallest-rival pick

proc entry {name area devices width} {
    return [dict create name $name area $area devices $devices width $width]
}

test pick-area-first {the smaller area wins when it comes first} -body {
    report::smallest [list [entry one 19.536 16 18.0] [entry two 21.4896 18 20.25]]
} -result {outcome smallest by area names one}

test pick-area-second {the smaller area wins when it comes second} -body {
    report::smallest [list [entry one 21.4896 18 20.25] [entry two 19.536 16 18.0]]
} -result {outcome smallest by area names two}

test pick-area-over-devices {a smaller area wins over fewer devices, in both orders} -body {
    list [report::smallest [list [entry one 21.4896 16 18.0] [entry two 19.536 18 20.25]]] \
        [report::smallest [list [entry two 19.536 18 20.25] [entry one 21.4896 16 18.0]]]
} -result {{outcome smallest by area names two} {outcome smallest by area names two}}

test pick-tie-first-order {an unbroken tie is reported as a tie} -body {
    report::smallest [list [entry ivhalf__ha18_1 21.4896 18 20.25] [entry ivhalf__haxs_1 21.4896 18 20.25]]
} -result {outcome tie by {} names {ivhalf__ha18_1 ivhalf__haxs_1}}

test pick-tie-second-order {an unbroken tie in the other order gives the same tie} -body {
    report::smallest [list [entry ivhalf__haxs_1 21.4896 18 20.25] [entry ivhalf__ha18_1 21.4896 18 20.25]]
} -result {outcome tie by {} names {ivhalf__ha18_1 ivhalf__haxs_1}}

test pick-tie-beside-larger {a tie of the two smallest ignores the larger third, in both orders} -body {
    list [report::smallest [list [entry c 23.0 16 18.0] [entry a 21.4896 18 20.25] [entry b 21.4896 18 20.25]]] \
        [report::smallest [list [entry b 21.4896 18 20.25] [entry a 21.4896 18 20.25] [entry c 23.0 16 18.0]]]
} -result {{outcome tie by {} names {a b}} {outcome tie by {} names {a b}}}

test pick-devices-first {equal areas fall to the fewer devices, first in the list} -body {
    report::smallest [list [entry one 21.4896 16 20.25] [entry two 21.4896 18 18.0]]
} -result {outcome smallest by devices names one}

test pick-devices-second {equal areas fall to the fewer devices, second in the list} -body {
    report::smallest [list [entry two 21.4896 18 18.0] [entry one 21.4896 16 20.25]]
} -result {outcome smallest by devices names one}

test pick-width-first {equal areas and devices fall to the smaller gate width, first in the list} -body {
    report::smallest [list [entry one 21.4896 18 19.5] [entry two 21.4896 18 20.25]]
} -result {outcome smallest by width names one}

test pick-width-second {equal areas and devices fall to the smaller gate width, second in the list} -body {
    report::smallest [list [entry two 21.4896 18 20.25] [entry one 21.4896 18 19.5]]
} -result {outcome smallest by width names one}

test pick-area-just-inside-tolerance {areas 1e-7 um2 apart count as equal} -body {
    dict get [report::smallest [list [entry one 21.4896001 18 20.25] [entry two 21.4896 18 20.25]]] outcome
} -result tie

test pick-area-just-past-tolerance {areas 2e-6 um2 apart do not} -body {
    report::smallest [list [entry one 21.489602 18 20.25] [entry two 21.4896 18 20.25]]
} -result {outcome smallest by area names two}

test pick-report-states-tie {the report names a tie as a tie when ha18_1 and haxs_1 are the smallest} -body {
    set folder [case_folder report_tie]
    edit $folder/lef/ivhalf__ha16_1.lef "SIZE 4.800 BY" "SIZE 5.760 BY"
    run_report $folder
    set text [read_text $folder/comparison.rst]
    regexp -inline {ivhalf__ha18_1 and ivhalf__haxs_1 tie for the smallest rival[^\n]*} $text
} -match glob -result {{ivhalf__ha18_1 and ivhalf__haxs_1 tie for the smallest rival*No single rival is named the smallest.}}

test pick-report-states-winner {the report names the smallest rival} -body {
    set folder [case_folder report_winner]
    run_report $folder
    regexp -inline {ivhalf__ha16_1 is the smallest rival[^\n]*} [read_text $folder/comparison.rst]
} -result {{ivhalf__ha16_1 is the smallest rival, with 19.536 um2 of LEF area against 21.490 um2 for ivhalf__ha18_1 and 21.490 um2 for ivhalf__haxs_1.}}

test pick-report-by-devices {with ha16_1 as large as the others, fewer devices decide} -body {
    set folder [case_folder report_devices]
    edit $folder/lef/ivhalf__ha16_1.lef "SIZE 4.800 BY" "SIZE 5.280 BY"
    run_report $folder
    regexp -inline {ivhalf__ha16_1 is the smallest rival[^\n]*} [read_text $folder/comparison.rst]
} -match glob -result {{*fewest devices, 16 against 18 for ivhalf__ha18_1 and 18 for ivhalf__haxs_1.}}

# gate width against the hand calculation

test width-hand-figures {8 nfets of 0.75 um and 8 pfets of 1.5 um, or 9 and 9} -body {
    lmap cell {ivhalf__ha16_1 ivhalf__ha18_1 ivhalf__haxs_1} {format %.2f [second::hand_width $cell]}
} -result {18.00 20.25 20.25}

test width-report-agrees {every rival's gate width in the report equals the hand figure} -body {
    verdicts [second::check_widths [run_report [case_folder width_agrees]]]
} -result {1 1 1 1 1 1}

test width-one-doubled {a netlist with one nfet of twice the width fails} -body {
    set folder [case_folder width_doubled]
    edit $folder/extracted/ivhalf__ha18_1.spice "X12 nand A x3 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75" \
        "X12 nand A x3 VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.5"
    verdicts [second::check_widths [run_report $folder]]
} -result {1 1 0 0 1 1}

test width-missing-rival {a report without a rival's Size row fails the check} -body {
    set folder [case_folder width_missing]
    run_report $folder
    edit $folder/comparison.rst "ivhalf__haxs_1         tt_025C_3v30  21.490" "ivhalf__haxs_2         tt_025C_3v30  21.490"
    edit $folder/comparison.rst "ivhalf__haxs_1         ss_100C_3v00  21.490" "ivhalf__haxs_2         ss_100C_3v00  21.490"
    verdicts [second::check_widths [second::read_report $folder/comparison.rst]]
} -result {1 1 1 1 0}

test width-just-past {a width 0.01 um off the hand calculation, the least that the report prints, fails} -body {
    set folder [case_folder width_just_past]
    run_report $folder
    edit $folder/comparison.rst "tt_025C_3v30  19.536          16       18.00" "tt_025C_3v30  19.536          16       18.01"
    verdicts [second::check_widths [second::read_report $folder/comparison.rst]]
} -result {0 1 1 1 1 1}

# a whole run of report/second_sources.tcl: its exit status and its last line

proc second_sources_run {folder args} {
    set log $folder/second_sources.txt
    if {[catch {exec tclsh report/second_sources.tcl {*}$args > $log} message options]} {
        lassign [dict get $options -errorcode] kind process status
        if {$kind ne "CHILDSTATUS"} {
            error $message
        }
    } else {
        set status 0
    }
    return [list $status [lindex [split [string trim [read_text $log]] \n] end]]
}

test count-all-agree {a run in which every width agrees prints 6 of 6 and exits 0} -body {
    set folder [case_folder count_all_agree]
    run_report $folder
    second_sources_run $folder -report $folder/comparison.rst width
} -result {0 {second sources: 6 of 6 agree}}

test count-one-disagrees {a run in which one width of six disagrees prints 5 of 6 and exits 1} -body {
    set folder [case_folder count_one_disagrees]
    run_report $folder
    edit $folder/comparison.rst "tt_025C_3v30  19.536          16       18.00" "tt_025C_3v30  19.536          16       18.01"
    second_sources_run $folder -report $folder/comparison.rst width
} -result {1 {second sources: 5 of 6 agree}}

# the 10 % agreement, from either side

test agreement-just-inside {9.9 % above and below the deck agree} -body {
    list [lindex [second::compare above 109.9 100.0 fJ] 0] [lindex [second::compare below 90.1 100.0 fJ] 0]
} -result {1 1}

test agreement-just-past {10.1 % above and below the deck do not} -body {
    list [lindex [second::compare above 110.1 100.0 fJ] 0] [lindex [second::compare below 89.9 100.0 fJ] 0]
} -result {0 0}

# hand-built decks; each runs once and is compared with several reports

set kit_measured {}
proc kit_measured {} {
    global kit_measured work cases kit_netlists
    if {$kit_measured eq ""} {
        set tables [run_report [case_folder kit_deck]]
        set kit_measured [second::kit_deck $tables $kit_netlists/sky130_fd_sc_hd__ha_1.spice \
            $cases/kit_tt_only.toml $work/kit_deck/run]
    }
    return $kit_measured
}

set ha16_measured {}
proc ha16_measured {} {
    global ha16_measured work cases
    if {$ha16_measured eq ""} {
        set folder [case_folder ha16_deck]
        set tables [run_report $folder 1]
        set ha16_measured [second::ha16_deck $tables $folder/extracted/ivhalf__ha16_1.spice \
            $cases/tt_only.toml $work/ha16_deck/run]
    }
    return $ha16_measured
}

test kit-deck-agrees {ha_1 at tt_025C_1v80: A to SUM delay and A-rising energy within 10 % of the deck} -body {
    verdicts [second::kit_findings [run_report [case_folder kit_agrees]] [kit_measured]]
} -result {1 1}

test kit-deck-swapped-edge {a Liberty with rise and fall delays swapped fails} -body {
    set folder [case_folder kit_swapped]
    set path $folder/char/sky130_fd_sc_hd_char__tt_025C_1v80.lib
    write_text $path [string map {cell_rise cell_fall cell_fall cell_rise} [read_text $path]]
    verdicts [second::kit_findings [run_report $folder] [kit_measured]]
} -result {0 1}

test kit-deck-swapped-energy {a Liberty with rise and fall energies swapped fails} -body {
    set folder [case_folder kit_swapped_energy]
    set path $folder/char/sky130_fd_sc_hd_char__tt_025C_1v80.lib
    write_text $path [string map {rise_power fall_power fall_power rise_power} [read_text $path]]
    verdicts [second::kit_findings [run_report $folder] [kit_measured]]
} -result {1 0}

test kit-deck-doubled-energy {a report whose A-rising energy is doubled fails} -body {
    set folder [case_folder kit_doubled]
    set tables [run_report $folder]
    set energy [figure $tables "Switching energy" sky130_fd_sc_hd__ha_1 tt_025C_1v80 "A rise, B=0"]
    edit $folder/comparison.rst "tt_025C_1v80  $energy " "tt_025C_1v80  [format %.1f [expr {2 * $energy}]] "
    verdicts [second::kit_findings [second::read_report $folder/comparison.rst] [kit_measured]]
} -result {1 0}

test kit-deck-cv2-at-3v3 {a load energy computed at 3.3 V in place of 1.8 V fails} -setup {
    rename report::supply report::true_supply
    proc report::supply {vdd} {
        return [expr {$vdd == 1.8 ? 3.3 : $vdd}]
    }
} -body {
    verdicts [second::kit_findings [run_report [case_folder kit_cv2]] [kit_measured]]
} -cleanup {
    rename report::supply {}
    rename report::true_supply report::supply
} -result {1 0}

test kit-deck-missing-netlist {the deck without the kit cell's netlist fails} -body {
    set tables [run_report [case_folder kit_no_netlist]]
    second::kit_deck $tables $work/absent/sky130_fd_sc_hd__ha_1.spice $cases/kit_tt_only.toml $work/kit_no_netlist/run
} -returnCodes error -match glob -result {no netlist */absent/sky130_fd_sc_hd__ha_1.spice}

test ha16-deck-agrees {case ha16_1 at tt_025C_3v30: the energy of A rising with B high within 10 % of the deck} -body {
    verdicts [second::ha16_findings [run_report [case_folder ha16_agrees] 1] [ha16_measured]]
} -result 1

test ha16-deck-swapped-energy {a Liberty with rise and fall energies swapped fails} -body {
    set folder [case_folder ha16_swapped]
    set path $folder/char/ivhalf__tt_025C_3v30.lib
    write_text $path [string map {rise_power fall_power fall_power rise_power} [read_text $path]]
    verdicts [second::ha16_findings [run_report $folder 1] [ha16_measured]]
} -result 0

test ha16-deck-doubled-energy {a report whose energy is doubled fails} -body {
    set folder [case_folder ha16_doubled]
    set tables [run_report $folder 1]
    set energy [figure $tables "Switching energy" ivhalf__ha16_1 tt_025C_3v30 "A rise, B=1"]
    edit $folder/comparison.rst "  $energy  " "  [format %.1f [expr {2 * $energy}]]  "
    verdicts [second::ha16_findings [second::read_report $folder/comparison.rst] [ha16_measured]]
} -result 0

# the span of the values of the first table of a kind after a given place
proc values_span {text from kind} {
    set table [string first "$kind (" $text $from]
    set at [string first "values (" $text $table]
    set end [string first ");" $text $at]
    if {$table < 0 || $at < 0 || $end < 0} {
        error "no $kind table after $from"
    }
    return [list $at [expr {$end + 1}]]
}

test ha16-deck-counted-twice {an edge counted in the tables of both S and CO fails} -body {
    set folder [case_folder ha16_twice]
    set path $folder/char/ivhalf__tt_025C_3v30.lib
    set once [figure [run_report $folder 1] "Switching energy" ivhalf__ha16_1 tt_025C_3v30 "A rise, B=1"]

    # the values of S's fall_power from A with B high go into CO's rise_power from A as well
    set text [read_text $path]
    set cell [string first {cell ("ivhalf__ha16_1")} $text]
    set s_group [string first "internal_power () \{\n                related_pin : \"A\";\n                when : \"B\";" \
        $text [string first {pin ("S")} $text $cell]]
    set co_group [string first "internal_power () \{\n                related_pin : \"A\";" \
        $text [string first {pin ("CO")} $text $cell]]
    lassign [values_span $text $s_group fall_power] from to
    set values [string range $text $from $to]
    lassign [values_span $text $co_group rise_power] from to
    write_text $path [string replace $text $from $to $values]

    set tables [run_report $folder 1]
    set twice [figure $tables "Switching energy" ivhalf__ha16_1 tt_025C_3v30 "A rise, B=1"]
    list [expr {$twice > $once}] [verdicts [second::ha16_findings $tables [ha16_measured]]]
} -result {1 0}

test deck-unknown-port {a netlist with a port that the deck cannot connect fails} -body {
    set folder [case_folder unknown_port]
    edit $folder/extracted/ivhalf__ha16_1.spice "VPWR CO S" "VPWR CO S EN"
    second::wrapper $folder/extracted/ivhalf__ha16_1.spice ivhalf__ha16_1
} -returnCodes error -match glob -result {*ivhalf__ha16_1 has the port EN, which the deck cannot connect}

test report-section-missing {a report without the energy section fails the check} -body {
    set folder [case_folder no_section]
    run_report $folder 1
    edit $folder/comparison.rst "Switching energy\n----------------" "Energy\n------"
    second::ha16_findings [second::read_report $folder/comparison.rst] [ha16_measured]
} -returnCodes error -result {the report has no section 'Switching energy'}

# the characteriser passes over the kit's ss model warning, and only that

proc kit_plan {} {
    global cases
    set cell [char::describe_cell ivhalf__inv_1 $cases/extracted/ivhalf__inv_1.spice $cases/func/ivhalf__inv_1.func]
    set corner [char::find_corner [char::read_corners signoff/ivhalf.limits.toml] tt_025C_3v30]
    return [char::plan $cell $corner slews {0.1 0.5} loads {0.004 0.016}]
}

test char-model-warning {a model check followed by its warning is no failure} -body {
    set stderr "\nChecking parameters for BSIM 4.5 model xdut.x12:nshort_model.48\nWarning: Eta0 = -0.0286127 is negative.\n"
    set plan [kit_plan]
    dict size [char::parse_output $plan [read_text tests/cases/char/inv_1_small.out] $stderr]
} -result 3

test char-model-check-alone {a model check line with no warning after it still stops the run} -body {
    set stderr "Checking parameters for BSIM 4.5 model xdut.x12:nshort_model.48\nFatal: Toxe = 0 is not positive.\n"
    char::parse_output [kit_plan] [read_text tests/cases/char/inv_1_small.out] $stderr
} -returnCodes error -match glob -result {*ngspice reported 'Checking parameters for BSIM 4.5 model xdut.x12:nshort_model.48'}

set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
