#include "measure/measure.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace dc {

const std::vector<double>& ecsmLevels() {
  static const std::vector<double> levels{0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95};
  return levels;
}

std::vector<double> crossingOrder(bool outputRises) {
  std::vector<double> levels = ecsmLevels();
  if (!outputRises) std::reverse(levels.begin(), levels.end());
  return levels;
}

std::size_t slowestState(const std::vector<double>& delays) {
  if (delays.empty()) throw MeasureError("no side state to pick from");
  std::size_t best = 0;
  for (std::size_t k = 0; k < delays.size(); ++k) {
    if (!std::isfinite(delays[k])) throw MeasureError("a delay is not a finite number");
    if (delays[k] > delays[best]) best = k;
  }
  return best;
}

EdgeTables pickSlowest(const std::vector<std::vector<StateResult>>& results,
                       const std::vector<std::string>& stateLabels, const std::vector<double>& index1,
                       const std::vector<double>& index2, double slewDerate, const std::string& what) {
  const std::size_t points = index1.size() * index2.size();
  if (results.empty() || results.size() != stateLabels.size())
    throw MeasureError(what + ": no side states, or labels that do not match them");
  if (!(slewDerate > 0)) throw MeasureError(what + ": slew derate must be positive");

  EdgeTables tables;
  tables.delay.index1 = tables.slew.index1 = index1;
  tables.delay.index2 = tables.slew.index2 = index2;
  for (std::size_t p = 0; p < points; ++p) {
    std::vector<double> delays;
    std::vector<std::size_t> states;
    for (std::size_t s = 0; s < results.size(); ++s) {
      if (results[s].size() != points) throw MeasureError(what + ": state " + stateLabels[s] + " lacks points");
      const auto& result = results[s][p];
      if (result.skipped) continue;
      if (!result.present) {
        std::ostringstream message;
        message << what << ": state '" << stateLabels[s] << "' at slew " << index1[p / index2.size()]
                << " ns, load " << index2[p % index2.size()] << " pF: " << result.why;
        throw MeasureError(message.str());
      }
      delays.push_back(result.delay);
      states.push_back(s);
    }
    if (states.empty()) {
      std::ostringstream message;
      message << what << ": no state was simulated at slew " << index1[p / index2.size()] << " ns, load "
              << index2[p % index2.size()] << " pF";
      throw MeasureError(message.str());
    }
    std::size_t best = states[slowestState(delays)];
    const auto& chosen = results[best][p];
    if (!(chosen.slew > 0)) throw MeasureError(what + ": a slew of zero or less");
    if (chosen.crossings.size() != ecsmLevels().size())
      throw MeasureError(what + ": the waveform lacks some of its " + std::to_string(ecsmLevels().size()) + " levels");
    std::vector<double> waveform;
    for (double t : chosen.crossings) waveform.push_back(t * 1e9);
    tables.waveforms.push_back(waveform);
    tables.delay.values.push_back(chosen.delay * 1e9);
    tables.slew.values.push_back(chosen.slew / slewDerate * 1e9);
    tables.slowest.push_back(best);
  }
  return tables;
}

}  // namespace dc
