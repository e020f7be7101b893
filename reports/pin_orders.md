# Pin orders by total stress

For each cell, the orders of its inputs that leave every output's function unchanged are found from the function strings. Under each order the mission's probabilities move with their signals onto the order's pins, and the order is ranked by the sum of the probability of degradation over its pfets, least first, beside the largest and the mean pfet shift it gives.

Made by `duty-corner pin-orders --mission missions/act_alu4_low4k_10y_sine25C125C.toml --mission missions/act_alu4_rand4k_10y_sine25C125C.toml --mission missions/nbti_10y_const25C_p50.toml --mission missions/nbti_10y_sine25C125C_p50.toml --mission missions/nbti_10y_sine25C125C_skew.toml --cells "clkinv_8 a221oi_1 nand4b_4 mux2i_2 fa_1 xor3_1 buf_1 nand2_1" --characterise " a221oi_1@nbti_10y_sine25C125C_skew a221oi_1@act_alu4_rand4k_10y_sine25C125C"`. Made by make pin-orders from the sources of commit 8d01523.

## act_alu4_low4k_10y_sine25C125C

### clkinv_8 at act_alu4_low4k_10y_sine25C125C

One order only, as drawn: sum of PD 9.2880, largest shift 251.2 mV.

### a221oi_1 at act_alu4_low4k_10y_sine25C125C

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A1 0.123, A2 0.128, B1 0.133, B2 0.122, C1 0.032 | 4.0247 | 256.5 | 252.8 |
| 2 | B1 on B2, B2 on B1 | A1 0.123, A2 0.128, B1 0.122, B2 0.133, C1 0.032 | 4.0247 | 256.5 | 252.8 |
| 3 | A1 on A2, A2 on A1 | A1 0.128, A2 0.123, B1 0.133, B2 0.122, C1 0.032 | 4.0247 | 256.5 | 252.8 |
| 4 | A1 on A2, A2 on A1, B1 on B2, B2 on B1 | A1 0.128, A2 0.123, B1 0.122, B2 0.133, C1 0.032 | 4.0247 | 256.5 | 252.8 |
| 5 | A1 on B1, A2 on B2, B1 on A1, B2 on A2 | A1 0.133, A2 0.122, B1 0.123, B2 0.128, C1 0.032 | 4.0260 | 256.6 | 252.8 |
| 6 | A1 on B1, A2 on B2, B1 on A2, B2 on A1 | A1 0.122, A2 0.133, B1 0.123, B2 0.128, C1 0.032 | 4.0260 | 256.6 | 252.8 |
| 7 | A1 on B2, A2 on B1, B1 on A1, B2 on A2 | A1 0.133, A2 0.122, B1 0.128, B2 0.123, C1 0.032 | 4.0260 | 256.6 | 252.8 |
| 8 | A1 on B2, A2 on B1, B1 on A2, B2 on A1 | A1 0.122, A2 0.133, B1 0.128, B2 0.123, C1 0.032 | 4.0260 | 256.6 | 252.8 |

The mission favours as drawn. Against A1 on B2, A2 on B1, B1 on A2, B2 on A1 it saves 0.0013 of the sum of PD (0.0 %), 0.0 mV of the largest shift and 0.0 mV of the mean.

### nand4b_4 at act_alu4_low4k_10y_sine25C125C

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 2 | C on D, D on C | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 3 | B on C, C on B | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 4 | B on C, C on D, D on B | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 5 | B on D, C on B, D on C | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 6 | B on D, D on B | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |

Every order stresses the cell alike under this mission, so none is favoured.

### mux2i_2 at act_alu4_low4k_10y_sine25C125C

One order only, as drawn: sum of PD 2.6426, largest shift 238.7 mV.

### fa_1 at act_alu4_low4k_10y_sine25C125C

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A 0.127, B 0.124, CIN 0.014 | 9.6420 | 261.6 | 234.4 |
| 2 | A on B, B on A | A 0.124, B 0.127, CIN 0.014 | 9.6480 | 261.6 | 234.5 |
| 3 | B on CIN, CIN on B | A 0.127, B 0.014, CIN 0.124 | 9.9441 | 261.6 | 235.5 |
| 4 | A on CIN, B on A, CIN on B | A 0.124, B 0.014, CIN 0.127 | 9.9560 | 261.6 | 235.6 |
| 5 | A on B, B on CIN, CIN on A | A 0.014, B 0.127, CIN 0.124 | 10.1701 | 261.6 | 236.3 |
| 6 | A on CIN, CIN on A | A 0.014, B 0.124, CIN 0.127 | 10.1760 | 261.6 | 236.3 |

The mission favours as drawn. Against A on CIN, CIN on A it saves 0.5340 of the sum of PD (5.2 %), 0.0 mV of the largest shift and 1.8 mV of the mean.

### xor3_1 at act_alu4_low4k_10y_sine25C125C

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 2 | B on C, C on B | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 3 | A on B, B on A | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 4 | A on B, B on C, C on A | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 5 | A on C, B on A, C on B | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 6 | A on C, C on A | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |

Every order stresses the cell alike under this mission, so none is favoured.

### buf_1 at act_alu4_low4k_10y_sine25C125C

One order only, as drawn: sum of PD 1.0000, largest shift 233.6 mV.

### nand2_1 at act_alu4_low4k_10y_sine25C125C

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A 0.298, B 0.296 | 1.4060 | 247.3 | 247.2 |
| 2 | A on B, B on A | A 0.296, B 0.298 | 1.4060 | 247.3 | 247.2 |

Every order stresses the cell alike under this mission, so none is favoured.


## act_alu4_rand4k_10y_sine25C125C

### clkinv_8 at act_alu4_rand4k_10y_sine25C125C

One order only, as drawn: sum of PD 6.0600, largest shift 234.0 mV.

### a221oi_1 at act_alu4_rand4k_10y_sine25C125C

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | A1 on B1, A2 on B2, B1 on A1, B2 on A2 | A1 0.505, A2 0.496, B1 0.497, B2 0.501, C1 0.451 | 1.6432 | 233.9 | 214.5 |
| 2 | A1 on B1, A2 on B2, B1 on A2, B2 on A1 | A1 0.496, A2 0.505, B1 0.497, B2 0.501, C1 0.451 | 1.6432 | 233.9 | 214.5 |
| 3 | A1 on B2, A2 on B1, B1 on A1, B2 on A2 | A1 0.505, A2 0.496, B1 0.501, B2 0.497, C1 0.451 | 1.6432 | 233.9 | 214.5 |
| 4 | A1 on B2, A2 on B1, B1 on A2, B2 on A1 | A1 0.496, A2 0.505, B1 0.501, B2 0.497, C1 0.451 | 1.6432 | 233.9 | 214.5 |
| 5 | as drawn | A1 0.497, A2 0.501, B1 0.505, B2 0.496, C1 0.451 | 1.6437 | 233.8 | 214.5 |
| 6 | B1 on B2, B2 on B1 | A1 0.497, A2 0.501, B1 0.496, B2 0.505, C1 0.451 | 1.6437 | 233.8 | 214.5 |
| 7 | A1 on A2, A2 on A1 | A1 0.501, A2 0.497, B1 0.505, B2 0.496, C1 0.451 | 1.6437 | 233.8 | 214.5 |
| 8 | A1 on A2, A2 on A1, B1 on B2, B2 on B1 | A1 0.501, A2 0.497, B1 0.496, B2 0.505, C1 0.451 | 1.6437 | 233.8 | 214.5 |

The mission favours A1 on B1, A2 on B2, B1 on A1, B2 on A2. Against A1 on A2, A2 on A1, B1 on B2, B2 on B1 it saves 0.0005 of the sum of PD (0.0 %), -0.1 mV of the largest shift and -0.0 mV of the mean.

Aged cell_rise of the best and the worst order, each characterised on the shipped grid of the kit's plain netlist, whatever netlist the mission's library is built on:

| Arc | Slew (ns) | Load (pF) | cell_rise, A1 on B1, A2 on B2, B1 on A1, B2 on A2 (ns) | cell_rise, A1 on A2, A2 on A1, B1 on B2, B2 on B1 (ns) | Worst over best |
|---|---|---|---|---|---|
| A1 to Y negative_unate | 0.01 | 0.0005 | 0.18894 | 0.18894 | +0.00 % |
| A1 to Y negative_unate | 0.122474 | 0.00524126 | 0.41054 | 0.41054 | +0.00 % |
| A1 to Y negative_unate | 1.5 | 0.0549416 | 2.79017 | 2.79035 | +0.01 % |
| A2 to Y negative_unate | 0.01 | 0.0005 | 0.22675 | 0.22669 | -0.03 % |
| A2 to Y negative_unate | 0.122474 | 0.00524126 | 0.45186 | 0.45175 | -0.02 % |
| A2 to Y negative_unate | 1.5 | 0.0549416 | 2.83401 | 2.83333 | -0.02 % |
| B1 to Y negative_unate | 0.01 | 0.0005 | 0.16778 | 0.16777 | -0.00 % |
| B1 to Y negative_unate | 0.122474 | 0.00524126 | 0.38314 | 0.38313 | -0.00 % |
| B1 to Y negative_unate | 1.5 | 0.0549416 | 2.78308 | 2.78300 | -0.00 % |
| B2 to Y negative_unate | 0.01 | 0.0005 | 0.20552 | 0.20546 | -0.03 % |
| B2 to Y negative_unate | 0.122474 | 0.00524126 | 0.42420 | 0.42407 | -0.03 % |
| B2 to Y negative_unate | 1.5 | 0.0549416 | 2.82468 | 2.82375 | -0.03 % |
| C1 to Y negative_unate | 0.01 | 0.0005 | 0.16188 | 0.16183 | -0.03 % |
| C1 to Y negative_unate | 0.122474 | 0.00524126 | 0.37317 | 0.37308 | -0.02 % |
| C1 to Y negative_unate | 1.5 | 0.0549416 | 2.75343 | 2.75288 | -0.02 % |

### nand4b_4 at act_alu4_rand4k_10y_sine25C125C

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 2 | C on D, D on C | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 3 | B on C, C on B | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 4 | B on C, C on D, D on B | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 5 | B on D, C on B, D on C | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 6 | B on D, D on B | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |

Every order stresses the cell alike under this mission, so none is favoured.

### mux2i_2 at act_alu4_rand4k_10y_sine25C125C

One order only, as drawn: sum of PD 3.2252, largest shift 234.7 mV.

### fa_1 at act_alu4_rand4k_10y_sine25C125C

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A 0.504, B 0.499, CIN 0.265 | 5.9351 | 249.1 | 225.3 |
| 2 | A on B, B on A | A 0.499, B 0.504, CIN 0.265 | 5.9451 | 249.1 | 225.3 |
| 3 | B on CIN, CIN on B | A 0.504, B 0.265, CIN 0.499 | 6.4012 | 249.1 | 228.4 |
| 4 | A on CIN, B on A, CIN on B | A 0.499, B 0.265, CIN 0.504 | 6.4199 | 249.1 | 228.5 |
| 5 | A on B, B on CIN, CIN on A | A 0.265, B 0.504, CIN 0.499 | 6.8792 | 249.1 | 230.6 |
| 6 | A on CIN, CIN on A | A 0.265, B 0.499, CIN 0.504 | 6.8879 | 249.1 | 230.7 |

The mission favours as drawn. Against A on CIN, CIN on A it saves 0.9528 of the sum of PD (13.8 %), 0.0 mV of the largest shift and 5.4 mV of the mean.

### xor3_1 at act_alu4_rand4k_10y_sine25C125C

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 2 | B on C, C on B | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 3 | A on B, B on A | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 4 | A on B, B on C, C on A | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 5 | A on C, B on A, C on B | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 6 | A on C, C on A | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |

Every order stresses the cell alike under this mission, so none is favoured.

### buf_1 at act_alu4_rand4k_10y_sine25C125C

One order only, as drawn: sum of PD 1.0000, largest shift 233.6 mV.

### nand2_1 at act_alu4_rand4k_10y_sine25C125C

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A 0.553, B 0.548 | 0.8990 | 229.7 | 229.5 |
| 2 | A on B, B on A | A 0.548, B 0.553 | 0.8990 | 229.7 | 229.5 |

Every order stresses the cell alike under this mission, so none is favoured.


## nbti_10y_const25C_p50

### clkinv_8 at nbti_10y_const25C_p50

One order only, as drawn: sum of PD 6.0000, largest shift 165.8 mV.

### a221oi_1 at nbti_10y_const25C_p50

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 165.8 | 151.8 |
| 2 | B1 on B2, B2 on B1 | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 165.8 | 151.8 |
| 3 | A1 on A2, A2 on A1 | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 165.8 | 151.8 |
| 4 | A1 on A2, A2 on A1, B1 on B2, B2 on B1 | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 165.8 | 151.8 |
| 5 | A1 on B1, A2 on B2, B1 on A1, B2 on A2 | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 165.8 | 151.8 |
| 6 | A1 on B1, A2 on B2, B1 on A2, B2 on A1 | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 165.8 | 151.8 |
| 7 | A1 on B2, A2 on B1, B1 on A1, B2 on A2 | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 165.8 | 151.8 |
| 8 | A1 on B2, A2 on B1, B1 on A2, B2 on A1 | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 165.8 | 151.8 |

Every order stresses the cell alike under this mission, so none is favoured.

### nand4b_4 at nbti_10y_const25C_p50

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 165.8 | 165.8 |
| 2 | C on D, D on C | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 165.8 | 165.8 |
| 3 | B on C, C on B | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 165.8 | 165.8 |
| 4 | B on C, C on D, D on B | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 165.8 | 165.8 |
| 5 | B on D, C on B, D on C | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 165.8 | 165.8 |
| 6 | B on D, D on B | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 165.8 | 165.8 |

Every order stresses the cell alike under this mission, so none is favoured.

### mux2i_2 at nbti_10y_const25C_p50

One order only, as drawn: sum of PD 3.5000, largest shift 165.8 mV.

### fa_1 at nbti_10y_const25C_p50

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A 0.5, B 0.5, CIN 0.5 | 5.6250 | 165.8 | 158.2 |
| 2 | B on CIN, CIN on B | A 0.5, B 0.5, CIN 0.5 | 5.6250 | 165.8 | 158.2 |
| 3 | A on B, B on A | A 0.5, B 0.5, CIN 0.5 | 5.6250 | 165.8 | 158.2 |
| 4 | A on B, B on CIN, CIN on A | A 0.5, B 0.5, CIN 0.5 | 5.6250 | 165.8 | 158.2 |
| 5 | A on CIN, B on A, CIN on B | A 0.5, B 0.5, CIN 0.5 | 5.6250 | 165.8 | 158.2 |
| 6 | A on CIN, CIN on A | A 0.5, B 0.5, CIN 0.5 | 5.6250 | 165.8 | 158.2 |

Every order stresses the cell alike under this mission, so none is favoured.

### xor3_1 at nbti_10y_const25C_p50

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A 0.5, B 0.5, C 0.5 | 4.0000 | 165.8 | 156.0 |
| 2 | B on C, C on B | A 0.5, B 0.5, C 0.5 | 4.0000 | 165.8 | 156.0 |
| 3 | A on B, B on A | A 0.5, B 0.5, C 0.5 | 4.0000 | 165.8 | 156.0 |
| 4 | A on B, B on C, C on A | A 0.5, B 0.5, C 0.5 | 4.0000 | 165.8 | 156.0 |
| 5 | A on C, B on A, C on B | A 0.5, B 0.5, C 0.5 | 4.0000 | 165.8 | 156.0 |
| 6 | A on C, C on A | A 0.5, B 0.5, C 0.5 | 4.0000 | 165.8 | 156.0 |

Every order stresses the cell alike under this mission, so none is favoured.

### buf_1 at nbti_10y_const25C_p50

One order only, as drawn: sum of PD 1.0000, largest shift 165.8 mV.

### nand2_1 at nbti_10y_const25C_p50

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A 0.5, B 0.5 | 1.0000 | 165.8 | 165.8 |
| 2 | A on B, B on A | A 0.5, B 0.5 | 1.0000 | 165.8 | 165.8 |

Every order stresses the cell alike under this mission, so none is favoured.


## nbti_10y_sine25C125C_p50

### clkinv_8 at nbti_10y_sine25C125C_p50

One order only, as drawn: sum of PD 6.0000, largest shift 233.6 mV.

### a221oi_1 at nbti_10y_sine25C125C_p50

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 233.6 | 213.7 |
| 2 | B1 on B2, B2 on B1 | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 233.6 | 213.7 |
| 3 | A1 on A2, A2 on A1 | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 233.6 | 213.7 |
| 4 | A1 on A2, A2 on A1, B1 on B2, B2 on B1 | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 233.6 | 213.7 |
| 5 | A1 on B1, A2 on B2, B1 on A1, B2 on A2 | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 233.6 | 213.7 |
| 6 | A1 on B1, A2 on B2, B1 on A2, B2 on A1 | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 233.6 | 213.7 |
| 7 | A1 on B2, A2 on B1, B1 on A1, B2 on A2 | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 233.6 | 213.7 |
| 8 | A1 on B2, A2 on B1, B1 on A2, B2 on A1 | A1 0.5, A2 0.5, B1 0.5, B2 0.5, C1 0.5 | 1.6250 | 233.6 | 213.7 |

Every order stresses the cell alike under this mission, so none is favoured.

### nand4b_4 at nbti_10y_sine25C125C_p50

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 2 | C on D, D on C | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 3 | B on C, C on B | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 4 | B on C, C on D, D on B | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 5 | B on D, C on B, D on C | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |
| 6 | B on D, D on B | A_N 0.5, B 0.5, C 0.5, D 0.5 | 8.5000 | 233.6 | 233.6 |

Every order stresses the cell alike under this mission, so none is favoured.

### mux2i_2 at nbti_10y_sine25C125C_p50

One order only, as drawn: sum of PD 3.5000, largest shift 233.6 mV.

### fa_1 at nbti_10y_sine25C125C_p50

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A 0.5, B 0.5, CIN 0.5 | 5.6250 | 233.6 | 222.9 |
| 2 | B on CIN, CIN on B | A 0.5, B 0.5, CIN 0.5 | 5.6250 | 233.6 | 222.9 |
| 3 | A on B, B on A | A 0.5, B 0.5, CIN 0.5 | 5.6250 | 233.6 | 222.9 |
| 4 | A on B, B on CIN, CIN on A | A 0.5, B 0.5, CIN 0.5 | 5.6250 | 233.6 | 222.9 |
| 5 | A on CIN, B on A, CIN on B | A 0.5, B 0.5, CIN 0.5 | 5.6250 | 233.6 | 222.9 |
| 6 | A on CIN, CIN on A | A 0.5, B 0.5, CIN 0.5 | 5.6250 | 233.6 | 222.9 |

Every order stresses the cell alike under this mission, so none is favoured.

### xor3_1 at nbti_10y_sine25C125C_p50

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 2 | B on C, C on B | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 3 | A on B, B on A | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 4 | A on B, B on C, C on A | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 5 | A on C, B on A, C on B | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |
| 6 | A on C, C on A | A 0.5, B 0.5, C 0.5 | 4.0000 | 233.6 | 219.7 |

Every order stresses the cell alike under this mission, so none is favoured.

### buf_1 at nbti_10y_sine25C125C_p50

One order only, as drawn: sum of PD 1.0000, largest shift 233.6 mV.

### nand2_1 at nbti_10y_sine25C125C_p50

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A 0.5, B 0.5 | 1.0000 | 233.6 | 233.6 |
| 2 | A on B, B on A | A 0.5, B 0.5 | 1.0000 | 233.6 | 233.6 |

Every order stresses the cell alike under this mission, so none is favoured.


## nbti_10y_sine25C125C_skew

### clkinv_8 at nbti_10y_sine25C125C_skew

One order only, as drawn: sum of PD 10.8000, largest shift 257.6 mV.

### a221oi_1 at nbti_10y_sine25C125C_skew

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A1 0.9, A2 0.2, B1 0.1, B2 0.7, C1 0.3 | 2.3640 | 252.6 | 224.0 |
| 2 | B1 on B2, B2 on B1 | A1 0.9, A2 0.2, B1 0.7, B2 0.1, C1 0.3 | 2.3640 | 252.6 | 224.0 |
| 3 | A1 on A2, A2 on A1 | A1 0.2, A2 0.9, B1 0.1, B2 0.7, C1 0.3 | 2.3640 | 252.6 | 224.0 |
| 4 | A1 on A2, A2 on A1, B1 on B2, B2 on B1 | A1 0.2, A2 0.9, B1 0.7, B2 0.1, C1 0.3 | 2.3640 | 252.6 | 224.0 |
| 5 | A1 on B1, A2 on B2, B1 on A1, B2 on A2 | A1 0.1, A2 0.7, B1 0.9, B2 0.2, C1 0.3 | 2.5140 | 257.6 | 225.9 |
| 6 | A1 on B1, A2 on B2, B1 on A2, B2 on A1 | A1 0.7, A2 0.1, B1 0.9, B2 0.2, C1 0.3 | 2.5140 | 257.6 | 225.9 |
| 7 | A1 on B2, A2 on B1, B1 on A1, B2 on A2 | A1 0.1, A2 0.7, B1 0.2, B2 0.9, C1 0.3 | 2.5140 | 257.6 | 225.9 |
| 8 | A1 on B2, A2 on B1, B1 on A2, B2 on A1 | A1 0.7, A2 0.1, B1 0.2, B2 0.9, C1 0.3 | 2.5140 | 257.6 | 225.9 |

The mission favours as drawn. Against A1 on B2, A2 on B1, B1 on A2, B2 on A1 it saves 0.1500 of the sum of PD (6.0 %), 5.0 mV of the largest shift and 1.9 mV of the mean.

Aged cell_rise of the best and the worst order, each characterised on the shipped grid of the kit's plain netlist, whatever netlist the mission's library is built on:

| Arc | Slew (ns) | Load (pF) | cell_rise, as drawn (ns) | cell_rise, A1 on B2, A2 on B1, B1 on A2, B2 on A1 (ns) | Worst over best |
|---|---|---|---|---|---|
| A1 to Y negative_unate | 0.01 | 0.0005 | 0.19028 | 0.19087 | +0.31 % |
| A1 to Y negative_unate | 0.122474 | 0.00524126 | 0.41339 | 0.41540 | +0.49 % |
| A1 to Y negative_unate | 1.5 | 0.0549416 | 2.79955 | 2.87244 | +2.60 % |
| A2 to Y negative_unate | 0.01 | 0.0005 | 0.23921 | 0.23589 | -1.39 % |
| A2 to Y negative_unate | 0.122474 | 0.00524126 | 0.47578 | 0.46985 | -1.25 % |
| A2 to Y negative_unate | 1.5 | 0.0549416 | 3.00115 | 3.01254 | +0.38 % |
| B1 to Y negative_unate | 0.01 | 0.0005 | 0.18257 | 0.18305 | +0.26 % |
| B1 to Y negative_unate | 0.122474 | 0.00524126 | 0.41523 | 0.41611 | +0.21 % |
| B1 to Y negative_unate | 1.5 | 0.0549416 | 3.01028 | 3.01582 | +0.18 % |
| B2 to Y negative_unate | 0.01 | 0.0005 | 0.21743 | 0.21379 | -1.67 % |
| B2 to Y negative_unate | 0.122474 | 0.00524126 | 0.44624 | 0.43781 | -1.89 % |
| B2 to Y negative_unate | 1.5 | 0.0549416 | 2.94791 | 2.87890 | -2.34 % |
| C1 to Y negative_unate | 0.01 | 0.0005 | 0.17351 | 0.17059 | -1.68 % |
| C1 to Y negative_unate | 0.122474 | 0.00524126 | 0.39738 | 0.39191 | -1.38 % |
| C1 to Y negative_unate | 1.5 | 0.0549416 | 2.93388 | 2.93920 | +0.18 % |

### nand4b_4 at nbti_10y_sine25C125C_skew

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A_N 0.8, B 0.1, C 0.6, D 0.3 | 11.4000 | 257.6 | 242.9 |
| 2 | C on D, D on C | A_N 0.8, B 0.1, C 0.3, D 0.6 | 11.4000 | 257.6 | 242.9 |
| 3 | B on C, C on B | A_N 0.8, B 0.6, C 0.1, D 0.3 | 11.4000 | 257.6 | 242.9 |
| 4 | B on C, C on D, D on B | A_N 0.8, B 0.3, C 0.1, D 0.6 | 11.4000 | 257.6 | 242.9 |
| 5 | B on D, C on B, D on C | A_N 0.8, B 0.6, C 0.3, D 0.1 | 11.4000 | 257.6 | 242.9 |
| 6 | B on D, D on B | A_N 0.8, B 0.3, C 0.6, D 0.1 | 11.4000 | 257.6 | 242.9 |

Every order stresses the cell alike under this mission, so none is favoured.

### mux2i_2 at nbti_10y_sine25C125C_skew

One order only, as drawn: sum of PD 2.8000, largest shift 257.6 mV.

### fa_1 at nbti_10y_sine25C125C_skew

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | A on CIN, CIN on A | A 0.8, B 0.6, CIN 0.1 | 4.5396 | 257.6 | 210.0 |
| 2 | A on CIN, B on A, CIN on B | A 0.6, B 0.8, CIN 0.1 | 4.9396 | 257.6 | 213.5 |
| 3 | A on B, B on CIN, CIN on A | A 0.8, B 0.1, CIN 0.6 | 5.2396 | 257.6 | 215.9 |
| 4 | A on B, B on A | A 0.6, B 0.1, CIN 0.8 | 6.0196 | 257.6 | 222.9 |
| 5 | B on CIN, CIN on B | A 0.1, B 0.8, CIN 0.6 | 6.6396 | 257.6 | 224.1 |
| 6 | as drawn | A 0.1, B 0.6, CIN 0.8 | 7.0196 | 257.6 | 227.6 |

The mission favours A on CIN, CIN on A. Against as drawn it saves 2.4800 of the sum of PD (35.3 %), 0.0 mV of the largest shift and 17.5 mV of the mean.

### xor3_1 at nbti_10y_sine25C125C_skew

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | A on B, B on C, C on A | A 0.5, B 0.9, C 0.9 | 3.2000 | 233.6 | 202.2 |
| 2 | A on C, C on A | A 0.5, B 0.9, C 0.9 | 3.2000 | 233.6 | 202.2 |
| 3 | as drawn | A 0.9, B 0.9, C 0.5 | 3.6000 | 257.6 | 200.9 |
| 4 | B on C, C on B | A 0.9, B 0.5, C 0.9 | 3.6000 | 257.6 | 204.4 |
| 5 | A on B, B on A | A 0.9, B 0.9, C 0.5 | 3.6000 | 257.6 | 200.9 |
| 6 | A on C, B on A, C on B | A 0.9, B 0.5, C 0.9 | 3.6000 | 257.6 | 204.4 |

The mission favours A on B, B on C, C on A. Against A on C, B on A, C on B it saves 0.4000 of the sum of PD (11.1 %), 24.0 mV of the largest shift and 2.2 mV of the mean.

### buf_1 at nbti_10y_sine25C125C_skew

One order only, as drawn: sum of PD 1.0000, largest shift 233.6 mV.

### nand2_1 at nbti_10y_sine25C125C_skew

| Rank | Order | Probabilities on the pins | Sum of PD | Largest shift (mV) | Mean shift (mV) |
|---|---|---|---|---|---|
| 1 | as drawn | A 0.5, B 0.5 | 1.0000 | 233.6 | 233.6 |
| 2 | A on B, B on A | A 0.5, B 0.5 | 1.0000 | 233.6 | 233.6 |

Every order stresses the cell alike under this mission, so none is favoured.

