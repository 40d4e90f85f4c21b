/* Cut to one entry (index_1 point 5, index_2 point 9) of each table from the inv_1 fragment that
   lastcorner scale --corner tt_n40C_1v60 --slew-law derate writes from the sample
   build and the fits of make model at commit fa29f0c */
library ("lastcorner__tt_n40C_1v60") {
    comment : "Scaled by lastcorner from tt_025C_1v80 to tt_n40C_1v60 stage by stage with the model of Temperature Dependence in Low Power CMOS UDSM Process (calibration level 1, slew law derate). Leakage and internal power are not scaled and are left out.";
    technology(cmos);
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    delay_model : "table_lookup";
    in_place_swap_mode : "match_footprint";
    nom_process : 1.0000000000;
    default_fanout_load : 1.0000000000;
    bus_naming_style : "%s[%d]";
    capacitive_load_unit(1.0000000000, "pf");
    nom_temperature : -40.0000000000;
    nom_voltage : 1.6000000000;
    operating_conditions ("tt_n40C_1v60") {
        process : 1.0000000000;
        temperature : -40.0000000000;
        voltage : 1.6000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_n40C_1v60";
    default_max_transition : 1.5000000000;
    voltage_map("VPWR", 1.6000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VNB", 0.0000000000);
    lu_table_template ("lastcorner_delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0005000000, 0.1000000000");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0000000000, 1.0000000000");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.01000000000, 0.02037887906, 0.04110247106, 0.08130131637, 0.1554476050, 0.2820312533, 0.4775897841, 0.7493836704, 1.093650821, 1.500000000");
        index_2("0.0000000000, 0.5000000000, 1.000000000");
        values("0.0000000000, 0.008333333300, 0.01666666660", \
            "0.0000000000, 0.01698239915, 0.03396479830", \
            "0.0000000000, 0.03425205908, 0.06850411816", \
            "0.0000000000, 0.06775109671, 0.1355021934", \
            "0.0000000000, 0.1295396704, 0.2590793407", \
            "0.0000000000, 0.2350260435, 0.4700520869", \
            "0.0000000000, 0.3979914851, 0.7959829702", \
            "0.0000000000, 0.6244863895, 1.248972779", \
            "0.0000000000, 0.9113756805, 1.822751361", \
            "0.0000000000, 1.249999995, 2.499999990");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0024228495;
            rise_capacitance : 0.0024228556;
            fall_capacitance : 0.0024228434;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1415000000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("lastcorner_delay") {
                    index_1("0.1554476050");
                    index_2("0.01150995378");
                    values("0.2383713552");
                }
                cell_fall ("lastcorner_delay") {
                    index_1("0.1554476050");
                    index_2("0.01150995378");
                    values("0.1097849006");
                }
                rise_transition ("lastcorner_delay") {
                    index_1("0.1554476050");
                    index_2("0.01150995378");
                    values("0.1947345004");
                }
                fall_transition ("lastcorner_delay") {
                    index_1("0.1554476050");
                    index_2("0.01150995378");
                    values("0.07555672371");
                }
            }
        }
    }
}
