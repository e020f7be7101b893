# Bench agreement at two grid points

Every arc transient now starts at the DC operating point with the measured input at its starting level, and the input makes exactly one edge, the measured one, at 0.1 ns. Until commit c738bfc the input first made a fast edge (50 ps, thresholds to thresholds) to its starting level at 0.1 ns and held there for the settle time before the measured edge. That earlier edge left the internal nodes of a transistor stack short of the level they reach when the input has been held for long, and by how much depended on the settle time, which grows with the load column. This note gives the two grid points where signoff's side states disagreed with our tables, the runs that separate the causes, and the change.

## The two points

| cell and corner | arc | slew | load | side states | our table at 4f7a560 | signoff's ngspice at 4f7a560 |
|---|---|---|---|---|---|---|
| a221oi_1 at whatif_pfet_50mv | C1 falling, Y rising | 10 ps | 25.1042 fF | 9 | 745.7 ps | 442.6 to 714.0 ps |
| nand4b_4 at tt_025C_1v80 | D rising, Y falling | 23.0506 ps | 40.4918 fF | 1 (A_N=0 B=1 C=1) | 151.2 ps | 155.1 ps |

Both items passed, at 4.4 % and -2.5 % against the 5 % bound.

## Runs

Every figure below comes from one of these runs, all made on 2026-12-20 in the bench worktree with at most two ngspice processes at a time.

| run | commit | command |
|---|---|---|
| R1 | 4f7a560 | `make bin`, then `make libs CELLS="a221oi_1" MISSIONS="whatif_pfet_50mv"` and `make libs CELLS="nand4b_4" MISSIONS="tt_025C_1v80"` |
| R2 | 4f7a560 binary, script and decks as committed in b7b8178 | `tests/bench_agreement.sh` on the run folders of R1 |
| R3 | libraries of R1 | `signoff run signoff/tmp_bench.toml --only arcs -v -j 2`, with a temporary configuration that names one corner and one cell, once per point (not committed) |
| R4 | 070e6e6 | the two `make libs` commands of R1, after emptying build/cache |
| R5 | 070e6e6 | `tests/bench_agreement.sh` on the run folders of R4 |
| R6 | libraries of R4 | as R3 |
| R7 | 070e6e6 | `tests/second_simulation.sh build/cmake/duty-corner` on the what-if library of R4 |
| R8 | 070e6e6 | the second simulation deck as it stood at 4fd3efe, run alone with `ngspice -b`, against the what-if library of R4 |
| R9 | 070e6e6 | `make flow PARALLEL=1`, the shift check of the eight cells at tt_025C_1v80 and nbti_10y_sine25C125C_p50, and `signoff run signoff/duty_corner.toml --only arcs,reference,liberty -j 2` |
| R10 | 070e6e6 | `duty-corner merge ... --pending /dev/null` of every fragment of nbti_10y_sine25C125C_p50 (from R9) and of a221oi_1 at nbti_10y_sine25C125C_skew (built by `make` at the same commit) into build/trial, then signoff on a temporary configuration as in R3 |

tests/bench_agreement.sh runs each point three ways, one ngspice at a time:

- our bench as make wrote it, cut down to the blocks of the point, at its own step ceiling (a hundredth of the window after the edge, 41.7 ps for the a221oi_1 point and 14.3 ps for the nand4b_4 point)
- the same blocks with the step ceiling set to 1 ps
- a deck written out in full in tests/cases/bench_agreement that places one copy of the cell for each side state, starts at the DC operating point with the input at its pre-edge level, and applies the same straight ramp with a 1 ps step ceiling

The written-out decks take the simulator options from decks/spice.toml, as both benches do, and measure from the input's 50 % crossing to the output's 50 % crossing, with slew from 20 % to 80 %, which are the kit header's thresholds. Both benches drive a straight ramp, which is also signoff's default input waveform.

## a221oi_1, C1 to Y rising, at the what-if corner

| A1 A2 B1 B2 | our bench, own step (ps) | our bench, 1 ps (ps) | DC start, 1 ps (ps) |
|---|---|---|---|
| 0 0 0 0 | 442.00 | 441.82 | 441.82 |
| 0 0 0 1 | 564.91 | 564.76 | 564.76 |
| 0 0 1 0 | 591.05 | 590.99 | 590.99 |
| 0 1 0 0 | 556.53 | 556.39 | 556.39 |
| 0 1 0 1 | 681.75 | 681.64 | 681.64 |
| 0 1 1 0 | 713.68 | 713.62 | 713.62 |
| 1 0 0 0 | 582.75 | 582.64 | 582.64 |
| 1 0 0 1 | 713.69 | 713.62 | 713.62 |
| 1 0 1 0 | 745.66 | 745.62 | 745.62 |

Delays of R2. R5, with the new bench, gives the same 1 ps figures and own-step figures within 0.05 ps of these.

Neither the history nor the step explains the difference. The earlier edge changes no state by as much as 0.01 ps. That fits the netlist, where every node of the pull-up stack is tied to VPWR through a conducting pfet of each pair in every side state, and each nfet stack node either sits on VGND or follows Y, which is low before the edge in both benches. The own step is within 0.2 ps (0.04 %) of the 1 ps run.

The slowest state (A1=1 A2=0 B1=1 B2=0) is a sensitising vector and its delay is physical. The four states with one conducting pfet in each pair step up by the same amount each time a node of the nfet stacks is added to Y: 681.6 ps with none, 713.6 ps with a_204_47# (through B1) or a_465_47# (through A1), and 745.6 ps with both.

Signoff's range covers our other eight states within 0.2 % at both ends (441.8 against 442.6 ps, 713.6 against 714.0 ps) and holds no figure near 745.6 ps. The C1 falling arc at 10 ps and 54.94 fF shows the same pattern. Our eight other states give delays of 187.9 to 188.3 ps and slews of 237.1 to 241.1 ps, signoff gives 188.1 to 188.3 ps and 237.1 to 241.2 ps, and the state A1=1 A2=0 B1=1 B2=0 gives 188.7 ps and 245.3 ps (R4 run folders). We did not read signoff's decks, so we cannot say whether signoff leaves this state out or simulates it in another way. Our bench is not changed for this point.

## nand4b_4, D to Y falling, at the fresh corner

| bench | delay (ps) | slew (ps) | node a_991_47# at the edge (V) |
|---|---|---|---|
| our bench at 4f7a560, own step | 151.19 | 162.07 | |
| our bench at 4f7a560, 1 ps | 151.12 | 161.85 | |
| DC start, 1 ps | 155.05 | 161.89 | 1.335 |
| our bench at 070e6e6, own step | 155.11 | 162.28 | |
| our bench at 070e6e6, 1 ps | 155.05 | 161.89 | |

The first three rows are from R2, the last two from R5.

D drives the bottom of the nfet stack. While D is low, the three stack nodes above it are tied to Y through conducting nfets, charge quickly to about a threshold below VDD and then keep rising slowly by subthreshold conduction. Our bench took D low with a fast edge 1.39 ns before the measured edge at this load, so the stack held less charge when D rose, and Y fell 3.9 ps (2.5 %) sooner than from the DC point. The step accounts for 0.07 ps.

The written-out deck also has copies of the cell that see the fast earlier edge at several hold times before the measured edge (R2).

| hold after the earlier edge | delay (ps) | node a_991_47# at the edge (V) |
|---|---|---|
| 0.511 ns (settle time at the first load) | 149.90 | 0.995 |
| 1.389 ns (settle time at this load) | 151.12 | 1.049 |
| 8.5 ns (settle time at the last load) | 152.38 | 1.124 |
| 20 ns | 152.84 | 1.155 |
| 60 ns | 153.35 | 1.193 |
| DC operating point | 155.05 | 1.335 |

The history our bench gave is not a property of the cell. The settle time is 0.5 ns plus 8 ns times the load's share of the grid's largest load, so along one row of a table the hold ran from 0.51 ns to 8.5 ns and the stack charge with it. Even 60 ns leaves the delay 1.1 % short of the DC point. The DC point does not depend on the grid. It is the limit of an input held for long, and for an input at the bottom of a stack it is also the slower history. That is why we changed the bench rather than read the difference as a real history effect.

## The change

benchDeck in src/deck now writes the measured input's waveform as its starting level from time 0 to 0.1 ns and then the ramp. The transient therefore starts at the DC operating point of the side state with the input at its starting level. The settle time, stop time and step ceiling after the edge are unchanged. The capacitance bench shares the waveform. The unit test BenchDeck.InputStartsAtItsStartingLevelWithOneEdge reads the input's waveform from the deck text for a rising and a falling input and requires that it starts at the starting level and changes level exactly once. On the old bench it fails, because the waveform began at the far level and changed level twice.

The second simulation deck had the same earlier edge on A1 and on the capacitance sources, and now starts at the DC point as well. Against the new what-if library its A1 rise delay at 0.122474 ns and 5.24 fF is 309.13 ps against the library's 309.05 ps (-0.03 %, R7). With its old earlier edge the deck gives 298.9 ps, 3.4 % off the new library (R8).

The table below lists signoff items of the two cells before (R3) and after (R6) the change. It holds every item whose error grew, every item whose error shrank by more than 0.5 %, and the three a221oi_1 rise delays discussed below it. The error is the distance from signoff's range and is zero inside it.

| cell | item | table before (ps) | table after (ps) | signoff after (ps) | error before | error after |
|---|---|---|---|---|---|---|
| nand4b_4 | delay B-Y fall | 72.9 | 74.7 | 74.7 | -2.4 % | 0.0 % |
| nand4b_4 | delay C-Y fall | 75.1 | 79.1 | 79.1 | -0.9 % | 0.0 % |
| nand4b_4 | delay D-Y fall | 151.2 | 155.1 | 155.1 | -2.5 % | 0.0 % |
| nand4b_4 | delay D-Y fall between | 129.9 | 134.7 | 135.4 | -4.1 % | -0.5 % |
| nand4b_4 | delay C-Y fall between | 120.6 | 125.5 | 130.4 | -4.5 % | -3.8 % |
| nand4b_4 | slew C-Y fall between | 99.2 | 95.8 | 96.4 | 0.0 % | -0.7 % |
| a221oi_1 | delay A1-Y rise | 422.2 | 430.5 | 342.6 to 430.6 | 0.0 % | 0.0 % |
| a221oi_1 | delay A2-Y rise | 278.2 | 292.9 | 254.4 to 292.9 | 0.0 % | 0.0 % |
| a221oi_1 | delay B2-Y rise | 397.9 | 404.7 | 336.2 to 404.7 | 0.0 % | 0.0 % |
| a221oi_1 | slew B2-Y rise | 182.2 | 178.5 | 142.7 to 178.9 | 1.8 % | 0.0 % |
| a221oi_1 | slew A1-Y rise between | 104.8 | 103.0 | 69.6 to 101.5 | 2.1 % | 1.4 % |
| a221oi_1 | slew B2-Y rise between | 246.5 | 244.8 | 189.1 to 240.8 | 2.2 % | 1.7 % |
| a221oi_1 | delay C1-Y fall | 188.5 | 188.7 | 188.1 to 188.3 | 0.1 % | 0.2 % |
| a221oi_1 | slew B1-Y fall between | 81.0 | 82.0 | 74.9 to 81.9 | 0.0 % | 0.1 % |
| a221oi_1 | slew B2-Y fall | 209.5 | 210.1 | 203.1 to 209.9 | 0.0 % | 0.1 % |
| a221oi_1 | slew C1-Y fall | 244.5 | 245.3 | 237.1 to 241.2 | 1.4 % | 1.7 % |
| a221oi_1 | slew C1-Y fall between | 47.7 | 48.8 | 40.0 to 48.1 | 0.0 % | 1.5 % |

Inside signoff's range the change shows as well. Before it, our a221oi_1 rise delays at the grid points lay under the top of the range (A1 by 2.0 %, A2 by 5.0 %, B2 by 1.7 %), although the table must give the slowest state. Now they lie within 0.01 % of it. The C1 fall items that grew come from the state A1=1 A2=0 B1=1 B2=0 discussed above, whose stack nodes now start at their held level. R6 also checked three bends of the A2 fall tables that R3 did not have, and all three passed.

Away from the checked points the tables moved more, most where the hold was shortest (the first load columns) and the input slowest. For example, `duty-corner lookup` on the libraries of R1 and R4 gives these entries.

| cell and corner | table | slew | load | R1 | R4 |
|---|---|---|---|---|---|
| nand4b_4 at tt_025C_1v80 | D cell_fall | 1.5 ns | 0.5 fF | 38.06 ps | 51.87 ps |
| a221oi_1 at whatif_pfet_50mv | A1 cell_rise | 10 ps | 0.5 fF | 130.2 ps | 141.9 ps |
| a221oi_1 at whatif_pfet_50mv | A2 fall_transition | 23.05 ps | 0.5 fF | 25.24 ps | 32.31 ps |

The last entry is one of the bends that signoff checked in R6, where its slowest state gave 32.32 ps.

The transients are shorter now, because nothing runs before the measured edge but 0.1 ns at the DC point. The make commands of R1 took 86 s and 58 s of wall time and those of R4 took 50 s and 36 s, on a machine shared with other runs, so these times are indicative only. The throughput report describes the earlier stimulus and its figures belong to its own commit.

## The CI sample and the withheld cells

With the new bench the CI sample (R9) builds every cell at both corners, the shift check compares 21 arcs with no failure, and signoff passes arcs and reference with a kit median of 18.9 % at tt_025C_1v80. Liberty stays open on the four cells withheld at nbti_10y_sine25C125C_p50. We have no eight-cell median from the old bench to set beside it.

The withheld cells were measured again on trial libraries that keep every cell (R10). These are not written products.

| cell and corner | item | pending row's figure | R10 |
|---|---|---|---|
| clkinv_8 at nbti_10y_sine25C125C_p50 | delay A-Y fall between | -10.8 % | -10.8 %, fails |
| nand2_1 at nbti_10y_sine25C125C_p50 | delay A-Y fall between | -18.2 % | -18.3 %, fails |
| mux2i_2 at nbti_10y_sine25C125C_p50 | delay S-Y fall between | -5.4 % | -5.1 %, fails |
| nand4b_4 at nbti_10y_sine25C125C_p50 | delay D-Y fall between | -8.9 % (114.4 against 125.6 ps) | passes (126.5 ps against 125.6 to 135.3 ps) |
| a221oi_1 at nbti_10y_sine25C125C_skew | delay A2-Y fall between | -6.7 % (102.1 against 109.5 ps) | passes (104.4 ps against 98.8 to 111.2 ps) |

D of nand4b_4 and A2 of a221oi_1 both drive the bottom of an nfet stack, and their misses went with the old bench's earlier edge. R10 ran the arcs check only.

## Open points

- The a221oi_1 C1 items at the what-if corner stay above signoff's range (4.4 % for the delay and 2.6 % for the slew at the point above), because signoff's range has no figure for the state A1=1 A2=0 B1=1 B2=0. Both items pass, so no pending row is needed.
- The nand4b_4 between-point items that remain short (delay C-Y fall -3.8 %, delay A_N-Y rise -3.0 %, delay D-Y rise -2.3 %) agree at the grid points, so they come from interpolation over the shipped grid and not from the bench.
- The pending rows that withhold nand4b_4 at nbti_10y_sine25C125C_p50 and a221oi_1 at nbti_10y_sine25C125C_skew no longer have a failing arcs item behind them in R10. The other checks of those two cells at those corners were not run.
- The hold sweep was run for the nand4b_4 point only. Other cells and arcs were not studied one by one.
