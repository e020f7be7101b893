# Throughput of the benches

All figures come from runs on 2026-12-19 on the development machine (8 CPUs; `nproc` 8 unless stated), with ngspice 45 and one thread per run.

## Bench settings

Every arc and capacitance run uses the simulator options of decks/spice.toml, which signoff also reads:

    .option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09

The input is a straight ramp whose 20 to 80 % time is the index slew. Since commit c738bfc each transient starts at the DC operating point with the input at its starting level, and the measured edge begins at 0.1 ns, with no earlier edge (the bench agreement report gives the reason). The settle time is 0.5 ns plus 8 ns times the load's share of the grid's largest load. The stop time is the measured edge plus its ramp plus the settle time, so it grows with slew and load. The step ceiling is a hundredth of the window from the measured edge to the stop time. The figures of the next two sections were measured before c738bfc, with a fast edge to the starting level and a settle time ahead of the measured edge, so each transient then ran one settle time longer than it does now.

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

Up to commit dbf517c CI ran two corners of both cells, the unit tests, the second simulation and a full signoff run, and the two planted faults took 204 to 222 s of that, because each builds the project afresh in a copy. From the ageing step on, CI adds the NBTI corner nbti_10y_sine25C125C_p50, the shift check and the third planted fault (gate_sign), which builds duty-corner in its copy and ages and characterises clkinv_8 again. On commit db092fa with two CPUs the three faults took 524 s of the 16 min 13 s, which is still well inside the 45 minutes that the budget allows.

From commit f6ea6f7 on, CI builds all eight cells at the fresh corner and at nbti_10y_sine25C125C_p50, and a221oi_1 alone at whatif_pfet_50mv for the second simulation; the what-if corner left the signoff configuration. Each input's capacitance is measured in every side state, and every bench starts at the DC operating point, which shortens each transient by one settle time. The one-corner run of the eight cells took 10.4 CPU-minutes. On two CPUs the three planted faults took 597 s of the 27 min 13 s, and the whole run stays inside the 45 minutes at which cost per transient must come down first and the 60 minutes that CI may take. Commits f6ea6f7, 7ba0351 and c4a66be run the same benches; 7ba0351 adds the switching limit to the ageing step.
