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
            capacitance : 0.001668197;
            rise_capacitance : 0.001668167;
            fall_capacitance : 0.001668228;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : input;
            capacitance : 0.001671067;
            rise_capacitance : 0.001671017;
            fall_capacitance : 0.001671117;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : input;
            capacitance : 0.003258;
            rise_capacitance : 0.003257967;
            fall_capacitance : 0.003258033;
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
                    values("0.113132, 0.121661, 0.139039, 0.170118, 0.223629, 0.327553, 0.567985", \
                        "0.118575, 0.127105, 0.144488, 0.175571, 0.229086, 0.333012, 0.573444", \
                        "0.131843, 0.140365, 0.157736, 0.188827, 0.242358, 0.346294, 0.586732", \
                        "0.163514, 0.172001, 0.189329, 0.220444, 0.274031, 0.378006, 0.61847", \
                        "0.233306, 0.24215, 0.260067, 0.291981, 0.346196, 0.450487, 0.691067", \
                        "0.351826, 0.362193, 0.383438, 0.421099, 0.480956, 0.588798, 0.830227", \
                        "0.54191, 0.554248, 0.579573, 0.627025, 0.700525, 0.818689, 1.06511");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0268844, 0.0329239, 0.0450272, 0.0663425, 0.109074, 0.216133, 0.514885", \
                        "0.0268905, 0.0329225, 0.0450306, 0.0663382, 0.109068, 0.21613, 0.514884", \
                        "0.0268895, 0.0329259, 0.045043, 0.0663483, 0.109068, 0.216127, 0.514883", \
                        "0.0269184, 0.032974, 0.0451191, 0.0664135, 0.109088, 0.216125, 0.514881", \
                        "0.0292226, 0.0352565, 0.0472527, 0.0680473, 0.10994, 0.216443, 0.514942", \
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
                    values("0.113183, 0.121707, 0.139075, 0.170133, 0.223623, 0.327529, 0.567951", \
                        "0.118626, 0.127152, 0.144524, 0.175588, 0.22908, 0.332988, 0.573411", \
                        "0.131893, 0.140411, 0.157772, 0.188843, 0.242352, 0.34627, 0.586699", \
                        "0.163565, 0.172049, 0.189367, 0.220462, 0.274028, 0.377985, 0.61844", \
                        "0.233356, 0.2422, 0.260113, 0.292011, 0.346206, 0.450479, 0.69105", \
                        "0.351858, 0.362228, 0.383477, 0.421135, 0.480978, 0.588805, 0.830225", \
                        "0.541908, 0.554251, 0.579582, 0.627043, 0.70054, 0.818694, 1.06511");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0268561, 0.0328917, 0.0449849, 0.0662924, 0.109028, 0.2161, 0.514871", \
                        "0.0268612, 0.032889, 0.0449888, 0.0662876, 0.109023, 0.216097, 0.51487", \
                        "0.0268598, 0.0328944, 0.0450011, 0.0662977, 0.109023, 0.216094, 0.51487", \
                        "0.0268912, 0.0329423, 0.0450786, 0.0663636, 0.109043, 0.216092, 0.514867", \
                        "0.0292072, 0.0352382, 0.047225, 0.0680054, 0.109898, 0.216411, 0.514929", \
                        "0.0372282, 0.0442647, 0.0582046, 0.0801603, 0.11932, 0.221279, 0.515988", \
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
                    values("0.117635, 0.126427, 0.144135, 0.175391, 0.228988, 0.333037, 0.573568", \
                        "0.123074, 0.131868, 0.149582, 0.180841, 0.234442, 0.338492, 0.579024", \
                        "0.136319, 0.145106, 0.162809, 0.194077, 0.247694, 0.351755, 0.592292", \
                        "0.167911, 0.176668, 0.194332, 0.225627, 0.279304, 0.383407, 0.623971", \
                        "0.237392, 0.246516, 0.264789, 0.296888, 0.351185, 0.455602, 0.696282", \
                        "0.356015, 0.366686, 0.388451, 0.426435, 0.4863, 0.594165, 0.835659", \
                        "0.547079, 0.55958, 0.585347, 0.633515, 0.707206, 0.825409, 1.07192");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0280695, 0.0340503, 0.0458714, 0.0667508, 0.109345, 0.216447, 0.515127", \
                        "0.0280745, 0.0340467, 0.0458694, 0.0667498, 0.109342, 0.216444, 0.515126", \
                        "0.0280766, 0.0340546, 0.0458831, 0.0667602, 0.109342, 0.216441, 0.515125", \
                        "0.0281134, 0.0341136, 0.0459774, 0.06684, 0.10937, 0.216443, 0.515123", \
                        "0.030408, 0.03643, 0.0481576, 0.0684868, 0.110217, 0.21676, 0.515185", \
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
                    values("0.117691, 0.126479, 0.144178, 0.175413, 0.22899, 0.33302, 0.57354", \
                        "0.12313, 0.13192, 0.149624, 0.180865, 0.234444, 0.338476, 0.578997", \
                        "0.136374, 0.145157, 0.162851, 0.1941, 0.247696, 0.351738, 0.592265", \
                        "0.167966, 0.176719, 0.194374, 0.22565, 0.279306, 0.38339, 0.623943", \
                        "0.237447, 0.24657, 0.264837, 0.29692, 0.351198, 0.455596, 0.696265", \
                        "0.356057, 0.36673, 0.388496, 0.426474, 0.486325, 0.594174, 0.835657", \
                        "0.547102, 0.559606, 0.585376, 0.633548, 0.707233, 0.825425, 1.07192");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0280507, 0.0340288, 0.0458397, 0.0667094, 0.109306, 0.216416, 0.515113", \
                        "0.028057, 0.0340237, 0.0458368, 0.0667081, 0.109304, 0.216414, 0.515112", \
                        "0.0280587, 0.0340339, 0.0458514, 0.0667184, 0.109303, 0.21641, 0.515111", \
                        "0.0280974, 0.0340921, 0.045946, 0.0667992, 0.109331, 0.216412, 0.51511", \
                        "0.0304, 0.0364176, 0.0481343, 0.0684509, 0.11018, 0.21673, 0.515172", \
                        "0.0383359, 0.0455616, 0.0594826, 0.0808083, 0.119512, 0.221479, 0.516199", \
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
                    values("0.104815, 0.112561, 0.12839, 0.157328, 0.209288, 0.312474, 0.552724", \
                        "0.109343, 0.117077, 0.132894, 0.161823, 0.213776, 0.316958, 0.557208", \
                        "0.121879, 0.129581, 0.145346, 0.174244, 0.226185, 0.329364, 0.569617", \
                        "0.153094, 0.160735, 0.176407, 0.205261, 0.257212, 0.360406, 0.600679", \
                        "0.218332, 0.226405, 0.242725, 0.272032, 0.324275, 0.427626, 0.667966", \
                        "0.323448, 0.332816, 0.352244, 0.388297, 0.448266, 0.556714, 0.798332", \
                        "0.494439, 0.505071, 0.527382, 0.570745, 0.646397, 0.769669, 1.01766");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0235281, 0.0292474, 0.0409157, 0.062611, 0.106844, 0.215209, 0.514688", \
                        "0.0235093, 0.0292222, 0.0408861, 0.0625766, 0.10682, 0.215197, 0.514685", \
                        "0.0234734, 0.0291811, 0.0408288, 0.0625126, 0.10677, 0.215173, 0.51468", \
                        "0.0234244, 0.0291243, 0.0407739, 0.0624512, 0.10671, 0.215139, 0.514671", \
                        "0.0258578, 0.0315468, 0.0427506, 0.0635328, 0.107164, 0.215309, 0.514704", \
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
                    values("0.119038, 0.128763, 0.151849, 0.205476, 0.341417, 0.698507, 1.642", \
                        "0.124332, 0.134147, 0.15711, 0.210509, 0.346453, 0.703531, 1.64702", \
                        "0.138448, 0.148282, 0.170717, 0.223979, 0.359932, 0.716987, 1.66046", \
                        "0.170879, 0.180635, 0.20299, 0.256245, 0.392216, 0.749238, 1.69269", \
                        "0.231463, 0.241202, 0.263571, 0.316843, 0.452817, 0.809861, 1.75334", \
                        "0.327219, 0.337052, 0.359497, 0.412748, 0.548473, 0.905577, 1.84912", \
                        "0.481146, 0.491199, 0.513944, 0.567569, 0.703631, 1.06048, 2.00394");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0269961, 0.0368706, 0.0624742, 0.132123, 0.322, 0.828314, 2.17013", \
                        "0.026992, 0.0368578, 0.0624709, 0.132121, 0.322, 0.828314, 2.17013", \
                        "0.0269816, 0.0368476, 0.0624639, 0.13212, 0.321999, 0.828314, 2.17013", \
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
                    values("0.01146827, 0.01154514, 0.01171136, 0.01199433, 0.01231246, 0.01252901, 0.01263562", \
                        "0.01138907, 0.01146618, 0.01163249, 0.01191436, 0.01223362, 0.01245178, 0.01255694", \
                        "0.01128614, 0.01136319, 0.01152729, 0.01180094, 0.01211495, 0.0123404, 0.01245166", \
                        "0.01118478, 0.01125455, 0.0114006, 0.01164113, 0.0119362, 0.0121882, 0.01232906", \
                        "0.01113064, 0.01117587, 0.01128091, 0.01147446, 0.01174198, 0.01202151, 0.01221507", \
                        "0.01132038, 0.01133389, 0.01138455, 0.01151352, 0.01173263, 0.01200841, 0.01225489", \
                        "0.01220478, 0.0121805, 0.0121643, 0.01220258, 0.01234037, 0.01257216, 0.01283941");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01452168, 0.0145465, 0.01503937, 0.01545096, 0.01559429, 0.01567549, 0.01569673", \
                        "0.01446278, 0.01454133, 0.01504398, 0.01535331, 0.01549932, 0.01557675, 0.01560306", \
                        "0.01467253, 0.01479459, 0.01500557, 0.01522412, 0.01537571, 0.01545318, 0.01548618", \
                        "0.01474851, 0.01477904, 0.01488722, 0.01507422, 0.01523939, 0.01533089, 0.01537449", \
                        "0.01475959, 0.01475403, 0.01480742, 0.01496257, 0.01514678, 0.01526851, 0.01533371", \
                        "0.01517242, 0.0151055, 0.01505807, 0.01511837, 0.01527442, 0.0154148, 0.01549433", \
                        "0.01638249, 0.01624384, 0.01605653, 0.01594669, 0.01599618, 0.01611342, 0.01619756");
                }
            }
            internal_power () {
                related_pin : "A0";
                when : "A1&!S";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01042008, 0.01049705, 0.01066348, 0.01094618, 0.01126381, 0.01147946, 0.01158612", \
                        "0.010341, 0.01041822, 0.01058467, 0.01086647, 0.01118517, 0.01140207, 0.01150728", \
                        "0.01023805, 0.01031517, 0.01047942, 0.01075289, 0.01106657, 0.01129076, 0.01140208", \
                        "0.01013633, 0.01020614, 0.01035221, 0.01059273, 0.01088747, 0.0111386, 0.01127952", \
                        "0.01008161, 0.01012687, 0.01023195, 0.01042553, 0.01069292, 0.01097193, 0.01116553", \
                        "0.01027092, 0.01028443, 0.0103351, 0.01046402, 0.01068321, 0.01095882, 0.01120533", \
                        "0.01115499, 0.01113069, 0.01111445, 0.01115271, 0.0112905, 0.01152233, 0.01178958");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01551099, 0.01553448, 0.01606562, 0.01649909, 0.01664252, 0.01672379, 0.0167449", \
                        "0.01545623, 0.01553864, 0.0160809, 0.01640141, 0.01654757, 0.01662497, 0.01665132", \
                        "0.01570028, 0.01583121, 0.01605154, 0.01627243, 0.01642402, 0.0165014, 0.01653428", \
                        "0.01579599, 0.01582686, 0.01593528, 0.01612226, 0.01628743, 0.01637889, 0.01642233", \
                        "0.01580756, 0.01580207, 0.01585561, 0.0160105, 0.01619475, 0.01631636, 0.01638153", \
                        "0.0162201, 0.01615325, 0.01610605, 0.01616629, 0.01632236, 0.01646267, 0.01654212", \
                        "0.01743005, 0.01729132, 0.01710425, 0.01699457, 0.01704393, 0.01716104, 0.01724518");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "!A0&S";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.009756291, 0.009835839, 0.01000722, 0.01029982, 0.01063193, 0.01086117, 0.01097319", \
                        "0.009677739, 0.009757545, 0.009929019, 0.01022085, 0.01055398, 0.01078337, 0.01089386", \
                        "0.009575614, 0.009655003, 0.009824455, 0.01010775, 0.01043523, 0.01067252, 0.01079103", \
                        "0.009472848, 0.00954392, 0.00969305, 0.009940395, 0.0102479, 0.01051304, 0.01066293", \
                        "0.009420079, 0.009464997, 0.009570351, 0.00976744, 0.01004439, 0.01033729, 0.01054346", \
                        "0.009610853, 0.009623786, 0.009673934, 0.009803541, 0.01002838, 0.01031508, 0.01057418", \
                        "0.01049224, 0.01046733, 0.01045023, 0.01048827, 0.01062848, 0.01086773, 0.01114758");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01657161, 0.01658705, 0.01715994, 0.01762775, 0.01777943, 0.01786528, 0.01788823", \
                        "0.01651991, 0.01660174, 0.01718886, 0.01753034, 0.01768437, 0.01776601, 0.01779436", \
                        "0.01680339, 0.01694042, 0.01716998, 0.0173996, 0.01755826, 0.01764007, 0.01767492", \
                        "0.01692399, 0.01695063, 0.01705677, 0.01724696, 0.01741806, 0.01751359, 0.01755905", \
                        "0.01693573, 0.01692682, 0.016977, 0.01713295, 0.0173214, 0.01744695, 0.0175141", \
                        "0.01734896, 0.01727879, 0.01722711, 0.0172862, 0.01744486, 0.01758884, 0.01767032", \
                        "0.01856119, 0.01841897, 0.01822546, 0.01811059, 0.01816066, 0.018281, 0.01836772");
                }
            }
            internal_power () {
                related_pin : "A1";
                when : "A0&S";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.008619697, 0.008699335, 0.008870719, 0.009163154, 0.009495127, 0.009723264, 0.009835344", \
                        "0.008541415, 0.008621275, 0.00879264, 0.009084523, 0.009417525, 0.009647245, 0.009757835", \
                        "0.008439218, 0.00851866, 0.008688183, 0.008971334, 0.009298823, 0.009536523, 0.009653252", \
                        "0.008336341, 0.008407432, 0.008556561, 0.008803814, 0.009111355, 0.009377038, 0.009526976", \
                        "0.008283352, 0.008328271, 0.008433696, 0.008630675, 0.008907839, 0.009201288, 0.009405694", \
                        "0.008473919, 0.008486834, 0.008536945, 0.008666641, 0.008891658, 0.009179103, 0.00943824", \
                        "0.009355173, 0.009330288, 0.009313277, 0.009351191, 0.009491428, 0.009729967, 0.01000984");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.0176407, 0.01765443, 0.01826997, 0.01876227, 0.01891446, 0.01900048, 0.01902348", \
                        "0.01759348, 0.01767931, 0.01831076, 0.01866536, 0.01881956, 0.01890135, 0.01892959", \
                        "0.017915, 0.01806186, 0.01830188, 0.01853444, 0.01869345, 0.01877522, 0.01880996", \
                        "0.01805787, 0.01808509, 0.01819138, 0.01838179, 0.01855303, 0.01864839, 0.01869409", \
                        "0.0180703, 0.01806164, 0.0181116, 0.01826773, 0.01845617, 0.01858175, 0.01864897", \
                        "0.01848359, 0.0184135, 0.01836193, 0.01842107, 0.01857965, 0.01872365, 0.01880524", \
                        "0.01969583, 0.01955361, 0.01936029, 0.01924543, 0.01929543, 0.01941583, 0.0195025");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "!A0&A1";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.007709308, 0.007805072, 0.008014942, 0.00835206, 0.008653533, 0.008813381, 0.008879657", \
                        "0.007538113, 0.007634549, 0.007842562, 0.008172511, 0.008478288, 0.008642564, 0.008707384", \
                        "0.007297929, 0.007387858, 0.007571429, 0.007864275, 0.008177933, 0.008375569, 0.008460919", \
                        "0.00704598, 0.007110067, 0.007249066, 0.007492631, 0.007809275, 0.008068514, 0.008198501", \
                        "0.006998681, 0.007036295, 0.007129058, 0.007315275, 0.007600107, 0.007896777, 0.008093309", \
                        "0.007539465, 0.007549255, 0.007592264, 0.007712071, 0.007938802, 0.008234367, 0.008484445", \
                        "0.00961719, 0.009593529, 0.00957782, 0.009614551, 0.009756283, 0.01000612, 0.01028179");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01692327, 0.01698266, 0.01747934, 0.01788813, 0.01800909, 0.01808787, 0.01809345", \
                        "0.01665313, 0.01676523, 0.01725892, 0.01757016, 0.01769982, 0.01776943, 0.01778562", \
                        "0.01664669, 0.01678884, 0.01701845, 0.01724471, 0.017386, 0.01745229, 0.01747947", \
                        "0.01662042, 0.01667869, 0.01681511, 0.01701235, 0.01717146, 0.01725332, 0.01729042", \
                        "0.01671007, 0.01673181, 0.01682367, 0.01699877, 0.01717783, 0.0172881, 0.01734453", \
                        "0.01742222, 0.01740554, 0.01743134, 0.01755219, 0.01772234, 0.01785084, 0.01791822", \
                        "0.01950508, 0.01945373, 0.01941678, 0.01946375, 0.0195967, 0.01972483, 0.01979933");
                }
            }
            internal_power () {
                related_pin : "S";
                when : "A0&!A1";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01805865, 0.01812712, 0.01828564, 0.01854215, 0.01879743, 0.01905993, 0.01919549", \
                        "0.01794034, 0.01801347, 0.01810948, 0.01833977, 0.01860415, 0.01885354, 0.01899764", \
                        "0.01784108, 0.01788562, 0.01799808, 0.01822614, 0.01850207, 0.01873853, 0.0188864", \
                        "0.01782478, 0.01789393, 0.01803813, 0.01827691, 0.01855864, 0.01878908, 0.01893423", \
                        "0.01803086, 0.01809732, 0.01823722, 0.01846884, 0.01874813, 0.01898288, 0.0191322", \
                        "0.01855437, 0.01861036, 0.01873352, 0.01894688, 0.01922439, 0.01947419, 0.01963791", \
                        "0.01992864, 0.01996787, 0.02006401, 0.02025373, 0.02052646, 0.02079708, 0.02098338");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001324797, 0.003510175, 0.009300538, 0.02464265, 0.06529302, 0.173");
                    values("0.01198768, 0.01201677, 0.012446, 0.01278618, 0.01290882, 0.01296622, 0.01298919", \
                        "0.01201783, 0.01209089, 0.01252502, 0.01277949, 0.01290212, 0.01296146, 0.01298553", \
                        "0.01241826, 0.01252973, 0.01271415, 0.01289486, 0.01302115, 0.01308645, 0.01311388", \
                        "0.01278473, 0.01282863, 0.0129438, 0.01312194, 0.01327844, 0.01336901, 0.01340985", \
                        "0.01355375, 0.01355037, 0.01361383, 0.01376896, 0.01394319, 0.01406141, 0.01412012", \
                        "0.01511278, 0.01510366, 0.0151551, 0.01529771, 0.0154713, 0.01560299, 0.01567524", \
                        "0.01847746, 0.01846329, 0.01850484, 0.01863633, 0.01880446, 0.01894203, 0.01902605");
                }
            }
        }
    }
}
