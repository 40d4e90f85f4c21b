/* nand2_1 by hand whose related_pin and when name a pin C that the cell does not have */
library ("lastcorner_check") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    lu_table_template ("delay_2x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.01, 0.07");
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        leakage_power () {
            when : "!A&!C";
            value : 0.01;
        }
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
            function : "(!A) | (!B)";
            max_capacitance : 0.07;
            timing () {
                related_pin : "C";
                timing_sense : negative_unate;
                cell_rise ("delay_2x3") {
                    values ("0.02, 0.1, 0.4", \
                        "0.1, 0.2, 0.6");
                }
                rise_transition ("delay_2x3") {
                    values ("0.03, 0.1, 0.5", \
                        "0.2, 0.3, 0.7");
                }
            }
        }
    }
}
