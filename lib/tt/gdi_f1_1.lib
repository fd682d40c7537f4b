/* Written by ibsplitvt char (ibsplitvt/char/liberty.py) from build/extracted/gdi_f1_1.spice at tt */
library ("gdi_f1_1__tt") {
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
        cell_leakage_power : 0.02284926;
        leakage_power () {
            when : "!G&!P";
            value : 0.0112708;
        }
        leakage_power () {
            when : "!G&P";
            value : 0.00636703;
        }
        leakage_power () {
            when : "G&!P";
            value : 0.0195555;
        }
        leakage_power () {
            when : "G&P";
            value : 0.0542037;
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
            capacitance : 0.002064658;
            rise_capacitance : 0.002064517;
            fall_capacitance : 0.0020648;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("P") {
            direction : input;
            capacitance : 0.002486806;
            rise_capacitance : 0.002486856;
            fall_capacitance : 0.002486756;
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
                    values("0.127435, 0.131487, 0.140975, 0.163549, 0.220442, 0.368043, 0.755704", \
                        "0.131735, 0.135787, 0.145276, 0.167849, 0.224741, 0.372342, 0.760003", \
                        "0.142905, 0.146958, 0.156446, 0.179018, 0.235907, 0.383508, 0.771172", \
                        "0.170217, 0.17427, 0.183757, 0.206325, 0.263202, 0.410811, 0.798486", \
                        "0.22127, 0.225363, 0.234894, 0.257461, 0.314314, 0.461966, 0.849709", \
                        "0.29663, 0.300818, 0.310461, 0.33305, 0.38986, 0.537564, 0.925418", \
                        "0.407078, 0.411559, 0.421579, 0.444382, 0.501168, 0.64891, 1.03685");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0170358, 0.0209595, 0.0314209, 0.0601521, 0.138618, 0.3475, 0.899384", \
                        "0.0170151, 0.0209649, 0.0314212, 0.0601504, 0.138618, 0.3475, 0.899384", \
                        "0.017025, 0.0209686, 0.031421, 0.0601498, 0.138619, 0.3475, 0.899384", \
                        "0.0170472, 0.0209681, 0.0314296, 0.0601568, 0.138619, 0.3475, 0.899385", \
                        "0.0174405, 0.0213386, 0.0317143, 0.060315, 0.138671, 0.347508, 0.899384", \
                        "0.0183484, 0.0221583, 0.0323484, 0.0606418, 0.138781, 0.347548, 0.899398", \
                        "0.0206261, 0.024249, 0.0339607, 0.0615001, 0.139073, 0.347626, 0.899395");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.118045, 0.121602, 0.129136, 0.143918, 0.173386, 0.239781, 0.409088", \
                        "0.122626, 0.126181, 0.133713, 0.148491, 0.177958, 0.244353, 0.41366", \
                        "0.133325, 0.136881, 0.144406, 0.159175, 0.188637, 0.255031, 0.424339", \
                        "0.156333, 0.159883, 0.167399, 0.182157, 0.211621, 0.27802, 0.44733", \
                        "0.190569, 0.194133, 0.201666, 0.216454, 0.245973, 0.31242, 0.481737", \
                        "0.235875, 0.239466, 0.247043, 0.26189, 0.291497, 0.358012, 0.527345", \
                        "0.290358, 0.294103, 0.301939, 0.317109, 0.347046, 0.413773, 0.583151");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0158093, 0.0180251, 0.0231137, 0.0349968, 0.0645375, 0.144587, 0.364836", \
                        "0.0158123, 0.018021, 0.0231146, 0.0350029, 0.0645391, 0.144587, 0.364837", \
                        "0.0158026, 0.018031, 0.0231215, 0.0350042, 0.0645407, 0.144588, 0.364836", \
                        "0.0158199, 0.0180385, 0.0231347, 0.0350203, 0.0645461, 0.144588, 0.364837", \
                        "0.0159782, 0.0182063, 0.0232998, 0.0351625, 0.0646551, 0.144635, 0.364839", \
                        "0.0163245, 0.0185472, 0.0236261, 0.0354368, 0.0648208, 0.1447, 0.364852", \
                        "0.0176249, 0.0198469, 0.0248498, 0.03644, 0.065485, 0.144982, 0.364891");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.195338, 0.199392, 0.208879, 0.231451, 0.288338, 0.435924, 0.823559", \
                        "0.200086, 0.20414, 0.213626, 0.236199, 0.293086, 0.440671, 0.828306", \
                        "0.211115, 0.215168, 0.224655, 0.247228, 0.304114, 0.451699, 0.839335", \
                        "0.23511, 0.239163, 0.24865, 0.271223, 0.328109, 0.475694, 0.863329", \
                        "0.271252, 0.275306, 0.284795, 0.307365, 0.364251, 0.511838, 0.899474", \
                        "0.314901, 0.318957, 0.328447, 0.351018, 0.407904, 0.555509, 0.94315", \
                        "0.349497, 0.353558, 0.363056, 0.385622, 0.4425, 0.590114, 0.977784");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.017043, 0.0209692, 0.0314249, 0.060154, 0.138619, 0.3475, 0.899385", \
                        "0.0170413, 0.0209725, 0.031423, 0.0601531, 0.138619, 0.3475, 0.899385", \
                        "0.0170404, 0.0209733, 0.0314223, 0.0601527, 0.138619, 0.3475, 0.899385", \
                        "0.0170437, 0.0209682, 0.0314257, 0.0601545, 0.138619, 0.3475, 0.899385", \
                        "0.0170379, 0.020972, 0.0314314, 0.0601565, 0.138619, 0.3475, 0.899385", \
                        "0.0170652, 0.0209837, 0.0314443, 0.0601673, 0.13863, 0.347512, 0.899384", \
                        "0.0171249, 0.021062, 0.0314957, 0.0601902, 0.138633, 0.347512, 0.899406");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.209617, 0.213168, 0.220686, 0.235447, 0.264912, 0.331307, 0.500612", \
                        "0.214852, 0.218402, 0.22592, 0.240682, 0.270147, 0.336542, 0.505846", \
                        "0.227932, 0.231483, 0.239, 0.253763, 0.283227, 0.349622, 0.518927", \
                        "0.25974, 0.26329, 0.270808, 0.28557, 0.315034, 0.381429, 0.550734", \
                        "0.331584, 0.335134, 0.34265, 0.35741, 0.386873, 0.453268, 0.622574", \
                        "0.460682, 0.464234, 0.471745, 0.486502, 0.515977, 0.582387, 0.751694", \
                        "0.671317, 0.674871, 0.682384, 0.697139, 0.726626, 0.793035, 0.962357");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0158415, 0.0180588, 0.0231535, 0.0350351, 0.0645553, 0.144591, 0.364837", \
                        "0.0158424, 0.0180548, 0.0231473, 0.0350314, 0.0645543, 0.14459, 0.364837", \
                        "0.0158422, 0.0180554, 0.0231475, 0.0350312, 0.0645542, 0.14459, 0.364837", \
                        "0.0158417, 0.0180565, 0.0231478, 0.0350308, 0.064554, 0.14459, 0.364837", \
                        "0.0158446, 0.0180615, 0.0231524, 0.035034, 0.0645554, 0.144591, 0.364837", \
                        "0.0158766, 0.0181086, 0.023202, 0.035073, 0.0645824, 0.144599, 0.364835", \
                        "0.0159974, 0.0182136, 0.0233047, 0.035153, 0.064597, 0.144583, 0.364857");
                }
            }
            internal_power () {
                related_pin : "G";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.02606039, 0.02617157, 0.02641104, 0.02683752, 0.02738512, 0.02780762, 0.0280093", \
                        "0.02589028, 0.02600014, 0.02623902, 0.02666605, 0.02721372, 0.02763762, 0.02783751", \
                        "0.02567776, 0.02578682, 0.02602559, 0.02645278, 0.02699868, 0.02742155, 0.0276251", \
                        "0.02547504, 0.02558423, 0.0258217, 0.02624502, 0.02678528, 0.02721299, 0.02742007", \
                        "0.02550915, 0.02560995, 0.02582865, 0.02622028, 0.0267427, 0.02719629, 0.02743941", \
                        "0.0261746, 0.02626101, 0.02644818, 0.02679117, 0.02729032, 0.02777408, 0.02807456", \
                        "0.02842942, 0.02849364, 0.02864247, 0.02892782, 0.02937963, 0.02989692, 0.03026064");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.01917391, 0.0193182, 0.01965004, 0.02017997, 0.02064853, 0.02089768, 0.02100046", \
                        "0.01904297, 0.01918973, 0.01952167, 0.02004553, 0.02051495, 0.02076471, 0.0208675", \
                        "0.01875973, 0.01890526, 0.01923334, 0.01975417, 0.02022434, 0.02047434, 0.02057842", \
                        "0.01840506, 0.01855343, 0.01887018, 0.0193824, 0.01985526, 0.02011579, 0.02022362", \
                        "0.01830847, 0.0184471, 0.01874591, 0.01924107, 0.01972423, 0.02000741, 0.02012779", \
                        "0.01891673, 0.01902928, 0.01930411, 0.0197715, 0.02026982, 0.0205908, 0.02073689", \
                        "0.02125192, 0.02134981, 0.02157611, 0.02199775, 0.02251317, 0.0228957, 0.02309049");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0373861, 0.03749528, 0.03773322, 0.03815965, 0.03870523, 0.03912146, 0.03930865", \
                        "0.03726359, 0.03737297, 0.03761048, 0.03803666, 0.03858202, 0.03899744, 0.03918646", \
                        "0.03700892, 0.03711865, 0.03735695, 0.03778266, 0.0383278, 0.03874423, 0.03893155", \
                        "0.03657248, 0.03668116, 0.03691934, 0.03734511, 0.03788995, 0.03830579, 0.03849479", \
                        "0.03629184, 0.03640257, 0.03663906, 0.03706422, 0.03760836, 0.03802479, 0.03821381", \
                        "0.03645998, 0.03656848, 0.03680425, 0.03722012, 0.03776166, 0.03818202, 0.03837295", \
                        "0.03765889, 0.03776665, 0.03799784, 0.03840803, 0.03894534, 0.0393732, 0.03957311");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.04589962, 0.04604221, 0.04635664, 0.04686703, 0.04733641, 0.04758823, 0.04768979", \
                        "0.04568554, 0.04582162, 0.04614105, 0.04665038, 0.0471194, 0.04736971, 0.047471", \
                        "0.04540773, 0.04554714, 0.04586408, 0.04637348, 0.04684175, 0.04709402, 0.04719558", \
                        "0.04510265, 0.04523839, 0.04555826, 0.04606732, 0.04653579, 0.04678658, 0.04688814", \
                        "0.04483668, 0.04497587, 0.04529125, 0.04579826, 0.04626651, 0.04652045, 0.04662323", \
                        "0.04499196, 0.04513059, 0.04543346, 0.04592718, 0.04640229, 0.04666747, 0.04677601", \
                        "0.04628285, 0.04640619, 0.04669606, 0.04717149, 0.04765413, 0.04794085, 0.04806869");
                }
            }
        }
    }
}
