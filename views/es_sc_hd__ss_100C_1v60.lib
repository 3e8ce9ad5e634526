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
            capacitance : 0.00194285;
            rise_capacitance : 0.00194905;
            fall_capacitance : 0.00193665;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.002236752, -0.002248128, -0.00227, -0.002282144, -0.002285968");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.002480032, 0.002480544, 0.002478864, 0.002482768, 0.002487472");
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
            capacitance : 0.003143506;
            rise_capacitance : 0.00314215;
            fall_capacitance : 0.003144862;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.0003218592, -0.0003985936, -0.0005338928, -0.0005992656, -0.00056852");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.007398928, 0.007275648, 0.007168528, 0.007137616, 0.007184528");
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
                values("0.2172132, 0.2378426, 0.2758804, 0.3594112, 0.5685057, 1.030081", \
                    "0.2335205, 0.2541567, 0.292212, 0.3757539, 0.5848649, 1.0464", \
                    "0.2911974, 0.3117832, 0.3497971, 0.4332844, 0.6424548, 1.104048", \
                    "0.3993464, 0.4202316, 0.4584833, 0.5420454, 0.751284, 1.213057", \
                    "0.6599381, 0.6829904, 0.7236898, 0.8093165, 1.01935, 1.481568");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3397293, 0.3576875, 0.3881853, 0.4468097, 0.5735264, 0.8328616", \
                    "0.3576009, 0.3756559, 0.4061337, 0.464755, 0.5914859, 0.850829", \
                    "0.4129093, 0.430916, 0.4613461, 0.519978, 0.6467159, 0.9060705", \
                    "0.5094244, 0.5274429, 0.5579154, 0.6165843, 0.7434058, 1.002821", \
                    "0.7632804, 0.7832412, 0.8167187, 0.8795417, 1.010991, 1.273217");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.08033304, 0.102798, 0.1482462, 0.2580864, 0.5476975, 1.195882", \
                    "0.08049039, 0.1027791, 0.1482973, 0.2580829, 0.547667, 1.195572", \
                    "0.08051031, 0.1030622, 0.1484106, 0.2581635, 0.5478073, 1.1957", \
                    "0.08314746, 0.105009, 0.1496405, 0.2586332, 0.5478456, 1.195886", \
                    "0.09585339, 0.1166397, 0.1594713, 0.2651769, 0.55064, 1.196812");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.07468743, 0.08838057, 0.1137674, 0.1700717, 0.3150627, 0.6506089", \
                    "0.07523282, 0.08830467, 0.1137791, 0.1702203, 0.3151169, 0.6506758", \
                    "0.07453837, 0.08834605, 0.113822, 0.170107, 0.3150683, 0.6505893", \
                    "0.07494465, 0.08861021, 0.1141159, 0.1704184, 0.3151104, 0.6512063", \
                    "0.08712225, 0.1007955, 0.1263853, 0.181987, 0.324214, 0.6560217");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1950723, 0.2159175, 0.2541367, 0.3376457, 0.5464493, 1.007762", \
                    "0.211873, 0.232693, 0.2709764, 0.3545849, 0.5634504, 1.024657", \
                    "0.2742358, 0.294945, 0.3330779, 0.4167198, 0.6259157, 1.087365", \
                    "0.3897347, 0.4108151, 0.449349, 0.5330618, 0.7423734, 1.204151", \
                    "0.6355074, 0.6591482, 0.7001474, 0.785699, 0.9960134, 1.458739");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3611714, 0.3792163, 0.4096415, 0.4682457, 0.595101, 0.8546035", \
                    "0.3785798, 0.3965686, 0.427098, 0.4857623, 0.612635, 0.8721602", \
                    "0.4406299, 0.4586943, 0.4892509, 0.5479722, 0.6748802, 0.9344212", \
                    "0.5300979, 0.5481423, 0.5787134, 0.6374065, 0.7642572, 1.023761", \
                    "0.7122132, 0.7302734, 0.7607973, 0.8194971, 0.9465917, 1.206835");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0820332, 0.1040535, 0.1493444, 0.2590232, 0.5484794, 1.196489", \
                    "0.08208989, 0.1042202, 0.1493774, 0.2589888, 0.5485003, 1.196437", \
                    "0.08220141, 0.1043248, 0.1494896, 0.2591986, 0.5487022, 1.196684", \
                    "0.08569936, 0.1071988, 0.1515301, 0.2598489, 0.5488475, 1.196432", \
                    "0.1045709, 0.1226657, 0.1631596, 0.2670312, 0.552217, 1.198171");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0752113, 0.08823205, 0.1136421, 0.1700028, 0.3151537, 0.6510458", \
                    "0.07464671, 0.08827093, 0.1135242, 0.16997, 0.3151801, 0.6509211", \
                    "0.07465728, 0.08806111, 0.1136413, 0.1698866, 0.3151474, 0.6510359", \
                    "0.07440121, 0.08791146, 0.1133618, 0.1700075, 0.3151599, 0.651252", \
                    "0.07426993, 0.08807376, 0.1134992, 0.1702872, 0.3161913, 0.6529968");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.009193008, 0.01117042, 0.01509552, 0.02416768, 0.04730272, 0.0985024", \
                    "0.009038848, 0.01101659, 0.01494272, 0.02401696, 0.04715296, 0.0983504", \
                    "0.00889456, 0.01086928, 0.01478944, 0.02385856, 0.04699712, 0.0981984", \
                    "0.008759296, 0.0107248, 0.01463392, 0.023696, 0.04683792, 0.098048", \
                    "0.008661968, 0.01061173, 0.01450064, 0.02353776, 0.04666992, 0.0978608");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01329971, 0.01145368, 0.007727488, -0.001078528, -0.02397234, -0.07502926", \
                    "0.01324291, 0.01139648, 0.007670784, -0.001134432, -0.02402768, -0.07508288", \
                    "0.01316341, 0.01131541, 0.007587024, -0.001219712, -0.02411043, -0.07515554", \
                    "0.01309907, 0.01124291, 0.00750544, -0.001304848, -0.0241857, -0.07520128", \
                    "0.01303944, 0.01116443, 0.007402272, -0.001427872, -0.02429842, -0.07522338");
            }
            }
            internal_power () {
                related_pin : "GATE";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01037981, 0.01237352, 0.01631504, 0.02537856, 0.04847776, 0.0996272", \
                    "0.01027082, 0.01226435, 0.0162096, 0.02528464, 0.04839056, 0.0995344", \
                    "0.009932112, 0.0119068, 0.01583024, 0.02490576, 0.04804944, 0.0992112", \
                    "0.009652192, 0.01161078, 0.01551536, 0.02458048, 0.04774832, 0.0989392", \
                    "0.009578384, 0.01151298, 0.01538576, 0.02441536, 0.04756272, 0.0987424");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01024152, 0.008390768, 0.004661952, -0.004133408, -0.02699085, -0.07806894", \
                    "0.0101336, 0.008284512, 0.0045572, -0.004239216, -0.02709782, -0.07817435", \
                    "0.009864048, 0.008016352, 0.004291488, -0.00450568, -0.02736992, -0.07844682", \
                    "0.00969112, 0.007846848, 0.004124032, -0.004676272, -0.02755485, -0.07864304", \
                    "0.009610464, 0.007763232, 0.004032944, -0.004779488, -0.02767435, -0.07878048");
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
            capacitance : 0.001884372;
            rise_capacitance : 0.001893406;
            fall_capacitance : 0.001875337;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.002206128, -0.00222128, -0.002257408, -0.0022684, -0.002273008");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.002529344, 0.002529536, 0.002526832, 0.002533104, 0.002530752");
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
            capacitance : 0.003138953;
            rise_capacitance : 0.003121025;
            fall_capacitance : 0.003156881;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("7.395488e-05, -5.235344e-06, -0.0001383626, -0.0002060592, -0.000180432");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.00694832, 0.006823312, 0.00671384, 0.00668992, 0.006732432");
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
                values("0.2236739, 0.2443947, 0.2825501, 0.3662278, 0.5754478, 1.037207", \
                    "0.2398184, 0.2605491, 0.2987225, 0.3824111, 0.5916526, 1.053345", \
                    "0.2952595, 0.315959, 0.3540808, 0.4377413, 0.6470209, 1.108786", \
                    "0.4013259, 0.4223187, 0.4606722, 0.5443921, 0.7537456, 1.21569", \
                    "0.660601, 0.6837195, 0.7245299, 0.810321, 1.020515, 1.482905");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3362933, 0.3542503, 0.3846658, 0.443191, 0.5698124, 0.8291951", \
                    "0.3543684, 0.3723461, 0.4027769, 0.4613111, 0.5879307, 0.8473133", \
                    "0.4103615, 0.4283247, 0.4587049, 0.5172393, 0.6438703, 0.9032686", \
                    "0.5074351, 0.5253561, 0.5557451, 0.614333, 0.7410715, 1.000534", \
                    "0.7614565, 0.7814902, 0.8148713, 0.8776744, 1.00904, 1.271319");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0807431, 0.1030645, 0.1485473, 0.2582695, 0.5477927, 1.195907", \
                    "0.08069022, 0.1031463, 0.1486322, 0.2583291, 0.5478587, 1.19617", \
                    "0.08069206, 0.1034048, 0.148667, 0.2583547, 0.5480009, 1.196187", \
                    "0.08305931, 0.1054552, 0.1499752, 0.2588205, 0.5479362, 1.196173", \
                    "0.0955299, 0.1176611, 0.1596371, 0.2655367, 0.5511447, 1.196747");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.07474412, 0.08830976, 0.1133091, 0.1697315, 0.3148183, 0.6507962", \
                    "0.07455569, 0.08793673, 0.113487, 0.1698492, 0.3148891, 0.6507064", \
                    "0.07462917, 0.08813851, 0.1134739, 0.1698679, 0.3148589, 0.6507186", \
                    "0.07515861, 0.08867132, 0.1136979, 0.1701666, 0.3149205, 0.6513436", \
                    "0.08728755, 0.1008277, 0.1260255, 0.1817063, 0.3239003, 0.6561436");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_sense : non_unate;
                timing_type : falling_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3388169, 0.3595287, 0.3976642, 0.4813217, 0.690748, 1.152912", \
                    "0.3567033, 0.3774112, 0.4155631, 0.4992212, 0.7086275, 1.170774", \
                    "0.4308203, 0.4515481, 0.4897118, 0.5733798, 0.7827352, 1.244829", \
                    "0.5768648, 0.5975816, 0.6357386, 0.7194404, 0.9288149, 1.3908", \
                    "0.9279364, 0.9487243, 0.9869764, 1.070892, 1.280837, 1.743471");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3014152, 0.3195083, 0.3500934, 0.4086783, 0.5353007, 0.7946399", \
                    "0.3146354, 0.3328377, 0.3634869, 0.4221514, 0.5488188, 0.8081482", \
                    "0.3807209, 0.3988807, 0.4295112, 0.4882421, 0.615008, 0.8743824", \
                    "0.5236939, 0.5417908, 0.5724339, 0.6312267, 0.7582015, 1.01772", \
                    "0.9321978, 0.9538664, 0.9888094, 1.05276, 1.184671, 1.446322");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.08232692, 0.104223, 0.1495109, 0.2590941, 0.5485488, 1.196999", \
                    "0.08226521, 0.1042548, 0.1494882, 0.2590848, 0.5485537, 1.196857", \
                    "0.08207283, 0.10429, 0.1495214, 0.259153, 0.5486135, 1.196706", \
                    "0.08211884, 0.1042906, 0.1496251, 0.2592188, 0.5487633, 1.19679", \
                    "0.08317728, 0.1051403, 0.1504254, 0.2603468, 0.549953, 1.197862");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.07518151, 0.08839564, 0.1138328, 0.1701588, 0.3154563, 0.6511732", \
                    "0.07509518, 0.08845936, 0.1136988, 0.1702603, 0.3154137, 0.651177", \
                    "0.07531307, 0.08852421, 0.1138764, 0.1703812, 0.3157062, 0.6512098", \
                    "0.07562021, 0.08902892, 0.1143051, 0.1706918, 0.3158773, 0.6513213", \
                    "0.09927591, 0.1112234, 0.1341307, 0.1866105, 0.3260299, 0.6557563");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.009963168, 0.01194096, 0.01586656, 0.02494064, 0.04807888, 0.0992832", \
                    "0.009805984, 0.01178421, 0.01571072, 0.02478688, 0.0479264, 0.0991296", \
                    "0.00966176, 0.01163782, 0.01555984, 0.02463168, 0.04777264, 0.0989776", \
                    "0.009528688, 0.01149608, 0.01540768, 0.02447248, 0.04761616, 0.0988304", \
                    "0.009432416, 0.01138376, 0.01527472, 0.02431344, 0.0474488, 0.0986432");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01254926, 0.01070176, 0.006974, -0.001834032, -0.0247304, -0.07578854", \
                    "0.01249261, 0.01064478, 0.006917072, -0.00189008, -0.02478584, -0.07584229", \
                    "0.01242226, 0.01057277, 0.00684272, -0.001966064, -0.02485923, -0.07590573", \
                    "0.01235413, 0.01049701, 0.00675744, -0.00205496, -0.0249381, -0.07595507", \
                    "0.01229365, 0.01041744, 0.00665344, -0.002178992, -0.02505181, -0.07597797");
            }
            }
            internal_power () {
                related_pin : "GATE_N";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0185744, 0.02055168, 0.02447536, 0.03354944, 0.05671904, 0.1079456", \
                    "0.01845584, 0.02043328, 0.02435744, 0.03343136, 0.05659744, 0.1078208", \
                    "0.01829872, 0.0202752, 0.0241984, 0.03327152, 0.05643056, 0.1076336", \
                    "0.01819088, 0.02016704, 0.02409056, 0.03316736, 0.05632608, 0.1074912", \
                    "0.01812688, 0.02009904, 0.02401616, 0.03308544, 0.05622672, 0.1072768");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01647856, 0.01463232, 0.01090128, 0.00206848, -0.0208744, -0.0720296", \
                    "0.01618912, 0.01434656, 0.01062048, 0.00179328, -0.02114976, -0.07230944", \
                    "0.01589072, 0.01404272, 0.01031072, 0.00148656, -0.0214456, -0.07260256", \
                    "0.01572496, 0.01386032, 0.01010992, 0.0012824, -0.02161872, -0.07274432", \
                    "0.01571328, 0.01381744, 0.01002864, 0.00117008, -0.021716, -0.07278768");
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
