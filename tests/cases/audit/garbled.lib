/* A scaled fragment cut off inside its first table, which must not parse */
library ("lastcorner__tt_n40C_1v60") {
    nom_temperature : -40.0000000000;
    nom_voltage : 1.6000000000;
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("lastcorner_delay") {
                    index_1("0.01000000000, 1.500000000");
                    index_2("0.0005000000000, 0.01150995378, 0.1415000000");
                    values("0.03517561737, 0.1525902515, 1.506840878", \
