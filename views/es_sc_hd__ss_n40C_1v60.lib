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
