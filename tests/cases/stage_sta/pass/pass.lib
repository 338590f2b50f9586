/* GDI cells with round pin capacitances, for the pass-through load's tests */
library (pass_case) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    slew_lower_threshold_pct_rise : 45;
    slew_lower_threshold_pct_fall : 45;
    slew_upper_threshold_pct_rise : 60;
    slew_upper_threshold_pct_fall : 60;
    lu_table_template (delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.025, 0.4");
        index_2 ("0.001, 0.02");
    }
    cell (ep_gdi_and2) {
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (B) {
            direction : input;
            capacitance : 0.003;
        }
        pin (Y) {
            direction : output;
            function : "A & B";
            timing () {
                related_pin : "B";
                cell_rise (delay_template) {
                    values ("0.1, 0.2", "0.1, 0.2");
                }
            }
        }
    }
    cell (ep_gdi_mux2a) {
        pin (A0) {
            direction : input;
            capacitance : 0.005;
        }
        pin (A1) {
            direction : input;
            capacitance : 0.004;
        }
        pin (S) {
            direction : input;
            capacitance : 0.001;
        }
        pin (S_N) {
            direction : input;
            capacitance : 0.001;
        }
        pin (Y) {
            direction : output;
            function : "(S & A1) | (!S & A0)";
            timing () {
                related_pin : "A0";
                cell_rise (delay_template) {
                    index_1 ("0.025, 0.4");
                    index_2 ("0.002, 0.02");
                    values ("0.1, 0.2", "0.1, 0.2");
                }
            }
        }
    }
}
