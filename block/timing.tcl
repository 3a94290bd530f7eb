set out build/block
set liberty build/lib/ivhalf__ss_100C_3v00.lib
set rules $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules

if {![file exists $liberty]} {
    error "no slow-corner Liberty at $liberty, so the block cannot be timed"
}

set_thread_count 2
read_db $out/final.odb
read_liberty $liberty

# parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $out/final.spef
read_spef $out/final.spef

# the incrementer, the equality check and the adder keep one bound from their inputs to
# their outputs, since the block has no clock; the compressor column has none, because its
# two sum stages and four-stage ripple take longer, so its worst path is only reported
# the slew and load are about those of an inv_1 driving four inv_1 inputs
set bound 5.0
set bounded {incremented* overflow eq ne sum* cout}
set_cmd_units -time ns -capacitance pF
set_input_transition 0.2 [all_inputs]
set_load 0.016 [all_outputs]
set_max_delay $bound -from [all_inputs] -to [get_ports $bounded]

# the counter's clock; enable and clear arrive with the clock edge, and count is
# taken by a register of the same clock outside
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_input_delay 0 -clock clk [get_ports {enable clear}]
set_output_delay 0 -clock clk [get_ports count*]

report_checks -path_delay max -fields {slew cap input_pins} -digits 3 -unconstrained

# worst path of each part, then of the bounded parts together
proc worst_path {paths label} {
    global liberty
    set worst [lindex $paths 0]
    if {$worst eq ""} {
        error "no path $label"
    }
    set delay [get_property [lindex [get_property $worst points] end] arrival]
    set slack [get_property $worst slack]
    if {$slack eq "" || [string is double -strict $slack] && abs($slack) > 1e20} {
        set text "no bound"
        set slack ""
    } else {
        set text [format "slack %.3f ns" $slack]
    }
    puts [format "worst path%s: %s to %s, %.3f ns at %s, %s" $label \
        [get_full_name [get_property $worst startpoint]] \
        [get_full_name [get_property $worst endpoint]] $delay [file rootname [file tail $liberty]] $text]
    return $slack
}

foreach {part outputs} {incrementer {incremented* overflow} equality {eq ne} adder {sum* cout}} {
    worst_path [find_timing_paths -path_delay max -sort_by_slack -to [get_ports $outputs]] " of the $part"
}
worst_path [find_timing_paths -path_delay max -sort_by_slack -unconstrained -to [get_ports column_sum*]] \
    " of the column"
set counter_slack [worst_path [find_timing_paths -path_delay max -sort_by_slack -to [all_registers -data_pins]] \
    " of the counter at a $period ns clock"]
set slack [worst_path [find_timing_paths -path_delay max -sort_by_slack -to [get_ports $bounded]] ""]
if {$slack eq "" || $slack < 0} {
    error "the worst bounded path misses its $bound ns bound"
}
if {$counter_slack eq "" || $counter_slack < 0} {
    error "the counter misses its $period ns clock period"
}
