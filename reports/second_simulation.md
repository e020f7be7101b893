# Second simulation of a221oi_1 at whatif_pfet_50mv

Library build/lib/whatif_pfet_50mv/sky130_fd_sc_hd__whatif_pfet_50mv.lib against tests/cases/second_simulation/a221oi_1_whatif.sp, each figure to 1 %.

| figure | library | deck | error | verdict |
|---|---|---|---|---|
| cell_rise A1 (ns) at 0.122474 ns, 0.00524126 pF | 0.309046 | 0.309132 | -0.028 % | agrees |
| rise_capacitance A1 (pF) | 0.00199578 | 0.00200535 | -0.478 % | agrees |
| fall_capacitance A1 (pF) | 0.00201248 | 0.00201096 | +0.075 % | agrees |

Made by `tests/second_simulation.sh build/cmake/duty-corner` inside `.ci/run` on a clean clone of commit f6ea6f7 (2026-12-20, `nproc` 2), and run again by every `make test`. The deck holds its own aged a221oi_1 with 50 mV in series with each pfet gate, written out in full and not taken from `duty-corner age`, and a 1 ps step ceiling. Like the benches since commit c738bfc, it starts at the DC operating point with A1 at its starting level and makes one edge. The library's cell_rise is the slowest of the three side states, so the deck takes the largest of its three delays, and the library's capacitance is the greatest over the same three states, so the deck takes the largest of its three charges.
