#pragma once

#include "kit/kit.h"
#include "mission/mission.h"
#include "stress/stress.h"

#include <cstddef>
#include <string>
#include <vector>

namespace dc {

// The three checks of one cell that need no simulation. Each gives ok, the reason when it
// fails and its own figures, which are meaningful only where ok holds.

struct ArcsCheck {
  bool ok = false;
  std::string message;
  std::size_t arcs = 0;             // shipped timing groups matched
  std::size_t sideStates = 0;       // over every matched group
};

struct StressCheck {
  bool ok = false;
  std::string message;
  std::size_t pfets = 0;            // counted from the subcircuit's devices
  double leastPd = 0, greatestPd = 0;
};

struct FunctionCheck {
  bool ok = false;
  std::string message;
  std::size_t vectors = 0;
};

// The kit's function strings matched one to one with its timing groups (matchArcs)
ArcsCheck checkArcs(const KitCell& cell);

// Every pfet's PD at the mission, as duty-corner stress finds it. Fails on any error of the
// stress step and wherever judgeStress fails.
StressCheck checkStress(const KitSubckt& subckt, const Mission& mission);

// Fails on a subcircuit without a pfet and unless every pfet has exactly one row whose
// agingPd is finite and within 0 to 1, and every row is a pfet of the subcircuit
StressCheck judgeStress(const KitSubckt& subckt, const CellStress& stress);

// The switch-level netlist against the Liberty's function of every output, over every input
// vector. A floating output or a different level fails, naming the first vector and pin.
FunctionCheck checkFunction(const KitCell& cell, const KitSubckt& subckt);

struct CellChecks {
  std::string cell;                 // as listed
  ArcsCheck arcs;
  StressCheck stress;
  FunctionCheck function;
  bool ok() const { return arcs.ok && stress.ok && function.ok; }
  std::string failures() const;     // "arcs (why), function (why)"; empty when ok
};

// All three checks of one cell. A cell missing from either view fails every check that needs it.
CellChecks checkCell(const KitLiberty& liberty, const KitSpice& spice, const Mission& mission,
                     const std::string& listedName, const std::string& fullName);

// Markdown: the command, one row a cell, then how many cells passed each check
std::string cellChecksReport(const std::vector<CellChecks>& cells, const std::string& command);

}  // namespace dc
