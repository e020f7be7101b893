# Second simulation of a221oi_1 at whatif_pfet_50mv

Library build/lib/whatif_pfet_50mv/sky130_fd_sc_hd__whatif_pfet_50mv.lib against tests/cases/second_simulation/a221oi_1_whatif.sp, each figure to 1 %.

| figure | library | deck | error | verdict |
|---|---|---|---|---|
| cell_rise A1 (ns) at 0.122474 ns, 0.00524126 pF | 0.297881 | 0.298929 | -0.351 % | agrees |
| rise_capacitance A1 (pF) | 0.00199516 | 0.00200535 | -0.508 % | agrees |
| fall_capacitance A1 (pF) | 0.0019953 | 0.00199684 | -0.077 % | agrees |

Made by `tests/second_simulation.sh build/cmake/duty-corner` on 2026-12-19, after `make flow` at commit bc2f39b, and run again by every `make test`. The deck holds its own aged a221oi_1 with 50 mV in series with each pfet gate, written out in full and not taken from `duty-corner age`, and a 1 ps step ceiling. The library's cell_rise is the slowest of the three side states, so the deck takes the largest of its three delays.
