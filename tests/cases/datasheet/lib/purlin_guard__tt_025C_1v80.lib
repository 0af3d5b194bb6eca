/* purlin_guard__tt_025C_1v80, made up as a test input of tests/datasheet.test in the shape of char/char.tcl's Liberty, not from a run */
library ("purlin_guard__tt_025C_1v80") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    lu_table_template ("delay_5x5") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.04, 0.15, 0.5, 1.5");
        index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.01, 0.15, 1.5");
        index_2("0.01, 0.15, 1.5");
    }
    lu_table_template ("width_3") {
        variable_1 : related_pin_transition;
        index_1("0.01, 0.15, 1.5");
    }
    cell ("dice_lat_1") {
        area : 117.3;
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
        }
        pin ("D") {
            direction : input;
            capacitance : 0.025;
            max_transition : 1.5;
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("0.2, 0.21, 0.22", \
                        "0.3, 0.31, 0.32", \
                        "0.4, 0.41, 0.42");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("0.1, 0.11, 0.12", \
                        "0.2, 0.21, 0.22", \
                        "0.3, 0.31, 0.32");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("-0.3, -0.29, -0.28", \
                        "-0.2, -0.19, -0.18", \
                        "-0.1, -0.09, -0.08");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("-0.2, -0.19, -0.18", \
                        "-0.1, -0.09, -0.08", \
                        "0, 0.01, 0.02");
                }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.007;
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint ("width_3") {
                    index_1("0.01, 0.15, 1.5");
                    values("0.2, 0.3, 2.5");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.2, 0.21, 0.22, 0.23, 0.24", \
                        "0.3, 0.31, 0.32, 0.33, 0.34", \
                        "0.4, 0.41, 0.42, 0.43, 0.44", \
                        "0.5, 0.51, 0.52, 0.53, 0.54", \
                        "0.6, 0.61, 0.62, 0.63, 0.64");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.05, 0.06, 0.07, 0.08, 0.09", \
                        "0.15, 0.16, 0.17, 0.18, 0.19", \
                        "0.25, 0.26, 0.27, 0.28, 0.29", \
                        "0.35, 0.36, 0.37, 0.38, 0.39", \
                        "0.45, 0.46, 0.47, 0.48, 0.49");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.3, 0.31, 0.32, 0.33, 0.34", \
                        "0.4, 0.41, 0.42, 0.43, 0.44", \
                        "0.5, 0.51, 0.52, 0.53, 0.54", \
                        "0.6, 0.61, 0.62, 0.63, 0.64", \
                        "0.7, 0.71, 0.72, 0.73, 0.74");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.04, 0.05, 0.06, 0.07, 0.08", \
                        "0.14, 0.15, 0.16, 0.17, 0.18", \
                        "0.24, 0.25, 0.26, 0.27, 0.28", \
                        "0.34, 0.35, 0.36, 0.37, 0.38", \
                        "0.44, 0.45, 0.46, 0.47, 0.48");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.25, 0.26, 0.27, 0.28, 0.29", \
                        "0.35, 0.36, 0.37, 0.38, 0.39", \
                        "0.45, 0.46, 0.47, 0.48, 0.49", \
                        "0.55, 0.56, 0.57, 0.58, 0.59", \
                        "0.65, 0.66, 0.67, 0.68, 0.69");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.05, 0.06, 0.07, 0.08, 0.09", \
                        "0.15, 0.16, 0.17, 0.18, 0.19", \
                        "0.25, 0.26, 0.27, 0.28, 0.29", \
                        "0.35, 0.36, 0.37, 0.38, 0.39", \
                        "0.45, 0.46, 0.47, 0.48, 0.49");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.15, 0.16, 0.17, 0.18, 0.19", \
                        "0.25, 0.26, 0.27, 0.28, 0.29", \
                        "0.35, 0.36, 0.37, 0.38, 0.39", \
                        "0.45, 0.46, 0.47, 0.48, 0.49", \
                        "0.55, 0.56, 0.57, 0.58, 0.59");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.04, 0.05, 0.06, 0.07, 0.08", \
                        "0.14, 0.15, 0.16, 0.17, 0.18", \
                        "0.24, 0.25, 0.26, 0.27, 0.28", \
                        "0.34, 0.35, 0.36, 0.37, 0.38", \
                        "0.44, 0.45, 0.46, 0.47, 0.48");
                }
            }
        }
    }
}
