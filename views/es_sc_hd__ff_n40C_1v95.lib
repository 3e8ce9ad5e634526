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
        cell_leakage_power : 0.004723189;
        leakage_power () {
            value : 0.009443838;
            when : "A";
        }
        leakage_power () {
            value : 2.540415e-06;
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
            capacitance : 0.002469059;
            rise_capacitance : 0.002469041;
            fall_capacitance : 0.002469077;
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
                values("0.02282551, 0.03431605, 0.05617785, 0.1059832, 0.2329547, 0.5145697", \
                    "0.03801913, 0.04947298, 0.07108739, 0.1211113, 0.2485613, 0.5305034", \
                    "0.07323547, 0.09531959, 0.127739, 0.1821767, 0.3089354, 0.5909436", \
                    "0.1214589, 0.1539229, 0.2038, 0.2873081, 0.4332022, 0.7136377", \
                    "0.2524646, 0.3002341, 0.3768183, 0.5133885, 0.7589734, 1.124677");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01251051, 0.0174155, 0.02676775, 0.04820204, 0.1030395, 0.2247697", \
                    "0.01954211, 0.02761861, 0.03936823, 0.06097238, 0.1158566, 0.2376204", \
                    "0.0196185, 0.03569123, 0.05945741, 0.09839057, 0.1651344, 0.2863527", \
                    "0.00116226, 0.0259132, 0.06280984, 0.1243196, 0.2301129, 0.3849004", \
                    "-0.09185226, -0.05097802, 0.01051216, 0.1139895, 0.2957066, 0.5640958");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0189753, 0.03412472, 0.06462896, 0.1356984, 0.3184683, 0.7245759", \
                    "0.023862, 0.03609064, 0.06466137, 0.1357625, 0.3184528, 0.7245674", \
                    "0.04929278, 0.06538947, 0.09006645, 0.1456087, 0.3184908, 0.7245725", \
                    "0.08131986, 0.1064312, 0.1439135, 0.2059628, 0.3468547, 0.7251514", \
                    "0.1652042, 0.2000051, 0.2598815, 0.3656832, 0.547841, 0.8528657");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.007798551, 0.01399433, 0.02633382, 0.05520554, 0.1294732, 0.2944605", \
                    "0.01547524, 0.02116826, 0.0304538, 0.05594714, 0.1294659, 0.2944806", \
                    "0.03566978, 0.04636341, 0.06229877, 0.08897467, 0.1449289, 0.2951849", \
                    "0.06456035, 0.08072204, 0.1054712, 0.1465684, 0.2184025, 0.3406864", \
                    "0.1460668, 0.1704436, 0.209051, 0.2766857, 0.3979002, 0.5778967");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.00885495, 0.01195165, 0.01785654, 0.03130413, 0.06560502, 0.1416909", \
                    "0.008553675, 0.01151028, 0.0173862, 0.03094045, 0.06539969, 0.1415895", \
                    "0.008914113, 0.01169025, 0.01735168, 0.03068325, 0.06507325, 0.1413457", \
                    "0.01017801, 0.01273555, 0.01815977, 0.03119571, 0.06521541, 0.1412677", \
                    "0.01560688, 0.0175541, 0.02226081, 0.03445318, 0.0674661, 0.1425431");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.002005946, -0.004701405, -0.01030515, -0.02355563, -0.05774854, -0.1337865", \
                    "-0.002508365, -0.005162777, -0.01064251, -0.02375065, -0.05784134, -0.1338306", \
                    "-0.002461799, -0.005327102, -0.01095654, -0.02407687, -0.05805769, -0.1339459", \
                    "-0.001333866, -0.004539559, -0.01051815, -0.02396526, -0.05812938, -0.1340306", \
                    "0.00415114, 0.000214734, -0.006819637, -0.02155249, -0.0568733, -0.1334598");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_4") {
        area : 6.256;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.01889984;
        leakage_power () {
            value : 0.03778363;
            when : "A";
        }
        leakage_power () {
            value : 1.605464e-05;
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
            capacitance : 0.00927041;
            rise_capacitance : 0.009270564;
            fall_capacitance : 0.009270256;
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
                values("0.0220284, 0.03415128, 0.05683989, 0.1083101, 0.2394721, 0.5304028", \
                    "0.03675491, 0.04926418, 0.07166037, 0.1233653, 0.2549789, 0.5461838", \
                    "0.06946818, 0.09348047, 0.1277577, 0.1842596, 0.3152655, 0.6065885", \
                    "0.115535, 0.1503425, 0.2026753, 0.2891629, 0.4391494, 0.729046", \
                    "0.2435903, 0.2942661, 0.3739504, 0.51457, 0.7661325, 1.139916");
            }
            cell_fall ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01315045, 0.01846126, 0.02839525, 0.05105296, 0.1089417, 0.2374077", \
                    "0.01949377, 0.02835393, 0.04081894, 0.06362407, 0.1215561, 0.2500541", \
                    "0.01805606, 0.03566068, 0.06085711, 0.101461, 0.1705758, 0.298562", \
                    "-0.00216162, 0.02486046, 0.0639496, 0.1280826, 0.2374493, 0.3971513", \
                    "-0.09824169, -0.05388413, 0.01105668, 0.1186831, 0.3063892, 0.5827676");
            }
            rise_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01607832, 0.03198926, 0.06390003, 0.1382385, 0.329359, 0.7539362", \
                    "0.02177139, 0.03425606, 0.06398694, 0.1382861, 0.329354, 0.7539312", \
                    "0.04512032, 0.06304304, 0.08951617, 0.147965, 0.329379, 0.7539329", \
                    "0.07512119, 0.1022928, 0.1422016, 0.2078138, 0.3567776, 0.7542686", \
                    "0.1579079, 0.1941775, 0.2563992, 0.3663372, 0.5557843, 0.8780769");
            }
            fall_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.006959628, 0.01365189, 0.0271044, 0.05849095, 0.1390809, 0.3181427", \
                    "0.01426216, 0.02063102, 0.03104985, 0.05905811, 0.1390863, 0.3181207", \
                    "0.03332213, 0.04519236, 0.06228199, 0.09111059, 0.1533855, 0.3185693", \
                    "0.06136306, 0.0790062, 0.1052225, 0.1485059, 0.2250805, 0.361194", \
                    "0.1418991, 0.1679731, 0.2086053, 0.2791395, 0.4052115, 0.5944983");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.03145799, 0.04402476, 0.06771141, 0.1215064, 0.258689, 0.5630196", \
                    "0.03062728, 0.04248348, 0.06603714, 0.1202565, 0.2580143, 0.5626939", \
                    "0.03227796, 0.04331847, 0.06594666, 0.1193147, 0.256891, 0.5619237", \
                    "0.03767712, 0.04764006, 0.06921232, 0.1213134, 0.2574565, 0.5617345", \
                    "0.05993325, 0.06719934, 0.08564595, 0.1342166, 0.2662569, 0.5667168");
            }
            fall_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("-0.01070152, -0.02127692, -0.04361666, -0.09659346, -0.2333568, -0.537506", \
                    "-0.01248731, -0.02302423, -0.04488021, -0.09730711, -0.233693, -0.5376673", \
                    "-0.01194231, -0.02350945, -0.04604022, -0.09850766, -0.2344558, -0.5380508", \
                    "-0.007048021, -0.02016179, -0.04422385, -0.09803311, -0.23467, -0.5382928", \
                    "0.01522757, -0.000901953, -0.02936203, -0.08846801, -0.2297143, -0.5359528");
            }
            }
        }
    }
}
