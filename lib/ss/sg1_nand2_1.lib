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
            capacitance : 0.002875166;
            rise_capacitance : 0.002893106;
            fall_capacitance : 0.002857225;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0029386;
            rise_capacitance : 0.002938306;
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
                    values("0.048785, 0.0585052, 0.0831531, 0.146353, 0.311106, 0.743851, 1.88278", \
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
                    values("0.009704406, 0.00971605, 0.009738831, 0.009788189, 0.009861492, 0.009929962, 0.009991705", \
                        "0.009587752, 0.009613705, 0.009657148, 0.009721953, 0.009808905, 0.009888103, 0.009956249", \
                        "0.009427035, 0.009460146, 0.009525631, 0.009626134, 0.009747949, 0.009851282, 0.009932231", \
                        "0.009293331, 0.009316511, 0.009374593, 0.009487921, 0.00965732, 0.009803194, 0.009906544", \
                        "0.009298532, 0.009298375, 0.009307846, 0.009368858, 0.009534717, 0.009724659, 0.009868019", \
                        "0.009525974, 0.009514153, 0.009485955, 0.009436859, 0.009482376, 0.009638523, 0.009810704", \
                        "0.0103572, 0.01031146, 0.01021406, 0.01002451, 0.00982527, 0.009735303, 0.00979789");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.000535251, 0.0005543166, 0.000577963, 0.0005964795, 0.0006069545, 0.0006121463, 0.0006135207", \
                        "0.0004442707, 0.0004794384, 0.0005285408, 0.0005706413, 0.0005955482, 0.00060738, 0.0006114824", \
                        "0.0002986466, 0.0003523446, 0.0004342102, 0.0005170226, 0.0005705375, 0.0005969309, 0.0006072317", \
                        "0.000130461, 0.0001855673, 0.0002879226, 0.0004171725, 0.000519087, 0.0005745556, 0.0005982339", \
                        "2.491426e-05, 6.109026e-05, 0.0001407613, 0.000278309, 0.0004289781, 0.0005309156, 0.000580077", \
                        "9.789164e-05, 0.00010457, 0.0001289961, 0.000199716, 0.0003329527, 0.0004696153, 0.000552255", \
                        "0.0006918213, 0.0006447185, 0.0005643097, 0.0004745935, 0.0004375506, 0.0004865091, 0.0005554308");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.007197352, 0.007281317, 0.007389294, 0.00747782, 0.007529491, 0.00755294, 0.007563402", \
                        "0.006975946, 0.007083353, 0.007249449, 0.007413216, 0.007517372, 0.007567081, 0.007588746", \
                        "0.006727775, 0.006822885, 0.007006257, 0.00724708, 0.007439257, 0.007543061, 0.00759033", \
                        "0.006566626, 0.006621342, 0.006749523, 0.006989226, 0.007269889, 0.007462972, 0.007559841", \
                        "0.00656889, 0.006583507, 0.006629976, 0.00676163, 0.007023191, 0.007306038, 0.007487718", \
                        "0.006847976, 0.006824668, 0.006789749, 0.00677317, 0.006857033, 0.007096702, 0.007355225", \
                        "0.007771476, 0.007693261, 0.007548713, 0.007338552, 0.007129592, 0.007066063, 0.007220796");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0005247958, 0.0005569349, 0.0005956357, 0.0006257522, 0.0006419839, 0.0006495758, 0.0006519517", \
                        "0.0003991725, 0.0004529483, 0.0005266281, 0.0005901365, 0.0006264626, 0.0006432513, 0.0006493152", \
                        "0.0002137085, 0.0002855351, 0.0004000591, 0.0005170601, 0.0005924117, 0.0006291331, 0.0006436066", \
                        "2.963767e-05, 9.511627e-05, 0.0002220979, 0.0003901038, 0.0005257391, 0.0005999981, 0.0006319004", \
                        "-2.958734e-05, 5.058881e-07, 7.879088e-05, 0.0002342146, 0.0004181989, 0.0005466283, 0.000609425", \
                        "0.0002196103, 0.0001990371, 0.0001793155, 0.0002072808, 0.0003298749, 0.0004811403, 0.0005781151", \
                        "0.001196001, 0.001104049, 0.000935935, 0.0007167759, 0.0005569714, 0.0005424665, 0.0005950507");
                }
            }
        }
    }
}
