/* Made-up Liberty for tests/test_weakest.py: two inverters, a nor2 and the physical cells */
library ("nokit__tt") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    cell ("nokit__inv_1") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("del_2_3") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.002, 0.004");
                    values ("0.020, 0.030, 0.050", \
                            "0.100, 0.110, 0.132");
                }
            }
        }
    }
    cell ("nokit__nor2_0") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_3") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.002, 0.004");
                    values ("0.040, 0.070, 0.130", \
                            "0.150, 0.180, 0.240");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise ("del_2_3") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.001, 0.002, 0.004");
                    values ("0.040, 0.070, 0.110", \
                            "0.150, 0.180, 0.220");
                }
            }
        }
    }
    cell ("nokit__decap_3") {
        area : 3.75;
    }
    cell ("nokit__diode_2") {
        pin ("DIODE") { direction : "input"; }
    }
    cell ("nokit__conb_1") {
        pin ("HI") { direction : "output"; function : "1"; }
    }
}
