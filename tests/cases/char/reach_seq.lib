library (reach_seq) {
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    cell (flop) {
        pin (CLK) {
            direction : input;
        }
        pin (D) {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.05, 0.8");
                    index_2 ("0.05, 8.5");
                    values ("0.1, 0.4", \
                            "0.1, 0.4");
                }
            }
        }
        pin (Q) {
            direction : output;
            timing () {
                related_pin : "CLK";
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.8");
                    index_2 ("0.001, 0.02");
                    values ("0.1, 0.2", \
                            "0.1, 0.2");
                }
            }
            timing () {
                related_pin : "D";
                cell_rise (delay_template) {
                    index_1 ("0.05, 9.0");
                    index_2 ("0.001, 0.02");
                    values ("0.1, 0.2", \
                            "0.1, 0.2");
                }
            }
        }
    }
}
