    cell ("kisetta_scan") {
        area : 26.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            capacitance : 0.0017;
            max_transition : 1.25;
            timing () {
                related_output_pin : "Q";
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.1, 1.0");
                    values ("0.31, 0.71");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.1, 1.0");
                    values ("0.32, 0.72");
                }
            }
        }
        pin ("D") {
            clock : "false";
            direction : "input";
            capacitance : 0.0018;
            max_transition : 1.25;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.1, 1.0");
                    values ("0.11, 0.12", "0.13, 0.14");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.1, 1.0");
                    values ("0.15, 0.16", "0.17, 0.18");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.1, 1.0");
                    values ("-0.11, -0.12", "-0.13, -0.14");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.1, 1.0");
                    values ("-0.15, -0.16", "-0.17, -0.18");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_transition : 1.49;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.31, 0.41", "0.51, 0.61");
                }
                cell_rise ("del_1_7_7") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.32, 0.42", "0.52, 0.62");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.03, 0.43", "0.05, 0.63");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.04, 0.44", "0.06, 0.64");
                }
            }
        }
        pin ("SCD") {
            clock : "false";
            direction : "input";
            capacitance : 0.0017;
            max_transition : 1.25;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.1, 1.0");
                    values ("0.21, 0.22", "0.23, 0.24");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.1, 1.0");
                    values ("0.25, 0.26", "0.27, 0.28");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.1, 1.0");
                    values ("-0.21, -0.22", "-0.23, -0.24");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.1, 1.0");
                    values ("-0.25, -0.26", "-0.27, -0.28");
                }
            }
        }
        pin ("SCE") {
            clock : "false";
            direction : "input";
            capacitance : 0.0035;
            max_transition : 1.25;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.1, 1.0");
                    values ("0.31, 0.32", "0.33, 0.34");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.1, 1.0");
                    values ("0.35, 0.36", "0.37, 0.38");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.1, 1.0");
                    values ("-0.31, -0.32", "-0.33, -0.34");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.1, 1.0");
                    values ("-0.35, -0.36", "-0.37, -0.38");
                }
            }
        }
    }
    cell ("kisetta_plain") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            capacitance : 0.0017;
            max_transition : 1.25;
        }
        pin ("D") {
            clock : "false";
            direction : "input";
            capacitance : 0.0018;
            max_transition : 1.25;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.1, 1.0");
                    values ("0.41, 0.42", "0.43, 0.44");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.1, 1.0");
                    values ("0.45, 0.46", "0.47, 0.48");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("del_1_7_7") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.31, 0.41", "0.51, 0.61");
                }
                cell_rise ("del_1_7_7") {
                    index_1 ("0.1, 1.0");
                    index_2 ("0.001, 0.1");
                    values ("0.32, 0.42", "0.52, 0.62");
                }
            }
        }
    }
