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
        cell_leakage_power : 0.01265703;
        leakage_power () {
            value : 0.01885165;
            when : "D&GATE&Q";
        }
        leakage_power () {
            value : 0.01877692;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.00961258;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.009612582;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.009560501;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.009527934;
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
            capacitance : 0.002076549;
            rise_capacitance : 0.002084087;
            fall_capacitance : 0.00206901;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.003424259, -0.003462537, -0.003482349, -0.003496292, -0.003501283");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.003765606, 0.0037635, 0.003769662, 0.003767692, 0.003769057");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.07543752, 0.08863496, -0.0008110244", \
                    "0.1323115, 0.1234252, 0.0240291", \
                    "0.7286933, 0.5857009, 0.9099748");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.1271973, 0.1720581, 0.4912109", \
                    "0.07037354, 0.1165161, 0.4326782", \
                    "-0.1693623, -0.1381719, 0.1289062");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.05904382, -0.06696294, 0.05207655", \
                    "-0.07284097, -0.07637415, 0.03985912", \
                    "0.03546765, 0.0339111, 0.1066653");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.08845468, -0.1330276, -0.4344309", \
                    "-0.03754708, -0.08219225, -0.3795082", \
                    "0.2122825, 0.1739752, -0.0786116");
            }
            }
        }
        pin ("GATE") {
            direction : input;
            clock : true;
            capacitance : 0.003330841;
            rise_capacitance : 0.003332672;
            fall_capacitance : 0.00332901;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.0008302944, -0.0009561669, -0.0006990594, 0.000490228, 0.005517486");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.010774, 0.01056077, 0.01087995, 0.01192858, 0.01633427");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_type : min_pulse_width;
                violation_delay_degrade_pct : 10;
            rise_constraint ("pulse_3") {
                index_1("0.05, 0.2, 1.5");
                values("0.1206055, 0.08783212, 0.0004882812");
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
                values("0.07793877, 0.09022384, 0.1138358, 0.167378, 0.3032476, 0.6039605", \
                    "0.08657234, 0.09879309, 0.1223366, 0.1758634, 0.3118131, 0.6125754", \
                    "0.1027527, 0.114949, 0.1384204, 0.1919833, 0.3280503, 0.6288836", \
                    "0.09702151, 0.1095056, 0.133028, 0.1863768, 0.322464, 0.6235738", \
                    "0.005326675, 0.02033388, 0.04600293, 0.1001131, 0.2361555, 0.5371527");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1510443, 0.160171, 0.1753156, 0.2040056, 0.265003, 0.3876587", \
                    "0.1645754, 0.1736565, 0.1887665, 0.2174522, 0.2784502, 0.4011065", \
                    "0.2089366, 0.218017, 0.233143, 0.26185, 0.3228885, 0.4455794", \
                    "0.2879032, 0.2976858, 0.3137239, 0.3436359, 0.406039, 0.5294732", \
                    "0.5197402, 0.5313283, 0.550018, 0.5834809, 0.6496585, 0.7751689");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.04395984, 0.05958516, 0.09145092, 0.1667598, 0.3612663, 0.7942674", \
                    "0.04395318, 0.05958202, 0.09146109, 0.1667722, 0.3614604, 0.7943233", \
                    "0.04556897, 0.06077418, 0.09219077, 0.1671888, 0.3613495, 0.7940627", \
                    "0.05001224, 0.06399553, 0.09399258, 0.1677103, 0.3619121, 0.7944794", \
                    "0.06557247, 0.07799437, 0.1041164, 0.1724663, 0.3633145, 0.794762");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.03861686, 0.04496867, 0.05683782, 0.08317775, 0.1505869, 0.3062973", \
                    "0.03870722, 0.0451226, 0.05676879, 0.08321501, 0.1505926, 0.3063092", \
                    "0.03895742, 0.04524405, 0.05698798, 0.08327699, 0.1506553, 0.3063228", \
                    "0.04300475, 0.04948016, 0.06116347, 0.08695917, 0.1535066, 0.3077272", \
                    "0.05414559, 0.06096747, 0.0728589, 0.09781002, 0.1616087, 0.3124511");
            }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.07166492, 0.08415408, 0.1080219, 0.161643, 0.2971632, 0.5975643", \
                    "0.08123541, 0.09355647, 0.1173465, 0.1711108, 0.3068981, 0.6075162", \
                    "0.09564861, 0.1078617, 0.1314892, 0.1853787, 0.3213982, 0.6223377", \
                    "0.08559161, 0.09800745, 0.1214767, 0.1748154, 0.3108447, 0.6121176", \
                    "-0.02600019, -0.01061049, 0.01517535, 0.06849368, 0.2034274, 0.5039542");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1514823, 0.1605525, 0.1756528, 0.2043279, 0.2653582, 0.3880645", \
                    "0.1552586, 0.1643898, 0.1795668, 0.2083085, 0.2693814, 0.3921075", \
                    "0.1539721, 0.1628228, 0.1777241, 0.2063317, 0.2673551, 0.3900888", \
                    "0.1273682, 0.1361096, 0.1508816, 0.1792204, 0.2400828, 0.3630573", \
                    "-0.001619367, 0.007113013, 0.02186293, 0.05024271, 0.1112746, 0.2344123");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.04478867, 0.06033323, 0.09214358, 0.1674613, 0.3619292, 0.7945625", \
                    "0.04480052, 0.0603572, 0.09214745, 0.16748, 0.3619078, 0.7948801", \
                    "0.04679513, 0.06171309, 0.09307438, 0.1679382, 0.3620936, 0.794994", \
                    "0.05260536, 0.06580156, 0.09493499, 0.1684069, 0.3625421, 0.7953139", \
                    "0.07342985, 0.08441658, 0.108311, 0.1739509, 0.3634452, 0.7955409");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0386001, 0.04493, 0.05671062, 0.08316393, 0.1507182, 0.3067345", \
                    "0.03860081, 0.04489469, 0.05665263, 0.08314676, 0.1507544, 0.3066459", \
                    "0.03685866, 0.04343471, 0.05567677, 0.0827029, 0.1506728, 0.3066977", \
                    "0.03647935, 0.04291099, 0.05513404, 0.08220469, 0.1504365, 0.3075121", \
                    "0.03656123, 0.04309297, 0.05529812, 0.08243697, 0.1507154, 0.3071202");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01297865, 0.0159588, 0.02184078, 0.03534804, 0.06964289, 0.1458561", \
                    "0.01272898, 0.01569161, 0.02155316, 0.03505593, 0.06936638, 0.1455968", \
                    "0.01255197, 0.01547588, 0.02129615, 0.03478001, 0.0691277, 0.1454212", \
                    "0.01317016, 0.0160602, 0.02183922, 0.03528252, 0.06962397, 0.1459517", \
                    "0.01753064, 0.02036482, 0.02607014, 0.039429, 0.07372092, 0.1500135");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02014818, 0.01739946, 0.01185795, -0.001240395, -0.03527277, -0.1112155", \
                    "0.01996975, 0.01721714, 0.01167114, -0.00142896, -0.03545997, -0.1114012", \
                    "0.01984301, 0.01707518, 0.01151417, -0.001588275, -0.03560115, -0.1115228", \
                    "0.02036541, 0.01756852, 0.01197495, -0.00114582, -0.0351429, -0.1110357", \
                    "0.0244101, 0.0215551, 0.01589406, 0.002709525, -0.03130432, -0.107164");
            }
            }
            internal_power () {
                related_pin : "GATE";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01465099, 0.01766934, 0.02356556, 0.03702972, 0.07124481, 0.1473907", \
                    "0.01423631, 0.01720797, 0.02308586, 0.03659858, 0.07088913, 0.1470768", \
                    "0.01432587, 0.017238, 0.02305427, 0.03655041, 0.07092403, 0.1472133", \
                    "0.01629683, 0.0191098, 0.0247923, 0.03818451, 0.07253376, 0.1488689", \
                    "0.02436622, 0.02719256, 0.03287641, 0.04618614, 0.08035521, 0.1565031");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01527466, 0.01251912, 0.006978368, -0.006092697, -0.04006895, -0.1159661", \
                    "0.01465275, 0.01190594, 0.006375291, -0.006689826, -0.04066551, -0.1165627", \
                    "0.01450753, 0.01176755, 0.006236451, -0.006846391, -0.04085053, -0.1167628", \
                    "0.01547678, 0.01273063, 0.007187837, -0.005914311, -0.03994097, -0.1158638", \
                    "0.02014603, 0.0173825, 0.01181934, -0.00129441, -0.03532035, -0.1112416");
            }
            }
        }
    }
    cell ("es_sc_hd__lat_n_1") {
        area : 12.512;
        cell_footprint : "es_sc_hd__lat_n";
        cell_leakage_power : 0.01573593;
        leakage_power () {
            value : 0.00959844;
            when : "D&!GATE_N&Q";
        }
        leakage_power () {
            value : 0.009524186;
            when : "!D&!GATE_N&!Q";
        }
        leakage_power () {
            value : 0.01885708;
            when : "D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.01885708;
            when : "!D&GATE_N&Q";
        }
        leakage_power () {
            value : 0.01880555;
            when : "D&GATE_N&!Q";
        }
        leakage_power () {
            value : 0.01877326;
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
            capacitance : 0.002018559;
            rise_capacitance : 0.00202681;
            fall_capacitance : 0.002010308;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.003370945, -0.003437928, -0.003473749, -0.003483733, -0.003488608");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.00384306, 0.003841812, 0.003848228, 0.003842845, 0.003841071");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : setup_rising;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.05863353, 0.07559166, -0.005609008", \
                    "0.0657184, 0.07700177, -0.02646108", \
                    "0.3114464, 0.3023811, 0.1665296");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("0.1853027, 0.2301636, 0.5480347", \
                    "0.2516113, 0.2922348, 0.5941772", \
                    "1.168913, 1.166233, 1.237963");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : hold_rising;
                violation_delay_degrade_pct : 10;
            rise_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.03467888, -0.0458962, 0.07331996", \
                    "-0.046875, -0.05367304, 0.07468019", \
                    "-0.2636742, -0.2658997, -0.1225481");
            }
            fall_constraint ("constraint_3x3") {
                index_1("0.05, 0.2, 1.5");
                index_2("0.05, 0.2, 1.5");
                values("-0.147451, -0.1917488, -0.4897755", \
                    "-0.2122526, -0.2554136, -0.5451217", \
                    "-0.6425492, -0.6801624, -0.966978");
            }
            }
        }
        pin ("GATE_N") {
            direction : input;
            clock : true;
            capacitance : 0.003313492;
            rise_capacitance : 0.003285036;
            fall_capacitance : 0.003341949;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
            rise_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("-0.0002411779, -0.0003636458, -0.0001034918, 0.00108521, 0.006099464");
            }
            fall_power ("power_pin") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                values("0.01016521, 0.009957851, 0.01028153, 0.0113366, 0.01574139");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_type : min_pulse_width;
                violation_delay_degrade_pct : 10;
            fall_constraint ("pulse_3") {
                index_1("0.05, 0.2, 1.5");
                values("0.1606445, 0.2799747, 0.9584024");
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
                values("0.08007318, 0.09237159, 0.1160058, 0.1695956, 0.305535, 0.6063897", \
                    "0.08778902, 0.1000414, 0.1236252, 0.177202, 0.3132095, 0.6140909", \
                    "0.1030847, 0.1153194, 0.1388454, 0.1924527, 0.3285727, 0.6295142", \
                    "0.09717199, 0.1096944, 0.1332704, 0.1866746, 0.3228088, 0.6240312", \
                    "0.005528881, 0.02051284, 0.04617557, 0.1003439, 0.2364548, 0.5375611");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.149468, 0.1586031, 0.173743, 0.2024041, 0.2633648, 0.3860644", \
                    "0.1631748, 0.1722619, 0.1873646, 0.216021, 0.2769826, 0.3996826", \
                    "0.2077758, 0.2168458, 0.2319686, 0.2606386, 0.3216375, 0.444374", \
                    "0.2867191, 0.2964822, 0.3125259, 0.342409, 0.4047752, 0.5282675", \
                    "0.5183943, 0.5299538, 0.5486491, 0.5820999, 0.6482512, 0.7738087");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.04404634, 0.05966063, 0.09146698, 0.1668227, 0.3612899, 0.7944849", \
                    "0.04402767, 0.05965983, 0.09148874, 0.166782, 0.3615164, 0.7945178", \
                    "0.04552848, 0.06085411, 0.09221222, 0.1672162, 0.361375, 0.7942676", \
                    "0.04999773, 0.06398949, 0.09404182, 0.1677893, 0.3619785, 0.7946815", \
                    "0.06529452, 0.07775867, 0.1040037, 0.1724609, 0.3633849, 0.794943");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.03861184, 0.04492366, 0.05682158, 0.08310151, 0.1505361, 0.3064449", \
                    "0.03870238, 0.04508915, 0.05677319, 0.08313856, 0.1505365, 0.3064601", \
                    "0.038933, 0.04517624, 0.05695866, 0.08318022, 0.1505972, 0.3064726", \
                    "0.04299174, 0.04942275, 0.06108614, 0.08689496, 0.153495, 0.3078885", \
                    "0.0540764, 0.06084523, 0.0727663, 0.09776025, 0.1616001, 0.3126576");
            }
            }
            timing () {
                related_pin : "GATE_N";
                timing_sense : non_unate;
                timing_type : falling_edge;
            cell_rise ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1283424, 0.140633, 0.1643764, 0.2181364, 0.3542259, 0.6552829", \
                    "0.144383, 0.1566819, 0.1804203, 0.2341769, 0.3702196, 0.6712652", \
                    "0.2053492, 0.2176427, 0.2413921, 0.2951911, 0.4312085, 0.7321442", \
                    "0.294914, 0.3071867, 0.3309521, 0.3848487, 0.5210141, 0.8219526", \
                    "0.5339143, 0.5461934, 0.5699258, 0.6238191, 0.7599742, 1.061093");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.1272302, 0.1363478, 0.1514444, 0.1800378, 0.2409356, 0.3635986", \
                    "0.1395317, 0.1485497, 0.1635858, 0.1921545, 0.2530523, 0.3757162", \
                    "0.2029651, 0.2119223, 0.2269097, 0.2554873, 0.3164467, 0.439149", \
                    "0.3131603, 0.3234142, 0.3400111, 0.3703521, 0.4330441, 0.5562567", \
                    "0.5860583, 0.5991156, 0.620097, 0.656324, 0.7241907, 0.8500433");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.04492093, 0.06049645, 0.09223906, 0.1674586, 0.361919, 0.7948389", \
                    "0.04492322, 0.06046897, 0.09223755, 0.167463, 0.3619191, 0.7948203", \
                    "0.04504059, 0.06055588, 0.09229848, 0.1674979, 0.361917, 0.7950915", \
                    "0.04546474, 0.06090254, 0.09270328, 0.1679091, 0.3622283, 0.7947631", \
                    "0.04640182, 0.06154237, 0.09309399, 0.1681603, 0.3625124, 0.7956213");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.0380452, 0.04437503, 0.0563855, 0.08300464, 0.1506584, 0.3066085", \
                    "0.03787867, 0.04428306, 0.05631608, 0.08293978, 0.1506596, 0.3066322", \
                    "0.03791125, 0.04435486, 0.05634972, 0.08304153, 0.1506785, 0.3066292", \
                    "0.04676022, 0.05288237, 0.06401076, 0.08898538, 0.1543986, 0.3079306", \
                    "0.06393, 0.07135328, 0.08346573, 0.1066814, 0.1665145, 0.3146233");
            }
            }
            internal_power () {
                related_pin : "D";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01448704, 0.01746361, 0.02334462, 0.03685851, 0.07116544, 0.1473868", \
                    "0.0142412, 0.01720563, 0.02307025, 0.03657829, 0.07089634, 0.1471333", \
                    "0.01406943, 0.01699659, 0.02282046, 0.03630763, 0.07065864, 0.1469559", \
                    "0.01467424, 0.01756736, 0.02334969, 0.0367965, 0.07114107, 0.1474707", \
                    "0.01899768, 0.02183415, 0.02754258, 0.04090554, 0.07520156, 0.1514955");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01864024, 0.01588957, 0.01034612, -0.002754765, -0.03679065, -0.1127363", \
                    "0.01846365, 0.015709, 0.01016106, -0.00294177, -0.03697629, -0.1129202", \
                    "0.0183419, 0.01557176, 0.01000838, -0.003096405, -0.0371122, -0.1130364", \
                    "0.01887346, 0.01607424, 0.01047852, -0.002644785, -0.0366446, -0.11254", \
                    "0.02293395, 0.02007739, 0.01441459, 0.0012285, -0.0327871, -0.1086491");
            }
            }
            internal_power () {
                related_pin : "GATE_N";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02736376, 0.03032192, 0.03617737, 0.04968425, 0.08413178, 0.1603427", \
                    "0.02710285, 0.03005964, 0.03591393, 0.04941905, 0.08385507, 0.1600618", \
                    "0.02729044, 0.03024548, 0.03610152, 0.04961716, 0.08404344, 0.1602276", \
                    "0.02833779, 0.03128014, 0.03712117, 0.05062629, 0.08504243, 0.161226", \
                    "0.0326198, 0.03554304, 0.04136281, 0.05484862, 0.0892281, 0.1654692");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02385299, 0.0211107, 0.01555846, 0.00241371, -0.03169062, -0.1076866", \
                    "0.02326604, 0.02051478, 0.01495728, 0.00181311, -0.03228985, -0.1082876", \
                    "0.023603, 0.0208223, 0.01524315, 0.00211575, -0.03193476, -0.1078974", \
                    "0.0254438, 0.02261708, 0.01699055, 0.00383994, -0.03017878, -0.1060964", \
                    "0.03352499, 0.03060447, 0.02485899, 0.01156818, -0.02255233, -0.09844341");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_1") {
        area : 3.7536;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.004739745;
        leakage_power () {
            value : 0.009443803;
            when : "A";
        }
        leakage_power () {
            value : 3.568592e-05;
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
            capacitance : 0.002245951;
            rise_capacitance : 0.002245949;
            fall_capacitance : 0.002245954;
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
                values("0.02128144, 0.0326438, 0.05443642, 0.1042071, 0.2311779, 0.512773", \
                    "0.03662365, 0.04820401, 0.06963447, 0.1194852, 0.2468273, 0.5287311", \
                    "0.0740299, 0.0953136, 0.1272459, 0.181353, 0.3076712, 0.5893934", \
                    "0.132479, 0.1619218, 0.2083952, 0.2891955, 0.4334163, 0.7130132", \
                    "0.3034816, 0.3464149, 0.4147167, 0.5381665, 0.7709438, 1.129654");
            }
            cell_fall ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01266365, 0.01831324, 0.02913406, 0.05399051, 0.1176178, 0.2588838", \
                    "0.01724055, 0.02638871, 0.0397257, 0.06470423, 0.1283911, 0.2696939", \
                    "0.008055408, 0.02531961, 0.05134954, 0.09480468, 0.1701047, 0.3108212", \
                    "-0.02664795, -0.001272009, 0.03723, 0.1034704, 0.2207347, 0.3949508", \
                    "-0.1686441, -0.1288523, -0.06775405, 0.03748841, 0.2291674, 0.5236342");
            }
            rise_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.017867, 0.03305827, 0.06356207, 0.1346587, 0.3174493, 0.7235189", \
                    "0.02331702, 0.03536712, 0.06362636, 0.134713, 0.3174596, 0.7235127", \
                    "0.04605808, 0.06298268, 0.08857036, 0.144627, 0.3174178, 0.7235365", \
                    "0.07582679, 0.09946831, 0.1374591, 0.2022621, 0.345231, 0.7240877", \
                    "0.162747, 0.1920339, 0.2446825, 0.3465603, 0.5344391, 0.8473644");
            }
            fall_transition ("delay_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.008182644, 0.0151097, 0.02899135, 0.06140762, 0.1447787, 0.3300579", \
                    "0.01638609, 0.02273873, 0.03316445, 0.06197316, 0.1447846, 0.3300593", \
                    "0.03662246, 0.04889235, 0.0670665, 0.09704956, 0.159966, 0.3304566", \
                    "0.06697964, 0.08420066, 0.1111475, 0.1577246, 0.2386745, 0.3758257", \
                    "0.1551193, 0.1797797, 0.2198105, 0.2913353, 0.4261638, 0.6305015");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.00821769, 0.01128346, 0.01717189, 0.03061519, 0.06491336, 0.1410006", \
                    "0.008047299, 0.01096128, 0.01678852, 0.03029345, 0.06472362, 0.1409031", \
                    "0.008820065, 0.01151194, 0.0170705, 0.03027726, 0.06454208, 0.1407276", \
                    "0.01106919, 0.01343997, 0.01864278, 0.03142288, 0.06513429, 0.1409265", \
                    "0.01998653, 0.02159255, 0.02580103, 0.03734484, 0.06954304, 0.1437774");
            }
            fall_power ("power_drive1") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.001983279, -0.004688637, -0.01029884, -0.02355295, -0.05774766, -0.1337863", \
                    "-0.002394077, -0.005081924, -0.01059287, -0.02372562, -0.05783078, -0.1338262", \
                    "-0.001974613, -0.004954562, -0.01068604, -0.02390448, -0.05796723, -0.1339017", \
                    "0.0001546486, -0.003319848, -0.009602153, -0.02333807, -0.05775391, -0.1338239", \
                    "0.009140294, 0.00484889, -0.002801233, -0.0185197, -0.05489398, -0.1322286");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_4") {
        area : 6.256;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.01896803;
        leakage_power () {
            value : 0.03778375;
            when : "A";
        }
        leakage_power () {
            value : 0.0001523072;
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
            capacitance : 0.008359103;
            rise_capacitance : 0.008359282;
            fall_capacitance : 0.008358923;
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
                values("0.02057052, 0.03251535, 0.05510656, 0.1065289, 0.2376748, 0.5285935", \
                    "0.03541816, 0.04804253, 0.07023557, 0.1217702, 0.253283, 0.5444586", \
                    "0.07092487, 0.09380088, 0.127385, 0.1834674, 0.3140564, 0.6051115", \
                    "0.127918, 0.1592567, 0.2076763, 0.2911549, 0.4394061, 0.7284979", \
                    "0.2961936, 0.3418587, 0.4129173, 0.5398494, 0.7781885, 1.144905");
            }
            cell_fall ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01302918, 0.01904434, 0.03038247, 0.05631645, 0.1226524, 0.2699123", \
                    "0.01688931, 0.02680918, 0.04083593, 0.06688763, 0.1332771, 0.2805679", \
                    "0.006244663, 0.02491339, 0.05231317, 0.09733564, 0.1748379, 0.3215882", \
                    "-0.02993668, -0.002520794, 0.03795526, 0.1065866, 0.2271611, 0.4057224", \
                    "-0.1742833, -0.1315028, -0.06735188, 0.04157019, 0.2386518, 0.5403701");
            }
            rise_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.01516257, 0.03113908, 0.06305492, 0.1374121, 0.3285351, 0.7531188", \
                    "0.02138491, 0.03368649, 0.06320208, 0.1374317, 0.3285189, 0.7531177", \
                    "0.0422046, 0.06063193, 0.08823284, 0.1472578, 0.3285381, 0.7530991", \
                    "0.07098319, 0.09588741, 0.1362844, 0.2042468, 0.3553849, 0.7534583", \
                    "0.1574059, 0.1879584, 0.2424334, 0.3477324, 0.5427111, 0.8728791");
            }
            fall_transition ("delay_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.007134602, 0.01446743, 0.0292029, 0.06357208, 0.1518997, 0.3481631", \
                    "0.0149213, 0.02195765, 0.03325642, 0.06404612, 0.1519065, 0.3481663", \
                    "0.03406657, 0.04736269, 0.06663783, 0.09835037, 0.1661149, 0.348381", \
                    "0.06362098, 0.08215538, 0.1104293, 0.1589563, 0.2436099, 0.3913234", \
                    "0.1510636, 0.177156, 0.2189928, 0.2930506, 0.4321615, 0.643717");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("0.02944012, 0.04184505, 0.06544843, 0.1192094, 0.2563821, 0.5607127", \
                    "0.02908522, 0.04074584, 0.06408987, 0.1181173, 0.2557756, 0.5604202", \
                    "0.03244975, 0.04306575, 0.06524485, 0.1181134, 0.2552082, 0.5599347", \
                    "0.04176686, 0.05087628, 0.07153712, 0.1225926, 0.2575229, 0.5608239", \
                    "0.07764295, 0.08359747, 0.1000139, 0.1459341, 0.2747101, 0.5718941");
            }
            fall_power ("power_drive4") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.002, 0.008, 0.02, 0.048, 0.12, 0.28");
                values("-0.01054028, -0.02118854, -0.04357, -0.09656878, -0.2333426, -0.5374959", \
                    "-0.01195344, -0.02265689, -0.04465728, -0.09719091, -0.2336358, -0.5376347", \
                    "-0.009855807, -0.02196531, -0.04493746, -0.09780494, -0.2340742, -0.537844", \
                    "-0.0009769305, -0.01521397, -0.04055674, -0.09554316, -0.2331655, -0.5374302", \
                    "0.03493386, 0.01742169, -0.01348737, -0.07654245, -0.2219511, -0.5310787");
            }
            }
        }
    }
}
