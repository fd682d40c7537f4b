/* Written by ibsplitvt char (ibsplitvt/char/liberty.py) from build/extracted/gdi_f1_1.spice at ss */
library ("gdi_f1_1__ss") {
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
        index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
        index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
    }
    cell ("gdi_f1_1") {
        area : 22.5216;
        cell_leakage_power : 0.7284943;
        leakage_power () {
            when : "!G&!P";
            value : 0.392764;
        }
        leakage_power () {
            when : "!G&P";
            value : 0.771772;
        }
        leakage_power () {
            when : "G&!P";
            value : 0.401221;
        }
        leakage_power () {
            when : "G&P";
            value : 1.34822;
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
        pin ("G") {
            direction : input;
            capacitance : 0.003675059;
            rise_capacitance : 0.003674912;
            fall_capacitance : 0.003675206;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("P") {
            direction : input;
            capacitance : 0.01953762;
            rise_capacitance : 0.03232375;
            fall_capacitance : 0.0067515;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!G&P";
            max_capacitance : 0.1694;
            max_transition : 2.28014;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "G";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.562206, 0.581218, 0.619972, 0.695484, 0.851351, 1.22026, 2.17708", \
                        "0.567615, 0.586627, 0.625378, 0.700888, 0.856754, 1.22566, 2.18248", \
                        "0.580059, 0.599071, 0.637822, 0.713326, 0.869184, 1.23808, 2.19489", \
                        "0.610868, 0.629881, 0.668634, 0.744135, 0.899976, 1.26885, 2.22564", \
                        "0.691901, 0.710914, 0.749665, 0.825162, 0.980986, 1.34982, 2.30658", \
                        "0.895665, 0.914678, 0.953426, 1.02892, 1.18473, 1.55352, 2.51028", \
                        "1.36069, 1.3797, 1.41845, 1.49393, 1.64968, 2.01841, 2.9752");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0647606, 0.0787554, 0.110017, 0.182342, 0.368406, 0.88327, 2.28014", \
                        "0.0647586, 0.0787552, 0.11002, 0.182343, 0.368407, 0.883271, 2.28014", \
                        "0.0647611, 0.0787561, 0.110018, 0.182343, 0.368406, 0.883271, 2.28014", \
                        "0.064761, 0.0787559, 0.110018, 0.182343, 0.368407, 0.883272, 2.28014", \
                        "0.0647588, 0.0787541, 0.110018, 0.182343, 0.368407, 0.883273, 2.28014", \
                        "0.0647581, 0.0787549, 0.11002, 0.182343, 0.368409, 0.883275, 2.28014", \
                        "0.0648086, 0.0787998, 0.110057, 0.182376, 0.368436, 0.883283, 2.28014");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.18583, 0.19204, 0.205267, 0.233292, 0.299142, 0.469419, 0.918628", \
                        "0.189846, 0.196056, 0.209284, 0.23731, 0.303159, 0.473436, 0.922645", \
                        "0.200666, 0.206876, 0.220104, 0.24813, 0.313978, 0.484254, 0.933464", \
                        "0.228927, 0.235136, 0.248363, 0.276396, 0.342248, 0.51252, 0.961725", \
                        "0.297623, 0.30383, 0.317068, 0.34515, 0.411039, 0.5813, 1.03048", \
                        "0.424104, 0.430489, 0.444045, 0.472547, 0.538676, 0.708979, 1.15813", \
                        "0.626927, 0.633764, 0.648058, 0.677448, 0.744114, 0.914479, 1.36359");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0173028, 0.0221969, 0.0341893, 0.0647571, 0.14781, 0.373631, 0.972909", \
                        "0.0173028, 0.0221992, 0.0341874, 0.0647582, 0.14781, 0.373632, 0.972909", \
                        "0.0172987, 0.0221926, 0.034187, 0.0647565, 0.14781, 0.373632, 0.97291", \
                        "0.017304, 0.0222098, 0.0341887, 0.0647597, 0.147807, 0.373629, 0.972907", \
                        "0.0173865, 0.0222892, 0.0342595, 0.0647861, 0.147799, 0.373604, 0.972875", \
                        "0.0184149, 0.0233173, 0.0351978, 0.0654024, 0.147974, 0.373586, 0.972819", \
                        "0.0208395, 0.0256795, 0.0373756, 0.0669792, 0.148542, 0.373563, 0.972746");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.560203, 0.579215, 0.617965, 0.693472, 0.849334, 1.21824, 2.17505", \
                        "0.566785, 0.585797, 0.624547, 0.700053, 0.855914, 1.22482, 2.18163", \
                        "0.58198, 0.600991, 0.639742, 0.715246, 0.871103, 1.24, 2.1968", \
                        "0.617988, 0.637002, 0.675754, 0.751256, 0.9071, 1.27598, 2.23276", \
                        "0.708747, 0.72776, 0.766512, 0.84201, 0.997837, 1.36668, 2.32344", \
                        "0.941671, 0.960684, 0.999432, 1.07492, 1.23073, 1.59953, 2.55629", \
                        "1.50507, 1.52408, 1.56283, 1.63831, 1.79407, 2.16278, 3.11955");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0647606, 0.0787555, 0.110017, 0.182342, 0.368406, 0.883271, 2.28014", \
                        "0.0647606, 0.0787563, 0.11002, 0.182343, 0.368407, 0.883271, 2.28014", \
                        "0.0647612, 0.0787564, 0.110019, 0.182343, 0.368407, 0.883271, 2.28014", \
                        "0.0647601, 0.0787549, 0.110017, 0.182343, 0.368407, 0.883271, 2.28014", \
                        "0.0647606, 0.0787554, 0.110017, 0.182342, 0.368407, 0.883272, 2.28014", \
                        "0.0647582, 0.078755, 0.11002, 0.182343, 0.368408, 0.883274, 2.28014", \
                        "0.0647584, 0.0787542, 0.110018, 0.182345, 0.368419, 0.88328, 2.28014");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.662748, 0.677565, 0.703993, 0.743792, 0.814965, 0.985316, 1.43413", \
                        "0.658054, 0.672873, 0.699302, 0.7391, 0.810275, 0.980625, 1.42944", \
                        "0.648296, 0.663115, 0.689544, 0.729343, 0.80052, 0.970871, 1.41968", \
                        "0.631278, 0.646094, 0.672523, 0.712321, 0.783497, 0.953851, 1.40267", \
                        "0.609464, 0.624282, 0.650706, 0.690497, 0.761656, 0.93201, 1.38083", \
                        "0.591571, 0.606412, 0.632882, 0.672695, 0.743811, 0.914149, 1.363", \
                        "0.545282, 0.560992, 0.588795, 0.629618, 0.700791, 0.870952, 1.31978");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0632113, 0.0680081, 0.0747587, 0.0907605, 0.157228, 0.374626, 0.972785", \
                        "0.0632109, 0.0680061, 0.0747567, 0.090759, 0.157229, 0.374626, 0.972785", \
                        "0.0632134, 0.0680102, 0.0747614, 0.0907605, 0.15723, 0.374626, 0.972785", \
                        "0.0632264, 0.0680234, 0.074773, 0.0907686, 0.157232, 0.374626, 0.972785", \
                        "0.0632606, 0.0680554, 0.0747998, 0.0907927, 0.157243, 0.374627, 0.972785", \
                        "0.0636875, 0.0684556, 0.0751611, 0.091041, 0.157324, 0.374634, 0.972785", \
                        "0.0696412, 0.0742549, 0.0801551, 0.0939011, 0.158079, 0.374715, 0.972803");
                }
            }
            internal_power () {
                related_pin : "G";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.001909945, 0.001914395, 0.001938692, 0.002037005, 0.00221368, 0.002455771, 0.002624537", \
                        "0.001906646, 0.001910986, 0.00193845, 0.002030082, 0.002206706, 0.002449343, 0.002618115", \
                        "0.001880122, 0.001882066, 0.001909304, 0.001998485, 0.002174988, 0.002415404, 0.002584213", \
                        "0.001774739, 0.001778955, 0.001805771, 0.00189133, 0.002067508, 0.002306149, 0.002473347", \
                        "0.00156068, 0.001563911, 0.001588192, 0.001672288, 0.001848153, 0.002083886, 0.002247806", \
                        "0.001316652, 0.001319895, 0.001344235, 0.001428286, 0.001603061, 0.001833861, 0.001999391", \
                        "0.001128979, 0.001131729, 0.001154922, 0.001236123, 0.001402474, 0.001623729, 0.001794105");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.01910957, 0.01923776, 0.0194568, 0.01965152, 0.01974199, 0.01978448, 0.01981995", \
                        "0.01911628, 0.01925199, 0.01947016, 0.01966137, 0.01975258, 0.01979512, 0.01983053", \
                        "0.01912071, 0.01925567, 0.01947264, 0.01966442, 0.01975507, 0.01979717, 0.01983257", \
                        "0.01905777, 0.0191923, 0.01940856, 0.01960352, 0.01969485, 0.01973593, 0.01977009", \
                        "0.01887387, 0.01900425, 0.01921539, 0.01941736, 0.0195169, 0.01955241, 0.01957961", \
                        "0.01865334, 0.01876528, 0.01896293, 0.01918382, 0.01931448, 0.01935652, 0.01937501", \
                        "0.01845054, 0.01854232, 0.0187182, 0.01894555, 0.01911465, 0.01918457, 0.01920325");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("-0.002919469, -0.002914699, -0.002891107, -0.002783237, -0.002606516, -0.002364616, -0.002197466", \
                        "-0.002917818, -0.002913364, -0.002889059, -0.002790914, -0.00261437, -0.00237247, -0.002206887", \
                        "-0.002935, -0.002930694, -0.00290591, -0.002814209, -0.002637697, -0.002396149, -0.002230599", \
                        "-0.003010951, -0.003008541, -0.0029815, -0.002894362, -0.002718153, -0.002479028, -0.002313551", \
                        "-0.003199843, -0.003195702, -0.00317135, -0.003087271, -0.00291135, -0.002675265, -0.00251134", \
                        "-0.003471387, -0.003468183, -0.003443847, -0.003359895, -0.003184791, -0.002953026, -0.0027891", \
                        "-0.003693392, -0.003690188, -0.003665916, -0.00358246, -0.00341342, -0.003194135, -0.003025377");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.02400443, 0.02397257, 0.02396054, 0.02405031, 0.0242508, 0.02443476, 0.02452247", \
                        "0.02400429, 0.02397091, 0.02395967, 0.0240461, 0.02424644, 0.02443039, 0.0245181", \
                        "0.02398192, 0.02394638, 0.02393685, 0.02402125, 0.02422144, 0.02440557, 0.02449328", \
                        "0.02389617, 0.02386078, 0.02384973, 0.02393358, 0.02413282, 0.02431726, 0.02440562", \
                        "0.02373971, 0.02370432, 0.02369254, 0.02377474, 0.02396978, 0.02415532, 0.02424625", \
                        "0.02365136, 0.02361283, 0.02359396, 0.02366184, 0.02384076, 0.02403212, 0.02413698", \
                        "0.023918, 0.02386573, 0.02382131, 0.02385427, 0.02400011, 0.02418541, 0.02430953");
                }
            }
        }
    }
}
