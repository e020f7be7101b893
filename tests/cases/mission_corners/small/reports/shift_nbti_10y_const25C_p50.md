# Shift check of corner nbti_10y_const25C_p50

We compared the cell_rise tables of the aged library build/lib/nbti_10y_const25C_p50/sky130_fd_sc_hd__nbti_10y_const25C_p50.lib (corner nbti_10y_const25C_p50) with its fresh twin build/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80.lib (corner tt_025C_1v80, every shift 0 V). The command was `duty-corner shift-check --mission missions/nbti_10y_const25C_p50.toml --cells "clkinv_8 a221oi_1 buf_1" --aged build/lib/nbti_10y_const25C_p50/sky130_fd_sc_hd__nbti_10y_const25C_p50.lib --fresh build/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80.lib`.

At each shipped grid point the ratio is (aged - fresh) / max(5 % of fresh, 2 ps). An arc passes when the median ratio exceeds 2 and no ratio falls below -1 where the no-faster limit applies. That is every point when the related input drives a pfet of the output's own stage, and otherwise only the fastest shipped slew. It tests that the ageing is real and slows the cells. The field factor and the other model choices are not judged here.

The check passes. We compared 7 arcs, of which 6 pass and 1 are listed misses.

| cell | arc | points | median ratio | least ratio | at slew (ns), load (pF) | no-faster limit | verdict |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A to Y, negative_unate | 49 | 5.53 | 1.02 | 0.01, 0.0005 | every point | pass |
| sky130_fd_sc_hd__a221oi_1 | A1 to Y, negative_unate | 49 | 5.94 | 5.04 | 0.01, 0.0005 | every point | pass |
| sky130_fd_sc_hd__a221oi_1 | A2 to Y, negative_unate | 49 | 5.96 | 5.27 | 0.01, 0.0005 | every point | pass |
| sky130_fd_sc_hd__a221oi_1 | B1 to Y, negative_unate | 49 | 5.76 | 4.98 | 0.0230506, 0.0005 | every point | pass |
| sky130_fd_sc_hd__a221oi_1 | B2 to Y, negative_unate | 49 | 5.77 | 5.05 | 0.01, 0.0005 | every point | pass |
| sky130_fd_sc_hd__a221oi_1 | C1 to Y, negative_unate | 49 | 5.84 | 4.12 | 1.5, 0.0005 | every point | pass |
| sky130_fd_sc_hd__buf_1 | A to X, positive_unate | 49 | 1.84 | 0.96 | 0.01, 0.0005 | fastest slew | listed miss (the output pfet of buf_1 is driven by its first stage, so the shift of A reaches X only through the fall of a_27_47#; kept until the check judges buf_1 at every point), median 1.842 is not above 2 |

## Cells left out

None. Every cell was in both libraries.

## Failures

None.
