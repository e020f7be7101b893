#pragma once

#include "kit/kit.h"
#include "kit/liberty_parse.h"

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

// A waveform table or playback run that can't be read or compared
struct EcsmError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// The ecsm_waveform groups of one rise_transition or fall_transition group
struct WaveformTable {
  std::vector<double> index1;                 // slew, ns
  std::vector<double> index2;                 // load, pF
  std::vector<double> levels;                 // shares of vdd, in crossing order
  std::vector<std::vector<double>> times;     // [point][level], ns from the input's threshold
};

// Throws EcsmError for a point without its group or with two, a garbled number,
// levels that are not the ECSM levels in the edge's crossing order, or times
// that do not rise with the levels.
WaveformTable readWaveforms(const LibertyGroup& transition, bool outputRises, const std::string& where);

// Each level's time at (slew, load), bilinear over the four stored neighbours
// as OpenSTA reads a table. Throws outside the grid.
std::vector<double> interpolateWaveform(const WaveformTable& table, double slewNs, double loadPf);

// The 0.5 time of every stored waveform of a cell against its delay table, and
// the time between the slew thresholds against its slew table (times the slew
// derate); one line per mismatch, none when all agree to the six digits that
// ngspice prints. A table without waveforms is passed over. Throws when a
// threshold is not an ECSM level.
std::vector<std::string> waveformMismatches(const LibertyGroup& library, const std::string& cell,
                                            const KitHeader& thresholds);

// One level of a played-back waveform against the direct run
struct LevelError {
  double level = 0;
  double oursNs = 0;
  double directNs = 0;
  double share = 0;        // |ours - direct| over max(5 % of |direct|, 2 ps)
  bool met() const { return share <= 1; }
};

// The bound for one crossing: 5 % of the direct time or 2 ps, the larger, in ns
double crossingBound(double directNs);

// Level by level. Throws EcsmError when the level lists differ in count, value
// or order, when a time is missing or not a number.
std::vector<LevelError> compareCrossings(const std::vector<double>& oursLevels, const std::vector<double>& ours,
                                         const std::vector<double>& directLevels, const std::vector<double>& direct,
                                         const std::string& what);

// A PWL source's time-value pairs for a waveform placed at the input's threshold
// crossing t50 (s): held at the starting rail, then each level, each end reached
// along the slope of its last segment, then held at the final rail.
std::vector<std::pair<double, double>> waveformPwl(const std::vector<double>& levels,
                                                   const std::vector<double>& timesNs, double t50, double vdd,
                                                   bool outputRises);

}  // namespace dc
