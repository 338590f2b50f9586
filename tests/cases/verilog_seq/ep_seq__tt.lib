/* ep_seq at tt, a fixture in the form of char/liberty.tcl for the sequential models */
library (ep_seq__tt) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    define (ep_complement_of, pin, string);
    define (ep_max_clock_low, pin, float);
    define (ep_max_clock_high, pin, float);
    define (ep_max_clock_low_stored_0_data_0, pin, float);
    define (ep_max_clock_low_stored_0_data_1, pin, float);
    define (ep_max_clock_low_stored_1_data_0, pin, float);
    define (ep_max_clock_low_stored_1_data_1, pin, float);
    define (ep_max_clock_high_stored_0_data_0, pin, float);
    define (ep_max_clock_high_stored_0_data_1, pin, float);
    define (ep_max_clock_high_stored_1_data_0, pin, float);
    define (ep_max_clock_high_stored_1_data_1, pin, float);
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
    voltage_map (VDD, 3.3);
    voltage_map (VSS, 0);
    lu_table_template (delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
        index_2 ("1, 2, 3, 4, 5");
    }
    power_lut_template (energy_template) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
        index_2 ("1, 2, 3, 4, 5");
    }
    lu_table_template (constraint_template) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.05, 0.2, 0.8");
        index_2 ("0.05, 0.2, 0.8");
    }
    cell (ep_tspc_dff) {
        area : 53.176;
        cell_leakage_power : 0.2;
        pg_pin (VDD) {
            pg_type : primary_power;
            voltage_name : VDD;
        }
        pg_pin (VSS) {
            pg_type : primary_ground;
            voltage_name : VSS;
        }
        ff (IQ, IQN) {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin (CLK) {
            direction : input;
            capacitance : 0.008;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            clock : true;
            min_pulse_width_high : 0.25;
            min_pulse_width_low : 0.3;
            ep_max_clock_low : 183;
            ep_max_clock_high : 229;
            ep_max_clock_low_stored_0_data_0 : 183;
            ep_max_clock_low_stored_0_data_1 : 185;
            ep_max_clock_low_stored_1_data_0 : 400;
            ep_max_clock_low_stored_1_data_1 : 380;
            ep_max_clock_high_stored_0_data_0 : 520;
            ep_max_clock_high_stored_0_data_1 : 500;
            ep_max_clock_high_stored_1_data_0 : 278;
            ep_max_clock_high_stored_1_data_1 : 229;
        }
        pin (D) {
            direction : input;
            capacitance : 0.005;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("0.115, 0.11, 0.105", \
                            "0.125, 0.12, 0.115", \
                            "0.135, 0.13, 0.125");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("0.145, 0.14, 0.135", \
                            "0.155, 0.15, 0.145", \
                            "0.165, 0.16, 0.155");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("-0.045, -0.05, -0.055", \
                            "-0.035, -0.04, -0.045", \
                            "-0.025, -0.03, -0.035");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("-0.035, -0.04, -0.045", \
                            "-0.025, -0.03, -0.035", \
                            "-0.015, -0.02, -0.025");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            max_capacitance : 0.02;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.3, 0.302, 0.304, 0.306, 0.308", \
                            "0.31, 0.312, 0.314, 0.316, 0.318", \
                            "0.32, 0.322, 0.324, 0.326, 0.328", \
                            "0.33, 0.332, 0.334, 0.336, 0.338", \
                            "0.34, 0.342, 0.344, 0.346, 0.348");
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.1, 0.102, 0.104, 0.106, 0.108", \
                            "0.11, 0.112, 0.114, 0.116, 0.118", \
                            "0.12, 0.122, 0.124, 0.126, 0.128", \
                            "0.13, 0.132, 0.134, 0.136, 0.138", \
                            "0.14, 0.142, 0.144, 0.146, 0.148");
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.35, 0.352, 0.354, 0.356, 0.358", \
                            "0.36, 0.362, 0.364, 0.366, 0.368", \
                            "0.37, 0.372, 0.374, 0.376, 0.378", \
                            "0.38, 0.382, 0.384, 0.386, 0.388", \
                            "0.39, 0.392, 0.394, 0.396, 0.398");
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.09, 0.092, 0.094, 0.096, 0.098", \
                            "0.1, 0.102, 0.104, 0.106, 0.108", \
                            "0.11, 0.112, 0.114, 0.116, 0.118", \
                            "0.12, 0.122, 0.124, 0.126, 0.128", \
                            "0.13, 0.132, 0.134, 0.136, 0.138");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.01, 0.012, 0.014, 0.016, 0.018", \
                            "0.02, 0.022, 0.024, 0.026, 0.028", \
                            "0.03, 0.032, 0.034, 0.036, 0.038", \
                            "0.04, 0.042, 0.044, 0.046, 0.048", \
                            "0.05, 0.052, 0.054, 0.056, 0.058");
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.01, 0.012, 0.014, 0.016, 0.018", \
                            "0.02, 0.022, 0.024, 0.026, 0.028", \
                            "0.03, 0.032, 0.034, 0.036, 0.038", \
                            "0.04, 0.042, 0.044, 0.046, 0.048", \
                            "0.05, 0.052, 0.054, 0.056, 0.058");
                }
            }
        }
        pin (Q_N) {
            direction : output;
            function : "IQN";
            max_capacitance : 0.02;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.4, 0.402, 0.404, 0.406, 0.408", \
                            "0.41, 0.412, 0.414, 0.416, 0.418", \
                            "0.42, 0.422, 0.424, 0.426, 0.428", \
                            "0.43, 0.432, 0.434, 0.436, 0.438", \
                            "0.44, 0.442, 0.444, 0.446, 0.448");
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.1, 0.102, 0.104, 0.106, 0.108", \
                            "0.11, 0.112, 0.114, 0.116, 0.118", \
                            "0.12, 0.122, 0.124, 0.126, 0.128", \
                            "0.13, 0.132, 0.134, 0.136, 0.138", \
                            "0.14, 0.142, 0.144, 0.146, 0.148");
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.32, 0.322, 0.324, 0.326, 0.328", \
                            "0.33, 0.332, 0.334, 0.336, 0.338", \
                            "0.34, 0.342, 0.344, 0.346, 0.348", \
                            "0.35, 0.352, 0.354, 0.356, 0.358", \
                            "0.36, 0.362, 0.364, 0.366, 0.368");
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.09, 0.092, 0.094, 0.096, 0.098", \
                            "0.1, 0.102, 0.104, 0.106, 0.108", \
                            "0.11, 0.112, 0.114, 0.116, 0.118", \
                            "0.12, 0.122, 0.124, 0.126, 0.128", \
                            "0.13, 0.132, 0.134, 0.136, 0.138");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.01, 0.012, 0.014, 0.016, 0.018", \
                            "0.02, 0.022, 0.024, 0.026, 0.028", \
                            "0.03, 0.032, 0.034, 0.036, 0.038", \
                            "0.04, 0.042, 0.044, 0.046, 0.048", \
                            "0.05, 0.052, 0.054, 0.056, 0.058");
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.01, 0.012, 0.014, 0.016, 0.018", \
                            "0.02, 0.022, 0.024, 0.026, 0.028", \
                            "0.03, 0.032, 0.034, 0.036, 0.038", \
                            "0.04, 0.042, 0.044, 0.046, 0.048", \
                            "0.05, 0.052, 0.054, 0.056, 0.058");
                }
            }
        }
    }
    cell (ep_tspc_dffe) {
        area : 65.688;
        cell_leakage_power : 0.2;
        pg_pin (VDD) {
            pg_type : primary_power;
            voltage_name : VDD;
        }
        pg_pin (VSS) {
            pg_type : primary_ground;
            voltage_name : VSS;
        }
        ff (IQ, IQN) {
            clocked_on : "CLK";
            next_state : "D | !E";
        }
        pin (CLK) {
            direction : input;
            capacitance : 0.008;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            clock : true;
            min_pulse_width_high : 0.26;
            min_pulse_width_low : 0.31;
            ep_max_clock_low : 192;
            ep_max_clock_high : 36;
            ep_max_clock_low_stored_0_data_0 : 192;
            ep_max_clock_low_stored_0_data_1 : 194;
            ep_max_clock_low_stored_1_data_0 : 450;
            ep_max_clock_low_stored_1_data_1 : 470;
            ep_max_clock_high_stored_0_data_0 : 300;
            ep_max_clock_high_stored_0_data_1 : 310;
            ep_max_clock_high_stored_1_data_0 : 36;
            ep_max_clock_high_stored_1_data_1 : 224;
        }
        pin (D) {
            direction : input;
            capacitance : 0.005;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("0.125, 0.12, 0.115", \
                            "0.135, 0.13, 0.125", \
                            "0.145, 0.14, 0.135");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("0.155, 0.15, 0.145", \
                            "0.165, 0.16, 0.155", \
                            "0.175, 0.17, 0.165");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("-0.046, -0.051, -0.056", \
                            "-0.036, -0.041, -0.046", \
                            "-0.026, -0.031, -0.036");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("-0.036, -0.041, -0.046", \
                            "-0.026, -0.031, -0.036", \
                            "-0.016, -0.021, -0.026");
                }
            }
        }
        pin (E) {
            direction : input;
            capacitance : 0.005;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("0.105, 0.1, 0.095", \
                            "0.115, 0.11, 0.105", \
                            "0.125, 0.12, 0.115");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("0.125, 0.12, 0.115", \
                            "0.135, 0.13, 0.125", \
                            "0.145, 0.14, 0.135");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                fall_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("-0.025, -0.03, -0.035", \
                            "-0.015, -0.02, -0.025", \
                            "-0.005, -0.01, -0.015");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_falling;
                rise_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("0.055, 0.05, 0.045", \
                            "0.065, 0.06, 0.055", \
                            "0.075, 0.07, 0.065");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            max_capacitance : 0.02;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.31, 0.312, 0.314, 0.316, 0.318", \
                            "0.32, 0.322, 0.324, 0.326, 0.328", \
                            "0.33, 0.332, 0.334, 0.336, 0.338", \
                            "0.34, 0.342, 0.344, 0.346, 0.348", \
                            "0.35, 0.352, 0.354, 0.356, 0.358");
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.1, 0.102, 0.104, 0.106, 0.108", \
                            "0.11, 0.112, 0.114, 0.116, 0.118", \
                            "0.12, 0.122, 0.124, 0.126, 0.128", \
                            "0.13, 0.132, 0.134, 0.136, 0.138", \
                            "0.14, 0.142, 0.144, 0.146, 0.148");
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.36, 0.362, 0.364, 0.366, 0.368", \
                            "0.37, 0.372, 0.374, 0.376, 0.378", \
                            "0.38, 0.382, 0.384, 0.386, 0.388", \
                            "0.39, 0.392, 0.394, 0.396, 0.398", \
                            "0.4, 0.402, 0.404, 0.406, 0.408");
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.09, 0.092, 0.094, 0.096, 0.098", \
                            "0.1, 0.102, 0.104, 0.106, 0.108", \
                            "0.11, 0.112, 0.114, 0.116, 0.118", \
                            "0.12, 0.122, 0.124, 0.126, 0.128", \
                            "0.13, 0.132, 0.134, 0.136, 0.138");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.01, 0.012, 0.014, 0.016, 0.018", \
                            "0.02, 0.022, 0.024, 0.026, 0.028", \
                            "0.03, 0.032, 0.034, 0.036, 0.038", \
                            "0.04, 0.042, 0.044, 0.046, 0.048", \
                            "0.05, 0.052, 0.054, 0.056, 0.058");
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.01, 0.012, 0.014, 0.016, 0.018", \
                            "0.02, 0.022, 0.024, 0.026, 0.028", \
                            "0.03, 0.032, 0.034, 0.036, 0.038", \
                            "0.04, 0.042, 0.044, 0.046, 0.048", \
                            "0.05, 0.052, 0.054, 0.056, 0.058");
                }
            }
        }
        pin (Q_N) {
            direction : output;
            function : "IQN";
            max_capacitance : 0.02;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.41, 0.412, 0.414, 0.416, 0.418", \
                            "0.42, 0.422, 0.424, 0.426, 0.428", \
                            "0.43, 0.432, 0.434, 0.436, 0.438", \
                            "0.44, 0.442, 0.444, 0.446, 0.448", \
                            "0.45, 0.452, 0.454, 0.456, 0.458");
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.1, 0.102, 0.104, 0.106, 0.108", \
                            "0.11, 0.112, 0.114, 0.116, 0.118", \
                            "0.12, 0.122, 0.124, 0.126, 0.128", \
                            "0.13, 0.132, 0.134, 0.136, 0.138", \
                            "0.14, 0.142, 0.144, 0.146, 0.148");
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.33, 0.332, 0.334, 0.336, 0.338", \
                            "0.34, 0.342, 0.344, 0.346, 0.348", \
                            "0.35, 0.352, 0.354, 0.356, 0.358", \
                            "0.36, 0.362, 0.364, 0.366, 0.368", \
                            "0.37, 0.372, 0.374, 0.376, 0.378");
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.09, 0.092, 0.094, 0.096, 0.098", \
                            "0.1, 0.102, 0.104, 0.106, 0.108", \
                            "0.11, 0.112, 0.114, 0.116, 0.118", \
                            "0.12, 0.122, 0.124, 0.126, 0.128", \
                            "0.13, 0.132, 0.134, 0.136, 0.138");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.01, 0.012, 0.014, 0.016, 0.018", \
                            "0.02, 0.022, 0.024, 0.026, 0.028", \
                            "0.03, 0.032, 0.034, 0.036, 0.038", \
                            "0.04, 0.042, 0.044, 0.046, 0.048", \
                            "0.05, 0.052, 0.054, 0.056, 0.058");
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.01, 0.012, 0.014, 0.016, 0.018", \
                            "0.02, 0.022, 0.024, 0.026, 0.028", \
                            "0.03, 0.032, 0.034, 0.036, 0.038", \
                            "0.04, 0.042, 0.044, 0.046, 0.048", \
                            "0.05, 0.052, 0.054, 0.056, 0.058");
                }
            }
        }
    }
    cell (ep_tspc_latch) {
        area : 37.536;
        cell_leakage_power : 0.2;
        pg_pin (VDD) {
            pg_type : primary_power;
            voltage_name : VDD;
        }
        pg_pin (VSS) {
            pg_type : primary_ground;
            voltage_name : VSS;
        }
        latch (IQ, IQN) {
            enable : "!CLK";
            data_in : "D";
        }
        pin (CLK) {
            direction : input;
            capacitance : 0.008;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            clock : true;
            min_pulse_width_low : 0.28;
            ep_max_clock_low : 10000000;
            ep_max_clock_high : 229;
            ep_max_clock_low_stored_0_data_0 : 10000000;
            ep_max_clock_low_stored_1_data_1 : 10000000;
            ep_max_clock_high_stored_0_data_0 : 640;
            ep_max_clock_high_stored_0_data_1 : 600;
            ep_max_clock_high_stored_1_data_0 : 237;
            ep_max_clock_high_stored_1_data_1 : 229;
        }
        pin (D) {
            direction : input;
            capacitance : 0.005;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("0.085, 0.08, 0.075", \
                            "0.095, 0.09, 0.085", \
                            "0.105, 0.1, 0.095");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("0.095, 0.09, 0.085", \
                            "0.105, 0.1, 0.095", \
                            "0.115, 0.11, 0.105");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("0.015, 0.01, 0.005", \
                            "0.025, 0.02, 0.015", \
                            "0.035, 0.03, 0.025");
                }
                fall_constraint (constraint_template) {
                    index_1 ("0.05, 0.2, 0.8");
                    index_2 ("0.05, 0.2, 0.8");
                    values ("-0.015, -0.02, -0.025", \
                            "-0.005, -0.01, -0.015", \
                            "0.005, 8.67362e-19, -0.005");
                }
            }
        }
        pin (Q_N) {
            direction : output;
            function : "IQN";
            max_capacitance : 0.02;
            related_power_pin : VDD;
            related_ground_pin : VSS;
            timing () {
                related_pin : "D";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.2, 0.202, 0.204, 0.206, 0.208", \
                            "0.21, 0.212, 0.214, 0.216, 0.218", \
                            "0.22, 0.222, 0.224, 0.226, 0.228", \
                            "0.23, 0.232, 0.234, 0.236, 0.238", \
                            "0.24, 0.242, 0.244, 0.246, 0.248");
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.1, 0.102, 0.104, 0.106, 0.108", \
                            "0.11, 0.112, 0.114, 0.116, 0.118", \
                            "0.12, 0.122, 0.124, 0.126, 0.128", \
                            "0.13, 0.132, 0.134, 0.136, 0.138", \
                            "0.14, 0.142, 0.144, 0.146, 0.148");
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.18, 0.182, 0.184, 0.186, 0.188", \
                            "0.19, 0.192, 0.194, 0.196, 0.198", \
                            "0.2, 0.202, 0.204, 0.206, 0.208", \
                            "0.21, 0.212, 0.214, 0.216, 0.218", \
                            "0.22, 0.222, 0.224, 0.226, 0.228");
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.09, 0.092, 0.094, 0.096, 0.098", \
                            "0.1, 0.102, 0.104, 0.106, 0.108", \
                            "0.11, 0.112, 0.114, 0.116, 0.118", \
                            "0.12, 0.122, 0.124, 0.126, 0.128", \
                            "0.13, 0.132, 0.134, 0.136, 0.138");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : falling_edge;
                cell_rise (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.28, 0.282, 0.284, 0.286, 0.288", \
                            "0.29, 0.292, 0.294, 0.296, 0.298", \
                            "0.3, 0.302, 0.304, 0.306, 0.308", \
                            "0.31, 0.312, 0.314, 0.316, 0.318", \
                            "0.32, 0.322, 0.324, 0.326, 0.328");
                }
                rise_transition (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.1, 0.102, 0.104, 0.106, 0.108", \
                            "0.11, 0.112, 0.114, 0.116, 0.118", \
                            "0.12, 0.122, 0.124, 0.126, 0.128", \
                            "0.13, 0.132, 0.134, 0.136, 0.138", \
                            "0.14, 0.142, 0.144, 0.146, 0.148");
                }
                cell_fall (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.27, 0.272, 0.274, 0.276, 0.278", \
                            "0.28, 0.282, 0.284, 0.286, 0.288", \
                            "0.29, 0.292, 0.294, 0.296, 0.298", \
                            "0.3, 0.302, 0.304, 0.306, 0.308", \
                            "0.31, 0.312, 0.314, 0.316, 0.318");
                }
                fall_transition (delay_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.09, 0.092, 0.094, 0.096, 0.098", \
                            "0.1, 0.102, 0.104, 0.106, 0.108", \
                            "0.11, 0.112, 0.114, 0.116, 0.118", \
                            "0.12, 0.122, 0.124, 0.126, 0.128", \
                            "0.13, 0.132, 0.134, 0.136, 0.138");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.01, 0.012, 0.014, 0.016, 0.018", \
                            "0.02, 0.022, 0.024, 0.026, 0.028", \
                            "0.03, 0.032, 0.034, 0.036, 0.038", \
                            "0.04, 0.042, 0.044, 0.046, 0.048", \
                            "0.05, 0.052, 0.054, 0.056, 0.058");
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.01, 0.012, 0.014, 0.016, 0.018", \
                            "0.02, 0.022, 0.024, 0.026, 0.028", \
                            "0.03, 0.032, 0.034, 0.036, 0.038", \
                            "0.04, 0.042, 0.044, 0.046, 0.048", \
                            "0.05, 0.052, 0.054, 0.056, 0.058");
                }
            }
            internal_power () {
                related_pin : "CLK";
                rise_power (energy_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.01, 0.012, 0.014, 0.016, 0.018", \
                            "0.02, 0.022, 0.024, 0.026, 0.028", \
                            "0.03, 0.032, 0.034, 0.036, 0.038", \
                            "0.04, 0.042, 0.044, 0.046, 0.048", \
                            "0.05, 0.052, 0.054, 0.056, 0.058");
                }
                fall_power (energy_template) {
                    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
                    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02");
                    values ("0.01, 0.012, 0.014, 0.016, 0.018", \
                            "0.02, 0.022, 0.024, 0.026, 0.028", \
                            "0.03, 0.032, 0.034, 0.036, 0.038", \
                            "0.04, 0.042, 0.044, 0.046, 0.048", \
                            "0.05, 0.052, 0.054, 0.056, 0.058");
                }
            }
        }
    }
}
