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
        area : 20.0192;
        cell_leakage_power : 0.1227595;
        leakage_power () {
            when : "!G&!P";
            value : 0.0234895;
        }
        leakage_power () {
            when : "!G&P";
            value : 0.030053;
        }
        leakage_power () {
            when : "G&!P";
            value : 0.0268725;
        }
        leakage_power () {
            when : "G&P";
            value : 0.410623;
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
            capacitance : 0.0020175;
            rise_capacitance : 0.002017294;
            fall_capacitance : 0.002017706;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("P") {
            direction : input;
            capacitance : 0.002435559;
            rise_capacitance : 0.002435675;
            fall_capacitance : 0.002435444;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!G&P";
            max_capacitance : 0.1694;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "G";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.193599, 0.199447, 0.213024, 0.244727, 0.323528, 0.527618, 1.06393", \
                        "0.198094, 0.203943, 0.217519, 0.249223, 0.328023, 0.532113, 1.06842", \
                        "0.209311, 0.215159, 0.228735, 0.260438, 0.339236, 0.543326, 1.07964", \
                        "0.236759, 0.242608, 0.256184, 0.287883, 0.366672, 0.570765, 1.10708", \
                        "0.297739, 0.303594, 0.317174, 0.348854, 0.427626, 0.631766, 1.16813", \
                        "0.391566, 0.39753, 0.411264, 0.443044, 0.521832, 0.726081, 1.26255", \
                        "0.514708, 0.520911, 0.534991, 0.567032, 0.645891, 0.850226, 1.38685");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0251539, 0.0306838, 0.0451243, 0.0842034, 0.190998, 0.476172, 1.22992", \
                        "0.0251621, 0.0306871, 0.0451196, 0.0842016, 0.190998, 0.476172, 1.22992", \
                        "0.0251615, 0.0306869, 0.0451229, 0.0842029, 0.190998, 0.476172, 1.22992", \
                        "0.0251666, 0.0306914, 0.0451243, 0.0842042, 0.190998, 0.476172, 1.22992", \
                        "0.025297, 0.0308145, 0.0452238, 0.0842594, 0.191013, 0.476174, 1.22992", \
                        "0.026175, 0.0316532, 0.0459445, 0.0847049, 0.191194, 0.476234, 1.22992", \
                        "0.0280799, 0.033448, 0.0474499, 0.0856374, 0.19155, 0.476311, 1.22994");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.185872, 0.190916, 0.201751, 0.223373, 0.267191, 0.367526, 0.624948", \
                        "0.191187, 0.196231, 0.207064, 0.228686, 0.272503, 0.372839, 0.630261", \
                        "0.20348, 0.208522, 0.219352, 0.240967, 0.284781, 0.385117, 0.642539", \
                        "0.232641, 0.23768, 0.248502, 0.270104, 0.313912, 0.414248, 0.671672", \
                        "0.294062, 0.299097, 0.309905, 0.331497, 0.375323, 0.47568, 0.733112", \
                        "0.393667, 0.398738, 0.409603, 0.431285, 0.475257, 0.575723, 0.833186", \
                        "0.550385, 0.555567, 0.566611, 0.588545, 0.632832, 0.733518, 0.99102");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0226263, 0.0259065, 0.0336324, 0.0519328, 0.0977414, 0.222125, 0.562426", \
                        "0.0226273, 0.0259031, 0.0336371, 0.0519379, 0.0977399, 0.222124, 0.562426", \
                        "0.0226304, 0.0258979, 0.0336358, 0.0519386, 0.0977409, 0.222124, 0.562426", \
                        "0.0226287, 0.02591, 0.0336367, 0.0519393, 0.0977449, 0.222125, 0.562426", \
                        "0.0226858, 0.0259542, 0.0336975, 0.0519923, 0.0977641, 0.222128, 0.562426", \
                        "0.0231008, 0.0263751, 0.034105, 0.0523523, 0.0980158, 0.222241, 0.562445", \
                        "0.0241616, 0.0274275, 0.035095, 0.0531935, 0.0985972, 0.22247, 0.562461");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.299628, 0.305477, 0.319053, 0.350754, 0.429548, 0.633616, 1.16989", \
                        "0.305003, 0.310852, 0.324428, 0.356129, 0.434923, 0.63899, 1.17526", \
                        "0.317417, 0.323266, 0.336842, 0.368543, 0.447337, 0.651404, 1.18768", \
                        "0.346163, 0.352012, 0.365588, 0.397289, 0.476082, 0.680149, 1.21642", \
                        "0.404002, 0.409851, 0.423427, 0.455127, 0.533919, 0.737988, 1.27426", \
                        "0.492315, 0.498166, 0.511746, 0.543451, 0.622244, 0.826317, 1.36259", \
                        "0.613904, 0.61976, 0.633344, 0.665047, 0.743842, 0.947944, 1.48425");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0251605, 0.0306909, 0.0451305, 0.084207, 0.190999, 0.476173, 1.22992", \
                        "0.0251703, 0.0306948, 0.0451252, 0.0842049, 0.190999, 0.476172, 1.22992", \
                        "0.0251666, 0.0306922, 0.0451301, 0.0842069, 0.190999, 0.476173, 1.22992", \
                        "0.0251681, 0.0306935, 0.04513, 0.0842069, 0.190999, 0.476172, 1.22992", \
                        "0.0251688, 0.0306942, 0.0451313, 0.0842076, 0.190999, 0.476172, 1.22992", \
                        "0.0251867, 0.0307122, 0.0451476, 0.0842227, 0.191004, 0.476173, 1.22992", \
                        "0.0252355, 0.0307574, 0.0451797, 0.0842405, 0.19102, 0.476203, 1.22994");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.320546, 0.325584, 0.336401, 0.358004, 0.401827, 0.502166, 0.759585", \
                        "0.326286, 0.331325, 0.342142, 0.363745, 0.407568, 0.507907, 0.765326", \
                        "0.340203, 0.345241, 0.356059, 0.377662, 0.421485, 0.521824, 0.779243", \
                        "0.373812, 0.37885, 0.389668, 0.41127, 0.455093, 0.555432, 0.812851", \
                        "0.453167, 0.458206, 0.469023, 0.490625, 0.534447, 0.634787, 0.892206", \
                        "0.617956, 0.622993, 0.633807, 0.655403, 0.699229, 0.799575, 1.057", \
                        "0.897757, 0.902797, 0.91361, 0.935209, 0.979064, 1.07944, 1.3369");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0226817, 0.0259489, 0.0336903, 0.0519867, 0.0977671, 0.222131, 0.562427", \
                        "0.0226809, 0.0259529, 0.0336919, 0.0519871, 0.0977665, 0.222132, 0.562427", \
                        "0.0226775, 0.0259572, 0.0336922, 0.0519866, 0.097767, 0.222132, 0.562426", \
                        "0.0226746, 0.0259598, 0.0336904, 0.0519848, 0.097768, 0.222132, 0.562426", \
                        "0.0226818, 0.0259528, 0.0336898, 0.0519867, 0.097768, 0.222132, 0.562427", \
                        "0.0226991, 0.025984, 0.0337131, 0.0520041, 0.097778, 0.222134, 0.562427", \
                        "0.0227958, 0.0260833, 0.0338137, 0.0520895, 0.0978251, 0.222166, 0.562452");
                }
            }
            internal_power () {
                related_pin : "G";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.02088291, 0.02097746, 0.02117225, 0.02150225, 0.02189493, 0.02217059, 0.02229141", \
                        "0.02080088, 0.02089669, 0.02109132, 0.02142061, 0.02181376, 0.0220893, 0.0222101", \
                        "0.02066847, 0.02076376, 0.0209586, 0.02128763, 0.02168045, 0.02195659, 0.02207587", \
                        "0.02048457, 0.02057918, 0.02077381, 0.02110135, 0.02149132, 0.02176741, 0.0218898", \
                        "0.02032074, 0.02041279, 0.02060062, 0.02091725, 0.02130144, 0.02159088, 0.02172769", \
                        "0.02036502, 0.02044889, 0.02061731, 0.02091233, 0.02128456, 0.02159939, 0.02176817", \
                        "0.02093527, 0.02100466, 0.02114746, 0.02140226, 0.02175681, 0.02210447, 0.02232274");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.01535375, 0.01547918, 0.01574553, 0.01616154, 0.01653266, 0.01672096, 0.01679583", \
                        "0.01527958, 0.01540628, 0.01567577, 0.01609115, 0.01645943, 0.01664876, 0.01672348", \
                        "0.01511988, 0.0152424, 0.0155093, 0.01592681, 0.01629414, 0.01648263, 0.01655813", \
                        "0.01483401, 0.01495847, 0.01522573, 0.01563512, 0.01600273, 0.0161943, 0.01627068", \
                        "0.01458571, 0.01470571, 0.01496207, 0.01536384, 0.01573776, 0.01594118, 0.01602378", \
                        "0.01460105, 0.01471077, 0.01494816, 0.01533287, 0.01571909, 0.01594892, 0.01604748", \
                        "0.01521921, 0.01531575, 0.0155276, 0.01588291, 0.01627966, 0.01655459, 0.01668377");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.03024209, 0.03033722, 0.03053146, 0.03085958, 0.03125102, 0.03152039, 0.03163167", \
                        "0.03017469, 0.03027033, 0.03046431, 0.0307923, 0.03118342, 0.03145228, 0.03156345", \
                        "0.03003545, 0.03013101, 0.03032498, 0.03065288, 0.03104413, 0.03131324, 0.03142449", \
                        "0.0297354, 0.0298313, 0.03002463, 0.03035267, 0.03074375, 0.03101231, 0.03112349", \
                        "0.02938392, 0.02947996, 0.02967312, 0.030001, 0.03039208, 0.03066138, 0.03077249", \
                        "0.02921971, 0.02931458, 0.02950845, 0.02983524, 0.03022532, 0.0304957, 0.03060848", \
                        "0.02945895, 0.02955365, 0.02974317, 0.03006435, 0.03045499, 0.03073056, 0.0308449");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.03652555, 0.03664119, 0.03690269, 0.03730714, 0.03767808, 0.03786695, 0.03794089", \
                        "0.03640839, 0.03653047, 0.03678839, 0.03719474, 0.03756349, 0.03775309, 0.0378267", \
                        "0.03623219, 0.03635402, 0.03661237, 0.03701776, 0.03738646, 0.03757661, 0.03765006", \
                        "0.03600553, 0.03612726, 0.03638691, 0.03679165, 0.03716062, 0.03735085, 0.03742462", \
                        "0.03571575, 0.03583481, 0.03609182, 0.03649887, 0.03686735, 0.037057, 0.03713082", \
                        "0.03550099, 0.03561886, 0.03587405, 0.03627603, 0.03664542, 0.03683885, 0.03691516", \
                        "0.03565596, 0.03577232, 0.03601866, 0.03640893, 0.03678119, 0.03699085, 0.03707407");
                }
            }
        }
    }
}
