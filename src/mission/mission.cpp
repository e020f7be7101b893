#include "mission/mission.h"

#include "nbti/nbti.h"

#include <toml++/toml.hpp>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

namespace dc {

namespace {

std::string stem(const std::string& path) {
  auto slash = path.find_last_of('/');
  std::string name = slash == std::string::npos ? path : path.substr(slash + 1);
  auto dot = name.rfind('.');
  return dot == std::string::npos ? name : name.substr(0, dot);
}

void rejectUnknownKeys(const toml::table& table, const std::set<std::string>& known,
                       const std::string& where, const std::string& path) {
  for (const auto& [key, value] : table) {
    (void)value;
    if (!known.count(std::string(key.str())))
      throw MissionError(path + ": unknown key '" + std::string(key.str()) + "' in " + where);
  }
}

double requireNumber(const toml::table& table, const std::string& key, const std::string& where,
                     const std::string& path) {
  auto node = table.get(key);
  if (!node) throw MissionError(path + ": " + where + "." + key + " is missing");
  if (auto value = node->value<double>()) return *value;
  throw MissionError(path + ": " + where + "." + key + " is not a number");
}

const toml::table& requireTable(const toml::table& root, const std::string& key, const std::string& path) {
  auto table = root.get_as<toml::table>(key);
  if (!table) throw MissionError(path + ": the [" + key + "] table is missing");
  return *table;
}

}  // namespace

std::string kitCornerName(const OperatingPoint& point) {
  // The kit writes 025C and 100C, but n40C for -40 C
  long temp = std::lround(point.tempC);
  char degrees[32];
  if (temp < 0) std::snprintf(degrees, sizeof degrees, "n%ld", -temp);
  else std::snprintf(degrees, sizeof degrees, "%03ld", temp);
  long centivolts = std::lround(point.vdd * 100);
  char text[64];
  std::snprintf(text, sizeof text, "%s_%sC_%ldv%02ld", point.process.c_str(), degrees, centivolts / 100,
                centivolts % 100);
  return text;
}

Mission parseMission(const std::string& text, const std::string& path) {
  toml::table root;
  try {
    root = toml::parse(text, path);
  } catch (const toml::parse_error& error) {
    std::ostringstream message;
    message << path << ": " << error.description() << " at line " << error.source().begin.line;
    throw MissionError(message.str());
  }
  rejectUnknownKeys(root, {"stress", "temperature", "operating", "probability", "shift"}, "the file", path);

  Mission mission;
  mission.path = path;
  mission.name = stem(path);

  // OPERATING POINT
  const auto& operating = requireTable(root, "operating", path);
  rejectUnknownKeys(operating, {"process", "vdd", "temp_c"}, "[operating]", path);
  auto process = operating["process"].value<std::string>();
  if (!process) throw MissionError(path + ": operating.process is missing");
  if (*process != "tt" && *process != "ss" && *process != "ff")
    throw MissionError(path + ": operating.process '" + *process + "' is not tt, ss or ff");
  mission.operating.process = *process;
  mission.operating.vdd = requireNumber(operating, "vdd", "operating", path);
  mission.operating.tempC = requireNumber(operating, "temp_c", "operating", path);
  if (!(mission.operating.vdd > 0.5 && mission.operating.vdd < 2.5))
    throw MissionError(path + ": operating.vdd is outside 0.5 to 2.5 V");
  if (isExtrapolated(mission.operating.tempC)) {
    char degrees[32];
    std::snprintf(degrees, sizeof degrees, "%g", mission.operating.tempC);
    mission.flags.push_back("operating temperature " + std::string(degrees) +
                            " C lies outside -40 to 125 C: model extrapolation");
  }

  // PROBABILITIES
  if (auto probability = root.get_as<toml::table>("probability")) {
    auto checked = [&](const toml::node& node, const std::string& where) {
      auto value = node.value<double>();
      if (!value) throw MissionError(path + ": " + where + " is not a number");
      if (!(*value >= 0 && *value <= 1)) throw MissionError(path + ": " + where + " lies outside 0 to 1");
      return *value;
    };
    for (const auto& [key, node] : *probability) {
      const std::string name(key.str());
      if (name == "default") {
        mission.defaultProbability = checked(node, "probability.default");
        continue;
      }
      auto pins = node.as_table();
      if (!pins) throw MissionError(path + ": probability." + name + " must be a table of pins");
      for (const auto& [pin, value] : *pins)
        mission.cellProbabilities[name][std::string(pin.str())] =
            checked(value, "probability." + name + "." + std::string(pin.str()));
    }
  }

  // STRESS
  auto shift = root.get_as<toml::table>("shift");
  auto stress = root.get_as<toml::table>("stress");
  if (shift && stress) throw MissionError(path + ": [shift] and [stress] exclude each other");
  if (shift) {
    rejectUnknownKeys(*shift, {"pfet_mv"}, "[shift]", path);
    double millivolts = requireNumber(*shift, "pfet_mv", "shift", path);
    if (!(millivolts >= 0 && millivolts < 1000))
      throw MissionError(path + ": shift.pfet_mv is outside 0 to 1000 mV");
    mission.kind = MissionKind::WhatIf;
    mission.pfetShiftV = millivolts * 1e-3;
    if (root.get("temperature")) throw MissionError(path + ": a what-if mission takes no [temperature]");
    return mission;
  }
  if (!stress) throw MissionError(path + ": the mission has neither [stress] nor [shift]");
  rejectUnknownKeys(*stress, {"lifetime_years", "vdd"}, "[stress]", path);
  mission.lifetimeYears = requireNumber(*stress, "lifetime_years", "stress", path);
  if (!(mission.lifetimeYears >= 0)) throw MissionError(path + ": stress.lifetime_years is negative");
  if (mission.lifetimeYears == 0) {
    mission.kind = MissionKind::Fresh;
    return mission;
  }
  mission.kind = MissionKind::Nbti;
  mission.stressVdd = requireNumber(*stress, "vdd", "stress", path);
  if (!(mission.stressVdd > 0)) throw MissionError(path + ": stress.vdd must be positive");

  // TEMPERATURE PROFILE
  const auto& temperature = requireTable(root, "temperature", path);
  auto profile = temperature["profile"].value<std::string>();
  if (!profile) throw MissionError(path + ": temperature.profile is missing");
  if (*profile == "constant") {
    rejectUnknownKeys(temperature, {"profile", "temp_c"}, "[temperature]", path);
    mission.profile.kind = TemperatureProfile::Kind::Constant;
    mission.profile.tempC = requireNumber(temperature, "temp_c", "temperature", path);
  } else if (*profile == "sinusoid") {
    rejectUnknownKeys(temperature, {"profile", "tref_c", "tmax_c", "frequency_hz"}, "[temperature]", path);
    mission.profile.kind = TemperatureProfile::Kind::Sinusoid;
    mission.profile.trefC = requireNumber(temperature, "tref_c", "temperature", path);
    mission.profile.tmaxC = requireNumber(temperature, "tmax_c", "temperature", path);
    mission.profile.frequencyHz = requireNumber(temperature, "frequency_hz", "temperature", path);
    if (!(mission.profile.frequencyHz > 0)) throw MissionError(path + ": temperature.frequency_hz must be positive");
    if (!(mission.profile.tmaxC >= mission.profile.trefC))
      throw MissionError(path + ": temperature.tmax_c lies below tref_c");
  } else {
    throw MissionError(path + ": temperature.profile '" + *profile + "' is not constant or sinusoid");
  }
  for (const auto& flag : mission.profile.extrapolationFlags()) mission.flags.push_back(flag);
  return mission;
}

Mission readMission(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw MissionError(path + ": cannot read the mission file");
  std::stringstream text;
  text << in.rdbuf();
  return parseMission(text.str(), path);
}

std::map<std::string, double> pinProbabilities(const Mission& mission, const std::string& cell,
                                               const std::vector<std::string>& inputs) {
  std::map<std::string, double> probabilities;
  for (const auto& input : inputs) probabilities[input] = mission.defaultProbability;
  auto listed = mission.cellProbabilities.find(cell);
  if (listed == mission.cellProbabilities.end()) return probabilities;
  for (const auto& [pin, value] : listed->second) {
    if (!probabilities.count(pin)) throw MissionError(mission.path + ": " + cell + " has no input " + pin);
    probabilities[pin] = value;
  }
  return probabilities;
}

double pfetShift(const Mission& mission, const std::string& device) {
  switch (mission.kind) {
    case MissionKind::Fresh: return 0.0;
    case MissionKind::WhatIf: return mission.pfetShiftV;
    case MissionKind::Nbti: break;
  }
  throw MissionError(mission.path + ": no fixed shift for " + device +
                     ": an NBTI mission's shifts come from the ageing step, which needs the model and the stress");
}

}  // namespace dc
