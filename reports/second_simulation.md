# Second simulation of a221oi_1 at nbti_10y_sine25C125C_p50

Library build/lib/nbti_10y_sine25C125C_p50/sky130_fd_sc_hd__nbti_10y_sine25C125C_p50.lib against tests/cases/second_simulation/a221oi_1_nbti.sp, each figure to 1 %.

| figure | library | deck | error | verdict |
|---|---|---|---|---|
| cell_rise A1 (ns) at 0.122474 ns, 0.00524126 pF | 0.517381 | 0.517445 | -0.012 % | agrees |
| rise_capacitance A1 (pF) | 0.00240398 | 0.00241514 | -0.462 % | agrees |
| fall_capacitance A1 (pF) | 0.00242595 | 0.00242528 | +0.028 % | agrees |

Made by `tests/second_simulation.sh build/cmake/duty-corner` on the build by make on a clean clone of commit 4333b9f, on extracted netlists, with the deck of commit 926c804, and run again by every `make test`. The deck holds its own aged a221oi_1, magic's extraction of the kit's layout with its capacitors, written out in full and not taken from `duty-corner age`. Magic names the pfets afresh, so each shift follows the pfet's gate net and place in the stack: each pfet's shift is worked out in the deck's header from the calibrated curve, the mission's equivalent time and the paper's PD at P = 0.5, and agrees with the shifts report of the mission to the four decimals it prints. The step ceiling is 1 ps. Like the benches, the deck starts at the DC operating point with A1 at its starting level and makes one edge. The library's cell_rise is the slowest of the three side states, so the deck takes the largest of its three delays, and the library's capacitance is the greatest over the same three states, so the deck takes the largest of its three charges.
