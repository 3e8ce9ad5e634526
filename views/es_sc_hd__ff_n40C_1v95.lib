library ("es_sc_hd__ff_n40C_1v95") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : -40;
    nom_voltage : 1.95;
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        temperature : -40;
        voltage : 1.95;
    }
    default_operating_conditions : "ff_n40C_1v95";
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
    voltage_map ("VPWR", 1.95);
    voltage_map ("VPB", 1.95);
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
        cell_leakage_power : 0.01265703;
        leakage_power () {
            value : 0.01885165;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 0.01877692;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.00961258;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.009612582;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.009560501;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.009527934;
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
            capacitance : 0.002076231;
            rise_capacitance : 0.002083241;
            fall_capacitance : 0.002069221;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.003412949, -0.003465677, -0.003486561, -0.00349633, -0.003500406");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.003758488, 0.003753867, 0.00376545, 0.00376508, 0.00377325");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.07543752, 0.08863496, -0.0008110244", \
                    "0.1323115, 0.1234252, 0.0240291", \
                    "0.7286933, 0.5857009, 0.9099748");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.1271973, 0.1720581, 0.4912109", \
                    "0.07037354, 0.1165161, 0.4326782", \
                    "-0.1693623, -0.1381719, 0.1289062");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.05904382, -0.06696294, 0.05207655", \
                    "-0.07284097, -0.07637415, 0.03985912", \
                    "0.03546765, 0.0339111, 0.1066653");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.08845468, -0.1330276, -0.4344309", \
                    "-0.03754708, -0.08219225, -0.3795082", \
                    "0.2122825, 0.1739752, -0.0786116");
            }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.003328867;
            rise_capacitance : 0.003330405;
            fall_capacitance : 0.003327328;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.0008343446, -0.000956904, -0.0007021833, 0.0004831398, 0.005512124");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.01075109, 0.0105361, 0.01085436, 0.01189937, 0.01630485");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                violation_delay_degrade_pct : 10;
            rise_constraint ("pulse_3") {
                index_1("0.05, 0.2, 1.5");
                values("0.1206055, 0.08783212, 0.0004882812");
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
                values("0.07793519, 0.09022083, 0.1138333, 0.1673756, 0.3032452, 0.6039579", \
                    "0.08657114, 0.09879177, 0.1223356, 0.1758626, 0.3118126, 0.6125752", \
                    "0.1027554, 0.1149514, 0.1384228, 0.1919856, 0.3280522, 0.6288857", \
                    "0.09699715, 0.1094822, 0.1330044, 0.1863529, 0.3224401, 0.6235506", \
                    "0.005319864, 0.02033087, 0.04599418, 0.1001055, 0.2361494, 0.5371483");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1509672, 0.1600947, 0.1752369, 0.2039273, 0.2649232, 0.3875777", \
                    "0.164467, 0.1735443, 0.1886636, 0.2173464, 0.2783436, 0.400998", \
                    "0.20882, 0.2179062, 0.2330281, 0.2617349, 0.3227742, 0.4454652", \
                    "0.2878562, 0.2976217, 0.3136727, 0.3435854, 0.4059874, 0.5294237", \
                    "0.5197425, 0.5313279, 0.5500176, 0.5834805, 0.6496581, 0.7751684");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.04395486, 0.05958226, 0.09144943, 0.1667601, 0.3612671, 0.7942669", \
                    "0.04396138, 0.05958047, 0.09146072, 0.1667717, 0.36146, 0.7943234", \
                    "0.04555975, 0.06077519, 0.09218987, 0.1671888, 0.3613489, 0.7940636", \
                    "0.05002653, 0.06400011, 0.09399323, 0.1677109, 0.3619133, 0.7944807", \
                    "0.06553546, 0.07797218, 0.104117, 0.1724588, 0.3633143, 0.7947602");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.03861646, 0.04501294, 0.05686327, 0.08317159, 0.1505829, 0.3062955", \
                    "0.03863146, 0.0451188, 0.05680313, 0.08321283, 0.1505913, 0.3063096", \
                    "0.03888505, 0.04527579, 0.05697689, 0.08329979, 0.1506427, 0.306321", \
                    "0.04302841, 0.04945213, 0.06112074, 0.08698707, 0.1535141, 0.3077251", \
                    "0.05413978, 0.06095905, 0.07285245, 0.09781066, 0.1616085, 0.3124508");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.07183657, 0.08432997, 0.1082022, 0.1618145, 0.2973432, 0.5977514", \
                    "0.08122493, 0.09354937, 0.117335, 0.1710892, 0.3068793, 0.6073956", \
                    "0.09564186, 0.1078534, 0.1314754, 0.1853567, 0.3213761, 0.6223081", \
                    "0.08557576, 0.09799122, 0.1214608, 0.174789, 0.3108187, 0.61202", \
                    "-0.0260284, -0.01063487, 0.01515398, 0.06846649, 0.2034012, 0.5039274");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1515055, 0.1605763, 0.1756722, 0.2043473, 0.2653782, 0.388075", \
                    "0.1552536, 0.1643847, 0.179564, 0.2083061, 0.269379, 0.3921061", \
                    "0.1539696, 0.1628203, 0.1777216, 0.2063295, 0.2673526, 0.3900826", \
                    "0.1273639, 0.1361067, 0.1508787, 0.1792178, 0.2400805, 0.3630595", \
                    "-0.001661049, 0.007072245, 0.02182263, 0.05020212, 0.111231, 0.2343577");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.04476008, 0.0603057, 0.09213466, 0.1674509, 0.3619105, 0.7946935", \
                    "0.04478213, 0.06033734, 0.09212381, 0.1674491, 0.3618669, 0.7944846", \
                    "0.04677266, 0.06169633, 0.09305575, 0.1679236, 0.3620637, 0.7949265", \
                    "0.05258499, 0.06579543, 0.09492689, 0.1683856, 0.3625298, 0.795022", \
                    "0.07340679, 0.08438039, 0.1082989, 0.1739306, 0.3634312, 0.795193");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.03860622, 0.04492145, 0.05669661, 0.08317489, 0.1506357, 0.3067836", \
                    "0.03858485, 0.04490219, 0.0566759, 0.08314682, 0.1507855, 0.3067167", \
                    "0.03684509, 0.04342495, 0.055671, 0.0827379, 0.15065, 0.3067603", \
                    "0.03643976, 0.04292483, 0.05513742, 0.08221439, 0.150433, 0.3074154", \
                    "0.03654042, 0.0430957, 0.05533338, 0.08245123, 0.1507037, 0.3070712");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01298105, 0.01596134, 0.02184332, 0.03535058, 0.06964561, 0.145858", \
                    "0.01273122, 0.01569391, 0.0215555, 0.03505827, 0.06936891, 0.1456006", \
                    "0.0125549, 0.01547877, 0.02129907, 0.03478273, 0.06913042, 0.1454232", \
                    "0.01317196, 0.01606195, 0.02184097, 0.03528428, 0.06962572, 0.1459517", \
                    "0.01752553, 0.02035976, 0.02606506, 0.03942432, 0.07371683, 0.1500096");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02012927, 0.01738015, 0.01183806, -0.001260675, -0.03529325, -0.1112366", \
                    "0.01994831, 0.01719607, 0.01165008, -0.001450215, -0.03548122, -0.1114226", \
                    "0.01982214, 0.0170545, 0.0114935, -0.00160914, -0.03562182, -0.1115435", \
                    "0.02035157, 0.01755448, 0.01196111, -0.00115986, -0.03515694, -0.11105", \
                    "0.02439859, 0.02154379, 0.01588255, 0.00269802, -0.03131583, -0.1071757");
            }
            }
            internal_power () {
                related_pin : "GATE";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0146944, 0.01771224, 0.02360943, 0.03707594, 0.0712957, 0.1474415", \
                    "0.01423321, 0.01720485, 0.02308274, 0.03659624, 0.07088991, 0.1470768", \
                    "0.0143209, 0.01723293, 0.02304919, 0.03654631, 0.07092267, 0.1472094", \
                    "0.01629174, 0.01910454, 0.02478703, 0.03818003, 0.0725322, 0.1488649", \
                    "0.02435882, 0.02718534, 0.0328692, 0.04617892, 0.08035131, 0.1564973");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01526612, 0.01251042, 0.006969612, -0.006101531, -0.04007782, -0.1159749", \
                    "0.01464117, 0.01189445, 0.006363747, -0.006701428, -0.04067702, -0.1165742", \
                    "0.01449431, 0.01175431, 0.006223191, -0.00685971, -0.04086383, -0.116776", \
                    "0.01546683, 0.01272201, 0.007178496, -0.00592332, -0.0399499, -0.1158726", \
                    "0.02015286, 0.01738932, 0.01182617, -0.001287585, -0.03531392, -0.1112348");
            }
            }
        }
    }
    cell ("es_sc_hd__lat_n_1") {
        area : 12.512;
        cell_footprint : "es_sc_hd__lat_n";
        cell_leakage_power : 0.01573593;
        leakage_power () {
            value : 0.00959844;
            when : "D&!GATE_N&Q";
        }
        leakage_power () {
            value : 0.009524186;
            when : "!D&!GATE_N&!Q";
        }
        leakage_power () {
            value : 0.01885708;
            when : "D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.01885708;
            when : "!D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.01880555;
            when : "D&GATE_N&!Q";
        }
        leakage_power () {
            value : 0.01877326;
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
            capacitance : 0.002017818;
            rise_capacitance : 0.002025421;
            fall_capacitance : 0.002010215;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.00335088, -0.003434944, -0.003472326, -0.003483324, -0.003481608");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.003835514, 0.003833213, 0.00383838, 0.003839296, 0.003831808");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : setup_rising;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.05863353, 0.07559166, -0.005609008", \
                    "0.0657184, 0.07700177, -0.02646108", \
                    "0.3114464, 0.3023811, 0.1665296");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.1853027, 0.2301636, 0.5480347", \
                    "0.2516113, 0.2922348, 0.5941772", \
                    "1.168913, 1.166233, 1.237963");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : hold_rising;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.03467888, -0.0458962, 0.07331996", \
                    "-0.046875, -0.05367304, 0.07468019", \
                    "-0.2636742, -0.2658997, -0.1225481");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.147451, -0.1917488, -0.4897755", \
                    "-0.2122526, -0.2554136, -0.5451217", \
                    "-0.6425492, -0.6801624, -0.966978");
            }
            }
        }
        pin ("GATE_N") {
            direction : input;
            clock : true;
            capacitance : 0.003313918;
            rise_capacitance : 0.003286615;
            fall_capacitance : 0.003341221;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.0002673021, -0.0003898245, -0.000122429, 0.001056321, 0.006052351");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.01016205, 0.009952, 0.01027841, 0.01133149, 0.01572265");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : min_pulse_width;
                violation_delay_degrade_pct : 10;
            fall_constraint ("pulse_3") {
                index_1("0.05, 0.2, 1.5");
                values("0.1606445, 0.2799747, 0.9584024");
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
                values("0.08006076, 0.0923545, 0.1159918, 0.1695812, 0.3055204, 0.6063744", \
                    "0.08778778, 0.1000393, 0.1236228, 0.1771988, 0.3132067, 0.6140879", \
                    "0.1030879, 0.1153236, 0.13885, 0.1924554, 0.3285758, 0.629516", \
                    "0.09716677, 0.1096833, 0.1332622, 0.1866667, 0.3228003, 0.6240226", \
                    "0.005514401, 0.02050408, 0.04616501, 0.1003339, 0.2364453, 0.5375513");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1493851, 0.1585182, 0.1736612, 0.2023232, 0.2632819, 0.3859816", \
                    "0.1630645, 0.1721546, 0.1872665, 0.2159191, 0.2768781, 0.399578", \
                    "0.2076521, 0.2167357, 0.23185, 0.2605242, 0.3215244, 0.444261", \
                    "0.2866639, 0.296432, 0.3124757, 0.3423602, 0.4047267, 0.5282198", \
                    "0.5183946, 0.5299533, 0.548649, 0.5820999, 0.648251, 0.7738088");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0440366, 0.05965416, 0.09146755, 0.1668211, 0.3612912, 0.7944856", \
                    "0.04403557, 0.05964266, 0.09149345, 0.1667843, 0.3615163, 0.7945175", \
                    "0.04556124, 0.06083697, 0.09222163, 0.167216, 0.3613767, 0.794265", \
                    "0.05000116, 0.0639982, 0.09403393, 0.1677905, 0.361978, 0.79468", \
                    "0.06530204, 0.07778449, 0.1039994, 0.1724583, 0.3633848, 0.79494");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.03860874, 0.04498633, 0.0568134, 0.08309735, 0.1505312, 0.3064467", \
                    "0.03863222, 0.04511231, 0.05675531, 0.08312549, 0.1505393, 0.3064595", \
                    "0.03887187, 0.04522535, 0.05692094, 0.08320398, 0.150599, 0.306471", \
                    "0.0429877, 0.04942679, 0.06108917, 0.0869026, 0.1534977, 0.3078878", \
                    "0.05407645, 0.06084046, 0.07276283, 0.09776514, 0.1616041, 0.3126649");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_sense : non_unate;
                timing_type : falling_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1284699, 0.1407586, 0.1645007, 0.2182575, 0.3543507, 0.6554066", \
                    "0.1443767, 0.1566796, 0.1804129, 0.23416, 0.3702021, 0.6712538", \
                    "0.2053378, 0.2176293, 0.2413804, 0.295166, 0.4311895, 0.7321211", \
                    "0.2948916, 0.30718, 0.3309445, 0.3848324, 0.5209972, 0.8219292", \
                    "0.5338856, 0.5461603, 0.5698915, 0.6237712, 0.7599287, 1.061115");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1272518, 0.1363687, 0.1514698, 0.1800642, 0.2409625, 0.3636247", \
                    "0.1394965, 0.1485255, 0.1635616, 0.1921315, 0.253028, 0.3756912", \
                    "0.2029478, 0.2118923, 0.2268831, 0.2554644, 0.3164233, 0.4391261", \
                    "0.3131257, 0.3233942, 0.339981, 0.3703275, 0.4330204, 0.5562378", \
                    "0.586079, 0.5990963, 0.620071, 0.656301, 0.7241639, 0.8500151");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0448894, 0.06046166, 0.09221907, 0.1674359, 0.3618984, 0.7949835", \
                    "0.04490313, 0.06044695, 0.09221482, 0.1674397, 0.3618975, 0.7945205", \
                    "0.04501997, 0.06051316, 0.09230762, 0.1674667, 0.3619007, 0.7949421", \
                    "0.04542733, 0.06090354, 0.09271006, 0.1678875, 0.3622062, 0.7947402", \
                    "0.04633132, 0.06152977, 0.09307628, 0.1681392, 0.3625043, 0.795595");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.03811221, 0.04440833, 0.05639678, 0.08303458, 0.1506726, 0.3065836", \
                    "0.03788134, 0.04426722, 0.05637076, 0.08296354, 0.1506595, 0.3066129", \
                    "0.03803689, 0.04435488, 0.05638816, 0.08298169, 0.1506773, 0.3066208", \
                    "0.04678075, 0.05290631, 0.06404002, 0.08897671, 0.1544312, 0.3079224", \
                    "0.06390365, 0.07124937, 0.08339896, 0.1067279, 0.1665025, 0.3147836");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01448834, 0.01746479, 0.0233456, 0.03685929, 0.07116603, 0.1473888", \
                    "0.0142444, 0.01720875, 0.02307338, 0.03658122, 0.07089947, 0.1471372", \
                    "0.0140719, 0.01699893, 0.0228226, 0.03630958, 0.0706604, 0.1469559", \
                    "0.01467757, 0.01757067, 0.023353, 0.03679981, 0.07114439, 0.1474727", \
                    "0.01899768, 0.02183395, 0.02754258, 0.04090534, 0.07520136, 0.1514955");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0186188, 0.01586813, 0.01032447, -0.002776605, -0.03681268, -0.1127587", \
                    "0.01844154, 0.01568718, 0.01013922, -0.00296361, -0.03699813, -0.1129424", \
                    "0.01832087, 0.01555096, 0.009987549, -0.00311727, -0.03713307, -0.1130575", \
                    "0.0188606, 0.01606137, 0.01046565, -0.002657655, -0.03665766, -0.1125532", \
                    "0.02292206, 0.02006569, 0.0144029, 0.0012168, -0.03279881, -0.108661");
            }
            }
            internal_power () {
                related_pin : "GATE_N";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02739029, 0.03034863, 0.03620487, 0.04971271, 0.08416044, 0.16037", \
                    "0.02709993, 0.03005652, 0.03591081, 0.04941592, 0.08385234, 0.1600579", \
                    "0.02728615, 0.03024118, 0.03609703, 0.04961268, 0.08403915, 0.1602217", \
                    "0.02833194, 0.03127429, 0.03711572, 0.05062083, 0.08503775, 0.1612221", \
                    "0.03261083, 0.03553387, 0.04135365, 0.05483985, 0.08921972, 0.1654633");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02385259, 0.02111031, 0.01555807, 0.002413515, -0.03169081, -0.1076864", \
                    "0.02326096, 0.02050971, 0.01495221, 0.00180804, -0.03229473, -0.1082923", \
                    "0.02359753, 0.02081703, 0.01523749, 0.0021099, -0.03194041, -0.1079031", \
                    "0.02543756, 0.02261083, 0.01698411, 0.00383331, -0.03018522, -0.1061026", \
                    "0.03351758, 0.03059687, 0.02485139, 0.01156077, -0.02255994, -0.09845102");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_1") {
        area : 3.7536;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.004739745;
        leakage_power () {
            value : 0.009443803;
            when : "A";
        }
        leakage_power () {
            value : 3.568592e-05;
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
            capacitance : 0.002245951;
            rise_capacitance : 0.002245949;
            fall_capacitance : 0.002245954;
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
                values("0.02128144, 0.0326438, 0.05443642, 0.1042071, 0.2311779, 0.512773", \
                    "0.03662365, 0.04820401, 0.06963447, 0.1194852, 0.2468273, 0.5287311", \
                    "0.0740299, 0.0953136, 0.1272459, 0.181353, 0.3076712, 0.5893934", \
                    "0.132479, 0.1619218, 0.2083952, 0.2891955, 0.4334163, 0.7130132", \
                    "0.3034816, 0.3464149, 0.4147167, 0.5381665, 0.7709438, 1.129654");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01266365, 0.01831324, 0.02913406, 0.05399051, 0.1176178, 0.2588838", \
                    "0.01724055, 0.02638871, 0.0397257, 0.06470423, 0.1283911, 0.2696939", \
                    "0.008055408, 0.02531961, 0.05134954, 0.09480468, 0.1701047, 0.3108212", \
                    "-0.02664795, -0.001272009, 0.03723, 0.1034704, 0.2207347, 0.3949508", \
                    "-0.1686441, -0.1288523, -0.06775405, 0.03748841, 0.2291674, 0.5236342");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.017867, 0.03305827, 0.06356207, 0.1346587, 0.3174493, 0.7235189", \
                    "0.02331702, 0.03536712, 0.06362636, 0.134713, 0.3174596, 0.7235127", \
                    "0.04605808, 0.06298268, 0.08857036, 0.144627, 0.3174178, 0.7235365", \
                    "0.07582679, 0.09946831, 0.1374591, 0.2022621, 0.345231, 0.7240877", \
                    "0.162747, 0.1920339, 0.2446825, 0.3465603, 0.5344391, 0.8473644");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.008182644, 0.0151097, 0.02899135, 0.06140762, 0.1447787, 0.3300579", \
                    "0.01638609, 0.02273873, 0.03316445, 0.06197316, 0.1447846, 0.3300593", \
                    "0.03662246, 0.04889235, 0.0670665, 0.09704956, 0.159966, 0.3304566", \
                    "0.06697964, 0.08420066, 0.1111475, 0.1577246, 0.2386745, 0.3758257", \
                    "0.1551193, 0.1797797, 0.2198105, 0.2913353, 0.4261638, 0.6305015");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.00821769, 0.01128346, 0.01717189, 0.03061519, 0.06491336, 0.1410006", \
                    "0.008047299, 0.01096128, 0.01678852, 0.03029345, 0.06472362, 0.1409031", \
                    "0.008820065, 0.01151194, 0.0170705, 0.03027726, 0.06454208, 0.1407276", \
                    "0.01106919, 0.01343997, 0.01864278, 0.03142288, 0.06513429, 0.1409265", \
                    "0.01998653, 0.02159255, 0.02580103, 0.03734484, 0.06954304, 0.1437774");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.001983279, -0.004688637, -0.01029884, -0.02355295, -0.05774766, -0.1337863", \
                    "-0.002394077, -0.005081924, -0.01059287, -0.02372562, -0.05783078, -0.1338262", \
                    "-0.001974613, -0.004954562, -0.01068604, -0.02390448, -0.05796723, -0.1339017", \
                    "0.0001546486, -0.003319848, -0.009602153, -0.02333807, -0.05775391, -0.1338239", \
                    "0.009140294, 0.00484889, -0.002801233, -0.0185197, -0.05489398, -0.1322286");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_4") {
        area : 6.256;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.01896803;
        leakage_power () {
            value : 0.03778375;
            when : "A";
        }
        leakage_power () {
            value : 0.0001523072;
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
            capacitance : 0.008359103;
            rise_capacitance : 0.008359282;
            fall_capacitance : 0.008358923;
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
                values("0.02057052, 0.03251535, 0.05510656, 0.1065289, 0.2376748, 0.5285935", \
                    "0.03541816, 0.04804253, 0.07023557, 0.1217702, 0.253283, 0.5444586", \
                    "0.07092487, 0.09380088, 0.127385, 0.1834674, 0.3140564, 0.6051115", \
                    "0.127918, 0.1592567, 0.2076763, 0.2911549, 0.4394061, 0.7284979", \
                    "0.2961936, 0.3418587, 0.4129173, 0.5398494, 0.7781885, 1.144905");
            }
            cell_fall ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01302918, 0.01904434, 0.03038247, 0.05631645, 0.1226524, 0.2699123", \
                    "0.01688931, 0.02680918, 0.04083593, 0.06688763, 0.1332771, 0.2805679", \
                    "0.006244663, 0.02491339, 0.05231317, 0.09733564, 0.1748379, 0.3215882", \
                    "-0.02993668, -0.002520794, 0.03795526, 0.1065866, 0.2271611, 0.4057224", \
                    "-0.1742833, -0.1315028, -0.06735188, 0.04157019, 0.2386518, 0.5403701");
            }
            rise_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01516257, 0.03113908, 0.06305492, 0.1374121, 0.3285351, 0.7531188", \
                    "0.02138491, 0.03368649, 0.06320208, 0.1374317, 0.3285189, 0.7531177", \
                    "0.0422046, 0.06063193, 0.08823284, 0.1472578, 0.3285381, 0.7530991", \
                    "0.07098319, 0.09588741, 0.1362844, 0.2042468, 0.3553849, 0.7534583", \
                    "0.1574059, 0.1879584, 0.2424334, 0.3477324, 0.5427111, 0.8728791");
            }
            fall_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.007134602, 0.01446743, 0.0292029, 0.06357208, 0.1518997, 0.3481631", \
                    "0.0149213, 0.02195765, 0.03325642, 0.06404612, 0.1519065, 0.3481663", \
                    "0.03406657, 0.04736269, 0.06663783, 0.09835037, 0.1661149, 0.348381", \
                    "0.06362098, 0.08215538, 0.1104293, 0.1589563, 0.2436099, 0.3913234", \
                    "0.1510636, 0.177156, 0.2189928, 0.2930506, 0.4321615, 0.643717");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.02944012, 0.04184505, 0.06544843, 0.1192094, 0.2563821, 0.5607127", \
                    "0.02908522, 0.04074584, 0.06408987, 0.1181173, 0.2557756, 0.5604202", \
                    "0.03244975, 0.04306575, 0.06524485, 0.1181134, 0.2552082, 0.5599347", \
                    "0.04176686, 0.05087628, 0.07153712, 0.1225926, 0.2575229, 0.5608239", \
                    "0.07764295, 0.08359747, 0.1000139, 0.1459341, 0.2747101, 0.5718941");
            }
            fall_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("-0.01054028, -0.02118854, -0.04357, -0.09656878, -0.2333426, -0.5374959", \
                    "-0.01195344, -0.02265689, -0.04465728, -0.09719091, -0.2336358, -0.5376347", \
                    "-0.009855807, -0.02196531, -0.04493746, -0.09780494, -0.2340742, -0.537844", \
                    "-0.0009769305, -0.01521397, -0.04055674, -0.09554316, -0.2331655, -0.5374302", \
                    "0.03493386, 0.01742169, -0.01348737, -0.07654245, -0.2219511, -0.5310787");
            }
            }
        }
    }
}
