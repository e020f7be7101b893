# Signoff of the extracted corners

Every mission at the typical process is now built on magic's C-only extraction of the kit's layout. CI signs off two of them, tt_025C_1v80 (signoff/duty_corner.toml) and nbti_10y_sine25C125C_p50 (signoff/duty_corner_nbti.toml). We ran signoff on the libraries of one build of all eight cells at all nine missions, made by `make` on a clean clone of commit 4333b9f, to cover the other corners too. The merged libraries were the ones that make wrote, with signoff/pending of commit 7731553, so no cell was withheld at any corner at the typical process. Three temporary configurations were used, and none was committed:

- signoff/duty_corner.toml of commit 646919b, which gives signoff the extraction through its `extracted` key;
- one naming tt_100C_1v80 in the same way;
- one naming the six aged corners at the typical process, each with an unlike_kit reason, with the aged netlists through the `netlist` key, as signoff/duty_corner_nbti.toml does for one of them.

| Corners | liberty | logic | arcs | reference |
|---|---|---|---|---|
| tt_025C_1v80 | 28 of 28 | 9 of 9 | 278 of 278 | pass, kit median 6.44 % (bound 10 % for extracted netlists) |
| tt_100C_1v80 | 28 of 28 | 9 of 9 | 278 of 278 | pass, kit median 5.81 % |
| nbti_10y_const25C_p50, nbti_10y_sine25C125C_p50, nbti_10y_sine25C125C_skew, act_alu4_rand4k_10y_sine25C125C, act_alu4_low4k_10y_sine25C125C, whatif_pfet_50mv | 168 of 168 | 54 of 54 | 1668 of 1668 | not applicable (unlike_kit) |

signoff's extracted key takes only an extraction, and refused the aged fresh netlist of tt_025C_1v80 because its 0 V sources are neither kit devices, resistors nor capacitors. The fresh corners are therefore signed off on build/extracted/CELL.sp, the extraction that they were aged from. The runs used `--only liberty,logic,arcs,reference` (without reference for the aged corners), so the lock, the planted faults and the goals were not run here. CI runs them.

The medians per cell and table class are in reports/corners.md and reports/reference.md, and ss_100C_1v60, which keeps the plain netlists, is described in the README's section on extracted netlists.
