/* written by char/char.tcl with ngspice from the extracted netlists */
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

    cell ("ivhalf__inv_1") {
        area : 5.8608;
        cell_leakage_power : 0.0881677;
        leakage_power () {
            value : 0.16518;
            when : "!A";
        }
        leakage_power () {
            value : 0.0111557;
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
                        "0.36329, 0.43894, 0.561812, 0.75506, 1.05704, 1.52661, 2.22462");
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
                        "0.353789, 0.4125, 0.506785, 0.65823, 0.908082, 1.29845, 2.04011");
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
                        "0.127193, 0.155508, 0.202932, 0.277413, 0.429671, 0.785567, 1.54765", \
                        "0.209708, 0.248359, 0.310796, 0.412964, 0.57434, 0.866722, 1.55604", \
                        "0.358765, 0.416158, 0.505772, 0.642334, 0.857865, 1.1998, 1.77532");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0324836, 0.0331478, 0.0336971, 0.0340909, 0.0342956, 0.0343732, 0.0343365", \
                        "0.0315353, 0.0322157, 0.0330526, 0.0336184, 0.0340226, 0.0342202, 0.0342555", \
                        "0.031163, 0.0315983, 0.0322609, 0.0330258, 0.0336206, 0.0339952, 0.0341535", \
                        "0.0327556, 0.032575, 0.0325603, 0.0328569, 0.0333475, 0.0337912, 0.0340455", \
                        "0.038649, 0.0377088, 0.0365483, 0.0354406, 0.0347244, 0.0344451, 0.0343664", \
                        "0.0546266, 0.0526261, 0.0498003, 0.0463151, 0.0426651, 0.0395567, 0.0373901", \
                        "0.0934903, 0.0902537, 0.0851884, 0.0781197, 0.0694245, 0.0600551, 0.0514624");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("-0.00655811, -0.00596356, -0.00544009, -0.0050768, -0.00486705, -0.00476264, -0.00470982", \
                        "-0.00760574, -0.00687269, -0.00610712, -0.00550046, -0.00511554, -0.00490055, -0.00478764", \
                        "-0.00834767, -0.00773516, -0.00692937, -0.00613497, -0.00553054, -0.00514605, -0.00492892", \
                        "-0.00738562, -0.00734096, -0.00703601, -0.00649574, -0.00587016, -0.00538556, -0.00507489", \
                        "-0.00198113, -0.00283759, -0.00376956, -0.00450268, -0.00484265, -0.00489094, -0.00483613", \
                        "0.0137394, 0.0116779, 0.00879491, 0.00542956, 0.00217777, -0.000416735, -0.00219862", \
                        "0.0525392, 0.0491813, 0.0438725, 0.036413, 0.0275215, 0.0184986, 0.0106192");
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
