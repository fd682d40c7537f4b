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
            capacitance : 0.001624184;
            rise_capacitance : 0.001624087;
            fall_capacitance : 0.001624281;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.001627019;
            rise_capacitance : 0.001626894;
            fall_capacitance : 0.001627144;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : input;
            capacitance : 0.003170516;
            rise_capacitance : 0.003170556;
            fall_capacitance : 0.003170475;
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
                    values("0.214705, 0.228488, 0.254365, 0.29949, 0.38079, 0.544399, 0.930537", \
                        "0.220495, 0.234281, 0.260165, 0.305293, 0.386591, 0.550198, 0.936335", \
                        "0.234491, 0.248274, 0.274161, 0.319299, 0.400602, 0.564208, 0.950345", \
                        "0.267685, 0.28144, 0.307299, 0.352465, 0.433806, 0.597429, 0.98357", \
                        "0.345046, 0.358764, 0.384619, 0.429916, 0.511427, 0.675136, 1.06131", \
                        "0.506612, 0.521633, 0.54927, 0.596338, 0.679099, 0.843426, 1.22974", \
                        "0.773935, 0.7938, 0.828139, 0.882904, 0.97407, 1.14562, 1.53449");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0499647, 0.0566055, 0.0707939, 0.101684, 0.171948, 0.349717, 0.844419", \
                        "0.0499645, 0.0566049, 0.0707906, 0.101679, 0.171946, 0.349716, 0.844419", \
                        "0.0499653, 0.0566094, 0.0707956, 0.101679, 0.171944, 0.349715, 0.844419", \
                        "0.0499773, 0.0566411, 0.0708484, 0.101717, 0.171953, 0.349717, 0.844419", \
                        "0.0502586, 0.0569555, 0.071177, 0.101939, 0.172039, 0.349738, 0.844422", \
                        "0.0583898, 0.064266, 0.0770093, 0.105769, 0.173998, 0.350482, 0.844556", \
                        "0.0850923, 0.0895835, 0.0989432, 0.124203, 0.189823, 0.361309, 0.847754");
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
                    values("0.214688, 0.22846, 0.254324, 0.299433, 0.380721, 0.54432, 0.930455", \
                        "0.220478, 0.234253, 0.260123, 0.305237, 0.386522, 0.550119, 0.936253", \
                        "0.234473, 0.248246, 0.274118, 0.319243, 0.400533, 0.564129, 0.950262", \
                        "0.267668, 0.281413, 0.307258, 0.352409, 0.433738, 0.59735, 0.983488", \
                        "0.345042, 0.35875, 0.38459, 0.429873, 0.511371, 0.675069, 1.06124", \
                        "0.506626, 0.52164, 0.549267, 0.596323, 0.679074, 0.843391, 1.2297", \
                        "0.77393, 0.793793, 0.828126, 0.882884, 0.974044, 1.14559, 1.53445");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0498943, 0.0565384, 0.070735, 0.101637, 0.171912, 0.349693, 0.84441", \
                        "0.0498941, 0.0565385, 0.0707317, 0.101632, 0.17191, 0.349693, 0.84441", \
                        "0.0498949, 0.0565429, 0.0707365, 0.101632, 0.171908, 0.349692, 0.84441", \
                        "0.0499071, 0.0565738, 0.0707896, 0.101669, 0.171917, 0.349694, 0.84441", \
                        "0.0501888, 0.0568886, 0.0711173, 0.101892, 0.172003, 0.349714, 0.844412", \
                        "0.0583363, 0.0642118, 0.0769598, 0.105729, 0.173966, 0.35046, 0.844547", \
                        "0.0850622, 0.0895494, 0.0989055, 0.12417, 0.189796, 0.36129, 0.847746");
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
                    values("0.223228, 0.236973, 0.262836, 0.308, 0.389405, 0.553207, 0.939483", \
                        "0.229026, 0.242774, 0.268642, 0.313811, 0.395214, 0.559013, 0.945288", \
                        "0.243014, 0.256759, 0.28263, 0.32781, 0.409217, 0.573016, 0.95929", \
                        "0.276166, 0.289887, 0.315731, 0.360935, 0.44238, 0.606195, 0.992474", \
                        "0.353295, 0.366985, 0.392822, 0.438149, 0.519764, 0.683668, 1.06998", \
                        "0.515015, 0.529935, 0.557433, 0.604372, 0.687148, 0.851639, 1.23809", \
                        "0.784296, 0.804029, 0.838141, 0.89268, 0.983712, 1.15528, 1.5442");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0500098, 0.0566399, 0.0708399, 0.101813, 0.172254, 0.350165, 0.844772", \
                        "0.050011, 0.0566399, 0.0708362, 0.101809, 0.172251, 0.350164, 0.844772", \
                        "0.0500138, 0.0566443, 0.0708411, 0.101808, 0.172249, 0.350164, 0.844772", \
                        "0.0500282, 0.0566737, 0.0708958, 0.101846, 0.172261, 0.350166, 0.844772", \
                        "0.050343, 0.0570075, 0.071237, 0.102083, 0.172357, 0.350191, 0.844776", \
                        "0.0582102, 0.064038, 0.0767747, 0.105669, 0.174188, 0.350891, 0.844903", \
                        "0.0854552, 0.0895758, 0.0987062, 0.124029, 0.189851, 0.361556, 0.84803");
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
                    values("0.22322, 0.236956, 0.262807, 0.307958, 0.38935, 0.553141, 0.93941", \
                        "0.229018, 0.242757, 0.268613, 0.313769, 0.395159, 0.558947, 0.945215", \
                        "0.243006, 0.256742, 0.282601, 0.327768, 0.409162, 0.572949, 0.959216", \
                        "0.276157, 0.28987, 0.315702, 0.360892, 0.442325, 0.606128, 0.9924", \
                        "0.353294, 0.366975, 0.3928, 0.438113, 0.519716, 0.683608, 1.06991", \
                        "0.515031, 0.529944, 0.557432, 0.604361, 0.687126, 0.851605, 1.23805", \
                        "0.784299, 0.804028, 0.838133, 0.892666, 0.983689, 1.15525, 1.54416");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0499631, 0.0565941, 0.0707979, 0.101779, 0.172225, 0.350144, 0.844762", \
                        "0.0499642, 0.0565941, 0.0707949, 0.101774, 0.172222, 0.350143, 0.844763", \
                        "0.049967, 0.0565984, 0.0707997, 0.101773, 0.17222, 0.350143, 0.844763", \
                        "0.0499815, 0.0566283, 0.0708539, 0.101811, 0.172232, 0.350145, 0.844763", \
                        "0.0502968, 0.0569619, 0.0711954, 0.102047, 0.172328, 0.35017, 0.844766", \
                        "0.0581737, 0.0640012, 0.0767405, 0.10564, 0.174162, 0.350871, 0.844894", \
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
                    values("0.198453, 0.211354, 0.236099, 0.280198, 0.360824, 0.524118, 0.910196", \
                        "0.20318, 0.216084, 0.24084, 0.28495, 0.365575, 0.528866, 0.914944", \
                        "0.215743, 0.228623, 0.253363, 0.297482, 0.37811, 0.541398, 0.927474", \
                        "0.247777, 0.260607, 0.285286, 0.32941, 0.41007, 0.573369, 0.959449", \
                        "0.323295, 0.336016, 0.360592, 0.404743, 0.4855, 0.64885, 1.03495", \
                        "0.477885, 0.492322, 0.519313, 0.565638, 0.647567, 0.811455, 1.19763", \
                        "0.720703, 0.740847, 0.778602, 0.841035, 0.939822, 1.11513, 1.50518");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0450566, 0.0523188, 0.0675519, 0.0996349, 0.170857, 0.349275, 0.844333", \
                        "0.0450463, 0.0523085, 0.0675398, 0.0996223, 0.170851, 0.349273, 0.844332", \
                        "0.0449975, 0.0522682, 0.0675107, 0.0995981, 0.170833, 0.349267, 0.844331", \
                        "0.0449148, 0.0522064, 0.067492, 0.0995901, 0.170818, 0.349258, 0.844329", \
                        "0.0447663, 0.052131, 0.0675155, 0.0996288, 0.170811, 0.349241, 0.844325", \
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
                    values("0.202105, 0.218194, 0.254662, 0.340393, 0.558253, 1.13058, 2.64332", \
                        "0.207304, 0.223393, 0.259862, 0.345603, 0.563466, 1.13578, 2.64851", \
                        "0.220964, 0.237053, 0.273526, 0.359283, 0.577152, 1.14944, 2.66216", \
                        "0.254855, 0.270945, 0.307425, 0.393213, 0.611103, 1.18334, 2.69604", \
                        "0.330779, 0.346869, 0.383354, 0.469168, 0.687084, 1.2593, 2.77196", \
                        "0.460238, 0.476341, 0.512777, 0.598441, 0.816402, 1.38869, 2.90141", \
                        "0.662309, 0.678623, 0.715413, 0.801413, 1.01907, 1.59102, 3.10387");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0448872, 0.0605687, 0.100961, 0.210214, 0.508552, 1.30516, 3.41649", \
                        "0.0448873, 0.060566, 0.100959, 0.210212, 0.508552, 1.30516, 3.41649", \
                        "0.0448799, 0.0605631, 0.100955, 0.21021, 0.508552, 1.30516, 3.41649", \
                        "0.0448768, 0.0605571, 0.100948, 0.210205, 0.508551, 1.30516, 3.41649", \
                        "0.04491, 0.0605866, 0.10097, 0.210211, 0.508552, 1.30516, 3.41649", \
                        "0.0451436, 0.0607822, 0.10098, 0.210172, 0.508585, 1.30516, 3.41649", \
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
                    values("0.009274878, 0.009344898, 0.009479791, 0.009681971, 0.009892173, 0.01002983, 0.01009599", \
                        "0.00922619, 0.009296941, 0.009430526, 0.009633347, 0.009844828, 0.009981608, 0.01004785", \
                        "0.009153524, 0.009223531, 0.009356509, 0.009557521, 0.009770027, 0.009908663, 0.009974921", \
                        "0.00906792, 0.009136712, 0.009266714, 0.009456382, 0.009662184, 0.009811155, 0.009883813", \
                        "0.008971321, 0.009032544, 0.009145658, 0.009309318, 0.009500528, 0.00967222, 0.009775294", \
                        "0.008897672, 0.008944213, 0.009034656, 0.009171948, 0.00934384, 0.009529755, 0.009672846", \
                        "0.008989805, 0.009017177, 0.00907784, 0.009187014, 0.009332963, 0.009511129, 0.009689403");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01186605, 0.01192703, 0.01206772, 0.01225058, 0.0123868, 0.01245857, 0.01248457", \
                        "0.01181615, 0.01187786, 0.01201872, 0.0122022, 0.01233215, 0.01240327, 0.01242889", \
                        "0.01174624, 0.01180863, 0.01194797, 0.01213299, 0.01226378, 0.01233204, 0.01235734", \
                        "0.01165896, 0.01171797, 0.01185168, 0.01203357, 0.01217005, 0.01224122, 0.01226824", \
                        "0.01156886, 0.01161691, 0.01172832, 0.01190193, 0.01205621, 0.01214495, 0.0121818", \
                        "0.0115587, 0.01158105, 0.01165265, 0.01179689, 0.01196557, 0.01208513, 0.01214271", \
                        "0.01176379, 0.01175318, 0.01177004, 0.01185583, 0.01200535, 0.01214683, 0.01223005");
                }
            }
            internal_power () {
                related_pin : "A0";
                when : "A1&!S";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.00844701, 0.008518933, 0.008654035, 0.008855578, 0.009065323, 0.009202587, 0.00926885", \
                        "0.008400145, 0.008470848, 0.008604466, 0.008807001, 0.009018203, 0.009154394, 0.009220785", \
                        "0.008326479, 0.008397503, 0.008530481, 0.00873148, 0.008943513, 0.009081577, 0.009147984", \
                        "0.008241796, 0.008310684, 0.008440494, 0.008630133, 0.008835622, 0.008984006, 0.009056829", \
                        "0.008144925, 0.008206245, 0.008319288, 0.008482895, 0.008673808, 0.008845072, 0.008946695", \
                        "0.008070959, 0.008117549, 0.008207928, 0.008345223, 0.008516962, 0.00870261, 0.008845849", \
                        "0.008162005, 0.008190104, 0.008250895, 0.00835975, 0.008505547, 0.008685173, 0.008861996");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0126931, 0.01275412, 0.01289463, 0.01307451, 0.01321127, 0.01328389, 0.01330989", \
                        "0.01264246, 0.01270418, 0.01284335, 0.01302673, 0.01315654, 0.01322855, 0.01325415", \
                        "0.0125725, 0.01263374, 0.01277295, 0.01295788, 0.01308853, 0.01315735, 0.01318262", \
                        "0.01248394, 0.01254296, 0.01267669, 0.0128584, 0.01299576, 0.01306642, 0.01309339", \
                        "0.01239368, 0.0124419, 0.01255326, 0.01272678, 0.01288099, 0.01297003, 0.01300686", \
                        "0.0123838, 0.01240624, 0.01247786, 0.01262211, 0.0127907, 0.01291045, 0.01296798", \
                        "0.01258932, 0.0125783, 0.01259553, 0.01268095, 0.01283044, 0.01297199, 0.01305521");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "!A0&S";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.007982719, 0.008055031, 0.00819299, 0.008402402, 0.008623561, 0.008769792, 0.008842436", \
                        "0.007935005, 0.008007228, 0.008143854, 0.008353713, 0.008576553, 0.008722751, 0.008793811", \
                        "0.007862828, 0.007934603, 0.008070812, 0.008279439, 0.008502903, 0.008651614, 0.00872269", \
                        "0.007776216, 0.007847687, 0.007980697, 0.008177212, 0.008393828, 0.008552698, 0.008631774", \
                        "0.00767816, 0.007741263, 0.007856225, 0.008024804, 0.008225612, 0.00840709, 0.00851815", \
                        "0.007605062, 0.007652051, 0.007743198, 0.007883657, 0.008062939, 0.008258305, 0.008412597", \
                        "0.007696401, 0.007724661, 0.007785965, 0.007896433, 0.00804718, 0.008234477, 0.008420769");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01350047, 0.01356002, 0.01370376, 0.01389767, 0.01404395, 0.01412393, 0.0141529", \
                        "0.01345136, 0.01351144, 0.01365327, 0.01384807, 0.01399167, 0.01406935, 0.01409782", \
                        "0.01338102, 0.01344112, 0.0135829, 0.01377883, 0.0139216, 0.01399756, 0.01402582", \
                        "0.01329139, 0.0133491, 0.01348571, 0.0136784, 0.01382739, 0.013905, 0.01393485", \
                        "0.01320241, 0.01325008, 0.01336478, 0.01354681, 0.01371073, 0.01380624, 0.01384591", \
                        "0.01319834, 0.01321988, 0.01329244, 0.01344164, 0.01361772, 0.01374356, 0.0138042", \
                        "0.01340828, 0.01339682, 0.01341332, 0.01350048, 0.01365464, 0.01380172, 0.01388853");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "A0&S";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.007086897, 0.007159049, 0.007296666, 0.007505816, 0.007726855, 0.007873778, 0.007944955", \
                        "0.007038928, 0.007111119, 0.007247625, 0.007457367, 0.007680007, 0.007826785, 0.007898011", \
                        "0.006966879, 0.007038526, 0.007174632, 0.007382966, 0.007606486, 0.007755712, 0.007826937", \
                        "0.006880188, 0.006951579, 0.007084445, 0.007280723, 0.007497347, 0.007655165, 0.00773599", \
                        "0.006782013, 0.00684506, 0.006959878, 0.007128284, 0.007329132, 0.007511142, 0.007622352", \
                        "0.00670799, 0.006755771, 0.006846726, 0.006986996, 0.007166301, 0.007362376, 0.007515217", \
                        "0.006799825, 0.006828084, 0.006889564, 0.006999682, 0.007150452, 0.007338425, 0.007524866");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01439662, 0.01445618, 0.01459697, 0.01479094, 0.01493762, 0.01501856, 0.01504755", \
                        "0.01434518, 0.01440534, 0.014549, 0.01474375, 0.01488557, 0.0149641, 0.01499259", \
                        "0.01427503, 0.01433519, 0.01447816, 0.01467287, 0.01481692, 0.01489227, 0.01492055", \
                        "0.01418549, 0.01424418, 0.01437986, 0.01457347, 0.01472157, 0.01479961, 0.01482948", \
                        "0.01409632, 0.01414422, 0.0142588, 0.01444089, 0.01460483, 0.01470059, 0.01474039", \
                        "0.01409261, 0.01411456, 0.01418661, 0.01433585, 0.01451203, 0.01463811, 0.01469877", \
                        "0.01430296, 0.01429095, 0.01430754, 0.01439515, 0.01454883, 0.01469607, 0.01478288");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "!A0&A1";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.00635978, 0.006445255, 0.006615543, 0.006853032, 0.007042419, 0.007135867, 0.007174913", \
                        "0.006259718, 0.006345046, 0.006513238, 0.006752356, 0.006944884, 0.007038007, 0.007075491", \
                        "0.006094645, 0.006179478, 0.006342208, 0.006571054, 0.006770011, 0.006869547, 0.006908623", \
                        "0.005875229, 0.005948641, 0.006083393, 0.0062836, 0.006497036, 0.006632087, 0.006690367", \
                        "0.005657468, 0.00571358, 0.005821121, 0.00599201, 0.006206512, 0.006386373, 0.006481459", \
                        "0.005585932, 0.005625669, 0.00570627, 0.005844334, 0.006038389, 0.006242448, 0.006383917", \
                        "0.005899829, 0.005920906, 0.005972257, 0.006071963, 0.006233978, 0.006436099, 0.006615993");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0137712, 0.0138475, 0.01400175, 0.01418575, 0.01431707, 0.01437862, 0.01439889", \
                        "0.01360298, 0.01367979, 0.01383881, 0.01402199, 0.01414282, 0.01420345, 0.01422304", \
                        "0.01337934, 0.01345541, 0.01361137, 0.01379859, 0.01391663, 0.01397508, 0.01399409", \
                        "0.01316339, 0.01323645, 0.01338441, 0.01356745, 0.01369179, 0.01375286, 0.01377317", \
                        "0.01301664, 0.0130791, 0.01320727, 0.0133824, 0.01352418, 0.01360083, 0.01363022", \
                        "0.01302868, 0.01306987, 0.01316725, 0.01332462, 0.01348337, 0.01358721, 0.01363413", \
                        "0.01340891, 0.013422, 0.01347788, 0.01359917, 0.01375195, 0.01387386, 0.01393859");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "A0&!A1";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01439609, 0.01446284, 0.01458758, 0.01475733, 0.0149412, 0.0150973, 0.01519395", \
                        "0.01427255, 0.01433898, 0.01446123, 0.01463236, 0.01481612, 0.01497223, 0.01506729", \
                        "0.01415203, 0.01421842, 0.01433945, 0.01451262, 0.0146971, 0.01485053, 0.01494561", \
                        "0.0141021, 0.01416756, 0.01428955, 0.01446608, 0.0146528, 0.01480095, 0.01489282", \
                        "0.01412648, 0.01419124, 0.01431258, 0.01449119, 0.01468047, 0.01482477, 0.01491505", \
                        "0.01421937, 0.01428093, 0.01439615, 0.01456755, 0.01475888, 0.01491171, 0.01500678", \
                        "0.01448188, 0.01453653, 0.01463884, 0.01479836, 0.01499149, 0.01516047, 0.01526895");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.009491301, 0.009556943, 0.009690417, 0.009859572, 0.009985147, 0.01005331, 0.01007686", \
                        "0.00948126, 0.009543417, 0.009676297, 0.00984429, 0.009962561, 0.01003189, 0.01005604", \
                        "0.009507465, 0.009570241, 0.00970164, 0.009867435, 0.009986929, 0.0100584, 0.01008383", \
                        "0.009634738, 0.009697612, 0.009824115, 0.009985711, 0.01010961, 0.01018189, 0.01021092", \
                        "0.009888304, 0.00994083, 0.0100553, 0.01021757, 0.01036219, 0.01045321, 0.01049397", \
                        "0.01049456, 0.01053704, 0.01063438, 0.01078743, 0.01094217, 0.01105031, 0.01110456", \
                        "0.01172344, 0.01176308, 0.01185227, 0.01199341, 0.01213963, 0.01225193, 0.0123162");
                }
            }
        }
    }
}
