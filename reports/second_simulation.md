# Second simulation of a221oi_1 at nbti_10y_sine25C125C_p50

Library build/lib/nbti_10y_sine25C125C_p50/sky130_fd_sc_hd__nbti_10y_sine25C125C_p50.lib against tests/cases/second_simulation/a221oi_1_nbti.sp, each figure to 1 %.

| figure | library | deck | error | verdict |
|---|---|---|---|---|
| cell_rise A1 (ns) at 0.122474 ns, 0.00524126 pF | 0.409467 | 0.409533 | -0.016 % | agrees |
| rise_capacitance A1 (pF) | 0.00191908 | 0.0019294 | -0.535 % | agrees |
| fall_capacitance A1 (pF) | 0.00193679 | 0.00193516 | +0.084 % | agrees |

Made by `tests/second_simulation.sh build/cmake/duty-corner` on the build by make on a clean clone of commit 5df9164, with the deck and script of the commit that moved the second simulation to the NBTI corner, and run again by every `make test`. The deck holds its own aged a221oi_1, written out in full and not taken from `duty-corner age`: each pfet's shift is worked out in the deck's header from the calibrated curve, the mission's equivalent time and the paper's PD at P = 0.5, and agrees with the shifts report of the mission to the four decimals it prints. The step ceiling is 1 ps. Like the benches, the deck starts at the DC operating point with A1 at its starting level and makes one edge. The library's cell_rise is the slowest of the three side states, so the deck takes the largest of its three delays, and the library's capacitance is the greatest over the same three states, so the deck takes the largest of its three charges.
