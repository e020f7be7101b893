# Signoff of the refined libraries at every corner

Grid refinement grows each table where a grid cell's centre misses half of the bound (5 % or 2 ps), so signoff's own check between grid points meets tables that are denser than the kit's. We ran `signoff run` with `--only liberty,logic,arcs,reference` on the libraries of one build of all eight cells at all five missions that `make` builds. The build was made from the sources of commit 81f971e (`make -j4 libs JOBS=2` on eight CPUs, into a build folder of its own). Two temporary configurations were used, with the corners and cells of signoff/duty_corner.toml. The first named the two CI corners. The second named the three corners outside CI, each with an unlike_kit reason. Neither configuration was committed.

| Corners | liberty | logic | arcs | reference |
|---|---|---|---|---|
| tt_025C_1v80, nbti_10y_sine25C125C_p50 | 56 of 56 | 18 of 18 | 580 of 580 | pass, kit median 17.45 % over 12,084 entries at tt_025C_1v80 (xor3_1 furthest, 26.3 %) |
| nbti_10y_const25C_p50, nbti_10y_sine25C125C_skew, whatif_pfet_50mv | 84 of 84 | 27 of 27 | 876 of 876 | not applicable (unlike_kit) |

No cell was withheld at any corner. Every final centre came within the bound, and each of the five cells that signoff/pending held back for a miss between grid points on the shipped grid now passes there. These were clkinv_8, nand2_1 and mux2i_2 at nbti_10y_sine25C125C_p50, mux2i_2 at nbti_10y_const25C_p50 and whatif_pfet_50mv, and nand2_1 at nbti_10y_sine25C125C_skew.

The arcs items of the CI corners give table_ps and ngspice_ps for each delay and slew, on and between grid points. We took each item's error over its bound. For a delay the error is against the slowest state. For a slew it is the distance from the range of the states, which is how signoff judges a slew. The largest was 0.43 of the bound, on xor3_1 B to X (positive unate) rise delay between grid points at nbti_10y_sine25C125C_p50. Next came fa_1 B to COUT rise delay at the same corner (0.38) and buf_1 A to X fall delay at tt_025C_1v80 (0.35). On the shipped grids the same check had missed by up to -18.3 % (nand2_1 A to Y cell_fall at slew 1.075 ns, load 2.392 fF, at nbti_10y_sine25C125C_p50, in a signoff run on eight-cell trial libraries of commit 51757f5).

The unseen-point figures of every corner are in reports/unseen_points.md.
