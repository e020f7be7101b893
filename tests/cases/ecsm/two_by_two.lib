/* Written by two_by_two.py beside it. One cell on a 2 by 2 grid, whose waveforms agree with
   their delay and slew tables: each level at delay + (level - 0.5) * slew / 0.6 on a rise. */
library ("ecsm_case") {
    cell ("case_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.1");
                    values("0.02, 0.03", "0.25, 0.4");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.1");
                    values("0.012, 0.06", "0.3, 0.5");
                    ecsm_waveform (0) {
                        index_1("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
                        values("0.011, 0.012, 0.014, 0.016, 0.018, 0.02, 0.022, 0.024, 0.026, 0.028, 0.029");
                    }
                    ecsm_waveform (1) {
                        index_1("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
                        values("-0.015, -0.01, 0, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.075");
                    }
                    ecsm_waveform (2) {
                        index_1("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
                        values("0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.475");
                    }
                    ecsm_waveform (3) {
                        index_1("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
                        values("0.025, 0.06666666667, 0.15, 0.2333333333, 0.3166666667, 0.4, 0.4833333333, 0.5666666667, 0.65, 0.7333333333, 0.775");
                    }
                }
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.1");
                    values("0.015, 0.028", "0.2, 0.33");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.1");
                    values("0.01, 0.05", "0.24, 0.41");
                    ecsm_waveform (0) {
                        index_1("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
                        values("0.0075, 0.008333333333, 0.01, 0.01166666667, 0.01333333333, 0.015, 0.01666666667, 0.01833333333, 0.02, 0.02166666667, 0.0225");
                    }
                    ecsm_waveform (1) {
                        index_1("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
                        values("-0.0095, -0.005333333333, 0.003, 0.01133333333, 0.01966666667, 0.028, 0.03633333333, 0.04466666667, 0.053, 0.06133333333, 0.0655");
                    }
                    ecsm_waveform (2) {
                        index_1("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
                        values("0.02, 0.04, 0.08, 0.12, 0.16, 0.2, 0.24, 0.28, 0.32, 0.36, 0.38");
                    }
                    ecsm_waveform (3) {
                        index_1("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
                        values("0.0225, 0.05666666667, 0.125, 0.1933333333, 0.2616666667, 0.33, 0.3983333333, 0.4666666667, 0.535, 0.6033333333, 0.6375");
                    }
                }
            }
        }
    }
}
