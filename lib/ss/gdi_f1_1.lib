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
            capacitance : 0.003674947;
            rise_capacitance : 0.003674725;
            fall_capacitance : 0.003675169;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("P") {
            direction : input;
            capacitance : 0.01953716;
            rise_capacitance : 0.03232375;
            fall_capacitance : 0.006750562;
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
                    values("0.519602, 0.538612, 0.576237, 0.653499, 0.809654, 1.18165, 2.14209", \
                        "0.525017, 0.544259, 0.581935, 0.659086, 0.815141, 1.18708, 2.1475", \
                        "0.536123, 0.555429, 0.594869, 0.671806, 0.827649, 1.19945, 2.1598", \
                        "0.566976, 0.586126, 0.625227, 0.701535, 0.858962, 1.23034, 2.19045", \
                        "0.652642, 0.671714, 0.710616, 0.78649, 0.94316, 1.31357, 2.27283", \
                        "0.861485, 0.880517, 0.919317, 0.994941, 1.15107, 1.52058, 2.47879", \
                        "1.3254, 1.34444, 1.38322, 1.45876, 1.61465, 1.98369, 2.94128");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0647569, 0.0787534, 0.110019, 0.182342, 0.368407, 0.883273, 2.28014", \
                        "0.064761, 0.0787541, 0.110017, 0.182343, 0.368407, 0.883273, 2.28014", \
                        "0.0647608, 0.0787537, 0.110018, 0.182343, 0.368408, 0.883273, 2.28014", \
                        "0.0647602, 0.078754, 0.11002, 0.182343, 0.368408, 0.883274, 2.28014", \
                        "0.0647611, 0.0787558, 0.110017, 0.182343, 0.368409, 0.883275, 2.28014", \
                        "0.0647576, 0.0787531, 0.11002, 0.182343, 0.368411, 0.883277, 2.28014", \
                        "0.0648976, 0.0788766, 0.110115, 0.182412, 0.368454, 0.883288, 2.28014");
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
                    values("0.662476, 0.677281, 0.688795, 0.743733, 0.813982, 0.985065, 1.43366", \
                        "0.65781, 0.672775, 0.693468, 0.739077, 0.809562, 0.980405, 1.42899", \
                        "0.632939, 0.656796, 0.688894, 0.729341, 0.800184, 0.97071, 1.41929", \
                        "0.631182, 0.646054, 0.664063, 0.711563, 0.78344, 0.953773, 1.40237", \
                        "0.609404, 0.624242, 0.650692, 0.690496, 0.761655, 0.931995, 1.38068", \
                        "0.591571, 0.606412, 0.632882, 0.672695, 0.743811, 0.914148, 1.36296", \
                        "0.545282, 0.560992, 0.588795, 0.629618, 0.700791, 0.870952, 1.31977");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0632105, 0.0680081, 0.0747977, 0.0907603, 0.15726, 0.374632, 0.972785", \
                        "0.0632126, 0.0680073, 0.0747722, 0.0907593, 0.157252, 0.374631, 0.972785", \
                        "0.0632607, 0.0680276, 0.0747637, 0.0907606, 0.15724, 0.37463, 0.972785", \
                        "0.0632259, 0.0680233, 0.074792, 0.0907716, 0.157234, 0.374628, 0.972785", \
                        "0.0632608, 0.0680557, 0.0748001, 0.0907927, 0.157243, 0.374627, 0.972785", \
                        "0.0636875, 0.0684556, 0.0751611, 0.091041, 0.157324, 0.374634, 0.972785", \
                        "0.0696412, 0.0742549, 0.0801551, 0.0939015, 0.158079, 0.374715, 0.972803");
                }
            }
            internal_power () {
                related_pin : "G";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.002083239, 0.002087025, 0.001951163, 0.002212119, 0.002342421, 0.002571624, 0.002710368", \
                        "0.002087118, 0.002096032, 0.002063718, 0.002203257, 0.002355941, 0.002575649, 0.00272374", \
                        "0.001865519, 0.001981503, 0.002078369, 0.002156766, 0.002326181, 0.002542529, 0.002683515", \
                        "0.00131688, 0.001526187, 0.001826295, 0.002036977, 0.00220626, 0.002417515, 0.002555768", \
                        "0.00172987, 0.00173344, 0.001758019, 0.001833671, 0.00199108, 0.002199538, 0.002333685", \
                        "0.001519991, 0.001523113, 0.001547922, 0.001626596, 0.001788902, 0.001998478, 0.002134574", \
                        "0.001369345, 0.001372502, 0.001396341, 0.001473418, 0.001630833, 0.001838593, 0.001987756");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.01915399, 0.01929016, 0.01948951, 0.01969933, 0.01977144, 0.01981819, 0.01984976", \
                        "0.01916491, 0.01930427, 0.01950516, 0.01971305, 0.01978354, 0.01982937, 0.01986043", \
                        "0.01914827, 0.01928875, 0.01951585, 0.01972081, 0.0197884, 0.01983199, 0.01986243", \
                        "0.01908043, 0.01921578, 0.01943861, 0.01964075, 0.01973338, 0.01977271, 0.01980031", \
                        "0.01890962, 0.01904105, 0.01925517, 0.01945915, 0.0195571, 0.01958914, 0.01960911", \
                        "0.01868239, 0.01879366, 0.01899285, 0.01921366, 0.01934347, 0.01938446, 0.01939871", \
                        "0.01846523, 0.01855646, 0.01873138, 0.01895919, 0.01912989, 0.01919833, 0.01921515");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("-0.002895408, -0.002891758, -0.003134431, -0.00277987, -0.002637231, -0.002366848, -0.002198583", \
                        "-0.002903025, -0.002896371, -0.002979285, -0.002787004, -0.00263707, -0.002375173, -0.002208083", \
                        "-0.003241424, -0.003053395, -0.002906348, -0.0028101, -0.002649098, -0.002397754, -0.002232283", \
                        "-0.00300479, -0.002999187, -0.003228836, -0.002915557, -0.002719475, -0.002477779, -0.002314102", \
                        "-0.003198889, -0.003193592, -0.003165996, -0.00308322, -0.002910252, -0.002675321, -0.002510626", \
                        "-0.003467335, -0.003463402, -0.003437577, -0.003355522, -0.003183768, -0.002951002, -0.002789555", \
                        "-0.00368946, -0.003685543, -0.00365975, -0.003578255, -0.003412517, -0.003192714, -0.003024771");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.02400903, 0.02397437, 0.0236647, 0.02405148, 0.02470511, 0.02455697, 0.02459842", \
                        "0.02400748, 0.02397528, 0.0239657, 0.02404674, 0.02458841, 0.02454166, 0.02459568", \
                        "0.02351903, 0.02394504, 0.02394272, 0.02402097, 0.02439491, 0.02449304, 0.02456501", \
                        "0.02389853, 0.02386288, 0.02398989, 0.02398126, 0.02416931, 0.02436614, 0.02446558", \
                        "0.02374388, 0.02370775, 0.02369551, 0.0237754, 0.02397091, 0.02416816, 0.02428663", \
                        "0.02365272, 0.02361443, 0.02359619, 0.02366258, 0.02384131, 0.02403332, 0.02415238", \
                        "0.02391662, 0.02386342, 0.02382027, 0.02385248, 0.02399846, 0.02418649, 0.02431143");
                }
            }
        }
    }
}
