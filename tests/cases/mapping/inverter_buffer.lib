/* Written for the mapping check's tests. It holds only an inverter and a buffer, two cell classes, which ABC refuses. */
library ("inverter_buffer") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    lu_table_template ("slew_by_load") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.0");
        index_2 ("0.001, 0.1");
    }
    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 16.2656;
        pin ("A") {
            direction : "input";
            capacitance : 0.0088;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("slew_by_load") {
                    values ("0.02, 0.08", "0.10, 0.20");
                }
                cell_fall ("slew_by_load") {
                    values ("0.02, 0.07", "0.09, 0.18");
                }
                rise_transition ("slew_by_load") {
                    values ("0.01, 0.10", "0.05, 0.15");
                }
                fall_transition ("slew_by_load") {
                    values ("0.01, 0.08", "0.04, 0.12");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0017;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("slew_by_load") {
                    values ("0.08, 0.60", "0.20, 0.75");
                }
                cell_fall ("slew_by_load") {
                    values ("0.10, 0.50", "0.25, 0.65");
                }
                rise_transition ("slew_by_load") {
                    values ("0.03, 0.80", "0.08, 0.85");
                }
                fall_transition ("slew_by_load") {
                    values ("0.03, 0.50", "0.07, 0.55");
                }
            }
        }
    }
}
