# duty-corner

duty-corner re-characterises sky130_fd_sc_hd cells at aged corners. The kit ships only fresh corners and no ageing model, so each PMOS threshold shift is put into the cell's transistor netlist as a DC source in series with the pfet gate, and the cell is simulated again with ngspice into Liberty that OpenSTA and Yosys read. At the typical process that netlist is magic's extraction of the kit's own layout, with its capacitance, and at the slow process it is the kit's SPICE netlist. Every table comes from our own ngspice runs on those netlists with the kit's combined device models; no table is taken from a shipped library.

Each corner is named for the mission file that makes it (missions/NAME.toml gives library sky130_fd_sc_hd__NAME). What is built so far:

| Part | State |
|---|---|
| Cells | the sample of `make` and CI: clkinv_8, a221oi_1, nand4b_4, mux2i_2, fa_1, xor3_1, and the support cells buf_1 and nand2_1; the whole library by `make library`: the inverter, buffer, clock, delay, NAND, NOR, AND and OR families so far, 134 of the kit's 314 combinational cells, of which 105 are written at tt_025C_1v80 and nbti_10y_sine25C125C_p50 (reports/library.md) |
| Missions | tt_025C_1v80, tt_100C_1v80 and ss_100C_1v60 (fresh, 0 V sources, the kit's typical, hot and slow corners); three ten-year NBTI missions at tt, 1.8 V, 25 C: nbti_10y_const25C_p50, nbti_10y_sine25C125C_p50 and nbti_10y_sine25C125C_skew; whatif_pfet_50mv (50 mV on every pfet, set directly); two activity missions, act_alu4_rand4k_10y_sine25C125C and act_alu4_low4k_10y_sine25C125C, whose probabilities come from alu4's switching (see below) |
| Netlists | magic's C-only extraction of the kit's layout (`duty-corner extract`) at every tt mission: tt_025C_1v80, tt_100C_1v80 and every NBTI, what-if and activity mission; the kit's plain SPICE netlists at ss_100C_1v60. Every aged netlist, shift report and Liberty header names its kind |
| Liberty | NLDM delay and slew tables on the shipped 7 by 7 grids, grown where a grid cell's centre misses, ECSM output waveforms in every transition table, and rise and fall pin capacitance |
| NBTI engine | the reaction-diffusion curve, Arrhenius equivalent time over constant and sinusoidal profiles, calibration (`duty-corner calibrate`, reports/calibration.md) |
| Stress | each pfet's probability of degradation from the pins' static probabilities (`duty-corner stress`; reports/stress/CELL.md for the six cells added last, written by tools/stress_reports.sh, and reports/stress_*.md for earlier studies) |
| Ageing | each pfet's shift from its PD, the mission's equivalent time and the calibrated curve (`duty-corner age`; reports/mission_corners.md, written by tools/mission_corners.py through `make mission-corners`) |
| Checks | the shift check of every NBTI mission against its fresh twin (`duty-corner shift-check`); the centre of every grid cell at every mission (grid refinement); ECSM playback and receiver runs (`duty-corner ecsm-check`); timed paths of seven designs against whole-design ngspice runs (`duty-corner paths`), Yosys mapping of alu4 with equivalence over every vector (tools/mapping_check.py) and OpenSTA's SDF written and read back (tools/sdf_check.py), at every corner |
| Figures | reports/corners.md (the fresh corners against the kit, per cell and netlist kind), reports/reference.md (the fresh corner against the kit per arc class and cell, with histograms, and each pin's capacitance over its side states), reports/bench_agreement.md, reports/max_shift.md, reports/throughput.md, reports/unseen_points.md, reports/ecsm.md, reports/timed_paths.md, reports/pin_capacitance.md, reports/extracted_signoff.md, reports/waveform_passes.md |
| Activity | `duty-corner activity` writes the missions act_alu4_rand4k_10y_sine25C125C and act_alu4_low4k_10y_sine25C125C, whose probabilities are the mean duties of alu4's pins under two workloads (reports/activity.md) |
| Pin orders | `duty-corner pin-orders` ranks every cell's legal pin orders by the stress of each NBTI mission (reports/pin_orders.md) |

## Two commands

On a fresh Debian machine with ngspice, the sky130A kit under `$PDK_ROOT` and `signoff` on the PATH:

    make              # installs packages, builds, writes every mission's library for all cells built so far,
                      # runs the shift check of each NBTI mission, plays every corner's waveforms back
                      # and writes build/reports/mission_corners.md, unseen_points.md and ecsm.md,
                      # then maps, writes SDF of and times the designs at every corner (timed_paths.md)
                      # and runs the stage bench at every corner
    make test         # installs packages, builds, runs the unit tests, the CI sample flow and the project's checks

The CI sample is every cell at tt_025C_1v80 and at nbti_10y_sine25C125C_p50, which signoff/duty_corner.toml and signoff/duty_corner_nbti.toml name, and clkinv_8, a221oi_1, fa_1, buf_1 and nand2_1 at ss_100C_1v60, which signoff/duty_corner_ss.toml names. buf_1 and nand2_1 are there so that ABC has a library it can map onto at that corner. CI leaves out a cell that a liberty row on signoff/pending withholds at a corner (fa_1 at ss_100C_1v60 now), since that cell is not written there, and `make` still builds it. `make signoff` then signs off what `make test` built, one configuration after the other. `make CELLS="clkinv_8" MISSIONS="whatif_pfet_50mv"` builds a subset; an NBTI mission needs its fresh twin among MISSIONS for the shift check. The libraries land in build/lib/NAME/sky130_fd_sc_hd__NAME.lib and the shift reports in build/reports/shift_NAME.md.

## Tools the project needs

- ngspice 45, run in batch mode, one thread per run.
- magic 8.3 with the kit's magicrc (libs.tech/magic/sky130A.magicrc) and layout views (libs.ref/sky130_fd_sc_hd/mag), for `duty-corner extract`.
- `signoff`, the project's sign-off. `signoff run signoff/duty_corner.toml` (the fresh corner, given signoff the extraction through its `extracted` key), signoff/duty_corner_nbti.toml (the NBTI corner, given its aged netlists through the `netlist` key) and signoff/duty_corner_ss.toml (the slow corner, plain) re-simulate what CI has just built: Liberty reading in OpenSTA and Yosys, logic, every delay and slew table on and between grid points, pin capacitance, and the fresh corner's median error against the kit. Its last line is the verdict, and only SIGNOFF PASS is signed off. signoff/pending lists what is not met or not built yet, and no release is cut while it holds a row. An accuracy check (signoff's arcs and reference under any configuration in signoff/, or a gate: row of our own) never stands on it, and .ci/run fails through tools/pending_guard.py when one does.
- Yosys 0.69 (`synth`, `abc -liberty`, `stat -liberty`), OpenSTA 3.1.0 (`sta`) and Icarus Verilog 13 (`iverilog`, `vvp`) for the mapping, SDF and timed-path checks. tools/install-deps fails when one of them, or ngspice, is not on the PATH.
- The sky130A kit: libs.ref/sky130_fd_sc_hd for the SPICE netlists, the shipped Liberty header and pin data and the LEF sizes, and libs.tech/combined for the device models.
- tools/install-deps installs the compiler and libraries (CMake, Eigen, GoogleTest, toml++, nlohmann-json, CLI11, OpenSSL, Boost, and ccache, whose cache the planted-fault copies share with the main build) and Debian's python3-matplotlib, which tools/reference_histograms.py runs under /usr/bin/python3, with apt-get. When another package manager holds the package locks (an unattended upgrade, or a second `make` beside the first), it waits for them for up to APT_LOCK_WAIT seconds (600 by default) and then fails with a message that names the process holding them. tests/install_deps_lock.sh holds the locks itself and checks both.

## How a corner is made

| Step | Command | Writes |
|---|---|---|
| calibrate | `duty-corner calibrate` | models/nbti_calibrated.toml, the scale and Ea fitted to the two shifts in models/nbti_rd.toml |
| extract | `duty-corner extract --cell C` | build/extracted/CELL.sp, magic's C-only extraction of the kit's layout view with its ports in the kit's order and every transistor matched to the kit's netlist, and CELL.md, each net's capacitance |
| stress | `duty-corner stress --mission M --cell C` | build/NAME/CELL.stress.md, every pfet's class, PD by the paper's rule and the exact figure |
| age | `duty-corner age --mission M --cell C [--netlist plain\|extracted] --out F` | build/NAME/CELL.sp, the extracted or plain subcircuit with a `Vnbti_Xn` source in series with each pfet gate, and build/NAME/CELL.shifts.md, every pfet's PD, equivalent time and shift; nothing for a mission past max_shift_mv |
| characterise | `duty-corner characterise --mission M --cell C --netlist F --out G` | build/NAME/cells/CELL.lib, one cell group; CELL.unseen.tsv and CELL.centres.tsv, the centre checks of grid refinement; no .lib for a cell whose final centre misses |
| merge | `duty-corner merge --mission M --cells "..." --fragments D --out L` | build/lib/NAME/sky130_fd_sc_hd__NAME.lib |
| ECSM playback | `duty-corner ecsm-check --mission M --lib L --cells "..." --netlists D --fragments F --out R --table T` | build/reports/ecsm_NAME.md and .tsv, each corner's waveforms played back against direct runs; tools/ecsm_report.py gathers them into build/reports/ecsm.md |
| activity | `duty-corner activity --base M --netlist N --lib L --workload NAME=TESTBENCH --cells "..." --keep-default "..." --work W --out R` | missions/act_DESIGN_WORKLOAD_PROFILE.toml per workload, and build/reports/activity.md |
| pin orders | `duty-corner pin-orders --mission M [--mission M2 ...] --cells "..." [--characterise CELL@MISSION] --out R` | build/reports/pin_orders.md |
| shift check | `duty-corner shift-check --mission M --cells "..." --aged L --fresh L2 --out R` | build/reports/shift_NAME.md, each cell_rise table of an NBTI corner against its fresh twin |
| mapping | `tools/mapping_check.py --bin duty-corner --lib L --corner NAME --design tests/cases/designs/alu4.v --top alu4 --work W --out R` | W/alu4_mapped.v and .json, and build/reports/mapping_NAME.md |
| SDF | `tools/sdf_check.py --bin duty-corner --lib L --corner NAME --netlist W/alu4_mapped.v --top alu4 --work W/sdf --out R` | the SDF as OpenSTA wrote it and after the split, and build/reports/sdf_NAME.md |
| timed paths | `duty-corner paths --mission M --lib L --netlists build/NAME --work W --out R --table T` | build/reports/paths_NAME.md and .tsv; tools/paths_report.py gathers them into build/reports/timed_paths.md |
| stage bench | `duty-corner stages --mission M --lib L --netlists build/NAME --stages tests/cases/stages/stages.toml --work W --out R --table T` | build/reports/stages_NAME.md and .tsv, each driver's delay and slew into a real receiver pin, OpenSTA against ngspice |
| mission report | `tools/mission_corners.py --build B --missions "..." --fresh F --cells "..." --pending P --run T --out R` | build/reports/mission_corners.md, every NBTI mission's equivalent time, shift ranges, shift-check medians and written cells |

Arcs come from the function strings and are matched one to one with the shipped timing groups, by related pin and sense, so that xor3_1, fa_1 and mux2i_2 get a group of each sense where the kit has one. Every side state of a group is simulated at every index point, and the slowest state at each point supplies both delay and slew. Each input's capacitance is the charge drawn from its source from the start of its edge until the cell's output crosses its delay threshold, on a ramp of 0.1 ns with 5 fF on every output, divided by the voltage that the input has swept by then, measured in every side state of every group the pin is related to, on each edge apart; rise_capacitance and fall_capacitance take the greatest, and capacitance is their mean (see Input capacitance). The spread over the states is written beside each fragment as CELL.capacitance.md.

## Input capacitance

decks/capacitance.toml states the definition once, for every cell, and `characterise --capacitance-definition F` reads it (the Makefile's CAPACITANCE). An input's rise_capacitance and fall_capacitance are the charge that it draws from the start of its edge until the cell's output crosses its delay threshold (50 % of vdd), while it is driven by a straight ramp of 0.1 ns between its slew thresholds (20 and 80 % of vdd) with 5 fF on every output, divided by the voltage that the input has swept by then: all of vdd where the output crosses after the ramp's end. The file can also give the charge over the whole swing at each group's first index point (`swing`), or the charge from the start of the edge up to the input's delay threshold (`delay`) or between its slew thresholds (`slew`). A window figure depends on the input's slew and on when the output moves, so a window definition carries its own slew and output load and is measured there on every pin.

The definition is chosen on whole timed paths at every mission. `make capacitance-study` characterised the eight cells at all nine missions with each candidate, the charge over the swing, the slew window at 0.05 and 0.1 ns and the charge up to the output's delay threshold at 0.02, 0.05 and 0.1 ns, each window with 5 fF on the outputs, and timed every path of the timed-path check on each candidate's library at each mission. A candidate qualifies when each edge of every pin lies at or above signoff's floor at tt_025C_1v80 (a factor of 1.35 below signoff's own charge over the swing) and every path at every mission lies within 10 %, and the one whose worst path error over the missions is least is chosen. reports/pin_capacitance.md gives every candidate's path errors per mission, its stage errors at tt_025C_1v80 and its distance from the floor on every pin.

Behind a slow driver a receiver draws much of its charge only once its own output moves. The charge over the swing counts all of it, and nand2_1 driving clkinv_8 alone timed 14.6 % slow at ss_100C_1v60 with it. A window on the input's edge counts only the part that comes early enough, and that part shrinks where the receiver answers later: at nbti_10y_sine25C125C_skew the slew window at 0.05 ns gave nand4b_4 B 7.54 fF on a falling edge, against 8.16 fF fresh, and nand2_1 into nand4b_4 B with a 0.02 ns start timed 10.4 % fast there. The charge up to the output's delay threshold is the charge that a driver has delivered by the time the receiving stage answers, so it follows the receiver's own speed: nand4b_4 B takes 8.41 fF fresh and 8.15 fF at that mission on a falling edge, and clkinv_8 A 22.26 fF rise and 19.20 fF fall at tt_025C_1v80, beside the kit's 21.58 and 18.84 fF. The three ramps of this definition gave worst paths within 0.02 points of each other, and 0.1 ns the least.

In the build of every mission by make on the sources of commit a81c0a8 (reports/timed_paths.md) every path at every mission lies within 8.1 % of ngspice, those with a 0.02 ns start among them. The worst is clkinv_8 into nand2_1 into nand4b_4 B with a falling start of 0.02 ns, -8.06 % at nbti_10y_sine25C125C_skew and -5.40 % at tt_025C_1v80; every other path lies within 7.9 %. One figure cannot give a driver into clkinv_8 both its delay and its slew: on the stage bench at tt_025C_1v80 OpenSTA's slew of such a driver is up to 23 % short, and the next stage makes up part of it. The receivers that answer late, fa_1 and mux2i_2 S, take figures near their charge over the swing (fa_1 A 7.69 fF rise against 7.61 fF at tt_025C_1v80), and OpenSTA's delay of a driver into them is up to 9.2 % slow on the stage bench.

The stage bench stays as a check at every mission (`make stages`, build/reports/stages_NAME.md), and CI runs it at its three corners. Each stage carries its own delay and slew bounds in tests/cases/stages/stages.toml, stated there once and set from the present definition's errors at every mission, so that a change that makes any stage worse fails. A remedy for the clkinv_8 stages is a receiver model that gives the two halves of the edge their own capacitance. OpenSTA 3.1 ignored a receiver_capacitance group when the nets carry no parasitics, so this waits for a design with parasitics.

## Grid refinement

The kit's 7 by 7 grids are too coarse in places for 5 % or 2 ps between grid points, so every edge of every timing group is refined after its shipped grid is simulated (src/measure/refine). The centre of each grid cell is simulated for the side states that were slowest at one of its four corners and compared with the table's bilinear value there, the lookup that OpenSTA makes (src/measure/interpolate). Where the delay, the slew or a waveform level misses half of the bound, the grid cell's midpoints join the index on the axes whose bend the grid shows. Bilinear interpolation misses h^2 f''/8 at a centre, so each axis's share is estimated from the second differences of the table along it, and an axis is split where its share is at least a quarter of the other's. Both are split where the grid's bends explain less than a quarter of the miss measured at the centre, or where an axis has only two values. The new rows and columns are simulated for every side state that was slowest somewhere on the grid. Other states are not simulated at those points. A point on both an added row and an added column is the centre of an old grid cell, so it takes the results that the centre check simulated there. At most two ordinary passes add points, and two more for an ECSM waveform (see ECSM waveforms), and every shipped index value stays. The centres of the final grid are then all known. A grid cell that no pass split keeps the centre it had, so no centre is simulated twice. Rise and fall tables of a group grow apart. A grown table names a template del_1_ROWS_COLUMNS, which the merge writes into the header.

The delay at a centre is that of the slowest state simulated there. A slew table holds the slew of the state that is slowest at each point, and that slew jumps where two states' delays cross, so no grid can interpolate it there. A slew at a centre is therefore met when the table lies within the bound of the range of slews that the simulated states give, as signoff judges a slew by any one side state.

A cell with any final centre past the bound gets no fragment, and its message names the table, the point and the error. It needs its pending row like any failed cell. CELL.unseen.tsv holds each edge's grid sizes, transient counts and worst shares before and after, and CELL.centres.tsv every centre. tools/unseen_report.py gathers them into reports/unseen_points.md, and tests/centre_points.sh runs one centre of each CI corner again in a deck written out in full.

## ECSM waveforms

Every arc transient also measures the time from the input's 50 % crossing to the output's crossing of 0.05, 0.1, 0.2 ... 0.9 and 0.95 of the supply. At each index point the slowest side state's times make that point's waveform. Each rise_transition and fall_transition group carries one `ecsm_waveform (N)` group per index point, in row-major order. Its index_1 holds the levels in the order that the edge crosses them (0.95 first on a fall), and its values hold the times in ns. OpenSTA and Yosys read the groups without a message. The 0.5 time is the delay table's value and the 0.2 to 0.8 span is the slew table's, to the six digits that ngspice prints.

Grid refinement holds every level at each centre to the slowest state's crossing there, with the same bound as the delay. After the two ordinary passes, an edge whose waveform still misses at a centre where one side state is slowest at the centre and at all four corners gets at most two more passes for its waveform alone. In them only that edge's grid cells whose waveform misses the bound gain midpoints, on the axes that the grid's bends choose as before, which holds their cost down. A miss where the slowest state changes between the corners takes no such pass, because no grid follows the jump in the waveform there. An edge whose final centres still miss keeps its delay and slew tables but loses its waveforms, with a note in the fragment that names the kind of miss (same state or state switch), the slowest state at each corner and every simulated state's crossing at the missed level. That table then needs the row `build:ecsm:CORNER/CELL/RELATED/OUTPUT/SENSE/EDGE` on signoff/pending, whose reason gives the kind. In a build of all nine missions (reports/waveform_passes.md, made by tools/waveform_passes.py from that build and the one before the waveform passes) the 17 tables that had missed were all of the same-state kind: clkinv_8 A to Y fall at the four aged corners that had lost it, and 13 falling tables at ss_100C_1v60, all at the 0.95 level at slow input slews. Each met the bound after one waveform pass, so no table is left out at any corner now. No table missed at a state switch, so no waveform model for that kind was chosen. The passes cost 0.3 % more transients at each aged corner and 13.5 % at ss_100C_1v60.

`duty-corner ecsm-check` plays the waveforms of a written library back. For each output edge of each cell it takes the first timing group that has waveforms, and the centres of the first, a middle and the last grid cell. There it interpolates the waveform bilinearly in slew and load and writes it as a PWL source. Each stored level's crossing is measured in ngspice and compared with a direct run of the cell, in every side state of the group, whose slowest state gives the crossings (decks/ecsm.sp). The bound is 5 % of the direct time or 2 ps, whichever is larger. Where the point's load is at least the input capacitance of clkinv_8, the same waveform drives a clkinv_8, and so does the cell itself with the rest of the load beside it. The receiver's output delays must agree to the same bound. Below that load the receiver row is written as not run. The command also checks every stored waveform against its delay and slew tables and every left-out table against its row, and fails on any miss.

A playback or receiver miss is a model miss like any other, so the table's waveforms are left out with the same row and its measured error. The merge takes the waveforms out of every transition table whose build:ecsm row stands, with a comment in their place, even where refinement kept them in the fragment. ecsm-check then plays those withheld waveforms back from the fragment (--fragments) at the same three centres and reports them apart from the library's own. Their misses measure the row on every run, and a row under which none of them misses fails the check as stale, because it withholds a model that now holds.

## Timed paths, mapping and SDF

These checks show that a written library works in a timing flow. `make designs` runs them at every corner in MISSIONS, and CI at its three corners. The designs live in tests/cases/designs:

| Design | Contents | Timed |
|---|---|---|
| chain | a structural path through all eight cells, buf_1 and clkinv_8 each with a fanout of three | start to cout, both edges |
| carry | a four-bit fa_1 ripple carry | cin to cout, both edges |
| nand_clkinv | nand2_1 driving clkinv_8 alone, nand2_1 B at a port | start to y, both edges |
| buf_clkinv | buf_1 driving clkinv_8 alone | start to y, both edges |
| nand_nand4b | nand2_1 driving nand4b_4 B alone, every side input at a port | start to y, both edges, at a start of 0.1 and of 0.02 ns |
| clkinv_nand_nand4b | clkinv_8 driving nand2_1 A, and nand2_1 driving nand4b_4 B alone | start to y, both edges, at a start of 0.1 and of 0.02 ns |
| alu4 | a four-bit add-or-and block with nine inputs, its fa_1 and mux2i_2 instantiated in the RTL and the rest mapped by Yosys | the worst path to each of its six outputs |

Every side input of the structural designs is a primary input. OpenSTA (sta/timed_paths.tcl) reads the library and the netlist, sets a 0.1 ns transition at every input, or each of the design's own input_transitions_ns in tests/cases/designs/timed_paths.toml in turn, and 10 fF at every output, and reports each path with its stages; a path at a transition other than 0.1 ns is named with it. ngspice runs the whole design from the subcircuits that the corner was characterised on (build/NAME/CELL.sp), with a straight ramp of the same 20 to 80 % time at the start point and the same capacitors (decks/path.sp). The delay runs from the start's 50 % crossing to the end's last 50 % crossing, and the end must start and finish within 10 % of vdd of its rails.

The side input vectors are found by evaluating the netlist with the library's function strings. A vector is kept when every stage of the path has its path input and its output moving, its output follows its path input both before and after the edge, and the end moves with the path's edges. OpenSTA is compared with the slowest of the kept vectors, because the library holds the slowest side state of every arc. Vectors that give the same values at every pin of the path's cells and of the cells on its nets are one vector electrically but for cells further off, so the first of them is simulated for all. At tt_025C_1v80 the designs before the two into nand4b_4 B ran 182 of their 318 sensitising vectors, and every path's slowest delay came within 1.2 ps (0.12 %) of the one that all 318 gave (reports/throughput.md); each path of the two into nand4b_4 B has a single sensitising vector. A path that no vector sensitises is a false path and fails the check. The bound is 10 % of the ngspice delay per path, an accuracy gate that never stands on signoff/pending (tools/pending_guard.py fails on a build:check:timed-paths row).

The path runs use trtol=7 (decks/path_spice.toml) instead of the benches' 0.15, which takes about a third of the time on an eight-stage path. Each design's longest path is run again at the benches' own options, and the two must agree to 1 %. Every stage's OpenSTA delay is also compared with the library's table, interpolated by duty-corner at the stage's slew and load, to 2 fs. Where a slew falls outside the table's index, as clkinv_8's output nearly does behind a start of 0.02 ns (0.01001 ns at nbti_10y_sine25C125C_skew, against a first index of 0.01 ns), the lookup carries the nearest interval on, as OpenSTA does.

The mapping check runs `synth -flatten`, `abc -liberty` and `stat -liberty` on alu4 with the instantiated cells kept, allows only the library's cells in the result, and simulates the mapped netlist against the RTL over all 512 input vectors with Icarus Verilog and the kit's functional models. The SDF check writes SDF of the mapped alu4 with OpenSTA and reads it back in a fresh session, and the worst arrival at every output and edge must agree to 1 ps with no warning. OpenSTA writes the two sense groups of a non-unate arc (fa_1 to SUM, mux2i_2 S, xor3_1) as two plain IOPATH lines and keeps only the second when it reads them, which made alu4's y outputs 208 ps fast at tt_025C_1v80. The check therefore splits each such pair into a posedge and a negedge line, telling the senses apart by OpenSTA's own report_dcalc, and keeps the SDF both as written and as split.

A design whose cell a corner withholds is not run there, and its report names the cell and its row. A cell that is neither in the library nor withheld fails the check by name. At ss_100C_1v60 the mapping check maps alu4 with its withheld fa_1 and mux2i_2 as black boxes, the SDF check is not run, and the timed-path check runs nand_clkinv and buf_clkinv alone.

## Signal probabilities from activity

An activity mission takes its pins' probabilities from a real design's switching instead of from the mission file's author. `duty-corner activity` takes alu4 as `make designs` mapped it onto the fresh library tt_025C_1v80, and simulates it with Icarus Verilog and the kit's functional models (FUNCTIONAL and UNIT_DELAY) under each workload's testbench. OpenSTA reads the VCD (`read_vcd -scope`, sta/pin_activity.tcl), and each instance pin's duty, the second field of its activity property, is its static probability P(pin = 1). The step averages the duties per cell type and pin and writes one mission file per workload, with the lifetime, stress voltage, temperature profile and operating point of a base mission, named for the design, the workload and the profile.

| Workload | Testbench | Stimulus |
|---|---|---|
| rand4k | tests/cases/designs/alu4_rand4k.v | a, b and sel uniform at random every cycle, 4000 cycles, seed 1 |
| low4k | tests/cases/designs/alu4_low4k.v | each bit of a and b high one cycle in eight, sel flipping one cycle in 64, 4000 cycles, seed 7 |

The mission files are generated and committed, each with its command in its first line, and `make activity` writes them again. A characterised cell with no instance in the design fails the step by name unless `--keep-default` names it, and the mission file then says that it keeps the base mission's default. ABC uses no nand4b_4, xor3_1 or buf_1 in alu4, so those three keep 0.5. The report gives, per workload, cell type and pin, the instance count, the mean, and the lowest and highest instance beside it, because a mean can hide one instance whose pfets see the gate low most of the time, and each cell's range of pfet shifts at the mission. `make` builds the activity missions like any other, with the shift check against their fresh twin, and checks both committed files against what the step writes now. CI checks the rand4k file.

Both activity missions were built once on plain netlists by make on a clean clone of commit 6c4bd26 and signed off with a temporary configuration of their own, run with `--only liberty,logic,arcs`: liberty 56 of 56, logic 18 of 18 and arcs 580 of 580 passed. On the extracted netlists of a build by make on a clean clone of commit 4333b9f they passed again with the other aged corners (reports/extracted_signoff.md). There every arc passes the shift check but fa_1 A to COUT and B to COUT at act_alu4_low4k_10y_sine25C125C, whose medians of 1.87 and 1.88 tolerances stand on signoff/pending. clkinv_8 A to Y fall lost its ECSM waveforms at both in that build, as at nbti_10y_sine25C125C_p50 and nbti_10y_sine25C125C_skew, and keeps them since the waveform passes (reports/waveform_passes.md). reports/activity.md, mission_corners.md, unseen_points.md, ecsm.md, timed_paths.md and pin_orders.md were written again by make on a clean clone of commit 8d01523, whose extraction writes its capacitors in a fixed order. Beyond their run lines only two worst shares in ecsm.md moved, by less than 0.02 % of their value, against the build of commit a910f3a.

## Pin orders

A cell's inputs that can be exchanged without changing any output's function give its legal pin orders. They are found from the function strings by trying every permutation of the inputs over every input vector, so inputs are exchanged singly (A1 and A2 of a221oi_1) and as groups (the pairs A1, A2 and B1, B2), and an inverted input such as A_N of nand4b_4 is never exchanged with the others. Under each order the mission's probabilities move with their signals onto the order's pins, and the order is ranked by the sum of the probability of degradation over its pfets, least first, with the largest and the mean pfet shift that it gives beside it. The report names the order that each mission favours and what it saves against the worst. `make pin-orders` ranks every cell at every NBTI mission among MISSIONS, and characterises a221oi_1's best and worst orders on the shipped grid at nbti_10y_sine25C125C_skew and act_alu4_rand4k_10y_sine25C125C, so that the stress figure is tied to the aged cell_rise of each arc at three grid points.

## Hot and slow corners

tt_100C_1v80 and ss_100C_1v60 are fresh corners at the kit's hot typical and hot slow operating points, each the fresh twin for aged missions there. tt_100C_1v80 is built on the extracted netlists and ss_100C_1v60 on the kit's plain ones (see Extracted netlists). signoff/duty_corner_ss.toml signs off ss_100C_1v60 in CI on clkinv_8, a221oi_1, fa_1, buf_1 and nand2_1. All eight cells were built at both corners and signed off once outside CI on the sources of commit b1ff81e, on plain netlists: liberty 56 of 56, logic 18 of 18 and arcs 556 of 556 passed. reports/corners.md gives the medians against the kit per cell, measured by signoff's reference check on a build by make on a clean clone of commit 4333b9f. signoff takes the median over every entry of our tables, so it moves when refinement adds other rows and columns. At ss_100C_1v60 our plain netlists run 25.3 % fast over the eight cells, past the 25 % bound for plain netlists. fa_1, mux2i_2, nand4b_4 and xor3_1 each miss it on their own (26.8 to 32.6 %), so they are withheld from that corner, each on signoff/pending with its median. clkinv_8, a221oi_1, buf_1 and nand2_1 stay (18.9 to 23.9 %). At ss_100C_1v60 the falling waveforms of several tables missed at the 0.95 level at slow input slews after the ordinary passes, and now meet the bound after one waveform pass each.

## The whole library

`make library` builds every cell of the kit that has combinational timing and only the four ordinary supplies (VPWR, VGND, VPB, VNB), at LIBRARY_MISSIONS (tt_025C_1v80 and nbti_10y_sine25C125C_p50 unless set), into build/library. It runs the same per-cell targets as the sample, with the same pools, cache and SUBMIT prefix, then the shift check of the NBTI mission against its fresh twin and the centre report of every grid cell. `make library FAMILIES="nand2 nor2"` or `make library CELLS="nand2_1 nor2_1"` builds a subset. The libraries land in build/library/lib/NAME/sky130_fd_sc_hd__NAME.lib.

The cell list is read from the kit's tt_025C_1v80 Liberty by `duty-corner cells`, which prints each such cell with its family (the name less its drive suffix) and every other cell with the reason it is left out: other supplies, sequential, three-state or no timing. The kit holds 314 such cells in 110 families. The families built and signed off so far are SIGNED_FAMILIES in the Makefile, and `make library-cells` writes their cell list into signoff/library_cells.toml, which signoff/library_tt.toml (the fresh corner, on the extraction, 10 % median against the kit) and signoff/library_nbti.toml (the NBTI corner, on the aged netlists, unlike the kit by design) both include. `make library-signoff` runs both.

A cell is left out of the whole library, with its row on signoff/pending, when its run fails or when its own median error against the kit's tt_025C_1v80 tables is past 10 %, at both corners, since an aged model is no better than its fresh twin. Each library reads only its own configurations' liberty rows (`--pending-names`), so a row under library_tt does not withhold the cell from the CI sample's library, whose configuration bounds the median over its eight cells.

In the build of `make library` from an empty folder at commit 3879cac (reports/library.md), 105 of the 134 cells built so far are written at both corners. 26 are withheld for their own median against the kit. Twelve are the largest drives of the buffers and inverters and nand2_8 and nor2_8, which run 9 to 25 % faster than the kit's tables (signed medians); a C-only extraction, with no wire resistance, would explain that, but this is not tested yet. The other fourteen are small cells (the one-drive OR gates, buf_1, clkbuf_1, and2_0, nand4_1, nand4b_1 and two delay cells), 10 to 15 % slower than the kit. Three cells fail in extraction (nor4bb_4, probe_p_8 and probec_p_8), each with its reason on signoff/pending. signoff gives OPEN at both corners, on those rows alone: logic 105 of 105 and arcs 2,358 of 2,358 at each corner, and a median of 4.86 % against the kit over the written cells at tt_025C_1v80. The shift check finds the median slowdown of each of the 262 aged arcs of the written cells above two tolerances of its fresh twin, with no miss. `make library` with the signed families, from an empty folder on the sources of commit 97d52c6, whose inputs' capacitance is the charge up to the output's delay threshold, wrote and withheld the same cells in 23 min 55 s on eight CPUs, and signoff gave the same verdicts and figures at both corners (arcs 2,358 of 2,358, every pin's capacitance among them, and the median of 4.86 %); the shift check again passed all 262 aged arcs.

CI does not characterise the whole library. It runs the steps that cost no transient over every listed cell on the kit's plain netlists, with no extraction: `duty-corner cell-checks` matches each cell's arcs one to one with the kit's timing groups, builds its stress graph and every pfet's PD at nbti_10y_sine25C125C_p50, and evaluates the netlist at switch level against the kit's function string over every input vector. It fails by cell name. CI also checks that signoff/library_cells.toml is what `duty-corner cells` writes now. reports/library.md gives the cells written, withheld and failed per family, the medians against the kit, the centre shares and the cost of each family.

## Extracted netlists

The kit's plain SPICE netlists carry no layout parasitics, so tables built on them run fast against the kit's own, and an aged library set beside the kit's fresh one would show the missing wiring as much as the ageing. `duty-corner extract --cell C` therefore runs magic on the kit's own layout view (libs.ref/sky130_fd_sc_hd/mag/CELL.mag) with the kit's magicrc, using `extract all`, `ext2spice lvs` and `ext2spice cthresh 0`, and writes build/extracted/CELL.sp. This is a C-only extraction: every capacitor is kept however small, and no resistance is extracted. The step fails unless the ports come in the kit's order (the message gives both orders), and unless every transistor matches one of the kit's netlist by model, gate, channel nets, body, w and l. A cell with no layout view fails by name. magic runs in its own folder (build/runs/extract/CELL) with `extract do local`, so nothing is written into the kit's folders, and each cell took under a second here. magic lists the same capacitors in a different order on every run, and ngspice's sums then differ in the seventh digit, so the step writes them sorted by their two nets and value and numbered afresh, and two extractions of a cell give the same file. CELL.md beside the netlist lists each net's capacitance.

magic numbers the devices afresh, so of a221oi_1's ten transistors none keeps both its name and its role from the plain netlist (design review T4). The ageing step therefore computes stress and shifts on the subcircuit it is given, plain or extracted, and never matches devices by name. The stress graph reads the transistor lines alone, so the capacitors join no nodes in it. Each pfet gate moves behind its Vnbti source as before, while the capacitors stay on the nets that magic gave them. A test ages both kinds of all eight cells at nbti_10y_sine25C125C_p50 and finds the same PD and shift for the pfets of the same model, gate, channel nets, w and l.

`NETLIST=plain` or `NETLIST=extracted` chooses the kind for a build. Without it every mission at the typical process takes the extraction, and ss_100C_1v60 keeps the plain netlists. The aged netlist names its kind in its first line, the shift report and every fragment repeat it, and the merge writes it into the Liberty header and refuses to merge fragments of both kinds into one library. The shift check refuses to compare an aged library with a fresh twin of the other kind.

signoff is given the fresh corner's netlists through its `extracted` key, which takes build/extracted/{cell}.sp, so its reference check bounds the median against the kit at 10 %. signoff accepts only an extraction there and refuses the aged netlist, whose 0 V sources it takes for foreign devices, so it simulates the extraction that tt_025C_1v80 was aged from. The two differ only by a 0 V source in series with each pfet gate. The NBTI corner keeps signoff's `netlist` key in a configuration of its own, signoff/duty_corner_nbti.toml. All eight cells at every extracted corner (the two fresh tt corners and the six aged ones) were signed off once outside CI on a build of commit 4333b9f, and every liberty, logic and arcs item passed (reports/extracted_signoff.md). An extracted corner costs about as much as a plain one, because its tables need 9 to 18 % fewer transients at 1.13 to 1.15 times the cost of each (reports/throughput.md).

The medians against the kit, from reports/corners.md:

| Corner | Netlist | Median over eight cells | Bound | Signed median |
|---|---|---|---|---|
| tt_025C_1v80 | extracted | 6.4 % | 10 % | +1.9 % |
| tt_100C_1v80 | extracted | 5.8 % | 10 % | +0.8 % |
| ss_100C_1v60 | plain | 25.3 % | 25 % | -25.3 % |
| ss_100C_1v60 | extracted (trial) | 16.7 % | 10 % | -16.5 % |

On the plain netlists tt_025C_1v80 stood at 14.7 % and tt_100C_1v80 at 14.4 % (build of commit 8a8b123). At ss_100C_1v60 the extraction brings the rising tables within 6.1 % of the kit's, but the falling tables stay 20.8 % (cell_fall) and 18.7 % (fall_transition) faster, so parasitics do not explain the gap in the kit's ss pull-down tables. That corner keeps the plain netlists and its four withheld cells, with both figures on their rows, until those tables can be explained.

## Benches

Each transient starts at the DC operating point with the input at its starting level, and the measured edge begins 0.1 ns later. The input is a straight ramp whose thresholds-to-thresholds time is the index slew. Where the ramp is longer than the step ceiling it is written in pieces no longer than it, so that ngspice samples densely while the input moves. The window after the ramp is three times the kit's own delay plus slew at that point and corner, interpolated in the kit's tables, and never under 0.5 ns, so the kit's slow corners get longer windows than its typical one. The step ceiling is a hundredth of the window. A point that misses a crossing runs again with the window four times longer, at most twice, and then fails its cell with the point's message.

When the edge begins the output must be steady, moving by less than 0.1 % of vdd over the second half of the lead, and within 10 % of vdd of its starting rail, the share within which the specification asks outputs to settle. At 100 C leakage holds some high outputs tens of mV under the rail in steady state (a221oi_1 at ss_100C_1v60 stands at 1.5763 V of 1.6 V), which is a settled level, not a failed one. `duty-corner point` runs one transient of a cell's bench with the same windows and retries, and tests/slow_corner_points.sh runs the three points at which every cell once failed at ss_100C_1v60.

characterise plans every transient of a cell, runs the decks and builds the tables in three separate steps (src/measure/plan, run and tables). With `--shipped-grid` it stops after the shipped grid and says so in a note in the fragment, for a check that reads only those points, such as the gate-sign fault's shift check. No written library is made that way. It prints a line as each deck finishes and a closing line with the cell's transient count and wall time, so a long run shows its progress through make and in its log. The benches are the templates decks/arc.sp and decks/capacitance.sp. Each deck writes out the process section of libs.tech/combined/sky130.lib.spice, the same files in the same order, because ngspice reads every section of a .lib file and that costs 6.6 s a deck against 0.3 s. Their simulator options live in decks/spice.toml, which the signoff configuration includes, so that both sides simulate alike. Runs go through a two-worker pool with one folder per worker (build/runs/NAME/CELL/worker-N) and a cache keyed by the deck, every model file it reaches, the ngspice version text and the .spiceinit.

Stack pfets age by the rule of "Mitigating the Impact of NBTI and PBTI Degradation": the chance that the gate is low times the highest such product over the branches above, walking from VPWR and never through a stage output. A pfet that shares both channel nodes with an nfet is a transmission-gate device and takes the exact enumerated chance that its gate is low while a channel node is high. Missions give static probabilities P(pin = 1), as SAIF does.

An NBTI mission gives its lifetime, stress voltage, temperature profile (constant, or the sinusoid of "NBTI Modeling in the Framework of Temperature Variation", Section III.A, between a low and a high temperature) and the pins' probabilities. The ageing step integrates the Arrhenius ratio over the profile into an equivalent time at 25 C, multiplies it by each pfet's PD, and reads the shift off the curve calibrated in models/nbti_calibrated.toml. The field factor is 1, so the curve calibrated at 1.2 V is applied unchanged at the mission's stress voltage, and no recovery credit is given. Both choices are written into every netlist, shift report and Liberty header, together with any temperature outside -40 to 125 C, which is flagged as model extrapolation and never stops the ageing step. The kit ships no Liberty for an operating point outside that range, so such a mission can be aged but not characterised. The fresh twin of a mission is the fresh corner at its operating point (tt_025C_1v80 for all three missions here).

Every mission, what-if corners included, is checked against max_shift_mv in models/nbti_rd.toml. The ageing step fails for a mission in which any pfet shifts past it, and its message names the cell, the pfet with the largest shift, that shift and the limit. A shift exactly at the limit passes, and a model file without the key fails every mission. The limit comes from the switching-limit study, whose report (Switching limit of the pfet threshold shift) tools/max_shift_study.sh writes. It is the largest uniform shift at which every cell still completes its whole grid, less one 50 mV step.

The shift check reads an NBTI corner's library and its fresh twin. At each shipped grid point of every cell_rise table it takes (aged - fresh) / max(5 % of fresh, 2 ps), and the median of an arc must exceed 2. No point may be faster than fresh by more than one tolerance where the input drives a pfet of the output's own stage. Elsewhere that limit holds at the fastest slew only, because an aged first stage can trip earlier on a slow input. An arc that misses stays in the library and must stand on signoff/pending as `build:check:shift:CORNER/CELL/RELATED/PIN/SENSE` with its median, or the check fails.

A cell whose run fails gets no fragment, and the merge writes the other cells but fails unless signoff/pending holds the cell's row with the failed measurement as its reason. The row is `NAME:liberty:CELL/CORNER/present`, NAME being the signoff configuration that names the corner (duty_corner, duty_corner_nbti or duty_corner_ss for the sample, library_tt or library_nbti for the whole library) or build for a corner that none names. The same row withholds a cell whose tables miss a bound, even where its fragment exists, so that no written library holds a model known to miss. A merge and the shift check read only the rows of the configurations in PENDING_NAMES, which `make library` sets to the whole library's.

## Layout

| Folder | Holds |
|---|---|
| src/ | kit, logic, mission, nbti, stress, age, deck, jobs, measure, liberty, checks, timing and activity parts, and the command line, one subcommand a file under src/cli |
| models/ | the NBTI model file and its calibration |
| decks/ | SPICE deck templates and the simulator options |
| sta/ | Tcl for OpenSTA: the timed-path reports and the SDF sessions |
| missions/ | mission files |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| tests/ | unit tests, test inputs (tests/cases, with the designs in tests/cases/designs), the second simulation and the planted faults (tests/faults) |
| libs/ | a small committed sample library |
| reports/ | short reports behind the figures in the documentation |
| doc/ | the design review |
