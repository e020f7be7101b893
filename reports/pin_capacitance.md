# Input capacitance per edge

Every input's rise_capacitance and fall_capacitance is the greatest, over the side states of every timing group the pin is related to, of one figure measured on decks/capacitance.sp, and capacitance is the mean of the two. The figure is chosen on the timed paths, whole paths of real cells timed by OpenSTA on the written library against ngspice of the same design. Each candidate was built into a library of its own at tt_025C_1v80 and timed there, on the paths of the timed-path check and on the stage bench (tests/cases/stages/stages.toml), real drivers into real receiver pins.

Made by make capacitance-study from the sources of commit 81ede85, on the timed paths and stage benches of the build that make or make test wrote before it, and on signoff's report build/signoff/duty_corner/report.json. That build was make on the sources of commit ccee002, every mission, and signoff ran its arcs check (signoff run signoff/duty_corner.toml --only arcs) on its fresh corner.

The definition in decks/capacitance.toml is the charge between the slew thresholds, at 0.05 ns and 0.005 pF.

## Candidates

A path error is OpenSTA's delay against the slowest sensitising vector in ngspice, in % of ngspice's. Stage errors are OpenSTA against the slowest driver state in ngspice, over every stage, both driver edges and every slew of the bench, as sizes, and the stage error is the larger of the worst delay and the worst slew error. The floor is signoff's own charge over the swing, the greatest over its states, divided by 1.35; the margin is the least ratio of a candidate's rise or fall figure to it over every pin of the cells. A candidate qualifies when it is at or above the floor on every pin and every timed path lies within 10 %, the specification's bound on a whole path. Of those, the one whose worst path error is least in size is chosen, ties going to the smaller stage error.

| Candidate | Definition | Worst path error (%) | Path | Paths past the bound | Stage error (%) | Worst delay error (%) | Mean delay error (%) | Worst slew error (%) | Least margin over the floor | Where | Chosen |
|---|---|---|---|---|---|---|---|---|---|---|---|
| swing | charge over the swing, at the first index slew and load | +13.94 | nand_clkinv start rise y rise | 1 of 16 | 30.34 | 30.34 | 6.51 | 15.18 | 1.326 | nand4b_4 D fall |  |
| delay_0.02 | charge up to the delay threshold, at 0.02 ns and 0.005 pF | -11.14 | buf_clkinv start rise y fall | 3 of 16 | 36.94 | 15.11 | 3.65 | 36.94 | 0.930 | clkinv_8 A fall |  |
| delay_0.05 | charge up to the delay threshold, at 0.05 ns and 0.005 pF | -8.44 | chain start rise cout rise | 0 of 16 | 35.56 | 10.98 | 2.37 | 35.56 | 0.953 | clkinv_8 A fall |  |
| delay_0.1 | charge up to the delay threshold, at 0.1 ns and 0.005 pF | -7.31 | chain start rise cout rise | 0 of 16 | 34.85 | 8.38 | 1.66 | 34.85 | 0.965 | clkinv_8 A fall |  |
| delay_0.2 | charge up to the delay threshold, at 0.2 ns and 0.005 pF | -6.43 | nand_clkinv start rise y rise | 0 of 16 | 34.32 | 6.21 | 1.18 | 34.32 | 0.974 | clkinv_8 A fall |  |
| slew_0.02 | charge between the slew thresholds, at 0.02 ns and 0.005 pF | -9.01 | buf_clkinv start rise y fall | 0 of 16 | 27.03 | 12.82 | 3.85 | 27.03 | 1.074 | mux2i_2 A1 fall |  |
| slew_0.05 | charge between the slew thresholds, at 0.05 ns and 0.005 pF | -5.08 | chain start fall cout rise | 0 of 16 | 22.98 | 15.34 | 3.73 | 22.98 | 1.085 | mux2i_2 A1 fall | yes |
| slew_0.1 | charge between the slew thresholds, at 0.1 ns and 0.005 pF | +8.90 | nand_clkinv start rise y rise | 0 of 16 | 22.75 | 22.75 | 4.33 | 18.42 | 1.097 | mux2i_2 A1 fall |  |
| slew_0.2 | charge between the slew thresholds, at 0.2 ns and 0.005 pF | +16.60 | nand_clkinv start rise y rise | 2 of 16 | 34.35 | 34.35 | 7.20 | 13.46 | 1.110 | a221oi_1 C1 fall |  |

slew_0.05 is chosen, its worst path -5.08 %. Not chosen: swing (1 path past 10 %); delay_0.02 (below the floor on clkinv_8 A fall, 3 paths past 10 %); delay_0.05 (below the floor on clkinv_8 A fall); delay_0.1 (below the floor on clkinv_8 A fall); delay_0.2 (below the floor on clkinv_8 A fall); slew_0.02 (worst path -9.01 %); slew_0.1 (worst path +8.90 %); slew_0.2 (2 paths past 10 %).

Path errors in % per candidate:

| Design | Path | swing | delay_0.02 | delay_0.05 | delay_0.1 | delay_0.2 | slew_0.02 | slew_0.05 | slew_0.1 | slew_0.2 |
|---|---|---|---|---|---|---|---|---|---|---|
| chain | start rise cout rise | -0.67 | -10.22 | -8.44 | -7.31 | -6.32 | -7.31 | -4.97 | -1.74 | +1.70 |
| chain | start rise cout fall | +0.14 | -8.05 | -6.54 | -5.62 | -4.78 | -5.63 | -3.58 | -0.83 | +2.05 |
| chain | start fall cout rise | -0.27 | -8.86 | -7.57 | -6.68 | -5.84 | -7.09 | -5.08 | -2.80 | -0.05 |
| chain | start fall cout fall | +0.41 | -6.48 | -5.45 | -4.76 | -4.10 | -5.12 | -3.50 | -1.69 | +0.44 |
| carry | cin rise cout rise | -1.74 | -3.40 | -3.11 | -2.91 | -2.68 | -3.20 | -2.97 | -2.58 | -1.97 |
| carry | cin fall cout fall | +1.27 | +0.56 | +0.64 | +0.70 | +0.73 | +0.63 | +0.65 | +0.68 | +0.71 |
| nand_clkinv | start rise y rise | +13.94 | -8.79 | -7.55 | -6.91 | -6.43 | +0.17 | +3.86 | +8.90 | +16.60 |
| nand_clkinv | start fall y fall | -1.32 | -10.03 | -6.34 | -4.01 | -2.07 | -7.97 | -3.98 | +1.61 | +5.85 |
| buf_clkinv | start rise y fall | -2.30 | -11.14 | -7.34 | -4.99 | -3.06 | -9.01 | -4.96 | +0.64 | +4.91 |
| buf_clkinv | start fall y rise | +9.12 | -6.69 | -5.82 | -5.37 | -5.04 | -0.41 | +2.17 | +5.66 | +10.96 |
| alu4 | worst cout | +1.16 | +0.48 | +0.56 | +0.61 | +0.64 | +0.54 | +0.57 | +0.59 | +0.62 |
| alu4 | worst y[0] | -0.92 | -3.86 | -2.72 | -2.02 | -1.42 | -3.20 | -1.99 | -0.28 | +1.02 |
| alu4 | worst y[1] | -0.37 | -2.73 | -1.90 | -1.38 | -0.95 | -2.23 | -1.37 | -0.17 | +0.79 |
| alu4 | worst y[2] | -0.05 | -2.09 | -1.42 | -1.00 | -0.66 | -1.68 | -1.01 | -0.08 | +0.67 |
| alu4 | worst y[3] | +0.43 | -1.42 | -0.85 | -0.49 | -0.20 | -1.06 | -0.51 | +0.26 | +0.86 |
| alu4 | worst zero | +1.23 | -1.30 | -1.01 | -0.77 | -0.48 | -1.02 | -0.76 | -0.34 | +0.37 |

## Stage errors of each candidate

Delay and slew errors in % per stage and driver input edge, each the one of largest size over the bench's slews, as delay / slew.

| Stage | Driver input | swing | delay_0.02 | delay_0.05 | delay_0.1 | delay_0.2 | slew_0.02 | slew_0.05 | slew_0.1 | slew_0.2 |
|---|---|---|---|---|---|---|---|---|---|---|
| 1: nand2_1 A to clkinv_8 A, load 0 pF | rise | +30.3 / -15.2 | -3.3 / -36.9 | -1.6 / -35.6 | -0.9 / -34.8 | -0.5 / -34.3 | +9.9 / -27.0 | +15.3 / -23.0 | +22.8 / -18.4 | +34.4 / -13.5 |
| 1: nand2_1 A to clkinv_8 A, load 0 pF | fall | -0.4 / -8.8 | -12.4 / -20.9 | -7.3 / -15.7 | -4.1 / -12.5 | -1.5 / -9.8 | -9.6 / -18.0 | -4.1 / -12.5 | +3.6 / -4.7 | +9.4 / +1.2 |
| 2: buf_1 A to clkinv_8 A, load 0 pF | rise | -1.5 / -8.4 | -12.4 / -20.8 | -7.7 / -15.6 | -4.7 / -12.2 | -2.4 / -9.5 | -9.8 / -17.9 | -4.7 / -12.2 | +2.4 / -4.2 | +7.9 / +1.9 |
| 2: buf_1 A to clkinv_8 A, load 0 pF | fall | +18.0 / -11.3 | -2.6 / -35.5 | -2.0 / -34.2 | -1.7 / -33.5 | -1.5 / -32.9 | +5.9 / -25.7 | +9.1 / -22.0 | +13.6 / -16.8 | +20.4 / -8.4 |
| 3: a221oi_1 A1 to clkinv_8 A, load 0 pF | rise | +24.4 / -13.3 | -3.3 / -32.2 | -1.7 / -31.0 | -0.9 / -30.4 | -0.6 / -29.9 | +7.7 / -23.7 | +12.2 / -20.3 | +18.2 / -16.6 | +27.7 / -11.5 |
| 3: a221oi_1 A1 to clkinv_8 A, load 0 pF | fall | -5.4 / -6.5 | -15.1 / -17.6 | -11.0 / -12.9 | -8.4 / -10.0 | -6.2 / -7.5 | -12.8 / -15.0 | -8.3 / -9.9 | -2.1 / -2.8 | +2.7 / +2.7 |
| 4: nand2_1 A to clkinv_8 A, load 0.01 pF | rise | +20.0 / -10.6 | -2.5 / -26.8 | -1.3 / -25.8 | -0.8 / -25.3 | -0.6 / -24.9 | +6.4 / -19.6 | +10.0 / -16.6 | +14.9 / -13.5 | +22.7 / -9.0 |
| 4: nand2_1 A to clkinv_8 A, load 0.01 pF | fall | -1.3 / -6.0 | -9.8 / -14.7 | -6.2 / -11.0 | -3.9 / -8.7 | -2.0 / -6.7 | -7.8 / -12.7 | -3.9 / -8.6 | +1.6 / -3.0 | +5.8 / +2.1 |
| 5: nand2_1 A to fa_1 A, load 0 pF | rise | +8.5 / +8.0 | -1.2 / -3.4 | -0.6 / -2.6 | +0.5 / -2.4 | +0.8 / -2.2 | +1.2 / -2.0 | +2.1 / -1.5 | +2.8 / -1.1 | +3.3 / +1.5 |
| 5: nand2_1 A to fa_1 A, load 0 pF | fall | +7.8 / +3.8 | -2.0 / -7.7 | -1.4 / -6.3 | -0.9 / -5.2 | +1.2 / -4.8 | +1.3 / -4.8 | +2.6 / -4.1 | +3.9 / -3.3 | +6.5 / +2.2 |
| 6: buf_1 A to fa_1 CIN, load 0 pF | rise | +4.8 / +2.8 | +1.1 / -3.5 | +1.8 / -2.4 | +2.2 / -1.6 | +2.7 / -0.8 | +1.6 / -2.7 | +2.1 / -1.8 | +2.9 / -0.5 | +4.3 / +2.0 |
| 6: buf_1 A to fa_1 CIN, load 0 pF | fall | +2.6 / +4.6 | -1.6 / -0.9 | -1.4 / -0.5 | -1.4 / +0.6 | -1.3 / +0.9 | -1.5 / -0.5 | -1.4 / -0.4 | -1.4 / +0.5 | -1.4 / +0.7 |
| 7: buf_1 A to mux2i_2 A0, load 0 pF | rise | +5.6 / +8.4 | -1.9 / -4.0 | -0.8 / -1.7 | +0.8 / -0.2 | +1.8 / +1.7 | -1.7 / -3.7 | -1.0 / -2.0 | +1.4 / +1.0 | +4.2 / +5.8 |
| 7: buf_1 A to mux2i_2 A0, load 0 pF | fall | +5.2 / +12.5 | -2.1 / -3.8 | -1.9 / -2.5 | -1.8 / -1.9 | -1.7 / -1.5 | -1.7 / -1.2 | -1.6 / -0.8 | -1.5 / -0.5 | -1.3 / +1.4 |
| 8: a221oi_1 A1 to mux2i_2 S, load 0 pF | rise | +10.6 / +5.6 | -0.9 / -6.3 | -0.6 / -5.8 | -0.5 / -5.6 | -0.4 / -5.4 | +2.5 / -3.4 | +3.4 / -2.9 | +4.4 / -2.3 | +5.7 / -1.6 |
| 8: a221oi_1 A1 to mux2i_2 S, load 0 pF | fall | +1.2 / -6.1 | -4.4 / -13.0 | -3.4 / -11.8 | -2.5 / -10.8 | -1.4 / -9.4 | -2.7 / -11.0 | -1.1 / -8.9 | +0.5 / -7.0 | +3.0 / -3.9 |
| 9: a221oi_1 A1 to fa_1 B, load 0 pF | rise | +1.6 / +1.5 | -0.9 / -1.4 | -0.6 / -1.0 | -0.4 / -0.8 | -0.3 / -0.7 | -0.2 / -0.6 | +0.3 / -0.5 | +0.5 / +0.4 | +0.8 / +0.7 |
| 9: a221oi_1 A1 to fa_1 B, load 0 pF | fall | +2.3 / -1.8 | -0.3 / -5.0 | +0.7 / -3.9 | +1.2 / -3.3 | +1.7 / -2.6 | +1.2 / -3.2 | +1.9 / -2.3 | +2.5 / -1.5 | +3.4 / +0.4 |

## Each candidate's figures

Rise / fall in fF at tt_025C_1v80, each the greatest over the pin's side states, and in brackets the lesser of the two over signoff's floor.

| Cell | Pin | Floor | swing | delay_0.02 | delay_0.05 | delay_0.1 | delay_0.2 | slew_0.02 | slew_0.05 | slew_0.1 | slew_0.2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | A | 16.407 | 22.15 / 22.14 (1.349) | 18.98 / 15.27 (0.930) | 20.32 / 15.64 (0.953) | 21.17 / 15.84 (0.965) | 21.88 / 15.98 (0.974) | 19.72 / 17.97 (1.095) | 21.18 / 19.07 (1.162) | 23.22 / 20.59 (1.255) | 24.77 / 22.96 (1.399) |
| a221oi_1 | A1 | 1.870 | 2.50 / 2.52 (1.339) | 2.24 / 1.97 (1.052) | 2.26 / 1.99 (1.063) | 2.27 / 2.00 (1.070) | 2.29 / 2.01 (1.076) | 2.11 / 2.14 (1.131) | 2.13 / 2.16 (1.139) | 2.16 / 2.18 (1.158) | 2.24 / 2.21 (1.182) |
| a221oi_1 | A2 | 1.799 | 2.43 / 2.42 (1.347) | 2.18 / 1.94 (1.081) | 2.22 / 1.96 (1.089) | 2.26 / 1.96 (1.092) | 2.31 / 1.97 (1.095) | 2.26 / 2.08 (1.159) | 2.30 / 2.10 (1.169) | 2.33 / 2.12 (1.182) | 2.38 / 2.15 (1.197) |
| a221oi_1 | B1 | 1.893 | 2.54 / 2.56 (1.342) | 2.18 / 1.95 (1.032) | 2.23 / 1.98 (1.049) | 2.26 / 2.00 (1.059) | 2.29 / 2.02 (1.066) | 2.15 / 2.08 (1.100) | 2.17 / 2.10 (1.110) | 2.22 / 2.12 (1.122) | 2.31 / 2.16 (1.140) |
| a221oi_1 | B2 | 1.824 | 2.46 / 2.46 (1.346) | 2.14 / 1.96 (1.073) | 2.22 / 1.98 (1.084) | 2.27 / 1.99 (1.089) | 2.34 / 2.00 (1.093) | 2.32 / 2.05 (1.124) | 2.37 / 2.07 (1.134) | 2.39 / 2.09 (1.147) | 2.45 / 2.13 (1.166) |
| a221oi_1 | C1 | 1.839 | 2.48 / 2.48 (1.351) | 2.14 / 1.93 (1.051) | 2.18 / 1.95 (1.060) | 2.21 / 1.96 (1.067) | 2.26 / 1.97 (1.072) | 2.18 / 2.01 (1.091) | 2.24 / 2.01 (1.094) | 2.33 / 2.02 (1.098) | 2.50 / 2.04 (1.110) |
| nand4b_4 | A_N | 1.873 | 2.53 / 2.53 (1.351) | 2.18 / 1.94 (1.033) | 2.21 / 1.95 (1.041) | 2.23 / 1.96 (1.047) | 2.27 / 1.97 (1.052) | 2.16 / 2.07 (1.107) | 2.22 / 2.10 (1.119) | 2.33 / 2.12 (1.134) | 2.49 / 2.18 (1.162) |
| nand4b_4 | B | 6.943 | 9.37 / 9.27 (1.335) | 8.11 / 7.13 (1.027) | 8.29 / 7.30 (1.051) | 8.45 / 7.41 (1.068) | 8.65 / 7.51 (1.081) | 7.93 / 8.01 (1.142) | 8.29 / 8.16 (1.176) | 8.49 / 8.33 (1.200) | 8.77 / 8.62 (1.242) |
| nand4b_4 | C | 7.037 | 9.50 / 9.36 (1.329) | 8.15 / 7.31 (1.039) | 8.33 / 7.45 (1.058) | 8.52 / 7.52 (1.069) | 8.77 / 7.58 (1.077) | 8.21 / 8.08 (1.148) | 8.60 / 8.16 (1.160) | 8.86 / 8.29 (1.178) | 9.26 / 8.54 (1.213) |
| nand4b_4 | D | 6.978 | 9.42 / 9.25 (1.326) | 8.24 / 7.45 (1.068) | 8.41 / 7.52 (1.078) | 8.60 / 7.55 (1.082) | 8.85 / 7.58 (1.087) | 8.66 / 8.00 (1.147) | 9.00 / 8.07 (1.157) | 9.23 / 8.18 (1.172) | 9.62 / 8.38 (1.201) |
| mux2i_2 | A0 | 3.574 | 4.82 / 4.82 (1.348) | 4.14 / 3.71 (1.039) | 4.26 / 3.80 (1.063) | 4.35 / 3.85 (1.078) | 4.45 / 3.89 (1.088) | 4.15 / 3.92 (1.096) | 4.25 / 3.95 (1.106) | 4.41 / 3.98 (1.115) | 4.68 / 4.06 (1.135) |
| mux2i_2 | A1 | 3.506 | 4.73 / 4.74 (1.350) | 3.98 / 3.56 (1.016) | 4.11 / 3.65 (1.040) | 4.19 / 3.70 (1.055) | 4.29 / 3.73 (1.065) | 4.02 / 3.77 (1.074) | 4.12 / 3.80 (1.085) | 4.30 / 3.85 (1.097) | 4.62 / 3.93 (1.122) |
| mux2i_2 | S | 5.153 | 6.96 / 6.93 (1.344) | 6.10 / 5.46 (1.059) | 6.26 / 5.51 (1.070) | 6.38 / 5.55 (1.076) | 6.55 / 5.57 (1.080) | 6.36 / 5.90 (1.145) | 6.60 / 6.01 (1.166) | 6.84 / 6.14 (1.192) | 7.23 / 6.31 (1.224) |
| fa_1 | A | 5.624 | 7.61 / 7.55 (1.343) | 6.58 / 6.55 (1.165) | 6.71 / 6.63 (1.178) | 6.81 / 6.67 (1.186) | 6.90 / 6.71 (1.193) | 6.91 / 6.75 (1.200) | 7.04 / 6.84 (1.216) | 7.19 / 6.92 (1.230) | 7.47 / 6.98 (1.242) |
| fa_1 | B | 4.771 | 6.47 / 6.45 (1.353) | 6.11 / 6.12 (1.280) | 6.22 / 6.19 (1.297) | 6.30 / 6.23 (1.305) | 6.37 / 6.25 (1.310) | 6.30 / 6.26 (1.313) | 6.41 / 6.29 (1.318) | 6.50 / 6.31 (1.323) | 6.62 / 6.35 (1.331) |
| fa_1 | CIN | 3.745 | 5.06 / 5.06 (1.351) | 4.68 / 4.68 (1.250) | 4.75 / 4.73 (1.262) | 4.80 / 4.76 (1.270) | 4.85 / 4.78 (1.275) | 4.73 / 4.72 (1.260) | 4.78 / 4.73 (1.264) | 4.87 / 4.74 (1.267) | 5.01 / 4.76 (1.271) |
| xor3_1 | A | 1.908 | 2.58 / 2.57 (1.349) | 2.19 / 1.96 (1.026) | 2.24 / 1.98 (1.035) | 2.27 / 1.99 (1.041) | 2.31 / 1.99 (1.044) | 2.20 / 2.11 (1.104) | 2.27 / 2.13 (1.116) | 2.37 / 2.16 (1.130) | 2.56 / 2.21 (1.157) |
| xor3_1 | B | 4.407 | 5.95 / 5.95 (1.350) | 5.35 / 5.06 (1.148) | 5.52 / 5.17 (1.172) | 5.65 / 5.23 (1.188) | 5.80 / 5.28 (1.199) | 5.65 / 5.47 (1.242) | 5.90 / 5.60 (1.270) | 6.24 / 5.70 (1.293) | 6.74 / 5.86 (1.331) |
| xor3_1 | C | 2.113 | 4.24 / 4.22 (1.996) | 3.32 / 3.12 (1.478) | 3.43 / 3.20 (1.512) | 3.54 / 3.24 (1.535) | 3.66 / 3.28 (1.553) | 3.51 / 3.34 (1.580) | 3.73 / 3.43 (1.623) | 4.06 / 3.53 (1.668) | 4.48 / 3.70 (1.748) |
| buf_1 | A | 1.655 | 2.23 / 2.23 (1.350) | 1.78 / 1.65 (1.000) | 1.84 / 1.69 (1.020) | 1.90 / 1.70 (1.030) | 1.97 / 1.72 (1.037) | 1.89 / 1.78 (1.076) | 2.04 / 1.83 (1.108) | 2.25 / 1.90 (1.149) | 2.52 / 2.02 (1.222) |
| nand2_1 | A | 1.839 | 2.48 / 2.48 (1.350) | 2.16 / 1.91 (1.036) | 2.19 / 1.94 (1.053) | 2.22 / 1.96 (1.063) | 2.26 / 1.97 (1.072) | 2.06 / 2.09 (1.121) | 2.11 / 2.12 (1.145) | 2.18 / 2.15 (1.170) | 2.33 / 2.21 (1.203) |
| nand2_1 | B | 1.798 | 2.43 / 2.40 (1.334) | 2.19 / 1.96 (1.093) | 2.23 / 1.98 (1.101) | 2.27 / 1.99 (1.105) | 2.33 / 1.99 (1.109) | 2.27 / 2.10 (1.169) | 2.33 / 2.12 (1.179) | 2.37 / 2.14 (1.193) | 2.44 / 2.19 (1.218) |

## The chosen figures against the floor and the kit

Each pin at tt_025C_1v80, in fF.

| Cell | Pin | Floor | Rise | Fall | Capacitance | Kit rise | Kit fall | Rise against kit (%) | Fall against kit (%) | Swing rise | Swing fall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | A | 16.407 | 21.180 | 19.073 | 20.126 | 21.581 | 18.840 | -1.9 | +1.2 | 22.149 | 22.136 |
| a221oi_1 | A1 | 1.870 | 2.129 | 2.156 | 2.142 | 2.391 | 2.230 | -11.0 | -3.3 | 2.503 | 2.524 |
| a221oi_1 | A2 | 1.799 | 2.305 | 2.102 | 2.204 | 2.424 | 2.183 | -4.9 | -3.7 | 2.427 | 2.422 |
| a221oi_1 | B1 | 1.893 | 2.173 | 2.101 | 2.137 | 2.446 | 2.203 | -11.2 | -4.6 | 2.539 | 2.556 |
| a221oi_1 | B2 | 1.824 | 2.369 | 2.069 | 2.219 | 2.506 | 2.181 | -5.5 | -5.1 | 2.462 | 2.456 |
| a221oi_1 | C1 | 1.839 | 2.241 | 2.012 | 2.126 | 2.421 | 2.077 | -7.4 | -3.1 | 2.484 | 2.484 |
| nand4b_4 | A_N | 1.873 | 2.222 | 2.097 | 2.160 | 2.480 | 2.269 | -10.4 | -7.6 | 2.530 | 2.530 |
| nand4b_4 | B | 6.943 | 8.290 | 8.163 | 8.226 | 8.736 | 8.273 | -5.1 | -1.3 | 9.374 | 9.270 |
| nand4b_4 | C | 7.037 | 8.605 | 8.160 | 8.382 | 8.983 | 8.281 | -4.2 | -1.5 | 9.505 | 9.355 |
| nand4b_4 | D | 6.978 | 9.002 | 8.070 | 8.536 | 9.192 | 8.277 | -2.1 | -2.5 | 9.422 | 9.253 |
| mux2i_2 | A0 | 3.574 | 4.247 | 3.952 | 4.100 | 4.567 | 4.098 | -7.0 | -3.6 | 4.825 | 4.819 |
| mux2i_2 | A1 | 3.506 | 4.119 | 3.803 | 3.961 | 4.435 | 3.937 | -7.1 | -3.4 | 4.734 | 4.735 |
| mux2i_2 | S | 5.153 | 6.604 | 6.010 | 6.307 | 6.716 | 6.107 | -1.7 | -1.6 | 6.955 | 6.927 |
| fa_1 | A | 5.624 | 7.042 | 6.841 | 6.942 | 6.896 | 6.561 | +2.1 | +4.3 | 7.613 | 7.551 |
| fa_1 | B | 4.771 | 6.408 | 6.286 | 6.347 | 6.181 | 5.872 | +3.7 | +7.1 | 6.467 | 6.453 |
| fa_1 | CIN | 3.745 | 4.782 | 4.733 | 4.758 | 4.583 | 4.463 | +4.3 | +6.0 | 5.061 | 5.064 |
| xor3_1 | A | 1.908 | 2.272 | 2.129 | 2.200 | 2.584 | 2.299 | -12.1 | -7.4 | 2.576 | 2.574 |
| xor3_1 | B | 4.407 | 5.897 | 5.597 | 5.747 | 5.435 | 5.124 | +8.5 | +9.2 | 5.950 | 5.949 |
| xor3_1 | C | 2.113 | 3.729 | 3.429 | 3.579 | 3.600 | 3.370 | +3.6 | +1.8 | 4.237 | 4.219 |
| buf_1 | A | 1.655 | 2.043 | 1.834 | 1.938 | 2.191 | 2.015 | -6.8 | -9.0 | 2.234 | 2.234 |
| nand2_1 | A | 1.839 | 2.106 | 2.118 | 2.112 | 2.375 | 2.254 | -11.3 | -6.0 | 2.483 | 2.483 |
| nand2_1 | B | 1.798 | 2.327 | 2.119 | 2.223 | 2.428 | 2.220 | -4.2 | -4.5 | 2.426 | 2.398 |

## The stage bench at every CI corner

| Corner | Points | Past the bounds | Worst delay error (%) | Worst slew error (%) |
|---|---|---|---|---|
| tt_025C_1v80 | 54 | 0 | 15.34 | 22.98 |
| nbti_10y_sine25C125C_p50 | 54 | 0 | 17.04 | 14.99 |
| ss_100C_1v60 | 24 | 0 | 13.68 | 22.32 |

Each stage's worst delay and slew error sizes in %, as delay / slew, from which its bounds in tests/cases/stages/stages.toml were set; a blank is a stage that the corner did not run.

| Stage | tt_025C_1v80 | nbti_10y_sine25C125C_p50 | ss_100C_1v60 |
|---|---|---|---|
| 1: nand2_1 A to clkinv_8 A, load 0 pF | 15.34 / 22.98 | 7.84 / 14.99 | 13.68 / 22.32 |
| 2: buf_1 A to clkinv_8 A, load 0 pF | 9.14 / 21.96 | 8.01 / 13.31 | 9.12 / 21.41 |
| 3: a221oi_1 A1 to clkinv_8 A, load 0 pF | 12.15 / 20.28 | 17.04 / 14.81 | 11.10 / 20.64 |
| 4: nand2_1 A to clkinv_8 A, load 0.01 pF | 9.98 / 16.58 | 6.46 / 13.21 | 8.03 / 14.96 |
| 5: nand2_1 A to fa_1 A, load 0 pF | 2.55 / 4.07 | 1.42 / 4.16 |  |
| 6: buf_1 A to fa_1 CIN, load 0 pF | 2.08 / 1.85 | 1.25 / 2.56 |  |
| 7: buf_1 A to mux2i_2 A0, load 0 pF | 1.57 / 2.00 | 2.75 / 4.21 |  |
| 8: a221oi_1 A1 to mux2i_2 S, load 0 pF | 3.39 / 8.95 | 2.62 / 9.11 |  |
| 9: a221oi_1 A1 to fa_1 B, load 0 pF | 1.93 / 2.28 | 0.89 / 4.20 |  |

## Timed paths before and after

Each CI corner's timed paths with the definition before the change and with the committed one; a path past 10 % is marked.

| Corner | Design | Path | Before (%) | After (%) | After against the bound |
|---|---|---|---|---|---|
| tt_025C_1v80 | chain | start rise cout rise | -0.67 | -4.97 | within |
| tt_025C_1v80 | chain | start rise cout fall | +0.14 | -3.58 | within |
| tt_025C_1v80 | chain | start fall cout rise | -0.27 | -5.08 | within |
| tt_025C_1v80 | chain | start fall cout fall | +0.41 | -3.50 | within |
| tt_025C_1v80 | carry | cin rise cout rise | -1.74 | -2.97 | within |
| tt_025C_1v80 | carry | cin fall cout fall | +1.27 | +0.65 | within |
| tt_025C_1v80 | nand_clkinv | start rise y rise | +13.94 | +3.86 | within |
| tt_025C_1v80 | nand_clkinv | start fall y fall | -1.32 | -3.98 | within |
| tt_025C_1v80 | buf_clkinv | start rise y fall | -2.30 | -4.96 | within |
| tt_025C_1v80 | buf_clkinv | start fall y rise | +9.12 | +2.17 | within |
| tt_025C_1v80 | alu4 | worst cout | +1.16 | +0.57 | within |
| tt_025C_1v80 | alu4 | worst y[0] | -0.92 | -1.99 | within |
| tt_025C_1v80 | alu4 | worst y[1] | -0.37 | -1.37 | within |
| tt_025C_1v80 | alu4 | worst y[2] | -0.05 | -1.01 | within |
| tt_025C_1v80 | alu4 | worst y[3] | +0.43 | -0.51 | within |
| tt_025C_1v80 | alu4 | worst zero | +1.23 | -0.76 | within |
| nbti_10y_sine25C125C_p50 | chain | start rise cout rise | -1.72 | -7.94 | within |
| nbti_10y_sine25C125C_p50 | chain | start rise cout fall | -0.55 | -5.58 | within |
| nbti_10y_sine25C125C_p50 | chain | start fall cout rise | -0.32 | -6.76 | within |
| nbti_10y_sine25C125C_p50 | chain | start fall cout fall | +0.48 | -4.47 | within |
| nbti_10y_sine25C125C_p50 | carry | cin rise cout rise | -1.82 | -3.24 | within |
| nbti_10y_sine25C125C_p50 | carry | cin fall cout fall | +1.32 | +0.77 | within |
| nbti_10y_sine25C125C_p50 | nand_clkinv | start rise y rise | +9.95 | -5.17 | within |
| nbti_10y_sine25C125C_p50 | nand_clkinv | start fall y fall | -1.03 | -6.11 | within |
| nbti_10y_sine25C125C_p50 | buf_clkinv | start rise y fall | -2.05 | -7.23 | within |
| nbti_10y_sine25C125C_p50 | buf_clkinv | start fall y rise | +6.61 | -3.29 | within |
| nbti_10y_sine25C125C_p50 | alu4 | worst cout | +1.46 | +0.90 | within |
| nbti_10y_sine25C125C_p50 | alu4 | worst y[0] | -0.22 | -1.99 | within |
| nbti_10y_sine25C125C_p50 | alu4 | worst y[1] | -0.17 | -1.55 | within |
| nbti_10y_sine25C125C_p50 | alu4 | worst y[2] | +0.06 | -1.17 | within |
| nbti_10y_sine25C125C_p50 | alu4 | worst y[3] | +0.62 | -0.51 | within |
| nbti_10y_sine25C125C_p50 | alu4 | worst zero | +1.32 | -0.80 | within |
| ss_100C_1v60 | nand_clkinv | start rise y rise | +14.63 | +3.35 | within |
| ss_100C_1v60 | nand_clkinv | start fall y fall | -1.76 | -4.72 | within |
| ss_100C_1v60 | buf_clkinv | start rise y fall | -2.80 | -5.82 | within |
| ss_100C_1v60 | buf_clkinv | start fall y rise | +10.00 | +1.82 | within |
