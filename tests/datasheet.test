package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source report/datasheet.tcl
source report/second_sources.tcl
set cases tests/cases/datasheet
set work build/datasheets/tests
file delete -force $work
file mkdir $work
set defaults $datasheet::options

# tests/cases/datasheet/lib holds the library header and the groups of inv_1, tap_1, fill_1,
# conb_1 and ha16_1 from build/lib at both corners; lef, extracted and func hold the same cells'
# views, and ivhalf.toml their entries of the sign-off configuration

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

# replace the next 'old' (or the next count of them) after each anchor in turn; an edit
# that finds nothing fails the case
proc edit {path anchors old new {count 1}} {
    set text [read_text $path]
    set at 0
    foreach anchor $anchors {
        set at [string first $anchor $text $at]
        if {$at < 0} {
            error "$path holds no '$anchor' where expected"
        }
    }
    for {set done 0} {$done < $count} {incr done} {
        set found [string first $old $text $at]
        if {$found < 0} {
            error "$path holds no '$old' after [join $anchors {, }]"
        }
        set text [string replace $text $found [expr {$found + [string length $old] - 1}] $new]
        set at [expr {$found + [string length $new]}]
    }
    write_text $path $text
}

proc case_folder {name} {
    global cases work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach part {lib lef extracted func ivhalf.toml} {
        file copy $cases/$part $folder/$part
    }
    return $folder
}

proc run_datasheets {folder args} {
    global defaults
    set datasheet::options $defaults
    datasheet::main [concat [list -out $folder/out -config $folder/ivhalf.toml \
        -liberty $folder/lib/ivhalf__{corner}.lib -lef $folder/lef/{cell}.lef \
        -netlist $folder/extracted/{cell}.spice -function $folder/func/{cell}.func] $args]
}

proc page {folder cell} {
    return [second::read_report $folder/out/$cell.rst]
}

# the one row of a section whose columns hold the given values
proc row {tables section match} {
    if {![dict exists $tables $section]} {
        error "no section '$section'"
    }
    set found [lmap row [dict get $tables $section] {
        set hit 1
        dict for {key value} $match {
            if {[dict get $row $key] ne $value} {
                set hit 0
            }
        }
        if {!$hit} continue
        set row
    }]
    if {[llength $found] != 1} {
        error "[llength $found] rows of '$section' match $match"
    }
    return [lindex $found 0]
}

proc inv_arc {tables corner} {
    return [row $tables Timing [dict create input A output Y corner $corner]]
}

# hand reading of the case Liberty: a table by regexp, a bilinear step inside its grid,
# and the FO4 point of inv_1 as a fixed point of its mean output slew

proc cell_text {path cell} {
    set text [read_text $path]
    set from [string first "cell (\"$cell\")" $text]
    set to [string first "\n    cell (" $text $from]
    return [string range $text $from [expr {$to < 0 ? "end" : $to}]]
}

proc hand_table {text kind} {
    set at [string first "$kind (" $text]
    if {$at < 0} {
        error "no table $kind"
    }
    set body [string range $text $at [string first ");\n" $text [string first "values (" $text $at]]]
    set lists [lmap {- list} [regexp -all -inline {"([^"]*)"} $body] {split [string map {" " ""} $list] ,}]
    return [list [lindex $lists 1] [lindex $lists 2] [lrange $lists 3 end]]
}

proc hand_interpolate {table slew load} {
    lassign $table slews loads rows
    for {set i 0} {[lindex $slews $i+1] < $slew} {incr i} {}
    for {set j 0} {[lindex $loads $j+1] < $load} {incr j} {}
    set u [expr {($slew - [lindex $slews $i]) / ([lindex $slews $i+1] - [lindex $slews $i])}]
    set v [expr {($load - [lindex $loads $j]) / ([lindex $loads $j+1] - [lindex $loads $j])}]
    set low [expr {[lindex $rows $i $j] + $v * ([lindex $rows $i $j+1] - [lindex $rows $i $j])}]
    set high [expr {[lindex $rows $i+1 $j] + $v * ([lindex $rows $i+1 $j+1] - [lindex $rows $i+1 $j])}]
    return [expr {$low + $u * ($high - $low)}]
}

proc hand_point {path} {
    set text [cell_text $path ivhalf__inv_1]
    regexp {pin \("A"\) \{\s*direction : "input";\s*capacitance : ([^;]+);} $text -> capacitance
    set load [expr {4 * $capacitance}]
    set rise [hand_table $text rise_transition]
    set fall [hand_table $text fall_transition]
    set slew 0.1
    for {set pass 0} {$pass < 100} {incr pass} {
        set slew [expr {([hand_interpolate $rise $slew $load] + [hand_interpolate $fall $slew $load]) / 2}]
    }
    return [list $slew $load]
}

# figures of inv_1 against the hand reading

test datasheet-hand-operating-point {the printed FO4 point at tt agrees with the hand fixed point} -body {
    set folder [case_folder point]
    run_datasheets $folder ivhalf__inv_1
    lassign [hand_point $folder/lib/ivhalf__tt_025C_3v30.lib] slew load
    set printed [row [page $folder ivhalf__inv_1] "Operating point" {corner tt_025C_3v30}]
    list [expr {abs([dict get $printed "load (fF)"] - $load * 1e3) < 0.001}] \
        [expr {abs([dict get $printed "input slew (ps)"] - $slew * 1e3) < 0.01}]
} -result {1 1}

test datasheet-hand-rise-delay-inv {the A to Y rise delay of inv_1 at tt is the hand interpolation of cell_rise, within 0.1 ps} -body {
    set folder [case_folder rise_delay]
    run_datasheets $folder ivhalf__inv_1
    set path $folder/lib/ivhalf__tt_025C_3v30.lib
    lassign [hand_point $path] slew load
    set hand [expr {[hand_interpolate [hand_table [cell_text $path ivhalf__inv_1] cell_rise] $slew $load] * 1e3}]
    set printed [dict get [inv_arc [page $folder ivhalf__inv_1] tt_025C_3v30] "rise delay"]
    list [format %.1f $hand] [expr {abs($printed - $hand) <= 0.1}]
} -result {222.0 1}

test datasheet-hand-rise-energy-inv {the rising-output energy of inv_1 at tt is the hand interpolation of rise_power, within 0.1 fJ} -body {
    set folder [case_folder rise_energy]
    run_datasheets $folder ivhalf__inv_1
    set path $folder/lib/ivhalf__tt_025C_3v30.lib
    lassign [hand_point $path] slew load
    set hand [expr {[hand_interpolate [hand_table [cell_text $path ivhalf__inv_1] rise_power] $slew $load] * 1e3}]
    set printed [dict get [inv_arc [page $folder ivhalf__inv_1] tt_025C_3v30] "rise energy"]
    expr {abs($printed - $hand) <= 0.1}
} -result 1

test datasheet-swapped-rise-fall {cell_rise and cell_fall of inv_1 swapped in the tt Liberty change the printed rise delay to the fall delay} -body {
    set folder [case_folder swapped]
    run_datasheets $folder ivhalf__inv_1
    set before [inv_arc [page $folder ivhalf__inv_1] tt_025C_3v30]
    set path $folder/lib/ivhalf__tt_025C_3v30.lib
    edit $path {{cell ("ivhalf__inv_1")} {pin ("Y")}} {cell_rise (} {swap_rise (}
    edit $path {{cell ("ivhalf__inv_1")} {pin ("Y")}} {cell_fall (} {cell_rise (}
    edit $path {{cell ("ivhalf__inv_1")} {pin ("Y")}} {swap_rise (} {cell_fall (}
    run_datasheets $folder ivhalf__inv_1
    set after [inv_arc [page $folder ivhalf__inv_1] tt_025C_3v30]
    list [expr {[dict get $after "rise delay"] != [dict get $before "rise delay"]}] \
        [expr {[dict get $after "rise delay"] == [dict get $before "fall delay"]}] \
        [expr {[dict get $after "fall delay"] == [dict get $before "rise delay"]}]
} -result {1 1 1}

test datasheet-half-adder-as-report {the A to S and CO delays of ha16_1 are those of the comparison report's reading} -body {
    set folder [case_folder as_report]
    run_datasheets $folder ivhalf__ha16_1
    set tables [page $folder ivhalf__ha16_1]
    set path $folder/lib/ivhalf__tt_025C_3v30.lib
    set library [char::read_liberty $path]
    set point [report::operating_point $library $path ivhalf__inv_1]
    set adder [report::half_adder $library $path ivhalf__ha16_1 {S S CO CO}]
    set differences {}
    foreach {output when side} {S !B 0 S B 1 CO {} 1} {
        set printed [row $tables Timing [dict create input A output $output when $when corner tt_025C_3v30]]
        foreach edge {rise fall} {
            set reported [report::delay $adder $output $side $edge $point 1000.0]
            lappend differences [expr {abs([dict get $printed "$edge delay"] - $reported) < 0.051}]
        }
    }
    set differences
} -result {1 1 1 1 1 1}

# one energy for each edge

test datasheet-shared-edge-in-s {an edge of ha16_1 that switches S and CO reads 'in S' in CO's rows} -body {
    set folder [case_folder shared]
    run_datasheets $folder ivhalf__ha16_1
    set tables [page $folder ivhalf__ha16_1]
    lmap input {A B} {
        set printed [row $tables Timing [dict create input $input output CO corner ss_100C_3v00]]
        list [dict get $printed "rise energy"] [dict get $printed "fall energy"]
    }
} -result {{{in S} {in S}} {{in S} {in S}}}

test datasheet-shared-edge-not-zero {a non-zero entry in CO's table for an edge held by S fails} -body {
    set folder [case_folder shared_not_zero]
    edit $folder/lib/ivhalf__tt_025C_3v30.lib {{cell ("ivhalf__ha16_1")} {pin ("CO")} internal_power rise_power values} \
        {"0, 0, 0, 0, 0, 0, 0"} {"0.01, 0.01, 0.01, 0.01, 0.01, 0.01, 0.01"} 7
    run_datasheets $folder ivhalf__ha16_1
} -returnCodes error -match glob -result {*ivhalf__ha16_1/CO from A: rise_power is 0.01 at the FO4 point, although S's table holds that edge*}

# the condensed timing table of a cell with three inputs, on the made-up full adder of
# tests/cases/datasheet/adder, whose S groups are slowest to rise in the last side state and
# slowest to fall in the first

proc adder_folder {name} {
    global cases work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach part {lib lef extracted func ivhalf.toml} {
        file copy $cases/adder/$part $folder/$part
    }
    return $folder
}

proc adder_page {folder} {
    run_datasheets $folder ivhalf__fa28_1
    return [page $folder ivhalf__fa28_1]
}

proc case_lookup {path when kind edge} {
    set library [char::read_liberty $path]
    set point [report::operating_point $library $path ivhalf__inv_1]
    set pin [report::find [report::find $library cell ivhalf__fa28_1 $path] pin S $path]
    set side [dict create]
    foreach term [split $when &] {
        dict set side [string trimleft $term !] [expr {[string index $term 0] ne "!"}]
    }
    set group [report::state_group $pin [expr {$kind eq "cell_" ? "timing" : "internal_power"}] A $side $path]
    set table [report::one_group $group $kind$edge $path]
    return [expr {[report::lookup $table [dict get $point slew] [dict get $point load] $path] * 1000}]
}

test datasheet-condensed-rows {a cell of three inputs has one timing row for each input and output} -body {
    set tables [adder_page [adder_folder condensed_rows]]
    list [dict keys $tables] [lmap row [dict get $tables Timing] {list [dict get $row input] [dict get $row output]}]
} -result {{Ports Size {Operating point} Timing Leakage} {{A S} {B S} {CI S} {A CO} {B CO} {CI CO}}}

test datasheet-condensed-slowest {A to S rises slowest with B and CI high, and falls slowest with both low} -body {
    set folder [adder_folder condensed_slowest]
    set printed [dict get [row [adder_page $folder] Timing {input A output S}] "delay at tt_025C_3v30 (ps)"]
    set path $folder/lib/ivhalf__tt_025C_3v30.lib
    set rise [case_lookup $path B&CI cell_ rise]
    set fall [case_lookup $path !B&!CI cell_ fall]
    set others [lmap when {!B&!CI !B&CI B&!CI} {case_lookup $path $when cell_ rise}]
    list $printed [format "%.1f / %.1f" $rise $fall] [expr {$rise > [tcl::mathfunc::max {*}$others]}]
} -result {{486.6 / 466.6} {486.6 / 466.6} 1}

test datasheet-condensed-energy-of-slowest {the energy of an edge is that of the state with its longest delay} -body {
    set folder [adder_folder condensed_energy]
    set tables [adder_page $folder]
    list [dict get [row $tables Timing {input A output S}] "energy at ss_100C_3v00 (fJ)"] \
        [dict get [row $tables Timing {input CI output CO}] "energy at ss_100C_3v00 (fJ)"]
} -result {{23.0 / 15.0} {in S}}

test datasheet-condensed-moved-state {a state made the slowest to fall moves the fall delay and its energy} -body {
    set folder [adder_folder condensed_moved]
    set path $folder/lib/ivhalf__tt_025C_3v30.lib
    set before [dict get [row [adder_page $folder] Timing {input A output S}] "delay at tt_025C_3v30 (ps)"]
    set text [read_text $path]
    set at [string first {when : "B&CI";} $text [string first {pin ("S")} $text [string first {cell ("ivhalf__fa28_1")} $text]]]
    set from [string first "values (" $text [string first "cell_fall (" $text $at]]
    set to [string first ");" $text $from]
    set row "\"[join [lrepeat 7 0.5] {, }]\""
    write_text $path [string replace $text $from $to "values ([join [lrepeat 7 $row] {, }])"]
    set tables [adder_page $folder]
    list $before [dict get [row $tables Timing {input A output S}] "delay at tt_025C_3v30 (ps)"] \
        [dict get [row $tables Timing {input A output S}] "energy at tt_025C_3v30 (fJ)"]
} -result {{486.6 / 466.6} {486.6 / 500.0} {23.0 / 17.2}}

test datasheet-condensed-missing-state {a side state of S without its timing group fails} -body {
    set folder [adder_folder condensed_missing]
    edit $folder/lib/ivhalf__ss_100C_3v00.lib {{cell ("ivhalf__fa28_1")} {pin ("S")}} {when : "B&CI";} {when : "B&!CI";}
    run_datasheets $folder ivhalf__fa28_1
} -returnCodes error -match glob -result {*ivhalf__fa28_1/S from A when B&!CI: 2 timing groups from A hold with B=1 CI=0, expected one}

test datasheet-two-inputs-keep-every-arc {a cell of two inputs keeps a row for each side state and corner} -body {
    set folder [case_folder two_inputs]
    run_datasheets $folder ivhalf__ha16_1
    llength [dict get [page $folder ivhalf__ha16_1] Timing]
} -result 12

# inputs that are missing or cannot be read; no page is left behind

proc pages {folder} {
    return [lsort [glob -nocomplain -tails -directory $folder/out *.rst]]
}

test datasheet-missing-cell {a cell missing from the ss Liberty fails, names the file and cell, and writes no page} -body {
    set folder [case_folder missing_cell]
    run_datasheets $folder
    edit $folder/lib/ivhalf__ss_100C_3v00.lib {} {cell ("ivhalf__conb_1")} {cell ("ivhalf__conb_2")}
    list [catch {run_datasheets $folder} message] $message [pages $folder]
} -match glob -result {1 {no datasheet written, since these inputs are missing or cannot be read:
*/lib/ivhalf__ss_100C_3v00.lib has no cell ivhalf__conb_1} {}}

test datasheet-lef-without-size {a LEF without SIZE fails} -body {
    set folder [case_folder no_size]
    edit $folder/lef/ivhalf__inv_1.lef {} {  SIZE 1.440 BY 4.070 ;} {}
    run_datasheets $folder ivhalf__inv_1
} -returnCodes error -match glob -result {*/lef/ivhalf__inv_1.lef: no SIZE for ivhalf__inv_1}

test datasheet-lef-garbled-size {a SIZE that cannot be read fails} -body {
    set folder [case_folder garbled_size]
    edit $folder/lef/ivhalf__inv_1.lef {} {SIZE 1.440 BY} {SIZE 1.44O BY}
    run_datasheets $folder ivhalf__inv_1
} -returnCodes error -match glob -result {*/lef/ivhalf__inv_1.lef: cannot read the SIZE of ivhalf__inv_1}

test datasheet-missing-netlist {a missing extracted netlist fails} -body {
    set folder [case_folder no_netlist]
    file delete $folder/extracted/ivhalf__ha16_1.spice
    run_datasheets $folder
} -returnCodes error -match glob -result {*no netlist */extracted/ivhalf__ha16_1.spice}

test datasheet-tap-netlist-unclosed {a netlist of tap_1 without its .ends fails, although tap_1 has no device} -body {
    set folder [case_folder tap_unclosed]
    edit $folder/extracted/ivhalf__tap_1.spice {} {.ends ivhalf__tap_1} {}
    run_datasheets $folder ivhalf__tap_1
} -returnCodes error -match glob -result {*has no complete subcircuit ivhalf__tap_1}

test datasheet-missing-liberty {a missing Liberty fails} -body {
    set folder [case_folder no_liberty]
    file delete $folder/lib/ivhalf__tt_025C_3v30.lib
    run_datasheets $folder
} -returnCodes error -match glob -result {*no Liberty */lib/ivhalf__tt_025C_3v30.lib*}

test datasheet-garbled-table {a table entry that is not a number fails} -body {
    set folder [case_folder garbled_table]
    edit $folder/lib/ivhalf__tt_025C_3v30.lib {{cell ("ivhalf__inv_1")} cell_fall values} 0.0442779 0.04427x9
    run_datasheets $folder ivhalf__inv_1
} -returnCodes error -match glob -result {*cell_fall: '0.04427x9' is not a number}

test datasheet-arc-missing {a side state without its timing group fails} -body {
    set folder [case_folder arc_missing]
    edit $folder/lib/ivhalf__tt_025C_3v30.lib {{cell ("ivhalf__ha16_1")} {pin ("S")} timing timing} {when : "B";} {when : "!B";}
    run_datasheets $folder ivhalf__ha16_1
} -returnCodes error -match glob -result {*2 timing groups from A hold with B=0, expected one}

# the FO4 load of the case inverter is 17.24556 fF; a table of ha16_1 whose loads end just
# below it stops the page, one whose loads end just above it does not

proc short_table {folder last} {
    edit $folder/lib/ivhalf__tt_025C_3v30.lib {{cell ("ivhalf__ha16_1")} {pin ("CO")} cell_rise} \
        {index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");} \
        "index_2 (\"0.002, 0.004, 0.008, 0.01, 0.012, 0.016, $last\");"
}

test datasheet-point-just-outside-table {a load 0.006 fF past a table's last load fails} -body {
    set folder [case_folder outside]
    short_table $folder 0.01724
    run_datasheets $folder ivhalf__ha16_1
} -returnCodes error -match glob -result {*ivhalf__ha16_1/CO from A cell_rise: the point (slew 0.192*, load 0.01724556) lies outside the table}

test datasheet-point-just-inside-table {a load 0.004 fF inside a table's last load is read} -body {
    set folder [case_folder inside]
    short_table $folder 0.01725
    run_datasheets $folder ivhalf__ha16_1
} -result {wrote 1 datasheets in build/datasheets/tests/inside/out}

# least and greatest

proc leakage_row {folder cell corner} {
    return [row [page $folder $cell] Leakage [dict create corner $corner]]
}

test datasheet-leakage-range-both-orders {the state range of inv_1 is the same with its two leakage states in either order} -body {
    set folder [case_folder leakage_order]
    run_datasheets $folder ivhalf__inv_1
    set before [leakage_row $folder ivhalf__inv_1 tt_025C_3v30]
    set path $folder/lib/ivhalf__tt_025C_3v30.lib
    edit $path {{cell ("ivhalf__inv_1")} leakage_power} {value : 0.0118378;} {value : 3.15196e-05;}
    edit $path {{cell ("ivhalf__inv_1")} leakage_power leakage_power} {value : 3.15196e-05;} {value : 0.0118378;}
    run_datasheets $folder ivhalf__inv_1
    set after [leakage_row $folder ivhalf__inv_1 tt_025C_3v30]
    list [dict get $before "range over states (pW)"] [dict get $after "range over states (pW)"]
} -result {0.0315-11.8 0.0315-11.8}

test datasheet-capacitance-range-both-edges {the range of B of ha16_1 spans both edges, whichever edge holds each extreme} -body {
    set folder [case_folder capacitance_order]
    set path $folder/lib/ivhalf__tt_025C_3v30.lib
    edit $path {{cell ("ivhalf__ha16_1")} {pin ("B")}} {rise_capacitance_range (0.00806291, 0.00958124);} \
        {rise_capacitance_range (0.00814067, 0.00958536);}
    edit $path {{cell ("ivhalf__ha16_1")} {pin ("B")}} {fall_capacitance_range (0.00814067, 0.00958536);} \
        {fall_capacitance_range (0.00806291, 0.00958124);}
    run_datasheets $folder ivhalf__ha16_1
    dict get [row [page $folder ivhalf__ha16_1] Ports {port B}] "C at tt_025C_3v30 (fF)"
} -result {8.791 (8.063-9.585)}

# cells without arcs

proc sections {folder cell} {
    return [dict keys [page $folder $cell]]
}

test datasheet-no-arcs-sections {tap_1, fill_1 and conb_1 are written without timing, and inv_1 with it} -body {
    set folder [case_folder no_arcs]
    run_datasheets $folder
    lmap cell {ivhalf__tap_1 ivhalf__fill_1 ivhalf__conb_1 ivhalf__inv_1} {sections $folder $cell}
} -result {{Ports Size Bench} {Ports Size Bench} {Ports Size Levels Leakage} {Ports Size {Operating point} Timing Leakage}}

test datasheet-no-arcs-text {no page of a cell without arcs names an arc, a delay or a slew} -body {
    set folder [case_folder no_arcs_text]
    run_datasheets $folder
    lmap cell {ivhalf__tap_1 ivhalf__fill_1 ivhalf__conb_1} {
        regexp -all {delay|slew|related_pin|when} [read_text $folder/out/$cell.rst]
    }
} -result {0 0 0}

test datasheet-bench-bounds {the tap bench's rows carry the configuration's bounds, and a changed bound is printed} -body {
    set folder [case_folder bench_bounds]
    edit $folder/ivhalf.toml {{name = "tap_vgnd_vnb"}} {max = 1000} {max = 900}
    run_datasheets $folder ivhalf__tap_1 ivhalf__fill_1
    list {*}[lmap name {tap_vpwr_vpb tap_vgnd_vnb} {
        dict get [row [page $folder ivhalf__tap_1] Bench [dict create row $name]] bound
    }] [dict get [row [page $folder ivhalf__fill_1] Bench {row fill_leakage}] bound]
} -result {{at most 1000 ohm} {at most 900 ohm} {at most 0.1 pA}}

test datasheet-bench-pointer {the tap page names its bench command and the section of the measurement write-up} -body {
    set folder [case_folder bench_pointer]
    run_datasheets $folder ivhalf__tap_1
    regexp -inline {The bench runs [^\n]*} [read_text $folder/out/ivhalf__tap_1.rst]
} -result {{The bench runs ``${PYTHON_EXE:-python3} measure/tap_resistance.py``, whose method is described in Measurement checks, section Tie resistance of tap_1.}}

test datasheet-bench-without-spec {a bench with no [[spec]] row fails} -body {
    set folder [case_folder bench_without_spec]
    edit $folder/ivhalf.toml {} {figure = "fill.leakage_pa"} {figure = "other.leakage_pa"}
    run_datasheets $folder ivhalf__fill_1
} -returnCodes error -match glob -result {*no \[\[spec\]\] row bounds a figure of the bench fill of ivhalf__fill_1}

test datasheet-bench-without-section {a measurement write-up without a section on the cell fails} -body {
    set folder [case_folder bench_without_section]
    write_text $folder/README.md [string map {"## Leakage of fill_1" "## Leakage of the filler"} [read_text measure/README.md]]
    run_datasheets $folder -measure $folder/README.md ivhalf__fill_1
} -returnCodes error -match glob -result {*README.md has 0 sections that name fill_1, expected one}

test datasheet-conb-levels {the levels of conb_1 at each corner} -body {
    set folder [case_folder conb_levels]
    run_datasheets $folder ivhalf__conb_1
    set tables [page $folder ivhalf__conb_1]
    lmap output {HI LO} {
        set printed [row $tables Levels [dict create output $output]]
        list [dict get $printed level] [dict get $printed bound] \
            [dict get $printed "tt_025C_3v30 (V)"] [dict get $printed "ss_100C_3v00 (V)"]
    }
} -result {{1 {at least VDD - 0.03 V} 3.270 2.970} {0 {at most 0.03 V} 0.030 0.030}}

test datasheet-conb-garbled-level {a level that cannot be read fails} -body {
    set folder [case_folder conb_garbled]
    edit $folder/ivhalf.toml {} {HI = [0.03, "vdd - 0.03"]} {HI = [0.03, "vdd * 0.99"]}
    run_datasheets $folder ivhalf__conb_1
} -returnCodes error -match glob -result {*levels of ivhalf__conb_1/HI: cannot read the level 'vdd \* 0.99'}

test datasheet-conb-without-levels {a tie cell without levels in the configuration fails} -body {
    set folder [case_folder conb_without_levels]
    edit $folder/ivhalf.toml {} {levels = } {# levels = }
    run_datasheets $folder ivhalf__conb_1
} -returnCodes error -match glob -result {*ivhalf__conb_1 has no input and the configuration gives no levels for its outputs}

# pages and configuration

test datasheet-first-line {every page says in its first line what wrote it} -body {
    set folder [case_folder first_line]
    run_datasheets $folder
    lsort -unique [lmap cell [datasheet::library_cells [datasheet::read_toml $folder/ivhalf.toml] x] {
        string range [lindex [split [read_text $folder/out/$cell.rst] \n] 0] 0 33
    }]
} -result {{.. written by report/datasheet.tcl}}

test datasheet-size-inv-tap {width, height, area, devices and gate width of inv_1 and tap_1} -body {
    set folder [case_folder size]
    run_datasheets $folder ivhalf__inv_1 ivhalf__tap_1
    lmap cell {ivhalf__inv_1 ivhalf__tap_1} {dict values [lindex [dict get [page $folder $cell] Size] 0]}
} -result {{1.44 4.07 5.861 2 2.25} {0.48 4.07 1.954 0 0.00}}

test datasheet-config-cells {the cell list is read from a list over several lines, with a comment inside} -body {
    datasheet::library_cells [datasheet::read_toml $cases/ivhalf.toml] $cases/ivhalf.toml
} -result {ivhalf__inv_1 ivhalf__tap_1 ivhalf__fill_1 ivhalf__conb_1 ivhalf__ha16_1}

test datasheet-config-inline-table {an inline table reads as a dictionary} -body {
    dict get [datasheet::entry [datasheet::read_toml $cases/ivhalf.toml] cell ivhalf__conb_1] start
} -result {nx vdd px 0 HI 0 LO vdd}

test datasheet-config-garbled {a configuration line that cannot be read fails with its line number} -body {
    set folder [case_folder config_garbled]
    edit $folder/ivhalf.toml {} {tap = "ivhalf__tap_1"} {tap = ivhalf__tap_1}
    run_datasheets $folder
} -returnCodes error -match glob -result {*/ivhalf.toml:8: cannot read the value 'ivhalf__tap_1'}

test datasheet-config-unclosed-list {a list that is never closed fails} -body {
    set folder [case_folder config_unclosed]
    edit $folder/ivhalf.toml {} {"ivhalf__ha16_1",   # a comment inside the list} {"ivhalf__ha16_1",}
    edit $folder/ivhalf.toml {} "\n\]\n" "\n"
    run_datasheets $folder
} -returnCodes error -match glob -result {*/ivhalf.toml:*: cannot read *}

test datasheet-cell-outside-library {a cell that the configuration does not list fails} -body {
    set folder [case_folder outside_library]
    run_datasheets $folder ivhalf__nand2_1
} -returnCodes error -result {ivhalf__nand2_1 is not in [library] cells of build/datasheets/tests/outside_library/ivhalf.toml}

test datasheet-list-cells {-list prints the configuration's cells} -body {
    set datasheet::options $defaults
    datasheet::main [list -list -config $cases/ivhalf.toml]
} -result {ivhalf__inv_1 ivhalf__tap_1 ivhalf__fill_1 ivhalf__conb_1 ivhalf__ha16_1}

set failed $tcltest::numTests(Failed)
# column widths of the table directive

proc widths {headers rows} {
    regexp {:widths: ([0-9 ]+)} [datasheet::sheet_table $headers $rows] -> widths
    return $widths
}

test datasheet-widths-values-and-header-words {a column is as wide as its longest value or header word, plus two} -body {
    widths {{rise delay} port} {{525.6 VGND} {31.25 A}}
} -result {7 6}

test datasheet-widths-prose-capped {prose of 39, 40, 41 and 60 characters counts 39, 40, 40 and 40} -body {
    lmap length {39 40 41 60} {
        widths {about} [list [list [string range [string repeat "word " 12] 0 [expr {$length - 1}]]]]
    }
} -result {41 42 42 42}

test datasheet-widths-long-word-kept {a word longer than 40 characters keeps its whole width} -body {
    widths {row} [list [list [string repeat x 45]] [list short]]
} -result 47

test datasheet-widths-table-read-back {the indented table reads back as the simple table it holds} -body {
    set path $work/widths.rst
    write_text $path "Size\n----\n\n[datasheet::sheet_table {{width (um)} devices} {{8.16 16}}]\n"
    second::read_report $path
} -result {Size {{{width (um)} 8.16 devices 16}}}

# the flip-flop: tests/cases/flip_flop holds inv_1 and a made-up dfxtp_1 whose tables are linear
# in each index, so that every figure at the FO4 point is known by hand

proc flip_flop_folder {name} {
    global work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach part {lib lef extracted func ivhalf.toml} {
        file copy tests/cases/flip_flop/$part $folder/$part
    }
    return $folder
}

proc flip_flop_page {folder} {
    run_datasheets $folder ivhalf__dfxtp_1
    return [page $folder ivhalf__dfxtp_1]
}

# the printed FO4 point of a corner, in ns and pF
proc printed_point {tables corner} {
    set printed [row $tables "Operating point" [dict create corner $corner]]
    return [list [expr {[dict get $printed "input slew (ps)"] / 1e3}] [expr {[dict get $printed "load (fF)"] / 1e3}]]
}

proc near {printed hand} {
    return [expr {abs($printed - $hand) <= 0.1}]
}

test datasheet-ff-sections {the flip-flop page has its ports, size, point, timing, constraints, clock energy and leakage} -body {
    set tables [flip_flop_page [flip_flop_folder ff_sections]]
    lsort [dict keys $tables]
} -result {{Clock energy} Constraints Leakage {Operating point} Ports Size Timing}

test datasheet-ff-delay {CLK to Q delays and slews at each corner are the tables at the printed point} -body {
    set tables [flip_flop_page [flip_flop_folder ff_delay]]
    set result {}
    foreach corner {tt_025C_3v30 ss_100C_3v00} scale {1.0 1.5} {
        lassign [printed_point $tables $corner] slew load
        set printed [row $tables Timing [dict create output Q corner $corner]]
        lappend result [near [dict get $printed "rise delay"] [expr {(0.40 + 0.3 * $slew + 4.0 * $load) * $scale * 1e3}]] \
            [near [dict get $printed "fall slew"] [expr {(0.08 + 0.05 * $slew + 5.0 * $load) * $scale * 1e3}]]
    }
    set result
} -result {1 1 1 1}

test datasheet-ff-constraints {setup, hold and widths of both D edges at both corners are the tables at the printed slew} -body {
    set tables [flip_flop_page [flip_flop_folder ff_constraints]]
    set result {}
    foreach corner {tt_025C_3v30 ss_100C_3v00} scale {1.0 1.5} {
        set slew [lindex [printed_point $tables $corner] 0]
        set printed [row $tables Constraints [dict create corner $corner]]
        foreach {column formula} {
            "setup rise" {0.10 + 0.3 * $slew} "setup fall" {0.12 + 0.05 * $slew}
            "hold rise" {-0.02 + 0.02 * $slew} "hold fall" {0.01 + 0.05 * $slew}
            "high width" {0.30 + 0.2 * $slew} "low width" {0.35 + 0.1 * $slew}} {
            lappend result [near [dict get $printed $column] [expr "($formula) * $scale * 1e3"]]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test datasheet-ff-clock-energy {the CLK pair energy of each stored level is rise plus fall power at the printed slew} -body {
    set tables [flip_flop_page [flip_flop_folder ff_energy]]
    set slew [lindex [printed_point $tables tt_025C_3v30] 0]
    set printed [row $tables "Clock energy" {corner tt_025C_3v30}]
    list [near [dict get $printed "both low"] [expr {(0.0512 + 0.1048 + 0.008 * ($slew - 0.2029)) * 1e3}]] \
        [near [dict get $printed "both high"] [expr {(0.0621 + 0.0938 + 0.008 * ($slew - 0.2029)) * 1e3}]]
} -result {1 1}

test datasheet-ff-leakage {the leakage range spans the eight states of the case} -body {
    set tables [flip_flop_page [flip_flop_folder ff_leakage]]
    dict get [row $tables Leakage {corner tt_025C_3v30}] "range over states (pW)"
} -result {26.5-33.5}

test datasheet-ff-function {the page gives Q = D at the rising edge of CLK} -body {
    set folder [flip_flop_folder ff_function]
    flip_flop_page $folder
    string match "*with the function ``Q = D`` at the rising edge of CLK.*" [read_text $folder/out/ivhalf__dfxtp_1.rst]
} -result 1

test datasheet-ff-no-pulse-width {a Liberty without min_pulse_width fails and writes no page} -body {
    set folder [flip_flop_folder ff_no_width]
    edit $folder/lib/ivhalf__ss_100C_3v00.lib {{cell ("ivhalf__dfxtp_1")}} min_pulse_width minimum_period
    list [catch {flip_flop_page $folder} message] $message [file exists $folder/out/ivhalf__dfxtp_1.rst]
} -match glob -result {1 {no datasheet written*ivhalf__dfxtp_1: 0 min_pulse_width groups on CLK, expected one} 0}

test datasheet-ff-no-hold {a Liberty without hold_rising fails} -body {
    set folder [flip_flop_folder ff_no_hold]
    edit $folder/lib/ivhalf__tt_025C_3v30.lib {{cell ("ivhalf__dfxtp_1")}} hold_rising hold_falling
    flip_flop_page $folder
} -returnCodes error -match glob -result {*ivhalf__dfxtp_1: 0 hold_rising groups on D, expected one}

test datasheet-ff-no-arc {a Q without its rising_edge arc fails} -body {
    set folder [flip_flop_folder ff_no_arc]
    edit $folder/lib/ivhalf__tt_025C_3v30.lib {{cell ("ivhalf__dfxtp_1")}} rising_edge falling_edge
    flip_flop_page $folder
} -returnCodes error -match glob -result {*rising_edge arc*}

test datasheet-ff-seven-leakage-states {a Liberty with seven of the eight leakage states fails} -body {
    set folder [flip_flop_folder ff_leakage_states]
    edit $folder/lib/ivhalf__tt_025C_3v30.lib {{cell ("ivhalf__dfxtp_1")}} "leakage_power () \{" "other_power () \{"
    flip_flop_page $folder
} -returnCodes error -match glob -result {*ivhalf__dfxtp_1 has 7 leakage_power states, expected 8 of CLK, D and the stored level}

test datasheet-ff-garbled-function {a function file with a garbled ff line fails} -body {
    set folder [flip_flop_folder ff_garbled]
    write_text $folder/func/ivhalf__dfxtp_1.func "ff IQ clocked_on CLK next_state D\nQ = IQ\n"
    flip_flop_page $folder
} -returnCodes error -match glob -result {*cannot read the ff line*}


cleanupTests
exit [expr {$failed > 0}]
