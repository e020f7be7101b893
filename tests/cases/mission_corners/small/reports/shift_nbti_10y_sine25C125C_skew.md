# Shift check of corner nbti_10y_sine25C125C_skew

We compared the cell_rise tables of the aged library build/lib/nbti_10y_sine25C125C_skew/sky130_fd_sc_hd__nbti_10y_sine25C125C_skew.lib (corner nbti_10y_sine25C125C_skew) with its fresh twin build/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80.lib (corner tt_025C_1v80, every shift 0 V). The command was `duty-corner shift-check --mission missions/nbti_10y_sine25C125C_skew.toml --cells "clkinv_8 a221oi_1 buf_1" --aged build/lib/nbti_10y_sine25C125C_skew/sky130_fd_sc_hd__nbti_10y_sine25C125C_skew.lib --fresh build/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80.lib`.

At each shipped grid point the ratio is (aged - fresh) / max(5 % of fresh, 2 ps). An arc passes when the median ratio exceeds 2 and no ratio falls below -1 where the no-faster limit applies. That is every point when the related input drives a pfet of the output's own stage, and otherwise only the fastest shipped slew. It tests that the ageing is real and slows the cells. The field factor and the other model choices are not judged here.

The check passes. We compared 1 arc, of which 1 pass and 0 are listed misses.

| cell | arc | points | median ratio | least ratio | at slew (ns), load (pF) | no-faster limit | verdict |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkinv_8 | A to Y, negative_unate | 49 | 10.09 | 1.79 | 0.01, 0.0005 | every point | pass |

## Cells left out

These cells are absent from a library and have their pending row, so they were not compared.

- sky130_fd_sc_hd__a221oi_1
- sky130_fd_sc_hd__buf_1

## Failures

None.
