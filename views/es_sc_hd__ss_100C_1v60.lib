library ("es_sc_hd__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.6;
    }
    default_operating_conditions : "ss_100C_1v60";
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
    voltage_map ("VPWR", 1.6);
    voltage_map ("VPB", 1.6);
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
        cell_leakage_power : 0.002894585;
        leakage_power () {
            value : 0.003806286;
            when : "A";
        }
        leakage_power () {
            value : 0.001982883;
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
            capacitance : 0.002124953;
            rise_capacitance : 0.002125006;
            fall_capacitance : 0.0021249;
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
                values("0.03398145, 0.05076192, 0.08348216, 0.1592041, 0.3534718, 0.7849791", \
                    "0.0525274, 0.0695529, 0.1026611, 0.1787054, 0.3732051, 0.8048135", \
                    "0.1117975, 0.1390412, 0.1764881, 0.2527113, 0.4475759, 0.8794572", \
                    "0.1858296, 0.2350587, 0.3012378, 0.4013581, 0.5968927, 1.028941", \
                    "0.3316368, 0.4330169, 0.5685259, 0.7692149, 1.078354, 1.52836");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.03255035, 0.04759764, 0.07678432, 0.1442399, 0.3172562, 0.7015447", \
                    "0.04915775, 0.06472646, 0.09452743, 0.1624717, 0.3357845, 0.7202038", \
                    "0.1006107, 0.1267509, 0.1633166, 0.231737, 0.405601, 0.7903592", \
                    "0.1627276, 0.2080471, 0.2708641, 0.3684839, 0.5460791, 0.9309682", \
                    "0.2797717, 0.3699303, 0.493349, 0.6815321, 0.9806843, 1.40213");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0290003, 0.05184548, 0.09771308, 0.2046773, 0.4795299, 1.090357", \
                    "0.0294456, 0.05187426, 0.09772531, 0.204611, 0.479532, 1.090346", \
                    "0.05761139, 0.07373141, 0.1071401, 0.2049264, 0.4795109, 1.090347", \
                    "0.1063959, 0.131398, 0.1684043, 0.2401735, 0.4818321, 1.09035", \
                    "0.2287828, 0.2783167, 0.3439942, 0.4466201, 0.6312322, 1.122603");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02385742, 0.04286908, 0.08113501, 0.1704287, 0.4000894, 0.9104053", \
                    "0.02444922, 0.04289043, 0.08114483, 0.1704362, 0.4000838, 0.9104031", \
                    "0.0503849, 0.06609938, 0.09282017, 0.171577, 0.4000891, 0.9103987", \
                    "0.09282506, 0.1176621, 0.153427, 0.2145476, 0.4065111, 0.9104035", \
                    "0.200166, 0.2470514, 0.3104889, 0.4103863, 0.5822914, 0.964948");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.005787696, 0.007766688, 0.0116384, 0.02061632, 0.04366496, 0.0948688", \
                    "0.005591568, 0.007607568, 0.0115328, 0.02056048, 0.04364, 0.0948576", \
                    "0.00547024, 0.007443408, 0.01135888, 0.0204208, 0.0435608, 0.0948176", \
                    "0.005478576, 0.007413936, 0.01129168, 0.0203144, 0.0434632, 0.0947552", \
                    "0.005716976, 0.007590896, 0.01138976, 0.0203256, 0.04338496, 0.0946544");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.0009853104, -0.002836554, -0.00663948, -0.01557963, -0.03860993, -0.08980601", \
                    "-0.001303014, -0.003073642, -0.00678607, -0.0156554, -0.038644, -0.08982196", \
                    "-0.00156365, -0.003381024, -0.007074395, -0.01585817, -0.038751, -0.08987348", \
                    "-0.00160657, -0.003484773, -0.007242837, -0.0160562, -0.03890164, -0.08995972", \
                    "-0.001405184, -0.003359512, -0.007217547, -0.01615637, -0.03909311, -0.090132");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_4") {
        area : 6.256;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.005337859;
        leakage_power () {
            value : 0.006372002;
            when : "A";
        }
        leakage_power () {
            value : 0.004303717;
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
            capacitance : 0.007875156;
            rise_capacitance : 0.00787525;
            fall_capacitance : 0.007875063;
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
                values("0.03147313, 0.04908922, 0.08277841, 0.160554, 0.3600045, 0.8030059", \
                    "0.04981603, 0.06756073, 0.1016881, 0.179814, 0.3795007, 0.8226068", \
                    "0.1045668, 0.1352565, 0.175167, 0.2535031, 0.4535799, 0.8969598", \
                    "0.1711094, 0.2266758, 0.2973447, 0.4014193, 0.6023379, 1.045915", \
                    "0.2994067, 0.4132399, 0.5578478, 0.7660405, 1.082492, 1.543501");
            }
            cell_fall ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.03013796, 0.04584386, 0.07580086, 0.1448593, 0.321924, 0.7151908", \
                    "0.04644993, 0.0626837, 0.09333313, 0.1629048, 0.3402659, 0.7336554", \
                    "0.0936853, 0.1228257, 0.1617166, 0.2319608, 0.4098926, 0.8036271", \
                    "0.1493509, 0.2000777, 0.2669256, 0.3680871, 0.5500291, 0.943914", \
                    "0.250994, 0.352066, 0.4835478, 0.6785637, 0.9842664, 1.413926");
            }
            rise_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.023997, 0.04770112, 0.0952072, 0.2059025, 0.4903505, 1.122524", \
                    "0.02484397, 0.04777214, 0.09522631, 0.2058435, 0.4903744, 1.122514", \
                    "0.05315539, 0.07140118, 0.1051311, 0.2061657, 0.4903517, 1.12251", \
                    "0.09847542, 0.1269733, 0.1665651, 0.2417021, 0.4925026, 1.122516", \
                    "0.2118902, 0.2687148, 0.3392971, 0.4468556, 0.6403086, 1.153123");
            }
            fall_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01962118, 0.03930324, 0.07879259, 0.1708675, 0.407726, 0.9339661", \
                    "0.02051824, 0.03933082, 0.07885755, 0.170876, 0.4077325, 0.933978", \
                    "0.04604029, 0.0633859, 0.09113442, 0.1720614, 0.4077337, 0.9339595", \
                    "0.08575091, 0.1134374, 0.1513538, 0.215349, 0.4138796, 0.9339738", \
                    "0.1860187, 0.2389371, 0.3063748, 0.410201, 0.5882414, 0.9866152");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.02061792, 0.02865472, 0.04417776, 0.08009728, 0.1722944, 0.3771136", \
                    "0.0198648, 0.0280112, 0.0437632, 0.07987888, 0.1722, 0.3770704", \
                    "0.01947648, 0.02739312, 0.04308176, 0.07934528, 0.1719024, 0.3769248", \
                    "0.01958368, 0.02729472, 0.04282032, 0.07892256, 0.1715248, 0.3766848", \
                    "0.0206208, 0.02807216, 0.04324416, 0.07897776, 0.1712192, 0.3762896");
            }
            fall_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("-0.006024688, -0.01328755, -0.02845762, -0.06420438, -0.1563206, -0.3611033", \
                    "-0.007310576, -0.0142595, -0.0290396, -0.06449858, -0.1564539, -0.3611685", \
                    "-0.008209264, -0.01544494, -0.03017773, -0.06528715, -0.1568624, -0.3613634", \
                    "-0.008284896, -0.01580096, -0.03082579, -0.06606083, -0.1574411, -0.3616891", \
                    "-0.007362752, -0.01522552, -0.03068176, -0.06644384, -0.1581851, -0.3623448");
            }
            }
        }
    }
}
