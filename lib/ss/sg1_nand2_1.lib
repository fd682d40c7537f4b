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
                    values("0.009788025, 0.009814502, 0.009859518, 0.009918222, 0.009990467, 0.01004206, 0.01010087", \
                        "0.009653352, 0.009693677, 0.009763255, 0.009855531, 0.009935692, 0.01001217, 0.01007258", \
                        "0.009483827, 0.009532617, 0.009625402, 0.009751942, 0.009879839, 0.00997358, 0.01005002", \
                        "0.009346407, 0.009385131, 0.009469781, 0.009614576, 0.009788402, 0.009927121, 0.01002434", \
                        "0.009338493, 0.00935574, 0.009399349, 0.009498349, 0.009668675, 0.009850177, 0.009985804", \
                        "0.009593335, 0.00958313, 0.009567649, 0.009564793, 0.009622967, 0.00976881, 0.009930059", \
                        "0.01046656, 0.01041717, 0.0103147, 0.01014649, 0.009960686, 0.009867828, 0.009920405");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.000536868, 0.0005553637, 0.0005785485, 0.0005971508, 0.0006075498, 0.0006127677, 0.0006144281", \
                        "0.0004465003, 0.0004810888, 0.00052844, 0.0005700887, 0.0005954062, 0.0006075952, 0.0006121084", \
                        "0.0002989716, 0.0003526993, 0.0004349433, 0.0005175216, 0.0005709751, 0.0005974617, 0.0006080816", \
                        "0.0001307092, 0.0001858609, 0.0002883178, 0.0004176017, 0.0005194935, 0.000575049, 0.0005990495", \
                        "2.503631e-05, 6.11368e-05, 0.0001408705, 0.0002784647, 0.0004293582, 0.0005314305, 0.000580887", \
                        "9.80232e-05, 0.0001047525, 0.0001291182, 0.0001997348, 0.0003331035, 0.0004700877, 0.0005530963", \
                        "0.0006918954, 0.0006448299, 0.0005644789, 0.0004748508, 0.0004376691, 0.0004868341, 0.0005562795");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.007190108, 0.007273671, 0.007381037, 0.007469495, 0.007529129, 0.007544467, 0.007553395", \
                        "0.006972813, 0.007080286, 0.007246951, 0.007415589, 0.007514381, 0.007568762, 0.007590493", \
                        "0.006729304, 0.006824307, 0.007007471, 0.007246737, 0.007440477, 0.00754142, 0.007590335", \
                        "0.006567802, 0.006622129, 0.00675076, 0.006990002, 0.007271126, 0.007464521, 0.007561455", \
                        "0.006568511, 0.006583183, 0.006629971, 0.006762266, 0.007024418, 0.007307579, 0.007487723", \
                        "0.006847995, 0.006824688, 0.006789696, 0.006773075, 0.00685807, 0.007098215, 0.007355202", \
                        "0.007771722, 0.007693399, 0.007548566, 0.007338544, 0.007129559, 0.007067659, 0.007220737");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0005263864, 0.0005580213, 0.0005967757, 0.0006266132, 0.0006428298, 0.0006502669, 0.0006528823", \
                        "0.0003994075, 0.000453916, 0.0005271632, 0.0005904471, 0.000626723, 0.0006436032, 0.0006499906", \
                        "0.000213954, 0.0002858545, 0.0004008009, 0.00051756, 0.0005928535, 0.0006296601, 0.0006444563", \
                        "2.973643e-05, 9.519531e-05, 0.0002223386, 0.0003905169, 0.0005261447, 0.000600489, 0.0006327167", \
                        "-2.963089e-05, 4.727985e-07, 7.887046e-05, 0.0002343719, 0.0004185774, 0.0005471009, 0.0006102486", \
                        "0.0002196936, 0.0001991845, 0.000179363, 0.000207322, 0.0003299851, 0.0004816013, 0.0005789459", \
                        "0.001196146, 0.001104155, 0.000936093, 0.0007168518, 0.0005570771, 0.0005427557, 0.0005958923");
                }
            }
        }
    }
}
