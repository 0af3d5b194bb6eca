/* Kit Liberty in the shape of the kit's file, its figures made up as a test input of tests/datasheet.test */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dlxbp_1") {
        leakage_power () {
            value : 0.0990000000;
            when : "D&!GATE&Q";
        }
        area : 23.500000000;
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        leakage_power () {
            value : 0.0085000000;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 0.0070500000;
            when : "!D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.0072000000;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.0083100000;
            when : "!GATE&D&Q";
        }
        leakage_power () {
            value : 0.0087300000;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.0076200000;
            when : "!D&!GATE&Q";
        }
        area : 15.200000000;
        cell_footprint : "sky130_fd_sc_hd__dlxtp";
        cell_leakage_power : 0.0079300000;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("D") {
            capacitance : 0.0017500000;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0200000000");
                    values("0.0080000000, 0.0079000000");
                }
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1000000000, 0.2000000000");
                    index_2("0.0100000000, 0.1000000000, 0.2000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000", \
                        "0.0200000000, 0.0500000000, 0.0700000000", \
                        "0.0300000000, 0.0900000000, 0.1100000000");
                }
                related_pin : "GATE";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1000000000, 0.2000000000");
                    index_2("0.0100000000, 0.1000000000, 0.2000000000");
                    values("0.0100000000, 0.0200000000, 0.0300000000", \
                        "0.0200000000, 0.1000000000, 0.1200000000", \
                        "0.0300000000, 0.1400000000, 0.1600000000");
                }
                timing_type : "setup_falling";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1000000000, 0.2000000000");
                    index_2("0.0100000000, 0.1000000000, 0.2000000000");
                    values("-0.2000000000, -0.2000000000, -0.2000000000", \
                        "-0.2000000000, -0.1000000000, -0.0600000000", \
                        "-0.2000000000, -0.0400000000, 0.0000000000");
                }
                related_pin : "GATE";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1000000000, 0.2000000000");
                    index_2("0.0100000000, 0.1000000000, 0.2000000000");
                    values("-0.3000000000, -0.3000000000, -0.3000000000", \
                        "-0.3000000000, -0.2000000000, -0.1800000000", \
                        "-0.3000000000, -0.1600000000, -0.1400000000");
                }
                timing_type : "hold_falling";
            }
        }
        pin ("GATE") {
            capacitance : 0.0017000000;
            clock : "true";
            direction : "input";
            timing () {
                related_output_pin : "Q";
                related_pin : "GATE";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1000000000, 0.2000000000");
                    values("0.1500000000, 0.3000000000, 0.5000000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.2000000000");
                    index_2("0.0010000000, 0.0030000000, 0.0050000000");
                    values("0.1000000000, 0.1000000000, 0.1000000000", \
                        "0.2000000000, 0.2200000000, 0.2400000000", \
                        "0.3000000000, 0.2600000000, 0.2800000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.2000000000");
                    index_2("0.0010000000, 0.0030000000, 0.0050000000");
                    values("0.1000000000, 0.1100000000, 0.1200000000", \
                        "0.2000000000, 0.3000000000, 0.4000000000", \
                        "0.3000000000, 0.5000000000, 0.7000000000");
                }
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.2000000000");
                    index_2("0.0010000000, 0.0030000000, 0.0050000000");
                    values("0.1000000000, 0.1000000000, 0.1000000000", \
                        "0.1000000000, 0.2000000000, 0.2400000000", \
                        "0.1000000000, 0.2800000000, 0.3200000000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 0.2000000000");
                    index_2("0.0010000000, 0.0030000000, 0.0050000000");
                    values("0.1000000000, 0.1000000000, 0.1000000000", \
                        "0.1000000000, 0.3000000000, 0.3200000000", \
                        "0.1000000000, 0.3800000000, 0.4000000000");
                }
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dlxtp_2") {
        leakage_power () {
            value : 0.0500000000;
            when : "D&!GATE&!Q";
        }
        area : 16.000000000;
    }
}
