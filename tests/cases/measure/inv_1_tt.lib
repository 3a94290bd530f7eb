/* ivhalf__inv_1 at tt_025C_3v30, with figures from measure/pincap.py and measure/energy.py */
library ("ivhalf__tt_025C_3v30") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 3.3;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    operating_conditions ("tt_025C_3v30") {
        process : 1;
        temperature : 25;
        voltage : 3.3;
    }
    default_operating_conditions : "tt_025C_3v30";
    power_lut_template ("energy_3x3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.2, 0.8");
        index_2 ("0.004, 0.016, 0.064");
    }
    cell ("ivhalf__inv_1") {
        area : 5.8608;
        pin ("A") {
            direction : "input";
            capacitance : 0.0043191;
            rise_capacitance : 0.0043397;
            fall_capacitance : 0.0042986;
            rise_capacitance_range (0.0043397, 0.0043397);
            fall_capacitance_range (0.0042986, 0.0042986);
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_3x3") {
                    values ("0.0384153, 0.0403312, 0.0415374", \
                            "0.0414382, 0.0406169, 0.0412258", \
                            "0.0693081, 0.0607315, 0.0506312");
                }
                fall_power ("energy_3x3") {
                    values ("-0.0097124, -0.0078433, -0.0068501", \
                            "-0.0080672, -0.0080183, -0.0071496", \
                            "0.0181630, 0.0093190, 0.0006714");
                }
            }
        }
    }
}
