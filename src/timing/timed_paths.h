#pragma once

#include "kit/kit.h"
#include "mission/mission.h"
#include "timing/netlist.h"
#include "timing/sta_report.h"

#include <cmath>
#include <map>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

namespace dc {

// TIMED PATHS
// OpenSTA's path delays on a corner's library against ngspice runs of the whole
// design, built from the subcircuits that the corner was characterised on. Every
// side input combination that keeps each stage of the path sensitised is
// simulated, and OpenSTA is compared with the slowest of them, because the
// library holds the slowest side state of every arc.

// tests/cases/designs/timed_paths.toml: each design, and either the port pairs
// to time both ways or the worst path to every output, and the input transitions
// it is timed at when they are not the check's alone.
struct PathDesign {
  std::string name;                  // the top module
  std::string verilog;               // a structural netlist, or where the mapping check writes one
  bool worstToOutputs = false;       // time the worst path to each output
  std::vector<std::pair<std::string, std::string>> between;   // start and end ports
  std::vector<double> inputTransitionsNs;   // 20 to 80 %; empty for the check's own
};
std::vector<PathDesign> readPathDesigns(const std::string& tomlPath);

// One side input vector that lets the edge through every stage of a path
struct Sensitised {
  std::map<std::string, bool> side;  // every primary input but the start
  std::size_t alike = 1;             // the vectors that this one stands for
  std::string label() const;         // "a[1]=0 b[0]=1 ..."
};

// Every vector of the primary inputs other than the start under which each stage
// of the path has its path input and its output moving, and its output follows
// its path input both before and after the edge, with its other inputs at their
// values then; the start and end ports move with the path's edges. Throws
// NetlistError when the path's stages are not connected in the netlist, or when
// there are more than maxSideInputs other inputs.
std::vector<Sensitised> sensitisingVectors(const Netlist& netlist, const LibraryLogic& logic, const StaPath& path,
                                           std::size_t maxSideInputs = 16);

// The vectors that set the path's own cells and the cells on its nets alike, every
// pin of them before and after the edge, are one vector electrically but for cells
// further off; the first of each such set stands for it, counting the others.
std::vector<Sensitised> alikeVectors(const Netlist& netlist, const LibraryLogic& logic, const StaPath& path,
                                     const std::vector<Sensitised>& vectors);

// One OpenSTA path and its ngspice runs
struct TimedPath {
  std::string design, name;          // name: "start rise cout fall" or "worst y[3]", and " at 0.02 ns"
                                     // at an input transition other than the check's
  double inputSlewNs = 0;            // the start's transition, 20 to 80 %
  bool found = false;                // OpenSTA has a path
  StaPath sta;
  std::size_t sensitising = 0;       // every vector that sensitises the path
  std::vector<Sensitised> vectors;   // those simulated
  std::vector<double> spiceNs;       // per vector
  std::size_t slowest = 0;           // index into vectors
  double errorPct() const;           // (STA - slowest) / slowest
};

// The delay of run k of a deck in ns, from its v_K, d_K and f_K: the end port must
// start within 10 % of vdd of its first rail and end as near its second; nothing
// when a figure is missing or the end has not settled
std::optional<double> settledDelay(const std::map<std::string, double>& values, std::size_t k, bool endRises,
                                   double vdd);

// The share of the ngspice delay by which a path may differ
constexpr double pathBound = 0.10;
bool withinPathBound(double staNs, double spiceNs);

// Per design: run, or not run with the cells that the corner withholds
struct DesignOutcome {
  std::string name;
  bool ran = false;
  std::string notRun;                // the reason, with the withholding rows
  std::size_t transients = 0;
};

struct TimedPathsOptions {
  Mission mission;
  KitPaths kit;
  std::string libraryPath;           // the corner's written library
  std::vector<PathDesign> designs;
  std::string netlistDir;            // CELL.sp, the characterised subcircuits
  std::string workDir;               // Yosys's JSON, OpenSTA's script and reports
  std::string deckTemplate = "decks/path.sp";
  std::string staScript = "sta/timed_paths.tcl";
  std::string spiceOptions;          // of the path runs
  std::string benchOptions;          // the benches' own, for the second simulation; empty for none
  std::string pendingText;
  double inputSlewNs = 0.1;          // 20 to 80 % at every input, where a design gives no transitions
  double outputLoadPf = 0.01;        // at every output
  bool everyVector = false;          // simulate every sensitising vector, none standing for others
  int workers = 2;
  std::string runRoot, cacheRoot;
  std::string yosys = "yosys", sta = "sta";
};

// The second simulation of a path at the benches' own simulator options
constexpr double optionBound = 0.01;
struct OptionCheck {
  std::string design, path, vector;
  double pathOptionsNs = 0, benchOptionsNs = 0;
  bool agrees() const {
    return benchOptionsNs > 0 && std::fabs(pathOptionsNs - benchOptionsNs) <= optionBound * benchOptionsNs;
  }
};

// A stage's OpenSTA delay against the library's table at the stage's input slew
// and load, interpolated by the project's own lookup. OpenSTA works in single
// precision and its report gives ten digits, so the two agree to well under 1 fs
// where six digits of slew and load left up to 14 fs through a weak cell's slope;
// a swapped rise and fall differs by picoseconds.
constexpr double stageBoundNs = 2e-6;
struct StageCheck {
  std::string design, path, instance, cell, arc;  // arc: "A rise to Y fall, cell_fall negative_unate"
  double slewNs = 0, loadPf = 0, staNs = 0, tableNs = 0;
  bool agrees() const { return std::fabs(staNs - tableNs) <= stageBoundNs; }
};
std::vector<StageCheck> checkStages(const LibertyGroup& library, const std::string& design, const std::string& name,
                                    const StaPath& path);

struct TimedPathsResult {
  std::vector<DesignOutcome> designs;
  std::vector<StageCheck> stageChecks;
  std::vector<OptionCheck> optionChecks;
  std::vector<TimedPath> paths;
  std::vector<std::string> failures; // misses past the bound, false paths, missing cells, disagreements
  bool passed() const { return failures.empty(); }
};

// Throws on a run that fails, a measurement that is missing after the retries,
// an OpenSTA warning or a report it cannot read.
TimedPathsResult runTimedPaths(const TimedPathsOptions& options, std::ostream& log);

// The comparison of paths already timed, for the tests: fills failures from
// every path's figures, and a path that OpenSTA and the logic disagree on.
void judgePaths(TimedPathsResult& result);

// build/reports/paths_CORNER.md and its tab-separated table
std::string pathsReport(const TimedPathsResult& result, const TimedPathsOptions& options, const std::string& command);
std::string pathsTable(const TimedPathsResult& result, const std::string& corner);

}  // namespace dc
