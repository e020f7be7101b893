# duty-corner: aged corners of sky130_fd_sc_hd, characterised with ngspice.
#   make                       calibrates, then every mission's library for all cells built so far,
#                              the shift check of every NBTI mission against its fresh twin, the
#                              report of the NBTI missions, the report of every grid cell's centre,
#                              the ECSM playback of every corner, the mapping, SDF and timed-path
#                              checks of every corner, the check of the committed activity missions
#                              and the ranking of every cell's pin orders
#   make test                  unit tests, the CI sample flow and the project's own checks
#   make signoff               signoff run on what the CI sample built
#   make CELLS=... MISSIONS=... a subset
#   make library               every cell that duty-corner cells lists, at LIBRARY_MISSIONS, in build/library;
#                              CELLS=... or FAMILIES=... a subset
#   make library-signoff       signoff run on the whole library's two configurations
#   make library-report RUN=.. reports/library.md from them

LIBRARY   := sky130_fd_sc_hd
ALL_CELLS := clkinv_8 a221oi_1 nand4b_4 mux2i_2 fa_1 xor3_1 buf_1 nand2_1
CELLS     ?= $(ALL_CELLS)
MISSIONS  ?= $(basename $(notdir $(wildcard missions/*.toml)))

# The CI sample: every cell at the fresh corner and at one NBTI mission, the
# corners that the signoff configuration names, and three cells at the kit's
# slow corner.
CI_CELLS    := $(ALL_CELLS)
CI_MISSIONS := tt_025C_1v80 nbti_10y_sine25C125C_p50
# The slow corner of the second signoff configuration, signoff/duty_corner_ss.toml
# buf_1 and nand2_1 give ABC a library that it maps onto while fa_1 is withheld there
CI_SLOW_CELLS    := clkinv_8 a221oi_1 fa_1 buf_1 nand2_1
CI_SLOW_MISSIONS := ss_100C_1v60

# The configurations whose liberty rows on signoff/pending withhold a cell from the libraries that
# a build merges: the sample's three and build. make library sets the whole library's two.
PENDING_NAMES ?= duty_corner duty_corner_nbti duty_corner_ss build
empty :=
space := $(empty) $(empty)

# CI leaves out a cell that a liberty row on signoff/pending withholds at a corner. make still
# builds it there, and the row names the run that measured it.
withheld = $(shell sed -nE 's/^($(subst $(space),|,$(strip $(PENDING_NAMES)))):liberty:$(LIBRARY)__([A-Za-z0-9_]+)\/$(1)\/present[[:space:]].*/\2/p' signoff/pending)
ci_cells = $(filter-out $(call withheld,$(1)),$(2))

# SIGNAL PROBABILITIES FROM ACTIVITY: alu4 mapped onto the fresh library, simulated under each
# workload's testbench, gives each activity mission's probabilities. ABC uses no nand4b_4, xor3_1
# or buf_1 in alu4, so those keep the base mission's default.
ACTIVITY_BASE      := nbti_10y_sine25C125C_p50
ACTIVITY_FRESH     := tt_025C_1v80
ACTIVITY_WORKLOADS := rand4k=tests/cases/designs/alu4_rand4k.v low4k=tests/cases/designs/alu4_low4k.v
ACTIVITY_KEEP      := nand4b_4 xor3_1 buf_1
# CI checks one workload's committed mission
CI_WORKLOADS       := rand4k=tests/cases/designs/alu4_rand4k.v

# Workers per cell, and cells side by side, so that both together fill the machine
JOBS     ?= 2
PARALLEL ?= $(shell n=$$(nproc); p=$$((n / $(JOBS))); [ $$p -gt 0 ] || p=1; echo $$p)
# A batch scheduler prefix for the simulation steps, such as srun
SUBMIT   ?=

BUILD := build
BIN   := build/cmake/duty-corner
# How every input's rise and fall capacitance is measured, stated once
CAPACITANCE ?= decks/capacitance.toml
DECKS := decks/arc.sp decks/capacitance.sp decks/spice.toml $(CAPACITANCE)
NBTI  := models/nbti_rd.toml models/nbti_calibrated.toml

export PDK_ROOT PDK

.PHONY: library library-cells library-cells-check cell-checks library-signoff library-report all deps bin calibrate libs shifts mission-corners unseen ecsm designs stages capacitance-study activity activity-check pin-orders unit flow checks test signoff samples print-cells clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: deps
	$(MAKE) bin
	$(MAKE) calibrate
	$(MAKE) -j$(PARALLEL) libs
	$(MAKE) shifts
	$(MAKE) mission-corners
	$(MAKE) unseen
	$(MAKE) ecsm
	$(MAKE) designs
	$(MAKE) stages
	$(MAKE) activity-check
	$(MAKE) pin-orders

# The committed calibration is generated; this rewrites it from the model file
calibrate: bin
	@mkdir -p $(BUILD)
	$(BIN) calibrate --model models/nbti_rd.toml --out models/nbti_calibrated.toml > $(BUILD)/calibration.md

deps:
	tools/install-deps

bin:
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/cmake -j$(shell nproc)

# PER CELL AND CORNER
cell_lib = $(BUILD)/lib/$(1)/$(LIBRARY)__$(1).lib
libs: $(foreach m,$(MISSIONS),$(call cell_lib,$(m)))

# THE NETLISTS: magic's C-only extraction of the kit's layout, build/extracted/CELL.sp, and the
# aged netlist and its shift report, build/NAME/CELL.sp and CELL.shifts.md. NETLIST=plain or
# NETLIST=extracted chooses the kind for every mission; empty, each mission takes its default:
# the kit's plain netlist at the ss process and the extraction elsewhere (duty-corner age). make
# does not track the variable, so a build that changes it starts from its own BUILD folder.
NETLIST ?=
# An extraction that fails leaves a .failed note in place of the netlist, which the ageing and
# characterise steps pass on, so that the cell's fragment is a .failed note too
$(BUILD)/extracted/%.sp: $(BIN)
	@mkdir -p $(dir $@); rm -f $(@:.sp=.failed); echo "$(BIN) extract --cell $* --out $@ --runs $(BUILD)/runs/extract"; \
	$(BIN) extract --cell $* --out $@ --runs $(BUILD)/runs/extract > $(@:.sp=.log) 2>&1; status=$$?; cat $(@:.sp=.log); \
	[ $$status -eq 0 ] || { tail -n 3 $(@:.sp=.log) > $(@:.sp=.failed); echo "$* extraction failed"; }

$(BUILD)/%.sp: missions/$$(firstword $$(subst /, ,$$*)).toml $(NBTI) $(BIN) $(BUILD)/extracted/$$(notdir $$*).sp
	@mkdir -p $(dir $@); mission=$$(dirname $*); cell=$$(basename $*); rm -f $(@:.sp=.failed); \
	if [ -f $(BUILD)/extracted/$$cell.failed ]; then \
	  cp $(BUILD)/extracted/$$cell.failed $(@:.sp=.failed); echo "$$cell at $$mission: not aged, because its extraction failed"; \
	else \
	  $(BIN) age --mission missions/$$mission.toml --cell $$cell --out $@ $(if $(NETLIST),--netlist $(NETLIST)) \
	    --extracted $(BUILD)/extracted/$$cell.sp; \
	fi

# A cell whose run fails leaves no fragment and a .failed note; the merge then
# needs its pending row, so one failed cell does not cost the corner.
$(BUILD)/%.lib: $(BUILD)/$$(subst /cells/,/,$$*).sp $(DECKS) $(BIN)
	@mkdir -p $(dir $@); mission=$$(dirname $$(dirname $*)); cell=$$(basename $*); \
	rm -f $@ $(BUILD)/$*.failed $(BUILD)/$*.unseen.tsv $(BUILD)/$*.centres.tsv $(BUILD)/$*.characterise.log; \
	if [ -f $(<:.sp=.failed) ]; then \
	  cp $(<:.sp=.failed) $(BUILD)/$*.failed; echo "$$cell at $$mission: not characterised, because its extraction failed"; \
	else \
	  $(SUBMIT) $(BIN) characterise --mission missions/$$mission.toml --cell $$cell --jobs $(JOBS) \
	    --runs $(BUILD)/runs --cache $(BUILD)/cache --netlist $< --capacitance-definition $(CAPACITANCE) \
	    --out $@ > $(BUILD)/$*.characterise.log 2>&1 \
	    || { tail -n 3 $(BUILD)/$*.characterise.log | tee $(BUILD)/$*.failed; echo "$$cell at $$mission failed"; }; \
	fi

$(BUILD)/lib/%.lib: $$(foreach c,$$(CELLS),$(BUILD)/$$(firstword $$(subst /, ,$$*))/cells/$(LIBRARY)__$$(c).lib) \
		signoff/pending $(NBTI) $(BIN)
	@mission=$(firstword $(subst /, ,$*)); \
	$(BIN) merge --mission missions/$$mission.toml --cells "$(CELLS)" \
	  --fragments $(BUILD)/$$mission/cells --pending signoff/pending --pending-names "$(PENDING_NAMES)" --out $@

# SHIFT CHECK: each NBTI mission's library against its fresh twin, which must be
# among MISSIONS too. Fresh and what-if corners have nothing to compare.
shifts: libs
	@set -e; for m in $(MISSIONS); do \
	  twin=$$($(BIN) twin --mission missions/$$m.toml); \
	  if [ -z "$$twin" ]; then echo "shift check: $$m is not an NBTI mission, nothing to compare"; continue; fi; \
	  case " $(MISSIONS) " in *" $$twin "*) ;; \
	    *) echo "shift check: $$m needs its fresh twin $$twin among MISSIONS" >&2; exit 1;; esac; \
	  $(BIN) shift-check --mission missions/$$m.toml --cells "$(CELLS)" --pending signoff/pending --pending-names "$(PENDING_NAMES)" \
	    --aged $(call cell_lib,$$m) --fresh $(call cell_lib,$$twin) --out $(BUILD)/reports/shift_$$m.md; \
	done

# NBTI MISSIONS: shifts, shift checks and written libraries of every NBTI mission
# among MISSIONS whose fresh twin is there too, into build/reports/mission_corners.md
mission-corners: shifts
	@mkdir -p $(BUILD)/reports
	@nbti=; twins=; for m in $(MISSIONS); do \
	  twin=$$($(BIN) twin --mission missions/$$m.toml); [ -n "$$twin" ] || continue; \
	  case " $(MISSIONS) " in *" $$twin "*) nbti="$$nbti $$m"; case " $$twins " in *" $$twin "*) ;; *) twins="$$twins $$twin";; esac;; esac; \
	done; \
	if [ -z "$$nbti" ]; then echo "mission report: not run, because no NBTI mission has its fresh twin among MISSIONS"; exit 0; fi; \
	if [ $$(echo $$twins | wc -w) -ne 1 ]; then echo "mission report: the missions have more than one fresh twin:$$twins" >&2; exit 1; fi; \
	tools/mission_corners.py --build $(BUILD) --missions "$$nbti" --fresh $$twins --cells "$(CELLS)" --pending signoff/pending \
	  --pending-names "$(PENDING_NAMES)" \
	  --run "Made by make mission-corners from the sources of commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- src decks models missions 2>/dev/null || echo ' with local changes')." \
	  --out $(BUILD)/reports/mission_corners.md

# CENTRES: every grid cell's centre before and after refinement, per corner and cell
REPORT ?=
unseen: libs
	@mkdir -p $(BUILD)/reports
	tools/unseen_report.py --build $(BUILD) --corners "$(MISSIONS)" --cells "$(CELLS)" \
	  --run "Made by make unseen from the sources of commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- src decks models missions 2>/dev/null || echo ' with local changes')." \
	  --pending signoff/pending --pending-names "$(PENDING_NAMES)" --out $(BUILD)/reports/unseen_points$(REPORT).md

# ECSM PLAYBACK: every corner's waveforms played back against direct runs, into
# build/reports/ecsm_NAME.md and .tsv, gathered in build/reports/ecsm.md
ecsm: libs
	@mkdir -p $(BUILD)/reports
	@case " $(CELLS) " in *" clkinv_8 "*) ;; \
	  *) echo "ECSM playback: not run, because its receiver clkinv_8 is not among CELLS"; exit 0;; esac; \
	set -e; for m in $(MISSIONS); do \
	  $(BIN) ecsm-check --mission missions/$$m.toml --lib $(call cell_lib,$$m) --cells "$(CELLS)" \
	    --netlists $(BUILD)/$$m --fragments $(BUILD)/$$m/cells --jobs $(shell nproc) --runs $(BUILD)/runs --cache $(BUILD)/cache \
	    --out $(BUILD)/reports/ecsm_$$m.md --table $(BUILD)/reports/ecsm_$$m.tsv; \
	done; \
	tools/ecsm_report.py $(foreach m,$(MISSIONS),--tsv $(BUILD)/reports/ecsm_$(m).tsv) \
	  --run "Made by make ecsm from the sources of commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- src decks models missions 2>/dev/null || echo ' with local changes')." \
	  --out $(BUILD)/reports/ecsm$(REPORT).md

# MAPPING, SDF AND TIMED PATHS: alu4 mapped by Yosys onto each corner's library and checked
# against its RTL, its SDF written and read back by OpenSTA, and the paths of every design in
# tests/cases/designs/timed_paths.toml timed by OpenSTA against ngspice, into
# build/reports/mapping_NAME.md, sdf_NAME.md and paths_NAME.md, gathered in build/reports/timed_paths.md
designs: libs
	@mkdir -p $(BUILD)/reports
	@set -e; for m in $(MISSIONS); do \
	  lib=$(call cell_lib,$$m); work=$(BUILD)/designs/$$m; \
	  tools/mapping_check.py --bin $(BIN) --lib $$lib --corner $$m --design tests/cases/designs/alu4.v --top alu4 \
	    --pending signoff/pending --work $$work --out $(BUILD)/reports/mapping_$$m.md; \
	  tools/sdf_check.py --bin $(BIN) --lib $$lib --corner $$m --netlist $$work/alu4_mapped.v --top alu4 \
	    --pending signoff/pending --work $$work/sdf --out $(BUILD)/reports/sdf_$$m.md; \
	  $(BIN) paths --mission missions/$$m.toml --lib $$lib --netlists $(BUILD)/$$m --work $$work \
	    --jobs $(shell nproc) --runs $(BUILD)/runs --cache $(BUILD)/cache --pending signoff/pending \
	    --out $(BUILD)/reports/paths_$$m.md --table $(BUILD)/reports/paths_$$m.tsv; \
	done; \
	tools/paths_report.py $(foreach m,$(MISSIONS),--tsv $(BUILD)/reports/paths_$(m).tsv \
	  --mapping $(BUILD)/reports/mapping_$(m).md --sdf $(BUILD)/reports/sdf_$(m).md) \
	  --run "Made by make designs from the sources of commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- src decks models missions tests/cases/designs sta tools 2>/dev/null || echo ' with local changes')." \
	  --out $(BUILD)/reports/timed_paths$(REPORT).md

# STAGE BENCH: the drivers of tests/cases/stages/stages.toml into real receiver pins, OpenSTA's
# delay and slew of each driver on each corner's library against ngspice, into build/reports/stages_NAME.md
stages: libs
	@mkdir -p $(BUILD)/reports
	@set -e; for m in $(MISSIONS); do \
	  $(BIN) stages --mission missions/$$m.toml --lib $(call cell_lib,$$m) --netlists $(BUILD)/$$m \
	    --stages tests/cases/stages/stages.toml --pending signoff/pending --jobs $(shell nproc) \
	    --runs $(BUILD)/runs --cache $(BUILD)/cache --work $(BUILD)/stages/$$m \
	    --out $(BUILD)/reports/stages_$$m.md --table $(BUILD)/reports/stages_$$m.tsv \
	    --run "Made by make stages from the sources of commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- src decks models missions tests/cases/stages sta 2>/dev/null || echo ' with local changes')."; \
	done

# CAPACITANCE STUDY: the cells characterised with each candidate definition of the inputs' rise and
# fall capacitance at every mission of STUDY_PATH_MISSIONS, merged into a library per candidate and
# mission and timed on the paths of the timed-path check there, and on the stage bench at STUDY_MISSION,
# into build/reports/pin_capacitance.md. Every candidate runs on the same aged netlists, so the arc decks
# are alike and the cache serves them after the first. A window candidate NAME:SLEW is measured at SLEW
# ns with STUDY_LOAD pF on the outputs. The floor comes from signoff's report at STUDY_MISSION (make
# signoff), the timed paths before the change from PATHS_BEFORE, a folder of paths_CORNER.tsv, and those
# after and the stage bench at every mission from make. The alu4 netlist that every candidate is timed
# on at a mission is the one mapped onto that mission's committed library (make designs).
STUDY_MISSION       := tt_025C_1v80
STUDY_PATH_MISSIONS ?= $(MISSIONS)
STUDY_LOAD          := 0.005
STUDY_CANDIDATES    := swing slew:0.05 slew:0.1 output:0.02 output:0.05 output:0.1
PATHS_BEFORE        ?= tests/cases/pin_capacitance/paths_before
# a sentence that names the build the study read, for the report
STUDY_NOTE          ?=
SIGNOFF_REPORT      ?= build/signoff/duty_corner/report.json
, := ,
capacitance-study: bin $(foreach m,$(sort $(STUDY_MISSION) $(STUDY_PATH_MISSIONS)),$(foreach c,$(CELLS),$(BUILD)/$(m)/$(LIBRARY)__$(c).sp))
	@set -e; mkdir -p $(BUILD)/reports; \
	for c in $(STUDY_CANDIDATES); do \
	  kind=$${c%%:*}; name=$$(echo $$c | tr ':' '_'); dir=$(BUILD)/study/$$name; \
	  rm -rf $$dir; mkdir -p $$dir; \
	  { echo "# Written by make capacitance-study for the candidate $$c"; echo "[capacitance]"; echo "definition = \"$$kind\""; \
	    if [ "$$kind" != swing ]; then echo "slew_ns = $${c#*:}"; echo "load_pf = $(STUDY_LOAD)"; fi; } > $$dir/capacitance.toml; \
	  echo "capacitance study: $$c"; \
	  for m in $(sort $(STUDY_MISSION) $(STUDY_PATH_MISSIONS)); do mkdir -p $$dir/$$m/cells; for cell in $(CELLS); do echo "$$m $$cell"; done; done \
	  | xargs -P $(PARALLEL) -L 1 sh -c '$(BIN) characterise --mission missions/$$0.toml \
	    --cell $$1 --jobs $(JOBS) --runs $(BUILD)/runs --cache $(BUILD)/cache \
	    --netlist $(BUILD)/$$0/$(LIBRARY)__$$1.sp --capacitance-definition '$$dir'/capacitance.toml \
	    --out '$$dir'/$$0/cells/$(LIBRARY)__$$1.lib > '$$dir'/$$0/cells/$(LIBRARY)__$$1.characterise.log 2>&1 \
	    || { echo "capacitance study: $$1 at $$0 failed, see '$$dir'/$$0/cells/$(LIBRARY)__$$1.characterise.log"; exit 255; }'; \
	  for m in $(sort $(STUDY_MISSION) $(STUDY_PATH_MISSIONS)); do \
	    $(BIN) merge --mission missions/$$m.toml --cells "$(CELLS)" --fragments $$dir/$$m/cells \
	      --pending signoff/pending --pending-names "$(PENDING_NAMES)" --out $$dir/lib/$$m/$(LIBRARY)__$$m.lib; \
	  done; \
	  $(BIN) stages --mission missions/$(STUDY_MISSION).toml --lib $$dir/lib/$(STUDY_MISSION)/$(LIBRARY)__$(STUDY_MISSION).lib \
	    --netlists $(BUILD)/$(STUDY_MISSION) --stages tests/cases/stages/stages.toml --pending signoff/pending \
	    --jobs $(shell nproc) --runs $(BUILD)/runs --cache $(BUILD)/cache --work $$dir/stages \
	    --out $$dir/stages.md --table $$dir/stages.tsv > $$dir/stages.log 2>&1 \
	    || { [ -s $$dir/stages.tsv ] && echo "capacitance study: $$c misses a stage bound"; } || { cat $$dir/stages.log; exit 1; }; \
	  for m in $(STUDY_PATH_MISSIONS); do \
	    mkdir -p $$dir/paths/$$m; cp $(BUILD)/designs/$$m/alu4_mapped.v $$dir/paths/$$m/; \
	    $(BIN) paths --mission missions/$$m.toml --lib $$dir/lib/$$m/$(LIBRARY)__$$m.lib \
	      --netlists $(BUILD)/$$m --work $$dir/paths/$$m --jobs $(shell nproc) --runs $(BUILD)/runs \
	      --cache $(BUILD)/cache --pending signoff/pending --out $$dir/paths_$$m.md --table $$dir/paths_$$m.tsv \
	      > $$dir/paths_$$m.log 2>&1 \
	      || { [ -s $$dir/paths_$$m.tsv ] && echo "capacitance study: $$c misses the path bound at $$m"; } \
	      || { cat $$dir/paths_$$m.log; exit 1; }; \
	  done; \
	done; \
	tools/pin_capacitance_report.py --bin $(BIN) --mission $(STUDY_MISSION) --cells "$(CELLS)" \
	  --path-missions "$(STUDY_PATH_MISSIONS)" \
	  --kit $(PDK_ROOT)/$(PDK)/libs.ref/$(LIBRARY)/lib/$(LIBRARY)__$(STUDY_MISSION).lib \
	  $(foreach c,$(STUDY_CANDIDATES),--candidate $(subst :,_,$(c))=$(BUILD)/study/$(subst :,_,$(c))) \
	  --signoff $(SIGNOFF_REPORT) --definition $(CAPACITANCE) \
	  $(foreach m,$(STUDY_PATH_MISSIONS),--stages $(m)=$(BUILD)/reports/stages_$(m).tsv \
	    --paths $(m)=$(PATHS_BEFORE)/paths_$(m).tsv$(,)$(BUILD)/reports/paths_$(m).tsv) \
	  --run "Made by make capacitance-study from the sources of commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- src decks models missions tests/cases/stages tests/cases/designs sta tools 2>/dev/null || echo ' with local changes'), on the timed paths and stage benches of the build that make wrote before it, and on signoff's report $(SIGNOFF_REPORT).$(if $(STUDY_NOTE), $(STUDY_NOTE))" \
	  --out $(BUILD)/reports/pin_capacitance.md

# PIN ORDERS: every cell's legal pin orders ranked at every NBTI mission among MISSIONS, and
# a221oi_1's best and worst orders characterised at two of them, into build/reports/pin_orders.md
ORDER_CHARACTERISE := a221oi_1@nbti_10y_sine25C125C_skew a221oi_1@act_alu4_rand4k_10y_sine25C125C
pin-orders: bin
	@mkdir -p $(BUILD)/reports
	@nbti=; for m in $(MISSIONS); do [ -n "$$($(BIN) twin --mission missions/$$m.toml)" ] && nbti="$$nbti --mission missions/$$m.toml"; done; \
	if [ -z "$$nbti" ]; then echo "pin orders: not run, because MISSIONS holds no NBTI mission"; exit 0; fi; \
	chosen=; for pair in $(ORDER_CHARACTERISE); do \
	  case " $(CELLS) " in *" $${pair%%@*} "*) ;; *) continue;; esac; \
	  case " $(MISSIONS) " in *" $${pair#*@} "*) chosen="$$chosen $$pair";; esac; \
	done; \
	$(BIN) pin-orders $$nbti --cells "$(CELLS)" --characterise "$$chosen" --work $(BUILD)/pin_orders \
	  --jobs $(shell nproc) --runs $(BUILD)/runs --cache $(BUILD)/cache --out $(BUILD)/reports/pin_orders.md \
	  --run "Made by make pin-orders from the sources of commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- src decks models missions 2>/dev/null || echo ' with local changes')."

# ACTIVITY: `make activity` writes the activity missions into missions/ and build/reports/activity.md;
# activity-check writes them into build/activity/missions and fails where one differs from the
# committed file. Both need the fresh corner's library and its mapped alu4 (make designs).
activity_command = $(BIN) activity --base missions/$(ACTIVITY_BASE).toml \
	  --netlist $(BUILD)/designs/$(ACTIVITY_FRESH)/alu4_mapped.v --lib $(call cell_lib,$(ACTIVITY_FRESH)) \
	  $(foreach w,$(1),--workload $(w)) --cells "$(ALL_CELLS)" --keep-default "$(ACTIVITY_KEEP)" \
	  --work $(BUILD)/activity --out $(BUILD)/reports/activity.md \
	  --run "Made by make from the sources of commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- src decks models missions tests/cases/designs sta 2>/dev/null || echo ' with local changes')."
WORKLOADS ?= $(ACTIVITY_WORKLOADS)

activity: bin
	$(call activity_command,$(ACTIVITY_WORKLOADS))

activity-check: bin
	@rm -rf $(BUILD)/activity/missions
	$(call activity_command,$(WORKLOADS)) --missions $(BUILD)/activity/missions
	@set -e; written=$$(ls $(BUILD)/activity/missions/*.toml | wc -l); \
	if [ $$written -ne $(words $(WORKLOADS)) ]; then echo "activity: $$written missions written for $(words $(WORKLOADS)) workloads" >&2; exit 1; fi; \
	for file in $(BUILD)/activity/missions/*.toml; do \
	  name=$$(basename $$file); \
	  cmp -s $$file missions/$$name || \
	    { diff missions/$$name $$file >&2 || true; \
	      echo "activity: missions/$$name differs from what duty-corner activity writes now; run make activity" >&2; exit 1; }; \
	  echo "activity: missions/$$name is what duty-corner activity writes"; \
	done

$(BIN): $(shell find src -name '*.cpp' -o -name '*.h') CMakeLists.txt
	$(MAKE) bin

# THE WHOLE LIBRARY: every cell of the kit that duty-corner cells lists, or CELLS=... or the cells of
# FAMILIES=..., at LIBRARY_MISSIONS in build/library, through the same per-cell targets, pools, cache
# and SUBMIT prefix as the sample, then the shift check of each NBTI mission against its fresh twin
LIBRARY_MISSIONS ?= tt_025C_1v80 nbti_10y_sine25C125C_p50
LIBRARY_BUILD    := build/library
LIBRARY_PENDING_NAMES := library_tt library_nbti build
library_build = BUILD=$(LIBRARY_BUILD) MISSIONS="$(LIBRARY_MISSIONS)" PENDING_NAMES="$(LIBRARY_PENDING_NAMES)"
FAMILIES         ?=
library_cells = $(if $(filter command line,$(origin CELLS)),$(CELLS),$$($(BIN) cells $(if $(FAMILIES),--families "$(FAMILIES)") | awk '!/^\#/{printf "%s ", $$1}'))
library: bin
	@cells="$(library_cells)"; [ -n "$$cells" ] || { echo "make library: no cells listed" >&2; exit 1; }; \
	echo "make library: $$(echo $$cells | wc -w) cells at $(LIBRARY_MISSIONS)"; \
	$(MAKE) -j$(PARALLEL) libs $(library_build) CELLS="$$cells" && \
	$(MAKE) shifts $(library_build) CELLS="$$cells" && \
	$(MAKE) unseen $(library_build) CELLS="$$cells"

# The families that signoff/library_tt.toml and signoff/library_nbti.toml judge, as the whole library
# grows family by family. Their cell list is generated into signoff/library_cells.toml, which both include.
SIGNED_FAMILIES := inv buf bufbuf bufinv clkbuf clkinv clkinvlp clkdlybuf4s15 clkdlybuf4s18 clkdlybuf4s25 \
  clkdlybuf4s50 dlygate4sd1 dlygate4sd2 dlygate4sd3 dlymetal6s2s dlymetal6s4s dlymetal6s6s probe_p probec_p \
  nand2 nand2b nand3 nand3b nand4 nand4b nand4bb nor2 nor2b nor3 nor3b nor4 nor4b nor4bb \
  and2 and2b and3 and3b and4 and4b and4bb or2 or2b or3 or3b or4 or4b or4bb
LIBRARY_CELLS_TOML := signoff/library_cells.toml
library-cells: bin
	$(BIN) cells --families "$(SIGNED_FAMILIES)" --toml $(LIBRARY_CELLS_TOML) > /dev/null

# CI: the committed list is what duty-corner cells writes now from the kit
library-cells-check: bin
	@mkdir -p $(BUILD)/checks
	@$(BIN) cells --families "$(SIGNED_FAMILIES)" --toml $(BUILD)/checks/library_cells.toml > /dev/null
	@cmp -s $(BUILD)/checks/library_cells.toml $(LIBRARY_CELLS_TOML) || \
	  { diff $(LIBRARY_CELLS_TOML) $(BUILD)/checks/library_cells.toml >&2 || true; \
	    echo "library cells: $(LIBRARY_CELLS_TOML) differs from what duty-corner cells writes now; run make library-cells" >&2; exit 1; }
	@echo "library cells: $(LIBRARY_CELLS_TOML) is what duty-corner cells writes"

library-signoff:
	signoff run signoff/library_tt.toml
	signoff run signoff/library_nbti.toml

# reports/library.md from the whole library's build and both signoff runs on it. RUN names the run.
# TRIAL_REFERENCE is signoff's reference CSV of a trial library that holds the withheld cells too.
RUN ?=
TRIAL_REFERENCE ?=
library-report: bin
	$(if $(strip $(RUN)),,$(error make library-report: RUN must name the run that the report reads))
	@mkdir -p $(LIBRARY_BUILD)
	$(BIN) cells > $(LIBRARY_BUILD)/cells.txt
	tools/library_report.py --cells $(LIBRARY_BUILD)/cells.txt --families "$(SIGNED_FAMILIES)" \
	  --build $(LIBRARY_BUILD) --missions "$(LIBRARY_MISSIONS)" --fresh tt_025C_1v80 --pending signoff/pending \
	  --pending-names "$(LIBRARY_PENDING_NAMES)" \
	  --signoff library_tt=build/signoff/library_tt/report.json \
	  --signoff library_nbti=build/signoff/library_nbti/report.json \
	  --reference build/signoff/library_tt/models/reference.tt_025C_1v80.csv \
	  $(if $(TRIAL_REFERENCE),--trial-reference $(TRIAL_REFERENCE)) \
	  --run "$(RUN)" --out reports/library.md --throughput $(LIBRARY_BUILD)/throughput.md

# WHOLE-LIST CHECKS: every listed cell's arcs against the kit's timing groups, its stress graph and
# every pfet's PD at one mission, and its plain netlist against the kit's function strings. No
# transient and no extraction runs, so CI covers the whole list at little cost.
CELL_CHECK_MISSION := nbti_10y_sine25C125C_p50
cell-checks: bin
	@mkdir -p $(BUILD)/reports
	$(BIN) cell-checks --mission missions/$(CELL_CHECK_MISSION).toml \
	  --cells "$$($(BIN) cells | awk '!/^#/{printf "%s ", $$1}')" --out $(BUILD)/reports/cell_checks.md

# TESTS AND CHECKS
unit: bin
	cd build/cmake && ctest --output-on-failure -j$(shell nproc)

flow: bin
	$(foreach m,$(CI_MISSIONS),$(MAKE) -j$(PARALLEL) libs CELLS="$(call ci_cells,$(m),$(CI_CELLS))" MISSIONS="$(m)" &&) true
	$(foreach m,$(CI_SLOW_MISSIONS),$(MAKE) -j$(PARALLEL) libs CELLS="$(call ci_cells,$(m),$(CI_SLOW_CELLS))" MISSIONS="$(m)" &&) true

checks: flow
	$(MAKE) cell-checks
	$(MAKE) library-cells-check
	$(MAKE) shifts CELLS="$(CI_CELLS)" MISSIONS="$(CI_MISSIONS)"
	tests/second_simulation.sh $(BIN)
	tests/centre_points.sh $(BUILD) $(CI_MISSIONS)
	tests/slow_corner_points.sh $(BIN)
	$(MAKE) unseen CELLS="$(CI_CELLS)" MISSIONS="$(CI_MISSIONS)"
	$(MAKE) ecsm CELLS="$(CI_CELLS)" MISSIONS="$(CI_MISSIONS)"
	$(MAKE) unseen CELLS="$(call ci_cells,$(CI_SLOW_MISSIONS),$(CI_SLOW_CELLS))" MISSIONS="$(CI_SLOW_MISSIONS)" REPORT=_slow
	$(MAKE) ecsm CELLS="$(call ci_cells,$(CI_SLOW_MISSIONS),$(CI_SLOW_CELLS))" MISSIONS="$(CI_SLOW_MISSIONS)" REPORT=_slow
	$(MAKE) designs CELLS="$(CI_CELLS)" MISSIONS="$(CI_MISSIONS)"
	$(MAKE) designs CELLS="$(call ci_cells,$(CI_SLOW_MISSIONS),$(CI_SLOW_CELLS))" MISSIONS="$(CI_SLOW_MISSIONS)" REPORT=_slow
	$(MAKE) stages CELLS="$(CI_CELLS)" MISSIONS="$(CI_MISSIONS)"
	$(MAKE) stages CELLS="$(call ci_cells,$(CI_SLOW_MISSIONS),$(CI_SLOW_CELLS))" MISSIONS="$(CI_SLOW_MISSIONS)"
	tests/stage_second_simulation.sh
	$(MAKE) activity-check WORKLOADS="$(CI_WORKLOADS)"
	$(MAKE) pin-orders CELLS="$(CI_CELLS)" MISSIONS="$(CI_MISSIONS)"

test: deps
	$(MAKE) unit
	$(MAKE) flow
	$(MAKE) checks

signoff:
	signoff run signoff/duty_corner.toml
	signoff run signoff/duty_corner_nbti.toml
	signoff run signoff/duty_corner_ss.toml

# The committed samples: buf_1 at the CI corners, built afresh in
# their own folder. A cell withheld at a corner by its pending row is absent there.
SAMPLE_CELLS := buf_1
samples: bin
	$(MAKE) -j$(PARALLEL) libs CELLS="$(SAMPLE_CELLS)" MISSIONS="$(CI_MISSIONS)" BUILD=build/samples
	for m in $(CI_MISSIONS); do cp build/samples/lib/$$m/$(LIBRARY)__$$m.lib libs/; done

# The cell list, for scripts
print-cells:
	@echo $(ALL_CELLS)

clean:
	rm -rf $(BUILD)
