/* written by char/char.tcl with ngspice from the extracted netlists */
library ("sky130_fd_sc_hd_char__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0;
    nom_temperature : 25;
    nom_voltage : 1.8;
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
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

    cell ("sky130_fd_sc_hd__ha_1") {
        area : 12.512;
        cell_leakage_power : 0.0283121;
        leakage_power () {
            value : 0.0258226;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0321845;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0279697;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0272716;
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
            capacitance : 0.00323712;
            rise_capacitance : 0.00325174;
            rise_capacitance_range (0.00311999, 0.00338904);
            fall_capacitance : 0.00323101;
            fall_capacitance_range (0.00309201, 0.00337627);
            max_transition : 2.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00302963;
            rise_capacitance : 0.00302396;
            rise_capacitance_range (0.00297502, 0.00307371);
            fall_capacitance : 0.00304442;
            fall_capacitance_range (0.00300414, 0.00308524);
            max_transition : 2.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("SUM") {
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
                    values ("0.108465, 0.125196, 0.156395, 0.216532, 0.335115, 0.571123, 1.04242", \
                        "0.11738, 0.134088, 0.165242, 0.225364, 0.343957, 0.579972, 1.05126", \
                        "0.134242, 0.150861, 0.181978, 0.242068, 0.360688, 0.596751, 1.06808", \
                        "0.165166, 0.18203, 0.213302, 0.273386, 0.392069, 0.628257, 1.09968", \
                        "0.209449, 0.227101, 0.25886, 0.319229, 0.438183, 0.674424, 1.14596", \
                        "0.256392, 0.276138, 0.309514, 0.370389, 0.489166, 0.725629, 1.19742", \
                        "0.269087, 0.294325, 0.333089, 0.396716, 0.515636, 0.751729, 1.22347");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.042562, 0.0623507, 0.102785, 0.185528, 0.352842, 0.68832, 1.35953", \
                        "0.0429941, 0.0624649, 0.102903, 0.185576, 0.35287, 0.688335, 1.35953", \
                        "0.0431461, 0.0625949, 0.102887, 0.185594, 0.352865, 0.688348, 1.35954", \
                        "0.0444078, 0.0637449, 0.103522, 0.185801, 0.352855, 0.688349, 1.35954", \
                        "0.0482797, 0.0669938, 0.105778, 0.186996, 0.353473, 0.688511, 1.35955", \
                        "0.0580685, 0.075147, 0.11139, 0.189581, 0.354422, 0.689235, 1.36005", \
                        "0.0785874, 0.095341, 0.127498, 0.198472, 0.357415, 0.690087, 1.36085");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.269178, 0.284033, 0.309436, 0.348912, 0.412679, 0.523447, 0.732113", \
                        "0.277015, 0.293214, 0.318649, 0.358127, 0.421938, 0.532734, 0.741447", \
                        "0.297619, 0.313831, 0.339251, 0.378767, 0.442595, 0.553451, 0.762224", \
                        "0.343455, 0.359733, 0.385036, 0.424518, 0.488349, 0.599222, 0.808029", \
                        "0.444501, 0.460895, 0.486226, 0.525725, 0.589596, 0.700505, 0.909343", \
                        "0.634047, 0.652508, 0.680536, 0.723088, 0.789838, 0.902838, 1.11243", \
                        "0.961956, 0.984487, 1.01797, 1.06689, 1.14028, 1.25862, 1.47064");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0503812, 0.0604667, 0.0782241, 0.110526, 0.172381, 0.297999, 0.559828", \
                        "0.0505834, 0.060774, 0.0784223, 0.110713, 0.172504, 0.298053, 0.559853", \
                        "0.0508307, 0.0609068, 0.0786176, 0.110871, 0.172527, 0.298053, 0.559842", \
                        "0.0508183, 0.0608279, 0.078495, 0.110944, 0.172555, 0.298081, 0.559873", \
                        "0.0517772, 0.0616134, 0.0792024, 0.111362, 0.172844, 0.298229, 0.559924", \
                        "0.0615175, 0.0715398, 0.0892153, 0.120798, 0.180795, 0.303402, 0.562183", \
                        "0.0808979, 0.0917783, 0.109944, 0.14107, 0.199218, 0.317253, 0.569718");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.00687807, 0.00694312, 0.00713698, 0.00733335, 0.00748524, 0.0075833, 0.00763721", \
                        "0.00677052, 0.00690118, 0.00708927, 0.00728402, 0.00743988, 0.0075401, 0.00759581", \
                        "0.00673694, 0.0068191, 0.00702447, 0.0072158, 0.00738174, 0.0074969, 0.00756161", \
                        "0.00658125, 0.00668301, 0.0068432, 0.00703093, 0.00721577, 0.00736009, 0.0074482", \
                        "0.00649635, 0.00658345, 0.00670693, 0.0068718, 0.00706222, 0.00723767, 0.00736359", \
                        "0.00657842, 0.00662734, 0.00670887, 0.00683828, 0.00700998, 0.00719804, 0.00736175", \
                        "0.00717899, 0.00718887, 0.00722613, 0.00730424, 0.00743022, 0.00759938, 0.00777929");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0157001, 0.0156327, 0.0157897, 0.0160035, 0.0162052, 0.0163599, 0.0164667", \
                        "0.0154794, 0.0155487, 0.0157154, 0.0159152, 0.0161179, 0.0162706, 0.0163758", \
                        "0.0153925, 0.0154707, 0.015618, 0.0158252, 0.0160338, 0.0161784, 0.0162863", \
                        "0.0153431, 0.0154269, 0.015567, 0.0157645, 0.0159602, 0.0161131, 0.0162232", \
                        "0.0153373, 0.0153921, 0.0155101, 0.0156846, 0.0158799, 0.0160435, 0.0161671", \
                        "0.015476, 0.0154955, 0.0155658, 0.0156963, 0.0158717, 0.0160449, 0.016184", \
                        "0.0162337, 0.0161934, 0.0161862, 0.0162466, 0.0163711, 0.0165291, 0.0166756");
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
                    values ("0.273491, 0.290254, 0.321432, 0.381605, 0.500288, 0.736367, 1.20767", \
                        "0.283655, 0.300422, 0.331558, 0.39172, 0.510396, 0.746476, 1.21777", \
                        "0.308149, 0.324901, 0.356066, 0.416235, 0.534896, 0.770964, 1.24226", \
                        "0.365641, 0.382379, 0.413575, 0.473777, 0.592431, 0.828505, 1.2998", \
                        "0.493542, 0.510282, 0.541468, 0.60164, 0.720317, 0.95642, 1.42774", \
                        "0.721562, 0.738466, 0.76975, 0.829984, 0.94869, 1.18488, 1.6563", \
                        "1.08837, 1.10569, 1.13717, 1.1975, 1.31648, 1.55274, 2.02416");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0437075, 0.0632037, 0.103321, 0.185719, 0.352731, 0.688064, 1.35926", \
                        "0.0440272, 0.0632701, 0.103437, 0.185725, 0.352758, 0.688077, 1.35927", \
                        "0.0438308, 0.0633808, 0.103397, 0.185794, 0.352787, 0.688069, 1.35926", \
                        "0.0440524, 0.0633409, 0.103475, 0.185809, 0.35274, 0.688092, 1.35926", \
                        "0.0441599, 0.0635011, 0.103535, 0.185866, 0.352791, 0.688088, 1.35927", \
                        "0.0453694, 0.0645222, 0.104236, 0.186219, 0.353004, 0.688167, 1.35928", \
                        "0.048655, 0.066796, 0.105731, 0.187249, 0.353751, 0.688396, 1.35921");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.213053, 0.224292, 0.242552, 0.272998, 0.327152, 0.43072, 0.636371", \
                        "0.220417, 0.231631, 0.249938, 0.280381, 0.334532, 0.438092, 0.643741", \
                        "0.235947, 0.247189, 0.265482, 0.296002, 0.350148, 0.453705, 0.659347", \
                        "0.268304, 0.279539, 0.29783, 0.328336, 0.382489, 0.486051, 0.69169", \
                        "0.319162, 0.330485, 0.348879, 0.379468, 0.433686, 0.537289, 0.742933", \
                        "0.382069, 0.393527, 0.412034, 0.442784, 0.497117, 0.600739, 0.806397", \
                        "0.431388, 0.443294, 0.462319, 0.493524, 0.548179, 0.651912, 0.857582");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0308463, 0.0393778, 0.0552835, 0.0862788, 0.149625, 0.281414, 0.55052", \
                        "0.0312348, 0.0396482, 0.0555844, 0.0863984, 0.14971, 0.281456, 0.550541", \
                        "0.0312259, 0.0396405, 0.0555325, 0.0865859, 0.149693, 0.281502, 0.550566", \
                        "0.0313444, 0.0396528, 0.0554908, 0.086549, 0.149745, 0.281502, 0.550566", \
                        "0.0317006, 0.040021, 0.0560899, 0.086727, 0.149895, 0.281578, 0.55058", \
                        "0.0323898, 0.0406768, 0.0564064, 0.0874037, 0.150174, 0.281637, 0.550598", \
                        "0.0347046, 0.0430574, 0.0585605, 0.0887701, 0.151041, 0.281879, 0.550616");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0279655, 0.0280033, 0.0281534, 0.0283467, 0.0285411, 0.0286883, 0.0287782", \
                        "0.0277911, 0.0278571, 0.0279804, 0.0281755, 0.0283778, 0.0285263, 0.0286108", \
                        "0.0275742, 0.0276708, 0.0278298, 0.0280418, 0.0282545, 0.0283661, 0.0284506", \
                        "0.0273873, 0.0275025, 0.0276458, 0.027833, 0.0280068, 0.0281609, 0.0282472", \
                        "0.0273518, 0.027455, 0.02759, 0.0278004, 0.0279875, 0.0281536, 0.0282579", \
                        "0.0277408, 0.0278237, 0.0279465, 0.0281189, 0.0282993, 0.0284722, 0.0285999", \
                        "0.0290937, 0.0291592, 0.029257, 0.0293979, 0.0295716, 0.0297519, 0.029903");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0160977, 0.0162563, 0.0164472, 0.0166122, 0.0167222, 0.0167827, 0.0168147", \
                        "0.0160105, 0.0161709, 0.0163526, 0.0165095, 0.0166169, 0.0166778, 0.0167102", \
                        "0.0158318, 0.015966, 0.0161612, 0.0163061, 0.0164118, 0.0164847, 0.0165132", \
                        "0.0155802, 0.0157357, 0.0159251, 0.0161098, 0.0162208, 0.0162838, 0.0163172", \
                        "0.0153915, 0.0155386, 0.0157141, 0.0158891, 0.016015, 0.0160875, 0.0161251", \
                        "0.0154561, 0.0155862, 0.0157528, 0.015941, 0.0160786, 0.0161631, 0.0162086", \
                        "0.0162203, 0.0163372, 0.0164896, 0.016672, 0.0168323, 0.0169415, 0.0170049");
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
                    values ("0.103981, 0.120651, 0.151761, 0.211773, 0.33017, 0.565968, 1.03707", \
                        "0.112798, 0.129423, 0.160495, 0.220517, 0.338943, 0.574763, 1.04587", \
                        "0.128872, 0.145409, 0.176434, 0.236444, 0.354952, 0.590845, 1.06199", \
                        "0.157396, 0.174246, 0.205563, 0.265578, 0.384147, 0.620177, 1.09143", \
                        "0.19667, 0.214431, 0.246259, 0.306629, 0.425597, 0.661711, 1.13308", \
                        "0.234838, 0.255032, 0.288746, 0.349718, 0.468447, 0.704883, 1.17662", \
                        "0.232036, 0.25844, 0.298606, 0.36305, 0.482031, 0.71801, 1.18964");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0421489, 0.0618902, 0.102365, 0.185173, 0.35252, 0.688024, 1.35925", \
                        "0.0424453, 0.0621316, 0.102479, 0.185198, 0.352557, 0.688043, 1.35926", \
                        "0.0428178, 0.0622785, 0.102641, 0.185276, 0.352591, 0.688036, 1.35926", \
                        "0.0445495, 0.0636289, 0.103428, 0.185544, 0.352582, 0.688062, 1.35927", \
                        "0.0493361, 0.0672786, 0.105953, 0.187061, 0.353379, 0.688328, 1.35927", \
                        "0.0597171, 0.0767605, 0.112386, 0.189912, 0.354427, 0.689239, 1.35993", \
                        "0.0828634, 0.0999442, 0.13122, 0.200759, 0.357979, 0.69009, 1.36083");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.257732, 0.273948, 0.299165, 0.33839, 0.401854, 0.512302, 0.720671", \
                        "0.265183, 0.281398, 0.306616, 0.345862, 0.409336, 0.519787, 0.728156", \
                        "0.286267, 0.302523, 0.327695, 0.366905, 0.430384, 0.540838, 0.749205", \
                        "0.338404, 0.354632, 0.379824, 0.41902, 0.482504, 0.592971, 0.801352", \
                        "0.458693, 0.474895, 0.500096, 0.539316, 0.602864, 0.713405, 0.92185", \
                        "0.682983, 0.702288, 0.730792, 0.77312, 0.839346, 0.952105, 1.16125", \
                        "1.03904, 1.06424, 1.10074, 1.15177, 1.22501, 1.34194, 1.55303");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0504158, 0.0604679, 0.0782168, 0.110535, 0.172386, 0.297996, 0.559831", \
                        "0.0506662, 0.0606415, 0.0784132, 0.110619, 0.17247, 0.298029, 0.559841", \
                        "0.0508388, 0.0608486, 0.0787215, 0.110744, 0.1726, 0.298097, 0.559871", \
                        "0.0508777, 0.0609527, 0.078784, 0.110734, 0.172635, 0.298113, 0.559877", \
                        "0.0511828, 0.0613045, 0.0791926, 0.11106, 0.172828, 0.298205, 0.559908", \
                        "0.067006, 0.0765222, 0.0923216, 0.122049, 0.181187, 0.303667, 0.562302", \
                        "0.0941579, 0.105266, 0.12194, 0.149269, 0.20211, 0.31697, 0.569961");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0063804, 0.00646216, 0.00667257, 0.00687128, 0.00700914, 0.00708829, 0.00712599", \
                        "0.00627658, 0.00642022, 0.00662145, 0.00682178, 0.00696809, 0.00705048, 0.00708998", \
                        "0.00616456, 0.00626451, 0.00646413, 0.00667022, 0.00683705, 0.00694068, 0.00699098", \
                        "0.00595539, 0.00605427, 0.00622886, 0.00642901, 0.00661978, 0.00676067, 0.00683977", \
                        "0.0058029, 0.00588289, 0.00600924, 0.00618671, 0.00638541, 0.00656086, 0.00668136", \
                        "0.00584824, 0.00590229, 0.00599283, 0.00613088, 0.00631319, 0.00650682, 0.00666872", \
                        "0.00649847, 0.00650252, 0.00653725, 0.00661788, 0.00675178, 0.00692795, 0.00711325");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.015401, 0.0153826, 0.0155394, 0.0157417, 0.0159317, 0.0160725, 0.016181", \
                        "0.0151703, 0.0152467, 0.0154015, 0.015606, 0.0157954, 0.0159354, 0.0160315", \
                        "0.0150554, 0.0151283, 0.0152766, 0.0154737, 0.0156636, 0.0158045, 0.0159032", \
                        "0.0149937, 0.0150597, 0.015201, 0.0153831, 0.0155733, 0.0157216, 0.0158261", \
                        "0.0150229, 0.0150878, 0.0151831, 0.0153394, 0.0155262, 0.0156953, 0.0158238", \
                        "0.0153855, 0.0153874, 0.0154308, 0.0155353, 0.0156939, 0.0158693, 0.0160188", \
                        "0.016447, 0.0163651, 0.0163155, 0.0163367, 0.0164355, 0.016585, 0.0167379");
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
                    values ("0.262297, 0.279101, 0.310334, 0.37055, 0.48927, 0.725436, 1.19691", \
                        "0.272065, 0.288861, 0.32008, 0.380277, 0.498982, 0.735141, 1.20661", \
                        "0.296332, 0.313124, 0.344368, 0.404584, 0.523282, 0.759437, 1.2309", \
                        "0.353945, 0.370707, 0.401979, 0.462198, 0.580915, 0.817091, 1.28854", \
                        "0.479086, 0.495858, 0.527157, 0.587432, 0.706174, 0.942375, 1.41385", \
                        "0.694816, 0.711753, 0.743126, 0.803459, 0.922351, 1.15879, 1.63037", \
                        "1.04208, 1.05944, 1.09098, 1.15141, 1.27054, 1.50698, 1.97867");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0438086, 0.0634356, 0.103576, 0.185982, 0.353011, 0.688341, 1.35951", \
                        "0.0440291, 0.0635532, 0.103647, 0.186042, 0.353024, 0.688353, 1.35953", \
                        "0.0441193, 0.0635754, 0.103713, 0.186015, 0.353065, 0.68836, 1.35954", \
                        "0.0441536, 0.0635862, 0.10363, 0.186088, 0.35304, 0.68837, 1.35954", \
                        "0.0443262, 0.06374, 0.103825, 0.186049, 0.353082, 0.688366, 1.35954", \
                        "0.045523, 0.0645576, 0.104515, 0.186657, 0.35352, 0.688641, 1.35966", \
                        "0.0485323, 0.0669402, 0.10593, 0.187579, 0.354086, 0.688863, 1.35986");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.207635, 0.218876, 0.237137, 0.267585, 0.321742, 0.425314, 0.630968", \
                        "0.215932, 0.227214, 0.245459, 0.275917, 0.330069, 0.433633, 0.639284", \
                        "0.234742, 0.245967, 0.264256, 0.294744, 0.348887, 0.452449, 0.658092", \
                        "0.273483, 0.284693, 0.302993, 0.333496, 0.387654, 0.491206, 0.696862", \
                        "0.329363, 0.34069, 0.359015, 0.389569, 0.443708, 0.547296, 0.752945", \
                        "0.395621, 0.407086, 0.425594, 0.456348, 0.510671, 0.614196, 0.819643", \
                        "0.444091, 0.456178, 0.475402, 0.506747, 0.561542, 0.665307, 0.870844");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0308094, 0.0393511, 0.0552791, 0.0862741, 0.149646, 0.281414, 0.550521", \
                        "0.0312071, 0.0395596, 0.0554989, 0.0864821, 0.149718, 0.281449, 0.550545", \
                        "0.0312997, 0.0396538, 0.055662, 0.0865082, 0.14977, 0.281497, 0.550564", \
                        "0.0312008, 0.0396751, 0.0557633, 0.0866849, 0.149868, 0.281455, 0.550544", \
                        "0.0316722, 0.0399372, 0.0557132, 0.0866562, 0.149761, 0.281516, 0.550576", \
                        "0.0325719, 0.0408823, 0.0566343, 0.087348, 0.150162, 0.28129, 0.550172", \
                        "0.0357666, 0.0438967, 0.0591953, 0.0890414, 0.151287, 0.281915, 0.550314");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0271816, 0.0272084, 0.0273558, 0.027527, 0.0277005, 0.0278405, 0.0279394", \
                        "0.0269033, 0.0270045, 0.0271391, 0.0273078, 0.0274796, 0.0276209, 0.0277216", \
                        "0.0267058, 0.0267787, 0.0269109, 0.0270545, 0.0273115, 0.0273563, 0.027511", \
                        "0.0265404, 0.0266434, 0.0267787, 0.0269751, 0.0271518, 0.0273041, 0.027394", \
                        "0.0264785, 0.0265787, 0.0267238, 0.0269135, 0.0271119, 0.0272627, 0.027367", \
                        "0.0268073, 0.0268912, 0.0270155, 0.0271583, 0.0273341, 0.0275254, 0.0276477", \
                        "0.0280595, 0.0281273, 0.0282258, 0.0283656, 0.0285357, 0.0287133, 0.0288608");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0165433, 0.0166992, 0.0168833, 0.0170463, 0.0171576, 0.0172206, 0.0172545", \
                        "0.0164593, 0.0166173, 0.0167901, 0.0169563, 0.0170661, 0.0171282, 0.017161", \
                        "0.0162759, 0.0164181, 0.0166163, 0.0167668, 0.0168684, 0.0169474, 0.0169729", \
                        "0.0160134, 0.0161662, 0.0163453, 0.0165161, 0.0166297, 0.016695, 0.0167297", \
                        "0.0158864, 0.0160213, 0.0162053, 0.0163728, 0.0164971, 0.0165699, 0.016609", \
                        "0.0161384, 0.0162605, 0.016428, 0.0166017, 0.0167468, 0.0168401, 0.0168928", \
                        "0.0172987, 0.0173998, 0.0175517, 0.0177331, 0.0178958, 0.0180144, 0.0180862");
                }
            }
        }
        pin ("COUT") {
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
                    values ("0.125636, 0.14346, 0.175957, 0.237361, 0.357179, 0.593227, 1.06442", \
                        "0.133083, 0.15088, 0.183332, 0.244724, 0.364553, 0.600611, 1.07181", \
                        "0.148969, 0.166682, 0.199139, 0.260471, 0.380346, 0.616485, 1.08773", \
                        "0.180599, 0.198664, 0.23122, 0.292545, 0.412459, 0.648732, 1.1201", \
                        "0.228337, 0.247358, 0.280844, 0.342882, 0.463398, 0.699721, 1.17122", \
                        "0.283391, 0.304772, 0.340335, 0.403397, 0.524046, 0.760989, 1.23302", \
                        "0.312718, 0.340228, 0.382195, 0.449285, 0.570955, 0.807342, 1.2793");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0459839, 0.0657946, 0.105983, 0.188578, 0.354774, 0.68885, 1.35964", \
                        "0.0463738, 0.0660632, 0.106046, 0.18863, 0.354782, 0.688859, 1.35965", \
                        "0.0465727, 0.0660841, 0.106124, 0.188658, 0.35479, 0.688879, 1.35966", \
                        "0.0482068, 0.0675464, 0.107007, 0.188957, 0.35481, 0.68888, 1.35966", \
                        "0.0526457, 0.0716506, 0.11029, 0.19141, 0.356088, 0.689201, 1.35966", \
                        "0.0633485, 0.0810003, 0.117295, 0.195266, 0.358042, 0.690837, 1.36065", \
                        "0.085943, 0.104014, 0.136669, 0.207382, 0.362867, 0.691984, 1.36197");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.176997, 0.190987, 0.21318, 0.248976, 0.30906, 0.415936, 0.622184", \
                        "0.187011, 0.20101, 0.223222, 0.259035, 0.319126, 0.426004, 0.632246", \
                        "0.211574, 0.225513, 0.247697, 0.283484, 0.343594, 0.450476, 0.656724", \
                        "0.269157, 0.283078, 0.305228, 0.341066, 0.401203, 0.508126, 0.714408", \
                        "0.39458, 0.409472, 0.432574, 0.469, 0.52949, 0.636542, 0.842862", \
                        "0.605842, 0.625173, 0.65401, 0.696542, 0.762183, 0.87199, 1.07901", \
                        "0.944162, 0.970296, 1.00889, 1.06376, 1.14148, 1.25856, 1.46757");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.03938, 0.0491833, 0.066862, 0.0997757, 0.16216, 0.288721, 0.553081", \
                        "0.039647, 0.049476, 0.0671304, 0.0999378, 0.162247, 0.288748, 0.553095", \
                        "0.0397967, 0.0494982, 0.0674569, 0.100172, 0.162365, 0.288811, 0.553113", \
                        "0.0399246, 0.0497263, 0.0674321, 0.100108, 0.162301, 0.288798, 0.553115", \
                        "0.0449582, 0.0541589, 0.0709514, 0.102207, 0.163264, 0.289117, 0.553173", \
                        "0.0628205, 0.0732063, 0.0898966, 0.119739, 0.176464, 0.296434, 0.555686", \
                        "0.0914536, 0.104845, 0.125011, 0.155758, 0.206951, 0.315224, 0.563995");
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
                    values ("0.120348, 0.138165, 0.170655, 0.232044, 0.351866, 0.587937, 1.05916", \
                        "0.128769, 0.14657, 0.179013, 0.240368, 0.360201, 0.596293, 1.06752", \
                        "0.148138, 0.165842, 0.198209, 0.259485, 0.379366, 0.61556, 1.08686", \
                        "0.186608, 0.204649, 0.237139, 0.29839, 0.418278, 0.654608, 1.12607", \
                        "0.238173, 0.257257, 0.290695, 0.352717, 0.473326, 0.709632, 1.18119", \
                        "0.293091, 0.31528, 0.351131, 0.413963, 0.534398, 0.771481, 1.24371", \
                        "0.316293, 0.345742, 0.389799, 0.457533, 0.578608, 0.814572, 1.28657");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0459428, 0.0658095, 0.105985, 0.188575, 0.354771, 0.68885, 1.35965", \
                        "0.0460952, 0.0658966, 0.106092, 0.188599, 0.354801, 0.688867, 1.35966", \
                        "0.0463387, 0.0660001, 0.106253, 0.18868, 0.35477, 0.688877, 1.35966", \
                        "0.0486679, 0.0677215, 0.107055, 0.188955, 0.354851, 0.688856, 1.35965", \
                        "0.0542994, 0.072741, 0.110913, 0.191909, 0.356398, 0.689237, 1.35966", \
                        "0.0687226, 0.085273, 0.119471, 0.196035, 0.358475, 0.691449, 1.36106", \
                        "0.095012, 0.11304, 0.144022, 0.211125, 0.363714, 0.692269, 1.36274");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.160378, 0.174009, 0.195716, 0.230972, 0.290835, 0.397632, 0.603715", \
                        "0.169977, 0.18362, 0.205337, 0.240586, 0.300459, 0.407258, 0.613336", \
                        "0.194051, 0.207679, 0.229339, 0.264607, 0.324501, 0.431316, 0.637402", \
                        "0.251516, 0.265036, 0.28673, 0.32202, 0.381975, 0.488847, 0.694971", \
                        "0.37216, 0.387154, 0.410399, 0.446954, 0.507533, 0.614558, 0.820696", \
                        "0.569851, 0.589417, 0.61881, 0.662231, 0.728747, 0.838978, 1.04596", \
                        "0.88729, 0.913491, 0.952838, 1.00923, 1.08901, 1.20741, 1.41654");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0378147, 0.0475674, 0.0652962, 0.0985739, 0.16155, 0.288421, 0.552741", \
                        "0.0382236, 0.0478585, 0.0655738, 0.0987045, 0.16163, 0.288473, 0.552758", \
                        "0.0383206, 0.0479911, 0.0655812, 0.0989898, 0.161759, 0.288533, 0.55278", \
                        "0.0385122, 0.0481612, 0.0659225, 0.0988543, 0.161738, 0.288511, 0.55278", \
                        "0.0454801, 0.0548663, 0.0713961, 0.102754, 0.16351, 0.289048, 0.552852", \
                        "0.0636616, 0.074513, 0.0920666, 0.12217, 0.178577, 0.297608, 0.555764", \
                        "0.0918604, 0.106178, 0.127895, 0.160419, 0.21174, 0.31837, 0.564829");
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

    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.00469633;
        leakage_power () {
            value : 0.00344491;
            when : "!A";
        }
        leakage_power () {
            value : 0.00594776;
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
            capacitance : 0.00242877;
            rise_capacitance : 0.00243281;
            rise_capacitance_range (0.00243281, 0.00243281);
            fall_capacitance : 0.00242474;
            fall_capacitance_range (0.00242474, 0.00242474);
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
                    values ("0.0407234, 0.056101, 0.0862068, 0.145618, 0.263712, 0.499391, 0.970451", \
                        "0.0515778, 0.0667999, 0.0969109, 0.156453, 0.274775, 0.510628, 0.9818", \
                        "0.0765391, 0.0921975, 0.122037, 0.181512, 0.299976, 0.536067, 1.00743", \
                        "0.118959, 0.143072, 0.179536, 0.238917, 0.357133, 0.593282, 1.06485", \
                        "0.187287, 0.225465, 0.282536, 0.364551, 0.486634, 0.722206, 1.19365", \
                        "0.299828, 0.358852, 0.448642, 0.577787, 0.758037, 1.013, 1.48321", \
                        "0.497841, 0.584422, 0.720409, 0.921874, 1.20599, 1.59642, 2.13489");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0359692, 0.0569347, 0.0988907, 0.182795, 0.350604, 0.68623, 1.35748", \
                        "0.0362012, 0.0569411, 0.0989254, 0.182848, 0.350618, 0.686236, 1.35748", \
                        "0.0442958, 0.0611212, 0.0993644, 0.182883, 0.350626, 0.686259, 1.35749", \
                        "0.0693096, 0.0856258, 0.115011, 0.186863, 0.350658, 0.686244, 1.35749", \
                        "0.111957, 0.135828, 0.171953, 0.22985, 0.366102, 0.686256, 1.35749", \
                        "0.179946, 0.218895, 0.275667, 0.356279, 0.475532, 0.734865, 1.3589", \
                        "0.289368, 0.35019, 0.442662, 0.572453, 0.749299, 1.00105, 1.49646");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0224013, 0.0290363, 0.0420417, 0.0678453, 0.11929, 0.22208, 0.42761", \
                        "0.0307805, 0.0382651, 0.0513157, 0.0771144, 0.128593, 0.231406, 0.436945", \
                        "0.041962, 0.0536067, 0.0713311, 0.098183, 0.149648, 0.252467, 0.458007", \
                        "0.0541581, 0.0722912, 0.0998946, 0.139876, 0.197184, 0.29977, 0.505218", \
                        "0.0613532, 0.0900064, 0.133055, 0.195251, 0.283068, 0.406369, 0.611247", \
                        "0.0468725, 0.0915427, 0.158942, 0.256245, 0.392934, 0.582821, 0.846824", \
                        "-0.031343, 0.0372502, 0.14176, 0.293633, 0.507466, 0.803285, 1.21051");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.014748, 0.0229107, 0.0398153, 0.0735707, 0.14113, 0.276301, 0.546638", \
                        "0.0188666, 0.025373, 0.0405083, 0.073668, 0.141185, 0.27634, 0.546657", \
                        "0.0302965, 0.0378089, 0.0498621, 0.077277, 0.141297, 0.276355, 0.546664", \
                        "0.0497918, 0.060866, 0.0778461, 0.103247, 0.153807, 0.277242, 0.546683", \
                        "0.0834516, 0.100186, 0.125293, 0.162466, 0.217147, 0.313643, 0.551975", \
                        "0.142008, 0.168014, 0.206879, 0.26305, 0.343532, 0.4599, 0.648362", \
                        "0.246758, 0.287365, 0.348108, 0.435233, 0.557803, 0.73041, 0.97707");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.00680945, 0.00697158, 0.0071208, 0.00724626, 0.00732455, 0.00736559, 0.00737818", \
                        "0.00661406, 0.0067419, 0.0069048, 0.00706428, 0.00720413, 0.00728999, 0.00732958", \
                        "0.00649382, 0.00656892, 0.00668808, 0.00685152, 0.00703619, 0.00718739, 0.00727738", \
                        "0.00653293, 0.00654984, 0.00658691, 0.00668699, 0.00684377, 0.00702719, 0.00717838", \
                        "0.00683447, 0.00678077, 0.00673361, 0.00670787, 0.00674873, 0.00686338, 0.00702537", \
                        "0.00780621, 0.0076318, 0.00742642, 0.0072151, 0.00703654, 0.00694257, 0.00695876", \
                        "0.0104646, 0.010044, 0.00954033, 0.00897872, 0.00839336, 0.00785515, 0.00745194");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("-0.000575677, -0.000469058, -0.000377139, -0.000320977, -0.000289299, -0.000272026, -0.000262992", \
                        "-0.000806097, -0.000664256, -0.000513107, -0.000403603, -0.000335546, -0.00029723, -0.000277144", \
                        "-0.00102787, -0.000892515, -0.00071183, -0.000542953, -0.000422081, -0.000347811, -0.000306346", \
                        "-0.0011278, -0.00105786, -0.000916839, -0.000733863, -0.000559353, -0.000431729, -0.000353755", \
                        "-0.000925589, -0.000952664, -0.000939313, -0.000856961, -0.000707088, -0.000547823, -0.000426658", \
                        "-5.58595e-07, -0.000201537, -0.000407278, -0.000563631, -0.000620823, -0.000572059, -0.000474122", \
                        "0.00273536, 0.00223191, 0.00161181, 0.000966993, 0.000408206, 1.82779e-05, -0.000180278");
                }
            }
        }
    }
}
