/* Written by ibsplitvt char (ibsplitvt/char/liberty.py) from build/extracted/sg1_nand2_1.spice at ss */
library ("sg1_nand2_1__ss") {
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
        index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
        index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
    }
    cell ("sg1_nand2_1") {
        area : 10.0096;
        cell_leakage_power : 0.1043477;
        leakage_power () {
            when : "!A&!B";
            value : 0.00554969;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0126401;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0116612;
        }
        leakage_power () {
            when : "A&B";
            value : 0.38754;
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
            capacitance : 0.002875097;
            rise_capacitance : 0.002892969;
            fall_capacitance : 0.002857225;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.002938534;
            rise_capacitance : 0.002938175;
            fall_capacitance : 0.002938894;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            max_capacitance : 0.1666;
            max_transition : 2.69247;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0646847, 0.0740877, 0.0984384, 0.161596, 0.326555, 0.759566, 1.89871", \
                        "0.0697888, 0.0792997, 0.103841, 0.167222, 0.332346, 0.765442, 1.90463", \
                        "0.0827246, 0.0923037, 0.117027, 0.180729, 0.346173, 0.779463, 1.91874", \
                        "0.114628, 0.124127, 0.148787, 0.212619, 0.378426, 0.812053, 1.95152", \
                        "0.180739, 0.193926, 0.223469, 0.287719, 0.453503, 0.88746, 2.02722", \
                        "0.284564, 0.306399, 0.35523, 0.451688, 0.628303, 1.06204, 2.202", \
                        "0.443955, 0.479299, 0.55929, 0.718961, 0.997863, 1.46652, 2.60581");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0575612, 0.0705817, 0.104819, 0.194835, 0.431539, 1.05412, 2.69247", \
                        "0.0575627, 0.0705826, 0.104817, 0.194835, 0.431539, 1.05412, 2.69247", \
                        "0.0575609, 0.0705818, 0.104818, 0.194835, 0.431539, 1.05412, 2.69247", \
                        "0.0609706, 0.0726267, 0.104999, 0.194834, 0.431539, 1.05412, 2.69247", \
                        "0.0908041, 0.100829, 0.125313, 0.200995, 0.431539, 1.05412, 2.69247", \
                        "0.152004, 0.16755, 0.201119, 0.266893, 0.45278, 1.05412, 2.69247", \
                        "0.253445, 0.279942, 0.336087, 0.439608, 0.617176, 1.1012, 2.69247");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0382014, 0.0439857, 0.0590412, 0.0983745, 0.201645, 0.473381, 1.18877", \
                        "0.0431304, 0.0489984, 0.0641774, 0.103627, 0.20697, 0.478739, 1.19415", \
                        "0.0532699, 0.0592261, 0.0745657, 0.114211, 0.217694, 0.489535, 1.20497", \
                        "0.0716922, 0.0790786, 0.096516, 0.136881, 0.240656, 0.512666, 1.22818", \
                        "0.0993073, 0.110118, 0.134284, 0.184788, 0.292696, 0.565219, 1.28097", \
                        "0.133157, 0.150624, 0.188751, 0.263337, 0.402095, 0.685539, 1.40224", \
                        "0.159839, 0.188961, 0.25178, 0.371578, 0.579725, 0.94223, 1.68028");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0276796, 0.0353512, 0.0555388, 0.108646, 0.248418, 0.616388, 1.58524", \
                        "0.027686, 0.0353539, 0.0555379, 0.108648, 0.248419, 0.616388, 1.58524", \
                        "0.028352, 0.0356587, 0.055565, 0.108647, 0.248418, 0.616388, 1.58524", \
                        "0.0361303, 0.0428995, 0.060192, 0.109853, 0.248419, 0.616388, 1.58524", \
                        "0.0549242, 0.0625867, 0.0812464, 0.126303, 0.252864, 0.616388, 1.58524", \
                        "0.0932516, 0.103371, 0.126693, 0.177898, 0.295269, 0.626208, 1.58524", \
                        "0.168365, 0.182746, 0.21516, 0.282088, 0.41775, 0.722141, 1.60223");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.048785, 0.0585052, 0.0831531, 0.146353, 0.311105, 0.743851, 1.88278", \
                        "0.0533255, 0.0632084, 0.088289, 0.152059, 0.317218, 0.750177, 1.88919", \
                        "0.0658215, 0.0755754, 0.100738, 0.165076, 0.330912, 0.764287, 1.9035", \
                        "0.0972317, 0.107164, 0.131818, 0.196075, 0.362564, 0.796639, 1.93624", \
                        "0.150892, 0.167623, 0.202826, 0.270388, 0.436672, 0.871421, 2.01168", \
                        "0.232892, 0.260721, 0.319352, 0.427194, 0.610581, 1.04501, 2.18586", \
                        "0.358993, 0.403081, 0.498162, 0.67666, 0.971987, 1.44851, 2.58869");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0439982, 0.0569395, 0.0910161, 0.180739, 0.416973, 1.03897, 2.67671", \
                        "0.0439971, 0.0569397, 0.0910149, 0.180739, 0.416974, 1.03897, 2.67671", \
                        "0.0439978, 0.0569388, 0.0910162, 0.180739, 0.416973, 1.03897, 2.67671", \
                        "0.0528727, 0.062787, 0.0924779, 0.180739, 0.416974, 1.03897, 2.67671", \
                        "0.0869852, 0.0973859, 0.119918, 0.190011, 0.416973, 1.03897, 2.67671", \
                        "0.146286, 0.163034, 0.197868, 0.263836, 0.441884, 1.03897, 2.67671", \
                        "0.240849, 0.269911, 0.329787, 0.436167, 0.614227, 1.08943, 2.67671");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0320731, 0.0379356, 0.0530897, 0.0925004, 0.195813, 0.467567, 1.18297", \
                        "0.0363365, 0.0423085, 0.0576363, 0.0972184, 0.200636, 0.47244, 1.18786", \
                        "0.0470483, 0.0530548, 0.0685433, 0.108368, 0.211975, 0.483876, 1.19934", \
                        "0.0661182, 0.0749388, 0.0940635, 0.134494, 0.238304, 0.510354, 1.22589", \
                        "0.0909357, 0.104673, 0.134336, 0.191542, 0.299548, 0.571602, 1.28718", \
                        "0.118811, 0.140327, 0.186684, 0.27557, 0.431262, 0.713696, 1.42883", \
                        "0.137678, 0.171307, 0.243858, 0.382857, 0.6246, 1.02504, 1.75704");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0276639, 0.0353445, 0.0555379, 0.108647, 0.248419, 0.616388, 1.58524", \
                        "0.0276491, 0.0353361, 0.0555362, 0.108646, 0.248418, 0.616388, 1.58524", \
                        "0.0295028, 0.0362924, 0.0554766, 0.108646, 0.248419, 0.616388, 1.58524", \
                        "0.0425599, 0.0492706, 0.0642987, 0.110509, 0.248418, 0.616388, 1.58524", \
                        "0.067387, 0.0762113, 0.0960133, 0.137619, 0.254665, 0.616388, 1.58524", \
                        "0.113263, 0.126214, 0.154347, 0.210559, 0.320297, 0.629111, 1.58524", \
                        "0.196092, 0.216171, 0.258953, 0.341193, 0.49124, 0.774706, 1.60496");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.009644286, 0.009662157, 0.009713963, 0.00979126, 0.009863984, 0.009931754, 0.009982933", \
                        "0.009515727, 0.009556581, 0.009627795, 0.009718871, 0.009813942, 0.009892764, 0.009952892", \
                        "0.009372639, 0.009419911, 0.009508083, 0.009630608, 0.009756574, 0.009855456, 0.009934186", \
                        "0.009269828, 0.009302752, 0.009377226, 0.009511769, 0.009676425, 0.009813125, 0.009912656", \
                        "0.009293396, 0.009305039, 0.009337342, 0.009419548, 0.009572817, 0.009744726, 0.009878732", \
                        "0.009569843, 0.009555759, 0.009531752, 0.009512856, 0.009549978, 0.009677716, 0.009829727", \
                        "0.01045546, 0.01040398, 0.01029637, 0.01011714, 0.009912588, 0.009797713, 0.009830649");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0005368561, 0.0005553501, 0.0005785281, 0.0005971134, 0.0006074701, 0.0006125643, 0.0006139234", \
                        "0.0004464922, 0.0004810768, 0.0005284196, 0.0005700417, 0.0005953216, 0.0006073982, 0.0006116021", \
                        "0.0002989603, 0.0003526858, 0.0004349245, 0.0005174842, 0.0005708953, 0.00059726, 0.0006075758", \
                        "0.0001306995, 0.000185849, 0.0002882989, 0.0004175658, 0.0005194137, 0.0005748504, 0.0005985454", \
                        "2.502501e-05, 6.112327e-05, 0.0001408516, 0.0002784305, 0.0004292784, 0.0005312335, 0.0005803829", \
                        "9.80151e-05, 0.000104739, 0.0001290993, 0.0001996974, 0.0003330237, 0.0004698892, 0.000552589", \
                        "0.000691885, 0.0006448175, 0.0005644585, 0.000474815, 0.0004375861, 0.0004866372, 0.0005557722");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.007190166, 0.007273401, 0.007380707, 0.007478818, 0.007530172, 0.007553779, 0.007552518", \
                        "0.006972774, 0.007080234, 0.007246798, 0.007410273, 0.007518209, 0.007569172, 0.007584863", \
                        "0.006727238, 0.006824287, 0.007007754, 0.007246648, 0.007438447, 0.007542555, 0.007588514", \
                        "0.006566916, 0.006621269, 0.006749918, 0.006990761, 0.00727117, 0.007464424, 0.007560588", \
                        "0.006568527, 0.006583187, 0.006629839, 0.006762321, 0.00702407, 0.007307484, 0.007488276", \
                        "0.006847992, 0.006824673, 0.006789723, 0.006772997, 0.006858037, 0.007096937, 0.007355572", \
                        "0.007771718, 0.007693458, 0.007548651, 0.007338655, 0.007129469, 0.007066437, 0.007219964");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0005263729, 0.0005580061, 0.0005967569, 0.0006265758, 0.0006427501, 0.0006500651, 0.0006523762", \
                        "0.0003993978, 0.000453904, 0.0005271428, 0.0005904097, 0.0006266416, 0.0006434046, 0.0006494869", \
                        "0.0002139443, 0.0002858426, 0.0004007805, 0.0005175226, 0.0005927721, 0.0006294616, 0.0006439502", \
                        "2.972513e-05, 9.518179e-05, 0.0002223197, 0.0003904794, 0.0005260649, 0.000600292, 0.0006322094", \
                        "-2.964219e-05, 4.608729e-07, 7.885003e-05, 0.0002343361, 0.0004184976, 0.0005469039, 0.0006097445", \
                        "0.0002196823, 0.000199171, 0.0001793441, 0.0002072878, 0.0003299053, 0.0004814044, 0.0005784402", \
                        "0.001196134, 0.001104143, 0.0009360745, 0.0007168167, 0.0005569973, 0.0005425572, 0.0005953866");
                }
            }
        }
    }
}
