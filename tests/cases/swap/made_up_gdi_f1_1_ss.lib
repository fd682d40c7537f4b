/* Made-up stand-in for gdi_f1_1 at ss in the swap step tests, until the characterised Liberty lands */
library ("made_up_gdi_f1_1__ss") {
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
    input_threshold_pct_rise : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    input_threshold_pct_fall : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VPWR", 1.6);
    lu_table_template ("delay_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 1.5");
        index_2("0.0005, 0.1666");
    }
    cell ("gdi_f1_1") {
        area : 15.0144;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("G") {
            direction : input;
            capacitance : 0.0025;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("P") {
            direction : input;
            capacitance : 0.003;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!G&P";
            max_capacitance : 0.1666;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "G";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values ("0.1536, 1.7482", \
                        "0.8688, 2.4634");
                }
                cell_fall ("delay_2x2") {
                    values ("0.1200, 1.1830", \
                        "0.8352, 1.8982");
                }
                rise_transition ("delay_2x2") {
                    values ("0.0600, 2.4518", \
                        "0.7752, 3.1670");
                }
                fall_transition ("delay_2x2") {
                    values ("0.0496, 1.6442", \
                        "0.7648, 2.3594");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values ("0.1856, 1.7802", \
                        "0.9008, 2.4954");
                }
                cell_fall ("delay_2x2") {
                    values ("0.1520, 1.2150", \
                        "0.8672, 1.9302");
                }
                rise_transition ("delay_2x2") {
                    values ("0.0600, 2.4518", \
                        "0.7752, 3.1670");
                }
                fall_transition ("delay_2x2") {
                    values ("0.0496, 1.6442", \
                        "0.7648, 2.3594");
                }
            }
        }
    }
}
