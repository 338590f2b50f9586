library (reach_gdi) {
    slew_lower_threshold_pct_rise : 45;
    slew_lower_threshold_pct_fall : 45;
    slew_upper_threshold_pct_rise : 60;
    slew_upper_threshold_pct_fall : 60;
    cell (gdi_a) {
        pin (A) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            max_capacitance : 0.02;
            timing () {
                related_pin : "A";
                rise_transition (delay_template) {
                    index_1 ("0.1, 0.4");
                    index_2 ("0.001, 0.01, 0.02");
                    values ("0.1, 0.5, 1.0", \
                            "0.2, 0.6, 1.5");
                }
                fall_transition (delay_template) {
                    index_1 ("0.1, 0.4");
                    index_2 ("0.001, 0.01, 0.02");
                    values ("0.1, 0.5, 1.9", \
                            "0.2, 0.6, 2.0");
                }
            }
        }
    }
    cell (gdi_b) {
        pin (A) {
            direction : input;
        }
        pin (Y) {
            direction : output;
            max_capacitance : 0.01;
            timing () {
                related_pin : "A";
                rise_transition (delay_template) {
                    index_1 ("0.1, 0.4");
                    index_2 ("0.001, 0.01, 0.02");
                    values ("0.1, 1.2, 4.0", \
                            "0.2, 1.3, 4.0");
                }
                fall_transition (delay_template) {
                    index_1 ("0.1, 0.4");
                    index_2 ("0.001, 0.01, 0.02");
                    values ("0.1, 0.5, 4.0", \
                            "0.2, 0.6, 4.0");
                }
            }
        }
    }
}
