# ECSM waveform passes

We compare two builds of 8 cells at 9 corners to see what the waveform passes change. The before build (build/before) was made without them and the after build (build/after) with them. The share of a timing table is the worst error of its ECSM waveform at a centre of the final grid over the bound, which is 5 % of the ngspice value or 2 ps, whichever is larger. It is read from waveform_share_after in CELL.unseen.tsv, and a table whose share is above 1 has its ECSM waveforms left out of the library.

The waveform passes an edge took are counted in the after build's CELL.characterise.log, which also gives the kind of every miss that remains. A miss is of the same state when one side state is slowest at the grid-cell centre and at its four corners, which is where a waveform pass can help, and a state switch otherwise. An edge that took a waveform pass and has no left-out line counts as the same state. Transients are the sum of the grid, added and centre transients, and the change is that of the after build in percent of the before build.

## act_alu4_low4k_10y_sine25C125C

| Cell | Left out before | Left out after | Same state | State switch | Edges with waveform passes | Transients before | Transients after | Change |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 | 1 | 0 | 0 | 0 | 1 | 920 | 969 | +5.3 % |
| a221oi_1 | 0 | 0 | 0 | 0 | 0 | 4632 | 4632 | 0.0 % |
| nand4b_4 | 0 | 0 | 0 | 0 | 0 | 1991 | 1991 | 0.0 % |
| mux2i_2 | 0 | 0 | 0 | 0 | 0 | 2412 | 2412 | 0.0 % |
| fa_1 | 0 | 0 | 0 | 0 | 0 | 2883 | 2883 | 0.0 % |
| xor3_1 | 0 | 0 | 0 | 0 | 0 | 2283 | 2283 | 0.0 % |
| buf_1 | 0 | 0 | 0 | 0 | 0 | 246 | 246 | 0.0 % |
| nand2_1 | 0 | 0 | 0 | 0 | 0 | 1828 | 1828 | 0.0 % |
| All cells | 1 | 0 | 0 | 0 | 1 | 17195 | 17244 | +0.3 % |

## act_alu4_rand4k_10y_sine25C125C

| Cell | Left out before | Left out after | Same state | State switch | Edges with waveform passes | Transients before | Transients after | Change |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 | 1 | 0 | 0 | 0 | 1 | 920 | 969 | +5.3 % |
| a221oi_1 | 0 | 0 | 0 | 0 | 0 | 4682 | 4682 | 0.0 % |
| nand4b_4 | 0 | 0 | 0 | 0 | 0 | 1991 | 1991 | 0.0 % |
| mux2i_2 | 0 | 0 | 0 | 0 | 0 | 2436 | 2436 | 0.0 % |
| fa_1 | 0 | 0 | 0 | 0 | 0 | 2817 | 2817 | 0.0 % |
| xor3_1 | 0 | 0 | 0 | 0 | 0 | 2283 | 2283 | 0.0 % |
| buf_1 | 0 | 0 | 0 | 0 | 0 | 246 | 246 | 0.0 % |
| nand2_1 | 0 | 0 | 0 | 0 | 0 | 1828 | 1828 | 0.0 % |
| All cells | 1 | 0 | 0 | 0 | 1 | 17203 | 17252 | +0.3 % |

## nbti_10y_const25C_p50

| Cell | Left out before | Left out after | Same state | State switch | Edges with waveform passes | Transients before | Transients after | Change |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 | 0 | 0 | 0 | 0 | 0 | 982 | 982 | 0.0 % |
| a221oi_1 | 0 | 0 | 0 | 0 | 0 | 4692 | 4692 | 0.0 % |
| nand4b_4 | 0 | 0 | 0 | 0 | 0 | 2038 | 2038 | 0.0 % |
| mux2i_2 | 0 | 0 | 0 | 0 | 0 | 2481 | 2481 | 0.0 % |
| fa_1 | 0 | 0 | 0 | 0 | 0 | 3065 | 3065 | 0.0 % |
| xor3_1 | 0 | 0 | 0 | 0 | 0 | 2216 | 2216 | 0.0 % |
| buf_1 | 0 | 0 | 0 | 0 | 0 | 284 | 284 | 0.0 % |
| nand2_1 | 0 | 0 | 0 | 0 | 0 | 1866 | 1866 | 0.0 % |
| All cells | 0 | 0 | 0 | 0 | 0 | 17624 | 17624 | 0.0 % |

## nbti_10y_sine25C125C_p50

| Cell | Left out before | Left out after | Same state | State switch | Edges with waveform passes | Transients before | Transients after | Change |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 | 1 | 0 | 0 | 0 | 1 | 920 | 969 | +5.3 % |
| a221oi_1 | 0 | 0 | 0 | 0 | 0 | 4682 | 4682 | 0.0 % |
| nand4b_4 | 0 | 0 | 0 | 0 | 0 | 1991 | 1991 | 0.0 % |
| mux2i_2 | 0 | 0 | 0 | 0 | 0 | 2405 | 2405 | 0.0 % |
| fa_1 | 0 | 0 | 0 | 0 | 0 | 2787 | 2787 | 0.0 % |
| xor3_1 | 0 | 0 | 0 | 0 | 0 | 2283 | 2283 | 0.0 % |
| buf_1 | 0 | 0 | 0 | 0 | 0 | 246 | 246 | 0.0 % |
| nand2_1 | 0 | 0 | 0 | 0 | 0 | 1828 | 1828 | 0.0 % |
| All cells | 1 | 0 | 0 | 0 | 1 | 17142 | 17191 | +0.3 % |

## nbti_10y_sine25C125C_skew

| Cell | Left out before | Left out after | Same state | State switch | Edges with waveform passes | Transients before | Transients after | Change |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 | 1 | 0 | 0 | 0 | 1 | 920 | 969 | +5.3 % |
| a221oi_1 | 0 | 0 | 0 | 0 | 0 | 4752 | 4752 | 0.0 % |
| nand4b_4 | 0 | 0 | 0 | 0 | 0 | 2019 | 2019 | 0.0 % |
| mux2i_2 | 0 | 0 | 0 | 0 | 0 | 2443 | 2443 | 0.0 % |
| fa_1 | 0 | 0 | 0 | 0 | 0 | 2827 | 2827 | 0.0 % |
| xor3_1 | 0 | 0 | 0 | 0 | 0 | 2295 | 2295 | 0.0 % |
| buf_1 | 0 | 0 | 0 | 0 | 0 | 246 | 246 | 0.0 % |
| nand2_1 | 0 | 0 | 0 | 0 | 0 | 1828 | 1828 | 0.0 % |
| All cells | 1 | 0 | 0 | 0 | 1 | 17330 | 17379 | +0.3 % |

## ss_100C_1v60

| Cell | Left out before | Left out after | Same state | State switch | Edges with waveform passes | Transients before | Transients after | Change |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 | 1 | 0 | 0 | 0 | 1 | 1604 | 1772 | +10.5 % |
| a221oi_1 | 5 | 0 | 0 | 0 | 5 | 6154 | 7691 | +25.0 % |
| nand4b_4 | 2 | 0 | 0 | 0 | 2 | 3315 | 3560 | +7.4 % |
| mux2i_2 | 3 | 0 | 0 | 0 | 3 | 3417 | 4252 | +24.4 % |
| fa_1 | 0 | 0 | 0 | 0 | 0 | 4835 | 4835 | 0.0 % |
| xor3_1 | 0 | 0 | 0 | 0 | 0 | 3204 | 3204 | 0.0 % |
| buf_1 | 0 | 0 | 0 | 0 | 0 | 617 | 617 | 0.0 % |
| nand2_1 | 2 | 0 | 0 | 0 | 2 | 2630 | 3326 | +26.5 % |
| All cells | 13 | 0 | 0 | 0 | 13 | 25776 | 29257 | +13.5 % |

## tt_025C_1v80

| Cell | Left out before | Left out after | Same state | State switch | Edges with waveform passes | Transients before | Transients after | Change |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 | 0 | 0 | 0 | 0 | 0 | 1069 | 1069 | 0.0 % |
| a221oi_1 | 0 | 0 | 0 | 0 | 0 | 4763 | 4763 | 0.0 % |
| nand4b_4 | 0 | 0 | 0 | 0 | 0 | 2014 | 2014 | 0.0 % |
| mux2i_2 | 0 | 0 | 0 | 0 | 0 | 2536 | 2536 | 0.0 % |
| fa_1 | 0 | 0 | 0 | 0 | 0 | 3151 | 3151 | 0.0 % |
| xor3_1 | 0 | 0 | 0 | 0 | 0 | 2171 | 2171 | 0.0 % |
| buf_1 | 0 | 0 | 0 | 0 | 0 | 341 | 341 | 0.0 % |
| nand2_1 | 0 | 0 | 0 | 0 | 0 | 1820 | 1820 | 0.0 % |
| All cells | 0 | 0 | 0 | 0 | 0 | 17865 | 17865 | 0.0 % |

## tt_100C_1v80

| Cell | Left out before | Left out after | Same state | State switch | Edges with waveform passes | Transients before | Transients after | Change |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 | 0 | 0 | 0 | 0 | 0 | 1162 | 1162 | 0.0 % |
| a221oi_1 | 0 | 0 | 0 | 0 | 0 | 4918 | 4918 | 0.0 % |
| nand4b_4 | 0 | 0 | 0 | 0 | 0 | 2365 | 2365 | 0.0 % |
| mux2i_2 | 0 | 0 | 0 | 0 | 0 | 2583 | 2583 | 0.0 % |
| fa_1 | 0 | 0 | 0 | 0 | 0 | 3203 | 3203 | 0.0 % |
| xor3_1 | 0 | 0 | 0 | 0 | 0 | 2180 | 2180 | 0.0 % |
| buf_1 | 0 | 0 | 0 | 0 | 0 | 284 | 284 | 0.0 % |
| nand2_1 | 0 | 0 | 0 | 0 | 0 | 1795 | 1795 | 0.0 % |
| All cells | 0 | 0 | 0 | 0 | 0 | 18490 | 18490 | 0.0 % |

## whatif_pfet_50mv

| Cell | Left out before | Left out after | Same state | State switch | Edges with waveform passes | Transients before | Transients after | Change |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 | 0 | 0 | 0 | 0 | 0 | 1038 | 1038 | 0.0 % |
| a221oi_1 | 0 | 0 | 0 | 0 | 0 | 4737 | 4737 | 0.0 % |
| nand4b_4 | 0 | 0 | 0 | 0 | 0 | 2048 | 2048 | 0.0 % |
| mux2i_2 | 0 | 0 | 0 | 0 | 0 | 2510 | 2510 | 0.0 % |
| fa_1 | 0 | 0 | 0 | 0 | 0 | 3195 | 3195 | 0.0 % |
| xor3_1 | 0 | 0 | 0 | 0 | 0 | 2124 | 2124 | 0.0 % |
| buf_1 | 0 | 0 | 0 | 0 | 0 | 303 | 303 | 0.0 % |
| nand2_1 | 0 | 0 | 0 | 0 | 0 | 1869 | 1869 | 0.0 % |
| All cells | 0 | 0 | 0 | 0 | 0 | 17824 | 17824 | 0.0 % |

## Tables that missed or took a waveform pass

Every table that missed the bound in either build or took a waveform pass is listed.

| Corner | Cell | Table | Share before | Kind | Waveform passes | Share after | Grid before | Grid after | Transients before | Transients after |
|---|---|---|---|---|---|---|---|---|---|---|
| act_alu4_low4k_10y_sine25C125C | clkinv_8 | A to Y (negative_unate) fall | 1.078 | same state | 1 | 0.8269 | 17x19 | 17x20 | 683 | 732 |
| act_alu4_rand4k_10y_sine25C125C | clkinv_8 | A to Y (negative_unate) fall | 1.064 | same state | 1 | 0.7846 | 17x19 | 17x20 | 683 | 732 |
| nbti_10y_sine25C125C_p50 | clkinv_8 | A to Y (negative_unate) fall | 1.063 | same state | 1 | 0.7843 | 17x19 | 17x20 | 683 | 732 |
| nbti_10y_sine25C125C_skew | clkinv_8 | A to Y (negative_unate) fall | 1.083 | same state | 1 | 0.8501 | 17x19 | 17x20 | 683 | 732 |
| ss_100C_1v60 | clkinv_8 | A to Y (negative_unate) fall | 1.575 | same state | 1 | 0.7028 | 18x22 | 19x24 | 819 | 987 |
| ss_100C_1v60 | a221oi_1 | A1 to Y (negative_unate) fall | 1.229 | same state | 1 | 0.808 | 17x20 | 20x24 | 815 | 1185 |
| ss_100C_1v60 | a221oi_1 | A2 to Y (negative_unate) fall | 1.146 | same state | 1 | 0.9873 | 16x19 | 18x20 | 750 | 906 |
| ss_100C_1v60 | a221oi_1 | B1 to Y (negative_unate) fall | 1.466 | same state | 1 | 0.7588 | 18x20 | 21x23 | 846 | 1176 |
| ss_100C_1v60 | a221oi_1 | B2 to Y (negative_unate) fall | 1.133 | same state | 1 | 0.8749 | 15x19 | 17x20 | 707 | 860 |
| ss_100C_1v60 | a221oi_1 | C1 to Y (negative_unate) fall | 1.492 | same state | 1 | 0.829 | 18x23 | 22x28 | 1245 | 1773 |
| ss_100C_1v60 | nand4b_4 | B to Y (negative_unate) fall | 1.143 | same state | 1 | 0.9203 | 16x19 | 17x20 | 640 | 741 |
| ss_100C_1v60 | nand4b_4 | C to Y (negative_unate) fall | 1.104 | same state | 1 | 0.9028 | 14x18 | 16x19 | 547 | 691 |
| ss_100C_1v60 | mux2i_2 | A0 to Y (negative_unate) fall | 1.534 | same state | 1 | 0.6913 | 17x20 | 20x23 | 766 | 1087 |
| ss_100C_1v60 | mux2i_2 | A1 to Y (negative_unate) fall | 1.315 | same state | 1 | 0.9384 | 17x20 | 20x22 | 766 | 1038 |
| ss_100C_1v60 | mux2i_2 | S to Y (negative_unate) fall | 1.244 | same state | 1 | 0.9693 | 16x18 | 18x21 | 606 | 848 |
| ss_100C_1v60 | nand2_1 | A to Y (negative_unate) fall | 1.58 | same state | 1 | 0.8357 | 19x22 | 22x25 | 853 | 1210 |
| ss_100C_1v60 | nand2_1 | B to Y (negative_unate) fall | 1.441 | same state | 1 | 0.9655 | 17x22 | 20x25 | 785 | 1124 |

## Runs

- Before: a build of all nine missions by make on a clean clone of commit 4333b9f, before the waveform passes
- After: a build of all nine missions by make on a clean clone of commit a910f3a, with the waveform passes
