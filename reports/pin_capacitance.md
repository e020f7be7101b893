# Input capacitance per edge

Every input's rise_capacitance and fall_capacitance is the greatest, over the side states of every timing group the pin is related to, of one figure measured on decks/capacitance.sp, and capacitance is the mean of the two. The figure is chosen on the timed paths, whole paths of real cells timed by OpenSTA on the written library against ngspice of the same design. Each candidate was built into a library of its own at every mission below and timed there on the paths of the timed-path check, and at tt_025C_1v80 on the stage bench (tests/cases/stages/stages.toml), real drivers into real receiver pins. Missions: act_alu4_low4k_10y_sine25C125C, act_alu4_rand4k_10y_sine25C125C, nbti_10y_const25C_p50, nbti_10y_sine25C125C_p50, nbti_10y_sine25C125C_skew, ss_100C_1v60, tt_025C_1v80, tt_100C_1v80, whatif_pfet_50mv.

Made by make capacitance-study from the sources of commit 9088afb, on the timed paths and stage benches of the build that make wrote before it, and on signoff's report build/signoff/duty_corner/report.json. That build was make on the sources of commit a81c0a8, every mission, and signoff's report comes from make signoff on the libraries of the same sources before they were committed as 97d52c6.

The definition in decks/capacitance.toml is the charge up to the output's delay threshold, at 0.1 ns and 0.005 pF.

## Candidates

A path error is OpenSTA's delay against the slowest sensitising vector in ngspice, in % of ngspice's. Stage errors are OpenSTA against the slowest driver state in ngspice, over every stage, both driver edges and every slew of the bench, as sizes, and the stage error is the larger of the worst delay and the worst slew error. The floor is signoff's own charge over the swing, the greatest over its states, divided by 1.35; the margin is the least ratio of a candidate's rise or fall figure to it over every pin of the cells. A candidate qualifies when it is at or above the floor on every pin and every timed path lies within 10 %, the specification's bound on a whole path, at every mission. Of those, the one whose worst path error over every mission is least in size is chosen, ties going to the smaller stage error.

| Candidate | Definition | Worst path error (%) | Path | Paths past the bound | Stage error (%) | Worst delay error (%) | Mean delay error (%) | Worst slew error (%) | Least margin over the floor | Where | Chosen |
|---|---|---|---|---|---|---|---|---|---|---|---|
| swing | charge over the swing, at the first index slew and load | +14.63 | ss_100C_1v60 nand_clkinv start rise y rise | 5 of 196 | 30.34 | 30.34 | 6.51 | 15.18 | 1.326 | nand4b_4 D fall |  |
| slew_0.05 | charge between the slew thresholds, at 0.05 ns and 0.005 pF | -10.52 | nbti_10y_sine25C125C_skew clkinv_nand_nand4b start fall y rise at 0.02 ns | 8 of 196 | 22.98 | 15.34 | 3.73 | 22.98 | 1.085 | mux2i_2 A1 fall |  |
| slew_0.1 | charge between the slew thresholds, at 0.1 ns and 0.005 pF | +13.12 | tt_100C_1v80 nand_clkinv start rise y rise | 3 of 196 | 22.75 | 22.75 | 4.33 | 18.42 | 1.097 | mux2i_2 A1 fall |  |
| output_0.02 | charge up to the output's delay threshold, at 0.02 ns and 0.005 pF | -8.07 | nbti_10y_sine25C125C_skew clkinv_nand_nand4b start fall y rise at 0.02 ns | 0 of 196 | 22.49 | 16.00 | 5.34 | 22.49 | 1.120 | mux2i_2 A1 fall |  |
| output_0.05 | charge up to the output's delay threshold, at 0.05 ns and 0.005 pF | -8.06 | nbti_10y_sine25C125C_skew clkinv_nand_nand4b start fall y rise at 0.02 ns | 0 of 196 | 22.58 | 15.88 | 4.86 | 22.58 | 1.120 | mux2i_2 A1 fall |  |
| output_0.1 | charge up to the output's delay threshold, at 0.1 ns and 0.005 pF | -8.06 | nbti_10y_sine25C125C_skew clkinv_nand_nand4b start fall y rise at 0.02 ns | 0 of 196 | 22.54 | 15.94 | 4.04 | 22.54 | 1.120 | mux2i_2 A1 fall | yes |

output_0.1 is chosen, its worst path -8.056 %. Not chosen: swing (5 paths past 10 %); slew_0.05 (8 paths past 10 %); slew_0.1 (3 paths past 10 %); output_0.02 (worst path -8.072 %); output_0.05 (worst path -8.065 %).

The worst path error in % per mission and candidate:

| Mission | swing | slew_0.05 | slew_0.1 | output_0.02 | output_0.05 | output_0.1 | Worst path of the chosen |
|---|---|---|---|---|---|---|---|
| act_alu4_low4k_10y_sine25C125C | +9.42 | -10.25 | -9.90 | -7.86 | -7.85 | -7.85 | clkinv_nand_nand4b start fall y rise at 0.02 ns |
| act_alu4_rand4k_10y_sine25C125C | +9.94 | -10.25 | -9.92 | -7.86 | -7.85 | -7.84 | clkinv_nand_nand4b start fall y rise at 0.02 ns |
| nbti_10y_const25C_p50 | +11.61 | -9.36 | -8.92 | -7.91 | -7.23 | -7.23 | clkinv_nand_nand4b start fall y rise at 0.02 ns |
| nbti_10y_sine25C125C_p50 | +9.95 | -10.25 | -9.92 | -7.86 | -7.85 | -7.84 | clkinv_nand_nand4b start fall y rise at 0.02 ns |
| nbti_10y_sine25C125C_skew | +9.22 | -10.52 | -10.23 | -8.07 | -8.06 | -8.06 | clkinv_nand_nand4b start fall y rise at 0.02 ns |
| ss_100C_1v60 | +14.63 | -5.82 | +6.92 | -7.12 | -6.57 | +3.86 | nand_clkinv start rise y rise |
| tt_025C_1v80 | +13.94 | -6.59 | +8.90 | -7.50 | -5.46 | -5.40 | clkinv_nand_nand4b start fall y rise at 0.02 ns |
| tt_100C_1v80 | +14.26 | +6.78 | +13.12 | -6.83 | -4.91 | +4.65 | nand_clkinv start rise y rise |
| whatif_pfet_50mv | +13.36 | -7.50 | -6.82 | -7.72 | -5.98 | -5.99 | clkinv_nand_nand4b start fall y rise at 0.02 ns |

Each path's error in % per candidate, the one of largest size over the missions:

| Design | Path | swing | slew_0.05 | slew_0.1 | output_0.02 | output_0.05 | output_0.1 |
|---|---|---|---|---|---|---|---|
| chain | start rise cout rise | -1.79 | -8.24 | -5.34 | -5.94 | -5.42 | -4.42 |
| chain | start rise cout fall | -0.56 | -5.62 | -3.28 | -4.08 | -3.65 | -2.76 |
| chain | start fall cout rise | -0.46 | -6.92 | -5.03 | -4.77 | -4.41 | -3.73 |
| chain | start fall cout fall | +0.90 | -4.56 | -3.16 | -3.42 | -3.12 | -2.56 |
| carry | cin rise cout rise | -1.95 | -3.32 | -2.90 | -1.90 | -1.90 | -1.91 |
| carry | cin fall cout fall | +1.59 | +1.05 | +1.06 | +1.28 | +1.28 | +1.29 |
| nand_clkinv | start rise y rise | +14.63 | +6.78 | +13.12 | +4.64 | +4.37 | +4.65 |
| nand_clkinv | start fall y fall | -1.76 | -6.18 | +2.64 | -6.70 | -5.45 | -2.25 |
| buf_clkinv | start rise y fall | -2.80 | -7.23 | -3.35 | -7.91 | -6.57 | -3.28 |
| buf_clkinv | start fall y rise | +10.00 | +4.40 | +8.86 | +2.76 | +2.64 | +2.87 |
| nand_nand4b | start rise y rise | -2.97 | -8.01 | -7.77 | -5.72 | -5.71 | -5.71 |
| nand_nand4b | start fall y fall | +4.23 | -2.45 | -1.55 | -1.06 | -1.07 | -1.11 |
| nand_nand4b | start rise y rise at 0.02 ns | -4.46 | -10.44 | -10.16 | -7.73 | -7.71 | -7.71 |
| nand_nand4b | start fall y fall at 0.02 ns | +4.91 | -2.83 | -1.78 | -1.36 | -1.37 | -1.42 |
| clkinv_nand_nand4b | start rise y fall | +3.74 | -3.19 | -2.29 | -1.48 | -1.49 | -1.53 |
| clkinv_nand_nand4b | start fall y rise | -3.35 | -7.91 | -7.66 | -5.88 | -5.88 | -5.87 |
| clkinv_nand_nand4b | start rise y fall at 0.02 ns | +3.55 | -3.80 | -2.82 | -2.09 | -2.10 | -2.14 |
| clkinv_nand_nand4b | start fall y rise at 0.02 ns | -4.99 | -10.52 | -10.23 | -8.07 | -8.06 | -8.06 |
| alu4 | worst cout | +2.39 | +1.91 | +1.92 | +2.10 | +2.10 | +2.11 |
| alu4 | worst y[0] | +1.38 | -2.79 | +1.37 | -2.88 | -2.50 | -1.60 |
| alu4 | worst y[1] | +0.96 | -2.17 | -0.92 | -2.15 | -1.86 | -1.27 |
| alu4 | worst y[2] | +1.01 | -1.65 | +0.74 | -1.60 | -1.30 | -0.88 |
| alu4 | worst y[3] | +1.40 | -0.89 | +1.02 | -0.78 | -0.59 | +0.92 |
| alu4 | worst zero | +1.33 | -0.86 | -0.49 | -0.97 | -0.97 | -0.81 |

## Stage errors of each candidate

Delay and slew errors in % per stage and driver input edge, each the one of largest size over the bench's slews, as delay / slew.

| Stage | Driver input | swing | slew_0.05 | slew_0.1 | output_0.02 | output_0.05 | output_0.1 |
|---|---|---|---|---|---|---|---|
| 1: nand2_1 A to clkinv_8 A, load 0 pF | rise | +30.3 / -15.2 | +15.3 / -23.0 | +22.8 / -18.4 | +16.0 / -22.5 | +15.9 / -22.6 | +15.9 / -22.5 |
| 1: nand2_1 A to clkinv_8 A, load 0 pF | fall | -0.4 / -8.8 | -4.1 / -12.5 | +3.6 / -4.7 | -7.5 / -16.0 | -4.8 / -13.2 | -0.1 / -8.3 |
| 2: buf_1 A to clkinv_8 A, load 0 pF | rise | -1.5 / -8.4 | -4.7 / -12.2 | +2.4 / -4.2 | -7.9 / -15.8 | -5.3 / -12.9 | -1.2 / -8.0 |
| 2: buf_1 A to clkinv_8 A, load 0 pF | fall | +18.0 / -11.3 | +9.1 / -22.0 | +13.6 / -16.8 | +9.5 / -21.5 | +9.5 / -21.6 | +9.5 / -21.5 |
| 3: a221oi_1 A1 to clkinv_8 A, load 0 pF | rise | +24.4 / -13.3 | +12.2 / -20.3 | +18.2 / -16.6 | +12.7 / -19.9 | +12.6 / -19.9 | +12.6 / -19.9 |
| 3: a221oi_1 A1 to clkinv_8 A, load 0 pF | fall | -5.4 / -6.5 | -8.3 / -9.9 | -2.1 / -2.8 | -11.2 / -13.1 | -8.9 / -10.6 | -5.0 / -6.2 |
| 4: nand2_1 A to clkinv_8 A, load 0.01 pF | rise | +20.0 / -10.6 | +10.0 / -16.6 | +14.9 / -13.5 | +10.4 / -16.2 | +10.3 / -16.3 | +10.4 / -16.2 |
| 4: nand2_1 A to clkinv_8 A, load 0.01 pF | fall | -1.3 / -6.0 | -3.9 / -8.6 | +1.6 / -3.0 | -6.4 / -11.2 | -4.4 / -9.1 | -1.0 / -5.6 |
| 5: nand2_1 A to fa_1 A, load 0 pF | rise | +8.5 / +8.0 | +2.1 / -1.5 | +2.8 / -1.1 | +7.1 / +6.2 | +7.1 / +6.2 | +7.1 / +6.2 |
| 5: nand2_1 A to fa_1 A, load 0 pF | fall | +7.8 / +3.8 | +2.6 / -4.1 | +3.9 / -3.3 | +8.6 / +4.6 | +8.6 / +4.6 | +8.6 / +4.6 |
| 6: buf_1 A to fa_1 CIN, load 0 pF | rise | +4.8 / +2.8 | +2.1 / -1.8 | +2.9 / -0.5 | +4.8 / +2.8 | +4.8 / +2.8 | +4.8 / +2.7 |
| 6: buf_1 A to fa_1 CIN, load 0 pF | fall | +2.6 / +4.6 | -1.4 / -0.4 | -1.4 / +0.5 | +1.6 / +2.1 | +1.7 / +2.1 | +1.7 / +2.2 |
| 7: buf_1 A to mux2i_2 A0, load 0 pF | rise | +5.6 / +8.4 | -1.0 / -2.0 | +1.4 / +1.0 | -1.2 / -2.6 | -1.2 / -2.6 | +0.5 / -0.7 |
| 7: buf_1 A to mux2i_2 A0, load 0 pF | fall | +5.2 / +12.5 | -1.6 / -0.8 | -1.5 / -0.5 | -1.4 / +1.2 | -1.4 / +1.2 | -1.4 / +1.2 |
| 8: a221oi_1 A1 to mux2i_2 S, load 0 pF | rise | +10.6 / +5.6 | +3.4 / -2.9 | +4.4 / -2.3 | +8.4 / +3.3 | +8.4 / +3.3 | +8.3 / +3.3 |
| 8: a221oi_1 A1 to mux2i_2 S, load 0 pF | fall | +1.2 / -6.1 | -1.1 / -8.9 | +0.5 / -7.0 | -0.4 / -8.0 | -0.5 / -8.1 | -0.4 / -8.0 |
| 9: a221oi_1 A1 to fa_1 B, load 0 pF | rise | +1.6 / +1.5 | +0.3 / -0.5 | +0.5 / +0.4 | +0.8 / +0.7 | +0.9 / +0.8 | +0.9 / +0.8 |
| 9: a221oi_1 A1 to fa_1 B, load 0 pF | fall | +2.3 / -1.8 | +1.9 / -2.3 | +2.5 / -1.5 | +4.0 / +1.2 | +4.1 / +1.3 | +4.1 / +1.3 |

## Each candidate's figures

Rise / fall in fF at tt_025C_1v80, each the greatest over the pin's side states, and in brackets the lesser of the two over signoff's floor.

| Cell | Pin | Floor | swing | slew_0.05 | slew_0.1 | output_0.02 | output_0.05 | output_0.1 |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 | A | 16.407 | 22.15 / 22.14 (1.349) | 21.18 / 19.07 (1.162) | 23.22 / 20.59 (1.255) | 20.26 / 19.21 (1.171) | 21.00 / 19.18 (1.169) | 22.26 / 19.20 (1.170) |
| a221oi_1 | A1 | 1.870 | 2.50 / 2.52 (1.339) | 2.13 / 2.16 (1.139) | 2.16 / 2.18 (1.158) | 2.19 / 2.34 (1.170) | 2.19 / 2.34 (1.170) | 2.19 / 2.34 (1.170) |
| a221oi_1 | A2 | 1.799 | 2.43 / 2.42 (1.347) | 2.30 / 2.10 (1.169) | 2.33 / 2.12 (1.182) | 2.28 / 2.29 (1.270) | 2.28 / 2.29 (1.270) | 2.28 / 2.29 (1.270) |
| a221oi_1 | B1 | 1.893 | 2.54 / 2.56 (1.342) | 2.17 / 2.10 (1.110) | 2.22 / 2.12 (1.122) | 2.22 / 2.28 (1.174) | 2.22 / 2.28 (1.174) | 2.22 / 2.28 (1.174) |
| a221oi_1 | B2 | 1.824 | 2.46 / 2.46 (1.346) | 2.37 / 2.07 (1.134) | 2.39 / 2.09 (1.147) | 2.33 / 2.24 (1.226) | 2.33 / 2.24 (1.226) | 2.33 / 2.24 (1.226) |
| a221oi_1 | C1 | 1.839 | 2.48 / 2.48 (1.351) | 2.24 / 2.01 (1.094) | 2.33 / 2.02 (1.098) | 2.25 / 2.07 (1.127) | 2.25 / 2.07 (1.127) | 2.30 / 2.07 (1.127) |
| nand4b_4 | A_N | 1.873 | 2.53 / 2.53 (1.351) | 2.22 / 2.10 (1.119) | 2.33 / 2.12 (1.134) | 2.50 / 2.40 (1.284) | 2.50 / 2.40 (1.284) | 2.50 / 2.40 (1.283) |
| nand4b_4 | B | 6.943 | 9.37 / 9.27 (1.335) | 8.29 / 8.16 (1.176) | 8.49 / 8.33 (1.200) | 8.42 / 8.41 (1.212) | 8.42 / 8.41 (1.212) | 8.40 / 8.41 (1.210) |
| nand4b_4 | C | 7.037 | 9.50 / 9.36 (1.329) | 8.60 / 8.16 (1.160) | 8.86 / 8.29 (1.178) | 8.83 / 8.45 (1.201) | 8.84 / 8.45 (1.201) | 8.83 / 8.45 (1.201) |
| nand4b_4 | D | 6.978 | 9.42 / 9.25 (1.326) | 9.00 / 8.07 (1.157) | 9.23 / 8.18 (1.172) | 9.05 / 8.34 (1.196) | 9.05 / 8.34 (1.196) | 9.05 / 8.34 (1.196) |
| mux2i_2 | A0 | 3.574 | 4.82 / 4.82 (1.348) | 4.25 / 3.95 (1.106) | 4.41 / 3.98 (1.115) | 4.21 / 4.04 (1.131) | 4.21 / 4.04 (1.131) | 4.32 / 4.04 (1.131) |
| mux2i_2 | A1 | 3.506 | 4.73 / 4.74 (1.350) | 4.12 / 3.80 (1.085) | 4.30 / 3.85 (1.097) | 4.11 / 3.93 (1.120) | 4.10 / 3.93 (1.120) | 4.22 / 3.93 (1.120) |
| mux2i_2 | S | 5.153 | 6.96 / 6.93 (1.344) | 6.60 / 6.01 (1.166) | 6.84 / 6.14 (1.192) | 6.72 / 6.65 (1.290) | 6.71 / 6.64 (1.289) | 6.72 / 6.64 (1.289) |
| fa_1 | A | 5.624 | 7.61 / 7.55 (1.343) | 7.04 / 6.84 (1.216) | 7.19 / 6.92 (1.230) | 7.69 / 7.39 (1.315) | 7.69 / 7.40 (1.315) | 7.69 / 7.40 (1.316) |
| fa_1 | B | 4.771 | 6.47 / 6.45 (1.353) | 6.41 / 6.29 (1.318) | 6.50 / 6.31 (1.323) | 6.72 / 6.35 (1.332) | 6.72 / 6.36 (1.333) | 6.72 / 6.36 (1.333) |
| fa_1 | CIN | 3.745 | 5.06 / 5.06 (1.351) | 4.78 / 4.73 (1.264) | 4.87 / 4.74 (1.267) | 5.06 / 4.87 (1.300) | 5.06 / 4.87 (1.301) | 5.06 / 4.88 (1.302) |
| xor3_1 | A | 1.908 | 2.58 / 2.57 (1.349) | 2.27 / 2.13 (1.116) | 2.37 / 2.16 (1.130) | 2.58 / 2.55 (1.336) | 2.58 / 2.55 (1.336) | 2.57 / 2.55 (1.336) |
| xor3_1 | B | 4.407 | 5.95 / 5.95 (1.350) | 5.90 / 5.60 (1.270) | 6.24 / 5.70 (1.293) | 6.03 / 5.93 (1.345) | 6.03 / 5.93 (1.346) | 6.03 / 5.93 (1.346) |
| xor3_1 | C | 3.137 | 4.24 / 4.22 (1.345) | 3.73 / 3.43 (1.093) | 4.06 / 3.53 (1.124) | 4.19 / 3.95 (1.259) | 4.19 / 3.95 (1.259) | 4.19 / 3.95 (1.259) |
| buf_1 | A | 1.655 | 2.23 / 2.23 (1.350) | 2.04 / 1.83 (1.108) | 2.25 / 1.90 (1.149) | 2.23 / 2.18 (1.317) | 2.23 / 2.18 (1.317) | 2.23 / 2.18 (1.317) |
| nand2_1 | A | 1.839 | 2.48 / 2.48 (1.350) | 2.11 / 2.12 (1.145) | 2.18 / 2.15 (1.170) | 2.16 / 2.20 (1.174) | 2.16 / 2.20 (1.174) | 2.18 / 2.20 (1.184) |
| nand2_1 | B | 1.798 | 2.43 / 2.40 (1.334) | 2.33 / 2.12 (1.179) | 2.37 / 2.14 (1.193) | 2.30 / 2.19 (1.218) | 2.30 / 2.19 (1.219) | 2.30 / 2.19 (1.218) |

## The chosen figures against the floor and the kit

Each pin at tt_025C_1v80, in fF.

| Cell | Pin | Floor | Rise | Fall | Capacitance | Kit rise | Kit fall | Rise against kit (%) | Fall against kit (%) | Swing rise | Swing fall |
|---|---|---|---|---|---|---|---|---|---|---|---|
| clkinv_8 | A | 16.407 | 22.263 | 19.196 | 20.730 | 21.581 | 18.840 | +3.2 | +1.9 | 22.149 | 22.136 |
| a221oi_1 | A1 | 1.870 | 2.188 | 2.339 | 2.264 | 2.391 | 2.230 | -8.5 | +4.9 | 2.503 | 2.524 |
| a221oi_1 | A2 | 1.799 | 2.285 | 2.288 | 2.286 | 2.424 | 2.183 | -5.7 | +4.8 | 2.427 | 2.422 |
| a221oi_1 | B1 | 1.893 | 2.222 | 2.275 | 2.248 | 2.446 | 2.203 | -9.2 | +3.3 | 2.539 | 2.556 |
| a221oi_1 | B2 | 1.824 | 2.328 | 2.237 | 2.282 | 2.506 | 2.181 | -7.1 | +2.6 | 2.462 | 2.456 |
| a221oi_1 | C1 | 1.839 | 2.295 | 2.072 | 2.184 | 2.421 | 2.077 | -5.2 | -0.2 | 2.484 | 2.484 |
| nand4b_4 | A_N | 1.873 | 2.499 | 2.404 | 2.452 | 2.480 | 2.269 | +0.8 | +5.9 | 2.530 | 2.530 |
| nand4b_4 | B | 6.943 | 8.399 | 8.409 | 8.404 | 8.736 | 8.273 | -3.9 | +1.6 | 9.374 | 9.270 |
| nand4b_4 | C | 7.037 | 8.828 | 8.451 | 8.640 | 8.983 | 8.281 | -1.7 | +2.1 | 9.505 | 9.355 |
| nand4b_4 | D | 6.978 | 9.046 | 8.343 | 8.694 | 9.192 | 8.277 | -1.6 | +0.8 | 9.422 | 9.253 |
| mux2i_2 | A0 | 3.574 | 4.323 | 4.042 | 4.182 | 4.567 | 4.098 | -5.3 | -1.4 | 4.825 | 4.819 |
| mux2i_2 | A1 | 3.506 | 4.223 | 3.927 | 4.075 | 4.435 | 3.937 | -4.8 | -0.3 | 4.734 | 4.735 |
| mux2i_2 | S | 5.153 | 6.724 | 6.641 | 6.682 | 6.716 | 6.107 | +0.1 | +8.7 | 6.955 | 6.927 |
| fa_1 | A | 5.624 | 7.692 | 7.398 | 7.545 | 6.896 | 6.561 | +11.5 | +12.8 | 7.613 | 7.551 |
| fa_1 | B | 4.771 | 6.722 | 6.360 | 6.541 | 6.181 | 5.872 | +8.8 | +8.3 | 6.467 | 6.453 |
| fa_1 | CIN | 3.745 | 5.055 | 4.877 | 4.966 | 4.583 | 4.463 | +10.3 | +9.3 | 5.061 | 5.064 |
| xor3_1 | A | 1.908 | 2.574 | 2.549 | 2.562 | 2.584 | 2.299 | -0.4 | +10.9 | 2.576 | 2.574 |
| xor3_1 | B | 4.407 | 6.031 | 5.930 | 5.980 | 5.435 | 5.124 | +11.0 | +15.7 | 5.950 | 5.949 |
| xor3_1 | C | 3.137 | 4.189 | 3.951 | 4.070 | 3.600 | 3.370 | +16.4 | +17.2 | 4.237 | 4.219 |
| buf_1 | A | 1.655 | 2.232 | 2.179 | 2.206 | 2.191 | 2.015 | +1.9 | +8.1 | 2.234 | 2.234 |
| nand2_1 | A | 1.839 | 2.178 | 2.204 | 2.191 | 2.375 | 2.254 | -8.3 | -2.2 | 2.483 | 2.483 |
| nand2_1 | B | 1.798 | 2.304 | 2.190 | 2.247 | 2.428 | 2.220 | -5.1 | -1.4 | 2.426 | 2.398 |

## The stage bench at every mission

| Corner | Points | Past the bounds | Worst delay error (%) | Worst slew error (%) |
|---|---|---|---|---|
| act_alu4_low4k_10y_sine25C125C | 54 | 0 | 16.71 | 8.03 |
| act_alu4_rand4k_10y_sine25C125C | 54 | 0 | 16.83 | 8.85 |
| nbti_10y_const25C_p50 | 54 | 0 | 17.09 | 14.87 |
| nbti_10y_sine25C125C_p50 | 54 | 0 | 16.83 | 8.88 |
| nbti_10y_sine25C125C_skew | 54 | 0 | 16.64 | 8.11 |
| ss_100C_1v60 | 24 | 0 | 14.40 | 21.77 |
| tt_025C_1v80 | 54 | 0 | 15.94 | 22.54 |
| tt_100C_1v80 | 54 | 0 | 12.63 | 23.00 |
| whatif_pfet_50mv | 54 | 0 | 16.54 | 22.36 |

Each stage's worst delay and slew error sizes in %, as delay / slew, from which its bounds in tests/cases/stages/stages.toml were set; a blank is a stage that the mission did not run.

| Stage | act_alu4_low4k_10y_sine25C125C | act_alu4_rand4k_10y_sine25C125C | nbti_10y_const25C_p50 | nbti_10y_sine25C125C_p50 | nbti_10y_sine25C125C_skew | ss_100C_1v60 | tt_025C_1v80 | tt_100C_1v80 | whatif_pfet_50mv |
|---|---|---|---|---|---|---|---|---|---|
| 1: nand2_1 A to clkinv_8 A, load 0 pF | 16.71 / 8.03 | 16.83 / 8.85 | 17.09 / 14.80 | 16.83 / 8.88 | 16.64 / 8.11 | 14.40 / 21.77 | 15.94 / 22.54 | 12.63 / 22.23 | 16.54 / 22.36 |
| 2: buf_1 A to clkinv_8 A, load 0 pF | 8.34 / 7.83 | 8.40 / 7.78 | 9.03 / 7.71 | 8.40 / 7.78 | 8.30 / 7.85 | 9.59 / 20.85 | 9.49 / 21.54 | 8.41 / 23.00 | 9.52 / 18.48 |
| 3: a221oi_1 A1 to clkinv_8 A, load 0 pF | 14.83 / 7.04 | 14.19 / 8.60 | 14.20 / 14.87 | 14.18 / 8.64 | 14.15 / 6.49 | 11.71 / 20.26 | 12.64 / 19.90 | 9.34 / 19.40 | 13.36 / 19.98 |
| 4: nand2_1 A to clkinv_8 A, load 0.01 pF | 10.82 / 6.76 | 10.90 / 8.10 | 11.09 / 13.66 | 10.91 / 8.14 | 10.78 / 6.28 | 8.46 / 14.63 | 10.38 / 16.25 | 8.11 / 16.29 | 10.77 / 16.24 |
| 5: nand2_1 A to fa_1 A, load 0 pF | 8.85 / 7.68 | 8.82 / 7.68 | 8.61 / 7.28 | 8.82 / 7.72 | 8.93 / 7.83 |  | 8.56 / 6.24 | 8.60 / 5.45 | 8.52 / 6.51 |
| 6: buf_1 A to fa_1 CIN, load 0 pF | 5.04 / 3.28 | 5.01 / 3.22 | 4.93 / 3.10 | 4.97 / 3.13 | 5.00 / 3.14 |  | 4.76 / 2.75 | 4.80 / 2.62 | 4.77 / 2.97 |
| 7: buf_1 A to mux2i_2 A0, load 0 pF | 1.24 / 1.96 | 1.24 / 2.17 | 1.19 / 1.81 | 1.24 / 2.24 | 1.26 / 1.94 |  | 1.37 / 1.23 | 1.31 / 1.84 | 1.30 / 1.31 |
| 8: a221oi_1 A1 to mux2i_2 S, load 0 pF | 8.95 / 6.74 | 8.87 / 6.72 | 8.95 / 6.96 | 8.85 / 6.72 | 9.21 / 6.86 |  | 8.34 / 7.97 | 7.19 / 9.10 | 8.68 / 7.65 |
| 9: a221oi_1 A1 to fa_1 B, load 0 pF | 3.83 / 1.42 | 3.88 / 1.36 | 3.86 / 1.10 | 3.86 / 1.38 | 3.91 / 1.38 |  | 4.07 / 1.27 | 4.06 / 1.19 | 3.97 / 1.12 |

## Timed paths before and after

Each mission's timed paths with the definition before the change and with the committed one; a path past 10 % is marked.

| Corner | Design | Path | Before (%) | After (%) | After against the bound |
|---|---|---|---|---|---|
| act_alu4_low4k_10y_sine25C125C | chain | start rise cout rise | -8.18 | -4.34 | within |
| act_alu4_low4k_10y_sine25C125C | chain | start rise cout fall | -5.55 | -2.72 | within |
| act_alu4_low4k_10y_sine25C125C | chain | start fall cout rise | -6.92 | -3.71 | within |
| act_alu4_low4k_10y_sine25C125C | chain | start fall cout fall | -4.56 | -2.26 | within |
| act_alu4_low4k_10y_sine25C125C | carry | cin rise cout rise | -3.32 | -1.66 | within |
| act_alu4_low4k_10y_sine25C125C | carry | cin fall cout fall | +0.93 | +0.98 | within |
| act_alu4_low4k_10y_sine25C125C | nand_clkinv | start rise y rise | -5.98 | +0.43 | within |
| act_alu4_low4k_10y_sine25C125C | nand_clkinv | start fall y fall | -6.18 | -2.20 | within |
| act_alu4_low4k_10y_sine25C125C | buf_clkinv | start rise y fall | -7.20 | -3.14 | within |
| act_alu4_low4k_10y_sine25C125C | buf_clkinv | start fall y rise | -3.80 | +0.44 | within |
| act_alu4_low4k_10y_sine25C125C | nand_nand4b | start rise y rise | -7.68 | -5.46 | within |
| act_alu4_low4k_10y_sine25C125C | nand_nand4b | start fall y fall | -2.45 | -0.61 | within |
| act_alu4_low4k_10y_sine25C125C | nand_nand4b | start rise y rise at 0.02 ns | -10.09 | -7.44 | within |
| act_alu4_low4k_10y_sine25C125C | nand_nand4b | start fall y fall at 0.02 ns | -2.83 | -0.70 | within |
| act_alu4_low4k_10y_sine25C125C | clkinv_nand_nand4b | start rise y fall | -3.19 | -1.22 | within |
| act_alu4_low4k_10y_sine25C125C | clkinv_nand_nand4b | start fall y rise | -7.62 | -5.65 | within |
| act_alu4_low4k_10y_sine25C125C | clkinv_nand_nand4b | start rise y fall at 0.02 ns | -3.80 | -1.74 | within |
| act_alu4_low4k_10y_sine25C125C | clkinv_nand_nand4b | start fall y rise at 0.02 ns | -10.25 | -7.85 | within |
| act_alu4_low4k_10y_sine25C125C | alu4 | worst cout | +0.69 | +0.89 | within |
| act_alu4_low4k_10y_sine25C125C | alu4 | worst y[0] | -1.85 | -0.80 | within |
| act_alu4_low4k_10y_sine25C125C | alu4 | worst y[1] | -1.56 | -0.73 | within |
| act_alu4_low4k_10y_sine25C125C | alu4 | worst y[2] | -1.16 | -0.45 | within |
| act_alu4_low4k_10y_sine25C125C | alu4 | worst y[3] | -0.46 | +0.16 | within |
| act_alu4_low4k_10y_sine25C125C | alu4 | worst zero | -0.81 | -0.33 | within |
| act_alu4_rand4k_10y_sine25C125C | chain | start rise cout rise | -7.95 | -4.25 | within |
| act_alu4_rand4k_10y_sine25C125C | chain | start rise cout fall | -5.56 | -2.75 | within |
| act_alu4_rand4k_10y_sine25C125C | chain | start fall cout rise | -6.76 | -3.56 | within |
| act_alu4_rand4k_10y_sine25C125C | chain | start fall cout fall | -4.45 | -2.16 | within |
| act_alu4_rand4k_10y_sine25C125C | carry | cin rise cout rise | -3.17 | -1.51 | within |
| act_alu4_rand4k_10y_sine25C125C | carry | cin fall cout fall | +0.68 | +0.81 | within |
| act_alu4_rand4k_10y_sine25C125C | nand_clkinv | start rise y rise | -5.19 | +0.84 | within |
| act_alu4_rand4k_10y_sine25C125C | nand_clkinv | start fall y fall | -6.07 | -2.17 | within |
| act_alu4_rand4k_10y_sine25C125C | buf_clkinv | start rise y fall | -7.23 | -3.22 | within |
| act_alu4_rand4k_10y_sine25C125C | buf_clkinv | start fall y rise | -3.30 | +0.69 | within |
| act_alu4_rand4k_10y_sine25C125C | nand_nand4b | start rise y rise | -7.68 | -5.46 | within |
| act_alu4_rand4k_10y_sine25C125C | nand_nand4b | start fall y fall | -2.39 | -0.57 | within |
| act_alu4_rand4k_10y_sine25C125C | nand_nand4b | start rise y rise at 0.02 ns | -10.09 | -7.44 | within |
| act_alu4_rand4k_10y_sine25C125C | nand_nand4b | start fall y fall at 0.02 ns | -2.77 | -0.64 | within |
| act_alu4_rand4k_10y_sine25C125C | clkinv_nand_nand4b | start rise y fall | -3.09 | -1.15 | within |
| act_alu4_rand4k_10y_sine25C125C | clkinv_nand_nand4b | start fall y rise | -7.66 | -5.67 | within |
| act_alu4_rand4k_10y_sine25C125C | clkinv_nand_nand4b | start rise y fall at 0.02 ns | -3.72 | -1.70 | within |
| act_alu4_rand4k_10y_sine25C125C | clkinv_nand_nand4b | start fall y rise at 0.02 ns | -10.25 | -7.84 | within |
| act_alu4_rand4k_10y_sine25C125C | alu4 | worst cout | +0.43 | +0.62 | within |
| act_alu4_rand4k_10y_sine25C125C | alu4 | worst y[0] | -2.79 | -1.60 | within |
| act_alu4_rand4k_10y_sine25C125C | alu4 | worst y[1] | -2.17 | -1.27 | within |
| act_alu4_rand4k_10y_sine25C125C | alu4 | worst y[2] | -1.65 | -0.88 | within |
| act_alu4_rand4k_10y_sine25C125C | alu4 | worst y[3] | -0.89 | -0.22 | within |
| act_alu4_rand4k_10y_sine25C125C | alu4 | worst zero | -0.80 | -0.30 | within |
| nbti_10y_const25C_p50 | chain | start rise cout rise | -7.09 | -3.80 | within |
| nbti_10y_const25C_p50 | chain | start rise cout fall | -5.08 | -2.50 | within |
| nbti_10y_const25C_p50 | chain | start fall cout rise | -6.27 | -3.54 | within |
| nbti_10y_const25C_p50 | chain | start fall cout fall | -4.29 | -2.28 | within |
| nbti_10y_const25C_p50 | carry | cin rise cout rise | -3.21 | -1.74 | within |
| nbti_10y_const25C_p50 | carry | cin fall cout fall | +1.05 | +1.29 | within |
| nbti_10y_const25C_p50 | nand_clkinv | start rise y rise | -2.30 | +2.21 | within |
| nbti_10y_const25C_p50 | nand_clkinv | start fall y fall | -5.58 | -1.97 | within |
| nbti_10y_const25C_p50 | buf_clkinv | start rise y fall | -6.72 | -2.92 | within |
| nbti_10y_const25C_p50 | buf_clkinv | start fall y rise | -1.65 | +1.39 | within |
| nbti_10y_const25C_p50 | nand_nand4b | start rise y rise | -6.72 | -4.77 | within |
| nbti_10y_const25C_p50 | nand_nand4b | start fall y fall | -2.12 | -0.77 | within |
| nbti_10y_const25C_p50 | nand_nand4b | start rise y rise at 0.02 ns | -9.01 | -6.67 | within |
| nbti_10y_const25C_p50 | nand_nand4b | start fall y fall at 0.02 ns | -2.47 | -0.89 | within |
| nbti_10y_const25C_p50 | clkinv_nand_nand4b | start rise y fall | -2.74 | -1.28 | within |
| nbti_10y_const25C_p50 | clkinv_nand_nand4b | start fall y rise | -6.98 | -5.20 | within |
| nbti_10y_const25C_p50 | clkinv_nand_nand4b | start rise y fall at 0.02 ns | -3.37 | -1.85 | within |
| nbti_10y_const25C_p50 | clkinv_nand_nand4b | start fall y rise at 0.02 ns | -9.36 | -7.23 | within |
| nbti_10y_const25C_p50 | alu4 | worst cout | +1.00 | +1.25 | within |
| nbti_10y_const25C_p50 | alu4 | worst y[0] | -1.98 | -0.85 | within |
| nbti_10y_const25C_p50 | alu4 | worst y[1] | -1.45 | -0.60 | within |
| nbti_10y_const25C_p50 | alu4 | worst y[2] | -0.96 | -0.24 | within |
| nbti_10y_const25C_p50 | alu4 | worst y[3] | -0.41 | +0.25 | within |
| nbti_10y_const25C_p50 | alu4 | worst zero | -0.78 | -0.35 | within |
| nbti_10y_sine25C125C_p50 | chain | start rise cout rise | -7.94 | -4.25 | within |
| nbti_10y_sine25C125C_p50 | chain | start rise cout fall | -5.58 | -2.76 | within |
| nbti_10y_sine25C125C_p50 | chain | start fall cout rise | -6.76 | -3.59 | within |
| nbti_10y_sine25C125C_p50 | chain | start fall cout fall | -4.47 | -2.17 | within |
| nbti_10y_sine25C125C_p50 | carry | cin rise cout rise | -3.24 | -1.50 | within |
| nbti_10y_sine25C125C_p50 | carry | cin fall cout fall | +0.77 | +1.09 | within |
| nbti_10y_sine25C125C_p50 | nand_clkinv | start rise y rise | -5.17 | +0.85 | within |
| nbti_10y_sine25C125C_p50 | nand_clkinv | start fall y fall | -6.11 | -2.20 | within |
| nbti_10y_sine25C125C_p50 | buf_clkinv | start rise y fall | -7.23 | -3.22 | within |
| nbti_10y_sine25C125C_p50 | buf_clkinv | start fall y rise | -3.29 | +0.70 | within |
| nbti_10y_sine25C125C_p50 | nand_nand4b | start rise y rise | -7.68 | -5.46 | within |
| nbti_10y_sine25C125C_p50 | nand_nand4b | start fall y fall | -2.42 | -0.58 | within |
| nbti_10y_sine25C125C_p50 | nand_nand4b | start rise y rise at 0.02 ns | -10.09 | -7.44 | within |
| nbti_10y_sine25C125C_p50 | nand_nand4b | start fall y fall at 0.02 ns | -2.79 | -0.66 | within |
| nbti_10y_sine25C125C_p50 | clkinv_nand_nand4b | start rise y fall | -3.12 | -1.17 | within |
| nbti_10y_sine25C125C_p50 | clkinv_nand_nand4b | start fall y rise | -7.67 | -5.68 | within |
| nbti_10y_sine25C125C_p50 | clkinv_nand_nand4b | start rise y fall at 0.02 ns | -3.74 | -1.71 | within |
| nbti_10y_sine25C125C_p50 | clkinv_nand_nand4b | start fall y rise at 0.02 ns | -10.25 | -7.84 | within |
| nbti_10y_sine25C125C_p50 | alu4 | worst cout | +0.90 | +1.16 | within |
| nbti_10y_sine25C125C_p50 | alu4 | worst y[0] | -1.99 | -0.78 | within |
| nbti_10y_sine25C125C_p50 | alu4 | worst y[1] | -1.55 | -0.65 | within |
| nbti_10y_sine25C125C_p50 | alu4 | worst y[2] | -1.17 | -0.39 | within |
| nbti_10y_sine25C125C_p50 | alu4 | worst y[3] | -0.51 | +0.17 | within |
| nbti_10y_sine25C125C_p50 | alu4 | worst zero | -0.80 | -0.29 | within |
| nbti_10y_sine25C125C_skew | chain | start rise cout rise | -8.24 | -4.42 | within |
| nbti_10y_sine25C125C_skew | chain | start rise cout fall | -5.62 | -2.70 | within |
| nbti_10y_sine25C125C_skew | chain | start fall cout rise | -6.45 | -3.17 | within |
| nbti_10y_sine25C125C_skew | chain | start fall cout fall | -4.15 | -1.75 | within |
| nbti_10y_sine25C125C_skew | carry | cin rise cout rise | -3.20 | -1.46 | within |
| nbti_10y_sine25C125C_skew | carry | cin fall cout fall | +1.00 | +1.20 | within |
| nbti_10y_sine25C125C_skew | nand_clkinv | start rise y rise | -6.26 | +0.28 | within |
| nbti_10y_sine25C125C_skew | nand_clkinv | start fall y fall | -6.06 | -2.09 | within |
| nbti_10y_sine25C125C_skew | buf_clkinv | start rise y fall | -7.19 | -3.11 | within |
| nbti_10y_sine25C125C_skew | buf_clkinv | start fall y rise | -3.98 | +0.37 | within |
| nbti_10y_sine25C125C_skew | nand_nand4b | start rise y rise | -8.01 | -5.71 | within |
| nbti_10y_sine25C125C_skew | nand_nand4b | start fall y fall | -2.44 | -0.49 | within |
| nbti_10y_sine25C125C_skew | nand_nand4b | start rise y rise at 0.02 ns | -10.44 | -7.71 | within |
| nbti_10y_sine25C125C_skew | nand_nand4b | start fall y fall at 0.02 ns | -2.82 | -0.55 | within |
| nbti_10y_sine25C125C_skew | clkinv_nand_nand4b | start rise y fall | -3.16 | -1.10 | within |
| nbti_10y_sine25C125C_skew | clkinv_nand_nand4b | start fall y rise | -7.91 | -5.87 | within |
| nbti_10y_sine25C125C_skew | clkinv_nand_nand4b | start rise y fall at 0.02 ns | -3.78 | -1.62 | within |
| nbti_10y_sine25C125C_skew | clkinv_nand_nand4b | start fall y rise at 0.02 ns | -10.52 | -8.06 | within |
| nbti_10y_sine25C125C_skew | alu4 | worst cout | +1.91 | +2.11 | within |
| nbti_10y_sine25C125C_skew | alu4 | worst y[0] | -0.41 | +0.80 | within |
| nbti_10y_sine25C125C_skew | alu4 | worst y[1] | -0.48 | +0.42 | within |
| nbti_10y_sine25C125C_skew | alu4 | worst y[2] | -0.24 | +0.55 | within |
| nbti_10y_sine25C125C_skew | alu4 | worst y[3] | +0.24 | +0.92 | within |
| nbti_10y_sine25C125C_skew | alu4 | worst zero | -0.86 | -0.35 | within |
| ss_100C_1v60 | nand_clkinv | start rise y rise | +3.35 | +3.86 | within |
| ss_100C_1v60 | nand_clkinv | start fall y fall | -4.72 | -2.25 | within |
| ss_100C_1v60 | buf_clkinv | start rise y fall | -5.82 | -3.28 | within |
| ss_100C_1v60 | buf_clkinv | start fall y rise | +1.82 | +2.19 | within |
| tt_025C_1v80 | chain | start rise cout rise | -4.97 | -2.89 | within |
| tt_025C_1v80 | chain | start rise cout fall | -3.58 | -1.90 | within |
| tt_025C_1v80 | chain | start fall cout rise | -5.08 | -3.46 | within |
| tt_025C_1v80 | chain | start fall cout fall | -3.50 | -2.28 | within |
| tt_025C_1v80 | carry | cin rise cout rise | -2.97 | -1.76 | within |
| tt_025C_1v80 | carry | cin fall cout fall | +0.65 | +0.92 | within |
| tt_025C_1v80 | nand_clkinv | start rise y rise | +3.86 | +4.27 | within |
| tt_025C_1v80 | nand_clkinv | start fall y fall | -3.98 | -1.00 | within |
| tt_025C_1v80 | buf_clkinv | start rise y fall | -4.96 | -1.98 | within |
| tt_025C_1v80 | buf_clkinv | start fall y rise | +2.17 | +2.45 | within |
| tt_025C_1v80 | nand_nand4b | start rise y rise | -3.95 | -2.88 | within |
| tt_025C_1v80 | nand_nand4b | start fall y fall | -1.52 | -1.06 | within |
| tt_025C_1v80 | nand_nand4b | start rise y rise at 0.02 ns | -5.78 | -4.49 | within |
| tt_025C_1v80 | nand_nand4b | start fall y fall at 0.02 ns | -1.85 | -1.32 | within |
| tt_025C_1v80 | clkinv_nand_nand4b | start rise y fall | -1.91 | -1.38 | within |
| tt_025C_1v80 | clkinv_nand_nand4b | start fall y rise | -5.01 | -3.98 | within |
| tt_025C_1v80 | clkinv_nand_nand4b | start rise y fall at 0.02 ns | -2.56 | -2.03 | within |
| tt_025C_1v80 | clkinv_nand_nand4b | start fall y rise at 0.02 ns | -6.59 | -5.40 | within |
| tt_025C_1v80 | alu4 | worst cout | +0.57 | +0.82 | within |
| tt_025C_1v80 | alu4 | worst y[0] | -1.99 | -1.06 | within |
| tt_025C_1v80 | alu4 | worst y[1] | -1.37 | -0.61 | within |
| tt_025C_1v80 | alu4 | worst y[2] | -1.01 | -0.34 | within |
| tt_025C_1v80 | alu4 | worst y[3] | -0.51 | +0.10 | within |
| tt_025C_1v80 | alu4 | worst zero | -0.76 | -0.50 | within |
| tt_100C_1v80 | chain | start rise cout rise | -3.81 | -2.70 | within |
| tt_100C_1v80 | chain | start rise cout fall | -2.83 | -1.88 | within |
| tt_100C_1v80 | chain | start fall cout rise | -4.62 | -3.73 | within |
| tt_100C_1v80 | chain | start fall cout fall | -3.22 | -2.56 | within |
| tt_100C_1v80 | carry | cin rise cout rise | -2.83 | -1.84 | within |
| tt_100C_1v80 | carry | cin fall cout fall | +0.35 | +0.68 | within |
| tt_100C_1v80 | nand_clkinv | start rise y rise | +6.78 | +4.65 | within |
| tt_100C_1v80 | nand_clkinv | start fall y fall | -2.63 | -0.40 | within |
| tt_100C_1v80 | buf_clkinv | start rise y fall | -3.58 | -1.35 | within |
| tt_100C_1v80 | buf_clkinv | start fall y rise | +4.40 | +2.87 | within |
| tt_100C_1v80 | nand_nand4b | start rise y rise | -2.77 | -2.37 | within |
| tt_100C_1v80 | nand_nand4b | start fall y fall | -1.34 | -1.11 | within |
| tt_100C_1v80 | nand_nand4b | start rise y rise at 0.02 ns | -3.94 | -3.46 | within |
| tt_100C_1v80 | nand_nand4b | start fall y fall at 0.02 ns | -1.68 | -1.42 | within |
| tt_100C_1v80 | clkinv_nand_nand4b | start rise y fall | -1.78 | -1.53 | within |
| tt_100C_1v80 | clkinv_nand_nand4b | start fall y rise | -4.02 | -3.62 | within |
| tt_100C_1v80 | clkinv_nand_nand4b | start rise y fall at 0.02 ns | -2.42 | -2.14 | within |
| tt_100C_1v80 | clkinv_nand_nand4b | start fall y rise at 0.02 ns | -4.89 | -4.45 | within |
| tt_100C_1v80 | alu4 | worst cout | +0.28 | +0.58 | within |
| tt_100C_1v80 | alu4 | worst y[0] | -1.80 | -1.09 | within |
| tt_100C_1v80 | alu4 | worst y[1] | -1.18 | -0.57 | within |
| tt_100C_1v80 | alu4 | worst y[2] | -0.94 | -0.38 | within |
| tt_100C_1v80 | alu4 | worst y[3] | -0.55 | -0.01 | within |
| tt_100C_1v80 | alu4 | worst zero | -0.85 | -0.81 | within |
| whatif_pfet_50mv | chain | start rise cout rise | -5.61 | -3.13 | within |
| whatif_pfet_50mv | chain | start rise cout fall | -3.98 | -2.03 | within |
| whatif_pfet_50mv | chain | start fall cout rise | -5.43 | -3.45 | within |
| whatif_pfet_50mv | chain | start fall cout fall | -3.75 | -2.27 | within |
| whatif_pfet_50mv | carry | cin rise cout rise | -3.17 | -1.91 | within |
| whatif_pfet_50mv | carry | cin fall cout fall | +0.79 | +1.04 | within |
| whatif_pfet_50mv | nand_clkinv | start rise y rise | +2.02 | +3.70 | within |
| whatif_pfet_50mv | nand_clkinv | start fall y fall | -4.50 | -1.30 | within |
| whatif_pfet_50mv | buf_clkinv | start rise y fall | -5.57 | -2.34 | within |
| whatif_pfet_50mv | buf_clkinv | start fall y rise | +1.00 | +2.18 | within |
| whatif_pfet_50mv | nand_nand4b | start rise y rise | -4.81 | -3.44 | within |
| whatif_pfet_50mv | nand_nand4b | start fall y fall | -1.66 | -0.95 | within |
| whatif_pfet_50mv | nand_nand4b | start rise y rise at 0.02 ns | -6.81 | -5.16 | within |
| whatif_pfet_50mv | nand_nand4b | start fall y fall at 0.02 ns | -1.97 | -1.15 | within |
| whatif_pfet_50mv | clkinv_nand_nand4b | start rise y fall | -2.10 | -1.32 | within |
| whatif_pfet_50mv | clkinv_nand_nand4b | start fall y rise | -5.62 | -4.35 | within |
| whatif_pfet_50mv | clkinv_nand_nand4b | start rise y fall at 0.02 ns | -2.74 | -1.94 | within |
| whatif_pfet_50mv | clkinv_nand_nand4b | start fall y rise at 0.02 ns | -7.50 | -5.99 | within |
| whatif_pfet_50mv | alu4 | worst cout | +0.73 | +0.98 | within |
| whatif_pfet_50mv | alu4 | worst y[0] | -1.96 | -0.93 | within |
| whatif_pfet_50mv | alu4 | worst y[1] | -1.39 | -0.60 | within |
| whatif_pfet_50mv | alu4 | worst y[2] | -0.96 | -0.27 | within |
| whatif_pfet_50mv | alu4 | worst y[3] | -0.45 | +0.17 | within |
| whatif_pfet_50mv | alu4 | worst zero | -0.82 | -0.51 | within |
