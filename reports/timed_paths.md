# Timed paths

OpenSTA's path delays on each corner's library against ngspice runs of the whole design, built from the subcircuits that the corner was characterised on. Each path is simulated under the side input vectors that keep every stage sensitised, and OpenSTA is compared with the slowest. The bound is 10 % of the ngspice delay.

Made by make designs from the sources of commit 6c4bd26.

## Worst error per corner

| Corner | Paths | Worst error | Path | Designs not run |
|---|---|---|---|---|
| act_alu4_low4k_10y_sine25C125C | 12 | +5.32 % | alu4 worst cout | none |
| act_alu4_rand4k_10y_sine25C125C | 12 | +4.82 % | alu4 worst cout | none |
| nbti_10y_const25C_p50 | 12 | +4.95 % | alu4 worst cout | none |
| nbti_10y_sine25C125C_p50 | 12 | +5.19 % | alu4 worst cout | none |
| nbti_10y_sine25C125C_skew | 12 | +6.67 % | alu4 worst cout | none |
| ss_100C_1v60 | 0 | | | chain, carry, alu4 |
| tt_025C_1v80 | 12 | +5.05 % | alu4 worst cout | none |
| tt_100C_1v80 | 12 | +4.84 % | alu4 worst cout | none |
| whatif_pfet_50mv | 12 | +5.01 % | alu4 worst cout | none |

## Mapping and SDF

| Corner | Mapping | SDF |
|---|---|---|
| act_alu4_low4k_10y_sine25C125C | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| act_alu4_rand4k_10y_sine25C125C | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| nbti_10y_const25C_p50 | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| nbti_10y_sine25C125C_p50 | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| nbti_10y_sine25C125C_skew | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.002 ps. |
| ss_100C_1v60 | alu4: Pass. | alu4: Not run. The netlist needs cells that the library of ss_100C_1v60 does not hold, so OpenSTA could not time it at this corner. |
| tt_025C_1v80 | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| tt_100C_1v80 | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |
| whatif_pfet_50mv | alu4: Pass. | alu4: Pass. All 12 endpoint edges agree to 1 ps, the largest difference being 0.001 ps. |

## act_alu4_low4k_10y_sine25C125C

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.3615 | 1.3864 | 24, 24 | -1.80 % | pass |
| chain | start rise cout fall | 1.6363 | 1.6522 | 24, 24 | -0.96 % | pass |
| chain | start fall cout rise | 1.6762 | 1.6971 | 24, 24 | -1.23 % | pass |
| chain | start fall cout fall | 2.0418 | 2.0514 | 24, 24 | -0.47 % | pass |
| carry | cin rise cout rise | 0.5677 | 0.5744 | 16, 16 | -1.17 % | pass |
| carry | cin fall cout fall | 1.5903 | 1.5604 | 16, 16 | +1.91 % | pass |
| alu4 | worst cout | 1.6188 | 1.5371 | 16, 8 | +5.32 % | pass |
| alu4 | worst y[0] | 0.9147 | 0.8863 | 64, 8 | +3.20 % | pass |
| alu4 | worst y[1] | 1.2889 | 1.2512 | 32, 4 | +3.02 % | pass |
| alu4 | worst y[2] | 1.6678 | 1.6214 | 16, 8 | +2.86 % | pass |
| alu4 | worst y[3] | 2.0467 | 1.9801 | 8, 8 | +3.36 % | pass |
| alu4 | worst zero | 0.7754 | 0.7675 | 54, 18 | +1.02 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: b[0] > bit_slice[0].u_fa fa_1 B-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=1 b[1]=0 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[2]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## act_alu4_rand4k_10y_sine25C125C

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.3829 | 1.4084 | 24, 24 | -1.82 % | pass |
| chain | start rise cout fall | 1.6025 | 1.6186 | 24, 24 | -1.00 % | pass |
| chain | start fall cout rise | 1.6411 | 1.6606 | 24, 24 | -1.17 % | pass |
| chain | start fall cout fall | 1.9516 | 1.9606 | 24, 24 | -0.46 % | pass |
| carry | cin rise cout rise | 0.6254 | 0.6312 | 16, 16 | -0.91 % | pass |
| carry | cin fall cout fall | 1.4735 | 1.4490 | 16, 16 | +1.68 % | pass |
| alu4 | worst cout | 1.4955 | 1.4268 | 16, 8 | +4.82 % | pass |
| alu4 | worst y[0] | 0.9019 | 0.9264 | 64, 8 | -2.64 % | pass |
| alu4 | worst y[1] | 1.2460 | 1.2198 | 32, 4 | +2.15 % | pass |
| alu4 | worst y[2] | 1.5959 | 1.5636 | 16, 8 | +2.06 % | pass |
| alu4 | worst y[3] | 1.9458 | 1.8947 | 8, 8 | +2.70 % | pass |
| alu4 | worst zero | 0.7069 | 0.6982 | 54, 18 | +1.24 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[1]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[2]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## nbti_10y_const25C_p50

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.2893 | 1.3083 | 24, 24 | -1.45 % | pass |
| chain | start rise cout fall | 1.4775 | 1.4879 | 24, 24 | -0.70 % | pass |
| chain | start fall cout rise | 1.5148 | 1.5330 | 24, 24 | -1.19 % | pass |
| chain | start fall cout fall | 1.7890 | 1.7971 | 24, 24 | -0.46 % | pass |
| carry | cin rise cout rise | 0.5900 | 0.5951 | 16, 16 | -0.85 % | pass |
| carry | cin fall cout fall | 1.3007 | 1.2814 | 16, 16 | +1.51 % | pass |
| alu4 | worst cout | 1.3257 | 1.2632 | 16, 8 | +4.95 % | pass |
| alu4 | worst y[0] | 0.8127 | 0.8309 | 64, 8 | -2.19 % | pass |
| alu4 | worst y[1] | 1.1150 | 1.0898 | 32, 4 | +2.31 % | pass |
| alu4 | worst y[2] | 1.4221 | 1.3907 | 16, 8 | +2.26 % | pass |
| alu4 | worst y[3] | 1.7293 | 1.6818 | 8, 8 | +2.82 % | pass |
| alu4 | worst zero | 0.6285 | 0.6207 | 54, 18 | +1.26 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=1 a[2]=0 a[3]=1 b[0]=1 b[1]=0 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## nbti_10y_sine25C125C_p50

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.3855 | 1.4107 | 24, 24 | -1.79 % | pass |
| chain | start rise cout fall | 1.6021 | 1.6186 | 24, 24 | -1.02 % | pass |
| chain | start fall cout rise | 1.6449 | 1.6643 | 24, 24 | -1.17 % | pass |
| chain | start fall cout fall | 1.9523 | 1.9618 | 24, 24 | -0.48 % | pass |
| carry | cin rise cout rise | 0.6334 | 0.6389 | 16, 16 | -0.86 % | pass |
| carry | cin fall cout fall | 1.4435 | 1.4212 | 16, 16 | +1.57 % | pass |
| alu4 | worst cout | 1.4732 | 1.4005 | 16, 8 | +5.19 % | pass |
| alu4 | worst y[0] | 0.9023 | 0.9205 | 64, 8 | -1.97 % | pass |
| alu4 | worst y[1] | 1.2394 | 1.2081 | 32, 4 | +2.59 % | pass |
| alu4 | worst y[2] | 1.5818 | 1.5445 | 16, 8 | +2.41 % | pass |
| alu4 | worst y[3] | 1.9242 | 1.8680 | 8, 8 | +3.01 % | pass |
| alu4 | worst zero | 0.7055 | 0.6965 | 54, 18 | +1.30 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=0 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[1]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## nbti_10y_sine25C125C_skew

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.3806 | 1.4070 | 24, 24 | -1.87 % | pass |
| chain | start rise cout fall | 1.6011 | 1.6153 | 24, 24 | -0.88 % | pass |
| chain | start fall cout rise | 1.6444 | 1.6559 | 24, 24 | -0.70 % | pass |
| chain | start fall cout fall | 1.9760 | 1.9767 | 24, 24 | -0.03 % | pass |
| carry | cin rise cout rise | 0.6353 | 0.6411 | 16, 16 | -0.91 % | pass |
| carry | cin fall cout fall | 1.4457 | 1.4210 | 16, 16 | +1.74 % | pass |
| alu4 | worst cout | 1.4875 | 1.3946 | 16, 8 | +6.67 % | pass |
| alu4 | worst y[0] | 0.8955 | 0.9012 | 64, 8 | -0.63 % | pass |
| alu4 | worst y[1] | 1.2320 | 1.1799 | 32, 4 | +4.41 % | pass |
| alu4 | worst y[2] | 1.5752 | 1.5166 | 16, 8 | +3.86 % | pass |
| alu4 | worst y[3] | 1.9184 | 1.8398 | 8, 8 | +4.27 % | pass |
| alu4 | worst zero | 0.7411 | 0.7328 | 54, 18 | +1.14 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=1 xor_c=0.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=1 a[2]=0 a[3]=0 b[0]=1 b[1]=0 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[1]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[2]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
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
| chain | start rise cout rise | 1.1266 | 1.1335 | 24, 24 | -0.60 % | pass |
| chain | start rise cout fall | 1.2676 | 1.2676 | 24, 24 | +0.00 % | pass |
| chain | start fall cout rise | 1.2920 | 1.3048 | 24, 24 | -0.98 % | pass |
| chain | start fall cout fall | 1.5104 | 1.5151 | 24, 24 | -0.31 % | pass |
| carry | cin rise cout rise | 0.5102 | 0.5155 | 16, 16 | -1.02 % | pass |
| carry | cin fall cout fall | 1.0606 | 1.0426 | 16, 16 | +1.72 % | pass |
| alu4 | worst cout | 1.0797 | 1.0278 | 16, 8 | +5.05 % | pass |
| alu4 | worst y[0] | 0.6600 | 0.6555 | 64, 8 | +0.68 % | pass |
| alu4 | worst y[1] | 0.9082 | 0.8875 | 32, 4 | +2.33 % | pass |
| alu4 | worst y[2] | 1.1566 | 1.1306 | 16, 8 | +2.30 % | pass |
| alu4 | worst y[3] | 1.4051 | 1.3657 | 8, 8 | +2.88 % | pass |
| alu4 | worst zero | 0.4968 | 0.4903 | 54, 18 | +1.32 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=1 a[1]=0 a[2]=1 a[3]=0 b[0]=0 b[1]=1 b[2]=0 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: b[0] > bit_slice[0].u_fa fa_1 B-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=1 b[1]=1 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[2]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## tt_100C_1v80

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.1468 | 1.1487 | 24, 24 | -0.17 % | pass |
| chain | start rise cout fall | 1.2688 | 1.2649 | 24, 24 | +0.30 % | pass |
| chain | start fall cout rise | 1.2771 | 1.2909 | 24, 24 | -1.06 % | pass |
| chain | start fall cout fall | 1.4788 | 1.4846 | 24, 24 | -0.39 % | pass |
| carry | cin rise cout rise | 0.5198 | 0.5240 | 16, 16 | -0.80 % | pass |
| carry | cin fall cout fall | 1.0207 | 1.0040 | 16, 16 | +1.67 % | pass |
| alu4 | worst cout | 1.0392 | 0.9912 | 16, 8 | +4.84 % | pass |
| alu4 | worst y[0] | 0.6295 | 0.6270 | 64, 8 | +0.40 % | pass |
| alu4 | worst y[1] | 0.8692 | 0.8488 | 32, 4 | +2.41 % | pass |
| alu4 | worst y[2] | 1.1078 | 1.0823 | 16, 8 | +2.36 % | pass |
| alu4 | worst y[3] | 1.3463 | 1.3083 | 8, 8 | +2.90 % | pass |
| alu4 | worst zero | 0.4568 | 0.4504 | 54, 18 | +1.41 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[2]=0 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: b[0] > bit_slice[0].u_fa fa_1 B-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[1]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[2]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.

## whatif_pfet_50mv

| Design | Path | STA (ns) | ngspice, slowest (ns) | Vectors sensitising, simulated | Error | Verdict |
|---|---|---|---|---|---|---|
| chain | start rise cout rise | 1.1673 | 1.1773 | 24, 24 | -0.85 % | pass |
| chain | start rise cout fall | 1.3223 | 1.3247 | 24, 24 | -0.18 % | pass |
| chain | start fall cout rise | 1.3531 | 1.3677 | 24, 24 | -1.07 % | pass |
| chain | start fall cout fall | 1.5877 | 1.5939 | 24, 24 | -0.39 % | pass |
| carry | cin rise cout rise | 0.5313 | 0.5356 | 16, 16 | -0.80 % | pass |
| carry | cin fall cout fall | 1.1274 | 1.1087 | 16, 16 | +1.68 % | pass |
| alu4 | worst cout | 1.1474 | 1.0926 | 16, 8 | +5.01 % | pass |
| alu4 | worst y[0] | 0.7006 | 0.7180 | 64, 8 | -2.41 % | pass |
| alu4 | worst y[1] | 0.9633 | 0.9417 | 32, 4 | +2.30 % | pass |
| alu4 | worst y[2] | 1.2281 | 1.2012 | 16, 8 | +2.24 % | pass |
| alu4 | worst y[3] | 1.4928 | 1.4513 | 8, 8 | +2.86 % | pass |
| alu4 | worst zero | 0.5350 | 0.5282 | 54, 18 | +1.29 % | pass |

- chain start rise cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- chain start rise cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=0 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout rise: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=0.
- chain start fall cout fall: start > u_buf buf_1 A-X > u_nand nand2_1 A-Y > u_inv clkinv_8 A-Y > u_aoi a221oi_1 A1-Y > u_nand4 nand4b_4 B-Y > u_mux mux2i_2 A0-Y > u_xor xor3_1 A-X > u_fa fa_1 A-COUT > cout. Slowest under aoi_a2=1 aoi_b1=1 aoi_b2=0 aoi_c1=0 fa_b=0 fa_cin=1 mux_a1=1 mux_s=0 nand4_a_n=0 nand4_c=1 nand4_d=1 nand_b=1 xor_b=0 xor_c=1.
- carry cin rise cout rise: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- carry cin fall cout fall: cin > u_fa0 fa_1 CIN-COUT > u_fa1 fa_1 CIN-COUT > u_fa2 fa_1 CIN-COUT > u_fa3 fa_1 CIN-COUT > cout. Slowest under a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[0]=1 b[1]=1 b[2]=1 b[3]=1.
- alu4 worst cout: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-COUT > cout. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst y[0]: a[0] > bit_slice[0].u_fa fa_1 A-SUM > _12_ clkinv_8 A-Y > bit_slice[0].u_mux mux2i_2 A0-Y > y[0]. Slowest under a[1]=1 a[2]=0 a[3]=1 b[0]=1 b[1]=0 b[2]=0 b[3]=1 sel=0.
- alu4 worst y[1]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-SUM > _11_ clkinv_8 A-Y > bit_slice[1].u_mux mux2i_2 A0-Y > y[1]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=0 b[3]=0 sel=0.
- alu4 worst y[2]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-SUM > _10_ clkinv_8 A-Y > bit_slice[2].u_mux mux2i_2 A0-Y > y[2]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 sel=0.
- alu4 worst y[3]: b[0] > bit_slice[0].u_fa fa_1 B-COUT > bit_slice[1].u_fa fa_1 CIN-COUT > bit_slice[2].u_fa fa_1 CIN-COUT > bit_slice[3].u_fa fa_1 CIN-SUM > _09_ clkinv_8 A-Y > bit_slice[3].u_mux mux2i_2 A0-Y > y[3]. Slowest under a[0]=1 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 sel=0.
- alu4 worst zero: b[2] > _14_ nand2_1 B-Y > _17_ nand2_1 B-Y > _18_ a221oi_1 C1-Y > zero. Slowest under a[0]=1 a[1]=1 a[2]=1 a[3]=0 b[0]=0 b[1]=0 b[3]=0 sel=1.
