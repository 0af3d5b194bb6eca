/* purlin_guard__tt_025C_1v80, written by char/char.tcl from the netlists of signoff extract */
library ("purlin_guard__tt_025C_1v80") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map (VPWR, 1.8);
    voltage_map (VGND, 0);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_max_transition : 1.5;
    default_cell_leakage_power : 0;
    lu_table_template ("delay_5x5") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.04, 0.15, 0.5, 1.5");
        index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
    }
    power_lut_template ("energy_5x5") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.04, 0.15, 0.5, 1.5");
        index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
    }
    power_lut_template ("energy_5") {
        variable_1 : input_transition_time;
        index_1("0.01, 0.04, 0.15, 0.5, 1.5");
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
        area : 201.756;
        cell_leakage_power : 0.005294488;
        leakage_power () {
            value : 0.004291057;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 0.00628451;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.004291142;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.006353093;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.004262715;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.00628441;
            when : "!D&!GATE&!Q";
        }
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
            capacitance : 0.0175405;
            rise_capacitance : 0.01746344;
            fall_capacitance : 0.0175405;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.02657314, 0.02322321, 0.02146767, 0.01956254, 0.01981143");
                }
                fall_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.08178171, 0.07994481, 0.07808595, 0.07690353, 0.07755386");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("0.225098, 0.274756, 0.591738", \
                        "0.288818, 0.338477, 0.656777", \
                        "1.01489, 1.05107, 1.2579");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("0.554688, 0.612695, 1.0121", \
                        "0.547803, 0.607129, 1.11478", \
                        "1.34509, 1.38815, 1.68926");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("-0.195312, -0.246875, -0.558636", \
                        "-0.255664, -0.306201, -0.621624", \
                        "-0.715311, -0.766288, -1.07321");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("-0.307617, -0.375879, -0.964391", \
                        "-0.362109, -0.430225, -1.00585", \
                        "-0.762619, -0.830295, -1.38878");
                }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.009030722;
            rise_capacitance : 0.0090065;
            fall_capacitance : 0.009030722;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("-0.003328952, -0.003242426, -0.003145623, -0.003137633, -0.003135462");
                }
                fall_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.01674488, 0.01669524, 0.01678272, 0.01679751, 0.01680094");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint ("width_3") {
                    index_1("0.01, 0.15, 1.5");
                    values("0.359472, 0.412353, 2.501");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.01217024;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "D";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.08116411, 0.08296159, 0.08740237, 0.1011835, 0.1355381", \
                        "0.07898161, 0.08077315, 0.08520673, 0.09898285, 0.1333799", \
                        "0.07687687, 0.07866445, 0.08308435, 0.09683833, 0.1313783", \
                        "0.07869414, 0.0804522, 0.08480352, 0.09844032, 0.1334393", \
                        "0.09180461, 0.09350363, 0.09774065, 0.1111795, 0.1472939");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.1805382, 0.1791414, 0.1754892, 0.1631538, 0.1263636", \
                        "0.1798992, 0.1784916, 0.1748412, 0.1624896, 0.125694", \
                        "0.1787086, 0.1773023, 0.1736496, 0.1613088, 0.124515", \
                        "0.1766653, 0.1752555, 0.1715972, 0.1592542, 0.1224993", \
                        "0.1774054, 0.1759505, 0.1722337, 0.1598835, 0.1232204");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.07411945, 0.07584781, 0.08009311, 0.09334255, 0.1273356", \
                        "0.07289959, 0.07461643, 0.07884769, 0.09208867, 0.1261278", \
                        "0.07359799, 0.07530097, 0.07950955, 0.09274117, 0.1269306", \
                        "0.08621202, 0.08789322, 0.092064, 0.1052665, 0.1398654", \
                        "0.1214116, 0.1230784, 0.1272207, 0.1403715, 0.1759122");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.05954995, 0.05799379, 0.05404207, 0.04148255, 0.005914017", \
                        "0.05976577, 0.05821177, 0.05426226, 0.0417067, 0.006145026", \
                        "0.06340717, 0.06184634, 0.05790186, 0.04535522, 0.00981314", \
                        "0.07857361, 0.0770164, 0.07308311, 0.06058045, 0.02512745", \
                        "0.112734, 0.1111826, 0.1072734, 0.0948659, 0.05970793");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.669413, 0.749474, 0.947429, 1.5623, 3.26433", \
                        "0.678338, 0.758413, 0.956374, 1.57126, 3.27328", \
                        "0.720008, 0.799909, 0.997289, 1.61124, 3.31356", \
                        "0.835527, 0.914068, 1.10835, 1.71713, 3.41984", \
                        "1.0572, 1.13351, 1.32331, 1.92348, 3.62459");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.413886, 0.506934, 0.739484, 1.48397, 3.62426", \
                        "0.413897, 0.506932, 0.739481, 1.48397, 3.62426", \
                        "0.413976, 0.506854, 0.739452, 1.48398, 3.62428", \
                        "0.413914, 0.506912, 0.739445, 1.48398, 3.62427", \
                        "0.415447, 0.508289, 0.74052, 1.48416, 3.62423");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.595867, 0.616301, 0.660081, 0.76983, 1.02007", \
                        "0.607388, 0.627833, 0.671642, 0.78143, 1.03168", \
                        "0.663638, 0.684088, 0.727941, 0.83776, 1.08804", \
                        "0.839014, 0.859373, 0.90319, 1.01311, 1.26371", \
                        "1.27035, 1.29046, 1.33412, 1.4446, 1.69629");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.11082, 0.124812, 0.158604, 0.258381, 0.537947", \
                        "0.11072, 0.12494, 0.158792, 0.258455, 0.53794", \
                        "0.110651, 0.125344, 0.158964, 0.258477, 0.537862", \
                        "0.111285, 0.125664, 0.159209, 0.258582, 0.53784", \
                        "0.112252, 0.12689, 0.160438, 0.259695, 0.538233");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.626382, 0.702983, 0.891519, 1.48166, 3.15398", \
                        "0.633121, 0.709634, 0.89809, 1.48838, 3.16093", \
                        "0.671857, 0.747877, 0.935611, 1.52602, 3.19991", \
                        "0.811511, 0.886565, 1.07272, 1.66202, 3.33885", \
                        "1.11674, 1.19153, 1.37704, 1.96413, 3.64051");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.413679, 0.506746, 0.739388, 1.48388, 3.62419", \
                        "0.413683, 0.50675, 0.739392, 1.48388, 3.6242", \
                        "0.413769, 0.50683, 0.739362, 1.48392, 3.62419", \
                        "0.413926, 0.506828, 0.739458, 1.48392, 3.6242", \
                        "0.416541, 0.509002, 0.740867, 1.48401, 3.6242");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.378572, 0.397858, 0.439747, 0.547511, 0.798293", \
                        "0.389281, 0.408576, 0.450507, 0.558337, 0.809116", \
                        "0.436866, 0.456147, 0.498046, 0.605833, 0.856499", \
                        "0.608032, 0.627349, 0.669311, 0.777084, 1.02724", \
                        "0.942516, 0.961639, 1.00306, 1.10876, 1.35283");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.113757, 0.128741, 0.162839, 0.262411, 0.539696", \
                        "0.11366, 0.128937, 0.163186, 0.262652, 0.539769", \
                        "0.113909, 0.128746, 0.162894, 0.262451, 0.539713", \
                        "0.113874, 0.128576, 0.162586, 0.261941, 0.539221", \
                        "0.112688, 0.126843, 0.15974, 0.256535, 0.531565");
                }
            }
        }
    }
    cell ("ref_lat_1") {
        area : 79.764;
        cell_leakage_power : 0.004720656;
        leakage_power () {
            value : 0.004119064;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 0.005315248;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.00411905;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.007363301;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.002091514;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.00531576;
            when : "!D&!GATE&!Q";
        }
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
            capacitance : 0.01394894;
            rise_capacitance : 0.01394894;
            fall_capacitance : 0.01265533;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("-0.001288601, -0.001573673, -0.001513396, -0.001968491, -0.002047052");
                }
                fall_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.01684986, 0.01634031, 0.0159271, 0.01579644, 0.01585284");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("0.173828, 0.2229, 0.476371", \
                        "0.234033, 0.283398, 0.527054", \
                        "1.14212, 1.16248, 1.26844");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("0.135742, 0.199756, 0.856289", \
                        "0.253809, 0.303906, 0.962783", \
                        "0.92341, 1.02566, 1.62696");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("-0.140625, -0.192773, -0.434305", \
                        "-0.201563, -0.252979, -0.490116", \
                        "-0.632143, -0.68517, -0.959075");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("-0.0947266, -0.1646, -0.823727", \
                        "-0.150537, -0.219092, -0.918649", \
                        "-0.446132, -0.543691, -1.47513");
                }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.003843417;
            rise_capacitance : 0.003829889;
            fall_capacitance : 0.003843417;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("-0.003265629, -0.003167007, -0.003142942, -0.003139632, -0.003138631");
                }
                fall_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.004371941, 0.004290635, 0.00429067, 0.004292449, 0.0042928");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint ("width_3") {
                    index_1("0.01, 0.15, 1.5");
                    values("0.141738, 0.254369, 2.501");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.035;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "D";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.02023304, 0.02192504, 0.02610752, 0.03930368, 0.07677122", \
                        "0.01978808, 0.02147486, 0.02565824, 0.03885584, 0.07632572", \
                        "0.01947722, 0.02116616, 0.02534, 0.03852428, 0.07600478", \
                        "0.01921711, 0.02091631, 0.02508493, 0.03825427, 0.07575223", \
                        "0.0202422, 0.02190252, 0.026022, 0.03914292, 0.07663818");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.04558497, 0.04403895, 0.04010775, 0.02731461, -0.009842613", \
                        "0.04522695, 0.04366923, 0.03974361, 0.02695191, -0.01020405", \
                        "0.04622721, 0.04467471, 0.04073613, 0.02793417, -0.009222694", \
                        "0.05180504, 0.0502232, 0.04628084, 0.03347672, -0.003666456", \
                        "0.0650093, 0.06341792, 0.05939456, 0.04661456, 0.009515117");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.02167302, 0.0233598, 0.0275556, 0.04076238, 0.07822686", \
                        "0.02171226, 0.02340408, 0.0275871, 0.04078326, 0.07825188", \
                        "0.02255304, 0.02423028, 0.02839962, 0.0415767, 0.0790644", \
                        "0.02723268, 0.02891874, 0.03305352, 0.04617876, 0.08366718", \
                        "0.03877822, 0.04041082, 0.04450726, 0.05757958, 0.09502012");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.02455936, 0.02299696, 0.01904164, 0.006218623, -0.0309442", \
                        "0.0244987, 0.02294098, 0.01898926, 0.006171103, -0.03099225", \
                        "0.02562028, 0.02407282, 0.02010976, 0.007286383, -0.02987913", \
                        "0.0314746, 0.02990644, 0.02594716, 0.01313422, -0.02400122", \
                        "0.044989, 0.04340014, 0.03943024, 0.02661298, -0.01050299");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.255491, 0.276047, 0.32471, 0.475753, 0.901565", \
                        "0.265848, 0.286399, 0.335172, 0.486133, 0.912003", \
                        "0.30695, 0.327482, 0.376099, 0.527033, 0.952976", \
                        "0.406862, 0.427296, 0.475912, 0.626525, 1.05268", \
                        "0.577372, 0.598916, 0.648309, 0.798795, 1.22523");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.0978275, 0.121251, 0.181657, 0.385703, 0.97998", \
                        "0.0982021, 0.121496, 0.182154, 0.385576, 0.979926", \
                        "0.0981223, 0.12108, 0.181746, 0.385724, 0.979985", \
                        "0.0993744, 0.122291, 0.18254, 0.385694, 0.979945", \
                        "0.108205, 0.129443, 0.186847, 0.386828, 0.9804");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.364947, 0.37998, 0.41119, 0.484892, 0.642048", \
                        "0.375466, 0.390618, 0.421862, 0.495465, 0.65266", \
                        "0.432875, 0.447861, 0.479015, 0.552704, 0.709853", \
                        "0.626623, 0.641486, 0.672538, 0.746335, 0.903523", \
                        "1.15864, 1.17512, 1.20861, 1.28576, 1.44522");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.0774224, 0.0868227, 0.107617, 0.165751, 0.321638", \
                        "0.0777365, 0.0864616, 0.107372, 0.165834, 0.321743", \
                        "0.0773587, 0.086832, 0.107635, 0.165747, 0.321627", \
                        "0.0770393, 0.0868529, 0.10769, 0.16569, 0.321543", \
                        "0.0880086, 0.0965962, 0.116106, 0.172413, 0.324526");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.221996, 0.242588, 0.291402, 0.442452, 0.86821", \
                        "0.230786, 0.25134, 0.300038, 0.451024, 0.876846", \
                        "0.276599, 0.297057, 0.345653, 0.496334, 0.922376", \
                        "0.418587, 0.439601, 0.488621, 0.639128, 1.06519", \
                        "0.700612, 0.723774, 0.775825, 0.927583, 1.35397");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.0983235, 0.120768, 0.181878, 0.38572, 0.979986", \
                        "0.0975406, 0.121487, 0.181923, 0.385652, 0.979961", \
                        "0.0982423, 0.121412, 0.182173, 0.385624, 0.979941", \
                        "0.103206, 0.12563, 0.184906, 0.386413, 0.98011", \
                        "0.115885, 0.138486, 0.194695, 0.390502, 0.981233");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.24834, 0.263131, 0.294035, 0.367562, 0.524582", \
                        "0.25904, 0.273999, 0.305041, 0.378428, 0.535504", \
                        "0.301429, 0.316569, 0.347224, 0.420716, 0.5778", \
                        "0.458951, 0.474417, 0.506234, 0.580846, 0.739067", \
                        "0.706979, 0.722579, 0.754187, 0.82909, 0.987208");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.0765323, 0.0864252, 0.107344, 0.165513, 0.321481", \
                        "0.0772163, 0.0864608, 0.107366, 0.165699, 0.321629", \
                        "0.0758696, 0.0853911, 0.106796, 0.165396, 0.321521", \
                        "0.0792956, 0.0889561, 0.109873, 0.168002, 0.323061", \
                        "0.0803695, 0.089955, 0.110815, 0.168094, 0.322435");
                }
            }
        }
    }
}
