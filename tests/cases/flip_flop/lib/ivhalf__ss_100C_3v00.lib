/* written by tests/cases/flip_flop/make_lib.tcl from tests/cases/datasheet/lib and made-up tables */
library ("ivhalf__ss_100C_3v00") {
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
    default_operating_conditions : "ss_100C_3v00";
    operating_conditions ("ss_100C_3v00") {
        voltage : 3;
        process : 1.0;
        temperature : 100;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0;
    nom_temperature : 100;
    nom_voltage : 3;
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 3);
    voltage_map ("VPWR", 3);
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
        cell_leakage_power : 0.0791766;
        leakage_power () {
            value : 0.156188;
            when : "!A";
        }
        leakage_power () {
            value : 0.00216475;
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
            capacitance : 0.00422254;
            rise_capacitance : 0.0042294;
            rise_capacitance_range (0.0042294, 0.0042294);
            fall_capacitance : 0.0042157;
            fall_capacitance_range (0.0042157, 0.0042157);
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
                    values ("0.0636686, 0.0851133, 0.126364, 0.207177, 0.367562, 0.687566, 1.32715", \
                        "0.0704757, 0.0919521, 0.133545, 0.214816, 0.375574, 0.695824, 1.33554", \
                        "0.0894088, 0.110188, 0.151427, 0.232861, 0.394006, 0.714596, 1.35454", \
                        "0.120396, 0.149509, 0.195333, 0.275737, 0.436529, 0.75719, 1.39731", \
                        "0.165886, 0.205403, 0.271031, 0.373742, 0.535696, 0.854781, 1.49413", \
                        "0.240411, 0.294359, 0.382635, 0.524601, 0.746029, 1.08035, 1.71543", \
                        "0.36329, 0.43894, 0.561814, 0.75506, 1.05704, 1.52661, 2.22462");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.057256, 0.0862556, 0.144219, 0.260152, 0.492026, 0.955774, 1.88327", \
                        "0.0574384, 0.086353, 0.14427, 0.260192, 0.492031, 0.955786, 1.88327", \
                        "0.0640686, 0.0885901, 0.144329, 0.260227, 0.492037, 0.955798, 1.88327", \
                        "0.0941366, 0.11593, 0.159924, 0.263001, 0.492042, 0.955799, 1.88327", \
                        "0.13518, 0.168277, 0.223217, 0.311101, 0.507634, 0.955797, 1.88328", \
                        "0.211899, 0.253654, 0.325017, 0.443732, 0.628787, 1.00921, 1.88364", \
                        "0.353789, 0.4125, 0.506788, 0.65823, 0.908082, 1.29845, 2.04011");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0598798, 0.0787525, 0.115174, 0.186652, 0.32859, 0.61186, 1.17807", \
                        "0.065434, 0.0844916, 0.121333, 0.193257, 0.335526, 0.618996, 1.18531", \
                        "0.0806749, 0.0997244, 0.136534, 0.208764, 0.351441, 0.635213, 1.20172", \
                        "0.0998084, 0.127885, 0.172893, 0.245526, 0.38808, 0.671983, 1.23864", \
                        "0.120574, 0.158978, 0.22225, 0.322217, 0.473575, 0.756211, 1.32223", \
                        "0.137678, 0.191047, 0.27799, 0.415728, 0.63066, 0.951461, 1.51348", \
                        "0.132873, 0.207399, 0.328886, 0.519971, 0.814857, 1.26979, 1.95137");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0461765, 0.0699883, 0.117642, 0.212963, 0.403625, 0.784958, 1.54764", \
                        "0.0463747, 0.0700389, 0.117738, 0.212988, 0.403645, 0.784972, 1.54764", \
                        "0.054043, 0.0735986, 0.117822, 0.213045, 0.403682, 0.784987, 1.54764", \
                        "0.0823452, 0.103254, 0.137916, 0.218981, 0.403663, 0.78497, 1.54766", \
                        "0.127193, 0.155508, 0.202932, 0.277413, 0.42967, 0.785567, 1.54765", \
                        "0.209708, 0.248359, 0.310796, 0.412964, 0.57434, 0.866722, 1.55604", \
                        "0.358765, 0.416158, 0.505772, 0.642334, 0.857865, 1.1998, 1.77532");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0324833, 0.0331478, 0.0336971, 0.0340909, 0.0342956, 0.0343733, 0.0343366", \
                        "0.0315353, 0.0322157, 0.0330527, 0.0336184, 0.0340226, 0.0342203, 0.0342556", \
                        "0.031163, 0.0315983, 0.0322609, 0.0330259, 0.0336206, 0.0339953, 0.0341536", \
                        "0.0327556, 0.032575, 0.0325603, 0.0328569, 0.0333476, 0.0337912, 0.0340456", \
                        "0.0386491, 0.0377088, 0.0365484, 0.0354407, 0.0347244, 0.0344451, 0.0343665", \
                        "0.0546266, 0.0526261, 0.0498003, 0.0463151, 0.0426651, 0.0395568, 0.0373902", \
                        "0.0934904, 0.0902535, 0.0851891, 0.0781198, 0.0694246, 0.0600552, 0.0514626");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("-0.00655811, -0.00596356, -0.00544009, -0.00507679, -0.00486703, -0.00476263, -0.00470981", \
                        "-0.00760573, -0.00687271, -0.00610711, -0.00550045, -0.00511552, -0.00490055, -0.00478761", \
                        "-0.00834767, -0.00773519, -0.00692936, -0.00613499, -0.00553055, -0.00514604, -0.00492891", \
                        "-0.00738564, -0.00734094, -0.00703599, -0.00649576, -0.00587017, -0.00538555, -0.00507488", \
                        "-0.00198113, -0.00283759, -0.00376957, -0.00450268, -0.00484265, -0.00489092, -0.00483615", \
                        "0.0137394, 0.0116779, 0.00879491, 0.00542954, 0.00217777, -0.000416725, -0.00219861", \
                        "0.0525393, 0.0491814, 0.0438723, 0.0364128, 0.0275215, 0.0184986, 0.0106193");
                }
            }
        }
    }

    cell ("ivhalf__dfxtp_1") {
        area : 48.84;
        cell_leakage_power : 0.045;
        leakage_power () {
            value : 0.03975;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.04125;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.04275;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.04425;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.04575;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.04725;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.04875;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.05025;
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
                    values ("0.0757026, 0.0758509, 0.0761826, 0.0769242, 0.0785826, 0.0822906, 0.0905826");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    values ("0.156103, 0.156251, 0.156583, 0.157324, 0.158983, 0.162691, 0.170983");
                }
            }
            internal_power () {
                when : "D&Q";
                rise_power ("energy_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    values ("0.0920526, 0.0922009, 0.0925326, 0.0932742, 0.0949326, 0.0986406, 0.106933");
                }
                fall_power ("energy_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    values ("0.139603, 0.139751, 0.140083, 0.140824, 0.142483, 0.146191, 0.154483");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3") {
                    index_1 ("0.02, 0.2236, 2.5");
                    values ("0.456, 0.51708, 1.2");
                }
                fall_constraint ("constraint_3") {
                    index_1 ("0.02, 0.2236, 2.5");
                    values ("0.528, 0.55854, 0.9");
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
                    values ("0.159, 0.22008, 0.903", \
                        "0.18954, 0.25062, 0.93354", \
                        "0.531, 0.59208, 1.275");
                }
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.02, 0.2236, 2.5");
                    index_2 ("0.02, 0.2236, 2.5");
                    values ("0.1815, 0.190662, 0.2931", \
                        "0.187608, 0.19677, 0.299208", \
                        "0.2559, 0.265062, 0.3675");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3_3") {
                    index_1 ("0.02, 0.2236, 2.5");
                    index_2 ("0.02, 0.2236, 2.5");
                    values ("-0.0294, -0.026346, 0.0078", \
                        "-0.026346, -0.023292, 0.010854", \
                        "0.0078, 0.010854, 0.045");
                }
                fall_constraint ("constraint_3_3") {
                    index_1 ("0.02, 0.2236, 2.5");
                    index_2 ("0.02, 0.2236, 2.5");
                    values ("0.0165, 0.022608, 0.0909", \
                        "0.025662, 0.03177, 0.100062", \
                        "0.1281, 0.134208, 0.2025");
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
                    values ("0.621, 0.633, 0.657, 0.705, 0.801, 0.993, 1.377", \
                        "0.632124, 0.644124, 0.668124, 0.716124, 0.812124, 1.00412, 1.38812", \
                        "0.657, 0.669, 0.693, 0.741, 0.837, 1.029, 1.413", \
                        "0.71262, 0.72462, 0.74862, 0.79662, 0.89262, 1.08462, 1.46862", \
                        "0.837, 0.849, 0.873, 0.921, 1.017, 1.209, 1.593", \
                        "1.1151, 1.1271, 1.1511, 1.1991, 1.2951, 1.4871, 1.8711", \
                        "1.737, 1.749, 1.773, 1.821, 1.917, 2.109, 2.493");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.1695, 0.1875, 0.2235, 0.2955, 0.4395, 0.7275, 1.3035", \
                        "0.171354, 0.189354, 0.225354, 0.297354, 0.441354, 0.729354, 1.30535", \
                        "0.1755, 0.1935, 0.2295, 0.3015, 0.4455, 0.7335, 1.3095", \
                        "0.18477, 0.20277, 0.23877, 0.31077, 0.45477, 0.74277, 1.31877", \
                        "0.2055, 0.2235, 0.2595, 0.3315, 0.4755, 0.7635, 1.3395", \
                        "0.25185, 0.26985, 0.30585, 0.37785, 0.52185, 0.80985, 1.38585", \
                        "0.3555, 0.3735, 0.4095, 0.4815, 0.6255, 0.9135, 1.4895");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.693, 0.7035, 0.7245, 0.7665, 0.8505, 1.0185, 1.3545", \
                        "0.70227, 0.71277, 0.73377, 0.77577, 0.85977, 1.02777, 1.36377", \
                        "0.723, 0.7335, 0.7545, 0.7965, 0.8805, 1.0485, 1.3845", \
                        "0.76935, 0.77985, 0.80085, 0.84285, 0.92685, 1.09485, 1.43085", \
                        "0.873, 0.8835, 0.9045, 0.9465, 1.0305, 1.1985, 1.5345", \
                        "1.10475, 1.11525, 1.13625, 1.17825, 1.26225, 1.43025, 1.76625", \
                        "1.623, 1.6335, 1.6545, 1.6965, 1.7805, 1.9485, 2.2845");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.1365, 0.1515, 0.1815, 0.2415, 0.3615, 0.6015, 1.0815", \
                        "0.138354, 0.153354, 0.183354, 0.243354, 0.363354, 0.603354, 1.08335", \
                        "0.1425, 0.1575, 0.1875, 0.2475, 0.3675, 0.6075, 1.0875", \
                        "0.15177, 0.16677, 0.19677, 0.25677, 0.37677, 0.61677, 1.09677", \
                        "0.1725, 0.1875, 0.2175, 0.2775, 0.3975, 0.6375, 1.1175", \
                        "0.21885, 0.23385, 0.26385, 0.32385, 0.44385, 0.68385, 1.16385", \
                        "0.3225, 0.3375, 0.3675, 0.4275, 0.5475, 0.7875, 1.2675");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.09072, 0.09132, 0.09252, 0.09492, 0.09972, 0.10932, 0.12852", \
                        "0.0908683, 0.0914683, 0.0926683, 0.0950683, 0.0998683, 0.109468, 0.128668", \
                        "0.0912, 0.0918, 0.093, 0.0954, 0.1002, 0.1098, 0.129", \
                        "0.0919416, 0.0925416, 0.0937416, 0.0961416, 0.100942, 0.110542, 0.129742", \
                        "0.0936, 0.0942, 0.0954, 0.0978, 0.1026, 0.1122, 0.1314", \
                        "0.097308, 0.097908, 0.099108, 0.101508, 0.106308, 0.115908, 0.135108", \
                        "0.1056, 0.1062, 0.1074, 0.1098, 0.1146, 0.1242, 0.1434");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.10542, 0.10572, 0.10632, 0.10752, 0.10992, 0.11472, 0.12432", \
                        "0.105568, 0.105868, 0.106468, 0.107668, 0.110068, 0.114868, 0.124468", \
                        "0.1059, 0.1062, 0.1068, 0.108, 0.1104, 0.1152, 0.1248", \
                        "0.106642, 0.106942, 0.107542, 0.108742, 0.111142, 0.115942, 0.125542", \
                        "0.1083, 0.1086, 0.1092, 0.1104, 0.1128, 0.1176, 0.1272", \
                        "0.112008, 0.112308, 0.112908, 0.114108, 0.116508, 0.121308, 0.130908", \
                        "0.1203, 0.1206, 0.1212, 0.1224, 0.1248, 0.1296, 0.1392");
                }
            }
        }
    }
}
