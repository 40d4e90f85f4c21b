/* Fragment by hand under the header of tests/cases/liberty/fragment_inv.lib, whose nand2_1 has a function that names a pin C it does not have */
library ("lastcorner_cases") {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1.0000000000, "pf");
    nom_voltage : 1.80;
    nom_temperature : 25;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.80;
        temperature : 25;
    }
    default_operating_conditions : "tt_025C_1v80";
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : output;
            function : "(!A) | (!C)";
        }
    }
}
