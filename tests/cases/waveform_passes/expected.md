# ECSM waveform passes

We compare two builds of 2 cells at 2 corners to see what the waveform passes change. The before build (tests/cases/waveform_passes/before) was made without them and the after build (tests/cases/waveform_passes/after) with them. The share of a timing table is the worst error of its ECSM waveform at a centre of the final grid over the bound, which is 5 % of the ngspice value or 2 ps, whichever is larger. It is read from waveform_share_after in CELL.unseen.tsv, and a table whose share is above 1 has its ECSM waveforms left out of the library.

The waveform passes an edge took are counted in the after build's CELL.characterise.log, which also gives the kind of every miss that remains. A miss is of the same state when one side state is slowest at the grid-cell centre and at its four corners, which is where a waveform pass can help, and a state switch otherwise. An edge that took a waveform pass and has no left-out line counts as the same state. Transients are the sum of the grid, added and centre transients, and the change is that of the after build in percent of the before build.

## ss_100C_1v60

| Cell | Left out before | Left out after | Same state | State switch | Edges with waveform passes | Transients before | Transients after | Change |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 | 1 | 1 | 1 | 0 | 1 | 920 | 1236 | +34.3 % |
| a21oi_1 | 2 | 1 | 0 | 1 | 1 | 2040 | 2410 | +18.1 % |
| All cells | 3 | 2 | 1 | 1 | 2 | 2960 | 3646 | +23.2 % |

## nbti_10y_sine25C125C_p50

| Cell | Left out before | Left out after | Same state | State switch | Edges with waveform passes | Transients before | Transients after | Change |
|---|---|---|---|---|---|---|---|---|
| clkinv_8 | 1 | 0 | 0 | 0 | 1 | 920 | 969 | +5.3 % |
| a21oi_1 | 1 | 1 | 0 | 1 | 1 | 1943 | 2143 | +10.3 % |
| All cells | 2 | 1 | 0 | 1 | 2 | 2863 | 3112 | +8.7 % |

## Tables that missed or took a waveform pass

Every table that missed the bound in either build or took a waveform pass is listed.

| Corner | Cell | Table | Share before | Kind | Waveform passes | Share after | Grid before | Grid after | Transients before | Transients after |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_100C_1v60 | clkinv_8 | A to Y (negative_unate) fall | 1.214 | same state | 2 | 1.001 | 17x19 | 20x24 | 683 | 999 |
| ss_100C_1v60 | a21oi_1 | A1 to Y (negative_unate) fall | 1.229 | same state | 1 | 0.808 | 17x20 | 20x24 | 717 | 1087 |
| ss_100C_1v60 | a21oi_1 | B1 to Y (negative_unate) fall | 1.466 | state switch | 0 | 1.466 | 18x20 | 18x20 | 846 | 846 |
| nbti_10y_sine25C125C_p50 | clkinv_8 | A to Y (negative_unate) fall | 1.063 | same state | 1 | 0.7843 | 17x19 | 17x20 | 683 | 732 |
| nbti_10y_sine25C125C_p50 | a21oi_1 | B1 to Y (negative_unate) fall | 1.3 | state switch | 1 | 1.05 | 18x20 | 20x23 | 827 | 1027 |

## Runs

- Before: Fixture tests/cases/waveform_passes/before, unit test.
- After: Fixture tests/cases/waveform_passes/after, unit test.
