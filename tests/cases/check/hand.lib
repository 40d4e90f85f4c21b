/* nand2_1 and ebufn_1 written by hand for the lib check tests, with table values in a pattern that no run made */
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
    default_max_transition : 1.5;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    lu_table_template ("delay_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
        index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
    }
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.5");
        index_2 ("0.0005, 0.005, 0.05");
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        cell_leakage_power : 0.02;
        leakage_power () {
            when : "!A&!B";
            value : 0.01;
        }
        leakage_power () {
            when : "A&B";
            value : 0.03;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.0024;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0023;
            max_transition : 1.5;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.0023;
            rise_capacitance : 0.0024;
            fall_capacitance : 0.0022;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : output;
            function : "(!A) | (!B)";
            max_capacitance : 0.05;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.011, 0.012, 0.013, 0.014, 0.015, 0.016, 0.017", \
                        "0.021, 0.022, 0.023, 0.024, 0.025, 0.026, 0.027", \
                        "0.031, 0.032, 0.033, 0.034, 0.035, 0.036, 0.037", \
                        "0.041, 0.042, 0.043, 0.044, 0.045, 0.046, 0.047", \
                        "0.051, 0.052, 0.053, 0.054, 0.055, 0.056, 0.057", \
                        "0.061, 0.062, 0.063, 0.064, 0.065, 0.066, 0.067", \
                        "0.071, 0.072, 0.073, 0.074, 0.075, 0.076, 0.077");
                }
                rise_transition ("delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05");
                    values ("0.111, 0.112, 0.113, 0.114, 0.115, 0.116, 0.117", \
                        "0.121, 0.122, 0.123, 0.124, 0.125, 0.126, 0.127", \
                        "0.131, 0.132, 0.133, 0.134, 0.135, 0.136, 0.137", \
                        "0.141, 0.142, 0.143, 0.144, 0.145, 0.146, 0.147", \
                        "0.151, 0.152, 0.153, 0.154, 0.155, 0.156, 0.157", \
                        "0.161, 0.162, 0.163, 0.164, 0.165, 0.166, 0.167", \
                        "0.171, 0.172, 0.173, 0.174, 0.175, 0.176, 0.177");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.02, 0.05, 0.4", \
                        "0.04, 0.07, 0.42", \
                        "0.3, 0.33, 0.7");
                }
                rise_transition ("delay_3x3") {
                    values ("0.02, 0.08, 0.6", \
                        "0.05, 0.1, 0.62", \
                        "0.4, 0.45, 0.9");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_1") {
        area : 10.0096;
        pin ("A") {
            direction : input;
            capacitance : 0.0017;
        }
        pin ("TE_B") {
            direction : input;
            capacitance : 0.0031;
        }
        pin ("Z") {
            direction : output;
            function : "A";
            three_state : "TE_B";
            max_capacitance : 0.05;
        }
    }
}
