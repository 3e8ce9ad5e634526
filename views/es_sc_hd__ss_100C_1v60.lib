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
        cell_leakage_power : 0.00511718;
        leakage_power () {
            value : 0.003808859;
            when : "A";
        }
        leakage_power () {
            value : 0.006425501;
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
            capacitance : 0.002386162;
            rise_capacitance : 0.002386331;
            fall_capacitance : 0.002385994;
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
                values("0.03698617, 0.05409009, 0.0870401, 0.1629166, 0.3572599, 0.7888005", \
                    "0.05491612, 0.07213991, 0.1055513, 0.1819955, 0.3767892, 0.8085427", \
                    "0.1161211, 0.1421868, 0.178887, 0.2553172, 0.4506283, 0.8828759", \
                    "0.1947091, 0.2411304, 0.3052773, 0.4040305, 0.5995525, 1.031981", \
                    "0.3611017, 0.4527779, 0.5808676, 0.7762147, 1.082104, 1.531237");
            }
            cell_fall ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02502471, 0.03521926, 0.05493691, 0.1004324, 0.2170444, 0.4760058", \
                    "0.04070931, 0.0512774, 0.0713815, 0.1171975, 0.2340037, 0.4930599", \
                    "0.07581438, 0.09797747, 0.1297335, 0.1809574, 0.2979777, 0.557203", \
                    "0.1097191, 0.1476625, 0.2015406, 0.2866086, 0.4269865, 0.6859275", \
                    "0.146656, 0.2203339, 0.3240596, 0.485538, 0.746259, 1.108894");
            }
            rise_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.03133231, 0.05417653, 0.100081, 0.2069729, 0.4818001, 1.092636", \
                    "0.03154674, 0.05434901, 0.1000021, 0.206897, 0.4818134, 1.092628", \
                    "0.05901657, 0.07490154, 0.1087311, 0.2071136, 0.481789, 1.09263", \
                    "0.107132, 0.1321789, 0.1692054, 0.2413991, 0.4838927, 1.092632", \
                    "0.2204965, 0.2715475, 0.3399333, 0.4451805, 0.6315161, 1.124351");
            }
            fall_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.018001, 0.03109811, 0.05746446, 0.119101, 0.2775093, 0.6295644", \
                    "0.02046182, 0.03186199, 0.0575187, 0.1191323, 0.2774954, 0.6295638", \
                    "0.04681539, 0.06034553, 0.08095444, 0.1278032, 0.2775338, 0.6295696", \
                    "0.08649022, 0.1074848, 0.1384304, 0.190777, 0.3066059, 0.6300416", \
                    "0.1855036, 0.2255356, 0.2806954, 0.3683101, 0.5203259, 0.7688947");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.00634032, 0.008356432, 0.01225456, 0.0212496, 0.04430704, 0.0955152", \
                    "0.00605928, 0.008097056, 0.01206288, 0.02114048, 0.04425552, 0.0954912", \
                    "0.0059412, 0.007905616, 0.0118248, 0.02091248, 0.04410816, 0.0954112", \
                    "0.005994624, 0.00791592, 0.01177856, 0.02079296, 0.04396112, 0.0953024", \
                    "0.006462704, 0.008299024, 0.01205264, 0.02093136, 0.04393312, 0.0951792");
            }
            fall_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.0009917696, -0.002841659, -0.006642299, -0.01558083, -0.03861026, -0.089806", \
                    "-0.001313933, -0.003086133, -0.006795786, -0.01566088, -0.0386464, -0.08982289", \
                    "-0.001561821, -0.003387333, -0.007084944, -0.01586786, -0.03875688, -0.08987636", \
                    "-0.001543755, -0.003441312, -0.007219824, -0.01604756, -0.03890081, -0.08996016", \
                    "-0.001059027, -0.003065037, -0.0069858, -0.01599802, -0.03900289, -0.09008402");
            }
            }
        }
    }
    cell ("es_sc_hd__inv_4") {
        area : 6.256;
        cell_footprint : "es_sc_hd__inv";
        cell_leakage_power : 0.01370125;
        leakage_power () {
            value : 0.006382227;
            when : "A";
        }
        leakage_power () {
            value : 0.02102027;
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
            capacitance : 0.008939156;
            rise_capacitance : 0.008939437;
            fall_capacitance : 0.008938875;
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
                values("0.02915755, 0.03413635, 0.04336047, 0.06361572, 0.114072, 0.2251101", \
                    "0.04722989, 0.05190945, 0.06098275, 0.08149659, 0.1325692, 0.2441351", \
                    "0.09877819, 0.1087766, 0.1249577, 0.1530508, 0.2054924, 0.3173445", \
                    "0.16221, 0.1800002, 0.2088689, 0.258643, 0.3434059, 0.4658355", \
                    "0.2969482, 0.3307231, 0.3867326, 0.4851255, 0.6536698, 0.8870903");
            }
            cell_fall ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02086076, 0.02382484, 0.02935467, 0.04152557, 0.07191679, 0.138843", \
                    "0.03519613, 0.0389442, 0.04503234, 0.05750844, 0.08831893, 0.1555041", \
                    "0.06193142, 0.07018225, 0.0837189, 0.1077593, 0.1503456, 0.2190993", \
                    "0.08443079, 0.09866672, 0.1219917, 0.1630077, 0.2348469, 0.3388262", \
                    "0.09563917, 0.1230445, 0.1682608, 0.247619, 0.3852274, 0.5807497");
            }
            rise_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02002426, 0.02594839, 0.0377459, 0.06542307, 0.1365484, 0.2946255", \
                    "0.02130505, 0.02633334, 0.03784617, 0.06547671, 0.1365684, 0.2946035", \
                    "0.04860253, 0.05403667, 0.0639041, 0.08237764, 0.140491, 0.2946299", \
                    "0.08918621, 0.09858282, 0.1142485, 0.1421213, 0.1932237, 0.3130176", \
                    "0.1819931, 0.2022603, 0.234749, 0.2891007, 0.3795322, 0.5111774");
            }
            fall_transition ("delay_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.01149787, 0.01490537, 0.0218689, 0.03800343, 0.07946919, 0.1714628", \
                    "0.01575153, 0.01811306, 0.02364395, 0.03828548, 0.07948852, 0.1714892", \
                    "0.03823269, 0.04292456, 0.05104989, 0.06615687, 0.09636334, 0.1747897", \
                    "0.07224715, 0.08006598, 0.09307116, 0.1161449, 0.15874, 0.2273038", \
                    "0.1572836, 0.1730369, 0.1981265, 0.2407623, 0.314257, 0.4238078");
            }
            }
            internal_power () {
                related_pin : "A";
            rise_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("0.02007408, 0.02231984, 0.02652496, 0.03582416, 0.05909632, 0.1104016", \
                    "0.01919952, 0.0213144, 0.02546608, 0.03491168, 0.05851616, 0.1100928", \
                    "0.01897776, 0.02095392, 0.02490384, 0.03409296, 0.05757296, 0.1093584", \
                    "0.01938528, 0.02127136, 0.02508192, 0.0340784, 0.05726768, 0.1088032", \
                    "0.02155184, 0.0232952, 0.0268928, 0.03551472, 0.05815696, 0.1090832");
            }
            fall_power ("power_template") {
                index_1("0.01, 0.05, 0.2, 0.5, 1.5");
                index_2("0.0005, 0.002, 0.005, 0.012, 0.03, 0.07");
                values("-0.00442904, -0.00607928, -0.009629216, -0.01833917, -0.04122101, -0.0923501", \
                    "-0.00573752, -0.007378704, -0.01079069, -0.01917464, -0.04167653, -0.09257566", \
                    "-0.006382768, -0.008196336, -0.01182878, -0.02036384, -0.0426852, -0.09320813", \
                    "-0.006078896, -0.008005808, -0.01182158, -0.02065906, -0.04331941, -0.09388066", \
                    "-0.00380792, -0.005897552, -0.009982992, -0.01928214, -0.0426683, -0.09396198");
            }
            }
        }
    }
}
