/* cells of the Verilog generator tests */
library (ep_test) {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    define (ep_complement_of, pin, string);
    cell (ep_test_nand2) {
        area : 9.384;
        pin (A) {
            direction : input;
            capacitance : 0.003;
        }
        pin (B) {
            direction : input;
            capacitance : 0.004;
        }
        pin (Y) {
            direction : output;
            function : "!(A & B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.005, 0.01");
                    values ("0.051, 0.072, 0.103", \
                            "0.081, 0.1234, 0.151", \
                            "0.142, 0.181, 0.232");
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.005, 0.01");
                    values ("0.041, 0.052, 0.073", \
                            "0.061, 0.0876, 0.111", \
                            "0.102, 0.131, 0.172");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.005, 0.01");
                    values ("0.055, 0.076, 0.107", \
                            "0.085, 0.1312, 0.155", \
                            "0.146, 0.185, 0.236");
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.005, 0.01");
                    values ("0.045, 0.056, 0.077", \
                            "0.065, 0.0944, 0.115", \
                            "0.106, 0.135, 0.176");
                }
            }
        }
    }
    cell (ep_test_two_outputs) {
        pin (A) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.005, 0.01");
                    values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.005, 0.01");
                    values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
                }
            }
        }
        pin (Z) {
            direction : output;
            function : "!A";
        }
    }
    cell (ep_test_no_fall) {
        pin (A) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.005, 0.01");
                    values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
                }
            }
        }
    }
    cell (ep_test_mux2) {
        pin (A0) {
            direction : input;
        }
        pin (A1) {
            direction : input;
        }
        pin (S) {
            direction : input;
        }
        pin (S_N) {
            direction : input;
            ep_complement_of : "S";
        }
        pin (Y) {
            direction : output;
            function : "(S & A1) | (!S & A0)";
            timing () {
                related_pin : "S";
                timing_sense : non_unate;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.005, 0.01");
                    values ("0.1, 0.1, 0.1", "0.1, 0.2, 0.1", "0.1, 0.1, 0.1");
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.005, 0.01");
                    values ("0.1, 0.1, 0.1", "0.1, 0.3, 0.1", "0.1, 0.1, 0.1");
                }
            }
        }
    }
}
