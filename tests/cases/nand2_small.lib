/* Hand-written Liberty for the Verilog model tests. Every table value is
   0.XIJ, where X names the table and I, J count the slew and load from 1. */
library ("nand2_small__tt") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("nand2_small") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0021;
        }
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("delay_4x4") {
                    index_1("0.01, 0.03, 0.055, 0.3");
                    index_2("0.0005, 0.0045, 0.012, 0.03");
                    values("0.111, 0.112, 0.113, 0.114", \
                           "0.121, 0.122, 0.123, 0.124", \
                           "0.131, 0.132, 0.133, 0.134", \
                           "0.141, 0.142, 0.143, 0.144");
                }
                cell_fall ("delay_4x4") {
                    index_1("0.01, 0.03, 0.055, 0.3");
                    index_2("0.0005, 0.0045, 0.012, 0.03");
                    values("0.211, 0.212, 0.213, 0.214", \
                           "0.221, 0.222, 0.223, 0.224", \
                           "0.231, 0.232, 0.233, 0.234", \
                           "0.241, 0.242, 0.243, 0.244");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise ("delay_4x4") {
                    index_1("0.01, 0.03, 0.055, 0.3");
                    index_2("0.0005, 0.0045, 0.012, 0.03");
                    values("0.311, 0.312, 0.313, 0.314", \
                           "0.321, 0.322, 0.323, 0.324", \
                           "0.331, 0.332, 0.333, 0.334", \
                           "0.341, 0.342, 0.343, 0.344");
                }
                cell_fall ("delay_4x4") {
                    index_1("0.01, 0.03, 0.055, 0.3");
                    index_2("0.0005, 0.0045, 0.012, 0.03");
                    values("0.411, 0.412, 0.413, 0.414", \
                           "0.421, 0.422, 0.423, 0.424", \
                           "0.431, 0.432, 0.433, 0.434", \
                           "0.441, 0.442, 0.443, 0.444");
                }
            }
        }
    }
}
