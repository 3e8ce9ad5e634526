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
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.05, 0.2, 0.5, 1.5");
        index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
    }
    power_lut_template ("power_template") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.05, 0.2, 0.5, 1.5");
        index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
    }
    cell ("es_sc_hd__inv_1") {
        area : 3.7536;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.001424382;
        leakage_power () {
            value : 0.002711012;
            when : "A";
        }
        leakage_power () {
            value : 0.0001377507;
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
            capacitance : 0.002433256;
            rise_capacitance : 0.0024333;
            fall_capacitance : 0.002433211;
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
            cell_rise ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02691529, 0.03964657, 0.06393947, 0.1195283, 0.2616001, 0.5768676", \
                    "0.04424672, 0.05665268, 0.08107205, 0.1370922, 0.279629, 0.5951705", \
                    "0.09126551, 0.1149099, 0.148376, 0.2057398, 0.3483172, 0.6642322", \
                    "0.1509366, 0.1904457, 0.2466524, 0.3351943, 0.4877129, 0.803207", \
                    "0.2900897, 0.3585315, 0.4602521, 0.624655, 0.8936467, 1.270416");
            }
            cell_fall ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01726185, 0.02415363, 0.03734248, 0.06764205, 0.1452227, 0.3174787", \
                    "0.02929605, 0.0383563, 0.05203029, 0.0825492, 0.1602908, 0.3326137", \
                    "0.04525331, 0.06451768, 0.09222875, 0.1367563, 0.2173575, 0.389648", \
                    "0.04913749, 0.08094775, 0.1268312, 0.2001618, 0.3222336, 0.504642", \
                    "0.01030841, 0.06718653, 0.1501405, 0.2839813, 0.5060824, 0.8197126");
            }
            rise_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02227335, 0.03924665, 0.07329733, 0.1527474, 0.3570129, 0.810936", \
                    "0.02476175, 0.03975925, 0.07334169, 0.1528056, 0.35703, 0.8109245", \
                    "0.05259739, 0.06781614, 0.09178215, 0.1574728, 0.3570454, 0.8109416", \
                    "0.09139856, 0.1160998, 0.1514078, 0.2104054, 0.372628, 0.8109402", \
                    "0.1757702, 0.2226982, 0.2897112, 0.3929821, 0.5650907, 0.8979355");
            }
            fall_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01148087, 0.02010327, 0.03744439, 0.07803223, 0.1824002, 0.4143251", \
                    "0.01750937, 0.02385489, 0.03858434, 0.07801859, 0.1823837, 0.4143329", \
                    "0.04062904, 0.05235838, 0.06988723, 0.10017, 0.1869132, 0.414369", \
                    "0.07342252, 0.09266865, 0.1201599, 0.1650113, 0.2454594, 0.4312467", \
                    "0.1531361, 0.188245, 0.2381898, 0.3175564, 0.4504635, 0.6492461");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.007796484, 0.01040164, 0.01538478, 0.02680146, 0.0560034, 0.1208214", \
                    "0.007451406, 0.01000966, 0.0150399, 0.02657412, 0.05588712, 0.1207674", \
                    "0.007445376, 0.009888516, 0.0147987, 0.02625426, 0.0556227, 0.1206054", \
                    "0.007782624, 0.0101367, 0.01493712, 0.02625714, 0.05548032, 0.1204362", \
                    "0.00940905, 0.01155627, 0.01611234, 0.02710908, 0.05593302, 0.1205442");
            }
            fall_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.001501423, -0.003812881, -0.008601937, -0.01990217, -0.04904237, -0.1138343", \
                    "-0.001946743, -0.004188899, -0.008858133, -0.0200429, -0.04910755, -0.113865", \
                    "-0.002132156, -0.004492876, -0.009217901, -0.02034601, -0.04928702, -0.1139561", \
                    "-0.001865905, -0.004349342, -0.009220718, -0.02048824, -0.04945981, -0.1140742", \
                    "-0.0002476224, -0.002997839, -0.008198834, -0.01987034, -0.0492529, -0.1140764");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_4") {
        area : 6.256;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.005695424;
        leakage_power () {
            value : 0.01084422;
            when : "A";
        }
        leakage_power () {
            value : 0.0005466276;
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
            capacitance : 0.009127194;
            rise_capacitance : 0.009127222;
            fall_capacitance : 0.009127167;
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
            cell_rise ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02188447, 0.02558579, 0.03250223, 0.04761486, 0.08492087, 0.1666731", \
                    "0.0387142, 0.04279217, 0.04943749, 0.06439448, 0.102025, 0.1842461", \
                    "0.07711111, 0.08586268, 0.1003077, 0.1256474, 0.1705946, 0.25256", \
                    "0.1266253, 0.1408885, 0.1646461, 0.2071007, 0.2818, 0.390287", \
                    "0.2489111, 0.2722317, 0.3121999, 0.3863971, 0.522869, 0.7232629");
            }
            cell_fall ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01520228, 0.01723695, 0.02100638, 0.02926327, 0.04974053, 0.0947226", \
                    "0.02507868, 0.02838715, 0.03386627, 0.04361325, 0.06432178, 0.1094932", \
                    "0.03464138, 0.04164986, 0.05329518, 0.07407547, 0.1112536, 0.1663517", \
                    "0.03051881, 0.04197453, 0.0611406, 0.09554827, 0.1569599, 0.2471255", \
                    "-0.02398883, -0.003864242, 0.03002919, 0.09152695, 0.2028985, 0.3673008");
            }
            rise_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01435938, 0.01881567, 0.02767015, 0.04843474, 0.1018584, 0.2204445", \
                    "0.01881238, 0.02198551, 0.02927252, 0.04855235, 0.1018359, 0.2204314", \
                    "0.04283044, 0.04829438, 0.05751463, 0.07492062, 0.1137649, 0.2212322", \
                    "0.07433151, 0.0837461, 0.09903233, 0.1261657, 0.1745854, 0.2596745", \
                    "0.1460756, 0.1620886, 0.1899003, 0.2406196, 0.3296937, 0.4566589");
            }
            fall_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.007425959, 0.009709823, 0.01437217, 0.02521003, 0.05300933, 0.1146717", \
                    "0.01369488, 0.01584474, 0.01965857, 0.02794563, 0.05322985, 0.1147128", \
                    "0.03329887, 0.03759746, 0.04471677, 0.05769693, 0.08235266, 0.1284865", \
                    "0.06139274, 0.06846845, 0.08017367, 0.1008973, 0.1381868, 0.1961117", \
                    "0.131639, 0.1442554, 0.1652971, 0.2029595, 0.2697554, 0.3677635");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02466252, 0.0275337, 0.03296124, 0.04491468, 0.0745479, 0.139581", \
                    "0.02382102, 0.02642652, 0.03159522, 0.0434934, 0.07347258, 0.1389492", \
                    "0.02413728, 0.02655612, 0.03143088, 0.04287366, 0.07236522, 0.1378098", \
                    "0.02580084, 0.0280602, 0.03269808, 0.04374882, 0.07272612, 0.1375308", \
                    "0.03304854, 0.03491658, 0.0389727, 0.04917564, 0.07688574, 0.1403064");
            }
            fall_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.006468138, -0.00851769, -0.01293557, -0.02386228, -0.05274542, -0.1174176", \
                    "-0.008043516, -0.01018084, -0.0145507, -0.02514355, -0.05350154, -0.1178059", \
                    "-0.008287452, -0.01067459, -0.01541126, -0.02641374, -0.05483131, -0.1187544", \
                    "-0.006844752, -0.009431784, -0.0144833, -0.02599285, -0.05509132, -0.119399", \
                    "0.0003842658, -0.002613188, -0.008333411, -0.02094869, -0.05166238, -0.1176409");
            }
            }
        }
    }
}
