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
        cell_leakage_power : 8.2434e-07;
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
        cell_leakage_power : 0.0285607;
        leakage_power () {
            value : 0.023751;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0333419;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0333297;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0238201;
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
            capacitance : 0.00841709;
            rise_capacitance : 0.00843207;
            rise_capacitance_range (0.00823024, 0.00863885);
            fall_capacitance : 0.00840734;
            fall_capacitance_range (0.00820103, 0.00861885);
            max_transition : 2.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00879124;
            rise_capacitance : 0.00878935;
            rise_capacitance_range (0.00806291, 0.00958124);
            fall_capacitance : 0.00883353;
            fall_capacitance_range (0.00814067, 0.00958536);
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
                    values ("0.223674, 0.254532, 0.314634, 0.43235, 0.664912, 1.12757, 2.05121", \
                        "0.229156, 0.260003, 0.320094, 0.437814, 0.670383, 1.13304, 2.05669", \
                        "0.242741, 0.273481, 0.333514, 0.451264, 0.68392, 1.14666, 2.07036", \
                        "0.272409, 0.302746, 0.362369, 0.47996, 0.712701, 1.17562, 2.09946", \
                        "0.314719, 0.344732, 0.403552, 0.520358, 0.752638, 1.21547, 2.13938", \
                        "0.360754, 0.391198, 0.449598, 0.564693, 0.795334, 1.25728, 2.1808", \
                        "0.391156, 0.423368, 0.482858, 0.596065, 0.823198, 1.28258, 2.20436");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.145625, 0.186258, 0.268305, 0.43332, 0.763559, 1.42374, 2.74382", \
                        "0.145698, 0.186303, 0.268372, 0.43332, 0.763557, 1.42372, 2.74381", \
                        "0.145793, 0.186457, 0.268403, 0.433382, 0.763594, 1.42374, 2.74382", \
                        "0.146655, 0.186893, 0.26855, 0.433347, 0.76358, 1.42374, 2.74382", \
                        "0.151409, 0.190515, 0.270334, 0.43374, 0.763606, 1.42374, 2.74382", \
                        "0.16288, 0.200207, 0.276339, 0.435375, 0.763751, 1.42381, 2.74382", \
                        "0.177476, 0.214682, 0.288089, 0.44122, 0.76454, 1.42333, 2.74391");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.201442, 0.224808, 0.269066, 0.353228, 0.518099, 0.84621, 1.50171", \
                        "0.208324, 0.232058, 0.276417, 0.360679, 0.525636, 0.853812, 1.50938", \
                        "0.226427, 0.250207, 0.294672, 0.379092, 0.544208, 0.87249, 1.52814", \
                        "0.268622, 0.29237, 0.336991, 0.42175, 0.587239, 0.915799, 1.57163", \
                        "0.342241, 0.366574, 0.41191, 0.497346, 0.663146, 0.991961, 1.64797", \
                        "0.462223, 0.487517, 0.533744, 0.619867, 0.786151, 1.11542, 1.77148", \
                        "0.666117, 0.694054, 0.743539, 0.832327, 0.999636, 1.32842, 1.98463");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0834895, 0.11014, 0.163969, 0.273577, 0.496079, 0.943929, 1.84061", \
                        "0.0837448, 0.11024, 0.164078, 0.273698, 0.496194, 0.944031, 1.84067", \
                        "0.0839307, 0.110461, 0.164219, 0.273811, 0.496331, 0.944155, 1.84081", \
                        "0.0846951, 0.110974, 0.164548, 0.273957, 0.496416, 0.944246, 1.84089", \
                        "0.0911394, 0.116568, 0.168447, 0.275917, 0.496912, 0.94433, 1.84095", \
                        "0.102449, 0.1264, 0.176082, 0.280569, 0.49945, 0.945264, 1.84108", \
                        "0.128025, 0.150726, 0.196953, 0.295258, 0.506465, 0.947832, 1.84228");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0437585, 0.04405, 0.0446054, 0.0451726, 0.0456224, 0.0458962, 0.0459949", \
                        "0.0428019, 0.0432026, 0.0437536, 0.0443219, 0.044771, 0.0450514, 0.0451534", \
                        "0.0418248, 0.0421749, 0.0427263, 0.0433164, 0.0438073, 0.0441207, 0.0442492", \
                        "0.0436797, 0.0438774, 0.0442694, 0.0448113, 0.0453484, 0.045741, 0.0459322", \
                        "0.0540153, 0.0539312, 0.053976, 0.054237, 0.0546577, 0.0550635, 0.0553141", \
                        "0.0850217, 0.0845307, 0.0839812, 0.0835783, 0.0834865, 0.0836547, 0.0838492", \
                        "0.163279, 0.162235, 0.160825, 0.159287, 0.15804, 0.157317, 0.157066");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.140232, 0.140425, 0.140984, 0.141449, 0.141771, 0.141997, 0.142206", \
                        "0.138607, 0.139152, 0.139762, 0.140273, 0.140636, 0.140877, 0.141089", \
                        "0.138004, 0.138538, 0.139207, 0.139837, 0.140229, 0.140488, 0.140712", \
                        "0.140353, 0.14081, 0.141513, 0.142267, 0.142839, 0.143205, 0.143491", \
                        "0.151643, 0.151879, 0.152363, 0.153035, 0.153687, 0.154148, 0.154464", \
                        "0.182697, 0.182513, 0.182476, 0.182724, 0.1832, 0.183648, 0.183957", \
                        "0.260505, 0.259583, 0.258584, 0.257761, 0.257355, 0.257301, 0.257369");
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
                    values ("0.143968, 0.168356, 0.220827, 0.335012, 0.566552, 1.02887, 1.95245", \
                        "0.149315, 0.175466, 0.228207, 0.342699, 0.574432, 1.03688, 1.96056", \
                        "0.164003, 0.190339, 0.243056, 0.357626, 0.589715, 1.05245, 1.97634", \
                        "0.190992, 0.218589, 0.270739, 0.383976, 0.616078, 1.07909, 2.00325", \
                        "0.233623, 0.266228, 0.325956, 0.44297, 0.672794, 1.13424, 2.05753", \
                        "0.324339, 0.363116, 0.431909, 0.560522, 0.810065, 1.26832, 2.18452", \
                        "0.497133, 0.549428, 0.640013, 0.79714, 1.07669, 1.5798, 2.49692");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.127755, 0.16802, 0.252436, 0.423395, 0.762003, 1.42366, 2.74397", \
                        "0.127936, 0.168158, 0.252555, 0.423531, 0.762085, 1.42367, 2.74396", \
                        "0.128561, 0.168281, 0.252348, 0.42312, 0.762021, 1.42369, 2.74396", \
                        "0.140133, 0.175426, 0.254833, 0.421631, 0.76137, 1.42368, 2.74395", \
                        "0.179133, 0.212547, 0.285698, 0.440135, 0.765939, 1.42358, 2.74394", \
                        "0.262051, 0.293772, 0.368297, 0.52074, 0.821289, 1.44627, 2.74393", \
                        "0.42926, 0.470878, 0.552717, 0.706354, 1.00707, 1.59098, 2.81007");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.113678, 0.136034, 0.178923, 0.262066, 0.427688, 0.757704, 1.41467", \
                        "0.116938, 0.13933, 0.182339, 0.265576, 0.431245, 0.761299, 1.4183", \
                        "0.124146, 0.146212, 0.189399, 0.27279, 0.438521, 0.768713, 1.4258", \
                        "0.141918, 0.164202, 0.207307, 0.290284, 0.455761, 0.786029, 1.44319", \
                        "0.164564, 0.191397, 0.240252, 0.330934, 0.498263, 0.827511, 1.48397", \
                        "0.180282, 0.215494, 0.27815, 0.389014, 0.582883, 0.928268, 1.58079", \
                        "0.159648, 0.206737, 0.291768, 0.439776, 0.690007, 1.10169, 1.8086");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.112943, 0.142882, 0.20156, 0.319669, 0.553028, 1.0066, 1.90441", \
                        "0.112305, 0.142438, 0.201197, 0.319317, 0.552858, 1.00657, 1.90441", \
                        "0.111339, 0.14095, 0.199703, 0.318014, 0.552126, 1.00643, 1.9044", \
                        "0.124666, 0.150851, 0.205159, 0.317639, 0.549809, 1.00609, 1.90442", \
                        "0.170421, 0.194787, 0.245983, 0.346286, 0.562203, 1.00756, 1.90447", \
                        "0.268537, 0.294656, 0.349109, 0.45082, 0.648719, 1.05787, 1.91331", \
                        "0.453402, 0.489056, 0.560713, 0.680683, 0.884371, 1.28185, 2.04672");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.183437, 0.182544, 0.182896, 0.183153, 0.18348, 0.18378, 0.183981", \
                        "0.180748, 0.180856, 0.181302, 0.181672, 0.182117, 0.18243, 0.182668", \
                        "0.179695, 0.179919, 0.180315, 0.180863, 0.181358, 0.181823, 0.182103", \
                        "0.183147, 0.183263, 0.183584, 0.184048, 0.184572, 0.185087, 0.185453", \
                        "0.201513, 0.200963, 0.20025, 0.199538, 0.199043, 0.198841, 0.198815", \
                        "0.258675, 0.25664, 0.253427, 0.249163, 0.244513, 0.240342, 0.237184", \
                        "0.403151, 0.399772, 0.393815, 0.384275, 0.371154, 0.356413, 0.342549");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0637516, 0.0632762, 0.0634468, 0.0636312, 0.0638289, 0.0640334, 0.0642085", \
                        "0.0613315, 0.0614453, 0.0617001, 0.0619677, 0.0622214, 0.0624431, 0.0626364", \
                        "0.0594531, 0.0596125, 0.0599874, 0.060354, 0.0607318, 0.0610406, 0.0612874", \
                        "0.0615839, 0.0616301, 0.061776, 0.0620307, 0.0623297, 0.0625999, 0.0628634", \
                        "0.0776641, 0.077053, 0.0762276, 0.0753508, 0.0746248, 0.0741297, 0.0738518", \
                        "0.131336, 0.129393, 0.126314, 0.122246, 0.117801, 0.113739, 0.110523", \
                        "0.272166, 0.268691, 0.262647, 0.253409, 0.240991, 0.227232, 0.214467");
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
                    values ("0.210921, 0.239173, 0.295103, 0.407476, 0.634848, 1.09355, 2.01466", \
                        "0.216162, 0.244471, 0.30051, 0.412995, 0.640395, 1.09905, 2.02013", \
                        "0.228458, 0.25697, 0.313448, 0.426423, 0.654121, 1.11285, 2.03387", \
                        "0.251379, 0.280407, 0.337928, 0.452302, 0.681069, 1.14025, 2.06134", \
                        "0.286613, 0.315273, 0.371239, 0.484696, 0.714651, 1.17442, 2.09554", \
                        "0.321008, 0.350893, 0.408536, 0.52304, 0.750462, 1.20713, 2.12829", \
                        "0.333503, 0.365879, 0.424713, 0.537258, 0.764489, 1.22343, 2.13743");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.14166, 0.183244, 0.266433, 0.432439, 0.763239, 1.42373, 2.74398", \
                        "0.14174, 0.183287, 0.266472, 0.432492, 0.763305, 1.42374, 2.74397", \
                        "0.141921, 0.183384, 0.266461, 0.432487, 0.763327, 1.42377, 2.74397", \
                        "0.143334, 0.183988, 0.266522, 0.432438, 0.763297, 1.42378, 2.74396", \
                        "0.136079, 0.175991, 0.259976, 0.427413, 0.762127, 1.42376, 2.74396", \
                        "0.139849, 0.177894, 0.256259, 0.418859, 0.751982, 1.41697, 2.74395", \
                        "0.149793, 0.187103, 0.260675, 0.416449, 0.74507, 1.40705, 2.73342");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.182713, 0.206241, 0.249609, 0.332399, 0.495981, 0.823213, 1.47821", \
                        "0.189371, 0.21287, 0.25632, 0.339171, 0.502771, 0.829987, 1.48497", \
                        "0.207289, 0.230884, 0.274552, 0.357664, 0.521439, 0.848711, 1.50372", \
                        "0.24809, 0.271854, 0.315989, 0.399693, 0.56391, 0.891385, 1.54645", \
                        "0.317301, 0.342075, 0.387415, 0.472595, 0.637369, 0.965008, 1.62005", \
                        "0.432889, 0.459093, 0.506192, 0.592363, 0.757946, 1.08637, 1.74126", \
                        "0.629034, 0.658687, 0.710798, 0.802462, 0.972035, 1.3012, 1.9565");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0836664, 0.110551, 0.164411, 0.273854, 0.496348, 0.944328, 1.84106", \
                        "0.0837731, 0.110649, 0.164419, 0.273899, 0.496355, 0.944337, 1.84106", \
                        "0.0841662, 0.110878, 0.164563, 0.2739, 0.49635, 0.944348, 1.84106", \
                        "0.0859866, 0.112043, 0.165227, 0.27411, 0.496389, 0.94435, 1.84106", \
                        "0.092297, 0.117932, 0.170204, 0.277059, 0.497482, 0.944376, 1.84107", \
                        "0.104353, 0.12946, 0.179363, 0.28258, 0.5002, 0.945817, 1.84141", \
                        "0.129633, 0.155204, 0.204524, 0.304119, 0.513391, 0.950716, 1.84322");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.038718, 0.0378727, 0.0370688, 0.0358135, 0.034475, 0.0334222, 0.0327191", \
                        "0.0372784, 0.0368748, 0.0361283, 0.0349284, 0.0336137, 0.0325477, 0.0318346", \
                        "0.0358647, 0.0355419, 0.03497, 0.0339668, 0.0327722, 0.0317358, 0.0310063", \
                        "0.0359996, 0.0359191, 0.0357732, 0.0353172, 0.0345277, 0.0336597, 0.0329533", \
                        "0.0447984, 0.0447436, 0.0447677, 0.0447112, 0.0443617, 0.0437181, 0.0430183", \
                        "0.0747119, 0.0744311, 0.0741977, 0.0740452, 0.0738802, 0.0734643, 0.0727876", \
                        "0.151826, 0.151105, 0.150224, 0.149336, 0.148668, 0.148153, 0.147496");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.132934, 0.133272, 0.133283, 0.133005, 0.132565, 0.132232, 0.131927", \
                        "0.131614, 0.132017, 0.131981, 0.131745, 0.131339, 0.130964, 0.130707", \
                        "0.130991, 0.131306, 0.13151, 0.131445, 0.13113, 0.130788, 0.130533", \
                        "0.133944, 0.134226, 0.134568, 0.134765, 0.134673, 0.134421, 0.134186", \
                        "0.145738, 0.145866, 0.146132, 0.146456, 0.146589, 0.146454, 0.146223", \
                        "0.177664, 0.177393, 0.177224, 0.177282, 0.177447, 0.177442, 0.177224", \
                        "0.25629, 0.255362, 0.254323, 0.253444, 0.252946, 0.252709, 0.25243");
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
                    values ("0.120155, 0.14312, 0.196206, 0.310284, 0.542977, 1.00603, 1.93001", \
                        "0.125496, 0.149416, 0.202783, 0.317576, 0.550864, 1.01429, 1.9385", \
                        "0.140476, 0.165141, 0.216031, 0.331123, 0.565287, 1.02944, 1.95415", \
                        "0.165261, 0.195096, 0.242859, 0.355467, 0.589919, 1.05491, 1.98036", \
                        "0.202217, 0.23657, 0.299632, 0.411402, 0.643473, 1.10726, 2.03234", \
                        "0.273222, 0.317232, 0.39358, 0.51593, 0.772288, 1.23636, 2.15527", \
                        "0.39668, 0.457585, 0.562184, 0.72715, 1.013, 1.53258, 2.46054");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.106518, 0.14982, 0.242971, 0.418952, 0.760581, 1.42368, 2.74382", \
                        "0.106931, 0.149271, 0.242802, 0.419085, 0.760669, 1.42369, 2.74381", \
                        "0.107848, 0.147137, 0.240095, 0.418352, 0.760427, 1.42368, 2.74382", \
                        "0.120624, 0.157133, 0.236414, 0.415395, 0.758922, 1.42366, 2.74382", \
                        "0.158323, 0.193783, 0.270152, 0.427044, 0.763217, 1.42347, 2.74382", \
                        "0.245499, 0.276517, 0.350961, 0.502911, 0.819014, 1.45139, 2.74378", \
                        "0.414973, 0.452866, 0.535827, 0.688408, 0.997023, 1.60783, 2.81789");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.101216, 0.123437, 0.166691, 0.250549, 0.416784, 0.746972, 1.40414", \
                        "0.104923, 0.127161, 0.170547, 0.25458, 0.420931, 0.751194, 1.4084", \
                        "0.116611, 0.13854, 0.181981, 0.266207, 0.432729, 0.763141, 1.42045", \
                        "0.145437, 0.169121, 0.212096, 0.29558, 0.461876, 0.7922, 1.44948", \
                        "0.180779, 0.211183, 0.267831, 0.365073, 0.532154, 0.860779, 1.51691", \
                        "0.219579, 0.259444, 0.332878, 0.459357, 0.676005, 1.02366, 1.67417", \
                        "0.24964, 0.303642, 0.401615, 0.571263, 0.853223, 1.3124, 2.04462");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.110766, 0.140763, 0.200535, 0.321144, 0.555311, 1.00735, 1.90482", \
                        "0.110018, 0.140199, 0.200118, 0.3208, 0.555244, 1.00734, 1.90481", \
                        "0.109641, 0.139156, 0.199114, 0.320069, 0.555043, 1.00731, 1.90482", \
                        "0.131239, 0.156852, 0.209954, 0.322788, 0.554255, 1.0073, 1.90481", \
                        "0.182663, 0.213442, 0.269468, 0.370172, 0.578444, 1.00795, 1.90482", \
                        "0.281658, 0.319566, 0.386472, 0.503604, 0.708332, 1.08545, 1.91159", \
                        "0.468989, 0.523561, 0.612958, 0.755535, 0.994314, 1.39708, 2.11162");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.15259, 0.152634, 0.153382, 0.154017, 0.154486, 0.154796, 0.154925", \
                        "0.149629, 0.150309, 0.151361, 0.152294, 0.152975, 0.153466, 0.15369", \
                        "0.148341, 0.148554, 0.149618, 0.15088, 0.151948, 0.152684, 0.153093", \
                        "0.152265, 0.152528, 0.152613, 0.153692, 0.154902, 0.155928, 0.156608", \
                        "0.171168, 0.170571, 0.169941, 0.169118, 0.169326, 0.169768, 0.17022", \
                        "0.227767, 0.225496, 0.222344, 0.218034, 0.214417, 0.211223, 0.20883", \
                        "0.368762, 0.364798, 0.358535, 0.348905, 0.337524, 0.325211, 0.313305");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0467734, 0.0463316, 0.046555, 0.0468101, 0.0470649, 0.0472965, 0.0475119", \
                        "0.0441104, 0.0442731, 0.044615, 0.0449974, 0.0453307, 0.045597, 0.0458595", \
                        "0.0423657, 0.0425749, 0.0429594, 0.0434263, 0.0438903, 0.0442542, 0.0445151", \
                        "0.0459861, 0.0459904, 0.0461125, 0.0463831, 0.0467292, 0.0470572, 0.0473069", \
                        "0.0646908, 0.0639787, 0.0629893, 0.0619663, 0.0611165, 0.0605638, 0.0602716", \
                        "0.12032, 0.118405, 0.115306, 0.111161, 0.106604, 0.102449, 0.0991762", \
                        "0.25954, 0.256338, 0.25067, 0.2417, 0.229562, 0.216073, 0.203429");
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
                    values ("0.199056, 0.230066, 0.290193, 0.407961, 0.640567, 1.10321, 2.02681", \
                        "0.204369, 0.23536, 0.295465, 0.413219, 0.64585, 1.10851, 2.03213", \
                        "0.218143, 0.249079, 0.309041, 0.42674, 0.659455, 1.12226, 2.04598", \
                        "0.24509, 0.275959, 0.335745, 0.453316, 0.686225, 1.14937, 2.07339", \
                        "0.275694, 0.30723, 0.367399, 0.485072, 0.717856, 1.18122, 2.10558", \
                        "0.305075, 0.33815, 0.399353, 0.516658, 0.749037, 1.2124, 2.13684", \
                        "0.312896, 0.347861, 0.412192, 0.531579, 0.763991, 1.22623, 2.15031");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.100744, 0.141089, 0.22306, 0.388151, 0.718505, 1.37865, 2.69855", \
                        "0.100922, 0.141247, 0.223113, 0.388199, 0.718512, 1.37866, 2.69855", \
                        "0.101236, 0.141571, 0.223365, 0.388289, 0.718541, 1.37866, 2.69854", \
                        "0.102909, 0.142552, 0.223886, 0.388398, 0.718559, 1.37867, 2.69855", \
                        "0.107993, 0.146602, 0.226379, 0.389371, 0.718745, 1.37864, 2.69855", \
                        "0.11884, 0.155804, 0.232117, 0.391785, 0.719507, 1.37902, 2.69848", \
                        "0.137821, 0.174526, 0.249063, 0.403646, 0.724689, 1.38072, 2.69906");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.168557, 0.185342, 0.215441, 0.270711, 0.376389, 0.585012, 1.00082", \
                        "0.175448, 0.192111, 0.222234, 0.277508, 0.383208, 0.591832, 1.00763", \
                        "0.193263, 0.210053, 0.240231, 0.295595, 0.401378, 0.610052, 1.02587", \
                        "0.234162, 0.251026, 0.281344, 0.336926, 0.442879, 0.65163, 1.0675", \
                        "0.302905, 0.320841, 0.352765, 0.410184, 0.517133, 0.725849, 1.14165", \
                        "0.41851, 0.43794, 0.472043, 0.531601, 0.640158, 0.850349, 1.26673", \
                        "0.613022, 0.635763, 0.675079, 0.741513, 0.856767, 1.07026, 1.48733");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0659348, 0.0820924, 0.113898, 0.178342, 0.311021, 0.581487, 1.12488", \
                        "0.0660887, 0.0823617, 0.114058, 0.178401, 0.31106, 0.5815, 1.12488", \
                        "0.066684, 0.0824385, 0.114286, 0.178578, 0.311189, 0.581533, 1.1249", \
                        "0.0685135, 0.0842213, 0.115554, 0.179538, 0.311653, 0.58168, 1.12491", \
                        "0.0770683, 0.0928748, 0.12361, 0.185742, 0.314864, 0.582275, 1.12492", \
                        "0.0914142, 0.106783, 0.136159, 0.195602, 0.321373, 0.586465, 1.12667", \
                        "0.12059, 0.136701, 0.1663, 0.22341, 0.342627, 0.59757, 1.13174");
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
                    values ("0.165897, 0.196849, 0.257348, 0.375804, 0.608881, 1.07173, 1.99541", \
                        "0.171032, 0.2019, 0.262324, 0.38078, 0.613906, 1.07681, 2.00052", \
                        "0.184628, 0.215154, 0.275232, 0.393632, 0.62701, 1.09021, 2.01412", \
                        "0.210174, 0.240283, 0.29958, 0.41749, 0.65102, 1.1147, 2.03902", \
                        "0.239933, 0.270084, 0.328905, 0.446507, 0.679416, 1.14315, 2.06784", \
                        "0.270803, 0.30228, 0.361243, 0.477056, 0.708953, 1.17252, 2.09701", \
                        "0.279703, 0.31493, 0.377536, 0.495762, 0.729463, 1.19198, 2.1162");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0977959, 0.138566, 0.221549, 0.387692, 0.718453, 1.37863, 2.69852", \
                        "0.0980098, 0.138691, 0.221656, 0.387736, 0.718471, 1.37864, 2.69852", \
                        "0.0983206, 0.139004, 0.221721, 0.387792, 0.718494, 1.37865, 2.69853", \
                        "0.100967, 0.140721, 0.222208, 0.387798, 0.71848, 1.37864, 2.69853", \
                        "0.106253, 0.144592, 0.225219, 0.389265, 0.71897, 1.3786, 2.69852", \
                        "0.117886, 0.154699, 0.23107, 0.391741, 0.720604, 1.37984, 2.69848", \
                        "0.135886, 0.174523, 0.250051, 0.406829, 0.730731, 1.3846, 2.70035");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.141315, 0.158641, 0.188916, 0.243826, 0.348978, 0.557183, 0.972649", \
                        "0.14786, 0.165103, 0.19539, 0.250314, 0.35548, 0.563697, 0.979185", \
                        "0.165463, 0.182721, 0.213094, 0.268154, 0.373469, 0.581777, 0.99732", \
                        "0.203372, 0.22097, 0.251741, 0.307224, 0.41281, 0.621291, 1.03695", \
                        "0.2641, 0.283109, 0.315888, 0.373513, 0.48066, 0.689177, 1.10481", \
                        "0.369532, 0.390824, 0.426526, 0.486832, 0.595261, 0.805328, 1.22189", \
                        "0.546196, 0.572024, 0.614367, 0.683086, 0.799463, 1.01408, 1.43152");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0464172, 0.0627159, 0.0947464, 0.159874, 0.293584, 0.564699, 1.10819", \
                        "0.0469037, 0.0628934, 0.0949367, 0.159954, 0.293609, 0.56471, 1.1082", \
                        "0.0473911, 0.0635357, 0.0953138, 0.160206, 0.293707, 0.564753, 1.10821", \
                        "0.0511526, 0.0665605, 0.0972765, 0.161216, 0.294097, 0.564829, 1.10821", \
                        "0.0593211, 0.0747769, 0.105269, 0.167795, 0.297504, 0.565491, 1.10822", \
                        "0.0740941, 0.0895518, 0.118633, 0.177555, 0.303489, 0.569687, 1.11024", \
                        "0.102218, 0.119459, 0.149541, 0.206797, 0.32646, 0.582228, 1.11602");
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
