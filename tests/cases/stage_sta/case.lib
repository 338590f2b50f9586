/* flip-flop whose constraint index ends at 0.4 ns, for the extrapolation check's tests */
library (stage_case) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_voltage : 3.3;
    nom_temperature : 25;
    operating_conditions (tt) {
        process : 1;
        voltage : 3.3;
        temperature : 25;
    }
    default_operating_conditions : tt;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template (delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.05, 0.4");
        index_2 ("0.001, 0.02");
    }
    lu_table_template (constraint_template) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.05, 0.4");
        index_2 ("0.05, 0.4");
    }
    cell (case_dff) {
        area : 10;
        ff (IQ, IQN) {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin (CLK) {
            direction : input;
            capacitance : 0.005;
            clock : true;
            min_pulse_width_high : 0.2;
            min_pulse_width_low : 0.5;
        }
        pin (D) {
            direction : input;
            capacitance : 0.005;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.05, 0.4");
                    values ("0.1, 0.2", "0.1, 0.2");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.05, 0.4");
                    values ("0.15, 0.25", "0.15, 0.25");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.05, 0.4");
                    values ("0.05, 0.03", "0.05, 0.03");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.05, 0.4");
                    values ("-0.05, -0.07", "-0.05, -0.07");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            max_capacitance : 0.02;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.3, 0.4", "0.35, 0.45");
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.1, 0.2", "0.1, 0.2");
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.3, 0.4", "0.35, 0.45");
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.4");
                    index_2 ("0.001, 0.02");
                    values ("0.1, 0.2", "0.1, 0.2");
                }
            }
        }
    }
}
