#pragma once

#include "kit/kit.h"
#include "liberty/liberty.h"
#include "logic/function.h"
#include "mission/mission.h"
#include "timing/netlist.h"
#include "timing/sta_report.h"

#include <functional>
#include <map>
#include <optional>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

// STAGE BENCH
// OpenSTA's delay and output slew of one driver cell against ngspice, where the
// driver drives one input pin of a real receiver cell. The driver is simulated
// under every side state that lets its output follow the moving input, and
// OpenSTA is compared with the slowest, because the library holds each arc's
// slowest side state.

struct StageError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One [[stage]] of tests/cases/stages/stages.toml, with full cell names
struct StageSpec {
  std::string driver, input;         // the driver and its moving input
  std::string receiver, pin;         // the receiver and its input on the driver's output net
  std::map<std::string, bool> held;  // every other input of the receiver
  double loadPf = 0;                 // on the driver's output net besides the receiver pin
  double delayBound = 0, slewBound = 0;   // shares of ngspice's delay and slew that OpenSTA may differ by
  std::string label() const;         // "nand2_1 A > fa_1 A (B=1 CIN=0), 10 fF"
};

struct StageList {
  std::vector<double> slewsNs;       // at the driver's input, thresholds to thresholds
  double receiverLoadPf = 0;         // on every output of every receiver
  std::vector<StageSpec> stages;
};

// The input pins of a cell by its full name; throws for a cell it does not know
using InputPins = std::function<std::vector<std::string>(const std::string& cell)>;

// Throws StageError naming the file on a missing or garbled file, an unknown or
// missing key, a bound that is not above zero, a pin that a cell lacks, a held map that does not name every
// other input of the receiver, a slew that is not above zero or a negative load.
StageList readStageList(const std::string& tomlPath, const std::string& library, const InputPins& inputsOf);

// The driver's one output that follows the input, and every side state under
// which it does. Throws StageError when no output or more than one follows the
// input, or when the output rises with it under some states and falls under others.
struct DriverArc {
  std::string output;
  bool positive = false;             // the output moves with the input
  std::vector<SideState> states;
};
DriverArc driverArc(const CellLogic& cell, const std::string& cellName, const std::string& input);

// The figures of one ngspice run, in ns; the slew is divided by slew_derate_from_library
struct StageFigures {
  double delayNs = 0, slewNs = 0;
};

// Run k of a stage deck from its v_K, d_K, s_K and f_K: the driver's output
// must start within 10 % of vdd of its first rail and end as near its second.
// Nothing when a figure is missing or not finite, or the output has not settled.
std::optional<StageFigures> settledStage(const std::map<std::string, double>& values, std::size_t k,
                                         bool outputRises, double vdd, double slewDerate);

struct StageVerdict {
  double delayError = 0, slewError = 0;   // (STA - ngspice) / ngspice
  bool delayWithin = false, slewWithin = false;
  bool passes() const { return delayWithin && slewWithin; }
};
// Throws StageError when an ngspice figure is not above zero or a figure is not finite
StageVerdict judgeStagePoint(double staDelayNs, double spiceDelayNs, double staSlewNs, double spiceSlewNs,
                             double delayBound, double slewBound);

// One stage, one driver input edge, one slew
struct StagePoint {
  std::size_t stage = 0;             // index into the list
  bool inputRises = false, outputRises = false;
  double slewNs = 0;
  std::string output;                // the driver's output pin
  std::vector<SideState> states;     // simulated
  std::vector<StageFigures> spice;   // per state
  std::size_t slowest = 0;           // index into states
  double staDelayNs = 0, staSlewNs = 0, staLoadPf = 0;
  StageVerdict verdict;
};

// Sets the slowest state from the ngspice delays. Throws StageError when there
// are no figures, fewer or more than states, or a delay that is not finite.
void pickSlowestState(StagePoint& point);

// The driver's stage of OpenSTA's path, which must be its first: throws
// StageError when the report has no path, or its first stage is not the
// driver's instance, cell, pins and edges at this input slew, or has no load.
StaStage driverStage(const StaReport& report, const std::string& instance, const std::string& cell,
                     const StagePoint& point, const std::string& input);

// The name of one OpenSTA report in sta/stages.tcl's PATH lines: "4 rise 0.1"
std::string stageReportName(std::size_t stage, bool inputRises, double slewNs);

// A stage whose driver or receiver the library lacks is not run. The rows of
// signoff/pending that withhold them go into notRun; a lacking cell without
// such a row goes into missing.
struct StageCells {
  std::vector<std::string> notRun;   // "fa_1 (ROW)"
  std::vector<std::string> missing;  // full cell names
};
StageCells withheldCells(const StageSpec& stage, const LibertyGroup& library, const PendingRows& rows,
                         const std::string& corner);

// One stage's circuit and its runs, as decks/stage.sp is filled
struct StageCircuit {
  std::string title;
  std::string modelsPath, process;   // the model library and its section, written out
  double tempC = 25, vdd = 1.8;
  std::string options;               // simulator options
  std::string driverNetlist, receiverNetlist;   // the characterised subcircuits
  KitSubckt driver, receiver;        // names and port orders
  StageSpec spec;
  std::vector<std::string> driverInputs;   // in the library's pin order
  std::string output;                // the driver's output pin
  std::vector<std::string> receiverOutputs;
  double receiverLoadPf = 0;
  KitHeader thresholds;
};
struct StageRun {
  bool inputRises = false, outputRises = false;
  double slewNs = 0;
  SideState state;                   // the driver's other inputs
  double windowScale = 1;            // raised on a retry
  std::string label;
};
// Time left for the driver's output after the input's ramp, before any retry
constexpr double stageSettleNs = 0.5;
// Throws DeckError on a template without a run block or with a placeholder
// that is not filled, and StageError on a port that the circuit cannot place.
std::string stageDeck(const std::string& templateText, const StageCircuit& circuit, const std::vector<StageRun>& runs,
                      const std::string& source);

struct StageOutcome {
  std::size_t index = 0;
  bool ran = false;
  std::string notRun;                // the withholding rows
};

struct StageBenchOptions {
  Mission mission;
  KitPaths kit;
  std::string libraryPath;           // the corner's written library
  std::string listPath;
  StageList list;
  std::string netlistDir;            // CELL.sp, the characterised subcircuits
  std::string workDir;               // the Verilog netlist, OpenSTA's script and report
  std::string deckTemplate = "decks/stage.sp";
  std::string staScript = "sta/stages.tcl";
  std::string spiceOptions;
  std::string pendingText;
  int workers = 2;
  std::string runRoot, cacheRoot;
  std::string sta = "sta";
  std::string run;                   // the sentence that names the run, for the report
};

struct StageBenchResult {
  std::vector<StageOutcome> stages;
  std::vector<StagePoint> points;
  std::size_t transients = 0;
  std::vector<std::string> failures; // points past a bound, missing cells, OpenSTA's complaints
  bool passed() const { return failures.empty(); }
};

// Throws on a run that fails, a run that has not settled after the retries,
// or an OpenSTA report that it cannot read or that lacks a stage.
StageBenchResult runStageBench(const StageBenchOptions& options, std::ostream& log);

// Picks each point's slowest state and judges it; failures name the stage, edge and slew
void judgeStagePoints(StageBenchResult& result, const StageList& list);

std::string stagesReport(const StageBenchResult& result, const StageBenchOptions& options,
                         const std::string& command);
std::string stagesTable(const StageBenchResult& result, const StageList& list, const std::string& corner);

}  // namespace dc
