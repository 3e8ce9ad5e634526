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
        cell_leakage_power : 0.001421167;
        leakage_power () {
            value : 0.002707783;
            when : "A";
        }
        leakage_power () {
            value : 0.0001345502;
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
            capacitance : 0.002433253;
            rise_capacitance : 0.0024333;
            fall_capacitance : 0.002433206;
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
                values("0.02692314, 0.03964701, 0.06393943, 0.1195293, 0.2615916, 0.5768691", \
                    "0.044245, 0.05665154, 0.08107414, 0.1370958, 0.2796283, 0.5951702", \
                    "0.0913288, 0.114884, 0.1483762, 0.2057438, 0.348323, 0.6642282", \
                    "0.1509422, 0.190446, 0.2466452, 0.3352089, 0.4877127, 0.8032076", \
                    "0.290088, 0.3585293, 0.460251, 0.6246557, 0.8936469, 1.270417");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01726185, 0.02415363, 0.03734248, 0.06764205, 0.1452227, 0.3174788", \
                    "0.02929606, 0.03835632, 0.05203029, 0.08254921, 0.1602919, 0.332614", \
                    "0.04525535, 0.06451663, 0.09222869, 0.1367563, 0.2173565, 0.3896488", \
                    "0.04920111, 0.08098261, 0.1268296, 0.200163, 0.3222345, 0.5046414", \
                    "0.01032186, 0.06717363, 0.1501492, 0.2839732, 0.5060744, 0.8197164");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02227392, 0.03924729, 0.07332227, 0.1527521, 0.3570394, 0.8109333", \
                    "0.0247703, 0.03970838, 0.07332059, 0.152836, 0.3570563, 0.8109235", \
                    "0.05282155, 0.06794639, 0.09174423, 0.1574656, 0.3570583, 0.8109444", \
                    "0.09132804, 0.1162234, 0.1512316, 0.2104041, 0.3726618, 0.8109413", \
                    "0.1757763, 0.2226937, 0.2897076, 0.3929765, 0.5650924, 0.8979406");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01148087, 0.02010327, 0.03744437, 0.0780322, 0.182397, 0.4143257", \
                    "0.01750946, 0.02385495, 0.03858435, 0.07801856, 0.1823878, 0.4143259", \
                    "0.04062992, 0.05238539, 0.06988135, 0.1001663, 0.186969, 0.4143341", \
                    "0.07343851, 0.09259512, 0.1200894, 0.1650576, 0.2454681, 0.4312884", \
                    "0.1531469, 0.1882121, 0.2382121, 0.3175261, 0.4504468, 0.6492743");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.007796772, 0.01040193, 0.01538496, 0.02680164, 0.05600322, 0.1208214", \
                    "0.00745128, 0.01000957, 0.01504008, 0.02657394, 0.05588694, 0.1207674", \
                    "0.007448112, 0.00988902, 0.01479924, 0.0262548, 0.05562252, 0.1206054", \
                    "0.007782048, 0.01013531, 0.01494, 0.0262593, 0.05548086, 0.1204362", \
                    "0.00940905, 0.01155627, 0.01611234, 0.02710908, 0.05593302, 0.1205442");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.001501423, -0.003812881, -0.008601937, -0.01990217, -0.04904237, -0.1138343", \
                    "-0.001946743, -0.004188899, -0.008858133, -0.0200429, -0.04910755, -0.113865", \
                    "-0.002132141, -0.004492879, -0.009217922, -0.020346, -0.04928705, -0.1139561", \
                    "-0.001864589, -0.00434918, -0.009220522, -0.0204881, -0.04945967, -0.1140741", \
                    "-0.000248157, -0.002997812, -0.008198792, -0.01987044, -0.04925278, -0.1140764");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_4") {
        area : 6.256;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.005685673;
        leakage_power () {
            value : 0.01083123;
            when : "A";
        }
        leakage_power () {
            value : 0.0005401114;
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
            capacitance : 0.009127361;
            rise_capacitance : 0.009127444;
            fall_capacitance : 0.009127278;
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
                values("0.02557427, 0.03909066, 0.06431221, 0.1217717, 0.2685458, 0.5942537", \
                    "0.04279348, 0.05588278, 0.0812364, 0.1391398, 0.2863642, 0.6123058", \
                    "0.08587331, 0.1121834, 0.1478641, 0.207495, 0.3548244, 0.6811397", \
                    "0.1409132, 0.1844923, 0.2442095, 0.3362695, 0.4936512, 0.8196526", \
                    "0.2722358, 0.3464503, 0.4535927, 0.6237659, 0.8994935, 1.284916");
            }
            cell_fall ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01723558, 0.0245954, 0.03841748, 0.07001075, 0.1508056, 0.3301505", \
                    "0.02838956, 0.03842935, 0.05289141, 0.08470397, 0.1656534, 0.3450647", \
                    "0.04163979, 0.06298065, 0.09244309, 0.1387951, 0.2224721, 0.4018728", \
                    "0.04200777, 0.07718479, 0.1259182, 0.2022018, 0.3278011, 0.5163926", \
                    "-0.003855621, 0.05860917, 0.1464628, 0.2853957, 0.5135726, 0.8344954");
            }
            rise_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01880227, 0.03656236, 0.07221048, 0.1552114, 0.3686511, 0.8429684", \
                    "0.02196525, 0.03723324, 0.0722324, 0.1552746, 0.3686711, 0.842972", \
                    "0.04851613, 0.06548233, 0.09112765, 0.1598841, 0.3687048, 0.842965", \
                    "0.08384757, 0.1117457, 0.1496991, 0.2125434, 0.3836374, 0.842952", \
                    "0.1620901, 0.2135504, 0.2850924, 0.3934376, 0.5736185, 0.926621");
            }
            fall_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.009718367, 0.01904535, 0.03758192, 0.08077715, 0.1917191, 0.4382275", \
                    "0.01590803, 0.02300868, 0.0387094, 0.08076158, 0.1917387, 0.4382309", \
                    "0.03763554, 0.05070648, 0.06960763, 0.10242, 0.1958183, 0.4382559", \
                    "0.06849729, 0.08982211, 0.1192743, 0.166641, 0.252745, 0.4536778", \
                    "0.1442416, 0.1829005, 0.2360861, 0.3188408, 0.4569963, 0.666792");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.02753388, 0.03815892, 0.05816844, 0.10386, 0.220662, 0.4799358", \
                    "0.02642616, 0.03671838, 0.05689746, 0.1030374, 0.2202516, 0.4797432", \
                    "0.02655648, 0.03632994, 0.05598702, 0.1018381, 0.2193048, 0.479187", \
                    "0.02808666, 0.03740472, 0.0565974, 0.1018544, 0.2187666, 0.4785894", \
                    "0.03492, 0.0432621, 0.0613485, 0.1052676, 0.2205576, 0.4790412");
            }
            fall_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("-0.008516016, -0.01755893, -0.0366457, -0.08182246, -0.1983745, -0.4575395", \
                    "-0.01018022, -0.01903385, -0.03763291, -0.08235268, -0.1986193, -0.4576577", \
                    "-0.01067438, -0.02012839, -0.03900919, -0.08350058, -0.199281, -0.4579847", \
                    "-0.009431478, -0.0194459, -0.03896662, -0.0840334, -0.1999185, -0.458403", \
                    "-0.002611438, -0.01382895, -0.03477785, -0.08153685, -0.1990676, -0.4583429");
            }
            }
        }
    }
}
