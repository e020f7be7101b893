/* One inverter with made-up 3x3 delay tables, every figure different, for the stage check. */
library ("timed_paths_stage") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.10, 0.20, 0.50", \
                            "0.16, 0.26, 0.60", \
                            "0.40, 0.55, 0.90");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.08, 0.17, 0.45", \
                            "0.13, 0.22, 0.52", \
                            "0.35, 0.48, 0.81");
                }
            }
        }
    }
}
