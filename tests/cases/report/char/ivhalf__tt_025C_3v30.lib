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
            capacitance : 0.00411975;
            rise_capacitance : 0.00411461;
            rise_capacitance_range (0.00411461, 0.00411461);
            fall_capacitance : 0.00412491;
            fall_capacitance_range (0.00412491, 0.00412491);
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
                    values ("0.0463481, 0.0625627, 0.0936199, 0.154127, 0.273827, 0.512374, 0.988975", \
                        "0.0536705, 0.0695696, 0.100596, 0.161426, 0.281472, 0.520271, 0.997024", \
                        "0.0714543, 0.0885084, 0.118728, 0.179193, 0.299324, 0.538345, 1.0153", \
                        "0.0973129, 0.121385, 0.160754, 0.222463, 0.341397, 0.579909, 1.05672", \
                        "0.142051, 0.173747, 0.225999, 0.310853, 0.441116, 0.676692, 1.15154", \
                        "0.219399, 0.263695, 0.334859, 0.447032, 0.626048, 0.902324, 1.37132", \
                        "0.357304, 0.419738, 0.520045, 0.675866, 0.914896, 1.28947, 1.87141");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.039592, 0.0609346, 0.103712, 0.189235, 0.36028, 0.702375, 1.38657", \
                        "0.0397814, 0.0610159, 0.103747, 0.189264, 0.360281, 0.702389, 1.38658", \
                        "0.0519862, 0.0678436, 0.105377, 0.189246, 0.36032, 0.702399, 1.38658", \
                        "0.0748841, 0.0958073, 0.12855, 0.198996, 0.360334, 0.702386, 1.38658", \
                        "0.111038, 0.136944, 0.182313, 0.255406, 0.392351, 0.705403, 1.38658", \
                        "0.181082, 0.215316, 0.270991, 0.365226, 0.521046, 0.791991, 1.40259", \
                        "0.309417, 0.359174, 0.437469, 0.557971, 0.75271, 1.07784, 1.62119");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0430081, 0.0570448, 0.0839735, 0.136572, 0.240792, 0.448631, 0.863982", \
                        "0.0483816, 0.0624015, 0.0895177, 0.142433, 0.246934, 0.454958, 0.870411", \
                        "0.0589357, 0.0761209, 0.103657, 0.156522, 0.261204, 0.46942, 0.885012", \
                        "0.0686487, 0.0921205, 0.130789, 0.190698, 0.294659, 0.502582, 0.918078", \
                        "0.0748216, 0.106951, 0.159141, 0.242457, 0.371571, 0.579717, 0.993715", \
                        "0.0657396, 0.110194, 0.182225, 0.295494, 0.472036, 0.745657, 1.16922", \
                        "0.0124905, 0.0741905, 0.174216, 0.33123, 0.573213, 0.94477, 1.51993");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0308667, 0.0478065, 0.0817205, 0.149647, 0.28549, 0.557193, 1.10061", \
                        "0.0319342, 0.0479747, 0.0818855, 0.149727, 0.285522, 0.557214, 1.10062", \
                        "0.0451398, 0.0573888, 0.0853191, 0.149738, 0.285573, 0.557204, 1.10063", \
                        "0.0679013, 0.0855812, 0.114241, 0.165894, 0.28781, 0.557206, 1.10063", \
                        "0.10928, 0.132233, 0.17023, 0.232682, 0.335658, 0.569447, 1.10063", \
                        "0.184317, 0.217702, 0.269507, 0.350456, 0.48241, 0.692606, 1.14419", \
                        "0.321222, 0.371269, 0.448471, 0.563454, 0.735389, 1.01032, 1.44566");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0352518, 0.036235, 0.0371867, 0.037877, 0.0382899, 0.0384746, 0.038501", \
                        "0.034314, 0.0351173, 0.0361162, 0.0371062, 0.0377949, 0.0381941, 0.0383425", \
                        "0.0350998, 0.0351955, 0.0356687, 0.0364465, 0.0372537, 0.0378608, 0.0381775", \
                        "0.039763, 0.0390152, 0.0381975, 0.0376952, 0.0376826, 0.0379565, 0.038194", \
                        "0.0530468, 0.0511688, 0.0486502, 0.0457267, 0.0429989, 0.0410453, 0.0398836", \
                        "0.0861864, 0.0828996, 0.0779707, 0.0714363, 0.0637493, 0.0559909, 0.0495196", \
                        "0.163732, 0.159003, 0.151265, 0.139695, 0.12436, 0.106167, 0.0871461");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("-0.00805431, -0.00714995, -0.00631456, -0.00571601, -0.00536674, -0.00518756, -0.00509806", \
                        "-0.00914648, -0.00824317, -0.00718332, -0.00633146, -0.00574552, -0.00540603, -0.0052229", \
                        "-0.00914022, -0.0087124, -0.00796588, -0.00704403, -0.0062518, -0.00572055, -0.00540823", \
                        "-0.00539373, -0.00595094, -0.00634394, -0.00633038, -0.00605034, -0.00569554, -0.00542461", \
                        "0.00718642, 0.00521015, 0.00274305, 0.000238854, -0.00180797, -0.00318495, -0.0040234", \
                        "0.0398715, 0.0362594, 0.0308239, 0.0238574, 0.0163938, 0.00956252, 0.00414014", \
                        "0.117105, 0.111868, 0.103269, 0.0903512, 0.0734404, 0.0548554, 0.0371011");
                }
            }
        }
    }

    cell ("ivhalf__ha16_1") {
        area : 19.536;
        cell_leakage_power : 0.106257;
        leakage_power () {
            value : 0.0783255;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.120799;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.104965;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.12094;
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
            capacitance : 0.00700099;
            rise_capacitance : 0.00699379;
            rise_capacitance_range (0.00637236, 0.00767582);
            fall_capacitance : 0.00702637;
            fall_capacitance_range (0.00641864, 0.00769164);
            max_transition : 2.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00743218;
            rise_capacitance : 0.00744644;
            rise_capacitance_range (0.00725952, 0.00763818);
            fall_capacitance : 0.00742454;
            fall_capacitance_range (0.00723173, 0.00762248);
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
                    values ("0.185214, 0.213714, 0.269648, 0.382062, 0.60971, 1.06882, 1.99028", \
                        "0.190423, 0.218995, 0.275069, 0.38759, 0.615257, 1.07433, 1.99575", \
                        "0.202556, 0.231336, 0.287901, 0.401016, 0.628992, 1.08812, 2.00949", \
                        "0.22394, 0.25354, 0.311292, 0.425745, 0.654616, 1.11404, 2.03541", \
                        "0.258005, 0.287577, 0.3442, 0.456521, 0.68638, 1.14617, 2.06743", \
                        "0.289154, 0.320538, 0.379131, 0.493669, 0.720974, 1.17701, 2.09813", \
                        "0.297923, 0.332346, 0.393433, 0.506886, 0.7337, 1.19211, 2.10583");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.12133, 0.162188, 0.244373, 0.409413, 0.739684, 1.39998, 2.72012", \
                        "0.121477, 0.162284, 0.244432, 0.409438, 0.739734, 1.4, 2.7201", \
                        "0.121954, 0.162524, 0.244487, 0.409445, 0.739766, 1.40002, 2.72012", \
                        "0.123147, 0.163866, 0.245012, 0.409507, 0.739754, 1.40002, 2.72013", \
                        "0.118427, 0.156921, 0.238214, 0.4042, 0.737911, 1.40002, 2.72013", \
                        "0.123578, 0.161536, 0.237986, 0.398048, 0.728808, 1.39324, 2.72014", \
                        "0.134147, 0.172284, 0.245166, 0.398007, 0.723963, 1.38465, 2.71005");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.164149, 0.187762, 0.231005, 0.313643, 0.477359, 0.804801, 1.45997", \
                        "0.171199, 0.194866, 0.238182, 0.320871, 0.484588, 0.812014, 1.46718", \
                        "0.189545, 0.213283, 0.256791, 0.339734, 0.503607, 0.831077, 1.48625", \
                        "0.230478, 0.254366, 0.298243, 0.381679, 0.545941, 0.87358, 1.5288", \
                        "0.299048, 0.323896, 0.368874, 0.453445, 0.618106, 0.945864, 1.60107", \
                        "0.413386, 0.439875, 0.486506, 0.571719, 0.736836, 1.06525, 1.7203", \
                        "0.606688, 0.637316, 0.68935, 0.779692, 0.948438, 1.2776, 1.93302");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0703162, 0.0969109, 0.150641, 0.260467, 0.483551, 0.931766, 1.8285", \
                        "0.070561, 0.0970432, 0.150725, 0.260474, 0.483564, 0.931758, 1.82848", \
                        "0.0707161, 0.0971986, 0.150759, 0.260531, 0.483592, 0.931784, 1.82851", \
                        "0.0727814, 0.0985721, 0.151289, 0.260693, 0.483601, 0.931776, 1.82851", \
                        "0.0787729, 0.103971, 0.155693, 0.263027, 0.48434, 0.931785, 1.8285", \
                        "0.0909462, 0.115371, 0.164225, 0.267654, 0.486388, 0.932982, 1.82876", \
                        "0.115178, 0.140358, 0.188336, 0.28725, 0.498364, 0.937664, 1.83048");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0371026, 0.0364196, 0.0355157, 0.0342359, 0.0329699, 0.0320159, 0.031375", \
                        "0.0360045, 0.0355844, 0.0347254, 0.0334984, 0.0322703, 0.0313063, 0.0306457", \
                        "0.0347673, 0.0344409, 0.0338357, 0.032841, 0.0317258, 0.0307948, 0.0301243", \
                        "0.0358616, 0.0357863, 0.0355949, 0.0351196, 0.0343393, 0.0335206, 0.0328501", \
                        "0.0461067, 0.0459856, 0.0458974, 0.0457241, 0.0452788, 0.0445888, 0.0438819", \
                        "0.0776793, 0.0772546, 0.0768193, 0.0764556, 0.0760908, 0.0755196, 0.0747632", \
                        "0.15642, 0.155489, 0.154332, 0.15313, 0.152149, 0.15136, 0.150505");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.108505, 0.108607, 0.108791, 0.108667, 0.108439, 0.108279, 0.108137", \
                        "0.107368, 0.107705, 0.107822, 0.107796, 0.107576, 0.107395, 0.107326", \
                        "0.107025, 0.107422, 0.107779, 0.107835, 0.107695, 0.107528, 0.10742", \
                        "0.110273, 0.110609, 0.111014, 0.111305, 0.111386, 0.111288, 0.11119", \
                        "0.122292, 0.122374, 0.12267, 0.123068, 0.123303, 0.123293, 0.123199", \
                        "0.154532, 0.154182, 0.15393, 0.153964, 0.154153, 0.154222, 0.154123", \
                        "0.233546, 0.23246, 0.231277, 0.230296, 0.229744, 0.229507, 0.229299");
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
                    values ("0.0971391, 0.120126, 0.170385, 0.283789, 0.515989, 0.978535, 1.90213", \
                        "0.103015, 0.126164, 0.176796, 0.290862, 0.523641, 0.986551, 1.91036", \
                        "0.11635, 0.140744, 0.188834, 0.302686, 0.536303, 0.999901, 1.92416", \
                        "0.136459, 0.166874, 0.215072, 0.325521, 0.559205, 1.0234, 1.94823", \
                        "0.172362, 0.207495, 0.26893, 0.382966, 0.615388, 1.07782, 2.00179", \
                        "0.239775, 0.286316, 0.364301, 0.490349, 0.748476, 1.2117, 2.1288", \
                        "0.35448, 0.419748, 0.529055, 0.693063, 0.993306, 1.51171, 2.43832");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0867912, 0.127345, 0.218557, 0.395361, 0.738076, 1.40001, 2.72011", \
                        "0.0872767, 0.126579, 0.218255, 0.395376, 0.738123, 1.40001, 2.7201", \
                        "0.0893539, 0.124731, 0.214951, 0.393842, 0.737814, 1.40003, 2.72011", \
                        "0.107892, 0.138768, 0.21513, 0.39131, 0.736315, 1.4, 2.72011", \
                        "0.145633, 0.176677, 0.253424, 0.409196, 0.744134, 1.39987, 2.72011", \
                        "0.231007, 0.260468, 0.336137, 0.489256, 0.804455, 1.42939, 2.72006", \
                        "0.387092, 0.427014, 0.518608, 0.675683, 0.990761, 1.58882, 2.79449");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0837628, 0.105042, 0.146291, 0.228522, 0.393752, 0.723041, 1.37951", \
                        "0.087715, 0.109163, 0.150572, 0.233012, 0.398377, 0.727762, 1.38429", \
                        "0.100337, 0.121441, 0.162754, 0.245276, 0.410775, 0.740274, 1.39688", \
                        "0.125758, 0.150284, 0.193835, 0.27533, 0.440527, 0.769825, 1.42633", \
                        "0.154959, 0.186302, 0.243146, 0.343037, 0.511613, 0.838962, 1.49413", \
                        "0.184745, 0.226282, 0.300322, 0.430737, 0.651607, 1.00251, 1.65173", \
                        "0.201917, 0.257459, 0.358004, 0.534721, 0.822145, 1.28553, 2.0224");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0855318, 0.115655, 0.175669, 0.2955, 0.527824, 0.979812, 1.87692", \
                        "0.0850763, 0.115339, 0.175411, 0.295302, 0.527791, 0.979815, 1.87693", \
                        "0.0879868, 0.116314, 0.174449, 0.294767, 0.527704, 0.979809, 1.87693", \
                        "0.113429, 0.138439, 0.189437, 0.299552, 0.527282, 0.979835, 1.87693", \
                        "0.160475, 0.192025, 0.24896, 0.3502, 0.555141, 0.980874, 1.87693", \
                        "0.253852, 0.294375, 0.362379, 0.480197, 0.689043, 1.06056, 1.88434", \
                        "0.430195, 0.489858, 0.58307, 0.726496, 0.969866, 1.37198, 2.08634");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.12816, 0.128252, 0.129062, 0.129765, 0.130191, 0.130491, 0.130609", \
                        "0.125345, 0.12616, 0.127299, 0.128246, 0.128967, 0.129409, 0.129613", \
                        "0.124791, 0.125201, 0.126304, 0.127606, 0.128607, 0.129303, 0.129652", \
                        "0.13008, 0.130293, 0.130497, 0.131505, 0.132597, 0.133514, 0.134081", \
                        "0.151234, 0.150356, 0.149277, 0.148369, 0.148259, 0.148351, 0.148528", \
                        "0.210132, 0.207616, 0.203944, 0.199227, 0.194943, 0.191052, 0.188045", \
                        "0.352673, 0.348479, 0.341843, 0.331943, 0.320148, 0.306938, 0.294037");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0407823, 0.0407905, 0.0410172, 0.0412115, 0.0413599, 0.0414797, 0.0415594", \
                        "0.0388927, 0.0391333, 0.0394721, 0.0397645, 0.0400158, 0.0401749, 0.0402932", \
                        "0.0379208, 0.0381812, 0.0385673, 0.0389259, 0.039235, 0.0395354, 0.0396833", \
                        "0.0425642, 0.0423972, 0.0423289, 0.0423282, 0.0424696, 0.0426142, 0.0426876", \
                        "0.0623295, 0.0612705, 0.0598762, 0.0584149, 0.0571637, 0.0562665, 0.0556912", \
                        "0.119238, 0.116935, 0.113319, 0.108546, 0.103377, 0.098699, 0.0950048", \
                        "0.260252, 0.256715, 0.250578, 0.24095, 0.228011, 0.213754, 0.20049");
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
                    values ("0.176508, 0.207259, 0.267105, 0.384371, 0.61643, 1.07869, 2.00208", \
                        "0.181898, 0.212612, 0.272455, 0.389744, 0.621813, 1.08407, 2.00747", \
                        "0.195216, 0.225751, 0.285528, 0.402892, 0.635087, 1.09746, 2.02091", \
                        "0.219369, 0.249452, 0.308827, 0.426091, 0.658415, 1.12096, 2.04454", \
                        "0.248193, 0.277737, 0.336229, 0.452819, 0.684892, 1.14744, 2.0711", \
                        "0.275026, 0.304524, 0.361866, 0.476813, 0.707552, 1.16944, 2.09287", \
                        "0.27792, 0.309181, 0.366643, 0.478306, 0.70519, 1.16512, 2.08719");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.120546, 0.161704, 0.244386, 0.409714, 0.739943, 1.40007, 2.72011", \
                        "0.120655, 0.161739, 0.244431, 0.409759, 0.739942, 1.40006, 2.7201", \
                        "0.120686, 0.16183, 0.244397, 0.409763, 0.739977, 1.40009, 2.72012", \
                        "0.121694, 0.162332, 0.24443, 0.409724, 0.73997, 1.40009, 2.72013", \
                        "0.125071, 0.163858, 0.244937, 0.409739, 0.739972, 1.40008, 2.72013", \
                        "0.13339, 0.170588, 0.247959, 0.40984, 0.73978, 1.40008, 2.72014", \
                        "0.146524, 0.182069, 0.254181, 0.408874, 0.737907, 1.39905, 2.72012");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.15339, 0.17674, 0.220409, 0.30387, 0.468365, 0.796344, 1.45181", \
                        "0.160258, 0.183862, 0.227579, 0.311108, 0.47564, 0.80363, 1.45911", \
                        "0.178919, 0.202591, 0.24648, 0.330239, 0.494946, 0.823029, 1.47855", \
                        "0.2173, 0.240957, 0.28518, 0.36936, 0.534431, 0.862761, 1.51844", \
                        "0.278123, 0.302397, 0.347314, 0.432434, 0.597928, 0.92645, 1.58225", \
                        "0.382481, 0.407606, 0.453289, 0.538718, 0.704569, 1.03381, 1.68962", \
                        "0.561027, 0.588755, 0.63751, 0.725482, 0.892866, 1.22218, 1.87845");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0676305, 0.0946705, 0.149238, 0.25987, 0.483274, 0.931494, 1.82821", \
                        "0.0677463, 0.0948021, 0.149291, 0.259897, 0.483295, 0.931495, 1.82822", \
                        "0.0679985, 0.0949652, 0.14934, 0.259926, 0.483307, 0.931515, 1.82823", \
                        "0.0699443, 0.0961884, 0.149965, 0.260112, 0.483321, 0.931486, 1.82821", \
                        "0.0750391, 0.10067, 0.153437, 0.262069, 0.483929, 0.931498, 1.82821", \
                        "0.0856707, 0.109611, 0.159759, 0.265529, 0.485965, 0.932513, 1.82837", \
                        "0.108108, 0.130841, 0.177933, 0.278701, 0.492959, 0.935578, 1.82973");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0145701, 0.0148089, 0.0153781, 0.0158866, 0.0162454, 0.0164529, 0.0165215", \
                        "0.0135592, 0.0140271, 0.0146026, 0.0150972, 0.0154666, 0.0156774, 0.0157493", \
                        "0.0129038, 0.0133087, 0.0138581, 0.0144015, 0.0148231, 0.0150834, 0.015185", \
                        "0.0155804, 0.0157972, 0.0162562, 0.0167775, 0.0172618, 0.0175947, 0.0177557", \
                        "0.0270099, 0.0269792, 0.0271211, 0.0274576, 0.0278943, 0.0282767, 0.0284971", \
                        "0.0594871, 0.0590719, 0.0586805, 0.0584811, 0.0585578, 0.0588016, 0.0590187", \
                        "0.139033, 0.138055, 0.136832, 0.13563, 0.134781, 0.134391, 0.134321");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.117973, 0.118534, 0.119083, 0.119419, 0.119588, 0.119668, 0.119729", \
                        "0.116959, 0.117521, 0.118196, 0.118512, 0.118671, 0.118761, 0.118832", \
                        "0.116786, 0.117485, 0.118175, 0.118682, 0.118978, 0.119111, 0.119201", \
                        "0.120578, 0.12131, 0.122109, 0.122698, 0.123166, 0.123411, 0.123566", \
                        "0.133357, 0.133695, 0.134253, 0.134995, 0.135554, 0.135901, 0.136117", \
                        "0.166326, 0.166174, 0.16625, 0.166611, 0.167096, 0.167501, 0.167744", \
                        "0.24616, 0.24525, 0.244351, 0.243716, 0.24349, 0.243529, 0.243618");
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
                    values ("0.121432, 0.148094, 0.205213, 0.321145, 0.552659, 1.0147, 1.93801", \
                        "0.127147, 0.154969, 0.212343, 0.328571, 0.560296, 1.02248, 1.94588", \
                        "0.139746, 0.167547, 0.224897, 0.341382, 0.573475, 1.03595, 1.95955", \
                        "0.162296, 0.192766, 0.249326, 0.365145, 0.597196, 1.05982, 1.98361", \
                        "0.203558, 0.237553, 0.301384, 0.423688, 0.653079, 1.11359, 2.03609", \
                        "0.292946, 0.334575, 0.407215, 0.540981, 0.790637, 1.24779, 2.16235", \
                        "0.459657, 0.516552, 0.612574, 0.776899, 1.05829, 1.56008, 2.47587");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.111373, 0.153717, 0.238657, 0.407317, 0.739531, 1.39998, 2.72013", \
                        "0.111388, 0.153771, 0.238669, 0.407356, 0.739563, 1.40002, 2.72012", \
                        "0.111873, 0.153601, 0.238306, 0.407014, 0.739534, 1.40002, 2.72014", \
                        "0.126039, 0.163605, 0.243021, 0.406407, 0.739379, 1.40002, 2.72013", \
                        "0.162982, 0.200828, 0.276335, 0.428026, 0.745769, 1.40001, 2.72013", \
                        "0.244789, 0.2818, 0.35801, 0.509212, 0.804101, 1.42334, 2.72013", \
                        "0.40602, 0.453239, 0.539879, 0.693606, 0.989537, 1.56891, 2.78678");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0933968, 0.114881, 0.156998, 0.239757, 0.405128, 0.734234, 1.39055", \
                        "0.0965158, 0.118078, 0.160352, 0.243275, 0.408764, 0.737947, 1.3943", \
                        "0.104292, 0.125394, 0.167596, 0.250661, 0.41631, 0.745646, 1.4021", \
                        "0.119738, 0.142319, 0.18617, 0.268558, 0.434003, 0.763353, 1.41982", \
                        "0.136869, 0.16489, 0.21599, 0.308115, 0.477273, 0.805401, 1.46101", \
                        "0.143487, 0.18127, 0.247924, 0.36223, 0.560158, 0.906916, 1.55848", \
                        "0.110947, 0.162024, 0.252311, 0.406254, 0.663206, 1.07798, 1.78648");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0897238, 0.119209, 0.179063, 0.298893, 0.528974, 0.979706, 1.87669", \
                        "0.0891042, 0.118696, 0.178474, 0.298467, 0.528922, 0.979699, 1.87669", \
                        "0.0902881, 0.118428, 0.176685, 0.296808, 0.528625, 0.979661, 1.8767", \
                        "0.107662, 0.132459, 0.184765, 0.297841, 0.527501, 0.979581, 1.87668", \
                        "0.152671, 0.177483, 0.228096, 0.329492, 0.544088, 0.981628, 1.87668", \
                        "0.247, 0.275613, 0.33088, 0.433238, 0.634914, 1.03424, 1.88586", \
                        "0.424034, 0.464168, 0.538799, 0.660595, 0.8695, 1.26369, 2.02036");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.148384, 0.147794, 0.148045, 0.148309, 0.148523, 0.148697, 0.148779", \
                        "0.146067, 0.146294, 0.14665, 0.147027, 0.147378, 0.147559, 0.14767", \
                        "0.14578, 0.146009, 0.146433, 0.146902, 0.147368, 0.147658, 0.147852", \
                        "0.151294, 0.15132, 0.151524, 0.151818, 0.152235, 0.152608, 0.152815", \
                        "0.172856, 0.17194, 0.170789, 0.1696, 0.168689, 0.168121, 0.167787", \
                        "0.233751, 0.231303, 0.227501, 0.222482, 0.217024, 0.212097, 0.208294", \
                        "0.380912, 0.377265, 0.37087, 0.360705, 0.346759, 0.331074, 0.31625");
                }
                fall_power ("energy_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0240734, 0.0240321, 0.0242344, 0.0244331, 0.0246097, 0.0247332, 0.0248356", \
                        "0.0220743, 0.0223388, 0.0227124, 0.0230547, 0.0233412, 0.0235104, 0.0236268", \
                        "0.0209441, 0.0212198, 0.0216744, 0.0221425, 0.0225225, 0.0227984, 0.0230136", \
                        "0.0252922, 0.0253442, 0.0256056, 0.0259014, 0.0261492, 0.0263961, 0.0266103", \
                        "0.0453117, 0.0444577, 0.0433775, 0.0422987, 0.0413993, 0.0407559, 0.040338", \
                        "0.103833, 0.101481, 0.0979118, 0.0933208, 0.0884568, 0.0840702, 0.0805262", \
                        "0.248777, 0.244901, 0.238341, 0.228434, 0.215303, 0.20083, 0.187417");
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
                    values ("0.157886, 0.189295, 0.249642, 0.367202, 0.599342, 1.06158, 1.98491", \
                        "0.163386, 0.194653, 0.254882, 0.372441, 0.604646, 1.06694, 1.99031", \
                        "0.177073, 0.208047, 0.268048, 0.385658, 0.61809, 1.08063, 2.00415", \
                        "0.196915, 0.228032, 0.287819, 0.405355, 0.63807, 1.10097, 2.02479", \
                        "0.217432, 0.248887, 0.308839, 0.42646, 0.65923, 1.12241, 2.04657", \
                        "0.232563, 0.265401, 0.326234, 0.44353, 0.675951, 1.13928, 2.0636", \
                        "0.220969, 0.255421, 0.318413, 0.437144, 0.670435, 1.13337, 2.05748");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.086063, 0.126858, 0.209248, 0.374503, 0.704753, 1.36481, 2.68466", \
                        "0.0862261, 0.1269, 0.209322, 0.374519, 0.704777, 1.36481, 2.68466", \
                        "0.0864747, 0.127119, 0.209414, 0.374568, 0.704781, 1.36482, 2.68468", \
                        "0.0883039, 0.128363, 0.209781, 0.374587, 0.704782, 1.36483, 2.68468", \
                        "0.0923196, 0.131031, 0.211596, 0.375315, 0.704982, 1.36478, 2.68467", \
                        "0.102097, 0.13931, 0.216497, 0.37727, 0.705676, 1.36517, 2.68466", \
                        "0.118716, 0.155156, 0.230518, 0.387733, 0.71161, 1.36764, 2.68522");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.129669, 0.1456, 0.174457, 0.228566, 0.333775, 0.542276, 0.95796", \
                        "0.136791, 0.152663, 0.181511, 0.235628, 0.340847, 0.549356, 0.965025", \
                        "0.154886, 0.170825, 0.199806, 0.254035, 0.359335, 0.567892, 0.983599", \
                        "0.191331, 0.207606, 0.236958, 0.291402, 0.396759, 0.605323, 1.02103", \
                        "0.249941, 0.267115, 0.297715, 0.353566, 0.460164, 0.668636, 1.08427", \
                        "0.351481, 0.370338, 0.403177, 0.460893, 0.567973, 0.77762, 1.19409", \
                        "0.522178, 0.544792, 0.583249, 0.647707, 0.761893, 0.976635, 1.39407");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0530185, 0.069482, 0.102132, 0.168341, 0.303075, 0.574527, 1.11793", \
                        "0.0532707, 0.0697061, 0.102224, 0.168379, 0.303099, 0.57453, 1.11794", \
                        "0.0539942, 0.0703255, 0.102607, 0.168632, 0.303154, 0.574583, 1.11794", \
                        "0.0581967, 0.0736013, 0.105144, 0.169748, 0.303505, 0.574603, 1.11796", \
                        "0.0649337, 0.0805518, 0.111199, 0.174869, 0.306403, 0.575385, 1.11795", \
                        "0.0795527, 0.094641, 0.123439, 0.183169, 0.311091, 0.578727, 1.11989", \
                        "0.108097, 0.124301, 0.1531, 0.210437, 0.333213, 0.592066, 1.12596");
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
                    values ("0.144811, 0.175855, 0.236472, 0.354761, 0.587536, 1.05018, 1.97375", \
                        "0.150162, 0.181103, 0.241639, 0.359937, 0.59277, 1.05546, 1.97906", \
                        "0.163674, 0.19427, 0.254551, 0.372818, 0.605907, 1.06888, 1.99268", \
                        "0.187118, 0.217683, 0.277238, 0.395048, 0.628284, 1.09165, 2.01579", \
                        "0.214327, 0.244787, 0.303741, 0.421075, 0.65385, 1.11726, 2.04168", \
                        "0.239961, 0.272428, 0.332055, 0.448098, 0.679705, 1.14287, 2.06708", \
                        "0.239804, 0.276477, 0.340764, 0.459981, 0.694296, 1.15701, 2.08078");
                }
                rise_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0840342, 0.125204, 0.208404, 0.374353, 0.704782, 1.36485, 2.6847", \
                        "0.084311, 0.125374, 0.208531, 0.374371, 0.704748, 1.36481, 2.68467", \
                        "0.0847849, 0.125768, 0.208734, 0.374502, 0.704828, 1.36487, 2.68472", \
                        "0.0881162, 0.127856, 0.20939, 0.374541, 0.704836, 1.36487, 2.68472", \
                        "0.0933851, 0.131663, 0.211853, 0.375822, 0.705279, 1.36482, 2.6847", \
                        "0.104991, 0.142345, 0.218659, 0.378619, 0.706733, 1.36585, 2.68472", \
                        "0.121182, 0.161733, 0.238023, 0.394657, 0.717886, 1.371, 2.68626");
                }
                cell_fall ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.123795, 0.141575, 0.17198, 0.226723, 0.331739, 0.539895, 0.955334", \
                        "0.130906, 0.148588, 0.179003, 0.233765, 0.338809, 0.546985, 0.962423", \
                        "0.149185, 0.166801, 0.197289, 0.252218, 0.357403, 0.565683, 0.981177", \
                        "0.186953, 0.205031, 0.235987, 0.291286, 0.396724, 0.605148, 1.02076", \
                        "0.24792, 0.267166, 0.299912, 0.357148, 0.464077, 0.672596, 1.08827", \
                        "0.351499, 0.373256, 0.40894, 0.468839, 0.576769, 0.786589, 1.2032", \
                        "0.525623, 0.551926, 0.594156, 0.662058, 0.777693, 0.992528, 1.4102");
                }
                fall_transition ("delay_7_7") {
                    index_1 ("0.02, 0.04472, 0.1, 0.2236, 0.5, 1.118, 2.5");
                    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128");
                    values ("0.0408445, 0.0568575, 0.0885903, 0.153625, 0.287516, 0.558744, 1.1022", \
                        "0.0411815, 0.0571806, 0.0887796, 0.153709, 0.287559, 0.558758, 1.10218", \
                        "0.0416235, 0.0573306, 0.0892374, 0.153971, 0.287671, 0.5588, 1.10222", \
                        "0.0453285, 0.0608644, 0.0913724, 0.155066, 0.287965, 0.558853, 1.10221", \
                        "0.0526771, 0.0681333, 0.0982611, 0.160716, 0.290994, 0.559516, 1.10222", \
                        "0.0661642, 0.0819198, 0.110834, 0.169524, 0.296044, 0.562981, 1.10405", \
                        "0.0908473, 0.10835, 0.13878, 0.196255, 0.317528, 0.575395, 1.10965");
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
