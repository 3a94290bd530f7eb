/* written by char/char.tcl with ngspice from the extracted netlists */
library ("ivhalf__tt_025C_3v30") {
    technology ("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_max_transition : 2.5;
    default_operating_conditions : "tt_025C_3v30";
    operating_conditions ("tt_025C_3v30") {
        voltage : 3.3;
        process : 1.0;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0;
    nom_temperature : 25;
    nom_voltage : 3.3;
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 3.3);
    voltage_map ("VPWR", 3.3);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
    lu_table_template ("delay_7_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
        index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
    }
    power_lut_template ("energy_7_7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
        index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
    }

    cell ("ivhalf__inv_1") {
        area : 5.8608;
        cell_leakage_power : 0.0168138;
        leakage_power () {
            value : 0.022717;
            when : "!A";
        }
        leakage_power () {
            value : 0.0109107;
            when : "A";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00431139;
            rise_capacitance : 0.00430648;
            rise_capacitance_range (0.00430648, 0.00430648);
            fall_capacitance : 0.0043163;
            fall_capacitance_range (0.0043163, 0.0043163);
            max_transition : 2.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.128;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0478174, 0.0639691, 0.0949667, 0.155452, 0.275143, 0.513685, 0.990288", \
                        "0.0550782, 0.0709708, 0.10198, 0.162767, 0.282794, 0.521583, 0.998334", \
                        "0.0731592, 0.0898242, 0.120101, 0.180541, 0.300654, 0.539667, 1.01661", \
                        "0.0996614, 0.123351, 0.162312, 0.223789, 0.342726, 0.581224, 1.05803", \
                        "0.145171, 0.176361, 0.228155, 0.312541, 0.442417, 0.678004, 1.15285", \
                        "0.223805, 0.267271, 0.337708, 0.449296, 0.627841, 0.903666, 1.37264", \
                        "0.363494, 0.424831, 0.524073, 0.67897, 0.917278, 1.29136, 1.87283");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0415192, 0.0628863, 0.105649, 0.191166, 0.362215, 0.70431, 1.3885", \
                        "0.0417381, 0.0629339, 0.105739, 0.19119, 0.36224, 0.704327, 1.38851", \
                        "0.0531896, 0.0696846, 0.107296, 0.191249, 0.362225, 0.704342, 1.38851", \
                        "0.0769181, 0.097674, 0.130037, 0.20077, 0.362236, 0.704337, 1.38851", \
                        "0.11366, 0.139091, 0.184246, 0.256887, 0.393965, 0.707254, 1.38852", \
                        "0.184477, 0.21817, 0.273273, 0.367234, 0.522621, 0.79359, 1.4044", \
                        "0.314327, 0.363155, 0.440673, 0.560442, 0.754728, 1.0795, 1.62276");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0442779, 0.0582524, 0.0851423, 0.137723, 0.241936, 0.449773, 0.865123", \
                        "0.0496697, 0.0636163, 0.0906979, 0.143589, 0.248079, 0.4561, 0.871553", \
                        "0.060632, 0.0774775, 0.104831, 0.157678, 0.262355, 0.470566, 0.886154", \
                        "0.0708789, 0.0940443, 0.13232, 0.191847, 0.295809, 0.503729, 0.919221", \
                        "0.0780455, 0.109577, 0.161226, 0.244125, 0.372823, 0.580856, 0.994858", \
                        "0.0701163, 0.113863, 0.185123, 0.29775, 0.473805, 0.746989, 1.17036", \
                        "0.0185505, 0.0792481, 0.178253, 0.334358, 0.575612, 0.946621, 1.52134");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.032359, 0.0493024, 0.0832757, 0.15118, 0.287027, 0.55873, 1.10214", \
                        "0.0332948, 0.0495239, 0.0833944, 0.151253, 0.287071, 0.55874, 1.10216", \
                        "0.0463976, 0.0585302, 0.0868008, 0.15126, 0.287085, 0.558762, 1.10216", \
                        "0.0699083, 0.087061, 0.115396, 0.167234, 0.289253, 0.558763, 1.10216", \
                        "0.111648, 0.13411, 0.171777, 0.233921, 0.336844, 0.570851, 1.10217", \
                        "0.187693, 0.22029, 0.271658, 0.352172, 0.483772, 0.693765, 1.14557", \
                        "0.32625, 0.375278, 0.451581, 0.565706, 0.737123, 1.01173, 1.44679");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0387135, 0.0396577, 0.0405517, 0.0412239, 0.0416229, 0.0418142, 0.0418406", \
                        "0.0377427, 0.0385344, 0.0394977, 0.0404514, 0.0411378, 0.0415337, 0.0416821", \
                        "0.0384361, 0.0385621, 0.039033, 0.0398006, 0.0405999, 0.0411971, 0.0415138", \
                        "0.043034, 0.0423109, 0.0415146, 0.0410424, 0.0410222, 0.0412895, 0.0415369", \
                        "0.0562016, 0.0543783, 0.0519086, 0.0490267, 0.0463253, 0.0443816, 0.0432232", \
                        "0.0892102, 0.085987, 0.0811337, 0.0746677, 0.0670295, 0.0593074, 0.0528526", \
                        "0.166619, 0.161959, 0.154304, 0.142824, 0.127571, 0.109438, 0.0904527");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("-0.00933267, -0.00848437, -0.00768191, -0.00710029, -0.006757, -0.0065797, -0.0064907", \
                        "-0.0102986, -0.00954542, -0.00854094, -0.00770426, -0.0071332, -0.00679724, -0.00661521", \
                        "-0.0104246, -0.0100633, -0.00932594, -0.0084161, -0.00763985, -0.00710969, -0.00679971", \
                        "-0.00683877, -0.00736878, -0.00773297, -0.00771176, -0.00743575, -0.00708388, -0.00681546", \
                        "0.00559602, 0.00368254, 0.00127772, -0.0011828, -0.00320707, -0.00457676, -0.00541429", \
                        "0.0381278, 0.0345882, 0.0292381, 0.0223555, 0.0149517, 0.0081526, 0.00274352", \
                        "0.115212, 0.11005, 0.101542, 0.0887243, 0.0719108, 0.0533975, 0.0356834");
                }
            }
        }
    }

    cell ("ivhalf__tap_1") {
        area : 1.9536;
        is_tap_cell : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
    }
}
