/* Test input of lastcorner write-corner: a level-2 fragment of nand2_1 whose tables hold made-up values */
library ("lastcorner__tt_n40C_1v60") {
    comment : "Scaled by lastcorner from tt_025C_1v80 to tt_n40C_1v60 stage by stage with the model of Temperature Dependence in Low Power CMOS UDSM Process (level 2). Leakage and internal power are not scaled and are left out.";
    technology(cmos);
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_temperature : -40.0000000000;
    nom_voltage : 1.6000000000;
    operating_conditions ("tt_n40C_1v60") {
        process : 1.0000000000;
        temperature : -40.0000000000;
        voltage : 1.6000000000;
    }
    default_operating_conditions : "tt_n40C_1v60";
    lu_table_template ("lastcorner_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0005000000, 0.1000000000");
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023000000;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023000000;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("lastcorner_delay") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0241, 0.6163", \
                        "0.0923, 0.7382");
                }
                cell_fall ("lastcorner_delay") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0194, 0.4051", \
                        "0.0546, 0.5237");
                }
                rise_transition ("lastcorner_delay") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0218, 1.1062", \
                        "0.2347, 1.1435");
                }
                fall_transition ("lastcorner_delay") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0151, 0.7496", \
                        "0.1832, 0.7741");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("lastcorner_delay") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0281, 0.6203", \
                        "0.0963, 0.7422");
                }
                cell_fall ("lastcorner_delay") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0234, 0.4091", \
                        "0.0586, 0.5277");
                }
                rise_transition ("lastcorner_delay") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0258, 1.1102", \
                        "0.2387, 1.1475");
                }
                fall_transition ("lastcorner_delay") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0191, 0.7536", \
                        "0.1872, 0.7781");
                }
            }
        }
    }
}
