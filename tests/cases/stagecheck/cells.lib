/* Written by hand for tests/test_block_stagecheck.py: three stand-in cells */
library (standin) {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template (delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.0");
        index_2 ("0.001, 0.1");
    }
    cell (inv) {
        pin (A) {
            direction : input;
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_template) { index_1 ("0.01, 1.0"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.3, 0.4"); }
                cell_fall (delay_template) { index_1 ("0.01, 1.0"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.3, 0.4"); }
            }
        }
    }
    cell (xo) {
        pin (A) {
            direction : input;
            capacitance : 0.004;
        }
        pin (B) {
            direction : input;
            capacitance : 0.005;
        }
        pin (X) {
            direction : output;
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                when : "!B";
                timing_sense : positive_unate;
                cell_rise (delay_template) { index_1 ("0.01, 1.0"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.3, 0.4"); }
                cell_fall (delay_template) { index_1 ("0.01, 1.0"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.3, 0.4"); }
            }
            timing () {
                related_pin : "A";
                when : "B";
                timing_sense : negative_unate;
                cell_rise (delay_template) { index_1 ("0.01, 1.0"); index_2 ("0.001, 0.1"); values ("0.2, 0.3", "0.4, 0.5"); }
                cell_fall (delay_template) { index_1 ("0.01, 1.0"); index_2 ("0.001, 0.1"); values ("0.2, 0.3", "0.4, 0.5"); }
            }
        }
    }
    cell (ao) {
        pin (A) {
            direction : input;
            capacitance : 0.003;
        }
        pin (B) {
            direction : input;
            capacitance : 0.003;
        }
        pin (C) {
            direction : input;
            capacitance : 0.003;
        }
        pin (X) {
            direction : output;
            function : "(A&B) | (A&C)";
            timing () {
                related_pin : "A";
                when : "B&!C";
                timing_sense : positive_unate;
                cell_rise (delay_template) { index_1 ("0.01, 1.0"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.3, 0.4"); }
                cell_fall (delay_template) { index_1 ("0.01, 1.0"); index_2 ("0.001, 0.1"); values ("0.1, 0.2", "0.3, 0.4"); }
            }
            timing () {
                related_pin : "A";
                when : "!B&C";
                timing_sense : positive_unate;
                cell_rise (delay_template) { index_1 ("0.01, 1.0"); index_2 ("0.001, 0.1"); values ("0.5, 0.6", "0.7, 0.8"); }
                cell_fall (delay_template) { index_1 ("0.01, 1.0"); index_2 ("0.001, 0.1"); values ("0.5, 0.6", "0.7, 0.8"); }
            }
        }
    }
}
