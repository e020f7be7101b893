#include "checks/ecsm.h"

#include "liberty/liberty.h"
#include "measure/interpolate.h"
#include "measure/measure.h"

#include <cmath>
#include <sstream>

namespace dc {

namespace {

std::vector<double> numbers(const LibertyGroup& group, const std::string& key, const std::string& where) {
  const auto* values = group.findComplex(key);
  if (!values || values->empty()) throw EcsmError(where + ": no " + key);
  std::vector<double> out;
  try {
    for (const auto& text : *values)
      for (double v : parseNumberList(text, where + " " + key)) out.push_back(v);
  } catch (const KitError& error) {
    throw EcsmError(error.what());
  }
  for (double v : out)
    if (!std::isfinite(v)) throw EcsmError(where + ": " + key + " holds a non-number");
  return out;
}

std::string text(double value) {
  std::ostringstream out;
  out << value;
  return out.str();
}

}  // namespace

WaveformTable readWaveforms(const LibertyGroup& transition, bool outputRises, const std::string& where) {
  WaveformTable table;
  table.index1 = numbers(transition, "index_1", where);
  table.index2 = numbers(transition, "index_2", where);
  const std::size_t points = table.index1.size() * table.index2.size();
  const std::vector<double> expected = crossingOrder(outputRises);
  table.times.assign(points, {});
  std::vector<bool> seen(points, false);
  for (const auto* group : transition.children("ecsm_waveform")) {
    const std::string name = group->names.empty() ? "" : group->names.front();
    std::size_t n = 0;
    try {
      std::size_t used = 0;
      n = std::stoul(name, &used);
      if (used != name.size()) throw std::invalid_argument(name);
    } catch (const std::exception&) {
      throw EcsmError(where + ": ecsm_waveform (" + name + ") is not named by its point");
    }
    if (n >= points) throw EcsmError(where + ": ecsm_waveform (" + name + ") lies outside the grid");
    if (seen[n]) throw EcsmError(where + ": ecsm_waveform (" + name + ") is given twice");
    seen[n] = true;
    const std::string at = where + " ecsm_waveform (" + name + ")";
    std::vector<double> levels = numbers(*group, "index_1", at);
    std::vector<double> times = numbers(*group, "values", at);
    if (levels.size() != expected.size() || times.size() != expected.size())
      throw EcsmError(at + ": " + std::to_string(expected.size()) + " levels and times are needed");
    for (std::size_t j = 0; j < levels.size(); ++j)
      if (std::fabs(levels[j] - expected[j]) > 1e-9)
        throw EcsmError(at + ": level " + text(levels[j]) + " where " + text(expected[j]) +
                        " belongs, in the order the edge crosses them");
    for (std::size_t j = 1; j < times.size(); ++j)
      if (!(times[j] > times[j - 1])) throw EcsmError(at + ": the times do not rise with the levels");
    table.times[n] = times;
  }
  for (std::size_t n = 0; n < points; ++n)
    if (!seen[n]) throw EcsmError(where + ": no ecsm_waveform for point " + std::to_string(n));
  table.levels = expected;
  return table;
}

std::vector<double> interpolateWaveform(const WaveformTable& table, double slewNs, double loadPf) {
  std::vector<double> out;
  for (std::size_t j = 0; j < table.levels.size(); ++j) {
    Table level;
    level.index1 = table.index1;
    level.index2 = table.index2;
    for (const auto& times : table.times) {
      if (times.size() != table.levels.size()) throw EcsmError("a stored waveform lacks levels");
      level.values.push_back(times[j]);
    }
    try {
      out.push_back(interpolate(level, slewNs, loadPf));
    } catch (const MeasureError& error) {
      throw EcsmError(std::string("waveform interpolation: ") + error.what());
    }
  }
  return out;
}

std::vector<std::string> waveformMismatches(const LibertyGroup& library, const std::string& cell,
                                            const KitHeader& thresholds) {
  const LibertyGroup* cellGroup = library.child("cell", cell);
  if (!cellGroup) throw EcsmError("the library has no cell " + cell);
  auto levelIndex = [](double share, const std::string& name) {
    const auto& levels = ecsmLevels();
    for (std::size_t j = 0; j < levels.size(); ++j)
      if (std::fabs(levels[j] - share) < 1e-9) return j;
    throw EcsmError("the threshold " + name + " (" + text(share) + ") is not an ECSM level");
  };
  std::vector<std::string> mismatches;
  for (const auto* pin : cellGroup->children("pin"))
    for (const auto* timing : pin->children("timing")) {
      const std::string* related = timing->find("related_pin");
      const std::string* sense = timing->find("timing_sense");
      const std::string arc = cell + " " + (related ? *related : "?") + " to " + pin->names.front() +
                              (sense ? " (" + *sense + ")" : "");
      for (bool rises : {true, false}) {
        const char* delayName = rises ? "cell_rise" : "cell_fall";
        const char* slewName = rises ? "rise_transition" : "fall_transition";
        auto delays = timing->children(delayName);
        auto slews = timing->children(slewName);
        if (delays.size() != 1 || slews.size() != 1) throw EcsmError(arc + ": not one " + delayName + " and " + slewName);
        if (slews.front()->children("ecsm_waveform").empty()) continue;   // left out, with its pending row
        const WaveformTable waves = readWaveforms(*slews.front(), rises, arc + " " + slewName);
        const std::vector<double> delay = numbers(*delays.front(), "values", arc + " " + delayName);
        const std::vector<double> slew = numbers(*slews.front(), "values", arc + " " + slewName);
        if (delay.size() != waves.times.size() || slew.size() != waves.times.size())
          throw EcsmError(arc + ": the tables and the waveforms differ in size");
        const std::vector<double> order = crossingOrder(rises);
        auto position = [&](double share, const std::string& name) {
          std::size_t j = levelIndex(share, name);
          for (std::size_t k = 0; k < order.size(); ++k)
            if (order[k] == ecsmLevels()[j]) return k;
          return order.size();
        };
        const std::size_t middle = position(rises ? thresholds.outputRise : thresholds.outputFall, "output threshold");
        const std::size_t lower = position(rises ? thresholds.slewLowerRise : thresholds.slewLowerFall, "slew lower");
        const std::size_t upper = position(rises ? thresholds.slewUpperRise : thresholds.slewUpperFall, "slew upper");
        for (std::size_t n = 0; n < waves.times.size(); ++n) {
          const auto& t = waves.times[n];
          double span = std::fabs(t[upper] - t[lower]) / thresholds.slewDerate;
          std::ostringstream at;
          at << arc << " " << (rises ? "rise" : "fall") << " point " << n;
          // ngspice prints each measurement to six digits, so each figure may be off by half a unit of the sixth
          const double delayTolerance = 1e-5 * std::max(std::fabs(t[middle]), std::fabs(delay[n])) + 1e-9;
          const double slewTolerance =
              1e-5 * (std::fabs(t[upper]) + std::fabs(t[lower]) + std::fabs(slew[n]) * thresholds.slewDerate) + 1e-9;
          if (std::fabs(t[middle] - delay[n]) > delayTolerance)
            mismatches.push_back(at.str() + ": the waveform reaches the output threshold at " + text(t[middle]) +
                                 " ns, the delay table holds " + text(delay[n]) + " ns");
          if (std::fabs(span - slew[n]) > slewTolerance)
            mismatches.push_back(at.str() + ": the waveform spans the slew thresholds in " + text(span) +
                                 " ns, the slew table holds " + text(slew[n]) + " ns");
        }
      }
    }
  return mismatches;
}

double crossingBound(double directNs) { return std::max(0.05 * std::fabs(directNs), 0.002); }

std::vector<LevelError> compareCrossings(const std::vector<double>& oursLevels, const std::vector<double>& ours,
                                         const std::vector<double>& directLevels, const std::vector<double>& direct,
                                         const std::string& what) {
  if (oursLevels.size() != directLevels.size())
    throw EcsmError(what + ": " + std::to_string(oursLevels.size()) + " levels against " +
                    std::to_string(directLevels.size()));
  if (ours.size() != oursLevels.size() || direct.size() != directLevels.size())
    throw EcsmError(what + ": a level has no time");
  std::vector<LevelError> errors;
  for (std::size_t j = 0; j < ours.size(); ++j) {
    if (oursLevels[j] != directLevels[j])
      throw EcsmError(what + ": level " + text(oursLevels[j]) + " stands against level " + text(directLevels[j]));
    if (!std::isfinite(ours[j]) || !std::isfinite(direct[j])) throw EcsmError(what + ": a time is not a number");
    LevelError e;
    e.level = oursLevels[j];
    e.oursNs = ours[j];
    e.directNs = direct[j];
    e.share = std::fabs(ours[j] - direct[j]) / crossingBound(direct[j]);
    errors.push_back(e);
  }
  return errors;
}

std::vector<std::pair<double, double>> waveformPwl(const std::vector<double>& levels,
                                                   const std::vector<double>& timesNs, double t50, double vdd,
                                                   bool outputRises) {
  if (levels.size() < 2 || levels.size() != timesNs.size()) throw EcsmError("a waveform needs two levels or more");
  const double start = outputRises ? 0.0 : 1.0;
  const double end = 1.0 - start;
  auto at = [&](std::size_t j) { return t50 + timesNs[j] * 1e-9; };
  const std::size_t last = levels.size() - 1;
  // Each end along the slope of its last segment
  double first = at(0) - (at(1) - at(0)) * (levels[0] - start) / (levels[1] - levels[0]);
  double final = at(last) + (at(last) - at(last - 1)) * (end - levels[last]) / (levels[last] - levels[last - 1]);
  if (!(first > 0)) throw EcsmError("the waveform would start before time zero");
  std::vector<std::pair<double, double>> pwl{{0, start * vdd}, {first, start * vdd}};
  for (std::size_t j = 0; j <= last; ++j) pwl.push_back({at(j), levels[j] * vdd});
  pwl.push_back({final, end * vdd});
  for (std::size_t k = 1; k < pwl.size(); ++k)
    if (!(pwl[k].first > pwl[k - 1].first)) throw EcsmError("the waveform's times do not rise");
  return pwl;
}

}  // namespace dc
