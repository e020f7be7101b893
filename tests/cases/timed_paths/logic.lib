/* Function strings only, for the sensitisation tests: no timing, no power. */
library ("timed_paths_logic") {
    cell ("sky130_fd_sc_hd__fa_1") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("CIN") { direction : "input"; }
        pin ("COUT") {
            direction : "output";
            function : "(A&B) | (A&CIN) | (B&CIN)";
        }
        pin ("SUM") {
            direction : "output";
            function : "(A^B)^CIN";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
        }
    }
    cell ("sky130_fd_sc_hd__mux2i_1") {
        pin ("A0") { direction : "input"; }
        pin ("A1") { direction : "input"; }
        pin ("S") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "!((A0&!S) | (A1&S))";
        }
    }
}
