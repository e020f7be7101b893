# Throughput of the benches

All figures come from runs on 2026-12-19 on the development machine (8 CPUs; `nproc` 8 unless stated), with ngspice 45 and one thread per run.

## Bench settings

Every arc and capacitance run uses the simulator options of decks/spice.toml, which signoff also reads:

    .option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

The input is a straight ramp whose 20 to 80 % time is the index slew. Since commit c738bfc each transient starts at the DC operating point with the input at its starting level, and the measured edge begins at 0.1 ns, with no earlier edge (the bench agreement report gives the reason). The settle time is 0.5 ns plus 8 ns times the load's share of the grid's largest load. The stop time is the measured edge plus its ramp plus the settle time, so it grows with slew and load. The step ceiling is a hundredth of the window from the measured edge to the stop time. The figures of the next two sections were measured before c738bfc, with a fast edge to the starting level and a settle time ahead of the measured edge, so each transient then ran one settle time longer than it does now.

## Loading the device models

ngspice reads every section of a .lib file before it keeps the one named, so `.lib "combined/sky130.lib.spice" tt` cost 6.6 s a deck, however few transients followed. A deck that only loads the models and runs one operating point took 6.61 s with that line and 0.31 s with the tt section written out, its .include lines unchanged in order and made absolute. Since commit 5fd50a8 every bench writes out its process section in this way (modelSection in src/deck). One arc deck of a221oi_1 at tt_025C_1v80, with 1,029 transients, was run both ways. It took 23.2 s with the .lib line and 18.5 s with the section written out, and all 6,174 printed values (output level, delay and slew of each transient) were identical. The saving is one 6.3 s load per deck, which matters most for the short decks of each round of grid refinement. The decks written out in full for the second simulations still name the library with .lib, as signoff does.

## Transients per CPU-second

`duty-corner characterise --mission missions/whatif_pfet_50mv.toml --cell a221oi_1 --jobs 1 --cache ""` ran 2,058 arc transients (21 side states, 49 points, two edges) and 10 capacitance transients in two decks, one after the other on one worker.

| Figure | Value |
|---|---|
| CPU time (user plus system) | 110.5 s |
| Wall time | 110.5 s |
| Transients per CPU-second, model loading included | 18.7 |
| Transients per CPU-second, less two loads of the tt section (about 7 s each) | 21.5 |

The 7 s load was measured with a deck that only loads the tt section of combined/sky130.lib.spice.

## Accuracy of the step ceiling

The same a221oi_1 corner was run again with a 1 ps step ceiling (a copy of decks/arc.sp whose tran line reads `tran 0.1p STOP 0 1p`, six workers, 1,345 CPU-s, about twelve times the cost), merged, and compared with the library of the CI flow by `duty-corner compare --reference REF --candidate build/lib/whatif_pfet_50mv/sky130_fd_sc_hd__whatif_pfet_50mv.lib`.

| Table | Median absolute error, worst of the five arcs | Worst point of the five arcs |
|---|---|---|
| cell_rise | 0.017 % | +0.115 % |
| rise_transition | 0.097 % | +0.421 % |
| cell_fall | 0.100 % | -0.506 % |
| fall_transition | 0.248 % | +0.670 % |

Every delay and slew of a221oi_1 lies within 0.67 % of the 1 ps run. The worst points sit at the slowest slew, where the ceiling is coarsest.

## Wall times

| Run | Wall time |
|---|---|
| One corner (whatif_pfet_50mv) of clkinv_8 and a221oi_1, two workers, cells one after the other, empty cache: `make libs CELLS="clkinv_8 a221oi_1" MISSIONS=whatif_pfet_50mv PARALLEL=1 BUILD=build/bench/corner` | 86.1 s |
| The whole .ci/run on a clean clone of commit dbf517c, `nproc` 8 | 6 min 6 s |
| The same under `taskset -c 0,1`, `nproc` 2 | 8 min 53 s |
| The whole .ci/run on a clean clone of commit db092fa (2026-12-20), under `taskset -c 0,1`, `nproc` 2 | 16 min 13 s |
| One corner (tt_025C_1v80) of all eight cells, empty cache, sources of commit f6ea6f7, under `taskset -c 0,1`, `nproc` 2: `make -j1 libs MISSIONS=tt_025C_1v80 BUILD=build/tp2` | 5 min 39 s |
| The same at commit 7ba0351 with the full count, `nproc` 8: `make -j4 libs MISSIONS=tt_025C_1v80 BUILD=build/tp8`, beside a study that kept three ngspice runs going | 2 min 11 s |
| The whole .ci/run on a clean clone of commit f6ea6f7 (2026-12-20), eight cells at two corners, under `taskset -c 0,1`, `nproc` 2 | 27 min 13 s |
| The whole .ci/run on a clean clone of commit 7ba0351 (2026-12-20), `nproc` 8, beside the same study | 15 min 51 s |
| The whole .ci/run on a clean clone of commit c4a66be (2026-12-20), `nproc` 8, with nothing else running | 11 min 11 s |
| The whole .ci/run on a clean clone of commit 0d9135c (2026-12-20), grids refined, under `taskset -c 0,1`, `nproc` 2, beside a flow pinned to the other six CPUs | 19 min 34 s |
| All eight cells at all five missions, grids refined, clean clone of commit 0d9135c: `make -j3 libs JOBS=2` under `taskset -c 2-7` | 9 min 6 s (47.1 CPU-minutes) |
| The whole .ci/run on a clean clone of commit d192f61 (2026-12-20), grids refined with ECSM waveforms, under `taskset -c 0,1`, `nproc` 2, beside flows pinned to the other six CPUs | 33 min 3 s |
| All eight cells at all five missions, clean clone of commit d192f61: `make -j2 libs JOBS=2` under `taskset -c 2-5` | 26 min 27 s (93.4 CPU-minutes) |
| The whole .ci/run on a clean clone of commit c52f718 (2026-12-20), with clkinv_8, a221oi_1 and fa_1 at ss_100C_1v60 and the second signoff configuration, under `taskset -c 0,1`, `nproc` 2 | 37 min 3 s |
| All eight cells at tt_100C_1v80 and ss_100C_1v60, sources of commit b1ff81e: `make -j1 libs JOBS=2` under `taskset -c 6,7` | 23 min 12 s (41.0 CPU-minutes) |

Up to commit dbf517c CI ran two corners of both cells, the unit tests, the second simulation and a full signoff run, and the two planted faults took 204 to 222 s of that, because each builds the project afresh in a copy. From the ageing step on, CI adds the NBTI corner nbti_10y_sine25C125C_p50, the shift check and the third planted fault (gate_sign), which builds duty-corner in its copy and ages and characterises clkinv_8 again. On commit db092fa with two CPUs the three faults took 524 s of the 16 min 13 s, which is still well inside the 45 minutes that the budget allows.

From commit f6ea6f7 on, CI builds all eight cells at the fresh corner and at nbti_10y_sine25C125C_p50, and a221oi_1 alone at whatif_pfet_50mv for the second simulation; the what-if corner left the signoff configuration. Each input's capacitance is measured in every side state, and every bench starts at the DC operating point, which shortens each transient by one settle time. The one-corner run of the eight cells took 10.4 CPU-minutes. On two CPUs the three planted faults took 597 s of the 27 min 13 s, and the whole run stays inside the 45 minutes at which cost per transient must come down first and the 60 minutes that CI may take. Commits f6ea6f7, 7ba0351 and c4a66be run the same benches; 7ba0351 adds the switching limit to the ageing step.

From commit 0d9135c every edge's grid is refined (reports/unseen_points.md). Refinement adds 50 to 63 % of a corner's grid transients in new rows and columns and 100 to 121 % in centre checks, and each cell runs up to six rounds of decks instead of one. Writing out the model section (commit 5fd50a8) more than paid for that. The five corners took 47.1 CPU-minutes, 9.4 a corner against the 10.4 that one corner took on the shipped grids at f6ea6f7. On two CPUs the whole CI ran in 19 min 34 s against 27 min 13 s at f6ea6f7, of which the three planted faults took 380 s.

From commit fbf65ff every arc transient also measures eleven ECSM crossings, and grid refinement holds each of them at the centres, so the grids grow further. Both CI corners took 28.3 CPU-minutes on eight CPUs (make -j4 libs JOBS=2). Breaking every input ramp into fifty pieces raised that to 41.5, because each breakpoint makes ngspice restart with small steps. Since commit c0c04b6 a ramp is cut only into pieces as long as the step ceiling (one piece for any ramp shorter than it), which gave 33.5 CPU-minutes and the same accuracy at the slow edges that needed it. The 0.95 level of a221oi_1 A1 falling (1.39 ns, 51 fF) came within 0.4 ps of a 5 ps step run, where one straight piece had left it 2.2 ps early. On two CPUs the whole CI then ran in 33 min 3 s at d192f61, of which the three planted faults took 458 s. That is inside the 45 minutes at which the cost per transient must come down first.

From commit b1ff81e the window after the ramp is three times the kit's own delay plus slew at each point, and CI also builds clkinv_8, a221oi_1 and fa_1 at ss_100C_1v60 and signs them off in a second configuration. The whole CI then took 37 min 3 s on two CPUs at c52f718. That is still inside the 45 minutes at which the cost per transient must come down first.

## CI on two CPUs, before and after the cost cuts

The specification gives CI 60 minutes on two CPUs, and we keep it under 40 so that the timed paths, the activity step and extracted netlists fit. The before column is the .ci/run on a clean clone of commit d13d5ee under `taskset -c 0,1` with nothing else running, as the issue that asked for these cuts measured it from the files' times. The after column is .ci/run on a clean clone of commit 8a8b123 under `taskset -c 0,1`, `nproc` 2, beside a whole `make` pinned to the other six CPUs for its first 32 minutes, timed from its output lines and the fragments' times. Both runs passed.

| Stage | d13d5ee | 8a8b123 |
|---|---|---|
| build and unit tests | 4 min 01 s | 4 min 02 s |
| tt_025C_1v80, eight cells | 15 min 35 s | 13 min 25 s |
| nbti_10y_sine25C125C_p50, eight cells | 17 min 20 s | 12 min 27 s |
| ss_100C_1v60 | 10 min 54 s (clkinv_8, a221oi_1, fa_1) | 2 min 45 s (clkinv_8, a221oi_1) |
| whatif_pfet_50mv, a221oi_1 | 3 min 00 s | not in CI |
| ECSM playback, unseen report, centre points, second simulation | about 6 min | 1 min 27 s |
| signoff duty_corner, less faults | about 2 min | 32 s |
| signoff faults | 13 min 04 s | 51 s |
| signoff duty_corner_ss | about 1 min | 6 s |
| whole run | 66 min 55 s | 35 min 36 s |

The cuts, each with what it leaves unchanged:
- fa_1 is withheld at ss_100C_1v60 by its row on signoff/pending, so CI no longer characterises it there. `make` still builds it, and its row names the run that measured it. CI leaves out any cell that a liberty row withholds at a corner.
- The second simulation runs on nbti_10y_sine25C125C_p50, which CI builds anyway, with each pfet's shift worked out in its deck. The what-if corner stays in `make`.
- The planted-fault copies share a compiler cache (ccache from Debian, paths hashed relative to the source folder). The tests name the checkout's folders through one small object, so a copy rebuilds that object and the patched file alone. The gate-sign fault characterises clkinv_8 with `--shipped-grid`, because its shift check reads only the shipped grid points. The three faults took 51 s against 13 min 4 s, and each is still caught (signoff faults 3 of 3).
- A point of an added row and an added column is the centre of an old grid cell, so refinement takes the centre's results there instead of running them again. The method is unchanged there. Both CI corners' fragments and merged libraries built from commit b6cb659 are byte-for-byte equal to those of 5df9164, and `duty-corner compare` finds every table within 0.000 %. This saved 5.5 % of a CI corner's transients.
- A grid cell that misses at its centre gains a midpoint only on the axes whose bend the table's second differences show, and on both where they do not explain the miss. This is a change of method. At every corner 18 to 21 % fewer transients were run (reports/unseen_points.md against the build of 5df9164). Every final delay and slew centre of every written cell stays within the bound (worst 0.85 and 0.50 of it), and the same tables are left without waveforms. One row had gone stale and was removed, as design review S7 says. signoff passed the CI corners as before (duty_corner PASS with 580 of 580 arcs, duty_corner_ss OPEN on fa_1's row alone).

The whole .ci/run on a clean clone of commit 78ce998, which adds the whole-list checks of the library, passed under `taskset -c 0,1` with nothing else running on the machine in 48 min 11 s (84 min 43 s user and 5 min 41 s system). The stages below come from the files' times.

| Stage | 78ce998 |
|---|---|
| install, build and unit tests (574 tests, 85 s) | 7 min 21 s |
| tt_025C_1v80, eight cells | 12 min 28 s |
| nbti_10y_sine25C125C_p50, eight cells | 13 min 39 s |
| ss_100C_1v60 (clkinv_8, a221oi_1, buf_1, nand2_1) | 5 min 18 s |
| cell-checks over 314 cells and the cell list's check | under 5 s |
| shift check, second simulation, centre points, slow corner points, unseen reports, ECSM playback | about 2 min |
| mapping, SDF and timed paths at the three corners | about 4 min 20 s |
| stage bench, its second simulation, activity check, pin orders | about 40 s |
| signoff: duty_corner with its faults, duty_corner_nbti, duty_corner_ss | 2 min 14 s |

That is past the 40 minutes we keep. The same CPUs took 46 min 41 s at 28dea31 and 47 min 38 s at b80e599, both before this change, so the 35 min 24 s recorded at f1ecb1b was not reached on this machine before it either. Compiling CLI11's functions once (src/cli/cli11.cpp) cut each command-line file from about 25 s to 8 s of compile time, and the build ended 3 min 41 s into the run. The corners take 31 of the 48 minutes, so bringing CI under 40 minutes here needs about a sixth fewer transients in them. That is a change of method (side states that are never the slowest, fewer centre checks where a grid cell's corners agree), and it stands on signoff/pending until it is made.

## Timed paths, mapping and SDF

The timed-path check runs the seven designs at each corner whose library holds their cells, so CI runs all seven at tt_025C_1v80 and nbti_10y_sine25C125C_p50, and nand_clkinv and buf_clkinv alone at ss_100C_1v60, where fa_1, mux2i_2 and nand4b_4 are withheld. Each of the first two corners takes 194 path transients (chain 96, carry 32, the two designs into clkinv_8 alone 4, the two into nand4b_4 B 8, each path at its two start transitions, alu4 54) and seven more at the benches' own options, and ss_100C_1v60 takes 4 and 2, in make on the sources of commit a81c0a8. The figures below come from `make designs` on a build by make on a clean clone of commit 0426536, run again with the check of commit ed5f0ae, unless a row says otherwise.

| Figure | Value |
|---|---|
| One deck of six chain runs at the benches' options (trtol=0.15), one worker | 13.3 s, 691 time points a run |
| The same deck at trtol=7, the path runs' option | 4.4 s, 219 time points a run, the delay 0.14 % shorter |
| Sensitising vectors at tt_025C_1v80, every path | 318 |
| Vectors simulated, the alike ones once | 182 |
| Slowest delay of every path, all 318 vectors against the 182 (`duty-corner paths --every-vector`) | equal on nine paths, at most 1.2 ps (0.12 %) apart on alu4's worst path to cout |
| Each design's longest path at the benches' options against trtol=7, seven corners | within 0.42 % |
| One corner's paths on eight CPUs | 48 s wall, 4.2 CPU-minutes |
| Mapping and SDF of alu4, one corner | under 2 s |
| The make designs stage of CI, three corners, .ci/run on a clean clone of commit 0426536 under `taskset -c 0,1` | 3 min 18 s |
| The whole .ci/run of that commit under `taskset -c 0,1`, beside a whole make on the other six CPUs and, for part of the run, trial runs of the path check on all eight | 43 min 26 s |

The CI run of commit 0426536 also gained buf_1 and nand2_1 at ss_100C_1v60, which took that corner from 2 min 45 s to 3 min 52 s. Its tt_025C_1v80 and nbti_10y_sine25C125C_p50 corners ran the same decks as at 8a8b123 and took 15 min 16 s and 13 min 22 s against 13 min 25 s and 12 min 27 s, because trial runs of the path check shared the two CPUs for part of the time.

## Extracted netlists

An extracted cell carries its parasitic capacitors, from 15 in clkinv_8 to 112 in fa_1, so each transient costs more than on the kit's plain netlist. a221oi_1 and fa_1 were characterised at tt_025C_1v80 on both kinds of netlist on the shipped grid alone, with one worker, no cache, and each run on a CPU of its own (cores 0 to 3 at once, while signoff and pin-order runs used the other four). The binary was that of commit 646919b.

| Cell | Transients | Plain, CPU-s | Extracted, CPU-s | Extracted over plain |
|---|---|---|---|---|
| a221oi_1 | 2,100 | 90.9 | 104.4 | 1.15 |
| fa_1 | 1,800 | 237.4 | 267.1 | 1.13 |

The extracted tables bend less, so grid refinement adds fewer rows and columns and checks fewer centres. The transient counts below are the sums of every cell's CELL.unseen.tsv (shipped grid, added rows and columns, and centres), from the build by make on a clean clone of commit 6c4bd26 (plain) and of commit 4333b9f (extracted).

| Corner | Plain | Extracted | Change |
|---|---|---|---|
| tt_025C_1v80 | 20,965 | 17,865 | -14.8 % |
| tt_100C_1v80 | 20,381 | 18,490 | -9.3 % |
| nbti_10y_sine25C125C_p50 | 20,845 | 17,142 | -17.8 % |
| nbti_10y_const25C_p50 | 21,091 | 17,624 | -16.4 % |
| act_alu4_rand4k_10y_sine25C125C | 20,855 | 17,203 | -17.5 % |

An extracted corner therefore costs about as much as a plain one, 1.13 to 1.15 times the cost per transient over 9 to 18 % fewer transients. In CI under `taskset -c 0,1` on a clean clone of commit 926c804, seven cells of tt_025C_1v80 (from clkinv_8's fragment to nand2_1's) took 775 s, against 881 s on plain netlists at commit 6c9aa00, and the whole of nbti_10y_sine25C125C_p50 (from the last fresh fragment to the last aged one) took 759 s against 844 s. Both runs had a make pinned to the other six CPUs. The run at 926c804 stopped at the ECSM playback on twelve rows that the extraction had made stale, so its whole time is not a figure.

The whole .ci/run on a clean clone of commit ce129d6, under `taskset -c 0,1` beside a whole make pinned to the other six CPUs, passed in 47 min 22 s (duty_corner and duty_corner_nbti PASS, duty_corner_ss OPEN on its withheld cells' rows alone). That is under the 50 minutes at which the cost per transient must come down first, and over the 40 that we keep for later parts. Its stages, from the files' times:

| Stage | ce129d6 |
|---|---|
| install, build and unit tests, and tt_025C_1v80 | 19 min 52 s |
| nbti_10y_sine25C125C_p50 | 13 min 12 s |
| ss_100C_1v60 (clkinv_8, a221oi_1, buf_1, nand2_1, plain) | 4 min 15 s |
| shift check, second simulation, centre points, slow corner points, unseen reports, ECSM playback | 2 min 10 s |
| mapping, SDF and timed paths at the three corners, activity check, pin orders | 5 min 38 s |
| signoff: duty_corner with its faults, duty_corner_nbti, duty_corner_ss | 2 min 15 s |

The timed paths took 5 min 34 s against 4 min 2 s on plain netlists at commit 3a5daba, because each whole-design run now carries every cell's capacitors. They are the first place to cut when CI nears 50 minutes.

## Stage bench and the capacitance study

The stage bench runs 90 driver transients at each corner that holds all nine of its stages and 36 at ss_100C_1v60, where fa_1 and mux2i_2 are withheld; the slow rising outputs of a221oi_1 into clkinv_8 need a second, wider window in 16 to 34 of them. In .ci/run on a clean clone of commit 0a4d5d8 under `taskset -c 0,1`, beside a whole make and the capacitance study pinned to the other six CPUs, the three corners' stage benches took 37 s, the stage's second simulation 14 s, and the second simulation 33 s, of which clkinv_8's new deck took about 12 s in a run beside it. The whole run passed in 54 min 11 s (duty_corner and duty_corner_nbti PASS, duty_corner_ss OPEN on its withheld cells' rows alone), against 52 min 13 s for commit 8d01523 under the same load. On a clean clone of commit b80e599 under `taskset -c 0,1` with nothing else running, the whole .ci/run passed in 47 min 38 s with the same verdicts. CI stays inside the 60 minutes that it may take and over the 40 that we keep for later parts, so it must come down before the CI sample grows.

`make capacitance-study` characterises the fresh corner's eight cells once for each of nine candidate definitions of the inputs' capacitance, on the same aged netlists, so every arc deck after the first candidate's comes from the cache and only the window candidates' capacitance transients are new. On a build by make on a clean clone of commit 243bb79 it took about 9 minutes on six CPUs, and 2 minutes when every candidate was cached.

## Waveform passes

After the two ordinary passes of grid refinement, an edge whose ECSM waveform still misses where one side state rules the centre and its four corners gets up to two waveform passes, in which only the grid cells whose waveform misses the bound gain midpoints. reports/waveform_passes.md compares a build of all nine missions by make on a clean clone of commit 4333b9f, before the passes, with one on a clean clone of commit a910f3a, with them. The transient counts are the sums of every cell's CELL.unseen.tsv.

| Corner | Tables left out before | After | Transients before | After | Change |
|---|---|---|---|---|---|
| act_alu4_low4k_10y_sine25C125C | 1 | 0 | 17,195 | 17,244 | +0.3 % |
| act_alu4_rand4k_10y_sine25C125C | 1 | 0 | 17,203 | 17,252 | +0.3 % |
| nbti_10y_const25C_p50 | 0 | 0 | 17,624 | 17,624 | 0.0 % |
| nbti_10y_sine25C125C_p50 | 1 | 0 | 17,142 | 17,191 | +0.3 % |
| nbti_10y_sine25C125C_skew | 1 | 0 | 17,330 | 17,379 | +0.3 % |
| ss_100C_1v60 | 13 | 0 | 25,776 | 29,257 | +13.5 % |
| tt_025C_1v80 | 0 | 0 | 17,865 | 17,865 | 0.0 % |
| tt_100C_1v80 | 0 | 0 | 18,490 | 18,490 | 0.0 % |
| whatif_pfet_50mv | 0 | 0 | 17,824 | 17,824 | 0.0 % |

Each of the 17 tables took one waveform pass. In single-cell trial runs at ss_100C_1v60, splitting every grid cell whose waveform missed half of the bound, as the ordinary passes do, cost a221oi_1 59 % and nand2_1 70 % more transients, with no table left out either way. Splitting only the cells that miss the bound cost 25.0 and 26.5 %.

## The whole library

`make library` with FAMILIES set to the inverter, buffer, clock, delay, NAND, NOR, AND and OR families (134 cells) ran from an empty folder (LIBRARY_BUILD=build/library_cost) on the sources of commit 3879cac, on all eight CPUs (make -j4, two workers a cell), with nothing else running. It took 45 min 1 s wall and 18,878 s user plus 1,181 s system CPU time (334.3 CPU-minutes), the extraction and ageing of every cell included. Its 262 fragments and both merged libraries are byte-identical to those of build/library, which was built from the same sources with its decks from the cache.

The CPU time of each cell corner below is the sum of its decks' run times, rebuilt from the finish times that its characterise log records (tools/library_report.py, which writes this table with `--throughput`). Over the whole build those sums come to 333.3 CPU-minutes, 0.997 of what the operating system measured for the whole make. The same figure for the first families' original run (44 cells at both corners, 3,765.7 CPU-s measured) was 0.988. nor4bb_4, probe_p_8 and probec_p_8 failed in extraction and ran no deck.

| Family | Cell corners measured | Transients per cell corner, tt_025C_1v80 | CPU minutes per cell corner, tt_025C_1v80 | Transients per cell corner, nbti_10y_sine25C125C_p50 | CPU minutes per cell corner, nbti_10y_sine25C125C_p50 |
|---|---|---|---|---|---|
| and2 | 8 | 601 | 0.49 | 563 | 0.46 |
| and2b | 6 | 534 | 0.56 | 483 | 0.50 |
| and3 | 6 | 915 | 0.88 | 843 | 0.79 |
| and3b | 6 | 790 | 0.83 | 761 | 0.77 |
| and4 | 6 | 1,182 | 1.23 | 1,107 | 1.03 |
| and4b | 6 | 1,024 | 1.19 | 1,029 | 1.04 |
| and4bb | 6 | 918 | 1.19 | 926 | 1.13 |
| buf | 14 | 552 | 1.05 | 560 | 1.18 |
| bufbuf | 4 | 172 | 0.80 | 172 | 0.74 |
| bufinv | 4 | 248 | 0.85 | 248 | 0.80 |
| clkbuf | 10 | 377 | 0.53 | 294 | 0.43 |
| clkdlybuf4s15 | 4 | 172 | 0.19 | 172 | 0.19 |
| clkdlybuf4s18 | 4 | 172 | 0.19 | 172 | 0.21 |
| clkdlybuf4s25 | 4 | 172 | 0.20 | 172 | 0.20 |
| clkdlybuf4s50 | 4 | 172 | 0.18 | 172 | 0.20 |
| clkinv | 10 | 1,054 | 1.18 | 1,042 | 1.22 |
| clkinvlp | 4 | 669 | 0.43 | 724 | 0.50 |
| dlygate4sd1 | 2 | 172 | 0.18 | 172 | 0.19 |
| dlygate4sd2 | 2 | 172 | 0.16 | 172 | 0.19 |
| dlygate4sd3 | 2 | 172 | 0.18 | 172 | 0.17 |
| dlymetal6s2s | 2 | 267 | 0.43 | 267 | 0.38 |
| dlymetal6s4s | 2 | 191 | 0.32 | 172 | 0.26 |
| dlymetal6s6s | 2 | 172 | 0.27 | 172 | 0.30 |
| inv | 14 | 1,101 | 1.22 | 1,079 | 1.12 |
| nand2 | 8 | 1,856 | 2.02 | 1,857 | 1.99 |
| nand2b | 6 | 1,154 | 1.09 | 1,117 | 1.03 |
| nand3 | 6 | 2,323 | 2.52 | 2,288 | 2.31 |
| nand3b | 6 | 1,699 | 2.26 | 1,647 | 1.94 |
| nand4 | 6 | 2,587 | 3.45 | 2,577 | 3.20 |
| nand4b | 6 | 2,029 | 2.82 | 1,982 | 2.92 |
| nand4bb | 6 | 1,651 | 2.40 | 1,551 | 2.52 |
| nor2 | 8 | 1,704 | 1.78 | 1,695 | 1.84 |
| nor2b | 6 | 1,035 | 1.08 | 1,000 | 1.00 |
| nor3 | 6 | 2,202 | 2.37 | 2,119 | 2.22 |
| nor3b | 6 | 1,615 | 2.09 | 1,519 | 1.81 |
| nor4 | 6 | 2,563 | 3.55 | 2,479 | 3.46 |
| nor4b | 6 | 1,992 | 2.80 | 1,959 | 3.20 |
| nor4bb | 4 | 1,558 | 2.00 | 1,564 | 2.15 |
| or2 | 8 | 634 | 0.51 | 525 | 0.48 |
| or2b | 6 | 483 | 0.46 | 445 | 0.50 |
| or3 | 6 | 922 | 0.82 | 833 | 0.81 |
| or3b | 6 | 776 | 0.82 | 725 | 0.83 |
| or4 | 6 | 1,254 | 1.28 | 1,017 | 1.11 |
| or4b | 6 | 1,074 | 1.24 | 941 | 1.09 |
| or4bb | 6 | 935 | 1.23 | 834 | 1.15 |
| probe_p | 0 | none measured | none measured | none measured | none measured |
| probec_p | 0 | none measured | none measured | none measured | none measured |
| all families | 262 | 1,074 | 1.29 | 1,032 | 1.25 |

6 failed cell corners have no characterise log, because the cell failed before any deck ran.

The figures per cell corner are taken over the measured cell corners alone, failed cells included where their decks ran. In all, 131 cell corners ran 140,691 transients in 169.3 CPU-minutes at tt_025C_1v80 and 131 cell corners ran 135,177 transients in 164.0 CPU-minutes at nbti_10y_sine25C125C_p50.

The whole library of 314 cells would take about 337,229 transients and 6.8 CPU-hours at tt_025C_1v80 and about 324,012 transients and 6.6 CPU-hours at nbti_10y_sine25C125C_p50. This estimate takes every cell of the families not built yet to cost as much as the mean measured cell corner of the families built so far at the same corner. Cells of other functions and sizes can cost more or less.

The cells built so far are small gates, buffers and inverters, at 1.29 CPU-minutes a cell corner at tt_025C_1v80 against 2 CPU-minutes for the nine-cell probe of other families and 2.8 for the CI sample. The four-input NAND and NOR families cost most (3.2 to 3.6 CPU-minutes), the delay cells least (0.2). The estimate above is therefore likely low, since the families left are larger gates, multiplexers and adders. Taking the families not built yet at the probe's 2 CPU-minutes a cell corner instead, the 180 cells left cost about 6 CPU-hours a corner, so the whole library at one corner comes to about 9 CPU-hours, or 70 minutes on eight CPUs, and both default corners to about 2.3 hours on eight CPUs.
