/* written by tests/cases/flip_flop/make_lib.tcl from tests/cases/datasheet/lib and made-up tables */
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

    lu_table_template ("constraint_3") {
        variable_1 : related_pin_transition;
        index_1 ("0.02, 0.2236, 2.5");
    }
    lu_table_template ("constraint_3_3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.02, 0.2236, 2.5");
        index_2 ("0.02, 0.2236, 2.5");
    }
    power_lut_template ("energy_7") {
        variable_1 : input_transition_time;
        index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
    }

    cell ("ivhalf__inv_1") {
        area : 5.8608;
        cell_leakage_power : 0.00593467;
        leakage_power () {
            value : 0.0118378;
            when : "!A";
        }
        leakage_power () {
            value : 3.15196e-05;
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
                        "0.0701164, 0.113863, 0.185123, 0.29775, 0.473805, 0.746989, 1.17036", \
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
                    values ("0.0387132, 0.0396577, 0.0405517, 0.0412239, 0.0416229, 0.0418143, 0.0418406", \
                        "0.0377428, 0.0385344, 0.0394977, 0.0404514, 0.0411378, 0.0415338, 0.0416822", \
                        "0.0384361, 0.0385621, 0.0390331, 0.0398003, 0.0405999, 0.0411972, 0.0415139", \
                        "0.043034, 0.0423109, 0.0415146, 0.0410424, 0.0410223, 0.0412896, 0.0415337", \
                        "0.0562016, 0.0543784, 0.0519086, 0.0490268, 0.0463254, 0.0443816, 0.0432233", \
                        "0.0892099, 0.0859867, 0.0811338, 0.0746677, 0.0670295, 0.0593075, 0.0528527", \
                        "0.166619, 0.161959, 0.154304, 0.142824, 0.127571, 0.109438, 0.0904528");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("-0.00933266, -0.00848437, -0.00768191, -0.00710031, -0.00675698, -0.00657971, -0.00649067", \
                        "-0.0102986, -0.00954542, -0.00854096, -0.00770425, -0.00713318, -0.00679724, -0.00661521", \
                        "-0.0104246, -0.0100633, -0.00932593, -0.00841609, -0.00763983, -0.00710969, -0.00679968", \
                        "-0.00683879, -0.0073688, -0.00773296, -0.00771177, -0.00743573, -0.00708388, -0.00681543", \
                        "0.005596, 0.00368253, 0.00127772, -0.0011828, -0.00320706, -0.00457678, -0.00541428", \
                        "0.0381275, 0.0345883, 0.0292381, 0.0223555, 0.0149517, 0.00815261, 0.00274354", \
                        "0.115212, 0.11005, 0.101542, 0.0887244, 0.0719109, 0.0533976, 0.0356832");
                }
            }
        }
    }

    cell ("ivhalf__dfxtp_1") {
        area : 48.84;
        cell_leakage_power : 0.03;
        leakage_power () {
            value : 0.0265;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0275;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0285;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0295;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.0305;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.0315;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0325;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.0335;
            when : "CLK&D&Q";
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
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
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0052;
            rise_capacitance : 0.0051;
            rise_capacitance_range (0.005, 0.0052);
            fall_capacitance : 0.0053;
            fall_capacitance_range (0.0052, 0.0054);
            internal_power () {
                when : "!D&!Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    values ("0.0504684, 0.0505673, 0.0507884, 0.0512828, 0.0523884, 0.0548604, 0.0603884");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    values ("0.104068, 0.104167, 0.104388, 0.104883, 0.105988, 0.10846, 0.113988");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    values ("0.0613684, 0.0614673, 0.0616884, 0.0621828, 0.0632884, 0.0657604, 0.0712884");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    values ("0.0930684, 0.0931673, 0.0933884, 0.0938828, 0.0949884, 0.0974604, 0.102988");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3") {
                    index_1 ("0.02, 0.2236, 2.5");
                    values ("0.304, 0.34472, 0.8");
                }
                fall_constraint ("constraint_3") {
                    index_1 ("0.02, 0.2236, 2.5");
                    values ("0.352, 0.37236, 0.6");
                }
            }
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0031;
            rise_capacitance : 0.003;
            rise_capacitance_range (0.0029, 0.0031);
            fall_capacitance : 0.0032;
            fall_capacitance_range (0.0031, 0.0033);
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3_3") {
                    index_1 ("0.02, 0.2236, 2.5");
                    index_2 ("0.02, 0.2236, 2.5");
                    values ("0.106, 0.14672, 0.602", \
                        "0.12636, 0.16708, 0.62236", \
                        "0.354, 0.39472, 0.85");
                }
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.02, 0.2236, 2.5");
                    index_2 ("0.02, 0.2236, 2.5");
                    values ("0.121, 0.127108, 0.1954", \
                        "0.125072, 0.13118, 0.199472", \
                        "0.1706, 0.176708, 0.245");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3_3") {
                    index_1 ("0.02, 0.2236, 2.5");
                    index_2 ("0.02, 0.2236, 2.5");
                    values ("-0.0196, -0.017564, 0.0052", \
                        "-0.017564, -0.015528, 0.007236", \
                        "0.0052, 0.007236, 0.03");
                }
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.02, 0.2236, 2.5");
                    index_2 ("0.02, 0.2236, 2.5");
                    values ("0.011, 0.015072, 0.0606", \
                        "0.017108, 0.02118, 0.066708", \
                        "0.0854, 0.089472, 0.135");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.128;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.414, 0.422, 0.438, 0.47, 0.534, 0.662, 0.918", \
                        "0.421416, 0.429416, 0.445416, 0.477416, 0.541416, 0.669416, 0.925416", \
                        "0.438, 0.446, 0.462, 0.494, 0.558, 0.686, 0.942", \
                        "0.47508, 0.48308, 0.49908, 0.53108, 0.59508, 0.72308, 0.97908", \
                        "0.558, 0.566, 0.582, 0.614, 0.678, 0.806, 1.062", \
                        "0.7434, 0.7514, 0.7674, 0.7994, 0.8634, 0.9914, 1.2474", \
                        "1.158, 1.166, 1.182, 1.214, 1.278, 1.406, 1.662");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.113, 0.125, 0.149, 0.197, 0.293, 0.485, 0.869", \
                        "0.114236, 0.126236, 0.150236, 0.198236, 0.294236, 0.486236, 0.870236", \
                        "0.117, 0.129, 0.153, 0.201, 0.297, 0.489, 0.873", \
                        "0.12318, 0.13518, 0.15918, 0.20718, 0.30318, 0.49518, 0.87918", \
                        "0.137, 0.149, 0.173, 0.221, 0.317, 0.509, 0.893", \
                        "0.1679, 0.1799, 0.2039, 0.2519, 0.3479, 0.5399, 0.9239", \
                        "0.237, 0.249, 0.273, 0.321, 0.417, 0.609, 0.993");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.462, 0.469, 0.483, 0.511, 0.567, 0.679, 0.903", \
                        "0.46818, 0.47518, 0.48918, 0.51718, 0.57318, 0.68518, 0.90918", \
                        "0.482, 0.489, 0.503, 0.531, 0.587, 0.699, 0.923", \
                        "0.5129, 0.5199, 0.5339, 0.5619, 0.6179, 0.7299, 0.9539", \
                        "0.582, 0.589, 0.603, 0.631, 0.687, 0.799, 1.023", \
                        "0.7365, 0.7435, 0.7575, 0.7855, 0.8415, 0.9535, 1.1775", \
                        "1.082, 1.089, 1.103, 1.131, 1.187, 1.299, 1.523");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.091, 0.101, 0.121, 0.161, 0.241, 0.401, 0.721", \
                        "0.092236, 0.102236, 0.122236, 0.162236, 0.242236, 0.402236, 0.722236", \
                        "0.095, 0.105, 0.125, 0.165, 0.245, 0.405, 0.725", \
                        "0.10118, 0.11118, 0.13118, 0.17118, 0.25118, 0.41118, 0.73118", \
                        "0.115, 0.125, 0.145, 0.185, 0.265, 0.425, 0.745", \
                        "0.1459, 0.1559, 0.1759, 0.2159, 0.2959, 0.4559, 0.7759", \
                        "0.215, 0.225, 0.245, 0.285, 0.365, 0.525, 0.845");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.06048, 0.06088, 0.06168, 0.06328, 0.06648, 0.07288, 0.08568", \
                        "0.0605789, 0.0609789, 0.0617789, 0.0633789, 0.0665789, 0.0729789, 0.0857789", \
                        "0.0608, 0.0612, 0.062, 0.0636, 0.0668, 0.0732, 0.086", \
                        "0.0612944, 0.0616944, 0.0624944, 0.0640944, 0.0672944, 0.0736944, 0.0864944", \
                        "0.0624, 0.0628, 0.0636, 0.0652, 0.0684, 0.0748, 0.0876", \
                        "0.064872, 0.065272, 0.066072, 0.067672, 0.070872, 0.077272, 0.090072", \
                        "0.0704, 0.0708, 0.0716, 0.0732, 0.0764, 0.0828, 0.0956");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.07028, 0.07048, 0.07088, 0.07168, 0.07328, 0.07648, 0.08288", \
                        "0.0703789, 0.0705789, 0.0709789, 0.0717789, 0.0733789, 0.0765789, 0.0829789", \
                        "0.0706, 0.0708, 0.0712, 0.072, 0.0736, 0.0768, 0.0832", \
                        "0.0710944, 0.0712944, 0.0716944, 0.0724944, 0.0740944, 0.0772944, 0.0836944", \
                        "0.0722, 0.0724, 0.0728, 0.0736, 0.0752, 0.0784, 0.0848", \
                        "0.074672, 0.074872, 0.075272, 0.076072, 0.077672, 0.080872, 0.087272", \
                        "0.0802, 0.0804, 0.0808, 0.0816, 0.0832, 0.0864, 0.0928");
                }
            }
        }
    }
}
