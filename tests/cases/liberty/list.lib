/* Case library for lastcorner lib list, written by hand; its numbers are placeholders */
library ("lastcorner_list") {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_3x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.5");
        index_2 ("0.0005, 0.1");
    }
    lu_table_template ("constraint_2x2") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 1.5");
        index_2 ("0.01, 1.5");
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 4.0;
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
        pin ("A") { direction : input; capacitance : 0.002; }
        pin ("B") { direction : input; capacitance : 0.003; }
        pin ("Y") {
            direction : output;
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x2") {
                    values ("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
                rise_transition ("delay_3x2") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.0005, 0.01, 0.1");
                    values ("0.1, 0.2, 0.3", "0.2, 0.3, 0.4", "0.3, 0.4, 0.5", "0.4, 0.5, 0.6");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_fall ("delay_3x2") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
                fall_transition ("delay_3x2") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.1");
                    values ("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0;
        ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "D"; }
        pin ("CLK") { direction : input; clock : true; capacitance : 0.001; }
        pin ("D") {
            direction : input;
            capacitance : 0.001;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_2x2") {
                    values ("0.1, 0.2", "0.3, 0.4");
                }
                fall_constraint ("constraint_2x2") {
                    values ("0.1, 0.2", "0.3, 0.4");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise ("delay_3x2") {
                    values ("0.1, 0.2", "0.3, 0.4", "0.5, 0.6");
                }
                cell_fall ("scalar") {
                    values ("0.3");
                }
            }
        }
    }
}
