library ("lastcorner_cases") {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.80;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.80;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.0005, 0.01");
                    values("0.0212, 0.0461", \
                        "0.0249x0500532, 0.0733");
                }
            }
        }
    }
}
