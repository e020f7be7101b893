#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

struct MeasureError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Output levels of the ECSM waveforms as shares of vdd, in the order that a rising
// output crosses them; a falling output crosses them in the reverse order.
const std::vector<double>& ecsmLevels();

// The levels in the order that an output of the given edge crosses them
std::vector<double> crossingOrder(bool outputRises);

// Index of the greatest delay; ties go to the first. Throws on an empty list
// or a value that is not finite.
std::size_t slowestState(const std::vector<double>& delays);

// A two-axis table, row-major over index1 (slew, ns) and index2 (load, pF).
struct Table {
  std::vector<double> index1;
  std::vector<double> index2;
  std::vector<double> values;
  double at(std::size_t i, std::size_t j) const { return values.at(i * index2.size() + j); }
};

// Delay and slew of one side state at one index point, in seconds.
struct StateResult {
  bool present = false;       // false when a measurement was missing
  double delay = 0;
  double slew = 0;
  std::vector<double> crossings;   // from the input's threshold crossing to each level, in crossing order
  std::string why;            // what was missing
  bool skipped = false;       // not simulated at this point: grid refinement runs added points
                              // only for the states that were slowest somewhere on the grid
};

// Tables of one output edge from the results of every side state:
// results[state][i * loads + j]. At each point the slowest state supplies both
// delay and slew. A missing result throws MeasureError naming state and point,
// so the cell fails rather than take a default. A skipped result is passed
// over; a point where every state was skipped throws. The chosen state's
// crossings, one per ECSM level, make the point's waveform; a count that
// differs throws.
struct EdgeTables {
  Table delay;                // ns
  Table slew;                 // ns, divided by slew_derate_from_library
  std::vector<std::size_t> slowest;   // the state chosen at each point
  std::vector<std::vector<double>> waveforms;   // per point, the chosen state's crossings in ns
};
EdgeTables pickSlowest(const std::vector<std::vector<StateResult>>& results,
                       const std::vector<std::string>& stateLabels, const std::vector<double>& index1,
                       const std::vector<double>& index2, double slewDerate, const std::string& what);

}  // namespace dc
