# Second simulation of a221oi_1 and clkinv_8 at nbti_10y_sine25C125C_p50

Library build/lib/nbti_10y_sine25C125C_p50/sky130_fd_sc_hd__nbti_10y_sine25C125C_p50.lib against tests/cases/second_simulation/a221oi_1_nbti.sp and tests/cases/second_simulation/clkinv_8_nbti.sp, each figure to 1 %.

| figure | library | deck | error | verdict |
|---|---|---|---|---|
| a221oi_1 cell_rise A1 (ns) at 0.122474 ns, 0.00524126 pF | 0.517381 | 0.517445 | -0.012 % | agrees |
| a221oi_1 rise_capacitance A1 (pF) | 0.00209362 | 0.00209363 | -0.000 % | agrees |
| a221oi_1 fall_capacitance A1 (pF) | 0.00225147 | 0.00225095 | +0.023 % | agrees |
| clkinv_8 rise_capacitance A (pF) | 0.0206615 | 0.0206583 | +0.016 % | agrees |
| clkinv_8 fall_capacitance A (pF) | 0.0184088 | 0.0184088 | +0.000 % | agrees |

## Swapped edges

A library with rise and fall capacitance swapped would be compared as below, each library figure against the deck's other edge. These rows do not set the exit status.

| swapped figure | library | deck | error | verdict |
|---|---|---|---|---|
| a221oi_1 A1 rise_capacitance against the deck's fall (pF) | 0.00209362 | 0.00225095 | -6.989 % | differs |
| a221oi_1 A1 fall_capacitance against the deck's rise (pF) | 0.00225147 | 0.00209363 | +7.539 % | differs |
| clkinv_8 A rise_capacitance against the deck's fall (pF) | 0.0206615 | 0.0184088 | +12.238 % | differs |
| clkinv_8 A fall_capacitance against the deck's rise (pF) | 0.0184088 | 0.0206583 | -10.889 % | differs |

The separation of the two edges is (rise - fall) / fall.

| pin | library separation | deck separation | swapped edges |
|---|---|---|---|
| a221oi_1 A1 | -7.011 % | -6.989 % | would be caught |
| clkinv_8 A | +12.237 % | +12.220 % | would be caught |

A swap of the pins marked "would be caught" differs by more than 1 %, so a swapped rise and fall of those pins would fail the comparison.

Made by `tests/second_simulation.sh build/cmake/duty-corner` on the build of make on the sources of commit 46e6785, and run again by every `make test`. Each deck holds its own aged cell, magic's extraction of the kit's layout with its capacitors, written out in full and not taken from `duty-corner age`. Magic names the pfets afresh, so each shift follows the pfet's gate net and place in the stack: each pfet's shift is worked out in the deck's header from the calibrated curve, the mission's equivalent time and the paper's PD at P = 0.5, and agrees with the shifts report of the mission to the four decimals it prints. The step ceiling is 1 ps. Like the benches, each deck starts at the DC operating point with the input at its starting level and makes one edge. The library's cell_rise is the slowest of a221oi_1's three side states, so the deck takes the largest of its three delays, and the library's capacitance is the greatest over the same three states, so the deck takes the largest of its three figures. Each charge is taken from the start of a ramp of 0.1 ns with 5 fF on Y until Y crosses 0.9 V, over the voltage that the input has swept by then, as decks/capacitance.toml defines it. clkinv_8 has no side state.

Both pins' edges lie further apart than the 1 % bound, so a library with its rise and fall capacitance swapped fails this comparison. The unit tests of the capacitance bench also give the two edges unequal charges and fail on a swap in the code.

# Second simulation of stage 1 of the stage bench at tt_025C_1v80

The stage table build/reports/stages_tt_025C_1v80.tsv against tests/cases/second_simulation/stage_nand2_1_clkinv_8_tt.sp at stage 1 (nand2_1 A > clkinv_8 A), A rise at 0.1 ns, each figure to 1 %.

| figure | table | deck | error | verdict |
|---|---|---|---|---|
| ngspice delay (ns) | 0.137116 | 0.13716 | -0.032 % | agrees |
| ngspice slew (ns) | 0.195499 | 0.195454 | +0.023 % | agrees |

## OpenSTA

OpenSTA's figures in the same row, as the table gives them. They are not compared here.

| figure | OpenSTA |
|---|---|
| delay (ns) | 0.154612 |
| slew (ns) | 0.151436 |

Made by `tests/stage_second_simulation.sh` on the same build, after `make stages`, and run again by every `make test`. The deck writes out the fresh corner's nand2_1 and clkinv_8, magic's extraction with a 0 V source on every pfet gate, at reltol 1e-4 and a 1 ps step ceiling, where the stage bench runs the benches' own options. At this point the driver's rising and falling edges differ by 69 % in delay and 41 % in slew, so a swapped edge fails the comparison.
