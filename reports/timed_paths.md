# Timed paths

OpenSTA's path delays on each corner's library against ngspice runs of the whole design, built from the subcircuits that the corner was characterised on. Each path is simulated under the side input vectors that keep every stage sensitised, and OpenSTA is compared with the slowest. The bound is 10 % of the ngspice delay.

Made by make designs from the sources of commit ccee002.

## Worst error per corner

| Corner | Paths | Worst error | Path | Designs not run |
|---|---|---|---|---|
| act_alu4_low4k_10y_sine25C125C | 16 | -8.18 % | chain start rise cout rise | none |
| act_alu4_rand4k_10y_sine25C125C | 16 | -7.95 % | chain start rise cout rise | none |
| nbti_10y_const25C_p50 | 16 | -7.09 % | chain start rise cout rise | none |
| nbti_10y_sine25C125C_p50 | 16 | -7.94 % | chain start rise cout rise | none |
| nbti_10y_sine25C125C_skew | 16 | -8.24 % | chain start rise cout rise | none |
| ss_100C_1v60 | 4 | -5.82 % | buf_clkinv start rise y fall | chain, carry, alu4 |
| tt_025C_1v80 | 16 | -5.08 % | chain start fall cout rise | none |
| tt_100C_1v80 | 16 | +6.78 % | nand_clkinv start rise y rise | none |
| whatif_pfet_50mv | 16 | -5.61 % | chain start rise cout rise | none |

## Mapping and SDF

| Corner | Mapping | SDF |
|---|---|---|
| act_alu4_low4k_10y_sine25C125C | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| act_alu4_rand4k_10y_sine25C125C | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| nbti_10y_const25C_p50 | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| nbti_10y_sine25C125C_p50 | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| nbti_10y_sine25C125C_skew | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| ss_100C_1v60 | alu4: Pass. | alu4: Not run. The netlist needs cells that the library of ss_100C_1v60 does not hold, so OpenSTA could not time it at this corner. |
| tt_025C_1v80 | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| tt_100C_1v80 | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| whatif_pfet_50mv | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |

## act_alu4_low4k_10y_sine25C125C

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.8548 | 2.0200 | 24, 24 | -8.18 % | pass |
| chain | start rise cout fall | 2.3673 | 2.5064 | 24, 24 | -5.55 % | pass |
| chain | start fall cout rise | 2.2268 | 2.3923 | 24, 24 | -6.92 % | pass |
| chain | start fall cout fall | 2.9557 | 3.0968 | 24, 24 | -4.56 % | pass |
| carry | cin rise cout rise | 0.8950 | 0.9257 | 16, 16 | -3.32 % | pass |
| carry | cin fall cout fall | 2.5792 | 2.5553 | 16, 16 | +0.93 % | pass |
| nand_clkinv | start rise y rise | 0.2366 | 0.2516 | 1, 1 | -5.98 % | pass |
| nand_clkinv | start fall y fall | 0.3702 | 0.3946 | 1, 1 | -6.18 % | pass |
| buf_clkinv | start rise y fall | 0.4246 | 0.4576 | 1, 1 | -7.20 % | pass |
| buf_clkinv | start fall y rise | 0.2949 | 0.3065 | 1, 1 | -3.80 % | pass |
| alu4 | worst cout | 2.6725 | 2.6542 | 16, 8 | +0.69 % | pass |
| alu4 | worst y[0] | 1.3527 | 1.3781 | 64, 8 | -1.85 % | pass |
| alu4 | worst y[1] | 1.9769 | 2.0082 | 32, 4 | -1.56 % | pass |
| alu4 | worst y[2] | 2.6102 | 2.6408 | 16, 8 | -1.16 % | pass |
| alu4 | worst y[3] | 3.2434 | 3.2585 | 8, 8 | -0.46 % | pass |
| alu4 | worst zero | 0.9060 | 0.9134 | 54, 18 | -0.81 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- nand_clkinv start rise y rise: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- nand_clkinv start fall y fall: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- buf_clkinv start rise y fall: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- buf_clkinv start fall y rise: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=1 a[2]=0 a[3]=1 b[0]=1 b[1]=0 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## act_alu4_rand4k_10y_sine25C125C

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.8821 | 2.0447 | 24, 24 | -7.95 % | pass |
| chain | start rise cout fall | 2.3139 | 2.4502 | 24, 24 | -5.56 % | pass |
| chain | start fall cout rise | 2.1835 | 2.3417 | 24, 24 | -6.76 % | pass |
| chain | start fall cout fall | 2.8318 | 2.9638 | 24, 24 | -4.45 % | pass |
| carry | cin rise cout rise | 0.9843 | 1.0165 | 16, 16 | -3.17 % | pass |
| carry | cin fall cout fall | 2.4033 | 2.3870 | 16, 16 | +0.68 % | pass |
| nand_clkinv | start rise y rise | 0.2357 | 0.2486 | 1, 1 | -5.19 % | pass |
| nand_clkinv | start fall y fall | 0.3618 | 0.3851 | 1, 1 | -6.07 % | pass |
| buf_clkinv | start rise y fall | 0.4264 | 0.4597 | 1, 1 | -7.23 % | pass |
| buf_clkinv | start fall y rise | 0.2942 | 0.3042 | 1, 1 | -3.30 % | pass |
| alu4 | worst cout | 2.4845 | 2.4739 | 16, 8 | +0.43 % | pass |
| alu4 | worst y[0] | 1.3227 | 1.3606 | 64, 8 | -2.79 % | pass |
| alu4 | worst y[1] | 1.9037 | 1.9458 | 32, 4 | -2.17 % | pass |
| alu4 | worst y[2] | 2.4928 | 2.5347 | 16, 8 | -1.65 % | pass |
| alu4 | worst y[3] | 3.0820 | 3.1097 | 8, 8 | -0.89 % | pass |
| alu4 | worst zero | 0.8246 | 0.8312 | 54, 18 | -0.80 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- nand_clkinv start rise y rise: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- nand_clkinv start fall y fall: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- buf_clkinv start rise y fall: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- buf_clkinv start fall y rise: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## nbti_10y_const25C_p50

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.7609 | 1.8953 | 24, 24 | -7.09 % | pass |
| chain | start rise cout fall | 2.1229 | 2.2364 | 24, 24 | -5.08 % | pass |
| chain | start fall cout rise | 2.0209 | 2.1562 | 24, 24 | -6.27 % | pass |
| chain | start fall cout fall | 2.5847 | 2.7005 | 24, 24 | -4.29 % | pass |
| carry | cin rise cout rise | 0.9264 | 0.9571 | 16, 16 | -3.21 % | pass |
| carry | cin fall cout fall | 2.1205 | 2.0985 | 16, 16 | +1.05 % | pass |
| nand_clkinv | start rise y rise | 0.2322 | 0.2377 | 1, 1 | -2.30 % | pass |
| nand_clkinv | start fall y fall | 0.3363 | 0.3562 | 1, 1 | -5.58 % | pass |
| buf_clkinv | start rise y fall | 0.3954 | 0.4239 | 1, 1 | -6.72 % | pass |
| buf_clkinv | start fall y rise | 0.2806 | 0.2854 | 1, 1 | -1.65 % | pass |
| alu4 | worst cout | 2.1997 | 2.1779 | 16, 8 | +1.00 % | pass |
| alu4 | worst y[0] | 1.1891 | 1.2130 | 64, 8 | -1.98 % | pass |
| alu4 | worst y[1] | 1.6998 | 1.7249 | 32, 4 | -1.45 % | pass |
| alu4 | worst y[2] | 2.2188 | 2.2402 | 16, 8 | -0.96 % | pass |
| alu4 | worst y[3] | 2.7377 | 2.7490 | 8, 8 | -0.41 % | pass |
| alu4 | worst zero | 0.7329 | 0.7386 | 54, 18 | -0.78 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- nand_clkinv start rise y rise: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- nand_clkinv start fall y fall: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- buf_clkinv start rise y fall: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- buf_clkinv start fall y rise: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## nbti_10y_sine25C125C_p50

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.8852 | 2.0479 | 24, 24 | -7.94 % | pass |
| chain | start rise cout fall | 2.3137 | 2.4503 | 24, 24 | -5.58 % | pass |
| chain | start fall cout rise | 2.1877 | 2.3463 | 24, 24 | -6.76 % | pass |
| chain | start fall cout fall | 2.8328 | 2.9654 | 24, 24 | -4.47 % | pass |
| carry | cin rise cout rise | 0.9964 | 1.0297 | 16, 16 | -3.24 % | pass |
| carry | cin fall cout fall | 2.3599 | 2.3418 | 16, 16 | +0.77 % | pass |
| nand_clkinv | start rise y rise | 0.2357 | 0.2486 | 1, 1 | -5.17 % | pass |
| nand_clkinv | start fall y fall | 0.3641 | 0.3878 | 1, 1 | -6.11 % | pass |
| buf_clkinv | start rise y fall | 0.4265 | 0.4597 | 1, 1 | -7.23 % | pass |
| buf_clkinv | start fall y rise | 0.2942 | 0.3042 | 1, 1 | -3.29 % | pass |
| alu4 | worst cout | 2.4518 | 2.4299 | 16, 8 | +0.90 % | pass |
| alu4 | worst y[0] | 1.3234 | 1.3503 | 64, 8 | -1.99 % | pass |
| alu4 | worst y[1] | 1.8929 | 1.9227 | 32, 4 | -1.55 % | pass |
| alu4 | worst y[2] | 2.4714 | 2.5006 | 16, 8 | -1.17 % | pass |
| alu4 | worst y[3] | 3.0498 | 3.0653 | 8, 8 | -0.51 % | pass |
| alu4 | worst zero | 0.8228 | 0.8294 | 54, 18 | -0.80 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- nand_clkinv start rise y rise: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- nand_clkinv start fall y fall: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- buf_clkinv start rise y fall: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- buf_clkinv start fall y rise: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## nbti_10y_sine25C125C_skew

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.8711 | 2.0391 | 24, 24 | -8.24 % | pass |
| chain | start rise cout fall | 2.3029 | 2.4402 | 24, 24 | -5.62 % | pass |
| chain | start fall cout rise | 2.1816 | 2.3320 | 24, 24 | -6.45 % | pass |
| chain | start fall cout fall | 2.8563 | 2.9799 | 24, 24 | -4.15 % | pass |
| carry | cin rise cout rise | 0.9991 | 1.0321 | 16, 16 | -3.20 % | pass |
| carry | cin fall cout fall | 2.3641 | 2.3407 | 16, 16 | +1.00 % | pass |
| nand_clkinv | start rise y rise | 0.2370 | 0.2528 | 1, 1 | -6.26 % | pass |
| nand_clkinv | start fall y fall | 0.3621 | 0.3854 | 1, 1 | -6.06 % | pass |
| buf_clkinv | start rise y fall | 0.4240 | 0.4568 | 1, 1 | -7.19 % | pass |
| buf_clkinv | start fall y rise | 0.2951 | 0.3074 | 1, 1 | -3.98 % | pass |
| alu4 | worst cout | 2.4782 | 2.4318 | 16, 8 | +1.91 % | pass |
| alu4 | worst y[0] | 1.3223 | 1.3277 | 64, 8 | -0.41 % | pass |
| alu4 | worst y[1] | 1.8914 | 1.9006 | 32, 4 | -0.48 % | pass |
| alu4 | worst y[2] | 2.4712 | 2.4771 | 16, 8 | -0.24 % | pass |
| alu4 | worst y[3] | 3.0510 | 3.0436 | 8, 8 | +0.24 % | pass |
| alu4 | worst zero | 0.8653 | 0.8728 | 54, 18 | -0.86 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=1 xor_c=1.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=1 xor_c=0.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- nand_clkinv start rise y rise: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- nand_clkinv start fall y fall: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- buf_clkinv start rise y fall: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- buf_clkinv start fall y rise: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## ss_100C_1v60

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | not run | | | | | the corner withholds sky130_fd_sc_hd__fa_1 (duty_corner_ss:liberty:sky130_fd_sc_hd__fa_1/ss_100C_1v60/present), sky130_fd_sc_hd__mux2i_2 (build:liberty:sky130_fd_sc_hd__mux2i_2/ss_100C_1v60/present), sky130_fd_sc_hd__nand4b_4 (build:liberty:sky130_fd_sc_hd__nand4b_4/ss_100C_1v60/present), sky130_fd_sc_hd__xor3_1 (build:liberty:sky130_fd_sc_hd__xor3_1/ss_100C_1v60/present) |
| carry | not run | | | | | the corner withholds sky130_fd_sc_hd__fa_1 (duty_corner_ss:liberty:sky130_fd_sc_hd__fa_1/ss_100C_1v60/present) |
| alu4 | not run | | | | | the corner withholds sky130_fd_sc_hd__fa_1 (duty_corner_ss:liberty:sky130_fd_sc_hd__fa_1/ss_100C_1v60/present), sky130_fd_sc_hd__mux2i_2 (build:liberty:sky130_fd_sc_hd__mux2i_2/ss_100C_1v60/present) |
| nand_clkinv | start rise y rise | 0.2807 | 0.2716 | 1, 1 | +3.35 % | pass |
| nand_clkinv | start fall y fall | 0.3401 | 0.3569 | 1, 1 | -4.72 % | pass |
| buf_clkinv | start rise y fall | 0.4127 | 0.4382 | 1, 1 | -5.82 % | pass |
| buf_clkinv | start fall y rise | 0.2851 | 0.2800 | 1, 1 | +1.82 % | pass |

- nand_clkinv start rise y rise: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- nand_clkinv start fall y fall: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- buf_clkinv start rise y fall: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- buf_clkinv start fall y rise: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.

## tt_025C_1v80

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.5506 | 1.6317 | 24, 24 | -4.97 % | pass |
| chain | start rise cout fall | 1.8022 | 1.8690 | 24, 24 | -3.58 % | pass |
| chain | start fall cout rise | 1.7339 | 1.8268 | 24, 24 | -5.08 % | pass |
| chain | start fall cout fall | 2.1631 | 2.2417 | 24, 24 | -3.50 % | pass |
| carry | cin rise cout rise | 0.8016 | 0.8261 | 16, 16 | -2.97 % | pass |
| carry | cin fall cout fall | 1.7003 | 1.6893 | 16, 16 | +0.65 % | pass |
| nand_clkinv | start rise y rise | 0.2241 | 0.2158 | 1, 1 | +3.86 % | pass |
| nand_clkinv | start fall y fall | 0.2885 | 0.3004 | 1, 1 | -3.98 % | pass |
| buf_clkinv | start rise y fall | 0.3448 | 0.3628 | 1, 1 | -4.96 % | pass |
| buf_clkinv | start fall y rise | 0.2542 | 0.2488 | 1, 1 | +2.17 % | pass |
| alu4 | worst cout | 1.7600 | 1.7501 | 16, 8 | +0.57 % | pass |
| alu4 | worst y[0] | 0.9592 | 0.9787 | 64, 8 | -1.99 % | pass |
| alu4 | worst y[1] | 1.3703 | 1.3893 | 32, 4 | -1.37 % | pass |
| alu4 | worst y[2] | 1.7840 | 1.8023 | 16, 8 | -1.01 % | pass |
| alu4 | worst y[3] | 2.1977 | 2.2090 | 8, 8 | -0.51 % | pass |
| alu4 | worst zero | 0.5790 | 0.5835 | 54, 18 | -0.76 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- nand_clkinv start rise y rise: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- nand_clkinv start fall y fall: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- buf_clkinv start rise y fall: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- buf_clkinv start fall y rise: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## tt_100C_1v80

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.5855 | 1.6483 | 24, 24 | -3.81 % | pass |
| chain | start rise cout fall | 1.7869 | 1.8390 | 24, 24 | -2.83 % | pass |
| chain | start fall cout rise | 1.7219 | 1.8054 | 24, 24 | -4.62 % | pass |
| chain | start fall cout fall | 2.1063 | 2.1764 | 24, 24 | -3.22 % | pass |
| carry | cin rise cout rise | 0.8127 | 0.8364 | 16, 16 | -2.83 % | pass |
| carry | cin fall cout fall | 1.6222 | 1.6165 | 16, 16 | +0.35 % | pass |
| nand_clkinv | start rise y rise | 0.2400 | 0.2247 | 1, 1 | +6.78 % | pass |
| nand_clkinv | start fall y fall | 0.2764 | 0.2839 | 1, 1 | -2.63 % | pass |
| buf_clkinv | start rise y fall | 0.3390 | 0.3516 | 1, 1 | -3.58 % | pass |
| buf_clkinv | start fall y rise | 0.2563 | 0.2455 | 1, 1 | +4.40 % | pass |
| alu4 | worst cout | 1.6781 | 1.6735 | 16, 8 | +0.28 % | pass |
| alu4 | worst y[0] | 0.9129 | 0.9296 | 64, 8 | -1.80 % | pass |
| alu4 | worst y[1] | 1.3058 | 1.3214 | 32, 4 | -1.18 % | pass |
| alu4 | worst y[2] | 1.7000 | 1.7162 | 16, 8 | -0.94 % | pass |
| alu4 | worst y[3] | 2.0942 | 2.1058 | 8, 8 | -0.55 % | pass |
| alu4 | worst zero | 0.5332 | 0.5378 | 54, 18 | -0.85 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=1 b[0]=0 b[1]=0 b[2]=0 b[3]=0.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- nand_clkinv start rise y rise: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- nand_clkinv start fall y fall: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- buf_clkinv start rise y fall: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- buf_clkinv start fall y rise: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## whatif_pfet_50mv

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.6031 | 1.6984 | 24, 24 | -5.61 % | pass |
| chain | start rise cout fall | 1.8868 | 1.9651 | 24, 24 | -3.98 % | pass |
| chain | start fall cout rise | 1.8131 | 1.9172 | 24, 24 | -5.43 % | pass |
| chain | start fall cout fall | 2.2797 | 2.3685 | 24, 24 | -3.75 % | pass |
| carry | cin rise cout rise | 0.8330 | 0.8603 | 16, 16 | -3.17 % | pass |
| carry | cin fall cout fall | 1.8158 | 1.8017 | 16, 16 | +0.79 % | pass |
| nand_clkinv | start rise y rise | 0.2263 | 0.2218 | 1, 1 | +2.02 % | pass |
| nand_clkinv | start fall y fall | 0.3006 | 0.3147 | 1, 1 | -4.50 % | pass |
| buf_clkinv | start rise y fall | 0.3571 | 0.3781 | 1, 1 | -5.57 % | pass |
| buf_clkinv | start fall y rise | 0.2615 | 0.2589 | 1, 1 | +1.00 % | pass |
| alu4 | worst cout | 1.8810 | 1.8674 | 16, 8 | +0.73 % | pass |
| alu4 | worst y[0] | 1.0209 | 1.0413 | 64, 8 | -1.96 % | pass |
| alu4 | worst y[1] | 1.4595 | 1.4801 | 32, 4 | -1.39 % | pass |
| alu4 | worst y[2] | 1.9021 | 1.9205 | 16, 8 | -0.96 % | pass |
| alu4 | worst y[3] | 2.3447 | 2.3553 | 8, 8 | -0.45 % | pass |
| alu4 | worst zero | 0.6236 | 0.6288 | 54, 18 | -0.82 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- nand_clkinv start rise y rise: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- nand_clkinv start fall y fall: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- buf_clkinv start rise y fall: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- buf_clkinv start fall y rise: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.
