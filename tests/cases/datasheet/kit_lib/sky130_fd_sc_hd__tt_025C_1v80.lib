/* Kit Liberty in the shape of the kit's file, its figures made up as a test input of tests/datasheet.test */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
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
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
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
