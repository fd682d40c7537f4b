/* Written by ibsplitvt char (ibsplitvt/char/liberty.py) from build/extracted/ptl_xor2_1.spice at ss */
library ("ptl_xor2_1__ss") {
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
        index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
        index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
    }
    cell ("ptl_xor2_1") {
        area : 35.0336;
        cell_leakage_power : 0.06723415;
        leakage_power () {
            when : "!A&!B";
            value : 0.0672342;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0818987;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0672342;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0525695;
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
        pin ("A") {
            direction : input;
            capacitance : 0.005752994;
            rise_capacitance : 0.005752612;
            fall_capacitance : 0.005753375;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.003025816;
            rise_capacitance : 0.003025556;
            fall_capacitance : 0.003026075;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A^B";
            max_capacitance : 0.0769;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!B";
                sdf_cond : "!B";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.120988, 0.130127, 0.148343, 0.184428, 0.258284, 0.420129, 0.791269", \
                        "0.126114, 0.135252, 0.153465, 0.189537, 0.263388, 0.425241, 0.796388", \
                        "0.138836, 0.147964, 0.166147, 0.202151, 0.27595, 0.437824, 0.809013", \
                        "0.170117, 0.179185, 0.197243, 0.233052, 0.306725, 0.468654, 0.839986", \
                        "0.24158, 0.250753, 0.268875, 0.304671, 0.37842, 0.540433, 0.911971", \
                        "0.37384, 0.384175, 0.403897, 0.441287, 0.516284, 0.678549, 1.0501", \
                        "0.611522, 0.623795, 0.646051, 0.685918, 0.762605, 0.925296, 1.29739");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.035953, 0.0439855, 0.0617694, 0.101798, 0.194838, 0.41648, 0.93714", \
                        "0.0359562, 0.0439847, 0.061773, 0.101804, 0.19484, 0.416481, 0.937141", \
                        "0.0359073, 0.0439474, 0.0617459, 0.101796, 0.194845, 0.416481, 0.937141", \
                        "0.0357659, 0.0438264, 0.0616771, 0.101798, 0.194872, 0.416488, 0.937141", \
                        "0.0373775, 0.0451993, 0.0626314, 0.102425, 0.195258, 0.416588, 0.937143", \
                        "0.0446665, 0.0521809, 0.0688061, 0.107228, 0.198132, 0.417431, 0.937156", \
                        "0.0571573, 0.0640031, 0.0790183, 0.114901, 0.202617, 0.419575, 0.938288");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.206702, 0.213544, 0.226249, 0.24839, 0.287002, 0.360093, 0.516148", \
                        "0.211127, 0.217969, 0.230674, 0.252815, 0.29143, 0.364523, 0.52058", \
                        "0.224325, 0.231163, 0.243864, 0.266, 0.304621, 0.37772, 0.533778", \
                        "0.257776, 0.264612, 0.277303, 0.299429, 0.33805, 0.411162, 0.567228", \
                        "0.329287, 0.336095, 0.348746, 0.370837, 0.409466, 0.482614, 0.638713", \
                        "0.448227, 0.455002, 0.467607, 0.489679, 0.528373, 0.601623, 0.757775", \
                        "0.643916, 0.65065, 0.663185, 0.685187, 0.723862, 0.797183, 0.953536");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0295609, 0.0338044, 0.0421915, 0.0589833, 0.0947298, 0.17754, 0.378947", \
                        "0.029556, 0.0337998, 0.0421976, 0.0589837, 0.0947282, 0.177539, 0.378946", \
                        "0.029558, 0.0337986, 0.0421989, 0.058989, 0.0947297, 0.177539, 0.378946", \
                        "0.0295554, 0.0338022, 0.0422004, 0.0589933, 0.0947384, 0.177541, 0.378946", \
                        "0.0294948, 0.0337579, 0.0421841, 0.0590158, 0.0947554, 0.177543, 0.378945", \
                        "0.0294992, 0.0337782, 0.0422418, 0.0591267, 0.0948954, 0.177621, 0.378954", \
                        "0.0294261, 0.0337185, 0.042221, 0.0591339, 0.0949001, 0.177716, 0.379269");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "B";
                sdf_cond : "B";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.187049, 0.196231, 0.214549, 0.250779, 0.324786, 0.486752, 0.85798", \
                        "0.191489, 0.200671, 0.218988, 0.255218, 0.329226, 0.491193, 0.862419", \
                        "0.204778, 0.213959, 0.232276, 0.268506, 0.342516, 0.504485, 0.875708", \
                        "0.238271, 0.247452, 0.265767, 0.301995, 0.376008, 0.537986, 0.909207", \
                        "0.308326, 0.317501, 0.335801, 0.371999, 0.446016, 0.608037, 0.979308", \
                        "0.42319, 0.432397, 0.450717, 0.486877, 0.56079, 0.722866, 1.09421", \
                        "0.613206, 0.622509, 0.640956, 0.677254, 0.751332, 0.913262, 1.28431");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0359147, 0.0440738, 0.0620612, 0.102215, 0.195131, 0.416526, 0.937073", \
                        "0.0359032, 0.044078, 0.0620616, 0.102212, 0.195129, 0.416526, 0.937073", \
                        "0.0359064, 0.0440727, 0.0620558, 0.102211, 0.195128, 0.416526, 0.937073", \
                        "0.0358993, 0.0440733, 0.0620578, 0.10221, 0.195128, 0.416526, 0.937074", \
                        "0.0360021, 0.0441654, 0.0621388, 0.102287, 0.19518, 0.416539, 0.937074", \
                        "0.0363869, 0.04451, 0.0623955, 0.1024, 0.195197, 0.416555, 0.937076", \
                        "0.0372112, 0.0453005, 0.0631174, 0.103042, 0.195492, 0.416216, 0.936633");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.132043, 0.138868, 0.151507, 0.173502, 0.211969, 0.284988, 0.441019", \
                        "0.137461, 0.144289, 0.156932, 0.178929, 0.217401, 0.290426, 0.44646", \
                        "0.151011, 0.157843, 0.17049, 0.192491, 0.230973, 0.304012, 0.460056", \
                        "0.184654, 0.191467, 0.204089, 0.226092, 0.264615, 0.337701, 0.493779", \
                        "0.264664, 0.271413, 0.283958, 0.305945, 0.344568, 0.417794, 0.573983", \
                        "0.403986, 0.410697, 0.423185, 0.445099, 0.483699, 0.556958, 0.713281", \
                        "0.642428, 0.649213, 0.661814, 0.68385, 0.722522, 0.795863, 0.952178");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0292797, 0.0335404, 0.0419866, 0.0588811, 0.0947184, 0.177544, 0.378946", \
                        "0.0292768, 0.0335386, 0.0419857, 0.0588862, 0.0947206, 0.177545, 0.378945", \
                        "0.0293036, 0.0335624, 0.0420084, 0.0589042, 0.0947354, 0.17755, 0.378946", \
                        "0.029333, 0.0336049, 0.0420639, 0.0589656, 0.0947633, 0.177553, 0.378945", \
                        "0.0293623, 0.0336704, 0.0421802, 0.0590898, 0.0948187, 0.177551, 0.378939", \
                        "0.0294857, 0.0337673, 0.0422822, 0.0591965, 0.09486, 0.177489, 0.378909", \
                        "0.0299393, 0.0342172, 0.042707, 0.059606, 0.0952456, 0.177702, 0.378734");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A";
                sdf_cond : "!A";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.185982, 0.195618, 0.214681, 0.251789, 0.326359, 0.488509, 0.859864", \
                        "0.190837, 0.200472, 0.219535, 0.256642, 0.331212, 0.493362, 0.864716", \
                        "0.201988, 0.211621, 0.230681, 0.267783, 0.342349, 0.504495, 0.875847", \
                        "0.226904, 0.236533, 0.255584, 0.292672, 0.36722, 0.529356, 0.900707", \
                        "0.27434, 0.28397, 0.303006, 0.340044, 0.414537, 0.576684, 0.948089", \
                        "0.354125, 0.364621, 0.385037, 0.423709, 0.499375, 0.661954, 1.03343", \
                        "0.47399, 0.486175, 0.509348, 0.551541, 0.630096, 0.793734, 1.16592");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.038362, 0.0467224, 0.0648167, 0.104534, 0.196266, 0.416722, 0.937077", \
                        "0.0383603, 0.0467205, 0.0648145, 0.104532, 0.196265, 0.416722, 0.937077", \
                        "0.0383451, 0.0467032, 0.0647967, 0.104515, 0.196256, 0.41672, 0.937077", \
                        "0.0383117, 0.0466652, 0.0647578, 0.104479, 0.196237, 0.416716, 0.937077", \
                        "0.0384873, 0.0468097, 0.064853, 0.104529, 0.196254, 0.416718, 0.937077", \
                        "0.0425924, 0.0511681, 0.0693365, 0.108443, 0.198667, 0.41746, 0.937101", \
                        "0.0507325, 0.0598363, 0.0784386, 0.116917, 0.204338, 0.419944, 0.938268");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.273677, 0.280709, 0.293762, 0.316477, 0.355787, 0.429388, 0.585659", \
                        "0.279348, 0.28638, 0.299434, 0.322152, 0.361465, 0.435066, 0.591336", \
                        "0.293237, 0.30027, 0.313322, 0.33604, 0.375356, 0.448961, 0.605232", \
                        "0.326439, 0.33347, 0.346513, 0.36921, 0.408519, 0.482139, 0.638423", \
                        "0.404431, 0.411458, 0.424481, 0.447137, 0.48644, 0.560112, 0.716454", \
                        "0.567191, 0.574283, 0.587389, 0.610138, 0.649573, 0.723403, 0.879858", \
                        "0.84294, 0.85028, 0.863658, 0.886611, 0.926184, 1.00012, 1.15662");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0330171, 0.0370738, 0.0450797, 0.0611668, 0.0960118, 0.178058, 0.379052", \
                        "0.0330131, 0.0370685, 0.0450754, 0.0611638, 0.0960088, 0.178057, 0.379052", \
                        "0.0330101, 0.0370729, 0.0450815, 0.0611688, 0.0960083, 0.178057, 0.379052", \
                        "0.0330366, 0.0370947, 0.0451058, 0.0612, 0.0960355, 0.178065, 0.379053", \
                        "0.033297, 0.0373442, 0.0453432, 0.0614182, 0.0961898, 0.178126, 0.379064", \
                        "0.0352737, 0.0391278, 0.0468436, 0.0625623, 0.0969158, 0.17844, 0.379129", \
                        "0.0411975, 0.0439941, 0.0504884, 0.0650624, 0.0984104, 0.179093, 0.379265");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A";
                sdf_cond : "A";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.263274, 0.272318, 0.290392, 0.326308, 0.400091, 0.562083, 0.933337", \
                        "0.268898, 0.277942, 0.296016, 0.331932, 0.405715, 0.567707, 0.938961", \
                        "0.282669, 0.291713, 0.309787, 0.345702, 0.419485, 0.581477, 0.952731", \
                        "0.315754, 0.324798, 0.342872, 0.378787, 0.452566, 0.614557, 0.985813", \
                        "0.393665, 0.402709, 0.420782, 0.456693, 0.530464, 0.69245, 1.06372", \
                        "0.549963, 0.55905, 0.577187, 0.613155, 0.686939, 0.848934, 1.22024", \
                        "0.810914, 0.820177, 0.838574, 0.87484, 0.948843, 1.11092, 1.48232");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0353434, 0.0434061, 0.0612704, 0.101404, 0.194603, 0.416424, 0.937139", \
                        "0.0353407, 0.0434069, 0.0612701, 0.101406, 0.194603, 0.416423, 0.937139", \
                        "0.0353407, 0.0434056, 0.0612682, 0.101406, 0.194602, 0.416424, 0.93714", \
                        "0.0353417, 0.0434079, 0.061271, 0.101406, 0.194603, 0.416424, 0.93714", \
                        "0.035341, 0.0434066, 0.0612704, 0.101406, 0.194603, 0.416424, 0.93714", \
                        "0.0356013, 0.0436732, 0.0615295, 0.101604, 0.194692, 0.416438, 0.93714", \
                        "0.0365929, 0.0446891, 0.0625309, 0.102456, 0.195179, 0.416575, 0.937164");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.221583, 0.228462, 0.241224, 0.26342, 0.302061, 0.375149, 0.53119", \
                        "0.226439, 0.233318, 0.246081, 0.268277, 0.306918, 0.380007, 0.536047", \
                        "0.237524, 0.244402, 0.257163, 0.279358, 0.318, 0.391092, 0.547134", \
                        "0.262397, 0.269272, 0.282026, 0.304215, 0.342862, 0.415962, 0.572008", \
                        "0.309624, 0.316494, 0.329237, 0.351429, 0.390121, 0.46327, 0.619343", \
                        "0.386804, 0.39385, 0.406862, 0.429401, 0.468477, 0.541916, 0.698106", \
                        "0.501607, 0.509075, 0.52275, 0.546109, 0.586015, 0.660064, 0.816469");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0291964, 0.0334917, 0.0419668, 0.0588742, 0.0947157, 0.177552, 0.37895", \
                        "0.029196, 0.0334915, 0.0419672, 0.0588746, 0.0947158, 0.177552, 0.37895", \
                        "0.0291982, 0.0334937, 0.0419693, 0.0588774, 0.0947179, 0.177553, 0.37895", \
                        "0.0292068, 0.0335024, 0.0419803, 0.0588876, 0.0947242, 0.177554, 0.37895", \
                        "0.0293035, 0.033605, 0.0420972, 0.0589917, 0.0947839, 0.177575, 0.378953", \
                        "0.0306167, 0.0349324, 0.0433878, 0.0601188, 0.0955753, 0.177973, 0.379063", \
                        "0.0335828, 0.0379377, 0.0463376, 0.0627204, 0.0974455, 0.178903, 0.379293");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.01307173, 0.01313476, 0.0132508, 0.01344734, 0.01367092, 0.01384203, 0.01393841", \
                        "0.01289012, 0.01295168, 0.01306655, 0.01325769, 0.01348029, 0.01365282, 0.01375041", \
                        "0.01279739, 0.01285553, 0.01296802, 0.01314996, 0.01336427, 0.01354034, 0.0136447", \
                        "0.01324397, 0.0133002, 0.01339978, 0.01355337, 0.01374608, 0.01393056, 0.01405795", \
                        "0.01509534, 0.01513585, 0.01521129, 0.01533512, 0.01550487, 0.01569522, 0.0158573", \
                        "0.01923372, 0.01925287, 0.01929566, 0.01938518, 0.01952287, 0.01969784, 0.01987915", \
                        "0.02716657, 0.02715749, 0.02716036, 0.02719423, 0.0272861, 0.02742709, 0.02760083");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.02855392, 0.02861067, 0.02873807, 0.02896641, 0.02923172, 0.02940941, 0.02949896", \
                        "0.02817702, 0.02823429, 0.02836672, 0.02858849, 0.02884963, 0.02902803, 0.02911819", \
                        "0.02781765, 0.02787387, 0.0280005, 0.02822111, 0.02847888, 0.02865946, 0.02875015", \
                        "0.02753928, 0.02759515, 0.0277202, 0.02793698, 0.02819018, 0.02837321, 0.02846656", \
                        "0.02768904, 0.02774355, 0.02785973, 0.02806641, 0.02831204, 0.0285035, 0.02860832", \
                        "0.02839405, 0.02844233, 0.02854767, 0.02873351, 0.02897179, 0.02917303, 0.02929374", \
                        "0.03019469, 0.0302394, 0.03033191, 0.03049589, 0.03071786, 0.03092655, 0.0310665");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.02747058, 0.02753476, 0.02764647, 0.02783144, 0.02804354, 0.02821993, 0.02832897", \
                        "0.02706656, 0.02712906, 0.02724038, 0.02742082, 0.02763325, 0.02780938, 0.02791833", \
                        "0.02669431, 0.02675556, 0.02686704, 0.0270446, 0.02725757, 0.02743408, 0.02754283", \
                        "0.0264353, 0.02649393, 0.02660506, 0.02678262, 0.02699609, 0.02717397, 0.02728275", \
                        "0.02655441, 0.0266105, 0.0267167, 0.02688644, 0.02709544, 0.02727969, 0.02739647", \
                        "0.02715907, 0.02721105, 0.02731006, 0.02746833, 0.02766818, 0.02785745, 0.02798706", \
                        "0.02879591, 0.0288421, 0.02892945, 0.02906956, 0.02925535, 0.02944762, 0.02959621");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.01328293, 0.01334756, 0.0134821, 0.01369013, 0.0139195, 0.01407276, 0.0141539", \
                        "0.01313938, 0.01320597, 0.01334214, 0.01355039, 0.01377463, 0.01392889, 0.01401114", \
                        "0.01318952, 0.01325733, 0.01339397, 0.01360458, 0.01382567, 0.01398251, 0.01406812", \
                        "0.0139372, 0.0139991, 0.01412507, 0.01432246, 0.01454197, 0.01471187, 0.0148102", \
                        "0.01610323, 0.01615034, 0.01624477, 0.0164091, 0.01662515, 0.01682885, 0.01696485", \
                        "0.02039827, 0.0204357, 0.02051021, 0.02063488, 0.02081163, 0.0210226, 0.02119874", \
                        "0.02839754, 0.02843235, 0.02850012, 0.02860545, 0.02873931, 0.02890996, 0.02909965");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.02893369, 0.02897866, 0.02906651, 0.02921527, 0.02941343, 0.0296056, 0.02973775", \
                        "0.02881059, 0.02885834, 0.02894578, 0.02909243, 0.02929047, 0.0294824, 0.02961557", \
                        "0.028504, 0.02855187, 0.02863997, 0.02878703, 0.02898489, 0.02917657, 0.0293091", \
                        "0.02805738, 0.0281054, 0.02819362, 0.02834117, 0.02853807, 0.02872837, 0.02886037", \
                        "0.02798244, 0.02802793, 0.02811166, 0.02824987, 0.028438, 0.02863018, 0.02877051", \
                        "0.02857458, 0.02861094, 0.02868238, 0.0288037, 0.02897386, 0.02916677, 0.0293256", \
                        "0.03036817, 0.03039338, 0.03044451, 0.03054046, 0.0306867, 0.0308662, 0.03104324");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.03187738, 0.03187129, 0.03189285, 0.03200091, 0.03222715, 0.03244114, 0.03257603", \
                        "0.0317486, 0.03174205, 0.03176431, 0.03187732, 0.03209699, 0.0323116, 0.03244634", \
                        "0.03158651, 0.03158129, 0.03160265, 0.03171301, 0.03193265, 0.0321484, 0.03228332", \
                        "0.03140329, 0.03139636, 0.03141588, 0.03151956, 0.03173448, 0.03195326, 0.03209343", \
                        "0.03116764, 0.03115558, 0.03116222, 0.03124053, 0.03143064, 0.0316531, 0.03181148", \
                        "0.03116454, 0.03113381, 0.03110071, 0.03111299, 0.03123347, 0.03143311, 0.03161205", \
                        "0.0319091, 0.03185018, 0.03176564, 0.03168992, 0.03169683, 0.03182416, 0.03199775");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.03189917, 0.0319606, 0.03207942, 0.03227513, 0.03250888, 0.03270794, 0.03282209", \
                        "0.03175973, 0.03182145, 0.03193971, 0.03213235, 0.03236646, 0.03256544, 0.03268008", \
                        "0.03157035, 0.03163404, 0.03175229, 0.03194269, 0.03217692, 0.03237585, 0.03248975", \
                        "0.0313428, 0.03140658, 0.03152512, 0.03171494, 0.03194841, 0.03214718, 0.03226159", \
                        "0.03103802, 0.03110164, 0.03121957, 0.03140975, 0.03164163, 0.03183958, 0.03195623", \
                        "0.03091947, 0.03098126, 0.03109635, 0.03128121, 0.03150778, 0.0317068, 0.03183115", \
                        "0.03141955, 0.0314759, 0.03158258, 0.03175426, 0.03197463, 0.03217685, 0.03231367");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.03059757, 0.03067313, 0.03082861, 0.03107825, 0.03133874, 0.03150599, 0.03158491", \
                        "0.03048159, 0.0305581, 0.03071346, 0.03095949, 0.03122036, 0.03138731, 0.03146616", \
                        "0.03018752, 0.03026343, 0.03041804, 0.03066365, 0.0309247, 0.03109221, 0.03117158", \
                        "0.02976525, 0.02984019, 0.02999329, 0.03023619, 0.03049682, 0.03066654, 0.03074726", \
                        "0.02981155, 0.02988218, 0.03002469, 0.03025755, 0.03051748, 0.03069856, 0.030788", \
                        "0.03063336, 0.03069221, 0.0308129, 0.03102026, 0.0312756, 0.03148001, 0.03159318", \
                        "0.03281602, 0.03285619, 0.03294406, 0.03310634, 0.03333793, 0.03356902, 0.03372689");
                }
            }
        }
    }
}
