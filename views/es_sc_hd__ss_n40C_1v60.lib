library ("es_sc_hd__ss_n40C_1v60") {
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
    nom_voltage : 1.6;
    operating_conditions ("ss_n40C_1v60") {
        process : 1;
        temperature : -40;
        voltage : 1.6;
    }
    default_operating_conditions : "ss_n40C_1v60";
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
        cell_leakage_power : 0.0001975551;
        leakage_power () {
            value : 0.0003949757;
            when : "A";
        }
        leakage_power () {
            value : 1.346145e-07;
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
            capacitance : 0.002259909;
            rise_capacitance : 0.002259744;
            fall_capacitance : 0.002260075;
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
                values("0.0476284, 0.0709673, 0.1161627, 0.2203061, 0.4871385, 1.079633", \
                    "0.06935777, 0.09266151, 0.1383213, 0.243189, 0.5106055, 1.103411", \
                    "0.1579595, 0.1817805, 0.2268608, 0.3316296, 0.599632, 1.193099", \
                    "0.3092169, 0.3502329, 0.4073447, 0.5118968, 0.7794589, 1.373154", \
                    "0.720186, 0.8057652, 0.9211643, 1.095463, 1.383253, 1.975845");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02136552, 0.02986424, 0.04645067, 0.08483433, 0.1833313, 0.4021038", \
                    "0.03917211, 0.04809679, 0.06486118, 0.1033793, 0.2019449, 0.4207508", \
                    "0.08215972, 0.1015986, 0.1292233, 0.1735439, 0.2720502, 0.4908518", \
                    "0.1350971, 0.1690183, 0.2164506, 0.2907613, 0.4131822, 0.6314954", \
                    "0.235089, 0.3060625, 0.4012035, 0.5449129, 0.7737329, 1.090683");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.03987579, 0.07019929, 0.1305679, 0.2716487, 0.634477, 1.440825", \
                    "0.03996761, 0.07018479, 0.1306216, 0.271642, 0.6344803, 1.440829", \
                    "0.05037637, 0.07428165, 0.1306451, 0.2716492, 0.6345004, 1.440819", \
                    "0.09057891, 0.1141563, 0.1540771, 0.2750691, 0.6345033, 1.440826", \
                    "0.1988755, 0.2393087, 0.2971791, 0.391767, 0.665822, 1.440828");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01456129, 0.02534634, 0.04698228, 0.09748524, 0.227368, 0.516022", \
                    "0.01722399, 0.02632642, 0.04696809, 0.09755298, 0.2273635, 0.516038", \
                    "0.04036213, 0.05188518, 0.06938623, 0.1068029, 0.2274398, 0.5160549", \
                    "0.07579804, 0.09394035, 0.1204402, 0.1645698, 0.2570612, 0.517286", \
                    "0.1764669, 0.2069215, 0.2510864, 0.3241099, 0.4518573, 0.6527321");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.00600032, 0.008006288, 0.01190128, 0.02089808, 0.04395728, 0.0951648", \
                    "0.005768576, 0.007776816, 0.01172176, 0.02078688, 0.04390336, 0.0951408", \
                    "0.005646608, 0.007611248, 0.01151296, 0.02058048, 0.04375456, 0.0950544", \
                    "0.005595456, 0.007546816, 0.01142768, 0.02046016, 0.0436136, 0.0949424", \
                    "0.005549024, 0.007494512, 0.01136624, 0.02036944, 0.0434784, 0.0947664");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.0009139664, -0.002798901, -0.006621165, -0.01557181, -0.03860726, -0.08980542", \
                    "-0.001107848, -0.002928483, -0.006696026, -0.01560937, -0.03862426, -0.08981368", \
                    "-0.001333778, -0.003154286, -0.006877149, -0.01572174, -0.03867915, -0.08983937", \
                    "-0.001438189, -0.003291014, -0.007035861, -0.01586412, -0.03876863, -0.08988592", \
                    "-0.001523424, -0.003400904, -0.007181154, -0.01604775, -0.03894533, -0.09000612");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_4") {
        area : 6.256;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.0007953498;
        leakage_power () {
            value : 0.001582306;
            when : "A";
        }
        leakage_power () {
            value : 8.393682e-06;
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
            capacitance : 0.00843325;
            rise_capacitance : 0.008433062;
            fall_capacitance : 0.008433437;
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
                values("0.04358042, 0.06795196, 0.1144316, 0.2212588, 0.4948605, 1.102384", \
                    "0.06515253, 0.08936547, 0.1363412, 0.243894, 0.5180697, 1.125872", \
                    "0.1521269, 0.1782652, 0.2246296, 0.3321347, 0.6069351, 1.215388", \
                    "0.2970913, 0.3432485, 0.4043448, 0.5119981, 0.7864315, 1.395164", \
                    "0.6915901, 0.7887, 0.9123342, 1.093569, 1.389012, 1.996738");
            }
            cell_fall ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.02075484, 0.02974379, 0.04704616, 0.08695787, 0.1892752, 0.4164928", \
                    "0.03795849, 0.04781902, 0.06531299, 0.1053676, 0.207761, 0.4350071", \
                    "0.07771591, 0.09950172, 0.1290481, 0.1752997, 0.2776552, 0.5049087", \
                    "0.1257312, 0.1640425, 0.2147822, 0.292291, 0.4183769, 0.6451352", \
                    "0.2118511, 0.2929678, 0.3953108, 0.5452103, 0.7804798, 1.104791");
            }
            rise_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.03288772, 0.06384332, 0.1260229, 0.2710542, 0.6440351, 1.472941", \
                    "0.03276435, 0.06396118, 0.1261327, 0.2710626, 0.6440427, 1.472937", \
                    "0.04556775, 0.06898396, 0.1262078, 0.2710555, 0.6440573, 1.472932", \
                    "0.08372446, 0.1097248, 0.1509116, 0.2746366, 0.6440614, 1.47294", \
                    "0.1861383, 0.2312623, 0.2930738, 0.3921482, 0.6747141, 1.472932");
            }
            fall_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01224903, 0.02371032, 0.04658858, 0.09971727, 0.2362254, 0.5395205", \
                    "0.01557541, 0.02493818, 0.04655414, 0.09972662, 0.2362161, 0.5395424", \
                    "0.03738191, 0.05021502, 0.0692373, 0.1088833, 0.2363073, 0.5395438", \
                    "0.07129907, 0.09129575, 0.1196501, 0.166309, 0.2648282, 0.540423", \
                    "0.1687089, 0.2025471, 0.2494426, 0.3256121, 0.4585178, 0.6716793");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.02107088, 0.02922272, 0.04485056, 0.08084144, 0.17308, 0.377912", \
                    "0.020264, 0.02835808, 0.04418112, 0.08043936, 0.172888, 0.3778224", \
                    "0.01983312, 0.02773536, 0.04337792, 0.07966016, 0.1723536, 0.3775264", \
                    "0.01967456, 0.02749344, 0.04303488, 0.07917408, 0.1718016, 0.377104", \
                    "0.01949216, 0.0272904, 0.04278784, 0.07880992, 0.1712544, 0.3763824");
            }
            fall_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("-0.005572592, -0.01301744, -0.02827926, -0.06407178, -0.1562096, -0.3610008", \
                    "-0.006403568, -0.01355939, -0.02857957, -0.06422006, -0.1562785, -0.3610369", \
                    "-0.007234768, -0.01445598, -0.02930106, -0.0646583, -0.1564893, -0.3611352", \
                    "-0.007603744, -0.01497336, -0.02992488, -0.06521642, -0.1568334, -0.3613122", \
                    "-0.007900848, -0.01538736, -0.03049032, -0.06594322, -0.1575244, -0.361774");
            }
            }
        }
    }
}
