#pragma once

#include "age/age.h"
#include "kit/kit.h"
#include "mission/mission.h"

#include <map>
#include <ostream>

#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

struct ActivityError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One input pin of one instance: its static probability P(pin = 1) over the run
struct PinDuty {
  std::string instance, cell, pin;
  double duty = 0;
};

// sta/pin_activity.tcl prints "Annotated N pin activities." from read_vcd, then one
// line "DUTY INSTANCE CELL PIN DENSITY DUTY ORIGIN" per instance input pin. Throws
// ActivityError when no pin was annotated from the VCD, a pin's activity comes from
// anywhere but the VCD, a duty lies outside 0 to 1, a line does not read, or the
// tool reported a warning or an error.
std::vector<PinDuty> parsePinDuties(const std::string& text, const std::string& source);

// Per cell type and pin: the instances, their mean duty, and the instances with
// the lowest duty (whose pfets see the gate low longest) and the highest
struct PinSummary {
  std::string cell, pin;
  std::size_t instances = 0;
  double mean = 0;
  double lowest = 0, highest = 0;
  std::string lowestInstance, highestInstance;
};
std::vector<PinSummary> summarisePins(const std::vector<PinDuty>& duties);

// act_DESIGN_WORKLOAD_10y_sine25C125C: the lifetime and profile of the base mission
std::string activityMissionName(const Mission& base, const std::string& design, const std::string& workload);

// The mission file: the base mission's stress, temperature and operating point, and
// every characterised cell's pins (cells: full name and inputs) at their mean duty. A characterised cell that the
// design lacks throws ActivityError naming it, unless it is to keep the default,
// which the file then says.
std::string activityMissionText(const Mission& base, const std::string& name, const std::vector<PinSummary>& pins,
                                const std::vector<std::pair<std::string, std::vector<std::string>>>& cells,
                                const std::set<std::string>& keepDefault, const std::string& command,
                                const std::string& design, const std::string& workload);

// The VCD of a run must end at the time at which vvp reports $finish(1); throws
// ActivityError for a VCD cut short, one without time stamps, or a log without
// the finish time.
void checkVcdWhole(const std::string& vcdText, const std::string& vvpLog, const std::string& source);

// THE STEP
// The mapped design simulated by Icarus Verilog under each workload's testbench
// (the kit's functional models, FUNCTIONAL and UNIT_DELAY), its VCD read by
// OpenSTA, and a mission file written per workload.
struct Workload {
  std::string name;                   // rand4k
  std::string testbench;              // its module, named as the file, instantiates the design as dut
};

struct ActivityOptions {
  Mission base;
  std::string design = "alu4";
  std::string netlist;                // the design mapped onto the fresh library
  std::string libraryPath;            // that library
  std::vector<Workload> workloads;
  KitPaths kit;
  std::string kitVerilog;             // libs.ref/sky130_fd_sc_hd/verilog
  std::vector<std::string> cells;     // the characterised cells, full names
  std::set<std::string> keepDefault;
  AgeingModel ageing;
  std::string workDir;                // testbench runs, VCDs and OpenSTA's files
  std::string missionDir;             // where the mission files are written
  std::string staScript = "sta/pin_activity.tcl";
  std::string commandHead, commandTail;   // the command line around its --workload options
  std::string run;                    // the sentence that names the run, for the report
  // The command line that writes these workloads' files, each with --workload NAME=TESTBENCH
  std::string command(const std::vector<Workload>& workloads) const;
};

struct ShiftRange {
  std::string cell;
  double lowestMv = 0, highestMv = 0;
  std::size_t pfets = 0;
};

struct WorkloadResult {
  Workload workload;
  std::vector<PinDuty> duties;
  std::vector<PinSummary> pins;
  std::string missionName, missionPath;
  std::vector<std::string> kept;      // cells that keep the default
  std::vector<ShiftRange> shifts;     // per cell at the written mission
};

// Throws ActivityError, ToolError or MissionError when a step fails.
std::vector<WorkloadResult> runActivity(const ActivityOptions& options, std::ostream& log);

// build/reports/activity.md
std::string activityReport(const std::vector<WorkloadResult>& results, const ActivityOptions& options);

}  // namespace dc
