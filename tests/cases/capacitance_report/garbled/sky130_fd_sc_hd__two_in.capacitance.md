Input capacitance of sky130_fd_sc_hd__two_in, a case written for the report's test.

| Pin | Edge | States | Least (fF) | Greatest (fF) | Spread (%) | Least in | Greatest in |
|---|---|---|---|---|---|---|---|
| A | rise | 2 | 3.000 | 3.200 | 6.2 | to Y [B=1] | to Y [B=1] |
| A | fall | 2 | 2.900 | 3.3x0 | 12.1 | to Y [B=1] | to Y [B=1] |
| B | rise | 2 | 2.200 | 2.500 | 12.0 | to Y [A=1] | to Y [A=1] |
| B | fall | 2 | 2.300 | 2.400 | 4.2 | to Y [A=1] | to Y [A=1] |
