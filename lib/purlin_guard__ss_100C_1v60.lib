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
        area : 117.3;
        cell_leakage_power : 0.0145719;
        leakage_power () {
            value : 0.01436712;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 0.01454289;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.01436728;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.01565767;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.01395348;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.01454294;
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
            capacitance : 0.02477094;
            rise_capacitance : 0.02477094;
            fall_capacitance : 0.02278119;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.0004556436, 0.0003581981, 0.0002548563, 3.756836e-05, -0.0002397462");
                }
                fall_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.01899047, 0.01877511, 0.01837799, 0.01814614, 0.01810676");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("0.443359, 0.498291, 1.02197", \
                        "0.490234, 0.545752, 1.07031", \
                        "1.34248, 1.39009, 1.82031");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("0.211914, 0.277246, 1.02344", \
                        "0.311523, 0.373779, 1.12451", \
                        "1.00381, 1.08818, 1.79834");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("-0.359375, -0.417676, -0.943359", \
                        "-0.418945, -0.4771, -1.00195", \
                        "-1.06787, -1.12441, -1.64062");
                }
                fall_constraint ("constraint_3x3") {
                    index_1("0.01, 0.15, 1.5");
                    index_2("0.01, 0.15, 1.5");
                    values("-0.15625, -0.226562, -0.96875", \
                        "-0.230469, -0.299463, -1.06445", \
                        "-0.695312, -0.787158, -1.67188");
                }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.007044562;
            rise_capacitance : 0.007012875;
            fall_capacitance : 0.007044562;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                rise_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("-0.005190044, -0.005207965, -0.005191903, -0.00518927, -0.005188521");
                }
                fall_power ("energy_5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    values("0.006649099, 0.006587195, 0.006566648, 0.006569936, 0.006571079");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                rise_constraint ("width_3") {
                    index_1("0.01, 0.15, 1.5");
                    values("0.375285, 0.464489, 2.501");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.03088656;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "D";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.03124292, 0.03256484, 0.03585188, 0.0462642, 0.07587684", \
                        "0.03092004, 0.03224148, 0.0355266, 0.04593892, 0.07555316", \
                        "0.03062724, 0.03194836, 0.03523268, 0.0456434, 0.07526036", \
                        "0.03035539, 0.03167507, 0.03495523, 0.04535491, 0.07497011", \
                        "0.03156705, 0.03288321, 0.03614625, 0.04651777, 0.07613905");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.06511143, 0.06388279, 0.06077735, 0.05065991, 0.02129415", \
                        "0.06460359, 0.06337671, 0.06026807, 0.05014807, 0.02078151", \
                        "0.06501767, 0.06378711, 0.06067415, 0.05055191, 0.02118647", \
                        "0.06985094, 0.06862038, 0.06550502, 0.05538246, 0.02601862", \
                        "0.08434164, 0.0831026, 0.07997908, 0.06986436, 0.04052644");
                }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.03084659, 0.03216931, 0.03545731, 0.04587427, 0.07549107", \
                        "0.03086963, 0.03219139, 0.03547763, 0.04589283, 0.07550979", \
                        "0.03105826, 0.03237906, 0.03566258, 0.0460709, 0.0756877", \
                        "0.0342941, 0.03560898, 0.03887762, 0.04925586, 0.07886865", \
                        "0.04792095, 0.04922943, 0.05248111, 0.06282799, 0.09242351");
                }
                fall_power ("energy_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.03574698, 0.03451034, 0.03138794, 0.02126221, -0.008099705", \
                        "0.03574154, 0.03450458, 0.03138218, 0.02125628, -0.008105024", \
                        "0.03632121, 0.03508617, 0.03196425, 0.02183883, -0.007522128", \
                        "0.04205816, 0.04081928, 0.03769208, 0.02756361, -0.001792344", \
                        "0.05756787, 0.05632819, 0.05319315, 0.04306514, 0.01372427");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.621587, 0.657176, 0.741485, 1.00106, 1.73228", \
                        "0.631872, 0.667455, 0.751768, 1.01134, 1.74258", \
                        "0.679235, 0.7148, 0.799112, 1.05867, 1.78999", \
                        "0.82821, 0.863735, 0.947925, 1.20723, 1.93847", \
                        "1.22153, 1.25703, 1.34088, 1.59941, 2.33068");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.205993, 0.244524, 0.34456, 0.682545, 1.6775", \
                        "0.206261, 0.244659, 0.344738, 0.6825, 1.6775", \
                        "0.206235, 0.244561, 0.344743, 0.68246, 1.67748", \
                        "0.206072, 0.24439, 0.34469, 0.682528, 1.67747", \
                        "0.209313, 0.246906, 0.345708, 0.682481, 1.67745");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.618439, 0.638934, 0.682802, 0.79243, 1.03807", \
                        "0.628267, 0.64874, 0.692547, 0.802198, 1.04783", \
                        "0.686142, 0.706625, 0.750471, 0.86008, 1.10573", \
                        "0.882576, 0.903035, 0.946887, 1.05644, 1.30213", \
                        "1.45456, 1.47503, 1.51897, 1.6288, 1.87477");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.124166, 0.138286, 0.171189, 0.266564, 0.528586", \
                        "0.123735, 0.138573, 0.171255, 0.266498, 0.528626", \
                        "0.124263, 0.138211, 0.171213, 0.266574, 0.52861", \
                        "0.124347, 0.13787, 0.171062, 0.266424, 0.528648", \
                        "0.125059, 0.138524, 0.171677, 0.266756, 0.528712");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.550306, 0.58581, 0.670104, 0.929742, 1.66103", \
                        "0.554355, 0.58988, 0.674157, 0.933765, 1.66504", \
                        "0.594538, 0.630035, 0.714241, 0.973716, 1.70501", \
                        "0.758382, 0.793789, 0.877704, 1.1365, 1.86766", \
                        "1.23593, 1.27285, 1.35797, 1.61659, 2.34732");
                }
                rise_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.205653, 0.24409, 0.344453, 0.682383, 1.67748", \
                        "0.205581, 0.244145, 0.344391, 0.682448, 1.6775", \
                        "0.20543, 0.243871, 0.344322, 0.682476, 1.67747", \
                        "0.205892, 0.24447, 0.344667, 0.682546, 1.67751", \
                        "0.218278, 0.255308, 0.352071, 0.684196, 1.67768");
                }
                cell_fall ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.458024, 0.47847, 0.522303, 0.631962, 0.877775", \
                        "0.471901, 0.492341, 0.53615, 0.645865, 0.891667", \
                        "0.52542, 0.545863, 0.589685, 0.699386, 0.945209", \
                        "0.680689, 0.701116, 0.744962, 0.854718, 1.10078", \
                        "1.06058, 1.08127, 1.12561, 1.23665, 1.48463");
                }
                fall_transition ("delay_5x5") {
                    index_1("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2("0.0005, 0.0015, 0.004, 0.012, 0.035");
                    values("0.12446, 0.138236, 0.171348, 0.266681, 0.528732", \
                        "0.124195, 0.138628, 0.171388, 0.26672, 0.528649", \
                        "0.124365, 0.13847, 0.171401, 0.266719, 0.528684", \
                        "0.12458, 0.138168, 0.171523, 0.266921, 0.529035", \
                        "0.126547, 0.141173, 0.174316, 0.269481, 0.531816");
                }
            }
        }
    }
}
