/* Test input of lastcorner write-corner: a level-2 fragment of inv_1 whose tables hold made-up values */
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
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
            capacitance : 0.0023000000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("lastcorner_delay") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0211, 0.6133", \
                        "0.0893, 0.7352");
                }
                cell_fall ("lastcorner_delay") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0164, 0.4021", \
                        "0.0516, 0.5207");
                }
                rise_transition ("lastcorner_delay") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0188, 1.1032", \
                        "0.2317, 1.1405");
                }
                fall_transition ("lastcorner_delay") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1000000000");
                    values("0.0121, 0.7466", \
                        "0.1802, 0.7711");
                }
            }
        }
    }
}
