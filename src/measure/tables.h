#pragma once

#include "liberty/liberty.h"
#include "measure/plan.h"
#include "measure/run.h"

#include <string>
#include <vector>

namespace dc {

// Largest distance of the output from its starting rail at the measured edge, as a share of vdd.
constexpr double settledShare = 0.01;

// Delay and slew of every arc slot, by group, state and point, for each output
// edge. A slot whose measurement is missing, or whose output stood more than
// settledShare of vdd off its starting rail when the edge began, carries the
// reason instead of numbers.
struct ArcResults {
  std::vector<std::vector<std::vector<StateResult>>> rise;   // [group][state][point]
  std::vector<std::vector<std::vector<StateResult>>> fall;
};
ArcResults arcResults(const std::vector<ArcGroup>& groups, const BenchPlan& plan, const BenchValues& values,
                      double vdd);

// Writes the slots of a later plan (a widened one) over the results they share.
void fillArcResults(ArcResults& results, const BenchPlan& plan, const BenchValues& values, double vdd);

// Indices of the arc slots that lack one of their measurements.
std::vector<std::size_t> missedArcSlots(const BenchPlan& plan, const BenchValues& values);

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

// Charge drawn from the driving source over the swing, for each capacitance
// slot, gathered per pin and edge in the plan's pin order. Throws MeasureError
// on a missing charge or one of the wrong sign or zero.
std::vector<CapacitanceSpread> capacitanceSpreads(const std::vector<ArcGroup>& groups, const BenchPlan& plan,
                                                  const BenchValues& values, double vdd, const std::string& cell);

// Markdown table of the spreads, least and greatest with their states.
std::string capacitanceReport(const std::vector<CapacitanceSpread>& spreads, const std::string& what);

// The cell's model: per output pin one timing group per arc group, the slowest
// state at each point (pickSlowest), and per input the greatest capacitance
// over its states on each edge.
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
