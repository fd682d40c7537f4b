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
            capacitance : 0.002957528;
            rise_capacitance : 0.002973472;
            fall_capacitance : 0.002941583;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.003019406;
            rise_capacitance : 0.003019239;
            fall_capacitance : 0.003019572;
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
                    values("0.01212058, 0.0121582, 0.01221643, 0.01230668, 0.01240181, 0.01247862, 0.0125436", \
                        "0.0118893, 0.0119383, 0.01203576, 0.01217827, 0.01232042, 0.01242982, 0.01250741", \
                        "0.01168087, 0.01172088, 0.01181349, 0.01198921, 0.01219947, 0.01236506, 0.01247504", \
                        "0.01165407, 0.01165943, 0.0116907, 0.01180927, 0.01203504, 0.01226597, 0.01242636", \
                        "0.01199208, 0.01196054, 0.01190608, 0.01186257, 0.01194816, 0.01214888, 0.01235431", \
                        "0.0131893, 0.01310591, 0.01292537, 0.01263734, 0.01236722, 0.01225052, 0.0123312", \
                        "0.01650434, 0.01633471, 0.01597305, 0.01529659, 0.0143854, 0.0134362, 0.01282143");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0004009361, 0.000437136, 0.0004854112, 0.0005243618, 0.0005458808, 0.0005560755, 0.0005596679", \
                        "0.0002404365, 0.0003035111, 0.0003929174, 0.0004746918, 0.0005234304, 0.0005464933, 0.0005558835", \
                        "2.714784e-05, 0.0001034569, 0.0002319576, 0.0003751986, 0.0004751454, 0.0005260489, 0.0005476503", \
                        "-0.0001278968, -7.191604e-05, 4.506162e-05, 0.0002228415, 0.0003874793, 0.000486065, 0.0005312698", \
                        "-2.667329e-05, -1.980089e-05, 1.56827e-05, 0.0001214813, 0.0002899793, 0.0004317744, 0.0005079216", \
                        "0.0008482691, 0.0007635736, 0.0006216239, 0.0004733384, 0.0004222637, 0.0004718868, 0.0005256437", \
                        "0.003896311, 0.003653665, 0.003173373, 0.002443314, 0.001679196, 0.001148477, 0.0008668532");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.008786111, 0.008944628, 0.009184116, 0.009404703, 0.009537799, 0.00959944, 0.009627958", \
                        "0.008431401, 0.008578814, 0.008853594, 0.009191515, 0.009444355, 0.009575836, 0.00963496", \
                        "0.008187435, 0.008274602, 0.008477599, 0.008837829, 0.009226384, 0.00947867, 0.009600796", \
                        "0.008175888, 0.008199918, 0.008276849, 0.008492902, 0.008887365, 0.009276989, 0.009510713", \
                        "0.008556368, 0.008523353, 0.008475834, 0.008464971, 0.00862001, 0.008987115, 0.009341475", \
                        "0.009826456, 0.009715473, 0.00951127, 0.009216159, 0.008937403, 0.008898586, 0.009150973", \
                        "0.01332668, 0.01306514, 0.0125784, 0.01183706, 0.01088166, 0.009946981, 0.009439565");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.0013165, 0.003466344, 0.009126883, 0.02403108, 0.06327384, 0.1666");
                    values("0.0003620664, 0.0004225706, 0.0004966092, 0.0005558565, 0.0005879668, 0.0006026237, 0.0006079603", \
                        "0.0001658662, 0.0002495419, 0.0003729538, 0.0004883809, 0.0005574974, 0.0005898194, 0.0006029375", \
                        "-6.365348e-05, 2.480841e-05, 0.0001823836, 0.0003649224, 0.0004964593, 0.0005637698, 0.0005924524", \
                        "-0.0001783963, -0.0001268618, -5.544695e-06, 0.0001962941, 0.0003943263, 0.0005163318, 0.0005729145", \
                        "9.710083e-05, 7.317938e-05, 6.358598e-05, 0.000134019, 0.0003015706, 0.0004591912, 0.0005473877", \
                        "0.001345041, 0.001206682, 0.000965708, 0.0006867359, 0.0005283377, 0.0005315329, 0.0005748303", \
                        "0.004965684, 0.004666311, 0.004067895, 0.003135884, 0.002121462, 0.001381595, 0.0009871076");
                }
            }
        }
    }
}
