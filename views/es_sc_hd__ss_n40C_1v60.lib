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
        cell_leakage_power : 0.001003809;
        leakage_power () {
            value : 0.001912158;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 0.001359313;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.0009638334;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.0009649933;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.0004112794;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.0004112794;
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
            capacitance : 0.001825781;
            rise_capacitance : 0.001832062;
            fall_capacitance : 0.0018195;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.00200696, -0.00202752, -0.002040992, -0.00204808, -0.0020448");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.002195088, 0.002198608, 0.002197824, 0.002201216, 0.002208448");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.1903313, 0.2553687, 0.7051569", \
                    "0.2550655, 0.3200974, 0.7497352", \
                    "1.118745, 1.129649, 1.3182");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.316439, 0.3976745, 1.038903", \
                    "0.2176712, 0.3010678, 0.9461018", \
                    "-0.1847808, -0.1087748, 0.4884018");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.153672, -0.22084, -0.6618149", \
                    "-0.2223049, -0.2886442, -0.7081702", \
                    "-0.655492, -0.7112999, -1.082846");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.2516305, -0.3364427, -0.9822975", \
                    "-0.1629451, -0.2478739, -0.8935938", \
                    "0.3353702, 0.2488387, -0.3948945");
            }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.003057897;
            rise_capacitance : 0.003056375;
            fall_capacitance : 0.003059419;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.0003424176, -0.0003856592, -0.0004760464, -0.0005426752, -0.0005917664");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.007024064, 0.006915024, 0.006836192, 0.006797104, 0.006757856");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                violation_delay_degrade_pct : 10;
            rise_constraint ("pulse_3") {
                index_1("0.05, 0.2, 1.5");
                values("0.3271971, 0.3109766, 1.093973");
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
                values("0.2020609, 0.2274996, 0.2767495, 0.3894306, 0.6760467, 1.310353", \
                    "0.2211079, 0.2465207, 0.2957987, 0.4085089, 0.6951652, 1.329459", \
                    "0.2883714, 0.3137195, 0.3628886, 0.475491, 0.762215, 1.396624", \
                    "0.4154379, 0.4408538, 0.4899555, 0.6024647, 0.8892398, 1.523859", \
                    "0.7462813, 0.7724639, 0.8221062, 0.934749, 1.221882, 1.856565");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3917206, 0.4079714, 0.4352635, 0.4869879, 0.5965851, 0.8166293", \
                    "0.4138479, 0.4301149, 0.4573997, 0.5091358, 0.6187414, 0.8387906", \
                    "0.4953821, 0.5116944, 0.5389473, 0.5906828, 0.7002911, 0.920345", \
                    "0.6481523, 0.6644522, 0.6917164, 0.7434391, 0.8530807, 1.073153", \
                    "1.137295, 1.154183, 1.182366, 1.235337, 1.346142, 1.566616");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.08991877, 0.1206622, 0.1835445, 0.3324998, 0.7181595, 1.575628", \
                    "0.0898524, 0.1206369, 0.1835801, 0.3325238, 0.7181914, 1.57567", \
                    "0.0900127, 0.1206444, 0.183497, 0.3325557, 0.71831, 1.575744", \
                    "0.09125345, 0.121532, 0.1839478, 0.3325871, 0.7182613, 1.575593", \
                    "0.09747975, 0.126641, 0.1875351, 0.335562, 0.7196612, 1.576047");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.06955232, 0.0809951, 0.101751, 0.1480747, 0.2650232, 0.5365849", \
                    "0.06962356, 0.08072748, 0.1018762, 0.1480299, 0.264986, 0.5366323", \
                    "0.06930746, 0.08072394, 0.1017707, 0.1480103, 0.2649794, 0.5365052", \
                    "0.0694048, 0.08088919, 0.1018977, 0.1480285, 0.2651201, 0.5365503", \
                    "0.07408537, 0.08601788, 0.1060403, 0.1517374, 0.2672071, 0.5375587");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1904731, 0.2162007, 0.2657094, 0.3782852, 0.6644064, 1.298238", \
                    "0.2077556, 0.2334318, 0.2829708, 0.3957218, 0.6819227, 1.315688", \
                    "0.2775813, 0.3030494, 0.3523305, 0.4650799, 0.7518497, 1.386052", \
                    "0.4080322, 0.4336053, 0.4827876, 0.595354, 0.8822378, 1.516957", \
                    "0.7199636, 0.7460809, 0.7956554, 0.9083906, 1.195984, 1.830879");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.4046178, 0.4208026, 0.447899, 0.49955, 0.6091746, 0.8293415", \
                    "0.4225687, 0.4389041, 0.4662199, 0.5179749, 0.6276694, 0.8478598", \
                    "0.4891596, 0.5055794, 0.5329432, 0.5847746, 0.6945205, 0.9147516", \
                    "0.5946077, 0.6109915, 0.6383294, 0.6901196, 0.7998084, 1.020014", \
                    "0.8473235, 0.8637661, 0.8910951, 0.9429686, 1.052937, 1.273849");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.09131366, 0.121811, 0.1844647, 0.3334928, 0.7190222, 1.576425", \
                    "0.09133831, 0.1218572, 0.1845101, 0.3335043, 0.7190634, 1.576471", \
                    "0.09138443, 0.1219277, 0.1845043, 0.3336043, 0.7192005, 1.576504", \
                    "0.09304331, 0.1231532, 0.1852807, 0.3335518, 0.7191986, 1.576642", \
                    "0.1000591, 0.1285065, 0.1889678, 0.3363141, 0.7210665, 1.577281");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.06947047, 0.080595, 0.1015253, 0.1476991, 0.264799, 0.5364222", \
                    "0.06935941, 0.0804781, 0.1016654, 0.1478111, 0.2647612, 0.5364515", \
                    "0.0691365, 0.08042229, 0.101594, 0.1477664, 0.2649505, 0.536487", \
                    "0.06902472, 0.08025039, 0.1013918, 0.1476926, 0.2647812, 0.5365447", \
                    "0.06928321, 0.08060852, 0.1018759, 0.1482654, 0.2659166, 0.5384686");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.008678112, 0.01064766, 0.01456208, 0.02361952, 0.04673664, 0.0978816", \
                    "0.008581104, 0.01055082, 0.01446576, 0.02352592, 0.04664528, 0.0977856", \
                    "0.008488784, 0.01045341, 0.01435872, 0.02341088, 0.04653408, 0.097672", \
                    "0.008382176, 0.0103395, 0.01423536, 0.02327968, 0.04640496, 0.0975296", \
                    "0.00825384, 0.01020243, 0.01408544, 0.02310864, 0.04624464, 0.0972208");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01236522, 0.01050846, 0.006757792, -0.002093152, -0.02503938, -0.07608437", \
                    "0.01231379, 0.0104571, 0.006706816, -0.002143072, -0.02508848, -0.07612944", \
                    "0.01224494, 0.0103875, 0.006635968, -0.002213744, -0.02515717, -0.07618072", \
                    "0.01219813, 0.01033642, 0.006579984, -0.00227096, -0.02520838, -0.07618725", \
                    "0.01211565, 0.01024499, 0.00647856, -0.002375168, -0.0252963, -0.07609469");
            }
            }
            internal_power () {
                related_pin : "GATE";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.009997168, 0.0119893, 0.01592384, 0.02497056, 0.0480504, 0.0991392", \
                    "0.009813584, 0.01180323, 0.0157384, 0.02479824, 0.0478888, 0.0989696", \
                    "0.009513392, 0.01148136, 0.01539296, 0.02445424, 0.04759248, 0.0986944", \
                    "0.009260928, 0.01121824, 0.01511552, 0.02416544, 0.04731824, 0.0984256", \
                    "0.009016864, 0.01096418, 0.0148464, 0.02387664, 0.04700896, 0.0980064");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.009640832, 0.00777976, 0.004028304, -0.004807568, -0.02771501, -0.07882862", \
                    "0.009544, 0.007686688, 0.00393776, -0.004898352, -0.02780586, -0.07891717", \
                    "0.009302, 0.007445984, 0.003698832, -0.005139824, -0.02805347, -0.07916406", \
                    "0.009132768, 0.007279376, 0.00353336, -0.005310576, -0.02824035, -0.07936162", \
                    "0.008985792, 0.00712824, 0.003374656, -0.005479952, -0.02842589, -0.07956685");
            }
            }
        }
    }
    cell ("es_sc_hd__lat_n_1") {
        area : 12.512;
        cell_footprint : "es_sc_hd__lat_n";
        cell_leakage_power : 0.001318263;
        leakage_power () {
            value : 0.0009615304;
            when : "D&!GATE_N&Q";
        }
        leakage_power () {
            value : 0.0004080101;
            when : "!D&!GATE_N&!Q";
        }
        leakage_power () {
            value : 0.001912459;
            when : "D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.001912459;
            when : "!D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.001357561;
            when : "D&GATE_N&!Q";
        }
        leakage_power () {
            value : 0.001357561;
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
            capacitance : 0.001763909;
            rise_capacitance : 0.001773137;
            fall_capacitance : 0.001754681;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.001981008, -0.00201136, -0.002028496, -0.002039024, -0.002033584");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.002229152, 0.002232672, 0.002231392, 0.002233136, 0.002231232");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : setup_rising;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.162796, 0.2227235, 0.6703608", \
                    "0.1094017, 0.1701874, 0.6092738", \
                    "-0.07406853, -0.0184705, 0.3839872");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.4212524, 0.5048135, 1.148495", \
                    "0.4981595, 0.5789141, 1.209997", \
                    "1.426597, 1.497267, 2.054053");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : hold_rising;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.09815285, -0.1633256, -0.6143112", \
                    "-0.05347436, -0.1229924, -0.5527513", \
                    "0.1415622, 0.08006202, -0.3289895");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.3630531, -0.447119, -1.090478", \
                    "-0.4332815, -0.5180886, -1.159561", \
                    "-1.16293, -1.246301, -1.855431");
            }
            }
        }
        pin ("GATE_N") {
            direction : input;
            clock : true;
            capacitance : 0.00305345;
            rise_capacitance : 0.0030386;
            fall_capacitance : 0.0030683;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-6.426624e-05, -0.0001093, -0.0002042928, -0.0002719328, -0.0003441152");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.006677744, 0.006564704, 0.006482976, 0.006456192, 0.006417424");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : min_pulse_width;
                violation_delay_degrade_pct : 10;
            fall_constraint ("pulse_3") {
                index_1("0.05, 0.2, 1.5");
                values("0.3719484, 0.5287959, 1.964953");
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
                values("0.208952, 0.2344201, 0.2837232, 0.3964378, 0.6831889, 1.317761", \
                    "0.2277722, 0.253263, 0.3025794, 0.4153203, 0.7021077, 1.336666", \
                    "0.2925543, 0.3179762, 0.3672184, 0.4798754, 0.7667145, 1.401387", \
                    "0.4174694, 0.4429621, 0.4921442, 0.6047004, 0.8915862, 1.526495", \
                    "0.7470112, 0.7732724, 0.8230174, 0.9357408, 1.222966, 1.857883");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3886167, 0.4048081, 0.4320455, 0.4836697, 0.593184, 0.81328", \
                    "0.4109022, 0.4271369, 0.4543458, 0.5059939, 0.615521, 0.8356231", \
                    "0.4927944, 0.5090737, 0.5362672, 0.5879176, 0.6974446, 0.9175519", \
                    "0.6459596, 0.6622127, 0.6894191, 0.7410559, 0.850615, 1.070741", \
                    "1.135336, 1.152167, 1.180312, 1.2332, 1.343955, 1.564488");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.09008263, 0.1207988, 0.183583, 0.3326425, 0.7181307, 1.576094", \
                    "0.09021533, 0.1208301, 0.1837297, 0.3326714, 0.7182282, 1.575872", \
                    "0.09017397, 0.1208461, 0.1836172, 0.3325484, 0.7185934, 1.576053", \
                    "0.09135269, 0.1216193, 0.1842082, 0.3326171, 0.7182869, 1.576032", \
                    "0.09761561, 0.1268497, 0.1876748, 0.3357269, 0.7198899, 1.576477");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.06939031, 0.0810298, 0.1015925, 0.1478438, 0.2648826, 0.536729", \
                    "0.06955261, 0.08059807, 0.1016201, 0.1478335, 0.2648751, 0.5368122", \
                    "0.06910482, 0.08053312, 0.1015563, 0.1477779, 0.2648403, 0.5366777", \
                    "0.06920645, 0.08069131, 0.101648, 0.1477885, 0.2650032, 0.5366835", \
                    "0.07375165, 0.08577474, 0.1057004, 0.1514206, 0.2672363, 0.5377671");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_sense : non_unate;
                timing_type : falling_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3527478, 0.3781815, 0.4274403, 0.5401327, 0.8270479, 1.462106", \
                    "0.3728332, 0.3982472, 0.4475014, 0.5601728, 0.847031, 1.482043", \
                    "0.4606956, 0.4861693, 0.5354011, 0.6480732, 0.9348831, 1.569794", \
                    "0.6411133, 0.6665468, 0.715768, 0.8284487, 1.115257, 1.750068", \
                    "1.183366, 1.208842, 1.258159, 1.371087, 1.658092, 2.292973");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3507608, 0.3672499, 0.3945582, 0.4462347, 0.5557222, 0.7758041", \
                    "0.3657402, 0.3822579, 0.409681, 0.461406, 0.5709331, 0.7910212", \
                    "0.4454643, 0.4619067, 0.4892965, 0.5410665, 0.650642, 0.8707369", \
                    "0.6166808, 0.6331596, 0.6605181, 0.7123616, 0.8220711, 1.042244", \
                    "1.186978, 1.20444, 1.233159, 1.286343, 1.396936, 1.617402");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.09138118, 0.1218478, 0.1844458, 0.3334208, 0.7190563, 1.576834", \
                    "0.091358, 0.1218833, 0.1844372, 0.3334333, 0.7190558, 1.577019", \
                    "0.09134391, 0.1218948, 0.1844438, 0.333581, 0.719053, 1.576959", \
                    "0.09131999, 0.1218724, 0.1844878, 0.3335386, 0.7190852, 1.576892", \
                    "0.09174268, 0.1223655, 0.1850935, 0.334428, 0.719611, 1.577101");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0697846, 0.08103741, 0.1019154, 0.1479962, 0.2650445, 0.5368926", \
                    "0.06969778, 0.08084649, 0.1017212, 0.1480018, 0.265056, 0.5369171", \
                    "0.06945012, 0.08069356, 0.1018681, 0.1480324, 0.2651157, 0.5369699", \
                    "0.06983359, 0.08113996, 0.1022089, 0.1482292, 0.2653377, 0.5368628", \
                    "0.07832453, 0.08896865, 0.1087419, 0.1524604, 0.2671773, 0.5375504");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.00940288, 0.01137152, 0.01528464, 0.02434272, 0.04746528, 0.0986112", \
                    "0.009307536, 0.01127614, 0.0151896, 0.0242504, 0.0473752, 0.0985168", \
                    "0.009214, 0.01117946, 0.01508576, 0.02413952, 0.04726656, 0.0984048", \
                    "0.00910992, 0.01106837, 0.01496576, 0.02401184, 0.04713984, 0.098264", \
                    "0.008983088, 0.01093258, 0.0148168, 0.0238432, 0.04697792, 0.0979552");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01165474, 0.0097976, 0.006046352, -0.002805584, -0.02575328, -0.07679794", \
                    "0.01160254, 0.009745376, 0.005994496, -0.002856432, -0.02580333, -0.07684394", \
                    "0.01153659, 0.00967864, 0.005926432, -0.002924352, -0.02586926, -0.07689285", \
                    "0.01149408, 0.009631776, 0.005874544, -0.002977456, -0.02591624, -0.07689536", \
                    "0.01141266, 0.009541424, 0.005774256, -0.003080736, -0.02600318, -0.07680144");
            }
            }
            internal_power () {
                related_pin : "GATE_N";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01782144, 0.01978848, 0.0236976, 0.03275408, 0.05589648, 0.10704", \
                    "0.01763728, 0.01960352, 0.02351168, 0.0325664, 0.05570384, 0.1068384", \
                    "0.01750368, 0.01946992, 0.02337776, 0.03243184, 0.0555648, 0.1066592", \
                    "0.01742016, 0.01938592, 0.02329296, 0.03234624, 0.05548096, 0.1064864", \
                    "0.01728736, 0.01924992, 0.0231488, 0.03218912, 0.05532976, 0.1058304");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01575648, 0.01390256, 0.01014608, 0.00126528, -0.0217304, -0.07291712", \
                    "0.01548272, 0.01363216, 0.0098808, 0.00100464, -0.02199296, -0.07318528", \
                    "0.01524536, 0.01339186, 0.00963904, 0.0007704, -0.02221856, -0.0734144", \
                    "0.01511603, 0.01325102, 0.009487504, 0.000623616, -0.02233776, -0.07351488", \
                    "0.0149339, 0.01305763, 0.0092832, 0.000420192, -0.02250499, -0.0736317");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_1") {
        area : 3.7536;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.0001975115;
        leakage_power () {
            value : 0.0003949827;
            when : "A";
        }
        leakage_power () {
            value : 4.024558e-08;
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
            capacitance : 0.002003819;
            rise_capacitance : 0.002003719;
            fall_capacitance : 0.002003919;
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
                values("0.04361579, 0.0665847, 0.1114817, 0.2154224, 0.4821413, 1.074586", \
                    "0.06610915, 0.0891809, 0.1344793, 0.2388796, 0.5059112, 1.098511", \
                    "0.154275, 0.1786876, 0.2236512, 0.3281463, 0.5956477, 1.18863", \
                    "0.302958, 0.3456713, 0.4040336, 0.5087094, 0.7760104, 1.369226", \
                    "0.7077277, 0.797039, 0.9151337, 1.091409, 1.380105, 1.972506");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02700687, 0.03932651, 0.06345853, 0.1194368, 0.2631614, 0.5824432", \
                    "0.04626511, 0.05891938, 0.0833551, 0.1395409, 0.2833788, 0.6027123", \
                    "0.1049882, 0.1273505, 0.1586985, 0.2154087, 0.3594229, 0.6788621", \
                    "0.1863851, 0.2254902, 0.2794092, 0.3632416, 0.512134, 0.8314216", \
                    "0.3746395, 0.4558524, 0.5637438, 0.7260401, 0.9832993, 1.34216");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.03690632, 0.06708265, 0.1275828, 0.2686834, 0.6315127, 1.437867", \
                    "0.0371154, 0.06712108, 0.127649, 0.268655, 0.631521, 1.437859", \
                    "0.04864749, 0.07200724, 0.1278217, 0.268714, 0.6315392, 1.437866", \
                    "0.08880333, 0.1127823, 0.1523765, 0.2724163, 0.6315387, 1.437865", \
                    "0.1953554, 0.2368884, 0.2955497, 0.3907101, 0.6635323, 1.437865");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01911487, 0.0345616, 0.0655488, 0.1379531, 0.3241425, 0.7378638", \
                    "0.01987624, 0.03454015, 0.06556468, 0.1379815, 0.3241445, 0.7378798", \
                    "0.04232734, 0.05574076, 0.07732639, 0.1397515, 0.3241195, 0.7378802", \
                    "0.07873543, 0.1000517, 0.1303895, 0.1805582, 0.3320407, 0.7378777", \
                    "0.1781364, 0.2153321, 0.2676848, 0.3517555, 0.4952425, 0.7949992");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.005462752, 0.007435872, 0.01130544, 0.02028496, 0.0433352, 0.0945392", \
                    "0.005303024, 0.007293088, 0.01120752, 0.02022768, 0.04330864, 0.094528", \
                    "0.005200336, 0.007160704, 0.01105424, 0.02009936, 0.04322576, 0.0944816", \
                    "0.005163392, 0.007109168, 0.01098496, 0.0200056, 0.04313536, 0.0944208", \
                    "0.00512208, 0.007064992, 0.01093248, 0.01992928, 0.04302832, 0.0942992");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.0009112176, -0.002796859, -0.006620021, -0.01557134, -0.03860718, -0.08980549", \
                    "-0.00109895, -0.002921392, -0.006691482, -0.01560708, -0.03862338, -0.08981342", \
                    "-0.001311755, -0.003135931, -0.006863616, -0.01571359, -0.03867534, -0.08983768", \
                    "-0.001408026, -0.00326379, -0.007013774, -0.01584806, -0.03875965, -0.08988162", \
                    "-0.001490011, -0.003368078, -0.007149834, -0.01602137, -0.03892679, -0.0899952");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_4") {
        area : 6.256;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.0007924078;
        leakage_power () {
            value : 0.001582306;
            when : "A";
        }
        leakage_power () {
            value : 2.509629e-06;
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
            capacitance : 0.00739;
            rise_capacitance : 0.007390062;
            fall_capacitance : 0.007389937;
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
                values("0.04004617, 0.06392115, 0.110057, 0.2166633, 0.4901577, 1.097634", \
                    "0.06230432, 0.08626443, 0.1328212, 0.2399043, 0.5137038, 1.121323", \
                    "0.1486177, 0.1755308, 0.2217376, 0.3289532, 0.6032297, 1.211227", \
                    "0.291307, 0.3391754, 0.4013405, 0.5091309, 0.7832591, 1.391508", \
                    "0.6800438, 0.7810444, 0.9071033, 1.090007, 1.386176, 1.993685");
            }
            cell_fall ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.02547609, 0.03832234, 0.06322847, 0.1209103, 0.2689692, 0.5978627", \
                    "0.04449302, 0.05773564, 0.08299957, 0.1409051, 0.2890757, 0.61802", \
                    "0.09965773, 0.124587, 0.1579542, 0.2165838, 0.364946, 0.6939996", \
                    "0.1755468, 0.219435, 0.2769287, 0.3639974, 0.5173067, 0.8462236", \
                    "0.349013, 0.4411893, 0.5565881, 0.7251441, 0.9887714, 1.355777");
            }
            rise_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.03035306, 0.06136538, 0.123569, 0.268656, 0.6416453, 1.470547", \
                    "0.03048349, 0.06144901, 0.1236662, 0.2686545, 0.6416683, 1.470557", \
                    "0.04460314, 0.06723227, 0.1239344, 0.2687113, 0.641653, 1.470558", \
                    "0.08183905, 0.1086341, 0.1496325, 0.2725577, 0.6416544, 1.47055", \
                    "0.1828631, 0.2292371, 0.2918254, 0.3913678, 0.672919, 1.470559");
            }
            fall_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01597455, 0.03203951, 0.06417806, 0.1392091, 0.3321173, 0.7607336", \
                    "0.01708072, 0.03202254, 0.06421704, 0.1392038, 0.3321095, 0.7607251", \
                    "0.03889838, 0.0539075, 0.07636651, 0.1409603, 0.3320965, 0.7607344", \
                    "0.07310567, 0.09690058, 0.1293132, 0.1818645, 0.3396171, 0.7607381", \
                    "0.1684947, 0.2097509, 0.2652445, 0.3526145, 0.5012346, 0.8153552");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01939296, 0.02737424, 0.04288512, 0.07880608, 0.1710048, 0.3758224", \
                    "0.01880448, 0.0268216, 0.04249712, 0.07859104, 0.1709088, 0.3757792", \
                    "0.0184728, 0.02633568, 0.04192704, 0.07811328, 0.170616, 0.3756256", \
                    "0.01831248, 0.02612, 0.04163472, 0.0777288, 0.1702544, 0.3753824", \
                    "0.0181608, 0.02594832, 0.04142736, 0.0774208, 0.169824, 0.37488");
            }
            fall_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("-0.005541248, -0.0130001, -0.02826963, -0.06406637, -0.1562063, -0.3609983", \
                    "-0.006339792, -0.01351576, -0.02855389, -0.06420678, -0.156272, -0.3610332", \
                    "-0.007125664, -0.01436709, -0.02923758, -0.0646209, -0.1564711, -0.3611261", \
                    "-0.007470224, -0.01485298, -0.0298271, -0.0651475, -0.1567953, -0.3612929", \
                    "-0.007762336, -0.01524554, -0.03035918, -0.06583338, -0.1574475, -0.3617285");
            }
            }
        }
    }
}
