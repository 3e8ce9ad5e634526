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
    lu_table_template ("constraint_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1("0.05, 0.2, 1.5");
        index_2("0.05, 0.2, 1.5");
    }
    lu_table_template ("pulse_3") {
        variable_1 : related_pin_transition;
        index_1("0.05, 0.2, 1.5");
    }
    power_lut_template ("power_pin") {
        variable_1 : input_transition_time;
        index_1("0.01, 0.05, 0.2, 0.5, 1.5");
    }
    cell ("es_sc_hd__lat_p_1") {
        area : 12.512;
        cell_footprint : "es_sc_hd__lat_p";
        cell_leakage_power : 0.01327695;
        leakage_power () {
            value : 0.01639078;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 0.01232328;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.01412937;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.01413518;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.01140893;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.01127416;
            when : "!D&!GATE&!Q";
        }
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "GATE";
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
        pin ("D") {
            direction : input;
            clock : false;
            capacitance : 0.001944531;
            rise_capacitance : 0.001951875;
            fall_capacitance : 0.001937187;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.002225008, -0.002245408, -0.002269344, -0.002281712, -0.002282176");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.002475888, 0.002476496, 0.002474832, 0.002482128, 0.002493296");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.2162559, 0.2718269, 0.635331", \
                    "0.2787404, 0.3334469, 0.6757377", \
                    "1.151823, 1.161137, 1.249453");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.2677899, 0.3228607, 0.6769151", \
                    "0.1912674, 0.2475891, 0.601918", \
                    "0.0407923, 0.08602061, 0.3113163");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.1717206, -0.2297854, -0.5781415", \
                    "-0.2317061, -0.2889508, -0.615328", \
                    "-0.5945286, -0.6402074, -0.9116909");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.1959919, -0.2534022, -0.6013672", \
                    "-0.1324795, -0.1906574, -0.5347618", \
                    "0.1204632, 0.06229954, -0.224235");
            }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.003142475;
            rise_capacitance : 0.003142369;
            fall_capacitance : 0.003142581;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.0003275072, -0.000403424, -0.000538168, -0.0006032208, -0.000569576");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.007361728, 0.007237328, 0.007127712, 0.007093104, 0.007131056");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                violation_delay_degrade_pct : 10;
            rise_constraint ("pulse_3") {
                index_1("0.05, 0.2, 1.5");
                values("0.3003048, 0.3203337, 0.9457672");
            }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.07;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.2172264, 0.2378579, 0.2758948, 0.3594193, 0.5685286, 1.030039", \
                    "0.2335218, 0.2541573, 0.2922097, 0.3757506, 0.5848668, 1.046452", \
                    "0.2911932, 0.3117777, 0.3497889, 0.4332824, 0.6424501, 1.104028", \
                    "0.3993509, 0.4202369, 0.4584919, 0.5420551, 0.7512876, 1.213067", \
                    "0.659932, 0.6829831, 0.7236858, 0.8093345, 1.019374, 1.481535");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.339415, 0.3573814, 0.3878627, 0.4464879, 0.5732074, 0.8325328", \
                    "0.3572928, 0.3753207, 0.4058287, 0.4644329, 0.5911703, 0.8504977", \
                    "0.4123731, 0.4303961, 0.4608468, 0.5194679, 0.6462058, 0.9055433", \
                    "0.5087656, 0.526799, 0.5572342, 0.6159102, 0.7427436, 1.002145", \
                    "0.762173, 0.7822119, 0.8156504, 0.8785355, 1.01, 1.272217");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.08036475, 0.102777, 0.1482737, 0.2580699, 0.547598, 1.195915", \
                    "0.0803783, 0.1027762, 0.1482511, 0.2580987, 0.5476588, 1.195735", \
                    "0.08061101, 0.1030905, 0.1483975, 0.2581718, 0.5475624, 1.195545", \
                    "0.0830272, 0.1050094, 0.1496342, 0.2586295, 0.548399, 1.195778", \
                    "0.09576072, 0.1166112, 0.1597635, 0.2649983, 0.5502813, 1.19686");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.07495801, 0.08858904, 0.1135863, 0.1701515, 0.3150414, 0.6506946", \
                    "0.07488418, 0.08820507, 0.1135766, 0.1700437, 0.315068, 0.6506446", \
                    "0.07466988, 0.08825474, 0.1137715, 0.1702186, 0.3150982, 0.650585", \
                    "0.07530286, 0.08881236, 0.1140723, 0.1705307, 0.315084, 0.6512357", \
                    "0.08740073, 0.1010327, 0.1261983, 0.1820253, 0.3240352, 0.6560544");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1961727, 0.2170062, 0.2552276, 0.3387407, 0.5475531, 1.008853", \
                    "0.2123791, 0.2331962, 0.2714728, 0.3550804, 0.5639521, 1.025211", \
                    "0.2742717, 0.2949885, 0.333114, 0.4167553, 0.6259522, 1.087378", \
                    "0.3896985, 0.4107858, 0.449324, 0.5330366, 0.7423464, 1.204118", \
                    "0.6354236, 0.6590664, 0.7000675, 0.7856282, 0.9958593, 1.458668");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3614415, 0.3794864, 0.4099085, 0.4685179, 0.5953719, 0.8548705", \
                    "0.378611, 0.3965969, 0.4271214, 0.4857846, 0.6126579, 0.8721784", \
                    "0.440597, 0.4586616, 0.4892207, 0.5479404, 0.6748498, 0.9343917", \
                    "0.5300816, 0.5481489, 0.5787126, 0.6374104, 0.7642588, 1.023777", \
                    "0.7122155, 0.7302648, 0.7607935, 0.8194937, 0.9465907, 1.206821");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.08208759, 0.1040067, 0.1492744, 0.2589616, 0.5484347, 1.196424", \
                    "0.08199957, 0.1041586, 0.149341, 0.258948, 0.5484396, 1.196378", \
                    "0.08211734, 0.1042507, 0.1494316, 0.2591647, 0.5486906, 1.196704", \
                    "0.08558724, 0.1071659, 0.1514825, 0.2597998, 0.5488902, 1.196572", \
                    "0.1044383, 0.1225784, 0.1631506, 0.2669612, 0.5522278, 1.198103");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.07518375, 0.0882198, 0.1136736, 0.1700221, 0.3151432, 0.6509445", \
                    "0.07464334, 0.08826986, 0.1134863, 0.170028, 0.3151478, 0.6509328", \
                    "0.07459413, 0.08801792, 0.1136606, 0.1700095, 0.3151812, 0.6510216", \
                    "0.07447396, 0.0880032, 0.1134765, 0.1700078, 0.3152177, 0.6510521", \
                    "0.07424173, 0.08798658, 0.1133825, 0.1702654, 0.3162726, 0.6528906");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.009196528, 0.01117392, 0.01509904, 0.0241712, 0.04730656, 0.098528", \
                    "0.009039072, 0.01101683, 0.01494304, 0.02401728, 0.0471536, 0.0983744", \
                    "0.008894624, 0.01086931, 0.01478944, 0.02385856, 0.04699728, 0.098224", \
                    "0.00876288, 0.01072837, 0.0146376, 0.02369952, 0.04684192, 0.0980848", \
                    "0.008662864, 0.01061266, 0.0145016, 0.02353888, 0.04667088, 0.09792");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01327339, 0.01142754, 0.00770152, -0.001104464, -0.02399838, -0.07508066", \
                    "0.01321789, 0.01137142, 0.007645712, -0.001159584, -0.02405293, -0.0751343", \
                    "0.01314238, 0.01129459, 0.007566384, -0.00124032, -0.02413099, -0.0752051", \
                    "0.01307133, 0.01121541, 0.007477872, -0.001332352, -0.02421307, -0.0752643", \
                    "0.01300936, 0.01113437, 0.007372112, -0.00145832, -0.02432894, -0.0753141");
            }
            }
            internal_power () {
                related_pin : "GATE";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01042667, 0.01241931, 0.01636048, 0.02542496, 0.048524, 0.0996992", \
                    "0.01029302, 0.01228608, 0.01623104, 0.02530656, 0.04841152, 0.0995808", \
                    "0.00993136, 0.01190595, 0.01582928, 0.02490496, 0.0480464, 0.0992368", \
                    "0.009648688, 0.01160726, 0.01551184, 0.0245768, 0.04774128, 0.0989712", \
                    "0.009574144, 0.01150869, 0.01538144, 0.02441024, 0.04755248, 0.0987936");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01024086, 0.008390064, 0.00466136, -0.00413392, -0.02699128, -0.07806933", \
                    "0.01012501, 0.00827592, 0.00454864, -0.004247776, -0.02710632, -0.07818274", \
                    "0.00985448, 0.00800704, 0.00428192, -0.0045152, -0.02737939, -0.07845619", \
                    "0.009680496, 0.007836128, 0.004113344, -0.00468696, -0.0275655, -0.07865355", \
                    "0.009595328, 0.007748016, 0.004017552, -0.004794912, -0.02768957, -0.07879555");
            }
            }
        }
    }
    cell ("es_sc_hd__lat_n_1") {
        area : 12.512;
        cell_footprint : "es_sc_hd__lat_n";
        cell_leakage_power : 0.01351809;
        leakage_power () {
            value : 0.01565906;
            when : "D&!GATE_N&Q";
        }
        leakage_power () {
            value : 0.01159172;
            when : "!D&!GATE_N&!Q";
        }
        leakage_power () {
            value : 0.01485867;
            when : "D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.01486397;
            when : "!D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.01213432;
            when : "D&GATE_N&!Q";
        }
        leakage_power () {
            value : 0.0120008;
            when : "!D&GATE_N&!Q";
        }
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "!GATE_N";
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
        pin ("D") {
            direction : input;
            clock : false;
            capacitance : 0.001883987;
            rise_capacitance : 0.001893519;
            fall_capacitance : 0.001874456;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.002190304, -0.002216976, -0.00225832, -0.002268112, -0.002262432");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.002524128, 0.002524, 0.00252528, 0.002526, 0.00252616");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : setup_rising;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.1764605, 0.2285784, 0.592417", \
                    "0.1212139, 0.1745495, 0.5324462", \
                    "0.05848118, 0.1030353, 0.3791956");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.3601375, 0.4174082, 0.772333", \
                    "0.4217585, 0.4765636, 0.8188153", \
                    "1.323144, 1.367721, 1.601443");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : hold_rising;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.1096869, -0.1654832, -0.5210707", \
                    "-0.07006967, -0.1277028, -0.4649425", \
                    "0.03268558, -0.01836598, -0.3072783");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.2996685, -0.357887, -0.7027574", \
                    "-0.3587455, -0.4162652, -0.7552893", \
                    "-0.9097135, -0.9644848, -1.251614");
            }
            }
        }
        pin ("GATE_N") {
            direction : input;
            clock : true;
            capacitance : 0.003135819;
            rise_capacitance : 0.003115087;
            fall_capacitance : 0.00315655;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("3.57784e-05, -3.893408e-05, -0.0001740272, -0.000244024, -0.0002374048");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.006942112, 0.006815824, 0.006708112, 0.00667936, 0.006706976");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : min_pulse_width;
                violation_delay_degrade_pct : 10;
            fall_constraint ("pulse_3") {
                index_1("0.05, 0.2, 1.5");
                values("0.3184274, 0.4467716, 1.44757");
            }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            max_capacitance : 0.07;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.2236722, 0.2443931, 0.2825485, 0.3662264, 0.5754464, 1.037205", \
                    "0.2398181, 0.2605489, 0.2987223, 0.3824111, 0.5916526, 1.053345", \
                    "0.2952599, 0.3159594, 0.3540813, 0.4377417, 0.6470213, 1.108787", \
                    "0.4013252, 0.422318, 0.4606714, 0.5443914, 0.7537448, 1.215689", \
                    "0.6606033, 0.6837217, 0.7245321, 0.810323, 1.020517, 1.482906");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3360297, 0.3539614, 0.3843957, 0.4429166, 0.5695307, 0.8289062", \
                    "0.3540456, 0.3720669, 0.4024786, 0.461005, 0.587635, 0.8469996", \
                    "0.4098191, 0.4278156, 0.4582111, 0.5167299, 0.6433628, 0.9027463", \
                    "0.5067423, 0.5247182, 0.5550967, 0.6136776, 0.7404177, 0.999868", \
                    "0.7604189, 0.7805073, 0.8138546, 0.8766717, 1.008059, 1.270322");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.08074319, 0.1030642, 0.1485468, 0.2582696, 0.5477929, 1.195928", \
                    "0.08068979, 0.1031463, 0.1486328, 0.258329, 0.5478588, 1.196175", \
                    "0.08069258, 0.1034047, 0.1486671, 0.2583545, 0.5480012, 1.196185", \
                    "0.08305888, 0.1054551, 0.1499756, 0.2588204, 0.547935, 1.196164", \
                    "0.09552943, 0.1176616, 0.1596359, 0.2655374, 0.5511428, 1.196748");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.07443566, 0.08811848, 0.1134315, 0.1698228, 0.3147932, 0.6508222", \
                    "0.07496073, 0.08833974, 0.1133936, 0.1698222, 0.3148669, 0.650753", \
                    "0.07448809, 0.08784893, 0.1135584, 0.1699273, 0.314887, 0.6507255", \
                    "0.07512768, 0.08860887, 0.11379, 0.170243, 0.3149015, 0.6513733", \
                    "0.08726085, 0.100873, 0.1260534, 0.1817573, 0.3238648, 0.6561171");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_sense : non_unate;
                timing_type : falling_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3395839, 0.3603135, 0.3984358, 0.482104, 0.6915301, 1.153687", \
                    "0.3570669, 0.3777609, 0.4159149, 0.4995775, 0.7089808, 1.171121", \
                    "0.4308595, 0.4515818, 0.4897441, 0.5734137, 0.7827683, 1.244858", \
                    "0.5768637, 0.5975948, 0.6357336, 0.7194382, 0.9287988, 1.390785", \
                    "0.9279818, 0.9487776, 0.9870132, 1.070922, 1.280871, 1.74351");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3017393, 0.3199134, 0.3504958, 0.4090777, 0.5357032, 0.7950373", \
                    "0.3146006, 0.3327943, 0.3634463, 0.4221182, 0.5487864, 0.8081162", \
                    "0.3806245, 0.3987819, 0.4294204, 0.4881577, 0.6149254, 0.8742987", \
                    "0.523581, 0.541681, 0.5723342, 0.6311304, 0.7581039, 1.017623", \
                    "0.931945, 0.9536587, 0.9886189, 1.052585, 1.184498, 1.446154");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.08236051, 0.1042333, 0.1494084, 0.2590205, 0.5484961, 1.196726", \
                    "0.08223604, 0.1041303, 0.1494074, 0.2590332, 0.5484978, 1.196763", \
                    "0.0819909, 0.1042018, 0.1495131, 0.2590842, 0.5485368, 1.196662", \
                    "0.08200036, 0.1042131, 0.1495209, 0.2591638, 0.5488165, 1.1966", \
                    "0.08302857, 0.1050696, 0.1502354, 0.2600135, 0.5499244, 1.197689");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.07540052, 0.0885429, 0.113765, 0.170207, 0.3154541, 0.6511441", \
                    "0.07523429, 0.08860494, 0.1137534, 0.1703059, 0.3154168, 0.6511878", \
                    "0.07512017, 0.08855902, 0.1139467, 0.1704018, 0.3156813, 0.6512141", \
                    "0.07560742, 0.08896744, 0.1143748, 0.1706813, 0.3157117, 0.6513862", \
                    "0.09939552, 0.1112436, 0.1343941, 0.1866198, 0.3261279, 0.6557803");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0099652, 0.01194299, 0.01586864, 0.02494256, 0.04808096, 0.0993088", \
                    "0.009808096, 0.0117863, 0.0157128, 0.02478896, 0.04792832, 0.0991552", \
                    "0.0096616, 0.01163768, 0.01555968, 0.02463152, 0.04777232, 0.0990048", \
                    "0.009531952, 0.01149933, 0.01541088, 0.02447568, 0.0476192, 0.0988672", \
                    "0.009433568, 0.01138491, 0.01527584, 0.02431456, 0.04744976, 0.0987008");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01252218, 0.01067514, 0.006947712, -0.001860272, -0.02475656, -0.07584037", \
                    "0.01246517, 0.01061765, 0.006890368, -0.00191672, -0.02481243, -0.07589531", \
                    "0.01239035, 0.01054112, 0.006811152, -0.001997568, -0.02489062, -0.07596632", \
                    "0.01232445, 0.01046741, 0.006727712, -0.002084704, -0.02496778, -0.07602059", \
                    "0.01226341, 0.01038718, 0.00662312, -0.002209568, -0.02508248, -0.07606899");
            }
            }
            internal_power () {
                related_pin : "GATE_N";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0186016, 0.02057904, 0.0245032, 0.03357808, 0.05674784, 0.1080048", \
                    "0.01846896, 0.0204464, 0.02437072, 0.03344496, 0.05661104, 0.107864", \
                    "0.01829664, 0.02027296, 0.024196, 0.0332688, 0.05642736, 0.1076656", \
                    "0.01818624, 0.0201624, 0.02408592, 0.03316256, 0.05632096, 0.1075344", \
                    "0.01811888, 0.02009104, 0.02400816, 0.0330768, 0.05621872, 0.1073664");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01648576, 0.01464016, 0.0109088, 0.00207616, -0.02086624, -0.07202112", \
                    "0.01618672, 0.01434416, 0.01061824, 0.0017912, -0.02115168, -0.07231104", \
                    "0.01588832, 0.01404016, 0.01030816, 0.001484, -0.02144816, -0.07260496", \
                    "0.01572128, 0.01385664, 0.01010608, 0.00127888, -0.02162224, -0.07274768", \
                    "0.0157096, 0.0138136, 0.0100248, 0.00116608, -0.02172, -0.07279152");
            }
            }
        }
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
