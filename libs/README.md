# Sample libraries

buf_1 at the two corners of the CI sample: the fresh corner (tt_025C_1v80) and the ten-year NBTI mission under the 25 C to 125 C sinusoid at P = 0.5 (nbti_10y_sine25C125C_p50). The files are generated; `make samples` builds them afresh in build/samples and copies them here. Every table in them comes from duty-corner's own ngspice runs.

The tables are on refined grids, so most of them name a template of their own size (del_1_ROWS_COLUMNS), which the header defines. Each rise_transition and fall_transition group carries its ECSM waveforms, one ecsm_waveform group per index point. With waveforms on refined grids a cell takes 65 to 800 kB, so the samples hold the smallest cell only; until commit 4ed5396 they held clkinv_8 and a221oi_1 on the shipped grids. Both are built on magic's C-only extraction of the kit's layout, which their headers name. The samples were last built by `make samples` on the sources of commit a81c0a8, with no local changes but the documents; against the samples before, only the pins' capacitance moved, now the charge from the start of a 0.1 ns ramp until the output crosses its delay threshold.
