/* Written by ibsplitvt char (ibsplitvt/char/liberty.py) from build/extracted/tgmux2_1.spice at ss */
library ("tgmux2_1__ss") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 1.6;
    nom_temperature : 100;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        voltage : 1.6;
        temperature : 100;
    }
    default_operating_conditions : "ss_100C_1v60";
    default_max_transition : 1.5;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_leakage_power_density : 0;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VPWR", 1.6);
    lu_table_template ("delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
        index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
        index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
    }
    cell ("tgmux2_1") {
        area : 22.5216;
        cell_leakage_power : 0.02757771;
        leakage_power () {
            when : "!A0&!A1&!S";
            value : 0.0126428;
        }
        leakage_power () {
            when : "!A0&!A1&S";
            value : 0.0141937;
        }
        leakage_power () {
            when : "!A0&A1&!S";
            value : 0.0237256;
        }
        leakage_power () {
            when : "!A0&A1&S";
            value : 0.0399172;
        }
        leakage_power () {
            when : "A0&!A1&!S";
            value : 0.0383662;
        }
        leakage_power () {
            when : "A0&!A1&S";
            value : 0.0252768;
        }
        leakage_power () {
            when : "A0&A1&!S";
            value : 0.0324742;
        }
        leakage_power () {
            when : "A0&A1&S";
            value : 0.0340252;
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
            physical_connection : device_layer;
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
            physical_connection : device_layer;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A0") {
            direction : input;
            capacitance : 0.001624144;
            rise_capacitance : 0.001624006;
            fall_capacitance : 0.001624281;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.001626981;
            rise_capacitance : 0.001626813;
            fall_capacitance : 0.00162715;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : input;
            capacitance : 0.003170444;
            rise_capacitance : 0.003170406;
            fall_capacitance : 0.003170481;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A0&!S) | (A1&S)";
            max_capacitance : 0.173;
            max_transition : 3.41669;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A0";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A1&!S";
                sdf_cond : "!A1&!S";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.17285, 0.188959, 0.225521, 0.311546, 0.529669, 1.1018, 2.61424", \
                        "0.178352, 0.194462, 0.231024, 0.317055, 0.535193, 1.10733, 2.61975", \
                        "0.191026, 0.207136, 0.243693, 0.329708, 0.547855, 1.12001, 2.63244", \
                        "0.220303, 0.236406, 0.272931, 0.358833, 0.576915, 1.14917, 2.66167", \
                        "0.283018, 0.299088, 0.335503, 0.421178, 0.639118, 1.2116, 2.7244", \
                        "0.396997, 0.41436, 0.452451, 0.539284, 0.75725, 1.32983, 2.84303", \
                        "0.572856, 0.593485, 0.63602, 0.726316, 0.945208, 1.51814, 3.03146");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.044755, 0.0604345, 0.100837, 0.210143, 0.508544, 1.30516, 3.41649", \
                        "0.044759, 0.0604331, 0.100837, 0.210143, 0.508544, 1.30516, 3.41649", \
                        "0.044757, 0.0604349, 0.100837, 0.210144, 0.508544, 1.30516, 3.41649", \
                        "0.0447614, 0.0604392, 0.10085, 0.210157, 0.508545, 1.30516, 3.41649", \
                        "0.0450675, 0.060701, 0.101037, 0.210237, 0.508553, 1.30516, 3.41649", \
                        "0.0505121, 0.0659497, 0.105333, 0.212491, 0.508949, 1.30516, 3.41649", \
                        "0.0639232, 0.0789892, 0.116444, 0.219027, 0.511436, 1.30602, 3.41649");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.214239, 0.228344, 0.254344, 0.299478, 0.380766, 0.544343, 0.93039", \
                        "0.220388, 0.234247, 0.260159, 0.305287, 0.386574, 0.550149, 0.936195", \
                        "0.234487, 0.248273, 0.27416, 0.319298, 0.400593, 0.564171, 0.950219", \
                        "0.267685, 0.28144, 0.307299, 0.352465, 0.433805, 0.59741, 0.983473", \
                        "0.345046, 0.358764, 0.384619, 0.429916, 0.511427, 0.675131, 1.06125", \
                        "0.506612, 0.521633, 0.54927, 0.596338, 0.679099, 0.843426, 1.22972", \
                        "0.773935, 0.7938, 0.828139, 0.882904, 0.97407, 1.14562, 1.53448");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0499609, 0.0566061, 0.070795, 0.101688, 0.171958, 0.34973, 0.844427", \
                        "0.0499635, 0.0566052, 0.0707909, 0.101681, 0.171953, 0.349728, 0.844426", \
                        "0.0499653, 0.0566094, 0.0707956, 0.101679, 0.171947, 0.349724, 0.844426", \
                        "0.0499773, 0.0566411, 0.0708484, 0.101717, 0.171953, 0.349722, 0.844424", \
                        "0.0502586, 0.0569555, 0.071177, 0.101939, 0.172039, 0.349739, 0.844424", \
                        "0.0583898, 0.0642661, 0.0770093, 0.105769, 0.173998, 0.350482, 0.844557", \
                        "0.0850923, 0.0895835, 0.0989432, 0.124203, 0.189824, 0.361309, 0.847755");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "A1&!S";
                sdf_cond : "A1&!S";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.172891, 0.188989, 0.225526, 0.311522, 0.52964, 1.10177, 2.61421", \
                        "0.178394, 0.194492, 0.23103, 0.317032, 0.535164, 1.1073, 2.61972", \
                        "0.19107, 0.207167, 0.2437, 0.329686, 0.547828, 1.11998, 2.63241", \
                        "0.22035, 0.236442, 0.272941, 0.358815, 0.576893, 1.14914, 2.66165", \
                        "0.283076, 0.299136, 0.335526, 0.421174, 0.63911, 1.21159, 2.72439", \
                        "0.397061, 0.414415, 0.452485, 0.539289, 0.757251, 1.32983, 2.84304", \
                        "0.572915, 0.593539, 0.636059, 0.726321, 0.945203, 1.51813, 3.03146");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0447219, 0.0603911, 0.10078, 0.210105, 0.508539, 1.30516, 3.41649", \
                        "0.0447257, 0.0603895, 0.10078, 0.210104, 0.508539, 1.30516, 3.41649", \
                        "0.0447246, 0.0603914, 0.100781, 0.210105, 0.508539, 1.30516, 3.41649", \
                        "0.0447286, 0.0603962, 0.100794, 0.210118, 0.50854, 1.30516, 3.41649", \
                        "0.0450391, 0.0606621, 0.100983, 0.210198, 0.508548, 1.30516, 3.41649", \
                        "0.0504879, 0.0659156, 0.105282, 0.212449, 0.508943, 1.30516, 3.41649", \
                        "0.0639043, 0.0789618, 0.116397, 0.218973, 0.511422, 1.30602, 3.41649");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.214224, 0.228316, 0.254302, 0.299421, 0.380697, 0.544264, 0.930308", \
                        "0.220372, 0.234219, 0.260117, 0.305231, 0.386505, 0.55007, 0.936113", \
                        "0.234469, 0.248245, 0.274118, 0.319242, 0.400524, 0.564092, 0.950136", \
                        "0.267668, 0.281413, 0.307258, 0.352409, 0.433737, 0.597331, 0.983391", \
                        "0.345042, 0.35875, 0.38459, 0.429873, 0.511371, 0.675065, 1.06118", \
                        "0.506626, 0.52164, 0.549267, 0.596323, 0.679074, 0.843391, 1.22968", \
                        "0.77393, 0.793793, 0.828126, 0.882884, 0.974044, 1.14559, 1.53445");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0498907, 0.0565397, 0.0707361, 0.101641, 0.171922, 0.349707, 0.844417", \
                        "0.049893, 0.0565388, 0.0707319, 0.101634, 0.171917, 0.349705, 0.844417", \
                        "0.0498948, 0.0565429, 0.0707365, 0.101632, 0.171911, 0.349701, 0.844416", \
                        "0.0499071, 0.0565738, 0.0707896, 0.101669, 0.171917, 0.349698, 0.844415", \
                        "0.0501888, 0.0568886, 0.0711173, 0.101892, 0.172003, 0.349715, 0.844415", \
                        "0.0583363, 0.0642119, 0.0769598, 0.105729, 0.173966, 0.35046, 0.844548", \
                        "0.0850622, 0.0895494, 0.0989055, 0.12417, 0.189798, 0.36129, 0.847746");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A0&S";
                sdf_cond : "!A0&S";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.171335, 0.187452, 0.224022, 0.31008, 0.528329, 1.10058, 2.61307", \
                        "0.176839, 0.192957, 0.229527, 0.315592, 0.533856, 1.1061, 2.61859", \
                        "0.189568, 0.205685, 0.24225, 0.3283, 0.546573, 1.11884, 2.63133", \
                        "0.219153, 0.235264, 0.271796, 0.35773, 0.575931, 1.1483, 2.66087", \
                        "0.283377, 0.29945, 0.33586, 0.421547, 0.639593, 1.2122, 2.72509", \
                        "0.399418, 0.416808, 0.454918, 0.54176, 0.759796, 1.33249, 2.8458", \
                        "0.5774, 0.598115, 0.640746, 0.731089, 0.950026, 1.52303, 3.03645");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0447396, 0.0604085, 0.10081, 0.210171, 0.508669, 1.30531, 3.41664", \
                        "0.0447343, 0.0604114, 0.100809, 0.21017, 0.50867, 1.30531, 3.41664", \
                        "0.044738, 0.0604111, 0.100812, 0.210172, 0.50867, 1.30531, 3.41664", \
                        "0.0447415, 0.0604135, 0.100822, 0.210184, 0.508671, 1.30531, 3.41664", \
                        "0.0450501, 0.0606873, 0.101019, 0.210266, 0.508679, 1.30531, 3.41664", \
                        "0.0506563, 0.0660702, 0.105407, 0.212546, 0.509067, 1.30531, 3.41664", \
                        "0.0643685, 0.0794005, 0.116766, 0.219223, 0.5116, 1.30618, 3.41664");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.222791, 0.236837, 0.262815, 0.307989, 0.389382, 0.553151, 0.939336", \
                        "0.228929, 0.242742, 0.268636, 0.313805, 0.395197, 0.558964, 0.945148", \
                        "0.243011, 0.256758, 0.28263, 0.327809, 0.409208, 0.572979, 0.959165", \
                        "0.276166, 0.289887, 0.315731, 0.360935, 0.442379, 0.606176, 0.992377", \
                        "0.353295, 0.366985, 0.392822, 0.438149, 0.519764, 0.683664, 1.06992", \
                        "0.515015, 0.529935, 0.557433, 0.604372, 0.687148, 0.851638, 1.23807", \
                        "0.784296, 0.804029, 0.838141, 0.89268, 0.983712, 1.15528, 1.5442");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0500138, 0.0566412, 0.0708405, 0.101817, 0.172263, 0.350178, 0.844779", \
                        "0.0500122, 0.0566402, 0.0708364, 0.10181, 0.172258, 0.350176, 0.844779", \
                        "0.0500138, 0.0566443, 0.0708411, 0.101808, 0.172253, 0.350173, 0.844778", \
                        "0.0500282, 0.0566737, 0.0708958, 0.101846, 0.172262, 0.350171, 0.844777", \
                        "0.050343, 0.0570075, 0.071237, 0.102083, 0.172357, 0.350192, 0.844778", \
                        "0.0582102, 0.064038, 0.0767747, 0.105669, 0.174188, 0.350891, 0.844904", \
                        "0.0854552, 0.0895758, 0.0987062, 0.124029, 0.189851, 0.361556, 0.848031");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "A0&S";
                sdf_cond : "A0&S";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.171387, 0.187492, 0.224035, 0.310062, 0.528306, 1.10055, 2.61305", \
                        "0.176892, 0.192997, 0.229541, 0.315574, 0.533833, 1.10608, 2.61857", \
                        "0.18962, 0.205725, 0.242264, 0.328282, 0.54655, 1.11882, 2.63131", \
                        "0.219206, 0.235305, 0.27181, 0.357713, 0.57591, 1.14828, 2.66085", \
                        "0.283436, 0.299498, 0.335883, 0.42154, 0.639582, 1.21219, 2.72508", \
                        "0.399484, 0.416865, 0.454954, 0.541764, 0.759795, 1.33249, 2.8458", \
                        "0.577467, 0.598177, 0.640792, 0.731099, 0.950023, 1.52303, 3.03645");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0447075, 0.0603655, 0.100752, 0.210129, 0.508663, 1.30531, 3.41664", \
                        "0.0447032, 0.0603683, 0.100751, 0.210128, 0.508664, 1.30531, 3.41664", \
                        "0.0447054, 0.0603678, 0.100754, 0.21013, 0.508664, 1.30531, 3.41664", \
                        "0.0447101, 0.0603714, 0.100764, 0.210142, 0.508665, 1.30531, 3.41664", \
                        "0.045023, 0.0606491, 0.100964, 0.210225, 0.508672, 1.30531, 3.41664", \
                        "0.0506363, 0.0660383, 0.105357, 0.212502, 0.50906, 1.30531, 3.41664", \
                        "0.0643536, 0.0793781, 0.116722, 0.219169, 0.511584, 1.30618, 3.41664");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.222787, 0.236821, 0.262786, 0.307947, 0.389327, 0.553085, 0.939264", \
                        "0.228922, 0.242726, 0.268608, 0.313764, 0.395142, 0.558898, 0.945076", \
                        "0.243003, 0.256741, 0.2826, 0.327766, 0.409153, 0.572912, 0.959091", \
                        "0.276157, 0.28987, 0.315702, 0.360892, 0.442323, 0.606109, 0.992304", \
                        "0.353294, 0.366975, 0.3928, 0.438113, 0.519715, 0.683604, 1.06986", \
                        "0.515031, 0.529943, 0.557432, 0.604361, 0.687126, 0.851605, 1.23803", \
                        "0.784299, 0.804028, 0.838133, 0.892666, 0.983689, 1.15525, 1.54416");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.049967, 0.0565954, 0.0707989, 0.101782, 0.172234, 0.350157, 0.84477", \
                        "0.0499655, 0.0565944, 0.0707951, 0.101775, 0.172229, 0.350155, 0.84477", \
                        "0.0499671, 0.0565984, 0.0707997, 0.101773, 0.172224, 0.350152, 0.844769", \
                        "0.0499815, 0.0566283, 0.0708539, 0.101811, 0.172233, 0.35015, 0.844767", \
                        "0.0502968, 0.0569619, 0.0711954, 0.102047, 0.172328, 0.350172, 0.844769", \
                        "0.0581737, 0.0640012, 0.0767405, 0.10564, 0.174162, 0.350871, 0.844895", \
                        "0.0854391, 0.0895552, 0.0986815, 0.124006, 0.189831, 0.36154, 0.848023");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A0&A1";
                sdf_cond : "!A0&A1";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.127783, 0.14402, 0.18087, 0.267192, 0.485129, 1.05685, 2.56901", \
                        "0.132357, 0.148597, 0.185445, 0.271783, 0.489752, 1.06146, 2.5736", \
                        "0.143117, 0.159352, 0.196137, 0.282375, 0.500409, 1.07219, 2.58434", \
                        "0.167848, 0.183943, 0.220456, 0.30642, 0.524597, 1.09674, 2.60908", \
                        "0.214453, 0.230926, 0.267942, 0.353913, 0.572114, 1.1447, 2.65744", \
                        "0.277688, 0.29513, 0.333364, 0.420711, 0.640243, 1.21292, 2.72606", \
                        "0.345372, 0.365527, 0.407102, 0.496401, 0.715459, 1.29023, 2.80344");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0445681, 0.0602321, 0.100637, 0.210098, 0.508666, 1.30531, 3.41664", \
                        "0.0445662, 0.0602274, 0.100637, 0.210097, 0.508666, 1.30531, 3.41664", \
                        "0.0445435, 0.0602109, 0.100643, 0.210106, 0.508667, 1.30531, 3.41664", \
                        "0.0445084, 0.0602367, 0.10072, 0.210151, 0.508669, 1.30531, 3.41664", \
                        "0.046683, 0.0624112, 0.102355, 0.210683, 0.508708, 1.30531, 3.41664", \
                        "0.0520946, 0.0674005, 0.106723, 0.214468, 0.510718, 1.30534, 3.41664", \
                        "0.0651882, 0.0796447, 0.116464, 0.219272, 0.513004, 1.30826, 3.41669");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.198367, 0.211326, 0.236093, 0.280192, 0.360806, 0.524067, 0.910054", \
                        "0.203163, 0.216078, 0.240839, 0.284947, 0.365562, 0.528821, 0.914808", \
                        "0.215742, 0.228623, 0.253363, 0.297481, 0.378103, 0.541364, 0.927354", \
                        "0.247777, 0.260607, 0.285286, 0.32941, 0.410069, 0.573352, 0.959356", \
                        "0.323295, 0.336016, 0.360592, 0.404743, 0.4855, 0.648846, 1.0349", \
                        "0.477885, 0.492322, 0.519313, 0.565638, 0.647567, 0.811455, 1.19762", \
                        "0.720703, 0.740847, 0.778602, 0.841035, 0.939822, 1.11513, 1.50518");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0450513, 0.0523174, 0.067552, 0.0996368, 0.170865, 0.349287, 0.84434", \
                        "0.0450451, 0.0523081, 0.0675398, 0.0996232, 0.170856, 0.349284, 0.844339", \
                        "0.0449975, 0.0522682, 0.0675107, 0.0995983, 0.170836, 0.349274, 0.844337", \
                        "0.0449148, 0.0522064, 0.067492, 0.0995901, 0.170818, 0.349262, 0.844334", \
                        "0.0447663, 0.052131, 0.0675155, 0.0996288, 0.170811, 0.349242, 0.844328", \
                        "0.0538412, 0.0609231, 0.0750771, 0.104529, 0.173108, 0.350108, 0.844484", \
                        "0.0779004, 0.0887318, 0.108207, 0.141035, 0.204374, 0.369231, 0.850318");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A0&!A1";
                sdf_cond : "A0&!A1";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.195152, 0.214387, 0.253911, 0.340383, 0.558253, 1.13058, 2.64332", \
                        "0.203319, 0.221228, 0.259439, 0.345597, 0.563466, 1.13578, 2.64851", \
                        "0.219905, 0.236482, 0.273415, 0.359282, 0.577152, 1.14944, 2.66216", \
                        "0.254806, 0.270919, 0.30742, 0.393213, 0.611103, 1.18334, 2.69604", \
                        "0.330779, 0.346869, 0.383354, 0.469168, 0.687084, 1.2593, 2.77196", \
                        "0.460238, 0.476341, 0.512777, 0.598441, 0.816402, 1.38869, 2.90141", \
                        "0.662309, 0.678623, 0.715413, 0.801413, 1.01907, 1.59102, 3.10387");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0449304, 0.0605886, 0.100964, 0.210214, 0.508552, 1.30516, 3.41649", \
                        "0.0449082, 0.0605762, 0.100961, 0.210212, 0.508552, 1.30516, 3.41649", \
                        "0.0448829, 0.060565, 0.100956, 0.21021, 0.508552, 1.30516, 3.41649", \
                        "0.044876, 0.0605574, 0.100949, 0.210205, 0.508551, 1.30516, 3.41649", \
                        "0.04491, 0.0605866, 0.10097, 0.210211, 0.508552, 1.30516, 3.41649", \
                        "0.0451436, 0.0607823, 0.10098, 0.210172, 0.508585, 1.30516, 3.41649", \
                        "0.0462778, 0.0619463, 0.102165, 0.210703, 0.507882, 1.30468, 3.41649");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.170446, 0.18387, 0.209225, 0.253893, 0.335009, 0.498686, 0.884925", \
                        "0.176223, 0.18965, 0.215012, 0.259698, 0.340829, 0.504514, 0.890754", \
                        "0.189092, 0.202506, 0.227852, 0.272541, 0.353689, 0.517383, 0.903627", \
                        "0.217252, 0.230564, 0.255788, 0.300416, 0.381553, 0.545245, 0.931493", \
                        "0.285704, 0.298571, 0.32335, 0.367723, 0.448741, 0.612379, 0.998638", \
                        "0.393275, 0.405629, 0.429685, 0.473304, 0.553469, 0.716571, 1.10276", \
                        "0.51417, 0.526572, 0.550727, 0.594552, 0.67514, 0.838229, 1.22311");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0485821, 0.0554326, 0.0700016, 0.101359, 0.172039, 0.350078, 0.844751", \
                        "0.0486014, 0.0554528, 0.0700251, 0.101378, 0.172047, 0.350081, 0.844751", \
                        "0.0485411, 0.0554069, 0.0700079, 0.101378, 0.172047, 0.350079, 0.844751", \
                        "0.0480242, 0.0549891, 0.0697465, 0.101234, 0.171965, 0.350042, 0.844743", \
                        "0.0457216, 0.0531038, 0.0684235, 0.100402, 0.171483, 0.349832, 0.844702", \
                        "0.0453129, 0.0522793, 0.0672158, 0.0989, 0.169894, 0.348965, 0.844539", \
                        "0.0455414, 0.0525389, 0.0675533, 0.0993969, 0.170418, 0.348409, 0.842703");
                }
            }
            internal_power () {
                related_pin : "A0";
                when : "!A1&!S";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.009246583, 0.009339051, 0.009480555, 0.009682908, 0.009892314, 0.01003065, 0.01009672", \
                        "0.009219716, 0.009296282, 0.009431598, 0.009633514, 0.009844894, 0.009981507, 0.01004698", \
                        "0.009155159, 0.009225665, 0.009358086, 0.009558376, 0.00977032, 0.009909258, 0.009976187", \
                        "0.009069609, 0.009139102, 0.009268401, 0.009457117, 0.009662555, 0.009810177, 0.009883533", \
                        "0.008972987, 0.009034879, 0.009147362, 0.009310014, 0.009500942, 0.009673014, 0.009774015", \
                        "0.008899412, 0.008946281, 0.00903598, 0.009172615, 0.009344215, 0.009530433, 0.009672744", \
                        "0.008990993, 0.009019062, 0.009080793, 0.009187605, 0.00933338, 0.009513294, 0.009688869");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01042564, 0.01107302, 0.01190158, 0.01226551, 0.01239229, 0.01245573, 0.01248216", \
                        "0.01081635, 0.01130622, 0.01190993, 0.01221075, 0.01234117, 0.01240444, 0.01243063", \
                        "0.01135289, 0.0115942, 0.0119113, 0.01213766, 0.0122709, 0.01233509, 0.01236295", \
                        "0.01162343, 0.01170064, 0.0118513, 0.01203854, 0.01217615, 0.01224467, 0.01227541", \
                        "0.01157215, 0.01161983, 0.01173182, 0.01190519, 0.01205971, 0.01214692, 0.01218949", \
                        "0.01156172, 0.01158375, 0.01165525, 0.01179916, 0.01196798, 0.01208579, 0.01214774", \
                        "0.0117664, 0.01175528, 0.01177239, 0.01185775, 0.01200692, 0.01214732, 0.01223129");
                }
            }
            internal_power () {
                related_pin : "A0";
                when : "A1&!S";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.008423818, 0.008513726, 0.008654319, 0.008856531, 0.009065656, 0.009203441, 0.009269611", \
                        "0.008394407, 0.008470285, 0.008605522, 0.008807377, 0.009018301, 0.009154342, 0.009219961", \
                        "0.008328923, 0.008399477, 0.008531996, 0.008732161, 0.008943824, 0.009082174, 0.009149252", \
                        "0.008243295, 0.00831282, 0.008442104, 0.008630711, 0.008836013, 0.008984647, 0.009056553", \
                        "0.008146389, 0.008208347, 0.008320846, 0.008483437, 0.008674228, 0.008845873, 0.008947039", \
                        "0.008072522, 0.008119439, 0.008209203, 0.008345777, 0.008517384, 0.008703335, 0.008845779", \
                        "0.008163728, 0.008191781, 0.008253561, 0.008360423, 0.008506207, 0.008685837, 0.008861561");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01110717, 0.01181106, 0.01270826, 0.01309076, 0.01321769, 0.01328109, 0.01330747", \
                        "0.01154052, 0.01207256, 0.01272325, 0.01303602, 0.01316649, 0.01322973, 0.01325587", \
                        "0.01213767, 0.01239728, 0.01273252, 0.01296311, 0.01309624, 0.01316043, 0.01318823", \
                        "0.01244475, 0.01252391, 0.01267631, 0.0128639, 0.01300139, 0.0130699, 0.01310056", \
                        "0.01239737, 0.01244509, 0.01255707, 0.01273036, 0.01288482, 0.01297204, 0.01301451", \
                        "0.0123871, 0.01240918, 0.01248071, 0.0126246, 0.01279336, 0.01291111, 0.01297303", \
                        "0.0125917, 0.01258057, 0.01259768, 0.01268301, 0.01283212, 0.0129725, 0.01305643");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "!A0&S";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.007962358, 0.008050549, 0.008193314, 0.008402437, 0.008623606, 0.008770438, 0.008842956", \
                        "0.007930484, 0.008006809, 0.008144796, 0.008354072, 0.008576778, 0.00872425, 0.008792937", \
                        "0.007864198, 0.00793624, 0.008072501, 0.008279782, 0.008503324, 0.008652193, 0.008723939", \
                        "0.007778216, 0.007849436, 0.007982175, 0.008177802, 0.008394358, 0.008553319, 0.008629893", \
                        "0.0076802, 0.007743053, 0.007857711, 0.008025402, 0.008225928, 0.008407947, 0.008518549", \
                        "0.00760635, 0.007653619, 0.00774439, 0.007884241, 0.00806323, 0.008259011, 0.00841094", \
                        "0.007697957, 0.007726186, 0.007788476, 0.007897079, 0.008047589, 0.008235066, 0.008420242");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01175871, 0.01251252, 0.01349119, 0.0139117, 0.01405112, 0.0141212, 0.01415061", \
                        "0.01223087, 0.01280476, 0.01351586, 0.01385781, 0.01400054, 0.01407064, 0.01409974", \
                        "0.01289191, 0.01317254, 0.01353576, 0.01378448, 0.0139299, 0.01400078, 0.01403153", \
                        "0.01324599, 0.01332674, 0.01348491, 0.01368434, 0.01383338, 0.01390858, 0.01394218", \
                        "0.01320641, 0.01325359, 0.01336895, 0.0135507, 0.01371494, 0.01380825, 0.01385366", \
                        "0.01320123, 0.01322318, 0.01329558, 0.01344434, 0.01362058, 0.01374426, 0.01380926", \
                        "0.01341099, 0.01339918, 0.01341569, 0.01350266, 0.01365647, 0.01380224, 0.01388964");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "A0&S";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.007070049, 0.007155288, 0.007296982, 0.007505884, 0.007727093, 0.007874456, 0.007945508", \
                        "0.007035263, 0.007110796, 0.007248465, 0.007457599, 0.007680281, 0.007826733, 0.007897186", \
                        "0.006967866, 0.007039892, 0.00717617, 0.007383487, 0.007606892, 0.007754693, 0.007826588", \
                        "0.006881758, 0.006953043, 0.007085798, 0.00728146, 0.007497896, 0.007655789, 0.007734113", \
                        "0.006783699, 0.006846568, 0.006961227, 0.007129081, 0.00732947, 0.007512021, 0.007621173", \
                        "0.006709716, 0.006757065, 0.006847837, 0.006987802, 0.0071668, 0.007363129, 0.007513607", \
                        "0.006801187, 0.006829416, 0.006891724, 0.007000266, 0.007150959, 0.007339112, 0.007524438");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01249478, 0.01330975, 0.0143643, 0.01480612, 0.01494578, 0.015016, 0.01504524", \
                        "0.01301326, 0.01363327, 0.01439682, 0.01475243, 0.0148953, 0.01496537, 0.0149945", \
                        "0.01374055, 0.01404165, 0.01442544, 0.01467906, 0.01482445, 0.0148955, 0.01492626", \
                        "0.01413585, 0.01421874, 0.01437907, 0.01457885, 0.01472793, 0.01480318, 0.01483681", \
                        "0.01410068, 0.01414804, 0.01426334, 0.01444504, 0.01460939, 0.0147026, 0.01474807", \
                        "0.01409561, 0.01411752, 0.01418995, 0.01433879, 0.01451508, 0.01463878, 0.01470369", \
                        "0.01430539, 0.01429353, 0.01431015, 0.014397, 0.01455086, 0.01469656, 0.01478416");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "!A0&A1";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.006358446, 0.006448161, 0.006616793, 0.006853533, 0.007042658, 0.0071361, 0.007174375", \
                        "0.006261061, 0.006347111, 0.006514483, 0.006752537, 0.006944716, 0.007037336, 0.007076116", \
                        "0.006097999, 0.006182815, 0.006343646, 0.006571621, 0.00677055, 0.006870684, 0.00690871", \
                        "0.005877349, 0.005950464, 0.00608485, 0.006284178, 0.006497332, 0.0066343, 0.006690077", \
                        "0.005658704, 0.005715341, 0.005822545, 0.005992703, 0.006207022, 0.006387238, 0.006480682", \
                        "0.005587474, 0.005627312, 0.005707839, 0.005844881, 0.006038862, 0.006243102, 0.006383821", \
                        "0.005900888, 0.005922568, 0.005973974, 0.006074274, 0.006234259, 0.006436706, 0.006615479");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01240886, 0.01305361, 0.01386156, 0.01421024, 0.01431587, 0.01436821, 0.01438929", \
                        "0.01267597, 0.01315766, 0.01374526, 0.01403601, 0.01414935, 0.01420121, 0.01422162", \
                        "0.01302495, 0.01326498, 0.01358197, 0.01380405, 0.01392418, 0.01397646, 0.01399962", \
                        "0.01313359, 0.01322209, 0.01338571, 0.01357458, 0.01369958, 0.01375544, 0.01378018", \
                        "0.01301991, 0.01308247, 0.01321141, 0.01338595, 0.0135279, 0.01360229, 0.01363739", \
                        "0.01303136, 0.0130728, 0.0131702, 0.01332717, 0.01348595, 0.01358787, 0.01363884", \
                        "0.01341089, 0.01342362, 0.01347952, 0.01360095, 0.01375392, 0.01387429, 0.01393972");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "A0&!A1";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01416918, 0.01435845, 0.01457363, 0.0147574, 0.0149272, 0.01508505, 0.01517927", \
                        "0.01427073, 0.01434865, 0.01446706, 0.01463273, 0.01481024, 0.01496643, 0.01506253", \
                        "0.01424561, 0.0142704, 0.01435169, 0.01451081, 0.01469456, 0.01484821, 0.01494365", \
                        "0.01412384, 0.01417969, 0.0142922, 0.01446663, 0.01465303, 0.01480005, 0.01489374", \
                        "0.01412773, 0.0141931, 0.01431429, 0.01449135, 0.01468034, 0.01482497, 0.01491325", \
                        "0.0142208, 0.0142835, 0.01439778, 0.01456825, 0.01475912, 0.01491242, 0.01500632", \
                        "0.01448321, 0.01453771, 0.0146404, 0.01479883, 0.01499211, 0.01516158, 0.01526685");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.008226858, 0.008830039, 0.009556629, 0.009877312, 0.00999723, 0.010054, 0.01007759", \
                        "0.008616599, 0.00906037, 0.009588606, 0.009854504, 0.009974526, 0.01003252, 0.01005664", \
                        "0.009182004, 0.009397543, 0.009677257, 0.009878384, 0.009998858, 0.01005891, 0.01008434", \
                        "0.009608858, 0.009686731, 0.009827533, 0.009992236, 0.01011647, 0.01018241, 0.01021142", \
                        "0.009892505, 0.009945618, 0.01005939, 0.01022228, 0.01036706, 0.01045379, 0.01049452", \
                        "0.01049771, 0.01054029, 0.01063725, 0.01079031, 0.01094509, 0.01105093, 0.01110513", \
                        "0.0117164, 0.01175633, 0.01184577, 0.01198783, 0.0121389, 0.01225253, 0.01231684");
                }
            }
        }
    }
}
