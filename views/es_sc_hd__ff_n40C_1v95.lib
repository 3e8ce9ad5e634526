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
        cell_leakage_power : 0.004726928;
        leakage_power () {
            value : 0.009447598;
            when : "A";
        }
        leakage_power () {
            value : 6.258014e-06;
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
            capacitance : 0.002469054;
            rise_capacitance : 0.002469041;
            fall_capacitance : 0.002469067;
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
                values("0.02282759, 0.03431464, 0.05617583, 0.1059821, 0.232954, 0.5145682", \
                    "0.03802435, 0.0494708, 0.07108615, 0.1211103, 0.2485594, 0.5305032", \
                    "0.07323269, 0.09532164, 0.1277394, 0.1821799, 0.3089347, 0.5909405", \
                    "0.1214494, 0.1539183, 0.2037987, 0.2873044, 0.4332001, 0.7136443", \
                    "0.2524604, 0.3002129, 0.376824, 0.5133921, 0.7589697, 1.124681");
            }
            cell_fall ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01251051, 0.0174155, 0.02676775, 0.04820204, 0.1030395, 0.2247695", \
                    "0.01954211, 0.02761861, 0.03936823, 0.06097238, 0.1158566, 0.2376186", \
                    "0.01961829, 0.03569055, 0.0594577, 0.09839362, 0.1651341, 0.2863539", \
                    "0.001147725, 0.02587885, 0.06280682, 0.1243276, 0.2300945, 0.3849098", \
                    "-0.09185751, -0.050971, 0.01051685, 0.1139854, 0.2957114, 0.5640977");
            }
            rise_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01897524, 0.03412683, 0.0646109, 0.1356964, 0.3184599, 0.7245704", \
                    "0.02385427, 0.03609084, 0.06465707, 0.1357646, 0.318476, 0.7245696", \
                    "0.04928845, 0.06542758, 0.09006843, 0.1456248, 0.318494, 0.7245739", \
                    "0.0813022, 0.1064161, 0.1438743, 0.2059744, 0.3469183, 0.7251728", \
                    "0.165233, 0.2001135, 0.2597941, 0.3656867, 0.5478769, 0.8528819");
            }
            fall_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.007798551, 0.01399433, 0.02633382, 0.05520554, 0.129473, 0.2944513", \
                    "0.01547524, 0.02116826, 0.0304538, 0.05594715, 0.1294609, 0.2944807", \
                    "0.03564777, 0.04635749, 0.06228528, 0.08895822, 0.1448449, 0.295187", \
                    "0.06448693, 0.08079322, 0.1054255, 0.1465469, 0.2183842, 0.3406987", \
                    "0.1460465, 0.1704654, 0.2090644, 0.2766769, 0.3979169, 0.5779154");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.008855165, 0.01195163, 0.01785635, 0.03130394, 0.06560502, 0.1416909", \
                    "0.008553714, 0.0115104, 0.0173862, 0.03094045, 0.06539988, 0.1415895", \
                    "0.008914191, 0.01169023, 0.01735188, 0.03068345, 0.06507345, 0.1413457", \
                    "0.01017783, 0.01273689, 0.01815723, 0.03119435, 0.06521541, 0.1412677", \
                    "0.01560682, 0.0175539, 0.02226081, 0.03445318, 0.0674659, 0.1425431");
            }
            fall_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.002005946, -0.004701405, -0.01030515, -0.02355563, -0.05774854, -0.1337865", \
                    "-0.002508365, -0.005162777, -0.01064251, -0.02375065, -0.05784134, -0.1338306", \
                    "-0.002461828, -0.005327143, -0.01095658, -0.02407692, -0.05805773, -0.1339459", \
                    "-0.001333798, -0.004539469, -0.0105181, -0.02396533, -0.05812937, -0.1340306", \
                    "0.004151296, 0.0002147535, -0.006819676, -0.02155249, -0.05687327, -0.1334599");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_4") {
        area : 6.256;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.01891823;
        leakage_power () {
            value : 0.03779896;
            when : "A";
        }
        leakage_power () {
            value : 3.750519e-05;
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
            capacitance : 0.009270436;
            rise_capacitance : 0.009270667;
            fall_capacitance : 0.009270205;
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
                values("0.01876391, 0.0220422, 0.02822171, 0.04183742, 0.07531953, 0.1484463", \
                    "0.03263605, 0.0367586, 0.04357644, 0.05674381, 0.0901949, 0.1636984", \
                    "0.06184168, 0.06943906, 0.08244443, 0.1062515, 0.150226, 0.2242095", \
                    "0.1050196, 0.1155558, 0.1341139, 0.1696251, 0.2373732, 0.3416894", \
                    "0.228697, 0.2435885, 0.270353, 0.3231002, 0.429279, 0.6028808");
            }
            cell_fall ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01167626, 0.01315295, 0.01587776, 0.0218202, 0.03652069, 0.06876301", \
                    "0.01660564, 0.01949968, 0.02431027, 0.03300525, 0.04907966, 0.08135082", \
                    "0.01242335, 0.01805391, 0.02757177, 0.04507003, 0.0772268, 0.1258952", \
                    "-0.01075956, -0.002139769, 0.01244438, 0.03935066, 0.08970257, 0.1668566", \
                    "-0.1120212, -0.09823419, -0.07441887, -0.02983574, 0.05407297, 0.1847301");
            }
            rise_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01208744, 0.01606507, 0.02403921, 0.0426529, 0.09045121, 0.1966344", \
                    "0.01917796, 0.02175347, 0.02762572, 0.04369203, 0.0904473, 0.1966384", \
                    "0.03923049, 0.04495584, 0.05466579, 0.07272092, 0.1087434, 0.2005276", \
                    "0.06715634, 0.07508882, 0.08950272, 0.1171386, 0.1682155, 0.2505653", \
                    "0.1483494, 0.1579025, 0.1765716, 0.2163204, 0.3001859, 0.433174");
            }
            fall_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0053538, 0.006954834, 0.01029529, 0.01812024, 0.03833028, 0.08311827", \
                    "0.01227266, 0.0142243, 0.0176036, 0.02417375, 0.04055305, 0.08312616", \
                    "0.02947357, 0.03325171, 0.03969364, 0.05152741, 0.07364644, 0.1097421", \
                    "0.05594784, 0.06134142, 0.07078678, 0.08865344, 0.1225533, 0.1750034", \
                    "0.1346256, 0.1419688, 0.1555957, 0.1827183, 0.23645, 0.3233185");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02812368, 0.03145779, 0.03785749, 0.05203711, 0.08702245, 0.1634841", \
                    "0.02766699, 0.03062826, 0.03655957, 0.05036246, 0.08549502, 0.1624838", \
                    "0.02962069, 0.03227933, 0.03774947, 0.05081914, 0.08496404, 0.1613703", \
                    "0.03544028, 0.03765859, 0.04251137, 0.05468697, 0.08767278, 0.1627373", \
                    "0.05857371, 0.0599315, 0.06327653, 0.07298187, 0.1025236, 0.1740083");
            }
            fall_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.00828516, -0.01070562, -0.01587647, -0.02864885, -0.06248911, -0.1383567", \
                    "-0.009899799, -0.01248794, -0.01771431, -0.030221, -0.0634833, -0.1388856", \
                    "-0.008914113, -0.01194272, -0.01779047, -0.03105313, -0.06474868, -0.1399304", \
                    "-0.003472423, -0.007047164, -0.01377806, -0.02836328, -0.06360264, -0.1398491", \
                    "0.01964742, 0.01522761, 0.006915714, -0.0107891, -0.05118982, -0.1323766");
            }
            }
        }
    }
}
