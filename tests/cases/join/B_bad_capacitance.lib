/* tests/cases/join/B.lib with the capacitance of pin B garbled */
library ("lastcorner__tt_025C_1v80") {
    comment : "test part of nand2_1, values written for this test";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("lastcorner_delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.07");
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pin ("B") {
            direction : "input";
            capacitance : 0.0x024;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.07;
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("lastcorner_delay") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.07");
                    values ("0.02, 0.4", \
                        "0.1, 0.6");
                }
            }
        }
    }
}
