# Corners from NBTI missions

Three ten-year missions are aged by the NBTI model and characterised at tt, 1.8 V and 25 C, with tt_025C_1v80 as the fresh twin of each. The figures below were made on 2026-12-20 at commit 33a4adb by `make shifts` (which rebuilds any stale library of every mission and runs the shift check of each NBTI mission), from the `.shifts.md` reports that `duty-corner age` writes beside each aged netlist, and from build/reports/shift_NAME.md. Cells are clkinv_8 and a221oi_1, the two cells the flow characterises so far.

Every shift assumes field factor 1 (the curve calibrated at 1.2 V is applied unchanged at the missions' 1.8 V) and gives no recovery credit, so each is the model's upper bound for its duty. The calibration is models/nbti_calibrated.toml (22.56 mV at 1000 s, Ea 0.303324 eV), and every stress time lies in the t^1/6 stage.

## Equivalent time and shifts

| Mission | Profile | Probabilities | Equivalent time at 25 C (s) | clkinv_8 shifts (mV) | a221oi_1 shifts (mV) |
|---|---|---|---|---|---|
| nbti_10y_const25C_p50 | constant 25 C | 0.5 on every pin | 3.15576e8 | 165.8 | 131.6 to 165.8 |
| nbti_10y_sine25C125C_p50 | sinusoid 25 C to 125 C, 1 mHz | 0.5 on every pin | 2.46364e9 | 233.6 | 185.4 to 233.6 |
| nbti_10y_sine25C125C_skew | sinusoid 25 C to 125 C, 1 mHz | skewed per cell | 2.46364e9 | 257.6 | 178.6 to 252.6 |

The constant mission's equivalent time is the lifetime itself, because 25 C is the reference temperature. The sinusoid ages 7.81 times faster on average. Within a221oi_1 the shift falls down the pull-up stack with the product of the chances that the gates above are low, and because the curve rises as the sixth root of the stress time, a device with an eighth of the stress keeps 71 % of the shift of a fully stressed one.

## Shift check

The median over the 49 shipped grid points of (aged - fresh) / max(5 % of fresh, 2 ps), per cell_rise arc. The check asks for more than 2. Every input of both cells drives a pfet of the output's own stage, so the no-faster limit holds at every point, and no point came within it: the least ratio of any arc is given beside its median.

| Cell | Arc | const25C_p50 | sine25C125C_p50 | sine25C125C_skew |
|---|---|---|---|---|
| clkinv_8 | A to Y | 5.53 (least 1.02) | 8.87 (least 1.57) | 10.09 (least 1.79) |
| a221oi_1 | A1 to Y | 5.94 (least 5.04) | 9.33 (least 7.84) | 9.31 (least 7.58) |
| a221oi_1 | A2 to Y | 5.96 (least 5.27) | 9.28 (least 8.19) | 10.95 (least 9.53) |
| a221oi_1 | B1 to Y | 5.76 (least 4.98) | 8.98 (least 7.64) | 11.65 (least 9.56) |
| a221oi_1 | B2 to Y | 5.77 (least 5.05) | 9.11 (least 7.63) | 10.74 (least 8.51) |
| a221oi_1 | C1 to Y | 5.84 (least 4.12) | 9.22 (least 6.33) | 11.36 (least 7.96) |

The least ratio of clkinv_8 always sits at the smallest slew and load, where the fresh delay is about 11 ps and the 2 ps floor sets the tolerance. Worked out from the two values that `duty-corner lookup` prints at that point for the sinusoid at P = 0.5: (14.21 ps - 11.07 ps) / 2 ps = 1.57, the figure in the table.

Two of these cells are withheld from their written library, because signoff found their tables off by more than the 5 % bound between grid points (see below). Their medians in the table were measured by the same command on a library merged from every fragment of that corner with no pending rows (`duty-corner merge ... --pending /dev/null` into build/trial), which is not a written product.

## Sign-off of the three corners

The CI configuration signs off nbti_10y_sine25C125C_p50. The other two missions were signed off once with a temporary configuration naming all three corners (`signoff run ... --only liberty,logic,arcs`, 2026-12-20, on the libraries of commit 4ffc54d, which the later commits did not change):

| Mission | liberty and logic | arcs | Written library |
|---|---|---|---|
| nbti_10y_const25C_p50 | pass | pass | both cells |
| nbti_10y_sine25C125C_p50 | pass | clkinv_8 A to Y cell_fall between grid points: 185.8 ps against 208.2 ps (-10.8 %) | a221oi_1 only |
| nbti_10y_sine25C125C_skew | pass | a221oi_1 A2 to Y cell_fall between grid points: 102.1 ps against 109.5 ps (-6.7 %) | clkinv_8 only |

Both misses lie at a slew of 1.075 ns, halfway between the last two shipped slews, where the aged pull-up makes the fall delay bend more than bilinear interpolation follows. Each withheld cell stands on signoff/pending with its error until grid refinement adds points there.
