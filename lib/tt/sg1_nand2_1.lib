/* Written by ibsplitvt char (ibsplitvt/char/liberty.py) from build/extracted/sg1_nand2_1.spice at tt */
library ("sg1_nand2_1__tt") {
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
        cell_leakage_power : 0.01415668;
        leakage_power () {
            when : "!A&!B";
            value : 0.000211958;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.00129909;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.00155636;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0535593;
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
            capacitance : 0.002957475;
            rise_capacitance : 0.002973333;
            fall_capacitance : 0.002941617;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.003019306;
            rise_capacitance : 0.003019106;
            fall_capacitance : 0.003019506;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            max_capacitance : 0.1666;
            max_transition : 1.85101;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0440464, 0.0504562, 0.0670014, 0.109781, 0.221374, 0.514324, 1.28511", \
                        "0.0488944, 0.0553685, 0.0720683, 0.115092, 0.226908, 0.519988, 1.29083", \
                        "0.061584, 0.0680076, 0.0846859, 0.127849, 0.239949, 0.533264, 1.30424", \
                        "0.0916796, 0.09881, 0.115452, 0.158362, 0.270496, 0.564066, 1.33525", \
                        "0.143056, 0.154141, 0.179287, 0.23041, 0.342162, 0.635569, 1.40691", \
                        "0.227278, 0.244144, 0.282978, 0.362731, 0.508039, 0.801965, 1.57272", \
                        "0.377616, 0.401471, 0.457669, 0.577816, 0.803889, 1.18661, 1.95729");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0393269, 0.0482452, 0.0717131, 0.133438, 0.295796, 0.722926, 1.84707", \
                        "0.0393268, 0.0482447, 0.0717114, 0.133439, 0.295796, 0.722926, 1.84707", \
                        "0.0395508, 0.0482423, 0.0717142, 0.133438, 0.295796, 0.722926, 1.84707", \
                        "0.0496956, 0.0565692, 0.0761585, 0.133675, 0.295795, 0.722926, 1.84707", \
                        "0.0777558, 0.0866557, 0.10652, 0.152652, 0.297703, 0.722926, 1.84707", \
                        "0.121425, 0.135632, 0.166625, 0.226616, 0.347125, 0.726741, 1.84707", \
                        "0.186219, 0.208001, 0.256911, 0.353293, 0.519522, 0.836772, 1.85101");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0224164, 0.0256882, 0.0341633, 0.0562269, 0.114082, 0.266274, 0.666924", \
                        "0.0260581, 0.029387, 0.0379503, 0.0601048, 0.118019, 0.270238, 0.670901", \
                        "0.0323409, 0.0363233, 0.0457318, 0.0680908, 0.12614, 0.27843, 0.679124", \
                        "0.0397445, 0.0454773, 0.0582577, 0.0850243, 0.144347, 0.296877, 0.697678", \
                        "0.0431753, 0.0520582, 0.0716061, 0.110281, 0.183147, 0.338967, 0.740215", \
                        "0.0296399, 0.043571, 0.0740656, 0.133694, 0.240284, 0.430208, 0.83754", \
                        "-0.0325586, -0.0109188, 0.0364611, 0.12892, 0.292697, 0.568715, 1.05315");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0150505, 0.0193308, 0.0306347, 0.0603656, 0.138631, 0.344682, 0.887206", \
                        "0.0152063, 0.0194038, 0.030643, 0.0603657, 0.138631, 0.344682, 0.887206", \
                        "0.0188691, 0.0224369, 0.0323629, 0.0606502, 0.138631, 0.344683, 0.887206", \
                        "0.0282719, 0.0322955, 0.0422446, 0.0671973, 0.139858, 0.344682, 0.887206", \
                        "0.0467102, 0.0520163, 0.0643611, 0.0918346, 0.156796, 0.347231, 0.887206", \
                        "0.0809072, 0.0883066, 0.105328, 0.141266, 0.21497, 0.385066, 0.891038", \
                        "0.145294, 0.155789, 0.180008, 0.230597, 0.328572, 0.520816, 0.96932");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0326173, 0.0394151, 0.0565137, 0.0997368, 0.211521, 0.504509, 1.27529", \
                        "0.0371136, 0.0438317, 0.0610457, 0.104733, 0.217005, 0.510281, 1.28119", \
                        "0.0498085, 0.0562394, 0.0731005, 0.116828, 0.22964, 0.523414, 1.2946", \
                        "0.0757372, 0.0846322, 0.103641, 0.146684, 0.259463, 0.553787, 1.32543", \
                        "0.117065, 0.130986, 0.160796, 0.217373, 0.330391, 0.624559, 1.39668", \
                        "0.187008, 0.207638, 0.253125, 0.341473, 0.494488, 0.790158, 1.56178", \
                        "0.318096, 0.346859, 0.411587, 0.54344, 0.781611, 1.1733, 1.9455");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0290477, 0.0379311, 0.0613172, 0.122886, 0.284992, 0.711807, 1.83562", \
                        "0.0290515, 0.037932, 0.0613146, 0.122885, 0.284991, 0.711807, 1.83562", \
                        "0.0309228, 0.0387377, 0.0613147, 0.122885, 0.284991, 0.711807, 1.83562", \
                        "0.0453909, 0.0514107, 0.068711, 0.12367, 0.284991, 0.711807, 1.83562", \
                        "0.0709827, 0.0808317, 0.101849, 0.14624, 0.287682, 0.711807, 1.83562", \
                        "0.109978, 0.125702, 0.159227, 0.221639, 0.340711, 0.716286, 1.83562", \
                        "0.172761, 0.195179, 0.245761, 0.345428, 0.514569, 0.829806, 1.83997");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0188144, 0.0221433, 0.0306886, 0.0528115, 0.1107, 0.262906, 0.663562", \
                        "0.0227077, 0.0260785, 0.0347188, 0.0569591, 0.114928, 0.267172, 0.667846", \
                        "0.0297485, 0.0343714, 0.0443903, 0.0667011, 0.124771, 0.277079, 0.677782", \
                        "0.0365443, 0.043636, 0.0589698, 0.0886632, 0.147684, 0.30001, 0.700733", \
                        "0.0388047, 0.0495163, 0.0728291, 0.118154, 0.198605, 0.353228, 0.753783", \
                        "0.0248455, 0.0408771, 0.0758547, 0.144366, 0.266704, 0.473471, 0.876748", \
                        "-0.0352034, -0.011388, 0.0407378, 0.14328, 0.327898, 0.64158, 1.16022");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0150312, 0.0193315, 0.0306316, 0.0603679, 0.138632, 0.344682, 0.887206", \
                        "0.0155418, 0.019496, 0.0306259, 0.0603659, 0.138631, 0.344682, 0.887206", \
                        "0.0215861, 0.0250793, 0.0338273, 0.0607446, 0.138632, 0.344682, 0.887206", \
                        "0.0326632, 0.0375289, 0.0484862, 0.0717791, 0.140233, 0.344682, 0.887206", \
                        "0.0528429, 0.0598347, 0.0751337, 0.105921, 0.167347, 0.347754, 0.887206", \
                        "0.0887149, 0.0990283, 0.121434, 0.165632, 0.24753, 0.40734, 0.890976", \
                        "0.154199, 0.169793, 0.203307, 0.268373, 0.386658, 0.596588, 1.01394");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.01210902, 0.01214063, 0.01220077, 0.01231254, 0.01239212, 0.01246932, 0.0125452", \
                        "0.01186406, 0.01191282, 0.0120236, 0.01218482, 0.01232186, 0.01242906, 0.01251199", \
                        "0.0116636, 0.01171324, 0.0118226, 0.01200737, 0.01221143, 0.01237051, 0.01247852", \
                        "0.01165834, 0.01167474, 0.0117255, 0.01184923, 0.01206202, 0.01227959, 0.01243267", \
                        "0.01201519, 0.01199327, 0.01195718, 0.01193217, 0.01199615, 0.01217453, 0.01236449", \
                        "0.01323516, 0.01315679, 0.0129954, 0.01273134, 0.0124408, 0.01229748, 0.01235657", \
                        "0.01659623, 0.01642677, 0.01606276, 0.01540899, 0.01447608, 0.01350303, 0.01286415");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0004011599, 0.0004387241, 0.0004863572, 0.000525007, 0.0005463911, 0.0005565953, 0.0005602314", \
                        "0.0002400839, 0.0003035393, 0.0003937617, 0.0004752119, 0.0005238102, 0.0005468304, 0.0005562319", \
                        "2.750438e-05, 0.0001035289, 0.0002326699, 0.0003759068, 0.0004757458, 0.0005266011, 0.0005482138", \
                        "-0.0001278344, -7.183485e-05, 4.517052e-05, 0.0002231654, 0.0003880006, 0.0004865757, 0.0005317901", \
                        "-2.692959e-05, -1.938426e-05, 1.589392e-05, 0.0001213956, 0.000290153, 0.0004322395, 0.0005084679", \
                        "0.0008484419, 0.0007637185, 0.0006216411, 0.000473386, 0.0004223507, 0.0004721423, 0.0005261694", \
                        "0.003896363, 0.003653836, 0.003173551, 0.002443527, 0.001679314, 0.001148571, 0.0008672153");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.008773341, 0.008934968, 0.009175801, 0.009406077, 0.009526475, 0.009589468, 0.009625902", \
                        "0.008426757, 0.008574411, 0.008849287, 0.009193807, 0.00944026, 0.00957248, 0.009635891", \
                        "0.008188469, 0.008275809, 0.008479032, 0.008839885, 0.009225563, 0.009478364, 0.009598871", \
                        "0.008176162, 0.008199379, 0.008278272, 0.00849441, 0.008889014, 0.009279905, 0.009509771", \
                        "0.008555902, 0.008522876, 0.008475987, 0.008465164, 0.008621531, 0.008988197, 0.009340238", \
                        "0.009826841, 0.009715428, 0.009511272, 0.009215991, 0.008937614, 0.008899902, 0.009150528", \
                        "0.0133267, 0.01306517, 0.01257852, 0.01183723, 0.01088175, 0.009947602, 0.009439684");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0003668159, 0.0004240685, 0.0004981112, 0.000556453, 0.0005884913, 0.0006031757, 0.0006085416", \
                        "0.0001658375, 0.0002498201, 0.0003737781, 0.0004889045, 0.0005578788, 0.0005901564, 0.0006032821", \
                        "-6.360442e-05, 2.508672e-05, 0.0001829071, 0.0003656252, 0.0004970524, 0.0005643201, 0.0005930122", \
                        "-0.0001783082, -0.0001268339, -5.512079e-06, 0.0001964894, 0.0003948352, 0.0005168409, 0.0005734331", \
                        "9.698781e-05, 7.340214e-05, 6.361192e-05, 0.0001340388, 0.0003016586, 0.0004596463, 0.0005479167", \
                        "0.001345204, 0.001206754, 0.0009659069, 0.0006867817, 0.0005283473, 0.0005317295, 0.000575367", \
                        "0.004965829, 0.004666485, 0.004068041, 0.003136142, 0.002121539, 0.001381685, 0.0009873956");
                }
            }
        }
    }
}
