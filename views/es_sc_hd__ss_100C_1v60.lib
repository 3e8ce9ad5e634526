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
        cell_leakage_power : 0.005114617;
        leakage_power () {
            value : 0.00380629;
            when : "A";
        }
        leakage_power () {
            value : 0.006422944;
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
            capacitance : 0.002386284;
            rise_capacitance : 0.002386331;
            fall_capacitance : 0.002386237;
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
                values("0.03698523, 0.05409079, 0.08703887, 0.1629162, 0.3572573, 0.7888014", \
                    "0.05492164, 0.07214285, 0.1055419, 0.1819956, 0.376787, 0.8085415", \
                    "0.1160768, 0.1421305, 0.1788889, 0.2553279, 0.4506318, 0.8828788", \
                    "0.1947476, 0.2411305, 0.3052959, 0.4040522, 0.5995585, 1.031982", \
                    "0.3611119, 0.4528002, 0.5808733, 0.7762036, 1.08211, 1.531236");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02502471, 0.03521926, 0.05493691, 0.1004324, 0.2170432, 0.476007", \
                    "0.04070931, 0.0512774, 0.0713815, 0.1171975, 0.2340027, 0.4930596", \
                    "0.0758014, 0.09798172, 0.1297393, 0.1809576, 0.2979792, 0.5572026", \
                    "0.109731, 0.1476645, 0.2015431, 0.2866058, 0.4269869, 0.6859256", \
                    "0.146644, 0.2203254, 0.3240641, 0.4855211, 0.7462471, 1.108897");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.03132868, 0.0541649, 0.1000685, 0.2069631, 0.4818084, 1.092627", \
                    "0.03146732, 0.05432311, 0.09999957, 0.2068996, 0.4817958, 1.092629", \
                    "0.05940043, 0.0748854, 0.1087656, 0.2070521, 0.4818043, 1.092625", \
                    "0.1069714, 0.1323819, 0.1692037, 0.2414735, 0.4839358, 1.092619", \
                    "0.2205013, 0.2716085, 0.3399404, 0.4451705, 0.6315079, 1.124344");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.018001, 0.03109811, 0.05746446, 0.119101, 0.2775116, 0.6295667", \
                    "0.02046184, 0.03186198, 0.0575187, 0.119117, 0.2774916, 0.6295708", \
                    "0.04694757, 0.06031213, 0.08095899, 0.1278327, 0.2775349, 0.629592", \
                    "0.08646133, 0.1075047, 0.1384653, 0.1907583, 0.3065782, 0.6300567", \
                    "0.1855484, 0.2255716, 0.2806724, 0.3682834, 0.5203202, 0.7689194");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.006340608, 0.008356688, 0.01225504, 0.02124976, 0.04430736, 0.0955152", \
                    "0.006059296, 0.008097184, 0.01206384, 0.02113968, 0.04425552, 0.0954912", \
                    "0.005935968, 0.007904608, 0.011824, 0.02091328, 0.0441088, 0.0954128", \
                    "0.005995264, 0.007913856, 0.01177872, 0.02079264, 0.0439608, 0.0953008", \
                    "0.006462736, 0.008299056, 0.01205264, 0.02093136, 0.04393296, 0.0951792");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.0009917696, -0.002841659, -0.006642299, -0.01558083, -0.03861026, -0.089806", \
                    "-0.001313933, -0.003086133, -0.006795786, -0.01566088, -0.0386464, -0.08982289", \
                    "-0.001561843, -0.00338735, -0.00708496, -0.01586789, -0.0387569, -0.08987639", \
                    "-0.001543798, -0.003441336, -0.007219853, -0.01604756, -0.03890086, -0.08996018", \
                    "-0.001059261, -0.003065002, -0.00698585, -0.01599808, -0.03900297, -0.09008407");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_4") {
        area : 6.256;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.01369026;
        leakage_power () {
            value : 0.006372002;
            when : "A";
        }
        leakage_power () {
            value : 0.02100851;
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
            capacitance : 0.008939344;
            rise_capacitance : 0.0089395;
            fall_capacitance : 0.008939187;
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
                values("0.0341273, 0.05217324, 0.08615545, 0.1641057, 0.363641, 0.8066787", \
                    "0.05190896, 0.06986258, 0.1043622, 0.1829056, 0.3828816, 0.8261257", \
                    "0.1087391, 0.138137, 0.17736, 0.2559342, 0.4564588, 0.9001883", \
                    "0.1800132, 0.2323842, 0.3010468, 0.4039074, 0.6048335, 1.048789", \
                    "0.3307437, 0.4329696, 0.569626, 0.7725559, 1.085979, 1.546226");
            }
            cell_fall ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.02382765, 0.03463111, 0.05509314, 0.1020663, 0.2223439, 0.4894041", \
                    "0.03893951, 0.0504459, 0.0713199, 0.1186351, 0.2391041, 0.5062506", \
                    "0.07012944, 0.09494913, 0.1288483, 0.1821251, 0.30285, 0.5701705", \
                    "0.0986349, 0.1412134, 0.1987099, 0.2871616, 0.4313758, 0.6984799", \
                    "0.1230553, 0.205497, 0.3162672, 0.4840809, 0.7513356, 1.121212");
            }
            rise_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.02594317, 0.04959454, 0.09706481, 0.2077479, 0.492174, 1.124329", \
                    "0.0264088, 0.04964366, 0.09703761, 0.2076767, 0.492166, 1.124336", \
                    "0.05424013, 0.07220001, 0.1064152, 0.2078493, 0.4921567, 1.124333", \
                    "0.0985729, 0.1271833, 0.1670711, 0.2426399, 0.4941511, 1.124325", \
                    "0.2023156, 0.2605805, 0.3344277, 0.4450079, 0.6402708, 1.154449");
            }
            fall_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01494922, 0.02879738, 0.05644217, 0.1208858, 0.2864411, 0.654362", \
                    "0.01811579, 0.02970061, 0.05645437, 0.1208725, 0.2864432, 0.654363", \
                    "0.04309508, 0.0580195, 0.08030978, 0.1295872, 0.2864679, 0.6543603", \
                    "0.08022222, 0.10378, 0.1368535, 0.192108, 0.3146935, 0.6546806", \
                    "0.1730403, 0.2182658, 0.2773033, 0.3686429, 0.5267278, 0.7897792");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.02232016, 0.03055792, 0.04620992, 0.08220528, 0.17444, 0.3792736", \
                    "0.02131376, 0.02954672, 0.04547216, 0.08179072, 0.174248, 0.3791856", \
                    "0.020976, 0.02885056, 0.04455232, 0.08092528, 0.1737024, 0.3788976", \
                    "0.0212872, 0.02892544, 0.04438704, 0.08045392, 0.173136, 0.3784864", \
                    "0.02329776, 0.03056208, 0.04553088, 0.08102336, 0.1730304, 0.3780128");
            }
            fall_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("-0.00607856, -0.01332406, -0.02847784, -0.0642151, -0.1563266, -0.3611075", \
                    "-0.007378976, -0.01433032, -0.0290905, -0.06452666, -0.1564674, -0.3611755", \
                    "-0.008196528, -0.01547541, -0.03022723, -0.06533038, -0.1568878, -0.3613761", \
                    "-0.0080068, -0.01561563, -0.03072978, -0.06602832, -0.1574375, -0.3616894", \
                    "-0.005894624, -0.0139969, -0.02973026, -0.06580216, -0.1578206, -0.3621464");
            }
            }
        }
    }
}
