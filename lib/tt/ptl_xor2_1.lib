/* Written by ibsplitvt char (ibsplitvt/char/liberty.py) from build/extracted/ptl_xor2_1.spice at tt */
library ("ptl_xor2_1__tt") {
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
        index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
    }
    power_lut_template ("energy_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
        index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
    }
    cell ("ptl_xor2_1") {
        area : 35.0336;
        cell_leakage_power : 0.02190108;
        leakage_power () {
            when : "!A&!B";
            value : 0.0219007;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0197319;
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0219014;
        }
        leakage_power () {
            when : "A&B";
            value : 0.0240703;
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
            capacitance : 0.005862306;
            rise_capacitance : 0.005862056;
            fall_capacitance : 0.005862556;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : input;
            capacitance : 0.003109189;
            rise_capacitance : 0.003109344;
            fall_capacitance : 0.003109033;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A^B";
            max_capacitance : 0.0769;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!B";
                sdf_cond : "!B";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0717246, 0.0775534, 0.0893345, 0.113194, 0.16325, 0.274439, 0.529657", \
                        "0.0763905, 0.0822161, 0.0939887, 0.117822, 0.167852, 0.279047, 0.534282", \
                        "0.0880309, 0.0938344, 0.105556, 0.129285, 0.179215, 0.29042, 0.545729", \
                        "0.115181, 0.120939, 0.13256, 0.156144, 0.205991, 0.317223, 0.572685", \
                        "0.163357, 0.169649, 0.181929, 0.206064, 0.256336, 0.367498, 0.623016", \
                        "0.241585, 0.248953, 0.262552, 0.287755, 0.338507, 0.449814, 0.705444", \
                        "0.369049, 0.377792, 0.39327, 0.420099, 0.471635, 0.582609, 0.83792");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0224465, 0.0278889, 0.0400694, 0.0679211, 0.133371, 0.288658, 0.651608", \
                        "0.0224292, 0.0278666, 0.0400607, 0.0679163, 0.133372, 0.288658, 0.651608", \
                        "0.0223406, 0.0277902, 0.0399929, 0.0678893, 0.133368, 0.288657, 0.651608", \
                        "0.0227231, 0.0280772, 0.0401912, 0.0680348, 0.133473, 0.288682, 0.651609", \
                        "0.0263861, 0.0315191, 0.0430555, 0.0701608, 0.13459, 0.288887, 0.65161", \
                        "0.0331185, 0.0379865, 0.0485375, 0.0738961, 0.136604, 0.289951, 0.652027", \
                        "0.0415494, 0.0465413, 0.0563587, 0.0795839, 0.139514, 0.290705, 0.652642");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.116688, 0.121354, 0.130066, 0.14498, 0.170206, 0.216694, 0.313957", \
                        "0.121447, 0.126112, 0.134822, 0.149734, 0.174963, 0.221455, 0.318719", \
                        "0.13485, 0.139511, 0.148214, 0.163122, 0.188355, 0.234854, 0.332121", \
                        "0.166122, 0.170775, 0.179462, 0.194354, 0.219594, 0.266111, 0.363391", \
                        "0.222775, 0.227449, 0.236154, 0.251052, 0.276313, 0.322863, 0.420166", \
                        "0.318589, 0.323253, 0.331921, 0.346807, 0.372118, 0.418762, 0.516214", \
                        "0.497083, 0.501741, 0.510384, 0.525235, 0.550551, 0.597234, 0.694701");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0183584, 0.0215442, 0.027427, 0.0381953, 0.0600831, 0.10998, 0.231332", \
                        "0.0183596, 0.0215483, 0.0274319, 0.0382021, 0.0600852, 0.109979, 0.231332", \
                        "0.0183652, 0.0215499, 0.027435, 0.0382084, 0.0600888, 0.109981, 0.231332", \
                        "0.0183604, 0.0215528, 0.0274466, 0.0382307, 0.0601008, 0.109981, 0.231332", \
                        "0.0187245, 0.0218883, 0.0277184, 0.0384023, 0.0601712, 0.110005, 0.231336", \
                        "0.0189391, 0.022068, 0.0278745, 0.0385469, 0.0603142, 0.110161, 0.231531", \
                        "0.019363, 0.022428, 0.0281484, 0.0387389, 0.060426, 0.110201, 0.231551");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "B";
                sdf_cond : "B";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.1143, 0.120148, 0.131986, 0.155917, 0.206008, 0.317235, 0.572519", \
                        "0.119115, 0.124962, 0.1368, 0.16073, 0.210822, 0.322051, 0.577333", \
                        "0.132603, 0.13845, 0.150287, 0.174217, 0.224311, 0.335543, 0.590824", \
                        "0.163524, 0.169369, 0.181199, 0.205113, 0.255195, 0.366439, 0.621738", \
                        "0.217515, 0.223364, 0.235178, 0.25907, 0.309175, 0.420446, 0.675796", \
                        "0.310198, 0.316081, 0.327937, 0.351832, 0.401861, 0.512996, 0.768365", \
                        "0.483918, 0.489888, 0.50185, 0.525846, 0.575999, 0.687253, 0.942572");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0223886, 0.0279144, 0.0402309, 0.068141, 0.133495, 0.288657, 0.651574", \
                        "0.0223849, 0.0279144, 0.0402284, 0.0681386, 0.133494, 0.288657, 0.651573", \
                        "0.0223907, 0.0279166, 0.0402217, 0.0681383, 0.133493, 0.288656, 0.651574", \
                        "0.0224099, 0.0279346, 0.0402366, 0.068153, 0.133504, 0.288658, 0.651574", \
                        "0.0225961, 0.0280898, 0.0403556, 0.0682762, 0.133615, 0.288681, 0.651574", \
                        "0.0229629, 0.0284428, 0.0406622, 0.068454, 0.13357, 0.288499, 0.651497", \
                        "0.0237593, 0.0291831, 0.0412996, 0.0689936, 0.133977, 0.288643, 0.651244");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0702368, 0.0748291, 0.0833923, 0.0980946, 0.123151, 0.169561, 0.266803", \
                        "0.0751586, 0.0797555, 0.0883251, 0.103033, 0.128098, 0.174517, 0.271763", \
                        "0.0874092, 0.0920075, 0.100585, 0.115313, 0.140409, 0.186853, 0.284113", \
                        "0.118057, 0.122633, 0.131202, 0.145986, 0.17119, 0.217724, 0.315037", \
                        "0.174242, 0.178863, 0.187438, 0.202191, 0.227398, 0.273991, 0.371375", \
                        "0.252946, 0.25759, 0.266197, 0.280972, 0.306215, 0.352866, 0.45024", \
                        "0.3783, 0.383017, 0.391746, 0.40668, 0.432038, 0.478744, 0.576207");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0177493, 0.0209646, 0.0269236, 0.0378563, 0.0599134, 0.10991, 0.231314", \
                        "0.0177641, 0.0209778, 0.0269405, 0.037873, 0.0599234, 0.109914, 0.231315", \
                        "0.017822, 0.0210393, 0.0270132, 0.0379361, 0.0599544, 0.109925, 0.231317", \
                        "0.0180292, 0.0212644, 0.0272407, 0.0381212, 0.0600444, 0.109947, 0.231318", \
                        "0.0196758, 0.0226673, 0.028278, 0.0387495, 0.0603095, 0.110022, 0.23134", \
                        "0.0199329, 0.0229203, 0.0285306, 0.0390104, 0.0605413, 0.110075, 0.231139", \
                        "0.0204576, 0.0234408, 0.0290359, 0.0394514, 0.0608852, 0.110321, 0.231324");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "!A";
                sdf_cond : "!A";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.109045, 0.11515, 0.127435, 0.151956, 0.202432, 0.313761, 0.569132", \
                        "0.113121, 0.119226, 0.13151, 0.15603, 0.206503, 0.317832, 0.573201", \
                        "0.122299, 0.128401, 0.140682, 0.165197, 0.215664, 0.326988, 0.582355", \
                        "0.13894, 0.145039, 0.15731, 0.181799, 0.232231, 0.34355, 0.598944", \
                        "0.164373, 0.170802, 0.183578, 0.208615, 0.25937, 0.370708, 0.626167", \
                        "0.195479, 0.20271, 0.216769, 0.243348, 0.295121, 0.406822, 0.662598", \
                        "0.219338, 0.228047, 0.244547, 0.274095, 0.32804, 0.440204, 0.695923");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0238286, 0.0294843, 0.0419481, 0.0696992, 0.134285, 0.288778, 0.651575", \
                        "0.023822, 0.0294786, 0.0419383, 0.0696922, 0.134282, 0.288778, 0.651575", \
                        "0.0237996, 0.029458, 0.0419171, 0.0696739, 0.134272, 0.288777, 0.651575", \
                        "0.0238273, 0.0294827, 0.041941, 0.0696922, 0.134282, 0.288778, 0.651575", \
                        "0.0254756, 0.0312179, 0.0436719, 0.071131, 0.135006, 0.2889, 0.651576", \
                        "0.0294806, 0.0354566, 0.0480631, 0.0749669, 0.137327, 0.289934, 0.651967", \
                        "0.0366564, 0.0432784, 0.0563232, 0.082353, 0.141859, 0.291329, 0.652502");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.147262, 0.153841, 0.164929, 0.18224, 0.209238, 0.256696, 0.354231", \
                        "0.152614, 0.159186, 0.170278, 0.187593, 0.214593, 0.262053, 0.359587", \
                        "0.165879, 0.172452, 0.183541, 0.200853, 0.227857, 0.275324, 0.372863", \
                        "0.197516, 0.204128, 0.215244, 0.232574, 0.259604, 0.307106, 0.40467", \
                        "0.265687, 0.273647, 0.285792, 0.303861, 0.331324, 0.379055, 0.47671", \
                        "0.382265, 0.395466, 0.41224, 0.43268, 0.461261, 0.509403, 0.607144", \
                        "0.59017, 0.603153, 0.627813, 0.653564, 0.684079, 0.732644, 0.830297");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0406393, 0.0405381, 0.0397487, 0.0455981, 0.0640627, 0.111662, 0.231745", \
                        "0.0406416, 0.0405426, 0.0397492, 0.0456022, 0.0640605, 0.111661, 0.231745", \
                        "0.0406702, 0.0405856, 0.0397956, 0.0456289, 0.0640703, 0.111665, 0.231746", \
                        "0.0410853, 0.041101, 0.0402117, 0.0458432, 0.0641687, 0.111696, 0.231752", \
                        "0.0470402, 0.0479003, 0.047081, 0.0485579, 0.0653069, 0.112109, 0.231845", \
                        "0.0577092, 0.0600444, 0.0614855, 0.0581316, 0.068568, 0.113209, 0.232089", \
                        "0.0710665, 0.0758119, 0.0786741, 0.076149, 0.0748986, 0.115014, 0.23246");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                when : "A";
                sdf_cond : "A";
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.163335, 0.169114, 0.180825, 0.204594, 0.254611, 0.365905, 0.621209", \
                        "0.168603, 0.174382, 0.186094, 0.209862, 0.259879, 0.371174, 0.626477", \
                        "0.181791, 0.187571, 0.199282, 0.22305, 0.273066, 0.38436, 0.639663", \
                        "0.213637, 0.219416, 0.231128, 0.254895, 0.304908, 0.416197, 0.671505", \
                        "0.284188, 0.289975, 0.301695, 0.325461, 0.375461, 0.486748, 0.742077", \
                        "0.407886, 0.413759, 0.4256, 0.449488, 0.499552, 0.610874, 0.866258", \
                        "0.620591, 0.626695, 0.638869, 0.66312, 0.71345, 0.824875, 1.08033");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0221142, 0.0275749, 0.0397913, 0.0676915, 0.133239, 0.28863, 0.651608", \
                        "0.0221247, 0.0275729, 0.0397904, 0.0676928, 0.133239, 0.28863, 0.651608", \
                        "0.022127, 0.0275759, 0.0397888, 0.0676935, 0.133239, 0.28863, 0.651608", \
                        "0.022129, 0.0275784, 0.03979, 0.067695, 0.133239, 0.28863, 0.651608", \
                        "0.0221804, 0.027629, 0.0398445, 0.0677313, 0.133257, 0.288633, 0.651608", \
                        "0.0226854, 0.0281436, 0.0403446, 0.0681412, 0.133471, 0.288689, 0.651615", \
                        "0.023986, 0.0294741, 0.0416327, 0.0692093, 0.134102, 0.288869, 0.651629");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.125021, 0.129616, 0.138213, 0.152982, 0.178079, 0.224492, 0.32173", \
                        "0.129076, 0.133672, 0.142266, 0.157035, 0.182133, 0.228548, 0.325786", \
                        "0.138235, 0.142829, 0.15142, 0.166186, 0.191287, 0.237706, 0.334946", \
                        "0.155203, 0.159789, 0.168369, 0.183133, 0.208254, 0.254691, 0.351941", \
                        "0.179777, 0.184416, 0.1931, 0.208032, 0.233349, 0.279935, 0.377239", \
                        "0.208293, 0.213077, 0.222036, 0.237387, 0.26316, 0.310071, 0.4075", \
                        "0.228998, 0.234117, 0.243713, 0.260022, 0.286754, 0.334332, 0.432013");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.0175894, 0.0207931, 0.0267381, 0.0376797, 0.059792, 0.109859, 0.231303", \
                        "0.0175882, 0.02079, 0.0267376, 0.0376802, 0.0597923, 0.10986, 0.231303", \
                        "0.0175909, 0.0207909, 0.026745, 0.0376875, 0.059795, 0.109862, 0.231303", \
                        "0.0176096, 0.0208146, 0.026781, 0.0377236, 0.0598129, 0.109868, 0.231304", \
                        "0.0180231, 0.021276, 0.0272855, 0.0382069, 0.0601663, 0.11005, 0.231355", \
                        "0.0190268, 0.0223748, 0.0284989, 0.0393959, 0.061046, 0.110499, 0.231483", \
                        "0.021197, 0.0247219, 0.0311245, 0.0420415, 0.063075, 0.111578, 0.231793");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.01611163, 0.01617688, 0.01631292, 0.01656454, 0.01688766, 0.01715753, 0.01731776", \
                        "0.01593012, 0.01599515, 0.01613007, 0.01637521, 0.0166906, 0.01696218, 0.01712707", \
                        "0.01616207, 0.01622589, 0.01635399, 0.01656973, 0.01685637, 0.01713175, 0.0173205", \
                        "0.01767689, 0.01772137, 0.01781472, 0.01798262, 0.01822812, 0.01850943, 0.01874504", \
                        "0.02177641, 0.02179184, 0.02183761, 0.02194506, 0.02213416, 0.0223893, 0.02265429", \
                        "0.03031084, 0.03028703, 0.03026772, 0.03029323, 0.03039743, 0.03059109, 0.03084182", \
                        "0.04747056, 0.04740019, 0.04731016, 0.04722836, 0.04720561, 0.04728806, 0.04747255");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.03581352, 0.03586837, 0.03602542, 0.03629503, 0.03658756, 0.03678504, 0.03688166", \
                        "0.0352931, 0.03534894, 0.03550204, 0.03576185, 0.03605527, 0.03625513, 0.03635291", \
                        "0.03490494, 0.03495968, 0.03510771, 0.03536474, 0.03565105, 0.03585371, 0.03595425", \
                        "0.03493244, 0.03498651, 0.03512524, 0.03537093, 0.03565363, 0.03586475, 0.035974", \
                        "0.03578057, 0.03582601, 0.03594438, 0.03616673, 0.03644526, 0.0366746, 0.03680314", \
                        "0.03799763, 0.03803137, 0.03813054, 0.03832905, 0.03859565, 0.03883773, 0.03898785", \
                        "0.04324696, 0.04326844, 0.04334466, 0.0435121, 0.04376455, 0.04401646, 0.04419143");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.03398474, 0.03404961, 0.03418115, 0.03441484, 0.03471811, 0.03499185, 0.03517092", \
                        "0.0334378, 0.03350289, 0.03363876, 0.03386812, 0.0341717, 0.03444578, 0.0346245", \
                        "0.03308041, 0.03314494, 0.03327671, 0.03350595, 0.03381028, 0.03408564, 0.0342637", \
                        "0.03312149, 0.03318498, 0.0333139, 0.03353754, 0.03383634, 0.03411524, 0.03429888", \
                        "0.03388105, 0.033939, 0.03405746, 0.0342662, 0.03455233, 0.03483694, 0.03503651", \
                        "0.03594636, 0.03599692, 0.03610193, 0.03628879, 0.03655456, 0.03684013, 0.03706082", \
                        "0.04101094, 0.04104838, 0.04113171, 0.04129138, 0.04153514, 0.04182256, 0.04206933");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.01672421, 0.01679323, 0.01694327, 0.01718563, 0.01743088, 0.017601, 0.01768806", \
                        "0.0166741, 0.01674479, 0.01690528, 0.01714014, 0.01738595, 0.01755848, 0.01764797", \
                        "0.01721387, 0.01728398, 0.01743577, 0.01766636, 0.01791089, 0.01809424, 0.01819379", \
                        "0.0191227, 0.01917359, 0.01928524, 0.01949699, 0.01975914, 0.01998203, 0.02011908", \
                        "0.02344679, 0.02345965, 0.02351859, 0.02365759, 0.02389083, 0.024151, 0.0243429", \
                        "0.0318548, 0.03186118, 0.03190079, 0.0319986, 0.03216898, 0.03240855, 0.032642", \
                        "0.04878692, 0.04878459, 0.04881477, 0.04889484, 0.04902, 0.04919429, 0.04942033");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.03564655, 0.03568854, 0.03579211, 0.03597751, 0.03625607, 0.0365473, 0.0367559", \
                        "0.03538665, 0.03542847, 0.03553196, 0.03571786, 0.03599652, 0.0362877, 0.03649569", \
                        "0.03487234, 0.03491454, 0.03501868, 0.03520536, 0.03548383, 0.03577361, 0.03598247", \
                        "0.03473535, 0.03478037, 0.03487623, 0.03505457, 0.03532188, 0.03561003, 0.03582608", \
                        "0.0356168, 0.03565237, 0.03572736, 0.03588247, 0.0361201, 0.03640488, 0.03664467", \
                        "0.0386184, 0.03863471, 0.03868033, 0.03878481, 0.03897415, 0.03923404, 0.03950212", \
                        "0.04671895, 0.04671, 0.04671384, 0.04676005, 0.04688025, 0.04708355, 0.04733852");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.04058214, 0.04053066, 0.04050866, 0.04058583, 0.04074532, 0.0408849, 0.04096694", \
                        "0.0403503, 0.04029776, 0.04028217, 0.04036076, 0.04051533, 0.04065599, 0.04073815", \
                        "0.04011108, 0.04005715, 0.04003934, 0.04011305, 0.0402669, 0.04041084, 0.04049629", \
                        "0.03989426, 0.03983482, 0.03980436, 0.03985714, 0.04000056, 0.04015567, 0.04025707", \
                        "0.0399468, 0.03985495, 0.03977777, 0.03977815, 0.039882, 0.04003894, 0.04016444", \
                        "0.04123699, 0.04108775, 0.0409128, 0.0408015, 0.04081231, 0.04091902, 0.0410437", \
                        "0.04521541, 0.04498699, 0.04467858, 0.04439576, 0.04423559, 0.04421609, 0.04428729");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.03986224, 0.03993148, 0.04007179, 0.04032621, 0.04066091, 0.04096582, 0.04115111", \
                        "0.0396036, 0.0396729, 0.03981383, 0.0400634, 0.0403982, 0.04070326, 0.04088779", \
                        "0.03931627, 0.03938507, 0.03952641, 0.03977547, 0.04011043, 0.04041515, 0.04060057", \
                        "0.0390274, 0.03909624, 0.03923763, 0.03948647, 0.03981974, 0.04012327, 0.04031041", \
                        "0.03899527, 0.03906273, 0.03920242, 0.03944626, 0.03977312, 0.04007571, 0.0402684", \
                        "0.03996526, 0.04002694, 0.04015275, 0.04038224, 0.04069382, 0.04099916, 0.04121015", \
                        "0.04332147, 0.04336744, 0.043474, 0.04367034, 0.04395876, 0.04427392, 0.04450989");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001157345, 0.002678894, 0.006200806, 0.01435294, 0.0332226, 0.0769");
                    values("0.03792567, 0.03801906, 0.0382017, 0.03850037, 0.03879157, 0.03897533, 0.03905976", \
                        "0.03768097, 0.03776983, 0.03795359, 0.03825363, 0.03854394, 0.03872813, 0.03881258", \
                        "0.03720614, 0.03729338, 0.03747718, 0.03777287, 0.03806242, 0.0382497, 0.03833529", \
                        "0.03721403, 0.03729488, 0.03746643, 0.03775488, 0.03804751, 0.03824203, 0.038334", \
                        "0.03835655, 0.03842081, 0.03857767, 0.03883637, 0.03913139, 0.03935106, 0.03946222", \
                        "0.04177406, 0.04181933, 0.04193081, 0.04214708, 0.04243356, 0.04268593, 0.04283742", \
                        "0.05027078, 0.05028222, 0.05034172, 0.05048743, 0.050728, 0.05099933, 0.05120445");
                }
            }
        }
    }
}
