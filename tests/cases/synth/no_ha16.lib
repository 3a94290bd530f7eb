/* written for the synthesis tests: the stand-in library without ivhalf__ha16_1 */
library ("ivhalf_no_ha16") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 3.3;
    nom_temperature : 25;
    nom_process : 1.0;
    cell ("ivhalf__inv_1") {
        area : 5.8608;
        pin ("A") {
            direction : "input";
            capacitance : 0.0085;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
        }
    }
    cell ("ivhalf__buf_2") {
        area : 13.6752;
        pin ("A") {
            direction : "input";
            capacitance : 0.0085;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
        }
    }
    cell ("ivhalf__nand2_1") {
        area : 9.768;
        pin ("A") {
            direction : "input";
            capacitance : 0.0085;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0085;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A & B))";
            timing () {
                related_pin : "A";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
            timing () {
                related_pin : "B";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
        }
    }
    cell ("ivhalf__nor2_1") {
        area : 9.768;
        pin ("A") {
            direction : "input";
            capacitance : 0.0085;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0085;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A | B))";
            timing () {
                related_pin : "A";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
            timing () {
                related_pin : "B";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
        }
    }
    cell ("ivhalf__or2_1") {
        area : 13.6752;
        pin ("A") {
            direction : "input";
            capacitance : 0.0085;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0085;
        }
        pin ("X") {
            direction : "output";
            function : "(A | B)";
            timing () {
                related_pin : "A";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
            timing () {
                related_pin : "B";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
        }
    }
    cell ("ivhalf__xnor2_1") {
        area : 25.3968;
        pin ("A") {
            direction : "input";
            capacitance : 0.0085;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0085;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A ^ B))";
            timing () {
                related_pin : "A";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
            timing () {
                related_pin : "B";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
        }
    }
    cell ("ivhalf__ha18_1") {
        area : 35.1648;
        pin ("A") {
            direction : "input";
            capacitance : 0.0085;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0085;
        }
        pin ("S") {
            direction : "output";
            function : "(A ^ B)";
            timing () {
                related_pin : "A";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
            timing () {
                related_pin : "B";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
        }
        pin ("CO") {
            direction : "output";
            function : "(A & B)";
            timing () {
                related_pin : "A";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
            timing () {
                related_pin : "B";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
        }
    }
    cell ("ivhalf__conb_1") {
        area : 9.768;
        pin ("HI") {
            direction : "output";
            function : "(1)";
        }
        pin ("LO") {
            direction : "output";
            function : "(0)";
        }
    }
    cell ("ivhalf__tap_1") {
        area : 1.9536;
    }
    cell ("ivhalf__fill_1") {
        area : 1.9536;
    }
    cell ("ivhalf__dfxtp_1") {
        area : 48.84;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
            capacitance : 0.0085;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0085;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise (scalar) { values ("0.4"); }
                cell_fall (scalar) { values ("0.3"); }
                rise_transition (scalar) { values ("0.2"); }
                fall_transition (scalar) { values ("0.2"); }
            }
        }
    }
}
