# Timed paths

OpenSTA's path delays on each corner's library against ngspice runs of the whole design, built from the subcircuits that the corner was characterised on. Each path is simulated under the side input vectors that keep every stage sensitised, and OpenSTA is compared with the slowest. The bound is 10 % of the ngspice delay.

Made by make designs from the sources of commit 8d01523.

## Worst error per corner

| Corner | Paths | Worst error | Path | Designs not run |
|---|---|---|---|---|
| act_alu4_low4k_10y_sine25C125C | 12 | -1.95 % | carry cin rise cout rise | none |
| act_alu4_rand4k_10y_sine25C125C | 12 | -1.84 % | carry cin rise cout rise | none |
| nbti_10y_const25C_p50 | 12 | -1.91 % | carry cin rise cout rise | none |
| nbti_10y_sine25C125C_p50 | 12 | -1.82 % | carry cin rise cout rise | none |
| nbti_10y_sine25C125C_skew | 12 | +2.39 % | alu4 worst cout | none |
| ss_100C_1v60 | 0 | | | chain, carry, alu4 |
| tt_025C_1v80 | 12 | -1.74 % | carry cin rise cout rise | none |
| tt_100C_1v80 | 12 | -1.74 % | carry cin rise cout rise | none |
| whatif_pfet_50mv | 12 | -1.94 % | carry cin rise cout rise | none |

## Mapping and SDF

| Corner | Mapping | SDF |
|---|---|---|
| act_alu4_low4k_10y_sine25C125C | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| act_alu4_rand4k_10y_sine25C125C | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.002 ps. |
| nbti_10y_const25C_p50 | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| nbti_10y_sine25C125C_p50 | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| nbti_10y_sine25C125C_skew | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| ss_100C_1v60 | alu4: Pass. | alu4: Not run. The netlist needs cells that the library of ss_100C_1v60 does not hold, so OpenSTA could not time it at this corner. |
| tt_025C_1v80 | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.002 ps. |
| tt_100C_1v80 | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| whatif_pfet_50mv | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.002 ps. |

## act_alu4_low4k_10y_sine25C125C

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.9847 | 2.0197 | 24, 24 | -1.73 % | pass |
| chain | start rise cout fall | 2.4931 | 2.5059 | 24, 24 | -0.51 % | pass |
| chain | start fall cout rise | 2.3850 | 2.3927 | 24, 24 | -0.32 % | pass |
| chain | start fall cout fall | 3.1110 | 3.0964 | 24, 24 | +0.47 % | pass |
| carry | cin rise cout rise | 0.9072 | 0.9253 | 16, 16 | -1.95 % | pass |
| carry | cin fall cout fall | 2.5925 | 2.5594 | 16, 16 | +1.29 % | pass |
| alu4 | worst cout | 2.6859 | 2.6549 | 16, 8 | +1.17 % | pass |
| alu4 | worst y[0] | 1.3744 | 1.3782 | 64, 8 | -0.27 % | pass |
| alu4 | worst y[1] | 2.0032 | 2.0077 | 32, 4 | -0.22 % | pass |
| alu4 | worst y[2] | 2.6409 | 2.6406 | 16, 8 | +0.01 % | pass |
| alu4 | worst y[3] | 3.2786 | 3.2584 | 8, 8 | +0.62 % | pass |
| alu4 | worst zero | 0.9234 | 0.9131 | 54, 18 | +1.12 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=0 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## act_alu4_rand4k_10y_sine25C125C

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 2.0096 | 2.0444 | 24, 24 | -1.70 % | pass |
| chain | start rise cout fall | 2.4372 | 2.4510 | 24, 24 | -0.56 % | pass |
| chain | start fall cout rise | 2.3344 | 2.3411 | 24, 24 | -0.28 % | pass |
| chain | start fall cout fall | 2.9797 | 2.9645 | 24, 24 | +0.51 % | pass |
| carry | cin rise cout rise | 0.9986 | 1.0173 | 16, 16 | -1.84 % | pass |
| carry | cin fall cout fall | 2.4154 | 2.3850 | 16, 16 | +1.27 % | pass |
| alu4 | worst cout | 2.4966 | 2.4746 | 16, 8 | +0.89 % | pass |
| alu4 | worst y[0] | 1.3454 | 1.3603 | 64, 8 | -1.10 % | pass |
| alu4 | worst y[1] | 1.9305 | 1.9454 | 32, 4 | -0.77 % | pass |
| alu4 | worst y[2] | 2.5237 | 2.5335 | 16, 8 | -0.39 % | pass |
| alu4 | worst y[3] | 3.1168 | 3.1097 | 8, 8 | +0.23 % | pass |
| alu4 | worst zero | 0.8419 | 0.8312 | 54, 18 | +1.29 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## nbti_10y_const25C_p50

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.8694 | 1.8953 | 24, 24 | -1.37 % | pass |
| chain | start rise cout fall | 2.2284 | 2.2360 | 24, 24 | -0.34 % | pass |
| chain | start fall cout rise | 2.1488 | 2.1562 | 24, 24 | -0.34 % | pass |
| chain | start fall cout fall | 2.7106 | 2.7007 | 24, 24 | +0.37 % | pass |
| carry | cin rise cout rise | 0.9391 | 0.9574 | 16, 16 | -1.91 % | pass |
| carry | cin fall cout fall | 2.1325 | 2.0996 | 16, 16 | +1.57 % | pass |
| alu4 | worst cout | 2.2114 | 2.1775 | 16, 8 | +1.55 % | pass |
| alu4 | worst y[0] | 1.2069 | 1.2128 | 64, 8 | -0.48 % | pass |
| alu4 | worst y[1] | 1.7214 | 1.7250 | 32, 4 | -0.21 % | pass |
| alu4 | worst y[2] | 2.2443 | 2.2402 | 16, 8 | +0.18 % | pass |
| alu4 | worst y[3] | 2.7672 | 2.7475 | 8, 8 | +0.72 % | pass |
| alu4 | worst zero | 0.7485 | 0.7387 | 54, 18 | +1.33 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## nbti_10y_sine25C125C_p50

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 2.0127 | 2.0480 | 24, 24 | -1.72 % | pass |
| chain | start rise cout fall | 2.4370 | 2.4504 | 24, 24 | -0.55 % | pass |
| chain | start fall cout rise | 2.3387 | 2.3463 | 24, 24 | -0.32 % | pass |
| chain | start fall cout fall | 2.9807 | 2.9666 | 24, 24 | +0.48 % | pass |
| carry | cin rise cout rise | 1.0110 | 1.0297 | 16, 16 | -1.82 % | pass |
| carry | cin fall cout fall | 2.3718 | 2.3410 | 16, 16 | +1.32 % | pass |
| alu4 | worst cout | 2.4637 | 2.4283 | 16, 8 | +1.46 % | pass |
| alu4 | worst y[0] | 1.3461 | 1.3491 | 64, 8 | -0.22 % | pass |
| alu4 | worst y[1] | 1.9197 | 1.9229 | 32, 4 | -0.17 % | pass |
| alu4 | worst y[2] | 2.5021 | 2.5005 | 16, 8 | +0.06 % | pass |
| alu4 | worst y[3] | 3.0845 | 3.0653 | 8, 8 | +0.62 % | pass |
| alu4 | worst zero | 0.8404 | 0.8294 | 54, 18 | +1.32 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=1 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## nbti_10y_sine25C125C_skew

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 2.0024 | 2.0388 | 24, 24 | -1.79 % | pass |
| chain | start rise cout fall | 2.4298 | 2.4398 | 24, 24 | -0.41 % | pass |
| chain | start fall cout rise | 2.3358 | 2.3325 | 24, 24 | +0.14 % | pass |
| chain | start fall cout fall | 3.0075 | 2.9806 | 24, 24 | +0.90 % | pass |
| carry | cin rise cout rise | 1.0136 | 1.0315 | 16, 16 | -1.74 % | pass |
| carry | cin fall cout fall | 2.3758 | 2.3387 | 16, 16 | +1.59 % | pass |
| alu4 | worst cout | 2.4900 | 2.4318 | 16, 8 | +2.39 % | pass |
| alu4 | worst y[0] | 1.3455 | 1.3272 | 64, 8 | +1.38 % | pass |
| alu4 | worst y[1] | 1.9188 | 1.9005 | 32, 4 | +0.96 % | pass |
| alu4 | worst y[2] | 2.5025 | 2.4775 | 16, 8 | +1.01 % | pass |
| alu4 | worst y[3] | 3.0861 | 3.0434 | 8, 8 | +1.40 % | pass |
| alu4 | worst zero | 0.8830 | 0.8724 | 54, 18 | +1.22 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=1 xor_c=1.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=1 xor_c=0.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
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


## tt_025C_1v80

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.6204 | 1.6314 | 24, 24 | -0.67 % | pass |
| chain | start rise cout fall | 1.8715 | 1.8689 | 24, 24 | +0.14 % | pass |
| chain | start fall cout rise | 1.8219 | 1.8268 | 24, 24 | -0.27 % | pass |
| chain | start fall cout fall | 2.2510 | 2.2418 | 24, 24 | +0.41 % | pass |
| carry | cin rise cout rise | 0.8117 | 0.8261 | 16, 16 | -1.74 % | pass |
| carry | cin fall cout fall | 1.7106 | 1.6892 | 16, 16 | +1.27 % | pass |
| alu4 | worst cout | 1.7703 | 1.7501 | 16, 8 | +1.16 % | pass |
| alu4 | worst y[0] | 0.9696 | 0.9786 | 64, 8 | -0.92 % | pass |
| alu4 | worst y[1] | 1.3842 | 1.3894 | 32, 4 | -0.37 % | pass |
| alu4 | worst y[2] | 1.8013 | 1.8022 | 16, 8 | -0.05 % | pass |
| alu4 | worst y[3] | 2.2184 | 2.2090 | 8, 8 | +0.43 % | pass |
| alu4 | worst zero | 0.5905 | 0.5833 | 54, 18 | +1.23 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## tt_100C_1v80

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.6411 | 1.6486 | 24, 24 | -0.46 % | pass |
| chain | start rise cout fall | 1.8428 | 1.8383 | 24, 24 | +0.24 % | pass |
| chain | start fall cout rise | 1.7965 | 1.8049 | 24, 24 | -0.46 % | pass |
| chain | start fall cout fall | 2.1813 | 2.1771 | 24, 24 | +0.19 % | pass |
| carry | cin rise cout rise | 0.8218 | 0.8363 | 16, 16 | -1.74 % | pass |
| carry | cin fall cout fall | 1.6334 | 1.6163 | 16, 16 | +1.06 % | pass |
| alu4 | worst cout | 1.6894 | 1.6735 | 16, 8 | +0.95 % | pass |
| alu4 | worst y[0] | 0.9205 | 0.9295 | 64, 8 | -0.97 % | pass |
| alu4 | worst y[1] | 1.3171 | 1.3213 | 32, 4 | -0.32 % | pass |
| alu4 | worst y[2] | 1.7150 | 1.7162 | 16, 8 | -0.07 % | pass |
| alu4 | worst y[3] | 2.1130 | 2.1058 | 8, 8 | +0.34 % | pass |
| alu4 | worst zero | 0.5438 | 0.5378 | 54, 18 | +1.11 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=1 b[0]=0 b[1]=0 b[2]=0 b[3]=0.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## whatif_pfet_50mv

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.6830 | 1.6980 | 24, 24 | -0.88 % | pass |
| chain | start rise cout fall | 1.9654 | 1.9649 | 24, 24 | +0.03 % | pass |
| chain | start fall cout rise | 1.9117 | 1.9172 | 24, 24 | -0.28 % | pass |
| chain | start fall cout fall | 2.3777 | 2.3674 | 24, 24 | +0.44 % | pass |
| carry | cin rise cout rise | 0.8436 | 0.8603 | 16, 16 | -1.94 % | pass |
| carry | cin fall cout fall | 1.8264 | 1.8016 | 16, 16 | +1.38 % | pass |
| alu4 | worst cout | 1.8916 | 1.8674 | 16, 8 | +1.30 % | pass |
| alu4 | worst y[0] | 1.0332 | 1.0408 | 64, 8 | -0.73 % | pass |
| alu4 | worst y[1] | 1.4754 | 1.4801 | 32, 4 | -0.32 % | pass |
| alu4 | worst y[2] | 1.9215 | 1.9206 | 16, 8 | +0.05 % | pass |
| alu4 | worst y[3] | 2.3676 | 2.3552 | 8, 8 | +0.52 % | pass |
| alu4 | worst zero | 0.6362 | 0.6287 | 54, 18 | +1.19 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[1]=0 a[2]=0 a[3]=1 b[0]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: a[0] > bit_slice[0].u_fa fa_1 A-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.
