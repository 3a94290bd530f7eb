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

    cell ("ivhalf__fill_1") {
        area : 1.9536;
        is_filler_cell : true;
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

    cell ("ivhalf__conb_1") {
        area : 9.768;
        cell_leakage_power : 0;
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
        pin ("HI") {
            direction : "output";
            function : "(1)";
            max_capacitance : 0.128;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("LO") {
            direction : "output";
            function : "(0)";
            max_capacitance : 0.128;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }

    cell ("ivhalf__ha16_1") {
        area : 33.2112;
        cell_leakage_power : 0.381827;
        leakage_power () {
            value : 0.317322;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.445653;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.446067;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.318264;
            when : "A&B";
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
            capacitance : 0.00825838;
            rise_capacitance : 0.00827264;
            rise_capacitance_range (0.00808137, 0.00846843);
            fall_capacitance : 0.00825074;
            fall_capacitance_range (0.00805353, 0.00845277);
            max_transition : 2.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00864886;
            rise_capacitance : 0.00864686;
            rise_capacitance_range (0.0079431, 0.00941297);
            fall_capacitance : 0.00869209;
            fall_capacitance_range (0.0080227, 0.00941733);
            max_transition : 2.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("S") {
            direction : "output";
            function : "(A ^ B)";
            max_capacitance : 0.128;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                when : "!B";
                sdf_cond : "B == 1'b0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.31028, 0.352946, 0.435831, 0.598092, 0.918804, 1.55701, 2.83127", \
                        "0.316373, 0.359061, 0.441954, 0.604227, 0.924923, 1.56313, 2.83739", \
                        "0.331224, 0.373862, 0.456746, 0.619067, 0.939837, 1.57809, 2.85238", \
                        "0.365701, 0.408102, 0.490858, 0.653287, 0.974294, 1.61277, 2.88722", \
                        "0.427609, 0.469677, 0.551784, 0.713721, 1.03467, 1.67332, 2.94796", \
                        "0.507119, 0.54956, 0.631278, 0.791949, 1.112, 1.75024, 3.02481", \
                        "0.59635, 0.640975, 0.724076, 0.883634, 1.20111, 1.8374, 3.11103");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.20375, 0.259885, 0.373164, 0.601039, 1.0573, 1.96936, 3.79297", \
                        "0.203777, 0.259942, 0.373137, 0.601018, 1.05727, 1.96934, 3.79296", \
                        "0.203898, 0.260021, 0.373252, 0.601054, 1.05729, 1.96936, 3.79296", \
                        "0.204292, 0.260237, 0.373336, 0.601063, 1.0573, 1.96936, 3.79297", \
                        "0.208896, 0.263322, 0.374693, 0.601253, 1.05731, 1.96937, 3.79297", \
                        "0.221129, 0.273158, 0.380155, 0.603215, 1.05768, 1.96945, 3.79297", \
                        "0.242115, 0.293987, 0.397126, 0.61133, 1.05891, 1.96969, 3.79313");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.284938, 0.318927, 0.383527, 0.506675, 0.748228, 1.22899, 2.18937", \
                        "0.291598, 0.326091, 0.39074, 0.513932, 0.755495, 1.23626, 2.19663", \
                        "0.309488, 0.344079, 0.408849, 0.532194, 0.773859, 1.25468, 2.21507", \
                        "0.352501, 0.38717, 0.452204, 0.576001, 0.818089, 1.2992, 2.25978", \
                        "0.436363, 0.471449, 0.537032, 0.661474, 0.904281, 1.38592, 2.34686", \
                        "0.562145, 0.598515, 0.665722, 0.791761, 1.03586, 1.51794, 2.4792", \
                        "0.764264, 0.803005, 0.873001, 1.00119, 1.24567, 1.72842, 2.69041");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.124904, 0.164664, 0.24491, 0.408104, 0.738914, 1.40419, 2.73593", \
                        "0.12501, 0.164773, 0.244978, 0.408147, 0.738958, 1.40423, 2.73594", \
                        "0.125165, 0.164859, 0.245053, 0.408243, 0.739046, 1.40431, 2.736", \
                        "0.125435, 0.16506, 0.245179, 0.408343, 0.739165, 1.40443, 2.73611", \
                        "0.130672, 0.169062, 0.247553, 0.409213, 0.739395, 1.40454, 2.73621", \
                        "0.142527, 0.179876, 0.256349, 0.415137, 0.741897, 1.40513, 2.73628", \
                        "0.166096, 0.201666, 0.274227, 0.426323, 0.747245, 1.40765, 2.7376");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0378356, 0.0380543, 0.0384809, 0.0389085, 0.0392403, 0.0394454, 0.0395197", \
                        "0.0369996, 0.0373117, 0.0377351, 0.038163, 0.0384993, 0.0387074, 0.0387846", \
                        "0.0360417, 0.0363421, 0.0367741, 0.0372168, 0.0375692, 0.0377863, 0.0378756", \
                        "0.035846, 0.0361017, 0.0365037, 0.0369707, 0.0373801, 0.0376572, 0.0377855", \
                        "0.0396084, 0.0397062, 0.0399463, 0.0403292, 0.0407489, 0.041086, 0.0412712", \
                        "0.0536224, 0.0534685, 0.0533789, 0.0534522, 0.0537054, 0.0540095, 0.0542337", \
                        "0.0918293, 0.0913067, 0.0906726, 0.0901013, 0.0897884, 0.0897625, 0.0898728");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.114981, 0.115154, 0.115669, 0.116107, 0.116421, 0.116667, 0.116897", \
                        "0.113874, 0.114307, 0.11485, 0.115299, 0.115615, 0.115863, 0.116087", \
                        "0.113013, 0.113475, 0.114034, 0.114531, 0.114858, 0.115105, 0.115337", \
                        "0.113116, 0.113569, 0.114198, 0.114831, 0.115273, 0.115586, 0.115843", \
                        "0.117221, 0.117599, 0.118205, 0.118924, 0.119536, 0.119964, 0.120275", \
                        "0.131256, 0.131399, 0.131749, 0.132333, 0.132986, 0.1335, 0.133857", \
                        "0.168643, 0.168365, 0.168172, 0.168225, 0.168556, 0.168991, 0.169345");
                }
            }
            timing () {
                related_pin : "A";
                when : "B";
                sdf_cond : "B == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.199443, 0.232998, 0.305546, 0.463134, 0.782679, 1.42066, 2.69509", \
                        "0.204448, 0.240376, 0.313225, 0.471092, 0.790796, 1.42889, 2.70336", \
                        "0.220496, 0.256657, 0.329746, 0.487977, 0.808067, 1.44644, 2.72115", \
                        "0.250968, 0.287778, 0.360282, 0.517962, 0.838481, 1.47734, 2.75246", \
                        "0.298408, 0.341833, 0.420461, 0.576233, 0.895907, 1.5346, 2.80982", \
                        "0.377693, 0.428717, 0.520843, 0.698157, 1.0304, 1.66446, 2.93631", \
                        "0.529632, 0.595399, 0.710822, 0.916307, 1.29691, 1.97628, 3.23515");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.178918, 0.234578, 0.351154, 0.587363, 1.05523, 1.96927, 3.79318", \
                        "0.179004, 0.234732, 0.351296, 0.587562, 1.05529, 1.96927, 3.79316", \
                        "0.179402, 0.234803, 0.351291, 0.587486, 1.0553, 1.96926, 3.79317", \
                        "0.18468, 0.236672, 0.350912, 0.585852, 1.05488, 1.96924, 3.79315", \
                        "0.224802, 0.269295, 0.37249, 0.593568, 1.05384, 1.96917, 3.79314", \
                        "0.308148, 0.354271, 0.460193, 0.666855, 1.09606, 1.97552, 3.79313", \
                        "0.486407, 0.536744, 0.645791, 0.86243, 1.28076, 2.09593, 3.82099");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.167712, 0.200581, 0.263412, 0.385257, 0.628138, 1.11149, 2.07379", \
                        "0.172185, 0.205157, 0.268085, 0.390021, 0.632946, 1.11633, 2.07869", \
                        "0.180788, 0.213909, 0.277114, 0.399281, 0.642329, 1.12586, 2.08827", \
                        "0.202301, 0.234107, 0.297456, 0.419806, 0.662928, 1.14674, 2.10934", \
                        "0.241619, 0.276825, 0.344993, 0.469235, 0.711588, 1.19527, 2.15781", \
                        "0.29037, 0.334504, 0.415441, 0.561862, 0.826053, 1.30984, 2.27014", \
                        "0.332154, 0.39147, 0.497884, 0.685488, 1.00656, 1.55997, 2.53411");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.172985, 0.216965, 0.304232, 0.479232, 0.824251, 1.49721, 2.83068", \
                        "0.17255, 0.216667, 0.303966, 0.479035, 0.824155, 1.49718, 2.83068", \
                        "0.170339, 0.214991, 0.30266, 0.477965, 0.823672, 1.49708, 2.83066", \
                        "0.174156, 0.216739, 0.301306, 0.474615, 0.821989, 1.49675, 2.83065", \
                        "0.213272, 0.252199, 0.328585, 0.488008, 0.822622, 1.49635, 2.83069", \
                        "0.308523, 0.346888, 0.427084, 0.578768, 0.881329, 1.51932, 2.83071", \
                        "0.499703, 0.545785, 0.639158, 0.802109, 1.10559, 1.69441, 2.90315");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.152037, 0.15124, 0.151454, 0.151719, 0.152017, 0.152312, 0.152533", \
                        "0.150035, 0.15003, 0.150463, 0.150654, 0.151005, 0.151319, 0.151567", \
                        "0.148678, 0.148784, 0.149152, 0.149575, 0.149976, 0.150347, 0.15061", \
                        "0.148759, 0.148885, 0.149226, 0.149716, 0.15021, 0.150661, 0.150991", \
                        "0.155156, 0.155119, 0.155147, 0.155286, 0.155574, 0.155935, 0.156267", \
                        "0.179889, 0.179012, 0.177743, 0.176268, 0.174899, 0.173904, 0.173301", \
                        "0.249823, 0.247673, 0.244073, 0.238843, 0.232578, 0.226424, 0.221317");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0553897, 0.0549585, 0.0550799, 0.0552287, 0.0554049, 0.0555899, 0.0557781", \
                        "0.053511, 0.0535356, 0.0537011, 0.053888, 0.0540876, 0.0542822, 0.0544956", \
                        "0.0516695, 0.0517758, 0.0520462, 0.0523295, 0.0526086, 0.0528695, 0.0530838", \
                        "0.0509467, 0.051083, 0.0513837, 0.0517507, 0.0521351, 0.0524812, 0.0527381", \
                        "0.0561221, 0.0560255, 0.0559579, 0.0559702, 0.0560786, 0.0562573, 0.0564546", \
                        "0.0792564, 0.0784018, 0.0771096, 0.0755643, 0.0740621, 0.072859, 0.0720411", \
                        "0.14682, 0.144791, 0.141375, 0.136471, 0.130527, 0.124605, 0.11956");
                }
            }
            timing () {
                related_pin : "B";
                when : "!A";
                sdf_cond : "A == 1'b0";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.290392, 0.329113, 0.406122, 0.561373, 0.87554, 1.50888, 2.78006", \
                        "0.296359, 0.335172, 0.412289, 0.567601, 0.881732, 1.51502, 2.78616", \
                        "0.310672, 0.349697, 0.427175, 0.582794, 0.897019, 1.53023, 2.80125", \
                        "0.340988, 0.380716, 0.459397, 0.61633, 0.931363, 1.5648, 2.83575", \
                        "0.391296, 0.430562, 0.51071, 0.669439, 0.985954, 1.61995, 2.89087", \
                        "0.46017, 0.501469, 0.581495, 0.738785, 1.05184, 1.68669, 2.95753", \
                        "0.529239, 0.573238, 0.654807, 0.813174, 1.13012, 1.76094, 3.02795");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.198291, 0.255646, 0.370431, 0.599733, 1.05689, 1.96938, 3.7932", \
                        "0.198318, 0.255696, 0.370489, 0.599808, 1.05692, 1.96935, 3.79318", \
                        "0.198374, 0.255717, 0.370528, 0.59984, 1.05695, 1.96935, 3.79317", \
                        "0.19902, 0.255918, 0.37053, 0.59982, 1.05694, 1.96935, 3.79316", \
                        "0.196249, 0.252881, 0.367827, 0.599793, 1.05691, 1.96933, 3.79316", \
                        "0.194498, 0.247919, 0.358089, 0.587058, 1.04796, 1.96706, 3.79316", \
                        "0.206669, 0.258803, 0.363822, 0.583508, 1.03703, 1.95418, 3.78485");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.257637, 0.291548, 0.354525, 0.475502, 0.715141, 1.19456, 2.15413", \
                        "0.264275, 0.298167, 0.36121, 0.482227, 0.721837, 1.20122, 2.16075", \
                        "0.28175, 0.315738, 0.379021, 0.500267, 0.739982, 1.21937, 2.17886", \
                        "0.323796, 0.35802, 0.421891, 0.543915, 0.784178, 1.26379, 2.22337", \
                        "0.401685, 0.437219, 0.50258, 0.625745, 0.866799, 1.34683, 2.3065", \
                        "0.52151, 0.558421, 0.625688, 0.750883, 0.993784, 1.47427, 2.43391", \
                        "0.714776, 0.755173, 0.826868, 0.955997, 1.20018, 1.68167, 2.6421");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.12479, 0.164735, 0.245041, 0.4082, 0.73919, 1.40471, 2.73652", \
                        "0.124893, 0.164809, 0.245085, 0.408204, 0.73919, 1.40471, 2.7365", \
                        "0.125072, 0.164878, 0.245102, 0.408218, 0.739204, 1.40468, 2.73648", \
                        "0.125791, 0.165391, 0.245316, 0.408267, 0.739198, 1.40471, 2.73652", \
                        "0.132795, 0.171399, 0.249422, 0.409921, 0.739457, 1.40473, 2.73652", \
                        "0.144777, 0.182529, 0.258402, 0.416109, 0.742708, 1.40578, 2.73652", \
                        "0.170389, 0.207992, 0.281438, 0.432174, 0.75003, 1.40884, 2.73835");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0336107, 0.0328208, 0.0321189, 0.0311353, 0.0301624, 0.0294285, 0.0289687", \
                        "0.0323995, 0.0319703, 0.0313061, 0.0303469, 0.0293733, 0.0286335, 0.0281677", \
                        "0.0312909, 0.0309298, 0.03035, 0.0294651, 0.0285123, 0.0277544, 0.0272646", \
                        "0.030356, 0.0301749, 0.0298837, 0.0293069, 0.0285422, 0.0278323, 0.0273305", \
                        "0.0329436, 0.0329203, 0.032927, 0.0327642, 0.0323309, 0.031747, 0.0312363", \
                        "0.0460994, 0.0460208, 0.0460284, 0.0460477, 0.0459115, 0.0455076, 0.0449818", \
                        "0.0835762, 0.0832546, 0.082931, 0.0826849, 0.0825375, 0.0822897, 0.0818149");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.109267, 0.109552, 0.109553, 0.109329, 0.109009, 0.108704, 0.108498", \
                        "0.108314, 0.108555, 0.108601, 0.108388, 0.108063, 0.107765, 0.107567", \
                        "0.107359, 0.107627, 0.107753, 0.107632, 0.107348, 0.107048, 0.106834", \
                        "0.107573, 0.107916, 0.108147, 0.108273, 0.108145, 0.107926, 0.107735", \
                        "0.112229, 0.112466, 0.112814, 0.113142, 0.113243, 0.113133, 0.11297", \
                        "0.126881, 0.126903, 0.127067, 0.127394, 0.127682, 0.127721, 0.127581", \
                        "0.165156, 0.164798, 0.164469, 0.164348, 0.164461, 0.164581, 0.164501");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                sdf_cond : "A == 1'b1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.166951, 0.198476, 0.27131, 0.428955, 0.749888, 1.38875, 2.66365", \
                        "0.172013, 0.205195, 0.278728, 0.437193, 0.758681, 1.39787, 2.67295", \
                        "0.187567, 0.221202, 0.293736, 0.453056, 0.775507, 1.41539, 2.69094", \
                        "0.217907, 0.255275, 0.322101, 0.48074, 0.80432, 1.44538, 2.72179", \
                        "0.258266, 0.304173, 0.385663, 0.536059, 0.858683, 1.50021, 2.77739", \
                        "0.322747, 0.378494, 0.477308, 0.645888, 0.987165, 1.62451, 2.89905", \
                        "0.429858, 0.505392, 0.635839, 0.842288, 1.23071, 1.92595, 3.19135");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.151217, 0.209904, 0.338436, 0.582417, 1.05348, 1.9693, 3.79297", \
                        "0.15152, 0.209937, 0.338821, 0.582703, 1.0536, 1.9693, 3.79296", \
                        "0.15226, 0.208094, 0.337328, 0.582457, 1.05357, 1.9693, 3.79296", \
                        "0.15837, 0.212204, 0.330124, 0.579882, 1.05263, 1.96929, 3.79296", \
                        "0.198946, 0.247994, 0.349415, 0.58322, 1.05011, 1.96919, 3.79296", \
                        "0.281578, 0.329241, 0.438727, 0.646389, 1.0945, 1.97871, 3.79296", \
                        "0.466957, 0.514924, 0.623925, 0.836809, 1.27766, 2.11195, 3.82631");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.150659, 0.183505, 0.246918, 0.369754, 0.613435, 1.09706, 2.05968", \
                        "0.1541, 0.18708, 0.250669, 0.373671, 0.61745, 1.10115, 2.06384", \
                        "0.165366, 0.198425, 0.262307, 0.385642, 0.629687, 1.11359, 2.07636", \
                        "0.197705, 0.229501, 0.293, 0.416376, 0.660601, 1.14473, 2.10767", \
                        "0.255089, 0.295264, 0.367478, 0.491293, 0.734465, 1.21788, 2.1804", \
                        "0.327682, 0.37933, 0.473229, 0.636903, 0.910107, 1.3893, 2.34823", \
                        "0.418601, 0.487186, 0.610757, 0.824641, 1.18763, 1.77514, 2.7389");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.170184, 0.214513, 0.303477, 0.481994, 0.827346, 1.49834, 2.83137", \
                        "0.169398, 0.213888, 0.302918, 0.481558, 0.827252, 1.49832, 2.83136", \
                        "0.167087, 0.212331, 0.301837, 0.480778, 0.82711, 1.49829, 2.83134", \
                        "0.176014, 0.217305, 0.302192, 0.478697, 0.826589, 1.49822, 2.83136", \
                        "0.230278, 0.271645, 0.346281, 0.50426, 0.830389, 1.4983, 2.83135", \
                        "0.3314, 0.382252, 0.473893, 0.634626, 0.925879, 1.52539, 2.83134", \
                        "0.527346, 0.594169, 0.707493, 0.899062, 1.22974, 1.77771, 2.91989");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.126414, 0.126238, 0.126703, 0.127093, 0.127405, 0.127631, 0.127744", \
                        "0.124307, 0.124703, 0.125361, 0.125926, 0.126403, 0.126719, 0.126883", \
                        "0.122549, 0.122861, 0.123666, 0.124487, 0.125196, 0.125663, 0.125923", \
                        "0.122653, 0.122887, 0.123285, 0.124236, 0.125142, 0.125842, 0.126274", \
                        "0.129488, 0.129463, 0.129246, 0.129645, 0.130416, 0.131191, 0.13176", \
                        "0.154468, 0.153453, 0.152205, 0.150551, 0.149723, 0.149263, 0.149073", \
                        "0.223298, 0.2208, 0.217107, 0.211847, 0.20656, 0.201515, 0.197254");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.041794, 0.0413821, 0.0415427, 0.0417297, 0.0419358, 0.0421397, 0.0423387", \
                        "0.0395952, 0.0396759, 0.0399047, 0.0401735, 0.0404268, 0.040658, 0.0408972", \
                        "0.0376412, 0.0377979, 0.0381302, 0.0384968, 0.0388461, 0.0391475, 0.0393975", \
                        "0.0375062, 0.0376469, 0.037947, 0.0383461, 0.0387707, 0.0391548, 0.039458", \
                        "0.0444506, 0.0442792, 0.0440976, 0.044014, 0.0440726, 0.0442309, 0.0444299", \
                        "0.0698492, 0.0689154, 0.0674822, 0.0657551, 0.064077, 0.0627473, 0.0618569", \
                        "0.138351, 0.136414, 0.133074, 0.128164, 0.122167, 0.116134, 0.110964");
                }
            }
        }
        pin ("CO") {
            direction : "output";
            function : "(A & B)";
            max_capacitance : 0.128;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.276178, 0.318943, 0.401716, 0.563848, 0.884395, 1.52241, 2.79651", \
                        "0.282032, 0.324759, 0.407537, 0.569674, 0.890248, 1.52828, 2.80237", \
                        "0.296779, 0.339488, 0.422208, 0.584344, 0.905006, 1.54313, 2.81729", \
                        "0.331081, 0.373737, 0.456284, 0.618417, 0.939375, 1.57788, 2.85231", \
                        "0.382005, 0.425336, 0.508363, 0.67041, 0.991548, 1.63052, 2.9054", \
                        "0.44133, 0.486305, 0.570384, 0.732752, 1.05416, 1.69321, 2.96848", \
                        "0.502314, 0.550704, 0.638786, 0.803019, 1.1236, 1.76242, 3.03779");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.140869, 0.196541, 0.309784, 0.537926, 0.994349, 1.90626, 3.72946", \
                        "0.140936, 0.196629, 0.309834, 0.537961, 0.994365, 1.90626, 3.72946", \
                        "0.141362, 0.196907, 0.310049, 0.538043, 0.994389, 1.90628, 3.72947", \
                        "0.142274, 0.197746, 0.310526, 0.538237, 0.994425, 1.90629, 3.72947", \
                        "0.147976, 0.202049, 0.312889, 0.538889, 0.994437, 1.90627, 3.72947", \
                        "0.158666, 0.210724, 0.318547, 0.541809, 0.995401, 1.90645, 3.72942", \
                        "0.181305, 0.231941, 0.335389, 0.550697, 0.998203, 1.90741, 3.72993");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.232243, 0.25515, 0.296196, 0.371562, 0.515617, 0.800027, 1.36688", \
                        "0.239174, 0.26196, 0.303034, 0.378407, 0.52246, 0.806858, 1.37371", \
                        "0.256753, 0.279548, 0.320652, 0.396084, 0.540193, 0.824638, 1.39152", \
                        "0.299029, 0.321872, 0.363108, 0.438782, 0.583133, 0.867713, 1.43466", \
                        "0.3773, 0.401202, 0.444056, 0.520905, 0.665718, 0.950324, 1.5173", \
                        "0.496482, 0.522213, 0.567598, 0.647883, 0.795726, 1.08226, 1.64902", \
                        "0.689799, 0.718955, 0.769553, 0.856031, 1.00862, 1.2965, 1.86579");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0926266, 0.115301, 0.159947, 0.250418, 0.436628, 0.816279, 1.57901", \
                        "0.0928298, 0.115397, 0.160052, 0.250468, 0.436651, 0.816279, 1.579", \
                        "0.092965, 0.115629, 0.160157, 0.250582, 0.436729, 0.816314, 1.57902", \
                        "0.0934985, 0.116204, 0.160681, 0.251078, 0.437057, 0.816432, 1.57903", \
                        "0.102455, 0.124937, 0.168117, 0.255871, 0.43893, 0.816785, 1.57906", \
                        "0.117537, 0.139444, 0.182269, 0.268243, 0.448245, 0.821119, 1.57978", \
                        "0.146752, 0.169139, 0.210696, 0.292598, 0.463788, 0.829335, 1.58525");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.230872, 0.273506, 0.356547, 0.519404, 0.840487, 1.47873, 2.7529", \
                        "0.236292, 0.278888, 0.361941, 0.524845, 0.845973, 1.48423, 2.7584", \
                        "0.25076, 0.293174, 0.376033, 0.53899, 0.860357, 1.49883, 2.77312", \
                        "0.283896, 0.325649, 0.407852, 0.570682, 0.892565, 1.53168, 2.80643", \
                        "0.332135, 0.37418, 0.456382, 0.618296, 0.939994, 1.57959, 2.8549", \
                        "0.391889, 0.434795, 0.516046, 0.676926, 0.998753, 1.63793, 2.9135", \
                        "0.455598, 0.502917, 0.587629, 0.749131, 1.069, 1.70768, 2.98325");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.136731, 0.192837, 0.307372, 0.537065, 0.994225, 1.9062, 3.7294", \
                        "0.136937, 0.193028, 0.307491, 0.537134, 0.994239, 1.90618, 3.72939", \
                        "0.137208, 0.193299, 0.307669, 0.537218, 0.994258, 1.90621, 3.7294", \
                        "0.138449, 0.194074, 0.307952, 0.537272, 0.994266, 1.90621, 3.7294", \
                        "0.145659, 0.199969, 0.310963, 0.538149, 0.994186, 1.90619, 3.7294", \
                        "0.157868, 0.208749, 0.316045, 0.541256, 0.996342, 1.90683, 3.72934", \
                        "0.181451, 0.232683, 0.335287, 0.551648, 1.00098, 1.90961, 3.73097");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.194548, 0.2182, 0.259438, 0.334219, 0.477466, 0.761236, 1.32762", \
                        "0.201198, 0.224726, 0.265976, 0.340768, 0.484019, 0.767793, 1.33418", \
                        "0.218368, 0.241894, 0.283211, 0.358095, 0.501457, 0.785299, 1.35173", \
                        "0.258972, 0.282575, 0.324182, 0.399528, 0.543283, 0.827375, 1.39397", \
                        "0.327046, 0.352488, 0.396559, 0.474293, 0.61876, 0.903002, 1.46968", \
                        "0.433669, 0.461385, 0.508424, 0.589214, 0.736732, 1.02347, 1.59", \
                        "0.606969, 0.639603, 0.693629, 0.782177, 0.935454, 1.22359, 1.7929");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0658516, 0.0886845, 0.133655, 0.225065, 0.412728, 0.793266, 1.5561", \
                        "0.0660432, 0.0887716, 0.133724, 0.225093, 0.412728, 0.793268, 1.5561", \
                        "0.0666245, 0.0889825, 0.13397, 0.225192, 0.41277, 0.793287, 1.55611", \
                        "0.0682267, 0.0905944, 0.135056, 0.225822, 0.413082, 0.793358, 1.55612", \
                        "0.0782183, 0.100666, 0.143969, 0.231734, 0.415167, 0.793628, 1.55612", \
                        "0.0933762, 0.115451, 0.157559, 0.242943, 0.42395, 0.798209, 1.55721", \
                        "0.12291, 0.146153, 0.187797, 0.269106, 0.44037, 0.806735, 1.56302");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0", \
                        "0, 0, 0, 0, 0, 0, 0");
                }
            }
        }
    }
}
