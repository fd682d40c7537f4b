/* Made-up stand-in for gdi_f1_1 at tt in the swap step tests, until the characterised Liberty lands */
library ("made_up_gdi_f1_1__tt") {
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
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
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
                    values ("0.0960, 1.0926", \
                        "0.5430, 1.5396");
                }
                cell_fall ("delay_2x2") {
                    values ("0.0750, 0.7394", \
                        "0.5220, 1.1864");
                }
                rise_transition ("delay_2x2") {
                    values ("0.0375, 1.5324", \
                        "0.4845, 1.9794");
                }
                fall_transition ("delay_2x2") {
                    values ("0.0310, 1.0276", \
                        "0.4780, 1.4746");
                }
            }
            timing () {
                related_pin : "P";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    values ("0.1160, 1.1126", \
                        "0.5630, 1.5596");
                }
                cell_fall ("delay_2x2") {
                    values ("0.0950, 0.7594", \
                        "0.5420, 1.2064");
                }
                rise_transition ("delay_2x2") {
                    values ("0.0375, 1.5324", \
                        "0.4845, 1.9794");
                }
                fall_transition ("delay_2x2") {
                    values ("0.0310, 1.0276", \
                        "0.4780, 1.4746");
                }
            }
        }
    }
}
