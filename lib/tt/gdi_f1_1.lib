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
        area : 22.5216;
        cell_leakage_power : 0.09047515;
        leakage_power () {
            when : "!G&!P";
            value : 0.0454909;
        }
        leakage_power () {
            when : "!G&P";
            value : 0.0911293;
        }
        leakage_power () {
            when : "G&!P";
            value : 0.0662024;
        }
        leakage_power () {
            when : "G&P";
            value : 0.159078;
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
            capacitance : 0.003751917;
            rise_capacitance : 0.003751433;
            fall_capacitance : 0.0037524;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("P") {
            direction : input;
            capacitance : 0.01937211;
            rise_capacitance : 0.032054;
            fall_capacitance : 0.006690222;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!G&P";
            max_capacitance : 0.1694;
            max_transition : 1.65136;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "G";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.311922, 0.323758, 0.348289, 0.398427, 0.505429, 0.768847, 1.4553", \
                        "0.31739, 0.329226, 0.353915, 0.403985, 0.510927, 0.77431, 1.46075", \
                        "0.331272, 0.34322, 0.368003, 0.417097, 0.524769, 0.788051, 1.47445", \
                        "0.36765, 0.379529, 0.404158, 0.453802, 0.561186, 0.824161, 1.51034", \
                        "0.461161, 0.473011, 0.497567, 0.547042, 0.654106, 0.916616, 1.60233", \
                        "0.677875, 0.689717, 0.714249, 0.763664, 0.870578, 1.1328, 1.81817", \
                        "1.14913, 1.161, 1.18557, 1.23498, 1.34186, 1.60396, 2.28917");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0390919, 0.0486738, 0.0703729, 0.122172, 0.25895, 0.636468, 1.65136", \
                        "0.0390924, 0.0486711, 0.0703731, 0.122171, 0.25895, 0.636468, 1.65136", \
                        "0.0390879, 0.0486694, 0.0703732, 0.122171, 0.258949, 0.636468, 1.65136", \
                        "0.039092, 0.0486735, 0.0703717, 0.122171, 0.25895, 0.636468, 1.65136", \
                        "0.0390852, 0.0486714, 0.0703731, 0.122172, 0.25895, 0.636469, 1.65136", \
                        "0.0390924, 0.0486742, 0.0703734, 0.122172, 0.258954, 0.636471, 1.65136", \
                        "0.0392874, 0.0488632, 0.070543, 0.122305, 0.259051, 0.636494, 1.65136");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.114375, 0.118352, 0.126708, 0.144079, 0.184048, 0.286469, 0.55652", \
                        "0.118083, 0.12206, 0.130416, 0.147788, 0.187755, 0.290176, 0.560227", \
                        "0.128031, 0.132007, 0.140363, 0.157736, 0.197704, 0.300124, 0.570174", \
                        "0.153352, 0.157326, 0.165684, 0.183074, 0.223048, 0.325458, 0.595497", \
                        "0.201661, 0.205695, 0.214167, 0.231719, 0.271794, 0.374203, 0.644213", \
                        "0.271183, 0.275424, 0.284231, 0.302197, 0.342514, 0.444939, 0.714916", \
                        "0.369648, 0.374331, 0.383766, 0.402445, 0.443189, 0.545689, 0.815663");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.010683, 0.0137126, 0.0210113, 0.039234, 0.0881758, 0.221929, 0.577876", \
                        "0.0106896, 0.0137016, 0.0210043, 0.0392321, 0.0881767, 0.221928, 0.577876", \
                        "0.0106936, 0.0137084, 0.0210051, 0.0392317, 0.0881764, 0.221927, 0.577875", \
                        "0.0106954, 0.0137397, 0.0210315, 0.0392385, 0.0881687, 0.221918, 0.577863", \
                        "0.0111197, 0.0141348, 0.0213767, 0.0394525, 0.0882287, 0.22189, 0.577818", \
                        "0.0122684, 0.0152446, 0.0223676, 0.0401467, 0.0884666, 0.221856, 0.577767", \
                        "0.0145149, 0.017402, 0.0242567, 0.0415087, 0.0890161, 0.221931, 0.577727");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.332075, 0.343913, 0.368436, 0.417835, 0.524727, 0.78692, 1.47201", \
                        "0.338689, 0.350526, 0.37505, 0.424447, 0.53134, 0.793532, 1.47862", \
                        "0.35458, 0.366418, 0.390942, 0.440339, 0.54723, 0.809416, 1.4945", \
                        "0.394201, 0.40604, 0.430566, 0.479965, 0.586852, 0.849023, 1.5341", \
                        "0.493973, 0.505813, 0.530339, 0.579736, 0.686618, 0.948768, 1.63383", \
                        "0.738178, 0.750017, 0.774541, 0.823937, 0.930807, 1.19292, 1.87798", \
                        "1.30489, 1.31674, 1.34126, 1.39063, 1.49742, 1.75944, 2.44454");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0390881, 0.048672, 0.0703716, 0.12217, 0.258949, 0.636468, 1.65136", \
                        "0.0390934, 0.0486741, 0.0703733, 0.122172, 0.258949, 0.636468, 1.65136", \
                        "0.0390937, 0.048673, 0.0703729, 0.122172, 0.25895, 0.636467, 1.65136", \
                        "0.0390916, 0.0486703, 0.0703721, 0.122172, 0.25895, 0.636467, 1.65136", \
                        "0.0390908, 0.0486693, 0.0703721, 0.122172, 0.25895, 0.636468, 1.65136", \
                        "0.0390851, 0.0486716, 0.0703715, 0.12217, 0.258951, 0.636469, 1.65136", \
                        "0.0392168, 0.0487916, 0.0704767, 0.122251, 0.258997, 0.636478, 1.65136");
                }
                cell_fall ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.401636, 0.410743, 0.427458, 0.453778, 0.497089, 0.599583, 0.869122", \
                        "0.397557, 0.40667, 0.423917, 0.449595, 0.492981, 0.595422, 0.864959", \
                        "0.390067, 0.399325, 0.416208, 0.441317, 0.485207, 0.587599, 0.857143", \
                        "0.379199, 0.388468, 0.405429, 0.430994, 0.474511, 0.576906, 0.846481", \
                        "0.372869, 0.382019, 0.398854, 0.424375, 0.467872, 0.570282, 0.839936", \
                        "0.370515, 0.379938, 0.397202, 0.423092, 0.466578, 0.568905, 0.838588", \
                        "0.337214, 0.347014, 0.364896, 0.391376, 0.434855, 0.537033, 0.806689");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0396169, 0.0430344, 0.0480738, 0.0571878, 0.0947301, 0.22267, 0.577775", \
                        "0.0396167, 0.0430347, 0.0480693, 0.0571893, 0.0947249, 0.222669, 0.577775", \
                        "0.0396224, 0.0430362, 0.0480754, 0.0571943, 0.0947189, 0.222668, 0.577775", \
                        "0.0396349, 0.0430497, 0.0480858, 0.0572016, 0.0947215, 0.222666, 0.577775", \
                        "0.0397053, 0.0431167, 0.048154, 0.0572588, 0.0947433, 0.222667, 0.577775", \
                        "0.0422889, 0.0455741, 0.0502716, 0.0585428, 0.0950973, 0.222703, 0.577774", \
                        "0.0456916, 0.0488688, 0.0532114, 0.0603942, 0.0956015, 0.222755, 0.577794");
                }
            }
            internal_power () {
                related_pin : "G";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0025326, 0.002523362, 0.002531434, 0.002619401, 0.002851861, 0.003125104, 0.003342195", \
                        "0.002532882, 0.00252294, 0.002545048, 0.002613773, 0.002835769, 0.003122028, 0.003338385", \
                        "0.002483959, 0.002470767, 0.002476045, 0.002550534, 0.002761303, 0.003056818, 0.003270516", \
                        "0.002301894, 0.00230137, 0.002320191, 0.002394023, 0.002592023, 0.002883739, 0.00309888", \
                        "0.002059238, 0.00204948, 0.002058752, 0.00213734, 0.00234016, 0.002636385, 0.002848391", \
                        "0.001846822, 0.00183828, 0.001849422, 0.001931287, 0.002138279, 0.002434467, 0.002660683", \
                        "0.001759574, 0.00174905, 0.001756587, 0.001831326, 0.002026306, 0.002315038, 0.002559415");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.02434205, 0.02450754, 0.02477622, 0.02503003, 0.02510818, 0.02518648, 0.02525697", \
                        "0.02434983, 0.02451815, 0.02479373, 0.02504556, 0.02511952, 0.02519573, 0.02526538", \
                        "0.02430781, 0.02448497, 0.02476672, 0.02496041, 0.02508153, 0.02515273, 0.02521976", \
                        "0.02406543, 0.02423429, 0.0245053, 0.02474719, 0.02486223, 0.02492234, 0.02498173", \
                        "0.02374868, 0.0238944, 0.02415217, 0.02441071, 0.02454759, 0.02460145, 0.02464766", \
                        "0.02344346, 0.02356457, 0.02379467, 0.02406946, 0.02424824, 0.02431435, 0.02434875", \
                        "0.02322909, 0.02331966, 0.02351326, 0.0237856, 0.02400577, 0.02410485, 0.02413988");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("-0.003777716, -0.003788111, -0.003781765, -0.003660403, -0.003457243, -0.003112434, -0.002862823", \
                        "-0.003789238, -0.003799458, -0.003766491, -0.003674024, -0.003465461, -0.003124962, -0.002874511", \
                        "-0.003816463, -0.003817263, -0.003801762, -0.003750845, -0.003502089, -0.003168836, -0.002920439", \
                        "-0.003969609, -0.003962879, -0.003934066, -0.00384377, -0.003624998, -0.003295685, -0.003049808", \
                        "-0.004190515, -0.004198873, -0.004186836, -0.004102201, -0.003883959, -0.003558027, -0.003310111", \
                        "-0.004489069, -0.004497445, -0.004485462, -0.004400809, -0.004184529, -0.003866751, -0.003619731", \
                        "-0.004608634, -0.004619512, -0.004613289, -0.004541596, -0.004351686, -0.004060961, -0.003802314");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.03083295, 0.03072381, 0.03063761, 0.03065699, 0.03111158, 0.03116172, 0.03122715", \
                        "0.03082591, 0.03071647, 0.03061586, 0.03064595, 0.03101488, 0.03113461, 0.03121239", \
                        "0.03076105, 0.03064514, 0.03054914, 0.0306949, 0.0308478, 0.03104219, 0.03114108", \
                        "0.03062013, 0.03049828, 0.03039154, 0.03041907, 0.03062139, 0.03083806, 0.0309615", \
                        "0.03049429, 0.03038191, 0.03028527, 0.03030927, 0.03049143, 0.03069332, 0.0308279", \
                        "0.03086517, 0.03073081, 0.03059606, 0.03056989, 0.03071057, 0.03090852, 0.03104013", \
                        "0.03196605, 0.0318057, 0.03162773, 0.03154318, 0.03162611, 0.03180863, 0.03195167");
                }
            }
        }
    }
}
