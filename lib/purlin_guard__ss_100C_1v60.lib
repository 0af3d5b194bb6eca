/* purlin_guard__ss_100C_1v60, written by char/char.tcl from the netlists of signoff extract */
library ("purlin_guard__ss_100C_1v60") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map (VPWR, 1.6);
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
        cell_leakage_power : 0.02406614;
        leakage_power () {
            value : 0.02481378;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 0.02308472;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.02481363;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.02588204;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.02271719;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.02308548;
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
            capacitance : 0.01736075;
            rise_capacitance : 0.01736075;
            fall_capacitance : 0.01734806;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.02248432, 0.02018576, 0.01849922, 0.01671652, 0.01596557");
                }
                fall_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.06559844, 0.06458356, 0.06305268, 0.06175189, 0.06123174");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("0.387695, 0.442041, 0.913648", \
                        "0.458594, 0.513672, 0.986157", \
                        "1.23469, 1.28347, 1.69121");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("0.90625, 0.960156, 1.24545", \
                        "0.904639, 0.960449, 1.32967", \
                        "1.51561, 1.56893, 2.03689");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("-0.332031, -0.38916, -0.860066", \
                        "-0.401904, -0.457861, -0.931257", \
                        "-1.01342, -1.06792, -1.53091");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("-0.481445, -0.549854, -1.17464", \
                        "-0.540771, -0.608301, -1.23016", \
                        "-1.10948, -1.17701, -1.77528");
                }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.008969875;
            rise_capacitance : 0.008945;
            fall_capacitance : 0.008969875;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("-0.002459716, -0.002495827, -0.002446034, -0.002441071, -0.002439814");
                }
                fall_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.01323628, 0.01319957, 0.01322399, 0.01323501, 0.01323781");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint ("width_3") {
                    index_1("0.01, 0.15, 1.5");
                    values("0.635593, 0.686276, 2.501");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.006731631;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "D";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.06637181, 0.06778125, 0.07126893, 0.08205917, 0.09428765", \
                        "0.06490557, 0.06631357, 0.06980141, 0.08059485, 0.09292701", \
                        "0.06320461, 0.06460989, 0.06809341, 0.07888605, 0.09152045", \
                        "0.06239468, 0.06379068, 0.06724652, 0.07799548, 0.09163276", \
                        "0.06718328, 0.06854664, 0.071934, 0.08259688, 0.09923032");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.140678, 0.1395636, 0.1366788, 0.1269227, 0.09784508", \
                        "0.1403404, 0.139226, 0.1363323, 0.1265776, 0.09749884", \
                        "0.1392811, 0.138167, 0.135279, 0.1255209, 0.09644108", \
                        "0.1373596, 0.1362423, 0.1333499, 0.1235987, 0.09453578", \
                        "0.1355249, 0.1343829, 0.1314537, 0.121698, 0.09270118");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.05857924, 0.05993396, 0.06326724, 0.07364392, 0.08643722", \
                        "0.05760884, 0.05896004, 0.06229028, 0.07266951, 0.08558907", \
                        "0.05643235, 0.05777859, 0.06110147, 0.07148566, 0.0847499", \
                        "0.06069695, 0.06202816, 0.06532768, 0.07570724, 0.0899044", \
                        "0.07975878, 0.08107766, 0.08435463, 0.09472283, 0.1112204");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.04670907, 0.04548655, 0.04244607, 0.03300385, 0.004801103", \
                        "0.04677198, 0.0455492, 0.0425091, 0.03306921, 0.004869496", \
                        "0.04860935, 0.04738796, 0.04434951, 0.03491889, 0.006727733", \
                        "0.05613111, 0.05491212, 0.05188299, 0.04249305, 0.01433759", \
                        "0.07599487, 0.07478111, 0.07177982, 0.06254007, 0.03453642");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("1.05289, 1.16671, 1.44854, 2.32713, 4.76722", \
                        "1.06238, 1.17626, 1.4582, 2.33695, 4.77699", \
                        "1.10913, 1.22299, 1.5049, 2.38364, 4.82385", \
                        "1.25492, 1.36799, 1.64771, 2.52238, 4.96291", \
                        "1.60041, 1.71096, 1.98535, 2.85151, 5.29218");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.6295, 0.768805, 1.11804, 2.23644, 5.45213", \
                        "0.629487, 0.768855, 1.11803, 2.23645, 5.45212", \
                        "0.629497, 0.768836, 1.11805, 2.23645, 5.45213", \
                        "0.629439, 0.768911, 1.11801, 2.23645, 5.45212", \
                        "0.629695, 0.768902, 1.11803, 2.23639, 5.45207");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.990468, 1.02429, 1.09726, 1.28286, 1.717", \
                        "1.00224, 1.03598, 1.10896, 1.29459, 1.72874", \
                        "1.05805, 1.09184, 1.16481, 1.35047, 1.78464", \
                        "1.23356, 1.26732, 1.34022, 1.52608, 1.96055", \
                        "1.68788, 1.72122, 1.79376, 1.98023, 2.41612");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.182799, 0.207472, 0.265854, 0.441796, 0.943037", \
                        "0.183024, 0.207611, 0.265889, 0.441817, 0.943043", \
                        "0.183148, 0.207507, 0.265697, 0.44169, 0.943074", \
                        "0.183347, 0.207686, 0.266154, 0.441904, 0.943118", \
                        "0.184377, 0.209086, 0.267694, 0.443016, 0.943461");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.982664, 1.09192, 1.36114, 2.20606, 4.60512", \
                        "0.9882, 1.09744, 1.3667, 2.2118, 4.61096", \
                        "1.02603, 1.13508, 1.40423, 2.24985, 4.64969", \
                        "1.17391, 1.2819, 1.54936, 2.39457, 4.79787", \
                        "1.61281, 1.71987, 1.98564, 2.82874, 5.23411");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.62913, 0.768666, 1.11792, 2.23635, 5.45198", \
                        "0.629127, 0.768678, 1.11792, 2.23635, 5.45198", \
                        "0.629234, 0.768745, 1.11797, 2.23636, 5.452", \
                        "0.62932, 0.76883, 1.11798, 2.23637, 5.45202", \
                        "0.630693, 0.769529, 1.1182, 2.23636, 5.45199");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.676375, 0.708075, 0.777785, 0.960445, 1.39753", \
                        "0.687299, 0.719055, 0.788737, 0.971452, 1.40855", \
                        "0.739745, 0.771537, 0.841249, 1.02397, 1.46094", \
                        "0.917078, 0.948904, 1.01859, 1.20108, 1.6373", \
                        "1.38451, 1.41611, 1.48557, 1.66731, 2.1014");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.187623, 0.213142, 0.272659, 0.447981, 0.94501", \
                        "0.187931, 0.213189, 0.272748, 0.448178, 0.945137", \
                        "0.188193, 0.213436, 0.273003, 0.448454, 0.945348", \
                        "0.187899, 0.21362, 0.273086, 0.448332, 0.945383", \
                        "0.18627, 0.211583, 0.271117, 0.446672, 0.944166");
                }
            }
        }
    }
    cell ("ref_lat_1") {
        area : 79.764;
        cell_leakage_power : 0.009337491;
        leakage_power () {
            value : 0.009191051;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 0.009366952;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.009191426;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.0103064;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.008602352;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.009366763;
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
            capacitance : 0.01287125;
            rise_capacitance : 0.01267975;
            fall_capacitance : 0.01287125;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("-0.000774005, -0.0009419591, -0.001113667, -0.001341159, -0.001558334");
                }
                fall_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.01358055, 0.01328227, 0.01289683, 0.01272982, 0.01274189");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("0.318848, 0.374658, 0.793007", \
                        "0.373633, 0.430176, 0.844716", \
                        "1.26491, 1.30812, 1.60987");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("0.192871, 0.256152, 0.974763", \
                        "0.293799, 0.352832, 1.07525", \
                        "1.04979, 1.12216, 1.78232");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("-0.254883, -0.31377, -0.726918", \
                        "-0.316846, -0.375586, -0.786831", \
                        "-0.91288, -0.971035, -1.38477");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("-0.141602, -0.210889, -0.923839", \
                        "-0.209277, -0.276953, -1.01554", \
                        "-0.667481, -0.756983, -1.64205");
                }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.003810519;
            rise_capacitance : 0.003794175;
            fall_capacitance : 0.003810519;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("-0.002513086, -0.002488046, -0.002472607, -0.002470996, -0.002470497");
                }
                fall_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.003409525, 0.003377428, 0.003370499, 0.003372541, 0.00337315");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint ("width_3") {
                    index_1("0.01, 0.15, 1.5");
                    values("0.267027, 0.373495, 2.501");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.0316365;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "D";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.01719304, 0.01852632, 0.02182568, 0.03223784, 0.06181896", \
                        "0.016926, 0.01825672, 0.02155528, 0.0319676, 0.06155016", \
                        "0.01668712, 0.01801784, 0.02131688, 0.0317284, 0.06131496", \
                        "0.01640616, 0.01773384, 0.02102408, 0.03142472, 0.06102008", \
                        "0.0166479, 0.01796534, 0.02123318, 0.03161334, 0.06122678");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.03693498, 0.03571402, 0.03261034, 0.02249162, -0.006881341", \
                        "0.03651322, 0.03529226, 0.03218746, 0.02206458, -0.007308702", \
                        "0.0365129, 0.03528666, 0.0321777, 0.02205354, -0.007318463", \
                        "0.03894409, 0.03771801, 0.03460505, 0.02447945, -0.004888868", \
                        "0.04587768, 0.04463816, 0.04151736, 0.03140312, 0.0020644");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.01821303, 0.01954759, 0.02285207, 0.03326743, 0.06284615", \
                        "0.01823271, 0.01956455, 0.02286567, 0.03327847, 0.06285895", \
                        "0.01837831, 0.01970775, 0.02300119, 0.03340391, 0.06298887", \
                        "0.02016662, 0.02148518, 0.0247575, 0.03513462, 0.0647351", \
                        "0.0270122, 0.02831748, 0.03156228, 0.04191268, 0.071505");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.01919449, 0.01796105, 0.01484041, 0.004704104, -0.0246668", \
                        "0.01913225, 0.01790169, 0.01478137, 0.004646344, -0.02472456", \
                        "0.01941673, 0.01818377, 0.01506137, 0.004923462, -0.02444695", \
                        "0.02249976, 0.021262, 0.01813752, 0.008004898, -0.02135332", \
                        "0.03036471, 0.02912631, 0.02599447, 0.01586729, -0.01346876");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.46084, 0.496607, 0.580953, 0.840184, 1.57048", \
                        "0.471369, 0.507119, 0.591472, 0.850717, 1.58104", \
                        "0.519535, 0.555267, 0.639622, 0.898864, 1.6293", \
                        "0.654892, 0.690515, 0.774625, 1.03357, 1.76416", \
                        "0.9565, 0.992927, 1.07753, 1.33652, 2.06738");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.167144, 0.206643, 0.308586, 0.649176, 1.645", \
                        "0.167475, 0.206813, 0.308738, 0.649139, 1.64501", \
                        "0.167502, 0.206768, 0.308766, 0.649083, 1.64499", \
                        "0.167345, 0.20674, 0.308727, 0.649135, 1.645", \
                        "0.175553, 0.213193, 0.31243, 0.649951, 1.64493");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.553799, 0.577148, 0.625524, 0.741637, 0.99355", \
                        "0.562579, 0.585891, 0.634119, 0.75028, 1.0022", \
                        "0.619018, 0.642309, 0.690607, 0.806731, 1.05866", \
                        "0.814373, 0.837674, 0.886021, 1.00213, 1.25411", \
                        "1.37814, 1.40163, 1.45012, 1.56689, 1.81933");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.117856, 0.133933, 0.168593, 0.265875, 0.527631", \
                        "0.118538, 0.133916, 0.168546, 0.266093, 0.527609", \
                        "0.117927, 0.134053, 0.168677, 0.265903, 0.527647", \
                        "0.118209, 0.133891, 0.168658, 0.266019, 0.527614", \
                        "0.121065, 0.136022, 0.170266, 0.266977, 0.527901");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.406665, 0.442451, 0.526863, 0.786158, 1.5164", \
                        "0.413836, 0.449612, 0.534004, 0.793249, 1.5235", \
                        "0.460649, 0.496346, 0.580588, 0.839628, 1.57001", \
                        "0.627115, 0.66262, 0.746399, 1.00488, 1.7356", \
                        "1.05051, 1.08851, 1.17503, 1.43428, 2.16471");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.16735, 0.206604, 0.308716, 0.649127, 1.64498", \
                        "0.167361, 0.206762, 0.308659, 0.649167, 1.64501", \
                        "0.167525, 0.206819, 0.308795, 0.64911, 1.645", \
                        "0.168007, 0.207298, 0.309215, 0.649267, 1.64499", \
                        "0.183242, 0.221164, 0.319328, 0.652246, 1.64521");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.414071, 0.437378, 0.485727, 0.60199, 0.854167", \
                        "0.42633, 0.449589, 0.497867, 0.614147, 0.866316", \
                        "0.478208, 0.50146, 0.549727, 0.666004, 0.91819", \
                        "0.657576, 0.681079, 0.729715, 0.846609, 1.0993", \
                        "1.05272, 1.07644, 1.12536, 1.24265, 1.49569");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.118411, 0.134606, 0.16931, 0.26659, 0.528032", \
                        "0.118622, 0.134669, 0.169312, 0.266568, 0.528025", \
                        "0.11857, 0.134659, 0.169322, 0.266575, 0.528034", \
                        "0.120329, 0.135394, 0.17043, 0.267691, 0.528582", \
                        "0.122098, 0.136803, 0.171724, 0.26807, 0.528777");
                }
            }
        }
    }
}
