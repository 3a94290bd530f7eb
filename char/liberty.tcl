namespace eval char {}

proc char::number {value} {
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc char::quoted_list {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

proc char::table_lines {indent slews loads values} {
    set lines {}
    lappend lines "$indent    index_1 ([quoted_list $slews]);"
    lappend lines "$indent    index_2 ([quoted_list $loads]);"
    set rows {}
    foreach row $values {
        lappend rows [quoted_list $row]
    }
    lappend lines "$indent    values ([join $rows ", \\\n$indent        "]);"
    return [join $lines \n]
}

proc char::table_values {table rows columns edge field} {
    set values {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend line [dict get $table $row $column $edge $field]
        }
        lappend values $line
    }
    return $values
}

proc char::pin_capacitance_lines {summary slowest} {
    set out {}
    lappend out "            capacitance : [number [dict get $summary capacitance]];"
    lappend out "            rise_capacitance : [number [dict get $summary rise]];"
    lappend out "            rise_capacitance_range ([join [lmap value [dict get $summary rise_range] {number $value}] {, }]);"
    lappend out "            fall_capacitance : [number [dict get $summary fall]];"
    lappend out "            fall_capacitance_range ([join [lmap value [dict get $summary fall_range] {number $value}] {, }]);"
    lappend out "            max_transition : [number $slowest];"
    lappend out "            related_ground_pin : \"VGND\";"
    lappend out "            related_power_pin : \"VPWR\";"
    return $out
}

proc char::liberty_text {library header corner slews loads cells} {
    variable delay_level
    variable slew_low
    variable slew_high
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set rows [llength $slews]
    set columns [llength $loads]
    set template "delay_${rows}_${columns}"
    set power_template "energy_${rows}_${columns}"
    set slowest [lindex $slews end]

    set out {}
    lappend out "/* $header */"
    lappend out "library (\"${library}__$name\") \{"
    lappend out "    technology (\"cmos\");"
    lappend out "    delay_model : \"table_lookup\";"
    lappend out "    bus_naming_style : \"%s\[%d\]\";"
    lappend out "    time_unit : \"1ns\";"
    lappend out "    voltage_unit : \"1V\";"
    lappend out "    leakage_power_unit : \"1nW\";"
    lappend out "    current_unit : \"1mA\";"
    lappend out "    pulling_resistance_unit : \"1kohm\";"
    lappend out "    capacitive_load_unit (1.0, \"pf\");"
    lappend out "    default_cell_leakage_power : 0.0;"
    lappend out "    default_fanout_load : 1.0;"
    lappend out "    default_inout_pin_cap : 0.0;"
    lappend out "    default_input_pin_cap : 0.0;"
    lappend out "    default_output_pin_cap : 0.0;"
    lappend out "    default_max_transition : [number $slowest];"
    lappend out "    default_operating_conditions : \"$name\";"
    lappend out "    operating_conditions (\"$name\") \{"
    lappend out "        voltage : [number $vdd];"
    lappend out "        process : 1.0;"
    lappend out "        temperature : [number [dict get $corner temp]];"
    lappend out "        tree_type : \"balanced_tree\";"
    lappend out "    \}"
    lappend out "    nom_process : 1.0;"
    lappend out "    nom_temperature : [number [dict get $corner temp]];"
    lappend out "    nom_voltage : [number $vdd];"
    lappend out "    voltage_map (\"VGND\", 0.0);"
    lappend out "    voltage_map (\"VNB\", 0.0);"
    lappend out "    voltage_map (\"VPB\", [number $vdd]);"
    lappend out "    voltage_map (\"VPWR\", [number $vdd]);"
    foreach {attribute share} [list input_threshold $delay_level output_threshold $delay_level \
        slew_lower_threshold $slew_low slew_upper_threshold $slew_high] {
        foreach edge {fall rise} {
            lappend out "    ${attribute}_pct_$edge : [format %.1f [expr {$share * 100}]];"
        }
    }
    lappend out "    slew_derate_from_library : 1.0;"
    lappend out "    lu_table_template (\"$template\") \{"
    lappend out "        variable_1 : input_net_transition;"
    lappend out "        variable_2 : total_output_net_capacitance;"
    lappend out "        index_1 ([quoted_list $slews]);"
    lappend out "        index_2 ([quoted_list $loads]);"
    lappend out "    \}"
    lappend out "    power_lut_template (\"$power_template\") \{"
    lappend out "        variable_1 : input_transition_time;"
    lappend out "        variable_2 : total_output_net_capacitance;"
    lappend out "        index_1 ([quoted_list $slews]);"
    lappend out "        index_2 ([quoted_list $loads]);"
    lappend out "    \}"
    if {[llength [lsearch -all -inline -exact [lmap entry $cells {sequential_cell [dict get $entry cell]}] 1]]} {
        lappend out {*}[sequential_templates $slews]
    }

    foreach entry $cells {
        set cell [dict get $entry cell]
        set result [dict get $entry result]
        lappend out ""
        lappend out "    cell (\"[dict get $cell name]\") \{"
        lappend out "        area : [number [dict get $entry area]];"
        switch -- [dict get $cell physical] {
            tap {lappend out "        is_tap_cell : true;"}
            filler {lappend out "        is_filler_cell : true;"}
        }
        if {[dict size $result]} {
            lappend out "        cell_leakage_power : [number [dict get $result cell_leakage]];"
            if {[llength [dict get $cell inputs]]} {
                foreach leak [dict get $result leakage] {
                    lappend out "        leakage_power () \{"
                    lappend out "            value : [number [dict get $leak power]];"
                    lappend out "            when : \"[condition [dict get $leak state]]\";"
                    lappend out "        \}"
                }
            }
        }
        if {[sequential_cell $cell]} {
            set ff [dict get $cell ff]
            lappend out "        ff (\"[dict get $ff state]\",\"[dict get $ff inverse]\") \{"
            lappend out "            clocked_on : \"[dict get $ff clocked_on]\";"
            lappend out "            next_state : \"[dict get $ff next_state]\";"
            lappend out "        \}"
        }
        lappend out "        pg_pin (\"VGND\") \{"
        lappend out "            pg_type : \"primary_ground\";"
        lappend out "            related_bias_pin : \"VNB\";"
        lappend out "            voltage_name : \"VGND\";"
        lappend out "        \}"
        lappend out "        pg_pin (\"VNB\") \{"
        lappend out "            pg_type : \"pwell\";"
        lappend out "            physical_connection : \"device_layer\";"
        lappend out "            voltage_name : \"VNB\";"
        lappend out "        \}"
        lappend out "        pg_pin (\"VPB\") \{"
        lappend out "            pg_type : \"nwell\";"
        lappend out "            physical_connection : \"device_layer\";"
        lappend out "            voltage_name : \"VPB\";"
        lappend out "        \}"
        lappend out "        pg_pin (\"VPWR\") \{"
        lappend out "            pg_type : \"primary_power\";"
        lappend out "            related_bias_pin : \"VPB\";"
        lappend out "            voltage_name : \"VPWR\";"
        lappend out "        \}"

        if {[sequential_cell $cell]} {
            lappend out {*}[sequential_pins $cell $result $slews $loads]
            lappend out "    \}"
            continue
        }
        foreach input [dict get $cell inputs] {
            lappend out "        pin (\"$input\") \{"
            lappend out "            direction : \"input\";"
            lappend out {*}[pin_capacitance_lines [dict get $result capacitance $input] $slowest]
            lappend out "        \}"
        }

        foreach output [dict get $cell outputs] {
            lappend out "        pin (\"$output\") \{"
            lappend out "            direction : \"output\";"
            lappend out "            function : \"([string trim [dict get $cell functions $output text]])\";"
            lappend out "            max_capacitance : [number [lindex $loads end]];"
            lappend out "            power_down_function : \"(!VPWR + VGND)\";"
            lappend out "            related_ground_pin : \"VGND\";"
            lappend out "            related_power_pin : \"VPWR\";"
            foreach group [dict get $result groups] {
                if {[dict get $group output] ne $output} {
                    continue
                }
                set table [dict get $group table]
                set condition [condition [dict get $group side]]
                lappend out "            timing () \{"
                lappend out "                related_pin : \"[dict get $group input]\";"
                if {$condition ne ""} {
                    lappend out "                when : \"$condition\";"
                    lappend out "                sdf_cond : \"[verilog_condition [dict get $group side]]\";"
                }
                lappend out "                timing_sense : \"[dict get $group sense]\";"
                lappend out "                timing_type : \"combinational\";"
                foreach {kind edge field} {cell_rise rise delay rise_transition rise slew cell_fall fall delay fall_transition fall slew} {
                    lappend out "                $kind (\"$template\") \{"
                    lappend out [table_lines "                " $slews $loads \
                        [table_values $table $rows $columns $edge $field]]
                    lappend out "                \}"
                }
                lappend out "            \}"
                lappend out "            internal_power () \{"
                lappend out "                related_pin : \"[dict get $group input]\";"
                if {$condition ne ""} {
                    lappend out "                when : \"$condition\";"
                }
                foreach {kind edge} {rise_power rise fall_power fall} {
                    lappend out "                $kind (\"$power_template\") \{"
                    lappend out [table_lines "                " $slews $loads \
                        [table_values $table $rows $columns $edge energy]]
                    lappend out "                \}"
                }
                lappend out "            \}"
            }
            lappend out "        \}"
        }
        lappend out "    \}"
    }
    lappend out "\}"
    return [join $out \n]\n
}

# a reader for the Liberty that liberty_text writes: groups, simple and complex attributes

proc char::liberty_tokens {text} {
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [string map [list "\\\n" " "] $text]
    set tokens {}
    set pattern {\s*("(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+)}
    set start 0
    while {[regexp -start $start -indices $pattern $text match token]} {
        lassign $token from to
        lappend tokens [string range $text $from $to]
        set start [expr {[lindex $match 1] + 1}]
    }
    if {[string trim [string range $text $start end]] ne ""} {
        error "cannot read Liberty near '[string range $text $start [expr {$start + 40}]]'"
    }
    return $tokens
}

proc char::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc char::read_liberty {path} {
    if {![file exists $path]} {
        error "no Liberty $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    variable liberty [liberty_tokens $text]
    variable cursor 0
    set group [liberty_statement]
    if {$cursor != [llength $liberty]} {
        error "$path: text after the library group"
    }
    return $group
}

proc char::liberty_next {} {
    variable liberty
    variable cursor
    if {$cursor >= [llength $liberty]} {
        error "the Liberty ends early"
    }
    set token [lindex $liberty $cursor]
    incr cursor
    return $token
}

proc char::liberty_expect {expected} {
    set token [liberty_next]
    if {$token ne $expected} {
        error "expected '$expected' in Liberty, found '$token'"
    }
}

# a statement is {kind name args}, a group also carries its statements
proc char::liberty_statement {} {
    variable liberty
    variable cursor
    set name [liberty_next]
    set token [liberty_next]
    if {$token eq ":"} {
        set value [unquote [liberty_next]]
        liberty_expect ";"
        return [list attribute $name $value]
    }
    if {$token ne "("} {
        error "unexpected '$token' after '$name' in Liberty"
    }
    set arguments {}
    while {[set token [liberty_next]] ne ")"} {
        if {$token ne ","} {
            lappend arguments [unquote $token]
        }
    }
    set token [liberty_next]
    if {$token eq ";"} {
        return [list complex $name $arguments]
    }
    if {$token ne "\{"} {
        error "unexpected '$token' after '$name (...)' in Liberty"
    }
    set body {}
    while {[lindex $liberty $cursor] ne "\}"} {
        lappend body [liberty_statement]
    }
    incr cursor
    if {[lindex $liberty $cursor] eq ";"} {
        incr cursor
    }
    return [list group $name $arguments $body]
}

proc char::liberty_groups {group kind} {
    set result {}
    foreach statement [lindex $group 3] {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $kind} {
            lappend result $statement
        }
    }
    return $result
}

proc char::liberty_attribute {group name} {
    foreach statement [lindex $group 3] {
        if {[lindex $statement 0] in {attribute complex} && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return ""
}

proc char::liberty_find {group kind name} {
    foreach statement [liberty_groups $group $kind] {
        if {[lindex $statement 2 0] eq $name} {
            return $statement
        }
    }
    error "no $kind $name in Liberty"
}

proc char::liberty_table {group} {
    set slews [lmap value [split [lindex [liberty_attribute $group index_1] 0] ,] {string trim $value}]
    set loads [lmap value [split [lindex [liberty_attribute $group index_2] 0] ,] {string trim $value}]
    set values [lmap row [liberty_attribute $group values] {lmap value [split $row ,] {string trim $value}}]
    return [dict create slews $slews loads $loads values $values]
}

# bilinear in the table, straight lines past its edges
proc char::interpolate {table slew load} {
    set slews [dict get $table slews]
    set loads [dict get $table loads]
    set row [bracket $slews $slew]
    set column [bracket $loads $load]
    set s0 [lindex $slews $row]
    set s1 [lindex $slews $row+1]
    set l0 [lindex $loads $column]
    set l1 [lindex $loads $column+1]
    set u [expr {($slew - $s0) / ($s1 - $s0)}]
    set v [expr {($load - $l0) / ($l1 - $l0)}]
    set values [dict get $table values]
    set v00 [lindex $values $row $column]
    set v01 [lindex $values $row $column+1]
    set v10 [lindex $values $row+1 $column]
    set v11 [lindex $values $row+1 $column+1]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

proc char::bracket {index value} {
    set last [expr {[llength $index] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$value < [lindex $index $i+1]} {
            return $i
        }
    }
    return $last
}
