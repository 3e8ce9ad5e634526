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
