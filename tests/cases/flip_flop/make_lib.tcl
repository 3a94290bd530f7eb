# writes the case libraries of tests/cases/flip_flop/lib: the header and inv_1 of the case
# libraries of tests/cases/datasheet/lib, and a made-up ivhalf__dfxtp_1 in the form of the kit's
# sky130_fd_sc_hd__dfxtp_1, whose tables are linear in each index
# usage: tclsh tests/cases/flip_flop/make_lib.tcl, from the project root

set here tests/cases/flip_flop
set slews {0.02 0.04472 0.1 0.2236 0.5 1.118 2.5}
set loads {0.002 0.004 0.008 0.016 0.032 0.064 0.128}
set constraint_slews {0.02 0.2236 2.5}

# the CLK energy of one edge pair with Q unchanged is set 3 % above that of the hand-built deck
# of report/second_sources.tcl on tests/cases/flip_flop/extracted at tt_025C_3v30, which gave
# 49.7 and 101.7 fJ with D and Q low and 60.3 and 91.1 fJ with both high (in pJ, rise and fall
# for each stored level); lib_switching holds, for D and Q low, the rise of 321.7 fJ of the
# deck's pair that switches Q
set variants [dict create \
    lib [dict create 0 {0.0512 0.1048} 1 {0.0621 0.0938}] \
    lib_switching [dict create 0 {0.3217 0.1048} 1 {0.0621 0.0938}]]

proc quoted {values} {
    return "\"[join [lmap value $values {format %.6g $value}] {, }]\""
}

proc one_index {indent kind template index values} {
    set lines [list "$indent$kind (\"$template\") \{" "$indent    index_1 ([quoted $index]);" \
        "$indent    values ([quoted $values]);" "$indent\}"]
    return [join $lines \n]
}

proc two_index {indent kind template first second formula} {
    set rows {}
    foreach x $first {
        lappend rows [quoted [lmap y $second {apply [list {x y} [list expr $formula]] $x $y}]]
    }
    set lines [list "$indent$kind (\"$template\") \{" "$indent    index_1 ([quoted $first]);" \
        "$indent    index_2 ([quoted $second]);" "$indent    values ([join $rows ", \\\n$indent        "]);" "$indent\}"]
    return [join $lines \n]
}

proc flip_flop {scale clock_energy} {
    global slews loads constraint_slews
    set k $scale
    set out {}
    lappend out "    cell (\"ivhalf__dfxtp_1\") \{"
    lappend out "        area : 48.84;"
    lappend out "        cell_leakage_power : [format %.6g [expr {0.0300 * $k}]];"
    set index 0
    foreach clock {0 1} {
        foreach data {0 1} {
            foreach stored {0 1} {
                set terms [lmap {pin value} [list CLK $clock D $data Q $stored] {expr {$value ? $pin : "!$pin"}}]
                lappend out "        leakage_power () \{"
                lappend out "            value : [format %.6g [expr {(0.0265 + 0.001 * $index) * $k}]];"
                lappend out "            when : \"[join $terms &]\";"
                lappend out "        \}"
                incr index
            }
        }
    }
    lappend out "        ff (\"IQ\", \"IQ_N\") \{"
    lappend out "            clocked_on : \"CLK\";"
    lappend out "            next_state : \"D\";"
    lappend out "        \}"
    foreach {name type role} {VGND primary_ground related_bias_pin:VNB VNB pwell physical_connection:device_layer
            VPB nwell physical_connection:device_layer VPWR primary_power related_bias_pin:VPB} {
        lassign [split $role :] key value
        lappend out "        pg_pin (\"$name\") \{"
        lappend out "            pg_type : \"$type\";"
        lappend out "            $key : \"$value\";"
        lappend out "            voltage_name : \"$name\";"
        lappend out "        \}"
    }

    lappend out "        pin (\"CLK\") \{"
    lappend out "            direction : \"input\";"
    lappend out "            clock : \"true\";"
    lappend out "            capacitance : 0.0052;"
    lappend out "            rise_capacitance : 0.0051;"
    lappend out "            rise_capacitance_range (0.005, 0.0052);"
    lappend out "            fall_capacitance : 0.0053;"
    lappend out "            fall_capacitance_range (0.0052, 0.0054);"
    dict for {stored energies} $clock_energy {
        lappend out "            internal_power () \{"
        lappend out "                when : \"[expr {$stored ? "D&Q" : "!D&!Q"}]\";"
        foreach kind {rise_power fall_power} energy $energies {
            lappend out [one_index "                " $kind energy_7 $slews \
                [lmap slew $slews {expr {($energy + 0.004 * ($slew - 0.2029)) * $k}}]]
        }
        lappend out "            \}"
    }
    lappend out "            timing () \{"
    lappend out "                related_pin : \"CLK\";"
    lappend out "                timing_type : \"min_pulse_width\";"
    lappend out [one_index "                " rise_constraint constraint_3 $constraint_slews \
        [lmap slew $constraint_slews {expr {(0.30 + 0.2 * $slew) * $k}}]]
    lappend out [one_index "                " fall_constraint constraint_3 $constraint_slews \
        [lmap slew $constraint_slews {expr {(0.35 + 0.1 * $slew) * $k}}]]
    lappend out "            \}"
    lappend out "        \}"

    # index_1 is the CLK slew and index_2 the D slew, as in the kit
    lappend out "        pin (\"D\") \{"
    lappend out "            direction : \"input\";"
    lappend out "            capacitance : 0.0031;"
    lappend out "            rise_capacitance : 0.003;"
    lappend out "            rise_capacitance_range (0.0029, 0.0031);"
    lappend out "            fall_capacitance : 0.0032;"
    lappend out "            fall_capacitance_range (0.0031, 0.0033);"
    foreach {type rise fall} [list \
            setup_rising "(0.10 + 0.1 * \$x + 0.2 * \$y) * $k" "(0.12 + 0.02 * \$x + 0.03 * \$y) * $k" \
            hold_rising "(-0.02 + 0.01 * \$x + 0.01 * \$y) * $k" "(0.01 + 0.03 * \$x + 0.02 * \$y) * $k"] {
        lappend out "            timing () \{"
        lappend out "                related_pin : \"CLK\";"
        lappend out "                timing_type : \"$type\";"
        lappend out [two_index "                " rise_constraint constraint_3_3 $constraint_slews $constraint_slews $rise]
        lappend out [two_index "                " fall_constraint constraint_3_3 $constraint_slews $constraint_slews $fall]
        lappend out "            \}"
    }
    lappend out "        \}"

    lappend out "        pin (\"Q\") \{"
    lappend out "            direction : \"output\";"
    lappend out "            function : \"IQ\";"
    lappend out "            max_capacitance : 0.128;"
    lappend out "            timing () \{"
    lappend out "                related_pin : \"CLK\";"
    lappend out "                timing_sense : \"non_unate\";"
    lappend out "                timing_type : \"rising_edge\";"
    foreach {kind formula} [list \
            cell_rise "(0.40 + 0.3 * \$x + 4.0 * \$y) * $k" \
            rise_transition "(0.10 + 0.05 * \$x + 6.0 * \$y) * $k" \
            cell_fall "(0.45 + 0.25 * \$x + 3.5 * \$y) * $k" \
            fall_transition "(0.08 + 0.05 * \$x + 5.0 * \$y) * $k"] {
        lappend out [two_index "                " $kind delay_7_7 $slews $loads $formula]
    }
    lappend out "            \}"
    lappend out "            internal_power () \{"
    lappend out "                related_pin : \"CLK\";"
    lappend out [two_index "                " rise_power energy_7_7 $slews $loads "(0.060 + 0.004 * \$x + 0.2 * \$y) * $k"]
    lappend out [two_index "                " fall_power energy_7_7 $slews $loads "(0.070 + 0.004 * \$x + 0.1 * \$y) * $k"]
    lappend out "            \}"
    lappend out "        \}"
    lappend out "    \}"
    return [join $out \n]
}

dict for {folder clock_energy} $variants {
    foreach corner {tt_025C_3v30 ss_100C_3v00} scale {1.0 1.5} {
        set channel [open tests/cases/datasheet/lib/ivhalf__$corner.lib]
        set source [split [read $channel] \n]
        close $channel
        set header [lrange $source 1 [expr {[lsearch $source {    cell ("ivhalf__inv_1") \{}] - 2}]]
        set start [lsearch $source {    cell ("ivhalf__inv_1") \{}]
        set end [lsearch -start $start $source "    \}"]
        set templates [list \
            "    lu_table_template (\"constraint_3\") \{" \
            "        variable_1 : related_pin_transition;" \
            "        index_1 ([quoted $constraint_slews]);" \
            "    \}" \
            "    lu_table_template (\"constraint_3_3\") \{" \
            "        variable_1 : related_pin_transition;" \
            "        variable_2 : constrained_pin_transition;" \
            "        index_1 ([quoted $constraint_slews]);" \
            "        index_2 ([quoted $constraint_slews]);" \
            "    \}" \
            "    power_lut_template (\"energy_7\") \{" \
            "        variable_1 : input_transition_time;" \
            "        index_1 ([quoted $slews]);" \
            "    \}"]
        set text [concat [list "/* written by tests/cases/flip_flop/make_lib.tcl from tests/cases/datasheet/lib and made-up tables */"] \
            $header $templates [list ""] [lrange $source $start $end] [list "" [flip_flop $scale $clock_energy] "\}"]]
        file mkdir $here/$folder
        set channel [open $here/$folder/ivhalf__$corner.lib w]
        puts $channel [join $text \n]
        close $channel
    }
}
