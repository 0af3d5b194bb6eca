/* Liberty made up as a test input of tests/verilog.test. Every table entry is distinct, so a test can tell which one was taken. */
library ("case_library") {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0);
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
    cell ("case_lat") {
        area : 10;
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pin ("D") {
            direction : input;
            capacitance : 0.002;
            /* setup and hold to the closing (falling) edge of GATE */
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("1.000, 1.001, 1.002", \
                        "1.010, 1.011, 1.012", \
                        "1.020, 1.021, 1.022");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("1.100, 1.101, 1.102", \
                        "1.110, 1.111, 1.112", \
                        "1.120, 1.121, 1.122");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("-0.200, -0.201, -0.202", \
                        "-0.210, -0.211, -0.212", \
                        "-0.220, -0.221, -0.222");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("-0.300, -0.301, -0.302", \
                        "-0.310, -0.311, -0.312", \
                        "-0.320, -0.321, -0.322");
                }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.003;
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint ("width_3") {
                    index_1("0.01, 0.15, 1.5");
                    values("0.900, 0.901, 0.902");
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
                    values("0.100, 0.101, 0.102, 0.103, 0.104", \
                        "0.110, 0.111, 0.112, 0.113, 0.114", \
                        "0.120, 0.121, 0.122, 0.123, 0.124", \
                        "0.130, 0.131, 0.132, 0.133, 0.134", \
                        "0.140, 0.141, 0.142, 0.143, 0.144");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.300, 0.301, 0.302, 0.303, 0.304", \
                        "0.310, 0.311, 0.312, 0.313, 0.314", \
                        "0.320, 0.321, 0.322, 0.323, 0.324", \
                        "0.330, 0.331, 0.332, 0.333, 0.334", \
                        "0.340, 0.341, 0.342, 0.343, 0.344");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.200, 0.201, 0.202, 0.203, 0.204", \
                        "0.210, 0.211, 0.212, 0.213, 0.214", \
                        "0.220, 0.221, 0.222, 0.223, 0.224", \
                        "0.230, 0.231, 0.232, 0.233, 0.234", \
                        "0.240, 0.241, 0.242, 0.243, 0.244");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.400, 0.401, 0.402, 0.403, 0.404", \
                        "0.410, 0.411, 0.412, 0.413, 0.414", \
                        "0.420, 0.421, 0.422, 0.423, 0.424", \
                        "0.430, 0.431, 0.432, 0.433, 0.434", \
                        "0.440, 0.441, 0.442, 0.443, 0.444");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.500, 0.501, 0.502, 0.503, 0.504", \
                        "0.510, 0.511, 0.512, 0.513, 0.514", \
                        "0.520, 0.521, 0.522, 0.523, 0.524", \
                        "0.530, 0.531, 0.532, 0.533, 0.534", \
                        "0.540, 0.541, 0.542, 0.543, 0.544");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.700, 0.701, 0.702, 0.703, 0.704", \
                        "0.710, 0.711, 0.712, 0.713, 0.714", \
                        "0.720, 0.721, 0.722, 0.723, 0.724", \
                        "0.730, 0.731, 0.732, 0.733, 0.734", \
                        "0.740, 0.741, 0.742, 0.743, 0.744");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.600, 0.601, 0.602, 0.603, 0.604", \
                        "0.610, 0.611, 0.612, 0.613, 0.614", \
                        "0.620, 0.621, 0.622, 0.623, 0.624", \
                        "0.630, 0.631, 0.632, 0.633, 0.634", \
                        "0.640, 0.641, 0.642, 0.643, 0.644");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.800, 0.801, 0.802, 0.803, 0.804", \
                        "0.810, 0.811, 0.812, 0.813, 0.814", \
                        "0.820, 0.821, 0.822, 0.823, 0.824", \
                        "0.830, 0.831, 0.832, 0.833, 0.834", \
                        "0.840, 0.841, 0.842, 0.843, 0.844");
                }
            }
        }
    }
}
