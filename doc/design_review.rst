Design review
=============

Findings F1 to F12 come from the review of the plan in "duty-corner design review". Findings S1 to S5
come from a second reading of the plan and the specification, S6 from the first runs of grid refinement, S7 from a full make on a clean clone, T1, T2, T3 and T5 from the review of the timed-path, mapping, SDF and activity steps before they were built, T4 from the review of the extracted netlists before they were built, V1 to V5 from the review of the inputs' capacitance per edge before it was built, V6 from a two-stage path timed after it was built, and U4 from the review of the whole library before it was built (U1 to U3 and U5 belong to the three-state cells and to per-instance ageing, and are entered with them). Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. Where that part of the
flow does not exist yet, the row says "not built yet" and the part stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ABC cannot map a design onto the six central cells alone and Yosys stops with "ABC failed".
     - high
     - Every library also carries buf_1 and nand2_1, characterised and signed off like the others.
     - The mapping check (tools/mapping_check.py) maps alu4 onto every library that make and CI write; tests MappingCheck.WholeCheck.test_abc_refuses_a_library_without_a_two_input_gate and reports/timed_paths.md.
   * - F2
     - A refined table names a template (del_1_9_8) that a header copied from the kit lacks, so OpenSTA drops the table.
     - high
     - The merge writes every template that a fragment names, made from the name where the kit has none.
     - Unit test LibertyMerge.WritesPresentCellsAndRefinedTemplates, and every refined library that signoff reads in CI.
   * - F3
     - A timed path through a221oi_1 differs by 21.6 % between the first sensitising side state and the slowest one.
     - high
     - Timed-path designs expose every side input, and every combination that sensitises the path is simulated (T2).
     - The timed-path check compares OpenSTA with the slowest sensitising vector of each path (unit tests JudgePaths.ComparesTheSlowestVectorInEitherOrder and SensitisingVectors.CarryChainPropagatesOnlyWhereEveryBitDiffers; reports/timed_paths.md). The library side holds the slowest state (unit tests SlowestState and PickSlowest).
   * - F4
     - Series-parallel stress arithmetic is wrong for transmission-gate devices of xor3_1 and walks through the output of mux2i_2.
     - medium
     - Transmission-gate devices take the exact enumerated figure; the upper terminal comes from a walk from VPWR that never passes a stage output.
     - Unit tests StressKitCells.Mux2i2A0BelowMostlyOffSelect (0.05) and StressKitCells.Xor3TransmissionGatesTakeTheExactFigure (X0 0.25, X16 0.010); reports/stress_xor3_1_review.md.
   * - F5
     - An ECSM playback that compares only the 50 % crossing and the 20 to 80 % time misses swapped 0.05 and 0.95 points.
     - medium
     - Playback compares every stored level, on a rising and a falling arc of every cell, and drives a clkinv_8 input.
     - duty-corner ecsm-check in make checks at both CI corners; unit tests CompareCrossings.SwappedMissingOrGarbledLevelsFail, ReadWaveforms.ReadsEveryPointInCrossingOrder (a fall read as a rise fails) and ReadWaveforms.MissingTwiceGarbledOrFallingTimesFail.
   * - F6
     - Two pools started by make -j share a run folder and one cell takes another's numbers.
     - high
     - Run folders are build/runs/CORNER/CELL/worker-N, made fresh by each pool, and every deck echoes its cache key.
     - Unit tests JobsPool.TwoPoolsAtOnceKeepTheirOwnResults and JobsPool.OutputWithoutEchoedKeyIsRejected.
   * - F7
     - A cache key with only the first line of ngspice --version and no .spiceinit reuses entries after an upgrade.
     - medium
     - The key hashes the deck, every model file it reaches, the whole version output and the .spiceinit text.
     - Unit tests in suite JobsCacheKey.
   * - F8
     - With field factor 0.5 a device just past t3 gets 11 % less shift than one just before it.
     - medium
     - Stage boundaries move with the field factor and a stage whose boundaries cross is dropped. The curve is the lowest of the four stage laws at every time, which gives both.
     - Unit tests RdCurve.ContinuousAndRisingAcrossEveryBoundary (R = 1, 0.5 and 2) and RdCurve.RisesEverywhereAndDropsACrossedStage (R = 0.1).
   * - F9
     - One cell whose measurement does not cross costs the whole corner.
     - medium
     - The merge writes the cells that have fragments and fails only for a missing cell without its pending row.
     - Unit tests LibertyMerge.MissingCellWithoutPendingRowFails and LibertyMerge.MissingCellWithPendingRowIsLeftOut; PickSlowest.MeasurementThatDidNotCrossFailsTheCell.
   * - F10
     - A 1 ps step costs 49 minutes a corner on two workers before refinement.
     - high
     - Benches use signoff's options with a step ceiling of a hundredth of the window after the edge and one deck per worker.
     - reports/throughput.md.
   * - F11
     - The ten-year shift ranges from 19 mV to 874 mV with the free stage boundaries and oxide figures.
     - high
     - t3 defaults to 1 s, the field factor is 1 until cited figures exist, and a mission past max_shift_mv is rejected.
     - Calibration lands both points in the t^1/6 stage with Ea 0.3033 eV (reports/calibration.md, test Calibration.FitsBothShiftsWithEaNear0303). The switching-limit study (tools/max_shift_study.sh, its self-test MaxShiftStudy.SelfTest and its report Switching limit of the pfet threshold shift) sets max_shift_mv. Unit tests AgeLimit.WhatIfJustPastTheLimitFailsNamingTheDevice, AgeLimit.WhatIfJustUnderAndAtTheLimitPass and AgeLimit.NbtiMissionPastTheLimitNamesItsLargestShift.
   * - F12
     - Gauss-Kronrod over a ten-year sinusoidal span aliases and is 10.7 % off Simpson's figure.
     - medium
     - The cross-check integrates one period and the part period separately.
     - Unit tests EquivalentTime.OnePeriodAgainstGaussKronrod, EquivalentTime.PartPeriodAgainstGaussKronrod and EquivalentTime.WholePeriodsPlusPartPeriod (1000 periods and 370 s).
   * - S1
     - A library for a mission outside the CI sample keeps a grid cell whose centre error is over the bound after two refinement passes, and nothing rejects it.
     - high
     - After the last pass the centres of the final grid cells are simulated at every mission, and a cell past the bound is withheld with its measured error.
     - src/measure/refine at every mission that make builds; unit tests RefineGrids.AtMostTwoPassesThenTheFinalCheckReportsTheMiss, RefineGrids.MissedCentreAddsBothMidpointsAndKeepsTheShippedIndex and RefineGrids.CentreShareMatchesAHandCalculation; tests/centre_points.sh runs one centre per CI corner again in a deck written out in full; reports/unseen_points.md.
   * - S2
     - An ageing step that writes twice the shift passes every check, because signoff simulates the same netlist and the shift check sets only a minimum.
     - high
     - A test ages one cell from a mission with unequal pin probabilities and compares one Vnbti value and its reported shift, to 1 %, with a figure worked out apart from the ageing code.
     - Unit tests AgeHandCalculation.ConstantProfileUnequalProbabilities (a221oi_1 X5 and X7 at 85 C, PD 0.28 and 0.378) and AgeHandCalculation.SinusoidFromAnIndependentIntegration (equivalent time from a trapezoid over one period), both through the command line.
   * - S3
     - The ECSM playback bound of 5 % of the 5 to 95 % time allows about 21 % of a heavily loaded delay (44 ps on 208 ps).
     - medium
     - Each played-back crossing, timed from the input's 50 % crossing, is held to 5 % of its own direct time or 2 ps.
     - compareCrossings in src/checks/ecsm; unit tests CompareCrossings.FivePercentOfTheDirectTimeJustUnderAndJustPast and CompareCrossings.TwoPicosecondFloorJustPast; reports/ecsm.md.
   * - S4
     - No check catches a pin capacitance wrong by a factor of 2, since signoff compares capacitance only within a factor of 1.35.
     - high
     - A separate ngspice deck measures the charge of a221oi_1 A1 through a 0 V ammeter in each of its three side states and takes the greatest, as the library does, and both rise and fall capacitance must agree to 1 %. The deck takes the same window, ramp and load as decks/capacitance.toml.
     - tests/second_simulation.sh in make test; reports/second_simulation.md.
   * - S5
     - The shift check's no-faster limit at every point rejects correct aged buf_1 tables, whose first stage switches earlier at slow input slews.
     - medium
     - The no-faster limit applies at every point only where the input drives the output's pfets directly, and at the fastest slew elsewhere; the median test stays on every arc.
     - Measured in reports/review_s5_buf_1.md (63.0 ps fresh, 51.5 ps at 166 mV). Unit tests ShiftNoFaster.SlowSlewOnTwoStageArcPasses, ShiftNoFaster.FastestSlewOnTwoStageArcFails and ShiftStage.RealKitCells (every input of a221oi_1 and clkinv_8 drives the output's stage, buf_1's A does not). The shift check runs on every NBTI mission that make builds.
   * - S6
     - The slowest state at each point supplies the slew, and that slew jumps where two states' delays cross. a221oi_1 A1 to Y fall at nbti_10y_sine25C125C_p50, slew 34.3 ps and load 0.574 fF, kept 1.89 of the bound after two passes (27.0 ps from the table against 23.2 ps for the slowest state there) in a run of the two CI corners at commit 16a1ffc, since no grid interpolates a jump. At the neighbouring centre (slew 26.8 ps, load 0.723 fF) the slowest state is B1=1 instead, with a slew of 31.3 ps.
     - medium
     - The delay at a centre is still that of the slowest state simulated there. The slew at a centre is met when the table lies within the bound of the range of slews of the simulated states, which is how signoff judges a slew (by any one side state).
     - Unit tests SlewShare.DistanceFromTheStatesRangeOverTheBoundAtItsNearerEnd and RefineGrids.SlewAtAStateSwitchIsJudgedAgainstTheStatesRange.
   * - S7
     - make on a clean clone of d13d5ee failed at the ECSM playback of nbti_10y_const25C_p50. Refinement now kept the waveforms of clkinv_8 A to Y fall, whose row from an older run still stood, and at the middle centre (slew 0.2224 ns, load 23.87 fF) a clkinv_8 receiver behind the played-back waveform switched at 120.9 ps against 114.9 ps behind the real cell, 1.06 of the bound. Every level of the waveform itself was within 0.16 of the bound. The aged receiver draws less than its charge-over-swing capacitance before it switches.
     - high
     - A playback or receiver miss on a table that refinement kept is a model miss: the merge withholds the waveforms of every table whose build:ecsm row stands, and ecsm-check plays them back from the fragment on every run, so the row carries its measured error and fails as stale once nothing under it misses. With the axis-selective grids of commit 8a8b123 the middle centre of that table moved to slew 0.2424 ns, load 35.3 fF, the receiver there came within 0.58 of the bound, the check failed the row as stale and the row was removed. The receiver comparison stays close to its bound where the receiver's own capacitance is most of the load, and only three centres of one table per edge are sampled.
     - Unit tests WithholdWaveforms.TheRowTakesOutOneTableAndLeavesANote, WithholdWaveforms.GarbledFragmentFails, LibertyMerge.EcsmRowWithholdsTheWaveformsOfItsTable and StaleWithheldRows.ARowStandsOnlyWhileOneOfItsFiguresMisses; make ecsm at every mission; the row on signoff/pending.
   * - T1
     - Once fa_1 is withheld, the CI library at ss_100C_1v60 holds only clkinv_8 and a221oi_1. ABC refuses it ("Library with only 2 cell classes cannot be used"), and OpenSTA links a netlist with fa_1 only by making fa_1 a black box, so its paths drop out with no error.
     - high
     - The slow corner's CI sample carries buf_1 and nand2_1. Every check asks ``duty-corner design-cells`` which of a design's cells the corner's library holds. A cell withheld by its pending row leaves the design not run, with the row in the report, and any other missing cell fails the check by name. The mapping check maps alu4 at that corner with its withheld fa_1 and mux2i_2 read as black boxes. Any OpenSTA warning fails the timed-path and SDF checks.
     - Unit tests DesignCells.PresentWithheldAndMissing, WithholdingRow.OtherCornerCellBareRowOrLongerKeyDoNot, RunTimedPaths.CellsMissingFromTheLibraryFailByName and RunTimedPaths.CellsWithheldByPendingRowsLeaveDesignNotRun; MappingCheck.WholeCheck.test_withheld_cells_pass_as_black_boxes and SdfCheck.Cells.test_withheld_cell_is_not_run; make designs at ss_100C_1v60 in CI.
   * - T2
     - A four-bit fa_1 carry chain has 8 side inputs, and only 16 of the 256 combinations carry the edge. Simulating all of them at both edges costs about 9 CPU-minutes a corner, and the worst path of a mapped adder has side inputs that only logic drives.
     - high
     - Only the vectors under which every stage of the path follows its path input, before and after the edge, are simulated, found by evaluating the netlist with the library's function strings. Vectors that set the path's cells and the cells on its nets alike are simulated once. The path runs use trtol=7, and each design's longest path is run again at the benches' own options, which must agree to 1 %. The cost is in reports/throughput.md.
     - Unit tests SensitisingVectors.CarryChainPropagatesOnlyWhereEveryBitDiffers, SensitisingVectors.IrrelevantToggleOnMuxKeepsStageSensitised, SensitisingVectors.ControllingSideInputBlocksStage, AlikeVectors.InputsReachingOnlyFarCellsAreMerged and AlikeVectors.VectorsDifferingOnPathCellPinsStayApart; the transient counts in reports/timed_paths.md and reports/throughput.md.
   * - T5
     - OpenSTA writes the two sense groups of a non-unate arc as two plain IOPATH lines and keeps only the second on read_sdf, with no message (xor3_1 C to X went from 0.2526 to 0.2120 ns in a trial).
     - medium
     - The SDF check compares the worst arrival at every output and edge before and after read_sdf, to 1 ps, not the absence of messages. It splits each such pair into a posedge and a negedge IOPATH, telling the two senses apart by OpenSTA's own report_dcalc, and keeps the SDF both as written and as split. Without the split, alu4's y outputs arrived 208 ps early at tt_025C_1v80 in a trial of the check.
     - SdfCheck.RoundTrip.test_nonunate_arcs_agree_only_after_the_split, SdfCheck.Split.test_each_line_goes_to_its_sense and SdfCheck.Split.test_the_order_of_the_written_lines_does_not_matter; make designs at every CI corner.
   * - T4
     - magic numbers the devices of an extracted cell afresh. Of the kit's plain netlist, none of a221oi_1's 10 transistors keeps both its name and its role (model, gate and channel nets) in the extraction, 2 of xor3_1's 22 and 3 of nand4b_4's 34, counted on the extractions of ``duty-corner extract``. A Vnbti source placed by the plain netlist's names would age the wrong pfets or sit on an nfet.
     - medium
     - Stress and ageing run on the subcircuit that is simulated, plain or extracted, and never match devices by name. The stress graph reads the transistor lines alone, so the parasitic capacitors join no nodes in it, and they stay on their own nets when a pfet gate moves behind its source. ``duty-corner extract`` matches every extracted transistor one for one with the kit's netlist by model, gate, channel nets, body, w and l, and fails otherwise. The aged netlist, its fragments and the merged library name their netlist kind, the merge refuses to mix kinds and the shift check refuses to compare them.
     - Unit tests EveryCell/AgeKinds.PfetGroupsAgree (all eight cells aged both ways at nbti_10y_sine25C125C_p50, the pfets grouped by model, gate, channel nets, w and l, with equal PD and shift), AgeKindsCells.MovedGateIsFound, AgedNetlist.ExtractedCapacitorsStayOnTheirNets, Extract.GarbledOutputFails, LibertyMerge.PlainAndExtractedFragmentsAreNotMerged and LibraryNetlistKind.OneKindReadsAndNoneBothOrAnotherFail.
   * - T3
     - Mapped onto the kit's full library, the activity design gave maj3_1 and xnor2_1 and a221oi_1 as the only central cell. Mapped onto our eight cells, ABC never used fa_1 (a cell with two outputs) and picked no mux2i_2, so a mission would leave both at 0.5 without saying so.
     - medium
     - alu4 is mapped onto our own fresh library and carries fa_1 and mux2i_2 as structural instances. The activity step fails on any characterised cell with no instance in the design unless ``--keep-default`` names it, and the mission file then says that it keeps the default (nand4b_4, xor3_1 and buf_1 in alu4).
     - Unit tests ActivityMissionText.AbsentCellsFailNamingEach, ActivityMissionText.KeptCellsPassAndSaySo and RunActivity.AbsentCellFailsByNameUnlessKept; the instance counts in reports/activity.md; make activity-check in CI.
   * - V1
     - A window figure of an input's charge depends on the input's ramp and on when the output moves, while the charge over the swing depends only on the two DC states. A falling clkinv_8 input crosses 20 to 80 % in 10 ps on the capacitance bench and the output crosses 50 % 17.8 ps later, outside the window, but behind nand2_1's 160 ps edge it crosses inside it.
     - high
     - A window definition in decks/capacitance.toml carries its own slew and output load and is measured there on every pin, never at the first index point. The study measured the slew window at 0.05 and 0.1 ns and the charge up to the output's delay threshold at 0.02, 0.05 and 0.1 ns, with 5 fF on the outputs, at every mission, and the latter at 0.1 ns is the definition.
     - Unit tests CapacitanceWindow.NgspiceChargeOfAHandMadeCurrentMatchesTheHandCalculation, CapacitanceWindow.NgspiceChargeUpToTheOutputsCrossingMatchesTheHandCalculation, PlanBench.WindowDefinitionTakesItsSlewLoadAndThresholdSharesOnBothEdges, CapacitanceDeck.WindowIsItsShareOfTheRampTime and CapacitanceDeck.WindowToTheOutputsCrossingMeasuresItsTimeAndTheInputsLevel; make capacitance-study and reports/pin_capacitance.md.
   * - V2
     - Matching nand2_1's stage delay into clkinv_8 needs about 16.0 fF on clkinv_8 A, below signoff's floor of 22.1 / 1.35 = 16.4 fF, and the capacitance bench has no driver cell to define such a figure.
     - high
     - Every candidate is held to signoff's floor on every pin before it can be chosen, and a delay-matched figure is no candidate. The delay windows fell below the floor on clkinv_8 A (15.3 to 16.0 fF) in the study of commit 81ede85, and the charge up to the output's delay threshold gives it 22.26 fF rise and 19.20 fF fall at tt_025C_1v80.
     - The candidates' table in reports/pin_capacitance.md (PinCapacitanceReport.SelfTest); signoff's capacitance comparison at every CI corner.
   * - V3
     - The second simulation integrated only a221oi_1 A1's current over the whole swing, bounded at 1 %. Its rise and fall are 2.404 and 2.426 fF, so swapping them moves each figure by 0.45 and 0.88 %, inside the bound.
     - medium
     - The second simulation also measures clkinv_8 A on both edges, each with the window of decks/capacitance.toml. At nbti_10y_sine25C125C_p50 clkinv_8 A's edges are 12 % apart and a221oi_1 A1's 7.0 %, so a swapped rise and fall fails it, and tests/second_simulation.sh says so for each pin. The unit tests of the capacitance bench also give the two edges unequal charges.
     - tests/second_simulation.sh in CI; CapacitanceSpreads.WindowChargeIsOverTheVoltageItSweeps and CapacitanceWindow.NgspiceChargeOfAHandMadeCurrentMatchesTheHandCalculation.
   * - V4
     - A 25 % stage error sat in a path that was 4.4 % off, under the 10 % path bound, and the ECSM receiver row of nand2_1 A to Y fall ran only where the receiver was a fifth of the load.
     - medium
     - The stage bench (duty-corner stages) runs at every CI corner with its own delay and slew bounds per stage in tests/cases/stages/stages.toml, including three stages whose receiver, clkinv_8, is the driver's only load. clkinv_16 joins it once the library holds it.
     - Unit tests StageBound.DelayJustInsidePassesAndJustPastFailsBothSigns, StageFigures.ErrorsFromAReportAndNgspiceValuesMatchHandFigures and WithheldCells.BenchFailsNamingACellThatNoRowWithholds; make stages at every CI corner.
   * - V5
     - The kit's first load index of every three-state cell is its Z capacitance plus 0.5 fF (einvp_8 9.984 against 9.484 fF), so a Z figure of ours 5.3 % above the kit's would need a negative external load there.
     - medium
     - Not built yet: the three-state cells have their own issue. Z's capacitance gets its own definition, and a cell whose first external load would fall below zero fails with its pending row.
     - Not built yet.
   * - V6
     - nand2_1 driving clkinv_8 alone timed 13.9 % slow, past the 10 % path bound; the swing overstated clkinv_8's fall load.
     - high
     - Charge up to the output's delay threshold, chosen on the timed paths of every mission: within 4.7 %.
     - Timed paths nand_clkinv and buf_clkinv.
   * - V7
     - The slew window counted less of an aged receiver's charge: nand2_1 into nand4b_4 B, 0.02 ns start, timed 10.4 % fast at nbti_10y_sine25C125C_skew.
     - high
     - Charge up to the output's delay threshold: -7.7 %.
     - Timed paths nand_nand4b and clkinv_nand_nand4b.
   * - U4
     - The plan's estimate for the whole library (15 to 20 CPU-hours a corner) matched none of its own figures, and CI had no check of the cells outside its sample. The Makefile ages a cell only after extracting it, so whole-list stress in CI would extract every cell.
     - medium
     - Each family's cost is measured when it is first built, from the deck run times in the characterise logs (reports/library.md), and the estimate is restated from it (reports/throughput.md). `duty-corner cell-checks` runs the arcs, stress and function steps over all 314 listed cells on the kit's plain netlists, without extraction or a transient, in about a second, and fails by cell name.
     - Unit tests CellChecksArcs.*, CellChecksStress.*, CellChecksFunction.* and CellsCommand.KitLibertyTotals; make cell-checks and make library-cells-check in CI; LibraryReport.SelfTest.
