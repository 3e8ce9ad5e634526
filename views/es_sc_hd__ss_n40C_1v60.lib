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
            capacitance : 0.001821884;
            rise_capacitance : 0.001831406;
            fall_capacitance : 0.001812362;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.002006784, -0.002027168, -0.00204104, -0.00205072, -0.002051024");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.0022008, 0.002204144, 0.002201296, 0.002202064, 0.002204608");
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
            capacitance : 0.003057487;
            rise_capacitance : 0.003056419;
            fall_capacitance : 0.003058556;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.0003389488, -0.0003834464, -0.000475128, -0.0005449376, -0.0005979664");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.007051248, 0.006940432, 0.006858656, 0.006829376, 0.006796528");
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
                values("0.2020538, 0.2274919, 0.276745, 0.3894289, 0.676036, 1.310371", \
                    "0.2211044, 0.2465177, 0.2957919, 0.4084896, 0.6951502, 1.329445", \
                    "0.2883739, 0.3137212, 0.3628846, 0.4754955, 0.7622212, 1.396653", \
                    "0.4154347, 0.4408563, 0.4899551, 0.6024698, 0.8892348, 1.523915", \
                    "0.7463127, 0.7724753, 0.8221163, 0.9347474, 1.221869, 1.856564");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3920695, 0.4083377, 0.4356233, 0.4873465, 0.596943, 0.8170183", \
                    "0.4141779, 0.4304836, 0.4577292, 0.5094704, 0.6190813, 0.8391631", \
                    "0.4959502, 0.5122462, 0.5394805, 0.5912099, 0.7008194, 0.9209069", \
                    "0.6488222, 0.6651035, 0.6923757, 0.7440985, 0.8537396, 1.073847", \
                    "1.138212, 1.15508, 1.183266, 1.236217, 1.347016, 1.567506");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0899226, 0.1206753, 0.1835672, 0.3325198, 0.7181345, 1.575747", \
                    "0.08987809, 0.1206099, 0.1835173, 0.3325095, 0.7181923, 1.575647", \
                    "0.08998993, 0.1207342, 0.1834845, 0.3325634, 0.7185167, 1.575627", \
                    "0.0912169, 0.1215417, 0.1839352, 0.3325807, 0.71824, 1.575712", \
                    "0.09751309, 0.1265059, 0.1874541, 0.3355596, 0.7197923, 1.576117");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.06961701, 0.08057409, 0.1018185, 0.1480315, 0.2650224, 0.5365195", \
                    "0.06951731, 0.08080835, 0.1018221, 0.1480814, 0.2649819, 0.536574", \
                    "0.06931943, 0.08076669, 0.101814, 0.1480266, 0.2649678, 0.536523", \
                    "0.06935441, 0.08087021, 0.1018633, 0.1479952, 0.2651448, 0.5365306", \
                    "0.07407385, 0.08585336, 0.1058746, 0.1514893, 0.2672781, 0.5376771");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1904796, 0.2162068, 0.265715, 0.378288, 0.6644077, 1.298246", \
                    "0.2077734, 0.2334478, 0.2829873, 0.3957371, 0.681941, 1.315708", \
                    "0.2776048, 0.3030728, 0.352356, 0.4651031, 0.7518752, 1.38608", \
                    "0.4080859, 0.4336478, 0.482828, 0.5953897, 0.8822767, 1.516996", \
                    "0.7200155, 0.746147, 0.795722, 0.908449, 1.196039, 1.830962");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.4046335, 0.4208472, 0.4479424, 0.4995925, 0.6092192, 0.8293876", \
                    "0.4225878, 0.4389224, 0.4662392, 0.5179917, 0.6276865, 0.8478758", \
                    "0.4891242, 0.5055307, 0.532891, 0.5847308, 0.6944857, 0.9147169", \
                    "0.5946224, 0.6110214, 0.6383456, 0.6901371, 0.7998256, 1.02003", \
                    "0.8473458, 0.8637208, 0.891107, 0.9429789, 1.052944, 1.27385");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.09138707, 0.1218718, 0.1845028, 0.3335423, 0.7190581, 1.576472", \
                    "0.0913999, 0.1219152, 0.1845735, 0.3335588, 0.7191044, 1.576535", \
                    "0.09146261, 0.1219952, 0.1845636, 0.333663, 0.7192138, 1.576492", \
                    "0.09309103, 0.1232535, 0.1853308, 0.3335954, 0.7192513, 1.576699", \
                    "0.09994829, 0.1285852, 0.1889478, 0.3363542, 0.7211345, 1.577268");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.06960504, 0.08068135, 0.1015448, 0.1477237, 0.2647868, 0.5365284", \
                    "0.06937131, 0.08042276, 0.1016631, 0.1477853, 0.2647693, 0.5365254", \
                    "0.0691182, 0.080418, 0.10156, 0.1477296, 0.2649682, 0.5365068", \
                    "0.06897765, 0.08027714, 0.1014345, 0.1477326, 0.2647491, 0.5364644", \
                    "0.06903679, 0.0805991, 0.1018179, 0.1483356, 0.2657855, 0.5383989");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.008676848, 0.01064638, 0.0145608, 0.02361824, 0.0467368, 0.097808", \
                    "0.008579536, 0.01054925, 0.01446416, 0.02352432, 0.04664512, 0.0977088", \
                    "0.00848984, 0.01045443, 0.01435968, 0.023412, 0.04653648, 0.0975872", \
                    "0.008379584, 0.01033698, 0.0142328, 0.02327728, 0.04640368, 0.097416", \
                    "0.008252944, 0.01020155, 0.01408464, 0.0231096, 0.04624256, 0.097008");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01238712, 0.01053043, 0.006779712, -0.0020712, -0.02501742, -0.07598342", \
                    "0.01233053, 0.01047382, 0.006723616, -0.002126272, -0.02507166, -0.0760309", \
                    "0.01226454, 0.01040694, 0.006655472, -0.002194176, -0.02513755, -0.0760689", \
                    "0.01221664, 0.01035498, 0.006598672, -0.00225216, -0.02518958, -0.07605208", \
                    "0.01214218, 0.01027173, 0.0065056, -0.002347952, -0.02526901, -0.07584973");
            }
            }
            internal_power () {
                related_pin : "GATE";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.009999808, 0.01199197, 0.01592672, 0.02497312, 0.04805296, 0.099072", \
                    "0.009816288, 0.01180598, 0.01574128, 0.02480096, 0.04789168, 0.0988992", \
                    "0.009516144, 0.01148438, 0.015396, 0.02445696, 0.04759536, 0.0986144", \
                    "0.009262832, 0.01122022, 0.01511744, 0.02416752, 0.04732048, 0.09832", \
                    "0.009019968, 0.01096733, 0.0148496, 0.02388, 0.04701232, 0.097808");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.00965096, 0.007790032, 0.00403864, -0.004797296, -0.02770482, -0.07881848", \
                    "0.009554336, 0.007697024, 0.003948112, -0.004888048, -0.02779566, -0.07890702", \
                    "0.009311456, 0.007455424, 0.003708256, -0.005130336, -0.02804402, -0.07915461", \
                    "0.009143408, 0.007290048, 0.003544016, -0.005299856, -0.02822968, -0.07935101", \
                    "0.009000736, 0.007142976, 0.003389424, -0.005465152, -0.02841138, -0.07955229");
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
            capacitance : 0.001763687;
            rise_capacitance : 0.001773706;
            fall_capacitance : 0.001753669;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.001979776, -0.002010544, -0.002028192, -0.002039552, -0.002042224");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.00223576, 0.0022392, 0.00223624, 0.002238304, 0.00223704");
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
            capacitance : 0.003054609;
            rise_capacitance : 0.003040956;
            fall_capacitance : 0.003068262;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-3.754272e-05, -8.532736e-05, -0.0001771248, -0.0002432096, -0.0003044832");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.006683504, 0.0065696, 0.006487968, 0.006460848, 0.006432064");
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
                values("0.2089431, 0.2344137, 0.2837194, 0.3964227, 0.683174, 1.317744", \
                    "0.2277945, 0.2532529, 0.3025868, 0.4153253, 0.7021132, 1.336672", \
                    "0.29255, 0.3179765, 0.3672129, 0.4798673, 0.7667071, 1.401381", \
                    "0.4174773, 0.4429723, 0.4921509, 0.6047076, 0.8915935, 1.526503", \
                    "0.7470126, 0.7732736, 0.8230186, 0.9357422, 1.222968, 1.857884");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3889191, 0.4051431, 0.4323899, 0.4840153, 0.5935288, 0.8136567", \
                    "0.4112061, 0.427458, 0.4546763, 0.5063259, 0.6158533, 0.8359879", \
                    "0.4933443, 0.5096209, 0.5368105, 0.5884578, 0.6979826, 0.918123", \
                    "0.6466166, 0.6628672, 0.6900747, 0.7417118, 0.8512705, 1.07143", \
                    "1.136266, 1.15309, 1.18123, 1.234108, 1.34485, 1.565407");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.09003887, 0.1208474, 0.1835396, 0.332643, 0.718132, 1.576094", \
                    "0.0902114, 0.1208598, 0.18375, 0.3326721, 0.7182277, 1.575872", \
                    "0.09024094, 0.1207869, 0.1836245, 0.3325477, 0.7185907, 1.576053", \
                    "0.09137139, 0.1216336, 0.1842024, 0.3326168, 0.7182869, 1.576032", \
                    "0.09762049, 0.1268483, 0.1876744, 0.3357307, 0.7198899, 1.576477");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.06941699, 0.0805172, 0.1015534, 0.1478228, 0.2648717, 0.5367072", \
                    "0.06945021, 0.08054036, 0.1016819, 0.147837, 0.2648776, 0.5368212", \
                    "0.06906697, 0.08051508, 0.1015375, 0.1477677, 0.2648419, 0.5366722", \
                    "0.06920091, 0.0806947, 0.101645, 0.1477801, 0.2650085, 0.5367006", \
                    "0.0736982, 0.08575831, 0.1056732, 0.1513495, 0.2671813, 0.5378706");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_sense : non_unate;
                timing_type : falling_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.352677, 0.3781183, 0.4273753, 0.5400687, 0.826991, 1.462051", \
                    "0.372784, 0.3982212, 0.4474687, 0.5601402, 0.8469991, 1.482013", \
                    "0.4606774, 0.4861553, 0.5353886, 0.6480608, 0.9348743, 1.569782", \
                    "0.6410935, 0.666533, 0.7157617, 0.8284501, 1.115255, 1.750067", \
                    "1.183373, 1.208846, 1.258167, 1.371091, 1.658126, 2.292961");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.3508525, 0.367346, 0.3946579, 0.4463271, 0.5558139, 0.7758956", \
                    "0.3658765, 0.3823881, 0.4098054, 0.4615373, 0.5710634, 0.7911512", \
                    "0.4456205, 0.4620578, 0.4894515, 0.5412148, 0.6507893, 0.8708868", \
                    "0.6168612, 0.6333331, 0.660699, 0.7125365, 0.8222448, 1.04242", \
                    "1.187298, 1.204734, 1.233452, 1.28662, 1.397203, 1.617682");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.09150234, 0.1219473, 0.1844913, 0.3334668, 0.7191061, 1.577044", \
                    "0.09139091, 0.1219435, 0.184484, 0.3334864, 0.7191082, 1.577011", \
                    "0.0914058, 0.1219424, 0.1845017, 0.3336351, 0.7191052, 1.577079", \
                    "0.09137112, 0.1219173, 0.1845786, 0.3335776, 0.719141, 1.576865", \
                    "0.09184414, 0.1224109, 0.1851157, 0.334501, 0.7196391, 1.577115");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.06984503, 0.08101241, 0.1019099, 0.1479732, 0.2650497, 0.5368818", \
                    "0.06971877, 0.08083648, 0.1017594, 0.1480016, 0.2650431, 0.5369074", \
                    "0.06944755, 0.08066061, 0.1018451, 0.1480604, 0.265115, 0.5369391", \
                    "0.06984447, 0.08114016, 0.1021996, 0.1482264, 0.2653669, 0.5368402", \
                    "0.07859149, 0.08885379, 0.1086631, 0.1524633, 0.2671146, 0.537535");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.00940248, 0.0113711, 0.01528416, 0.02434224, 0.04746464, 0.0985376", \
                    "0.009304896, 0.01127352, 0.01518704, 0.02424784, 0.0473728, 0.0984384", \
                    "0.009210272, 0.0111756, 0.01508176, 0.02413568, 0.04726272, 0.0983152", \
                    "0.0091072, 0.01106568, 0.01496304, 0.02400928, 0.04713728, 0.0981504", \
                    "0.00898256, 0.01093205, 0.01481632, 0.02384272, 0.04697744, 0.0977424");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01167741, 0.009820256, 0.006068992, -0.00278296, -0.02573074, -0.0766951", \
                    "0.01162394, 0.009766816, 0.006015952, -0.00283496, -0.02578189, -0.07673946", \
                    "0.01155864, 0.00970064, 0.005948416, -0.002902368, -0.02584726, -0.0767776", \
                    "0.01151704, 0.009654784, 0.005897632, -0.00295432, -0.0258931, -0.07675504", \
                    "0.01143923, 0.009568096, 0.005801072, -0.003053712, -0.02597611, -0.07655574");
            }
            }
            internal_power () {
                related_pin : "GATE_N";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01782128, 0.01978848, 0.02369792, 0.03275472, 0.05589728, 0.106944", \
                    "0.01763936, 0.01960544, 0.0235136, 0.03256816, 0.05570576, 0.1067392", \
                    "0.01750816, 0.01947456, 0.0233824, 0.03243648, 0.05556928, 0.106544", \
                    "0.0174232, 0.0193888, 0.023296, 0.03234928, 0.05548384, 0.1063168", \
                    "0.0172928, 0.01925536, 0.02315424, 0.03219488, 0.05533584, 0.1053344");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01576, 0.01390608, 0.0101496, 0.0012688, -0.02172704, -0.07291376", \
                    "0.01548656, 0.01363584, 0.00988464, 0.00100848, -0.02198912, -0.07318144", \
                    "0.01524941, 0.01339587, 0.00964304, 0.0007744, -0.02221456, -0.0734104", \
                    "0.01512026, 0.01325526, 0.009491872, 0.000627888, -0.02233344, -0.07351072", \
                    "0.0149383, 0.01306206, 0.009287632, 0.000424672, -0.02250038, -0.07362781");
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
