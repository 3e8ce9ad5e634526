library ("es_sc_hd__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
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
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("delay_drive1") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.05, 0.2, 0.5, 1.5");
        index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
    }
    power_lut_template ("power_drive1") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.05, 0.2, 0.5, 1.5");
        index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
    }
    lu_table_template ("delay_drive4") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.05, 0.2, 0.5, 1.5");
        index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
    }
    power_lut_template ("power_drive4") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.05, 0.2, 0.5, 1.5");
        index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.05, 0.2, 1.5");
        index_2("0.05, 0.2, 1.5");
    }
    lu_table_template ("pulse_3") {
        variable_1 : related_pin_transition;
        index_1("0.05, 0.2, 1.5");
    }
    power_lut_template ("power_pin") {
        variable_1 : input_transition_time;
        index_1("0.01, 0.05, 0.2, 0.5, 1.5");
    }
    cell ("es_sc_hd__lat_p_1") {
        area : 12.512;
        cell_footprint : "es_sc_hd__lat_p";
        cell_leakage_power : 0.004977863;
        leakage_power () {
            value : 0.008367012;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 0.006844925;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.004426664;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.004430583;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.002932979;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.002865013;
            when : "!D&!GATE&!Q";
        }
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("D") {
            direction : input;
            clock : false;
            capacitance : 0.002015856;
            rise_capacitance : 0.002028006;
            fall_capacitance : 0.002003706;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.002870442, -0.002912706, -0.002937888, -0.002950704, -0.00295353");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.003180276, 0.003177648, 0.003184362, 0.003187548, 0.003196656");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.1123888, 0.1487359, 0.2321807", \
                    "0.1797242, 0.2007424, 0.2539613", \
                    "0.9422952, 0.8282531, 0.7339462");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.1726051, 0.2224731, 0.5373535", \
                    "0.1092529, 0.1622314, 0.4745483", \
                    "-0.0704771, -0.03346765, 0.2002563");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.09012596, -0.125, -0.1844601", \
                    "-0.1319092, -0.1576368, -0.1997259", \
                    "-0.2041016, -0.2212269, -0.2557587");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.1249219, -0.1747904, -0.4734589", \
                    "-0.06910871, -0.1217336, -0.416434", \
                    "0.1403333, 0.09330102, -0.1457344");
            }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.003240658;
            rise_capacitance : 0.003245633;
            fall_capacitance : 0.003235683;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.0005690592, -0.0007092252, -0.0008162856, -0.0006811848, 0.0002610288");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.009253404, 0.009031662, 0.008993718, 0.00915579, 0.009964746");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                violation_delay_degrade_pct : 10;
            rise_constraint ("pulse_3") {
                index_1("0.05, 0.2, 1.5");
                values("0.1773039, 0.1752125, 0.2577311");
            }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.07;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1133942, 0.127678, 0.1547487, 0.215585, 0.3692748, 0.7089473", \
                    "0.1249023, 0.1391608, 0.1662114, 0.2270572, 0.3807648, 0.7204247", \
                    "0.1625974, 0.1769242, 0.2039059, 0.2647184, 0.4185246, 0.7583624", \
                    "0.206154, 0.2208107, 0.2481445, 0.3091406, 0.4632776, 0.8032378", \
                    "0.248448, 0.2651032, 0.2941861, 0.355945, 0.5098603, 0.8500817");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.2128097, 0.2249251, 0.245382, 0.2846127, 0.3692076, 0.5417744", \
                    "0.2285702, 0.2406867, 0.2611276, 0.3003453, 0.3849506, 0.557527", \
                    "0.2775642, 0.2896621, 0.3100741, 0.3492995, 0.4339232, 0.6065207", \
                    "0.3636426, 0.3762139, 0.3972795, 0.4373793, 0.5226916, 0.6954942", \
                    "0.5833493, 0.5979181, 0.6217595, 0.6657526, 0.7556596, 0.9311593");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.05351435, 0.07060634, 0.1057999, 0.189741, 0.4086408, 0.8945222", \
                    "0.0535358, 0.07068766, 0.1057845, 0.1897296, 0.4082487, 0.8943032", \
                    "0.05444061, 0.07138533, 0.1062346, 0.189912, 0.408264, 0.8940757", \
                    "0.05803101, 0.07424077, 0.1081765, 0.1909425, 0.408711, 0.8945354", \
                    "0.071357, 0.08559214, 0.1163706, 0.1947136, 0.4096411, 0.8956556");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.05003763, 0.05891914, 0.0755872, 0.1126768, 0.208135, 0.4286365", \
                    "0.05014268, 0.05884622, 0.07543771, 0.1127397, 0.2080509, 0.4286739", \
                    "0.05014184, 0.05886736, 0.07559345, 0.1127327, 0.2081165, 0.4286908", \
                    "0.05316557, 0.06186066, 0.07835017, 0.1151157, 0.2093537, 0.4291236", \
                    "0.06517496, 0.07412135, 0.09040842, 0.1264893, 0.2186494, 0.4346954");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1037915, 0.1182394, 0.1454388, 0.2062361, 0.3598637, 0.6994543", \
                    "0.1161347, 0.1305118, 0.1576883, 0.2185816, 0.3723321, 0.7119606", \
                    "0.1573067, 0.17175, 0.198915, 0.2598452, 0.4139533, 0.7538964", \
                    "0.1965861, 0.2112542, 0.2385509, 0.2996327, 0.4543309, 0.7944403", \
                    "0.2198055, 0.2371152, 0.2664461, 0.3279248, 0.4817334, 0.8222309");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.2182371, 0.2303211, 0.2507365, 0.2899602, 0.3746313, 0.5472929", \
                    "0.2288028, 0.2409562, 0.2614494, 0.3007434, 0.3854552, 0.558143", \
                    "0.2531647, 0.2653419, 0.2858438, 0.325134, 0.4098234, 0.5824904", \
                    "0.2677501, 0.2798101, 0.3001857, 0.339429, 0.4243527, 0.5976689", \
                    "0.2506741, 0.2626489, 0.282913, 0.321988, 0.4066291, 0.579464");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.05450367, 0.07151383, 0.1065365, 0.1904088, 0.4091832, 0.8951032", \
                    "0.05446116, 0.07147913, 0.1065447, 0.1904181, 0.4087016, 0.8952078", \
                    "0.05591382, 0.07264095, 0.1072824, 0.1905973, 0.4088247, 0.8947177", \
                    "0.06014299, 0.07578157, 0.1093186, 0.1919467, 0.4095584, 0.8950662", \
                    "0.07879968, 0.09160722, 0.1199925, 0.1961003, 0.4103689, 0.8966768");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.05000207, 0.05873603, 0.07531949, 0.112648, 0.2081611, 0.4290776", \
                    "0.04984896, 0.05872191, 0.07534059, 0.1126278, 0.2081354, 0.4288416", \
                    "0.04974072, 0.05855979, 0.07522536, 0.1125879, 0.2082502, 0.4289924", \
                    "0.04892329, 0.05786846, 0.07489851, 0.1126598, 0.2090044, 0.4300413", \
                    "0.04865948, 0.05770235, 0.07458443, 0.1123005, 0.2083372, 0.42962");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01136599, 0.01389069, 0.01888452, 0.03038418, 0.05965128, 0.124524", \
                    "0.0111647, 0.01368662, 0.01867608, 0.03017466, 0.0594432, 0.1243188", \
                    "0.01094107, 0.01344193, 0.01840734, 0.02989602, 0.05918436, 0.1240974", \
                    "0.01084894, 0.01333138, 0.01827576, 0.0297486, 0.05904324, 0.1239966", \
                    "0.01142642, 0.01388066, 0.01878912, 0.03022002, 0.05948838, 0.1244736");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01700604, 0.01467227, 0.00995994, -0.00118674, -0.03016962, -0.09486792", \
                    "0.01688216, 0.01454699, 0.009833814, -0.0013122, -0.030294, -0.09499176", \
                    "0.01676218, 0.0144205, 0.009699372, -0.00144909, -0.03042126, -0.09510822", \
                    "0.0167063, 0.01434775, 0.009607284, -0.001549494, -0.03050532, -0.09516924", \
                    "0.01721052, 0.01481526, 0.01002924, -0.00116856, -0.0301212, -0.09474588");
            }
            }
            internal_power () {
                related_pin : "GATE";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01291014, 0.0154647, 0.020475, 0.03194514, 0.0611469, 0.1259658", \
                    "0.01259192, 0.01512792, 0.02012994, 0.03162096, 0.0608481, 0.125676", \
                    "0.01207687, 0.014573, 0.01954116, 0.03104586, 0.0603531, 0.1252584", \
                    "0.01214199, 0.01460644, 0.01953738, 0.03100878, 0.06032106, 0.1252854", \
                    "0.01385512, 0.01626282, 0.02110446, 0.0324531, 0.06167736, 0.1266606");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01300376, 0.01066432, 0.005950836, -0.005176404, -0.03411142, -0.09876897", \
                    "0.0126574, 0.01032136, 0.005611554, -0.00551439, -0.03444892, -0.09910445", \
                    "0.01224315, 0.009915678, 0.005213466, -0.005916546, -0.0348689, -0.0995348", \
                    "0.01223791, 0.00990729, 0.005196384, -0.005950458, -0.03492605, -0.09960534", \
                    "0.01297508, 0.01063685, 0.00591426, -0.005244498, -0.0342306, -0.0989208");
            }
            }
        }
    }
    cell ("es_sc_hd__lat_n_1") {
        area : 12.512;
        cell_footprint : "es_sc_hd__lat_n";
        cell_leakage_power : 0.006301362;
        leakage_power () {
            value : 0.004386519;
            when : "D&!GATE_N&Q";
        }
        leakage_power () {
            value : 0.002863753;
            when : "!D&!GATE_N&!Q";
        }
        leakage_power () {
            value : 0.008402126;
            when : "D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.008405705;
            when : "!D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.006909014;
            when : "D&GATE_N&!Q";
        }
        leakage_power () {
            value : 0.006841057;
            when : "!D&GATE_N&!Q";
        }
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "!GATE_N";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("D") {
            direction : input;
            clock : false;
            capacitance : 0.001959081;
            rise_capacitance : 0.001970306;
            fall_capacitance : 0.001947856;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.002820168, -0.002885328, -0.002925144, -0.002936934, -0.002934288");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.003243636, 0.003241872, 0.003246012, 0.00324738, 0.003239604");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : setup_rising;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.08624712, 0.1222755, 0.2147637", \
                    "0.0707215, 0.1041565, 0.1825446", \
                    "0.1967066, 0.2084322, 0.2362736");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.2421265, 0.2925415, 0.6040039", \
                    "0.307307, 0.3543034, 0.6471558", \
                    "1.225914, 1.248906, 1.344151");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : hold_rising;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.05130778, -0.08642578, -0.1543255", \
                    "-0.04453327, -0.07560068, -0.1311803", \
                    "-0.1388102, -0.1624543, -0.1849544");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.1984111, -0.2485181, -0.5409417", \
                    "-0.2593187, -0.3098028, -0.5911931", \
                    "-0.7097829, -0.7547609, -0.9977522");
            }
            }
        }
        pin ("GATE_N") {
            direction : input;
            clock : true;
            capacitance : 0.003229856;
            rise_capacitance : 0.003208261;
            fall_capacitance : 0.00325145;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-9.281628e-05, -0.0002278854, -0.0003414456, -0.0002033424, 0.0007247502");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.008733042, 0.008509302, 0.008473914, 0.008638182, 0.009454698");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : min_pulse_width;
                violation_delay_degrade_pct : 10;
            fall_constraint ("pulse_3") {
                index_1("0.05, 0.2, 1.5");
                values("0.2109375, 0.3375864, 1.046303");
            }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.07;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1168629, 0.1311454, 0.1582583, 0.2191833, 0.3729658, 0.7127774", \
                    "0.1276073, 0.1419149, 0.1690053, 0.2299256, 0.383728, 0.7235478", \
                    "0.1635031, 0.1778736, 0.2049364, 0.2658147, 0.4196907, 0.759662", \
                    "0.2065141, 0.2212248, 0.2486416, 0.3097246, 0.4639334, 0.804024", \
                    "0.2486201, 0.2652847, 0.2944171, 0.3562817, 0.5102946, 0.850659");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.2106425, 0.2227461, 0.2431776, 0.2823598, 0.3669049, 0.539529", \
                    "0.2266964, 0.2388053, 0.2592196, 0.2983817, 0.382934, 0.5555608", \
                    "0.2760704, 0.288165, 0.3085484, 0.3477159, 0.4322898, 0.6049422", \
                    "0.3622451, 0.374817, 0.3958416, 0.4359102, 0.5211803, 0.694051", \
                    "0.5818324, 0.5964049, 0.6202347, 0.6642012, 0.7540729, 0.9296251");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.05369491, 0.07076525, 0.1059094, 0.1898359, 0.4086415, 0.8946628", \
                    "0.05363233, 0.0707795, 0.1059289, 0.1898567, 0.4081799, 0.8943501", \
                    "0.05460571, 0.07146498, 0.1063688, 0.1899845, 0.4083295, 0.8943373", \
                    "0.05801715, 0.07430075, 0.1083678, 0.1910414, 0.4088197, 0.8947688", \
                    "0.07116923, 0.08557345, 0.1163499, 0.1949057, 0.4097972, 0.895884");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.05000673, 0.05883214, 0.07545157, 0.1125223, 0.2079738, 0.4288056", \
                    "0.05007304, 0.05875081, 0.07530948, 0.1125806, 0.2079466, 0.4288437", \
                    "0.05006331, 0.05873823, 0.07544307, 0.1126261, 0.2079652, 0.4288504", \
                    "0.05319386, 0.06184454, 0.07830893, 0.1149124, 0.209308, 0.4293158", \
                    "0.06514488, 0.07392492, 0.09029525, 0.1263682, 0.2185885, 0.4348266");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_sense : non_unate;
                timing_type : falling_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1861255, 0.2003994, 0.2275025, 0.2884683, 0.4426737, 0.7830253", \
                    "0.2021528, 0.2164467, 0.2435446, 0.3044893, 0.4586595, 0.7990112", \
                    "0.2707837, 0.2850614, 0.3121647, 0.3731363, 0.5272892, 0.8675496", \
                    "0.3790408, 0.3933395, 0.4205035, 0.4816646, 0.6358829, 0.9760951", \
                    "0.623224, 0.6375559, 0.6647294, 0.725863, 0.8802607, 1.220917");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1850192, 0.1972304, 0.2177212, 0.2568961, 0.3414072, 0.5139793", \
                    "0.1969032, 0.2090972, 0.2295759, 0.2687826, 0.3533244, 0.5259029", \
                    "0.2607914, 0.2728988, 0.2933452, 0.3325737, 0.4171967, 0.5898356", \
                    "0.3890704, 0.4017335, 0.4229195, 0.4628373, 0.54795, 0.7207374", \
                    "0.6843879, 0.7013545, 0.7281864, 0.7750077, 0.8666029, 1.04254");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.05451949, 0.0715392, 0.1066108, 0.1904644, 0.4086944, 0.8950797", \
                    "0.05445801, 0.07153893, 0.1066124, 0.1904675, 0.4086823, 0.8950173", \
                    "0.05450389, 0.07155685, 0.1066609, 0.1904756, 0.408688, 0.8953098", \
                    "0.05489469, 0.07197469, 0.1070087, 0.1908446, 0.4089232, 0.89547", \
                    "0.05580497, 0.07271941, 0.107574, 0.1913041, 0.4101977, 0.8962974");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.04984621, 0.05847203, 0.07530663, 0.1127002, 0.2082552, 0.4289929", \
                    "0.04966258, 0.05861279, 0.07529523, 0.1126861, 0.2082493, 0.4290026", \
                    "0.04988679, 0.05871918, 0.07543995, 0.1128351, 0.2083057, 0.4290208", \
                    "0.05478017, 0.06311495, 0.07898727, 0.1151095, 0.209358, 0.4292477", \
                    "0.08027105, 0.08876846, 0.1036262, 0.13611, 0.2234725, 0.4369119");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01250541, 0.01502874, 0.02002212, 0.03152556, 0.06080508, 0.1256778", \
                    "0.01230066, 0.01482264, 0.01981332, 0.03131622, 0.060597, 0.1254726", \
                    "0.01208491, 0.01458833, 0.01955664, 0.0310482, 0.06034536, 0.1252548", \
                    "0.01199252, 0.01447753, 0.0194247, 0.03090078, 0.06020424, 0.125154", \
                    "0.01256416, 0.0150201, 0.01993068, 0.03136554, 0.06064236, 0.1256238");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01587776, 0.0135421, 0.008828028, -0.002320668, -0.0313063, -0.096007", \
                    "0.01576339, 0.01342692, 0.008711784, -0.002436732, -0.03142134, -0.09612157", \
                    "0.01564421, 0.01330052, 0.008577108, -0.002573712, -0.03154874, -0.09623813", \
                    "0.01558645, 0.01322591, 0.008483004, -0.002676222, -0.03163462, -0.09630072", \
                    "0.01609778, 0.0137011, 0.008912898, -0.00228744, -0.03124244, -0.09586913");
            }
            }
            internal_power () {
                related_pin : "GATE_N";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02350332, 0.0260199, 0.03100248, 0.04250052, 0.07183422, 0.1367532", \
                    "0.02322486, 0.02574054, 0.03072168, 0.04221702, 0.0715437, 0.1364598", \
                    "0.02305566, 0.02556918, 0.03055014, 0.0420507, 0.07137054, 0.1362726", \
                    "0.02313774, 0.02564766, 0.03062358, 0.04212126, 0.07143372, 0.1363266", \
                    "0.02384874, 0.02634552, 0.03130704, 0.04279482, 0.07208622, 0.1370268");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02062332, 0.01829268, 0.01357344, 0.0023913, -0.02665206, -0.09139878", \
                    "0.02007774, 0.0177462, 0.01302858, 0.00185022, -0.02719314, -0.09194328", \
                    "0.0198243, 0.01747368, 0.01273788, 0.00156348, -0.02745018, -0.09218124", \
                    "0.019998, 0.01761768, 0.01285146, 0.0016704, -0.02729934, -0.09198072", \
                    "0.02156832, 0.01913256, 0.01429506, 0.0030456, -0.02593476, -0.09056808");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_1") {
        area : 3.7536;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.001402206;
        leakage_power () {
            value : 0.002707771;
            when : "A";
        }
        leakage_power () {
            value : 9.664144e-05;
            when : "!A";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.002190789;
            rise_capacitance : 0.0021908;
            fall_capacitance : 0.002190778;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.07;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02492657, 0.03750889, 0.06168504, 0.1171914, 0.2592032, 0.5744647", \
                    "0.04256728, 0.0548687, 0.07913057, 0.1349789, 0.2773626, 0.592824", \
                    "0.08797515, 0.1123525, 0.1464124, 0.2039507, 0.3463184, 0.6620499", \
                    "0.1465481, 0.1869807, 0.2439585, 0.3331686, 0.4859497, 0.8012504", \
                    "0.2866902, 0.3557329, 0.4577075, 0.6223881, 0.8917736, 1.268859");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01833167, 0.02654408, 0.04230499, 0.07859008, 0.17155, 0.3779726", \
                    "0.02980875, 0.04006248, 0.05616016, 0.09271036, 0.1858597, 0.3923707", \
                    "0.04421031, 0.06552289, 0.09617377, 0.145649, 0.2400951, 0.4466119", \
                    "0.04505191, 0.07952927, 0.1293486, 0.2095549, 0.3443555, 0.5560225", \
                    "-0.001876198, 0.05810497, 0.1458281, 0.2887475, 0.5292121, 0.8733361");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02082474, 0.03778902, 0.07187345, 0.1513182, 0.3556269, 0.809492", \
                    "0.02392244, 0.03857188, 0.07191766, 0.1514307, 0.3556223, 0.8095063", \
                    "0.05177298, 0.06720231, 0.09110149, 0.1563788, 0.3556135, 0.8095108", \
                    "0.08864593, 0.114597, 0.150314, 0.2098251, 0.3716291, 0.8095156", \
                    "0.1705704, 0.2180907, 0.2861704, 0.3907895, 0.5640298, 0.896933");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01235918, 0.02247151, 0.0428204, 0.0902552, 0.212321, 0.4835781", \
                    "0.0182879, 0.02575223, 0.04355103, 0.09023923, 0.2123085, 0.4835988", \
                    "0.0419116, 0.05525507, 0.07485282, 0.1094684, 0.2148523, 0.4835929", \
                    "0.0743185, 0.0961493, 0.1270833, 0.1773383, 0.267828, 0.4945093", \
                    "0.1528566, 0.1914498, 0.2467034, 0.3350988, 0.4835462, 0.7043244");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.007170876, 0.009747648, 0.01470816, 0.02611026, 0.05530356, 0.1201194", \
                    "0.00689913, 0.00943641, 0.01443618, 0.0259317, 0.05521302, 0.1200762", \
                    "0.006936678, 0.009367848, 0.0142596, 0.02568654, 0.0550098, 0.119952", \
                    "0.0073278, 0.009662418, 0.01445022, 0.0257391, 0.0549234, 0.1198332", \
                    "0.00913419, 0.01123985, 0.0157554, 0.02670642, 0.055476, 0.120033");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.001490747, -0.003805151, -0.008597668, -0.01990031, -0.04904183, -0.1138344", \
                    "-0.001913371, -0.004163207, -0.008840866, -0.02003348, -0.04910343, -0.1138634", \
                    "-0.002061367, -0.00443327, -0.009171565, -0.02031536, -0.04927085, -0.1139485", \
                    "-0.00174724, -0.004249327, -0.009138191, -0.02042668, -0.04942235, -0.114054", \
                    "2.75508e-05, -0.002761315, -0.00800183, -0.01971652, -0.04914517, -0.114009");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_4") {
        area : 6.256;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.005609556;
        leakage_power () {
            value : 0.01083125;
            when : "A";
        }
        leakage_power () {
            value : 0.0003878615;
            when : "!A";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.008138444;
            rise_capacitance : 0.008138556;
            fall_capacitance : 0.008138333;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            max_capacitance : 0.28;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
            cell_rise ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.0237102, 0.0370118, 0.06209365, 0.119466, 0.2661858, 0.5918717", \
                    "0.04102288, 0.0541983, 0.07935328, 0.1370809, 0.28416, 0.6100338", \
                    "0.08278729, 0.1098132, 0.1460005, 0.205765, 0.3528846, 0.6790232", \
                    "0.1370175, 0.1814257, 0.2417881, 0.3343799, 0.491953, 0.8177479", \
                    "0.2700776, 0.3447311, 0.4517991, 0.6219142, 0.8978084, 1.283419");
            }
            cell_fall ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01789022, 0.02657129, 0.04293561, 0.08045113, 0.1764998, 0.3897606", \
                    "0.028522, 0.03981096, 0.05661231, 0.09439612, 0.1906236, 0.4039662", \
                    "0.04013409, 0.06357497, 0.0959817, 0.147228, 0.2447177, 0.4580718", \
                    "0.0375444, 0.07538758, 0.1280229, 0.2110908, 0.3492653, 0.5672136", \
                    "-0.01605064, 0.04942111, 0.1418707, 0.289737, 0.5360177, 0.8870065");
            }
            rise_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01758071, 0.03537656, 0.0710469, 0.1540607, 0.3675219, 0.8418319", \
                    "0.02145478, 0.03633604, 0.07107079, 0.1541025, 0.3675303, 0.8418363", \
                    "0.04745833, 0.06496552, 0.09065918, 0.1591282, 0.3675588, 0.8418303", \
                    "0.08164553, 0.1102432, 0.148947, 0.2121123, 0.3828143, 0.8418225", \
                    "0.1578723, 0.209609, 0.2819339, 0.3914836, 0.572752, 0.9258547");
            }
            fall_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01042801, 0.02110652, 0.04243486, 0.09217635, 0.220046, 0.5041764", \
                    "0.01654243, 0.02460364, 0.04318106, 0.09216512, 0.2200357, 0.5042079", \
                    "0.03845296, 0.05328244, 0.07429183, 0.1111225, 0.2223003, 0.5041844", \
                    "0.06883656, 0.09296019, 0.1258452, 0.1784293, 0.2741613, 0.5140544", \
                    "0.1435031, 0.1856958, 0.2440908, 0.335874, 0.4891035, 0.7195342");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.02556576, 0.03603924, 0.05594076, 0.1015661, 0.2183364, 0.4775958", \
                    "0.0246906, 0.03488616, 0.0549306, 0.1009163, 0.218016, 0.4774464", \
                    "0.02498022, 0.03469338, 0.0542691, 0.09999828, 0.217287, 0.4770198", \
                    "0.02669814, 0.03595212, 0.0550575, 0.1002103, 0.2169666, 0.4766058", \
                    "0.03424752, 0.04241718, 0.06034104, 0.1040796, 0.2191554, 0.4774212");
            }
            fall_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("-0.008424558, -0.01750289, -0.03661463, -0.08180577, -0.198365, -0.4575329", \
                    "-0.01000287, -0.01890214, -0.03754775, -0.08230628, -0.1985968, -0.4576457", \
                    "-0.01036703, -0.01987124, -0.03881041, -0.08337015, -0.1992117, -0.4579494", \
                    "-0.008946144, -0.01903547, -0.03862913, -0.08378248, -0.1997646, -0.4583186", \
                    "-0.001499144, -0.01288196, -0.03399208, -0.08092183, -0.1986363, -0.4580714");
            }
            }
        }
    }
}
