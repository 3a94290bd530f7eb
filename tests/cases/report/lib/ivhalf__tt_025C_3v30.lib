/* case library of tests/report.test, written by tests/cases/report/make_lib.py, every table linear in slew and load */
library ("ivhalf__tt_025C_3v30") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 3.3;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    cell ("ivhalf__inv_1") {
        area : 5.8608;
        pin ("A") {
            direction : "input";
            capacitance : 0.0025;
            rise_capacitance_range (0.0025, 0.0025);
            fall_capacitance_range (0.0025, 0.0025);
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.07, 0.15", "0.14, 0.22");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.06, 0.14", "0.13, 0.21");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.095, 0.215", "0.095, 0.215");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.075, 0.195", "0.075, 0.195");
                }
            }
        }
    }
    cell ("ivhalf__ha16_1") {
        area : 19.536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0063;
            rise_capacitance_range (0.005, 0.008);
            fall_capacitance_range (0.0052, 0.0079);
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0065;
            rise_capacitance_range (0.0061, 0.0069);
            fall_capacitance_range (0.006, 0.007);
        }
        pin ("S") {
            direction : "output";
            function : "(A ^ B)";
            timing () {
                related_pin : "A";
                when : "!B";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.12, 0.2", "0.19, 0.27");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.11, 0.19", "0.18, 0.26");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.01, 0.01", "0.01, 0.01");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.008, 0.008", "0.008, 0.008");
                }
            }
            timing () {
                related_pin : "A";
                when : "B";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.16, 0.24", "0.23, 0.31");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.14, 0.22", "0.21, 0.29");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.012, 0.012", "0.012, 0.012");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.009, 0.009", "0.009, 0.009");
                }
            }
            timing () {
                related_pin : "B";
                when : "!A";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.12, 0.2", "0.19, 0.27");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.11, 0.19", "0.18, 0.26");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.01, 0.01", "0.01, 0.01");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.008, 0.008", "0.008, 0.008");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.16, 0.24", "0.23, 0.31");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.14, 0.22", "0.21, 0.29");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.012, 0.012", "0.012, 0.012");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.009, 0.009", "0.009, 0.009");
                }
            }
        }
        pin ("CO") {
            direction : "output";
            function : "(A & B)";
            timing () {
                related_pin : "A";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.22, 0.3", "0.29, 0.37");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.18, 0.26", "0.25, 0.33");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0, 0", "0, 0");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0, 0", "0, 0");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.22, 0.3", "0.29, 0.37");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.18, 0.26", "0.25, 0.33");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0, 0", "0, 0");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0, 0", "0, 0");
                }
            }
        }
    }
    cell ("ivhalf__ha18_1") {
        area : 21.4896;
        pin ("A") {
            direction : "input";
            capacitance : 0.0061;
            rise_capacitance_range (0.0051, 0.0074);
            fall_capacitance_range (0.005, 0.0075);
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0064;
            rise_capacitance_range (0.006, 0.0068);
            fall_capacitance_range (0.0059, 0.0069);
        }
        pin ("S") {
            direction : "output";
            function : "(A ^ B)";
            timing () {
                related_pin : "A";
                when : "!B";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.13, 0.21", "0.2, 0.28");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.12, 0.2", "0.19, 0.27");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.01, 0.01", "0.01, 0.01");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.008, 0.008", "0.008, 0.008");
                }
            }
            timing () {
                related_pin : "A";
                when : "B";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.17, 0.25", "0.24, 0.32");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.15, 0.23", "0.22, 0.3");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.012, 0.012", "0.012, 0.012");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.009, 0.009", "0.009, 0.009");
                }
            }
            timing () {
                related_pin : "B";
                when : "!A";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.13, 0.21", "0.2, 0.28");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.12, 0.2", "0.19, 0.27");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.01, 0.01", "0.01, 0.01");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.008, 0.008", "0.008, 0.008");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.17, 0.25", "0.24, 0.32");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.15, 0.23", "0.22, 0.3");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.012, 0.012", "0.012, 0.012");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.009, 0.009", "0.009, 0.009");
                }
            }
        }
        pin ("CO") {
            direction : "output";
            function : "(A & B)";
            timing () {
                related_pin : "A";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.23, 0.31", "0.3, 0.38");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.19, 0.27", "0.26, 0.34");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0, 0", "0, 0");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0, 0", "0, 0");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.23, 0.31", "0.3, 0.38");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.19, 0.27", "0.26, 0.34");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0, 0", "0, 0");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0, 0", "0, 0");
                }
            }
        }
    }
    cell ("ivhalf__haxs_1") {
        area : 21.4896;
        pin ("A") {
            direction : "input";
            capacitance : 0.0046;
            rise_capacitance_range (0.0045, 0.0047);
            fall_capacitance_range (0.0044, 0.0048);
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0047;
            rise_capacitance_range (0.0046, 0.0048);
            fall_capacitance_range (0.0045, 0.0049);
        }
        pin ("S") {
            direction : "output";
            function : "(A ^ B)";
            timing () {
                related_pin : "A";
                when : "!B";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.14, 0.22", "0.21, 0.29");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.13, 0.21", "0.2, 0.28");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.01, 0.01", "0.01, 0.01");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.008, 0.008", "0.008, 0.008");
                }
            }
            timing () {
                related_pin : "A";
                when : "B";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.18, 0.26", "0.25, 0.33");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.16, 0.24", "0.23, 0.31");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.012, 0.012", "0.012, 0.012");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.009, 0.009", "0.009, 0.009");
                }
            }
            timing () {
                related_pin : "B";
                when : "!A";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.14, 0.22", "0.21, 0.29");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.13, 0.21", "0.2, 0.28");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.01, 0.01", "0.01, 0.01");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.008, 0.008", "0.008, 0.008");
                }
            }
            timing () {
                related_pin : "B";
                when : "A";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.18, 0.26", "0.25, 0.33");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.16, 0.24", "0.23, 0.31");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.012, 0.012", "0.012, 0.012");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.009, 0.009", "0.009, 0.009");
                }
            }
        }
        pin ("CO") {
            direction : "output";
            function : "(A & B)";
            timing () {
                related_pin : "A";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.24, 0.32", "0.31, 0.39");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.2, 0.28", "0.27, 0.35");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0, 0", "0, 0");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0, 0", "0, 0");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.24, 0.32", "0.31, 0.39");
                }
                cell_fall ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.2, 0.28", "0.27, 0.35");
                }
                rise_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.113, 0.177", "0.148, 0.212");
                }
                fall_transition ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0.091, 0.139", "0.126, 0.174");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0, 0", "0, 0");
                }
                fall_power ("grid_2_2") {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.002, 0.018");
                    values ("0, 0", "0, 0");
                }
            }
        }
    }
}
