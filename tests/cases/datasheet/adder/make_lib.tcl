# writes the case libraries of tests/cases/datasheet/adder/lib: inv_1 from the case libraries
# of tests/cases/datasheet/lib, and a made-up ivhalf__fa28_1 whose tables are linear in slew and
# load, written by the characteriser's own Liberty writer
# usage: tclsh tests/cases/datasheet/adder/make_lib.tcl, from the project root

foreach part {logic config deck results liberty} {
    source char/$part.tcl
}
set here tests/cases/datasheet/adder

# S from each input has a group for each side state; its slowest rise lies in the last
# state and its slowest fall in the first, and CO's groups hold no energy, since every
# edge that switches CO also switches S, whose tables hold it
proc point {slew load base state input output} {
    set rise [expr {$base + 0.02 * $state + 0.3 * $slew + 4.0 * $load}]
    set fall [expr {$base - 0.05 + 0.03 * (3 - $state) + 0.3 * $slew + 4.0 * $load}]
    set energy [expr {$output eq "S" ? 0.020 + 0.001 * $state : 0.0}]
    return [dict create \
        rise [dict create delay $rise slew [expr {0.1 + 0.5 * $slew + 6.0 * $load}] energy $energy] \
        fall [dict create delay $fall slew [expr {0.08 + 0.5 * $slew + 5.0 * $load}] energy [expr {$energy * 0.75}]]]
}

proc adder_result {cell} {
    set groups {}
    set index 0
    foreach input [dict get $cell inputs] {
        foreach output [dict get $cell outputs] {
            set arc {}
            foreach candidate [char::arcs $cell] {
                if {[dict get $candidate input] eq $input && [dict get $candidate output] eq $output} {
                    set arc $candidate
                }
            }
            set entries [expr {[dict get $arc sense] eq "non_unate" ? [dict get $arc states] : [list {}]}]
            set state 0
            foreach entry $entries {
                set table {}
                for {set row 0} {$row < 7} {incr row} {
                    for {set column 0} {$column < 7} {incr column} {
                        dict set table $row $column [point [lindex $char::slews $row] [lindex $char::loads $column] \
                            [expr {($output eq "S" ? 0.30 : 0.40) + 0.01 * $index}] $state $input $output]
                    }
                }
                if {$entry eq ""} {
                    lappend groups [dict create output $output input $input sense [dict get $arc sense] side {} table $table]
                } else {
                    lappend groups [dict create output $output input $input sense "[dict get $entry sense]_unate" \
                        side [dict get $entry side] table $table]
                }
                incr state
            }
        }
        incr index
    }
    set capacitance {}
    foreach input [dict get $cell inputs] value {0.0071 0.0073 0.0066} {
        dict set capacitance $input [dict create capacitance $value rise $value fall $value \
            rise_range [list [expr {$value * 0.9}] [expr {$value * 1.1}]] \
            fall_range [list [expr {$value * 0.95}] [expr {$value * 1.05}]]]
    }
    set leakage [lmap state [char::states [dict get $cell inputs]] {dict create state $state power 0.03}]
    return [dict create leakage $leakage cell_leakage 0.03 capacitance $capacitance groups $groups]
}

proc cell_group {text cell} {
    set from [string first "    cell (\"$cell\")" $text]
    set to [string first "\n    cell (" $text [expr {$from + 1}]]
    if {$to < 0} {
        set to [string last "\n\}" $text]
    }
    return [string range $text $from $to]
}

set cell [char::describe_cell ivhalf__fa28_1 $here/extracted/ivhalf__fa28_1.spice $here/func/ivhalf__fa28_1.func]
foreach corner [char::read_corners signoff/ivhalf.limits.toml] {
    set name [dict get $corner name]
    set channel [open tests/cases/datasheet/lib/ivhalf__$name.lib]
    set inverter [cell_group [read $channel] ivhalf__inv_1]
    close $channel
    set text [char::liberty_text ivhalf "case library of tests/datasheet.test, written by $here/make_lib.tcl" \
        $corner $char::slews $char::loads [list [dict create cell $cell result [adder_result $cell] area 48.84]]]
    set at [string first "    cell (\"ivhalf__fa28_1\")" $text]
    set text "[string range $text 0 [expr {$at - 1}]]$inverter\n[string range $text $at end]"
    set channel [open $here/lib/ivhalf__$name.lib w]
    puts -nonewline $channel $text
    close $channel
}
