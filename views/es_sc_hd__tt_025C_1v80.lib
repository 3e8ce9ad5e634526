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
