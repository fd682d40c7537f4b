/* Written by ibsplitvt char (ibsplitvt/char/liberty.py) from build/extracted/tgmux2_1.spice at tt */
library ("tgmux2_1__tt") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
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
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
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
        cell_leakage_power : 0.01432514;
        leakage_power () {
            when : "!A0&!A1&!S";
            value : 0.00830073;
        }
        leakage_power () {
            when : "!A0&!A1&S";
            value : 0.0108249;
        }
        leakage_power () {
            when : "!A0&A1&!S";
            value : 0.0163704;
        }
        leakage_power () {
            when : "!A0&A1&S";
            value : 0.0137782;
        }
        leakage_power () {
            when : "A0&!A1&!S";
            value : 0.0112536;
        }
        leakage_power () {
            when : "A0&!A1&S";
            value : 0.0188941;
        }
        leakage_power () {
            when : "A0&A1&!S";
            value : 0.0163275;
        }
        leakage_power () {
            when : "A0&A1&S";
            value : 0.0188517;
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
            capacitance : 0.001668225;
            rise_capacitance : 0.00166825;
            fall_capacitance : 0.0016682;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.001671072;
            rise_capacitance : 0.0016711;
            fall_capacitance : 0.001671044;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : input;
            capacitance : 0.003258042;
            rise_capacitance : 0.003258083;
            fall_capacitance : 0.003258;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(A0&!S) | (A1&S)";
            max_capacitance : 0.173;
            max_transition : 2.17157;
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
                    values("0.0978238, 0.107586, 0.129994, 0.183427, 0.319588, 0.676549, 1.6198", \
                        "0.102528, 0.112291, 0.134697, 0.188127, 0.324294, 0.681262, 1.62451", \
                        "0.113432, 0.123193, 0.145591, 0.19898, 0.33512, 0.692123, 1.6354", \
                        "0.136851, 0.146583, 0.168905, 0.22214, 0.358187, 0.715318, 1.65875", \
                        "0.178026, 0.188246, 0.211121, 0.264628, 0.40055, 0.757798, 1.7015", \
                        "0.233178, 0.244867, 0.269538, 0.324117, 0.460255, 0.817586, 1.76148", \
                        "0.286816, 0.301973, 0.331665, 0.389926, 0.526406, 0.883527, 1.82766");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0268189, 0.0366955, 0.0623305, 0.132054, 0.321992, 0.828314, 2.17013", \
                        "0.0268223, 0.0366922, 0.0623296, 0.132054, 0.321993, 0.828314, 2.17013", \
                        "0.0268277, 0.0366945, 0.0623337, 0.132058, 0.321993, 0.828314, 2.17013", \
                        "0.026903, 0.0367684, 0.0623921, 0.132085, 0.321995, 0.828314, 2.17013", \
                        "0.02934, 0.0390328, 0.0641478, 0.132862, 0.322065, 0.828315, 2.17013", \
                        "0.0357821, 0.0451873, 0.0690079, 0.135418, 0.323037, 0.828577, 2.17013", \
                        "0.0483985, 0.0588828, 0.0816055, 0.142569, 0.324749, 0.829387, 2.17055");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.113134, 0.121665, 0.139044, 0.170123, 0.223645, 0.327598, 0.568109", \
                        "0.118576, 0.127107, 0.144489, 0.175573, 0.229096, 0.333049, 0.573559", \
                        "0.131843, 0.140365, 0.157736, 0.188828, 0.242361, 0.346318, 0.58683", \
                        "0.163514, 0.172001, 0.189329, 0.220444, 0.274031, 0.378015, 0.618537", \
                        "0.233306, 0.24215, 0.260067, 0.291981, 0.346196, 0.450488, 0.691094", \
                        "0.351826, 0.362193, 0.383438, 0.421099, 0.480956, 0.588798, 0.830231", \
                        "0.54191, 0.554248, 0.579573, 0.627025, 0.700525, 0.818689, 1.06511");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0268844, 0.0329239, 0.045027, 0.0663406, 0.109066, 0.21612, 0.514877", \
                        "0.0268905, 0.0329225, 0.0450306, 0.0663376, 0.109064, 0.21612, 0.514877", \
                        "0.0268895, 0.0329259, 0.045043, 0.0663482, 0.109067, 0.21612, 0.514877", \
                        "0.0269184, 0.032974, 0.0451191, 0.0664135, 0.109087, 0.216123, 0.514877", \
                        "0.0292226, 0.0352565, 0.0472527, 0.0680473, 0.10994, 0.216443, 0.51494", \
                        "0.0372439, 0.0442771, 0.0582167, 0.080185, 0.119353, 0.221307, 0.516001", \
                        "0.0500458, 0.0579572, 0.0751403, 0.103915, 0.143149, 0.237294, 0.522812");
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
                    values("0.097865, 0.107621, 0.130015, 0.183428, 0.319583, 0.676543, 1.6198", \
                        "0.10257, 0.112326, 0.134719, 0.188129, 0.32429, 0.681256, 1.62451", \
                        "0.113477, 0.123232, 0.145615, 0.198985, 0.33512, 0.692122, 1.6354", \
                        "0.136906, 0.146632, 0.16894, 0.222156, 0.358199, 0.715329, 1.65876", \
                        "0.178084, 0.1883, 0.211164, 0.264653, 0.400571, 0.757819, 1.70152", \
                        "0.233233, 0.244922, 0.269586, 0.324148, 0.460279, 0.817611, 1.7615", \
                        "0.286863, 0.30202, 0.33171, 0.389958, 0.526426, 0.883548, 1.82768");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0268018, 0.0366722, 0.0622963, 0.132027, 0.321988, 0.828314, 2.17013", \
                        "0.0268051, 0.0366693, 0.0622955, 0.132027, 0.321988, 0.828315, 2.17013", \
                        "0.0268104, 0.0366712, 0.0622999, 0.132031, 0.321988, 0.828314, 2.17013", \
                        "0.0268903, 0.0367476, 0.0623603, 0.132059, 0.321991, 0.828314, 2.17013", \
                        "0.02933, 0.0390178, 0.0641199, 0.132835, 0.32206, 0.828315, 2.17013", \
                        "0.0357764, 0.0451758, 0.0689862, 0.135389, 0.323028, 0.828577, 2.17013", \
                        "0.0483871, 0.0588712, 0.0815894, 0.142539, 0.324732, 0.829387, 2.17055");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.113185, 0.121712, 0.139079, 0.170139, 0.223639, 0.327574, 0.568075", \
                        "0.118627, 0.127154, 0.144525, 0.175589, 0.229091, 0.333025, 0.573526", \
                        "0.131893, 0.140411, 0.157772, 0.188844, 0.242355, 0.346294, 0.586797", \
                        "0.163565, 0.172049, 0.189367, 0.220462, 0.274028, 0.377993, 0.618506", \
                        "0.233356, 0.2422, 0.260113, 0.292011, 0.346206, 0.45048, 0.691077", \
                        "0.351858, 0.362228, 0.383477, 0.421135, 0.480978, 0.588805, 0.830228", \
                        "0.541908, 0.554251, 0.579582, 0.627043, 0.70054, 0.818694, 1.06511");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0268561, 0.0328917, 0.0449846, 0.0662904, 0.109021, 0.216087, 0.514863", \
                        "0.0268612, 0.0328889, 0.0449888, 0.066287, 0.109018, 0.216086, 0.514863", \
                        "0.0268598, 0.0328944, 0.0450011, 0.0662976, 0.109022, 0.216087, 0.514863", \
                        "0.0268912, 0.0329423, 0.0450786, 0.0663636, 0.109042, 0.21609, 0.514863", \
                        "0.0292072, 0.0352382, 0.047225, 0.0680054, 0.109898, 0.216411, 0.514927", \
                        "0.0372282, 0.0442647, 0.0582046, 0.0801603, 0.11932, 0.221279, 0.515987", \
                        "0.0500252, 0.0579417, 0.0751315, 0.103906, 0.143129, 0.237268, 0.522796");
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
                    values("0.0968492, 0.106616, 0.129024, 0.182462, 0.318691, 0.675718, 1.61901", \
                        "0.101572, 0.111339, 0.133746, 0.187181, 0.323416, 0.68045, 1.62374", \
                        "0.112605, 0.122371, 0.144768, 0.198161, 0.334368, 0.691437, 1.63475", \
                        "0.136828, 0.146561, 0.168872, 0.222098, 0.358204, 0.715412, 1.65889", \
                        "0.179254, 0.189485, 0.212358, 0.265845, 0.401807, 0.759132, 1.70289", \
                        "0.23548, 0.247223, 0.271937, 0.326511, 0.462662, 0.820046, 1.764", \
                        "0.29043, 0.305679, 0.335509, 0.393846, 0.530315, 0.887463, 1.83164");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0268017, 0.0366675, 0.0622803, 0.132028, 0.322042, 0.828383, 2.17019", \
                        "0.0268052, 0.0366648, 0.0622796, 0.132029, 0.322043, 0.828383, 2.17019", \
                        "0.0268061, 0.0366648, 0.0622816, 0.132033, 0.322043, 0.828383, 2.17019", \
                        "0.0268938, 0.0367477, 0.0623477, 0.132062, 0.322045, 0.828383, 2.17019", \
                        "0.0294357, 0.0391071, 0.064165, 0.132852, 0.322113, 0.828383, 2.17019", \
                        "0.0360611, 0.0454297, 0.0691666, 0.13547, 0.32309, 0.828645, 2.17019", \
                        "0.0488173, 0.0593376, 0.0820301, 0.142801, 0.324844, 0.829476, 2.17062");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.117637, 0.12643, 0.14414, 0.175396, 0.229004, 0.333082, 0.573691", \
                        "0.123074, 0.13187, 0.149582, 0.180843, 0.234452, 0.338529, 0.579139", \
                        "0.136319, 0.145106, 0.162809, 0.194077, 0.247697, 0.351779, 0.59239", \
                        "0.167911, 0.176668, 0.194332, 0.225628, 0.279304, 0.383416, 0.624037", \
                        "0.237392, 0.246516, 0.264789, 0.296888, 0.351185, 0.455603, 0.696309", \
                        "0.356015, 0.366686, 0.388451, 0.426435, 0.4863, 0.594165, 0.835662", \
                        "0.547079, 0.55958, 0.585347, 0.633515, 0.707206, 0.825409, 1.07192");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0280695, 0.0340503, 0.0458712, 0.0667489, 0.109338, 0.216435, 0.515119", \
                        "0.0280745, 0.0340466, 0.0458694, 0.0667492, 0.109338, 0.216434, 0.515118", \
                        "0.0280766, 0.0340546, 0.0458831, 0.0667601, 0.10934, 0.216434, 0.515119", \
                        "0.0281134, 0.0341136, 0.0459774, 0.06684, 0.10937, 0.21644, 0.515119", \
                        "0.030408, 0.03643, 0.0481576, 0.0684868, 0.110217, 0.21676, 0.515183", \
                        "0.0383393, 0.0455649, 0.0594894, 0.0808286, 0.119541, 0.221506, 0.516212", \
                        "0.0509133, 0.0590245, 0.0766099, 0.105281, 0.143683, 0.237625, 0.52309");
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
                    values("0.0969059, 0.106666, 0.129058, 0.182473, 0.318698, 0.675725, 1.61901", \
                        "0.101629, 0.111389, 0.13378, 0.187193, 0.323423, 0.680457, 1.62374", \
                        "0.112661, 0.12242, 0.144802, 0.198173, 0.334374, 0.691444, 1.63476", \
                        "0.136886, 0.146613, 0.16891, 0.222114, 0.358216, 0.715423, 1.6589", \
                        "0.179314, 0.189542, 0.212403, 0.265869, 0.401827, 0.759152, 1.70291", \
                        "0.235539, 0.247281, 0.271988, 0.326542, 0.462685, 0.82007, 1.76402", \
                        "0.290483, 0.305733, 0.335561, 0.393883, 0.530337, 0.887486, 1.83166");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0267865, 0.0366433, 0.0622437, 0.131998, 0.322037, 0.828383, 2.17019", \
                        "0.0267873, 0.0366412, 0.0622432, 0.131999, 0.322037, 0.828383, 2.17019", \
                        "0.026789, 0.0366419, 0.0622457, 0.132002, 0.322037, 0.828383, 2.17019", \
                        "0.0268813, 0.0367266, 0.0623143, 0.132032, 0.322039, 0.828383, 2.17019", \
                        "0.0294254, 0.0390921, 0.0641363, 0.132823, 0.322106, 0.828383, 2.17019", \
                        "0.0360568, 0.0454216, 0.0691453, 0.135439, 0.32308, 0.828645, 2.17019", \
                        "0.0488126, 0.0593322, 0.0820174, 0.142771, 0.324826, 0.829475, 2.17062");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.117692, 0.126482, 0.144182, 0.175419, 0.229006, 0.333064, 0.573664", \
                        "0.12313, 0.131922, 0.149625, 0.180867, 0.234454, 0.338513, 0.579112", \
                        "0.136374, 0.145157, 0.162851, 0.1941, 0.247699, 0.351762, 0.592362", \
                        "0.167966, 0.176719, 0.194374, 0.22565, 0.279307, 0.383399, 0.62401", \
                        "0.237447, 0.24657, 0.264837, 0.29692, 0.351198, 0.455597, 0.696293", \
                        "0.356057, 0.36673, 0.388496, 0.426474, 0.486325, 0.594174, 0.83566", \
                        "0.547102, 0.559606, 0.585376, 0.633548, 0.707233, 0.825425, 1.07192");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0280506, 0.0340288, 0.0458395, 0.0667075, 0.109299, 0.216404, 0.515105", \
                        "0.028057, 0.0340237, 0.0458368, 0.0667075, 0.109299, 0.216403, 0.515105", \
                        "0.0280587, 0.0340339, 0.0458514, 0.0667183, 0.109301, 0.216403, 0.515105", \
                        "0.0280974, 0.0340921, 0.045946, 0.0667992, 0.109331, 0.21641, 0.515105", \
                        "0.0304, 0.0364176, 0.0481343, 0.0684509, 0.11018, 0.21673, 0.51517", \
                        "0.0383359, 0.0455616, 0.0594826, 0.0808083, 0.119512, 0.221479, 0.516198", \
                        "0.0509071, 0.0590206, 0.0766087, 0.105275, 0.143665, 0.237601, 0.523074");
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
                    values("0.0721545, 0.0819899, 0.104571, 0.15822, 0.294307, 0.650997, 1.59406", \
                        "0.0761262, 0.0859633, 0.108532, 0.162148, 0.298257, 0.654969, 1.59804", \
                        "0.0853523, 0.0951493, 0.117594, 0.171025, 0.307171, 0.664049, 1.60721", \
                        "0.102809, 0.112714, 0.135132, 0.188393, 0.324548, 0.681729, 1.62512", \
                        "0.121635, 0.131896, 0.154852, 0.208694, 0.345176, 0.702491, 1.64617", \
                        "0.128478, 0.139899, 0.164106, 0.218315, 0.354695, 0.712843, 1.65669", \
                        "0.0871597, 0.101384, 0.12912, 0.185226, 0.321195, 0.67873, 1.62369");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0266899, 0.0365476, 0.062177, 0.131987, 0.322041, 0.828383, 2.17019", \
                        "0.0266844, 0.0365428, 0.0621768, 0.131989, 0.322041, 0.828383, 2.17019", \
                        "0.0266438, 0.0365252, 0.0621937, 0.132005, 0.322042, 0.828383, 2.17019", \
                        "0.0275887, 0.0373848, 0.0627227, 0.132156, 0.32205, 0.828383, 2.17019", \
                        "0.0300795, 0.0397214, 0.0648481, 0.133948, 0.322725, 0.828384, 2.17019", \
                        "0.0358953, 0.0451222, 0.0688753, 0.135649, 0.324116, 0.82951, 2.17019", \
                        "0.0472217, 0.0568311, 0.0786237, 0.140556, 0.325026, 0.830631, 2.17157");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.104815, 0.112561, 0.128391, 0.157331, 0.209301, 0.312516, 0.552845", \
                        "0.109343, 0.117078, 0.132894, 0.161824, 0.213784, 0.316993, 0.55732", \
                        "0.121879, 0.129581, 0.145347, 0.174244, 0.226188, 0.329387, 0.569711", \
                        "0.153094, 0.160735, 0.176407, 0.205261, 0.257213, 0.360414, 0.600743", \
                        "0.218332, 0.226405, 0.242725, 0.272032, 0.324275, 0.427627, 0.667992", \
                        "0.323448, 0.332816, 0.352244, 0.388297, 0.448266, 0.556714, 0.798335", \
                        "0.494439, 0.505071, 0.527382, 0.570745, 0.646397, 0.769669, 1.01766");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0235282, 0.0292474, 0.0409157, 0.0626101, 0.106838, 0.215198, 0.514681", \
                        "0.0235093, 0.0292222, 0.0408861, 0.0625763, 0.106817, 0.215188, 0.514679", \
                        "0.0234734, 0.0291811, 0.0408288, 0.0625126, 0.106769, 0.215168, 0.514675", \
                        "0.0234244, 0.0291243, 0.0407739, 0.0624512, 0.10671, 0.215137, 0.514667", \
                        "0.0258578, 0.0315468, 0.0427506, 0.0635328, 0.107164, 0.215308, 0.514702", \
                        "0.0313385, 0.0382617, 0.0527372, 0.077678, 0.120082, 0.222757, 0.516524", \
                        "0.0373521, 0.0452655, 0.0627154, 0.0964328, 0.148503, 0.245115, 0.526614");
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
                    values("0.12016, 0.129915, 0.152265, 0.205483, 0.341417, 0.698507, 1.642", \
                        "0.125181, 0.134935, 0.157286, 0.210512, 0.346453, 0.703531, 1.64702", \
                        "0.138633, 0.148388, 0.170741, 0.22398, 0.359932, 0.716987, 1.66046", \
                        "0.170881, 0.180636, 0.20299, 0.256245, 0.392216, 0.749238, 1.69269", \
                        "0.231463, 0.241202, 0.263571, 0.316843, 0.452817, 0.809861, 1.75334", \
                        "0.327219, 0.337052, 0.359497, 0.412748, 0.548473, 0.905577, 1.84912", \
                        "0.481146, 0.491199, 0.513944, 0.567569, 0.703631, 1.06048, 2.00394");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0269896, 0.0368608, 0.0624726, 0.132123, 0.322, 0.828314, 2.17013", \
                        "0.0269874, 0.0368558, 0.0624701, 0.132121, 0.322, 0.828314, 2.17013", \
                        "0.0269746, 0.0368498, 0.062464, 0.13212, 0.321999, 0.828314, 2.17013", \
                        "0.0269839, 0.0368551, 0.0624669, 0.132118, 0.321999, 0.828314, 2.17013", \
                        "0.0270325, 0.0369248, 0.0625749, 0.132206, 0.32201, 0.828315, 2.17013", \
                        "0.0276062, 0.0374653, 0.0629838, 0.132259, 0.321778, 0.828303, 2.17013", \
                        "0.0289696, 0.0387423, 0.0641274, 0.133216, 0.322098, 0.827811, 2.16995");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0824894, 0.0910351, 0.108287, 0.138997, 0.192256, 0.296175, 0.536734", \
                        "0.0873488, 0.09589, 0.113135, 0.143847, 0.197111, 0.301032, 0.541592", \
                        "0.098003, 0.106452, 0.123551, 0.154113, 0.207289, 0.31117, 0.551722", \
                        "0.124338, 0.132271, 0.148591, 0.178317, 0.230944, 0.334563, 0.575062", \
                        "0.176735, 0.184534, 0.200076, 0.228338, 0.279729, 0.382791, 0.623152", \
                        "0.21246, 0.220215, 0.23572, 0.264042, 0.315465, 0.418136, 0.657601", \
                        "0.226559, 0.234332, 0.249887, 0.278321, 0.329954, 0.433044, 0.672982");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0269711, 0.0329948, 0.0449455, 0.0660973, 0.108999, 0.21629, 0.515082", \
                        "0.0269367, 0.0329671, 0.0449304, 0.0660907, 0.108994, 0.216288, 0.515082", \
                        "0.0264548, 0.0325164, 0.0445453, 0.065804, 0.108832, 0.21622, 0.515067", \
                        "0.0242235, 0.0303263, 0.0424687, 0.0641361, 0.107859, 0.215814, 0.514982", \
                        "0.0275329, 0.0324091, 0.0424964, 0.0625962, 0.106447, 0.215195, 0.514852", \
                        "0.0275998, 0.032473, 0.0425991, 0.0627628, 0.106288, 0.214246, 0.51385", \
                        "0.0277629, 0.0326497, 0.0428154, 0.063051, 0.106715, 0.215008, 0.513772");
                }
            }
            internal_power () {
                related_pin : "A0";
                when : "!A1&!S";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01146673, 0.01154318, 0.0117108, 0.01199377, 0.01231235, 0.01253073, 0.01263601", \
                        "0.01138786, 0.01146407, 0.01163149, 0.01191372, 0.01223355, 0.01245301, 0.0125583", \
                        "0.01128436, 0.01136067, 0.0115258, 0.01180002, 0.01211439, 0.01234081, 0.0124515", \
                        "0.01118331, 0.0112519, 0.01139945, 0.01164012, 0.0119355, 0.01218794, 0.01232739", \
                        "0.01112912, 0.01117356, 0.01127993, 0.0114735, 0.01174115, 0.01202056, 0.01221586", \
                        "0.01131905, 0.0113325, 0.0113814, 0.0115125, 0.01173181, 0.01200809, 0.0122556", \
                        "0.01220331, 0.01217906, 0.01216122, 0.01219961, 0.01233937, 0.01257056, 0.01283906");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01507958, 0.01511657, 0.01524599, 0.01543854, 0.01558348, 0.01566906, 0.015698", \
                        "0.01498471, 0.01502143, 0.0151487, 0.01534271, 0.01549049, 0.01556981, 0.01559833", \
                        "0.01486574, 0.0149025, 0.01502598, 0.01521962, 0.01536852, 0.01544784, 0.01547726", \
                        "0.01474925, 0.01477691, 0.01488336, 0.01507008, 0.01523386, 0.0153256, 0.01536215", \
                        "0.01475438, 0.01474862, 0.01480299, 0.01495783, 0.01514323, 0.01526669, 0.0153225", \
                        "0.01516805, 0.01510125, 0.01505438, 0.01511594, 0.01527169, 0.01541423, 0.01549016", \
                        "0.01637883, 0.01624093, 0.01605416, 0.0159445, 0.01599433, 0.01611282, 0.01619694");
                }
            }
            internal_power () {
                related_pin : "A0";
                when : "A1&!S";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01041675, 0.0104953, 0.01066293, 0.01094564, 0.0112637, 0.01148117, 0.01158649", \
                        "0.01033995, 0.01041636, 0.01058364, 0.01086578, 0.01118508, 0.01140328, 0.01150862", \
                        "0.01023645, 0.01031291, 0.01047809, 0.01075216, 0.01106599, 0.01129118, 0.01140191", \
                        "0.01013511, 0.01020376, 0.01035104, 0.01059154, 0.0108868, 0.01113832, 0.01127964", \
                        "0.01008031, 0.01012486, 0.01023114, 0.01042457, 0.01069207, 0.01097094, 0.01116631", \
                        "0.01026976, 0.01028168, 0.01033235, 0.01046318, 0.01068239, 0.01095849, 0.01120604", \
                        "0.01115369, 0.01112938, 0.01111163, 0.01115002, 0.01128961, 0.01152069, 0.0117892");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01612651, 0.01616752, 0.01629325, 0.01648554, 0.01663014, 0.01671718, 0.01674612", \
                        "0.01603232, 0.01607149, 0.01619885, 0.01639275, 0.01653803, 0.01661801, 0.01664656", \
                        "0.01591345, 0.01595038, 0.01607384, 0.01626727, 0.01641606, 0.01649588, 0.01652531", \
                        "0.01579659, 0.01582445, 0.01593099, 0.01611773, 0.01628138, 0.01637345, 0.01641011", \
                        "0.01580173, 0.01579619, 0.01585067, 0.01600546, 0.01619078, 0.01631456, 0.01637032", \
                        "0.01621544, 0.01614866, 0.01610297, 0.01616352, 0.01631937, 0.01646207, 0.01653792", \
                        "0.01742694, 0.01728822, 0.01710167, 0.01699201, 0.01704187, 0.0171604, 0.01724449");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "!A0&S";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.009753917, 0.009834585, 0.01000665, 0.01029934, 0.01063187, 0.0108611, 0.01097177", \
                        "0.009675149, 0.00975605, 0.009928153, 0.01022008, 0.01055387, 0.01078456, 0.01089524", \
                        "0.009572998, 0.009653126, 0.009823284, 0.0101067, 0.01043479, 0.01067292, 0.01078905", \
                        "0.009470289, 0.009542059, 0.009692045, 0.009939208, 0.01024722, 0.01051276, 0.01066307", \
                        "0.009417853, 0.009463523, 0.009569624, 0.009766274, 0.01004377, 0.0103363, 0.0105442", \
                        "0.009609788, 0.009621358, 0.009671317, 0.00980271, 0.0100277, 0.01031473, 0.01057486", \
                        "0.01049104, 0.01046477, 0.01044776, 0.01048575, 0.01062763, 0.01086613, 0.01114724");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01726045, 0.01729681, 0.0174178, 0.01761427, 0.01776583, 0.01785842, 0.01788947", \
                        "0.01716575, 0.01719771, 0.01732352, 0.01752152, 0.01767398, 0.0177589, 0.01778959", \
                        "0.01704432, 0.01707636, 0.01719627, 0.01739408, 0.01754987, 0.01763441, 0.0176658", \
                        "0.01692735, 0.0169489, 0.01705234, 0.01724197, 0.01741161, 0.01750817, 0.01754673", \
                        "0.01692967, 0.01692058, 0.01697186, 0.01712735, 0.01731743, 0.01744501, 0.01750294", \
                        "0.01734331, 0.01727475, 0.01722363, 0.01728297, 0.01744146, 0.01758816, 0.01766634", \
                        "0.01855783, 0.01841545, 0.01822277, 0.01810853, 0.0181585, 0.01828037, 0.01836705");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "A0&S";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.008617918, 0.008698363, 0.008870129, 0.009162633, 0.009495215, 0.009724973, 0.00983571", \
                        "0.008539473, 0.008620117, 0.008791918, 0.009083774, 0.009417382, 0.009648418, 0.009759173", \
                        "0.008437251, 0.008517252, 0.00868696, 0.008970464, 0.009298402, 0.009536908, 0.009653081", \
                        "0.008334451, 0.008405951, 0.008555594, 0.00880281, 0.00911084, 0.00937676, 0.009527115", \
                        "0.008281726, 0.00832718, 0.008432213, 0.008629695, 0.008907203, 0.009200303, 0.00940644", \
                        "0.008471832, 0.008484814, 0.008534809, 0.008665787, 0.008890768, 0.009178714, 0.009437087", \
                        "0.009354129, 0.009328059, 0.009311085, 0.009349113, 0.009490538, 0.009728306, 0.01000944");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01839788, 0.01843028, 0.01855127, 0.01875206, 0.01890384, 0.01899361, 0.01902451", \
                        "0.01829987, 0.01833444, 0.01845762, 0.01865583, 0.01880828, 0.01889424, 0.01892478", \
                        "0.01817856, 0.01821046, 0.01833047, 0.01852836, 0.01868433, 0.01876953, 0.01880097", \
                        "0.01806163, 0.01808471, 0.01818659, 0.01837627, 0.01854585, 0.01864312, 0.01868158", \
                        "0.01806379, 0.01805481, 0.01810614, 0.01826166, 0.01845185, 0.01857981, 0.01863776", \
                        "0.01847899, 0.01840924, 0.01835806, 0.01841759, 0.01857586, 0.01872295, 0.01880119", \
                        "0.01969208, 0.01954988, 0.01935724, 0.01924297, 0.01929307, 0.01941518, 0.01950177");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "!A0&A1";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.007706806, 0.007800758, 0.008012858, 0.008351092, 0.008653242, 0.008813821, 0.008881295", \
                        "0.007536076, 0.007632994, 0.007840462, 0.008171553, 0.008477988, 0.008642563, 0.008710075", \
                        "0.007295297, 0.007385717, 0.007570503, 0.007863246, 0.008177428, 0.008376539, 0.008460249", \
                        "0.007043622, 0.007108306, 0.007248052, 0.007491616, 0.007808592, 0.008067633, 0.008199956", \
                        "0.006997791, 0.007034967, 0.007128077, 0.007314373, 0.007598981, 0.007896953, 0.008090477", \
                        "0.007537538, 0.007547315, 0.007590279, 0.00771093, 0.007937721, 0.008232717, 0.008483193", \
                        "0.009616236, 0.009591544, 0.009575799, 0.009612468, 0.009755338, 0.01000448, 0.01028141");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01743087, 0.01750346, 0.01766477, 0.01786809, 0.01800044, 0.01808167, 0.01810463", \
                        "0.01711962, 0.01718654, 0.01735155, 0.01755741, 0.0176912, 0.01776284, 0.01778541", \
                        "0.01681432, 0.0168792, 0.01703338, 0.01723802, 0.01737738, 0.01744909, 0.01747271", \
                        "0.01662207, 0.0166768, 0.01681003, 0.01700793, 0.01716493, 0.01724843, 0.01727964", \
                        "0.01670502, 0.01672789, 0.01681963, 0.01699512, 0.01717415, 0.01728631, 0.01733447", \
                        "0.01741864, 0.01740116, 0.0174279, 0.01754888, 0.0177191, 0.01785013, 0.01791453", \
                        "0.01950085, 0.01945062, 0.01941369, 0.01946121, 0.01959424, 0.01972408, 0.01979864");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "A0&!A1";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01809298, 0.01815997, 0.01830797, 0.0185422, 0.01881462, 0.01905819, 0.01921384", \
                        "0.01788628, 0.01795651, 0.01810157, 0.01833737, 0.01861139, 0.01885223, 0.01900609", \
                        "0.01777526, 0.01784375, 0.0179908, 0.01822826, 0.01850479, 0.01874257, 0.01889283", \
                        "0.01782091, 0.01788908, 0.01803651, 0.01827717, 0.01855769, 0.01878763, 0.01893429", \
                        "0.01802974, 0.01809525, 0.01823618, 0.0184682, 0.01874803, 0.01898187, 0.01913219", \
                        "0.01855247, 0.01860861, 0.01873093, 0.01894582, 0.01922361, 0.01947384, 0.01963859", \
                        "0.01992643, 0.01996575, 0.02006195, 0.02025166, 0.02052576, 0.02079668, 0.02098305");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01245029, 0.0124931, 0.01260819, 0.01277097, 0.01289392, 0.01296538, 0.01298864", \
                        "0.01244887, 0.012488, 0.01260557, 0.01276727, 0.01288751, 0.01296092, 0.01298528", \
                        "0.01256943, 0.0126119, 0.01272406, 0.01288437, 0.01300968, 0.01308569, 0.0131134", \
                        "0.01278278, 0.01282523, 0.01293787, 0.01311523, 0.01327152, 0.01336829, 0.01340939", \
                        "0.01354905, 0.01354454, 0.01360874, 0.01376406, 0.0139379, 0.01406075, 0.01411984", \
                        "0.01510966, 0.01509979, 0.01515159, 0.01529402, 0.01546754, 0.01560232, 0.01567472", \
                        "0.0184819, 0.01846706, 0.01850829, 0.01863861, 0.01880641, 0.01894423, 0.01902527");
                }
            }
        }
    }
}
