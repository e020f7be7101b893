# Timed paths

OpenSTA's path delays on each corner's library against ngspice runs of the whole design, built from the subcircuits that the corner was characterised on. Each path is simulated under the side input vectors that keep every stage sensitised, and OpenSTA is compared with the slowest. The bound is 10 % of the ngspice delay.

Made by make designs from the sources of commit a81c0a8.

## Worst error per corner

| Corner | Paths | Worst error | Path | Designs not run |
|---|---|---|---|---|
| act_alu4_low4k_10y_sine25C125C | 24 | -7.85 % | clkinv_nand_nand4b start fall y rise at 0.02 ns | none |
| act_alu4_rand4k_10y_sine25C125C | 24 | -7.84 % | clkinv_nand_nand4b start fall y rise at 0.02 ns | none |
| nbti_10y_const25C_p50 | 24 | -7.23 % | clkinv_nand_nand4b start fall y rise at 0.02 ns | none |
| nbti_10y_sine25C125C_p50 | 24 | -7.84 % | clkinv_nand_nand4b start fall y rise at 0.02 ns | none |
| nbti_10y_sine25C125C_skew | 24 | -8.06 % | clkinv_nand_nand4b start fall y rise at 0.02 ns | none |
| ss_100C_1v60 | 4 | +3.86 % | nand_clkinv start rise y rise | chain, carry, nand_nand4b, clkinv_nand_nand4b, alu4 |
| tt_025C_1v80 | 24 | -5.40 % | clkinv_nand_nand4b start fall y rise at 0.02 ns | none |
| tt_100C_1v80 | 24 | +4.65 % | nand_clkinv start rise y rise | none |
| whatif_pfet_50mv | 24 | -5.99 % | clkinv_nand_nand4b start fall y rise at 0.02 ns | none |

## Mapping and SDF

| Corner | Mapping | SDF |
|---|---|---|
| act_alu4_low4k_10y_sine25C125C | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| act_alu4_rand4k_10y_sine25C125C | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.002 ps. |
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
| chain | start rise cout rise | 1.9322 | 2.0198 | 24, 24 | -4.34 % | pass |
| chain | start rise cout fall | 2.4380 | 2.5060 | 24, 24 | -2.72 % | pass |
| chain | start fall cout rise | 2.3043 | 2.3930 | 24, 24 | -3.71 % | pass |
| chain | start fall cout fall | 3.0274 | 3.0974 | 24, 24 | -2.26 % | pass |
| carry | cin rise cout rise | 0.9099 | 0.9253 | 16, 16 | -1.66 % | pass |
| carry | cin fall cout fall | 2.5845 | 2.5593 | 16, 16 | +0.98 % | pass |
| nand_clkinv | start rise y rise | 0.2527 | 0.2517 | 1, 1 | +0.43 % | pass |
| nand_clkinv | start fall y fall | 0.3860 | 0.3946 | 1, 1 | -2.20 % | pass |
| buf_clkinv | start rise y fall | 0.4432 | 0.4576 | 1, 1 | -3.14 % | pass |
| buf_clkinv | start fall y rise | 0.3080 | 0.3066 | 1, 1 | +0.44 % | pass |
| nand_nand4b | start rise y rise | 0.2161 | 0.2286 | 1, 1 | -5.46 % | pass |
| nand_nand4b | start fall y fall | 0.2955 | 0.2973 | 1, 1 | -0.61 % | pass |
| nand_nand4b | start rise y rise at 0.02 ns | 0.1859 | 0.2009 | 1, 1 | -7.44 % | pass |
| nand_nand4b | start fall y fall at 0.02 ns | 0.2533 | 0.2550 | 1, 1 | -0.70 % | pass |
| clkinv_nand_nand4b | start rise y fall | 0.2916 | 0.2952 | 1, 1 | -1.22 % | pass |
| clkinv_nand_nand4b | start fall y rise | 0.2590 | 0.2745 | 1, 1 | -5.65 % | pass |
| clkinv_nand_nand4b | start rise y fall at 0.02 ns | 0.2695 | 0.2743 | 1, 1 | -1.74 % | pass |
| clkinv_nand_nand4b | start fall y rise at 0.02 ns | 0.2123 | 0.2304 | 1, 1 | -7.85 % | pass |
| alu4 | worst cout | 2.6778 | 2.6541 | 16, 8 | +0.89 % | pass |
| alu4 | worst y[0] | 1.3672 | 1.3782 | 64, 8 | -0.80 % | pass |
| alu4 | worst y[1] | 1.9932 | 2.0079 | 32, 4 | -0.73 % | pass |
| alu4 | worst y[2] | 2.6283 | 2.6403 | 16, 8 | -0.45 % | pass |
| alu4 | worst y[3] | 3.2633 | 3.2581 | 8, 8 | +0.16 % | pass |
| alu4 | worst zero | 0.9101 | 0.9131 | 54, 18 | -0.33 % | pass |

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
- nand_nand4b start rise y rise: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start rise y rise at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=0 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## act_alu4_rand4k_10y_sine25C125C

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.9577 | 2.0445 | 24, 24 | -4.25 % | pass |
| chain | start rise cout fall | 2.3829 | 2.4502 | 24, 24 | -2.75 % | pass |
| chain | start fall cout rise | 2.2579 | 2.3412 | 24, 24 | -3.56 % | pass |
| chain | start fall cout fall | 2.9006 | 2.9646 | 24, 24 | -2.16 % | pass |
| carry | cin rise cout rise | 1.0014 | 1.0168 | 16, 16 | -1.51 % | pass |
| carry | cin fall cout fall | 2.4084 | 2.3890 | 16, 16 | +0.81 % | pass |
| nand_clkinv | start rise y rise | 0.2508 | 0.2487 | 1, 1 | +0.84 % | pass |
| nand_clkinv | start fall y fall | 0.3768 | 0.3852 | 1, 1 | -2.17 % | pass |
| buf_clkinv | start rise y fall | 0.4449 | 0.4597 | 1, 1 | -3.22 % | pass |
| buf_clkinv | start fall y rise | 0.3064 | 0.3043 | 1, 1 | +0.69 % | pass |
| nand_nand4b | start rise y rise | 0.2161 | 0.2286 | 1, 1 | -5.46 % | pass |
| nand_nand4b | start fall y fall | 0.2894 | 0.2910 | 1, 1 | -0.57 % | pass |
| nand_nand4b | start rise y rise at 0.02 ns | 0.1859 | 0.2009 | 1, 1 | -7.44 % | pass |
| nand_nand4b | start fall y fall at 0.02 ns | 0.2476 | 0.2492 | 1, 1 | -0.64 % | pass |
| clkinv_nand_nand4b | start rise y fall | 0.2859 | 0.2892 | 1, 1 | -1.15 % | pass |
| clkinv_nand_nand4b | start fall y rise | 0.2574 | 0.2729 | 1, 1 | -5.67 % | pass |
| clkinv_nand_nand4b | start rise y fall at 0.02 ns | 0.2639 | 0.2684 | 1, 1 | -1.70 % | pass |
| clkinv_nand_nand4b | start fall y rise at 0.02 ns | 0.2116 | 0.2296 | 1, 1 | -7.84 % | pass |
| alu4 | worst cout | 2.4896 | 2.4742 | 16, 8 | +0.62 % | pass |
| alu4 | worst y[0] | 1.3383 | 1.3601 | 64, 8 | -1.60 % | pass |
| alu4 | worst y[1] | 1.9210 | 1.9458 | 32, 4 | -1.27 % | pass |
| alu4 | worst y[2] | 2.5118 | 2.5341 | 16, 8 | -0.88 % | pass |
| alu4 | worst y[3] | 3.1027 | 3.1097 | 8, 8 | -0.22 % | pass |
| alu4 | worst zero | 0.8287 | 0.8312 | 54, 18 | -0.30 % | pass |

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
- nand_nand4b start rise y rise: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start rise y rise at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## nbti_10y_const25C_p50

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.8234 | 1.8955 | 24, 24 | -3.80 % | pass |
| chain | start rise cout fall | 2.1801 | 2.2360 | 24, 24 | -2.50 % | pass |
| chain | start fall cout rise | 2.0799 | 2.1562 | 24, 24 | -3.54 % | pass |
| chain | start fall cout fall | 2.6392 | 2.7006 | 24, 24 | -2.28 % | pass |
| carry | cin rise cout rise | 0.9407 | 0.9573 | 16, 16 | -1.74 % | pass |
| carry | cin fall cout fall | 2.1256 | 2.0986 | 16, 16 | +1.29 % | pass |
| nand_clkinv | start rise y rise | 0.2429 | 0.2377 | 1, 1 | +2.21 % | pass |
| nand_clkinv | start fall y fall | 0.3492 | 0.3562 | 1, 1 | -1.97 % | pass |
| buf_clkinv | start rise y fall | 0.4115 | 0.4239 | 1, 1 | -2.92 % | pass |
| buf_clkinv | start fall y rise | 0.2894 | 0.2854 | 1, 1 | +1.39 % | pass |
| nand_nand4b | start rise y rise | 0.2052 | 0.2154 | 1, 1 | -4.77 % | pass |
| nand_nand4b | start fall y fall | 0.2713 | 0.2734 | 1, 1 | -0.77 % | pass |
| nand_nand4b | start rise y rise at 0.02 ns | 0.1752 | 0.1878 | 1, 1 | -6.67 % | pass |
| nand_nand4b | start fall y fall at 0.02 ns | 0.2311 | 0.2332 | 1, 1 | -0.89 % | pass |
| clkinv_nand_nand4b | start rise y fall | 0.2693 | 0.2728 | 1, 1 | -1.28 % | pass |
| clkinv_nand_nand4b | start fall y rise | 0.2402 | 0.2534 | 1, 1 | -5.20 % | pass |
| clkinv_nand_nand4b | start rise y fall at 0.02 ns | 0.2476 | 0.2522 | 1, 1 | -1.85 % | pass |
| clkinv_nand_nand4b | start fall y rise at 0.02 ns | 0.1981 | 0.2135 | 1, 1 | -7.23 % | pass |
| alu4 | worst cout | 2.2047 | 2.1775 | 16, 8 | +1.25 % | pass |
| alu4 | worst y[0] | 1.2021 | 1.2124 | 64, 8 | -0.85 % | pass |
| alu4 | worst y[1] | 1.7145 | 1.7249 | 32, 4 | -0.60 % | pass |
| alu4 | worst y[2] | 2.2352 | 2.2406 | 16, 8 | -0.24 % | pass |
| alu4 | worst y[3] | 2.7558 | 2.7489 | 8, 8 | +0.25 % | pass |
| alu4 | worst zero | 0.7362 | 0.7388 | 54, 18 | -0.35 % | pass |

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
- nand_nand4b start rise y rise: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start rise y rise at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## nbti_10y_sine25C125C_p50

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.9608 | 2.0477 | 24, 24 | -4.25 % | pass |
| chain | start rise cout fall | 2.3827 | 2.4505 | 24, 24 | -2.76 % | pass |
| chain | start fall cout rise | 2.2623 | 2.3465 | 24, 24 | -3.59 % | pass |
| chain | start fall cout fall | 2.9017 | 2.9659 | 24, 24 | -2.17 % | pass |
| carry | cin rise cout rise | 1.0136 | 1.0291 | 16, 16 | -1.50 % | pass |
| carry | cin fall cout fall | 2.3650 | 2.3394 | 16, 16 | +1.09 % | pass |
| nand_clkinv | start rise y rise | 0.2507 | 0.2486 | 1, 1 | +0.85 % | pass |
| nand_clkinv | start fall y fall | 0.3793 | 0.3878 | 1, 1 | -2.20 % | pass |
| buf_clkinv | start rise y fall | 0.4449 | 0.4597 | 1, 1 | -3.22 % | pass |
| buf_clkinv | start fall y rise | 0.3063 | 0.3042 | 1, 1 | +0.70 % | pass |
| nand_nand4b | start rise y rise | 0.2161 | 0.2286 | 1, 1 | -5.46 % | pass |
| nand_nand4b | start fall y fall | 0.2908 | 0.2925 | 1, 1 | -0.58 % | pass |
| nand_nand4b | start rise y rise at 0.02 ns | 0.1859 | 0.2009 | 1, 1 | -7.44 % | pass |
| nand_nand4b | start fall y fall at 0.02 ns | 0.2489 | 0.2506 | 1, 1 | -0.66 % | pass |
| clkinv_nand_nand4b | start rise y fall | 0.2872 | 0.2906 | 1, 1 | -1.17 % | pass |
| clkinv_nand_nand4b | start fall y rise | 0.2573 | 0.2728 | 1, 1 | -5.68 % | pass |
| clkinv_nand_nand4b | start rise y fall at 0.02 ns | 0.2652 | 0.2698 | 1, 1 | -1.71 % | pass |
| clkinv_nand_nand4b | start fall y rise at 0.02 ns | 0.2116 | 0.2296 | 1, 1 | -7.84 % | pass |
| alu4 | worst cout | 2.4568 | 2.4288 | 16, 8 | +1.16 % | pass |
| alu4 | worst y[0] | 1.3390 | 1.3495 | 64, 8 | -0.78 % | pass |
| alu4 | worst y[1] | 1.9102 | 1.9228 | 32, 4 | -0.65 % | pass |
| alu4 | worst y[2] | 2.4903 | 2.5001 | 16, 8 | -0.39 % | pass |
| alu4 | worst y[3] | 3.0705 | 3.0653 | 8, 8 | +0.17 % | pass |
| alu4 | worst zero | 0.8270 | 0.8294 | 54, 18 | -0.29 % | pass |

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
- nand_nand4b start rise y rise: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start rise y rise at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## nbti_10y_sine25C125C_skew

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.9495 | 2.0396 | 24, 24 | -4.42 % | pass |
| chain | start rise cout fall | 2.3745 | 2.4405 | 24, 24 | -2.70 % | pass |
| chain | start fall cout rise | 2.2585 | 2.3325 | 24, 24 | -3.17 % | pass |
| chain | start fall cout fall | 2.9274 | 2.9797 | 24, 24 | -1.75 % | pass |
| carry | cin rise cout rise | 1.0164 | 1.0315 | 16, 16 | -1.46 % | pass |
| carry | cin fall cout fall | 2.3690 | 2.3409 | 16, 16 | +1.20 % | pass |
| nand_clkinv | start rise y rise | 0.2535 | 0.2528 | 1, 1 | +0.28 % | pass |
| nand_clkinv | start fall y fall | 0.3774 | 0.3855 | 1, 1 | -2.09 % | pass |
| buf_clkinv | start rise y fall | 0.4426 | 0.4568 | 1, 1 | -3.11 % | pass |
| buf_clkinv | start fall y rise | 0.3085 | 0.3074 | 1, 1 | +0.37 % | pass |
| nand_nand4b | start rise y rise | 0.2207 | 0.2341 | 1, 1 | -5.71 % | pass |
| nand_nand4b | start fall y fall | 0.2901 | 0.2915 | 1, 1 | -0.49 % | pass |
| nand_nand4b | start rise y rise at 0.02 ns | 0.1905 | 0.2064 | 1, 1 | -7.71 % | pass |
| nand_nand4b | start fall y fall at 0.02 ns | 0.2483 | 0.2496 | 1, 1 | -0.55 % | pass |
| clkinv_nand_nand4b | start rise y fall | 0.2866 | 0.2897 | 1, 1 | -1.10 % | pass |
| clkinv_nand_nand4b | start fall y rise | 0.2641 | 0.2806 | 1, 1 | -5.87 % | pass |
| clkinv_nand_nand4b | start rise y fall at 0.02 ns | 0.2645 | 0.2689 | 1, 1 | -1.62 % | pass |
| clkinv_nand_nand4b | start fall y rise at 0.02 ns | 0.2172 | 0.2363 | 1, 1 | -8.06 % | pass |
| alu4 | worst cout | 2.4831 | 2.4319 | 16, 8 | +2.11 % | pass |
| alu4 | worst y[0] | 1.3377 | 1.3272 | 64, 8 | +0.80 % | pass |
| alu4 | worst y[1] | 1.9087 | 1.9008 | 32, 4 | +0.42 % | pass |
| alu4 | worst y[2] | 2.4901 | 2.4763 | 16, 8 | +0.55 % | pass |
| alu4 | worst y[3] | 3.0715 | 3.0434 | 8, 8 | +0.92 % | pass |
| alu4 | worst zero | 0.8698 | 0.8728 | 54, 18 | -0.35 % | pass |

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
- nand_nand4b start rise y rise: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start rise y rise at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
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
| nand_nand4b | not run | | | | | the corner withholds sky130_fd_sc_hd__nand4b_4 (build:liberty:sky130_fd_sc_hd__nand4b_4/ss_100C_1v60/present) |
| clkinv_nand_nand4b | not run | | | | | the corner withholds sky130_fd_sc_hd__nand4b_4 (build:liberty:sky130_fd_sc_hd__nand4b_4/ss_100C_1v60/present) |
| alu4 | not run | | | | | the corner withholds sky130_fd_sc_hd__fa_1 (duty_corner_ss:liberty:sky130_fd_sc_hd__fa_1/ss_100C_1v60/present), sky130_fd_sc_hd__mux2i_2 (build:liberty:sky130_fd_sc_hd__mux2i_2/ss_100C_1v60/present) |
| nand_clkinv | start rise y rise | 0.2821 | 0.2716 | 1, 1 | +3.86 % | pass |
| nand_clkinv | start fall y fall | 0.3490 | 0.3570 | 1, 1 | -2.25 % | pass |
| buf_clkinv | start rise y fall | 0.4238 | 0.4382 | 1, 1 | -3.28 % | pass |
| buf_clkinv | start fall y rise | 0.2862 | 0.2800 | 1, 1 | +2.19 % | pass |

- nand_clkinv start rise y rise: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- nand_clkinv start fall y fall: start > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > y. Slowest under nand_b=1.
- buf_clkinv start rise y fall: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.
- buf_clkinv start fall y rise: start > u_buf buf_1 A-X > u_inv clkinv_8 A-Y > y. Slowest under no side input.

## tt_025C_1v80

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.5846 | 1.6317 | 24, 24 | -2.89 % | pass |
| chain | start rise cout fall | 1.8335 | 1.8691 | 24, 24 | -1.90 % | pass |
| chain | start fall cout rise | 1.7635 | 1.8267 | 24, 24 | -3.46 % | pass |
| chain | start fall cout fall | 2.1904 | 2.2416 | 24, 24 | -2.28 % | pass |
| carry | cin rise cout rise | 0.8115 | 0.8261 | 16, 16 | -1.76 % | pass |
| carry | cin fall cout fall | 1.7048 | 1.6892 | 16, 16 | +0.92 % | pass |
| nand_clkinv | start rise y rise | 0.2250 | 0.2158 | 1, 1 | +4.27 % | pass |
| nand_clkinv | start fall y fall | 0.2974 | 0.3004 | 1, 1 | -1.00 % | pass |
| buf_clkinv | start rise y fall | 0.3556 | 0.3628 | 1, 1 | -1.98 % | pass |
| buf_clkinv | start fall y rise | 0.2549 | 0.2488 | 1, 1 | +2.45 % | pass |
| nand_nand4b | start rise y rise | 0.1861 | 0.1916 | 1, 1 | -2.88 % | pass |
| nand_nand4b | start fall y fall | 0.2367 | 0.2392 | 1, 1 | -1.06 % | pass |
| nand_nand4b | start rise y rise at 0.02 ns | 0.1568 | 0.1641 | 1, 1 | -4.49 % | pass |
| nand_nand4b | start fall y fall at 0.02 ns | 0.2013 | 0.2040 | 1, 1 | -1.32 % | pass |
| clkinv_nand_nand4b | start rise y fall | 0.2397 | 0.2431 | 1, 1 | -1.38 % | pass |
| clkinv_nand_nand4b | start fall y rise | 0.2060 | 0.2146 | 1, 1 | -3.98 % | pass |
| clkinv_nand_nand4b | start rise y fall at 0.02 ns | 0.2183 | 0.2228 | 1, 1 | -2.03 % | pass |
| clkinv_nand_nand4b | start fall y rise at 0.02 ns | 0.1748 | 0.1847 | 1, 1 | -5.40 % | pass |
| alu4 | worst cout | 1.7645 | 1.7501 | 16, 8 | +0.82 % | pass |
| alu4 | worst y[0] | 0.9683 | 0.9786 | 64, 8 | -1.06 % | pass |
| alu4 | worst y[1] | 1.3809 | 1.3893 | 32, 4 | -0.61 % | pass |
| alu4 | worst y[2] | 1.7960 | 1.8023 | 16, 8 | -0.34 % | pass |
| alu4 | worst y[3] | 2.2112 | 2.2090 | 8, 8 | +0.10 % | pass |
| alu4 | worst zero | 0.5804 | 0.5833 | 54, 18 | -0.50 % | pass |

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
- nand_nand4b start rise y rise: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start rise y rise at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## tt_100C_1v80

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.6041 | 1.6486 | 24, 24 | -2.70 % | pass |
| chain | start rise cout fall | 1.8038 | 1.8383 | 24, 24 | -1.88 % | pass |
| chain | start fall cout rise | 1.7378 | 1.8051 | 24, 24 | -3.73 % | pass |
| chain | start fall cout fall | 2.1206 | 2.1763 | 24, 24 | -2.56 % | pass |
| carry | cin rise cout rise | 0.8209 | 0.8363 | 16, 16 | -1.84 % | pass |
| carry | cin fall cout fall | 1.6272 | 1.6161 | 16, 16 | +0.68 % | pass |
| nand_clkinv | start rise y rise | 0.2351 | 0.2247 | 1, 1 | +4.65 % | pass |
| nand_clkinv | start fall y fall | 0.2828 | 0.2839 | 1, 1 | -0.40 % | pass |
| buf_clkinv | start rise y fall | 0.3468 | 0.3515 | 1, 1 | -1.35 % | pass |
| buf_clkinv | start fall y rise | 0.2525 | 0.2455 | 1, 1 | +2.87 % | pass |
| nand_nand4b | start rise y rise | 0.1919 | 0.1966 | 1, 1 | -2.37 % | pass |
| nand_nand4b | start fall y fall | 0.2357 | 0.2384 | 1, 1 | -1.11 % | pass |
| nand_nand4b | start rise y rise at 0.02 ns | 0.1649 | 0.1708 | 1, 1 | -3.46 % | pass |
| nand_nand4b | start fall y fall at 0.02 ns | 0.2038 | 0.2067 | 1, 1 | -1.42 % | pass |
| clkinv_nand_nand4b | start rise y fall | 0.2434 | 0.2472 | 1, 1 | -1.53 % | pass |
| clkinv_nand_nand4b | start fall y rise | 0.2050 | 0.2127 | 1, 1 | -3.62 % | pass |
| clkinv_nand_nand4b | start rise y fall at 0.02 ns | 0.2229 | 0.2278 | 1, 1 | -2.14 % | pass |
| clkinv_nand_nand4b | start fall y rise at 0.02 ns | 0.1817 | 0.1902 | 1, 1 | -4.45 % | pass |
| alu4 | worst cout | 1.6831 | 1.6735 | 16, 8 | +0.58 % | pass |
| alu4 | worst y[0] | 0.9194 | 0.9295 | 64, 8 | -1.09 % | pass |
| alu4 | worst y[1] | 1.3138 | 1.3214 | 32, 4 | -0.57 % | pass |
| alu4 | worst y[2] | 1.7097 | 1.7162 | 16, 8 | -0.38 % | pass |
| alu4 | worst y[3] | 2.1056 | 2.1058 | 8, 8 | -0.01 % | pass |
| alu4 | worst zero | 0.5334 | 0.5378 | 54, 18 | -0.81 % | pass |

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
- nand_nand4b start rise y rise: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start rise y rise at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## whatif_pfet_50mv

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.6449 | 1.6981 | 24, 24 | -3.13 % | pass |
| chain | start rise cout fall | 1.9250 | 1.9649 | 24, 24 | -2.03 % | pass |
| chain | start fall cout rise | 1.8513 | 1.9175 | 24, 24 | -3.45 % | pass |
| chain | start fall cout fall | 2.3149 | 2.3687 | 24, 24 | -2.27 % | pass |
| carry | cin rise cout rise | 0.8439 | 0.8603 | 16, 16 | -1.91 % | pass |
| carry | cin fall cout fall | 1.8204 | 1.8016 | 16, 16 | +1.04 % | pass |
| nand_clkinv | start rise y rise | 0.2300 | 0.2218 | 1, 1 | +3.70 % | pass |
| nand_clkinv | start fall y fall | 0.3106 | 0.3147 | 1, 1 | -1.30 % | pass |
| buf_clkinv | start rise y fall | 0.3693 | 0.3781 | 1, 1 | -2.34 % | pass |
| buf_clkinv | start fall y rise | 0.2645 | 0.2589 | 1, 1 | +2.18 % | pass |
| nand_nand4b | start rise y rise | 0.1910 | 0.1978 | 1, 1 | -3.44 % | pass |
| nand_nand4b | start fall y fall | 0.2457 | 0.2481 | 1, 1 | -0.95 % | pass |
| nand_nand4b | start rise y rise at 0.02 ns | 0.1615 | 0.1703 | 1, 1 | -5.16 % | pass |
| nand_nand4b | start fall y fall at 0.02 ns | 0.2089 | 0.2113 | 1, 1 | -1.15 % | pass |
| clkinv_nand_nand4b | start rise y fall | 0.2472 | 0.2505 | 1, 1 | -1.32 % | pass |
| clkinv_nand_nand4b | start fall y rise | 0.2155 | 0.2253 | 1, 1 | -4.35 % | pass |
| clkinv_nand_nand4b | start rise y fall at 0.02 ns | 0.2257 | 0.2302 | 1, 1 | -1.94 % | pass |
| clkinv_nand_nand4b | start fall y rise at 0.02 ns | 0.1807 | 0.1922 | 1, 1 | -5.99 % | pass |
| alu4 | worst cout | 1.8856 | 1.8674 | 16, 8 | +0.98 % | pass |
| alu4 | worst y[0] | 1.0311 | 1.0408 | 64, 8 | -0.93 % | pass |
| alu4 | worst y[1] | 1.4713 | 1.4801 | 32, 4 | -0.60 % | pass |
| alu4 | worst y[2] | 1.9153 | 1.9206 | 16, 8 | -0.27 % | pass |
| alu4 | worst y[3] | 2.3594 | 2.3553 | 8, 8 | +0.17 % | pass |
| alu4 | worst zero | 0.6255 | 0.6287 | 54, 18 | -0.51 % | pass |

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
- nand_nand4b start rise y rise: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start rise y rise at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- nand_nand4b start fall y fall at 0.02 ns: start > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start rise y fall at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- clkinv_nand_nand4b start fall y rise at 0.02 ns: start > u_inv clkinv_8 A-Y > u_nand nand2_1 A-Y > u_nand4 nand4b_4 B-Y > y. Slowest under a_n=0 c=1 d=1 nand_b=1.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.
