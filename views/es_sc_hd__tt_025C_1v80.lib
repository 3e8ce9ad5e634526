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
            capacitance : 0.002014844;
            rise_capacitance : 0.002025717;
            fall_capacitance : 0.002003972;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.002884356, -0.002915244, -0.00293661, -0.002950326, -0.002954952");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.00318537, 0.003183966, 0.0031932, 0.003191886, 0.003192966");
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
            capacitance : 0.003242175;
            rise_capacitance : 0.003245767;
            fall_capacitance : 0.003238583;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.0005646222, -0.0007051086, -0.000811656, -0.0006749568, 0.0002644578");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.009282096, 0.009062334, 0.009025344, 0.009187506, 0.01000233");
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
                values("0.1134065, 0.1276835, 0.1547416, 0.2155847, 0.3692738, 0.70894", \
                    "0.1249018, 0.1391651, 0.1661986, 0.2270445, 0.3807486, 0.7204178", \
                    "0.1626036, 0.1769261, 0.2039051, 0.2647212, 0.4185262, 0.7583584", \
                    "0.2061596, 0.2208151, 0.2481519, 0.3091513, 0.4632695, 0.8032444", \
                    "0.2484475, 0.2651036, 0.2941776, 0.3559379, 0.5098531, 0.850105");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.2129329, 0.2250516, 0.2455083, 0.2847408, 0.3693366, 0.541904", \
                    "0.2287468, 0.2408644, 0.2613042, 0.3005226, 0.3851278, 0.5577051", \
                    "0.2778344, 0.2899357, 0.3103477, 0.3495719, 0.4341953, 0.6067928", \
                    "0.3639504, 0.3765194, 0.397585, 0.4376795, 0.5229876, 0.6957874", \
                    "0.5835234, 0.5980893, 0.6219417, 0.6659231, 0.755823, 0.9313228");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.05351329, 0.07060042, 0.1058007, 0.1897527, 0.40857, 0.8944038", \
                    "0.05348971, 0.0706787, 0.1057831, 0.1898184, 0.4079576, 0.8940496", \
                    "0.05440649, 0.07137677, 0.1062268, 0.1898184, 0.4082677, 0.8940761", \
                    "0.05801964, 0.0742374, 0.1082261, 0.1909432, 0.4087466, 0.8945333", \
                    "0.07134326, 0.08563937, 0.1162885, 0.1945744, 0.4097593, 0.8956567");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.05003204, 0.05893071, 0.07561475, 0.112683, 0.208136, 0.4286151", \
                    "0.05015322, 0.05885185, 0.07543985, 0.1127432, 0.2080582, 0.4286591", \
                    "0.05014194, 0.05885899, 0.0755903, 0.112728, 0.2081308, 0.4286925", \
                    "0.05314755, 0.0618444, 0.07833139, 0.1151188, 0.2093382, 0.4290931", \
                    "0.06517166, 0.07410081, 0.09046065, 0.1264833, 0.2186348, 0.4347542");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1034011, 0.1178497, 0.1450505, 0.2058452, 0.3594697, 0.6990818", \
                    "0.1161038, 0.1304825, 0.1576656, 0.218558, 0.3723109, 0.7119514", \
                    "0.1573254, 0.171761, 0.1989263, 0.25986, 0.4139754, 0.7539329", \
                    "0.1966042, 0.2112705, 0.2385656, 0.2996517, 0.4543617, 0.7944931", \
                    "0.2198345, 0.2371427, 0.2664721, 0.327952, 0.4817714, 0.8222922");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.2182053, 0.2302912, 0.2507089, 0.2899332, 0.3746052, 0.5472716", \
                    "0.2288083, 0.2409653, 0.26145, 0.3007408, 0.3854547, 0.558132", \
                    "0.2531657, 0.2653481, 0.2858469, 0.3251376, 0.409829, 0.5825064", \
                    "0.2677552, 0.2798068, 0.3001826, 0.3394284, 0.4243515, 0.59768", \
                    "0.2506758, 0.2626486, 0.282914, 0.3219908, 0.4066301, 0.5794794");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.05451261, 0.07154961, 0.1065608, 0.190441, 0.4088113, 0.8950982", \
                    "0.054484, 0.07150082, 0.1065611, 0.1904339, 0.409296, 0.8947327", \
                    "0.0559608, 0.07266154, 0.1073093, 0.190628, 0.4087612, 0.8947677", \
                    "0.06018429, 0.07581948, 0.1093121, 0.1919425, 0.4096531, 0.895253", \
                    "0.07882698, 0.09163826, 0.1200153, 0.1961258, 0.410424, 0.8963867");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.04994352, 0.05872107, 0.07531082, 0.1126539, 0.2081449, 0.4290384", \
                    "0.0498699, 0.05865241, 0.07532501, 0.1126628, 0.2081691, 0.4288338", \
                    "0.04972822, 0.05854408, 0.07518446, 0.1125742, 0.2081976, 0.428791", \
                    "0.04887395, 0.05787759, 0.07484583, 0.1126845, 0.2090733, 0.4300477", \
                    "0.04864726, 0.0576865, 0.07455861, 0.1123034, 0.2082381, 0.4294121");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01136452, 0.01388921, 0.01888308, 0.03038292, 0.05965398, 0.1245186", \
                    "0.01116457, 0.0136865, 0.01867608, 0.03017466, 0.05944734, 0.1243152", \
                    "0.01094134, 0.01344215, 0.01840752, 0.02989638, 0.0591894, 0.1240938", \
                    "0.01084444, 0.01332689, 0.01827126, 0.02974428, 0.05904396, 0.1239894", \
                    "0.01142435, 0.01387858, 0.01878696, 0.03021858, 0.05949162, 0.12447");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01703365, 0.01469871, 0.0099855, -0.00116154, -0.0301446, -0.09484164", \
                    "0.01690817, 0.01457269, 0.009859338, -0.001287, -0.0302688, -0.09496512", \
                    "0.01678925, 0.01444739, 0.009726246, -0.00142218, -0.03039462, -0.09507996", \
                    "0.01672832, 0.01436974, 0.009629334, -0.001527282, -0.03048318, -0.0951453", \
                    "0.01722564, 0.01483056, 0.01004436, -0.00115326, -0.03010572, -0.0947286");
            }
            }
            internal_power () {
                related_pin : "GATE";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01286474, 0.01541988, 0.02042982, 0.03189816, 0.06110082, 0.1259136", \
                    "0.01259026, 0.0151263, 0.02012832, 0.03161916, 0.06084882, 0.1256706", \
                    "0.01208093, 0.01457707, 0.0195453, 0.03105, 0.06036048, 0.1252602", \
                    "0.01214683, 0.01461134, 0.01954224, 0.03101382, 0.0603297, 0.125289", \
                    "0.01386016, 0.01626804, 0.0211095, 0.0324585, 0.06168654, 0.1266642");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01301245, 0.01067285, 0.005959296, -0.005167872, -0.03410296, -0.0987606", \
                    "0.01266775, 0.01033171, 0.005621904, -0.005504058, -0.03443873, -0.0990943", \
                    "0.01225408, 0.009926586, 0.005224356, -0.005905674, -0.03485808, -0.09952416", \
                    "0.0122497, 0.009918954, 0.005208228, -0.005938524, -0.03491415, -0.09959357", \
                    "0.01299168, 0.01065343, 0.005930748, -0.005227974, -0.03421415, -0.09890449");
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
            capacitance : 0.001957564;
            rise_capacitance : 0.001969256;
            fall_capacitance : 0.001945872;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.002840112, -0.002886228, -0.00292203, -0.002927088, -0.00294354");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.00324972, 0.00324729, 0.003254472, 0.003254166, 0.003249558");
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
            capacitance : 0.003228703;
            rise_capacitance : 0.00320605;
            fall_capacitance : 0.003251356;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-6.175458e-05, -0.0001958886, -0.0003092454, -0.0001731537, 0.0007732188");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.008738856, 0.008515386, 0.008479782, 0.008645184, 0.00947322");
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
                values("0.116853, 0.1311601, 0.1582718, 0.2191798, 0.3729612, 0.7127859", \
                    "0.127613, 0.1418958, 0.1689988, 0.2299182, 0.3837197, 0.7235286", \
                    "0.1635365, 0.1778858, 0.2049475, 0.265829, 0.419705, 0.7596859", \
                    "0.2065327, 0.2212344, 0.2486506, 0.3097326, 0.4639416, 0.8040008", \
                    "0.2486196, 0.2652842, 0.2944168, 0.3562811, 0.5102942, 0.8506874");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.2108003, 0.2229669, 0.2433947, 0.2825618, 0.3671113, 0.5397333", \
                    "0.2268571, 0.2389656, 0.2593751, 0.2985588, 0.3831048, 0.5557364", \
                    "0.2763111, 0.2884051, 0.3087951, 0.3479728, 0.4325461, 0.6051986", \
                    "0.3625837, 0.3751244, 0.3961435, 0.4362129, 0.5214791, 0.694348", \
                    "0.5820071, 0.5965779, 0.6204028, 0.6643671, 0.7542355, 0.9297854");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.05361889, 0.07075546, 0.1059084, 0.1898351, 0.4086777, 0.8947981", \
                    "0.05368388, 0.07080674, 0.1059261, 0.1898556, 0.4083562, 0.8947054", \
                    "0.05463232, 0.07148299, 0.1063797, 0.1899837, 0.4082997, 0.8943512", \
                    "0.05801839, 0.07429804, 0.1083647, 0.1910418, 0.4086689, 0.894484", \
                    "0.07115436, 0.085572, 0.1163509, 0.1949081, 0.4097575, 0.8955069");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.04995925, 0.0586561, 0.07541954, 0.1126379, 0.2079996, 0.4288075", \
                    "0.04983582, 0.05876644, 0.07546122, 0.1125233, 0.207945, 0.4288465", \
                    "0.04985676, 0.05878808, 0.07548526, 0.112606, 0.2079879, 0.4288453", \
                    "0.05303795, 0.06183114, 0.07823216, 0.1149152, 0.2092994, 0.429315", \
                    "0.0651512, 0.0739698, 0.09030759, 0.1263462, 0.2185768, 0.434848");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_sense : non_unate;
                timing_type : falling_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1858528, 0.2001325, 0.2272307, 0.2881909, 0.4424017, 0.7827699", \
                    "0.2021518, 0.2164331, 0.2435331, 0.3044809, 0.4586554, 0.7990216", \
                    "0.2707928, 0.2850712, 0.3121753, 0.3731515, 0.5273123, 0.8675826", \
                    "0.3790458, 0.3933435, 0.4205093, 0.4816632, 0.6358985, 0.9761241", \
                    "0.6232605, 0.637574, 0.6647484, 0.7259072, 0.8802909, 1.220964");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1849877, 0.1972012, 0.2176948, 0.2568681, 0.3413775, 0.5139508", \
                    "0.1969466, 0.2091234, 0.2296246, 0.268827, 0.353368, 0.5259472", \
                    "0.2608299, 0.2729397, 0.2933829, 0.3326141, 0.4172366, 0.5898717", \
                    "0.3891403, 0.4018005, 0.4229735, 0.4628876, 0.5479968, 0.7207846", \
                    "0.6845118, 0.7014289, 0.72826, 0.7750836, 0.8666786, 1.042614");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.05457119, 0.07156901, 0.1066429, 0.1904938, 0.4087242, 0.8950994", \
                    "0.05452824, 0.07156126, 0.1066389, 0.1904936, 0.4087078, 0.8949394", \
                    "0.05454243, 0.07158559, 0.1066865, 0.190509, 0.4087181, 0.8954283", \
                    "0.05490979, 0.07201128, 0.1070797, 0.1909067, 0.4089568, 0.8955109", \
                    "0.05586066, 0.07278564, 0.1077047, 0.1913418, 0.4103846, 0.8963851");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.04996865, 0.05851128, 0.07528377, 0.1126809, 0.2082338, 0.428987", \
                    "0.0496816, 0.05852456, 0.07528741, 0.1126788, 0.208258, 0.4290127", \
                    "0.04986853, 0.05863899, 0.07543439, 0.112809, 0.2083211, 0.4290608", \
                    "0.05485371, 0.0631436, 0.07894655, 0.1151058, 0.2094313, 0.429287", \
                    "0.08020612, 0.08863947, 0.1036311, 0.1360945, 0.2234819, 0.4369061");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01250422, 0.01502748, 0.02002086, 0.03152412, 0.06079986, 0.125676", \
                    "0.0122994, 0.01482156, 0.01981224, 0.03131496, 0.06059178, 0.1254708", \
                    "0.01208493, 0.01458826, 0.01955646, 0.03104784, 0.0603405, 0.125253", \
                    "0.01198811, 0.01447312, 0.0194202, 0.03089592, 0.06019452, 0.1251468", \
                    "0.01256211, 0.01501812, 0.0199287, 0.03136284, 0.06063498, 0.1256184");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01590768, 0.01357184, 0.008857422, -0.002291742, -0.03127756, -0.09597686", \
                    "0.01578751, 0.01345052, 0.008735256, -0.002413404, -0.03139805, -0.09609682", \
                    "0.01566997, 0.01332621, 0.008602992, -0.00254781, -0.03152288, -0.09621067", \
                    "0.01561145, 0.01325074, 0.008508078, -0.002650986, -0.0316094, -0.09627381", \
                    "0.01611349, 0.01371676, 0.008928576, -0.002271618, -0.03122647, -0.09585113");
            }
            }
            internal_power () {
                related_pin : "GATE_N";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02347542, 0.02599164, 0.03097368, 0.04247064, 0.07180398, 0.1367208", \
                    "0.02322576, 0.02574126, 0.0307224, 0.04221756, 0.07154424, 0.1364598", \
                    "0.02305998, 0.02557368, 0.03055464, 0.04205502, 0.07137468, 0.1362744", \
                    "0.02314278, 0.0256527, 0.03062844, 0.0421263, 0.0714384, 0.1363302", \
                    "0.02385666, 0.02635362, 0.03131514, 0.04280274, 0.07209324, 0.1370304");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02062404, 0.0182934, 0.01357416, 0.00239184, -0.0266517, -0.0913986", \
                    "0.02008206, 0.01775034, 0.01303272, 0.00185418, -0.02718918, -0.09193932", \
                    "0.01982862, 0.01747836, 0.01274238, 0.00156816, -0.02744568, -0.09217692", \
                    "0.02000304, 0.01762272, 0.01285668, 0.0016758, -0.0272943, -0.09197586", \
                    "0.021573, 0.01913778, 0.0143001, 0.00305064, -0.02592972, -0.09056304");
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
