#pragma once

#include "liberty/liberty.h"
#include "measure/plan.h"
#include "measure/run.h"

#include <string>
#include <vector>

namespace dc {

// The output's level when the edge begins: it must be steady, moving less than steadyShare of vdd
// over the second half of the lead, and within railShare of vdd of its starting rail, the share
// within which the specification asks outputs to settle. A hot slow corner holds a high output
// tens of mV under its rail through leakage.
constexpr double steadyShare = 0.001;
constexpr double railShare = 0.1;

// One output edge of one timing group: its grid, the shipped one or one that
// grid refinement grew, and every side state's results on it.
struct EdgeGrid {
  std::vector<double> index1;                     // slew, ns
  std::vector<double> index2;                     // load, pF
  std::vector<std::vector<StateResult>> states;   // [state][i * index2.size() + j]
};

// Delay and slew of every side state, per group and output edge. A slot whose
// measurement is missing, or whose output was not steady or stood more than railShare
// of vdd off its starting rail when the edge began, carries the reason instead of numbers.
struct ArcResults {
  std::vector<EdgeGrid> rise;   // per group
  std::vector<EdgeGrid> fall;
};

// The result of each arc slot of a plan, in slot order.
std::vector<StateResult> slotResults(const BenchPlan& plan, const BenchValues& values, double vdd);

// Indices of the slots whose result is a missed measurement, for a run with a wider window.
std::vector<std::size_t> missedSlots(const std::vector<StateResult>& results);

// Results on the shipped grids, from slot results of a plan made by planBench.
ArcResults arcResults(const std::vector<ArcGroup>& groups, const BenchPlan& plan,
                      const std::vector<StateResult>& results);

// One input's capacitance on one input edge over every state it was measured in.
struct CapacitanceSpread {
  std::string pin;
  bool inputRises = true;
  std::size_t states = 0;
  double leastPf = 0;
  double greatestPf = 0;
  std::string leastState;      // "to Y [B=0 CIN=1]"
  std::string greatestState;
};

// Charge drawn from the driving source over each capacitance slot's window, over the
// voltage the window sweeps (its share of the ramp times vdd), gathered per pin and edge
// in the plan's pin order. Throws MeasureError on a missing charge, one of the wrong sign
// or zero, or a window of no width.
std::vector<CapacitanceSpread> capacitanceSpreads(const std::vector<ArcGroup>& groups, const BenchPlan& plan,
                                                  const BenchValues& values, double vdd, const std::string& cell);

// Markdown table of the spreads, least and greatest with their states, under a line
// that names the definition with its slew and load.
std::string capacitanceReport(const std::vector<CapacitanceSpread>& spreads, const std::string& what,
                              const CapacitanceDefinition& definition);

// The cell's model: per output pin one timing group per arc group, each edge
// on its own grid with the slowest state at each point (pickSlowest), and per
// input the greatest capacitance over its states on each edge. An edge on its
// shipped grid keeps the shipped template; a grown one is named
// del_1_ROWS_COLUMNS.
struct ModelInputs {
  std::string cell;
  double areaUm2 = 0;
  std::vector<std::string> supplies;
  std::vector<KitPin> pins;
  double slewDerate = 1;
};
CellModel buildModel(const ModelInputs& inputs, const std::vector<ArcGroup>& groups, const ArcResults& arcs,
                     const std::vector<CapacitanceSpread>& capacitance);

}  // namespace dc
