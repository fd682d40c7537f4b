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
            capacitance : 0.003751947;
            rise_capacitance : 0.003751628;
            fall_capacitance : 0.003752267;
            max_transition : 1.5;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("P") {
            direction : input;
            capacitance : 0.01937275;
            rise_capacitance : 0.032054;
            fall_capacitance : 0.0066915;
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
                    values("0.333137, 0.344976, 0.3695, 0.418899, 0.525795, 0.787989, 1.47308", \
                        "0.338636, 0.350474, 0.374998, 0.424395, 0.53129, 0.793483, 1.47857", \
                        "0.352511, 0.364349, 0.388874, 0.438272, 0.545163, 0.807347, 1.49243", \
                        "0.388444, 0.400283, 0.424809, 0.474208, 0.581095, 0.843261, 1.52834", \
                        "0.479287, 0.491125, 0.515651, 0.565048, 0.671929, 0.934074, 1.61914", \
                        "0.694774, 0.706613, 0.731138, 0.780532, 0.887397, 1.1495, 1.83457", \
                        "1.16869, 1.18055, 1.20511, 1.25452, 1.36139, 1.62345, 2.30854");
                }
                rise_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.039086, 0.0486717, 0.0703708, 0.12217, 0.258949, 0.636467, 1.65136", \
                        "0.0390938, 0.048674, 0.0703733, 0.122172, 0.258949, 0.636468, 1.65136", \
                        "0.0390931, 0.0486721, 0.0703724, 0.122172, 0.25895, 0.636467, 1.65136", \
                        "0.0390939, 0.0486738, 0.0703732, 0.122172, 0.25895, 0.636468, 1.65136", \
                        "0.0390939, 0.048674, 0.0703733, 0.122172, 0.25895, 0.636468, 1.65136", \
                        "0.0390935, 0.0486743, 0.0703735, 0.122172, 0.258952, 0.63647, 1.65136", \
                        "0.0392614, 0.0488413, 0.07052, 0.122299, 0.259047, 0.636489, 1.65136");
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
                    values("0.402283, 0.411429, 0.428258, 0.453779, 0.497296, 0.599713, 0.869422", \
                        "0.398098, 0.407244, 0.424073, 0.449595, 0.493113, 0.595529, 0.865238", \
                        "0.390238, 0.399383, 0.416212, 0.441734, 0.485253, 0.58767, 0.857381", \
                        "0.379511, 0.388655, 0.405482, 0.430999, 0.474515, 0.576932, 0.846643", \
                        "0.372868, 0.382019, 0.398854, 0.424375, 0.467872, 0.570285, 0.840002", \
                        "0.370515, 0.379938, 0.397202, 0.423092, 0.466578, 0.568905, 0.838597", \
                        "0.337214, 0.347014, 0.364896, 0.391376, 0.434855, 0.537033, 0.806689");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.0396182, 0.0430325, 0.0480716, 0.0571878, 0.0947146, 0.222665, 0.577775", \
                        "0.039619, 0.0430326, 0.0480716, 0.0571892, 0.0947148, 0.222665, 0.577775", \
                        "0.0396224, 0.0430366, 0.0480754, 0.0571906, 0.0947159, 0.222665, 0.577775", \
                        "0.0396321, 0.0430482, 0.048085, 0.0572016, 0.0947213, 0.222665, 0.577775", \
                        "0.0397072, 0.0431186, 0.048154, 0.0572588, 0.0947433, 0.222667, 0.577775", \
                        "0.0422889, 0.0455741, 0.0502716, 0.0585428, 0.0950973, 0.222703, 0.577774", \
                        "0.0456916, 0.0488688, 0.0532114, 0.0603942, 0.0956015, 0.222755, 0.577794");
                }
            }
            internal_power () {
                related_pin : "G";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.002291003, 0.002282929, 0.002296376, 0.002390601, 0.002611765, 0.002944384, 0.003198591", \
                        "0.002276966, 0.002269154, 0.00228279, 0.002376845, 0.002597716, 0.002931033, 0.003180093", \
                        "0.002223173, 0.002215466, 0.002228816, 0.00231892, 0.0025399, 0.002872018, 0.003121096", \
                        "0.002071375, 0.002063125, 0.002073851, 0.002161807, 0.002382385, 0.002711023, 0.00296006", \
                        "0.001796039, 0.001786212, 0.001797097, 0.001884873, 0.002104835, 0.002429859, 0.002677191", \
                        "0.001538099, 0.001528338, 0.001538963, 0.001626763, 0.001843157, 0.002159003, 0.002406306", \
                        "0.001402318, 0.001390867, 0.001397721, 0.001477502, 0.001677941, 0.001976357, 0.002230929");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.02428577, 0.02444988, 0.02472097, 0.0249349, 0.02504169, 0.02510915, 0.02517709", \
                        "0.02429314, 0.0244637, 0.02472755, 0.02494577, 0.02505175, 0.02511863, 0.02518664", \
                        "0.02424576, 0.02441712, 0.02468001, 0.02490024, 0.02500605, 0.02507208, 0.02513918", \
                        "0.02401051, 0.02418137, 0.02443956, 0.02467118, 0.02478036, 0.02483982, 0.02490087", \
                        "0.02368922, 0.0238408, 0.02409186, 0.02434634, 0.02448044, 0.02453134, 0.02457506", \
                        "0.02340623, 0.02352837, 0.02375569, 0.02402888, 0.02420505, 0.02426718, 0.0242948", \
                        "0.02320961, 0.02330072, 0.02349235, 0.02376468, 0.02398366, 0.0240791, 0.02410926");
                }
            }
            internal_power () {
                related_pin : "P";
                rise_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("-0.003769305, -0.003777199, -0.00376319, -0.003663805, -0.003443014, -0.003111181, -0.002859062", \
                        "-0.003777003, -0.003784885, -0.003771281, -0.003677127, -0.003456443, -0.003124143, -0.002873661", \
                        "-0.003816159, -0.003824627, -0.00381128, -0.003720727, -0.003499937, -0.003168096, -0.002920782", \
                        "-0.003939254, -0.003947468, -0.003934607, -0.003846394, -0.00362591, -0.003295563, -0.003050103", \
                        "-0.004194401, -0.004204213, -0.004193379, -0.004105417, -0.003885401, -0.003559824, -0.00331431", \
                        "-0.004493396, -0.004503189, -0.004492535, -0.004404609, -0.004186519, -0.00386924, -0.003621908", \
                        "-0.004612618, -0.004624859, -0.004619965, -0.004544891, -0.004353117, -0.004062425, -0.003804311");
                }
                fall_power ("energy_7x7") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5");
                    index_2("0.0005, 0.001320162, 0.003485656, 0.00920326, 0.02429959, 0.06415879, 0.1694");
                    values("0.03082519, 0.03071483, 0.03062468, 0.03066144, 0.03085965, 0.03104862, 0.03113952", \
                        "0.0308162, 0.03070514, 0.03061072, 0.03064756, 0.03084548, 0.03103456, 0.0311255", \
                        "0.03075254, 0.03064144, 0.03054676, 0.03058301, 0.03078034, 0.03096965, 0.0310609", \
                        "0.03058884, 0.03047764, 0.03038242, 0.03041746, 0.03061247, 0.03080312, 0.03089532", \
                        "0.0304909, 0.03037912, 0.03028187, 0.03030841, 0.03049085, 0.03068669, 0.03078753", \
                        "0.0308625, 0.03072805, 0.03059345, 0.03056857, 0.0307094, 0.03090685, 0.03102738", \
                        "0.03196551, 0.03180639, 0.03162824, 0.03154103, 0.03162398, 0.03180633, 0.03194781");
                }
            }
        }
    }
}
