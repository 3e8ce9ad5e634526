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
        cell_leakage_power : 0.0002000621;
        leakage_power () {
            value : 0.0003974875;
            when : "A";
        }
        leakage_power () {
            value : 2.636779e-06;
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
            cell_rise ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.04762847, 0.07096736, 0.1161629, 0.2203061, 0.4871385, 1.079633", \
                    "0.06936145, 0.09266067, 0.1383211, 0.243189, 0.5106056, 1.103411", \
                    "0.1579599, 0.1817808, 0.2268611, 0.3316299, 0.5996322, 1.1931", \
                    "0.3092182, 0.3502335, 0.4073448, 0.5118972, 0.7794593, 1.373154", \
                    "0.7201871, 0.80577, 0.9211628, 1.095461, 1.38325, 1.975845");
            }
            cell_fall ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02136552, 0.02986424, 0.04645067, 0.08483433, 0.1833313, 0.4021038", \
                    "0.03917211, 0.04809679, 0.06486118, 0.1033793, 0.2019449, 0.4207508", \
                    "0.08215972, 0.1015986, 0.1292233, 0.1735439, 0.2720502, 0.4908518", \
                    "0.1350971, 0.1690183, 0.2164506, 0.2907613, 0.4131822, 0.6314954", \
                    "0.235089, 0.3060625, 0.4012035, 0.5449129, 0.7737329, 1.090683");
            }
            rise_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.03987447, 0.07020321, 0.1305699, 0.2716487, 0.634477, 1.440828", \
                    "0.03997589, 0.07017954, 0.1306215, 0.2716419, 0.6344813, 1.440828", \
                    "0.05037646, 0.0742823, 0.1306453, 0.2716482, 0.6345, 1.440823", \
                    "0.09057746, 0.1141607, 0.1540739, 0.2750709, 0.6345027, 1.440819", \
                    "0.1988736, 0.2392846, 0.29717, 0.3917938, 0.6658389, 1.440828");
            }
            fall_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01456129, 0.02534634, 0.04698228, 0.09748524, 0.227368, 0.516022", \
                    "0.01722399, 0.02632642, 0.04696809, 0.09755298, 0.2273635, 0.516038", \
                    "0.04036213, 0.05188518, 0.06938623, 0.1068029, 0.2274398, 0.5160549", \
                    "0.07579804, 0.09394035, 0.1204402, 0.1645698, 0.2570612, 0.5172861", \
                    "0.1764669, 0.2069215, 0.2510864, 0.3241099, 0.4518573, 0.652732");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.00600032, 0.008006288, 0.01190128, 0.02089808, 0.04395728, 0.0951648", \
                    "0.005768576, 0.007776816, 0.01172176, 0.02078688, 0.04390336, 0.0951408", \
                    "0.005646608, 0.007611248, 0.01151296, 0.02058048, 0.04375456, 0.0950544", \
                    "0.005595472, 0.007546816, 0.01142768, 0.02046016, 0.0436136, 0.0949424", \
                    "0.00554904, 0.007494496, 0.01136624, 0.02036944, 0.0434784, 0.0947664");
            }
            fall_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.0009139664, -0.002798901, -0.006621165, -0.01557181, -0.03860726, -0.08980542", \
                    "-0.001107848, -0.002928483, -0.006696026, -0.01560937, -0.03862426, -0.08981368", \
                    "-0.001333778, -0.003154286, -0.006877149, -0.01572174, -0.03867915, -0.08983937", \
                    "-0.001438179, -0.003291005, -0.00703585, -0.01586411, -0.03876862, -0.08988591", \
                    "-0.001523174, -0.003400917, -0.007181155, -0.01604774, -0.03894532, -0.09000612");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_4") {
        area : 6.256;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.0008033556;
        leakage_power () {
            value : 0.001592475;
            when : "A";
        }
        leakage_power () {
            value : 1.423608e-05;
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
            capacitance : 0.008432906;
            rise_capacitance : 0.008433;
            fall_capacitance : 0.008432812;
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
                values("0.03701128, 0.04358277, 0.05599099, 0.08358242, 0.1526773, 0.304914", \
                    "0.05887064, 0.06516073, 0.0773746, 0.1051452, 0.1749261, 0.3278192", \
                    "0.1434517, 0.1521487, 0.1664714, 0.1937639, 0.2631045, 0.4162735", \
                    "0.2812292, 0.2970687, 0.3225542, 0.3665317, 0.4433493, 0.5958928", \
                    "0.6573822, 0.6915965, 0.745599, 0.8362991, 0.9873941, 1.196341");
            }
            cell_fall ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01832522, 0.02075349, 0.02532465, 0.03555073, 0.06132925, 0.1182375", \
                    "0.03471125, 0.0379888, 0.04329351, 0.05371165, 0.07967463, 0.1366903", \
                    "0.07043368, 0.07768055, 0.08968697, 0.110669, 0.1477932, 0.2065892", \
                    "0.1126428, 0.1258119, 0.1468947, 0.1833488, 0.2464899, 0.3374975", \
                    "0.1829564, 0.2118341, 0.2571276, 0.3324578, 0.4573201, 0.6305457");
            }
            rise_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0250586, 0.03279336, 0.04829314, 0.08460545, 0.1778354, 0.3850338", \
                    "0.02519806, 0.03285123, 0.04836262, 0.08454082, 0.1778806, 0.3850312", \
                    "0.04057516, 0.04553216, 0.05651839, 0.08697756, 0.1778936, 0.3850131", \
                    "0.07506443, 0.08348581, 0.09771909, 0.1233017, 0.1917094, 0.3850406", \
                    "0.1709976, 0.1861273, 0.2108579, 0.2544894, 0.3328621, 0.4666196");
            }
            fall_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.009351096, 0.012262, 0.01797745, 0.03134244, 0.06554432, 0.141419", \
                    "0.01361131, 0.01558257, 0.02005875, 0.0318509, 0.06557112, 0.1414366", \
                    "0.03315725, 0.03725512, 0.04428029, 0.05723056, 0.08223418, 0.1453117", \
                    "0.06465654, 0.07119297, 0.08219051, 0.1017983, 0.138131, 0.1954069", \
                    "0.1572532, 0.1686966, 0.1871845, 0.2200845, 0.2800076, 0.3720946");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01889008, 0.02107088, 0.02521408, 0.03447584, 0.05773408, 0.1090432", \
                    "0.0181904, 0.02026368, 0.02433776, 0.03367056, 0.05719008, 0.108744", \
                    "0.01784416, 0.01984608, 0.0238096, 0.0329704, 0.05637184, 0.1080464", \
                    "0.01767424, 0.01965216, 0.02358288, 0.03268272, 0.05595792, 0.107504", \
                    "0.01752832, 0.01948896, 0.0233984, 0.03246432, 0.05566912, 0.107072");
            }
            fall_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.003831408, -0.005573584, -0.00925104, -0.01808723, -0.04105336, -0.09222077", \
                    "-0.004731184, -0.00640344, -0.009917504, -0.01851558, -0.04127168, -0.09232816", \
                    "-0.00547472, -0.007234832, -0.01081848, -0.01936234, -0.04186285, -0.09265859", \
                    "-0.00579208, -0.00760536, -0.01127346, -0.01993731, -0.04248442, -0.09313315", \
                    "-0.006046416, -0.007904304, -0.01163578, -0.02040941, -0.04313099, -0.09388328");
            }
            }
        }
    }
}
